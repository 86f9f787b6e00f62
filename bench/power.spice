power stage: switch on-resistance, dead time, SW-to-LX delay, device stress and supply bounce

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold hold 0 1.6

* BOND WIRES
Lpvdd vdd pvdd_r 1n
Rpvdd pvdd_r pvdd 50m
Lpgnd 0 pgnd_r 1n
Rpgnd pgnd_r pgnd 50m

* SWITCHING AT 2 MHZ INTO THE INDUCTOR
* The sink steps the mean inductor current from +50 mA to -50 mA at 3 us. The
* 42 mA ripple keeps the current positive at both edges before the step and
* negative at both edges after it. SW comes from the comparator's buffer.
Vsw sw_src 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
Rsw sw_src sw 500
Xcwsw sw 0 cparasitic c=50f
Xdut sw en lx vout pvdd pgnd power_stage
Xcwlx lx 0 cparasitic c=1p   ; LX wire load of the top level
Lbuck lx lr 10u
Rbuck lr vout 0.25
Cpa vout 0 100p
Rpa vout hold 50
Isink vout 0 pwl(0 50m 3u 50m 3.05u -50m)

.control
set num_threads=1
save v(vdd) v(sw) v(lx) v(pvdd) v(pgnd) v(xdut.pgate) v(xdut.ngate) v(xdut.pgate_drive) v(xdut.ngate_drive) i(lpvdd) i(lbuck)
tran 0.1n 5.6u 0 0.5n

* A failed meas keeps its old value, so every result starts at a value that
* fails its row.
let half = v(vdd)[0] / 2

* ON-RESISTANCE
* Taken at the block's own pins where the inductor current passes 50 mA in the
* middle of each switch's on time, flowing out of LX through the pMOS and into
* LX through the nMOS.
let p_drop = v(pvdd) - v(lx)
let n_drop = v(lx) - v(pgnd)
let p_drop_at = -1
let n_drop_at = -1
meas tran p_drop_at find p_drop when i(lbuck)=50m rise=1 td=1u > /dev/null
meas tran n_drop_at find n_drop when i(lbuck)=-50m fall=1 td=4u > /dev/null
let ron_p = -1
let ron_n = -1
if p_drop_at > 0
  let ron_p = p_drop_at / 50m
end
if n_drop_at > 0
  let ron_n = n_drop_at / 50m
end
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"

* EDGE TIMES
* Each edge is taken where it is hard-switched, so LX waits for the switch that
* turns on: SW rising at 2.1 us with positive current, SW falling at 5.35 us
* with negative current. Every threshold is half the supply, from the block's
* own ground.
let sw_at = v(sw)
let pgate_at = v(xdut.pgate) - v(pgnd)
let ngate_at = v(xdut.ngate) - v(pgnd)
let lx_at = v(lx) - v(pgnd)
let sw_rise = -1
let ngate_fall = -1
let pgate_fall = -1
let lx_rise = -1
let sw_fall = -1
let pgate_rise = -1
let ngate_rise = -1
let lx_fall = -1
meas tran sw_rise when sw_at=$&half rise=1 td=2u > /dev/null
meas tran ngate_fall when ngate_at=$&half fall=1 td=2u > /dev/null
meas tran pgate_fall when pgate_at=$&half fall=1 td=2u > /dev/null
meas tran lx_rise when lx_at=$&half rise=1 td=2u > /dev/null
meas tran sw_fall when sw_at=$&half fall=1 td=5.2u > /dev/null
meas tran pgate_rise when pgate_at=$&half rise=1 td=5.2u > /dev/null
meas tran ngate_rise when ngate_at=$&half rise=1 td=5.2u > /dev/null
meas tran lx_fall when lx_at=$&half fall=1 td=5.2u > /dev/null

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

* DEVICE STRESS
* Largest |VDS|, |VGS| and |VGD| of the switches and the last drivers over the
* whole run, from the block's own PVDD and PGND. Every entry starts at 99 V, so
* a node that is missing leaves a failing figure.
let rail_p = v(pvdd)
let rail_n = v(pgnd)
let lx = v(lx)
let pgate = v(xdut.pgate)
let ngate = v(xdut.ngate)
let pdrive = v(xdut.pgate_drive)
let ndrive = v(xdut.ngate_drive)
let vds = 99 + 0 * vector(6)
let vds[0] = vecmax(abs(lx - rail_p))
let vds[1] = vecmax(abs(lx - rail_n))
let vds[2] = vecmax(abs(pgate - rail_p))
let vds[3] = vecmax(abs(pgate - rail_n))
let vds[4] = vecmax(abs(ngate - rail_p))
let vds[5] = vecmax(abs(ngate - rail_n))
let vgs = 99 + 0 * vector(6)
let vgs[0] = vecmax(abs(pgate - rail_p))
let vgs[1] = vecmax(abs(ngate - rail_n))
let vgs[2] = vecmax(abs(pdrive - rail_p))
let vgs[3] = vecmax(abs(pdrive - rail_n))
let vgs[4] = vecmax(abs(ndrive - rail_p))
let vgs[5] = vecmax(abs(ndrive - rail_n))
let vgd = 99 + 0 * vector(4)
let vgd[0] = vecmax(abs(pgate - lx))
let vgd[1] = vecmax(abs(ngate - lx))
let vgd[2] = vecmax(abs(pdrive - pgate))
let vgd[3] = vecmax(abs(ndrive - ngate))
let stress_vds = vecmax(vds)
let stress_vgs = vecmax(vgs)
let stress_vgd = vecmax(vgd)
let stress = vecmax(vds)
if stress_vgs > stress
  let stress = stress_vgs
end
if stress_vgd > stress
  let stress = stress_vgd
end
echo "stress_v = $&stress"
echo "stress_vds_v = $&stress_vds"
echo "stress_vgs_v = $&stress_vgs"
echo "stress_vgd_v = $&stress_vgd"

* SUPPLY BOUNCE
* Peak deviation of the block's PVDD - PGND from its mean while switching.
let rail = v(pvdd) - v(pgnd)
let rail_mean = -1
let rail_max = 99
let rail_min = -99
meas tran rail_mean avg rail from=0.5u to=5.6u > /dev/null
meas tran rail_max max rail from=0.5u to=5.6u > /dev/null
meas tran rail_min min rail from=0.5u to=5.6u > /dev/null
let bounce = rail_max - rail_mean
if rail_mean - rail_min > bounce
  let bounce = rail_mean - rail_min
end
echo "pvdd_bounce_v = $&bounce"

* STAGE LOSS
* Supply power less the power into the inductor over four whole cycles at
* +50 mA, with the bond wires' share included.
let power_in = v(vdd) * i(lpvdd)
let power_out = v(lx) * i(lbuck)
let power_in_mean = -1
let power_out_mean = -1
meas tran power_in_mean avg power_in from=1.1u to=3.1u > /dev/null
meas tran power_out_mean avg power_out from=1.1u to=3.1u > /dev/null
let loss = -1
if (power_in_mean > 0) & (power_out_mean > 0)
  let loss = (power_in_mean - power_out_mean) / 1m
end
echo "stage_loss_mw = $&loss"
.endc
.end
