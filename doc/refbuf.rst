Reference buffer and switch bank
================================

``refbuf`` copies the 1.0 V of the bandgap onto ``vref``, which the bottom-plate switches of the DAC draw from.
It holds a single-stage amplifier, a pfet pass device, an nfet bleeder, a bias block of a constant-gm cell with its start-up and a flat source, the power-down switch, the one-shot that boosts the wake, and the decoupling.
``cdac10_sw`` is the DAC's switch bank, the bottom-plate switches of every bit and the terminating unit and the top-plate sampling switch, whose widths the sizing picks.
The tool's netlister writes both schematics from the sizing result and the design file, and sign-off holds the schematics to the specification until their layouts exist.

The circuit
-----------

The nfet input pair compares ``vref_in`` with ``vref_sense``, the Kelvin sense of ``vref`` taken at the DAC, and works as a current-mirror amplifier.
Each input nfet has a pfet diode for its drain.
The push pfet, three units of the ``vref_sense`` side's diode, pulls the pass gate up.
The ``vref_in`` side's diode feeds a pfet copy of itself into the nfet ``sink_diode``, and the sink, three units of that diode, pulls the pass gate down.
The gate thus swings from about 0.2 V above ``vss`` to about 0.2 V below ``vdd``, and the pass device has nearly the whole supply as V_SG where its threshold is highest, at ``sf_cold``.
The gate resistor R1 returns the gate to the V_SG of the replica, a one-finger copy of the pass device that carries the bleeder's current divided by the pass device's fingers.
The pass device sources the charge of each bit cycle into ``vref``, and the bleeder sinks its quiescent current.
The decoupling array is the dominant pole and the pass gate the second.

The bias block holds a constant-gm cell and a flat source.
The cell has two branches.
Its diode nfet and its wide nfet, eight times the diode, share a gate, the wide one has the res_xhigh_po bias resistor in its source, and a pfet mirror joins the branches.
The tail mirrors the cell's diode, so the input pair keeps its g_m over temperature.
The cell's devices are drawn four times longer and wider than their density needs, because at a length of 1 um their threshold mismatch moved the current by 10 % each way and a wake sample with a quarter less current missed the enable row.
The wide nfet's body is on ``vss``, so the sizing takes the block from its own tables (Sizing of the reference buffer, The bias generator).

The flat source gives the bleeder and the replica's sink a current that does not rise with temperature, since they need a current and not a transconductance (DR21).
A follower nfet, 16 by 1 um, holds the V_GS of a sensing nfet, 20 by 1 um, across a res_xhigh_po sixteen times the cell's resistor, 502 kohm.
A mirror of three pfet_01v8_lvt of 4 by 2 um returns that current to the sensing nfet's drain and to the output diode ``nflat``, an nfet of 4 by 1 um.
V_GS falls with temperature and the kit's res_xhigh_po falls with it, so the current stays within 12 % of its ``tt`` value over the conditions under the kit's law once its resistor's sheet corner is taken out, while ngspice, which keeps the resistor flat, gives less current hot than cold.
Its pfets are low-threshold ones because a diode of pfet_01v8 at 1.62 V and -40 C leaves the follower no V_DS above the sensing nfet's V_GS.
They sit on ``flat_supply``, which the pfet ``flat_switch`` opens in sleep, so no low-threshold device has a voltage across it then.
The loop of the flat source also holds at no current, so a pfet of 0.42 by 4 um on ``pbias`` feeds the sensing nfet's drain a twelfth of the cell's current once the cell runs.

The start-up branch senses ``nbias``.
A weak pull-up of three pfets in series, 24 um long in all, holds the node ``kick`` high while ``en`` is high, and a sense nfet on ``nbias`` pulls it low once the cell runs.
While ``kick`` is high an nfet pulls ``pbias`` down, which starts the mirror.
In sleep ``kick`` is held at ``vss``.

In sleep ``en`` is low.
A pfet pulls ``pbias`` to ``vdd``, nfets pull ``nbias`` and ``nflat`` to ``vss``, and ``flat_switch`` opens the flat source's supply, so the bias block, the tail, the bleeder and the replica's sink carry no current.
The power-down pfet pulls the pass gate to ``vdd``, and nothing drives ``vref``, which the decoupling holds.
Every pfet is at least 0.35 um long, since each has ``vdd`` across it in some mode (DR8).

