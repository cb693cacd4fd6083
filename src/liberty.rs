// Liberty reader

use anyhow::{bail, Context, Result};
use std::path::Path;

/// A word or quoted string with the line where it starts.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text: String,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
}

#[derive(Debug, Clone)]
pub struct Complex {
    pub name: String,
    pub args: Vec<Value>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub complexes: Vec<Complex>,
    pub groups: Vec<Group>,
    pub table: Option<Table>,
}

/// A lookup table: values[i][j] belongs to index_1[i] and index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub name: String,
    pub template: String,
    pub line: usize,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Sizes of the library's units in ns, pF, pW, V and pJ.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time_ns: f64,
    pub capacitance_pf: f64,
    pub leakage_pw: f64,
    pub voltage_v: f64,
    pub energy_pj: f64,
}

#[derive(Debug, Clone)]
pub struct Library {
    pub source: String,
    pub root: Group,
    pub units: Units,
}

#[derive(Debug, Clone, Copy)]
pub struct Cell<'a> {
    pub group: &'a Group,
    source: &'a str,
}

#[derive(Debug, Clone, Copy)]
pub struct Pin<'a> {
    pub group: &'a Group,
    pub cell: &'a str,
    source: &'a str,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
        Library::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Library> {
        let root = parse_file(text).with_context(|| format!("in {source}"))?;
        let units = read_units(&root).with_context(|| format!("in {source}"))?;
        Ok(Library { source: source.to_string(), root, units })
    }

    pub fn name(&self) -> &str {
        self.root.args.first().map(|value| value.text.as_str()).unwrap_or("")
    }

    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.root.attribute(name)
    }

    pub fn cells(&self) -> Vec<Cell<'_>> {
        self.root.groups_of("cell").into_iter().map(|group| Cell { group, source: &self.source }).collect()
    }

    pub fn cell(&self, name: &str) -> Result<Cell<'_>> {
        match self.cells().into_iter().find(|cell| cell.name() == name) {
            Some(cell) => Ok(cell),
            None => bail!("cell {name} is not in {}", self.source),
        }
    }
}

impl<'a> Cell<'a> {
    pub fn name(&self) -> &'a str {
        self.group.first_arg()
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        self.group.number(name).with_context(|| format!("cell {} in {}", self.name(), self.source))
    }

    pub fn pins(&self) -> Vec<Pin<'a>> {
        self.group.groups_of("pin").into_iter().map(|group| Pin { group, cell: self.name(), source: self.source }).collect()
    }

    pub fn pin(&self, name: &str) -> Result<Pin<'a>> {
        match self.pins().into_iter().find(|pin| pin.name() == name) {
            Some(pin) => Ok(pin),
            None => bail!("cell {} in {} has no pin {name}", self.name(), self.source),
        }
    }
}

impl<'a> Pin<'a> {
    pub fn name(&self) -> &'a str {
        self.group.first_arg()
    }

    pub fn direction(&self) -> Option<&'a str> {
        self.group.attribute("direction")
    }

    pub fn attribute(&self, name: &str) -> Option<&'a str> {
        self.group.attribute(name)
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        self.group.number(name).with_context(|| format!("pin {} of cell {} in {}", self.name(), self.cell, self.source))
    }

    /// Finds the one group of a kind for a related pin, and fails on none or several.
    pub fn arc(&self, kind: &str, related: &str) -> Result<&'a Group> {
        let groups = self.groups(kind, related);
        match groups.len() {
            1 => Ok(groups[0]),
            0 => bail!("pin {} of cell {} in {} has no {kind} group for related pin {related}", self.name(), self.cell, self.source),
            count => bail!(
                "pin {} of cell {} in {} has {count} {kind} groups for related pin {related} (line {}), and conditional arcs are not handled",
                self.name(),
                self.cell,
                self.source,
                groups[1].line
            ),
        }
    }

    /// Names the related pins of every timing group, in file order.
    pub fn related_pins(&self) -> Vec<&'a str> {
        let mut names = Vec::new();
        for group in self.group.groups_of("timing") {
            for name in group.attribute("related_pin").unwrap_or("").split_whitespace() {
                if !names.contains(&name) {
                    names.push(name);
                }
            }
        }
        names
    }

    /// Lists the groups of a kind, such as timing, whose related_pin names the given pin.
    pub fn groups(&self, kind: &str, related: &str) -> Vec<&'a Group> {
        self.group
            .groups_of(kind)
            .into_iter()
            .filter(|group| group.attribute("related_pin").is_some_and(|names| names.split_whitespace().any(|name| name == related)))
            .collect()
    }

    pub fn table(&self, group: &'a Group, name: &str) -> Result<&'a Table> {
        group.table(name).with_context(|| format!("pin {} of cell {} in {}", self.name(), self.cell, self.source))
    }
}

