QA decks
========

Two of the library's QA rules are KLayout DRC scripts that judge a cell's GDS against the row template: ``decks/pin_grid.drc`` checks that every pin can be reached from a Metal2 track, and ``decks/abutment.drc`` checks that a cell can sit in a row beside any other cell. Both run in KLayout batch mode on one top cell and write their markers to a KLayout report database (``.lyrdb``). The code they share is in ``decks/qa.rb``. You normally run them through ``egret qa``, or ``make qa`` for the whole library.

The decks take every reference from the PDK and never from ``tech/sg13g2.toml`` or any other file of the generator. An error in the generator's template therefore shows up as a marker instead of passing on both sides.

.. list-table::
   :header-rows: 1

   * - reference
     - source
   * - site width, row height, VSS and VDD rail bands
     - the PDK's cell LEF (``sg13g2_stdcell.lef``)
   * - Metal2 track pitch and offset
     - the PDK's technology LEF (``sg13g2_tech.lef``)
   * - spacing rules, Via1 size and enclosures
     - the PDK's JSON rule table (``sg13g2_tech_default.json``)
   * - template NWell and the implant bands that may cross the cell edge
     - measured from the PDK's reference cell ``sg13g2_inv_1``

Running a deck
--------------

Each deck is run from the repository root with every parameter on the command line, for example::

    klayout -b -r decks/abutment.drc -rd input=build/gds/egret_inv_x1.gds -rd cell=egret_inv_x1 \
      -rd report=build/qa/abutment/egret_inv_x1.lyrdb \
      -rd site=0.48 -rd row_height=3.78 -rd vss_rail=-0.22,0.22 -rd vdd_rail=3.56,4.0 \
      -rd metal2_pitch=0.48 -rd metal2_offset=0 \
      -rd rules=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
      -rd reference=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
      -rd reference_cell=sg13g2_inv_1

Both decks accept the same parameter set and read the ones they need. Lengths are in um and must lie on the layout's 1 nm grid.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - read by
   * - ``input``, ``cell``
     - GDS file and the top cell to check
     - both
   * - ``report``
     - report database to write
     - both
   * - ``vss_rail``, ``vdd_rail``
     - rail band as ``low,high`` in y
     - both
   * - ``rules``
     - JSON rule table of the PDK
     - both
   * - ``metal2_pitch``, ``metal2_offset``
     - Metal2 tracks at x = offset + pitch·k
     - pin_grid
   * - ``site``, ``row_height``
     - site width and row height
     - abutment
   * - ``reference``, ``reference_cell``
     - GDS file and cell that the template is measured from
     - abutment

A deck stops with an error, and KLayout exits with status 1, when a parameter that it reads is missing, empty, not a number, off the grid or, for a rail band, not two rising values. It also stops when the input or reference file or its cell is missing, or when the rule table cannot be read or lacks a rule. No report is left behind in that case, because the deck deletes an old report before it starts.

The report's top cell is the checked cell. Every category of the rule is created at the start, so an empty category is still listed. Each marker is one item with one shape (in um) and one text, and the deck also prints each marker and a count per category.

pin_grid
--------

The pin_grid rule keeps every pin on the 0.48 um Metal2 grid, so that the router can reach it.

A Metal2 pin (10/2) must have its centre line on a track. A Metal1 pin (8/2, merged, with the rail pins inside a rail band left out) must hold at least one Via1 access point on a track. An access point is a Via1 of exactly ``V1_a`` centred on a track, with a Metal1 enclosure of at least ``V1_c`` on two opposite sides and ``V1_c1`` on the other two, in either orientation, wholly inside the pin shape. With the PDK's rules that is a 0.21 by 0.29 um rectangle of pin. A pin exactly that size, centred on a track, passes.

.. list-table::
   :header-rows: 1

   * - category
     - flags
     - text
   * - ``metal2_off_track``
     - a Metal2 pin whose centre line is off a track
     - ``pin VBIAS offset 0.050``, the distance from the centre line to the nearest track
   * - ``metal1_no_access``
     - a Metal1 pin with no access point on a track
     - ``pin A offset 0.050``, the least x distance from a track to a legal Via1 centre, or ``offset none`` when no Via1 fits in the pin at all

The pin name is the label (8/25 or 10/25) that lies on the pin, or ``?`` when no label does.

abutment
--------

The abutment rule checks the cell against the row template, so that it can abut a PDK cell or another egret cell on either side.

