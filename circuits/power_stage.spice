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
XMGP1 nor_mid1 en_bar PVDD PVDD sg13_hv_pmos w=24u l=0.4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; three in series drive the first driver stage
XMGP2 nor_mid2 n_still_on nor_mid1 PVDD sg13_hv_pmos w=24u l=0.4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XMGP3 p_on sw_bar nor_mid2 PVDD sg13_hv_pmos w=24u l=0.4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XMGN1 p_on en_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; parallel, one alone turns the switch off
XMGN2 p_on n_still_on PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGN3 p_on sw_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* P SWITCH DRIVER
XMPD1N p_drive1 p_on PGND PGND sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u   ; also drives the charge-cancelling device
XMPD1P p_drive1 p_on PVDD PVDD sg13_hv_pmos w=30u l=0.4u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* pgate_drive = NAND(p_drive1, lx_high_bar)
* The p_drive1 pull-up is kept small. A fast edge there couples through the
* last driver into pgate and lifts it 60 mV above PVDD just as LX sits on the
* clamp, which is the worst gate-drain moment. The LX sense path stays fast.
XMPD2N1 pgate_drive p_drive1 pgd_mid PGND sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMPD2N2 pgd_mid lx_high_bar PGND PGND sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMPD2P1 pgate_drive p_drive1 PVDD PVDD sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPD2P2 pgate_drive lx_high_bar PVDD PVDD sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMPD3N pgate pgate_drive PGND PGND sg13_hv_nmos w=150u l=0.6u ng=15 as=30p ad=30p ps=166u pd=166u   ; rated length, 0.7 to 1 ns edges at fast
XMPD3P pgate pgate_drive PVDD PVDD sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* The last pull-up releases its channel charge into pgate as it turns off, which
* lifted pgate 25 mV above PVDD while LX sat on the low clamp. A dummy pMOS of half
* its area, gated by p_drive1, takes the same charge back out at that moment.
XMPDUM pgate p_drive1 pgate PVDD sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   ; half of XMPD3P
Xcwp pgate PGND cparasitic c=500f

* N SWITCH GATING
* n_on_bar = NAND(sw_bar, enable, p_off_late)
XMGN4 n_on_bar sw_bar nand_mid1 PGND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; three in series drive the first driver stage
XMGN5 nand_mid1 p_off_late nand_mid2 PGND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGN6 nand_mid2 enable PGND PGND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGP4 n_on_bar sw_bar PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; parallel, one alone turns the switch off
XMGP5 n_on_bar p_off_late PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGP6 n_on_bar enable PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* N SWITCH DRIVER
XMND1N n_drive1 n_on_bar PGND PGND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND1P n_drive1 n_on_bar PVDD PVDD sg13_hv_pmos w=24u l=0.4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* ngate_drive = NOR(n_drive1, lx_low)
* Small n_drive1 pull-down, for the same reason as on the p side.
XMND2P1 ngd_mid n_drive1 PVDD PVDD sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMND2P2 ngate_drive lx_low ngd_mid PVDD sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMND2N1 ngate_drive n_drive1 PGND PGND sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMND2N2 ngate_drive lx_low PGND PGND sg13_hv_nmos w=24u l=0.45u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XMND3N ngate ngate_drive PGND PGND sg13_hv_nmos w=90u l=0.6u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u   ; rated length, 0.6 to 1.2 ns edges at fast
XMND3P ngate ngate_drive PVDD PVDD sg13_hv_pmos w=220u l=0.5u ng=22 as=44.8p ad=41.8p ps=248.96u pd=228.36u
Xcwn ngate PGND cparasitic c=500f

* BREAK-BEFORE-MAKE, N OFF SENSE
* The resistor only charges n_delay, so the off edge of ngate is delayed by
* about 0.7 RC (2.5 ns) while its on edge passes at once. An RC from rppd and
* MIM holds the dead time within 2 to 10 ns better than gate delays would.
XMNSP n_off_res ngate PVDD PVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 kohm, small beside the resistor
XRNS n_off_res n_delay PGND rppd w=0.5u l=27u b=0   ; 13.8 kohm, short enough for the threshold-to-LX delay at the slow corner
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

