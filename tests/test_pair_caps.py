"""Drain capacitance bench of the pairs."""

import re

import pytest

from conftest import ROOT
from dilconveyor.datasheet.primitives import BenchOutputError, bench_pairs, pair_names, parse_pair_output
from dilconveyor.ngspice import read_figures
from dilconveyor.primitives.guard_ring import enclosed_cell
from dilconveyor.sets import PARAMETER_SETS

# Bench under test and its cases
BENCH = ROOT / "benches" / "pair_caps.spice"
CASES = ROOT / "tests" / "cases"

# Cell of the second simulation and of the planted capacitor
PROBE_CELL = "pair_nlvt_w2_l1_u2"

# Guard ring around the probe cell, which takes the planted capacitor too
RING_PROBE_CELL = "sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2"

# Capacitor planted from one drain to ground, in fF
PLANTED_FF = 2.0

# Agreement asked of the second simulation and of the planted capacitor
TOLERANCE = 0.10


def hand_mismatch_pct(c1, c2):
    """Work out the mismatch of two capacitances by hand."""
    return abs(c1 - c2) / ((c1 + c2) / 2) * 100


def plant_capacitor(text, cell, port):
    """Add the planted capacitor from a drain to ground inside a cell's subcircuit."""
    end = f".ends {cell}"
    if text.count(end) != 1:
        raise ValueError(f"the netlist has no single {end} line")
    return text.replace(end, f"Cplanted {port} 0 {PLANTED_FF}f\n{end}")


def test_bench_measures_every_pair():
    """The bench measures every pair cell of the parameter sets once, rings around a pair among them."""
    names = pair_names(PARAMETER_SETS)
    measured = list(bench_pairs(BENCH.read_text()).values())
    rings = [cell.name for cell in PARAMETER_SETS if cell.name in names and enclosed_cell(cell) is not cell]
    print(f"checking that the bench measures {len(names)} pair cells, {len(rings)} of them in a guard ring")
    for name in measured:
        print(f"  measures {name}")
    assert rings, "no guard ring around a pair"
    assert sorted(measured) == sorted(names)


@pytest.fixture(scope="module")
def pairs():
    """Read the pairs of the bench."""
    return bench_pairs(BENCH.read_text())


@pytest.fixture(scope="module")
def run_bench(spice_deck, run_ngspice, tmp_path_factory, pairs):
    """Return a function that runs the bench on given cell netlists and reads its figures."""

    def run(netlists, label):
        print(f"running pair_caps on {label} netlists", flush=True)
        deck = spice_deck(BENCH.read_text(), netlists.values())
        log = run_ngspice(deck, tmp_path_factory.mktemp(f"pair_caps_{label}"))
        return parse_pair_output(log, pairs)

    return run


@pytest.fixture(scope="module")
def bench(run_bench, extracted):
    """Run the bench once on the extracted netlists."""
    return run_bench(extracted, "extracted")


@pytest.mark.magic
@pytest.mark.signoff
@pytest.mark.ngspice
def test_mismatch_by_hand(bench, pairs):
    """The bench's mismatch_pct equals the hand formula on its two drain capacitances."""
    for pair, cell in pairs.items():
        c1, c2 = bench[pair]["c1_ff"], bench[pair]["c2_ff"]
        hand = hand_mismatch_pct(c1, c2)
        print(f"checking {cell}: c1 {c1:.4f} fF, c2 {c2:.4f} fF, "
              f"mismatch {bench[pair]['mismatch_pct']:.5f} %, by hand {hand:.5f} %")
        assert c1 > 0 and c2 > 0
        assert bench[pair]["mismatch_pct"] == pytest.approx(hand, rel=1e-4, abs=1e-9)


