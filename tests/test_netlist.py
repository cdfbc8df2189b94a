"""The netlister's schematics of refbuf and cdac10_sw, against the sizing result and the design file."""

import copy
import json
import re
from pathlib import Path

import pytest

from fusref import design as designs
from fusref import netlist, tables
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "build" / "sizing" / "refbuf.json"
DESIGN = ROOT / "designs" / "sar10.toml"
KIT_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
              "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_0p69"}


@pytest.fixture(scope="module")
def sized():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing: make writes it before the tests run")
    return json.loads(RESULT.read_text())


@pytest.fixture(scope="module")
def design():
    return designs.load(DESIGN)


def instances(text):
    """(name, nodes, model, parameters) of every element line of one subcircuit's text."""
    found = []
    for line in text.splitlines():
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found.append((plain[0], plain[1:-1], plain[-1], parameters))
    return found


def test_committed_netlists_equal_a_fresh_build(tmp_path, sized, design):
    paths = netlist.write(design, sized, "python3 -m fusref netlist designs/sar10.toml", tmp_path)
    for path in paths:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text(), path.name


@pytest.mark.parametrize("cell", ["refbuf", "cdac10_sw"])
def test_only_kit_devices_and_no_ideal_element(cell):
    for name, _, model, _ in instances((ROOT / "cells" / f"{cell}.spice").read_text()):
        assert name.startswith("X"), f"{name} is an ideal element"
        assert model in KIT_MODELS or model == "decap", f"{name} is a {model}"


def test_every_pfet_of_the_buffer_is_at_least_035_long():
    pfets = [(name, float(p["l"])) for name, _, model, p in instances((ROOT / "cells" / "refbuf.spice").read_text())
             if model.endswith("pfet_01v8")]
    assert len(pfets) >= 10
    assert all(length >= 0.35 for _, length in pfets), pfets


def test_sized_devices_are_written_as_sized(sized):
    found = {name: p for name, _, _, p in instances((ROOT / "cells" / "refbuf.spice").read_text())}
    part = sized["devices"]["pass_device"]
    assert float(found["Xpass"]["w"]) == pytest.approx(part["w"], rel=1e-6, abs=0) and int(found["Xpass"]["nf"]) == part["fingers"]
    assert float(found["Xpass"]["l"]) == part["l"]
    # the input pair's count of 2 is two devices, each at the sized width
    pair = sized["devices"]["input_pair"]
    assert float(found["Xpull"]["w"]) == float(found["Xsense"]["w"]) == pytest.approx(pair["w"], rel=1e-6, abs=0)


def test_start_up_branch_is_there():
    text = (ROOT / "cells" / "refbuf.spice").read_text()
    kick = [nodes for name, nodes, _, _ in instances(text) if name == "Xstartup_kick"]
    assert kick == [["pbias", "kick", "vss", "vss"]]


def test_decoupling_adds_up_to_the_sized_capacitance(sized, design):
    # hand sum: the decap cell's 25 MiM units of 20 um by 20 um at 2 fF/um2 with 0.15 um of growth, and the gate
    # capacitors' C_gg at tt from the nfet table
    cell = 25 * 2e-15 * 20.15 * 20.15
    gate = [p for name, _, _, p in instances((ROOT / "cells" / "refbuf.spice").read_text()) if name == "Xdecap_gate"][0]
    table = tables.load("nfet_01v8", "tt", 27, ROOT / "tables")
    per_um = float(table.cgg(1.0, 1.0, 0.0))
    # the switch bank's reference pfets on vref are part of C_D
    total = cell + per_um * float(gate["w"]) * int(gate["m"]) + sized["switches"]["vref_farad"]["total"]
    assert total == pytest.approx(sized["decap"]["total"], rel=2e-3, abs=0)


