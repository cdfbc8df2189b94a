Sizing of the reference buffer
==============================

``fusref size`` chooses the widths of the DAC's switch bank, and then the decoupling capacitance, the currents and the devices of the reference buffer ``refbuf`` so that the load model of Load model keeps the reference error within its target at every corner, while the active current meets its limit at every corner and crossing.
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
The switch bank's settling binds at every one of the fifteen conditions (The switch bank).
The four skewed conditions ``sf_cold``, ``sf_hot``, ``fs_cold`` and ``fs_hot`` are run and reported for the buffer, and bind nothing of it until the buffer is re-centred for them.
The model's error at the crossings and the skewed conditions is reported but not sized, and ``make crossings`` runs the benches there (Every condition).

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

The switch bank
---------------

``fusref size`` sizes the DAC's switch bank before the buffer, and the buffer's search runs on that bank.
The plates left unsettled at each decision instant may move the top plate by at most ``settle_target``, 0.25 LSB, at every one of the fifteen conditions.
The top plate's error at an instant is the sum over the plates of C_k (V_k - V_target) / C_float, with C_float the DAC's capacitance and its top plate's parasitic, and V_target the level of the plate's switch there, ``vref`` or ``vss``.

The sizing integrates the plates' voltages through each edge of the conversions of a set of trial codes.
For each bit the codes hold its trial with the larger bits all kept and all reset, with the bit above kept and reset, and the conversions of both ends of the scale, 109 edges in all at every condition.
Each edge starts from the levels that the load sequence gives, the plates that move float through the break before make, and every switch then carries its table's current, the reference pfets' gate at 0 V with source and n-well on ``vref``, the ground nfets' gate at ``vdd``, each with the many-finger law of the tables (Load model, Device tables).
A plate that joins ``vref`` while a larger one resets is so dragged below ``vss`` by the floating top plate, about -0.6 V for bit 8 at ``sf_cold``, and charges from there.
The plates' capacitance to ground holds the extracted routing, the coupling between plates taken as capacitance to ground on both sides, and each switch's drain at the design file's 0.43 fF/um.
The integration is the trapezoid rule, and backward Euler on a plate whose switch is much faster than the step, in steps of 20 ps growing to 0.5 ns.

The sampling is judged the same way over the sampling window, 165 ns for the design file's two cycles, with the top plate held at ``vcm``, every plate starting at ``vss`` or at ``vref`` and the input from 0 to 1.0 V in steps of 50 mV, through the gate tables.

.. list-table:: The ``[switch]`` table of the design file
   :header-rows: 1

   * - Key
     - Value
     - Use
   * - ``length``
     - 0.15 um
     - every switch device
   * - ``least_width``, ``greatest_width``
     - 0.42 um, 400 um
     - the span of the reference pfets and ground nfets
   * - ``greatest_input_width``
     - 10 um
     - the input gates' bound, where the sample cannot settle
   * - ``finger_width``
     - 5 um
     - one finger for each 5 um or part of one
   * - ``ground_ratio``
     - 0.25
     - the least ground nfet as a share of its plate's reference pfet
   * - ``drain_capacitance``
     - 0.43 fF/um
     - each switch's drain on its plate
   * - ``settle_target``
     - 0.25 LSB
     - the top plate's error that the plates may leave

A ``[switch.bN]`` table with a device of its own fixes that device, which must have the rule's length and fingers.
Every width starts at the least and rounds up to 0.01 um.
In each round each case that misses widens each plate's device whose part of the error passes the plate's share of the target, its share of the DAC's capacitance, by a step of 1 + 0.15 ln(part / share) of its width, at least 3 % and at most double.
The ground nfets are then raised to their share of the reference pfets.
A case none of whose devices can widen, at the bound or fixed by the file, is refused with the plate that gives most of it and the condition, the worst case of several.
A sample that the input gates cannot settle within their bound is reported, not refused.

