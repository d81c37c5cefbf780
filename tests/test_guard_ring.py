import math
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
    CONT_PITCH,
    GATPOLY,
    METAL1,
    METAL1_TEXT,
    METAL2,
    METAL3,
    METAL3_TEXT,
    NWELL,
    PSD,
    RING_NWELL_ENCLOSURE,
    RING_PSD_ENCLOSURE,
    RING_WIDTH,
    THICKGATEOX,
    VDD_BAND,
    VDDQ_RAIL_Y,
    VIA1,
    VIA2,
    rail_contacts,
)

DECK = ROOT / "layout" / "guard_ring.drc"
NAME = "GRINV_X4"
WIDTH = 18.72
RING = RING_WIDTH
CONT_HALF = 0.08
VIA_HALF = 0.095
RAIL_CONTACTS = [round(x, 3) for x in rail_contacts(0, WIDTH)]

# outlines (x0, y0, x1, y1) in um, as in the GRINV_X4 being drawn
GEOMETRY = {
    "pmos": (3.22, 2.45, 6.01, 5.115),
    "pmos_gates": (3.58, 4.39, 5.20),
    "pmos_inner": (2.28, 1.35, 6.95, 6.215),
    "pmos_nwell": (2.04, 1.11, 7.19, 6.455),
    "pmos_outer_hole": (1.42, 0.49, 7.81, 7.075),
    "nmos": (11.27, 3.11, 14.06, 4.445),
    "nmos_gates": (11.63, 12.44, 13.25),
    "nmos_inner": (10.33, 2.07, 15.00, 5.485),
    "nmos_outer": (9.07, 0.81, 16.26, 6.745),
    "nmos_nwell": (8.83, 0.57, 16.50, 6.985),
}
GATE_LENGTH = 0.45
GATE_ENDCAP = 0.18
THICKGATEOX_MARGIN = 0.27
JUMPERS_X = (11.50, 13.80)


def box(layer, x0, y0, x1, y1):
    return (layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def square(layer, x, y, half):
    return box(layer, x - half, y - half, x + half, y + half)


def grow(outline, margin):
    x0, y0, x1, y1 = outline
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def ring_sides(outline, width):
    """The four sides of a rectangular ring, the corners in the bottom and top sides."""
    x0, y0, x1, y1 = outline
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0 + width, x0 + width, y1 - width),
        "right": (x1 - width, y0 + width, x1, y1 - width),
    }


def ring(name, layer, outline, width=RING):
    return {f"{name}.{side}": box(layer, *piece) for side, piece in ring_sides(outline, width).items()}


def off_band(x0, y0, x1, y1):
    """The parts of a box below and above the VDD rail band."""
    low, high = VDD_BAND
    if y1 <= low or y0 >= high:
        return {"": (x0, y0, x1, y1)}
    return {"_low": (x0, y0, x1, low), "_high": (x0, high, x1, y1)}


def contacts_along(name, x0, y0, x1, y1, inset=0.20):
    """Contacts on the centre line of a strip, at most CONT_PITCH apart."""
    horizontal = x1 - x0 >= y1 - y0
    start, end = (x0, x1) if horizontal else (y0, y1)
    span = end - start - 2 * inset
    count = math.ceil(span / CONT_PITCH - 1e-9) + 1
    found = {}
    for index in range(count):
        along = start + inset + (span * index / (count - 1) if count > 1 else span / 2)
        x, y = (along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, along)
        found[f"{name}.cont{index}"] = square(CONT, x, y, CONT_HALF)
    return found


def ring_wiring(name, outline):
    """Metal1 and contacts of a ring, both stopping at the VDD rail band."""
    shapes = {}
    for side, piece in ring_sides(outline, RING).items():
        for part, strip in off_band(*piece).items():
            key = f"{name}_m1.{side}{part}"
            shapes[key] = box(METAL1, *strip)
            shapes.update(contacts_along(key, *strip))
    return shapes


