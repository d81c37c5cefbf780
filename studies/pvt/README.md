# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half.

These results are from `make pvt JOBS=6` on commit 858610243267, with uncommitted changes to doc/spec.rst, started Sat Dec 26 21:31:46 UTC 2026. 75 of the 75 points were run, 6 at once, in 941 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias cells/LSBIAS_X1.spice`. The output of each point is in build/pvt/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.537892 V at ss_1p08V_3p60V_m40C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 0 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.302200 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3022 | LSUP_X1:X3 | vds | 1.2295 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.258764 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2588 | LSUP_X1:X3 | vds | 1.1787 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.197175 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1972 | LSUP_X1:X3 | vgd | 1.1665 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.394748 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3947 | LSUP_X1:X3 | vds | 1.3158 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.350236 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3502 | LSUP_X1:X3 | vgd | 1.2995 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.319428 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3194 | LSUP_X1:X3 | vgd | 1.2939 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.460583 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4606 | LSUP_X1:X3 | vgd | 1.4297 | pass |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9708 | 1.9708 | 1.444190 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4442 | LSUP_X1:X3 | vgs | 1.4309 | pass |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.441494 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4415 | LSUP_X1:X3 | vgd | 1.4207 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.499016 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4990 | LSUP_X1:X3 | vds | 1.4260 | pass |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.452556 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4526 | LSUP_X1:X3 | vgs | 1.3732 | pass |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.366136 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3661 | LSUP_X1:X3 | vgs | 1.3222 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7837 | 1.7838 | 1.440646 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4406 | LSUP_X1:X3 | vgd | 1.4275 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7556 | 1.444190 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4442 | LSUP_X1:X3 | vgd | 1.4241 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.441494 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4415 | LSUP_X1:X3 | vgd | 1.4180 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.257601 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2576 | LSUP_X1:X3 | vds | 1.1949 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.225713 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2257 | LSUP_X1:X3 | vgd | 1.1719 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.191295 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1913 | LSUP_X1:X3 | vgd | 1.1662 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.335864 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3359 | LSUP_X1:X3 | vgd | 1.3025 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.313596 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3136 | LSUP_X1:X3 | vgd | 1.2996 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.313979 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3140 | LSUP_X1:X3 | vgd | 1.2935 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.429708 | LSUP_X1:X3 | vgd | LSUP_X1:X6 | vgs | 1.4293 | LSUP_X1:X3 | vgd | 1.4297 | pass |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.437525 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4369 | LSUP_X1:X3 | vgs | 1.4375 | pass |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.436500 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4365 | LSUP_X1:X3 | vgd | 1.4202 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.454116 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4541 | LSUP_X1:X3 | vds | 1.3904 | pass |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.419223 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4192 | LSUP_X1:X3 | vgs | 1.3529 | pass |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.318045 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3180 | LSUP_X1:X3 | vgs | 1.3171 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7802 | 1.7802 | 1.429322 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4293 | LSUP_X1:X3 | vgd | 1.4277 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.436909 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4369 | LSUP_X1:X3 | vgd | 1.4242 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.436500 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4365 | LSUP_X1:X3 | vgd | 1.4176 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6829 | 1.6829 | 1.343394 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3434 | LSUP_X1:X3 | vds | 1.2751 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.311872 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3119 | LSUP_X1:X3 | vds | 1.2366 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.222726 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2227 | LSUP_X1:X3 | vgs | 1.1676 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.438686 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4387 | LSUP_X1:X3 | vds | 1.3580 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.410852 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4109 | LSUP_X1:X3 | vgs | 1.3355 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.325516 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3255 | LSUP_X1:X3 | vgd | 1.2933 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0047 | 2.0047 | 1.523758 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5238 | LSUP_X1:X3 | vgs | 1.4391 | pass |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.498812 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4988 | LSUP_X1:X3 | vgs | 1.4494 | pass |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.447228 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4472 | LSUP_X1:X3 | vgs | 1.4342 | pass |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.537892 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5379 | LSUP_X1:X3 | vds | 1.4695 | pass, worst point |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.514365 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5144 | LSUP_X1:X3 | vds | 1.4383 | pass |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.422304 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4223 | LSUP_X1:X3 | vgs | 1.3755 | pass |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7938 | 1.7939 | 1.455001 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4550 | LSUP_X1:X3 | vgd | 1.4263 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7935 | 1.7936 | 1.452321 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4523 | LSUP_X1:X3 | vgd | 1.4230 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.447228 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4472 | LSUP_X1:X3 | vgd | 1.4174 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.311959 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3120 | LSUP_X1:X3 | vds | 1.2245 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.273769 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2738 | LSUP_X1:X3 | vgs | 1.1808 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.194228 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.1942 | LSUP_X1:X3 | vgd | 1.1670 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.394124 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3941 | LSUP_X1:X3 | vgs | 1.3142 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.347789 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3478 | LSUP_X1:X3 | vgd | 1.3002 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.316702 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3167 | LSUP_X1:X3 | vgd | 1.2944 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.462961 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4630 | LSUP_X1:X3 | vgd | 1.4306 | pass |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.440549 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4405 | LSUP_X1:X3 | vgd | 1.4273 | pass |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.439005 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4390 | LSUP_X1:X3 | vgd | 1.4212 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.510574 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5106 | LSUP_X1:X3 | vds | 1.4224 | pass |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.467556 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4676 | LSUP_X1:X3 | vgs | 1.3874 | pass |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.366686 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3667 | LSUP_X1:X3 | vgs | 1.3448 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8087 | 1.434686 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4347 | LSUP_X1:X3 | vgd | 1.4282 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.440550 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4406 | LSUP_X1:X3 | vgd | 1.4247 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.439005 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4390 | LSUP_X1:X3 | vgd | 1.4184 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.301015 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3010 | LSUP_X1:X3 | vds | 1.2415 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.254386 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.2544 | LSUP_X1:X3 | vds | 1.1898 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.200305 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.2003 | LSUP_X1:X3 | vgs | 1.1730 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.398071 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3981 | LSUP_X1:X3 | vds | 1.3243 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.351930 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3519 | LSUP_X1:X3 | vgd | 1.2983 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.322437 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.3224 | LSUP_X1:X3 | vgs | 1.3106 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.470343 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4703 | LSUP_X1:X3 | vgd | 1.4282 | pass |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9626 | 1.9626 | 1.449475 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4481 | LSUP_X1:X3 | vgs | 1.4495 | pass |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.444661 | LSUP_X1:X3 | vgs | LSUP_X1:X6 | vgs | 1.4443 | LSUP_X1:X3 | vgs | 1.4447 | pass |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.495368 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4954 | LSUP_X1:X3 | vds | 1.4358 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.455896 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4559 | LSUP_X1:X3 | vds | 1.3898 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.371392 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3714 | LSUP_X1:X3 | vgs | 1.3308 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7656 | 1.7656 | 1.447714 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4477 | LSUP_X1:X3 | vgd | 1.4264 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7487 | 1.448115 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4481 | LSUP_X1:X3 | vgd | 1.4230 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.444321 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4443 | LSUP_X1:X3 | vgd | 1.4172 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt.
