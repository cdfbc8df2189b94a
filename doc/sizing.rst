Sizing of the reference buffer
==============================

``fusref size`` chooses the widths of the DAC's switch bank, and then the decoupling capacitance, the currents and the devices of the reference buffer ``refbuf`` so that the load model of Load model keeps the reference error within its target at every corner, while the active current meets its limit at every corner and crossing.
It runs the model at all fifteen conditions of the design and reports each.
It writes the result to ``build/sizing/refbuf.json``, with every device's W, L and fingers, and prints a report.
``make`` runs it on ``designs/sar10.toml`` from the committed device tables and bias tables.
``fusref netlist`` writes the buffer's schematic from the same file, ``fusref calibrate`` runs that schematic (Misses and limits of the sizing), and the layout generator of a later issue reads the file as well.

The buffer
----------

The buffer is a single stage, a current-mirror amplifier.
An nfet input pair drives a pfet diode on each side.
The diode on the ``vref_sense`` side feeds the push pfet, three units of its size, which pulls the gate of the pfet pass device up.
The diode on the ``vref_in`` side feeds a pfet copy of itself into an nfet diode, and the sink nfet, three units of that diode, pulls the gate down, so the gate swings to within about 0.2 V of ``vss`` and the pass device has nearly the whole supply as V_SG at the cold conditions.
A gate resistor R1 returns the gate to the V_SG of a replica, a one-finger copy of the pass device that carries the bleeder's current divided by the pass device's fingers.
The nfet bleeder sinks the pass device's quiescent current.
A constant-gm bias generator of two branches, with an res_xhigh_po resistor, feeds the tail through an nfet mirror, and a flat source feeds the bleeder and the replica's sink.
The pfet diodes sit at the pass device's V_SG, 1.0 V at ``tt``, so that the push pfet and its diode see about one V_SD and the amplifier has little offset of its own.
During the boost that follows a rising ``en``, parallel devices raise the tail, the bleeder and the replica's sink together by the boost factor, so that an upward error has a sink and the pass device's current follows its bleeder.
The power-down switch pulls the pass gate to ``vdd`` in sleep.
The decoupling is MiM over nfet gate capacitors on one area.

The linearised loop has G_m = 3 g_m1 R1 g_mP and its second pole at the pass gate, p2 = 1 / (R1 C_gate).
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
   * - ``load_diode``, ``turn_mirror``
     - pfet_01v8, 0.5 um, one and two
     - at a V_SG of 1.0 V at ``tt``, half the tail each
   * - ``push``
     - pfet_01v8, 0.5 um
     - three units of ``load_diode``
   * - ``sink_diode``, ``sink``
     - nfet_01v8, 0.5 um
     - the diode at g_m / I_D of 12 at ``tt``, half the tail, and the sink three units of it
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

The sizing runs every corner of the locked limits file and every crossing of the design file, fifteen conditions, each under two laws of res_xhigh_po's temperature (DR19).
Under ngspice's law, which sign-off judges, the resistors keep their 27 C value, and under the kit's law they take its tc1 and tc2, as silicon does.
At 27 C the two laws differ only at the passives corners, by the corner's tc1 over 2 C, so the sizing holds 25 rows, the fifteen conditions under ngspice's law and the ten away from 27 C under the kit's, the latter named with ``/kit``.
``tests/test_sizing.py`` holds the four kit-law rows so left out, at ``ss_room_low``, ``ss_room_high``, ``ff_room_low`` and ``ff_room_high``, to their ngspice-law figures within 0.2 % in error and in current on the sized design.
The error target, the wake, the pole ratio, the pass device's saturation, the active current and the sleep current hold at every row.
The design file names the rows at which the error target and the wake are out of reach, ``ss_cold``, ``sf_cold`` and ``fs_cold`` under both laws and ``ss_hot`` under ngspice's (section Out of reach), and the sizing runs and reports them without holding them.
The switch bank's settling binds at every one of the fifteen conditions (The switch bank), with the deeper droop of each condition's two laws.

The layout will add capacitance on ``vref``, the MiM-over-MOS stack, the reference pfets' n-well and the routing, and in this topology more capacitance on ``vref`` means more error (DR19).
``layout_allowance`` in the design file, 2.4 pF, about 3 % of C_D, stands in until the extracted ``refbuf`` gives it.
Every run of the conversions and of the wake adds it to C_D, while the droop bound, the pole ratio and the sleep drift take C_D without it, where less capacitance is the worse case for each.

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
The plates left unsettled at each decision instant may move the top plate by at most ``settle_target``, 0.1 LSB, at every one of the fifteen conditions.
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
     - 0.1 LSB
     - the top plate's error that the plates may leave

A ``[switch.bN]`` table with a device of its own fixes that device, which must have the rule's length and fingers.
Every width starts at the least and rounds up to 0.01 um.
In each round each case that misses widens each plate's device whose part of the error passes the plate's share of the target, its share of the DAC's capacitance, by a step of 1 + 0.15 ln(part / share) of its width, at least 3 % and at most double.
The ground nfets are then raised to their share of the reference pfets.
A case none of whose devices can widen, at the bound or fixed by the file, is refused with the plate that gives most of it and the condition, the worst case of several.
A sample that the input gates cannot settle within their bound is reported, not refused.

