import json
import math
from pathlib import Path

import numpy as np
import pytest

from fusref import buffer as circuit
from fusref import design as designs
from fusref import load
from fusref import sizing
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "build" / "sizing" / "refbuf.json"


@pytest.fixture(scope="module")
def context(here):
    return sizing.Context(designs.load("designs/sar10.toml"))


@pytest.fixture(scope="module")
def result(here):
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing: make builds it before the tests run")
    return json.loads(RESULT.read_text())


@pytest.mark.parametrize("ratios", [[4.49, 5.0], [5.0, 4.49]])
def test_pole_just_below_the_ratio_is_refused(ratios):
    with pytest.raises(sizing.SizingError, match="4.490"):
        sizing.check_pole_ratio(ratios, 4.5)


def test_pole_at_the_ratio_is_taken():
    assert sizing.check_pole_ratio([4.5, 5.0], 4.5) == 4.5


@pytest.mark.parametrize("currents", [{"tt": 140e-6, "ff_hot": 150.1e-6}, {"ff_hot": 150.1e-6, "tt": 140e-6}])
def test_current_over_the_limit_at_one_condition_is_not_kept(currents):
    # DR17, in either order of the conditions
    assert not sizing.keep(currents, 150e-6)


def test_current_at_the_limit_everywhere_is_kept():
    assert sizing.keep({"tt": 150e-6, "ff_hot": 149e-6}, 150e-6)


@pytest.mark.parametrize("currents", [{}, {"tt": math.nan}])
def test_current_that_cannot_be_judged_fails(currents):
    with pytest.raises(sizing.SizingError):
        sizing.keep(currents, 150e-6)


def test_area_that_leaves_no_decap_above_the_droop_bound_is_refused(here):
    # DR5: the buffer takes all but 1000 um2 of the area limit
    design = designs.load("designs/sar10.toml", ['sizing.buffer_area="49000 um2"'])
    with pytest.raises(sizing.SizingError, match="decap"):
        sizing.decap_bounds(sizing.Context(design))


def test_droop_bound_against_a_hand_value(context):
    least, most = sizing.decap_bounds(context)
    design = context.design
    share = circuit.split_decap(design, 1.0)
    # hand value: the largest edge, 5/16 C_tot V_ref with the parasitic term, at the high-capacitance corner,
    # over 50 mV, less its own C_eq, at the decap's own factor there; bit 8's plate also charges its own
    # parasitics, V_ref against ground and every other plate and 2 V_ref against bit 9's, which falls
    high = [i for i, c in enumerate(context.conditions) if c.passives == "high"][0]
    factor = share["mim"] * context.setting.mim_factor[high] + share["mos"] * context.setting.gate_factor[high]
    total, floating = design.total_capacitance, design.total_capacitance + design.top_parasitic
    scale = context.setting.dac_factor[high]
    ground, coupling = design.bottom_ground_farad[8], design.bottom_coupling_farad[8]
    charge = scale * (total / 4 * design.vref * (1 + total / floating / 4)
                      + (ground + coupling.sum() + coupling[9]) * design.vref)
    ceq = scale * (total / 4 * (floating - total / 4) / floating + ground + coupling.sum())
    assert least == pytest.approx((charge / 0.05 - ceq) / factor, rel=0.01, abs=0)
    # and the area bound: what 50000 um2 less the buffer's 3000 um2 holds at the stated densities
    assert most == pytest.approx(47000 / share["area_um2"], rel=1e-9, abs=0)


def test_saturation_just_past_the_limit(context, result):
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    index = [c.name for c in context.conditions].index("ss_hot")
    # a small current at every other condition, which no pass device leaves saturation for
    peaks = np.full(len(context.conditions), 1e-6)
    # the search stays inside the table, which ends at V_SG 1.98 V
    condition = context.conditions[index]
    pfet = context.library.table(circuit.PFET, condition)
    headroom = condition.vdd - context.design.vref - context.design.sizing.droop_limit
    width = buffer.devices["pass_device"].w
    low, high = 1e-6, 0.9 * width * float(pfet.current(circuit.PASS_LENGTH, 1.98, headroom))
    for _ in range(60):
        middle = (low + high) / 2
        peaks[index] = middle
        low, high = (middle, high) if not sizing.saturated(context, buffer, peaks) else (low, middle)
    peaks[index] = low * 0.99
    assert sizing.saturated(context, buffer, peaks) == []
    peaks[index] = low * 1.01
    assert sizing.saturated(context, buffer, peaks) == ["ss_hot"]
    # hand value at the threshold: 2 I / gm, with gm from the table's current 1 mV either side, leaves the
    # stated 50 mV of the 0.57 V headroom
    per_um = low / width
    vsg = float(pfet.vgs_at(circuit.PASS_LENGTH, per_um, headroom))
    slope = (float(pfet.current(circuit.PASS_LENGTH, vsg + 1e-3, headroom))
             - float(pfet.current(circuit.PASS_LENGTH, vsg - 1e-3, headroom))) / 2e-3
    assert headroom - 2 * per_um / slope == pytest.approx(0.05, abs=0.005)


