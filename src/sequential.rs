// Sequential cells: statetable, sequences and Liberty

use crate::char::{self, Cell, EdgeFigures, Settings, SLEWS_NS};
use crate::wave::{Edge, Wave};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt::Write as _;
use std::path::Path;

/// Name of the stored node in the statetable.
pub const NODE: &str = "IQ";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Level {
    Low,
    High,
    Any,
}

impl Level {
    fn read(word: &str) -> Option<Level> {
        match word {
            "L" => Some(Level::Low),
            "H" => Some(Level::High),
            "-" => Some(Level::Any),
            _ => None,
        }
    }

    fn fits(self, value: bool) -> bool {
        match self {
            Level::Low => !value,
            Level::High => value,
            Level::Any => true,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Next {
    Low,
    High,
    Hold,
}

#[derive(Debug, Clone)]
struct Row {
    text: String,
    inputs: Vec<Level>,
    state: Level,
    next: Next,
}

/// A statetable with one stored node, which drives the output.
#[derive(Debug, Clone)]
pub struct StateTable {
    pub inputs: Vec<String>,
    pub node: String,
    pub output: String,
    rows: Vec<Row>,
}

/// Levels of every input, in table order, and of the output.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub inputs: Vec<bool>,
    pub output: bool,
}

/// An input edge that switches the output, from the state before it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StateArc {
    pub input: usize,
    pub before: State,
}

impl StateArc {
    pub fn input_edge(&self) -> Edge {
        if self.before.inputs[self.input] { Edge::Falling } else { Edge::Rising }
    }

    pub fn output_edge(&self) -> Edge {
        if self.before.output { Edge::Falling } else { Edge::Rising }
    }
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn level_name(value: bool) -> &'static str {
    if value { "H" } else { "L" }
}

impl StateTable {
    /// Builds the table of a Muller C-element: the output follows the inputs when they all agree and holds otherwise.
    pub fn c_element(inputs: &[String], output: &str) -> Result<StateTable> {
        if inputs.len() < 2 {
            bail!("a C-element needs at least two inputs, not {}", inputs.len());
        }
        let width = inputs.len();
        let row = |code: usize, next: &str| {
            let levels: Vec<&str> = (0..width).map(|at| level_name(code >> (width - 1 - at) & 1 == 1)).collect();
            format!("{} : - : {next}", levels.join(" "))
        };
        let all = (1 << width) - 1;
        let mut rows = vec![row(0, "L"), row(all, "H")];
        rows.extend((1..all).map(|code| row(code, "N")));
        StateTable::parse(inputs, NODE, output, &rows)
    }

    /// Reads rows in Liberty's form ("L H : - : N") and checks that they cover every state once.
    pub fn parse(inputs: &[String], node: &str, output: &str, rows: &[String]) -> Result<StateTable> {
        for name in inputs.iter().chain([&node.to_string(), &output.to_string()]) {
            if !is_name(name) {
                bail!("statetable: '{name}' is not a pin or node name");
            }
        }
        let names: BTreeSet<&String> = inputs.iter().collect();
        if names.len() != inputs.len() || names.contains(&node.to_string()) || names.contains(&output.to_string()) || node == output {
            bail!("statetable: inputs {}, node {node} and output {output} are not all different", inputs.join(" "));
        }

        // read each row
        let mut parsed = Vec::new();
        for (index, text) in rows.iter().enumerate() {
            let fields: Vec<&str> = text.split(':').collect();
            let [levels, state, next] = fields.as_slice() else { bail!("statetable row {} ('{text}') does not have three fields", index + 1) };
            let levels: Vec<&str> = levels.split_whitespace().collect();
            if levels.len() != inputs.len() {
                bail!("statetable row {} ('{text}') gives {} input levels for {} inputs", index + 1, levels.len(), inputs.len());
            }
            let levels: Vec<Level> = levels.iter().map(|word| Level::read(word).with_context(|| format!("statetable row {} ('{text}'): input level '{word}' is not L, H or -", index + 1))).collect::<Result<_>>()?;
            let state = match state.split_whitespace().collect::<Vec<_>>().as_slice() {
                [word] => Level::read(word).with_context(|| format!("statetable row {} ('{text}'): node level '{word}' is not L, H or -", index + 1))?,
                _ => bail!("statetable row {} ('{text}') does not give one node level", index + 1),
            };
            let next = match next.split_whitespace().collect::<Vec<_>>().as_slice() {
                ["L"] => Next::Low,
                ["H"] => Next::High,
                ["N"] => Next::Hold,
                _ => bail!("statetable row {} ('{text}'): the next level '{}' is not L, H or N", index + 1, next.trim()),
            };
            parsed.push(Row { text: text.trim().to_string(), inputs: levels, state, next });
        }
        let table = StateTable { inputs: inputs.to_vec(), node: node.to_string(), output: output.to_string(), rows: parsed };

        // every state is covered by exactly one row
        for code in 0..(1usize << inputs.len()) {
            let values = table.vector(code);
            for state in [false, true] {
                let covering: Vec<usize> = table.rows.iter().enumerate().filter(|(_, row)| row.covers(&values, state)).map(|(index, _)| index + 1).collect();
                match covering.as_slice() {
                    [_] => {}
                    [] => bail!("the statetable has no row for {}", table.describe(&values, state)),
                    [first, second, ..] => bail!("statetable rows {first} and {second} both cover {}", table.describe(&values, state)),
                }
            }
        }
        Ok(table)
    }

    /// Levels of the inputs for a code whose first input is the lowest bit.
    pub fn vector(&self, code: usize) -> Vec<bool> {
        (0..self.inputs.len()).map(|bit| code >> bit & 1 == 1).collect()
    }

