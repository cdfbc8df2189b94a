Sizing of the reference buffer
==============================

``fusref size`` chooses the decoupling capacitance, the currents and the devices of the reference buffer ``refbuf`` so that the load model of Load model keeps the reference error within its target at every corner, while the active current meets its limit at every corner and crossing.
It writes the result to ``build/sizing/refbuf.json``, with every device's W, L and fingers, and prints a report.
``make`` runs it on ``designs/sar10.toml`` from the committed device tables.
The netlister and the layout generator of later issues read the same file.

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
     - mirrors of the bias generator's nfet, by width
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
     - nfet_01v8, 1.0 um, 1 to 8
     - at g_m / I_D of 18 at ``tt``, 2.5 uA a branch
   * - ``bias_mirror``
     - pfet_01v8, 1.0 um, two
     - at g_m / I_D of 8 at ``tt``
   * - ``*_boost``
     - as the device they double
     - the boost factor less one times its width

Every pfet of the buffer has ``vdd`` across it in some mode, so none is shorter than 0.35 um (DR8), and the sizing refuses one that is.
The bias generator's nfets work near weak inversion, where its current follows U_T / R rather than 1 / (mu R^2).
Over the conditions, with the kit's coefficients of the resistor, its current then spans 0.60 to 1.99 times its ``tt`` value, where nfets at g_m / I_D of 8 span 0.49 to 3.24 times.

Conditions
----------

The sizing runs every corner of the locked limits file and every crossing of the design file.
The error, the pole ratio, the pass device's saturation and the wake are sized at the four corners.
The active current is held at every corner and crossing (DR17).
The model's error at the crossings is reported but not sized, because the crossings are run once outside CI before the corners count as closed.

ngspice ignores the kit's tc1 and tc2 of res_xhigh_po (DR13).
The sizing reads them from the kit and applies them to the bias generator's resistor and to R1, with the sheet resistance of the passive corner.
The resistor then ranges from 0.68 times its ``tt`` value at ``ff_hot``, ``ff_hot_low`` and ``ss_hot_low`` to 1.37 times at ``ss_cold``.
With the MiM of the passive corner as well, the one-shot's RC runs from 0.60 times typical at ``ff_hot``, ``ff_hot_low`` and ``ss_hot_low`` to 1.53 times at ``ss_cold``, and 0.99 times at ``ss_hot``.
The sizing refuses a design whose span, 0.6 to 1.54 times typical in ``designs/sar10.toml``, leaves out the RC of any condition, and sizes the one-shot at both ends of the span (DR10).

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
     - the worst |e| of the model at every corner, on the ramp and on the sine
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
   The model runs the conversions that a first candidate ranked worst at any corner, three at each corner for each input, and every pair at once.
3. Each tail gives one candidate by rule.
   The pass device is as narrow as carries the estimated peak current I_q + 0.75 Q omega_c at every corner, in saturation, V_SD of at least 2 I_D / g_m plus 50 mV, and within the amplifier's swing, 0.15 V above the tail node.
   R1, with the replica's own 1 / g_m in series, is as large as keeps p2 at 1.02 times the pole ratio at every corner and both loads, the minimum load with the DAC on ``vss`` and the maximum with a 20 uA sink, since the ratio falls as R1 squared.
4. A candidate is kept only if its predicted active current meets 150 uA at every corner and crossing and its pole ratio holds.
5. The kept candidates are taken in order of their worst current.
   The model then runs every conversion of the ramp and the sine, with the carry between conversions, and the pass device is widened by a quarter until it carries the model's own peak current in saturation at every corner.
6. The boost is the least factor of 1.5, 2, 3, 4 and 6 with which every wake settles at every corner within the enable limit less the margin, at both ends of the RC span.
   The wakes start after the 1 ms sleep, from 0 V and from ``vdd`` (SR1), with conversions running from the rising edge of ``en``.
   The one-shot time is the middle one of the typical times, 0.2 to 1.2 us in steps of 0.1 us, that meet this, the later of two.
   A candidate that no boost wakes in time is dropped for the next (DR5).

The active current of a condition is the bias generator's two branches, the tail, the pass device's quiescent current, the replica and the DAC's mean charge at 1 MS/s.
The sleep drift integrates the leakage of the pass device up and of the bleeders down over the sleep, from the tables at V_GS of 0.
The sleep current sums the leakage of the devices that are off with a supply across them.

Result for the default design
-----------------------------

These figures come from ``python3 -m fusref size designs/sar10.toml``, the command that ``make`` runs, on the committed tables.

.. list-table:: Sized values at ``tt``
   :header-rows: 1

   * - Figure
     - Value
   * - C_D
     - 71.7 pF, 18.7 pF of MiM over 53.0 pF of gate capacitance, 10600 um2
   * - bias generator
     - 2.5 uA a branch, 40.2 kohm of res_xhigh_po 0.69 um by 13.86 um
   * - tail and pass device's quiescent current
     - 33.78 uA and 25.0 uA
   * - replica
     - 6.25 uA
   * - R1
     - 27.5 kohm, res_xhigh_po 0.69 um by 9.5 um
   * - boost
     - 3 times the tail, bleeder and replica for 1.10 us typical, 101 uA of tail and 75 uA of sink
   * - one-shot
     - 793 kohm of res_xhigh_po 0.35 um by 138.8 um and 2.0 pF of MiM, the RC to half of vdd
   * - peak pass-device current
     - 275 uA, at ``ff_room_high``

