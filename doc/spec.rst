ucross-level specification
==========================

ucross-level cells are double-height cells for IHP SG13G2 that sit in sg13g2_stdcell rows. A cell spans one row pair, with VSS on both outer rails, VDD on the middle rail and VDDQ on a Metal3 rail in the upper half, so that it abuts kit cells in either flip and other library cells in any order, except that LSBIAS_X1 fails the kit's DRC when placed directly above LSUP_X1, LSBIAS_X1 or GRINV_X4 (LSBIAS_X1 section).

Cell template
-------------

Every layout generator draws its cell on the template of layout/template.py, and ``make cells`` checks each cell's GDS against every row of this table with layout/template_check.py (the site's class and symmetry are LEF properties, written by layout/lef.py and not held by this check), which reads the values of NW.e, Gat.d and Cnt.c from the kit's rule deck data. A VDD NWell is an NWell that reaches a side edge of the cell.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - DoubleCoreSite, CLASS CORE, 0.48 by 7.56 um, SYMMETRY Y
   * - Cell width
     - a multiple of the site width
   * - VSS rails
     - Metal1, 0.44 um, centred on y = 0 and y = 7.56 um, full width
   * - VDD rail
     - Metal1, 0.44 um, centred on y = 3.78 um, full width
   * - VDDQ rail
     - Metal3, 0.80 um, centred on y = 5.67 um, full width
   * - Rail ties
     - Activ 0.30 um centred under the VSS rails across the full width (substrate ties) and under the VDD rail over every VDD NWell (NWell ties). An NWell tie runs to the side edge and stops short only within NW.e of a well edge inside the cell or within Gat.d of GatPoly that crosses the rail, and it holds at least one contact. Every contact in a tie is centred on x = 0.24 + 0.48 k um, and every such x at which a contact fits in the tie's Activ with the Cnt.c enclosure holds one.
   * - VDD NWell at a side edge
     - y from 1.75 to 5.81 um, 0.24 um beyond the edge, as two rows of sg13g2_stdcell
   * - VDDQ NWell
     - at least 2.04 um from both side edges and 0.40 um from top and bottom
   * - ThickGateOx
     - at least 0.43 um from every cell edge
   * - Signal pins
     - Metal1, each crossed by at least two Metal2 tracks on x = 0.48 k um where a Via1 fits in the pin with its end-cap enclosure, clear of the cell's own Metal2
   * - Metal3
     - the VDDQ rail only

The VDDQ NWell keep-out is rule NW.b1 of the SG13G2 Layout Rules (1.80 um between NWells of different nets) plus the overhang of a kit cell's NWell, and rule NW.f (substrate ties under the VSS rails). The ThickGateOx keep-out lets two abutted cells keep TGO.e and every cell keep TGO.b to a kit cell's Activ. In LSUP_X1 the A input crosses the VDD rail in GatPoly at x = 1.25 um, so its NWell tie ends at x = 1.18 um, Gat.d from the poly, in a VDD NWell that ends at 1.43 um.

Guard rings
-----------

Every device of a GR cell is an sg13_hv device under ThickGateOx inside two guard rings, as Fig. 12 of "Level Shifters for High-Speed 1-V to 3.3-V Interfaces in a 0.13-um Cu-Interconnection/Low-k CMOS Technology" recommends. An NMOS sits in a P+ ring tied to VSS, which lies in an N+ ring in NWell tied to VDDQ. A PMOS sits in its VDDQ NWell inside an N+ ring tied to VDDQ, which lies in a P+ ring tied to VSS. The VDD rail crosses every ring, so the ring's Metal1 stops 0.18 um short of the rail on both sides and its Activ runs on under the rail without contacts, carrying the ring's net across. The N+ rings reach the VDDQ rail through Via1, Metal2 and Via2 stacks, and the inner P+ ring of an NMOS reaches the top VSS rail through Metal2 jumpers. An outer ring may be joined to other ties of its type, such as the substrate ties of both VSS rails, widened under a PMOS column and joined by two vertical segments.

The project's guard-ring deck checks these rules on every device of a cell:

.. code-block:: none

   klayout -b -r layout/guard_ring.drc -rd gds=build/gds/GRINV_X4.gds -rd cell=GRINV_X4

``make rings`` runs it on every cell of GR_CELLS, reading build/gds/CELL.gds and stopping at the first cell that fails, and ``make test`` runs it after pytest and before the sign-off.

The deck takes a device to be Activ crossed by GatPoly, an NMOS to be a device outside pSD and a PMOS a device under pSD inside NWell. Ring Activ is any other Activ outside ThickGateOx, P+ under pSD and N+ outside it. A device lies in a closed ring when it sits in a hole of the merged ring Activ of one type and a band of the ring width round that hole is wholly ring Activ of that type. The smallest such hole is the inner ring, and the smallest hole of the other type round the inner ring's hole is the outer ring. A ring may be wider than the band, and several devices may share one inner ring. The width, Metal1, contact and tie rows are judged on that band, so that a ring joined to other ties is not held to the shape of the whole tie.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Layout rules
     - Reported as
   * - Gate oxide
     - every device wholly under ThickGateOx
     -
     - thin_device
   * - Device
     - every device an NMOS or a PMOS
     -
     - device_type
   * - Rings of an NMOS
     - inner P+ ring, outer N+ ring
     -
     - inner_ring, outer_ring
   * - Rings of a PMOS
     - inner N+ ring in the PMOS's own NWell, outer P+ ring
     -
     - inner_ring, pmos_nwell, outer_ring
   * - Ring Activ width
     - at least 0.40 um all the way round, one contact row
     - Cnt.c, Act.a
     - ring_width
   * - Inner ring Activ to device Activ
     - at least 0.54 um
     - TGO.a, TGO.b, pSD.i1, pSD.j1
     - ring_device_space
   * - Inner ring Activ to outer ring Activ
     - at least 0.86 um
     - NW.e, NW.f
     - ring_ring_space
   * - NWell enclosure of an N+ ring
     - at least 0.24 um, over the whole merged Activ of the ring
     - NW.e
     - nwell_enclosure
   * - Ring Metal1
     - covers the ring's Activ outside the VDD band (y = 3.38 to 4.18 um), on the ring's own net
     - M1.a, M1.b
     - ring_metal1
   * - Ring contacts
     - every point of the ring's Activ outside the VDD band within 0.60 um of a contact on the ring, and no contact on the ring inside the band
     - Cnt.a, Cnt.b
     - ring_contact
   * - Tie
     - P+ rings on net VSS, N+ rings on net VDDQ
     -
     - tie

The 0.86 um from ring to ring is the value that the architecture derived from NW.e1 and NW.f1 inside ThickGateOx. The rings lie outside ThickGateOx, where NW.e and NW.f need only 0.48 um, and the library keeps 0.86 um between every pair of rings.

Nets are traced from the ring Activ through Cont, Metal1, Via1, Metal2, Via2 and Metal3 to the labels on Metal1 (8/25) and Metal3 (30/25). The Activ of a ring is a conductor and device Activ is not. A net with two different labels carries both names (VDD,VSS, for example) and fails the tie row.

Each violation is one line of cell, rule, place and text, the place being the box of the violation in um as (left, bottom; right, top). A summary line of the violation, device and ring counts follows, and the exit status tells the outcome.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - no violation
   * - 1
     - at least one violation
   * - 2
     - the cell cannot be checked: no gds or cell argument, no such file, a file that KLayout cannot read, no such cell in it, or no device under ThickGateOx. The reason is printed on standard error.
   * - 3
     - an error inside the deck

