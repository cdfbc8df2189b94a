import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import sized_design
from fusref import buffer as circuit
from fusref import design as designs
from fusref import load
from fusref import sizing
from fusref.cli import main

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "build" / "sizing" / "refbuf.json"


@pytest.fixture(scope="module")
def context(here):
    return sizing.Context(sized_design())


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


@pytest.mark.parametrize("scores, picked", [
    # the greatest in either order, and an exact tie to the earlier conversion in either order
    ([1.0, 3.0, 2.0], [11]),
    ([3.0, 1.0, 2.0], [10]),
    ([1.0, 2.0, 2.0], [11]),
    ([2.0, 2.0, 1.0], [10]),
])
def test_pick_conversions_takes_the_greatest_error(scores, picked):
    errors = np.array(scores).reshape(1, 1, 3, 1)
    picks = sizing.pick_conversions({"ramp": (errors, None, np.array([10, 11, 12]))}, np.array([True]), 1)
    assert picks["ramp"].tolist() == picked


def test_current_at_the_limit_everywhere_is_kept():
    assert sizing.keep({"tt": 150e-6, "ff_hot": 149e-6}, 150e-6)


@pytest.mark.parametrize("currents", [{}, {"tt": math.nan}])
def test_current_that_cannot_be_judged_fails(currents):
    with pytest.raises(sizing.SizingError):
        sizing.keep(currents, 150e-6)


def test_area_that_leaves_no_decap_above_the_droop_bound_is_refused(here):
    # DR5: the buffer takes all but 1000 um2 of the area limit
    design = sized_design(['sizing.buffer_area="49000 um2"'])
    with pytest.raises(sizing.SizingError, match="decap"):
        sizing.decap_bounds(sizing.Context(design))


def test_droop_bound_against_a_hand_value(context):
    least, most = sizing.decap_bounds(context)
    design = context.design
    share = circuit.split_decap(design, 1.0)
    # hand value: the largest edge, 5/16 C_tot V_ref with the parasitic term, at the high-capacitance corner,
    # over 50 mV, less its own C_eq, at the decap's own factor there; bit 8's plate also charges its own
    # parasitics, V_ref against ground with its switches' drains and every other plate and 2 V_ref against bit
    # 9's, which falls
    high = [i for i, c in enumerate(context.conditions) if c.passives == "high"][0]
    factor = share["mim"] * context.setting.mim_factor[high] + share["mos"] * context.setting.gate_factor[high]
    total, floating = design.total_capacitance, design.total_capacitance + design.top_parasitic
    scale = context.setting.dac_factor[high]
    drains = sum(part.w for part in vars(design.switches["b8"]).values()) * 1e-6 * design.switch_rule.drain_capacitance
    ground, coupling = design.bottom_ground_farad[8] + drains, design.bottom_coupling_farad[8]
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


def test_result_keeps_the_pole_ratio_at_every_row_and_both_loads(context, result):
    assert len(result["conditions"]) == 25
    for name, entry in result["conditions"].items():
        sizing.check_pole_ratio([entry["pole_ratio_minimum_load"], entry["pole_ratio_maximum_load"]], 4.5, name)


