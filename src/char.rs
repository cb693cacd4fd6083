// Cell characterisation with ngspice

use crate::logic::{self, Expr};
use crate::recipe::Recipe;
use crate::sequential::{self, State, StateTable};
use crate::wave::{self, Edge, Wave};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// Index values of the kit's 7 by 7 tables (ns and pF). As in the kit, every load but the first
/// is multiplied by the cell's drive strength.
pub const SLEWS_NS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const BASE_LOADS_PF: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];

pub fn loads_pf(drive: u32) -> [f64; 7] {
    let mut loads = BASE_LOADS_PF;
    for load in loads.iter_mut().skip(1) {
        *load *= drive as f64;
    }
    loads
}

/// Measurement thresholds, as shares of the supply; the Liberty header states the same.
#[derive(Debug, Clone, Copy)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_low: f64,
    pub slew_high: f64,
}

pub const THRESHOLDS: Thresholds = Thresholds { input: 0.5, output: 0.5, slew_low: 0.2, slew_high: 0.8 };

/// Time of the first input edge.
pub const FIRST_EDGE_S: f64 = 0.2e-9;

/// An output that ends its window further than this share of the supply from its rail has not settled.
const SETTLED: f64 = 0.02;

#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Reads one corner from a specification file's [[corner]] tables.
    pub fn from_spec(path: &Path, name: &str) -> Result<Corner> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let table: toml::Table = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
        let corners = table.get("corner").and_then(|value| value.as_array()).with_context(|| format!("{} has no [[corner]]", path.display()))?;
        let corner = corners
            .iter()
            .find(|corner| corner.get("name").and_then(|value| value.as_str()) == Some(name))
            .with_context(|| format!("{} has no corner {name}", path.display()))?;
        let number = |key: &str| -> Result<f64> {
            let value = corner.get(key).with_context(|| format!("corner {name} has no {key}"))?;
            value.as_float().or(value.as_integer().map(|whole| whole as f64)).with_context(|| format!("corner {name}: {key} is not a number"))
        };
        let process = corner.get("process").and_then(|value| value.as_str()).with_context(|| format!("corner {name} has no process"))?;
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("corner {name}: process '{process}' is not tt, ss, ff, sf or fs");
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd: number("vdd")?, temp: number("temp")? })
    }

    /// Writes the model lines of the kit for this corner.
    pub fn models(&self, pdk_root: &Path) -> String {
        let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
        let diode = if ["tt", "ss", "ff"].contains(&self.process.as_str()) { self.process.as_str() } else { "tt" };
        let mut out = String::new();
        for (file, section) in [
            ("cornerMOSlv.lib", format!("mos_{}", self.process)),
            ("cornerMOShv.lib", format!("mos_{}", self.process)),
            ("cornerRES.lib", "res_typ".to_string()),
            ("cornerCAP.lib", "cap_typ".to_string()),
            ("cornerHBT.lib", "hbt_typ".to_string()),
            ("cornerDIO.lib", format!("dio_{diode}")),
        ] {
            writeln!(out, ".lib {} {section}", models.join(file).display()).unwrap();
        }
        out
    }
}

/// One cell as the characteriser sees it.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub area_um2: f64,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
    pub power: String,
    pub ground: String,
    pub netlist: PathBuf,
    pub drive: u32,
    pub loads_pf: [f64; 7],
    /// the stored output of a C-element, which has no function
    pub statetable: Option<StateTable>,
    /// the netlist is the schematic, with no wiring capacitance
    pub from_schematic: bool,
}

impl Cell {
    /// Reads a cell whose extracted netlist is in a folder and whose area is in a LEF file.
    pub fn load(recipe_path: &Path, netlists: &Path, lefs: &[PathBuf]) -> Result<Cell> {
        let (recipe, _) = Recipe::load(recipe_path)?;
        let netlist = netlists.join(format!("{}.spice", recipe.cell));
        let area = lef_area(lefs, &recipe.cell);
        Cell::build(&recipe, netlist, "extracted netlist", area, false)
    }

    /// Reads a cell whose netlist is its schematic and whose area is given, for a cell with no layout yet.
    pub fn from_schematic(recipe_path: &Path, area_um2: f64) -> Result<Cell> {
        let (recipe, schematic) = Recipe::load(recipe_path)?;
        if !(area_um2 > 0.0) {
            bail!("cell {}: area {area_um2} um2 is not above zero", recipe.cell);
        }
        Cell::build(&recipe, schematic, "schematic", Ok(area_um2), true)
    }

    fn build(recipe: &Recipe, netlist: PathBuf, what: &str, area: Result<f64>, from_schematic: bool) -> Result<Cell> {
        let name = recipe.cell.clone();
        let text = std::fs::read_to_string(&netlist).with_context(|| format!("cell {name}: cannot read the {what} {}", netlist.display()))?;
        let ports = subckt_ports(&text, &name).with_context(|| format!("in {}", netlist.display()))?;
        let c_element = recipe.is_c_element()?;

        let (mut inputs, mut outputs, mut stored, mut power, mut ground) = (Vec::new(), Vec::new(), Vec::new(), None, None);
        for (pin, entry) in &recipe.pins {
            match (entry.direction.as_str(), entry.pin_use.as_str()) {
                ("input", "signal") => inputs.push(pin.clone()),
                ("output", "signal") if c_element => {
                    if entry.function.is_some() {
                        bail!("cell {name}: output {pin} of a C-element is stored and takes no function");
                    }
                    stored.push(pin.clone());
                }
                ("output", "signal") => {
                    let function = entry.function.as_deref().with_context(|| format!("cell {name}: output {pin} has no function"))?;
                    outputs.push((pin.clone(), Expr::parse(function).with_context(|| format!("cell {name}, pin {pin}"))?));
                }
                (_, "power") => power = Some(pin.clone()),
                (_, "ground") => ground = Some(pin.clone()),
                (direction, pin_use) => bail!("cell {name}: pin {pin} ({direction}, {pin_use}) is not one that the characteriser drives"),
            }
        }
        for (output, function) in &outputs {
            for input in function.inputs() {
                if !inputs.contains(&input) {
                    bail!("cell {name}: the function of {output} names {input}, which is no input");
                }
            }
        }
        for pin in recipe.pins.keys() {
            if !ports.contains(pin) {
                bail!("cell {name}: the extracted netlist has no port {pin}");
            }
        }
        let statetable = match stored.as_slice() {
            [] if c_element => bail!("cell {name}: a C-element has one output, and this one has none"),
            [] => None,
            [output] => Some(StateTable::c_element(&inputs, output).with_context(|| format!("cell {name}"))?),
            _ => bail!("cell {name}: a C-element has one output, not {}", stored.len()),
        };
        if outputs.is_empty() && statetable.is_none() {
            bail!("cell {name} has no output");
        }
        let drive = recipe.drive.unwrap_or(1);
        if !(1..=16).contains(&drive) {
            bail!("cell {name}: drive {drive} is not between 1 and 16");
        }
        Ok(Cell {
            area_um2: area?,
            ports,
            inputs,
            outputs,
            power: power.with_context(|| format!("cell {name} has no power pin"))?,
            ground: ground.with_context(|| format!("cell {name} has no ground pin"))?,
            netlist,
            drive,
            loads_pf: loads_pf(drive),
            statetable,
            from_schematic,
            name,
        })
    }
}

/// Reads the port order of a subcircuit.
pub fn subckt_ports(text: &str, name: &str) -> Result<Vec<String>> {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            return Ok(words[2..].iter().map(|word| word.to_string()).collect());
        }
    }
    bail!("no .subckt {name} in the netlist")
}

/// Finds a macro's SIZE in LEF files.
pub fn lef_area(lefs: &[PathBuf], name: &str) -> Result<f64> {
    for path in lefs {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut inside = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["MACRO", macro_name] => inside = *macro_name == name,
                ["SIZE", width, "BY", height, ";"] if inside => {
                    let width: f64 = width.parse().with_context(|| format!("{}: SIZE of {name}", path.display()))?;
                    let height: f64 = height.parse().with_context(|| format!("{}: SIZE of {name}", path.display()))?;
                    return Ok(width * height);
                }
                _ => {}
            }
        }
    }
    bail!("no LEF given has a SIZE for macro {name}")
}

