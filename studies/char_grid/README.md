# Liberty tables against single-point decks

signoff's arcs check compares one grid point of each delay and slew table with its own ngspice run, and the point changes from run to run. This study compares every entry of LSUP_X1's tables at the typical and slow corners, so that a point that would fail shows before the check draws it.

grid.py writes one deck for each entry and edge: one extracted LSUP_X1 with its own extracted LSBIAS_X1 on supplies of its own, a straight input ramp whose 20 to 80 percent time is the entry's slew, the entry's load, and a start from the operating point. The deck measures the delay (50 percent of VDD to 50 percent of VDDQ) and the output slew (20 to 80 percent of VDDQ) with `.meas`, with the trapezoidal method and a 2 ps maximum step, where the characteriser runs every grid point in one deck with gear and reads the crossings from the waveforms itself. The table gives the worst entry of each table as a share of what the arcs check allows (5 percent or 2 ps, whichever is larger).

## Result

`build/venv/bin/python studies/char_grid/grid.py --jobs 6` on the Liberty of commit b293a16 (100 decks, 63 s on six cores):

| Corner | Table | Worst entry (slew ns, load pF) | Liberty ps | .meas ps | Error | Allowed |
|---|---|---|---|---|---|---|
| typ_1p20V_3p30V_25C | cell_rise | 0.08, 0.005 | 150.6 | 150.4 | +0.23 ps | 7.52 ps |
| typ_1p20V_3p30V_25C | rise_transition | 0.7, 0.001 | 43.5 | 42.3 | +1.18 ps | 2.12 ps |
| typ_1p20V_3p30V_25C | cell_fall | 2, 0.001 | 729.8 | 730.8 | -1.01 ps | 36.54 ps |
| typ_1p20V_3p30V_25C | fall_transition | 2, 0.001 | 71.8 | 70.3 | +1.43 ps | 3.52 ps |
| slow_1p08V_3p00V_125C | cell_rise | 0.25, 0.005 | 284.7 | 284.4 | +0.39 ps | 14.22 ps |
| slow_1p08V_3p00V_125C | rise_transition | 2, 0.001 | 87.6 | 85.1 | +2.50 ps | 4.25 ps |
| slow_1p08V_3p00V_125C | cell_fall | 2, 0.001 | 1142.3 | 1143.7 | -1.42 ps | 57.19 ps |
| slow_1p08V_3p00V_125C | fall_transition | 0.7, 0.001 | 106.8 | 104.5 | +2.34 ps | 5.22 ps |

The worst entry uses 0.59 of its allowance. The output slews at the smallest load come closest to their allowance.
