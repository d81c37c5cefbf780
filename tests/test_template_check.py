import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from template import (  # noqa: E402
    ACTIV,
    BOUNDARY,
    CELL_HEIGHT,
    CONT,
    GATPOLY,
    METAL1,
    METAL1_TEXT,
    METAL2,
    METAL3,
    METAL3_TEXT,
    NWELL,
    RAIL_WIDTH,
    SITE_WIDTH,
    THICKGATEOX,
    VDD_RAIL_Y,
    VDDQ_RAIL_WIDTH,
    VDDQ_RAIL_Y,
)
from template_check import RULE_FILE, check  # noqa: E402

NAME = "TEMPLATE_FIXTURE"
WIDTH = 12 * SITE_WIDTH
HALF = RAIL_WIDTH / 2
VDDQ_HALF = VDDQ_RAIL_WIDTH / 2


def vdd_tie(x0, x1):
    return (ACTIV, x0, 3.63, x1, 3.93)


def contact(x, y):
    return (CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tie_contacts(tie, y, xs):
    return {f"{tie}_cont_{x:.2f}": contact(x, y) for x in xs}


def template_cell(width):
    """Shapes and labels of a cell that meets the template."""
    vss_contacts = [0.24 + 0.48 * k for k in range(round(width / SITE_WIDTH)) if 0.24 + 0.48 * k + 0.15 <= width]
    shapes = {
        "boundary": (BOUNDARY, 0, 0, width, CELL_HEIGHT),
        "vss_bottom": (METAL1, 0, -HALF, width, HALF),
        "vss_top": (METAL1, 0, CELL_HEIGHT - HALF, width, CELL_HEIGHT + HALF),
        "vdd": (METAL1, 0, VDD_RAIL_Y - HALF, width, VDD_RAIL_Y + HALF),
        "vddq": (METAL3, 0, VDDQ_RAIL_Y - VDDQ_HALF, width, VDDQ_RAIL_Y + VDDQ_HALF),
        "tie_bottom": (ACTIV, 0, -0.15, width, 0.15),
        "tie_top": (ACTIV, 0, 7.41, width, 7.71),
        "vdd_nwell": (NWELL, -0.24, 1.75, 1.40, 5.81),
        "tie_vdd": vdd_tie(0, 1.16),
        "vddq_nwell": (NWELL, 2.04, 2.32, width - 2.04, 7.16),
        "thickgateox": (THICKGATEOX, 1.80, 0.43, width - 0.43, 7.13),
        "pin_a": (METAL1, 0.30, 1.17, 1.20, 1.43),
        **tie_contacts("tie_bottom", 0, vss_contacts),
        **tie_contacts("tie_top", CELL_HEIGHT, vss_contacts),
        **tie_contacts("tie_vdd", VDD_RAIL_Y, (0.24, 0.72)),
    }
    labels = {
        "vss_bottom": ("VSS", METAL1_TEXT, width / 2, 0),
        "vss_top": ("VSS", METAL1_TEXT, width / 2, CELL_HEIGHT),
        "vdd": ("VDD", METAL1_TEXT, width / 2, VDD_RAIL_Y),
        "vddq": ("VDDQ", METAL3_TEXT, width / 2, VDDQ_RAIL_Y),
        "pin_a": ("A", METAL1_TEXT, 0.75, 1.30),
    }
    return shapes, labels


def right_well(overhang=0.24, tie=(WIDTH - 1.16, WIDTH)):
    """A VDD NWell at the right edge with its tie and contacts."""
    return {
        "vdd_nwell_right": (NWELL, WIDTH - 1.40, 1.75, WIDTH + overhang, 5.81),
        "tie_vdd_right": vdd_tie(*tie),
        **tie_contacts("tie_vdd_right", VDD_RAIL_Y, (WIDTH - 0.72, WIDTH - 0.24)),
    }


def write(path, shapes, labels, name=NAME, child=None, offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes.values():
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    for string, layer, x, y in labels.values():
        top.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
    if child:
        sub = layout.create_cell(f"{name}_SUB")
        for item in child:
            if isinstance(item[0], str):
                string, layer, x, y = item
                sub.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
            else:
                layer, x0, y0, x1, y1 = item
                sub.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def run(tmp_path, shapes=None, labels=None, width=WIDTH, child=None, offset=(0, 0)):
    """Violations of the template cell with some shapes and labels replaced (None removes one)."""
    cell_shapes, cell_labels = template_cell(width)
    for table, changes in ((cell_shapes, shapes), (cell_labels, labels)):
        for key, value in (changes or {}).items():
            if value is None:
                table.pop(key)
            else:
                table[key] = value
    path = write(tmp_path / "cell.gds", cell_shapes, cell_labels, child=child, offset=offset)
    return check(path, NAME)


def assert_flags(violations, *words):
    assert violations, "expected a violation"
    assert any(all(word in violation for word in words) for violation in violations), violations


def assert_verdict(found, clean, *words, single=True):
    """No violation for a clean case; otherwise one (or, with single=False, some) naming words."""
    if clean:
        assert found == []
        return
    if single:
        assert len(found) == 1
    assert_flags(found, *words)


# real cell


def test_lsup_x1_passes():
    gds = ROOT / "build" / "gds" / "LSUP_X1.gds"
    if not gds.exists():
        subprocess.run(["make", "cells"], cwd=ROOT, check=True)
    assert check(gds, "LSUP_X1") == []


def test_template_cell_passes(tmp_path):
    assert run(tmp_path) == []


# boundary


@pytest.mark.parametrize("width, clean", [(7.55, False), (7.68, True)])
def test_width(tmp_path, width, clean):
    found = run(tmp_path, width=width)
    assert_verdict(found, clean, "7.550 um wide", "multiple of 0.480")


def test_boundary_height(tmp_path):
    found = run(tmp_path, shapes={"boundary": (BOUNDARY, 0, 0, WIDTH, 7.555)})
    assert_flags(found, "7.555 um tall")


def test_boundary_away_from_origin(tmp_path):
    found = run(tmp_path, shapes={"boundary": (BOUNDARY, 0.48, 0, WIDTH + 0.48, CELL_HEIGHT)})
    assert_flags(found, "not at the origin")


def test_boundary_of_two_pieces(tmp_path):
    shapes = {
        "boundary": (BOUNDARY, 0, 0, 2.40, CELL_HEIGHT),
        "boundary_right": (BOUNDARY, 2.40, 0.01, WIDTH, CELL_HEIGHT),
    }
    assert_flags(run(tmp_path, shapes=shapes), "not a single rectangle")


# rails


@pytest.mark.parametrize(
    "rail, layer, bottom, top",
    [
        ("vdd", METAL1, 3.565, 3.995),
        ("vdd", METAL1, 3.555, 4.005),
        ("vdd", METAL1, 3.565, 4.005),
        ("vss_bottom", METAL1, -0.215, 0.215),
        ("vss_top", METAL1, 7.345, 7.775),
        ("vddq", METAL3, 5.275, 6.065),
        ("vddq", METAL3, 5.275, 6.075),
    ],
)
def test_rail_height_and_centre(tmp_path, rail, layer, bottom, top):
    net = {"vdd": "VDD", "vss_bottom": "VSS", "vss_top": "VSS", "vddq": "VDDQ"}[rail]
    found = run(tmp_path, shapes={rail: (layer, 0, bottom, WIDTH, top)})
    assert_flags(found, f"{net} rail", f"spans y {bottom:.3f} to {top:.3f}")


@pytest.mark.parametrize("x0, x1", [(0.005, WIDTH), (0, WIDTH - 0.005)])
def test_rail_short_of_full_width(tmp_path, x0, x1):
    found = run(tmp_path, shapes={"vdd": (METAL1, x0, VDD_RAIL_Y - HALF, x1, VDD_RAIL_Y + HALF)})
    assert_flags(found, "VDD rail", "no Metal1 across the full width")


def test_rail_with_straps_and_joined_pieces_passes(tmp_path):
    shapes = {
        "vdd": (METAL1, 0, VDD_RAIL_Y - HALF, 2.88, VDD_RAIL_Y + HALF),
        "vdd_right": (METAL1, 2.88, VDD_RAIL_Y - HALF, WIDTH, VDD_RAIL_Y + HALF),
        "strap_up": (METAL1, 2.00, VDD_RAIL_Y, 2.30, 4.60),
        "strap_down": (METAL1, 3.00, HALF, 3.30, 1.00),
    }
    assert run(tmp_path, shapes=shapes) == []


def test_rail_label_missing(tmp_path):
    found = run(tmp_path, labels={"vss_top": None})
    assert_flags(found, "VSS rail at y = 7.560", "no VSS label")


def test_rail_label_off_its_rail(tmp_path):
    found = run(tmp_path, labels={"vdd": ("VDD", METAL1_TEXT, 2.0, VDD_RAIL_Y + 0.30)})
    assert_flags(found, "VDD rail at y = 3.780", "no VDD label")
    assert_flags(found, "label VDD", "on no VDD rail")


def test_vddq_label_on_metal1(tmp_path):
    found = run(tmp_path, labels={"vddq": ("VDDQ", METAL1_TEXT, WIDTH / 2, VDDQ_RAIL_Y)})
    assert_flags(found, "VDDQ rail", "no VDDQ label on 30/25")
    assert_flags(found, "label VDDQ on 8/25", "on no VDDQ rail")


# substrate ties


@pytest.mark.parametrize(
    "tie, bottom, top",
    [("tie_bottom", -0.145, 0.145), ("tie_bottom", -0.15, 0.155), ("tie_top", 7.41, 7.705), ("tie_top", 7.405, 7.71)],
)
def test_tie_height(tmp_path, tie, bottom, top):
    found = run(tmp_path, shapes={tie: (ACTIV, 0, bottom, WIDTH, top)})
    assert_flags(found, "substrate tie", f"spans y {bottom:.3f} to {top:.3f}")


def test_tie_missing(tmp_path):
    assert_flags(run(tmp_path, shapes={"tie_top": None}), "substrate tie at y = 7.560", "no Activ")


def test_tie_short_of_full_width(tmp_path):
    found = run(tmp_path, shapes={"tie_bottom": (ACTIV, 0, -0.15, WIDTH - 0.01, 0.15)})
    assert_flags(found, "substrate tie at y = 0.000", "no Activ")


# VDD NWell at the side edges


@pytest.mark.parametrize(
    "x0, y0, y1",
    [(-0.24, 1.75, 5.80), (-0.24, 1.75, 5.82), (-0.24, 1.76, 5.81), (-0.23, 1.75, 5.81), (-0.25, 1.75, 5.81), (0, 1.75, 5.81)],
)
def test_vdd_nwell_at_left_edge(tmp_path, x0, y0, y1):
    found = run(tmp_path, shapes={"vdd_nwell": (NWELL, x0, y0, 1.40, y1)})
    assert len(found) == 1
    assert_flags(found, "VDD NWell at the left edge", "must be x -0.240 to 0.000, y 1.750 to 5.810")


@pytest.mark.parametrize("overhang, clean", [(0.24, True), (0.23, False), (0.25, False)])
def test_vdd_nwell_at_right_edge(tmp_path, overhang, clean):
    found = run(tmp_path, shapes=right_well(overhang))
    assert_verdict(found, clean, "VDD NWell at the right edge")


def test_vdd_nwell_not_drawn_passes(tmp_path):
    assert run(tmp_path, shapes={"vdd_nwell": None}) == []


def test_vdd_nwell_not_rectangular_outside(tmp_path):
    shapes = {"vdd_nwell_notch": (NWELL, -0.24, 1.75, 0, 5.81), "vdd_nwell": (NWELL, -0.10, 5.81, 1.40, 6.00)}
    assert_flags(run(tmp_path, shapes=shapes), "VDD NWell at the left edge")


# VDD NWell ties


def test_vdd_tie_missing(tmp_path):
    found = run(tmp_path, shapes={"tie_vdd": None})
    assert_verdict(found, False, "VDD NWell tie at y = 3.780", "no Activ at x 0.000 to 1.160, y 3.630 to 3.930")


@pytest.mark.parametrize("end, clean", [(1.155, False), (1.16, True)])
def test_vdd_tie_end_at_well_edge(tmp_path, end, clean):
    found = run(tmp_path, shapes={"tie_vdd": vdd_tie(0, end)})
    assert_verdict(found, clean, "VDD NWell tie", "no Activ at x 1.155 to 1.160")


@pytest.mark.parametrize(
    "tie, clean, words",
    [
        ((4.60, WIDTH), True, ()),
        ((4.605, WIDTH), False, ("x 4.360 to 6.000", "no Activ at x 4.600 to 4.605")),
        ((4.60, WIDTH - 0.005), False, ("x 4.360 to 6.000", "no Activ at x 5.755 to 5.760")),
    ],
)
def test_vdd_tie_in_right_well(tmp_path, tie, clean, words):
    found = run(tmp_path, shapes=right_well(tie=tie))
    assert_verdict(found, clean, *words)


@pytest.mark.parametrize("start, clean", [(0.005, False), (0, True)])
def test_vdd_tie_runs_to_the_cell_edge(tmp_path, start, clean):
    found = run(tmp_path, shapes={"tie_vdd": vdd_tie(start, 1.16)})
    assert_verdict(found, clean, "VDD NWell tie", "no Activ at x 0.000 to 0.005")


def test_vdd_tie_runs_to_a_well_without_overhang(tmp_path):
    found = run(tmp_path, shapes={"vdd_nwell": (NWELL, 0, 1.75, 1.40, 5.81), "tie_vdd": vdd_tie(0.005, 1.16)})
    assert_flags(found, "VDD NWell tie", "no Activ at x 0.000 to 0.005")


@pytest.mark.parametrize("bottom, top", [(3.635, 3.93), (3.63, 3.925)])
def test_vdd_tie_height(tmp_path, bottom, top):
    found = run(tmp_path, shapes={"tie_vdd": (ACTIV, 0, bottom, 1.16, top)})
    assert_verdict(found, False, "VDD NWell tie", "no Activ at x 0.000 to 1.160")


@pytest.mark.parametrize("gap, clean", [((0.40, 0.50), False), ((0.45, 0.45), True)])
def test_vdd_tie_gap(tmp_path, gap, clean):
    shapes = {"tie_vdd": vdd_tie(0, gap[0]), "tie_vdd_rest": vdd_tie(gap[1], 1.16)}
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "VDD NWell tie", "no Activ at x 0.400 to 0.500")


@pytest.mark.parametrize("end, clean", [(0.93, True), (0.925, False)])
def test_vdd_tie_beside_poly(tmp_path, end, clean):
    shapes = {"tie_vdd": vdd_tie(0, end), "poly": (GATPOLY, 1.00, 3.40, 1.13, 4.20)}
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "VDD NWell tie", "no Activ at x 0.925 to 0.930")


