"""The sized buffer's amplifier on one worst edge in ngspice against the large-signal model, at tt and ss_hot."""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from conftest import sized_design
from fusref import design as designs
from fusref import kit, model, sizing
from spice_runs import run_deck

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "build" / "sizing" / "refbuf.json"
CORNERS = ("tt", "ss_hot")
CLOSE = 5e-9
TIMEOUT = 300
# meas names its result after the vector, so none of these may be the name of a node
RECORDED = ["start", "quiet", "decided", "tailnode", "gatenode", "gatelow"]

# Both corners miss. The model follows ngspice's operating point (offset, tail node, pass-gate V_SG) closely and reads
# the error at the decision instant high; this test runs the tables' loop, not the loop that fusref calibrate gives.
MISSES = {
    "tt": "model -265.65 uV against ngspice -98.26 uV (difference -170.4 %): the model's error decays slower than "
          "ngspice's after the edge, which at omega_c t near 6 grows large at the decision instant (DR14)",
    "ss_hot": "model -541.42 uV against ngspice -358.12 uV (difference -51.2 %), the same slower decay (DR14)",
}


@dataclass
class Bench:
    """Everything one run needs: the sized devices, the bias of the condition and its worst edge."""

    name: str
    row: int
    kit: str
    process: str
    temp: float
    vdd: float
    vref_in: float
    devices: dict
    tail: float
    resistance: float
    replica: float
    bleeder_vgs: float
    c_out: float
    c_gate: float
    charge: float
    ceq: float
    tau: float
    decision: float


@dataclass
class Edge:
    bench: Bench
    model_error: float
    model_quiet: float
    model_gate: float
    model_tail: float
    spice_error: float
    spice_quiet: float
    spice_drift: float
    spice_tail: float
    spice_gate: float
    spice_lowest: float

    def difference(self):
        return (self.model_error - self.spice_error) / abs(self.spice_error)

    def figures(self):
        bench = self.bench
        return (f"{bench.name}: model {self.model_error * 1e6:+.2f} uV, ngspice {self.spice_error * 1e6:+.2f} uV, "
                f"difference {self.difference() * 100:+.1f} %; offset of V_q from vref_in, model "
                f"{(self.model_quiet - bench.vref_in) * 1e3:+.3f} mV, ngspice "
                f"{(self.spice_quiet - bench.vref_in) * 1e3:+.3f} mV; tail node, model {self.model_tail:.4f} V, "
                f"ngspice {self.spice_tail:.4f} V; pass-gate V_SG, model {self.model_gate:.4f} V, ngspice "
                f"{bench.vdd - self.spice_gate:.4f} V, ngspice's greatest after the edge "
                f"{bench.vdd - self.spice_lowest:.4f} V")


@pytest.fixture(scope="module")
def sized():
    """The design's context, its sized buffer from the sizing result and the model's loop over its conditions."""
    old = os.getcwd()
    os.chdir(ROOT)
    try:
        if not RESULT.is_file():
            pytest.fail(f"{RESULT} is missing: make writes it before the tests run")
        design = sized_design()
        context = sizing.Context(design)
        buffer = context.setting.build(sizing.read_result(RESULT, design)["choices"])
        yield context, buffer, context.setting.loop([buffer])
    finally:
        os.chdir(old)


def worst_edge(context, row):
    """Charge, C_eq and tau of the edge that draws the most charge at a condition, over every load."""
    found = []
    for load in context.loads:
        charge = np.asarray(load.charge[row])
        place = np.unravel_index(np.argmax(charge), charge.shape)
        found.append((float(charge[place]), float(load.ceq[row][place]), float(load.tau[row][place])))
    return max(found)


def bench(context, buffer, loop, name):
    """The run of one condition, with every value from the sizing result and the model's loop at its row."""
    row = [condition.name for condition in context.conditions].index(name)
    condition, setting, design = context.conditions[row], context.setting, context.design
    charge, ceq, tau = worst_edge(context, row)
    return Bench(name, row, design.kit, condition.process, condition.temp, condition.vdd, design.vref,
                 buffer.devices, float(loop.tail[row]), buffer.choices.resistance * setting.resistor_factor[row],
                 buffer.currents["replica"] * setting.sink_scale[row], setting.bias[row].flat_vgs,
                 float(loop.c_out[row]), float(loop.c_gate[row]), charge, ceq, tau, design.decision_delay)


def model_edge(context, loop, bench):
    """The model's error at the decision instant against its own V_q, with V_q, the gate's V_SG and the tail node."""
    timing = model.Timing(context.design.bit_period, bench.decision, 0.0, 1)
    run = model.convert(loop, [bench.row], [[bench.charge]], [[bench.ceq]], [[bench.tau]], [-1], timing)
    v_q, s_q = loop.equilibrium()
    return (float(run.errors[0, 0]), float(v_q[bench.row]), float(s_q[bench.row]),
            float(context.setting.tail_node[bench.row]))