    fn describe(&self, inputs: &[bool], state: bool) -> String {
        let mut words: Vec<String> = self.inputs.iter().zip(inputs).map(|(name, value)| format!("{name}={}", level_name(*value))).collect();
        words.push(format!("{}={}", self.node, level_name(state)));
        words.join(" ")
    }

    /// Gives the stored level after the inputs take new levels.
    pub fn next(&self, inputs: &[bool], state: bool) -> Result<bool> {
        let Some(row) = self.rows.iter().find(|row| row.covers(inputs, state)) else { bail!("the statetable has no row for {}", self.describe(inputs, state)) };
        Ok(match row.next {
            Next::Low => false,
            Next::High => true,
            Next::Hold => state,
        })
    }

    /// Whether the inputs set the output whatever it held.
    pub fn forces(&self, inputs: &[bool]) -> Result<Option<bool>> {
        let (low, high) = (self.next(inputs, false)?, self.next(inputs, true)?);
        Ok(if low == high { Some(low) } else { None })
    }

    /// Lists the states that one input move at a time reaches from the forced states.
    pub fn reachable(&self) -> Result<Vec<State>> {
        let mut found = BTreeSet::new();
        let mut queue = VecDeque::new();
        for code in 0..(1usize << self.inputs.len()) {
            let inputs = self.vector(code);
            if let Some(output) = self.forces(&inputs)? {
                queue.push_back(State { inputs, output });
            }
        }
        if queue.is_empty() {
            bail!("the statetable forces the output in no state, so no state can be reached from power-up");
        }
        while let Some(state) = queue.pop_front() {
            if !found.insert(state.clone()) {
                continue;
            }
            for input in 0..self.inputs.len() {
                let mut inputs = state.inputs.clone();
                inputs[input] = !inputs[input];
                let output = self.next(&inputs, state.output)?;
                queue.push_back(State { inputs, output });
            }
        }
        let mut states: Vec<State> = found.into_iter().collect();
        states.sort_by_key(|state| (state.inputs.iter().enumerate().map(|(bit, value)| usize::from(*value) << bit).sum::<usize>(), state.output));
        Ok(states)
    }

    /// Lists every input move that switches the output, by input and then rising output first.
    pub fn arcs(&self) -> Result<Vec<StateArc>> {
        let mut arcs = Vec::new();
        for input in 0..self.inputs.len() {
            for output in [false, true] {
                for state in self.reachable()?.into_iter().filter(|state| state.output == output) {
                    if self.switches(input, &state)? {
                        arcs.push(StateArc { input, before: state });
                    }
                }
            }
        }
        Ok(arcs)
    }

    fn switches(&self, input: usize, before: &State) -> Result<bool> {
        let mut inputs = before.inputs.clone();
        inputs[input] = !inputs[input];
        Ok(self.next(&inputs, before.output)? != before.output)
    }

    /// Writes the `when` condition of an arc: the other inputs before the edge. The output is left
    /// out, because the statetable decides it and the Verilog paths condition on inputs only.
    pub fn when(&self, arc: &StateArc) -> String {
        let mut terms: Vec<String> = Vec::new();
        for (index, (name, value)) in self.inputs.iter().zip(&arc.before.inputs).enumerate() {
            if index != arc.input {
                terms.push(if *value { name.clone() } else { format!("!{name}") });
            }
        }
        terms.join("&")
    }

