// Routed block checks

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

use crate::geom::Rect;

const USAGE: &str = "usage: egret block netlist --intended FILE --final FILE [--allow MASTER,...]\n       egret block access --def FILE --lef FILE ... [--tech-lef FILE] [--track-pitch UM] [--track-offset UM] [--misses FILE]";

pub fn run(args: &[String]) -> Result<()> {
    match args.first().map(String::as_str) {
        Some("netlist") => netlist_command(&args[1..]),
        Some("access") => access_command(&args[1..]),
        Some(other) => bail!("unknown block check '{other}'\n{USAGE}"),
        None => bail!("{USAGE}"),
    }
}

/// Lines of a finished check and the differences that fail it.
struct Outcome {
    lines: Vec<String>,
    problems: Vec<String>,
}

/// Prints a check's lines and its verdict, which is a fail whenever the check could not run.
fn finish(check: &str, outcome: Result<Outcome>) -> Result<()> {
    match outcome {
        Ok(outcome) => {
            for line in outcome.lines.iter().chain(&outcome.problems) {
                println!("{line}");
            }
            if outcome.problems.is_empty() {
                println!("block {check}: PASS");
                Ok(())
            } else {
                let count = match outcome.problems.len() {
                    1 => "1 problem".to_string(),
                    many => format!("{many} problems"),
                };
                println!("block {check}: FAIL, {count}");
                bail!("block {check} failed with {count}")
            }
        }
        Err(error) => {
            println!("block {check}: FAIL, the check could not run");
            Err(error)
        }
    }
}

/// Reads a whole input file, refusing a missing or empty one.
fn read_input(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    if text.trim().is_empty() {
        bail!("{} is empty", path.display());
    }
    Ok(text)
}

// Netlist check

fn netlist_command(args: &[String]) -> Result<()> {
    let mut intended = None;
    let mut last = None;
    let mut allowed: BTreeSet<String> = BTreeSet::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--intended" => intended = Some(PathBuf::from(value()?)),
            "--final" => last = Some(PathBuf::from(value()?)),
            "--allow" => allowed.extend(value()?.split(',').filter(|name| !name.is_empty()).map(String::from)),
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }
    let intended = intended.context("egret block netlist needs --intended")?;
    let last = last.context("egret block netlist needs --final")?;
    finish("netlist", compare_files(&intended, &last, &allowed))
}

fn compare_files(intended: &Path, last: &Path, allowed: &BTreeSet<String>) -> Result<Outcome> {
    let parse = |path: &Path| -> Result<Netlist> {
        let text = read_input(path)?;
        Netlist::parse(&text).with_context(|| format!("cannot parse {}", path.display()))
    };
    let (intended_netlist, final_netlist) = (parse(intended)?, parse(last)?);
    let mut outcome = compare(&intended_netlist, &final_netlist, allowed)?;
    outcome.lines.insert(0, format!("intended {}: module {}, {} instances", intended.display(), intended_netlist.module, intended_netlist.instances.len()));
    outcome.lines.insert(1, format!("final {}: module {}, {} instances", last.display(), final_netlist.module, final_netlist.instances.len()));
    Ok(outcome)
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Number(String),
    Symbol(char),
}

fn lex_verilog(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let here = chars[at];
        let next = chars.get(at + 1).copied();
        if here == '\n' {
            line += 1;
            at += 1;
        } else if here.is_whitespace() {
            at += 1;
        } else if here == '/' && next == Some('/') {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if (here == '/' || here == '(') && next == Some('*') {
            // skip block comments and (* attributes *), which carry nothing that is compared
            let close = if here == '/' { '/' } else { ')' };
            let start = line;
            at += 2;
            loop {
                match chars.get(at) {
                    None => bail!("line {start}: unterminated comment or attribute"),
                    Some('*') if chars.get(at + 1) == Some(&close) => break,
                    Some('\n') => line += 1,
                    _ => {}
                }
                at += 1;
            }
            at += 2;
        } else if here == '\\' {
            let start = at + 1;
            at = start;
            while at < chars.len() && !chars[at].is_whitespace() {
                at += 1;
            }
            if at == start {
                bail!("line {line}: empty escaped name");
            }
            tokens.push((Token::Name(chars[start..at].iter().collect()), line));
        } else if here.is_ascii_alphabetic() || here == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_' || chars[at] == '$') {
                at += 1;
            }
            tokens.push((Token::Name(chars[start..at].iter().collect()), line));
        } else if here.is_ascii_digit() || here == '\'' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_' || chars[at] == '\'') {
                at += 1;
            }
            tokens.push((Token::Number(chars[start..at].iter().collect()), line));
        } else if here == '`' {
            let start = at + 1;
            at = start;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_') {
                at += 1;
            }
            let directive: String = chars[start..at].iter().collect();
            if directive != "timescale" && directive != "default_nettype" {
                bail!("line {line}: unsupported directive `{directive}");
            }
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if "();,.[]:{}=#".contains(here) {
            tokens.push((Token::Symbol(here), line));
            at += 1;
        } else {
            bail!("line {line}: unexpected character '{here}'");
        }
    }
    Ok(tokens)
}

/// Keywords of constructs that a flat gate-level netlist of the block never needs.
const UNSUPPORTED: &[&str] = &[
    "reg", "always", "initial", "parameter", "localparam", "defparam", "generate", "genvar", "function", "task", "specify", "supply0", "supply1", "tri",
    "tri0", "tri1", "wand", "wor", "integer", "real", "time", "primitive", "macromodule", "module", "begin", "end", "if", "case", "for", "not", "and",
    "or", "nand", "nor", "xor", "xnor", "buf", "bufif0", "bufif1", "notif0", "notif1", "pullup", "pulldown",
];

#[derive(Clone, Debug)]
struct Instance {
    master: String,
    pins: BTreeMap<String, Option<String>>,
}

/// One flat module: its port bits, instances and the nets that join them.
#[derive(Debug)]
struct Netlist {
    module: String,
    ports: BTreeSet<String>,
    instances: BTreeMap<String, Instance>,
    roots: HashMap<String, String>,
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone()).ok_or_else(|| anyhow!("the text ends before endmodule"))?;
        self.at += 1;
        Ok(token)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn symbol(&mut self, expected: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Symbol(found) if found == expected => Ok(()),
            other => bail!("line {line}: expected '{expected}', found {}", shown(&other)),
        }
    }

    fn name(&mut self, what: &str) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Name(name) => Ok(name),
            other => bail!("line {line}: expected {what}, found {}", shown(&other)),
        }
    }

    fn number(&mut self) -> Result<i64> {
        let line = self.line();
        match self.next()? {
            Token::Number(text) => text.parse().map_err(|_| anyhow!("line {line}: '{text}' is not a plain index")),
            other => bail!("line {line}: expected an index, found {}", shown(&other)),
        }
    }

    fn takes(&mut self, symbol: char) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol)) {
            self.at += 1;
            true
        } else {
            false
        }
    }

    /// Reads `[msb:lsb]` when it follows.
    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.takes('[') {
            return Ok(None);
        }
        let msb = self.number()?;
        self.symbol(':')?;
        let lsb = self.number()?;
        self.symbol(']')?;
        Ok(Some((msb, lsb)))
    }
}

fn shown(token: &Token) -> String {
    match token {
        Token::Name(name) => format!("'{name}'"),
        Token::Number(text) => format!("'{text}'"),
        Token::Symbol(symbol) => format!("'{symbol}'"),
    }
}

fn bits(name: &str, range: Option<(i64, i64)>) -> Vec<String> {
    match range {
        None => vec![name.to_string()],
        Some((msb, lsb)) => {
            let (low, high) = (msb.min(lsb), msb.max(lsb));
            (low..=high).map(|index| format!("{name}[{index}]")).collect()
        }
    }
}

/// Writes a 1-bit constant as 1'b0 or 1'b1, whatever size and base the file used.
fn constant(text: &str, line: usize) -> Result<String> {
    let lower = text.to_ascii_lowercase();
    let Some((_, value)) = lower.split_once('\'') else { bail!("line {line}: a bare number {text} is not a net") };
    let digits = value.trim_start_matches(['b', 'h', 'o', 'd']).trim_start_matches('0');
    match digits {
        "" => Ok("1'b0".into()),
        "1" => Ok("1'b1".into()),
        _ => bail!("line {line}: constant {text} is not one bit"),
    }
}

