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
}

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct DeviceRecipe {
    pub fingers: Option<u32>,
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
    #[serde(default)]
    pub devices: BTreeMap<String, DeviceRecipe>,
}

#[derive(Debug, Clone)]
pub struct PinRole {
    pub direction: Direction,
    pub pin_use: PinUse,
}

impl Recipe {
    pub fn load(path: &Path) -> Result<(Recipe, PathBuf)> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read recipe {}", path.display()))?;
        let recipe: Recipe = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
        let folder = path.parent().unwrap_or(Path::new("."));
        let schematic = folder.join(recipe.schematic.clone().unwrap_or(format!("{}.spice", recipe.cell)));
        Ok((recipe, schematic))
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
        for name in self.devices.keys() {
            if circuit.device(name).is_none() {
                bail!("cell {}: the recipe names device {name}, which the schematic lacks", self.cell);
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
}
