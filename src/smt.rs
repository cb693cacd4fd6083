// z3 process boundary

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, ensure, Context, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Value {
    Int(i64),
    Bool(bool),
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Model {
    values: BTreeMap<String, Value>,
}

impl Model {
    pub fn int(&self, name: &str) -> Result<i64> {
        match self.values.get(name) {
            Some(Value::Int(value)) => Ok(*value),
            Some(Value::Bool(_)) => bail!("model value {name} is a Bool, not an Int"),
            None => bail!("model has no value for {name}"),
        }
    }

    pub fn bool(&self, name: &str) -> Result<bool> {
        match self.values.get(name) {
            Some(Value::Bool(value)) => Ok(*value),
            Some(Value::Int(_)) => bail!("model value {name} is an Int, not a Bool"),
            None => bail!("model has no value for {name}"),
        }
    }

    #[cfg(test)]
    pub fn len(&self) -> usize {
        self.values.len()
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Answer {
    Sat(Model),
    Unsat,
    Unknown,
}

impl Answer {
    fn word(&self) -> &'static str {
        match self {
            Answer::Sat(_) => "sat",
            Answer::Unsat => "unsat",
            Answer::Unknown => "unknown",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CallRecord {
    pub tag: String,
    pub answer: String,
    pub bound: Option<i64>,
    pub value: Option<i64>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Minimum {
    pub model: Model,
    pub value: i64,
    pub proven: bool,
    pub open_bound: Option<i64>,
    pub calls: usize,
}

pub fn parse_answer(stdout: &str, stderr: &str, exit_code: Option<i32>) -> Result<Answer> {
    let lines: Vec<&str> = stdout.lines().collect();

    // Reject solver errors before anything else
    if let Some(index) = lines
        .iter()
        .position(|line| line.trim_start().starts_with("(error"))
    {
        bail!("z3 reported an error at {}", quote(&lines, index));
    }

    // Check exit status and stderr
    match exit_code {
        Some(0) => {}
        Some(code) => bail!(
            "z3 exited with code {code}, stderr: {}",
            stderr_text(stderr)
        ),
        None => bail!(
            "z3 ended without an exit code, stderr: {}",
            stderr_text(stderr)
        ),
    }
    ensure!(
        stderr.trim().is_empty(),
        "z3 wrote to stderr: {}",
        stderr_text(stderr)
    );

    // Read the status line
    let Some(first) = lines.iter().position(|line| !line.trim().is_empty()) else {
        bail!("z3 printed no answer");
    };
    let answer = match lines[first] {
        "sat" => return parse_model(&lines, first + 1).map(Answer::Sat),
        "unsat" => Answer::Unsat,
        "unknown" => Answer::Unknown,
        _ => bail!("expected sat, unsat or unknown at {}", quote(&lines, first)),
    };

    // Allow nothing after unsat or unknown
    if let Some(extra) = lines
        .iter()
        .skip(first + 1)
        .position(|line| !line.trim().is_empty())
    {
        bail!(
            "unexpected text after {} at {}",
            answer.word(),
            quote(&lines, first + 1 + extra)
        );
    }
    Ok(answer)
}

pub fn parse_version(version_output: &str) -> Result<String> {
    let line = version_output.lines().next().unwrap_or("").trim();
    line.strip_prefix("Z3 version ")
        .and_then(|rest| rest.split_whitespace().next())
        .filter(|version| numeric_fields(version) == Some(3))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("unrecognised z3 version line `{line}`"))
}

pub fn pinned_version(requirements_text: &str) -> Result<String> {
    let mut pins = requirements_text
        .lines()
        .map(|line| line.split('#').next().unwrap_or("").trim())
        .filter_map(|line| line.strip_prefix("z3-solver=="));
    let pin = pins
        .next()
        .ok_or_else(|| anyhow!("requirements have no z3-solver== line"))?;
    ensure!(
        pins.next().is_none(),
        "requirements pin z3-solver more than once"
    );

    // The fourth field of the wheel version is a packaging number, not part of the z3 release.
    ensure!(
        numeric_fields(pin) == Some(4),
        "z3-solver pin `{pin}` is not of the form A.B.C.D"
    );
    Ok(pin.split('.').take(3).collect::<Vec<_>>().join("."))
}

pub struct Solver {
    binary: PathBuf,
    seed: u32,
    rlimit: u64,
    work_dir: PathBuf,
    records: Vec<CallRecord>,
}

impl Solver {
    pub fn new(
        binary: &Path,
        expected: &str,
        seed: u32,
        rlimit: u64,
        work_dir: &Path,
    ) -> Result<Solver> {
        // z3 reads an rlimit of 0 as no limit at all, so a hard model would never return.
        ensure!(rlimit > 0, "rlimit must be positive");

        // Ask the binary for its version
        let output = Command::new(binary)
            .arg("--version")
            .output()
            .with_context(|| format!("cannot run z3 at {}", binary.display()))?;
        ensure!(
            output.status.success(),
            "`{} --version` failed, stderr: {}",
            binary.display(),
            stderr_text(&String::from_utf8_lossy(&output.stderr))
        );
        let found = parse_version(&String::from_utf8_lossy(&output.stdout))?;
        check_version(&found, expected, binary)?;

        // Prepare the work folder
        fs::create_dir_all(work_dir)
            .with_context(|| format!("cannot create z3 work folder {}", work_dir.display()))?;
        Ok(Solver {
            binary: binary.to_path_buf(),
            seed,
            rlimit,
            work_dir: work_dir.to_path_buf(),
            records: Vec::new(),
        })
    }

    #[cfg(test)]
    pub fn check(&mut self, tag: &str, script: &str) -> Result<Answer> {
        self.call(tag, script, None, None)
    }

    pub fn minimise(
        &mut self,
        tag: &str,
        script: &str,
        objective: &str,
        lower: i64,
    ) -> Result<Minimum> {
        search(tag, script, objective, lower, None, |step_tag, text, bound| {
            self.call(step_tag, text, bound, Some(objective))
        })
    }

    /// Minimises a later objective, keeping the model of the earlier ones when the first call
    /// answers unknown. That model satisfies the script, so the objective keeps its value in it.
    pub fn minimise_after(
        &mut self,
        tag: &str,
        script: &str,
        objective: &str,
        lower: i64,
        previous: &Model,
    ) -> Result<Minimum> {
        search(tag, script, objective, lower, Some(previous), |step_tag, text, bound| {
            self.call(step_tag, text, bound, Some(objective))
        })
    }

    pub fn records(&self) -> &[CallRecord] {
        &self.records
    }

    // The older arithmetic solver (smt.arith.solver 2) routes egret_clkbuf_x4 at 7 sites within the
    // rlimit; the default solver 6 does not once the timed tactics below are left out.
    fn header(&self) -> String {
        format!(
            "(set-option :smt.random_seed {seed})\n(set-option :sat.random_seed {seed})\n(set-option :smt.arith.solver 2)\n(set-option :rlimit {rlimit})\n",
            seed = self.seed,
            rlimit = self.rlimit
        )
    }

    fn call(
        &mut self,
        tag: &str,
        script: &str,
        bound: Option<i64>,
        objective: Option<&str>,
    ) -> Result<Answer> {
        ensure!(
            !tag.is_empty()
                && !tag.starts_with('.')
                && tag
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || "-_.".contains(c)),
            "z3 call tag `{tag}` is not a plain file name"
        );
        let script_path = self.work_dir.join(format!("{tag}.smt2"));
        let out_path = self.work_dir.join(format!("{tag}.out"));

        // Write the script
        let mut text = self.header();
        text.push_str(script);
        if !text.ends_with('\n') {
            text.push('\n');
        }
        // A plain check-sat runs z3's tactic for the logic, whose sub-tactics stop on wall-clock
        // timers, so a loaded machine gets another model or unknown. The SMT core alone has no timer.
        text.push_str("(check-sat-using smt)\n");
        fs::write(&script_path, text)
            .with_context(|| format!("cannot write {}", script_path.display()))?;

        // Run z3 and keep its stdout before parsing, so a failed call can be inspected
        let output = Command::new(&self.binary)
            .arg("-model")
            .arg(&script_path)
            .output()
            .with_context(|| format!("cannot run z3 at {}", self.binary.display()))?;
        fs::write(&out_path, &output.stdout)
            .with_context(|| format!("cannot write {}", out_path.display()))?;

        // Parse the answer
        let stdout = String::from_utf8(output.stdout)
            .map_err(|_| anyhow!("z3 output in {} is not UTF-8", out_path.display()))?;
        let stderr = String::from_utf8_lossy(&output.stderr);
        let answer = parse_answer(&stdout, &stderr, output.status.code())
            .with_context(|| format!("z3 call {tag} ({})", script_path.display()))?;

        // Record the call
        let value = match (&answer, objective) {
            (Answer::Sat(model), Some(name)) => model.int(name).ok(),
            _ => None,
        };
        self.records.push(CallRecord {
            tag: tag.to_string(),
            answer: answer.word().to_string(),
            bound,
            value,
        });
        Ok(answer)
    }
}

fn check_version(found: &str, expected: &str, binary: &Path) -> Result<()> {
    ensure!(
        found == expected,
        "z3 at {} is version {found}, but the project pins {expected}",
        binary.display()
    );
    Ok(())
}

fn search(
    tag: &str,
    script: &str,
    objective: &str,
    lower: i64,
    previous: Option<&Model>,
    mut run: impl FnMut(&str, &str, Option<i64>) -> Result<Answer>,
) -> Result<Minimum> {
    ensure!(
        !objective.is_empty()
            && !objective.contains(|c: char| c.is_whitespace() || "()|;\"".contains(c)),
        "objective `{objective}` is not a plain symbol"
    );

    // Find a first model
    let mut model = match (run(tag, script, None)?, previous) {
        (Answer::Sat(model), _) => model,
        (Answer::Unsat, _) => bail!("{tag} has no solution (the first call answered unsat)"),
        (Answer::Unknown, Some(previous)) => {
            let value = objective_value(previous, objective, lower, tag)?;
            return Ok(Minimum { model: previous.clone(), value, proven: false, open_bound: None, calls: 1 });
        }
        (Answer::Unknown, None) => {
            bail!("{tag} has no model within the rlimit (the first call answered unknown)")
        }
    };
    let mut value = objective_value(&model, objective, lower, tag)?;

    // Bisect between the lower end and the best value
    let separator = if script.ends_with('\n') { "" } else { "\n" };
    let mut low = lower;
    let mut calls = 1;
    let mut open_bound = None;
    while low < value {
        let bound = ((low as i128 + value as i128).div_euclid(2)) as i64;
        let step_tag = format!("{tag}-{calls}");
        let bounded = format!(
            "{script}{separator}(assert (<= {objective} {}))\n",
            smt_int(bound)
        );
        calls += 1;
        match run(&step_tag, &bounded, Some(bound))? {
            Answer::Sat(next) => {
                let next_value = objective_value(&next, objective, lower, &step_tag)?;
                ensure!(
                    next_value <= bound,
                    "{step_tag} model sets {objective} = {next_value}, above the bound {bound}"
                );
                model = next;
                value = next_value;
            }
            Answer::Unsat => low = bound + 1,
            Answer::Unknown => {
                open_bound = Some(bound);
                break;
            }
        }
    }

    Ok(Minimum {
        model,
        value,
        proven: open_bound.is_none(),
        open_bound,
        calls,
    })
}

fn objective_value(model: &Model, objective: &str, lower: i64, tag: &str) -> Result<i64> {
    let value = model
        .int(objective)
        .with_context(|| format!("z3 call {tag}"))?;
    ensure!(
        value >= lower,
        "{tag} model sets {objective} = {value}, below the given lower end {lower}"
    );
    Ok(value)
}

fn smt_int(value: i64) -> String {
    if value < 0 {
        format!("(- {})", value.unsigned_abs())
    } else {
        value.to_string()
    }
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

fn stderr_text(stderr: &str) -> String {
    match stderr.trim() {
        "" => "(empty)".to_string(),
        text => format!("`{text}`"),
    }
}

// Model reader

#[derive(Clone, Copy)]
struct Token<'a> {
    text: &'a str,
    line: usize,
}

struct Cursor<'a, 'b> {
    lines: &'b [&'a str],
    tokens: Vec<Token<'a>>,
    position: usize,
}

impl<'a> Cursor<'a, '_> {
    fn next(&mut self) -> Result<Token<'a>> {
        let Some(token) = self.tokens.get(self.position).copied() else {
            let last = self
                .lines
                .iter()
                .rposition(|line| !line.trim().is_empty())
                .unwrap_or(0);
            bail!(
                "model does not close, output ends at {}",
                quote(self.lines, last)
            );
        };
        self.position += 1;
        Ok(token)
    }

    fn expect(&mut self, text: &str) -> Result<Token<'a>> {
        let token = self.next()?;
        ensure!(
            token.text == text,
            "expected `{text}` but found `{}` at {}",
            token.text,
            quote(self.lines, token.line)
        );
        Ok(token)
    }

    fn int(&mut self) -> Result<i64> {
        let token = self.next()?;
        let (digits, negative) = if token.text == "(" {
            self.expect("-")?;
            let digits = self.next()?;
            self.expect(")")?;
            (digits, true)
        } else {
            (token, false)
        };
        ensure!(
            !digits.text.is_empty() && digits.text.bytes().all(|b| b.is_ascii_digit()),
            "bad Int value `{}` at {}",
            digits.text,
            quote(self.lines, digits.line)
        );
        let magnitude: i128 = digits
            .text
            .parse()
            .ok()
            .filter(|&value| value <= u64::MAX as i128)
            .ok_or_else(|| {
                anyhow!(
                    "Int value `{}` out of range at {}",
                    digits.text,
                    quote(self.lines, digits.line)
                )
            })?;
        let value = if negative { -magnitude } else { magnitude };
        i64::try_from(value).map_err(|_| {
            anyhow!(
                "Int value `{}` out of range at {}",
                digits.text,
                quote(self.lines, digits.line)
            )
        })
    }

    fn boolean(&mut self) -> Result<bool> {
        let token = self.next()?;
        match token.text {
            "true" => Ok(true),
            "false" => Ok(false),
            other => bail!(
                "bad Bool value `{other}` at {}",
                quote(self.lines, token.line)
            ),
        }
    }
}