def test_result_meets_the_current_and_error_and_draws_no_short_pfet(context, result):
    # every row under both laws, the error where the design file does not put it out of reach
    assert max(entry["active_ua"] for entry in result["conditions"].values()) <= 150
    target = context.design.sizing.error_target * 1e3
    rows = {c.name: c for c in sizing.law_conditions(context.design)}
    held = [name for name in result["conditions"] if sizing.held(context.design, rows[name])]
    assert len(held) == 18
    for name in held:
        entry = result["conditions"][name]
        assert abs(entry["error_ramp_mv"]) <= target and abs(entry["error_sine_mv"]) <= target, name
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
    # the constant-gm cell's two branches, the flat source's three with its start current, a twelfth of a branch,
    # the tail with the turn's copy of half of it and the push pfet's three halves, the pass device at the bleeder's
    # current, the replica, the DAC's mean charge of the ramp and the sine at one conversion a microsecond, and the
    # start-up's weak pull-up, its 0.42 by 24 um taken from the table's 1 um pfet by the ratio of lengths
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    choices = buffer.choices
    fingers = buffer.devices["pass_device"].fingers
    design = context.design
    charges = [load.sequence(design, inputs).charge.sum(axis=1).mean()
               for inputs in (load.ramp(1024, design.vref), load.sine(1024, 31, design.vref))]
    flat = context.setting.bias[0].flat
    hand = (2 * 2.5e-6 + 3 * flat + 0.42 / 5.18 * 2.5e-6 + choices.tail * (1 + 0.5 + 1.5)
            + choices.quiescent * (1 + 1 / fingers)
            + float(context.library.table(circuit.PFET, context.conditions[0]).current(1.0, 1.8, 1.8)) * 0.42 / 24
            + np.mean(charges) / 1e-6)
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
            + devices["flat_switch"].w * float(pfet.current(0.35, 0.0, 1.98))
            + devices["flat_start"].w * float(pfet.current(1.0, 0.0, 1.98))
            + (devices["tail"].w + devices["tail_boost"].w + devices["replica_sink"].w + devices["replica_sink_boost"].w)
            * float(nfet.current(1.0, 0.0, 1.98))
            # the three units of the sink, their drains on the pass gate at vdd
            + 3 * devices["sink"].w * float(nfet.current(0.5, 0.0, 1.98)))
    assert sizing.sleep_current(context, buffer)["ff_hot"] == pytest.approx(hand, rel=0.1, abs=0)
    # the drift: the pass device leaks up, both bleeders down, over the sleep into the decap
    bleed_leak = (devices["bleeder"].w + devices["bleeder_boost"].w) * float(nfet.current(1.0, 0.0, 1.0))
    c_out = context.setting.loop([buffer]).c_out[index]
    drift = (pass_leak - bleed_leak) * context.design.sizing.sleep / c_out
    assert sizing.sleep_drift(context, buffer)["ff_hot"]["drift"] == pytest.approx(drift, rel=0.1, abs=0)
    assert drift < 0


@pytest.fixture(scope="module")
def short(here):
    """A context of 64-conversion loads at the corners and ss_cold, its least decap, and the conversions that a
    first candidate ranks worst."""
    design = sized_design(["sizing.ramp_conversions=64", "sizing.sine_points=64",
                                                 "sizing.sine_cycles=7"])
    chosen = [c for c in design.conditions if c.kind == "corner" or c.name == "ss_cold"]
    context = sizing.Context(design, conditions=chosen)
    least, _ = sizing.decap_bounds(context)
    first = sizing.shape(context, least * 1.4, 15e-6, 40e-6)
    _, results, _ = sizing.simulate(context, [first], None)
    return context, least, sizing.pick_conversions(results, context.corners)


def failing(monkeypatch, context, name, below):
    """The model finds no operating point at the named condition for any candidate whose tail at tt is below
    `below`."""
    from fusref import model

    index = [c.name for c in context.conditions].index(name)
    limit = below * context.setting.tail_scale[index]
    settle = model.Loop.settle

    def patched(loop, *args, **kwargs):
        v, s, found = settle(loop, *args, **kwargs)
        rows = np.arange(loop.count)
        return v, s, found & ~((rows % len(context.conditions) == index) & (loop.tail < limit))

    monkeypatch.setattr(model.Loop, "settle", patched)


def test_search_goes_on_past_a_candidate_without_an_operating_point(short, monkeypatch):
    context, least, picks = short
    target = context.design.sizing.error_target
    clean = []
    plain, tried = sizing.least_tails(context, [(least, 25e-6, 1.0)], picks, target, clean)
    assert clean == [] and plain[0] is not None
    # the lowest tail of the first grid, 2 uA, loses its operating point at ss_cold, as in the first crossings run
    failing(monkeypatch, context, "ss_cold", 3e-6)
    skipped = []
    found, tried_again = sizing.least_tails(context, [(least, 25e-6, 1.0)], picks, target, skipped)
    assert [entry["conditions"] for entry in skipped] == [["ss_cold"]]
    assert skipped[0]["tail"] == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert found[0].choices == plain[0].choices and tried_again == tried
    assert sizing.skip_report(skipped) == "candidates left out without an operating point: 1 (at ss_cold 1)"
    sizing.check_skipped(tried_again, skipped)


def test_search_with_no_operating_point_anywhere_is_refused(short, monkeypatch):
    context, least, picks = short
    failing(monkeypatch, context, "ss_cold", 1.0)
    skipped = []
    found, tried = sizing.least_tails(context, [(least, 25e-6, 1.0)], picks, context.design.sizing.error_target, skipped)
    assert found == [None] and tried == len(skipped) == 8
    with pytest.raises(sizing.SizingError, match="at ss_cold 8"):
        sizing.check_skipped(tried, skipped)
    # one candidate that finds its operating point is enough to go on
    sizing.check_skipped(tried, skipped[1:])


