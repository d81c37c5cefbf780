"""LSDN_X1, the NMOS-only level-down shifter with a keeper on Y."""

import devices
from template import (
    ACTIV,
    CELL_HEIGHT,
    GATPOLY,
    METAL1,
    NWELL,
    PSD,
    THICKGATEOX,
    VDD_RAIL_Y,
    VDDQ_RAIL_Y,
    Cell,
)

SITES = 17

# 1.2 V column at the left edge, kit-like rows
LV_X = 0.31
VDD_NWELL_X = 1.94
VDD_TIE_X = 1.70
GATE = (LV_X + 0.34, LV_X + 0.47)
SECOND_GATE = (LV_X + 0.85, LV_X + 0.98)
SOURCE = (LV_X + 0.07, LV_X + 0.23)
DRAIN = (LV_X + 0.58, LV_X + 0.74)
SECOND_SOURCE = (LV_X + 1.09, LV_X + 1.25)
KEEPER_X = 1.33
# Y_N runs on poly from the keeper gates to the output inverter, across the VDD rail beside the tie
Y_N_LINE = (1.795, 1.925)

# 3.3 V part: the NUP/NDN stack below the VDD rail, the input inverter above it
HV_X = 4.42
HV_W = 1.0
STACK_Y = 0.91
INVERTER_Y = 4.15
XMNI_X = 6.66
XMNI_W = 0.5
HV_STEP = devices.activ_length(0.45) - devices.SD_LENGTH + 0.04
VDDQ_NWELL = (3.80, 3.53, 6.04, 6.43)
A_LINE = (3.93, 4.06)
A_N_LINE = (5.945, 6.075)
HV_GATE_END = 0.18


