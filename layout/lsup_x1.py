"""LSUP_X1, the protected level-up shifter."""

import devices
from template import (
    CELL_HEIGHT,
    GATPOLY,
    METAL1,
    METAL2,
    NWELL,
    PSD,
    THICKGATEOX,
    VDD_RAIL_Y,
    ACTIV,
    Cell,
)

SITES = 21

# switch, cascode and clamp of one branch, sizes as in cells/LSUP_X1.spice
STACK_WIDTH = 2.0
STACK_X = 2.06
SWITCH_Y = 0.36
LV_L = 0.13
HV_L = 0.45
LV_ACTIV = devices.activ_length(LV_L)
HV_ACTIV = devices.activ_length(HV_L)
# cascode shares the switch's drain diffusion
CASCODE_STEP = LV_ACTIV - devices.SD_LENGTH + 0.04
# thin to thick oxide Activ spacing (TGO.a plus TGO.b)
OXIDE_STEP = 0.54

# 3.3 V part
VDDQ_NWELL_X = 4.68
LOAD_X = 5.30
LOAD_Y = 2.94
LOAD_W = 0.30
OUTPUT_N_W = 1.0
OUTPUT_P_W = 2.0
DRIVER_LINE_X = 6.50


def mirror(y):
    return CELL_HEIGHT - y


