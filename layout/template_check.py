"""Checks a cell's GDS against the cell template: frame, rails, ties, wells, oxide and pin tracks."""

import argparse
import json
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).parent))

from template import (  # noqa: E402
    ACTIV,
    BOUNDARY,
    CELL_HEIGHT,
    CONT,
    CONT_SIZE,
    GATPOLY,
    METAL1,
    METAL1_TEXT,
    METAL2,
    METAL3,
    METAL3_TEXT,
    NWELL,
    PIN_TRACK_PITCH,
    PIN_TRACKS_MIN,
    RAIL_WIDTH,
    SITE_WIDTH,
    THICKGATEOX,
    THICKGATEOX_EDGE,
    TIE_HEIGHT,
    VDD_NWELL_OVERHANG,
    VDD_NWELL_Y,
    VDD_RAIL_Y,
    VDDQ_NWELL_SIDE,
    VDDQ_NWELL_TOP_BOTTOM,
    VDDQ_RAIL_WIDTH,
    VDDQ_RAIL_Y,
    VIA_SIZE,
    VSS_RAILS_Y,
)

# Metal1 end-cap enclosure of Via1 along the pin (rule V1.c1)
VIA1_ENDCAP = 0.05

RAIL_NETS = ("VDD", "VSS", "VDDQ")

# how far beyond its nominal edges a rail or tie is searched
RAIL_SEARCH = 1.0