The bank is sized first with ``vref`` at its level, and again from those widths with ``vref`` drooping after each edge as the model gives it, the least ``vref`` over the conversions that a first candidate ranks worst, for a buffer at the least decap with 25 uA of quiescent current and a tail of 15 uA at ``tt``, weaker than the search keeps, to 0.8 of the target.
After the search the bank is judged once more with the chosen buffer's droop at the full target, and a miss is refused.
The reference pfets' gate capacitance with every one of them on and their n-well over the substrate count in C_D.

.. list-table:: The sized bank's worst top-plate error, from ``build/sizing/refbuf.json`` of commit ca36ebf
   :header-rows: 1

   * - Condition
     - At a decision instant, LSB
     - At the end of sampling, LSB
   * - ``tt``
     - -0.0009, ``b9``
     - -0.000, ``b9``
   * - ``ss_hot``
     - -0.0009, ``b9``
     - -0.001, ``b9``
   * - ``ff_cold``
     - -0.0011, ``b9``
     - -0.000, ``b9``
   * - ``ff_hot``
     - -0.0000, ``b9``
     - +0.000, ``b9``
   * - ``ss_cold``
     - -0.0288, ``b9``
     - -107.492, ``b9``
   * - ``ff_hot_low``
     - -0.0001, ``b9``
     - +0.000, ``b9``
   * - ``ss_hot_low``
     - -0.0003, ``b9``
     - -0.000, ``b9``
   * - ``ss_room_low``
     - -0.0008, ``b9``
     - -0.000, ``b9``
   * - ``ss_room_high``
     - -0.0021, ``b9``
     - -0.016, ``b9``
   * - ``ff_room_low``
     - -0.0003, ``b9``
     - -0.000, ``b9``
   * - ``ff_room_high``
     - -0.0009, ``b9``
     - -0.000, ``b9``
   * - ``sf_cold``
     - -0.1815, ``b9``
     - -63.888, ``b9``
   * - ``sf_hot``
     - -0.0001, ``b9``
     - +0.000, ``b9``
   * - ``fs_cold``
     - -0.0039, ``b9``
     - -29.653, ``b9``
   * - ``fs_hot``
     - -0.0001, ``b9``
     - -0.000, ``b9``

Every condition settles within the target at its decision instants, ``sf_cold`` closest, where the droop of the buffer's model at that condition, -12.6 mV at the decision instants of the ramp, slows the reference pfets.
The bank that results is wide, 358 um for the reference pfet of bit 9, 168 um for bit 8 and 77 um for bit 7, because the buffer is not yet sized for the cold conditions and its droop there is deep.
The sample misses at the cold 1.62 V conditions, by 107.5 LSB at ``ss_cold``, 63.9 LSB at ``sf_cold`` and 29.7 LSB at ``fs_cold``, where the input gate hardly conducts for an input of 0.85 to 0.9 V (Load model, Device tables).
In sizing runs outside CI with the drains at 1 fF/um and an earlier bank, input gates of up to 394 um met the target there, and their drains so loaded the plates that ``vref`` charges that the best candidate drew 161.1 uA at its worst condition, and 151.3 uA with the gates at 40 um, so the gates stop at 10 um.
The converter's codes at those conditions carry the sample's error, while the rows of the specification, which measure ``vref``, do not see it.
An input switch that tracks there needs a gate drive above ``vdd`` or a pfet whose body follows its source, which the switch bank does not have.
The bank's first pass took 28.2 s of processor on one core (own run outside CI), of the 147.4 s that the whole sizing took in ``make speed``'s run (The search).

The search
----------

1. The decap runs from the droop bound up by factors of 1.4 and 2 while it fits the area bound.
   The quiescent current of the pass device takes 10, 15, 25 and 40 uA.
