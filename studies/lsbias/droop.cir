* eight loads switching together
vdd vdd 0 pwl(0 0 1u {vdd})
vddq vddq 0 pwl(0 0 1u {vddq})
vbiasq biasq 0 pwl(0 0 1u {vddq})
xbias vbias vdd biasq 0 LSBIAS_X1
va a 0 pwl(0 0 150u 0 150.0001u {vdd} 250u {vdd} 250.0001u 0)
x1 a vbias x1 vdd vddq 0 LSUP_X1
x2 a vbias x2 vdd vddq 0 LSUP_X1
x3 a vbias x3 vdd vddq 0 LSUP_X1
x4 a vbias x4 vdd vddq 0 LSUP_X1
x5 a vbias x5 vdd vddq 0 LSUP_X1
x6 a vbias x6 vdd vddq 0 LSUP_X1
x7 a vbias x7 vdd vddq 0 LSUP_X1
x8 a vbias x8 vdd vddq 0 LSUP_X1
cx1 x1 0 10f
cx2 x2 0 10f
cx3 x3 0 10f
cx4 x4 0 10f
cx5 x5 0 10f
cx6 x6 0 10f
cx7 x7 0 10f
cx8 x8 0 10f

.control
tran 20n 350u

meas tran rest_rise find v(vbias) at=149.9u
meas tran min_rise min v(vbias) from=150u to=170u
meas tran max_rise max v(vbias) from=150u to=170u
meas tran rest_fall find v(vbias) at=249.9u
meas tran min_fall min v(vbias) from=250u to=270u
meas tran max_fall max v(vbias) from=250u to=270u
let droop_rise_v = rest_rise - min_rise
let droop_fall_v = rest_fall - min_fall
let over_rise_v = max_rise - rest_rise
let over_fall_v = max_fall - rest_fall
let back_rise = rest_rise - 0.01
let back_fall = rest_fall - 0.01
meas tran t_back_rise when v(vbias)=$&back_rise cross=last from=150u to=249u
meas tran t_back_fall when v(vbias)=$&back_fall cross=last from=250u to=349u
let recover_rise_us = (t_back_rise - 150u)*1e6
let recover_fall_us = (t_back_fall - 250u)*1e6
meas tran x1_high find v(x1) at=200u
meas tran x1_low find v(x1) at=300u

print droop_rise_v droop_fall_v over_rise_v over_fall_v recover_rise_us recover_fall_us
print rest_rise rest_fall x1_high x1_low
.endc
