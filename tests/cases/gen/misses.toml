# Generator cases that miss their goal, each with what the run gave. A listed case that
# builds fails the test until it leaves this list. The test tries one topology at the least
# width placed; the reasons below come from full builds.

[[miss]]
recipe = "cells/next/egret_c2_x1.toml"
reason = "routes at 10 sites, but not repeatably: the listed case is the first topology, at 8 sites, which CP-SAT proves infeasible"
# each topology of three full builds at commit d6ede30 (a prime marks a finger with its drain on the left), with CP-SAT's answer
tried = [
  "8 sites, N:MNB2'=MNA2=MNQ=MNA1'=MNB1'=MNO;P:MPB2'=MPA2=MPQ=MPA1'=MPB1'=MPO: infeasible in 25.1 deterministic s",
  "9 sites, N:MNB2'=MNA2=MNQ=MNA1'=MNB1'=MNO;P:MPB2'=MPA2=MPQ=MPA1'=MPB1' | MPO': unknown",
  "9 sites, N:MNB2'=MNA2=MNQ=MNA1'=MNB1' | MNO';P:MPB2'=MPA2=MPQ=MPA1'=MPB1'=MPO: unknown",
  "9 sites, N:MNB2'=MNA2=MNQ=MNA1'=MNB1' | MNO';P:MPB2'=MPA2=MPQ=MPA1'=MPB1' | MPO': unknown",
  "10 sites, N:MNB2 | MNA2=MNQ=MNA1'=MNB1'=MNO;P:MPB2 | MPA2=MPQ=MPA1'=MPB1'=MPO: routed in all three, FEASIBLE near 31.7 deterministic s, a different routing each time",
]

[[miss]]
recipe = "tests/cases/gen/ndrc4_trial.toml"
reason = "with placement on CP-SAT (commit c1aa815) the least width is 17 sites, proven in 14.4 deterministic seconds, and CP-SAT proves that first topology unroutable in 22.4; a full build was not run. With placement on z3, placement stopped short of its least width within the rlimit, and of the first four topologies, at 37, 32, 33 and 38 sites, CP-SAT proved two infeasible (37 and 33) and left two undecided within 30 deterministic seconds"

# Cases that build, but wider than their goal, each with what a full build gave. None is
# listed today.