With -b and -r, KLayout 0.30.8 exits with the status that the script passes to Ruby's exit, and with 1 after an exception that the script does not catch. On the synthetic GRINV_X4 of tests/test_guard_ring.py, at commit 7d5e099, the deck's own work, from the start of the script to its exit, took 0.4 to 0.6 s in six runs. A whole klayout run took 2.7 to 3.9 s, most of it KLayout's start-up, as an empty script took 2.5 to 4.0 s on the same shared machine.

The deck has these limits:

- The spacings checked are those of an inner ring to its devices and to its outer ring. Every other spacing is left to the kit's deck.
- When a device's inner ring is missing, its outer ring is taken to be the smallest hole of the outer type that still leaves room for an inner ring, 1.80 um all round the device. A ring of the wrong type close round the device is then reported only as the missing inner ring, and an outer ring nearer than 1.80 um is reported missing as well.
- Metal1 and contacts are checked on the band round the hole only, not on a wider part of the ring.
- The 0.60 um reach is measured to a 64-sided polygon drawn round the circle, so a point up to about 2 nm beyond it can pass. In a trial with the two contacts of the reach test a ring edge 0.6011 um from both passed and one 0.6021 um from both failed. The test cases at 0.5991 um (passes) and 0.6040 um (fails) stay clear of that.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - VDD (V)
     - VDDQ (V)
     - Temperature (C)
   * - typ_1p20V_3p30V_25C
     - tt
     - typ
     - 1.20
     - 3.30
     - 25
   * - slow_1p08V_3p00V_125C
     - ss
     - wcs
     - 1.08
     - 3.00
     - 125
   * - fast_1p32V_3p60V_m40C
     - ff
     - bcs
     - 1.32
     - 3.60
     - -40

Every row below must hold at every corner on the netlist extracted from the layout, unless it names its corners. Liberty is written for the typical and slow corners only.

LSUP_X1
-------

LSUP_X1 is the protected level-up shifter of Fig. 6 of "Level Shifters for High-Speed 1-V to 3.3-V Interfaces in a 0.13-um Cu-Interconnection/Low-k CMOS Technology", with X = A. The 1.2 V switches N1 and N2 take A and its complement. Each carries a 1.2 V cascode (N3, N4) with its gate on VDD and above it a 3.3 V clamp (NA1, NA2) with its gate on VBIAS. The clamps' drains LSDR1 and LSDR2 are held by the cross-coupled 3.3 V PMOS pair P1 and P2, and a 3.3 V inverter on VDDQ drives X from LSDR1. The kit has no zero-Vt device, so the clamp gates are held at VBIAS from LSBIAS_X1 instead of taking the input as in the paper's Fig. 5(a).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
     - Function
   * - A
     - input
     - VDD
     - Metal1
     - data in
   * - VBIAS
     - input
     - about 2.4 V
     - Metal1
     - clamp gate bias, from an LSBIAS_X1 that shares the cell's VDD
   * - X
     - output
     - VDDQ
     - Metal1
     - X = A
   * - VDD
     - power
     - 1.2 V
     - Metal1 rail
     -
   * - VDDQ
     - power
     - 3.3 V
     - Metal3 rail
     -
   * - VSS
     - ground
     - 0 V
     - both Metal1 outer rails, joined in the block
     -

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
   * - input inverter
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 1.00/0.13
   * - N1, N2 (switches)
     - sg13_lv_nmos
     - 2.0/0.13
   * - N3, N4 (cascodes, gate VDD)
     - sg13_lv_nmos
     - 2.0/0.13
   * - NA1, NA2 (clamps, gate VBIAS)
     - sg13_hv_nmos
     - 2.0/0.45
   * - P1, P2 (cross-coupled load)
     - sg13_hv_pmos
     - 0.30/0.45
   * - output inverter
     - sg13_hv_nmos, sg13_hv_pmos
     - 1.0/0.45, 2.0/0.45

The sizes are the start values of the architecture. The cell is 21 sites wide.

Stress
~~~~~~

No terminal pair of a 1.2 V device may see more than 1.65 V in magnitude (the SG13G2 Process Specification, section 2.1, states VGS at most 1.65 V for the 1.2 V devices). The figure is ``stress_lsup_x1.lv_max_v``, the largest of \|Vgs\|, \|Vgd\|, \|Vgb\| and \|Vds\| of every sg13_lv device of the cell and of its bias cell, over toggling at several rates, long static holds, the supply steps of both power-up orders and edges of A soon after VDD rises. It is a locked row.

The limit holds wherever the cell may be used, not only at the three corners. LSUP_X1 with LSBIAS_X1 is designed for lv_max_v at most 1.55 V, 100 mV under the limit, at every point of the PVT sweep: tt, ff, ss, fs and sf, -40, 25 and 125 C, and the supply pairs (VDD, VDDQ) of (1.08, 3.0), (1.20, 3.3), (1.32, 3.6), (1.08, 3.6) and (1.32, 3.0) V. ``make pvt`` runs stress_lsup_x1 at each of the 75 points as its own signoff sim run and writes studies/pvt/lsup_x1/README.md. The sweep with the early edges of A, at commit 8586102, gave at most 1.5379 V, on N3 at ss, -40 C, 1.08 V and 3.6 V on the first edge after a DC rest, and at most 1.4695 V on N4 at the same point, with every point measured. The largest figure of an early edge was 1.4818 V, at ss, 25 C, 1.08 V and 3.6 V after a 1 us ramp of VDD, and an early edge gave a point's figure at 14 of the 75 points. That sweep took the schematic of LSBIAS_X1. With the extracted LSBIAS_X1 (``make pvt`` at commit 80d2079), every point was measured and the largest figure was 1.5379 V at the same point, and 1.5121 V at fs, -40 C, 1.08 V and 3.6 V, where ngspice stalled on the latch as VDDQ returned until the bench's fourth run, trap at 5 ns, ran through.

The cases of the bench that follow a long hold start from the DC operating point, with the supplies at their final values and A static, and the bench fails when INT1, INT2, M1, M2 or VBIAS moves by 1 mV or more in the first 5 us. Settling is judged against those rest values. Each settle run and each power sequence runs at most three times, with holds of 1, 4 and 16 times the base, and the bench gives no figure from a run in which a watched net has not settled. The bench runs ngspice at its default reltol of 1e-3. At the sweep's worst point, ss_1p08V_3p60V_m40C, the whole bench was run again with tighter tolerances (``make pvt POINTS=ss_1p08V_3p60V_m40C JOBS=1 SPICE_OPTIONS="method=gear reltol=1e-6"`` and the same with 1e-7, at commit 2c15c17). The N3 figure rose by 3.4 and 4.0 mV and the N4 figure moved by at most 1.0 mV, as the table shows. No other point was run at a tighter tolerance, so the figures of the sweep may read a few mV low.

.. list-table:: stress_lsup_x1 at ss_1p08V_3p60V_m40C and three tolerances
   :header-rows: 1

   * - reltol
     - lv_max_v, N3 (V)
     - N4 half (V)
   * - 1e-3, the bench's default (sweep of commit fa14ff4)
     - 1.537790
     - 1.4694
   * - 1e-6
     - 1.541187
     - 1.4693
   * - 1e-7
     - 1.541802
     - 1.4704

A core may switch A as soon as VDD is up, while VBIAS still moves after its rise. With VDDQ up, the bench therefore puts a 20 ps edge of A at 0.3, 1 and 3 us after the end of every rise of VDD, rising for the N3 half and falling for the N4 half, after VDD ramps of 50 ns (early_50ns) and 1 us (early_1us). Each early edge follows its own rise of VDD, the first in a VDDQ-first power-up and the others each time VDD returns after being off, and every hold with VDD off must end with VBIAS settled. The hold after each early edge follows the settling rules above. No limit on the VDD ramp rate or on the time at which A may switch is put on the user. At reltol 1e-6 the early edges read 1.4700 V against 1.4676 V at fs, 25 C, 1.08 V and 3.6 V, where an early edge gives the point's figure, and the same 1.4296 V at the fast corner (``signoff sim`` of the configuration that ``studies/pvt/corners.py --spice-options "method=gear reltol=1e-6"`` writes, at commit 8586102). No other point was run at a tighter tolerance.

