Load model
==========

The load model predicts the error of ``vref`` at every bit-decision instant of the SAR ADC from the codes it converts.
It joins three parts.
The load sequence gives the charge that each switching edge of the DAC draws from ``vref``.
The device tables give the currents and capacitances of nfet_01v8 and pfet_01v8 at each condition.
The loop model turns each edge into the recovery of ``vref`` through the reference buffer, with large-signal devices.
The sizing in Sizing of the reference buffer calls the model for every candidate, and the conversion benches hold it to ngspice (Against the conversion benches).

The model follows the sample-variant loading of the reference paper (Reference voltage fluctuation in pipelined ADCs, section II.B).
The paper's equivalent loading per half period becomes the load of each bit cycle, and its single-pole recovery with a slew branch becomes the two-node loop below.

Running the model
-----------------

``python3 -m fusref load DESIGN`` prints the load sequence of a ramp or a sine, and ``--out FILE.csv`` writes every edge.
``python3 -m fusref model DESIGN`` runs the sized buffer of ``build/sizing/refbuf.json`` on a ramp or a sine at every condition of the design and prints the worst error at each, with the conversion, bit cycle and time where it falls.
Both take ``--ramp N`` or ``--sine N M``, and ``--set SECTION.KEY=VALUE`` to override a value of the design file.
``model`` also takes ``--condition NAME``, once for each condition to run, and ``--sizing FILE``.
With ``--calibration build/sizing/calibration.json`` it takes each condition's G_m, p2 and C_D from the run of the netlisted schematic that ``fusref calibrate`` writes (DR14), in place of the tables' estimates, as Loop model describes.
It refuses a sizing result of another design file or of other overrides.
Either command refuses a garbled design file, option or result with an error that names the field and exit status 2, and writes nothing.

The design file
---------------

``designs/sar10.toml`` describes the client's converter.
The unit capacitance comes from the compiler's kit formula for the side given, and the corners from the locked limits file, so neither is retyped.
The top-plate parasitic, the routing coupling and the bottom plates' own parasitics come from the extracted ``cdac10``, and ``make coupling`` prints them in the design file's form.

.. list-table:: Converter of ``designs/sar10.toml``
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``resolution``
     - 10
     - bits, with one terminating unit
   * - ``unit``
     - 2.0 um
     - side of the cap_mim_m3_1 unit, 9.245 fF by the kit formula
   * - ``unit_coupling``
     - 0.5455 fF
     - routing of the bottom plates to the top plate, a unit, from ``make coupling``
   * - ``top_parasitic``
     - 95.57 fF
     - top plate to ground, from ``make coupling``
   * - ``bottom_ground``
     - 3.96 to 123.98 fF
     - each bottom plate to ground, b0 to b9 and the terminating unit, from ``make coupling``
   * - ``bottom_coupling``
     - 20 pairs, 1.02 to 74.45 fF
     - bottom plates to each other, the pairs of 1 fF or more, from ``make coupling``
   * - ``clock``
     - 12 MHz
     - bit clock, one bit cycle of 83.3 ns
   * - ``sampling_cycles``
     - 2
     - bit cycles of sampling before the conversion
   * - ``decision_before_end``
     - 5 ns
     - the comparator decides this long before the end of each bit cycle
   * - ``break_before_make``
     - 0.5 ns
     - the plates that leave ``vref`` open this long before the ones that join it close
   * - ``vcm``, ``vref``, ``vdd``
     - 0.5 V, 1.0 V, 1.8 V
     - top-plate sampling voltage, reference and nominal supply

