"""Netlist writer and cell names."""

import re
import tomllib
from collections import Counter

import klayout.db as db
import pytest

from conftest import CONFIG, ROOT
from dilconveyor.check.netlist import parse_netlist
from dilconveyor.devices import format_size
from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.centroid_pair import CentroidPair
from dilconveyor.primitives.matched_pair import MatchedPair
from dilconveyor.sets import PARAMETER_SETS

# Cell counted by hand
HAND_CELL = "ccpair_nnvt_w4_l0p9_u4_abba_baab"
HAND_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
HAND_PORTS = ["D1", "G1", "D2", "G2", "S", "B"]

# Devices of the hand cell by terminals, model, w and l
HAND_DEVICES = Counter({
    (("D1", "G1", "S", "B"), HAND_MODEL, "4", "0.9"): 4,
    (("D2", "G2", "S", "B"), HAND_MODEL, "4", "0.9"): 4,
    (("B", "B", "B", "B"), HAND_MODEL, "4", "0.9"): 4,
})

# Mirror of ratios 2 and 4 counted by hand
MIRROR_CELL = "mirror_plvt_w2_l2_r2r4_cascode_w2_l1"
MIRROR_PORTS = ["IN", "OUT1", "OUT2", "VC", "S", "B"]

# Devices of the hand mirror by terminals, w and l: one input unit, two and four output units,
# a cascode on each, and a dummy at each end of both rows
MIRROR_DEVICES = Counter({
    (("N0", "IN", "S", "B"), "2", "2"): 1,
    (("N1", "IN", "S", "B"), "2", "2"): 2,
    (("N2", "IN", "S", "B"), "2", "2"): 4,
    (("IN", "VC", "N0", "B"), "2", "1"): 1,
    (("OUT1", "VC", "N1", "B"), "2", "1"): 2,
    (("OUT2", "VC", "N2", "B"), "2", "1"): 4,
    (("B", "B", "B", "B"), "2", "2"): 2,
    (("B", "B", "B", "B"), "2", "1"): 2,
})


def test_hand_count():
    """The common-centroid cell's netlist matches a count by hand."""
    cell = CentroidPair("nfet_03v3_nvt", w=4, l=0.9, units_a=4, units_b=4, pattern="ABBA/BAAB")
    text = cell.netlist()
    print(f"checking the netlist of {cell.name} against the hand count")

    # Compare the name and ports
    name, ports, devices = parse_netlist(text)
    assert cell.name == HAND_CELL
    assert name == HAND_CELL
    assert ports == HAND_PORTS

    # Compare the devices
    found = Counter((terminals, model, parameters.get("w"), parameters.get("l"))
                    for terminals, model, parameters in devices)
    print(f"  found {sum(found.values())} devices, counted {sum(HAND_DEVICES.values())} by hand")
    assert found == HAND_DEVICES

    # Check that no device has a multiplier
    assert all(set(parameters) == {"w", "l"} for _, _, parameters in devices)
    assert not re.search(r"\bm\s*=", text, re.I)


def mirror_count(text):
    """Count the devices of a mirror netlist by terminals, w and l, with the nets in upper case."""
    name, ports, devices = parse_netlist(text)
    found = Counter((tuple(net.upper() for net in terminals), parameters.get("w"), parameters.get("l"))
                    for terminals, _, parameters in devices)
    models = {model for _, model, _ in devices}
    return name, ports, found, models


def test_mirror_hand_count():
    """The generated netlist of the ratio 2 and 4 mirror matches a count by hand."""
    cell = CascodeMirror("pfet_01v8_lvt", w=2, l=2, ratios=(2, 4), w_cascode=2, l_cascode=1)
    print(f"checking the generated netlist of {cell.name} against the hand count")
    name, ports, found, models = mirror_count(cell.netlist())
    assert name == cell.name == MIRROR_CELL
    assert ports == MIRROR_PORTS
    assert models == {"sky130_fd_pr__pfet_01v8_lvt"}
    print(f"  found {sum(found.values())} devices, counted {sum(MIRROR_DEVICES.values())} by hand")
    assert found == MIRROR_DEVICES


@pytest.mark.magic
@pytest.mark.signoff
def test_mirror_extracted_count(extracted):
    """The extracted ratio 2 and 4 mirror holds the devices of the hand count."""
    path = extracted[MIRROR_CELL]
    print(f"checking the extracted netlist {path} against the hand count")
    name, ports, found, models = mirror_count(path.read_text())
    assert name == MIRROR_CELL
    assert [port.upper() for port in ports] == MIRROR_PORTS
    assert models == {"sky130_fd_pr__pfet_01v8_lvt"}
    sizes = Counter()
    for (terminals, w, l), count in found.items():
        sizes[(terminals, format_size(float(w)), format_size(float(l)))] += count
    found = sizes
    print(f"  found {sum(found.values())} devices, counted {sum(MIRROR_DEVICES.values())} by hand")
    assert found == MIRROR_DEVICES


# Sizes that the netlist must write back exactly, in um
SIZES = [
    pytest.param("nfet_01v8_lvt", 0.42, 0.15, id="nlvt-smallest"),
    pytest.param("nfet_03v3_nvt", 4, 0.905, id="nnvt-longest"),
    pytest.param("pfet_01v8_lvt", 123.455, 20.2, id="plvt-wide"),
    pytest.param("nfet_01v8_lvt", 1000.005, 1, id="nlvt-widest"),
]


@pytest.mark.parametrize("device, w, l", SIZES)
def test_sizes_written_exactly(device, w, l):
    """Every device of the netlist carries the cell's w and l unrounded."""
    cell = MatchedPair(device, w=w, l=l, units_a=1, units_b=1)
    print(f"checking that {cell.name} writes w = {w} um and l = {l} um")
    _, _, devices = parse_netlist(cell.netlist())
    assert {(float(parameters["w"]), float(parameters["l"])) for _, _, parameters in devices} == {(w, l)}


@pytest.mark.magic
def test_unequal_halves(tmp_path):
    """A matched pair with one A unit and two B units builds, and its halves have 1 and 2 widths."""
    cell = MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=1, units_b=2)
    print(f"checking {cell.name} built into {tmp_path}")

    # Build the cell
    netlist_path, gds_path = cell.build(tmp_path)
    assert gds_path.is_file() and gds_path.stat().st_size > 0
    layout = db.Layout()
    layout.read(str(gds_path))
    assert layout.top_cell().name == cell.name

    # Count the devices of each half
    _, _, devices = parse_netlist(netlist_path.read_text())
    half_a = [parameters for terminals, _, parameters in devices if terminals[0] == "D1"]
    half_b = [parameters for terminals, _, parameters in devices if terminals[0] == "D2"]
    assert len(half_a) == 1
    assert len(half_b) == 2

    # Add up the widths of each half
    width_a = sum(float(parameters["w"]) for parameters in half_a)
    width_b = sum(float(parameters["w"]) for parameters in half_b)
    print(f"  half A {width_a:g} um, half B {width_b:g} um")
    assert width_a == pytest.approx(1 * cell.w)
    assert width_b == pytest.approx(2 * cell.w)


def test_unique_names():
    """Every parameter set has a name of its own."""
    names = [cell.name for cell in PARAMETER_SETS]
    print(f"checking that {len(names)} cell names are unique")
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    assert repeated == []


def test_names_in_signoff():
    """Every parameter set is listed in the sign-off library."""
    listed = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    print(f"checking that every parameter set is listed in {CONFIG}")
    missing = [cell.name for cell in PARAMETER_SETS if cell.name not in listed]
    assert missing == []