Every one of INT1, INT2, M1 and M2 that the schematic of LSUP_X1 holds must keep its name in the netlist under test, so a label lost in the layout fails the bench. A net that a fault copy removes from the schematic and the layout alike is not watched, and the bench log names it.

The bench also prints junction_max_v and the figures of the states with one supply off, which are described under Junctions and Supply-off states below. The sweep of commit f37b416 (``make pvt``, studies/pvt/lsup_x1) gives them at every point and repeats lv_max_v at every point to the digits printed, at most 1.5379 V.

The table below compares the two-diode bias with LSBIAS_X1 as it stood before the early edges of the stress bench, with its whole decap on VDD. The split of that decap is compared under LSBIAS_X1.

.. list-table:: LSUP_X1 with the two-diode bias and with LSBIAS_X1 before the early edges
   :header-rows: 1

   * - Figure
     - Two-diode bias
     - LSBIAS_X1
     - Run
   * - area (um2)
     - 76.2
     - 76.2
     - 21 sites of 0.48 um by 7.56 um, layout unchanged
   * - delay, A rising, typical (ps)
     - 155.4
     - 156.4
     - studies/lsup_timing, delay_typ decks at commit 7533195, extracted LSUP_X1, 10 fF
   * - delay, A falling, typical (ps)
     - 612.0
     - 607.9
     - studies/lsup_timing, delay_typ decks
   * - lowest VDD that switches, slow corner (V)
     - 0.60
     - 0.60
     - studies/lsup_timing, lowvdd_slow decks, 50 mV steps
   * - INT1 at rest, typical, slow and fast (V)
     - 1.852, 1.547, 2.038
     - 1.803, 1.592, 1.990
     - int1_rest_v of stress_lsup_x1, signoff sim at commit 0ebfbc2 for the two-diode bias and ``signoff run signoff/ucross.toml`` at commit 9cbdd05 for LSBIAS_X1
   * - lv_max_v, typical, slow and fast (V)
     - 1.387, 1.210, 1.452
     - 1.340, 1.204, 1.433
     - as the row above
   * - lv_max_v over the PVT sweep (V)
     - 1.7817 (7 of 75 points over 1.65 V)
     - 1.5378 (none over)
     - two-diode bias: schematic decks of studies/lsbias_pvt; LSBIAS_X1: make pvt on the extracted cell at commit fa14ff4 (07d4a6c gave the same figures)
   * - spread of INT at rest over the PVT sweep (V)
     - 0.877
     - 0.471
     - as the row above

LSBIAS_X1
---------

LSBIAS_X1 holds the clamp gates of up to eight LSUP_X1 inputs on one VBIAS net and must share VDD with every LSUP it feeds, because VBIAS is referred to VDD and must fall with it. A chain of eighteen sg13_hv_pmos of 0.15/9 um in series, with their gates on VDD, feeds VBIAS from VDDQ. Three sg13_hv_pmos of 0.15/8.5 um in series, with their gates on VDD and their NWell on VBIAS, form one diode from VBIAS to VDD. At the chain's current of 19 to 89 nA over the PVT sweep the diode works near its zero temperature coefficient point, so VBIAS - VDD changes by about 0.1 V from -40 C to 125 C. Two sg13_hv_nmos decaps hold VBIAS, XMCD with its source and drain on VDD and XMCS with its source and drain on VSS. One LSBIAS_X1 serves at most eight LSUP_X1 inputs, which all sit on its VDD.

The layout is 125 sites wide, 60.00 by 7.56 um (453.6 um2), and is drawn by layout/lsbias_x1.py without the kit's PCells. The decaps take the left 26 um. One VBIAS gate, 5 um long, runs across XMCS and XMCD, with their source and drain rows above and below it. XMCS is strapped to both VSS rails and XMCD to the VDD rail over the gate, and the gate is contacted beside XMCD, below the VDD rail. The chain is one Activ strip 0.15 um wide, folded into six rows under three gate columns of 9 um, in a VDDQ NWell in the upper half. The diode is one row under three gate columns of 8.5 um in its own NWell on VBIAS in the lower half. That NWell lies 0.405 um from the bottom edge, so LSBIAS_X1 placed directly above LSUP_X1, LSBIAS_X1 or GRINV_X4 fails the kit's DRC (NW.b1, and NBL.d above LSUP_X1 or LSBIAS_X1). Each NWell has a tie at both ends, so that no P+ Activ lies more than 20 um from one (LU.a). The 21 PMOS gates hang from one poly bus that is contacted under the VDD rail. VBIAS leaves the chain on Metal2 across the VDD rail at x = 27.96 um, and the VBIAS pin is on Metal1 at y = 1.05 to 1.31 um, from x = 26.15 to 28.61 um.

.. list-table:: Devices of cells/LSBIAS_X1.spice
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Role
   * - XMS1 to XMS18
     - sg13_hv_pmos
     - 0.15/9, 1 each, in series
     - current source from VDDQ, gates on VDD
   * - XMP1 to XMP3
     - sg13_hv_pmos
     - 0.15/8.5, 1 each, in series
     - diode from VBIAS to VDD, gates on VDD, NWell on VBIAS
   * - XMCD
     - sg13_hv_nmos
     - 15.6/5, 4
     - decap, gate on VBIAS, source and drain on VDD
   * - XMCS
     - sg13_hv_nmos
     - 9.2/5, 2
     - decap, gate on VBIAS, source and drain on VSS

While VDD is off and VDDQ is up, the chain's gates sit at 0 V, its current rises to 198 nA at the fast corner and the diode holds VBIAS 1.50 to 1.70 V above VSS. When VDD returns, the capacitive divider of the decaps lifts VBIAS by the VDD share of its capacitance times the VDD step, and VBIAS must rise by 0.61 to 0.66 times VDD to land on its final value. A decap wholly on VDD has a share of about 0.96 and lifted VBIAS up to 0.44 V over its final value, and INT with it, which then took tens of microseconds to come back (Design review findings, finding 16). XMCD holds about five eighths of the gate area and XMCS the rest, so VBIAS lies within 40 mV of its final value from 0.3 us after a VDD ramp on, with one LSUP_X1 load, at every point that the bias study ran. With eight loads VBIAS lands lower and is not within 40 mV 0.3 us after the ramp. XMCD keeps its plate on VDD, so that VBIAS still falls at once when VDD falls and pulls INT1 down with it.

At the fast corner the divider of the decaps' own capacitance, taken from AC runs at the two operating points, gives a VBIAS step of 0.768 V for a 1.32 V rise of VDD in 50 ns, against 0.804 V in the transient, and 1.242 V against 1.273 V for the whole decap on VDD (the decap and early decks of the LSBIAS_X1 bias studies at commit 18c998e). The transient step is the larger in both, because the gates of the chain and the diode also sit on VDD.

