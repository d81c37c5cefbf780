# LSBIAS_X1 bias studies

LSBIAS_X1 sets VBIAS, the gate voltage of the LSUP_X1 clamps NA1 and NA2, one diode drop above VDD. A long sg13_hv_pmos current source from VDDQ, with its gates on VDD, feeds a diode to VDD, so VBIAS follows VDD. The diode is made of three sg13_hv_pmos in series, 0.15 um wide and 25.5 um long in all, with their gates on VDD and their NWell on VBIAS. At its current of 19 to 70 nA it sits near its zero temperature coefficient point, where the fall of the threshold with temperature is cancelled by the fall of the mobility, so VBIAS - VDD stays within about 0.1 V from -40 C to 125 C. Two decoupling capacitors hold VBIAS, XMCD to VDD and XMCS to VSS.

INT at rest sits at VBIAS less the gate-source voltage of a clamp that carries only the switch leakage. That voltage stays between about 0.52 and 0.67 V over process and temperature, because the clamp's subthreshold current and the leakage it matches move together. INT therefore follows VBIAS - VDD, and a bias whose VBIAS - VDD is flat over temperature keeps INT flat. The first design, a stack of an sg13_hv_nmos diode over an sg13_hv_pmos diode in subthreshold, fell by about 2.8 mV/K and put INT at 2.22 V at ss, -40 C, VDD 1.32 V and VDDQ 3.6 V. The candidates that were tried on the way to this cell are in the PVT bias study (studies/lsbias_pvt).

## Devices

| Device | Type | W/L (um), fingers | Role |
|---|---|---|---|
| XMS1 to XMS18 | sg13_hv_pmos | 0.15/9, 1 each, in series | current source from VDDQ, gates on VDD |
| XMP1 to XMP3 | sg13_hv_pmos | 0.15/8.5, 1 each, in series | diode, VBIAS to VDD, gates on VDD, NWell on VBIAS |
| XMCD | sg13_hv_nmos | 15.6/5, 4 | decoupling, gate on VBIAS, source and drain on VDD |
| XMCS | sg13_hv_nmos | 9.2/5, 2 | decoupling, gate on VBIAS, source and drain on VSS |

The current source is a series chain of narrow PMOS, 162 um long in total, built from 9 um devices because the SG13G2 Process Specification (section 2.5) gives HV-PMOS parameters for lengths up to 10 um. The same length rule splits the diode into three devices. The chain gives 69 nA at the fast corner, where the cold mobility makes it strongest, and 19 nA at the slow corner. Over the PVT sweep it peaks at 89 nA at ff, -40 C, VDD 1.08 V and VDDQ 3.6 V, where its drive VDDQ - VDD is largest (PVT bias study). Its gates sit on VDD. A chain of 32 with its gates on VSS gave nearly the same VBIAS with less dependence on VDD, but on a 50 ns ramp of VDDQ the quasi-static channel charge of its long devices pulled the chain's inner nodes to -3 V and ngspice stopped with a time step too small (PVT bias study). With the gates on VDD the channels form only once VDDQ is above VDD, and the two decks that had stopped ran through.

With VDD off, the diode holds VBIAS one drop above the 0 V rail, at 1.50 to 1.70 V, and INT1 of a load whose LSDR1 is high settles at 1.09 to 1.27 V. N3 then sees at most 1.27 V, so the first design's VDD-off detector is no longer needed.

The decoupling is split between the rails. When VDD rises while VDDQ is up, VBIAS starts from its VDD-off value and the capacitive divider on VBIAS lifts it by the VDD share of its capacitance times the VDD step. To land on its final value, VBIAS must rise by 0.61 to 0.66 times VDD over the corners and points run here. The earlier cell had one decap of 26/5 um with its plate on VDD, whose share is about 0.96. VBIAS then overshot by up to 0.44 V, INT followed it through the clamps and took tens of microseconds to come back, and an edge of A in that time put up to 1.75 V on N3 (early deck). XMCD holds about five eighths of the gate area and XMCS the rest, so VBIAS is within 40 mV of its final value from 0.3 us after the ramp on, at every point run with one LSUP_X1 load. XMCD keeps its plate on VDD so that VBIAS still falls at once when VDD falls and pulls INT1 down with it. The plate deck lets VDD fall in 10 ns with VDDQ up and records the largest gate-drain voltage on N3 from then on.

