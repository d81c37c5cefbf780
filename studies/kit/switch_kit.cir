* sg13g2_LevelUp, one edge of A each way
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
va a 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xcell vdd vddq 0 a x sg13g2_LevelUp
cx x 0 {load}
