* VDD falls in 10 ns at 100 us, with the decap split, whole on VSS and whole on VDD
vdd vdd 0 pwl(0 0 1u {vdd} 100u {vdd} 100.01u 0)
vddq vddq 0 pwl(0 0 1u {vddq})

xbias1 vbias1 vdd vddq 0 LSBIAS_X1
x1 0 vbias1 x1 vdd vddq 0 LSUP_X1

xbias2 vbias2 vdd vddq 0 LSBIAS_VSS_PLATE
x2 0 vbias2 x2 vdd vddq 0 LSUP_X1

xbias3 vbias3 vdd vddq 0 LSBIAS_VDD_PLATE
x3 0 vbias3 x3 vdd vddq 0 LSUP_X1

.subckt LSBIAS_VSS_PLATE VBIAS VDD VDDQ VSS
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
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMC VSS VBIAS VSS VSS sg13_hv_nmos w=26u l=5u ng=4
.ends LSBIAS_VSS_PLATE

.subckt LSBIAS_VDD_PLATE VBIAS VDD VDDQ VSS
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
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMC VDD VBIAS VDD VSS sg13_hv_nmos w=26u l=5u ng=4
.ends LSBIAS_VDD_PLATE

.control
tran 2n 130u
let n3_gd1 = abs(v(x1.int1)-v(vdd))
let n3_gd2 = abs(v(x2.int1)-v(vdd))
let n3_gd3 = abs(v(x3.int1)-v(vdd))
meas tran n3_gd_split max n3_gd1 from=99u
meas tran n3_gd_vss_plate max n3_gd2 from=99u
meas tran n3_gd_vdd_plate max n3_gd3 from=99u
print n3_gd_split n3_gd_vss_plate n3_gd_vdd_plate
.endc
