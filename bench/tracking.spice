leotrack tracking: 1 MHz sine envelope, 0.8 to 2.4 V into the PA load
.include $ROOT/circuits/leotrack.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* DEVICE UNDER TEST
Xdut vdd 0 vddlv vref_in vref_dc test_en buck_en vout lx sw_lv leotrack

* SUPPLIES
Vdd vdd 0 {vdd}
Vddlv vddlv 0 {vdd_lv}

* REFERENCE AND PINS
* The envelope starts at its mean so the loop starts from its operating point.
Vref vref_src 0 sin(0.8 0.4 1meg)
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 0
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 20n 0 22n {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Vmr vout vout_r 0
Rpa vout_r 0 50
Cpa vout 0 100p

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv 0 sg13g2_buf_1

.save v(vout) v(vref_src) v(lx) v(vdd) v(vddlv) i(vml) i(vmr) i(vdd) i(vddlv)
.tran 0.5n 8u 0 2n

.control
set num_threads=1
run
let vout = v(vout)
let vref = v(vref_src)
let il = i(vml)
let iload = i(vmr)
let psupply = -(v(vdd) * i(vdd) + v(vddlv) * i(vddlv))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tracking.dat vout vref il iload psupply
.endc
.end
