Reference buffer and switch bank
================================

``refbuf`` copies the 1.0 V of the bandgap onto ``vref``, which the bottom-plate switches of the DAC draw from.
It holds a single-stage amplifier, a pfet pass device, an nfet bleeder, a constant-gm bias generator with its start-up, the power-down switch, the one-shot that boosts the wake, and the decoupling.
``cdac10_sw`` is the DAC's switch bank, the bottom-plate switches of every bit and the terminating unit and the top-plate sampling switch.
The tool's netlister writes both schematics from the sizing result and the design file, and sign-off holds the schematics to the specification until their layouts exist.

The circuit
-----------

The nfet input pair compares ``vref_in`` with ``vref_sense``, the Kelvin sense of ``vref`` taken at the DAC.
Its pfet mirror load drives the pass gate, and the gate resistor R1 returns the gate to the V_SG of the replica, a one-finger copy of the pass device that carries a quarter of the bleeder's current.
The pass device sources the charge of each bit cycle into ``vref``, and the bleeder sinks its quiescent current.
The decoupling array is the dominant pole and the pass gate the second.

The bias generator is a constant-gm cell of two branches.
Its diode nfet and its wide nfet, eight times the diode, share a gate, the wide one has the res_xhigh_po bias resistor in its source, and a pfet mirror joins the branches.
The tail, the bleeder and the replica's sink mirror the diode.
The cell's devices are drawn four times longer and wider than their density needs, because at a length of 1 um their threshold mismatch moved the current by 10 % each way and a wake sample with a quarter less current missed the enable row.
The wide nfet's body is on ``vss``, so the sizing takes the cell from its own tables (Sizing of the reference buffer, The buffer).

The start-up branch senses ``nbias``.
A weak pull-up of three pfets in series, 24 um long in all, holds the node ``kick`` high while ``en`` is high, and a sense nfet on ``nbias`` pulls it low once the cell runs.
While ``kick`` is high an nfet pulls ``pbias`` down, which starts the mirror.
In sleep ``kick`` is held at ``vss``.

In sleep ``en`` is low.
A pfet pulls ``pbias`` to ``vdd`` and an nfet pulls ``nbias`` to ``vss``, so the cell, the tail, the bleeder and the replica's sink carry no current.
The power-down pfet pulls the pass gate to ``vdd``, and nothing drives ``vref``, which the decoupling holds.
Every pfet is at least 0.35 um long, since each has ``vdd`` across it in some mode (DR8).

The one-shot is a res_xhigh_po resistor from ``en`` into a MiM capacitor, followed by two inverters.
While its node is below the first inverter's trip after ``en`` rises, an nfet switch joins the gates of the boost devices to ``nbias``, and the tail, the bleeder and the replica's sink carry three times their current.
When the boost ends a second nfet holds those gates at ``vss``.
The first inverter is a pfet of 3 by 0.35 um against an nfet of 0.42 by 1 um, and trips at 0.445 of ``vdd`` at ``tt``, 0.396 at ss, 1.62 V and -40 C and 0.531 at ``ff_hot`` by the tables.
The sizing sets the resistor from the trip at ``tt`` and takes the trip at every condition into the boost's time, which then runs from 0.68 to 1.31 times typical over the conditions.

The decoupling is an instance of the ``decap`` cell, 20.3 pF of MiM, and nfet gate capacitors at a length of 1 um that make up the rest of the sized C_D at ``tt``.
The netlister takes their C_gg from the nfet table at ``tt``.

.. list-table:: Ports of ``refbuf``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.8 V analog supply
   * - ``vss``
     - supply
     - ground
   * - ``vref_in``
     - input
     - 1.0 V from the bandgap, the gate of one input nfet
   * - ``en``
     - input
     - enable, 1.8 V logic, high is active; it also drives the one-shot's resistor
   * - ``vref``
     - output
     - reference to the DAC's switches
   * - ``vref_sense``
     - input
     - Kelvin sense of ``vref``, the gate of the other input nfet

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - ``en``
     - Bias, amplifier and bleeder
     - Pass gate
   * - active
     - high
     - on at their sized currents
     - driven by the amplifier
   * - wake
     - rising
     - on, tail, bleeder and replica's sink at three times for the one-shot's time
     - driven by the amplifier
   * - sleep
     - low
     - off, ``pbias`` at ``vdd`` and ``nbias`` at ``vss``
     - at ``vdd``