* LX SENSE
* lx_low = NOR(LX, n_sense_bar) turns the nMOS on as soon as LX has fallen
* after the pMOS let go, and lx_high_bar = NAND(LX, p_sense) does the same for
* the pMOS. Without it the inductor current rides on the clamp for the whole
* RC delay while the package lifts PVDD, and the pMOS sees both.
XMNSEP1 n_sense_bar sw_bar PVDD PVDD sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; NAND(sw_bar, enable), keeps pace with the larger sense pull-up
XMNSEP2 n_sense_bar enable PVDD PVDD sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNSEN1 n_sense_bar sw_bar nse_mid PGND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNSEN2 nse_mid enable PGND PGND sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMPSEP1 pse_mid sw_bar PVDD PVDD sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; NOR(sw_bar, en_bar)
XMPSEP2 p_sense en_bar pse_mid PVDD sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPSEN1 p_sense sw_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPSEN2 p_sense en_bar PGND PGND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLLP1 low_mid n_sense_bar PVDD PVDD sg13_hv_pmos w=80u l=0.4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u   ; nMOS on 0.4 ns after LX falls, at 72 mA, ss and -40 C
XMLLP2 lx_low LX low_mid PVDD sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u   ; rated length on LX
XMLLN1 lx_low LX PGND PGND sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; weak, trips early on a falling LX
XMLLN2 lx_low n_sense_bar PGND PGND sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLHN1 lx_high_bar LX high_mid PGND sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; rated length on LX
XMLHN2 high_mid p_sense PGND PGND sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; pMOS on 0.4 ns after LX rises, at -65 mA, ss and -40 C
XMLHP1 lx_high_bar LX PVDD PVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; weak, trips early on a rising LX
XMLHP2 lx_high_bar p_sense PVDD PVDD sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SWITCHES
XMSP LX pgate PVDD PVDD sg13_hv_pmos w=7200u l=0.5u ng=720 as=1371p ad=1368p ps=7494.2u pd=7473.6u   ; 8.9 kohm um at slow gives 1.24 ohm
XMSN LX ngate PGND PGND sg13_hv_nmos w=3200u l=0.6u ng=320 as=611p ad=608p ps=3342.2u pd=3321.6u   ; 2.6 kohm um at slow gives 0.82 ohm

* LX CLAMPS
* Schottky cells of the kit's one size. 4000 cells drop 0.37 V at 30 mA at ss and
* -40 C, and the clamp facing the other rail leaks 0.52 mA at 3.3 V and 27 C and
* 2.6 mA at 3.6 V and 85 C. Halving the count adds 23 mV at 30 mA, which the hard
* edges of the power bench at ss, 3.6 V and -40 C cannot take.
XDCLN PGND LX PGND schottky_nbl1 Nx=10 Ny=10 m=40
XDCLP LX PVDD PGND schottky_nbl1 Nx=10 Ny=10 m=40

* DECOUPLING
* The damped part keeps the bond wires from ringing against the plain part.
XMDECA PGND PVDD PGND PGND sg13_hv_nmos w=100u l=10u ng=10 m=34 as=22p ad=19p ps=124.4u pd=103.8u   ; 150 pF
XMDECB PGND decap PGND PGND sg13_hv_nmos w=100u l=10u ng=10 m=57 as=22p ad=19p ps=124.4u pd=103.8u   ; 250 pF
XRDEC PVDD decap PGND rppd w=50u l=0.5u b=0 m=3   ; 1.3 ohm

* DAMPING SWITCH
XRDAMP LX damp PGND rppd w=1u l=7.5u b=0   ; 2.0 kohm, damps 10 uH against the LX capacitance
XMDAMPN damp en_bar VOUT PGND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; well below 2 kohm at any VOUT
XMDAMPP damp enable VOUT PVDD sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends power_stage
