.subckt test_mux VREF_IN VREF_DC TEST_EN VREF VDD VSS

* SELECT INVERTER
XMINVN TEST_EN_B TEST_EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static pin, small load
XMINVP TEST_EN_B TEST_EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ENVELOPE PATH, ON WHILE TEST_EN IS LOW
XMGINN VREF_IN TEST_EN_B VREF VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; at most 400 ohm over 0.4 to 1.2 V at VDD 3.0 V
XMGINP VREF_IN TEST_EN VREF VDD sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; keeps the resistance flat at the top of the range

* DC PATH, ON WHILE TEST_EN IS HIGH
XMGDCN VREF_DC TEST_EN VREF VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; same gate as the envelope path
XMGDCP VREF_DC TEST_EN_B VREF VDD sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends test_mux
