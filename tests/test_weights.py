from pathlib import Path

import pytest

from fusref import weights
from fusref.cli import main

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 2e-15 * 2.15 * 2.15


def test_weights_of_a_small_netlist():
    nets = weights.read(CASES / "two_bit_extracted.spice")
    assert nets["b0"].units == 1 and nets["b1"].units == 2
    # hand calculation: 9.245 fF a unit plus the coupling to the top plate, nothing from b0 to b1
    assert nets["b0"].weight == pytest.approx(9.245e-15 + 1.0e-15, rel=1e-6, abs=0)
    assert nets["b1"].weight == pytest.approx(18.49e-15 + 2.0e-15, rel=1e-6, abs=0)
    assert "vss" not in nets or nets["vss"].units == 0


def test_linearity_against_hand_calculation():
    # the MSB is half a unit short: levels 0 1 2 3 3.5 4.5 5.5 6.5, LSB 6.5/7
    dnl, inl = weights.linearity([1.0, 2.0, 3.5])
    lsb = 6.5 / 7
    assert weights.worst(dnl) == (pytest.approx(0.5 / lsb - 1, rel=1e-6, abs=0), 3)
    assert weights.worst(inl) == (pytest.approx(3 / lsb - 3, rel=1e-6, abs=0), 3)
    assert dnl[0] == pytest.approx(1 / lsb - 1, rel=1e-6, abs=0)
    assert inl[0] == inl[7] == pytest.approx(0, rel=1e-6, abs=0)


def test_linearity_of_a_long_msb():
    dnl, _ = weights.linearity([1.0, 2.0, 4.5])
    assert weights.worst(dnl) == (pytest.approx(1.5 / (7.5 / 7) - 1, rel=1e-6, abs=0), 3)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], (-0.3, 1)), ([-0.3, 0.1], (-0.3, 0)),
    ([0.3, -0.1], (0.3, 0)), ([-0.1, 0.3], (0.3, 1)),
    ([0.2, -0.2], (0.2, 0)),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert weights.worst(values) == expected


def test_cli_report(capsys):
    assert main(["weights", str(CASES / "two_bit_extracted.spice"), "--bits", "2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["b0", "1", "1.000", "1.0000"]
    assert out[-4].startswith("worst DNL ")
    # hand values: 3 fF from the top plate to vss, 1 + 2 fF of routing over three units
    assert out[-3] == ("top plate to ground 3.00 fF (3.00 fF to vss), bottom-plate routing to the top plate 3.0 fF "
                       "over 3 units, 1.0000 fF a unit")
    # b0 has 0.5 fF to the substrate, b1 4 fF to vss and 0.25 fF to the substrate, and the array no terminating unit
    assert out[-2] == 'bottom_ground = ["0.50 fF", "4.25 fF", "0.00 fF"]'
    assert out[-1] == 'bottom_coupling = [["b0", "b1", "5.00 fF"]]'


@pytest.mark.parametrize("text", [
    "M1 d g s b nfet w=1 l=1\n",
    "Cw0 b0 top many\n",
    "X0 b0 top sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n",
    "X0 top b0 sky130_fd_pr__cap_mim_m3_1 l=2\n",
    "X0 top b0 b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n",
    "Cw0 b0 top\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad top b0 b1\nX9 top b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n" + text + ".ends\n")
    with pytest.raises(weights.NetlistError):
        weights.report(path, 2)


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["weights", str(tmp_path / "none.spice"), "--bits", "2"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_missing_bit_fails():
    with pytest.raises(weights.NetlistError, match="b2"):
        weights.report(CASES / "two_bit_extracted.spice", 3)


@pytest.mark.parametrize("bad", [[1.0], [1.0, 0.0], [1.0, -2.0], []])
def test_linearity_refuses_bad_weights(bad):
    with pytest.raises(weights.NetlistError):
        weights.linearity(bad)


def test_terminating_net_with_coupling_only_is_left_out(tmp_path):
    path = tmp_path / "stray.spice"
    text = (CASES / "two_bit_extracted.spice").read_text().replace(".ends", "Cw9 bt top 1f\n.ends")
    path.write_text(text)
    lines = weights.report(path, 2)
    assert not any(line.startswith("bt ") for line in lines)
