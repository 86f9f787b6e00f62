model linear: lin_amp closed-loop response, output impedance, class-AB currents and sense gain

* ONE LINEAR STAGE
* Bias, mux, amplifier and replica as the top level connects them. The coil is the DC
* current that it carries, forced by Iind, so the stage supplies only i_lin. Rhold ties
* the output to its target through 1 kohm and carries nothing once the stage regulates.
* SP and SN carry only their wire loads, because only their DC levels are read.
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

* RESPONSE AND IMPEDANCE
* i_lin = 0 at 1.6 V with the PA, one copy for the reference and one for the output.
Vref_h ref_h 0 dc 0.8 ac 1
Xh ref_h out_h vdd stage iind=32m
Rpa_h out_h 0 50
Cpa_h out_h 0 100p
Vref_z ref_z 0 0.8
Xz ref_z out_z vdd stage iind=32m
Rpa_z out_z 0 50
Cpa_z out_z 0 100p
Iz 0 out_z dc 0 ac 1

* CLASS AB
* i_lin of +25 and -25 mA at 1.6 V with the PA
Vref_p ref_p 0 0.8
Xp ref_p out_p vdd stage iind=7m
Rpa_p out_p 0 50
Cpa_p out_p 0 100p
Vref_n ref_n 0 0.8
Xn ref_n out_n vdd stage iind=57m
Rpa_n out_n 0 50
Cpa_n out_n 0 100p

.control
set num_threads=1
save all

* OPERATING POINT
* Found by a transient because the stacked copies defeat source stepping
optran 0 0 0 20n 3u 0
op
let op_ok = 0
let rail = v(vdd)
if abs(v(out_h) - 1.6) < 0.05 and abs(v(out_p) - 1.6) < 0.05 and abs(v(out_n) - 1.6) < 0.05
  let op_ok = 1
end
echo "op_ok = $&op_ok"
let ilin_h = v(out_h) / 50 - 32m - (1.6 - v(out_h)) / 1k
let ilin_p = v(out_p) / 50 - 7m - (1.6 - v(out_p)) / 1k
let ilin_n = v(out_n) / 50 - 57m - (1.6 - v(out_n)) / 1k
let supply_h = i(v.xh.vsupply)
let supply_p = i(v.xp.vsupply)
let supply_n = i(v.xn.vsupply)
let sense_h = v(xh.sp) - v(xh.sn)
let sense_p = v(xp.sp) - v(xp.sn)
let sense_n = v(xn.sp) - v(xn.sn)
let sp_h = v(xh.sp)
let sp_p = v(xp.sp)
let sp_n = v(xn.sp)
echo "ilin_idle_a = $&ilin_h"
echo "ilin_source_a = $&ilin_p"
echo "ilin_sink_a = $&ilin_n"
echo "supply_idle_a = $&supply_h"
echo "supply_source_a = $&supply_p"
echo "supply_sink_a = $&supply_n"
echo "sense_idle_v = $&sense_h"
echo "sense_source_v = $&sense_p"
echo "sense_sink_v = $&sense_n"
echo "sp_idle_v = $&sp_h"
echo "sp_source_v = $&sp_p"
echo "sp_sink_v = $&sp_n"
echo "rail_v = $&rail"

* SMALL SIGNAL
ac dec 10 10k 10meg
let h = v(out_h) / v(ref_h)
let z = v(out_z)
let h_re = real(h)
let h_im = imag(h)
let z_re = real(z)
let z_im = imag(z)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata linear_ac.dat h_re h_im z_re z_im

.endc
.end
