// QA driver tests

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("egret-qa-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs egret qa with a stand-in pin_grid deck on a placeholder layout.
fn run_stand_in(deck: &str, layout_exists: bool) -> Output {
    eprintln!("running egret qa with the stand-in deck '{deck}'");
    let folder = scratch(&format!("{deck}-{layout_exists}"));
    let layout = folder.join("egret_inv_x1.gds");
    if layout_exists {
        // The stand-in decks never read the layout, so any file serves.
        std::fs::write(&layout, "placeholder").unwrap();
    }
    Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["qa", "--rules", "pin_grid", "--decks"])
        .arg(root().join("tests/cases/qa_driver").join(deck))
        .arg("--out")
        .arg(folder.join("out"))
        .arg(&layout)
        .output()
        .unwrap()
}

fn printed(output: &Output) -> String {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("  egret said: {}", text.trim());
    text
}

fn fails_with(output: &Output, words: &[&str]) {
    let text = printed(output);
    assert!(!output.status.success(), "egret qa passed where it must fail");
    for word in words {
        assert!(text.contains(word), "the output lacks '{word}': {text}");
    }
}

#[test]
fn clean_report_passes() {
    let output = run_stand_in("clean", true);
    let text = printed(&output);
    assert!(output.status.success(), "{text}");
    assert!(text.contains("qa pin_grid egret_inv_x1: clean"), "{text}");
}

#[test]
fn markers_fail_and_name_the_worst_offset() {
    fails_with(&run_stand_in("flagged", true), &["2 markers, metal1_no_access 2, worst offset 0.050 um (pin A offset 0.050)"]);
}

#[test]
fn missing_layout_fails() {
    fails_with(&run_stand_in("clean", false), &["failed", "layout", "missing"]);
}

#[test]
fn deck_that_stops_fails() {
    fails_with(&run_stand_in("stops", true), &["failed", "stopped", "stand-in deck stops here"]);
}

#[test]
fn truncated_report_fails() {
    fails_with(&run_stand_in("truncated", true), &["failed", "not well-formed XML"]);
}

#[test]
fn missing_report_fails() {
    fails_with(&run_stand_in("silent", true), &["failed", "wrote no report"]);
}

#[test]
fn report_without_every_category_fails() {
    fails_with(&run_stand_in("partial", true), &["failed", "lacks category metal1_no_access"]);
}

#[test]
fn missing_deck_fails() {
    fails_with(&run_stand_in("nodeck", true), &["failed", "deck", "missing"]);
}

#[test]
fn missing_kit_fails() {
    eprintln!("running egret qa on a kit root that does not exist");
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["qa", "--pdk-root"])
        .arg(Path::new("nokit"))
        .arg("build/gds/egret_inv_x1.gds")
        .output()
        .unwrap();
    fails_with(&output, &["nokit"]);
}