def via_stack(name, x, y):
    return {
        f"{name}.via1": square(VIA1, x, y, VIA_HALF),
        f"{name}.metal2": box(METAL2, x - 0.15, y - 0.20, x + 0.15, y + 0.20),
        f"{name}.via2": square(VIA2, x, y, VIA_HALF),
    }


def jumper(name, x, y):
    """Metal2 from a ring at y to the top VSS rail, a Via1 at each end."""
    return {
        f"{name}.via_ring": square(VIA1, x, y, VIA_HALF),
        f"{name}.metal2": box(METAL2, x - 0.15, y - 0.15, x + 0.15, CELL_HEIGHT + 0.15),
        f"{name}.via_rail": square(VIA1, x, CELL_HEIGHT, VIA_HALF),
    }


def device(name, activ, gates, psd):
    x0, y0, x1, y1 = activ
    shapes = {
        name: box(ACTIV, *activ),
        f"{name}.thickgateox": box(THICKGATEOX, *grow(activ, THICKGATEOX_MARGIN)),
    }
    for index, gate in enumerate(gates):
        shapes[f"{name}.gate{index}"] = box(GATPOLY, gate, y0 - GATE_ENDCAP, gate + GATE_LENGTH, y1 + GATE_ENDCAP)
    if psd:
        shapes[f"{name}.psd"] = box(PSD, *grow(activ, 0.20))
    return shapes


def rails():
    shapes = {
        "boundary": box(BOUNDARY, 0, 0, WIDTH, CELL_HEIGHT),
        "vss_bottom": box(METAL1, 0, -0.22, WIDTH, 0.22),
        "vss_top": box(METAL1, 0, CELL_HEIGHT - 0.22, WIDTH, CELL_HEIGHT + 0.22),
        "vdd": box(METAL1, 0, 3.56, WIDTH, 4.00),
        "vddq": box(METAL3, 0, 5.27, WIDTH, 6.07),
        "tie_bottom": box(ACTIV, 0, -0.15, WIDTH, 0.15),
        "tie_top": box(ACTIV, 0, CELL_HEIGHT - 0.15, WIDTH, CELL_HEIGHT + 0.15),
        "tie_bottom.psd": box(PSD, 0, -0.30, WIDTH, 0.30),
        "tie_top.psd": box(PSD, 0, CELL_HEIGHT - 0.30, WIDTH, CELL_HEIGHT + 0.30),
    }
    for x in RAIL_CONTACTS:
        for rail, y in (("bottom", 0), ("top", CELL_HEIGHT)):
            shapes[f"tie_{rail}.cont_{x}"] = square(CONT, x, y, CONT_HALF)
    labels = {
        "vss_bottom": ("VSS", METAL1_TEXT, 17.50, 0),
        "vss_top": ("VSS", METAL1_TEXT, 17.50, CELL_HEIGHT),
        "vdd": ("VDD", METAL1_TEXT, 17.50, 3.78),
        "vddq": ("VDDQ", METAL3_TEXT, 17.50, 5.67),
    }
    return shapes, labels