.. list-table:: Devices, from ``build/sizing/refbuf.json``
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - ``input_pair``
     - 12.75
     - 0.5
     - 3
     - 2
   * - ``tail``
     - 48.30
     - 1
     - 10
     - 1
   * - ``load_mirror``
     - 41.85
     - 0.5
     - 9
     - 2
   * - ``pass_device``
     - 15.32
     - 0.35
     - 4
     - 1
   * - ``replica``
     - 3.83
     - 0.35
     - 1
     - 1
   * - ``replica_sink``
     - 8.20
     - 1
     - 2
     - 1
   * - ``bleeder``
     - 32.83
     - 1
     - 7
     - 1
   * - ``power_down``
     - 1.00
     - 0.35
     - 1
     - 1
   * - ``bias_diode``, ``bias_wide``
     - 3.41, 27.30
     - 1
     - 1, 6
     - 1
   * - ``bias_mirror``
     - 1.30
     - 1
     - 1
     - 2
   * - ``tail_boost``, ``replica_sink_boost``, ``bleeder_boost``
     - 96.60, 16.40, 65.66
     - 1
     - 20, 4, 14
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
     - 3.05
     - 6.78
     - 8.14, 5.39
     - -0.269
     - -1.11
     - 76.6
     - -0.09
   * - ``ss_hot``
     - 3.27
     - 7.14
     - 9.31, 7.17
     - -0.628
     - -1.78
     - 110.4
     - -10.31
   * - ``ff_cold``
     - 3.42
     - 7.75
     - 7.15, 4.57
     - -0.127
     - -0.72
     - 64.8
     - -0.00
   * - ``ff_hot``
     - 4.31
     - 9.95
     - 8.07, 6.65
     - -0.075
     - -0.99
     - 143.3
     - -21.52
   * - ``ss_cold``
     - 2.28
     - 4.88
     - 9.53, 5.57
     - -2.108
     - -1.83
     - 49.4
     - -0.00
   * - ``ff_hot_low``
     - 3.70
     - 8.54
     - 10.35, 8.44
     - -0.222
     - -2.14
     - 143.3
     - -21.52
   * - ``ss_hot_low``
     - 3.63
     - 8.43
     - 10.22, 7.84
     - -0.240
     - -2.32
     - 144.3
     - -11.00
   * - ``ss_room_low``
     - 3.61
     - 8.30
     - 7.63, 5.44
     - -0.139
     - -1.22
     - 89.8
     - -0.06
   * - ``ss_room_high``
     - 2.94
     - 6.34
     - 7.58, 4.64
     - -0.418
     - -1.03
     - 68.0
     - -0.06
   * - ``ff_room_low``
     - 3.59
     - 8.20
     - 7.95, 5.73
     - -0.134
     - -1.12
     - 89.6
     - -0.15
   * - ``ff_room_high``
     - 2.88
     - 6.17
     - 8.01, 4.97
     - -0.377
     - -0.96
     - 67.9
     - -0.14

The ramp and the sine give the same worst error at every condition to the digits shown, so the table gives one.
Both reach the worst edge, which is the return of the MSB with the trial of bit 8 below mid-scale at most conditions.
The worst corner error is -0.628 mV at ``ss_hot``, against the target of 0.635 mV, and the largest active current 144.3 uA at ``ss_hot_low``.
The offset is V_q against ``vref_in``, the static error of the model's amplifier without mismatch, and the largest is -2.32 mV at ``ss_hot_low``.
The sleep drift is downwards at every condition, the bleeders leaking more than the pass device, and the sleep current is at most 2.9 nA, at ``ff_hot``.
Every wake at every corner settles within the band of the error target 1.66 us after ``en`` rises, after the sleep, from 0 V and from ``vdd``.
That is the last decision instant before the boost ends at the long end of the RC span, 1.54 times 1.10 us, since while the boost lasts the model's loop sits off V_q by more than the band.

Misses and limits of the sizing
-------------------------------

The model predicts -2.11 mV at ``ss_cold``, the crossing of ss, 1.62 V, -40 C and high passives, where no wake settles either.
There the pfet's threshold is near 1.0 V, and the amplifier's swing, 0.15 V above a tail node at 0.25 V, gives the pass device only about 2.4 uA/um.
A pass device wide enough for that crossing would load the gate several times more and would not meet the active current at ``ss_hot_low``.
The crossing stays open under ``unbuilt:study:corner_crossings`` with this prediction.
The model's static offset reaches -2.32 mV at ``ss_hot_low``, a crossing, past the 2 mV of the stretch row ``dc_error``, which the ``loop`` bench measures at the corners.

The sizing takes G_m, p2 and C_D from the tables, the stated gate-capacitor density and the stated drain capacitance.
On one worst edge of the sized amplifier in ngspice the model reads about 40 % high at ``tt`` and at ``ss_hot``, because its error decays about 8 % slower after the first 30 ns (Load model, Checks of the model), so the sizing is conservative.
The operating-point and AC run of the buffer's schematic replaces the estimates once the netlister exists (DR14), and a test then holds them to that run within 3 %.
Widths are rounded up to 0.01 um a finger and do not all land on the 5 nm grid, and the resistor lengths take the body's sheet resistance only.
