import csv
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from fusref import bias, design, kit, tables
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
DESIGN = ROOT / "designs" / "sar10.toml"
PAIRS = [("tt", 27), ("ss", 125), ("ff", -40), ("ff", 125), ("ss", -40), ("ss", 27), ("ff", 27), ("sf", -40),
         ("sf", 125), ("fs", -40), ("fs", 125)]
# one point a table, (length, vgs, vds), spread over lengths, inversion levels and drain voltages
POINTS = [(0.15, 0.5, 0.1), (0.35, 0.8, 0.5), (0.5, 1.1, 1.0), (1.0, 1.4, 1.8), (0.15, 1.8, 0.02), (0.35, 0.6, 1.5),
          (0.5, 0.9, 0.25)]


def rows_of(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def check_points():
    """{(device, process, temp): (length, vgs, vds)}, two devices at each pair."""
    chosen = {}
    for number, (process, temp) in enumerate(PAIRS):
        for shift, device in enumerate(tables.DEVICES):
            chosen[(device, process, temp)] = POINTS[(number + 3 * shift) % len(POINTS)]
    return chosen


def ramp_capacitance(folder):
    """C_gg per um of an nfet 5 um by 1.0 um at V_GS 1.0 V and V_DS 0 at tt from the gate current of a slow ramp."""
    folder = tables.prepare(folder)
    library = tables.kits.library("sky130A")
    deck = "\n".join([
        "* gate ramp",
        f'.lib "{library}" tt',
        ".temp 27",
        f".option gmin={tables.GMIN:g}",
        "vg g 0 pwl(0 0.99 10n 1.01)",
        "vd d 0 0",
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.1n 10n 0 0.05n",
        "meas tran gate find i(vg) at=5n",
        "let capacitance = -gate / 2e6 / 5",
        "setplot new",
        "let capacitance = tran1.capacitance",
        "wrdata ramp.txt capacitance",
        ".endc",
        ".end", ""])
    tables.ngspice(deck, folder, "ramp")
    return tables.read_records(folder / "ramp.txt", ["capacitance"], 1)[0][0]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Fresh ngspice values at one point of each committed table, one deck a process, and the gate ramp."""
    root = tmp_path_factory.mktemp("tables")
    chosen = check_points()
    work = []
    for process in design.PROCESSES:
        keys = [key for key in chosen if key[1] == process]
        temps = sorted({key[2] for key in keys})
        groups = [tables.Group(device, (chosen[(device, process, temp)][0],), (chosen[(device, process, temp)][2],),
                               (chosen[(device, process, temp)][1],)) for device, _, temp in keys]
        work.append((process, keys, temps, groups))
    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        ramp = pool.submit(ramp_capacitance, root / "ramp")
        runs = [pool.submit(tables.simulate, process, temps, groups, root / process)
                for process, keys, temps, groups in work]
        fresh = {}
        for (process, keys, temps, groups), run in zip(work, runs):
            values = run.result()
            for n, key in enumerate(keys):
                fresh[key] = values[n][temps.index(key[2])][0][0][0]
        return fresh, ramp.result()


def test_committed_tables_cover_the_design():
    pairs = tables.condition_pairs(design.load(DESIGN).conditions)
    assert sorted(pairs) == sorted((process, float(temp)) for process, temp in PAIRS)
    expected = {tables.file_name(device, process, temp) for device in tables.DEVICES for process, temp in pairs}
    expected |= {tables.follower_name(process, temp) for process, temp in pairs}
    expected |= {bias.file_name(process, temp) for process, temp in pairs}
    expected |= {tables.gate_name(process, temp) for process, temp in pairs}
    expected |= {tables.file_name(device, process, temp, 2) for device in tables.DEVICES for process, temp in pairs}
    assert {path.name for path in TABLES.glob("*.csv")} == expected


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("process, temp", PAIRS)
def test_committed_table_is_small_and_names_its_command(device, process, temp):
    path = TABLES / tables.file_name(device, process, temp)
    # 15 V_DS points, seven of them where the pass device works, make a table about 300 KB
    assert path.stat().st_size < 320_000
    assert path.read_text().splitlines()[0] == "# written by: python3 -m fusref tables designs/sar10.toml"
    table = tables.load(device, process, temp, TABLES)
    assert table.lengths == (0.15, 0.35, 0.5, 1.0)
    assert table.vgs[0] == 0 and table.vgs[-1] >= 1.98 and 0.0 in table.vds and 0.02 in table.vds
    assert table.vds[-1] >= 1.98


def test_each_table_matches_a_fresh_run(simulated):
    fresh, _ = simulated
    for (device, process, temp), (length, vgs, vds) in check_points().items():
        table = tables.load(device, process, temp, TABLES)
        stored = (table.current(length, vgs, vds), table.gm(length, vgs, vds), table.gds(length, vgs, vds),
                  table.cgg(length, vgs, vds))
        for name, old, new in zip(("id", "gm", "gds", "cgg"), stored, fresh[(device, process, temp)]):
            assert old == pytest.approx(new, rel=0.01, abs=0), f"{name} of {device} {process} {temp} at {length, vgs, vds}"


def test_cgg_matches_a_gate_ramp(simulated):
    _, ramp = simulated
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    assert table.cgg(1.0, 1.0, 0.0) == pytest.approx(ramp, rel=0.01, abs=0)
    # a hand bound: the oxide alone, 3.9 eps0 / 4.148 nm over 1 um, is 8.3 fF/um
    assert 0.8 * 8.33e-15 < ramp < 1.2 * 8.33e-15


def test_gm_is_the_slope_of_the_current():
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    slope = (table.current(0.35, 0.72, 1.0) - table.current(0.35, 0.68, 1.0)) / 0.04
    assert table.gm(0.35, 0.7, 1.0) == pytest.approx(slope, rel=0.02, abs=0)
    pfet = tables.load("pfet_01v8", "ss", 125, TABLES)
    slope = (pfet.current(0.5, 1.02, 0.5) - pfet.current(0.5, 0.98, 0.5)) / 0.04
    assert pfet.gm(0.5, 1.0, 0.5) == pytest.approx(slope, rel=0.02, abs=0)


def test_gds_is_the_slope_of_the_current_in_triode():
    for device, vgs in (("nfet_01v8", 1.8), ("pfet_01v8", 1.0)):
        table = tables.load(device, "tt", 27, TABLES)
        chord = (table.current(0.15, vgs, 0.02) - table.current(0.15, vgs, 0.0)) / 0.02
        mean = (table.gds(0.15, vgs, 0.0) + table.gds(0.15, vgs, 0.02)) / 2
        assert mean == pytest.approx(chord, rel=0.01, abs=0)


def test_reader_gives_the_grid_values_exactly():
    path = TABLES / "pfet_01v8_ss_m40.csv"
    table = tables.load("pfet_01v8", "ss", -40, TABLES)
    rows = rows_of(path)
    for row in (rows[0], rows[1234], rows[-1]):
        args = (row["length_um"], row["vgs"], row["vds"])
        assert table.current(*args) == pytest.approx(row["id"], rel=1e-12, abs=1e-300)
        assert table.gm(*args) == pytest.approx(row["gm"], rel=1e-12, abs=1e-300)
        assert table.gds(*args) == pytest.approx(row["gds"], rel=1e-12, abs=1e-300)
        assert table.cgg(*args) == pytest.approx(row["cgg"], rel=1e-12, abs=0)


def test_current_is_geometric_in_vgs_and_linear_in_vds():
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    low, high = table.current(0.5, 0.30, 1.0), table.current(0.5, 0.32, 1.0)
    assert table.current(0.5, 0.31, 1.0) == pytest.approx(math.sqrt(low * high), rel=1e-12, abs=0)
    near, far = table.current(0.5, 0.9, 1.0), table.current(0.5, 0.9, 1.2)
    assert table.current(0.5, 0.9, 1.04) == pytest.approx(near + 0.2 * (far - near), rel=1e-12, abs=0)
    low, high = table.cgg(0.5, 0.30, 1.0), table.cgg(0.5, 0.32, 1.0)
    assert table.cgg(0.5, 0.31, 1.0) == pytest.approx((low + high) / 2, rel=1e-12, abs=0)


def test_no_current_is_interpolated_linearly():
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    low, high = table.current(0.15, 1.0, 0.0), table.current(0.15, 1.02, 0.0)
    assert table.current(0.15, 1.01, 0.0) == pytest.approx((low + high) / 2, abs=1e-30)
    assert abs(table.current(0.15, 1.01, 0.0)) < 1e-15


def test_reader_broadcasts():
    table = tables.load("nfet_01v8", "ff", 125, TABLES)
    vgs = np.linspace(0, 1.98, 5)[:, None]
    vds = np.array([0.1, 0.7, 1.2])
    grid = table.current(0.35, vgs, vds)
    assert grid.shape == (5, 3)
    assert grid[2, 1] == table.current(0.35, float(vgs[2, 0]), 0.7)
    assert table.cgg(0.35, vgs, vds).shape == (5, 3)


@pytest.mark.parametrize("device, process, temp", [("nfet_01v8", "tt", 27), ("pfet_01v8", "ff", -40)])
@pytest.mark.parametrize("vgs, vds", [(0.613, 0.7), (0.42, 1.0), (1.0, 0.02), (1.96, 1.98), (0.5, 0.1)])
def test_vgs_at_inverts_the_current(device, process, temp, vgs, vds):
    table = tables.load(device, process, temp, TABLES)
    current = table.current(1.0, vgs, vds)
    assert table.vgs_at(1.0, current, vds) == pytest.approx(vgs, abs=1e-9)


def test_vgs_at_broadcasts_and_rises():
    table = tables.load("pfet_01v8", "tt", 27, TABLES)
    currents = np.array([1e-9, 1e-7, 1e-5])
    found = table.vgs_at(0.35, currents, 0.5)
    assert found.shape == (3,) and np.all(np.diff(found) > 0)
    assert table.current(0.35, found, 0.5) == pytest.approx(currents, rel=1e-9, abs=0)


def test_vgs_at_refuses_an_unreachable_current():
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    top = table.current(0.5, 1.98, 0.5)
    assert table.vgs_at(0.5, top, 0.5) == pytest.approx(1.98, rel=1e-6, abs=0)
    for current in (top * 1.001, table.current(0.5, 0.0, 0.5) * 0.999):
        with pytest.raises(tables.TableError) as error:
            table.vgs_at(0.5, current, 0.5)
        assert error.value.field == "current"
    with pytest.raises(tables.TableError) as error:
        table.vgs_at(0.5, 1e-6, 0.0)
    assert error.value.field == "vds"


def test_vgs_at_uses_only_the_rising_part():
    # at ff and -40 C the pfet of 1.0 um leaks about 2 fA/um at V_SD 1.0 V whatever its gate, up to V_SG 0.28 V
    table = tables.load("pfet_01v8", "ff", -40, TABLES)
    floor = table.current(1.0, 0.1, 1.0)
    assert 1e-15 < floor < 1e-14
    assert 0.28 <= table.vgs_at(1.0, 1.5 * floor, 1.0) < 0.5
    with pytest.raises(tables.TableError) as error:
        table.vgs_at(1.0, 0.9 * floor, 1.0)
    assert error.value.field == "current"


@pytest.mark.parametrize("length", [0.16, 0.151, 0.25, 2.0])
def test_length_not_characterised_is_refused(length):
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    with pytest.raises(tables.TableError) as error:
        table.current(length, 1.0, 0.5)
    assert error.value.field == "length"
    assert table.current(0.15, 1.0, 0.5) > 0


@pytest.mark.parametrize("vgs, vds, field", [(1.99, 0.5, "vgs"), (-0.01, 0.5, "vgs"), (1.0, 1.99, "vds"),
                                             (1.0, -0.01, "vds"), (float("nan"), 0.5, "vgs")])
def test_bias_off_the_table_is_refused(vgs, vds, field):
    table = tables.load("nfet_01v8", "tt", 27, TABLES)
    with pytest.raises(tables.TableError) as error:
        table.gm(0.35, vgs, vds)
    assert error.value.field == field
    assert table.gm(0.35, 1.98, 1.98) > 0 and table.gm(0.35, 0.0, 0.0) is not None


def test_missing_table_is_refused_naming_the_file(tmp_path):
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", 26, TABLES)
    assert "nfet_01v8_tt_26.csv" in str(error.value)
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", 27, tmp_path)
    assert "nfet_01v8_tt_27.csv" in str(error.value)


def test_unknown_kit_is_refused():
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", 27, TABLES, kit="nokit")
    assert error.value.field == "kit" and "nokit" in str(error.value)


@pytest.mark.parametrize("device, process, temp", [("nfet_01v8", "ss", 27), ("nfet_01v8", "tt", 26),
                                                   ("pfet_01v8", "tt", 27)])
def test_table_of_another_device_or_condition_is_refused(tmp_path, device, process, temp):
    # a copy of the tt 27 nfet table under another table's name
    shutil.copy(TABLES / "nfet_01v8_tt_27.csv", tmp_path / tables.file_name(device, process, temp))
    with pytest.raises(tables.TableError) as error:
        tables.load(device, process, temp, tmp_path)
    assert error.value.field == {"nfet_01v8": "process" if process != "tt" else "temp"}.get(device, "device")


@pytest.mark.parametrize("change", ["number", "column", "row", "header", "blank", "nan"])
def test_garbled_table_is_refused(tmp_path, change):
    lines = (TABLES / "nfet_01v8_tt_27.csv").read_text().splitlines()
    at = 500
    if change == "number":
        lines[at] = lines[at].replace(",", ",x", 1)
    elif change == "column":
        lines[at] = lines[at].rsplit(",", 1)[0]
    elif change == "row":
        del lines[at]
    elif change == "header":
        lines[8] = lines[8].replace("gds,cgg", "cgg,gds")
    elif change == "blank":
        lines.insert(at, "")
    else:
        lines[at] = ",".join(lines[at].split(",")[:3] + ["nan"] * 4)
    (tmp_path / "nfet_01v8_tt_27.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", 27, tmp_path)
    assert error.value.field == "table"


def test_process_the_kit_does_not_have_is_refused(tmp_path):
    shutil.copy(TABLES / "nfet_01v8_tt_27.csv", tmp_path / "nfet_01v8_nocorner_27.csv")
    for attempt in (lambda: tables.load("nfet_01v8", "nocorner", 27, tmp_path),
                    lambda: tables.load_follower("nocorner", 27, tmp_path),
                    lambda: tables.characterise("nfet_01v8", "nocorner", 27, tmp_path / "run"),
                    lambda: tables.file_name("pfet_01v8", "nocorner", -40)):
        with pytest.raises(tables.TableError) as error:
            attempt()
        assert error.value.field == "process" and "nocorner" in str(error.value)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("temp", [-40, 125])
def test_skewed_tables_have_the_kit_sense(temp):
    # sf is the fast nfet with the slow pfet, fs the slow nfet with the fast pfet, at both temperature ends
    def current(device, process):
        return tables.load(device, process, temp, TABLES).current(0.5 if device == "nfet_01v8" else 0.35, 0.8, 0.9)

    assert current("nfet_01v8", "sf") > current("nfet_01v8", "ss")
    assert current("pfet_01v8", "sf") < current("pfet_01v8", "ff")
    assert current("nfet_01v8", "fs") < current("nfet_01v8", "ff")
    assert current("pfet_01v8", "fs") > current("pfet_01v8", "ss")


def test_temperatures_name_files():
    assert tables.file_name("pfet_01v8", "ss", -40) == "pfet_01v8_ss_m40.csv"
    assert tables.file_name("nfet_01v8", "ff", 125.0) == "nfet_01v8_ff_125.csv"
    for temp in (27.5, float("nan"), "27"):
        with pytest.raises(tables.TableError):
            tables.file_name("nfet_01v8", "tt", temp)
    assert tables.file_name("nfet_01v8", "sf", -40) == "nfet_01v8_sf_m40.csv"


def test_numbers_keep_four_digits():
    assert tables.number_text(1.23456e-5) == "1.235e-5"
    assert tables.number_text(-9.87654e-15) == "-9.877e-15"
    assert tables.number_text(0.000123456) == "0.0001235"
    assert tables.number_text(2.0e+20) == "2e20"


def test_run_output_that_is_missing_or_garbled_is_refused(tmp_path):
    names = ["i(va_0_0_0)"]
    with pytest.raises(tables.TableError):
        tables.read_records(tmp_path / "none.txt", names, 1)
    path = tmp_path / "run.txt"
    cases = [" g i(va_0_0_0)\n 1.0 2.0\n g i(va_0_0_0)\n",
             " g i(va_0_0_1)\n 1.0 2.0\n",
             " g i(va_0_0_0)\n 1.0 two\n",
             " g i(va_0_0_0)\n 1.0\n",
             " g i(va_0_0_0)\n 1.0 nan\n"]
    for text in cases:
        path.write_text(text)
        with pytest.raises(tables.TableError):
            tables.read_records(path, names, 1)
    path.write_text(" g i(va_0_0_0)\n 1.0 2.5e-3\n")
    assert tables.read_records(path, names, 1) == [[2.5e-3]]


def test_failed_ngspice_run_is_refused(tmp_path):
    folder = tables.prepare(tmp_path / "worker")
    deck = "* no such vector\nr1 a 0 1k\nv1 a 0 1\n.control\nset wr_vecnames\nop\nwrdata out.txt v(b)\n.endc\n.end\n"
    with pytest.raises(tables.TableError) as error:
        tables.ngspice(deck, folder, "broken")
    assert error.value.field == "run"
    tables.ngspice(deck.replace("v(b)", "v(a)"), folder, "working")
    assert tables.read_records(folder / "out.txt", ["v(a)"], 1) == [[1.0]]


def test_signs_that_show_a_wrong_sense_are_refused():
    good = (0.35, 1.0, 0.5, 1e-5, 5e-5, 1e-6, 1e-15)
    tables.check_rows([good], "case")
    for bad in ((0.35, 1.0, 0.5, -1e-5, 5e-5, 1e-6, 1e-15), (0.35, 1.0, 0.5, 1e-5, -5e-5, 1e-6, 1e-15),
                (0.35, 1.0, 0.5, 1e-5, 5e-5, -1e-6, 1e-15), (0.35, 1.0, 0.5, 1e-5, 5e-5, 1e-6, 0.0),
                (0.35, 0.0, 1.0, 1e-9, 5e-5, 1e-6, 1e-15)):
        with pytest.raises(tables.TableError):
            tables.check_rows([bad], "case")


def test_tables_command_refuses_before_writing(tmp_path, capsys):
    folder = tmp_path / "out"
    assert main(["tables", str(DESIGN), "--jobs", "0", "--folder", str(folder)]) == 2
    assert "jobs" in capsys.readouterr().err
    assert main(["tables", str(tmp_path / "none.toml"), "--folder", str(folder)]) == 2
    assert "none.toml" in capsys.readouterr().err
    assert not folder.exists()


def test_tables_command_is_listed():
    done = subprocess.run(["python3", "-m", "fusref", "tables", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "--jobs" in done.stdout and "--folder" in done.stdout


def test_follower_point_against_a_fresh_run(tmp_path):
    # the source of an nfet 5 um by 0.5 um, gate 1.0 V, drain 1.5 V, body on vss, with 5 uA forced out of it
    follower = tables.load_follower("tt", 27, TABLES)
    stored = follower.source(0.5, 1.0, 1e-6)
    (tmp_path / ".spiceinit").write_text(tables.SPICEINIT)
    deck = "\n".join([
        "* follower point", f'.lib "{kit.library()}" tt', ".temp 27", ".option gmin=1e-15",
        "vd d 0 dc 1.5", "vg g 0 dc 1.0", "x1 d g s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1", "is s 0 dc 5e-6",
        ".control", "op", "print v(s)", ".endc", ".end", ""])
    (tmp_path / "point.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "point.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"v\(s\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert done.returncode == 0 and match, done.stdout[-500:]
    assert stored == pytest.approx(float(match.group(1)), abs=1e-3)
    # the body effect: the source sits lower than the table with the body on the source gives
    plain = tables.load("nfet_01v8", "tt", 27, TABLES)
    assert stored < 1.0 - plain.vgs_at(0.5, 1e-6, 0.4) - 0.02


@pytest.mark.parametrize("damage, field", [("# device: nfet_01v8", "device"), ("length_um,vg,id,vs", "table")])
def test_garbled_follower_table_is_refused(tmp_path, damage, field):
    name = tables.follower_name("tt", 27)
    text = (TABLES / name).read_text().replace(damage, damage.replace("nfet", "pfet").replace("vs", "vx"), 1)
    (tmp_path / name).write_text(text)
    with pytest.raises(tables.TableError) as error:
        tables.load_follower("tt", 27, tmp_path)
    assert error.value.field == field


def test_missing_follower_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no such file"):
        tables.load_follower("tt", 27, tmp_path)


def test_follower_table_with_a_row_twice_is_refused(tmp_path):
    # one point given twice and another left out: the count of rows still agrees
    name = tables.follower_name("tt", 27)
    lines = (TABLES / name).read_text().splitlines()
    lines[-1] = lines[-2]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="once"):
        tables.load_follower("tt", 27, tmp_path)


def test_stack_reads_each_table_as_the_table_reads_itself():
    stacked = [tables.load("pfet_01v8", process, temp, TABLES) for process, temp in (("sf", -40), ("ff", 125))]
    stack = tables.Stack(stacked, 0.35)
    # unequal points in both orders of the tables
    for order in (stacked, stacked[::-1]):
        values = tables.Stack(order, 0.35).at([0.0, 0.83], [1.37, 0.55])
        assert list(values) == [order[0].current(0.35, 0.0, 1.37), order[1].current(0.35, 0.83, 0.55)]
    assert stack.at([0.3, 0.3], [0.9, 0.9])[0] != stack.at([0.3, 0.3], [0.9, 0.9])[1]


def test_stack_refuses_another_device_and_a_wrong_count_of_points():
    with pytest.raises(tables.TableError, match="not of pfet_01v8"):
        tables.Stack([tables.load("pfet_01v8", "tt", 27, TABLES), tables.load("nfet_01v8", "tt", 27, TABLES)], 0.35)
    stack = tables.Stack([tables.load("nfet_01v8", "tt", 27, TABLES)], 1.0)
    with pytest.raises(tables.TableError, match="2 points for a stack of 1"):
        stack.at([0.0, 0.1], [0.5, 0.5])
    with pytest.raises(tables.TableError):
        tables.Stack([], 1.0)


def test_gate_tables_hold_the_supplies_of_the_design():
    conditions = design.load(DESIGN).conditions
    for process, temp in tables.condition_pairs(conditions):
        gate = tables.load_gate(process, temp, TABLES)
        assert gate.path.read_text().splitlines()[0] == "# written by: python3 -m fusref tables designs/sar10.toml"
        assert gate.vdds == tuple(sorted({item.vdd for item in conditions
                                          if (item.process, float(item.temp)) == (process, temp)}))
        assert gate.lengths == tables.LENGTHS and tuple(gate.inputs) == tables.GATE_INPUTS
        assert tuple(gate.plates) == tables.GATE_PLATES


def test_gate_point_against_a_fresh_run(tmp_path):
    # an nfet and a pfet 5 um by 0.15 um from vin 0.7 V to a plate at 0.75 V, at ss, -40 C and 1.62 V
    from spice_runs import run_deck
    deck = "\n".join([
        "* gate point", f'.lib "{kit.library()}" ss', ".temp -40", ".option gmin=1e-15",
        "vdd vdd 0 dc 1.62", "vin in 0 dc 0.7", "vplate plate 0 dc 0.75",
        "xn plate vdd in 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1",
        "xp plate 0 in vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        # ngspice's branch current runs into the source's positive node, so the plate drives -i(vplate)
        "let current = -i(vplate) / 5", "setplot new", "let current = op1.current",
        "wrdata edge.txt current", ".endc", ".end", ""])
    fresh = run_deck(deck, tmp_path / "run", ["current"], "ss -40 C", 120)[0]
    stored = tables.load_gate("ss", -40, TABLES).current(0.15, 1.62, 0.7, 0.75)
    assert fresh > 1e-6
    assert stored == pytest.approx(fresh, rel=0.01, abs=0)


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 125, 1.98)])
def test_gate_current_is_none_at_the_input_and_changes_sign_across_it(process, temp, vdd):
    gate = tables.load_gate(process, temp, TABLES)
    # on the grid and between its points, where the bilinear current must stay at the junctions' leakage
    vin = np.linspace(0.01, 0.99, 99)
    for length in tables.LENGTHS:
        assert np.all(np.abs(gate.current(length, vdd, vin, vin)) < 1e-13)
        # at ss, -40 C and 1.62 V the gate of 0.35 um passes only 0.6 nA/um at 10 mV near vin 1.0 V
        assert np.all(gate.current(length, vdd, vin, vin + 0.01) > 1e-12)
        assert np.all(gate.current(length, vdd, vin, vin - 0.01) < -1e-12)
    grid = gate.current(0.15, vdd, np.array(tables.GATE_INPUTS)[:, None], np.array(tables.GATE_PLATES))
    assert grid.shape == (21, 21) and np.all(np.abs(np.diag(grid)) < 1e-13)


def test_gate_reader_gives_the_grid_and_is_bilinear():
    gate = tables.load_gate("sf", -40, TABLES)
    rows = rows_of(TABLES / tables.gate_name("sf", -40))
    for row in (rows[0], rows[777], rows[-1]):
        args = (row["length_um"], row["vdd"], row["vin"], row["vplate"])
        # the top of the grid is reached as a blend of weight 1, which leaves a rounding of 1e-20 A/um
        assert gate.current(*args) == pytest.approx(row["current"], rel=1e-12, abs=1e-18)
    corners = [gate.current(0.35, 1.62, vin, vplate) for vin in (0.3, 0.35) for vplate in (0.5, 0.55)]
    assert gate.current(0.35, 1.62, 0.32, 0.53) == pytest.approx(
        0.6 * (0.4 * corners[0] + 0.6 * corners[1]) + 0.4 * (0.4 * corners[2] + 0.6 * corners[3]), rel=1e-12, abs=0)


@pytest.mark.parametrize("length, vdd, vin, vplate, field", [
    (0.15, 1.8, 0.5, 0.5, "vdd"), (0.15, 1.63, 0.5, 0.5, "vdd"), (0.25, 1.62, 0.5, 0.5, "length"),
    (0.15, 1.62, 1.01, 0.5, "vin"), (0.15, 1.62, -0.01, 0.5, "vin"), (0.15, 1.62, 0.5, 1.05, "vplate"),
    (0.15, 1.62, float("nan"), 0.5, "vin")])
def test_gate_point_off_the_table_is_refused(length, vdd, vin, vplate, field):
    gate = tables.load_gate("ss", -40, TABLES)
    with pytest.raises(tables.TableError) as error:
        gate.current(length, vdd, vin, vplate)
    assert error.value.field == field
    if field == "vdd":
        assert f"{vdd!r} V" in str(error.value) and "(1.62 V)" in str(error.value)
    assert gate.current(0.15, 1.62, 1.0, 0.0) < 0 < gate.current(0.15, 1.62, 0.0, 1.0)


@pytest.mark.parametrize("change, field", [("number", "table"), ("row", "table"), ("twice", "table"),
                                           ("short", "table"), ("header", "table"), ("device", "device"),
                                           ("process", "process")])
def test_garbled_gate_table_is_refused(tmp_path, change, field):
    name = tables.gate_name("ss", -40)
    lines = (TABLES / name).read_text().splitlines()
    at = 300
    if change == "number":
        lines[at] = lines[at].replace(",", ",x", 1)
    elif change == "row":
        del lines[at]
    elif change == "twice":
        lines[at] = lines[at + 1]
    elif change == "short":
        lines = lines[:at]
    elif change == "header":
        lines[8] = lines[8].replace("vin,vplate", "vplate,vin")
    elif change == "device":
        lines[1] = "# device: nfet_01v8"
    else:
        lines[3] = "# process: tt"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError) as error:
        tables.load_gate("ss", -40, tmp_path)
    assert error.value.field == field


def test_missing_gate_table_or_kit_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="gate_ss_m40.csv: no such file"):
        tables.load_gate("ss", -40, tmp_path)
    with pytest.raises(tables.TableError) as error:
        tables.load_gate("ss", -40, TABLES, kit="nokit")
    assert error.value.field == "kit" and "nokit" in str(error.value)


def test_gate_whose_current_does_not_change_sign_is_refused(tmp_path):
    good = [(0.15, 1.62, 0.5, 0.45, -1e-5), (0.15, 1.62, 0.5, 0.5, 1e-15), (0.15, 1.62, 0.5, 0.55, 1e-5)]
    tables.check_gate(good, "case")
    for bad in ((0.15, 1.62, 0.5, 0.45, 1e-5), (0.15, 1.62, 0.5, 0.55, -1e-5), (0.15, 1.62, 0.5, 0.55, 0.0)):
        with pytest.raises(tables.TableError, match=f"vin 0.5 V, vplate {bad[3]:g} V") as error:
            tables.check_gate(good[:1] + [bad], "case")
        assert error.value.field == "current"
    with pytest.raises(tables.TableError) as error:
        tables.characterise_gate("ss", -40, [1.8, 1.62], tmp_path / "run")
    assert error.value.field == "vdd" and not (tmp_path / "run").exists()


def many_finger_current(tmp_path, fingers):
    """ngspice's current per um of a pfet 5 um a finger by 0.15 um, V_SG 1.0 V and V_SD 0.5 V, at sf, -40 C."""
    from spice_runs import run_deck
    width = 5 * fingers
    deck = "\n".join([
        "* pfet in fingers", f'.lib "{kit.library()}" sf', ".temp -40", ".option gmin=1e-15",
        "vs s 0 dc 1.0", "vd d 0 dc 0.5", "vg g 0 dc 0",
        f"x1 d g s s sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf={fingers}",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        f"let current = i(vd) / {width}", "setplot new", "let current = op1.current",
        "wrdata edge.txt current", ".endc", ".end", ""])
    return run_deck(deck, tmp_path / f"nf{fingers}", ["current"], "sf -40 C", 120)[0]


def test_two_finger_table_against_a_fresh_run(tmp_path):
    stored = tables.load("pfet_01v8", "sf", -40, TABLES, fingers=2).current(0.15, 1.0, 0.5)
    assert stored == pytest.approx(many_finger_current(tmp_path, 2), rel=0.01, abs=0)


def test_finger_law_against_a_twelve_finger_run(tmp_path):
    # the law from the tables of one and two fingers, I(12) = I(1) + 2 (I(2) - I(1)) 11/12, against ngspice; at this
    # bias twelve fingers carry about 10 % more per um than one, which the test also holds
    from fusref import buffer
    condition = next(c for c in design.load(DESIGN).conditions if c.name == "sf_cold")
    part = design.Device("pfet_01v8", 60.0, 0.15, 12)
    library = buffer.Library(TABLES)
    single = float(tables.load("pfet_01v8", "sf", -40, TABLES).current(0.15, 1.0, 0.5))
    law = single * buffer.finger_factor(library, "pfet_01v8", condition, part, 1.0, 0.5)
    fresh = many_finger_current(tmp_path, 12)
    assert law == pytest.approx(fresh, rel=0.01, abs=0)
    assert fresh / single == pytest.approx(1.10, abs=0.03)
