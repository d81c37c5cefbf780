Design review findings
======================

The design review of the architecture looked for failures in ordinary operation, in limits and mode changes, and in budgets, on schematic sketches before any cell was drawn (findings 1 to 10). A second review added the fast corner, stress over PVT and the block's 3.3 V nets, from a stress run on the extracted LSUP_X1 and short schematic runs (findings 11 to 15), and took up the two cases of "Cases from a second review of the plan" (case 1 with finding 14, case 2 in its own row). A third review of the bias cell added the early edges of A after VDD rises, the coupling onto VBIAS and the specification's description of the cell (findings 16 to 18). A fourth review of the first-release parts still to be drawn, from short schematic runs and OpenROAD's equivalence report, added the floating middle node of LSDN_X1, the limits of the flow's extraction and of a domain check of kit pins alone, the CI budget and the junctions of the 1.2 V devices (findings 19 to 23). Finding 24 came from signoff's abutment check when GRINV_X4 was added to the library. Each finding below carries its fix and the test or run that covers it. Where that test does not exist yet, the row names its entry in signoff/pending. A figure in the failing-case column is the review's own (Design review of the architecture, under the finding's number) unless the row names a run of this repository, and every other figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The VDDQ Metal3 rail on y = 3.78 um covered the grid's via stacks onto the VDD rail, so pdngen left VDD unconnected.
     - high
     - VDDQ rail on y = 5.67 um, clear of every rail centre line. Interface rows are a placement region fixed at floorplan time.
     - The template check (tests/test_template_check.py, rail cases) holds the rail positions in every cell. The demonstrator's grid build and routed LVS are pending (plan:block:demonstrator, ucross:routed).
   * - 2
     - A VDDQ NWell 0.31 um from the top or bottom edge lies 0.16 um from the substrate ties, against 0.24 um of NW.f.
     - high
     - VDDQ NWell at least 0.40 um from top and bottom, 2.04 um from the sides.
     - signoff drc and abutment on LSUP_X1, and the template check's keep-out cases (0.39 fails, 0.40 passes; 2.03 fails, 2.04 passes).
   * - 3
     - Guard-ring start values break pSD.j1, TGO.b, NW.f1 or NW.e1, and one device above the other leaves no height.
     - medium
     - Rings outside ThickGateOx, 0.54 um ring to device, 0.86 um ring to ring, ringed devices side by side.
     - GRINV_X4 drawn with these values (Specification, GRINV_X4), clean in signoff drc and lvs. The guard-ring deck (``make rings``) passes on it, and its cases on a synthetic GRINV_X4 (tests/test_guard_ring.py: 0.535 um ring to device fails, 0.54 passes; 0.855 um ring to ring fails, 0.86 passes; a gap cut across a ring fails). The fault ring_gap opens the NMOS's inner ring of GRINV_X4 under the VDD rail and must fail the deck. Pending: GRNAND2_X2 and GRBUF_X8 (plan:cell:GRNAND2_X2, plan:cell:GRBUF_X8).
   * - 4
     - Two stacked diodes at 50 nA set VBIAS near 3.0 V, INT settled at 2.37 V and N3 saw 1.85 V on the first rising edge after a hold.
     - high
     - INT window of the project's own (1.75 to 1.95 V at the typical corner, at most 1.95 V at the typical and slow corners), held by LSBIAS_X1.
     - The stress row lsup_x1_stress at all three corners with the extracted LSBIAS_X1 on the cell's VDD, and the faults cut_n3 and cut_n4, which must fail it. The INT rows lsbias_int and lsbias_int_typ of bench lsbias on the extracted LSBIAS_X1 with eight extracted LSUP_X1 loads: INT 1.8033 V at the typical corner and 1.5922 V at the slow corner (``signoff run signoff/ucross.toml`` at commit 967f680). tests/test_lsbias.py holds INT just inside and just outside 1.75 and 1.95 V (test_int_at_rest_just_inside_and_outside_the_window) and a VBIAS or INT that is not still (test_vbias_that_is_not_still_fails).
   * - 5
     - With VDD off and an ideal VBIAS of 2.64 V, INT1 sat at 1.99 V with the cascode's gate at 0 V.
     - high
     - The stress deck holds LSBIAS_X1 on the LSUP's own VDD, and every LSBIAS_X1 shares VDD with the LSUP cells it feeds.
     - Bench stress_lsup_x1 with the extracted LSBIAS_X1 (its log names build/extracted/LSBIAS_X1.spice), whose supply steps include VDDQ first, VDD first and each supply turning off, and tests/test_stress.py, test_bench_holds_the_bias_cell_on_the_cell_vdd. Bench lsbias holds its eight loads on the bias cell's VDD.
   * - 6
     - In the copy without N3, N1's gate-drain voltage is -1.9 V, which a signed maximum reports as a pass.
     - high
     - lv_max_v takes the magnitude of every terminal pair.
     - tests/test_stress.py, the case with the drain above the gate.
   * - 7
     - One LSUP edge draws 8 to 10 fC from VBIAS on either edge; sixteen loads on 320 fF drooped 0.26 to 0.34 V.
     - medium
     - 10 fC an edge, 8 loads per bias cell, at least 400 fF of decoupling.
     - droop_v of bench lsbias on the extracted LSBIAS_X1 with eight extracted LSUP_X1 loads, 0.091, 0.078 and 0.104 V at the typical, slow and fast corners, and lsbias_decoupling, 558, 517 and 593 fF (``signoff run signoff/ucross.toml`` at commit 967f680). tests/test_lsbias.py holds the droop and the decap just inside and outside their limits and the larger droop of the two edges in both orders (test_larger_droop_of_both_edges_in_both_orders), and the study "Hand comparisons of bench lsbias" compares the droop with eight times the charge of one load's edge over the decap (tests/test_lsbias_bench.py, test_comparison_with_the_edges_swapped_fails).
   * - 8
     - The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, and PDK is sky130A, so a deck stops at "Error opening osdi lib".
     - medium
     - The project's own .spiceinit names $PDK_ROOT/ihp-sg13g2.
     - tests/test_stress.py, one deck under PDK=sky130A that must run and one without the osdi lines that must fail.
   * - 9
     - 4 mA average through RTERM and GRBUF needs more contacts and vias than fit, and more than a 0.44 um VSS rail carries.
     - medium
     - RTERM_X1 and GRBUF_X8 are rated for 1 mA, with VDDQ and VSS straps over each GRBUF_X8.
     - Pending: bench rterm and the block's EM figure (plan:bench:rterm, plan:block:em).
   * - 10
     - The sketch's edges differ by 0.5 to 0.85 ns, which limits LSUP_X1 to 115 to 190 MHz with duty error under 10 percent.
     - medium
     - LSUP_X1's stretch row is 200 MHz at the slow corner; 480 MHz belongs to LSUPC_X1.
     - Pending: bench speed_lsup_x1 (plan:bench:speed_lsup_x1).
   * - 11
     - At ss, -40 C, VDD 1.32 V and VDDQ 3.6 V, INT rested at 2.22 V and N3 saw 1.735 V drain-source on a 20 ps rising edge of A, while the two CI corners of the time gave 1.39 and 1.21 V. The bench of commit 883f306, the last with the two-diode bias, gives 1.7357 V on N3 with INT at 2.225 V there (``signoff sim studies/pvt/pvt.toml stress_lsup_x1 --corner ss_1p32V_3p60V_m40C``).
     - high
     - The fast corner fast_1p32V_3p60V_m40C in the locked limits and a 75-point PVT sweep of the stress bench. LSBIAS_X1 now sets VBIAS with one long sg13_hv_pmos diode near its zero temperature coefficient point, fed by a chain of 18 sg13_hv_pmos with their gates on VDD, in place of the two diodes in weak inversion. INT at that point fell to 2.005 V (``make pvt`` at commit fa14ff4).
     - stress_lsup_x1 at all three corners in ``signoff run signoff/ucross.toml``, and the sweep table of studies/pvt/lsup_x1 (``make pvt`` at commit fa14ff4): at most 1.5378 V, N3 drain-source at ss, -40 C, 1.08 V and 3.6 V, and none of the 75 points over 1.65 V. The sweep with the early edges (``make pvt`` at commit 8586102) gives 1.5379 V there. The candidates tried are in studies/lsbias_pvt.
   * - 12
     - From the DC rest at the same cold point, N4 saw 1.671 V on the falling edge of A, and changing only one half of the cell left it over the limit. The run of commit 883f306 named under finding 11 gives 1.6494 V on N4 there, in rest_high.
     - medium
     - The bias change lowers INT1 and INT2 alike, and the sweep takes its figure from both edges after a DC rest (rest_low for N3, rest_high for N4).
     - The sweep table of studies/pvt/lsup_x1 names the worst device of each half at every point. In the sweep of commit fa14ff4 N3 peaks at 1.5378 V and N4 at 1.4694 V, both at ss, -40 C, 1.08 V and 3.6 V, and N4 there on the falling edge of A from the DC rest (rest_high in that point's stress.log). The sweep with the early edges at commit 8586102 gives 1.5379 and 1.4695 V at the same point.
   * - 13
     - At -40 C INT settles over 1 to 2 ms. The bench either stopped with "lengthen the holds", which drops the whole row from signoff's tables, or accepted INT a few mV short of rest and under-read the spike by 9 to 18 mV.
     - high
     - rest_low and rest_high start from the DC operating point, with a nodeset from the end of a settle run, and fail when a watched net moves by 1 mV in the first 5 us. Settling is judged against those rest values, and each settle run and each power sequence runs at most three times, with holds of 1, 4 and 16 times the base, before the bench fails without a figure. Each sweep point is its own signoff sim run, and a point with no value is recorded as not measured.
     - tests/test_stress.py (test_still_operating_point_passes, test_drifting_start_fails, test_still_limit_just_under_and_over, test_hold_that_ends_still_but_away_from_rest_is_not_settled, test_settling_to_rest_across_nets_and_phases_in_both_orders, test_sequence_that_settles_on_the_second_run, test_sequence_that_never_settles_fails_after_the_last_run) and tests/test_pvt.py (test_missing_result_file_is_not_measured, test_garbled_result_is_not_measured).
   * - 14
     - Second-review case 1 and a second reading: the flow buffers ports and repairs slow nets with sg13g2 cells on VDD. A kit buffer between LSUP_X1 and GRINV_X4 or on VBIAS puts more than 1.65 V on 1.2 V gates and passes DRC, LVS, routing and timing.
     - high
     - Protected nets are taken from the Liberty pin domains (related_power_pin VDDQ), every VBIAS net and every 3.3 V port. The flow leaves them alone, and the project's domain check fails the block on any kit pin there.
     - Pending: the domain check and its two planted faults (plan:check:domain, plan:fault:kit_buffer_3v3, plan:fault:kit_buffer_vbias).
   * - 15
     - lsbias_int (at most 1.95 V) bound every corner, but at the fast corner INT rests above 2.0 V while N3 stays near 1.45 V, so the row had no basis there.
     - medium
     - lsbias_int holds at the typical and slow corners only. At the fast corner and over the sweep the stress row bounds INT.
     - lsbias_int in signoff/ucross.toml names the two corners with its reason. Bench lsbias gives its figure on the extracted LSBIAS_X1. stress_lsup_x1 runs at all three corners, and the sweep at 75 points.
   * - 16
     - With VDDQ up and VDD at 0, VBIAS rests about 1.7 V above VSS. When VDD rises, the decap of LSBIAS_X1 on VDD lifts VBIAS about 0.39 V over its final value at the fast corner and INT1 with it, and an edge of A soon after puts N3 over the limit, while the bench waited for settling before the first edge after a supply came up. The bench with the early edges (commit e4abe09, ``make pvt`` at commit c311968) gives 1.6725 V on N3 at fast_1p32V_3p60V_m40C, 1.6031 V at the typical corner and 1.4789 V at the slow corner, and 21 of the 75 sweep points over 1.65 V, the worst 1.7200 V on N3 at ss, 125 C, 1.32 V and 3.6 V. Every point over the limit has VDDQ at 3.6 V. N4 reaches 1.6592 V at fs, -40 C, 1.32 V and 3.6 V.
     - high
     - stress_lsup_x1 puts edges of A, rising and falling, at 0.3, 1 and 3 us after the end of every rise of VDD with VDDQ up, after ramps of 50 ns and 1 us, in a VDDQ-first power-up and each time VDD returns. The hold with VDD off must leave VBIAS settled. The decap of LSBIAS_X1 is split, 15.6/5 um with 4 fingers to VDD and 9.2/5 um with 2 fingers to VSS (commit f03f365), so that VBIAS lands within 40 mV of its final value from 0.3 us after the ramp on, with one LSUP_X1 load.
     - early_50ns and early_1us of stress_lsup_x1 (tests/test_stress.py, test_early_edges_follow_every_rise_of_vdd) at all three corners in ``signoff run signoff/ucross.toml`` at commit ad3e6c1: 1.3502, 1.2227 and 1.4297 V at the typical, slow and fast corners, and 75 of 75 sweep points at most 1.5379 V (``make pvt`` at commit 8586102, and again with the extracted LSBIAS_X1 at commit 80d2079). The fault decap_on_vdd puts the whole decap back on VDD and must fail the stress row. In that run it gave 1.6725 V at the fast corner. With the layout of LSBIAS_X1 the fault patches layout and schematic alike, 26/5 um on VDD, and the stress bench takes the extracted cell, where it gave 1.654886 V (``signoff run signoff/ucross.toml`` in CI at commit 76a3d34), 4.9 mV over the limit: the cell's own wiring and well capacitance to VSS takes a little of the overshoot. The VBIAS step on a 50 ns rise of VDD at the fast corner, 0.804 V, against 0.768 V from the capacitive divider of the decaps (the decap and early decks of the LSBIAS_X1 bias studies at commit 18c998e).
   * - 17
     - At ss, -40 C, 1.08/3.6 V, a 3.6 V edge through Cc onto VBIAS and an edge of A 2 us later gave 1.541 V on N3 at 0, 1.551 V at 20 fF, 1.575 V at 40 fF and 1.698 V at 80 fF, and the cell stated no limit on such coupling. With eight extracted loads the study below gives 1.537, 1.547, 1.568 and 1.688 V at the same values (run review at commit 50f333d), and an edge of A 10 ns after the coupling edge is worse than one 2 us after.
     - medium
     - The specification states the cell's coupling budget, 8 fF in total from VDDQ-domain nets onto one VBIAS net with its eight loads. The block routes VBIAS with spacing or a shield and checks the budget on its extraction.
     - studies/vbias_coupling (coupling.py, tests/test_vbias_coupling.py), run cell_delay_10n_e7 at commit 8586102: 1.549318 V at 8 fF and 1.550253 V at 9 fF at ss_1p08V_3p60V_m40C. The block's check is pending (plan:check:vbias_coupling).
   * - 18
     - The specification gave LSBIAS_X1 a chain of sixteen, a 0.15/7.5 um diode and 21 to 78 nA, the candidate dropped for 99.8 nA at ff, -40 C, 1.08/3.6 V, while the netlist holds eighteen devices and a 0.15/8.5 um diode.
     - low
     - The LSBIAS_X1 section of the specification and its device table are written from cells/LSBIAS_X1.spice and the runs of the bias studies.
     - None beyond reading the section against the netlist.
   * - 19
     - With VDDQ off and VDD up, A and A_N of LSDN_X1 both sit at 0 V, NUP and NDN are off and Y floats. Leakage took Y of the review's sketch from 0 to 0.69 V in 1 ms at tt 25 C, where the first inverter drew 13 uA and X was undefined. No device is overstressed, so the stress row passes.
     - high
     - A weak keeper on Y (XMNK and XMPK, 0.15/0.5 um, gates on Y_N). The stress program measures, for every cell it runs, the current from the supply that stays on in each state with one supply off and the distance of X from the rail it held, with rows of the project's own (lsup_x1_off_current, lsdn_x1_off_current, lsup_x1_x_off_rail, lsdn_x1_x_off_rail). Bench lsbias gives the VDDQ current of LSBIAS_X1 with VDD off against the same rule (lsbias_off_current).
     - The four rows at the three corners in ``signoff run signoff/ucross.toml``, and the faults no_keeper and no_keeper_x (tests/faults/no_keeper.patch removes the keeper from schematic and layout), which must fail lsdn_x1_off_current and lsdn_x1_x_off_rail. tests/test_stress_supply.py holds the ratio just inside and past its limit, the worst state in both orders, the VDDQ-off current of LSDN_X1 against the sum of its devices' currents each simulated alone at its bias, and the keeperless copy, where Y settles at 0.68 V and the cell draws 7.13 uA. studies/lsdn_keeper gives the keeper's cost, 10 to 13 percent of delay. lsbias_off_current misses at every corner and stands in signoff/pending (ucross:spec:lsbias_off_current), and with it the logic item of LSBIAS_X1, for which bench lsbias stands in (ucross:logic:LSBIAS_X1/bench).
   * - 20
     - The flow extracts with OpenRCX, which grounds every coupling under its threshold and sees no net inside a cell, so short crossings and VBIAS routed beside the Metal2 inside LSUP_X1 or a GRINV_X4 output add coupling that no SPEF holds, and a check against the 8 fF budget would pass a block over it.
     - high
     - VBIAS is extracted flat from the routed GDS with Magic, inside cells included and with no threshold, every coupling to a net that holds a VDDQ-domain pin is summed, and the coupling that the extracted LSUP_X1 of the stress bench already holds is subtracted. VBIAS gets a spacing rule in the router and stays off Metal2 over VDDQ-domain cells.
     - Pending: the block's check and its planted VBIAS route (plan:check:vbias_coupling, plan:block:demonstrator).
   * - 21
     - OpenROAD's report_equiv_cells lists LSDN_X1 and LSUPREF_X1 as equivalent (both X = A) when the Liberty writes no cell_footprint. A swap by repair_timing, or a wrong instance in the Verilog, puts LSUPREF_X1's 1.2 V input inverter on a 3.3 V read-back net, and LVS, timing and a check of kit pins alone all pass it.
     - medium
     - Every library cell has its own cell_footprint and is dont_use and dont_touch in the Liberty, and the block's domain check compares each library pin's related_power_pin with the domain of its net, not only kit pins.
     - tests/test_char.py (test_every_committed_cell_has_its_own_footprint_and_is_kept_from_repair) on the committed Liberty of both corners, and signoff's liberty check, which reads it with OpenSTA and Yosys. Pending: the domain check and its cases with LSUPREF_X1 on the read-back net and LSDN_X1 on a 1.2 V output (plan:check:domain).
   * - 22
     - With two cells, ``make test`` took 1232 s on two cores, 737 s of it in the faults group, because each fault rebuilt every cell and ran the stress bench at every corner, and the stages still to come would not fit in 60 minutes.
     - medium
     - Each sign-off group's time is measured under ``taskset -c 0,1`` on every issue. A fault's build rebuilds only the cell that it patches (``make cells CELLS=LSUP_X1``, ``make cells extract CELLS=LSBIAS_X1``, ``make cells CELLS=LSDN_X1``), and a fault that names a spec row simulates that row alone. The block's faults will edit the routed netlist instead of running the flow again.
     - The group times in each issue's closing note.
   * - 23
     - The drain of N3 and of N4 sits at INT, so its junction to the bulk carries INT and the spike above it, up to 2.0 V at the fast corner, while lv_max_v takes the gate pairs and drain-source only. The kit's lv model cards give VDB_MAX and VSB_MAX of 1.6 V, the value that its hv cards give for devices whose drains sit at 3.3 V in the kit's own IO cells, so the card is no usable junction rating, and the kit publishes no other.
     - medium
     - The stress program prints junction_max_v, the largest drain-bulk or source-bulk magnitude of any 1.2 V device over the whole bench, beside lv_max_v, and names the device, pair and time in its log. Rows of the project's own at 1.6 V (lsup_x1_junction, lsdn_x1_junction).
     - The junction figure at the three corners and over the sweep (Specification, Junctions). lsdn_x1_junction is met. lsup_x1_junction misses at every corner and stands in signoff/pending (ucross:spec:lsup_x1_junction) until a junction rating is found or INT at rest is brought to 1.6 V at every point. tests/test_stress_supply.py holds the worst junction of two devices and of two pairs in both orders.
   * - 24
     - LSBIAS_X1's diode NWell, on VBIAS, lies 0.405 um from the cell's bottom edge. Across that rail the template lets another cell's VDDQ NWell come within 0.40 um, so the two NWells stand 0.805 to 0.975 um apart against the 1.80 um of NW.b1, and the VBIAS NWell lies 1.805 um from the nBuLay that the kit's deck draws under a wide VDDQ NWell, against 2.2 um of NBL.d. The template check takes every NWell off the side edges for VDDQ NWell and does not see it. signoff's abutment rows showed it once GRINV_X4 changed their sample (commit e2ff066).
     - medium
     - An NWell on any net other than VDDQ must keep 1.40 um from the top and bottom edges. LSBIAS_X1 is to be redrawn with its diode clear of the bottom edge and still NW.b1 from its chain's VDDQ NWell.
     - Pending: ucross:abutment:rows_7.56um/NW.b1 and ucross:abutment:rows_7.56um/NBL.d, which also hold the VDDQ NWells of two cells across a rail that the stacked rows take for different nets.
   * - case 2
     - Second-review case 2: stress and INT were never checked at high supply. At VDD 1.32 V and -40 C the diode-referenced bias raised INT above 2.0 V and N3 over the limit.
     - high
     - As finding 11. The case held for the first bias: 1.7357 V at ss, -40 C, 1.32 V and 3.6 V in the run of commit 883f306 named under finding 11.
     - As finding 11. The fast corner is a locked corner, and the sweep covers every pair of VDD and VDDQ at -40 C. In ``signoff run signoff/ucross.toml`` in CI at commit 9548c9d the stress rows and the locked rows of bench lsbias held at fast_1p32V_3p60V_m40C with the limits of the other corners: lv_max_v 1.4308 V for LSUP_X1 and 1.4130 V for LSDN_X1, the highest of the three corners for both, i_static_na 69.1 nA and droop_v 0.104 V.

The review's minor points are taken as follows. Pins sit on x = 0.48 k um and the block will set its own Metal2 tracks. The benches do not rely on gmin, which does not reach the OSDI models.
