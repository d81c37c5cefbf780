# LSBIAS_X1 candidates over PVT

The clamps NA1 and NA2 of LSUP_X1 have their gates on VBIAS and their sources on INT1 and INT2. At rest with the switch off, INT rises until the clamp's subthreshold current matches the leakage of the cascode and switch below it, so INT sits one clamp gate-source voltage under VBIAS. Both currents are subthreshold and track each other over process and temperature, so that gate-source voltage stays between about 0.52 and 0.67 V at every point run here. INT therefore follows VDD plus VBIAS − VDD, less a nearly constant step. VDD alone moves INT by 0.24 V over the supply range, and the clamp adds up to about 0.15 V. The rest of the spread is VBIAS − VDD, which is the only part the bias cell sets.

INT matters on the first edge of A after a long rest. On a 20 ps rise of A, M1 collapses before INT1 has discharged, so N3 sees a drain-source spike that grows with INT1. The fall of A does the same to N4 through INT2.

## Limits

| Figure | Limit | Where |
|---|---|---|
| lv_max, the largest gate-source, gate-drain, gate-bulk or drain-source voltage of N1 to N4 | at most 1.65 V | every point |
| INT1 and INT2 at rest | 1.75 to 1.95 V | tt, 25 C, 1.20/3.30 V |
| INT1 and INT2 at rest | at most 1.95 V | ss, 125 C, 1.08/3.00 V |
| current that the bias cell draws from VDDQ | at most 100 nA (the locked static-current limit) | every point |
| X at the end of each deck | within 10 % of VDDQ of the level that A asks for | every point |

## Candidates

The old cell (two_diodes) is LSBIAS_X1 as it was before commit d9bc751. An 8-device sg13_hv_pmos source with its gates on MID feeds an sg13_hv_nmos diode (a replica of the clamp) over an sg13_hv_pmos diode, and a detector shorts MID to VSS while VDD is off. Both diodes run in weak inversion, so their drops grow as the temperature falls. At tt 1.20/3.30 V its VBIAS − VDD goes from 1.402 V at -40 C to 0.950 V at 125 C, about -2.7 mV/K (results/two_diodes_all.txt).

The chain candidates share one structure. A source of N series sg13_hv_pmos of 0.15/9 um runs from VDDQ to VBIAS, with its gates on VSS or on VDD. A diode of two or three series sg13_hv_pmos of 0.15 um width, gates on VDD and NWell on VBIAS, carries the current on to VDD. The series devices act as one long PMOS with its source on VBIAS and its gate and drain on VDD, so VBIAS − VDD is its source-gate voltage at the source current. It is biased near its zero temperature coefficient point, where the drop in threshold and the drop in mobility with rising temperature cancel. At tt 1.20/3.30 V the chosen cell's VBIAS − VDD goes from 1.212 V at -40 C to 1.122 V at 125 C, about -0.5 mV/K (results/chain18_vdd_diode3x8p5_all.txt).

| Part | Effect |
|---|---|
| source length | the current, and so the current limit; a longer chain draws less |
| source gates on VSS | full VDDQ of drive, so more devices are needed for the same current |
| source gates on VDD | VDDQ − VDD of drive, so fewer devices are needed |
| diode length (count times device length) | VBIAS − VDD at a given current: 18.8 um for 2 x 9.4, 19.5 um for 3 x 6.5, 21 um for 3 x 7, 22.5 um for 3 x 7.5, 24 um for 3 x 8, 25.5 um for 3 x 8.5, 28.2 um for 3 x 9.4 |

With the temperature drift gone, the supplies are what is left. The source current rises with VDDQ − VBIAS, and the diode turns that into VBIAS − VDD. For the chosen cell at tt 25 C and VDD 1.32 V, raising VDDQ from 3.0 to 3.6 V takes the current from 19.6 to 46.5 nA and VBIAS − VDD from 1.019 to 1.252 V. Every chain candidate ends up with an INT spread of 0.46 to 0.49 V over the key points, against 0.88 V for the old cell.

