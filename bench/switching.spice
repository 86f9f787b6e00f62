leotrack switching: DC output of 1.6 V into 50 ohm, reference from the test path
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
* TEST_EN selects VREF_DC at 0.8 V. The envelope input sits at 0.5 V, so a reference
* taken from the wrong input, or a mix of both, moves the output off 1.6 V.
Vref vref_src 0 0.5
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 pwl(0 0 1u {vdd})
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 1u {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Rpa vout 0 50
Cpa vout 0 100p

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv_c vss_c sg13g2_buf_1

.save v(vout) v(lx) v(vdd) i(vml)
.save v(pvdd_c) v(pgnd_c) v(vss_c) v(xdut.xpower.pgate) v(xdut.xpower.ngate)
.save v(xdut.xpower.pgate_drive) v(xdut.xpower.ngate_drive)
.tran 0.5n 8u 0 2n

.control
set num_threads=1
run
let vlx = v(lx)
let il = i(vml)
let vdd = v(vdd)
let vout = v(vout)
let lx = v(lx)
let pvdd = v(pvdd_c)
let pgnd = v(pgnd_c)
let vss = v(vss_c)
let pgate = v(xdut.xpower.pgate)
let ngate = v(xdut.xpower.ngate)
let pdrive = v(xdut.xpower.pgate_drive)
let ndrive = v(xdut.xpower.ngate_drive)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata switching.dat vlx il vdd vout lx pvdd pgnd vss pgate ngate pdrive ndrive
.endc
.end