2. For each pair the least tail current that keeps the worst error at every corner within the target is found on a geometric grid of eight tails, refined three times.
   The model runs the conversions that a first candidate ranked worst at any corner, three at each corner for each input, at every condition and for every pair at once.
   A candidate whose operating point the model cannot find at some condition is left out, the search goes on with the next tail, and the report counts the candidates left out by condition.
   A search in which no candidate tried has an operating point at every condition is refused, naming the conditions.
3. Each tail gives one candidate by rule.
   The pass device is as narrow as carries the estimated peak current I_q + 0.75 Q omega_c at every corner, in saturation, V_SD of at least 2 I_D / g_m plus 50 mV, and within the amplifier's swing, 0.15 V above the tail node.
   R1, with the replica's own 1 / g_m in series, is as large as keeps p2 at 1.02 times the pole ratio at every corner and both loads, the minimum load with the DAC on ``vss`` and the maximum with a 20 uA sink, since the ratio falls as R1 squared.
4. A candidate is kept only if its predicted active current meets 150 uA at every corner and crossing and its pole ratio holds.
5. The kept candidates are taken in order of their worst current.
   The model then runs every conversion of the ramp and the sine, with the carry between conversions, and the pass device is widened by a quarter until it carries the model's own peak current in saturation at every corner.
   Where the worst error over every conversion passes the target, the tail is raised by 0.5 % at a time, at most six times, and the candidate is dropped if its current then passes the limit.
6. The boost is the least factor of 1.5, 2, 3, 4 and 6 with which every wake settles at every corner within the enable limit less the margin, at both ends of the span of its time.
   The wakes start after the 1 ms sleep, from 0 V and from ``vdd`` (SR1), with conversions running from the rising edge of ``en``.
   The one-shot time is the middle one of the typical times, 0.2 to 1.2 us in steps of 0.1 us, that meet this, the later of two.
   A candidate that no boost wakes in time is dropped for the next (DR5).

The sizing at the fifteen conditions, the switch bank's with it, took 147.4 s of processor on one core in ``make speed``'s run on commit ca36ebf (Load model, Integration), against the 3 minutes that the architecture allows.
Every case of the search runs every condition, so no condition is left out for time.

The active current of a condition is the bias generator's two branches, the tail, the pass device's quiescent current, the replica and the DAC's mean charge at 1 MS/s.
The sleep drift integrates the leakage of the pass device up and of the bleeders down over the sleep, from the tables at V_GS of 0.
The sleep current sums the leakage of the devices that are off with a supply across them.
A device longer than the tables go, the bias generator's pfets at 4 um, is taken at the tables' longest length of 1 um, an upper bound.

Result for the default design
-----------------------------

These figures come from ``python3 -m fusref size designs/sar10.toml``, the command that ``make`` runs, on the commit ca36ebf and its committed tables.

.. list-table:: Sized values at ``tt``
   :header-rows: 1

   * - Figure
     - Value
   * - C_D
     - 78.9 pF, 20.5 pF of MiM over 58.3 pF of gate capacitance, 11664 um2
   * - bias generator
     - 2.5 uA a branch, 31.4 kohm of res_xhigh_po 0.69 um by 9.95 um
   * - tail and pass device's quiescent current
     - 22.21 uA and 25.0 uA
   * - replica
     - 6.25 uA
   * - R1
     - 44.0 kohm, res_xhigh_po 0.69 um by 13.96 um
   * - boost
     - 4 times the tail, bleeder and replica for 1.10 us typical, 89 uA of tail and 100 uA of sink
   * - one-shot
     - 933 kohm of res_xhigh_po 0.35 um by 126.46 um and 2.0 pF of MiM, the RC to the first inverter's trip at 0.445 of ``vdd``
   * - peak pass-device current
     - 292 uA, at ``ff_hot``

C_D counts the 0.835 pF that the switch bank's reference pfets put on ``vref``.

