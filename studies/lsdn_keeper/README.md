# Keeper of LSDN_X1

With VDDQ off and VDD up, A and A_N of LSDN_X1 both sit at 0 V, so NUP and NDN are off and nothing but leakage sets Y. keeper.py runs the schematic of cells/LSDN_X1.spice, and a copy of it without XMNK and XMPK, through one transient at each of the project's three corners. A rises in 20 ps at 5 ns and falls at 15 ns into 15 fF on X, then VDDQ falls in 2 ns at 100 ns with A low and Y at 0 V, and the transient holds that state for 10 ms. The delays run from A at half VDDQ to X at half VDD. The VDD current is averaged over the last 100 us before 1 ms and before 10 ms.

    python3 studies/lsdn_keeper/keeper.py [--out build/studies/lsdn_keeper] [--corners typ,slow,fast]

The table is from a run at commit 6d3adee, with the kit's models of each corner and the project's .spiceinit.

| Corner | Cell | A rising (ps) | A falling (ps) | VDD current at 1 ms (nA) | VDD current at 10 ms (nA) | Y at 10 ms (V) |
|---|---|---|---|---|---|---|
| typ, tt 1.20/3.30 V 25 C | with keeper | 155.6 | 157.3 | 0.1885 | 0.1885 | 0.000 |
| | without | 138.9 | 142.5 | 10890 | 7133 | 0.682 |
| slow, ss 1.08/3.00 V 125 C | with keeper | 240.9 | 246.8 | 0.8881 | 0.8881 | 0.000 |
| | without | 213.6 | 223.0 | 3.307 | 3.424 | 0.161 |
| fast, ff 1.32/3.60 V -40 C | with keeper | 110.5 | 108.3 | 0.4262 | 0.4262 | 0.000 |
| | without | 97.68 | 97.14 | 23270 | 19520 | 0.747 |

The keeper holds Y at 0 V, and the cell then draws from VDD what it draws at rest. Without it, Y rises towards mid-rail at the typical and fast corners and the first inverter draws microamperes. At the slow corner the leakage of NDN holds Y near 0.16 V, so the current stays at a few nanoamperes there, still over the cell's limit of twice its leakage at rest plus 1 nA. The keeper adds 12.8 and 10.7 percent to the two delays at the slow corner, 12.0 and 10.4 percent at the typical corner and 13.1 and 11.5 percent at the fast corner. The 0.1885 nA at the typical corner equals the VDDQ-off current that stress_lsdn_x1 gives after A low on the schematic.
