Routed block
============

The block in ``block/`` shows that the egret cells place and route in a real block beside the PDK's fill cells. ``block/egret_block.v`` is a hand-written structural netlist of 24 egret instances with two handshake paths, ``req_in`` to ``req_out`` and ``ack_in`` to ``ack_out``. Each path runs through one egret_buf_x2, three pairs of egret_inv_x1, a second egret_buf_x2, a pair of egret_inv_x4 and two egret_clkbuf_x4. The C-elements have no layout yet and join the block when they do.

You build and check it with::

    make block          # make block-flow, then make block-check

``make block-flow`` copies the flow's ihp-sg13g2 platform into ``build/block/platform`` at run time, sets its Metal2 tracks to a 0.48 um pitch at offset 0, and runs the OpenROAD flow with ``block/config.mk``. The results are ``build/block/6_final.odb``, ``6_final.gds``, ``6_final.v`` and ``6_final.def``, which signoff's routed check reads, and the picture ``build/block/block.png`` drawn by ``block/draw_block.py``. ``make test`` runs it, and ``tests/cases/block/flow/run.sh`` checks that a netlist with a PDK cell, one with no instance, a garbled one and a missing one each stop the flow.

.. image:: block.png
   :width: 480

The picture above is ``block/draw_block.py`` run at 800 pixels on the GDS of the run at commit 08f98d4, with the fill cells left empty so that the egret cells stand out.

Keeping the netlist
-------------------

The stock flow would remove buffers, resize inverters and buffer the ports. The netlist therefore goes in through ``SYNTH_NETLIST_FILES``, so Yosys does not touch it, and the hook ``block/dont_touch.tcl`` runs before the floorplan. It refuses any cell that is not an egret cell, ties the supply pins, and sets dont_touch on every instance and every signal net. The supply pins are tied first because ``global_connect`` skips instances that are dont_touch. ``block/config.mk`` sets ``DONT_BUFFER_PORTS = 1`` and turns off the flow's own repairs: timing-driven global placement (whose ``remove_buffers`` would take the buffers out), repair after the clock tree and after global routing, tie-cell repair, gate cloning, pin swapping and antenna repair, which would add the PDK's diodes. The fill cells are sg13g2_fill_1 and sg13g2_fill_2 only.

``make block-check`` then runs two checks of ``egret block``:

- ``egret block netlist`` compares ``6_final.v`` with ``block/egret_block.v``. Every intended instance must be there with its master, no other instance may be added except the fill cells, and the pins must be grouped into nets in the same way, whatever the nets are called. A port that reaches its cell pins through an added cell fails.
- ``egret block access`` reads ``6_final.def`` and the egret LEF files, finds the Via1 cuts that the router put on each egret signal pin, and requires each to lie on a Metal2 track of the block. Points listed in ``block/access_misses.toml`` are reported as listed misses, and the check fails on any other point off a track and on a listed point that is back on a track.

The fault ``block_buffers_not_kept`` of ``signoff/egret.toml`` applies ``tests/faults/block_buffers_not_kept.patch`` to a copy of the project. It takes dont_touch off the buffers and their nets and makes global placement timing-driven again, as in the stock flow. ``remove_buffers`` then removes both egret_clkbuf_x4 at the outputs, and the netlist check fails.

Floorplan and results
---------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die
     - 97.92 by 105.84 um
   * - core
     - 20.16 to 77.76 um by 22.68 to 83.16 um, 120 sites by 16 rows
   * - utilisation
     - 5.6% (195.96 um² of cells)
   * - fill
     - 901 sg13g2_fill_2 and 10 sg13g2_fill_1
   * - wire length after detailed routing
     - 154 um (Metal2 128 um, Metal3 26 um), 55 vias
   * - Via1 access points on a Metal2 track
     - 48 of 48
   * - run time of ``make block``, 8 cores
     - 51 s
   * - run time of ``make block``, ``JOBS=2`` under ``taskset -c 0,1``
     - 54 s

The core origin lies 42 sites and 6 rows from the die origin, so every Metal2 track of a cell is a track of the block. The PDK's power ring sits 4.5 to 16.5 um outside the core, and its TopMetal straps need a core of about 54 um each way (a 50.4 um core stops with PDN-0185). The run times come from the runs at commit 280ce41 on a machine that other jobs loaded (load 5 to 8). The wire length and access points come from ``make block`` on the cells of the CP-SAT router (the commit that brings it), whose run took about a minute on 8 cores. The flow's steps take only 7 to 8 s of that, and the rest is the flow's start-up of each step. ``OMP_WAIT_POLICY = PASSIVE`` keeps OpenMP threads from spinning, which made global placement take 45 s instead of 0.3 s on a loaded machine.

Every access point is on a track. Each signal pin holds a Via1 landing centred on a Metal2 track, and the router puts its Via1 there. With the earlier cells, whose pins had no landing, the router put the Via1 of pin A of three egret_inv_x1 at the edge of the pin, 0.09 to 0.13 um off the track. ``block/access_misses.toml`` now lists no miss. The bias pins of the MOS-NDR cells are not in the block yet.
