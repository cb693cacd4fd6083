// Outputs that hold state

use crate::liberty::Cell;
use crate::logic::Expr;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Next state of one output from the inputs and the output's present value.
#[derive(Debug, Clone)]
pub struct StateFunction {
    pub output: String,
    pub inputs: Vec<String>,
    next: Expr,
}

/// One output edge that one input edge causes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Switch {
    pub input_rises: bool,
    pub output_rises: bool,
}

impl StateFunction {
    /// Reads a next-state expression, which may name the inputs and the output itself.
    pub fn parse(output: &str, text: &str, inputs: &[String]) -> Result<StateFunction> {
        let next = Expr::parse(text).with_context(|| format!("next state of {output}"))?;
        let used = next.inputs();
        for name in &used {
            if name != output && !inputs.contains(name) {
                bail!("the next state of {output} uses {name}, which is neither a signal input nor {output}");
            }
        }
        if !used.iter().any(|name| name == output) {
            bail!("the next state of {output} does not use {output}, so it holds no state and is a function");
        }
        let inputs: Vec<String> = inputs.iter().filter(|name| used.contains(name)).cloned().collect();
        if inputs.is_empty() {
            bail!("the next state of {output} uses no input");
        }
        let function = StateFunction { output: output.to_string(), inputs, next };
        for state in 0..(1u64 << function.inputs.len()) {
            function.settle(&function.values(state), false)?;
        }
        Ok(function)
    }

    /// Gives the inputs their values from the bits of a state number, the first input in bit 0.
    pub fn values(&self, state: u64) -> BTreeMap<String, bool> {
        self.inputs.iter().enumerate().map(|(bit, name)| (name.clone(), state >> bit & 1 == 1)).collect()
    }

    pub fn next(&self, inputs: &BTreeMap<String, bool>, present: bool) -> Result<bool> {
        let mut values = inputs.clone();
        values.insert(self.output.clone(), present);
        self.next.eval(&values)
    }

    /// Finds the value that the output settles at, and fails where it never settles.
    pub fn settle(&self, inputs: &BTreeMap<String, bool>, present: bool) -> Result<bool> {
        let next = self.next(inputs, present)?;
        if next == present || self.next(inputs, next)? == next {
            return Ok(next);
        }
        let state: Vec<String> = inputs.iter().map(|(name, value)| format!("{name}={}", u8::from(*value))).collect();
        bail!("the next state of {} oscillates at {}", self.output, state.join(" "))
    }

    /// Lists the output edges that edges of one input cause, with the other inputs held.
    pub fn switches(&self, input: &str, others: &BTreeMap<String, bool>) -> Result<Vec<Switch>> {
        let mut switches = Vec::new();
        for start in [false, true] {
            let mut values = others.clone();
            values.insert(input.to_string(), start);
            let mut after = others.clone();
            after.insert(input.to_string(), !start);
            for present in [false, true] {
                if self.settle(&values, present)? != present {
                    continue;
                }
                let next = self.settle(&after, present)?;
                let switch = Switch { input_rises: !start, output_rises: next };
                if next != present && !switches.contains(&switch) {
                    switches.push(switch);
                }
            }
        }
        Ok(switches)
    }

    /// Writes the rows of a combinational UDP that takes the present state as its last input.
    /// An input at x stands for both levels, and a row is written only where they agree, so the
    /// UDP gives x everywhere else.
    pub fn udp_rows(&self) -> Result<Vec<String>> {
        let count = self.inputs.len();
        let mut rows = Vec::new();
        for code in 0..3u64.pow(count as u32) {
            let levels: Vec<Option<bool>> = (0..count).map(|position| ternary(code / 3u64.pow((count - 1 - position) as u32) % 3)).collect();
            let mut outcomes = Vec::new();
            for present in [Some(false), Some(true), None] {
                outcomes.push(self.resolve(&levels, present)?);
            }
            let symbols: Vec<&str> = levels.iter().map(|level| symbol(*level)).collect();
            let inputs = symbols.join(" ");
            if let Some(value) = outcomes[0].filter(|value| outcomes.iter().all(|outcome| *outcome == Some(*value))) {
                rows.push(format!("{inputs} ? : {}", symbol(Some(value))));
                continue;
            }
            for (present, outcome) in [Some(false), Some(true), None].into_iter().zip(outcomes) {
                if let Some(value) = outcome {
                    rows.push(format!("{inputs} {} : {}", symbol(present), symbol(Some(value))));
                }
            }
        }
        Ok(rows)
    }