@pytest.mark.magic
@pytest.mark.signoff
@pytest.mark.ngspice
def test_drain_charge(bench, pairs, extracted, spice_deck, run_ngspice, tmp_path):
    """A transient's charge over a 100 mV ramp gives the bench's c1_ff within the tolerance."""
    pair = {cell: name for name, cell in pairs.items()}[PROBE_CELL]
    text = (CASES / "drain_charge.spice").read_text()
    assert PROBE_CELL in text
    print(f"checking c1 of {PROBE_CELL} by the charge of a drain ramp")

    # Run the transient and read its capacitance
    log = run_ngspice(spice_deck(text, [extracted[PROBE_CELL]]), tmp_path)
    charge_ff = read_figures(log, ["c_ff"])["c_ff"]

    # Compare with the bench
    bench_ff = bench[pair]["c1_ff"]
    print(f"  transient {charge_ff:.4f} fF, bench {bench_ff:.4f} fF")
    assert charge_ff == pytest.approx(bench_ff, rel=TOLERANCE)


@pytest.mark.magic
@pytest.mark.signoff
@pytest.mark.ngspice
@pytest.mark.parametrize("port", ["D1", "D2"])
@pytest.mark.parametrize("probe", [PROBE_CELL, RING_PROBE_CELL])
def test_planted_capacitor(bench, pairs, extracted, run_bench, tmp_path, probe, port):
    """A capacitor planted on one drain raises that drain alone and moves mismatch_pct to the hand value."""
    pair = {cell: name for name, cell in pairs.items()}[probe]
    print(f"checking {probe} with {PLANTED_FF:g} fF planted on {port}")

    # Copy the extracted netlist with the planted capacitor
    planted = tmp_path / f"{probe}.spice"
    planted.write_text(plant_capacitor(extracted[probe].read_text(), probe, port))
    netlists = dict(extracted, **{probe: planted})

    # Run the bench on the copy
    figures = run_bench(netlists, f"planted_{pair}_{port}")[pair]
    gained, kept = ("c1_ff", "c2_ff") if port == "D1" else ("c2_ff", "c1_ff")
    expected = {gained: bench[pair][gained] + PLANTED_FF, kept: bench[pair][kept]}
    hand = hand_mismatch_pct(expected["c1_ff"], expected["c2_ff"])
    print(f"  c1 {figures['c1_ff']:.4f} fF, c2 {figures['c2_ff']:.4f} fF, "
          f"mismatch {figures['mismatch_pct']:.3f} %, by hand {hand:.3f} %")

    # Check that the planted drain alone gained the capacitor
    assert figures[gained] - figures[kept] == pytest.approx(PLANTED_FF, rel=TOLERANCE)
    assert figures[gained] - bench[pair][gained] == pytest.approx(PLANTED_FF, rel=TOLERANCE)
    assert figures[kept] == pytest.approx(bench[pair][kept], abs=PLANTED_FF * TOLERANCE)
    assert figures["mismatch_pct"] == pytest.approx(hand, rel=TOLERANCE)


def test_parser_reads_good_output(pairs):
    """The parser reads every figure of a complete bench output."""
    print("checking that the parser reads a complete output")
    values = parse_pair_output((CASES / "pair_caps_output.txt").read_text(), pairs)
    assert sorted(values) == sorted(pairs)


# Defects made in a complete output, as the line to change and what it becomes
DEFECTS = [
    pytest.param(r"^mismatch_pct = .*\n", "", id="missing-mismatch"),
    pytest.param(r"^c1_ff = (\d)\.", r"c1_ff = \1.x", id="garbled-number"),
    pytest.param(r"^c2_ff = .*$", "c2_ff = ", id="empty-number"),
    pytest.param(r"^mismatch_pct = .*$", "mismatch_pct = nan", id="nan"),
]


@pytest.mark.parametrize("pattern, replacement", DEFECTS)
def test_parser_refuses_defect(pairs, pattern, replacement):
    """The parser fails on an output with one figure missing or garbled."""
    good = (CASES / "pair_caps_output.txt").read_text()
    bad = re.sub(pattern, replacement, good, count=1, flags=re.M)
    assert bad != good
    print(f"checking that the parser refuses {pattern!r} made into {replacement!r}")
    with pytest.raises(BenchOutputError) as caught:
        parse_pair_output(bad, pairs)
    print(f"  refused: {caught.value}")
