* decap plate on VDD against VSS, VDD falls in 10 ns at 100 us
vdd vdd 0 pwl(0 0 1u {vdd} 100u {vdd} 100.01u 0)
vddq vddq 0 pwl(0 0 1u {vddq})

xbias1 vbias1 vdd vddq 0 LSBIAS_X1
x1 0 vbias1 x1 vdd vddq 0 LSUP_X1

xbias2 vbias2 vdd vddq 0 LSBIAS_VSS_PLATE
x2 0 vbias2 x2 vdd vddq 0 LSUP_X1

.subckt LSBIAS_VSS_PLATE VBIAS VDD VDDQ VSS
XMS1 S1 MID VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 MID S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 MID S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 MID S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 MID S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 MID S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 MID S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 VBIAS MID S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMN VBIAS VBIAS MID VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMP VDD VDD MID MID sg13_hv_pmos w=2.5u l=0.45u ng=2
XMC VSS VBIAS VSS VSS sg13_hv_nmos w=26u l=5u ng=4
XMD1 VDDLOW S4 VDDQ VDDQ sg13_hv_pmos w=0.15u l=4u ng=1
XMD2 VDDLOW VDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMD3 MID VDDLOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends LSBIAS_VSS_PLATE

.control
tran 2n 130u
let n3_gd1 = abs(v(x1.int1)-v(vdd))
let n3_gd2 = abs(v(x2.int1)-v(vdd))
meas tran n3_gd_vdd_plate max n3_gd1 from=99u
meas tran n3_gd_vss_plate max n3_gd2 from=99u
print n3_gd_vdd_plate n3_gd_vss_plate
.endc
