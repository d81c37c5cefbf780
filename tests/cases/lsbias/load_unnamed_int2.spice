* LSUP_X1 whose INT2 has lost its name and is called NET7
.subckt LSUP_X1 A VBIAS X VDD VDDQ VSS
* input inverter
XMNI A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPI A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
* switches
XN1 M1 A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XN2 M2 A_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* cascodes, gate on VDD
XN3 INT1 VDD M1 VSS sg13_lv_nmos w=2.0u l=0.13u
XN4 NET7 VDD M2 VSS sg13_lv_nmos w=2.0u l=0.13u
* clamps, gate on VBIAS
XNA1 LSDR1 VBIAS INT1 VSS sg13_hv_nmos w=2.0u l=0.45u
XNA2 LSDR2 VBIAS NET7 VSS sg13_hv_nmos w=2.0u l=0.45u
* cross-coupled load
XP1 LSDR1 LSDR2 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
XP2 LSDR2 LSDR1 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
* output inverter
XNO X LSDR1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XPO X LSDR1 VDDQ VDDQ sg13_hv_pmos w=2.0u l=0.45u
.ends LSUP_X1
