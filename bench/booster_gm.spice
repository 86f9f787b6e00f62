booster_gm: lin_amp booster currents against the input error and gm1, output held at 1.6 V

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xamp vref vout gp gn ib_amp vdd 0 lin_amp
Xcomp_diode ib_comp ib_comp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xcw_gp gp 0 cparasitic c=0.5p
Xcw_gn gn 0 cparasitic c=0.5p

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref_src 0 0.8
Rref ref_src vref 1k

* OUTPUT HOLD
* The output stage saturates beyond a few millivolts of error and can then carry hundreds
* of milliamperes, which moves the divider through Rhold. The error is therefore read
* between the amplifier's own VREF and FB_GATE at every point.
Vhold hold 0 1.6
Rhold hold vout 0.1

* OUTPUT COPIES
* Beyond a few millivolts of error the output stage saturates and the booster's own drains
* run into the rails. Each output device is therefore copied, gate on the booster's node
* and drain held at its quiescent voltage, which the control section reads at zero error.
* The copies carry the sizes of XMBUPF, XMBUPM and XMBDNO.
Xpull_fold hold_fold xamp.boost_up 0 0 sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xpull_mirror hold_mirror xamp.boost_up 0 0 sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xpush hold_gp xamp.boost_p vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vfold hold_fold 0 0.4
Vmirror hold_mirror 0 3
Vgp hold_gp 0 2

.option rshunt=1e12
.save v(vref) v(xamp.fb_gate) v(xamp.fold_r) v(xamp.mirror_r) v(gp)
.save @n.xpull_fold.nsg13_hv_nmos[ids] @n.xpull_mirror.nsg13_hv_nmos[ids] @n.xpush.nsg13_hv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* QUIESCENT DRAINS AND GM1
* gm1 is one input device's own transconductance at the operating point.
op
let gm1 = @n.xamp.xminp.nsg13_hv_pmos[gm]
let gm1_ms = gm1*1e3
echo "gm1_ms = $&gm1_ms"
let fold = v(xamp.fold_r)
let mirror = v(xamp.mirror_r)
let gate = v(gp)
echo "quiescent FOLD_R $&fold V, MIRROR_R $&mirror V, GP $&gate V"
alter Vfold dc = $&fold
alter Vmirror dc = $&mirror
alter Vgp dc = $&gate

* SWEEPS
* Each sweep starts at the operating point's own reference, the only one where the operating
* point converged at fast, and runs away from it, the pull's up and the push's down.
dc Vref 0.8 1.1 0.5m
let error = v(vref) - v(xamp.fb_gate)
let pull = @n.xpull_fold.nsg13_hv_nmos[ids] + @n.xpull_mirror.nsg13_hv_nmos[ids]
let gm_pull = deriv(pull)/deriv(error)
wrdata booster_gm_up.dat error pull gm_pull
set up_plot = $curplot

dc Vref 0.8 0.5 -0.5m
let error = v(vref) - v(xamp.fb_gate)
let push = @n.xpush.nsg13_hv_pmos[ids]
let gm_push = -deriv(push)/deriv(error)
wrdata booster_gm_down.dat error push gm_push

* TRANSCONDUCTANCES
* Pull and push are read at their steepest. Failing values stand unless each measure
* finds its event.
let push_peak = -1
let push_on = 1
meas dc push_peak max gm_push
meas dc push_on find error when push=10u rise=1
let gm_push_ms = push_peak*1e3
let push_on_mv = push_on*1e3
echo "gm_push_ms = $&gm_push_ms"
echo "push_on_mv = $&push_on_mv"

setplot $up_plot
let pull_peak = -1
let pull_on = -1
meas dc pull_peak max gm_pull
meas dc pull_on find error when pull=10u rise=1
let gm_pull_ms = pull_peak*1e3
let pull_on_mv = pull_on*1e3
echo "gm_pull_ms = $&gm_pull_ms"
echo "pull_on_mv = $&pull_on_mv"
.endc
.end
