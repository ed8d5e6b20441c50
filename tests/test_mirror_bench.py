"""Ratio error bench of the mirrors."""

import re
import tomllib

import pytest

from conftest import ROOT
from dilconveyor.datasheet.primitives import MIRROR_FIGURE, BenchOutputError, mirror_outputs, parse_mirror_output
from dilconveyor.ngspice import read_figures
from dilconveyor.primitives.guard_ring import enclosed_cell
from dilconveyor.sets import PARAMETER_SETS

# Bench under test, its captured output and the locked limits
BENCH = ROOT / "benches" / "mirror.spice"
CASES = ROOT / "tests" / "cases"
GOOD_OUTPUT = CASES / "mirror_output.txt"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# Figure that the bench prints for each output, as the specification names it
FIGURE = MIRROR_FIGURE
SPEC_FIGURE = f"mirror.{FIGURE}"

# Mirror cells of the parameter sets, guard rings around a mirror among them
MIRROR_NAMES = {name for name, _ in mirror_outputs(PARAMETER_SETS)}
MIRRORS = {cell.name: cell for cell in PARAMETER_SETS if cell.name in MIRROR_NAMES}

# Ratio of every output, by cell and port
OUTPUTS = {(name, f"OUT{k}"): ratio
           for name, cell in MIRRORS.items() for k, ratio in enumerate(enclosed_cell(cell).ratios, 1)}

# Line of the bench that works out the figure of one output
RATIO_LINE = re.compile(r"^let ratio_error_pct = abs\(i\(vout(\d+)_(\w+)\) / \((\d+) \* i\(vin_(\w+)\)\) - 1\) \* 100$")

# Distance of a cascoded mirror's drains from their rail, in V
DRAIN_WINDOW_V = (0.1, 0.2)

# Agreement asked of the run with one added unit, in % of the figure
ADDED_UNIT_TOLERANCE_PCT = 0.01


def read_limit():
    """Read the locked maximum of the figure from the limits file."""
    specs = tomllib.loads(LIMITS.read_text()).get("spec", [])
    rows = [spec for spec in specs if spec.get("figure") == SPEC_FIGURE]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{LIMITS} has no single row with a max for {SPEC_FIGURE}")
    return float(rows[0]["max"])


def past_limit(values, limit):
    """List the outputs whose figure is above the limit."""
    return sorted(output for output, value in values.items() if value > limit)


def subcircuit_ports(netlist):
    """Read the ports of a netlist's subcircuit."""
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise ValueError("the netlist has no .subckt line")
    return match.group(1).upper().split()


def inner_drains(netlist):
    """List the drains of the mirror devices (gate on IN, source on S) that are not ports."""
    ports = subcircuit_ports(netlist)
    drains = []
    for line in netlist.splitlines():
        words = line.upper().split()
        if len(words) < 5 or not words[0].startswith("X"):
            continue
        drain, gate, source = words[1:4]
        if gate == "IN" and source == "S" and drain not in ports and drain not in drains:
            drains.append(drain)
    return drains


def bench_instances(text):
    """Map each mirror cell of the bench to its instance name and its nets."""
    instances = {}
    for instance, nets, cell in re.findall(r"^(x\w+)\s+(.+?)\s+(\w+)\s*$", text, re.M | re.I):
        if cell not in MIRRORS:
            continue
        if cell in instances:
            raise ValueError(f"the bench instantiates {cell} twice")
        instances[cell] = (instance.lower(), nets.lower().split())
    return instances


def bench_ratios(text):
    """Map each output that the bench prints to the instance and the ratio of its let line."""
    lines = [line.strip() for line in text.splitlines()]
    ratios = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] != ["echo"] or words[1:2] != ["mirror"]:
            continue
        if len(words) != 4:
            raise ValueError(f"garbled echo line: {line!r}")
        match = RATIO_LINE.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not match:
            raise ValueError(f"the echo line {line!r} has no let line of the figure after it")
        port, output_copy, ratio, input_copy = match.groups()
        if output_copy != input_copy:
            raise ValueError(f"the let line after {line!r} divides by the input of another mirror")
        if f"OUT{port}" != words[3]:
            raise ValueError(f"the let line after {line!r} reads output {port}")
        if (words[2], words[3]) in ratios:
            raise ValueError(f"the bench prints {words[2]} {words[3]} twice")
        ratios[(words[2], words[3])] = (f"x{output_copy}", int(ratio))
    return ratios


