import numpy as np
import pytest

from fusref import model

C_D = 100e-12
BIT = 83.333e-9
DECISION = 78.333e-9


def linear_loop(pole_ratio=4.5, transconductance=5e-3, c_out=C_D, c_gate=0.2e-12, pass_gm=0.6e-3, quiescent=40e-6):
    """A VCCS into R1 and C_gate at the pass gate, a linear pass device and a constant bleeder."""
    crossover = transconductance / c_out
    r1 = 1 / (pole_ratio * crossover * c_gate)
    drive = transconductance / (r1 * pass_gm)
    vsg = 0.7
    # linear about the operating point and never below zero
    grid = np.linspace(0.0, 2.0, 401)
    row = np.maximum(quiescent + pass_gm * (grid - vsg), 0.0)
    return model.Loop(model.Surface(0.0, 0.005, 0.0, 2.0, [row, row]), model.Curve.linear(1.0, 0.0),
                      model.Curve.linear(quiescent, 0.0), tail=0.0, linear_range=1.0, c_gate=c_gate, c_out=c_out,
                      vdd=1.8, vref_in=1.0, gate_resistance=r1, gate_bias=vsg, linear=True, transconductance=drive)


def one_edge(loop, charge, tau=1e-13, fineness=1):
    timing = model.Timing(BIT, DECISION, 0.0, 1)
    run = model.convert(loop, [0], [[charge]], [[0.0]], [[tau]], [-1], timing, fineness=fineness)
    return float(run.errors[0, 0])


def two_pole(droop, s1, s2, t):
    """Closed-form response of the loop with no output conductance to a charge step, from e(0) = -droop, e'(0) = 0."""
    return -droop * (s2 * np.exp(s1 * t) - s1 * np.exp(s2 * t)) / (s2 - s1)


def test_closed_loop_poles_at_the_design_ratio():
    small = linear_loop().small_signal()
    s1, s2, residue = small.poles(C_D)
    crossover = 5e-3 / C_D
    # hand values: p2 = 4.5 wc gives poles at 1.5 wc and 3 wc, and the slow one carries twice the step
    assert s1[0] == pytest.approx(-1.5 * crossover, rel=1e-9, abs=0)
    assert s2[0] == pytest.approx(-3.0 * crossover, rel=1e-9, abs=0)
    assert residue[0] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert small.gate_pole[0] / small.crossover[0] == pytest.approx(4.5, rel=1e-6, abs=0)


def test_one_edge_against_the_two_pole_closed_form():
    # DR1: one edge, second pole at 4.5 times the crossover
    charge = 2.96e-12
    loop = linear_loop()
    crossover = 5e-3 / C_D
    expected = two_pole(charge / C_D, -1.5 * crossover, -3 * crossover, DECISION)
    assert one_edge(loop, charge) == pytest.approx(expected, rel=0.02, abs=0)
    # the single dominant pole with its residue agrees too, and the naive G_m / C_D pole does not
    assert expected == pytest.approx(-charge / C_D * 2 * np.exp(-1.5 * crossover * DECISION), rel=0.01, abs=0)
    assert abs(expected / (-charge / C_D * np.exp(-crossover * DECISION))) < 0.5


def test_ringing_loop_against_the_closed_form():
    # p2 at 1.7 times the crossover gives complex poles and an overshoot of the other sign (DR1's failing case)
    charge = 2.96e-12
    loop = linear_loop(pole_ratio=1.7)
    s1, s2, _ = loop.small_signal().poles(C_D)
    crossover = 5e-3 / C_D
    a, wc = 1.7 * crossover, crossover
    root = np.sqrt(complex(a * a / 4 - a * wc))
    expected = two_pole(charge / C_D, -a / 2 + root, -a / 2 - root, DECISION).real
    value = one_edge(loop, charge)
    assert value > 0
    assert value == pytest.approx(expected, rel=0.02, abs=0)


def test_finer_steps_move_the_error_little():
    loop = linear_loop()
    coarse, fine = one_edge(loop, 2.96e-12, tau=2e-9), one_edge(loop, 2.96e-12, tau=2e-9, fineness=4)
    assert coarse == pytest.approx(fine, rel=0.01, abs=0)


def test_slew_of_the_bleeder_against_the_hand_slope():
    # vref starts 0.3 V high with the pass gate at vdd: only the bleeder pulls it down, at I / C
    loop = linear_loop()
    timing = model.Timing(BIT, DECISION, 0.0, 1)
    zeros = np.zeros((1, 1, 1))
    times, errors = model.wake(loop, [0], [1.3], zeros, zeros, zeros + 1e-12, timing, 0.0, 0.0, 1.0, BIT)
    expected = 0.3 - 40e-6 * times[0] / C_D
    assert errors[0, 0] == pytest.approx(expected, rel=0.01, abs=0)