impl Group {
    fn first_arg(&self) -> &str {
        self.args.first().map(|value| value.text.as_str()).unwrap_or("")
    }

    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|attribute| attribute.name == name).map(|attribute| attribute.value.text.as_str())
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let Some(attribute) = self.attributes.iter().find(|attribute| attribute.name == name) else {
            bail!("{} ({}) on line {} has no attribute {name}", self.kind, self.first_arg(), self.line)
        };
        number(&attribute.value).with_context(|| format!("attribute {name}"))
    }

    pub fn complex(&self, name: &str) -> Option<&Complex> {
        self.complexes.iter().find(|complex| complex.name == name)
    }

    pub fn groups_of(&self, kind: &str) -> Vec<&Group> {
        self.groups.iter().filter(|group| group.kind == kind).collect()
    }

    /// Finds a table such as cell_rise among this group's children.
    pub fn table(&self, name: &str) -> Result<&Table> {
        let tables = self.groups_of(name);
        match tables.as_slice() {
            [group] => match &group.table {
                Some(table) => Ok(table),
                None => bail!("{name} on line {} holds no values", group.line),
            },
            [] => bail!("{} group on line {} has no table {name}", self.kind, self.line),
            _ => bail!("{} group on line {} has {} tables {name}", self.kind, self.line, tables.len()),
        }
    }
}

impl Table {
    /// Returns the entry at exact index values; an index that is not in the table is an error.
    pub fn at(&self, index_1: f64, index_2: f64) -> Result<f64> {
        if self.index_2.is_empty() {
            bail!("table {} on line {} has no index_2", self.name, self.line);
        }
        let row = position(&self.index_1, index_1).with_context(|| format!("table {} on line {}: index_1", self.name, self.line))?;
        let column = position(&self.index_2, index_2).with_context(|| format!("table {} on line {}: index_2", self.name, self.line))?;
        Ok(self.values[row][column])
    }
}

// Float text of the same number parses to the same bits, so only unit scaling can leave a
// difference. A relative 1e-9 absorbs that and is far below any grid step.
const INDEX_TOLERANCE: f64 = 1e-9;

fn position(index: &[f64], wanted: f64) -> Result<usize> {
    match index.iter().position(|value| (value - wanted).abs() <= INDEX_TOLERANCE * wanted.abs().max(value.abs())) {
        Some(position) => Ok(position),
        None => {
            let listed: Vec<String> = index.iter().map(|value| short(*value)).collect();
            bail!("{} is not one of {}", short(wanted), listed.join(", "))
        }
    }
}

/// Writes a number to 12 significant digits, so that unit scaling leaves no float noise.
fn short(value: f64) -> String {
    let text = format!("{value:.11e}");
    text.parse::<f64>().map(|rounded| rounded.to_string()).unwrap_or(text)
}

fn number(value: &Value) -> Result<f64> {
    match value.text.trim().parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => bail!("'{}' on line {} is not a number", value.text, value.line),
    }
}

// Units

fn read_units(root: &Group) -> Result<Units> {
    if root.kind != "library" {
        bail!("the file does not start with a library group");
    }
    let text = |name: &str| -> Result<&str> {
        match root.attribute(name) {
            Some(text) => Ok(text),
            None => bail!("the library header has no {name}"),
        }
    };
    let time_ns = unit(text("time_unit")?, "s")? * 1e9;
    let leakage_pw = unit(text("leakage_power_unit")?, "W")? * 1e12;
    let voltage_v = unit(text("voltage_unit")?, "V")?;
    let Some(load) = root.complex("capacitive_load_unit") else { bail!("the library header has no capacitive_load_unit") };
    let capacitance_pf = match load.args.as_slice() {
        [scale, base] => {
            let scale = number(scale).context("capacitive_load_unit")?;
            let base = unit(&format!("1{}", base.text), "F").with_context(|| format!("capacitive_load_unit on line {}", load.line))?;
            scale * base * 1e12
        }
        _ => bail!("capacitive_load_unit on line {} does not have two values", load.line),
    };

    // internal power tables hold energy in capacitance times voltage squared
    let energy_pj = capacitance_pf * voltage_v * voltage_v;
    Ok(Units { time_ns, capacitance_pf, leakage_pw, voltage_v, energy_pj })
}

