* source chain of LSBIAS_X1 alone, drain held at VBIAS, gates on VDD
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vdrain vbias 0 {vbias}
XMS1 S1 VDD VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 VDD S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 VDD S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 VDD S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 VDD S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 VDD S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 VDD S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 S8 VDD S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS9 S9 VDD S8 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS10 S10 VDD S9 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS11 S11 VDD S10 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS12 S12 VDD S11 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS13 S13 VDD S12 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS14 S14 VDD S13 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS15 S15 VDD S14 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS16 S16 VDD S15 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS17 S17 VDD S16 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS18 VBIAS VDD S17 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1

.control
op
let i_chain_na = i(vdrain)*1e9
print i_chain_na
.endc
