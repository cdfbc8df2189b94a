import csv
import math
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from fusref import design as designs
from fusref import load
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
SAR10 = ROOT / "designs" / "sar10.toml"
SAR4 = ROOT / "tests" / "cases" / "sar4.toml"
# the bottom plates' own parasitics, zero, for the hand values of the ideal array
NO_BOTTOM = ["converter.bottom_ground=[" + ", ".join(['"0 fF"'] * 11) + "]", "converter.bottom_coupling=[]"]
NO_PARASITIC = ["converter.top_parasitic=0 fF"] + NO_BOTTOM


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the design files name the limits file from the top of the repository
    monkeypatch.chdir(ROOT)


def full_scale(design):
    return design.total_capacitance * design.vref


@pytest.mark.parametrize("fraction", [0.0005, 0.4995, 0.5005, 0.9995])
def test_msb_trial_draws_a_quarter_whatever_the_input(fraction):
    design = designs.load(SAR10, NO_PARASITIC)
    result = load.sequence(design, [fraction * design.vref])
    assert result.charge[0, 0] == pytest.approx(full_scale(design) / 4, rel=1e-12, abs=0)


def test_worst_edge_is_the_msb_reset_with_the_trial_of_bit_8():
    design = designs.load(SAR10, NO_PARASITIC)
    result = load.sequence(design, load.ramp(1024, design.vref))
    conversion, cycle = load.worst_edge(result.charge)
    assert cycle == 1 and result.codes[conversion] < 512
    assert result.charge[conversion, cycle] == pytest.approx(5 / 16 * full_scale(design), rel=1e-12, abs=0)
    # every conversion below mid-scale draws the same 5/16 there, and none draws more anywhere
    assert result.charge[:512, 1] == pytest.approx(np.full(512, 5 / 16 * full_scale(design)), rel=1e-12, abs=0)
    assert result.charge.max() == pytest.approx(5 / 16 * full_scale(design), rel=1e-12, abs=0)


def test_mean_charge_of_a_full_ramp():
    # hand value: bit cycle k (1 to 10) draws 2^-k (1 - 2^-k) C_tot V_ref on average over every code
    design = designs.load(SAR10, NO_PARASITIC)
    exact = sum(Fraction(1, 2 ** k) - Fraction(1, 4 ** k) for k in range(1, 11))
    assert exact == Fraction(698027, 1048576)
    result = load.sequence(design, load.ramp(1024, design.vref))
    assert sorted(result.codes) == list(range(1024))
    assert result.charge.sum(axis=1).mean() == pytest.approx(float(exact) * full_scale(design), rel=1e-12, abs=0)
    assert result.charge.min() > 0


def test_top_plate_steps_shrink_with_the_parasitic():
    design = designs.load(SAR10, NO_BOTTOM)
    total, parasitic, vref = design.total_capacitance, design.top_parasitic, design.vref
    share = total / (total + parasitic)
    assert parasitic == pytest.approx(95.57e-15, rel=1e-6, abs=0)
    vin = 0.1 * vref
    result = load.sequence(design, [vin])
    # first edge: the MSB leaves the input for vref and the rest for ground
    assert result.top[0, 0] - design.vcm == pytest.approx(share * (vref / 2 - vin), rel=1e-12, abs=0)
    assert result.charge[0, 0] == pytest.approx(total / 2 * (vref * (1 - share / 2) - vin * (1 - share)), rel=1e-12, abs=0)
    # second edge: the MSB resets and bit 8 is tried, the top plate falls by share V_ref / 4
    assert result.top[0, 1] - result.top[0, 0] == pytest.approx(-share * vref / 4, rel=1e-12, abs=0)
    assert result.charge[0, 1] == pytest.approx(total / 4 * vref * (1 + share / 4), rel=1e-12, abs=0)
    switched = total / 4
    assert result.ceq[0, 1] == pytest.approx(switched * (total + parasitic - switched) / (total + parasitic), rel=1e-12, abs=0)
    assert result.charge[0, 1] == pytest.approx(result.ceq[0, 1] * (vref - result.vpre[0, 1]), rel=1e-12, abs=0)


def test_mean_charge_with_the_parasitic():
    # the MSB trial averages C_tot V_ref / 4 over the ramp, and bit cycle k >= 2 draws 2^-k - share 4^-k
    design = designs.load(SAR10, NO_BOTTOM)
    share = design.total_capacitance / (design.total_capacitance + design.top_parasitic)
    exact = 0.25 + sum(2.0 ** -k - share * 4.0 ** -k for k in range(2, 11))
    result = load.sequence(design, load.ramp(1024, design.vref))
    assert result.charge.sum(axis=1).mean() == pytest.approx(exact * full_scale(design), rel=1e-12, abs=0)


