Characterisation
================

The Liberty files in ``lib/`` come from ``egret char``, which runs ngspice on the netlist that ``signoff extract`` writes for each cell (``build/extracted/NAME.spice``). That netlist is the one that signoff's arcs check simulates again, so the tables and the check see the same devices and the same wiring capacitance. The extraction carries capacitance only, with no wire resistance.

You characterise the library with::

    make char       # build/lib/tt/egret_tt.lib and build/lib/ss/egret_ss.lib
    make verilog    # build/verilog/NAME.v, with delays from the tt Liberty
    make compare    # build/reports/kit_compare.md
    make views      # copies lef/, lib/, verilog/ and reports/

``make`` runs the first two as part of the build, and ``make test`` runs the comparison. The sign-off holds the committed ``lib/`` and ``verilog/`` files equal to the rebuilt ones, so commit them after any change to a cell, a recipe or the characteriser.

Corners
-------

The corners are read from the specification's ``[[corner]]`` tables in ``signoff/egret.limits.toml``, so the characteriser and the sign-off cannot disagree on them.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS models
     - VDD
     - temperature
     - Liberty
   * - tt
     - ``mos_tt``
     - 1.2 V
     - 25 °C
     - ``lib/egret_tt.lib``
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 125 °C
     - ``lib/egret_ss.lib``

Resistor, capacitor and HBT models are the typical ones at every corner and the diode models follow the MOS corner, as in signoff's own decks.

The library is meant to work from 1.08 to 1.32 V and from -40 to 125 °C with typical, slow and fast devices, and tt, ss and the planned ff corner (fast devices, 1.32 V, -40 °C) bound that range. ff is not characterised yet. egret_ndrc2_x1 and egret_ndrc4_x1 miss that range: on their schematics they fail to reset within a 2 ns vector with slow devices below 125 °C (except at 1.32 V and 25 °C) and with typical devices at -40 °C up to 1.2 V. At ss, 1.08 V, -40 °C, x stays above the NDR peak voltage for 790 ns in egret_ndrc2_x1 and 822 ns in egret_ndrc4_x1 after the last input falls (reset table of ``reports/loadline.md``, written at commit c54ea63). The load-line guide gives the cause.

Measurement
-----------

Each timing arc is simulated at every input transition of the table. One ngspice run covers the seven loads of one input transition, each with a rising and a falling input edge. The input is a straight ramp whose 20 to 80 % time is the table's index value, so the full ramp takes the index value divided by 0.6. Every run uses one thread and has its own folder under ``build/char/CORNER/CELL/``, and the runs are spread over the cores (``JOBS``, default all).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay (cell_rise, cell_fall)
     - from the input crossing 50 % of VDD to the output crossing 50 %
   * - transition (rise_transition, fall_transition)
     - output time from 20 % to 80 % of VDD, not scaled (``slew_derate_from_library : 1``)
   * - input capacitance
     - charge into the input over one edge divided by VDD, less its static current, at 0.3294 ns input transition and the fourth load of the table. Where an input has more than one arc or side state, the largest value is kept. ``capacitance`` is the mean of the rise and fall values.
   * - internal energy (rise_power, fall_power)
     - energy drawn from VDD over the edge's window, less leakage over the window. On a rising output the energy C·V² that the supply delivers for the load is taken off as well (see below).
   * - leakage
     - static power of all sources (VDD and the input drivers) at an operating point, once for every input state. ``cell_leakage_power`` is the mean over the states.

The output must settle within 2 % of its rail before the window of an edge ends. An output that has not settled, a waveform that never crosses a threshold, an edge in the wrong direction, an input capacitance that is not above zero, an ngspice error and a garbled output line each stop the run with a message. None of them ever gives a zero.

The table index is the PDK's: seven input transitions from 0.0186 to 2.5074 ns and seven loads from 0.001 to 0.3 pF. As in the PDK, every load but the first is multiplied by the drive strength that the recipe states (``drive = 4`` gives 0.001 to 1.2 pF), so each cell's table covers the range of the PDK cell of the same drive.

Where other inputs of a cell can take more than one state in which an arc switches, each such side state is simulated and the table takes the slowest entry.