def test_vdd_tie_beside_poly_that_ends_in_the_band(tmp_path):
    shapes = {"tie_vdd": vdd_tie(0, 0.93), "poly": (GATPOLY, 1.00, 3.40, 1.13, 3.90)}
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, False, "VDD NWell tie", "no Activ at x 0.930 to 1.160")


@pytest.mark.parametrize(
    "well_right, poly_left, end, clean",
    [
        (1.43, 1.25, 1.18, True),
        (1.43, 1.25, 1.175, False),
        (1.40, 1.30, 1.16, True),
        (1.40, 1.30, 1.155, False),
    ],
)
def test_vdd_tie_nearer_of_well_edge_and_poly(tmp_path, well_right, poly_left, end, clean):
    shapes = {
        "vdd_nwell": (NWELL, -0.24, 1.75, well_right, 5.81),
        "tie_vdd": vdd_tie(0, end),
        "poly": (GATPOLY, poly_left, 0.70, poly_left + 0.13, 4.13),
    }
    found = run(tmp_path, shapes=shapes)
    limit = min(well_right - 0.24, poly_left - 0.07)
    assert_verdict(found, clean, "VDD NWell tie", f"no Activ at x {end:.3f} to {limit:.3f}")


@pytest.mark.parametrize("short_left", [True, False])
def test_vdd_tie_short_in_one_of_two_wells(tmp_path, short_left):
    shapes = right_well()
    if short_left:
        shapes["tie_vdd"] = vdd_tie(0, 1.155)
        words = ("x -0.240 to 1.400", "no Activ at x 1.155 to 1.160")
    else:
        shapes["tie_vdd_right"] = vdd_tie(4.605, WIDTH)
        words = ("x 4.360 to 6.000", "no Activ at x 4.600 to 4.605")
    assert_verdict(run(tmp_path, shapes=shapes), False, *words)


