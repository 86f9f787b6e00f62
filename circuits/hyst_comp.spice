.subckt hyst_comp SP SN IB_COMP SW SW_LV VDD VDD_LV VSS

* BIAS
XMPB1 IB_COMP IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; diode for the 20 uA from the bias, two 10 uA units, long for mirror accuracy
XMPB2 IB_COMP IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; unit, as XMPB1
XMPT1 NT IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; tail, two units give 20 uA
XMPT2 NT IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; unit, as XMPT1
XMPS1 VBN IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 20 uA into the sink diode, so each sink carries the tail current
XMPS2 VBN IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; unit, as XMPS1
XMPC VBC IB_COMP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 10 uA for the cascode bias
XMNBA VBN VBN NBM VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; upper half of the sink diode, as the sinks
XMNBB NBM VBN VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; lower half
XMNBC VBC VBC VSS VSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; long diode puts the folding nodes near 0.7 V, above the sinks' saturation

* INPUT PAIR
* Bulk to VDD raises the source to about 1.3 V and leaves the folding nodes room
* above the sinks' saturation voltage while SP and SN sit near ground.
* Each side is four separate 50/1 um units, drawn common-centroid in one row
* (A B B A B A A B). The dummies at the row's ends are shorted to VDD, so they
* are left out here.
XM1A F1 SP NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u   ; W/L 200 a side keeps 10 uA in weak inversion, 200 um2 for offset
XM1B F1 SP NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM1C F1 SP NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM1D F1 SP NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM2A F2 SN NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u   ; matched to XM1A to XM1D
XM2B F2 SN NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM2C F2 SN NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM2D F2 SN NT VDD sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* HYSTERESIS
* The output state steers IH into one folding node. The pair must then unbalance
* by IH to trip, so the window is 4 n UT atanh(IH / 20 uA) and follows absolute
* temperature like the pair's weak-inversion slope. Both switch gates come from A
* through one small inverter at most, so NH is never left floating for a stage
* delay.
XMPH NH IB_COMP VDD VDD sg13_hv_pmos w=0.95u l=4u as=0.32p ad=0.32p ps=2.58u pd=2.58u   ; IH of about 1.2 uA sets a window of about 12.8 mV at 27 C
XMH1 F1 AB NH VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; switch, on while SW is low
XMH2 F2 A NH VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; switch, on while SW is high

* FOLDED CASCODE
* Each sink is a stack of two 12/8 um units, 16 um in all.
XMS1A F1 VBN NS1 VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; 20 uA sink, long and large so its mismatch adds about 0.25 mV of offset
XMS1B NS1 VBN VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMS2A F2 VBN NS2 VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; matched to XMS1A
XMS2B NS2 VBN VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC1 O1 VBC F1 VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; short cascode, little capacitance on the folding node
XMC2 O2 VBC F2 VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to XMC1

* CROSS-COUPLED LOAD
* The cross-coupled pair returns 0.6 of the diode current, which lifts the gain
* of the first stage about 2.5 times while staying clear of latching.
XML1 O1 O1 VDD VDD sg13_hv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 9 um2 trades offset against the delay at O1
XML2 O2 O2 VDD VDD sg13_hv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; matched to XML1
XMX1 O1 O2 VDD VDD sg13_hv_pmos w=1.8u l=3u as=0.61p ad=0.61p ps=4.28u pd=4.28u   ; 0.6 of the diode
XMX2 O2 O1 VDD VDD sg13_hv_pmos w=1.8u l=3u as=0.61p ad=0.61p ps=4.28u pd=4.28u   ; matched to XMX1

* SECOND STAGE
XMO1 OUT1 O1 VDD VDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; several times the diode current for a fast OUT1
XMO2 OM O2 VDD VDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to XMO1
XMNM1 OM OM VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1 um keeps the copy close despite the drain difference
XMNM2 OUT1 OM VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to XMNM1

* BUFFER
* Stage 1 switches near the voltage of OM, so XMNM2 and XMO1 trip with the same
* drain voltages as their partners and the second stage adds no offset.
XI1P A OUT1 VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; stage 1, weak pMOS for a low threshold
XI1N A OUT1 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIBP AB A VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; local copy of SW for the hysteresis switch
XIBN AB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P SW A VDD VDD sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; stage 2, drives the power stage input and its wire
XI2N SW A VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XI3P SW_LV A VDD_LV VDD_LV sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; stage 3 on VDD_LV, wide pMOS for 1.08 V
XI3N SW_LV A VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hyst_comp
