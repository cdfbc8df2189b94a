Sizing of the reference buffer
==============================

``fusref size`` chooses the decoupling capacitance, the currents and the devices of the reference buffer ``refbuf`` so that the load model of Load model keeps the reference error within its target at every corner, while the active current meets its limit at every corner and crossing.
It runs the model at all fifteen conditions of the design and reports each.
It writes the result to ``build/sizing/refbuf.json``, with every device's W, L and fingers, and prints a report.
``make`` runs it on ``designs/sar10.toml`` from the committed device tables and bias tables.
``fusref netlist`` writes the buffer's schematic from the same file, ``fusref calibrate`` runs that schematic (Misses and limits of the sizing), and the layout generator of a later issue reads the file as well.

The buffer
----------

The buffer is a single stage.
An nfet input pair with a pfet mirror load drives the gate of the pfet pass device, and a gate resistor R1 returns the gate to the V_SG of a replica, a one-finger copy of the pass device that carries the bleeder's current divided by the pass device's fingers.
The nfet bleeder sinks the pass device's quiescent current.
A constant-gm bias generator of two branches, with an res_xhigh_po resistor, feeds the tail, the bleeder and the replica's sink through nfet mirrors.
The diode of the load mirror sits at the pass device's V_SG, 1.0 V at ``tt``, so that both sides of the mirror see one V_SD and the amplifier has little offset of its own.
During the boost that follows a rising ``en``, parallel devices raise the tail, the bleeder and the replica's sink together by the boost factor, so that an upward error has a sink and the pass device's current follows its bleeder.
The power-down switch pulls the pass gate to ``vdd`` in sleep.
The decoupling is MiM over nfet gate capacitors on one area.

The linearised loop has G_m = g_m1 R1 g_mP and its second pole at the pass gate, p2 = 1 / (R1 C_gate).
R1 sets both, so the sizing sets R1 from the pole rule below rather than taking G_m and p2 apart.
The resistor of the bias generator and R1 are of the same kind, so g_m1 R1 moves little over the conditions.

.. list-table:: Devices by role
   :header-rows: 1

   * - Device
     - Kind and length
     - Rule
   * - ``input_pair``
     - nfet_01v8, 0.5 um, two
     - at g_m / I_D of 18 at ``tt``
   * - ``tail``, ``bleeder``, ``replica_sink``
     - nfet_01v8, 1.0 um
     - mirrors of the bias generator's diode at its V_GS, by width
   * - ``load_mirror``
     - pfet_01v8, 0.5 um, two
     - its diode at a V_SG of 1.0 V at ``tt``
   * - ``pass_device``, ``replica``
     - pfet_01v8, 0.35 um
     - fingers of at most 5 um, the replica one of them
   * - ``power_down``
     - pfet_01v8, 0.35 um
     - 1 um
   * - ``bias_diode``, ``bias_wide``
     - nfet_01v8, 4.0 um, 1 to 8
     - at g_m / I_D of 18 at ``tt`` and L 1 um, 2.5 uA a branch, drawn four times longer and wider
   * - ``bias_mirror``
     - pfet_01v8, 4.0 um, two
     - at g_m / I_D of 8 at ``tt`` and L 1 um, drawn four times longer and wider
   * - ``*_boost``
     - as the device they double
     - the boost factor less one times its width

Every pfet of the buffer has ``vdd`` across it in some mode, so none is shorter than 0.35 um (DR8), and the sizing refuses one that is.

The bias generator
------------------

The bias generator's nfets work near weak inversion, where its current follows U_T / R rather than 1 / (mu R^2).
Its devices are drawn four times longer and wider than their density at L 1 um asks (``BIAS_SCALE``), for a quarter of the threshold mismatch.
At L 1 um that mismatch moved the cell's current and its mirrors' by about 10 % each way over 12 samples at ``tt``, and a wake sample with 25 % less current missed ``enable_time_mc``.

The device tables hold every device with its body at its source, but the bias generator's wide nfet has its body on ``vss`` and its source raised by I R.
``fusref tables`` therefore also writes ``tables/bias_<process>_<temp>.csv``, an ngspice run of the netlister's own bias block, with its diode, wide nfet, pfet mirror, gating and start-up.
An ideal resistor in place of the kit's is stepped over a factor of 4 each way of the device tables' estimate, at every supply of the design's conditions.
The sizing solves the resistor for 2.5 uA at ``tt`` from that table, 31.4 kohm, and takes each condition's current and diode voltages from it.
The device tables' estimate of the resistor, 40.2 kohm, gives the cell 1.90 uA at ``tt`` in its table, about a quarter less.
Over the conditions, with the kit's coefficients of the resistor, the current spans 0.57 times its ``tt`` value at ``ss_cold`` to 2.04 times at ``ff_hot``.
The schematic's own run of ``fusref calibrate`` gives the cell's current within 0.3 % of the table at every condition, 2.501 uA at ``tt``.

