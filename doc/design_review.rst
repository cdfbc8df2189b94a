Design review findings
======================

This is the project's table of the findings of the design review of the plan, with the test or run that covers each.
The findings are those of Design review of the architecture, and the parts named below follow fusref architecture, section Order of work.

The capacitor array compiler in ``fusref/arrays/`` is built, with the cells ``mim_unit``, ``decap``, ``cdac8`` and ``cdac10``.
The ``decap`` cell is drawn at 20 pF until the buffer layout draws the MOS part of the decoupling.
The load sequence, the device tables, the load model, the sizing and the calibration are built, as Load model and Sizing of the reference buffer describe.
The netlister writes the schematics of the buffer ``refbuf``, with its start-up circuit, and of the switch bank ``cdac10_sw``, as Reference buffer and switch bank describes.
Neither has a layout yet.
The benches ``loop``, ``wake``, ``sar`` and ``sine`` run both schematics at transistor level with the extracted ``cdac10`` and the decap without its extracted routing.
``signoff run signoff/fusref.toml`` signs the arrays off for DRC with the KLayout deck and with Magic's full rules, for LVS, extraction and LEF, for the comparison of the committed views with a fresh build, for the lock and for the faults.
It holds the schematics to the specification at the four locked corners and at ``sf_cold``, the fifth.
Every required row that the benches measure is met on the schematic at the five corners, and every row stays open until ``refbuf`` and ``cdac10_sw`` are laid out.
The stretch rows ``dc_error``, ``dc_error_mc`` and ``sfdr`` miss on the schematic, as Reference buffer and switch bank, section Misses and limits, describes.
The fault ``mim_spacing`` must fail DRC, ``cdac_bottom_short`` LVS, ``no_bias_startup`` ``enable_time``, ``load_sign_flip`` ``model_agreement`` and ``half_output_device`` ``ref_error``.
They are ``[[fault]]`` entries in ``signoff/fusref.toml``.
Sign-off catches all five in the ``signoff run`` of commit 7599afd.
The fault ``half_decap_error`` is an entry too, and its miss is listed for the reason of DR3.
Where a finding still waits for a part that is not built, such as a layout or the sizing of the switch bank, the table names that part.

