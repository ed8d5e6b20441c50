"""Parameter checks of the primitives."""

import pytest

from dilconveyor.devices import ParameterError
from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.centroid_pair import CentroidPair
from dilconveyor.primitives.matched_pair import MatchedPair
from dilconveyor.primitives.nwell_ring import NwellRing
from dilconveyor.primitives.substrate_ring import SubstrateRing
from dilconveyor.primitives.unit_array import UnitArray


def matched(**changes):
    """Return a maker of a MatchedPair that changes some values of a valid set."""
    values = dict(device="nfet_01v8_lvt", w=1, l=1, units_a=2, units_b=2)
    values.update(changes)
    return lambda: MatchedPair(**values)


def centroid(pattern, units_a, units_b):
    """Return a maker of a CentroidPair with a pattern and unit counts."""
    return lambda: CentroidPair("nfet_01v8_lvt", w=1, l=1, units_a=units_a, units_b=units_b, pattern=pattern)


def mirror(**changes):
    """Return a maker of a CascodeMirror that changes some values of a valid set."""
    values = dict(device="nfet_01v8_lvt", w=2, l=2, ratios=(1, 2), w_cascode=2, l_cascode=1)
    values.update(changes)
    return lambda: CascodeMirror(**values)


def array(**changes):
    """Return a maker of a UnitArray that changes some values of a valid set."""
    values = dict(unit="nfet_01v8_lvt", w=2, l=1, rows=2, columns=2)
    values.update(changes)
    return lambda: UnitArray(**values)


def ring(kind=NwellRing, **changes):
    """Return a maker of a guard ring alone that changes some values of a valid set."""
    values = dict(inner=(10, 10), width=1, contact_rows=1)
    values.update(changes)
    return lambda: kind(**values)


# Pairs that the rings enclose
PFET_PAIR = MatchedPair("pfet_01v8_lvt", w=4, l=1, units_a=2, units_b=2)
NFET_PAIR = MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2)
MIM_ARRAY = UnitArray("cap_mim_m3_1", w=10, l=10, rows=2, columns=2)