The ``[switch]`` table gives what the designer chooses of the switch bank, the lengths, the bounds of the widths, the fingers' width, the ground nfet's least share of its reference pfet, the drains' capacitance and the settling target, and ``fusref size`` picks each bit's reference pfet, ground nfet and transmission gate to the input (Sizing of the reference buffer, section The switch bank).
A ``[switch.bN]`` table with a device of its own fixes that device.
The model takes the widths from the sizing result and each switch's on-resistance at the condition from the device tables (DR15).
Each plate's capacitance to ground holds its switches' drains at the ``[switch]`` table's 0.43 fF/um, so the load sequence of a sized design carries them.
The crossings of the architecture are ``[[crossing]]`` tables of the same form as the limits file's corners, seven crossings of the sign-off corners' supply, temperature and passives and the four skewed conditions ``sf_cold``, ``sf_hot``, ``fs_cold`` and ``fs_hot`` (DR26).
A condition takes one of the kit's five process corners, ``tt``, ``ss``, ``ff``, ``sf`` and ``fs``, and in this kit ``sf`` has the fast nfet with the slow pfet.
The design file refuses any other process, such as a made-up ``nocorner``.
The ``[sizing]`` section holds the targets of the sizing, described there.

The design file refuses, with the field named, an unknown or missing key, a value of the wrong unit or sign, a bare number where a unit is needed, an unreadable file and a missing limits file.

Load sequence
-------------

An ideal SAR converts each input with conventional switching and bottom-plate sampling.
During sampling every bottom plate is on the input and the top plate on ``vcm``.
The edge that starts bit cycle k sets the trial of bit 9 - k on ``vref`` and, when the comparator rejected the bit before, returns that bit to ground.
The top plate floats from the first edge on, with its parasitic C_p to ground.
Charge conservation on the top plate gives, for the plates S on ``vref`` after an edge, with bottom-plate voltages b and top-plate voltage V_t before and after,

.. math::

   Q = \sum_{i \in S} C_i \left[ (b_i' - b_i) - (V_t' - V_t) \right], \qquad
   V_t' - V_t = \frac{\sum_i C_i (b_i' - b_i)}{C_{tot} + C_p}.

Seen from ``vref``, the edge connects C_eq = C_S (C_tot + C_p - C_S) / (C_tot + C_p), with C_S the capacitance on ``vref``, precharged to V_pre = V_ref - Q / C_eq.

The bottom plates also have their own parasitics, C_g,i to ground and C_ij to each other, mostly the met2 lines below the array.
The plates on ``vref`` charge them too, so the edge draws

.. math::

   Q' = Q + \sum_{i \in S} \Big[ C_{g,i} (b_i' - b_i) + \sum_j C_{ij} \big( (b_i' - b_i) - (b_j' - b_j) \big) \Big]

and C_eq grows by the sum over S of C_g,i and of C_ij to the plates off ``vref``.
Adjacent bits of the extracted ``cdac10`` are coupled by about 30 fF, and a reset of one with the trial of the next moves the pair 2 V_ref apart, which is most of the charge of the small bits' edges.
Without these terms the sequence read 81 fC at the trial of bit 3 in code 0, where an ngspice run of the switch bank and the extracted ``cdac10`` on an ideal 1.0 V reference drew 190 fC, and 3.127 pC at the worst edge against 3.360 pC.
With them it reads 188 fC and 3.345 pC, and every bit cycle of that conversion but the first lies within 3 % of the run (the first within 5 %).

.. list-table:: Load of the default design, C_tot 10.03 pF, from ``python3 -m fusref load designs/sar10.toml``
   :header-rows: 1

   * - Figure
     - Value
   * - worst edge, the return of the MSB with the trial of bit 8, below mid-scale
     - 3.345 pC, 0.3336 C_tot V_ref
   * - mean over a 1024-code ramp
     - 7.48 pC a conversion, 7.48 uA at 1 MS/s

The tests hold the sequence to hand values and to ngspice, the hand values of the ideal array with the bottom plates' parasitics set to 0.
Without C_p the trial of the MSB draws C_tot V_ref / 4 at any input, and the worst edge 5/16 C_tot V_ref.
The k-th bit cycle, counted from 1, draws 2^-k (1 - 2^-k) C_tot V_ref on average over a full ramp, 0.6657 C_tot V_ref a conversion for 10 bits.
An ngspice run of a 4-bit DAC with ideal switches and a 40 fF top-plate parasitic gives every edge's charge within 0.005 % of the sequence, in ``tests/test_load.py``.

Device tables
-------------