The last column of each table begins with the state of the cover.
Covered means that a test or a sign-off check of the finding runs today.
Partly means that some of the fix is in place and the rest waits for a part not built yet.
Not built yet means that the part that carries the fix and its test does not exist, and nothing covers the finding today.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 8 8 30 27 27

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - DR1
     - serious
     - At ``tt`` with 100 pF of decap and a G_m of 5 mS, the single-pole model predicts -0.60 mV at the decision instant 78 ns after the worst edge.
       The same loop with its second pole at only 1.7 times the crossover ends at +1.38 mV.
       That fails ``ref_error`` and reads 143 % on ``model_agreement``.
     - The loop is kept overdamped, with the second pole at least 4.5 times the crossover at every corner and load.
       The model takes its single pole from the closed-loop dominant pole of the sized loop, with its residue.
     - Covered on the schematic.
       The model integrates the pass gate and ``vref`` together, so the second pole is in it, and with the calibration it also carries the lag of the load mirror (DR14).
       ``tests/test_model.py`` holds one edge of a linear loop with p2 at 4.5 times the crossover to the two-pole closed form within 2 %, and the dominant pole with its residue of 2 to the same within 1 %.
       The sizing keeps p2 at 4.5 times the crossover or more at every corner and both loads by the tables' estimate, and ``tests/test_sizing.py`` refuses 4.49.
       The calibration of commit 7599afd fits the gate pole at 5.0 to 6.9 times the crossover at the maximum load at the five corners, and the point where the transconductance's phase has fallen 45 degrees, which holds the push mirror's lag of 1.3 to 2.7 ns as well, at 3.31 to 4.59 times, and ``loop`` reads at least 77.8 deg of phase margin there.
       ``sar`` and ``sine`` measure ``model_agreement`` and ``model_agreement_sine`` on the whole converting buffer at transistor level, on the schematics of ``refbuf`` and ``cdac10_sw`` with the extracted ``cdac10``.
       In the ``signoff run`` of commit 7599afd the model reads within 4.3 to 21.8 % of ngspice at the five corners on both benches, worst at ``sf_cold``, against the 30 % of the rows.
       Both rows stay in ``signoff/pending`` only because the buffer and the switch bank have no layout, so no run takes an extracted buffer yet.
   * - DR2
     - serious
     - At the worst edge the gate of a pfet_01v8 of 10 um by 0.15 um, biased at 41 uA, moves by 0.34 V.
       The device then carries 307 uA where a linear transconductor gives 171 uA.
       The linear model therefore predicts -0.60 mV at the decision instant where the device recovers to -0.27 mV, 2.2 times too pessimistic.
     - The model is large-signal.
       The pass device follows its I_D(V_SG) from the device tables at each corner, the input pair follows its tanh, and the model clips where the current runs out.
     - Covered on the schematic.
       The model takes the pass device from its table at V_SG and V_SD, and the input pair's shares of its tail from the tables, with the tail node, the pair's body effect and the swing limits of both output devices.
       In the model the switches too deliver each edge's charge through the large-signal current of the reference pfets.
       A pfet passing 1.0 V saturates, and at ``tt`` the pfet table gives it 12.7 uA/um at a V_SD of 0.5 V, where its resistance at 20 mV would give 35 uA/um.
       ``tests/test_model_spice.py`` runs one worst edge in ngspice with an ideal VCCS into R1 and C at the gate, the kit's pfet_01v8 and nfet_01v8 and 100 pF, and the model agrees within 1.5 % at ``tt`` and 6.5 % at ``ss_hot``, where the model with a linear pass device reads 6 and 3 times too high.
       ``tests/test_amplifier_spice.py`` runs one worst edge of the sized buffer's own transistors, with an ideal tail, in ngspice, and the tables' loop without the calibration reads 52 % high at ``tt`` and 62 % at ``ss_hot`` at the decision instant, listed as misses for the reason of DR14.
       On the whole converting buffer the calibrated model reads within 6.5 % of ngspice at every corner, in ``sar`` and in ``sine`` (DR1).
   * - DR3
     - serious
     - Halving the decap from 100 pF to 50 pF at the same G_m makes the loop faster, and the error at the decision instant falls.
       At ``ss_hot`` it falls from 0.84 mV to 0.02 mV with one pole.
       The phase margin at ``ff_cold`` drops to 48.6 degrees and still meets 45 degrees.
       The error row therefore cannot catch the fault ``half_decap_error``.
     - No fix, by design.
       The design is never made weaker so that a fault is caught.
       ``half_decap_error`` stays a planned fault with this reason, and ``half_decap_lvs`` catches the same patch in LVS.
     - Partly covered, and ``half_decap_error`` is a listed miss.
       ``half_decap_error`` is a ``[[fault]]`` entry, whose patch ``tests/faults/half_decap_error.patch`` makes the netlister build half of the sized C_D.
       Its build runs ``fusref netlist`` and ``fusref calibrate`` again on the patched netlist, so that the model of the ``sar`` bench takes the patched buffer.
       In sign-off's fault run ``sar`` read ``ref_error_mv`` of 0.0047, 0.0215, 0.0019 and 0.0033 mV at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot``, against 0.519, 0.851, 0.340 and 0.123 mV with the full decap in the sign-off run and the limit of 0.98 mV.
       The miss stands in ``signoff/pending`` as ``fusref:faults:half_decap_error`` with this reason.
       ``half_decap_lvs`` waits for the buffer layout, under the row ``unbuilt:fault:half_decap_lvs``.
   * - DR4
     - serious
     - At a pitch of 3.48 um on both axes, a via2 landing beside a capm reaches 0.405 um past it, because Magic keeps via2 0.10 um from capm (capm.8).
       Magic also keeps unrelated met3 1.34 um from capm (capm.11).
       The units that have no neighbour of their own bit, which are the LSB, the terminating unit and the two units of bit 1, then cannot reach met2.
       The KLayout deck has neither rule, so only Magic's full DRC finds this.
     - The compiler's default pitch is 3.75 um on the axis of the via2 landings and 3.48 um on the other.
       It refuses a pitch below 3.745 um on the first axis or below 3.48 um on the second.
     - Covered.
       ``tests/test_refusals.py`` tests the refusal.
       Sign-off's Magic DRC of ``cdac8`` and ``cdac10`` passes with those units landed beside their capm.
       They now sit at the ends of the centre columns rather than at the centre, for the reason given in Capacitor arrays, section Placement.
       A run outside CI at 3.74 um by 3.48 um gave 20 Magic capm.11 errors on ``cdac8``.
       A run at 3.75 um by 3.475 um gave capm.11 errors and KLayout capm.2b errors.
       The limits are therefore the rules' own.
   * - DR5
     - serious
     - With the least current as the only cost, the smallest G_m that meets 0.8 LSB falls from 4.66 mS at 100 pF to 0.76 mS at 10 pF, so the search runs to the smallest decap.
       At 10 pF the worst edge pulls ``vref`` down by 296 mV, six times the linear range of the input pair, and the circuit slews where the model assumed small signals.
     - The decap has a lower bound, so that the worst droop stays within 50 mV.
       The sizing uses the large-signal model of DR2, and the wake after a 1 ms sleep enters its cost.
     - Covered in the sizing.
       The sizing bounds C_D from below by the droop at every condition and from above by the area, and refuses a design whose bounds cross.
       ``tests/test_sizing.py`` holds the droop bound to a hand value, refuses a buffer area that leaves no decap above it, and checks that the sized result keeps the droop within 50 mV at every condition.
       The search uses the large-signal model, and a candidate that no boost wakes in time after the 1 ms sleep is dropped for the next.
       The ``decap`` cell stays at 20 pF until the buffer layout.
   * - DR6
     - serious
     - Every fault aimed at a specification row reruns that row's bench at all four corners, so the conversion bench would run 16 times, each over 100 us of simulated time with about 100 000 time points and 1 200 capacitors.
       The benches alone would need at least 74 CPU minutes before DRC, LVS and extraction, and more than two hours in a realistic estimate.
       The start-up bench with a finely stepped 1 ms sleep would cost about 3 minutes a run over 44 runs.
     - The coherent sine moves to its own bench, which no fault reruns.
       The conversion bench keeps a 16-code ramp and the 8 conversions that the model ranks worst, from an initial condition.
       The start-up bench steps coarsely through the sleep.
       The arrays are extracted with capacitance only, and the MOS part of the decap is drawn as a few large devices.
       The short form of the conversion bench is sized so that its 16 runs fit in 20 minutes on 2 cores.
     - Partly covered.
       The arrays are extracted with capacitance only, by ``parasitics = "c"`` in ``signoff/fusref.toml``, and ``wake`` steps through its sleep at up to 20 us.
       The coherent sine has its own bench, ``sine``, which no fault runs again.
       The short form of ``sar`` is the 16-code ramp and the 8 conversions that the model ranks worst, from the operating point, 25 us of simulated time, and ``sine`` simulates 65 us.
       In the sign-off run, on a machine of 8 cores under load, one run of ``sar`` took 77 to 85 s, one of ``sine`` 182 to 199 s, one of ``wake`` 56 to 61 s and one of ``loop`` 2 s.
       On that loaded machine a run of ``sar`` exceeds the 60 s that the previous budget gave it, and a run of ``sine`` the 150 s.
       CI runs ``sar`` 20 times, at the 5 corners and again at the 5 corners for each of ``load_sign_flip``, ``half_output_device`` and ``half_decap_error``, ``sine`` 5 times, ``wake`` 50 times and ``loop`` 45 times (Reference buffer and switch bank, CI budget).
       These times do not come from the 2 cores of CI, and the CI time of this issue is given in the issue's closing note.
       The MOS part of the decap is not drawn yet, since the buffer has no layout.
       The second case of the second review, below, adds to this finding.
   * - DR7
     - serious
     - If ``settle_us`` is taken against the final mean of ``vref`` and the DAC stays idle after the wake, a bias generator stuck at zero current leaves ``vref`` on the decap within 0.3 mV of where it was.
       The figure then reads 0 at every corner and sample for a buffer that never wakes.
     - The band is taken around V_q, measured before ``en`` falls.
       Conversions resume at the rising edge of ``en``, and a ``vref`` still outside the band at the end of the run reads as the full 6 us.
       The fault ``no_bias_startup`` removes the start-up branch and must fail ``enable_time``.
     - Covered on the schematic.
       ``benches/wake_post.py`` takes V_q before ``en`` falls, the stimulus converts from the rising edge of ``en``, and a ``vref`` outside the band at the last decision instant reads 6 us, which ``tests/test_measure.py`` checks.
       The fault ``no_bias_startup`` drops the start-up branch from the netlister, and ``wake`` then reads 6 us at every corner, so sign-off's fault run fails ``enable_time``.
   * - DR8
     - moderate
     - At ``ff_hot`` a pfet_01v8 leaks 35 nA per um at a length of 0.15 um and 20 pA per um at 0.25 um.
       A 40 um pass device and a series switch at minimum length put about 120 nA into 100 pF, so ``vref`` climbs towards 1.8 V over a 1 ms sleep.
       At wake only a 34 uA bleeder pulls it back, which takes 2.4 us.
       Every minimum-length logic pfet also takes about 0.2 uA per um of the 1 uA sleep budget.
     - Every pfet with ``vdd`` across it in sleep is drawn at a length of at least 0.35 um.
       The sleep drift is budgeted with its sign, and the boost raises the bleeder together with the tail.
     - Covered on the schematic.
       The netlister refuses a pfet of the buffer shorter than 0.35 um, and ``tests/test_netlist.py`` checks every pfet of ``cells/refbuf.spice``.
       ``wake`` reads 9.9 nA of sleep current and a wake of 1.745 us at ``ff_hot`` in the ``signoff run`` of commit d2e669b, with the bleeder boosted with the tail.
   * - DR9
     - moderate
     - A pfet passing 1.0 V with its gate at 0 V has an on-resistance times width of 15.9 kohm um at ``ss_hot``, 90 kohm um at ``ff_cold`` and 341 kohm um at ``ss``, 1.62 V and -40 C.
       A 50 um series hold switch then needs its source at 1.17 V to pass 200 uA at that crossing, which leaves the pass device 0.45 V.
       The reference switches of the DAC suffer the same way, and the MSB time constant grows from 5 ns at ``tt`` to 55 ns at the cold crossing.
     - The output path has no series switch.
       The power-down switch pulls the gate of the pass device to ``vdd``, and the decap is held by the devices that are off.
       The DAC switches are sized at the cold corners.
     - Partly covered.
       ``refbuf`` has no series switch, and its power-down pfet pulls the pass gate to ``vdd``.
       ``cdac10_sw`` takes the switches that the sizing picks at every condition (DR18), and ``tests/test_netlist.py`` checks the MSB's switch resistance against an ngspice run within 5 %.
       Sign-off does not run the cold crossing, which stays open with the other corner crossings under the row ``unbuilt:study:corner_crossings``.
       There the sizing's model predicts -3.428 mV and a wake of 2.662 us, and ``make crossings`` reads 2.207 mV on ``sar`` and a ``settle_us`` of 5.328 us (Sizing of the reference buffer, section Every condition).
   * - DR10
     - moderate
     - The res_xhigh_po resistor has a tc1 near -2.5e-3 per K and the MiM capacitor moves by about 11 %, so the one-shot RC runs from 0.60 to 1.54 times its typical value.
       It is longest at ``ss`` with high passives at -40 C, not at ``ss_hot``, where it is 0.99 times typical.
       A boost sized at ``ss_hot`` above 1.26 us then runs past 2 us at the cold crossing.
       A boost that raises only the tail also unbalances the amplifier by about 11 mV while it lasts.
     - The boost time is set so that the wake row holds from 0.6 to 1.54 times the typical RC.
       The crossing ``ss`` at 1.62 V and 125 C with low passives is added, and the boost scales the tail and the load together.
     - Partly covered.
       The sizing takes the one-shot's RC at every condition from the kit's sheet resistance, tc1 and tc2 and MiM, 0.60 to 1.53 times typical and 0.99 at ``ss_hot``, refuses a span of the design file that leaves any out, and sizes the boost time so that every wake holds at both ends of the span.
       The boost raises the tail, the bleeder and the replica together.
       ``tests/test_sizing.py`` holds the RC at ``ss_hot``, ``ff_hot`` and ``ss_cold`` to the review's figures within 0.01.
       The schematic's one-shot takes its resistor's length from the kit's formula, and ``make tempco`` runs ``wake`` with the resistors at the kit's factor at ``ss_hot``, ``ff_hot`` and ``ff_cold``, where it settles in 0.995, 0.745 and 0.662 us, and the boost lasts 1.152, 0.775 and 0.857 us.
       Without the factor, in the sign-off run on the committed schematic, the boost lasts 1.025, 1.496, 0.734 and 0.970 us at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot``, and ``wake`` settles in 0.995, 1.495, 0.745 and 0.995 us.
       The one-shot's first inverter trips at 0.396 to 0.531 of ``vdd`` over the conditions, and the sizing takes the trip into the boost's time.
       The crossings, where the RC reaches its span's ends, are not run yet.
   * - DR11
     - moderate
     - A met row must leave ``signoff/pending``, since sign-off fails a row that covers nothing.
       If a later change breaks the row and it is put back, the locked list still allows it, the verdict reads OPEN and CI exits 0.
     - ``signoff/met`` lists the rows that have been met, and CI fails when ``signoff/pending`` names one of them.
     - Covered.
       ``.ci/run`` runs ``python3 -m fusref.met signoff/met signoff/pending`` before sign-off, and ``tests/test_met.py`` tests the check.
       No row is met yet, so ``signoff/met`` lists none.
       A row met on the schematic stays pending only for its layout, and its item ROW/schematic has no pending row, so sign-off fails CI when the schematic misses it again.
   * - DR12
     - moderate
     - The on-resistance of a series hold switch sits in series with the high-impedance drain of the pass device, so it does not change the current into ``vref``.
       It adds a pole at the drain and no zero with the decap.
       The 5.3 MHz zero in the plan credited about 54 degrees of phase that the circuit does not have.
     - The series switch is gone, as in DR9.
       The only zero counted is the one of the decap's own series resistance, which is extracted.
     - Covered on the schematic.
       In the sign-off run ``loop`` reads at least 83.2 degrees at the minimum load and 81.9 degrees at the maximum over the corners, without any zero credited.
       Its ``pm_min_deg`` is 83.77, 83.71, 83.96 and 83.22 degrees and its ``pm_max_deg`` 81.91, 82.41, 81.95 and 82.17 degrees at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot``, so the least margin at the maximum load is at ``tt``.
       The decap's series resistance is not extracted today, since the arrays are extracted with capacitance only.
   * - MSB trial charge
     - not confirmed
     - The claim put the worst edge at the MSB trial, with a charge of (C_tot / 2)(V_ref / 2 + V_in - V_cm), 4.73 pC at full scale, and charge returned to ``vref`` at any V_cm above 0.
       That formula is the charge on the MSB plate after the edge, not the charge that ``vref`` supplies, because the plate keeps its sampled charge when it moves from the input to ``vref``.
       The review's check with ideal switches found C_tot V_ref / 4 drawn from ``vref`` at the MSB trial for any input.
     - No fix, since the finding does not hold.
       The worst edge stays at 5/16 C_tot V_ref.
       The plan now states V_cm and adds the term of the top-plate parasitic capacitance.
     - Covered in the load sequence.
       ``tests/test_load.py`` holds the trial of the MSB to C_tot V_ref / 4 at inputs near zero, mid-scale and full scale, and the worst edge to 5/16 C_tot V_ref.
       An ngspice run of a 4-bit DAC with ideal switches and a top-plate parasitic gives every edge's charge within 0.005 % of the sequence.
       The fault ``load_sign_flip`` is a ``[[fault]]`` entry that must fail ``model_agreement``, and in the fault run of the ``signoff run`` of commit 7599afd ``sar`` read 5434 to 10085 % at the five corners, so sign-off catches it.

