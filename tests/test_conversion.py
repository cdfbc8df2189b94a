"""Figures of the converting benches against hand values, and the decision instants against the stimulus's edges."""

import json
import math
import re

import numpy as np
import pytest

from fusref import conversion, load, stimulus
from fusref import design as designs
from fusref.measure import MeasureError
from test_stimulus import read_waves

BIT = 1 / 12e6
VDD = 1.8
LEVEL = 1.0


@pytest.fixture(scope="module")
def design(here):
    return designs.load("designs/sar10.toml")


# model_error_pct

@pytest.mark.parametrize("model, spice, expected", [
    (-0.71e-3, -1.0e-3, 29.0),
    (-1.31e-3, -1.0e-3, 31.0),
    (+0.5e-3, -0.5e-3, 200.0),
    (-0.4e-3, +0.5e-3, 180.0),
])
def test_model_error_pct_by_hand(model, spice, expected):
    assert conversion.model_error_pct(model, spice) == pytest.approx(expected, rel=1e-9, abs=0)


def test_model_error_pct_sides_of_the_row():
    limit = 30
    assert conversion.model_error_pct(-0.71e-3, -1e-3) <= limit
    assert conversion.model_error_pct(-1.31e-3, -1e-3) > limit
    assert conversion.model_error_pct(0.71e-3, -1e-3) > limit


@pytest.mark.parametrize("model, spice", [(math.nan, 1e-3), (1e-3, 0.0), ("1", 1e-3)])
def test_model_error_pct_refuses(model, spice):
    with pytest.raises(MeasureError):
        conversion.model_error_pct(model, spice)


@pytest.mark.parametrize("errors, expected", [([-3e-4, 5e-4], (5e-4, 1)), ([5e-4, -3e-4], (5e-4, 0)),
                                              ([2e-4, -6e-4], (-6e-4, 1)), ([-6e-4, 2e-4], (-6e-4, 0)),
                                              ([-4e-4, 4e-4], (-4e-4, 0))])
def test_signed_worst_in_both_orders(errors, expected):
    assert conversion.signed_worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [1e-4, math.inf]])
def test_signed_worst_refuses(errors):
    with pytest.raises(MeasureError):
        conversion.signed_worst(errors)


# decision instants against the stimulus's own edges

def plate_edges(waves, node, start, stop):
    """Times in [start, stop) at which a control starts to move."""
    times, volts = waves[node]
    moving = [times[k] for k in range(len(times) - 1) if volts[k] != volts[k + 1]]
    return [t for t in moving if start <= t < stop]


def check_decisions(stimulus_path, timeline_path, conversion_number):
    """The decision instants of one conversion lie decision_before_end before each bit cycle's end, where the
    next bit cycle's plates move, and the strobe rises at each."""
    waves = read_waves(stimulus_path)
    timeline = json.loads(timeline_path.read_text())
    start = timeline["converting"][0] + conversion_number * timeline["conversion_period"]
    decisions = timeline["decisions"][conversion_number * 10:(conversion_number + 1) * 10]
    # every bit cycle ends where the plates' controls first move for the next: the next trial, or sampling
    moves = sorted({round(t, 15) for plate in range(10) for node in (f"rb{plate}", f"g{plate}")
                    for t in plate_edges(waves, node, start + 2.5 * BIT, start + 12.5 * BIT)})
    ends = [t for k, t in enumerate(moves) if k == 0 or t - moves[k - 1] > 2e-9]
    assert len(ends) == 10
    for decision, end in zip(decisions, ends):
        assert decision == pytest.approx(end - 5e-9, abs=1e-12)
    rises = plate_edges(waves, "strobe", start, start + 12 * BIT)[0::2]
    assert rises == pytest.approx(decisions, abs=1e-12)


@pytest.mark.parametrize("bench", ["sar", "sine"])
def test_decisions_against_the_committed_stimulus(here, bench):
    folder = here / "benches" / "stimulus"
    check_decisions(folder / f"{bench}.spice", folder / f"{bench}.json", 3)


@pytest.mark.parametrize("shift", [2e-9, -2e-9])
def test_shifted_decisions_fail(here, tmp_path, shift):
    folder = here / "benches" / "stimulus"
    timeline = json.loads((folder / "sar.json").read_text())
    timeline["decisions"] = [t + shift for t in timeline["decisions"]]
    path = tmp_path / "sar.json"
    path.write_text(json.dumps(timeline))
    with pytest.raises(AssertionError):
        check_decisions(folder / "sar.spice", path, 3)


