// Load-line bench tests

use std::path::PathBuf;
use std::process::{Command, Output};
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn work(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("egret-loadline-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the bench command as a signoff bench would, with its netlist and a tt header.
fn run_bench(name: &str, netlist: &str) -> Output {
    run_bench_at(name, netlist, &[], ("tt", 1.2, 25.0))
}

/// Runs the bench command with more arguments at one process, supply and temperature.
fn run_bench_at(name: &str, netlist: &str, more: &[&str], (process, vdd, temp): (&str, f64, f64)) -> Output {
    eprintln!("running egret loadline as a bench: {name}");
    let folder = work(name);
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let models = format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/models");
    let header = format!(".lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerMOShv.lib mos_{process}\n.temp {temp}\n");
    std::fs::write(folder.join("header.spice"), header).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["loadline", "--cell", "egret_ndrc2_x1"])
        .args(more)
        .env("SIGNOFF_NETLIST", root().join(netlist))
        .env("SIGNOFF_HEADER", folder.join("header.spice"))
        .env("SIGNOFF_DIR", &folder)
        .env("SIGNOFF_VDD", vdd.to_string())
        .env("SIGNOFF_TEMP", temp.to_string())
        .env("SIGNOFF_CORNER", process)
        .env("SIGNOFF_PROCESS", process)
        .output()
        .unwrap();
    let _ = std::fs::remove_dir_all(&folder);
    output
}

/// Reads one printed figure, "name = value".
fn figure(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name}"));
    line.split(" = ").nth(1).unwrap().parse().unwrap()
}

#[test]
fn reset_bench_times_the_reset_at_tt() {
    let output = run_bench_at("reset-tt", "cells/egret_ndrc2_x1.spice", &["--reset"], ("tt", 1.2, 25.0));
    let text = said(&output);
    assert!(output.status.success());
    assert_eq!(figure(&text, "wrong_vectors"), 0.0);
    let reset = figure(&text, "reset_ns");
    assert!(reset > 0.0 && reset < 2.0, "{reset}");
    assert!(figure(&text, "v_peak") < figure(&text, "v_valley"));
}

#[test]
fn reset_bench_times_a_reset_longer_than_the_sequence() {
    // ss, 1.08 V, -40 C takes hundreds of ns, past the 10 ns tail, so the time comes from the long run
    let output = run_bench_at("reset-ss-cold", "cells/egret_ndrc2_x1.spice", &["--reset"], ("ss", 1.08, -40.0));
    let text = said(&output);
    assert!(output.status.success());
    let reset = figure(&text, "reset_ns");
    assert!(reset.is_finite() && reset > 10.0 && reset < 2000.0, "{reset}");
}

#[test]
fn reset_bench_fails_without_the_core_node() {
    let output = run_bench_at("reset-no-x", "tests/cases/loadline/no_x.spice", &["--reset"], ("tt", 1.2, 25.0));
    assert!(!output.status.success());
    assert!(said(&output).contains("has no net x"));
}

fn said(output: &Output) -> String {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("  egret said: {}", text.trim());
    text
}

#[test]
fn bench_prints_every_figure_and_its_states() {
    let output = run_bench("schematic", "cells/egret_ndrc2_x1.spice");
    let text = said(&output);
    assert!(output.status.success());
    for name in ["peak_ratio", "hold_ratio", "set_ratio", "reset_ratio", "buffer_margin"] {
        let line = text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name}"));
        let value: f64 = line.split(" = ").nth(1).unwrap().parse().unwrap();
        assert!(value.is_finite() && value > 0.0, "{line}");
    }
    assert!(text.contains("input state of peak_ratio and L2: "));
    assert!(text.contains("input state of hold_ratio and H2: "));
}

#[test]
fn bench_fails_without_the_core_node() {
    let output = run_bench("no-x", "tests/cases/loadline/no_x.spice");
    assert!(!output.status.success());
    assert!(said(&output).contains("has no net x"));
}

#[test]
fn bench_fails_when_ngspice_errors() {
    let output = run_bench("bad-model", "tests/cases/loadline/bad_model.spice");
    assert!(!output.status.success());
    assert!(said(&output).contains("ngspice"));
}