.. list-table:: Devices, from ``build/sizing/refbuf.json``
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - ``input_pair``
     - 8.38
     - 0.5
     - 2
     - 2
   * - ``tail``
     - 64.61
     - 1
     - 13
     - 1
   * - ``load_mirror``
     - 27.48
     - 0.5
     - 6
     - 2
   * - ``pass_device``
     - 17.48
     - 0.35
     - 4
     - 1
   * - ``replica``
     - 4.37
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
     - 193.83, 49.50, 197.60
     - 1
     - 39, 10, 40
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
     - 3.06
     - 6.18
     - 7.64, 5.17
     - -0.425
     - -0.93
     - 66.2
     - -0.23
   * - ``ss_hot``
     - 3.62
     - 7.18
     - 7.95, 6.79
     - -0.634
     - -1.58
     - 102.4
     - -25.07
   * - ``ff_cold``
     - 3.10
     - 6.38
     - 7.26, 4.58
     - -0.284
     - -0.56
     - 53.2
     - -0.01
   * - ``ff_hot``
     - 4.97
     - 10.42
     - 6.93, 5.60
     - -0.034
     - -0.81
     - 142.9
     - -52.27
   * - ``ss_cold``
     - 1.82
     - 3.54
     - 10.45, 5.41
     - -3.428
     - -1.53
     - 39.4
     - -0.01
   * - ``ff_hot_low``
     - 4.58
     - 9.60
     - 7.94, 7.39
     - -0.136
     - -1.80
     - 140.1
     - -52.27
   * - ``ss_hot_low``
     - 4.18
     - 8.83
     - 8.74, 7.15
     - -0.190
     - -1.97
     - 137.0
     - -26.73
   * - ``ss_room_low``
     - 3.42
     - 7.14
     - 7.61, 5.36
     - -0.237
     - -1.04
     - 76.3
     - -0.15
   * - ``ss_room_high``
     - 2.67
     - 5.24
     - 7.79, 4.87
     - -0.694
     - -0.89
     - 57.9
     - -0.14
   * - ``ff_room_low``
     - 3.65
     - 7.58
     - 7.42, 5.21
     - -0.176
     - -0.95
     - 78.6
     - -0.36
   * - ``ff_room_high``
     - 2.87
     - 5.59
     - 7.55, 4.72
     - -0.531
     - -0.81
     - 59.7
     - -0.34
   * - ``sf_cold``
     - 1.92
     - 3.72
     - 10.43, 30.05
     - -12.641
     - -1.90
     - 41.3
     - -0.01
   * - ``sf_hot``
     - 4.95
     - 10.39
     - 6.91, 5.64
     - -0.043
     - -1.10
     - 145.3
     - -68.04
   * - ``fs_cold``
     - 1.84
     - 3.59
     - 9.43, 5.03
     - -1.737
     - -1.07
     - 38.8
     - -0.01
   * - ``fs_hot``
     - 4.28
     - 9.04
     - 8.09, 6.37
     - -0.129
     - -1.60
     - 134.8
     - -20.40

The ramp and the sine give the same worst error at every condition to the digits shown, so the table gives one.
Both reach their worst error in the same bit cycle at every condition.
That is bit cycle 1, the trial of bit 8, at ten conditions, and bit cycle 0, the trial of the MSB, at ``tt``, ``ff_cold``, ``ff_hot``, ``ff_room_low`` and ``ff_room_high``.
The worst corner error is -0.634 mV at ``ss_hot``, against the target of 0.635 mV, and the largest active current of the corners and crossings 142.9 uA at ``ff_hot``, against the limit of 150 uA.
At the skewed conditions the largest active current is 145.3 uA at ``sf_hot``, within the limit, and the model predicts -12.641 mV with a wake of 2.662 us at ``sf_cold``, the worst error of all fifteen conditions.
``tests/test_sizing.py`` holds the active current of the skewed conditions within the limit as well.
The offset is V_q against ``vref_in``, the static error of the model's amplifier without mismatch, and the largest is -1.97 mV at ``ss_hot_low``.
The sleep drift is downwards at every condition, the bleeders leaking more than the pass device, and the sleep current is at most 7.30 nA, at ``sf_hot``.
Every wake at the corners, after the sleep, from 0 V and from ``vdd``, settles within the band of the error target 1.662 us after ``en`` rises, within the 1.75 us of the enable limit less the margin.
That is the last decision instant before the boost ends at the long end of the span, 1.54 times 1.10 us, since while the boost lasts the model's loop sits off V_q by more than the band.

