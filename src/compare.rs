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
    pub kit_check: KitCheck,
}

/// Agreement that the kit-measured column must keep with the kit's shipped Liberty.
#[derive(Deserialize, Debug, Clone, Copy)]
#[serde(deny_unknown_fields)]
pub struct KitCheck {
    pub bound: f64,
    pub order_band: f64,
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
        let KitCheck { bound, order_band } = config.kit_check;
        if !(bound.is_finite() && bound > 1.0) {
            bail!("kit_check.bound in {} is {bound}, and must be a ratio above 1", path.display());
        }
        if !(order_band.is_finite() && (0.0..1.0).contains(&order_band)) {
            bail!("kit_check.order_band in {} is {order_band}, and must be a fraction from 0 to below 1", path.display());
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

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Edge {
    Rise,
    Fall,
}

/// One row of a pair's table: egret measured, kit measured, kit shipped.
/// A table entry also names its edge and the arc and point that it shares with the other edge.
#[derive(Debug, Clone)]
pub struct Figure {
    pub label: String,
    pub quantity: Quantity,
    pub values: [f64; 3],
    pub edge: Option<(Edge, String)>,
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
    let mut agreements = Vec::new();
    let mut faults = Vec::new();
    for (corner, libraries) in &corners {
        report.push_str(&format!("\n## {}\n", corner.name));
        for pair in &config.pairs {
            eprintln!("{}: comparing {} with {}", corner.name, pair.egret, pair.kit);
            let points = pair.points.as_ref().unwrap_or(&config.points);
            let figures = pair_figures(libraries, pair, points).with_context(|| format!("corner {}, pair {} and {}", corner.name, pair.egret, pair.kit))?;
            report.push_str(&pair_section(pair, &figures));

            // hold the kit-measured column to the shipped one
            let agreement = agreement(&figures, &config.kit_check);
            faults.extend(agreement.faults.iter().map(|fault| format!("{} {}: {fault}", corner.name, pair.kit)));
            agreements.push((corner.name.as_str(), pair.kit.as_str(), agreement));
        }
    }
    if !faults.is_empty() {
        bail!(
            "the kit-measured column disagrees with the kit's shipped Liberty in {} places, so the characteriser is suspect and no report is written:\n  {}",
            faults.len(),
            faults.join("\n  ")
        );
    }
    report.push_str(&agreement_section(&config.kit_check, &agreements));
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
    text.push_str(
        "A figure is listed as one in which egret exceeds the kit where the egret value, as printed, is above the kit's and their ratio, \
         printed to three decimals, is above 1.000.\n\n",
    );
    let KitCheck { bound, order_band } = config.kit_check;
    text.push_str(&format!(
        "A fault in the characteriser would move the egret and kit-measured columns together, so the kit-measured column is held to the kit-shipped one. \
         `egret compare` fails, and writes no report, where the larger of a kit-measured figure and the shipped one is more than {bound} times the smaller, \
         or where the rise and fall entries of a delay or transition come in opposite orders in the two columns. \
         Rise and fall entries that differ by no more than {} % of the larger are taken as level, and their order is not compared. \
         Area is not checked, because the characteriser reads it from the kit's LEF and does not measure it. \
         The last section gives the result.\n\n",
        order_band * 100.0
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

    let mut sources = vec![(String::from("area"), Quantity::Area, Source::Area, None)];
    for pin in &inputs {
        sources.push((format!("input capacitance of {pin}"), Quantity::Capacitance, Source::Capacitance { pin: pin.clone() }, None));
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
        for (table, quantity, edge) in [
            ("cell_rise", Quantity::Delay, Edge::Rise),
            ("cell_fall", Quantity::Delay, Edge::Fall),
            ("rise_transition", Quantity::Transition, Edge::Rise),
            ("fall_transition", Quantity::Transition, Edge::Fall),
        ] {
            for point in &points {
                let place = format!("{related} to {output} at {} ns, {} pF", point.slew_ns, point.load_pf);
                let source = Source::Table { output: output.clone(), related: related.clone(), table, point: *point };
                sources.push((format!("{table} {place}"), quantity, source, Some((edge, place))));
            }
        }
    }
    sources.push((String::from("cell_leakage_power"), Quantity::Leakage, Source::Leakage, None));
    let middle = points[points.len() / 2];
    for (related, output) in &arcs {
        let label = format!("switching energy {related} to {output} at {} ns, {} pF", middle.slew_ns, middle.load_pf);
        sources.push((label, Quantity::Energy, Source::Energy { output: output.clone(), related: related.clone(), point: middle }, None));
    }

    let cells = [(egret, &libraries[0]), (kits[0], &libraries[1]), (kits[1], &libraries[2])];
    let mut figures = Vec::new();
    for (label, quantity, source, edge) in sources {
        let mut values = [0.0; 3];
        for (value, (cell, library)) in values.iter_mut().zip(cells) {
            *value = read(library, &cell, &source).with_context(|| format!("{label} of {} in {}", cell.name(), library.source))?;
        }
        figures.push(Figure { label, quantity, values, edge });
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
        let unit = figure.quantity.unit();
        let (shown_egret, shown_kit) = (figure.quantity.format(egret), figure.quantity.format(kit));

        // skip an excess that the printed digits do not show
        let printed = |text: &str| text.parse::<f64>().unwrap_or(f64::NAN);
        if !(printed(&shown_egret) > printed(&shown_kit)) {
            continue;
        }
        let ratio = if kit > 0.0 { format!("{:.3} times the kit's", egret / kit) } else { String::from("no ratio, as the kit's figure is not positive") };
        if ratio.starts_with("1.000 ") {
            continue;
        }
        lines.push(format!("{}: {shown_egret} {unit} against {shown_kit} {unit}, {ratio} ({})", figure.label, figure.quantity.worse()));
    }
    lines
}

/// How the kit-measured column of one pair agrees with the kit's shipped column.
#[derive(Debug, Default)]
pub struct Agreement {
    pub largest: Option<(f64, String)>,
    pub ordered: usize,
    pub level: usize,
    pub faults: Vec<String>,
}

/// Holds every measured figure but area within the bound of the shipped one, and rise and fall in the shipped order.
pub fn agreement(figures: &[Figure], check: &KitCheck) -> Agreement {
    let mut result = Agreement::default();

    // ratio of each measured figure to the shipped one
    for figure in figures.iter().filter(|figure| figure.quantity != Quantity::Area) {
        let [_, measured, shipped] = figure.values;
        let unit = figure.quantity.unit();
        let shown = format!("{} {unit} measured against {} {unit} shipped", figure.quantity.format(measured), figure.quantity.format(shipped));
        if !(measured.is_finite() && shipped.is_finite() && measured > 0.0 && shipped > 0.0) {
            result.faults.push(format!("{}: {shown}, which has no ratio", figure.label));
            continue;
        }
        let ratio = (measured / shipped).max(shipped / measured);
        if result.largest.as_ref().is_none_or(|(largest, _)| ratio > *largest) {
            result.largest = Some((ratio, figure.label.clone()));
        }
        if ratio > check.bound {
            result.faults.push(format!("{}: {shown}, {ratio:.3} times apart, past the bound of {}", figure.label, check.bound));
        }
    }

    // order of rise and fall at each arc and point
    for rise in figures {
        let Some((Edge::Rise, place)) = &rise.edge else { continue };
        let partner = |figure: &&Figure| figure.quantity == rise.quantity && matches!(&figure.edge, Some((Edge::Fall, other)) if other == place);
        let Some(fall) = figures.iter().find(partner) else {
            result.faults.push(format!("{}: no fall entry to set beside it", rise.label));
            continue;
        };
        let name = format!("{} and {}", rise.label.split(' ').next().unwrap_or(""), fall.label);
        match [1, 2].map(|column| order(rise.values[column], fall.values[column], check.order_band)) {
            [Some(measured), Some(shipped)] if measured != shipped => {
                let [rise_measured, fall_measured, rise_shipped, fall_shipped] =
                    [rise.values[1], fall.values[1], rise.values[2], fall.values[2]].map(|value| rise.quantity.format(value));
                let unit = rise.quantity.unit();
                result.faults.push(format!(
                    "{name}: rise and fall in opposite orders, {rise_measured} and {fall_measured} {unit} measured against {rise_shipped} and {fall_shipped} {unit} shipped"
                ));
            }
            [Some(_), Some(_)] => result.ordered += 1,
            _ => result.level += 1,
        }
    }
    result
}

/// Orders a rise entry against a fall entry, or gives none where they are level within the band.
fn order(rise: f64, fall: f64, band: f64) -> Option<std::cmp::Ordering> {
    if (rise - fall).abs() <= band * rise.abs().max(fall.abs()) {
        return None;
    }
    rise.partial_cmp(&fall)
}

fn agreement_section(check: &KitCheck, agreements: &[(&str, &str, Agreement)]) -> String {
    let mut text = String::from("\n## Kit measured against kit shipped\n\n");
    text.push_str(&format!(
        "Every kit-measured figure is within {} times the shipped one, and every rise and fall entry that is not level within {} % comes in the same order in both columns. \
         The table gives the largest ratio of each pair and the count of rise and fall entries whose order was compared.\n\n",
        check.bound,
        check.order_band * 100.0
    ));
    text.push_str("| corner | kit cell | largest ratio | at | rise and fall compared | level, not compared |\n|---|---|---|---|---|---|\n");
    for (corner, kit, agreement) in agreements {
        let (ratio, label) = agreement.largest.as_ref().map(|(ratio, label)| (format!("{ratio:.3}"), label.as_str())).unwrap_or((String::from("none"), "no figure"));
        text.push_str(&format!("| {corner} | {kit} | {ratio} | {label} | {} | {} |\n", agreement.ordered, agreement.level));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(quantity: Quantity, egret: f64, kit: f64) -> Figure {
        Figure { label: String::from("figure"), quantity, values: [egret, kit, 1.0], edge: None }
    }

    const CHECK: KitCheck = KitCheck { bound: 1.3, order_band: 0.05 };

    fn kit(label: &str, quantity: Quantity, measured: f64, shipped: f64) -> Figure {
        Figure { label: label.to_string(), quantity, values: [1.0, measured, shipped], edge: None }
    }

    fn faults(figures: &[Figure]) -> Vec<String> {
        let found = agreement(figures, &CHECK).faults;
        eprintln!("  {} faults: {found:?}", found.len());
        found
    }

    /// A cell_rise and cell_fall entry at one point, as [measured, shipped] each.
    fn edges(rise: [f64; 2], fall: [f64; 2]) -> [Figure; 2] {
        let place = String::from("A to Y at 0.3294 ns, 0.0648 pF");
        let entry = |table: &str, edge: Edge, [measured, shipped]: [f64; 2]| Figure {
            label: format!("{table} {place}"),
            quantity: Quantity::Delay,
            values: [1.0, measured, shipped],
            edge: Some((edge, place.clone())),
        };
        [entry("cell_rise", Edge::Rise, rise), entry("cell_fall", Edge::Fall, fall)]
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
    fn excess_hidden_by_the_printed_digits_is_not_listed() {
        // values that print alike, and values that print apart
        assert!(excesses(&[figure(Quantity::Delay, 20.54, 20.5)]).is_empty());
        assert_eq!(excesses(&[figure(Quantity::Delay, 20.56, 20.5)]), vec!["figure: 20.6 ps against 20.5 ps, 1.003 times the kit's (slower)"]);

        // values that print apart with a ratio that prints as 1.000, and one that does not
        assert!(excesses(&[figure(Quantity::Delay, 1057.3, 1057.2)]).is_empty());
        assert_eq!(excesses(&[figure(Quantity::Delay, 1057.8, 1057.2)]), vec!["figure: 1057.8 ps against 1057.2 ps, 1.001 times the kit's (slower)"]);
        assert!(excesses(&[figure(Quantity::Leakage, 1.2136, 1.2135)]).is_empty());
    }

    #[test]
    fn measured_figure_is_held_within_the_bound_of_the_shipped_one() {
        // above the shipped figure, just inside and just past
        assert!(faults(&[kit("cell_rise", Quantity::Delay, 129.9, 100.0)]).is_empty());
        let past = faults(&[kit("cell_rise", Quantity::Delay, 130.1, 100.0)]);
        assert_eq!(past, vec!["cell_rise: 130.1 ps measured against 100.0 ps shipped, 1.301 times apart, past the bound of 1.3"]);

        // below the shipped figure, just inside and just past
        assert!(faults(&[kit("fall_transition", Quantity::Transition, 100.0, 129.9)]).is_empty());
        assert_eq!(faults(&[kit("fall_transition", Quantity::Transition, 100.0, 130.1)]).len(), 1);

        // every measured quantity but area
        for quantity in [Quantity::Capacitance, Quantity::Leakage, Quantity::Energy] {
            assert!(faults(&[kit("figure", quantity, 1.299, 1.0)]).is_empty());
            assert_eq!(faults(&[kit("figure", quantity, 1.0, 1.301)]).len(), 1, "{quantity:?}");
        }
        assert!(faults(&[kit("area", Quantity::Area, 10.0, 5.0)]).is_empty());
    }

    #[test]
    fn largest_ratio_is_found_in_either_order() {
        let wide = kit("wide", Quantity::Delay, 80.0, 100.0);
        let narrow = kit("narrow", Quantity::Delay, 110.0, 100.0);
        for figures in [[wide.clone(), narrow.clone()], [narrow, wide]] {
            let (ratio, label) = agreement(&figures, &CHECK).largest.unwrap();
            assert_eq!((format!("{ratio:.3}"), label.as_str()), (String::from("1.250"), "wide"));
        }
        let above = kit("above", Quantity::Delay, 120.0, 100.0);
        let below = kit("below", Quantity::Delay, 100.0, 115.0);
        for figures in [[above.clone(), below.clone()], [below, above]] {
            assert_eq!(agreement(&figures, &CHECK).largest.unwrap().1, "above");
        }
    }

    #[test]
    fn figure_without_a_ratio_fails() {
        for (measured, shipped) in [(0.0, 100.0), (100.0, 0.0), (-3.0, 100.0), (f64::NAN, 100.0), (100.0, f64::INFINITY)] {
            let found = faults(&[kit("cell_rise", Quantity::Delay, measured, shipped)]);
            assert!(found.len() == 1 && found[0].ends_with("which has no ratio"), "{found:?}");
        }
    }

    #[test]
    fn rise_and_fall_must_come_in_the_shipped_order() {
        // same order in both columns, either way round
        let agreeing = agreement(&edges([110.0, 120.0], [100.0, 105.0]), &CHECK);
        assert!(agreeing.faults.is_empty() && agreeing.ordered == 1 && agreeing.level == 0);
        assert!(faults(&edges([100.0, 105.0], [110.0, 120.0])).is_empty());

        // opposite orders, either way round
        let opposite = faults(&edges([110.0, 100.0], [100.0, 110.0]));
        assert_eq!(opposite, vec!["cell_rise and cell_fall A to Y at 0.3294 ns, 0.0648 pF: rise and fall in opposite orders, 110.0 and 100.0 ps measured against 100.0 and 110.0 ps shipped"]);
        assert_eq!(faults(&edges([100.0, 110.0], [110.0, 100.0])).len(), 1);
    }

    #[test]
    fn level_rise_and_fall_are_not_ordered() {
        // measured gap just inside and just past the band, against a shipped fall above rise
        let level = agreement(&edges([100.0, 100.0], [95.1, 110.0]), &CHECK);
        assert!(level.faults.is_empty() && level.level == 1 && level.ordered == 0);
        assert_eq!(faults(&edges([100.0, 100.0], [94.9, 110.0])).len(), 1);

        // the same on the shipped side, with the measured rise below fall
        assert!(faults(&edges([100.0, 100.0], [110.0, 95.1])).is_empty());
        assert_eq!(faults(&edges([100.0, 100.0], [110.0, 94.9])).len(), 1);
    }

    #[test]
    fn rise_entry_without_its_fall_fails() {
        let [rise, _] = edges([110.0, 120.0], [100.0, 105.0]);
        let found = faults(&[rise]);
        assert!(found.len() == 1 && found[0].ends_with("no fall entry to set beside it"), "{found:?}");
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