Conditions
----------

The sizing runs every corner of the locked limits file and every crossing of the design file, fifteen conditions.
The error, the pole ratio, the pass device's saturation and the wake are judged at the four corners.
The active current is held at every corner and at the seven crossings of the corners' supply, temperature and passives (DR17).
The four skewed conditions ``sf_cold``, ``sf_hot``, ``fs_cold`` and ``fs_hot`` are run and reported, and bind nothing until the switch bank and the buffer are sized for them.
The model's error at the crossings and the skewed conditions is reported but not sized, because the switch bank of the design file cannot charge its plates in time at the cold ones, which ``make crossings`` shows (Every condition).

ngspice ignores the kit's tc1 and tc2 of res_xhigh_po (DR13).
The sizing reads them from the kit and applies them to the bias generator's resistor and to R1, with the sheet resistance of the passive corner.
The resistor then ranges from 0.68 times its ``tt`` value at ``ff_hot``, ``ff_hot_low`` and ``ss_hot_low`` to 1.37 times at ``ss_cold``.
With the MiM of the passive corner as well, the one-shot's RC runs from 0.60 times typical at ``ff_hot``, ``ff_hot_low`` and ``ss_hot_low`` to 1.53 times at ``ss_cold``, and 0.99 times at ``ss_hot``.
The one-shot's first inverter, a pfet of 3 by 0.35 um against an nfet of 0.42 by 1 um, trips at 0.445 of ``vdd`` at ``tt`` by the tables, 0.396 at ``ss_cold`` and 0.531 at ``ff_hot``, and the boost lasts the RC times ln(1 / (1 - trip)).
The trip moves against the RC, so the boost's time runs from 0.68 times typical at ``ss_hot_low`` to 1.31 times at ``ss_cold``, and 1.30 times at ``ff_room_high``.
The sizing refuses a design whose span, 0.6 to 1.54 times typical in ``designs/sar10.toml``, leaves out the boost's time at any condition, and sizes the one-shot at both ends of the span (DR10).

Bounds of the decap
-------------------

The decap has a lower bound from the droop and an upper bound from the area.
The worst droop Q / (C_out + C_eq) must stay within 50 mV at every condition, with the decap and the DAC at that condition's passives (DR5).
The area of the decap at the compiler's MiM density, 1.76 fF/um2 for 20 um units at their pitch, over the stated gate-capacitor density of 5 fF/um2, and the stated 3000 um2 of the buffer must fit the area limit.
A design whose area bound leaves no decap above the droop bound is refused.

.. list-table:: Targets of the sizing, from the ``[sizing]`` section of the design file
   :header-rows: 1

   * - Key
     - Value
     - Use
   * - ``error_target``
     - 0.65 LSB
     - the worst ``|e|`` of the model at every corner, on the ramp and on the sine
   * - ``droop_limit``
     - 50 mV
     - the lower bound of the decap
   * - ``pole_ratio``
     - 4.5
     - least p2 over the crossover at every corner and both loads
   * - ``mos_cap_density``
     - 5 fF/um2
     - the gate capacitors, until the buffer layout draws them
   * - ``buffer_area``
     - 3000 um2
     - the buffer without its decap, until it is laid out
   * - ``drain_capacitance``
     - 1 fF/um
     - drains at the pass gate, by width
   * - ``sleep``
     - 1 ms
     - the sleep before the first wake
   * - ``bias_start``
     - 150 ns
     - the bias generator's start after ``en`` rises, an estimate
   * - ``wake_margin``
     - 0.25 us
     - every wake settles this long before the enable limit
   * - ``boost_span``
     - 0.6 to 1.54
     - the one-shot's RC over the conditions against typical
   * - ``ramp_conversions``, ``sine_points``, ``sine_cycles``
     - 1024, 1024, 31
     - the inputs of the sizing

The search
----------

1. The decap runs from the droop bound up by factors of 1.4 and 2 while it fits the area bound.
   The quiescent current of the pass device takes 10, 15, 25 and 40 uA.
