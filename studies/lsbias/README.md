# LSBIAS_X1 bias studies

LSBIAS_X1 sets VBIAS, the gate voltage of the LSUP_X1 clamps NA1 and NA2, as VDD plus two diode drops. A weak sg13_hv_pmos current source from VDDQ feeds a stack of two diodes that ends on VDD, so VBIAS follows VDD. The upper diode XMN is an sg13_hv_nmos with the clamp's length of 0.45 um. Its source sits at MID, about 0.5 V above VDD and so close to INT, which gives it nearly the clamp's body effect. The lower diode XMP is an sg13_hv_pmos in its own NWell tied to MID. It has no body effect and drops 0.51 V at typical, where an NMOS diode with its source on VDD drops 0.64 V at the same 40 nA (stack deck). A decoupling capacitor XMC holds VBIAS, and a detector pulls VBIAS down when VDD is off.

## Devices

| Device | Type | W/L (um), fingers | Role |
|---|---|---|---|
| XMS1 to XMS8 | sg13_hv_pmos | 0.15/9, 1 each, in series | current source from VDDQ, gates on MID |
| XMN | sg13_hv_nmos | 20/0.45, 4 | diode, VBIAS to MID |
| XMP | sg13_hv_pmos | 2.5/0.45, 2 | diode, MID to VDD, NWell on MID |
| XMC | sg13_hv_nmos | 26/5, 4 | decoupling, gate on VBIAS, source and drain on VDD |
| XMD1 | sg13_hv_pmos | 0.15/4, 1 | detector pull-up, gate on S4 |
| XMD2 | sg13_hv_nmos | 0.3/0.45, 1 | detector pull-down, gate on VDD |
| XMD3 | sg13_hv_nmos | 1/0.45, 1 | shorts MID to VSS while VDD is off |

The current source is a series chain of eight narrow PMOS, 72 um long in total, built from 9 um devices because the SG13G2 Process Specification (section 2.5) gives HV-PMOS parameters for lengths up to 10 um. Its gates sit on MID rather than VSS, which lowers its drive several times and keeps the chain short. As VBIAS rises, MID rises with it and the source current falls, so there is no stable state at zero current and no start-up circuit is needed.

XMN runs at about 2 nA per um. A plain stack of two sg13_hv_nmos diodes gives too much voltage at typical because both diodes carry body effect. With an ideal 40 nA it puts INT1 at 1.97 V with 1 nA per um, and it needs 0.25 nA per um (two diodes of 160 um) to bring INT1 to 1.89 V (stack deck). XMN and XMP use about one fourteenth of that gate area.

The decoupling capacitor has its other plate on VDD, so VBIAS moves with VDD at every frequency and keeps the clamp gate at a fixed height above the cascode gate. When VDD falls fast, VBIAS falls at once and INT1 is pulled down with it. With a 10 ns fall of VDD, the largest gate-drain voltage on N3 is 1.11 V with the plate on VDD and 1.47 V with the plate on VSS at typical, and 0.92 V against 1.29 V at slow (plate deck). The price is that the capacitor works only 1.0 to 1.25 V above its channel, near the knee of its C-V curve, so it gives about 4.1 fF per um2 at typical and 3.6 fF per um2 at slow. It is sized for 465 fF at the slow corner.

With VDD off and an ideal 40 nA, the stacks of the stack deck hold VBIAS at 0.80 to 1.05 V at typical, and INT1 of a load whose LSDR1 is high settles about 0.3 V below VBIAS, at 0.52 to 0.72 V. That is above the 0.5 V allowed. The detector closes this. With VDD up, XMD2 holds VDDLOW at VSS and XMD1 passes at most tens of picoamperes, because its gate sits on a node of the current source less than 0.25 V below VDDQ. With VDD off the source current rises, S4 falls, XMD1 turns on and VDDLOW rises to VDDQ. XMD3 then shorts MID to VSS, so VBIAS drops to a single diode drop of about 0.5 V. The detector trips at VDD = 0.23 V (typical) and 0.24 V (slow), well below any VDD at which LSUP_X1 is meant to switch.

## Results

Every figure below is from the schematic, with one LSUP_X1 load unless stated and the supplies ramped up in 1 us.