impl Netlist {
    fn parse(text: &str) -> Result<Netlist> {
        let mut parser = Parser { tokens: lex_verilog(text)?, at: 0 };
        if parser.tokens.is_empty() {
            bail!("no module");
        }
        match parser.next()? {
            Token::Name(word) if word == "module" => {}
            other => bail!("line 1: expected module, found {}", shown(&other)),
        }
        let module = parser.name("a module name")?;
        let mut declared: HashMap<String, Option<(i64, i64)>> = HashMap::new();
        let mut header: Vec<String> = Vec::new();
        let mut ports: BTreeSet<String> = BTreeSet::new();
        let mut instances: BTreeMap<String, Instance> = BTreeMap::new();
        let mut joins: Vec<(String, String)> = Vec::new();
        let directions = ["input", "output", "inout"];

        // read the port list, plain or with directions
        if parser.takes('(') && !parser.takes(')') {
            let mut carried = None;
            loop {
                let line = parser.line();
                let mut name = parser.name("a port")?;
                if directions.contains(&name.as_str()) {
                    if matches!(parser.peek(), Some(Token::Name(kind)) if kind == "wire") {
                        parser.at += 1;
                    }
                    carried = Some(parser.range()?);
                    name = parser.name("a port name")?;
                }

                // give a bare name after a declared port that port's direction and range
                if let Some(range) = carried {
                    if declared.insert(name.clone(), range).is_some() {
                        bail!("line {line}: port {name} is declared twice");
                    }
                    ports.extend(bits(&name, range));
                }
                header.push(name);
                if parser.takes(')') {
                    break;
                }
                parser.symbol(',')?;
            }
        }
        parser.symbol(';')?;

        // read the module items
        loop {
            let line = parser.line();
            let word = parser.name("a declaration, an assign, an instance or endmodule")?;
            match word.as_str() {
                "endmodule" => break,
                "input" | "output" | "inout" | "wire" => {
                    if matches!(parser.peek(), Some(Token::Name(kind)) if kind == "wire" || kind == "reg") {
                        let kind = parser.name("wire")?;
                        if kind == "reg" {
                            bail!("line {line}: unsupported construct 'reg'");
                        }
                    }
                    let range = parser.range()?;
                    loop {
                        let name = parser.name("a name")?;
                        let is_port = word != "wire";
                        if is_port && !header.contains(&name) {
                            bail!("line {line}: {name} is declared {word} but is not in the port list");
                        }
                        if is_port && ports.iter().any(|bit| bit == &name || bit.starts_with(&format!("{name}["))) {
                            bail!("line {line}: port {name} is declared twice");
                        }
                        if declared.get(&name).is_some_and(|earlier| *earlier != range) {
                            bail!("line {line}: {name} is declared twice with different ranges");
                        }
                        declared.insert(name.clone(), range);
                        if is_port {
                            ports.extend(bits(&name, range));
                        }
                        if parser.takes('=') {
                            bail!("line {line}: a net declaration with an assignment is not supported");
                        }
                        if parser.takes(';') {
                            break;
                        }
                        parser.symbol(',')?;
                    }
                }
                "assign" => loop {
                    let left = reference(&mut parser, &declared)?.with_context(|| format!("line {line}: assign to nothing"))?;
                    parser.symbol('=')?;
                    let right = reference(&mut parser, &declared)?.with_context(|| format!("line {line}: assign from nothing"))?;
                    joins.push((left, right));
                    if parser.takes(';') {
                        break;
                    }
                    parser.symbol(',')?;
                },
                keyword if UNSUPPORTED.contains(&keyword) => bail!("line {line}: unsupported construct '{keyword}'"),
                master => {
                    if parser.takes('#') {
                        bail!("line {line}: instance parameters are not supported");
                    }
                    let name = parser.name("an instance name")?;
                    if matches!(parser.peek(), Some(Token::Symbol('['))) {
                        bail!("line {line}: instance arrays are not supported");
                    }
                    parser.symbol('(')?;
                    let mut pins = BTreeMap::new();
                    if !parser.takes(')') {
                        loop {
                            let pin_line = parser.line();
                            if !parser.takes('.') {
                                bail!("line {pin_line}: instance {name} connects by position, which is not supported");
                            }
                            let pin = parser.name("a pin name")?;
                            parser.symbol('(')?;
                            let net = if parser.takes(')') {
                                None
                            } else {
                                let net = reference(&mut parser, &declared)?;
                                parser.symbol(')')?;
                                net
                            };
                            if pins.insert(pin.clone(), net).is_some() {
                                bail!("line {pin_line}: instance {name} connects pin {pin} twice");
                            }
                            if parser.takes(')') {
                                break;
                            }
                            parser.symbol(',')?;
                        }
                    }
                    if parser.takes(',') {
                        bail!("line {line}: several instances in one statement are not supported");
                    }
                    parser.symbol(';')?;
                    if instances.insert(name.clone(), Instance { master: master.to_string(), pins }).is_some() {
                        bail!("line {line}: instance {name} appears twice");
                    }
                }
            }
        }
        if parser.at < parser.tokens.len() {
            bail!("line {}: text after endmodule (a second module is not supported)", parser.line());
        }
        for name in &header {
            if !ports.iter().any(|bit| bit == name || bit.starts_with(&format!("{name}["))) {
                bail!("port {name} has no direction");
            }
        }

        // join the nets that assigns tie together
        let mut parent: HashMap<String, String> = HashMap::new();
        fn root(parent: &mut HashMap<String, String>, node: &str) -> String {
            let mut current = node.to_string();
            while let Some(up) = parent.get(&current) {
                if *up == current {
                    break;
                }
                current = up.clone();
            }
            parent.insert(node.to_string(), current.clone());
            current
        }
        let mut nodes: BTreeSet<String> = ports.iter().cloned().collect();
        nodes.extend(instances.values().flat_map(|instance| instance.pins.values().flatten().cloned()));
        nodes.extend(joins.iter().flat_map(|(left, right)| [left.clone(), right.clone()]));
        for node in &nodes {
            parent.insert(node.clone(), node.clone());
        }
        for (left, right) in &joins {
            let (left, right) = (root(&mut parent, left), root(&mut parent, right));
            if left == right {
                continue;
            }
            // keep a port or the smaller name as the group's name
            let rank = |name: &String| (!ports.contains(name), name.clone());
            if rank(&left) <= rank(&right) {
                parent.insert(right, left);
            } else {
                parent.insert(left, right);
            }
        }
        let roots = nodes.iter().map(|node| (node.clone(), root(&mut parent, node))).collect();
        Ok(Netlist { module, ports, instances, roots })
    }

    /// The group of every pin, port and constant, in the form instance.pin, "port NAME" or "constant 1'b0".
    fn endpoints(&self) -> BTreeMap<String, Option<String>> {
        let mut map = BTreeMap::new();
        for port in &self.ports {
            map.insert(format!("port {port}"), Some(self.roots[port].clone()));
        }
        for value in ["1'b0", "1'b1"] {
            if let Some(root) = self.roots.get(value) {
                map.insert(format!("constant {value}"), Some(root.clone()));
            }
        }
        for (name, instance) in &self.instances {
            for (pin, net) in &instance.pins {
                map.insert(format!("{name}.{pin}"), net.as_ref().map(|net| self.roots[net].clone()));
            }
        }
        map
    }
}

/// Reads a net reference: a name, one bit of a vector, a constant, or nothing.
fn reference(parser: &mut Parser, declared: &HashMap<String, Option<(i64, i64)>>) -> Result<Option<String>> {
    let line = parser.line();
    match parser.next()? {
        Token::Name(name) => {
            let range = declared.get(&name).copied().flatten();
            if parser.takes('[') {
                let index = parser.number()?;
                if parser.takes(':') {
                    bail!("line {line}: part select of {name} is not supported");
                }
                parser.symbol(']')?;
                let Some((msb, lsb)) = range else { bail!("line {line}: {name} is not a declared vector") };
                if index < msb.min(lsb) || index > msb.max(lsb) {
                    bail!("line {line}: {name}[{index}] is outside [{msb}:{lsb}]");
                }
                Ok(Some(format!("{name}[{index}]")))
            } else if range.is_some() {
                bail!("line {line}: vector {name} is connected whole, which is not supported");
            } else {
                Ok(Some(name))
            }
        }
        Token::Number(text) => Ok(Some(constant(&text, line)?)),
        Token::Symbol('{') => bail!("line {line}: concatenations are not supported"),
        other => bail!("line {line}: expected a net, found {}", shown(&other)),
    }
}

fn compare(intended: &Netlist, last: &Netlist, allowed: &BTreeSet<String>) -> Result<Outcome> {
    if intended.instances.is_empty() {
        bail!("the intended netlist has no instances, so there is nothing to compare");
    }
    let mut problems = Vec::new();

    // compare the ports and the module
    if intended.module != last.module {
        problems.push(format!("module: the final netlist holds module {}, the intended one {}", last.module, intended.module));
    }
    for port in intended.ports.difference(&last.ports) {
        problems.push(format!("missing: port {port} is not in the final netlist"));
    }
    for port in last.ports.difference(&intended.ports) {
        problems.push(format!("added: port {port} is not in the intended netlist"));
    }

    // compare instances and masters
    let mut common = BTreeSet::new();
    for (name, instance) in &intended.instances {
        match last.instances.get(name) {
            None => problems.push(format!("missing: instance {name} ({}) is not in the final netlist", instance.master)),
            Some(other) => {
                if other.master != instance.master {
                    problems.push(format!("master: instance {name} is {} in the final netlist, {} in the intended one", other.master, instance.master));
                }
                common.insert(name.clone());
            }
        }
    }
    let mut fill = 0;
    for (name, instance) in &last.instances {
        if intended.instances.contains_key(name) {
            continue;
        }
        if allowed.contains(&instance.master) {
            fill += 1;
        } else {
            problems.push(format!("added: instance {name} ({}) is not in the intended netlist", instance.master));
        }
    }

    // label every pin and port that both netlists have with its net in each
    let (intended_ends, final_ends) = (intended.endpoints(), last.endpoints());
    let shared = |end: &String| match end.strip_prefix("port ") {
        Some(port) => intended.ports.contains(port) && last.ports.contains(port),
        None => end.starts_with("constant ") || common.contains(end.split_once('.').map_or("", |(name, _)| name)),
    };
    let keys: BTreeSet<&String> = intended_ends.keys().chain(final_ends.keys()).filter(|end| shared(end)).collect();
    let label = |ends: &BTreeMap<String, Option<String>>, end: &String| match ends.get(end) {
        Some(Some(net)) => net.clone(),
        _ => format!("unconnected {end}"),
    };
    let mut by_intended: BTreeMap<String, BTreeMap<String, Vec<String>>> = BTreeMap::new();
    let mut by_final: BTreeMap<String, BTreeMap<String, Vec<String>>> = BTreeMap::new();
    for end in &keys {
        let (before, after) = (label(&intended_ends, end), label(&final_ends, end));
        by_intended.entry(before.clone()).or_default().entry(after.clone()).or_default().push(end.to_string());
        by_final.entry(after).or_default().entry(before).or_default().push(end.to_string());
    }
    let list = |groups: &BTreeMap<String, Vec<String>>| groups.iter().map(|(net, ends)| format!("{net} ({})", ends.join(", "))).collect::<Vec<_>>().join(", ");
    for (net, groups) in &by_intended {
        if groups.len() > 1 {
            problems.push(format!("wiring: intended net {net} is split in the final netlist into {}", list(groups)));
        }
    }
    for (net, groups) in &by_final {
        if groups.len() > 1 {
            problems.push(format!("wiring: final net {net} joins intended nets {}", list(groups)));
        }
    }

    let nets = by_intended.values().filter(|groups| groups.values().map(Vec::len).sum::<usize>() > 1).count();
    let mut lines = vec![format!("compared {} instances and {} nets", common.len(), nets)];
    if fill > 0 {
        lines.push(format!("allowed instances in the final netlist: {fill} (masters {})", allowed.iter().cloned().collect::<Vec<_>>().join(", ")));
    }
    Ok(Outcome { lines, problems })
}

