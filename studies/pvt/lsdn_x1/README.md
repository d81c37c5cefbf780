# PVT sweep of LSDN_X1 stress

The stress bench stress_lsdn_x1 is run on the netlist that signoff extracts from the layout of LSDN_X1, with no bias cell in the deck, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/lsdn_x1/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. The points table also gives the bench's junction_max_v, off_current_ratio and x_off_rail_v, held to the rows lsdn_x1_junction (at most 1.6 V), lsdn_x1_off_current (at most 1) and lsdn_x1_x_off_rail (at most 0.1 V) of signoff/ucross.toml. A point whose bench.log has no such line, or one that is not a number, is not measured for that figure. The status column judges lv_max_v alone.

These results are from `make pvt CELL=LSDN_X1 JOBS=2` on commit fa4eb4ba35a7, with uncommitted changes to studies/pvt/lsup_x1/README.md and studies/pvt/lsup_x1/results.csv, started Sun Dec 27 05:48:30 UTC 2026. 75 of the 75 points were run, 2 at once, in 739 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSDN_X1 --circuit lsdn --schematic cells/LSDN_X1.spice`. The output of each point is in build/pvt/lsdn_x1/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.428019 V at ss_1p32V_3p60V_125C, LSDN_X1:X2 vgs | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| largest junction_max_v | 1.428019 V at ss_1p32V_3p60V_125C | all 75 points |
| points over 1.6 V in junction_max_v (lsdn_x1_junction) | 0 | all 75 points |
| largest off_current_ratio | 0.496203 at ff_1p32V_3p60V_125C | all 75 points |
| points over 1 in off_current_ratio (lsdn_x1_off_current) | 0 | all 75 points |
| largest x_off_rail_v | 0.000025 V at ff_1p08V_3p00V_125C | all 75 points |
| points over 0.1 V in x_off_rail_v (lsdn_x1_x_off_rail) | 0 | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | lv_max_v (V) | Worst device | Pair | junction_max_v (V) | off_current_ratio | x_off_rail_v (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.167048 | LSDN_X1:X2 | vgs | 1.167048 | 0.033183 | 0.000000 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.170765 | LSDN_X1:X2 | vgs | 1.170765 | 0.107735 | 0.000000 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.173903 | LSDN_X1:X2 | vgs | 1.173903 | 0.462061 | 0.000005 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.292625 | LSDN_X1:X2 | vgs | 1.292625 | 0.054849 | 0.000000 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.296656 | LSDN_X1:X2 | vgs | 1.296656 | 0.137233 | 0.000000 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.299751 | LSDN_X1:X2 | vgs | 1.299751 | 0.464225 | 0.000005 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.417770 | LSDN_X1:X2 | vgs | 1.417770 | 0.086299 | 0.000000 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.421925 | LSDN_X1:X2 | vgs | 1.421925 | 0.175287 | 0.000000 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.424819 | LSDN_X1:X2 | vgs | 1.424819 | 0.466290 | 0.000005 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.187180 | LSDN_X1:X2 | vgs | 1.187180 | 0.033183 | 0.000000 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.189999 | LSDN_X1:X2 | vgs | 1.189999 | 0.107735 | 0.000000 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.191763 | LSDN_X1:X2 | vgs | 1.191763 | 0.462068 | 0.000005 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.398667 | LSDN_X1:X2 | vgs | 1.398667 | 0.086299 | 0.000000 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.403336 | LSDN_X1:X2 | vgs | 1.403336 | 0.175287 | 0.000000 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.407447 | LSDN_X1:X2 | vgs | 1.407447 | 0.466278 | 0.000005 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.165089 | LSDN_X1:X2 | vgs | 1.165089 | 0.117584 | 0.000000 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.168271 | LSDN_X1:X2 | vgs | 1.168271 | 0.343448 | 0.000001 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.170255 | LSDN_X1:X2 | vgs | 1.170255 | 0.495699 | 0.000025 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.289363 | LSDN_X1:X2 | vgs | 1.289363 | 0.165486 | 0.000000 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.292637 | LSDN_X1:X2 | vgs | 1.292637 | 0.357048 | 0.000001 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.294311 | LSDN_X1:X2 | vgs | 1.294311 | 0.495940 | 0.000024 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.412985 | LSDN_X1:X2 | vgs | 1.412985 | 0.220891 | 0.000000 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.416147 | LSDN_X1:X2 | vgs | 1.416147 | 0.380175 | 0.000001 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.417417 | LSDN_X1:X2 | vgs | 1.417417 | 0.496203 | 0.000024 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.183172 | LSDN_X1:X2 | vgs | 1.183172 | 0.117584 | 0.000000 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.185240 | LSDN_X1:X2 | vgs | 1.185240 | 0.343448 | 0.000001 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.185534 | LSDN_X1:X2 | vgs | 1.185534 | 0.495745 | 0.000025 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.396035 | LSDN_X1:X2 | vgs | 1.396035 | 0.220891 | 0.000000 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.400047 | LSDN_X1:X2 | vgs | 1.400047 | 0.380175 | 0.000001 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.402882 | LSDN_X1:X2 | vgs | 1.402882 | 0.496127 | 0.000024 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.167048 | LSDN_X1:X2 | vgs | 1.167048 | 0.008636 | 0.000000 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.171032 | LSDN_X1:X2 | vgs | 1.171032 | 0.017950 | 0.000000 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.174855 | LSDN_X1:X2 | vgs | 1.174855 | 0.321511 | 0.000001 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.293207 | LSDN_X1:X2 | vgs | 1.293207 | 0.015234 | 0.000000 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.297674 | LSDN_X1:X2 | vgs | 1.297674 | 0.028714 | 0.000000 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.301756 | LSDN_X1:X2 | vgs | 1.301756 | 0.333824 | 0.000001 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 1.419003 | LSDN_X1:X2 | vgs | 1.419003 | 0.025985 | 0.000000 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 1.423824 | LSDN_X1:X2 | vgs | 1.423824 | 0.045782 | 0.000000 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.428019 | LSDN_X1:X2 | vgs | 1.428019 | 0.346601 | 0.000001 | pass, worst point |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.189683 | LSDN_X1:X4 | vds | 1.189683 | 0.008636 | 0.000000 | pass |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.191693 | LSDN_X1:X2 | vgs | 1.191693 | 0.017950 | 0.000000 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.194549 | LSDN_X1:X2 | vgs | 1.194549 | 0.321511 | 0.000001 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.398684 | LSDN_X1:X2 | vgs | 1.398684 | 0.025985 | 0.000000 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.403720 | LSDN_X1:X2 | vgs | 1.403720 | 0.045782 | 0.000000 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.408663 | LSDN_X1:X2 | vgs | 1.408663 | 0.346601 | 0.000001 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.169939 | LSDN_X1:X2 | vgs | 1.169939 | 0.051165 | 0.000000 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.173546 | LSDN_X1:X2 | vgs | 1.173546 | 0.146921 | 0.000000 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.176172 | LSDN_X1:X2 | vgs | 1.176172 | 0.476910 | 0.000003 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.295572 | LSDN_X1:X2 | vgs | 1.295572 | 0.084807 | 0.000000 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.299362 | LSDN_X1:X2 | vgs | 1.299362 | 0.159456 | 0.000000 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.301772 | LSDN_X1:X2 | vgs | 1.301772 | 0.477901 | 0.000003 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 1.420577 | LSDN_X1:X2 | vgs | 1.420577 | 0.130464 | 0.000000 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.424381 | LSDN_X1:X2 | vgs | 1.424381 | 0.203482 | 0.000000 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.426457 | LSDN_X1:X2 | vgs | 1.426457 | 0.478838 | 0.000003 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.189775 | LSDN_X1:X2 | vgs | 1.189775 | 0.051165 | 0.000000 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.192269 | LSDN_X1:X2 | vgs | 1.192269 | 0.146921 | 0.000000 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.193303 | LSDN_X1:X2 | vgs | 1.193303 | 0.476913 | 0.000003 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.401432 | LSDN_X1:X2 | vgs | 1.401432 | 0.130465 | 0.000000 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.406048 | LSDN_X1:X2 | vgs | 1.406048 | 0.203482 | 0.000000 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.409657 | LSDN_X1:X2 | vgs | 1.409657 | 0.478831 | 0.000003 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.163527 | LSDN_X1:X2 | vgs | 1.163527 | 0.031182 | 0.000000 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.167370 | LSDN_X1:X2 | vgs | 1.167370 | 0.181379 | 0.000000 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.170931 | LSDN_X1:X2 | vgs | 1.170931 | 0.479392 | 0.000012 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.288801 | LSDN_X1:X2 | vgs | 1.288801 | 0.046563 | 0.000000 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.293058 | LSDN_X1:X2 | vgs | 1.293058 | 0.202266 | 0.000000 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.296764 | LSDN_X1:X2 | vgs | 1.296764 | 0.481043 | 0.000011 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.413755 | LSDN_X1:X2 | vgs | 1.413755 | 0.068658 | 0.000000 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.418245 | LSDN_X1:X2 | vgs | 1.418245 | 0.226658 | 0.000000 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.421920 | LSDN_X1:X2 | vgs | 1.421920 | 0.482592 | 0.000011 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.184061 | LSDN_X1:X4 | vds | 1.184061 | 0.031182 | 0.000000 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.186874 | LSDN_X1:X2 | vgs | 1.186874 | 0.181379 | 0.000000 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.189302 | LSDN_X1:X2 | vgs | 1.189302 | 0.479392 | 0.000012 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.394960 | LSDN_X1:X2 | vgs | 1.394960 | 0.068658 | 0.000000 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.399699 | LSDN_X1:X2 | vgs | 1.399699 | 0.226657 | 0.000000 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.404244 | LSDN_X1:X2 | vgs | 1.404244 | 0.482592 | 0.000011 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt/lsdn_x1.
