"""The sized buffer's own operating-point and AC run against the sizing's table estimates (DR14), and the figure
extraction it uses."""

import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from fusref import calibrate
from fusref import design as designs
from fusref import netlist as netlists
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "build" / "sizing" / "refbuf.json"
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
FIGURES = ("gm_s", "p2_rad_s", "c_d_f")

# Listed misses of the run of the committed sizing, the sizing's estimate against ngspice, no load and 20 uA
# (python3 -m fusref calibrate designs/sar10.toml --compare).
GAIN = "the tables' gate gain and pass-device g_m against the run's operating point"
POLE = ("the run's p2 is where the transconductance's phase has fallen 45 degrees, which holds the push mirror's lag of 1.3 "
        "to 2.7 ns at the corners beside the gate pole, and the tables' p2 is the gate pole alone; the gate pole that the "
        "run's phase fits is 336.4 Mrad/s at tt at no load")
MISSES = {
    ("tt", "p2_rad_s"): f"p2 316.4 against 223 Mrad/s (+41.93 %) and 324.4 against 223.1 Mrad/s (+45.38 %): {POLE}",
    ("ss_hot", "gm_s"): f"G_m 3.312 against 3.206 mS (+3.30 %) at no load: {GAIN}",
    ("ss_hot", "p2_rad_s"): f"p2 352.3 against 247.8 Mrad/s (+42.21 %) and 357.7 against 251.3 Mrad/s (+42.35 %): {POLE}",
    ("ff_cold", "gm_s"): f"G_m 4.114 against 3.889 mS (+5.77 %) at no load, 5.575 against 5.3 mS (+5.19 %) at 20 uA: "
                         f"{GAIN}",
    ("ff_cold", "p2_rad_s"): f"p2 327.3 against 227.5 Mrad/s (+43.86 %) and 326.8 against 226.4 Mrad/s (+44.38 %): "
                             f"{POLE}",
    ("ff_hot", "gm_s"): f"G_m 4.5 against 4.232 mS (+6.32 %) at no load, 5.827 against 5.533 mS (+5.31 %) at 20 uA: "
                        f"{GAIN}",
    ("ff_hot", "p2_rad_s"): f"p2 450.1 against 328.2 Mrad/s (+37.15 %) and 454.9 against 332.4 Mrad/s (+36.86 %): {POLE}",
}

# an ideal buffer for the second simulation: g_m1 into R1 and C1 at the gate, a pass transconductance, R_out
PAIR, GATE_RESISTANCE, GATE_CAPACITANCE, PASS, OUTPUT_RESISTANCE, DECAP = 1e-4, 1e5, 25e-15, 3e-4, 1e6, 70e-12
IDEAL = f"""* ideal buffer of the test: the sense raises the gate, which lowers the pass current into vref
.subckt refbuf vdd vss vref_in en vref vref_sense
gpair gate vss vref_in vref_sense {PAIR:g}
rgate gate vss {GATE_RESISTANCE:g}
cgate gate vss {GATE_CAPACITANCE:g}
gpass vref vss gate vss {PASS:g}
rout vref vss {OUTPUT_RESISTANCE:g}
xdecap vref vss decap
.ends refbuf
"""
IDEAL_DECAP = f".subckt decap vref vss\ncdecap vref vss {DECAP:g}\n.ends decap\n"


@pytest.fixture(scope="module", autouse=True)
def at_root():
    """The design file names its paths from the top of the repository."""
    old = os.getcwd()
    os.chdir(ROOT)
    yield
    os.chdir(old)


@pytest.fixture(scope="module")
def sized():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing: make writes it before the tests run")
    design = designs.load("designs/sar10.toml")
    return design, json.loads(RESULT.read_text())


@pytest.fixture(scope="module")
def netlist(sized, tmp_path_factory):
    """The netlist of the committed sizing, written as fusref netlist writes it."""
    design, data = sized
    path = tmp_path_factory.mktemp("netlist") / "refbuf.spice"
    path.write_text(netlists.refbuf(design, data, "python3 -m fusref netlist designs/sar10.toml").text())
    return path


