sense: replica_sense copy ratio against the output pair at 1.6 V, output current {iout}

* DEVICE UNDER TEST
Xsense gp gn sp sn vdd 0 replica_sense

* OUTPUT PAIR
* Stand-in of lin_amp's output devices, with VOUT held at 1.6 V by a source.
* Vmeas_p and Vmeas_n read the current of each device.
Xmp drain_p gp vdd vdd sg13_hv_pmos w=2000u l=0.4u ng=500 as=381.2p ad=380p ps=2199u pd=2190u
Xmn drain_n gn 0 0 sg13_hv_nmos w=1000u l=0.45u ng=500 as=190.6p ad=190p ps=1195u pd=1190u
Vmeas_p drain_p out 0
Vmeas_n out drain_n 0
Vout out 0 1.6

* SUPPLY
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5

* SENSE LOADS
* Gates of the comparator's input pair and their wiring
Xcw_sp sp 0 cparasitic c=100f
Xcw_sn sn 0 cparasitic c=100f

* GATE DRIVE
* Each gate is servoed so that its device carries the current on target_p or
* target_n. A low enable turns both output devices off for the resistor test.
* The 1 kohm stands for the driver's output resistance.
Vtarget_p target_p 0 0
Vtarget_n target_n 0 0
Venable enable 0 0
Bgp gp_drive 0 v = v(enable) > 0.5 && v(target_p) > 0 ? v(vdd) - 1.2 - 2e3 * (v(target_p) - i(Vmeas_p)) : v(vdd)
Bgn gn_drive 0 v = v(enable) > 0.5 && v(target_n) > 0 ? 1.2 + 2e3 * (v(target_n) - i(Vmeas_n)) : 0
Rgp gp_drive gp 1k
Rgn gn_drive gn 1k

* OUTPUT CURRENT
Vsetting setting 0 {iout}

* RESISTOR TEST
* 50 uA into each sense node with the replica off gives the drawn RS.
Itest_p 0 sp 0
Itest_n 0 sn 0

.control
set num_threads=1
let ratio = 500
let gain_ratio = 0
let idle_ratio_p = 0
let idle_ratio_n = 0
let rs_p = 0
let rs_n = 0
let iout = 0
let target = 0
let ip = 0
let in = 0
let out_ma = 0

* DRAWN RS
alter @Itest_p[dc] = 50u
alter @Itest_n[dc] = 50u
op
let rs_p = v(sp) / 50u
let rs_n = v(sn) / 50u
alter @Itest_p[dc] = 0
alter @Itest_n[dc] = 0

* IDLE
* Both devices at the class-AB idle current of 1.37 mA
alter @Venable[dc] = 1
alter @Vtarget_p[dc] = 1.37m
alter @Vtarget_n[dc] = 1.37m
op
let ip = i(Vmeas_p)
let in = i(Vmeas_n)
if ip > 1u and in > 1u and rs_p > 0 and rs_n > 0
  let idle_ratio_p = v(sp) * ratio / (ip * rs_p)
  let idle_ratio_n = v(sn) * ratio / (in * rs_n)
end

* SOURCING OR SINKING
* The device on the other side is off.
let iout = @Vsetting[dc]
let target = abs(iout)
if iout > 0
  alter @Vtarget_p[dc] = target
  alter @Vtarget_n[dc] = 0
else
  alter @Vtarget_p[dc] = 0
  alter @Vtarget_n[dc] = target
end
op
let ip = i(Vmeas_p)
let in = i(Vmeas_n)
if iout > 0
  if ip > 0.5 * iout and rs_p > 0
    let gain_ratio = v(sp) * ratio / (ip * rs_p)
  end
else
  if in > -0.5 * iout and rs_n > 0
    let gain_ratio = v(sn) * ratio / (in * rs_n)
  end
end
let out_ma = (ip - in) * 1e3
echo "rs_p_ohm = $&rs_p"
echo "rs_n_ohm = $&rs_n"
echo "out_ma = $&out_ma"
echo "idle_ratio_p = $&idle_ratio_p"
echo "idle_ratio_n = $&idle_ratio_n"
echo "gain_ratio = $&gain_ratio"
.endc
.end
