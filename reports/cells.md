# Generated cells

Written by `egret gen --out build cells/egret_buf_x2.toml cells/egret_clkbuf_x4.toml cells/egret_inv_x1.toml cells/egret_inv_x4.toml` at commit 61b06fd196d3 with uncommitted changes. Placement and routing ran on OR-Tools CP-SAT 9.15.6755 (seed 1, 2 workers, 30 deterministic seconds a call, 3 for the wire length).

| cell | function | sites | width (um) | area (um2) | transistors | fingers | solver calls |
|---|---|---|---|---|---|---|---|
| egret_buf_x2 | buffer, twice the drive of egret_inv_x1 | 5 | 2.40 | 9.0720 | 4 | 6 | 7 |
| egret_clkbuf_x4 | clock buffer with balanced rise and fall delays | 7 | 3.36 | 12.7008 | 4 | 10 | 7 |
| egret_inv_x1 | inverter | 3 | 1.44 | 5.4432 | 2 | 2 | 7 |
| egret_inv_x4 | inverter, four times the drive of egret_inv_x1 | 6 | 2.88 | 10.8864 | 2 | 8 | 7 |

## Widths tried

A placement is named by its topology: the order and orientation of the fingers of each row (a prime marks a finger with its drain on the left), with = where neighbours share diffusion. A topology whose routing fails is excluded, and after 3 such topologies at one width the cell is widened by a site. infeasible proves that topology unroutable, and unknown leaves it undecided.

| cell | sites | topology | outcome |
|---|---|---|---|
| egret_buf_x2 | 5 | `N:MN1=MN1'=MN0;P:MP1=MP1'=MP0;` | routed |
| egret_clkbuf_x4 | 7 | `N:MN0'=MN1=MN1'=MN1=MN1';P:MP0'=MP1=MP1'=MP1=MP1';` | routed |
| egret_inv_x1 | 3 | `N:MN;P:MP;` | routed |
| egret_inv_x4 | 6 | `N:MN=MN'=MN=MN';P:MP'=MP=MP'=MP;` | routed |

## Objectives

Each objective is minimised in turn by one CP-SAT call, except the routing's first two, which one call weighs together. An objective that is not proven minimal names the best bound that CP-SAT reached.

| cell | objective | value | status | calls |
|---|---|---|---|---|
| egret_buf_x2 | sites | 5 | proven minimal | 1 |
| egret_buf_x2 | misaligned | 0 | proven minimal | 1 |
| egret_buf_x2 | wirelength | 306 | proven minimal | 1 |
| egret_buf_x2 | balance | 0 | proven minimal | 1 |
| egret_buf_x2 | position | 1362 | proven minimal | 1 |
| egret_buf_x2 | metal2 | 0 | proven minimal | 1 |
| egret_buf_x2 | missing_contacts | 6 | proven minimal | 1 |
| egret_buf_x2 | wire | 2696 | not proven minimal (bound 1271) | 1 |
| egret_clkbuf_x4 | sites | 7 | proven minimal | 1 |
| egret_clkbuf_x4 | misaligned | 0 | proven minimal | 1 |
| egret_clkbuf_x4 | wirelength | 714 | proven minimal | 1 |
| egret_clkbuf_x4 | balance | 0 | proven minimal | 1 |
| egret_clkbuf_x4 | position | 3230 | proven minimal | 1 |
| egret_clkbuf_x4 | metal2 | 0 | proven minimal | 1 |
| egret_clkbuf_x4 | missing_contacts | 7 | proven minimal | 1 |
| egret_clkbuf_x4 | wire | 5011 | not proven minimal (bound 1887) | 1 |
| egret_inv_x1 | sites | 3 | proven minimal | 1 |
| egret_inv_x1 | misaligned | 0 | proven minimal | 1 |
| egret_inv_x1 | wirelength | 0 | proven minimal | 1 |
| egret_inv_x1 | balance | 0 | proven minimal | 1 |
| egret_inv_x1 | position | 262 | proven minimal | 1 |
| egret_inv_x1 | metal2 | 0 | proven minimal | 1 |
| egret_inv_x1 | missing_contacts | 1 | proven minimal | 1 |
| egret_inv_x1 | wire | 1232 | proven minimal | 1 |
| egret_inv_x4 | sites | 6 | proven minimal | 1 |
| egret_inv_x4 | misaligned | 0 | proven minimal | 1 |
| egret_inv_x4 | wirelength | 612 | proven minimal | 1 |
| egret_inv_x4 | balance | 0 | proven minimal | 1 |
| egret_inv_x4 | position | 2200 | proven minimal | 1 |
| egret_inv_x4 | metal2 | 0 | proven minimal | 1 |
| egret_inv_x4 | missing_contacts | 4 | proven minimal | 1 |
| egret_inv_x4 | wire | 3680 | proven minimal | 1 |
