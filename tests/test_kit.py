import shutil

import pytest

from fusref import kit
from fusref.arrays import rules

FILES = ["sky130.lib.spice"] + [f"continuous/parameters_{kind}_{corner}.spice" for kind in ("res", "cap")
                                for corner in ("nom", "low", "high")] + \
        ["continuous/models_resistors.spice", "continuous/models_capacitors.spice"]


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """The kit files that fusref.kit reads, copied under a PDK_ROOT in tmp_path, for damaging."""
    source = kit.library("sky130A").parent
    target = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    for name in FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return target


def damage(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_resistor_factor_against_hand_values():
    # hand calculation with tc1 -2.47e-3 and tc2 2.7e-6 about 25 C
    assert 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2 == pytest.approx(0.780, rel=1e-6, abs=0)
    assert 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2 == pytest.approx(1.172, abs=1e-3)
    assert kit.resistor_factor(125) == pytest.approx(0.78, abs=3e-3)
    assert kit.resistor_factor(-40) == pytest.approx(1.17, abs=3e-3)
    assert kit.resistor_factor(25) == 1.0


def test_resistor_coefficients_follow_the_sheet_resistance():
    assert kit.resistor_coefficients("typ") == pytest.approx((-2.47e-3, 2.7e-6, 25.0), rel=1e-6, abs=0)
    # tc1 = -1.47e-3 - 5e-7 rs at 1700 and 2300 ohm per square
    assert kit.resistor_coefficients("low")[0] == pytest.approx(-2.32e-3, rel=1e-6, abs=0)
    assert kit.resistor_coefficients("high")[0] == pytest.approx(-2.62e-3, rel=1e-6, abs=0)
    assert [kit.sheet_resistance(corner) for corner in ("low", "typ", "high")] == pytest.approx([1700, 2000, 2300], rel=1e-6, abs=0)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (1.0, 30.0), (20.0, 20.0)])
def test_nominal_mim_matches_the_array_rules(w, l):
    assert kit.mim_farad(w, l) == pytest.approx(rules.mim_farad(w, l), rel=1e-12, abs=0)


def test_mim_density_at_each_passive_corner():
    assert kit.mim_density("typ") == pytest.approx((2e-15, 0.15), rel=1e-6, abs=0)
    assert kit.mim_density("low") == pytest.approx((1.78e-15, 0.055), rel=1e-6, abs=0)
    assert kit.mim_density("high") == pytest.approx((2.23e-15, 0.245), rel=1e-6, abs=0)


def test_unknown_kit_is_refused():
    for call in (lambda: kit.kit_root("nokit"), lambda: kit.resistor_factor(125, kit="nokit"),
                 lambda: kit.mim_density(kit="nokit")):
        with pytest.raises(kit.KitError) as error:
            call()
        assert error.value.field == "kit" and "nokit" in str(error.value)


def test_unknown_passive_corner_is_refused():
    with pytest.raises(kit.KitError) as error:
        kit.sheet_resistance("nominal")
    assert error.value.field == "passives"


def test_copied_kit_reads_the_same(copied_kit):
    assert kit.resistor_factor(125) == pytest.approx(0.78, abs=3e-3)
    assert kit.mim_density("high") == pytest.approx((2.23e-15, 0.245), rel=1e-6, abs=0)


def test_missing_sheet_resistance_is_refused(copied_kit):
    path = copied_kit / "continuous" / "parameters_res_nom.spice"
    damage(path, ".param sw_sky130_fd_pr__res_xhigh_po_rs", ".param sw_sky130_fd_pr__res_xhigh_po_gone")
    with pytest.raises(kit.KitError) as error:
        kit.resistor_factor(125)
    assert error.value.field == kit.SHEET
    # the other corners are untouched
    assert kit.resistor_factor(125, "high") == pytest.approx(0.765, abs=1e-3)


@pytest.mark.parametrize("old, new", [
    ("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*}"),
    ("{2000.0+corner_factor*0.0}", "{2000.0+spread*0.0}"),
    ("{2000.0+corner_factor*0.0}", "{2000.0**corner_factor}"),
    ("{2000.0+corner_factor*0.0}", "2000.0"),
    ("+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n.param sw_poly_head_res", "+ 3\n.param sw_poly_head_res"),
])
def test_garbled_sheet_resistance_is_refused(copied_kit, old, new):
    damage(copied_kit / "continuous" / "parameters_res_nom.spice", old, new)
    with pytest.raises(kit.KitError) as error:
        kit.sheet_resistance("typ")
    assert error.value.field == kit.SHEET


@pytest.mark.parametrize("old, new, field", [
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {abs(-1.47e-3)}", "resbody.tc1"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "", "resbody.tc1"),
    ("tc2 = 2.7e-6 tnom = 25\n", "tc2 = 2.7e-6\n", "resbody.tnom"),
    (".model resbody r", ".model bodyres r", "resbody"),
])
def test_garbled_resistor_model_is_refused(copied_kit, old, new, field):
    damage(copied_kit / "continuous" / "models_resistors.spice", old, new)
    with pytest.raises(kit.KitError) as error:
        kit.resistor_coefficients("typ")
    assert error.value.field == field


def edit_section(folder, name, old, new):
    """Replaces text inside one section of the copied library."""
    library = folder / "sky130.lib.spice"
    text = library.read_text()
    start = text.index(f".lib {name}")
    section = text[start:text.index(f".endl {name}")]
    library.write_text(text[:start] + section.replace(old, new) + text[start + len(section):])


def test_corner_factor_is_read_from_the_library(copied_kit):
    # a corner factor of 2 doubles the shift of the high corner, 300 ohm per square
    edit_section(copied_kit, "hh", "corner_factor=1", "corner_factor=2")
    assert kit.sheet_resistance("high") == pytest.approx(2600, rel=1e-6, abs=0)
    assert kit.sheet_resistance("typ") == pytest.approx(2000, rel=1e-6, abs=0)


def test_missing_corner_factor_is_refused(copied_kit):
    edit_section(copied_kit, "ll", ".param corner_factor=1", "")
    with pytest.raises(kit.KitError) as error:
        kit.sheet_resistance("low")
    assert error.value.field.endswith("corner_factor")


@pytest.mark.parametrize("text, value", [("2000.0+1*300.0", 2300.0), ("-1.47e-3-5e-7*2000", -2.47e-3),
                                         ("(1+2)/4", 0.75), ("-(-3)", 3.0)])
def test_evaluator_arithmetic(text, value):
    assert kit.evaluate(text, {}, "x") == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["__import__('os')", "2**3", "x.y", "[1]", "1/0", "abs(1)", "1 if 1 else 2", ""])
def test_evaluator_refuses_anything_else(text):
    with pytest.raises(kit.KitError):
        kit.evaluate(text, {"x": 1.0}, "x")