Devices
-------

The sized devices come from ``build/sizing/refbuf.json``, which ``make`` writes, and every size is in the committed ``cells/refbuf.spice``.
The netlister adds junction areas and perimeters to each device, for fingers that share their inner diffusions and strips 0.29 um long.

.. list-table:: Devices of ``refbuf``
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Fingers
   * - ``pull``, ``sense``
     - nfet_01v8
     - 7.78 each
     - 0.5
     - 2
   * - ``diode``, ``push``
     - pfet_01v8
     - 25.50 each
     - 0.5
     - 6
   * - ``tail``, ``tail_boost``
     - nfet_01v8
     - 59.88, 119.76
     - 1
     - 12, 24
   * - ``pass``
     - pfet_01v8
     - 16.44
     - 0.35
     - 4
   * - ``replica``
     - pfet_01v8
     - 4.11
     - 0.35
     - 1
   * - ``replica_sink``, ``replica_sink_boost``
     - nfet_01v8
     - 16.48, 32.97
     - 1
     - 4, 7
   * - ``bleeder``, ``bleeder_boost``
     - nfet_01v8
     - 65.80, 131.76
     - 1
     - 14, 27
   * - ``bias_diode``, ``bias_wide``
     - nfet_01v8
     - 13.65, 109.12
     - 4
     - 3, 22
   * - ``bias_load``, ``bias_source``
     - pfet_01v8
     - 5.18 each
     - 4
     - 2
   * - ``power_down``
     - pfet_01v8
     - 1.00
     - 0.35
     - 1
   * - ``gate_resistor``
     - res_xhigh_po_0p69
     - 0.69
     - 14.12
     - 44.6 kohm
   * - ``bias_resistor``
     - res_xhigh_po_0p69
     - 0.69
     - 9.95
     - 31.4 kohm
   * - ``oneshot_resistor``, ``oneshot_capacitor``
     - res_xhigh_po_0p35, cap_mim_m3_1
     - 0.35, 31.48
     - 126.46, 31.48
     - 933 kohm, 2.0 pF
   * - ``delay_p``, ``delay_n``
     - pfet_01v8, nfet_01v8
     - 3.0, 0.42
     - 0.35, 1
     - 1
   * - ``startup_pull_a`` to ``_c``
     - pfet_01v8
     - 0.42
     - 8
     - 1
   * - ``startup_sense``, ``startup_kick``
     - nfet_01v8
     - 4.0, 0.42
     - 1, 0.5
     - 1
   * - ``decap_gate``
     - nfet_01v8
     - 99.16, 66 of them
     - 1
     - 20
   * - ``decap``
     - the ``decap`` cell
     - 25 units of 20 um
     -
     - 20.3 pF

The enable inverter, the one-shot's second inverter and the gating switches are pfets of 1.0 by 0.35 um or 0.42 by 0.35 um and nfets of 0.42 by 0.15 um.
The boost's switches are nfets of 1.0 by 0.15 um.
The resistor rows give the resistance in the last column, from the kit's formula of res_xhigh_po at typical passives.

The switch bank
---------------

Each bit has its input transmission gate, its ground nfet and its reference pfet, and the terminating unit has the first two.
The reference pfets sit in an n-well on ``vref``, as the model's tables take them, and are sized so that each bit's plates charge in about 5.2 ns at ss, 1.62 V and -40 C, the slowest condition (DR9).
The sizes are those of ``designs/sar10.toml``, which the model reads too, so the design file and the switch bank cannot differ.
The top-plate switch is an nfet of 8 um in two fingers at 0.15 um, which holds the top plate on ``vcm`` during sampling.
Every gate is a port, driven by the bench's stimulus at 0 V or ``vdd``.