2. For each pair the least tail current that keeps the worst error at every corner within the target is found on a geometric grid of eight tails, refined twice.
   The model runs the conversions that a first candidate ranked worst at any corner, three at each corner for each input, at every condition and for every pair at once.
   A candidate whose operating point the model cannot find at some condition is left out, the search goes on with the next tail, and the report counts the candidates left out by condition.
   A search in which no candidate tried has an operating point at every condition is refused, naming the conditions.
3. Each tail gives one candidate by rule.
   The pass device is as narrow as carries the estimated peak current I_q + 0.75 Q omega_c at every corner, in saturation, V_SD of at least 2 I_D / g_m plus 50 mV, and within the amplifier's swing, 0.15 V above the tail node.
   R1, with the replica's own 1 / g_m in series, is as large as keeps p2 at 1.02 times the pole ratio at every corner and both loads, the minimum load with the DAC on ``vss`` and the maximum with a 20 uA sink, since the ratio falls as R1 squared.
4. A candidate is kept only if its predicted active current meets 150 uA at every corner and crossing and its pole ratio holds.
5. The kept candidates are taken in order of their worst current.
   The model then runs every conversion of the ramp and the sine, with the carry between conversions, and the pass device is widened by a quarter until it carries the model's own peak current in saturation at every corner.
6. The boost is the least factor of 1.5, 2, 3, 4 and 6 with which every wake settles at every corner within the enable limit less the margin, at both ends of the span of its time.
   The wakes start after the 1 ms sleep, from 0 V and from ``vdd`` (SR1), with conversions running from the rising edge of ``en``.
   The one-shot time is the middle one of the typical times, 0.2 to 1.2 us in steps of 0.1 us, that meet this, the later of two.
   A candidate that no boost wakes in time is dropped for the next (DR5).

The sizing at the fifteen conditions took 78.7 s of processor on one core in ``make speed``'s run (Load model, Integration), against the 3 minutes that the architecture allows.
Every case of the search runs every condition, so no condition is left out for time.

The active current of a condition is the bias generator's two branches, the tail, the pass device's quiescent current, the replica and the DAC's mean charge at 1 MS/s.
The sleep drift integrates the leakage of the pass device up and of the bleeders down over the sleep, from the tables at V_GS of 0.
The sleep current sums the leakage of the devices that are off with a supply across them.
A device longer than the tables go, the bias generator's pfets at 4 um, is taken at the tables' longest length of 1 um, an upper bound.

Result for the default design
-----------------------------

These figures come from ``python3 -m fusref size designs/sar10.toml``, the command that ``make`` runs, on the committed tables.

.. list-table:: Sized values at ``tt``
   :header-rows: 1

   * - Figure
     - Value
   * - C_D
     - 76.6 pF, 20.0 pF of MiM over 56.7 pF of gate capacitance, 11336 um2
   * - bias generator
     - 2.5 uA a branch, 31.4 kohm of res_xhigh_po 0.69 um by 9.95 um
   * - tail and pass device's quiescent current
     - 24.80 uA and 25.0 uA
   * - replica
     - 6.25 uA
   * - R1
     - 38.4 kohm, res_xhigh_po 0.69 um by 12.17 um
   * - boost
     - 4 times the tail, bleeder and replica for 1.00 us typical, 99 uA of tail and 100 uA of sink
   * - one-shot
     - 848 kohm of res_xhigh_po 0.35 um by 114.97 um and 2.0 pF of MiM, the RC to the first inverter's trip at 0.445 of ``vdd``
   * - peak pass-device current
     - 285 uA, at ``ff_hot``

.. list-table:: Devices, from ``build/sizing/refbuf.json``
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - ``input_pair``
     - 9.36
     - 0.5
     - 2
     - 2
   * - ``tail``
     - 72.15
     - 1
     - 15
     - 1
   * - ``load_mirror``
     - 30.73
     - 0.5
     - 7
     - 2
   * - ``pass_device``
     - 17.72
     - 0.35
     - 4
     - 1
   * - ``replica``
     - 4.43
     - 0.35
     - 1
     - 1
   * - ``replica_sink``
     - 16.48
     - 1
     - 4
     - 1
   * - ``bleeder``
     - 65.80
     - 1
     - 14
     - 1
   * - ``power_down``
     - 1.00
     - 0.35
     - 1
     - 1
   * - ``bias_diode``, ``bias_wide``
     - 13.65, 109.12
     - 4
     - 3, 22
     - 1
   * - ``bias_mirror``
     - 5.18
     - 4
     - 2
     - 2
   * - ``tail_boost``, ``replica_sink_boost``, ``bleeder_boost``
     - 216.48, 49.50, 197.60
     - 1
     - 44, 10, 40
     - 1

