"""Cells of the sizing study against the kit's rules and the sizing table."""

import csv
import re
from collections import Counter

import pytest

from conftest import ROOT
from dilconveyor import ngspice
from dilconveyor.sizing import study
from dilconveyor.sizing.corners import read_corners

# Cells of the block, the top cell and the sizing table
CELLS = ROOT / "studies" / "cells"
TOP = CELLS / "ccii.spice"
SIZES = ROOT / "dilconveyor" / "sizing" / "sizes.csv"

# Candidate of the sizing table that the cells draw
CHOSEN = "native_nlvt_lead_zero"

# Pins of each cell, in order
PINS = {
    "ccii_bias": ["vdd", "vss", "pd", "vdds", "vbn", "vbp", "vfold", "vcn", "vcp"],
    "ccii_cascode_bias": ["vdds", "vss", "vbn", "vbp", "vcn", "vcp"],
    "ccii_input": ["vdds", "vss", "y", "x", "g", "vbn", "vbp", "vfold", "vcn", "vcp"],
    "ccii_input_nlvt": ["vdds", "vss", "y", "x", "g", "vbn", "vbp", "vfold", "vcn", "vcp"],
    "ccii_output": ["vdd", "vdds", "vss", "pd", "g", "x", "z", "vbp", "vcn", "vcp"],
    "ccii_zero": ["vdds", "vss", "g", "ret", "vbn", "vbp"],
    "ccii": ["y", "x", "z", "pd", "vdd", "vss"],
}

# Cells that the top cell draws, and so the chosen candidate
DRAWN = ("ccii_bias", "ccii_cascode_bias", "ccii_input_nlvt", "ccii_output", "ccii_zero", "ccii_zero_resistor")

# Kit devices that the block may hold, and the least length of each transistor in um
LEAST_LENGTH = {"sky130_fd_pr__nfet_01v8_lvt": 0.15, "sky130_fd_pr__pfet_01v8_lvt": 0.35,
                "sky130_fd_pr__nfet_03v3_nvt": 0.5}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Model bins of the native device in um
NATIVE_LENGTHS = (0.5, 0.908)
NATIVE_LEAST_WIDTH = 0.42

# Instance of a kit device or of a cell: name, nodes, model and parameters
INSTANCE = re.compile(r"^x(\w+)\s+(.*?)\s+(\w+)((?:\s+\w+=\S+)*)\s*$", re.I)

# Series units of one device, such as MB2_3
SERIES_UNIT = re.compile(r"^(\w+?)_(\d+)$")


def read_cells(paths):
    """Read every subcircuit of some files as {name: (pins, [(instance, nodes, model, parameters)])}."""
    cells = {}
    for path in paths:
        name = None
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words or line.startswith("*") or words[0].startswith("."):
                if words[:1] == [".subckt"]:
                    name = words[1]
                    cells[name] = (words[2:], [])
                elif words[:1] == [".ends"]:
                    name = None
                continue
            assert name, f"{path.name}:{number}: an element outside any subcircuit: {line!r}"
            match = INSTANCE.match(line)
            assert match, f"{path.name}:{number}: not an instance of a kit device or a cell: {line!r}"
            instance, nodes, model, parameters = match.groups()
            values = dict(word.split("=") for word in parameters.split())
            cells[name][1].append((instance, nodes.split(), model, values))
    return cells


@pytest.fixture(scope="module")
def cells():
    paths = sorted(path for path in CELLS.glob("*.spice"))
    print(f"reading {len(paths)} cell files in {CELLS}")
    return read_cells(paths)


def kit_devices(cells, names):
    """Every kit device of some cells, as (cell, instance, model, parameters)."""
    for name in names:
        for instance, _, model, values in cells[name][1]:
            if model.startswith("sky130_fd_pr__"):
                yield name, instance, model, values


def test_pins(cells):
    """Each cell keeps the pins of the study's interface, in order."""
    for name, pins in PINS.items():
        print(f"checking the pins of {name}")
        assert cells[name][0] == pins


def test_kit_devices_only(cells):
    """Each cell holds only the four allowed kit devices, within their model bins."""
    for name, (_, instances) in cells.items():
        print(f"checking the devices of {name}")
        for instance, _, model, values in instances:
            if model in cells:
                continue
            assert model in LEAST_LENGTH or model == MIM, f"{name}: {instance} is a {model}"
            if model in LEAST_LENGTH:
                assert float(values["l"]) >= LEAST_LENGTH[model], f"{name}: {instance} is too short"
            if model == "sky130_fd_pr__nfet_03v3_nvt":
                assert NATIVE_LENGTHS[0] <= float(values["l"]) <= NATIVE_LENGTHS[1], f"{name}: {instance}"
                assert float(values["w"]) >= NATIVE_LEAST_WIDTH, f"{name}: {instance} is too narrow"


