Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the request and the plan. They worked concrete cases through it with hand calculations and short ngspice, KLayout and z3 runs, and reported only faults that they could show with a failing case. Findings 1 to 9 come from that round. Finding 10 came from a later reading of the plan, and nothing was simulated for it. Each fix is part of the plan, and the last column names the test or run that covers it, or the work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The contacted gate pitch is 0.51 um (Gat.a, Cnt.f, Cnt.a), more than one 0.48 um site. With gates on the site grid, parallel fingers sit 0.96 um apart, so egret_inv_x4 would take 9 sites (16.3 um²) against its 10.8864 um² goal, and the two buffers would miss by 40% or more.
     - high
     - Gates are placed in 5 nm steps at 0.51 um contacted and 0.31 um uncontacted pitch. Only Metal2 tracks and pin access points stay on the 0.48 um grid.
     - ``inverters_take_three_and_six_sites`` and ``buffers_fit_their_area_goals`` in tests/generator.rs, and signoff's goals on the four areas in every CI run.
   * - 2
     - The PDK's cells draw the PMOS-row pSD 0.07 um past both edges. An abutment rule that exempts only rails, wells and taps flags every good cell, and pulling pSD back inside breaks pSD.b (0.31 um) next to a PDK cell.
     - medium
     - The pSD band (y = 1.76 to 3.60 um, 0.07 um past each side) belongs to the template and is exempt from the edge clearance.
     - signoff's abutment check on every cell, with PDK neighbours. ``make qa``, where the abutment deck is clean on every built cell, flags ``abutment/metal1_in_clearance`` (Metal1 5 nm inside the clearance) and passes ``abutment/metal1_at_clearance``. ``make qa-kit`` runs the deck on all 84 PDK cells, whose markers are listed with reasons in reports/qa_kit.md. That run counts 71 cells, not 61, that draw the band exactly 0.07 um past both edges.
   * - 3
     - The stock OpenROAD flow deletes buffers that are not dont_touch (egret_buf_x2 and egret_clkbuf_x4 vanish), may resize inverters and buffers input ports, which would drive the bias nets rail to rail. The routed LVS compares against the flow's own netlist and would not notice.
     - high
     - dont_touch on every egret instance and on the three bias nets, DONT_BUFFER_PORTS = 1, and a comparison of the final netlist with the intended one in ``make block``.
     - ``make block-check`` runs ``egret block netlist`` on every routed block, with its tests in tests/block.rs (a removed buffer, a swapped inverter size, an added port buffer, a missing and a garbled file). The fault ``block_buffers_not_kept`` takes dont_touch off the buffers and turns timing-driven placement back on in a copy, and the check fails when remove_buffers removes both egret_clkbuf_x4. signoff's routed check passes on the block's items. See doc/block.rst.
   * - 4
     - When z3's optimiser runs out of rlimit before proving the optimum it answers unknown, even with a usable model, and when it runs out earlier it prints an error line, exits 1 and reports objective 0. The first plan failed on unknown and would have read the error as width 0.
     - medium
     - Each objective is solved by plain check-sat calls under a tightening bound, each with its own rlimit. Only a literal sat with a parsed model is accepted, the last such model is kept and marked not proven minimal, and an error line, a non-zero exit or unparsed output fails the build.
     - The z3 tests in src/smt.rs covered this until placement moved to CP-SAT and z3 was removed. Placement now reads CP-SAT's statuses as routing does: ``captured_optimal_placement_reads_back``, ``feasible_width_is_not_proven``, ``infeasible_placement_leaves_no_topology``, ``unknown_placement_fails`` and ``bad_placement_responses_fail`` in src/place.rs, and the response tests of src/cpsat.rs.
   * - 5
     - The z3-solver version was not pinned, and z3 4.13.3 is also on ``PATH``. Another z3 can choose a different placement of equal cost, so the rebuilt check fails on a landing that changed nothing.
     - medium
     - z3-solver is pinned in requirements.txt and installed into the project's venv, the generator calls that binary by path and fails when its version differs from the pin.
     - z3 is removed, and ortools is pinned in its place, checked by the script and by the generator: ``versions_must_match_the_pin`` in src/cpsat.rs, ``other_ortools_pin_fails`` and ``two_builds_give_equal_views`` in tests/generator.rs, and signoff's rebuilt check on the LEF.
   * - 6
     - The generator keeps every QA rule by construction, and a copied schematic moves the deck's reference with it, so a copied cell built from source cannot break a rule and the faults would never be caught. The decks also read the template from the generator's own file, so an error there passes both.
     - medium
     - Each copied cell is a KLayout script that makes one edit to a copy of the built GDS, with a second script just inside the limit. The faults run the same scripts on the product's GDS. The decks take site, rails and tracks from the PDK's LEF and the platform copy.
     - For pin_grid and abutment: the cases in tests/cases/pin_grid and tests/cases/abutment run by ``make qa`` (each past-limit copy flagged, each near miss clean), the sign-off faults ``qa_pin_grid`` and ``qa_abutment``, and ``make qa-kit``. The decks read the site and rails from the PDK's cell LEF, the tracks from its technology LEF, the rules from its JSON rule table and the template NWell and implants from sg13g2_inv_1. The bias_rail and ratio decks bring theirs.
   * - 7
     - hold_ratio and the H2 side of buffer_margin were taken in the mixed input state with the most pull-up current, which is their best case. In egret_ndrc4_x1 at ss the pull-up with one input high is 1/1.9 of that with three high (1/2.4 at sf), so a passing row can hide a cell that drops Q.
     - medium
     - The bench sweeps every mixed state. peak_ratio and L2 use the largest single-PMOS current, hold_ratio and H2 the least, and the bench prints the state it used.
     - ``egret loadline`` sweeps every input state, and ``takes_the_largest_and_the_least_mixed_state_in_either_order`` and ``least_state_fails_hold_where_the_largest_passes`` in src/loadline.rs test the picker. signoff's load-line benches hold both schematics to the rows at tt and ss, and reports/loadline.md gives the figures at tt, ss, ff, sf and fs with the state of each. In egret_ndrc4_x1 the largest state is three inputs high and the least is one input high at every corner.
   * - 8
     - Cell Metal2 tracks at x = 0.24 + 0.48·k are half a pitch off the block's tracks. A 0.2 um bias pin between two block tracks blocks both, with 0.04 um left against M2.b (0.21 um).
     - low
     - Cell Metal2 tracks at x = 0.48·k, block tracks at offset 0 and the core origin on the 0.48 um grid.
     - Partly. ``egret block access`` in ``make block-check`` counts the Via1 access points that the router used on egret signal pins, with tests in tests/block.rs (a point 5 nm off a track fails, one on a track passes). Every signal pin holds a Via1 landing centred on a Metal2 track, and in the block all 48 access points are on a track (three on pin A of egret_inv_x1 were 0.09 to 0.13 um off before the pins had landings). Bias pins are not in the block yet.
   * - 9
     - The Monte Carlo cost depended on an unstated vector time and step. One sequence of egret_ndrc4_x1 took 1.26 s at a 100 ps step and 102 s at 1 ps, and a sweep of all its hold states needs 37 vectors. With 200 samples of two cells this alone could exceed 60 minutes on 2 cores.
     - medium
     - 2 ns vectors, breakpoints at input edges, a step of at most 20 ps, about 16 vectors for egret_ndrc4_x1, one thread a run, and a Monte Carlo line of its own in the CI budget.
     - Not covered yet. The Monte Carlo bench's first full run fills its line of the measured CI table.
   * - 10
     - A hold state that is lost slowly counts as correct. In egret_ndrc4_x1 with Q high and one input high, a sample whose pull-up at the valley is 0.5 uA below the valley current has no stable high state, but with about 10 fF on x it takes about 3 ns to fall. A 2 ns vector ends before the loss, and the next vector hides it.
     - medium
     - Every hold vector lasts at least 20 ns and Q is checked at its end. The 20 ps step limit applies only around input edges.
     - Not covered yet. The Monte Carlo bench brings it.

