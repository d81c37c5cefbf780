# LSBIAS_X1 bias studies

LSBIAS_X1 sets VBIAS, the gate voltage of the LSUP_X1 clamps NA1 and NA2, one diode drop above VDD. A long sg13_hv_pmos current source from VDDQ, with its gates on VDD, feeds a diode to VDD, so VBIAS follows VDD. The diode is made of three sg13_hv_pmos in series, 0.15 um wide and 25.5 um long in all, with their gates on VDD and their NWell on VBIAS. At its current of 19 to 70 nA it sits near its zero temperature coefficient point, where the fall of the threshold with temperature is cancelled by the fall of the mobility, so VBIAS - VDD stays within about 0.1 V from -40 C to 125 C. A decoupling capacitor XMC holds VBIAS.

INT at rest sits at VBIAS less the gate-source voltage of a clamp that carries only the switch leakage. That voltage stays between about 0.52 and 0.67 V over process and temperature, because the clamp's subthreshold current and the leakage it matches move together. INT therefore follows VBIAS - VDD, and a bias whose VBIAS - VDD is flat over temperature keeps INT flat. The first design, a stack of an sg13_hv_nmos diode over an sg13_hv_pmos diode in subthreshold, fell by about 2.8 mV/K and put INT at 2.22 V at ss, -40 C, VDD 1.32 V and VDDQ 3.6 V. The candidates that were tried on the way to this cell are in the PVT bias study (studies/lsbias_pvt).

## Devices

| Device | Type | W/L (um), fingers | Role |
|---|---|---|---|
| XMS1 to XMS18 | sg13_hv_pmos | 0.15/9, 1 each, in series | current source from VDDQ, gates on VDD |
| XMP1 to XMP3 | sg13_hv_pmos | 0.15/8.5, 1 each, in series | diode, VBIAS to VDD, gates on VDD, NWell on VBIAS |
| XMC | sg13_hv_nmos | 26/5, 4 | decoupling, gate on VBIAS, source and drain on VDD |

The current source is a series chain of narrow PMOS, 162 um long in total, built from 9 um devices because the SG13G2 Process Specification (section 2.5) gives HV-PMOS parameters for lengths up to 10 um. The same length rule splits the diode into three devices. The chain gives 69 nA at the fast corner, where the cold mobility makes it strongest, and 19 nA at the slow corner. Over the PVT sweep it peaks at 89 nA at ff, -40 C, VDD 1.08 V and VDDQ 3.6 V, where its drive VDDQ - VDD is largest (PVT bias study). Its gates sit on VDD. A chain of 32 with its gates on VSS gave nearly the same VBIAS with less dependence on VDD, but on a 50 ns ramp of VDDQ the quasi-static channel charge of its long devices pulled the chain's inner nodes to -3 V and ngspice stopped with a time step too small (PVT bias study). With the gates on VDD the channels form only once VDDQ is above VDD, and the two decks that had stopped ran through.

With VDD off, the diode holds VBIAS one drop above the 0 V rail, at 1.50 to 1.70 V, and INT1 of a load whose LSDR1 is high settles at 1.09 to 1.27 V. N3 then sees at most 1.27 V, so the first design's VDD-off detector is no longer needed.

The decoupling capacitor has its other plate on VDD, so VBIAS moves with VDD at every frequency and keeps the clamp gate at a fixed height above the cascode gate. When VDD falls fast, VBIAS falls at once and INT1 is pulled down with it. With a 10 ns fall of VDD, the largest gate-drain voltage on N3 is 1.22 V with the plate on VDD and 1.66 V with the plate on VSS at typical (plate deck). The capacitor works only 1.1 to 1.25 V above its channel, near the knee of its C-V curve, so it gives about 4.1 fF per um2 at typical and 3.7 fF per um2 at slow.

## Results

Every figure below is from the schematic, with one LSUP_X1 load unless stated and the supplies ramped up in 1 us.

| Figure | typ_1p20V_3p30V_25C | slow_1p08V_3p00V_125C | fast_1p32V_3p60V_m40C | Deck |
|---|---|---|---|---|
| VBIAS | 2.383 V | 2.158 V | 2.567 V | rest |
| INT1 at rest, A low | 1.803 V | 1.592 V | 1.989 V | rest |
| INT2 at rest, A high | 1.803 V | 1.592 V | 1.989 V | rest |
| static current from VDDQ | 37.4 nA | 18.7 nA | 69.1 nA | rest |
| start-up to within 50 mV, supplies together | 15.7 us | 25.0 us | 10.1 us | rest |
| start-up to within 50 mV, VDD first | 15.3 us | 24.9 us | 9.9 us | sequence |
| start-up to within 50 mV, VDDQ first | 7.7 us | 13.0 us | 4.8 us | sequence |
| INT1 within 10 mV (1 mV) of rest after power-up | 23.2 us (33.1 us) | 35.8 us (52.6 us) | 18.7 us (31.2 us) | rest |
| INT2 within 10 mV (1 mV) of rest after A rises | 3.7 us (9.6 us) | 0.7 us (1.6 us) | 8.6 us (23.2 us) | rest |
| INT1 within 10 mV (1 mV) of rest after A falls | 3.7 us (10.7 us) | 0.7 us (1.7 us) | 8.8 us (25.0 us) | rest |
| VBIAS droop, 8 loads, A rising | 0.106 V | 0.094 V | 0.117 V | droop |
| VBIAS droop, 8 loads, A falling | 0.122 V | 0.106 V | 0.135 V | droop |
| VBIAS back within 10 mV after the edge, 8 loads | 0.5 ns | 0.8 ns | 0.4 ns | droop |
| capacitance of XMC alone | 530 fF | 481 fF | 570 fF | decap |
| capacitance on VBIAS, cell alone | 543 fF | 493 fF | 585 fF | decap |

