// Balance bench tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

// Each stand-in for egret_clkbuf_x4 is an ideal switch pair. When A crosses vdd/2, X is switched
// to VDD through R_up or to VSS through R_down and charges the bench's load C = 0.2592 pF, so X
// reaches 50% at ln 2 · R · C after the input's own 50% point:
//
//   R = 1600 ohm:   0.693147 · 1600   · 0.2592 pF = 287.46 ps
//   R = 1755.2 ohm: 0.693147 · 1755.2 · 0.2592 pF = 315.35 ps
//   R = 1764.8 ohm: 0.693147 · 1764.8 · 0.2592 pF = 317.07 ps
//   R = 2000 ohm:   0.693147 · 2000   · 0.2592 pF = 359.33 ps
//
// The imbalance is then the resistor ratio less one: 2000 / 1600 gives 25%, 1764.8 / 1600 gives
// 10.3% and 1755.2 / 1600 gives 9.7%. The switches flip at the first time point after the
// crossing, and the bench steps at most 1 ps, so a measured delay runs up to about 0.7 ps short
// of the hand value and the imbalance differs from it by up to about 0.15 points. The cases at the
// limit sit 0.3 points from it for that reason.
const LOAD_FARADS: f64 = 0.2592e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn hand_delay_ps(ohms: f64) -> f64 {
    std::f64::consts::LN_2 * ohms * LOAD_FARADS * 1e12
}

fn hand_imbalance_pct(up: f64, down: f64) -> f64 {
    100.0 * (up.max(down) / up.min(down) - 1.0)
}

/// Reads the specification row's limit from the project's configuration.
fn limit_pct() -> f64 {
    let text = std::fs::read_to_string(root().join("signoff/egret.toml")).expect("cannot read signoff/egret.toml");
    let config: toml::Table = toml::from_str(&text).expect("signoff/egret.toml does not parse");
    let rows = config["spec"].as_array().expect("signoff/egret.toml has no [[spec]] rows");
    let row = rows.iter().find(|row| row["name"].as_str() == Some("clkbuf_x4_balance")).expect("no spec row clkbuf_x4_balance");
    assert_eq!(row["figure"].as_str(), Some("clkbuf_balance.imbalance_pct"));
    row["max"].as_float().or_else(|| row["max"].as_integer().map(|value| value as f64)).expect("clkbuf_x4_balance has no max")
}

struct Run {
    success: bool,
    figures: BTreeMap<String, f64>,
    log: String,
}

impl Run {
    fn figure(&self, name: &str) -> f64 {
        match self.figures.get(name) {
            Some(value) => *value,
            None => panic!("the bench printed no {name}:\n{}", self.log),
        }
    }
}