The one-shot is a res_xhigh_po resistor from ``en`` into a MiM capacitor, followed by two inverters.
While its node is below the first inverter's trip after ``en`` rises, nfet switches join the gates of the tail's boost device to ``nbias`` and of the bleeder's and the replica's sink's to ``nflat``, and the tail, the bleeder and the replica's sink carry the boost factor times their current.
When the boost ends a second nfet holds those gates at ``vss``.
The first inverter is a pfet of 3 by 0.35 um against an nfet of 0.42 by 1 um, and trips at 0.445 of ``vdd`` at ``tt``, 0.396 at ss, 1.62 V and -40 C and 0.531 at ``ff_hot`` by the tables.
The sizing sets the resistor from the trip at ``tt`` and takes the trip at every condition into the boost's time, which then runs from 0.68 to 1.31 times typical over the conditions.

The sized C_D is 79.9 pF at ``tt``, of which the sizing takes 20.8 pF as the MiM of the ``decap`` cell.
The netlister reads 20.3 pF from the committed cell, instances it, and makes up the rest with nfet gate capacitors at a length of 1 um.
It takes their C_gg from the nfet table at ``tt``.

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
     - on, tail, bleeder and replica's sink at 2 times for the one-shot's time
     - driven by the amplifier
   * - sleep
     - low
     - off, ``pbias`` at ``vdd`` and ``nbias`` at ``vss``
     - at ``vdd``

Devices
-------

The sized devices come from ``build/sizing/refbuf.json``, which ``make`` writes, and every size is in the committed ``cells/refbuf.spice``.
The netlister adds junction areas and perimeters to each device, for fingers that share their inner diffusions and strips 0.29 um long.

.. list-table:: Devices of ``refbuf``, from ``cells/refbuf.spice``
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Fingers
   * - ``pull``, ``sense``
     - nfet_01v8
     - 3.18 each
     - 0.5
     - 1
   * - ``diode``, ``push``
     - pfet_01v8
     - 10.41, and ``push`` three of them
     - 0.5
     - 3
   * - ``turn_diode``, ``turn_copy``
     - pfet_01v8
     - 4.73 each
     - 0.35
     - 1
   * - ``sink_diode``, ``sink``
     - nfet_01v8
     - 0.78, and ``sink`` three of them
     - 0.5
     - 1
   * - ``tail``, ``tail_boost``
     - nfet_01v8
     - 24.45 each
     - 1
     - 5
   * - ``pass``
     - pfet_01v8
     - 24.50
     - 0.35
     - 5
   * - ``replica``
     - pfet_01v8
     - 4.90
     - 0.35
     - 1
   * - ``replica_sink``, ``replica_sink_boost``
     - nfet_01v8
     - 20.95 each
     - 1
     - 5
   * - ``bleeder``, ``bleeder_boost``
     - nfet_01v8
     - 104.79 each
     - 1
     - 21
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
   * - ``flat_sense``, ``flat_follower``
     - nfet_01v8
     - 20.00, 16.00
     - 1
     - 4, 4
   * - ``flat_load``, ``flat_source``, ``flat_output``
     - pfet_01v8_lvt
     - 4.00 each
     - 2
     - 1
   * - ``flat_diode``
     - nfet_01v8
     - 4.00
     - 1
     - 1
   * - ``flat_switch``, ``flat_start``
     - pfet_01v8
     - 4.00, 0.42
     - 0.35, 4
     - 1
   * - ``power_down``
     - pfet_01v8
     - 1.00
     - 0.35
     - 1
   * - ``gate_resistor``
     - res_xhigh_po_0p69
     - 0.69
     - 9.86
     - 31.1 kohm
   * - ``bias_resistor``
     - res_xhigh_po_0p69
     - 0.69
     - 9.95
     - 31.4 kohm
   * - ``flat_resistor``
     - res_xhigh_po_0p69
     - 0.69
     - 159.26
     - 502 kohm
   * - ``oneshot_resistor``, ``oneshot_capacitor``
     - res_xhigh_po_0p35, cap_mim_m3_1
     - 0.35, 31.48
     - 114.97, 31.48
     - 848 kohm, 2.0 pF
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
     - 99.51, 75 of them
     - 1
     - 20
   * - ``decap``
     - the ``decap`` cell
     - 25 units of 20 um
     -
     - 20.3 pF