def build():
    cell = Cell("LSUP_X1", SITES)
    cell.frame()
    rect = cell.rect

    # input inverter in the VDD NWell, top row
    # the A poly crosses the rail beside the NWell tie
    cell.vdd_nwell(0, 1.43, ties=[(0, 1.18)])
    inv_p = (0.31, 4.30)
    inv_n = (0.31, 6.58)
    cell.place(devices.lv_pmos(1.0), *inv_p)
    cell.place(devices.lv_nmos(0.5), *inv_n)
    rect(PSD, -0.07, 3.96, 1.30, 5.80)
    gate_x = (0.65, 0.78)
    a_x = (1.25, 1.38)
    rect(GATPOLY, gate_x[0], 4.00, gate_x[1], 7.34)
    rect(GATPOLY, gate_x[0], 4.00, a_x[1], 4.13)
    rect(GATPOLY, a_x[0], 0.70, a_x[1], 4.13)
    rect(METAL1, 0.38, VDD_RAIL_Y + 0.22, 0.54, inv_p[1])
    rect(METAL1, 0.38, inv_n[1] + 0.5, 0.54, CELL_HEIGHT - 0.22)
    rect(METAL1, 0.89, inv_p[1] + 1.0, 1.05, inv_n[1])

    # input A
    cell.contact(1.315, 1.30)
    rect(GATPOLY, 1.165, 1.15, 1.465, 1.45)
    cell.pin("A", METAL1, 0.30, 1.17, 1.44, 1.43)
    rect(GATPOLY, a_x[0], 0.70, STACK_X - 0.18, 0.83)

    # A_N to the second switch
    an_y = mirror(0.765)
    rect(METAL1, 0.89, an_y - 0.13, 1.83, an_y + 0.13)
    cell.contact(1.70, an_y)
    rect(GATPOLY, 1.55, an_y - 0.15, 1.85, an_y + 0.15)
    rect(GATPOLY, 1.85, an_y - 0.065, STACK_X - 0.18, an_y + 0.065)

    # switch, cascode and clamp, bottom branch and its mirror
    x0, x1 = STACK_X, STACK_X + STACK_WIDTH
    switch = devices.lv_nmos(STACK_WIDTH)
    clamp = devices.hv_nmos(STACK_WIDTH)
    cascode_y = SWITCH_Y + CASCODE_STEP
    clamp_y = cascode_y + LV_ACTIV + OXIDE_STEP
    cell.place(switch, x0, SWITCH_Y, "R90")
    cell.place(switch, x0, cascode_y, "R90")
    cell.place(clamp, x0, clamp_y, "R90")
    cell.place(switch, x0, mirror(SWITCH_Y + LV_ACTIV), "R270")
    cell.place(switch, x0, mirror(cascode_y + LV_ACTIV), "R270")
    cell.place(clamp, x0, mirror(clamp_y + HV_ACTIV), "R270")

    sd = devices.SD_CONTACT
    source_row = (SWITCH_Y + sd[0], SWITCH_Y + sd[1])
    int_row = (cascode_y + LV_ACTIV - sd[1], cascode_y + LV_ACTIV - sd[0])
    clamp_source_row = (clamp_y + sd[0], clamp_y + sd[1])
    clamp_drain_row = (clamp_y + HV_ACTIV - sd[1], clamp_y + HV_ACTIV - sd[0])
    rect(METAL1, x0, 0.22, x1, source_row[1])
    rect(METAL1, x0, mirror(source_row[1]), x1, CELL_HEIGHT - 0.22)
    rect(METAL1, x0, int_row[0], x1, clamp_source_row[1])
    rect(METAL1, x0, mirror(clamp_source_row[1]), x1, mirror(int_row[0]))

    # cascode gates to VDD, contacted under the VDD rail
    cascode_gate = (cascode_y + devices.SD_LENGTH, cascode_y + devices.SD_LENGTH + LV_L)
    vdd_line = (4.42, 4.62)
    rect(GATPOLY, x1 + 0.18, cascode_gate[0], vdd_line[1], cascode_gate[1])
    rect(GATPOLY, x1 + 0.18, mirror(cascode_gate[1]), vdd_line[1], mirror(cascode_gate[0]))
    rect(GATPOLY, vdd_line[0], cascode_gate[0], vdd_line[1], mirror(cascode_gate[0]))
    rect(GATPOLY, 4.37, VDD_RAIL_Y - 0.15, 4.67, VDD_RAIL_Y + 0.15)
    cell.contact(4.52, VDD_RAIL_Y)

    # clamp gates to VBIAS
    clamp_gate = (clamp_y + devices.SD_LENGTH, clamp_y + devices.SD_LENGTH + HV_L)
    rect(GATPOLY, 1.60, clamp_gate[0], x0 - 0.18, mirror(clamp_gate[0]))
    rect(GATPOLY, 1.59, 2.95, 1.89, 3.25)
    cell.contact(1.74, 3.10)
    cell.pin("VBIAS", METAL1, 0.80, 2.97, 1.87, 3.23)

    # 3.3 V devices
    load = devices.hv_pmos(LOAD_W)
    p2 = (DRIVER_LINE_X - devices.SD_LENGTH, 4.22)
    out_p = (LOAD_X, 5.38)
    out_n = (7.48, 0.70)
    cell.place(load, LOAD_X, LOAD_Y, "MY")
    cell.place(load, *p2)
    cell.place(devices.hv_pmos(OUTPUT_P_W), *out_p, "R90")
    cell.place(devices.hv_nmos(OUTPUT_N_W), *out_n, "R90")

    # VDDQ NWell and its tie
    rect(NWELL, VDDQ_NWELL_X, 2.32, 7.05, 7.13)
    rect(NWELL, VDDQ_NWELL_X, 3.60, 7.92, 7.13)
    tie = (5.30, 4.70, 5.62, 5.10)
    rect(ACTIV, *tie)
    cell.contact(5.46, 4.90)

    # one thick oxide region over every 3.3 V device
    rect(THICKGATEOX, x0 - 0.52, clamp_y - 0.27, x1 + 0.52, mirror(clamp_y - 0.27))
    rect(THICKGATEOX, x1 + 0.52, 0.43, 9.00, CELL_HEIGHT - 0.43)

    # close the pSD gaps between the PMOS devices
    rect(PSD, 5.98, 3.64, 6.61, 3.82)
    rect(PSD, 5.98, 4.92, 7.47, 5.20)

    # LSDR1: clamp drain, P1 drain, driver gates
    load_left = (LOAD_X + devices.SD_CONTACT[0], LOAD_X + devices.SD_CONTACT[1])
    load_right = (LOAD_X + HV_ACTIV - sd[1], LOAD_X + HV_ACTIV - sd[0])
    rect(METAL1, x1, clamp_drain_row[0], load_left[1], clamp_drain_row[1])
    rect(METAL1, load_left[0], 2.49, load_left[1], LOAD_Y)
    rect(METAL1, load_left[0], 2.49, 6.855, 2.75)
    driver = (DRIVER_LINE_X, DRIVER_LINE_X + HV_L)
    cell.contact(6.725, 2.62)
    rect(GATPOLY, driver[0], 1.04, driver[1], 4.22)
    rect(GATPOLY, driver[0], 1.04, out_n[0], 1.49)
    rect(GATPOLY, driver[0], 4.52, driver[1], 5.10)
    rect(GATPOLY, driver[0], 4.90, 7.57, 5.10)
    rect(GATPOLY, 7.37, 4.90, 7.57, 6.17)

    # LSDR2: clamp drain, P2 drain, P1 gate
    load_gate = (LOAD_X + devices.SD_LENGTH, LOAD_X + devices.SD_LENGTH + HV_L)
    lsdr2_row = (mirror(clamp_drain_row[1]), mirror(clamp_drain_row[0]))
    rect(METAL1, x1, lsdr2_row[0], p2[0] + sd[1], lsdr2_row[1])
    rect(GATPOLY, load_gate[0], LOAD_Y + LOAD_W, load_gate[1], 4.51)
    cell.contact((load_gate[0] + load_gate[1]) / 2, (lsdr2_row[0] + lsdr2_row[1]) / 2)

    # VDDQ: output PMOS source row, via stacks up to the rail, P2 and the tie
    source_row_y = out_p[1] + (sd[0] + sd[1]) / 2
    rect(METAL1, out_p[0], source_row_y - 0.13, out_p[0] + OUTPUT_P_W, source_row_y + 0.13)
    p2_right = (p2[0] + HV_ACTIV - sd[1], p2[0] + HV_ACTIV - sd[0])
    rect(METAL1, p2_right[0], p2[1] + LOAD_W, p2_right[1], source_row_y)
    rect(METAL1, 5.38, 4.77, 5.54, source_row_y)
    stacks = (5.76, 6.28, 6.76)
    for x in stacks:
        cell.via1(x, source_row_y)
        cell.via2(x, source_row_y)
    rect(METAL2, stacks[0] - 0.145, source_row_y - 0.145, stacks[-1] + 0.145, source_row_y + 0.145)

    # VDDQ down to P1 on Metal2
    jumper_bottom = LOAD_Y + LOAD_W / 2
    rect(METAL1, load_right[0] - 0.05, LOAD_Y, load_right[1] + 0.05, LOAD_Y + 0.40)
    cell.via1((load_right[0] + load_right[1]) / 2, jumper_bottom)
    rect(METAL2, 6.18, jumper_bottom - 0.145, 6.38, source_row_y)

    # VSS of the output NMOS
    rect(METAL1, out_n[0], 0.22, out_n[0] + OUTPUT_N_W, out_n[1] + sd[1])

    # X: output NMOS drain, up to the output PMOS drain on Metal2
    x_row = out_n[1] + HV_ACTIV - (sd[0] + sd[1]) / 2
    cell.pin("X", METAL1, out_n[0], x_row - 0.13, 8.90, x_row + 0.13)
    drain_row_y = out_p[1] + HV_ACTIV - (sd[0] + sd[1]) / 2
    rect(METAL1, out_p[0], drain_row_y - 0.13, 7.83, drain_row_y + 0.13)
    jumper_x = 7.68
    cell.via1(jumper_x, x_row)
    cell.via1(jumper_x, drain_row_y)
    rect(METAL2, jumper_x - 0.10, x_row - 0.145, jumper_x + 0.10, drain_row_y + 0.145)

    return cell