Every candidate keeps the decap XMC (sg13_hv_nmos 26/5 um, 4 fingers, gate on VBIAS, source and drain on VDD). The netlists are in candidates/. All chain netlists are written by candidates.py, and chain18_vdd_diode3x8p5 has exactly the devices that cells/LSBIAS_X1.spice had before commit 18c998e, which split its decap between VDD and VSS. two_diodes is the old cell with a new title line.

The cascode trial (candidates/lsup_wide_cascode.spice) is cells/LSUP_X1.spice with N3 and N4 at 4 um and N1 and N2 at 1 um. It is run with two_diodes, to see how far the cascode alone lowers the spike with the old bias.

## Key points

| Process | Temperature | VDD | VDDQ |
|---|---|---|---|
| tt | 25 C | 1.20 V | 3.30 V |
| ss | 125 C | 1.08 V | 3.00 V |
| ff | -40 C | 1.32 V | 3.60 V |
| ss | -40 C | 1.32 V | 3.60 V |
| sf | -40 C | 1.32 V | 3.60 V |
| fs | -40 C | 1.32 V | 3.60 V |
| ss | -40 C | 1.32 V | 3.00 V |
| tt | -40 C | 1.32 V | 3.60 V |
| ff | 125 C | 1.08 V | 3.00 V |
| ss | 125 C | 1.32 V | 3.60 V |

The ss points use the kit's wcs resistors and capacitors, the ff points bcs, and the tt, fs and sf points typ.

## Results at the key points

Each row is from results/CANDIDATE_key.txt, made by the command in that file's first line. INT1 and INT2 agree to the last digit shown at every point, so one value is given. The spike is lv_max at that point, which is N3 drain-source on the rise of A for every candidate. The largest bias current is at ff -40 C 1.32/3.60 V for every candidate. Every cell switched at every key point.

| Candidate | INT, tt 25 C 1.20/3.30 (V) | INT, ss 125 C 1.08/3.00 (V) | INT, ss -40 C 1.32/3.60 (V) | Spike, ss -40 C 1.32/3.60 (V) | Largest bias current (nA) | INT spread (V) | Verdict |
|---|---|---|---|---|---|---|---|
| two_diodes | 1.852 | 1.547 | 2.219 | 1.7817 | 74.3 | 0.877 | fails lv_max at 4 points |
| chain8_vss_diode2x9p4 | 2.109 | 1.885 | 2.308 | 1.8679 | 231.0 | 0.485 | fails lv_max at 7 points, the bias current and INT at tt |
| chain8_vdd_diode2x9p4 | 1.933 | 1.714 | 2.132 | 1.6976 | 146.9 | 0.478 | fails lv_max at 4 points and the bias current |
| chain12_vdd_diode2x9p4 | 1.829 | 1.616 | 2.025 | 1.5934 | 102.8 | 0.470 | fails the bias current |
| chain16_vdd_diode2x9p4 | 1.761 | 1.552 | 1.955 | 1.5258 | 78.5 | 0.466 | meets every limit, INT at tt 11 mV above the lower limit |
| chain16_vss_diode2x9p4 | 1.943 | 1.732 | 2.137 | 1.7021 | 144.6 | 0.472 | fails lv_max at 4 points and the bias current |
| chain24_vss_diode2x9p4 | 1.851 | 1.646 | 2.043 | 1.6106 | 105.7 | 0.465 | fails the bias current |
| chain32_vss_diode2x9p4 | 1.790 | 1.588 | 1.980 | 1.5502 | 83.5 | 0.462 | meets every limit, INT at tt 40 mV above the lower limit |
| chain32_vss_diode3x6p5 | 1.794 | 1.593 | 1.986 | 1.5552 | 83.2 | 0.463 | meets every limit, INT at tt 44 mV above the lower limit |
| chain32_vss_diode3x7 | 1.810 | 1.608 | 2.002 | 1.5708 | 82.2 | 0.464 | meets every limit here, but stops ngspice in the stress bench (below) |
| chain32_vss_diode3x9p4 | 1.876 | 1.670 | 2.069 | 1.6358 | 77.4 | 0.467 | meets every limit, spike 14 mV under 1.65 V |
| chain16_vdd_diode3x7p5 | 1.800 | 1.590 | 1.996 | 1.5653 | 77.8 | 0.469 | meets every limit here; over the 75 points the bias current reaches 99.8 nA |
| chain18_vdd_diode3x8 | 1.788 | 1.578 | 1.984 | 1.5532 | 69.4 | 0.468 | meets every limit, INT at tt 38 mV above the lower limit |
| chain18_vdd_diode3x8p5 | 1.803 | 1.592 | 1.999 | 1.5678 | 69.1 | 0.469 | chosen, meets every limit |
| chain20_vdd_diode3x8p5 | 1.778 | 1.569 | 1.973 | 1.5431 | 62.6 | 0.467 | meets every limit, INT at tt 28 mV above the lower limit |
| lsup_wide_cascode with two_diodes | 1.875 | 1.578 | 2.221 | 1.6179 | 74.3 | 0.851 | meets every limit at the key points, spike 32 mV under 1.65 V |

