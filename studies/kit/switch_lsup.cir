* LSUP_X1 with LSBIAS_X1 on the same VDD, one edge of A each way
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
va a 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xbias vbias vdd vddq 0 LSBIAS_X1
xcell a vbias x vdd vddq 0 LSUP_X1
cx x 0 {load}
