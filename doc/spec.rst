ucross-level specification
==========================

ucross-level cells are double-height cells for IHP SG13G2 that sit in sg13g2_stdcell rows. A cell spans one row pair, with VSS on both outer rails, VDD on the middle rail and VDDQ on a Metal3 rail in the upper half, so that it abuts kit cells in either flip and other library cells in any order.

Cell template
-------------

Every layout generator draws its cell on the template of layout/template.py, and ``make cells`` checks each cell against this table with layout/template_check.py.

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
     - Activ 0.30 um under the VSS rails (substrate ties), and under the VDD rail wherever VDD NWell lies below it, contacts on x = 0.24 + 0.48 k um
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

The VDDQ NWell keep-out is rule NW.b1 of the SG13G2 Layout Rules (1.80 um between NWells of different nets) plus the overhang of a kit cell's NWell, and rule NW.f (substrate ties under the VSS rails). The ThickGateOx keep-out lets two abutted cells keep TGO.e and every cell keep TGO.b to a kit cell's Activ.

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

No terminal pair of a 1.2 V device may see more than 1.65 V in magnitude (the SG13G2 Process Specification, section 2.1, states VGS at most 1.65 V for the 1.2 V devices). The figure is ``stress_lsup_x1.lv_max_v``, the largest of \|Vgs\|, \|Vgd\|, \|Vgb\| and \|Vds\| of every sg13_lv device of the cell and of its bias cell, over toggling at several rates, long static holds and the supply steps of both power-up orders. It is a locked row.

LSBIAS_X1
---------

LSBIAS_X1 holds the clamp gates of up to eight LSUP_X1 inputs on one VBIAS net and must share VDD with every LSUP it feeds, because VBIAS is referred to VDD and must fall with it.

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

The upper edge keeps N3 clear of the stress limit on the first rising edge of A after a long hold at the typical and slow corners, where INT at 2.37 V had put 1.85 V on N3 at the typical corner (Design review findings, finding 4). Below the lower edge, a copy without N3 no longer overstresses N1, and the faults cut_n3 and cut_n4 could pass. The window does not apply at the fast corner, where the stress row alone bounds INT. In the stress_lsup_x1 run of ``signoff run signoff/ucross.toml`` at that corner, INT1 rests at 2.039 V and N3 sees at most 1.452 V.
