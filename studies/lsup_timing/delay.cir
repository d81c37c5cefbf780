* first edges after a rest, then edges 20 ns apart
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vfrac frac 0 pwl(0 0 10n 0 10.05n 1 30n 1 30.05n 0 50n 0 50.05n 1 70n 1 70.05n 0)
ba a 0 v = v(vdd) * v(frac)
xbias vbias vdd vddq 0 LSBIAS_X1
x1 a vbias x vdd vddq 0 LSUP_X1
cx x 0 10f

.option method=gear
.control
tran 1p 90n 0 5p

meas tran vdd_v find v(vdd) at=1n
meas tran vddq_v find v(vddq) at=1n
let ha = vdd_v/2
let hx = vddq_v/2
meas tran rise1_ps trig v(a) val=$&ha rise=1 targ v(x) val=$&hx rise=1
meas tran fall1_ps trig v(a) val=$&ha fall=1 targ v(x) val=$&hx fall=1
meas tran rise2_ps trig v(a) val=$&ha rise=2 targ v(x) val=$&hx rise=2
meas tran fall2_ps trig v(a) val=$&ha fall=2 targ v(x) val=$&hx fall=2
meas tran vbias_v find v(vbias) at=9n
let rise1_ps = rise1_ps*1e12
let fall1_ps = fall1_ps*1e12
let rise2_ps = rise2_ps*1e12
let fall2_ps = fall2_ps*1e12
print vbias_v rise1_ps fall1_ps rise2_ps fall2_ps
.endc