| Figure | typ_1p20V_3p30V_25C | slow_1p08V_3p00V_125C | Deck |
|---|---|---|---|
| VBIAS | 2.440 V | 2.105 V | rest |
| INT1 at rest, A low | 1.852 V | 1.547 V | rest |
| INT2 at rest, A high | 1.852 V | 1.547 V | rest |
| static current from VDDQ | 38.1 nA | 22.5 nA | rest |
| start-up to within 50 mV, supplies together | 11.2 us | 15.0 us | rest |
| start-up to within 50 mV, VDD first | 11.2 us | 15.0 us | sequence |
| start-up to within 50 mV, VDDQ first | 5.7 us | 8.0 us | sequence |
| INT1 within 10 mV (1 mV) of rest after power-up | 14.6 us (18.9 us) | 18.4 us (23.2 us) | rest |
| INT2 within 10 mV (1 mV) of rest after A rises | 3.6 us (9.5 us) | 0.7 us (1.6 us) | rest |
| INT1 within 10 mV (1 mV) of rest after A falls | 3.7 us (10.7 us) | 0.7 us (1.7 us) | rest |
| VBIAS droop, 8 loads, A rising | 0.106 V | 0.094 V | droop |
| VBIAS droop, 8 loads, A falling | 0.122 V | 0.107 V | droop |
| VBIAS back within 10 mV after the edge, 8 loads | 0.8 ns | 1.2 ns | droop |
| capacitance of XMC alone | 537 fF | 465 fF | decap |
| capacitance on VBIAS, cell alone | 552 fF | 479 fF | decap |

Start-up times count from the moment both supplies are up. The droop is a dip that lasts only as long as the edge, since the clamps return the charge they draw. It corresponds to about 8 fC an edge for each load.

### VDD off

VDD falls in 1 us with VDDQ up, stays off for 300 us and returns. A is low, so LSDR1 is high.

| Figure | typ | slow | Deck |
|---|---|---|---|
| VBIAS | 0.495 V | 0.412 V | sequence |
| INT1 | 0.309 V | 0.232 V | sequence |
| INT2 | 0.001 V | 0.006 V | sequence |
| current from VDDQ | 260 nA | 132 nA | sequence |
| time for INT1 to fall below 0.5 V | 222 us | 19 us | sequence |
| largest N3 gate-drain voltage, VDD off | 1.09 V | 0.92 V | sequence |
| VBIAS within 50 mV after VDD returns | 5.7 us | 8.0 us | sequence |
| VDD at which the detector trips, 1 ms ramp | 0.23 V | 0.24 V | sequence |

VBIAS falls lower than with the diode stack alone, which is the safe direction. INT1 is left floating when VDD goes off, and it falls only as fast as N1 and N3 leak, so at typical it takes about 220 us to get below 0.5 V. Note that the current from VDDQ exceeds 100 nA at typical while VDD is off, because the source chain then sees its full gate drive.

### Stress with this bias

The stress deck holds A low for 200 us, raises it, holds it high for 200 us and lowers it. It records the largest magnitude of gate-source, gate-drain, gate-bulk and drain-source voltage of every 1.2 V device.

| Figure | typ | slow |
|---|---|---|
| intact LSUP_X1, input inverter and N1 to N4 | 1.307 V (N4 gate-drain, first rising edge) | 1.172 V (N4 gate-drain) |
| copy without N3, N1 | 1.956 V (drain-source, first rising edge) | 1.646 V |
| copy without N3, N1 gate-drain at rest | 1.831 V | 1.536 V |

The copy without N3 is caught at the typical corner. At the slow corner this deck leaves it 4 mV under the 1.65 V limit, because VBIAS is 0.34 V lower there.

## Running the decks

Every bench is a body (NAME.cir) with one deck for each corner (NAME_typ.sp, NAME_slow.sp). The corner header sits in each deck and not in an included file, because ngspice 45 loads only the first .lib line naming $PDK_ROOT in an included file and skips the others. Copy the project's .spiceinit beside the decks and run each deck on its own:

```
cp ../../.spiceinit .
ngspice -b rest_typ.sp
ngspice -b rest_slow.sp
```

| Deck | Contents |
|---|---|
| rest | one load, A low, high and low for 300 us each |
| sequence | VDD first, VDDQ first, VDD off and back, slow VDD ramp down |
| droop | 8 loads switching together |
| decap | AC capacitance on VBIAS at 10 MHz |
| stress | intact LSUP_X1 and the copy without N3, each on its own LSBIAS_X1 |
| stack | plain and chosen diode stacks fed by an ideal 40 nA, VDD off at 100 us |
| plate | LSBIAS_X1 and a copy with the decap plate on VSS, VDD falling in 10 ns |
