"""The constant-gm cell's tables and the kit's res_xhigh_po formula that sizes its resistors."""

import math
import re
import shutil
from pathlib import Path

import pytest

from fusref import bias, buffer, design, kit, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
DESIGN = ROOT / "designs" / "sar10.toml"


@pytest.fixture(scope="module")
def parts():
    library = buffer.Library(TABLES)
    return buffer.bias_geometry(library, design.load(DESIGN).conditions[0])


def copy_table(tmp_path, edit=None):
    text = (TABLES / bias.file_name("tt", 27)).read_text()
    if edit:
        text = edit(text)
    (tmp_path / bias.file_name("tt", 27)).write_text(text)
    return tmp_path


def test_resistor_slope_is_the_sheet_over_the_effective_width():
    # the kit's rbody0 is rs (l - 0.0592) / (w - 0.056) at w 0.69 um, with rs 2000 ohm at typical passives
    slope, rest = kit.resistor_terms(0.69)
    assert slope == pytest.approx(2000 / (0.69 - 0.056), rel=1e-9, abs=0)
    # two heads of 188.2 / (weff + 1.41) less the 0.0592 um the body loses
    assert rest == pytest.approx(2 * 188.2 / (0.634 + 1.41) - 0.0592 * slope, abs=1e-6)


def test_narrow_resistor_has_the_current_crowding_term():
    slope, _ = kit.resistor_terms(0.35)
    assert slope == pytest.approx(2000 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35)), rel=1e-9, abs=0)


@pytest.mark.parametrize("ohm", [0.0, -100.0, float("nan")])
def test_resistor_length_refuses_a_resistance_that_is_not_positive(ohm):
    with pytest.raises(kit.KitError, match="resistance"):
        kit.resistor_length(ohm, 0.35)


def test_resistor_length_reads_back_its_resistance():
    slope, rest = kit.resistor_terms(0.69)
    length = kit.resistor_length(32285.8, 0.69)
    assert slope * length + rest == pytest.approx(32285.8, abs=slope * 0.005)


def test_table_gives_the_design_current_at_the_sized_resistor(parts):
    cells, _ = parts
    table = bias.load("tt", 27, cells, TABLES)
    ohm = table.resistance(1.8, 2.5e-6)
    current, vgs, vsg = table.at(1.8, ohm)
    assert current == pytest.approx(2.5e-6, rel=1e-9, abs=0)
    assert 0.3 < vgs < 1.0 and 0.5 < vsg < 1.5


def test_table_interpolates_geometrically_between_rows(parts, tmp_path):
    cells, _ = parts
    table = bias.load("tt", 27, cells, TABLES)
    ohms, values = table.supplies[1.8]
    middle = math.sqrt(ohms[10] * ohms[11])
    current, _, _ = table.at(1.8, middle)
    assert current == pytest.approx(math.sqrt(values[10, 0] * values[11, 0]), rel=1e-9, abs=0)


def test_table_refuses_a_supply_it_does_not_hold(parts):
    with pytest.raises(tables.TableError, match="vdd"):
        bias.load("tt", 27, parts[0], TABLES).at(1.62, 30e3)


def test_table_refuses_a_resistance_off_its_span(parts):
    with pytest.raises(tables.TableError, match="ohm"):
        bias.load("tt", 27, parts[0], TABLES).at(1.8, 1.0)


def test_table_refuses_a_missing_file(parts, tmp_path):
    with pytest.raises(tables.TableError, match="no such file"):
        bias.load("tt", 27, parts[0], tmp_path)


def test_table_refuses_a_garbled_line(parts, tmp_path):
    folder = copy_table(tmp_path, lambda text: text.replace("\n1.8,", "\n1.8;", 1))
    with pytest.raises(tables.TableError, match="cannot read"):
        bias.load("tt", 27, parts[0], folder)


def test_table_refuses_other_sizes(parts, tmp_path):
    folder = copy_table(tmp_path, lambda text: re.sub(r"bias_diode [0-9.]+/", "bias_diode 99.9/", text))
    with pytest.raises(tables.TableError, match="cell"):
        bias.load("tt", 27, parts[0], folder)


def test_table_refuses_a_current_that_rises_with_the_resistor(parts, tmp_path):
    def swap(text):
        lines = text.splitlines()
        header = next(i for i, line in enumerate(lines) if line.startswith("vdd,"))
        first, second = lines[header + 1].split(","), lines[header + 2].split(",")
        first[2], second[2] = second[2], first[2]
        lines[header + 1], lines[header + 2] = ",".join(first), ",".join(second)
        return "\n".join(lines) + "\n"
    with pytest.raises(tables.TableError, match="does not fall"):
        bias.load("tt", 27, parts[0], copy_table(tmp_path, swap))


def test_table_matches_a_fresh_run(parts, tmp_path):
    cells, guess = parts
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rows = bias.characterise("tt", 27.0, [1.8], cells, guess, tmp_path / "run")
    table = bias.load("tt", 27, cells, TABLES)
    for vdd, ohm, current, vgs, vsg in rows[::10]:
        assert table.at(vdd, ohm) == pytest.approx((current, vgs, vsg), rel=1e-5, abs=0)


@pytest.mark.parametrize("width, length", [(0.69, 9.95), (0.35, 107.56)])
def test_resistor_formula_against_ngspice(tmp_path, width, length):
    # 10 mV across, where the kit's voltage coefficients move the resistance by far less than the 1 % held here
    from spice_runs import run_deck
    model = f"sky130_fd_pr__res_xhigh_po_{'0p69' if width == 0.69 else '0p35'}"
    deck = "\n".join([f"* res_xhigh_po {width} by {length} um", f'.lib "{kit.library()}" tt', ".temp 25",
                      "vfeed feed 0 0.01", f"xresistor feed 0 0 {model} l={length:g}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "op",
                      "let resistance = 0.01 / abs(i(vfeed))", "setplot new", "let resistance = op1.resistance",
                      "wrdata edge.txt resistance", ".endc", ".end", ""])
    found = run_deck(deck, tmp_path / "run", ["resistance"], f"{width} um", 120)[0]
    slope, rest = kit.resistor_terms(width)
    assert slope * length + rest == pytest.approx(found, rel=0.01, abs=0)
