egret
=====

egret is a standard-cell library for the IHP SG13G2 PDK. Its central cells are Muller C-elements built on a MOS-NDR device, after "Fast and Area Efficient Multi-Input Muller C-Element Based on MOS-NDR" (Núñez, Quintana and Avedillo), re-sized for 1.2 V sg13_lv devices. These cells carry bias nets and ratioed stages, which the PDK's own DRC and LVS decks do not check, so the library comes with KLayout QA decks that add those rules. A few plain cells sit beside the nearest cells of sg13g2_stdcell and share their rows.

Every cell is generated from source. The egret tool reads a hand-written schematic (``cells/NAME.spice``) and a recipe (``cells/NAME.toml``), places and routes the transistors by solving constraint models with CP-SAT, and writes GDS and LEF. The command ``signoff`` then judges the built library against the specification.

Building and testing
--------------------

You build the library from the repository root with::

    make

This creates the venv in ``.venv/`` with the pinned ortools package, builds the tool with cargo and generates every cell in ``cells/`` into ``build/`` (``build/gds``, ``build/lef`` and the cell report ``build/reports/cells.md``). It then extracts every cell with ``signoff extract``, characterises it at tt and ss into ``build/lib/`` and writes its Verilog model into ``build/verilog/`` (see ``doc/characterisation.rst``). The generator calls ``.venv/bin/z3`` by its path, and a z3 of another version is refused, because rlimit accounting and search order change between releases. Every query runs z3's SMT core alone (``check-sat-using smt``) with its older arithmetic solver, because z3's default tactics stop on wall-clock timers and gave different layouts from one source on a loaded machine (finding 16 of ``doc/design_review.rst``).

The router's models are moving to the CP-SAT solver of OR-Tools, which runs as a separate process under the same kind of version pin. ``doc/cpsat.rst`` describes that boundary, its statuses and how its answer depends on the worker count.

You run the tests with::

    make test

This runs ``cargo test``, rebuilds the library, runs the QA decks, characterises the PDK's nearest cells for the comparison and runs ``signoff run signoff/egret.toml``. The last line of the sign-off is its verdict. Only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that every failing item is listed in ``signoff/pending`` with its reason, and ``make test`` still passes. ``SIGNOFF FAIL`` fails ``make test``. The report of the run is ``build/signoff/egret/report.json``.

The LEF, Liberty and Verilog views in ``lef/``, ``lib/`` and ``verilog/`` and the reports in ``reports/`` are committed. After you change a cell, run ``make views`` to copy the built files there, and commit them with the change. The sign-off holds every committed view equal to the one just built.

Cells
-----

The first release contains seven row cells. The two inverters and the two buffers exist now, and the C-elements follow in later issues. The schematic, recipe and Verilog model of egret_c2_x1 are in ``cells/next``, outside the build, until the generator can route it.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - PDK's nearest cell
     - status
   * - egret_inv_x1
     - Y = !A
     - sg13g2_inv_1
     - built
   * - egret_inv_x4
     - Y = !A
     - sg13g2_inv_4
     - built
   * - egret_buf_x2
     - X = A
     - sg13g2_buf_2
     - built
   * - egret_clkbuf_x4
     - X = A, rise and fall balanced
     - sg13g2_buf_4
     - built
   * - egret_c2_x1
     - static 2-input C-element, the reference
     - none
     - planned
   * - egret_ndrc2_x1
     - MOS-NDR 2-input C-element
     - none
     - planned
   * - egret_ndrc4_x1
     - MOS-NDR 4-input C-element
     - none
     - planned

The two buffers are an input inverter driving an output inverter. egret_buf_x2 has the output stage of sg13g2_buf_2 (1.48 um NMOS and 2.24 um PMOS, two fingers each) behind an egret_inv_x1, and takes the five sites of sg13g2_buf_2. egret_clkbuf_x4 has the output stage of sg13g2_buf_4 (2.96 um NMOS and 4.48 um PMOS, four fingers each). Its input inverter has a 0.85 um NMOS and a 1.12 um PMOS. The wider NMOS speeds the rising output, which on the schematic at tt was 5.1% slower than the falling one with a 0.74 um NMOS and is 1.1% slower with 0.85 um. The row ``clkbuf_x4_balance`` of the sign-off holds the larger of the two delays to at most 10% above the smaller at every corner. Its bench, ``benches/clkbuf_balance.sp``, drives the extracted cell with a 0.549 ns rail-to-rail ramp (0.3294 ns from 20% to 80%) into 0.2592 pF, the middle point of the delay table of sg13g2_buf_4, and measures both delays at 50% of the supply.

.. list-table::
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - imbalance
   * - tt, 1.2 V, 25 °C
     - 346.5
     - 340.2
     - 1.85%
   * - ss, 1.08 V, 125 °C
     - 502.6
     - 497.7
     - 0.99%

