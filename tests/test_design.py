import math
import tomllib
from pathlib import Path

import pytest

from fusref import design as designs
from fusref import quantity
from fusref.arrays.rules import mim_farad
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
SAR10 = ROOT / "designs" / "sar10.toml"
LIMITS = ROOT / "signoff" / "fusref.limits.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the design files name the limits file from the top of the repository
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("text, unit, value", [
    ("12 MHz", "Hz", 12e6), ("12MHz", "Hz", 12e6), ("83.3 ns", "s", 83.3e-9), ("83.3ns", "s", 83.3e-9),
    ("0.5 V", "V", 0.5), ("0.5V", "V", 0.5), ("2.0 um", "um", 2.0), ("2.0um", "um", 2.0), ("2000 nm", "um", 2.0),
    ("95.57 fF", "F", 95.57e-15), ("95.57fF", "F", 95.57e-15), ("5 fF/um2", "F/m2", 5e-3), ("5fF/um2", "F/m2", 5e-3),
    ("3000 um2", "m2", 3e-9), ("3000um2", "m2", 3e-9), ("1 ms", "s", 1e-3), ("1ms", "s", 1e-3),
    ("50 mV", "V", 0.05), ("50mV", "V", 0.05), ("0.65 LSB", "LSB", 0.65), ("0.65LSB", "LSB", 0.65),
    ("1 fF/um", "F/m", 1e-9), ("1e-3 s", "s", 1e-3), ("-40 mV", "V", -0.04),
])
def test_quantity_forms(text, unit, value):
    assert quantity.read(text, unit) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit, sign, words", [
    ("12 MHz", "s", None, "not in s"), ("0.5 V", "LSB", None, "not in LSB"), ("5 fF/um2", "F", None, "not in F"),
    ("12", "Hz", None, "no unit"), (12.0, "Hz", None, "needs a unit"), (12, "Hz", None, "needs a unit"),
    (True, "V", None, "needs a unit"), ("nan V", "V", None, "finite"), ("inf Hz", "Hz", None, "finite"),
    ("-12 MHz", "Hz", "positive", "above zero"), ("0 Hz", "Hz", "positive", "above zero"),
    ("-1 fF", "F", "nonnegative", "negative"), ("12 MHz MHz", "Hz", None, "unknown unit"),
    ("12 mLSB", "LSB", None, "unknown unit"), ("", "V", None, "not a number"), ("V", "V", None, "not a number"),
])
def test_quantity_refused(text, unit, sign, words):
    with pytest.raises(quantity.QuantityError) as caught:
        quantity.read(text, unit, sign)
    assert words in str(caught.value)


def test_zero_is_taken_where_the_field_allows_it():
    assert quantity.read("0 fF", "F", "nonnegative") == 0


def test_spice_numbers_still_read():
    assert quantity.parse("20p") == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert quantity.parse("20 p") is None


def test_default_design():
    design = designs.load(SAR10)
    assert design.bits == 10 and design.kit == "sky130A"
    assert design.unit_farad == pytest.approx(mim_farad(2.0, 2.0) + 0.5455e-15, rel=1e-12, abs=0)
    assert design.capacitances[9] == pytest.approx(512 * design.unit_farad, rel=1e-6, abs=0)
    assert design.capacitances[-1] == design.unit_farad and len(design.capacitances) == 11
    assert design.total_capacitance == pytest.approx(1024 * design.unit_farad, rel=1e-6, abs=0)
    assert design.top_parasitic == pytest.approx(95.57e-15, rel=1e-6, abs=0)
    assert "make coupling" in design.parasitic_run
    assert design.bit_period == pytest.approx(1 / 12e6, rel=1e-6, abs=0)
    assert design.conversion_period == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert design.decision_delay == pytest.approx(1 / 12e6 - 5e-9, rel=1e-6, abs=0)
    assert (design.vcm, design.vref, design.vdd) == (0.5, 1.0, 1.8)
    assert design.lsb == pytest.approx(1 / 1024, rel=1e-6, abs=0)
    assert design.sizing.error_target == pytest.approx(0.65 / 1024, rel=1e-6, abs=0)
    assert design.sizing.mos_cap_density == pytest.approx(5e-3, rel=1e-6, abs=0)
    assert design.sizing.buffer_area == pytest.approx(3000e-12, rel=1e-6, abs=0)
    assert design.sizing.boost_span == (0.6, 1.54)


