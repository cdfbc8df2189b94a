"""The switch bank: one plate against its closed form, one edge in ngspice, its refusals and garbled inputs."""

import json
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from fusref import buffer, kit, sizing, switches
from fusref import design as designs
from spice_runs import run_deck

ROOT = Path(__file__).resolve().parent.parent
# as the sizing result names it, from the top of the repository
DESIGN = "designs/sar10.toml"
CASES = ROOT / "tests" / "cases" / "switches"
RESULT = ROOT / "build" / "sizing" / "refbuf.json"
CELL = ROOT / "cells" / "cdac10_sw.spice"
COLD = "sf_cold"
# bit 8's trial: b9 resets from vref while b8 joins it
JOINING, RESETTING = 8, 9

# one finger, where the many-finger law of Plates.grids is the single-finger table
LINEAR_WIDTH = 4.8
PROBE = 0.02
# the other switches within the design's bound, and far past it
IDEAL_WIDTHS = [400.0, 1e4]

# the bench of bit 8's trial
VIN = 0.3
OPEN_TOP, OPEN_INPUTS, PLATES_SET = 19e-9, 20e-9, 20.5e-9
EDGE = PLATES_SET + 200e-9
LATE = EDGE + 1e-6
RISE = 0.1e-9
DIFFUSION = 0.29
TOP_SWITCH = designs.Device("nfet_01v8", 8.0, 0.15, 2)
# below this many LSB a 20 % band means nothing
TINY = 0.01
# the sized bank leaves below TINY at bit 8's trial, so the relative comparison takes its reference pfets narrowed
# by one factor until b8's is as wide as the rule of the design file had it before the tool sized the bank
NARROWED_B8 = 29.57
TIMEOUT = 600
RECORDED = ["settled", "quiet", "decided", "late"]

# the bank's refusals at two conditions, to keep them short
REFUSED_AT = ("tt", COLD)
NARROW, WIDE = 10.0, 40.0
# sar10.toml's finger_width
FINGER_WIDTH = 5.0
# b8's pfet that settles at the rule's length, and a length at which the tables give it 1 % of the current at sf_cold
SETTLING, LONG = 100.0, 1.0


@pytest.fixture(scope="module")
def design(here):
    return designs.load(DESIGN)


@pytest.fixture(scope="module")
def library(design):
    return buffer.Library(ROOT / "tables", design.kit)


def condition_named(design, name):
    return next(condition for condition in design.conditions if condition.name == name)


def bit_edge(design):
    count = len(design.plate_names)
    before = np.zeros((1, count))
    before[0, RESETTING] = design.vref
    on = np.zeros((1, count), dtype=bool)
    on[0, JOINING] = True
    return switches.Edges(before, on, np.array([1]))


def lone_plate(design, ideal):
    """b8's reference pfet at LINEAR_WIDTH and every ground nfet at ideal, but b8's own, which is off."""
    count = len(design.plate_names)
    least = design.switch_rule.least_width
    reference = np.zeros(count)
    reference[JOINING] = LINEAR_WIDTH
    ground = np.full(count, ideal)
    ground[JOINING] = least
    return switches.Bank(design, {"reference": reference, "ground": ground, "input": np.full(count, least)})


def table_resistance(design, library, condition):
    """V / I of b8's reference pfet at V_SD 20 mV, gate at 0 V and source on vref, from the single-finger table."""
    table = library.table(switches.PFET, condition)
    per_um = table.current(design.switch_rule.lengths["reference"], design.vref, PROBE)
    return PROBE / (LINEAR_WIDTH * per_um)


def linear_plates(design, library, condition, resistance):
    """The plates at one condition with the reference pfets' law replaced by a linear resistance."""
    plates = switches.Plates(design, library, [condition], [buffer.dac_factor(design, condition)])
    tables = plates.grids

    def grids(kind, widths):
        grid = tables(kind, widths)
        if kind != "reference":
            return grid
        # current per um at every V_SG, linear in V_SD, which the tables interpolate exactly
        return np.broadcast_to(plates.vds / (resistance * LINEAR_WIDTH), grid.shape).copy()

    plates.grids = grids
    return plates


def level(vref, start, tau, time):
    return vref - (vref - start) * math.exp(-time / tau)


