# Test inputs

The netlists in this folder, in lsbias/ and in kit/ were written for the tests, each described by its title line, and so was the table of results in lsbias/. The text files in lsbias_pvt/ and pvt/ and the records in lsbias/ and kit/ are tool output, captured from real runs and then cut or edited as below, so that the readers are tested on what ngspice and the stress bench print. The two LSDN_X1 logs in pvt/ are the exception, because no run of that cell exists yet.

## Netlists

| File | Written as |
|---|---|
| stress_hand.spice | one sg13_lv_nmos with every terminal on a port, for the hand-calculated stress case |
| stress_extracted.spice | a two-stage buffer in the form of a flat extracted netlist, ports out of the usual order |
| stress_nested.spice | two inverters with stacked pull-downs, each its own subcircuit, under one cell |
| stress_garbled.spice | an inverter whose PMOS line has lost its model name and gained a stray value |
| stress_reference.spice | a conventional cross-coupled level-up shifter without VBIAS, small enough for bench runs in tests |
| stress_still.spice | a level-up shifter whose INT sits between two 100 M resistors from VDDQ, at rest from its operating point |
| stress_drift.spice | a level-up shifter whose INT starts at VDDQ/2 and is charged by 1 nA from 1 ns on, so that it is not at rest |
| lsbias/bias_garbled.spice | cells/LSBIAS_X1.spice with the model name of XMS18 moved out and a stray value after its parameters |
| lsbias/load_unnamed_int2.spice | cells/LSUP_X1.spice with INT2 renamed NET7, as a layout that lost the label would give |
| kit/levelup_twice.spi | a cell library that defines sg13g2_LevelUp twice, each an inverter made up for the test |
| kit/levelup_open.spi | a cell library whose sg13g2_LevelUp, an inverter made up for the test, runs into the next .subckt without .ends |

## Stress logs of LSDN_X1

These were written by hand in the format of the stress bench's output for LSUP_X1 (bench.txt and stress.txt below), with the six 1.2 V devices of cells/LSDN_X1.spice numbered as in an extracted netlist and the three figures that the stress program is to print for every cell. Their figures describe no run.

| File | Written as |
|---|---|
| pvt/bench_lsdn.txt | command.log of stress_lsdn_x1 at tt_1p20V_3p30V_25C, with lv_max_v, junction_max_v, off_current_ratio and x_off_rail_v and no rest figures |
| pvt/stress_lsdn.txt | stress.log of the same point, with no bias cell, the worst of each supply scenario, the device table and the figures |

## Results

| File | Written as |
|---|---|
| lsbias/vdd_off.txt | the vectors of the VDD-off hold of bench lsbias over 5 us from the operating point, one column each under its name, with values near those of the fast corner: 198.1 nA from VDDQ, and INT2 moving by 0.18 mV |

## Liberty

The Liberty files in char/ were written for the tests of the characteriser's reader and of the Verilog generator. Their figures describe no cell.

| File | Written as |
|---|---|
| char/small.lib | a one-cell Liberty library, a buffer with 3 by 3 delay tables, for the Liberty reader and the Verilog generator |
| char/unclosed.lib | small.lib cut before its last two closing braces |
| char/garbled_values.lib | small.lib with one cell_rise entry that is not a number |
| char/small_point_missing.lib | small.lib with 2 by 2 tables, too small for the entry that the Verilog generator takes |

## Cell descriptions

The cell descriptions in char/ were written for the tests of the characteriser's reader of char/cells.toml. They describe no cell of the library.

| File | Written as |
|---|---|
| char/cells_own_grid.toml | a shared 3 by 3 grid, a buffer BUF_FAKE on it and an inverter INV_FAKE on a 3 by 3 grid of its own |
| char/cells_grid_missing.toml | cells_own_grid.toml with the load line of the own grid removed |
| char/cells_grid_garbled.toml | cells_own_grid.toml with one load of the own grid written as the text "0.1 pF" |

## Captured output

| File | Source | Changes |
|---|---|---|
| lsbias_pvt/rise.txt | rise.log of `python3 studies/lsbias_pvt/trial.py --points tt:25:1.2:3.3` at commit 0032dea (ngspice output with trial.py's exit line) | the "Initial Transient Solution" node table and the "Reference value" progress output removed; every figure as printed |
| lsbias_pvt/fall.txt | fall.log of the same run | as rise.txt, and one blank line removed |
| pvt/bench.txt | command.log of `signoff sim studies/pvt/pvt.toml stress_lsup_x1 --corner tt_1p20V_3p30V_25C --out build/pvt/tt_1p20V_3p30V_25C/sim` at commit c806a68 | the absolute run folder in the first line shortened to its path from the repository's root |
| pvt/bench_no_figure.txt | bench.txt | the lv_max_v line removed |
| pvt/bench_not_a_number.txt | bench.txt | lv_max_v set to nan |
| pvt/bench_rest.txt | bench.txt | int1_rest_v and int2_rest_v lines added by hand with 1.852300, the INT1 value of the settle lines of stress.txt, because the bench of commit c806a68 did not print them yet |
| pvt/stress.txt | stress.log of the same run | the absolute path in the second line shortened as in bench.txt; the simulation time differs from run to run (41.2 s as captured, 29.9 s on a second run of the same commit) |
| pvt/stress_no_worst.txt | stress.txt | cut after the first 60 lines, so that the worst line and the figures are missing |
| lsbias/record_typ_1p20V_3p30V_25C.json | record of the typical corner written by `studies/lsbias_bench/compare.py`, from the run of bench lsbias on the extracted LSBIAS_X1 in `signoff run` at commit 967f680 (see "Hand comparisons of bench lsbias", section Results) | none |
| kit/record_kit_typ_1p20V_3p30V_25C.json | record of the typical corner written by `studies/kit/meas_kit.py` at commit c90212d, from the run of bench kit in `signoff sim signoff/ucross.toml kit --corner typ_1p20V_3p30V_25C` at commit 35e6cb4 (see studies/kit/README.md) | none |
| kit/record_lowvdd_slow_1p08V_3p00V_125C.json | record of the slow corner written by `studies/kit/meas_lowvdd.py` at commit c90212d, from the run of bench lowvdd in `signoff sim signoff/ucross.toml lowvdd` at commit 35e6cb4 | none |

The same commands run again at their commits gave output equal to these files except for the changes listed.
