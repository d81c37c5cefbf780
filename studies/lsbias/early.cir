* VDDQ up and VDD off until VBIAS has settled, then VDD rises and A switches soon after
.param t_off=200u
vddq vddq 0 pwl(0 0 1u {vddq})

* at ngspice's default tolerance the spike on N3 comes out about 0.17 V low (fast corner, decap on VDD),
* and with trap, or with gear at reltol=1e-7, the run stops with a time step too small at ss -40 C 1.08/3.6 V
.option method=gear reltol=1e-6

* LSBIAS_X1, A rising (r) and falling (f), VDD ramp of 50 ns (0) or 1 us (1), edge 0.3, 1 or 3 us (0, 1, 2) after it
xsr00 vddq EARLY_SPLIT ramp=50n delay=0.3u a0=0
xsr01 vddq EARLY_SPLIT ramp=50n delay=1u a0=0
xsr02 vddq EARLY_SPLIT ramp=50n delay=3u a0=0
xsr10 vddq EARLY_SPLIT ramp=1u delay=0.3u a0=0
xsr11 vddq EARLY_SPLIT ramp=1u delay=1u a0=0
xsr12 vddq EARLY_SPLIT ramp=1u delay=3u a0=0
xsf00 vddq EARLY_SPLIT ramp=50n delay=0.3u a0=1
xsf01 vddq EARLY_SPLIT ramp=50n delay=1u a0=1
xsf02 vddq EARLY_SPLIT ramp=50n delay=3u a0=1
xsf10 vddq EARLY_SPLIT ramp=1u delay=0.3u a0=1
xsf11 vddq EARLY_SPLIT ramp=1u delay=1u a0=1
xsf12 vddq EARLY_SPLIT ramp=1u delay=3u a0=1

* whole decap on VDD, the same cases
xwr00 vddq EARLY_VDD_PLATE ramp=50n delay=0.3u a0=0
xwr01 vddq EARLY_VDD_PLATE ramp=50n delay=1u a0=0
xwr02 vddq EARLY_VDD_PLATE ramp=50n delay=3u a0=0
xwr10 vddq EARLY_VDD_PLATE ramp=1u delay=0.3u a0=0
xwr11 vddq EARLY_VDD_PLATE ramp=1u delay=1u a0=0
xwr12 vddq EARLY_VDD_PLATE ramp=1u delay=3u a0=0
xwf00 vddq EARLY_VDD_PLATE ramp=50n delay=0.3u a0=1
xwf01 vddq EARLY_VDD_PLATE ramp=50n delay=1u a0=1
xwf02 vddq EARLY_VDD_PLATE ramp=50n delay=3u a0=1
xwf10 vddq EARLY_VDD_PLATE ramp=1u delay=0.3u a0=1
xwf11 vddq EARLY_VDD_PLATE ramp=1u delay=1u a0=1
xwf12 vddq EARLY_VDD_PLATE ramp=1u delay=3u a0=1

* final values, VDD up from the start
vddref vddref 0 pwl(0 0 1u {vdd})
xbsref vbsref vddref vddq 0 LSBIAS_X1
xlsref 0 vbsref xsref vddref vddq 0 LSUP_X1
xbwref vbwref vddref vddq 0 LSBIAS_VDD_PLATE
xlwref 0 vbwref xwref vddref vddq 0 LSUP_X1

* A is a0 times VDD until it switches in 20 ps to 1 - a0
.subckt EARLY_SPLIT vddq params: ramp=50n delay=0.3u a0=0
vdd vdd 0 pwl(0 0 {t_off} 0 {t_off+ramp} {vdd})
vedge edge 0 pwl(0 {a0} {t_off+ramp+delay} {a0} {t_off+ramp+delay+20p} {1-a0})
ba a 0 v=v(vdd)*v(edge)
xbias vbias vdd vddq 0 LSBIAS_X1
xl a vbias x vdd vddq 0 LSUP_X1
cx x 0 10f
.ends EARLY_SPLIT