Two observations were not faults. An NDR cell draws about 0.1 mW of static power in a mixed input state, which the datasheet will give for every input state. Characterisation at a 10 ps step was within 0.4 ps of a 0.5 ps step on the PDK's inverter, well inside the 2 ps floor of the arcs check.

Review of the generator change
------------------------------

The first generator could not route a cell of more than four transistors, so the routing grid was made richer, and that change was reviewed in the same way by one reviewer who read only the request and the plan. Findings 11 to 15 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - With the diffusion edges at y = 0.59 and 3.195 um, the widest devices leave 0.62 um between the rows, and the PDK's 0.74/1.12 um widths leave 0.745 um. Two staggered poly pads need about 0.92 um, so the gates of a series stack at 0.31 um pitch cannot both hold a contact. The PDK's sg13g2_a22oi_1 draws its diffusions from 0.48 um and to 3.30 um, which leaves 0.96 um.
     - high
     - The diffusion edges may move to 0.48 and 3.30 um as in the PDK's cells. Where the widths leave less than 0.92 um, pads go past the ends of the stack or the inner gate sits at least 0.395 um from its neighbours.
     - Partly. The template has the PDK's edges and the bands of finding 20, gate contacts sit on tracks 3 and 4 (1.55 and 1.89 um), and the placement leaves a gate either (pad + Gat.b + Gat.a) / 2 to both neighbours or a pad plus Gat.b to one. ``kit_topologies_keep_the_kits_widths`` in tests/generator.rs builds the NAND2 in the kit's 4 sites. The and-or-invert 2-2 takes 7 sites against the kit's 6, a listed miss in tests/cases/gen/misses.toml (pending row aoi22_width). egret_c2_x1 does not route yet: CP-SAT proves every topology that placement gave from 8 to 11 sites infeasible, and it is a listed miss in tests/cases/gen/misses.toml.
   * - 12
     - Widening does not converge. Placement knows neither contact room nor tracks, so it picks the same stacks at every width, and an unroutable grid usually ends as unknown, not unsat. At 0.2 to 3.3 million rlimit units a second, egret_ndrc4_x1 could take 16 minutes.
     - high
     - Gate-contact room and bias-track alignment are placement constraints, and a routing failure becomes a placement constraint before the cell is widened. unsat proves a width unroutable, unknown leaves it undecided and reported. Each cell has a total rlimit budget, and bounds are found by bisection.
     - Partly. A topology whose routing is infeasible or undecided is excluded, the cell widens after three, every outcome goes into the cell report, and a cell stops after 300 CP-SAT calls or 200 deterministic seconds, placement and routing together. Each objective is one CP-SAT call, with no bisection. CP-SAT proves a topology unroutable where z3 answered unknown. An infeasible routing adds no constraint beyond the excluded topology, which is not enough for egret_c2_x1. doc/index.rst gives the generation time of each cell on 2 and 8 cores.
   * - 13
     - A bias pin that ends at a rail band edge is 0 um from the Metal2 of a block's power-grid via stacks (M2.b is 0.21 um). A bias strap can hold a Via1 on a track only if a track lies within 0.095 um, which placement ignored.
     - medium
     - Bias pins lie between y = 0.43 and 3.35 um, and bias columns are held within 0.095 um of a track by the placement model.
     - Partly. Bias nets use Metal2 on a track, between y = 0.725 and 3.055 um, and never a rail. ``listed_misses_still_miss`` in tests/generator.rs checks the bias pins of the 20-transistor trial case once it builds; today it is a listed miss. Bias columns are not yet held near a track.
   * - 14
     - A density target of 1.25 times the PDK's sites allowed egret_buf_x2 at 6 sites (10.89 um²), which fails its locked goal of 9.072 um², and 11 sites for egret_c2_x1 assumed a stagger that finding 11 ruled out.
     - medium
     - The plain cells keep their locked goals (the PDK's sites exactly). PDK topologies get 1.25 times, and egret_c2_x1 about 0.94 sites a transistor (12 sites).
     - signoff's goals on the areas of the four plain cells, and ``buffers_fit_their_area_goals`` in tests/generator.rs. egret_c2_x1 follows with its cell.
   * - 15
     - With no DRC pass of the generator's own, every rule that the layout can break must be a model constraint, yet Act.c, V1.b, M2.c, M2.c1 and M2.d were missing from the rule table. A Metal2 stub at one Via1 (0.058 um²) breaks M2.d (0.144 um²).
     - medium
     - The missing rules are added, and the generator refuses to draw on a layer whose width, space, enclosure and area rules are not all in the table. New cells get the sign-off's drawn checks before they land.
     - The rules are in tech/sg13g2.toml, each equal to the PDK's rule table (``rules_equal_the_kit_table`` in src/tech.rs). ``table_without_m2_d_refuses_metal2`` and ``refusal_names_every_layer_and_rule`` in src/tech.rs check the refusal. The CP-SAT routing model keeps M1.b, M1.e, M2.b, M2.e, V1.b, Cnt.b and Gat.b between candidate shapes (``different_nets_keep_m1_b`` in src/route.rs, a case on the limit and one 5 nm inside it) and M1.d and M2.d on each net, and draws Metal2 over each Via1 with M2.c1 above and below. ``crossing_nets_need_metal2`` routes two crossing nets with Metal2 where Metal1 alone is proven infeasible. No built cell draws Metal2 yet, so signoff's DRC has not judged these constraints.

Findings from the work
----------------------

These faults were not found by a review of the plan. Each was found while building, and each row names how it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - z3 4.15.4 is not deterministic on the generator's queries under load. A plain ``(check-sat)`` runs z3's tactic for the logic, whose sub-tactics stop on wall-clock timers. The first routing query of egret_clkbuf_x4 at 7 sites, run 16 times at once with the same seeds and rlimit, gave sat with two different models in 4 runs and unknown ("canceled") in 12. A build of the characterisation work gave a LEF of egret_clkbuf_x4 that differed from the committed one, and one build stopped because the first call answered unknown. Another query gave sat after 6.75 million rlimit units when run alone and unknown at the 20 million limit when three copies shared one core. The plan's claim that a fixed seed and rlimit make the layout independent of the machine did not hold.
     - high
     - Every query ends with ``(check-sat-using smt)``, the SMT core without the timed tactics, and selects the older arithmetic solver (``smt.arith.solver 2``), with which egret_clkbuf_x4 still routes at 7 sites within the rlimit. The four cells kept their widths, and egret_clkbuf_x4 had 9 empty contact spots (not proven minimal) where it had 14. One new layout of egret_inv_x4 had two gate contacts of one gate closer than Cnt.b, which signoff's DRC found, so the routing model now keeps Cnt.b between any two gate contacts.
     - z3 is removed. While it placed and routed, ``routing_query_gives_one_model_under_load`` in src/smt.rs ran a routing query of egret_clkbuf_x4 three times per core at once and required equal answers. On CP-SAT the same is held by ``one_model_gives_one_answer_under_load`` in tests/cpsat.rs and ``routing_query_gives_one_answer_under_load`` in src/route.rs, with the exception in row 42.
   * - 17
     - The load-line sweep of x in 5 mV steps gave the NDR valley of egret_ndrc2_x1 at tt as 0.74 uA at 0.730 V. The valley is a sharp corner where g switches (1.26 uA at 0.725 V, 3.43 uA at 0.735 V), and the NDR alone, driven by a slow current ramp, left its high branch at 0.61 uA, 17% lower. hold_ratio divides by the valley current, so it read 17% high.
     - medium
     - ``egret loadline`` sweeps x again around the peak and the valley, 10 mV either side in 10 uV steps, every input low, and takes both points from the finer curve. The sweep now gives 0.615 uA and the ramp 0.615 uA.
     - ``ramp_agrees_with_the_sweep`` in tests/loadline.rs (the current ramp on the NDR alone, within 2% of both points) and ``finer_points_move_the_valley`` in src/loadline.rs.
   * - 18
     - The five load-line figures do not measure the reset. With the first trial sizes of the NDR cells every figure was nearly met at tt, but after every input fell x stayed at the valley for more than 2 ns, because NMOS2 and PMOS2 both conduct below threshold there and g pushes charge back into x as it rises, and Q rose again in the next mixed vector.
     - medium
     - The sizes were chosen with the input sequence at all five corners as well as the figures: VINV at VDD, NMOS1 near its least width, PMOS1 about 15 times wider, wide NMOS2 and PMOS2, and the first buffer inverter's capacitance on x.
     - The sequence of ``egret loadline`` at tt and ss, and the reset row over the operating range (row 51).

Review of the CP-SAT generator change
-------------------------------------

The second generator still could not build egret_c2_x1, so the routing grid was rebuilt on what the PDK's own cells draw and the router moved to OR-Tools CP-SAT. One reviewer who had no part in the change read only the request and the plan and worked cases by hand, with KLayout on the PDK's rows and small CP-SAT runs. Rows 16 to 18 came from the work, so these are numbered from 19.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - Excluding a placement by its coordinates wastes the retries. In a CP-SAT model of four gates in 8 sites, twelve exclusions gave only two gate orders, the others being one order shifted by 5 to 15 nm, so "infeasible" proved only the placements tried.
     - high
     - A placement is named by its topology (row, order, orientation and shared diffusion), an infeasible or undecided routing excludes the topology, and a width is reported unroutable only where every topology tried was proven so.
     - ``second_placement_has_another_topology`` in src/place.rs, on CP-SAT and at one width. reports/cells.md names the topology of every placement tried at every width with its outcome.
   * - 20
     - A gate contact at y = 1.89 um spans 1.81 to 1.97 um, 0.09 um from a PMOS diffusion that starts at 2.06 um (Cnt.e is 0.14 um), and its pad is 0.02 um from the Activ (Gat.d is 0.07 um).
     - high
     - The template fixes the bands: NMOS 0.48 to 1.33 um and PMOS 2.11 to 3.30 um, each finger against its rail-side edge, with gate contacts on tracks 3 and 4 (1.55 and 1.89 um), which keep Cnt.e and Gat.d to both bands.
     - signoff's DRC on every built cell (clean on the four plain cells), ``widest_finger_fits_the_row`` and ``wider_devices_are_folded`` in src/place.rs (an NMOS of 0.86 um and a PMOS of 1.2 um are folded, 0.85 and 1.19 um are not).
   * - 21
     - CP-SAT's answer depends on the order in which the model is written: the same model with its variables declared in reverse gave the mirror placement at equal cost, so a model written from a hash map's iteration would change the views at random.
     - medium
     - Variables and constraints are written in a fixed order, never from a hash map's iteration, and the solve runs with a fixed seed, worker count and interleaved search.
     - ``two_builds_give_equal_views`` in tests/generator.rs (every placement and routing model file and the GDS and LEF of egret_inv_x1 byte-equal from two processes), ``text_is_the_same_for_the_same_model`` in tests/cpsat.rs, ``routing_query_gives_one_answer_under_load`` in src/route.rs (one routing model solved three times per core at once), and signoff's rebuilt check.
   * - 22
     - A Via1 on Metal1 track 0 or 8 puts the M2.c1 end caps of its Metal2 0.165 um from the Metal2 of a block's power-grid via stacks in the rail bands, against M2.b (0.21 um).
     - medium
     - Every Metal2 shape of a cell lies between y = 0.43 and 3.35 um, and tracks 0 and 8 carry no Via1.
     - ``metal2_stays_between_the_rail_bands`` in src/route.rs (every Metal2 node and wire of a frame), and ``inverters_take_three_and_six_sites`` and ``buffers_fit_their_area_goals`` in tests/generator.rs, which check every Metal2 rectangle of the built LEFs. No built cell draws Metal2 yet.
   * - 23
     - The generation budget rested on no measured rate. One deterministic second cost 0.6 to 2 s of wall time on 2 cores, and each call starts Python with ortools in about 1 s.
     - medium
     - A cell has a total routing budget in deterministic seconds (``cpsat_cell_budget``) besides the limit of each call, and the first two routing objectives share one call. The script reads the model with CP-SAT's own text reader, since the Python reader took 7.8 s on an 8 MB model.
     - The generation time of every cell on 2 and 8 cores in doc/index.rst, with the run that made it.

Review of the landed characteriser, load-line study and QA decks
----------------------------------------------------------------

A later review read the landed characteriser, load-line study, QA decks and block, and looked for figures that no test can fail and for limits without a case on each side. Rows 19 to 23 are kept for the review of the CP-SAT generator change, so these are numbered from 24. Each covering test was run against the broken version (the mutation named in the row, applied to a copy and reverted) and failed there.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - buffer_margin picked with ``max`` instead of ``min``, or reset_ratio folded with ``max``, left every load-line test green, because the synthetic curves had no closed-form value for reset_ratio, buffer_margin or H2.
     - medium
     - The synthetic curves give closed-form values of all five figures, L2, H2 and H1, in two sets: one where the L2 side of buffer_margin is the smaller and one where the H2 side is.
     - ``figures_match_the_closed_form`` and ``judges_each_figure_just_inside_and_just_past_its_row`` in src/loadline.rs.
   * - 25
     - The judge test compared each figure with its own value, so a figure judged under another figure's name passed, and one assertion tested a constant.
     - medium
     - Curves that put each figure 1% inside and 1% past its specification row, with the rows read from the specification. The constant is gone.
     - ``judges_each_figure_just_inside_and_just_past_its_row`` and ``least_state_fails_hold_where_the_largest_passes`` in src/loadline.rs.
   * - 26
     - The pull-up current that peak_ratio, hold_ratio and set_ratio divide by, and the buffer threshold of buffer_margin, had no second simulation. Doubling the pull-up or halving the buffer output after the sweep passed every test.
     - medium
     - An operating point of the cell with x held at V_peak and V_valley in the state of peak_ratio (drain currents of MC1 and MC2), and one of the first buffer inverter alone with its input tied to its output, each within 2% of the sweep. The guide's sentence about scratch scripts that are not in the repository is removed.
     - ``operating_points_agree_with_the_sweep`` in tests/loadline.rs, with ``meters_the_drains_of_the_core_pmos``, ``cuts_out_the_first_buffer_inverter`` and ``pull_up_deck_holds_x_in_the_given_state`` in src/loadline.rs. On egret_ndrc2_x1 at tt the two agree to better than 0.01%.
   * - 27
     - Input capacitance taken as charge over twice the swing, or the C·V² subtraction moved to the falling output, left every characteriser test green.
     - medium
     - Synthetic waves with a known supply and input charge on a rising and a falling output, checked against hand values (3.6 fJ and 3 fF rising, -0.3 fJ and 3 fF falling).
     - ``measures_energy_and_capacitance_of_a_rising_output`` and ``measures_energy_and_capacitance_of_a_falling_output`` in src/char.rs.
   * - 28
     - A negative input charge (a sign error) was written as ``capacitance : 0``, because the largest value over the arcs started at 0.
     - medium
     - The fold starts from no value, and a capacitance that is not above zero stops the run with the cell, pin, edge and value.
     - ``refuses_a_capacitance_not_above_zero`` and ``keeps_the_largest_capacitance_in_either_order`` in src/char.rs.
   * - 29
     - The guide did not say how internal energy is split between the edges, and egret_inv_x1 (+4.0 and -0.3 fJ) reads unlike sg13g2_inv_1 (+1.7 fJ on each) at the same point.
     - low
     - doc/characterisation.rst explains the split and the negative fall energy, with the figures and their sources. The split is kept.
     - The split is held by the two energy tests of row 27.
   * - 30
     - The kit-measured column of the PDK comparison was checked against nothing, so a characteriser fault moved the egret and kit-measured columns together and left the report's verdicts unchanged.
     - medium
     - ``egret compare`` fails when a kit-measured figure and the PDK's shipped one differ by more than the stated bound, or when rise and fall come in opposite orders outside the stated band (benches/kit_compare.toml, reasons in doc/characterisation.rst).
     - ``measured_figure_is_held_within_the_bound_of_the_shipped_one``, ``largest_ratio_is_found_in_either_order``, ``rise_and_fall_must_come_in_the_shipped_order``, ``level_rise_and_fall_are_not_ordered`` and their neighbours in src/compare.rs, and ``kit_measured_just_inside_and_past_the_bound``, ``kit_measured_doubled_or_halved_fails`` and ``kit_measured_rise_and_fall_just_inside_and_past_the_band`` in tests/views.rs. A characteriser that doubles every edge figure fails ``make compare`` with 112 faults.
   * - 31
     - Figures that exceed the PDK's by less than the rounding were listed as "1.000 times" (21 lines).
     - low
     - A figure is listed only when the printed values differ and the ratio to three decimals is above 1.000.
     - ``excess_hidden_by_the_printed_digits_is_not_listed`` in src/compare.rs.
   * - 32
     - height and unknown_layer had no copied cell, width, nwell and metal2_off_track were broken only far past their limits, vdd_rail only together with three other categories, and the pSD and nSD exemption, which decides most markers on the PDK's cells, not at all.
     - medium
     - A copied cell just past and a near miss just inside each of these limits, each raising one category only.
     - ``make qa``: the height, width, vdd_rail, nwell, psd_band, nsd and unknown_layer cases in tests/cases/abutment and ``metal2_past_track`` in tests/cases/pin_grid (doc/qa.rst lists them).
   * - 33
     - A random draw of 60 layout edits raised no marker on three that push NWell out past the template at a cell edge (egret_buf_x2 by 0.024 um right and 0.121 um left, egret_clkbuf_x4 by 0.135 um right), because the deck compared only the 0.24 um strip at each edge.
     - medium
     - The deck compares NWell with the template from 0.24 um inside each edge outwards. Seven NWell edges on five PDK cells are now flagged, each with a written reason in reports/qa_kit.md.
     - ``abutment/nwell_buf_x2_right``, ``nwell_buf_x2_left``, ``nwell_clkbuf_x4_right``, ``nwell_past`` and the near miss ``nwell_bump_at_strip`` in ``make qa``, and ``make qa-kit``.
   * - 34
     - A listed case whose script or deck crashed counted as a listed miss, so the run passed.
     - medium
     - A crash fails the case whether or not it is listed.
     - ``listed_case_whose_script_crashes_fails``, ``listed_case_whose_deck_crashes_fails`` and ``listed_case_that_misses_is_a_listed_miss`` in tests/qa.rs.
   * - 35
     - Gate poly bars joined only lines of one net within the contacted pitch (0.51 um), so two gates of one net across a diffusion break each needed a gate contact, and their net a Metal1 run over every column between them.
     - low
     - A bar joins neighbouring lines of one net up to 1.02 um apart, on the first gate-contact level that keeps Gat.d to Activ, and is held to Gat.b against the pads of other nets.
     - ``bar_spans_a_diffusion_break`` in src/route.rs (1.020 um joined, 1.025 um not).
   * - 36
     - The characteriser read every output as a function of its inputs. Q of egret_c2_x1 holds when A and B differ, so no function describes it, and neither its state-dependent arcs nor its held states could be written.
     - high
     - ``kind = "c-element"`` in the recipe. The cell is written with a statetable whose internal node IQ the output names, arcs only where Q switches, each under the ``when`` of the other inputs and with the tables of its one edge, the delay from the input that arrives last, and leakage of the six reachable states.
     - ``switches_where_the_last_input_agrees``, ``reaches_six_states_of_two_inputs``, ``writes_the_c_element_table``, ``picks_the_input_that_arrives_last``, ``picks_the_last_input_in_simulation``, ``measures_the_switches_of_a_sequence`` and ``leakage_covers_every_reachable_state`` in src/sequential.rs, and ``c_element_liberty_has_its_statetable_and_arcs``, ``c_element_delays_hold_with_a_quarter_time_step`` and ``c_element_leakage_matches_an_operating_point`` in tests/char.rs.
   * - 37
     - A netlist that switches Q where the table holds it (an AND gate in the C-element's place) would still have given full tables.
     - medium
     - Every sequence steps through the held edges and stops on a crossing of 50 % or a drift of more than 2 % of VDD, and each leakage operating point must keep its Q level.
     - ``refuses_an_output_that_switches_where_the_table_holds`` and ``writer_refuses_an_arc_in_a_held_state`` in src/sequential.rs, and ``c_element_that_is_an_and_gate_fails`` in tests/char.rs.
   * - 38
     - A statetable with a missing, doubled or garbled row would have been written as it stood.
     - low
     - The rows are parsed and must cover every state exactly once.
     - ``refuses_a_missing_or_doubled_row`` and ``refuses_garbled_rows_and_names`` in src/sequential.rs.
   * - 39
     - The model of egret_c2_x1, a sequential UDP, switched Q when A and B swapped in one time step (steps 20 and 25 of tests/cases/c2/c2_tb.v under Icarus Verilog), where the schematic holds Q. Split assignments failed at eight more steps.
     - medium
     - ``egret verilog`` writes the model from the recipe's next state, checked against the Liberty statetable, as a combinational UDP with Q fed back through a 1 ps inertial delay, so the second change of a swap cancels the event of the first. Each ``when`` arc becomes a state-dependent path.
     - ``c_element_model_passes_its_testbench`` and ``c_element_model_matches_the_schematic_bench`` in tests/views.rs, ``verilog_writer_takes_the_c_element_liberty`` in tests/char.rs, steps 28 to 31 and 34 to 37 of c2_tb.v, and ``wrong_swap.v`` in tests/cases/c2/run.sh.
   * - 40
     - ``fixtures_match_pinned_ortools`` compared the whole response of the knapsack case, whose ``solution_info`` names the worker that found the solution. It read ``default_lp`` in 12 and ``no_lp`` in 8 of 20 runs with the same seed, and a CI run failed on it.
     - low
     - The test compares every line but the clock times and, in a solved response, ``solution_info``. The generator reads that field only into the error of an invalid model, whose text is still compared.
     - ``fixtures_match_pinned_ortools`` in tests/cpsat.rs.
   * - 41
     - Mirror topologies tie on every placement objective, and z3 and CP-SAT chose opposite ones for egret_clkbuf_x4, so moving placement to CP-SAT would have changed its committed views for no gain.
     - low
     - The recipe of egret_clkbuf_x4 gives a row order that puts the input inverter at the left end. A new last placement objective, the sum of gate positions, makes the compaction of each topology one fixed choice.
     - signoff's rebuilt check on the LEF, Liberty and Verilog (byte-equal after the move).
   * - 42
     - CP-SAT with 2 workers and interleaved search does not always give one answer. The routing call of the and-or-invert 2-2 test cell at 7 sites (topology 5) gave two different OPTIMAL solutions of objective 183 in four runs of one model and parameters file, so two builds of that cell gave different LEF. The four library cells were byte-equal in three builds each.
     - medium
     - Open. A run with one worker, or a solution hint from the previous answer, would be tried next.
     - None yet (pending row cpsat_repeatability).
   * - 51
     - With slow devices below 125 C the valley current collapses (0.34 nA at ss, 1.08 V, -40 C) and x needs 790 ns to reset.
     - high
     - Open after three sizing attempts.
     - Signoff rows ``ndrc2_reset_time``, ``ndrc4_reset_time``; ``reset_agrees_with_a_second_run``.
   * - 52
     - The time step followed the input ramp up to 20 ps, so egret_buf_x2's 36 ps output edge at 0.001 pF read 11 % long.
     - medium
     - The step follows the fastest output edge that the load allows.
     - ``buffer_transitions_hold_with_a_quarter_time_step`` in src/char.rs.
