// CP-SAT boundary tests

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use egret::cpsat::{pinned_version, Lit, Model, Parameters, Record, Solver, Status, Var};

const CASES: &str = "tests/cases/cpsat";
const FIXTURES: &str = "tests/fixtures/cpsat";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn python() -> PathBuf {
    let path = root().join(".venv/bin/python");
    assert!(path.is_file(), "{} is missing: run make venv first", path.display());
    path
}

fn script() -> PathBuf {
    root().join("tools/cpsat_solve.py")
}

fn pin() -> String {
    let text = fs::read_to_string(root().join("requirements.txt")).expect("cannot read requirements.txt");
    pinned_version(&text).expect("requirements.txt has no usable ortools pin")
}

fn run_script(model: &Path, response: &Path, pin: &str) -> std::process::Output {
    Command::new(python()).arg(script()).arg(model).arg(response).args(["--pin", pin]).output().unwrap()
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

// Keep the work folder of a failing test for inspection
struct Scratch(PathBuf);

impl Drop for Scratch {
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = fs::remove_dir_all(&self.0);
        }
    }
}

fn scratch(name: &str) -> Scratch {
    let path = std::env::temp_dir().join(format!("egret-cpsat-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&path);
    Scratch(path)
}

fn parameters(workers: i64, deterministic_limit: f64) -> Parameters {
    Parameters { seed: 1, workers, deterministic_limit }
}

fn start(name: &str, parameters: Parameters) -> (Solver, Scratch) {
    start_with(name, &script(), parameters)
}

fn start_with(name: &str, script: &Path, parameters: Parameters) -> (Solver, Scratch) {
    let folder = scratch(name);
    let solver = Solver::new(&python(), script, &pin(), parameters, &folder.0).expect("cannot start CP-SAT");
    (solver, folder)
}

fn message(error: anyhow::Error) -> String {
    format!("{error:#}")
}

// Model builders

/// Items of weight 3, 4 and 5 and value 4, 5 and 7 in a knapsack of 8. The first and last
/// items fill it exactly, for a value of 11, which no other pair that fits reaches.
fn knapsack_model() -> Model {
    let mut model = Model::new();
    let items: Vec<Var> = (1..=3).map(|item| model.new_bool(&format!("item{item}"))).collect();
    model.linear(&[(items[0], 3), (items[1], 4), (items[2], 5)], 0, 8);
    model.minimise(&[(items[0], -4), (items[1], -5), (items[2], -7)]);
    model
}

/// Three pigeons in two holes.
fn pigeonhole_model() -> Model {
    let mut model = Model::new();
    let mut places = Vec::new();
    for pigeon in 0..3 {
        let row: Vec<Var> = (0..2).map(|hole| model.new_bool(&format!("pigeon{pigeon}_hole{hole}"))).collect();
        model.exactly_one(&row.iter().map(|&var| Lit::new(var)).collect::<Vec<_>>());
        places.push(row);
    }
    for hole in 0..2 {
        model.at_most_one(&places.iter().map(|row| Lit::new(row[hole])).collect::<Vec<_>>());
    }
    model
}

struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        self.0 >> 11
    }
}

/// Splits 32 numbers of 40 bits into two sets of nearly equal sums. Any split is a solution,
/// but a perfect one (a difference of at most `limit`) is a hard subset sum.
fn partition_model(limit: Option<i64>) -> Model {
    let mut random = Random(1);
    let mut numbers: Vec<i64> = (0..32).map(|_| (random.next() % (1 << 40)) as i64 + 1).collect();
    numbers[0] += numbers.iter().sum::<i64>() % 2;
    let total: i64 = numbers.iter().sum();

    let mut model = Model::new();
    let sides: Vec<Var> = (0..numbers.len()).map(|index| model.new_bool(&format!("side{index}"))).collect();
    let excess = model.new_int(-total, total, "excess");
    let difference = model.new_int(0, limit.unwrap_or(total), "difference");
    let mut terms: Vec<(Var, i64)> = sides.iter().zip(&numbers).map(|(&side, &number)| (side, 2 * number)).collect();
    terms.push((excess, -1));
    model.linear(&terms, total, total);
    model.linear(&[(difference, 1), (excess, -1)], 0, 2 * total);
    model.linear(&[(difference, 1), (excess, 1)], 0, 2 * total);
    model.minimise(&[(difference, 1)]);
    model
}

