Design review findings
======================

The design review of the architecture looked for failures in ordinary operation, in limits and mode changes, and in budgets, on schematic sketches before any cell was drawn. Each finding below carries its fix and the test or run that covers it. Where that test does not exist yet, the row names its entry in signoff/pending.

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
     - Pending: the GR cells, the project's guard-ring deck and its planted ring gap (plan:cell:GRINV_X4, plan:check:guard_ring, plan:fault:ring_gap).
   * - 4
     - Two stacked diodes at 50 nA set VBIAS near 3.0 V, INT settled at 2.37 V and N3 saw 1.85 V on the first rising edge after a hold.
     - high
     - INT window of the project's own (1.75 to 1.95 V at the typical corner, at most 1.95 V at every corner), held by LSBIAS_X1.
     - The stress row lsup_x1_stress at both corners with LSBIAS_X1 on the cell's VDD, and the faults cut_n3 and cut_n4, which must fail it. The INT rows lsbias_int and lsbias_int_typ wait for bench lsbias (plan:bench:lsbias).
   * - 5
     - With VDD off and an ideal VBIAS of 2.64 V, INT1 sat at 1.99 V with the cascode's gate at 0 V.
     - high
     - The stress deck holds LSBIAS_X1 on the LSUP's own VDD, and every LSBIAS_X1 shares VDD with the LSUP cells it feeds.
     - Bench stress_lsup_x1, whose supply steps include VDDQ first, VDD first and each supply turning off.
   * - 6
     - In the copy without N3, N1's gate-drain voltage is -1.9 V, which a signed maximum reports as a pass.
     - high
     - lv_max_v takes the magnitude of every terminal pair.
     - tests/test_stress.py, the case with the drain above the gate.
   * - 7
     - One LSUP edge draws 8 to 10 fC from VBIAS on either edge; sixteen loads on 320 fF drooped 0.26 to 0.34 V.
     - medium
     - 10 fC an edge, 8 loads per bias cell, at least 400 fF of decoupling.
     - Pending: droop_v of bench lsbias with eight extracted LSUP_X1 loads (ucross:spec:lsbias_droop).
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

The review's minor points are taken as follows. Pins sit on x = 0.48 k um and the block will set its own Metal2 tracks. The benches do not rely on gmin, which does not reach the OSDI models.