.. list-table:: Ports of ``cdac10_sw``
   :header-rows: 1

   * - Port
     - Description
   * - ``top``, ``b0`` to ``b9``, ``bt``
     - the DAC's top plate and bottom plates
   * - ``vin``, ``vcm``, ``vref``, ``vss``, ``vdd``
     - the input, the top plate's sampling level, the reference, ground, and the input pfets' n-well
   * - ``s``, ``sb``
     - every bottom plate on ``vin`` while ``s`` is high and ``sb`` low
   * - ``t``
     - the top plate on ``vcm`` while high
   * - ``rb0`` to ``rb9``
     - the bit's plate on ``vref`` while low
   * - ``g0`` to ``g9``, ``gt``
     - the bit's plate on ``vss`` while high

Running the netlister
---------------------

``make`` runs ``python3 -m fusref netlist designs/sar10.toml`` after the sizing, and writes ``build/cells/refbuf.spice`` and ``build/cells/cdac10_sw.spice``.
The committed copies in ``cells/`` must equal a fresh build at sign-off, and ``make views`` copies them over.
The netlister refuses a sizing result with a missing device or resistor, a size that is not positive, a length below the kit's least or past its longest model, or a pfet of the buffer shorter than 0.35 um, and then writes nothing.
Only nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po appear, and ``tests/test_netlist.py`` checks that, the sizes against the sizing result and the design file, and the refusals.

The benches
-----------

``loop`` holds two buffers, each with an extracted ``cdac10`` whose top plate is on a 0.5 V source.
At the minimum load every bottom plate is on ``vss`` and nothing else loads ``vref``.
At the maximum load every bottom plate is on ``vref`` and a 20 uA source sinks from it.
The Tian double injection sits in the ``vref_sense`` connection of each, and ``benches/loop_post.py`` reads the loop gain from the two AC runs and the phase margin where it crosses 0 dB.
``dc_error_mv`` is the minimum load's ``vref`` against ``vref_in`` at the operating point, since V_q is taken with the DAC idle and no DC load, and ``dc_error_max_load_mv`` beside it adds the 20 uA sink over G_m.

``wake`` holds three copies of the buffer, each with its switch bank and an extracted ``cdac10``, driven by ``benches/stimulus/wake.spice``.
``fusref stimulus`` writes that file from the six ramp conversions that the model ranks worst, with ``benches/stimulus/wake.json`` beside it for the post script.
Each run starts from the operating point with ``en`` high and the DAC idle, and V_q of each copy is the mean of its ``vref`` over the second microsecond.
``en`` falls at 2 us and rises at 1002 us, and the conversions run from that edge for 6 us.
A switch holds the second copy's ``vref`` at 0 V and the third's at ``vdd`` for the last 20 us of the sleep, so the three copies wake after the sleep, from 0 V and from ``vdd``.
``benches/wake_post.py`` refuses a run whose two halves of the V_q window differ by more than 2 uV (DR16).
``settle_us`` is the worst copy's time from the rising edge of ``en`` to the last decision instant at which ``|e|`` exceeds 0.98 mV, and reads 6 us when the last instant is still outside.
``settle_fine_us`` is the time at which ``|e|`` comes into the band, interpolated between that instant and the next, so that samples never all print one value.
``sleep_ua`` is the first copy's mean supply current over the last 100 us of the sleep, and ``active_ua`` its mean over the last two conversions.
``boost_us`` is the time from the wake until the first copy's one-shot output falls through half of its level.
The sleep current at ``tt`` is a tenth of a nanoampere, where the nodes still settling can give back more than leaks, so the bench lists it as printed, and the post script refuses a sleep current below -1 nA instead, which only a reversed sign or a wrong source gives.

The deck runs with reltol 1e-4, vntol 1 uV and abstol 1 pA with gear integration, and steps through the sleep at up to 20 us.
At ``ss_hot`` with the resistors' temperature factor, ten times tighter tolerances gave the same ``settle_us``, with ``settle_fine_us`` 0.2 % and ``active_ua`` 0.3 % apart.
With reltol 1e-3 the same run read 5.33 us, from a false excursion of +1.6 mV at every decision of bit 8, so the bench keeps 1e-4 (own ngspice runs of the deck that sign-off wrote, at the three tolerances).

