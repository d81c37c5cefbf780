"""Common template of the ucross-level cells: site, rails, ties, wells and pin grid."""

import math

import klayout.db as db

# kit layers (SG13G2 Layout Rules, layer table)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
BOUNDARY = (189, 4)

# site and rails
SITE = "DoubleCoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
CELL_HEIGHT = 2 * ROW_HEIGHT
RAIL_WIDTH = 0.44
VSS_RAILS_Y = (0.0, CELL_HEIGHT)
VDD_RAIL_Y = ROW_HEIGHT
VDDQ_RAIL_Y = 5.67
VDDQ_RAIL_WIDTH = 0.80

# rail ties, as every sg13g2_stdcell row repeats them
TIE_HEIGHT = 0.30
TIE_PSD_HEIGHT = 0.36
TIE_PSD_OVERHANG = 0.07
CONT_SIZE = 0.16
VIA_SIZE = 0.19

# contacts, vias and the metal over them
CONT_ENCLOSURE = 0.07
CONT_PAD = CONT_SIZE + 2 * CONT_ENCLOSURE
CONT_PITCH = 0.48
VIA_PAD = 0.29
METAL_STRAP = 0.26

# wells at the side edges
VDD_NWELL_Y = (1.75, 5.81)
VDD_NWELL_OVERHANG = 0.24

# keep-outs of the template table
VDDQ_NWELL_SIDE = 2.04
VDDQ_NWELL_TOP_BOTTOM = 0.40
THICKGATEOX_EDGE = 0.43

# pins sit on the kit's 0.48 um Metal2 grid
PIN_TRACK_PITCH = 0.48
PIN_TRACKS_MIN = 2

