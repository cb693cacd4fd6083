// Generator tests

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("egret-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs egret gen on recipes into an output folder.
fn generate(out: &Path, recipes: &[&str]) -> Output {
    let z3 = root().join(".venv/bin/z3");
    assert!(z3.is_file(), "{} is missing: run make venv first", z3.display());
    generate_with(&z3, out, recipes)
}

fn generate_with(z3: &Path, out: &Path, recipes: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_egret"))
        .arg("gen")
        .arg("--tech")
        .arg(root().join("tech/sg13g2.toml"))
        .arg("--requirements")
        .arg(root().join("requirements.txt"))
        .arg("--z3")
        .arg(z3)
        .arg("--out")
        .arg(out)
        .args(recipes.iter().map(|recipe| root().join(recipe)))
        .output()
        .unwrap()
}

fn lef_width(path: &Path) -> f64 {
    let text = std::fs::read_to_string(path).unwrap();
    let line = text.lines().find(|line| line.trim_start().starts_with("SIZE ")).expect("LEF has no SIZE");
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

fn fails_with(output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  egret said: {}", stderr.lines().last().unwrap_or(""));
    assert!(!output.status.success(), "egret gen passed where it must fail");
    for word in words {
        assert!(stderr.contains(word), "the message lacks '{word}': {stderr}");
    }
}

#[test]
fn inverters_take_three_and_six_sites() {
    eprintln!("generating egret_inv_x1 and egret_inv_x4");
    let out = scratch("widths");
    let output = generate(&out, &["cells/egret_inv_x1.toml", "cells/egret_inv_x4.toml"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(lef_width(&out.join("lef/egret_inv_x1.lef")), 3.0 * 0.48);
    assert_eq!(lef_width(&out.join("lef/egret_inv_x4.lef")), 6.0 * 0.48);
    std::fs::remove_dir_all(out).unwrap();
}

#[test]
fn buffers_fit_their_area_goals() {
    eprintln!("generating egret_buf_x2 and egret_clkbuf_x4");
    let out = scratch("buffers");
    let output = generate(&out, &["cells/egret_buf_x2.toml", "cells/egret_clkbuf_x4.toml"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(lef_width(&out.join("lef/egret_buf_x2.lef")), 5.0 * 0.48);
    let clock_sites = lef_width(&out.join("lef/egret_clkbuf_x4.lef")) / 0.48;
    eprintln!("  egret_clkbuf_x4 is {clock_sites} sites wide");
    assert!(clock_sites <= 8.0 + 1e-9, "egret_clkbuf_x4 takes {clock_sites} sites");
    std::fs::remove_dir_all(out).unwrap();
}

#[test]
fn two_builds_give_equal_views() {
    eprintln!("generating egret_inv_x4 twice");
    let (first, second) = (scratch("first"), scratch("second"));
    for out in [&first, &second] {
        let output = generate(out, &["cells/egret_inv_x4.toml"]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    for view in ["lef/egret_inv_x4.lef", "gds/egret_inv_x4.gds"] {
        assert_eq!(std::fs::read(first.join(view)).unwrap(), std::fs::read(second.join(view)).unwrap(), "{view} differs");
    }
    std::fs::remove_dir_all(first).unwrap();
    std::fs::remove_dir_all(second).unwrap();
}

#[test]
fn recipe_naming_a_missing_device_fails() {
    eprintln!("recipe that folds device MX");
    let out = scratch("unknown-device");
    fails_with(&generate(&out, &["tests/cases/gen/unknown_device.toml"]), &["egret_inv_x1", "MX", "lacks"]);
}

#[test]
fn garbled_schematic_fails() {
    eprintln!("schematic with a cut transistor line");
    let out = scratch("garbled");
    fails_with(&generate(&out, &["tests/cases/gen/garbled/egret_inv_x1.toml"]), &["egret_inv_x1", "line 4"]);
}

#[test]
fn other_kit_fails() {
    eprintln!("recipe for kit nokit");
    let out = scratch("nokit");
    fails_with(&generate(&out, &["tests/cases/gen/nokit.toml"]), &["nokit"]);
}

#[test]
fn wrong_z3_fails() {
    eprintln!("z3 from PATH instead of the pinned one");
    let Some(system) = std::env::split_paths(&std::env::var_os("PATH").unwrap()).map(|dir| dir.join("z3")).find(|path| path.is_file()) else {
        panic!("no z3 on PATH to try against the pin");
    };
    let out = scratch("wrong-z3");
    let output = generate_with(&system, &out, &["cells/egret_inv_x1.toml"]);
    fails_with(&output, &["4.15.4"]);
}

#[test]
fn missing_recipe_and_schematic_fail() {
    eprintln!("recipe that does not exist, and a recipe whose schematic does not exist");
    let out = scratch("missing");
    fails_with(&generate(&out, &["tests/cases/gen/absent.toml"]), &["absent.toml"]);
    fails_with(&generate(&out, &["tests/cases/gen/no_schematic.toml"]), &["egret_inv_x9.spice"]);
}
