# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half.

These results are from `make pvt JOBS=8` on commit fa14ff4c8638 with a clean work tree, started Sat Dec 26 19:40:45 UTC 2026. 75 of the 75 points were run, 8 at once, in 526 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias cells/LSBIAS_X1.spice`. The output of each point is in build/pvt/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.537790 V at ss_1p08V_3p60V_m40C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.302077 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3021 | LSUP_X1:X3 | vds | 1.2296 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.249024 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2490 | LSUP_X1:X3 | vgd | 1.1713 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.197866 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1979 | LSUP_X1:X3 | vgd | 1.1661 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.396993 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3970 | LSUP_X1:X3 | vds | 1.3157 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.340316 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3403 | LSUP_X1:X3 | vgd | 1.2990 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.320235 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3202 | LSUP_X1:X3 | vgs | 1.2978 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.460440 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4604 | LSUP_X1:X3 | vgd | 1.4289 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9709 | 1.9709 | 1.445431 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4454 | LSUP_X1:X3 | vgs | 1.4360 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.442354 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4424 | LSUP_X1:X3 | vgs | 1.4331 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.499532 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4995 | LSUP_X1:X3 | vds | 1.4261 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.450875 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4509 | LSUP_X1:X3 | vds | 1.3692 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.341216 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3412 | LSUP_X1:X3 | vds | 1.2504 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7838 | 1.7836 | 1.443190 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4432 | LSUP_X1:X3 | vgd | 1.4269 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7556 | 1.445431 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4454 | LSUP_X1:X3 | vgd | 1.4235 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.442354 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4424 | LSUP_X1:X3 | vgd | 1.4175 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.258047 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2580 | LSUP_X1:X3 | vds | 1.1944 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.204697 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2047 | LSUP_X1:X3 | vgd | 1.1714 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.192038 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1920 | LSUP_X1:X3 | vgd | 1.1657 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.335689 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3357 | LSUP_X1:X3 | vgd | 1.3019 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.315660 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3157 | LSUP_X1:X3 | vgs | 1.3058 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.314762 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3148 | LSUP_X1:X3 | vgd | 1.2928 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.432914 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4317 | LSUP_X1:X3 | vgs | 1.4329 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.450223 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4382 | LSUP_X1:X3 | vgs | 1.4502 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.437283 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4373 | LSUP_X1:X3 | vgd | 1.4194 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.454003 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4540 | LSUP_X1:X3 | vds | 1.3904 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.405501 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4055 | LSUP_X1:X3 | vds | 1.3311 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.293821 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2938 | LSUP_X1:X3 | vds | 1.2178 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7799 | 1.7801 | 1.431666 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4317 | LSUP_X1:X3 | vgd | 1.4269 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.438167 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4382 | LSUP_X1:X3 | vgd | 1.4234 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.437283 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4373 | LSUP_X1:X3 | vgd | 1.4170 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6829 | 1.6829 | 1.343295 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3433 | LSUP_X1:X3 | vds | 1.2751 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.312095 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3121 | LSUP_X1:X3 | vds | 1.2368 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.203897 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.2039 | LSUP_X1:X3 | vgd | 1.1657 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.439469 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4395 | LSUP_X1:X3 | vds | 1.3579 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.411847 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4118 | LSUP_X1:X3 | vgs | 1.3310 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.326258 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3263 | LSUP_X1:X3 | vgd | 1.2929 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0047 | 2.0046 | 1.523570 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5236 | LSUP_X1:X3 | vds | 1.4367 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.499104 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4991 | LSUP_X1:X3 | vgs | 1.4423 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.448102 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4481 | LSUP_X1:X3 | vgs | 1.4357 | pass |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.537790 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5378 | LSUP_X1:X3 | vds | 1.4694 | pass, worst point |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.514429 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5144 | LSUP_X1:X3 | vds | 1.4386 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.399876 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3999 | LSUP_X1:X3 | vgs | 1.3185 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7939 | 1.7938 | 1.456708 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4567 | LSUP_X1:X3 | vgd | 1.4258 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7936 | 1.7939 | 1.453314 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4533 | LSUP_X1:X3 | vgd | 1.4226 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.448102 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4481 | LSUP_X1:X3 | vgd | 1.4170 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.311832 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3118 | LSUP_X1:X3 | vds | 1.2244 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.253976 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2540 | LSUP_X1:X3 | vgd | 1.1720 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.195005 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1950 | LSUP_X1:X3 | vgd | 1.1665 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.393973 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3940 | LSUP_X1:X3 | vds | 1.3113 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.329743 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3297 | LSUP_X1:X3 | vgd | 1.2996 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.317581 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3176 | LSUP_X1:X3 | vgd | 1.2938 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.462837 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4628 | LSUP_X1:X3 | vgd | 1.4298 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.441885 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4265 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.439924 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4399 | LSUP_X1:X3 | vgd | 1.4204 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.510535 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5105 | LSUP_X1:X3 | vds | 1.4223 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.456520 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4565 | LSUP_X1:X3 | vgs | 1.3623 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.341825 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3418 | LSUP_X1:X3 | vds | 1.2402 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8087 | 1.437254 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4373 | LSUP_X1:X3 | vgd | 1.4275 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.441885 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4419 | LSUP_X1:X3 | vgd | 1.4239 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.439924 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4399 | LSUP_X1:X3 | vgd | 1.4178 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.301997 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3020 | LSUP_X1:X3 | vds | 1.2414 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.254165 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2542 | LSUP_X1:X3 | vds | 1.1895 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.200900 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.2009 | LSUP_X1:X3 | vgs | 1.1765 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.397912 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3979 | LSUP_X1:X3 | vds | 1.3248 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.351904 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3519 | LSUP_X1:X3 | vgd | 1.2979 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.323171 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3232 | LSUP_X1:X3 | vgs | 1.3181 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.470173 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4702 | LSUP_X1:X3 | vgd | 1.4276 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9626 | 1.9625 | 1.451928 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4492 | LSUP_X1:X3 | vgs | 1.4519 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.455537 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4451 | LSUP_X1:X3 | vgs | 1.4555 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.496367 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4964 | LSUP_X1:X3 | vds | 1.4357 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.454104 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4541 | LSUP_X1:X3 | vds | 1.3894 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.346338 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3463 | LSUP_X1:X3 | vds | 1.2721 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7656 | 1.7655 | 1.449939 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4499 | LSUP_X1:X3 | vgd | 1.4259 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7486 | 1.449167 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4492 | LSUP_X1:X3 | vgd | 1.4226 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.445118 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4451 | LSUP_X1:X3 | vgd | 1.4168 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt.