@pytest.mark.parametrize("ground, coupling", [(10e-15, 0.0), (0.0, 30e-15), (10e-15, 30e-15)])
def test_bottom_plate_parasitics_by_hand(ground, coupling):
    # code 0: the second edge resets bit 9 and tries bit 8; bit 8's plate rises by V_ref against ground and by
    # 2 V_ref against bit 9's, which falls, so the edge draws (C_g + 2 C_c) V_ref more, with C_g + C_c more C_eq
    bare = designs.load(SAR10, NO_BOTTOM)
    grounds = ", ".join('"0 fF"' if k != 8 else f'"{ground * 1e15:g} fF"' for k in range(11))
    design = designs.load(SAR10, [f"converter.bottom_ground=[{grounds}]",
                                  f'converter.bottom_coupling=[["b8", "b9", "{coupling * 1e15:g} fF"]]'])
    plain, loaded = load.sequence(bare, [0.01]), load.sequence(design, [0.01])
    assert loaded.codes[0] == 10
    extra = (ground + 2 * coupling) * design.vref
    assert loaded.charge[0, 1] - plain.charge[0, 1] == pytest.approx(extra, rel=1e-9, abs=0)
    assert loaded.ceq[0, 1] - plain.ceq[0, 1] == pytest.approx(ground + coupling, rel=1e-9, abs=0)
    # the first edge takes bit 9 from the input to vref and bit 8 from the input to vss, V_ref apart
    assert loaded.charge[0, 0] - plain.charge[0, 0] == pytest.approx(coupling * design.vref, rel=1e-9, abs=0)


def test_plates_on_reference_follow_conventional_switching():
    design = designs.load(SAR4)
    result = load.sequence(design, [0.30 * design.vref])
    assert result.codes[0] == 4
    expected = [[0, 0, 0, 1, 0], [0, 0, 1, 0, 0], [0, 1, 1, 0, 0], [1, 0, 1, 0, 0]]
    assert result.on_reference[0].astype(int).tolist() == expected


@pytest.mark.parametrize("fraction, code", [(0.0, 0), (0.5 / 16, 0), (1 / 16, 1), (0.5, 8), (15.5 / 16, 15), (1.2, 15)])
def test_ideal_conversion(fraction, code):
    design = designs.load(SAR4)
    assert load.convert(design, [fraction * design.vref]).tolist() == [code]


def test_ramp_and_sine():
    assert load.ramp(4, 1.0).tolist() == [0.125, 0.375, 0.625, 0.875]
    assert load.ramp(1, 1.0).tolist() == [0.5]
    wave = load.sine(1024, 31, 1.0)
    assert wave.max() == pytest.approx(0.5 + 0.4995, abs=1e-5) and wave.min() == pytest.approx(0.0005, abs=1e-5)
    assert wave.mean() == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("points, cycles", [(1024, 32), (1024, 512), (2, 1), (15, 5), (16, 0), (1, 1)])
def test_sine_that_is_not_coherent_fails(points, cycles):
    with pytest.raises(load.LoadError) as caught:
        load.sine(points, cycles, 1.0)
    assert caught.value.field == "sine"


def test_sine_just_inside_nyquist_is_taken():
    assert load.sine(3, 1, 1.0).size == 3


@pytest.mark.parametrize("charge, expected", [
    ([[1.0, -3.0]], (0, 1)), ([[-3.0, 1.0]], (0, 0)),
    ([[3.0, -1.0]], (0, 0)), ([[-1.0, 3.0]], (0, 1)),
    ([[1.0, 2.0], [2.0, 1.0]], (0, 1)), ([[2.0, 1.0], [1.0, 2.0]], (0, 0)),
])
def test_worst_edge_picks_the_largest_magnitude_in_either_order(charge, expected):
    assert tuple(int(i) for i in load.worst_edge(charge)) == expected


@pytest.mark.parametrize("inputs", [[], [float("nan")], [0.5, float("inf")], [[0.1, 0.2]]])
def test_garbled_inputs_fail(inputs):
    with pytest.raises(load.LoadError):
        load.sequence(designs.load(SAR4), inputs)


