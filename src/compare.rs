// Kit comparison report

use crate::liberty::{Cell, Library};
use crate::logic::Expr;
use crate::verilog::equivalent;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// A table point by value: input transition and output load.
#[derive(Debug, Clone, Copy)]
pub struct Point {
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub points: Vec<[f64; 2]>,
    #[serde(rename = "pair")]
    pub pairs: Vec<Pair>,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub egret: String,
    pub kit: String,
    pub points: Option<Vec<[f64; 2]>>,
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub egret: String,
    pub kit_measured: String,
    pub kit_shipped: String,
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let config: Config = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
        check_points(&config.points).with_context(|| format!("points in {}", path.display()))?;
        for pair in &config.pairs {
            if let Some(points) = &pair.points {
                check_points(points).with_context(|| format!("points of {} in {}", pair.egret, path.display()))?;
            }
        }
        if config.pairs.is_empty() || config.corners.is_empty() {
            bail!("{} needs at least one pair and one corner", path.display());
        }
        Ok(config)
    }
}

// The switching energy is read at the middle point, so the count must be odd.
fn check_points(points: &[[f64; 2]]) -> Result<()> {
    if points.len().is_multiple_of(2) {
        bail!("{} points leave no middle point for the switching energy", points.len());
    }
    for [slew, load] in points {
        if !(*slew > 0.0 && *load > 0.0) {
            bail!("point ({slew} ns, {load} pF) is not positive");
        }
    }
    Ok(())
}

/// Replaces $PDK_ROOT in a configured path, and fails on any other variable.
pub fn expand(path: &str) -> Result<PathBuf> {
    let mut text = path.replace("${PDK_ROOT}", "$PDK_ROOT");
    if text.contains("$PDK_ROOT") {
        let Some(root) = std::env::var_os("PDK_ROOT") else { bail!("{path} names $PDK_ROOT, which is not set") };
        text = text.replace("$PDK_ROOT", &root.to_string_lossy());
    }
    if text.contains('$') {
        bail!("{path} names a variable other than $PDK_ROOT");
    }
    Ok(PathBuf::from(text))
}

/// What a larger figure means for egret.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Quantity {
    Area,
    Capacitance,
    Delay,
    Transition,
    Leakage,
    Energy,
}

impl Quantity {
    fn unit(self) -> &'static str {
        match self {
            Quantity::Area => "um²",
            Quantity::Capacitance => "fF",
            Quantity::Delay | Quantity::Transition => "ps",
            Quantity::Leakage => "nW",
            Quantity::Energy => "fJ",
        }
    }

    fn worse(self) -> &'static str {
        match self {
            Quantity::Area => "larger",
            Quantity::Capacitance => "more input capacitance",
            Quantity::Delay => "slower",
            Quantity::Transition => "slower transition",
            Quantity::Leakage => "more leakage",
            Quantity::Energy => "more energy",
        }
    }

    fn format(self, value: f64) -> String {
        match self {
            Quantity::Area => format!("{value:.4}"),
            Quantity::Capacitance | Quantity::Energy => format!("{value:.3}"),
            Quantity::Delay | Quantity::Transition => format!("{value:.1}"),
            Quantity::Leakage => format!("{value:.4}"),
        }
    }
}

/// One row of a pair's table: egret measured, kit measured, kit shipped.
#[derive(Debug, Clone)]
pub struct Figure {
    pub label: String,
    pub quantity: Quantity,
    pub values: [f64; 3],
}

