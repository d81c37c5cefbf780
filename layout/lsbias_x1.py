"""LSBIAS_X1, the clamp gate bias of up to eight LSUP_X1."""

from template import (
    ACTIV,
    CELL_HEIGHT,
    CONT_ENCLOSURE,
    CONT_PAD,
    CONT_SIZE,
    GATPOLY,
    METAL1,
    METAL2,
    METAL_STRAP,
    NWELL,
    PSD,
    THICKGATEOX,
    THICKGATEOX_EDGE,
    VDD_RAIL_Y,
    VDDQ_RAIL_Y,
    VIA_PAD,
    Cell,
)

SITES = 125

# sizes as in cells/LSBIAS_X1.spice
CHAIN_L = 9.0
DIODE_L = 8.5
DECAP_L = 5.0
STRIP = 0.15
XMCS_W = 9.2
XMCD_W = 15.6

# the chain is one Activ strip folded into six rows under three gate columns
CHAIN_ROWS = 6
CHAIN_COLUMNS = 3
DIODE_COLUMNS = 3
# 3.3 V gates on Activ stand 0.25 um apart (Gat.b1)
ROW_PITCH = 0.40
GATE_GAP = 0.30
# Activ beyond the outer gates, where a row turns into the next
TURN = 0.40

# contact spacing to poly and Activ
CONT_TO_GATE = 0.11
POLY_CONT_TO_ACTIV = 0.14

# well and implant enclosures inside ThickGateOx
NWELL_ENCLOSURE = 0.62
PSD_ENCLOSURE = 0.18
PSD_GATE_ENCLOSURE = 0.40
PSD_TO_TIE = 0.03
ACTIV_SPACE = 0.21

# decap: one gate of 5 um across both devices, source and drain rows above and below
DECAP_X = 0.96
DECAP_GAP = 0.30
DECAP_ACTIV_Y = (0.94, 6.62)
DECAP_END = 0.18

# NWell block
CHAIN_TOP = 6.54
DIODE_ROW_Y = 1.10
VDD_BUS = (VDD_RAIL_Y - 0.15, VDD_RAIL_Y + 0.15)


