startup: bias start-up and settling after a supply ramp of {ramp}

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias

* SUPPLIES
* The bias and its loads ramp together from separate sources, so that Vdd
* carries the bias block's own current alone.
.param zero_state=0
Vdd vdd 0 pwl 0 {zero_state*vdd} {ramp} {vdd}
Vdd_loads vdd_loads 0 pwl 0 {zero_state*vdd} {ramp} {vdd}

* ZERO-CURRENT STATE
* The second run starts with the supply already up and the core held at zero
* current. The ramp alone couples enough charge into NA to start the core in
* simulation, so only this run shows whether the start-up branch does its job.
* The start-up node NX is left free, so that only the start-up branch can leave this state.
.ic v(xbias.vp)={zero_state*vdd} v(xbias.na)=0 v(xbias.nr)=0

* LOADS
* Each output feeds the consumer's diode, and a pMOS with its drain and source on
* the supply stands for the gates of the consumer's mirrors. The 0 V sources
* read the output currents.
Xamp_diode amp_d amp_d vdd_loads vdd_loads sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xamp_gates vdd_loads amp_d vdd_loads vdd_loads sg13_hv_pmos w=430u l=2u ng=43 as=84.9p ad=81.7p ps=468.5u pd=446.3u
Vsense_amp amp_d ib_amp 0
Xcomp_diode1 comp_d comp_d vdd_loads vdd_loads sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcomp_diode2 comp_d comp_d vdd_loads vdd_loads sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcomp_gates vdd_loads comp_d vdd_loads vdd_loads sg13_hv_pmos w=40u l=4u ng=5 as=8.96p ad=6.08p ps=53.4u pd=32.8u
Vsense_comp comp_d ib_comp 0
Xcw_amp ib_amp 0 cparasitic c=100f
Xcw_comp ib_comp 0 cparasitic c=100f

* CORE BRANCH COPIES
* The block draws the two core branches plus the start-up branch from VDD. Copies
* of the core's diode and resistor, held at the block's NA and NR voltages, carry
* the core branch currents, so the start-up current is the supply current less
* these two. Only net names are used, so this holds for a drawn layout too.
Bna na_copy 0 v = v(xbias.na)
Xmn1_copy na_copy na_copy 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Bnr nr_copy 0 v = v(xbias.nr)
Xr_copy nr_copy 0 0 rppd w=1u l=70u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(Vdd) i(Vsense_amp) i(Vsense_comp) i(Bna) i(Bnr)

* SUPPLY RAMP
let ramp_points = @Vdd[pwl]
let t_stop = ramp_points[2] + 100u
tran 10n $&t_stop 0 100n
let ib_amp = i(Vsense_amp)
let ib_comp = i(Vsense_comp)
let i_start = -i(Vdd) + i(Bna) + i(Bnr)
wrdata startup.dat v(vdd) ib_amp ib_comp i_start

* FROM ZERO CURRENT
alterparam zero_state = 1
reset
tran 10n 100u 0 100n
let ib_amp = i(Vsense_amp)
let ib_comp = i(Vsense_comp)
let i_start = -i(Vdd) + i(Bna) + i(Bnr)
wrdata startup_zero.dat v(vdd) ib_amp ib_comp i_start
.endc
.end
