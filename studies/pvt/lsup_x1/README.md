# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/lsup_x1/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half. The points table also gives the bench's junction_max_v, off_current_ratio and x_off_rail_v, held to the rows lsup_x1_junction (at most 1.6 V), lsup_x1_off_current (at most 1) and lsup_x1_x_off_rail (at most 0.1 V) of signoff/ucross.toml. A point whose bench.log has no such line, or one that is not a number, is not measured for that figure. The status column judges lv_max_v alone.

These results are from `make pvt CELL=LSUP_X1 JOBS=2` on commit f37b416a16ab, with uncommitted changes to tests/test_char.py, started Sun Dec 27 05:06:30 UTC 2026. 75 of the 75 points were run, 2 at once, in 2499 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias build/extracted/LSBIAS_X1.spice`. The output of each point is in build/pvt/lsup_x1/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.537914 V at ss_1p08V_3p60V_m40C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| largest junction_max_v | 2.037820 V at fs_1p32V_3p60V_m40C | all 75 points |
| points over 1.6 V in junction_max_v (lsup_x1_junction) | 72 | all 75 points |
| largest off_current_ratio | 0.523608 at ff_1p32V_3p60V_125C | all 75 points |
| points over 1 in off_current_ratio (lsup_x1_off_current) | 0 | all 75 points |
| largest x_off_rail_v | 0.000001 V at ff_1p32V_3p60V_125C | all 75 points |
| points over 0.1 V in x_off_rail_v (lsup_x1_x_off_rail) | 0 | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | junction_max_v (V) | off_current_ratio | x_off_rail_v (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.302271 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3023 | LSUP_X1:X3 | vds | 1.2295 | 1.681921 over | 0.046817 | 0.000000 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.255813 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2558 | LSUP_X1:X3 | vds | 1.1783 | 1.657478 over | 0.084969 | 0.000000 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.197663 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1977 | LSUP_X1:X3 | vgd | 1.1664 | 1.599562 | 0.423742 | 0.000000 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.394801 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3948 | LSUP_X1:X3 | vds | 1.3158 | 1.847967 over | 0.082148 | 0.000000 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.347143 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3471 | LSUP_X1:X3 | vgd | 1.2994 | 1.825483 over | 0.136140 | 0.000000 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.319853 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3199 | LSUP_X1:X3 | vgd | 1.2938 | 1.767925 over | 0.438018 | 0.000000 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.460646 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4606 | LSUP_X1:X3 | vgd | 1.4296 | 2.013413 over | 0.134510 | 0.000000 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9710 | 1.9710 | 1.444845 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4448 | LSUP_X1:X3 | vgs | 1.4353 | 1.993072 over | 0.205026 | 0.000000 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.441869 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4206 | 1.936740 over | 0.456367 | 0.000000 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.499047 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4990 | LSUP_X1:X3 | vds | 1.4260 | 1.886296 over | 0.046825 | 0.000000 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.450937 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4509 | LSUP_X1:X3 | vgs | 1.3737 | 1.861040 over | 0.084993 | 0.000000 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.362513 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3625 | LSUP_X1:X3 | vgs | 1.3234 | 1.808866 over | 0.423784 | 0.000000 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7850 | 1.7837 | 1.443160 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4432 | LSUP_X1:X3 | vgd | 1.4275 | 1.802123 over | 0.134498 | 0.000000 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7556 | 1.444845 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4448 | LSUP_X1:X3 | vgd | 1.4240 | 1.786566 over | 0.204997 | 0.000000 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.441869 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4179 | 1.719932 over | 0.456345 | 0.000000 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.258158 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2582 | LSUP_X1:X3 | vds | 1.1946 | 1.673693 over | 0.155849 | 0.000000 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.222250 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2222 | LSUP_X1:X3 | vgd | 1.1718 | 1.657831 over | 0.293335 | 0.000000 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.191712 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1917 | LSUP_X1:X3 | vgd | 1.1661 | 1.588971 | 0.489350 | 0.000000 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.340375 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3404 | LSUP_X1:X3 | vgd | 1.3025 | 1.841008 over | 0.234533 | 0.000000 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.315294 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3153 | LSUP_X1:X3 | vgs | 1.2996 | 1.825512 over | 0.340104 | 0.000000 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.314347 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3143 | LSUP_X1:X3 | vgd | 1.2934 | 1.758133 over | 0.497073 | 0.000000 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.430840 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4308 | LSUP_X1:X3 | vgd | 1.4297 | 2.007805 over | 0.317062 | 0.000000 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.439333 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4375 | LSUP_X1:X3 | vgs | 1.4393 | 1.992727 over | 0.407279 | 0.000000 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.436831 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4368 | LSUP_X1:X3 | vgd | 1.4201 | 1.927029 over | 0.523608 | 0.000001 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.454160 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4542 | LSUP_X1:X3 | vds | 1.3904 | 1.878002 over | 0.155928 | 0.000000 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.415866 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4159 | LSUP_X1:X3 | vgs | 1.3542 | 1.859910 over | 0.293527 | 0.000000 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.318758 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vds | 1.3146 | LSUP_X1:X3 | vgs | 1.3188 | 1.798030 over | 0.489391 | 0.000001 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7801 | 1.7801 | 1.430842 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4308 | LSUP_X1:X3 | vgd | 1.4276 | 1.797670 over | 0.316997 | 0.000000 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.437511 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4375 | LSUP_X1:X3 | vgd | 1.4241 | 1.785848 over | 0.407170 | 0.000000 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.436831 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4368 | LSUP_X1:X3 | vgd | 1.4175 | 1.711980 over | 0.523539 | 0.000000 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6830 | 1.6829 | 1.343415 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3434 | LSUP_X1:X3 | vds | 1.2752 | 1.700184 over | 0.012243 | 0.000000 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.311890 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3119 | LSUP_X1:X3 | vds | 1.2366 | 1.692053 over | 0.020649 | 0.000000 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.219411 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2194 | LSUP_X1:X3 | vgs | 1.1690 | 1.632691 over | 0.229322 | 0.000000 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.438721 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4387 | LSUP_X1:X3 | vds | 1.3580 | 1.862229 over | 0.022947 | 0.000000 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.410884 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4109 | LSUP_X1:X3 | vgs | 1.3362 | 1.859601 over | 0.038387 | 0.000000 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.326009 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3260 | LSUP_X1:X3 | vgd | 1.2933 | 1.800199 over | 0.250236 | 0.000000 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0048 | 2.0047 | 1.523888 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5239 | LSUP_X1:X3 | vgs | 1.4396 | 2.023409 over | 0.041098 | 0.000000 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.498866 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4989 | LSUP_X1:X3 | vgs | 1.4501 | 2.026891 over | 0.067600 | 0.000000 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.447661 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4477 | LSUP_X1:X3 | vgs | 1.4351 | 1.968111 over | 0.276825 | 0.000000 | pass |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.537914 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5379 | LSUP_X1:X3 | vds | 1.4695 | 1.901687 over | 0.012243 | 0.000000 | pass, worst point |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.514383 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5144 | LSUP_X1:X3 | vds | 1.4383 | 1.902340 over | 0.020651 | 0.000000 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.418105 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4181 | LSUP_X1:X3 | vgs | 1.3769 | 1.840703 over | 0.229343 | 0.000000 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7939 | 1.7939 | 1.457045 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4570 | LSUP_X1:X3 | vgd | 1.4262 | 1.812339 over | 0.041097 | 0.000000 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7935 | 1.7936 | 1.452938 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4529 | LSUP_X1:X3 | vgd | 1.4229 | 1.810731 over | 0.067596 | 0.000000 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.447661 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4477 | LSUP_X1:X3 | vgd | 1.4173 | 1.753121 over | 0.276812 | 0.000000 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.311994 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3120 | LSUP_X1:X3 | vds | 1.2245 | 1.703736 over | 0.079524 | 0.000000 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.270985 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2710 | LSUP_X1:X3 | vgs | 1.1815 | 1.686981 over | 0.149362 | 0.000000 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.194676 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1947 | LSUP_X1:X3 | vgd | 1.1669 | 1.617005 over | 0.405192 | 0.000000 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.394190 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3942 | LSUP_X1:X3 | vgs | 1.3149 | 1.871031 over | 0.132835 | 0.000000 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.344813 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3448 | LSUP_X1:X3 | vgd | 1.3001 | 1.854182 over | 0.215502 | 0.000000 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.317091 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3171 | LSUP_X1:X3 | vgd | 1.2943 | 1.786479 over | 0.438469 | 0.000000 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.463026 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4630 | LSUP_X1:X3 | vgd | 1.4305 | 2.037820 over | 0.201820 | 0.000000 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.441133 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4411 | LSUP_X1:X3 | vgd | 1.4272 | 2.021001 over | 0.293465 | 0.000000 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.439350 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4394 | LSUP_X1:X3 | vgd | 1.4211 | 1.955647 over | 0.479255 | 0.000000 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.512114 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5121 | LSUP_X1:X3 | vds | 1.4224 | 1.909703 over | 0.079551 | 0.000000 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.465211 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4652 | LSUP_X1:X3 | vgs | 1.3885 | 1.889866 over | 0.149446 | 0.000000 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.363209 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3632 | LSUP_X1:X3 | vgs | 1.3464 | 1.827455 over | 0.405316 | 0.000000 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8086 | 1.436612 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4366 | LSUP_X1:X3 | vgd | 1.4281 | 1.825524 over | 0.201787 | 0.000000 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.441133 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4411 | LSUP_X1:X3 | vgd | 1.4246 | 1.814976 over | 0.293396 | 0.000000 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.439350 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4394 | LSUP_X1:X3 | vgd | 1.4183 | 1.739320 over | 0.479188 | 0.000000 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.301038 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3010 | LSUP_X1:X3 | vds | 1.2415 | 1.668426 over | 0.032139 | 0.000000 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.254412 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2544 | LSUP_X1:X3 | vds | 1.1898 | 1.645592 over | 0.113043 | 0.000000 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.200817 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.2008 | LSUP_X1:X3 | vgs | 1.1748 | 1.594644 | 0.461044 | 0.000000 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.398116 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3981 | LSUP_X1:X3 | vds | 1.3243 | 1.831867 over | 0.055651 | 0.000000 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.351972 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3520 | LSUP_X1:X3 | vgd | 1.2982 | 1.813177 over | 0.135352 | 0.000000 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.322903 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3229 | LSUP_X1:X3 | vgs | 1.3117 | 1.761278 over | 0.465989 | 0.000000 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.470415 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4704 | LSUP_X1:X3 | vgd | 1.4282 | 1.994730 over | 0.092010 | 0.000000 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9627 | 1.9627 | 1.454116 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4488 | LSUP_X1:X3 | vgs | 1.4541 | 1.980672 over | 0.166619 | 0.000000 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.445181 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4447 | LSUP_X1:X3 | vgs | 1.4452 | 1.929390 over | 0.471819 | 0.000000 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.495394 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4954 | LSUP_X1:X3 | vds | 1.4357 | 1.870114 over | 0.032141 | 0.000000 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.453984 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4540 | LSUP_X1:X3 | vds | 1.3899 | 1.854591 over | 0.113058 | 0.000000 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.367667 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3677 | LSUP_X1:X3 | vgs | 1.3322 | 1.803452 over | 0.461054 | 0.000000 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7658 | 1.7657 | 1.450225 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4502 | LSUP_X1:X3 | vgd | 1.4263 | 1.784497 over | 0.092006 | 0.000000 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7492 | 1.448777 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4488 | LSUP_X1:X3 | vgd | 1.4229 | 1.766466 over | 0.166608 | 0.000000 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.444729 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4447 | LSUP_X1:X3 | vgd | 1.4171 | 1.713672 over | 0.471813 | 0.000000 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt/lsup_x1.
