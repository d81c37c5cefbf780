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
* a VBIAS that is already within 50 mV when the second supply is up counts as 0 us
let dev1 = abs(v(vbias1) - vbias1_v)
let dev2 = abs(v(vbias2) - vbias2_v)
let dev3 = abs(v(vbias3) - vbias3_v)
meas tran far1 max dev1 from=21u
meas tran far2 max dev2 from=21u
meas tran far3 max dev3 from=401u
let t1 = 21u
let t2 = 21u
let t3 = 401u
if far1 > 0.05
  meas tran t1_in when dev1=0.05 cross=last from=21u
  let t1 = t1_in
end
if far2 > 0.05
  meas tran t2_in when dev2=0.05 cross=last from=21u
  let t2 = t2_in
end
if far3 > 0.05
  meas tran t3_in when dev3=0.05 cross=last from=401u
  let t3 = t3_in
end
let startup_vdd_first_us = (t1 - 21u)*1e6
let startup_vddq_first_us = (t2 - 21u)*1e6
let restart_after_vdd_off_us = (t3 - 401u)*1e6

* vdd off
meas tran vbias_off_v find v(vbias3) at=399u
meas tran int1_off_v find v(x3.int1) at=399u
meas tran int2_off_v find v(x3.int2) at=399u
meas tran i_off find i(vbiasq3) at=399u
let i_vdd_off_na = -i_off*1e9
meas tran int1_back_v find v(x3.int1) at=599u
let n3_gd = abs(v(x3.int1)-v(vdd3))
let n3_ds = abs(v(x3.int1)-v(x3.m1))
meas tran n3_gd_off_max max n3_gd from=100u to=400u
meas tran n3_ds_off_max max n3_ds from=100u to=400u

* VBIAS as VDD ramps down
meas tran vbias_at_0p8_v find v(vbias4) when v(vdd4)=0.8 fall=1
meas tran vbias_at_0p2_v find v(vbias4) when v(vdd4)=0.2 fall=1

print startup_vdd_first_us startup_vddq_first_us restart_after_vdd_off_us
print vbias_off_v int1_off_v int2_off_v
print i_vdd_off_na n3_gd_off_max n3_ds_off_max
print vbias1_v vbias2_v vbias3_v int1_back_v
print vbias_at_0p8_v vbias_at_0p2_v
.endc