.. list-table::
   :header-rows: 1

   * - category
     - flags
   * - ``width``
     - a prBoundary width that is no whole number of sites, or no single prBoundary rectangle
   * - ``height``
     - a prBoundary that does not start at x = 0 or does not run from y = 0 to the row height
   * - ``vss_rail``, ``vdd_rail``
     - any part of the rail band (the whole cell width, y from the rail parameter) not covered by Metal1; each uncovered piece is one marker
   * - ``nwell``
     - NWell that differs from the template NWell from the overhang's width inside each side edge outwards; text such as ``NWell missing from template at left edge, x -0.240 to -0.190, y 1.750 to 4.170`` or ``NWell beyond template at right edge, x 1.680 to 1.685, y 1.750 to 4.170``
   * - ``edge_clearance``
     - a shape closer to the left or right edge than half its layer's spacing; text such as ``Metal1 0.085 from left edge at y 0.660 to 0.820, clearance 0.090`` or ``pSD 0.100 past left edge at y 1.760 to 3.600, clearance 0.155``, which names the y extent of the piece
   * - ``unknown_layer``
     - a shape on a layer that the deck has no spacing rule for, because the deck cannot judge it

The template NWell is the NWell band of the reference cell, with its y range (1.75 to 4.17 um) and its overhang past the reference cell's edges (0.24 um on each side). The deck compares the NWell with it from 0.24 um inside each side edge outwards, so NWell past the template's overhang is flagged as well. Such NWell reaches into the neighbour, where it can break NW.b against the neighbour's well or come too close to its NMOS diffusion. Inside the cell, more than 0.24 um from both edges, the NWell is not compared.

A shape exactly half the spacing from the edge passes. The clearance applies on both sides of each edge, so a shape outside the cell is measured as well.

.. list-table::
   :header-rows: 1

   * - layer
     - rule
     - clearance with the PDK's rules
   * - Activ (1/0)
     - ``Act_b``
     - 0.105 um
   * - GatPoly (5/0)
     - ``Gat_b``
     - 0.090 um
   * - Cont (6/0)
     - ``Cnt_b``
     - 0.090 um
   * - Metal1 (8/0) and its pin layer (8/2)
     - ``M1_b``
     - 0.090 um
   * - Via1 (19/0)
     - ``V1_b``
     - 0.110 um
   * - Metal2 (10/0) and its pin layer (10/2)
     - ``Mn_b``
     - 0.105 um
   * - pSD (14/0) and nSD (7/0)
     - ``pSD_b``
     - 0.155 um

These parts of a shape are exempt from the clearance:

* Metal1, its pin layer and Activ inside the rail bands, from x = 0 to the cell width (rails and taps).
* NWell, which the ``nwell`` category judges.
* pSD and nSD inside the y band of a reference cell shape on the same layer that reaches the reference cell's edge, and no further past the edge than that shape. For ``sg13g2_inv_1`` these are the PMOS-row pSD band (y 1.76 to 3.60 um) and the substrate-tap pSD (y -0.18 to 0.18 um), both 0.07 um past each edge. ``sg13g2_inv_1`` draws no nSD, so no nSD is exempt.
* Labels and prBoundary.

Copied cells
------------

The generator keeps both rules by construction, so the decks are proven on copied cells. Each case in ``tests/cases/pin_grid/`` and ``tests/cases/abutment/`` is a KLayout Python script that reads a built GDS, makes exactly one change and writes the result. Edits that several cases share are in ``tests/cases/layout_edit.py``. The first three lines of a case give a title, the built cell it starts from and the categories that the deck must flag, or ``clean`` for a change just inside the limit::

    # Metal1 pin moved 0.05 um off its track
    # source: egret_inv_x1
    # expect: metal1_no_access

A pin_grid case that moves a pin by a known amount also gives, in an ``offset`` line, the worst offset that its comment works out from the pin's coordinates, for example ``# offset: 0.050`` for ``pin_off_track.py``. ``make qa`` runs every case with ``egret qa --cases tests/cases``, which builds each copied cell into ``build/qa/cases/``, runs its rule's deck on it and passes only when the deck flags exactly the categories of the ``expect`` line and, where an ``offset`` line is given, reports that worst offset within 0.5 nm. A case that comes out wrong fails the run unless it is listed, with its reason, in ``tests/cases/qa_misses.toml``. A case whose script or deck fails to run has judged nothing, so it fails the run whether it is listed or not. You can also run one case yourself::

    mkdir -p build/qa/cases
    klayout -b -r tests/cases/pin_grid/pin_off_track.py \
      -rd input=build/gds/egret_inv_x1.gds -rd output=build/qa/cases/pin_off_track.gds

