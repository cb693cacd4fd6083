// Schematic reader

use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    Nmos,
    Pmos,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// total width over all fingers, nm
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
    /// set when the schematic gives ng
    pub fingers_given: bool,
    /// line of the schematic that starts the device
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|device| device.name == name)
    }

    pub fn nets(&self) -> BTreeSet<String> {
        let mut nets: BTreeSet<String> = self.ports.iter().cloned().collect();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                nets.insert(net.clone());
            }
        }
        nets
    }
}

const MODELS: [(&str, Polarity); 2] = [("sg13_lv_nmos", Polarity::Nmos), ("sg13_lv_pmos", Polarity::Pmos)];

/// Reads the one subcircuit of a hand-written schematic.
pub fn parse(text: &str) -> Result<Circuit> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('$').next().unwrap_or("").trim();
        if index == 0 || line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                None => bail!("line {}: continuation with nothing to continue", index + 1),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }

    let mut circuit: Option<Circuit> = None;
    let mut ended = false;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        let context = || format!("line {number}: '{line}'");
        if ended {
            bail!("{}: nothing may follow .ends", context());
        }
        match keyword.as_str() {
            ".subckt" => {
                if circuit.is_some() {
                    bail!("{}: one subcircuit per schematic", context());
                }
                if words.len() < 3 {
                    bail!("{}: a subcircuit needs a name and ports", context());
                }
                let ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
                for (index, port) in ports.iter().enumerate() {
                    if let Some(earlier) = ports[..index].iter().find(|earlier| earlier.eq_ignore_ascii_case(port)) {
                        if earlier == port {
                            bail!("{}: port {port} is repeated", context());
                        }
                        bail!("{}: ports {earlier} and {port} differ only in case, and SPICE reads them as one node", context());
                    }
                }
                circuit = Some(Circuit { name: words[1].to_string(), ports, devices: vec![] });
            }
            ".ends" => {
                if circuit.is_none() {
                    bail!("{}: .ends without .subckt", context());
                }
                ended = true;
            }
            _ if keyword.starts_with('x') || keyword.starts_with('m') => {
                let Some(current) = circuit.as_mut() else { bail!("{}: device outside the subcircuit", context()) };
                let device = parse_device(&words, *number).with_context(context)?;
                if let Some(earlier) = current.devices.iter().find(|earlier| earlier.name.eq_ignore_ascii_case(&device.name)) {
                    if earlier.name == device.name {
                        bail!("{}: device {} appears twice (first on line {})", context(), device.name, earlier.line);
                    }
                    bail!(
                        "{}: device {} and device {} on line {} differ only in case, and SPICE and LVS read them as one device",
                        context(),
                        device.name,
                        earlier.name,
                        earlier.line
                    );
                }
                current.devices.push(device);
            }
            _ => bail!("{}: not a line the generator reads", context()),
        }
    }
    match circuit {
        Some(circuit) if ended => {
            if circuit.devices.is_empty() {
                bail!("subcircuit {} has no devices", circuit.name);
            }
            Ok(circuit)
        }
        Some(circuit) => bail!("subcircuit {} has no .ends", circuit.name),
        None => bail!("no .subckt found"),
    }
}

fn parse_device(words: &[&str], line: usize) -> Result<Device> {
    if words.len() < 6 {
        bail!("a transistor needs drain, gate, source, bulk and model");
    }
    let full_name = words[0];
    let name = if full_name.len() > 1 && full_name[..1].eq_ignore_ascii_case("x") { &full_name[1..] } else { full_name };
    let model = words[5];
    let Some((_, polarity)) = MODELS.iter().find(|(known, _)| known.eq_ignore_ascii_case(model)) else {
        bail!("model {model} is not an sg13_lv device");
    };

    let (mut width, mut length, mut fingers, mut multiplier) = (None, None, None, 1u32);
    let mut seen: Vec<String> = Vec::new();
    for parameter in &words[6..] {
        let Some((key, value)) = parameter.split_once('=') else { bail!("parameter '{parameter}' has no value") };
        let key = key.to_ascii_lowercase();
        if seen.contains(&key) {
            bail!("parameter {key} is given twice");
        }
        seen.push(key.clone());
        match key.as_str() {
            "w" => width = Some(length_nm(value).with_context(|| format!("w={value}"))?),
            "l" => length = Some(length_nm(value).with_context(|| format!("l={value}"))?),
            "ng" => fingers = Some(count(value).with_context(|| format!("ng={value}"))?),
            "m" => multiplier = count(value).with_context(|| format!("m={value}"))?,
            "ad" | "as" | "pd" | "ps" => {}
            other => bail!("parameter {other} is not one the generator reads"),
        }
    }
    if multiplier != 1 {
        bail!("m={multiplier}: give the total width and ng instead");
    }
    let (Some(width), Some(length)) = (width, length) else { bail!("a transistor needs w and l") };
    if fingers == Some(0) {
        bail!("ng must be at least 1");
    }
    Ok(Device {
        name: name.to_string(),
        polarity: *polarity,
        model: model.to_string(),
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        width,
        length,
        fingers: fingers.unwrap_or(1),
        fingers_given: fingers.is_some(),
        line,
    })
}