/// Colours a seeded random graph with up to `colours` colours, as few as it can.
fn colouring_model(nodes: usize, colours: usize, edge_percent: u64, seed: u64) -> Model {
    let mut random = Random(seed);
    let mut model = Model::new();
    let used: Vec<Var> = (0..colours).map(|colour| model.new_bool(&format!("used{colour}"))).collect();
    let colour_of: Vec<Vec<Var>> = (0..nodes)
        .map(|node| (0..colours).map(|colour| model.new_bool(&format!("node{node}_colour{colour}"))).collect())
        .collect();

    // one colour a node, and only used colours
    for row in &colour_of {
        model.exactly_one(&row.iter().map(|&var| Lit::new(var)).collect::<Vec<_>>());
        for (colour, &var) in row.iter().enumerate() {
            model.implies(Lit::new(var), Lit::new(used[colour]));
        }
    }

    // different colours across each edge
    for first in 0..nodes {
        for second in first + 1..nodes {
            if random.next() % 100 < edge_percent {
                for (&one, &other) in colour_of[first].iter().zip(&colour_of[second]) {
                    model.at_most_one(&[Lit::new(one), Lit::new(other)]);
                }
            }
        }
    }

    // use the colours in order
    for colour in 1..colours {
        model.implies(Lit::new(used[colour]), Lit::new(used[colour - 1]));
    }
    model.minimise(&used.iter().map(|&var| (var, 1)).collect::<Vec<_>>());
    model
}

/// The colouring of the measurement in the CP-SAT guide.
fn measured_colouring() -> Model {
    colouring_model(50, 16, 50, 7)
}

// Committed cases

const BUILT_CASES: [&str; 4] = ["knapsack", "infeasible", "partition_feasible", "partition_unknown"];

fn built_case(name: &str) -> Model {
    match name {
        "knapsack" => knapsack_model(),
        "infeasible" => pigeonhole_model(),
        "partition_feasible" => partition_model(None),
        "partition_unknown" => partition_model(Some(0)),
        _ => unreachable!(),
    }
}

fn case_header(name: &str) -> String {
    format!("# Written by the {name} case of tests/cpsat.rs.\n")
}

#[test]
fn committed_cases_match_their_builders() {
    for name in BUILT_CASES {
        eprintln!("cpsat: compare {CASES}/{name}.pb.txt with its builder");
        let expected = case_header(name) + &built_case(name).to_text();
        let committed = read(&root().join(CASES).join(format!("{name}.pb.txt")));
        assert!(committed == expected, "{name}.pb.txt differs from its builder: rewrite it with `cargo test --release --test cpsat -- --ignored write_cases`");
    }
}

#[test]
#[ignore]
fn write_cases() {
    for name in BUILT_CASES {
        eprintln!("cpsat: write {CASES}/{name}.pb.txt");
        fs::write(root().join(CASES).join(format!("{name}.pb.txt")), case_header(name) + &built_case(name).to_text()).unwrap();
    }
}

#[test]
fn fixtures_match_pinned_ortools() {
    let folder = scratch("fixtures");
    fs::create_dir_all(&folder.0).unwrap();
    for name in ["knapsack", "infeasible", "partition_feasible", "partition_unknown", "invalid"] {
        eprintln!("cpsat: rerun {CASES}/{name}.pb.txt");
        for extension in ["pb.txt", "parameters.txt"] {
            fs::copy(root().join(CASES).join(format!("{name}.{extension}")), folder.0.join(format!("{name}.{extension}"))).unwrap();
        }
        let response = folder.0.join(format!("{name}.response.txt"));
        let output = run_script(&folder.0.join(format!("{name}.pb.txt")), &response, &pin());
        assert!(output.status.success() && output.stderr.is_empty(), "{name}: {}", String::from_utf8_lossy(&output.stderr));

        // Compare every line but the two clock times and the name of the worker that found the
        // solution: on the knapsack, which both workers solve at once, that name was "default_lp"
        // in 12 and "no_lp" in 8 of 20 runs of the script with the same seed, while every other
        // line stayed equal. An invalid model's solution_info is its error and is compared.
        let untimed = |text: String| -> Vec<String> {
            let solved = text.lines().any(|line| line == "status: OPTIMAL" || line == "status: FEASIBLE");
            text.lines()
                .filter(|line| !line.starts_with("wall_time: ") && !line.starts_with("user_time: "))
                .filter(|line| !(solved && line.starts_with("solution_info: ")))
                .map(str::to_string)
                .collect()
        };
        let fixture = read(&root().join(FIXTURES).join(format!("{name}.response.txt")));
        assert_eq!(untimed(read(&response)), untimed(fixture), "{name} response");
    }
}

