model large: lin_amp headroom at 50 mA and slew across the reference range

* ONE LINEAR STAGE
* Bias, mux, amplifier and replica as the top level connects them. The coil is the DC
* current that it carries, forced by Iind, so the stage supplies only i_lin. Rhold ties
* the output to its target through 1 kohm and carries nothing once the stage regulates.
* SP and SN carry only their wire loads, which this deck does not read.
.subckt stage ref_src vout vdd iind=0 vhold=1.6 rhold=1k
Vsupply vdd vdd_stage 0
Xbias ib_amp ib_comp vdd_stage 0 bias
Rref ref_src vref_in 1k
Xmux vref_in vref_dc 0 vref vdd_stage 0 test_mux
Xamp vref vout gp gn ib_amp vdd_stage 0 lin_amp
Xsense gp gn sp sn vdd_stage 0 replica_sense
Vdc dc_src 0 0.8
Rdc dc_src vref_dc 1k
Xcomp_diode ib_comp ib_comp vdd_stage vdd_stage sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; hyst_comp's bias diode on IB_COMP
Xcw_vout vout 0 cparasitic c=1p
Xcw_gp gp 0 cparasitic c=0.5p
Xcw_gn gn 0 cparasitic c=0.5p
Xcw_sp sp 0 cparasitic c=100f
Xcw_sn sn 0 cparasitic c=100f
Xcw_vref vref 0 cparasitic c=100f
Iind 0 vout {iind}
Rhold vout hold {rhold}
Vhold hold 0 {vhold}
.ends stage

Vdd vdd 0 {vdd}

* HEADROOM
* The reference asks for a rail, and the stage sources or sinks 50 mA into a source.
Vref_top ref_top 0 {vdd / 2}
Xtop ref_top out_top vdd stage iind=-50m vhold={vdd} rhold=1e9
Cout_top out_top 0 100p
Vref_bottom ref_bottom 0 0
Xbottom ref_bottom out_bottom vdd stage iind=50m vhold=0 rhold=1e9
Cout_bottom out_bottom 0 100p

* SLEW
* The reference steps across its whole range with 2 ns edges, and the coil holds the
* current of the low level, so the stage carries the whole step. The steepest output
* slope is the slew limit, or the small-signal slope where that is lower.
Vref_s ref_s 0 dc 0.4 pulse(0.4 1.2 100n 2n 2n 500n 1.2u)
Xs ref_s out_s vdd stage iind=16m vhold=0.8
Rpa_s out_s 0 50
Cpa_s out_s 0 100p

.control
set num_threads=1
save v(out_top) v(out_bottom) v(out_s) v(ref_s) v(vdd)

* OPERATING POINT
* Found by a transient because the copies defeat source stepping
optran 0 0 0 20n 3u 0
tran 0.5n 1.1u 0 1n

let top_v = -1
let bottom_v = 99
meas tran top_v find v(out_top) at=90n > /dev/null
meas tran bottom_v find v(out_bottom) at=90n > /dev/null
let rail = v(vdd)[0]
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
echo "rail_v = $&rail"

let slope = deriv(v(out_s))
let step_rise = -1
let step_fall = -1
meas tran step_rise max slope from=50n to=600n > /dev/null
meas tran step_fall min slope from=600n to=1.1u > /dev/null
let step_fall = -step_fall
let step_top = -1
meas tran step_top find v(out_s) at=600n > /dev/null
echo "slew_up_v_per_s = $&step_rise"
echo "slew_down_v_per_s = $&step_fall"
echo "step_top_v = $&step_top"
.endc
.end
