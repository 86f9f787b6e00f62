model ramps: lin_amp output lag on reference ramps through crossover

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

* RAMP COPY
* The coil holds twice the load current at 1.6 V, so the stage crosses from sinking to
* sourcing where the output passes 1.6 V.
.subckt ramp_copy ref_src out vdd
Xs ref_src out vdd stage iind=0 rhold=1e9
Icoil 0 out 32m
Rpa out 0 50
Cpa out 0 100p
.ends ramp_copy

* RAMPS
* One copy for each output slope, rising and then falling through 1.6 V
@RAMP_SOURCES@

.control
set num_threads=1
save @RAMP_SAVES@

* OPERATING POINT
* Found by a transient because the copies defeat source stepping
optran 0 0 0 20n 3u 0
tran 0.5n @STOP@ 0 1n

@RAMP_COLUMNS@
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramps.dat @RAMP_NAMES@
echo "ramps_run = 1"
.endc
.end
