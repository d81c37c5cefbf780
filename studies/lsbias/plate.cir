* decap plate on VDD against VSS, VDD falls in 10 ns at 100 us
vdd vdd 0 pwl(0 0 1u {vdd} 100u {vdd} 100.01u 0)
vddq vddq 0 pwl(0 0 1u {vddq})

xbias1 vbias1 vdd vddq 0 LSBIAS_X1
x1 0 vbias1 x1 vdd vddq 0 LSUP_X1

xbias2 vbias2 vdd vddq 0 LSBIAS_VSS_PLATE
x2 0 vbias2 x2 vdd vddq 0 LSUP_X1

.subckt LSBIAS_VSS_PLATE VBIAS VDD VDDQ VSS
XMS1 S1 VSS VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 VSS S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 VSS S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 VSS S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 VSS S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 VSS S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 VSS S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 S8 VSS S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS9 S9 VSS S8 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS10 S10 VSS S9 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS11 S11 VSS S10 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS12 S12 VSS S11 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS13 S13 VSS S12 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS14 S14 VSS S13 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS15 S15 VSS S14 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS16 S16 VSS S15 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS17 S17 VSS S16 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS18 S18 VSS S17 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS19 S19 VSS S18 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS20 S20 VSS S19 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS21 S21 VSS S20 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS22 S22 VSS S21 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS23 S23 VSS S22 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS24 S24 VSS S23 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS25 S25 VSS S24 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS26 S26 VSS S25 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS27 S27 VSS S26 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS28 S28 VSS S27 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS29 S29 VSS S28 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS30 S30 VSS S29 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS31 S31 VSS S30 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS32 VBIAS VSS S31 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
XMC VSS VBIAS VSS VSS sg13_hv_nmos w=26u l=5u ng=4
.ends LSBIAS_VSS_PLATE

.control
tran 2n 130u
let n3_gd1 = abs(v(x1.int1)-v(vdd))
let n3_gd2 = abs(v(x2.int1)-v(vdd))
meas tran n3_gd_vdd_plate max n3_gd1 from=99u
meas tran n3_gd_vss_plate max n3_gd2 from=99u
print n3_gd_vdd_plate n3_gd_vss_plate
.endc