The bank is sized first with ``vref`` at its level, and again from those widths with ``vref`` drooping after each edge as the model gives it, the least ``vref`` over the conversions that a first candidate ranks worst, for a buffer at the least decap with 25 uA of quiescent current, a tail of 5 uA at ``tt`` and a pass device 1.5 times the rule's, weaker than the search keeps, to 0.8 of the target.
The droop is taken from ``vref_in`` and so holds the amplifier's static offset, about -6.7 mV at ``sf_cold``, where the reference pfets are near their threshold.
Each condition's droop is the deeper of its two laws.
After the search the bank is judged once more with the chosen buffer's droop at the full target, and a miss is refused.
The reference pfets' gate capacitance with every one of them on and their n-well over the substrate count in C_D.

.. list-table:: The sized bank's worst top-plate error, from ``build/sizing/refbuf.json`` of the commit of the current-mirror amplifier
   :header-rows: 1

   * - Condition
     - At a decision instant, LSB
     - At the end of sampling, LSB
   * - ``tt``
     - -0.0007, ``b9``
     - -0.000, ``b9``
   * - ``ss_hot``
     - -0.0007, ``b9``
     - -0.001, ``b9``
   * - ``ff_cold``
     - -0.0004, ``b9``
     - 0.000, ``b9``
   * - ``ff_hot``
     - -0.0001, ``b9``
     - -0.000, ``b9``
   * - ``ss_cold``
     - -0.0090, ``b9``
     - -107.561, ``b9``
   * - ``ff_hot_low``
     - -0.0001, ``b9``
     - -0.000, ``b9``
   * - ``ss_hot_low``
     - -0.0002, ``b9``
     - -0.000, ``b9``
   * - ``ss_room_low``
     - -0.0005, ``b9``
     - -0.000, ``b9``
   * - ``ss_room_high``
     - -0.0016, ``b9``
     - -0.016, ``b9``
   * - ``ff_room_low``
     - -0.0002, ``b9``
     - -0.000, ``b9``
   * - ``ff_room_high``
     - -0.0007, ``b9``
     - -0.000, ``b9``
   * - ``sf_cold``
     - -0.0183, ``b9``
     - -63.925, ``b9``
   * - ``sf_hot``
     - -0.0002, ``b9``
     - -0.000, ``b9``
   * - ``fs_cold``
     - -0.0021, ``b9``
     - -29.674, ``b9``
   * - ``fs_hot``
     - -0.0001, ``b9``
     - -0.000, ``b9``

Every condition settles within the target at its decision instants, ``sf_cold`` closest, where the buffer's droop and the amplifier's static offset of -6.7 mV slow the reference pfets most.
The target is 0.1 LSB, since at 0.25 LSB the bank, 120 to 152 um for bit 9, left ``vref`` 2.4 mV low at the first decisions of each conversion at ``sf_cold`` in ngspice, and at 0.15 LSB, 263 um for bit 9, 1.06 mV, against the row's 0.98 mV, in own ``signoff sim`` runs of the five corners on an earlier state of this design.
The bank that results is wide, 400 um for the reference pfet of bit 9, at the bound, 253 um for bit 8 and 88 um for bit 7.
The sample misses at the cold 1.62 V conditions, by 107.5 LSB at ``ss_cold``, 63.9 LSB at ``sf_cold`` and 29.7 LSB at ``fs_cold``, where the input gate hardly conducts for an input of 0.85 to 0.9 V (Load model, Device tables).
In sizing runs outside CI with the drains at 1 fF/um and an earlier bank, input gates of up to 394 um met the target there, and their drains so loaded the plates that ``vref`` charges that the best candidate drew 161.1 uA at its worst condition, and 151.3 uA with the gates at 40 um, so the gates stop at 10 um.
The converter's codes at those conditions carry the sample's error, while the rows of the specification, which measure ``vref``, do not see it.
An input switch that tracks there needs a gate drive above ``vdd`` or a pfet whose body follows its source, which the switch bank does not have.
The whole sizing took 333.5 s of processor on one core in ``benches/speed.py``'s run on commit 7599afd (Load model, Integration), the bank's eleven passes with it.

The search
----------

1. The decap runs from the droop bound up by a factor of 1.4 while it fits the area bound.
   The quiescent current of the pass device takes 30, 40 and 50 uA, and the pass device 1.5 and 2 times the width of the rule in step 3.
2. For each of the 12 triples the least tail current that keeps the worst error at every held row within the target is found on a geometric grid of eight tails, refined twice.
   The model runs the conversions that a first candidate, at 30 uA of quiescent current, a tail of 40 uA and 1.5 times the rule's width, ranked worst at any held row, three at each row for each input, at every row and for every triple at once.
   Each candidate runs first on the one conversion a row that ranked worst, and on the rest only where it meets the target there, which gives the same answer, since a miss on a subset is a miss.
   A candidate whose operating point the model cannot find at some condition is left out, the search goes on with the next tail, and the report counts the candidates left out by condition.
   A search in which no candidate tried has an operating point at every condition is refused, naming the conditions.
