"""Guard rings: sets, netlists, the stand-in match of the rings alone, and the drawn ring."""

import klayout.db as db
import pytest

from conftest import ROOT
from dilconveyor.check.layout import CheckError
from dilconveyor.check.netlist import match_device_free, parse_netlist
from dilconveyor.primitives.guard_ring import GuardRing, enclosed_cell
from dilconveyor.sets import PARAMETER_SETS

# Guard rings of the parameter sets
RINGS = [cell for cell in PARAMETER_SETS if isinstance(cell, GuardRing)]
ALONE = [cell for cell in RINGS if cell.enclose is None]
AROUND = [cell for cell in RINGS if cell.enclose is not None]

# Kinds of cell that the three sets of each ring enclose, by class name
ENCLOSED_KINDS = ["CascodeMirror", "MatchedPair", "UnitArray"]

# GDS layers of the tap and its contacts
TAP = (65, 44)
LICON = (66, 44)

# A ring alone as signoff extract writes it
EXTRACTED = """* ring_case, extracted by Magic
.subckt ring_case B
Cw0 B untied_substrate 2.2e-14
Rsubstrate untied_substrate 0 1m
.ends ring_case
"""

# The same ring alone as the generator writes it
GENERATED = """* ring_case: generated netlist
.subckt ring_case B
.ends ring_case
"""

# A device line that neither netlist of a ring alone may hold
DEVICE = "X0 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1\n"


def with_device(text):
    """Put one device before the .ends line."""
    body, ends, tail = text.rpartition(".ends")
    return body + DEVICE + ends + tail


def test_sets_cover_both_rings():
    """Each ring has two sets alone and three around a pair, a mirror and an array, unlike in width and rows."""
    print(f"checking {len(RINGS)} ring sets: {', '.join(cell.name for cell in RINGS)}")
    assert {cell.prefix for cell in RINGS} == {"nwell_ring", "sub_ring"}
    for prefix in ("nwell_ring", "sub_ring"):
        alone = [cell for cell in ALONE if cell.prefix == prefix]
        around = [cell for cell in AROUND if cell.prefix == prefix]
        print(f"  {prefix}: {len(alone)} alone, around {', '.join(cell.enclose.name for cell in around)}")
        assert len(alone) == 2
        assert len(around) == 3
        assert len({cell.width for cell in around}) == 3
        assert len({cell.contact_rows for cell in around}) == 3
        assert sorted(type(cell.enclose).__name__ for cell in around) == ENCLOSED_KINDS


@pytest.mark.parametrize("cell", ALONE, ids=lambda cell: cell.name)
def test_alone_netlist(cell):
    """A ring alone has the bulk B as its one port and no device."""
    print(f"checking the generated netlist of {cell.name}")
    name, ports, devices = parse_netlist(cell.netlist())
    assert (name, ports, devices) == (cell.name, ["B"], [])


@pytest.mark.parametrize("cell", AROUND, ids=lambda cell: cell.name)
def test_around_netlist(cell):
    """A ring around a cell has the cell's ports and devices, and B as its one bulk net."""
    print(f"checking that {cell.name} holds the devices of {cell.enclose.name}")
    name, ports, devices = parse_netlist(cell.netlist())
    _, enclosed_ports, enclosed_devices = parse_netlist(cell.enclose.netlist())
    assert name == cell.name
    assert ports == enclosed_ports
    assert devices == enclosed_devices
    assert bulk_nets(cell.netlist()) == ["B"]


@pytest.mark.parametrize("cell", PARAMETER_SETS, ids=lambda cell: cell.name)
def test_enclosed_cell(cell):
    """A ring around a cell gives that cell, and a ring alone or any other cell gives itself."""
    inner = enclosed_cell(cell)
    print(f"checking that {cell.name} encloses {inner.name}")
    if isinstance(cell, GuardRing) and cell.enclose is not None:
        assert inner is cell.enclose and inner.name in cell.name
    else:
        assert inner is cell


def bulk_nets(text):
    """List the nets that a netlist gives the MOS bodies, and B when a port or a device has it."""
    _, ports, devices = parse_netlist(text)
    nets = {terminals[3] for terminals, model, _ in devices if "fet" in model}
    if "B" in ports or any("B" in terminals for terminals, _, _ in devices):
        nets.add("B")
    print(f"  {len(devices)} devices, bulk on {', '.join(sorted(nets)) or 'no net'}")
    return sorted(nets)


def test_bulk_nets_second_body():
    """A ring netlist with one body moved to the source has two bulk nets."""
    cell = next(cell for cell in AROUND if cell.enclose.prefix == "pair")
    text = cell.netlist()
    body = next(line for line in text.splitlines() if line.startswith("X") and " S B " in line)
    moved = text.replace(body, body.replace(" S B ", " S S "))
    print(f"checking {cell.name} with its line {body.split()[0]} moved to the source")
    assert bulk_nets(moved) == ["B", "S"]


