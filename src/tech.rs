// Template and rules

use crate::geom::Layer;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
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
    contact_inset: f64,
    track_first: f64,
    track_pitch: f64,
    track_count: usize,
    gate_contact_tracks: Vec<usize>,
    via_tracks: [usize; 2],
    metal2_node_height: f64,
    wire_width: f64,
    contacted_pitch: f64,
    uncontacted_pitch: f64,
    contact_extension: f64,
    poly_pad: f64,
    poly_reach: f64,
}

#[derive(Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct ModelSettings {
    /// widest cell, in sites
    pub max_sites: i64,
    /// widths tried past the least placed one before a build gives up
    pub extra_sites: i64,
    /// placements tried at one width before the next width
    pub placements_per_width: usize,
    /// CP-SAT calls of one cell, placement and routing
    pub calls_per_cell: usize,
    /// CP-SAT random_seed of every call
    pub cpsat_seed: i64,
    /// CP-SAT num_workers of every call
    pub cpsat_workers: i64,
    /// CP-SAT max_deterministic_time of one call, in deterministic seconds
    pub cpsat_deterministic_limit: f64,
    /// CP-SAT max_deterministic_time of the router's wire length objective
    pub cpsat_wire_limit: f64,
    /// deterministic seconds of all the CP-SAT calls of one cell
    pub cpsat_cell_budget: f64,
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
    pub contact_inset: i64,
    /// heights of the Metal1 tracks, from the bottom
    pub tracks: Vec<i64>,
    pub gate_contact_tracks: Vec<usize>,
    pub via_tracks: (usize, usize),
    pub metal2_node_height: i64,
    pub wire_width: i64,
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
            let converted = if AREA_RULES.contains(&name.as_str()) { square_nm(*value) } else { um(*value) };
            rules.insert(name.clone(), converted.with_context(|| format!("rule {name}"))?);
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
            contact_inset: um(r.contact_inset)?,
            tracks: (0..r.track_count).map(|k| um(r.track_first + r.track_pitch * k as f64)).collect::<Result<_>>()?,
            gate_contact_tracks: r.gate_contact_tracks.clone(),
            via_tracks: (r.via_tracks[0], r.via_tracks[1]),
            metal2_node_height: um(r.metal2_node_height)?,
            wire_width: um(r.wire_width)?,
            contacted_pitch: um(r.contacted_pitch)?,
            uncontacted_pitch: um(r.uncontacted_pitch)?,
            contact_extension: um(r.contact_extension)?,
            poly_pad: um(r.poly_pad)?,
            poly_reach: um(r.poly_reach)?,
        };
        let layers = file.layers.iter().map(|(name, pair)| (name.clone(), Layer { layer: pair[0], datatype: pair[1] })).collect();
        if rows.tracks.len() < 2 {
            bail!("[rows] track_count must be at least 2");
        }
        if rows.gate_contact_tracks.is_empty() || rows.gate_contact_tracks.iter().any(|&track| track >= rows.tracks.len()) {
            bail!("[rows] gate_contact_tracks must name one or more of the {} tracks", rows.tracks.len());
        }
        if rows.via_tracks.0 > rows.via_tracks.1 || rows.via_tracks.1 >= rows.tracks.len() {
            bail!("[rows] via_tracks must be a rising pair of the {} tracks", rows.tracks.len());
        }
        if file.model.max_sites < 1 {
            bail!("[model] max_sites = {} must be at least 1", file.model.max_sites);
        }
        if i32::try_from(file.model.cpsat_seed).is_err() {
            bail!("[model] cpsat_seed = {} does not fit in 32 bits", file.model.cpsat_seed);
        }
        if file.model.cpsat_workers < 1 {
            bail!("[model] cpsat_workers = {} must be at least 1", file.model.cpsat_workers);
        }
        for (name, limit) in [("cpsat_deterministic_limit", file.model.cpsat_deterministic_limit), ("cpsat_wire_limit", file.model.cpsat_wire_limit), ("cpsat_cell_budget", file.model.cpsat_cell_budget)] {
            if !(limit.is_finite() && limit > 0.0) {
                bail!("[model] {name} = {limit} must be positive and finite");
            }
        }
        let tech = Tech { kit: file.kit, grid, layers, rules, template, rows, model: file.model };
        tech.check_layers(tech.layers.keys().map(String::as_str))?;
        Ok(tech)
    }

    /// Fails unless every width, space, enclosure and area rule of the given drawn layers is in the table.
    pub fn check_layers<'a>(&self, layers: impl IntoIterator<Item = &'a str>) -> Result<()> {
        let drawn: BTreeSet<&str> = layers.into_iter().collect();
        let mut problems = Vec::new();
        for layer in &drawn {
            if MARKER_LAYERS.contains(layer) {
                continue;
            }
            let Some(entry) = LAYER_RULES.iter().find(|entry| entry.layer == *layer) else {
                problems.push(format!("{layer} has no rule list in egret"));
                continue;
            };

            // own rules, then those that apply beside another drawn layer
            let mut needed: Vec<&str> = entry.own.to_vec();
            for (other, names) in entry.beside {
                if drawn.contains(other) {
                    needed.extend_from_slice(names);
                }
            }
            let missing: Vec<&str> = needed.into_iter().filter(|name| !self.rules.contains_key(*name)).collect();
            if !missing.is_empty() {
                problems.push(format!("{layer} lacks {}", missing.join(", ")));
            }
        }
        if !problems.is_empty() {
            bail!("refusing to draw, the rule table is incomplete: {}", problems.join("; "));
        }
        Ok(())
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

/// Width, space, enclosure and area rules of a drawn layer, alone and beside another drawn layer.
struct LayerRules {
    layer: &'static str,
    own: &'static [&'static str],
    beside: &'static [(&'static str, &'static [&'static str])],
}