/// One arc: an input edge that moves an output, with the other inputs held.
#[derive(Debug, Clone)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub side: BTreeMap<String, bool>,
    /// the output rises when the input rises
    pub positive: bool,
}

/// Lists every arc and side state in which an input moves an output.
pub fn arcs(cell: &Cell) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for (output, function) in &cell.outputs {
        for input in function.inputs() {
            let others: Vec<String> = function.inputs().into_iter().filter(|name| *name != input).collect();
            for state in 0..(1u64 << others.len()) {
                let mut values: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| (name.clone(), state >> bit & 1 == 1)).collect();
                let side = values.clone();
                values.insert(input.clone(), false);
                let low = function.eval(&values)?;
                values.insert(input.clone(), true);
                let high = function.eval(&values)?;
                if low != high {
                    arcs.push(Arc { input: input.clone(), output: output.clone(), side, positive: high });
                }
            }
        }
    }
    Ok(arcs)
}

/// Figures of one input edge at one load.
#[derive(Debug, Clone, Copy, Default)]
pub struct EdgeFigures {
    pub delay_ns: f64,
    pub transition_ns: f64,
    /// internal energy from the supply, less leakage and the load's C V^2 (pJ)
    pub energy_pj: f64,
    /// charge into the input over the swing (pF)
    pub capacitance_pf: f64,
}

/// Figures of a rising and a falling input edge at one load.
#[derive(Debug, Clone, Copy, Default)]
pub struct PointFigures {
    pub input_rise: EdgeFigures,
    pub input_fall: EdgeFigures,
}

#[derive(Debug, Clone)]
pub enum Job {
    Arc { cell: usize, arc: usize, slew: usize, loads: Vec<usize>, step_factor: f64 },
    Leakage { cell: usize },
    /// the sequence of a sequential cell that switches its output through one input
    Sequence { cell: usize, input: usize, slew: usize, loads: Vec<usize>, step_factor: f64 },
}

#[derive(Debug, Clone)]
pub enum Outcome {
    Arc(Vec<PointFigures>),
    /// leakage power of each input state (pW), in state order
    Leakage(Vec<(BTreeMap<String, bool>, f64)>),
    /// output switches of each load
    Sequence(Vec<Vec<sequential::Switch>>),
    /// leakage power of each reachable state of a sequential cell (pW)
    StateLeakage(Vec<(State, f64)>),
}

pub struct Settings {
    pub corner: Corner,
    pub pdk_root: PathBuf,
    pub ngspice: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
}

/// Full ramp time for a 20 to 80 % input transition.
pub fn ramp_s(slew_ns: f64) -> f64 {
    slew_ns * 1e-9 / (THRESHOLDS.slew_high - THRESHOLDS.slew_low)
}

/// Settling room after each input ramp. A cell of drive 1 settles in about 30 ns/pF.
pub fn window_s(slew_ns: f64, load_pf: f64, drive: u32) -> f64 {
    1e-9 + 0.5 * ramp_s(slew_ns) + 30e-9 * load_pf / drive as f64
}

/// Largest time step of a run, a fiftieth of the fastest edge that the output can make into the load.
/// A cell of drive 1 makes an edge of about 4 ns/pF, and half of that is taken. The input ramp does
/// not slow that edge down: the last stage of a buffer switches at its own speed however slowly its
/// input moves. A step of a round size such as 1 ps makes ngspice 45 stop with 'Timestep too small'
/// where whole steps land a rounding error short of a breakpoint, so the step is stretched by an odd factor.
pub fn max_step_s(load_pf: f64, drive: u32, factor: f64) -> f64 {
    let fastest = 2e-9 * load_pf / drive as f64;
    (fastest / 50.0).clamp(1e-12, 20e-12) * factor * 1.0137
}

/// Times of one run's rising edge, falling edge and end.
pub fn edges_s(slew_ns: f64, load_pf: f64, drive: u32) -> (f64, f64, f64) {
    let ramp = ramp_s(slew_ns);
    let window = window_s(slew_ns, load_pf, drive);
    let fall_at = FIRST_EDGE_S + ramp + window;
    (FIRST_EDGE_S, fall_at, fall_at + ramp + window)
}

fn node(name: &str) -> String {
    name.to_lowercase()
}

fn spiceinit(pdk_root: &Path) -> String {
    let osdi = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let mut out = String::from("set num_threads=1\nset ng_nomodcheck\n");
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        writeln!(out, "osdi {}", osdi.join(model).display()).unwrap();
    }
    out
}

pub fn deck_head(cell: &Cell, settings: &Settings, title: &str) -> Result<String> {
    let netlist = std::fs::canonicalize(&cell.netlist).with_context(|| format!("cell {}: missing netlist {}", cell.name, cell.netlist.display()))?;
    let corner = &settings.corner;
    let mut out = format!("* {title}\n");
    out += &corner.models(&settings.pdk_root);
    writeln!(out, ".temp {}", corner.temp).unwrap();
    writeln!(out, ".include {}", netlist.display()).unwrap();
    writeln!(out, "vvdd {} 0 {}", node(&cell.power), corner.vdd).unwrap();
    writeln!(out, "vvss {} 0 0", node(&cell.ground)).unwrap();
    let ports: Vec<String> = cell.ports.iter().map(|port| node(port)).collect();
    writeln!(out, "xdut {} {}", ports.join(" "), cell.name).unwrap();
    Ok(out)
}

/// Writes the deck of one arc at one input transition over some loads.
pub fn arc_deck(cell: &Cell, arc: &Arc, slew: usize, loads: &[usize], step_factor: f64, settings: &Settings) -> Result<String> {
    let vdd = settings.corner.vdd;
    let ramp = ramp_s(SLEWS_NS[slew]);
    let title = format!("{} {} to {}, input transition {} ns, {}", cell.name, arc.input, arc.output, SLEWS_NS[slew], settings.corner.name);
    let mut out = deck_head(cell, settings, &title)?;
    writeln!(out, "vin {} 0 pwl(0 0 1 0)", node(&arc.input)).unwrap();
    for (input, value) in &arc.side {
        writeln!(out, "vside_{} {} 0 {}", node(input), node(input), if *value { vdd } else { 0.0 }).unwrap();
    }
    writeln!(out, "cload {} 0 1e-15", node(&arc.output)).unwrap();
    out += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";

    // each load has its own edge times and step
    for &load in loads {
        let load_pf = cell.loads_pf[load];
        let (rise_at, fall_at, stop) = edges_s(SLEWS_NS[slew], load_pf, cell.drive);
        let step = max_step_s(load_pf, cell.drive, step_factor);
        writeln!(out, "alter cload {:e}", load_pf * 1e-12).unwrap();
        writeln!(out, "alter @vin[pwl] = [ 0 0 {rise_at:e} 0 {:e} {vdd} {fall_at:e} {vdd} {:e} 0 ]", rise_at + ramp, fall_at + ramp).unwrap();
        writeln!(out, "tran {:e} {:e} 0 {step:e}", step / 2.0, stop + 0.1e-9).unwrap();
        writeln!(out, "wrdata load{load}.txt v({}) v({}) i(vvdd) i(vin)", node(&arc.input), node(&arc.output)).unwrap();
        out += "destroy all\n";
    }
    out += "quit\n.endc\n.end\n";
    Ok(out)
}

