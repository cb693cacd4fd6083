CP-SAT boundary
===============

The placement and routing models are solved by CP-SAT, the constraint solver of OR-Tools, in a process of its own. The generator builds each model in Rust with ``egret::cpsat::Model``, writes it as a ``CpModelProto`` in protobuf text form into the cell's run folder, and runs ``tools/cpsat_solve.py`` under ``.venv/bin/python``. The script solves the model with ``CpSolver`` and writes the ``CpSolverResponse`` in text form beside it, and the generator reads that response strictly and checks the solution against the model.

The model, its parameters and the response stay in the run folder after every call, so you can rerun a call by hand, for example::

    .venv/bin/python tools/cpsat_solve.py build/gen/CELL/TAG.pb.txt /tmp/TAG.response.txt --pin 9.15.6755

The script reads ``TAG.parameters.txt`` from beside the model, so a copy of a model must take its parameters file along.

.. list-table::
   :header-rows: 1

   * - file
     - written by
     - contents
   * - ``TAG.pb.txt``
     - generator
     - ``CpModelProto``: variables with names and domains, then constraints, each in the order they were added, then the objective and the solution hint
   * - ``TAG.parameters.txt``
     - generator
     - ``SatParameters``, read by the script from beside the model
   * - ``TAG.response.txt``
     - script
     - a comment line that names the script and the ortools version, then ``CpSolverResponse``

The model text depends only on the order in which placement and routing add variables and constraints, so one cell gives byte-equal models from run to run. A literal is a variable index or its negation, numbered as CP-SAT numbers them (variable v, negation -v-1). ``Model::constant`` reuses one fixed variable for each value.

Parameters
----------

The parameters come from the ``[model]`` table of ``tech/sg13g2.toml`` and are the same for placement and routing.

.. list-table::
   :header-rows: 1

   * - SatParameters field
     - tech file key
     - value
   * - ``random_seed``
     - ``cpsat_seed``
     - 1
   * - ``num_workers``
     - ``cpsat_workers``
     - 2
   * - ``max_deterministic_time``
     - ``cpsat_deterministic_limit``
     - 30.0 deterministic seconds a call
   * - ``interleave_search``
     - none
     - always true
   * - ``log_search_progress``
     - none
     - always false

Interleaved search runs the workers in fixed batches instead of free-running threads, so the answer depends on the seed, the worker count and the limit, and not on the machine's load. No call has a wall-clock limit. Note that the deterministic time of a response can exceed the limit, because the limit is checked between batches (see the measurement below).

Statuses
--------

.. list-table::
   :header-rows: 1

   * - status
     - solution
     - result of ``Solver::solve``
   * - OPTIMAL
     - checked against the model
     - the response, with the objective proven
   * - FEASIBLE
     - checked against the model
     - the response, with the objective not proven because the limit was reached
   * - INFEASIBLE
     - none
     - the response, so the router can decide what to try next
   * - UNKNOWN
     - none
     - the response, the limit having been reached before any solution was found
   * - MODEL_INVALID
     - none
     - an error that names the call's tag and quotes CP-SAT's reason

A solution must have exactly one value for each variable of the model. Each value must lie in its variable's domain, every constraint must hold, and ``objective_value`` must equal the objective evaluated on the solution. ``objective_value`` and ``best_objective_bound`` are doubles in the text, and they must be whole numbers within 2^53. The response is also refused, with an error that names the tag, when the script exits with a non-zero code or writes to stderr, when the response file is missing, or when its first line names another ortools release. Inside the file, the reader refuses a line that is not ``field: value``, a bad number or string, a field that appears twice (other than ``solution``) and any field outside its list. That list holds the statistics that the pinned release writes with these parameters, so a new field in another release is noticed.

The response is a proto3 message, whose text form leaves out every field at its default. A response without a ``status`` line is UNKNOWN, and a missing objective or bound is 0. Because an empty file would then read as UNKNOWN, the reader also requires the script's comment line and ``wall_time``, which every real solve writes. The objective of a response without a solution is ignored, because CP-SAT then reports the top of the objective's domain.

Minimising in turn
------------------

``Solver::minimise_in_turn`` minimises a list of objectives lexicographically, one call for each, with the tag ``TAG-NAME``. After an OPTIMAL call, the next calls hold that objective at its value (sum = value). After a FEASIBLE call they hold it at or below its value (sum ≤ value), and the objective is marked not proven. Every later call gets the last solution as its ``solution_hint``. When the first call is INFEASIBLE or UNKNOWN, that response is returned with no minimum. A later call that is UNKNOWN keeps the earlier solution and marks its objective not proven. A later call that is INFEASIBLE is an error, because the earlier solution meets every constraint of that call.

Version pin
-----------

``requirements.txt`` pins ortools 9.15.6755, and ``make venv`` installs it into ``.venv/`` together with matplotlib. ``Solver::new`` asks ``.venv/bin/python`` for ``ortools.__version__`` once and refuses any other version, and the script exits with code 2 when the installed version differs from the ``--pin`` that it is given. A changed ``requirements.txt`` makes ``make venv`` install again, because the venv target is the stamp ``.venv/installed`` written after pip has finished.