# rail contacts


@pytest.mark.parametrize(
    "tie, y, x, moved",
    [
        ("tie_bottom", 0, 0.72, 0.725),
        ("tie_top", CELL_HEIGHT, 5.52, 5.515),
        ("tie_vdd", VDD_RAIL_Y, 0.24, 0.245),
        ("tie_vdd", VDD_RAIL_Y, 0.72, 0.715),
    ],
)
def test_rail_contact_off_grid(tmp_path, tie, y, x, moved):
    found = run(tmp_path, shapes={f"{tie}_cont_{x:.2f}": contact(moved, y)})
    assert len(found) == 2
    assert_flags(found, f"y = {y:.3f}", f"contact at x = {moved:.3f} is off the grid x = 0.240 + 0.480 k")
    assert_flags(found, f"y = {y:.3f}", f"no contact at x = {x:.3f}")


@pytest.mark.parametrize("tie, y, x", [("tie_bottom", 0, 5.52), ("tie_top", CELL_HEIGHT, 0.24), ("tie_vdd", VDD_RAIL_Y, 0.72)])
def test_rail_contact_missing(tmp_path, tie, y, x):
    found = run(tmp_path, shapes={f"{tie}_cont_{x:.2f}": None})
    assert_verdict(found, False, f"y = {y:.3f}", f"no contact at x = {x:.3f}", "fits")


