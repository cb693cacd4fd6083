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
                circuit = Some(Circuit { name: words[1].to_string(), ports: words[2..].iter().map(|w| w.to_string()).collect(), devices: vec![] });
            }
            ".ends" => {
                if circuit.is_none() {
                    bail!("{}: .ends without .subckt", context());
                }
                ended = true;
            }
            _ if keyword.starts_with('x') || keyword.starts_with('m') => {
                let Some(current) = circuit.as_mut() else { bail!("{}: device outside the subcircuit", context()) };
                let device = parse_device(&words).with_context(context)?;
                if current.device(&device.name).is_some() {
                    bail!("{}: device {} appears twice", context(), device.name);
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

fn parse_device(words: &[&str]) -> Result<Device> {
    if words.len() < 6 {
        bail!("a transistor needs drain, gate, source, bulk and model");
    }
    let full_name = words[0];
    let name = if full_name.len() > 1 && full_name[..1].eq_ignore_ascii_case("x") { &full_name[1..] } else { full_name };
    let model = words[5];
    let Some((_, polarity)) = MODELS.iter().find(|(known, _)| known.eq_ignore_ascii_case(model)) else {
        bail!("model {model} is not an sg13_lv device");
    };

    let (mut width, mut length, mut fingers, mut multiplier) = (None, None, 1u32, 1u32);
    for parameter in &words[6..] {
        let Some((key, value)) = parameter.split_once('=') else { bail!("parameter '{parameter}' has no value") };
        match key.to_ascii_lowercase().as_str() {
            "w" => width = Some(length_nm(value)?),
            "l" => length = Some(length_nm(value)?),
            "ng" => fingers = value.parse().with_context(|| format!("ng={value}"))?,
            "m" => multiplier = value.parse().with_context(|| format!("m={value}"))?,
            "ad" | "as" | "pd" | "ps" => {}
            other => bail!("parameter {other} is not one the generator reads"),
        }
    }
    if multiplier != 1 {
        bail!("m={multiplier}: give the total width and ng instead");
    }
    let (Some(width), Some(length)) = (width, length) else { bail!("a transistor needs w and l") };
    if fingers == 0 {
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
        fingers,
    })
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
    let value: f64 = number.parse().with_context(|| format!("'{text}' is not a length"))?;
    let nanometres = value * scale;
    if !(nanometres > 0.0) || (nanometres - nanometres.round()).abs() > 1e-3 {
        bail!("'{text}' is not a whole number of nanometres");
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

    #[test]
    fn lengths_convert() {
        assert_eq!(length_nm("0.74u").unwrap(), 740);
        assert_eq!(length_nm("740.00n").unwrap(), 740);
        assert_eq!(length_nm("7.4e-07").unwrap(), 740);
        assert!(length_nm("0.7405u").is_err());
        assert!(length_nm("wide").is_err());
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
        ] {
            assert!(parse(&broken).is_err(), "{broken}");
        }
    }
}