The enable inverter, the one-shot's second inverter and the gating switches are pfets of 1.0 by 0.35 um or 0.42 by 0.35 um and nfets of 0.42 by 0.15 um.
The boost's switches are nfets of 1.0 by 0.15 um, and the flat source's gating nfet ``flat_off`` is 0.42 by 0.15 um.
The resistor rows give the resistance in the last column, from the kit's formula of res_xhigh_po at typical passives.

The switch bank
---------------

Each bit has its input transmission gate, its ground nfet and its reference pfet, and the terminating unit has the first two.
``fusref size`` picks every width, at L 0.15 um, so that what the plates leave unsettled at each decision instant moves the top plate by at most 0.1 LSB at all fifteen conditions (Sizing of the reference buffer, section The switch bank).
The sizing result holds the widths, and the netlister writes them into ``cells/cdac10_sw.spice``.
The reference pfets sit in an n-well of their own pin, ``well``, which every bench ties to ``vref``.
The top-plate switch is an nfet of 8 um in two fingers at 0.15 um, which holds the top plate on ``vcm`` during sampling.
Every gate is a port, driven by the bench's stimulus at 0 V or ``vdd``.

.. list-table:: Widths of ``cdac10_sw`` in um and fingers, from ``cells/cdac10_sw.spice``
   :header-rows: 1

   * - Plate
     - Reference pfet
     - Ground nfet
     - Input nfet and pfet, each
   * - ``b0``
     - 0.73 in 1
     - 0.42 in 1
     - 1.61 in 1
   * - ``b1``
     - 2.09 in 1
     - 0.53 in 1
     - 4.88 in 1
   * - ``b2``
     - 3.16 in 1
     - 0.79 in 1
     - 7.34 in 2
   * - ``b3``
     - 4.46 in 1
     - 1.12 in 1
     - 10.00 in 2
   * - ``b4``
     - 6.60 in 2
     - 1.65 in 1
     - 10.00 in 2
   * - ``b5``
     - 10.85 in 3
     - 2.72 in 1
     - 10.00 in 2
   * - ``b6``
     - 26.06 in 6
     - 6.52 in 2
     - 10.00 in 2
   * - ``b7``
     - 87.61 in 18
     - 21.91 in 5
     - 10.00 in 2
   * - ``b8``
     - 253.13 in 51
     - 63.29 in 13
     - 10.00 in 2
   * - ``b9``
     - 400.00 in 80
     - 100.00 in 20
     - 10.00 in 2
   * - ``bt``
     - none
     - 0.42 in 1
     - 1.53 in 1

The reference pfets add 0.792 pF on ``vref`` by the sizing's estimate, 0.774 pF of gate capacitance with every one of them on and 0.018 pF of n-well over the substrate, and the sizing counts it in C_D, so the decap's gate capacitors are that much smaller.
The schematic holds the pfets' gate capacitance through the kit's model and leaves out the n-well's junction to the substrate.
Each ground nfet is at least a quarter of its plate's reference pfet, the design file's ``ground_ratio``.
Nfets of about 1 um, as the settling alone would give the larger plates, let a plate that resets fall slowly, and the plate that joins ``vref`` at the same edge goes on drawing from ``vref`` as the top plate follows, which on one bank of reference pfets read a ``ref_error`` at ``ss_hot`` of 1.078 mV with such nfets and 0.767 mV with nfets of a quarter of the pfets (own ``signoff sim`` runs of ``sar`` at ``ss_hot``, outside CI).
The input gates stop at the design file's ``greatest_input_width`` of 10 um, since their drains load every plate that ``vref`` charges.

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
   * - ``well``
     - the n-well of the reference pfets, which the benches tie to ``vref``, ``wake`` through a probe of its current

Running the netlister
---------------------

``make`` runs ``python3 -m fusref netlist designs/sar10.toml`` after the sizing, and writes ``build/cells/refbuf.spice`` and ``build/cells/cdac10_sw.spice``.
The committed copies in ``cells/`` must equal a fresh build at sign-off, and ``make views`` copies them over.
The netlister refuses a sizing result with a missing device or resistor, a size that is not positive, a length below the kit's least or past its longest model, or a pfet of the buffer shorter than 0.35 um, and then writes nothing.
Only nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po appear, and ``tests/test_netlist.py`` checks that, the sizes against the sizing result, and the refusals.

The benches
-----------

