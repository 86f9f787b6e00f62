.subckt leotrack VDD VSS PVDD PGND VDD_LV VREF_IN VREF_DC TEST_EN BUCK_EN VOUT LX SW_LV

* BLOCKS
* The switches and their drivers have their own supply and ground, so their edge
* currents stay off the ground to which the sense resistors, the comparator and the
* divider are referred.
Xmux VREF_IN VREF_DC TEST_EN VREF VDD VSS test_mux
Xamp VREF VOUT GP GN IB_AMP VDD VSS lin_amp
Xsense GP GN SP SN VDD VSS replica_sense
Xcomp SP SN IB_COMP SW SW_LV VDD VDD_LV VSS hyst_comp
Xpower SW BUCK_EN LX VOUT PVDD PGND power_stage
Xbias IB_AMP IB_COMP VDD VSS bias

* WIRE LOADS
* Estimates for the routing between blocks, which is not drawn
Xcw_vout VOUT VSS cparasitic c=1p
Xcw_lx LX PGND cparasitic c=1p
Xcw_gp GP VSS cparasitic c=0.5p
Xcw_gn GN VSS cparasitic c=0.5p
Xcw_sp SP VSS cparasitic c=100f
Xcw_sn SN VSS cparasitic c=100f
Xcw_sw SW VSS cparasitic c=50f
Xcw_vref VREF VSS cparasitic c=100f
Xcw_ib_amp IB_AMP VSS cparasitic c=100f
Xcw_ib_comp IB_COMP VSS cparasitic c=100f

.ends leotrack
