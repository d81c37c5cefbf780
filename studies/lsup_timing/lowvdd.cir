* VDD stepped down, A toggled once from a rest at each step
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vfrac frac 0 pwl(0 0 10n 0 10.1n 1 510n 1 510.1n 0)
ba a 0 v = v(vdd) * v(frac)
xbias vbias vdd vddq 0 LSBIAS_X1
x1 a vbias x vdd vddq 0 LSUP_X1
cx x 0 10f

.option method=gear
.control
let lowest = 0
foreach level 1.08 1.0 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4
  alter vdd dc = $level
  tran 100p 1010n 0 1n
  meas tran x_high find v(x) at=505n
  meas tran x_low find v(x) at=1005n
  meas tran vddq_v find v(vddq) at=1n
  let follows = (x_high gt 0.9*vddq_v) and (x_low lt 0.1*vddq_v)
  if follows
    let lowest = $level
  else
    echo stops following A at VDD = $level
    break
  end
  destroy all
end
print lowest
.endc
