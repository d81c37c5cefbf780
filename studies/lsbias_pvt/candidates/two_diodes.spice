* LSBIAS_X1 as it was before commit d9bc751, an hv nmos diode over an hv pmos diode fed by an 8-device source with gates on MID, with a VDD-off detector
.subckt LSBIAS_X1 VBIAS VDD VDDQ VSS
* current source
XMS1 S1 MID VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 MID S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 MID S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 MID S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 MID S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 MID S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 MID S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 VBIAS MID S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
* clamp replica diode over a pmos diode
XMN VBIAS VBIAS MID VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMP VDD VDD MID MID sg13_hv_pmos w=2.5u l=0.45u ng=2
* decap to VDD
XMC VDD VBIAS VDD VSS sg13_hv_nmos w=26u l=5u ng=4
* vdd off detect
* with VDD off, VDDLOW rises and shorts MID to VSS, so VBIAS drops to one diode and INT stays low
XMD1 VDDLOW S4 VDDQ VDDQ sg13_hv_pmos w=0.15u l=4u ng=1
XMD2 VDDLOW VDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMD3 MID VDDLOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends LSBIAS_X1