.. list-table:: LSBIAS_X1 with its whole decap on VDD and with the split decap
   :header-rows: 1

   * - Figure
     - Decap on VDD
     - Split decap
     - Run
   * - lv_max_v of stress_lsup_x1 with the early edges, typical, slow and fast (V)
     - 1.6031, 1.4789, 1.6725
     - 1.3502, 1.2227, 1.4297
     - decap on VDD: ``signoff sim signoff/ucross.toml stress_lsup_x1`` at commit e4abe09; split: ``signoff run signoff/ucross.toml`` at commit ad3e6c1
   * - lv_max_v over the PVT sweep with the early edges (V)
     - 1.7200 (21 of 75 points over 1.65 V)
     - 1.5379 (none over 1.55 V)
     - ``make pvt`` at commits c311968 and 8586102 (studies/pvt/lsup_x1)
   * - largest figure of an early edge over the sweep (V)
     - 1.7200
     - 1.4818
     - as the row above
   * - N3 on the early edges, schematic, worst of the bias study's seven points (V)
     - 1.749
     - 1.476
     - early decks of the LSBIAS_X1 bias studies at commit 18c998e
   * - VBIAS step on a 50 ns rise of VDD, fast corner (V)
     - 1.273
     - 0.804
     - early deck, commit 18c998e
   * - N3 gate-drain on a 10 ns fall of VDD, typical, slow and fast (V)
     - 1.220, 1.085, 1.264
     - 1.224, 1.145, 1.265
     - plate decks, commit 18c998e
   * - start-up, supplies together, typical, slow and fast (us)
     - 15.7, 25.0, 10.1
     - 21.5, 34.5, 13.7
     - rest decks, commits 7533195 and 18c998e
   * - decoupling on VBIAS, typical, slow and fast (fF)
     - 530, 481, 570
     - 524, 485, 557
     - decap decks, commits 7533195 and 18c998e
   * - decap gate area (um2)
     - 130
     - 124
     - W times L of the netlists
   * - coupling budget onto VBIAS, A 10 ns after the coupling edge, reltol 1e-7 (fF)
     - 9
     - 8
     - studies/vbias_coupling, runs delay_10n_e7 at commit 50f333d and cell_delay_10n_e7 at commit 8586102

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VBIAS
     - output
     - VDD + 1.2 V at the typical corner
     - clamp gate bias, to the VBIAS pin of at most eight LSUP_X1
   * - VDD
     - power
     - 1.2 V
     - must be the VDD of every LSUP fed
   * - VDDQ
     - power
     - 3.3 V
     -
   * - VSS
     - ground
     - 0 V
     -

INT at rest is VBIAS less the gate-source voltage of a clamp that carries only the switch leakage, which stays between about 0.52 and 0.67 V over process and temperature. INT therefore follows VBIAS, and the flat VBIAS - VDD of this cell keeps INT within the window below.

.. list-table:: INT window
   :header-rows: 1

   * - Figure
     - Corner
     - Min
     - Max
   * - INT1 and INT2 of an LSUP_X1 load at rest (V)
     - typ_1p20V_3p30V_25C
     - 1.75
     - 1.95
   * - INT1 and INT2 of an LSUP_X1 load at rest (V)
     - slow_1p08V_3p00V_125C
     -
     - 1.95

The upper edge keeps N3 clear of the stress limit on the first rising edge of A after a long hold at the typical and slow corners (Design review findings, finding 4). Below the lower edge, a copy without N3 no longer overstresses N1, and the faults cut_n3 and cut_n4 could pass. The window does not apply at the fast corner, where the stress row alone bounds INT.

.. list-table:: Locked rows of the bias
   :header-rows: 1

   * - Figure
     - Limit
   * - current from VDDQ with both supplies up (nA)
     - at most 100
   * - VBIAS within 50 mV of its final value after both supplies are up (us)
     - at most 100
   * - VBIAS droop when eight LSUP_X1 loads switch together, either edge (V)
     - at most 0.25

Bench lsbias (benches/lsbias.py) judges these rows, the INT window and the project's own row lsbias_decoupling, which asks for at least 400 fF on VBIAS. It holds one LSBIAS_X1 on its own VDDQ source and eight LSUP_X1 on one VBIAS net, all on the bias cell's VDD, each with 10 fF on X. The loads come from the netlist named by ``--load``, build/extracted/LSUP_X1.spice in signoff/ucross.toml, and the log names both netlists with their title lines. Every deck starts with both supplies at 0 V and ramps them up in 1 us, because with eight loads ngspice's DC operating point fails and its transient fallback starts VBIAS low (Design review findings, simulator notes of the third review). Three runs take the three power-up orders: both supplies together, VDD first and VDDQ first, with the second supply 20 us after the first. In the first run A of every load rises at 200 us and falls at 300 us, each in 20 ps, and the first load takes VBIAS through a 0 V source that measures its charge.

.. list-table:: Figures of bench lsbias
   :header-rows: 1

   * - Figure
     - Measurement
   * - int_v
     - INT1 of the first load at 200 us, with A low, and INT2 at 300 us, with A high, printed once each
   * - vbias_v
     - VBIAS at 200 us
   * - i_static_na
     - current of the bias cell's own VDDQ source at 200 us
   * - startup_us
     - time from both supplies up to VBIAS staying within 50 mV of its value at 200 us, the latest of the three orders
   * - droop_v
     - VBIAS just before an edge of A less its lowest value after it, the larger of the rising and the falling edge
   * - decap_ff
     - capacitance of the small-signal admittance on VBIAS at 10 MHz, LSBIAS_X1 alone at its DC operating point with the supplies as AC ground

A value counts as at rest only if it moved by less than 1 mV (1 nA for the current) over the 50 us before it is read. The DC operating point of the cell alone must put VBIAS within 1 mV of the rest with the loads. A value that is not still, a load whose X does not follow A, a missing or garbled netlist, a failed measurement or an ngspice failure stops the bench with a message and no figure. The time step is bounded by counts: the maximum step is a two-thousandth of the 200 us hold, a ramp takes at least 50 steps, and the 200 ps after an edge of A take steps of 1 ps and the next 4.8 ns steps of 10 ps. A run that stops with a time step too small is run again with maximum steps of 0.7 and 0.5 times that. The bench uses ngspice's gear method at the default tolerances.

The table gives the figures of bench lsbias on the extracted LSBIAS_X1 with eight extracted LSUP_X1 loads, from ``signoff run signoff/ucross.toml --only spec,drc,lvs,lef,pex,abutment,original -j 3`` at commit 967f680. Every row holds at all three corners. The droop, start-up and static current are compared with hand calculations in the study "Hand comparisons of bench lsbias".

.. list-table:: Bench lsbias on the extracted LSBIAS_X1
   :header-rows: 1

   * - Figure
     - typ_1p20V_3p30V_25C
     - slow_1p08V_3p00V_125C
     - fast_1p32V_3p60V_m40C
   * - INT1 and INT2 at rest (V)
     - 1.8033
     - 1.5922
     - 1.9904
   * - VBIAS at rest (V)
     - 2.3832
     - 2.1580
     - 2.5669
   * - current from VDDQ (nA)
     - 37.38
     - 18.69
     - 69.09
   * - start-up, supplies together, VDD first and VDDQ first (us)
     - 25.16, 24.24, 0.76
     - 40.27, 39.89, 4.01
     - 15.93, 15.42, 1.15
   * - droop, A rising and A falling (V)
     - 0.0796, 0.0906
     - 0.0689, 0.0783
     - 0.0888, 0.1042
   * - decoupling on VBIAS, cell alone (fF)
     - 557.5
     - 517.1
     - 592.9

Against the schematic of LSBIAS_X1 (``signoff sim ... --schematic`` at commit f535e1d), extraction leaves INT, VBIAS and the current unchanged in the digits printed, adds 20 to 36 fF on VBIAS (536.8, 496.6 and 572.1 fF on the schematic), lengthens the start-up by 1.1 to 1.6 us (24.10, 38.62 and 15.29 us) and lowers the droop by 2 to 4 percent (0.0935, 0.0814 and 0.1065 V on the falling edge). The rest and decap decks of the bias studies, with one schematic LSUP_X1 load and 100 ps edges, gave start-up times of 21.5, 34.5 and 13.7 us on the schematic, which the eight loads' clamp gates lengthen here. The droop deck, with eight schematic loads, gave 0.117, 0.102 and 0.127 V on the falling edge, and bench lsbias run by hand at commit f535e1d with ``--load cells/LSUP_X1.spice`` gave 0.113, 0.100 and 0.127 V. The extracted loads draw 16 to 20 percent less charge an edge from VBIAS than the schematic ones, about 6 fC at the typical corner against the 10 fC of the budget.