``make tables`` characterises nfet_01v8 and pfet_01v8 in ngspice at every process and temperature that a condition of the design uses, 22 tables of one finger, 22 of two fingers and 11 follower tables, and writes them to ``tables/``.
The eleven pairs are ``tt`` at 27 C, ``ss`` and ``ff`` at -40, 27 and 125 C, and ``sf`` and ``fs`` at -40 and 125 C.
It also writes 11 tables of the bias generator, which Sizing of the reference buffer describes, and 11 tables of the DAC's input transmission gate.
It took 2 min 47 s here with eight runs side by side, and wrote the tables that were there before again byte for byte.
The tables are committed, and ``make`` reads them without rebuilding them.
Each run has its own folder under ``build/tables/`` and one ngspice thread, and eight run side by side.

A table holds, per um of width of one 5 um finger, I_D, g_m, g_ds and C_gg against V_GS at 15 values of V_DS from 0 to 1.98 V, seven of them between 0.4 and 1.0 V where the pass device works, at lengths of 0.15, 0.35, 0.5 and 1.0 um.
Values of the pfet are magnitudes.
g_m, g_ds and C_gg come from a small AC run at each point, C_gg as Im(I_g) / omega at 1 MHz, because the BSIM4 instance's own values leave out the overlap capacitance and the diffusion resistance.
The reader interpolates linearly in V_DS and geometrically in V_GS where the current is positive, and refuses a length that is not characterised, a missing table, a table of another device, a process that is not one of the kit's corners and a kit that is not on the machine.
A test re-simulates one point of each table in ngspice within 1 %, and another holds the skewed tables to the kit's sense, the ``sf`` nfet faster than the ``ss`` nfet and its pfet slower than the ``ff`` pfet, and the other way round for ``fs``.
At -40 C, a V_GS of 0.8 V and a V_DS of 0.9 V the nfet at L 0.5 um carries 9.81 uA/um at ``sf``, 8.58 at ``ff`` and 5.15 at ``ss`` by the tables, and the pfet at L 0.35 um 0.29 nA/um at ``sf`` against 0.73 nA/um at ``ss``.