3. Each tail gives one candidate by rule.
   The rule's pass device is as narrow as carries the estimated peak current I_q + 0.75 Q omega_c at every held row, in saturation, V_SD of at least 2 I_D / g_m plus 50 mV, and within the amplifier's swing, the gate 0.2 V above ``vss``, and the triple widens it.
   R1, with the replica's own 1 / g_m in series, is as large as keeps p2 at 1.02 times the pole ratio at every row and both loads, the minimum load with the DAC on ``vss`` and the maximum with a 20 uA sink, since the ratio falls as R1 squared, and never below 2 kohm.
4. A candidate is kept only if its predicted active current meets 150 uA at every row and its pole ratio holds.
5. The kept candidates are taken in order of their worst current.
   The model then runs every conversion of the ramp and the sine, with the carry between conversions, and the pass device is widened by a quarter until it carries the model's own peak current in saturation at every row.
   Where the worst error over every conversion passes the target, the tail is raised by 0.5 % at a time, at most six times, and the candidate is dropped if its current then passes the limit.
6. The boost is the least factor of 1.5, 2, 3, 4 and 6 with which every wake settles at every held row within the enable limit less the margin, at both ends of the span of its time.
   The wakes start after the 1 ms sleep, from 0 V and from ``vdd`` (SR1), with conversions running from the rising edge of ``en``.
   The one-shot time is the middle one of the typical times, 0.2 to 1.2 us in steps of 0.1 us, that meet this, the later of two.
   A candidate that no boost wakes in time is dropped for the next (DR5).

The sizing at the 25 rows, the switch bank's with it, took 333.5 s of processor on one core in ``benches/speed.py``'s run on commit 7599afd, with other benches on other cores, against the 3 minutes that the architecture allows, which it passes by 154 s, and the CI budget counts it (Reference buffer and switch bank, section CI budget).
Every case of the search runs every condition, so no condition is left out for time.

The active current of a condition is the bias generator's two branches, the amplifier's three tails (the tail, the turn mirror's copy of half of it and the push pfet's three halves), the pass device's quiescent current, the replica and the DAC's mean charge at 1 MS/s.
The sleep drift integrates the leakage of the pass device up and of the bleeders down over the sleep, from the tables at V_GS of 0.
The sleep current sums the leakage of the devices that are off with a supply across them.
A device longer than the tables go, the bias generator's pfets at 4 um, is taken at the tables' longest length of 1 um, an upper bound.

Out of reach
------------

At ``ss_cold``, ``sf_cold`` and ``fs_cold``, 1.62 V and -40 C, the sizing's model misses its error target of 0.635 mV, and the design file lists them under ``out_of_reach``, so the sizing runs and reports them without holding them.
The model reads -0.859, -0.933 and -0.625 mV there under ngspice's law and -1.136, -1.126 and -0.913 mV under the kit's (section Result for the default design).
Sign-off reads 0.799 mV at ``sf_cold`` on ``sar``, within the 0.98 mV row, where the model with the calibration reads 0.973 mV, a fifth high (Load model, Against the conversion benches).
The model's wake at these conditions takes up to 2.495 us into the target's band, where ngspice's wake at ``sf_cold`` settles in 1.412 us.
In an own run of ``fusref size`` on an earlier state of this design with ``sf_cold`` held under ngspice's law, the rule's pass device at ``sf_cold``, 45 to 69 um, took R1 to its floor of 2 kohm by the pole rule, and no candidate came within 150 uA, the least at 204.5 uA.

At ``sf_cold`` a pfet_01v8 of 0.35 um carries 1.1 uA/um at a V_SG of 1.2 V and 10.3 uA/um at 1.42 V, with 0.57 V of V_SD, by the tables, against 6.7 uA/um at 1.2 V at ``tt``.
The current-mirror amplifier pulls the pass gate to within about 0.2 V of ``vss``, so the pass device has up to 1.42 V of V_SG there.
The five-transistor amplifier before it drove the gate from the output side of its pair and pulled it no lower than its tail node, 0.28 V there, which left about 1.2 V, little above the quiescent V_SG.

``ss_hot`` is held under the kit's law and not under ngspice's.
The model reads -0.980 mV there under ngspice's law, and sign-off reads 0.744 mV, within the row.
ngspice keeps res_xhigh_po at its 27 C value there, so its R1 and its bias lack the kit's fall of a fifth at 125 C, and the sign-off figure at ``ss_hot`` is the pessimistic one; silicon follows the kit's law, under which the sizing holds the target.
A run with ``ss_hot`` held under both laws has not been made with the current-mirror amplifier.