Results on the schematic
------------------------

These figures come from ``signoff sim signoff/fusref.toml wake loop`` on the committed schematics, with the extracted ``cdac10`` and ``decap``.

.. list-table:: Figures at the corners
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - Limit
   * - ``pm_min_deg``
     - 83.81
     - 83.77
     - 83.96
     - 83.18
     - at least 45
   * - ``pm_max_deg``
     - 82.00
     - 82.54
     - 81.99
     - 82.17
     - at least 45
   * - ``dc_error_mv``
     - -1.164
     - -1.730
     - -0.789
     - -0.751
     - within 2, stretch
   * - ``dc_error_max_load_mv``
     - -6.84
     - -7.81
     - -6.00
     - -5.30
     - none
   * - ``settle_us``
     - 0.662
     - 1.662
     - 0.745
     - 0.995
     - at most 2
   * - ``settle_fine_us``
     - 0.743
     - 1.701
     - 0.805
     - 1.066
     - none
   * - ``boost_us``
     - 1.127
     - 1.645
     - 0.807
     - 1.067
     - none
   * - ``sleep_ua``
     - 0.00012
     - 0.0043
     - 0.00021
     - 0.0067
     - at most 1
   * - ``active_ua``
     - 66.4
     - 77.4
     - 62.2
     - 106.9
     - none here

At ``ss_hot`` and ``ff_hot`` every copy settles at the first decision instant after the boost ends, since while the boost lasts the amplifier sits off V_q by more than the band.
The boost lasts longest at ``ss_hot`` here, 1.645 us, because ngspice keeps the one-shot's resistor at its 27 C value there.

Over 40 mismatch samples at ``tt``, ``settle_us`` ran from 0.578 to 0.995 us and ``boost_us`` from 1.103 to 1.151 us (``signoff sim signoff/fusref.toml wake --corner tt --samples 40``).
Over the same samples ``dc_error_mv`` ran from -7.20 to +7.02 mV, which misses the stretch row ``dc_error_mc`` in 22 samples, with a sigma of 3.4 mV.

ngspice drops the temperature coefficient of res_xhigh_po (DR13), so the corners at 125 C and -40 C show neither the bias current's rise nor the one-shot's change.
``make tempco`` writes ``refbuf`` with every res_xhigh_po scaled by the kit's factor at each of those corners and runs ``wake`` and ``loop`` on it.

.. list-table:: Own runs with the resistors' temperature factor, ``make tempco``
   :header-rows: 1

   * - Figure
     - ``ss_hot``
     - ``ff_hot``
     - ``ff_cold``
   * - ``settle_us``
     - 1.245
     - 0.828
     - 0.828
   * - ``boost_us``
     - 1.266
     - 0.853
     - 0.942
   * - ``active_ua``
     - 102.3
     - 139.5
     - 53.3
   * - ``sleep_ua``
     - 0.0043
     - 0.0067
     - 0.00021
   * - ``pm_min_deg``, ``pm_max_deg``
     - 84.08, 83.60
     - 83.37, 82.89
     - 83.90, 81.31
   * - ``dc_error_mv``
     - -2.064
     - -0.993
     - -0.723

The sizing predicts 98.5 uA at ``ss_hot`` and 138.2 uA at ``ff_hot`` with the same factor, and 132.4 uA at ``ss_hot_low``, a crossing that no bench runs yet.
The stretch row ``dc_error`` misses at ``ss_hot`` in this run by 0.06 mV.

The model's own figures of the schematic
-----------------------------------------

``python3 -m fusref calibrate designs/sar10.toml``, which ``make`` runs, takes an operating point and AC run of the netlisted buffer at every condition, with its resistors scaled by the kit's factor, and gives G_m, the pass-gate pole p2 and C_D at no load and at a 20 uA sink.
``fusref model --calibration build/sizing/calibration.json`` runs the model with those in place of the tables' estimates (DR14).
``tests/test_calibrate.py`` holds the estimates to the run within 3 % at the four corners.
C_D holds within 0.5 % everywhere.
G_m misses by -5.2 % at ``tt``, -7.7 % at ``ss_hot``, +7.2 % at ``ff_cold`` with the sink and +4.5 % at ``ff_hot``, and p2 by -4.2 % at ``tt``, -3.8 % at ``ff_cold`` and -6.5 % at ``ff_hot``, where the stated 1 fF/um of drains is more than the netlisted junctions.
Those cases stay in the test as listed misses.