The kit's devices carry more current per um in many fingers than in one.
At ``sf``, -40 C, V_SG 1.0 V and V_SD 0.5 V a pfet at L 0.15 um carries 1.085 uA/um in one finger of 5 um, 1.145 in two and 1.196 in twelve (ngspice runs of the kit's model).
The tables of two fingers, each finger 5 um as in the tables of one, give the law I(n) = I(1) + 2 (I(2) - I(1)) (1 - 1 / n) per um of a device of n fingers, which the switch bank's sizing and the model's switches take.
``tests/test_tables.py`` re-simulates one point of a table of two fingers within 1 %, and holds the law to a run of twelve fingers within 1 %.
The buffer's devices are still read at one finger.

The gate tables hold the current per um from a plate into ``vin`` through an nfet and a pfet of 5 um at each length, the nfet's gate on ``vdd`` and body on ``vss``, the pfet's gate at 0 and body on ``vdd``, with the input and the plate from 0 to 1.0 V in steps of 50 mV, at each ``vdd`` of the design's conditions at that process and temperature.
The reader interpolates bilinearly and refuses a length, a ``vdd`` or a voltage that the table does not hold.
``tests/test_tables.py`` re-simulates one point at ``ss``, -40 C and 1.62 V within 1 %.
Near a 50 mV cell's diagonal the bilinear current can read up to 40 % off ngspice where the gate hardly conducts, as at an input of 0.85 to 0.9 V at the cold 1.62 V conditions, where both devices are near their thresholds, the nfet with its body effect and the pfet with 0.62 V of reverse body bias.

A follower table beside each nfet table holds the source of the nfet with its gate at 0.8 to 1.2 V, its drain at 1.5 V and its body on ``vss``, against the current forced out of it, 1e-10 to 1e-5 A/um.
It gives the tail node of the input pair with the pair's body effect, about 60 mV lower than the current tables alone give at ``tt``.
A test re-simulates one of its points within 1 mV.

Loop model
----------

The buffer of Sizing of the reference buffer has two nodes that matter between edges, ``vref`` and the pass gate.
The model integrates both with the devices at their large-signal values.

.. math::

   C_{out} \frac{dv}{dt} = I_P(V_{SG}, V_{DD} - v) - I_B(v) - i_{DAC}(t)

   C_G(V_{SG}) \frac{dV_{SG}}{dt} = I_T \left[ p_N(V_{SG}, \Delta) - p_P(V_{SG}, \Delta)\, c_P(V_{SG}) \right]
   - \frac{V_{SG} - V_R}{R_1}, \qquad \Delta = V_{REF,IN} - v

   W_R I_R(V_R) = I_{R,Q} + \frac{V_{SG} - V_R}{R_1}

.. list-table:: Terms of the loop model
   :header-rows: 1

   * - Term
     - Meaning and source
   * - C_out
     - the decap at the condition's passives and the edge's C_eq
   * - I_P
     - pass device current from the pfet table at its V_SG and V_SD
   * - I_B
     - bleeder current from the nfet table at the flat source's V_GS and V_DS = v
   * - i_DAC
     - the edge's charge through the reference switches at their large-signal resistance, below
   * - I_T
     - tail current at the condition, from the bias generator's mirror
   * - p_N, p_P
     - the currents that the sink pulls from the gate and the push pfet gives it, as multiples of I_T, three times the shares of I_T in the input nfet on ``vref_in`` and in its twin, solved from the tables for the tail node at each Delta, the pulling one with the turn mirror's copy and the sink's fall out of saturation at each V_SG
   * - c_P
     - the room left to the push pfet below vdd, from the table
   * - R_1, V_R
     - gate resistor, and the replica's V_SG, which the model solves at each step by Newton's method from its quiescent value, where the pass device carries the bleeder's current
   * - W_R I_R, I_R,Q
     - the replica's current from the pfet table at V_SD = V_SG times its width, and its sink's current at the condition, times the bias scale
   * - C_G
     - pass device's C_gg at its V_SG from the table, and the drains at the gate

The replica is a diode, so a large pull on the gate draws more current from it and its 1 / g_m falls.
A fixed resistance of R_1 and the replica's quiescent 1 / g_m in series does not follow that, and on the ``sar`` bench's conversions at ``tt`` of a sizing with a pass device of 38.4 um, R_1 of 16.2 kohm and 5 uA in the replica, that form read -0.182 mV with the calibration where ngspice read -0.301 mV, 39 % low, in an own run of ``benches/conversion_post.py``'s model on ``make crossings``' records.
With the replica solved at each step the same run read -0.259 mV, and the tables' loop -0.320 mV.
At the operating point the slope of the solved current is 1 / (R_1 + 1 / g_mR), the small-signal form, so G_m, p2 and the calibration are unchanged.

The shares come from the nfet table at the pair's length.
The tail node sits where the two nfets together carry what the tail's own nfet gives there, each with its drain on a pfet diode, and the tail's nfet gives less once the node falls under its saturation voltage.
Both nfets take the body effect that the follower table shows at the balanced pair, since the current tables hold the body at the source.
The pulling side reaches the gate through the turn mirror, whose copy has the sink diode's V_GS across it rather than its own diode's V_SG, and through the sink, whose current at the gate's voltage against that at its diode's V_GS the nfet table gives.
The push pfet's current against its diode's is c_P.
The two copies of the V_SD that differ from their diodes' leave the amplifier a static offset that the model carries, a few mV at the hot and cold conditions (Agreement with ngspice).
At small Delta the pair has the slope g_m1, and near balance it is the tanh of a pair in weak inversion, which the model takes instead where no shares are given.

A reference pfet passing 1.0 V has little overdrive and saturates.
At ``tt`` it carries 12.7 uA/um at a V_SD of 0.5 V, where its resistance at 20 mV would give 35 uA/um.
The switches therefore close ``break_before_make`` after the edge, and the charge still to flow, q, follows the V_SD x of the switches, which starts at Q' / C_eq, at most V_ref, and falls as

.. math::

   \frac{dx}{dt} = -\frac{x}{C_x \left( x / I_S(x) + R_G C_G' / (C_G' + C_p) \right)}, \qquad q = C_x x, \quad C_x = Q' / x(0)

