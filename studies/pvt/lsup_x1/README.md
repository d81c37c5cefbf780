# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half.

These results are from `make pvt JOBS=4` on commit 80d2079e761b with a clean work tree, started Sat Dec 26 23:33:08 UTC 2026. 75 of the 75 points were run, 4 at once, in 1312 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias build/extracted/LSBIAS_X1.spice`. The output of each point is in build/pvt/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.537914 V at ss_1p08V_3p60V_m40C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.302270 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3023 | LSUP_X1:X3 | vds | 1.2295 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.255813 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2558 | LSUP_X1:X3 | vds | 1.1783 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.197663 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1977 | LSUP_X1:X3 | vgd | 1.1664 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.394801 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3948 | LSUP_X1:X3 | vds | 1.3158 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.347143 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3471 | LSUP_X1:X3 | vgd | 1.2994 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.319853 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3199 | LSUP_X1:X3 | vgd | 1.2938 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.460646 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4606 | LSUP_X1:X3 | vgd | 1.4296 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9709 | 1.9710 | 1.444845 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4448 | LSUP_X1:X3 | vgs | 1.4353 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.441869 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4206 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.499047 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4990 | LSUP_X1:X3 | vds | 1.4260 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.451028 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4510 | LSUP_X1:X3 | vgs | 1.3737 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.362513 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3625 | LSUP_X1:X3 | vgs | 1.3234 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7838 | 1.7837 | 1.442929 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4429 | LSUP_X1:X3 | vgd | 1.4275 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7556 | 1.444845 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4448 | LSUP_X1:X3 | vgd | 1.4240 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.441869 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4179 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.258158 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2582 | LSUP_X1:X3 | vds | 1.1946 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.222250 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2222 | LSUP_X1:X3 | vgd | 1.1718 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.191712 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1917 | LSUP_X1:X3 | vgd | 1.1661 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.340375 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3404 | LSUP_X1:X3 | vgd | 1.3025 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.315294 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3153 | LSUP_X1:X3 | vgs | 1.2996 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.314347 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3143 | LSUP_X1:X3 | vgd | 1.2934 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.430840 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4308 | LSUP_X1:X3 | vgd | 1.4297 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.439333 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4375 | LSUP_X1:X3 | vgs | 1.4393 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.436831 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4368 | LSUP_X1:X3 | vgd | 1.4201 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.454160 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4542 | LSUP_X1:X3 | vds | 1.3904 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.415866 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4159 | LSUP_X1:X3 | vgs | 1.3541 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.318758 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vds | 1.3146 | LSUP_X1:X3 | vgs | 1.3188 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7801 | 1.7801 | 1.430842 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4308 | LSUP_X1:X3 | vgd | 1.4276 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.437511 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4375 | LSUP_X1:X3 | vgd | 1.4241 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.436831 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4368 | LSUP_X1:X3 | vgd | 1.4175 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6830 | 1.6829 | 1.343415 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3434 | LSUP_X1:X3 | vds | 1.2752 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.311890 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3119 | LSUP_X1:X3 | vds | 1.2366 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.219411 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2194 | LSUP_X1:X3 | vgs | 1.1689 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.438721 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4387 | LSUP_X1:X3 | vds | 1.3580 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.410884 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4109 | LSUP_X1:X3 | vgs | 1.3362 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.326009 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3260 | LSUP_X1:X3 | vgd | 1.2933 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0048 | 2.0047 | 1.523888 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5239 | LSUP_X1:X3 | vgs | 1.4396 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.498866 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4989 | LSUP_X1:X3 | vgs | 1.4501 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.447661 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4477 | LSUP_X1:X3 | vgs | 1.4351 | pass |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.537914 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5379 | LSUP_X1:X3 | vds | 1.4695 | pass, worst point |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.514383 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5144 | LSUP_X1:X3 | vds | 1.4383 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.418105 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4181 | LSUP_X1:X3 | vgs | 1.3768 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7939 | 1.7939 | 1.457045 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4570 | LSUP_X1:X3 | vgd | 1.4262 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7935 | 1.7936 | 1.452938 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4529 | LSUP_X1:X3 | vgd | 1.4229 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.447661 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4477 | LSUP_X1:X3 | vgd | 1.4173 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.311994 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3120 | LSUP_X1:X3 | vds | 1.2245 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.270985 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2710 | LSUP_X1:X3 | vgs | 1.1814 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.194676 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1947 | LSUP_X1:X3 | vgd | 1.1669 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.394190 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3942 | LSUP_X1:X3 | vgs | 1.3149 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.344813 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3448 | LSUP_X1:X3 | vgd | 1.3001 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.317091 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3171 | LSUP_X1:X3 | vgd | 1.2943 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.463026 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4630 | LSUP_X1:X3 | vgd | 1.4305 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.441133 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4411 | LSUP_X1:X3 | vgd | 1.4272 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.439350 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4394 | LSUP_X1:X3 | vgd | 1.4211 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.512114 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5121 | LSUP_X1:X3 | vds | 1.4224 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.465211 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4652 | LSUP_X1:X3 | vgs | 1.3884 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.363209 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3632 | LSUP_X1:X3 | vgs | 1.3464 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8086 | 1.436612 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4366 | LSUP_X1:X3 | vgd | 1.4281 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.441133 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4411 | LSUP_X1:X3 | vgd | 1.4246 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.439350 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4394 | LSUP_X1:X3 | vgd | 1.4183 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.301038 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3010 | LSUP_X1:X3 | vds | 1.2415 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.254412 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2544 | LSUP_X1:X3 | vds | 1.1898 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.200817 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.2008 | LSUP_X1:X3 | vgs | 1.1748 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.398116 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3981 | LSUP_X1:X3 | vds | 1.3243 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.351972 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3520 | LSUP_X1:X3 | vgd | 1.2982 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.322903 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3229 | LSUP_X1:X3 | vgs | 1.3117 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.470415 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4704 | LSUP_X1:X3 | vgd | 1.4282 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9627 | 1.9627 | 1.454116 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4488 | LSUP_X1:X3 | vgs | 1.4541 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.445181 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4447 | LSUP_X1:X3 | vgs | 1.4452 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.495393 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4954 | LSUP_X1:X3 | vds | 1.4357 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.453984 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4540 | LSUP_X1:X3 | vds | 1.3899 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.367667 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3677 | LSUP_X1:X3 | vgs | 1.3322 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7657 | 1.7657 | 1.450225 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4502 | LSUP_X1:X3 | vgd | 1.4263 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7487 | 1.448777 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4488 | LSUP_X1:X3 | vgd | 1.4229 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.444729 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4447 | LSUP_X1:X3 | vgd | 1.4171 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt.