A second review of the plan added the two cases below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 38 32 24

   * - Case
     - Failing case
     - Rule for the part
     - Test or run
   * - 1
     - The wake is sized and tested only after a 1 ms sleep, but the ADC may sleep for any time.
       With 10 nA of net leakage into 100 pF at ``ff_hot``, ``vref`` is 100 mV high after 1 ms.
       After a long sleep it can reach ``vdd`` at 1.98 V, or 0 V with net leakage downwards or at first power-up.
       A boost sized to remove 10 pC cannot then remove about 98 pC within 2 us.
     - The ``wake`` bench also starts with ``vref`` at 0 V and at ``vdd``.
       The boosted bleeder, the amplifier and the one-shot are sized for both starts, and the worst of all starts is reported as ``settle_us``.
     - Covered on the schematic.
       The sizing wakes the model at every corner after the 1 ms sleep, from 0 V and from ``vdd``, at both ends of the span of the one-shot's time.
       ``wake`` holds three copies, one after the sleep and two with ``vref`` held at 0 V and at ``vdd`` until the wake, and ``settle_us`` is the worst of them.
       In the ``signoff run`` of commit d2e669b ``wake`` reads 1.745 us at worst at the five corners, at ``ff_hot``, and 1.328 to 1.745 us over the 40 mismatch samples at ``tt``.
   * - 2
     - The CI budget leaves out the 160 mismatch runs of ``wake``, 40 samples at each of four corners for ``enable_time_mc``.
       At the pace the plan implies, 20 us of converting circuit per minute on 2 cores, they need about 48 minutes alone and bring the total to about 81 minutes against the limit of 60.
     - Every sample, sine and fault run is budgeted before the short forms are fixed.
       For ``wake``, the parallel units of each DAC bit and their parasitics may be merged into one equivalent capacitor, and one sample run is timed then.
     - Covered.
       Sign-off runs a row's samples at ``tt`` only, 40 ``wake`` runs and 40 ``loop`` runs.
       CI runs ``loop`` 44 times, ``wake`` 48 times, ``sar`` 16 times and ``sine`` 4 times, as Reference buffer and switch bank, section CI budget, gives.
       In the sign-off run, on a machine of 8 cores under load, one run of ``loop`` took about 2 s, one of ``wake`` 56 to 61 s, one of ``sar`` 77 to 85 s and one of ``sine`` 182 to 199 s.
       At the top of those ranges, with 7 s of post script a run of ``sar`` and ``sine``, that is about 88 processor minutes in all.
       These times do not come from the 2 cores of CI, and the CI time of this issue is given in the issue's closing note.
       Merging the DAC's bits saved about a tenth of a ``wake`` run, so the bench keeps the extracted ``cdac10``.
       On the previous design reltol 1e-3 would have halved a run but read a false excursion at ``ss_hot`` with the resistors' factor, so the bench keeps 1e-4.