fn tokenize<'a>(lines: &[&'a str], start: usize) -> Result<Vec<Token<'a>>> {
    let mut tokens = Vec::new();
    for (index, line) in lines.iter().enumerate().skip(start) {
        let mut rest = line.trim_start();
        while let Some(first) = rest.chars().next() {
            let length = match first {
                '(' | ')' => 1,
                '|' => match rest[1..].find('|') {
                    Some(end) => end + 2,
                    None => bail!("unclosed quoted symbol at {}", quote(lines, index)),
                },
                _ => rest
                    .find(|c: char| c.is_whitespace() || c == '(' || c == ')')
                    .unwrap_or(rest.len()),
            };
            tokens.push(Token {
                text: &rest[..length],
                line: index,
            });
            rest = rest[length..].trim_start();
        }
    }
    Ok(tokens)
}

fn parse_model(lines: &[&str], start: usize) -> Result<Model> {
    let mut cursor = Cursor {
        lines,
        tokens: tokenize(lines, start)?,
        position: 0,
    };
    let mut values = BTreeMap::new();

    // Read each define-fun up to the closing parenthesis
    cursor.expect("(")?;
    loop {
        let token = cursor.next()?;
        match token.text {
            ")" => break,
            "(" => {}
            other => bail!(
                "unexpected `{other}` in model at {}",
                quote(lines, token.line)
            ),
        }
        cursor.expect("define-fun")?;
        let name = cursor.next()?;
        ensure!(
            name.text != "(" && name.text != ")",
            "missing constant name at {}",
            quote(lines, name.line)
        );
        cursor.expect("(")?;
        cursor.expect(")")?;
        let sort = cursor.next()?;
        let value = match sort.text {
            "Int" => Value::Int(cursor.int()?),
            "Bool" => Value::Bool(cursor.boolean()?),
            other => bail!("unsupported sort `{other}` at {}", quote(lines, sort.line)),
        };
        cursor.expect(")")?;
        let key = name
            .text
            .strip_prefix('|')
            .and_then(|text| text.strip_suffix('|'))
            .unwrap_or(name.text);
        ensure!(
            values.insert(key.to_string(), value).is_none(),
            "duplicate value for {key} at {}",
            quote(lines, name.line)
        );
    }

    // Allow nothing after the model
    if let Some(extra) = cursor.tokens.get(cursor.position) {
        bail!(
            "unexpected text after the model at {}",
            quote(lines, extra.line)
        );
    }
    Ok(Model { values })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn binary() -> PathBuf {
        let path = root().join(".venv/bin/z3");
        assert!(
            path.is_file(),
            "pinned z3 is missing at {}; install it with `python3 -m venv .venv && .venv/bin/pip install -r requirements.txt`",
            path.display()
        );
        path
    }

    fn pin() -> String {
        let text = fs::read_to_string(root().join("requirements.txt"))
            .expect("cannot read requirements.txt");
        pinned_version(&text).expect("requirements.txt has no usable z3-solver pin")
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
        let path = std::env::temp_dir().join(format!("egret-smt-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        Scratch(path)
    }

    fn start_solver(name: &str, rlimit: u64) -> (Solver, Scratch) {
        let dir = scratch(name);
        let solver =
            Solver::new(&binary(), &pin(), 1, rlimit, &dir.0).expect("cannot start the pinned z3");
        (solver, dir)
    }

    fn fixture(name: &str) -> (String, String, Option<i32>) {
        let base = root().join("tests/fixtures/z3");
        let read = |extension: &str| {
            let path = base.join(format!("{name}.{extension}"));
            fs::read_to_string(&path)
                .unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
        };
        let status = read("status").trim().parse().expect("bad fixture status");
        (read("out"), read("err"), Some(status))
    }

    fn width_answer(width: i64) -> Answer {
        let text = format!(
            "sat\n(\n  (define-fun width () Int\n    {})\n)\n",
            smt_int(width)
        );
        parse_answer(&text, "", Some(0)).unwrap()
    }

    const SQUARE: &str = "(declare-const x Int)
(declare-const y Int)
(assert (>= x 7))
(assert (> y 20))
(assert (>= (* x x) (+ (* 3 y) 50)))
";

    // Below 80 the model must factor a product of two large primes, which runs out of rlimit.
    const FACTOR: &str = "(declare-const width Int)
(declare-const a Int)
(declare-const b Int)
(assert (>= width 0))
(assert (or (>= width 80) (and (> a 1) (> b 1) (= (* a b) 1000000016000000063))))
";

    #[test]
    fn sat_model_reads_back() {
        eprintln!("smt: parse the captured sat model");
        let (stdout, stderr, status) = fixture("sat_model");
        let Answer::Sat(model) = parse_answer(&stdout, &stderr, status).unwrap() else {
            panic!("sat_model fixture did not parse as sat");
        };
        assert_eq!(model.len(), 4);
        assert_eq!(model.int("x").unwrap(), 11);
        assert_eq!(model.int("offset").unwrap(), -5);
        assert!(model.bool("flipped").unwrap());
        assert!(!model.bool("spare").unwrap());

        // Check missing names and wrong sorts
        assert!(model.int("missing").is_err());
        assert!(model.bool("missing").is_err());
        assert!(model.int("flipped").is_err());
        assert!(model.bool("x").is_err());
    }

    #[test]
    fn unsat_and_unknown_fixtures_parse() {
        eprintln!("smt: parse the captured unsat and unknown answers");
        let (stdout, stderr, status) = fixture("unsat");
        assert_eq!(
            parse_answer(&stdout, &stderr, status).unwrap(),
            Answer::Unsat
        );
        let (stdout, stderr, status) = fixture("unknown_3sat");
        assert_eq!(
            parse_answer(&stdout, &stderr, status).unwrap(),
            Answer::Unknown
        );
    }

    #[test]
    fn fixtures_match_pinned_binary() {
        let binary = binary();
        for name in [
            "sat_model",
            "unsat",
            "unknown_3sat",
            "minimize_rlimit",
            "minimize_unknown_model",
        ] {
            eprintln!("smt: rerun case {name}");
            let case = root().join(format!("tests/cases/z3/{name}.smt2"));
            let output = Command::new(&binary)
                .arg("-model")
                .arg(&case)
                .output()
                .expect("cannot run z3");
            let (stdout, stderr, status) = fixture(name);
            assert_eq!(
                String::from_utf8_lossy(&output.stdout),
                stdout,
                "{name} stdout"
            );
            assert_eq!(
                String::from_utf8_lossy(&output.stderr),
                stderr,
                "{name} stderr"
            );
            assert_eq!(output.status.code(), status, "{name} exit code");
        }
    }

    #[test]
    fn error_line_is_never_a_value() {
        eprintln!("smt: reject the (minimize) rlimit error");
        let (stdout, stderr, status) = fixture("minimize_rlimit");
        assert_eq!(status, Some(1));
        let message = format!("{:#}", parse_answer(&stdout, &stderr, status).unwrap_err());
        assert!(
            message.contains("max. resource limit exceeded"),
            "{message}"
        );

        // Fail on the error line even with a clean exit code
        assert!(parse_answer(&stdout, &stderr, Some(0)).is_err());

        // The SMT core ignores (minimize), so an undeclared constant raises the error line here.
        eprintln!("smt: reject an error line from the pinned binary");
        let (mut solver, dir) = start_solver("error-line", 10);
        let script = format!("{SQUARE}(assert (> undeclared 0))\n");
        let message = format!("{:#}", solver.check("undeclared", &script).unwrap_err());
        assert!(message.contains("unknown constant undeclared"), "{message}");
        assert!(fs::read_to_string(dir.0.join("undeclared.out"))
            .unwrap()
            .starts_with("(error"));
        assert!(solver.records().is_empty());
    }

    #[test]
    fn unknown_followed_by_model_fails() {
        eprintln!("smt: reject unknown followed by a model");
        let (stdout, stderr, status) = fixture("minimize_unknown_model");
        let message = format!("{:#}", parse_answer(&stdout, &stderr, status).unwrap_err());
        assert!(message.contains("line 2: `(`"), "{message}");
    }

    #[test]
    fn garbled_outputs_fail() {
        let cases = [
            (
                "garbled_truncated",
                "model does not close, output ends at line 5",
            ),
            (
                "garbled_stray_line",
                "line 5: `WARNING: stray solver message`",
            ),
            ("garbled_real_sort", "unsupported sort `Real` at line 5"),
            ("garbled_duplicate", "duplicate value for x at line 5"),
            ("garbled_function", "expected `)` but found `(` at line 3"),
            ("garbled_trailing_text", "after the model at line 6: `sat`"),
            ("garbled_bare_negative", "bad Int value `-5` at line 4"),
            ("garbled_bool_value", "bad Bool value `1` at line 4"),
            ("garbled_status", "line 1: `SAT`"),
            ("garbled_after_unsat", "after unsat at line 2"),
            ("garbled_int_overflow", "out of range at line 4"),
        ];
        for (name, expected) in cases {
            eprintln!("smt: reject {name}");
            let path = root().join(format!("tests/cases/z3/{name}.out"));
            let stdout = fs::read_to_string(&path)
                .unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
            let message = format!("{:#}", parse_answer(&stdout, "", Some(0)).unwrap_err());
            assert!(message.contains(expected), "{name}: {message}");
        }
    }

    #[test]
    fn bad_exits_fail() {
        eprintln!("smt: reject empty output, bad exit codes and stderr text");
        assert!(parse_answer("", "", Some(0)).is_err());
        assert!(parse_answer("\n\n", "", Some(0)).is_err());
        let message = format!(
            "{:#}",
            parse_answer("sat\n(\n)\n", "killed", None).unwrap_err()
        );
        assert!(
            message.contains("without an exit code") && message.contains("killed"),
            "{message}"
        );
        let message = format!(
            "{:#}",
            parse_answer("unsat\n", "out of memory", Some(101)).unwrap_err()
        );
        assert!(
            message.contains("code 101") && message.contains("out of memory"),
            "{message}"
        );
        assert!(parse_answer("unsat\n", "WARNING: odd input", Some(0)).is_err());
    }

    #[test]
    fn routing_query_gives_one_model_under_load() {
        // three runs a core keep every core busy and each run waiting part of the time
        let count = 3 * std::thread::available_parallelism().map(|cores| cores.get()).unwrap_or(2).max(2);
        eprintln!("smt: run the routing query of egret_clkbuf_x4 {count} times at once");
        let script = fs::read_to_string(root().join("tests/cases/z3/clkbuf_route.smt2")).unwrap();
        let answers: Vec<String> = std::thread::scope(|scope| {
            let runs: Vec<_> = (0..count)
                .map(|run| {
                    let script = &script;
                    scope.spawn(move || {
                        let (mut solver, _dir) = start_solver(&format!("route-{run}"), 20_000_000);
                        format!("{:?}", solver.check("route", script).unwrap())
                    })
                })
                .collect();
            runs.into_iter().map(|run| run.join().unwrap()).collect()
        });
        assert!(answers[0].starts_with("Sat"), "{}", &answers[0][..answers[0].len().min(80)]);
        assert!(answers.iter().all(|answer| *answer == answers[0]), "the runs gave different answers");
    }

    #[test]
    fn unknown_first_call_keeps_the_earlier_model() {
        eprintln!("smt: a later objective whose first call is unknown keeps the earlier model");
        let earlier = match width_answer(4) {
            Answer::Sat(model) => model,
            _ => unreachable!(),
        };
        let minimum = search("later", "(declare-const width Int)", "width", 0, Some(&earlier), |_, _, _| Ok(Answer::Unknown)).unwrap();
        assert_eq!((minimum.value, minimum.proven, minimum.open_bound, minimum.calls), (4, false, None, 1));
        let below = search("later", "(declare-const width Int)", "width", 5, Some(&earlier), |_, _, _| Ok(Answer::Unknown));
        assert!(below.is_err(), "a kept model below the lower end must fail");
        let without = search("first", "(declare-const width Int)", "width", 0, None, |_, _, _| Ok(Answer::Unknown));
        assert!(without.unwrap_err().to_string().contains("first call answered unknown"));
    }

    #[test]
    fn versions_must_match_the_pin() {
        eprintln!("smt: compare versions with the pin");
        assert_eq!(
            parse_version("Z3 version 4.15.4 - 64 bit\n").unwrap(),
            "4.15.4"
        );
        let other = parse_version("Z3 version 4.13.3 - 64 bit").unwrap();
        let message = check_version(&other, "4.15.4", Path::new("z3"))
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("4.13.3") && message.contains("4.15.4"),
            "{message}"
        );
        assert!(parse_version("z3 4.15.4").is_err());

        // Read the requirements pin
        assert_eq!(
            pinned_version("numpy==2.0.0\nz3-solver==4.15.4.0\n").unwrap(),
            "4.15.4"
        );
        assert!(pinned_version("numpy==2.0.0\n").is_err());
        assert!(pinned_version("z3-solver>=4.15\n").is_err());
        assert!(pinned_version("z3-solver==4.15.4\n").is_err());

        eprintln!("smt: start the pinned binary against the wrong version");
        let dir = scratch("wrong-version");
        let message = format!(
            "{:#}",
            Solver::new(&binary(), "4.13.3", 1, 1000, &dir.0)
                .err()
                .unwrap()
        );
        assert!(
            message.contains("4.13.3") && message.contains(&pin()),
            "{message}"
        );
        assert!(Solver::new(&binary(), &pin(), 1, 0, &dir.0).is_err());
    }

    #[test]
    fn first_call_unsat_or_unknown_fails() {
        eprintln!("smt: minimise an unsat script");
        let (mut solver, _dir) = start_solver("first-unsat", 1_000_000);
        let script = "(declare-const x Int)\n(assert (> x 10))\n(assert (< x 5))\n";
        let message = format!(
            "{:#}",
            solver.minimise("empty", script, "x", 0).unwrap_err()
        );
        assert!(message.contains("no solution"), "{message}");

        eprintln!("smt: minimise with an rlimit too small for a first model");
        let (mut solver, _dir) = start_solver("first-unknown", 1);
        let message = format!(
            "{:#}",
            solver.minimise("starved", SQUARE, "x", 7).unwrap_err()
        );
        assert!(message.contains("no model within the rlimit"), "{message}");
        assert_eq!(solver.records()[0].answer, "unknown");
    }

    #[test]
    fn minimise_keeps_model_when_bound_runs_out() {
        eprintln!("smt: minimise until a bounded call answers unknown");
        let (mut solver, dir) = start_solver("open-bound", 1_000_000);
        let minimum = solver.minimise("factor", FACTOR, "width", 0).unwrap();
        assert_eq!(minimum.value, 80);
        assert_eq!(minimum.model.int("width").unwrap(), 80);
        assert!(!minimum.proven);
        assert_eq!(minimum.open_bound, Some(40));
        assert_eq!(minimum.calls, 2);
        let expected = [
            CallRecord {
                tag: "factor".into(),
                answer: "sat".into(),
                bound: None,
                value: Some(80),
            },
            CallRecord {
                tag: "factor-1".into(),
                answer: "unknown".into(),
                bound: Some(40),
                value: None,
            },
        ];
        assert_eq!(solver.records(), expected);
        assert_eq!(
            fs::read_to_string(dir.0.join("factor-1.out")).unwrap(),
            "unknown\n"
        );
    }

    #[test]
    fn search_steps_through_scripted_answers() {
        eprintln!("smt: bisect over scripted answers");
        let mut answers = vec![
            width_answer(5),
            Answer::Unsat,
            width_answer(1),
            Answer::Unknown,
        ]
        .into_iter();
        let mut calls = Vec::new();
        let minimum = search(
            "row",
            "(declare-const width Int)",
            "width",
            -10,
            None,
            |tag, text, bound| {
                calls.push((
                    tag.to_string(),
                    text.lines().last().unwrap().to_string(),
                    bound,
                ));
                Ok(answers.next().expect("search asked for too many answers"))
            },
        )
        .unwrap();
        assert_eq!(minimum.value, 1);
        assert!(!minimum.proven);
        assert_eq!(minimum.open_bound, Some(-1));
        assert_eq!(minimum.calls, 4);
        let bounds: Vec<_> = calls
            .iter()
            .map(|(tag, last, bound)| (tag.as_str(), last.as_str(), *bound))
            .collect();
        assert_eq!(
            bounds,
            [
                ("row", "(declare-const width Int)", None),
                ("row-1", "(assert (<= width (- 3)))", Some(-3)),
                ("row-2", "(assert (<= width 1))", Some(1)),
                ("row-3", "(assert (<= width (- 1)))", Some(-1)),
            ]
        );
    }

    #[test]
    fn minimise_reaches_optimum_deterministically() {
        let mut runs = Vec::new();
        for name in ["square-a", "square-b"] {
            eprintln!("smt: minimise x in {name}");
            let (mut solver, dir) = start_solver(name, 1_000_000);
            let minimum = solver.minimise("square", SQUARE, "x", 7).unwrap();
            assert_eq!(minimum.value, 11);
            assert!(minimum.proven);
            assert_eq!(minimum.open_bound, None);
            assert_eq!(minimum.calls, solver.records().len());
            let script = fs::read_to_string(dir.0.join("square.smt2")).unwrap();
            assert!(script.starts_with(
                "(set-option :smt.random_seed 1)\n(set-option :sat.random_seed 1)\n(set-option :smt.arith.solver 2)\n(set-option :rlimit 1000000)\n"
            ));
            runs.push((solver.records().to_vec(), dir));
        }

        eprintln!("smt: compare the two runs");
        let (records, first_dir) = &runs[0];
        let (other_records, second_dir) = &runs[1];
        assert_eq!(records, other_records);
        for record in records {
            let name = format!("{}.out", record.tag);
            let first = fs::read(first_dir.0.join(&name)).unwrap();
            assert_eq!(
                first,
                fs::read(second_dir.0.join(&name)).unwrap(),
                "{name} differs between runs"
            );
        }
    }
}
