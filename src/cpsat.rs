// CP-SAT process boundary

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, ensure, Context, Result};

pub type Var = usize;

/// A variable or its negation, numbered as CP-SAT numbers them: variable v, negation -v-1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Lit(i32);

impl Lit {
    pub fn new(var: Var) -> Lit {
        Lit(i32::try_from(var).expect("variable index beyond the CP-SAT range"))
    }

    #[allow(clippy::should_implement_trait)]
    pub fn not(self) -> Lit {
        Lit(-self.0 - 1)
    }

    pub fn var(self) -> Var {
        if self.0 >= 0 {
            self.0 as Var
        } else {
            (-(self.0 + 1)) as Var
        }
    }

    pub fn positive(self) -> bool {
        self.0 >= 0
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
struct Variable {
    name: String,
    low: i64,
    high: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
enum Constraint {
    BoolOr { condition: Vec<Lit>, literals: Vec<Lit> },
    AtMostOne(Vec<Lit>),
    ExactlyOne(Vec<Lit>),
    Linear { condition: Vec<Lit>, terms: Vec<(Var, i64)>, low: i64, high: i64 },
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Model {
    variables: Vec<Variable>,
    constraints: Vec<Constraint>,
    objective: Option<Vec<(Var, i64)>>,
    constants: BTreeMap<i64, Var>,
    hint: Vec<i64>,
}

impl Model {
    pub fn new() -> Model {
        Model::default()
    }

    pub fn new_bool(&mut self, name: &str) -> Var {
        self.new_int(0, 1, name)
    }

    pub fn new_int(&mut self, low: i64, high: i64, name: &str) -> Var {
        assert!(low <= high, "variable {name} has the empty domain [{low}, {high}]");
        self.variables.push(Variable { name: name.to_string(), low, high });
        self.variables.len() - 1
    }

    pub fn constant(&mut self, value: i64) -> Var {
        if let Some(&var) = self.constants.get(&value) {
            return var;
        }
        let var = self.new_int(value, value, &format!("constant_{value}"));
        self.constants.insert(value, var);
        var
    }

    pub fn bool_or(&mut self, literals: &[Lit]) {
        self.bool_or_if(&[], literals);
    }

    pub fn bool_or_if(&mut self, condition: &[Lit], literals: &[Lit]) {
        self.constraints.push(Constraint::BoolOr { condition: condition.to_vec(), literals: literals.to_vec() });
    }

    pub fn implies(&mut self, a: Lit, b: Lit) {
        self.bool_or(&[a.not(), b]);
    }

    pub fn at_most_one(&mut self, literals: &[Lit]) {
        self.constraints.push(Constraint::AtMostOne(literals.to_vec()));
    }

    pub fn exactly_one(&mut self, literals: &[Lit]) {
        self.constraints.push(Constraint::ExactlyOne(literals.to_vec()));
    }

    pub fn linear(&mut self, terms: &[(Var, i64)], low: i64, high: i64) {
        self.linear_if(&[], terms, low, high);
    }

    /// A range with low above high is written as an empty domain, which CP-SAT reads as
    /// infeasible, so the condition is then forced false.
    pub fn linear_if(&mut self, condition: &[Lit], terms: &[(Var, i64)], low: i64, high: i64) {
        self.constraints.push(Constraint::Linear { condition: condition.to_vec(), terms: terms.to_vec(), low, high });
    }

    pub fn minimise(&mut self, terms: &[(Var, i64)]) {
        self.objective = Some(terms.to_vec());
    }

    pub fn variable_count(&self) -> usize {
        self.variables.len()
    }

    pub fn to_text(&self) -> String {
        let mut text = String::new();

        // variables
        for variable in &self.variables {
            text.push_str("variables {\n");
            if !variable.name.is_empty() {
                let _ = writeln!(text, "  name: \"{}\"", escape(&variable.name));
            }
            repeated(&mut text, "  ", "domain", [variable.low, variable.high]);
            text.push_str("}\n");
        }

        // constraints
        for constraint in &self.constraints {
            text.push_str("constraints {\n");
            match constraint {
                Constraint::BoolOr { condition, literals } => {
                    repeated(&mut text, "  ", "enforcement_literal", condition.iter().map(|lit| lit.0));
                    literal_list(&mut text, "bool_or", literals);
                }
                Constraint::AtMostOne(literals) => literal_list(&mut text, "at_most_one", literals),
                Constraint::ExactlyOne(literals) => literal_list(&mut text, "exactly_one", literals),
                Constraint::Linear { condition, terms, low, high } => {
                    repeated(&mut text, "  ", "enforcement_literal", condition.iter().map(|lit| lit.0));
                    text.push_str("  linear {\n");
                    repeated(&mut text, "    ", "vars", terms.iter().map(|term| term.0));
                    repeated(&mut text, "    ", "coeffs", terms.iter().map(|term| term.1));
                    if low <= high {
                        repeated(&mut text, "    ", "domain", [low, high]);
                    }
                    text.push_str("  }\n");
                }
            }
            text.push_str("}\n");
        }

        // objective and hint
        if let Some(terms) = &self.objective {
            text.push_str("objective {\n");
            repeated(&mut text, "  ", "vars", terms.iter().map(|term| term.0));
            repeated(&mut text, "  ", "coeffs", terms.iter().map(|term| term.1));
            text.push_str("}\n");
        }
        if !self.hint.is_empty() {
            text.push_str("solution_hint {\n");
            repeated(&mut text, "  ", "vars", 0..self.hint.len());
            repeated(&mut text, "  ", "values", &self.hint);
            text.push_str("}\n");
        }
        text
    }

    fn evaluate(terms: &[(Var, i64)], values: &[i64]) -> i128 {
        terms.iter().map(|&(var, coefficient)| coefficient as i128 * values[var] as i128).sum()
    }

    /// Checks a solution against the domains and every constraint.
    fn check_solution(&self, values: &[i64]) -> Result<()> {
        ensure!(values.len() == self.variables.len(), "solution has {} values but the model has {} variables", values.len(), self.variables.len());
        for (variable, &value) in self.variables.iter().zip(values) {
            ensure!(
                (variable.low..=variable.high).contains(&value),
                "solution sets {} = {value}, outside its domain [{}, {}]",
                variable.name,
                variable.low,
                variable.high
            );
        }
        let holds = |literal: &Lit| -> Result<bool> {
            let value = *values.get(literal.var()).ok_or_else(|| anyhow!("literal of variable {} beyond the model", literal.var()))?;
            ensure!(value == 0 || value == 1, "literal of variable {} whose value {value} is not Boolean", literal.var());
            Ok((value == 1) == literal.positive())
        };
        let count = |literals: &[Lit]| -> Result<usize> {
            let mut count = 0;
            for literal in literals {
                count += holds(literal)? as usize;
            }
            Ok(count)
        };
        let enforced = |condition: &[Lit]| -> Result<bool> { Ok(count(condition)? == condition.len()) };
        for (index, constraint) in self.constraints.iter().enumerate() {
            let satisfied = match constraint {
                Constraint::BoolOr { condition, literals } => !enforced(condition)? || count(literals)? >= 1,
                Constraint::AtMostOne(literals) => count(literals)? <= 1,
                Constraint::ExactlyOne(literals) => count(literals)? == 1,
                Constraint::Linear { condition, terms, low, high } => {
                    ensure!(terms.iter().all(|term| term.0 < values.len()), "constraint {index} names a variable beyond the model");
                    let sum = Model::evaluate(terms, values);
                    !enforced(condition)? || (*low as i128..=*high as i128).contains(&sum)
                }
            };
            ensure!(satisfied, "solution breaks constraint {index} ({constraint:?})");
        }
        Ok(())
    }
}

fn repeated<T: std::fmt::Display>(text: &mut String, indent: &str, field: &str, values: impl IntoIterator<Item = T>) {
    for value in values {
        let _ = writeln!(text, "{indent}{field}: {value}");
    }
}

fn literal_list(text: &mut String, field: &str, literals: &[Lit]) {
    let _ = writeln!(text, "  {field} {{");
    repeated(text, "    ", "literals", literals.iter().map(|lit| lit.0));
    text.push_str("  }\n");
}

/// Escapes a string as the Python protobuf text printer does: UTF-8 stays, control bytes go octal.
fn escape(name: &str) -> String {
    let mut escaped = String::new();
    for character in name.chars() {
        match character {
            '\n' => escaped.push_str("\\n"),
            '\r' => escaped.push_str("\\r"),
            '\t' => escaped.push_str("\\t"),
            '"' => escaped.push_str("\\\""),
            '\'' => escaped.push_str("\\'"),
            '\\' => escaped.push_str("\\\\"),
            '\u{0}'..='\u{1f}' | '\u{7f}' => {
                let _ = write!(escaped, "\\{:03o}", character as u32);
            }
            _ => escaped.push(character),
        }
    }
    escaped
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Parameters {
    pub seed: i64,
    pub workers: i64,
    pub deterministic_limit: f64,
}

impl Parameters {
    fn check(&self) -> Result<()> {
        ensure!(i32::try_from(self.seed).is_ok(), "CP-SAT seed {} does not fit in 32 bits", self.seed);
        ensure!((1..=i32::MAX as i64).contains(&self.workers), "CP-SAT worker count {} must be at least 1", self.workers);

        // An infinite limit would let a hard model run for ever, and CP-SAT reads 0 as stop at once.
        ensure!(
            self.deterministic_limit.is_finite() && self.deterministic_limit > 0.0,
            "CP-SAT deterministic limit {} must be positive and finite",
            self.deterministic_limit
        );
        Ok(())
    }

    /// SatParameters in text form. Interleaved search keeps the answer of several workers
    /// independent of thread timing.
    fn to_text(self) -> String {
        format!(
            "random_seed: {}\nnum_workers: {}\ninterleave_search: true\nmax_deterministic_time: {:?}\nlog_search_progress: false\n",
            self.seed, self.workers, self.deterministic_limit
        )
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Status {
    Optimal,
    Feasible,
    Infeasible,
    Unknown,
}

impl Status {
    pub fn word(self) -> &'static str {
        match self {
            Status::Optimal => "OPTIMAL",
            Status::Feasible => "FEASIBLE",
            Status::Infeasible => "INFEASIBLE",
            Status::Unknown => "UNKNOWN",
        }
    }

    fn has_solution(self) -> bool {
        matches!(self, Status::Optimal | Status::Feasible)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Response {
    pub status: Status,
    pub values: Vec<i64>,
    pub objective: Option<i64>,
    pub bound: Option<i64>,
    pub deterministic_time: f64,
    pub wall_time: f64,
}

impl Response {
    pub fn value(&self, var: Var) -> i64 {
        assert!(self.status.has_solution(), "a response with status {} has no solution", self.status.word());
        self.values[var]
    }

    pub fn is_true(&self, literal: Lit) -> bool {
        let value = self.value(literal.var());
        assert!(value == 0 || value == 1, "variable {} has the value {value}, not a Boolean", literal.var());
        (value == 1) == literal.positive()
    }
}

/// The first line that tools/cpsat_solve.py writes, followed by the ortools version.
const HEADER: &str = "# CpSolverResponse written by tools/cpsat_solve.py with ortools ";

#[derive(Clone, Copy, PartialEq, Eq)]
enum Kind {
    Status,
    Double,
    Integer,
    Text,
}

/// Every field that a response may hold besides the repeated solution. Fields that only other
/// parameters fill in (additional solutions, tightened domains, assumptions) are refused.
const FIELDS: [(&str, Kind); 19] = [
    ("status", Kind::Status),
    ("objective_value", Kind::Double),
    ("best_objective_bound", Kind::Double),
    ("inner_objective_lower_bound", Kind::Integer),
    ("num_integers", Kind::Integer),
    ("num_booleans", Kind::Integer),
    ("num_fixed_booleans", Kind::Integer),
    ("num_conflicts", Kind::Integer),
    ("num_branches", Kind::Integer),
    ("num_binary_propagations", Kind::Integer),
    ("num_integer_propagations", Kind::Integer),
    ("num_restarts", Kind::Integer),
    ("num_lp_iterations", Kind::Integer),
    ("wall_time", Kind::Double),
    ("user_time", Kind::Double),
    ("deterministic_time", Kind::Double),
    ("gap_integral", Kind::Double),
    ("solution_info", Kind::Text),
    ("solve_log", Kind::Text),
];

/// Reads a CpSolverResponse in text form strictly.
pub fn parse_response(text: &str, variable_count: usize) -> Result<Response> {
    let lines: Vec<&str> = text.lines().collect();

    // Check the header and the last newline
    let Some(first) = lines.first() else {
        bail!("response is empty");
    };
    ensure!(
        first.strip_prefix(HEADER).and_then(numeric_fields) == Some(3),
        "response does not begin with `{HEADER}VERSION` at {}",
        quote(&lines, 0)
    );
    ensure!(text.ends_with('\n'), "response does not end in a newline, so it may be cut short");

    // Read each field, once unless it is the solution
    let mut values = Vec::new();
    let mut fields: BTreeMap<&str, (&str, usize)> = BTreeMap::new();
    for (index, line) in lines.iter().enumerate().skip(1) {
        let Some((field, value)) = line.split_once(": ") else {
            bail!("unparsed {}", quote(&lines, index));
        };
        if field == "solution" {
            values.push(integer(value).with_context(|| quote(&lines, index))?);
            continue;
        }
        let Some(&(_, kind)) = FIELDS.iter().find(|(name, _)| *name == field) else {
            bail!("unknown field `{field}` at {}", quote(&lines, index));
        };
        match kind {
            Kind::Status => status_word(value).map(|_| ()),
            Kind::Double => double(value).map(|_| ()),
            Kind::Integer => integer(value).map(|_| ()),
            Kind::Text => quoted(value).map(|_| ()),
        }
        .with_context(|| quote(&lines, index))?;
        ensure!(fields.insert(field, (value, index)).is_none(), "duplicate {field} at {}", quote(&lines, index));
    }
    let double_field = |name: &str| fields.get(name).map(|(value, _)| double(value)).transpose();
    let whole_field = |name: &str| -> Result<Option<i64>> {
        let Some(&(value, index)) = fields.get(name) else {
            return Ok(None);
        };
        whole(double(value)?).with_context(|| format!("{name} at {}", quote(&lines, index))).map(Some)
    };

    // Read the status, which the text form leaves out when it is UNKNOWN
    let info = match fields.get("solution_info") {
        Some((value, _)) => quoted(value)?,
        None => String::new(),
    };
    let status = match fields.get("status") {
        Some((word, _)) => match status_word(word)? {
            Some(status) => status,
            None => bail!("CP-SAT found the model invalid: {info}"),
        },
        None => Status::Unknown,
    };

    // Check the solution
    if status.has_solution() {
        ensure!(
            values.len() == variable_count,
            "{} response has {} solution values but the model has {variable_count} variables",
            status.word(),
            values.len()
        );
    } else {
        ensure!(values.is_empty(), "{} response carries a solution of {} values", status.word(), values.len());
    }

    // Read the times
    let Some(wall_time) = double_field("wall_time")? else {
        bail!("response has no wall_time");
    };
    let deterministic_time = double_field("deterministic_time")?.unwrap_or(0.0);
    for (name, time) in [("wall_time", wall_time), ("deterministic_time", deterministic_time)] {
        ensure!(time.is_finite() && time >= 0.0, "{name} {time} is not a time");
    }

    // Without a solution, objective_value is the top of the objective's domain, and the bound may be infinite.
    let (objective, bound) = if status.has_solution() {
        (whole_field("objective_value")?, whole_field("best_objective_bound")?)
    } else {
        let bound = double_field("best_objective_bound")?.filter(|bound| bound.is_finite());
        (None, bound.map(whole).transpose().context("best_objective_bound")?)
    };
    Ok(Response {
        status,
        values,
        objective,
        bound,
        deterministic_time,
        wall_time,
    })
}

/// Reads a status word. MODEL_INVALID reads as None.
fn status_word(word: &str) -> Result<Option<Status>> {
    Ok(Some(match word {
        "OPTIMAL" => Status::Optimal,
        "FEASIBLE" => Status::Feasible,
        "INFEASIBLE" => Status::Infeasible,
        "UNKNOWN" => Status::Unknown,
        "MODEL_INVALID" => return Ok(None),
        other => bail!("unknown status `{other}`"),
    }))
}

fn integer(text: &str) -> Result<i64> {
    let digits = text.strip_prefix('-').unwrap_or(text);
    ensure!(!digits.is_empty() && digits.bytes().all(|b| b.is_ascii_digit()), "bad integer `{text}`");
    text.parse().map_err(|_| anyhow!("integer `{text}` out of range"))
}

fn double(text: &str) -> Result<f64> {
    match text {
        "inf" => return Ok(f64::INFINITY),
        "-inf" => return Ok(f64::NEG_INFINITY),
        _ => {}
    }
    ensure!(
        text.bytes().any(|b| b.is_ascii_digit()) && text.bytes().all(|b| b.is_ascii_digit() || b"+-.e".contains(&b)),
        "bad number `{text}`"
    );
    text.parse().map_err(|_| anyhow!("bad number `{text}`"))
}

/// Converts an objective or bound to an integer. Past 2^53 a double no longer holds every integer.
fn whole(value: f64) -> Result<i64> {
    const EXACT: f64 = (1u64 << 53) as f64;
    ensure!(value.fract() == 0.0 && value.abs() <= EXACT, "{value} is not a whole number within 2^53");
    Ok(value as i64)
}

fn quoted(text: &str) -> Result<String> {
    let inner = text
        .strip_prefix('"')
        .and_then(|rest| rest.strip_suffix('"'))
        .ok_or_else(|| anyhow!("bad string `{text}`"))?;
    let mut bytes = Vec::new();
    let mut rest = inner.bytes();
    while let Some(byte) = rest.next() {
        match byte {
            b'"' => bail!("unescaped quote in string `{text}`"),
            b'\\' => match rest.next() {
                Some(b'n') => bytes.push(b'\n'),
                Some(b'r') => bytes.push(b'\r'),
                Some(b't') => bytes.push(b'\t'),
                Some(escaped @ (b'"' | b'\'' | b'\\')) => bytes.push(escaped),
                Some(high @ b'0'..=b'3') => {
                    let mut code = (high - b'0') as u32;
                    for _ in 0..2 {
                        match rest.next() {
                            Some(digit @ b'0'..=b'7') => code = code * 8 + (digit - b'0') as u32,
                            _ => bail!("bad octal escape in string `{text}`"),
                        }
                    }
                    bytes.push(code as u8);
                }
                _ => bail!("bad escape in string `{text}`"),
            },
            _ => bytes.push(byte),
        }
    }
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

fn numeric_fields(version: &str) -> Option<usize> {
    let fields: Vec<&str> = version.split('.').collect();
    fields
        .iter()
        .all(|field| !field.is_empty() && field.bytes().all(|b| b.is_ascii_digit()))
        .then_some(fields.len())
}

fn quote(lines: &[&str], index: usize) -> String {
    format!("line {}: `{}`", index + 1, lines[index])
}

fn stderr_text(stderr: &[u8]) -> String {
    match String::from_utf8_lossy(stderr).trim() {
        "" => "(empty)".to_string(),
        text => format!("`{text}`"),
    }
}

/// Reads the ortools pin of requirements.txt, a version of three numbers.
pub fn pinned_version(requirements_text: &str) -> Result<String> {
    let mut pins = requirements_text
        .lines()
        .map(|line| line.split('#').next().unwrap_or("").trim())
        .filter_map(|line| line.strip_prefix("ortools=="));
    let pin = pins.next().ok_or_else(|| anyhow!("requirements have no ortools== line"))?;
    ensure!(pins.next().is_none(), "requirements pin ortools more than once");
    ensure!(numeric_fields(pin) == Some(3), "ortools pin `{pin}` is not of the form A.B.C");
    Ok(pin.to_string())
}

fn check_version(found: &str, expected: &str, python: &Path) -> Result<()> {
    ensure!(found == expected, "ortools under {} is version {found}, but the project pins {expected}", python.display());
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub tag: String,
    pub status: String,
    pub objective: Option<i64>,
    pub bound: Option<i64>,
    pub deterministic_time: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Minimum {
    pub name: String,
    pub value: i64,
    pub proven: bool,
    /// best_objective_bound of the call, or i64::MIN when a later call answered UNKNOWN without one
    pub bound: i64,
    pub deterministic_time: f64,
}

pub struct Solver {
    python: PathBuf,
    script: PathBuf,
    pin: String,
    parameters: Parameters,
    work: PathBuf,
    records: Vec<Record>,
    /// deterministic limits of named objectives of minimise_in_turn, below the call limit
    stage_limits: BTreeMap<String, f64>,
}

impl Solver {
    /// Checks the parameters and the installed ortools against the pin, and makes the work folder.
    pub fn new(python: &Path, script: &Path, pin: &str, parameters: Parameters, work: &Path) -> Result<Solver> {
        parameters.check()?;
        ensure!(script.is_file(), "CP-SAT script {} is missing", script.display());

        // Ask the venv for its ortools version
        let output = Command::new(python)
            .args(["-c", "import ortools; print(ortools.__version__)"])
            .output()
            .with_context(|| format!("cannot run {}", python.display()))?;
        ensure!(
            output.status.success(),
            "{} cannot import ortools, stderr: {}",
            python.display(),
            stderr_text(&output.stderr)
        );
        check_version(String::from_utf8_lossy(&output.stdout).trim(), pin, python)?;

        // Prepare the work folder
        fs::create_dir_all(work).with_context(|| format!("cannot create CP-SAT work folder {}", work.display()))?;
        Ok(Solver {
            python: python.to_path_buf(),
            script: script.to_path_buf(),
            pin: pin.to_string(),
            parameters,
            work: work.to_path_buf(),
            records: Vec::new(),
            stage_limits: BTreeMap::new(),
        })
    }

    /// Gives one named objective of minimise_in_turn its own deterministic limit.
    pub fn set_stage_limit(&mut self, name: &str, limit: f64) -> Result<()> {
        Parameters { deterministic_limit: limit, ..self.parameters }.check()?;
        self.stage_limits.insert(name.to_string(), limit);
        Ok(())
    }

    /// Writes work/TAG.pb.txt and work/TAG.parameters.txt, runs the script and reads work/TAG.response.txt.
    pub fn solve(&mut self, tag: &str, model: &Model) -> Result<Response> {
        ensure!(
            !tag.is_empty() && !tag.starts_with('.') && tag.chars().all(|c| c.is_ascii_alphanumeric() || "-_.".contains(c)),
            "CP-SAT call tag `{tag}` is not a plain file name"
        );
        let model_path = self.work.join(format!("{tag}.pb.txt"));
        let parameters_path = self.work.join(format!("{tag}.parameters.txt"));
        let response_path = self.work.join(format!("{tag}.response.txt"));

        // Remove an old response, so a run that writes none cannot pass
        match fs::remove_file(&response_path) {
            Err(error) if error.kind() != ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", response_path.display()))
            }
            _ => {}
        }

        // Write the model and parameters
        fs::write(&model_path, model.to_text()).with_context(|| format!("cannot write {}", model_path.display()))?;
        fs::write(&parameters_path, self.parameters.to_text())
            .with_context(|| format!("cannot write {}", parameters_path.display()))?;

        // Run the script
        let output = Command::new(&self.python)
            .arg(&self.script)
            .arg(&model_path)
            .arg(&response_path)
            .arg("--pin")
            .arg(&self.pin)
            .output()
            .with_context(|| format!("CP-SAT call {tag}: cannot run {}", self.python.display()))?;
        match output.status.code() {
            Some(0) => {}
            Some(code) => bail!(
                "CP-SAT call {tag}: {} exited with code {code}, stderr: {}",
                self.script.display(),
                stderr_text(&output.stderr)
            ),
            None => bail!(
                "CP-SAT call {tag}: {} ended without an exit code, stderr: {}",
                self.script.display(),
                stderr_text(&output.stderr)
            ),
        }
        ensure!(
            output.stderr.iter().all(u8::is_ascii_whitespace),
            "CP-SAT call {tag}: {} wrote to stderr: {}",
            self.script.display(),
            stderr_text(&output.stderr)
        );

        // Read the response and check it against the model
        let text = fs::read_to_string(&response_path)
            .with_context(|| format!("CP-SAT call {tag}: cannot read {}", response_path.display()))?;
        let response = self
            .read(&text, model)
            .with_context(|| format!("CP-SAT call {tag} ({})", response_path.display()))?;

        // Record the call
        self.records.push(Record {
            tag: tag.to_string(),
            status: response.status.word().to_string(),
            objective: response.objective,
            bound: response.bound,
            deterministic_time: response.deterministic_time,
        });
        Ok(response)
    }

    fn read(&self, text: &str, model: &Model) -> Result<Response> {
        let mut response = parse_response(text, model.variable_count())?;
        let header = format!("{HEADER}{}", self.pin);
        ensure!(text.lines().next() == Some(header.as_str()), "response was not written by ortools {}", self.pin);
        if !response.status.has_solution() {
            return Ok(response);
        }
        model.check_solution(&response.values)?;

        // The text form leaves out a zero objective or bound, so both are checked against the model.
        let Some(terms) = &model.objective else {
            ensure!(
                response.objective.is_none() && response.bound.is_none(),
                "response has an objective but the model has none"
            );
            return Ok(response);
        };
        let objective = response.objective.unwrap_or(0);
        let bound = response.bound.unwrap_or(0);
        let evaluated = Model::evaluate(terms, &response.values);
        ensure!(objective as i128 == evaluated, "objective_value {objective} differs from {evaluated}, the objective of the solution");
        ensure!(bound <= objective, "best_objective_bound {bound} lies above the objective {objective}");
        ensure!(
            response.status != Status::Optimal || bound == objective,
            "OPTIMAL response has best_objective_bound {bound} below the objective {objective}"
        );
        response.objective = Some(objective);
        response.bound = Some(bound);
        Ok(response)
    }

    /// Minimises each objective in turn. An OPTIMAL call fixes its objective at its value, a FEASIBLE
    /// one bounds it from above and leaves it not proven, and each solution is the hint of the next
    /// call. The first call's response comes back alone when it is INFEASIBLE or UNKNOWN.
    pub fn minimise_in_turn(
        &mut self,
        tag: &str,
        model: &Model,
        objectives: &[(String, Vec<(Var, i64)>)],
    ) -> Result<(Response, Vec<Minimum>)> {
        ensure!(!objectives.is_empty(), "CP-SAT call {tag} has no objective to minimise");
        let mut names = BTreeSet::new();
        for (name, _) in objectives {
            ensure!(names.insert(name.as_str()), "CP-SAT call {tag} has two objectives named {name}");
        }

        let mut current = model.clone();
        let mut best: Option<Response> = None;
        let mut minima = Vec::new();
        for (name, terms) in objectives {
            current.minimise(terms);
            let step_tag = format!("{tag}-{name}");
            let call_limit = self.parameters.deterministic_limit;
            if let Some(limit) = self.stage_limits.get(name) {
                self.parameters.deterministic_limit = *limit;
            }
            let response = self.solve(&step_tag, &current);
            self.parameters.deterministic_limit = call_limit;
            let response = response?;

            // Take this objective's value, from the earlier solution when this call found none
            let minimum = match (response.status, &best) {
                (Status::Infeasible | Status::Unknown, None) => return Ok((response, minima)),
                (Status::Infeasible, Some(_)) => {
                    bail!("CP-SAT call {step_tag} is INFEASIBLE, though the solution of the earlier objectives meets it")
                }
                (Status::Unknown, Some(previous)) => {
                    let value = Model::evaluate(terms, &previous.values) as i64;
                    Minimum {
                        name: name.clone(),
                        value,
                        proven: false,
                        bound: response.bound.unwrap_or(i64::MIN).min(value),
                        deterministic_time: response.deterministic_time,
                    }
                }
                (Status::Optimal | Status::Feasible, _) => {
                    let minimum = Minimum {
                        name: name.clone(),
                        value: response.objective.expect("checked against the model"),
                        proven: response.status == Status::Optimal,
                        bound: response.bound.expect("checked against the model"),
                        deterministic_time: response.deterministic_time,
                    };
                    best = Some(response);
                    minimum
                }
            };

            // Hold this objective for the next calls
            if minimum.proven {
                current.linear(terms, minimum.value, minimum.value);
            } else {
                current.linear(terms, i64::MIN, minimum.value);
            }
            current.hint = best.as_ref().expect("a solution is kept").values.clone();
            minima.push(minimum);
        }
        Ok((best.expect("a solution is kept"), minima))
    }

    pub fn records(&self) -> &[Record] {
        &self.records
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn read(folder: &str, name: &str) -> String {
        let path = root().join(folder).join(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    fn fixture(name: &str) -> String {
        read("tests/fixtures/cpsat", &format!("{name}.response.txt"))
    }

    fn failure(text: &str, variable_count: usize) -> String {
        format!("{:#}", parse_response(text, variable_count).unwrap_err())
    }

    #[test]
    fn literals_negate_as_cp_sat_does() {
        eprintln!("cpsat: literal numbering");
        let lit = Lit::new(4);
        assert_eq!((lit.0, lit.var(), lit.positive()), (4, 4, true));
        assert_eq!((lit.not().0, lit.not().var(), lit.not().positive()), (-5, 4, false));
        assert_eq!(lit.not().not(), lit);
        assert_eq!(Lit::new(0).not().0, -1);
    }

    #[test]
    fn text_is_the_same_for_the_same_model() {
        eprintln!("cpsat: build one model twice and compare the text");
        let build = || {
            let mut model = Model::new();
            let a = model.new_bool("a");
            let b = model.new_bool("b \"quoted\"");
            let x = model.new_int(-3, 9, "x");
            let five = model.constant(5);
            assert_eq!(model.constant(5), five);
            model.bool_or_if(&[Lit::new(a)], &[Lit::new(b).not()]);
            model.implies(Lit::new(b), Lit::new(a));
            model.exactly_one(&[Lit::new(a), Lit::new(b)]);
            model.at_most_one(&[]);
            model.linear_if(&[Lit::new(a).not()], &[(x, 2), (five, -1)], 0, 4);
            model.linear(&[(x, 1)], 3, 2);
            model.minimise(&[(x, 1), (b, 3)]);
            model
        };
        let text = build().to_text();
        assert_eq!(text, build().to_text());
        assert_eq!(build().variable_count(), 4);
        for expected in [
            "variables {\n  name: \"b \\\"quoted\\\"\"\n  domain: 0\n  domain: 1\n}\n",
            "variables {\n  name: \"constant_5\"\n  domain: 5\n  domain: 5\n}\n",
            "constraints {\n  enforcement_literal: 0\n  bool_or {\n    literals: -2\n  }\n}\n",
            "constraints {\n  bool_or {\n    literals: -2\n    literals: 0\n  }\n}\n",
            "constraints {\n  at_most_one {\n  }\n}\n",
            "constraints {\n  enforcement_literal: -1\n  linear {\n    vars: 2\n    vars: 3\n    coeffs: 2\n    coeffs: -1\n    domain: 0\n    domain: 4\n  }\n}\n",
            "constraints {\n  linear {\n    vars: 2\n    coeffs: 1\n  }\n}\n",
            "objective {\n  vars: 2\n  vars: 1\n  coeffs: 1\n  coeffs: 3\n}\n",
        ] {
            assert!(text.contains(expected), "missing\n{expected}in\n{text}");
        }

        // Check the order of variables and constraints
        let names: Vec<&str> = text.lines().filter_map(|line| line.strip_prefix("  name: ")).collect();
        assert_eq!(names, ["\"a\"", "\"b \\\"quoted\\\"\"", "\"x\"", "\"constant_5\""]);
        let kinds: Vec<&str> = text.lines().filter(|line| line.starts_with("  ") && line.ends_with(" {")).map(str::trim).collect();
        assert_eq!(kinds, ["bool_or {", "bool_or {", "exactly_one {", "at_most_one {", "linear {", "linear {"]);
    }

    #[test]
    fn names_are_escaped_byte_by_byte() {
        eprintln!("cpsat: escape names");
        assert_eq!(escape("net\\a'b\"\n\t\r"), "net\\\\a\\'b\\\"\\n\\t\\r");
        assert_eq!(escape("µ≠\u{1}\u{7f}"), "µ≠\\001\\177");
        assert_eq!(quoted(&format!("\"{}\"", escape("µ 'x' \"y\"\\"))).unwrap(), "µ 'x' \"y\"\\");
    }

    #[test]
    fn captured_statuses_read_back() {
        eprintln!("cpsat: read the captured OPTIMAL response");
        let optimal = parse_response(&fixture("knapsack"), 3).unwrap();
        assert_eq!(optimal.status, Status::Optimal);
        assert_eq!(optimal.values, [1, 0, 1]);
        assert_eq!((optimal.objective, optimal.bound), (Some(-11), Some(-11)));
        assert!(optimal.wall_time > 0.0);
        assert!(optimal.is_true(Lit::new(0)) && optimal.is_true(Lit::new(1).not()));

        eprintln!("cpsat: read the captured FEASIBLE response");
        let feasible = parse_response(&fixture("partition_feasible"), 34).unwrap();
        assert_eq!(feasible.status, Status::Feasible);
        assert_eq!(feasible.values.len(), 34);
        assert_eq!((feasible.objective, feasible.bound), (Some(668264), None));

        eprintln!("cpsat: read the captured INFEASIBLE and UNKNOWN responses");
        let infeasible = parse_response(&fixture("infeasible"), 6).unwrap();
        assert_eq!((infeasible.status, infeasible.values.len(), infeasible.objective), (Status::Infeasible, 0, None));
        let unknown = parse_response(&fixture("partition_unknown"), 34).unwrap();
        assert_eq!((unknown.status, unknown.values.len()), (Status::Unknown, 0));
        assert!(unknown.deterministic_time > 0.0);

        eprintln!("cpsat: drop the objective of a response without a solution");
        let text = fixture("partition_unknown").replace("num_booleans: 30\n", "objective_value: 10.0\nbest_objective_bound: -inf\n");
        let unknown = parse_response(&text, 34).unwrap();
        assert_eq!((unknown.objective, unknown.bound), (None, None));
        let text = fixture("partition_unknown").replace("num_booleans: 30\n", "best_objective_bound: 4.0\n");
        assert_eq!(parse_response(&text, 34).unwrap().bound, Some(4));

        eprintln!("cpsat: refuse the captured MODEL_INVALID response");
        let message = failure(&fixture("invalid"), 2);
        assert!(message.contains("found the model invalid") && message.contains("invalid domain"), "{message}");
    }

    #[test]
    #[should_panic(expected = "has no solution")]
    fn value_of_an_unsolved_response_panics() {
        eprintln!("cpsat: ask an INFEASIBLE response for a value");
        parse_response(&fixture("infeasible"), 6).unwrap().value(0);
    }

    #[test]
    fn garbled_responses_fail() {
        let cases = [
            ("garbled_unparsed", "unparsed line 4: `solution 0`"),
            ("garbled_number", "line 9: `wall_time: 0.00834.4643`: bad number"),
            ("garbled_integer", "line 14: `num_integers: 1.0`: bad integer"),
            ("garbled_duplicate_status", "duplicate status at line 3"),
            ("garbled_unknown_field", "unknown field `num_search_workers` at line 15"),
            ("garbled_status_word", "line 2: `status: SOLVED`: unknown status `SOLVED`"),
            ("garbled_fraction", "objective_value at line 6: `objective_value: -10.5`: -10.5 is not a whole number"),
            ("garbled_header", "does not begin with"),
            ("garbled_unknown_solution", "UNKNOWN response carries a solution of 3 values"),
            ("garbled_no_wall_time", "no wall_time"),
            ("garbled_string", "line 12: `solution_info: \"default\\qlp\"`: bad escape"),
            ("garbled_negative_time", "deterministic_time -0.00000005 is not a time"),
        ];
        for (name, expected) in cases {
            eprintln!("cpsat: refuse {name}");
            let message = failure(&read("tests/cases/cpsat", &format!("{name}.response.txt")), 3);
            assert!(message.contains(expected), "{name}: {message}");
        }

        eprintln!("cpsat: refuse empty and cut responses");
        assert!(failure("", 3).contains("empty"));
        let text = fixture("knapsack");
        assert!(failure(text.trim_end(), 3).contains("newline"));
        let (header, _) = text.split_once('\n').unwrap();
        assert!(failure(&format!("{header}\n"), 3).contains("no wall_time"));
    }

    #[test]
    fn responses_of_another_release_fail() {
        eprintln!("cpsat: read a response of the pinned release with another pin");
        let mut model = Model::new();
        let items: Vec<Var> = (1..=3).map(|item| model.new_bool(&format!("item{item}"))).collect();
        model.minimise(&[(items[0], -4), (items[1], -5), (items[2], -7)]);
        let mut solver = Solver {
            python: PathBuf::from("python"),
            script: PathBuf::from("tools/cpsat_solve.py"),
            pin: "9.15.6755".to_string(),
            parameters: Parameters { seed: 1, workers: 1, deterministic_limit: 1.0 },
            work: PathBuf::new(),
            records: Vec::new(),
            stage_limits: BTreeMap::new(),
        };
        solver.read(&fixture("knapsack"), &model).unwrap();
        solver.pin = "9.14.6206".to_string();
        let message = solver.read(&fixture("knapsack"), &model).unwrap_err().to_string();
        assert!(message.contains("not written by ortools 9.14.6206"), "{message}");
    }

    #[test]
    fn solution_length_must_match_the_model() {
        eprintln!("cpsat: read the 3-value knapsack solution against 2 and 4 variables");
        let text = fixture("knapsack");
        for count in [2, 4] {
            let message = failure(&text, count);
            assert!(message.contains(&format!("3 solution values but the model has {count} variables")), "{message}");
        }
    }

    #[test]
    fn numbers_are_read_strictly() {
        eprintln!("cpsat: number syntax");
        assert_eq!(integer("-9223372036854775808").unwrap(), i64::MIN);
        for bad in ["", "-", "+4", "1e3", "9223372036854775808", " 1"] {
            assert!(integer(bad).is_err(), "{bad}");
        }
        assert_eq!(double("5e-08").unwrap(), 5e-8);
        assert_eq!(double("-inf").unwrap(), f64::NEG_INFINITY);
        for bad in ["nan", "infinity", "0x10", "", "1,5", "e"] {
            assert!(double(bad).is_err(), "{bad}");
        }
        assert_eq!(whole(-11.0).unwrap(), -11);
        assert!(whole(f64::INFINITY).is_err());
        assert!(whole(9007199254740994.0).is_err());
    }

    #[test]
    fn versions_must_match_the_pin() {
        eprintln!("cpsat: compare versions with the pin");
        assert_eq!(pinned_version("matplotlib==3.11.2\nortools==9.15.6755  # CP-SAT\n").unwrap(), "9.15.6755");
        assert!(pinned_version("matplotlib==3.11.2\n").is_err());
        assert!(pinned_version("ortools>=9.15\n").is_err());
        assert!(pinned_version("ortools==9.15\n").is_err());
        assert!(pinned_version("ortools==9.15.6755\nortools==9.15.6755\n").is_err());
        let requirements = read(".", "requirements.txt");
        assert_eq!(pinned_version(&requirements).unwrap(), "9.15.6755");

        check_version("9.15.6755", "9.15.6755", Path::new("python")).unwrap();
        for other in ["9.14.6206", "9.15.6756", "9.15.6755.0", ""] {
            let message = check_version(other, "9.15.6755", Path::new("python")).unwrap_err().to_string();
            assert!(message.contains("pins 9.15.6755"), "{message}");
        }
    }

    #[test]
    fn parameters_are_checked_and_written() {
        eprintln!("cpsat: parameter limits and text");
        let good = Parameters { seed: 1, workers: 2, deterministic_limit: 30.0 };
        good.check().unwrap();
        assert_eq!(
            good.to_text(),
            "random_seed: 1\nnum_workers: 2\ninterleave_search: true\nmax_deterministic_time: 30.0\nlog_search_progress: false\n"
        );
        for bad in [
            Parameters { workers: 0, ..good },
            Parameters { seed: 1 << 31, ..good },
            Parameters { deterministic_limit: 0.0, ..good },
            Parameters { deterministic_limit: f64::INFINITY, ..good },
            Parameters { deterministic_limit: f64::NAN, ..good },
        ] {
            assert!(bad.check().is_err(), "{bad:?}");
        }
    }

    #[test]
    fn solutions_are_checked_against_the_model() {
        eprintln!("cpsat: check solutions against domains and constraints");
        let mut model = Model::new();
        let a = model.new_bool("a");
        let b = model.new_bool("b");
        let x = model.new_int(0, 5, "x");
        model.bool_or(&[Lit::new(a), Lit::new(b)]);
        model.at_most_one(&[Lit::new(a), Lit::new(b)]);
        model.linear_if(&[Lit::new(a)], &[(x, 1)], 3, 5);
        model.check_solution(&[1, 0, 4]).unwrap();
        model.check_solution(&[0, 1, 0]).unwrap();
        for (values, expected) in [
            (vec![1, 0], "2 values but the model has 3"),
            (vec![1, 0, 6], "outside its domain"),
            (vec![0, 0, 0], "constraint 0"),
            (vec![1, 1, 4], "constraint 1"),
            (vec![1, 0, 2], "constraint 2"),
        ] {
            let message = model.check_solution(&values).unwrap_err().to_string();
            assert!(message.contains(expected), "{values:?}: {message}");
        }
    }
}