#[test]
fn bench_fails_outside_signoff() {
    eprintln!("running egret loadline as a bench with no SIGNOFF_ variables");
    let mut command = Command::new(env!("CARGO_BIN_EXE_egret"));
    command.current_dir(root()).args(["loadline", "--cell", "egret_ndrc2_x1"]);
    for (key, _) in std::env::vars() {
        if key.starts_with("SIGNOFF_") {
            command.env_remove(key);
        }
    }
    let output = command.output().unwrap();
    assert!(!output.status.success());
    assert!(said(&output).contains("SIGNOFF_NETLIST is not set"));
}

/// Runs the cross-check of egret_ndrc2_x1 at tt once for every test that reads it.
fn cross_check() -> &'static (bool, String) {
    static RUN: OnceLock<(bool, String)> = OnceLock::new();
    RUN.get_or_init(|| {
        eprintln!("running egret loadline --cross-check egret_ndrc2_x1");
        let folder = work("cross-check");
        let output = Command::new(env!("CARGO_BIN_EXE_egret")).current_dir(root()).args(["loadline", "--cross-check", "egret_ndrc2_x1", "--out"]).arg(&folder).output().unwrap();
        let text = said(&output);
        let _ = std::fs::remove_dir_all(&folder);
        (output.status.success(), text)
    })
}

/// Reads the two numbers of a cross-check line, the third and fifth words.
fn pair(text: &str, prefix: &str) -> (f64, f64) {
    let line = text.lines().find(|line| line.starts_with(prefix)).unwrap_or_else(|| panic!("no line '{prefix}'"));
    let words: Vec<&str> = line.split_whitespace().collect();
    (words[2].parse().unwrap(), words[4].parse().unwrap())
}

#[test]
fn ramp_agrees_with_the_sweep() {
    let (success, text) = cross_check();
    assert!(success);
    let (sweep_peak, sweep_valley) = pair(text, "sweep peak ");
    let (ramp_peak, ramp_valley) = pair(text, "ramp peak ");
    let (op_low, op_high) = pair(text, "op low ");
    let (sequence_low, sequence_high) = pair(text, "sequence low ");
    for (op, sequence) in [(op_low, sequence_low), (op_high, sequence_high)] {
        eprintln!("  static current: operating point {:.3} uA, end of a vector {:.3} uA", op * 1e6, sequence * 1e6);
        assert!((sequence / op - 1.0).abs() <= 0.01);
    }
    let peak_off = (ramp_peak / sweep_peak - 1.0).abs();
    let valley_off = (ramp_valley / sweep_valley - 1.0).abs();
    eprintln!("  peak {:.2} % off, valley {:.2} % off", peak_off * 100.0, valley_off * 100.0);
    assert!(peak_off <= 0.02 && valley_off <= 0.02);
}

#[test]
fn operating_points_agree_with_the_sweep() {
    let (success, text) = cross_check();
    assert!(success);
    assert!(text.contains("pull-up state A0 B1") || text.contains("pull-up state A1 B0"), "the pull-up check is not in a mixed state");
    for name in ["peak_pull_up", "valley_pull_up", "threshold"] {
        let (sweep, op) = pair(text, &format!("{name} sweep "));
        let off = (sweep / op - 1.0).abs();
        eprintln!("  {name}: sweep {sweep:e}, operating point {op:e}, {:.3} % off", off * 100.0);
        assert!(op > 0.0 && off <= 0.02, "{name}: sweep {sweep:e} against operating point {op:e}");
    }
}

#[test]
fn reset_agrees_with_a_second_run() {
    let (success, text) = cross_check();
    assert!(success);
    let (sequence, measure) = pair(text, "reset sequence ");
    let off = (sequence / measure - 1.0).abs();
    eprintln!("  reset: sequence {:.1} ps, ngspice measure at a quarter of the step {:.1} ps, {:.2} % off", sequence * 1e12, measure * 1e12, off * 100.0);
    // the 5 ps step of the sequence read 0.3 % short of the 1.25 ps run at tt
    assert!(measure > 0.0 && off <= 0.02);
}
