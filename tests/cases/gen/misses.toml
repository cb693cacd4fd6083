# Generator cases that miss their goal, each with what the run gave. A listed case that
# builds fails the test until it leaves this list. The test tries one topology at the least
# width placed; the reasons below come from full builds.

[[miss]]
recipe = "cells/next/egret_c2_x1.toml"
reason = "CP-SAT proves the routing model infeasible for all ten topologies that placement gave from 8 to 11 sites with the rows in the recipe's order (reports/cells.md of a full build lists them)"

[[miss]]
recipe = "tests/cases/gen/ndrc4_trial.toml"
reason = "placement stops short of its least width within the rlimit; of the first four topologies, at 37, 32, 33 and 38 sites, CP-SAT proved two infeasible (37 and 33) and left two undecided within 30 deterministic seconds"