``loop`` holds two buffers, each with an extracted ``cdac10`` whose top plate is on a 0.5 V source.
At the minimum load every bottom plate is on ``vss`` and nothing else loads ``vref``.
At the maximum load every bottom plate is on ``vref`` and a 20 uA source sinks from it.
The Tian double injection sits in the ``vref_sense`` connection of each, and ``benches/loop_post.py`` reads the loop gain from the two AC runs and the phase margin where it crosses 0 dB.
``dc_error_mv`` is the minimum load's ``vref`` against ``vref_in`` at the operating point, since V_q is taken with the DAC idle and no DC load, and ``dc_error_max_load_mv`` beside it adds the 20 uA sink over G_m.

``wake`` holds three copies of the buffer, each with its switch bank and an extracted ``cdac10``, driven by ``benches/stimulus/wake.spice``.
``fusref stimulus`` writes that file with ``benches/stimulus/wake.json`` beside it for the post script.
The first conversion after the wake is the ramp's conversion of highest input, and the other five are the ramp conversions of greatest edge charge, in the ramp's order.
The ranking rounds each conversion's greatest edge charge to an attocoulomb and gives a tie to the earlier conversion, since half of the ramp's conversions share the greatest charge to within that, so the five are codes 0 to 4.
A plate at a high input while ``vref`` is still near 0 V forward-biases the drains of the reference pfets into their n-well, so the wake from 0 V meets that case at once.
The switch banks' ``vdd`` port has a source of its own, so that the first copy's supply current is the buffer's alone.
The n-well of each copy's reference pfets is on its ``vref`` through a zero-volt source, and the deck writes the second copy's current through it, positive out of the well into ``vref``.
Each run starts from the operating point with ``en`` high and the DAC idle, and V_q of each copy is the mean of its ``vref`` over the second microsecond.
A ``.nodeset`` of 0.8 V on each copy's pass gate starts the operating point's search, since at ``ff_hot_low`` the search otherwise ended with the gates at 10 V, no physical state, and at the five corners it moved no figure by more than 0.03 % in own ``signoff sim`` runs.
``en`` falls at 2 us and rises at 1002 us, and the conversions run from that edge for 6 us.
A switch holds the second copy's ``vref`` at 0 V and the third's at ``vdd`` for the last 20 us of the sleep, so the three copies wake after the sleep, from 0 V and from ``vdd``.
``benches/wake_post.py`` refuses a run whose two halves of the V_q window differ by more than 2 uV (DR16).
``settle_us`` is the worst copy's time from the rising edge of ``en`` to the last decision instant at which ``|e|`` exceeds 0.98 mV, and reads 6 us when the last instant is still outside.
``settle_fine_us`` is the time at which ``|e|`` comes into the band, interpolated between that instant and the next, so that samples never all print one value.
``sleep_ua`` is the first copy's mean supply current over the last 100 us of the sleep, and ``active_ua`` its mean over the last two conversions.
``boost_us`` is the time from the wake until the first copy's one-shot output falls through half of its level.
``burst_ua`` is the first copy's mean supply current over the conversions from the wake, six conversion periods as the timeline gives them (DR20, DR22).
``junction_ua`` is the greatest n-well current of the second copy over the same span, and ``junction_mean_ua`` its mean over the first conversion.
The current through the probe also holds what the moves of the plates and of the pfets' gates couple into the well through their capacitances, so ``junction_ua`` is not the forward current of the junction alone.
The sleep current at ``tt`` is well under a nanoampere, where the nodes still settling can give back more than leaks, so the bench lists it as printed, and the post script refuses a sleep current below -1 nA instead, which only a reversed sign or a wrong source gives.

``sar`` and ``sine`` each hold one copy of the buffer with ``cdac10_sw`` and an extracted ``cdac10``, with ``vref_sense`` on ``vref``.
The switch bank's ``vdd`` port, on which its input pfets sit, has a source of its own, so that ``active_ua`` is the buffer's ``vdd`` current alone, and its ``well`` is on ``vref``.
The stimulus of each, committed under ``benches/stimulus/``, is written by ``python3 -m fusref stimulus designs/sar10.toml --bench sar`` or ``--bench sine`` from the code in ``fusref/stimulus.py``.
It holds the switch controls, ``en``, the DAC input and a strobe, with the run's timeline beside it for the post script.
Each run starts from the operating point with ``en`` high and the DAC idle, and stays quiet for 1 us.
V_q is the mean of ``vref`` over that microsecond, and the post script refuses a run whose two halves of it differ by more than 2 uV (DR16).
The conversions follow one a microsecond.

