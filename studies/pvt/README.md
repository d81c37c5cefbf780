# PVT sweep of LSUP_X1 stress

The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of LSUP_X1, with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ. Every point is its own `signoff sim` run of studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below 1.65 V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of LSUP_X1, read from the device table of stress.log. The N3 half is every 1.2 V device with a terminal on INT1 or M1 (N1 and N3) and the N4 half every one with a terminal on INT2 or M2 (N2 and N4). The input inverter is in neither half.

These results are from `make pvt JOBS=5` on commit c311968fd52a with a clean work tree, started Sat Dec 26 20:29:19 UTC 2026. 75 of the 75 points were run, 5 at once, in 1271 s, with the bench's default simulator options. The bench command is `build/venv/bin/python benches/stress.py --cell LSUP_X1 --schematic cells/LSUP_X1.spice --bias cells/LSBIAS_X1.spice`. The output of each point is in build/pvt/POINT.

## Summary

| Figure | Value | Measured at |
|---|---|---|
| points run | 75 of 75 | |
| largest lv_max_v | 1.719999 V at ss_1p32V_3p60V_125C, LSUP_X1:X6 vds | all 75 points |
| points over 1.65 V | 21 | |
| points not measured | 0 | |
| INT1 at rest, max minus min | 0.4714 V over 75 points | all 75 points |
| INT2 at rest, max minus min | 0.4714 V over 75 points | all 75 points |

## Points

| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V) | Worst device | Pair | N3 half | Pair | N3 (V) | N4 half | Pair | N4 (V) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p08V_3p00V_m40C | tt | -40 | 1.08 | 3.00 | 1.6654 | 1.6654 | 1.485049 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4850 | LSUP_X1:X3 | vds | 1.4127 | pass |
| tt_1p08V_3p00V_25C | tt | 25 | 1.08 | 3.00 | 1.6356 | 1.6356 | 1.486423 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4864 | LSUP_X1:X3 | vds | 1.4040 | pass |
| tt_1p08V_3p00V_125C | tt | 125 | 1.08 | 3.00 | 1.5583 | 1.5583 | 1.438255 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4383 | LSUP_X1:X3 | vds | 1.3467 | pass |
| tt_1p20V_3p30V_m40C | tt | -40 | 1.20 | 3.30 | 1.8306 | 1.8306 | 1.604688 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6047 | LSUP_X1:X3 | vds | 1.5287 | pass |
| tt_1p20V_3p30V_25C | tt | 25 | 1.20 | 3.30 | 1.8033 | 1.8033 | 1.603140 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6031 | LSUP_X1:X3 | vds | 1.5197 | pass |
| tt_1p20V_3p30V_125C | tt | 125 | 1.20 | 3.30 | 1.7264 | 1.7264 | 1.553971 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5540 | LSUP_X1:X3 | vds | 1.4637 | pass |
| tt_1p32V_3p60V_m40C | tt | -40 | 1.32 | 3.60 | 1.9954 | 1.9954 | 1.688253 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6883 | LSUP_X1:X3 | vds | 1.6398 | over |
| tt_1p32V_3p60V_25C | tt | 25 | 1.32 | 3.60 | 1.9709 | 1.9709 | 1.699276 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6993 | LSUP_X1:X3 | vds | 1.6324 | over |
| tt_1p32V_3p60V_125C | tt | 125 | 1.32 | 3.60 | 1.8948 | 1.8948 | 1.647500 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6475 | LSUP_X1:X3 | vds | 1.5765 | pass |
| tt_1p08V_3p60V_m40C | tt | -40 | 1.08 | 3.60 | 1.8695 | 1.8695 | 1.665340 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6653 | LSUP_X1:X3 | vds | 1.5978 | over |
| tt_1p08V_3p60V_25C | tt | 25 | 1.08 | 3.60 | 1.8457 | 1.8457 | 1.678139 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6781 | LSUP_X1:X3 | vds | 1.5946 | over |
| tt_1p08V_3p60V_125C | tt | 125 | 1.08 | 3.60 | 1.7734 | 1.7734 | 1.636210 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6362 | LSUP_X1:X3 | vds | 1.5434 | pass |
| tt_1p32V_3p00V_m40C | tt | -40 | 1.32 | 3.00 | 1.7838 | 1.7836 | 1.502577 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5026 | LSUP_X1:X3 | vds | 1.4547 | pass |
| tt_1p32V_3p00V_25C | tt | 25 | 1.32 | 3.00 | 1.7556 | 1.7556 | 1.506209 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5062 | LSUP_X1:X3 | vds | 1.4402 | pass |
| tt_1p32V_3p00V_125C | tt | 125 | 1.32 | 3.00 | 1.6747 | 1.6747 | 1.447968 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4480 | LSUP_X1:X3 | vgd | 1.4193 | pass |
| ff_1p08V_3p00V_m40C | ff | -40 | 1.08 | 3.00 | 1.6577 | 1.6577 | 1.478079 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4781 | LSUP_X1:X3 | vds | 1.4210 | pass |
| ff_1p08V_3p00V_25C | ff | 25 | 1.08 | 3.00 | 1.6250 | 1.6250 | 1.480586 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4806 | LSUP_X1:X3 | vds | 1.4052 | pass |
| ff_1p08V_3p00V_125C | ff | 125 | 1.08 | 3.00 | 1.5494 | 1.5493 | 1.390950 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.3909 | LSUP_X1:X3 | vds | 1.3146 | pass |
| ff_1p20V_3p30V_m40C | ff | -40 | 1.20 | 3.30 | 1.8242 | 1.8242 | 1.571045 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5710 | LSUP_X1:X3 | vds | 1.5193 | pass |
| ff_1p20V_3p30V_25C | ff | 25 | 1.20 | 3.30 | 1.7930 | 1.7930 | 1.577339 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5773 | LSUP_X1:X3 | vds | 1.5203 | pass |
| ff_1p20V_3p30V_125C | ff | 125 | 1.20 | 3.30 | 1.7177 | 1.7177 | 1.489804 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4898 | LSUP_X1:X3 | vds | 1.4314 | pass |
| ff_1p32V_3p60V_m40C | ff | -40 | 1.32 | 3.60 | 1.9904 | 1.9904 | 1.672518 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6725 | LSUP_X1:X3 | vds | 1.6284 | over |
| ff_1p32V_3p60V_25C | ff | 25 | 1.32 | 3.60 | 1.9611 | 1.9611 | 1.679460 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6795 | LSUP_X1:X3 | vds | 1.6329 | over |
| ff_1p32V_3p60V_125C | ff | 125 | 1.32 | 3.60 | 1.8864 | 1.8864 | 1.595518 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5955 | LSUP_X1:X3 | vds | 1.5462 | pass |
| ff_1p08V_3p60V_m40C | ff | -40 | 1.08 | 3.60 | 1.8618 | 1.8618 | 1.662014 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6620 | LSUP_X1:X3 | vds | 1.6049 | over |
| ff_1p08V_3p60V_25C | ff | 25 | 1.08 | 3.60 | 1.8345 | 1.8345 | 1.671293 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6713 | LSUP_X1:X3 | vds | 1.5950 | over |
| ff_1p08V_3p60V_125C | ff | 125 | 1.08 | 3.60 | 1.7640 | 1.7639 | 1.587648 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5876 | LSUP_X1:X3 | vds | 1.5105 | pass |
| ff_1p32V_3p00V_m40C | ff | -40 | 1.32 | 3.00 | 1.7799 | 1.7801 | 1.488662 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4887 | LSUP_X1:X3 | vds | 1.4478 | pass |
| ff_1p32V_3p00V_25C | ff | 25 | 1.32 | 3.00 | 1.7465 | 1.7465 | 1.488127 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4881 | LSUP_X1:X3 | vds | 1.4406 | pass |
| ff_1p32V_3p00V_125C | ff | 125 | 1.32 | 3.00 | 1.6670 | 1.6670 | 1.437283 | LSUP_X1:X6 | vgs | LSUP_X1:X6 | vgs | 1.4373 | LSUP_X1:X3 | vgd | 1.4189 | pass |
| ss_1p08V_3p00V_m40C | ss | -40 | 1.08 | 3.00 | 1.6829 | 1.6829 | 1.476304 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4763 | LSUP_X1:X3 | vds | 1.4071 | pass |
| ss_1p08V_3p00V_25C | ss | 25 | 1.08 | 3.00 | 1.6762 | 1.6762 | 1.503089 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5031 | LSUP_X1:X3 | vds | 1.4274 | pass |
| ss_1p08V_3p00V_125C | ss | 125 | 1.08 | 3.00 | 1.5922 | 1.5922 | 1.478924 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4789 | LSUP_X1:X3 | vds | 1.3929 | pass |
| ss_1p20V_3p30V_m40C | ss | -40 | 1.20 | 3.30 | 1.8442 | 1.8442 | 1.600497 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6005 | LSUP_X1:X3 | vds | 1.5216 | pass |
| ss_1p20V_3p30V_25C | ss | 25 | 1.20 | 3.30 | 1.8430 | 1.8430 | 1.628480 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6285 | LSUP_X1:X3 | vds | 1.5402 | pass |
| ss_1p20V_3p30V_125C | ss | 125 | 1.20 | 3.30 | 1.7599 | 1.7599 | 1.604134 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6041 | LSUP_X1:X3 | vds | 1.5060 | pass |
| ss_1p32V_3p60V_m40C | ss | -40 | 1.32 | 3.60 | 2.0047 | 2.0046 | 1.711229 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7112 | LSUP_X1:X3 | vds | 1.6329 | over |
| ss_1p32V_3p60V_25C | ss | 25 | 1.32 | 3.60 | 2.0096 | 2.0096 | 1.716798 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7168 | LSUP_X1:X3 | vds | 1.6432 | over |
| ss_1p32V_3p60V_125C | ss | 125 | 1.32 | 3.60 | 1.9280 | 1.9280 | 1.719999 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7200 | LSUP_X1:X3 | vds | 1.6193 | over, worst point |
| ss_1p08V_3p60V_m40C | ss | -40 | 1.08 | 3.60 | 1.8842 | 1.8842 | 1.656659 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6567 | LSUP_X1:X3 | vds | 1.5913 | over |
| ss_1p08V_3p60V_25C | ss | 25 | 1.08 | 3.60 | 1.8863 | 1.8863 | 1.690925 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6909 | LSUP_X1:X3 | vds | 1.6142 | over |
| ss_1p08V_3p60V_125C | ss | 125 | 1.08 | 3.60 | 1.8075 | 1.8075 | 1.673085 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6731 | LSUP_X1:X3 | vds | 1.5853 | over |
| ss_1p32V_3p00V_m40C | ss | -40 | 1.32 | 3.00 | 1.7939 | 1.7938 | 1.528053 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5281 | LSUP_X1:X3 | vds | 1.4463 | pass |
| ss_1p32V_3p00V_25C | ss | 25 | 1.32 | 3.00 | 1.7936 | 1.7939 | 1.527305 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5273 | LSUP_X1:X3 | vds | 1.4475 | pass |
| ss_1p32V_3p00V_125C | ss | 125 | 1.32 | 3.00 | 1.7074 | 1.7074 | 1.519338 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5193 | LSUP_X1:X3 | vds | 1.4196 | pass |
| fs_1p08V_3p00V_m40C | fs | -40 | 1.08 | 3.00 | 1.6881 | 1.6881 | 1.519203 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5192 | LSUP_X1:X3 | vds | 1.4323 | pass |
| fs_1p08V_3p00V_25C | fs | 25 | 1.08 | 3.00 | 1.6553 | 1.6553 | 1.512056 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5121 | LSUP_X1:X3 | vds | 1.4173 | pass |
| fs_1p08V_3p00V_125C | fs | 125 | 1.08 | 3.00 | 1.5770 | 1.5770 | 1.439929 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4399 | LSUP_X1:X3 | vds | 1.3379 | pass |
| fs_1p20V_3p30V_m40C | fs | -40 | 1.20 | 3.30 | 1.8546 | 1.8546 | 1.613147 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6131 | LSUP_X1:X3 | vds | 1.5464 | pass |
| fs_1p20V_3p30V_25C | fs | 25 | 1.20 | 3.30 | 1.8237 | 1.8237 | 1.617584 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6176 | LSUP_X1:X3 | vds | 1.5325 | pass |
| fs_1p20V_3p30V_125C | fs | 125 | 1.20 | 3.30 | 1.7458 | 1.7458 | 1.545896 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5459 | LSUP_X1:X3 | vds | 1.4547 | pass |
| fs_1p32V_3p60V_m40C | fs | -40 | 1.32 | 3.60 | 2.0207 | 2.0207 | 1.708123 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7081 | LSUP_X1:X3 | vds | 1.6592 | over |
| fs_1p32V_3p60V_25C | fs | 25 | 1.32 | 3.60 | 1.9921 | 1.9921 | 1.716907 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7169 | LSUP_X1:X3 | vds | 1.6461 | over |
| fs_1p32V_3p60V_125C | fs | 125 | 1.32 | 3.60 | 1.9148 | 1.9148 | 1.646027 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6460 | LSUP_X1:X3 | vds | 1.5694 | pass |
| fs_1p08V_3p60V_m40C | fs | -40 | 1.08 | 3.60 | 1.8938 | 1.8938 | 1.700621 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7006 | LSUP_X1:X3 | vds | 1.6179 | over |
| fs_1p08V_3p60V_25C | fs | 25 | 1.08 | 3.60 | 1.8667 | 1.8667 | 1.704042 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.7040 | LSUP_X1:X3 | vds | 1.6089 | over |
| fs_1p08V_3p60V_125C | fs | 125 | 1.08 | 3.60 | 1.7933 | 1.7933 | 1.637944 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6379 | LSUP_X1:X3 | vds | 1.5352 | pass |
| fs_1p32V_3p00V_m40C | fs | -40 | 1.32 | 3.00 | 1.8087 | 1.8087 | 1.521696 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5217 | LSUP_X1:X3 | vds | 1.4717 | pass |
| fs_1p32V_3p00V_25C | fs | 25 | 1.32 | 3.00 | 1.7754 | 1.7754 | 1.523327 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5233 | LSUP_X1:X3 | vds | 1.4545 | pass |
| fs_1p32V_3p00V_125C | fs | 125 | 1.32 | 3.00 | 1.6935 | 1.6935 | 1.446551 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4466 | LSUP_X1:X3 | vgd | 1.4195 | pass |
| sf_1p08V_3p00V_m40C | sf | -40 | 1.08 | 3.00 | 1.6510 | 1.6510 | 1.453833 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4538 | LSUP_X1:X3 | vds | 1.3933 | pass |
| sf_1p08V_3p00V_25C | sf | 25 | 1.08 | 3.00 | 1.6295 | 1.6295 | 1.463329 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4633 | LSUP_X1:X3 | vds | 1.3985 | pass |
| sf_1p08V_3p00V_125C | sf | 125 | 1.08 | 3.00 | 1.5509 | 1.5509 | 1.438058 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4381 | LSUP_X1:X3 | vds | 1.3628 | pass |
| sf_1p20V_3p30V_m40C | sf | -40 | 1.20 | 3.30 | 1.8136 | 1.8136 | 1.575252 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5753 | LSUP_X1:X3 | vds | 1.5078 | pass |
| sf_1p20V_3p30V_25C | sf | 25 | 1.20 | 3.30 | 1.7963 | 1.7963 | 1.575684 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5757 | LSUP_X1:X3 | vds | 1.5050 | pass |
| sf_1p20V_3p30V_125C | sf | 125 | 1.20 | 3.30 | 1.7183 | 1.7183 | 1.562472 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.5625 | LSUP_X1:X3 | vds | 1.4807 | pass |
| sf_1p32V_3p60V_m40C | sf | -40 | 1.32 | 3.60 | 1.9758 | 1.9758 | 1.671903 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6719 | LSUP_X1:X3 | vds | 1.6186 | over |
| sf_1p32V_3p60V_25C | sf | 25 | 1.32 | 3.60 | 1.9626 | 1.9625 | 1.679099 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6791 | LSUP_X1:X3 | vds | 1.6178 | over |
| sf_1p32V_3p60V_125C | sf | 125 | 1.32 | 3.60 | 1.8860 | 1.8860 | 1.666403 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6664 | LSUP_X1:X3 | vds | 1.5957 | over |
| sf_1p08V_3p60V_m40C | sf | -40 | 1.08 | 3.60 | 1.8524 | 1.8524 | 1.630438 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6304 | LSUP_X1:X3 | vds | 1.5769 | pass |
| sf_1p08V_3p60V_25C | sf | 25 | 1.08 | 3.60 | 1.8382 | 1.8382 | 1.648201 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6482 | LSUP_X1:X3 | vds | 1.5916 | pass |
| sf_1p08V_3p60V_125C | sf | 125 | 1.08 | 3.60 | 1.7648 | 1.7648 | 1.636156 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.6362 | LSUP_X1:X3 | vds | 1.5599 | pass |
| sf_1p32V_3p00V_m40C | sf | -40 | 1.32 | 3.00 | 1.7656 | 1.7655 | 1.493008 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4930 | LSUP_X1:X3 | vds | 1.4348 | pass |
| sf_1p32V_3p00V_25C | sf | 25 | 1.32 | 3.00 | 1.7487 | 1.7486 | 1.487793 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4878 | LSUP_X1:X3 | vds | 1.4254 | pass |
| sf_1p32V_3p00V_125C | sf | 125 | 1.32 | 3.00 | 1.6673 | 1.6673 | 1.467690 | LSUP_X1:X6 | vds | LSUP_X1:X6 | vds | 1.4677 | LSUP_X1:X3 | vgd | 1.4185 | pass |

This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator options (SPICE_OPTIONS) writes its own to build/pvt.
