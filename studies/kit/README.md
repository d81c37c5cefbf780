# LSUP_X1 against sg13g2_LevelUp

Bench kit (benches/kit.py) sets the extracted LSUP_X1 beside the level-up shifter of the kit, sg13g2_LevelUp, at the same load and input edge. LSUP_X1 takes VBIAS from one extracted LSBIAS_X1 on its own VDD and VDDQ. The subcircuit of sg13g2_LevelUp is copied at run time from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi into the run folder, and the copy is checked against the kit's device models before use. Bench lowvdd (benches/lowvdd.py) finds the lowest VDD at which each of the two cells still switches. Both are stretch benches of the sign-off and gate nothing.

Every transient starts from the DC operating point with A low and fails when ngspice falls back to its transient operating point. A is an ideal ramp between the rails of VDD, 50 ps from 20 to 80 percent (83.3 ps from rail to rail), and each cell sits on its own 0 V meters on VDD and VDDQ, with the bias cell on meters of its own.

| Figure | Definition |
|---|---|
| CELL_rise_LOAD_ps, CELL_fall_LOAD_ps | A at half VDD to X at half VDDQ, X rising and X falling, A rising at 1 ns and falling at 11 ns; X must end each 10 ns half within 1 percent of VDDQ of its rail |
| CELL_energy_LOAD_fj | energy from the cell's VDD and VDDQ over both edges, less the static power of each state over the time A spends in it, halved; the load is included, the input source and the bias cell are not |
| CELL_leakage_pw | mean static power from the cell's VDD and VDDQ at two DC operating points, A low and A high |
| lsup_leakage_bias_pw | lsup_leakage_pw plus one eighth of the static power of LSBIAS_X1, which feeds up to eight LSUP_X1 |
| rise_ratio_LOAD, fall_ratio_LOAD | LSUP_X1 over sg13g2_LevelUp, same edge |
| delay_ratio_LOAD | larger delay of LSUP_X1 over the larger delay of sg13g2_LevelUp, whichever edges they are |
| energy_ratio_LOAD | LSUP_X1 over sg13g2_LevelUp |
| leakage_ratio | lsup_leakage_bias_pw over kit_leakage_pw |

A cell counts as switching at a VDD when X, low at rest with A low, comes within 10 percent of VDDQ of each rail within 10 ns of A crossing half VDD, both ways, into 10 fF. Bench lowvdd bisects between 0.3 V and the corner's VDD in 8 steps, a resolution of 3.05 mV at the slow corner. LSBIAS_X1 runs on the VDD under test. The bench fails when a cell does not switch at the corner's VDD, and gives the lower bound, with a note in its log, when a cell still switches there. It prints lsup_v, kit_v and margin_v = kit_v - lsup_v.

## Results

The benches ran with `signoff sim` on signoff/ucross.toml at commit 35e6cb4, on LSUP_X1 and LSBIAS_X1 extracted by `make` at that commit.

| Figure | typ_1p20V_3p30V_25C | slow_1p08V_3p00V_125C | fast_1p32V_3p60V_m40C |
|---|---|---|---|
| LSUP_X1 delay, X rising, 10 fF (ps) | 163.740 | 248.995 | 119.474 |
| LSUP_X1 delay, X falling, 10 fF (ps) | 615.008 | 973.425 | 436.547 |
| LSUP_X1 delay, X rising, 20 fF (ps) | 208.055 | 317.936 | 149.976 |
| LSUP_X1 delay, X falling, 20 fF (ps) | 663.803 | 1048.556 | 471.644 |
| sg13g2_LevelUp delay, X rising, 10 fF (ps) | 547.811 | 1331.498 | 287.255 |
| sg13g2_LevelUp delay, X falling, 10 fF (ps) | 634.291 | 1254.570 | 415.881 |
| sg13g2_LevelUp delay, X rising, 20 fF (ps) | 580.460 | 1388.188 | 307.972 |
| sg13g2_LevelUp delay, X falling, 20 fF (ps) | 670.771 | 1311.281 | 442.019 |
| LSUP_X1 energy, 10 fF and 20 fF (fJ) | 271.40, 322.80 | 217.25, 260.13 | 340.66, 400.64 |
| sg13g2_LevelUp energy, 10 fF and 20 fF (fJ) | 398.07, 434.72 | 366.61, 395.87 | 469.29, 512.94 |
| LSUP_X1 leakage (pW) | 329.260 | 1603.973 | 688.648 |
| LSUP_X1 leakage with the bias share (pW) | 10141.889 | 6089.745 | 20379.814 |
| sg13g2_LevelUp leakage (pW) | 197.277 | 1535.653 | 227.771 |
| delay_ratio_20f (stretch, at most 1.0) | 0.989612 | 0.755342 | 1.067021 |
| energy_ratio_20f (stretch, at most 1.0) | 0.742555 | 0.657110 | 0.781068 |
| leakage_ratio (stretch, at most 1.0) | 51.409313 | 3.965574 | 89.475004 |