def test_no_multiplier_on_own_cells(cells):
    """A cell of our own is never multiplied, and a multiplied kit device scales its mismatch too."""
    for name, (_, instances) in cells.items():
        for instance, _, model, values in instances:
            if model in cells:
                assert "m" not in values, f"{name}: {instance} puts m= on the cell {model}"
            elif "m" in values and values["m"] != "1":
                print(f"  {name}: {instance} m={values['m']} mult={values.get('mult')}")
                assert values.get("mult") == values["m"], \
                    f"{name}: {instance} has m={values['m']} without mult={values['m']}, so its mismatch would not scale"


def test_unity_copies(cells):
    """M10 and M13 are each one unit of M9, and M12 and M14 each one unit of M15D."""
    devices = {instance: (model, values) for _, instance, model, values in kit_devices(cells, ["ccii_output"])}
    for copy, diode in (("M10", "M9"), ("M13", "M9"), ("M12", "M15D"), ("M14", "M15D")):
        print(f"checking that {copy} copies {diode} one to one")
        assert devices[copy] == devices[diode]


def test_sizes_equal_the_sizing_table(cells):
    """Every device that the top cell draws has the unit and the count of the sizing table."""
    with SIZES.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["candidate"] == CHOSEN]
    table = {row["name"]: (row["device"], float(row["width_um"]), float(row["length_um"]), int(row["units"]))
             for row in rows}

    # Count the units of each device, series units and m= alike
    drawn = {}
    units = Counter()
    for _, instance, model, values in kit_devices(cells, DRAWN):
        base = SERIES_UNIT.match(instance)
        name = base.group(1) if base else instance
        kind = model.removeprefix("sky130_fd_pr__")
        drawn.setdefault(name, (kind, float(values["w"]), float(values["l"])))
        assert drawn[name] == (kind, float(values["w"]), float(values["l"])), f"{name} mixes units"
        units[name] += int(values.get("m", 1))
    print(f"comparing {len(drawn)} drawn devices with {len(table)} rows of {CHOSEN}")
    assert sorted(drawn) == sorted(table)
    for name, (kind, width, length) in drawn.items():
        assert (kind, width, length, units[name]) == table[name], name


def test_decks_load_no_models_and_print_each_figure_once():
    """Every deck of the manifest leaves the models to the runner and echoes each figure once."""
    for deck in study.read_manifest():
        text = deck.path.read_text()

        # Add the shared bench files that a deck includes, but not the cells
        for name in re.findall(r"^\.include\s+(studies/(?!cells/)\S+)", text, re.M):
            text += (ROOT / name).read_text()
        print(f"checking the deck {deck.name}")
        assert not re.search(r"^\s*\.lib\b", text, re.M | re.I), deck.name
        for figure in deck.figures:
            assert len(re.findall(rf'echo "{figure} = ', text)) == 1, (deck.name, figure)


def test_block_draws_its_supply_at_tt_27(tmp_path):
    """The whole block runs in ngspice at tt 27 C and draws a supply current within the row."""
    deck = next(deck for deck in study.read_manifest() if deck.name == "supply")
    corner = read_corners()["tt_27"]
    print(f"running the deck {deck.name} at {corner.name} in {tmp_path}")
    log = ngspice.run(study.render(deck.path.read_text(), corner, {}), tmp_path, settings=study.settings())
    figures = ngspice.read_figures(log, deck.figures)
    print(f"  iq_ua = {figures['iq_ua']:.4g}, ipd_na = {figures['ipd_na']:.4g}")
    assert 0.5 < figures["iq_ua"] < 2.0


def test_reference_without_startup_is_the_bias_cell_less_its_startup(tmp_path):
    """The study's cell without start-up holds every device of the bias cell but the start-up's."""

    # Take the deck's own cell out of the deck
    deck = (ROOT / "studies" / "reference_no_startup.spice").read_text()
    start = deck.index(".subckt ccii_bias_no_startup")
    end = deck.index(".ends ccii_bias_no_startup")
    variant = tmp_path / "variant.spice"
    variant.write_text(deck[start:end] + ".ends\n")
    cells = read_cells([CELLS / "bias.spice", variant])
    whole = {(instance, tuple(nodes), model, tuple(sorted(values.items())))
             for instance, nodes, model, values in cells["ccii_bias"][1]}
    bare = {(instance, tuple(nodes), model, tuple(sorted(values.items())))
            for instance, nodes, model, values in cells["ccii_bias_no_startup"][1]}
    startup = {device for device in whole if device[0].startswith(("MS", "CS"))}
    startup_only = {"MP8", "MP9"}
    print(f"  the bias cell has {len(whole)} devices, {len(startup)} of the start-up")
    assert bare == {device for device in whole - startup if device[0] not in startup_only}
