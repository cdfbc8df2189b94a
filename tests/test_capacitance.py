import pytest

from fusref.arrays import cdac, decap

# hand calculation: 2 fF/um2 times (2.0 + 0.15) squared um2
UNIT_FF = 2.0 * (2.0 + 0.15) ** 2


def reported(cell):
    return {words[0]: (int(words[1]), float(words[2])) for words in (line.split() for line in cell.report[2:])}


def test_hand_value_of_the_unit():
    assert UNIT_FF == pytest.approx(9.245, rel=1e-6, abs=0)


def test_cdac10_capacitance_per_bit():
    cell, _ = cdac.draw(10)
    table = reported(cell)
    for k in range(10):
        units, femtofarad = table[f"b{k}"]
        assert units == 2 ** k
        assert femtofarad == pytest.approx(2 ** k * UNIT_FF, rel=1e-4, abs=0)
    assert table["bt"] == (1, pytest.approx(UNIT_FF, rel=1e-4, abs=0))


def test_cdac10_netlist_counts_match_the_report():
    cell, _ = cdac.draw(10)
    counts = {cap.bottom: cap.count for cap in cell.capacitors if cap.top == "top"}
    assert counts == {f"b{k}": 2 ** k for k in range(10)} | {"bt": 1}
    assert [(c.top, c.bottom, c.count) for c in cell.capacitors if c.top != "top"] == [("vss", "vss", 132)]


def test_decap_capacitance():
    cell = decap.draw(20e-12)
    # 2 fF/um2 times (20 + 0.15) squared, 812.0 fF a unit, so 25 units for 20 pF
    assert cell.capacitors[0].count == 25
    assert cell.report[1] == "requested 20.000 pF, drawn 20.301 pF"


def test_decap_rounds_up_to_whole_rows():
    cell = decap.draw(21e-12)
    # 26 units are needed, which a 6 by 5 grid holds
    assert cell.capacitors[0].count == 30
    assert cell.report[0].startswith("30 units of 20 um by 20 um in 5 rows by 6 columns")