These figures come from ``signoff sim signoff/egret.toml clkbuf_balance`` at each corner, on the netlist that ``signoff extract`` writes from the layout of commit 80aa7d2. The same point of the characterised tables (cell_rise and cell_fall at 0.3294 ns and 0.2592 pF) gives 346.6 and 340.3 ps at tt, within 0.1 ps of this bench. You run the tests of the bench's measurement with ``cargo test --release --locked --test clkbuf_balance``. They replace the cell with ideal switches into the bench's load, whose delays are ln 2 · R · C, and check the printed delays against that value, a case on each side of the 10% limit, and cells that are garbled, missing, stuck or inverting.

Timing, power and input capacitance of every cell at tt and ss are in ``lib/egret_tt.lib`` and ``lib/egret_ss.lib``, and ``doc/characterisation.rst`` says how they are measured. ``reports/kit_compare.md`` sets each plain cell beside the nearest PDK cell, measured by the same characteriser on the PDK cell's extracted netlist, and lists every figure in which egret is behind. At both corners egret_inv_x1 has the sizes of sg13g2_inv_1 and is within 1% of it in delay and transition, with 2.5% more input capacitance and 1.6% more switching energy. Its input pin carries a Via1 landing on a Metal2 track. egret_inv_x4 is behind sg13g2_inv_4 by up to 4% in the transitions at the smallest load and by about 2% in energy. egret_buf_x2 is faster than sg13g2_buf_2, but its input capacitance is 10% higher, because its input stage is a full egret_inv_x1 (0.74 and 1.12 um) where the PDK cell has 0.64 and 1.0 um, and it leaks 4% more. egret_clkbuf_x4 takes 7 sites against the 8 of sg13g2_buf_4, and its falling output is 9 to 30% slower, which is the price of the balance above. The PDK's shipped Liberty gives delays up to 19% and transitions up to 24% longer than the same characteriser measures on the PDK cell. The extracted netlists carry no wire resistance, which may be part of the cause; the difference was not investigated further. ``egret compare`` fails when the two differ by more than the bound described in Characterisation (Comparison with the PDK).

A C-element drives its output Q to the common value of its inputs once they all agree, and holds Q otherwise. The MOS-NDR cells have three bias pins (VNMOS, VINV and VBIAS) on Metal2, which never touch a rail. The next release adds egret_ndrc8_x1, egret_ndrc16_x1 and a static N-input reference built as a tree of egret_c2_x1.

Template
--------

Every cell shares the row template of sg13g2_stdcell, so egret cells and PDK cells can abut in one row. Coordinates are in um from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - row height
     - 3.78 um
   * - site
     - CoreSite, 0.48 um wide; every cell is a whole number of sites
   * - VSS rail
     - Metal1, y = -0.22 to 0.22
   * - VDD rail
     - Metal1, y = 3.56 to 4.00
   * - NWell
     - y = 1.75 to 4.17, drawn 0.24 um past each side, tied to VDD
   * - substrate tap
     - Activ under the VSS rail, y = -0.15 to 0.15
   * - well tap
     - Activ under the VDD rail, y = 3.63 to 3.93
   * - pSD band
     - PMOS row, y = 1.76 to 3.60, drawn 0.07 um past each side
   * - Metal2 tracks
     - x = 0.48·k
   * - gate pitch
     - 0.51 um contacted, 0.31 um uncontacted, placed in 5 nm steps
   * - NMOS diffusion
     - from y = 0.48, fingers of up to 0.85 um, contacts centred at 0.71 and 1.05
   * - PMOS diffusion
     - to y = 3.30, fingers of up to 1.19 um, contacts centred at 3.07, 2.73 and 2.39
   * - Metal1 tracks
     - nine, at y = 0.53 + 0.34·k, across the whole cell
   * - gate contacts
     - on tracks 3 and 4 (y = 1.55 and 1.89)
   * - Via1 and Metal2
     - Via1 on tracks 1 to 7 where a Metal2 track crosses them, every Metal2 shape between y = 0.43 and 3.35

