"""Figures of the loop and wake benches against hand values and an ngspice run of the loop probe."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fusref import measure, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "measure"
TIMELINE = CASES / "wake.json"

# contract timing: 12 MHz clock, conversions of 12 cycles from the wake, decisions 5 ns before each bit cycle ends
BIT = 1 / 12e6
WAKE = 1002e-6
WINDOW = 6e-6
BAND = 0.98e-3
DECISIONS = [WAKE + n * 1e-6 + (3 + c) * BIT - 5e-9 for n in range(6) for c in range(10)]
LEVEL = 1.0

# two-pole loops of ideal elements with a sense input of Rs and Cs:
# T = gm1 R1 gm2 (R2 || Rs) / ((1 + s R1 C1)(1 + s (R2 || Rs)(C2 + Cs)))
LOOPS = {
    "min": dict(gm1=1e-3, r1=100e3, c1=1.5915494e-9, gm2=10e-3, r2=2e3, c2=39.788736e-12, rs=2e3, cs=39.788736e-12),
    "max": dict(gm1=1e-3, r1=100e3, c1=1.5915494e-9, gm2=5e-3, r2=2e3, c2=159.15494e-12, rs=2e3, cs=159.15494e-12),
}


def closed_form(gm1, r1, c1, gm2, r2, c2, rs=math.inf, cs=0.0):
    """(crossover in Hz, phase margin in degrees, DC gain) of the two-pole loop."""
    load = 1 / (1 / r2 + 1 / rs)
    gain = gm1 * r1 * gm2 * load
    first, second = 1 / (r1 * c1), 1 / (load * (c2 + cs))
    # (1 + y / first^2)(1 + y / second^2) = gain^2 in y = omega^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    return omega / (2 * math.pi), margin, gain


def loop_deck():
    lines = ["* two-pole loops of ideal elements under the loop probe", "vin vref_in 0 dc 1"]
    for load, values in LOOPS.items():
        v = values
        lines += [f"g1_{load} 0 n1_{load} vref_in vref_sense_{load} {v['gm1']:g}",
                  f"r1_{load} n1_{load} 0 {v['r1']:g}",
                  f"c1_{load} n1_{load} 0 {v['c1']:.8g}",
                  f"g2_{load} 0 vref_{load} n1_{load} 0 {v['gm2']:g}",
                  f"r2_{load} vref_{load} 0 {v['r2']:g}",
                  f"c2_{load} vref_{load} 0 {v['c2']:.8g}",
                  # a finite sense impedance, so that Tv alone is not the loop gain
                  f"rs_{load} vref_sense_{load} 0 {v['rs']:g}",
                  f"cs_{load} vref_sense_{load} 0 {v['cs']:.8g}",
                  f"vinj_{load} vref_sense_{load} vref_{load} dc 0 ac 1",
                  f"iinj_{load} 0 vref_sense_{load} dc 0 ac 0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "op", "wrdata loop_op.txt vref_in vref_min vref_max",
              "ac dec 40 1 10g"]
    for load in LOOPS:
        lines += [f"alter vinj_{load} acmag = 0", f"alter iinj_{load} acmag = 1"]
    lines.append("ac dec 40 1 10g")
    for load in LOOPS:
        lines += [f"let sense_voltage = ac1.v(vref_sense_{load})",
                  f"let output_voltage = ac1.v(vref_{load})",
                  f"let probe_current = ac2.i(vinj_{load})",
                  f"wrdata loop_{load}.txt sense_voltage output_voltage probe_current"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    """Folder of one ngspice run of the probe on both loops, as the loop deck writes it."""
    folder = tables.prepare(tmp_path_factory.mktemp("loop") / "run")
    (folder / "loop.cir").write_text(loop_deck())
    try:
        done = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice on the loop probe: no result after 60 s")
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice on the loop probe: {errors[0] if errors else f'exit status {done.returncode}'}")
    return folder


def post(script, folder, *words):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}", *words], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)


def printed(done):
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def refused(done, *words):
    assert done.returncode != 0
    assert done.stdout == "", "a refused run printed a figure"
    message = done.stderr.strip()
    assert "\n" not in message and message
    for word in words:
        assert word in message
    return message


# loop gain and phase margin

@pytest.mark.parametrize("load", ["min", "max"])
def test_probe_margin_against_closed_form(loop_run, load):
    crossover, margin, _ = closed_form(**LOOPS[load])
    found_crossover, found_margin = measure.loop_margin(loop_run / f"loop_{load}.txt")
    assert found_margin == pytest.approx(margin, abs=1.0)
    assert found_crossover == pytest.approx(crossover, rel=0.01, abs=0)
    # the voltage return ratio alone misses the sense impedance by far more than the tolerance
    record = measure.read_columns(loop_run / f"loop_{load}.txt", measure.LOOP_COLUMNS, "frequency", True)
    alone = -record.columns["output_voltage"] / record.columns["sense_voltage"]
    assert abs(measure.phase_margin(record.scale, alone)[1] - margin) > 20


def test_loop_post_end_to_end(loop_run):
    figures = printed(post("loop_post.py", loop_run))
    assert list(figures) == ["pm_min_deg", "pm_max_deg", "dc_error_mv", "dc_error_max_load_mv"]
    for load in LOOPS:
        assert figures[f"pm_{load}_deg"] == pytest.approx(closed_form(**LOOPS[load])[1], abs=1.0)
    # hand values: V(vref) = 1 V * 1000 / 1001 at the minimum load and 1 V * 500 / 501 at the maximum
    assert figures["dc_error_mv"] == pytest.approx(-1e3 / 1001, rel=1e-4, abs=0)
    assert figures["dc_error_max_load_mv"] == pytest.approx(-1e3 / 501, rel=1e-4, abs=0)


def test_reversed_probe_is_refused(loop_run):
    record = measure.read_columns(loop_run / "loop_min.txt", measure.LOOP_COLUMNS, "frequency", True)
    columns = record.columns
    with pytest.raises(measure.MeasureError, match="reversed"):
        measure.loop_gain(columns["output_voltage"], columns["sense_voltage"], columns["probe_current"])


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(0, 10, 401)


@pytest.mark.parametrize("gain, words", [
    (0.5 * two_pole(FREQUENCY, 1.0, 1e3, 1e6), "never crosses 0 dB"),
    # a resonance of Q 10 at 2 MHz lifts the loop gain above 0 dB again after its first crossing
    (two_pole(FREQUENCY, 1000.0, 1e3, 1e6) / (1 + 1j * FREQUENCY / 2e7 - (FREQUENCY / 2e6) ** 2),
     "crosses 0 dB 3 times"),
    (-two_pole(FREQUENCY, 1000.0, 1e3, 1e6), "feeds back positively"),
    (0.5 * (1 + 1j * FREQUENCY / 1e2), "rises through 0 dB"),
])
def test_loop_gain_without_one_crossing_is_refused(gain, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.phase_margin(FREQUENCY, gain)


def test_phase_margin_of_a_synthetic_loop():
    # 1000 with poles at 1 kHz and 1 MHz: crossover at 786 kHz, 51.9 deg by the closed form
    crossover, margin, _ = closed_form(1e-3, 1e6, 1 / (2e6 * math.pi * 1e3), 1.0, 1.0, 1 / (2 * math.pi * 1e6))
    found = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 1e6))
    assert found[1] == pytest.approx(margin, abs=0.1) and found[0] == pytest.approx(crossover, rel=1e-3, abs=0)


@pytest.mark.parametrize("vref, expected", [(0.9985, -1.5), (1.0015, 1.5)])
def test_dc_error_keeps_its_sign(vref, expected):
    assert measure.dc_error_mv(1.0, vref) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("minimum, maximum", [(0.9995, 0.9900), (0.9900, 0.9995)])
def test_dc_error_is_the_minimum_load_instance_in_either_order(loop_run, tmp_path, minimum, maximum):
    (tmp_path / "loop_op.txt").write_text(f"vref_in vref_in vref_min vref_max\n1.0 1.0 {minimum} {maximum}\n")
    for load in ("min", "max"):
        shutil.copy(loop_run / f"loop_{load}.txt", tmp_path / f"loop_{load}.txt")
    figures = measure.loop_figures(tmp_path)
    assert figures["dc_error_mv"] == pytest.approx((minimum - 1.0) * 1e3, abs=1e-9)
    assert figures["dc_error_max_load_mv"] == pytest.approx((maximum - 1.0) * 1e3, abs=1e-9)


# wake

def wake_record(errors, level=LEVEL, decisions=DECISIONS):
    """times and vref, quiet at level up to the wake, then level + errors[k] at decision k, linear between."""
    times = [0.0, 1e-6, 2e-6, WAKE] + list(decisions) + [WAKE + WINDOW]
    values = [level] * 4 + [level + error for error in errors] + [level + errors[-1]]
    return np.array(times), np.array(values)


def settling(errors, decisions=DECISIONS):
    times, vref = wake_record(errors, decisions=decisions)
    arguments = (times, vref, LEVEL, decisions, BAND, WAKE, WINDOW)
    return measure.settle_time(*arguments), measure.settle_fine(*arguments)


def errors_at(pairs):
    errors = [0.0] * len(DECISIONS)
    for index, error in pairs.items():
        errors[index] = error
    return errors


def test_settle_of_a_known_last_excursion():
    # outside the band down to instant 3 (6 bit periods less 5 ns, 495 ns), 0.48 mV at instant 4
    errors = errors_at({0: -30e-3, 1: -12e-3, 2: -4e-3, 3: -1.98e-3, 4: -0.48e-3, 5: 0.2e-3})
    settle, fine = settling(errors)
    assert settle == pytest.approx(495e-9, abs=1e-12)
    # hand value: |e| falls from 1.98 to 0.48 mV over one bit period and meets 0.98 mV two thirds of the way
    assert fine == pytest.approx(495e-9 + 2 / 3 * 83.3333e-9, abs=1e-12)


@pytest.mark.parametrize("index, expected", [(19, 1.995e-6), (20, 2.245e-6)])
def test_settle_on_either_side_of_2_us(index, expected):
    # instant 19 is the last bit of the second conversion, instant 20 the first bit of the third
    errors = errors_at({index: 1.5e-3})
    settle, fine = settling(errors)
    assert settle == pytest.approx(expected, abs=1e-12)
    assert (settle > 2e-6) == (index == 20)
    assert settle < fine < DECISIONS[index + 1] - WAKE


def test_settle_of_a_vref_outside_at_the_end_reads_the_window():
    errors = errors_at({k: -1.2e-3 for k in range(40, 60)})
    assert settling(errors) == (pytest.approx(6e-6, rel=1e-6, abs=0), pytest.approx(6e-6, rel=1e-6, abs=0))


def test_settle_of_a_vref_inside_throughout():
    errors = errors_at({0: 0.97e-3, 7: -0.97e-3})
    assert settling(errors) == (0.0, pytest.approx(245e-9, abs=1e-12))


@pytest.mark.parametrize("early, late", [(5e-3, 1.2e-3), (1.2e-3, 5e-3), (-5e-3, 1.2e-3), (1.2e-3, -5e-3)])
def test_settle_takes_the_last_excursion_not_the_largest(early, late):
    settle, fine = settling(errors_at({5: early, 30: late}))
    assert settle == pytest.approx(DECISIONS[30] - WAKE, abs=1e-15)
    # hand value: |e| falls from |late| to 0 over one bit period and meets the band at 1 - 0.98 mV / |late| of it
    assert fine == pytest.approx(DECISIONS[30] - WAKE + (1 - BAND / abs(late)) * BIT, abs=1e-15)


def test_settle_fine_is_continuous_at_the_first_instant():
    just_outside = settling(errors_at({0: 0.98001e-3}))
    inside = settling(errors_at({0: 0.97999e-3}))
    assert just_outside[0] == pytest.approx(245e-9, abs=1e-15) and inside[0] == 0
    assert just_outside[1] == pytest.approx(inside[1], abs=1e-11)


def test_falling_time_is_refused():
    times, vref = wake_record(errors_at({}))
    times[2], times[3] = times[3], times[2]
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.settle_time(times, vref, LEVEL, DECISIONS, BAND, WAKE, WINDOW)


def test_decisions_outside_the_window_are_refused():
    times, vref = wake_record(errors_at({}))
    with pytest.raises(measure.MeasureError, match="decisions"):
        measure.settle_time(times, vref, LEVEL, [WAKE - 1e-9] + DECISIONS, BAND, WAKE, WINDOW)


def ramp(step):
    """vref rising by step over each half of the V_q window, on uneven time steps."""
    times = np.array([0.0, 0.3e-6, 1e-6, 1.1e-6, 1.13e-6, 1.5e-6, 1.72e-6, 1.9e-6, 2e-6, 2.5e-6])
    return times, LEVEL + step / 0.5e-6 * (times - 1e-6)


@pytest.mark.parametrize("step", [1.9e-6, -1.9e-6])
def test_quiet_level_of_halves_1_9_uv_apart(step):
    times, vref = ramp(step)
    # hand value: the mean of a ramp is its value at the middle of the window
    assert measure.quiet_level(times, vref, 1e-6, 2e-6) == pytest.approx(LEVEL + step, abs=1e-12)


@pytest.mark.parametrize("step", [2.1e-6, -2.1e-6])
def test_quiet_level_of_halves_2_1_uv_apart_fails(step):
    times, vref = ramp(step)
    with pytest.raises(measure.MeasureError) as error:
        measure.quiet_level(times, vref, 1e-6, 2e-6)
    assert "2.100 uV apart" in str(error.value)
    assert f"{1e3 * (LEVEL + step / 2):.6f} mV" in str(error.value)
    assert f"{1e3 * (LEVEL + 3 * step / 2):.6f} mV" in str(error.value)


def sleep_record():
    # 0.5 uA sampled every 10 us to 950 us, then 2.5 uA from 950.001 us on two points only
    times = np.array([880, 900, 910, 920, 930, 940, 950, 950.001, 1000, 1002]) * 1e-6
    current = np.array([0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 2.5, 2.5, 80.0]) * 1e-6
    return times, current


@pytest.mark.parametrize("start, stop, expected", [
    # hand values: (0.5 * 50 + 1.5 * 0.001 + 2.5 * 49.999) / 100, and the same from 945 us over 55 us
    (900e-6, 1000e-6, 1.49999), (945e-6, 1000e-6, 127.499 / 55),
])
def test_mean_current_against_hand_value(start, stop, expected):
    times, current = sleep_record()
    assert measure.mean_current(times, current, start, stop) * 1e6 == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(870e-6, 1000e-6), (950e-6, 1003e-6), (1000e-6, 950e-6)])
def test_mean_current_outside_the_record_is_refused(start, stop):
    times, current = sleep_record()
    with pytest.raises(measure.MeasureError, match="sleep_window"):
        measure.mean_current(times, current, start, stop)


# reader

HEADER = " time            vref_a          vref_b         \n"


@pytest.mark.parametrize("text, field, words", [
    (HEADER + " 0.0e+00  1.0e+00\n", "wake.txt", "2 numbers where the header names 3"),
    (HEADER + " 0.0e+00  1.0e+00  1.0o+00\n", "wake.txt", "cannot read"),
    (HEADER + " 0.0e+00  1.0e+00  nan\n", "vref_b", "not a finite number"),
    (HEADER + " 0.0e+00  1.0e+00  1.0e+00\n 1.0e-09  1.0e+00  -inf\n", "vref_b", "not a finite number"),
    (HEADER, "wake.txt", "no rows"),
    ("", "wake.txt", "no header"),
    (" 0.0e+00  1.0e+00  1.0e+00\n", "wake.txt", "not a line of names"),
    (" time            vref_a          vref_x         \n 0.0e+00  1.0e+00  1.0e+00\n", "vref_b", "no column"),
    (" frequency       vref_a          vref_b         \n 1.0e+00  1.0e+00  1.0e+00\n", "wake.txt", "scale"),
    (" time  vref_a  vref_b  vref_b\n 0  1  1  0\n", "vref_b", "2 times"),
])
def test_reader_refuses(tmp_path, text, field, words):
    (tmp_path / "wake.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=words) as error:
        measure.read_columns(tmp_path / "wake.txt", ["vref_a", "vref_b"], scale="time")
    assert error.value.field == field


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file") as error:
        measure.read_columns(tmp_path / "wake.txt", ["vref_a"])
    assert error.value.field == "wake.txt"


def test_reader_refuses_a_real_vector_for_a_complex_one(loop_run):
    with pytest.raises(measure.MeasureError, match="real vector"):
        measure.read_columns(loop_run / "loop_op.txt", ["vref_min"], complex_values=True)
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.read_columns(loop_run / "loop_min.txt", ["sense_voltage"], scale="frequency")


# post scripts

# the end of the six conversions after the wake, and a point past it
TAIL = (1008e-6, 1009e-6)


def write_wake(folder, copies, junction=(0.0, 0.0), tail=TAIL):
    """wake.txt as ngspice writes it, on the timeline of tests/cases/measure/wake.json, with rows at the times of
    tail after the last decision instant.

    Each copy is quiet at its level, then at its errors at the six decision instants.  supply_a is 0.5 uA over
    the sleep window, rises to 60 uA at the first decision, holds to 1008 us and rises to 150 uA at 1009 us.
    junction_b is 0 but for 7 uA at 500 us in the sleep, junction[0] and junction[1] at the first and third
    decisions and 10 uA at 1009 us.
    """
    decisions = [WAKE + n * 1e-6 + 0.995e-6 for n in range(6)]
    times = [0.0, 1e-6, 1.4e-6, 2e-6, 2.0001e-6, 500e-6, 902e-6, 1002e-6] + decisions + list(tail)
    late = [time > 1008e-6 for time in tail]
    columns = []
    for level, errors in copies:
        columns.append([level] * 8 + [level + error for error in errors] + [level + errors[-1]] * len(tail))
    current = [40e-6] * 4 + [0.5e-6] * 4 + [60e-6] * 6 + [150e-6 if past else 60e-6 for past in late]
    # the boost node high through the sleep, falling from 1.8 V at the wake to 0 at the second decision
    boost = [0.0] * 4 + [1.8] * 4 + [1.8, 0.0] + [0.0] * (4 + len(tail))
    well = [0.0] * 5 + [7e-6] + [0.0] * 2 + [junction[0], 0.0, junction[1], 0.0, 0.0, 0.0]
    well += [10e-6 if past else 0.0 for past in late]
    names = ("time", "vref_a", "vref_b", "vref_c", "supply_a", "boost_a", "junction_b")
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(times, *columns, current, boost, well):
        lines.append("".join(f"{value: .8e} " for value in row))
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("low, high", [(1, 3), (3, 1)])
def test_wake_post_end_to_end(tmp_path, low, high):
    # every copy 1.5 mV from its V_q up to its last excursion, at the first decision for the sleep copy
    outside = {"sleep": 0, "low": low, "high": high}
    copies = []
    for level, copy in zip((1.0, 1.0002, 0.9999), ("sleep", "low", "high")):
        errors = [0.0] * 6
        for k in range(outside[copy] + 1):
            errors[k] = 1.5e-3
        copies.append((level, errors))
    figures = printed(post("wake_post.py", write_wake(tmp_path, copies), "--timeline", str(TIMELINE)))
    assert list(figures) == ["settle_us", "settle_fine_us", "settle_sleep_us", "settle_low_us", "settle_high_us",
                             "vq_sleep_mv", "vq_low_mv", "vq_high_mv", "sleep_ua", "active_ua", "boost_us",
                             "burst_ua", "junction_ua", "junction_mean_ua"]
    settles = {copy: 0.995 + outside[copy] for copy in outside}
    for copy, value in settles.items():
        assert figures[f"settle_{copy}_us"] == pytest.approx(value, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(3.995, abs=1e-6)
    # hand value: |e| falls from 1.5 mV to 0 over 1 us and meets 0.98 mV at 0.52 / 1.5 of it
    assert figures["settle_fine_us"] == pytest.approx(3.995 + 0.52 / 1.5, abs=1e-5)
    assert figures["vq_low_mv"] == pytest.approx(1000.2, abs=1e-4)
    assert figures["sleep_ua"] == pytest.approx(0.5, rel=1e-6, abs=0)
    # the supply steps from 0.5 uA to 60 uA at the wake's first decision, before the last two conversions
    assert figures["active_ua"] == pytest.approx(60.0, rel=1e-6, abs=0)
    # hand value: 1.8 V at the first decision, 0.995 us after the wake, falling linearly to 0 over the next 1 us
    assert figures["boost_us"] == pytest.approx(1.495, abs=1e-6)
    assert figures["burst_ua"] == pytest.approx(BURST_UA, rel=1e-6, abs=0)
    assert figures["junction_ua"] == 0 and figures["junction_mean_ua"] == 0


# hand value: 0.5 to 60 uA over the first 0.995 us, 30.09875 uA us, then 60 uA for 5.005 us, 300.3 uA us, over 6 us
BURST_UA = 330.39875 / 6


@pytest.mark.parametrize("tail, refused", [((1008e-6,), False), ((1007.999e-6,), True)])
def test_burst_current_against_hand_mean(tmp_path, tail, refused):
    # the supply is 0.5 uA before the wake and rises to 150 uA after 1008 us, so a shifted window reads otherwise
    folder = write_wake(tmp_path, [(1.0, [0.0] * 6)] * 3, tail=tail)
    if refused:
        with pytest.raises(measure.MeasureError, match="not a window inside the record") as error:
            measure.wake_figures(folder, TIMELINE)
        assert error.value.field == "burst"
    else:
        assert measure.wake_figures(folder, TIMELINE)["burst_ua"] == pytest.approx(BURST_UA, rel=1e-9, abs=0)


def test_burst_follows_the_timeline_conversions(tmp_path):
    timeline = tmp_path / "timeline.json"
    data = json.loads(TIMELINE.read_text())
    data["conversions"] = data["conversions"][:5]
    timeline.write_text(json.dumps(data))
    # hand value: as BURST_UA, with 60 uA for 4.005 us, over 5 us
    figures = measure.wake_figures(write_wake(tmp_path, [(1.0, [0.0] * 6)] * 3), timeline)
    assert figures["burst_ua"] == pytest.approx((30.09875 + 240.3) / 5, rel=1e-9, abs=0)


@pytest.mark.parametrize("junction, peak, mean", [
    # hand values: the mean over the first conversion is 0.5024875 of the first peak, from 0 at the wake to the
    # peak at 0.995 us, then down to 0.995 of it at 1 us
    ((3e-6, 1e-6), 3.0, 3 * 0.5024875),
    ((1e-6, 3e-6), 3.0, 0.5024875),
    # a reverse current of greater size is not the peak, the sign is kept
    ((-5e-6, 1e-6), 1.0, -5 * 0.5024875),
])
def test_junction_peak_of_two_unequal_peaks(tmp_path, junction, peak, mean):
    # 7 uA in the sleep and 10 uA after 1008 us lie outside the burst
    figures = measure.wake_figures(write_wake(tmp_path, [(1.0, [0.0] * 6)] * 3, junction), TIMELINE)
    assert figures["junction_ua"] == pytest.approx(peak, rel=1e-9, abs=0)
    assert figures["junction_mean_ua"] == pytest.approx(mean, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop, expected", [(0.0, 3e-6, 3.0), (1.5e-6, 3e-6, 2.0), (2.5e-6, 3e-6, 0.75)])
def test_peak_current_interpolates_its_ends(start, stop, expected):
    times = np.array([0.0, 1e-6, 2e-6, 3e-6])
    current = np.array([1.0, 3.0, 1.0, 0.5])
    assert measure.peak_current(times, current, start, stop) == pytest.approx(expected, abs=1e-12)


def test_peak_current_outside_the_record_is_refused():
    with pytest.raises(measure.MeasureError, match="not a window inside") as error:
        measure.peak_current(np.array([0.0, 1e-6]), np.array([1.0, 2.0]), 0.0, 1.1e-6)
    assert error.value.field == "burst"


BOOST_TIMES = np.array([0.0, 1e-6, 2e-6, 3e-6, 9e-6])


@pytest.mark.parametrize("boosting, expected", [
    # high at the wake, crossing 0.9 V halfway from 2 to 3 us: 1.5 us after a wake at 1 us
    ([1.8, 1.8, 1.8, 0.0, 0.0], 1.5e-6),
    # already low at the wake
    ([0.0, 0.0, 0.0, 0.0, 0.0], 0.0),
    # never falls: the window
    ([1.8, 1.8, 1.8, 1.8, 1.8], 7e-6),
])
def test_boost_time_against_hand_values(boosting, expected):
    assert measure.boost_time(BOOST_TIMES, np.array(boosting), 1e-6, 8e-6) == pytest.approx(expected, abs=1e-12)


def test_boost_time_refuses_a_record_that_misses_the_wake():
    with pytest.raises(measure.MeasureError, match="does not hold the wake"):
        measure.boost_time(BOOST_TIMES, np.ones(5), 1e-6, 10e-6)


@pytest.mark.parametrize("sleep, refused", [(-1.1e-9, True), (-0.9e-9, False)])
def test_sleep_current_below_the_floor_is_refused(tmp_path, sleep, refused):
    copies = [(1.0, [0.0] * 6)] * 3
    folder = write_wake(tmp_path, copies)
    text = (folder / "wake.txt").read_text().replace(f"{0.5e-6: .8e}", f"{sleep: .8e}")
    (folder / "wake.txt").write_text(text)
    if refused:
        with pytest.raises(measure.MeasureError, match="sign or its source"):
            measure.wake_figures(folder, TIMELINE)
    else:
        assert measure.wake_figures(folder, TIMELINE)["sleep_ua"] == pytest.approx(sleep * 1e6, rel=1e-6, abs=0)


def test_wake_post_reads_the_window_for_a_copy_outside_at_the_end(tmp_path):
    copies = [(1.0, [0.0] * 6), (1.0, [0.0] * 5 + [-1.0e-3]), (1.0, [0.0] * 6)]
    figures = printed(post("wake_post.py", write_wake(tmp_path, copies), "--timeline", str(TIMELINE)))
    assert figures["settle_us"] == figures["settle_fine_us"] == figures["settle_low_us"] == 6
    assert figures["settle_sleep_us"] == 0 and figures["settle_high_us"] == 0


def damage(path, line, old, new):
    lines = path.read_text().splitlines()
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def quiet_wake(folder):
    return write_wake(folder, [(1.0, [0.0] * 6)] * 3)


@pytest.mark.parametrize("spoil, words", [
    (lambda folder: (folder / "wake.txt").unlink(), ["wake.txt", "no such file"]),
    (lambda folder: damage(folder / "wake.txt", 5, "e-", "x-"), ["wake.txt:6", "cannot read"]),
    (lambda folder: damage(folder / "wake.txt", 0, "vref_c", "vref_d"), ["vref_c", "no column"]),
    (lambda folder: damage(folder / "wake.txt", 0, "supply_a", "supply_b"), ["supply_a", "no column"]),
    (lambda folder: damage(folder / "wake.txt", 0, "junction_b", "junction_a"), ["junction_b", "no column"]),
    (lambda folder: damage(folder / "wake.txt", 9, "1.80000000e+00  0.00000000e+00", "1.80000000e+00  0.0000000o+00"),
     ["wake.txt:10", "cannot read"]),
])
def test_wake_post_refuses(tmp_path, spoil, words):
    spoil(quiet_wake(tmp_path))
    refused(post("wake_post.py", tmp_path, "--timeline", str(TIMELINE)), "wake_post: ", *words)


@pytest.mark.parametrize("old, new, words", [
    ('"band"', '"limit"', ["band", "has no band"]),
    ('"quiet": [0, 2e-6]', '"quiet": [1.5e-6, 2e-6]', ["quiet", "less than the 1 us"]),
    ('"wake": 1.002e-3', '"wake": "1.002 ms"', ["wake", "not a finite number"]),
    ('"conversion_period": 1e-6', '"period": 1e-6', ["conversion_period", "has no conversion_period"]),
    ('"conversion_period": 1e-6', '"conversion_period": -1e-6', ["conversion_period", "not positive"]),
    ('"conversions": [', '"conversions": 6, "ramp": [', ["conversions", "not a list"]),
])
def test_wake_post_refuses_a_garbled_timeline(tmp_path, old, new, words):
    timeline = tmp_path / "timeline.json"
    assert old in TIMELINE.read_text()
    timeline.write_text(TIMELINE.read_text().replace(old, new))
    refused(post("wake_post.py", quiet_wake(tmp_path), "--timeline", str(timeline)), *words)


def test_wake_post_refuses_an_unsettled_quiet_window(tmp_path):
    quiet_wake(tmp_path)
    # a spike of 30 uV at 1.4 us on every copy, a triangle from 1 to 2 us whose halves average 17.5 and 12.5 uV
    damage(tmp_path / "wake.txt", 3, "1.00000000e+00", "1.00003000e+00")
    refused(post("wake_post.py", tmp_path, "--timeline", str(TIMELINE)), "vref_a", "5.000 uV apart")


def test_posts_refuse_a_missing_run_folder():
    refused(post("loop_post.py", None), "SIGNOFF_DIR")
    refused(post("wake_post.py", None, "--timeline", str(TIMELINE)), "SIGNOFF_DIR")


@pytest.mark.parametrize("spoil, words", [
    (lambda folder: (folder / "loop_max.txt").unlink(), ["loop_max.txt", "no such file"]),
    (lambda folder: damage(folder / "loop_min.txt", 40, "e", "g"), ["loop_min.txt:41", "cannot read"]),
    (lambda folder: damage(folder / "loop_op.txt", 0, "vref_max", "vref_top"), ["vref_max", "no column"]),
    (lambda folder: damage(folder / "loop_min.txt", 0, "probe_current", "probe_flow"),
     ["probe_current", "no column"]),
])
def test_loop_post_refuses(loop_run, tmp_path, spoil, words):
    folder = tmp_path / "run"
    shutil.copytree(loop_run, folder)
    spoil(folder)
    refused(post("loop_post.py", folder), "loop_post: ", *words)