def build():
    cell = Cell("LSBIAS_X1", SITES)
    rect = cell.rect
    cell.frame()
    width = cell.width
    rect(THICKGATEOX, THICKGATEOX_EDGE, THICKGATEOX_EDGE, width - THICKGATEOX_EDGE, CELL_HEIGHT - THICKGATEOX_EDGE)

    # decaps XMCS (VSS) and XMCD (VDD) under one VBIAS gate
    activ_y0, activ_y1 = DECAP_ACTIV_Y
    gate_y0 = activ_y0 + CONT_ENCLOSURE + CONT_SIZE + CONT_TO_GATE
    gate_y1 = gate_y0 + DECAP_L
    xmcs = (DECAP_X, DECAP_X + XMCS_W)
    xmcd = (xmcs[1] + DECAP_GAP, xmcs[1] + DECAP_GAP + XMCD_W)
    for x0, x1 in (xmcs, xmcd):
        rect(ACTIV, x0, activ_y0, x1, activ_y1)
    tab_x = xmcd[1] + POLY_CONT_TO_ACTIV + CONT_SIZE / 2
    rect(GATPOLY, xmcs[0] - DECAP_END, gate_y0, tab_x + CONT_SIZE / 2 + CONT_ENCLOSURE, gate_y1)

    bottom_y = activ_y0 + CONT_ENCLOSURE + CONT_SIZE / 2
    top_y = activ_y1 - CONT_ENCLOSURE - CONT_SIZE / 2
    rows = {}
    for name, (x0, x1) in (("xmcs", xmcs), ("xmcd", (xmcd[0], xmcd[1] - 0.25))):
        for y in (bottom_y, top_y):
            first, last = cell.contact_row(x0 + 0.08, x1 - 0.08, y)
            cell.metal_over(first, last, y)
            rows[name, y] = (first - 0.05, last + 0.05)

    # XMCS source and drain rows to the VSS rails
    x0, x1 = rows["xmcs", bottom_y]
    for x in strap_positions(x0, x1, 4):
        rect(METAL1, x, 0, x + METAL_STRAP, bottom_y)
        rect(METAL1, x, top_y, x + METAL_STRAP, CELL_HEIGHT)

    # XMCD source and drain rows to the VDD rail, over the gate
    x0, x1 = rows["xmcd", bottom_y]
    for x in strap_positions(x0, x1, 6):
        rect(METAL1, x, bottom_y, x + METAL_STRAP, VDD_RAIL_Y)
        rect(METAL1, x, VDD_RAIL_Y, x + METAL_STRAP, top_y)

    # gate contacts, below the VDD rail only
    tab = (tab_x - METAL_STRAP / 2, tab_x + METAL_STRAP / 2)
    for y in (1.45, 1.85, 2.25, 2.65, 3.05):
        cell.contact(tab_x, y)
    vbias_y = (DIODE_ROW_Y + STRIP / 2 - METAL_STRAP / 2, DIODE_ROW_Y + STRIP / 2 + METAL_STRAP / 2)
    rect(METAL1, tab[0], vbias_y[0], tab[1], 3.30)

    # NWell block: the chain in VDDQ NWell on top, the diode in VBIAS NWell below
    nwell_left = xmcd[1] + NWELL_ENCLOSURE
    chain_tie_left = nwell_left + NWELL_ENCLOSURE
    chain_pad_x = chain_tie_left + CONT_PAD + PSD_TO_TIE + PSD_ENCLOSURE + CONT_PAD / 2
    turn_left = chain_pad_x + CONT_PAD / 2 + ACTIV_SPACE
    gate_left = turn_left + TURN
    chain_gates = columns(gate_left, CHAIN_L, CHAIN_COLUMNS)
    diode_gates = columns(gate_left, DIODE_L, DIODE_COLUMNS)
    chain_right = chain_gates[-1][1]
    turn_right = chain_right + TURN

    # gate bus of every chain and diode device, contacted under the VDD rail
    rect(GATPOLY, gate_left, VDD_BUS[0], chain_right, VDD_BUS[1])
    cell.contact_row(gate_left + 0.1, chain_right - 0.1, VDD_RAIL_Y)

    # chain rows, top row first, from the VDDQ pad to the VBIAS pad
    row_y = [CHAIN_TOP - STRIP - k * ROW_PITCH for k in range(CHAIN_ROWS)]
    for k, y in enumerate(row_y):
        left = chain_pad_x - CONT_PAD / 2 if k in (0, CHAIN_ROWS - 1) else turn_left
        rect(ACTIV, left, y, turn_right, y + STRIP)
    for k in range(CHAIN_ROWS - 1):
        x = turn_right - STRIP if k % 2 == 0 else turn_left
        rect(ACTIV, x, row_y[k + 1], x + STRIP, row_y[k] + STRIP)
    vddq_pad_y = CHAIN_TOP - CONT_PAD / 2
    chain_bottom = row_y[-1]
    vbias_pad_y = chain_bottom + CONT_PAD / 2
    cell.pad(chain_pad_x, vddq_pad_y)
    cell.pad(chain_pad_x, vbias_pad_y)
    for x0, x1 in chain_gates:
        rect(GATPOLY, x0, VDD_BUS[0], x1, CHAIN_TOP + 0.18)
    rect(PSD, chain_pad_x - CONT_PAD / 2 - PSD_ENCLOSURE, chain_bottom - PSD_GATE_ENCLOSURE,
         turn_right + PSD_ENCLOSURE, CHAIN_TOP + PSD_GATE_ENCLOSURE)

    # VDDQ NWell ties at both ends of the chain, no P+ Activ more than 20 um from one
    tie_height = 0.45
    ties = (chain_tie_left, turn_right + PSD_ENCLOSURE + PSD_TO_TIE + 0.05)
    for x in ties:
        rect(ACTIV, x, VDDQ_RAIL_Y - tie_height / 2, x + CONT_PAD, VDDQ_RAIL_Y + tie_height / 2)
        cell.contact(x + CONT_PAD / 2, VDDQ_RAIL_Y + 0.07)
        rect(METAL1, x + CONT_PAD / 2 - VIA_PAD / 2, VDDQ_RAIL_Y - 0.25, x + CONT_PAD / 2 + VIA_PAD / 2, VDDQ_RAIL_Y + 0.25)
        cell.via_stack(x + CONT_PAD / 2, VDDQ_RAIL_Y - 0.10)
    rect(NWELL, nwell_left, chain_bottom - NWELL_ENCLOSURE, ties[1] + CONT_PAD + NWELL_ENCLOSURE,
         CHAIN_TOP + NWELL_ENCLOSURE)

    # VDDQ: chain's first pad to the left tie
    rect(METAL1, chain_pad_x - VIA_PAD / 2, VDDQ_RAIL_Y - 0.25, chain_pad_x + VIA_PAD / 2, CHAIN_TOP - 0.005)
    rect(METAL1, ties[0] + CONT_PAD / 2, VDDQ_RAIL_Y - 0.25, chain_pad_x, VDDQ_RAIL_Y + 0.04)

    # diode row: VBIAS pad, three gates, VDD pad
    diode_y = DIODE_ROW_Y + STRIP / 2
    diode_right = diode_gates[-1][1]
    pad_left = gate_left - CONT_TO_GATE - CONT_PAD
    vdd_pad_x = diode_right + CONT_TO_GATE + CONT_PAD / 2
    vbias_pad_x = pad_left + CONT_PAD / 2
    rect(ACTIV, pad_left, DIODE_ROW_Y, vdd_pad_x + CONT_PAD / 2, DIODE_ROW_Y + STRIP)
    cell.pad(vbias_pad_x, diode_y)
    cell.pad(vdd_pad_x, diode_y)
    for x0, x1 in diode_gates:
        rect(GATPOLY, x0, DIODE_ROW_Y - 0.18, x1, VDD_BUS[1])
    diode_psd = (pad_left - PSD_ENCLOSURE, vdd_pad_x + CONT_PAD / 2 + PSD_ENCLOSURE)
    rect(PSD, diode_psd[0], DIODE_ROW_Y - PSD_GATE_ENCLOSURE, diode_psd[1], DIODE_ROW_Y + STRIP + PSD_GATE_ENCLOSURE)

    # VBIAS NWell ties at both ends of the diode
    tie_width = 0.45
    diode_ties = (diode_psd[0] - PSD_TO_TIE - 0.05 - tie_width, diode_psd[1] + PSD_TO_TIE + 0.05)
    for x in diode_ties:
        rect(ACTIV, x, diode_y - CONT_PAD / 2, x + tie_width, diode_y + CONT_PAD / 2)
        cell.contact(x + tie_width / 2, diode_y)
    rect(NWELL, min(nwell_left, diode_ties[0] - NWELL_ENCLOSURE), diode_y - CONT_PAD / 2 - NWELL_ENCLOSURE,
         diode_ties[1] + tie_width + NWELL_ENCLOSURE, diode_y + CONT_PAD / 2 + NWELL_ENCLOSURE)

    # VDD: diode end up to the rail
    rect(METAL1, vdd_pad_x - VIA_PAD / 2, vbias_y[0], vdd_pad_x + VIA_PAD / 2, VDD_RAIL_Y)

    # VBIAS below the rail: decap gate, diode ties and pad, the pin
    cell.pin("VBIAS", METAL1, tab[0], vbias_y[0], vbias_pad_x + VIA_PAD / 2, vbias_y[1])
    right_tie_x = diode_ties[1] + tie_width / 2
    return_y = (0.55, 0.55 + METAL_STRAP)
    rect(METAL1, right_tie_x - METAL_STRAP / 2, return_y[0], right_tie_x + METAL_STRAP / 2, vbias_y[1])
    rect(METAL1, chain_pad_x - VIA_PAD / 2, return_y[0], right_tie_x + METAL_STRAP / 2, return_y[1])

    # VBIAS across the VDD rail on Metal2, from the chain's last pad
    lower_via, upper_via = 3.05, 4.37
    rect(METAL1, chain_pad_x - VIA_PAD / 2, return_y[0], chain_pad_x + VIA_PAD / 2, 3.30)
    rect(METAL1, chain_pad_x - VIA_PAD / 2, 4.22, chain_pad_x + VIA_PAD / 2, vbias_pad_y + CONT_PAD / 2)
    cell.via1(chain_pad_x, lower_via)
    cell.via1(chain_pad_x, upper_via)
    rect(METAL2, chain_pad_x - VIA_PAD / 2, lower_via - 0.145, chain_pad_x + VIA_PAD / 2, upper_via + 0.145)

    return cell


def columns(left, length, count):
    return [(left + k * (length + GATE_GAP), left + k * (length + GATE_GAP) + length) for k in range(count)]


def strap_positions(x0, x1, count):
    """Left edges of count Metal1 straps spread from x0 to x1."""
    step = (x1 - x0 - METAL_STRAP) / (count - 1)
    return [x0 + k * step for k in range(count)]