def test_operating_point_search_names_the_rows_it_cannot_settle():
    from fusref import model

    loop = model.Loop(model.Surface(0.0, 2.0, 0.0, 2.0, np.zeros((2, 2))), model.Curve.linear(1.0, 0.0),
                      model.Curve.linear(0.0, 0.0), tail=1e-6, c_gate=1e-13, c_out=1e-10, vdd=1.8, vref_in=1.0,
                      gate_resistance=1e4, gate_bias=[0.8, 0.9], linear=True, transconductance=1e-4)
    v, s, found = loop.settle()
    assert not found.any()
    with pytest.raises(model.ModelError) as error:
        loop.equilibrium()
    assert error.value.rows == (0, 1)


# a listed miss: the reference was taken with the bleeder and the replica's sink on the constant-gm cell, and they now
# take the flat source, which moves this candidate's worst error by 0.15 %; the element-by-element model of d7f07c9
# that made the reference is not kept, so it is not made again
@pytest.mark.xfail(raises=AssertionError, strict=True, reason="the reference predates the flat source's bleeder")
def test_model_keeps_the_worst_error_it_had_before_vectorising(here):
    # the ramp's worst error of the model of commit d7f07c9, run element by element on the same candidate
    import importlib.util

    before = json.loads((ROOT / "tests" / "cases" / "model" / "ramp_tt_before.json").read_text())
    spec = importlib.util.spec_from_file_location("reference", ROOT / "tests" / "cases" / "model" / "reference.py")
    reference = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(reference)
    assert reference.CHOICES == before["choices"]
    errors = reference.errors(before["condition"])
    value, _ = sizing.model.worst(errors)
    assert errors.shape[0] == before["conversions"] == 1024
    assert value == pytest.approx(before["worst_v"], rel=1e-3, abs=0)


class Rows:
    """The part of a context that misses reads: its rows and which of them the sizing holds."""

    def __init__(self, design, laws=sizing.LAWS):
        self.conditions = sizing.law_conditions(design, laws)
        self.held = np.array([sizing.held(design, c) for c in self.conditions])


@pytest.fixture(scope="module")
def rows(here):
    return Rows(designs.load(ROOT / "designs" / "sar10.toml"))


def test_rows_are_every_condition_under_both_laws(rows):
    # DR19: a kit-law row at every condition away from 27 C, where both laws give one resistor
    names = [c.name for c in rows.conditions]
    assert names[:15] == [c.name for c in designs.load(ROOT / "designs" / "sar10.toml").conditions]
    assert "ss_hot/kit" in names and "tt/kit" not in names and "ss_room_low/kit" not in names
    assert len(names) == 25 and all(c.law == "kit" for c in rows.conditions[15:])


@pytest.mark.parametrize("where", [0, -1])
def test_candidate_that_misses_at_one_row_only_is_refused(rows, where):
    # the failing row first and last in the list of rows
    target = 0.635e-3
    worst = np.full(len(rows.conditions), 0.5e-3)
    held = np.flatnonzero(rows.held)
    worst[held[where]] = target * 1.001
    assert sizing.misses(rows, worst, target) == [rows.conditions[held[where]].name]
    worst[held[where]] = target
    assert sizing.misses(rows, worst, target) == []


@pytest.mark.parametrize("laws", [("ngspice", "kit"), ("kit", "ngspice")])
def test_candidate_that_holds_under_one_law_only_is_refused(laws):
    design = designs.load(ROOT / "designs" / "sar10.toml")
    table = Rows(design, laws)
    worst = np.array([0.7e-3 if c.name == "ff_hot/kit" else 0.5e-3 for c in table.conditions])
    assert sizing.misses(table, worst, 0.635e-3) == ["ff_hot/kit"]
    worst = np.array([0.7e-3 if c.name == "ff_hot" else 0.5e-3 for c in table.conditions])
    assert sizing.misses(table, worst, 0.635e-3) == ["ff_hot"]


def test_out_of_reach_rows_are_not_held(rows):
    # a condition under both laws, and ss_hot under ngspice's law alone
    worst = np.array([9e-3 if c.name.split("/")[0] in ("sf_cold", "ss_hot") else 0.5e-3 for c in rows.conditions])
    assert sizing.misses(rows, worst, 0.635e-3) == ["ss_hot/kit"]
    assert [c.name for c, held in zip(rows.conditions, rows.held) if not held] == [
        "ss_hot", "ss_cold", "sf_cold", "fs_cold", "ss_cold/kit", "sf_cold/kit", "fs_cold/kit"]