/// Converts a unit such as 1ns, 10ps or 1pW into its base unit (s, F, W or V).
fn unit(text: &str, base: &str) -> Result<f64> {
    let trimmed = text.trim();
    let stem = match trimmed.len().checked_sub(base.len()) {
        Some(split) if trimmed.is_char_boundary(split) && trimmed[split..].eq_ignore_ascii_case(base) => &trimmed[..split],
        _ => bail!("unit '{text}' is not in {base}"),
    };
    let split = stem.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(stem.len());
    let (scale, prefix) = stem.split_at(split);
    let scale: f64 = match scale.trim().parse() {
        Ok(scale) if scale > 0.0 => scale,
        _ => bail!("unit '{text}' has no positive scale"),
    };
    let factor = match prefix {
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "" => 1.0,
        "k" => 1e3,
        _ => bail!("unit '{text}' has a prefix that is not converted"),
    };
    Ok(scale * factor)
}

// Tokens

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    Word,
    Quoted,
    Mark(char),
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            at = continuation(&chars, at, line)?;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            loop {
                match chars.get(at) {
                    None => bail!("line {start}: a comment is not closed"),
                    Some('*') if chars.get(at + 1) == Some(&'/') => {
                        at += 2;
                        break;
                    }
                    Some(c) => {
                        if *c == '\n' {
                            line += 1;
                        }
                        at += 1;
                    }
                }
            }
        } else if c == '/' && chars.get(at + 1) == Some(&'/') {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut word = String::new();
            at += 1;
            loop {
                match chars.get(at) {
                    None => bail!("line {start}: a quoted string is not closed"),
                    Some('"') => {
                        at += 1;
                        break;
                    }
                    Some('\\') if is_continuation(&chars, at) => {
                        at = continuation(&chars, at, line)? + 1;
                        line += 1;
                    }
                    Some('\n') => bail!("line {start}: a quoted string runs past the end of its line"),
                    Some(c) => {
                        word.push(*c);
                        at += 1;
                    }
                }
            }
            tokens.push(Token { kind: Kind::Quoted, text: word, line: start });
        } else if "(){}:;,".contains(c) {
            tokens.push(Token { kind: Kind::Mark(c), text: c.to_string(), line });
            at += 1;
        } else {
            let mut word = String::new();
            while at < chars.len() && !chars[at].is_whitespace() && !"(){}:;,\"\\".contains(chars[at]) && !starts_comment(&chars, at) {
                word.push(chars[at]);
                at += 1;
            }
            tokens.push(Token { kind: Kind::Word, text: word, line });
        }
    }
    Ok(tokens)
}

fn starts_comment(chars: &[char], at: usize) -> bool {
    chars[at] == '/' && matches!(chars.get(at + 1), Some('*') | Some('/'))
}

fn is_continuation(chars: &[char], at: usize) -> bool {
    let mut next = at + 1;
    while next < chars.len() && (chars[next] == ' ' || chars[next] == '\t' || chars[next] == '\r') {
        next += 1;
    }
    chars.get(next) == Some(&'\n')
}

/// Skips a backslash and the end of its line, returning the index after the newline.
fn continuation(chars: &[char], at: usize, line: usize) -> Result<usize> {
    if !is_continuation(chars, at) {
        bail!("line {line}: a backslash is not at the end of its line");
    }
    let mut next = at + 1;
    while chars[next] != '\n' {
        next += 1;
    }
    Ok(next)
}

// Groups and attributes

struct Reader {
    tokens: Vec<Token>,
    at: usize,
}

fn parse_file(text: &str) -> Result<Group> {
    let mut reader = Reader { tokens: tokenize(text)?, at: 0 };
    let Some(first) = reader.tokens.first() else { bail!("the file holds no library group") };
    let first_line = first.line;
    let Some(root) = reader.statement()? else { bail!("line {first_line}: the file does not start with a group") };
    let Statement::Group(root) = root else { bail!("line {first_line}: the file does not start with a group") };
    if let Some(token) = reader.tokens.get(reader.at) {
        bail!("line {}: '{}' follows the end of the library group", token.line, token.text);
    }
    Ok(root)
}

enum Statement {
    Group(Group),
    Attribute(Attribute),
    Complex(Complex),
}