## Why the source gates sit on VDD

chain32_vss_diode3x7 was the first choice. In the stress bench on the extracted LSUP_X1 (``make pvt`` at commit d9bc751, stopped after its first eight points), ngspice stopped with a time step too small in vdd_off or vddq_off at tt -40 C 1.08/3.00, 1.20/3.30 and 1.32/3.60 V and at tt 125 C 1.08/3.00 V, each time on a 50 ns ramp of VDDQ and again on the run with a smaller maximum step. The saved nodes showed the chain's inner nodes pulled to -3 V by the quasi-static channel charge of its 9 um devices as their channels formed. With the gates on VDD the channels form only once VDDQ is above VDD, and a chain of 16 gives about the same VBIAS. chain16_vdd_diode3x7p5 ran the bench through, but over the 75 points of this study its bias current reached 99.8 nA at ff -40 C 1.08/3.60 V, where VDDQ − VDD is largest. Two more devices bring that to 88.7 nA, and a diode 3 um longer restores INT at tt, which gives the chosen chain18_vdd_diode3x8p5.

## All 75 points

The old cell, the first choice, the chain of 16 and the chosen cell were run at all 75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The figures are from results/CANDIDATE_all.txt.

| Figure | two_diodes | chain32_vss_diode3x7 | chain16_vdd_diode3x7p5 | chain18_vdd_diode3x8p5 |
|---|---|---|---|---|
| INT at rest | 1.342 to 2.219 V | 1.555 to 2.019 V | 1.547 to 2.016 V | 1.549 to 2.018 V |
| INT spread | 0.877 V | 0.464 V | 0.469 V | 0.469 V |
| lowest INT | ff 125 C 1.08/3.00 V | ff 125 C 1.08/3.00 V | ff 125 C 1.08/3.00 V | ff 125 C 1.08/3.00 V |
| highest INT | ss -40 C 1.32/3.60 V | fs -40 C 1.32/3.60 V | fs -40 C 1.32/3.60 V | fs -40 C 1.32/3.60 V |
| worst lv_max | 1.7817 V, ss -40 C 1.32/3.60 V | 1.5708 V, ss -40 C 1.32/3.60 V | 1.5655 V, ss -40 C 1.08/3.60 V | 1.5681 V, ss -40 C 1.08/3.60 V |
| points over 1.65 V | 7 of 75 | 0 of 75 | 0 of 75 | 0 of 75 |
| largest bias current | 106.0 nA at ff -40 C 1.08/3.60 V | 92.2 nA at ff -40 C 1.08/3.60 V | 99.8 nA at ff -40 C 1.08/3.60 V | 88.7 nA at ff -40 C 1.08/3.60 V |
| points where X does not follow A | 0 | 0 | 0 | 0 |
| decks run again with another solver | 3 | 1 | 8 | 10 |

