* two-stage buffer in the style of a flat extracted netlist, ports out of the usual order
.subckt STRESS_BUF VSS Y A VDD
X0 A_N A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
+ pre_layout=0
X1 A_N A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 Y A_N VSS VSS sg13_hv_nmos w = 1.0u l = 0.45u
X3 Y A_N VDD VDD sg13_hv_pmos w=2.0u l=0.45u $ output stage
Cw0 A VDD 1.1028e-16
Cw1 A_N VSS 2.3e-16
.ends STRESS_BUF
