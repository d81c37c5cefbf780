# VBIAS coupling budget

VBIAS is a high-impedance net, held by LSBIAS_X1 through tens of nanoamps, and it carries the clamp gates of every LSUP_X1 that the bias cell feeds. A VDDQ-domain net that runs beside the VBIAS route lifts VBIAS on each of its rising edges. The clamps pass the lift on to INT1 and INT2, and the next edge of A then puts a higher drain-source spike on the cascode N3 (or N4 on a falling edge). This study finds the largest total coupling capacitance Cc from VDDQ-domain nets onto one VBIAS net that keeps lv_max at or below 1.55 V, the design margin of the stress row (design review finding 17).

## Deck

coupling.py writes and runs one ngspice deck for each value of Cc and each direction of A. The deck holds one LSBIAS_X1 from the bias netlist on the command line and eight LSUP_X1 loads on one VBIAS net, taken by default from the extracted netlist build/extracted/LSUP_X1.spice, as in the stress bench. Every load is driven by the same input A and has 10 fF on its X. The kit models are loaded from the kit's MOS, resistor and capacitor corner libraries for the chosen point of the PVT sweep, with the passive corners of that sweep.

The design review found that ngspice's DC operating point of eight loads on one bias cell can fail or start VBIAS away from rest (design review, simulator notes of the third review). The study therefore first runs the bias cell alone and gives its operating point to the loaded deck as a nodeset. The loaded deck holds A static for 5 us from that operating point, and the study fails when VBIAS, INT1 or INT2 of any load moves by 1 mV or more in that time. The largest move in any run below was 0.0016 mV.

| Time | Event |
|---|---|
| 0 to 5 us | supplies at their final values, A static (low for the rising case, high for the falling case) |
| 5 us | a VDDQ-domain net rises from 0 V to VDDQ in 100 ps and couples onto VBIAS through Cc |
| 5 us plus the delay (2 us by default) | A of all eight loads moves in 20 ps |
| 1 us after that | end of the run |

lv_max is the largest of \|Vgs\|, \|Vgd\|, \|Vgb\| and \|Vds\| of every 1.2 V device of the loads and of the bias cell, from the coupling edge to the end of the run. It is read with the stress bench's own netlist reader, device list, ngspice runner and measurement (benches/stresslib.py). The time step is bounded on the edge of A as in the bench, and to 10 ps for 2 ns after the coupling edge. A run fails when ngspice reports an error or stops early, and when the X of any load does not sit at the level of A before its edge and reach the new level by the end. There is no retry with other step settings, so a stalled run stops the study.

The figure for one Cc is the larger of the rising and the falling run. The budget is the largest Cc whose figure is at most 1.55 V and that lies below every Cc whose figure is over it. The study finds it by bisection between 0 and 128 fF to 1 fF. The range and the step fix the count of runs at 0 and 128 fF and then seven midpoints, which is 18 ngspice runs, two at a time. The study stops with a failure after the first two values when 0 fF is already over the margin or 128 fF is not. The bisection assumes that lv_max rises with Cc. It did so over the points of every run below.

## Running

The extracted netlist is made first, and then one command runs a whole bisection:

```
make -o build/venv/.done extract
build/venv/bin/python studies/vbias_coupling/coupling.py --out build/vbias_coupling/present
```

Every run writes its decks, logs and waveforms to the folder named by --out and prints one line per ngspice run and the budget. It exits with 1 on any failure.

| Option | Default | Use |
|---|---|---|
| --bias | cells/LSBIAS_X1.spice | bias netlist, which must hold .subckt LSBIAS_X1 (--bias-cell) |
| --loads | build/extracted/LSUP_X1.spice | load netlist, which must hold .subckt LSUP_X1 (--load-cell) with INT1 and INT2 |
| --point | ss_1p08V_3p60V_m40C | point of the PVT sweep (studies/pvt/corners.py --names) |
| --delay | 2u | time from the coupling edge to the edge of A |
| --spice-options | method=gear | the .option line, as the stress bench's --spice-options |
| --top, --resolution | 128f, 1f | bisection range and step, with top a power of two times the resolution |
| --cc | none | runs the listed values in place of the bisection |
| --jobs | 2 | ngspice runs at once, 1 or 2 |