Every condition
---------------

``make crossings`` runs the benches ``sar``, ``sine``, ``wake`` and ``loop`` of Reference buffer and switch bank at all fifteen conditions of the design, on the schematics that ``make`` builds.
``signoff/crossings.toml`` includes ``signoff/fusref.toml`` and adds the seven crossings and the four skewed conditions as corners, and one ``signoff sim`` runs the four benches at every condition with one ngspice thread a run.
Then, at each condition, ``fusref netlist --resistors-at`` writes a copy of ``refbuf`` with every res_xhigh_po scaled by the kit's temperature factor, and ``signoff sim`` runs ``wake`` and ``sar`` on it, the kit's law that ngspice drops (DR13).
``python3 -m fusref crossings`` reads each run's ``spec/values.csv`` and prints one table of every figure against its limit, a line for each condition and law, with the worst condition of each figure.
It refuses a run folder, a condition or a figure that is missing, and a figure that is not a finite number.
The target exits with status 1 while a binding figure misses, and it runs outside CI.
Its runs are in ``build/crossings/``, and what ``signoff sim`` printed is beside them.

The tables below are that run's on the sized design of this manual, at commit ca36ebf, with six jobs side by side.
It took 25.4 minutes on the clock, of which the kit-law runs, one condition after another, took about half.
The sign-off corners read as they do in sign-off.
A figure past its limit is marked missed.