| Decap | typ | slow | fast |
|---|---|---|---|
| split, LSBIAS_X1 | 1.224 V | 1.145 V | 1.265 V |
| whole on VDD | 1.220 V | 1.085 V | 1.264 V |
| whole on VSS | 1.662 V | 1.521 V | 1.827 V |

At the three corners XMCD works only 1.08 to 1.25 V above its channel, near the knee of its C-V curve, so it gives about 4.1 fF per um2 at typical and 3.7 fF per um2 at slow. XMCS works 2.16 to 2.57 V above its channel and gives about 4.5 and 4.2 fF per um2.

## Results

Every figure below is from the schematic, with one LSUP_X1 load unless stated and the supplies ramped up in 1 us.

| Figure | typ_1p20V_3p30V_25C | slow_1p08V_3p00V_125C | fast_1p32V_3p60V_m40C | Deck |
|---|---|---|---|---|
| VBIAS | 2.383 V | 2.158 V | 2.567 V | rest |
| INT1 at rest, A low | 1.803 V | 1.592 V | 1.989 V | rest |
| INT2 at rest, A high | 1.803 V | 1.592 V | 1.989 V | rest |
| static current from VDDQ | 37.4 nA | 18.7 nA | 69.1 nA | rest |
| start-up to within 50 mV, supplies together | 21.5 us | 34.5 us | 13.7 us | rest |
| start-up to within 50 mV, VDD first | 21.0 us | 34.3 us | 13.4 us | sequence |
| start-up to within 50 mV, VDDQ first | 0 us | 0 us | 0 us | sequence |
| INT1 within 10 mV (1 mV) of rest after power-up | 29.0 us (38.8 us) | 45.4 us (62.3 us) | 22.1 us (34.5 us) | rest |
| INT2 within 10 mV (1 mV) of rest after A rises | 3.7 us (9.4 us) | 0.7 us (1.6 us) | 8.6 us (23.5 us) | rest |
| INT1 within 10 mV (1 mV) of rest after A falls | 3.7 us (10.0 us) | 0.7 us (1.6 us) | 8.7 us (24.4 us) | rest |
| VBIAS droop, 8 loads, A rising | 0.104 V | 0.092 V | 0.114 V | droop |
| VBIAS droop, 8 loads, A falling | 0.117 V | 0.102 V | 0.127 V | droop |
| VBIAS back within 10 mV after the edge, 8 loads, A rising (falling) | 0.5 ns (0.8 ns) | 0.8 ns (1.2 ns) | 0.4 ns (0.6 ns) | droop |
| capacitance of XMCD alone | 319 fF | 290 fF | 343 fF | decap |
| capacitance of XMCS alone | 205 fF | 195 fF | 214 fF | decap |
| decoupling on VBIAS, XMCD and XMCS | 524 fF | 485 fF | 557 fF | decap |
| capacitance on VBIAS, cell alone | 537 fF | 497 fF | 572 fF | decap |

Start-up times count from the moment both supplies are up. With VDDQ first, VBIAS is already one diode drop above 0 V when VDD comes up, and XMCD lifts it to within 50 mV of its final value at once. With the supplies together or VDD first, the chain has to charge XMCS from 0 V, so start-up takes 35 to 38 percent longer than with the whole decap on VDD (15.7, 25.0 and 10.1 us in the runs at commit 7533195). The droop is a dip that lasts only as long as the edge, since the clamps return the charge they draw. It corresponds to about 8 fC an edge for each load. The three locked rows of the bias (static current at most 100 nA, start-up at most 100 us, droop at most 0.25 V) hold at all three corners on the schematic, INT at rest is within 1.75 to 1.95 V at the typical corner and under 1.95 V at the slow corner, and the decoupling is over 400 fF at all three corners.

### VDD off

VDD falls in 1 us with VDDQ up, stays off for 300 us and returns. A is low, so LSDR1 is high.

