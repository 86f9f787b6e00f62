model large: lin_amp headroom at 50 mA, slew through crossover and a coil-current step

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
* The reference steps across its whole range with 2 ns edges and back. The coil holds
* twice the load current at 1.6 V, so the stage sinks at the bottom and sources at the
* top, and each step crosses over. Vilin carries the stage's own output current, the
* load and capacitor current less the held coil current.
.subckt crossing ref_src out vdd icoil=32m rpa=50
Xs ref_src stage_out vdd stage iind=0 rhold=1e9
Vilin stage_out out 0
Icoil 0 out {icoil}
Rpa out 0 {rpa}
Cpa out 0 100p
.ends crossing

* The PA copy gives the full-drive slopes, and the small copy steps 0.2 V through 1.6 V.
Vref_s ref_s 0 dc 0.4 pwl(0 0.4 100n 0.4 102n 1.2 700n 1.2 702n 0.4)
Xpa ref_s out_pa vdd crossing
Vref_small ref_small 0 dc 0.75 pwl(0 0.75 100n 0.75 102n 0.85 700n 0.85 702n 0.75)
Xsmall ref_small out_small vdd crossing

* COIL STEP
* The output holds 1.6 V while the coil current steps from 48 to 16 mA in 1 ns and back,
* so the stage crosses from sinking 16 mA to sourcing 16 mA at the rate that it can.
Vref_coil ref_coil 0 0.8
Xcoil ref_coil coil_stage vdd stage iind=0 rhold=1e9
Vilin_coil coil_stage out_coil 0
Icoil_step 0 out_coil pwl(0 48m 300n 48m 301n 16m 900n 16m 901n 48m)
Rpa_coil out_coil 0 50
Cpa_coil out_coil 0 100p

.control
set num_threads=1
save v(out_top) v(out_bottom) v(vdd) v(out_pa) v(out_small) i(v.xpa.vilin) i(vilin_coil)

* OPERATING POINT
* Found by a transient because the copies defeat source stepping
optran 0 0 0 20n 3u 0
tran 0.5n 1.3u 0 1n

let top_v = -1
let bottom_v = 99
meas tran top_v find v(out_top) at=90n > /dev/null
meas tran bottom_v find v(out_bottom) at=90n > /dev/null
let rail = v(vdd)[0]
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
echo "rail_v = $&rail"

let vout_pa = v(out_pa)
let ilin_pa = i(v.xpa.vilin)
let vout_small = v(out_small)
let ilin_coil = i(vilin_coil)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata large.dat vout_pa ilin_pa vout_small ilin_coil
.endc
.end