/// Writes the deck that finds the leakage of every input state.
pub fn leakage_deck(cell: &Cell, settings: &Settings) -> Result<String> {
    let vdd = settings.corner.vdd;
    let mut out = deck_head(cell, settings, &format!("{} leakage, {}", cell.name, settings.corner.name))?;
    for input in &cell.inputs {
        writeln!(out, "vin_{} {} 0 0", node(input), node(input)).unwrap();
    }
    out += ".control\n";
    // static power of every source, the inputs' gate current too
    for (index, state) in input_states(cell).iter().enumerate() {
        let mut power = format!("{vdd}*i(vvdd)");
        for (input, value) in state {
            let level = if *value { vdd } else { 0.0 };
            writeln!(out, "alter vin_{} dc {level}", node(input)).unwrap();
            write!(power, " + {level}*i(vin_{})", node(input)).unwrap();
        }
        writeln!(out, "op\nlet power = -({power})\necho \"leakage {index} $&power\"\ndestroy all").unwrap();
    }
    out += "quit\n.endc\n.end\n";
    Ok(out)
}

pub fn input_states(cell: &Cell) -> Vec<BTreeMap<String, bool>> {
    (0..(1u64 << cell.inputs.len())).map(|state| cell.inputs.iter().enumerate().map(|(bit, name)| (name.clone(), state >> bit & 1 == 1)).collect()).collect()
}

/// Runs ngspice on a deck in its own folder and returns its log.
pub fn run_ngspice(settings: &Settings, folder: &Path, deck: &str) -> Result<String> {
    empty_folder(folder)?;
    run_ngspice_in(settings, folder, deck)
}

/// Makes a run folder, emptied of any earlier run.
pub fn empty_folder(folder: &Path) -> Result<()> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))
}

/// Runs ngspice on a deck in a folder that already holds the files the deck reads.
pub fn run_ngspice_in(settings: &Settings, folder: &Path, deck: &str) -> Result<String> {
    std::fs::write(folder.join(".spiceinit"), spiceinit(&settings.pdk_root))?;
    std::fs::write(folder.join("run.sp"), deck)?;
    let output = Command::new(&settings.ngspice)
        .args(["-b", "run.sp"])
        .current_dir(folder)
        .env("HOME", folder)
        .output()
        .with_context(|| format!("cannot start {}", settings.ngspice.display()))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("run.log"), &log)?;
    let checked = check_log(&log);
    if !output.status.success() {
        let said = checked.err().map(|error| format!(": {error}")).unwrap_or_default();
        bail!("ngspice exited with {} in {}{said}", output.status, folder.display());
    }
    checked.with_context(|| format!("ngspice run in {}", folder.display()))?;
    Ok(log)
}

/// Fails on any error that ngspice reports but does not exit on.
pub fn check_log(log: &str) -> Result<()> {
    for line in log.lines() {
        let lower = line.to_lowercase();
        if lower.contains("error") || lower.contains("could not find") || lower.contains("no such") || lower.contains("timestep too small") || lower.contains("aborted") {
            bail!("ngspice says: {}", line.trim());
        }
    }
    if !log.contains("ngspice") {
        bail!("the ngspice log is not one of ngspice");
    }
    Ok(())
}

/// Measures one input edge from the waveforms of a run.
pub fn measure_edge(waves: &[Wave], vdd: f64, input_edge: Edge, output_edge: Edge, from: f64, to: f64, load_pf: f64) -> Result<EdgeFigures> {
    let [input, output, supply, source] = waves else { bail!("expected four waveforms") };
    let input_at = input.crossing(THRESHOLDS.input * vdd, input_edge, from, to)?;
    let output_at = output.crossing(THRESHOLDS.output * vdd, output_edge, from, to)?;
    let transition = output.transition(THRESHOLDS.slew_low * vdd, THRESHOLDS.slew_high * vdd, output_edge, from, to)?;

    // the output must reach its rail before the window ends
    let end = output.at(to)?;
    let rail = if output_edge == Edge::Rising { vdd } else { 0.0 };
    if (end - rail).abs() > SETTLED * vdd {
        bail!("{} ends the window at {end:.4} V, not within {:.0} % of {rail} V", output.name, SETTLED * 100.0);
    }

    // supply energy less leakage, and less the load's C V^2 where the supply charges it
    let drawn = -supply.integral(from, to)? * vdd;
    let leakage = -0.5 * (supply.at(from)? + supply.at(to)?) * vdd * (to - from);
    let load = if output_edge == Edge::Rising { load_pf * 1e-12 * vdd * vdd } else { 0.0 };
    let energy = drawn - leakage - load;

    // charge into the input, less its static current
    let sign = if input_edge == Edge::Rising { -1.0 } else { 1.0 };
    let charge = sign * (source.integral(from, to)? - 0.5 * (source.at(from)? + source.at(to)?) * (to - from));

    Ok(EdgeFigures { delay_ns: (output_at - input_at) * 1e9, transition_ns: transition * 1e9, energy_pj: energy * 1e12, capacitance_pf: charge / vdd * 1e12 })
}

fn run_arc(cells: &[Cell], arcs: &[Vec<Arc>], job: &Job, settings: &Settings, folder: &Path) -> Result<Outcome> {
    let Job::Arc { cell, arc, slew, loads, step_factor } = job else { unreachable!() };
    let (cell, arc) = (&cells[*cell], &arcs[*cell][*arc]);
    run_ngspice(settings, folder, &arc_deck(cell, arc, *slew, loads, *step_factor, settings)?)?;

    let vdd = settings.corner.vdd;
    let names = [format!("v({})", node(&arc.input)), format!("v({})", node(&arc.output)), "i(vvdd)".to_string(), "i(vin)".to_string()];
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let (output_up, output_down) = if arc.positive { (Edge::Rising, Edge::Falling) } else { (Edge::Falling, Edge::Rising) };

    let mut points = Vec::new();
    for &load in loads {
        let waves = read_load(folder, load, &names)?;
        let load_pf = cell.loads_pf[load];
        let (rise_at, fall_at, stop) = edges_s(SLEWS_NS[*slew], load_pf, cell.drive);
        let input_rise = measure_edge(&waves, vdd, Edge::Rising, output_up, rise_at, fall_at, load_pf).with_context(|| format!("{} at load {load_pf} pF, rising {}", folder.display(), arc.input))?;
        let input_fall = measure_edge(&waves, vdd, Edge::Falling, output_down, fall_at, stop, load_pf).with_context(|| format!("{} at load {load_pf} pF, falling {}", folder.display(), arc.input))?;
        points.push(PointFigures { input_rise, input_fall });
    }
    Ok(Outcome::Arc(points))
}

fn run_sequence(cells: &[Cell], job: &Job, settings: &Settings, folder: &Path) -> Result<Outcome> {
    let Job::Sequence { cell, input, slew, loads, step_factor } = job else { unreachable!() };
    let cell = &cells[*cell];
    let table = cell.statetable.as_ref().with_context(|| format!("cell {} has no statetable", cell.name))?;
    let steps = sequential::c_element_sequence(table, *input);
    Ok(Outcome::Sequence(sequential::run_sequence(cell, table, &steps, *slew, loads, *step_factor, settings, folder)?))
}

/// Reads the waveforms that a run wrote for one load.
pub fn read_load(folder: &Path, load: usize, names: &[&str]) -> Result<Vec<Wave>> {
    let path = folder.join(format!("load{load}.txt"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
    wave::read_wrdata(&text, names).with_context(|| format!("in {}", path.display()))
}

fn run_leakage(cells: &[Cell], job: &Job, settings: &Settings, folder: &Path) -> Result<Outcome> {
    let Job::Leakage { cell } = job else { unreachable!() };
    let cell = &cells[*cell];
    if let Some(table) = &cell.statetable {
        return Ok(Outcome::StateLeakage(sequential::run_leakage(cell, table, settings, folder)?));
    }
    let log = run_ngspice(settings, folder, &leakage_deck(cell, settings)?)?;
    let states = input_states(cell);
    let values = parse_leakage(&log, states.len())?;
    Ok(Outcome::Leakage(states.into_iter().zip(values).collect()))
}

/// Reads the leakage lines of a log, in pW.
pub fn parse_leakage(log: &str, count: usize) -> Result<Vec<f64>> {
    Ok(parse_indexed(log, "leakage", count)?.into_iter().map(|power| power * 1e12).collect())
}

/// Reads the lines 'WORD INDEX VALUE' of a log, one for each state.
pub fn parse_indexed(log: &str, word: &str, count: usize) -> Result<Vec<f64>> {
    let mut values = vec![None; count];
    for line in log.lines().filter(|line| line.starts_with(&format!("{word} "))) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, index, value] = words.as_slice() else { bail!("garbled {word} line '{line}'") };
        let index: usize = index.parse().with_context(|| format!("garbled {word} line '{line}'"))?;
        let value: f64 = value.parse().with_context(|| format!("garbled {word} line '{line}'"))?;
        if index >= count || values[index].is_some() {
            bail!("{word} line '{line}' names an unknown or repeated state");
        }
        values[index] = Some(value);
    }
    values.into_iter().enumerate().map(|(index, value)| value.with_context(|| format!("the log has no {word} of state {index}"))).collect()
}

