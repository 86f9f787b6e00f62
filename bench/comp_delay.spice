comp_delay: hyst_comp threshold-to-LX delay on 0.05 and 0.0186 mV/ns input ramps

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xcomp sp sn ib_comp sw sw_lv vdd vddlv 0 hyst_comp
Xpower sw buck_en lx vout vdd 0 power_stage
* A configuration that does not list the power stage takes its schematic from here.
.include $ROOT/circuits/power_stage.spice

* SUPPLIES
* Both supplies ramp up over 1 us at the start of each run, as in the hysteresis
* testbench, because the operating point does not always converge.
Vdd vdd 0 pwl 0 0 1u {vdd}
Vddlv vddlv 0 pwl 0 0 1u {vdd_lv}

* SENSE INPUTS
* The sense resistors are driven as Thevenin sources, which is the same node as a
* replica current into 200 ohm to ground. Vin is the differential input.
Vcm cm 0 10m
Vin in 0 pwl 0 -12m 1.5u -12m 7.5u 12m 13.5u -12m 14u -12m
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
* so the inductor current follows the switch state alone. It ramps with the
* supplies, because at 1.6 V against a supply at zero it drives amperes back
* through the LX clamp, which then take microseconds to leave the coil.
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

* COARSE THRESHOLDS
* A 4 mV/us triangle with BUCK_EN low finds both thresholds to about 0.15 mV,
* inside the 0.3 mV by which the fine pass below crosses each of them.
set vup = 1
set vdn = -1
tran 20n 14u 0 5n
let vdiff = v(sp) - v(sn)
meas tran sw_start find v(sw) at=1.5u > /dev/null
meas tran sw_peak find v(sw) at=7.5u > /dev/null
meas tran sw_end find v(sw) at=13.9u > /dev/null
if sw_start < $half and sw_peak > $half and sw_end < $half
  meas tran vup find vdiff when v(sw)=$half rise=1 td=1.5u > /dev/null
  meas tran vdn find vdiff when v(sw)=$half fall=1 td=7.5u > /dev/null
  set vup = "$&vup"
  set vdn = "$&vdn"
end

* SCHEDULE
* The input first crosses each coarse threshold +-0.3 mV at 0.1 mV/us for the
* static thresholds, and moves at 2 mV/us elsewhere. BUCK_EN then rises with the
* comparator high, so the pMOS switch builds up inductor current. Each delay
* slope approaches a threshold at 0.1 mV/ns and crosses it at its own slope from
* 3 mV before to 3 mV after, the lower threshold first, which keeps the LX-low
* time short and the inductor current positive at the rising LX edge, as in the
* loop. The schedule's vectors live in the const plot, where both passes below see them.
setplot const
let vtop = $vup + 3m
let vbot = $vdn - 3m
let ts = vector(23)
let vs = vector(23)
let ts[0] = 0
let vs[0] = vbot
let ts[1] = 6u
let vs[1] = vbot
let vs[2] = $vup - 0.3m
let ts[2] = ts[1] + (vs[2] - vs[1]) / 2e3
let vs[3] = $vup + 0.3m
let ts[3] = ts[2] + 6u
let vs[4] = vtop
let ts[4] = ts[3] + 1.35u
let vs[5] = vtop
let ts[5] = ts[4] + 0.5u
let vs[6] = $vdn + 0.3m
let ts[6] = ts[5] + (vs[5] - vs[6]) / 2e3
let vs[7] = $vdn - 0.3m
let ts[7] = ts[6] + 6u
let vs[8] = vbot
let ts[8] = ts[7] + 1.35u
let vs[9] = vbot
let ts[9] = ts[8] + 0.5u
let vs[10] = vtop
let ts[10] = ts[9] + (vtop - vbot) / 2e3
let vs[11] = vtop
let ts[11] = ts[10] + 1u
let vs[12] = vtop
let ts[12] = ts[11] + 700n
let index = 13
let rate = 5e4
while index < 23
  let vs[index] = $vdn + 3m
  let ts[index] = ts[index - 1] + (vs[index - 1] - vs[index]) / 1e5
  let vs[index + 1] = $vdn - 3m
  let ts[index + 1] = ts[index] + 6m / rate
  let vs[index + 2] = $vup - 3m
  let ts[index + 2] = ts[index + 1] + (vs[index + 2] - vs[index + 1]) / 1e5
  let vs[index + 3] = $vup + 3m
  let ts[index + 3] = ts[index + 2] + 6m / rate
  let vs[index + 4] = vtop
  let ts[index + 4] = ts[index + 3] + 300n
  let index = index + 5
  let rate = 1.86e4
end
* STATIC PASS
* The schedule up to ts[9] runs as a transient of its own with BUCK_EN low, at the
* 5 ns step of the coarse pass, since the power stage stays off in it.
let wave = vector(20)
let index = 0
while index < 10
  let wave[2 * index] = ts[index]
  let wave[2 * index + 1] = vs[index]
  let index = index + 1
end
alter @Vin[pwl] = wave
let t_up_start = ts[1]
let t_dn_start = ts[5]
let t_fine_end = ts[9]
let t_static_stop = ts[9] + 100n
set t_up_start = "$&t_up_start"
set t_dn_start = "$&t_dn_start"
set t_fine_end = "$&t_fine_end"
set t_static_stop = "$&t_static_stop"

