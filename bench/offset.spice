offset: lin_amp input-referred offset behind the test mux, reference 0.8 V, operating point

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xmux vref_in vref_dc test_en vref vdd 0 test_mux
Xamp vref vout gp gn ib_amp vdd 0 lin_amp

* SUPPLY
Vdd vdd 0 {vdd}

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

.control
set num_threads=1
op

* REGULATION CHECK
* An operating point that ngspice reached by its transient fallback can leave the amplifier
* railed. Only a supply current in the biased range and an output near twice the reference
* give a figure, anything else prints a failing value.
let supply_ma = -i(vdd)*1e3
let offset = (v(vout)/2 - v(ref_src))*1e3
let gate_room = v(vdd) - v(gp)
if supply_ma < 0.5 or supply_ma > 10 or abs(offset) > 100 or gate_room < 0.3
  echo "regulation check failed: supply $&supply_ma mA, output $&v(vout) V"
  let offset = 1000
end
echo "offset_mv = $&offset"
.endc
.end