The first five attempts below are own runs of the model on candidates built by the sizing's rule for the five-transistor amplifier, all 25 rows with the layout allowance, not kept in the repository, with the model before it solved the replica's diode at each step, which read 30 to 40 % low at the hot corners (Load model, Loop model).
Their worst error is |e| over the conversions that a first candidate ranked worst, and the current the worst row's.
The last four are own ``signoff sim`` runs of ``sar`` and ``wake`` in ngspice with the current-mirror amplifier, the current the sizing's prediction at its worst row.

.. list-table:: Attempts at the cold conditions
   :header-rows: 1

   * - Attempt
     - Worst error at the cold conditions
     - Worst current
     - Outcome
   * - the committed sizing of ca36ebf, the tail 1.5 and 2 times, all bias from the constant-gm cell
     - 9.50 and 8.74 mV at ``sf_cold``, 2.67 and 2.36 mV at ``ss_cold``
     - 172.5 and 199.6 uA
     - the current passes its limit and the error barely moves, since the gate has no swing left
   * - the same with the pass device 3, 4 and 6 times as wide and R1 set again by the pole rule
     - 2.22, 1.34 and 3.84 mV at ``sf_cold``, 1.41, 0.80 and 6.30 mV at ``ss_cold``
     - 135.8, 134.7 and 133.3 uA
     - the wider device carries the edge, and past 4 times R1 falls faster than g_mP rises
   * - a flat source for a share of the tail as well, 0.35 of it from the constant-gm cell, quiescent 30 uA, tail 36 uA, pass 69 um
     - 0.57 mV at every row
     - 131.5 uA
     - meets only at a pole ratio of 2.2, below the rule, and at the ratio of 4.5 the best reads 2.0 to 2.9 mV at ``sf_cold/kit``
   * - pfet_01v8_lvt of 1 um for the pass device, replica and load
     - 2.6 mV at ``tt`` already
     - 118 uA
     - its C_gate per g_m is three times a pfet_01v8's of 0.35 um, so G_m falls to 1.86 mS at ``tt`` against 3.0 mS, and at 0.35 um it leaks 0.4 uA/um at ``ff_hot``
   * - the pole rule eased to 3.0 and 2.3 times the crossover, flat source on the bleeder and the replica
     - 0.77 mV and 0.51 mV at ``sf_cold/kit``
     - 130.2 and 128.5 uA
     - meets at 2.3, where the loop rings, against the overdamped loop of DR1
   * - the current-mirror amplifier, push and sink one unit of their diodes, in the netlist of commit f626b9f by hand
     - 0.891 mV at ``sf_cold``, 0.155 mV at ``tt`` and 0.517 mV at ``ss_hot``, waking in 1.41 us at ``sf_cold``
     - 104.6 uA at ``tt`` in ngspice
     - meets in ngspice, but sized again the amplifier's two tails left the least candidate at 176.5 uA
   * - push and sink three units, the tail a third, the bank at a target of 0.25 LSB, 120 um for bit 9
     - 2.37 mV at ``sf_cold`` and no wake within 5.5 us, 0.80 mV at ``ss_hot``
     - 124.9 uA
     - the reference pfets at ``sf_cold`` leave ``vref`` low at the first decisions; the same buffer with the bank of f626b9f, 350 um for bit 9, woke there in 1.41 us
   * - the same with the bank at 0.15 LSB, 263 um for bit 9
     - 1.06 mV at ``sf_cold``
     - 125.8 uA
     - misses the row by 8 %
   * - the same with the bank at 0.1 LSB, 400 um for bit 9
     - 0.815 mV at ``sf_cold``
     - 130.0 uA
     - meets every row at the five corners, and the committed design is this one sized again

The current-mirror amplifier with outputs of three units won, since its gate reaches near ``vss`` where the pass device's threshold is highest.
With three units the tail is a third of the gate's drive, and the amplifier draws three of these smaller tails, about what the five-transistor amplifier drew for the same drive, where outputs of one unit draw two full tails.
With the bleeder and the replica's sink on the flat source and the tail on the constant-gm cell, the sizing below meets every held row within the aim of 140 uA.

Result for the default design
-----------------------------

These figures come from ``python3 -m fusref size designs/sar10.toml``, the command that ``make`` runs, on the commit f626b9f and its committed tables.

.. list-table:: Sized values at ``tt``
   :header-rows: 1

   * - Figure
     - Value
   * - C_D
     - 79.9 pF, 20.8 pF of MiM over 59.1 pF of gate capacitance, 11817 um2
   * - bias block
     - 9.06 uA, the constant-gm cell at 2.5 uA a branch with 31.4 kohm of res_xhigh_po 0.69 um by 9.95 um, and the flat source at 1.04 uA with 502 kohm, 0.69 um by 159.26 um
   * - tail and pass device's quiescent current
     - 8.41 uA from the constant-gm cell, so the amplifier draws 25.2 uA, and 30.0 uA from the flat source
   * - replica
     - 6.00 uA
   * - pass device
     - 24.50 um in 5 fingers, twice the rule's width
   * - R1
     - 31.1 kohm, res_xhigh_po 0.69 um by 9.86 um
   * - boost
     - 2 times the tail, bleeder and replica for 1.00 us typical, 17 uA of tail and 60 uA of sink
   * - peak pass-device current
     - 304 uA, at ``ff_room_high``

