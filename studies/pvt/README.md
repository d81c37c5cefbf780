# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half.

These results are from `make pvt JOBS=5` on commit ab63c8cfa21d with a clean work tree, started Sat Dec 26 21:00:43 UTC 2026. 75 of the 75 points were run, 5 at once, in 1124 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias cells/LSBIAS_X1.spice`. The output of each point is in build/pvt/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.537891 V at ss_1p08V_3p60V_m40C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.302200 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3022 | LSUP_X1:X3 | vds | 1.2295 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.290338 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2903 | LSUP_X1:X3 | vds | 1.2094 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.209816 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2098 | LSUP_X1:X3 | vgd | 1.1667 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.394748 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3947 | LSUP_X1:X3 | vds | 1.3158 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.383251 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3833 | LSUP_X1:X3 | vgd | 1.2996 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.319466 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3195 | LSUP_X1:X3 | vgd | 1.2941 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.460581 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4606 | LSUP_X1:X3 | vgd | 1.4297 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9708 | 1.9709 | 1.446256 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4463 | LSUP_X1:X3 | vgs | 1.4313 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.441534 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4415 | LSUP_X1:X3 | vgs | 1.4217 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.499015 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4990 | LSUP_X1:X3 | vds | 1.4260 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.478966 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4790 | LSUP_X1:X3 | vds | 1.3971 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.408765 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4088 | LSUP_X1:X3 | vds | 1.3174 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7850 | 1.7838 | 1.441055 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4411 | LSUP_X1:X3 | vgd | 1.4276 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7555 | 1.444263 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4443 | LSUP_X1:X3 | vgd | 1.4243 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.441534 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4415 | LSUP_X1:X3 | vgd | 1.4183 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.273541 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2735 | LSUP_X1:X3 | vds | 1.2147 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.268578 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2686 | LSUP_X1:X3 | vds | 1.1943 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.191330 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1913 | LSUP_X1:X3 | vgd | 1.1664 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.346247 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3462 | LSUP_X1:X3 | vds | 1.3030 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.338279 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3383 | LSUP_X1:X3 | vgd | 1.2997 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.314016 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3140 | LSUP_X1:X3 | vgd | 1.2937 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.429825 | LSUP_X1:X3 | vgd | LSUP_X1:X6 | vgs | 1.4295 | LSUP_X1:X3 | vgd | 1.4298 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.439180 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4370 | LSUP_X1:X3 | vgs | 1.4392 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.436537 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4365 | LSUP_X1:X3 | vgd | 1.4205 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.461960 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4620 | LSUP_X1:X3 | vds | 1.4015 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.459824 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4598 | LSUP_X1:X3 | vds | 1.3850 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.360573 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3606 | LSUP_X1:X3 | vgs | 1.2909 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7802 | 1.7806 | 1.429584 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4296 | LSUP_X1:X3 | vgd | 1.4278 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.436979 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4370 | LSUP_X1:X3 | vgd | 1.4244 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.436537 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4365 | LSUP_X1:X3 | vgd | 1.4180 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6829 | 1.6830 | 1.343393 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3434 | LSUP_X1:X3 | vds | 1.2751 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.311871 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3119 | LSUP_X1:X3 | vds | 1.2457 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.264224 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2642 | LSUP_X1:X3 | vds | 1.1792 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.438685 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4387 | LSUP_X1:X3 | vds | 1.3580 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.410852 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4109 | LSUP_X1:X3 | vds | 1.3317 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.367408 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3674 | LSUP_X1:X3 | vgd | 1.2935 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0047 | 2.0047 | 1.523741 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5237 | LSUP_X1:X3 | vds | 1.4365 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.498811 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4988 | LSUP_X1:X3 | vgs | 1.4421 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.456977 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4570 | LSUP_X1:X3 | vgs | 1.4342 | pass |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.537891 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5379 | LSUP_X1:X3 | vds | 1.4695 | pass, worst point |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.514363 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5144 | LSUP_X1:X3 | vds | 1.4383 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.463941 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4639 | LSUP_X1:X3 | vds | 1.3782 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7938 | 1.7939 | 1.455168 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4552 | LSUP_X1:X3 | vgd | 1.4263 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7935 | 1.7936 | 1.452368 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4524 | LSUP_X1:X3 | vgd | 1.4231 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.447269 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4473 | LSUP_X1:X3 | vgd | 1.4176 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.317989 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3180 | LSUP_X1:X3 | vds | 1.2363 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.306933 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3069 | LSUP_X1:X3 | vds | 1.2118 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.210764 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2108 | LSUP_X1:X3 | vgd | 1.1672 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.398910 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3989 | LSUP_X1:X3 | vds | 1.3241 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.387440 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3874 | LSUP_X1:X3 | vds | 1.3037 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.316742 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3167 | LSUP_X1:X3 | vgd | 1.2946 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.466728 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4667 | LSUP_X1:X3 | vgd | 1.4306 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.458896 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4589 | LSUP_X1:X3 | vgd | 1.4275 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.439046 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4390 | LSUP_X1:X3 | vgd | 1.4215 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.510573 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5106 | LSUP_X1:X3 | vds | 1.4224 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.500471 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5005 | LSUP_X1:X3 | vds | 1.4044 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.409697 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4097 | LSUP_X1:X3 | vgs | 1.3212 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8087 | 1.434885 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4349 | LSUP_X1:X3 | vgd | 1.4283 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.440626 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4406 | LSUP_X1:X3 | vgd | 1.4249 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.439046 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4390 | LSUP_X1:X3 | vgd | 1.4187 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.301010 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3010 | LSUP_X1:X3 | vds | 1.2415 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.269728 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2697 | LSUP_X1:X3 | vds | 1.2036 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.214790 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2148 | LSUP_X1:X3 | vgs | 1.1735 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.398070 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3981 | LSUP_X1:X3 | vds | 1.3243 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.365548 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3655 | LSUP_X1:X3 | vgd | 1.2984 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.322473 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3225 | LSUP_X1:X3 | vgs | 1.3116 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.470342 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4703 | LSUP_X1:X3 | vgd | 1.4283 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9626 | 1.9626 | 1.449384 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4482 | LSUP_X1:X3 | vgs | 1.4494 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.446193 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4444 | LSUP_X1:X3 | vgs | 1.4462 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.495382 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4954 | LSUP_X1:X3 | vds | 1.4358 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.459364 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4594 | LSUP_X1:X3 | vds | 1.3939 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.413553 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4136 | LSUP_X1:X3 | vds | 1.3381 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7656 | 1.7656 | 1.447923 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4479 | LSUP_X1:X3 | vgd | 1.4264 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7487 | 1.448164 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4482 | LSUP_X1:X3 | vgd | 1.4232 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.444359 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4444 | LSUP_X1:X3 | vgd | 1.4175 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt.