def pmos_column(geometry):
    inner = geometry["pmos_inner"]
    hx0, hy0, hx1, hy1 = geometry["pmos_outer_hole"]
    x0, x1 = hx0 - RING, hx1 + RING
    shapes = device("pmos", geometry["pmos"], geometry["pmos_gates"], psd=True)
    shapes.update(ring("pmos_inner", ACTIV, inner))
    shapes.update(ring_wiring("pmos_inner", inner))
    shapes["pmos_nwell"] = box(NWELL, *geometry["pmos_nwell"])
    for side, x in (("left", inner[0] + RING / 2), ("right", inner[2] - RING / 2)):
        shapes.update(via_stack(f"pmos_inner_vddq.{side}", x, VDDQ_RAIL_Y))

    # the outer P+ ring is the rail ties, widened under the column, and two vertical segments
    shapes.update({
        "pmos_outer.bottom": box(ACTIV, x0, -0.15, x1, hy0),
        "pmos_outer.top": box(ACTIV, x0, hy1, x1, CELL_HEIGHT + 0.15),
        "pmos_outer_m1.bottom": box(METAL1, x0, -0.22, x1, hy0),
        "pmos_outer_m1.top": box(METAL1, x0, hy1, x1, CELL_HEIGHT + 0.22),
        "pmos_outer.psd_bottom": box(PSD, x0 - RING_PSD_ENCLOSURE, -0.30, x1 + RING_PSD_ENCLOSURE, hy0 + RING_PSD_ENCLOSURE),
        "pmos_outer.psd_top": box(PSD, x0 - RING_PSD_ENCLOSURE, hy1 - RING_PSD_ENCLOSURE, x1 + RING_PSD_ENCLOSURE, CELL_HEIGHT + 0.30),
    })
    for side, left in (("left", x0), ("right", hx1)):
        strip = (left, hy0, left + RING, hy1)
        shapes[f"pmos_outer.{side}"] = box(ACTIV, *strip)
        shapes[f"pmos_outer.psd_{side}"] = box(PSD, *grow(strip, RING_PSD_ENCLOSURE))
        for part, piece in off_band(*strip).items():
            key = f"pmos_outer_m1.{side}{part}"
            shapes[key] = box(METAL1, *piece)
            shapes.update(contacts_along(key, *piece))
    return shapes


def nmos_column(geometry):
    inner = geometry["nmos_inner"]
    outer = geometry["nmos_outer"]
    well = geometry["nmos_nwell"]
    shapes = device("nmos", geometry["nmos"], geometry["nmos_gates"], psd=False)
    shapes.update(ring("nmos_inner", ACTIV, inner))
    shapes.update(ring("nmos_inner.psd", PSD, grow(inner, RING_PSD_ENCLOSURE), RING + 2 * RING_PSD_ENCLOSURE))
    shapes.update(ring_wiring("nmos_inner", inner))
    shapes.update(ring("nmos_outer", ACTIV, outer))
    shapes.update(ring_wiring("nmos_outer", outer))
    shapes.update(ring("nmos_nwell", NWELL, well, RING + 2 * RING_NWELL_ENCLOSURE))
    for side, x in (("left", outer[0] + RING / 2), ("right", outer[2] - RING / 2)):
        shapes.update(via_stack(f"nmos_outer_vddq.{side}", x, VDDQ_RAIL_Y))
    for index, x in enumerate(JUMPERS_X):
        shapes.update(jumper(f"nmos_jumper{index}", x, inner[3] - RING / 2))
    return shapes


def grinv(**changes):
    """Shapes and labels of the synthetic GRINV_X4, with outlines of GEOMETRY replaced."""
    geometry = {**GEOMETRY, **changes}
    shapes, labels = rails()
    shapes.update(pmos_column(geometry))
    shapes.update(nmos_column(geometry))
    return shapes, labels


def write(path, shapes, labels, name=NAME):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes.values():
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    for string, layer, x, y in labels.values():
        top.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path


def deck(gds, cell=NAME):
    return subprocess.run(
        ["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}", "-rd", f"cell={cell}"],
        capture_output=True,
        text=True,
    )


def run(tmp_path, shapes=None, labels=None, drop=(), **changes):
    """The deck's result on the synthetic cell with changed outlines, shapes replaced (None removes one)
    and every shape whose name starts with one of drop removed."""
    cell_shapes, cell_labels = grinv(**changes)
    for table, edits in ((cell_shapes, shapes), (cell_labels, labels)):
        for key, value in (edits or {}).items():
            if value is None:
                table.pop(key)
            else:
                table[key] = value
    for key in [key for key in cell_shapes if key.startswith(tuple(drop))]:
        cell_shapes.pop(key)
    return deck(write(tmp_path / f"{NAME}.gds", cell_shapes, cell_labels))


def violations(result):
    return [line for line in result.stdout.splitlines() if line.startswith(f"{NAME} ") and "(" in line]