def test_conditions_come_from_the_limits_file_then_the_crossings():
    design = designs.load(SAR10)
    limits = tomllib.loads(LIMITS.read_text())
    corners = [c for c in design.conditions if c.kind == "corner"]
    assert [c.name for c in corners] == [row["name"] for row in limits["corner"]]
    assert [c.vdd for c in corners] == [row["vdd"] for row in limits["corner"]]
    assert [c.passives for c in corners] == [row.get("res", "typ") for row in limits["corner"]]
    assert design.conditions[:len(corners)] == corners
    crossings = [(c.name, c.process, c.vdd, c.temp, c.passives) for c in design.conditions[len(corners):]]
    assert crossings == [
        ("ss_cold", "ss", 1.62, -40, "high"), ("ff_hot_low", "ff", 1.62, 125, "low"),
        ("ss_hot_low", "ss", 1.62, 125, "low"), ("ss_room_low", "ss", 1.80, 27, "low"),
        ("ss_room_high", "ss", 1.80, 27, "high"), ("ff_room_low", "ff", 1.80, 27, "low"),
        ("ff_room_high", "ff", 1.80, 27, "high"), ("sf_cold", "sf", 1.62, -40, "high"),
        ("sf_hot", "sf", 1.98, 125, "low"), ("fs_cold", "fs", 1.62, -40, "high"), ("fs_hot", "fs", 1.62, 125, "low")]
    rows = {row["name"]: (row.get("min"), row.get("max"), row["unit"]) for row in limits["spec"]}
    assert design.limits == rows


def test_switch_rule_holds_the_designers_choices():
    design = designs.load(SAR10)
    rule = design.switch_rule
    assert design.switches == {}
    assert rule.lengths == {kind: pytest.approx(0.15, rel=1e-9, abs=0) for kind in designs.DEVICES}
    assert (rule.least_width, rule.greatest_width, rule.greatest_input_width, rule.finger_width) == (
        pytest.approx(0.42, rel=1e-9, abs=0), pytest.approx(400, rel=1e-9, abs=0), pytest.approx(10, rel=1e-9, abs=0),
        pytest.approx(5, rel=1e-9, abs=0))
    assert rule.target == pytest.approx(0.1 / 1024, rel=1e-9, abs=0)
    assert rule.fixed == {}


def test_a_file_that_fixes_every_device_has_its_bank():
    design = designs.load(ROOT / "tests" / "cases" / "sar4.toml")
    assert sorted(design.switches) == ["b0", "b1", "b2", "b3", "bt"]
    assert design.switches["bt"].reference is None
    assert design.switches["b3"].reference.kind == "pfet_01v8"


def test_a_fixed_device_is_kept_and_the_rest_left_to_the_sizing(tmp_path):
    path = garbled(tmp_path, 'settle_target = "0.1 LSB"\n',
                   'settle_target = "0.1 LSB"\n\n[switch.b9]\nreference = { w = "20 um", l = "0.15 um", fingers = 4 }\n')
    design = designs.load(path)
    assert design.switches == {}
    assert design.switch_rule.fixed["b9"]["reference"].w == pytest.approx(20, rel=1e-9, abs=0)