Signal pins are on Metal1, and each holds the Metal1 landing of a Via1 (0.29 by 0.21 um, as the PDK's Via1_XX) centred on a Metal2 track, so a block's router can drop its via there. Bias pins are on Metal2, on a track. A gate contact on track 3 or 4 keeps Gat.d and Cnt.e to the widest NMOS and PMOS finger. The placement leaves every gate room for its poly pad, and a placement whose routing fails is excluded by its topology before the cell is widened. The pSD band is part of the template and may cross the cell edge, as it does in the PDK's cells. Gates are not on the site grid, because the contacted gate pitch is wider than a site. The generator reads these values from ``tech/sg13g2.toml``, whose rule values are taken from IHP's SG13G2 layout rules.

QA decks
--------

The two MOS-NDR C-elements are sized on their schematics, and ``doc/loadline.rst`` describes the load-line study and its bench. Both schematics meet every load-line row of the specification at tt, ss, ff, sf and fs (``reports/loadline.md``, with a plot in ``reports/loadline.png``), and signoff holds them to the rows at tt and ss. They have no layout yet.

The four plain cells are placed and routed in a block beside the PDK's fill cells with the OpenROAD flow, and signoff's routed check passes on it. ``doc/block.rst`` describes the block, how the flow is kept from changing its netlist, and the checks of its netlist and pin access.

The library's own KLayout decks check what the PDK's decks do not. The pin_grid and abutment decks exist now and run on every built cell in ``make qa``, which fails on any marker. The bias_rail and ratio decks follow with the MOS-NDR cells. The decks, their copied cells and the run on the PDK's cells are described in ``doc/qa.rst``.

CI time
-------

CI runs ``.ci/run`` on every landing. It installs the apt packages, the venv and the Rust crates, checks that the tools of the machine image are on ``PATH``, and runs ``make test``. The whole run must end within 60 minutes on a 2-core machine, and ``.ci/run`` stops ``make test`` when that budget runs out, which fails the run. Each step prints the seconds elapsed since the start.

The budget column gives the plan's estimate on 2 cores. The measured column comes from one run of ``.ci/run`` on a clean clone of commit 4038016 with an empty HOME, held to two cores with ``taskset -c 0,1`` on an eight-core machine on which other generator runs used cores 2 to 5 for part of the time (2026-12-21). The Rust crates were already in the machine's cargo cache for that run, and cargo builds the tool inside ``cargo test``. The run passed in 2226 s with the verdict SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - step
     - budget, 2 cores
     - measured, 2 cores
   * - install (apt, venv, crates)
     - 5 min
     - 39 s
   * - cargo build and cargo test
     - 2 min
     - 585 s, of which the generator tests take 344 s
   * - generate the cells
     - 4 min
     - 137 s (four cells)
   * - characterise at two corners
     - 10 min
     - 78 s (four cells)
   * - QA decks on the built and copied cells
     - included above
     - 326 s
   * - abutment deck on the PDK's 84 cells
     - not in the plan
     - 197 s
   * - PDK comparison (four PDK cells characterised at two corners)
     - not in the plan
     - 84 s
   * - egret_c2_x1 schematic bench and Verilog model
     - not in the plan
     - 34 s
   * - load-line study of the NDR schematics
     - not in the plan
     - 59 s
   * - routed block
     - 8 min
     - 80 s for the flow, and 32 s for the netlists that must stop it
   * - signoff run without Monte Carlo
     - 14 min
     - 551 s, of which the three faults take 462 s
   * - Monte Carlo, 200 samples of each NDR cell
     - 15 min
     - not in CI yet
   * - total
     - 58 min
     - 2226 s

The generator places and routes with one CP-SAT process of 2 workers at a time, so a cell takes about as long on 2 cores as on 8. For the 2-core column each cell was generated alone with ``taskset -c 4,5 target/release/egret gen --out DIR RECIPE`` at commit c1aa815, while egret_c2_x1 ran on cores 6 and 7. For the 8-core column each cell was generated alone on the idle machine, without taskset, at commit 4103503, which has the same placement and routing models. Both are wall times from ``/usr/bin/time``. A cell makes five placement calls for each topology that it tries, one routing call, and a second one when the first has routed it. Each call starts a Python process. The and-or-invert 2-2 took longer on 8 cores than on 2, which design review row 42 may explain: its routing answer is not always the same.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - CP-SAT calls
     - generation time, 2 cores
     - generation time, 8 cores
   * - egret_inv_x1
     - 3
     - 7
     - 12.5 s
     - 13.8 s
   * - egret_inv_x4
     - 6
     - 7
     - 38.4 s
     - 36.1 s
   * - egret_buf_x2
     - 5
     - 7
     - 37.8 s
     - 38.1 s
   * - egret_clkbuf_x4
     - 7
     - 7
     - 75.1 s
     - 71.1 s
   * - all four library cells
     -
     - 28
     - 163.8 s
     - 159.1 s
   * - nand2 (test cell)
     - 4
     - 7
     - 18.8 s
     - 18.4 s
   * - aoi22 (test cell)
     - 7
     - 37
     - 178.9 s
     - 212.2 s
   * - egret_c2_x1
     - none, every topology from 8 to 11 sites proven unroutable
     - 60
     - 340.8 s until it gives up
     - 357.6 s until it gives up

The four library cells in one process (``egret gen --out build`` with their four recipes, as ``make cells`` runs it) took 135 s on cores 4 and 5 at commit 2b0bd80, which has the same placement and routing models, and 157.6 s on the idle machine at commit 4103503.
