* level-up shifter with INT between two 100 M resistors from VDDQ, at rest from its operating point
.subckt STRESS_STILL A X VDD VDDQ VSS
XMNI A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPI A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 LSDR1 A VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XN2 LSDR2 A_N VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XP1 LSDR1 LSDR2 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
XP2 LSDR2 LSDR1 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
XNO X LSDR1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XPO X LSDR1 VDDQ VDDQ sg13_hv_pmos w=2.0u l=0.45u
RUP VDDQ INT 100meg
RDN INT VSS 100meg
CINT INT VSS 0.2p
.ends STRESS_STILL
