// Routed block check tests

use std::path::PathBuf;
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const CASES: &str = "tests/cases/block";

fn egret(args: &[&str]) -> Output {
    eprintln!("running egret {}", args.join(" "));
    Command::new(env!("CARGO_BIN_EXE_egret")).args(args).current_dir(root()).output().unwrap()
}

fn case(name: &str) -> String {
    format!("{CASES}/{name}")
}

fn netlist(last: &str, extra: &[&str]) -> Output {
    let (intended, last) = (case("intended.v"), case(last));
    let mut args = vec!["block", "netlist", "--intended", &intended, "--final", &last];
    args.extend_from_slice(extra);
    egret(&args)
}

fn access(def: &str, extra: &[&str]) -> Output {
    let (def, lef) = (case(def), case("cells.lef"));
    let mut args = vec!["block", "access", "--def", &def, "--lef", &lef];
    args.extend_from_slice(extra);
    egret(&args)
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string()
}

/// Checks a pass, its last line and the lines it must print.
fn passes(output: &Output, check: &str, lines: &[&str]) {
    let text = stdout(output);
    eprintln!("  egret said:\n{}", text.trim_end());
    assert!(output.status.success(), "egret failed: {}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(text.lines().last(), Some(format!("block {check}: PASS").as_str()));
    for line in lines {
        assert!(text.lines().any(|printed| printed == *line), "no line '{line}'");
    }
}

/// Checks a fail, its last line and the words that the output must hold.
fn fails(output: &Output, check: &str, words: &[&str]) {
    let text = format!("{}{}", stdout(output), String::from_utf8_lossy(&output.stderr));
    eprintln!("  egret said:\n{}", text.trim_end());
    assert!(!output.status.success(), "egret passed where it must fail");
    let last = stdout(output).lines().last().unwrap_or("").to_string();
    assert!(last.starts_with(&format!("block {check}: FAIL")), "the last line is '{last}'");
    for word in words {
        assert!(text.contains(word), "the output lacks '{word}'");
    }
}

// Netlist check

#[test]
fn netlist_with_renamed_nets_passes() {
    passes(&netlist("renamed.v", &[]), "netlist", &["compared 6 instances and 11 nets"]);
    passes(&netlist("intended.v", &[]), "netlist", &["compared 6 instances and 11 nets"]);
}

#[test]
fn removed_buffer_fails() {
    fails(
        &netlist("no_buffer.v", &[]),
        "netlist",
        &["missing: instance req_buf (egret_buf_x2) is not in the final netlist", "wiring: final net req_in joins intended nets req_0 (celem.A), req_in (port req_in)"],
    );
}

#[test]
fn swapped_inverter_size_fails() {
    fails(&netlist("swapped_inverter.v", &[]), "netlist", &["master: instance ack_inv is egret_inv_x4 in the final netlist, egret_inv_x1 in the intended one"]);
}

#[test]
fn added_port_buffer_fails() {
    fails(
        &netlist("port_buffer.v", &[]),
        "netlist",
        &["added: instance input7 (sg13g2_buf_1) is not in the intended netlist", "wiring: intended net VBIAS is split in the final netlist into VBIAS (port VBIAS), net7 (celem.VBIAS)"],
    );
}

#[test]
fn fill_passes_only_when_allowed() {
    passes(&netlist("fill.v", &["--allow", "sg13g2_fill_1,sg13g2_fill_2"]), "netlist", &["allowed instances in the final netlist: 2 (masters sg13g2_fill_1, sg13g2_fill_2)"]);
    fails(&netlist("fill.v", &["--allow", "sg13g2_fill_1"]), "netlist", &["added: instance FILLER_0_1 (sg13g2_fill_2)", "1 problem"]);
    fails(&netlist("fill.v", &["--allow", "sg13g2_fill_2"]), "netlist", &["added: instance FILLER_0_0 (sg13g2_fill_1)", "1 problem"]);
    fails(&netlist("fill.v", &[]), "netlist", &["FILLER_0_0", "FILLER_0_1", "2 problems"]);

    // refuse fill that the intended netlist has and the final one lacks
    let (fill, intended) = (case("fill.v"), case("intended.v"));
    let output = egret(&["block", "netlist", "--intended", &fill, "--final", &intended, "--allow", "sg13g2_fill_1,sg13g2_fill_2"]);
    fails(&output, "netlist", &["missing: instance FILLER_0_0 (sg13g2_fill_1)", "missing: instance FILLER_0_1 (sg13g2_fill_2)"]);
}

#[test]
fn missing_empty_or_garbled_netlist_fails() {
    fails(&netlist("none.v", &[]), "netlist", &["cannot read tests/cases/block/none.v"]);
    fails(&netlist("garbled.v", &[]), "netlist", &["cannot parse tests/cases/block/garbled.v", "line 16"]);

    let empty = std::env::temp_dir().join(format!("egret-block-empty-{}.v", std::process::id()));
    std::fs::write(&empty, "\n").unwrap();
    let output = egret(&["block", "netlist", "--intended", &case("intended.v"), "--final", empty.to_str().unwrap()]);
    let _ = std::fs::remove_file(&empty);
    fails(&output, "netlist", &["is empty"]);

    let output = egret(&["block", "netlist", "--intended", &case("garbled.v"), "--final", &case("intended.v")]);
    fails(&output, "netlist", &["cannot parse tests/cases/block/garbled.v"]);
}

// Pin-access check

#[test]
fn access_on_tracks_passes() {
    passes(
        &access("on_track.def", &[]),
        "access",
        &[
            "u_near (egret_inv_x1, N): access points A 1, Y 1",
            "u_far (egret_inv_x1, FS): access points A 1, Y 2",
            "not checked: u_stub (egret_bias_stub, N) pin VBIAS has no Metal1 shape (layers Metal2)",
            "access points on a Metal2 track: 5 of 5",
        ],
    );
}

#[test]
fn access_5_nm_off_a_track_fails() {
    // place the vias at 2.395 and 5.285 um, beside tracks at 2.4 and 5.28 um
    fails(
        &access("off_track.def", &[]),
        "access",
        &[
            "off track: u_left (egret_inv_x1, N) pin A has its Via1 at (2.395, 1.44) um, 0.005 um from the nearest Metal2 track",
            "off track: u_right (egret_inv_x1, N) pin A has its Via1 at (5.285, 1.44) um, 0.005 um from the nearest Metal2 track",
            "access points on a Metal2 track: 2 of 4",
            "2 problems",
        ],
    );
}

#[test]
fn flipped_instance_is_mirrored() {
    // mirror A to 7.445..7.785 um and Y to 7.055..7.315 um by FN at 6.72 um
    passes(&access("flipped.def", &[]), "access", &["u_flip (egret_inv_x1, FN): access points A 1, Y 1", "access points on a Metal2 track: 2 of 2"]);
    fails(
        &access("flipped_unmirrored.def", &[]),
        "access",
        &["no access: u_flip (egret_inv_x1, FN) pin A has no Via1 of net a on its Metal1", "no access: u_flip (egret_inv_x1, FN) pin Y has no Via1 of net y on its Metal1"],
    );
}

#[test]
fn pin_without_via_fails() {
    fails(&access("no_via.def", &[]), "access", &["no access: u_a (egret_inv_x1, N) pin Y has no Via1 of net y on its Metal1", "1 problem"]);
}

#[test]
fn tracks_come_from_the_options_without_def_tracks() {
    passes(&access("no_tracks.def", &[]), "access", &["access points on a Metal2 track: 2 of 2"]);
    fails(&access("no_tracks.def", &["--track-offset", "0.005"]), "access", &["0.005 um from the nearest Metal2 track", "2 problems"]);
    fails(&access("no_tracks.def", &["--track-offset", "-0.005"]), "access", &["0.005 um from the nearest Metal2 track", "2 problems"]);
    fails(&access("no_tracks.def", &["--track-pitch", "0.0001"]), "access", &["not a whole number of units"]);
}

#[test]
fn stock_tracks_fail() {
    fails(&access("stock_tracks.def", &[]), "access", &["tracks: TRACKS X 420 DO 22 STEP 420 for Metal2 is not the pitch 0.48 um", "0.12 um from the nearest Metal2 track"]);
}

#[test]
fn kit_via_needs_the_technology_lef() {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit's technology LEF");
    let tech = format!("{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    passes(&access("tech_via.def", &["--tech-lef", &tech]), "access", &["u_a (egret_inv_x1, N): access points A 1, Y 2", "access points on a Metal2 track: 3 of 3"]);
    fails(&access("tech_via.def", &[]), "access", &["via Via1_DC1B is defined neither in the DEF nor in a LEF given"]);
}

#[test]
fn missing_or_garbled_access_inputs_fail() {
    fails(&access("garbled.def", &[]), "access", &["cannot parse tests/cases/block/garbled.def"]);
    fails(&access("none.def", &[]), "access", &["cannot read tests/cases/block/none.def"]);
    fails(&access("on_track.def", &["--lef", "tests/cases/block/none.lef"]), "access", &["cannot read tests/cases/block/none.lef"]);
    fails(&access("intended.v", &[]), "access", &["cannot parse tests/cases/block/intended.v"]);

    // give only the committed egret_inv_x1 view, which lacks egret_bias_stub
    let def = case("on_track.def");
    let output = egret(&["block", "access", "--def", &def, "--lef", "lef/egret_inv_x1.lef"]);
    fails(&output, "access", &["component u_stub is an egret_bias_stub and no LEF given has that macro"]);
}
