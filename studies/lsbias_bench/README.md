# Hand comparisons of bench lsbias

Bench lsbias (benches/lsbias.py) takes its droop, start-up time and static current from the waveforms with measurements of its own, so each is compared here once with a calculation by hand. The hand figures use quantities that the bench writes to its log (lsbias.log in its run folder) and two small decks, chain.cir and charge.cir. A comparison holds when the bench's figure over the hand figure lies within the allowed band at every corner. Each band is narrow enough that a figure off by a factor of 2 falls outside it, and for the droop, the charge of one edge set against the droop of the other edge falls outside it too.

| Figure | By hand | Allowed, bench over hand |
|---|---|---|
| static current | DC current of the 18 devices of the source chain alone, with their drain held at the bench's VBIAS at rest, their gates on VDD and their source and NWell on VDDQ | 0.98 to 1.02 |
| droop, each edge | N Q / C, with N the eight loads, Q the peak of the running integral of the current into the first load's VBIAS pin on that edge, and C the bench's decap_ff | 1.0 to 1.1 |
| start-up, supplies together | the charge that VBIAS needs over the current that the cell drives into it, summed over steps of 20 mV from VBIAS when both supplies are up to 50 mV short of its final value | 0.9 to 1.1 |

The bench puts a 0 V source in series with the VBIAS pin of the first load to measure Q. C is the small-signal capacitance at rest, the largest that VBIAS sees over the dip, because the capacitance of the decaps falls with VBIAS below rest. At the typical corner the sweep of charge.cir on the extracted cell gave 457 fF at 2.1 V and 546 fF at 2.3 V, against a decap_ff of 558 fF at rest, 2.383 V. The decaps' 5 um channels also give less capacitance at the speed of the dip than at the 10 MHz of decap_ff. On the schematic at commit f535e1d, the bench's decap deck gave 531 and 511 fF at 1 and 3 GHz at the typical corner and 564 and 542 fF at the fast corner, against 537 and 572 fF at 10 MHz. The bench's droop can therefore only be the deeper of the two, and the band allows it to be 10 percent deeper.

For the start-up, charge.cir holds LSBIAS_X1 with VBIAS held by a source at each step. The DC current through that source is what the cell drives into VBIAS, the chain's current less the diode's, and an AC run at 10 MHz gives the capacitance there. Both supplies are at their final values, as they are from the end of the 1 us ramps. The loads' share is the charge into the first load's VBIAS pin from that moment to the bench's start-up time, times eight, spread evenly over the rise. The hand figure is the sum over the steps of the charge of each step over the current at that step. The diode takes most of the chain's current near the end (10 nA of 37 nA is left at 2.30 V at the typical corner), so the current of the chain alone would give a start-up 20 to 24 percent short (schematic runs of commit f535e1d). At low VBIAS the cell drives far more than the chain's current (224 nA at 0.375 V at the typical corner; on the schematic 189 nA of 227 nA came from VDD), because the drain of XMP3 on VDD sits above its NWell on VBIAS. VBIAS is therefore already 0.36 to 0.46 V when the ramps end.

compare.py checks that chain.cir holds the source chain of the bias netlist of the run, the same sizes in the same order from VDDQ to VBIAS, before it uses it. It reads the chain as the sg13_hv_pmos on a VDDQ NWell, so that a schematic and an extracted netlist, which name devices and inner nets apart, compare alike.

## Results

The bench ran once at each corner in `signoff run signoff/ucross.toml --only spec,drc,lvs,lef,pex,abutment,original -j 3` at commit 967f680, on the extracted LSBIAS_X1 with eight extracted LSUP_X1 loads, and compare.py ran on those run folders at commit 38a436c. The bench's figures are in the ucross-level specification, section LSBIAS_X1.