The review of the buffer phase added the five findings below.
The sizing carries the parts of them that belong to the tool.

.. list-table:: Findings of the review of the buffer phase
   :header-rows: 1
   :widths: 8 8 30 27 27

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - DR13
     - serious
     - ngspice ignores the kit's tc1 and tc2 of res_xhigh_po, whose body is an expression of its voltage, so a resistor reads the same at -40, 27 and 125 C.
       No corner then shows the one-shot's span or the bias current's rise at 125 C.
     - The sizing reads tc1 and tc2 from the kit and applies them to the bias generator's resistor, to R1 and to the one-shot's span.
       Own runs with the resistors scaled by the kit's factor stand in for the missing corners.
     - Partly covered.
       ``tests/test_kit.py`` holds the kit's factor to 0.78 at 125 C and 1.17 at -40 C against 25 C.
       The sizing predicts the bias current, G_m and the active current with the factor, and the bias current spans 0.57 to 2.04 times its ``tt`` value.
       ``make tempco`` runs ``wake`` and ``loop`` on ``refbuf`` with every res_xhigh_po scaled by the kit's factor at ``ss_hot``, ``ff_hot`` and ``ff_cold``, and ``wake`` reads 105.51, 144.00 and 54.94 uA of active current there, against 102.4 and 142.9 uA that the sizing predicts at the first two.
       There ``loop`` reads ``pm_min_deg`` of 83.9, 83.3 and 83.8 degrees, ``pm_max_deg`` of 83.3, 82.7 and 81.0 degrees and ``dc_error_mv`` of -1.855, -0.841 and -0.649 mV, and the wake's times are under DR10.
       ``make crossings`` runs ``sar`` on the scaled netlist at every condition and reads 143.32 uA of ``active_ua`` at ``ff_hot`` and 144.36 uA at ``sf_hot``.
       The item ``kit:res_xhigh_po:temperature`` stands in ``signoff/pending`` with its 'tool:' reason.
   * - DR14
     - serious
     - With p2 at 4.5 times the crossover, a 3 % error in the crossover moves the predicted error at the fast corners by about 20 %, and an estimate from three table lookups will not hold 3 %.
       A sizing target of 0.8 LSB read 30 % low also fails the error row.
     - The sizing aims at 0.65 LSB, and the model takes G_m, p2 and C_D from the tool's own operating-point and AC run of the sized schematic.
     - Covered on the schematic, with the tables' estimates as listed misses.
       The sizing aims at 0.65 LSB at every corner, on the ramp and on the sine.
       ``fusref calibrate`` measures G_m, p2 and C_D of the netlisted buffer at every condition.
       It also fits the gate pole and the load mirror's lag from the phase of the run's transconductance, and at ``tt`` gives p_g of 436 Mrad/s and tau_m of 1.20 ns, where the one-pole p2 is 308 Mrad/s.
       ``fusref model --calibration`` takes them, and the post scripts of ``sar`` and ``sine`` run the model with G_m, the gate pole, the mirror's lag and C_D of the calibration's unscaled copy.
       Against the scaled copy of the calibration, 34 of the 90 estimates of the tables miss the run by more than 3 %, and C_D reads 0.85 to 1.03 % high, since it counts the switch bank's 0.835 pF on ``vref``, which the run of ``refbuf`` alone leaves out (Sizing of the reference buffer, Misses and limits of the sizing).
       At the corners G_m misses by -5.82 % at ``ss_hot`` with the sink and by +6.25 and +4.43 % at ``ff_cold``, and p2 misses at ``tt``, ``ff_cold`` and ``ff_hot`` by up to 7.37 %.
       ``tests/test_calibrate.py`` holds the estimates at the four corners to the run within 3 % and lists those as strict misses, and G_m at ``tt`` passes.
       A first form of the lag, which held the mirror's target over each step, moved by 13 to 17 % with steps four times finer, and the present form moves by at most 1.2 % on the ``sar`` conversions (Load model, Integration).
       With the calibration the model reads within 6.5 % of ngspice on ``sar`` and ``sine`` at every corner (DR1).
   * - DR15
     - serious
     - A pfet passing 1.0 V has an R_on W of 14.4 kohm um at ``tt`` and 62.4 at ss, -40 C, so one switch resistance cannot serve every corner.
     - The sizing picks the switch devices, and the model takes each switch's resistance at the condition from the tables.
     - Covered in the model, and on the schematic at the four corners.
       The sizing result gives W, L and fingers of every switch (DR18).
       The model takes each reference switch's current curve at the condition from the pfet table, at V_SG equal to ``vref`` and with the body at the source, and the ground nfets' resistance at a V_DS of 20 mV, each with the current that the kit's devices gain per um in many fingers, from the tables of one and of two fingers.
       ``tests/test_sizing.py`` holds the tables' R_on W of the pfet to the review's five figures within 5 %, and ``tests/test_model.py`` holds the switches' delivery to hand values.
       ``sar`` and ``sine`` run the switch bank's schematic at the four corners, where the model reads within 6.5 % of ngspice (DR1).
       ``tests/test_netlist.py`` holds the b9 pfet's V / I at ``ss_cold`` to an ngspice run within 5 %, and ``tests/test_tables.py`` holds the finger law to a run of twelve fingers within 1 %.
   * - DR16
     - moderate
     - The mean of ``vref`` while converting sits I_avg / G_m below its idle level, and a start transient biases V_q.
     - V_q is taken with the DAC idle, from a computed operating point, and a run whose halves of the V_q window differ by more than 2 uV fails.
     - Covered on the schematic.
       The model measures every error against the loop's operating point with the DAC idle.
       ``wake`` starts from the operating point with the DAC idle, and ``benches/wake_post.py`` refuses halves more than 2 uV apart, which ``tests/test_measure.py`` checks at 1.9 and 2.1 uV.
       ``sar`` and ``sine`` take the same rule.
       They start from the operating point with the DAC idle, V_q is the mean of ``vref`` over the quiet microsecond before the conversions, and ``fusref/conversion.py`` refuses halves more than 2 uV apart.
       ``tests/test_conversion.py`` checks that on a record whose first half is 5 uV off.
   * - DR17
     - moderate
     - Every quiescent current follows the constant-gm cell, which draws more at the hot corners, so a current met at ``tt`` can break 150 uA at ``ff_hot``.
     - The sizing predicts the active current at every corner and crossing, with the bias following its resistor at the kit's coefficient, and keeps only a candidate that meets 150 uA at all of them.
     - Covered on the schematic.
       ``tests/test_sizing.py`` refuses a current 0.1 uA over the limit at one condition, in either order of the conditions, and checks the sized result at every corner and crossing.
       It also holds the skewed conditions within the limit, where the sizing predicts 145.3 uA at ``sf_hot``.
       With the kit's resistor factor the sizing predicts 142.9 uA at ``ff_hot``, the worst of the corners and crossings.
       ``sar`` measures ``active_current`` on the schematic, 67.6, 78.7, 63.4 and 109.7 uA at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot`` in the sign-off run, against the limit of 150 uA, with the resistors at their 27 C value (DR13).
       ``make tempco``, in own runs with the resistors scaled by the kit's factor, reads ``wake``'s ``active_ua`` at 105.51 uA at ``ss_hot``, 144.00 uA at ``ff_hot`` and 54.94 uA at ``ff_cold``.
       ``make crossings`` reads 143.32 uA on ``sar`` at ``ff_hot`` with the resistors scaled, and 144.36 uA at ``sf_hot``.