``sar`` converts a ramp of 16 steps over the full scale and then the 8 conversions of the sizing's ramp of 1024 that the tables' model ranks worst.
The sign-off corners take turns, each adding its worst conversion not yet chosen, so that the fast corners, whose errors are the smallest, have conversions of their own (``ranked_worst`` and ``worst_in_turn`` in ``fusref/stimulus.py``).
For the present sizing they are conversions 0 to 5, 39 and 40 of that ramp, codes below mid-scale whose second edge is the worst.
``sine`` converts 64 points of a coherent sine with 7 cycles.

The strobe rises at each decision instant, 5 ns before the end of its bit cycle, which makes every decision instant a breakpoint of the run.
``benches/conversion_post.py`` reads the run of either through ``fusref/conversion.py``.
They refuse a record whose strobe does not rise once within 0.2 ns after each instant of the timeline, or which holds no point within 1 ps of an instant, since then the run and the timeline differ.
The error at a decision instant is ``vref`` there less V_q.
``ref_error_mv`` is the largest ``|e|`` over every decision instant, and ``spice_worst_mv`` is that error with its sign.
``model_worst_mv`` is the model's signed worst error on the same inputs in the same order, at the run's corner.
The model takes the calibration's G_m, gate pole, mirror lag and C_D of the unscaled copy there, since ngspice drops the resistors' temperature factor (DR13).
``model_error_pct`` is ``100 |e_model - e_spice| / |e_spice|`` of the two signed worst errors, so that a reversed sign reads 200 %.
``vq_mv`` is V_q.
``sar`` also gives ``active_ua``, the mean of the buffer's supply current over the conversions.
For ``sfdr_db``, ``sine`` converts the sine again with the reference at its simulated level at each decision instant.
The figure is the fundamental against the largest other bin of the spectrum of the 64 codes, with the mean removed and no window.
The post scripts refuse a calibration of another netlist than the sizing result gives.

The decks run with reltol 1e-4, vntol 1 uV and abstol 1 pA with gear integration, and ``wake`` steps through the sleep at up to 20 us.
Every bench uses ngspice's KLU solver.
On the first 8 us of ``sar`` at ``tt`` it wrote the same record, point for point, in 16.5 s where the default solver took 20.8 s, and ``wake``, ``loop`` and ``sine`` at ``ss_hot`` printed the same figures within 0.01 % (own runs outside CI).
On the previous design, at ``ss_hot`` with the resistors' temperature factor, ten times tighter tolerances gave ``wake`` the same ``settle_us``, with ``settle_fine_us`` 0.2 % and ``active_ua`` 0.3 % apart.
With reltol 1e-3 the same run read 5.33 us, from a false excursion of +1.6 mV at every decision of bit 8, so the bench keeps 1e-4 (own ngspice runs of the deck that sign-off wrote, at the three tolerances).
Those runs have not been repeated on the present design.
``tests/test_conversion_spice.py`` runs the first four conversions of ``sar`` at ``ff_hot``, where the error is smallest, on the compiler's ``cdac10`` without its extracted parasitics.
Against ten times tighter tolerances it holds ``ref_error_mv`` and ``active_ua`` to a move of less than 5 %, and ``model_error_pct`` to a move of less than 5 % of its 30 % limit, since that figure can sit near 0, where a relative move means nothing.
In a run outside CI of the full ``sar`` deck at ``ff_hot`` on the previous design, reltol 1e-4 and 1e-6 gave ``ref_error_mv`` of 0.1340 and 0.1346 mV.

Results on the schematic
------------------------

These figures come from a ``signoff run signoff/fusref.toml`` of commit d2e669b on this machine, on the committed schematics of ``refbuf`` and ``cdac10_sw``, with the extracted ``cdac10`` and the decap without its extracted routing, at the four locked corners and the fifth, ``sf_cold``.
Every binding row that the benches hold is met on the schematic at the five corners, and stays open in sign-off because ``refbuf`` and ``cdac10_sw`` have no layout yet.
The stretch rows ``sfdr``, at ``sf_cold``, and ``dc_error`` miss.

