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
    run_gen(&root().join("tech/sg13g2.toml"), &root().join("requirements.txt"), out, recipes)
}

fn generate_with_tech(tech: &Path, out: &Path, recipes: &[&str]) -> Output {
    run_gen(tech, &root().join("requirements.txt"), out, recipes)
}

fn run_gen(tech: &Path, requirements: &Path, out: &Path, recipes: &[&str]) -> Output {
    let python = root().join(".venv/bin/python");
    assert!(python.is_file(), "{} is missing: run make venv first", python.display());
    Command::new(env!("CARGO_BIN_EXE_egret"))
        .arg("gen")
        .arg("--tech")
        .arg(tech)
        .arg("--requirements")
        .arg(requirements)
        .arg("--python")
        .arg(python)
        .arg("--cpsat-script")
        .arg(root().join("tools/cpsat_solve.py"))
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

/// Fails unless every Metal2 rectangle of a LEF, pin or obstruction, lies between y = 0.43 and 3.35 um.
fn metal2_between_rail_bands(path: &Path) -> usize {
    let text = std::fs::read_to_string(path).unwrap();
    let mut layer = String::new();
    let mut count = 0;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"LAYER") => layer = words[1].to_string(),
            Some(&"RECT") if layer == "Metal2" => {
                let (bottom, top): (f64, f64) = (words[2].parse().unwrap(), words[4].parse().unwrap());
                assert!(bottom >= 0.43 - 1e-9 && top <= 3.35 + 1e-9, "{}: Metal2 from y = {bottom} to {top}", path.display());
                count += 1;
            }
            _ => {}
        }
    }
    count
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
    for cell in ["egret_inv_x1", "egret_inv_x4"] {
        let shapes = metal2_between_rail_bands(&out.join(format!("lef/{cell}.lef")));
        eprintln!("  {cell}: {shapes} Metal2 rectangles, all between the rail bands");
    }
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
    for cell in ["egret_buf_x2", "egret_clkbuf_x4"] {
        let shapes = metal2_between_rail_bands(&out.join(format!("lef/{cell}.lef")));
        eprintln!("  {cell}: {shapes} Metal2 rectangles, all between the rail bands");
    }
    std::fs::remove_dir_all(out).unwrap();
}