@pytest.mark.parametrize("well_right, clean", [(0.62, False), (0.63, True)])
def test_vdd_tie_with_room_for_no_contact(tmp_path, well_right, clean):
    # the contact at 0.24 needs the tie to reach 0.39, which the NW.e limit allows from a well edge at 0.63
    end = round(well_right - 0.24, 3)
    contacts = {"tie_vdd_cont_0.72": None}
    if clean:
        contacts["tie_vdd_cont_0.24"] = contact(0.24, VDD_RAIL_Y)
    else:
        contacts["tie_vdd_cont_0.24"] = None
    shapes = {"vdd_nwell": (NWELL, -0.24, 1.75, well_right, 5.81), "tie_vdd": vdd_tie(0, end), **contacts}
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "VDD NWell tie", "holds no contact")


@pytest.mark.parametrize(
    "poly_left, end, contacts, clean",
    [
        (1.42, 1.35, (0.24, 0.72), False),
        (1.42, 1.35, (0.24, 0.72, 1.20), True),
        (1.415, 1.345, (0.24, 0.72), True),
    ],
)
def test_rail_contact_where_one_fits(tmp_path, poly_left, end, contacts, clean):
    shapes = {
        "vdd_nwell": (NWELL, -0.24, 1.75, 1.80, 5.81),
        "tie_vdd": vdd_tie(0, end),
        "poly": (GATPOLY, poly_left, 3.40, poly_left + 0.13, 4.20),
        "tie_vdd_cont_0.24": None,
        "tie_vdd_cont_0.72": None,
        **tie_contacts("tie_vdd", VDD_RAIL_Y, contacts),
    }
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "VDD NWell tie", "no contact at x = 1.200")


