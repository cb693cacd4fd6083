// Load-line study of the MOS-NDR C-elements

use crate::char::{self, Corner};
use crate::wave::{self, Edge, Wave};
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Names of the figures, in the order that the bench prints them.
pub const FIGURES: [&str; 5] = ["peak_ratio", "hold_ratio", "set_ratio", "reset_ratio", "buffer_margin"];

/// The finer sweeps around the peak and valley take this many steps to one of the coarse sweep.
const FINE_SHARE: f64 = 500.0;

/// Lowest x of the reset window, V.
const RESET_FROM_V: f64 = 0.1;

/// Input vectors of the transient, each this long, with edges this fast. Q is read this long
/// before a vector ends.
const VECTOR_S: f64 = 2e-9;
const EDGE_S: f64 = 50e-12;
const END_SAMPLE_S: f64 = 40e-12;

/// Largest time step of the transient, about 5 ps. A 20 ps step read the reset up to 10 % short
/// of a 1.25 ps run. A step of a round size makes ngspice 45 stop with 'Timestep too small' at the
/// end of some runs, so it is stretched by an odd factor, as in the characteriser.
const MAX_STEP_S: f64 = 5e-12 * 1.0137;
const Q_LOAD_F: f64 = 5e-15;

/// Slow parts of the current ramp and its largest time step. At 1 uA a 100 us the jump of x
/// past the valley is found within about 1% of a 1 uA valley current.
const RAMP_S: f64 = 100e-6;
const RAMP_STEP_S: f64 = 5e-9;

/// Q must end a vector within this share of the supply from its rail.
const Q_SETTLED: f64 = 0.1;

/// The last vector of the sequence runs on this long, so that a slow reset is still timed. A
/// reset that is slower still is timed again in a run that may go on this long, and stops once x
/// has fallen through V_peak.
const RESET_TAIL_S: f64 = 10e-9;
const LONG_TAIL_S: f64 = 2e-6;

#[derive(Debug, Clone, Copy)]
pub struct Bias {
    pub vnmos: f64,
    pub vinv: f64,
    pub vbias: f64,
}

#[derive(Debug, Clone)]
pub struct CellEntry {
    pub name: String,
    pub inputs: Vec<String>,
    pub bench: String,
    pub schematic: PathBuf,
}

/// The reset row: x must pass below the valley within `max_ns` at every crossing.
#[derive(Debug, Clone)]
pub struct ResetRow {
    pub max_ns: f64,
    pub crossings: Vec<Corner>,
}

#[derive(Debug, Clone)]
pub struct Config {
    pub path: PathBuf,
    pub bias: Bias,
    pub step_v: f64,
    pub corners: Vec<String>,
    pub cells: Vec<CellEntry>,
    pub reset: ResetRow,
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let table: toml::Table = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
        let number = |section: &toml::Table, key: &str| -> Result<f64> {
            let value = section.get(key).with_context(|| format!("{}: no {key}", path.display()))?;
            value.as_float().or(value.as_integer().map(|whole| whole as f64)).with_context(|| format!("{}: {key} is not a number", path.display()))
        };
        let bias_table = table.get("bias").and_then(|value| value.as_table()).with_context(|| format!("{} has no [bias]", path.display()))?;
        let bias = Bias { vnmos: number(bias_table, "vnmos")?, vinv: number(bias_table, "vinv")?, vbias: number(bias_table, "vbias")? };
        for (name, fraction) in [("vnmos", bias.vnmos), ("vinv", bias.vinv), ("vbias", bias.vbias)] {
            if !(0.0..=1.0).contains(&fraction) {
                bail!("{}: bias {name} is {fraction}, not a fraction of VDD from 0 to 1", path.display());
            }
        }
        let sweep = table.get("sweep").and_then(|value| value.as_table()).with_context(|| format!("{} has no [sweep]", path.display()))?;
        let step_v = number(sweep, "step")?;
        if !(step_v > 0.0 && step_v <= 0.05) {
            bail!("{}: sweep step {step_v} V is not between 0 and 0.05 V", path.display());
        }
        let corners: Vec<String> = sweep
            .get("corners")
            .and_then(|value| value.as_array())
            .with_context(|| format!("{}: [sweep] has no corners", path.display()))?
            .iter()
            .map(|value| value.as_str().map(str::to_string).with_context(|| format!("{}: a corner is not a name", path.display())))
            .collect::<Result<_>>()?;
        let mut cells = Vec::new();
        for entry in table.get("cell").and_then(|value| value.as_array()).with_context(|| format!("{} has no [[cell]]", path.display()))? {
            let text = |key: &str| -> Result<String> { entry.get(key).and_then(|value| value.as_str()).map(str::to_string).with_context(|| format!("{}: a [[cell]] has no {key}", path.display())) };
            let inputs: Vec<String> = entry
                .get("inputs")
                .and_then(|value| value.as_array())
                .with_context(|| format!("{}: a [[cell]] has no inputs", path.display()))?
                .iter()
                .filter_map(|value| value.as_str().map(str::to_string))
                .collect();
            if inputs.len() < 2 {
                bail!("{}: cell {} needs at least two inputs", path.display(), text("name")?);
            }
            cells.push(CellEntry { name: text("name")?, inputs, bench: text("bench")?, schematic: text("schematic")?.into() });
        }
        let reset = reset_row(&table).with_context(|| format!("{}: [reset]", path.display()))?;
        Ok(Config { path: path.to_path_buf(), bias, step_v, corners, cells, reset })
    }

    pub fn cell(&self, name: &str) -> Result<&CellEntry> {
        self.cells.iter().find(|cell| cell.name == name).with_context(|| format!("{} has no cell {name}", self.path.display()))
    }
}

/// Reads the reset row and its crossings of process, supply and temperature.
fn reset_row(table: &toml::Table) -> Result<ResetRow> {
    let section = table.get("reset").and_then(|value| value.as_table()).context("no [reset]")?;
    let numbers = |key: &str| -> Result<Vec<f64>> {
        let list = section.get(key).and_then(|value| value.as_array()).with_context(|| format!("no list {key}"))?;
        let found: Vec<f64> = list.iter().map(|value| value.as_float().or(value.as_integer().map(|whole| whole as f64)).with_context(|| format!("{key} holds a value that is not a number"))).collect::<Result<_>>()?;
        if found.is_empty() {
            bail!("{key} is empty");
        }
        Ok(found)
    };
    let max_ns = section.get("max_ns").and_then(|value| value.as_float().or(value.as_integer().map(|whole| whole as f64))).context("no max_ns")?;
    if !(max_ns > 0.0 && max_ns * 1e-9 <= VECTOR_S) {
        bail!("max_ns {max_ns} is not within one {:.0} ns vector", VECTOR_S * 1e9);
    }
    let processes: Vec<String> = section
        .get("processes")
        .and_then(|value| value.as_array())
        .context("no list processes")?
        .iter()
        .map(|value| value.as_str().map(str::to_string).context("a process is not a name"))
        .collect::<Result<_>>()?;
    if processes.is_empty() {
        bail!("processes is empty");
    }
    if let Some(bad) = processes.iter().find(|process| !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str())) {
        bail!("process '{bad}' is not tt, ss, ff, sf or fs");
    }
    let supplies = numbers("vdd")?;
    if let Some(bad) = supplies.iter().find(|vdd| !(**vdd > 0.0 && **vdd <= 2.0)) {
        bail!("supply {bad} V is not between 0 and 2 V");
    }
    let temperatures = numbers("temp")?;
    let mut crossings = Vec::new();
    for process in &processes {
        for &vdd in &supplies {
            for &temp in &temperatures {
                crossings.push(Corner { name: format!("{process}_{vdd}V_{temp}C"), process: process.clone(), vdd, temp });
            }
        }
    }
    Ok(ResetRow { max_ns, crossings })
}

/// One DC sweep of x in one input state.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub state: Vec<bool>,
    pub volts: Vec<f64>,
    /// current that the core PMOS deliver into x
    pub pull_up: Vec<f64>,
    /// current that leaves x into the NDR
    pub ndr: Vec<f64>,
    /// output of the first buffer inverter
    pub buffer: Vec<f64>,
    /// finer (volts, NDR current) points near the peak and the valley
    pub fine: Vec<(f64, f64)>,
}

#[derive(Debug, Clone)]
pub struct Figures {
    pub v_peak: f64,
    pub i_peak: f64,
    pub v_valley: f64,
    pub i_valley: f64,
    pub threshold: f64,
    pub l2: f64,
    pub h2: f64,
    pub h1: f64,
    pub peak_ratio: f64,
    /// sweep of the largest single-PMOS pull-up, for peak_ratio and L2
    pub largest: usize,
    pub hold_ratio: f64,
    /// sweep of the least single-PMOS pull-up, for hold_ratio and H2
    pub least: usize,
    pub set_ratio: f64,
    pub reset_ratio: f64,
    pub buffer_margin: f64,
}

impl Figures {
    pub fn value(&self, name: &str) -> f64 {
        match name {
            "peak_ratio" => self.peak_ratio,
            "hold_ratio" => self.hold_ratio,
            "set_ratio" => self.set_ratio,
            "reset_ratio" => self.reset_ratio,
            "buffer_margin" => self.buffer_margin,
            _ => f64::NAN,
        }
    }
}

pub fn state_name(inputs: &[String], state: &[bool]) -> String {
    inputs.iter().zip(state).map(|(input, high)| format!("{input}{}", if *high { 1 } else { 0 })).collect::<Vec<_>>().join(" ")
}

/// Finds where one curve falls through another, from above: (index before, interpolated volts).
fn crossings_down(volts: &[f64], above: &[f64], below: &[f64]) -> Vec<f64> {
    let difference: Vec<f64> = above.iter().zip(below).map(|(a, b)| a - b).collect();
    let mut found = Vec::new();
    for k in 0..difference.len().saturating_sub(1) {
        let (d0, d1) = (difference[k], difference[k + 1]);
        if d0 > 0.0 && d1 <= 0.0 {
            found.push(volts[k] + d0 / (d0 - d1) * (volts[k + 1] - volts[k]));
        }
    }
    found
}

/// Reads a sampled curve at a point inside it, linearly.
fn interpolate(volts: &[f64], values: &[f64], at: f64) -> f64 {
    let k = volts.iter().position(|&v| v >= at).unwrap_or(volts.len() - 1).max(1);
    let (v0, v1) = (volts[k - 1], volts[k]);
    values[k - 1] + (values[k] - values[k - 1]) * (at - v0) / (v1 - v0)
}

/// Peak and valley of the NDR as (volts, amperes), from a sweep with both core PMOS off and its finer points.
pub fn extremes(sweep: &Sweep) -> Result<((f64, f64), (f64, f64))> {
    let volts = &sweep.volts;
    let mut curve: Vec<(f64, f64)> = volts.iter().cloned().zip(sweep.ndr.iter().cloned()).chain(sweep.fine.iter().cloned()).collect();
    if curve.len() < 3 {
        bail!("the NDR curve has fewer than three points");
    }
    if curve.iter().any(|(v, i)| !v.is_finite() || !i.is_finite()) {
        bail!("a finer point of the NDR curve is not a finite number");
    }
    curve.sort_by(|a, b| a.0.total_cmp(&b.0));
    curve.dedup_by(|a, b| (a.0 - b.0).abs() < 1e-9);
    let last = volts[volts.len() - 1];
    let Some(peak) = (1..curve.len() - 1).find(|&k| curve[k].1 > curve[k - 1].1 && curve[k + 1].1 < curve[k].1) else {
        bail!("the NDR current has no peak between 0 and {last:.3} V");
    };
    let valley = (peak + 1..curve.len()).min_by(|&a, &b| curve[a].1.total_cmp(&curve[b].1)).unwrap();
    if valley == curve.len() - 1 {
        bail!("the NDR current has no valley: it still falls at {last:.3} V");
    }
    if curve[valley].1 <= 0.0 {
        bail!("the NDR valley current is {:e} A, not positive", curve[valley].1);
    }
    Ok((curve[peak], curve[valley]))
}

