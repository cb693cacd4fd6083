# Generated cells

Written by `egret gen --z3 .venv/bin/z3 --out build cells/egret_inv_x1.toml cells/egret_inv_x4.toml` at commit cd852e42071e, with z3 4.15.4 (seed 1, rlimit 20000000 a call).

| cell | function | sites | width (um) | area (um2) | transistors | fingers | solver calls |
|---|---|---|---|---|---|---|---|
| egret_inv_x1 | inverter | 3 | 1.44 | 5.4432 | 2 | 2 | 23 |
| egret_inv_x4 | inverter, four times the drive of egret_inv_x1 | 6 | 2.88 | 10.8864 | 2 | 8 | 37 |

## Objectives

Each objective is minimised in turn by plain check-sat calls under a tightening bound. An objective that is not proven minimal names the bound whose call ran out of its rlimit.

| cell | objective | value | status | calls |
|---|---|---|---|---|
| egret_inv_x1 | sites | 3 | proven minimal | 2 |
| egret_inv_x1 | misaligned | 0 | proven minimal | 2 |
| egret_inv_x1 | wirelength | 0 | proven minimal | 1 |
| egret_inv_x1 | balance | 0 | proven minimal | 2 |
| egret_inv_x1 | missing | 1 | proven minimal | 4 |
| egret_inv_x1 | wire | 1121 | proven minimal | 11 |
| egret_inv_x4 | sites | 6 | proven minimal | 5 |
| egret_inv_x4 | misaligned | 0 | proven minimal | 1 |
| egret_inv_x4 | wirelength | 612 | proven minimal | 10 |
| egret_inv_x4 | balance | 0 | proven minimal | 3 |
| egret_inv_x4 | missing | 1 | proven minimal | 5 |
| egret_inv_x4 | wire | 3504 | proven minimal | 12 |