.. list-table:: Every condition as ngspice runs it, from ``make crossings``
   :header-rows: 1

   * - Condition
     - ``sar.ref_error_mv``
     - ``sine.ref_error_mv``
     - ``wake.settle_us``
     - ``sar.active_ua``
     - ``wake.sleep_ua``
     - ``loop.pm_min_deg``
     - ``loop.pm_max_deg``
     - ``sine.sfdr_db``
     - ``loop.dc_error_mv``
     - ``sar.model_error_pct``
     - ``sine.model_error_pct``
   * - limit
     - at most 0.98
     - at most 0.98
     - at most 2
     - at most 150
     - at most 1
     - at least 45
     - at least 45
     - at least 60, stretch
     - from -2 to 2, stretch
     - at most 30
     - at most 30
   * - ``tt``
     - 0.485
     - 0.485
     - 0.995
     - 67.6
     - 5.17e-05
     - 83.7
     - 81.7
     - 68.6
     - -1.053
     - 5.4
     - 5.4
   * - ``ss_hot``
     - 0.820
     - 0.820
     - 1.662
     - 78.7
     - 0.00486
     - 83.6
     - 82.2
     - 68.5
     - -1.554
     - 4.1
     - 4.1
   * - ``ff_cold``
     - 0.302
     - 0.302
     - 0.662
     - 63.4
     - 3.27e-05
     - 83.8
     - 81.7
     - 68.3
     - -0.710
     - 6.5
     - 6.5
   * - ``ff_hot``
     - 0.138
     - 0.137
     - 0.995
     - 109.7
     - 0.00779
     - 83.1
     - 81.9
     - 68.5
     - -0.620
     - 2.1
     - 2.0
   * - ``ss_cold``
     - 2.207 (missed)
     - 2.207 (missed)
     - 5.328 (missed)
     - 47.4
     - 2.37e-05
     - 84.6
     - 82.5
     - 66.8
     - -1.769
     - 14.9
     - 14.9
   * - ``ff_hot_low``
     - 0.266
     - 0.265
     - 0.995
     - 106.9
     - 0.00768
     - 83.8
     - 83.0
     - 68.5
     - -1.763
     - 29.7
     - 29.9
   * - ``ss_hot_low``
     - 0.290
     - 0.290
     - 0.995
     - 106.4
     - 0.00486
     - 83.6
     - 82.8
     - 67.9
     - -1.910
     - 2.7
     - 2.7
   * - ``ss_room_low``
     - 0.284
     - 0.284
     - 0.828
     - 78.9
     - 4.3e-05
     - 83.4
     - 81.9
     - 68.7
     - -1.200
     - 10.3
     - 10.3
   * - ``ss_room_high``
     - 0.773
     - 0.772
     - 0.745
     - 60.0
     - 4.3e-05
     - 83.6
     - 81.3
     - 68.6
     - -1.020
     - 0.8
     - 0.9
   * - ``ff_room_low``
     - 0.271
     - 0.271
     - 0.828
     - 79.1
     - 6.58e-05
     - 83.7
     - 82.2
     - 68.6
     - -1.107
     - 2.6
     - 2.6
   * - ``ff_room_high``
     - 0.745
     - 0.744
     - 0.662
     - 60.4
     - 6.58e-05
     - 84.0
     - 81.7
     - 68.5
     - -0.937
     - 8.9
     - 9.0
   * - ``sf_cold``
     - 5.611 (missed)
     - 5.609 (missed)
     - 5.578 (missed)
     - 47.7
     - 2.32e-05
     - 85.4
     - 85.1
     - 67.2
     - -1.939
     - 114.1 (missed)
     - 114.1 (missed)
   * - ``sf_hot``
     - 0.136
     - 0.136
     - 0.995
     - 110.4
     - 0.00946
     - 82.9
     - 81.8
     - 68.5
     - -0.662
     - 18.3
     - 18.2
   * - ``fs_cold``
     - 1.284 (missed)
     - 1.284 (missed)
     - 5.245 (missed)
     - 47.5
     - 2.4e-05
     - 84.4
     - 81.8
     - 67.4
     - -1.749
     - 6.4
     - 6.4
   * - ``fs_hot``
     - 0.237
     - 0.237
     - 0.995
     - 105.7
     - 0.00421
     - 83.5
     - 82.5
     - 68.7
     - -1.791
     - 5.1
     - 5.2

.. list-table:: Every condition with res_xhigh_po at the kit's temperature factor, from the same run
   :header-rows: 1

   * - Condition
     - ``sar.ref_error_mv``
     - ``wake.settle_us``
     - ``sar.active_ua``
     - ``wake.sleep_ua``
   * - limit
     - at most 0.98
     - at most 2
     - at most 150
     - at most 1
   * - ``tt``
     - 0.485
     - 0.995
     - 67.6
     - 5.17e-05
   * - ``ss_hot``
     - 0.520
     - 1.245
     - 104.5
     - 0.00486
   * - ``ff_cold``
     - 0.437
     - 0.745
     - 54.1
     - 3.27e-05
   * - ``ff_hot``
     - 0.065
     - 0.828
     - 143.3
     - 0.00779
   * - ``ss_cold``
     - 2.630 (missed)
     - 5.495 (missed)
     - 40.9
     - 2.37e-05
   * - ``ff_hot_low``
     - 0.154
     - 0.745
     - 139.7
     - 0.00768
   * - ``ss_hot_low``
     - 0.177
     - 0.745
     - 139.2
     - 0.00486
   * - ``ss_room_low``
     - 0.284
     - 0.828
     - 78.8
     - 4.3e-05
   * - ``ss_room_high``
     - 0.772
     - 0.745
     - 60.0
     - 4.3e-05
   * - ``ff_room_low``
     - 0.271
     - 0.828
     - 79.1
     - 6.58e-05
   * - ``ff_room_high``
     - 0.744
     - 0.662
     - 60.4
     - 6.58e-05
   * - ``sf_cold``
     - 6.227 (missed)
     - 5.578 (missed)
     - 41.1
     - 2.32e-05
   * - ``sf_hot``
     - 0.067
     - 0.745
     - 144.4
     - 0.00946
   * - ``fs_cold``
     - 1.596 (missed)
     - 5.328 (missed)
     - 40.9
     - 2.4e-05
   * - ``fs_hot``
     - 0.129
     - 0.828
     - 138.3
     - 0.00421