## Bias variants

The split-decap variants in bias/ keep the source chain and the diode of cells/LSBIAS_X1.spice and replace XMC by two sg13_hv_nmos decaps, about two thirds of the area on VDD and one third on VSS. The gate area is W times L summed over the decap devices.

| Netlist | Decap to VDD (W/L um, fingers) | Decap to VSS (W/L um, fingers) | Gate area (um2) | Change from the 26/5 um decap (um2) |
|---|---|---|---|---|
| cells/LSBIAS_X1.spice at commit 50f333d | 26/5, 4 | none | 130 | 0 |
| cells/LSBIAS_X1.spice since commit f03f365 | 15.6/5, 4 | 9.2/5, 2 | 124 | -6 |
| bias/LSBIAS_X1_split.spice | 17.2/5, 4 | 7.6/5, 2 | 124 | -6 |
| bias/LSBIAS_X1_split_1p5x.spice | 25.8/5, 6 | 11.4/5, 3 | 186 | +56 |
| bias/LSBIAS_X1_split_2x.spice | 34.4/5, 8 | 15.2/5, 4 | 248 | +118 |

## Budget of LSBIAS_X1

LSBIAS_X1 with its decap split as in cells/LSBIAS_X1.spice (15.6/5 um on VDD and 9.2/5 um on VSS, since commit f03f365) keeps the margin up to 8 fF of total coupling from VDDQ-domain nets onto one VBIAS net with eight loads. At ss_1p08V_3p60V_m40C, the sweep's worst point, with A moving 10 ns after the coupling edge and reltol 1e-7, lv_max was 1.549318 V at 8 fF and 1.550253 V at 9 fF (run cell_delay_10n_e7 at commit 8586102, `--bias cells/LSBIAS_X1.spice --delay 10n --spice-options "method=gear reltol=1e-7" --jobs 1 --out build/vbias_coupling/cell_delay_10n_e7`). This is the cell's coupling budget in the specification. With the extracted LSBIAS_X1 (`--bias build/extracted/LSBIAS_X1.spice --delay 10n --spice-options "method=gear reltol=1e-7" --cc 8f 9f --jobs 2 --out build/vbias_coupling/extracted_delay_10n_e7` at commit 3d7101e), lv_max was 1.549148 V at 8 fF and 1.550084 V at 9 fF, and the budget stands.

The results below were run at commit 50f333d, before the split. There, cells/LSBIAS_X1.spice held one decap of 26/5 um on VDD, which the rows below call the present cell, and the first split of the review, 17.2/5 um on VDD and 7.6/5 um on VSS, was bias/LSBIAS_X1_split.spice. The 1.5 and 2 times variants scale that first split.

## Results

Every figure below comes from a run of commit 50f333d with ngspice 45, at ss_1p08V_3p60V_m40C, on the build/extracted/LSUP_X1.spice that `make -o build/venv/.done extract` wrote at that commit. A run's command is `build/venv/bin/python studies/vbias_coupling/coupling.py` followed by the arguments in the last table, and its output is in build/vbias_coupling under the run's name.

### Budget

At ss_1p08V_3p60V_m40C the present cell keeps the margin up to 9 fF of total coupling onto one VBIAS net, and the split variant up to 8 fF. Both figures are at the shortest delays run and at reltol 1e-7 (delay_10n_e7 and split_delay_10n_e7). With the delay of the review, 2 us, the present cell keeps the margin up to 19 fF at reltol 1e-6. At the same tolerance the budget is 9 fF when A moves 1 ns to 10 ns after the coupling edge, and 35 fF when it moves 10 us after. At the budget, INT1 at the edge of A stood 8.9 to 9.7 mV above its value before the coupling edge at every delay, which is about the margin that the point leaves without coupling (1.55 V less 1.5404 V).