#[test]
fn python_reads_the_text_back_unchanged() {
    eprintln!("cpsat: print a model through google.protobuf.text_format");
    let mut model = pigeonhole_model();
    let odd = model.new_int(-7, 7, "net \"a\\b\" µm\t'x'\u{1}\u{7f}");
    let unnamed = model.new_bool("");
    let five = model.constant(5);
    model.bool_or_if(&[Lit::new(unnamed).not()], &[]);
    model.linear_if(&[Lit::new(unnamed)], &[(odd, -3), (five, 2)], i64::MIN, 4);
    model.linear(&[(odd, 1)], 2, 1);
    model.minimise(&[(odd, 1), (unnamed, -2)]);
    let text = model.to_text();

    let program = "import sys\nfrom google.protobuf import text_format\nfrom ortools.sat import cp_model_pb2\n\
                   sys.stdout.write(text_format.MessageToString(text_format.Parse(sys.stdin.read(), cp_model_pb2.CpModelProto())))\n";
    let mut child = Command::new(python())
        .args(["-c", program])
        .stdin(std::process::Stdio::piped())
        .stdout(std::process::Stdio::piped())
        .spawn()
        .unwrap();
    std::io::Write::write_all(&mut child.stdin.take().unwrap(), text.as_bytes()).unwrap();
    let output = child.wait_with_output().unwrap();
    assert!(output.status.success());
    assert_eq!(String::from_utf8(output.stdout).unwrap(), text);
}

#[test]
fn knapsack_reaches_its_optimum() {
    eprintln!("cpsat: solve the knapsack end to end");
    let (mut solver, folder) = start("knapsack", parameters(2, 10.0));
    let model = knapsack_model();
    let response = solver.solve("knapsack", &model).unwrap();
    assert_eq!(response.status, Status::Optimal);
    assert_eq!(response.values, [1, 0, 1]);
    assert_eq!((response.objective, response.bound), (Some(-11), Some(-11)));
    assert!(response.is_true(Lit::new(2)) && response.is_true(Lit::new(1).not()));
    assert_eq!(solver.records().len(), 1);
    assert_eq!((solver.records()[0].tag.as_str(), solver.records()[0].status.as_str()), ("knapsack", "OPTIMAL"));

    // Check the files of the call
    assert_eq!(read(&folder.0.join("knapsack.pb.txt")), model.to_text());
    assert_eq!(
        read(&folder.0.join("knapsack.parameters.txt")),
        "random_seed: 1\nnum_workers: 2\ninterleave_search: true\nmax_deterministic_time: 10.0\nlog_search_progress: false\n"
    );
    assert!(read(&folder.0.join("knapsack.response.txt")).contains("status: OPTIMAL\n"));
}

#[test]
fn infeasible_and_unknown_calls_carry_no_solution() {
    eprintln!("cpsat: solve the pigeonhole and the perfect partition");
    let (mut solver, _folder) = start("no-solution", parameters(2, 0.05));
    let infeasible = solver.solve("pigeons", &pigeonhole_model()).unwrap();
    assert_eq!((infeasible.status, infeasible.values.len()), (Status::Infeasible, 0));
    let unknown = solver.solve("partition", &partition_model(Some(0))).unwrap();
    assert_eq!((unknown.status, unknown.values.len(), unknown.objective), (Status::Unknown, 0, None));
    let statuses: Vec<&str> = solver.records().iter().map(|record| record.status.as_str()).collect();
    assert_eq!(statuses, ["INFEASIBLE", "UNKNOWN"]);
}

