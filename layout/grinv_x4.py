"""GRINV_X4, the 3.3 V inverter with each device in a double guard ring."""

from template import (
    ACTIV,
    CELL_HEIGHT,
    CONT_SIZE,
    GATPOLY,
    METAL1,
    METAL2,
    NWELL,
    PSD,
    RING_NWELL_ENCLOSURE,
    RING_SPACE,
    RING_TO_DEVICE,
    RING_WIDTH,
    THICKGATEOX,
    VDD_BAND,
    VDDQ_RAIL_Y,
    Cell,
    outside_band,
)

SITES = 39

# devices, sizes as in cells/GRINV_X4.spice, three fingers each
L = 0.45
FINGERS = 3
SD_END = 0.34
SD_INNER = 0.38
ACTIV_LENGTH = 2 * SD_END + FINGERS * L + (FINGERS - 1) * SD_INNER
P_WIDTH = 2.665
N_WIDTH = 1.335
P_ACTIV_Y = 2.45
N_ACTIV_Y = 3.11

# the PMOS rings in y: pSD.i1 and the N+ ring's spacing to pSD hold it at 0.70 um
P_RING_Y = 0.70
# the NMOS rings in y: TGO.c plus TGO.b, with room for the P+ ring's pSD (pSD.j1)
N_RING_Y = 0.64
OUTER_P_X = 1.02
TGO_TO_RING = 0.27

# nets on Metal2, and the pins in the free strip right of the NMOS rings
A_Y = 2.17
Y_Y = 4.33
# the pin keeps M1.e from the VDD rail
Y_PIN_Y = (4.225, 4.475)
LINE = 0.25
PIN_X = (16.70, 18.48)
# VSS jumpers of the NMOS's inner ring, on the kit's Metal2 grid
JUMPERS_X = (11.52, 12.48, 13.44, 14.40)


def columns(x):
    """Centres of the source and drain columns of a device whose Activ starts at x."""
    centres = [x + 0.15]
    for k in range(1, FINGERS):
        centres.append(x + SD_END + k * L + (k - 1) * SD_INNER + SD_INNER / 2)
    centres.append(x + ACTIV_LENGTH - 0.15)
    return centres


def gates(x):
    return [(x + SD_END + k * (L + SD_INNER), x + SD_END + k * (L + SD_INNER) + L) for k in range(FINGERS)]


def contacts(cell, x, y0, y1):
    """A column of contacts at x from y0 to y1, at the kit's minimum pitch."""
    pitch = CONT_SIZE + 0.18
    count = int((y1 - y0 - CONT_SIZE) / pitch + 1e-9) + 1
    for k in range(count):
        cell.contact(x, y0 + CONT_SIZE / 2 + k * pitch)