/// Works out the load-line figures from the sweeps of every input state.
pub fn figures(sweeps: &[Sweep]) -> Result<Figures> {
    let all_low = sweeps.iter().position(|sweep| sweep.state.iter().all(|high| !high)).context("no sweep with every input low")?;
    let all_high = sweeps.iter().position(|sweep| sweep.state.iter().all(|high| *high)).context("no sweep with every input high")?;
    let mixed: Vec<usize> = (0..sweeps.len()).filter(|&index| index != all_low && index != all_high).collect();
    if mixed.is_empty() {
        bail!("no sweep of a mixed input state");
    }
    let volts = &sweeps[all_low].volts;
    let count = volts.len();
    if count < 3 {
        bail!("a sweep has fewer than three points");
    }
    for sweep in sweeps {
        let same = sweep.volts.len() == count && sweep.volts.iter().zip(volts).all(|(a, b)| (a - b).abs() < 1e-9);
        if !same || sweep.pull_up.len() != count || sweep.ndr.len() != count || sweep.buffer.len() != count {
            bail!("the sweeps do not share one grid of x");
        }
        if sweep.pull_up.iter().chain(&sweep.ndr).chain(&sweep.buffer).any(|value| !value.is_finite()) {
            bail!("a sweep holds a value that is not a finite number");
        }
    }

    // peak and valley of the NDR, from the state with both core PMOS off
    let ndr = &sweeps[all_low].ndr;
    let ((v_peak, i_peak), (v_valley, i_valley)) = extremes(&sweeps[all_low])?;
    let below_peak: Vec<usize> = (0..count).filter(|&k| volts[k] <= v_peak).collect();
    let up_to_valley: Vec<usize> = (0..count).filter(|&k| volts[k] <= v_valley).collect();

    // switching threshold of the first buffer inverter
    let identity = volts.clone();
    let threshold = *crossings_down(volts, &sweeps[all_low].buffer, &identity).first().context("the first buffer inverter never switches over the sweep")?;

    // largest single-PMOS pull-up below the peak, and least at the valley
    let largest_below_peak = |index: usize| below_peak.iter().map(|&k| sweeps[index].pull_up[k]).fold(f64::MIN, f64::max);
    let at_valley = |index: usize| interpolate(volts, &sweeps[index].pull_up, v_valley);
    let largest = *mixed.iter().max_by(|&&a, &&b| largest_below_peak(a).total_cmp(&largest_below_peak(b))).unwrap();
    let least = *mixed.iter().min_by(|&&a, &&b| at_valley(a).total_cmp(&at_valley(b))).unwrap();
    if largest_below_peak(largest) <= 0.0 {
        bail!("no mixed state has a pull-up current below the peak");
    }
    let peak_ratio = i_peak / largest_below_peak(largest);
    let hold_ratio = at_valley(least) / i_valley;

    // set: both core PMOS on against the NDR up to the valley
    let high = &sweeps[all_high].pull_up;
    let set_ratio = up_to_valley.iter().filter(|&&k| ndr[k] > 0.0).map(|&k| high[k] / ndr[k]).fold(f64::INFINITY, f64::min);
    if !set_ratio.is_finite() {
        bail!("the NDR current is nowhere positive up to the valley");
    }

    // reset: the NDR against both core PMOS off, from 0.1 V to the H1 level
    let h1 = *crossings_down(volts, high, ndr).last().context("the all-high state has no high level H1")?;
    let low = &sweeps[all_low].pull_up;
    let window: Vec<usize> = (0..count).filter(|&k| volts[k] >= RESET_FROM_V && volts[k] <= h1).collect();
    if window.is_empty() {
        bail!("the reset window from {RESET_FROM_V} V to H1 at {h1:.3} V holds no point");
    }
    let reset_ratio = window.iter().filter(|&&k| low[k] > 0.0).map(|&k| ndr[k] / low[k]).fold(f64::INFINITY, f64::min);
    if !reset_ratio.is_finite() {
        bail!("the all-low pull-up current is nowhere positive from {RESET_FROM_V} V to H1");
    }

    // stable low level of the largest state, stable high level of the least
    let l2 = crossings_down(volts, &sweeps[largest].pull_up, ndr).into_iter().find(|&v| v < v_peak).context("the largest single-PMOS state has no low level L2 below the peak")?;
    let h2 = crossings_down(volts, &sweeps[least].pull_up, ndr).into_iter().filter(|&v| v > v_valley).last().context("the least single-PMOS state has no high level H2 above the valley")?;
    let buffer_margin = (threshold - l2).min(h2 - threshold);

    Ok(Figures { v_peak, i_peak, v_valley, i_valley, threshold, l2, h2, h1, peak_ratio, largest, hold_ratio, least, set_ratio, reset_ratio, buffer_margin })
}

/// Lower limits of the figures from the specification's rows on one bench.
pub fn limits(spec: &Path, bench: &str) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(spec).with_context(|| format!("cannot read {}", spec.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("in {}", spec.display()))?;
    let rows = table.get("spec").and_then(|value| value.as_array()).with_context(|| format!("{} has no [[spec]]", spec.display()))?;
    let mut found = Vec::new();
    for name in FIGURES {
        let figure = format!("{bench}.{name}");
        let row = rows.iter().find(|row| row.get("figure").and_then(|value| value.as_str()) == Some(figure.as_str())).with_context(|| format!("{} has no row on {figure}", spec.display()))?;
        let min = row.get("min").and_then(|value| value.as_float().or(value.as_integer().map(|whole| whole as f64))).with_context(|| format!("{}: the row on {figure} has no min", spec.display()))?;
        found.push((name.to_string(), min));
    }
    Ok(found)
}

/// Judges each figure against its lower limit.
pub fn judge(figures: &Figures, limits: &[(String, f64)]) -> Vec<(String, f64, f64, bool)> {
    limits.iter().map(|(name, min)| {
        let value = figures.value(name);
        (name.clone(), value, *min, value >= *min)
    }).collect()
}

/// Joins the continuation lines of a netlist and finds the first and last line of one subcircuit.
fn subckt_lines(text: &str, cell: &str) -> Result<(Vec<String>, usize, usize)> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell)
        })
        .with_context(|| format!("no .subckt {cell} in the netlist"))?;
    let end = (start + 1..lines.len()).find(|&k| lines[k].split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends"))).with_context(|| format!("the .subckt {cell} has no .ends"))?;
    Ok((lines, start, end))
}

/// Finds the line of one device inside a subcircuit.
fn device_line(lines: &[String], start: usize, end: usize, cell: &str, name: &str) -> Result<usize> {
    (start + 1..end).find(|&k| lines[k].split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(name))).with_context(|| format!("the netlist of {cell} has no device {name}"))
}

/// Adds the internal nets to a subcircuit's ports, so that a bench can reach them.
pub fn expose(text: &str, cell: &str, nets: &[&str]) -> Result<(String, Vec<String>)> {
    let (mut lines, start, end) = subckt_lines(text, cell)?;
    let ports: Vec<String> = lines[start].split_whitespace().skip(2).filter(|word| !word.contains('=')).map(str::to_string).collect();
    for net in nets {
        if ports.iter().any(|port| port.eq_ignore_ascii_case(net)) {
            bail!("net {net} is already a port of {cell}");
        }
        let used = lines[start + 1..end].iter().any(|line| !line.trim_start().starts_with('*') && line.split_whitespace().skip(1).any(|word| word.eq_ignore_ascii_case(net)));
        if !used {
            bail!("the netlist of {cell} has no net {net}");
        }
    }
    lines[start] = format!("{} {}", lines[start], nets.join(" "));
    Ok((lines.join("\n") + "\n", ports))
}

/// What a deck needs besides the cell: models, temperature and supply.
#[derive(Debug, Clone)]
pub struct Setup {
    /// model and temperature lines
    pub header: String,
    pub vdd: f64,
    pub bias: Bias,
    pub step_v: f64,
}

/// Title, models, the netlist and the supply and bias sources of a deck.
fn bench_head(setup: &Setup, netlist: &Path, title: &str) -> String {
    let vdd = setup.vdd;
    let mut out = format!("* {title}\n{}", setup.header);
    writeln!(out, ".include {}", netlist.display()).unwrap();
    writeln!(out, "vvdd vdd 0 {vdd}\nvvss vss 0 0").unwrap();
    writeln!(out, "vvnmos vnmos 0 {}\nvvinv vinv 0 {}\nvvbias vbias 0 {}", setup.bias.vnmos * vdd, setup.bias.vinv * vdd, setup.bias.vbias * vdd).unwrap();
    out
}

fn bench_top(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String], title: &str) -> String {
    let mut out = bench_head(setup, netlist, title);
    let nodes: Vec<String> = ports.iter().map(|port| port.to_lowercase()).collect();
    writeln!(out, "xdut {} x y {}", nodes.join(" "), cell.name).unwrap();
    out
}

/// Writes the deck that sweeps x in the given input states, each a bit a input.
pub fn sweep_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String], states: &[u32]) -> String {
    let mut out = bench_top(setup, netlist, cell, ports, &format!("{} load lines", cell.name));
    for input in &cell.inputs {
        writeln!(out, "vin_{} {} 0 0", input.to_lowercase(), input.to_lowercase()).unwrap();
    }
    out += "vx x 0 0\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";
    for &state in states {
        for (bit, input) in cell.inputs.iter().enumerate() {
            let level = if state >> bit & 1 == 1 { setup.vdd } else { 0.0 };
            writeln!(out, "alter vin_{} dc {level}", input.to_lowercase()).unwrap();
        }
        writeln!(out, "dc vx 0 {} {}", setup.vdd, setup.step_v).unwrap();
        writeln!(out, "wrdata state{state}.txt i(vvbias) i(vx) v(y)").unwrap();
        out += "destroy all\n";
    }
    out += "quit\n.endc\n.end\n";
    out
}

/// Reads the sweep of one state back.
pub fn read_sweep(text: &str, state: Vec<bool>) -> Result<Sweep> {
    let lines: Vec<&str> = text.lines().filter(|line| !line.trim().is_empty()).collect();
    let header: Vec<&str> = lines.first().context("the sweep file is empty")?.split_whitespace().collect();
    if header != ["v-sweep", "i(vvbias)", "i(vx)", "v(y)"] {
        bail!("sweep header is '{}'", header.join(" "));
    }
    let mut sweep = Sweep { state, volts: vec![], pull_up: vec![], ndr: vec![], buffer: vec![], fine: vec![] };
    for (number, line) in lines[1..].iter().enumerate() {
        let fields: Vec<f64> = line.split_whitespace().map(|field| field.parse::<f64>()).collect::<Result<_, _>>().with_context(|| format!("sweep line {}: '{line}' is not four numbers", number + 2))?;
        if fields.len() != 4 {
            bail!("sweep line {} has {} fields, expected 4", number + 2, fields.len());
        }
        let (bias_current, x_current) = (fields[1], fields[2]);
        sweep.volts.push(fields[0]);
        sweep.pull_up.push(-bias_current);
        sweep.ndr.push(-bias_current - x_current);
        sweep.buffer.push(fields[3]);
    }
    if sweep.volts.len() < 3 {
        bail!("the sweep has fewer than three points");
    }
    Ok(sweep)
}

/// Writes the deck that sweeps x finely around the peak and the valley, every input low.
pub fn fine_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String], windows: &[(f64, f64)]) -> String {
    let mut out = bench_top(setup, netlist, cell, ports, &format!("{} load lines near the peak and valley", cell.name));
    for input in &cell.inputs {
        writeln!(out, "vin_{} {} 0 0", input.to_lowercase(), input.to_lowercase()).unwrap();
    }
    out += "vx x 0 0\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";
    for (index, (from, to)) in windows.iter().enumerate() {
        writeln!(out, "dc vx {from} {to} {:e}", setup.step_v / FINE_SHARE).unwrap();
        writeln!(out, "wrdata fine{index}.txt i(vvbias) i(vx) v(y)\ndestroy all").unwrap();
    }
    out += "quit\n.endc\n.end\n";
    out
}

