leotrack booster: small output steps on 12.7 and 25 V/us ramps, with the slew booster off and on

* COIL CURRENT
* 32 mA makes the stage cross from sinking to sourcing at 1.6 V, and 0 leaves it sourcing
* the whole PA load.
.param icoil=32m

* TWO LINEAR STAGES
* Both follow the same ramps, and the second one's reference also steps by 10 mV part way
* along each ramp. Their output difference is the small-signal step response with the
* booster in the state that the ramp gives it.
* Each stage has its bias, mux, replicas and the power stage held off by BUCK_EN, which
* hangs LX on the output through its damping switch, with the top level's wire loads.
* SP and SN carry only their wire loads, which this deck does not read.
.subckt stage vdd ref vout
Xbias ib_amp ib_comp vdd 0 bias
Rref ref vref_in 1k
Xmux vref_in vref_dc 0 vref vdd 0 test_mux
Xamp vref vout gp gn ib_amp vdd 0 lin_amp
Xsense gp gn sp sn vdd 0 replica_sense
Xpower 0 0 lx vout vdd 0 power_stage
Vdc dc_src 0 0.8
Rdc dc_src vref_dc 1k
Xcomp_diode ib_comp ib_comp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; hyst_comp's bias diode on IB_COMP
Xcw_vout vout 0 cparasitic c=1p
Xcw_lx lx 0 cparasitic c=1p
Xcw_gp gp 0 cparasitic c=0.5p
Xcw_gn gn 0 cparasitic c=0.5p
Xcw_sp sp 0 cparasitic c=100f
Xcw_sn sn 0 cparasitic c=100f
Xcw_vref vref 0 cparasitic c=100f
Xcw_ib_amp ib_amp 0 cparasitic c=100f
Xcw_ib_comp ib_comp 0 cparasitic c=100f
Iind 0 vout {icoil}
Rpa vout 0 50
Cpa vout 0 100p
.ends stage

* SUPPLY
Vdd vdd 0 pwl(0 0 1u {vdd})

* REFERENCES
* Rise and fall over 0.4 to 1.2 V in 126 ns are 12.7 V/us at the output, the steepest slope
* of the 5 MHz envelope, and the steps land at 1.6 V out. The push is only partly on during
* that fall, so a second fall in 64 ns (25 V/us out) follows a slow rise, with its step
* 24 ns in, once the push has turned on.
Vramp ramp 0 pwl(0 0.4 2.5u 0.4 2.626u 1.2 3.3u 1.2 3.426u 0.4 4u 0.4 4.2u 1.2 4.8u 1.2 4.864u 0.4)
Vstep step ramp pwl(0 0 2.563u 0 2.564u 10m 3.363u 10m 3.364u 0 4.5u 0 4.501u 10m 4.824u 10m 4.825u 0)
Xbase vdd ramp vout_base stage
Xstep vdd step vout_step stage

.save v(vout_base) v(vout_step)
.save @n.xbase.xamp.xmbupf.nsg13_hv_nmos[ids] @n.xbase.xamp.xmbupm.nsg13_hv_nmos[ids] @n.xbase.xamp.xmbdno.nsg13_hv_pmos[ids]
.tran 0.1n 4.95u 0 0.5n

.control
set num_threads=1
run
let difference = v(vout_step) - v(vout_base)
let boost_up = @n.xbase.xamp.xmbupf.nsg13_hv_nmos[ids] + @n.xbase.xamp.xmbupm.nsg13_hv_nmos[ids]
let boost_down = @n.xbase.xamp.xmbdno.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata booster.dat difference boost_up boost_down
.endc
.end