with I_S(x) the table's current of the pfets on ``vref`` at V_SG = V_ref, each pfet's width scaled by its finger law at a V_SD of 0.5 V, R_G the ground nfets of the other plates in parallel, as V / I at a V_DS of 20 mV with their finger law there, and C_G' their capacitance.
Each step takes x at the resistance of the step's middle.
Without the start at V_ref, a plate that leaves ``vref`` drags the lumped edge's V_SD to 1.77 V at the worst edge, where the run shows the joining plate about 0.2 V below ``vss``.
The tables hold the body at the source, so the reference pfets are taken in an n-well on ``vref``, which the switch bank draws (DR15's figures).
In an n-well on ``vdd`` they would be 2 to 6 times more resistive at the cold corners (DR9's figures).
Residues carry from edge to edge, and charge not delivered at the next edge goes on as a first-order pulse, with tau = C_eq (R_S + R_G C_G' / (C_G' + C_p)) and R_S the mean of x / I_S(x) over the edge's swing.
At the end of a conversion the plates leave ``vref``, and the rest of the pulse is not drawn.
The error is e = v - V_q at each decision instant, with V_q the operating point of the loop with the DAC idle.
The worst error is the largest ``|e|`` with its sign, and the model reports where it falls.

Linearised about the operating point, the loop has G_m = g_m1 R_1 g_mP and the pass-gate pole p2 = 1 / (R_1 C_G), with R_1 in parallel with the output conductance of the amplifier, and the crossover omega_c = G_m / C_D.
Its closed-loop poles are the roots of s^2 + (p2 + b) s + p2 (b + omega_c) = 0, with b the output conductance over C_out.
With p2 at 4.5 omega_c and b small they are -1.5 omega_c and -3 omega_c, and the dominant pole s1 carries twice the step, so at a decision instant the error is -2 (Q / C_D) e^(s1 t) and s2 has died out (DR1).
With ``--calibration`` the model takes the run's G_m, gate pole, mirror lag and C_D at no load instead.
C_out takes C_D, the tail scales until G_m is the run's, and the fixed capacitance at the gate beside the pass device's C_gg moves until the gate pole is the run's.

Half of the pair's drive reaches the pass gate at once and half through the load mirror, whose own node lags.
``fusref calibrate`` fits the phase of the run's transconductance, from 1 to 60 degrees of lag, with atan(omega / p_g) + atan(omega tau_m) - atan(omega tau_m / 2), and records the gate pole p_g and the lag tau_m beside the one-pole p2.
At ``tt`` the fit gives p_g = 466 Mrad/s and tau_m = 1.27 ns, within 0.27 degrees at every point, where the one-pole p2, the 45 degree point, is 320 Mrad/s.
In the model the mirror's pushing current then follows its target through a first-order lag of tau_m.
The tables' loop of the sizing has no lag.
Large-signal, the gate swings further than the linear loop assumes, the pass device gives more current than g_mP predicts, and the recovery is faster (DR2).
Where a current runs out the error moves at I / C_out, the bleeder's current for an error upwards and the pass device at the amplifier's swing limit for one downwards.

Integration
~~~~~~~~~~~

Each step is an exponential Rosenbrock-Euler step of the two nodes, exact for a linear loop and of second order otherwise.
With a mirror lag each step is taken twice, the second time with the mirror's target moving linearly to where the first left it, and the lag is solved exactly over the step.
The lagged mirror has no slope in the step's Jacobian, so both passes share one Jacobian and one phi1 of it, and the devices are read once at the step's start.
The switches' V_SD falls by an exponential step at the resistance of the step's middle.
A bit cycle has 49 steps, short after the edge so that a pulse faster than a step is not delayed, and the decision instant ends a step.
Conversions run side by side, every conversion at every condition and for every candidate of the sizing in one array, and the loop's values of each element are gathered once for the run.
The carry from one conversion into the next is found by repeated passes, until no starting state moves by more than 1 nV, and a carry that still moves after eight passes fails the run.
What an edge draws from ``vref`` does not depend on the loop's state, so in a pass after the first a conversion whose ``vref``, pass-gate V_SG and mirror current (as a voltage across R_1) come within 1 nV of the last pass's at the end of a bit cycle takes the last pass's values from there on.
On the full ramp at ``tt`` the second pass then runs about 50 steps where the first runs 527, and the worst error moves by less than 1e-12 V.
On the sized design of commit f626b9f with the calibrated loop and the replica solved at each step, steps four times finer moved the worst error of the ``sar`` bench's 24 conversions by 0.31 % at ``tt``, 0.03 % at ``ss_hot``, 0.23 % at ``ff_cold``, 0.33 % at ``ff_hot`` and 0.35 % at ``sf_cold``, in a run outside CI.
A first form of the lag that held the mirror's target over each step moved by 13 % at ``tt`` and 17 % at ``ff_cold`` with steps four times finer, and read within 30 % of ngspice only through that error.
``make speed`` runs ``benches/speed.py``, which times the calibrated model at ``tt`` on the ``sar`` bench's 24 conversions against ngspice's own run of the bench in ``signoff sim``, the model on a full 1024-conversion ramp at ``tt``, and the sizing at all fifteen conditions.
Run as ``taskset -c 7 python3 benches/speed.py`` on commit 7599afd, with other cores running ``.ci/run`` and ``make crossings``, it printed 1.61 s of processor for the model on the 24 conversions after 0.53 s to set up the corner's loop, 85.3 s for ngspice, a ratio of 53 (40 with the set-up), 0.99 s for the model on the full ramp, at the architecture's 1 s, and 333.5 s for the sizing at its 25 rows with the switch bank's.
A run just before it on the same core, beside a ``fusref model`` run there, printed 0.62 s, 67.0 s, 1.24 s and 337.6 s, so these times move by a third or more with what else the machine runs.
``tests/test_sizing.py`` holds the worst error of the full ramp at ``tt``, on the tables' loop of a fixed candidate with the switch bank of that commit's design file and without the switches' drains on the plates, to the one that the model gave before it was vectorised, -0.45899 mV, within 0.1 %.
The case and its generator are in ``tests/cases/model/``.
The bias scale multiplies the tail, the bleeder and the replica's current, so the same equations run the wake: 0 before the bias starts, the boost factor during the one-shot and 1 after.

Checks of the model
-------------------

.. list-table:: Tests of the model
   :header-rows: 1

   * - Test
     - Case
     - Agreement
   * - ``tests/test_model.py``
     - a linear loop with p2 at 4.5 omega_c, one edge, against the two-pole closed form (DR1)
     - within 2 %
   * - ``tests/test_model.py``
     - a linear loop with p2 at 1.7 omega_c, whose error at the decision instant has the other sign
     - within 2 %
   * - ``tests/test_model.py``
     - slew of the bleeder and of a pass device that runs out of current, against I / C
     - within 1 % and 3 %
   * - ``tests/test_model_spice.py``
     - one worst edge in ngspice, an ideal VCCS into R_1 and C at the gate, the kit's pass pfet and bleeder nfet and 100 pF, at ``tt`` and ``ss_hot`` (DR2)
     - within 10 %
   * - ``tests/test_amplifier_spice.py``
     - one worst edge in ngspice with the sized buffer's own input pair, mirror, replica, pass device and bleeder, an ideal tail, R_1 and C_D, at ``tt`` and ``ss_hot``
     - within 30 %, the limit of ``model_agreement``, a listed miss at both corners
   * - ``tests/test_model.py``
     - a loop whose mirror lags, one edge, against the same equations integrated by scipy's Radau with the mirror as a third state
     - within 2 %, and 0.2 % with steps eight times finer
   * - ``tests/test_model.py``
     - the switches' delivery at a current that grows with V_SD and at one that does not, against the exponential and the linear fall by hand
     - within 1e-9 and 1e-4
   * - ``tests/test_calibrate.py``
     - the fit of the gate pole and the mirror's lag on a response of known p_g and tau_m, and on a one-pole response
     - within 1e-6, and no lag
   * - ``sar`` and ``sine`` benches
     - the whole converting buffer at the four corners, ``model_agreement`` and ``model_agreement_sine`` (Against the conversion benches)
     - within 30 %

The ngspice comparison of one worst edge gave these figures.

.. list-table:: One worst edge against ngspice, from ``tests/test_model_spice.py``
   :header-rows: 1

   * - Corner
     - Model
     - ngspice
     - Difference
     - Model with a linear pass device
   * - ``tt``
     - -33.94 uV
     - -34.46 uV
     - -1.5 %
     - -204.3 uV
   * - ``ss_hot``
     - -142.5 uV
     - -133.8 uV
     - +6.5 %
     - -428.2 uV

With the tables' first grid of V_DS, which had no point between 0.5 and 1.0 V, and with C_G held at its value at the operating point, the model read the ``ss_hot`` edge 11 % above ngspice.
The denser grid and C_G at the gate's V_SG brought it to 6.5 %.

On the sized amplifier the tables' model reads -265.7 uV against ngspice's -98.3 uV at ``tt`` and -541.4 uV against -358.1 uV at ``ss_hot``, 170 % and 51 % high, both listed as misses in ``tests/test_amplifier_spice.py``.
That bench closes its edge through one ideal switch of the first-order time constant and runs the model without the calibration, so it holds the tables' loop alone, where the conversion benches below hold the calibrated one.
At the operating point its static offset agrees within 0.42 mV at ``tt`` and 0.86 mV at ``ss_hot``, its tail node within 13 mV and its pass gate's V_SG within 1 mV.
The same file holds the amplifier's drive of a pass gate held 0.25 V from either rail, with ``vref_sense`` 50 mV to either side of ``vref_in``, to a second ngspice run of the amplifier alone at ``sf_cold`` and ``ff_hot`` within 15 %, which catches a sink or push pfet that leaves saturation early or a drive of the wrong sense.
On the sizing before the bias generator's own tables, whose edge the model read 39 % and 42 % high, its gate and ``vref`` followed ngspice's within a few percent through the first 20 ns of the edge.
After that its error decayed about 8 % slower, which at omega_c t near 6 grew to 40 % at the decision instant, the sensitivity of DR14.
That trace has not been repeated on the present sizing.
With the pair's tail node at the current tables' value and no body effect, the model had read 56 % and 97 % high on an earlier sizing.

Against the conversion benches
------------------------------

The ``sar`` and ``sine`` benches of Reference buffer and switch bank run the buffer and the switch bank on their schematics with the extracted ``cdac10``, and their post script runs the model on the same conversions in the same order at the same corner.
The model there takes G_m, the gate pole, the mirror's lag and C_D of the calibration's unscaled copy, since ngspice keeps the resistors at their 27 C value.
``model_error_pct`` is ``100 |e_model - e_spice| / |e_spice|`` of the two signed worst errors, and the row ``model_agreement`` allows 30 %.

.. list-table:: Worst error of the model and of ngspice, from ``signoff run signoff/fusref.toml`` on the commit of the current-mirror amplifier
   :header-rows: 1

   * - Corner
     - Bench
     - Model
     - ngspice
     - ``model_error_pct``
   * - ``tt``
     - ``sar``
     - -0.240 mV
     - -0.225 mV
     - 6.8
   * - ``ss_hot``
     - ``sar``
     - -0.777 mV
     - -0.744 mV
     - 4.3
   * - ``ff_cold``
     - ``sar``
     - -0.065 mV
     - -0.054 mV
     - 18.8
   * - ``ff_hot``
     - ``sar``
     - -0.197 mV
     - -0.177 mV
     - 10.9
   * - ``sf_cold``
     - ``sar``
     - -0.973 mV
     - -0.799 mV
     - 21.8
   * - ``tt``
     - ``sine``
     - -0.240 mV
     - -0.225 mV
     - 6.8
   * - ``ss_hot``
     - ``sine``
     - -0.777 mV
     - -0.744 mV
     - 4.3
   * - ``ff_cold``
     - ``sine``
     - -0.065 mV
     - -0.054 mV
     - 18.8
   * - ``ff_hot``
     - ``sine``
     - -0.197 mV
     - -0.177 mV
     - 10.9
   * - ``sf_cold``
     - ``sine``
     - -0.973 mV
     - -0.799 mV
     - 21.7

Both benches find their worst error at the first edges of a conversion, so their figures nearly agree.
The model agrees within 30 % at the five corners and reads high at every one, by 21.8 % at ``sf_cold`` at most, where the reference pfets are near their threshold.
At ``ff_cold`` the figure is ill-conditioned (DR14), since the error there is tens of uV: on the five-transistor amplifier before this one, in own runs of the calibrated model outside CI, 5 % less G_m moved it from -0.051 to -0.080 mV, against ngspice's -0.076 mV, and the model then read 32.1 % low there.
``make crossings`` gives the agreement at every condition (Sizing of the reference buffer, section Every condition).

The first ``sar`` run, on the previous sizing and with the model as it then stood, read -0.590 mV at ``tt`` where the model read -0.330 mV, 44 % apart.
Three causes were found, each by an own ngspice run of the deck that sign-off wrote, and the model was mended for each.

.. list-table:: Causes of the first disagreement, at ``tt`` on the previous sizing
   :header-rows: 1

   * - Cause and run that showed it
     - Mend
     - Model against ngspice's -0.590 mV
   * - none
     - the model of the previous issue
     - -0.330 mV
   * - the reference pfets saturate, so the plate of bit 8 took about 8 ns to charge where the switch's resistance at 20 mV gave 1 ns (the node voltages of the edge)
     - the first-order pulse at the switches' mean large-signal resistance
     - -0.380 mV
   * - the bottom plates' parasitics, about 30 fF between adjacent bits, drew 190 fC at an edge of bit 3 where the sequence gave 81 fC (the switch bank and the extracted ``cdac10`` on an ideal 1.0 V reference)
     - the bottom plates' parasitics in the load sequence
     - -0.397 mV
   * - the switches' current falls as their V_SD falls, which a first-order pulse does not follow (the switch bank's current from ``vref``)
     - the delivery through the switches' current curve, closing at ``break_before_make``
     - -0.424 mV