    /// Writes the condition of a whole state, for leakage.
    pub fn condition(&self, state: &State) -> String {
        let mut values: Vec<(&String, bool)> = self.inputs.iter().zip(state.inputs.iter().copied()).collect();
        values.push((&self.output, state.output));
        values.iter().map(|(name, value)| if *value { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&")
    }

    /// Writes the statetable group.
    pub fn liberty(&self) -> String {
        let mut out = format!("    statetable (\"{}\", \"{}\") {{\n", self.inputs.join(" "), self.node);
        for (index, row) in self.rows.iter().enumerate() {
            let start = if index == 0 { "      table : \"" } else { "               " };
            let end = if index + 1 == self.rows.len() { "\";\n" } else { ", \\\n" };
            write!(out, "{start}{}{end}", row.text).unwrap();
        }
        out.push_str("    }\n");
        out
    }
}

impl Row {
    fn covers(&self, inputs: &[bool], state: bool) -> bool {
        self.inputs.iter().zip(inputs).all(|(level, value)| level.fits(*value)) && self.state.fits(state)
    }
}

/// One input edge of a step, which starts some time after the step does.
#[derive(Debug, Clone, PartialEq)]
pub struct Move {
    pub input: usize,
    pub delay_s: f64,
}

/// Input edges that start together or a set time apart, with the room for the output to settle after them.
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub moves: Vec<Move>,
}

/// Sequence that switches the output through one input of a C-element: every other input rises,
/// the input rises, every other input falls, and the input falls. Each other input's edge is one
/// in which the output must hold.
pub fn c_element_sequence(table: &StateTable, input: usize) -> Vec<Step> {
    let others: Vec<usize> = (0..table.inputs.len()).filter(|other| *other != input).collect();
    let single = |input: usize| Step { moves: vec![Move { input, delay_s: 0.0 }] };
    let mut steps: Vec<Step> = others.iter().map(|other| single(*other)).collect();
    steps.push(single(input));
    steps.extend(others.iter().map(|other| single(*other)));
    steps.push(single(input));
    steps
}

/// Start and end of each step's window.
pub fn windows(steps: &[Step], slew_ns: f64, load_pf: f64, drive: u32) -> Vec<(f64, f64)> {
    let ramp = char::ramp_s(slew_ns);
    let room = char::window_s(slew_ns, load_pf, drive);
    let mut start = char::FIRST_EDGE_S;
    let mut windows = Vec::new();
    for step in steps {
        let last = step.moves.iter().map(|one| one.delay_s).fold(0.0, f64::max);
        let end = start + last + ramp + room;
        windows.push((start, end));
        start = end;
    }
    windows
}

fn node(name: &str) -> String {
    name.to_lowercase()
}

fn wave_names(table: &StateTable) -> Vec<String> {
    let mut names: Vec<String> = table.inputs.iter().map(|input| format!("v({})", node(input))).collect();
    names.push(format!("v({})", node(&table.output)));
    names.push("i(vvdd)".to_string());
    names.extend(table.inputs.iter().map(|input| format!("i(vin_{})", node(input))));
    names
}

/// Writes the deck of one sequence at one input transition over some loads. Every input starts low.
pub fn sequence_deck(cell: &Cell, table: &StateTable, steps: &[Step], slew: usize, loads: &[usize], step_factor: f64, settings: &Settings) -> Result<String> {
    let vdd = settings.corner.vdd;
    let ramp = char::ramp_s(SLEWS_NS[slew]);
    let title = format!("{} sequence of {} steps, input transition {} ns, {}", cell.name, steps.len(), SLEWS_NS[slew], settings.corner.name);
    let mut out = char::deck_head(cell, settings, &title)?;
    for input in &table.inputs {
        writeln!(out, "vin_{} {} 0 pwl(0 0 1 0)", node(input), node(input)).unwrap();
    }
    writeln!(out, "cload {} 0 1e-15", node(&table.output)).unwrap();
    out += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";

    // each load has its own edge times and step
    for &load in loads {
        let load_pf = cell.loads_pf[load];
        let windows = windows(steps, SLEWS_NS[slew], load_pf, cell.drive);
        let step = char::max_step_s(load_pf, cell.drive, step_factor);
        writeln!(out, "alter cload {:e}", load_pf * 1e-12).unwrap();
        for (input, name) in table.inputs.iter().enumerate() {
            let mut level = 0.0;
            let mut points = String::from("0 0");
            for (moves, (start, _)) in steps.iter().zip(&windows) {
                for one in moves.moves.iter().filter(|one| one.input == input) {
                    let at = start + one.delay_s;
                    let next = vdd - level;
                    write!(points, " {at:e} {level} {:e} {next}", at + ramp).unwrap();
                    level = next;
                }
            }
            writeln!(out, "alter @vin_{}[pwl] = [ {points} ]", node(name)).unwrap();
        }
        let stop = windows.last().map(|window| window.1).unwrap_or(char::FIRST_EDGE_S);
        writeln!(out, "tran {:e} {:e} 0 {step:e}", step / 2.0, stop + 0.1e-9).unwrap();
        let names = wave_names(table);
        writeln!(out, "wrdata load{load}.txt {}", names.join(" ")).unwrap();
        out += "destroy all\n";
    }
    out += "quit\n.endc\n.end\n";
    Ok(out)
}

/// Picks the input whose edge crosses the threshold last before the output crosses its own, and
/// gives its place among the inputs and its crossing time.
pub fn last_input(inputs: &[(&Wave, Edge)], level: f64, from: f64, output_at: f64) -> Result<(usize, f64)> {
    let mut last: Option<(usize, f64)> = None;
    for (index, (wave, edge)) in inputs.iter().enumerate() {
        let Ok(time) = wave.crossing(level, *edge, from, output_at) else { continue };
        if last.map_or(true, |(_, kept)| time >= kept) {
            last = Some((index, time));
        }
    }
    last.with_context(|| format!("no input crosses {level:.4} V between {:.4} ns and the output's crossing at {:.4} ns", from * 1e9, output_at * 1e9))
}

/// An output edge seen in a sequence, with the arc it belongs to.
#[derive(Debug, Clone)]
pub struct Switch {
    pub arc: StateArc,
    pub figures: EdgeFigures,
}

/// Measures every step of a sequence and checks each one against the statetable.
pub fn measure_sequence(table: &StateTable, steps: &[Step], waves: &[Wave], windows: &[(f64, f64)], vdd: f64, load_pf: f64) -> Result<Vec<Switch>> {
    let count = table.inputs.len();
    if waves.len() != 2 * count + 2 {
        bail!("expected {} waveforms, got {}", 2 * count + 2, waves.len());
    }
    let (input_waves, rest) = waves.split_at(count);
    let (output, supply, sources) = (&rest[0], &rest[1], &rest[2..]);
    let settled = |at: f64, level: bool| -> Result<()> {
        let value = output.at(at)?;
        let rail = if level { vdd } else { 0.0 };
        if (value - rail).abs() > SETTLED_SHARE * vdd {
            bail!("{} is at {value:.4} V at {:.4} ns, not within {:.0} % of {rail} V", output.name, at * 1e9, SETTLED_SHARE * 100.0);
        }
        Ok(())
    };

    // every input starts low, where the table must force the output
    let mut inputs = vec![false; count];
    let Some(mut state) = table.forces(&inputs)? else { bail!("the statetable does not force {} with every input low, so the sequence has no known start", table.output) };
    settled(windows.first().map(|window| window.0).unwrap_or(0.0), state)?;

    let mut switches = Vec::new();
    for (step, &(from, to)) in steps.iter().zip(windows) {
        let before = State { inputs: inputs.clone(), output: state };
        let mut edges = Vec::new();
        for one in &step.moves {
            edges.push((one.input, if inputs[one.input] { Edge::Falling } else { Edge::Rising }));
            inputs[one.input] = !inputs[one.input];
        }
        let moved: Vec<String> = edges.iter().map(|(input, edge)| format!("{} {}", table.inputs[*input], if *edge == Edge::Rising { "rises" } else { "falls" })).collect();
        let next = table.next(&inputs, state)?;

        // an output that the table holds must neither cross its threshold nor leave its rail
        if next == state {
            let crossed = [Edge::Rising, Edge::Falling].iter().find_map(|edge| output.crossing(char::THRESHOLDS.output * vdd, *edge, from, to).ok());
            let kept = settled(to, state);
            if crossed.is_some() || kept.is_err() {
                let seen = match crossed {
                    Some(at) => format!("crosses {:.0} % of VDD at {:.4} ns", char::THRESHOLDS.output * 100.0, at * 1e9),
                    None => kept.unwrap_err().to_string(),
                };
                bail!("{} switches when {} from {}, a state in which the statetable holds it: {seen}", table.output, moved.join(" and "), table.condition(&before));
            }
            continue;
        }

        // the arc belongs to the input that arrives last
        let output_edge = if next { Edge::Rising } else { Edge::Falling };
        let output_at = output.crossing(char::THRESHOLDS.output * vdd, output_edge, from, to).with_context(|| format!("after {} from {}", moved.join(" and "), table.condition(&before)))?;
        let candidates: Vec<(&Wave, Edge)> = edges.iter().map(|(input, edge)| (&input_waves[*input], *edge)).collect();
        let (picked, _) = last_input(&candidates, char::THRESHOLDS.input * vdd, from, output_at)?;
        let (input, input_edge) = edges[picked];
        let mut arc_inputs = inputs.clone();
        arc_inputs[input] = !arc_inputs[input];
        let arc = StateArc { input, before: State { inputs: arc_inputs, output: state } };
        let measured = [input_waves[input].clone(), output.clone(), supply.clone(), sources[input].clone()];
        let figures = char::measure_edge(&measured, vdd, input_edge, output_edge, from, to, load_pf).with_context(|| format!("after {} from {}", moved.join(" and "), table.condition(&before)))?;
        switches.push(Switch { arc, figures });
        state = next;
    }
    Ok(switches)
}

/// Share of the supply within which a held or settled output must stay.
const SETTLED_SHARE: f64 = 0.02;

/// Runs one sequence over some loads and measures it.
pub fn run_sequence(cell: &Cell, table: &StateTable, steps: &[Step], slew: usize, loads: &[usize], step_factor: f64, settings: &Settings, folder: &Path) -> Result<Vec<Vec<Switch>>> {
    char::run_ngspice(settings, folder, &sequence_deck(cell, table, steps, slew, loads, step_factor, settings)?)?;
    let names = wave_names(table);
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut points = Vec::new();
    for &load in loads {
        let waves = char::read_load(folder, load, &names)?;
        let load_pf = cell.loads_pf[load];
        let windows = windows(steps, SLEWS_NS[slew], load_pf, cell.drive);
        let switches = measure_sequence(table, steps, &waves, &windows, settings.corner.vdd, load_pf)
            .with_context(|| format!("cell {} in {} at load {load_pf} pF", cell.name, folder.display()))?;
        points.push(switches);
    }
    Ok(points)
}

/// Writes the deck that finds the leakage of every reachable state. A nodeset starts each operating
/// point near its output level, because the states in which the table holds the output are bistable.
pub fn leakage_deck(cell: &Cell, table: &StateTable, states: &[State], settings: &Settings) -> Result<String> {
    let vdd = settings.corner.vdd;
    let mut out = char::deck_head(cell, settings, &format!("{} leakage of {} states, {}", cell.name, states.len(), settings.corner.name))?;
    for input in &table.inputs {
        writeln!(out, ".param level_{} = 0", node(input)).unwrap();
        writeln!(out, "vin_{} {} 0 {{level_{}}}", node(input), node(input), node(input)).unwrap();
    }
    writeln!(out, ".param level_output = 0\n.nodeset v({})={{level_output}}", node(&table.output)).unwrap();
    out += ".control\n";
    for (index, state) in states.iter().enumerate() {
        let mut power = format!("{vdd}*i(vvdd)");
        for (input, value) in table.inputs.iter().zip(&state.inputs) {
            let level = if *value { vdd } else { 0.0 };
            writeln!(out, "alterparam level_{} = {level}", node(input)).unwrap();
            write!(power, " + {level}*i(vin_{})", node(input)).unwrap();
        }
        writeln!(out, "alterparam level_output = {}", if state.output { vdd } else { 0.0 }).unwrap();
        writeln!(out, "reset\nop\nlet power = -({power})\nlet output = v({})", node(&table.output)).unwrap();
        writeln!(out, "echo \"leakage {index} $&power\"\necho \"output {index} $&output\"\ndestroy all").unwrap();
    }
    out += "quit\n.endc\n.end\n";
    Ok(out)
}

/// Runs the leakage deck and checks that each operating point holds its state.
pub fn run_leakage(cell: &Cell, table: &StateTable, settings: &Settings, folder: &Path) -> Result<Vec<(State, f64)>> {
    let states = table.reachable()?;
    let log = char::run_ngspice(settings, folder, &leakage_deck(cell, table, &states, settings)?)?;
    let values = char::parse_leakage(&log, states.len())?;
    let levels = char::parse_indexed(&log, "output", states.len())?;
    let vdd = settings.corner.vdd;
    for (state, level) in states.iter().zip(&levels) {
        let rail = if state.output { vdd } else { 0.0 };
        if (level - rail).abs() > SETTLED_SHARE * vdd {
            bail!("cell {}: the operating point of {} has {} at {level:.4} V, so it is not that state", cell.name, table.condition(state), table.output);
        }
    }
    Ok(states.into_iter().zip(values).collect())
}

/// Tables of one arc of a sequential cell.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: StateArc,
    pub delay: [[f64; 7]; 7],
    pub transition: [[f64; 7]; 7],
    pub energy: [[f64; 7]; 7],
}

/// Gathers the switches of every run into one set of tables for each arc of the table.
/// runs holds, for each slew, the switches of each load.
pub fn gather(cell_name: &str, table: &StateTable, runs: &[(usize, Vec<Vec<Switch>>)]) -> Result<(Vec<ArcTables>, BTreeMap<String, (f64, f64)>)> {
    let arcs = table.arcs()?;
    let mut tables: Vec<ArcTables> = arcs
        .iter()
        .map(|arc| ArcTables { arc: arc.clone(), delay: [[f64::NAN; 7]; 7], transition: [[f64::NAN; 7]; 7], energy: [[f64::NAN; 7]; 7] })
        .collect();
    let mut largest: BTreeMap<usize, (Option<f64>, Option<f64>)> = BTreeMap::new();
    for (slew, loads) in runs {
        for (load, switches) in loads.iter().enumerate() {
            for switch in switches {
                let Some(position) = arcs.iter().position(|arc| *arc == switch.arc) else {
                    bail!("cell {cell_name}: a switch from {} is no arc of the statetable", table.condition(&switch.arc.before));
                };
                let entry = &mut tables[position];
                if !entry.delay[*slew][load].is_nan() {
                    bail!("cell {cell_name}: arc {} from {} was measured twice at slew {slew}, load {load}", table.inputs[switch.arc.input], table.condition(&switch.arc.before));
                }
                entry.delay[*slew][load] = switch.figures.delay_ns;
                entry.transition[*slew][load] = switch.figures.transition_ns;
                entry.energy[*slew][load] = switch.figures.energy_pj;
                if (*slew, load) == char::CAPACITANCE_POINT {
                    let kept = largest.entry(switch.arc.input).or_default();
                    let slot = if switch.arc.input_edge() == Edge::Rising { &mut kept.0 } else { &mut kept.1 };
                    char::keep_largest(slot, switch.figures.capacitance_pf);
                }
            }
        }
    }
    for entry in &tables {
        let missing = entry.delay.iter().flatten().filter(|value| value.is_nan()).count();
        if missing > 0 {
            bail!("cell {cell_name}: arc {} from {} has no figure at {missing} table points", table.inputs[entry.arc.input], table.condition(&entry.arc.before));
        }
    }
    let mut capacitance = BTreeMap::new();
    for (index, input) in table.inputs.iter().enumerate() {
        let Some(&(Some(rise), Some(fall))) = largest.get(&index) else { bail!("cell {cell_name}: input {input} switches {} in no run, so its capacitance was not measured", table.output) };
        capacitance.insert(input.clone(), (char::positive_capacitance(cell_name, input, "rise", rise)?, char::positive_capacitance(cell_name, input, "fall", fall)?));
    }
    Ok((tables, capacitance))
}

/// Checks that the leakage covers every reachable state once and no other.
pub fn check_leakage(cell_name: &str, table: &StateTable, leakage: &[(State, f64)]) -> Result<()> {
    let reachable = table.reachable()?;
    for state in &reachable {
        match leakage.iter().filter(|(measured, _)| measured == state).count() {
            1 => {}
            0 => bail!("cell {cell_name}: no leakage of state {}", table.condition(state)),
            count => bail!("cell {cell_name}: {count} leakage values of state {}", table.condition(state)),
        }
    }
    if let Some((state, _)) = leakage.iter().find(|(measured, _)| !reachable.contains(measured)) {
        bail!("cell {cell_name}: leakage of {}, a state that the statetable never reaches", table.condition(state));
    }
    Ok(())
}

/// Writes the output pin and the statetable of a sequential cell. Every arc must switch the
/// output in the table, and every arc of the table must be there.
pub fn write_output(out: &mut String, cell: &Cell, table: &StateTable, arcs: &[ArcTables]) -> Result<()> {
    let expected = table.arcs()?;
    for entry in arcs {
        if !table.switches(entry.arc.input, &entry.arc.before)? {
            bail!(
                "cell {}: the arc of {} from {} switches {}, but the statetable holds it there",
                cell.name,
                table.inputs[entry.arc.input],
                table.condition(&entry.arc.before),
                table.output
            );
        }
    }
    for arc in &expected {
        if !arcs.iter().any(|entry| entry.arc == *arc) {
            bail!("cell {}: the arc of {} from {} is missing", cell.name, table.inputs[arc.input], table.condition(&arc.before));
        }
    }
    if arcs.len() != expected.len() {
        bail!("cell {}: {} arcs for the {} of the statetable", cell.name, arcs.len(), expected.len());
    }

    let (delay, energy) = (format!("delay_7x7_x{}", cell.drive), format!("energy_7x7_x{}", cell.drive));
    writeln!(out, "    pin ({}) {{\n      direction : output;\n      internal_node : \"{}\";", table.output, table.node).unwrap();
    writeln!(out, "      max_capacitance : {};", char::figure(cell.loads_pf[6])).unwrap();
    for entry in arcs {
        let sense = if entry.arc.input_edge() == entry.arc.output_edge() { "positive_unate" } else { "negative_unate" };
        let edge = if entry.arc.output_edge() == Edge::Rising { "rise" } else { "fall" };
        writeln!(out, "      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {sense};\n        timing_type : combinational;", table.inputs[entry.arc.input]).unwrap();
        writeln!(out, "        when : \"{}\";", table.when(&entry.arc)).unwrap();
        char::table(out, &format!("cell_{edge}"), &delay, &cell.loads_pf, &entry.delay);
        char::table(out, &format!("{edge}_transition"), &delay, &cell.loads_pf, &entry.transition);
        out.push_str("      }\n");
    }
    for entry in arcs {
        let edge = if entry.arc.output_edge() == Edge::Rising { "rise" } else { "fall" };
        writeln!(out, "      internal_power () {{\n        related_pin : \"{}\";\n        when : \"{}\";", table.inputs[entry.arc.input], table.when(&entry.arc)).unwrap();
        char::table(out, &format!("{edge}_power"), &energy, &cell.loads_pf, &entry.energy);
        out.push_str("      }\n");
    }
    out.push_str("    }\n");
    out.push_str(&table.liberty());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NS: f64 = 1e-9;
    const VDD: f64 = 1.2;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn c2() -> StateTable {
        StateTable::c_element(&names(&["A", "B"]), "Q").unwrap()
    }

    fn rows(list: &[&str]) -> Vec<String> {
        names(list)
    }

    // a signal that starts low and toggles at each given time with a straight ramp
    fn toggling(name: &str, edges: &[f64], ramp: f64, end: f64) -> Wave {
        let time: Vec<f64> = (0..=(end / (0.005 * NS)) as usize).map(|step| step as f64 * 0.005 * NS).collect();
        let value = time
            .iter()
            .map(|&t| {
                let mut level = 0.0;
                for (index, &at) in edges.iter().enumerate() {
                    let share = ((t - at) / ramp).clamp(0.0, 1.0);
                    let (from, to) = if index % 2 == 0 { (0.0, VDD) } else { (VDD, 0.0) };
                    if t >= at {
                        level = from + (to - from) * share;
                    }
                }
                level
            })
            .collect();
        Wave::new(name, time, value).unwrap()
    }

    #[test]
    fn writes_the_c_element_table() {
        let table = c2();
        let text = table.liberty();
        eprintln!("{text}");
        assert_eq!(text, "    statetable (\"A B\", \"IQ\") {\n      table : \"L L : - : L, \\\n               H H : - : H, \\\n               L H : - : N, \\\n               H L : - : N\";\n    }\n");
        let four = StateTable::c_element(&names(&["A", "B", "C", "D"]), "Q").unwrap();
        assert_eq!(four.rows.len(), 16);
        assert_eq!(four.reachable().unwrap().len(), 30);
        assert!(StateTable::c_element(&names(&["A"]), "Q").is_err());
    }

    #[test]
    fn reaches_six_states_of_two_inputs() {
        let table = c2();
        let states: Vec<String> = table.reachable().unwrap().iter().map(|state| table.condition(state)).collect();
        eprintln!("reachable: {states:?}");
        assert_eq!(states, ["!A&!B&!Q", "A&!B&!Q", "A&!B&Q", "!A&B&!Q", "!A&B&Q", "A&B&Q"]);
    }

    #[test]
    fn switches_where_the_last_input_agrees() {
        // Q rises when the last input rises with the other high, falls when it falls with the other low
        let table = c2();
        let arcs: Vec<(String, Edge, Edge, String)> =
            table.arcs().unwrap().iter().map(|arc| (table.inputs[arc.input].clone(), arc.input_edge(), arc.output_edge(), table.when(arc))).collect();
        eprintln!("arcs: {arcs:?}");
        assert_eq!(
            arcs,
            [
                ("A".to_string(), Edge::Rising, Edge::Rising, "B".to_string()),
                ("A".to_string(), Edge::Falling, Edge::Falling, "!B".to_string()),
                ("B".to_string(), Edge::Rising, Edge::Rising, "A".to_string()),
                ("B".to_string(), Edge::Falling, Edge::Falling, "!A".to_string()),
            ]
        );
    }

    #[test]
    fn refuses_a_missing_or_doubled_row() {
        let inputs = names(&["A", "B"]);
        let error = StateTable::parse(&inputs, NODE, "Q", &rows(&["L L : - : L", "H H : - : H", "L H : - : N"])).unwrap_err().to_string();
        eprintln!("missing row: {error}");
        assert!(error.contains("no row for A=H B=L IQ=L"), "{error}");
        let error = StateTable::parse(&inputs, NODE, "Q", &rows(&["L L : - : L", "H H : - : H", "L H : - : N", "H L : H : H", "H L : - : N"])).unwrap_err().to_string();
        eprintln!("doubled row: {error}");
        assert!(error.contains("rows 4 and 5 both cover A=H B=L IQ=H"), "{error}");

        // a row for one node level is not enough
        let error = StateTable::parse(&inputs, NODE, "Q", &rows(&["L L : - : L", "H H : - : H", "L H : - : N", "H L : L : L"])).unwrap_err().to_string();
        assert!(error.contains("no row for A=H B=L IQ=H"), "{error}");
    }

    #[test]
    fn refuses_garbled_rows_and_names() {
        let inputs = names(&["A", "B"]);
        let good = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"];
        for (index, bad, words) in [
            (2, "L X : - : N", "input level 'X' is not L, H or -"),
            (2, "L H : - : X", "next level 'X' is not L, H or N"),
            (2, "L H - N", "does not have three fields"),
            (2, "L H : - : N : N", "does not have three fields"),
            (2, "L : - : N", "gives 1 input levels for 2 inputs"),
            (0, "L L : L H : L", "does not give one node level"),
            (3, "", "does not have three fields"),
        ] {
            let mut list = rows(&good);
            list[index] = bad.to_string();
            let error = StateTable::parse(&inputs, NODE, "Q", &list).unwrap_err().to_string();
            eprintln!("'{bad}': {error}");
            assert!(error.contains(words), "{error}");
        }
        for (inputs, node, output, words) in [
            (names(&["A", "B&"]), NODE, "Q", "'B&' is not a pin or node name"),
            (names(&["A", "A"]), NODE, "Q", "are not all different"),
            (names(&["A", "B"]), "Q", "Q", "are not all different"),
            (names(&["A", ""]), NODE, "Q", "'' is not a pin or node name"),
        ] {
            let error = StateTable::parse(&inputs, node, output, &rows(&good)).unwrap_err().to_string();
            eprintln!("{inputs:?} {node} {output}: {error}");
            assert!(error.contains(words), "{error}");
        }
        assert!(StateTable::parse(&inputs, NODE, "Q", &rows(&good)).is_ok());
    }

    #[test]
    fn picks_the_input_that_arrives_last() {
        // A and B ramp over 0.5 ns, and Q crosses 0.2 ns after the later one's midpoint
        let end = 6.0 * NS;
        for (a_at, b_at, expected) in [(1.0, 2.0, Some(1)), (2.0, 1.0, Some(0)), (1.0, 1.0, None)] {
            let (a, b) = (toggling("v(a)", &[a_at * NS], 0.5 * NS, end), toggling("v(b)", &[b_at * NS], 0.5 * NS, end));
            let last = a_at.max(b_at) * NS + 0.25 * NS;
            let output_at = last + 0.2 * NS;
            let (picked, time) = last_input(&[(&a, Edge::Rising), (&b, Edge::Rising)], 0.6, 0.0, output_at).unwrap();
            eprintln!("A at {a_at} ns, B at {b_at} ns: picked input {picked}, delay {:.4} ns", (output_at - time) / NS);
            assert!((output_at - time - 0.2 * NS).abs() < 1e-15, "delay {}", output_at - time);
            if let Some(expected) = expected {
                assert_eq!(picked, expected);
            }
        }

        // an input that crosses after the output does not count, and neither does a wrong edge
        let (a, b) = (toggling("v(a)", &[1.0 * NS], 0.5 * NS, end), toggling("v(b)", &[3.0 * NS], 0.5 * NS, end));
        assert_eq!(last_input(&[(&a, Edge::Rising), (&b, Edge::Rising)], 0.6, 0.0, 2.0 * NS).unwrap().0, 0);
        assert!(last_input(&[(&a, Edge::Falling), (&b, Edge::Falling)], 0.6, 0.0, 5.0 * NS).is_err());
    }

    // waves of a two-input sequence with the given output edges, in the order measure_sequence reads them
    fn sequence_waves(a: &[f64], b: &[f64], q: &[f64], end: f64) -> Vec<Wave> {
        let flat = |name: &str| Wave::new(name, vec![0.0, end], vec![0.0, 0.0]).unwrap();
        vec![
            toggling("v(a)", a, 0.5 * NS, end),
            toggling("v(b)", b, 0.5 * NS, end),
            toggling("v(q)", q, 0.1 * NS, end),
            flat("i(vvdd)"),
            flat("i(vin_a)"),
            flat("i(vin_b)"),
        ]
    }

    // the sequence through A: B rises, A rises, B falls, A falls, each in a 5 ns window from 0.2 ns
    fn through_a(q: &[f64]) -> Result<Vec<Switch>> {
        let table = c2();
        let steps = c_element_sequence(&table, 0);
        let windows: Vec<(f64, f64)> = (0..4).map(|index| ((0.2 + 5.0 * index as f64) * NS, (5.2 + 5.0 * index as f64) * NS)).collect();
        let starts: Vec<f64> = windows.iter().map(|window| window.0).collect();
        let waves = sequence_waves(&[starts[1], starts[3]], &[starts[0], starts[2]], q, 21.0 * NS);
        measure_sequence(&table, &steps, &waves, &windows, VDD, 0.01)
    }

    #[test]
    fn measures_the_switches_of_a_sequence() {
        let table = c2();
        let switches = through_a(&[5.65 * NS, 15.7 * NS]).unwrap();
        let found: Vec<(String, String, f64)> = switches.iter().map(|switch| (table.inputs[switch.arc.input].clone(), table.when(&switch.arc), switch.figures.delay_ns)).collect();
        eprintln!("switches: {found:?}");
        assert_eq!(found.len(), 2);
        assert_eq!((found[0].0.as_str(), found[0].1.as_str()), ("A", "B"));
        assert_eq!((found[1].0.as_str(), found[1].1.as_str()), ("A", "!B"));
        assert!((found[0].2 - 0.25).abs() < 1e-3 && (found[1].2 - 0.3).abs() < 1e-3, "{found:?}");

        // each switch is an arc of the table, with the state before its input's edge
        let arcs = table.arcs().unwrap();
        assert_eq!(switches[0].arc, arcs[0]);
        assert_eq!(switches[1].arc, arcs[1]);
    }

    #[test]
    fn refuses_an_output_that_switches_where_the_table_holds() {
        // an AND gate: Q falls when B falls with A high
        let error = format!("{:#}", through_a(&[5.65 * NS, 10.7 * NS]).unwrap_err());
        eprintln!("AND gate: {error}");
        assert!(error.contains("Q switches when B falls from A&B&Q, a state in which the statetable holds it"), "{error}");

        // an OR gate: Q rises as soon as B rises
        let error = format!("{:#}", through_a(&[0.65 * NS, 15.7 * NS]).unwrap_err());
        eprintln!("OR gate: {error}");
        assert!(error.contains("Q switches when B rises from !A&!B&!Q"), "{error}");

        // an output that never switches
        let error = format!("{:#}", through_a(&[]).unwrap_err());
        eprintln!("stuck output: {error}");
        assert!(error.contains("never crosses"), "{error}");
    }

    fn arc_tables(arc: StateArc) -> ArcTables {
        ArcTables { arc, delay: [[0.1; 7]; 7], transition: [[0.05; 7]; 7], energy: [[0.001; 7]; 7] }
    }

    fn cell() -> Cell {
        Cell {
            name: "egret_c2_x1".into(),
            area_um2: 1.0,
            ports: vec![],
            inputs: names(&["A", "B"]),
            outputs: vec![],
            power: "VDD".into(),
            ground: "VSS".into(),
            netlist: Default::default(),
            drive: 1,
            loads_pf: char::loads_pf(1),
            statetable: Some(c2()),
            from_schematic: true,
        }
    }

    #[test]
    fn writer_refuses_an_arc_in_a_held_state() {
        let table = c2();
        let mut arcs: Vec<ArcTables> = table.arcs().unwrap().into_iter().map(arc_tables).collect();
        let mut out = String::new();
        write_output(&mut out, &cell(), &table, &arcs).unwrap();
        assert_eq!(out.matches("timing ()").count(), 4);
        assert_eq!(out.matches("internal_power ()").count(), 4);

        // A rising with B low holds Q
        arcs[0].arc.before = State { inputs: vec![false, false], output: false };
        let error = write_output(&mut String::new(), &cell(), &table, &arcs).unwrap_err().to_string();
        eprintln!("held arc: {error}");
        assert!(error.contains("the arc of A from !A&!B&!Q switches Q, but the statetable holds it there"), "{error}");

        // an arc left out
        let arcs: Vec<ArcTables> = table.arcs().unwrap().into_iter().skip(1).map(arc_tables).collect();
        let error = write_output(&mut String::new(), &cell(), &table, &arcs).unwrap_err().to_string();
        eprintln!("missing arc: {error}");
        assert!(error.contains("the arc of A from !A&B&!Q is missing"), "{error}");
    }

    #[test]
    fn leakage_covers_every_reachable_state() {
        let table = c2();
        let full: Vec<(State, f64)> = table.reachable().unwrap().into_iter().map(|state| (state, 100.0)).collect();
        check_leakage("egret_c2_x1", &table, &full).unwrap();
        let error = check_leakage("egret_c2_x1", &table, &full[1..]).unwrap_err().to_string();
        eprintln!("dropped state: {error}");
        assert!(error.contains("no leakage of state !A&!B&!Q"), "{error}");
        let mut doubled = full.clone();
        doubled.push(full[2].clone());
        assert!(check_leakage("egret_c2_x1", &table, &doubled).unwrap_err().to_string().contains("2 leakage values of state A&!B&Q"));
        let mut stray = full.clone();
        stray[0].0.output = true;
        assert!(check_leakage("egret_c2_x1", &table, &stray).is_err());
    }

    // runs one sequence of egret_c2_x1's schematic at 0.3294 ns and 0.0648 pF, tt
    fn simulate(name: &str, steps: &[Step]) -> Vec<Switch> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = Cell::from_schematic(&root.join("cells/next/egret_c2_x1.toml"), 21.7728).unwrap();
        let pdk_root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set").into();
        let corner = char::Corner::from_spec(&root.join("signoff/egret.limits.toml"), "tt").unwrap();
        let work = std::env::temp_dir().join(format!("egret-sequence-{}-{name}", std::process::id()));
        let settings = Settings { corner, pdk_root, ngspice: "ngspice".into(), work: work.clone(), jobs: 1 };
        let table = cell.statetable.clone().unwrap();
        eprintln!("simulating {name} in {}", work.display());
        let mut points = run_sequence(&cell, &table, steps, 3, &[3], 1.0, &settings, &work).unwrap();
        let _ = std::fs::remove_dir_all(&work);
        points.remove(0)
    }

