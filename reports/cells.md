# Generated cells

Written by `egret gen --z3 .venv/bin/z3 --out build cells/egret_buf_x2.toml cells/egret_clkbuf_x4.toml cells/egret_inv_x1.toml cells/egret_inv_x4.toml` at commit 80aa7d234290, with z3 4.15.4 (seed 1, rlimit 20000000 a call).

| cell | function | sites | width (um) | area (um2) | transistors | fingers | solver calls |
|---|---|---|---|---|---|---|---|
| egret_buf_x2 | buffer, twice the drive of egret_inv_x1 | 5 | 2.40 | 9.0720 | 4 | 6 | 39 |
| egret_clkbuf_x4 | clock buffer with balanced rise and fall delays | 7 | 3.36 | 12.7008 | 4 | 10 | 51 |
| egret_inv_x1 | inverter | 3 | 1.44 | 5.4432 | 2 | 2 | 34 |
| egret_inv_x4 | inverter, four times the drive of egret_inv_x1 | 6 | 2.88 | 10.8864 | 2 | 8 | 42 |

## Widths tried

A placement whose routing fails is excluded, and after 3 such placements at one width the cell is widened by a site. unsat proves that placement unroutable, and unknown leaves it undecided.

| cell | sites | outcome |
|---|---|---|
| egret_buf_x2 | 5 | routed |
| egret_clkbuf_x4 | 7 | undecided (unknown within the rlimit) |
| egret_clkbuf_x4 | 7 | routed |
| egret_inv_x1 | 3 | routed |
| egret_inv_x4 | 6 | routed |

## Objectives

Each objective is minimised in turn by plain check-sat calls under a tightening bound. An objective that is not proven minimal names the bound whose call ran out of its rlimit.

| cell | objective | value | status | calls |
|---|---|---|---|---|
| egret_buf_x2 | sites | 5 | proven minimal | 4 |
| egret_buf_x2 | misaligned | 0 | proven minimal | 2 |
| egret_buf_x2 | wirelength | 306 | proven minimal | 9 |
| egret_buf_x2 | balance | 0 | proven minimal | 7 |
| egret_buf_x2 | vias | 0 | proven minimal | 1 |
| egret_buf_x2 | missing | 1 | proven minimal | 5 |
| egret_buf_x2 | wire | 2530 | proven minimal | 10 |
| egret_clkbuf_x4 | sites | 7 | not proven minimal | 6 |
| egret_clkbuf_x4 | misaligned | 0 | proven minimal | 1 |
| egret_clkbuf_x4 | wirelength | 714 | proven minimal | 10 |
| egret_clkbuf_x4 | balance | 0 | proven minimal | 6 |
| egret_clkbuf_x4 | vias | 0 | proven minimal | 1 |
| egret_clkbuf_x4 | missing | 6 | not proven minimal (unknown at 3) | 3 |
| egret_clkbuf_x4 | wire | 4759 | not proven minimal (unknown at 2379) | 2 |
| egret_inv_x1 | sites | 3 | proven minimal | 3 |
| egret_inv_x1 | misaligned | 0 | proven minimal | 1 |
| egret_inv_x1 | wirelength | 0 | proven minimal | 9 |
| egret_inv_x1 | balance | 0 | proven minimal | 4 |
| egret_inv_x1 | vias | 0 | proven minimal | 1 |
| egret_inv_x1 | missing | 0 | proven minimal | 4 |
| egret_inv_x1 | wire | 1096 | proven minimal | 11 |
| egret_inv_x4 | sites | 6 | proven minimal | 5 |
| egret_inv_x4 | misaligned | 0 | proven minimal | 2 |
| egret_inv_x4 | wirelength | 612 | proven minimal | 10 |
| egret_inv_x4 | balance | 0 | proven minimal | 7 |
| egret_inv_x4 | vias | 0 | proven minimal | 1 |
| egret_inv_x4 | missing | 2 | proven minimal | 5 |
| egret_inv_x4 | wire | 3174 | proven minimal | 11 |