/// Runs `work` on every item over a pool of `workers` threads, and returns the results in the items' order.
pub fn in_parallel<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new(items.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else { break };
                let result = work(item);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    // every index below the count was taken by a worker, and a worker that panicked has ended the scope with it
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every item ran")).collect()
}

/// Runs every job over a pool of workers, each job in its own folder.
pub fn run_jobs(cells: &[Cell], arcs: &[Vec<Arc>], jobs: &[Job], settings: &Settings) -> Result<Vec<Outcome>> {
    in_parallel(jobs, settings.jobs, |job| {
        let folder = settings.work.join(job_folder(cells, arcs, job));
        match job {
            Job::Arc { .. } => run_arc(cells, arcs, job, settings, &folder),
            Job::Leakage { .. } => run_leakage(cells, job, settings, &folder),
            Job::Sequence { .. } => run_sequence(cells, job, settings, &folder),
        }
    })
    .into_iter()
    .collect()
}

fn job_folder(cells: &[Cell], arcs: &[Vec<Arc>], job: &Job) -> String {
    match job {
        Job::Arc { cell, arc, slew, loads, step_factor } => {
            let the_arc = &arcs[*cell][*arc];
            let side: String = the_arc.side.iter().map(|(name, value)| format!("_{name}{}", u8::from(*value))).collect();
            let fine = if *step_factor == 1.0 { String::new() } else { format!("_step{step_factor}") };
            let loads: String = if loads.len() == BASE_LOADS_PF.len() { String::new() } else { loads.iter().map(|load| format!("_load{load}")).collect() };
            format!("{}/{}_{}{side}_slew{slew}{loads}{fine}", cells[*cell].name, the_arc.input, the_arc.output)
        }
        Job::Leakage { cell } => format!("{}/leakage", cells[*cell].name),
        Job::Sequence { cell, input, slew, loads, step_factor } => {
            let cell = &cells[*cell];
            let table = cell.statetable.as_ref().map(|table| (table.inputs[*input].as_str(), table.output.as_str())).unwrap_or(("none", "none"));
            let fine = if *step_factor == 1.0 { String::new() } else { format!("_step{step_factor}") };
            let loads: String = if loads.len() == BASE_LOADS_PF.len() { String::new() } else { loads.iter().map(|load| format!("_load{load}")).collect() };
            format!("{}/{}_{}_sequence_slew{slew}{loads}{fine}", cell.name, table.0, table.1)
        }
    }
}

/// Tables of one timing arc, the slowest over its side states.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub input: String,
    pub sense: logic::Sense,
    pub cell_rise: [[f64; 7]; 7],
    pub rise_transition: [[f64; 7]; 7],
    pub cell_fall: [[f64; 7]; 7],
    pub fall_transition: [[f64; 7]; 7],
    pub rise_power: [[f64; 7]; 7],
    pub fall_power: [[f64; 7]; 7],
}

#[derive(Debug, Clone)]
pub struct CellTables {
    pub cell: Cell,
    /// rise and fall capacitance of each input (pF)
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub arcs: BTreeMap<String, Vec<ArcTables>>,
    pub leakage: Vec<(BTreeMap<String, bool>, f64)>,
    /// arcs and leakage of a sequential cell, whose arcs and leakage above stay empty
    pub sequential: Option<SequentialTables>,
}

#[derive(Debug, Clone)]
pub struct SequentialTables {
    pub arcs: Vec<sequential::ArcTables>,
    pub leakage: Vec<(State, f64)>,
}

/// Table point at which the input capacitance is taken.
pub const CAPACITANCE_POINT: (usize, usize) = (3, 3);

/// Characterises every cell at one corner.
pub fn characterise(cells: Vec<Cell>, settings: &Settings) -> Result<Vec<CellTables>> {
    let arcs: Vec<Vec<Arc>> = cells.iter().map(arcs).collect::<Result<_>>()?;
    let mut jobs = Vec::new();
    for (cell_index, cell_arcs) in arcs.iter().enumerate() {
        // A sequential cell's sequences come before its leakage, so that a cell that cannot hold
        // its state is reported by the edge that upsets it.
        if let Some(table) = &cells[cell_index].statetable {
            for input in 0..table.inputs.len() {
                for slew in 0..SLEWS_NS.len() {
                    jobs.push(Job::Sequence { cell: cell_index, input, slew, loads: (0..BASE_LOADS_PF.len()).collect(), step_factor: 1.0 });
                }
            }
        }
        jobs.push(Job::Leakage { cell: cell_index });
        for arc_index in 0..cell_arcs.len() {
            for slew in 0..SLEWS_NS.len() {
                jobs.push(Job::Arc { cell: cell_index, arc: arc_index, slew, loads: (0..BASE_LOADS_PF.len()).collect(), step_factor: 1.0 });
            }
        }
    }
    println!("characterising {} cells at {} ({} V, {} C): {} ngspice runs on {} workers", cells.len(), settings.corner.name, settings.corner.vdd, settings.corner.temp, jobs.len(), settings.jobs);
    let outcomes = run_jobs(&cells, &arcs, &jobs, settings)?;

    // gather the runs of each cell
    let mut tables = Vec::new();
    for (cell_index, cell) in cells.iter().enumerate() {
        if let Some(table) = &cell.statetable {
            tables.push(gather_sequential(cell, table, cell_index, &jobs, &outcomes)?);
            continue;
        }
        let mut leakage = None;
        let mut figures: BTreeMap<usize, Vec<Option<Vec<PointFigures>>>> = BTreeMap::new();
        for (job, outcome) in jobs.iter().zip(&outcomes) {
            match (job, outcome) {
                (Job::Leakage { cell }, Outcome::Leakage(values)) if *cell == cell_index => leakage = Some(values.clone()),
                (Job::Arc { cell, arc, slew, .. }, Outcome::Arc(points)) if *cell == cell_index => {
                    figures.entry(*arc).or_insert_with(|| vec![None; SLEWS_NS.len()])[*slew] = Some(points.clone());
                }
                _ => {}
            }
        }
        let leakage = leakage.with_context(|| format!("cell {}: no leakage run", cell.name))?;
        tables.push(gather(cell, &arcs[cell_index], &figures, leakage)?);
    }
    Ok(tables)
}

fn gather_sequential(cell: &Cell, table: &StateTable, cell_index: usize, jobs: &[Job], outcomes: &[Outcome]) -> Result<CellTables> {
    let mut leakage = None;
    let mut runs = Vec::new();
    for (job, outcome) in jobs.iter().zip(outcomes) {
        match (job, outcome) {
            (Job::Leakage { cell }, Outcome::StateLeakage(values)) if *cell == cell_index => leakage = Some(values.clone()),
            (Job::Sequence { cell, slew, .. }, Outcome::Sequence(points)) if *cell == cell_index => runs.push((*slew, points.clone())),
            _ => {}
        }
    }
    let leakage = leakage.with_context(|| format!("cell {}: no leakage run", cell.name))?;
    let (arcs, capacitance) = sequential::gather(&cell.name, table, &runs)?;
    Ok(CellTables { cell: cell.clone(), capacitance, arcs: BTreeMap::new(), leakage: Vec::new(), sequential: Some(SequentialTables { arcs, leakage }) })
}

