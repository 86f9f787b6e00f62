model envelope: averaged model on the 20-tone envelope in envelope.txt
.include model_card.spice

* SUPPLY AND REFERENCE
* The file holds the envelope after an opening hold at the mean level. filesource sets no
* breakpoints, so the step limit stays at the file's step.
Vdd vdd 0 {vdd}
Aref %vd([vref_src 0]) envelope_source
.model envelope_source filesource (file="envelope.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rref vref_src vref_in 1k

* MODULATOR
Nmodulator vdd 0 vref_in vout lx leotrack_model

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l vout 0.25
Rpa vout 0 50
Cpa vout 0 100p

.control
set num_threads=1
save v(vout) v(vref_src)
tran @STEP@ @STOP@ 0 @STEP@
let vout = v(vout)
let vref = v(vref_src)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata envelope.dat vout vref
echo "model_run = 1"
.endc
.end
