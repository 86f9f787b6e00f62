.subckt bias IB_AMP IB_COMP VDD VSS

* BETA MULTIPLIER
* Four unit nMOS against one, with about 18 kohm, give 10 uA in each branch.
XMP1 NA VP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; long pMOS mirror for supply rejection
XMP2 VP VP VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; matched to XMP1
XMN1 NA NA VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit, W/L 1 at 10 uA
XMN2A VP NA NR VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 1 of 4
XMN2B VP NA NR VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 2 of 4
XMN2C VP NA NR VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 3 of 4
XMN2D VP NA NR VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 4 of 4
XR NR VSS VSS rppd w=1u l=70u b=0   ; sets the 10 uA

* OUTPUT MIRRORS
* Two units each, so every output sinks 20 uA.
XMA1 IB_AMP NA VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit
XMA2 IB_AMP NA VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit
XMC1 IB_COMP NA VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit
XMC2 IB_COMP NA VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit

* START-UP
* With no current NA is low, the weak pMOS pulls NX high and XMST pulls VP down.
* Once NA rises XMSD holds NX near ground. The pMOS gate sits on NA, so its final
* current falls to a few tenths of a microamp.
* The pull-up is a stack of eight 0.5/10 um units, 80 um in all.
XMSP1 NS1 NA VDD VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak pull-up, below 1 uA at the fast corner
XMSP2 NS2 NA NS1 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP3 NS3 NA NS2 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP4 NS4 NA NS3 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP5 NS5 NA NS4 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP6 NS6 NA NS5 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP7 NS7 NA NS6 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP8 NX NA NS7 VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSD NX NA VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up once the core runs
XMST VP NX VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; kick into the pMOS mirror

.ends bias