    #[test]
    fn picks_the_last_input_in_simulation() {
        let table = c2();
        let at = |input: usize, delay_ns: f64| Move { input, delay_s: delay_ns * NS };
        let both = |first: usize, second: usize, apart_ns: f64| Step { moves: vec![at(first, 0.0), at(second, apart_ns)] };

        // single-input arcs as egret char measures them
        let mut single = simulate("through_a", &c_element_sequence(&table, 0));
        single.extend(simulate("through_b", &c_element_sequence(&table, 1)));

        // B 1 ns after A, then A 1 ns after B, each way, and both together
        let steps = [both(0, 1, 1.0), both(1, 0, 1.0), both(1, 0, 1.0), both(0, 1, 1.0), both(0, 1, 0.0), both(0, 1, 0.0)];
        let switches = simulate("apart", &steps);
        assert_eq!(switches.len(), steps.len());
        let picked: Vec<String> = switches.iter().map(|switch| format!("{} when {}", table.inputs[switch.arc.input], table.when(&switch.arc))).collect();
        eprintln!("picked: {picked:?}");
        assert_eq!(picked[..4], ["B when A", "A when !B", "A when B", "B when !A"]);

        // inputs that cross together are a tie, which goes to the later in table order
        assert_eq!(picked[4..], ["B when A", "B when !A"]);

        // a second input 1 ns late meets the state of its arc, so its delay is the arc's
        for switch in &switches {
            let reference = single.iter().find(|other| other.arc == switch.arc).unwrap();
            let share = (switch.figures.delay_ns - reference.figures.delay_ns) / reference.figures.delay_ns;
            eprintln!(
                "  {} {}: {:.2} ps, {:.2} ps alone ({:+.2} %)",
                table.inputs[switch.arc.input],
                table.when(&switch.arc),
                switch.figures.delay_ns * 1e3,
                reference.figures.delay_ns * 1e3,
                share * 100.0
            );
        }
        for switch in &switches[..4] {
            let reference = single.iter().find(|other| other.arc == switch.arc).unwrap();
            assert!((switch.figures.delay_ns - reference.figures.delay_ns).abs() <= 0.01 * reference.figures.delay_ns);
        }
    }

    #[test]
    fn reads_output_levels() {
        assert_eq!(char::parse_indexed("output 1 1.2\noutput 0 1e-8\n", "output", 2).unwrap(), vec![1e-8, 1.2]);
        assert!(char::parse_indexed("output 0 1.2\n", "output", 2).is_err());
        assert!(char::parse_indexed("output 0 1.2x\noutput 1 0\n", "output", 2).is_err());
        assert!(char::parse_indexed("output 0 1\noutput 0 1\n", "output", 2).is_err());
    }
}