| Figure | typ | slow | fast | Deck |
|---|---|---|---|---|
| VBIAS | 1.622 V | 1.496 V | 1.701 V | sequence |
| INT1 | 1.192 V | 1.086 V | 1.266 V | sequence |
| INT2 | 0.000 V | 0.006 V | -0.002 V | sequence |
| current from VDDQ | 113 nA | 58 nA | 198 nA | sequence |
| largest N3 gate-drain voltage, VDD off | 1.23 V | 1.15 V | 1.27 V | sequence |
| largest N3 drain-source voltage, VDD off | 1.15 V | 1.06 V | 1.03 V | sequence |
| VBIAS within 50 mV after VDD returns | 0 us | 0 us | 0 us | sequence |
| VBIAS when a 1 ms ramp of VDD passes 0.8 V (0.2 V) | 2.13 V (1.75 V) | 1.99 V (1.62 V) | 2.23 V (1.83 V) | sequence |

The current from VDDQ rises while VDD is off, because the gates of the source chain then sit at 0 V. It reaches 198 nA at the fast corner, over the 100 nA of the static-current row, which is judged with both supplies up.

### Early edges after VDD returns

The early deck holds VDDQ up and VDD at 0 V for 200 us, then raises VDD in 50 ns or in 1 us. A follows VDD as a fraction of it and switches in 20 ps at 0.3, 1 or 3 us after the end of the ramp, rising from low (N3 watched, drain-source INT1 - M1) or falling from high (N4 watched, INT2 - M2). Each of the twelve cases has its own bias cell, load and VDD, once with LSBIAS_X1 and once with a copy whose whole decap sits on VDD (LSBIAS_VDD_PLATE, the earlier cell). The figures are the largest drain-source voltage after the edge and VBIAS at the edge less its final value, which is read from a bias cell whose VDD has been up from the start. VBIAS with VDD off is within 1 mV of its resting value by 39 us at every point, and its values at 180 us and at 200 us agree to every digit printed. After either edge INT falls to 0 V, so the largest gate-drain voltage of N3 and N4 is VDD itself.

Each cell below is the worst of the six cases of that edge, with the ramp and delay that gave it.

| Point | N3, split | N4, split | VBIAS at the edge less final, split | N3, whole on VDD | N4, whole on VDD | VBIAS at the edge less final, whole on VDD |
|---|---|---|---|---|---|---|
| typ_1p20V_3p30V_25C | 1.391 V (50 ns, 3 us) | 1.281 V (50 ns, 3 us) | +3 to +24 mV | 1.640 V (50 ns, 0.3 us) | 1.529 V (50 ns, 0.3 us) | +164 to +383 mV |
| slow_1p08V_3p00V_125C | 1.249 V (50 ns, 3 us) | 1.155 V (50 ns, 3 us) | +8 to +37 mV | 1.503 V (50 ns, 1 us) | 1.407 V (50 ns, 1 us) | +235 to +371 mV |
| fast_1p32V_3p60V_m40C | 1.441 V (1 us, 3 us) | 1.370 V (50 ns, 3 us) | -6 to +9 mV | 1.713 V (50 ns, 0.3 us) | 1.645 V (50 ns, 0.3 us) | +103 to +385 mV |
| fs, -40 C, 1.32/3.60 V | 1.476 V (1 us, 3 us) | 1.378 V (1 us, 3 us) | -6 to +10 mV | 1.749 V (50 ns, 0.3 us) | 1.655 V (50 ns, 0.3 us) | +115 to +391 mV |
| ff, 125 C, 1.32/3.60 V | 1.304 V (1 us, 1 us) | 1.234 V (1 us, 1 us) | +7 to +36 mV | 1.634 V (50 ns, 0.3 us) | 1.562 V (50 ns, 0.3 us) | +235 to +438 mV |
| ss, -40 C, 1.08/3.60 V | 1.452 V (1 us, 3 us) | 1.368 V (1 us, 3 us) | -6 to +6 mV | 1.667 V (50 ns, 0.3 us) | 1.583 V (50 ns, 0.3 us) | +82 to +314 mV |
| tt, 25 C, 1.32/3.60 V | 1.473 V (50 ns, 3 us) | 1.365 V (1 us, 3 us) | +0 to +22 mV | 1.747 V (50 ns, 0.3 us) | 1.645 V (50 ns, 0.3 us) | +162 to +413 mV |

