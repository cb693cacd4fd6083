// Characteriser tests

use std::path::PathBuf;
use std::process::{Command, Output};
use std::sync::OnceLock;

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

// C-element on its schematic

/// Area given to egret_c2_x1 while it has no layout: 12 sites of 0.48 um by 3.78 um.
const C2_AREA: &str = "egret_c2_x1=21.7728";

/// Runs egret char on a C-element recipe from its schematic at tt and returns the Liberty text and the log.
fn run_c2(name: &str, recipe: &str) -> (Output, String) {
    eprintln!("running egret char on the schematic of {recipe}: {name}");
    let work = std::env::temp_dir().join(format!("egret-char-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["char", "--corner", "tt", "--jobs", "2", "--schematics", "--area", C2_AREA])
        .arg("--work")
        .arg(work.join("runs"))
        .arg("--out")
        .arg(work.join("egret_next_tt.lib"))
        .arg(recipe)
        .output()
        .unwrap();
    let liberty = std::fs::read_to_string(work.join("egret_next_tt.lib")).unwrap_or_default();
    let _ = std::fs::remove_dir_all(&work);
    (output, liberty)
}

/// One run of egret_c2_x1 at tt, shared by the tests that read its Liberty and log.
fn c2_tt() -> &'static (String, String) {
    static RUN: OnceLock<(String, String)> = OnceLock::new();
    RUN.get_or_init(|| {
        let (output, liberty) = run_c2("c2", "cells/next/egret_c2_x1.toml");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        eprintln!("{log}");
        assert!(output.status.success(), "egret char failed on egret_c2_x1");
        (liberty, log)
    })
}

/// Cuts the text of each group that opens with the given words, up to its closing brace.
fn groups<'a>(text: &'a str, opening: &str) -> Vec<&'a str> {
    let mut found = Vec::new();
    let mut rest = text;
    while let Some(start) = rest.find(opening) {
        let mut depth = 0;
        let mut end = start;
        for (offset, c) in rest[start..].char_indices() {
            match c {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        end = start + offset + 1;
                        break;
                    }
                }
                _ => {}
            }
        }
        found.push(&rest[start..end]);
        rest = &rest[end..];
    }
    found
}

fn attribute<'a>(group: &'a str, name: &str) -> Option<&'a str> {
    group.lines().map(str::trim).find_map(|line| line.strip_prefix(&format!("{name} : ")).map(|value| value.trim_end_matches(';').trim_matches('"')))
}