/// Reads a device count (ng, m), which takes no unit.
fn count(text: &str) -> Result<u32> {
    match text.parse() {
        Ok(value) => Ok(value),
        Err(_) => bail!("'{text}' is not a whole number, and a count takes no unit"),
    }
}

/// Reads a SPICE length (0.74u, 740n, 7.4e-07) as nanometres.
pub fn length_nm(text: &str) -> Result<i64> {
    let lower = text.to_ascii_lowercase();
    let (number, scale) = if let Some(stripped) = lower.strip_suffix('u') {
        (stripped, 1e3)
    } else if let Some(stripped) = lower.strip_suffix('n') {
        (stripped, 1.0)
    } else {
        (lower.as_str(), 1e9)
    };
    let value = match number.parse::<f64>() {
        Ok(value) if value.is_finite() => value,
        _ => bail!("'{text}' is not a length in u, in n or with an exponent (0.74u, 740n, 0.74e-6)"),
    };

    // refuse a bare number, which SPICE reads as metres
    if number.len() == lower.len() && !number.contains('e') {
        bail!("'{text}' has no unit, and SPICE reads a bare number as metres (for micrometres write {text}u or {text}e-6)");
    }

    let nanometres = value * scale;
    if !(nanometres > 0.0) || (nanometres - nanometres.round()).abs() > 1e-3 {
        bail!("'{text}' is not a whole number of nanometres");
    }
    if nanometres >= i64::MAX as f64 {
        bail!("'{text}' is too large to be a length");
    }
    Ok(nanometres.round() as i64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "* inverter\n.subckt inv A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\nXMP Y A VDD VDD sg13_lv_pmos\n+ w=1120n l=130n\n.ends\n";

    #[test]
    fn inverter_reads() {
        let circuit = parse(INVERTER).unwrap();
        assert_eq!(circuit.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(circuit.devices[1].name, "MP");
        assert_eq!(circuit.devices[1].width, 1120);
        assert_eq!(circuit.devices[0].polarity, Polarity::Nmos);
    }

    /// Parses the inverter with one text replaced, and returns the error.
    fn refusal(from: &str, to: &str) -> String {
        let text = INVERTER.replace(from, to);
        assert_ne!(text, INVERTER, "'{from}' is not in the inverter");
        let error = format!("{:#}", parse(&text).expect_err(&text));
        eprintln!("  {to}: {error}");
        error
    }

    #[test]
    fn lengths_convert() {
        assert_eq!(length_nm("0.74u").unwrap(), 740);
        assert_eq!(length_nm("0.74U").unwrap(), 740);
        assert_eq!(length_nm("740.00n").unwrap(), 740);
        assert_eq!(length_nm("7.4e-07").unwrap(), 740);
        assert_eq!(length_nm("0.85E-6").unwrap(), 850);
        assert!(length_nm("0.7405u").is_err());
        assert!(length_nm("wide").is_err());
        assert!(length_nm("").is_err());
        assert!(length_nm("u").is_err());
        assert!(length_nm("-0.74u").is_err());
    }

    #[test]
    fn bare_lengths_fail() {
        eprintln!("spice: lengths without a unit");
        for bare in ["0.85", "1", "850"] {
            let error = format!("{:#}", length_nm(bare).unwrap_err());
            assert!(error.contains("no unit") && error.contains(bare), "{error}");
        }
        let error = refusal("w=0.74u", "w=0.85");
        assert!(error.contains("line 3") && error.contains("w=0.85") && error.contains("no unit"), "{error}");
        let error = refusal("l=0.13u ng=1", "l=0.13 ng=1");
        assert!(error.contains("line 3") && error.contains("l=0.13") && error.contains("no unit"), "{error}");
        let error = refusal("w=1120n", "w=1120");
        assert!(error.contains("line 4") && error.contains("w=1120") && error.contains("no unit"), "{error}");
    }

    #[test]
    fn other_units_and_infinities_fail() {
        eprintln!("spice: milli, micrometre spelt out and infinite lengths");
        for text in ["0.85m", "0.85um", "0.85meg", "infu", "inf", "nanu", "1e400u", "1e400"] {
            assert!(length_nm(text).is_err(), "{text}");
        }
    }

    #[test]
    fn exponent_lengths_pass() {
        let circuit = parse(&INVERTER.replace("w=0.74u", "w=0.85e-6").replace("l=130n", "l=1.3e-7")).unwrap();
        assert_eq!(circuit.devices[0].width, 850);
        assert_eq!(circuit.devices[1].length, 130);
    }

    #[test]
    fn counts_take_no_unit() {
        eprintln!("spice: ng and m with units");
        for (from, to) in [("ng=1", "ng=2u"), ("ng=1", "ng=1.0"), ("ng=1", "ng=1e0"), ("ng=1", "ng=-1"), ("ng=1", "ng=1 m=1u")] {
            let error = refusal(from, to);
            assert!(error.contains("line 3") && error.contains("takes no unit"), "{error}");
        }
        assert!(parse(&INVERTER.replace("ng=1", "ng=1 m=1")).is_ok());
        let error = refusal("ng=1", "ng=1 m=2");
        assert!(error.contains("m=2"), "{error}");
    }

    #[test]
    fn given_fingers_are_marked() {
        let circuit = parse(INVERTER).unwrap();
        assert!(circuit.devices[0].fingers_given && circuit.devices[0].fingers == 1);
        assert!(!circuit.devices[1].fingers_given && circuit.devices[1].fingers == 1);
        assert_eq!((circuit.devices[0].line, circuit.devices[1].line), (3, 4));
    }

    #[test]
    fn repeated_ports_fail() {
        eprintln!("spice: repeated ports");
        let error = refusal("A Y VDD VSS", "A Y VDD VSS A");
        assert!(error.contains("line 2") && error.contains("port A is repeated"), "{error}");
        let error = refusal("A Y VDD VSS", "A Y VDD VSS y");
        assert!(error.contains("line 2") && error.contains("Y and y differ only in case"), "{error}");
        let error = refusal("A Y VDD VSS", "A Y Y VDD VSS");
        assert!(error.contains("port Y is repeated"), "{error}");
    }

    #[test]
    fn repeated_parameters_fail() {
        eprintln!("spice: repeated device parameters");
        for (from, to, key) in [
            ("w=0.74u", "w=0.74u w=0.2u", "w"),
            ("w=0.74u", "w=0.74u W=0.74u", "w"),
            ("l=0.13u", "l=0.13u l=0.13u", "l"),
            ("ng=1", "ng=1 ng=2", "ng"),
            ("ng=1", "ng=1 m=1 m=1", "m"),
            ("ng=1", "as=0 AS=0", "as"),
        ] {
            let error = refusal(from, to);
            assert!(error.contains("line 3") && error.contains(&format!("parameter {key} is given twice")), "{error}");
        }
        let error = refusal("w=1120n", "w=1120n w=1120n");
        assert!(error.contains("line 4") && error.contains("parameter w is given twice"), "{error}");
    }

    #[test]
    fn device_names_differing_in_case_fail() {
        eprintln!("spice: device names equal but for case, in both orders");
        let error = refusal("XMP Y A VDD", "XMn Y A VDD");
        assert!(error.contains("line 4") && error.contains("Mn and device MN on line 3 differ only in case"), "{error}");
        let text = INVERTER.replace("XMN Y A VSS", "XMp Y A VSS");
        let error = format!("{:#}", parse(&text).unwrap_err());
        assert!(error.contains("line 4") && error.contains("MP and device Mp on line 3 differ only in case"), "{error}");
        let error = refusal("XMP Y A VDD", "XMN Y A VDD");
        assert!(error.contains("line 4") && error.contains("MN appears twice (first on line 3)"), "{error}");
        assert!(parse(&INVERTER.replace("XMP Y A VDD", "XMP2 Y A VDD")).is_ok());
    }

    #[test]
    fn garbled_lines_fail() {
        for broken in [
            INVERTER.replace("sg13_lv_nmos", "nfet"),
            INVERTER.replace(".ends\n", ""),
            INVERTER.replace("w=0.74u", "w=0.74u q=1"),
            INVERTER.replace("XMN Y A VSS VSS", "XMN Y A VSS"),
            INVERTER.replace(".subckt", ".subcircuit"),
            INVERTER.replace("ng=1", "ng=two"),
            INVERTER.replace("ng=1", "ng=0"),
            INVERTER.replace("ng=1", "ng="),
            INVERTER.replace("w=0.74u", "w"),
        ] {
            assert!(parse(&broken).is_err(), "{broken}");
        }
    }
}