The review of the layout phase added the nine findings below, from a run of the first schematic at the seven crossings and the four skewed conditions.
Most of them are fixed by parts of the plan that are not built yet, which the table names.

.. list-table:: Findings of the review of the layout phase
   :header-rows: 1
   :widths: 8 8 30 27 27

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - DR18
     - serious
     - At ss, 1.62 V, -40 C a reference pfet at L 0.15 um has a |V_th| of 0.91 V against a V_SG of at most V_ref, so the bit-8 plate still draws 18 uA at its decision instant and ``ref_error`` reads 8.04 mV.
     - The tool sizes the switch bank at every condition, and ``ss_cold`` or ``sf_cold`` becomes a sign-off corner.
     - Covered in the tool for the switch bank, and the corner waits for the buffer's re-centring.
       ``fusref size`` sizes every plate's switches so that the plates leave at most 0.1 LSB on the top plate at each decision instant at all fifteen conditions, 0.018 LSB at worst at ``sf_cold``, against a droop that holds the amplifier's static offset (Sizing of the reference buffer, section The switch bank).
       ``tests/test_sizing.py`` holds that droop to the model's offset at the end of a cycle at ``sf_cold`` and ``ff_hot`` within 1 mV.
       ``tests/test_switches.py`` holds the plates' integration to the closed-form exponential from the kicked start at ``sf_cold`` within 2 %, and one edge of bit 8 at ``sf_cold`` to an ngspice run of the switch bank with the extracted ``cdac10`` on an ideal 1.0 V reference, -11.17 LSB against -9.51 LSB with the reference pfets narrowed, and within 0.01 LSB as sized.
       It also holds the refusal of a bank that no width within the bound can settle, naming the worse of two missing bits in both orders.
       With the current-mirror amplifier and the bank at 0.1 LSB, sign-off reads 0.799 mV on ``sar`` at ``sf_cold`` in the ``signoff run`` of commit 7599afd, and ``make crossings`` gives every condition (Sizing of the reference buffer, section Every condition).
   * - DR19
     - serious
     - The sizing balances for the kit's resistor law while sign-off judges ngspice's, which drops tc1 and tc2.
     - Every sizing check holds under both laws, with an allowance for the capacitance that the layout adds on ``vref``.
     - Covered in the tool.
       The sizing holds 25 rows, every condition under ngspice's law and the ten away from 27 C under the kit's, with 2.4 pF of ``layout_allowance`` added to C_D in every run of the conversions and the wake (Sizing of the reference buffer, section Conditions).
       ``tests/test_sizing.py`` refuses a candidate that misses at one row only, the first and the last, and one that holds under one law only, in both orders of the laws, and ``tests/test_sizing.py`` holds a case just past the target with the allowance added to a refusal.
       ``ss_hot`` is held under the kit's law only (Sizing of the reference buffer, section Out of reach), and CI holds its sign-off figure, 0.744 mV, to the row.
       ``make crossings`` runs ``sar`` and ``wake`` under both laws at every condition.
   * - DR20
     - serious
     - ``active_ua`` at ``ff_hot`` with the kit's resistor law is 1.25 uA from the limit, and the burst after ``en`` rises is not measured.
     - The sizing keeps 140 uA at every condition under both laws, and ``wake`` prints ``burst_ua``.
     - Covered in the tool and on the schematic.
       The sizing predicts 130.9 uA at worst, at ``fs_hot`` under the kit's law, within the 140 uA aim, and keeps only a candidate within 150 uA at all 25 rows.
       ``tests/test_sizing.py`` refuses 150.1 uA at one row, a kit-law row included.
       ``wake`` prints ``burst_ua``, 83.5 uA at ``tt`` and 111.0 uA at ``ff_hot`` in the ``signoff run`` of commit d2e669b, and ``tests/test_measure.py`` holds it to a hand mean (Reference buffer and switch bank, section Results on the schematic).
       ``make crossings`` reads the kit law's ``active_ua`` at every condition.
   * - DR21
     - serious
     - More bias for the cold end costs about four times as much current at the hot end.
     - The switch bank is sized first, and parts that need a current may take a bias that does not rise with temperature.
     - Covered on the schematic at the five corners, and the sizing's model still misses its target at the cold conditions.
       The bleeder and the replica's sink take the flat source, whose current stays within 12 % of ``tt`` under the kit's law once its sheet corner is taken out, against 2 times at ``ff_hot`` for the constant-gm cell.
       ``tests/test_bias.py`` holds it to a hand calculation from the kit's resistor and the nfet tables at ``tt``, ``ss_cold`` and ``ff_hot`` under both laws within 5 %.
       The cold end takes gate drive in place of bias: the current-mirror amplifier pulls the pass gate to within about 0.2 V of ``vss``, and its outputs of three units keep its current near the five-transistor amplifier's (Sizing of the reference buffer, section Out of reach, with nine attempts).
       ``tests/test_amplifier_spice.py`` holds the amplifier's drive of a gate held 0.25 V from either rail to a second ngspice run at ``sf_cold`` and ``ff_hot`` within 15 %.
       The sizing's model reads -0.933 mV at ``sf_cold`` against its target of 0.635 mV, and ngspice 0.799 mV against the row's 0.98 mV, so the design file keeps the cold conditions under ``out_of_reach``.
   * - DR22
     - serious
     - A wake window shorter than 6 conversions leaves ``burst_ua`` undefined.
     - ``wake`` keeps its 6 conversions after the edge of ``en``.
     - Covered on the schematic.
       ``wake`` converts for 6 conversions after the edge of ``en``, the first of the ramp's highest input, and prints ``burst_ua`` over them, 65.1 to 111.0 uA at the five corners in the ``signoff run`` of commit d2e669b.
       ``tests/test_measure.py`` holds ``burst_ua`` to a hand mean on a synthetic record, and refuses a record that ends inside the six conversions, a missing one and a garbled one, and ``tests/test_stimulus.py`` holds the six conversions and the first one's input.
   * - DR23
     - serious
     - Once ``refbuf`` is drawn, the kit-law runs that swap a scaled schematic in would simulate the unscaled extracted netlist.
     - The kit-law runs scale the extracted netlist and pass it as the cell's extracted netlist.
     - Not built yet, in the part that lays out ``refbuf``.
   * - DR24
     - serious
     - A second design file overwrites the first's build, and make compares only time stamps.
     - Each design builds into its own folder stamped with the digest of its design file and tables.
     - Not built yet, in the repair of the tool for other converters.
   * - DR25
     - serious
     - No part owned the CI budget, and a fifth corner, the sizing at more conditions and the layout each add to it.
     - Every part ends with one ``.ci/run`` within 50 minutes on 2 cores and a table of every bench run and fault build.
     - Partly covered: the table is built, and the present parts pass the 50 minutes of the aim.
       The sizing runs every case at its 25 rows, with the switch bank's, in 333.5 s of processor on one core, past the architecture's 3 minutes by 154 s (Sizing of the reference buffer, section The search).
       Reference buffer and switch bank, section CI budget, gives the bench runs and fault builds of one sign-off in CI with the fifth corner, and the ``.ci/run`` of commit d766507 on two cores took 59.0 minutes, past the 50 minutes of the aim and within the 60 of the limit.
   * - DR26
     - serious
     - The plan's conditions took nfets and pfets from the same corner, and the skewed ``sf_cold`` was the worst condition of the first schematic, 9.22 mV on ``sar`` and 5.66 us on ``wake``.
     - The four skewed conditions join the sizing, the calibration and ``make crossings``, and the tables are characterised at ``sf`` and ``fs``.
     - Covered in the tool, and ``sf_cold`` in CI.
       ``designs/sar10.toml`` lists ``sf_cold``, ``sf_hot``, ``fs_cold`` and ``fs_hot``, ``make tables`` characterises both devices, the follower and the bias generator at ``sf`` and ``fs``, and ``tests/test_tables.py`` re-simulates one point of each new table within 1 % and holds the skew to the kit's sense.
       The sizing, the calibration and the post scripts take every one of the fifteen conditions.
       Sign-off reads 0.799 mV on ``sar`` and 1.412 us on ``wake`` at ``sf_cold`` in the ``signoff run`` of commit 7599afd, and ``make crossings`` gives ``fs_cold`` (Sizing of the reference buffer, section Every condition).
       The skewed conditions bind the switch bank's sizing and the buffer's, and ``sf_cold``, the worst, is the fifth sign-off corner.
   * - DR27
     - serious
     - The benches simulate the decap without its extracted routing, and with the routing ``ref_error``, ``ref_error_sine`` and ``enable_time`` fail at ``sf_cold`` under the kit's law.
     - Sign-off simulates the extracted decap.
     - Not built yet, in the layout of ``refbuf``.