``wake`` prints the burst and the junction's current at every condition as well, which no row of the specification holds.

.. list-table:: The wake's burst under both laws, from the same run
   :header-rows: 1

   * - Condition
     - ``wake.burst_ua``
     - ``wake.burst_ua``, kit's law
     - ``wake.junction_mean_ua``
   * - ``tt``
     - 95.2
     - 95.2
     - 10.96
   * - ``ss_hot``
     - 117.1
     - 137.5
     - 23.29
   * - ``ff_cold``
     - 86.9
     - 78.3
     - 4.84
   * - ``ff_hot``
     - 155.1
     - 185.8
     - 21.99
   * - ``ss_cold``
     - 65.6
     - 60.6
     - 0.26
   * - ``ff_hot_low``
     - 134.9
     - 161.9
     - 22.77
   * - ``ss_hot_low``
     - 127.1
     - 152.8
     - 21.44
   * - ``ss_room_low``
     - 99.2
     - 99.1
     - 9.85
   * - ``ss_room_high``
     - 90.5
     - 90.5
     - 10.91
   * - ``ff_room_low``
     - 103.3
     - 103.3
     - 10.58
   * - ``ff_room_high``
     - 94.2
     - 94.3
     - 11.78
   * - ``sf_cold``
     - 64.8
     - 59.7
     - 1.29
   * - ``sf_hot``
     - 149.5
     - 179.8
     - 22.38
   * - ``fs_cold``
     - 68.1
     - 62.9
     - 4.89
   * - ``fs_hot``
     - 134.3
     - 160.6
     - 21.89

The schematic misses ``ref_error`` and ``ref_error_sine`` at ``ss_cold``, ``sf_cold`` and ``fs_cold``, 2.207, 5.611 and 1.284 mV on ``sar`` and 2.630, 6.228 and 1.596 mV under the kit's law, ``enable_time`` at the same three, up to 5.578 us at ``sf_cold``, and ``model_agreement`` and ``model_agreement_sine`` at ``sf_cold``.
The switch bank settles at every condition by the sizing's measure (The switch bank), so what remains at the cold conditions is the buffer's own share, which its re-centring is to mend.
At ``sf_cold`` the post script's calibrated model reads -12.012 mV against ngspice's -5.611 mV, 114 % high, and the sizing's model -12.641 mV, and the cause of that disagreement has not been studied yet.
At ``ss_cold`` the model reads 14.9 % high, and at ``ff_hot_low`` 29.7 % high, -0.345 mV against -0.266 mV, within the 30 % of ``model_agreement`` by 0.3 %.
``ss_room_high`` reads 0.773 mV, within the limit.
Every other binding figure is met at every condition under both laws.
The largest active current is 144.36 uA, at ``sf_hot`` under the kit's law, and 143.32 uA at ``ff_hot``, both inside the 150 uA limit and above the 140 uA aim.
``ss_hot`` reads 0.820 mV under ngspice's law and 0.520 mV under the kit's, the difference of DR19.
These misses stand in the reason of ``unbuilt:study:corner_crossings`` in ``signoff/pending``, and the buffer's re-centring is to mend them.

Misses and limits of the sizing
-------------------------------

