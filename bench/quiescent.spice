leotrack quiescent: BUCK_EN low, output at 1.6 V from the test reference, no load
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
* Both supplies ramp from zero, so the run starts from the all-zero state.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddlv vddlv 0 pwl(0 0 1u {vdd_lv})

* REFERENCE AND PINS
* Test mode holds the reference at VREF_DC. The envelope input sits at 0.5 V, so a
* reference taken from the wrong input moves the output off 1.6 V and the figure fails.
Vref vref_src 0 0.5
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 pwl(0 0 1u {vdd})
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 0
Rbuck buck_en_src buck_en 100

* INDUCTOR, NO PA
L1 lx lx_l 10u
Rl lx_l vout 0.25

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv_c vss_c sg13g2_buf_1

.save v(vout) i(vdd) i(vddlv)
.save @n.xdut.xamp.xmbupf.nsg13_hv_nmos[ids] @n.xdut.xamp.xmbupm.nsg13_hv_nmos[ids]
.save @n.xdut.xamp.xmbdno.nsg13_hv_pmos[ids]
.tran 1n 6u 0 5n

.control
set num_threads=1
run

* A failed meas keeps its old value, so each result starts where it fails.
let isupply = -(i(vdd) + i(vddlv))
let iq = 1
let vout_mean = 0
meas tran iq avg isupply from=5u to=6u > /dev/null
meas tran vout_mean avg v(vout) from=5u to=6u > /dev/null

* The output must regulate for the figure to count.
let iq_ma = 1000
if vout_mean > 1.5 and vout_mean < 1.7
  let iq_ma = iq * 1e3
end
echo "iq_ma = $&iq_ma"
echo "vout_v = $&vout_mean"

* SLEW BOOSTER AT REST
* Pull and push outputs together, which carry nothing unless the input error leaves the dead zone
let booster = abs(@n.xdut.xamp.xmbupf.nsg13_hv_nmos[ids]) + abs(@n.xdut.xamp.xmbupm.nsg13_hv_nmos[ids]) + abs(@n.xdut.xamp.xmbdno.nsg13_hv_pmos[ids])
let booster_idle = 1
meas tran booster_idle avg booster from=5u to=6u > /dev/null
let booster_idle_ua = booster_idle * 1e6
echo "booster_idle_ua = $&booster_idle_ua"
.endc
.end