fn gather(cell: &Cell, arcs: &[Arc], figures: &BTreeMap<usize, Vec<Option<Vec<PointFigures>>>>, leakage: Vec<(BTreeMap<String, bool>, f64)>) -> Result<CellTables> {
    let mut largest: BTreeMap<String, (Option<f64>, Option<f64>)> = BTreeMap::new();
    let mut by_output: BTreeMap<String, Vec<ArcTables>> = BTreeMap::new();
    for (output, function) in &cell.outputs {
        for input in function.inputs() {
            let mut tables = ArcTables {
                input: input.clone(),
                sense: function.sense(&input)?,
                cell_rise: [[f64::NEG_INFINITY; 7]; 7],
                rise_transition: [[f64::NEG_INFINITY; 7]; 7],
                cell_fall: [[f64::NEG_INFINITY; 7]; 7],
                fall_transition: [[f64::NEG_INFINITY; 7]; 7],
                rise_power: [[f64::NEG_INFINITY; 7]; 7],
                fall_power: [[f64::NEG_INFINITY; 7]; 7],
            };
            let mut filled = false;
            for (arc_index, arc) in arcs.iter().enumerate().filter(|(_, arc)| arc.input == input && arc.output == *output) {
                let slews = figures.get(&arc_index).with_context(|| format!("cell {}: no runs of arc {} to {}", cell.name, arc.input, arc.output))?;
                for (slew, points) in slews.iter().enumerate() {
                    let points = points.as_ref().with_context(|| format!("cell {}: arc {} to {} has no run at slew {slew}", cell.name, arc.input, arc.output))?;
                    for (load, point) in points.iter().enumerate() {
                        // input rise moves the output up for a positive arc
                        let (up, down) = if arc.positive { (&point.input_rise, &point.input_fall) } else { (&point.input_fall, &point.input_rise) };
                        keep_slowest(&mut tables.cell_rise[slew][load], up.delay_ns);
                        keep_slowest(&mut tables.rise_transition[slew][load], up.transition_ns);
                        keep_slowest(&mut tables.rise_power[slew][load], up.energy_pj);
                        keep_slowest(&mut tables.cell_fall[slew][load], down.delay_ns);
                        keep_slowest(&mut tables.fall_transition[slew][load], down.transition_ns);
                        keep_slowest(&mut tables.fall_power[slew][load], down.energy_pj);
                        if (slew, load) == CAPACITANCE_POINT {
                            let entry = largest.entry(input.clone()).or_default();
                            keep_largest(&mut entry.0, point.input_rise.capacitance_pf);
                            keep_largest(&mut entry.1, point.input_fall.capacitance_pf);
                        }
                    }
                }
                filled = true;
            }
            if !filled {
                bail!("cell {}: no arc from {input} to {output}", cell.name);
            }
            by_output.entry(output.clone()).or_default().push(tables);
        }
    }
    let mut capacitance = BTreeMap::new();
    for input in &cell.inputs {
        let Some(&(Some(rise), Some(fall))) = largest.get(input) else {
            bail!("cell {}: input {input} moves no output, so its capacitance was not measured", cell.name);
        };
        capacitance.insert(input.clone(), (positive_capacitance(&cell.name, input, "rise", rise)?, positive_capacitance(&cell.name, input, "fall", fall)?));
    }
    Ok(CellTables { cell: cell.clone(), capacitance, arcs: by_output, leakage, sequential: None })
}

/// Keeps the largest capacitance of an input over its arcs and side states.
pub fn keep_largest(kept: &mut Option<f64>, value: f64) {
    if kept.map_or(true, |old| value > old) {
        *kept = Some(value);
    }
}

/// Refuses an input capacitance that is not above zero, which a sign error would give.
pub fn positive_capacitance(cell: &str, input: &str, edge: &str, value: f64) -> Result<f64> {
    if !(value > 0.0) {
        bail!("cell {cell}: {edge} capacitance of input {input} is {value:e} pF, not above zero");
    }
    Ok(value)
}

/// Keeps the larger of two figures.
pub fn keep_slowest(kept: &mut f64, value: f64) {
    if value > *kept {
        *kept = value;
    }
}

/// Table points that are run again with a smaller time step: the middle and the fastest.
pub const RECHECK_POINTS: [(usize, usize); 2] = [(3, 3), (0, 0)];

/// Runs some table points again with a smaller time step and compares the delays.
pub fn recheck(cells: &[Cell], tables: &[CellTables], settings: &Settings, factor: f64, tolerance: f64) -> Result<Vec<String>> {
    let arcs: Vec<Vec<Arc>> = cells.iter().map(arcs).collect::<Result<_>>()?;
    let mut jobs = Vec::new();
    for cell in 0..cells.len() {
        for (slew, load) in RECHECK_POINTS {
            match &cells[cell].statetable {
                // every arc of a sequential cell
                Some(table) => {
                    for input in 0..table.inputs.len() {
                        jobs.push(Job::Sequence { cell, input, slew, loads: vec![load], step_factor: factor });
                    }
                }
                None => jobs.push(Job::Arc { cell, arc: 0, slew, loads: vec![load], step_factor: factor }),
            }
        }
    }
    let outcomes = run_jobs(cells, &arcs, &jobs, settings)?;
    let mut lines = Vec::new();
    for (job, outcome) in jobs.iter().zip(&outcomes) {
        if let (Job::Sequence { cell, slew, loads, .. }, Outcome::Sequence(points)) = (job, outcome) {
            lines.extend(recheck_sequence(&cells[*cell], &tables[*cell], *slew, loads[0], &points[0], factor, tolerance)?);
            continue;
        }
        let (Job::Arc { cell, slew, loads, .. }, Outcome::Arc(points)) = (job, outcome) else { unreachable!() };
        let (slew, load) = (*slew, loads[0]);
        let arc = &arcs[*cell][0];
        let table = tables[*cell].arcs.get(&arc.output).and_then(|list| list.iter().find(|table| table.input == arc.input)).context("recheck: arc not in the tables")?;
        let point = &points[0];
        let (rise, fall) = if arc.positive { (point.input_rise.delay_ns, point.input_fall.delay_ns) } else { (point.input_fall.delay_ns, point.input_rise.delay_ns) };
        for (name, table_value, value) in [("cell_rise", table.cell_rise[slew][load], rise), ("cell_fall", table.cell_fall[slew][load], fall)] {
            let what = format!("{} {} {name} at {} ns, {} pF", cells[*cell].name, arc.input, SLEWS_NS[slew], figure(cells[*cell].loads_pf[load]));
            lines.push(compare_delay(&what, table_value, value, factor, tolerance)?);
        }
    }
    Ok(lines)
}

fn recheck_sequence(cell: &Cell, tables: &CellTables, slew: usize, load: usize, switches: &[sequential::Switch], factor: f64, tolerance: f64) -> Result<Vec<String>> {
    let table = cell.statetable.as_ref().with_context(|| format!("cell {} has no statetable", cell.name))?;
    let sequential = tables.sequential.as_ref().with_context(|| format!("recheck: cell {} has no sequential tables", cell.name))?;
    let mut lines = Vec::new();
    for switch in switches {
        let entry = sequential.arcs.iter().find(|entry| entry.arc == switch.arc).context("recheck: arc not in the tables")?;
        let name = if switch.arc.output_edge() == Edge::Rising { "cell_rise" } else { "cell_fall" };
        let what = format!("{} {} {name} when {} at {} ns, {} pF", cell.name, table.inputs[switch.arc.input], table.when(&switch.arc), SLEWS_NS[slew], figure(cell.loads_pf[load]));
        lines.push(compare_delay(&what, entry.delay[slew][load], switch.figures.delay_ns, factor, tolerance)?);
    }
    Ok(lines)
}

