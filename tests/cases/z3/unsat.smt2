; contradictory bounds
(set-option :smt.random_seed 1)
(set-option :sat.random_seed 1)
(set-option :rlimit 1000000)
(declare-const x Int)
(assert (> x 10))
(assert (< x 5))
(check-sat)
