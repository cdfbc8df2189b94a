Capacitor arrays
================

The array compiler draws the capacitor arrays of the reference path from cap_mim_m3_1 units.
It writes each cell as a GDS layout, a SPICE netlist and a LEF abstract, all from one description, so the three views cannot drift apart.
The cells are the unit capacitor ``mim_unit``, the binary DACs ``cdac8`` and ``cdac10``, and the decoupling array ``decap``.
Layouts are drawn with klayout.db and go to ``build/gds``.
The netlists and abstracts go to ``build/cells`` and ``build/lef``, and committed copies in ``cells/`` and ``lef/`` must equal a fresh build at sign-off.

Every figure below comes from ``make``, which prints each array's report, from the LEF ``SIZE`` it writes, or from ``make coupling``, as each table says.

Running the compiler
--------------------

``make`` compiles the four cells with these commands.

.. list-table::
   :header-rows: 1

   * - Cell
     - Command
   * - ``mim_unit``
     - ``python3 -m fusref array mim_unit``
   * - ``cdac8``
     - ``python3 -m fusref array cdac --bits 8 --name cdac8``
   * - ``cdac10``
     - ``python3 -m fusref array cdac --bits 10 --name cdac10``
   * - ``decap``
     - ``python3 -m fusref array decap --capacitance 20p``

``decap`` stays at 20 pF until the sizing sets its value.
The first line of each committed netlist and abstract names the command that wrote it.
After a change to the compiler, ``make views`` copies the fresh views over the committed ones.

.. list-table:: Options of ``fusref array``
   :header-rows: 1

   * - Option
     - Cells
     - Default
     - Meaning
   * - ``--bits``
     - ``cdac``
     - none
     - resolution, 4 to 10
   * - ``--capacitance``
     - ``decap``
     - none
     - capacitance, such as ``20p`` or ``2e-11``
   * - ``--unit``
     - all
     - 2.0 um, or 20 um for ``decap``
     - side of the square capm
   * - ``--pitch-x``
     - ``cdac``
     - least legal pitch, rounded up to 10 nm
     - unit pitch on the axis of the via2 landings
   * - ``--pitch-y``
     - ``cdac``
     - least legal pitch, rounded up to 10 nm
     - unit pitch on the other axis
   * - ``--name``
     - ``cdac``, ``decap``
     - ``cdacN`` or ``decap``
     - cell name

The compiler checks the whole request before it writes any file.
It refuses, with an error that names the field and exit status 2, a bit count outside 4 to 10, a unit below the capm minimum of 1.0 um or above 30 um, a pitch below the least that the rules allow, a length off the 5 nm grid, a capacitance that is not a positive number, and any option it cannot read.
It also refuses a placement in which a bit of more than one unit has its centroid more than a quarter of the pitch from the array centre on either axis.

Rules that set the geometry
---------------------------

Magic's capm rules are stricter than the KLayout deck's, and the pitch follows from them.
A via2 must keep 0.10 um from capm in Magic (capm.8), which puts the cut 0.14 um from the capm and the met3 around it 0.405 um beyond the capm.
Met3 of another net must keep 1.34 um from capm (capm.11).
The KLayout deck keeps bottom plates, grown by the 0.14 um enclosure, 1.2 um apart (capm.2b).

.. list-table:: Rules and pitch of the DAC arrays
   :header-rows: 1

   * - Rule or figure
     - Value
   * - capm side
     - 2.0 um
   * - met3 enclosure of capm (capm.3)
     - 0.14 um
   * - least pitch on the via2 axis, 2.0 + 0.405 + 1.34 um
     - 3.745 um
   * - least pitch on the other axis, 2.0 + 0.14 + 1.34 um
     - 3.48 um
   * - default pitch
     - 3.75 um by 3.48 um

Both limits belong to the rules themselves.
An exploratory compile outside CI with the pitch check removed gave Magic capm.11 errors on ``cdac8`` at 3.74 um by 3.48 um, and capm.11 and KLayout capm.2b errors at 3.75 um by 3.475 um.

Unit capacitor
--------------

``mim_unit`` is one cap_mim_m3_1 of 2.0 um by 2.0 um.
Its met3 bottom plate encloses the capm by 0.14 um.
A 4 by 4 array of via3 cuts on the capm joins the top plate to a met4 square.
The kit model gives 2 fF/um2 on (2.0 + 0.15) um squared, or 9.245 fF.
The DACs place this cell, and the ``decap`` array places a larger version of it.

.. list-table:: Ports of ``mim_unit``
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``top``
     - met4
     - top plate
   * - ``bottom``
     - met3
     - bottom plate

Binary DACs
-----------

Placement
~~~~~~~~~

A DAC of N bits has a core of 2^floor(N/2) rows by 2^ceil(N/2) columns, which holds 2^N units including the terminating unit.
Bit k owns 2^k units.
One ring of dummy units surrounds the core, with both plates on ``vss``.

The large bits fill whole columns.
Their columns come in pairs that mirror about the array centre, and the ruler sequence interleaves them, so no two columns of one bit touch.
The two centre columns hold the smaller bits, mirrored through the array centre.
The largest of them fills the middle rows.
The others take row bands towards the ends of the centre columns, bit 2 next to the end rows.
The end rows hold bit 0 and the terminating unit, with the two units of bit 1 diagonal to each other.

.. list-table:: Placement of ``cdac10``, from ``make``
   :header-rows: 1

   * - Bits
     - Where
   * - b9, b8, b7, b6
     - 16, 8, 4 and 2 whole columns
   * - b5
     - rows 8 to 23 of the two centre columns
   * - b4, b3, b2
     - bands of 4, 2 and 1 rows at each end of the centre columns
   * - b0, bt, b1
     - the end rows of the centre columns