def test_swapped_edge_fails(here, tmp_path):
    # the decision before the edge of bit cycle 4 taken after it instead
    folder = here / "benches" / "stimulus"
    timeline = json.loads((folder / "sar.json").read_text())
    decisions = timeline["decisions"]
    decisions[3 * 10 + 4] += 10e-9
    path = tmp_path / "sar.json"
    path.write_text(json.dumps(timeline))
    with pytest.raises(AssertionError):
        check_decisions(folder / "sar.spice", path, 3)


# synthetic record

def synthetic(tmp_path, design, errors, supply_levels):
    """A sar record of two conversions with vref at LEVEL but for the given error at some decision instants, and
    the supply at supply_levels[0] while quiet and [1] and [2] over the two conversions."""
    starts = [1e-6, 2e-6]
    decisions = stimulus.decision_times(design, starts)
    timeline = {"bench": "sar", "design": "designs/sar10.toml", "quiet": [0.0, 1e-6], "decisions": decisions,
                "band": 0.98e-3, "bit_period": BIT, "conversion_period": 1e-6, "converting": [1e-6, 3e-6],
                "conversions": [{"input": 0.25}, {"input": 0.75}], "end": 3e-6}
    path = tmp_path / "sar.json"
    path.write_text(json.dumps(timeline))
    times = sorted(set(np.linspace(0, 3e-6, 601).tolist() + decisions + [t + 0.1e-9 for t in decisions]
                       + [t + 1e-9 for t in decisions] + [t - 1e-9 for t in decisions]))
    times = np.array(times)
    vref = np.full(times.size, LEVEL)
    for index, value in errors.items():
        vref[np.isclose(times, decisions[index], atol=1e-15, rtol=0)] = LEVEL + value
    strobe = np.zeros(times.size)
    for decision in decisions:
        strobe[(times > decision + 0.05e-9) & (times < decision + 0.5e-9)] = VDD
    supply = np.where(times <= 1e-6, supply_levels[0], np.where(times <= 2e-6, supply_levels[1], supply_levels[2]))
    lines = ["time vref supply strobe"] + [f"{t:.15e} {v:.15e} {i:.15e} {s:.15e}"
                                          for t, v, i, s in zip(times, vref, supply, strobe)]
    (tmp_path / "sar.txt").write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def no_model(monkeypatch):
    """The model's errors held at -0.3 mV everywhere, so that the record's figures stand alone."""
    monkeypatch.setattr(conversion, "model_errors", lambda design, timeline, corner: np.full((2, 10), -0.3e-3))


def test_figures_by_hand(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.4e-3, 15: +0.25e-3}, (50e-6, 60e-6, 80e-6))
    figures = conversion.figures(tmp_path, path, "sar", "tt")
    assert figures["ref_error_mv"] == pytest.approx(0.4, rel=1e-6, abs=0)
    assert figures["spice_worst_mv"] == pytest.approx(-0.4, rel=1e-6, abs=0)
    # 60 and 80 uA over a microsecond each, less the steps at 1 and 2 us, which the record ramps over its 5 ns step:
    # (5 ns x 10 uA / 2 + 5 ns x 20 uA / 2) / 2 us = 0.0375 uA
    assert figures["active_ua"] == pytest.approx(70.0 - 0.0375, abs=1e-6)
    assert figures["model_error_pct"] == pytest.approx(25.0, rel=1e-6, abs=0)
    assert figures["vq_mv"] == pytest.approx(1000.0, abs=1e-9)