Planted fault
-------------

``tests/faults/no_bias_startup.patch`` drops the start-up branch from the netlister, and its build writes ``cells/refbuf.spice`` again.
The operating point still finds the running cell, so V_q is sound, but after the sleep ``pbias`` at ``vdd`` and ``nbias`` at ``vss`` hold the cell at zero current.
``wake`` then reads 6 us at every corner (signoff sim of ``wake`` on a patched copy), and sign-off's fault run must fail ``enable_time``.

CI budget
---------

Sign-off runs a bench at the four corners, a row's samples at ``tt`` only, and a bench again at the four corners for every fault aimed at one of its rows.
One run of ``wake`` took 68 s at ``tt`` and 76 s at ``ss_hot``, and one of ``loop`` 2.8 s, each ngspice alone on one core of this machine, on a deck that sign-off wrote.
The conversion benches are not built yet, and the budget below gives them the time a run that their short forms must meet.

.. list-table:: Bench runs of one sign-off in CI
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Processor minutes
   * - ``loop``
     - 4 corners and the 40 samples of ``dc_error_mc``, 44
     - 3 s
     - 2
   * - ``wake``
     - 4 corners, the 40 samples of ``enable_time_mc`` and the 4 corners of ``no_bias_startup``, 48
     - 70 s
     - 56
   * - ``sar``
     - 4 corners and the 4 corners of each of ``load_sign_flip``, ``half_output_device`` and ``half_decap_error``, 16
     - at most 60 s
     - 16
   * - ``sine``
     - 4 corners
     - at most 150 s
     - 10
   * - all
     - 112
     -
     - 84, or 42 minutes on 2 cores

One ``.ci/run`` on a clean clone of commit b9c162a, whose ``wake`` ran at reltol 1e-3, with an empty HOME and pinned to two cores by ``taskset -c 0,1``, took 21.0 minutes.
Its sign-off spent 712 s on the specification's benches, 117 s on the three faults, and under a minute on DRC, LVS, extraction and the committed views, and its tests took 180 s.
At reltol 1e-4 a ``wake`` run takes about twice as long, so by the table the present run needs about 35 minutes, and with ``sar`` and ``sine`` at their budget about 51, within the limit of 60 and well over the aim of 30.
``wake`` is the largest part, and its 40 samples the largest of that.

Misses and limits
-----------------

The stretch row ``dc_error_mc`` misses on the schematic, with 22 of 40 samples past 2 mV.
The input pair is sized for its g_m / I_D at a tail of 20.6 uA, 7.78 by 0.5 um a side, and its threshold mismatch gives most of the 3.4 mV sigma.
With the resistors' temperature factor ``dc_error_mv`` reads -2.064 mV at ``ss_hot``, 0.06 mV past the same stretch row.

The sizing's table estimates miss the schematic's own run by up to 7.7 % in G_m and 6.5 % in p2, the listed misses of ``tests/test_calibrate.py``, so the model takes the run's figures with ``--calibration``.
On one worst edge of the sized amplifier the tables' model still reads 47 % high at ``tt`` and 64 % high at ``ss_hot`` (Load model, Checks of the model), and ``model_agreement`` waits for the conversion bench.

No bench runs the corner crossings yet.
The model predicts -3.23 mV and a wake of 2.58 us at ``ss_cold`` and a wake of 2.33 us at ``ss_room_high``, past the enable row, so the crossings are likely to fail when they are run.

The switch bank has no gate drivers, so the bench's sources drive every gate and their charge does not reach ``vdd``.
The decap's gate capacitors are sized from the nfet table's C_gg at ``tt``, so C_D at the other corners follows the kit's C_gg and the MiM's passives, 68.4 to 74.7 pF over the conditions in the calibration.