/// Runs the bench on a stand-in cell as signoff assembles a run: title, vdd, cell, then the deck.
fn run_bench(name: &str, cell: Option<&Path>, vdd: f64) -> Run {
    let deck = std::fs::read_to_string(root().join("benches/clkbuf_balance.sp")).expect("cannot read benches/clkbuf_balance.sp");
    let (title, body) = deck.split_once('\n').expect("the bench has no body");
    assert!(title.starts_with('*'), "the bench's first line is not a title: {title}");

    let folder = std::env::temp_dir().join(format!("egret-clkbuf-balance-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let include = cell.map(|path| format!(".include \"{}\"\n", path.display())).unwrap_or_default();
    std::fs::write(folder.join("run.sp"), format!("{title}\n.param vdd={vdd}\n{include}{body}")).unwrap();

    let output = Command::new("ngspice")
        .arg("-b")
        .arg("run.sp")
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot run ngspice");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();

    // read "name = number" lines, as signoff does
    let mut figures = BTreeMap::new();
    for line in stdout.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let label = left.trim();
        if label.is_empty() || !label.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Some(Ok(value)) = right.split_whitespace().next().map(str::parse::<f64>) {
            figures.insert(label.to_string(), value);
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
    Run { success: output.status.success(), figures, log: format!("{stdout}\n{stderr}") }
}

fn case(name: &str) -> PathBuf {
    let path = root().join("tests/cases/clkbuf_balance").join(format!("{name}.spice"));
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

fn within_one_percent(measured: f64, hand: f64, what: &str) {
    let error = (measured - hand).abs() / hand;
    eprintln!("  {what}: measured {measured:.3}, hand {hand:.3}, {:.2}% apart", 100.0 * error);
    assert!(error <= 0.01, "{what}: measured {measured} is more than 1% from the hand value {hand}");
}

/// Runs a switch stand-in and compares every figure with the hand calculation.
fn check_switch(name: &str, up: f64, down: f64) -> f64 {
    eprintln!("clkbuf_balance: {name} (R_up {up} ohm, R_down {down} ohm)");
    let run = run_bench(name, Some(&case(name)), 1.2);
    assert!(run.success, "ngspice failed on {name}:\n{}", run.log);
    within_one_percent(run.figure("rise_ps"), hand_delay_ps(up), "rise_ps");
    within_one_percent(run.figure("fall_ps"), hand_delay_ps(down), "fall_ps");
    let imbalance = run.figure("imbalance_pct");
    within_one_percent(imbalance, hand_imbalance_pct(up, down), "imbalance_pct");
    imbalance
}

/// Asserts that a run gives no imbalance figure, or fails outright.
fn gives_no_figure(name: &str, run: &Run) {
    let figure = run.figures.get("imbalance_pct");
    eprintln!("  exit {}, imbalance_pct {figure:?}", if run.success { "0" } else { "non-zero" });
    assert!(!run.success || figure.is_none(), "the bench gave imbalance_pct = {figure:?} for {name}:\n{}", run.log);
}

#[test]
fn slower_rise_and_slower_fall_give_one_imbalance() {
    let rise_slower = check_switch("rise_slower", 2000.0, 1600.0);
    let fall_slower = check_switch("fall_slower", 1600.0, 2000.0);
    let spread = (rise_slower - fall_slower).abs() / hand_imbalance_pct(2000.0, 1600.0);
    eprintln!("  the two orders differ by {:.2}% of the hand value", 100.0 * spread);
    assert!(spread <= 0.01, "rise slower gave {rise_slower}%, fall slower {fall_slower}%");
}

#[test]
fn just_past_the_limit_fails_the_row() {
    let limit = limit_pct();
    let imbalance = check_switch("past_limit", 1764.8, 1600.0);
    eprintln!("  {imbalance:.3}% against at most {limit}%");
    assert!(imbalance > limit, "{imbalance}% passes a row of at most {limit}%");
}

#[test]
fn just_inside_the_limit_meets_the_row() {
    let limit = limit_pct();
    let imbalance = check_switch("inside_limit", 1600.0, 1755.2);
    eprintln!("  {imbalance:.3}% against at most {limit}%");
    assert!(imbalance <= limit, "{imbalance}% fails a row of at most {limit}%");
}

#[test]
fn garbled_cell_fails() {
    eprintln!("clkbuf_balance: garbled stand-in");
    gives_no_figure("garbled", &run_bench("garbled", Some(&case("garbled")), 1.2));
}

#[test]
fn missing_cell_fails() {
    eprintln!("clkbuf_balance: no cell at all");
    gives_no_figure("missing", &run_bench("missing", None, 1.2));
}

#[test]
fn stuck_output_fails() {
    eprintln!("clkbuf_balance: output held at VSS");
    gives_no_figure("stuck", &run_bench("stuck", Some(&case("stuck")), 1.2));
}

#[test]
fn inverting_cell_fails() {
    eprintln!("clkbuf_balance: inverting stand-in");
    gives_no_figure("inverting", &run_bench("inverting", Some(&case("inverting")), 1.2));
}

#[test]
fn threshold_follows_the_corner_supply() {
    eprintln!("clkbuf_balance: rise_slower at 1.08 V");
    let run = run_bench("rise_slower_ss", Some(&case("rise_slower")), 1.08);
    assert!(run.success, "ngspice failed:\n{}", run.log);
    within_one_percent(run.figure("rise_ps"), hand_delay_ps(2000.0), "rise_ps");
    within_one_percent(run.figure("fall_ps"), hand_delay_ps(1600.0), "fall_ps");
}