def test_poly_contact_under_the_vdd_rail_outside_the_well(tmp_path):
    shapes = {"poly_pad": (GATPOLY, 4.37, 3.63, 4.67, 3.93), "poly_contact": contact(4.52, VDD_RAIL_Y)}
    assert run(tmp_path, shapes=shapes) == []


def test_contact_on_the_vdd_tie_between_grid_points(tmp_path):
    found = run(tmp_path, shapes={"stray_contact": contact(0.48, VDD_RAIL_Y)})
    assert_verdict(found, False, "VDD NWell tie", "contact at x = 0.480 is off the grid")


def test_rail_contacts_in_a_subcell(tmp_path):
    child = [contact(0.005, 0)]
    found = run(tmp_path, shapes={"tie_bottom_cont_0.72": None}, child=child, offset=(0.72, 0))
    assert_flags(found, "substrate tie at y = 0.000", "contact at x = 0.725 is off the grid")


# VDDQ NWell keep-out


@pytest.mark.parametrize(
    "box, edge, distance",
    [
        ((2.03, 2.32, WIDTH - 2.04, 7.16), "left", "2.030"),
        ((2.04, 2.32, WIDTH - 2.03, 7.16), "right", "2.030"),
        ((2.04, 2.32, WIDTH - 2.04, 7.17), "top", "0.390"),
        ((2.04, 0.39, WIDTH - 2.04, 1.50), "bottom", "0.390"),
    ],
)
def test_vddq_nwell_past_limit(tmp_path, box, edge, distance):
    found = run(tmp_path, shapes={"vddq_nwell": (NWELL, *box)})
    assert len(found) == 1
    assert_flags(found, "VDDQ NWell", f"{distance} um from the {edge} edge", "at least")


