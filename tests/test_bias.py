"""The bias block's tables, the flat source against a hand calculation, and the kit's res_xhigh_po formula that sizes
the resistors."""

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
    current, vgs, vsg, flat, flat_vgs, supply = table.at(1.8, ohm)
    assert current == pytest.approx(2.5e-6, rel=1e-9, abs=0)
    assert 0.3 < vgs < 1.0 and 0.5 < vsg < 1.5
    assert 1e-6 < flat < 4e-6 and 0.3 < flat_vgs < 1.0
    # both branches of the cell and the flat source's three, with the start-up's weak pull-up and the flat source's
    # start current beside them
    assert 2 * current + 3 * flat < supply < 2 * current + 3 * flat + 1.2e-6


def test_table_interpolates_geometrically_between_rows(parts, tmp_path):
    cells, _ = parts
    table = bias.load("tt", 27, cells, TABLES)
    ohms, values = table.supplies[1.8]
    middle = math.sqrt(ohms[10] * ohms[11])
    current = table.at(1.8, middle)[0]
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


@pytest.mark.parametrize("column", [2, 5])
def test_table_refuses_a_current_that_rises_with_the_resistor(parts, tmp_path, column):
    def swap(text):
        lines = text.splitlines()
        header = next(i for i, line in enumerate(lines) if line.startswith("vdd,"))
        first, second = lines[header + 1].split(","), lines[header + 2].split(",")
        first[column], second[column] = second[column], first[column]
        lines[header + 1], lines[header + 2] = ",".join(first), ",".join(second)
        return "\n".join(lines) + "\n"
    with pytest.raises(tables.TableError, match="does not fall"):
        bias.load("tt", 27, parts[0], copy_table(tmp_path, swap))


def test_table_refuses_a_flat_source_that_did_not_start(parts, tmp_path):
    def stop(text):
        lines = text.splitlines()
        words = lines[-1].split(",")
        words[5] = "1e-12"
        lines[-1] = ",".join(words)
        return "\n".join(lines) + "\n"
    with pytest.raises(tables.TableError, match="did not start"):
        bias.load("tt", 27, parts[0], copy_table(tmp_path, stop))


def test_table_matches_a_fresh_run(parts, tmp_path):
    cells, guess = parts
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rows = bias.characterise("tt", 27.0, [1.8], cells, guess, tmp_path / "run")
    table = bias.load("tt", 27, cells, TABLES)
    for row in rows[::10]:
        assert table.at(row[0], row[1]) == pytest.approx(row[2:], rel=1e-5, abs=0)


def hand_flat(design_, condition, law, start):
    """The flat source's current by hand: the sensing nfet's V_GS across its resistor, I = V_GS(I + start) / R, with
    V_GS from the nfet table at the current that the mirror returns to it with the start current beside it, and R
    from the kit's sheet and, under the kit's law, its tc1 and tc2."""
    library = buffer.Library(TABLES)
    typical = design_.conditions[0]
    cell = bias.load(typical.process, typical.temp, buffer.bias_geometry(library, typical)[0], TABLES)
    ohm = cell.resistance(typical.vdd, buffer.BIAS_CURRENT) * buffer.FLAT_RATIO
    ohm *= buffer.resistor_factor(design_, condition, typical, law == "kit")
    nfet = tables.load("nfet_01v8", condition.process, condition.temp, TABLES)
    sense = buffer.FLAT_SENSE
    current = 2e-6
    for _ in range(30):
        # the sensing nfet's drain sits a follower's V_GS above its gate, near 1.2 V
        current = float(nfet.vgs_at(sense.l, (current + start) / sense.w, 1.2)) / ohm
    return current


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("law", ["ngspice", "kit"])
def test_flat_source_against_a_hand_calculation(name, law):
    design_ = design.load(DESIGN)
    condition = next(c for c in design_.conditions if c.name == name)
    setting = buffer.Setting(design_, buffer.Library(TABLES), [condition], law == "kit")
    # the start pfet copies the constant-gm cell's load pfet in the ratio of their widths
    mirror = setting.bias_parts["bias_mirror"]
    start = setting.bias[0].current * buffer.FLAT_START.w / mirror.w
    assert setting.bias[0].flat == pytest.approx(hand_flat(design_, condition, law, start), rel=0.05)


def test_flat_source_does_not_rise_with_temperature_under_the_kit_law():
    # against tt with its resistor's sheet corner taken out, which moves it by a fifth either way; a sign error in
    # the temperature factor would put ff_hot near 1.6 times tt, as the constant-gm cell is at 2
    design_ = design.load(DESIGN)
    names = {c.name: c for c in design_.conditions}
    chosen = [names["tt"], names["ss_cold"], names["ff_hot"]]
    kit_law = buffer.Setting(design_, buffer.Library(TABLES), chosen, True)
    spice_law = buffer.Setting(design_, buffer.Library(TABLES), chosen, False)
    sheet = [buffer.resistor_factor(design_, c, chosen[0], False) for c in chosen]
    flat = [b.flat * s / kit_law.bias[0].flat for b, s in zip(kit_law.bias, sheet)]
    assert flat == pytest.approx([1.0, 1.0, 1.0], abs=0.12)
    assert kit_law.bias[2].current / kit_law.bias[0].current > 1.8
    # with the resistor flat, the falling V_GS leaves less current hot than cold
    spice = [b.flat * s / spice_law.bias[0].flat for b, s in zip(spice_law.bias, sheet)]
    assert spice[2] < 0.9 < 1.1 < spice[1]