#[test]
fn invalid_model_fails_naming_the_tag() {
    eprintln!("cpsat: solve a clause on an integer variable");
    let (mut solver, _folder) = start("invalid", parameters(1, 1.0));
    let mut model = Model::new();
    let width = model.new_int(0, 5, "width");
    model.bool_or(&[Lit::new(width)]);
    let text = message(solver.solve("clause", &model).unwrap_err());
    assert!(text.contains("CP-SAT call clause") && text.contains("found the model invalid") && text.contains("Invalid literal"), "{text}");
    assert!(solver.records().is_empty());
}

#[test]
fn wrong_pin_stops_the_script_and_the_solver() {
    eprintln!("cpsat: run the script with the pin 0.0.0");
    let folder = scratch("wrong-pin");
    fs::create_dir_all(&folder.0).unwrap();
    let response = folder.0.join("knapsack.response.txt");
    let output = run_script(&root().join(CASES).join("knapsack.pb.txt"), &response, "0.0.0");
    assert_eq!(output.status.code(), Some(2));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&format!("ortools {} is installed, but the project pins 0.0.0", pin())), "{stderr}");
    assert!(!response.exists());

    eprintln!("cpsat: start the solver with the pin 0.0.0");
    let text = message(Solver::new(&python(), &script(), "0.0.0", parameters(1, 1.0), &folder.0).err().unwrap());
    assert!(text.contains(&format!("version {}, but the project pins 0.0.0", pin())), "{text}");

    eprintln!("cpsat: start the solver with a Python that has no ortools");
    let system = Path::new("/usr/bin/python3");
    if system.is_file() {
        let text = message(Solver::new(system, &script(), &pin(), parameters(1, 1.0), &folder.0).err().unwrap());
        assert!(text.contains("cannot import ortools") || text.contains("pins"), "{text}");
    }

    eprintln!("cpsat: start the solver without its script or with bad parameters");
    assert!(Solver::new(&python(), &folder.0.join("missing.py"), &pin(), parameters(1, 1.0), &folder.0).is_err());
    assert!(Solver::new(&python(), &script(), &pin(), parameters(0, 1.0), &folder.0).is_err());
}

#[test]
fn script_refuses_missing_or_garbled_inputs() {
    let folder = scratch("script-inputs");
    fs::create_dir_all(&folder.0).unwrap();
    let knapsack = read(&root().join(CASES).join("knapsack.pb.txt"));
    let parameters = read(&root().join(CASES).join("knapsack.parameters.txt"));
    let cases = [
        ("no_parameters", knapsack.as_str(), None, "no_parameters.parameters.txt"),
        ("unknown_field", "variables { name: \"a\" width: 3 }\n", Some(parameters.as_str()), "width"),
        ("garbled_parameters", knapsack.as_str(), Some("num_workers: two\n"), "num_workers"),
    ];
    for (name, model, parameters, expected) in cases {
        eprintln!("cpsat: run the script on {name}");
        fs::write(folder.0.join(format!("{name}.pb.txt")), model).unwrap();
        if let Some(parameters) = parameters {
            fs::write(folder.0.join(format!("{name}.parameters.txt")), parameters).unwrap();
        }
        let response = folder.0.join(format!("{name}.response.txt"));
        let output = run_script(&folder.0.join(format!("{name}.pb.txt")), &response, &pin());
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {stderr}");
        assert!(stderr.contains("cannot read") && stderr.contains(expected), "{name}: {stderr}");
        assert!(!response.exists(), "{name} left a response");
    }
}

fn stub(name: &str) -> PathBuf {
    root().join(CASES).join(format!("{name}.py"))
}

#[test]
fn failing_scripts_fail_the_call() {
    let model = knapsack_model();

    eprintln!("cpsat: a script that exits with code 3");
    let (mut solver, _folder) = start_with("exit", &stub("exit_three"), parameters(1, 1.0));
    let text = message(solver.solve("knapsack", &model).unwrap_err());
    assert!(text.contains("CP-SAT call knapsack") && text.contains("exited with code 3") && text.contains("stub failure"), "{text}");

    eprintln!("cpsat: a script that exits 0 and writes no response");
    let (mut solver, folder) = start_with("silent", &stub("no_response"), parameters(1, 1.0));
    let text = message(solver.solve("knapsack", &model).unwrap_err());
    assert!(text.contains("CP-SAT call knapsack") && text.contains("cannot read"), "{text}");

    eprintln!("cpsat: an old response left in the work folder is not read");
    fs::copy(root().join(FIXTURES).join("knapsack.response.txt"), folder.0.join("knapsack.response.txt")).unwrap();
    assert!(solver.solve("knapsack", &model).is_err());

    eprintln!("cpsat: a script that writes to stderr");
    let (mut solver, _folder) = start_with("stderr", &stub("replay_with_warning"), parameters(1, 1.0));
    let text = message(solver.solve("knapsack", &model).unwrap_err());
    assert!(text.contains("wrote to stderr") && text.contains("stub warning"), "{text}");
    assert!(solver.records().is_empty());
}