impl Reader {
    fn next(&mut self, context: &str) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some(token) => {
                self.at += 1;
                Ok(token.clone())
            }
            None => {
                let line = self.tokens.last().map(|token| token.line).unwrap_or(1);
                bail!("line {line}: the file ends inside {context}")
            }
        }
    }

    fn peek_mark(&self, mark: char) -> bool {
        self.tokens.get(self.at).is_some_and(|token| token.kind == Kind::Mark(mark))
    }

    fn statement(&mut self) -> Result<Option<Statement>> {
        let Some(name) = self.tokens.get(self.at).cloned() else { return Ok(None) };
        if name.kind != Kind::Word {
            bail!("line {}: expected a name, found '{}'", name.line, name.text);
        }
        self.at += 1;
        let context = format!("{} on line {}", name.text, name.line);
        let opener = self.next(&context)?;
        match opener.kind {
            Kind::Mark(':') => {
                let value = self.next(&context)?;
                if !matches!(value.kind, Kind::Word | Kind::Quoted) {
                    bail!("line {}: {} has no value", value.line, name.text);
                }
                let end = self.next(&context)?;
                if end.kind != Kind::Mark(';') {
                    bail!("line {}: expected ';' after {} : {}", value.line, name.text, value.text);
                }
                Ok(Some(Statement::Attribute(Attribute { name: name.text, value: Value { text: value.text, line: value.line } })))
            }
            Kind::Mark('(') => {
                let args = self.arguments(&context)?;
                let after = self.next(&context)?;
                match after.kind {
                    Kind::Mark(';') => Ok(Some(Statement::Complex(Complex { name: name.text, args, line: name.line }))),
                    Kind::Mark('{') => Ok(Some(Statement::Group(self.body(name, args)?))),
                    _ => bail!("line {}: expected ';' or '{{' after {} (...), found '{}'", name.line, name.text, after.text),
                }
            }
            _ => bail!("line {}: expected ':' or '(' after {}, found '{}'", opener.line, name.text, opener.text),
        }
    }

    fn arguments(&mut self, context: &str) -> Result<Vec<Value>> {
        let mut args = Vec::new();
        if self.peek_mark(')') {
            self.at += 1;
            return Ok(args);
        }
        loop {
            let token = self.next(context)?;
            if !matches!(token.kind, Kind::Word | Kind::Quoted) {
                bail!("line {}: unexpected '{}' in {context}", token.line, token.text);
            }
            args.push(Value { text: token.text, line: token.line });
            let separator = self.next(context)?;
            match separator.kind {
                Kind::Mark(',') => {}
                Kind::Mark(')') => return Ok(args),
                _ => bail!("line {}: expected ',' or ')' in {context}, found '{}'", separator.line, separator.text),
            }
        }
    }

    fn body(&mut self, name: Token, args: Vec<Value>) -> Result<Group> {
        let label = args.first().map(|value| value.text.clone()).unwrap_or_default();
        let mut group =
            Group { kind: name.text.clone(), args, line: name.line, attributes: Vec::new(), complexes: Vec::new(), groups: Vec::new(), table: None };
        loop {
            match self.tokens.get(self.at) {
                None => bail!("line {}: group {} ({label}) is not closed", name.line, name.text),
                Some(token) if token.kind == Kind::Mark('}') => {
                    self.at += 1;
                    break;
                }
                Some(_) => match self.statement()? {
                    Some(Statement::Group(child)) => group.groups.push(child),
                    Some(Statement::Attribute(attribute)) => group.attributes.push(attribute),
                    Some(Statement::Complex(complex)) => group.complexes.push(complex),
                    None => bail!("line {}: group {} ({label}) is not closed", name.line, name.text),
                },
            }
        }
        if group.complex("values").is_some() {
            group.table = Some(read_table(&group)?);
        }
        Ok(group)
    }
}

// Tables

fn numbers(value: &Value) -> Result<Vec<f64>> {
    value.text.split(',').map(|part| number(&Value { text: part.trim().to_string(), line: value.line })).collect()
}