// Rules for ThickGateOx, resistors, abutted ties, 45-degree shapes, lines over 10 um wide
// and density are left out, because no egret cell draws them.
const LAYER_RULES: [LayerRules; 9] = [
    LayerRules { layer: "NWell", own: &["NW.a", "NW.b"], beside: &[("Activ", &["NW.c", "NW.d", "NW.e", "NW.f"])] },
    LayerRules { layer: "Activ", own: &["Act.a", "Act.b", "Act.d", "Act.e"], beside: &[] },
    LayerRules {
        layer: "pSD",
        own: &["pSD.a", "pSD.b", "pSD.k", "pSD.l"],
        beside: &[("Activ", &["pSD.c", "pSD.c1", "pSD.d", "pSD.d1"]), ("GatPoly", &["pSD.i", "pSD.j"])],
    },
    // The rules document sets no value on drawn nSD, because n+ regions are derived from pSD.
    LayerRules { layer: "nSD", own: &[], beside: &[] },
    LayerRules { layer: "GatPoly", own: &["Gat.a", "Gat.b", "Gat.e"], beside: &[("Activ", &["Gat.c", "Gat.d", "Act.c"])] },
    LayerRules {
        layer: "Cont",
        own: &["Cnt.a", "Cnt.b", "Cnt.b1"],
        beside: &[("Activ", &["Cnt.c", "Cnt.e"]), ("GatPoly", &["Cnt.d", "Cnt.f"]), ("pSD", &["Cnt.g1", "Cnt.g2"])],
    },
    LayerRules { layer: "Metal1", own: &["M1.a", "M1.b", "M1.d", "M1.e"], beside: &[("Cont", &["M1.c", "M1.c1"]), ("Via1", &["V1.c", "V1.c1"])] },
    LayerRules { layer: "Via1", own: &["V1.a", "V1.b", "V1.b1"], beside: &[] },
    LayerRules { layer: "Metal2", own: &["M2.a", "M2.b", "M2.d", "M2.e"], beside: &[("Via1", &["M2.c", "M2.c1"])] },
];

/// Pin, label and boundary layers, which carry no drawing rules.
const MARKER_LAYERS: [&str; 5] = ["Metal1_pin", "Metal1_text", "Metal2_pin", "Metal2_text", "prBoundary"];

/// Rules given in um2 and kept in nm2.
const AREA_RULES: [&str; 7] = ["Act.d", "Act.e", "pSD.k", "pSD.l", "Gat.e", "M1.d", "M2.d"];