and then run its rule's deck on ``build/qa/cases/pin_off_track.gds`` with the cell named in ``source``.

The input and output may be the same file, which is how the sign-off's fault entries run a case on a copy of the product's GDS.

Each limit has a case just past it, mostly by 5 nm (one step of the layout grid), that flags only its own category, and a near miss at the limit or one step inside it that flags nothing. For ``unknown_layer`` the near miss is a label, which is no drawn shape. The width, height, rail and NWell template limits are exact, and every built cell sits on them, so the built cells that ``make qa`` checks are also near misses of those limits. The three NWell cases on ``egret_buf_x2`` and ``egret_clkbuf_x4`` repeat edits that the deck missed while it compared the NWell only within 0.24 um of each edge.

.. list-table::
   :header-rows: 1

   * - case
     - change
     - expect
   * - ``pin_grid/pin_off_track.py``
     - pin A moved 0.05 um right, offset 0.050
     - ``metal1_no_access``
   * - ``pin_grid/pin_past_access.py``
     - pin A moved 0.485 um left, 5 nm past the track one pitch away, offset 0.005
     - ``metal1_no_access``
   * - ``pin_grid/pin_at_access.py``
     - pin A moved 0.48 um left, one track pitch, so its landing is centred on the track at x = 0
     - ``clean``
   * - ``pin_grid/pin_exact_fit.py``
     - pin A cut to one 0.21 by 0.29 um rectangle centred on a track
     - ``clean``
   * - ``pin_grid/pin_short_fit.py``
     - the same rectangle 5 nm narrower, offset none
     - ``metal1_no_access``
   * - ``pin_grid/metal2_off_track.py``
     - labelled Metal2 pin strap 0.05 um off a track
     - ``metal2_off_track``
   * - ``pin_grid/metal2_past_track.py``
     - the same strap 5 nm off a track, offset 0.005
     - ``metal2_off_track``
   * - ``pin_grid/metal2_on_track.py``
     - the same strap centred on a track
     - ``clean``
   * - ``abutment/boundary_wide.py``
     - prBoundary widened by 0.1 um
     - ``width`` ``vss_rail`` ``vdd_rail`` ``nwell``
   * - ``abutment/width_stretched.py``
     - cell stretched 5 nm at the right edge (1.445 um), with the rails, taps, pSD and NWell that reach the edge
     - ``width``
   * - ``abutment/width_whole_site.py``
     - the same stretch by 0.48 um, to exactly 4 sites
     - ``clean``
   * - ``abutment/height_tall.py``
     - prBoundary top 5 nm above the row height
     - ``height``
   * - ``abutment/height_low.py``
     - prBoundary bottom 5 nm below y = 0
     - ``height``
   * - ``abutment/height_split.py``
     - prBoundary drawn as two boxes that merge to exactly the row height
     - ``clean``
   * - ``abutment/rail_narrow.py``
     - VSS rail 5 nm narrow
     - ``vss_rail``
   * - ``abutment/vdd_rail_gap.py``
     - VDD rail cut at x = 0.72 um with a 5 nm gap
     - ``vdd_rail``
   * - ``abutment/vdd_rail_split.py``
     - VDD rail cut at x = 0.72 um into two boxes that meet
     - ``clean``
   * - ``abutment/nwell_pulled.py``
     - NWell pulled 0.05 um in on the left side
     - ``nwell``
   * - ``abutment/nwell_past.py``
     - NWell 5 nm past the template at the right edge
     - ``nwell``
   * - ``abutment/nwell_buf_x2_right.py``
     - NWell of egret_buf_x2 0.024 um past the template at the right edge
     - ``nwell``
   * - ``abutment/nwell_buf_x2_left.py``
     - NWell of egret_buf_x2 0.121 um past the template at the left edge
     - ``nwell``
   * - ``abutment/nwell_clkbuf_x4_right.py``
     - NWell of egret_clkbuf_x4 0.135 um past the template at the right edge
     - ``nwell``
   * - ``abutment/nwell_bump_in_strip.py``
     - NWell bump below the band, from 0.235 um inside the left edge
     - ``nwell``
   * - ``abutment/nwell_bump_at_strip.py``
     - the same bump from 0.240 um inside the left edge
     - ``clean``
   * - ``abutment/metal1_in_clearance.py``
     - Metal1 stretched to 0.085 um from the left edge
     - ``edge_clearance``
   * - ``abutment/metal1_at_clearance.py``
     - Metal1 stretched to 0.090 um from the left edge
     - ``clean``
   * - ``abutment/psd_band_past_edge.py``
     - PMOS-row pSD 0.075 um past the left edge
     - ``edge_clearance``
   * - ``abutment/psd_band_inside_edge.py``
     - PMOS-row pSD 0.065 um past the left edge
     - ``clean``
   * - ``abutment/psd_band_past_top.py``
     - PMOS-row pSD top 5 nm above its band (y 3.605 um)
     - ``edge_clearance``
   * - ``abutment/psd_band_inside_top.py``
     - PMOS-row pSD top 5 nm below the top of its band (y 3.595 um)
     - ``clean``
   * - ``abutment/nsd_in_psd_band.py``
     - nSD drawn 0.07 um past the left edge where the template allows pSD
     - ``edge_clearance``
   * - ``abutment/nsd_in_clearance.py``
     - nSD box 0.150 um from the left edge
     - ``edge_clearance``
   * - ``abutment/nsd_at_clearance.py``
     - nSD box 0.155 um from both edges
     - ``clean``
   * - ``abutment/unknown_layer_shape.py``
     - 0.20 um square on Metal3 (30/0)
     - ``unknown_layer``
   * - ``abutment/unknown_layer_label.py``
     - label on the Metal3 text layer (30/25), with no shape
     - ``clean``