#[test]
fn two_builds_give_equal_views() {
    eprintln!("generating egret_inv_x1 twice");
    let (first, second) = (scratch("first"), scratch("second"));
    for out in [&first, &second] {
        let output = generate(out, &["cells/egret_inv_x1.toml"]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    for view in ["lef/egret_inv_x1.lef", "gds/egret_inv_x1.gds"] {
        assert_eq!(std::fs::read(first.join(view)).unwrap(), std::fs::read(second.join(view)).unwrap(), "{view} differs");
    }

    // every model file that the two builds wrote
    let models = |out: &Path| -> Vec<(String, Vec<u8>)> {
        let mut list: Vec<(String, Vec<u8>)> = std::fs::read_dir(out.join("gen/egret_inv_x1"))
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.to_string_lossy().ends_with(".pb.txt"))
            .map(|path| (path.file_name().unwrap().to_string_lossy().to_string(), std::fs::read(&path).unwrap()))
            .collect();
        list.sort();
        list
    };
    let (one, two) = (models(&first), models(&second));
    eprintln!("  {} model files in each build", one.len());
    assert!(one.iter().any(|(name, _)| name.contains("-place-")), "no placement model file");
    assert!(one.iter().any(|(name, _)| name.contains("-route-")), "no routing model file");
    assert_eq!(one.iter().map(|(name, _)| name).collect::<Vec<_>>(), two.iter().map(|(name, _)| name).collect::<Vec<_>>());
    for ((name, a), (_, b)) in one.iter().zip(&two) {
        assert!(a == b, "{name} differs between the builds");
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
fn other_ortools_pin_fails() {
    eprintln!("requirements that pin another ortools release");
    let out = scratch("other-pin");
    let requirements = out.join("requirements.txt");
    let text = std::fs::read_to_string(root().join("requirements.txt")).unwrap();
    let other = text.replace("ortools==9.15.6755", "ortools==9.14.6206");
    assert_ne!(other, text, "requirements.txt no longer pins ortools 9.15.6755");
    std::fs::write(&requirements, other).unwrap();
    let output = run_gen(&root().join("tech/sg13g2.toml"), &requirements, &out, &["cells/egret_inv_x1.toml"]);
    fails_with(&output, &["9.15.6755", "9.14.6206"]);
}

#[test]
fn missing_recipe_and_schematic_fail() {
    eprintln!("recipe that does not exist, and a recipe whose schematic does not exist");
    let out = scratch("missing");
    fails_with(&generate(&out, &["tests/cases/gen/absent.toml"]), &["absent.toml"]);
    fails_with(&generate(&out, &["tests/cases/gen/no_schematic.toml"]), &["egret_inv_x9.spice"]);
}

#[test]
fn kit_topologies_keep_the_kits_widths() {
    eprintln!("generating a NAND2 and an and-or-invert 2-2 at the kit's sizes");
    let out = scratch("kit_topologies");
    let output = generate(&out, &["tests/cases/gen/nand2.toml", "tests/cases/gen/aoi22.toml"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // sg13g2_nand2_1 takes 4 sites and sg13g2_a22oi_1 6; a case listed as too wide must still be
    // wider than its goal, and any other must meet it
    let text = std::fs::read_to_string(root().join("tests/cases/gen/misses.toml")).unwrap();
    let misses: MissFile = toml::from_str(&text).unwrap();
    for (name, goal) in [("nand2", 4), ("aoi22", 6)] {
        let width = lef_width(&out.join(format!("lef/{name}.lef")));
        let sites = (width / 0.48).round() as u32;
        assert!((sites as f64 * 0.48 - width).abs() < 1e-6, "{name} is {width} um wide, not a whole number of sites");
        let recipe = format!("tests/cases/gen/{name}.toml");
        match misses.wide.iter().find(|wide| wide.recipe == recipe) {
            Some(wide) => {
                assert_eq!(wide.goal_sites, goal, "{recipe}: the listed goal is not the kit's width");
                assert!(sites > goal, "{recipe} now takes {sites} sites; remove it from the wide list of tests/cases/gen/misses.toml ({})", wide.reason);
                eprintln!("  {name} takes {sites} sites against the kit's {goal}, a listed miss: {}", wide.reason);
            }
            None => assert!(sites <= goal, "{name} takes {sites} sites, the kit {goal}"),
        }
    }
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct MissFile {
    miss: Vec<Miss>,
    #[serde(default)]
    wide: Vec<Wide>,
}

/// A case that builds, but wider than its goal.
#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct Wide {
    recipe: String,
    goal_sites: u32,
    reason: String,
    #[allow(dead_code)]
    tried: Vec<String>,
}

#[derive(serde::Deserialize)]
struct Miss {
    recipe: String,
    reason: String,
}

/// Checks that every bias pin of a LEF is Metal2 centred on a track inside the band that keeps M2.b to the rails.
fn bias_pins_on_tracks(lef: &Path, pins: &[&str]) {
    let text = std::fs::read_to_string(lef).unwrap();
    for pin in pins {
        let start = text.find(&format!("PIN {pin}\n")).unwrap_or_else(|| panic!("no pin {pin}"));
        let body = &text[start..text[start..].find(&format!("END {pin}")).map(|end| start + end).unwrap()];
        assert!(body.contains("LAYER Metal2"), "pin {pin} is not on Metal2");
        for line in body.lines().filter(|line| line.trim_start().starts_with("RECT")) {
            let values: Vec<f64> = line.split_whitespace().skip(1).take(4).map(|word| word.parse().unwrap()).collect();
            let centre = (values[0] + values[2]) / 2.0;
            let off_track = (centre / 0.48 - (centre / 0.48).round()).abs() * 0.48;
            assert!(off_track < 1e-6, "pin {pin} is {off_track} um off a track");
            assert!(values[1] >= 0.43 - 1e-9 && values[3] <= 3.35 + 1e-9, "pin {pin} leaves the band: {line}");
        }
    }
}

#[test]
fn listed_misses_still_miss() {
    let text = std::fs::read_to_string(root().join("tests/cases/gen/misses.toml")).unwrap();
    let misses: MissFile = toml::from_str(&text).unwrap();
    assert!(!misses.miss.is_empty());

    // Try one topology at the least width placed, because the whole search of both cases takes
    // tens of minutes on two cores; the cell report of a full build names every topology tried.
    let tech = std::fs::read_to_string(root().join("tech/sg13g2.toml")).unwrap();
    let short = tech.replace("extra_sites = 3", "extra_sites = 0").replace("placements_per_width = 3", "placements_per_width = 1");
    assert_ne!(short, tech, "the tech file no longer holds extra_sites = 3 and placements_per_width = 3");
    let short_path = scratch("miss-tech").join("sg13g2.toml");
    std::fs::write(&short_path, short).unwrap();

    // each case on its own thread, since each runs for minutes
    let results: Vec<(String, Output, PathBuf)> = std::thread::scope(|scope| {
        let runs: Vec<_> = misses
            .miss
            .iter()
            .map(|miss| {
                let short_path = &short_path;
                scope.spawn(move || {
                    eprintln!("generating the listed miss {} with one topology", miss.recipe);
                    let out = scratch(&format!("miss-{}", Path::new(&miss.recipe).file_stem().unwrap().to_string_lossy()));
                    let output = generate_with_tech(short_path, &out, &[miss.recipe.as_str()]);
                    (miss.recipe.clone(), output, out)
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    });
    for ((recipe, output, out), miss) in results.iter().zip(&misses.miss) {
        if output.status.success() {
            if recipe.ends_with("ndrc4_trial.toml") {
                bias_pins_on_tracks(&out.join("lef/ndrc4_trial.lef"), &["VNMOS", "VINV", "VBIAS"]);
            }
            panic!("{recipe} now builds; remove it from tests/cases/gen/misses.toml ({})", miss.reason);
        }
        let stderr = String::from_utf8_lossy(&output.stderr);
        eprintln!("  {recipe} is still a miss: {}", stderr.lines().last().unwrap_or(""));
    }
}