| Bias netlist | Delay 2 us, reltol 1e-3 | Delay 2 us, reltol 1e-6 | Delays 10 ns, 30 ns and 100 ns, reltol 1e-6 | Delay 10 ns, reltol 1e-7 | Runs |
|---|---|---|---|---|---|
| cells/LSBIAS_X1.spice | 24 fF | 19 fF | 9, 10 and 10 fF | 9 fF | present, present_e6, delay_10n_e6, delay_30n_e6, delay_0.1u_e6, delay_10n_e7 |
| bias/LSBIAS_X1_split.spice | 24 fF | 18 fF | 9, 9 and 9 fF | 8 fF | split, split_e6, split_delay_10n_e6, split_delay_30n_e6, split_delay_0.1u_e6, split_delay_10n_e7 |
| bias/LSBIAS_X1_split_1p5x.spice | 28 fF | 21 fF | 13, 13 and 13 fF | not run | split_1p5x, split_1p5x_e6, split_1p5x_delay_10n_e6, split_1p5x_delay_30n_e6, split_1p5x_delay_0.1u_e6 |
| bias/LSBIAS_X1_split_2x.spice | 33 fF | 25 fF | 17, 17 and 18 fF | not run | split_2x, split_2x_e6, split_2x_delay_10n_e6, split_2x_delay_30n_e6, split_2x_delay_0.1u_e6 |

The split variant buys no budget over the present cell, whose decap it replaces with 6 um2 less gate area. With the worst delay at reltol 1e-6, 1.5 times the decap buys 4 fF for 62 um2 over the split and twice the decap buys 8 fF for 124 um2. In every run the rising edge set the figure, on N3 (X6 of the extracted netlist, drain-source), and the falling edge stayed about 70 mV lower, on N4 (X3, drain-source).

### Delay

The present cell at reltol 1e-6. VBIAS and INT are given at the budget, in the rising run, as lifts over their values at the coupling edge.

| Delay | Budget | VBIAS, largest lift before A moves | VBIAS when A moves | INT1 of load 1 when A moves | Run |
|---|---|---|---|---|---|
| 1 ns | 9 fF | 62.5 mV | 53.0 mV | 8.9 mV | delay_1n_e6 |
| 3 ns | 9 fF | 62.5 mV | 52.9 mV | 8.9 mV | delay_3n_e6 |
| 10 ns | 9 fF | 62.5 mV | 52.5 mV | 8.9 mV | delay_10n_e6 |
| 30 ns | 10 fF | 69.3 mV | 57.5 mV | 9.7 mV | delay_30n_e6 |
| 100 ns | 10 fF | 69.3 mV | 55.6 mV | 9.4 mV | delay_0.1u_e6 |
| 300 ns | 11 fF | 76.1 mV | 56.2 mV | 9.6 mV | delay_0.3u_e6 |
| 1 us | 14 fF | 96.2 mV | 54.7 mV | 9.5 mV | delay_1u_e6 |
| 2 us | 19 fF | 129.2 mV | 50.9 mV | 9.6 mV | present_e6 |
| 10 us | 35 fF | 230.5 mV | 5.5 mV | 9.4 mV | delay_10u_e6 |

At reltol 1e-3 the same cell gave 15 fF at 300 ns and 38 fF at 10 us (delay_0p3u and delay_10u).

### Tolerance

Without coupling, the rising edge gave 1.537088 V at reltol 1e-3, 1.540406 V at 1e-6 and 1.541037 V at 1e-7, against 1.537790, 1.541187 and 1.541802 V for one load in the stress bench at the same point (specification, section Stress). The margin that is left for coupling is therefore 3 to 4 mV smaller than the default tolerance shows. At the 2 us delay the budget of the present cell was 24 fF at reltol 1e-3, 19 fF at 1e-6 and 18 fF at 1e-7 (present, present_e6, present_e7). At 10 ns it was 9 fF at both 1e-6 and 1e-7, and that of the split variant fell from 9 to 8 fF (delay_10n_e6, delay_10n_e7, split_delay_10n_e6, split_delay_10n_e7).

### Figures of the review

The review ran one load at the same point and delay. These are the eight extracted loads at reltol 1e-3 (run review).