#[test]
fn c_element_liberty_has_its_statetable_and_arcs() {
    let (liberty, _) = c2_tt();
    let cell = groups(liberty, "cell (egret_c2_x1)");
    assert_eq!(cell.len(), 1, "no cell egret_c2_x1 in the Liberty");
    let cell = cell[0];

    // the statetable and the stored output
    eprintln!("checking the statetable");
    assert!(cell.contains("    statetable (\"A B\", \"IQ\") {\n      table : \"L L : - : L, \\\n               H H : - : H, \\\n               L H : - : N, \\\n               H L : - : N\";\n    }"), "{cell}");
    let output = groups(cell, "pin (Q)")[0];
    assert_eq!(attribute(output, "internal_node"), Some("IQ"));
    assert_eq!(attribute(output, "function"), None);

    // an arc only where Q switches, with the state that makes it switch
    eprintln!("checking the timing groups");
    let timing: Vec<(String, String, String, Vec<&str>)> = groups(output, "timing ()")
        .iter()
        .map(|group| {
            let tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].into_iter().filter(|table| group.contains(&format!("{table} (delay_7x7_x1)"))).collect();
            (attribute(group, "related_pin").unwrap().to_string(), attribute(group, "timing_sense").unwrap().to_string(), attribute(group, "when").unwrap().to_string(), tables)
        })
        .collect();
    eprintln!("{timing:?}");
    let expected = [
        ("A", "B", vec!["cell_rise", "rise_transition"]),
        ("A", "!B", vec!["cell_fall", "fall_transition"]),
        ("B", "A", vec!["cell_rise", "rise_transition"]),
        ("B", "!A", vec!["cell_fall", "fall_transition"]),
    ];
    assert_eq!(timing.len(), expected.len());
    for ((pin, sense, when, tables), (expected_pin, expected_when, expected_tables)) in timing.iter().zip(&expected) {
        assert_eq!((pin.as_str(), sense.as_str(), when.as_str(), tables), (*expected_pin, "positive_unate", *expected_when, expected_tables));
    }
    let power: Vec<(&str, &str, bool)> = groups(output, "internal_power ()")
        .iter()
        .map(|group| (attribute(group, "related_pin").unwrap(), attribute(group, "when").unwrap(), group.contains("rise_power (energy_7x7_x1)")))
        .collect();
    assert_eq!(power, [("A", "B", true), ("A", "!B", false), ("B", "A", true), ("B", "!A", false)]);

    // the plain cells' index values
    for group in groups(output, "cell_rise (").into_iter().chain(groups(output, "fall_transition (")) {
        assert!(group.contains("index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");"));
        assert!(group.contains("index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");"));
        assert_eq!(group.matches('"').count(), 4 + 14, "{group}");
    }

    // a leakage value for each of the six reachable states, and a capacitance for each input
    eprintln!("checking leakage and capacitance");
    let states: Vec<&str> = groups(cell, "leakage_power ()").iter().map(|group| attribute(group, "when").unwrap()).collect();
    assert_eq!(states, ["!A&!B&!Q", "A&!B&!Q", "A&!B&Q", "!A&B&!Q", "!A&B&Q", "A&B&Q"]);
    for input in ["A", "B"] {
        let pin = groups(cell, &format!("pin ({input})"))[0];
        let capacitance: f64 = attribute(pin, "capacitance").unwrap().parse().unwrap();
        eprintln!("  {input}: {capacitance} pF");
        assert!(capacitance > 0.001 && capacitance < 0.01, "{pin}");
    }
    assert!(liberty.contains("Generated by egret char from schematic netlists"));
}

#[test]
fn c_element_delays_hold_with_a_quarter_time_step() {
    // every arc at the middle and the fastest corner of the table, within 1 %
    let (_, log) = c2_tt();
    let lines: Vec<&str> = log.lines().filter(|line| line.starts_with("recheck: egret_c2_x1")).collect();
    for line in &lines {
        eprintln!("{line}");
    }
    assert_eq!(lines.len(), 8, "expected eight rechecks");

    // a rerun that gives every delay to the digit again has not changed its step
    let delays = |line: &str| -> (String, String) {
        let rest = line.split(" pF: ").nth(1).unwrap();
        let (table, rerun) = rest.split_once(" ps in the table, ").unwrap();
        (table.to_string(), rerun.split(" ps").next().unwrap().to_string())
    };
    assert!(lines.iter().any(|line| delays(line).0 != delays(line).1), "no recheck moved a delay");
    for arc in ["A cell_rise when B", "A cell_fall when !B", "B cell_rise when A", "B cell_fall when !A"] {
        for point in ["at 0.3294 ns, 0.0648 pF", "at 0.0186 ns, 0.001 pF"] {
            let line = lines.iter().find(|line| line.contains(arc) && line.contains(point)).unwrap_or_else(|| panic!("no recheck of {arc} {point}"));
            let share: f64 = line.rsplit('(').next().unwrap().trim_end_matches(" %)").parse().unwrap();
            assert!(share <= 1.0, "{line}");
        }
    }
}

#[test]
fn c_element_leakage_matches_an_operating_point() {
    // A high, B low and Q high, a state that the cell holds: the sum of V I over the sources
    let (liberty, _) = c2_tt();
    let group = groups(liberty, "leakage_power ()").into_iter().find(|group| attribute(group, "when") == Some("A&!B&Q")).expect("no leakage of A&!B&Q");
    let table: f64 = attribute(group, "value").unwrap().parse().unwrap();

    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2/libs.tech/ngspice");
    let folder = std::env::temp_dir().join(format!("egret-char-test-{}-c2-op", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let mut init = String::from("set num_threads=1\nset ng_nomodcheck\n");
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        init += &format!("osdi {}\n", pdk.join("osdi").join(model).display());
    }
    std::fs::write(folder.join(".spiceinit"), init).unwrap();
    let deck = format!(
        "* egret_c2_x1 held high with A high and B low\n.lib {} mos_tt\n.temp 25\n.include {}\nvdd vdd 0 1.2\nvss vss 0 0\nva a 0 1.2\nvb b 0 0\nxcell a b q vdd vss egret_c2_x1\n.nodeset v(q)=1.2\n.control\nop\nprint v(q) i(vdd) i(va) i(vb)\nquit\n.endc\n.end\n",
        pdk.join("models/cornerMOSlv.lib").display(),
        root().join("cells/next/egret_c2_x1.spice").display()
    );
    std::fs::write(folder.join("op.sp"), deck).unwrap();
    eprintln!("running the operating point in {}", folder.display());
    let output = Command::new("ngspice").args(["-b", "op.sp"]).current_dir(&folder).env("HOME", &folder).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    let value = |name: &str| -> f64 {
        let line = log.lines().find(|line| line.trim_start().starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {log}"));
        line.split('=').nth(1).unwrap().trim().parse().unwrap()
    };
    let _ = std::fs::remove_dir_all(&folder);

    // ngspice gives a source's current from its plus node through it, so power drawn is -V I
    let (q, supply, a, b) = (value("v(q)"), value("i(vdd)"), value("i(va)"), value("i(vb)"));
    let power_pw = -(1.2 * supply + 1.2 * a + 0.0 * b) * 1e12;
    eprintln!("Q {q:.4} V, I(VDD) {supply:e} A, I(A) {a:e} A: {power_pw:.4} pW from I·V, {table} pW in the Liberty");
    assert!((q - 1.2).abs() < 0.01, "the operating point is not the held-high state");
    assert!((power_pw - table).abs() <= 0.01 * table, "{power_pw} pW against {table} pW");
}

#[test]
fn c_element_that_is_an_and_gate_fails() {
    // Q falls when B falls with A high, where a C-element holds it
    let (output, _) = run_c2("and", "tests/cases/char/c2_and/egret_c2_x1.toml");
    refused(&output, "Q switches when B falls from A&B&Q, a state in which the statetable holds it");
}

#[test]
fn schematic_runs_need_an_area() {
    let run = |extra: &[&str]| Command::new(env!("CARGO_BIN_EXE_egret")).current_dir(root()).args(["char", "--corner", "tt", "--out", "/dev/null"]).args(extra).arg("cells/next/egret_c2_x1.toml").output().unwrap();
    refused(&run(&["--schematics"]), "--schematics needs --area egret_c2_x1=UM2");
    refused(&run(&["--area", C2_AREA]), "--area is given only with --schematics");
    refused(&run(&["--schematics", "--area", "egret_c2_x1=big"]), "big is not a number");
    refused(&run(&["--schematics", "--area", "egret_c2_x1=0"]), "area 0 um2 is not above zero");
}

#[test]
fn verilog_writer_takes_the_c_element_liberty() {
    let (liberty, _) = c2_tt();
    let work = std::env::temp_dir().join(format!("egret-char-test-{}-c2-verilog", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let path = work.join("egret_next_tt.lib");
    std::fs::write(&path, liberty).unwrap();

    // write the model from the characterised Liberty
    eprintln!("writing the model of egret_c2_x1 from its characterised Liberty");
    let output = Command::new(env!("CARGO_BIN_EXE_egret"))
        .current_dir(root())
        .args(["verilog", "--liberty"])
        .arg(&path)
        .arg("--out")
        .arg(&work)
        .arg("cells/next/egret_c2_x1.toml")
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let model = std::fs::read_to_string(work.join("egret_c2_x1.v")).unwrap();
    let _ = std::fs::remove_dir_all(&work);
    for path in ["if (B) (A => Q)", "if (~B) (A => Q)", "if (A) (B => Q)", "if (~A) (B => Q)"] {
        assert!(model.contains(path), "no path {path} in\n{model}");
    }
}