On a later sizing of the five-transistor amplifier the same model, with the one-pole p2, read 3.9 %, 5.3 %, 30.6 % and 9.6 % from ngspice at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot``.
At ``ff_cold`` the model's pass gate rose about 9 mV ahead of ngspice's within the first 2 ns of the worst edge, even with ngspice's own switch current in the model, while the pair's currents, the pass device's current at the same V_SG and C_D agreed within 3 %.
The transconductance's phase shows the mirror's lag beside the gate pole, and with both from the calibration the model reads the figures of the table above.
A first form of the lag that held the mirror's target over each step read closer at ``tt`` only through its step error, which Integration describes.

What the model leaves out
-------------------------

The model leaves out the tail node's own settling, the parasitic capacitance of R_1 and the leakage of the DAC's reference pfets in sleep, whose gates are at vdd.
Without ``--calibration`` it also leaves out the mirror's lag.
It takes the pair's body effect as the shift at the balanced pair.
The pair's shares and the mirror's room are built at the nominal tail current, so the model's offset while the boost lasts is only an estimate.
Without ``--calibration`` it takes G_m, p2 and C_D from the tables and the stated drain capacitance, where the run of ``fusref calibrate`` gives them from the schematic (DR14).
The switch's V_SD starts at the lumped edge's Q' / C_eq, at most V_ref, while the plate that joins ``vref`` is dragged below ``vss`` by the plates that leave it, by about 0.2 V at the worst edge in ngspice.
A start at V_ref plus the top plate's fall instead made the delivery faster and moved the ``ff_cold`` figure of the ``sar`` bench from 30.6 % to 37.5 % on the one-pole calibration, and was not kept.
The DAC's charge is scaled by the MiM's corner factor as a whole, its routing parasitics too, although the extracted routing does not follow the MiM's corner.
