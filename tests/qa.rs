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

/// Runs egret qa on a folder of listed cases in tests/cases/qa_driver, with a stand-in pin_grid deck.
fn run_listed_cases(cases: &str, deck: &str) -> Output {
    eprintln!("running egret qa on the listed cases '{cases}' with the stand-in deck '{deck}'");
    let folder = scratch(&format!("cases-{cases}-{deck}"));
    let layouts = folder.join("layouts");
    std::fs::create_dir_all(&layouts).unwrap();

    // The stand-in decks never read the layout, so any file serves.
    std::fs::write(layouts.join("egret_inv_x1.gds"), "placeholder").unwrap();
    let driver = root().join("tests/cases/qa_driver");
    Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .arg("qa")
        .arg("--cases")
        .arg(driver.join(cases))
        .arg("--misses")
        .arg(driver.join(cases).join("misses.toml"))
        .arg("--layouts")
        .arg(&layouts)
        .arg("--decks")
        .arg(driver.join(deck))
        .arg("--out")
        .arg(folder.join("out"))
        .output()
        .unwrap()
}

#[test]
fn listed_case_that_misses_is_a_listed_miss() {
    let output = run_listed_cases("deck_crash", "flagged");
    let text = printed(&output);
    assert!(output.status.success(), "{text}");
    assert!(text.contains("case pin_grid/layout_copied: listed miss"), "{text}");
}

#[test]
fn listed_case_whose_script_crashes_fails() {
    fails_with(&run_listed_cases("script_crash", "clean"), &["case pin_grid/script_stops: FAILED to run", "stand-in case script stops here", "1 wrong or failed to run"]);
}

#[test]
fn listed_case_whose_deck_crashes_fails() {
    fails_with(&run_listed_cases("deck_crash", "stops"), &["case pin_grid/layout_copied: FAILED to run", "stand-in deck stops here", "1 wrong or failed to run"]);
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

/// Runs a real deck on the PDK's sg13g2_inv_1, with one parameter changed or left out.
fn run_real_deck(rule: &str, change: Option<(&str, &str)>, tag: &str) -> (Output, PathBuf) {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set")).join("ihp-sg13g2");
    let library = pdk.join("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds").display().to_string();
    let rules = pdk.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").display().to_string();
    let folder = scratch(&format!("{rule}-{tag}"));
    let report = folder.join("report.lyrdb");
    let report_text = report.display().to_string();
    let parameters = [
        ("input", library.as_str()),
        ("cell", "sg13g2_inv_1"),
        ("report", report_text.as_str()),
        ("site", "0.48"),
        ("row_height", "3.78"),
        ("vss_rail", "-0.22,0.22"),
        ("vdd_rail", "3.56,4.0"),
        ("metal2_pitch", "0.48"),
        ("metal2_offset", "0"),
        ("rules", rules.as_str()),
        ("reference", library.as_str()),
        ("reference_cell", "sg13g2_inv_1"),
    ];
    let mut command = Command::new("klayout");
    command.arg("-b").arg("-r").arg(root().join("decks").join(format!("{rule}.drc")));
    for (name, value) in parameters {
        let value = match change {
            Some((changed, new)) if changed == name => new,
            _ => value,
        };
        if !value.is_empty() {
            command.arg("-rd").arg(format!("{name}={value}"));
        }
    }
    eprintln!("running decks/{rule}.drc on sg13g2_inv_1 with {change:?}");
    (command.output().unwrap(), report)
}

fn deck_stops(output: &Output, report: &Path) {
    let text = printed(output);
    assert!(!output.status.success(), "the deck passed where it must stop: {text}");
    assert!(!report.exists(), "the deck left a report behind");
}

#[test]
fn real_decks_pass_the_reference_cell() {
    for rule in ["abutment", "pin_grid"] {
        let (output, report) = run_real_deck(rule, None, "good");
        assert!(output.status.success(), "{}", printed(&output));
        let text = std::fs::read_to_string(&report).unwrap();
        assert!(!text.contains("<item>"), "decks/{rule}.drc flags sg13g2_inv_1: {text}");
    }
}

#[test]
fn real_decks_stop_on_missing_or_garbled_parameters() {
    let cases = [
        ("abutment", "vss_rail", "", "no_rail"),
        ("abutment", "vss_rail", "0.22,-0.22", "falling_rail"),
        ("abutment", "site", "0.48x", "garbled_site"),
        ("abutment", "reference_cell", "nokit_inv_1", "no_reference"),
        ("abutment", "cell", "nokit_cell", "no_cell"),
        ("pin_grid", "metal2_pitch", "0", "zero_pitch"),
        ("pin_grid", "metal2_offset", "", "no_offset"),
        ("pin_grid", "input", "nokit.gds", "no_input"),
    ];
    for (rule, name, value, tag) in cases {
        let (output, report) = run_real_deck(rule, Some((name, value)), tag);
        deck_stops(&output, &report);
    }
}

#[test]
fn real_decks_stop_on_a_missing_rule() {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("ihp-sg13g2");
    let text = std::fs::read_to_string(pdk.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")).unwrap();
    for (rule, key) in [("abutment", "\"M1_b\""), ("pin_grid", "\"V1_c1\"")] {
        let folder = scratch(&format!("rules-{rule}"));
        let rules = folder.join("rules.json");
        let renamed = text.replacen(key, "\"nokit_rule\"", 1);
        assert_ne!(renamed, text, "the PDK's rule table has no {key}");
        std::fs::write(&rules, renamed).unwrap();
        let (output, report) = run_real_deck(rule, Some(("rules", rules.to_str().unwrap())), "no_rule");
        deck_stops(&output, &report);
    }
}