@dataclass
class Lone:
    found: float
    expected: float
    start: float
    tau: float
    settle: float
    parts: np.ndarray

    def figures(self):
        return (f"b8 at the decision {self.found:.6f} V, closed form {self.expected:.6f} V, kicked to "
                f"{self.start:.6f} V, tau {self.tau * 1e9:.3f} ns over {self.settle * 1e9:.3f} ns")


def lone_edge(design, library, ideal):
    """b8 through the linear resistance against its closed form, the other plates held by ideal switches."""
    condition = condition_named(design, COLD)
    resistance = table_resistance(design, library, condition)
    plates = linear_plates(design, library, condition, resistance)
    bank = lone_plate(design, ideal)
    _, parts = switches.conversion_settling(plates, bank, bit_edge(design))
    unit, floating = plates.capacitance[0], float(plates.floating[0])
    joining, resetting = unit[JOINING], unit[RESETTING]
    ground = plates.loaded(bank)[0, JOINING] - joining
    # at the kick b8 floats with the top plate, so the charge of each holds
    top = -resetting * design.vref / (floating - joining ** 2 / (joining + ground))
    start = joining / (joining + ground) * top
    effective = joining * (floating - joining) / floating + ground
    settle = design.decision_delay - design.break_before_make
    tau = resistance * effective
    found = design.vref + parts[0, 0, JOINING] * floating / joining
    return Lone(found, level(design.vref, start, tau, settle), start, tau, settle, parts[0, 0])


def test_single_finger_pfet_is_the_law_of_the_lone_plate(design, library):
    condition = condition_named(design, COLD)
    plates = switches.Plates(design, library, [condition], [1.0])
    grid = plates.grids("reference", lone_plate(design, IDEAL_WIDTHS[0]).widths["reference"])
    single = library.table(switches.PFET, condition).grid(design.switch_rule.lengths["reference"], "id")
    assert np.array_equal(grid[0, JOINING], single)


@pytest.mark.parametrize("ideal", IDEAL_WIDTHS)
def test_plate_joining_vref_settles_as_the_closed_form(design, library, ideal):
    lone = lone_edge(design, library, ideal)
    assert lone.found == pytest.approx(lone.expected, rel=0.02, abs=0), lone.figures()
    # the band holds none of R C doubled or halved, the kick reversed or left out
    vref, start, tau, settle = design.vref, lone.start, lone.tau, lone.settle
    for wrong in (level(vref, start, 2 * tau, settle), level(vref, start, tau / 2, settle),
                  level(vref, -start, tau, settle), level(vref, 0.0, tau, settle)):
        assert abs(wrong - lone.found) > 0.02 * abs(lone.found), (wrong, lone.figures())


@pytest.mark.parametrize("ideal", IDEAL_WIDTHS)
def test_ideal_switches_leave_nothing_of_their_plates(design, library, ideal):
    # a plate held on vss by a switch some thousand times faster than b8's leaves about that share of b8's part
    lone = lone_edge(design, library, ideal)
    others = np.delete(lone.parts, JOINING)
    assert np.abs(others).sum() < 0.01 * abs(lone.parts[JOINING]), \
        (", ".join(f"{name} {part / design.lsb:+.3f}" for name, part in zip(design.plate_names, lone.parts)),
         lone.figures())


def mos_line(name, part, drain, gate, source, body):
    """One device as the netlister writes it: fingers that share their inner diffusions, 0.29 um long."""
    finger = part.w / part.fingers
    drains, sources = (part.fingers + 1) // 2, (part.fingers + 2) // 2
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{part.kind} w={round(part.w, 3):.6g} "
            f"l={part.l:.6g} nf={part.fingers} ad={drains * finger * DIFFUSION:.6g} "
            f"as={sources * finger * DIFFUSION:.6g} pd={2 * drains * (finger + DIFFUSION):.6g} "
            f"ps={2 * sources * (finger + DIFFUSION):.6g}")


def ports(design):
    bits = design.bits
    return (["top"] + design.plate_names + ["vin", "vcm", "vref", "vss", "vdd", "s", "sb", "t"]
            + [f"rb{k}" for k in range(bits)] + [f"g{k}" for k in range(bits)] + ["gt", "well"])


