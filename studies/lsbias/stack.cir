* diode stacks fed by an ideal 40 nA, one LSUP_X1 load each, VDD off at 100 us
vdd vdd 0 pwl(0 0 1u {vdd} 100u {vdd} 101u 0)
vddq vddq 0 pwl(0 0 1u {vddq})

* two nmos diodes, 1 nA/um
i1 0 vbias1 40n
xd1a vbias1 vbias1 mid1 0 sg13_hv_nmos w=40u l=0.45u ng=8
xd1b mid1 mid1 vdd 0 sg13_hv_nmos w=40u l=0.45u ng=8
xc1 vdd vbias1 vdd 0 sg13_hv_nmos w=26u l=5u ng=4
x1 0 vbias1 x1 vdd vddq 0 LSUP_X1

* two nmos diodes, 0.25 nA/um
i2 0 vbias2 40n
xd2a vbias2 vbias2 mid2 0 sg13_hv_nmos w=160u l=0.45u ng=32
xd2b mid2 mid2 vdd 0 sg13_hv_nmos w=160u l=0.45u ng=32
xc2 vdd vbias2 vdd 0 sg13_hv_nmos w=26u l=5u ng=4
x2 0 vbias2 x2 vdd vddq 0 LSUP_X1

* nmos diode over pmos diode, as in LSBIAS_X1
i3 0 vbias3 40n
xd3a vbias3 vbias3 mid3 0 sg13_hv_nmos w=20u l=0.45u ng=4
xd3b vdd vdd mid3 mid3 sg13_hv_pmos w=2.5u l=0.45u ng=2
xc3 vdd vbias3 vdd 0 sg13_hv_nmos w=26u l=5u ng=4
x3 0 vbias3 x3 vdd vddq 0 LSUP_X1

.control
tran 20n 400u
meas tran vbias_nn_1na find v(vbias1) at=99u
meas tran int1_nn_1na find v(x1.int1) at=99u
meas tran vbias_nn_0p25na find v(vbias2) at=99u
meas tran int1_nn_0p25na find v(x2.int1) at=99u
meas tran vbias_np find v(vbias3) at=99u
let lower1 = v(mid1)-v(vdd)
let lower3 = v(mid3)-v(vdd)
meas tran lower_nn_1na find lower1 at=99u
meas tran lower_np find lower3 at=99u
meas tran int1_np find v(x3.int1) at=99u
meas tran vbias_nn_1na_off find v(vbias1) at=399u
meas tran int1_nn_1na_off find v(x1.int1) at=399u
meas tran vbias_nn_0p25na_off find v(vbias2) at=399u
meas tran int1_nn_0p25na_off find v(x2.int1) at=399u
meas tran vbias_np_off find v(vbias3) at=399u
meas tran int1_np_off find v(x3.int1) at=399u
print vbias_nn_1na int1_nn_1na vbias_nn_0p25na int1_nn_0p25na vbias_np int1_np
print lower_nn_1na lower_np
print vbias_nn_1na_off int1_nn_1na_off vbias_nn_0p25na_off int1_nn_0p25na_off vbias_np_off int1_np_off
.endc