/// Compares a table delay with the same delay from a run with another time step.
pub fn compare_delay(what: &str, table_ns: f64, rerun_ns: f64, factor: f64, tolerance: f64) -> Result<String> {
    let difference = (rerun_ns - table_ns).abs() / table_ns.abs();
    let line = format!("{what}: {:.2} ps in the table, {:.2} ps with a {factor}x time step ({:.2} %)", table_ns * 1e3, rerun_ns * 1e3, difference * 100.0);
    if !(difference <= tolerance) {
        bail!("recheck failed: {line}, more than {:.1} %", tolerance * 100.0);
    }
    Ok(line)
}

/// Rounds to six significant digits.
pub fn figure(value: f64) -> String {
    let rounded: f64 = format!("{value:.5e}").parse().unwrap_or(value);
    if rounded == 0.0 { "0".to_string() } else { format!("{rounded}") }
}

fn row(values: &[f64]) -> String {
    values.iter().map(|value| figure(*value)).collect::<Vec<_>>().join(", ")
}

pub fn table(out: &mut String, name: &str, template: &str, loads: &[f64; 7], values: &[[f64; 7]; 7]) {
    writeln!(out, "        {name} ({template}) {{").unwrap();
    writeln!(out, "          index_1 (\"{}\");", row(&SLEWS_NS)).unwrap();
    writeln!(out, "          index_2 (\"{}\");", row(loads)).unwrap();
    out.push_str("          values ( \\\n");
    for (index, line) in values.iter().enumerate() {
        let end = if index + 1 == values.len() { " \\\n" } else { ", \\\n" };
        write!(out, "            \"{}\"{end}", row(line)).unwrap();
    }
    out.push_str("          );\n        }\n");
}

/// Writes the Liberty file of one corner.
pub fn liberty(library: &str, corner: &Corner, cells: &[CellTables]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "/* {library}: egret cells at {} ({} V, {} C)", corner.name, corner.vdd, corner.temp).unwrap();
    if cells.iter().any(|tables| tables.cell.from_schematic) {
        writeln!(out, "   Generated by egret char from schematic netlists, with no wiring capacitance, for cells that have no layout yet. Do not edit. */").unwrap();
    } else {
        writeln!(out, "   Generated by egret char from the netlists that signoff extract writes. Do not edit. */").unwrap();
    }
    writeln!(out, "library ({library}) {{").unwrap();
    let percent = |share: f64| figure(share * 100.0);
    let thresholds = THRESHOLDS;
    for line in [
        "delay_model : table_lookup;".to_string(),
        "capacitive_load_unit (1,pf);".to_string(),
        "current_unit : \"1uA\";".to_string(),
        "leakage_power_unit : \"1pW\";".to_string(),
        "pulling_resistance_unit : \"1kohm\";".to_string(),
        "time_unit : \"1ns\";".to_string(),
        "voltage_unit : \"1V\";".to_string(),
        format!("default_max_transition : {};", figure(SLEWS_NS[6])),
        format!("input_threshold_pct_fall : {};", percent(thresholds.input)),
        format!("input_threshold_pct_rise : {};", percent(thresholds.input)),
        format!("output_threshold_pct_fall : {};", percent(thresholds.output)),
        format!("output_threshold_pct_rise : {};", percent(thresholds.output)),
        "slew_derate_from_library : 1;".to_string(),
        format!("slew_lower_threshold_pct_fall : {};", percent(thresholds.slew_low)),
        format!("slew_lower_threshold_pct_rise : {};", percent(thresholds.slew_low)),
        format!("slew_upper_threshold_pct_fall : {};", percent(thresholds.slew_high)),
        format!("slew_upper_threshold_pct_rise : {};", percent(thresholds.slew_high)),
        "nom_process : 1;".to_string(),
        format!("nom_temperature : {};", corner.temp),
        format!("nom_voltage : {};", corner.vdd),
    ] {
        writeln!(out, "  {line}").unwrap();
    }
    writeln!(out, "  operating_conditions ({library}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.temp, corner.vdd).unwrap();
    writeln!(out, "  default_operating_conditions : {library};").unwrap();

    // one pair of templates for each drive strength
    let drives: std::collections::BTreeSet<u32> = cells.iter().map(|tables| tables.cell.drive).collect();
    for drive in drives {
        let loads = loads_pf(drive);
        writeln!(out, "  lu_table_template (delay_7x7_x{drive}) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", row(&SLEWS_NS), row(&loads)).unwrap();
        writeln!(out, "  power_lut_template (energy_7x7_x{drive}) {{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", row(&SLEWS_NS), row(&loads)).unwrap();
    }

    for tables in cells {
        let cell = &tables.cell;
        let (delay, energy) = (format!("delay_7x7_x{}", cell.drive), format!("energy_7x7_x{}", cell.drive));
        let leakage: Vec<(String, f64)> = match (&cell.statetable, &tables.sequential) {
            (Some(table), Some(sequential)) => {
                sequential::check_leakage(&cell.name, table, &sequential.leakage)?;
                sequential.leakage.iter().map(|(state, value)| (table.condition(state), *value)).collect()
            }
            (None, None) => tables.leakage.iter().map(|(state, value)| (logic::condition(state), *value)).collect(),
            _ => bail!("cell {}: the statetable and the sequential tables do not come together", cell.name),
        };
        if leakage.is_empty() {
            bail!("cell {}: no leakage state", cell.name);
        }
        let mean = leakage.iter().map(|(_, value)| value).sum::<f64>() / leakage.len() as f64;
        writeln!(out, "  cell ({}) {{", cell.name).unwrap();
        writeln!(out, "    area : {};", figure(cell.area_um2)).unwrap();
        writeln!(out, "    cell_leakage_power : {};", figure(mean)).unwrap();
        for (condition, value) in &leakage {
            writeln!(out, "    leakage_power () {{\n      value : {};\n      when : \"{condition}\";\n    }}", figure(*value)).unwrap();
        }
        for input in &cell.inputs {
            let (rise, fall) = tables.capacitance[input];
            writeln!(out, "    pin ({input}) {{\n      direction : input;\n      max_transition : {};", figure(SLEWS_NS[6])).unwrap();
            writeln!(out, "      capacitance : {};\n      rise_capacitance : {};\n      fall_capacitance : {};\n    }}", figure(0.5 * (rise + fall)), figure(rise), figure(fall)).unwrap();
        }
        if let (Some(table), Some(sequential)) = (&cell.statetable, &tables.sequential) {
            sequential::write_output(&mut out, cell, table, &sequential.arcs)?;
            out.push_str("  }\n");
            continue;
        }
        for (output, function) in &cell.outputs {
            writeln!(out, "    pin ({output}) {{\n      direction : output;\n      function : \"{}\";", liberty_function(function)).unwrap();
            writeln!(out, "      max_capacitance : {};", figure(cell.loads_pf[6])).unwrap();
            for arc in &tables.arcs[output] {
                writeln!(out, "      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {};\n        timing_type : combinational;", arc.input, arc.sense.liberty()).unwrap();
                table(&mut out, "cell_rise", &delay, &cell.loads_pf, &arc.cell_rise);
                table(&mut out, "rise_transition", &delay, &cell.loads_pf, &arc.rise_transition);
                table(&mut out, "cell_fall", &delay, &cell.loads_pf, &arc.cell_fall);
                table(&mut out, "fall_transition", &delay, &cell.loads_pf, &arc.fall_transition);
                out.push_str("      }\n");
            }
            for arc in &tables.arcs[output] {
                writeln!(out, "      internal_power () {{\n        related_pin : \"{}\";", arc.input).unwrap();
                table(&mut out, "rise_power", &energy, &cell.loads_pf, &arc.rise_power);
                table(&mut out, "fall_power", &energy, &cell.loads_pf, &arc.fall_power);
                out.push_str("      }\n");
            }
            out.push_str("    }\n");
        }
        out.push_str("  }\n");
    }
    out.push_str("}\n");
    Ok(out)
}