# Each limit as a case just past it, a case just within it and the parameter that the error names
LIMITS = [
    ("nlvt-l-min", matched(l=0.145), matched(l=0.15), "l"),
    ("plvt-l-min", matched(device="pfet_01v8_lvt", l=0.345), matched(device="pfet_01v8_lvt", l=0.35), "l"),
    ("nnvt-l-min", matched(device="nfet_03v3_nvt", l=0.495), matched(device="nfet_03v3_nvt", l=0.5), "l"),
    ("nnvt-l-max", matched(device="nfet_03v3_nvt", l=0.91), matched(device="nfet_03v3_nvt", l=0.905), "l"),
    ("nlvt-w-min", matched(w=0.415), matched(w=0.42), "w"),
    ("plvt-w-min", matched(device="pfet_01v8_lvt", w=0.415), matched(device="pfet_01v8_lvt", w=0.42), "w"),
    ("nnvt-w-min", matched(device="nfet_03v3_nvt", w=0.415, l=0.9),
     matched(device="nfet_03v3_nvt", w=0.42, l=0.9), "w"),
    ("w-grid", matched(w=1.001), matched(w=1.005), "w"),
    ("l-grid", matched(l=1.001), matched(l=1.005), "l"),
    ("device", matched(device="nodevice"), matched(device="nfet_01v8_lvt"), "device"),
    ("kit", matched(kit="nokit"), matched(kit="sky130A"), "kit"),
    ("abba-units-3", centroid("ABBA", 3, 3), centroid("ABBA", 4, 4), "units_a"),
    ("abba-units-2-4", centroid("ABBA", 2, 4), centroid("ABBA", 2, 2), "units_b"),
    ("pattern-rows", centroid("AB/BA/AB", 2, 2), centroid("AB/BA", 2, 2), "pattern"),
    ("pattern-letter", centroid("ABCA", 2, 2), centroid("ABBA", 2, 2), "pattern"),
    ("units-a-0", matched(units_a=0), matched(units_a=1), "units_a"),
    ("units-b-0", matched(units_b=0), matched(units_b=1), "units_b"),
    ("w-none", matched(w=None), matched(w=1), "w"),
    ("units-string", matched(units_a="2"), matched(units_a=2), "units_a"),
    ("abab-one-repeat", centroid("ABAB", 2, 2), centroid("ABAB", 4, 4), "pattern"),
    ("mirror-ratio-0", mirror(ratios=(1, 0)), mirror(ratios=(1, 1)), "ratios"),
    ("mirror-no-output", mirror(ratios=()), mirror(ratios=(1,)), "ratios"),
    ("mirror-ratio-string", mirror(ratios="12"), mirror(ratios=(1, 2)), "ratios"),
    ("mirror-cascode-l-min", mirror(device="pfet_01v8_lvt", l_cascode=0.345),
     mirror(device="pfet_01v8_lvt", l_cascode=0.35), "l_cascode"),
    ("mirror-cascode-w-min", mirror(w_cascode=0.415), mirror(w_cascode=0.42), "w_cascode"),
    ("mirror-cascode-missing", mirror(l_cascode=None), mirror(l_cascode=1), "w_cascode"),
    ("mirror-plain-sized", mirror(cascode=False), mirror(cascode=False, w_cascode=None, l_cascode=None),
     "w_cascode"),
    ("mirror-cascode-flag", mirror(cascode=1), mirror(cascode=True), "cascode"),
    ("array-rows-0", array(rows=0), array(rows=1, columns=3), "rows"),
    ("array-one-unit", array(rows=1, columns=1), array(rows=1, columns=3), "columns"),
    ("array-off-centroid", array(rows=2, columns=3), array(rows=3, columns=3), "columns"),
    ("mim-w-min", array(unit="cap_mim_m3_1", w=1.995, l=10), array(unit="cap_mim_m3_1", w=2, l=10), "w"),
    ("mim-l-max", array(unit="cap_mim_m3_1", w=10, l=30.005), array(unit="cap_mim_m3_1", w=10, l=30), "l"),
    ("mim-ring-flag", array(unit="cap_mim_m3_1", w=10, l=10, dummy_ring=0),
     array(unit="cap_mim_m3_1", w=10, l=10, dummy_ring=False), "dummy_ring"),
    ("array-unit", array(unit="nodevice"), array(unit="nfet_01v8_lvt"), "unit"),
    ("array-l-min", array(l=0.145), array(l=0.15), "l"),
    ("array-ring-flag", array(dummy_ring="yes"), array(dummy_ring=False), "dummy_ring"),
    ("ring-width-min", ring(width=0.795), ring(width=0.8), "width"),
    ("ring-width-min-2-rows", ring(SubstrateRing, width=1.155, contact_rows=2),
     ring(SubstrateRing, width=1.16, contact_rows=2), "width"),
    ("ring-width-max", ring(width=10.005), ring(width=10), "width"),
    ("ring-width-grid", ring(width=1.001), ring(width=1.005), "width"),
    ("ring-contact-rows-0", ring(contact_rows=0), ring(contact_rows=1), "contact_rows"),
    ("ring-inner-min", ring(inner=(0.995, 10)), ring(inner=(1, 10)), "inner"),
    ("ring-inner-max", ring(SubstrateRing, inner=(10, 500.005)), ring(SubstrateRing, inner=(10, 500)), "inner"),
    ("ring-inner-grid", ring(inner=(10, 10.001)), ring(inner=(10, 10.005)), "inner"),
    ("ring-inner-one-size", ring(inner=(10,)), ring(inner=(10, 20)), "inner"),
    ("ring-both", ring(enclose=PFET_PAIR), ring(inner=None, enclose=PFET_PAIR), "inner"),
    ("ring-neither", ring(inner=None), ring(), "inner"),
    ("ring-nwell-around-nfet", ring(inner=None, enclose=NFET_PAIR), ring(inner=None, enclose=PFET_PAIR), "enclose"),
    ("ring-substrate-around-pfet", ring(SubstrateRing, inner=None, enclose=PFET_PAIR),
     ring(SubstrateRing, inner=None, enclose=NFET_PAIR), "enclose"),
    ("ring-substrate-around-name", ring(SubstrateRing, inner=None, enclose="pair_nlvt_w2_l1_u2"),
     ring(SubstrateRing, inner=None, enclose=MIM_ARRAY), "enclose"),
    ("ring-kit", ring(kit="nokit"), ring(kit="sky130A"), "kit"),
]

# Garbled widths
GARBLED = [
    pytest.param(matched(w=float("nan")), "w", id="w-nan"),
    pytest.param(matched(w=float("inf")), "w", id="w-inf"),
    pytest.param(matched(w=True), "w", id="w-bool"),
    pytest.param(ring(width=float("nan")), "width", id="ring-width-nan"),
    pytest.param(ring(inner="10x10"), "inner", id="ring-inner-text"),
    pytest.param(ring(contact_rows=1.5), "contact_rows", id="ring-contact-rows-fraction"),
]


@pytest.mark.parametrize("make, parameter",
                         [pytest.param(past, parameter, id=name) for name, past, _, parameter in LIMITS] + GARBLED)
def test_refused(make, parameter, tmp_path):
    """A case past a limit raises ParameterError naming the parameter, and writes nothing."""
    build_dir = tmp_path / "build"
    build_dir.mkdir()
    print(f"checking that a cell past the {parameter} limit is refused")

    # Make the cell and build it into an empty folder
    with pytest.raises(ParameterError) as caught:
        make().build(build_dir)
    error = caught.value
    print(f"  refused: {error}")

    # Check the parameter that the error names
    assert error.parameter == parameter
    assert str(error).startswith(f"{parameter}: ")

    # Check that the folder stays empty
    assert list(build_dir.iterdir()) == []


@pytest.mark.parametrize("make", [pytest.param(within, id=name) for name, _, within, _ in LIMITS])
def test_taken(make):
    """A case just within a limit makes a cell."""
    cell = make()
    print(f"checking that {cell.name} is taken")
    assert cell.name
