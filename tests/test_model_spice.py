"""One worst edge of the reference loop in ngspice against the large-signal model, at tt and ss_hot (DR2)."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from fusref import buffer, kit, model, tables
from spice_runs import run_deck

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
CORNERS = {"tt": ("tt", 27, 1.8), "ss_hot": ("ss", 125, 1.62)}
VREF = 1.0
C_D = 100e-12
BIT = 83.333e-9
DECISION = 78.333e-9

# the design's worst edge, 5/16 C_tot V_ref drawn through the C_eq of a quarter of the array
TOTAL = 10.0255e-12
SWITCHED = TOTAL / 4
CEQ = SWITCHED * (TOTAL - SWITCHED) / TOTAL
CHARGE = 5 / 16 * TOTAL * VREF
SWITCH_RESISTANCE = 100.0
TAU = SWITCH_RESISTANCE * CEQ

# the loop at tt, with G_m = gm_a R1 gm_p near 5 mS and the pass-gate pole at 4.5 times G_m / C_D
TRANSCONDUCTANCE = 5e-3
POLE_RATIO = 4.5
QUIESCENT = 40e-6
# the width of the case in DR2, where the gate swings about 0.3 V at the worst edge
PASS_WIDTH = 10.0
BLEEDER_WIDTH = 10.0
BLEEDER_LENGTH = 1.0
# the pass device's own C_gg is then 2 % of the gate's capacitance
GATE_CAPACITOR = 1e-12

CLOSE = 5e-9
STOP = CLOSE + DECISION + 1e-9
TIMEOUT = 300
RECORDED = ["start", "quiet", "decided"]


@dataclass
class Amplifier:
    """The ideal amplifier and bleeder bias, chosen once at tt."""

    bleeder_vgs: float
    resistance: float
    drive: float
    pass_gm: float


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    gate_bias: float
    loop: model.Loop = field(repr=False)
    linearised: model.Loop = field(repr=False)


@dataclass
class Edge:
    corner: Corner
    model_error: float
    linear_error: float
    spice_error: float
    spice_quiet: float
    spice_drift: float

    def figures(self):
        small = self.corner.loop.small_signal()
        return (f"{self.corner.name}: model {self.model_error * 1e6:.2f} uV, ngspice {self.spice_error * 1e6:.2f} uV, "
                f"linearised {self.linear_error * 1e6:.2f} uV, G_m {small.transconductance[0] * 1e3:.3f} mS, "
                f"p2 / wc {small.gate_pole[0] / small.crossover[0]:.2f}")


def fingers(width):
    return int(round(width / tables.FINGER_WIDTH))


def table(device, name):
    process, temp, _ = CORNERS[name]
    return tables.load(device, process, temp, TABLES)


def amplifier():
    nfet, pfet = table("nfet_01v8", "tt"), table("pfet_01v8", "tt")
    vdd = CORNERS["tt"][2]
    bleeder_vgs = float(nfet.vgs_at(BLEEDER_LENGTH, QUIESCENT / BLEEDER_WIDTH, VREF))
    current = float(nfet.current(BLEEDER_LENGTH, bleeder_vgs, VREF)) * BLEEDER_WIDTH
    vsg = float(pfet.vgs_at(buffer.PASS_LENGTH, current / PASS_WIDTH, vdd - VREF))
    pass_gm = float(pfet.gm(buffer.PASS_LENGTH, vsg, vdd - VREF)) * PASS_WIDTH
    c_gate = GATE_CAPACITOR + float(pfet.cgg(buffer.PASS_LENGTH, vsg, vdd - VREF)) * PASS_WIDTH
    resistance = 1 / (POLE_RATIO * TRANSCONDUCTANCE / C_D * c_gate)
    return Amplifier(bleeder_vgs, resistance, TRANSCONDUCTANCE / (resistance * pass_gm), pass_gm)


def corner(name, design):
    """The model's loop at a corner, large-signal and with the pass device linearised at its operating point."""
    process, temp, vdd = CORNERS[name]
    nfet, pfet = table("nfet_01v8", name), table("pfet_01v8", name)
    grid = np.linspace(0.0, buffer.GRID_END, int(round(buffer.GRID_END / buffer.GRID_STEP)) + 1)
    drains = np.linspace(0.0, buffer.GRID_END, int(round(buffer.GRID_END / buffer.SURFACE_STEP)) + 1)
    # the gate returns to the V_SG at which the pass device carries the bleeder's current at vref = V_ref
    current = float(nfet.current(BLEEDER_LENGTH, design.bleeder_vgs, VREF)) * BLEEDER_WIDTH
    gate_bias = float(pfet.vgs_at(buffer.PASS_LENGTH, current / PASS_WIDTH, vdd - VREF))
    surface = model.Surface(0.0, buffer.GRID_STEP, 0.0, buffer.SURFACE_STEP,
                            pfet.current(buffer.PASS_LENGTH, grid[None, :], drains[:, None]))
    common = dict(compliance=model.Curve.linear(1.0, 0.0),
                  bleeder=model.Curve(0.0, buffer.GRID_STEP, nfet.current(BLEEDER_LENGTH, design.bleeder_vgs, grid)),
                  tail=0.0, linear_range=1.0, c_gate=GATE_CAPACITOR, c_out=C_D, vdd=vdd, vref_in=VREF,
                  gate_capacitance=model.Curve(0.0, buffer.GRID_STEP, pfet.cgg(buffer.PASS_LENGTH, grid, vdd - VREF)),
                  gate_resistance=design.resistance, gate_bias=gate_bias, pass_width=PASS_WIDTH,
                  bleeder_width=BLEEDER_WIDTH, linear=True, transconductance=design.drive)
    loop = model.Loop(surface, **common)
    # linear in V_SG through the operating point with the table's g_m, flat in V_SD
    v_q, s_q = loop.equilibrium()
    at = surface.at(s_q, vdd - v_q, np.zeros(1, np.int64))[0][0]
    slope = float(pfet.gm(buffer.PASS_LENGTH, s_q[0], vdd - v_q[0]))
    row = at + slope * (grid - s_q[0])
    linearised = model.Loop(model.Surface(0.0, buffer.GRID_STEP, 0.0, buffer.GRID_END, [row, row]), **common)
    return Corner(name, process, temp, vdd, gate_bias, loop, linearised)