C_D counts the 1.016 pF that the switch bank's reference pfets put on ``vref``.
Every device with its W, L and fingers is in Reference buffer and switch bank, section Devices.

.. list-table:: Predicted figures by row, from the same run
   :header-rows: 1

   * - Row
     - G_m (mS)
     - GBW (MHz)
     - p2 / omega_c, minimum and maximum load
     - Worst error (mV)
     - Offset (mV)
     - Active current (uA)
     - Sleep drift (mV)
     - Wake (us)
   * - ``tt``
     - 3.49
     - 6.95
     - 7.25, 5.50
     - -0.320
     - 0.10
     - 78.1
     - -0.18
     - 1.328
   * - ``ss_hot``
     - 2.64
     - 5.17
     - 8.49, 5.69
     - -0.980
     - -0.22
     - 75.3
     - -19.69
     - 2.412
   * - ``ff_cold``
     - 4.58
     - 9.31
     - 6.49, 5.05
     - -0.082
     - 1.44
     - 86.6
     - -0.01
     - 1.328
   * - ``ff_hot``
     - 3.81
     - 7.89
     - 7.43, 5.36
     - -0.176
     - 7.73
     - 101.4
     - -41.10
     - 1.578
   * - ``ss_cold``
     - 3.04
     - 5.84
     - 7.72, 5.58
     - -0.859
     - -6.43
     - 66.2
     - -0.01
     - 2.412
   * - ``ff_hot_low``
     - 3.34
     - 6.92
     - 8.56, 5.88
     - -0.308
     - 0.18
     - 99.1
     - -41.06
     - 1.495
   * - ``ss_hot_low``
     - 3.33
     - 6.95
     - 8.42, 6.32
     - -0.372
     - -1.79
     - 99.8
     - -20.99
     - 1.495
   * - ``ss_room_low``
     - 3.85
     - 7.95
     - 7.33, 5.64
     - -0.174
     - -1.22
     - 91.2
     - -0.12
     - 0.995
   * - ``ss_room_high``
     - 3.13
     - 6.06
     - 7.39, 5.20
     - -0.539
     - -0.21
     - 70.1
     - -0.11
     - 1.412
   * - ``ff_room_low``
     - 4.28
     - 8.76
     - 6.78, 5.18
     - -0.128
     - 0.37
     - 90.1
     - -0.28
     - 1.495
   * - ``ff_room_high``
     - 3.24
     - 6.23
     - 7.31, 4.70
     - -0.421
     - 1.43
     - 69.4
     - -0.27
     - 1.495
   * - ``sf_cold``
     - 3.20
     - 6.11
     - 7.47, 5.30
     - -0.933
     - -6.68
     - 64.3
     - -0.01
     - 2.495
   * - ``sf_hot``
     - 3.62
     - 7.50
     - 7.66, 5.78
     - -0.215
     - 6.01
     - 99.8
     - -53.54
     - 1.745
   * - ``fs_cold``
     - 3.27
     - 6.27
     - 7.22, 5.58
     - -0.625
     - -5.05
     - 67.5
     - -0.01
     - 0.995
   * - ``fs_hot``
     - 3.52
     - 7.33
     - 8.04, 6.08
     - -0.283
     - -0.21
     - 102.1
     - -15.95
     - 1.495
   * - ``ss_hot/kit``
     - 3.31
     - 6.48
     - 8.66, 6.49
     - -0.621
     - -1.58
     - 98.6
     - -19.68
     - 1.495
   * - ``ff_cold/kit``
     - 4.11
     - 8.36
     - 6.23, 4.59
     - -0.092
     - 1.80
     - 74.5
     - -0.01
     - 1.495
   * - ``ff_hot/kit``
     - 4.50
     - 9.32
     - 7.69, 6.00
     - -0.089
     - 6.53
     - 130.1
     - -41.09
     - 1.495
   * - ``ss_cold/kit``
     - 2.93
     - 5.63
     - 6.80, 4.83
     - -1.136
     - -5.76
     - 56.7
     - -0.01
     - 2.495
   * - ``ff_hot_low/kit``
     - 4.16
     - 8.62
     - 8.40, 6.70
     - -0.177
     - -1.28
     - 127.4
     - -41.05
     - 1.495
   * - ``ss_hot_low/kit``
     - 3.92
     - 8.19
     - 8.67, 7.09
     - -0.205
     - -3.25
     - 128.4
     - -20.98
     - 1.495
   * - ``sf_cold/kit``
     - 2.73
     - 5.21
     - 7.44, 5.05
     - -1.126
     - -6.15
     - 55.0
     - -0.01
     - 2.495
   * - ``sf_hot/kit``
     - 4.20
     - 8.70
     - 8.01, 6.19
     - -0.126
     - 4.78
     - 128.4
     - -53.53
     - 1.495
   * - ``fs_cold/kit``
     - 2.67
     - 5.12
     - 7.63, 4.84
     - -0.913
     - -4.74
     - 57.9
     - -0.01
     - 2.412
   * - ``fs_hot/kit``
     - 4.12
     - 8.60
     - 8.42, 6.50
     - -0.183
     - -1.68
     - 130.9
     - -15.94
     - 1.495

