.subckt replica_sense GP GN SP SN VDD VSS

* SOURCING SIDE
* One finger of the output pMOS, so it carries 1/500 of the sourcing current.
XMRP SP GP VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RS of about 198 ohm: with h = 12.8 mV and td = 30 ns, dI = 500 h / RS + VDD td / L is about
* 42 mA. A larger RS would cut the ripple further, but the sense_gain bounds derived
* for it fall under the copy ratio that the samples reach.
* Two 2 um halves a side, interdigitated with the RSN halves. The dummies at the
* ends of the resistor and mirror rows are shorted to a rail and left out here.
XRSP1 SP VSS VSS rppd w=2u l=2.8u b=0
XRSP2 SP VSS VSS rppd w=2u l=2.8u b=0

* SINKING SIDE
* One finger of the output nMOS
XMRN MIR GN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Unity pMOS mirror turns the sunk replica current into a current into RSN.
* Long devices keep the copy accurate down to the microamps of the idle state.
* Each side is two 4/1 um units, interdigitated between dummies.
XMMD1 MIR MIR VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMD2 MIR MIR VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMO1 SN MIR VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to XMMD1 and XMMD2
XMMO2 SN MIR VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRSN1 SN VSS VSS rppd w=2u l=2.8u b=0   ; matched to XRSP1 and XRSP2, so the sense is the difference of the two currents
XRSN2 SN VSS VSS rppd w=2u l=2.8u b=0

.ends replica_sense