# guard rings of the GR cells (Specification, Guard rings)
RING_WIDTH = 0.40
RING_SPACE = 0.86
RING_TO_DEVICE = 0.54
RING_NWELL_ENCLOSURE = 0.24
RING_PSD_ENCLOSURE = 0.10
# Metal1 keeps M1.b from the VDD rail where a ring passes under it
VDD_BAND = (round(VDD_RAIL_Y - RAIL_WIDTH / 2 - 0.18, 3), round(VDD_RAIL_Y + RAIL_WIDTH / 2 + 0.18, 3))

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    """A double-height cell under construction."""

    def __init__(self, name, sites):
        # gdsfactory is imported here, so that the rule check can read this module without it
        import gdsfactory as gf

        self.name = name
        self.sites = sites
        self.width = snap(sites * SITE_WIDTH)
        self.component = gf.Component(name=name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer}")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def contact(self, x, y, layer=CONT, size=CONT_SIZE):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.contact(x, y, VIA1, VIA_SIZE)

    def via2(self, x, y):
        self.contact(x, y, VIA2, VIA_SIZE)

    def contact_row(self, x0, x1, y, pitch=CONT_PITCH):
        """Contacts centred on y from x0 to x1, the first and last inside both ends."""
        centres = contact_centres(x0, x1, pitch)
        for x in centres:
            self.contact(x, y)
        return centres[0] - CONT_SIZE / 2, centres[-1] + CONT_SIZE / 2

    def contact_column(self, y0, y1, x, pitch=CONT_PITCH):
        """Contacts centred on x from y0 to y1, the first and last inside both ends."""
        centres = contact_centres(y0, y1, pitch)
        for y in centres:
            self.contact(x, y)
        return centres[0] - CONT_SIZE / 2, centres[-1] + CONT_SIZE / 2

    def metal_over(self, x0, x1, y, width=METAL_STRAP):
        """Metal1 along a contact row, with the end-cap enclosure."""
        self.rect(METAL1, x0 - 0.05, y - width / 2, x1 + 0.05, y + width / 2)

    def pad(self, x, y):
        """Activ pad with one contact."""
        self.rect(ACTIV, x - CONT_PAD / 2, y - CONT_PAD / 2, x + CONT_PAD / 2, y + CONT_PAD / 2)
        self.contact(x, y)

    def via_stack(self, x, y):
        """Via1 and Via2 up to the VDDQ rail."""
        self.via1(x, y)
        self.rect(METAL2, x - VIA_PAD / 2, y - 0.30, x + VIA_PAD / 2, y + 0.30)
        self.via2(x, y)

    def ring(self, outline, hole, p_plus, rows=True):
        """Guard ring of Activ between the outline and the hole, with contacts and Metal1.

        Metal1 and contacts stop short of the VDD band, where the ring's Activ runs on under
        the rail. A P+ ring gets pSD; rows=False leaves out the contacts of the top and bottom
        sides, where the rail ties already hold a row.
        """
        x0, y0, x1, y1 = outline
        hx0, hy0, hx1, hy1 = hole
        sides = [(x0, y0, x1, hy0), (x0, hy1, x1, y1), (x0, hy0, hx0, hy1), (hx1, hy0, x1, hy1)]
        for side in sides:
            self.rect(ACTIV, *side)
        if p_plus:
            e = RING_PSD_ENCLOSURE
            # no further out than the rail ties' own pSD, which the next row shares
            low, high = -TIE_PSD_HEIGHT / 2, CELL_HEIGHT + TIE_PSD_HEIGHT / 2
            for sx0, sy0, sx1, sy1 in ((x0 - e, y0 - e, x1 + e, hy0 + e), (x0 - e, hy1 - e, x1 + e, y1 + e),
                                       (x0 - e, hy0 + e, hx0 + e, hy1 - e), (hx1 - e, hy0 + e, x1 + e, hy1 - e)):
                self.rect(PSD, sx0, max(sy0, low), sx1, min(sy1, high))

        for sx0, sy0, sx1, sy1 in sides[:2]:
            self.rect(METAL1, sx0, sy0, sx1, sy1)
            if rows:
                self.contact_row(sx0 + 0.12, sx1 - 0.12, (sy0 + sy1) / 2)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            for py0, py1 in outside_band(sy0, sy1):
                self.rect(METAL1, sx0, py0, sx1, py1)
                # clear of the row contacts at the corners
                low = py0 + 0.18 if py0 == sy0 else py0
                high = py1 - 0.18 if py1 == sy1 else py1
                if high - low >= CONT_SIZE:
                    self.contact_column(low, high, (sx0 + sx1) / 2)

    def place(self, device, x, y, orientation="R0"):
        """Place a device PCell with the lower left corner of its Activ at (x, y)."""
        activ = device_activ(device)
        ref = self.component << device
        if orientation == "R90":
            ref.drotate(90)
            dx, dy = x + activ.top, y - activ.left
        elif orientation == "R270":
            ref.drotate(270)
            dx, dy = x - activ.bottom, y + activ.right
        elif orientation == "MY":
            ref.dmirror_x()
            dx, dy = x + activ.right, y - activ.bottom
        elif orientation == "R0":
            dx, dy = x - activ.left, y - activ.bottom
        else:
            raise ValueError(f"unknown orientation {orientation}")
        ref.dmove((dx, dy))
        return ref

    def pin(self, net, layer, x0, y0, x1, y1):
        """A pin shape with its label; the label sits at the centre of the shape."""
        pin_layer, text_layer = {
            METAL1: (METAL1_PIN, METAL1_TEXT),
            METAL2: (METAL2_PIN, METAL2_TEXT),
            METAL3: (METAL3_PIN, METAL3_TEXT),
        }[layer]
        self.rect(layer, x0, y0, x1, y1)
        self.rect(pin_layer, x0, y0, x1, y1)
        self.component.add_label(net, position=(snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer)

    def frame(self):
        """Boundary, rails, rail ties and the VDDQ rail."""
        width = self.width
        self.rect(BOUNDARY, 0, 0, width, CELL_HEIGHT)
        half = RAIL_WIDTH / 2

        for y in VSS_RAILS_Y:
            self.pin("VSS", METAL1, 0, y - half, width, y + half)
            self.rect(ACTIV, 0, y - TIE_HEIGHT / 2, width, y + TIE_HEIGHT / 2)
            self.rect(PSD, -TIE_PSD_OVERHANG, y - TIE_PSD_HEIGHT / 2, width + TIE_PSD_OVERHANG, y + TIE_PSD_HEIGHT / 2)
            for x in rail_contacts(0, width):
                self.contact(x, y)

        self.pin("VDD", METAL1, 0, VDD_RAIL_Y - half, width, VDD_RAIL_Y + half)
        self.pin("VDDQ", METAL3, 0, VDDQ_RAIL_Y - VDDQ_RAIL_WIDTH / 2, width, VDDQ_RAIL_Y + VDDQ_RAIL_WIDTH / 2)

    def vdd_nwell(self, x0, x1, ties=None):
        """VDD NWell of two kit rows between x0 and x1, with NWell ties under the VDD rail.

        An edge of the cell at x0 = 0 or x1 = width gets the kit's overhang, so that the
        well merges with a neighbour's. ties lists the (x0, x1) pieces of tie where poly
        has to cross the rail; by default one tie spans the well.
        """
        left = x0 - VDD_NWELL_OVERHANG if x0 <= 0 else x0
        right = x1 + VDD_NWELL_OVERHANG if x1 >= self.width else x1
        self.rect(NWELL, left, VDD_NWELL_Y[0], right, VDD_NWELL_Y[1])
        y = VDD_RAIL_Y
        for tie_x0, tie_x1 in ties or [(x0, x1)]:
            self.rect(ACTIV, tie_x0, y - TIE_HEIGHT / 2, tie_x1, y + TIE_HEIGHT / 2)
            contacts = rail_contacts(tie_x0, tie_x1)
            if not contacts:
                raise ValueError(f"{self.name}: NWell tie from {tie_x0} to {tie_x1} holds no contact on the kit's grid")
            for x in contacts:
                self.contact(x, y)

    def write(self, path):
        self.component.write_gds(str(path))


def contact_centres(start, end, pitch):
    """Centres of the contacts that fit from start to end at pitch, the group centred."""
    count = int((end - start - CONT_SIZE) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    first = (start + end) / 2 - span / 2
    return [first + k * pitch for k in range(count)]


def outside_band(y0, y1):
    """Pieces of [y0, y1] clear of the VDD band."""
    pieces = []
    if y0 < VDD_BAND[0]:
        pieces.append((y0, min(y1, VDD_BAND[0])))
    if y1 > VDD_BAND[1]:
        pieces.append((max(y0, VDD_BAND[1]), y1))
    return pieces


def rail_contacts(x0, x1):
    """Contact centres of a rail tie between x0 and x1, on x = 0.24 + 0.48 k as in the kit's rows."""
    reach = CONT_SIZE / 2 + 0.07
    first = math.ceil((x0 + reach - SITE_WIDTH / 2) / SITE_WIDTH - 1e-9)
    last = math.floor((x1 - reach - SITE_WIDTH / 2) / SITE_WIDTH + 1e-9)
    return [snap(k * SITE_WIDTH + SITE_WIDTH / 2) for k in range(first, last + 1)]


def device_activ(device):
    layout = device.kcl.layout
    index = layout.layer(*ACTIV)
    box = db.Region(layout.cell(device.name).begin_shapes_rec(index)).bbox()
    dbu = layout.dbu
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def site_lef():
    return (
        f"SITE {SITE}\n"
        f"  CLASS CORE ;\n"
        f"  SYMMETRY Y ;\n"
        f"  SIZE {SITE_WIDTH:.2f} BY {CELL_HEIGHT:.2f} ;\n"
        f"END {SITE}\n"
    )