/// Runs the sweeps of one cell in a folder, and then the finer ones around the peak and valley.
pub fn run_sweeps(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path) -> Result<Vec<Sweep>> {
    let states: Vec<u32> = (0..(1u32 << cell.inputs.len())).collect();
    let mut sweeps = run_states(setup, run, netlist_text, cell, folder, &states)?;

    // The valley is a sharp corner where g switches, so the coarse grid can miss it by 20 %.
    let coarse = figures(&sweeps)?;
    refine(setup, run, netlist_text, cell, folder, &mut sweeps, (coarse.v_peak, coarse.v_valley))?;
    Ok(sweeps)
}

/// Sweeps x in the given input states, in one ngspice run.
fn run_states(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, states: &[u32]) -> Result<Vec<Sweep>> {
    let (exposed, ports) = expose(netlist_text, &cell.name, &["x", "y"])?;
    let deck = sweep_deck(setup, Path::new("cell.spice"), cell, &ports, states);
    let sweep_folder = folder.join("sweep");
    let mut sweeps = Vec::new();
    char::empty_folder(&sweep_folder)?;
    std::fs::write(sweep_folder.join("cell.spice"), &exposed)?;
    char::run_ngspice_in(run, &sweep_folder, &deck)?;
    for &state in states {
        let path = sweep_folder.join(format!("state{state}.txt"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
        let levels: Vec<bool> = (0..cell.inputs.len()).map(|bit| state >> bit & 1 == 1).collect();
        sweeps.push(read_sweep(&text, levels).with_context(|| format!("in {}", path.display()))?);
    }
    Ok(sweeps)
}

/// Adds finer points around a coarse peak and valley to the all-low sweep.
fn refine(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, sweeps: &mut [Sweep], (v_peak, v_valley): (f64, f64)) -> Result<()> {
    let (exposed, ports) = expose(netlist_text, &cell.name, &["x", "y"])?;
    let span = 2.0 * setup.step_v;
    let windows = [(v_peak - span, v_peak + span), (v_valley - span, v_valley + span)];
    let fine_folder = folder.join("fine");
    char::empty_folder(&fine_folder)?;
    std::fs::write(fine_folder.join("cell.spice"), &exposed)?;
    char::run_ngspice_in(run, &fine_folder, &fine_deck(setup, Path::new("cell.spice"), cell, &ports, &windows))?;
    let all_low = sweeps.iter().position(|sweep| sweep.state.iter().all(|high| !high)).context("no sweep with every input low")?;
    for index in 0..windows.len() {
        let path = fine_folder.join(format!("fine{index}.txt"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
        let fine = read_sweep(&text, vec![false; cell.inputs.len()]).with_context(|| format!("in {}", path.display()))?;
        sweeps[all_low].fine.extend(fine.volts.iter().cloned().zip(fine.ndr.iter().cloned()));
    }
    Ok(())
}

/// Peak and valley of the NDR with every input low, from the sweep of that state alone.
pub fn run_extremes(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path) -> Result<((f64, f64), (f64, f64))> {
    let mut sweeps = run_states(setup, run, netlist_text, cell, folder, &[0])?;
    let (peak, valley) = extremes(&sweeps[0])?;
    refine(setup, run, netlist_text, cell, folder, &mut sweeps, (peak.0, valley.0))?;
    extremes(&sweeps[0])
}


/// Input vectors of the transient: every input rising in turn and falling in turn, in both orders.
pub fn vectors(inputs: usize) -> Vec<Vec<bool>> {
    let mut out = vec![vec![false; inputs]];
    let mut state = vec![false; inputs];
    for order in [(0..inputs).collect::<Vec<_>>(), (0..inputs).rev().collect()] {
        for level in [true, false] {
            for &input in &order {
                state[input] = level;
                out.push(state.clone());
            }
        }
    }
    out
}

/// What a C-element's output should be after each vector, from Q low.
pub fn expected(vectors: &[Vec<bool>]) -> Vec<bool> {
    let mut q = false;
    vectors
        .iter()
        .map(|state| {
            if state.iter().all(|high| *high) {
                q = true;
            } else if state.iter().all(|high| !high) {
                q = false;
            }
            q
        })
        .collect()
}

/// One vector's end in the transient.
#[derive(Debug, Clone)]
pub struct VectorEnd {
    pub state: Vec<bool>,
    pub expected: bool,
    pub q: f64,
    pub supply_current: f64,
    pub pass: bool,
}

/// Writes the sequence deck. The last vector runs on for `tail_s` past its own length, and the
/// time step is at most `step_s`. With `stop_below`, the run stops once x falls below that level
/// in the last vector.
pub fn transient_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String], vectors: &[Vec<bool>], tail_s: f64, step_s: f64, stop_below: Option<f64>) -> String {
    let vdd = setup.vdd;
    let mut out = bench_top(setup, netlist, cell, ports, &format!("{} input sequence", cell.name));
    for (bit, input) in cell.inputs.iter().enumerate() {
        let mut points = vec!["0 0".to_string()];
        for index in 1..vectors.len() {
            let (before, after) = (vectors[index - 1][bit], vectors[index][bit]);
            if before != after {
                let at = index as f64 * VECTOR_S;
                let level = |high: bool| if high { vdd } else { 0.0 };
                points.push(format!("{at:e} {}", level(before)));
                points.push(format!("{:e} {}", at + EDGE_S, level(after)));
            }
        }
        writeln!(out, "vin_{} {} 0 pwl({})", input.to_lowercase(), input.to_lowercase(), points.join(" ")).unwrap();
    }
    writeln!(out, "cload q 0 {Q_LOAD_F:e}").unwrap();
    // Stop half a step past the last vector, written in few digits. ngspice reads a long mantissa
    // such as 2.8000000000000003e-8 a little off the step grid and gives up on a last step of 1e-23 s.
    let stop = ((vectors.len() as f64 * VECTOR_S + tail_s + step_s / 2.0) * 1e15).round() / 1e15;
    out += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";
    if let Some(level) = stop_below {
        writeln!(out, "stop when time > {:e} when v(x) < {level}", (vectors.len() - 1) as f64 * VECTOR_S + EDGE_S / 2.0).unwrap();
    }
    writeln!(out, "tran {:e} {stop:e} 0 {step_s:e}", step_s / 2.0).unwrap();
    writeln!(out, "let supply = -(i(vvdd)*{vdd} + i(vvnmos)*{} + i(vvinv)*{} + i(vvbias)*{})/{vdd}", setup.bias.vnmos * vdd, setup.bias.vinv * vdd, setup.bias.vbias * vdd).unwrap();
    out += "wrdata sequence.txt v(q) supply v(x)\nquit\n.endc\n.end\n";
    out
}

/// Reads Q and the supply current at the end of each vector.
pub fn vector_ends(text: &str, vectors: &[Vec<bool>], vdd: f64) -> Result<Vec<VectorEnd>> {
    let waves = wave::read_wrdata(text, &["v(q)", "supply", "v(x)"])?;
    let wanted = expected(vectors);
    let mut ends = Vec::new();
    for (index, state) in vectors.iter().enumerate() {
        let at = (index + 1) as f64 * VECTOR_S - END_SAMPLE_S;
        let q = waves[0].at(at)?;
        let rail = if wanted[index] { vdd } else { 0.0 };
        ends.push(VectorEnd { state: state.clone(), expected: wanted[index], q, supply_current: waves[1].at(at)?, pass: (q - rail).abs() <= Q_SETTLED * vdd });
    }
    Ok(ends)
}

pub fn run_transient(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path) -> Result<Vec<VectorEnd>> {
    Ok(run_sequence(setup, run, netlist_text, cell, folder, RESET_TAIL_S, None)?.ends)
}

/// The sequence run: Q at each vector's end, and x over the whole run.
pub struct Sequence {
    pub ends: Vec<VectorEnd>,
    pub x: Wave,
}

fn run_sequence(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, tail_s: f64, stop_below: Option<f64>) -> Result<Sequence> {
    let (exposed, ports) = expose(netlist_text, &cell.name, &["x", "y"])?;
    let sequence = vectors(cell.inputs.len());
    let deck = transient_deck(setup, Path::new("cell.spice"), cell, &ports, &sequence, tail_s, MAX_STEP_S, stop_below);
    let tran_folder = folder.join("sequence");
    char::empty_folder(&tran_folder)?;
    std::fs::write(tran_folder.join("cell.spice"), &exposed)?;
    char::run_ngspice_in(run, &tran_folder, &deck)?;
    let path = tran_folder.join("sequence.txt");
    let text = std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))?;
    let ends = vector_ends(&text, &sequence, setup.vdd).with_context(|| format!("in {}", path.display()))?;
    let x = wave::read_wrdata(&text, &["v(q)", "supply", "v(x)"]).with_context(|| format!("in {}", path.display()))?.remove(2);
    Ok(Sequence { ends, x })
}

/// Time from the middle of the last falling input edge to x falling through `level`, in each
/// vector that every input falls into with Q high. The last vector's window runs on for
/// `tail_s`. None where x stays above the level for the whole window.
pub fn reset_delays(x: &Wave, vectors: &[Vec<bool>], level: f64, tail_s: f64) -> Vec<(usize, Option<f64>)> {
    let wanted = expected(vectors);
    let mut found = Vec::new();
    for index in 1..vectors.len() {
        if !(wanted[index - 1] && vectors[index].iter().all(|high| !high)) {
            continue;
        }
        let from = index as f64 * VECTOR_S + EDGE_S / 2.0;
        let to = (index + 1) as f64 * VECTOR_S + if index == vectors.len() - 1 { tail_s } else { 0.0 };
        found.push((index, x.crossing(level, Edge::Falling, from, to).ok().map(|time| time - from)));
    }
    found
}

/// The reset of one cell at one corner.
#[derive(Debug, Clone)]
pub struct Reset {
    pub v_peak: f64,
    pub v_valley: f64,
    pub i_valley: f64,
    pub ends: Vec<VectorEnd>,
    /// each reset vector with the time that x took to fall through V_peak, where it did within the vector
    pub delays: Vec<(usize, Option<f64>)>,
    /// the last vector's time, from a longer run where it took more than the tail
    pub last_s: f64,
}

impl Reset {
    pub fn wrong(&self) -> usize {
        self.ends.iter().filter(|end| !end.pass).count()
    }

    /// The longest reset within its vector, or None when one reset did not pass the valley within it.
    pub fn longest_s(&self) -> Option<f64> {
        self.delays.iter().try_fold(0.0_f64, |longest, (_, delay)| delay.map(|value| longest.max(value)))
    }

    pub fn met(&self, max_ns: f64) -> bool {
        self.wrong() == 0 && self.longest_s().is_some_and(|longest| longest <= max_ns * 1e-9)
    }
}

/// Runs the sequence with a long last vector and times each reset. x has passed the valley once
/// it falls through V_peak of the same corner, because the NDR current is least near the valley
/// on both sides and NMOS2 is fully on below the peak.
pub fn run_reset(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path) -> Result<Reset> {
    let ((v_peak, _), (v_valley, i_valley)) = run_extremes(setup, run, netlist_text, cell, folder)?;
    let sequence = vectors(cell.inputs.len());
    let first = run_sequence(setup, run, netlist_text, cell, folder, RESET_TAIL_S, None)?;
    let mut delays = reset_delays(&first.x, &sequence, v_peak, RESET_TAIL_S);
    let last = delays.last_mut().context("the sequence has no reset vector")?;
    let last_s = match last.1 {
        Some(time) => time,
        None => {
            let long = run_sequence(setup, run, netlist_text, cell, &folder.join("long"), LONG_TAIL_S, Some(v_peak))?;
            let timed = reset_delays(&long.x, &sequence, v_peak, LONG_TAIL_S);
            timed.last().and_then(|(_, time)| *time).with_context(|| format!("x stays above V_peak ({v_peak:.3} V) for {:.0} ns after the last input falls", LONG_TAIL_S * 1e9))?
        }
    };
    if last.1.is_some_and(|time| time > VECTOR_S) {
        last.1 = None;
    }
    Ok(Reset { v_peak, v_valley, i_valley, ends: first.ends, delays, last_s })
}