The worst lv_max is N3 drain-source on the rise of A for every cell. The old cell's points over 1.65 V are ss -40 C at 1.32/3.60 (1.7817 V), 1.20/3.30 (1.7064 V), 1.08/3.60 (1.7042 V) and 1.32/3.00 (1.6780 V), sf -40 C 1.32/3.60 (1.6775 V), tt -40 C 1.32/3.60 (1.6608 V) and ss 25 C 1.32/3.60 (1.6523 V). Note that the bias current of every cell peaks at VDD 1.08 V with VDDQ 3.60 V, which is not a key point, and that the old cell exceeds 100 nA there. The stress bench on the extracted LSUP_X1 with the chosen cell gives its own sweep in studies/pvt/lsup_x1.

## Method

Each point is two decks written by trial.py. Both start from an operating point, which is taken as the DC rest, and then run a 14 ns transient in which A switches with a 20 ps edge at 10 ns: up in the rise deck, down in the fall deck. VBIAS and the bias current come from the operating point, INT1 from that of the rise deck (A low) and INT2 from that of the fall deck (A high). ngspice's .meas records the largest magnitude of every terminal pair of N1 to N4 over the transient, and the level of X 0.1 ns before the end. The bias cell has its own VDDQ source, so its current is read alone. Every figure here is a schematic figure from a 20 ps edge after a DC rest. The PVT sweep in studies/pvt/lsup_x1 runs the stress bench on the extracted LSUP_X1 with the chosen cell, and its worst point (1.5378 V at ss -40 C 1.08/3.60 V) is 30 mV under this study's 1.5681 V there.

The decks use reltol=1e-6 with a 2 ps maximum step. The chosen cell was also run at the key points with ngspice's default reltol of 1e-3, and with reltol=1e-7 and a 0.25 ps maximum step, at commit 6b41158 with the commands in the first lines of results/chain18_vdd_diode3x8p5_key_reltol1e-3.txt and results/chain18_vdd_diode3x8p5_key_reltol1e-7_step0p25p.txt. The same commit reproduces the default run, results/chain18_vdd_diode3x8p5_key.txt, row for row. The worst pair is that of the default run, and a pair in parentheses is the worst pair of another run where it differs.

| Point | Worst pair | lv_max, reltol 1e-3 (V) | lv_max, reltol 1e-6, 2 ps (V) | lv_max, reltol 1e-7, 0.25 ps (V) |
|---|---|---|---|---|
| tt 25 C 1.20/3.30 V | N3 ds | 1.3640 | 1.3874 | 1.3878 |
| ss 125 C 1.08/3.00 V | N3 ds | 1.2059 | 1.2208 | 1.2225 |
| ff -40 C 1.32/3.60 V | N3 ds | 1.4467 (N4 gs) | 1.4650 | 1.4664 |
| ss -40 C 1.32/3.60 V | N3 ds | 1.5446 | 1.5678 | 1.5691 |
| sf -40 C 1.32/3.60 V | N3 ds | 1.5098 | 1.5263 | 1.5287 |
| fs -40 C 1.32/3.60 V | N3 ds | 1.4749 | 1.5217 | 1.5235 |
| ss -40 C 1.32/3.00 V | N2 gs | 1.4412 (N4 gs) | 1.4435 | 1.4438 |
| tt -40 C 1.32/3.60 V | N3 ds | 1.4930 | 1.5295 | 1.5308 |
| ff 125 C 1.08/3.00 V | N4 gs | 1.1800 | 1.1801 | 1.1802 |
| ss 125 C 1.32/3.60 V | N4 gs | 1.4346 | 1.4346 | 1.4347 |