The time step is limited to a fiftieth of the fastest edge that the output can make into the load, taken as 2 ns/pF times the load divided by the drive strength and kept between 1 and 20 ps. The input ramp does not widen it, because the last stage of a buffer switches at its own speed however slowly its input moves. The step is then stretched by 1.37 %, because ngspice 45 can stop with "Timestep too small" when whole steps of a round size land a rounding error short of a breakpoint. After the tables are written, two points of each cell (the middle of the table and its fastest corner) are simulated again with a quarter of that step, and the run fails when a delay moves by more than 1 %. The recheck compares delays only. The transitions at a fast output edge are held by a test of ``cargo test``, which runs the schematic of egret_buf_x2 at tt, 0.6408 ns and 0.001 pF with the step and with a quarter of it and fails when rise_transition or fall_transition moves by more than 1 %.

Internal energy of the two edges
--------------------------------

Each edge is measured on the current of the VDD source alone, so the split between rise_power and fall_power follows where that current flows. While the output rises, the supply delivers C·V² for the load, and all of it is taken off the rising edge because a power tool adds the load's switching energy itself. While the output falls, the load discharges into VSS and draws nothing from VDD, so nothing is taken off.

The rising output also carries the charge that the falling input draws from VDD through the gate capacitance of the p-channel devices, whose sources and n-well are on VDD. On the falling output the rising input pushes that charge back into VDD. Where it is larger than the short-circuit charge of the edge, fall_power is negative. The short-circuit charge grows with the input transition and shrinks as the load grows, so fall_power of egret_inv_x1 at tt is negative at every load up to 0.174 ns input transition and positive at every load from 1.263 ns.

The PDK's Liberty splits the energy differently. The table below gives egret_inv_x1 and sg13g2_inv_1 at tt, 0.3294 ns input transition and 0.0648 pF. The egret figures are from ``lib/egret_tt.lib`` as written in commit a23f428. The PDK figures are from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``.

.. list-table::
   :header-rows: 1

   * - figure
     - egret_inv_x1
     - sg13g2_inv_1
   * - rise_power (fJ)
     - 4.061
     - 1.689
   * - fall_power (fJ)
     - -0.288
     - 1.721
   * - sum (fJ)
     - 3.773
     - 3.410

Only the sum is comparable between the two libraries. OpenSTA takes the mean of rise_power and fall_power for every output transition and adds 0.5·C·V² of switching energy, so a cell whose output rises and falls equally often is charged the sum per cycle, whichever way it is split. ``reports/kit_compare.md`` compares the sums for this reason.

Sequential C-elements
---------------------

A recipe with ``kind = "c-element"`` describes a Muller C-element, whose output is stored and has no ``function`` in the recipe. The characteriser writes such a cell with a ``statetable`` over its inputs and one internal node, ``IQ``, and the output pin names it with ``internal_node : "IQ"``. The table drives ``IQ`` low when every input is low, high when every input is high, and holds it otherwise. For egret_c2_x1 it reads:

.. code-block:: text

    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }

Timing arcs are written only for the input edges that switch the output. Each arc has one ``timing`` group and one ``internal_power`` group, which carry the ``when`` condition of the other inputs before the edge and only the tables of the arc's own output edge. Every arc is ``positive_unate`` with ``timing_type : combinational``. The index values, thresholds, input ramp, loads and time step are those of the plain cells.

.. list-table::
   :header-rows: 1

   * - related pin
     - when
     - output
     - tables
   * - A
     - ``B``
     - rises
     - cell_rise, rise_transition, rise_power
   * - A
     - ``!B``
     - falls
     - cell_fall, fall_transition, fall_power
   * - B
     - ``A``
     - rises
     - cell_rise, rise_transition, rise_power
   * - B
     - ``!A``
     - falls
     - cell_fall, fall_transition, fall_power

Sequences
~~~~~~~~~

Each input has one ngspice run for every input transition of the table, and the run covers the seven loads. Every input starts low, where the table forces the output low. The other inputs then rise one after another, the input rises and the output rises with it, the other inputs fall, and the input falls and takes the output down. Each edge has the window that an edge of a plain cell has. egret_c2_x1 therefore takes 14 runs and one leakage run at each corner.

After an edge in which the table holds the output, the output must not cross 50 % of VDD and must end the window within 2 % of its rail. Otherwise the run stops with a message that names the edge and the state, so a netlist that is no C-element (an AND gate, for example) fails instead of giving tables.

The delay of an arc is measured from the input that crosses 50 % last before the output crosses 50 %. In the sequences above only one input moves at a time. When the inputs of egret_c2_x1 arrive 1 ns apart, the delay from the later one agrees with its arc to within 0.2 %. When both arrive together, the tie goes to the input that comes later in the statetable, and the delay is about 11 % (rising) and 12 % (falling) longer than the arc's. The cause was not investigated further. The Liberty has no entry for simultaneous arrival, so a timing tool gives the single-input delay there.