@pytest.mark.parametrize(
    "box",
    [(2.04, 2.32, WIDTH - 2.04, 7.16), (2.04, 0.40, WIDTH - 2.04, 1.50)],
)
def test_vddq_nwell_at_limit(tmp_path, box):
    assert run(tmp_path, shapes={"vddq_nwell": (NWELL, *box)}) == []


@pytest.mark.parametrize(
    "lower, upper, clean",
    [(2.03, 2.50, False), (2.50, 2.03, False), (2.04, 2.50, True), (2.50, 2.04, True)],
)
def test_vddq_nwell_nearest_of_two(tmp_path, lower, upper, clean):
    shapes = {
        "vddq_nwell": (NWELL, lower, 0.40, WIDTH - 2.04, 3.00),
        "vddq_nwell_upper": (NWELL, upper, 4.00, WIDTH - 2.04, 7.16),
    }
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "VDDQ NWell", "2.030 um from the left edge")


# ThickGateOx keep-out


@pytest.mark.parametrize(
    "box, edge",
    [
        ((0.42, 0.43, WIDTH - 0.43, 7.13), "left"),
        ((1.80, 0.43, WIDTH - 0.42, 7.13), "right"),
        ((1.80, 0.42, WIDTH - 0.43, 7.13), "bottom"),
        ((1.80, 0.43, WIDTH - 0.43, 7.14), "top"),
    ],
)
def test_thickgateox_past_limit(tmp_path, box, edge):
    found = run(tmp_path, shapes={"thickgateox": (THICKGATEOX, *box)})
    assert len(found) == 1
    assert_flags(found, "ThickGateOx", f"0.420 um from the {edge} edge")


def test_thickgateox_at_limit(tmp_path):
    box = (0.43, 0.43, WIDTH - 0.43, CELL_HEIGHT - 0.43)
    assert run(tmp_path, shapes={"thickgateox": (THICKGATEOX, *box)}) == []


@pytest.mark.parametrize(
    "first, second, clean",
    [(0.42, 0.60, False), (0.60, 0.42, False), (0.43, 0.60, True), (0.60, 0.43, True)],
)
def test_thickgateox_nearest_of_two(tmp_path, first, second, clean):
    shapes = {
        "thickgateox": (THICKGATEOX, 2.00, first, 2.50, 3.00),
        "thickgateox_right": (THICKGATEOX, 3.50, second, 4.00, 3.00),
    }
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "ThickGateOx", "0.420 um from the bottom edge")


def test_thickgateox_in_a_subcell(tmp_path):
    child = [(THICKGATEOX, 0, 1.00, 0.50, 2.00)]
    found = run(tmp_path, child=child, offset=(0.42, 0))
    assert_flags(found, "ThickGateOx", "0.420 um from the left edge")


# signal pins


@pytest.mark.parametrize(
    "box, clean",
    [
        ((0.30, 1.17, 0.70, 1.43), False),
        ((0.30, 1.17, 1.20, 1.43), True),
        ((0.335, 1.17, 1.105, 1.43), True),
        ((0.34, 1.17, 1.105, 1.43), False),
        ((0.335, 1.17, 1.10, 1.43), False),
        ((0.30, 1.205, 1.20, 1.395), True),
        ((0.30, 1.21, 1.20, 1.395), False),
    ],
)
def test_pin_tracks(tmp_path, box, clean):
    found = run(tmp_path, shapes={"pin_a": (METAL1, *box)}, labels={"pin_a": ("A", METAL1_TEXT, 0.50, 1.30)})
    assert_verdict(found, clean, "pin A", "needs at least 2")