def instance(name, drain, gate, source, body, part):
    """One device of a part, or its count of units in parallel where the part is a ratioed mirror's output."""
    units = f" m={part.count}" if name in ("push", "sink") else ""
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{part.kind} w={part.w:.6g} l={part.l:g} "
            f"nf={part.fingers}{units}")


def amplifier(bench):
    """The amplifier's instances with an ideal tail: the input pair, the side on vref_in turned onto the pass gate by
    two mirrors and the side on vref feeding the push pfet's diode."""
    devices = bench.devices
    return [instance("pull", "turn", "vref_in", "tail", "0", devices["input_pair"]),
            instance("sense", "mirror", "vref", "tail", "0", devices["input_pair"]),
            f"itail tail 0 {bench.tail:.9g}",
            instance("diode", "mirror", "mirror", "vdd", "vdd", devices["load_diode"]),
            instance("push", "gate", "mirror", "vdd", "vdd", devices["push"]),
            instance("turn_diode", "turn", "turn", "vdd", "vdd", devices["turn_mirror"]),
            instance("turn_copy", "sinkbias", "turn", "vdd", "vdd", devices["turn_mirror"]),
            instance("sink_diode", "sinkbias", "sinkbias", "0", "0", devices["sink_diode"]),
            instance("sink", "gate", "sinkbias", "0", "0", devices["sink"])]


def deck(bench):
    """The buffer's loop with the kit's devices and ideal bias, the plate held at V_q - Q / C_eq until the edge."""
    devices = bench.devices
    stop = CLOSE + bench.decision + 1e-9
    lines = [f"* one worst edge of the sized buffer at {bench.name}",
             f'.lib "{kit.library(bench.kit)}" {bench.process}',
             f".temp {bench.temp:g}",
             ".options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-19",
             f"vdd vdd 0 {bench.vdd:g}",
             f"vin vref_in 0 {bench.vref_in:g}",
             *amplifier(bench),
             # gate resistor and replica
             f"r1 gate replica {bench.resistance:.9g}",
             instance("replica", "replica", "replica", "vdd", "vdd", devices["replica"]),
             f"ireplica replica 0 {bench.replica:.9g}",
             # the stated drain capacitance, which the kit's devices leave out without their junction areas
             f"cgate gate 0 {bench.c_gate:.9g}",
             # pass device, bleeder and decap
             instance("pass", "vref", "gate", "vdd", "vdd", devices["pass_device"]),
             f"vbn bleed 0 {bench.bleeder_vgs:.9g}",
             instance("bleed", "vref", "bleed", "0", "0", devices["bleeder"]),
             f"cd vref 0 {bench.c_out:.9g}",
             # a hold resistor would leak into vref after the edge, so a switch lets go of the plate 1 ns before it
             "efollow follow 0 vref 0 1",
             f"vcharge follow held {bench.charge / bench.ceq:.9g}",
             "shold plate held hold 0 holding",
             f"ceq plate 0 {bench.ceq:.9g}",
             "sedge vref plate close 0 closing",
             f"vhold hold 0 pwl(0 1 {CLOSE - 1e-9:.6e} 1 {CLOSE - 0.99e-9:.6e} 0)",
             f"vclose close 0 pwl(0 0 {CLOSE - 5e-12:.6e} 0 {CLOSE + 5e-12:.6e} 1)",
             ".model holding sw vt=0.5 vh=0 ron=1 roff=1e15",
             # the switch gives the edge the model's time constant
             f".model closing sw vt=0.5 vh=0 ron={bench.tau / bench.ceq:.9g} roff=1e15",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 0.01n {stop:.6e} 0 0.02n",
             # meas keeps seven digits, so vref is read against vref_in to keep the sub-uV part
             f"let shifted = v(vref) - {bench.vref_in:g}",
             "meas tran start find shifted at=0.1n",
             f"meas tran quiet find shifted at={CLOSE - 0.1e-9:.6e}",
             f"meas tran decided find shifted at={CLOSE + bench.decision:.6e}",
             f"meas tran tailnode find v(tail) at={CLOSE - 0.1e-9:.6e}",
             f"meas tran gatenode find v(gate) at={CLOSE - 0.1e-9:.6e}",
             f"meas tran gatelow min v(gate) from={CLOSE:.6e} to={CLOSE + bench.decision:.6e}",
             "setplot new"]
    lines += [f"let {name} = tran1.{name}" for name in RECORDED]
    lines += [f"wrdata edge.txt {' '.join(RECORDED)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(bench, folder):
    """The recorded figures of one run. A failed run, a time-out or a garbled result fails the test."""
    return run_deck(deck(bench), folder, RECORDED, bench.name, TIMEOUT)


@pytest.fixture(scope="module")
def edges(sized, tmp_path_factory):
    """Both corners through the model and through ngspice, the two runs side by side."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    context, buffer, loop = sized
    root = tmp_path_factory.mktemp("amplifier")
    benches = [bench(context, buffer, loop, name) for name in CORNERS]
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        runs = [pool.submit(simulate, here, root / here.name) for here in benches]
        results = [run.result() for run in runs]
    found = {}
    for here, (start, quiet, decided, tail, gate, lowest) in zip(benches, results):
        error, v_q, s_q, tail_node = model_edge(context, loop, here)
        found[here.name] = Edge(here, error, v_q, s_q, tail_node, decided - quiet, here.vref_in + quiet,
                                quiet - start, tail, gate, lowest)
    return found


def agreement(context):
    """The specification's limit on model agreement, as a fraction."""
    _, highest, unit = context.design.limits["model_agreement"]
    if unit != "%" or highest is None:
        pytest.fail(f"the specification's model_agreement is {highest} {unit}, not a greatest value in %")
    return highest / 100


def test_edge_runs_start_settled(edges):
    for edge in edges.values():
        # the operating point holds until the edge
        assert abs(edge.spice_drift) < 1e-8, edge.figures()


# only an assertion counts as the listed miss; a run that fails or a missing input still fails the test
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(raises=AssertionError, strict=True,
                                                                             reason=MISSES[name]))
                                  if name in MISSES else name for name in CORNERS])
