* long hold low, first rising edge, long hold high, first falling edge
vdd vdd 0 pwl(0 0 1u {vdd})
vddq vddq 0 pwl(0 0 1u {vddq})
va a 0 pwl(0 0 200u 0 200.00005u {vdd} 400u {vdd} 400.00005u 0)

* intact cell
xbias1 vbias1 vdd vddq 0 LSBIAS_X1
x1 a vbias1 x1 vdd vddq 0 LSUP_X1
cx1 x1 0 10f

* copy without N3, clamp NA1 joined to the switch
xbias2 vbias2 vdd vddq 0 LSBIAS_X1
x2 a vbias2 x2 vdd vddq 0 LSUP_CUT_N3
cx2 x2 0 10f

.subckt LSUP_CUT_N3 A VBIAS X VDD VDDQ VSS
XMNI A_N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPI A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 M1 A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XN2 M2 A_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XN4 INT2 VDD M2 VSS sg13_lv_nmos w=2.0u l=0.13u
XNA1 LSDR1 VBIAS M1 VSS sg13_hv_nmos w=2.0u l=0.45u
XNA2 LSDR2 VBIAS INT2 VSS sg13_hv_nmos w=2.0u l=0.45u
XP1 LSDR1 LSDR2 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
XP2 LSDR2 LSDR1 VDDQ VDDQ sg13_hv_pmos w=0.3u l=0.45u
XNO X LSDR1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XPO X LSDR1 VDDQ VDDQ sg13_hv_pmos w=2.0u l=0.45u
.ends LSUP_CUT_N3

.control
tran 20n 402u

* magnitude of every terminal pair of the 1.2 V devices
let mni_gs = abs(v(a)-0)
meas tran mni_gs_max max mni_gs
let mni_gd = abs(v(a)-v(x1.a_n))
meas tran mni_gd_max max mni_gd
let mni_gb = abs(v(a)-0)
meas tran mni_gb_max max mni_gb
let mni_ds = abs(v(x1.a_n)-0)
meas tran mni_ds_max max mni_ds
let mpi_gs = abs(v(a)-v(vdd))
meas tran mpi_gs_max max mpi_gs
let mpi_gd = abs(v(a)-v(x1.a_n))
meas tran mpi_gd_max max mpi_gd
let mpi_gb = abs(v(a)-v(vdd))
meas tran mpi_gb_max max mpi_gb
let mpi_ds = abs(v(x1.a_n)-v(vdd))
meas tran mpi_ds_max max mpi_ds
let n1_gs = abs(v(a)-0)
meas tran n1_gs_max max n1_gs
let n1_gd = abs(v(a)-v(x1.m1))
meas tran n1_gd_max max n1_gd
let n1_gb = abs(v(a)-0)
meas tran n1_gb_max max n1_gb
let n1_ds = abs(v(x1.m1)-0)
meas tran n1_ds_max max n1_ds
let n2_gs = abs(v(x1.a_n)-0)
meas tran n2_gs_max max n2_gs
let n2_gd = abs(v(x1.a_n)-v(x1.m2))
meas tran n2_gd_max max n2_gd
let n2_gb = abs(v(x1.a_n)-0)
meas tran n2_gb_max max n2_gb
let n2_ds = abs(v(x1.m2)-0)
meas tran n2_ds_max max n2_ds
let n3_gs = abs(v(vdd)-v(x1.m1))
meas tran n3_gs_max max n3_gs
let n3_gd = abs(v(vdd)-v(x1.int1))
meas tran n3_gd_max max n3_gd
let n3_gb = abs(v(vdd)-0)
meas tran n3_gb_max max n3_gb
let n3_ds = abs(v(x1.int1)-v(x1.m1))
meas tran n3_ds_max max n3_ds
let n4_gs = abs(v(vdd)-v(x1.m2))
meas tran n4_gs_max max n4_gs
let n4_gd = abs(v(vdd)-v(x1.int2))
meas tran n4_gd_max max n4_gd
let n4_gb = abs(v(vdd)-0)
meas tran n4_gb_max max n4_gb
let n4_ds = abs(v(x1.int2)-v(x1.m2))
meas tran n4_ds_max max n4_ds
let cut_n1_gs = abs(v(a)-0)
meas tran cut_n1_gs_max max cut_n1_gs
let cut_n1_gd = abs(v(a)-v(x2.m1))
meas tran cut_n1_gd_max max cut_n1_gd
let cut_n1_gb = abs(v(a)-0)
meas tran cut_n1_gb_max max cut_n1_gb
let cut_n1_ds = abs(v(x2.m1)-0)
meas tran cut_n1_ds_max max cut_n1_ds
compose intact values $&mni_gs_max $&mni_gd_max $&mni_gb_max $&mni_ds_max $&mpi_gs_max $&mpi_gd_max $&mpi_gb_max $&mpi_ds_max $&n1_gs_max $&n1_gd_max $&n1_gb_max $&n1_ds_max $&n2_gs_max $&n2_gd_max $&n2_gb_max $&n2_ds_max $&n3_gs_max $&n3_gd_max $&n3_gb_max $&n3_ds_max $&n4_gs_max $&n4_gd_max $&n4_gb_max $&n4_ds_max
compose cut values $&cut_n1_gs_max $&cut_n1_gd_max $&cut_n1_gb_max $&cut_n1_ds_max
let lv_max_v = vecmax(intact)
let cut_n1_max_v = vecmax(cut)
meas tran int1_hold find v(x1.int1) at=199u
meas tran int2_hold find v(x1.int2) at=399u
meas tran m1_cut_hold find v(x2.m1) at=199u
print lv_max_v cut_n1_max_v int1_hold int2_hold m1_cut_hold
.endc
