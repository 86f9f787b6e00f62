leotrack switching: DC output of 1.6 V into 50 ohm
.include $ROOT/circuits/leotrack.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* DEVICE UNDER TEST
Xdut vdd 0 vddlv vref_in vref_dc test_en buck_en vout lx sw_lv leotrack

* SUPPLIES
Vdd vdd 0 {vdd}
Vddlv vddlv 0 {vdd_lv}

* REFERENCE AND PINS
* Test mode holds the reference at 0.8 V from VREF_DC.
Vref vref_src 0 0.8
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 pwl(0 0 20n 0 22n {vdd})
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 20n 0 22n {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Rpa vout 0 50
Cpa vout 0 100p

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv 0 sg13g2_buf_1

.save v(vout) v(lx) v(vdd) i(vml)
.tran 0.5n 10u 0 2n

.control
set num_threads=1
run
let vlx = v(lx)
let il = i(vml)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata switching.dat vlx il vdd

let vout_mean = 0
meas tran vout_mean avg v(vout) from=3u to=10u > /dev/null
echo "vout_v = $&vout_mean"
.endc
.end