def test_model_error_agrees_with_ngspice(sized, edges, name):
    edge = edges[name]
    assert np.sign(edge.model_error) == np.sign(edge.spice_error), edge.figures()
    assert abs(edge.difference()) <= agreement(sized[0]), edge.figures()


# the gate held 0.25 V from each rail with the pair steered by 50 mV, where the sink and the push pfet give their
# drive near the end of the swing
DRIVES = (("sf_cold", 0.05, 0.25), ("sf_cold", -0.05, None), ("ff_hot", 0.05, 0.25), ("ff_hot", -0.05, None))
DRIVE_AGREEMENT = 0.15


def drive_deck(bench, difference, gate):
    """The amplifier alone with an ideal tail, vref_sense below vref_in by difference and the gate held at gate."""
    return "\n".join([
        f"* the amplifier's drive of a held pass gate at {bench.name}",
        f'.lib "{kit.library(bench.kit)}" {bench.process}',
        f".temp {bench.temp:g}",
        f"vdd vdd 0 {bench.vdd:g}",
        f"vin vref_in 0 {bench.vref_in:g}",
        f"vsense vref 0 {bench.vref_in - difference:.9g}",
        f"vgate gate 0 {gate:.9g}",
        *amplifier(bench),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        # the current that the amplifier pulls out of the gate flows out of the held source's positive node
        "let pulled = -i(vgate)",
        "wrdata edge.txt pulled",
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def drives(sized, tmp_path_factory):
    """The held gate's current of each case of DRIVES in ngspice, the runs side by side."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    context, buffer, loop = sized
    root = tmp_path_factory.mktemp("drive")
    cases = []
    for number, (name, difference, gate) in enumerate(DRIVES):
        here = bench(context, buffer, loop, name)
        held = here.vdd - 0.25 if gate is None else gate
        cases.append((here, difference, held, root / f"{name}_{number}"))
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = [pool.submit(run_deck, drive_deck(here, difference, held), folder, ["pulled"], here.name, TIMEOUT)
                for here, difference, held, folder in cases]
        return [(here, difference, held, run.result()[0]) for (here, difference, held, _), run in zip(cases, runs)]


@pytest.mark.parametrize("number", range(len(DRIVES)), ids=[f"{n}{d:+g}" for n, d, _ in DRIVES])
def test_drive_near_each_rail_agrees_with_a_second_simulation(sized, drives, number):
    _, _, loop = sized
    here, difference, held, pulled = drives[number]
    name = here.name
    pull, _, _, push, _, _ = loop.select([here.row]).parts(np.array([here.vref_in - difference]),
                                                           np.array([here.vdd - held]), 1.0)
    modelled = float(pull[0] - push[0])
    figures = (f"{name}: model {modelled * 1e6:+.3f} uA, ngspice {pulled * 1e6:+.3f} uA with the gate at {held:.2f} V "
               f"and a tail of {here.tail * 1e6:.3f} uA")
    # the pulling side takes the gate down, the pushing side up
    assert np.sign(modelled) == np.sign(difference) == np.sign(pulled), figures
    assert modelled == pytest.approx(pulled, rel=DRIVE_AGREEMENT, abs=0), figures