#[test]
fn replayed_response_is_checked_against_the_model() {
    let (mut solver, _folder) = start_with("replay", &stub("replay_knapsack"), parameters(1, 1.0));

    eprintln!("cpsat: replay the knapsack response for the knapsack");
    let response = solver.solve("knapsack", &knapsack_model()).unwrap();
    assert_eq!(response.values, [1, 0, 1]);

    eprintln!("cpsat: replay it for a model of 4 variables");
    let mut longer = knapsack_model();
    longer.new_bool("spare");
    let text = message(solver.solve("longer", &longer).unwrap_err());
    assert!(text.contains("CP-SAT call longer") && text.contains("3 solution values but the model has 4 variables"), "{text}");

    eprintln!("cpsat: replay it for a model of 2 variables");
    let mut shorter = Model::new();
    let first = shorter.new_bool("item1");
    shorter.new_bool("item2");
    shorter.minimise(&[(first, -4)]);
    let text = message(solver.solve("shorter", &shorter).unwrap_err());
    assert!(text.contains("3 solution values but the model has 2 variables"), "{text}");

    eprintln!("cpsat: replay it for a model with another objective");
    let mut other = knapsack_model();
    other.minimise(&[(0, -4), (1, -5), (2, -6)]);
    let text = message(solver.solve("objective", &other).unwrap_err());
    assert!(text.contains("objective_value -11 differs from -10"), "{text}");

    eprintln!("cpsat: replay it for a model that the solution breaks");
    let mut tighter = knapsack_model();
    tighter.implies(Lit::new(0), Lit::new(2).not());
    let text = message(solver.solve("tighter", &tighter).unwrap_err());
    assert!(text.contains("breaks constraint 1"), "{text}");

    eprintln!("cpsat: replay it for a model whose domains the solution leaves");
    let mut narrow = Model::new();
    let items: Vec<Var> = (1..=3).map(|item| narrow.new_int(0, if item == 3 { 0 } else { 1 }, &format!("item{item}"))).collect();
    narrow.minimise(&[(items[0], -4), (items[1], -5), (items[2], -7)]);
    let text = message(solver.solve("narrow", &narrow).unwrap_err());
    assert!(text.contains("item3 = 1, outside its domain [0, 0]"), "{text}");

    eprintln!("cpsat: replay it for a model without an objective");
    let mut plain = Model::new();
    for item in 1..=3 {
        plain.new_bool(&format!("item{item}"));
    }
    let text = message(solver.solve("plain", &plain).unwrap_err());
    assert!(text.contains("the model has none"), "{text}");
    assert_eq!(solver.records().len(), 1);
}

#[test]
fn tags_must_be_plain_file_names() {
    eprintln!("cpsat: refuse tags that are not plain file names");
    let (mut solver, _folder) = start("tags", parameters(1, 1.0));
    for tag in ["", ".hidden", "a/b", "../up", "with space"] {
        assert!(solver.solve(tag, &knapsack_model()).is_err(), "{tag}");
    }
}

// Lexicographic minimisation

/// x and y in [0, 10] with x + y >= 7. Minimising x + y gives 7 on the whole line x + y = 7,
/// and 2x - y on that line is 3x - 7, least at x = 0. Without the first objective, 2x - y alone
/// would reach -10 at x = 0, y = 10.
fn two_objective_model() -> (Model, Var, Var) {
    let mut model = Model::new();
    let x = model.new_int(0, 10, "x");
    let y = model.new_int(0, 10, "y");
    model.linear(&[(x, 1), (y, 1)], 7, i64::MAX);
    (model, x, y)
}