def ratio_faults(text):
    """List what is wrong with the mirror instances and let lines of a bench, or nothing."""
    try:
        instances = bench_instances(text)
        ratios = bench_ratios(text)
    except ValueError as error:
        return [str(error)]
    faults = [f"the bench does not instantiate {name}" for name in MIRRORS if name not in instances]
    faults += [f"the bench prints no {name} {port}" for name, port in OUTPUTS if (name, port) not in ratios]
    for (name, port), (instance, ratio) in ratios.items():
        if (name, port) not in OUTPUTS:
            faults.append(f"the bench prints {name} {port}, which no mirror cell has")
        elif ratio != OUTPUTS[(name, port)]:
            faults.append(f"{name} {port} is divided by ratio {ratio}, not {OUTPUTS[(name, port)]}")
        elif name in instances and instance != instances[name][0]:
            faults.append(f"{name} {port} reads the currents of {instance}, not of {instances[name][0]}")
    return faults


def add_unit(netlist, port, ratio):
    """Add one unit, with its cascode where the cell has one, to an output of a generated netlist."""
    stems = [f"X{port}_", f"XK{port}_"] if "VC" in subcircuit_ports(netlist) else [f"X{port}_"]
    lines = netlist.splitlines()
    added = []
    for stem in stems:
        names = [line.split()[0].upper() for line in lines if line.upper().startswith(stem)]
        expected = [f"{stem}{unit}" for unit in range(1, ratio + 1)]
        if sorted(names) != sorted(expected):
            raise ValueError(f"the netlist has units {names} where ratio {ratio} gives {expected}")
        first = next(line for line in lines if line.upper().split()[0] == f"{stem}1")
        added.append(f"{stem}{ratio + 1} " + first.split(maxsplit=1)[1])
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def test_mirror_cells_listed():
    """The parameter sets hold the mirror cells that the bench needs, rings around a mirror among them."""
    print(f"checking the mirror cells: {', '.join(MIRRORS) or 'none'}")
    assert MIRRORS, "the parameter sets hold no mirror cell"
    assert any("VC" in subcircuit_ports(cell.netlist()) for cell in MIRRORS.values())
    assert any(enclosed_cell(cell) is not cell for cell in MIRRORS.values()), "no guard ring around a mirror"
    for name, cell in MIRRORS.items():
        outputs = [port for port in subcircuit_ports(cell.netlist()) if port.startswith("OUT")]
        assert outputs == [f"OUT{k}" for k in range(1, len(enclosed_cell(cell).ratios) + 1)], name


def test_bench_lists_every_output():
    """The bench instantiates every mirror cell once and works out each output with its own ratio."""
    text = BENCH.read_text()
    ratios = bench_ratios(text)
    print(f"checking the let lines of {len(ratios)} outputs against {len(OUTPUTS)} outputs of the mirror cells")
    for (name, port), (instance, ratio) in sorted(ratios.items()):
        print(f"  {name} {port}: {instance}, ratio {ratio}")
    assert ratio_faults(text) == []


# Defects made in the bench, as the text to change, what it becomes and a part of the fault it gives
BENCH_DEFECTS = [
    pytest.param(r"\(2 \* i\(vin_ringpcascode\)\)", "(4 * i(vin_ringpcascode))", "divided by ratio 4, not 2",
                 id="wrong-ratio"),
    pytest.param(r"vout1_ringncascode\) / \(1 \* i\(vin_ringncascode", "vout1_ncascode) / (1 * i(vin_ncascode",
                 "reads the currents of xncascode", id="wrong-mirror"),
    pytest.param(r"i\(vin_ringncascode\)", "i(vin_ncascode)", "the input of another mirror", id="wrong-input"),
    pytest.param(r"^echo mirror sub_ring_\S+ OUT1\n.*\n", "", "prints no sub_ring_", id="missing-output"),
    pytest.param(r"^(xringpcascode .*)$", r"* \1", "does not instantiate nwell_ring_", id="missing-instance"),
    pytest.param(r"^(echo mirror \S+ OUT1)$", r"\1\nprint v(vc_n)", "has no let line", id="let-line-moved"),
    pytest.param(r"^(echo mirror sub_ring_\S+ OUT1\n.*\n)", r"\1\1", "twice", id="output-twice"),
    pytest.param(r"^echo mirror (sub_ring_\S+) OUT1$", r"echo mirror \1", "garbled echo line", id="garbled-echo"),
]