.. list-table:: Predicted figures by condition, from the same run
   :header-rows: 1

   * - Condition
     - G_m (mS)
     - GBW (MHz)
     - p2 / omega_c, minimum and maximum load
     - Worst error (mV)
     - Offset (mV)
     - Active current (uA)
     - Sleep drift (mV)
   * - ``tt``
     - 3.12
     - 6.47
     - 7.62, 5.16
     - -0.459
     - -0.91
     - 68.4
     - -0.23
   * - ``ss_hot``
     - 3.51
     - 7.16
     - 8.32, 6.79
     - -0.630
     - -1.55
     - 106.2
     - -25.79
   * - ``ff_cold``
     - 3.15
     - 6.68
     - 7.25, 4.58
     - -0.340
     - -0.55
     - 55.0
     - -0.01
   * - ``ff_hot``
     - 5.05
     - 10.90
     - 6.93, 5.48
     - -0.033
     - -0.77
     - 148.9
     - -53.77
   * - ``ss_cold``
     - 1.85
     - 3.71
     - 10.41, 5.40
     - -10.400
     - -1.50
     - 40.3
     - -0.01
   * - ``ff_hot_low``
     - 4.65
     - 10.03
     - 7.95, 7.39
     - -0.118
     - -1.75
     - 145.9
     - -53.78
   * - ``ss_hot_low``
     - 4.25
     - 9.24
     - 8.72, 7.14
     - -0.180
     - -1.93
     - 142.6
     - -27.50
   * - ``ss_room_low``
     - 3.48
     - 7.48
     - 7.58, 5.22
     - -0.290
     - -1.01
     - 79.1
     - -0.16
   * - ``ss_room_high``
     - 2.55
     - 5.14
     - 8.29, 4.75
     - -0.938
     - -0.88
     - 59.6
     - -0.15
   * - ``ff_room_low``
     - 3.72
     - 7.93
     - 7.40, 5.20
     - -0.173
     - -0.93
     - 81.6
     - -0.37
   * - ``ff_room_high``
     - 2.73
     - 5.48
     - 8.06, 4.72
     - -0.540
     - -0.79
     - 61.6
     - -0.35
   * - ``sf_cold``
     - 1.95
     - 3.89
     - 10.42, 30.96
     - -15.091
     - -1.87
     - 42.3
     - -0.01
   * - ``sf_hot``
     - 5.03
     - 10.86
     - 6.91, 5.85
     - -0.041
     - -1.07
     - 151.4
     - -70.00
   * - ``fs_cold``
     - 1.88
     - 3.76
     - 9.39, 5.02
     - -1.946
     - -1.06
     - 39.7
     - -0.01
   * - ``fs_hot``
     - 4.35
     - 9.46
     - 8.07, 6.60
     - -0.115
     - -1.57
     - 140.3
     - -20.99

The ramp and the sine give the same worst error at every condition to the digits shown, so the table gives one.
Both reach the worst edge, which is the return of the MSB with the trial of bit 8 below mid-scale, at every condition.
The worst corner error is -0.630 mV at ``ss_hot``, against the target of 0.635 mV, and the largest active current of the corners and crossings 148.9 uA at ``ff_hot``, against the limit of 150 uA.
At the skewed conditions the model predicts 151.4 uA at ``sf_hot``, over the limit, and -15.091 mV with a wake of 2.745 us at ``sf_cold``, the worst error of all fifteen conditions.
``tests/test_sizing.py`` lists the current at ``sf_hot`` as a strict miss.
The offset is V_q against ``vref_in``, the static error of the model's amplifier without mismatch, and the largest is -1.93 mV at ``ss_hot_low``.
The sleep drift is downwards at every condition, the bleeders leaking more than the pass device, and the sleep current is at most 7.98 nA, at ``sf_hot``.
The wakes at the corners, after the sleep, from 0 V and from ``vdd``, settle within the band of the error target 1.495 us after ``en`` rises.
That is the last decision instant before the boost ends at the long end of the span, 1.54 times 1.00 us, since while the boost lasts the model's loop sits off V_q by more than the band.
The one exception is the wake of ``ff_cold`` from ``vdd``, which settles at the next decision instant, 1.578 us, within the 1.75 us of the enable limit less the margin.