.. list-table:: Figures of ``loop`` and ``wake`` at the corners
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - ``sf_cold``
     - Limit
   * - ``pm_min_deg``
     - 80.73
     - 82.02
     - 79.70
     - 81.62
     - 81.08
     - at least 45
   * - ``pm_max_deg``
     - 78.50
     - 79.60
     - 77.85
     - 79.50
     - 78.72
     - at least 45
   * - ``dc_error_mv``
     - -0.490
     - -1.271
     - 1.107
     - 7.694
     - -7.072
     - within 2, stretch
   * - ``dc_error_max_load_mv``
     - -5.37
     - -7.34
     - -2.86
     - 3.03
     - -12.68
     - none
   * - ``settle_us``
     - 1.578
     - 1.495
     - 1.662
     - 1.745
     - 1.412
     - at most 2
   * - ``settle_fine_us``
     - 1.647
     - 1.560
     - 1.731
     - 1.821
     - 1.493
     - none
   * - ``boost_us``
     - 1.026
     - 1.498
     - 0.735
     - 0.971
     - 1.048
     - none
   * - ``sleep_ua``
     - 8.8e-05
     - 0.0055
     - 7.1e-05
     - 0.0099
     - 4.9e-05
     - at most 1
   * - ``active_ua``
     - 80.6
     - 78.8
     - 87.7
     - 104.2
     - 64.1
     - none here
   * - ``burst_ua``
     - 83.5
     - 84.2
     - 89.6
     - 111.0
     - 65.1
     - none
   * - ``junction_ua``
     - 9628
     - 7473
     - 11860
     - 10037
     - 8969
     - none
   * - ``junction_mean_ua``
     - 10.38
     - 23.87
     - 4.37
     - 21.61
     - 1.21
     - none

``settle_us`` is 1.412 us at ``sf_cold`` and at most 1.745 us, at ``ff_hot``, later than the boost's end at every corner.
``active_ua`` is the steady-state current while converting, and ``active_current`` is judged on ``sar``'s figure of it.
``burst_ua``, the mean over the six conversions from the rising edge of ``en``, holds the boost and reads 83.5 uA at ``tt`` and 111.0 uA at ``ff_hot``, 3.5 % and 6.5 % above ``active_ua``, since the boost doubles the tail, the bleeder and the replica's sink for about 1 us, and the specification has no row for it (DR20).
In the wake from 0 V the plates sample a high input while ``vref`` is still near 0 V, which forward-biases the reference pfets' drains into their n-well.
The net current out of the well over the first conversion, ``junction_mean_ua``, is 10.4 uA at ``tt`` and 23.9 uA at ``ss_hot``.
The peak of the probe's current, ``junction_ua``, of 7.5 to 11.9 mA, is mostly the charge that the plates' and the pfets' gates' moves couple through their capacitances, not the junction's forward current.
The simulation has no vertical pnp of the well's p+ drains over the n-well into the substrate, so the substrate current that the forward bias injects is not seen.
With the pnp's gain of the order of one to ten, the substrate could take 10 to 240 uA for about a microsecond at each wake from a long sleep, which can disturb substrate-sensitive neighbours and is a latch-up risk that the layout's guard rings and the well's taps must bound.

.. list-table:: Figures of ``sar`` and ``sine`` at the corners
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - ``sf_cold``
     - Limit
   * - ``sar.ref_error_mv``
     - 0.225
     - 0.744
     - 0.054
     - 0.177
     - 0.799
     - at most 0.98
   * - ``sar.spice_worst_mv``
     - -0.225
     - -0.744
     - -0.054
     - -0.177
     - -0.799
     - none
   * - ``sar.model_worst_mv``
     - -0.240
     - -0.777
     - -0.065
     - -0.197
     - -0.973
     - none
   * - ``sar.model_error_pct``
     - 6.8
     - 4.3
     - 18.8
     - 10.9
     - 21.8
     - at most 30
   * - ``sar.active_ua``
     - 79.5
     - 77.4
     - 86.8
     - 103.3
     - 62.7
     - at most 150
   * - ``sine.ref_error_mv``
     - 0.225
     - 0.744
     - 0.054
     - 0.177
     - 0.799
     - at most 0.98
   * - ``sine.spice_worst_mv``
     - -0.225
     - -0.744
     - -0.054
     - -0.177
     - -0.799
     - none
   * - ``sine.model_worst_mv``
     - -0.240
     - -0.777
     - -0.065
     - -0.197
     - -0.973
     - none
   * - ``sine.model_error_pct``
     - 6.8
     - 4.3
     - 18.8
     - 10.9
     - 21.7
     - at most 30
   * - ``sine.sfdr_db``
     - 67.4
     - 70.0
     - 71.6
     - 65.1
     - 57.8
     - at least 60, stretch