With the extracted LSBIAS_X1 in place of its schematic, stress_lsup_x1 gives 1.4308 V at the fast corner (``signoff sim signoff/ucross.toml stress_lsup_x1 --corner fast_1p32V_3p60V_m40C`` at commit 0df6ae5), against 1.4297 V with the schematic.

Coupling budget
~~~~~~~~~~~~~~~

VBIAS settles through tens of nanoamps, so charge coupled onto it stays for microseconds in the cold, and INT, lifted through the clamps, falls back only by leakage. The total coupling capacitance from VDDQ-domain nets onto one VBIAS net, with its eight loads, must therefore be at most 8 fF. This is the largest that kept lv_max at most 1.55 V at the sweep's worst point, ss_1p08V_3p60V_m40C, with a 3.6 V edge of 100 ps through the coupling and an edge of A on all eight loads 10 ns later, at reltol 1e-7: 1.549318 V at 8 fF and 1.550253 V at 9 fF (studies/vbias_coupling, run cell_delay_10n_e7 at commit 8586102). With the extracted LSBIAS_X1 in place of its schematic, the same two values gave 1.549148 and 1.550084 V (run extracted_delay_10n_e7 at commit 3d7101e), so the budget stands. A later edge of A allows more, 19 fF at 2 us and 35 fF at 10 us for the decap before the split, whose budget at 10 ns was 9 fF (same study, commit 50f333d). At some 0.1 fF per um of minimum-spaced Metal2, 8 fF is about 80 um of parallel run, so the block routes VBIAS with spacing or a shield and checks the budget on its extraction (plan:check:vbias_coupling in signoff/pending). More decap buys little: 1.5 and 2 times the first split's decap raised the budget at 10 ns by 4 and 8 fF, for 62 and 124 um2 more gate area, at reltol 1e-6.

LSDN_X1
-------

LSDN_X1 is the NMOS-only level-down shifter of Fig. 5(b) of the paper, with X = A. A 3.3 V inverter on VDDQ makes A_N from A. NUP, an sg13_hv_nmos with its drain on VDD and its gate on A, pulls the middle node Y up to VDD, and NDN, an sg13_hv_nmos with its gate on A_N, pulls Y down. Both gates swing to VDDQ, so both devices work in their linear region and the circuit has no lower limit on VDD. Two 1.2 V inverters buffer Y to X through Y_N. No 1.2 V device sees more than VDD and its overshoot.

With VDDQ off and VDD up, A and A_N both sit at 0 V and nothing but leakage sets Y. Without a keeper Y rises towards mid-rail within a millisecond, and the first inverter draws microamperes (Design review findings, finding 19). A weak 1.2 V keeper, XMNK and XMPK with their gates on Y_N, holds Y at the rail that A left for as long as VDD stays up. NUP and NDN overpower it with gates at VDDQ. The keeper costs 10 to 13 percent of delay (studies/lsdn_keeper).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
     - Function
   * - A
     - input
     - VDDQ
     - Metal1
     - data in
   * - X
     - output
     - VDD
     - Metal1
     - X = A
   * - VDD
     - power
     - 1.2 V
     - Metal1 rail
     -
   * - VDDQ
     - power
     - 3.3 V
     - Metal3 rail
     -
   * - VSS
     - ground
     - 0 V
     - both Metal1 outer rails, joined in the block
     -

.. list-table:: Devices of cells/LSDN_X1.spice
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Role
   * - XMNI, XMPI
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.5/0.45, 1.0/0.45
     - input inverter on VDDQ, A_N
   * - XNUP
     - sg13_hv_nmos
     - 1.0/0.45
     - pulls Y up to VDD, gate A
   * - XNDN
     - sg13_hv_nmos
     - 1.0/0.45
     - pulls Y down, gate A_N
   * - XMN1, XMP1
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.5/0.13, 1.0/0.13
     - first inverter, Y_N
   * - XMNK, XMPK
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.15/0.5, 0.15/0.5
     - keeper on Y, gates on Y_N
   * - XMN2, XMP2
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.0/0.13, 2.0/0.13
     - output inverter, X

The layout is 17 sites wide, 8.16 by 7.56 um (61.7 um2), and is drawn by layout/lsdn_x1.py with the kit's device PCells. The 1.2 V devices stand in a column at the left edge in kit-like rows: the first inverter and the keeper below the VDD rail, the output inverter above it with two fingers each, the PMOS devices in the VDD NWell of the template (x from -0.24 to 1.94 um). NDN and NUP share the Y diffusion below the VDD rail, and the input inverter stands above it, XMPI in a VDDQ NWell from x = 3.80 to 6.04 um, which keeps 1.86 um from the VDD NWell and 2.12 um from the right edge, with its tie on VDDQ. One ThickGateOx region from x = 3.80 to 7.68 um covers the 3.3 V devices. VDDQ comes down from the Metal3 rail through two Via2 and Via1 stacks at x = 4.66 and 5.18 um. A, A_N and Y_N cross the VDD rail on gate poly, so the cell has no Metal2 across the rail and the block's VDD via stacks need not avoid it. The A pin is on Metal1 at y = 2.95 to 3.21 um from x = 3.19 to 4.125 um, the X pin at y = 5.60 to 5.86 um from x = 0.80 to 1.65 um.

Stress
~~~~~~

The stress program runs LSDN_X1 with its own table (``--circuit lsdn``) on the extracted netlist. A swings to VDDQ, single edges of A take 10 and 20 ps, and A toggles in bursts at 50 MHz with 1 ns edges, at 250 MHz with 100 ps edges and at 1000 MHz with 20 ps and with 10 ps edges. The table holds both power-up orders and each supply falling in 2 us and in 50 ns and coming back, with A switched while VDD is off and set low while VDDQ is off, so that NDN must turn Y against the keeper as VDDQ returns. The watched nets are Y and Y_N. The table gives no rest figures and has no VBIAS and no early edges. The largest stress is on XMN1, whose drain Y_N overshoots VDD on the 10 ps edges of the 1000 MHz burst.

.. list-table:: stress_lsdn_x1 on the extracted LSDN_X1 at the three corners (``make pvt CELL=LSDN_X1`` at commit fa4eb4b, points tt_1p20V_3p30V_25C, ss_1p08V_3p00V_125C and ff_1p32V_3p60V_m40C)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - lv_max_v (V)
     - 1.296656
     - 1.174855
     - 1.412985
   * - where
     - 1000 MHz burst, 10 ps edges
     - single edge of A in 10 ps
     - 1000 MHz burst, 10 ps edges
   * - junction_max_v (V)
     - 1.296656
     - 1.174855
     - 1.412985
   * - off_current_ratio, worst state
     - 0.1372, VDDQ off after A low
     - 0.3215, VDDQ off after A low
     - 0.2209, VDDQ off after A low
   * - x_off_rail_v (V)
     - 0.000000
     - 0.000001
     - 0.000000
   * - VDD pin at rest, A low and A high (nA)
     - 0.189, 0.136
     - 0.901, 0.799
     - 0.396, 0.183

Y_N overshoots VDD by about 0.1 V on those edges, so the worst pair is the gate-source of the output NMOS (XMN2) and the drain junction of XMN1 carries the same figure. Over the 75 points of the PVT sweep (studies/pvt/lsdn_x1, ``make pvt CELL=LSDN_X1`` at commit fa4eb4b, 739 s with two points at once) lv_max_v is at most 1.4280 V, at ss, 125 C, 1.32 V and 3.6 V, junction_max_v the same, off_current_ratio at most 0.4962 and x_off_rail_v at most 25 uV, and every point was measured.