Every condition
---------------

``make crossings`` runs the benches ``sar``, ``sine``, ``wake`` and ``loop`` of Reference buffer and switch bank at all fifteen conditions of the design, on the schematics that ``make`` builds.
``signoff/crossings.toml`` includes ``signoff/fusref.toml`` and adds the seven crossings and the four skewed conditions as corners, and one ``signoff sim`` runs the four benches at every condition with one ngspice thread a run.
Then, at each condition, ``fusref netlist --resistors-at`` writes a copy of ``refbuf`` with every res_xhigh_po scaled by the kit's temperature factor, and ``signoff sim`` runs ``wake`` and ``sar`` on it, the kit's law that ngspice drops (DR13).
``python3 -m fusref crossings`` reads each run's ``spec/values.csv`` and prints one table of every figure against its limit, a line for each condition and law, with the worst condition of each figure.
It refuses a run folder, a condition or a figure that is missing, and a figure that is not a finite number.
The target exits with status 1 while a binding figure misses, and it runs outside CI.
Its runs are in ``build/crossings/``, and what ``signoff sim`` printed is beside them.

The tables below are that run's on the sized design of this manual, at commit e7b7e86, with seven jobs side by side.
It took 29.2 minutes on the clock and 102 processor-minutes, of which the kit-law runs, one condition after another, took about half the clock time.
The sign-off corners read as they do in sign-off.
A figure past its limit is marked missed.

.. list-table:: Every condition as ngspice runs it, from ``make crossings``
   :header-rows: 1

   * - Condition
     - ``sar.ref_error_mv``
     - ``sine.ref_error_mv``
     - ``sar.model_error_pct``
     - ``sine.model_error_pct``
     - ``sar.active_ua``
     - ``wake.settle_us``
     - ``wake.sleep_ua``
     - ``loop.pm_min_deg``
     - ``loop.pm_max_deg``
     - ``loop.dc_error_mv``
     - ``sine.sfdr_db``
   * - limit
     - at most 0.98
     - at most 0.98
     - at most 30
     - at most 30
     - at most 150
     - at most 2
     - at most 1
     - at least 45
     - at least 45
     - from -2 to 2, stretch
     - at least 60, stretch
   * - ``tt``
     - 0.519
     - 0.519
     - 11.1
     - 11.1
     - 69.7
     - 0.995
     - 0.000132
     - 83.8
     - 81.9
     - -1.058
     - 68.6
   * - ``ss_hot``
     - 0.851
     - 0.851
     - 6.9
     - 6.9
     - 81.2
     - 1.495
     - 0.00565
     - 83.7
     - 82.4
     - -1.557
     - 68.5
   * - ``ff_cold``
     - 0.340
     - 0.340
     - 17.3
     - 17.3
     - 65.4
     - 0.745
     - 0.000213
     - 84.0
     - 81.9
     - -0.720
     - 70.1
   * - ``ff_hot``
     - 0.123
     - 0.123
     - 9.9
     - 10.0
     - 113.6
     - 0.995
     - 0.00891
     - 83.2
     - 82.2
     - -0.625
     - 68.5
   * - ``ss_cold``
     - 8.039 (missed)
     - 8.038 (missed)
     - 1.5
     - 1.5
     - 48.6
     - 5.578 (missed)
     - 7.07e-05
     - 84.7
     - 82.7
     - -1.777
     - 67.9
   * - ``ff_hot_low``
     - 0.241
     - 0.241
     - 36.8 (missed)
     - 36.8 (missed)
     - 110.7
     - 0.912
     - 0.00866
     - 84.0
     - 83.2
     - -1.773
     - 68.5
   * - ``ss_hot_low``
     - 0.273
     - 0.274
     - 38.3 (missed)
     - 38.2 (missed)
     - 110.2
     - 0.828
     - 0.00565
     - 83.6
     - 82.9
     - -1.907
     - 67.9
   * - ``ss_room_low``
     - 0.328
     - 0.328
     - 1.7
     - 1.8
     - 81.5
     - 0.745
     - 0.000126
     - 83.5
     - 82.0
     - -1.201
     - 68.7
   * - ``ss_room_high``
     - 1.019 (missed)
     - 1.019 (missed)
     - 17.8
     - 17.8
     - 61.8
     - 1.328
     - 0.000126
     - 83.7
     - 81.5
     - -1.024
     - 68.6
   * - ``ff_room_low``
     - 0.259
     - 0.259
     - 6.4
     - 6.4
     - 81.8
     - 0.745
     - 0.000154
     - 83.9
     - 82.4
     - -1.114
     - 68.6
   * - ``ff_room_high``
     - 0.768
     - 0.768
     - 13.1
     - 13.1
     - 62.1
     - 0.578
     - 0.000154
     - 84.1
     - 81.9
     - -0.945
     - 68.5
   * - ``sf_cold``
     - 9.223 (missed)
     - 9.220 (missed)
     - 57.2 (missed)
     - 57.2 (missed)
     - 48.1
     - 5.662 (missed)
     - 6.94e-05
     - 85.5
     - 85.3
     - -1.965
     - 67.2
   * - ``sf_hot``
     - 0.127
     - 0.127
     - 4.8
     - 4.8
     - 114.4
     - 0.912
     - 0.0107
     - 83.0
     - 82.0
     - -0.668
     - 68.5
   * - ``fs_cold``
     - 1.510 (missed)
     - 1.510 (missed)
     - 5.3
     - 5.3
     - 48.7
     - 5.328 (missed)
     - 7.03e-05
     - 84.5
     - 82.0
     - -1.750
     - 68.5
   * - ``fs_hot``
     - 0.215
     - 0.215
     - 11.4
     - 11.4
     - 109.5
     - 0.995
     - 0.00496
     - 83.6
     - 82.7
     - -1.788
     - 68.7

