// Cell recipe

use crate::geom::{Direction, PinUse};
use crate::spice::Circuit;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct PinRecipe {
    pub direction: String,
    #[serde(rename = "use")]
    pub pin_use: String,
    pub function: Option<String>,
    /// next state of an output that holds state, in terms of the inputs and the output itself
    pub next_state: Option<String>,
    /// a bias pin enters on Metal2 and never touches a rail
    #[serde(default)]
    pub bias: bool,
    /// why a bias pin is USE SIGNAL and not ANALOG
    pub reason: Option<String>,
}

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct DeviceRecipe {
    pub fingers: Option<u32>,
}

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct PlacementHint {
    pub nmos: Vec<String>,
    pub pmos: Vec<String>,
}

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct Recipe {
    pub cell: String,
    pub kit: String,
    pub description: String,
    pub schematic: Option<String>,
    pub pins: BTreeMap<String, PinRecipe>,
    /// drive strength, which scales the load index of the Liberty tables
    pub drive: Option<u32>,
    /// "c-element" for a Muller C-element, whose output is stored and has no function
    pub kind: Option<String>,
    #[serde(default)]
    pub devices: BTreeMap<String, DeviceRecipe>,
    /// device order of each row from left to right, a placement hint
    pub placement: Option<PlacementHint>,
    /// files the recipe and its schematic were read from, empty when parsed from text
    #[serde(skip)]
    pub path: PathBuf,
    #[serde(skip)]
    pub schematic_path: PathBuf,
}

/// Kind of a static or MOS-NDR Muller C-element.
pub const C_ELEMENT: &str = "c-element";

#[derive(Debug, Clone)]
pub struct PinRole {
    pub direction: Direction,
    pub pin_use: PinUse,
}

impl Recipe {
    pub fn load(path: &Path) -> Result<(Recipe, PathBuf)> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read recipe {}", path.display()))?;
        let mut recipe: Recipe = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
        let folder = path.parent().unwrap_or(Path::new("."));
        let schematic = folder.join(recipe.schematic.clone().unwrap_or(format!("{}.spice", recipe.cell)));
        recipe.path = path.to_path_buf();
        recipe.schematic_path = schematic.clone();
        Ok((recipe, schematic))
    }

    /// Names the recipe file in messages.
    pub fn file(&self) -> String {
        if self.path.as_os_str().is_empty() { format!("the recipe of {}", self.cell) } else { self.path.display().to_string() }
    }

    /// Names the schematic file in messages.
    pub fn schematic_file(&self) -> String {
        if self.schematic_path.as_os_str().is_empty() { format!("the schematic of {}", self.cell) } else { self.schematic_path.display().to_string() }
    }

    /// Tells a Muller C-element from a plain cell, and refuses any other kind.
    pub fn is_c_element(&self) -> Result<bool> {
        match self.kind.as_deref() {
            None => Ok(false),
            Some(C_ELEMENT) => Ok(true),
            Some(other) => bail!("{}: kind '{other}' is not {C_ELEMENT}", self.file()),
        }
    }

    pub fn is_bias(&self, pin: &str) -> bool {
        self.pins.get(pin).is_some_and(|entry| entry.bias)
    }

    /// Lists the bias pins, each checked for its direction, use and written reason.
    pub fn bias_pins(&self) -> Result<Vec<String>> {
        let mut names = Vec::new();
        for (name, entry) in &self.pins {
            if !entry.bias {
                if entry.reason.is_some() {
                    bail!("pin {name} gives a reason but is no bias pin");
                }
                continue;
            }
            match (entry.pin_use.as_str(), &entry.reason) {
                ("analog", None) => {}
                ("analog", Some(_)) => bail!("bias pin {name} is USE ANALOG and needs no reason"),
                ("signal", Some(reason)) if !reason.trim().is_empty() => {}
                ("signal", _) => bail!("bias pin {name} is USE SIGNAL without a written reason"),
                (other, _) => bail!("bias pin {name} has use '{other}', not analog or signal"),
            }
            if entry.direction != "input" {
                bail!("bias pin {name} is an {}, not an input", entry.direction);
            }
            names.push(name.clone());
        }
        Ok(names)
    }

    pub fn role(&self, pin: &str) -> Result<PinRole> {
        let Some(entry) = self.pins.get(pin) else { bail!("the recipe gives no role for port {pin}") };
        let direction = match entry.direction.as_str() {
            "input" => Direction::Input,
            "output" => Direction::Output,
            "inout" => Direction::Inout,
            other => bail!("pin {pin}: direction '{other}' is not input, output or inout"),
        };
        let pin_use = match entry.pin_use.as_str() {
            "signal" => Pin::Signal,
            "analog" => Pin::Analog,
            "power" => Pin::Power,
            "ground" => Pin::Ground,
            other => bail!("pin {pin}: use '{other}' is not signal, analog, power or ground"),
        };
        Ok(PinRole { direction, pin_use })
    }

    /// Checks the recipe against the kit and the schematic.
    pub fn check(&self, kit: &str, circuit: &Circuit) -> Result<()> {
        if self.kit != kit {
            bail!("cell {}: kit '{}' is not the kit of this generator ({kit})", self.cell, self.kit);
        }
        if circuit.name != self.cell {
            bail!("cell {}: the schematic's subcircuit is {}", self.cell, circuit.name);
        }
        for (name, entry) in &self.devices {
            let Some(device) = circuit.device(name) else {
                bail!("cell {}: the recipe names device {name}, which the schematic lacks", self.cell);
            };
            if let Some(fingers) = entry.fingers {
                if device.fingers_given && device.fingers != fingers {
                    bail!(
                        "{}: [devices.{name}] fingers = {fingers} contradicts ng={} of device {name} on line {} of {}",
                        self.file(),
                        device.fingers,
                        device.line,
                        self.schematic_file()
                    );
                }
            }
        }
        for port in &circuit.ports {
            self.role(port)?;
        }
        for pin in self.pins.keys() {
            if !circuit.ports.contains(pin) {
                bail!("cell {}: the recipe names pin {pin}, which is not a port of the schematic", self.cell);
            }
        }
        let supplies: Vec<&String> =
            circuit.ports.iter().filter(|port| matches!(self.role(port).map(|role| role.pin_use), Ok(Pin::Power | Pin::Ground))).collect();
        if supplies.len() != 2 || !circuit.ports.contains(&"VDD".to_string()) || !circuit.ports.contains(&"VSS".to_string()) {
            bail!("cell {}: a row cell has exactly the supplies VDD (power) and VSS (ground)", self.cell);
        }
        Ok(())
    }
}

