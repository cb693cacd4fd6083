Load-line study
===============

The two MOS-NDR C-elements, egret_ndrc2_x1 and egret_ndrc4_x1, are sized on their schematics before any layout. Each cell holds its state on the load lines of its core node x: the NDR (NMOS1, PMOS1, NMOS2 and PMOS2) pulls x down, and the two core PMOS (MC1 and MC2) pull it up from VBIAS. The circuit follows section III and IV of "Fast and Area Efficient Multi-Input Muller C-Element Based on MOS-NDR" (Núñez, Quintana and Avedillo), whose sizes are for a 130 nm process at 0.8 V and served only as a starting point for the 1.2 V sg13_lv devices.

The schematics are ``cells/egret_ndrc2_x1.spice`` and ``cells/egret_ndrc4_x1.spice``. They have no recipe yet, so ``make`` does not generate them.

Running the study
-----------------

You run the study with::

    make loadline   # build/reports/loadline.md and build/reports/loadline.png

``egret loadline`` reads ``benches/loadline.toml``, which holds the three bias fractions, the sweep step, the corners and the cells. It writes one ngspice deck a cell and corner, forces x with a voltage source, sweeps it from 0 V to VDD in 5 mV steps in every input state, and works out the figures from the currents. It also runs an input sequence at tt and ss, the reset over the operating range (below), the cross-checks of the sweep at tt (described under Checks of the bench), and writes the report. ``--jobs`` sets how many ngspice runs of the reset go at once, each with one thread and its own folder. ``benches/plot_loadline.py`` draws the load lines of tt and ss from the curves that the sweep leaves in ``build/loadline/``. ``make views`` copies the report and the plot into ``reports/``.

The same code runs inside the sign-off. Each cell has a ``[[bench]]`` in ``signoff/egret.toml`` whose command is ``egret loadline --cell NAME``. signoff runs it at tt and ss on the netlist that it supplies and judges the printed figures against the specification rows. Until a cell has a layout, that netlist is the schematic, and signoff reports the rows as ``ROW/schematic``. The benches ``reset_ndrc2`` and ``reset_ndrc4`` run ``egret loadline --cell NAME --reset`` at every supply and temperature of the reset row, at tt and ss.

Currents and figures
--------------------

In each input state the pull-up current is the current that the VBIAS source delivers, because only MC1 and MC2 connect to it. The NDR current is the pull-up current plus the current that the source on x delivers. The NDR curve, its peak and its valley are taken from the state with every input low, where both core PMOS are off. The peak is the first local maximum and the valley the least current after it. A curve with no peak, or one that still falls at VDD, stops the run with an error.

.. list-table::
   :header-rows: 1

   * - figure
     - taken as
     - input state
     - limit
   * - peak_ratio
     - I_peak over the largest pull-up current between 0 V and V_peak
     - the mixed state with the largest such current
     - at least 1.25
   * - hold_ratio
     - pull-up current at V_valley over I_valley
     - the mixed state with the least such current
     - at least 1.25
   * - set_ratio
     - least ratio of the pull-up current to the NDR current from 0 V to V_valley
     - every input high
     - at least 1.25
   * - reset_ratio
     - least ratio of the NDR current to the pull-up current from 0.1 V to H1
     - every input low
     - at least 100
   * - buffer_margin
     - the lesser of V_M − L2 and H2 − V_M
     - L2 in the state of peak_ratio, H2 in the state of hold_ratio
     - at least 0.1 V

H1 is the highest point at which the pull-up current of the all-high state meets the NDR current. L2 is the lowest stable crossing below the peak, H2 the highest above the valley, and V_M the switching threshold of the first buffer inverter (MB1N and MB1P), where its output equals x. The bench prints the input state that it used for each figure. Taking hold_ratio and H2 in the state with the least pull-up matters: in egret_ndrc4_x1 the pull-up with one input high is much weaker than with three high, and a bench that took the strongest state would pass a cell that loses its high state (finding 7 of ``doc/design_review.rst``).

Reset over the operating range
------------------------------

