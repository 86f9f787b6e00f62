.subckt power_stage SW BUCK_EN LX VOUT PVDD PGND

* INPUT AND ENABLE
XMINN sw_bar SW PGND PGND sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; about 19 fF on SW
XMINP sw_bar SW PVDD PVDD sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMENN en_bar BUCK_EN PGND PGND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static pin, minimum load
XMENP en_bar BUCK_EN PVDD PVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEBN enable en_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; drives both gating gates and the damping switch
XMEBP enable en_bar PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* P SWITCH GATING
* p_on = NOR(sw_bar, en_bar, n_still_on)
XMGP1 nor_mid1 en_bar PVDD PVDD sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u   ; three in series drive the 90 fF first stage
XMGP2 nor_mid2 n_still_on nor_mid1 PVDD sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMGP3 p_on sw_bar nor_mid2 PVDD sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMGN1 p_on en_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; parallel, one alone turns the switch off
XMGN2 p_on n_still_on PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGN3 p_on sw_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* P SWITCH DRIVER
XMPD1N p_drive1 p_on PGND PGND sg13_hv_nmos w=14u l=0.45u as=4.76p ad=4.76p ps=28.68u pd=28.68u   ; fan-out 5 from here to the 11 pF gate
XMPD1P p_drive1 p_on PVDD PVDD sg13_hv_pmos w=34u l=0.4u as=11.56p ad=11.56p ps=68.68u pd=68.68u
XMPD2N p_drive2 p_drive1 PGND PGND sg13_hv_nmos w=68u l=0.45u ng=2 as=23.12p ad=12.92p ps=137.4u pd=68.76u
XMPD2P p_drive2 p_drive1 PVDD PVDD sg13_hv_pmos w=170u l=0.4u ng=4 as=45.05p ad=32.3p ps=257.1u pd=171.5u
XMPD3N pgate p_drive2 PGND PGND sg13_hv_nmos w=340u l=0.45u ng=8 as=77.35p ad=64.6p ps=428.6u pd=343u   ; holds pgate against the LX edge through Cgd
XMPD3P pgate p_drive2 PVDD PVDD sg13_hv_pmos w=850u l=0.4u ng=20 as=174.2p ad=161.5p ps=943.2u pd=857.6u
Xcwp pgate PGND cparasitic c=500f

* N SWITCH GATING
* n_on_bar = NAND(sw_bar, enable, p_off_late)
XMGN4 n_on_bar sw_bar nand_mid1 PGND sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; three in series drive the 50 fF first stage
XMGN5 nand_mid1 p_off_late nand_mid2 PGND sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGN6 nand_mid2 enable PGND PGND sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGP4 n_on_bar sw_bar PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; parallel, one alone turns the switch off
XMGP5 n_on_bar p_off_late PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGP6 n_on_bar enable PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* N SWITCH DRIVER
XMND1N n_drive1 n_on_bar PGND PGND sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; fan-out 5 from here to the 5.4 pF gate
XMND1P n_drive1 n_on_bar PVDD PVDD sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMND2N n_drive2 n_drive1 PGND PGND sg13_hv_nmos w=36u l=0.45u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMND2P n_drive2 n_drive1 PVDD PVDD sg13_hv_pmos w=90u l=0.4u ng=2 as=30.6p ad=17.1p ps=181.4u pd=90.76u
XMND3N ngate n_drive2 PGND PGND sg13_hv_nmos w=160u l=0.45u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u   ; holds ngate against the LX edge through Cgd
XMND3P ngate n_drive2 PVDD PVDD sg13_hv_pmos w=400u l=0.4u ng=8 as=91p ad=76p ps=503.6u pd=403u
Xcwn ngate PGND cparasitic c=500f

* BREAK-BEFORE-MAKE, N OFF SENSE
* The resistor only charges n_delay, so the off edge of ngate is delayed by
* about 0.7 RC (3.5 ns) while its on edge passes at once. An RC from rppd and
* MIM holds the dead time within 2 to 10 ns better than gate delays would.
XMNSP n_off_res ngate PVDD PVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 kohm, small beside the resistor
XRNS n_off_res n_delay PGND rppd w=0.5u l=38u b=0   ; 19.4 kohm
XMNSN n_delay ngate PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; clears n_delay within 0.1 ns
XCNS n_delay PGND cap_cmim w=13u l=13u   ; 256 fF
XMNSBN n_still_on n_delay PGND PGND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives only the NOR input
XMNSBP n_still_on n_delay PVDD PVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BREAK-BEFORE-MAKE, P OFF SENSE
XMPSP p_delay pgate PVDD PVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; sets p_delay within 0.1 ns
XRPS p_delay p_off_res PGND rppd w=0.5u l=38u b=0   ; 19.4 kohm
XMPSN p_off_res pgate PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 0.4 kohm, small beside the resistor
XCPS p_delay PGND cap_cmim w=13u l=13u   ; 256 fF
XMPSBN p_off_late p_delay PGND PGND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives only the NAND input
XMPSBP p_off_late p_delay PVDD PVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCHES
XMSP LX pgate PVDD PVDD sg13_hv_pmos w=6000u l=0.4u ng=240 as=1148p ad=1140p ps=6142u pd=6091u   ; 7.3 kohm um at slow gives 1.2 ohm
XMSN LX ngate PGND PGND sg13_hv_nmos w=2400u l=0.45u ng=96 as=463.5p ad=456p ps=2487u pd=2436u   ; 1.9 kohm um at slow gives 0.8 ohm

* DAMPING SWITCH
XRDAMP LX damp PGND rppd w=1u l=7.5u b=0   ; 2.0 kohm, damps 10 uH against the LX capacitance
XMDAMPN damp en_bar VOUT PGND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; well below 2 kohm at any VOUT
XMDAMPP damp enable VOUT PVDD sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends power_stage