# kit rule values: NWell enclosure of an NWell tie, GatPoly to Activ space, Activ enclosure of Cont
RULE_FILE = pathlib.PurePosixPath("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULES = ("NW_e", "Gat_d", "Cnt_c")


def kit_rules():
    """The values of RULES, in um, from the kit's tech data under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = pathlib.Path(root) / RULE_FILE
    if not path.is_file():
        raise FileNotFoundError(f"no rule file {path}")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path} is not a JSON rule file: {error}") from error
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise ValueError(f"{path} holds no drc_rules table")
    rules = {}
    for name in RULES:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: rule {name} is {value!r}, not a positive number")
        rules[name] = value
    return rules


def open_rows(bottom, top, blockers):
    """Intervals of [bottom, top] that no polygon of blockers reaches in y."""
    taken = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in blockers.each())
    rows = []
    start = bottom
    for low, high in taken:
        if low > start:
            rows.append((start, min(low, top)))
        start = max(start, high)
        if start >= top:
            break
    if start < top:
        rows.append((start, top))
    return [(low, high) for low, high in rows if high > low]


def covered_rows(region, box):
    """Intervals of y in box at which region covers the whole width of box."""
    return open_rows(box.bottom, box.top, db.Region(box) - region)


def texts(cell, layer, recursive=False):
    """(string, point) of every text on layer, in the coordinates of cell."""
    found = []
    if recursive:
        shapes = cell.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
    else:
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                found.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
    return found


class Checker:
    def __init__(self, gds_path, cell_name):
        path = pathlib.Path(gds_path)
        if not path.is_file():
            raise FileNotFoundError(f"no GDS file {path}")
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise ValueError(f"{path} holds no cell {cell_name}")
        self.name = cell_name
        self.rules = kit_rules()
        self.dbu = self.layout.dbu
        self.violations = []
        self.frame = None
        self.rails = []
        self.pins = []

    def units(self, value):
        return round(value / self.dbu)

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box_text(self, box):
        return f"x {self.um(box.left)} to {self.um(box.right)}, y {self.um(box.bottom)} to {self.um(box.top)}"

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def texts(self, layer, recursive=False):
        return texts(self.cell, self.layout.layer(*layer), recursive)

    def fail(self, message):
        self.violations.append(message)

    def run(self):
        if not self.check_boundary():
            return self.violations
        self.rails = self.rail_boxes()
        self.check_rails()
        self.check_rail_labels()
        self.check_ties()
        self.check_nwell()
        self.check_keep_out("ThickGateOx", self.region(THICKGATEOX), THICKGATEOX_EDGE, THICKGATEOX_EDGE)
        self.check_pins()
        self.check_metal3()
        return self.violations

    # boundary

    def check_boundary(self):
        boundary = self.region(BOUNDARY)
        if boundary.is_empty():
            self.fail(f"no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
            return False
        frame = boundary.bbox()
        if boundary.count() != 1 or not boundary.is_box():
            self.fail(f"boundary is not a single rectangle (bounding box {self.box_text(frame)})")
        if frame.left != 0 or frame.bottom != 0:
            self.fail(f"boundary starts at ({self.um(frame.left)}, {self.um(frame.bottom)}), not at the origin")
        if frame.height() != self.units(CELL_HEIGHT):
            self.fail(f"boundary is {self.um(frame.height())} um tall, must be {CELL_HEIGHT:.3f}")
        pitch = self.units(SITE_WIDTH)
        if frame.width() <= 0 or frame.width() % pitch != 0:
            self.fail(f"boundary is {self.um(frame.width())} um wide, not a multiple of {SITE_WIDTH:.3f}")
        self.frame = frame
        return True

    # rails and ties

    def rail_boxes(self):
        """(net, drawing layer, text layer, nominal box) of every rail."""
        rails = []
        for y in VSS_RAILS_Y:
            rails.append(("VSS", METAL1, METAL1_TEXT, self.band(y, RAIL_WIDTH)))
        rails.append(("VDD", METAL1, METAL1_TEXT, self.band(VDD_RAIL_Y, RAIL_WIDTH)))
        rails.append(("VDDQ", METAL3, METAL3_TEXT, self.band(VDDQ_RAIL_Y, VDDQ_RAIL_WIDTH)))
        return rails

    def band(self, y, height):
        centre = self.units(y)
        half = self.units(height / 2)
        return db.Box(self.frame.left, centre - half, self.frame.right, centre + half)

    def check_band(self, what, layer_name, region, nominal):
        centre = nominal.center().y
        reach = nominal.height() // 2 + self.units(RAIL_SEARCH)
        window = db.Box(self.frame.left, centre - reach, self.frame.right, centre + reach)
        found = [row for row in covered_rows(region, window) if row[0] <= centre <= row[1]]
        expected = f"must span y {self.um(nominal.bottom)} to {self.um(nominal.top)}"
        if not found:
            self.fail(f"{what} at y = {self.um(centre)}: no {layer_name} across the full width, {expected}")
        elif found[0] != (nominal.bottom, nominal.top):
            bottom, top = found[0]
            self.fail(f"{what} at y = {self.um(centre)}: full-width {layer_name} spans y {self.um(bottom)} to {self.um(top)}, {expected}")

    def check_rails(self):
        regions = {METAL1: self.region(METAL1), METAL3: self.region(METAL3)}
        names = {METAL1: "Metal1", METAL3: "Metal3"}
        for net, layer, _, nominal in self.rails:
            self.check_band(f"{net} rail", names[layer], regions[layer], nominal)

    def check_rail_labels(self):
        labels = {METAL1_TEXT: self.texts(METAL1_TEXT), METAL3_TEXT: self.texts(METAL3_TEXT)}
        for net, _, text_layer, nominal in self.rails:
            if not any(string == net and nominal.contains(point) for string, point in labels[text_layer]):
                self.fail(f"{net} rail at y = {self.um(nominal.center().y)} has no {net} label on {text_layer[0]}/{text_layer[1]} in the top cell")
        for text_layer, found in labels.items():
            for string, point in found:
                if string not in RAIL_NETS:
                    continue
                homes = [nominal for net, _, layer, nominal in self.rails if net == string and layer == text_layer]
                if not any(nominal.contains(point) for nominal in homes):
                    self.fail(f"label {string} on {text_layer[0]}/{text_layer[1]} at ({self.um(point.x)}, {self.um(point.y)}) is on no {string} rail")

    def check_ties(self):
        activ = self.region(ACTIV)
        ties = []
        for y in VSS_RAILS_Y:
            band = self.band(y, TIE_HEIGHT)
            self.check_band("substrate tie", "Activ", activ, band)
            ties.append((f"substrate tie at y = {self.um(band.center().y)}", band.center().y, db.Region(band)))
        for well in self.vdd_nwells():
            ties.append(self.check_nwell_tie(well, activ))

        contacts = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*CONT)))
        centres = [polygon.bbox().center() for polygon in contacts.each()]
        for where, y, area in ties:
            if not area.is_empty():
                self.check_rail_contacts(where, y, area, activ & area, centres)

    def check_nwell_tie(self, well, activ):
        """Flags VDD NWell under the VDD rail that the tie leaves open, and returns the tie's name, centre and area."""
        frame = self.frame
        band = self.band(VDD_RAIL_Y, TIE_HEIGHT)
        where = f"VDD NWell tie at y = {self.um(band.center().y)} in the VDD NWell at {self.box_text(well.bbox())}"
        area = db.Region(well) & db.Region(band)

        # at a side edge the well runs on into the neighbour, so only edges inside the cell hold the tie back
        inner = [
            edge
            for edge in (db.Region(well).edges() & db.Region(frame)).each()
            if not (edge.dx() == 0 and edge.p1.x in (frame.left, frame.right))
        ]
        enclosure = self.units(self.rules["NW_e"])
        keep_out = db.Edges(inner).extended(enclosure, enclosure, enclosure, enclosure, False)

        space = self.units(self.rules["Gat_d"])
        for piece in (self.region(GATPOLY) & db.Region(band)).each():
            box = piece.bbox()
            if box.bottom <= band.bottom and box.top >= band.top:
                keep_out.insert(piece.sized(space))

        for gap in ((area - keep_out) - activ).each():
            self.fail(f"{where}: no Activ at {self.box_text(gap.bbox())}")
        return where, band.center().y, area

    def check_rail_contacts(self, where, y, area, tie_activ, centres):
        """Contacts in a tie band sit on x = 0.24 + 0.48 k, one at every such x with room in the tie."""
        pitch = self.units(SITE_WIDTH)
        offset = pitch // 2
        reach = self.units(CONT_SIZE / 2 + self.rules["Cnt_c"])
        box = area.bbox()

        placed = set()
        for point in centres:
            if not any(polygon.inside(point) for polygon in area.each()):
                continue
            if (point.x - offset) % pitch:
                self.fail(f"{where}: contact at x = {self.um(point.x)} is off the grid x = {self.um(offset)} + {self.um(pitch)} k")
            placed.add(point.x)

        # a tie too short for a contact on the grid leaves its well floating
        if not placed:
            self.fail(f"{where}: holds no contact")

        first = -((offset - box.left) // pitch)
        last = (box.right - offset) // pitch
        for k in range(first, last + 1):
            x = offset + k * pitch
            room = db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))
            if x not in placed and (room - tie_activ).is_empty():
                self.fail(f"{where}: no contact at x = {self.um(x)}, where one fits in the tie's Activ")

    # wells and oxide

    def at_side(self, polygon):
        box = polygon.bbox()
        return box.left <= self.frame.left or box.right >= self.frame.right

    def vdd_nwells(self):
        """NWell that reaches a side edge; every other NWell is VDDQ NWell."""
        return [polygon for polygon in self.region(NWELL).each() if self.at_side(polygon)]

    def check_nwell(self):
        frame = self.frame
        overhang = self.units(VDD_NWELL_OVERHANG)
        bottom, top = (self.units(y) for y in VDD_NWELL_Y)
        others = db.Region()
        for polygon in self.region(NWELL).each():
            if not self.at_side(polygon):
                others.insert(polygon)
                continue
            box = polygon.bbox()
            edges = []
            if box.left <= frame.left:
                edges.append(("left", db.Box(frame.left - overhang, bottom, frame.left, top), box.left, frame.left))
            if box.right >= frame.right:
                edges.append(("right", db.Box(frame.right, bottom, frame.right + overhang, top), frame.right, box.right))
            for side, expected, outer, inner in edges:
                outside = db.Region(polygon) & db.Region(db.Box(outer, box.bottom, inner, box.top))
                if not (outside ^ db.Region(expected)).is_empty():
                    found = self.box_text(outside.bbox()) if not outside.is_empty() else "nothing"
                    self.fail(f"VDD NWell at the {side} edge: overhang is {found}, must be {self.box_text(expected)}")
        self.check_keep_out("VDDQ NWell", others, VDDQ_NWELL_SIDE, VDDQ_NWELL_TOP_BOTTOM)

    def check_keep_out(self, what, region, side, top_bottom):
        frame = self.frame
        for polygon in region.each():
            box = polygon.bbox()
            distances = (
                ("left", box.left - frame.left, side),
                ("right", frame.right - box.right, side),
                ("bottom", box.bottom - frame.bottom, top_bottom),
                ("top", frame.top - box.top, top_bottom),
            )
            for edge, distance, limit in distances:
                if distance < self.units(limit):
                    self.fail(f"{what} at {self.box_text(box)} is {self.um(distance)} um from the {edge} edge, must be at least {limit:.3f}")

    # signal pins

    def check_pins(self):
        metal1 = self.region(METAL1)
        metal2 = self.region(METAL2)
        for net, point in self.texts(METAL1_TEXT):
            if net in RAIL_NETS:
                continue
            shapes = [polygon for polygon in metal1.each() if polygon.inside(point)]
            if not shapes:
                self.fail(f"pin {net}: label at ({self.um(point.x)}, {self.um(point.y)}) is on no Metal1")
                continue
            tracks = self.free_tracks(shapes[0], metal2)
            self.pins.append(net)
            if len(tracks) < PIN_TRACKS_MIN:
                listed = ", ".join(self.um(x) for x in tracks) or "none"
                self.fail(f"pin {net}: {len(tracks)} free Metal2 track(s) with room for a Via1 (x = {listed}), needs at least {PIN_TRACKS_MIN}")

    def free_tracks(self, pin, metal2):
        """Tracks x = 0.48 k at which a Via1 lands inside pin, clear of the cell's Metal2."""
        box = pin.bbox()
        pitch = self.units(PIN_TRACK_PITCH)
        via = self.units(VIA_SIZE)
        half = via // 2
        reach = half + self.units(VIA1_ENDCAP)
        first = -((-box.left - reach) // pitch)
        last = (box.right - reach) // pitch
        tracks = []
        for k in range(first, last + 1):
            x = k * pitch
            landing = db.Box(x - reach, box.bottom, x + reach, box.top)
            column = db.Box(x - half, box.bottom, x + half, box.top)
            blockers = (db.Region(landing) - db.Region(pin)) + (metal2 & db.Region(column))
            if any(top - bottom >= via for bottom, top in open_rows(box.bottom, box.top, blockers)):
                tracks.append(x)
        return tracks

    # Metal3

    def check_metal3(self):
        rail = [nominal for net, _, _, nominal in self.rails if net == "VDDQ"][0]
        extra = self.region(METAL3) - db.Region(rail)
        for polygon in extra.each():
            self.fail(f"Metal3 outside the VDDQ rail at {self.box_text(polygon.bbox())}")
        for string, point in self.texts(METAL3_TEXT, recursive=True):
            if string != "VDDQ":
                self.fail(f"Metal3 label {string} at ({self.um(point.x)}, {self.um(point.y)}), only VDDQ is allowed")

    def summary(self):
        sites = self.frame.width() // self.units(SITE_WIDTH)
        pins = ", ".join(self.pins) or "no signal pins"
        return f"{self.name}: template clean, {self.um(self.frame.width())} um wide ({sites} sites), pins {pins}"


def check(gds_path, cell_name):
    """Template violations of cell_name in gds_path, an empty list when there are none."""
    return Checker(gds_path, cell_name).run()


def main():
    parser = argparse.ArgumentParser(description="Checks a cell's GDS against the ucross-level cell template.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args()
    try:
        checker = Checker(args.gds, args.cell)
        violations = checker.run()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"{args.cell}: template check could not run: {error}", file=sys.stderr)
        return 2
    if violations:
        for violation in violations:
            print(f"{args.cell}: {violation}")
        return 1
    print(checker.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
