leotrack tracking: 1 MHz sine envelope, 0.8 to 2.4 V into the PA load
.include $ROOT/circuits/leotrack.spice
.include $ROOT/bench/lib/package.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* DEVICE UNDER TEST
Xdut vdd_c vss_c pvdd_c pgnd_c vddlv_c vref_in vref_dc test_en buck_en vout lx sw_lv leotrack

* PACKAGE
* PVDD and VDD are tied on the board, each through its own bond wire.
Xbw_vdd vdd_c vdd bondwire
Xbw_vss vss_c 0 bondwire
Xbw_pvdd pvdd_c vdd bondwire
Xbw_pgnd pgnd_c 0 bondwire
Xbw_vddlv vddlv_c vddlv bondwire

* SUPPLIES
* Both supplies ramp from zero with BUCK_EN following, so the run starts from the
* all-zero state and shows the whole power-up.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddlv vddlv 0 pwl(0 0 1u {vdd_lv})

* REFERENCE AND PINS
* The envelope holds its mean until 2 us, so the power-up settles to 1.6 V first.
Vref vref_src 0 sin(0.8 0.4 1meg 2u)
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 0
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 1u {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
L1 lx lx_l 10u
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Vmr vout vout_r 0
Rpa vout_r 0 50
Cpa vout 0 100p

* EDGE COUNTER INPUT
Xcount sw_buf sw_lv vddlv_c vss_c sg13g2_buf_1

.save v(vout) v(vref_src) v(lx) v(vdd) v(vddlv) i(vml) i(vmr) i(vdd) i(vddlv)
.save v(pvdd_c) v(pgnd_c) v(vss_c) v(xdut.xpower.pgate) v(xdut.xpower.ngate)
.save v(xdut.xpower.pgate_drive) v(xdut.xpower.ngate_drive)

* LOSS SPLIT
* VDD and PVDD share the board node, so the VDD pin current is read from its own bond
* wire's inductor, positive from chip to board. ids is positive in both directions of
* conduction, from the terminal at the higher potential. ngspice reports the clamps'
* rsmain current for all m copies, positive from LX through XDCLP and from PGND through
* XDCLN.
.save v(vdd_c) v(vddlv_c) i(l.xbw_vdd.lwire)
.save @n.xdut.xamp.xmp.nsg13_hv_pmos[ids] @n.xdut.xamp.xmn.nsg13_hv_nmos[ids]
.save @n.xdut.xpower.xmsp.nsg13_hv_pmos[ids] @n.xdut.xpower.xmsn.nsg13_hv_nmos[ids]
.save @r.xdut.xpower.xdclp.rsmain[i] @r.xdut.xpower.xdcln.rsmain[i]
.tran 0.5n 9u 0 2n

.control
set num_threads=1
run
let vout = v(vout)
let vref = v(vref_src)
let il = i(vml)
let iload = i(vmr)
let psupply = -(v(vdd) * i(vdd) + v(vddlv) * i(vddlv))
let lx = v(lx)
let pvdd = v(pvdd_c)
let pgnd = v(pgnd_c)
let vss = v(vss_c)
let pgate = v(xdut.xpower.pgate)
let ngate = v(xdut.xpower.ngate)
let pdrive = v(xdut.xpower.pgate_drive)
let ndrive = v(xdut.xpower.ngate_drive)
let vdd_chip = v(vdd_c)
let vddlv_chip = v(vddlv_c)
let ivdd_pin = -i(l.xbw_vdd.lwire)
let ivddlv_pin = -i(vddlv)
let imp = @n.xdut.xamp.xmp.nsg13_hv_pmos[ids]
let imn = @n.xdut.xamp.xmn.nsg13_hv_nmos[ids]
let isp = @n.xdut.xpower.xmsp.nsg13_hv_pmos[ids]
let isn = @n.xdut.xpower.xmsn.nsg13_hv_nmos[ids]
let iclp = @r.xdut.xpower.xdclp.rsmain[i]
let icln = @r.xdut.xpower.xdcln.rsmain[i]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tracking.dat vout vref il iload psupply lx pvdd pgnd vss pgate ngate pdrive ndrive vdd_chip vddlv_chip ivdd_pin ivddlv_pin imp imn isp isn iclp icln
.endc
.end