/// Converts um2 to nm2 and fails on a fraction of a nm2.
fn square_nm(value: f64) -> Result<i64> {
    let scaled = value * 1e6;
    let rounded = scaled.round() as i64;
    if (scaled - rounded as f64).abs() > 1e-3 || rounded <= 0 {
        bail!("{value} um2 is not a whole positive number of nm2");
    }
    Ok(rounded)
}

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
    fn cpsat_settings_are_read() {
        eprintln!("tech: read the CP-SAT settings");
        let model = Tech::parse(&project_tech()).unwrap().model;
        assert_eq!((model.cpsat_seed, model.cpsat_workers, model.cpsat_deterministic_limit), (1, 2, 30.0));
        let text = project_tech().replace("cpsat_workers = 2", "cpsat_workers = 1");
        assert_eq!(Tech::parse(&text).unwrap().model.cpsat_workers, 1);
    }

    #[test]
    fn bad_cpsat_settings_fail() {
        for (from, to, word) in [
            ("cpsat_workers = 2", "cpsat_workers = 0", "cpsat_workers"),
            ("cpsat_workers = 2", "", "cpsat_workers"),
            ("cpsat_seed = 1", "cpsat_seed = 4294967296", "cpsat_seed"),
            ("cpsat_deterministic_limit = 30.0", "cpsat_deterministic_limit = 0.0", "cpsat_deterministic_limit"),
            ("cpsat_deterministic_limit = 30.0", "cpsat_deterministic_limit = -1.0", "cpsat_deterministic_limit"),
            ("cpsat_deterministic_limit = 30.0", "cpsat_deterministic_limit = inf", "cpsat_deterministic_limit"),
            ("cpsat_wire_limit = 3.0", "cpsat_wire_limit = 0.0", "cpsat_wire_limit"),
            ("cpsat_wire_limit = 3.0", "", "cpsat_wire_limit"),
            ("cpsat_cell_budget = 200.0", "cpsat_cell_budget = -1.0", "cpsat_cell_budget"),
        ] {
            let text = project_tech().replace(from, to);
            assert_ne!(text, project_tech(), "{from} is not in the project file");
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

    /// Drops the line that holds a rule or a layer.
    fn without(text: &str, name: &str) -> String {
        let starts = [format!("\"{name}\" ="), format!("{name} =")];
        let kept: Vec<&str> = text.lines().filter(|line| !starts.iter().any(|start| line.starts_with(start.as_str()))).collect();
        assert_eq!(kept.len() + 1, text.lines().count(), "{name} is not one line of the file");
        kept.join("\n")
    }

    fn refusal(text: &str) -> String {
        Tech::parse(text).err().expect("the file loads").to_string()
    }

    #[test]
    fn every_rule_loads_in_their_units() {
        let tech = Tech::parse(&project_tech()).unwrap();
        assert_eq!(tech.rule("M2.d").unwrap(), 144_000);
        assert_eq!(tech.rule("Act.d").unwrap(), 122_000);
        assert_eq!(tech.rule("M2.c").unwrap(), 5);
        assert_eq!(tech.rule("M1.c").unwrap(), 0);
        assert_eq!(tech.rule("V1.b").unwrap(), 220);
    }

    #[test]
    fn table_without_m2_d_refuses_metal2() {
        let error = refusal(&without(&project_tech(), "M2.d"));
        assert!(error.contains("Metal2 lacks M2.d"), "{error}");
    }

    #[test]
    fn table_without_m2_d_loads_when_metal2_is_not_drawn() {
        let text = without(&without(&project_tech(), "M2.d"), "Metal2");
        assert!(Tech::parse(&text).is_ok());
    }

    #[test]
    fn enclosure_is_needed_only_beside_its_via() {
        let text = without(&project_tech(), "M2.c1");
        assert!(refusal(&text).contains("Metal2 lacks M2.c1"));
        assert!(Tech::parse(&without(&text, "Via1")).is_ok());
    }

    #[test]
    fn refusal_names_every_layer_and_rule() {
        let text = without(&without(&without(&project_tech(), "M2.d"), "M2.a"), "V1.b");
        let error = refusal(&text);
        assert!(error.contains("Metal2 lacks M2.a, M2.d"), "{error}");
        assert!(error.contains("Via1 lacks V1.b"), "{error}");
    }

    #[test]
    fn layers_of_one_cell_are_checked_alone() {
        let tech = Tech::parse(&project_tech()).unwrap();
        let mut partial = tech.clone();
        partial.rules.remove("M2.d");
        assert!(partial.check_layers(["Activ", "GatPoly", "Cont", "Metal1"]).is_ok());
        assert!(partial.check_layers(["Metal1", "Metal2"]).unwrap_err().to_string().contains("M2.d"));
        assert!(tech.check_layers(["Metal1", "Via1", "Metal2"]).is_ok());
    }

    #[test]
    fn layer_without_rule_list_is_refused() {
        let text = project_tech().replace("NWell = [31, 0]", "NWell = [31, 0]\nMetal3 = [30, 0]");
        assert!(refusal(&text).contains("Metal3 has no rule list"));
    }

    #[test]
    fn area_off_the_nm2_fails() {
        let text = project_tech().replace("\"M2.d\" = 0.144 ", "\"M2.d\" = 0.1440005 ");
        assert!(refusal(&text).contains("M2.d"));
        let text = project_tech().replace("\"M2.d\" = 0.144 ", "\"M2.d\" = 0.144001 ");
        assert_eq!(Tech::parse(&text).unwrap().rule("M2.d").unwrap(), 144_001);
    }

    #[test]
    fn rules_equal_the_kit_table() {
        let Some(pdk_root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set, so the kit's rule table cannot be found") };
        let path = std::path::Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
        let kit_text = std::fs::read_to_string(&path).unwrap();

        // read the flat "name": value lines
        let mut kit = BTreeMap::new();
        for line in kit_text.lines() {
            let Some((name, value)) = line.trim().trim_end_matches(',').split_once(':') else { continue };
            if let Ok(value) = value.trim().parse::<f64>() {
                kit.insert(name.trim().trim_matches('"').to_string(), value);
            }
        }
        assert!(kit.len() > 100, "read only {} rules from {}", kit.len(), path.display());

        // compare, with Metal2 under the kit's Metal(n) names
        let file: TechFile = toml::from_str(&project_tech()).unwrap();
        let mut absent = Vec::new();
        for (name, value) in &file.rules {
            let kit_name = name.replacen("M2.", "Mn.", 1).replace('.', "_");
            match kit.get(&kit_name) {
                Some(kit_value) => assert!((kit_value - value).abs() < 1e-9, "{name} is {value} here and {kit_value} in the kit"),
                None => absent.push(name.as_str()),
            }
        }
        assert_eq!(absent, ["M2.c1"]);
    }
}