    /// Gives the next state where every level that x can stand for gives the same one.
    fn resolve(&self, levels: &[Option<bool>], present: Option<bool>) -> Result<Option<bool>> {
        let unknown: Vec<usize> = levels.iter().enumerate().filter(|(_, level)| level.is_none()).map(|(position, _)| position).collect();
        let presents: Vec<bool> = match present {
            Some(value) => vec![value],
            None => vec![false, true],
        };
        let mut seen = None;
        for fill in 0..(1u64 << unknown.len()) {
            let mut values = BTreeMap::new();
            for (position, name) in self.inputs.iter().enumerate() {
                let value = match levels[position] {
                    Some(value) => value,
                    None => fill >> unknown.iter().position(|at| *at == position).expect("unknown input") & 1 == 1,
                };
                values.insert(name.clone(), value);
            }
            for present in &presents {
                let next = self.next(&values, *present)?;
                match seen {
                    None => seen = Some(next),
                    Some(earlier) if earlier != next => return Ok(None),
                    Some(_) => {}
                }
            }
        }
        Ok(seen)
    }
}

fn ternary(digit: u64) -> Option<bool> {
    match digit {
        0 => Some(false),
        1 => Some(true),
        _ => None,
    }
}

fn symbol(level: Option<bool>) -> &'static str {
    match level {
        Some(false) => "0",
        Some(true) => "1",
        None => "x",
    }
}

// Liberty statetable

/// One row of a statetable: input levels, present states and their next states.
#[derive(Debug, Clone)]
struct Row {
    line: usize,
    inputs: Vec<Option<bool>>,
    transitions: Vec<(bool, bool)>,
}

/// A statetable with one internal node, as the Liberty cell gives it.
#[derive(Debug, Clone)]
pub struct StateTable {
    pub inputs: Vec<String>,
    pub node: String,
    pub line: usize,
    rows: Vec<Row>,
}

impl StateTable {
    /// Reads the cell's statetable and checks that the output pin is its internal node.
    pub fn read(cell: &Cell, output: &str) -> Result<StateTable> {
        let groups = cell.group.groups_of("statetable");
        let group = match groups.as_slice() {
            [group] => *group,
            [] => bail!("cell {} has no statetable", cell.name()),
            _ => bail!("cell {} has {} statetables, and one is modelled", cell.name(), groups.len()),
        };
        let place = format!("statetable of cell {} on line {}", cell.name(), group.line);
        let (inputs, nodes) = match group.args.as_slice() {
            [inputs, nodes] => (inputs.text.split_whitespace().map(str::to_string).collect::<Vec<_>>(), nodes.text.split_whitespace().collect::<Vec<_>>()),
            _ => bail!("{place} does not name its input nodes and internal nodes"),
        };
        let node = match nodes.as_slice() {
            [node] => node.to_string(),
            _ => bail!("{place} has {} internal nodes, and one is modelled", nodes.len()),
        };
        if inputs.is_empty() {
            bail!("{place} names no input node");
        }
        let Some(table) = group.attributes.iter().find(|attribute| attribute.name == "table") else { bail!("{place} has no table") };

        let mut rows = Vec::new();
        for (number, text) in table.value.text.split(',').enumerate() {
            let row = read_row(text, inputs.len(), table.value.line).with_context(|| format!("{place}, row {} '{}'", number + 1, text.trim()))?;
            rows.push(row);
        }

        // the output must be the internal node itself
        let pin = cell.pin(output)?;
        let named = [pin.attribute("internal_node"), pin.attribute("state_function")];
        let named: Vec<&str> = named.into_iter().flatten().collect();
        if named.is_empty() {
            bail!("pin {output} of cell {} has no internal_node or state_function", cell.name());
        }
        for name in named {
            if name.trim() != node {
                bail!("pin {output} of cell {} follows '{name}', and only the statetable's node {node} itself is modelled", cell.name());
            }
        }
        Ok(StateTable { inputs, node, line: group.line, rows })
    }

    /// Looks up the next state, which every matching row must agree on.
    pub fn next(&self, inputs: &BTreeMap<String, bool>, present: bool) -> Result<bool> {
        let mut found: Option<(bool, usize)> = None;
        for row in &self.rows {
            let matches = self.inputs.iter().zip(&row.inputs).all(|(name, level)| level.is_none() || inputs.get(name).copied() == *level);
            if !matches {
                continue;
            }
            for (from, to) in &row.transitions {
                if *from != present {
                    continue;
                }
                match found {
                    Some((earlier, _)) if earlier != *to => bail!("statetable on line {}: rows give {} both L and H at {}", self.line, self.node, state_text(inputs, &self.node, present)),
                    _ => found = Some((*to, row.line)),
                }
            }
        }
        match found {
            Some((next, _)) => Ok(next),
            None => bail!("statetable on line {}: no row gives the next state at {}", self.line, state_text(inputs, &self.node, present)),
        }
    }

