* vdd first
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vddq1 vddq1 0 pwl(0 0 20u 0 21u {vddq})
vbiasq1 biasq1 0 pwl(0 0 20u 0 21u {vddq})
xbias1 vbias1 vdd1 biasq1 0 LSBIAS_X1
x1 0 vbias1 x1 vdd1 vddq1 0 LSUP_X1

* vddq first
vdd2 vdd2 0 pwl(0 0 20u 0 21u {vdd})
vddq2 vddq2 0 pwl(0 0 1u {vddq})
vbiasq2 biasq2 0 pwl(0 0 1u {vddq})
xbias2 vbias2 vdd2 biasq2 0 LSBIAS_X1
x2 0 vbias2 x2 vdd2 vddq2 0 LSUP_X1

* vdd off at 100 us and back at 400 us
vdd3 vdd3 0 pwl(0 0 1u {vdd} 100u {vdd} 101u 0 400u 0 401u {vdd})
vddq3 vddq3 0 pwl(0 0 1u {vddq})
vbiasq3 biasq3 0 pwl(0 0 1u {vddq})
xbias3 vbias3 vdd3 biasq3 0 LSBIAS_X1
x3 0 vbias3 x3 vdd3 vddq3 0 LSUP_X1

* vdd ramps down over 1 ms
vdd4 vdd4 0 pwl(0 0 1u {vdd} 50u {vdd} 1050u 0)
vddq4 vddq4 0 pwl(0 0 1u {vddq})
xbias4 vbias4 vdd4 vddq4 0 LSBIAS_X1
x4 0 vbias4 x4 vdd4 vddq4 0 LSUP_X1

.control
tran 20n 1050u

* start-up, from both supplies up to VBIAS within 50 mV of its final value
meas tran vbias1_v find v(vbias1) at=599u
meas tran vbias2_v find v(vbias2) at=599u
meas tran vbias3_v find v(vbias3) at=99u
let hi1 = vbias1_v + 0.05
let lo1 = vbias1_v - 0.05
let hi2 = vbias2_v + 0.05
let lo2 = vbias2_v - 0.05
let hi3 = vbias3_v + 0.05
let lo3 = vbias3_v - 0.05
meas tran t1_lo when v(vbias1)=$&lo1 cross=last from=21u
meas tran peak1 max v(vbias1) from=21u
let t1 = t1_lo
if peak1 > hi1
  meas tran t1_hi when v(vbias1)=$&hi1 cross=last from=21u
  let t1 = max(t1_lo, t1_hi)
end
meas tran t2_lo when v(vbias2)=$&lo2 cross=last from=21u
meas tran peak2 max v(vbias2) from=21u
let t2 = t2_lo
if peak2 > hi2
  meas tran t2_hi when v(vbias2)=$&hi2 cross=last from=21u
  let t2 = max(t2_lo, t2_hi)
end
meas tran t3_lo when v(vbias3)=$&lo3 cross=last from=401u
meas tran peak3 max v(vbias3) from=401u
let t3 = t3_lo
if peak3 > hi3
  meas tran t3_hi when v(vbias3)=$&hi3 cross=last from=401u
  let t3 = max(t3_lo, t3_hi)
end
let startup_vdd_first_us = (t1 - 21u)*1e6
let startup_vddq_first_us = (t2 - 21u)*1e6
let restart_after_vdd_off_us = (t3 - 401u)*1e6

* vdd off
meas tran vbias_off_v find v(vbias3) at=399u
meas tran int1_off_v find v(x3.int1) at=399u
meas tran int2_off_v find v(x3.int2) at=399u
meas tran vddlow_off_v find v(xbias3.vddlow) at=399u
meas tran i_off find i(vbiasq3) at=399u
let i_vdd_off_na = -i_off*1e9
meas tran t_int1_low when v(x3.int1)=0.5 cross=last from=101u to=399u
let int1_below_0p5_us = (t_int1_low - 101u)*1e6
meas tran int1_back_v find v(x3.int1) at=599u
let n3_gd = abs(v(x3.int1)-v(vdd3))
let n3_ds = abs(v(x3.int1)-v(x3.m1))
meas tran n3_gd_off_max max n3_gd from=100u to=400u
meas tran n3_ds_off_max max n3_ds from=100u to=400u

* VDD at which the detect trips, VDDLOW through 1 V
meas tran vdd_trip_v find v(vdd4) when v(xbias4.vddlow)=1 rise=1
meas tran vbias_at_0p8_v find v(vbias4) when v(vdd4)=0.8 fall=1

print startup_vdd_first_us startup_vddq_first_us restart_after_vdd_off_us
print vbias_off_v int1_off_v int2_off_v vddlow_off_v
print i_vdd_off_na int1_below_0p5_us n3_gd_off_max n3_ds_off_max
print vbias1_v vbias2_v vbias3_v int1_back_v
print vdd_trip_v vbias_at_0p8_v
.endc