def test_figures_positive_worst(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.2e-3, 15: +0.5e-3}, (50e-6, 60e-6, 60e-6))
    figures = conversion.figures(tmp_path, path, "sar", "tt")
    assert figures["ref_error_mv"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert figures["model_error_pct"] == pytest.approx(160.0, rel=1e-6, abs=0)


def test_missing_record_fails(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    (tmp_path / "sar.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        conversion.figures(tmp_path, path, "sar", "tt")


def test_garbled_record_fails(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    record = tmp_path / "sar.txt"
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        conversion.figures(tmp_path, path, "sar", "tt")


def test_unsettled_quiet_window_fails(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    record = tmp_path / "sar.txt"
    rows = [line.split() for line in record.read_text().splitlines()]
    for row in rows[1:]:
        if float(row[0]) < 0.5e-6:
            row[1] = f"{LEVEL + 5e-6:.15e}"
    record.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="halves"):
        conversion.figures(tmp_path, path, "sar", "tt")


def test_shifted_strobe_fails(here, tmp_path, design, no_model):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    timeline = json.loads(path.read_text())
    timeline["decisions"] = [t + 1e-9 for t in timeline["decisions"]]
    path.write_text(json.dumps(timeline))
    with pytest.raises(MeasureError, match="strobe"):
        conversion.figures(tmp_path, path, "sar", "tt")


@pytest.mark.parametrize("edit, field", [
    (lambda data: data.pop("decisions"), "decisions"),
    (lambda data: data.update(decisions=data["decisions"][:-1]), "decisions"),
    (lambda data: data.update(quiet=[0.0, 0.5e-6]), "quiet"),
    (lambda data: data.update(bench="wake"), "bench"),
    (lambda data: data["conversions"][0].pop("input"), "conversions"),
])
def test_garbled_timeline_fails(here, tmp_path, design, no_model, edit, field):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError) as caught:
        conversion.figures(tmp_path, path, "sar", "tt")
    assert caught.value.field == field


def test_unknown_corner_fails(here, tmp_path, design):
    path = synthetic(tmp_path, design, {3: -0.4e-3}, (50e-6, 60e-6, 80e-6))
    with pytest.raises(MeasureError, match="nokit_corner"):
        conversion.figures(tmp_path, path, "sar", "nokit_corner")


# SFDR

def test_sfdr_of_a_known_harmonic():
    points, cycles = 64, 7
    phase = 2 * np.pi * cycles * np.arange(points) / points
    for level_db in (-40.0, -65.0):
        record = np.sin(phase) + 10 ** (level_db / 20) * np.sin(2 * phase + 0.3)
        assert conversion.sfdr_db(record, cycles) == pytest.approx(-level_db, abs=0.1)


def test_sfdr_takes_the_largest_spur_in_both_orders():
    points, cycles = 64, 7
    phase = 2 * np.pi * cycles * np.arange(points) / points
    second = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 3e-3 * np.sin(3 * phase)
    third = np.sin(phase) + 3e-3 * np.sin(2 * phase) + 1e-3 * np.sin(3 * phase)
    expected = -20 * math.log10(3e-3)
    assert conversion.sfdr_db(second, cycles) == pytest.approx(expected, abs=0.01)
    assert conversion.sfdr_db(third, cycles) == pytest.approx(expected, abs=0.01)


def test_sfdr_of_an_ideal_quantiser(design):
    inputs = load.sine(64, 7, design.vref)
    codes = conversion.reconvert(design, inputs, np.full((64, design.bits), design.vref))
    assert np.array_equal(codes, load.convert(design, inputs))
    assert 65 <= conversion.sfdr_db(codes, 7) <= 72


def test_reconvert_follows_a_low_reference(design):
    # with the reference 1 % low every code of a mid-scale input rises by about 1 %
    inputs = np.array([0.5 * design.vref])
    low = conversion.reconvert(design, inputs, np.full((1, design.bits), 0.99 * design.vref))
    high = conversion.reconvert(design, inputs, np.full((1, design.bits), design.vref))
    assert low[0] - high[0] == pytest.approx(0.01 * 512, abs=1.5)


@pytest.mark.parametrize("codes, cycles", [([1.0, 2.0, 3.0, 4.0], 2), ([1.0] * 64, 7), ([1.0, math.nan, 2.0], 1)])
def test_sfdr_refuses(codes, cycles):
    with pytest.raises(MeasureError):
        conversion.sfdr_db(codes, cycles)


def strobe_record(decisions, late, gap=0.0):
    """Times and a strobe that rises `late` after each decision instant, with the record's point `gap` off it."""
    times, strobe = [0.0], [0.0]
    for decision in decisions:
        times += [decision + gap, decision + late, decision + late + 0.01e-9, decision + 2e-9]
        strobe += [0.0, 0.0, VDD, 0.0]
    times.append(decisions[-1] + 10e-9)
    strobe.append(0.0)
    return np.array(times), np.array(strobe)


@pytest.mark.parametrize("late, gap, taken", [(0.19e-9, 0.0, True), (0.21e-9, 0.0, False),
                                              (0.1e-9, 0.9e-12, True), (0.1e-9, 1.1e-12, False)])
def test_strobe_just_inside_and_past_its_limits(late, gap, taken):
    # the strobe crosses half its level at the first point above it, 0.01 ns after `late`
    decisions = [10e-9, 93.3e-9, 176.7e-9]
    times, strobe = strobe_record(decisions, late - 0.01e-9, gap)
    if taken:
        conversion.check_strobe(times, strobe, decisions)
    else:
        with pytest.raises(MeasureError) as caught:
            conversion.check_strobe(times, strobe, decisions)
        assert caught.value.field == "strobe"


def test_strobe_that_misses_an_instant_fails():
    decisions = [10e-9, 93.3e-9, 176.7e-9]
    times, strobe = strobe_record(decisions[:2], 0.1e-9)
    with pytest.raises(MeasureError, match="rises 2 times for 3"):
        conversion.check_strobe(times, strobe, decisions)
