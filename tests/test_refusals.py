import pytest

from fusref.arrays import decap
from fusref.arrays.rules import ArrayError


def refused(run_fusref, capsys, *words):
    with pytest.raises(SystemExit) as stop:
        status = run_fusref(*words)
        raise SystemExit(status)
    assert stop.value.code == 2
    assert not list(run_fusref.folder.rglob("*")), "a refused request wrote a file"
    return capsys.readouterr().err


@pytest.mark.parametrize("bits", ["3", "11", "0", "-8"])
def test_bit_count_outside_range(run_fusref, capsys, bits):
    assert "bits" in refused(run_fusref, capsys, "array", "cdac", "--bits", bits)


@pytest.mark.parametrize("cell", ["mim_unit", "cdac", "decap"])
def test_unit_below_capm_minimum(run_fusref, capsys, cell):
    extra = {"cdac": ["--bits", "8"], "decap": ["--capacitance", "20p"]}.get(cell, [])
    assert "unit" in refused(run_fusref, capsys, "array", cell, "--unit", "0.995", *extra)


def test_unit_at_capm_minimum_is_taken(run_fusref):
    assert run_fusref("array", "mim_unit", "--unit", "1.0") == 0


@pytest.mark.parametrize("axis, value", [("--pitch-x", "3.74"), ("--pitch-y", "3.475")])
def test_pitch_below_capm_rules(run_fusref, capsys, axis, value):
    err = refused(run_fusref, capsys, "array", "cdac", "--bits", "8", axis, value)
    assert axis.lstrip("-") in err and "capm" in err


def test_least_pitch_is_taken(run_fusref):
    assert run_fusref("array", "cdac", "--bits", "4", "--pitch-x", "3.745", "--pitch-y", "3.48") == 0


@pytest.mark.parametrize("value", ["0", "-20p", "abc", "nan", "inf", "", "20q"])
def test_capacitance_not_positive_number(run_fusref, capsys, value):
    assert "capacitance" in refused(run_fusref, capsys, "array", "decap", "--capacitance", value)


@pytest.mark.parametrize("words, field", [
    (["array", "cdac", "--bits", "ten"], "--bits"),
    (["array", "cdac", "--bits", "8", "--pitch-x", "wide"], "pitch-x"),
    (["array", "cdac", "--bits", "8", "--pitch-x", "3.7512"], "pitch-x"),
    (["array", "mim_unit", "--unit", "2um"], "unit"),
    (["array", "cdac", "--bits", "8", "--colour", "red"], "--colour"),
    (["array", "cdac"], "--bits"),
    (["array", "decap"], "--capacitance"),
    (["array", "mim_unit", "--bits", "8"], "--bits"),
    (["array", "ring"], "cell"),
])
def test_garbled_option(run_fusref, capsys, words, field):
    assert field in refused(run_fusref, capsys, *words)


@pytest.mark.parametrize("text, farad", [("20p", 20e-12), ("20pF", 20e-12), ("2e-11", 20e-12), ("0.1n", 100e-12)])
def test_capacitance_forms(text, farad):
    assert decap.parse_capacitance(text) == pytest.approx(farad, rel=1e-6, abs=0)


def test_dac_unit_too_small_for_its_met2_lines(run_fusref, capsys):
    err = refused(run_fusref, capsys, "array", "cdac", "--bits", "10", "--unit", "1.1")
    assert "unit" in err and "met2" in err


def test_dac_unit_that_fits_its_met2_lines_is_taken(run_fusref):
    assert run_fusref("array", "cdac", "--bits", "10", "--unit", "1.15") == 0


@pytest.mark.parametrize("gap, fits", [(139, False), (140, True)])
def test_met2_spacing_check(gap, fits):
    from fusref.arrays.cdac import check_spacing
    from fusref.arrays.cell import Box
    wires = [("b1", Box(0, 0, 370, 5000)), ("b2", Box(370 + gap, 0, 740 + gap, 5000)),
             ("b1", Box(200, 4000, 2000, 4370))]
    if fits:
        check_spacing(wires[:2], 140)
        check_spacing(list(reversed(wires[:2])), 140)
    else:
        for order in (wires[:2], list(reversed(wires[:2]))):
            with pytest.raises(ArrayError):
                check_spacing(order, 140)
    # the same net may overlap itself
    check_spacing([wires[0], wires[2]], 140)