def test_result_keeps_the_droop_within_the_limit(context, result):
    # DR5 at every condition, with the decap and the DAC at that condition's passives
    decap = result["decap"]
    for index, condition in enumerate(context.conditions):
        c_out = decap["mim"] * context.setting.mim_factor[index] + decap["mos"] * context.setting.gate_factor[index]
        for item in context.loads:
            droop = np.max(item.charge[index] / (c_out + item.ceq[index]))
            # the decap sits on the droop bound, so the droop equals the limit to the last bits of a float
            assert droop <= context.design.sizing.droop_limit * (1 + 1e-12), condition.name


def test_result_keeps_the_pole_ratio_at_every_corner_and_both_loads(context, result):
    for name, entry in result["conditions"].items():
        if entry["kind"] == "corner":
            sizing.check_pole_ratio([entry["pole_ratio_minimum_load"], entry["pole_ratio_maximum_load"]], 4.5, name)


def test_result_meets_the_current_and_error_and_draws_no_short_pfet(context, result):
    assert max(entry["active_ua"] for entry in result["conditions"].values()) <= 150
    target = context.design.sizing.error_target * 1e3
    for entry in result["conditions"].values():
        if entry["kind"] == "corner":
            assert abs(entry["error_ramp_mv"]) <= target and abs(entry["error_sine_mv"]) <= target
    for name, part in result["devices"].items():
        if part["device"] == "pfet_01v8":
            assert part["l"] >= 0.35, name


def test_result_is_rebuilt_from_its_choices(context, result):
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    assert {name: part.json() for name, part in buffer.devices.items()} == result["devices"]


def test_short_pfet_is_refused():
    with pytest.raises(circuit.BufferError, match="pass_device"):
        circuit.check_lengths({"pass_device": circuit.Device(circuit.PFET, 10.0, 0.34)})
    circuit.check_lengths({"pass_device": circuit.Device(circuit.PFET, 10.0, 0.35)})


def refused(capsys, tmp_path, *words):
    before = set(Path(tmp_path).rglob("*"))
    assert main(list(words)) == 2
    assert set(Path(tmp_path).rglob("*")) == before, "a refused command wrote a file"
    return capsys.readouterr().err


def test_size_refuses_a_garbled_override(here, capsys, tmp_path):
    err = refused(capsys, tmp_path, "size", "designs/sar10.toml", "--set", "sizing.pole_ratio=-4.5",
                  "--out", str(tmp_path / "refbuf.json"))
    assert "sizing.pole_ratio" in err


def test_size_refuses_an_output_that_is_not_json(here, capsys, tmp_path):
    assert "--out" in refused(capsys, tmp_path, "size", "designs/sar10.toml", "--out", str(tmp_path / "refbuf.txt"))


def test_model_refuses_a_missing_result(here, capsys, tmp_path):
    err = refused(capsys, tmp_path, "model", "designs/sar10.toml", "--sizing", str(tmp_path / "none.json"))
    assert "--sizing" in err


def test_model_refuses_a_garbled_result(here, capsys, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"choices": {"decap": "lots"}}')
    assert "--sizing" in refused(capsys, tmp_path, "model", "designs/sar10.toml", "--sizing", str(path))


def test_model_refuses_a_result_of_other_overrides(here, capsys, tmp_path, result):
    err = refused(capsys, tmp_path, "model", "designs/sar10.toml", "--sizing", str(RESULT), "--set",
                  'converter.clock="10 MHz"')
    assert "--sizing" in err


def test_model_refuses_an_unknown_condition(here, capsys, tmp_path, result):
    err = refused(capsys, tmp_path, "model", "designs/sar10.toml", "--sizing", str(RESULT), "--condition", "nowhere")
    assert "--condition" in err


def test_model_prints_the_worst_error_of_a_short_ramp(here, capsys, result):
    assert main(["model", "designs/sar10.toml", "--sizing", str(RESULT), "--ramp", "16", "--condition", "tt"]) == 0
    out = capsys.readouterr().out
    assert "ramp of 16 conversions" in out and "\ntt " in out


@pytest.mark.parametrize("name, review", [("tt", 14.4), ("ss_hot", 10.7), ("ff_cold", 24.3), ("ff_hot", 7.6),
                                          ("ss_cold", 62.4)])
def test_switch_resistance_against_the_design_review(context, name, review):
    # DR15: a pfet at L 0.15 passing 1.0 V with its gate at 0 V, in kohm um, from the review's own runs
    index = [c.name for c in context.conditions].index(name)
    reference, _ = circuit.switch_resistances(context.design, context.library, context.conditions[index])
    part = context.design.switches["b9"].reference
    assert part.l == 0.15
    assert reference[9] * part.w / 1e3 == pytest.approx(review, rel=0.05, abs=0)


@pytest.mark.parametrize("command", ["load", "model", "size"])
def test_each_command_has_help(capsys, command):
    with pytest.raises(SystemExit) as stop:
        main([command, "--help"])
    assert stop.value.code == 0
    assert "--set" in capsys.readouterr().out