.. list-table:: Every condition with res_xhigh_po at the kit's temperature factor, from the same run
   :header-rows: 1

   * - Condition
     - ``sar.ref_error_mv``
     - ``sar.active_ua``
     - ``wake.settle_us``
     - ``wake.sleep_ua``
   * - limit
     - at most 0.98
     - at most 150
     - at most 2
     - at most 1
   * - ``tt``
     - 0.519
     - 69.7
     - 0.995
     - 0.000132
   * - ``ss_hot``
     - 0.534
     - 108.1
     - 0.995
     - 0.00565
   * - ``ff_cold``
     - 0.489
     - 55.8
     - 0.662
     - 0.000213
   * - ``ff_hot``
     - 0.056
     - 148.7
     - 0.745
     - 0.00891
   * - ``ss_cold``
     - 8.786 (missed)
     - 41.7
     - 5.662 (missed)
     - 7.07e-05
   * - ``ff_hot_low``
     - 0.135
     - 145.0
     - 0.662
     - 0.00866
   * - ``ss_hot_low``
     - 0.163
     - 144.5
     - 0.662
     - 0.00565
   * - ``ss_room_low``
     - 0.328
     - 81.5
     - 0.745
     - 0.000126
   * - ``ss_room_high``
     - 1.018 (missed)
     - 61.8
     - 1.328
     - 0.000126
   * - ``ff_room_low``
     - 0.259
     - 81.8
     - 0.745
     - 0.000154
   * - ``ff_room_high``
     - 0.767
     - 62.2
     - 0.578
     - 0.000154
   * - ``sf_cold``
     - 9.861 (missed)
     - 41.2
     - 5.662 (missed)
     - 6.95e-05
   * - ``sf_hot``
     - 0.060
     - 149.9
     - 0.662
     - 0.0107
   * - ``fs_cold``
     - 1.866 (missed)
     - 41.9
     - 5.412 (missed)
     - 7.03e-05
   * - ``fs_hot``
     - 0.113
     - 143.5
     - 0.745
     - 0.00496


The schematic misses ``ref_error`` and ``ref_error_sine`` at ``ss_cold``, ``sf_cold``, ``fs_cold`` and ``ss_room_high``, ``enable_time`` at the three cold conditions, and ``model_agreement`` and ``model_agreement_sine`` at ``sf_cold``, ``ff_hot_low`` and ``ss_hot_low``.
At the three cold conditions the reference switches of the design file cannot charge their plates before the decision instants, as at ``ss_cold`` in DR18, and ``sf_cold``, with the slow pfet, is the worst at 9.223 mV on ``sar`` and 9.861 mV under the kit's law.
The post script's calibrated model reads -14.497 mV there against ngspice's -9.223 mV, 57.2 % high, and the sizing's model -15.091 mV, and the cause of that disagreement has not been studied yet.
At ``ff_hot_low`` and ``ss_hot_low`` the model reads 36.8 % and 38.3 % high, -0.330 mV against -0.241 mV and -0.378 mV against -0.273 mV.
Every other binding figure is met at every condition under both laws.
The largest active current is 149.85 uA, at ``sf_hot`` under the kit's law, 0.15 uA inside the limit, and 148.75 uA at ``ff_hot``.
``ss_hot`` reads 0.851 mV under ngspice's law and 0.534 mV under the kit's, the difference of DR19.
These misses stand in the reason of ``unbuilt:study:corner_crossings`` in ``signoff/pending``, and the parts that size the switch bank and re-centre the buffer are to mend them.

