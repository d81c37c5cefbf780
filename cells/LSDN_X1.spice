* LSDN_X1 NMOS-only level-down shifter, X = A, A at VDDQ, X at VDD
.subckt LSDN_X1 A X VDD VDDQ VSS
* input inverter on VDDQ
XMNI A_N A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPI A_N A VDDQ VDDQ sg13_hv_pmos w=1.0u l=0.45u
* pull-up and pull-down of Y, gates swinging to VDDQ
XNUP VDD A Y VSS sg13_hv_nmos w=1.0u l=0.45u
XNDN Y A_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u
* first 1.2 V inverter
XMN1 Y_N Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 Y_N Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u
* weak keeper on Y, driven by the first inverter
XMNK Y Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMPK Y Y_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* output inverter
XMN2 X Y_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMP2 X Y_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u
.ends LSDN_X1