def test_slew_where_the_pass_device_runs_out():
    # the pass device gives at most 400 uA however hard its gate is driven
    limit, bleed = 400e-6, 40e-6
    x = np.linspace(0.0, 2.0, 401)
    current = np.clip(bleed + 2e-3 * (x - 0.7), 0.0, limit)
    surface = model.Surface(0.0, 0.005, 0.0, 2.0, np.array([current, current]))
    loop = model.Loop(surface, model.Curve.linear(1.0, 0.0), model.Curve.linear(bleed, 0.0), tail=0.0,
                      linear_range=1.0, c_gate=0.05e-12, c_out=C_D, vdd=1.8, vref_in=1.0, gate_resistance=2e4,
                      gate_bias=0.7, linear=True, transconductance=1e-3)
    timing = model.Timing(BIT, DECISION, 0.0, 1)
    zeros = np.zeros((1, 1, 1))
    v_q, s_q = loop.equilibrium()
    assert v_q[0] == pytest.approx(1.0, abs=1e-6)
    times, errors = model.wake(loop, [0], [0.5], zeros, zeros, zeros + 1e-12, timing, 0.0, 0.0, 1.0, BIT)
    # the gate reaches the clip within a few ns, after which vref rises at (limit - bleed) / C_D
    expected = -0.5 + (limit - bleed) * times[0] / C_D
    assert errors[0, 0] == pytest.approx(expected, rel=0.03, abs=0)


@pytest.mark.parametrize("values, expected", [
    ([[1e-4, -3e-4]], (-3e-4, (0, 1))), ([[-3e-4, 1e-4]], (-3e-4, (0, 0))),
    ([[3e-4, -1e-4]], (3e-4, (0, 0))), ([[-1e-4, 3e-4]], (3e-4, (0, 1))),
    ([[2e-4, -2e-4]], (2e-4, (0, 0))),
])
def test_worst_keeps_the_sign_of_the_larger_error(values, expected):
    assert model.worst(values) == expected