/// Times the last reset again in a second run at a quarter of the step, with ngspice's own measure.
pub fn run_reset_measure(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, v_peak: f64) -> Result<f64> {
    let (exposed, ports) = expose(netlist_text, &cell.name, &["x", "y"])?;
    let sequence = vectors(cell.inputs.len());
    let deck = transient_deck(setup, Path::new("cell.spice"), cell, &ports, &sequence, RESET_TAIL_S, MAX_STEP_S / 4.0, None);

    // the first input falls last, in the last vector
    let after = (sequence.len() as f64 - 1.5) * VECTOR_S;
    let input = cell.inputs[0].to_lowercase();
    let measure = format!("meas tran reset_s trig v({input}) val={} fall=1 td={after:e} targ v(x) val={v_peak} fall=1 td={after:e}\necho \"reset_measure $&reset_s\"\nquit\n", setup.vdd / 2.0);
    let deck = deck.replace("quit\n", &measure);
    let measure_folder = folder.join("reset-measure");
    char::empty_folder(&measure_folder)?;
    std::fs::write(measure_folder.join("cell.spice"), &exposed)?;
    let log = char::run_ngspice_in(run, &measure_folder, &deck)?;
    echoed(&log, "reset_measure")
}

/// The lines that the reset bench prints for one cell.
pub fn reset_lines(reset: &Reset) -> String {
    format!(
        "reset_ns = {:.4}\nwrong_vectors = {}\nv_peak = {:.4}\nv_valley = {:.4}\ni_valley_ua = {:.6}\n",
        reset.last_s * 1e9,
        reset.wrong(),
        reset.v_peak,
        reset.v_valley,
        reset.i_valley * 1e6
    )
}

/// A current into x that rises slowly past the peak, drops quickly to twice the valley current
/// and then falls slowly to zero, as (time, current) corners.
#[derive(Debug, Clone)]
pub struct Ramp {
    pub corners: Vec<(f64, f64)>,
    /// end of the slow rise
    pub top_s: f64,
    /// start of the slow fall
    pub fall_s: f64,
    pub stop_s: f64,
}

impl Ramp {
    pub fn new(peak: f64, valley: f64) -> Ramp {
        let slow = RAMP_S;
        let fast = RAMP_S / 100.0;
        let top = 1.3 * peak;
        let near = 2.0 * valley;
        let corners = vec![(0.0, 0.0), (slow, top), (slow + fast, near), (2.0 * slow + fast, 0.0)];
        Ramp { corners, top_s: slow, fall_s: slow + fast, stop_s: 2.1 * slow + fast }
    }

    pub fn current_at(&self, time: f64) -> f64 {
        for pair in self.corners.windows(2) {
            let ((t0, i0), (t1, i1)) = (pair[0], pair[1]);
            if time >= t0 && time <= t1 {
                return i0 + (i1 - i0) * (time - t0) / (t1 - t0);
            }
        }
        0.0
    }
}

/// Devices of the MOS-NDR, by their schematic names.
pub const NDR_DEVICES: [&str; 4] = ["XNMOS1", "XPMOS1", "XNMOS2", "XPMOS2"];

/// Devices of the first buffer inverter, by their schematic names.
pub const BUFFER_DEVICES: [&str; 2] = ["XMB1N", "XMB1P"];

/// Core PMOS that pull x up from VBIAS, by their schematic names.
pub const PULL_UP_DEVICES: [&str; 2] = ["XMC1", "XMC2"];

/// Cuts some devices out of a cell's schematic into a subcircuit of their own, with the given ports.
pub fn cut_out(text: &str, cell: &str, devices: &[&str], name: &str, ports: &str) -> Result<String> {
    let (lines, start, end) = subckt_lines(text, cell)?;
    let mut out = format!(".subckt {name} {ports}\n");
    for device in devices {
        writeln!(out, "{}", lines[device_line(&lines, start, end, cell, device)?]).unwrap();
    }
    writeln!(out, ".ends {name}").unwrap();
    Ok(out)
}

/// Cuts the four NDR devices out of a cell's schematic into a subcircuit of their own.
pub fn ndr_alone(text: &str, cell: &str) -> Result<String> {
    cut_out(text, cell, &NDR_DEVICES, "ndr_alone", "x VINV VDD VSS")
}

/// Cuts the first buffer inverter out of a cell's schematic, with x as its input and y as its output.
pub fn inverter_alone(text: &str, cell: &str) -> Result<String> {
    cut_out(text, cell, &BUFFER_DEVICES, "inverter_alone", "x y VDD VSS")
}

/// Moves the drains of the core PMOS off x onto ports of their own, after x and y, so that a
/// zero-volt source in series can read each drain current. Returns the netlist, the cell's own
/// ports and the new drain ports.
pub fn meter_pull_up(text: &str, cell: &str) -> Result<(String, Vec<String>, Vec<String>)> {
    let (exposed, ports) = expose(text, cell, &["x", "y"])?;
    let (mut lines, start, end) = subckt_lines(&exposed, cell)?;
    let mut drains = Vec::new();
    for name in PULL_UP_DEVICES {
        let index = device_line(&lines, start, end, cell, name)?;
        let mut words: Vec<String> = lines[index].split_whitespace().map(str::to_string).collect();
        if !words.get(1).is_some_and(|drain| drain.eq_ignore_ascii_case("x")) {
            bail!("the drain of {name} in {cell} is not x");
        }
        let drain = format!("drain_{}", name.to_lowercase());
        words[1] = drain.clone();
        lines[index] = words.join(" ");
        drains.push(drain);
    }
    lines[start] = format!("{} {}", lines[start].trim_end(), drains.join(" "));
    Ok((lines.join("\n") + "\n", ports, drains))
}

/// Drives x of the NDR alone with the ramp.
pub fn ramp_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ramp: &Ramp) -> String {
    let vdd = setup.vdd;
    let mut out = format!("* {} NDR alone under a current ramp\n{}", cell.name, setup.header);
    writeln!(out, ".include {}", netlist.display()).unwrap();
    writeln!(out, "vvdd vdd 0 {vdd}\nvvss vss 0 0\nvvinv vinv 0 {}", setup.bias.vinv * vdd).unwrap();
    writeln!(out, "xndr x vinv vdd vss ndr_alone").unwrap();
    let corners: Vec<String> = ramp.corners.iter().map(|(time, current)| format!("{time:e} {current:e}")).collect();
    writeln!(out, "iramp 0 x pwl({})", corners.join(" ")).unwrap();
    out += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";
    writeln!(out, "tran {:e} {:e} 0 {:e}", RAMP_STEP_S / 2.0, ramp.stop_s, RAMP_STEP_S).unwrap();
    out += "wrdata ramp.txt v(x)\nquit\n.endc\n.end\n";
    out
}

/// Peak and valley currents from the jumps of x under the ramp: the source current where x
/// rises through a level on the slow rise and where it falls back through it on the slow fall.
pub fn ramp_jumps(text: &str, level: f64, ramp: &Ramp) -> Result<(f64, f64)> {
    let waves = wave::read_wrdata(text, &["v(x)"])?;
    let up = waves[0].crossing(level, Edge::Rising, 0.0, ramp.top_s)?;
    let down = waves[0].crossing(level, Edge::Falling, ramp.fall_s, ramp.stop_s)?;
    Ok((ramp.current_at(up), ramp.current_at(down)))
}

pub fn run_ramp(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, figures: &Figures) -> Result<(f64, f64)> {
    let alone = ndr_alone(netlist_text, &cell.name)?;
    let ramp = Ramp::new(figures.i_peak, figures.i_valley);
    let deck = ramp_deck(setup, Path::new("ndr.spice"), cell, &ramp);
    let ramp_folder = folder.join("ramp");
    char::empty_folder(&ramp_folder)?;
    std::fs::write(ramp_folder.join("ndr.spice"), &alone)?;
    char::run_ngspice_in(run, &ramp_folder, &deck)?;
    let text = std::fs::read_to_string(ramp_folder.join("ramp.txt")).context("ngspice wrote no ramp.txt")?;
    ramp_jumps(&text, 0.5 * (figures.v_peak + figures.v_valley), &ramp)
}

/// Supply current of the all-low and all-high states from an operating point, where each has one solution.
pub fn op_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String]) -> String {
    let vdd = setup.vdd;
    let mut out = bench_top(setup, netlist, cell, ports, &format!("{} operating points", cell.name));
    for input in &cell.inputs {
        writeln!(out, "vin_{} {} 0 0", input.to_lowercase(), input.to_lowercase()).unwrap();
    }
    out += ".control\n";
    for (name, level) in [("low", 0.0), ("high", vdd)] {
        for input in &cell.inputs {
            writeln!(out, "alter vin_{} dc {level}", input.to_lowercase()).unwrap();
        }
        writeln!(out, "op\nlet supply = -(i(vvdd)*{vdd} + i(vvnmos)*{} + i(vvinv)*{} + i(vvbias)*{})/{vdd}", setup.bias.vnmos * vdd, setup.bias.vinv * vdd, setup.bias.vbias * vdd).unwrap();
        writeln!(out, "echo \"supply {name} $&supply\"\ndestroy all").unwrap();
    }
    out += "quit\n.endc\n.end\n";
    out
}

/// Reads a number that a deck echoes on a line of its own, after its name.
pub fn echoed(log: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} ");
    let line = log.lines().find(|line| line.starts_with(&prefix)).with_context(|| format!("the ngspice log has no line '{prefix}'"))?;
    let value: f64 = line[prefix.len()..].trim().parse().with_context(|| format!("'{line}' holds no number"))?;
    if !value.is_finite() {
        bail!("'{line}' holds no finite number");
    }
    Ok(value)
}

/// Reads the two supply currents that the operating-point deck echoes.
pub fn parse_op(log: &str) -> Result<(f64, f64)> {
    Ok((echoed(log, "supply low")?, echoed(log, "supply high")?))
}

pub fn run_op(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path) -> Result<(f64, f64)> {
    let (exposed, ports) = expose(netlist_text, &cell.name, &["x", "y"])?;
    let deck = op_deck(setup, Path::new("cell.spice"), cell, &ports);
    let op_folder = folder.join("op");
    char::empty_folder(&op_folder)?;
    std::fs::write(op_folder.join("cell.spice"), &exposed)?;
    let log = char::run_ngspice_in(run, &op_folder, &deck)?;
    parse_op(&log)
}

/// Holds x at each given voltage in one input state and echoes the current of the core PMOS drains.
pub fn pull_up_deck(setup: &Setup, netlist: &Path, cell: &CellEntry, ports: &[String], drains: &[String], state: &[bool], points: &[(&str, f64)]) -> String {
    let mut out = bench_head(setup, netlist, &format!("{} pull-up current with x held", cell.name));
    let nodes: Vec<String> = ports.iter().map(|port| port.to_lowercase()).collect();
    writeln!(out, "xdut {} x y {} {}", nodes.join(" "), drains.join(" "), cell.name).unwrap();
    for drain in drains {
        writeln!(out, "v{drain} {drain} x 0").unwrap();
    }
    for (input, high) in cell.inputs.iter().zip(state) {
        writeln!(out, "vin_{} {} 0 {}", input.to_lowercase(), input.to_lowercase(), if *high { setup.vdd } else { 0.0 }).unwrap();
    }
    out += "vx x 0 0\n.control\noption numdgt=12\n";
    let meters: Vec<String> = drains.iter().map(|drain| format!("i(v{drain})")).collect();
    for (name, volts) in points {
        writeln!(out, "alter vx dc {volts}\nop\nlet pull_up = {}", meters.join(" + ")).unwrap();
        writeln!(out, "echo \"pull_up {name} $&pull_up\"\ndestroy all").unwrap();
    }
    out += "quit\n.endc\n.end\n";
    out
}