| Cc | lv_max, A rising | lv_max, A falling | Review, one load, A rising |
|---|---|---|---|
| 0 | 1.537088 V | 1.468260 V | 1.541 V |
| 20 fF | 1.547143 V | 1.477983 V | 1.551 V |
| 40 fF | 1.567690 V | 1.498425 V | 1.575 V |
| 80 fF | 1.688025 V | 1.619067 V | 1.698 V |

### Runs

One more deck was run by hand with `ngspice -b`: the deck of run present at 0 fF with A rising, with its .nodeset line removed. ngspice found the operating point through gmin stepping, with INT1 0.15 mV below the start of the study's deck and still to 0.0015 mV over the first 5 us, so that deck did not need the nodeset at this point.

| Run | Arguments |
|---|---|
| present | --out build/vbias_coupling/present |
| split | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --out build/vbias_coupling/split |
| split_1p5x | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_1p5x.spice --out build/vbias_coupling/split_1p5x |
| split_2x | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_2x.spice --out build/vbias_coupling/split_2x |
| review | --cc 0 20f 40f 80f --out build/vbias_coupling/review |
| present_e6 | --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/present_e6 |
| present_e7 | --spice-options "method=gear reltol=1e-7" --out build/vbias_coupling/present_e7 |
| split_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_e6 |
| split_1p5x_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_1p5x.spice --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_1p5x_e6 |
| split_2x_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_2x.spice --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_2x_e6 |
| delay_0p3u | --delay 0.3u --out build/vbias_coupling/delay_0p3u |
| delay_10u | --delay 10u --out build/vbias_coupling/delay_10u |
| delay_1n_e6 | --delay 1n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_1n_e6 |
| delay_3n_e6 | --delay 3n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_3n_e6 |
| delay_10n_e6 | --delay 10n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_10n_e6 |
| delay_30n_e6 | --delay 30n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_30n_e6 |
| delay_0.1u_e6 | --delay 0.1u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_0.1u_e6 |
| delay_0.3u_e6 | --delay 0.3u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_0.3u_e6 |
| delay_1u_e6 | --delay 1u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_1u_e6 |
| delay_10u_e6 | --delay 10u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/delay_10u_e6 |
| split_delay_10n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --delay 10n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_delay_10n_e6 |
| split_delay_30n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --delay 30n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_delay_30n_e6 |
| split_delay_0.1u_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --delay 0.1u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_delay_0.1u_e6 |
| split_1p5x_delay_10n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_1p5x.spice --delay 10n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_1p5x_delay_10n_e6 |
| split_1p5x_delay_30n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_1p5x.spice --delay 30n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_1p5x_delay_30n_e6 |
| split_1p5x_delay_0.1u_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_1p5x.spice --delay 0.1u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_1p5x_delay_0.1u_e6 |
| split_2x_delay_10n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_2x.spice --delay 10n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_2x_delay_10n_e6 |
| split_2x_delay_30n_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_2x.spice --delay 30n --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_2x_delay_30n_e6 |
| split_2x_delay_0.1u_e6 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split_2x.spice --delay 0.1u --spice-options "method=gear reltol=1e-6" --out build/vbias_coupling/split_2x_delay_0.1u_e6 |
| delay_10n_e7 | --delay 10n --spice-options "method=gear reltol=1e-7" --out build/vbias_coupling/delay_10n_e7 |
| split_delay_10n_e7 | --bias studies/vbias_coupling/bias/LSBIAS_X1_split.spice --delay 10n --spice-options "method=gear reltol=1e-7" --out build/vbias_coupling/split_delay_10n_e7 |

## Not covered

Only ss_1p08V_3p60V_m40C was run, the sweep's worst point of commit fa14ff4, and the worst point can move when the bias changes. The aggressor always rose from 0 V to VDDQ in 100 ps as a single edge. A falling aggressor, repeated edges and a slower edge were not run, nor an edge of A on only some loads. The 1.5 and 2 times variants were not run at reltol 1e-7, where the split variant lost 1 fF at 10 ns, so their short-delay figures may be 1 fF high. The budget of the block's VBIAS route is to be checked on the block's extraction, which does not exist yet.