.. list-table::
   :header-rows: 1

   * - inputs
     - arc measured
     - delay (ps)
     - delay of the arc alone (ps)
   * - A rises, B rises 1 ns later
     - B when ``A``
     - 404.17
     - 404.65
   * - B falls, A falls 1 ns later
     - A when ``!B``
     - 403.38
     - 403.38
   * - A and B rise together
     - B when ``A``
     - 449.29
     - 404.65
   * - A and B fall together
     - B when ``!A``
     - 439.78
     - 391.64

These figures are from the schematic at tt, 0.3294 ns input transition and 0.0648 pF, printed by ``cargo test --release --bin egret sequential::tests::picks_the_last_input_in_simulation -- --nocapture`` at commit 87df0d3.

Input capacitance and internal energy are measured as for the plain cells, on the edges that switch the output. The energy of an edge in which the output holds is not written.

Leakage and recheck
~~~~~~~~~~~~~~~~~~~

Leakage is found at an operating point for each state that the table can reach, which are six for two inputs: ``!A&!B&!Q``, ``A&!B&!Q``, ``A&!B&Q``, ``!A&B&!Q``, ``!A&B&Q`` and ``A&B&Q``. The cell is bistable where its inputs differ, so each operating point starts from a nodeset of the output at the state's level, and the run fails when the output ends further than 2 % of VDD from that level. ``cell_leakage_power`` is the mean of the states.

The recheck with a quarter of the time step covers every arc of a C-element at the two table points, and fails when a delay moves by more than 1 %.

Cells without a layout
~~~~~~~~~~~~~~~~~~~~~~

egret_c2_x1 stays in ``cells/next`` until the generator can route it. Until then you characterise it on its schematic with::

    make char-next  # build/lib/next/tt/egret_next_tt.lib and build/lib/next/ss/egret_next_ss.lib

which runs ``egret char --schematics --area egret_c2_x1=21.7728`` on every recipe in ``cells/next``. The area is that of 12 sites, the width that the cell is planned at. The schematic has no wiring capacitance, so its delays and energies are expected to come out lower than those of the extracted cell. These files are scratch files, which are neither committed nor signed off, and their header says that they come from schematics. When the layout exists, the cell moves to ``cells/`` and ``make char`` characterises its extracted netlist like every other cell.

A scratch signoff configuration of kind ``models`` that named the schematic, the two files of ``make char-next`` and the model that ``egret verilog`` wrote from the tt file passed signoff's logic, liberty and arcs checks for egret_c2_x1 at tt and ss (commit d59fa99, ``signoff run --only logic,liberty,arcs``). The configuration was not committed, because a library configuration must include the locked specification, whose kind is ``cells``.

Verilog models
--------------

``egret verilog`` writes one model per cell from its recipe and the tt Liberty file. The function becomes a gate primitive where it is one and an ``assign`` otherwise, and it must equal the Liberty function. Each arc gets a ``specify`` path whose rise and fall delays are cell_rise and cell_fall at the table point (1, 1), counted from 0: 0.0966 ns input transition and the second load of the cell's table. The file names that point.

Outputs with state
~~~~~~~~~~~~~~~~~~

An output that holds state, such as Q of egret_c2_x1, has a ``next_state`` in its recipe in place of a function. It is written in the inputs and the output itself (``A & B | Q & (A | B)``). The Liberty cell must describe the same output with a statetable of one internal node, which the output pin names by ``internal_node`` or ``state_function``, and the two must give the same next state for every state of the inputs and the output:

.. code-block:: text

    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }

Edge rows (R, F) and unknown next states (X) are refused, because the model has no place for them.

The model is a combinational UDP whose last input is the output, fed back through an inertial delay of 1 ps. When two inputs change in one time step, as A and B do when they swap, the second change cancels the event that the first one scheduled, so Q holds as the schematic does. This holds with and without ``-gspecify`` in Icarus Verilog, and whichever order the two assignments take. The UDP gives x wherever the present state and the inputs do not decide the next state, so Q starts at x and stays there until A and B first agree.