@pytest.mark.parametrize(
    "covers, clean",
    [
        ([(0.86, 1.00, 1.06, 2.00)], False),
        ([(0.86, 1.20, 1.06, 1.40)], False),
        ([(0.86, 1.50, 1.06, 2.50)], True),
        ([(1.055, 1.00, 1.255, 2.00)], True),
    ],
)
def test_pin_track_covered_by_metal2(tmp_path, covers, clean):
    shapes = {f"metal2_{index}": (METAL2, *box) for index, box in enumerate(covers)}
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "pin A", "1 free Metal2 track", "x = 0.480")


@pytest.mark.parametrize("covered, clean", [((0.96,), True), ((0.48,), True), ((0.96, 1.44), False), ((0.48, 1.44), False)])
def test_pin_of_three_tracks_with_metal2(tmp_path, covered, clean):
    shapes = {"pin_a": (METAL1, 0.30, 1.17, 1.68, 1.43)}
    for x in covered:
        shapes[f"metal2_{x}"] = (METAL2, x - 0.10, 0.80, x + 0.10, 1.80)
    found = run(tmp_path, shapes=shapes)
    assert_verdict(found, clean, "pin A", "1 free Metal2 track", single=False)


@pytest.mark.parametrize("bad_first", [False, True])
def test_one_bad_pin_of_two(tmp_path, bad_first):
    good = ("A", (0.30, 1.17, 1.20, 1.43), (2.70, 1.17, 3.60, 1.43))
    bad = ("B", (3.00, 1.17, 3.40, 1.43), (0.30, 1.17, 0.70, 1.43))
    pins = [bad, good] if bad_first else [good, bad]
    shapes = {"pin_a": None}
    labels = {"pin_a": None}
    for net, right_first, left_first in pins:
        x0, y0, x1, y1 = left_first if bad_first else right_first
        shapes[net] = (METAL1, x0, y0, x1, y1)
        labels[net] = (net, METAL1_TEXT, (x0 + x1) / 2, (y0 + y1) / 2)
    found = run(tmp_path, shapes=shapes, labels=labels)
    assert len(found) == 1
    assert_flags(found, "pin B", "needs at least 2")


def test_pin_label_on_no_metal1(tmp_path):
    found = run(tmp_path, labels={"pin_b": ("B", METAL1_TEXT, 3.00, 2.00)})
    assert_flags(found, "pin B", "on no Metal1")


def test_pin_joined_to_a_wire(tmp_path):
    shapes = {"pin_a": (METAL1, 0.30, 1.17, 0.70, 1.43), "wire": (METAL1, 0.70, 1.20, 1.30, 1.40)}
    assert run(tmp_path, shapes=shapes) == []


# Metal3


def test_metal3_outside_the_vddq_rail(tmp_path):
    found = run(tmp_path, shapes={"metal3": (METAL3, 1.00, 1.00, 1.50, 1.50)})
    assert len(found) == 1
    assert_flags(found, "Metal3 outside the VDDQ rail")


def test_metal3_rail_widened(tmp_path):
    found = run(tmp_path, shapes={"metal3": (METAL3, 1.00, VDDQ_RAIL_Y, 1.50, VDDQ_RAIL_Y + VDDQ_HALF + 0.005)})
    assert_flags(found, "Metal3 outside the VDDQ rail")


def test_metal3_label_other_than_vddq(tmp_path):
    found = run(tmp_path, labels={"y": ("Y", METAL3_TEXT, 1.00, VDDQ_RAIL_Y)})
    assert len(found) == 1
    assert_flags(found, "Metal3 label Y")


def test_metal3_label_in_a_subcell(tmp_path):
    found = run(tmp_path, child=[("Y", METAL3_TEXT, 0.50, 0.00)], offset=(1.00, VDDQ_RAIL_Y))
    assert_flags(found, "Metal3 label Y", "(1.500, 5.670)")


# kit rule values

RULES = {"NW_e": 0.24, "Gat_d": 0.07, "Cnt_c": 0.07}


def kit(root, text):
    """A kit under root whose rule file holds text."""
    path = root / RULE_FILE
    path.parent.mkdir(parents=True)
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return root


def rules_text(**changes):
    rules = {**RULES, **changes}
    return json.dumps({"drc_rules": {name: value for name, value in rules.items() if value is not None}})


def test_rules_from_the_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path / "kit", rules_text())))
    assert run(tmp_path) == []


