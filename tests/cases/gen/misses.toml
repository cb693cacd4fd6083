# Generator cases that miss their goal, each with what the run gave. A listed case that
# builds fails the test until it leaves this list.

[[miss]]
recipe = "cells/next/egret_c2_x1.toml"
reason = "the routing model finds every placement tried from 8 to 11 sites unroutable or undecided within the rlimit, with the rows in the recipe's order"

[[miss]]
recipe = "tests/cases/gen/ndrc4_trial.toml"
reason = "placement stops short of its least width within the rlimit and takes 32 to 38 sites, where routing is undecided within the rlimit"
