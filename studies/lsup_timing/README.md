# LSUP_X1 delay and lowest VDD

These decks give LSUP_X1's delay at the typical corner and its lowest working VDD at the slow corner with the present LSBIAS_X1 and with the two-diode bias of the first design, until the characteriser gives the Liberty figures. Both run the netlist extracted from the layout (build/extracted/LSUP_X1.spice, made by `make`) with the schematic of the bias cell and 10 fF on X.

The delay deck starts from the operating point with A low, raises A at 10 ns with a 50 ps edge, lowers it at 30 ns, and repeats both edges 40 ns later. The delay runs from A crossing VDD/2 to X crossing VDDQ/2. The lowest-VDD deck steps VDD down from 1.08 V to 1.0 V and then in steps of 50 mV, and at each step holds A low from the operating point, raises it for 500 ns and lowers it for 500 ns. The cell is taken to work at a step where X is above 0.9 VDDQ at the end of the high half and below 0.1 VDDQ at the end of the low half.

| Figure | LSBIAS_X1 | two-diode bias | Deck |
|---|---|---|---|
| VBIAS, typical (V) | 2.383 | 2.440 | delay_typ, delay_typ_two_diodes |
| A rising, first edge after rest (ps) | 156.4 | 155.4 | delay_typ, delay_typ_two_diodes |
| A falling (ps) | 607.9 | 612.0 | delay_typ, delay_typ_two_diodes |
| A rising, second edge (ps) | 155.0 | 154.0 | delay_typ, delay_typ_two_diodes |
| lowest VDD that switches, slow (V) | 0.60 | 0.60 | lowvdd_slow, lowvdd_slow_two_diodes |

The figures come from ngspice 45, run on LSUP_X1 extracted at commit 7533195 with the bias netlists of that commit (cells/LSBIAS_X1.spice, and studies/lsbias_pvt/candidates/two_diodes.spice for the first design).

## Running

After `make`, copy the project's .spiceinit beside the decks and run each on its own:

```
cp ../../.spiceinit .
ngspice -b delay_typ.sp
ngspice -b lowvdd_slow.sp
```
