power stage: switch on-resistance, dead time and SW-to-LX delay

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 1.6

* P SWITCH ON, 50 MA OUT OF LX
Vswp swp 0 {vdd}
Xronp swp en lxp holdp vdd 0 power_stage
Vholdp holdp 0 1.6
Ip lxp 0 50m

* N SWITCH ON, 50 MA INTO LX
Vswn swn 0 0
Xronn swn en lxn holdn vdd 0 power_stage
Vholdn holdn 0 1.6
In 0 lxn 50m

* SWITCHING AT 2 MHZ INTO THE INDUCTOR
* The sink steps the mean inductor current from +50 mA to -50 mA at 3 us. The
* 42 mA ripple keeps the current positive at both edges before the step and
* negative at both edges after it.
Vsw sw 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
Xdut sw en lx vout vdd 0 power_stage
Xcwlx lx 0 cparasitic c=1p   ; LX wire load of the top level
Lbuck lx lr 10u
Rbuck lr vout 0.25
Cpa vout 0 100p
Rpa vout hold 50
Isink vout 0 pwl(0 50m 3u 50m 3.05u -50m)

.control
set num_threads=1
save v(vdd) v(sw) v(lx) v(lxp) v(lxn) v(xdut.pgate) v(xdut.ngate)
tran 0.1n 5.6u 0 0.5n

* A failed meas keeps its old value, so every result starts at -1, which fails
* its row.
let half = v(vdd)[0] / 2

* ON-RESISTANCE
let p_drop = v(vdd) - v(lxp)
let p_drop_mean = -1
let n_drop_mean = -1
meas tran p_drop_mean avg p_drop from=1u to=2u > /dev/null
meas tran n_drop_mean avg v(lxn) from=1u to=2u > /dev/null
let ron_p = -1
let ron_n = -1
if p_drop_mean > 0
  let ron_p = p_drop_mean / 50m
end
if n_drop_mean > 0
  let ron_n = n_drop_mean / 50m
end
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"

* EDGE TIMES
* Each edge is taken where it is hard-switched, so LX waits for the switch that
* turns on: SW rising at 2.1 us with positive current, SW falling at 5.35 us
* with negative current. Every threshold is half the supply.
let sw_rise = -1
let ngate_fall = -1
let pgate_fall = -1
let lx_rise = -1
let sw_fall = -1
let pgate_rise = -1
let ngate_rise = -1
let lx_fall = -1
meas tran sw_rise when v(sw)=$&half rise=1 td=2u > /dev/null
meas tran ngate_fall when v(xdut.ngate)=$&half fall=1 td=2u > /dev/null
meas tran pgate_fall when v(xdut.pgate)=$&half fall=1 td=2u > /dev/null
meas tran lx_rise when v(lx)=$&half rise=1 td=2u > /dev/null
meas tran sw_fall when v(sw)=$&half fall=1 td=5.2u > /dev/null
meas tran pgate_rise when v(xdut.pgate)=$&half rise=1 td=5.2u > /dev/null
meas tran ngate_rise when v(xdut.ngate)=$&half rise=1 td=5.2u > /dev/null
meas tran lx_fall when v(lx)=$&half fall=1 td=5.2u > /dev/null

* DEAD TIME AND DELAY
let dead_n_to_p = -1
let dead_p_to_n = -1
let delay_rise = -1
let delay_fall = -1
if (sw_rise > 0) & (ngate_fall > 0) & (pgate_fall > 0) & (lx_rise > 0)
  let dead_n_to_p = (pgate_fall - ngate_fall) / 1n
  let delay_rise = (lx_rise - sw_rise) / 1n
end
if (sw_fall > 0) & (pgate_rise > 0) & (ngate_rise > 0) & (lx_fall > 0)
  let dead_p_to_n = (ngate_rise - pgate_rise) / 1n
  let delay_fall = (lx_fall - sw_fall) / 1n
end
echo "dead_time_ns = $&dead_n_to_p"
echo "dead_time_ns = $&dead_p_to_n"
echo "delay_sw_lx_rise_ns = $&delay_rise"
echo "delay_sw_lx_fall_ns = $&delay_fall"
.endc
.end
