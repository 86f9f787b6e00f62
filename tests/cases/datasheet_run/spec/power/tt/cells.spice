* The cells of bench power
* bias, extracted by Magic
.subckt bias IB_AMP IB_COMP VDD VSS
.ends
* power_stage
.subckt power_stage SW BUCK_EN LX VOUT PVDD PGND
.ends
