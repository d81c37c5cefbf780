* LSBIAS_X1 clamp gate bias for LSUP, VBIAS referred to VDD
.subckt LSBIAS_X1 VBIAS VDD VDDQ VSS
* current source, gate on MID
XMS1 S1 MID VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 MID S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 MID S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 MID S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 MID S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 VBIAS MID S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
* clamp replica diode over a pmos diode in its own well
XMN VBIAS VBIAS MID VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMP VDD VDD MID MID sg13_hv_pmos w=4u l=0.4u ng=2
* decap to VDD
XMC VDD VBIAS VDD VSS sg13_hv_nmos w=24u l=5u ng=4
.ends LSBIAS_X1
