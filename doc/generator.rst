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
     - on tracks 3 and 4 (y = 1.55 and 1.89 um), a 0.30 um poly pad with a tab back to its gate and a Metal1 landing of 0.26 by 0.16 um along the track or 0.16 by 0.26 um across it, only where the pad keeps Gat.b to other poly, Gat.d to Activ and the cut keeps Cnt.e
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

Every rule that a routing shape can break is a constraint between candidate shapes. Shapes of different nets closer than M1.b, M1.e, M2.b or M2.e never coexist. Shapes of one net closer than the space must fill the gap between them with shapes of that net, because the gap would be a notch. The gap is cut into pieces at the edges of the shapes that reach into it, and the net fills it when it owns a shape that covers each piece, so a wire through a node fills the gap of its two neighbours. Cuts closer than V1.b or Cnt.b and poly pads closer than Gat.b never coexist. The Metal1 and Metal2 area of each net must reach M1.d and M2.d, counted on disjoint pieces so that the count never exceeds the drawn area. Nothing is checked after the solve. signoff's DRC judges the result, and a layout that it rejects is a fault of the model.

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
* egret_c2_x1 routes at 10 sites, but not repeatably, so it stays in ``cells/next``. In three full builds at commit d6ede30 the first topology (8 sites, every diffusion shared) was proven infeasible, the three at 9 sites were left undecided, and the fifth, at 10 sites with the diffusion between B2 and A2 broken, routed each time with ZN on Metal2, eight Via1 and Metal2 shapes and a routing objective of 146. The three routings differed. CP-SAT finds this routing only near the 30 deterministic seconds of a call, and five solves of that one model file with 2 workers gave FEASIBLE four times and UNKNOWN once, with different solutions. One solve with 1 worker, which repeats exactly, gave UNKNOWN. One of the three builds also broke M1.b between two drops to the VSS rail, which the model now refuses (design review row 44). The extracted netlist of the 10-site layout passed signoff's lvs, pex, original, logic, liberty and arcs in a scratch run.
* Placement keeps every gate at the least pitch that its topology allows and puts any extra width at both ends of the rows. Extra room between gates comes only from a flipped finger, which turns a shared diffusion into a break.

Generation time
---------------

Each CP-SAT call starts a Python process, which reads the model with CP-SAT's own text reader in about 0.3 s for a model of 8 MB. Reading it with the Python protobuf reader took 7.8 s and was dropped. doc/index.rst gives the generation time of every cell on 2 cores. Placement takes a small part of it: the five placement calls of egret_clkbuf_x4 took 0.03 deterministic seconds together, against 16.8 for its two routing calls, and the five of the first placement of the 20-transistor trial case (17 sites) took 14.4.