fn read_table(group: &Group) -> Result<Table> {
    let name = group.kind.clone();
    let index = |key: &str| -> Result<Vec<f64>> {
        match group.complex(key) {
            None => Ok(Vec::new()),
            Some(complex) => match complex.args.as_slice() {
                [list] => numbers(list).with_context(|| format!("{key} of {name} on line {}", group.line)),
                _ => bail!("line {}: {key} of {name} is not one quoted list", complex.line),
            },
        }
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    let values_line = group.complex("values").map(|complex| complex.line).unwrap_or(group.line);
    let mut values = Vec::new();
    for row in &group.complex("values").expect("table has values").args {
        values.push(numbers(row).with_context(|| format!("values of {name} on line {}", group.line))?);
    }

    // check the shape against the indices
    let shape = match (index_1.len(), index_2.len()) {
        (0, 0) => (1, 1),
        (0, _) => bail!("line {}: {name} has index_2 but no index_1", group.line),
        (rows, 0) => (1, rows),
        (rows, columns) => (rows, columns),
    };
    if values.len() != shape.0 {
        bail!("line {values_line}: {name} has {} rows of values where its index gives {}", values.len(), shape.0);
    }
    for (row, args) in values.iter().zip(&group.complex("values").expect("table has values").args) {
        if row.len() != shape.1 {
            bail!("line {}: a row of {name} has {} values where its index gives {}", args.line, row.len(), shape.1);
        }
    }
    let template = group.args.first().map(|value| value.text.clone()).unwrap_or_default();
    Ok(Table { name, template, line: group.line, index_1, index_2, values })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const HEADER: &str =
        "library (test) {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1,pf);\n";

    const CELL: &str = r#"  cell (inv) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
    }
  }