* DELAY PASS
* A second transient from the supply ramp holds the input at the bottom for 3 us,
* takes it to the top at 10 mV/us, and then runs the schedule from ts[10] on, shifted
* by `shift`, at a 1 ns step.
let shift = 3u + (vtop - vbot) / 1e4 - ts[10]
let wave_b = vector(30)
let wave_b[0] = 0
let wave_b[1] = vbot
let wave_b[2] = 3u
let wave_b[3] = vbot
let index = 10
while index < 23
  let wave_b[2 * (index - 8)] = ts[index] + shift
  let wave_b[2 * (index - 8) + 1] = vs[index]
  let index = index + 1
end
let enable = vector(6)
let enable[0] = 0
let enable[1] = 0
let enable[2] = ts[11] + shift
let enable[3] = 0
let enable[4] = ts[11] + shift + 2n
let enable[5] = vhigh
let t_fall1 = ts[12] + shift
let t_turn1 = ts[14] + shift + 300n
let t_rise1 = ts[14] + shift
let t_end1 = ts[17] + shift
let t_fall2 = ts[17] + shift
let t_turn2 = ts[19] + shift + 300n
let t_rise2 = ts[19] + shift
let t_stop = ts[22] + shift
set t_fall1 = "$&t_fall1"
set t_turn1 = "$&t_turn1"
set t_rise1 = "$&t_rise1"
set t_end1 = "$&t_end1"
set t_fall2 = "$&t_fall2"
set t_turn2 = "$&t_turn2"
set t_rise2 = "$&t_rise2"
set t_stop = "$&t_stop"

tran 20n $t_static_stop 0 5n
let vdiff = v(sp) - v(sn)

* STATIC THRESHOLDS
set vup = 1
set vdn = -1
meas tran sw_start find v(sw) at=$t_up_start > /dev/null
meas tran sw_peak find v(sw) at=$t_dn_start > /dev/null
meas tran sw_end find v(sw) at=$t_fine_end > /dev/null
if sw_start < $half and sw_peak > $half and sw_end < $half
  meas tran vup find vdiff when v(sw)=$half rise=1 td=$t_up_start > /dev/null
  meas tran vdn find vdiff when v(sw)=$half fall=1 td=$t_dn_start > /dev/null
  set vup = "$&vup"
  set vdn = "$&vdn"
end

* Pass B's input and BUCK_EN
alter @Vin[pwl] = wave_b
alter @Ven[pwl] = enable
tran 0.2n $t_stop 0 1n
let vdiff = v(sp) - v(sn)
let il_ma = i(L1) * 1e3

* DELAYS
* An edge counts from its threshold crossing to 300 ns after the input turns
* back, and only if LX was on the other side at the crossing. An edge not found
* there keeps the failing value.
let d_fast_fall = $fail_ns
let d_fast_rise = $fail_ns
let d_slow_fall = $fail_ns
let d_slow_rise = $fail_ns
let il_rise_ma = -1000

meas tran tx when vdiff=$vdn fall=1 td=$t_fall1 > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmin min v(lx) from=$&tx to=$t_turn1 > /dev/null
if lx_at > $half and lxmin < $half
  meas tran ty when v(lx)=$half fall=1 td=$&tx > /dev/null
  let d_fast_fall = (ty - tx) * 1e9
end
meas tran tx when vdiff=$vup rise=1 td=$t_rise1 > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmax max v(lx) from=$&tx to=$t_end1 > /dev/null
if lx_at < $half and lxmax > $half
  meas tran ty when v(lx)=$half rise=1 td=$&tx > /dev/null
  let d_fast_rise = (ty - tx) * 1e9
  meas tran il_fast find il_ma at=$&ty > /dev/null
  let il_rise_ma = il_fast
end
meas tran tx when vdiff=$vdn fall=1 td=$t_fall2 > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmin min v(lx) from=$&tx to=$t_turn2 > /dev/null
if lx_at > $half and lxmin < $half
  meas tran ty when v(lx)=$half fall=1 td=$&tx > /dev/null
  let d_slow_fall = (ty - tx) * 1e9
end
meas tran tx when vdiff=$vup rise=1 td=$t_rise2 > /dev/null
meas tran lx_at find v(lx) at=$&tx > /dev/null
meas tran lxmax max v(lx) from=$&tx to=$t_stop > /dev/null
if lx_at < $half and lxmax > $half
  meas tran ty when v(lx)=$half rise=1 td=$&tx > /dev/null
  let d_slow_rise = (ty - tx) * 1e9
  meas tran il_slow find il_ma at=$&ty > /dev/null
  if il_slow < il_rise_ma
    let il_rise_ma = il_slow
  end
end

let delay_fast_ns = d_fast_rise
if d_fast_fall > d_fast_rise
  let delay_fast_ns = d_fast_fall
end
let delay_slow_ns = d_slow_rise
if d_slow_fall > d_slow_rise
  let delay_slow_ns = d_slow_fall
end
let static_window_mv = ($vup - $vdn) * 1e3
echo "static_window_mv = $&static_window_mv"
echo "delay_fast_rise_ns = $&d_fast_rise"
echo "delay_fast_fall_ns = $&d_fast_fall"
echo "delay_slow_rise_ns = $&d_slow_rise"
echo "delay_slow_fall_ns = $&d_slow_fall"
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "il_at_rise_min_ma = $&il_rise_ma"
.endc
.end
