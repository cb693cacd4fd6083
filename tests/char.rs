// Characteriser tests

use std::path::PathBuf;
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs egret char on egret_inv_x1 at tt with the given netlist folder and extra options.
fn run_char(name: &str, netlists: &str, extra: &[&str]) -> Output {
    eprintln!("running egret char: {name}");
    let work = std::env::temp_dir().join(format!("egret-char-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["char", "--corner", "tt", "--jobs", "2", "--netlists", netlists, "--lef", "lef/egret_inv_x1.lef"])
        .arg("--work")
        .arg(work.join("runs"))
        .arg("--out")
        .arg(work.join("out.lib"))
        .args(extra)
        .arg("cells/egret_inv_x1.toml")
        .output()
        .unwrap();
    let _ = std::fs::remove_dir_all(&work);
    output
}

fn refused(output: &Output, words: &str) {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("  egret said: {}", text.trim());
    assert!(!output.status.success(), "egret char passed");
    assert!(text.contains(words), "expected '{words}'");
}

#[test]
fn refuses_a_missing_netlist() {
    refused(&run_char("missing", "tests/cases/char/none", &[]), "cannot read the extracted netlist");
}

#[test]
fn refuses_a_netlist_of_another_cell() {
    refused(&run_char("garbled", "tests/cases/char/garbled", &[]), "no .subckt egret_inv_x1");
}

#[test]
fn fails_when_ngspice_errors() {
    refused(&run_char("broken", "tests/cases/char/broken", &[]), "ngspice says");
}

#[test]
fn fails_without_ngspice() {
    refused(&run_char("no-ngspice", "tests/cases/char/broken", &["--ngspice", "tests/cases/char/none/ngspice"]), "cannot start");
}

#[test]
fn refuses_an_unknown_corner() {
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["char", "--corner", "nokit", "--out", "/dev/null", "cells/egret_inv_x1.toml"])
        .output()
        .unwrap();
    refused(&output, "has no corner nokit");
}