LSUP_X1 is faster on the rising edge at every corner, and its falling edge sets its larger delay. At the fast corner that edge is slower than either edge of sg13g2_LevelUp, so the delay row misses there. The leakage row misses at every corner. The static power of LSBIAS_X1 is 78.5 nW at the typical corner, and the eighth of it, 9.8 nW, is 30 times the leakage of LSUP_X1 and 50 times that of sg13g2_LevelUp there.

| Corner | lsup_v (V) | kit_v (V) | margin_v (V) |
|---|---|---|---|
| slow_1p08V_3p00V_125C | 0.635156 | 0.936797 | 0.301641 |
| typ_1p20V_3p30V_25C | 0.683203 | 0.936328 | 0.253125 |
| fast_1p32V_3p60V_m40C | 0.706406 | 0.893672 | 0.187266 |

`signoff run` and `signoff sim` without `--corner` run bench lowvdd at the slow corner alone, the only corner of its row (seen in `signoff run signoff/ucross.toml --only spec -j 2` at commit c90212d, which ran bench kit at all three corners and bench lowvdd at the slow one). The typical and fast rows above come from `signoff sim --corner`, where the bench takes the corner's process, temperature and VDDQ and names them in its log. LSUP_X1 switched down to a lower VDD at the slow corner than at the typical and fast corners.

## Second decks

Each figure kind of the two benches is compared once with ngspice decks written apart from the benches.

For bench kit, meas_kit.py runs delay.cir at each corner. It holds both cells in one deck, fed by one ideal A with the bench's edge times, and measures with `.meas` (trig and targ for the delays, integ of each cell's meter currents for the charge). The deck uses ngspice's default trapezoidal rule with a maximum step of 1 ps, where the bench uses gear with 5 ps and reads crossings from the waveforms. The energy of the deck is the charge of each supply times its voltage, less the bench's leakage over the 21 ns, halved. A figure agrees when the bench over the deck lies from 0.98 to 1.02. With the two edges swapped, the nearest ratio is that of sg13g2_LevelUp at the slow corner, 1331.5 ps against 1254.9 ps, 1.061, which falls outside the band.

| Corner | Figure | Bench | Second deck | Bench over second deck |
|---|---|---|---|---|
| typ_1p20V_3p30V_25C | LSUP_X1 delay, X rising | 163.74 ps | 163.60 ps | 1.0008 |
| typ_1p20V_3p30V_25C | LSUP_X1 delay, X falling | 615.01 ps | 614.68 ps | 1.0005 |
| typ_1p20V_3p30V_25C | LSUP_X1 energy | 271.40 fJ | 271.35 fJ | 1.0002 |
| typ_1p20V_3p30V_25C | sg13g2_LevelUp delay, X rising | 547.81 ps | 548.22 ps | 0.9993 |
| typ_1p20V_3p30V_25C | sg13g2_LevelUp delay, X falling | 634.29 ps | 634.41 ps | 0.9998 |
| typ_1p20V_3p30V_25C | sg13g2_LevelUp energy | 398.07 fJ | 398.05 fJ | 1.0000 |
| slow_1p08V_3p00V_125C | LSUP_X1 delay, X rising | 249.00 ps | 248.94 ps | 1.0002 |
| slow_1p08V_3p00V_125C | LSUP_X1 delay, X falling | 973.42 ps | 973.35 ps | 1.0001 |
| slow_1p08V_3p00V_125C | LSUP_X1 energy | 217.25 fJ | 217.23 fJ | 1.0001 |
| slow_1p08V_3p00V_125C | sg13g2_LevelUp delay, X rising | 1331.50 ps | 1331.95 ps | 0.9997 |
| slow_1p08V_3p00V_125C | sg13g2_LevelUp delay, X falling | 1254.57 ps | 1254.87 ps | 0.9998 |
| slow_1p08V_3p00V_125C | sg13g2_LevelUp energy | 366.61 fJ | 366.72 fJ | 0.9997 |
| fast_1p32V_3p60V_m40C | LSUP_X1 delay, X rising | 119.47 ps | 119.18 ps | 1.0025 |
| fast_1p32V_3p60V_m40C | LSUP_X1 delay, X falling | 436.55 ps | 436.46 ps | 1.0002 |
| fast_1p32V_3p60V_m40C | LSUP_X1 energy | 340.66 fJ | 340.33 fJ | 1.0010 |
| fast_1p32V_3p60V_m40C | sg13g2_LevelUp delay, X rising | 287.25 ps | 287.62 ps | 0.9987 |
| fast_1p32V_3p60V_m40C | sg13g2_LevelUp delay, X falling | 415.88 ps | 415.40 ps | 1.0012 |
| fast_1p32V_3p60V_m40C | sg13g2_LevelUp energy | 469.29 fJ | 469.13 fJ | 1.0003 |

For bench lowvdd, meas_lowvdd.py runs switch_lsup.cir and switch_kit.cir for each cell at the VDD that the bench found and at the last VDD that failed in its bisection, one step below. Each deck starts from the operating point with A low, uses the trapezoidal rule with a maximum step of 5 ps, and finds X with `.meas` at the start of the rising edge and 10 ns after A crosses half VDD on each edge. The cell switches there when X is under 10 percent of VDDQ at rest and after A falls, and over 90 percent after A rises. The comparison holds when each cell switches at its VDD and fails one step below.

