hysteresis: hyst_comp window and centre on a slow differential triangle

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xcomp sp sn ib_comp sw sw_lv vdd vddlv 0 hyst_comp

* SUPPLIES
* Both supplies ramp up over 1 us. The operating point of the whole chain with
* BUCK_EN low does not always converge at the corners, and the bias starts
* from the ramp in about 1 us.
Vdd vdd 0 pwl 0 0 1u {vdd}
Vddlv vddlv 0 pwl 0 0 1u {vdd_lv}

* SENSE INPUTS
* Thevenin sources behind 170 ohm, not the 198 ohm of RS: with 200 ohm sources the
* solver stopped at the start-up node ns2 of the bias in 3 of 120 samples at either
* step limit, and the trip is static, so the source resistance moves the window by
* microvolts. The triangle runs at
* 1 mV/us from 1.5 to 10.5 mV of either sign, where the trips lie, so the comparator's
* delay moves each threshold by about 0.05 mV, and at 10 mV/us elsewhere.
Vcm cm 0 10m
Vin in 0 pwl 0 -12m 4u -12m 5.35u 1.5m 14.35u 10.5m 14.5u 12m 15.85u -1.5m 24.85u -10.5m
+ 25u -12m 26u -12m
Bp sp_src 0 v = v(cm) + v(in) / 2
Bn sn_src 0 v = v(cm) - v(in) / 2
Xrsp sp_src sp 0 rppd w=4u l=2.2u b=0
Xrsn sn_src sn 0 rppd w=4u l=2.2u b=0
Xcw_sp sp 0 cparasitic c=100f
Xcw_sn sn 0 cparasitic c=100f

* LOADS
* Bias diode of lin_amp, the power stage's input inverter (all that SW drives,
* with its output loaded by the gating gates) and the standard-cell input on SW_LV
Xamp_diode ib_amp ib_amp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xcw_sw sw 0 cparasitic c=50f
Xload_n sw_bar sw 0 0 sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xload_p sw_bar sw vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xload_gates sw_bar 0 cparasitic c=100f
Csw_lv sw_lv 0 5f

.control
set num_threads=1
save v(sp) v(sn) v(sw) v(vdd)
* The 5 ns step limit and the tight absolute tolerances are needed: the trip is
* decided by nanoamps on small nodes, and with the defaults the solver could not
* recover at the snap of the hysteresis feedback in some samples.
option abstol=1e-13 vntol=1e-7
tran 20n 26u 0 5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
let vdiff = v(sp) - v(sn)

* THRESHOLDS
* Each trip is looked for on its own half of the triangle, and only counts if SW
* starts that half on the other side.
let window_mv = 0
let comp_offset_mv = 1000
let sw_start = 0
let sw_peak = 0
let sw_end = 0
let vup = 0
let vdn = 0
meas tran sw_start find v(sw) at=4u > /dev/null
meas tran sw_peak find v(sw) at=14.5u > /dev/null
meas tran sw_end find v(sw) at=25.9u > /dev/null
if sw_start < half and sw_peak > half and sw_end < half
  meas tran vup find vdiff when v(sw)=$&half rise=1 td=4u > /dev/null
  meas tran vdn find vdiff when v(sw)=$&half fall=1 td=14.5u > /dev/null
  let window_mv = (vup - vdn) * 1e3
  let comp_offset_mv = (vup + vdn) / 2 * 1e3
end

* A trip on a fast part of the triangle was not measured at 1 mV/us, so it fails.
if vup < 1.5m or vup > 10.5m or vdn > -1.5m or vdn < -10.5m
  let window_mv = 0
end
echo "window_mv = $&window_mv"
echo "comp_offset_mv = $&comp_offset_mv"
.endc
.end
