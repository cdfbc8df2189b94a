import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from fusref import buffer
from fusref import design as designs
from fusref import load, stimulus
from fusref.cli import main
from spice_runs import run_deck

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "benches" / "stimulus"
COMMAND = ["stimulus", "designs/sar10.toml", "--bench", "wake"]
VDD = 1.8
BITS = 10
# hand values: 2 us quiet and 1 ms of sleep, a bit cycle of 1 / 12 MHz
WAKE = 1002e-6
BIT = 1e-6 / 12


@pytest.fixture(scope="module")
def design(here):
    return designs.load("designs/sar10.toml")


@pytest.fixture(scope="module")
def written(here, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimulus")
    assert main(COMMAND + ["--out-dir", str(folder)]) == 0
    return folder


@pytest.fixture(scope="module")
def timeline(written):
    return json.loads((written / "wake.json").read_text())


@pytest.fixture(scope="module")
def waves(written):
    return read_waves(written / "wake.spice")


def read_waves(path):
    """Each source's PWL points as (times, volts), {vdd} taken as 1.8 V."""
    waves = {}
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines()[1:]:
        match = re.fullmatch(r"v(\w+) (\w+) 0 pwl\((.*)\)", line.strip())
        assert match and match.group(1) == match.group(2), f"cannot read {line[:80]!r}"
        values = [VDD if word == "{vdd}" else float(word) for word in match.group(3).split()]
        waves[match.group(2)] = (np.array(values[0::2]), np.array(values[1::2]))
    return waves


def sample(waves, times):
    return {node: np.interp(times, *wave) for node, wave in waves.items()}


def overlaps(levels):
    """Instants at which a plate's reference pfet and ground nfet conduct together, or either with the input
    switches; a gate counts as on until it is fully at its off level."""
    input_on = (levels["s"] > 0) | (levels["sb"] < VDD)
    bad = input_on & (levels["gt"] > 0)
    for plate in range(BITS):
        reference_on, ground_on = levels[f"rb{plate}"] < VDD, levels[f"g{plate}"] > 0
        bad |= (reference_on & ground_on) | (input_on & (reference_on | ground_on))
    return np.flatnonzero(bad)


def dense(waves, timeline):
    breaks = np.concatenate([times for times, _ in waves.values()])
    grid = np.arange(timeline["wake"] - 1e-9, timeline["end"], 10e-12)
    return np.unique(np.concatenate([grid, breaks[breaks >= grid[0]]]))


def test_timeline_against_hand_values(timeline, waves):
    assert timeline["written_by"] == "python3 -m fusref stimulus designs/sar10.toml --bench wake"
    assert timeline["wake"] == pytest.approx(WAKE, rel=1e-12, abs=0)
    assert timeline["bit_period"] == pytest.approx(83.3333333e-9, rel=1e-8, abs=0)
    decisions = np.array(timeline["decisions"])
    assert decisions.size == 6 * BITS
    # the first at wake + 3 T - 5 ns, then one each bit cycle, 5 ns before its end
    first = [1002.245e-6 + cycle * BIT for cycle in range(BITS)]
    assert decisions[:BITS] == pytest.approx(first, rel=0, abs=1e-15)
    assert decisions[9] == pytest.approx(1002.995e-6, rel=0, abs=1e-15)
    assert decisions[10] == pytest.approx(1003.245e-6, rel=0, abs=1e-15)
    assert decisions[-1] == pytest.approx(1007.995e-6, rel=0, abs=1e-15)
    assert timeline["end"] == pytest.approx(1008e-6, rel=1e-12, abs=0)
    assert timeline["window"] == 6e-6 and timeline["quiet"] == [0.0, 2e-6]
    assert timeline["sleep_window"] == pytest.approx([902e-6, 1002e-6], rel=1e-12, abs=0)
    assert timeline["force"] == pytest.approx([982e-6, 1001.999e-6], rel=1e-12, abs=0)
    assert timeline["band"] == pytest.approx(0.98e-3, rel=1e-12, abs=0)
    # en falls at the end of the quiet window and rises at the wake, force holds over its span
    at = sample(waves, np.array([1.9999e-6, 2.0001e-6, WAKE - 20.0001e-6, WAKE - 19.9999e-6, WAKE - 1.0001e-9,
                                 WAKE - 0.8999e-9, WAKE + 0.1001e-9]))
    assert list(at["en"]) == [VDD, 0, 0, 0, 0, 0, VDD]
    assert list(at["force"]) == [0, 0, 0, VDD, VDD, 0, 0]


def test_only_changes_each_in_100_ps(waves):
    for node, (times, volts) in waves.items():
        assert np.all(np.diff(times) > 0), node
        start, end = times[1::2], times[2::2]
        assert end - start == pytest.approx(np.full(end.size, 100e-12), rel=0, abs=2e-14), node
        assert np.all(volts[1::2] == volts[0:-1:2]) and np.all(volts[2::2] != volts[1::2]), node
        if node != "vin":
            assert set(volts) <= {0.0, VDD}, node


def test_break_before_make_at_every_edge(waves, timeline):
    times = dense(waves, timeline)
    levels = sample(waves, times)
    assert overlaps(levels).size == 0
    # the check sees a reference pfet that closes with its ground nfet still on
    early = dict(waves)
    rb_times, rb_volts = early["rb9"]
    early["rb9"] = (np.where(rb_times > WAKE, rb_times - 0.5e-9, rb_times), rb_volts)
    assert overlaps(sample(early, times)).size
    # the top plate is open before the input switches open
    s_times, s_volts = waves["s"]
    falls = s_times[np.flatnonzero((s_volts[:-1] == VDD) & (s_volts[1:] == 0))]
    assert falls.size == 6
    assert np.all(sample(waves, falls)["t"] == 0)
    assert np.all(sample(waves, falls - 2e-9)["t"] == VDD)


def test_plate_states_hold_the_model_code(design, waves, timeline):
    decisions = np.array(timeline["decisions"]).reshape(6, BITS)
    for number, conversion in enumerate(timeline["conversions"]):
        start = timeline["wake"] + number * design.conversion_period
        vin = float(sample(waves, np.array([start + BIT]))["vin"][0])
        assert vin == conversion["input"]
        result = load.sequence(design, [vin])
        assert result.codes[0] == conversion["code"]
        levels = sample(waves, decisions[number])
        on = np.array([(levels[f"rb{k}"] == 0) & (levels[f"g{k}"] == 0) for k in range(BITS)]).T
        off = np.array([(levels[f"rb{k}"] == VDD) & (levels[f"g{k}"] == VDD) for k in range(BITS)]).T
        assert np.all(on | off) and np.all(levels["gt"] == VDD)
        assert np.array_equal(on, result.on_reference[0, :, :BITS])
        # the last bit cycle holds the code with the trial of bit 0, whose decision no plate shows
        held = int(on[-1] @ (1 << np.arange(BITS)))
        assert held == conversion["code"] | 1


def test_conversions_are_the_highest_input_then_the_ones_the_sizing_ranks_worst(design, timeline):
    ramp = load.sequence(design, load.ramp(design.sizing.ramp_conversions, design.vref))
    # the sizing ranks the charge at its first condition
    charge = ramp.charge * buffer.dac_factor(design, design.conditions[0])
    # the five of greatest charge, the highest input not among them
    ranked = load.wake_conversions(charge, 5e-6, design.conversion_period)
    highest = design.sizing.ramp_conversions - 1
    assert highest not in ranked
    indices = [c["ramp_index"] for c in timeline["conversions"]]
    assert indices == [highest] + list(ranked)
    assert [c["input"] for c in timeline["conversions"]] == list(ramp.inputs[indices])


def test_wake_starts_with_the_highest_input_of_the_ramp(design, timeline, waves):
    conversions = timeline["conversions"]
    assert len(conversions) == 6 and len(timeline["decisions"]) == 6 * BITS
    highest = load.ramp(design.sizing.ramp_conversions, design.vref).max()
    assert conversions[0]["input"] == highest and conversions[0]["code"] == 2 ** BITS - 1
    assert all(c["input"] < highest for c in conversions[1:])
    # the input is at its highest while the plates sample it after the wake
    assert sample(waves, np.array([WAKE + BIT]))["vin"][0] == highest
    assert timeline["conversion_period"] == pytest.approx(1e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("inputs, charge, chosen", [
    # the highest input first, then the two of greatest charge in the run's order
    ([0.1, 0.2, 0.3, 0.4], [[3.0], [1.0], [2.0], [0.5]], [3, 0, 2]),
    ([0.4, 0.3, 0.2, 0.1], [[0.5], [2.0], [1.0], [3.0]], [0, 1, 3]),
    # the highest input among those of greatest charge is not repeated, the next in rank joins
    ([0.1, 0.2, 0.3, 0.4], [[3.0], [1.0], [0.5], [2.0]], [3, 0, 1]),
    ([0.4, 0.3, 0.2, 0.1], [[2.0], [0.5], [1.0], [3.0]], [0, 2, 3]),
])
def test_wake_from_high(inputs, charge, chosen):
    assert load.wake_from_high(inputs, charge, 3e-6, 1e-6).tolist() == chosen


def test_wake_from_high_refuses_inputs_unlike_the_charge():
    for inputs in ([0.1, 0.2], [0.1, math.nan, 0.3]):
        with pytest.raises(load.LoadError, match="inputs"):
            load.wake_from_high(inputs, [[1.0], [2.0], [3.0]], 2e-6, 1e-6)


@pytest.mark.parametrize("charge, chosen", [
    ([[1.0, 2.0], [3.0, 0.5], [0.1, 0.2]], [0, 1]),
    ([[0.1, 0.2], [3.0, 0.5], [1.0, 2.0]], [1, 2]),
    ([[0.1, -3.0], [2.0, 0.5], [1.0, 1.0]], [0, 1]),
])
def test_wake_conversions_rank_by_the_greatest_charge(charge, chosen):
    assert list(load.wake_conversions(charge, 2e-6, 1e-6)) == chosen


@pytest.mark.parametrize("charge, chosen", [
    # an exact tie goes to the earlier conversion in either order of the others
    ([[3.3e-12], [1e-12], [3.3e-12]], [0]),
    ([[1e-12], [3.3e-12], [3.3e-12]], [1]),
    # within the resolution is a tie, just past it is not
    ([[3.3e-12], [3.3e-12 + 0.4e-18], [1e-12]], [0]),
    ([[3.3e-12 + 0.4e-18], [3.3e-12], [1e-12]], [0]),
    ([[3.3e-12], [3.3e-12 + 2e-18], [1e-12]], [1]),
    ([[3.3e-12 + 2e-18], [3.3e-12], [1e-12]], [0]),
])
def test_wake_conversions_break_ties_by_order(charge, chosen):
    assert list(load.wake_conversions(charge, 1e-6, 1e-6)) == chosen


def test_wake_conversions_fill_the_window():
    charge = [[float(n), 0.0] for n in range(4)]
    assert list(load.wake_conversions(charge, 2.5e-6, 1e-6)) == [1, 2, 3]
    assert list(load.wake_conversions(charge, 4e-6, 1e-6)) == [0, 1, 2, 3]
    for window in (0.0, 4.01e-6):
        with pytest.raises(load.LoadError, match="window"):
            load.wake_conversions(charge, window, 1e-6)


@pytest.mark.parametrize("words, field", [
    (["--bench", "nobench"], "bench"),
    (["--set", "converter.clock=fast"], "converter.clock"),
    (["--set", 'converter.clock="1.99 MHz"'], "window"),
    (["--set", 'converter.clock="11 MHz"'], "window"),
    (["--set", 'converter.clock="179 MHz"'], "converter.clock"),
    (["--set", "sizing.ramp_conversions=5"], "window"),
    (["--set", 'sizing.sleep="99 us"'], "sizing.sleep"),
])
def test_refusals_name_their_field_and_write_nothing(here, tmp_path, capsys, words, field):
    assert main(COMMAND + words + ["--out-dir", str(tmp_path / "out")]) == 2
    assert f"error: {field}:" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_missing_design_and_a_file_for_a_folder_are_refused(here, tmp_path, capsys):
    assert main(["stimulus", "designs/nodesign.toml", "--bench", "wake", "--out-dir", str(tmp_path / "out")]) == 2
    assert "nodesign.toml" in capsys.readouterr().err
    (tmp_path / "out").write_text("")
    assert main(COMMAND + ["--out-dir", str(tmp_path / "out")]) == 2
    assert "--out-dir" in capsys.readouterr().err
    assert [p.name for p in tmp_path.iterdir()] == ["out"]


@pytest.mark.parametrize("words", [["--set", 'converter.clock="2 MHz"'], ["--set", 'converter.clock="178 MHz"'],
                                   ["--set", "sizing.ramp_conversions=6"], ["--set", 'sizing.sleep="100 us"']])
def test_cases_at_the_limits_are_taken(here, tmp_path, words):
    assert main(COMMAND + words + ["--out-dir", str(tmp_path)]) == 0
    assert json.loads((tmp_path / "wake.json").read_text())["conversions"]


def test_committed_stimulus_equals_a_fresh_build(written):
    for name in ("wake.spice", "wake.json"):
        assert (COMMITTED / name).read_text() == (written / name).read_text(), name
    assert (written / "wake.spice").read_text().splitlines()[0] == \
        "* written by: python3 -m fusref stimulus designs/sar10.toml --bench wake"


def test_written_stimulus_runs_in_spice(written, timeline, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    vdd = 1.62
    first = timeline["decisions"][0]
    second = timeline["conversions"][1]["input"]
    probes = {"en_quiet": ("en", 1e-6, vdd), "en_sleep": ("en", 500e-6, 0.0),
              "force_held": ("force", WAKE - 10e-6, vdd), "rb9_trial": ("rb9", first, 0.0),
              "g9_trial": ("g9", first, 0.0), "g8_trial": ("g8", first, vdd),
              "s_sampling": ("s", WAKE + BIT, vdd), "vin_second": ("vin", WAKE + 1e-6 + BIT, second)}
    nodes = ["s", "sb", "t", "gt", "en", "force", "vin"] + [f"{kind}{k}" for kind in ("rb", "g") for k in range(BITS)]
    lines = ["* the written stimulus read back through resistive loads", f".param vdd={vdd}",
             f'.include "{written / "wake.spice"}"']
    lines += [f"r{node} {node} 0 1meg" for node in nodes]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1u {timeline['end']:.9e}"]
    lines += [f"meas tran {name} find v({node}) at={time:.12e}" for name, (node, time, _) in probes.items()]
    lines += ["setplot new"] + [f"let {name} = tran1.{name}" for name in probes]
    lines += [f"wrdata edge.txt {' '.join(probes)}", ".endc", ".end", ""]
    values = run_deck("\n".join(lines), tmp_path / "run", list(probes), "the wake stimulus", 60)
    for value, (name, (_, _, expected)) in zip(values, probes.items()):
        assert value == pytest.approx(expected, abs=1e-6), name


# converting benches

@pytest.mark.parametrize("scores, count, expected", [
    ([[1e-3, 3e-3, 2e-3]], 2, [1, 2]),
    ([[3e-3, 1e-3, 2e-3]], 2, [0, 2]),
    # ties, within the ranking's resolution, go to the earlier conversion
    ([[2e-3, 1e-3, 2e-3 + 1e-9]], 1, [0]),
    # the rows take turns, each its largest not yet chosen
    ([[5e-3, 4e-3, 0.0, 0.0], [0.0, 0.0, 1e-4, 2e-4]], 2, [0, 3]),
    ([[5e-3, 4e-3, 0.0, 0.0], [5e-3, 0.0, 1e-4, 2e-4]], 2, [0, 3]),
    ([[5e-3, 4e-3, 0.0, 0.0], [5e-3, 4e-3, 1e-4, 2e-4]], 3, [0, 1, 2]),
])
def test_worst_in_turn(scores, count, expected):
    assert stimulus.worst_in_turn(scores, count).tolist() == expected


@pytest.mark.parametrize("scores, count", [([[1.0, math.nan]], 1), ([[1.0, 2.0]], 3), ([], 1)])
def test_worst_in_turn_refuses(scores, count):
    with pytest.raises(stimulus.StimulusError):
        stimulus.worst_in_turn(scores, count)


def test_sine_stimulus(here, tmp_path):
    assert main(["stimulus", "designs/sar10.toml", "--bench", "sine", "--out-dir", str(tmp_path)]) == 0
    timeline = json.loads((tmp_path / "sine.json").read_text())
    assert len(timeline["conversions"]) == 64 and len(timeline["decisions"]) == 640
    design = designs.load("designs/sar10.toml")
    inputs = [entry["input"] for entry in timeline["conversions"]]
    assert np.array_equal(inputs, load.sine(64, 7, design.vref))
    assert timeline["quiet"] == [0.0, 1e-6] and timeline["converting"] == pytest.approx([1e-6, 65e-6], rel=1e-6, abs=0)


def test_sar_stimulus_needs_a_sizing(here, tmp_path):
    assert main(["stimulus", "designs/sar10.toml", "--bench", "sar", "--sizing", str(tmp_path / "none.json"),
                 "--out-dir", str(tmp_path)]) == 2
    assert not (tmp_path / "sar.spice").exists()


def test_committed_sar_stimulus(here):
    timeline = json.loads((here / "benches" / "stimulus" / "sar.json").read_text())
    design = designs.load("designs/sar10.toml")
    conversions = timeline["conversions"]
    assert len(conversions) == 24 and len(timeline["decisions"]) == 240
    assert [entry["input"] for entry in conversions[:16]] == pytest.approx(load.ramp(16, design.vref).tolist(), rel=1e-6, abs=0)
    ramp = load.ramp(design.sizing.ramp_conversions, design.vref)
    assert [entry["input"] for entry in conversions[16:]] == [float(ramp[entry["index"]]) for entry in conversions[16:]]
