* two inverters with stacked pull-downs, each a subcircuit of its own, under one cell
.subckt STRESS_INVERTER OUT IN VDD VSS
XN OUT IN STACK VSS sg13_lv_nmos w=0.5u l=0.13u
XNS STACK IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP OUT IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends STRESS_INVERTER

.subckt STRESS_NESTED A Y VDD VSS
XFIRST MID A VDD VSS STRESS_INVERTER
XSECOND Y MID VDD VSS STRESS_INVERTER
.ends STRESS_NESTED
