Cell generator
==============

``egret gen`` builds a cell from its schematic and recipe in three steps. It folds every device into fingers that fit its row, places the fingers and routes the placement, both with CP-SAT (doc/cpsat.rst). The layout is then written as GDS with the PDK's layer numbers, and the LEF is written from the same shapes.

Placement
---------

The placement model gives every finger a row, a slot and an orientation, and every gate an x position in 5 nm steps. Neighbours whose facing terminals are on one net share diffusion at the contacted (0.51 um) or uncontacted (0.31 um) pitch, 0.43 um where the Activ width steps, and other neighbours are 1.02 um apart. A gate of the other row is either at the same x and on the same net, or at least Gat.a plus Gat.b away. Every gate keeps room for its poly pad, either centred or to one side. The fingers of one device are identical, so they are held in their schematic order from left to right, which removes the equal placements that only swap them. A recipe can fix the order of the devices in each row (its ``[placement]`` table).

The objectives are minimised in turn, one CP-SAT call each, as the router's are:

.. list-table::
   :header-rows: 1

   * - objective
     - counts
   * - sites
     - the width of the cell, from the least width not yet given up
   * - misaligned
     - the gates that no gate of the same net faces in the other row
   * - wirelength
     - the x span of every signal net with two or more fingers, in 5 nm units
   * - balance
     - the difference between the slack at the left and right ends of each row
   * - position
     - the sum of the gate positions, so the gates lie as far left as the other objectives allow

A placement is named by its topology: the order and orientation of the fingers of each row, and which neighbours share diffusion. Neighbours whose facing terminals are on one net always share here, so the slot and orientation of every finger give the topology. Each topology is compacted in one way, by the last four objectives, so the x positions follow from the topology and the width. When the routing of a placement fails, its topology is excluded from the next placement call, so a second placement at one width is never the first one shifted. After three topologies at one width the cell widens by a site, up to three sites past the least width placed. A placement call that CP-SAT proves infeasible means that every topology from that width up has been excluded, and the build stops. A first placement call that ends UNKNOWN stops the build, because no placement was found.

Note that two topologies that mirror each other cost the same in every objective, and CP-SAT picks one of them. The recipe of egret_clkbuf_x4 fixes the input inverter at the left end, which keeps the layout that the library was characterised on.

Every call of a cell counts against two budgets in ``[model]`` of ``tech/sg13g2.toml``: 300 CP-SAT calls (``calls_per_cell``) and 200 deterministic seconds (``cpsat_cell_budget``), placement and routing together.

Routing grid
------------

The routing grid follows what the PDK's own cells draw: Metal1 at its least width and space at many heights, over both diffusions.

.. list-table::
   :header-rows: 1

   * - resource
     - positions
   * - Metal1 tracks
     - nine horizontal tracks at y = 0.53 + 0.34·k um (k = 0 to 8), each across the whole cell, at the M1.a plus M1.b pitch; tracks 0 and 8 keep M1.e to the rails
   * - Metal1 columns
     - every diffusion contact column, every gate centre and every Metal2 track (x = 0.48·k), joined along the tracks and from track to track; the columns nearest the rails also join the rails
   * - pad places
     - on tracks 3 and 4, a node 0.085 um either side of every gate centre, where a pad clears a neighbour line at the uncontacted pitch by Gat.b
   * - diffusion contacts
     - a column of Cont at 0.34 um pitch, the first 0.15 um inside the rail-side Activ edge (less on a narrow finger); the Metal1 strip over a contact (0.16 by 0.26 um, with M1.c1) holds every track that it overlaps
   * - gate contacts
     - on tracks 3 and 4 (y = 1.55 and 1.89 um), a 0.30 um poly pad with a tab back to its gate and a 0.26 by 0.16 um Metal1 landing, only where the pad keeps Gat.b to other poly, Gat.d to Activ and the cut keeps Cnt.e
   * - gate poly
     - straight lines; neighbouring lines of one net up to 1.02 um apart (a diffusion break: twice the contact extension, Act.b and Gat.a) share a 0.13 um bar on the first gate contact track whose level keeps Gat.d to Activ, so one gate contact serves both, and the bar can pass under a Metal1 column between them
   * - Metal2
     - vertical tracks at x = 0.48·k, with a Via1 node on tracks 1 to 7 and Metal2 between them, open to every net except the supplies; every Metal2 shape lies between y = 0.43 and 3.35 um
   * - pin access
     - a Via1 landing (0.29 by 0.21 um, V1.c1 and V1.c) on a Metal2 track, on tracks 1 to 7