@pytest.mark.parametrize("pattern, replacement, message", BENCH_DEFECTS)
def test_bench_defect_found(pattern, replacement, message):
    """A bench with a wrong ratio or current, or a missing output or instance, fails the check of its let lines."""
    good = BENCH.read_text()
    bad = re.sub(pattern, replacement, good, count=1, flags=re.M)
    assert bad != good
    print(f"checking that the bench check finds {pattern!r} made into {replacement!r}")
    faults = ratio_faults(bad)
    for fault in faults:
        print(f"  found: {fault}")
    assert any(message in fault for fault in faults)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """Write the generated netlist of every mirror cell."""
    folder = tmp_path_factory.mktemp("mirror_netlists")
    paths = {}
    for name, cell in MIRRORS.items():
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(cell.netlist())
    return paths


@pytest.fixture(scope="module")
def run_bench(spice_deck, run_ngspice, tmp_path_factory):
    """Return a function that runs the bench at tt on given netlists, with extra print lines."""

    def run(netlists, label, probes=()):
        print(f"running mirror on {label} netlists", flush=True)
        text = BENCH.read_text()
        if probes:
            if text.count("\n.endc") != 1:
                raise ValueError("the bench has no single .endc line")
            text = text.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
        deck = spice_deck(text, netlists.values())
        return run_ngspice(deck, tmp_path_factory.mktemp(f"mirror_{label}"))

    return run


@pytest.fixture(scope="module")
def drain_probes(generated):
    """List the probes of every cascoded mirror's inner drains and of their rail."""
    instances = bench_instances(BENCH.read_text())
    probes = {}
    for name in MIRRORS:
        netlist = generated[name].read_text()
        drains = inner_drains(netlist)
        if "VC" not in subcircuit_ports(netlist):
            continue
        assert drains, f"{name} has a cascode but no inner mirror drain"
        assert name in instances, f"the bench does not instantiate {name}"
        instance, nets = instances[name]
        ports = subcircuit_ports(netlist)
        assert len(nets) == len(ports), f"{instance} has {len(nets)} nets for {len(ports)} ports"
        rail = nets[ports.index("S")]
        probes[name] = (rail, [f"{instance}.{drain.lower()}" for drain in drains])
    return probes


@pytest.fixture(scope="module")
def bench(run_bench, generated, drain_probes):
    """Run the bench once on the generated netlists, probing the inner drains."""
    nodes = {node for rail, drains in drain_probes.values() for node in drains + [rail] if node != "0"}
    probes = {f"v({node})": node for node in sorted(nodes)}
    log = run_bench(generated, "generated", [f"print {probe}" for probe in probes])
    figures = read_figures(log, probes)
    voltages = {node: figures[probe] for probe, node in probes.items()}
    return parse_mirror_output(log, OUTPUTS), voltages


@pytest.mark.ngspice
def test_bench_reads_every_output(bench):
    """The bench prints one figure within the limit for every output of every mirror cell."""
    values, _ = bench
    limit = read_limit()
    for (name, port), value in sorted(values.items()):
        print(f"  {name} {port}: {FIGURE} {value:.6g} % (limit {limit:g} %)")
    assert sorted(values) == sorted(OUTPUTS)
    assert not past_limit(values, limit)


@pytest.mark.ngspice
def test_drains_near_rail(bench, drain_probes):
    """Every cascoded mirror's drains sit 0.1 to 0.2 V from their rail."""
    _, voltages = bench
    low, high = DRAIN_WINDOW_V
    assert drain_probes, "no cascoded mirror to probe"
    for name, (rail, drains) in drain_probes.items():
        rail_v = 0.0 if rail == "0" else voltages[rail]
        for drain in drains:
            assert drain in voltages, f"the run printed no v({drain})"
            distance = abs(voltages[drain] - rail_v)
            print(f"  {name}: {drain} sits {distance * 1000:.1f} mV from {rail}")
            assert low <= distance <= high