All cases at the fast corner, with INT1 at the rising edge:

| VDD ramp | Edge after it | N3, split | N4, split | VBIAS less final, split | INT1, split | N3, whole on VDD | N4, whole on VDD | VBIAS less final, whole on VDD | INT1, whole on VDD |
|---|---|---|---|---|---|---|---|---|---|
| 50 ns | 0.3 us | 1.375 V | 1.307 V | -6 mV | 1.902 V | 1.713 V | 1.645 V | +385 mV | 2.254 V |
| 50 ns | 1 us | 1.419 V | 1.348 V | +9 mV | 1.945 V | 1.681 V | 1.611 V | +288 mV | 2.219 V |
| 50 ns | 3 us | 1.441 V | 1.370 V | +5 mV | 1.966 V | 1.607 V | 1.536 V | +124 mV | 2.139 V |
| 1 us | 0.3 us | 1.394 V | 1.324 V | +7 mV | 1.921 V | 1.661 V | 1.592 V | +316 mV | 2.199 V |
| 1 us | 1 us | 1.421 V | 1.350 V | +9 mV | 1.948 V | 1.633 V | 1.562 V | +234 mV | 2.169 V |
| 1 us | 3 us | 1.441 V | 1.369 V | +4 mV | 1.966 V | 1.572 V | 1.500 V | +103 mV | 2.103 V |

With the whole decap on VDD the earliest edge is the worst, and N3 is over the 1.65 V limit at the fast corner, at fs -40 C 1.32/3.60 V, at ss -40 C 1.08/3.60 V and at tt 25 C 1.32/3.60 V. With the split, INT rises towards its rest value after VDD returns instead of decaying from above it, so a late edge is the worst. The spike is then close to that of a first edge after a DC rest in the PVT bias study (results/chain18_vdd_diode3x8p5_key.txt, whole decap on VDD, reltol 1e-6 and a 2 ps step), which gave 1.387 V at typical, 1.221 V at slow, 1.465 V at fast and 1.522 V at fs -40 C 1.32/3.60 V against 1.391, 1.249, 1.441 and 1.476 V here. At the slow corner INT follows VBIAS within a microsecond, so the 34 mV by which VBIAS is still high at 3 us shows in the spike. The largest figure with the split is 1.476 V, 74 mV under the design margin of 1.55 V. INT1 and INT2 at the edge agree within 1 mV between the two edges of each case.

A first split of 17.2/5 um with 4 fingers on VDD and 7.6/5 um with 2 fingers on VSS put VBIAS 18 to 100 mV over its final value at the edges, and N3 up to 1.506 V at tt 25 C 1.32/3.60 V and 1.505 V at fs -40 C 1.32/3.60 V. The chosen split has the same gate area with more of it on VSS, lands closer and gains about 30 mV on N3. With a 10 ns fall of VDD the first split gave 1.223, 1.131 and 1.264 V on N3's gate-drain at typ, slow and fast.

### Step of VBIAS when VDD rises

The early deck prints the rise of VBIAS over the 50 ns ramp of VDD in its first case. The decap deck predicts it from the capacitive divider, C_VDD / (C_VDD + C_VSS + C_rest) times the VDD step. It takes each capacitance from an AC run at 10 MHz of XMCD, XMCS and the earlier 26/5 um decap, each alone at the cell's own operating point, once with VDD up (VBIAS - VDD at its final value) and once with VDD off, and uses the mean of the two. C_VDD is the part of XMCD (or of the whole decap) that returns through its source and drain, C_VSS the rest of the decap, and C_rest the cell's own capacitance on VBIAS less that of the decaps. The load's two clamp gates, 1.8 um2 of gate area, are not in the divider. At fast_1p32V_3p60V_m40C:

| Decap | C_VDD | C_VSS | C_rest | Divider step | Simulated step | Divider to simulated |
|---|---|---|---|---|---|---|
| split, XMCD and XMCS | 337 fF | 227 fF | 15 fF | 0.768 V | 0.804 V | 0.955 |
| whole on VDD, 26/5 um | 563 fF | 20 fF | 15 fF | 1.242 V | 1.273 V | 0.976 |

