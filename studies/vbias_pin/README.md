# VBIAS as a pin with no arc

LSUP_X1 takes its clamp bias on VBIAS, an input with a capacitance and no timing arc. This trial checks that the tools read such a pin before the characteriser exists. trial.lib holds LSUP_X1 with the multi-rail groups the characteriser will write (voltage_map for VDD, VDDQ and VSS, pg_pin groups, related_power_pin on every signal pin), one arc from A to X and VBIAS as a plain input. Its table values are placeholders and say nothing about the cell.

| Tool | Command, from this folder | Result |
|---|---|---|
| OpenSTA 3.1.0 | `sta -no_init -exit report.tcl` | reads the library with no warning and lists VBIAS as an input with the arc A to X only |
| Yosys 0.69 | `yosys -q -p "read_liberty -lib trial.lib; stat"` | no warning |
| signoff 1.6c, group liberty | a scratch copy of signoff/ucross.toml with `lib = ["studies/vbias_pin/trial.lib"]` added to the typical corner, `signoff run --only liberty` | 9 of 9 items passed; the slow corner had no lib and was noted |

Not tried: signoff's logic and arcs checks, which need Verilog and Liberty at both corners and come with the characterisation.