The model predicts -3.428 mV at ``ss_cold``, the crossing of ss, 1.62 V, -40 C and high passives, past the error target, and a wake of 2.662 us, past the enable limit of 2 us.
At ``ss_room_high``, the crossing of ss, 1.8 V, 27 C and high passives, it predicts -0.694 mV, past the error target, and a wake of 2.328 us, past the enable limit.
At the skewed cold conditions, sf and fs at 1.62 V, -40 C and high passives, it predicts -12.641 mV and a wake of 2.662 us at ``sf_cold`` and -1.737 mV and a wake of 2.578 us at ``fs_cold``.
The sizing does not hold the crossings or the skewed conditions to the error target or the enable limit.
These conditions stay open under ``unbuilt:study:corner_crossings``.
The model's static offset stays within the 2 mV of the stretch row ``dc_error``, which the ``loop`` bench measures at the corners, at every condition, and comes closest to it at ``ss_hot_low``, -1.97 mV, and ``sf_cold``, -1.90 mV.

The sizing takes G_m, p2 and C_D from the tables, the stated gate-capacitor density and the stated drain capacitance.
``fusref calibrate`` runs an operating point and an AC analysis of the netlisted schematic with its decap cell at every condition, with no load and with the 20 uA sink, and gives the three figures (DR14).
``make`` writes them to ``build/sizing/calibration.json``.
The comparison below sets the present sizing's estimates against the run in that file, which is of the schematic of the present sizing with the resistors scaled by the kit's factor.
``python3 -m fusref calibrate designs/sar10.toml --compare`` makes the same comparison after a run of its own, and that command was not run for these figures.
The file holds figures for all fifteen conditions, none of them refused, so ``sf_cold`` is compared with the rest.
In the comparison 34 of the 90 estimates miss the run by more than 3 %, each difference below being the estimate against the run.
C_D reads 0.85 % to 1.03 % high at every condition.
Its estimate includes the 0.835 pF that the switch bank's reference pfets put on ``vref``, which the calibration's run of ``refbuf`` alone does not hold, and that is about 1 % of C_D.
At the corners G_m misses by -5.82 % at ``ss_hot`` with the sink and by +6.25 % and +4.43 % at ``ff_cold`` with no load and with the sink, from the tables' gate gain and pass-device g_m against the run's operating point, and holds within 3 % at ``tt`` and ``ff_hot``.
p2 misses by -3.70 % and -5.06 % at ``tt``, by -3.93 % and -4.90 % at ``ff_cold`` and by -6.77 % and -7.37 % at ``ff_hot``, because the stated 1 fF/um of drains at the pass gate is more than the junctions of the schematic's drains, and holds at ``ss_hot``.
The largest misses are at ``sf_cold`` with the sink, -44.04 % in G_m and +126.99 % in p2.
Apart from ``sf_cold``, the largest are -8.17 % in G_m at ``fs_cold`` with no load and -7.37 % in p2 at ``ff_hot`` with the sink.
A test holds the estimates at the four corners to the run within 3 % and lists these misses.

``python3 -m fusref model designs/sar10.toml --calibration build/sizing/calibration.json`` makes the model take each condition's G_m, gate pole, mirror lag and C_D with no load from the run, in place of the estimates, and adds the switch bank's 0.835 pF to the run's C_D (Load model, Loop model).
With them the worst corner error on the ramp is -0.727 mV at ``ss_hot``, past the error target of 0.635 mV.
``ss_cold`` reads -2.928 mV, and the crossings ``ss_room_high`` and ``ff_room_high`` read -0.778 mV and -0.810 mV, past the error target as well.
The skewed cold conditions ``sf_cold`` and ``fs_cold`` read -12.917 mV and -1.510 mV.
The sizing itself runs on the estimates.
The conversion benches hold the calibrated model to ngspice at the corners (Load model, Against the conversion benches).

Widths are rounded up to 0.01 um a finger and do not all land on the 5 nm grid.
The resistor lengths come from the kit's own formula of res_xhigh_po, the sheet resistance times leff / weff with weff = w - 0.056 + 2 sw_polycd, the current-crowding term below 0.69 um and two heads, and leave out its voltage coefficients.
The sheet over the drawn width alone had made the one-shot's resistor of 793 kohm 138.8 um long, which reads 1.02 Mohm in the kit's model.