/// The first buffer inverter alone with its input tied to its output, which settles at its switching threshold.
pub fn threshold_deck(setup: &Setup, netlist: &Path, cell: &CellEntry) -> String {
    let mut out = format!("* {} first buffer inverter alone\n{}", cell.name, setup.header);
    writeln!(out, ".include {}", netlist.display()).unwrap();
    writeln!(out, "vvdd vdd 0 {}\nvvss vss 0 0", setup.vdd).unwrap();
    out += "xinverter m m vdd vss inverter_alone\n.control\noption numdgt=12\nop\nlet threshold = v(m)\necho \"threshold $&threshold\"\nquit\n.endc\n.end\n";
    out
}

/// Pull-up current that the sweep of one state gives at one voltage.
pub fn pull_up_at(sweep: &Sweep, volts: f64) -> f64 {
    interpolate(&sweep.volts, &sweep.pull_up, volts)
}

/// Operating points set beside the sweep, each as (sweep, operating point).
#[derive(Debug, Clone)]
pub struct DeviceCheck {
    /// sweep of the state held, the state of peak_ratio
    pub state: usize,
    pub peak: (f64, f64),
    pub valley: (f64, f64),
    pub threshold: (f64, f64),
}

impl DeviceCheck {
    /// The pairs by name, for printing and judging.
    pub fn pairs(&self) -> [(&'static str, (f64, f64)); 3] {
        [("peak_pull_up", self.peak), ("valley_pull_up", self.valley), ("threshold", self.threshold)]
    }
}

/// Runs the operating point of the pull-up in the state of peak_ratio at V_peak and V_valley, and
/// that of the first buffer inverter alone, each in its own folder.
pub fn run_device_check(setup: &Setup, run: &char::Settings, netlist_text: &str, cell: &CellEntry, folder: &Path, sweeps: &[Sweep], figures: &Figures) -> Result<DeviceCheck> {
    let state = figures.largest;

    // pull-up current with x held
    let (metered, ports, drains) = meter_pull_up(netlist_text, &cell.name)?;
    let points = [("peak", figures.v_peak), ("valley", figures.v_valley)];
    let deck = pull_up_deck(setup, Path::new("cell.spice"), cell, &ports, &drains, &sweeps[state].state, &points);
    let pull_up_folder = folder.join("pull-up");
    char::empty_folder(&pull_up_folder)?;
    std::fs::write(pull_up_folder.join("cell.spice"), &metered)?;
    let log = char::run_ngspice_in(run, &pull_up_folder, &deck)?;
    let peak = echoed(&log, "pull_up peak")?;
    let valley = echoed(&log, "pull_up valley")?;

    // threshold of the inverter alone
    let threshold_folder = folder.join("threshold");
    char::empty_folder(&threshold_folder)?;
    std::fs::write(threshold_folder.join("inverter.spice"), inverter_alone(netlist_text, &cell.name)?)?;
    let log = char::run_ngspice_in(run, &threshold_folder, &threshold_deck(setup, Path::new("inverter.spice"), cell))?;
    let threshold = echoed(&log, "threshold")?;

    Ok(DeviceCheck {
        state,
        peak: (pull_up_at(&sweeps[state], figures.v_peak), peak),
        valley: (pull_up_at(&sweeps[state], figures.v_valley), valley),
        threshold: (figures.threshold, threshold),
    })
}

/// The lines that a signoff bench prints for one cell.
pub fn bench_lines(cell: &CellEntry, sweeps: &[Sweep], figures: &Figures) -> String {
    let mut out = String::new();
    writeln!(out, "input state of peak_ratio and L2: {}", state_name(&cell.inputs, &sweeps[figures.largest].state)).unwrap();
    writeln!(out, "input state of hold_ratio and H2: {}", state_name(&cell.inputs, &sweeps[figures.least].state)).unwrap();
    for name in FIGURES {
        writeln!(out, "{name} = {:.6}", figures.value(name)).unwrap();
    }
    writeln!(out, "v_peak = {:.4}\ni_peak_ua = {:.4}\nv_valley = {:.4}\ni_valley_ua = {:.4}", figures.v_peak, figures.i_peak * 1e6, figures.v_valley, figures.i_valley * 1e6).unwrap();
    writeln!(out, "l2 = {:.4}\nh2 = {:.4}\nh1 = {:.4}\nbuffer_threshold = {:.4}", figures.l2, figures.h2, figures.h1, figures.threshold).unwrap();
    out
}

/// One cell at one corner of the study.
pub struct Point {
    pub cell: CellEntry,
    pub corner: Corner,
    pub sweeps: Vec<Sweep>,
    pub figures: Figures,
    pub judged: Vec<(String, f64, f64, bool)>,
    pub transient: Option<Vec<VectorEnd>>,
    pub ramp: Option<(f64, f64)>,
    pub op: Option<(f64, f64)>,
    pub devices: Option<DeviceCheck>,
}

pub struct Study {
    pub config: Config,
    pub spec: PathBuf,
    pub pdk_root: PathBuf,
    pub ngspice: PathBuf,
    pub work: PathBuf,
    /// corners that also get the transient
    pub transient_corners: Vec<String>,
    /// ngspice runs at once, for the reset crossings
    pub jobs: usize,
}

/// One cell's reset at one crossing of the reset row.
pub struct ResetPoint {
    pub cell: CellEntry,
    pub corner: Corner,
    pub reset: Reset,
}

/// Runs the reset of every cell at every crossing, each run in its own folder, and returns them in crossing order.
pub fn run_resets(study: &Study) -> Result<Vec<ResetPoint>> {
    let mut work = Vec::new();
    for cell in &study.config.cells {
        let netlist = std::fs::read_to_string(&cell.schematic).with_context(|| format!("cannot read {}", cell.schematic.display()))?;
        for corner in &study.config.reset.crossings {
            work.push((cell.clone(), netlist.clone(), corner.clone()));
        }
    }
    let found = char::in_parallel(&work, study.jobs, |(cell, netlist, corner)| {
        eprintln!("egret loadline: reset of {} at {} {} V {} C", cell.name, corner.process, corner.vdd, corner.temp);
        let setup = own_setup(&study.config, corner, &study.pdk_root);
        let run = char::Settings { corner: corner.clone(), pdk_root: study.pdk_root.clone(), ngspice: study.ngspice.clone(), work: study.work.clone(), jobs: 1 };
        let folder = study.work.join(&cell.name).join("reset").join(&corner.name);
        run_reset(&setup, &run, netlist, cell, &folder).with_context(|| format!("reset of {} at {}", cell.name, corner.name))
    });
    let mut points = Vec::new();
    for ((cell, _, corner), reset) in work.into_iter().zip(found) {
        points.push(ResetPoint { cell, corner, reset: reset? });
    }
    Ok(points)
}

/// Finds a corner in the specification, or else among the study's own corners.
pub fn corner(spec: &Path, config: &Path, name: &str) -> Result<Corner> {
    Corner::from_spec(spec, name).or_else(|_| Corner::from_spec(config, name)).with_context(|| format!("corner {name} is neither in {} nor in {}", spec.display(), config.display()))
}

pub fn own_setup(config: &Config, corner: &Corner, pdk_root: &Path) -> Setup {
    Setup { header: format!("{}.temp {}\n", corner.models(pdk_root), corner.temp), vdd: corner.vdd, bias: config.bias, step_v: config.step_v }
}

/// Runs the sweeps of every cell at every corner, with the transients and the cross-checks at tt.
pub fn run_study(study: &Study) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for cell in &study.config.cells {
        let netlist = std::fs::read_to_string(&cell.schematic).with_context(|| format!("cannot read {}", cell.schematic.display()))?;
        let limits = limits(&study.spec, &cell.bench)?;
        for name in &study.config.corners {
            let corner = corner(&study.spec, &study.config.path, name)?;
            eprintln!("egret loadline: {} at {}", cell.name, corner.name);
            let setup = own_setup(&study.config, &corner, &study.pdk_root);
            let run = char::Settings { corner: corner.clone(), pdk_root: study.pdk_root.clone(), ngspice: study.ngspice.clone(), work: study.work.clone(), jobs: 1 };
            let folder = study.work.join(&cell.name).join(&corner.name);
            let sweeps = run_sweeps(&setup, &run, &netlist, cell, &folder)?;
            let figures = figures(&sweeps).with_context(|| format!("{} at {}", cell.name, corner.name))?;
            let judged = judge(&figures, &limits);
            let transient = if study.transient_corners.contains(name) { Some(run_transient(&setup, &run, &netlist, cell, &folder)?) } else { None };
            let ramp = if corner.name == "tt" { Some(run_ramp(&setup, &run, &netlist, cell, &folder, &figures)?) } else { None };
            let op = if corner.name == "tt" { Some(run_op(&setup, &run, &netlist, cell, &folder)?) } else { None };
            let devices = if corner.name == "tt" { Some(run_device_check(&setup, &run, &netlist, cell, &folder, &sweeps, &figures)?) } else { None };
            points.push(Point { cell: cell.clone(), corner, sweeps, figures, judged, transient, ramp, op, devices });
        }
    }
    Ok(points)
}

/// Writes the curves of one point for the plot: volts, then currents in uA.
pub fn curves_csv(point: &Point) -> String {
    let sweeps = &point.sweeps;
    let low = sweeps.iter().position(|sweep| sweep.state.iter().all(|high| !high)).unwrap();
    let high = sweeps.iter().position(|sweep| sweep.state.iter().all(|high| *high)).unwrap();
    let inputs = &point.cell.inputs;
    let mut out = format!(
        "x_v,ndr_ua,all_low_ua,all_high_ua,largest_ua,least_ua\n# largest {}, least {}\n",
        state_name(inputs, &sweeps[point.figures.largest].state),
        state_name(inputs, &sweeps[point.figures.least].state)
    );
    for k in 0..sweeps[low].volts.len() {
        let micro = |value: f64| value * 1e6;
        writeln!(
            out,
            "{:.4},{:.6},{:.6},{:.6},{:.6},{:.6}",
            sweeps[low].volts[k],
            micro(sweeps[low].ndr[k]),
            micro(sweeps[low].pull_up[k]),
            micro(sweeps[high].pull_up[k]),
            micro(sweeps[point.figures.largest].pull_up[k]),
            micro(sweeps[point.figures.least].pull_up[k])
        )
        .unwrap();
    }
    out
}

