# Generator cases that miss their goal, each with what the run gave. A listed case that
# builds fails the test until it leaves this list. The test tries one topology at the least
# width placed; the reasons below come from full builds.

[[miss]]
recipe = "cells/next/egret_c2_x1.toml"
reason = "CP-SAT proves the routing model infeasible for all ten topologies that placement gave from 8 to 11 sites with the rows in the recipe's order"
# each topology of a full build at commit e3fe9a0 (a prime marks a finger with its drain on the left), with CP-SAT's answer
tried = [
  "8 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 7.7 deterministic s",
  "9 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO': INFEASIBLE in 13.5 deterministic s",
  "9 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO'; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 12.9 deterministic s",
  "9 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO'; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO': INFEASIBLE in 12.4 deterministic s",
  "10 sites, N: MNB2 MNA2 MNQ MNA1' MNB1' MNO; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 7.6 deterministic s",
  "10 sites, N: MNB2 MNA2 MNQ MNA1' MNB1' MNO; P: MPB2 MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 7.1 deterministic s",
  "10 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO; P: MPB2 MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 7.8 deterministic s",
  "11 sites, N: MNB2 MNA2' MNQ MNA1' MNB1' MNO; P: MPB2' MPA2 MPQ MPA1' MPB1' MPO: INFEASIBLE in 13.8 deterministic s",
  "11 sites, N: MNB2 MNA2' MNQ MNA1' MNB1' MNO; P: MPB2 MPA2' MPQ MPA1' MPB1' MPO: INFEASIBLE in 13.3 deterministic s",
  "11 sites, N: MNB2' MNA2 MNQ MNA1' MNB1' MNO; P: MPB2 MPA2' MPQ MPA1' MPB1' MPO: INFEASIBLE in 13.8 deterministic s",
]

[[miss]]
recipe = "tests/cases/gen/ndrc4_trial.toml"
reason = "with placement on CP-SAT (commit c1aa815) the least width is 17 sites, proven in 14.4 deterministic seconds, and CP-SAT proves that first topology unroutable in 22.4; a full build was not run. With placement on z3, placement stopped short of its least width within the rlimit, and of the first four topologies, at 37, 32, 33 and 38 sites, CP-SAT proved two infeasible (37 and 33) and left two undecided within 30 deterministic seconds"

# Cases that build, but wider than their goal, each with what a full build gave.
[[wide]]
recipe = "tests/cases/gen/aoi22.toml"
goal_sites = 6
reason = "builds in 7 sites, where sg13g2_a22oi_1 takes 6: CP-SAT proved the three 6-site topologies tried infeasible, and a scratch run with the M1.d (Metal1 area) constraints left out routed them, so that rule on small pins decides the width"
# each topology of `egret gen --out OUT tests/cases/gen/aoi22.toml` at commit 4038016 (placement then on z3), with CP-SAT's answer
tried = [
  "6 sites, N:MNB1=MNB2=MNA1'=MNA2';P:MPB1=MPB2'=MPA1'=MPA2: infeasible",
  "6 sites, N:MNA2=MNA1=MNB2'=MNB1';P:MPA2'=MPA1=MPB2=MPB1': infeasible",
  "6 sites, N:MNA1'=MNA2'=MNB1=MNB2;P:MPA1'=MPA2=MPB1=MPB2': infeasible",
  "7 sites, N:MNB2'=MNB1'=MNA2=MNA1;P:MPB2=MPB1'=MPA2'=MPA1: infeasible",
  "7 sites, N:MNB1=MNB2=MNA1' | MNA2;P:MPB1=MPB2'=MPA1'=MPA2: infeasible",
  "7 sites, N:MNB1=MNB2=MNA1' | MNA2;P:MPB1=MPB2'=MPA1' | MPA2': routed, 6 Metal2 and Via1 shapes, 9 contacts missing",
]