def test_switch_bank_has_the_sized_switches(sized, design):
    found = {name: (nodes, model, p) for name, nodes, model, p in
             instances((ROOT / "cells" / "cdac10_sw.spice").read_text())}
    bank = designs.bank(sized["switches"]["bank"], design.bits)
    for key, switch in bank.items():
        for role, part in (("reference", switch.reference), ("ground", switch.ground),
                           ("input_n", switch.input_nfet), ("input_p", switch.input_pfet)):
            if part is None:
                assert f"X{role}_{key}" not in found
                continue
            nodes, model, p = found[f"X{role}_{key}"]
            assert model.endswith(part.kind) and float(p["w"]) == pytest.approx(part.w, rel=1e-6, abs=0)
            assert float(p["l"]) == part.l and int(p["nf"]) == part.fingers
    # the reference pfets' n-well has its own pin, which the benches tie to vref
    assert found["Xreference_b9"][0] == ["b9", "rb9", "vref", "well"]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """The sizing result names its design file from the top of the repository."""
    monkeypatch.chdir(ROOT)


def refused(tmp_path, data, field, capsys, *words):
    path = tmp_path / "sizing.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    out = tmp_path / "cells"
    assert main(["netlist", "designs/sar10.toml", "--sizing", str(path), "--out-dir", str(out), *words]) == 2
    message = capsys.readouterr().err
    assert re.search(rf"error: {re.escape(field)}:", message), message
    assert not out.exists() or not any(out.iterdir())