Every bit of more than one unit has its centroid on the array centre.
Bit 0 and the terminating unit are single units at the ends of the centre columns.
The reason is the top-plate coupling of their routing, described below.
The architecture had placed them at the array centre.

Bottom plates and routing
~~~~~~~~~~~~~~~~~~~~~~~~~

Units of one bit that are neighbours share a bottom plate through narrow met3 bridges, 0.5 um wide.
A bit's groups are joined on met2 under the array and on met1 buses in two channels, one below the south dummy row and one above the north dummy row.
Each group lands on met2 through one via2, either on a bridge or on a tab beside its capm.
Every met2 line keeps out from under the met4 straps of the top plate and runs under bottom plates where it can, since there the plates shield it from the top plate.
Whole columns land on the bridge above row 0 and run to the south channel under their own column.
In the centre columns each group runs to the nearer channel, and the bits that have groups in both channels are joined by met2 lines west of the array.
The dummy ring is one met3 plate, and each dummy ties its top plate to it through a via3 beside its capm on the outer side.

Top plate
~~~~~~~~~

The top plates are joined on met4 by a strap 0.4 um wide down the middle of each column.
The straps end on two bars in the gaps beside the north and south dummy rows, so every unit has a strap on both sides.
The north bar leaves the array on the east side, where no met2 line passes under it.

Capacitance to the top plate from a bit's routing adds to that bit's weight.
The narrow bridges and straps keep that coupling nearly the same for every unit, and the small bits sit at the ends of the centre columns so that their lines cross few gaps between rows, where a line sees the edges of the top plates.
``make coupling`` extracts both DACs with Magic and reports each bit's coupling to the top plate and the DNL and INL that the weights give with the kit's nominal unit value.
It leaves out mismatch, the switches and the comparator.
Its last line gives the capacitance of the top plate to ground and the routing coupling a unit, which the design file of the load model takes: 95.57 fF and 0.5455 fF for ``cdac10``.
The weight bench, which is not built yet, measures the DNL and INL rows with mismatch samples.

.. list-table:: Coupling to the top plate and linearity from the weights, from ``make coupling``
   :header-rows: 1

   * - Cell
     - Coupling a unit, whole columns
     - Coupling a unit, other bits
     - Worst DNL
     - Worst INL
   * - ``cdac8``
     - 0.546 to 0.549 fF
     - 0.529 to 0.600 fF
     - -0.020 LSB
     - +0.031 LSB
   * - ``cdac10``
     - 0.545 to 0.546 fF
     - 0.537 to 0.633 fF
     - -0.064 LSB
     - +0.041 LSB

Exploratory extractions of ``cdac10`` outside CI, run while the layout was drawn, put the worst DNL from this coupling at -0.67 LSB with full-width bridges under full-width met4 stripes and bit 0 at the centre, and at -0.32 LSB with narrow bridges and straps and bit 0 still at the centre.

Ports
~~~~~

All ports but ``top`` are on the west edge.

.. list-table:: Ports of ``cdac8`` and ``cdac10``
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``top``
     - met4, east edge
     - top plate
   * - ``b0`` to ``b7`` or ``b9``
     - met1
     - bottom plate of bit k, b0 the LSB
   * - ``bt``
     - met1
     - bottom plate of the terminating unit
   * - ``vss``
     - met3
     - dummy ring, both plates

Capacitance and outline
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Capacitance by the kit model and centroid offset, from ``make``
   :header-rows: 1

   * - Net
     - Units
     - Capacitance
     - Centroid offset in ``cdac10``
   * - b0, bt
     - 1
     - 9.245 fF
     - (-1.875, -53.94) um and (1.875, 53.94) um
   * - bk, k from 1
     - 2^k
     - 2^k times 9.245 fF, 4733 fF for b9
     - 0

.. list-table:: Outlines, from the LEF ``SIZE``
   :header-rows: 1

   * - Cell
     - Core
     - Dummy units
     - Outline
   * - ``cdac8``
     - 16 by 16
     - 68
     - 69.94 um by 68.40 um
   * - ``cdac10``
     - 32 by 32
     - 132
     - 130.45 um by 125.46 um

Decoupling array
----------------

``decap`` is a grid of cap_mim_m3_1 units of 20 um by 20 um.
Their bottom plates are one met3 sheet on ``vss`` and their top plates one met4 sheet on ``vref``.
The capm shapes are 1.48 um apart, so that the bottom plates grown by their enclosure keep the 1.2 um of the KLayout deck's capm.2b.
The compiler takes the fewest units that reach the requested capacitance by the kit model and rounds the grid up to whole rows.
The nfet_01v8 gate capacitors under the MiM units come with the buffer layout and are not in this cell.

.. list-table:: ``decap`` at 20 pF, from ``make`` and the LEF ``SIZE``
   :header-rows: 1

   * - Figure
     - Value
   * - units
     - 25, 5 rows by 5 columns
   * - capacitance by the kit model
     - 20.301 pF
   * - pitch
     - 21.48 um
   * - outline
     - 107.20 um by 106.20 um

.. list-table:: Ports of ``decap``
   :header-rows: 1

   * - Port
     - Layer
   * - ``vref``
     - met4
   * - ``vss``
     - met3, west edge

Sign-off and faults
-------------------

``signoff run signoff/fusref.toml`` checks the four cells for DRC with the KLayout deck and Magic's full rules, LVS, extraction with capacitance only, LEF, and the committed views against a fresh build.
Two planted faults guard the arrays.
``mim_spacing`` moves one dummy unit of ``cdac8`` so that its capm lies 0.7 um from the next, and DRC must fail.
``cdac_bottom_short`` joins the met2 lines of bits 9 and 8 of ``cdac10``, and LVS must fail.
Sign-off catches both.