The ramp and the sine give the same worst error at every row to the digits shown, so the table gives one.
The wake is the worst of the wakes after the sleep, from 0 V and from ``vdd``, at both ends of the one-shot's span, into the band of the error target.
The worst held error is -0.621 mV at ``ss_hot/kit``, and ``ss_room_high`` reads -0.539 mV, against the target of 0.635 mV.
The largest active current is 130.9 uA at ``fs_hot/kit``, within the aim of 140 uA and the limit of 150 uA.
The rows out of reach read -0.980 mV at ``ss_hot``, -0.859 and -1.136 mV at ``ss_cold`` and ``ss_cold/kit``, -0.933 and -1.126 mV at ``sf_cold`` and ``sf_cold/kit``, and -0.625 and -0.913 mV at ``fs_cold`` and ``fs_cold/kit``, and their wakes take up to 2.495 us into the target's band.
The offset is V_q against ``vref_in``, the static error of the model's amplifier without mismatch, from the push pfet and the sink working at other voltages than their diodes, and the largest are +7.73 mV at ``ff_hot`` and -6.68 mV at ``sf_cold``.
The sleep drift is downwards at every row, the bleeders leaking more than the pass device, and the sleep current is at most 2.12 nA, at ``sf_hot``.

Every condition
---------------

``make crossings`` runs the benches ``sar``, ``sine``, ``wake`` and ``loop`` of Reference buffer and switch bank at all fifteen conditions of the design, on the schematics that ``make`` builds.
``signoff/crossings.toml`` includes ``signoff/fusref.toml``, whose fifth corner is ``sf_cold``, and adds the other ten conditions as corners, and one ``signoff sim`` runs the four benches at every condition with one ngspice thread a run.
Then, at each condition, ``fusref netlist --resistors-at`` writes a copy of ``refbuf`` with every res_xhigh_po scaled by the kit's temperature factor, and ``signoff sim`` runs ``wake`` and ``sar`` on it, the kit's law that ngspice drops (DR13).
``python3 -m fusref crossings`` reads each run's ``spec/values.csv`` and prints one table of every figure against its limit, a line for each condition and law, with the worst condition of each figure.
It refuses a run folder, a condition or a figure that is missing, and a figure that is not a finite number.
The target exits with status 1 while a binding figure misses, and it runs outside CI.
Its runs are in ``build/crossings/``, and what ``signoff sim`` printed is beside them.

The benches hold the extracted ``cdac10`` and the decap without its extracted routing, so the tables' figures are those of that decap.
The tables below are that run's on commit d2e669b, with four jobs side by side beside a ``signoff run`` and other benches.
It took about 36 minutes on the clock, of which the runs under ngspice's law took about 15, the kit-law runs, one condition after another, about 12 and the 40 samples of ``wake`` about 6.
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
     - 0.225
     - 0.225
     - 1.578
     - 79.5
     - 8.78e-05
     - 80.7
     - 78.5
     - 67.4
     - -0.490
     - 6.8
     - 6.8
   * - ``ss_hot``
     - 0.744
     - 0.744
     - 1.495
     - 77.4
     - 0.00555
     - 82.0
     - 79.6
     - 70.0
     - -1.271
     - 4.3
     - 4.3
   * - ``ff_cold``
     - 0.054
     - 0.054
     - 1.662
     - 86.8
     - 7.08e-05
     - 79.7
     - 77.8
     - 71.6
     - 1.107
     - 18.8
     - 18.8
   * - ``ff_hot``
     - 0.177
     - 0.177
     - 1.745
     - 103.3
     - 0.00986
     - 81.6
     - 79.5
     - 65.1
     - 7.694 missed
     - 10.9
     - 10.9
   * - ``sf_cold``
     - 0.799
     - 0.799
     - 1.412
     - 62.7
     - 4.89e-05
     - 81.1
     - 78.7
     - 57.8 missed
     - -7.072 missed
     - 21.8
     - 21.7
   * - ``ss_cold``
     - 0.548
     - 0.548
     - 1.245
     - 67.5
     - 4.78e-05
     - 80.3
     - 78.3
     - 58.3 missed
     - -7.587 missed
     - 19.5
     - 19.5
   * - ``ff_hot_low``
     - 0.319
     - 0.319
     - 1.245
     - 99.7
     - 0.00926
     - 82.3
     - 80.4
     - 68.1
     - -0.425
     - 17.1
     - 17.1
   * - ``ss_hot_low``
     - 0.308
     - 0.308
     - 1.328
     - 101.9
     - 0.00563
     - 81.8
     - 80.1
     - 65.1
     - -3.004 missed
     - 7.9
     - 7.9
   * - ``ss_room_low``
     - 0.123
     - 0.123
     - 1.495
     - 93.6
     - 7.83e-05
     - 80.4
     - 78.7
     - 67.2
     - -2.107 missed
     - 20.0
     - 20.0
   * - ``ss_room_high``
     - 0.356
     - 0.356
     - 1.578
     - 72.3
     - 7.8e-05
     - 80.6
     - 78.2
     - 68.5
     - -0.993
     - 2.6
     - 2.6
   * - ``ff_room_low``
     - 0.131
     - 0.131
     - 1.495
     - 90.4
     - 0.000104
     - 80.9
     - 79.0
     - 68.9
     - -0.030
     - 38.1 missed
     - 38.1 missed
   * - ``ff_room_high``
     - 0.378
     - 0.378
     - 1.662
     - 70.0
     - 0.000104
     - 81.2
     - 78.4
     - 71.6
     - 1.095
     - 11.2
     - 11.2
   * - ``sf_hot``
     - 0.206
     - 0.206
     - 1.995
     - 100.7
     - 0.0117
     - 81.6
     - 79.4
     - 72.6
     - 6.082 missed
     - 4.5
     - 4.5
   * - ``fs_cold``
     - 0.352
     - 0.352
     - 1.245
     - 69.8
     - 4.98e-05
     - 80.1
     - 78.1
     - 57.4 missed
     - -6.838 missed
     - 8.9
     - 8.9
   * - ``fs_hot``
     - 0.242
     - 0.242
     - 0.995
     - 105.3
     - 0.00507
     - 81.7
     - 80.0
     - 68.5
     - -1.703
     - 9.3
     - 9.3