Misses and limits of the sizing
-------------------------------

The model predicts -10.400 mV at ``ss_cold``, the crossing of ss, 1.62 V, -40 C and high passives, and a wake of 2.745 us, past the enable limit of 2 us.
In the previous sizing run the amplifier's swing there, 0.15 V above a tail node at 0.26 V, gave the pass device only 2.2 uA/um at the V_SD that the droop limit leaves, where the sizing's rule found 11.6 uA/um at ``ss_hot``, the least of the corners.
A pass device wide enough for that crossing by the same rule would then have been about five times as wide, with about five times the gate capacitance.
The sizing run does not print these densities, and they have not been worked out again for the present sizing.
At ``ss_room_high``, the crossing of ss, 1.8 V, 27 C and high passives, the model predicts a wake of 2.412 us and -0.938 mV, past the error target, which the crossings are not sized to.
Both crossings stay open under ``unbuilt:study:corner_crossings``.
The model's static offset stays within the 2 mV of the stretch row ``dc_error``, which the ``loop`` bench measures at the corners, at every condition, and comes closest to it at the crossings ``ss_hot_low`` and ``ff_hot_low``.

The sizing takes G_m, p2 and C_D from the tables, the stated gate-capacitor density and the stated drain capacitance.
``fusref calibrate`` runs an operating point and an AC analysis of the netlisted schematic with its decap cell at every condition, with no load and with the 20 uA sink, and gives the three figures (DR14).
``make`` writes them to ``build/sizing/calibration.json``.
The comparison below is ``python3 -m fusref calibrate designs/sar10.toml --compare`` on the schematic of the present sizing, with the resistors scaled by the kit's factor.
In it 29 of the 66 estimates miss the run by more than 3 %, each difference below being the estimate against the run.
C_D holds within 0.5 % at every condition.
At the corners G_m misses by -3.28 % and -4.59 % at ``ss_hot`` with no load and with the sink, by +7.48 % and +5.94 % at ``ff_cold`` and by +6.04 % at ``ff_hot`` with the sink, from the tables' gate gain and pass-device g_m against the run's operating point, and holds within 3 % at ``tt``.
p2 misses by -3.13 % and -4.86 % at ``tt``, by -3.67 % and -5.05 % at ``ff_cold`` and by -6.23 % and -7.01 % at ``ff_hot``, because the stated 1 fF/um of drains at the pass gate is more than the junctions of the schematic's drains, and holds at ``ss_hot``.
The largest misses are at ``ss_cold``, -6.77 % in G_m and +7.96 % in p2 with no load.
A test holds the estimates at the four corners to the run within 3 % and lists these misses.

``python3 -m fusref model designs/sar10.toml --calibration build/sizing/calibration.json`` makes the model take each condition's G_m, gate pole, mirror lag and C_D with no load from the run, in place of the estimates (Load model, Loop model).
With them the worst corner error on the ramp is -0.621 mV at ``ss_hot``, ``ss_cold`` reads -9.594 mV, and the crossings ``ss_room_high`` and ``ff_room_high`` read -0.836 mV and -0.666 mV, past the error target.
The sizing itself runs on the estimates.
The conversion benches hold the calibrated model to ngspice at the corners (Load model, Against the conversion benches).

Widths are rounded up to 0.01 um a finger and do not all land on the 5 nm grid.
The resistor lengths come from the kit's own formula of res_xhigh_po, the sheet resistance times leff / weff with weff = w - 0.056 + 2 sw_polycd, the current-crowding term below 0.69 um and two heads, and leave out its voltage coefficients.
The sheet over the drawn width alone had made the one-shot's resistor of 793 kohm 138.8 um long, which reads 1.02 Mohm in the kit's model.