def assert_clean(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations(result) == []
    assert result.stdout.splitlines()[-1].startswith(f"{NAME}: 0 guard-ring violations")


def assert_flags(result, rule, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    found = violations(result)
    assert any(f" {rule} (" in line and all(word in line for word in words) for line in found), result.stdout
    summary = result.stdout.splitlines()[-1]
    assert summary.startswith(f"{NAME}: {len(found)} guard-ring violations"), summary


def assert_verdict(result, clean, rule, *words, count=1):
    """No violation for a clean case, otherwise count of them, of rule and naming words."""
    if clean:
        assert_clean(result)
    else:
        assert_flags(result, rule, *words)
        assert len(violations(result)) == count, result.stdout


def assert_input_error(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert violations(result) == []


# clean cells


def test_synthetic_grinv_x4_passes(tmp_path):
    result = run(tmp_path)
    assert_clean(result)
    assert result.stdout.strip().endswith("on 2 devices in 4 rings")


def test_two_nmos_share_one_inner_ring(tmp_path):
    shapes = device("nmos_second", (12.94, 3.11, 14.06, 4.445), (13.25,), psd=False)
    result = run(tmp_path, shapes=shapes, nmos=(11.27, 3.11, 12.40, 4.445), nmos_gates=(11.63,))
    assert_clean(result)
    assert result.stdout.strip().endswith("on 3 devices in 4 rings")


@pytest.mark.parametrize("first", [True, False])
def test_smallest_hole_is_the_ring(tmp_path, first):
    """A larger P+ ring, joined to the rail ties round the whole NMOS column, must not be taken for the
    NMOS's inner ring, whichever comes first in the file."""
    extra = {
        "wide.left": box(ACTIV, 8.35, 0.15, 8.75, CELL_HEIGHT - 0.15),
        "wide.right": box(ACTIV, 16.60, 0.15, 17.00, CELL_HEIGHT - 0.15),
        "wide.psd_left": box(PSD, 8.25, 0, 8.78, CELL_HEIGHT),
        "wide.psd_right": box(PSD, 16.57, 0, 17.10, CELL_HEIGHT),
    }
    shapes, labels = grinv()
    ordered = {**extra, **shapes} if first else {**shapes, **extra}
    assert_clean(deck(write(tmp_path / f"{NAME}.gds", ordered, labels)))


# limits


@pytest.mark.parametrize("width, clean", [(0.395, False), (0.40, True)])
def test_ring_width(tmp_path, width, clean):
    x0, y0, x1, y1 = GEOMETRY["nmos_inner"]
    left = box(ACTIV, x0, y0 + RING, x0 + width, y1 - RING)
    result = run(tmp_path, shapes={"nmos_inner.left": left})
    assert_verdict(result, clean, "ring_width", "inner P+ ring of NMOS", "narrower than 0.40 um")


@pytest.mark.parametrize("space, clean", [(0.535, False), (0.54, True)])
def test_ring_to_device(tmp_path, space, clean):
    x0, y0, x1, y1 = GEOMETRY["nmos"]
    hole_left = GEOMETRY["nmos_inner"][0] + RING
    result = run(tmp_path, nmos=(hole_left + space, y0, x1, y1))
    assert_verdict(result, clean, "ring_device_space", "NMOS", "closer than 0.54 um")


@pytest.mark.parametrize("space, clean", [(0.855, False), (0.86, True)])
def test_ring_to_ring(tmp_path, space, clean):
    x0, y0, x1, y1 = GEOMETRY["nmos_inner"]
    outer_hole_left = GEOMETRY["nmos_outer"][0] + RING
    result = run(tmp_path, nmos_inner=(outer_hole_left + space, y0, x1, y1))
    assert_verdict(result, clean, "ring_ring_space", "inner P+ ring of NMOS", "closer than 0.86 um", "outer N+ ring")


@pytest.mark.parametrize("enclosure, clean", [(0.235, False), (0.24, True)])
def test_nwell_enclosure(tmp_path, enclosure, clean):
    x0, y0, x1, y1 = GEOMETRY["pmos_nwell"]
    ring_left = GEOMETRY["pmos_inner"][0]
    result = run(tmp_path, pmos_nwell=(ring_left - enclosure, y0, x1, y1))
    assert_verdict(result, clean, "nwell_enclosure", "inner N+ ring of PMOS", "less than 0.24 um")


@pytest.mark.parametrize("half_gap, clean", [(0.587, True), (0.592, False)])
def test_contact_reach(tmp_path, half_gap, clean):
    """Two contacts in a stretch of the bottom of the NMOS's outer ring, 2 half_gap apart. Both ring edges
    midway between them are 0.12 um off their sides, so 0.5991 um (0.587) or 0.6040 um (0.592) from both."""
    x0, y0, x1, y1 = ring_sides(GEOMETRY["nmos_outer"], RING)["bottom"]
    middle = (x0 + x1) / 2
    y = (y0 + y1) / 2
    shapes, labels = grinv()
    for key in [key for key in shapes if key.startswith("nmos_outer_m1.bottom.cont")]:
        if abs((shapes[key][1] + shapes[key][3]) / 2 - middle) < 1.2:
            shapes.pop(key)
    for side, sign in (("left", -1), ("right", 1)):
        x = middle + sign * (half_gap + CONT_HALF)
        shapes[f"reach.{side}"] = square(CONT, x, y, CONT_HALF)
    result = deck(write(tmp_path / f"{NAME}.gds", shapes, labels))
    assert_verdict(result, clean, "ring_contact", "outer N+ ring of NMOS", "farther than 0.60 um", count=2)


# faults


def test_gap_across_a_ring(tmp_path):
    x0, y0, x1, y1 = ring_sides(GEOMETRY["pmos_inner"], RING)["bottom"]
    shapes = {
        "pmos_inner.bottom": box(ACTIV, x0, y0, 4.40, y1),
        "pmos_inner.bottom_right": box(ACTIV, 4.60, y0, x1, y1),
    }
    assert_flags(run(tmp_path, shapes=shapes), "inner_ring", "PMOS", "lies in no closed N+ ring")


def test_device_without_rings(tmp_path):
    result = run(tmp_path, drop=("nmos_inner", "nmos_outer", "nmos_nwell", "nmos_jumper"))
    assert_flags(result, "inner_ring", "NMOS", "lies in no closed P+ ring")
    assert_flags(result, "outer_ring", "NMOS", "lies in no closed outer N+ ring")


def test_ring_of_the_wrong_type(tmp_path):
    result = run(tmp_path, drop=("nmos_inner.psd",))
    assert_flags(result, "inner_ring", "NMOS", "lies in no closed P+ ring")
    assert len(violations(result)) == 1, result.stdout


def test_p_ring_on_vddq(tmp_path):
    shapes = {}
    for index, x in enumerate(JUMPERS_X):
        shapes[f"nmos_jumper{index}.via_rail"] = None
        shapes[f"nmos_jumper{index}.via2"] = square(VIA2, x, VDDQ_RAIL_Y, VIA_HALF)
    result = run(tmp_path, shapes=shapes)
    assert_flags(result, "tie", "inner P+ ring of NMOS", "is on net VDDQ, not VSS")


def test_p_ring_without_metal1(tmp_path):
    result = run(tmp_path, shapes={"nmos_inner_m1.bottom": None})
    assert_flags(result, "ring_metal1", "inner P+ ring of NMOS", "not covered by Metal1 of its own net")


def test_floating_ring_metal1(tmp_path):
    """The lower left Metal1 of the NMOS's inner ring, cut off from the corner and without contacts."""
    x0, y0, x1, y1 = GEOMETRY["nmos_inner"]
    floating = box(METAL1, x0, y0 + RING + 0.20, x0 + RING, VDD_BAND[0])
    result = run(tmp_path, shapes={"nmos_inner_m1.left_low": floating}, drop=("nmos_inner_m1.left_low.cont",))
    assert_flags(result, "ring_metal1", f"({x0:.3f}, {y0 + RING:.3f}; {x0 + RING:.3f}, {VDD_BAND[0]:.3f})")


def test_missing_contact_stretch(tmp_path):
    result = run(tmp_path, drop=("pmos_outer_m1.left_low.cont",))
    assert_flags(result, "ring_contact", "outer P+ ring of PMOS", "farther than 0.60 um from a contact")


def test_contact_under_the_vdd_rail(tmp_path):
    x = GEOMETRY["nmos_outer"][0] + RING / 2
    contact = box(CONT, x - CONT_HALF, 3.70, x + CONT_HALF, 3.86)
    result = run(tmp_path, shapes={"vdd_contact": contact})
    assert_flags(result, "ring_contact", "outer N+ ring of NMOS", "contact in the VDD rail band")
    assert_flags(result, "tie", "outer N+ ring of NMOS", "VDD,VDDQ")


def test_thin_device(tmp_path):
    result = run(tmp_path, shapes={"nmos.thickgateox": None})
    assert_flags(result, "thin_device", "NMOS", "not wholly under ThickGateOx")


def test_device_of_no_kind(tmp_path):
    activ = GEOMETRY["nmos"]
    result = run(tmp_path, shapes={"nmos.psd_half": box(PSD, activ[0] - 0.2, activ[1] - 0.2, 12.0, activ[3] + 0.2)})
    assert_flags(result, "device_type", "neither an NMOS")


# inputs


def test_no_hv_device(tmp_path):
    result = run(tmp_path, shapes={"nmos.thickgateox": None, "pmos.thickgateox": None})
    assert_input_error(result, f"{NAME} holds no hv device")


def test_missing_gds(tmp_path):
    assert_input_error(deck(tmp_path / "absent.gds"), "no GDS file")


def test_garbled_gds(tmp_path):
    shapes, labels = grinv()
    path = write(tmp_path / f"{NAME}.gds", shapes, labels)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_input_error(deck(path), "cannot read")


def test_text_in_place_of_gds(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    path.write_text("GRINV_X4 is not drawn yet\n")
    assert_input_error(deck(path), "cannot read")


def test_missing_cell(tmp_path):
    shapes, labels = grinv()
    path = write(tmp_path / "cells.gds", shapes, labels, name="GRBUF_X8")
    assert_input_error(deck(path), f"no cell {NAME}")


def test_missing_arguments(tmp_path):
    result = subprocess.run(["klayout", "-b", "-r", str(DECK)], capture_output=True, text=True)
    assert_input_error(result, "no GDS given")


# make rings


def make_rings(tmp_path, cells):
    (tmp_path / "layout").symlink_to(ROOT / "layout")
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    shapes, labels = grinv()
    for name in cells:
        write(gds / f"{name}.gds", shapes, labels, name=name)
    return gds


def test_make_rings_checks_every_cell(tmp_path):
    make_rings(tmp_path, ["GRINV_X4", "GRBUF_X8"])
    result = subprocess.run(
        ["make", "-s", "-f", str(ROOT / "Makefile"), "rings", "GR_CELLS=GRINV_X4 GRBUF_X8"],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    summaries = [line.split(":")[0] for line in result.stdout.splitlines() if "guard-ring violations" in line]
    assert summaries == ["GRINV_X4", "GRBUF_X8"]


def test_make_rings_stops_on_the_first_failure(tmp_path):
    make_rings(tmp_path, ["GRINV_X4"])
    result = subprocess.run(
        ["make", "-s", "-f", str(ROOT / "Makefile"), "rings", "GR_CELLS=GRNAND2_X2 GRINV_X4"],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "no GDS file build/gds/GRNAND2_X2.gds" in result.stderr
    assert "GRINV_X4" not in result.stdout