The two agree within 5 percent for both decaps, and the divider accounts for the change of step from 1.27 to 0.80 V. The simulated step is the larger in both. The gates of the source chain and the diode sit on VDD and couple into VBIAS, which the divider counts in C_rest as going to VSS. The decap deck also prints the cell's own small-signal gain from VDD to VBIAS, which includes them, and its mean over the two operating points gives a step of 0.811 V for the split, within 1 percent of the simulated one.

### Stress with this bias

The stress deck holds A low for 200 us, raises it, holds it high for 200 us and lowers it. It records the largest magnitude of gate-source, gate-drain, gate-bulk and drain-source voltage of every 1.2 V device.

| Figure | typ | slow | fast |
|---|---|---|---|
| intact LSUP_X1, input inverter and N1 to N4 | 1.307 V | 1.173 V | 1.440 V |
| copy without N3, N1 | 1.910 V | 1.690 V | 2.074 V |
| copy without N3, N1 gate-drain at rest | 1.785 V | 1.580 V | 1.940 V |

The copy without N3 is over the 1.65 V limit at all three corners.

### Diode stacks of the first design

The stack deck feeds stacks of the first design from an ideal 40 nA: two sg13_hv_nmos diodes at 1 nA and 0.25 nA per um, and the sg13_hv_nmos diode over an sg13_hv_pmos diode of the first LSBIAS_X1. With two nmos diodes at 1 nA per um, INT1 rests at 1.97 V at typical, and the nmos-over-pmos stack gives 1.86 V. It is kept as the record of why the first design had a pmos diode at the bottom.

## Running the decks

Every bench is a body (NAME.cir) with one deck for each corner (NAME_typ.sp, NAME_slow.sp, NAME_fast.sp). The early bench has four more decks at points of the PVT sweep, named after the point (early_fs_1p32V_3p60V_m40C.sp). The fs points use the kit's mos_fs sections, the ss points wcs resistors and capacitors, the ff points bcs and the tt and fs points typ. The corner header sits in each deck and not in an included file, because ngspice 45 loads only the first .lib line naming $PDK_ROOT in an included file and skips the others. Copy the project's .spiceinit beside the decks and run each deck on its own:

```
cp ../../.spiceinit .
ngspice -b rest_typ.sp
ngspice -b early_fs_1p32V_3p60V_m40C.sp
```

| Deck | Contents |
|---|---|
| rest | one load, A low, high and low for 300 us each |
| sequence | VDD first, VDDQ first, VDD off and back, slow VDD ramp down |
| droop | 8 loads switching together |
| decap | AC capacitance on VBIAS and of each decap at 10 MHz, and the divider step |
| early | edges of A 0.3, 1 and 3 us after VDD rises from off, split decap and whole decap on VDD |
| stress | intact LSUP_X1 and the copy without N3, each on its own LSBIAS_X1 |
| stack | diode stacks of the first design fed by an ideal 40 nA, VDD off at 100 us |
| plate | LSBIAS_X1, a copy with the whole decap on VSS and one with the whole decap on VDD, VDD falling in 10 ns |

The early deck runs with method=gear and reltol=1e-6, and each run takes about two minutes. In a trial deck with one rising and one falling case of the whole decap on VDD at the fast corner, ngspice's default tolerance put the N3 spike 0.17 V lower than reltol=1e-7 did. With the first split in the cell, trap, and gear at reltol=1e-7, stopped with a time step too small at ss -40 C 1.08/3.60 V. Run again at the fast corner with reltol=1e-7 in early.cir, the deck put every spike 0.9 to 3.4 mV higher (the worst 1.443 V with the split and 1.716 V with the whole decap on VDD) and moved VBIAS at the edges by less than 0.1 mV. The deck exits with code 1 if the run ends early. The other decks use ngspice's defaults.

The figures above come from these decks, each run once with ngspice 45 on the cells and decks of commit 18c998e. The first split was run with the early and plate decks of the same commit, with its two decap lines in place of those of cells/LSBIAS_X1.spice.