/// Writes the study report as Markdown.
pub fn report(study: &Study, points: &[Point], resets: &[ResetPoint], command: &str, commit: &str) -> Result<String> {
    let config = &study.config;
    let mut out = String::new();
    writeln!(out, "# Load lines of the MOS-NDR C-elements\n").unwrap();
    writeln!(out, "Written by `{command}` at commit {commit}. Each figure comes from DC sweeps of x on the schematic in {:.0} mV steps, in every input state. The limits are the rows of the specification, which binds tt and ss; ff, sf and fs are the study's own corners.\n", config.step_v * 1000.0).unwrap();

    // bias values
    writeln!(out, "## Bias\n").unwrap();
    let corners: Vec<&Corner> = points.iter().filter(|point| point.cell.name == config.cells[0].name).map(|point| &point.corner).collect();
    let heads: Vec<String> = corners.iter().map(|corner| format!("{} ({} V, {} C)", corner.name, corner.vdd, corner.temp)).collect();
    writeln!(out, "| bias | fraction of VDD | {} |", heads.join(" | ")).unwrap();
    writeln!(out, "|---|---|{}", "---|".repeat(corners.len())).unwrap();
    for (name, fraction) in [("VNMOS", config.bias.vnmos), ("VINV", config.bias.vinv), ("VBIAS", config.bias.vbias)] {
        let volts: Vec<String> = corners.iter().map(|corner| format!("{:.3} V", fraction * corner.vdd)).collect();
        writeln!(out, "| {name} | {fraction} | {} |", volts.join(" | ")).unwrap();
    }

    // sizes
    writeln!(out, "\n## Sizes\n").unwrap();
    writeln!(out, "Every device has a 0.13 um gate.\n").unwrap();
    for cell in &config.cells {
        let text = std::fs::read_to_string(&cell.schematic).with_context(|| format!("cannot read {}", cell.schematic.display()))?;
        let circuit = crate::spice::parse(&text).with_context(|| format!("in {}", cell.schematic.display()))?;
        writeln!(out, "{}:\n", cell.name).unwrap();
        writeln!(out, "| device | model | drain | gate | source | width (um) | fingers |").unwrap();
        writeln!(out, "|---|---|---|---|---|---|---|").unwrap();
        for device in &circuit.devices {
            writeln!(out, "| {} | {} | {} | {} | {} | {:.3} | {} |", device.name, device.model, device.drain, device.gate, device.source, device.width as f64 / 1000.0, device.fingers).unwrap();
        }
        writeln!(out).unwrap();
    }

    // figures
    writeln!(out, "## Figures\n").unwrap();
    for cell in &config.cells {
        let rows: Vec<&Point> = points.iter().filter(|point| point.cell.name == cell.name).collect();
        let Some(first) = rows.first() else { continue };
        let limits: Vec<String> = first.judged.iter().map(|(name, _, min, _)| format!("{name} at least {min}")).collect();
        writeln!(out, "{} ({}):\n", cell.name, limits.join(", ")).unwrap();
        writeln!(out, "| corner | peak_ratio | hold_ratio | set_ratio | reset_ratio | buffer_margin (V) | unmet |").unwrap();
        writeln!(out, "|---|---|---|---|---|---|---|").unwrap();
        for point in &rows {
            let values: Vec<String> = point.judged.iter().map(|(name, value, _, _)| if name == "buffer_margin" { format!("{value:.3}") } else { format!("{value:.3}") }).collect();
            let unmet: Vec<&str> = point.judged.iter().filter(|(_, _, _, pass)| !pass).map(|(name, _, _, _)| name.as_str()).collect();
            writeln!(out, "| {} | {} | {} |", point.corner.name, values.join(" | "), if unmet.is_empty() { "none".to_string() } else { unmet.join(", ") }).unwrap();
        }
        writeln!(out, "\n| corner | state of peak_ratio and L2 | state of hold_ratio and H2 | V_peak | I_peak (uA) | V_valley | I_valley (uA) | L2 | H2 | H1 | buffer threshold |").unwrap();
        writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
        for point in &rows {
            let f = &point.figures;
            writeln!(
                out,
                "| {} | {} | {} | {:.3} | {:.2} | {:.3} | {:.2} | {:.3} | {:.3} | {:.3} | {:.3} |",
                point.corner.name,
                state_name(&cell.inputs, &point.sweeps[f.largest].state),
                state_name(&cell.inputs, &point.sweeps[f.least].state),
                f.v_peak,
                f.i_peak * 1e6,
                f.v_valley,
                f.i_valley * 1e6,
                f.l2,
                f.h2,
                f.h1,
                f.threshold
            )
            .unwrap();
        }
        writeln!(out).unwrap();
    }

    // transients
    writeln!(out, "## Input sequence\n").unwrap();
    writeln!(out, "Each input rises in turn and falls in turn, in both orders, from every input low, with {:.0} ps edges, {:.0} ns a vector and {:.0} fF on Q. Q must end each vector within {:.0} % of VDD of the rail that a C-element gives.\n", EDGE_S * 1e12, VECTOR_S * 1e9, Q_LOAD_F * 1e15, Q_SETTLED * 100.0).unwrap();
    writeln!(out, "| cell | corner | vectors | wrong | lowest high Q (V) | highest low Q (V) |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|").unwrap();
    for point in points {
        let Some(ends) = &point.transient else { continue };
        let wrong: Vec<String> = ends.iter().enumerate().filter(|(_, end)| !end.pass).map(|(index, end)| format!("{} ({})", index, state_name(&point.cell.inputs, &end.state))).collect();
        let lowest_high = ends.iter().filter(|end| end.expected).map(|end| end.q).fold(f64::INFINITY, f64::min);
        let highest_low = ends.iter().filter(|end| !end.expected).map(|end| end.q).fold(f64::NEG_INFINITY, f64::max);
        writeln!(out, "| {} | {} | {} | {} | {lowest_high:.3} | {highest_low:.3} |", point.cell.name, point.corner.name, ends.len(), if wrong.is_empty() { "none".to_string() } else { wrong.join(", ") }).unwrap();
    }

    // reset over the operating range
    let row = &config.reset;
    writeln!(out, "\n## Reset over the operating range\n").unwrap();
    writeln!(out, "The same sequence runs on the schematic at every crossing of process, supply and temperature below, with the biases at their fractions of VDD. The last vector runs on for {:.0} ns. A reset is the time from the middle of the last falling input edge to x falling through V_peak of that crossing, in each vector that every input falls into with Q high. The NDR current is least near the valley on both sides of it, so x has passed the valley only once it is below the peak. The row asks for no wrong vector and for every reset within {} ns.\n", RESET_TAIL_S * 1e9, row.max_ns).unwrap();
    writeln!(out, "| cell | process | VDD (V) | temperature (C) | I_valley (uA) | V_valley | V_peak | longest reset in a vector (ns) | last reset (ns) | wrong vectors | met |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for point in resets {
        let reset = &point.reset;
        let longest = reset.longest_s().map(|time| format!("{:.3}", time * 1e9)).unwrap_or_else(|| format!("over {:.0}", VECTOR_S * 1e9));
        let wrong: Vec<String> = reset.ends.iter().enumerate().filter(|(_, end)| !end.pass).map(|(index, _)| index.to_string()).collect();
        writeln!(
            out,
            "| {} | {} | {} | {} | {:.4} | {:.3} | {:.3} | {longest} | {:.3} | {} | {} |",
            point.cell.name,
            point.corner.process,
            point.corner.vdd,
            point.corner.temp,
            reset.i_valley * 1e6,
            reset.v_valley,
            reset.v_peak,
            reset.last_s * 1e9,
            if wrong.is_empty() { "none".to_string() } else { wrong.join(", ") },
            if reset.met(row.max_ns) { "yes" } else { "no" }
        )
        .unwrap();
    }
    let unmet = resets.iter().filter(|point| !point.reset.met(row.max_ns)).count();
    writeln!(out, "\nThe row is unmet at {unmet} of {} points.", resets.len()).unwrap();

    // static current at tt
    writeln!(out, "\n## Static current at tt\n").unwrap();
    writeln!(out, "Supply power over VDD at the end of each vector of the tt sequence, for VDD and the three bias sources together. A mixed state appears once with Q low and once with Q high.\n").unwrap();
    for point in points.iter().filter(|point| point.corner.name == "tt") {
        let Some(ends) = &point.transient else { continue };
        writeln!(out, "{}:\n", point.cell.name).unwrap();
        writeln!(out, "| state | Q | current (uA) | power (uW) |").unwrap();
        writeln!(out, "|---|---|---|---|").unwrap();
        let mut seen = std::collections::BTreeSet::new();
        for end in ends {
            if seen.insert((end.state.clone(), end.expected)) {
                writeln!(out, "| {} | {} | {:.2} | {:.1} |", state_name(&point.cell.inputs, &end.state), if end.expected { 1 } else { 0 }, end.supply_current * 1e6, end.supply_current * point.corner.vdd * 1e6).unwrap();
            }
        }
        writeln!(out).unwrap();
    }

    // cross-check
    writeln!(out, "## Cross-check at tt\n").unwrap();
    writeln!(out, "A current source drives x of the NDR alone (NMOS1, PMOS1, NMOS2 and PMOS2 cut out of the schematic). It rises to 1.3 times the peak current in 100 us, drops to twice the valley current in 1 us and falls to zero in 100 us. The currents at which x jumps through the middle of the NDR region are set beside the peak and valley of the DC sweep.\n").unwrap();
    writeln!(out, "| cell | I_peak DC (uA) | I_peak ramp (uA) | I_valley DC (uA) | I_valley ramp (uA) |").unwrap();
    writeln!(out, "|---|---|---|---|---|").unwrap();
    for point in points {
        if let Some((peak, valley)) = point.ramp {
            writeln!(out, "| {} | {:.2} | {:.2} | {:.2} | {:.2} |", point.cell.name, point.figures.i_peak * 1e6, peak * 1e6, point.figures.i_valley * 1e6, valley * 1e6).unwrap();
        }
    }
    writeln!(out, "\nThe static currents of the all-low and all-high states, where the cell has one operating point, are set beside an operating-point run.\n").unwrap();
    writeln!(out, "| cell | state | sequence (uA) | operating point (uA) |").unwrap();
    writeln!(out, "|---|---|---|---|").unwrap();
    for point in points {
        let (Some((low, high)), Some(ends)) = (point.op, &point.transient) else { continue };
        for (name, level, op) in [("all low", false, low), ("all high", true, high)] {
            let Some(end) = ends.iter().find(|end| end.state.iter().all(|input| *input == level)) else { continue };
            writeln!(out, "| {} | {name} | {:.2} | {:.2} |", point.cell.name, end.supply_current * 1e6, op * 1e6).unwrap();
        }
    }
    writeln!(out, "\nThe pull-up current in the state of peak_ratio is read again from two operating points of the whole cell, with x held at V_peak and at V_valley, through zero-volt sources in series with the drains of MC1 and MC2. The threshold of the first buffer inverter is the operating point of MB1N and MB1P alone (cut out of the schematic) with the input tied to the output.\n").unwrap();
    writeln!(out, "| cell | state | pull-up at V_peak, sweep (uA) | operating point (uA) | pull-up at V_valley, sweep (uA) | operating point (uA) | threshold, sweep (V) | operating point (V) |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|").unwrap();
    for point in points {
        let Some(check) = &point.devices else { continue };
        writeln!(
            out,
            "| {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.4} | {:.4} |",
            point.cell.name,
            state_name(&point.cell.inputs, &point.sweeps[check.state].state),
            check.peak.0 * 1e6,
            check.peak.1 * 1e6,
            check.valley.0 * 1e6,
            check.valley.1 * 1e6,
            check.threshold.0,
            check.threshold.1
        )
        .unwrap();
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Synthetic curves of a two-input cell, in amperes and volts. The NDR rises to `peak` at 0.4 V,
    /// falls to `valley` at 0.8 V and then rises at 400 uA/V. Every pull-up is flat up to 0.6 V and
    /// falls to zero at 1.1 V. The buffer inverter has a gain of 4 about `threshold`.
    #[derive(Debug, Clone, Copy)]
    struct Shape {
        peak: f64,
        valley: f64,
        /// pull-up with every input low
        leak: f64,
        first: f64,
        second: f64,
        /// pull-up with every input high
        high: f64,
        threshold: f64,
    }

    /// Curves on which every figure meets its row with room to spare.
    const BASE: Shape = Shape { peak: 100e-6, valley: 20e-6, leak: 1e-9, first: 60e-6, second: 50e-6, high: 300e-6, threshold: 0.5 };

    impl Shape {
        fn ndr_at(&self, v: f64) -> f64 {
            if v <= 0.4 {
                self.peak * v / 0.4
            } else if v <= 0.8 {
                self.peak + (self.valley - self.peak) * (v - 0.4) / 0.4
            } else {
                self.valley + 400e-6 * (v - 0.8)
            }
        }

        fn sweep(&self, state: &[bool], current: f64) -> Sweep {
            let volts: Vec<f64> = (0..=240).map(|k| k as f64 * 0.005).collect();
            Sweep {
                state: state.to_vec(),
                pull_up: volts.iter().map(|&v| if v <= 0.6 { current } else { current * (1.1 - v).max(0.0) / 0.5 }).collect(),
                ndr: volts.iter().map(|&v| self.ndr_at(v)).collect(),
                buffer: volts.iter().map(|&v| (self.threshold - 4.0 * (v - self.threshold)).clamp(0.0, 1.2)).collect(),
                volts,
                fine: vec![],
            }
        }

        fn sweeps(&self) -> Vec<Sweep> {
            vec![
                self.sweep(&[false, false], self.leak),
                self.sweep(&[true, false], self.first),
                self.sweep(&[false, true], self.second),
                self.sweep(&[true, true], self.high),
            ]
        }

        /// Where a pull-up of this flat current meets the NDR above the valley:
        /// 2 I (1.1 - v) = I_valley + 400e-6 (v - 0.8).
        fn meets_above_valley(&self, current: f64) -> f64 {
            (2.2 * current + 320e-6 - self.valley) / (2.0 * current + 400e-6)
        }

        fn l2(&self) -> f64 {
            0.4 * self.first.max(self.second) / self.peak
        }

        fn h2(&self) -> f64 {
            self.meets_above_valley(self.first.min(self.second))
        }

        /// Curves on which one figure lands on a target: one shape, or two for buffer_margin,
        /// with the L2 side and then the H2 side the smaller.
        fn landing(&self, name: &str, target: f64) -> Vec<Shape> {
            match name {
                "peak_ratio" => vec![Shape { first: self.peak / target, ..*self }],
                "hold_ratio" => vec![Shape { second: target * self.valley / 0.6, ..*self }],
                "set_ratio" => vec![Shape { high: target * self.peak, ..*self }],
                "reset_ratio" => vec![Shape { leak: 0.25 * self.peak / target, ..*self }],
                "buffer_margin" => vec![Shape { threshold: self.l2() + target, ..*self }, Shape { threshold: self.h2() - target, ..*self }],
                _ => panic!("no shape for {name}"),
            }
        }
    }

    /// Two-input sweeps of the base shape with the mixed states as given.
    fn sweeps(first: f64, second: f64) -> Vec<Sweep> {
        Shape { first, second, ..BASE }.sweeps()
    }

    fn near(found: f64, wanted: f64) -> bool {
        (found - wanted).abs() <= 1e-9 * wanted.abs().max(1.0)
    }

    #[test]
    fn takes_the_largest_and_the_least_mixed_state_in_either_order() {
        eprintln!("loadline: mixed states of 60 and 40 uA, in both orders");
        for (first, second, largest, least) in [(60e-6, 40e-6, 1, 2), (40e-6, 60e-6, 2, 1)] {
            let found = figures(&sweeps(first, second)).unwrap();
            assert_eq!((found.largest, found.least), (largest, least));
            assert!((found.peak_ratio - 100.0 / 60.0).abs() < 1e-9, "{}", found.peak_ratio);
            // 40 uA at the valley (0.8 V) on the falling part: 40 * 0.3 / 0.5 = 24 uA over 20 uA
            assert!((found.hold_ratio - 24.0 / 20.0).abs() < 1e-9, "{}", found.hold_ratio);
        }
    }

    #[test]
    fn least_state_fails_hold_where_the_largest_passes() {
        eprintln!("loadline: hold_ratio of the least state fails while the largest passes");
        // at the valley: 60 uA gives 36 uA (ratio 1.8), 35 uA gives 21 uA (ratio 1.05)
        let list = sweeps(60e-6, 35e-6);
        let found = figures(&list).unwrap();
        let limits = vec![("hold_ratio".to_string(), 1.25)];
        assert!(!judge(&found, &limits)[0].3, "{found:?}");
        assert!(near(found.hold_ratio, 1.05), "{}", found.hold_ratio);
        let largest = Figures { hold_ratio: pull_up_at(&list[found.largest], found.v_valley) / found.i_valley, ..found.clone() };
        assert!(near(largest.hold_ratio, 1.8), "{}", largest.hold_ratio);
        assert!(judge(&largest, &limits)[0].3);
    }

    #[test]
    fn judges_each_figure_just_inside_and_just_past_its_row() {
        let spec = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/egret.limits.toml");
        for bench in ["loadline_ndrc2", "loadline_ndrc4"] {
            let rows = limits(&spec, bench).unwrap();
            eprintln!("loadline: {bench} rows {rows:?}, each figure 1 % inside and 1 % past");
            assert_eq!(rows.len(), FIGURES.len());
            assert!(judge(&figures(&BASE.sweeps()).unwrap(), &rows).iter().all(|row| row.3));
            for (name, min) in &rows {
                for (factor, met) in [(1.01, true), (0.99, false)] {
                    let target = min * factor;
                    for shape in BASE.landing(name, target) {
                        let found = figures(&shape.sweeps()).unwrap();
                        assert!(near(found.value(name), target), "{name}: {} for {target}", found.value(name));
                        let judged = judge(&found, &rows);
                        let unmet: Vec<&str> = judged.iter().filter(|row| !row.3).map(|row| row.0.as_str()).collect();
                        assert_eq!(unmet, if met { vec![] } else { vec![name.as_str()] }, "{name} at {target}: {judged:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn figures_match_the_closed_form() {
        eprintln!("loadline: every figure of the synthetic curves against its closed-form value");
        // threshold 0.5 V sits nearer L2; threshold 0.7 V sits nearer H2, with the mixed states swapped
        let near_l2 = figures(&BASE.sweeps()).unwrap();
        let near_h2 = figures(&Shape { first: 50e-6, second: 60e-6, threshold: 0.7, ..BASE }.sweeps()).unwrap();
        assert_eq!((near_l2.largest, near_l2.least), (1, 2));
        assert_eq!((near_h2.largest, near_h2.least), (2, 1));
        for found in [&near_l2, &near_h2] {
            assert!(near(found.v_peak, 0.4) && near(found.i_peak, 100e-6) && near(found.v_valley, 0.8) && near(found.i_valley, 20e-6), "{found:?}");
            // peak: 100 uA over the flat 60 uA
            assert!(near(found.peak_ratio, 100.0 / 60.0), "{}", found.peak_ratio);
            // hold: 50 uA falls to 50 * 0.3 / 0.5 = 30 uA at 0.8 V, over 20 uA
            assert!(near(found.hold_ratio, 1.5), "{}", found.hold_ratio);
            // set: 300 uA against the peak of 100 uA at 0.4 V, and 180 uA against 20 uA at 0.8 V
            assert!(near(found.set_ratio, 3.0), "{}", found.set_ratio);
            // reset: 25 uA of NDR against the 1 nA leak at 0.1 V, the low end of the window
            assert!(near(found.reset_ratio, 25e3), "{}", found.reset_ratio);
            // L2: 60 uA on the rising part at 0.4 * 60 / 100 V
            assert!(near(found.l2, 0.24), "{}", found.l2);
            // H2: 100e-6 (1.1 - v) = 20e-6 + 400e-6 (v - 0.8) at v = 0.82
            assert!(near(found.h2, 0.82), "{}", found.h2);
            // H1: 600e-6 (1.1 - v) = 20e-6 + 400e-6 (v - 0.8) at v = 0.96
            assert!(near(found.h1, 0.96), "{}", found.h1);
        }
        assert!(near(near_l2.threshold, 0.5) && near(near_h2.threshold, 0.7));
        // buffer_margin: 0.5 - 0.24 = 0.26 under 0.82 - 0.5, and 0.82 - 0.7 = 0.12 under 0.7 - 0.24
        assert!(near(near_l2.buffer_margin, 0.26), "{}", near_l2.buffer_margin);
        assert!(near(near_h2.buffer_margin, 0.12), "{}", near_h2.buffer_margin);
    }

    #[test]
    fn finer_points_move_the_valley() {
        eprintln!("loadline: a finer point below the coarse valley becomes the valley");
        let mut list = sweeps(60e-6, 40e-6);
        list[0].fine = vec![(0.8025, 15e-6), (0.4012, 101e-6)];
        let found = figures(&list).unwrap();
        assert_eq!((found.v_valley, found.i_valley), (0.8025, 15e-6));
        assert_eq!((found.v_peak, found.i_peak), (0.4012, 101e-6));
        list[0].fine.push((0.5, f64::NAN));
        assert!(figures(&list).is_err());
    }

    #[test]
    fn fails_without_a_peak_or_a_valley() {
        eprintln!("loadline: a curve with no peak and one with no valley");
        let mut flat = sweeps(60e-6, 40e-6);
        for sweep in &mut flat {
            sweep.ndr = sweep.volts.iter().map(|&v| 100e-6 * v).collect();
        }
        let error = figures(&flat).unwrap_err().to_string();
        assert!(error.contains("no peak"), "{error}");
        let mut falling = sweeps(60e-6, 40e-6);
        for sweep in &mut falling {
            sweep.ndr = sweep.volts.iter().map(|&v| if v <= 0.4 { 100e-6 * v / 0.4 } else { 100e-6 - 50e-6 * (v - 0.4) }).collect();
        }
        let error = figures(&falling).unwrap_err().to_string();
        assert!(error.contains("no valley"), "{error}");
    }

    #[test]
    fn refuses_garbled_or_short_sweeps() {
        eprintln!("loadline: garbled, truncated and mislabelled sweep files");
        let good = " v-sweep i(vvbias) i(vx) v(y)\n 0 -1e-6 0 1.2\n 0.005 -1e-6 -1e-7 1.2\n 0.01 -1e-6 -2e-7 1.2\n";
        let sweep = read_sweep(good, vec![false, false]).unwrap();
        assert!((sweep.pull_up[1] - 1e-6).abs() < 1e-15 && (sweep.ndr[1] - 1.1e-6).abs() < 1e-15);
        assert!(read_sweep("", vec![]).is_err());
        assert!(read_sweep(" v-sweep i(vvbias) i(vx)\n 0 0 0\n", vec![]).is_err());
        assert!(read_sweep(" v-sweep i(vvbias) i(vx) v(y)\n 0 -1e-6 0 1.2\n 0.005 -1e-6 -1e-7\n", vec![]).is_err());
        assert!(read_sweep(" v-sweep i(vvbias) i(vx) v(y)\n 0 -1e-6 0 1.2\n 0.005 -1e-6 -1e-7 x\n 0.01 0 0 0\n", vec![]).is_err());
        assert!(read_sweep(" v-sweep i(vvbias) i(vx) v(y)\n 0 -1e-6 0 1.2\n", vec![]).is_err());
        let mut short = sweeps(60e-6, 40e-6);
        short[2].volts.pop();
        assert!(figures(&short).is_err());
        let mut missing = sweeps(60e-6, 40e-6);
        missing.remove(3);
        assert!(figures(&missing).unwrap_err().to_string().contains("every input high"));
    }

    #[test]
    fn cuts_out_the_ndr() {
        eprintln!("loadline: the four NDR devices cut out of a schematic");
        let text = "* c\n.subckt cell A Q VINV VDD VSS\nXNMOS1 g x VSS VSS n w=1u\nXPMOS1 g x VINV VDD p w=1u\nXNMOS2 x g VSS VSS n w=1u\nXPMOS2 VSS g x VDD p w=1u\nXMB1N y x VSS VSS n w=1u\n.ends\n";
        let alone = ndr_alone(text, "cell").unwrap();
        assert_eq!(alone.lines().count(), 6, "{alone}");
        assert!(alone.starts_with(".subckt ndr_alone x VINV VDD VSS\n") && !alone.contains("XMB1N"));
        assert!(ndr_alone(&text.replace("XPMOS2", "XPMOS3"), "cell").unwrap_err().to_string().contains("no device XPMOS2"));
    }

    #[test]
    fn cuts_out_the_first_buffer_inverter() {
        eprintln!("loadline: MB1N and MB1P cut out of a schematic");
        let text = "* c\n.subckt cell A Q VDD VSS\nXNMOS2 x g VSS VSS n w=1u\nXMB1N y x VSS VSS n w=1u\nXMB1P y x VDD VDD p\n+ w=2u\nXMB2N Q y VSS VSS n w=1u\n.ends\n";
        let alone = inverter_alone(text, "cell").unwrap();
        assert_eq!(alone, ".subckt inverter_alone x y VDD VSS\nXMB1N y x VSS VSS n w=1u\nXMB1P y x VDD VDD p w=2u\n.ends inverter_alone\n");
        assert!(inverter_alone(&text.replace("XMB1P", "XMB3P"), "cell").unwrap_err().to_string().contains("no device XMB1P"));
        assert!(inverter_alone(text, "other").is_err());
    }

    #[test]
    fn meters_the_drains_of_the_core_pmos() {
        eprintln!("loadline: drains of MC1 and MC2 moved onto ports of their own");
        let text = "* c\n.subckt cell A Q VBIAS VDD VSS\nXMC1 x s1 VBIAS VDD p w=3u\nXMC2 x s2 VBIAS VDD p w=1u\nXNMOS2 x g VSS VSS n w=1u\nXMB1N y x VSS VSS n w=1u\n.ends\n";
        let (metered, ports, drains) = meter_pull_up(text, "cell").unwrap();
        assert_eq!(ports, ["A", "Q", "VBIAS", "VDD", "VSS"]);
        assert_eq!(drains, ["drain_xmc1", "drain_xmc2"]);
        assert!(metered.contains(".subckt cell A Q VBIAS VDD VSS x y drain_xmc1 drain_xmc2\n"), "{metered}");
        assert!(metered.contains("XMC1 drain_xmc1 s1 VBIAS VDD p w=3u\nXMC2 drain_xmc2 s2 VBIAS VDD p w=1u\nXNMOS2 x g"), "{metered}");
        let error = meter_pull_up(&text.replace("XMC2 x", "XMC2 z"), "cell").unwrap_err().to_string();
        assert!(error.contains("drain of XMC2"), "{error}");
        assert!(meter_pull_up(&text.replace("XMC1", "XMC3"), "cell").unwrap_err().to_string().contains("no device XMC1"));
    }

    #[test]
    fn pull_up_deck_holds_x_in_the_given_state() {
        eprintln!("loadline: pull-up deck of one mixed state at two voltages");
        let cell = CellEntry { name: "cell".into(), inputs: vec!["A".into(), "B".into()], bench: "bench".into(), schematic: "cell.spice".into() };
        let setup = Setup { header: String::new(), vdd: 1.2, bias: Bias { vnmos: 0.65, vinv: 1.0, vbias: 1.0 }, step_v: 0.005 };
        let ports = vec!["A".to_string(), "B".to_string(), "VBIAS".to_string()];
        let drains = vec!["drain_xmc1".to_string(), "drain_xmc2".to_string()];
        let deck = pull_up_deck(&setup, Path::new("cell.spice"), &cell, &ports, &drains, &[false, true], &[("peak", 0.56), ("valley", 0.71)]);
        for line in ["xdut a b vbias x y drain_xmc1 drain_xmc2 cell", "vdrain_xmc1 drain_xmc1 x 0", "vin_a a 0 0\n", "vin_b b 0 1.2\n", "alter vx dc 0.56\nop", "alter vx dc 0.71\nop", "let pull_up = i(vdrain_xmc1) + i(vdrain_xmc2)", "echo \"pull_up valley $&pull_up\""] {
            assert!(deck.contains(line), "no '{line}' in\n{deck}");
        }
    }

    #[test]
    fn reads_the_operating_points() {
        eprintln!("loadline: supply currents echoed by the operating-point deck");
        assert_eq!(parse_op("x\nsupply low 1.5e-05\nsupply high 2e-04\n").unwrap(), (1.5e-5, 2e-4));
        assert!(parse_op("supply low 1.5e-05\n").is_err());
        assert!(parse_op("supply low 1.5e-05\nsupply high nan?\n").is_err());
        assert!(parse_op("supply low 1.5e-05\nsupply high nan\n").is_err());
        assert_eq!(echoed("threshold 0.602298\n", "threshold").unwrap(), 0.602298);
        assert!(echoed("thresholds 0.6\n", "threshold").is_err());
        assert!(echoed("threshold\n", "threshold").is_err());
    }

    #[test]
    fn exposes_internal_nets() {
        eprintln!("loadline: internal nets x and y added to the ports");
        let text = "* c\n.subckt cell A B\n+ Q VDD VSS\nXM1 x A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXM2 y x VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        let (exposed, ports) = expose(text, "cell", &["x", "y"]).unwrap();
        assert_eq!(ports, ["A", "B", "Q", "VDD", "VSS"]);
        assert!(exposed.contains(".subckt cell A B Q VDD VSS x y\n"), "{exposed}");
        assert!(expose(text, "cell", &["x", "z"]).unwrap_err().to_string().contains("no net z"));
        assert!(expose(text, "other", &["x"]).is_err());
        assert!(expose("* c\n.subckt cell A\nXM1 x A VSS VSS n\n", "cell", &["x"]).is_err());
    }

    #[test]
    fn sequence_covers_each_input_in_both_orders() {
        eprintln!("loadline: input vectors and the expected Q");
        let list = vectors(2);
        let names: Vec<String> = list.iter().map(|state| state.iter().map(|high| if *high { '1' } else { '0' }).collect()).collect();
        assert_eq!(names, ["00", "10", "11", "01", "00", "01", "11", "10", "00"]);
        assert_eq!(expected(&list), [false, false, true, true, false, false, true, true, false]);
        assert_eq!(vectors(4).len(), 17);
    }

    #[test]
    fn finds_the_jumps_of_a_ramp() {
        eprintln!("loadline: peak and valley currents from the jumps under a ramp");
        // x jumps up at 100 uA on the rise and down at 20 uA on the slow fall
        let ramp = Ramp::new(100e-6, 20e-6);
        assert!((ramp.current_at(ramp.top_s) - 130e-6).abs() < 1e-12 && (ramp.current_at(ramp.fall_s) - 40e-6).abs() < 1e-12);
        let mut text = String::from(" time v(x)\n");
        let points = 20000;
        for k in 0..=points {
            let t = ramp.stop_s * k as f64 / points as f64;
            let current = ramp.current_at(t);
            let high = (t <= ramp.top_s && current > 100e-6) || (t > ramp.top_s && current > 20e-6);
            writeln!(text, " {t:e} {}", if high { 1.0 } else { 0.2 }).unwrap();
        }
        let (peak, valley) = ramp_jumps(&text, 0.6, &ramp).unwrap();
        assert!((peak / 100e-6 - 1.0).abs() < 0.001, "{peak}");
        assert!((valley / 20e-6 - 1.0).abs() < 0.001, "{valley}");
        assert!(ramp_jumps(" time v(x)\n 0 0.2\n 1e-9 0.2\n", 0.6, &ramp).is_err());
    }


    /// x of a two-input sequence: set in vectors 2 and 6, falling through 0.5 V at the given times
    /// after the middle of the edge into each reset vector (4 and 8), or staying high.
    fn reset_wave(first: Option<f64>, last: Option<f64>) -> Wave {
        let edge = |index: usize| index as f64 * VECTOR_S + EDGE_S / 2.0;
        let ps = 1e-12;
        let mut points = vec![(0.0, 0.1), (edge(2), 0.1), (edge(2) + 2.0 * ps, 0.9)];
        if let Some(delay) = first {
            points.extend([(edge(4) + delay - ps, 0.9), (edge(4) + delay + ps, 0.1), (edge(6), 0.1), (edge(6) + 2.0 * ps, 0.9)]);
        }
        if let Some(delay) = last {
            points.extend([(edge(8) + delay - ps, 0.9), (edge(8) + delay + ps, 0.1)]);
        }
        let end = 9.0 * VECTOR_S + RESET_TAIL_S;
        points.push((end, points.last().unwrap().1));
        Wave::new("v(x)", points.iter().map(|point| point.0).collect(), points.iter().map(|point| point.1).collect()).unwrap()
    }

    fn reset_of(delays: Vec<(usize, Option<f64>)>, wrong: bool) -> Reset {
        let ends = vec![VectorEnd { state: vec![false, false], expected: false, q: 0.0, supply_current: 0.0, pass: !wrong }];
        let last_s = delays.last().and_then(|(_, delay)| *delay).unwrap_or(5e-9);
        Reset { v_peak: 0.5, v_valley: 0.7, i_valley: 1e-7, ends, delays, last_s }
    }

    #[test]
    fn times_each_reset_vector_of_the_sequence() {
        eprintln!("loadline: reset times of a synthetic x in both reset vectors");
        let list = vectors(2);
        let found = reset_delays(&reset_wave(Some(0.3e-9), Some(0.6e-9)), &list, 0.5, RESET_TAIL_S);
        assert_eq!(found.iter().map(|(index, _)| *index).collect::<Vec<_>>(), [4, 8]);
        assert!((found[0].1.unwrap() - 0.3e-9).abs() < 1e-15 && (found[1].1.unwrap() - 0.6e-9).abs() < 1e-15, "{found:?}");

        // a reset that stays above the level in its vector has no time; the last one may use the tail
        let found = reset_delays(&reset_wave(None, Some(5e-9)), &list, 0.5, RESET_TAIL_S);
        assert_eq!(found[0].1, None);
        assert!((found[1].1.unwrap() - 5e-9).abs() < 1e-15, "{found:?}");
        assert_eq!(reset_delays(&reset_wave(None, Some(5e-9)), &list, 0.5, 0.0)[1].1, None);
    }

    #[test]
    fn reset_row_holds_just_inside_and_fails_just_past() {
        eprintln!("loadline: reset row at 0.99 and 1.01 ns against 1 ns, in both orders, with a wrong vector and a missing time");
        for (first, last, met) in [(0.2e-9, 0.99e-9, true), (0.99e-9, 0.2e-9, true), (0.2e-9, 1.01e-9, false), (1.01e-9, 0.2e-9, false)] {
            let reset = reset_of(vec![(4, Some(first)), (8, Some(last))], false);
            assert!((reset.longest_s().unwrap() - first.max(last)).abs() < 1e-18);
            assert_eq!(reset.met(1.0), met, "{first} {last}");
        }
        assert!(!reset_of(vec![(4, Some(0.2e-9)), (8, Some(0.2e-9))], true).met(1.0));
        let missing = reset_of(vec![(4, None), (8, Some(0.2e-9))], false);
        assert_eq!(missing.longest_s(), None);
        assert!(!missing.met(1.0));
    }

    #[test]
    fn reads_the_reset_row() {
        eprintln!("loadline: [reset] row, good and broken");
        let good = "[reset]\nmax_ns = 1.0\nprocesses = [\"tt\", \"ss\"]\nvdd = [1.08, 1.2]\ntemp = [-40, 25, 125]\n";
        let row = reset_row(&toml::from_str(good).unwrap()).unwrap();
        assert_eq!(row.max_ns, 1.0);
        assert_eq!(row.crossings.len(), 12);
        assert_eq!((row.crossings[1].process.as_str(), row.crossings[1].vdd, row.crossings[1].temp), ("tt", 1.08, 25.0));
        assert_eq!(row.crossings[11].name, "ss_1.2V_125C");
        for broken in [
            good.replace("max_ns = 1.0\n", ""),
            good.replace("max_ns = 1.0", "max_ns = \"1 ns\""),
            good.replace("max_ns = 1.0", "max_ns = 2.5"),
            good.replace("[\"tt\", \"ss\"]", "[\"nokit\"]"),
            good.replace("[1.08, 1.2]", "[]"),
            good.replace("[1.08, 1.2]", "[1.08, \"high\"]"),
            good.replace("temp = [-40, 25, 125]\n", ""),
            String::new(),
        ] {
            assert!(reset_row(&toml::from_str(&broken).unwrap()).is_err(), "accepted:\n{broken}");
        }
    }

    #[test]
    fn sequence_stops_in_few_digits() {
        eprintln!("loadline: stop time and stop condition of the sequence deck");
        let cell = CellEntry { name: "cell".into(), inputs: vec!["A".into(), "B".into()], bench: "bench".into(), schematic: "cell.spice".into() };
        let setup = Setup { header: String::new(), vdd: 1.2, bias: Bias { vnmos: 0.65, vinv: 1.0, vbias: 1.0 }, step_v: 0.005 };
        let ports = vec!["A".to_string(), "B".to_string()];
        let deck = transient_deck(&setup, Path::new("cell.spice"), &cell, &ports, &vectors(2), RESET_TAIL_S, 20e-12, None);
        assert!(deck.contains("\ntran 1e-11 2.801e-8 0 2e-11\n"), "{deck}");
        assert!(!deck.contains("stop when"), "{deck}");

        // the long run stops once x falls below the level in the last vector, from the middle of its edge
        let deck = transient_deck(&setup, Path::new("cell.spice"), &cell, &ports, &vectors(2), LONG_TAIL_S, 20e-12, Some(0.5));
        assert!(deck.contains("\nstop when time > 1.6025e-8 when v(x) < 0.5\ntran "), "{deck}");
    }
}