The cells are meant to reset at every supply from 1.08 to 1.32 V and every temperature from -40 to 125 °C with typical, slow and fast devices. The ``[reset]`` row of ``benches/loadline.toml`` runs the input sequence at every crossing of tt, ss and ff with 1.08, 1.2 and 1.32 V and -40, 25 and 125 °C, with the biases at their fractions of VDD. A reset is the time from the middle of the last falling input edge to x falling through V_peak of that crossing, taken in each vector that every input falls into with Q high. V_peak is used and not V_valley because the NDR current is least near the valley on both sides of it, so x has passed the valley only once it is below the peak.

.. list-table::
   :header-rows: 1

   * - row
     - limit
   * - wrong vectors of the 2 ns sequence
     - none
   * - every reset
     - at most 1 ns, half a vector

Every run of the sequence takes time steps of at most 5 ps. The last vector runs on for 10 ns. A reset that takes longer is timed again in a run of the same step that goes on for up to 2 us and stops once x falls through V_peak, and the bench fails if x is still above V_peak after 2 us.

Corners and bias
----------------

The specification binds tt (1.2 V, 25 °C) and ss (1.08 V, 125 °C). The study adds ff (1.32 V, −40 °C), sf and fs (1.2 V, 25 °C), which are defined in ``benches/loadline.toml``. Each bias is one fraction of VDD, the same at every corner and for both cells, so that one bias generator can serve the family. VINV and VBIAS never exceed VDD, because every PMOS sits in the VDD-tied NWell.

Results
-------

The bias fractions are VNMOS 0.65, VINV 1.0 and VBIAS 1.0 of VDD, so VINV and VBIAS are at VDD at every corner and VNMOS is 0.78 V at tt. The sizes were found by a search over widths and the three fractions at all five corners, run with scratch scripts that are not part of the project. The search aimed at about 10% over each ratio limit and 0.03 V over the buffer margin, so that extraction keeps the rows met, and it also required the input sequence to switch and hold at all five corners. Both cells share the core, the NDR and the buffer: MC1 3.0 um, MC2 1.46 um, NMOS1 0.17 um, PMOS1 2.58 um, NMOS2 1.39 um, PMOS2 2.91 um, and a first buffer inverter of 1.7 and 2.52 um. The preprocessing differs: egret_ndrc2_x1 has 0.38 um input PMOS and 0.415 um input NMOS, egret_ndrc4_x1 0.225 and 0.15 um. ``reports/loadline.md`` lists every device. The widths add up to about 19.6 um in each cell.

The reset, not a load-line figure, set most of these sizes. When every input falls, x must pass the valley, where NMOS2 and PMOS2 both conduct below threshold (the valley current is 0.2 to 2 uA), and g pushes charge back into x as it rises. With the first trial sizes every DC figure was nearly met, but at tt x stayed at the valley for more than 2 ns, and Q rose again in the next mixed vector. The reset is fastest with VINV at VDD, NMOS1 near its least width and PMOS1 about 15 times wider, wide NMOS2 and PMOS2, and the first buffer inverter's capacitance on x. None of the five figures of the specification measures this, which is why the reset row exists.

Every figure meets its row at all five corners on the schematics. The table gives the least value over the five corners and the corner where it occurs, from the run named in ``reports/loadline.md``.

.. list-table::
   :header-rows: 1

   * - figure
     - egret_ndrc2_x1
     - egret_ndrc4_x1
   * - peak_ratio
     - 1.664 (sf)
     - 1.385 (sf)
   * - hold_ratio
     - 152.9 (ff)
     - 88.1 (sf)
   * - set_ratio
     - 1.420 (fs)
     - 1.429 (fs)
   * - reset_ratio
     - 274 (ss)
     - 313 (ss)
   * - buffer_margin
     - 0.213 V (sf)
     - 0.148 V (sf)

The input sequence switches and holds correctly at tt and ss in both cells.