def device(cell, x, y, width, bus_y, pad_x, pad_y):
    """Activ, fingers and the poly bus below the Activ, with the gate contact left of it."""
    cell.rect(ACTIV, x, y, x + ACTIV_LENGTH, y + width)
    fingers = gates(x)
    for g0, g1 in fingers:
        cell.rect(GATPOLY, g0, bus_y[0], g1, y + width + 0.18)
    cell.rect(GATPOLY, pad_x - 0.15, bus_y[0], fingers[-1][1], bus_y[1])
    cell.rect(GATPOLY, pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
    cell.contact(pad_x, pad_y)
    # wider to the left and taller than the via needs, for M1.d
    cell.rect(METAL1, pad_x - 0.135, pad_y - 0.19, pad_x + 0.105, pad_y + 0.19)
    cell.via1(pad_x, pad_y)


def line(cell, x0, x1, y):
    cell.rect(METAL2, x0, y - LINE / 2, x1, y + LINE / 2)


def build():
    cell = Cell("GRINV_X4", SITES)
    cell.frame()
    rect = cell.rect
    space = RING_SPACE
    ring = RING_WIDTH

    # x of every ring and device edge, left to right
    p_outer = (OUTER_P_X, OUTER_P_X + ring)
    p_inner = (p_outer[1] + space, p_outer[1] + space + ring)
    p_x = p_inner[1] + RING_TO_DEVICE
    p_inner_right = (p_x + ACTIV_LENGTH + RING_TO_DEVICE, p_x + ACTIV_LENGTH + RING_TO_DEVICE + ring)
    p_outer_right = (p_inner_right[1] + space, p_inner_right[1] + space + ring)
    n_outer = (p_outer_right[1] + space, p_outer_right[1] + space + ring)
    n_inner = (n_outer[1] + space, n_outer[1] + space + ring)
    n_x = n_inner[1] + RING_TO_DEVICE
    n_inner_right = (n_x + ACTIV_LENGTH + RING_TO_DEVICE, n_x + ACTIV_LENGTH + RING_TO_DEVICE + ring)
    n_outer_right = (n_inner_right[1] + space, n_inner_right[1] + space + ring)

    # PMOS, its N+ ring to VDDQ and its NWell
    p_top = P_ACTIV_Y + P_WIDTH
    p_hole = (p_inner[1], P_ACTIV_Y - P_RING_Y, p_inner_right[0], p_top + P_RING_Y)
    p_ring = (p_inner[0], p_hole[1] - ring, p_inner_right[1], p_hole[3] + ring)
    cell.ring(p_ring, p_hole, p_plus=False)
    e = RING_NWELL_ENCLOSURE
    rect(NWELL, p_ring[0] - e, p_ring[1] - e, p_ring[2] + e, p_ring[3] + e)
    p_bus = (P_ACTIV_Y - 0.38, P_ACTIV_Y - 0.18)
    device(cell, p_x, P_ACTIV_Y, P_WIDTH, p_bus, p_x - 0.22, A_Y)
    rect(PSD, p_x - 0.18, P_ACTIV_Y - 0.40, p_x + ACTIV_LENGTH + 0.18, p_top + 0.40)
    rect(THICKGATEOX, *shrunk(p_hole, TGO_TO_RING))

    # PMOS outer P+ ring: two columns joined to the VSS rail ties, widened under it
    o_hole = (p_outer[1], p_ring[1] - space, p_outer_right[0], p_ring[3] + space)
    o_ring = (p_outer[0], -0.15, p_outer_right[1], CELL_HEIGHT + 0.15)
    cell.ring(o_ring, o_hole, p_plus=True, rows=False)
    rect(METAL1, o_ring[0], -0.22, o_ring[2], o_hole[1])
    rect(METAL1, o_ring[0], o_hole[3], o_ring[2], CELL_HEIGHT + 0.22)

    # NMOS, its P+ ring to VSS, and the N+ ring to VDDQ in a ring of NWell
    n_top = N_ACTIV_Y + N_WIDTH
    n_hole = (n_inner[1], N_ACTIV_Y - N_RING_Y, n_inner_right[0], n_top + N_RING_Y)
    n_ring = (n_inner[0], n_hole[1] - ring, n_inner_right[1], n_hole[3] + ring)
    cell.ring(n_ring, n_hole, p_plus=True)
    n_bus = (N_ACTIV_Y - 0.36, N_ACTIV_Y - 0.18)
    device(cell, n_x, N_ACTIV_Y, N_WIDTH, n_bus, n_x - 0.22, N_ACTIV_Y - 0.27)
    rect(THICKGATEOX, *shrunk(n_hole, TGO_TO_RING))
    q_hole = (n_outer[1], n_ring[1] - space, n_outer_right[0], n_ring[3] + space)
    q_ring = (n_outer[0], q_hole[1] - ring, n_outer_right[1], q_hole[3] + ring)
    cell.ring(q_ring, q_hole, p_plus=False)
    well = (q_ring[0] - e, q_ring[1] - e, q_ring[2] + e, q_ring[3] + e)
    well_hole = shrunk(q_hole, e)
    rect(NWELL, well[0], well[1], well[2], well_hole[1])
    rect(NWELL, well[0], well_hole[3], well[2], well[3])
    rect(NWELL, well[0], well_hole[1], well_hole[0], well_hole[3])
    rect(NWELL, well_hole[2], well_hole[1], well[2], well_hole[3])

    # source and drain columns, broken at the VDD band
    p_columns = columns(p_x)
    n_columns = columns(n_x)
    for k, x in enumerate(p_columns):
        drain = k % 2 == 1
        for y0, y1 in outside_band(P_ACTIV_Y, p_top):
            contacts(cell, x, y0 + 0.07 if y0 == P_ACTIV_Y else y0 + 0.05,
                     y1 - 0.07 if y1 == p_top else y1 - 0.05)
        if drain:
            rect(METAL1, x - 0.145, P_ACTIV_Y + 0.02, x + 0.145, VDD_BAND[0] - 0.31)
            rect(METAL1, x - 0.145, VDD_BAND[1], x + 0.145, p_top - 0.02)
        else:
            rect(METAL1, x - 0.08, p_hole[1], x + 0.08, VDD_BAND[0] - 0.31)
            rect(METAL1, x - 0.08, VDD_BAND[1], x + 0.08, p_hole[3])
    for k, x in enumerate(n_columns):
        drain = k % 2 == 1
        low = (N_ACTIV_Y + 0.07, N_ACTIV_Y + 0.07 + CONT_SIZE)
        high = (n_top - 0.07 - CONT_SIZE, n_top - 0.07)
        cell.contact(x, sum(low) / 2)
        cell.contact(x, sum(high) / 2)
        if drain:
            rect(METAL1, x - 0.225, low[0] - 0.025, x + 0.225, low[1] + 0.025)
            rect(METAL1, x - 0.225, high[0] - 0.01, x + 0.225, Y_Y + 0.125)
        else:
            rect(METAL1, x - 0.13, low[0], x + 0.13, low[1])
            rect(METAL1, x - 0.13, high[0], x + 0.13, high[1])
            rect(METAL1, x - 0.08, n_hole[1], x + 0.08, low[1])
            rect(METAL1, x - 0.08, high[0], x + 0.08, n_hole[3])

    # Y: drains on Metal2 across the VDD rail, out to the pin
    p_drain_low = P_ACTIV_Y + 0.32
    for x in p_columns[1::2]:
        cell.via1(x, p_drain_low)
        cell.via1(x, Y_Y)
        rect(METAL2, x - LINE / 2, p_drain_low - 0.145, x + LINE / 2, Y_Y + LINE / 2)
    n_drain_low = N_ACTIV_Y + 0.15
    for x in n_columns[1::2]:
        cell.via1(x, n_drain_low)
        cell.via1(x, Y_Y)
        rect(METAL2, x - LINE / 2, n_drain_low - 0.145, x + LINE / 2, Y_Y + LINE / 2)
    line(cell, p_columns[1] - 0.145, PIN_X[0] + 0.29, Y_Y)
    cell.via1(PIN_X[0] + 0.145, Y_Y)
    cell.pin("Y", METAL1, PIN_X[0], Y_PIN_Y[0], PIN_X[1], Y_PIN_Y[1])

    # A: PMOS gate pad along Metal2 to the NMOS gate pad and the pin
    n_pad = (n_x - 0.22, N_ACTIV_Y - 0.27)
    line(cell, p_x - 0.22 - 0.145, PIN_X[0] + 0.29, A_Y)
    rect(METAL2, n_pad[0] - LINE / 2, A_Y - LINE / 2, n_pad[0] + LINE / 2, n_pad[1] + 0.145)
    cell.via1(PIN_X[0] + 0.145, A_Y)
    cell.pin("A", METAL1, PIN_X[0], A_Y - LINE / 2, PIN_X[1], A_Y + LINE / 2)

    # VDDQ via stacks on the N+ rings, and a Metal2 strap on the PMOS ring's left column
    strap_x = (p_inner[0] + p_inner[1]) / 2
    rect(METAL2, strap_x - 0.145, p_ring[1] + 0.05, strap_x + 0.145, VDDQ_RAIL_Y + 0.30)
    for y in (p_ring[1] + 0.20, VDD_BAND[0] - 0.30, VDD_BAND[1] + 0.30):
        cell.via1(strap_x, y)
    cell.via_stack(strap_x, VDDQ_RAIL_Y)
    for x in ((p_inner_right[0] + p_inner_right[1]) / 2, (n_outer[0] + n_outer[1]) / 2,
              (n_outer_right[0] + n_outer_right[1]) / 2):
        cell.via_stack(x, VDDQ_RAIL_Y)
    top_row = (p_ring[3] - ring / 2 - 0.05)
    for x in (3.36, 4.32, 5.28, 6.24):
        cell.via_stack(x, top_row)

    # VSS jumpers from the NMOS's inner ring to the top rail
    jumper_y = n_ring[3] - ring / 2
    for x in JUMPERS_X:
        cell.via1(x, jumper_y)
        cell.via1(x, CELL_HEIGHT)
        rect(METAL2, x - 0.145, jumper_y - 0.145, x + 0.145, CELL_HEIGHT + 0.145)

    return cell


def shrunk(box, distance):
    x0, y0, x1, y1 = box
    return (x0 + distance, y0 + distance, x1 - distance, y1 - distance)