// Pin-access check

fn access_command(args: &[String]) -> Result<()> {
    let mut def = None;
    let mut lefs: Vec<PathBuf> = Vec::new();
    let mut tech_lef = None;
    let mut pitch = "0.48".to_string();
    let mut offset = "0".to_string();
    let mut misses = None;
    let mut at = 0;
    while at < args.len() {
        let word = args[at].as_str();
        let value = args.get(at + 1).cloned().with_context(|| format!("{word} needs a value"));
        at += 2;
        match word {
            "--def" => def = Some(PathBuf::from(value?)),
            "--tech-lef" => tech_lef = Some(PathBuf::from(value?)),
            "--track-pitch" => pitch = value?,
            "--track-offset" => offset = value?,
            "--misses" => misses = Some(PathBuf::from(value?)),
            "--lef" => {
                // take every file up to the next option
                at -= 1;
                let start = at;
                while at < args.len() && !args[at].starts_with("--") {
                    lefs.push(PathBuf::from(&args[at]));
                    at += 1;
                }
                if at == start {
                    bail!("--lef needs at least one file");
                }
            }
            other => bail!("unknown argument {other}\n{USAGE}"),
        }
    }
    let def = def.context("egret block access needs --def")?;
    if lefs.is_empty() {
        bail!("egret block access needs --lef with the egret cell LEF files");
    }
    let tracks = TrackOption { pitch, offset };
    let outcome = check_access_files(&def, &lefs, tech_lef.as_deref(), &tracks).and_then(|outcome| match &misses {
        Some(path) => Ok(apply_misses(outcome, &read_misses(path)?, path)),
        None => Ok(outcome),
    });
    finish("access", outcome)
}

/// An off-track access point that is known and listed, with its reason.
#[derive(Debug, Clone)]
struct Miss {
    instance: String,
    pin: String,
    reason: String,
}

fn read_misses(path: &Path) -> Result<Vec<Miss>> {
    let text = read_input(path)?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))?;
    let entries = table.get("miss").and_then(|value| value.as_array()).with_context(|| format!("{} has no [[miss]]", path.display()))?;
    entries
        .iter()
        .map(|entry| {
            let field = |key: &str| entry.get(key).and_then(|value| value.as_str()).map(str::to_string).with_context(|| format!("{}: a [[miss]] has no {key}", path.display()));
            Ok(Miss { instance: field("instance")?, pin: field("pin")?, reason: field("reason")? })
        })
        .collect()
}

/// Turns each listed off-track point into a listed miss, and fails a listed miss that no longer misses.
fn apply_misses(outcome: Outcome, misses: &[Miss], path: &Path) -> Outcome {
    let Outcome { mut lines, problems } = outcome;
    let mut left = Vec::new();
    let mut used = vec![false; misses.len()];
    for problem in problems {
        let listed = misses.iter().position(|miss| problem.starts_with(&format!("off track: {} (", miss.instance)) && problem.contains(&format!(" pin {} has its Via1", miss.pin)));
        match listed {
            Some(index) => {
                used[index] = true;
                lines.push(format!("listed miss: {problem} ({})", misses[index].reason));
            }
            None => left.push(problem),
        }
    }
    for (miss, used) in misses.iter().zip(used) {
        if !used {
            left.push(format!("listed miss {} pin {} is no longer off track: remove it from {}", miss.instance, miss.pin, path.display()));
        }
    }
    Outcome { lines, problems: left }
}

/// The block's Metal2 tracks as the options give them, in um.
struct TrackOption {
    pitch: String,
    offset: String,
}