#[derive(Debug, Clone)]
enum Source {
    Area,
    Capacitance { pin: String },
    Table { output: String, related: String, table: &'static str, point: Point },
    Leakage,
    Energy { output: String, related: String, point: Point },
}

pub fn run(config_path: &Path, out: &Path, command: &str, commit: &str) -> Result<()> {
    let config = Config::load(config_path)?;

    // read every file before the first figure
    let mut corners = Vec::new();
    for corner in &config.corners {
        let mut libraries = Vec::new();
        for path in [&corner.egret, &corner.kit_measured, &corner.kit_shipped] {
            let path = expand(path)?;
            eprintln!("{}: reading {}", corner.name, path.display());
            libraries.push(Library::read(&path)?);
        }
        corners.push((corner, libraries));
    }

    let mut report = header(&config, &corners, command, commit);
    for (corner, libraries) in &corners {
        report.push_str(&format!("\n## {}\n", corner.name));
        for pair in &config.pairs {
            eprintln!("{}: comparing {} with {}", corner.name, pair.egret, pair.kit);
            let points = pair.points.as_ref().unwrap_or(&config.points);
            let figures = pair_figures(libraries, pair, points).with_context(|| format!("corner {}, pair {} and {}", corner.name, pair.egret, pair.kit))?;
            report.push_str(&pair_section(pair, &figures));
        }
    }
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(out, report).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("wrote {}", out.display());
    Ok(())
}

fn header(config: &Config, corners: &[(&Corner, Vec<Library>)], command: &str, commit: &str) -> String {
    let points: Vec<String> = config.points.iter().map(|[slew, load]| format!("({slew} ns, {load} pF)")).collect();
    let mut text = String::from("# Kit comparison\n\n");
    text.push_str(&format!("Made by `{command}` at commit {commit}.\n\n"));
    text.push_str("This file is generated by `egret compare`, which reads the Liberty files below and runs no simulation. Do not edit it.\n\n");
    text.push_str(
        "Each egret cell is set beside the kit cell that it is compared with. The egret column and the kit-measured column come from the same characteriser, \
         `egret char`, which for the kit column runs on the netlist that `signoff extract` writes for the kit cell. The kit-shipped column is read from the kit's own Liberty file.\n\n",
    );
    text.push_str(&format!(
        "Delays and transitions are table entries at the points {} (input transition, output load) unless a pair states its own, and they are read without interpolation. \
         Switching energy is rise_power plus fall_power of the output's internal_power at the middle point. It excludes the energy C·V² that charges the load. \
         Input capacitance is the pin's capacitance attribute.\n\n",
        points.join(", ")
    ));
    text.push_str("| corner | column | file | library | voltage (V) | temperature (°C) |\n|---|---|---|---|---|---|\n");
    for (corner, libraries) in corners {
        // name the files as the configuration does, so that no machine's PDK path is written
        let paths = [&corner.egret, &corner.kit_measured, &corner.kit_shipped];
        for ((column, library), path) in ["egret measured", "kit measured", "kit shipped"].iter().zip(libraries).zip(paths) {
            let stated = |name: &str| library.attribute(name).unwrap_or("not stated").to_string();
            text.push_str(&format!(
                "| {} | {column} | {} | {} | {} | {} |\n",
                corner.name,
                path,
                library.name(),
                stated("nom_voltage"),
                stated("nom_temperature")
            ));
        }
    }
    text
}

/// Reads every figure of a pair from the three libraries of a corner.
fn pair_figures(libraries: &[Library], pair: &Pair, points: &[[f64; 2]]) -> Result<Vec<Figure>> {
    let egret = libraries[0].cell(&pair.egret)?;
    let kits = [libraries[1].cell(&pair.kit)?, libraries[2].cell(&pair.kit)?];

    // pins and arcs of the egret cell, matched in both kit cells
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in egret.pins() {
        match pin.direction() {
            Some("input") => inputs.push(pin.name().to_string()),
            Some("output") => outputs.push(pin.name().to_string()),
            other => bail!("pin {} of {} has direction {}, which is not compared", pin.name(), pair.egret, other.unwrap_or("none")),
        }
    }
    if outputs.is_empty() {
        bail!("{} has no output pin", pair.egret);
    }
    for output in &outputs {
        let function = function(&egret, output)?;
        for (kit, library) in kits.iter().zip(&libraries[1..]) {
            if !equivalent(&function, &self::function(kit, output)?)? {
                bail!("pin {output} of {} in {} has another function than in {}", pair.kit, library.source, libraries[0].source);
            }
        }
    }

    let mut sources = vec![(String::from("area"), Quantity::Area, Source::Area)];
    for pin in &inputs {
        sources.push((format!("input capacitance of {pin}"), Quantity::Capacitance, Source::Capacitance { pin: pin.clone() }));
    }
    let mut arcs = Vec::new();
    for output in &outputs {
        let related = egret.pin(output)?.related_pins();
        if related.is_empty() {
            bail!("pin {output} of {} has no timing arc", pair.egret);
        }
        arcs.extend(related.into_iter().map(|input| (input.to_string(), output.clone())));
    }
    let points: Vec<Point> = points.iter().map(|[slew_ns, load_pf]| Point { slew_ns: *slew_ns, load_pf: *load_pf }).collect();
    for (related, output) in &arcs {
        for (table, quantity) in [
            ("cell_rise", Quantity::Delay),
            ("cell_fall", Quantity::Delay),
            ("rise_transition", Quantity::Transition),
            ("fall_transition", Quantity::Transition),
        ] {
            for point in &points {
                let label = format!("{table} {related} to {output} at {} ns, {} pF", point.slew_ns, point.load_pf);
                sources.push((label, quantity, Source::Table { output: output.clone(), related: related.clone(), table, point: *point }));
            }
        }
    }
    sources.push((String::from("cell_leakage_power"), Quantity::Leakage, Source::Leakage));
    let middle = points[points.len() / 2];
    for (related, output) in &arcs {
        let label = format!("switching energy {related} to {output} at {} ns, {} pF", middle.slew_ns, middle.load_pf);
        sources.push((label, Quantity::Energy, Source::Energy { output: output.clone(), related: related.clone(), point: middle }));
    }

    let cells = [(egret, &libraries[0]), (kits[0], &libraries[1]), (kits[1], &libraries[2])];
    let mut figures = Vec::new();
    for (label, quantity, source) in sources {
        let mut values = [0.0; 3];
        for (value, (cell, library)) in values.iter_mut().zip(cells) {
            *value = read(library, &cell, &source).with_context(|| format!("{label} of {} in {}", cell.name(), library.source))?;
        }
        figures.push(Figure { label, quantity, values });
    }
    Ok(figures)
}

fn function(cell: &Cell, output: &str) -> Result<Expr> {
    let pin = cell.pin(output)?;
    let Some(text) = pin.attribute("function") else { bail!("pin {output} of {} has no function", cell.name()) };
    Expr::parse(text).with_context(|| format!("pin {output} of {}", cell.name()))
}

/// Reads one figure in the report's units.
fn read(library: &Library, cell: &Cell, source: &Source) -> Result<f64> {
    let units = library.units;
    let entry = |output: &str, related: &str, kind: &str, table: &str, point: Point| -> Result<f64> {
        let pin = cell.pin(output)?;
        let group = pin.arc(kind, related)?;
        pin.table(group, table)?.at(point.slew_ns / units.time_ns, point.load_pf / units.capacitance_pf)
    };
    Ok(match source {
        Source::Area => cell.number("area")?,
        Source::Capacitance { pin } => cell.pin(pin)?.number("capacitance")? * units.capacitance_pf * 1e3,
        Source::Table { output, related, table, point } => entry(output, related, "timing", table, *point)? * units.time_ns * 1e3,
        Source::Leakage => cell.number("cell_leakage_power")? * units.leakage_pw * 1e-3,
        Source::Energy { output, related, point } => {
            let rise = entry(output, related, "internal_power", "rise_power", *point)?;
            let fall = entry(output, related, "internal_power", "fall_power", *point)?;
            (rise + fall) * units.energy_pj * 1e3
        }
    })
}

fn pair_section(pair: &Pair, figures: &[Figure]) -> String {
    let mut text = format!("\n### {} and {}\n\n", pair.egret, pair.kit);
    text.push_str("| figure | egret measured | kit measured | kit shipped |\n|---|---|---|---|\n");
    for figure in figures {
        let [egret, measured, shipped] = figure.values.map(|value| figure.quantity.format(value));
        text.push_str(&format!("| {} ({}) | {egret} | {measured} | {shipped} |\n", figure.label, figure.quantity.unit()));
    }
    let excesses = excesses(figures);
    if excesses.is_empty() {
        text.push_str(&format!("\n{} is nowhere larger, slower or hungrier than {} as the same characteriser measures it.\n", pair.egret, pair.kit));
    } else {
        text.push_str(&format!("\nWhere {} is larger, slower or hungrier than {} as the same characteriser measures it:\n\n", pair.egret, pair.kit));
        for line in excesses {
            text.push_str(&format!("- {line}\n"));
        }
    }
    text
}

/// Lists every figure in which egret exceeds the kit as measured by the same characteriser.
pub fn excesses(figures: &[Figure]) -> Vec<String> {
    let mut lines = Vec::new();
    for figure in figures {
        let [egret, kit, _] = figure.values;
        if egret <= kit {
            continue;
        }
        let unit = figure.quantity.unit();
        let (shown_egret, shown_kit) = (figure.quantity.format(egret), figure.quantity.format(kit));
        let ratio = if kit > 0.0 { format!("{:.3} times the kit's", egret / kit) } else { String::from("no ratio, as the kit's figure is not positive") };
        lines.push(format!("{}: {shown_egret} {unit} against {shown_kit} {unit}, {ratio} ({})", figure.label, figure.quantity.worse()));
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(quantity: Quantity, egret: f64, kit: f64) -> Figure {
        Figure { label: String::from("figure"), quantity, values: [egret, kit, 1.0] }
    }

    #[test]
    fn lists_egret_above_the_kit_only() {
        let above = excesses(&[figure(Quantity::Delay, 120.0, 100.0)]);
        assert_eq!(above, vec!["figure: 120.0 ps against 100.0 ps, 1.200 times the kit's (slower)"]);
        assert!(excesses(&[figure(Quantity::Delay, 100.0, 120.0)]).is_empty());
        assert!(excesses(&[figure(Quantity::Area, 5.0, 5.0)]).is_empty());
        let mixed = excesses(&[figure(Quantity::Leakage, 0.05, 0.063), figure(Quantity::Energy, 3.55, 3.41), figure(Quantity::Area, 4.5, 5.4432)]);
        assert_eq!(mixed.len(), 1);
        assert!(mixed[0].contains("1.041 times") && mixed[0].contains("more energy"), "{}", mixed[0]);
    }

    #[test]
    fn kit_figure_of_zero_gives_no_ratio() {
        let lines = excesses(&[figure(Quantity::Leakage, 0.01, 0.0)]);
        assert!(lines[0].contains("no ratio"), "{}", lines[0]);
    }

    #[test]
    fn points_need_a_middle() {
        assert!(check_points(&[[0.0186, 0.001], [0.3294, 0.0648], [1.263, 0.18]]).is_ok());
        assert!(check_points(&[[0.0186, 0.001], [0.3294, 0.0648]]).is_err());
        assert!(check_points(&[]).is_err());
        assert!(check_points(&[[0.0, 0.001]]).is_err());
    }

    #[test]
    fn expands_only_pdk_root() {
        assert!(expand("$FLOW_HOME/x.lib").is_err());
        assert_eq!(expand("build/lib/tt/egret_tt.lib").unwrap(), PathBuf::from("build/lib/tt/egret_tt.lib"));
    }
}
