* supplies together, A low, high, then low again
vdd vdd 0 pwl(0 0 1u {vdd})
vddq vddq 0 pwl(0 0 1u {vddq})
vbiasq biasq 0 pwl(0 0 1u {vddq})
xbias vbias vdd biasq 0 LSBIAS_X1
va a 0 pwl(0 0 300u 0 300.0001u {vdd} 600u {vdd} 600.0001u 0)
x1 a vbias x vdd vddq 0 LSUP_X1
cx x 0 10f

.control
tran 20n 900u

meas tran vbias_v find v(vbias) at=299u
meas tran int1_v find v(x1.int1) at=299u
meas tran int2_v find v(x1.int2) at=599u
meas tran int1_again_v find v(x1.int1) at=899u
meas tran i_vddq find i(vbiasq) at=299u
let i_static_na = -i_vddq*1e9

let hi = vbias_v + 0.05
let lo = vbias_v - 0.05
meas tran t_lo when v(vbias)=$&lo cross=last from=0 to=299u
meas tran peak max v(vbias) from=1u to=299u
let t_last = t_lo
if peak > hi
  meas tran t_hi when v(vbias)=$&hi cross=last from=0 to=299u
  let t_last = max(t_lo, t_hi)
end
let startup_us = (t_last - 1u)*1e6

* time for INT to come within 10 mV and 1 mV of its rest value
let lo1 = int1_v - 0.01
let lo2 = int2_v - 0.01
meas tran t_int1 when v(x1.int1)=$&lo1 cross=last from=0 to=299u
meas tran t_int2 when v(x1.int2)=$&lo2 cross=last from=300u to=599u
meas tran t_int1_again when v(x1.int1)=$&lo1 cross=last from=600u to=899u
let int1_settle_us = (t_int1 - 1u)*1e6
let int2_settle_us = (t_int2 - 300u)*1e6
let int1_again_settle_us = (t_int1_again - 600u)*1e6
let lo1 = int1_v - 0.001
let lo2 = int2_v - 0.001
meas tran t_int1 when v(x1.int1)=$&lo1 cross=last from=0 to=299u
meas tran t_int2 when v(x1.int2)=$&lo2 cross=last from=300u to=599u
meas tran t_int1_again when v(x1.int1)=$&lo1 cross=last from=600u to=899u
let int1_settle_1mv_us = (t_int1 - 1u)*1e6
let int2_settle_1mv_us = (t_int2 - 300u)*1e6
let int1_again_settle_1mv_us = (t_int1_again - 600u)*1e6

print vbias_v int1_v int2_v int1_again_v
print i_static_na startup_us
print int1_settle_us int2_settle_us int1_again_settle_us
print int1_settle_1mv_us int2_settle_1mv_us int1_again_settle_1mv_us
.endc