#[test]
fn minimise_in_turn_reaches_the_lexicographic_optimum() {
    eprintln!("cpsat: minimise x + y, then 2x - y");
    let (mut solver, folder) = start("in-turn", parameters(2, 10.0));
    let (model, x, y) = two_objective_model();
    let objectives = vec![("sum".to_string(), vec![(x, 1), (y, 1)]), ("slope".to_string(), vec![(x, 2), (y, -1)])];
    let (response, minima) = solver.minimise_in_turn("line", &model, &objectives).unwrap();
    assert_eq!(response.status, Status::Optimal);
    assert_eq!((response.value(x), response.value(y)), (0, 7));
    let found: Vec<(&str, i64, bool, i64)> =
        minima.iter().map(|minimum| (minimum.name.as_str(), minimum.value, minimum.proven, minimum.bound)).collect();
    assert_eq!(found, [("sum", 7, true, 7), ("slope", -7, true, -7)]);

    // Check the calls and the second model
    let tags: Vec<&str> = solver.records().iter().map(|record| record.tag.as_str()).collect();
    assert_eq!(tags, ["line-sum", "line-slope"]);
    let second = read(&folder.0.join("line-slope.pb.txt"));
    assert!(second.contains("  linear {\n    vars: 0\n    vars: 1\n    coeffs: 1\n    coeffs: 1\n    domain: 7\n    domain: 7\n  }\n"), "{second}");
    assert!(second.contains("solution_hint {\n  vars: 0\n  vars: 1\n  values: "), "{second}");
    assert!(!read(&folder.0.join("line-sum.pb.txt")).contains("solution_hint"));
}

#[test]
fn a_stage_limit_holds_only_its_own_objective() {
    eprintln!("cpsat: minimise x + y under the call limit, then 2x - y under its own limit");
    let (mut solver, folder) = start("in-turn-stage", parameters(2, 10.0));
    solver.set_stage_limit("slope", 0.5).unwrap();
    assert!(solver.set_stage_limit("slope", 0.0).is_err());
    let (model, x, y) = two_objective_model();
    let objectives = vec![("sum".to_string(), vec![(x, 1), (y, 1)]), ("slope".to_string(), vec![(x, 2), (y, -1)])];
    solver.minimise_in_turn("line", &model, &objectives).unwrap();
    let first = read(&folder.0.join("line-sum.parameters.txt"));
    let second = read(&folder.0.join("line-slope.parameters.txt"));
    assert!(first.contains("max_deterministic_time: 10.0"), "{first}");
    assert!(second.contains("max_deterministic_time: 0.5"), "{second}");

    // a later call keeps the call limit
    solver.minimise_in_turn("again", &model, &objectives[..1]).unwrap();
    assert!(read(&folder.0.join("again-sum.parameters.txt")).contains("max_deterministic_time: 10.0"));
}

#[test]
fn minimise_in_turn_stops_at_an_infeasible_or_unknown_first_call() {
    eprintln!("cpsat: minimise in turn with x + y >= 30 on [0, 10]");
    let (mut solver, _folder) = start("in-turn-infeasible", parameters(2, 10.0));
    let (mut model, x, y) = two_objective_model();
    model.linear(&[(x, 1), (y, 1)], 30, i64::MAX);
    let objectives = vec![("sum".to_string(), vec![(x, 1), (y, 1)]), ("slope".to_string(), vec![(x, 2), (y, -1)])];
    let (response, minima) = solver.minimise_in_turn("wide", &model, &objectives).unwrap();
    assert_eq!((response.status, minima.len(), solver.records().len()), (Status::Infeasible, 0, 1));

    eprintln!("cpsat: minimise in turn the perfect partition under a short limit");
    let (mut solver, _folder) = start("in-turn-unknown", parameters(2, 0.05));
    let model = partition_model(Some(0));
    let objectives = vec![("difference".to_string(), vec![(33, 1)]), ("first".to_string(), vec![(0, 1)])];
    let (response, minima) = solver.minimise_in_turn("perfect", &model, &objectives).unwrap();
    assert_eq!((response.status, minima.len(), solver.records().len()), (Status::Unknown, 0, 1));
}