Both cells fail to reset within a vector with slow devices below 125 °C (except at 1.32 V and 25 °C) and with typical devices at -40 °C up to 1.2 V. The reset row is unmet at 19 of its 54 points. At ss, 1.08 V, -40 °C the valley current is 0.34 nA, and x stays above V_peak for 790 ns in egret_ndrc2_x1 and 822 ns in egret_ndrc4_x1. The sequence goes wrong at -40 °C with slow devices at every supply and with typical devices up to 1.2 V, and at 25 °C with slow devices up to 1.2 V. With fast devices every reset is within 0.5 ns except at 1.08 V and -40 °C (1.11 and 1.23 ns). The valley lies between the switching of the NDR inverter, near VINV/2 plus half the threshold difference of NMOS1 and PMOS1, and the turn-on of PMOS2, whose threshold rises with its reverse body bias from the VDD-tied NWell. With cold, slow devices at 1.08 V the inverter switches before PMOS2 conducts, and in that gap both NMOS2 and PMOS2 are below threshold. The valley current then spans five decades over the range (0.34 nA to 32 uA at ff, 1.32 V, 125 °C), while the pull-up that must exceed it at the hot, fast end varies by only a few times. Widths, channel lengths and bias fractions within the structure of the cell moved the cold, slow valley current by at most a factor of about 70, which is still short by more than an order of magnitude: about 1.5 uA is needed to move 15 fF on x by 0.1 V in 1 ns. The figures are in the reset table of ``reports/loadline.md``. The static supply current at tt is 24 uA with every input low and 198 to 408 uA otherwise (0.24 to 0.49 mW), several times the 0.1 mW that a first simulation of the plan gave for a mixed state. This is the cost of a peak current of 455 uA, which the core PMOS must overcome to set the cell.

Checks of the bench
-------------------

``cargo test`` runs the figure picker on synthetic piecewise-linear curves, on which the five figures, L2, H2 and H1 are known in closed form. The curves give the largest and least mixed states in both orders and place the buffer threshold once nearer L2 and once nearer H2, so that each side of buffer_margin is the smaller in one case. Other curves land each figure 1% inside and 1% past its row, with the rows read from the specification, and a further one has a least pull-up that fails hold_ratio while the largest passes. Curves with no peak or no valley and garbled or truncated sweep files must stop the run.

The reset timer is tested on a synthetic x whose falls through V_peak are known: both reset vectors of a two-input sequence, a reset that misses its vector, and a last reset that needs the tail. The row is judged with resets 0.01 ns inside and past its limit in both orders, with a wrong vector and with a missing time, and a ``[reset]`` row with a missing, empty or garbled entry, an unknown process or a limit longer than a vector must stop the run.

``tests/loadline.rs`` runs the bench as signoff would, on the schematic, on a netlist without the node x and on one with a device of no model, and with no ``SIGNOFF_`` variables, and the reset bench at tt, at ss, 1.08 V, -40 °C (where the time comes from the long run) and without x. It also runs ``egret loadline --cross-check egret_ndrc2_x1``, which sweeps the schematic at tt and sets the sweep beside second ngspice runs, each in its own folder:

.. list-table::
   :header-rows: 1

   * - quantity from the sweep
     - second simulation
     - agreement
   * - I_peak and I_valley
     - a current ramp into x of the NDR alone (NMOS1, PMOS1, NMOS2 and PMOS2 cut out of the schematic), where x jumps
     - 2%
   * - static current with every input low and every input high
     - operating point of the whole cell
     - 1%
   * - pull-up current at V_peak and at V_valley, in the state of peak_ratio
     - operating point of the whole cell with x held by a voltage source, read through zero-volt sources in series with the drains of MC1 and MC2
     - 2%
   * - time of the last reset of the sequence at tt
     - ngspice's own measure of the same edge and crossing, in a run at a quarter of the time step (1.25 ps)
     - 2%
   * - switching threshold V_M of the first buffer inverter
     - operating point of MB1N and MB1P alone, cut out of the schematic, with the input tied to the output
     - 2%

The study runs the same checks on both cells at tt and lists them in ``reports/loadline.md``. Note that the pull-up is simulated a second time only in the state of peak_ratio. The all-high and all-low pull-up currents that set_ratio and reset_ratio use are read from the same VBIAS source in the same sweep and have no second simulation of their own.