.. list-table:: Every condition with the kit's temperature factor of res_xhigh_po, from ``make crossings``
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
     - 0.225
     - 1.578
     - 79.5
     - 8.78e-05
   * - ``ss_hot``
     - 0.492
     - 1.245
     - 100.6
     - 0.00558
   * - ``ff_cold``
     - 0.083
     - 1.912
     - 74.8
     - 7.07e-05
   * - ``ff_hot``
     - 0.101
     - 1.495
     - 131.7
     - 0.0099
   * - ``sf_cold``
     - 0.965, fails with the decap as extracted
     - 1.662, fails with the decap as extracted
     - 54.0
     - 4.89e-05
   * - ``ss_cold``
     - 0.663
     - 1.412
     - 58.0
     - 4.77e-05
   * - ``ff_hot_low``
     - 0.198
     - 0.995
     - 127.2
     - 0.0093
   * - ``ss_hot_low``
     - 0.198
     - 1.245
     - 130.1
     - 0.00566
   * - ``ss_room_low``
     - 0.123
     - 1.495
     - 93.6
     - 7.83e-05
   * - ``ss_room_high``
     - 0.355
     - 1.578
     - 72.3
     - 7.8e-05
   * - ``ff_room_low``
     - 0.131
     - 1.495
     - 90.3
     - 0.000104
   * - ``ff_room_high``
     - 0.378
     - 1.662
     - 70.0
     - 0.000104
   * - ``sf_hot``
     - 0.121
     - 1.745
     - 128.7
     - 0.0118
   * - ``fs_cold``
     - 0.459
     - 1.495
     - 60.0
     - 4.97e-05
   * - ``fs_hot``
     - 0.148
     - 0.995
     - 134.0
     - 0.0051

``wake`` prints the burst and the junction's current at every condition as well, which no row of the specification holds.

.. list-table:: The wake's burst under both laws, from the same run
   :header-rows: 1

   * - Condition
     - ``wake.burst_ua``
     - ``wake.burst_ua``, kit's law
     - ``wake.junction_mean_ua``
   * - ``tt``
     - 83.5
     - 83.5
     - 10.38
   * - ``ss_hot``
     - 84.2
     - 106.1
     - 23.87
   * - ``ff_cold``
     - 89.6
     - 77.9
     - 4.37
   * - ``ff_hot``
     - 111.0
     - 138.8
     - 21.61
   * - ``sf_cold``
     - 65.1
     - 56.7
     - 1.21
   * - ``ss_cold``
     - 70.5
     - 61.5
     - 0.11
   * - ``ff_hot_low``
     - 104.2
     - 130.4
     - 22.80
   * - ``ss_hot_low``
     - 104.0
     - 130.6
     - 21.97
   * - ``ss_room_low``
     - 95.3
     - 95.2
     - 9.47
   * - ``ss_room_high``
     - 77.4
     - 77.5
     - 10.46
   * - ``ff_room_low``
     - 93.2
     - 93.2
     - 10.09
   * - ``ff_room_high``
     - 76.1
     - 76.1
     - 11.22
   * - ``sf_hot``
     - 106.7
     - 133.9
     - 22.03
   * - ``fs_cold``
     - 73.9
     - 64.6
     - 4.90
   * - ``fs_hot``
     - 109.9
     - 137.2
     - 22.32