    /// Compares the table with a next-state function over every input state and present state.
    pub fn check(&self, function: &StateFunction) -> Result<()> {
        let mut wanted = self.inputs.clone();
        wanted.sort();
        let mut given = function.inputs.clone();
        given.sort();
        if wanted != given {
            bail!("statetable on line {} has the inputs {}, but the next state of {} uses {}", self.line, self.inputs.join(" "), function.output, function.inputs.join(" "));
        }
        for state in 0..(1u64 << function.inputs.len()) {
            let values = function.values(state);
            for present in [false, true] {
                let table = self.next(&values, present)?;
                let recipe = function.next(&values, present)?;
                if table != recipe {
                    bail!(
                        "statetable on line {} gives {} at {}, but the next state of {} gives {}",
                        self.line,
                        level(table),
                        state_text(&values, &function.output, present),
                        function.output,
                        level(recipe)
                    );
                }
            }
        }
        Ok(())
    }
}

fn level(value: bool) -> &'static str {
    if value { "H" } else { "L" }
}

fn state_text(inputs: &BTreeMap<String, bool>, node: &str, present: bool) -> String {
    let mut terms: Vec<String> = inputs.iter().map(|(name, value)| format!("{name}={}", u8::from(*value))).collect();
    terms.push(format!("{node}={}", u8::from(present)));
    terms.join(" ")
}