@pytest.mark.parametrize("entry, field", [
    ({"reference": {"device": "pfet_01v8", "w": 0.0, "l": 0.15, "fingers": 1}}, "switches.b0.reference"),
    ({"reference": {"device": "pfet_01v8", "w": -1.0, "l": 0.15, "fingers": 1}}, "switches.b0.reference"),
    ({"reference": {"device": "pfet_01v8", "w": 1.0, "l": 0.15, "fingers": 0}}, "switches.b0.reference"),
    ({"reference": {"device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}}, "switches.b0.reference"),
    ({"reference": None}, "switches.b0"),
])
def test_a_bank_with_a_size_not_above_zero_or_a_wrong_device_is_refused(entry, field):
    part = {"w": 1.0, "l": 0.15, "fingers": 1}
    good = {"reference": dict(part, device="pfet_01v8"), "ground": dict(part, device="nfet_01v8"),
            "input_nfet": dict(part, device="nfet_01v8"), "input_pfet": dict(part, device="pfet_01v8")}
    entries = {f"b{k}": dict(good) for k in range(10)}
    entries["bt"] = {key: value for key, value in good.items() if key != "reference"}
    designs.bank(entries, 10)
    entries["b0"] = dict(good, **entry)
    if entry == {"reference": None}:
        del entries["b0"]["reference"]
    with pytest.raises(designs.DesignError) as caught:
        designs.bank(entries, 10)
    assert caught.value.field == field


def test_overrides_are_read_like_the_file():
    design = designs.load(SAR10, ["converter.clock=10 MHz", "sizing.pole_ratio=5", 'converter.vcm="0.6 V"'])
    assert design.clock == pytest.approx(10e6, rel=1e-6, abs=0) and design.sizing.pole_ratio == 5.0 and design.vcm == 0.6


@pytest.mark.parametrize("before_end, taken", [("83.3 ns", True), ("83.34 ns", False)])
def test_decision_just_inside_the_bit_cycle(before_end, taken):
    # with no break before make, which would otherwise end after so early a decision
    overrides = [f"converter.decision_before_end={before_end}", "converter.break_before_make=0 ns"]
    if taken:
        assert designs.load(SAR10, overrides).decision_delay == pytest.approx(1 / 12e6 - 83.3e-9, rel=1e-6, abs=0)
    else:
        with pytest.raises(designs.DesignError) as caught:
            designs.load(SAR10, overrides)
        assert caught.value.field == "converter.decision_before_end"


@pytest.mark.parametrize("gap, taken", [("78.3 ns", True), ("78.34 ns", False)])
def test_break_before_make_ends_before_the_decision(gap, taken):
    # the decision instant lies 83.333 - 5 = 78.333 ns after the edge
    overrides = [f"converter.break_before_make={gap}"]
    if taken:
        assert designs.load(SAR10, overrides).break_before_make == pytest.approx(78.3e-9, rel=1e-6, abs=0)
    else:
        with pytest.raises(designs.DesignError) as caught:
            designs.load(SAR10, overrides)
        assert caught.value.field == "converter.break_before_make"


@pytest.mark.parametrize("side, taken", [("0.995 um", False), ("1.0 um", True), ("30 um", True), ("30.005 um", False)])
def test_unit_inside_the_cap_mim_range(side, taken):
    overrides = [f"converter.unit={side}"]
    if taken:
        assert designs.load(SAR10, overrides).unit_side == pytest.approx(float(side.split()[0]), rel=1e-6, abs=0)
    else:
        with pytest.raises(designs.DesignError) as caught:
            designs.load(SAR10, overrides)
        assert caught.value.field == "converter.unit"


def garbled(tmp_path, old, new, count=1):
    text = SAR10.read_text()
    assert old in text
    path = tmp_path / "design" / "garbled.toml"
    path.parent.mkdir()
    path.write_text(text.replace(old, new, count))
    return path


def refused(tmp_path, capsys, path, *words):
    out = tmp_path / "out"
    out.mkdir()
    status = main(["load", str(path), "--out", str(out / "edges.csv"), *words])
    assert status == 2
    assert not list(out.iterdir()), "a refused request wrote a file"
    return capsys.readouterr().err


@pytest.mark.parametrize("old, new, field", [
    ('clock = "12 MHz"', 'clock = "12 ms"', "converter.clock"),
    ('clock = "12 MHz"', 'clock = "-12 MHz"', "converter.clock"),
    ('clock = "12 MHz"', 'clock = "0 MHz"', "converter.clock"),
    ('clock = "12 MHz"', "clock = 12e6", "converter.clock"),
    ('clock = "12 MHz"', 'clock = "nan MHz"', "converter.clock"),
    ('clock = "12 MHz"', "", "converter.clock"),
    ('clock = "12 MHz"', 'clock = "12 MHz"\ncolour = "red"', "converter.colour"),
    ('vref = "1.0 V"', 'vref = "1.0 LSB"', "converter.vref"),
    ('top_parasitic = "95.57 fF"', 'top_parasitic = "-95.57 fF"', "converter.top_parasitic"),
    ('bottom_ground = ["3.96 fF", ', 'bottom_ground = [', "converter.bottom_ground"),
    ('bottom_ground = ["3.96 fF", ', 'bottom_ground = ["-3.96 fF", ', "converter.bottom_ground"),
    ('["b0", "b1", "7.63 fF"]', '["b0", "b10", "7.63 fF"]', "converter.bottom_coupling"),
    ('["b0", "b1", "7.63 fF"]', '["b0", "b0", "7.63 fF"]', "converter.bottom_coupling"),
    ('["b0", "b1", "7.63 fF"]', '["b0", "b1"]', "converter.bottom_coupling"),
    ('["b0", "b1", "7.63 fF"]', '["b0", "b1", "7.63 fV"]', "converter.bottom_coupling"),
    ('break_before_make = "0.5 ns"', 'break_before_make = "-0.5 ns"', "converter.break_before_make"),
    ("resolution = 10", "resolution = 10.0", "converter.resolution"),
    ("resolution = 10", "resolution = 1", "converter.resolution"),
    ('kit = "sky130A"', 'kit = "nokit"', "kit"),
    ('limits = "signoff/fusref.limits.toml"', 'limits = "signoff/absent.limits.toml"', "limits"),
    ('limits = "signoff/fusref.limits.toml"', 'limits = "designs/sar10.toml"', "limits.corner"),
    ('process = "ss"', 'process = "nocorner"', "crossing.ss_cold.process"),
    ('res = "high"\ncap = "high"', 'res = "high"\ncap = "low"', "crossing.ss_cold.cap"),
    ('res = "high"\ncap = "high"', 'res = "high"', "crossing.ss_cold.cap"),
    ('name = "ff_hot_low"', 'name = "tt"', "crossing.tt.name"),
    ("vdd = 1.62", 'vdd = "1.62 V"', "crossing.ss_cold.vdd"),
    ('settle_target = "0.1 LSB"\n', 'settle_target = "0.1 LSB"\n\n[switch.b13]\n', "switch.b13"),
    ('settle_target = "0.1 LSB"\n',
     'settle_target = "0.1 LSB"\n\n[switch.bt]\nreference = { w = "0.42 um", l = "0.15 um", fingers = 1 }\n',
     "switch.bt.reference"),
    ('settle_target = "0.1 LSB"\n',
     'settle_target = "0.1 LSB"\n\n[switch.b9]\nreference = { w = "59.14 nF", l = "0.15 um", fingers = 12 }\n',
     "switch.b9.reference.w"),
    ('settle_target = "0.1 LSB"\n',
     'settle_target = "0.1 LSB"\n\n[switch.b9]\nreference = { w = "59.14 um", l = "0.145 um", fingers = 12 }\n',
     "switch.b9.reference.l"),
    ('settle_target = "0.1 LSB"\n',
     'settle_target = "0.1 LSB"\n\n[switch.b9]\nreference = { w = "59.14 um", l = "0.15 um", fingers = 200 }\n',
     "switch.b9.reference.w"),
    ('settle_target = "0.1 LSB"', 'settle_target = "0.1 mV"', "switch.settle_target"),
    ('greatest_width = "400 um"', 'greatest_width = "0.4 um"', "switch.greatest_width"),
    ('greatest_input_width = "10 um"', 'greatest_input_width = "0.41 um"', "switch.greatest_input_width"),
    ('least_width = "0.42 um"', 'least_width = "0.41 um"', "switch.least_width"),
    ('input_pfet = "0.15 um" }', 'input_pfet = "0.145 um" }', "switch.length.input_pfet"),
    (', input_pfet = "0.15 um" }', ' }', "switch.length.input_pfet"),
    ('finger_width = "5 um"', 'finger_width = "0.2 um"', "switch.finger_width"),
    ("ground_ratio = 0.25", "ground_ratio = 1.01", "switch.ground_ratio"),
    ("ground_ratio = 0.25", 'ground_ratio = "0.25"', "switch.ground_ratio"),
    ('drain_capacitance = "0.43 fF/um"', 'drain_capacitance = "0.43 fF"', "switch.drain_capacitance"),
    ('error_target = "0.65 LSB"', 'error_target = "0.65 mV"', "sizing.error_target"),
    ('mos_cap_density = "5 fF/um2"', 'mos_cap_density = "5 fF/um"', "sizing.mos_cap_density"),
    ("sine_cycles = 31", "sine_cycles = 32", "sizing.sine_cycles"),
    ("boost_span = [0.6, 1.54]", "boost_span = [1.54, 0.6]", "sizing.boost_span"),
    ("pole_ratio = 4.5", 'pole_ratio = "4.5"', "sizing.pole_ratio"),
])
def test_garbled_design_file_is_refused(tmp_path, capsys, old, new, field):
    err = refused(tmp_path, capsys, garbled(tmp_path, old, new), "--ramp", "16")
    assert err.startswith(f"fusref: error: {field}: "), err


def test_file_that_is_not_toml_is_refused(tmp_path, capsys):
    path = garbled(tmp_path, "[converter]", "[converter")
    err = refused(tmp_path, capsys, path)
    assert err.startswith(f"fusref: error: {path}: ") and "not a TOML file" in err


def test_missing_design_file_is_refused(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    err = refused(tmp_path, capsys, path)
    assert err.startswith(f"fusref: error: {path}: no such file")


@pytest.mark.parametrize("words, field", [
    (["--sine", "1024", "32"], "sine"),
    (["--sine", "1024", "512"], "sine"),
    (["--ramp", "0"], "ramp"),
    (["--set", "converter.clock"], "--set"),
    (["--set", "=5"], "--set"),
    (["--set", "converter.clock=-10 MHz"], "converter.clock"),
    (["--set", "converter.clock=10"], "converter.clock"),
    (["--set", "converter.colour=red"], "converter.colour"),
    (["--set", "kit.name=sky130A"], "kit"),
])
def test_garbled_option_is_refused(tmp_path, capsys, words, field):
    err = refused(tmp_path, capsys, SAR10, *words)
    assert err.startswith(f"fusref: error: {field}: "), err


def test_output_that_is_not_a_csv_file_is_refused(tmp_path, capsys):
    assert main(["load", str(SAR10), "--ramp", "16", "--out", str(tmp_path / "edges.txt")]) == 2
    assert capsys.readouterr().err.startswith("fusref: error: --out: ")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("words", [["--ramp", "ten"], ["--ramp", "4", "--sine", "16", "3"], ["--sine", "16"]])
def test_option_that_argparse_refuses(tmp_path, capsys, words):
    with pytest.raises(SystemExit) as stop:
        main(["load", str(SAR10), "--out", str(tmp_path / "edges.csv"), *words])
    assert stop.value.code == 2
    assert not list(tmp_path.iterdir())
    err = capsys.readouterr().err
    assert "--ramp" in err or "--sine" in err


def test_help(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["load", "--help"])
    assert stop.value.code == 0
    assert "--set SECTION.KEY=VALUE" in capsys.readouterr().out
