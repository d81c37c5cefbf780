* LSUP_X1 and sg13g2_LevelUp from one ideal A, each on its own supply meters
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vlsupdd vdd lsupdd 0
vlsupq vddq lsupq 0
vkitdd vdd kitdd 0
vkitq vddq kitq 0
va a 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)

xbias vbias vdd vddq 0 LSBIAS_X1
xlsup a vbias xl lsupdd lsupq 0 LSUP_X1
xkit kitdd kitq 0 a xk sg13g2_LevelUp
cl xl 0 {load}
ck xk 0 {load}