With reltol 1e-3 the N3 spike comes out 14.9 mV lower at ss 125 C 1.08/3.00 V and 46.8 mV lower at fs -40 C 1.32/3.60 V, the least and the most over the six points where it stays the worst pair. At ff -40 C 1.32/3.60 V it drops below the N4 gate-source voltage, so it is at least 18.3 mV lower there. With reltol=1e-7 and a 0.25 ps maximum step the spike comes out 0.4 mV higher at tt 25 C 1.20/3.30 V and 2.4 mV higher at sf -40 C 1.32/3.60 V, the least and the most over the seven points where it is the worst pair. Where lv_max is a gate-source voltage it moves by at most 2.3 mV. VBIAS and the bias current do not change in the digits printed, and INT is at most 2 mV lower with reltol 1e-3 (fs -40 C 1.32/3.60 V).

The operating point of the long bias chains sometimes fails, and ngspice then either falls back to a short transient that is not a DC rest or stops. A log that shows this fallback, an error line, a non-zero exit, or a missing or non-numeric value is not read. The deck is run again with the next solver setting of trial.py, up to three times. A point whose VBIAS differs by more than 1 mV between its two decks is not measured either. A point that still cannot be read is printed as not measured and makes trial.py exit with 2.

With --solver N, only setting N is run and there is no fallback. The chosen cell was run at the key points with each setting alone, at commit 6b41158 with the commands in the first lines of results/chain18_vdd_diode3x8p5_key_solver1.txt, results/chain18_vdd_diode3x8p5_key_solver2.txt and results/chain18_vdd_diode3x8p5_key_solver3.txt.

| Setting | Solver | Key points not measured with this setting alone |
|---|---|---|
| 1 | KLU | tt 25 C 1.20/3.30 V (fall deck, transient fallback), sf -40 C and tt -40 C 1.32/3.60 V (rise deck, no operating point, ngspice exit 1) |
| 2 | Sparse with a 1e18 ohm shunt on every node | ff -40 C and fs -40 C 1.32/3.60 V (rise deck, transient fallback) |
| 3 | KLU with a 1e16 ohm shunt | none |

Two or more settings converged at every key point. Their figures agree in every column to the last digit printed (1 mV for VBIAS and INT, 0.1 nA for the bias current, 0.1 mV for lv_max), except lv_max at ss -40 C 1.32/3.60 V, which is 1.5678 V with settings 1 and 2 and 1.5677 V with setting 3. The default run, which ran three decks again with setting 2, gives the same figures as the settings alone.

## Running

trial.py needs Python 3.11 or later with its standard library only, ngspice and the kit under $PDK_ROOT/ihp-sg13g2. It copies the project's .spiceinit into every run folder. Each run uses one ngspice thread, and --jobs sets how many points run at once. The figures above were made from the repository's root, each with the command in the first line of its results file, for example:

```
python3 studies/lsbias_pvt/candidates.py
taskset -c 5,6,7 python3 studies/lsbias_pvt/trial.py --cell cells/LSUP_X1.spice \
    --bias studies/lsbias_pvt/candidates/chain18_vdd_diode3x8p5.spice --points key --jobs 3 \
    --out build/lsbias_pvt/chain18_vdd_diode3x8p5_key > studies/lsbias_pvt/results/chain18_vdd_diode3x8p5_key.txt
```

--points takes key, all, or a comma list of PROCESS:TEMP:VDD:VDDQ (ss:-40:1.32:3.6). --reltol and --max-step set the tolerance and the largest transient step of the decks (1e-6 and 2p by default, the step with an f, p or n suffix), and --solver N runs only setting N of the solver table, with no fallback. Each point gets a folder under --out with its decks (rise.sp, fall.sp), their logs, and the logs of any earlier attempts (rise.try1.log). --reread prints the table again from the logs already there and runs nothing.

| Exit | Meaning |
|---|---|
| 0 | every point measured, within 1.65 V, and X follows A |
| 1 | every point measured, and at least one is over 1.65 V or has X not following A |
| 2 | a point is not measured, or the run could not start |

The tests are in tests/test_lsbias_pvt.py. One of them runs ngspice at tt 25 C 1.20/3.30 V with the cells of cells/.