@pytest.fixture(scope="module")
def calibration(sized, netlist, tmp_path_factory):
    """One ngspice run at each sign-off corner, side by side."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design, _ = sized
    return calibrate.calibrate(design, RESULT, netlist, "cells/decap.spice", tmp_path_factory.mktemp("runs"),
                               CORNERS, jobs=len(CORNERS))


@pytest.fixture(scope="module")
def setting(sized):
    design, data = sized
    return calibrate.sized_buffer(design, data, CORNERS)


@pytest.fixture(scope="module")
def estimated(sized, setting):
    design, data = sized
    return calibrate.estimates(design, data, CORNERS, setting)


def test_the_corners_are_the_sign_off_corners(sized):
    design, _ = sized
    assert CORNERS == tuple(c.name for c in design.conditions if c.kind == "corner")


# only an assertion counts as the listed miss; a run that fails or a missing input still fails the test
@pytest.mark.parametrize("corner,figure", [
    pytest.param(corner, figure, marks=pytest.mark.xfail(raises=AssertionError, strict=True,
                                                         reason=MISSES[(corner, figure)]))
    if (corner, figure) in MISSES else (corner, figure) for corner in CORNERS for figure in FIGURES])
def test_table_estimate_agrees_with_the_run(calibration, estimated, corner, figure):
    rows = [row for row in calibrate.compare(calibration, estimated)
            if row.condition == corner and row.figure == figure]
    assert len(rows) == 2
    far = calibrate.worst(rows)
    assert abs(far.difference) <= calibrate.AGREEMENT, "; ".join(calibrate.row_text(row) for row in rows)


def test_scaled_copy_takes_the_kits_temperature_factor(sized, calibration):
    design, _ = sized
    tt, hot, cold = (calibration["conditions"][name] for name in ("tt", "ss_hot", "ff_cold"))
    # DR13: near 0.78 times the 25 C value at 125 C and 1.17 times at -40 C, with tc1 following the sheet
    assert tt["resistor_factor"] == 1.0
    for entry in (hot, cold):
        tc1, tc2, tnom = calibrate.kits.resistor_coefficients(entry["passives"])
        typical = calibrate.kits.resistor_coefficients("typ")

        def hand(temp, tc1, tc2, tnom):
            return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

        expected = hand(entry["temp"], tc1, tc2, tnom) / hand(25, tc1, tc2, tnom) \
            / (hand(27, *typical) / hand(25, *typical))
        assert entry["resistor_factor"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert hot["resistor_factor"] == pytest.approx(0.78, abs=0.02)
    assert cold["resistor_factor"] == pytest.approx(1.17, abs=0.02)
    for entry in (hot, cold):
        lengths = entry["resistor_lengths_um"]
        assert set(lengths) == {"bias_resistor", "gate_resistor", "flat_resistor", "oneshot_resistor"}
        for value in lengths.values():
            assert value["scaled"] == pytest.approx(value["drawn"] * entry["resistor_factor"], rel=1e-5, abs=0)
    # at tt the two copies are one netlist, and at 125 C the shorter bias resistor gives more current
    for load, _ in calibrate.LOADS:
        for key, value in tt["scaled"][load].items():
            assert value == pytest.approx(tt["unscaled"][load][key], rel=1e-3, abs=1e-9), key
    assert hot["scaled"]["minimum"]["bias_a"] > 1.2 * hot["unscaled"]["minimum"]["bias_a"]


def test_run_records_its_inputs(calibration, netlist):
    assert calibration["sizing"] == str(RESULT)
    assert calibration["netlist"] == str(netlist)
    assert "DR13" in calibration["method"]["resistors"]
    for entry in calibration["conditions"].values():
        for copy in calibrate.COPIES:
            # the 20 uA sink flows through the pass device on top of the bleeder's current
            minimum, maximum = entry[copy]["minimum"], entry[copy]["maximum"]
            assert maximum["pass_a"] - maximum["bleeder_a"] == pytest.approx(20e-6, rel=0.01, abs=0)
            assert minimum["pass_a"] == pytest.approx(minimum["bleeder_a"], rel=1e-3, abs=0)


def test_calibrated_loop_takes_the_runs_figures(setting, calibration):
    buffer_setting, built = setting
    loop = buffer_setting.loop([built])
    measured = {key: [calibration["conditions"][name]["scaled"]["minimum"][key] for name in CORNERS]
                for key in FIGURES}
    small = calibrate.calibrated_loop(loop, measured).small_signal()
    assert small.transconductance == pytest.approx(measured["gm_s"], rel=1e-6, abs=0)
    assert small.gate_pole == pytest.approx(measured["p2_rad_s"], rel=1e-6, abs=0)
    assert small.transconductance / small.crossover == pytest.approx(measured["c_d_f"], rel=1e-9, abs=0)
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.calibrated_loop(loop, {**measured, "p2_rad_s": [10 * value for value in measured["p2_rad_s"]]})
    assert raised.value.field == "p2_rad_s"
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.calibrated_loop(loop, {**measured, "gm_s": 0.0})
    assert raised.value.field == "gm_s"


def test_calibrated_loop_takes_the_gate_pole_and_the_lag(setting, calibration):
    buffer_setting, built = setting
    loop = buffer_setting.loop([built])
    keys = FIGURES + ("gate_pole_rad_s", "mirror_lag_s")
    measured = {key: [calibration["conditions"][name]["scaled"]["minimum"][key] for name in CORNERS] for key in keys}
    calibrated = calibrate.calibrated_loop(loop, measured)
    small = calibrated.small_signal()
    assert small.transconductance == pytest.approx(measured["gm_s"], rel=1e-6, abs=0)
    assert small.gate_pole == pytest.approx(measured["gate_pole_rad_s"], rel=1e-6, abs=0)
    assert calibrated.mirror_lag.tolist() == measured["mirror_lag_s"]
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.calibrated_loop(loop, {**measured, "mirror_lag_s": [-1e-9] * len(CORNERS)})
    assert raised.value.field == "mirror_lag_s"


def lagged_response(frequency, pole, lag, gm=3e-3):
    omega = 2 * np.pi * np.asarray(frequency)
    return gm * (1 + 1 / (1 + 1j * omega * lag)) / 2 / (1 + 1j * omega / pole)


def test_mirror_fit_recovers_a_known_pole_and_lag():
    frequency = np.logspace(3, np.log10(3e8), 200)
    pole, lag, worst = calibrate.mirror_fit(frequency, lagged_response(frequency, 4.7e8, 1.3e-9))
    assert pole == pytest.approx(4.7e8, rel=1e-6, abs=0)
    assert lag == pytest.approx(1.3e-9, rel=1e-6, abs=0)
    assert worst < 1e-6


def test_mirror_fit_of_one_pole_reads_no_lag():
    frequency = np.logspace(3, np.log10(3e8), 200)
    pole, lag, _ = calibrate.mirror_fit(frequency, lagged_response(frequency, 3.2e8, 0.0))
    assert pole == pytest.approx(3.2e8, rel=1e-3, abs=0) and lag == 0.0


@pytest.mark.parametrize("response", [
    # too few points between 1 and 60 degrees of lag
    lambda f: lagged_response(f, 1e12, 0.0),
    # a second pole close by that the lag cannot fit within 2 degrees
    lambda f: lagged_response(f, 4e8, 0.0) / (1 + 2j * np.pi * np.asarray(f) / 4e8) ** 2,
])
def test_mirror_fit_refuses(response):
    frequency = np.logspace(3, np.log10(3e8), 200)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.mirror_fit(frequency, response(frequency))


# the method on an ideal buffer in ngspice, with known figures

@pytest.fixture(scope="module")
def ideal(sized, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design, _ = sized
    folder = tmp_path_factory.mktemp("ideal")
    (folder / "decap.spice").write_text(IDEAL_DECAP)
    factor, lengths, found = calibrate.simulate(design, design.conditions[0], IDEAL, folder / "decap.spice",
                                                folder / "run", [], currents=())
    return folder / "run", factor, lengths, found


def test_ideal_buffer_gives_its_known_figures(ideal):
    _, factor, lengths, found = ideal
    assert factor == 1.0 and lengths == {}
    gm = PAIR * GATE_RESISTANCE * PASS
    loop_gain = gm * OUTPUT_RESISTANCE
    for load, sink in calibrate.LOADS:
        entry = found["scaled"][load]
        assert entry["gm_s"] == pytest.approx(gm, rel=1e-4, abs=0)
        assert entry["gate_gain"] == pytest.approx(PAIR * GATE_RESISTANCE, rel=1e-4, abs=0)
        # p2 in rad/s, not Hz
        assert entry["p2_rad_s"] == pytest.approx(1 / (GATE_RESISTANCE * GATE_CAPACITANCE), rel=2e-3, abs=0)
        assert entry["p2_fit_rad_s"] == pytest.approx(1 / (GATE_RESISTANCE * GATE_CAPACITANCE), rel=2e-3, abs=0)
        assert entry["gain_at_p2"] == pytest.approx(1 / math.sqrt(2), rel=2e-3, abs=0)
        assert entry["c_d_f"] == pytest.approx(DECAP, rel=1e-4, abs=0)
        assert entry["crossover_hz"] == pytest.approx(gm / (2 * math.pi * DECAP), rel=1e-4, abs=0)
        # vref sits below vref_in by (vref_in + sink R_out) / (1 + G_m R_out)
        assert entry["offset_v"] == pytest.approx(-(1.0 + sink * OUTPUT_RESISTANCE) / (1 + loop_gain), rel=1e-4, abs=0)
        assert abs(entry["supply_a"]) < 1e-12


def garbled(ideal, tmp_path, name, change):
    folder = tmp_path / "run"
    shutil.copytree(ideal[0], folder)
    path = folder / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    return folder


@pytest.mark.parametrize("name,change,field", [
    ("small.txt", None, "small.txt"),
    ("operating.txt", None, "operating.txt"),
    ("small.txt", lambda text: text.replace("gm_scaled_minimum", "gx_scaled_minimum"), "gm_scaled_minimum"),
    ("small.txt", lambda text: text.replace(text.splitlines()[-1].split()[1], "nan"), "gm_scaled_minimum"),
    ("operating.txt", lambda text: text.splitlines()[0] + "\n", "operating.txt"),
    ("operating.txt", lambda text: text + text.splitlines()[1] + "\n", "operating.txt"),
])
def test_missing_or_garbled_run_output_is_refused(ideal, tmp_path, name, change, field):
    folder = garbled(ideal, tmp_path, name, change)
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.figures(folder, currents=())
    assert raised.value.field == field


# the figures from known responses

FREQUENCY = np.logspace(3, 9, 301)


def one_pole(gm=3.1e-3, pole=3.8e8):
    return gm / (1 + 1j * 2 * np.pi * FREQUENCY / pole)


def test_one_pole_transconductance_gives_its_gm_and_pole():
    gm, pole, fit, gain = calibrate.transconductance(FREQUENCY, one_pole())
    assert gm == pytest.approx(3.1e-3, rel=1e-6, abs=0)
    assert pole == pytest.approx(3.8e8, rel=1e-3, abs=0)
    assert fit == pytest.approx(3.8e8, rel=1e-4, abs=0)
    assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-3, abs=0)


def test_transconductance_of_the_wrong_sense_or_sweep_is_refused():
    for response in (-one_pole(), one_pole(pole=1e11), one_pole(pole=2e4), one_pole() * np.nan):
        with pytest.raises(calibrate.CalibrationError) as raised:
            calibrate.transconductance(FREQUENCY, response)
        assert raised.value.field == "transconductance"
    with pytest.raises(calibrate.CalibrationError):
        calibrate.transconductance(FREQUENCY[::-1], one_pole()[::-1])


def test_capacitor_gives_its_capacitance_at_the_crossover():
    admittance = 7e-6 + 1j * 2 * np.pi * FREQUENCY * 71.7e-12
    farad, crossover = calibrate.capacitance(FREQUENCY, admittance, 3.1e-3)
    assert farad == pytest.approx(71.7e-12, rel=1e-9, abs=0)
    assert crossover == pytest.approx(3.1e-3 / (2 * np.pi * 71.7e-12), rel=1e-9, abs=0)
    # a capacitance that falls with frequency is read at the crossover, not at the sweep's start
    falling = 1j * 2 * np.pi * FREQUENCY * 70e-12 * (1 + 0.1 * 1e6 / (FREQUENCY + 1e6))
    farad, crossover = calibrate.capacitance(FREQUENCY, falling, 3.1e-3)
    assert farad == pytest.approx(70e-12 * (1 + 0.1 * 1e6 / (crossover + 1e6)), rel=1e-3, abs=0)


def test_admittance_that_is_not_a_capacitor_is_refused():
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.capacitance(FREQUENCY, 1e-5 - 1j * 2 * np.pi * FREQUENCY * 70e-12, 3.1e-3)
    assert raised.value.field == "admittance"
    # a crossover above the sweep
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.capacitance(FREQUENCY, 1j * 2 * np.pi * FREQUENCY * 70e-15, 3.1e-3)
    assert raised.value.field == "admittance"


def test_held_node_just_past_its_limit_is_refused():
    assert calibrate.check_held([0.99 * calibrate.HELD, 0.0], "held") == pytest.approx(0.99 * calibrate.HELD, rel=1e-6, abs=0)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.check_held([0.0, 1.01 * calibrate.HELD * 1j], "held")


def test_gate_gain_of_the_wrong_sense_is_refused():
    assert calibrate.gate_gain([10.0 + 0.1j, 5.0], "gate") == 10.0
    with pytest.raises(calibrate.CalibrationError):
        calibrate.gate_gain([-10.0, 5.0], "gate")


# the comparison

def rows(*differences):
    return [calibrate.Row("tt", load, "gm_s", 1.0 + difference, 1.0)
            for load, difference in zip(("minimum", "maximum", "minimum"), differences)]


def test_worst_row_in_both_orders():
    assert calibrate.worst(rows(0.02, -0.05)).load == "maximum"
    assert calibrate.worst(rows(-0.05, 0.02)).load == "minimum"
    # of equal magnitudes the first
    assert calibrate.worst(rows(0.04, -0.04)).load == "minimum"
    with pytest.raises(calibrate.CalibrationError):
        calibrate.worst([])
    with pytest.raises(calibrate.CalibrationError):
        calibrate.worst(rows(0.01, math.nan))


def test_misses_just_past_the_limit():
    found = calibrate.misses(rows(0.0301, 0.0299, -0.0301))
    assert [row.difference for row in found] == pytest.approx([0.0301, -0.0301], rel=1e-6, abs=0)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.misses(rows(0.01), limit=0.0)


def test_difference_is_the_estimate_against_the_run():
    row = calibrate.Row("tt", "minimum", "p2_rad_s", 3.194e8, 3.815e8)
    assert row.difference == pytest.approx(3.194 / 3.815 - 1, rel=1e-6, abs=0)


# the model header and the netlist

def test_header_combines_process_and_passives_as_the_library_does():
    library = calibrate.kits.library("sky130A")
    sections = calibrate.library_sections(library)

    def absolute(lines):
        return [f'.include "{library.parent / line.split()[1]}"' if line.startswith(".include") else line
                for line in lines]

    assert calibrate.model_header("tt", "typ") == absolute(sections["tt"])
    assert calibrate.model_header("tt", "low") == absolute(sections["ll"])
    assert calibrate.model_header("tt", "high") == absolute(sections["hh"])
    header = "\n".join(calibrate.model_header("ss", "high"))
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice", "corners/ss"):
        assert part in header
    assert "_nom.spice" not in header and "parameters_fet_tt" not in header


def test_header_of_an_unknown_kit_or_passive_corner_is_refused():
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.model_header("tt", "typ", kit="nokit")
    assert raised.value.field == "kit"
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.model_header("tt", "hot")
    assert raised.value.field == "passives"
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.model_header("nokit", "typ")
    assert raised.value.field == "kit"


def test_scaled_netlist_scales_only_the_resistors():
    text = ("* netlist\n.subckt refbuf a b\nXr a b b sky130_fd_pr__res_xhigh_po_0p69 l=10\n"
            "Xm a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1\n.ends refbuf\n")
    scaled, lengths = calibrate.scaled_netlist(text, 0.78)
    assert lengths == {"r": (10.0, 7.8)}
    assert ".subckt refbuf_scaled a b" in scaled and ".ends refbuf_scaled" in scaled
    assert "res_xhigh_po_0p69 l=7.8" in scaled and "nfet_01v8 w=1 l=0.5" in scaled
    with pytest.raises(calibrate.CalibrationError):
        calibrate.scaled_netlist(text.replace("l=10", "l=ten"), 0.78)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.scaled_netlist(text, 0.0)


def test_netlist_of_another_sizing_is_refused(sized, netlist):
    design, data = sized
    text = netlist.read_text()
    calibrate.check_netlist(design, data, text, netlist)
    with pytest.raises(calibrate.CalibrationError) as raised:
        calibrate.check_netlist(design, data, text.replace(" w=", " w=9", 1), netlist)
    assert raised.value.field == "--netlist"


@pytest.mark.parametrize("change,field", [
    (lambda args: args.__setitem__(args.index("--sizing") + 1, "build/sizing/none.json"), "--sizing"),
    (lambda args: args.__setitem__(args.index("--netlist") + 1, "build/cells/none.spice"), "--netlist"),
    (lambda args: args.__setitem__(args.index("--decap") + 1, "cells/none.spice"), "--decap"),
    (lambda args: args.__setitem__(args.index("--out") + 1, args[args.index("--out") + 1][:-len(".json")] + ".txt"),
     "--out"),
    (lambda args: args.extend(["--condition", "nocorner"]), "--condition"),
    (lambda args: args.extend(["--jobs", "0"]), "--jobs"),
])
def test_command_refuses_and_writes_nothing(netlist, tmp_path, capsys, change, field):
    out = tmp_path / "calibration.json"
    args = ["calibrate", "designs/sar10.toml", "--sizing", str(RESULT), "--netlist", str(netlist), "--decap",
            "cells/decap.spice", "--out", str(out), "--runs", str(tmp_path / "runs")]
    change(args)
    asked = Path(args[args.index("--out") + 1])
    assert main(args) == 2
    assert f"error: {field}" in capsys.readouterr().err
    assert not out.exists() and not asked.exists() and not (tmp_path / "runs").exists()


def test_command_writes_the_calibration(netlist, tmp_path, capsys):
    out = tmp_path / "calibration.json"
    assert main(["calibrate", "designs/sar10.toml", "--sizing", str(RESULT), "--netlist", str(netlist),
                 "--out", str(out), "--runs", str(tmp_path / "runs"), "--condition", "tt"]) == 0
    data = json.loads(out.read_text())
    assert data["written_by"].startswith("python3 -m fusref calibrate designs/sar10.toml")
    assert list(data["conditions"]) == ["tt"]
    assert (tmp_path / "runs" / "tt" / "calibrate.cir").is_file()
    assert "tt" in capsys.readouterr().out


def test_model_takes_a_calibration_of_todays_netlist_only(sized, calibration, tmp_path):
    design, data = sized
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(calibration))
    rows = calibrate.measured_rows(path, design, list(CORNERS), data)
    # the run's C_D of refbuf alone, with the switch bank's capacitance on vref that the sizing states
    bank = data["switches"]["vref_farad"]["total"]
    assert rows["c_d_f"][0] == pytest.approx(calibration["conditions"]["tt"]["scaled"]["minimum"]["c_d_f"] + bank,
                                             rel=1e-12, abs=0)
    assert bank > 0
    without = {key: value for key, value in data.items() if key != "switches"}
    with pytest.raises(calibrate.CalibrationError, match="capacitance of the switch bank"):
        calibrate.measured_rows(path, design, list(CORNERS), without)
    stale = dict(calibration, netlist_digest="0" * 64)
    path.write_text(json.dumps(stale))
    with pytest.raises(calibrate.CalibrationError, match="another netlist"):
        calibrate.measured_rows(path, design, list(CORNERS), data)
    with pytest.raises(calibrate.CalibrationError, match="no such file"):
        calibrate.measured_rows(tmp_path / "none.json", design, list(CORNERS), data)