GRINV_X4
--------

GRINV_X4 is the library's 3.3 V pre-driver, an inverter of sg13_hv devices on VDDQ with Y = !A. It drives four times the 3.3 V unit inverter of 1.0/0.45 um NMOS and 2.0/0.45 um PMOS, and each of its two devices stands in two guard rings, as Fig. 12 of the paper recommends for circuits that switch 3.3 V next to 1.2 V logic. The NMOS lies in a P+ ring tied to VSS, inside an N+ ring in NWell tied to VDDQ. The PMOS lies in its VDDQ NWell inside an N+ ring tied to VDDQ, inside a P+ ring tied to VSS. The cell carries the VDD rail of the template but uses no VDD.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
     - Function
   * - A
     - input
     - VDDQ
     - Metal1
     - data in
   * - Y
     - output
     - VDDQ
     - Metal1
     - Y = !A
   * - VDD
     - power
     - 1.2 V
     - Metal1 rail, not used
     -
   * - VDDQ
     - power
     - 3.3 V
     - Metal3 rail
     -
   * - VSS
     - ground
     - 0 V
     - both Metal1 outer rails, joined in the block
     -

.. list-table:: Devices of cells/GRINV_X4.spice
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Role
   * - XMN
     - sg13_hv_nmos
     - 4.0/0.45, 3 of 1.335 um drawn
     - pull-down of Y
   * - XMP
     - sg13_hv_pmos
     - 8.0/0.45, 3 of 2.665 um drawn
     - pull-up of Y

The layout is 39 sites wide, 18.72 by 7.56 um (141.5 um2), and is drawn by layout/grinv_x4.py. The two ringed devices stand side by side, the PMOS on the left and the NMOS on the right, each spanning the height of the cell. The generator draws both devices itself, because the kit's PCells run Metal1 and contacts along the whole finger, and the VDD rail crosses the middle of each device. The source and drain contacts of each finger therefore stop 0.18 um short of the rail, and each finger's drain is joined across the rail on Metal2. The sources go on Metal1 to the inner ring of their own device. The PMOS's N+ ring reaches the VDDQ rail through six Via1 and Via2 stacks and the NMOS's N+ ring through two, and the NMOS's P+ ring reaches the top VSS rail through four Metal2 jumpers. The gate fingers of each device hang from a poly bus below its Activ, contacted beside the Activ. The outer P+ ring of the PMOS is two columns of P+ Activ joined to the substrate ties of the VSS rails, which are widened under the PMOS to 0.64 um, and the outer N+ ring of the NMOS lies in a ring of NWell from x = 8.83 to 16.50 um. The wells keep the template's distances: the PMOS's NWell starts at x = 2.04 um, and the NMOS's ring of NWell ends 2.22 um from the right edge and keeps 0.57 um from the bottom and 0.575 um from the top.

In GRINV_X4 the rings stand 0.54 um from the device Activ across the fingers. Along the fingers the NMOS keeps 0.64 um, so that the P+ ring's pSD keeps pSD.j1 from the gates, and the PMOS keeps 0.70 um for pSD.i1 and the N+ ring's space to that pSD.

