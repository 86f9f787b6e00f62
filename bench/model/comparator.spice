model comparator: hyst_comp window and threshold-to-LX delay on a 0.05 mV/ns ramp

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xcomp sp sn ib_comp sw sw_lv vdd vddlv 0 hyst_comp
Xpower sw buck_en lx vout vdd 0 power_stage

* SUPPLIES
* Both supplies ramp up over 1 us at the start of each run, because the operating
* point does not always converge.
Vdd vdd 0 pwl 0 0 1u {vdd}
Vddlv vddlv 0 pwl 0 0 1u {vdd_lv}

* SENSE INPUTS
* The sense resistors are driven as Thevenin sources, which is the same node as a
* replica current into 200 ohm to ground. Vin is the differential input.
Vcm cm 0 10m
Vin in 0 pwl 0 -12m 2u -12m 14u 12m 26u -12m 27u -12m
Bp sp_src 0 v = v(cm) + v(in) / 2
Bn sn_src 0 v = v(cm) - v(in) / 2
Xrsp sp_src sp 0 rppd w=4u l=2.8u b=0
Xrsn sn_src sn 0 rppd w=4u l=2.8u b=0
Xcw_sp sp 0 cparasitic c=100f
Xcw_sn sn 0 cparasitic c=100f

* LOADS
* Bias diode of lin_amp, and the standard-cell input on SW_LV
Xamp_diode ib_amp ib_amp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Csw_lv sw_lv 0 5f
Xcw_sw sw 0 cparasitic c=50f

* BUCK OUTPUT
* The output is held at 1.6 V by a stiff source standing in for the linear stage,
* so the inductor current follows the switch state alone. It ramps with the supplies,
* because at 1.6 V against a supply at zero it drives amperes back through the LX
* clamp, which then take 10 us to leave the coil.
Ven en_src 0 pwl 0 0 1 0
Ren en_src buck_en 100
Xcw_lx lx 0 cparasitic c=1p
L1 lx lx_l 10u
Rl lx_l vout 0.25
Vout vout 0 pwl 0 0 1u 1.6
Rpa vout 0 50
Cpa vout 0 100p

.control
set num_threads=1
save v(sp) v(sn) v(sw) v(lx) v(vdd) i(L1)
let supply = @Vdd[pwl]
let vhigh = supply[3]
let half = vhigh / 2
set half = "$&half"
set fail_ns = 1000

* THRESHOLDS
* A 2 mV/us triangle with BUCK_EN low. Each threshold lands about 0.08 mV outside
* its static value, which the model takes as part of the window.
set vup = 1
set vdn = -1
let window_mv = -1
tran 20n 27u 0 5n
let vdiff = v(sp) - v(sn)
meas tran sw_start find v(sw) at=2u > /dev/null
meas tran sw_peak find v(sw) at=14u > /dev/null
meas tran sw_end find v(sw) at=26u > /dev/null
if sw_start < $half and sw_peak > $half and sw_end < $half
  meas tran vup find vdiff when v(sw)=$half rise=1 td=2u > /dev/null
  meas tran vdn find vdiff when v(sw)=$half fall=1 td=14u > /dev/null
  set vup = "$&vup"
  set vdn = "$&vdn"
  let window_mv = ($vup - $vdn) * 1e3
end
echo "window_mv = $&window_mv"

* SCHEDULE
* The input sits below the lower threshold while the supplies ramp, rises to 3 mV
* above the upper one, and BUCK_EN then rises with the comparator high, so the
* pMOS switch builds up inductor current. The input then approaches each threshold
* at 0.1 mV/ns and crosses it at 0.05 mV/ns from 3 mV before to 3 mV after, the
* lower one first, as the loop does.
let vtop = $vup + 3m
let vbot = $vdn - 3m
let t = vector(9)
let v = vector(9)
let t[0] = 0
let v[0] = vbot
let t[1] = 1.5u
let v[1] = vbot
let v[2] = vtop
let t[2] = t[1] + (vtop - vbot) / 1e5
let v[3] = vtop
let t[3] = t[2] + 1.7u
let v[4] = $vdn + 3m
let t[4] = t[3] + (v[3] - v[4]) / 1e5
let v[5] = $vdn - 3m
let t[5] = t[4] + 6m / 5e4
let v[6] = $vup - 3m
let t[6] = t[5] + (v[6] - v[5]) / 1e5
let v[7] = $vup + 3m
let t[7] = t[6] + 6m / 5e4
let v[8] = vtop
let t[8] = t[7] + 300n
let wave = vector(18)
let index = 0
while index < 9
  let wave[2 * index] = t[index]
  let wave[2 * index + 1] = v[index]
  let index = index + 1
end
alter @Vin[pwl] = wave
let enable = vector(6)
let enable[0] = 0
let enable[1] = 0
let enable[2] = t[2] + 1u
let enable[3] = 0
let enable[4] = t[2] + 1u + 2n
let enable[5] = vhigh
alter @Ven[pwl] = enable
let t_fall = t[3]
let t_turn = t[5] + 300n
let t_rise = t[5]
let t_stop = t[8]
set t_fall = "$&t_fall"
set t_turn = "$&t_turn"
set t_rise = "$&t_rise"
set t_stop = "$&t_stop"

rusage time
tran 1n $t_stop 0 1n
rusage time
let vdiff = v(sp) - v(sn)

* DELAYS
* An edge counts from its threshold crossing to 300 ns after the input turns back,
* and only if LX was on the other side at the crossing.
let d_fall = $fail_ns
let d_rise = $fail_ns
meas tran tx when vdiff=$vdn fall=1 td=$t_fall > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmin min v(lx) from=$&tx to=$t_turn > /dev/null
if lx_at > $half and lxmin < $half
  meas tran ty when v(lx)=$half fall=1 td=$&tx > /dev/null
  let d_fall = (ty - tx) * 1e9
end
meas tran tx when vdiff=$vup rise=1 td=$t_rise > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmax max v(lx) from=$&tx to=$t_stop > /dev/null
if lx_at < $half and lxmax > $half
  meas tran ty when v(lx)=$half rise=1 td=$&tx > /dev/null
  let d_rise = (ty - tx) * 1e9
end
echo "delay_rise_ns = $&d_rise"
echo "delay_fall_ns = $&d_fall"
.endc
.end