def build():
    cell = Cell("LSDN_X1", SITES)
    cell.frame()
    rect = cell.rect

    # VDD NWell; Y_N crosses the rail just right of the tie
    cell.vdd_nwell(0, VDD_NWELL_X, ties=[(0, VDD_TIE_X)])

    # first inverter and keeper, lower row
    cell.place(devices.lv_nmos(0.5), LV_X, 0.50)
    cell.place(devices.lv_pmos(1.0), LV_X, 2.20)
    cell.place(devices.lv_nmos(0.15, 0.5), KEEPER_X, 0.45)
    cell.place(devices.lv_pmos(0.15, 0.5), KEEPER_X, 2.16, "R90")

    # output inverter, upper row, two fingers each
    cell.place(devices.lv_pmos(2.0, fingers=2), LV_X, 4.30)
    cell.place(devices.lv_nmos(1.0, fingers=2), LV_X, 6.40)

    # pSD of both PMOS rows runs to the left edge, as in the kit's rows
    rect(PSD, -0.07, 1.76, 1.86, 3.60)
    rect(PSD, -0.07, 3.96, 1.86, 5.80)

    # lower row supplies
    rect(METAL1, SOURCE[0], 0.22, SOURCE[1], 0.50)
    rect(METAL1, 1.40, 0.22, 1.56, 0.47)
    rect(METAL1, SOURCE[0], 3.20, SOURCE[1], VDD_RAIL_Y)
    rect(METAL1, 1.35, 3.33, 1.61, VDD_RAIL_Y)

    # Y: inverter gate, keeper drains and the stack's middle row
    rect(GATPOLY, GATE[0], 1.18, GATE[1], 2.02)
    rect(GATPOLY, GATE[1], 1.825, 1.25, 1.955)
    rect(GATPOLY, 1.25, 1.74, 1.55, 2.04)
    cell.contact(1.40, 1.89)
    rect(METAL1, 1.27, 1.76, HV_X + 0.04, 2.02)
    rect(METAL1, 2.34, 0.73, 2.50, 1.76)
    rect(METAL1, 1.35, 2.02, 1.61, 2.23)

    # Y_N: inverter drains to the poly line of the keeper and output gates
    rect(METAL1, DRAIN[0], 1.00, DRAIN[1], 2.20)
    rect(METAL1, DRAIN[0], 2.65, 1.99, 2.91)
    rect(GATPOLY, 1.71, 2.53, 2.01, 3.03)
    cell.contact(1.86, 2.78)
    rect(GATPOLY, Y_N_LINE[0], 0.80, Y_N_LINE[1], 4.13)
    rect(GATPOLY, GATE[0], 4.00, Y_N_LINE[1], 4.13)
    for x0, x1 in (GATE, SECOND_GATE):
        rect(GATPOLY, x0, 5.48, x1, 6.22)

    # output inverter supplies
    for x0, x1 in (SOURCE, SECOND_SOURCE):
        rect(METAL1, x0, VDD_RAIL_Y, x1, 4.30)
        rect(METAL1, x0, 6.90, x1, CELL_HEIGHT - 0.22)

    # X: both drains and the pin between them
    rect(METAL1, DRAIN[0], 5.30, DRAIN[1], 6.40)
    cell.pin("X", METAL1, 0.80, 5.60, 1.65, 5.86)

    # NDN under NUP, sharing the Y diffusion
    hv_right = HV_X + HV_W
    cell.place(devices.hv_nmos(HV_W), HV_X, STACK_Y, "R90")
    cell.place(devices.hv_nmos(HV_W), HV_X, STACK_Y + HV_STEP, "R90")
    ndn_gate = (STACK_Y + devices.SD_LENGTH, STACK_Y + devices.SD_LENGTH + 0.45)
    nup_gate = (ndn_gate[0] + HV_STEP, ndn_gate[1] + HV_STEP)
    rect(METAL1, 4.66, 0.22, 5.18, 0.98)
    rect(METAL1, 4.66, 2.80, 5.18, VDD_RAIL_Y)

    # input inverter, sources up, drains down
    cell.place(devices.hv_pmos(HV_W), HV_X, INVERTER_Y, "R90")
    cell.place(devices.hv_nmos(XMNI_W), XMNI_X, INVERTER_Y, "R90")
    inverter_gate = (INVERTER_Y + devices.SD_LENGTH, INVERTER_Y + devices.SD_LENGTH + 0.45)
    rect(METAL1, 6.78, 5.05, 7.04, CELL_HEIGHT - 0.22)

    # A: one poly line from the NUP gate up to both inverter gates
    rect(GATPOLY, A_LINE[0], nup_gate[0], A_LINE[1], inverter_gate[1])
    rect(GATPOLY, A_LINE[0], nup_gate[0], HV_X - HV_GATE_END, nup_gate[1])
    rect(GATPOLY, A_LINE[0], inverter_gate[0], HV_X - HV_GATE_END, inverter_gate[1])
    rect(GATPOLY, hv_right + HV_GATE_END, 4.74, XMNI_X - HV_GATE_END, inverter_gate[1])
    rect(GATPOLY, 3.845, 2.93, 4.145, 3.23)
    cell.contact(3.995, 3.08)
    cell.pin("A", METAL1, 3.19, 2.95, 4.125, 3.21)

    # A_N: inverter drains, then poly down to the NDN gate
    rect(METAL1, HV_X, 4.22, XMNI_X + XMNI_W, 4.40)
    rect(GATPOLY, 5.86, 4.15, 6.16, 4.45)
    cell.contact(6.01, 4.30)
    rect(GATPOLY, A_N_LINE[0], ndn_gate[0], A_N_LINE[1], 4.45)
    rect(GATPOLY, hv_right + HV_GATE_END, ndn_gate[0], A_N_LINE[1], ndn_gate[1])

    # VDDQ NWell, its tie and the via stacks to the rail
    rect(NWELL, *VDDQ_NWELL)
    rect(ACTIV, 4.695, 5.51, 5.145, 5.81)
    cell.contact(4.92, 5.66)
    rect(METAL1, HV_X, 5.05, hv_right, 5.91)
    for x in (4.66, 5.18):
        cell.via_stack(x, VDDQ_RAIL_Y - 0.05)

    # one thick oxide region over every 3.3 V device
    rect(THICKGATEOX, VDDQ_NWELL[0], 0.64, 7.68, VDDQ_NWELL[3])

    return cell