A and Y run on Metal2 at y = 2.17 and 4.33 um across the rings to their pins in the free strip right of the NMOS. The A pin is on Metal1 at y = 2.045 to 2.295 um and the Y pin at y = 4.225 to 4.475 um, both from x = 16.70 to 18.48 um, where three Metal2 tracks cross each. The cell crosses the VDD rail on Metal2 at x = 2.48 um (a VDDQ strap on the PMOS's N+ ring), 4.20 and 5.86 um (PMOS drains) and 12.25 and 13.91 um (NMOS drains).

GRINV_X4 holds no 1.2 V device, so it has no stress bench. The guard-ring deck passes on it, and signoff's drawn, logic, liberty and arcs checks judge it like every other cell.

Supply-off states
-----------------

A cell must keep its output defined and draw no more than leakage while either supply is off and the other is up. The stress program measures every cell that it runs in the four states with one supply off: VDD off with VDDQ up and VDDQ off with VDD up, each after A low and after A high. The cell's own VDD and VDDQ pins are fed through 0 V sources, while LSBIAS_X1 of an LSUP deck stays on the plain supplies, so the bias cell's current is not counted. Each state takes two runs. In the first the supply falls in 2 us from the rest state and stays off for 1 ms. The end of that run is the nodeset of the operating point of the second, which has the supply off and A static from the start and then holds that state for 1 ms. Every watched net and X must move by less than 1 mV over the hold, and the current by less than 5 percent of its value plus 1 pA, or the bench gives no figure. Where X's supply is up, X at the operating point must also lie on the same side of half its rail as at the end of the fall, and if it does not, the fall runs again for 4 and then 16 ms before the bench gives up. This check is needed because from the powered state, and from the end of a fall of 10 us, ngspice put the latch of LSUP_X1 in its other state with VDD off, although a transient of 10 ms kept it in its own.

.. list-table:: Rows of the supply-off states
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - lsup_x1_off_current, lsdn_x1_off_current
     - off_current_ratio of the stress bench: the current of the pin that stays on, over twice that pin's current at rest with both supplies up and the same A, plus 1 nA, in the worst of the four states
     - at most 1
   * - lsup_x1_x_off_rail, lsdn_x1_x_off_rail
     - x_off_rail_v of the stress bench: the distance of X at the end of each hold from the rail it held before the supply went off, or from 0 V where its own supply is off, the largest of the four states
     - at most 0.1 V
   * - lsbias_off_current
     - off_current_ratio of bench lsbias: the current from VDDQ with VDD at 0 V, over twice the current from VDDQ at rest plus 1 nA
     - at most 1

A held cell draws its leakage, a fraction of a nanoampere, while a floating Y in a copy of LSDN_X1 without its keeper drew microamperes at the typical and fast corners and 3.4 nA at the slow one (studies/lsdn_keeper), each over the limit of twice the leakage plus 1 nA. Bench lsbias takes LSBIAS_X1 with its eight loads from a DC operating point with VDD and A at 0 V, and fails when VBIAS, INT1 or INT2 of the first load moves by 1 mV or the current by 1 nA over a hold of 5 us that follows.

.. list-table:: Supply-off figures at the three corners (stress benches: ``make pvt`` at commits f37b416 and fa4eb4b, the points of the three corners; bench lsbias: ``signoff sim signoff/ucross.toml lsbias`` at commit 4e2ca73)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - off_current_ratio of LSUP_X1, worst state
     - 0.1361, VDDQ off after A low
     - 0.2293, VDDQ off after A high
     - 0.3171, VDDQ off after A low
   * - VDD pin of LSUP_X1 with VDDQ off, after A low and A high (nA)
     - 0.177, 0.131
     - 0.109, 0.414
     - 0.724, 0.402
   * - VDDQ pin of LSUP_X1 with VDD off, after A low and A high (nA)
     - 0.013, 0.013
     - 0.150, 0.124
     - 0.007, 0.006
   * - off_current_ratio of LSDN_X1, worst state
     - 0.1372, VDDQ off after A low
     - 0.3215, VDDQ off after A low
     - 0.2209, VDDQ off after A low
   * - VDD pin of LSDN_X1 with VDDQ off, after A low and A high (nA)
     - 0.189, 0.136
     - 0.901, 0.799
     - 0.396, 0.183
   * - x_off_rail_v, LSUP_X1 and LSDN_X1 (V)
     - 0.000000, 0.000000
     - 0.000000, 0.000001
     - 0.000000, 0.000000
   * - VDDQ current of LSBIAS_X1 with VDD off and at rest (nA)
     - 113.48, 37.38
     - 57.76, 18.69
     - 198.11, 69.09
   * - off_current_ratio of LSBIAS_X1
     - 1.498
     - 1.505
     - 1.423

Over the PVT sweep off_current_ratio is at most 0.5236 for LSUP_X1 and 0.4962 for LSDN_X1, both at ff, 125 C, 1.32 V and 3.6 V, and x_off_rail_v at most 1 and 25 uV.

With VDD off the latch of LSUP_X1 keeps the state that A left, and X stays at VDDQ after A high or at 0 V after A low. With VDDQ off X of LSUP_X1 sits at 0 V. With VDDQ off the keeper of LSDN_X1 holds Y at the rail that A left, and the cell draws from VDD what it draws at rest. At the typical corner after A low that is 0.1885 nA on the schematic, which equals the sum of each device's current from VDD in a one-point run of the device alone at its bias (tests/test_stress_supply.py): XMP2 leaks 74 pA, the off devices XMN1 and XMPK 10.6 pA, and the gates of XMNK, XMN2 and XMP1, which are on, draw 104 pA. The copy without the keeper (tests/faults/no_keeper.patch) settles on the schematic with Y at 0.68 V and X at VDD, although X was low before VDDQ went off, and draws 7.13 uA from VDD, a ratio of about 5000 against its limit. The faults no_keeper and no_keeper_x must fail both rows of LSDN_X1.

With VDD off the chain of LSBIAS_X1 has its gates at 0 V, so its current rises to about 1.5 times the limit at every corner. No node floats, but lsbias_off_current misses and stands in signoff/pending until a bias whose chain current does not grow with VDD off is designed. Bench lsbias stands in for the logic check of LSBIAS_X1, so that item fails with the row.

Junctions
---------

junction_max_v of the stress bench is the largest \|Vdb\| or \|Vsb\| of any 1.2 V device over the whole bench, and its log names the device, pair, scenario and time. lv_max_v leaves these pairs out. The only rating the kit gives is VDB_MAX and VSB_MAX of 1.6 V on its lv model cards, the same value that its hv cards give for devices whose drains sit at 3.3 V in the kit's own IO cells, so the card is no usable junction rating, and the kit publishes no other (Design review findings, finding 23). The rows lsup_x1_junction and lsdn_x1_junction hold the figure to that 1.6 V.

.. list-table:: junction_max_v (stress benches, ``make pvt`` at commits f37b416 and fa4eb4b)
   :header-rows: 1

   * - Cell
     - Typical
     - Slow
     - Fast
     - PVT sweep
   * - LSUP_X1 (V)
     - 1.8255
     - 1.6327
     - 2.0078
     - 1.5890 to 2.0378, 72 of 75 points over 1.6 V; the highest at fs, -40 C, 1.32 V and 3.6 V
   * - LSDN_X1 (V)
     - 1.2967
     - 1.1749
     - 1.4130
     - 1.1635 to 1.4280, none over 1.6 V

The drain of N3 and of N4 of LSUP_X1 sits at INT, so its junction carries INT at rest and the spike above it, and Magic's netlist puts the source of N4, its X3, at INT2. lsup_x1_junction therefore misses at every corner and stands in signoff/pending until a junction rating is found or INT at rest is brought to 1.6 V at every point of the sweep. In LSDN_X1 no 1.2 V node lies above VDD but for its overshoot, and junction_max_v equals lv_max_v.

Timing and power views
----------------------

The Liberty files lib/ucross_typ_1p20V_3p30V_25C.lib and lib/ucross_slow_1p08V_3p00V_125C.lib are written by char/characterise.py (``make lib``) from the netlists that ``signoff extract`` writes, and ``make views`` copies them into lib/. The cells and the shared table grid are described in char/cells.toml. A cell can be given a grid of its own there, with both its slews and its loads, and its tables then use a template pair named after the cell (delay_grinv_x4_5x5 and energy_grinv_x4_5x5 for GRINV_X4), so that the tables of the other cells keep the shared templates. The max_capacitance of an output and the max_transition of an input are the largest load and slew of the grid that the cell's tables use. For each cell, arc and corner one deck holds every grid point as its own copy of the cell, each metered on its own supply pins, and ngspice runs one such deck a process, one thread each, as many at once as there are cores. Every copy starts from the rest of its input state, because INT of an LSUP_X1 takes microseconds to settle and an edge that follows a long hold is the slower one. The rest comes from a deck of the static states, whose operating point is given to the arc deck as a nodeset. An LSUP_X1 copy takes VBIAS from an LSBIAS_X1 of its own on supplies apart from the cell's, the same fixture that signoff's logic and arcs checks put around it, so that the tables hold the real bias source and the cell's figures do not hold the bias cell's current.

.. list-table:: Characterisation
   :header-rows: 1

   * - Item
     - Definition
   * - grid
     - input slew 0.02, 0.08, 0.25, 0.7 and 2.0 ns (20 to 80 percent of the input's own supply), load 0.001, 0.005, 0.015, 0.04 and 0.1 pF
   * - grid of GRINV_X4
     - the shared slews, load 0.004, 0.015, 0.05, 0.2 and 0.8 pF
   * - input edge
     - a straight ramp from the rest, from 0.1 ns on
   * - delay
     - 50 percent of the input's supply to 50 percent of the output's, sought from the start of the ramp, the slowest side state at each grid point
   * - slew
     - 20 to 80 percent of the output's supply; the output must end within 2 percent of its rail 12 ns after the slowest ramp
   * - internal energy
     - each supply's energy over the run, less its leakage before and after the edge, less C times VDDQ squared from the output's supply on a rising output; one internal_power group for each supply pin
   * - leakage
     - power from each supply pin at the operating point of each input state, with the current that a high input draws counted on the input's supply
   * - input capacitance
     - charge from the input source over the run, over the swing, for every grid point; capacitance is the mean, with rise and fall ranges
   * - bias pin capacitance
     - small-signal capacitance at 1 MHz with the pin held by an ideal source at the fixture's operating point, the larger of the two input states
   * - simulator
     - ngspice, gear, reltol 1e-3, trtol 0.15, KLU, maximum step of a two-hundredth of the 12 ns window

.. list-table:: LSUP_X1 in the Liberty of commit d4cc486
   :header-rows: 1

   * - Figure
     - typ_1p20V_3p30V_25C
     - slow_1p08V_3p00V_125C
   * - X rising, at 0.02 ns and 1 fF, 0.08 ns and 15 fF, 2 ns and 100 fF (ps)
     - 108, 197, 921
     - 166, 296, 1319
   * - X falling, same points (ps)
     - 545, 653, 1124
     - 872, 1028, 1735
   * - capacitance of A (fF)
     - 6.49
     - 6.25
   * - capacitance of VBIAS (fF)
     - 6.90
     - 6.58
   * - leakage with A low, VDD and VDDQ (pW)
     - 181, 176
     - 105, 1375
   * - leakage with A high, VDD and VDDQ (pW)
     - 217, 176
     - 450, 1294
   * - internal energy from VDDQ at 0.08 ns and 15 fF, X rising and falling (fJ)
     - 190, 232
     - 153, 183

The falling edge of X is the slow one, because it waits for P1 to charge LSDR1 after INT2 has been discharged from its rest near 1.8 V. Most of the internal energy is drawn from VDDQ while the clamp path pulls a node of the cross-coupled pair against P1 or P2. VDD takes a little energy back on a rising X, where the cascode gates return charge to it.

.. list-table:: LSDN_X1 in the Liberty of commit 036c217
   :header-rows: 1

   * - Figure
     - typ_1p20V_3p30V_25C
     - slow_1p08V_3p00V_125C
   * - X rising, at 0.02 ns and 1 fF, 0.08 ns and 15 fF, 2 ns and 100 fF (ps)
     - 122, 166, 570
     - 190, 252, 877
   * - X falling, same points (ps)
     - 121, 173, 575
     - 191, 261, 768
   * - capacitance of A (fF)
     - 4.94
     - 4.75
   * - leakage with A low, VDD and VDDQ (pW)
     - 227, 0.21
     - 973, 15.7
   * - leakage with A high, VDD and VDDQ (pW)
     - 163, 0.40
     - 862, 57.9
   * - internal energy at 0.08 ns and 15 fF, X rising and falling, from VDD and from VDDQ (fJ)
     - 29.4 and 14.2, -7.7 and 59.1
     - 21.6 and 10.8, -6.4 and 46.4

Both edges of LSDN_X1 are fast and nearly equal, because NUP and NDN switch Y with gates at VDDQ. The input slew is that of a 3.3 V signal, so the first row of the grid is a 20 ps edge of 3.3 V. A draws its charge from VDDQ, and so does the input inverter, which takes most of the energy of a falling X.

LSBIAS_X1 has no logic and no arc. Its Liberty holds the pin VBIAS as an output with no function and its leakage, 78.5 nW at the typical corner and 35.9 nW at the slow one. The chain's current flows from VDDQ through the diode into VDD, so the VDD figure is negative (-44.9 nW at the typical corner).

.. list-table:: GRINV_X4 in the Liberty of commit 88cc174
   :header-rows: 1

   * - Figure
     - typ_1p20V_3p30V_25C
     - slow_1p08V_3p00V_125C
   * - Y rising, at 0.02 ns and 4 fF, 0.25 ns and 50 fF, 2 ns and 0.8 pF (ps)
     - 27, 151, 1563
     - 38, 191, 1996
   * - Y falling, same points (ps)
     - 23, 104, 1140
     - 31, 147, 1546
   * - Y rise and fall slew at 0.02 ns and 0.8 pF (ps)
     - 1186, 845
     - 1858, 1229
   * - capacitance of A (fF)
     - 24.7
     - 23.7
   * - leakage from VDDQ with A low and A high (pW)
     - 1.56, 2.76
     - 102, 415
   * - internal energy from VDDQ at 0.25 ns and 50 fF, Y rising and falling (fJ)
     - 272, -9.3
     - 187, -35.5

GRINV_X4 drives 3.3 V nets far heavier than the shared grid, so its loads run from 4 fF to 0.8 pF, where a sharp input gives an output slew of about 1.2 to 1.9 ns at the slow corner. Its drive, the growth of the delay with load between 0.2 and 0.8 pF at a 0.02 ns input, is 1.60 ns/pF rising and 1.12 ns/pF falling at the slow corner (1.03 and 0.79 ns/pF at the typical corner), so the PMOS of twice the NMOS's width is still the weaker side. The smallest load lies just below the lightest VDDQ-domain input of the library, A of LSDN_X1 (4.75 fF at the slow corner). Y's power_down_function names VDDQ and VSS only, because no device of the cell uses the VDD rail (rails_only in char/cells.toml). The VDD figures of its Liberty are zero leakage and a few fJ of internal energy, the charge that the wiring's coupling to the VDD rail moves.

Every cell has its own cell_footprint and is dont_use and dont_touch, so that synthesis never maps logic onto a shifter and the repair steps never size, swap or remove one. The level shifters carry is_level_shifter, level_shifter_type, input and output voltage ranges over the three corners, level_shifter_data_pin and input_signal_level on the data input. Every signal pin names its related_power_pin and related_ground_pin, and VBIAS is related to VDDQ. The fast corner has no Liberty in the first release.

The Verilog models in verilog/ are written by char/verilog.py (``make verilog``) from the committed typical Liberty: the function of each output, and a specify delay for each arc that is the table entry at the third slew and load, 0.25 ns and 15 fF on the shared grid and 0.25 ns and 50 fF on that of GRINV_X4. VBIAS of LSBIAS_X1 is left undriven, as its Liberty gives it no function. signoff's rebuilt check holds the committed Liberty within 1 percent of the one that ``make`` rebuilds and the committed Verilog equal to the one made from it.

signoff's arcs check compares one grid point of each table with its own simulation in each run. studies/char_grid compares every delay and slew entry of LSUP_X1 with a deck of one copy that measures with .meas. Its worst entry at commit b293a16 was 0.59 of the 5 percent or 2 ps that the check allows. tests/test_char_compare.py compares the delay entries at 0.08 ns and 15 fF with such a deck, the leakage of LSBIAS_X1 with VDDQ - VDD times the current of its source chain simulated alone, and the VBIAS capacitance with the gate capacitance of one clamp, the overlaps of the other and the extracted wiring (within 1.0 to 1.25, the clamp that is off adding its depletion charge).

Comparison with the kit's level-up shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench kit sets the extracted LSUP_X1, with its own extracted LSBIAS_X1, beside sg13g2_LevelUp taken from the kit's SPICE, with the same input edge (50 ps from 20 to 80 percent) and load. Bench lowvdd finds the lowest VDD at which each still switches at the slow corner, by a bisection of eight steps from 0.30 V. Both are stretch rows of the sign-off. studies/kit gives their definitions and a second deck for each. The figures below are from ``signoff sim signoff/ucross.toml kit --corner CORNER`` and ``signoff sim signoff/ucross.toml lowvdd`` at commit 35e6cb4. Energy is a transition's, from VDD and VDDQ with the load included. Leakage is the mean of A low and A high from the cells' supply pins, without the gate current of the input that the Liberty counts.

.. list-table:: LSUP_X1 against sg13g2_LevelUp
   :header-rows: 1

   * - Figure
     - typ_1p20V_3p30V_25C
     - slow_1p08V_3p00V_125C
     - fast_1p32V_3p60V_m40C
   * - X rising, 10 fF, LSUP_X1 and sg13g2_LevelUp (ps)
     - 164, 548
     - 249, 1331
     - 119, 287
   * - X falling, 10 fF (ps)
     - 615, 634
     - 973, 1255
     - 437, 416
   * - X rising, 20 fF (ps)
     - 208, 580
     - 318, 1388
     - 150, 308
   * - X falling, 20 fF (ps)
     - 664, 671
     - 1049, 1311
     - 472, 442
   * - energy, 20 fF (fJ)
     - 323, 435
     - 260, 396
     - 401, 513
   * - leakage (pW)
     - 329, 197
     - 1604, 1536
     - 689, 228
   * - leakage of LSUP_X1 with an eighth of LSBIAS_X1 (pW)
     - 10142
     - 6090
     - 20380
   * - lowest VDD that switches, LSUP_X1 and sg13g2_LevelUp (V)
     -
     - 0.635, 0.937
     -

LSUP_X1 is 2.4 to 5.3 times faster than sg13g2_LevelUp on a rising X. Its falling X, which waits for P1, is the slower edge. At 20 fF it is 1 percent faster than the kit cell's slower edge at the typical corner, 24 percent faster at the slow corner and 7 percent slower at the fast corner, where the delay row misses. It takes 22 to 34 percent less energy a transition. Its own leakage is of the kit cell's order, but with an eighth of the bias cell's static power it is 4 to 89 times the kit cell's, so the leakage row misses at every corner. At ss and 125 C LSUP_X1 still switches at 0.635 V, 0.30 V below the kit cell, which stops at 0.937 V. LSUP_X1 is 76.2 um2, 132.9 um2 with an eighth of LSBIAS_X1, against 95.2 um2 for the bounding box of sg13g2_LevelUp in the kit's GDS, which is a part of the IO cells and has no LEF of its own.

The leakage of LSUP_X1 in bench kit, 329.3 pW at the typical corner and 1604.0 pW at the slow one, equals the mean of the characteriser's supply-pin leakage before the input's gate current is added (356.9 and 301.6 pW with A low and high at the typical corner), which its own deck of the static states gave apart.