def cell_text(design, bank):
    """The switch bank's cell with the devices of bank, a Switch a plate."""
    lines = [f".subckt cdac{design.bits}_sw {' '.join(ports(design))}"]
    for index, plate in enumerate(design.plate_names):
        switch = bank[plate]
        lines.append(mos_line(f"input_n_{plate}", switch.input_nfet, plate, "s", "vin", "vss"))
        lines.append(mos_line(f"input_p_{plate}", switch.input_pfet, plate, "sb", "vin", "vdd"))
        lines.append(mos_line(f"ground_{plate}", switch.ground, plate, "gt" if plate == "bt" else f"g{index}",
                              "vss", "vss"))
        if plate != "bt":
            lines.append(mos_line(f"reference_{plate}", switch.reference, plate, f"rb{index}", "vref", "well"))
    lines.append(mos_line("top", TOP_SWITCH, "top", "t", "vcm", "vss"))
    lines.append(f".ends cdac{design.bits}_sw")
    return "\n".join(lines) + "\n"


def cell_devices(text):
    """The ports and every device of a cell's text, {name: (nodes, model, {parameter: value})}."""
    found, subckt = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[2:]
        elif words[0].startswith("X"):
            values = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nodes[:-1], nodes[-1], {key: float(value) for key, value in values.items()})
    return subckt, found


def check_cell(design):
    """The committed cell holds the sizing result's bank device for device, as cell_text writes it; else the run
    would judge another bank than the tool does."""
    if not CELL.is_file():
        pytest.fail(f"{CELL} is missing: run fusref netlist")
    committed_ports, committed = cell_devices(CELL.read_text())
    written_ports, written = cell_devices(cell_text(design, design.switches))
    assert committed_ports == written_ports, f"{CELL} has the ports {committed_ports}"
    assert sorted(committed) == sorted(written), f"{CELL} has the devices {sorted(committed)}"
    for name, (nodes, model, values) in written.items():
        held = committed[name]
        assert (held[0], held[1]) == (nodes, model), f"{CELL}: {name} is {held[:2]}, not {(nodes, model)}"
        for key, value in values.items():
            assert held[2].get(key) == pytest.approx(value, rel=1e-5), \
                f"{CELL}: {name} has {key}={held[2].get(key)}, the sizing result {value:g}; run fusref netlist"


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def deck(design, condition, extracted, cell):
    """bit 8's trial at one condition: the sample, b9 on vref and the rest on vss, then the edge."""
    high = condition.vdd
    make = EDGE + design.break_before_make
    bits = design.bits
    rails = {f"vrb{k}": high for k in range(bits) if k not in (JOINING, RESETTING)}
    plates_set = [(0, 0), (PLATES_SET, 0), (PLATES_SET + RISE, high)]
    lines = [f"* bit 8's trial at {condition.name}",
             f'.lib "{kit.library(design.kit)}" {condition.process}',
             f".temp {condition.temp:g}",
             f".include {extracted}",
             f".include {cell}",
             ".options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear",
             f"vdd vdd 0 {high:g}",
             f"vref vref 0 {design.vref:g}",
             f"vcm vcm 0 {design.vcm:g}",
             f"vin vin 0 {VIN:g}",
             # the top plate opens first, then the inputs, then b9 joins vref and the rest vss
             f"vt t 0 {pwl((0, high), (OPEN_TOP, high), (OPEN_TOP + RISE, 0))}",
             f"vs s 0 {pwl((0, high), (OPEN_INPUTS, high), (OPEN_INPUTS + RISE, 0))}",
             f"vsb sb 0 {pwl((0, 0), (OPEN_INPUTS, 0), (OPEN_INPUTS + RISE, high))}",
             # the edge: b9's pfet and b8's nfet open, and the break before make later b9's nfet and b8's pfet close
             f"vrb{RESETTING} rb{RESETTING} 0 "
             f"{pwl((0, high), (PLATES_SET, high), (PLATES_SET + RISE, 0), (EDGE, 0), (EDGE + RISE, high))}",
             f"vg{RESETTING} g{RESETTING} 0 {pwl((0, 0), (make, 0), (make + RISE, high))}",
             f"vrb{JOINING} rb{JOINING} 0 {pwl((0, high), (make, high), (make + RISE, 0))}",
             f"vg{JOINING} g{JOINING} 0 {pwl(*plates_set, (EDGE, high), (EDGE + RISE, 0))}"]
    lines += [f"{name} {name[1:]} 0 {value:g}" for name, value in rails.items()]
    lines += [f"vg{k} g{k} 0 {pwl(*plates_set)}" for k in range(bits) if k not in (JOINING, RESETTING)]
    lines += [f"vgt gt 0 {pwl(*plates_set)}",
              f"xdac top {' '.join(design.plate_names)} 0 cdac{bits}",
              f"xsw top {' '.join(design.plate_names)} vin vcm vref 0 vdd s sb t "
              f"{' '.join(f'rb{k}' for k in range(bits))} {' '.join(f'g{k}' for k in range(bits))} gt vref "
              f"cdac{bits}_sw",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 0.05n {LATE + 5e-9:.6e} 0 0.05n",
              f"meas tran settled find v(top) at={EDGE - 20e-9:.6e}",
              f"meas tran quiet find v(top) at={EDGE - 1e-9:.6e}",
              f"meas tran decided find v(top) at={EDGE + design.decision_delay:.6e}",
              f"meas tran late find v(top) at={LATE:.6e}",
              "setplot new"]
    lines += [f"let {name} = tran1.{name}" for name in RECORDED]
    lines += [f"wrdata edge.txt {' '.join(RECORDED)}", ".endc", ".end", ""]
    return "\n".join(lines)