@pytest.mark.parametrize(
    "rule, value, shapes, words",
    [
        ("NW_e", 0.235, {}, "no Activ at x 1.160 to 1.165"),
        ("Gat_d", 0.065, {"tie_vdd": vdd_tie(0, 0.93), "poly": (GATPOLY, 1.00, 3.40, 1.13, 4.20)}, "no Activ at x 0.930 to 0.935"),
        (
            "Cnt_c",
            0.065,
            {"vdd_nwell": (NWELL, -0.24, 1.75, 1.80, 5.81), "tie_vdd": vdd_tie(0, 1.345), "poly": (GATPOLY, 1.415, 3.40, 1.545, 4.20)},
            "no contact at x = 1.200",
        ),
    ],
)
def test_rule_value_taken_from_the_kit(tmp_path, monkeypatch, rule, value, shapes, words):
    clean = run(tmp_path, shapes=shapes)
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path / "kit", rules_text(**{rule: value}))))
    found = run(tmp_path, shapes=shapes)
    assert clean == []
    assert_verdict(found, False, "VDD NWell tie", words)


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        run(tmp_path)


def test_rule_file_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="no rule file"):
        run(tmp_path)


@pytest.mark.parametrize(
    "text, words",
    [
        ("not a rule file\n", "is not a JSON rule file"),
        (b"\xff\xfe", "is not a JSON rule file"),
        ("[]", "no drc_rules table"),
        (json.dumps({"rules": RULES}), "no drc_rules table"),
        (rules_text(NW_e=None), "rule NW_e is None"),
        (rules_text(Gat_d=None), "rule Gat_d is None"),
        (rules_text(Cnt_c=None), "rule Cnt_c is None"),
        (rules_text(NW_e="0.24"), "rule NW_e is '0.24'"),
        (rules_text(Cnt_c=True), "rule Cnt_c is True"),
        (rules_text(Cnt_c=0), "rule Cnt_c is 0"),
    ],
)
def test_rule_file_garbled(tmp_path, monkeypatch, text, words):
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path / "kit", text)))
    with pytest.raises(ValueError, match=words):
        run(tmp_path)


# inputs that cannot be checked


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "absent.gds", NAME)


def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(RuntimeError):
        check(path, NAME)


def test_gds_without_the_cell(tmp_path):
    shapes, labels = template_cell(WIDTH)
    path = write(tmp_path / "cell.gds", shapes, labels, name="OTHER")
    with pytest.raises(ValueError):
        check(path, NAME)


def test_cell_without_boundary(tmp_path):
    found = run(tmp_path, shapes={"boundary": None})
    assert_flags(found, "no boundary")


# command line


def command(*arguments, env=None):
    script = ROOT / "layout" / "template_check.py"
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True, env=env)


def test_command_line_clean(tmp_path):
    shapes, labels = template_cell(WIDTH)
    result = command(write(tmp_path / "cell.gds", shapes, labels), NAME)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines() == [f"{NAME}: template clean, 5.760 um wide (12 sites), pins A"]


def test_command_line_violation(tmp_path):
    shapes, labels = template_cell(WIDTH)
    shapes["thickgateox"] = (THICKGATEOX, 0.42, 0.43, WIDTH - 0.43, 7.13)
    result = command(write(tmp_path / "cell.gds", shapes, labels), NAME)
    assert result.returncode == 1
    assert "ThickGateOx" in result.stdout


def test_command_line_missing_file(tmp_path):
    result = command(tmp_path / "absent.gds", NAME)
    assert result.returncode == 2
    assert "could not run" in result.stderr


@pytest.mark.parametrize("kit_root, words", [(None, "PDK_ROOT is not set"), ("empty", "no rule file"), ("garbled", "is not a JSON rule file")])
def test_command_line_without_rules(tmp_path, kit_root, words):
    shapes, labels = template_cell(WIDTH)
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if kit_root == "empty":
        env["PDK_ROOT"] = str(tmp_path)
    elif kit_root == "garbled":
        env["PDK_ROOT"] = str(kit(tmp_path / "kit", "not a rule file\n"))
    result = command(write(tmp_path / "cell.gds", shapes, labels), NAME, env=env)
    assert result.returncode == 2
    assert "could not run" in result.stderr and words in result.stderr