@pytest.mark.parametrize("factors", [{"a": 0.599, "b": 1.0}, {"b": 1.0, "a": 0.599}, {"a": 1.0, "b": 1.541},
                                     {"b": 1.541, "a": 1.0}])
def test_oneshot_outside_the_span_is_refused(factors):
    with pytest.raises(sizing.SizingError, match="boost_span"):
        sizing.check_span(factors, (0.6, 1.54))


def test_oneshot_at_the_ends_of_the_span_is_taken():
    assert sizing.check_span({"a": 0.6, "b": 1.54}, (0.6, 1.54)) == (0.6, 1.54)


@pytest.mark.parametrize("name, review", [("ss_hot", 0.99), ("ff_hot", 0.60), ("ss_cold", 1.54)])
def test_oneshot_factor_against_the_design_review(context, name, review):
    # DR10: the RC of res_xhigh_po and MiM against tt, with the kit's tc1 and tc2
    assert sizing.oneshot_factors(context)[name] == pytest.approx(review, abs=0.01)


def settle_of(values):
    """A (times, ends, starts, conditions) array of one time, one end and one start, from settling times by condition."""
    return np.array(values, dtype=float).reshape(1, 1, 1, -1)


@pytest.mark.parametrize("values", [[1.7501, 1.0, 0.5], [1.0, 1.7501, 0.5]])
def test_wake_just_past_the_limit_at_one_corner_does_not_fit(values):
    assert sizing.fitting_times(settle_of(values), [True, True, False], 1.75).size == 0


def test_wake_at_the_limit_fits_and_a_crossing_does_not_count():
    assert sizing.fitting_times(settle_of([1.75, 1.0, 6.0]), [True, True, False], 1.75).tolist() == [0]


def test_garbled_settling_times_fail():
    with pytest.raises(sizing.SizingError):
        sizing.fitting_times(settle_of([1.0, np.nan]), [True, True], 1.75)
    with pytest.raises(sizing.SizingError):
        sizing.fitting_times(np.ones(3), [True, True, True], 1.75)


@pytest.mark.parametrize("currents", [{"tt": 0.5e-6, "ff_hot": 1.0001e-6}, {"ff_hot": 1.0001e-6, "tt": 0.5e-6}])
def test_sleep_current_just_past_the_limit_is_refused(currents):
    with pytest.raises(sizing.SizingError, match="ff_hot"):
        sizing.check_sleep(currents, 1e-6)


def test_sleep_current_at_the_limit_is_taken():
    sizing.check_sleep({"tt": 1e-6, "ff_hot": 0.5e-6}, 1e-6)


def test_active_current_at_tt_against_a_hand_sum(context, result):
    # the bias generator's two branches, the tail, the pass device at the bleeder's current, the replica,
    # and the DAC's mean charge of the ramp and the sine at one conversion a microsecond
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    choices = buffer.choices
    fingers = buffer.devices["pass_device"].fingers
    design = context.design
    charges = [load.sequence(design, inputs).charge.sum(axis=1).mean()
               for inputs in (load.ramp(1024, design.vref), load.sine(1024, 31, design.vref))]
    hand = 2 * 2.5e-6 + choices.tail + choices.quiescent * (1 + 1 / fingers) + np.mean(charges) / 1e-6
    assert sizing.active_currents(context, buffer)["tt"]["total"] == pytest.approx(hand, rel=0.01, abs=0)


def test_sleep_current_and_drift_at_ff_hot_against_hand_values(context, result):
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    devices = buffer.devices
    index = [c.name for c in context.conditions].index("ff_hot")
    condition = context.conditions[index]
    nfet = context.library.table(circuit.NFET, condition)
    pfet = context.library.table(circuit.PFET, condition)
    # off currents at the table's grid points, V_GS of 0, 1.0 V for the pass device's 0.98 V and 1.98 V for vdd
    pass_leak = devices["pass_device"].w * float(pfet.current(0.35, 0.0, 1.0))
    hand = (pass_leak + 2 * devices["bias_mirror"].w * float(pfet.current(1.0, 0.0, 1.98))
            + (devices["tail"].w + devices["tail_boost"].w + devices["replica_sink"].w + devices["replica_sink_boost"].w)
            * float(nfet.current(1.0, 0.0, 1.98)))
    assert sizing.sleep_current(context, buffer)["ff_hot"] == pytest.approx(hand, rel=0.1, abs=0)
    # the drift: the pass device leaks up, both bleeders down, over the sleep into the decap
    bleed_leak = (devices["bleeder"].w + devices["bleeder_boost"].w) * float(nfet.current(1.0, 0.0, 1.0))
    c_out = context.setting.loop([buffer]).c_out[index]
    drift = (pass_leak - bleed_leak) * context.design.sizing.sleep / c_out
    assert sizing.sleep_drift(context, buffer)["ff_hot"]["drift"] == pytest.approx(drift, rel=0.1, abs=0)
    assert drift < 0