Each arc of such an output carries a ``when`` condition on the other inputs. It must switch the output in the states that its condition allows, and it holds cell_rise or cell_fall for exactly the edges that the output can make there. For egret_c2_x1 the arc from A ``when : "B"`` holds cell_rise and rise_transition, and the arc ``when : "!B"`` holds cell_fall and fall_transition, with ``timing_sense : positive_unate`` on both. Every state of the other inputs in which an input switches the output must be covered by exactly one arc. A missing arc, two arcs that overlap, a ``when`` that cannot be parsed or names a pin that is not another input, and a table for an edge that cannot happen each stop ``egret verilog`` with a message, and no model is written. Each arc becomes a state-dependent path. Where it makes one edge, it gets one delay. The delays in this example come from the writer's test library ``tests/cases/liberty/c2_tt.lib``, whose figures come from no simulation, and not from egret_c2_x1:

.. code-block:: verilog

    if (B) (A => Q) = 0.131;
    if (~B) (A => Q) = 0.104;

Until the characteriser writes egret_c2_x1 into ``lib/``, the writer is tested on that test library, and ``cells/next/egret_c2_x1.v`` holds the same UDP without delays. The testbench ``tests/cases/c2/c2_tb.v`` runs the steps of ``benches/c2_schematic.sp`` and then swaps A and B by two assignments in one time step, in the order that passes through the state that would switch Q, with and without ``#0`` between them. ``tests/views.rs`` also runs the schematic bench in ngspice and compares Q with the model after every step.

Comparison with the PDK
-----------------------

``reports/kit_compare.md`` sets each plain cell beside the nearest cell of sg13g2_stdcell. The same characteriser runs on the netlist that ``signoff extract`` writes for the PDK cell, so the egret column and the PDK-measured column are measured the same way. The PDK's shipped Liberty is a third column. The report lists every figure in which an egret cell is larger, slower or hungrier than the PDK cell, as far as the printed digits show it: the two values must print apart, and their ratio must be above 1.000 to three decimals.

A fault in the characteriser would move the egret and PDK-measured columns together and leave that list as it was, so ``egret compare`` also holds the PDK-measured column to the shipped one. It fails, and writes no report, when either of these is found:

- a PDK-measured figure and its shipped value whose larger is more than ``bound`` times the smaller
- a cell_rise and cell_fall entry, or a rise_transition and fall_transition entry, at the same arc and table point that come in opposite orders in the two columns

Rise and fall entries that differ by no more than ``order_band`` of the larger are level, and their order is not compared in either column. Both numbers are set in the ``[kit_check]`` table of ``benches/kit_compare.toml``, and the last section of the report gives the largest ratio of each cell and the count of entries whose order was compared.

.. list-table::
   :header-rows: 1

   * - figure
     - held to the bound
     - order of rise and fall
   * - delay, transition
     - yes
     - compared
   * - input capacitance
     - yes
     - not compared, because the report gives the mean of rise_capacitance and fall_capacitance
   * - leakage
     - yes
     - no rise and fall
   * - switching energy
     - yes
     - not compared, because the report gives the sum of rise_power and fall_power
   * - area
     - no, because the characteriser copies it from the PDK's LEF and measures nothing
     - no rise and fall

A figure that is zero, negative or not a number has no ratio, so it fails the check. The egret column is not held to anything here, because it is the one under comparison.

Both numbers are a fit to the figures of one run (``make compare`` at commit a339e6d, whose report is ``reports/kit_compare.md``), and not a property of the PDK. The shipped Liberty is not made by this characteriser, and in that run its delays were up to 19 % and its transitions up to 24 % longer than the PDK-measured ones, and its input capacitance up to 16 % lower. The largest ratio was 1.237 (fall_transition of sg13g2_inv_4 at 1.263 ns and 0.72 pF, tt), and the PDK-measured figures lay between 0.808 and 1.196 times the shipped ones. A fault that doubles a figure therefore gives a ratio of at least 1.617 (2 × 0.808), and one that halves a figure at least 1.672 (2 / 1.196). The bound is set between 1.237 and 1.617, a few percent above the largest ratio of the run, to leave room for a new ngspice or new PDK models. A fault that scales figures by less than a factor of about 1.6 is not sure to be caught. When the check fails, find out which column moved and why before you change the bound.

The rise-to-fall ratio of one entry differed between the two columns by up to 8.4 % in the same run (rise_transition and fall_transition of sg13g2_inv_4 at 0.3294 ns and 0.2592 pF, tt). Two entries can only come in opposite orders, each outside the band, when that ratio moves by more than 1 / (1 − ``order_band``)², which is 10.8 % with the band as set. The band also leaves out near-equal entries such as cell_rise and cell_fall of sg13g2_inv_4 at 0.0186 ns at ss (22.5 and 22.3 ps shipped), whose order means little. In that run the order was compared at 22 of the 24 rise and fall entries at tt and at 20 of the 24 at ss.
