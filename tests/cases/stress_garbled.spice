* inverter whose pmos line lost its model name and gained a stray value
.subckt STRESS_GARBLED Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD w=1.12u l=0.13u 0.3808p
.ends STRESS_GARBLED