Start-up times count from the moment both supplies are up. With VDDQ first, VBIAS is already one diode drop above 0 V when VDD comes up, and XMC lifts it with VDD, so it needs less time. The droop is a dip that lasts only as long as the edge, since the clamps return the charge they draw. It corresponds to about 8 fC an edge for each load. The three locked rows of the bias (static current at most 100 nA, start-up at most 100 us, droop at most 0.25 V) hold at all three corners on the schematic.

### VDD off

VDD falls in 1 us with VDDQ up, stays off for 300 us and returns. A is low, so LSDR1 is high.

| Figure | typ | slow | fast | Deck |
|---|---|---|---|---|
| VBIAS | 1.622 V | 1.496 V | 1.701 V | sequence |
| INT1 | 1.192 V | 1.086 V | 1.266 V | sequence |
| INT2 | 0.001 V | 0.006 V | 0.042 V | sequence |
| current from VDDQ | 113 nA | 58 nA | 198 nA | sequence |
| largest N3 gate-drain voltage, VDD off | 1.23 V | 1.09 V | 1.27 V | sequence |
| largest N3 drain-source voltage, VDD off | 1.15 V | 1.03 V | 1.03 V | sequence |
| VBIAS within 50 mV after VDD returns | 7.8 us | 13.5 us | 4.9 us | sequence |
| VBIAS when a 1 ms ramp of VDD passes 0.8 V (0.2 V) | 2.13 V (1.75 V) | 1.99 V (1.62 V) | 2.23 V (1.83 V) | sequence |

The current from VDDQ rises while VDD is off, because the gates of the source chain then sit at 0 V. It reaches 198 nA at the fast corner, over the 100 nA of the static-current row, which is judged with both supplies up.

### Stress with this bias

The stress deck holds A low for 200 us, raises it, holds it high for 200 us and lowers it. It records the largest magnitude of gate-source, gate-drain, gate-bulk and drain-source voltage of every 1.2 V device.

| Figure | typ | slow | fast |
|---|---|---|---|
| intact LSUP_X1, input inverter and N1 to N4 | 1.307 V | 1.172 V | 1.439 V |
| copy without N3, N1 | 1.910 V | 1.690 V | 2.074 V |
| copy without N3, N1 gate-drain at rest | 1.785 V | 1.580 V | 1.940 V |

The copy without N3 is over the 1.65 V limit at all three corners.

### Diode stacks of the first design

The stack deck feeds stacks of the first design from an ideal 40 nA: two sg13_hv_nmos diodes at 1 nA and 0.25 nA per um, and the sg13_hv_nmos diode over an sg13_hv_pmos diode of the first LSBIAS_X1. With two nmos diodes at 1 nA per um, INT1 rests at 1.97 V at typical, and the nmos-over-pmos stack gives 1.86 V. It is kept as the record of why the first design had a pmos diode at the bottom.

## Running the decks

Every bench is a body (NAME.cir) with one deck for each corner (NAME_typ.sp, NAME_slow.sp, NAME_fast.sp). The corner header sits in each deck and not in an included file, because ngspice 45 loads only the first .lib line naming $PDK_ROOT in an included file and skips the others. Copy the project's .spiceinit beside the decks and run each deck on its own:

```
cp ../../.spiceinit .
ngspice -b rest_typ.sp
ngspice -b rest_fast.sp
```

| Deck | Contents |
|---|---|
| rest | one load, A low, high and low for 300 us each |
| sequence | VDD first, VDDQ first, VDD off and back, slow VDD ramp down |
| droop | 8 loads switching together |
| decap | AC capacitance on VBIAS at 10 MHz |
| stress | intact LSUP_X1 and the copy without N3, each on its own LSBIAS_X1 |
| stack | diode stacks of the first design fed by an ideal 40 nA, VDD off at 100 us |
| plate | LSBIAS_X1 and a copy with the decap plate on VSS, VDD falling in 10 ns |

The figures above come from these decks run with ngspice 45 on the cells at commit 7533195.