def model_error(loop):
    timing = model.Timing(BIT, DECISION, 0.0, 1)
    run = model.convert(loop, [0], [[CHARGE]], [[CEQ]], [[TAU]], [-1], timing)
    return float(run.errors[0, 0])


def deck(here, design):
    """The same loop with the kit's devices, the plate held at V_q - Q / C_eq of this run until the edge."""
    fingers_pass, fingers_bleeder = fingers(PASS_WIDTH), fingers(BLEEDER_WIDTH)
    lines = [f"* one worst edge of the reference loop at {here.name}",
             f'.lib "{kit.library("sky130A")}" {here.process}',
             f".temp {here.temp:g}",
             ".options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-19",
             f"vdd vdd 0 {here.vdd:g}",
             f"vin vref_in 0 {VREF:g}",
             f"vb bias 0 {here.vdd - here.gate_bias:.9g}",
             f"gamp gate 0 vref_in vref {design.drive:.9g}",
             f"r1 gate bias {design.resistance:.9g}",
             f"cgate gate 0 {GATE_CAPACITOR:.9g}",
             f"xpass vref gate vdd vdd sky130_fd_pr__pfet_01v8 w={PASS_WIDTH:g} l={buffer.PASS_LENGTH:g} "
             f"nf={fingers_pass}",
             f"vbn vbn 0 {design.bleeder_vgs:.9g}",
             f"xbleed vref vbn 0 0 sky130_fd_pr__nfet_01v8 w={BLEEDER_WIDTH:g} l={BLEEDER_LENGTH:g} "
             f"nf={fingers_bleeder}",
             f"cd vref 0 {C_D:.9g}",
             # a hold resistor would leak into vref after the edge, and the loop answers a leak I with an error
             # of I / G_m, so a switch lets go of the plate 1 ns before the edge
             "efollow follow 0 vref 0 1",
             f"vcharge follow held {CHARGE / CEQ:.9g}",
             "shold plate held hold 0 holding",
             f"ceq plate 0 {CEQ:.9g}",
             "sedge vref plate close 0 closing",
             f"vhold hold 0 pwl(0 1 {CLOSE - 1e-9:.6e} 1 {CLOSE - 0.99e-9:.6e} 0)",
             f"vclose close 0 pwl(0 0 {CLOSE - 5e-12:.6e} 0 {CLOSE + 5e-12:.6e} 1)",
             ".model holding sw vt=0.5 vh=0 ron=1 roff=1e15",
             f".model closing sw vt=0.5 vh=0 ron={SWITCH_RESISTANCE:g} roff=1e15",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 0.01n {STOP:.6e} 0 0.02n",
             # meas keeps seven digits, so vref is read against V_ref to keep the sub-uV part
             f"let shifted = v(vref) - {VREF:g}",
             "meas tran start find shifted at=0.1n",
             f"meas tran quiet find shifted at={CLOSE - 0.1e-9:.6e}",
             f"meas tran decided find shifted at={CLOSE + DECISION:.6e}",
             "setplot new"]
    lines += [f"let {name} = tran1.{name}" for name in RECORDED]
    lines += [f"wrdata edge.txt {' '.join(RECORDED)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(here, design, folder):
    """start, quiet and decided of one run as vref less V_ref. A failed run or a garbled result fails the test."""
    return run_deck(deck(here, design), folder, RECORDED, here.name, TIMEOUT)


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    """Both corners through the model and through ngspice, the two runs side by side."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = tmp_path_factory.mktemp("edge")
    design = amplifier()
    corners = [corner(name, design) for name in CORNERS]
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        runs = [pool.submit(simulate, here, design, root / here.name) for here in corners]
        results = [run.result() for run in runs]
    found = {}
    for here, (start, quiet, decided) in zip(corners, results):
        found[here.name] = Edge(here, model_error(here.loop), model_error(here.linearised), decided - quiet, quiet,
                                quiet - start)
    return found


def test_amplifier_puts_the_loop_at_the_design_point():
    design = amplifier()
    small = corner("tt", design).loop.small_signal()
    # the model's G_m takes gm_p from the surface's slope, the amplifier from the table's g_m
    assert small.transconductance[0] == pytest.approx(TRANSCONDUCTANCE, rel=0.01, abs=0)
    assert small.gate_pole[0] / small.crossover[0] == pytest.approx(POLE_RATIO, rel=0.01, abs=0)


def test_edge_runs_start_settled_and_differ_between_corners(edges):
    for edge in edges.values():
        # the operating point holds until the edge, near V_ref
        assert abs(edge.spice_drift) < 1e-8, edge.figures()
        assert abs(edge.spice_quiet) < 1e-3, edge.figures()
        assert edge.spice_error < 0 and edge.model_error < 0, edge.figures()
    tt, hot = edges["tt"].spice_error, edges["ss_hot"].spice_error
    # the corners lie further apart than the two 10 % bands reach
    assert abs(hot - tt) > 0.2 * max(abs(hot), abs(tt)), (edges["tt"].figures(), edges["ss_hot"].figures())


@pytest.mark.parametrize("name", list(CORNERS))
def test_model_error_within_ten_percent_of_ngspice(edges, name):
    edge = edges[name]
    assert abs(edge.model_error - edge.spice_error) <= 0.1 * abs(edge.spice_error), edge.figures()


@pytest.mark.parametrize("name", list(CORNERS))
def test_model_error_has_the_sign_and_scale_of_ngspice(edges, name):
    # a tighter form of the sign and a factor of 2, which the 10 % band also holds
    edge = edges[name]
    assert 0.8 < edge.model_error / edge.spice_error < 1.25, edge.figures()


def test_linearised_pass_device_misses_by_more(edges):
    misses = {name: (abs(edge.linear_error - edge.spice_error), abs(edge.model_error - edge.spice_error))
              for name, edge in edges.items()}
    assert any(linear > large for linear, large in misses.values()), [edge.figures() for edge in edges.values()]