The two benches' worst errors agree within 0.2 uV at every corner.
The model reads a larger error than ngspice at every corner, by 4.3 % at ``ss_hot`` to 21.8 % at ``sf_cold``.

``dc_error_mv`` is the amplifier's static offset with the loop's finite gain, -7.07 mV at ``sf_cold`` and 7.69 mV at ``ff_hot``.
The push pfet works at the pass device's V_SG and the sink at the gate's voltage, while their diodes sit at their own V_GS, and at L 0.5 um that difference moves their currents by several percent, which the pair's g_m / I_D of 18 turns into mV.
The model carries the same offset, +7.73 mV at ``ff_hot`` and -6.68 mV at ``sf_cold`` (Sizing of the reference buffer, section Result for the default design).

Over the 40 mismatch samples of ``wake`` at ``tt`` in the same run, ``settle_us`` ran from 1.328 to 1.745 us.
Over the 40 samples of ``loop`` there, ``dc_error_mv`` ran from -19.2 to 14.4 mV, a standard deviation of 8.4 mV, and 30 are outside 2 mV, which misses the stretch row ``dc_error_mc``.
The input pair is 3.18 by 0.5 um a side and the sink's units 0.78 by 0.5 um, small for their threshold mismatch, and the spread has not been split by device.

ngspice drops the temperature coefficient of res_xhigh_po (DR13), so the corners at 125 C and -40 C show neither the bias current's change nor the one-shot's.
``make crossings`` runs ``wake`` and ``sar`` with every res_xhigh_po scaled by the kit's factor at every condition, and Sizing of the reference buffer, section Every condition, gives its table.
``make tempco`` runs ``wake`` and ``loop`` so at the corners alone.

The model's own figures of the schematic
-----------------------------------------

``python3 -m fusref calibrate designs/sar10.toml``, which ``make`` runs, takes an operating point and an AC run of the netlisted buffer at every condition, with its resistors scaled by the kit's factor and as drawn.
It gives G_m, the pass-gate pole p2 and C_D, and from a fit of the transconductance's phase the gate pole and the mirror's lag, at no load and at a 20 uA sink.
``fusref model --calibration build/sizing/calibration.json`` runs the model with those in place of the tables' estimates (DR14).
``tests/test_calibrate.py`` holds the estimates to the run within 3 % at the four corners.
C_D reads about 1 % high at the corners, since the sizing counts in it the switch bank's 1.016 pF on ``vref``, which the run of ``refbuf`` alone leaves out.
At the corners G_m misses by up to 6.3 %, at ``ff_hot``, and p2 by up to 45.4 %, at ``tt``, in the calibration of commit 7599afd.
The run's p2 is where the transconductance's phase has fallen 45 degrees, which holds the push mirror's lag of 1.3 to 2.7 ns, and the sizing's p2 is the gate pole alone, which the fit of the run's phase gives at 336.4 Mrad/s at ``tt`` against the sizing's 316.4 Mrad/s.
Sizing of the reference buffer, Misses and limits of the sizing, gives each miss with its reason.
Those cases stay in the test as listed misses.

Planted faults
--------------

``tests/faults/no_bias_startup.patch`` drops the start-up branch from the netlister, and its build writes ``cells/refbuf.spice`` again.
The operating point still finds the running cell, so V_q is sound, but after the sleep ``pbias`` at ``vdd`` and ``nbias`` at ``vss`` hold the cell at zero current.
Sign-off's fault run must then fail ``enable_time``, and in the ``signoff run`` of commit d2e669b ``wake`` reads 6 us, its end, at every corner.

``tests/faults/half_output_device.patch`` reads the sizing result with the pass device at half its width, so the netlist carries half the output device.
In the same run ``sar`` reads 1.377, 2.973, 0.618, 0.949 and 3.534 mV at ``tt``, ``ss_hot``, ``ff_cold``, ``ff_hot`` and ``sf_cold``, so ``ref_error`` fails at three corners.

CI budget
---------

Sign-off runs a bench at the five corners, a row's samples at ``tt`` only, and a bench again at the five corners for every fault aimed at one of its rows.
In the ``.ci/run`` of commit d766507 on a clean clone under ``taskset -c 0,1`` with an empty HOME and no other work on the machine, two runs side by side, one run of ``sar`` took 67 to 84 s, one of ``sine`` 166 to 193 s, one of ``wake`` 43 to 68 s and one of ``loop`` 1 to 4 s, each from the deck's writing to the end of its log.
The post scripts took up to 3 s a run.
The faults' runs of ``sar`` took 72 to 171 s and of ``wake`` 42 to 127 s.
The table takes the longest time of each range.