| Corner | Figure | Bench | Hand | Bench over hand | Allowed |
|---|---|---|---|---|---|
| typ_1p20V_3p30V_25C | static current | 37.38 nA | 37.38 nA | 1.000 | 0.98 to 1.02 |
| typ_1p20V_3p30V_25C | droop, A rising | 0.07958 V | 0.07733 V | 1.029 | 1 to 1.1 |
| typ_1p20V_3p30V_25C | droop, A falling | 0.09063 V | 0.08677 V | 1.044 | 1 to 1.1 |
| typ_1p20V_3p30V_25C | start-up, supplies together | 25.16 us | 24.61 us | 1.023 | 0.9 to 1.1 |
| slow_1p08V_3p00V_125C | static current | 18.69 nA | 18.69 nA | 1.000 | 0.98 to 1.02 |
| slow_1p08V_3p00V_125C | droop, A rising | 0.06889 V | 0.06747 V | 1.021 | 1 to 1.1 |
| slow_1p08V_3p00V_125C | droop, A falling | 0.07826 V | 0.07622 V | 1.027 | 1 to 1.1 |
| slow_1p08V_3p00V_125C | start-up, supplies together | 40.27 us | 39.21 us | 1.027 | 0.9 to 1.1 |
| fast_1p32V_3p60V_m40C | static current | 69.09 nA | 69.09 nA | 1.000 | 0.98 to 1.02 |
| fast_1p32V_3p60V_m40C | droop, A rising | 0.08881 V | 0.08503 V | 1.044 | 1 to 1.1 |
| fast_1p32V_3p60V_m40C | droop, A falling | 0.1042 V | 0.09608 V | 1.084 | 1 to 1.1 |
| fast_1p32V_3p60V_m40C | start-up, supplies together | 15.93 us | 15.62 us | 1.020 | 0.9 to 1.1 |

The chain alone carries the bench's static current to within 0.001 percent at every corner. With the charges of the two edges swapped, the droop would be 0.917 and 1.172 times the hand figure at the typical corner, 0.904 and 1.160 at the slow corner and 0.924 and 1.225 at the fast corner. The fast falling edge, at 1.084, is the nearest to the edge of its band.

The capacitances at 1 and 3 GHz above come from the bench's decap deck of the schematic runs of commit f535e1d with the AC frequency changed by hand, and the currents from VDD and VDDQ at 0.36 V from charge.sp of the typical schematic run with VBIAS held there alone.

## Running

```
make -o build/venv/.done extract
signoff sim signoff/ucross.toml lsbias --corner typ_1p20V_3p30V_25C -j 1 --out build/sim_typ_1p20V_3p30V_25C
signoff sim signoff/ucross.toml lsbias --corner slow_1p08V_3p00V_125C -j 1 --out build/sim_slow_1p08V_3p00V_125C
signoff sim signoff/ucross.toml lsbias --corner fast_1p32V_3p60V_m40C -j 1 --out build/sim_fast_1p32V_3p60V_m40C
build/venv/bin/python studies/lsbias_bench/compare.py --out build/lsbias_bench \
    --run build/sim_typ_1p20V_3p30V_25C/spec/lsbias/typ_1p20V_3p30V_25C \
    --run build/sim_slow_1p08V_3p00V_125C/spec/lsbias/slow_1p08V_3p00V_125C \
    --run build/sim_fast_1p32V_3p60V_m40C/spec/lsbias/fast_1p32V_3p60V_m40C
```

Each run folder holds the bench's log, the corner's model header and the bias netlist, which compare.py reads. It writes its decks, logs and one record a corner (record_CORNER.json) under --out, prints the table above, and exits with 1 when an input is missing or garbled, ngspice fails, or a figure lies outside its band. `--record FILE`, given once for each record, prints the table again from records without running ngspice. On the schematic at commit f535e1d the three comparisons took 51 s and each bench run 19 to 22 s on one core. tests/cases/lsbias/record_typ_1p20V_3p30V_25C.json is the typical record of this run, on which tests/test_lsbias_bench.py checks the arithmetic.