fn check_access_files(def_path: &Path, lef_paths: &[PathBuf], tech_lef: Option<&Path>, tracks: &TrackOption) -> Result<Outcome> {
    let def_text = read_input(def_path)?;
    let def = Def::parse(&def_text).with_context(|| format!("cannot parse {}", def_path.display()))?;
    let mut cells = Lef::default();
    for path in lef_paths {
        let text = read_input(path)?;
        let lef = Lef::parse(&text, def.units).with_context(|| format!("cannot parse {}", path.display()))?;
        cells.merge(lef).with_context(|| format!("in {}", path.display()))?;
    }
    if cells.macros.is_empty() {
        bail!("no egret macro in {}", lef_paths.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "));
    }
    let mut vias = cells.vias.clone();
    if let Some(path) = tech_lef {
        let text = read_input(path)?;
        let lef = Lef::parse(&text, def.units).with_context(|| format!("cannot parse {}", path.display()))?;
        vias.extend(lef.vias);
    }
    let pitch = scaled(&tracks.pitch, def.units).with_context(|| format!("--track-pitch {} is not a length on the DEF's grid", tracks.pitch))?;
    let offset = scaled(&tracks.offset, def.units).with_context(|| format!("--track-offset {} is not a length on the DEF's grid", tracks.offset))?;
    if pitch <= 0 {
        bail!("--track-pitch must be positive");
    }
    let mut outcome = check_access(&def, &cells.macros, &vias, pitch, offset)?;
    outcome.lines.insert(0, format!("read {} ({} units a um) and {} LEF files", def_path.display(), def.units, lef_paths.len() + tech_lef.iter().count()));
    Ok(outcome)
}

/// Parses a decimal length in um into database units, refusing one that is off the grid.
fn scaled(text: &str, units: i64) -> Result<i64> {
    let (negative, digits) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text.strip_prefix('+').unwrap_or(text)),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    let plain = |part: &str| part.chars().all(|c| c.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !plain(whole) || !plain(fraction) || fraction.len() > 12 {
        bail!("'{text}' is not a decimal number");
    }
    let whole: i128 = if whole.is_empty() { 0 } else { whole.parse()? };
    let fraction_value: i128 = if fraction.is_empty() { 0 } else { fraction.parse()? };
    let scale = 10i128.pow(fraction.len() as u32);
    let numerator = (whole * scale + fraction_value) * units as i128;
    if numerator % scale != 0 {
        bail!("{text} um is not a whole number of units at {units} units a um");
    }
    let value = i64::try_from(numerator / scale)?;
    Ok(if negative { -value } else { value })
}

/// Prints a doubled database length in um.
fn um(doubled: i64, units: i64) -> String {
    let text = format!("{:.5}", doubled as f64 / 2.0 / units as f64);
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" { "0".into() } else { text }
}

/// Whitespace-separated words of a LEF or DEF file with their line numbers, without comments.
struct Words {
    words: Vec<(String, usize)>,
    at: usize,
}

impl Words {
    fn new(text: &str) -> Result<Words> {
        let mut words = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let mut rest = line;
            loop {
                rest = rest.trim_start();
                if rest.is_empty() || rest.starts_with('#') {
                    break;
                }
                if let Some(quoted) = rest.strip_prefix('"') {
                    let Some(end) = quoted.find('"') else { bail!("line {}: unterminated string", index + 1) };
                    words.push((format!("\"{}\"", &quoted[..end]), index + 1));
                    rest = &quoted[end + 1..];
                } else {
                    let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
                    words.push((rest[..end].to_string(), index + 1));
                    rest = &rest[end..];
                }
            }
        }
        Ok(Words { words, at: 0 })
    }

    fn line(&self) -> usize {
        self.words.get(self.at).or(self.words.last()).map_or(0, |(_, line)| *line)
    }

    fn done(&self) -> bool {
        self.at >= self.words.len()
    }

    fn next(&mut self) -> Result<String> {
        let word = self.words.get(self.at).map(|(word, _)| word.clone()).ok_or_else(|| anyhow!("the file ends early"))?;
        self.at += 1;
        Ok(word)
    }

    fn peek(&self) -> Option<&str> {
        self.words.get(self.at).map(|(word, _)| word.as_str())
    }

    fn expect(&mut self, expected: &str) -> Result<()> {
        let line = self.line();
        let word = self.next()?;
        if !word.eq_ignore_ascii_case(expected) {
            bail!("line {line}: expected {expected}, found '{word}'");
        }
        Ok(())
    }

    fn integer(&mut self) -> Result<i64> {
        let line = self.line();
        let word = self.next()?;
        word.parse().map_err(|_| anyhow!("line {line}: '{word}' is not a whole number"))
    }

    fn length(&mut self, units: i64) -> Result<i64> {
        let line = self.line();
        let word = self.next()?;
        scaled(&word, units).with_context(|| format!("line {line}"))
    }

    fn point(&mut self) -> Result<(i64, i64)> {
        self.expect("(")?;
        let point = (self.integer()?, self.integer()?);
        self.expect(")")?;
        Ok(point)
    }

    fn skip_statement(&mut self) -> Result<()> {
        while self.next()? != ";" {}
        Ok(())
    }

    /// Skips to `END name`.
    fn skip_block(&mut self, name: &str) -> Result<()> {
        let start = self.line();
        loop {
            let word = self.next().with_context(|| format!("line {start}: no END {name}"))?;
            if word.eq_ignore_ascii_case("END") && self.peek().is_some_and(|next| next.eq_ignore_ascii_case(name)) {
                self.at += 1;
                return Ok(());
            }
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Orient {
    N,
    S,
    FN,
    FS,
}

fn orient(word: &str, line: usize) -> Result<Orient> {
    match word {
        "N" => Ok(Orient::N),
        "S" => Ok(Orient::S),
        "FN" => Ok(Orient::FN),
        "FS" => Ok(Orient::FS),
        "E" | "W" | "FE" | "FW" => bail!("line {line}: orientation {word} is not supported"),
        other => bail!("line {line}: '{other}' is not an orientation"),
    }
}

/// Holds a point given in doubled units, edges included.
fn holds(shape: &Rect, (x, y): (i64, i64)) -> bool {
    2 * shape.x0 <= x && x <= 2 * shape.x1 && 2 * shape.y0 <= y && y <= 2 * shape.y1
}

#[derive(Clone, Debug, PartialEq)]
enum PinUse {
    Signal,
    Supply,
}

#[derive(Clone, Debug)]
struct Pin {
    name: String,
    usage: PinUse,
    metal1: Vec<Rect>,
    other_layers: BTreeSet<String>,
    unsupported: Option<String>,
}

#[derive(Clone, Debug)]
struct Macro {
    name: String,
    width: i64,
    height: i64,
    origin: (i64, i64),
    pins: Vec<Pin>,
}

/// A via's shapes by layer, in database units relative to its origin.
#[derive(Clone, Debug, Default)]
struct Via {
    shapes: Vec<(String, Rect)>,
    cuts: Vec<(i64, i64)>,
    layers: BTreeSet<String>,
    unsupported: Option<String>,
}

impl Via {
    fn joins_metal1_metal2(&self) -> bool {
        self.layers.contains("Metal1") && self.layers.contains("Metal2")
    }

    /// Cut centres in doubled units, from the shapes on the layer between Metal1 and Metal2.
    fn cut_centres(&self) -> Vec<(i64, i64)> {
        if !self.cuts.is_empty() {
            return self.cuts.clone();
        }
        self.shapes.iter().filter(|(layer, _)| layer != "Metal1" && layer != "Metal2").map(|(_, shape)| (shape.x0 + shape.x1, shape.y0 + shape.y1)).collect()
    }
}

#[derive(Default)]
struct Lef {
    macros: BTreeMap<String, Macro>,
    vias: HashMap<String, Via>,
}

impl Lef {
    fn merge(&mut self, other: Lef) -> Result<()> {
        for (name, cell) in other.macros {
            if self.macros.insert(name.clone(), cell).is_some() {
                bail!("MACRO {name} is given twice");
            }
        }
        self.vias.extend(other.vias);
        Ok(())
    }

    fn parse(text: &str, units: i64) -> Result<Lef> {
        let mut words = Words::new(text)?;
        let mut lef = Lef::default();
        while !words.done() {
            let line = words.line();
            let keyword = words.next()?.to_ascii_uppercase();
            match keyword.as_str() {
                "VERSION" | "BUSBITCHARS" | "DIVIDERCHAR" | "NAMESCASESENSITIVE" | "NOWIREEXTENSIONATPIN" | "MANUFACTURINGGRID" | "CLEARANCEMEASURE"
                | "USEMINSPACING" | "FIXEDMASK" | "MAXVIASTACK" => words.skip_statement()?,
                "UNITS" | "PROPERTYDEFINITIONS" | "SPACING" => words.skip_block(&keyword)?,
                "BEGINEXT" => while words.next()? != "ENDEXT" {},
                "LAYER" | "VIARULE" | "SITE" | "NONDEFAULTRULE" | "ARRAY" => {
                    let name = words.next()?;
                    words.skip_block(&name)?;
                }
                "VIA" => {
                    let name = words.next()?;
                    let via = parse_lef_via(&mut words, &name, units)?;
                    lef.vias.insert(name, via);
                }
                "MACRO" => {
                    let name = words.next()?;
                    let cell = parse_macro(&mut words, &name, units).with_context(|| format!("MACRO {name}"))?;
                    if lef.macros.insert(name.clone(), cell).is_some() {
                        bail!("MACRO {name} appears twice");
                    }
                }
                "END" => {
                    words.expect("LIBRARY")?;
                    if !words.done() {
                        bail!("line {}: text after END LIBRARY", words.line());
                    }
                }
                other => bail!("line {line}: unknown LEF statement '{other}'"),
            }
        }
        Ok(lef)
    }
}

fn parse_lef_via(words: &mut Words, name: &str, units: i64) -> Result<Via> {
    let mut via = Via::default();
    if matches!(words.peek(), Some("DEFAULT") | Some("GENERATED")) {
        words.at += 1;
    }
    let mut layer = String::new();
    loop {
        let line = words.line();
        let keyword = words.next()?.to_ascii_uppercase();
        match keyword.as_str() {
            "END" => {
                let end = words.next()?;
                if end != name {
                    bail!("line {line}: VIA {name} ends with END {end}");
                }
                return Ok(via);
            }
            "LAYER" => {
                layer = words.next()?;
                via.layers.insert(layer.clone());
                words.skip_statement()?;
            }
            "RECT" => {
                if words.peek() == Some("MASK") {
                    words.at += 2;
                }
                let values = [words.length(units)?, words.length(units)?, words.length(units)?, words.length(units)?];
                words.expect(";")?;
                if layer.is_empty() {
                    bail!("line {line}: RECT before any LAYER in VIA {name}");
                }
                via.shapes.push((layer.clone(), Rect::new(values[0], values[1], values[2], values[3])));
            }
            "POLYGON" | "VIARULE" => {
                via.unsupported = Some(format!("VIA {name} uses {keyword}, which is not supported"));
                words.skip_statement()?;
            }
            _ => words.skip_statement()?,
        }
    }
}

fn parse_macro(words: &mut Words, name: &str, units: i64) -> Result<Macro> {
    let mut cell = Macro { name: name.to_string(), width: 0, height: 0, origin: (0, 0), pins: Vec::new() };
    let mut sized = false;
    loop {
        let line = words.line();
        let keyword = words.next()?;
        match keyword.as_str() {
            "END" => {
                let end = words.next()?;
                if end != name {
                    bail!("line {line}: expected END {name}, found END {end}");
                }
                if !sized {
                    bail!("no SIZE");
                }
                return Ok(cell);
            }
            "SIZE" => {
                cell.width = words.length(units)?;
                words.expect("BY")?;
                cell.height = words.length(units)?;
                words.expect(";")?;
                sized = true;
            }
            "ORIGIN" => {
                cell.origin = (words.length(units)?, words.length(units)?);
                words.expect(";")?;
            }
            "PIN" => {
                let pin = words.next()?;
                cell.pins.push(parse_pin(words, &pin, units).with_context(|| format!("PIN {pin}"))?);
            }
            "OBS" => while words.next()? != "END" {},
            "CLASS" | "FOREIGN" | "SYMMETRY" | "SITE" | "SOURCE" | "EEQ" | "LEQ" | "PROPERTY" | "FIXEDMASK" => words.skip_statement()?,
            other => bail!("line {line}: unknown MACRO statement '{other}'"),
        }
    }
}

fn parse_pin(words: &mut Words, name: &str, units: i64) -> Result<Pin> {
    let mut pin = Pin { name: name.to_string(), usage: PinUse::Signal, metal1: Vec::new(), other_layers: BTreeSet::new(), unsupported: None };
    loop {
        let line = words.line();
        let keyword = words.next()?;
        match keyword.as_str() {
            "END" => {
                let end = words.next()?;
                if end != name {
                    bail!("line {line}: expected END {name}, found END {end}");
                }
                return Ok(pin);
            }
            "USE" => {
                let usage = words.next()?;
                pin.usage = match usage.as_str() {
                    "POWER" | "GROUND" => PinUse::Supply,
                    "SIGNAL" | "ANALOG" | "CLOCK" | "SCAN" | "TIEOFF" => PinUse::Signal,
                    other => bail!("line {line}: unknown USE {other}"),
                };
                words.expect(";")?;
            }
            "PORT" => {
                let mut layer = String::new();
                loop {
                    let line = words.line();
                    let keyword = words.next()?;
                    match keyword.as_str() {
                        "END" => break,
                        "LAYER" => {
                            layer = words.next()?;
                            words.skip_statement()?;
                        }
                        "RECT" => {
                            if words.peek() == Some("MASK") {
                                words.at += 2;
                            }
                            let values = [words.length(units)?, words.length(units)?, words.length(units)?, words.length(units)?];
                            words.expect(";")?;
                            match layer.as_str() {
                                "" => bail!("line {line}: RECT before any LAYER"),
                                "Metal1" => pin.metal1.push(Rect::new(values[0], values[1], values[2], values[3])),
                                other => {
                                    pin.other_layers.insert(other.to_string());
                                }
                            }
                        }
                        "POLYGON" | "VIA" => {
                            pin.unsupported = Some(format!("a PORT {keyword} at line {line}"));
                            words.skip_statement()?;
                        }
                        "CLASS" | "WIDTH" => words.skip_statement()?,
                        other => bail!("line {line}: unknown PORT statement '{other}'"),
                    }
                }
            }
            "DIRECTION" | "SHAPE" | "TAPERRULE" | "NETEXPR" | "SUPPLYSENSITIVITY" | "GROUNDSENSITIVITY" | "MUSTJOIN" | "PROPERTY" => words.skip_statement()?,
            antenna if antenna.starts_with("ANTENNA") => words.skip_statement()?,
            other => bail!("line {line}: unknown PIN statement '{other}'"),
        }
    }
}

#[derive(Debug)]
struct Component {
    name: String,
    master: String,
    place: Option<((i64, i64), Orient)>,
}

/// A via of the routed wiring at its point, in database units, with None for a quarter turn.
#[derive(Debug)]
struct WiringVia {
    name: String,
    at: (i64, i64),
    orient: Option<Orient>,
    line: usize,
}

#[derive(Debug, Default)]
struct Net {
    name: String,
    pins: Vec<(String, String)>,
    vias: Vec<WiringVia>,
}

/// One TRACKS X pattern of Metal2.
#[derive(Clone, Copy, Debug)]
struct Tracks {
    start: i64,
    count: i64,
    step: i64,
}

#[derive(Debug)]
struct Def {
    units: i64,
    die_x0: i64,
    tracks: Vec<Tracks>,
    vias: HashMap<String, Via>,
    components: Vec<Component>,
    nets: Vec<Net>,
}

impl Def {
    fn parse(text: &str) -> Result<Def> {
        let mut words = Words::new(text)?;
        let mut units = None;
        let mut die = None;
        let mut tracks = Vec::new();
        let mut vias = HashMap::new();
        let mut components = None;
        let mut nets = None;
        let mut ended = false;
        while !words.done() {
            if ended {
                bail!("line {}: text after END DESIGN", words.line());
            }
            let line = words.line();
            let keyword = words.next()?;
            match keyword.as_str() {
                "VERSION" | "DIVIDERCHAR" | "BUSBITCHARS" | "DESIGN" | "TECHNOLOGY" | "NAMESCASESENSITIVE" | "HISTORY" | "ROW" | "GCELLGRID"
                | "COMPONENTMASKSHIFT" => words.skip_statement()?,
                "PROPERTYDEFINITIONS" | "NONDEFAULTRULES" | "REGIONS" | "PINS" | "PINPROPERTIES" | "BLOCKAGES" | "SPECIALNETS" | "GROUPS"
                | "SCANCHAINS" | "FILLS" | "STYLES" | "SLOTS" => words.skip_block(&keyword)?,
                "UNITS" => {
                    words.expect("DISTANCE")?;
                    words.expect("MICRONS")?;
                    let value = words.integer()?;
                    if value <= 0 {
                        bail!("line {line}: {value} units a um");
                    }
                    units = Some(value);
                    words.expect(";")?;
                }
                "DIEAREA" => {
                    let mut points = Vec::new();
                    while words.peek() == Some("(") {
                        points.push(words.point()?);
                    }
                    words.expect(";")?;
                    if points.len() < 2 {
                        bail!("line {line}: DIEAREA needs at least two points");
                    }
                    die = points.iter().map(|point| point.0).min();
                }
                "TRACKS" => {
                    let axis = words.next()?;
                    let start = words.integer()?;
                    words.expect("DO")?;
                    let count = words.integer()?;
                    words.expect("STEP")?;
                    let step = words.integer()?;
                    let mut layers = Vec::new();
                    loop {
                        match words.next()?.as_str() {
                            ";" => break,
                            "MASK" => {
                                words.next()?;
                                if words.peek() == Some("SAMEMASK") {
                                    words.at += 1;
                                }
                            }
                            "LAYER" => {
                                while !matches!(words.peek(), Some(";") | Some("MASK") | None) {
                                    layers.push(words.next()?);
                                }
                            }
                            other => bail!("line {line}: cannot read TRACKS at '{other}'"),
                        }
                    }
                    if !["X", "Y"].contains(&axis.as_str()) || step <= 0 || count <= 0 {
                        bail!("line {line}: cannot read TRACKS {axis} {start} DO {count} STEP {step}");
                    }
                    if axis == "X" && layers.iter().any(|layer| layer == "Metal2") {
                        tracks.push(Tracks { start, count, step });
                    }
                }
                "VIAS" => {
                    words.integer()?;
                    words.expect(";")?;
                    while words.peek() == Some("-") {
                        words.at += 1;
                        let name = words.next()?;
                        let via = parse_def_via(&mut words).with_context(|| format!("via {name}"))?;
                        vias.insert(name, via);
                    }
                    words.expect("END")?;
                    words.expect("VIAS")?;
                }
                "COMPONENTS" => components = Some(parse_components(&mut words)?),
                "NETS" => nets = Some(parse_nets(&mut words)?),
                "END" => {
                    words.expect("DESIGN")?;
                    ended = true;
                }
                other => bail!("line {line}: unknown DEF statement '{other}'"),
            }
        }
        if !ended {
            bail!("no END DESIGN (the file is cut short)");
        }
        Ok(Def {
            units: units.context("no UNITS DISTANCE MICRONS")?,
            die_x0: die.context("no DIEAREA")?,
            tracks,
            vias,
            components: components.context("no COMPONENTS section")?,
            nets: nets.context("no NETS section")?,
        })
    }
}

fn parse_def_via(words: &mut Words) -> Result<Via> {
    let mut via = Via::default();
    let mut cut_size = None;
    let mut spacing = (0, 0);
    let mut rows_columns = (1, 1);
    let mut origin = (0, 0);
    let mut rule = false;
    loop {
        let line = words.line();
        match words.next()?.as_str() {
            ";" => break,
            "+" => {}
            "RECT" => {
                let layer = words.next()?;
                if words.peek() == Some("+") {
                    words.at += 1;
                    words.expect("MASK")?;
                    words.next()?;
                }
                let (a, b) = (words.point()?, words.point()?);
                via.layers.insert(layer.clone());
                via.shapes.push((layer, Rect::new(a.0, a.1, b.0, b.1)));
            }
            "VIARULE" => {
                words.next()?;
                rule = true;
            }
            "CUTSIZE" => cut_size = Some((words.integer()?, words.integer()?)),
            "LAYERS" => {
                let (bottom, cut, top) = (words.next()?, words.next()?, words.next()?);
                via.layers.extend([bottom, cut, top]);
            }
            "CUTSPACING" => spacing = (words.integer()?, words.integer()?),
            "ENCLOSURE" | "OFFSET" => {
                for _ in 0..4 {
                    words.integer()?;
                }
            }
            "ROWCOL" => rows_columns = (words.integer()?, words.integer()?),
            "ORIGIN" => origin = (words.integer()?, words.integer()?),
            "PATTERN" | "POLYGON" => {
                via.unsupported = Some(format!("line {line}: a DEF via with PATTERN or POLYGON is not supported"));
                while !matches!(words.peek(), Some("+") | Some(";") | None) {
                    words.at += 1;
                }
            }
            other => bail!("line {line}: cannot read the via at '{other}'"),
        }
    }

    // centre the cut array of a generated via on its origin
    if rule {
        let Some((width, height)) = cut_size else { bail!("a VIARULE via without CUTSIZE") };
        let (rows, columns) = rows_columns;
        if rows <= 0 || columns <= 0 {
            bail!("ROWCOL {rows} {columns}");
        }
        let span_x = columns * width + (columns - 1) * spacing.0;
        let span_y = rows * height + (rows - 1) * spacing.1;
        for row in 0..rows {
            for column in 0..columns {
                let x = 2 * origin.0 - span_x + width + 2 * column * (width + spacing.0);
                let y = 2 * origin.1 - span_y + height + 2 * row * (height + spacing.1);
                via.cuts.push((x, y));
            }
        }
    }
    Ok(via)
}

fn parse_components(words: &mut Words) -> Result<Vec<Component>> {
    let count = words.integer()?;
    words.expect(";")?;
    let mut components = Vec::new();
    while words.peek() == Some("-") {
        words.at += 1;
        let name = words.next()?;
        let master = words.next()?;
        let mut place = None;
        loop {
            let line = words.line();
            match words.next()?.as_str() {
                ";" => break,
                "+" => {
                    let option = words.next()?;
                    match option.as_str() {
                        "PLACED" | "FIXED" | "COVER" => {
                            let point = words.point()?;
                            let line = words.line();
                            place = Some((point, orient(&words.next()?, line)?));
                        }
                        "UNPLACED" => {}
                        _ => {
                            while !matches!(words.peek(), Some("+") | Some(";") | None) {
                                words.at += 1;
                            }
                        }
                    }
                }
                other => bail!("line {line}: cannot read component {name} at '{other}'"),
            }
        }
        components.push(Component { name, master, place });
    }
    words.expect("END")?;
    words.expect("COMPONENTS")?;
    if components.len() as i64 != count {
        bail!("COMPONENTS says {count} and lists {}", components.len());
    }
    Ok(components)
}

fn parse_nets(words: &mut Words) -> Result<Vec<Net>> {
    let count = words.integer()?;
    words.expect(";")?;
    let mut nets = Vec::new();
    while words.peek() == Some("-") {
        words.at += 1;
        let mut net = Net { name: words.next()?, ..Net::default() };

        // read the connections
        while words.peek() == Some("(") {
            words.at += 1;
            let instance = words.next()?;
            let pin = words.next()?;
            while words.next()? != ")" {}
            net.pins.push((instance, pin));
        }

        // read the wiring and skip the other options
        loop {
            let line = words.line();
            match words.next()?.as_str() {
                ";" => break,
                "+" => {
                    let option = words.next()?;
                    match option.as_str() {
                        "ROUTED" | "FIXED" | "COVER" | "NOSHIELD" => parse_wiring(words, &mut net.vias).with_context(|| format!("net {}", net.name))?,
                        "SHIELD" | "SUBNET" => bail!("line {line}: net {} has {option} wiring, which is not supported", net.name),
                        _ => {
                            while !matches!(words.peek(), Some("+") | Some(";") | None) {
                                words.at += 1;
                            }
                        }
                    }
                }
                other => bail!("line {line}: cannot read net {} at '{other}'", net.name),
            }
        }
        nets.push(net);
    }
    words.expect("END")?;
    words.expect("NETS")?;
    if nets.len() as i64 != count {
        bail!("NETS says {count} and lists {}", nets.len());
    }
    Ok(nets)
}

/// Reads one wiring statement up to the next option, keeping its vias.
fn parse_wiring(words: &mut Words, vias: &mut Vec<WiringVia>) -> Result<()> {
    let mut at: Option<(i64, i64)> = None;
    let mut fresh = true;
    loop {
        let line = words.line();
        let Some(word) = words.peek() else { bail!("the file ends inside the wiring") };
        if word == "+" || word == ";" {
            return Ok(());
        }
        let word = words.next()?;
        if fresh {
            // read a layer, then its optional width rule and style
            fresh = false;
            at = None;
            while matches!(words.peek(), Some("TAPER") | Some("TAPERRULE") | Some("STYLE")) {
                if words.next()? != "TAPER" {
                    words.next()?;
                }
            }
            continue;
        }
        match word.as_str() {
            "NEW" => fresh = true,
            "(" => {
                let mut value = |previous: Option<i64>| -> Result<i64> {
                    let line = words.line();
                    let word = words.next()?;
                    if word == "*" {
                        previous.with_context(|| format!("line {line}: '*' with no previous point"))
                    } else {
                        word.parse().map_err(|_| anyhow!("line {line}: '{word}' is not a coordinate"))
                    }
                };
                let x = value(at.map(|point| point.0))?;
                let y = value(at.map(|point| point.1))?;
                if words.peek() != Some(")") {
                    words.integer()?;
                }
                words.expect(")")?;
                at = Some((x, y));
            }
            "MASK" => {
                words.next()?;
            }
            "RECT" => {
                words.expect("(")?;
                for _ in 0..4 {
                    words.integer()?;
                }
                words.expect(")")?;
            }
            "VIRTUAL" => at = Some(words.point()?),
            name => {
                let Some(point) = at else { bail!("line {line}: via {name} has no point") };
                let mut turn = Some(Orient::N);
                if let Some(text) = words.peek().filter(|text| ["N", "S", "E", "W", "FN", "FS", "FE", "FW"].contains(text)) {
                    let text = text.to_string();
                    words.at += 1;
                    turn = orient(&text, line).ok();
                }
                vias.push(WiringVia { name: name.to_string(), at: point, orient: turn, line });
            }
        }
    }
}

/// Single-cut Via1 names of the kit's technology LEF, each with its cut centred on the via's point.
fn single_cut_via1(name: &str) -> bool {
    let Some(rest) = name.strip_prefix("Via1") else { return false };
    let rest = rest.strip_suffix("_s").unwrap_or(rest);
    matches!(rest, "" | "_XX" | "_XY" | "_YX" | "_YY")
}

/// Cut centres of a Via1 relative to its point in doubled units, or None for a via that does not join Metal1 and Metal2.
fn via_cuts(name: &str, orient: Option<Orient>, def_vias: &HashMap<String, Via>, lef_vias: &HashMap<String, Via>, line: usize) -> Result<Option<Vec<(i64, i64)>>> {
    let cuts = match def_vias.get(name).or_else(|| lef_vias.get(name)) {
        Some(via) => {
            if !via.joins_metal1_metal2() {
                return Ok(None);
            }
            if let Some(reason) = &via.unsupported {
                bail!("line {line}: {reason}");
            }
            let cuts = via.cut_centres();
            if cuts.is_empty() {
                bail!("line {line}: via {name} joins Metal1 and Metal2 but has no cut");
            }
            cuts
        }
        None if single_cut_via1(name) => vec![(0, 0)],
        None if name.starts_with("Via1") => bail!("line {line}: via {name} is defined neither in the DEF nor in a LEF given, so its cuts are unknown (give the technology LEF with --tech-lef)"),
        None if ["Via2", "Via3", "Via4", "TopVia1", "TopVia2"].iter().any(|prefix| name.starts_with(prefix)) => return Ok(None),
        None => bail!("line {line}: via {name} is defined neither in the DEF nor in a LEF given"),
    };
    match orient {
        Some(orient) => Ok(Some(cuts.into_iter().map(|(x, y)| turn(orient, (x, y))).collect())),
        None if cuts.iter().all(|&cut| cut == (0, 0)) => Ok(Some(cuts)),
        None => bail!("line {line}: via {name} is turned by a quarter, which is not supported for a via with cuts off its origin"),
    }
}

/// Applies an orientation to an offset from the origin.
fn turn(orient: Orient, (x, y): (i64, i64)) -> (i64, i64) {
    match orient {
        Orient::N => (x, y),
        Orient::S => (-x, -y),
        Orient::FN => (-x, y),
        Orient::FS => (x, -y),
    }
}

/// Places a macro shape at a component's location and orientation.
fn placed(cell: &Macro, ((x, y), orient): ((i64, i64), Orient), shape: &Rect) -> Rect {
    let (ox, oy) = cell.origin;
    let (x0, y0, x1, y1) = (shape.x0 + ox, shape.y0 + oy, shape.x1 + ox, shape.y1 + oy);
    let (w, h) = (cell.width, cell.height);
    match orient {
        Orient::N => Rect::new(x + x0, y + y0, x + x1, y + y1),
        Orient::S => Rect::new(x + w - x0, y + h - y0, x + w - x1, y + h - y1),
        Orient::FN => Rect::new(x + w - x0, y + y0, x + w - x1, y + y1),
        Orient::FS => Rect::new(x + x0, y + h - y0, x + x1, y + h - y1),
    }
}

fn orient_name(orient: Orient) -> &'static str {
    match orient {
        Orient::N => "N",
        Orient::S => "S",
        Orient::FN => "FN",
        Orient::FS => "FS",
    }
}

/// The track pattern that the check holds access points to, in doubled units.
enum Grid {
    Def(Vec<Tracks>),
    Options { origin: i64, pitch: i64 },
}

impl Grid {
    /// Distance in doubled units from x (doubled) to the nearest track.
    fn distance(&self, x: i64) -> i64 {
        match self {
            Grid::Def(patterns) => patterns
                .iter()
                .map(|tracks| {
                    let (start, step) = (2 * tracks.start, 2 * tracks.step);
                    let index = ((x - start) as f64 / step as f64).round() as i64;
                    let index = index.clamp(0, tracks.count - 1);
                    (x - start - index * step).abs()
                })
                .min()
                .unwrap_or(i64::MAX),
            Grid::Options { origin, pitch } => {
                let rest = (x - 2 * origin).rem_euclid(2 * pitch);
                rest.min(2 * pitch - rest)
            }
        }
    }
}

fn check_access(def: &Def, macros: &BTreeMap<String, Macro>, lef_vias: &HashMap<String, Via>, pitch: i64, offset: i64) -> Result<Outcome> {
    let mut lines = Vec::new();
    let mut problems = Vec::new();
    let units = def.units;

    // take the tracks from the DEF and hold them to the options
    let grid = if def.tracks.is_empty() {
        lines.push(format!("Metal2 tracks: no TRACKS X for Metal2 in the DEF, so x = {} + {} + k * {} um from the options", um(2 * def.die_x0, units), um(2 * offset, units), um(2 * pitch, units)));
        Grid::Options { origin: def.die_x0 + offset, pitch }
    } else {
        for tracks in &def.tracks {
            lines.push(format!("Metal2 tracks: TRACKS X {} DO {} STEP {} from the DEF", tracks.start, tracks.count, tracks.step));
            if tracks.step != pitch || (tracks.start - def.die_x0 - offset).rem_euclid(pitch) != 0 {
                problems.push(format!(
                    "tracks: TRACKS X {} DO {} STEP {} for Metal2 is not the pitch {} um at offset {} um from the die's x {} um",
                    tracks.start,
                    tracks.count,
                    tracks.step,
                    um(2 * pitch, units),
                    um(2 * offset, units),
                    um(2 * def.die_x0, units)
                ));
            }
        }
        Grid::Def(def.tracks.clone())
    };

    // find the net of every pin
    let mut pin_nets: HashMap<(&str, &str), usize> = HashMap::new();
    for (index, net) in def.nets.iter().enumerate() {
        for (instance, pin) in &net.pins {
            if let Some(earlier) = pin_nets.insert((instance.as_str(), pin.as_str()), index) {
                if earlier != index {
                    bail!("pin {instance} {pin} is on nets {} and {}", def.nets[earlier].name, net.name);
                }
            }
        }
    }

    // collect the Via1 cuts of every net
    let mut net_cuts: Vec<Vec<(i64, i64)>> = Vec::new();
    for net in &def.nets {
        let mut cuts = Vec::new();
        for via in &net.vias {
            if let Some(offsets) = via_cuts(&via.name, via.orient, &def.vias, lef_vias, via.line).with_context(|| format!("net {}", net.name))? {
                cuts.extend(offsets.into_iter().map(|(dx, dy)| (2 * via.at.0 + dx, 2 * via.at.1 + dy)));
            }
        }
        net_cuts.push(cuts);
    }

    let egret: Vec<&Component> = def.components.iter().filter(|component| macros.contains_key(&component.master)).collect();
    for component in &def.components {
        if component.master.starts_with("egret_") && !macros.contains_key(&component.master) {
            bail!("component {} is an {} and no LEF given has that macro", component.name, component.master);
        }
    }
    if egret.is_empty() {
        bail!("the DEF places no instance of the egret macros {}", macros.keys().cloned().collect::<Vec<_>>().join(", "));
    }
    lines.push(format!("egret instances: {} of {} components", egret.len(), def.components.len()));

    let mut on_track = 0;
    let mut total = 0;
    for component in egret {
        let cell = &macros[&component.master];
        let Some(place) = component.place else { bail!("component {} ({}) is not placed", component.name, cell.name) };
        let what = format!("{} ({}, {})", component.name, cell.name, orient_name(place.1));
        let mut counts = Vec::new();
        for pin in &cell.pins {
            if pin.usage == PinUse::Supply {
                continue;
            }
            if let Some(reason) = &pin.unsupported {
                bail!("{}: pin {} of {} has {reason}, which is not supported", component.name, pin.name, cell.name);
            }
            if pin.metal1.is_empty() {
                lines.push(format!("not checked: {what} pin {} has no Metal1 shape (layers {})", pin.name, pin.other_layers.iter().cloned().collect::<Vec<_>>().join(", ")));
                continue;
            }
            let Some(&net) = pin_nets.get(&(component.name.as_str(), pin.name.as_str())) else {
                problems.push(format!("no access: {what} pin {} is on no net", pin.name));
                continue;
            };
            let shapes: Vec<Rect> = pin.metal1.iter().map(|shape| placed(cell, place, shape)).collect();
            let mut points: Vec<(i64, i64)> = net_cuts[net].iter().copied().filter(|&point| shapes.iter().any(|shape| holds(shape, point))).collect();
            points.sort();
            points.dedup();
            if points.is_empty() {
                problems.push(format!("no access: {what} pin {} has no Via1 of net {} on its Metal1", pin.name, def.nets[net].name));
                continue;
            }
            counts.push(format!("{} {}", pin.name, points.len()));
            for &(x, y) in &points {
                total += 1;
                let distance = grid.distance(x);
                if distance == 0 {
                    on_track += 1;
                } else {
                    problems.push(format!(
                        "off track: {what} pin {} has its Via1 at ({}, {}) um, {} um from the nearest Metal2 track",
                        pin.name,
                        um(x, units),
                        um(y, units),
                        um(distance, units)
                    ));
                }
            }
        }
        if !counts.is_empty() {
            lines.push(format!("{what}: access points {}", counts.join(", ")));
        }
    }
    lines.push(format!("access points on a Metal2 track: {on_track} of {total}"));
    Ok(Outcome { lines, problems })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn netlist(text: &str) -> Netlist {
        Netlist::parse(text).unwrap()
    }

    fn problems(intended: &str, last: &str) -> Vec<String> {
        let outcome = compare(&netlist(intended), &netlist(last), &BTreeSet::new()).unwrap();
        eprintln!("  {:?}", outcome.problems);
        outcome.problems
    }

    const CHAIN: &str = "module chain (a, y);\n input a;\n output y;\n wire n1;\n egret_inv_x1 u1 (.A(a), .Y(n1));\n egret_inv_x1 u2 (.A(n1), .Y(y));\nendmodule\n";

    #[test]
    fn listed_misses_pass_and_others_fail() {
        eprintln!("access: listed off-track points, an unlisted one and a stale entry");
        let miss = |instance: &str, pin: &str| Miss { instance: instance.into(), pin: pin.into(), reason: "router choice".into() };
        let off = |instance: &str, pin: &str| format!("off track: {instance} (egret_inv_x1, N) pin {pin} has its Via1 at (1, 2) um, 0.13 um from the nearest Metal2 track");
        let outcome = || Outcome { lines: vec![], problems: vec![off("u1", "A"), off("u2", "A")] };
        let path = Path::new("misses.toml");
        let both = apply_misses(outcome(), &[miss("u1", "A"), miss("u2", "A")], path);
        assert!(both.problems.is_empty() && both.lines.len() == 2, "{:?}", both.problems);
        let one = apply_misses(outcome(), &[miss("u2", "A")], path);
        assert_eq!(one.problems, vec![off("u1", "A")]);
        let stale = apply_misses(outcome(), &[miss("u1", "A"), miss("u2", "A"), miss("u3", "Y")], path);
        assert_eq!(stale.problems.len(), 1);
        assert!(stale.problems[0].contains("u3 pin Y is no longer off track"));
        let other_pin = apply_misses(outcome(), &[miss("u1", "Y"), miss("u2", "A")], path);
        assert_eq!(other_pin.problems.len(), 2, "{:?}", other_pin.problems);
    }

    #[test]
    fn net_names_do_not_matter() {
        eprintln!("comparing a chain with its nets renamed and its output assigned");
        let renamed = "module chain (a, y);\n input a;\n output y;\n wire \\u1/n$9 ;\n wire other;\n egret_inv_x1 u1 (.A(a), .Y(\\u1/n$9 ));\n egret_inv_x1 u2 (.A(\\u1/n$9 ), .Y(other));\n assign y = other;\nendmodule\n";
        assert!(problems(CHAIN, renamed).is_empty());
    }

    #[test]
    fn swapped_pins_split_and_join_nets() {
        eprintln!("comparing a chain whose second inverter has its pins swapped");
        let swapped = CHAIN.replace(".A(n1), .Y(y)", ".A(y), .Y(n1)");
        let found = problems(CHAIN, &swapped);
        assert!(found.iter().any(|line| line.starts_with("wiring: intended net n1 is split")), "{found:?}");
        assert!(found.iter().any(|line| line.starts_with("wiring: final net")), "{found:?}");
    }

    #[test]
    fn an_open_pin_splits_its_net() {
        eprintln!("comparing a chain with one pin left open, in both orders");
        let open = CHAIN.replace(".A(n1), .Y(y)", ".A(), .Y(y)");
        assert_eq!(problems(CHAIN, &open).len(), 1);
        assert_eq!(problems(&open, CHAIN).len(), 1);
    }

    #[test]
    fn vectors_are_compared_bit_by_bit() {
        eprintln!("comparing vector ports with escaped bit names");
        let vector = "module v (a, y);\n input [1:0] a;\n output [1:0] y;\n egret_inv_x1 u0 (.A(a[0]), .Y(y[0]));\n egret_inv_x1 u1 (.A(a[1]), .Y(y[1]));\nendmodule\n";
        let escaped = "module v (a, y);\n input [1:0] a;\n output [1:0] y;\n wire \\w[0] ;\n egret_inv_x1 u0 (.A(a[0]), .Y(\\w[0] ));\n egret_inv_x1 u1 (.A(a[1]), .Y(y[1]));\n assign y[0] = \\w[0] ;\nendmodule\n";
        assert!(problems(vector, escaped).is_empty());
        let crossed = vector.replace(".A(a[1])", ".A(a[0])");
        assert!(!problems(vector, &crossed).is_empty());
    }

    #[test]
    fn ports_declared_in_the_header_compare_with_plain_ones() {
        eprintln!("comparing a chain with its ports declared in the module header");
        let header = "module chain (input a, output wire y);\n wire n1;\n egret_inv_x1 u1 (.A(a), .Y(n1));\n egret_inv_x1 u2 (.A(n1), .Y(y));\nendmodule\n";
        assert!(problems(CHAIN, header).is_empty());
        let shared = "module pair (input a, b, output [1:0] y);\n egret_inv_x1 u1 (.A(a), .Y(y[0]));\n egret_inv_x1 u2 (.A(b), .Y(y[1]));\nendmodule\n";
        assert_eq!(netlist(shared).ports.len(), 4);
    }

    #[test]
    fn constants_are_nets_of_their_own() {
        eprintln!("comparing a pin tied low with one tied high");
        let low = CHAIN.replace(".A(a)", ".A(1'b0)");
        let high = CHAIN.replace(".A(a)", ".A(1'b1)");
        assert!(problems(&low, &low.replace("1'b0", "1'h0")).is_empty());
        assert!(!problems(&low, &high).is_empty());
    }

    #[test]
    fn unsupported_constructs_fail() {
        for (what, text) in [
            ("a part select", CHAIN.replace(".A(a)", ".A(a[1:0])")),
            ("a concatenation", CHAIN.replace(".A(a)", ".A({a})")),
            ("positional pins", CHAIN.replace("(.A(a), .Y(n1))", "(a, n1)")),
            ("a parameter", CHAIN.replace("egret_inv_x1 u1", "egret_inv_x1 #(1) u1")),
            ("a reg", CHAIN.replace("wire n1;", "reg n1;")),
            ("a second module", format!("{CHAIN}{CHAIN}")),
            ("a vector connected whole", CHAIN.replace("wire n1;", "wire [1:0] n1;")),
            ("a missing semicolon", CHAIN.replace("wire n1;", "wire n1")),
            ("a cut-off file", CHAIN.replace("endmodule\n", "")),
            ("a port without direction", CHAIN.replace(" output y;\n", "")),
            ("a port declared as a wire alone", CHAIN.replace(" output y;\n", " wire y;\n")),
            ("a duplicate instance", CHAIN.replace("u2", "u1")),
            ("an unknown directive", format!("`define X 1\n{CHAIN}")),
            ("a stray character", CHAIN.replace("wire n1;", "wire n1; @")),
        ] {
            eprintln!("parsing a netlist with {what}");
            assert!(Netlist::parse(&text).is_err(), "{what} was accepted");
        }
    }

    #[test]
    fn lengths_scale_exactly() {
        eprintln!("scaling lengths in um to database units");
        assert_eq!(scaled("0.375", 2000).unwrap(), 750);
        assert_eq!(scaled("-0.22", 1000).unwrap(), -220);
        assert_eq!(scaled("3.78", 1000).unwrap(), 3780);
        assert_eq!(scaled("0.48", 1000).unwrap(), 480);
        assert!(scaled("0.0005", 1000).is_err());
        assert!(scaled("1e-3", 1000).is_err());
        assert!(scaled("", 1000).is_err());
        assert_eq!(um(5, 1000), "0.0025");
        assert_eq!(um(-10, 1000), "-0.005");
    }

    #[test]
    fn orientations_place_shapes_inside_the_cell() {
        eprintln!("placing pin A of a 1.44 um cell at x = 1 um in N, FN, FS and S");
        let cell = Macro { name: "c".into(), width: 1440, height: 3780, origin: (0, 0), pins: Vec::new() };
        let shape = Rect::new(375, 1290, 715, 1590);
        assert_eq!(placed(&cell, ((1000, 0), Orient::N), &shape), Rect::new(1375, 1290, 1715, 1590));
        assert_eq!(placed(&cell, ((1000, 0), Orient::FN), &shape), Rect::new(1725, 1290, 2065, 1590));
        assert_eq!(placed(&cell, ((1000, 0), Orient::FS), &shape), Rect::new(1375, 2190, 1715, 2490));
        assert_eq!(placed(&cell, ((1000, 0), Orient::S), &shape), Rect::new(1725, 2190, 2065, 2490));
    }

    #[test]
    fn track_distance_takes_the_nearest_track() {
        eprintln!("measuring the distance to tracks at 480 from 0, below and above a track");
        let grid = Grid::Options { origin: 0, pitch: 480 };
        assert_eq!(grid.distance(2 * 960), 0);
        assert_eq!(grid.distance(2 * 955), 10);
        assert_eq!(grid.distance(2 * 965), 10);
        assert_eq!(grid.distance(2 * 1200), 480);
        let tracks = Grid::Def(vec![Tracks { start: 240, count: 3, step: 480 }]);
        assert_eq!(tracks.distance(2 * 720), 0);
        assert_eq!(tracks.distance(2 * 1680), 960, "past the last track");
        assert_eq!(tracks.distance(0), 480, "before the first track");
    }

    #[test]
    fn generated_via_cuts_are_centred() {
        eprintln!("reading a generated Via1 of one row and two columns");
        let mut words = Words::new("+ VIARULE Via1Array-0 + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220 + ENCLOSURE 50 5 5 50 + ROWCOL 1 2 ;").unwrap();
        let via = parse_def_via(&mut words).unwrap();
        assert!(via.joins_metal1_metal2());
        assert_eq!(via.cut_centres(), vec![(-410, 0), (410, 0)]);
    }

    const DEF: &str = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 9600 3780 ) ;\nCOMPONENTS 1 ;\n - u_a egret_inv_x1 + PLACED ( 1920 0 ) N ;\nEND COMPONENTS\nNETS 1 ;\n - a ( u_a A ) + ROUTED Metal2 ( 2400 0 ) ( * 1440 ) NEW Metal1 ( 2400 1440 ) Via1_XY ;\nEND NETS\nEND DESIGN\n";

    #[test]
    fn garbled_def_fails() {
        let def = Def::parse(DEF).unwrap();
        assert_eq!(def.nets[0].vias.len(), 1);
        assert_eq!(def.nets[0].vias[0].at, (2400, 1440));
        for (what, text) in [
            ("a wrong component count", DEF.replace("COMPONENTS 1 ;", "COMPONENTS 2 ;")),
            ("a wrong net count", DEF.replace("NETS 1 ;", "NETS 2 ;")),
            ("no END DESIGN", DEF.replace("END DESIGN\n", "")),
            ("text after END DESIGN", format!("{DEF}END DESIGN\n")),
            ("no UNITS", DEF.replace("UNITS DISTANCE MICRONS 1000 ;\n", "")),
            ("no DIEAREA", DEF.replace("DIEAREA ( 0 0 ) ( 9600 3780 ) ;\n", "")),
            ("no NETS", DEF.replace("NETS 1 ;\n - a ( u_a A ) + ROUTED Metal2 ( 2400 0 ) ( * 1440 ) NEW Metal1 ( 2400 1440 ) Via1_XY ;\nEND NETS\n", "")),
            ("an unknown statement", DEF.replace("VERSION 5.8 ;", "VERSIONS 5.8 ;")),
            ("a quarter-turned instance", DEF.replace("( 1920 0 ) N", "( 1920 0 ) W")),
            ("a point without its bracket", DEF.replace("( 2400 0 )", "( 2400 0")),
            ("a via with no point", DEF.replace("NEW Metal1 ( 2400 1440 ) Via1_XY", "NEW Metal1 Via1_XY")),
            ("a coordinate that is no number", DEF.replace("( 2400 1440 )", "( 2400 1.44 )")),
            ("an unterminated string", DEF.replace("VERSION 5.8 ;", "VERSION \"5.8 ;")),
        ] {
            eprintln!("parsing a DEF with {what}");
            assert!(Def::parse(&text).is_err(), "{what} was accepted");
        }
    }

    const LEF: &str = "MACRO egret_inv_x1\n SIZE 1.44 BY 3.78 ;\n PIN A\n  USE SIGNAL ;\n  PORT\n   LAYER Metal1 ;\n    RECT 0.375 1.29 0.715 1.59 ;\n  END\n END A\nEND egret_inv_x1\nEND LIBRARY\n";

    #[test]
    fn garbled_lef_fails() {
        let lef = Lef::parse(LEF, 1000).unwrap();
        assert_eq!(lef.macros["egret_inv_x1"].pins[0].metal1, vec![Rect::new(375, 1290, 715, 1590)]);
        for (what, text) in [
            ("no SIZE", LEF.replace(" SIZE 1.44 BY 3.78 ;\n", "")),
            ("a RECT of three numbers", LEF.replace("RECT 0.375 1.29 0.715 1.59 ;", "RECT 0.375 1.29 0.715 ;")),
            ("a length off the grid", LEF.replace("0.375", "0.3755")),
            ("a pin that ends with another name", LEF.replace("END A", "END B")),
            ("a macro cut short", LEF.replace("END egret_inv_x1\nEND LIBRARY\n", "")),
            ("an unknown USE", LEF.replace("USE SIGNAL", "USE SIGNALS")),
            ("an unknown statement", LEF.replace("MACRO egret_inv_x1\n", "MACROS\nMACRO egret_inv_x1\n")),
            ("text after END LIBRARY", format!("{LEF}MACRO x\n")),
        ] {
            eprintln!("parsing a LEF with {what}");
            assert!(Lef::parse(&text, 1000).is_err(), "{what} was accepted");
        }
    }

    #[test]
    fn def_tracks_are_held_to_the_options() {
        let lef = Lef::parse(LEF, 1000).unwrap();
        let none = HashMap::new();
        let run = |tracks: &str| {
            eprintln!("checking pin A at x = 2.4 um against {tracks}");
            let def = Def::parse(&DEF.replace("COMPONENTS 1 ;", &format!("{tracks}\nCOMPONENTS 1 ;"))).unwrap();
            check_access(&def, &lef.macros, &none, 480, 0).unwrap().problems
        };
        assert!(run("TRACKS X 480 DO 19 STEP 480 LAYER Metal2 ;").is_empty());
        assert!(run("TRACKS X 480 DO 19 STEP 480 LAYER Metal1 ;").is_empty(), "Metal1 tracks are not Metal2 tracks");
        let shifted = run("TRACKS X 245 DO 19 STEP 480 LAYER Metal2 ;");
        assert!(shifted.len() == 2 && shifted[0].starts_with("tracks: ") && shifted[1].contains("0.235 um from the nearest"), "{shifted:?}");
        let short = run("TRACKS X 2880 DO 10 STEP 480 LAYER Metal2 ;");
        assert!(short.len() == 1 && short[0].contains("0.48 um from the nearest"), "{short:?}");
    }

    #[test]
    fn committed_cell_views_parse() {
        let mut count = 0;
        for entry in std::fs::read_dir("lef").unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|extension| extension == "lef") {
                eprintln!("reading {}", path.display());
                let lef = Lef::parse(&std::fs::read_to_string(&path).unwrap(), 1000).unwrap();
                for cell in lef.macros.values() {
                    let signals: Vec<&Pin> = cell.pins.iter().filter(|pin| pin.usage == PinUse::Signal).collect();
                    assert!(!signals.is_empty() && signals.iter().all(|pin| !pin.metal1.is_empty()), "{} has a signal pin without Metal1", cell.name);
                    assert_eq!(cell.height, 3780);
                    count += 1;
                }
            }
        }
        assert!(count >= 4, "only {count} macros in lef/");
    }

    #[test]
    fn via_names_resolve() {
        eprintln!("resolving via names and one defined two-cut via");
        let none = HashMap::new();
        let north = Some(Orient::N);
        assert_eq!(via_cuts("Via1_YX", north, &none, &none, 1).unwrap(), Some(vec![(0, 0)]));
        assert_eq!(via_cuts("Via1_XY_s", None, &none, &none, 1).unwrap(), Some(vec![(0, 0)]));
        assert_eq!(via_cuts("Via2_YX", north, &none, &none, 1).unwrap(), None);
        assert!(via_cuts("Via1_DC1B", north, &none, &none, 1).is_err());
        assert!(via_cuts("mystery", north, &none, &none, 1).is_err());

        // turn an off-centre cut with its via
        let mut words = Words::new("+ RECT Metal1 ( -105 -145 ) ( 105 555 ) + RECT Via1 ( -95 315 ) ( 95 505 ) + RECT Metal2 ( -100 -155 ) ( 100 565 ) ;").unwrap();
        let vias = HashMap::from([("pair".to_string(), parse_def_via(&mut words).unwrap())]);
        assert_eq!(via_cuts("pair", north, &vias, &none, 1).unwrap(), Some(vec![(0, 820)]));
        assert_eq!(via_cuts("pair", Some(Orient::FS), &vias, &none, 1).unwrap(), Some(vec![(0, -820)]));
        assert!(via_cuts("pair", None, &vias, &none, 1).is_err());
    }
}