Note that the widened boundary of ``boundary_wide.py`` also leaves the rails and the NWell short of the new right edge, so that case must flag ``vss_rail``, ``vdd_rail`` and ``nwell`` as well as ``width``. ``width_stretched.py`` moves them with the edge, so it flags ``width`` only.

PDK cells
---------

The template is measured from the PDK, so ``make qa-kit`` also runs the abutment deck on all 84 cells of ``sg13g2_stdcell.gds`` with ``egret qa --kit abutment``. Every marker there is a finding about the PDK or a fault of the deck, and each must have an entry with its reason in ``tests/cases/kit_findings.toml``, matched by cell, category and marker text. A marker without an entry, or an entry whose marker is gone, fails the run. The run writes ``build/reports/qa_kit.md``, a table of every marker with its reason, and ``make views`` copies it to ``reports/qa_kit.md``, which the sign-off holds equal to the rebuilt one.

From ``sg13g2_inv_1`` the deck measures NWell from y = 1.75 to 4.17 um, 0.24 um past each edge, and two pSD bands that may cross the edge, y = -0.18 to 0.18 um (substrate tap) and y = 1.76 to 3.60 um (PMOS row), each 0.07 um past each edge. The PDK draws no nSD in these cells. 68 of the 84 cells are clean, and the width, height and rail categories are empty on every cell. The findings fall into four groups:

* pSD drawn 0.08 to 0.30 um past an edge in 12 cells, against the template's 0.07 um. Every such piece stays inside its band's y range, and every PDK cell and egret cell covers both bands with pSD for at least 0.30 um inside each edge, so in a row the extra pSD lands on the neighbour's own pSD and breaks no rule. It is still off the template, and the deck flags it because exempting it would exempt more than ``sg13g2_inv_1`` draws.
* NWell drawn 0.25 to 0.30 um past an edge, against the template's 0.24 um, at seven edges of ``sg13g2_dlhq_1``, ``sg13g2_nor2b_1``, ``sg13g2_nor2b_2``, ``sg13g2_o21ai_1`` and ``sg13g2_slgcp_1``. Every such piece stays inside the template's y range, so in a row it overlaps the neighbour's own NWell wherever the neighbour draws the band that far inside its edge, as ``sg13g2_inv_1`` and every egret cell do across their whole width. It is still off the template, and the deck flags it.
* The VSS rail of ``sg13g2_nor3_2``, which runs 5 nm past the right edge. It overlaps the neighbour's rail on the same net.
* Two shapes of ``sg13g2_antennanp`` on layer 99/31, the diode recognition layer, which has no spacing rule, so the deck cannot judge them.

71 of the 84 cells draw the PMOS-row pSD band exactly 0.07 um past both edges. Some deviations give no marker. ``sg13g2_buf_1`` and ``sg13g2_inv_16`` draw pSD only 0.065 um past an edge, and ``sg13g2_and2_2`` its tap pSD 0.03 um, which lies inside the exempt band and breaks no clearance.

The pin_grid deck is not part of the PDK run. A trial run of it on the PDK's cells found pins with no Via1 access point on a track in 9 cells and one Metal2 pin off its track in ``sg13g2_sdfbbp_1``. These are not listed in any report.
