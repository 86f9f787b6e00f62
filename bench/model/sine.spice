model sine: averaged model on the tracking bench's 1 MHz sine, 0.8 to 2.4 V into the PA
.include model_card.spice

* SUPPLY AND REFERENCE
* The envelope holds its mean until 2 us, as on the tracking bench.
Vdd vdd 0 {vdd}
Vref vref_src 0 sin(0.8 0.4 1meg 2u)
Rref vref_src vref_in 1k

* MODULATOR
Nmodulator vdd 0 vref_in vout lx leotrack_model

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Vmr vout vout_r 0
Rpa vout_r 0 50
Cpa vout 0 100p

.control
set num_threads=1
save v(vout) v(vref_src) v(vdd) i(vml) i(vmr) i(vdd)
tran 1n 9u 0 1n
let vout = v(vout)
let vref = v(vref_src)
let il = i(vml)
let iload = i(vmr)
let psupply = -v(vdd) * i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine.dat vout vref il iload psupply
echo "model_run = 1"
.endc
.end