@pytest.mark.ngspice
@pytest.mark.parametrize("output", sorted(OUTPUTS), ids=lambda output: "-".join(output))
def test_added_unit(bench, generated, run_bench, tmp_path, output):
    """One unit added to an output raises its figure to 100 / ratio % and leaves the other outputs."""
    name, port = output
    ratio = OUTPUTS[output]
    hand = 100 / ratio
    print(f"checking {name} {port} with {ratio + 1} units for ratio {ratio}, by hand {hand:.4f} %")

    # Copy the generated netlist with the added unit
    added = tmp_path / f"{name}.spice"
    added.write_text(add_unit(generated[name].read_text(), port, ratio))
    netlists = dict(generated, **{name: added})

    # Run the bench on the copy
    values = parse_mirror_output(run_bench(netlists, f"added_{name}_{port}"), OUTPUTS)
    baseline, _ = bench
    print(f"  {FIGURE} {values[output]:.4f} %, before {baseline[output]:.6g} %")

    # Check the added output against the hand value. The bench's own error may shift it by up to
    # (ratio + 1) / ratio times that error, which counts only as far as the limit allows it.
    allowed = (ratio + 1) / ratio * min(baseline[output], read_limit()) + ADDED_UNIT_TOLERANCE_PCT
    assert abs(values[output] - hand) <= allowed

    # Check that the other outputs kept their figures
    for other, value in values.items():
        if other != output:
            assert value == pytest.approx(baseline[other], abs=ADDED_UNIT_TOLERANCE_PCT)


def test_parser_reads_good_output():
    """The parser reads every figure of a complete bench output."""
    print("checking that the parser reads a complete output")
    values = parse_mirror_output(GOOD_OUTPUT.read_text(), OUTPUTS)
    assert sorted(values) == sorted(OUTPUTS)


# Defects made in a complete output, as the line to change and what it becomes
DEFECTS = [
    pytest.param(r"^ratio_error_pct = .*\n", "", id="missing-figure"),
    pytest.param(r"^ratio_error_pct = (\d)\.", r"ratio_error_pct = \1.x", id="garbled-number"),
    pytest.param(r"^ratio_error_pct = .*$", "ratio_error_pct = ", id="empty-number"),
    pytest.param(r"^ratio_error_pct = .*$", "ratio_error_pct = nan", id="nan"),
    pytest.param(r"^ratio_error_pct = .*$", "ratio_error_pct = inf", id="infinite"),
    pytest.param(r"^ratio_error_pct = .*$", "ratio_error_pct = -1.0e-02", id="negative"),
    pytest.param(r"^(ratio_error_pct = .*)$", r"\1\n\1", id="figure-twice"),
    pytest.param(r"^(mirror \S+ OUT1\n)", r"\1\1", id="output-twice"),
    pytest.param(r"^mirror \S+ OUT1\n", "", id="figure-before-mirror-line"),
    pytest.param(r"^(mirror \S+) OUT1$", r"\1 OUT9", id="unknown-output"),
    pytest.param(r"^(mirror \S+) OUT1$", r"\1", id="garbled-mirror-line"),
]


@pytest.mark.parametrize("pattern, replacement", DEFECTS)
def test_parser_refuses_defect(pattern, replacement):
    """The parser fails on an output with one figure or output line missing, garbled or repeated."""
    good = GOOD_OUTPUT.read_text()
    bad = re.sub(pattern, replacement, good, count=1, flags=re.M)
    assert bad != good
    print(f"checking that the parser refuses {pattern!r} made into {replacement!r}")
    with pytest.raises(BenchOutputError) as caught:
        parse_mirror_output(bad, OUTPUTS)
    print(f"  refused: {caught.value}")


@pytest.mark.parametrize("number, past", [("1.0001000000e+00", True), ("9.9990000000e-01", False)],
                         ids=["just-past", "just-within"])
def test_limit_told_apart(number, past):
    """A figure just past the locked limit fails and one just within it passes."""
    limit = read_limit()
    text = re.sub(r"^ratio_error_pct = .*$", f"ratio_error_pct = {number}", GOOD_OUTPUT.read_text(),
                  count=1, flags=re.M)
    values = parse_mirror_output(text, OUTPUTS)
    print(f"checking {number} against the limit of {limit:g} %: "
          f"{'past' if past else 'within'} expected")
    assert bool(past_limit(values, limit)) == past
