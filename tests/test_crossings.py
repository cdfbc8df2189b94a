"""The table of make crossings read from cut-down run folders in the form that signoff sim writes."""

import shutil
from pathlib import Path

import pytest

from fusref import crossings, design
from fusref.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = "tests/cases/crossings/crossings.toml"

EXPECTED = """\
condition  law      sar.ref_error_mv  wake.settle_us  sar.active_ua  wake.sleep_ua   loop.pm_min_deg  loop.dc_error_mv       sar.model_error_pct
limit               at most 0.98      at most 2       at most 150    at most 1       at least 45      from -2 to 2, stretch  at most 30
tt         ngspice  0.519 met         0.662 met       69.7 met       0.0001 met      83.77 met        -1.058 met             11.1 met
tt         kit      0.519 met         0.662 met       69.7 met       0.0001 met      -                -                      -
ss_cold    ngspice  0.85123 met       1.495 met       48.087 met     6.9449e-05 met  85.544 met       -1.9652 met            6.9 met
ss_cold    kit      1.019 missed      0.995 met       56.6 met       6.9449e-05 met  -                -                      -
sf_hot     ngspice  0.123 met         0.745 met       114.3 met      0.0089 met      83.007 met       -0.66815 met           9.9 met
sf_hot     kit      0.1201 met        0.662 met       149.4 met      0.0091 met      -                -                      -

worst condition of each figure
figure               limit                  worst    condition  law      status
sar.ref_error_mv     at most 0.98           1.019    ss_cold    kit      missed
wake.settle_us       at most 2              1.495    ss_cold    ngspice  met
sar.active_ua        at most 150            149.4    sf_hot     kit      met
wake.sleep_ua        at most 1              0.0091   sf_hot     kit      met
loop.pm_min_deg      at least 45            83.007   sf_hot     ngspice  met
loop.dc_error_mv     from -2 to 2, stretch  -1.9652  ss_cold    ngspice  met (stretch)
sar.model_error_pct  at most 30             11.1     tt         ngspice  met

"""


@pytest.fixture
def runs(here, tmp_path):
    """A copy of the good runs, for a test to change one line or folder of."""
    shutil.copytree(CASES / "good", tmp_path / "runs")
    return tmp_path / "runs"


def change(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def refused(capsys, runs):
    assert main(["crossings", "--config", CONFIG, "--runs", str(runs)]) == 2
    out, err = capsys.readouterr()
    assert not out
    return err


def test_good_runs_read_as_the_hand_table(here, capsys):
    assert main(["crossings", "--config", CONFIG, "--runs", str(CASES / "good")]) == 1
    out = capsys.readouterr().out
    assert out.startswith(EXPECTED)
    assert "compares the model of the ngspice law with another circuit" in out
    assert out.splitlines()[-1].startswith("1 of 6 binding figures miss")


@pytest.mark.parametrize("row, text, status", [
    ("ref_error", "0.9801", "missed"), ("ref_error", "0.98", "met"), ("ref_error", "0.9799", "met"),
    ("pm_min_load", "44.99", "missed"), ("pm_min_load", "45", "met"), ("pm_min_load", "45.01", "met"),
])
def test_a_figure_at_its_limit(runs, row, text, status):
    values = runs / "ngspice" / "spec" / "values.csv"
    old = next(line for line in values.read_text().splitlines() if line.startswith(f"{row},sf_hot,"))
    change(values, old, f"{row},sf_hot,{text},{old.split(',')[3]},schematic")
    limits, lines = crossings.collect(CONFIG, runs)
    line = next(line for line in lines if (line.condition, line.law) == ("sf_hot", "ngspice"))
    assert crossings.cell(limits[row], line) == f"{text} {status}"


@pytest.mark.parametrize("limit, better, worse", [
    (crossings.Limit("ref_error", "sar.ref_error_mv", None, 0.98, "mV"), 0.5, 0.6),
    (crossings.Limit("pm_min_load", "loop.pm_min_deg", 45, None, "deg"), 80.0, 70.0),
    (crossings.Limit("dc_error", "loop.dc_error_mv", -2, 2, "mV", True), 1.5, -1.9),
])
def test_worst_condition(limit, better, worse):
    first = crossings.Line("ss_cold", "ngspice", {limit.row: better})
    second = crossings.Line("sf_hot", "kit", {limit.row: worse})
    assert crossings.worst(limit, [first, second]) is second
    assert crossings.worst(limit, [second, first]) is second


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_of_a_row_within_reach(order):
    # ngspice's law only, the conditions out of reach left out, in both orders of the lines
    limits = {"enable_time": crossings.Limit("enable_time", "wake.settle_us", None, 2.0, "us")}
    lines = [crossings.Line("ss_hot", "ngspice", {"enable_time": 1.7}),
             crossings.Line("tt", "ngspice", {"enable_time": 1.2}),
             crossings.Line("sf_cold", "ngspice", {"enable_time": 2.5}),
             crossings.Line("tt", "kit", {"enable_time": 1.9})][::order]
    assert crossings.worst_condition(limits, lines, "enable_time", ("sf_cold",)) == "ss_hot"
    assert crossings.worst_condition(limits, lines, "enable_time") == "sf_cold"


def test_worst_condition_of_an_unknown_row_or_of_no_line_fails():
    limits = {"enable_time": crossings.Limit("enable_time", "wake.settle_us", None, 2.0, "us")}
    lines = [crossings.Line("sf_cold", "ngspice", {"enable_time": 2.5})]
    with pytest.raises(crossings.CrossingsError, match="--worst"):
        crossings.worst_condition(limits, lines, "ref_error")
    with pytest.raises(crossings.CrossingsError, match="--worst"):
        crossings.worst_condition(limits, lines, "enable_time", ("sf_cold",))


def test_missing_run_folder_refused(runs, capsys):
    shutil.rmtree(runs / "kit" / "sf_hot" / "sim")
    err = refused(capsys, runs)
    assert err.startswith("fusref: error: --runs: ") and "kit/sf_hot/sim: no such folder" in err


def test_missing_figure_refused(runs, capsys):
    change(runs / "ngspice" / "spec" / "values.csv", "enable_time,sf_hot,0.745,us,schematic\n", "")
    err = refused(capsys, runs)
    assert err.startswith("fusref: error: wake.settle_us: ") and "ngspice/spec/values.csv" in err and "sf_hot" in err


@pytest.mark.parametrize("text", ["none", "nan", "inf", ""])
def test_garbled_figure_refused(runs, capsys, text):
    change(runs / "kit" / "ss_cold" / "sim" / "spec" / "values.csv", "pd_current,ss_cold,6.94489e-05,",
           f"pd_current,ss_cold,{text},")
    err = refused(capsys, runs)
    assert err.startswith("fusref: error: wake.sleep_ua: ") and "kit/ss_cold/sim/spec/values.csv" in err


def test_condition_with_no_runs_refused(runs, capsys):
    values = runs / "ngspice" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if ",ss_cold," not in line))
    assert refused(capsys, runs).startswith("fusref: error: ss_cold: ")


def test_conditions_are_every_condition_of_the_design_file(here, capsys):
    assert main(["crossings", "--list"]) == 0
    names = capsys.readouterr().out.split()
    assert names == [item.name for item in design.load("designs/sar10.toml").conditions]
    assert len(names) == 15 and names[:4] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