#[test]
fn minimise_in_turn_bounds_an_unproven_objective() {
    eprintln!("cpsat: minimise the partition difference under a short limit, then the first side");
    let (mut solver, folder) = start("in-turn-feasible", parameters(2, 0.05));
    let model = partition_model(None);
    let objectives = vec![("difference".to_string(), vec![(33, 1)]), ("first".to_string(), vec![(0, 1)])];
    let (response, minima) = solver.minimise_in_turn("split", &model, &objectives).unwrap();
    assert_eq!(minima.len(), 2);
    assert!(!minima[0].proven && minima[0].bound < minima[0].value, "{:?}", minima[0]);
    assert!(response.value(33) <= minima[0].value);
    assert_eq!(response.value(0), minima[1].value);
    let bound = format!("  linear {{\n    vars: 33\n    coeffs: 1\n    domain: {}\n    domain: {}\n  }}\n", i64::MIN, minima[0].value);
    assert!(read(&folder.0.join("split-first.pb.txt")).contains(&bound));
    let records: Vec<&Record> = solver.records().iter().collect();
    assert_eq!((records[0].status.as_str(), records[0].objective), ("FEASIBLE", Some(minima[0].value)));
}

#[test]
fn objectives_need_distinct_names() {
    eprintln!("cpsat: refuse two objectives of one name and an empty list");
    let (mut solver, _folder) = start("in-turn-names", parameters(1, 1.0));
    let (model, x, y) = two_objective_model();
    let twice = vec![("sum".to_string(), vec![(x, 1)]), ("sum".to_string(), vec![(y, 1)])];
    assert!(solver.minimise_in_turn("twice", &model, &twice).is_err());
    assert!(solver.minimise_in_turn("none", &model, &[]).is_err());
    assert!(solver.records().is_empty());
}

// Load and worker count

#[test]
fn one_model_gives_one_answer_under_load() {
    // three runs a core keep every core busy and each run waiting part of the time
    let count = 3 * std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(2).max(2);
    eprintln!("cpsat: solve one colouring {count} times at once");
    let model = measured_colouring();
    let answers: Vec<(Status, Option<i64>, Vec<i64>)> = std::thread::scope(|scope| {
        let runs: Vec<_> = (0..count)
            .map(|run| {
                let model = &model;
                scope.spawn(move || {
                    let (mut solver, _folder) = start(&format!("load-{run}"), parameters(2, 0.5));
                    let response = solver.solve("colouring", model).unwrap();
                    (response.status, response.objective, response.values)
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    });
    eprintln!("cpsat: the first run answered {} with {:?} colours", answers[0].0.word(), answers[0].1);
    assert_eq!(answers[0].2.len(), model.variable_count());
    assert!(answers.iter().all(|answer| *answer == answers[0]), "the runs gave different answers");
}

/// FNV-1a digest of a solution, to tell solutions apart in the measurement.
fn digest(values: &[i64]) -> String {
    let mut hash: u64 = 0xcbf29ce484222325;
    for byte in values.iter().flat_map(|value| value.to_le_bytes()) {
        hash = (hash ^ byte as u64).wrapping_mul(0x100000001b3);
    }
    format!("{hash:016x}")
}

/// Solves the measured colouring three times at each worker count, for the table in the CP-SAT
/// guide. Run it with the cores of the table's rows, for example under `taskset -c 0,1`.
#[test]
#[ignore]
fn measure_workers() {
    let cores = std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(1);
    let model = measured_colouring();
    eprintln!("cpsat: colouring of {} variables on {cores} cores", model.variable_count());
    eprintln!("cores workers run status objective bound deterministic_s wall_s solution");
    let mut solutions = std::collections::BTreeSet::new();
    for workers in [1, 2, 4, 8] {
        for run in 1..=3 {
            let (mut solver, _folder) = start(&format!("measure-{workers}-{run}"), parameters(workers, 30.0));
            let response = solver.solve("colouring", &model).unwrap();
            let solution = digest(&response.values);
            eprintln!(
                "{cores} {workers} {run} {} {:?} {:?} {:.3} {:.2} {solution}",
                response.status.word(),
                response.objective,
                response.bound,
                response.deterministic_time,
                response.wall_time
            );
            solutions.insert(solution);
        }
    }
    eprintln!("cpsat: {} different solutions in the 12 runs", solutions.len());
}