| Corner | Cell | Point | VDD (V) | X at rest (V) | X after A rises (V) | X after A falls (V) | Switches |
|---|---|---|---|---|---|---|---|
| slow_1p08V_3p00V_125C | LSUP_X1 | lowest VDD | 0.635156 | 0.000 | 3.000 | 0.001 | yes |
| slow_1p08V_3p00V_125C | LSUP_X1 | one step below | 0.632109 | 0.000 | 2.967 | 3.000 | no |
| slow_1p08V_3p00V_125C | sg13g2_LevelUp | lowest VDD | 0.936797 | 0.000 | 3.000 | 0.007 | yes |
| slow_1p08V_3p00V_125C | sg13g2_LevelUp | one step below | 0.933750 | 0.000 | 3.000 | 2.867 | no |
| typ_1p20V_3p30V_25C | LSUP_X1 | lowest VDD | 0.683203 | 0.000 | 3.300 | 0.000 | yes |
| typ_1p20V_3p30V_25C | LSUP_X1 | one step below | 0.679688 | 0.000 | 3.300 | 3.166 | no |
| typ_1p20V_3p30V_25C | sg13g2_LevelUp | lowest VDD | 0.936328 | 0.000 | 3.300 | 0.000 | yes |
| typ_1p20V_3p30V_25C | sg13g2_LevelUp | one step below | 0.932812 | 0.000 | 3.300 | 2.621 | no |
| fast_1p32V_3p60V_m40C | LSUP_X1 | lowest VDD | 0.706406 | 0.000 | 3.600 | 0.000 | yes |
| fast_1p32V_3p60V_m40C | LSUP_X1 | one step below | 0.702422 | 0.000 | 3.600 | 3.525 | no |
| fast_1p32V_3p60V_m40C | sg13g2_LevelUp | lowest VDD | 0.893672 | 0.000 | 3.600 | 0.000 | yes |
| fast_1p32V_3p60V_m40C | sg13g2_LevelUp | one step below | 0.889687 | 0.000 | 3.600 | 2.985 | no |

One step below, every cell failed on the falling edge of X. Both scripts ran at commit c90212d. tests/test_kit_study.py checks the arithmetic of both comparisons on the typical record of meas_kit.py and the slow record of meas_lowvdd.py (tests/cases/kit), and a figure off by a factor of 2 or a pair of edges swapped must fail there.

## Running

After `make`, from the repository's root:

```
taskset -c 0 signoff sim signoff/ucross.toml kit --corner typ_1p20V_3p30V_25C --out build/final_kit_typ_1p20V_3p30V_25C
taskset -c 0 signoff sim signoff/ucross.toml kit --corner slow_1p08V_3p00V_125C --out build/final_kit_slow_1p08V_3p00V_125C
taskset -c 0 signoff sim signoff/ucross.toml kit --corner fast_1p32V_3p60V_m40C --out build/final_kit_fast_1p32V_3p60V_m40C
taskset -c 0 signoff sim signoff/ucross.toml lowvdd --out build/final_lowvdd
taskset -c 0 signoff sim signoff/ucross.toml lowvdd --corner typ_1p20V_3p30V_25C --out build/final_lowvdd_typ_1p20V_3p30V_25C
taskset -c 0 signoff sim signoff/ucross.toml lowvdd --corner fast_1p32V_3p60V_m40C --out build/final_lowvdd_fast_1p32V_3p60V_m40C
build/venv/bin/python studies/kit/meas_kit.py \
    --run build/final_kit_typ_1p20V_3p30V_25C/spec/kit/typ_1p20V_3p30V_25C \
    --run build/final_kit_slow_1p08V_3p00V_125C/spec/kit/slow_1p08V_3p00V_125C \
    --run build/final_kit_fast_1p32V_3p60V_m40C/spec/kit/fast_1p32V_3p60V_m40C
build/venv/bin/python studies/kit/meas_lowvdd.py \
    --run build/final_lowvdd/spec/lowvdd/slow_1p08V_3p00V_125C \
    --run build/final_lowvdd_typ_1p20V_3p30V_25C/spec/lowvdd/typ_1p20V_3p30V_25C \
    --run build/final_lowvdd_fast_1p32V_3p60V_m40C/spec/lowvdd/fast_1p32V_3p60V_m40C
```

Each script reads the bench's log, the corner's model header and the LSUP_X1 netlist from the run folder, and the bias netlist that the log names. It copies sg13g2_LevelUp from the kit, writes its decks, logs and one record a corner (kit_CORNER.json, lowvdd_CORNER.json) under build/kit_study, prints its table, and exits with 1 when an input is missing or garbled, ngspice fails or a comparison does not hold. `--record FILE`, once for each record, prints the table again without ngspice.

On one core (`taskset -c 0`, wall time of `signoff sim`), bench kit took 7.3, 7.4 and 6.9 s at the typical, slow and fast corners and bench lowvdd 13.0 s at the slow corner, 13.8 s at the typical and 12.7 s at the fast corner. meas_kit.py took 31 s for the three corners and meas_lowvdd.py 16 s.
