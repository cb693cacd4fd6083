// Template and rules

use crate::geom::Layer;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TechFile {
    kit: String,
    grid: f64,
    layers: BTreeMap<String, [u16; 2]>,
    rules: BTreeMap<String, f64>,
    template: TemplateFile,
    rows: RowsFile,
    model: ModelSettings,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TemplateFile {
    row_height: f64,
    site: f64,
    site_name: String,
    vss_rail: [f64; 2],
    vdd_rail: [f64; 2],
    nwell: [f64; 2],
    nwell_overhang: f64,
    substrate_tap: [f64; 2],
    substrate_tap_psd: [f64; 2],
    well_tap: [f64; 2],
    tap_contact_pitch: f64,
    tap_contact_offset: f64,
    psd: [f64; 2],
    psd_overhang: f64,
    metal2_pitch: f64,
    metal2_offset: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RowsFile {
    nmos_bottom: f64,
    nmos_max_width: f64,
    pmos_top: f64,
    pmos_max_width: f64,
    contact_pitch: f64,
    channel_bottom: f64,
    channel_top: f64,
    diffusion_metal_width: f64,
    wire_width: f64,
    channel_metal_width: f64,
    contacted_pitch: f64,
    uncontacted_pitch: f64,
    contact_extension: f64,
    poly_pad: f64,
    poly_reach: f64,
}

#[derive(Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct ModelSettings {
    pub seed: u32,
    pub rlimit: u64,
    /// widest cell, in sites
    pub max_sites: i64,
}

/// Template in nanometres.
#[derive(Clone, Debug)]
pub struct Template {
    pub row_height: i64,
    pub site: i64,
    pub site_name: String,
    pub vss_rail: (i64, i64),
    pub vdd_rail: (i64, i64),
    pub nwell: (i64, i64),
    pub nwell_overhang: i64,
    pub substrate_tap: (i64, i64),
    pub substrate_tap_psd: (i64, i64),
    pub well_tap: (i64, i64),
    pub tap_contact_pitch: i64,
    pub tap_contact_offset: i64,
    pub psd: (i64, i64),
    pub psd_overhang: i64,
    pub metal2_pitch: i64,
    pub metal2_offset: i64,
}

/// Device rows and channel in nanometres.
#[derive(Clone, Debug)]
pub struct Rows {
    pub nmos_bottom: i64,
    pub nmos_max_width: i64,
    pub pmos_top: i64,
    pub pmos_max_width: i64,
    pub contact_pitch: i64,
    pub channel_bottom: i64,
    pub channel_top: i64,
    pub diffusion_metal_width: i64,
    pub wire_width: i64,
    pub channel_metal_width: i64,
    pub contacted_pitch: i64,
    pub uncontacted_pitch: i64,
    pub contact_extension: i64,
    pub poly_pad: i64,
    pub poly_reach: i64,
}

#[derive(Clone, Debug)]
pub struct Tech {
    pub kit: String,
    pub grid: i64,
    layers: BTreeMap<String, Layer>,
    rules: BTreeMap<String, i64>,
    pub template: Template,
    pub rows: Rows,
    pub model: ModelSettings,
}

impl Tech {
    pub fn load(path: &Path) -> Result<Tech> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Tech::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Tech> {
        let file: TechFile = toml::from_str(text)?;
        let grid = nm(file.grid, 1)?;
        let um = |value: f64| nm(value, grid);
        let pair = |value: [f64; 2]| -> Result<(i64, i64)> { Ok((nm(value[0], grid)?, nm(value[1], grid)?)) };

        // convert rules, keeping areas in nm2
        let mut rules = BTreeMap::new();
        for (name, value) in &file.rules {
            let converted = if name == "M1.d" { (value * 1e6).round() as i64 } else { um(*value).with_context(|| format!("rule {name}"))? };
            rules.insert(name.clone(), converted);
        }

        let t = &file.template;
        let template = Template {
            row_height: um(t.row_height)?,
            site: um(t.site)?,
            site_name: t.site_name.clone(),
            vss_rail: pair(t.vss_rail)?,
            vdd_rail: pair(t.vdd_rail)?,
            nwell: pair(t.nwell)?,
            nwell_overhang: um(t.nwell_overhang)?,
            substrate_tap: pair(t.substrate_tap)?,
            substrate_tap_psd: pair(t.substrate_tap_psd)?,
            well_tap: pair(t.well_tap)?,
            tap_contact_pitch: um(t.tap_contact_pitch)?,
            tap_contact_offset: um(t.tap_contact_offset)?,
            psd: pair(t.psd)?,
            psd_overhang: um(t.psd_overhang)?,
            metal2_pitch: um(t.metal2_pitch)?,
            metal2_offset: um(t.metal2_offset)?,
        };
        let r = &file.rows;
        let rows = Rows {
            nmos_bottom: um(r.nmos_bottom)?,
            nmos_max_width: um(r.nmos_max_width)?,
            pmos_top: um(r.pmos_top)?,
            pmos_max_width: um(r.pmos_max_width)?,
            contact_pitch: um(r.contact_pitch)?,
            channel_bottom: um(r.channel_bottom)?,
            channel_top: um(r.channel_top)?,
            diffusion_metal_width: um(r.diffusion_metal_width)?,
            wire_width: um(r.wire_width)?,
            channel_metal_width: um(r.channel_metal_width)?,
            contacted_pitch: um(r.contacted_pitch)?,
            uncontacted_pitch: um(r.uncontacted_pitch)?,
            contact_extension: um(r.contact_extension)?,
            poly_pad: um(r.poly_pad)?,
            poly_reach: um(r.poly_reach)?,
        };
        let layers = file.layers.iter().map(|(name, pair)| (name.clone(), Layer { layer: pair[0], datatype: pair[1] })).collect();
        if file.model.max_sites < 1 {
            bail!("[model] max_sites = {} must be at least 1", file.model.max_sites);
        }
        let tech = Tech { kit: file.kit, grid, layers, rules, template, rows, model: file.model };

        // check that every rule the generator reads is present
        for name in REQUIRED_RULES {
            tech.rule(name)?;
        }
        Ok(tech)
    }

    pub fn rule(&self, name: &str) -> Result<i64> {
        match self.rules.get(name) {
            Some(value) => Ok(*value),
            None => bail!("the technology file has no rule {name}"),
        }
    }

    pub fn layer(&self, name: &str) -> Layer {
        match self.layers.get(name) {
            Some(layer) => *layer,
            None => panic!("layer {name} is not in the technology file"),
        }
    }
}

const REQUIRED_RULES: [&str; 20] = [
    "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b",
    "M1.c1", "M1.d", "M1.e", "V1.a", "V1.c", "V1.c1",
];

/// Converts um to nm and fails off the grid.
fn nm(value: f64, grid: i64) -> Result<i64> {
    let scaled = value * 1000.0;
    let rounded = scaled.round() as i64;
    if (scaled - rounded as f64).abs() > 1e-6 || rounded % grid != 0 {
        bail!("{value} um is not on the {grid} nm grid");
    }
    Ok(rounded)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project_tech() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tech/sg13g2.toml")).unwrap()
    }

    #[test]
    fn project_file_loads() {
        let tech = Tech::parse(&project_tech()).unwrap();
        assert_eq!(tech.template.site, 480);
        assert_eq!(tech.rule("M1.d").unwrap(), 90_000);
        assert_eq!(tech.rows.contacted_pitch, tech.rule("Gat.a").unwrap() + 2 * tech.rule("Cnt.f").unwrap() + tech.rule("Cnt.a").unwrap());
        assert_eq!(tech.rows.uncontacted_pitch, tech.rule("Gat.a").unwrap() + tech.rule("Gat.b").unwrap());
    }

    #[test]
    fn off_grid_value_fails() {
        let text = project_tech().replace("site = 0.48", "site = 0.4812");
        assert!(Tech::parse(&text).is_err());
    }

    #[test]
    fn max_sites_is_read() {
        assert_eq!(Tech::parse(&project_tech()).unwrap().model.max_sites, 40);
        let text = project_tech().replace("max_sites = 40", "max_sites = 1");
        assert_eq!(Tech::parse(&text).unwrap().model.max_sites, 1);
    }

    #[test]
    fn bad_max_sites_fails() {
        for (to, word) in [("max_sites = 0", "max_sites"), ("max_sites = -3", "max_sites"), ("", "max_sites"), ("max_sites = \"wide\"", "")] {
            let text = project_tech().replace("max_sites = 40", to);
            let error = format!("{:#}", Tech::parse(&text).err().unwrap());
            eprintln!("  {to:?}: {error}");
            assert!(error.contains(word), "{error}");
        }
    }

    #[test]
    fn missing_rule_fails() {
        let text = project_tech().replace("\"Cnt.f\" = 0.11", "");
        let error = Tech::parse(&text).err().unwrap().to_string();
        assert!(error.contains("Cnt.f"), "{error}");
    }
}