/// Writes a function back in Liberty syntax.
pub fn liberty_function(expr: &Expr) -> String {
    match expr {
        Expr::Constant(value) => (if *value { "1" } else { "0" }).to_string(),
        Expr::Input(name) => name.clone(),
        Expr::Not(inner) => format!("!{}", operand(inner)),
        Expr::And(left, right) => format!("{}&{}", operand(left), operand(right)),
        Expr::Or(left, right) => format!("{}|{}", operand(left), operand(right)),
        Expr::Xor(left, right) => format!("{}^{}", operand(left), operand(right)),
    }
}

fn operand(expr: &Expr) -> String {
    match expr {
        Expr::Constant(_) | Expr::Input(_) | Expr::Not(_) => liberty_function(expr),
        _ => format!("({})", liberty_function(expr)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NS: f64 = 1e-9;

    const VDD: f64 = 1.2;
    const FC: f64 = 1e-15;

    // an ideal inverter: the input ramps over 1 ns, the output follows as an RC step
    fn inverter_waves(delay: f64, tau: f64) -> Vec<Wave> {
        edge_waves(Edge::Rising, delay, tau, 0.0, 0.0)
    }

    // the same inverter drawing known charges: a triangle of supply charge from 1.5 to 2.5 ns and
    // one of input charge over the input ramp, on top of 2 nA leakage and 0.5 nA input current
    fn edge_waves(input_edge: Edge, delay: f64, tau: f64, supply_charge: f64, input_charge: f64) -> Vec<Wave> {
        let time: Vec<f64> = (0..=4000).map(|step| step as f64 * 0.005 * NS).collect();
        let triangle = |t: f64, start: f64, charge: f64| 2.0 * charge / NS * (1.0 - ((t - start) / NS * 2.0 - 1.0).abs()).max(0.0);
        let switch = 1.5 * NS + delay;

        let input: Vec<f64> = time
            .iter()
            .map(|&t| {
                let share = ((t - 1.0 * NS) / NS).clamp(0.0, 1.0);
                VDD * if input_edge == Edge::Rising { share } else { 1.0 - share }
            })
            .collect();
        let output: Vec<f64> = time
            .iter()
            .map(|&t| {
                let rest = if t < switch { 1.0 } else { (-(t - switch) / tau).exp() };
                VDD * if input_edge == Edge::Rising { rest } else { 1.0 - rest }
            })
            .collect();

        // ngspice counts a source's current from its plus node through the source, so charge that the cell draws reads negative
        let supply: Vec<f64> = time.iter().map(|&t| -2e-9 - triangle(t, 1.5 * NS, supply_charge)).collect();
        let into_input = if input_edge == Edge::Rising { 1.0 } else { -1.0 };
        let source: Vec<f64> = time.iter().map(|&t| 0.5e-9 - into_input * triangle(t, 1.0 * NS, input_charge)).collect();

        vec![
            Wave::new("v(a)", time.clone(), input).unwrap(),
            Wave::new("v(y)", time.clone(), output).unwrap(),
            Wave::new("i(vvdd)", time.clone(), supply).unwrap(),
            Wave::new("i(vin)", time, source).unwrap(),
        ]
    }

    #[test]
    fn measures_an_inverting_edge() {
        // 50 % of the output falls ln 2 tau after the switch, 20 to 80 % takes ln 4 tau
        let tau = 0.1 * NS;
        let figures = measure_edge(&inverter_waves(0.2 * NS, tau), 1.2, Edge::Rising, Edge::Falling, 0.5 * NS, 20.0 * NS, 0.01).unwrap();
        assert!((figures.delay_ns - (0.2 + 0.1 * 2f64.ln())).abs() < 0.002, "{figures:?}");
        assert!((figures.transition_ns - 0.1 * 4f64.ln()).abs() < 0.002, "{figures:?}");
        let swapped = measure_edge(&inverter_waves(0.2 * NS, tau), 1.2, Edge::Rising, Edge::Rising, 0.5 * NS, 20.0 * NS, 0.01);
        assert!(swapped.is_err());
    }

    #[test]
    fn measures_energy_and_capacitance_of_a_rising_output() {
        // 15 fC from the supply is 18 fJ, less C V^2 = 14.4 fJ of the 0.01 pF load, leaves 3.6 fJ
        // 3.6 fC into the input over 1.2 V is 3 fF
        let waves = edge_waves(Edge::Falling, 0.2 * NS, 0.1 * NS, 15.0 * FC, 3.6 * FC);
        let figures = measure_edge(&waves, VDD, Edge::Falling, Edge::Rising, 0.5 * NS, 20.0 * NS, 0.01).unwrap();
        eprintln!("rising output: {:.4} fJ, {:.4} fF", figures.energy_pj * 1e3, figures.capacitance_pf * 1e3);
        assert!((figures.energy_pj - 0.0036).abs() < 1e-6, "{figures:?}");
        assert!((figures.capacitance_pf - 0.003).abs() < 1e-6, "{figures:?}");
    }

    #[test]
    fn measures_energy_and_capacitance_of_a_falling_output() {
        // the supply takes back 0.25 fC, so the edge reads -0.3 fJ with no load term
        let waves = edge_waves(Edge::Rising, 0.2 * NS, 0.1 * NS, -0.25 * FC, 3.6 * FC);
        let figures = measure_edge(&waves, VDD, Edge::Rising, Edge::Falling, 0.5 * NS, 20.0 * NS, 0.01).unwrap();
        eprintln!("falling output: {:.4} fJ, {:.4} fF", figures.energy_pj * 1e3, figures.capacitance_pf * 1e3);
        assert!((figures.energy_pj + 0.0003).abs() < 1e-6, "{figures:?}");
        assert!((figures.capacitance_pf - 0.003).abs() < 1e-6, "{figures:?}");
    }

    #[test]
    fn refuses_an_output_that_has_not_settled() {
        // with tau = 1 ns the output is still at 0.2 V when the window ends at 3.8 ns
        let error = measure_edge(&inverter_waves(0.2 * NS, 1.0 * NS), 1.2, Edge::Rising, Edge::Falling, 0.5 * NS, 3.8 * NS, 0.01).unwrap_err();
        assert!(error.to_string().contains("not within 2 %"), "{error}");
    }

    #[test]
    fn keeps_the_slowest_in_either_order() {
        let mut kept = f64::NEG_INFINITY;
        keep_slowest(&mut kept, 2.0);
        keep_slowest(&mut kept, 1.0);
        assert_eq!(kept, 2.0);
        let mut kept = f64::NEG_INFINITY;
        keep_slowest(&mut kept, 1.0);
        keep_slowest(&mut kept, 2.0);
        assert_eq!(kept, 2.0);
    }

    fn two_input_cell(name: &str, function: &str) -> Cell {
        Cell {
            name: name.into(),
            area_um2: 1.0,
            ports: vec![],
            inputs: vec!["A".into(), "B".into()],
            outputs: vec![("Y".into(), Expr::parse(function).unwrap())],
            power: "VDD".into(),
            ground: "VSS".into(),
            netlist: PathBuf::new(),
            drive: 1,
            loads_pf: loads_pf(1),
            statetable: None,
            from_schematic: false,
        }
    }

    // gathers runs in which every point of an arc has the given rise and fall input capacitance
    fn gather_capacitances(capacitances: &[(f64, f64)]) -> Result<CellTables> {
        // each input of an XOR has two arcs, one in each state of the other input
        let cell = two_input_cell("xor", "A^B");
        let found = arcs(&cell).unwrap();
        assert_eq!(found.len(), capacitances.len());
        let figures = capacitances
            .iter()
            .enumerate()
            .map(|(index, &(rise, fall))| {
                let point = PointFigures {
                    input_rise: EdgeFigures { capacitance_pf: rise, ..Default::default() },
                    input_fall: EdgeFigures { capacitance_pf: fall, ..Default::default() },
                };
                (index, vec![Some(vec![point; 7]); 7])
            })
            .collect();
        gather(&cell, &found, &figures, Vec::new())
    }

    #[test]
    fn keeps_the_largest_capacitance_in_either_order() {
        // arcs 0 and 1 are A with B low and high, arcs 2 and 3 are B with A low and high
        for (capacitances, expected) in [
            ([(0.003, 0.002), (0.001, 0.004), (0.005, 0.006), (0.007, 0.008)], [(0.003, 0.004), (0.007, 0.008)]),
            ([(0.001, 0.004), (0.003, 0.002), (0.007, 0.008), (0.005, 0.006)], [(0.003, 0.004), (0.007, 0.008)]),
        ] {
            eprintln!("arc capacitances {capacitances:?}");
            let tables = gather_capacitances(&capacitances).unwrap();
            assert_eq!(tables.capacitance["A"], expected[0]);
            assert_eq!(tables.capacitance["B"], expected[1]);
        }
    }

    #[test]
    fn refuses_a_capacitance_not_above_zero() {
        // a sign error makes every arc negative, and zero is refused as well
        for (capacitances, words) in [
            ([(-0.003, 0.002), (-0.001, 0.004), (0.005, 0.006), (0.007, 0.008)], "rise capacitance of input A is -1e-3 pF"),
            ([(0.003, 0.002), (0.001, 0.004), (0.005, -0.006), (0.007, -0.008)], "fall capacitance of input B is -6e-3 pF"),
            ([(0.003, 0.0), (0.001, 0.0), (0.005, 0.006), (0.007, 0.008)], "fall capacitance of input A is 0e0 pF"),
        ] {
            let error = gather_capacitances(&capacitances).unwrap_err().to_string();
            eprintln!("arc capacitances {capacitances:?}: {error}");
            assert!(error.contains(words), "{error}");
        }

        // pass just above zero
        assert!(gather_capacitances(&[(1e-9, 1e-9), (1e-9, 1e-9), (0.005, 0.006), (0.007, 0.008)]).is_ok());
    }

    #[test]
    fn reads_leakage_lines() {
        let log = "ngspice\nleakage 1 2.4e-11\nleakage 0 1.2e-11\n";
        let values = parse_leakage(log, 2).unwrap();
        assert!((values[0] - 12.0).abs() < 1e-9 && (values[1] - 24.0).abs() < 1e-9, "{values:?}");
        assert!(parse_leakage("leakage 0 1e-11\n", 2).is_err());
        assert!(parse_leakage("leakage 0 1e-1x\nleakage 1 0\n", 2).is_err());
        assert!(parse_leakage("leakage 0 1\nleakage 0 1\n", 2).is_err());
        assert!(parse_leakage("leakage 0\n", 1).is_err());
    }

    #[test]
    fn refuses_a_log_with_an_error() {
        assert!(check_log("ngspice-45\nError: unknown model sg13_lv_nmosx\n").is_err());
        assert!(check_log("could not find a valid modelname\n").is_err());
        assert!(check_log("").is_err());
        assert!(check_log("ngspice-45 done\n").is_ok());
    }

    #[test]
    fn finds_arcs_and_senses() {
        let cell = two_input_cell("nand", "!(A&B)");
        let found = arcs(&cell).unwrap();
        assert_eq!(found.len(), 2);
        assert!(found.iter().all(|arc| !arc.positive && arc.side.values().all(|value| *value)));
    }

    #[test]
    fn runs_in_parallel_in_item_order() {
        // later items finish first, and the results still come back in the items' order
        let items: Vec<u64> = (0..40).collect();
        let squares = in_parallel(&items, 4, |&n| {
            std::thread::sleep(std::time::Duration::from_micros((40 - n) * 20));
            n * n
        });
        assert_eq!(squares, items.iter().map(|n| n * n).collect::<Vec<_>>());
        assert!(in_parallel(&[] as &[u64], 3, |&n| n).is_empty());
        assert_eq!(in_parallel(&[7u64], 0, |&n| n + 1), vec![8]);
    }

    #[test]
    fn compares_rerun_delays() {
        assert!(compare_delay("a", 0.100, 0.1009, 0.25, 0.01).is_ok());
        assert!(compare_delay("a", 0.100, 0.1011, 0.25, 0.01).is_err());
        assert!(compare_delay("a", 0.1011, 0.100, 0.25, 0.01).is_err());
        assert!(compare_delay("a", 0.100, f64::NAN, 0.25, 0.01).is_err());
    }

    #[test]
    fn scales_loads_with_drive() {
        assert_eq!(loads_pf(1), BASE_LOADS_PF);
        let four = loads_pf(4);
        assert_eq!(four[0], 0.001);
        assert_eq!(figure(four[1]), "0.0936");
        assert_eq!(figure(four[6]), "1.2");
    }

    #[test]
    fn rounds_figures() {
        assert_eq!(figure(0.001518374), "0.00151837");
        assert_eq!(figure(0.0), "0");
        assert_eq!(figure(63.00321), "63.0032");
    }

    /// Runs the A to X arc of egret_buf_x2's schematic at tt at one table point with a step factor.
    fn buffer_point(slew: usize, load: usize, factor: f64) -> PointFigures {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT is not set");
        let cell = Cell::from_schematic(&root.join("cells/egret_buf_x2.toml"), 9.072).unwrap();
        let corner = Corner::from_spec(&root.join("signoff/egret.limits.toml"), "tt").unwrap();
        let work = std::env::temp_dir().join(format!("egret-char-step-{}-{factor}", std::process::id()));
        let settings = Settings { corner, pdk_root, ngspice: PathBuf::from("ngspice"), work: work.clone(), jobs: 1 };
        let cells = [cell];
        let arcs: Vec<Vec<Arc>> = cells.iter().map(arcs).collect::<Result<_>>().unwrap();
        let job = Job::Arc { cell: 0, arc: 0, slew, loads: vec![load], step_factor: factor };
        let outcome = run_jobs(&cells, &arcs, &[job], &settings).unwrap().remove(0);
        let _ = std::fs::remove_dir_all(&work);
        let Outcome::Arc(mut points) = outcome else { panic!("not an arc outcome") };
        points.remove(0)
    }

    #[test]
    fn buffer_transitions_hold_with_a_quarter_time_step() {
        // The output edge of a buffer at the smallest load comes from its second stage, about
        // 30 ps from 20 to 80 %, whatever the input ramp. The schematic stands in for the extracted
        // netlist, which is not built when the tests run.
        let (slew, load) = (4, 0);
        let coarse = buffer_point(slew, load, 1.0);
        let fine = buffer_point(slew, load, 0.25);
        let mut moved = Vec::new();
        for (edge, step, quarter) in [("rise_transition", &coarse.input_rise, &fine.input_rise), ("fall_transition", &coarse.input_fall, &fine.input_fall)] {
            let share = (step.transition_ns - quarter.transition_ns).abs() / quarter.transition_ns;
            eprintln!("{edge} at {} ns, {} pF: {:.2} ps, {:.2} ps with a quarter step ({:.2} %)", SLEWS_NS[slew], BASE_LOADS_PF[load], step.transition_ns * 1e3, quarter.transition_ns * 1e3, share * 100.0);
            if !(share <= 0.01) {
                moved.push(edge);
            }
        }
        assert!(moved.is_empty(), "{moved:?} move by more than 1 % with a quarter step");
    }

    #[test]
    fn reads_ports_and_area() {
        assert_eq!(subckt_ports(".subckt x Y A VDD VSS\n.ends\n", "x").unwrap(), vec!["Y", "A", "VDD", "VSS"]);
        assert!(subckt_ports(".subckt y A\n", "x").is_err());
        let folder = std::env::temp_dir().join(format!("egret-char-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let lef = folder.join("cells.lef");
        std::fs::write(&lef, "MACRO a\n  SIZE 1 BY 3.78 ;\nEND a\nMACRO b\n  SIZE 2.4 BY 3.78 ;\nEND b\n").unwrap();
        assert!((lef_area(&[lef.clone()], "b").unwrap() - 9.072).abs() < 1e-9);
        assert!(lef_area(&[lef], "c").is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }
}
