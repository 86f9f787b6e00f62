model ramps: averaged model on the reference ramps of the transistor deck
.include model_card.spice

Vdd vdd 0 {vdd}

* RAMP COPY
* The linear stage alone, with the coil held at twice the load current at 1.6 V as in
* the transistor deck. The model's LX pin feeds that current.
.subckt ramp_copy ref_src out vdd
Rref ref_src vref_in 1k
Nmodulator vdd 0 vref_in out lx leotrack_model
Icoil lx out 32m
Rpa out 0 50
Cpa out 0 100p
.ends ramp_copy

* RAMPS
@RAMP_SOURCES@

* STEPS
* The large deck's full step and small step through 1.6 V
Vref_large ref_large 0 dc 0.4 pwl(0 0.4 100n 0.4 102n 1.2 700n 1.2 702n 0.4)
Xlarge ref_large out_large vdd ramp_copy
Vref_small ref_small 0 dc 0.75 pwl(0 0.75 100n 0.75 102n 0.85 700n 0.85 702n 0.75)
Xsmall ref_small out_small vdd ramp_copy

.control
set num_threads=1
save @RAMP_SAVES@ v(out_large) v(out_small)
tran 0.5n 1.3u 0 0.5n

@RAMP_COLUMNS@
let vout_large = v(out_large)
let vout_small = v(out_small)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramps.dat @RAMP_NAMES@ vout_large vout_small
echo "model_run = 1"
.endc
.end