def extract(folder):
    """cdac10 as signoff extracts it, into the run's own folder; a failed extraction fails the test."""
    command = ["signoff", "extract", "signoff/fusref.toml", "cdac10", "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff"), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("signoff extract: no result after 120 s")
    path = folder / "extracted" / "cdac10.spice"
    if done.returncode != 0 or not path.is_file():
        pytest.fail(f"signoff extract: exit status {done.returncode}: {(done.stdout + done.stderr)[-600:]}")
    return path


@dataclass
class Edge:
    name: str
    tool: float
    spice: float
    drift: float
    lsb: float

    def figures(self):
        return (f"{self.name}: tool {self.tool / self.lsb:+.4f} LSB, ngspice {self.spice / self.lsb:+.4f} LSB, "
                f"drift before the edge {self.drift / self.lsb:+.5f} LSB")


@pytest.fixture(scope="module")
def edge_runs(design, library, tmp_path_factory):
    """bit 8's trial at sf_cold through the tool and ngspice, with the bank as sized and with its reference pfets
    narrowed, the two runs side by side."""
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    root = tmp_path_factory.mktemp("switches")
    sized = sizing.sized(design, sizing.read_result(RESULT, design))
    check_cell(sized)
    extracted = extract(root)
    bank = switches.bank_of(sized, sized.switches)
    bank.widths["reference"] = bank.widths["reference"] * (NARROWED_B8 / bank.widths["reference"][JOINING])
    narrowed = switches.devices(sized, bank)
    (root / "cells").mkdir()
    narrowed_cell = root / "cells" / "cdac10_sw_narrowed.spice"
    narrowed_cell.write_text(cell_text(sized, narrowed))
    condition = condition_named(design, COLD)
    # the kit's sf section has typical passives
    plates = switches.Plates(sized, library, [condition], [1.0])
    cases = {"sized": (sized.switches, CELL), "narrowed": (narrowed, narrowed_cell)}
    tool = {}
    for name, (devices, _) in cases.items():
        errors, _ = switches.conversion_settling(plates, switches.bank_of(sized, devices), bit_edge(sized))
        tool[name] = float(errors[0, 0])
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = {name: pool.submit(run_deck, deck(sized, condition, extracted, cell), root / name, RECORDED,
                                  f"{COLD}, {name} bank", TIMEOUT)
                for name, (_, cell) in cases.items()}
        results = {name: run.result() for name, run in runs.items()}
    found = {}
    for name, (settled, quiet, decided, late) in results.items():
        found[name] = Edge(name, tool[name], decided - late, quiet - settled, design.lsb)
    return found


def test_edge_runs_start_settled(edge_runs):
    for edge in edge_runs.values():
        assert abs(edge.drift) < 0.1 * TINY * edge.lsb, edge.figures()


def test_sized_bank_edge_agrees_with_ngspice(edge_runs):
    edge = edge_runs["sized"]
    if abs(edge.tool) >= TINY * edge.lsb:
        assert abs(edge.tool - edge.spice) <= 0.2 * abs(edge.spice), edge.figures()
        assert edge.tool * edge.spice > 0, edge.figures()
    else:
        # too small for a band of 20 %: the two agree within TINY
        assert abs(edge.tool - edge.spice) < TINY * edge.lsb, edge.figures()