@pytest.mark.parametrize("values", [[], [[np.nan, 1e-4]]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(model.ModelError):
        model.worst(values)


def test_garbled_edges_are_refused():
    loop = linear_loop()
    timing = model.Timing(BIT, DECISION, 0.0, 2)
    with pytest.raises(model.ModelError, match="edges"):
        model.convert(loop, [0], [[1e-12]], [[0.0]], [[1e-9]], [-1], timing)
    with pytest.raises(model.ModelError, match="previous"):
        model.convert(loop, [0], [[1e-12, 1e-12]], [[0.0, 0.0]], [[1e-9, 1e-9]], [3], timing)
    with pytest.raises(model.ModelError, match="edges"):
        model.convert(loop, [0], [[1e-12, 1e-12]], [[0.0, 0.0]], [[-1e-9, 1e-9]], [-1], timing)


def test_carry_that_does_not_settle_fails():
    # a loop far too slow to recover within a conversion, with one pass allowed
    loop = linear_loop(transconductance=5e-6)
    timing = model.Timing(BIT, DECISION, 2 * BIT, 1)
    with pytest.raises(model.ModelError, match="residue"):
        model.convert(loop, [0, 0], [[3e-12], [3e-12]], [[0.0], [0.0]], [[1e-9], [1e-9]], [-1, 0], timing, passes=1)


def test_residue_carries_into_the_next_conversion():
    loop = linear_loop(transconductance=1e-3)
    timing = model.Timing(BIT, DECISION, 2 * BIT, 1)
    alone = model.convert(loop, [0], [[3e-12]], [[0.0]], [[1e-9]], [-1], timing).errors[0, 0]
    after = model.convert(loop, [0, 0], [[3e-12], [3e-12]], [[0.0], [0.0]], [[1e-9], [1e-9]], [-1, 0], timing)
    assert after.errors[0, 0] == pytest.approx(alone, rel=1e-6, abs=0)
    assert after.errors[1, 0] < alone < 0
    assert after.passes >= 2


@pytest.mark.parametrize("times, errors, expected", [
    ([1.0, 2.0, 3.0], [[2e-3, 5e-4, 1e-4]], 1.0),
    ([1.0, 2.0, 3.0], [[5e-4, -2e-3, 1e-4]], 2.0),
    ([1.0, 2.0, 3.0], [[1e-4, 1e-4, 1e-4]], 0.0),
    ([1.0, 2.0, 3.0], [[1e-4, 1e-4, 2e-3]], 6.0),
])
def test_settle_time(times, errors, expected):
    assert model.settle_time(times, errors, 0.98e-3, 6.0)[0] == expected


def test_settle_time_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.settle_time([], [[]], 0.98e-3, 6.0)


def test_tanh_pair_gives_gm1_r1_gm_p():
    # the pair's tanh has the slope gm1 at balance, so G_m = gm1 R1 gm_p as in the linear loop
    tail, gm1, r1, pass_gm = 20e-6, 0.2e-3, 60e3, 0.5e-3
    grid = np.linspace(0.0, 2.0, 401)
    row = np.maximum(40e-6 + pass_gm * (grid - 0.7), 0.0)
    loop = model.Loop(model.Surface(0.0, 0.005, 0.0, 2.0, [row, row]), model.Curve.linear(1.0, 0.0),
                      model.Curve.linear(40e-6, 0.0), tail=tail, linear_range=tail / gm1, c_gate=0.2e-12, c_out=C_D,
                      vdd=1.8, vref_in=1.0, gate_resistance=r1, gate_bias=0.7)
    small = loop.small_signal()
    assert small.transconductance[0] == pytest.approx(gm1 * r1 * pass_gm, rel=1e-6, abs=0)
    assert small.gate_pole[0] == pytest.approx(1 / (r1 * 0.2e-12), rel=1e-6, abs=0)


# the mirror's lag and the switches' delivery

def tanh_loop(lag, tail=20e-6, linear_range=0.1, c_gate=0.1e-12, r1=40e3, pass_gm=0.6e-3, quiescent=40e-6):
    """A pair of tanh steering whose pushing half may lag, into R1 and C_gate, a linear pass device and a constant
    bleeder."""
    vsg = 0.7
    grid = np.linspace(0.0, 2.0, 401)
    row = np.maximum(quiescent + pass_gm * (grid - vsg), 0.0)
    return model.Loop(model.Surface(0.0, 0.005, 0.0, 2.0, [row, row]), model.Curve.linear(1.0, 0.0),
                      model.Curve.linear(quiescent, 0.0), tail=tail, linear_range=linear_range, c_gate=c_gate,
                      c_out=C_D, vdd=1.8, vref_in=1.0, gate_resistance=r1, gate_bias=vsg, mirror_lag=lag)


def test_lagged_mirror_is_the_exact_first_order_lag():
    from scipy.integrate import solve_ivp
    stepper = model.Stepper(tanh_loop(1.5e-9), np.array([0]))
    stepper.mirror = np.array([2e-6])
    start, end, dt, lag = 5e-6, 9e-6, 2e-9, 1.5e-9
    mean, final = stepper.lagged(np.array([start]), np.array([end]), dt)
    found = solve_ivp(lambda t, y: [(start + (end - start) * t / dt - y[0]) / lag, y[0]], (0, dt), [2e-6, 0.0],
                      rtol=1e-12, atol=1e-20)
    assert final[0] == pytest.approx(found.y[0, -1], rel=1e-9, abs=0)
    assert mean[0] == pytest.approx(found.y[1, -1] / dt, rel=1e-9, abs=0)


def test_mirror_lag_against_a_second_integration():
    # the same loop equations, integrated by scipy's Radau with the mirror as a third state
    from scipy.integrate import solve_ivp
    lag, charge, tau = 1.5e-9, 2e-12, 2e-9
    loop = tanh_loop(lag)
    v_q, s_q = loop.equilibrium()
    rows = np.array([0])

    def slopes(t, y):
        v, s, m = (np.array([value]) for value in y)
        force = charge / tau * np.exp(-t / tau)
        out = loop.output(v, s, rows, 1.0)[0]
        gate = loop.gate(v, s, rows, 1.0, m)[0]
        push = loop.parts(v, s, rows, 1.0)[3]
        return [(out[0] - force) / C_D, gate[0] / loop.gate_load(s, rows)[0], (push[0] - m[0]) / lag]

    push = loop.parts(v_q, s_q, rows, 1.0)[3][0]
    found = solve_ivp(slopes, (0, DECISION), [v_q[0], s_q[0], push], method="Radau", rtol=1e-10, atol=1e-14)
    expected = found.y[0, -1] - v_q[0]
    # the model's own steps read within 2 % of the converged answer
    assert one_edge(loop, charge, tau) == pytest.approx(expected, rel=0.02, abs=0)
    assert one_edge(loop, charge, tau, fineness=8) == pytest.approx(expected, rel=0.002, abs=0)
    # and the lag matters: without it the same loop reads otherwise
    assert abs(one_edge(tanh_loop(0.0), charge, tau) / expected - 1) > 0.1


def test_mirror_lag_converges_with_the_step():
    loop, charge = tanh_loop(1.5e-9), 2e-12
    assert one_edge(loop, charge, 2e-9) == pytest.approx(one_edge(loop, charge, 2e-9, fineness=8), rel=0.02, abs=0)


def test_switches_of_linear_current_deliver_an_exponential():
    # i = g x per um: R = 1 / (W g) + R_s, so x falls as exp(-dt / (C R))
    g, width, series, capacitance, dt = 70e-6, 30.0, 200.0, 2e-12, 0.5e-9
    switches = model.Switches(model.Curve.linear(0.0, g, 0.0, 2.0), np.array([[width]]), np.array([[series]]),
                              np.array([[1.0]]))
    after, current = switches.deliver(np.array([0.8]), capacitance, np.array([0]), np.array([width]),
                                      np.array([series]), dt)
    resistance = 1 / (width * g) + series
    assert after[0] == pytest.approx(0.8 * np.exp(-dt / (capacitance * resistance)), rel=1e-9, abs=0)
    assert current[0] == pytest.approx(capacitance * (0.8 - after[0]) / dt, rel=1e-12, abs=0)


def test_saturated_switches_deliver_a_constant_current():
    # i = I0 per um whatever V_SD: the charge flows at W I0 until it is nearly gone
    level, width, capacitance, dt = 12e-6, 30.0, 3e-12, 0.1e-9
    switches = model.Switches(model.Curve(0.0, 1.0, [[level, level, level]]), np.array([[width]]),
                              np.array([[0.0]]), np.array([[1.0]]))
    after, current = switches.deliver(np.array([1.0]), capacitance, np.array([0]), np.array([width]),
                                      np.array([0.0]), dt)
    assert current[0] == pytest.approx(width * level, rel=2e-3, abs=0)
    assert after[0] == pytest.approx(1.0 - width * level * dt / capacitance, rel=1e-4, abs=0)


def replica_loop(r1=16e3, sink=5e-6, width=4.8):
    """The linear loop with R1 alone and a replica diode of exponential current, n U_T of 40 mV."""
    grid = np.linspace(0.0, 2.0, 401)
    current = 1e-9 * np.exp(grid / 0.04) / 1e3
    loop = linear_loop()
    bias = float(0.04 * np.log(5e-6 / 4.8 * 1e3 / 1e-9))
    return model.Loop(loop.pass_current, loop.compliance, loop.bleeder, tail=0.0, linear_range=1.0, c_gate=loop.c_gate,
                      c_out=loop.c_out, vdd=1.8, vref_in=1.0, gate_resistance=r1, gate_bias=bias, linear=True,
                      transconductance=loop.transconductance, replica=model.Curve(0.0, 0.005, [current]),
                      replica_width=width, replica_sink=sink), bias


def test_replica_diode_at_rest_is_r1_and_its_own_resistance():
    # hand value: at the quiescent V_SG the gate sees R1 + n U_T / I_sink, 16 k + 8 k
    loop, bias = replica_loop()
    current, conductance = loop.select(np.arange(1)).held(np.array([bias]), 1.0)
    # the curve is linear between points 5 mV apart, which leaves a few nA of an exponential
    assert current[0] == pytest.approx(0.0, abs=1e-8)
    # within the slope of the curve's 5 mV segments against the exponential's own
    assert conductance[0] == pytest.approx(1 / (16e3 + 0.04 / 5e-6), rel=0.03)


def test_replica_diode_under_a_large_pull_holds_its_node():
    # 0.2 V more on the gate: the replica carries sink plus R1's current, and its V_SG has moved by n U_T ln of that
    loop, bias = replica_loop()
    current, conductance = loop.select(np.arange(1)).held(np.array([bias + 0.2]), 1.0)
    moved = 0.2 - current[0] * 16e3
    assert 5e-6 + current[0] == pytest.approx(5e-6 * np.exp(moved / 0.04), rel=5e-3)
    # more current than a fixed R1 + 1 / g_m gives, and a lower resistance
    assert current[0] > 0.2 / (16e3 + 0.04 / 5e-6) and 1 / conductance[0] < 16e3 + 0.04 / 5e-6


@pytest.mark.parametrize("width, sink", [(0.0, 5e-6), (4.8, 0.0)])
def test_replica_diode_without_width_or_sink_is_refused(width, sink):
    with pytest.raises(model.ModelError, match="replica"):
        replica_loop(width=width, sink=sink)
