# ucross-level

ucross-level is a library of 1.2 V to 3.3 V interface cells for the IHP SG13G2 process: level-up and level-down shifters, the bias cell of the level-up shifter, 3.3 V pre-drivers in double guard rings, termination, decoupling and tap cells. The cells are double-height and sit in ordinary sg13g2_stdcell rows next to kit cells, on the site DoubleCoreSite (0.48 by 7.56 um) with VSS on both outer rails, VDD on the middle rail and VDDQ on a Metal3 rail in the upper half.

The level-up shifter LSUP_X1 is a port of the protected shifter of Fig. 6 of "Level Shifters for High-Speed 1-V to 3.3-V Interfaces in a 0.13-um Cu-Interconnection/Low-k CMOS Technology". Its 1.2 V switches are guarded by 1.2 V cascodes and 3.3 V clamps whose gate bias VBIAS comes from the bias cell LSBIAS_X1. The level-down shifter LSDN_X1 is the NMOS-only circuit of Fig. 5(b) of the same paper, with a weak 1.2 V keeper that holds its middle node while VDDQ is off. The pre-driver GRINV_X4 is a 3.3 V inverter whose NMOS and PMOS each stand in two guard rings, as Fig. 12 of the paper recommends.

## Cells

| Cell | Function | Supplies | State |
|---|---|---|---|
| LSUP_X1 | level-up shifter, X = A, A at VDD, X at VDDQ | VDD, VDDQ, VSS, VBIAS | schematic, layout, LEF, extraction, Liberty, Verilog, stress bench, benches kit and lowvdd against sg13g2_LevelUp |
| LSDN_X1 | level-down shifter, X = A, A at VDDQ, X at VDD | VDD, VDDQ, VSS | schematic, layout, LEF, extraction, Liberty, Verilog, stress bench |
| LSBIAS_X1 | clamp gate bias for up to 8 LSUP inputs | VDD, VDDQ, VSS, VBIAS | schematic, layout, LEF, extraction, Liberty, Verilog, bench lsbias |
| GRINV_X4 | 3.3 V pre-driver inverter, Y = !A on VDDQ, NMOS and PMOS each in a double guard ring | VDDQ, VSS | schematic, layout, LEF, extraction, Liberty, Verilog, guard-ring deck |

Every cell still to be built, and every view, bench and check still missing, is listed with its reason in signoff/pending, which CI prints.

## Corners

| Corner | Process | VDD | VDDQ | Temperature |
|---|---|---|---|---|
| typ_1p20V_3p30V_25C | tt | 1.20 V | 3.30 V | 25 C |
| slow_1p08V_3p00V_125C | ss, resistors and capacitors wcs | 1.08 V | 3.00 V | 125 C |
| fast_1p32V_3p60V_m40C | ff, resistors and capacitors bcs | 1.32 V | 3.60 V | -40 C |

## Use

Two commands do the whole set-up on a fresh machine, from the repository's root:

    make          # every cell's views rebuilt from source: GDS, LEF, extracted netlists
    make test     # the tests, the guard-ring deck, then the whole sign-off

`make` creates a virtual environment in build/venv with `python3.12 -m venv` (pyenv's Python 3.12.1), installs the packages into it with uv, builds each cell's GDS in build/gds, checks it against the cell template, writes its LEF to build/lef and its extracted netlist to build/extracted, characterises the extracted netlists into the Liberty of the typical and slow corners in build/lib, and writes the Verilog models of the committed typical Liberty to build/verilog. `make views` copies the rebuilt LEF and Liberty over the committed files in lef/ and lib/ and writes the Verilog of the new typical Liberty into verilog/. `.ci/run` is the CI job: it installs make, patch, rsync and git where they are missing, stops with a message where PDK_ROOT, the kit, Python 3.12 with its venv module or one of the EDA tools below is missing, runs both commands and prints signoff/pending.

`make rings` runs the project's guard-ring deck, layout/guard_ring.drc, on every GR cell named in GR_CELLS, reading its GDS from build/gds and stopping at the first cell that fails.

`make pvt` runs the stress bench of one cell (CELL, LSUP_X1 by default) at the 75 points of the PVT sweep, one `signoff sim` run a point on every core, and writes README.md and results.csv into the cell's own folder, studies/pvt/lsup_x1 or, for `make pvt CELL=LSDN_X1`, studies/pvt/lsdn_x1. Each table holds lv_max_v against the locked stress row, and the bench's junction, supply-off current and X-at-rail figures against the project's own rows. It is too long for CI: with two points at once the sweep of LSUP_X1 at commit f37b416 took 42 minutes and that of LSDN_X1 at commit fa4eb4b 12 minutes. `make pvt POINTS="ss_1p32V_3p60V_m40C tt_1p20V_3p30V_25C" JOBS=2` runs chosen points and writes its table to build/pvt/lsup_x1. For a tolerance study, `make pvt SPICE_OPTIONS="method=trap reltol=1e-4"` runs the bench with those ngspice options in place of its default, which sets the integration method, so the text must name a method too. Its configuration is written to build/pvt/lsup_x1_options.toml and its table to build/pvt/lsup_x1.

## Tools

The sign-off is `signoff run signoff/ucross.toml`, a tool that must be installed on the machine (`signoff help` describes it). It runs the kit's KLayout DRC deck, Magic and Netgen for LVS and extraction, and ngspice for the benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The other tools are KLayout, Magic, Netgen, ngspice and, for the demonstrator block, OpenROAD-flow-scripts, all as installed on the machine, with the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2. ngspice reads the project's own .spiceinit, which loads the kit's OSDI models from $PDK_ROOT/ihp-sg13g2, because the environment's PDK variable names another kit.

`make` installs these Python 3.12 packages from PyPI into build/venv: uv (with pip), then with uv the list in requirements.txt, which is gdsfactory 9.51, gplugins[sax] 2.1, pdk-schema, scikit-rf, pytest, klayout and numpy, and last ihp-gdsfactory 2.0.1 without its dependencies. The generators of LSUP_X1 and LSDN_X1 place the kit's MOS PCells through ihp-gdsfactory, which imports the first four, and those of LSBIAS_X1 and GRINV_X4 draw their devices themselves; the template check and the LEF writer read GDS with klayout, and the benches and the characteriser use numpy.

## Files

| Folder | Contents |
|---|---|
| cells/ | schematics, written by hand |
| layout/ | the template module, one layout generator a cell, the LEF writer, the template check, the guard-ring deck |
| lef/ | committed LEF of each cell and of the site, made by layout/lef.py |
| char/ | the characteriser, its cell descriptions and the Verilog generator |
| lib/ | committed Liberty of the typical and slow corners, made by char/characterise.py |
| verilog/ | committed Verilog model of each cell, made by char/verilog.py from the typical Liberty |
| benches/ | the project's own benches run by the sign-off |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | specification and design review tables |
| studies/ | design studies with the decks that produced their figures |

The locked limits in signoff/ucross.limits.toml are the project's locked specification, copied in unchanged and never edited here. `signoff lock` compares them with the lock they were copied from where that lock sits beside the repository, and reports N/A where it does not.