The PMOS fingers are drawn against the top edge of their band (2.11 to 3.30 um) and the NMOS fingers against the bottom edge of theirs (0.48 to 1.33 um), so an NMOS finger is at most 0.85 um and a PMOS finger at most 1.19 um. Wider devices are folded.

Routing model
-------------

Every node carries at most one net, and a wire or via carries the net of both its ends. Every net whose diffusion, gate or pin needs wire is connected as a tree: one node of its first terminal is its root, and every other node of the net hangs from a neighbour with a smaller depth label. The supplies hang from their rails. Every diffusion holds at least one contact, in one unbroken column, every poly group at least one gate contact, every signal pin at least one Via1 landing on a Metal2 track, and every bias pin some Metal2.

Every rule that a routing shape can break is a constraint between candidate shapes. Shapes of different nets closer than M1.b, M1.e, M2.b or M2.e never coexist. Shapes of one net closer than the space must have a shape of that net that fills the gap, because the gap would be a notch. Cuts closer than V1.b or Cnt.b and poly pads closer than Gat.b never coexist. The Metal1 and Metal2 area of each net must reach M1.d and M2.d, counted on disjoint pieces so that the count never exceeds the drawn area. Nothing is checked after the solve. signoff's DRC judges the result, and a layout that it rejects is a fault of the model.

The objectives are, in order, the fewest Via1 and Metal2 shapes, the most diffusion contacts, and the least wire. One CP-SAT call takes the first two together, each Via1 or Metal2 shape weighing more than all contacts, and a second call takes the wire length under a shorter limit (``cpsat_wire_limit``), since it only tidies a routing that already meets every rule.

.. list-table::
   :header-rows: 1

   * - CP-SAT status of the first call
     - outcome
   * - OPTIMAL or FEASIBLE
     - the placement is routed; FEASIBLE marks both objectives not proven optimal
   * - INFEASIBLE
     - the routing model of that topology is proven to have no solution; the topology is excluded
   * - UNKNOWN
     - undecided within the limit; the topology is excluded and the outcome is reported as undecided

The cell report (``reports/cells.md``) lists every topology tried at every width with its outcome, and the value and status of every objective.

Limits of the model
-------------------

Note these limits when you read a result.

* M1.d is held for each net as a whole, not for each Metal1 piece. A net that Metal2 splits into two Metal1 pieces could leave one piece under 0.09 um². No library cell uses Metal2 yet.
* The depth labels that connect each net are a weak relaxation. CP-SAT proves small routings quickly, but a net whose terminals lie 3 um apart can take it more than the limit to connect, so UNKNOWN on a large cell does not mean that the grid is too poor.
* egret_c2_x1 is not routed. CP-SAT proves the routing model infeasible for each of the ten topologies that placement gives from 8 to 11 sites with the recipe's order, which ``tests/cases/gen/misses.toml`` lists. Runs of earlier versions of the model without the recipe's order, and with gate contacts on tracks 2 and 5 as well, found no routable topology up to 13 sites either. Q and ZN each join an NMOS to a PMOS diffusion, so each draws a Metal1 column across the channel, and with the recipe's order A, B and Q must all pass the ZN column. Metal2 runs only vertically, so it cannot carry a net across a column; only the column's own net can leave Metal1 for Metal2 and free the tracks under it. A Via1 landing is 0.21 um high, which leaves 0.155 um to a wire on the next track against M1.b (0.18 um), so a Via1 also closes both neighbouring tracks near its Metal2 track.
* Placement keeps every gate at the least pitch that its topology allows and puts any extra width at both ends of the rows. The wider tries of egret_c2_x1 flip fingers, which turns a shared diffusion into a 1.02 um break, but they leave no more room between gates that share diffusion, so a Metal1 column of ZN or Q never moves onto a Metal2 track or away from a neighbouring gate contact.
* The and-or-invert 2-2 test cell needs 7 sites and six Metal2 and Via1 shapes, where sg13g2_a22oi_1 takes 6 sites. Its three 6-site topologies are proven infeasible, and without the M1.d rows of the model the first of them routes, so the least area of the input pins decides it. The PDK's cells meet M1.d with Metal1 pads of any shape, which the track grid cannot draw.

Generation time
---------------

Each CP-SAT call starts a Python process, which reads the model with CP-SAT's own text reader in about 0.3 s for a model of 8 MB. Reading it with the Python protobuf reader took 7.8 s and was dropped. doc/index.rst gives the generation time of every cell on 2 cores. Placement takes a small part of it: the five placement calls of egret_clkbuf_x4 took 0.03 deterministic seconds together, against 16.8 for its two routing calls, and the five of the first placement of the 20-transistor trial case (17 sites) took 14.4.