# Netlist pairs and what the stand-in match must say of them
MATCH_CASES = [
    pytest.param(GENERATED, EXTRACTED, None, id="equal"),
    pytest.param(GENERATED, EXTRACTED.replace(" B\n", " b\n", 1), None, id="port-case"),
    pytest.param(GENERATED, EXTRACTED.replace(" B\n", " B VDD\n", 1), "the ports are", id="extra-port"),
    pytest.param(GENERATED, EXTRACTED.replace(" B\n", "\n", 1), "the ports are", id="no-port"),
    pytest.param(GENERATED, with_device(EXTRACTED), "the extracted netlist holds 1 device,", id="extracted-device"),
    pytest.param(with_device(GENERATED), EXTRACTED, "the generated netlist holds 1 device,", id="generated-device"),
    pytest.param(GENERATED, EXTRACTED.replace("ring_case", "ring_other"), "the cell is", id="other-cell"),
]


@pytest.mark.parametrize("generated, extracted, says", MATCH_CASES)
def test_match_device_free(generated, extracted, says):
    """The stand-in match passes equal netlists and names each difference."""
    differences = match_device_free(generated, extracted)
    print(f"checking the stand-in match: {differences or 'no difference'}")
    if says is None:
        assert differences == []
    else:
        assert len(differences) == 1
        assert differences[0].startswith(says)


@pytest.mark.parametrize("extracted", [
    pytest.param("", id="empty"),
    pytest.param("Cw0 B 0 1e-15\n", id="no-subckt"),
    pytest.param(".subckt\n.ends\n", id="nameless"),
    pytest.param(EXTRACTED.replace("Cw0", "Q0"), id="unknown-line"),
    pytest.param(EXTRACTED + EXTRACTED, id="two-cells"),
])
def test_match_refuses_garbled(extracted):
    """A garbled extraction raises CheckError rather than pass."""
    print("checking that a garbled extraction is refused")
    with pytest.raises(CheckError) as caught:
        match_device_free(GENERATED, extracted)
    print(f"  refused: {caught.value}")


@pytest.mark.magic
@pytest.mark.signoff
@pytest.mark.parametrize("cell", ALONE, ids=lambda cell: cell.name)
def test_alone_matches_extraction(cell, extracted):
    """Each ring alone extracts to the bulk port B and no device, as its generated netlist has it."""
    path = extracted[cell.name]
    print(f"matching {path} with the generated netlist of {cell.name}")
    generated = (ROOT / "build" / "netlist" / f"{cell.name}.spice").read_text()
    assert match_device_free(generated, path.read_text()) == []


def outer_ring(cell):
    """Read the outermost tap ring of a built cell and the contact cuts on it, in nm."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell.name}.gds"))
    top = layout.top_cell()
    scale = round(layout.dbu * 1000 * 1000) / 1000
    tap = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*LICON)))
    ring = max(tap.each(), key=lambda polygon: polygon.bbox().area())
    cuts = cuts & db.Region(ring)
    return ring, cuts, scale


@pytest.mark.magic
@pytest.mark.parametrize("cell", RINGS, ids=lambda cell: cell.name)
def test_drawn_width_and_rows(cell, built_cells):
    """The outer tap ring has the set's width on all four sides and its contact rows across each side."""
    ring, cuts, scale = outer_ring(cell)
    assert ring.holes() == 1, f"{cell.name}: the outer tap ring is not one closed frame"
    outer, inner = ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()

    # Measure the width of each side
    sides = {"left": inner.left - outer.left, "right": outer.right - inner.right,
             "bottom": inner.bottom - outer.bottom, "top": outer.top - inner.top}
    print(f"{cell.name}: sides {', '.join(f'{side} {width * scale:g} nm' for side, width in sides.items())}")
    assert {width * scale for width in sides.values()} == {round(cell.width * 1000)}

    # Count the rows of cuts across the middle of the bottom and the left side
    middle_x, middle_y = (outer.left + outer.right) // 2, (outer.bottom + outer.top) // 2
    bottom_rows = {cut.bbox().bottom for cut in cuts.each() if cut.bbox().bottom < inner.bottom
                   and abs(cut.bbox().center().x - middle_x) < 1000 / scale}
    left_rows = {cut.bbox().left for cut in cuts.each() if cut.bbox().left < inner.left
                 and abs(cut.bbox().center().y - middle_y) < 1000 / scale}
    print(f"  {len(bottom_rows)} rows of cuts across the bottom, {len(left_rows)} across the left side")
    assert len(bottom_rows) == len(left_rows) == cell.contact_rows
