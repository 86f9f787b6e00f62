leotrack envelope on transistors: the model's 20-tone envelope into the PA load
.include $ROOT/circuits/leotrack.spice
.include $ROOT/bench/lib/package.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* DEVICE UNDER TEST
Xdut vdd_c vss_c pvdd_c pgnd_c vddlv_c vref_in vref_dc test_en buck_en vout lx sw_lv leotrack

* PACKAGE
Xbw_vdd vdd_c vdd bondwire
Xbw_vss vss_c 0 bondwire
Xbw_pvdd pvdd_c vdd bondwire
Xbw_pgnd pgnd_c 0 bondwire
Xbw_vddlv vddlv_c vddlv bondwire

* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddlv vddlv 0 pwl(0 0 1u {vdd_lv})

* REFERENCE AND PINS
* The 20-tone envelope file, which holds the mean level until the envelope starts, so
* the power-up settles first. filesource sets no breakpoints, so the step limit stays at
* the file's step.
Aref %vd([vref_src 0]) envelope_source
.model envelope_source filesource (file="@ENVELOPE@" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 0
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 1u {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l vout 0.25
Rpa vout 0 50
Cpa vout 0 100p

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv_c vss_c sg13g2_buf_1

.control
set num_threads=1
* An A device (the envelope's file source) makes ngspice lower trtol from 7 to 1 for the whole
* circuit. xtrtol keeps the default that the configuration's other benches run with.
set xtrtol=7
save v(vout) v(vref_src)
tran @STEP@ @STOP@ 0 @STEP@
let vout = v(vout)
let vref = v(vref_src)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata envelope.dat vout vref
rusage all
echo "transistor_run = 1"
.endc
.end