def test_command_line_table(tmp_path, capsys):
    out = tmp_path / "edges.csv"
    assert main(["load", str(SAR4), "--ramp", "16", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "worst edge" in printed and "mean" in printed
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by: python3 -m fusref load ")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert len(rows) == 16 * 4
    design = designs.load(SAR4)
    result = load.sequence(design, load.ramp(16, design.vref))
    row = rows[5 * 4 + 1]
    assert int(row["code"]) == result.codes[5] == 5
    assert float(row["charge_c"]) == pytest.approx(result.charge[5, 1], rel=1e-8, abs=0)
    assert int(row["plates_on_reference"]) == 0b00100


# second simulation: a 4-bit DAC with ideal switches in ngspice

SAMPLE, CYCLE, BREAK = 40e-9, 20e-9, 0.5e-9


def waveform(intervals, end):
    """PWL text of a switch control that is 1 over each (on, off) interval, with 0.1 ns edges."""
    points = [(0.0, 0.0)]
    for on, off in intervals:
        points += [(on, 0.0), (on + 1e-10, 1.0), (off, 1.0), (off + 1e-10, 0.0)]
    points.append((end, 0.0))
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def deck(design, inputs, codes):
    bits, plates = design.bits, design.bits + 1
    period = SAMPLE + bits * CYCLE
    end = len(inputs) * period + 10e-9
    switches = {(plate, where): [] for plate in range(plates) for where in ("in", "ref", "gnd")}
    top, vin, windows = [], [(0.0, inputs[0])], []
    for conversion, (value, code) in enumerate(zip(inputs, codes)):
        start = conversion * period + 10e-9
        vin += [(start - 2e-9, vin[-1][1]), (start - 2e-9 + 1e-10, value)]
        # sampling: the top plate on vcm opens first, then the bottom plates leave the input
        top.append((start + BREAK, start + SAMPLE - 2 * BREAK))
        for plate in range(plates):
            switches[plate, "in"].append((start + BREAK, start + SAMPLE - BREAK))
        for cycle in range(bits):
            trial = bits - 1 - cycle
            edge = start + SAMPLE + cycle * CYCLE
            windows.append((conversion, cycle, edge - 2 * BREAK, edge + CYCLE - 2 * BREAK))
            for plate in range(plates):
                on = plate == trial or (plate > trial and code >> plate & 1 and plate < bits)
                where = "ref" if on else "gnd"
                last = switches[plate, where]
                # keep a plate that stays put on one closed switch across the edge
                if cycle and last and abs(last[-1][1] - (edge - BREAK)) < 1e-12:
                    last[-1] = (last[-1][0], edge + CYCLE - BREAK)
                else:
                    last.append((edge, edge + CYCLE - BREAK))
    lines = ["* 4-bit DAC with ideal switches, charge drawn from vref at each edge",
             ".model ideal sw vt=0.5 vh=0.05 ron=1k roff=1e14",
             f"vref vref 0 {design.vref}", f"vcm vcm 0 {design.vcm}",
             "vin vin 0 pwl(" + " ".join(f"{t:.4e} {v:.6f}" for t, v in vin) + f" {end:.4e} {vin[-1][1]:.6f})",
             f"cp top 0 {design.top_parasitic:.6e}",
             f"vtop ktop 0 pwl({waveform(top, end)})",
             "stop top vcm ktop 0 ideal"]
    nodes = {"in": "vin", "ref": "vref", "gnd": "0"}
    for plate, capacitance in enumerate(design.capacitances):
        lines.append(f"c{plate} top p{plate} {capacitance:.6e}")
        for where in ("in", "ref", "gnd"):
            lines.append(f"v{where}{plate} k{where}{plate} 0 pwl({waveform(switches[plate, where], end)})")
            lines.append(f"s{where}{plate} p{plate} {nodes[where]} k{where}{plate} 0 ideal")
    for conversion, cycle, start, stop in windows:
        lines.append(f".meas tran q_{conversion}_{cycle} integ i(vref) from={start:.6e} to={stop:.6e}")
    lines += [".options reltol=1e-6 abstol=1e-15 chgtol=1e-19", f".tran 0.01n {end:.4e} 0 0.05n", ".end"]
    return "\n".join(lines) + "\n"


def test_load_sequence_against_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # the deck's switches are ideal, so the switches' drains are left out of the load here
    design = designs.load(SAR4, ['switch.drain_capacitance="0 F/m"'])
    assert design.top_parasitic == pytest.approx(40e-15, rel=1e-6, abs=0)
    inputs = [0.02 * design.vref, 0.30 * design.vref, 0.47 * design.vref, 0.53 * design.vref, 0.98 * design.vref]
    codes = [math.floor(value / design.vref * 16) for value in inputs]
    assert codes == [0, 4, 7, 8, 15]
    result = load.sequence(design, inputs)
    assert result.codes.tolist() == codes
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "dac4.cir").write_text(deck(design, inputs, codes))
    run = subprocess.run(["ngspice", "-b", "dac4.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    found = dict(re.findall(r"^(q_\d+_\d+)\s*=\s*([-+0-9.eE]+)\s", run.stdout, re.MULTILINE))
    simulated = np.array([[-float(found[f"q_{c}_{k}"]) for k in range(design.bits)] for c in range(len(inputs))])
    difference = simulated / result.charge - 1
    assert np.abs(difference).max() < 0.005, difference