"#;

    fn library(body: &str) -> Result<Library> {
        Library::parse(&format!("{HEADER}{body}}}\n"), "test.lib")
    }

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty")
    }

    fn error(result: Result<Library>) -> String {
        let message = format!("{:#}", result.expect_err("garbled Liberty was accepted"));
        eprintln!("  reader said: {message}");
        message
    }

    #[test]
    fn reads_groups_attributes_and_tables() {
        let library = library(CELL).unwrap();
        assert_eq!(library.name(), "test");
        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.number("area").unwrap(), 5.4432);
        let pin = cell.pin("Y").unwrap();
        assert_eq!(pin.attribute("function"), Some("!A"));
        let timing = pin.arc("timing", "A").unwrap();
        let table = pin.table(timing, "cell_rise").unwrap();
        assert_eq!(table.at(0.2, 0.01).unwrap(), 4.0);
        assert_eq!(table.at(0.1, 0.03).unwrap(), 3.0);
        assert!(library.cell("nand").is_err());
        assert!(cell.pin("B").is_err());
        assert!(pin.arc("timing", "B").is_err());
    }

    #[test]
    fn comments_and_continuations() {
        let text = "/* block\n comment */ library (x) { // line comment\n time_unit : \"1ps\" ; \\\n voltage_unit : 1V;\n leakage_power_unit : 1nW;\n capacitive_load_unit (1, ff);\n table : \"a,\\\n b\";\n}\n";
        let library = Library::parse(text, "test.lib").unwrap();
        assert_eq!(library.attribute("table"), Some("a, b"));
        assert_eq!(library.units.time_ns, 1e-3);
        assert!((library.units.capacitance_pf - 1e-3).abs() < 1e-15);
        assert!((library.units.leakage_pw - 1e3).abs() < 1e-9);
    }

    #[test]
    fn lookup_takes_only_exact_index_values() {
        let library = library(CELL).unwrap();
        let pin = library.cell("inv").unwrap().pin("Y").unwrap();
        let table = pin.table(pin.arc("timing", "A").unwrap(), "cell_rise").unwrap();
        assert_eq!(table.at(0.2 * (1.0 + 1e-12), 0.02).unwrap(), 5.0);
        for (slew, load) in [(0.2 * (1.0 + 1e-8), 0.02), (0.15, 0.02), (0.1, 0.025), (0.1, 0.0)] {
            let message = format!("{:#}", table.at(slew, load).unwrap_err());
            assert!(message.contains("is not one of"), "{message}");
        }
    }

    #[test]
    fn unclosed_group_fails_with_its_line() {
        let message = error(Library::parse(&format!("{HEADER}{}", &CELL[..CELL.len() - 4]), "test.lib"));
        assert!(message.contains("is not closed") && message.contains("line 6") && message.contains("cell (inv)"), "{message}");
    }

    #[test]
    fn missing_semicolon_fails_with_its_line() {
        let message = error(library(&CELL.replace("area : 5.4432;", "area : 5.4432")));
        assert!(message.contains("line 7") && message.contains("';'"), "{message}");
        assert!(error(library(&CELL.replace("index_2 (\"0.01, 0.02, 0.03\");", "index_2 (\"0.01, 0.02, 0.03\")"))).contains("line 15"));
    }

    #[test]
    fn short_row_fails_with_its_line() {
        let message = error(library(&CELL.replace("\"4, 5, 6\"", "\"4, 5\"")));
        assert!(message.contains("line 18") && message.contains("2 values"), "{message}");
        let message = error(library(&CELL.replace("\"4, 5, 6\"", "\"4, 5, 6, 7\"")));
        assert!(message.contains("line 18") && message.contains("4 values"), "{message}");
        assert!(error(library(&CELL.replace(", \\\n            \"4, 5, 6\"", ""))).contains("1 rows"));
    }

    #[test]
    fn non_number_fails_with_its_line() {
        let message = error(library(&CELL.replace("\"4, 5, 6\"", "\"4, x5, 6\"")));
        assert!(message.contains("line 18") && message.contains("x5"), "{message}");
        let message = error(library(&CELL.replace("area : 5.4432;", "area : big;")).and_then(|library| {
            library.cell("inv")?.number("area")?;
            Ok(library)
        }));
        assert!(message.contains("line 7") && message.contains("big"), "{message}");
    }

    #[test]
    fn units_that_are_not_converted_fail() {
        for (from, to) in [("\"1ns\"", "\"1 fortnight\""), ("\"1ns\"", "\"1nV\""), ("\"1pW\"", "\"1xW\""), ("(1,pf)", "(1,pq)"), ("(1,pf)", "(pf)")] {
            let message = error(Library::parse(&format!("{}{CELL}}}\n", HEADER.replace(from, to)), "test.lib"));
            assert!(message.contains("unit"), "{message}");
        }
        let message = error(Library::parse(&format!("{}{CELL}}}\n", HEADER.replace("  time_unit : \"1ns\";\n", "")), "test.lib"));
        assert!(message.contains("no time_unit"), "{message}");
    }

    #[test]
    fn garbled_case_files_fail() {
        for (file, words) in [
            ("garbled_unclosed.lib", ["is not closed", "line 14"]),
            ("garbled_semicolon.lib", ["';'", "line 11"]),
            ("garbled_row.lib", ["1 values", "line 19"]),
            ("garbled_number.lib", ["not a number", "line 18"]),
        ] {
            eprintln!("reading {file}");
            let message = error(Library::read(&cases().join(file)));
            for word in words {
                assert!(message.contains(word), "{file}: the message lacks '{word}': {message}");
            }
        }
        assert!(Library::read(&cases().join("no_such_file.lib")).is_err());
    }

    fn kit_library(name: &str) -> Library {
        let Some(pdk_root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set, so the kit's Liberty file cannot be found") };
        let path = PathBuf::from(pdk_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").join(name);
        eprintln!("reading {}", path.display());
        Library::read(&path).unwrap()
    }

    #[test]
    fn reads_the_slow_kit_library() {
        let library = kit_library("sg13g2_stdcell_slow_1p08V_125C.lib");
        assert_eq!(library.attribute("nom_voltage"), Some("1.08"));
        assert_eq!(library.cells().len(), 84);
    }

    #[test]
    fn reads_the_whole_kit_library() {
        let library = kit_library("sg13g2_stdcell_typ_1p20V_25C.lib");
        assert_eq!(library.units, Units { time_ns: 1.0, capacitance_pf: 1.0, leakage_pw: 1.0, voltage_v: 1.0, energy_pj: 1.0 });
        assert_eq!(library.cells().len(), 84);
        let cell = library.cell("sg13g2_inv_1").unwrap();
        assert_eq!(cell.number("area").unwrap(), 5.4432);
        assert_eq!(cell.number("cell_leakage_power").unwrap(), 63.0032);
        assert_eq!(cell.pin("A").unwrap().number("capacitance").unwrap(), 0.00286745);
        let pin = cell.pin("Y").unwrap();
        let timing = pin.arc("timing", "A").unwrap();
        assert_eq!(timing.attribute("timing_sense"), Some("negative_unate"));
        assert_eq!(pin.table(timing, "cell_rise").unwrap().at(0.0966, 0.0234).unwrap(), 0.127379);
        assert_eq!(pin.table(timing, "cell_fall").unwrap().at(2.5074, 0.3).unwrap(), 1.92415);
        let power = pin.arc("internal_power", "A").unwrap();
        assert_eq!(pin.table(power, "fall_power").unwrap().at(0.0186, 0.001).unwrap(), 0.00154942);
    }
}