def test_out_of_reach_under_a_law_that_does_not_exist_is_refused(here):
    with pytest.raises(designs.DesignError, match="out_of_reach"):
        designs.load(ROOT / "designs" / "sar10.toml", ['sizing.out_of_reach=["ss_hot/nolaw"]'])


@pytest.mark.parametrize("worst", [np.full(3, 0.5e-3), np.array([math.nan] * 25)])
def test_garbled_figures_of_the_rows_fail(rows, worst):
    with pytest.raises(sizing.SizingError, match="error"):
        sizing.misses(rows, worst, 0.635e-3)


@pytest.mark.parametrize("currents", [{"tt": 140e-6, "fs_hot/kit": 150.1e-6}, {"fs_hot/kit": 150.1e-6, "tt": 140e-6}])
def test_current_past_the_limit_at_a_kit_law_row_is_not_kept(currents):
    assert not sizing.keep(currents, 150e-6)


def test_unknown_condition_out_of_reach_is_refused(here):
    with pytest.raises(designs.DesignError, match="out_of_reach"):
        designs.load(ROOT / "designs" / "sar10.toml", ['sizing.out_of_reach=["nowhere"]'])


def test_case_just_past_the_target_with_the_allowance_is_refused(here, result):
    # DR19: the sized buffer at its worst held row, with a target between its error without and with the layout's
    # allowance on vref; only the run with the allowance refuses it
    design = sized_design()
    data = sizing.read_result(RESULT, design)
    figures = {}
    for allowance in (0.0, design.sizing.layout_allowance):
        context = sizing.Context(design, laws=sizing.LAWS, allowance=allowance)
        buffer = context.setting.build(data["choices"])
        _, runs, _ = sizing.simulate(context, [buffer], None)
        picks = sizing.pick_conversions(runs, context.held, 1)
        figures[allowance] = (context, sizing.simulate(context, [buffer], picks)[0][0])
    (plain, bare), (loaded, worst) = figures.values()
    row = int(np.argmax(np.where(loaded.held, worst, 0)))
    assert worst[row] > bare[row]
    target = (worst[row] + bare[row]) / 2
    assert loaded.conditions[row].name in sizing.misses(loaded, worst, target)
    assert plain.conditions[row].name not in sizing.misses(plain, bare, target)


def test_kit_law_rows_left_out_at_27_c_never_bind(here, result):
    # DR25: at 27 C the laws differ only by the passives corner's tc1 over 2 C, so the rows that law_conditions
    # leaves out read the ngspice law's figures within 0.2 %
    design = sized_design()
    data = sizing.read_result(RESULT, design)
    rooms = [c for c in design.conditions if c.temp == 27 and c.passives != "typ"]
    assert [c.name for c in rooms] == ["ss_room_low", "ss_room_high", "ff_room_low", "ff_room_high"]
    figures = []
    for law in (False, True):
        context = sizing.Context(design, temperature_coefficient=law, conditions=rooms)
        buffer = context.setting.build(data["choices"])
        worst, _, _ = sizing.simulate(context, [buffer], None)
        currents = sizing.active_currents(context, buffer)
        figures.append((worst[0], np.array([currents[c.name]["total"] for c in rooms]),
                        np.array(context.setting.resistor_factor)))
    (spice, spice_current, spice_factor), (kit, kit_current, kit_factor) = figures
    assert not np.allclose(kit_factor, spice_factor, rtol=1e-9, atol=0)
    assert kit == pytest.approx(spice, rel=2e-3) and kit_current == pytest.approx(spice_current, rel=2e-3)


def test_droop_for_the_bank_holds_the_amplifiers_offset(context, result):
    # the reference pfets see the operating point, so the droop that the bank is sized against ends a cycle near the
    # amplifier's static offset from vref_in, not near 0, at a condition where it is negative and one where it is
    # positive
    buffer = context.setting.build(sizing.read_result(RESULT, context.design)["choices"])
    droop = sizing.droop_of(context, buffer, {item.name: np.array([0]) for item in context.loads})
    v_q, _ = context.setting.loop([buffer]).equilibrium()
    names = [c.name for c in context.conditions]
    for name in ("sf_cold", "ff_hot"):
        index = names.index(name)
        offset = v_q[index] - context.design.vref
        assert abs(offset) > 2e-3
        assert droop.values[index, :, -1] == pytest.approx(np.full(droop.values.shape[1], offset), rel=0, abs=1e-3)