.. list-table:: Bench runs of one sign-off in CI
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Processor minutes
   * - ``loop``
     - 5 corners and the 40 samples of ``dc_error_mc``, 45
     - 4 s
     - 3.0
   * - ``wake``
     - 5 corners, the 40 samples of ``enable_time_mc`` and the 5 corners of ``no_bias_startup``, 50
     - 68 s, 127 s in the fault
     - 61.6
   * - ``sar``
     - 5 corners and the 5 corners of each of ``load_sign_flip``, ``half_output_device`` and ``half_decap_error``, 20
     - 84 s and 3 s of post script, 171 s in the faults
     - 50.0
   * - ``sine``
     - 5 corners
     - 193 s and 3 s of post script
     - 16.3
   * - all
     - 160
     -
     - 130.9

That ``.ci/run`` took 3539 s, 59.0 minutes, past the 50 minutes of DR25 and within the 60 of the limit, of which ``make`` with the set-up took about 7.5 minutes, the sizing about 5.5 of them, the tests 344 s, the sign-off's benches 1954 s and its faults 832 s.
The processor minutes above take the longest time of each range and so bound the work from above.
The fault ``half_decap_error`` now calibrates its patched netlist at the five corners before its runs.
Every run is slower than on commit f626b9f, a run of ``sine`` by about a third, and the cause has not been traced.

A study of the tolerances, own ``signoff sim`` runs of ``sar``, ``sine`` and ``wake`` at the five corners, gave these moves against the committed ``reltol`` of 1e-4.
At 1e-3 ``model_error_pct`` moved by 2.4 % at ``sf_cold`` and ``junction_mean_ua`` by 4.2 % there, past the 2 % that a saving may move a figure.
At 3e-4 every figure of ``sar`` and ``sine`` moved by at most 1.02 %, and ``junction_mean_ua`` at ``sf_cold`` by 2.18 %, and a run of ``sine`` or ``wake`` at ``tt`` took about 17 % less on an idle pair of cores.
No tolerance is changed, since the saving of ``sar`` and ``sine`` alone is a few minutes of a ``.ci/run`` and ``wake``'s would move a figure past 2 %.

Misses and limits
-----------------

The stretch rows miss on the schematic: ``dc_error`` at ``sf_cold`` and ``ff_hot``, the amplifier's static offset, ``dc_error_mc`` with 30 of the 40 samples past 2 mV, and ``sfdr`` at ``sf_cold``, 57.8 dB (Results on the schematic).
The input pair, 3.18 by 0.5 um a side, is sized for its g_m / I_D at a tail of 8.41 uA, and its offset reaches ``vref`` in full, as in any follower.

The sizing's table estimates miss the schematic's own run in G_m and p2, the listed misses of ``tests/test_calibrate.py`` (The model's own figures of the schematic), so the model takes the run's figures with ``--calibration``.
On one worst edge of the sized amplifier the tables' loop still reads high at ``tt`` and ``ss_hot`` (Load model, Checks of the model), listed as misses in ``tests/test_amplifier_spice.py``.
With the calibration the model reads within 30 % of ngspice on the conversion benches at the five corners, 21.8 % at worst at ``sf_cold`` (Load model, Against the conversion benches).
The switch bank's capacitance is the sizing's estimate with every reference pfet on, its most.

The input gates stop at 10 um, and the sample misses the settling target at the cold 1.62 V conditions, by up to 107.5 LSB at ``ss_cold`` (Sizing of the reference buffer, section The switch bank).
The rows measure ``vref`` and do not see it, and the converter's codes there carry it.

``make crossings`` runs every bench at all fifteen conditions of the design, and Sizing of the reference buffer, section Every condition, gives its tables.
The conditions where the schematics miss are in that section and in ``signoff/pending``.

The switch bank has no gate drivers, so the bench's sources drive every gate and their charge does not reach ``vdd``.
The decap's gate capacitors are sized from the nfet table's C_gg at ``tt``, so C_D at the other conditions follows the kit's C_gg and the MiM's passives, 75.5 to 82.4 pF in the calibration of commit 7599afd.