def test_narrowed_bank_edge_agrees_with_ngspice(edge_runs):
    edge = edge_runs["narrowed"]
    assert abs(edge.tool) >= TINY * edge.lsb, edge.figures()
    assert abs(edge.tool - edge.spice) <= 0.2 * abs(edge.spice), edge.figures()
    assert edge.tool * edge.spice > 0, edge.figures()


def refusal(library, overrides, names=REFUSED_AT):
    """The refusal of a bank sized at the named conditions, in that order."""
    design = designs.load(DESIGN, overrides)
    conditions = [condition_named(design, name) for name in names]
    with pytest.raises(switches.SwitchError) as caught:
        switches.size(design, library, conditions, [buffer.dac_factor(design, c) for c in conditions])
    return caught.value


def fixed(plate, width, length=0.15):
    fingers = math.ceil(width / FINGER_WIDTH)
    return f'switch.{plate}.reference={{ w = "{width:g} um", l = "{length:g} um", fingers = {fingers} }}'


def test_error_just_past_the_target_is_a_case_and_at_it_is_not(design):
    target = design.switch_rule.target
    count = len(design.plate_names)
    edges = bit_edge(design)
    for error, found in ((target * (1 + 1e-9), 1), (target, 0), (-target * (1 + 1e-9), 1), (-target, 0)):
        parts = np.zeros((1, 1, count))
        parts[0, 0, JOINING] = error
        settled = switches.Settled(np.array([[error]]), parts, np.zeros((1, 1, 2)), np.zeros((1, 1, 2, count)),
                                   edges, np.zeros(1))
        assert len(switches.cases(design, settled)) == found, error / design.lsb


@pytest.mark.parametrize("names", [REFUSED_AT, REFUSED_AT[::-1]])
def test_bound_below_the_need_is_refused_at_a_cold_condition(library, names):
    error = refusal(library, ['switch.greatest_width="2 um"'], names)
    assert re.fullmatch(r"switch\.b\d", error.field), str(error)
    assert str(error).startswith(f"{error.field}: {COLD}: "), str(error)
    assert "is at the bound of 2 um" in str(error)


@pytest.mark.parametrize("plate", ["b8", "b9"])
def test_fixed_pfet_that_misses_alone_is_refused(library, plate):
    error = refusal(library, [fixed(plate, WIDE)])
    assert error.field == f"switch.{plate}", str(error)
    assert str(error).startswith(f"switch.{plate}: {COLD}: ") and "is fixed by the design file" in str(error)


@pytest.mark.parametrize("widths, worse", [((NARROW, WIDE), "b8"), ((WIDE, NARROW), "b9")])
def test_two_fixed_pfets_that_miss_name_the_worse(library, widths, worse):
    # each misses alone at WIDE, as the test above has it, and misses the more at NARROW
    error = refusal(library, [fixed("b8", widths[0]), fixed("b9", widths[1])])
    assert error.field == f"switch.{worse}", str(error)
    assert str(error).startswith(f"switch.{worse}: {COLD}: ") and "is fixed by the design file" in str(error)


def test_fixed_pfet_settles_at_the_rule_length(library):
    design = designs.load(DESIGN, [fixed("b8", SETTLING)])
    conditions = [condition_named(design, name) for name in REFUSED_AT]
    switches.size(design, library, conditions, [buffer.dac_factor(design, c) for c in conditions])


def test_fixed_pfet_at_another_length_is_refused():
    with pytest.raises(designs.DesignError) as caught:
        designs.load(DESIGN, [fixed("b8", SETTLING, LONG)])
    assert caught.value.field == "switch.b8.reference.l", str(caught.value)


def test_result_without_the_bank_is_refused(design):
    with pytest.raises(sizing.SizingError, match="no switch bank"):
        sizing.read_result(CASES / "no_bank.json", design)


def test_result_with_the_bank_is_read(design):
    data = sizing.read_result(CASES / "bank.json", design)
    assert sorted(data["bank"]) == sorted(design.plate_names)


@pytest.mark.parametrize("name", ["zero_width", "negative_width"])
def test_bank_with_a_width_not_above_zero_is_refused(design, name):
    path = CASES / f"{name}.json"
    entries = json.loads(path.read_text())["switches"]["bank"]
    with pytest.raises(designs.DesignError, match=r"^switches\.bank\.b3\.ground: .* is not a size above zero"):
        designs.bank(entries, design.bits, "switches.bank")
    with pytest.raises(sizing.SizingError, match=r"switches\.bank\.b3\.ground: .* is not a size above zero"):
        sizing.read_result(path, design)