def test_refuses_a_missing_device(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    del data["devices"]["pass_device"]
    refused(tmp_path, data, "devices.pass_device", capsys)


@pytest.mark.parametrize("key, value", [("w", -15.3), ("w", 0.0), ("l", -0.35)])
def test_refuses_a_size_that_is_not_positive(tmp_path, sized, capsys, key, value):
    data = copy.deepcopy(sized)
    data["devices"]["bleeder"][key] = value
    refused(tmp_path, data, "devices.bleeder", capsys)


def test_refuses_a_length_below_the_kit_minimum(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    data["devices"]["tail"]["l"] = 0.14
    refused(tmp_path, data, "devices.tail", capsys)


def test_refuses_a_short_pfet_in_the_buffer(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    data["devices"]["pass_device"]["l"] = 0.15
    refused(tmp_path, data, "devices.pass_device", capsys)


def test_refuses_a_missing_resistor(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    del data["resistors"]["gate_resistor"]
    refused(tmp_path, data, "resistors.gate_resistor.w", capsys)


def test_refuses_a_garbled_sizing_file(tmp_path, capsys):
    refused(tmp_path, '{"devices": ', "--sizing", capsys)


def test_refuses_a_missing_sizing_file(tmp_path, capsys):
    out = tmp_path / "cells"
    assert main(["netlist", "designs/sar10.toml", "--sizing", str(tmp_path / "none.json"), "--out-dir", str(out)]) == 2
    assert "--sizing:" in capsys.readouterr().err and not out.exists()


def test_refuses_a_sizing_of_another_design_file(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    data["design"] = "tests/cases/sar4.toml"
    refused(tmp_path, data, "--sizing", capsys)


def test_refuses_a_missing_one_shot_inverter(tmp_path, sized, capsys):
    data = copy.deepcopy(sized)
    del data["oneshot"]["inverter"]["nfet"]
    refused(tmp_path, data, "oneshot.inverter.nfet", capsys)


def test_scaled_copy_is_refused_over_the_sized_netlists(tmp_path, sized, capsys):
    assert main(["netlist", "designs/sar10.toml", "--resistors-at", "ss_hot", "--out-dir", "build/cells"]) == 2
    assert "--out-dir:" in capsys.readouterr().err


def test_scaled_copy_lengthens_every_resistor_by_the_kits_factor(tmp_path, sized, design):
    from fusref import kit
    hot = next(c for c in design.conditions if c.name == "ss_hot")
    # the factor is tc1 and tc2 at 125 C against 27 C with the sheet of high passives; the sheet itself is the kit's
    tc1, tc2, tnom = kit.resistor_coefficients(hot.passives)
    typical = kit.resistor_coefficients("typ")

    def scale(temp, tc1, tc2, tnom):
        return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

    factor = scale(125, tc1, tc2, tnom) / scale(25, tc1, tc2, tnom) / (scale(27, *typical) / scale(25, *typical))
    assert main(["netlist", "designs/sar10.toml", "--resistors-at", "ss_hot", "--out-dir", str(tmp_path)]) == 0
    scaled = {name: p for name, _, _, p in instances((tmp_path / "refbuf.spice").read_text())}
    drawn = {name: p for name, _, _, p in instances((ROOT / "cells" / "refbuf.spice").read_text())}
    for name in ("Xbias_resistor", "Xgate_resistor", "Xflat_resistor", "Xoneshot_resistor"):
        # six significant digits, as the netlister writes every number
        assert float(scaled[name]["l"]) == pytest.approx(float(drawn[name]["l"]) * factor, rel=1e-5, abs=1e-4)
    assert not (tmp_path / "cdac10_sw.spice").exists()


def test_decap_cell_is_read_from_its_netlist(tmp_path):
    assert netlist.decap_cell_farad() == pytest.approx(25 * 2e-15 * 20.15 * 20.15, rel=1e-9, abs=0)
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.decap_cell_farad(tmp_path / "decap.spice")
    (tmp_path / "decap.spice").write_text(".subckt decap vref vss\nXCvss vref vss sky130_fd_pr__cap_mim_m3_1 w=20\n"
                                          ".ends decap\n")
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.decap_cell_farad(tmp_path / "decap.spice")


def test_sized_bank_settles_at_every_condition_and_a_cold_one_binds(sized, design):
    # DR18: what the sizing reports of its bank, every condition within the target at the decision instants
    settling = sized["switches"]["settling_lsb"]
    assert sorted(settling) == sorted(c.name for c in design.conditions)
    target = design.switch_rule.target / design.lsb
    errors = {name: abs(entry["conversion"]["lsb"]) for name, entry in settling.items()}
    assert max(errors.values()) <= target
    assert max(errors, key=errors.get) in ("ss_cold", "sf_cold", "fs_cold")


def test_every_ground_nfet_is_at_least_its_share_of_the_reference_pfet(sized, design):
    # a plate that resets through a narrow nfet keeps the plate that joins vref drawing from it
    bank = designs.bank(sized["switches"]["bank"], design.bits)
    ratio = design.switch_rule.ground_ratio
    for name in design.plate_names[:-1]:
        assert bank[name].ground.w >= ratio * bank[name].reference.w - 0.01, name


def test_reference_switch_resistance_against_ngspice(tmp_path):
    # the MSB's reference pfet at ss, -40 C, source and n-well on vref, 20 mV across: the tables' V / I with the
    # finger law against a run
    from conftest import sized_design
    from fusref import buffer, kit
    from spice_runs import run_deck
    design = sized_design()
    condition = next(c for c in design.conditions if c.name == "ss_cold")
    part = design.switches["b9"].reference
    reference, _ = buffer.switch_resistances(design, buffer.Library(ROOT / "tables"), condition)
    deck = "\n".join([
        "* reference switch of b9 at ss_cold",
        f'.lib "{kit.library(design.kit)}" ss',
        f".temp {condition.temp:g}",
        f"vref vref 0 {design.vref:g}",
        "vplate plate 0 0.98",
        "vgate gate 0 0",
        f"xswitch plate gate vref vref sky130_fd_pr__pfet_01v8 w={part.w:g} l={part.l:g} nf={part.fingers}",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "let resistance = 0.02 / abs(i(vplate))",
        "setplot new", "let resistance = op1.resistance", "wrdata edge.txt resistance", ".endc", ".end", ""])
    found = run_deck(deck, tmp_path / "run", ["resistance"], "ss_cold", 120)[0]
    assert reference[9] == pytest.approx(found, rel=0.05, abs=0)