.subckt EARLY_VDD_PLATE vddq params: ramp=50n delay=0.3u a0=0
vdd vdd 0 pwl(0 0 {t_off} 0 {t_off+ramp} {vdd})
vedge edge 0 pwl(0 {a0} {t_off+ramp+delay} {a0} {t_off+ramp+delay+20p} {1-a0})
ba a 0 v=v(vdd)*v(edge)
xbias vbias vdd vddq 0 LSBIAS_VDD_PLATE
xl a vbias x vdd vddq 0 LSUP_X1
cx x 0 10f
.ends EARLY_VDD_PLATE

.subckt LSBIAS_VDD_PLATE VBIAS VDD VDDQ VSS
XMS1 S1 VDD VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 VDD S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 VDD S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 VDD S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 VDD S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 VDD S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 VDD S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 S8 VDD S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS9 S9 VDD S8 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS10 S10 VDD S9 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS11 S11 VDD S10 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS12 S12 VDD S11 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS13 S13 VDD S12 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS14 S14 VDD S13 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS15 S15 VDD S14 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS16 S16 VDD S15 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS17 S17 VDD S16 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS18 VBIAS VDD S17 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMC VDD VBIAS VDD VSS sg13_hv_nmos w=26u l=5u ng=4
.ends LSBIAS_VDD_PLATE

.control
tran 100n 205u 0 100n
let t_end = vecmax(time)
if t_end < 205u
  echo "early: the run stopped at $&t_end s"
  quit 1
end

let t_off = 200u
compose ramps values 50n 1u
compose delays values 0.3u 1u 3u
let off_drift_uv = 0
foreach bias s w
  * VDD off, and the step of VBIAS over the 50 ns rise
  meas tran vfinal find v(vb{$bias}ref) at=204u
  meas tran voff find v(x{$bias}r00.vbias) at=$&t_off
  let off_dev = abs(v(x{$bias}r00.vbias) - voff)
  meas tran t_settled when off_dev=1m cross=last from=1u to=$&t_off
  let t_ramp = t_off + 50n
  meas tran vramp find v(x{$bias}r00.vbias) at=$&t_ramp
  let vstep = vramp - voff
  echo "x{$bias} VBIAS with VDD off $&voff V, within 1 mV of it from $&t_settled s, step $&vstep V over the 50 ns rise"

  echo "case device vds_max vgd_max vbias_edge vbias_final vbias_over int_edge"
  foreach r 0 1
    foreach d 0 1 2
      let te = t_off + ramps[$r] + delays[$d]

      * N3 on the rise of A
      unlet nds ngd vint vedge
      let vds = abs(v(x{$bias}r{$r}{$d}.xl.int1) - v(x{$bias}r{$r}{$d}.xl.m1))
      let vgd = abs(v(x{$bias}r{$r}{$d}.xl.int1) - v(x{$bias}r{$r}{$d}.vdd))
      meas tran nds max vds from=$&te
      meas tran ngd max vgd from=$&te
      meas tran vint find v(x{$bias}r{$r}{$d}.xl.int1) at=$&te
      meas tran vedge find v(x{$bias}r{$r}{$d}.vbias) at=$&te
      let over = vedge - vfinal
      echo x{$bias}r{$r}{$d} n3 $&nds $&ngd $&vedge $&vfinal $&over $&vint

      * N4 on the fall of A
      unlet nds ngd vint vedge
      let vds = abs(v(x{$bias}f{$r}{$d}.xl.int2) - v(x{$bias}f{$r}{$d}.xl.m2))
      let vgd = abs(v(x{$bias}f{$r}{$d}.xl.int2) - v(x{$bias}f{$r}{$d}.vdd))
      meas tran nds max vds from=$&te
      meas tran ngd max vgd from=$&te
      meas tran vint find v(x{$bias}f{$r}{$d}.xl.int2) at=$&te
      meas tran vedge find v(x{$bias}f{$r}{$d}.vbias) at=$&te
      let over = vedge - vfinal
      echo x{$bias}f{$r}{$d} n4 $&nds $&ngd $&vedge $&vfinal $&over $&vint

      * VBIAS still before VDD rises
      foreach dir r f
        meas tran voff find v(x{$bias}{$dir}{$r}{$d}.vbias) at=$&t_off
        meas tran voff_early find v(x{$bias}{$dir}{$r}{$d}.vbias) at=180u
        let drift = abs(voff - voff_early)*1e6
        if drift > off_drift_uv
          let off_drift_uv = drift
        end
      end
    end
  end
end
print off_drift_uv
.endc
