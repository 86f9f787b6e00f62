offset: lin_amp input-referred offset behind the test mux, reference 0.8 V, settled after a supply ramp

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xmux vref_in vref_dc test_en vref vdd 0 test_mux
Xamp vref vout gp gn ib_amp vdd_amp 0 lin_amp

* SUPPLY
* The ramp starts every node from zero, so no operating point is needed. Vsupply_amp
* measures the amplifier's own supply current.
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd_pkg 50m
Ldd vdd_pkg vdd 1n
Vsupply_amp vdd vdd_amp 0

* REFERENCE AND SELECT
* VREF_DC sits 200 mV away from the envelope input, so a wrong mux state shows as offset.
Vref ref_src 0 0.8
Rref ref_src vref_in 1k
Vrefdc dc_src 0 0.6
Rrefdc dc_src vref_dc 1k
Vtest test_src 0 0
Rtest test_src test_en 100

* LOADS
Xcomp_diode ib_comp ib_comp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cout vout 0 100p
Xcw_vout vout 0 cparasitic c=1p
Xcw_gp gp 0 cparasitic c=0.5p
Xcw_gn gn 0 cparasitic c=0.5p
Xcw_vref vref 0 cparasitic c=100f

.save v(vout) v(gp) v(gn) v(vdd) v(ref_src) i(vsupply_amp)
.tran 10n 8u 0 10n uic

.control
set num_threads=1
run

* SETTLED STATE
* The window is 6 to 8 us, at least 5 us after the ramp. Its two halves must agree within
* 20 uV at the output, the amplifier must draw 0.6 to 6 mA, and each output gate must sit
* 0.3 V or more inside the supply. Otherwise the offset prints 1000.
let vout_first = 0
let vout_second = 10
let supply = 0
let room_p = 0
let room_n = 0
let reference = 10
let amp_current = i(vsupply_amp)
let gate_room_p = v(vdd) - v(gp)
meas tran vout_first avg v(vout) from=6u to=7u > /dev/null
meas tran vout_second avg v(vout) from=7u to=8u > /dev/null
meas tran supply avg amp_current from=6u to=8u > /dev/null
meas tran room_p min gate_room_p from=6u to=8u > /dev/null
meas tran room_n min v(gn) from=6u to=8u > /dev/null
meas tran reference avg v(ref_src) from=6u to=8u > /dev/null

let drift_uv = abs(vout_second - vout_first)*1e6
let supply_ma = supply*1e3
let offset = ((vout_first + vout_second)/4 - reference)*1e3
echo "settling: drift $&drift_uv uV, supply $&supply_ma mA, gate room $&room_p V (GP) and $&room_n V (GN)"
if drift_uv > 20 or supply_ma < 0.6 or supply_ma > 6 or room_p < 0.3 or room_n < 0.3
  echo "settling check failed"
  let offset = 1000
end
echo "offset_mv = $&offset"
.endc
.end