Under ngspice's law the schematic meets every binding row at every condition but ``model_agreement`` and ``model_agreement_sine`` at ``ff_room_low``, 38.1 %, where the model reads -0.181 mV against ngspice's -0.131 mV.
The worst error is 0.799 mV at ``sf_cold``, and ``ss_cold`` and ``fs_cold``, where the sizing's model read past its target, read 0.548 and 0.352 mV.
The slowest wake is 1.995 us at ``sf_hot``, 5 ns inside the row.
Under the kit's law every row is met with the decap without its extracted routing, and ``ref_error``, ``ref_error_sine`` and ``enable_time`` fail at ``sf_cold`` once the decap is simulated as extracted.
Own ``signoff sim`` runs at ``sf_cold`` with the kit-law copy of ``refbuf`` holding the decap's netlist as Magic extracts it show the three failures, those of ``sar`` and ``sine`` on commit d2e669b and that of ``wake`` on commit 514806b with its time step held to 1 ns over the conversions.
There the error at the decisions stays past 1 LSB after the wake, so the wake never settles into the band.
The active current under the kit's law is at worst 134.0 uA at ``fs_hot``, within the 140 uA aim, against 105.3 uA under ngspice's law.
``ss_hot`` reads 0.744 mV under ngspice's law and 0.492 mV under the kit's, the difference of DR19.
The stretch row ``dc_error`` misses at seven conditions, the amplifier's static offset, -7.587 mV at ``ss_cold`` and 7.694 mV at ``ff_hot`` at worst, and ``sfdr`` at the three cold low-supply conditions, 57.4 dB at ``fs_cold`` at worst.
``sf_cold`` is the worst condition in ``ref_error`` under both laws, so it stays the fifth sign-off corner.

``make crossings`` then ran the 40 mismatch samples of ``wake`` at ``sf_hot``, where ``enable_time`` is worst among the conditions within reach, 1.995 us.
The samples read from 1.828 to 1.995 us, within the 2 us of the row, sample 1 at the worst.
The miss at ``ff_room_low`` stands in the reason of ``unbuilt:study:corner_crossings`` in ``signoff/pending``.

Misses and limits of the sizing
-------------------------------

The sizing does not hold the error target and the wake at ``ss_cold``, ``sf_cold`` and ``fs_cold`` under either law and at ``ss_hot`` under ngspice's, where they are out of reach of its model (section Out of reach), and reports them.
Under ngspice's law sign-off meets every row at ``sf_cold`` and ``ss_hot``, and ``unbuilt:study:corner_crossings`` lists the rows that miss at the other conditions of ``make crossings``.

The sizing takes G_m, p2 and C_D from the tables, the stated gate-capacitor density and the stated drain capacitance.
``fusref calibrate`` runs an operating point and an AC analysis of the netlisted schematic with its decap cell at every condition, with no load and with the 20 uA sink, and gives the three figures (DR14).
``make`` writes them to ``build/sizing/calibration.json``.
Against that file of commit 7599afd, the schematic with the resistors scaled by the kit's factor, 49 of the 90 estimates miss the run by more than 3 %.
C_D reads within 3 % at every condition, about 1 % high, since the estimate counts the 1.016 pF that the switch bank's reference pfets put on ``vref`` and the calibration's run of ``refbuf`` alone does not.
G_m misses by up to +11.99 % at ``ff_room_low`` with no load and -6.62 % at ``fs_cold`` with no load.
p2 reads high by 36.9 % to 55.0 %, at ``ff_hot`` and ``ss_cold`` with the sink, since the run's p2 is where the transconductance's phase has fallen 45 degrees, which holds the push mirror's lag beside the gate pole, and the sizing's is the gate pole alone.
The gate pole that the calibration fits beside the lag, 336.4 Mrad/s at ``tt`` with no load, is within 6 % of the sizing's 316.4 Mrad/s there.
``tests/test_calibrate.py`` holds the estimates at the four locked corners to the run within 3 % and lists the misses of G_m and p2 there.

``python3 -m fusref model designs/sar10.toml --calibration build/sizing/calibration.json``, on commit 7599afd, makes the model take each condition's G_m, gate pole, mirror lag and C_D with no load from the run, under the kit's law.
On the ramp its worst error is -0.419 mV at ``ff_room_high`` among the conditions within reach, -0.550 mV at ``ss_hot``, and -1.014, -0.979 and -0.355 mV at ``ss_cold``, ``sf_cold`` and ``fs_cold``.
The sizing itself runs on the estimates.
The conversion benches hold the calibrated model to ngspice at the sign-off corners (Load model, Against the conversion benches).

Widths are rounded up to 0.01 um a finger and do not all land on the 5 nm grid.
The resistor lengths come from the kit's own formula of res_xhigh_po, the sheet resistance times leff / weff with weff = w - 0.056 + 2 sw_polycd, the current-crowding term below 0.69 um and two heads, and leave out its voltage coefficients.
The sheet over the drawn width alone had made the one-shot's resistor of 793 kohm 138.8 um long, which reads 1.02 Mohm in the kit's model.