In ortools 9.15 the Python ``CpModel`` and ``CpSolver`` wrap C++ messages, which take no ``google.protobuf`` message. The script therefore parses the model and the parameters with ``google.protobuf.text_format`` into ``cp_model_pb2.CpModelProto`` and ``sat_parameters_pb2.SatParameters``, which refuses an unknown field, and hands both to the solver as text. It reads the response back through ``cp_model_pb2.CpSolverResponse`` and prints it with ``text_format``. The script's start-up adds about a second to every call. A copy of ``tests/cases/cpsat/knapsack.pb.txt``, which CP-SAT solves at once, took 1.1 to 1.3 s in three runs of ``time .venv/bin/python tools/cpsat_solve.py`` with the script of commit a23bbe6, and the Python parse of a large model comes on top of that.

Worker count
------------

The measurement solves one graph colouring (the ``measured_colouring`` helper of ``tests/cpsat.rs``): 50 nodes, an edge between each pair of nodes with probability 0.5 from a seeded generator, up to 16 colours, 816 Boolean variables, and the number of used colours as the objective. Each worker count was run three times with seed 1 and the limit of 30 deterministic seconds, first on all eight cores and then held to two cores, with::

    cargo test --release --test cpsat measure_workers -- --ignored --nocapture
    taskset -c 0,1 cargo test --release --test cpsat measure_workers -- --ignored --nocapture

The three runs of every row gave the same status, objective, bound, deterministic time and solution. The rows ran at commit a23bbe6 on an eight-core machine that other jobs shared (load average 12 to 22), and ``taskset`` held only this test to cores 0 and 1, so the wall times show the trend and not a figure to plan on. The solution column tells the colourings apart by the digest that the test prints (A is 7c3f84f5afa4e185, B is 480779361041fe05 and C is a22e108dc1cc6b05).

.. list-table::
   :header-rows: 1

   * - cores
     - workers
     - status
     - objective
     - bound
     - deterministic time (s)
     - wall time of the three runs (s)
     - solution
   * - 8
     - 1
     - FEASIBLE
     - 10
     - 7
     - 30.000
     - 65.3, 63.1, 49.9
     - A
   * - 8
     - 2
     - FEASIBLE
     - 10
     - 7
     - 30.086
     - 33.7, 34.1, 31.1
     - B
   * - 8
     - 4
     - FEASIBLE
     - 10
     - 7
     - 30.250
     - 25.2, 27.3, 27.8
     - C
   * - 8
     - 8
     - FEASIBLE
     - 10
     - 7
     - 33.962
     - 28.2, 26.0, 25.1
     - C
   * - 2
     - 1
     - FEASIBLE
     - 10
     - 7
     - 30.000
     - 52.1, 64.0, 80.9
     - A
   * - 2
     - 2
     - FEASIBLE
     - 10
     - 7
     - 30.086
     - 49.5, 53.0, 73.3
     - B
   * - 2
     - 4
     - FEASIBLE
     - 10
     - 7
     - 30.250
     - 58.6, 64.3, 65.9
     - C
   * - 2
     - 8
     - FEASIBLE
     - 10
     - 7
     - 33.962
     - 54.8, 54.6, 52.0
     - C

The status, the number of colours and the bound did not change with the worker count or the cores, but the solution did. One and two workers each found their own colouring, and four and eight workers found a third. At any one worker count, the solution was the same on two and on eight cores and in every run. A change of ``cpsat_workers`` can therefore change a routed layout, as a change of seed can, and it must be committed with the layouts that it gives. It is not a setting to suit the machine.

The deterministic time rose from 30.000 s with one worker to 33.962 s with eight, because the limit is only checked between batches of the interleaved workers. On eight cores, two workers took about half the wall time of one, and four or eight workers took a little less again. On two cores, more than one worker gave no gain, which is worth keeping in mind for a 2-core CI machine.

Tests
-----

You run the tests of the boundary with::

    cargo test --release --lib cpsat
    cargo test --release --test cpsat

They need the venv. The unit tests read the responses in ``tests/fixtures/cpsat/``, which ``tools/cpsat_solve.py`` wrote with the pinned release from the models in ``tests/cases/cpsat/``, and the edited copies in ``tests/cases/cpsat/garbled_*.response.txt``. The test ``fixtures_match_pinned_ortools`` solves those models again and compares every line but the two clock times. The models are written by builders in ``tests/cpsat.rs`` and compared with their builders, and ``cargo test --release --test cpsat -- --ignored write_cases`` writes them again. The other tests run the script on small models with hand-computed answers, on stub scripts that fail, write nothing, write to stderr or replay the knapsack response against other models, and on one colouring solved three times a core at once.

The placement tests run with::

    cargo test --release --bin egret place::

They place egret_inv_x1 through ``tests/cases/place/replay.py``, a stub of the script that answers each call from the responses that the pinned release wrote for the committed models in ``tests/cases/place/`` (``tests/fixtures/place/``), or from an edited copy in ``tests/cases/place/``. The stub exits with code 3 when a model differs from its committed copy, so a change of the placement model makes these tests fail until ``cargo test --release --bin egret -- --ignored write_place_fixtures`` has written the models and responses again. They cover an OPTIMAL placement read back, a FEASIBLE width marked not proven, an INFEASIBLE call that leaves no topology, an UNKNOWN first call, which fails, and a missing response, a line without its colon, a solution one value short and a solution that breaks the model, which all fail with the call's tag.