use PinUse as Pin;

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice;

    const SCHEMATIC: &str = "* inverter\n.subckt egret_inv_x1 A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
    const RECIPE: &str = r#"
cell = "egret_inv_x1"
kit = "ihp-sg13g2"
description = "inverter"
[pins]
A = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
"#;

    fn check(recipe: &str) -> Result<()> {
        let recipe: Recipe = toml::from_str(recipe)?;
        recipe.check("ihp-sg13g2", &spice::parse(SCHEMATIC)?)
    }

    #[test]
    fn good_recipe_passes() {
        check(RECIPE).unwrap();
    }

    #[test]
    fn other_kit_fails() {
        let error = check(&RECIPE.replace("ihp-sg13g2", "nokit")).unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn unknown_device_fails() {
        let error = check(&format!("{RECIPE}[devices.MX]\nfingers = 2\n")).unwrap_err().to_string();
        assert!(error.contains("MX") && error.contains("lacks"), "{error}");
    }

    #[test]
    fn missing_role_fails() {
        assert!(check(&RECIPE.replace("Y = { direction = \"output\", use = \"signal\" }\n", "")).is_err());
    }

    fn check_fingers(ng: &str, fingers: u32) -> Result<()> {
        let recipe: Recipe = toml::from_str(&format!("{RECIPE}[devices.MN]\nfingers = {fingers}\n"))?;
        recipe.check("ihp-sg13g2", &spice::parse(&SCHEMATIC.replace("l=0.13u\nXMP", &format!("l=0.13u {ng}\nXMP")))?)
    }

    #[test]
    fn fingers_agree_with_ng() {
        check_fingers("ng=2", 2).unwrap();
        check_fingers("", 3).unwrap();
    }

    #[test]
    fn fingers_contradicting_ng_fail() {
        eprintln!("recipe: fingers against ng, above and below");
        for (ng, fingers) in [("ng=2", 3), ("ng=2", 1), ("ng=1", 2)] {
            let error = format!("{:#}", check_fingers(ng, fingers).unwrap_err());
            eprintln!("  {ng}, fingers = {fingers}: {error}");
            let expected = format!("[devices.MN] fingers = {fingers} contradicts {ng} of device MN on line 3");
            assert!(error.contains(&expected) && error.contains("egret_inv_x1"), "{error}");
        }
    }

    #[test]
    fn loaded_recipe_names_its_files() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (recipe, schematic) = Recipe::load(&root.join("cells/egret_inv_x1.toml")).unwrap();
        assert_eq!(recipe.schematic_path, schematic);
        assert!(recipe.file().ends_with("cells/egret_inv_x1.toml"), "{}", recipe.file());
        assert!(recipe.schematic_file().ends_with("cells/egret_inv_x1.spice"), "{}", recipe.schematic_file());
    }

    #[test]
    fn kind_is_a_c_element_or_nothing() {
        let plain: Recipe = toml::from_str(RECIPE).unwrap();
        assert!(!plain.is_c_element().unwrap());
        let c_element: Recipe = toml::from_str(&format!("kind = \"c-element\"\n{RECIPE}")).unwrap();
        assert!(c_element.is_c_element().unwrap());
        let other: Recipe = toml::from_str(&format!("kind = \"c_element\"\n{RECIPE}")).unwrap();
        let error = other.is_c_element().unwrap_err().to_string();
        assert!(error.contains("kind 'c_element' is not c-element"), "{error}");
    }

    #[test]
    fn file_names_cannot_come_from_the_recipe() {
        assert!(toml::from_str::<Recipe>(&format!("path = \"x.toml\"\n{RECIPE}")).is_err());
    }
}