/// Reads one row such as "L H : - : N". Edge symbols and unknown next states are refused.
fn read_row(text: &str, count: usize, line: usize) -> Result<Row> {
    let fields: Vec<&str> = text.split(':').map(str::trim).collect();
    let [inputs, present, next] = fields.as_slice() else { bail!("a row needs three fields, inputs : present : next") };
    let levels: Vec<&str> = inputs.split_whitespace().collect();
    if levels.len() != count {
        bail!("the row gives {} input levels for {count} input nodes", levels.len());
    }
    let mut parsed = Vec::new();
    for symbol in levels {
        parsed.push(match symbol {
            "L" => Some(false),
            "H" => Some(true),
            "-" => None,
            "R" | "F" | "~R" | "~F" => bail!("edge symbol {symbol} is not modelled"),
            other => bail!("'{other}' is not an input level"),
        });
    }
    let presents: Vec<bool> = match *present {
        "L" => vec![false],
        "H" => vec![true],
        "-" => vec![false, true],
        "L/H" => vec![false, true],
        "H/L" => vec![true, false],
        other => bail!("'{other}' is not a present state"),
    };
    let nexts: Vec<bool> = match *next {
        "L" => vec![false; presents.len()],
        "H" => vec![true; presents.len()],
        "N" => presents.clone(),
        "L/H" | "H/L" if !matches!(*present, "L/H" | "H/L") => bail!("next state {next} needs a present state of L/H or H/L"),
        "L/H" => vec![false, true],
        "H/L" => vec![true, false],
        "X" | "-" => bail!("next state {next} is not modelled"),
        other => bail!("'{other}' is not a next state"),
    };
    Ok(Row { line, inputs: parsed, transitions: presents.into_iter().zip(nexts).collect() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Library;

    const C_ELEMENT: &str = "A & B | Q & (A | B)";

    fn inputs() -> Vec<String> {
        vec!["A".to_string(), "B".to_string()]
    }

    fn library(table: &str, pin: &str) -> Library {
        let text = format!(
            "library (test) {{\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1,pf);\n  cell (c2) {{\n    statetable (\"A B\", \"IQ\") {{\n      table : \"{table}\";\n    }}\n    pin (Q) {{\n      direction : output;\n      {pin}\n    }}\n  }}\n}}\n"
        );
        Library::parse(&text, "test.lib").unwrap()
    }

    fn table(text: &str) -> Result<StateTable> {
        let library = library(text, "internal_node : \"IQ\";");
        StateTable::read(&library.cell("c2").unwrap(), "Q")
    }

    const ROWS: &str = "L L : - : L, H H : - : H, L H : - : N, H L : - : N";

    #[test]
    fn c_element_holds_on_mixed_inputs() {
        let function = StateFunction::parse("Q", C_ELEMENT, &inputs()).unwrap();
        let values = |a, b| BTreeMap::from([("A".to_string(), a), ("B".to_string(), b)]);
        assert!(!function.next(&values(false, true), false).unwrap());
        assert!(function.next(&values(false, true), true).unwrap());
        assert!(function.next(&values(true, true), false).unwrap());
        assert!(!function.next(&values(false, false), true).unwrap());
    }

    #[test]
    fn switches_follow_the_other_input() {
        let function = StateFunction::parse("Q", C_ELEMENT, &inputs()).unwrap();
        let high = BTreeMap::from([("B".to_string(), true)]);
        assert_eq!(function.switches("A", &high).unwrap(), vec![Switch { input_rises: true, output_rises: true }]);
        let low = BTreeMap::from([("B".to_string(), false)]);
        assert_eq!(function.switches("A", &low).unwrap(), vec![Switch { input_rises: false, output_rises: false }]);
    }

    #[test]
    fn udp_rows_leave_x_where_the_state_is_unknown() {
        let function = StateFunction::parse("Q", C_ELEMENT, &inputs()).unwrap();
        let rows = function.udp_rows().unwrap();
        assert_eq!(rows, ["0 0 ? : 0", "0 1 0 : 0", "0 1 1 : 1", "0 x 0 : 0", "1 0 0 : 0", "1 0 1 : 1", "1 1 ? : 1", "1 x 1 : 1", "x 0 0 : 0", "x 1 1 : 1"]);
    }

    #[test]
    fn refuses_functions_without_state_or_with_strangers() {
        assert!(format!("{:#}", StateFunction::parse("Q", "A & B", &inputs()).unwrap_err()).contains("holds no state"));
        assert!(format!("{:#}", StateFunction::parse("Q", "A & C | Q", &inputs()).unwrap_err()).contains("uses C"));
        assert!(format!("{:#}", StateFunction::parse("Q", "!Q", &inputs()).unwrap_err()).contains("uses no input"));
        assert!(format!("{:#}", StateFunction::parse("Q", "A ^ Q", &inputs()).unwrap_err()).contains("oscillates at A=1"));
        assert!(StateFunction::parse("Q", "A & (B | Q", &inputs()).is_err());
    }

    #[test]
    fn statetable_matches_the_c_element() {
        let function = StateFunction::parse("Q", C_ELEMENT, &inputs()).unwrap();
        let table = table(ROWS).unwrap();
        assert_eq!(table.node, "IQ");
        table.check(&function).unwrap();
        let toggled = "L L : - : L, H H : - : H, L H : L/H : L/H, H L : H/L : H/L";
        StateTable::read(&library(toggled, "state_function : \"IQ\";").cell("c2").unwrap(), "Q").unwrap().check(&function).unwrap();
    }

    #[test]
    fn statetable_that_differs_fails() {
        let function = StateFunction::parse("Q", C_ELEMENT, &inputs()).unwrap();
        let message = format!("{:#}", table("L L : - : L, H H : - : H, L H : - : L, H L : - : N").unwrap().check(&function).unwrap_err());
        assert!(message.contains("gives L at A=0 B=1 Q=1") && message.contains("gives H"), "{message}");
        let message = format!("{:#}", table("L L : - : L, H H : - : H, L H : - : N").unwrap().check(&function).unwrap_err());
        assert!(message.contains("no row gives the next state at A=1 B=0 IQ=0"), "{message}");
        let message = format!("{:#}", table(&format!("{ROWS}, H - : L : H")).unwrap().check(&function).unwrap_err());
        assert!(message.contains("both L and H at A=1 B=0 IQ=0"), "{message}");
    }

    #[test]
    fn garbled_statetable_fails() {
        for (rows, words) in [
            ("L L : - : L, H H : - : H, L H : - : N, H L : N", "three fields"),
            ("L L : - : L, H H : - : H, L H : - : N, H : - : N", "1 input levels"),
            ("L L : - : L, H H : - : H, L R : - : N, H L : - : N", "edge symbol R"),
            ("L L : - : L, H H : - : H, L H : - : X, H L : - : N", "next state X"),
            ("L L : - : L, H Q : - : H, L H : - : N, H L : - : N", "'Q' is not an input level"),
            ("L L : - : L, H H : - : H/L, L H : - : N, H L : - : N", "needs a present state"),
        ] {
            let message = format!("{:#}", table(rows).unwrap_err());
            assert!(message.contains(words), "{rows}: {message}");
        }
        let message = format!("{:#}", StateTable::read(&library(ROWS, "").cell("c2").unwrap(), "Q").unwrap_err());
        assert!(message.contains("no internal_node or state_function"), "{message}");
        let message = format!("{:#}", StateTable::read(&library(ROWS, "internal_node : \"IQN\";").cell("c2").unwrap(), "Q").unwrap_err());
        assert!(message.contains("follows 'IQN'"), "{message}");
    }
}
