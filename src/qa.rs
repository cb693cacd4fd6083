// QA deck driver

use crate::kit;
use crate::lyrdb::{self, Marker};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

pub struct Rule {
    pub name: &'static str,
    pub categories: &'static [&'static str],
    /// markers carry an offset from the Metal2 tracks
    pub offsets: bool,
}

pub const RULES: &[Rule] = &[
    Rule { name: "pin_grid", categories: &["metal2_off_track", "metal1_no_access"], offsets: true },
    Rule { name: "abutment", categories: &["width", "height", "vss_rail", "vdd_rail", "nwell", "edge_clearance", "unknown_layer"], offsets: false },
];

pub fn rule(name: &str) -> Result<&'static Rule> {
    RULES.iter().find(|rule| rule.name == name).with_context(|| format!("no QA rule is called {name}"))
}

/// Kit files and tools that every deck run uses.
pub struct Setup {
    pub klayout: PathBuf,
    pub decks: PathBuf,
    pub out: PathBuf,
    pub reference: PathBuf,
    pub macros: Vec<String>,
    pub parameters: Vec<(String, String)>,
}

impl Setup {
    /// Reads the references from the kit's LEF files.
    pub fn from_kit(pdk_root: &Path, klayout: PathBuf, decks: PathBuf, out: PathBuf) -> Result<Setup> {
        let kit = pdk_root.join("ihp-sg13g2");
        let cell_lef = kit.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
        let tech_lef = kit.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
        let rules = kit.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
        let reference = kit.join("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds");
        for file in [&rules, &reference] {
            if !file.is_file() {
                bail!("the kit file {} is missing", file.display());
            }
        }
        let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
        let template = kit::read_cell_lef(&read(&cell_lef)?, "CoreSite").with_context(|| format!("in {}", cell_lef.display()))?;
        let tracks = kit::read_tech_lef(&read(&tech_lef)?, "Metal2").with_context(|| format!("in {}", tech_lef.display()))?;
        let parameters = vec![
            ("site".into(), template.site.to_string()),
            ("row_height".into(), template.row_height.to_string()),
            ("vss_rail".into(), format!("{},{}", template.vss_rail.0, template.vss_rail.1)),
            ("vdd_rail".into(), format!("{},{}", template.vdd_rail.0, template.vdd_rail.1)),
            ("metal2_pitch".into(), tracks.pitch.to_string()),
            ("metal2_offset".into(), tracks.offset.to_string()),
            ("rules".into(), rules.display().to_string()),
            ("reference".into(), reference.display().to_string()),
            ("reference_cell".into(), "sg13g2_inv_1".into()),
        ];
        Ok(Setup { klayout, decks, out, reference, macros: template.macros, parameters })
    }
}

/// Markers of one rule on one cell.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub rule: &'static str,
    pub cell: String,
    pub markers: Vec<Marker>,
}

impl Outcome {
    pub fn flagged(&self) -> BTreeSet<String> {
        self.markers.iter().map(|marker| marker.category.clone()).collect()
    }

    /// Greatest offset among the markers, with the marker's text.
    pub fn worst_offset(&self) -> Result<Option<(f64, String)>> {
        let mut worst: Option<(f64, String)> = None;
        for marker in &self.markers {
            let offset = offset(marker)?;
            if worst.as_ref().is_none_or(|(value, _)| offset > *value) {
                worst = Some((offset, marker.text.clone().unwrap_or_default()));
            }
        }
        Ok(worst)
    }

    /// One indented line a marker, at most `limit` of them.
    pub fn details(&self, limit: usize) -> String {
        let mut out = String::new();
        for marker in self.markers.iter().take(limit) {
            writeln!(out, "    {}: {}", marker.category, marker.text.as_deref().unwrap_or("(no text)")).unwrap();
        }
        if self.markers.len() > limit {
            writeln!(out, "    and {} more", self.markers.len() - limit).unwrap();
        }
        out
    }

    /// One line for the log.
    pub fn summary(&self, offsets: bool) -> Result<String> {
        let mut line = format!("qa {} {}: ", self.rule, self.cell);
        if self.markers.is_empty() {
            line.push_str("clean");
            return Ok(line);
        }
        let mut counts: BTreeMap<&str, usize> = BTreeMap::new();
        for marker in &self.markers {
            *counts.entry(&marker.category).or_default() += 1;
        }
        let plural = if self.markers.len() == 1 { "" } else { "s" };
        let list: Vec<String> = counts.iter().map(|(category, count)| format!("{category} {count}")).collect();
        write!(line, "{} marker{plural}, {}", self.markers.len(), list.join(", "))?;
        if offsets {
            match self.worst_offset()? {
                Some((value, text)) if value.is_infinite() => write!(line, ", worst: no via fits ({text})")?,
                Some((value, text)) => write!(line, ", worst offset {value:.3} um ({text})")?,
                None => {}
            }
        } else if let Some(text) = self.markers.iter().find_map(|marker| marker.text.as_ref()) {
            write!(line, " ({text})")?;
        }
        Ok(line)
    }
}

/// Reads the `offset X` of a marker's text, in um. A pin on which no via fits at all says
/// `offset none`, which counts as infinitely far.
pub fn offset(marker: &Marker) -> Result<f64> {
    let text = marker.text.as_deref().unwrap_or("");
    let words: Vec<&str> = text.split_whitespace().collect();
    let Some(place) = words.iter().position(|word| *word == "offset") else { bail!("marker of {} has no offset in '{text}'", marker.category) };
    let Some(value) = words.get(place + 1) else { bail!("marker of {} has no offset value in '{text}'", marker.category) };
    if *value == "none" {
        return Ok(f64::INFINITY);
    }
    let value: f64 = value.parse().with_context(|| format!("marker of {}: offset '{value}' is not a number", marker.category))?;
    if !value.is_finite() || value < 0.0 {
        bail!("marker of {}: offset {value} is not a distance", marker.category);
    }
    Ok(value)
}

/// Runs one deck on one cell and reads its report.
pub fn run_deck(setup: &Setup, rule: &'static Rule, gds: &Path, cell: &str, folder: &Path) -> Result<Outcome> {
    let deck = setup.decks.join(format!("{}.drc", rule.name));
    if !deck.is_file() {
        bail!("deck {} is missing", deck.display());
    }
    if !gds.is_file() {
        bail!("layout {} is missing", gds.display());
    }
    std::fs::create_dir_all(folder)?;
    let report = folder.join(format!("{cell}.lyrdb"));
    let log = folder.join(format!("{cell}.log"));
    for stale in [&report, &log] {
        if stale.exists() {
            std::fs::remove_file(stale)?;
        }
    }

    // run KLayout in batch mode
    let mut command = Command::new(&setup.klayout);
    command.arg("-b").arg("-r").arg(&deck);
    let mut parameters = vec![("input".to_string(), gds.display().to_string()), ("cell".into(), cell.into()), ("report".into(), report.display().to_string())];
    parameters.extend(setup.parameters.iter().cloned());
    for (name, value) in &parameters {
        command.arg("-rd").arg(format!("{name}={value}"));
    }
    let output = command.output().with_context(|| format!("cannot start {}", setup.klayout.display()))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &text)?;
    if !output.status.success() {
        bail!("deck {} stopped on {cell} with {} ({}); see {}", rule.name, output.status, first_error(&text), log.display());
    }

    // read the report
    let content = std::fs::read_to_string(&report).with_context(|| format!("deck {} wrote no report {}", rule.name, report.display()))?;
    let parsed = lyrdb::parse(&content).with_context(|| format!("in {}", report.display()))?;
    check_report(rule, cell, &parsed).with_context(|| format!("in {}", report.display()))?;
    let outcome = Outcome { rule: rule.name, cell: cell.to_string(), markers: parsed.markers };
    if rule.offsets {
        outcome.worst_offset()?;
    }
    Ok(outcome)
}

/// Holds a report to the deck's categories and cell.
pub fn check_report(rule: &Rule, cell: &str, report: &lyrdb::Report) -> Result<()> {
    if report.top_cell != cell {
        bail!("the report is of cell '{}', not {cell}", report.top_cell);
    }
    for category in rule.categories {
        if !report.categories.iter().any(|name| name == category) {
            bail!("the report lacks category {category}, so deck {} did not finish", rule.name);
        }
    }
    for name in &report.categories {
        if !rule.categories.contains(&name.as_str()) {
            bail!("the report has category {name}, which deck {} does not define", rule.name);
        }
    }
    Ok(())
}

/// Runs every chosen rule on each layout; fails on any marker or failed run.
pub fn check_cells(setup: &Setup, rules: &[&'static Rule], layouts: &[PathBuf]) -> Result<()> {
    let mut failures = 0;
    for gds in layouts {
        let cell = stem(gds)?;
        for rule in rules {
            match run_deck(setup, rule, gds, &cell, &setup.out.join(rule.name)).and_then(|outcome| Ok((outcome.summary(rule.offsets)?, outcome.details(20), outcome.markers.len()))) {
                Ok((line, details, markers)) => {
                    println!("{line}");
                    print!("{details}");
                    if markers > 0 {
                        failures += 1;
                    }
                }
                Err(error) => {
                    println!("qa {} {cell}: failed: {error:#}", rule.name);
                    failures += 1;
                }
            }
        }
    }
    if failures > 0 {
        bail!("{failures} rule and cell pairs have markers or failed to run");
    }
    Ok(())
}

/// The first error line of a KLayout log, else its last line.
fn first_error(log: &str) -> &str {
    let lines = || log.lines().map(str::trim).filter(|line| !line.is_empty());
    lines().find(|line| line.starts_with("ERROR")).or_else(|| lines().last()).unwrap_or("no output")
}

fn stem(path: &Path) -> Result<String> {
    path.file_stem().and_then(|stem| stem.to_str()).map(str::to_string).with_context(|| format!("{} names no cell", path.display()))
}

/// A copied cell: a KLayout script that edits a copy of a built layout.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub rule: &'static Rule,
    pub name: String,
    pub script: PathBuf,
    pub source: String,
    /// categories that must be flagged, none for a case inside the limit
    pub expect: BTreeSet<String>,
    /// worst offset that the deck must report, in um, from the script's own calculation
    pub offset: Option<f64>,
}

impl std::fmt::Debug for Rule {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(self.name)
    }
}

impl PartialEq for Rule {
    fn eq(&self, other: &Rule) -> bool {
        self.name == other.name
    }
}

/// Reads the `# source:` and `# expect:` lines at the head of a case script.
pub fn read_case(rule: &'static Rule, script: &Path, text: &str) -> Result<Case> {
    let mut source = None;
    let mut expect = None;
    let mut offset = None;
    for line in text.lines().take_while(|line| line.starts_with('#')) {
        let body = line.trim_start_matches('#').trim();
        if let Some(value) = body.strip_prefix("offset:") {
            let value: f64 = value.trim().parse().with_context(|| format!("{}: offset '{}' is not a number", script.display(), value.trim()))?;
            offset = Some(value);
        } else if let Some(value) = body.strip_prefix("source:") {
            source = Some(value.trim().to_string());
        } else if let Some(value) = body.strip_prefix("expect:") {
            let words: BTreeSet<String> = value.split_whitespace().map(str::to_string).collect();
            expect = Some(words);
        }
    }
    let Some(source) = source.filter(|name| !name.is_empty()) else { bail!("{} has no '# source:' line in its header", script.display()) };
    let Some(mut expect) = expect.filter(|words| !words.is_empty()) else { bail!("{} has no '# expect:' line in its header", script.display()) };
    if expect.contains("clean") {
        if expect.len() > 1 {
            bail!("{} expects clean and markers at once", script.display());
        }
        expect.clear();
    }
    for category in &expect {
        if !rule.categories.contains(&category.as_str()) {
            bail!("{} expects category {category}, which deck {} does not define", script.display(), rule.name);
        }
    }
    if offset.is_some() && (!rule.offsets || expect.is_empty()) {
        bail!("{} gives an offset, but its rule reports none or it expects no marker", script.display());
    }
    Ok(Case { rule, name: stem(script)?, script: script.to_path_buf(), source, expect, offset })
}

/// Finds every case script under the cases folder, by rule.
pub fn find_cases(folder: &Path) -> Result<Vec<Case>> {
    let mut cases = Vec::new();
    for rule in RULES {
        let rule_folder = folder.join(rule.name);
        if !rule_folder.is_dir() {
            continue;
        }
        let mut scripts: Vec<PathBuf> = std::fs::read_dir(&rule_folder)?.map(|entry| entry.map(|entry| entry.path())).collect::<std::io::Result<_>>()?;
        scripts.retain(|path| path.extension().is_some_and(|extension| extension == "py"));
        scripts.sort();
        for script in scripts {
            let text = std::fs::read_to_string(&script).with_context(|| format!("cannot read {}", script.display()))?;
            cases.push(read_case(rule, &script, &text)?);
        }
    }
    if cases.is_empty() {
        bail!("no case scripts under {}", folder.display());
    }
    Ok(cases)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MissFile {
    #[serde(default)]
    miss: Vec<Miss>,
}

#[derive(Deserialize, Clone)]
#[serde(deny_unknown_fields)]
struct Miss {
    case: String,
    reason: String,
}

/// Whether a case came out as its header says: exactly its categories, and its offset within half a nanometre.
pub fn judge(case: &Case, outcome: &Outcome) -> Result<bool> {
    if outcome.flagged() != case.expect {
        return Ok(false);
    }
    let Some(expected) = case.offset else { return Ok(true) };
    match outcome.worst_offset()? {
        Some((reported, _)) => Ok((reported - expected).abs() <= 0.0005),
        None => Ok(false),
    }
}

/// Builds each copied cell, runs its rule, and compares with its header.
pub fn check_cases(setup: &Setup, folder: &Path, layouts: &Path, misses_path: &Path) -> Result<()> {
    let cases = find_cases(folder)?;
    let misses_text = std::fs::read_to_string(misses_path).with_context(|| format!("cannot read the list of misses {}", misses_path.display()))?;
    let misses: MissFile = toml::from_str(&misses_text).with_context(|| format!("in {}", misses_path.display()))?;
    let mut listed: BTreeMap<String, String> = BTreeMap::new();
    for miss in misses.miss {
        if miss.reason.trim().is_empty() {
            bail!("listed miss {} gives no reason", miss.case);
        }
        if !cases.iter().any(|case| format!("{}/{}", case.rule.name, case.name) == miss.case) {
            bail!("listed miss {} is no case", miss.case);
        }
        listed.insert(miss.case, miss.reason);
    }

    let mut failures = 0;
    let mut missed = 0;
    for case in &cases {
        let key = format!("{}/{}", case.rule.name, case.name);
        let folder = setup.out.join("cases").join(case.rule.name);
        let result = build_case(setup, case, layouts, &folder).and_then(|gds| run_deck(setup, case.rule, &gds, &case.source, &folder.join(&case.name)));
        let mut expected = if case.expect.is_empty() { "clean".to_string() } else { case.expect.iter().cloned().collect::<Vec<_>>().join(" ") };
        if let Some(offset) = case.offset {
            write!(expected, ", offset {offset:.3}")?;
        }
        // A case whose script or deck crashes judged nothing, so it fails even when it is listed.
        let outcome = match result {
            Ok(outcome) => outcome,
            Err(error) => {
                failures += 1;
                println!("case {key}: FAILED to run, expected {expected}; {error:#}");
                continue;
            }
        };
        let said = outcome.summary(case.rule.offsets)?;
        let good = judge(case, &outcome)?;
        match (good, listed.get(&key)) {
            (true, None) => println!("case {key}: as expected ({expected}); {said}"),
            (false, Some(reason)) => {
                missed += 1;
                println!("case {key}: listed miss, expected {expected}; {said}; reason: {reason}");
            }
            (true, Some(_)) => {
                failures += 1;
                println!("case {key}: listed as a miss but came out as expected ({expected}); remove it from {}", misses_path.display());
            }
            (false, None) => {
                failures += 1;
                println!("case {key}: WRONG, expected {expected}; {said}");
            }
        }
    }
    println!("cases: {} run, {} as expected, {missed} listed misses, {failures} wrong or failed to run", cases.len(), cases.len() - missed - failures);
    if failures > 0 {
        bail!("{failures} QA cases came out wrong or failed to run");
    }
    Ok(())
}

/// Runs a case script on a copy of its source layout.
fn build_case(setup: &Setup, case: &Case, layouts: &Path, folder: &Path) -> Result<PathBuf> {
    let source = layouts.join(format!("{}.gds", case.source));
    if !source.is_file() {
        bail!("source layout {} is missing", source.display());
    }
    std::fs::create_dir_all(folder)?;
    let output = folder.join(format!("{}.gds", case.name));
    if output.exists() {
        std::fs::remove_file(&output)?;
    }
    let run = Command::new(&setup.klayout)
        .arg("-b")
        .arg("-r")
        .arg(&case.script)
        .arg("-rd")
        .arg(format!("input={}", source.display()))
        .arg("-rd")
        .arg(format!("output={}", output.display()))
        .output()
        .with_context(|| format!("cannot start {}", setup.klayout.display()))?;
    let mut text = String::from_utf8_lossy(&run.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&run.stderr));
    std::fs::write(folder.join(format!("{}.build.log", case.name)), &text)?;
    if !run.status.success() || !output.is_file() {
        bail!("case script {} failed with {} ({})", case.script.display(), run.status, first_error(&text));
    }
    Ok(output)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FindingFile {
    #[serde(default)]
    finding: Vec<Finding>,
}

/// The written reason for one marker on a kit cell.
#[derive(Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct Finding {
    pub rule: String,
    pub cell: String,
    pub category: String,
    pub marker: String,
    pub reason: String,
}

type MarkerKey = (String, String, String);

fn key(cell: &str, marker: &Marker) -> MarkerKey {
    (cell.to_string(), marker.category.clone(), marker.text.clone().unwrap_or_default())
}

/// Pairs each kit marker with a finding of the same cell, category and text; returns the problems.
pub fn compare_findings(rule: &Rule, outcomes: &[Outcome], findings: &[Finding]) -> Vec<String> {
    let mut problems = Vec::new();
    let mut flagged: BTreeMap<MarkerKey, usize> = BTreeMap::new();
    for outcome in outcomes {
        for marker in &outcome.markers {
            *flagged.entry(key(&outcome.cell, marker)).or_default() += 1;
        }
    }
    let mut written: BTreeMap<MarkerKey, usize> = BTreeMap::new();
    for finding in findings.iter().filter(|finding| finding.rule == rule.name) {
        *written.entry((finding.cell.clone(), finding.category.clone(), finding.marker.clone())).or_default() += 1;
        if finding.reason.trim().is_empty() {
            problems.push(format!("{}: the finding for '{}' gives no reason", finding.cell, finding.marker));
        }
    }
    for finding in findings.iter().filter(|finding| finding.rule != rule.name) {
        if rule_names().all(|name| name != finding.rule) {
            problems.push(format!("{}: the finding names rule {}, which does not exist", finding.cell, finding.rule));
        }
    }
    for ((cell, category, text), count) in &flagged {
        let reasons = written.get(&(cell.clone(), category.clone(), text.clone())).copied().unwrap_or(0);
        if reasons < *count {
            problems.push(format!("{cell}: {category} '{text}' is flagged {count} times but has {reasons} findings"));
        }
    }
    for ((cell, category, text), count) in &written {
        let markers = flagged.get(&(cell.clone(), category.clone(), text.clone())).copied().unwrap_or(0);
        if markers < *count {
            problems.push(format!("{cell}: {count} findings for {category} '{text}', but it is flagged {markers} times"));
        }
    }
    problems
}

fn rule_names() -> impl Iterator<Item = &'static str> {
    RULES.iter().map(|rule| rule.name)
}

/// Runs a rule on every core cell of the kit and writes the findings report.
pub fn check_kit(setup: &Setup, rule: &'static Rule, findings_path: &Path, report_path: &Path, jobs: usize) -> Result<()> {
    let text = std::fs::read_to_string(findings_path).with_context(|| format!("cannot read {}", findings_path.display()))?;
    let findings: FindingFile = toml::from_str(&text).with_context(|| format!("in {}", findings_path.display()))?;
    println!("qa kit: {} on {} cells of the kit, {jobs} at a time", rule.name, setup.macros.len());

    // run the cells on a few workers, each with its own folder
    let queue = Mutex::new(setup.macros.iter());
    let results: Mutex<Vec<(String, Result<Outcome>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for worker in 0..jobs.max(1) {
            let (queue, results) = (&queue, &results);
            let folder = setup.out.join("kit").join(rule.name).join(format!("worker{worker}"));
            scope.spawn(move || loop {
                let Some(cell) = queue.lock().unwrap().next().cloned() else { break };
                let outcome = run_deck(setup, rule, &setup.reference, &cell, &folder);
                match &outcome {
                    Ok(outcome) => println!("{}", outcome.summary(rule.offsets).unwrap_or_else(|error| format!("qa {} {cell}: failed: {error:#}", rule.name))),
                    Err(error) => println!("qa {} {cell}: failed: {error:#}", rule.name),
                }
                results.lock().unwrap().push((cell, outcome));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by(|a, b| a.0.cmp(&b.0));

    let mut problems = Vec::new();
    let mut outcomes = Vec::new();
    for (cell, result) in results {
        match result {
            Ok(outcome) => outcomes.push(outcome),
            Err(error) => problems.push(format!("{cell}: the deck did not run: {error:#}")),
        }
    }
    problems.extend(compare_findings(rule, &outcomes, &findings.finding));
    let report = kit_report(rule, &outcomes, &findings.finding);
    if let Some(parent) = report_path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(report_path, report)?;
    println!("qa kit: wrote {}", report_path.display());
    for problem in &problems {
        println!("qa kit: {problem}");
    }
    if !problems.is_empty() {
        bail!("{} problems in the kit run", problems.len());
    }
    Ok(())
}

/// Writes the kit run as Markdown, one row a marker with its reason.
pub fn kit_report(rule: &Rule, outcomes: &[Outcome], findings: &[Finding]) -> String {
    let mut out = String::new();
    let clean = outcomes.iter().filter(|outcome| outcome.markers.is_empty()).count();
    let markers: usize = outcomes.iter().map(|outcome| outcome.markers.len()).sum();
    writeln!(out, "# {} deck on the PDK's cells\n", rule.name).unwrap();
    writeln!(out, "Generated by `egret qa --kit {}` from decks/{}.drc, with the reasons in tests/cases/kit_findings.toml. doc/qa.rst explains the findings.\n", rule.name, rule.name).unwrap();
    writeln!(out, "The deck ran on {} cells of sg13g2_stdcell. {clean} are clean, and {} carry {markers} markers.\n", outcomes.len(), outcomes.len() - clean).unwrap();
    if markers == 0 {
        return out;
    }
    writeln!(out, "| cell | category | marker | reason |").unwrap();
    writeln!(out, "|---|---|---|---|").unwrap();
    let mut used = vec![false; findings.len()];
    for outcome in outcomes {
        for marker in &outcome.markers {
            let (cell, category, text) = key(&outcome.cell, marker);
            let found = findings.iter().enumerate().position(|(index, finding)| {
                !used[index] && finding.rule == rule.name && finding.cell == cell && finding.category == category && finding.marker == text
            });
            let reason = match found {
                Some(index) => {
                    used[index] = true;
                    findings[index].reason.trim().to_string()
                }
                None => "no reason written".to_string(),
            };
            writeln!(out, "| {cell} | {category} | {text} | {reason} |").unwrap();
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn marker(category: &str, text: &str) -> Marker {
        Marker { category: category.into(), cell: "egret_inv_x1".into(), text: Some(text.into()), shapes: vec!["box: (0,0;1,1)".into()] }
    }

    fn outcome(markers: Vec<Marker>) -> Outcome {
        Outcome { rule: "pin_grid", cell: "egret_inv_x1".into(), markers }
    }

    #[test]
    fn worst_offset_is_the_same_in_both_orders() {
        let small = marker("metal1_no_access", "pin A offset 0.020");
        let large = marker("metal1_no_access", "pin Y offset 0.050");
        for markers in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let (value, text) = outcome(markers).worst_offset().unwrap().unwrap();
            assert_eq!(value, 0.05);
            assert_eq!(text, "pin Y offset 0.050");
        }
    }

    #[test]
    fn a_pin_with_no_via_is_the_worst_in_both_orders() {
        let near = marker("metal1_no_access", "pin A offset 0.050");
        let none = marker("metal1_no_access", "pin Y offset none");
        for markers in [vec![near.clone(), none.clone()], vec![none.clone(), near.clone()]] {
            let result = outcome(markers);
            assert_eq!(result.worst_offset().unwrap().unwrap().1, "pin Y offset none");
            assert!(result.summary(true).unwrap().ends_with("worst: no via fits (pin Y offset none)"));
        }
    }

    #[test]
    fn garbled_or_missing_offsets_fail() {
        assert!(offset(&marker("metal1_no_access", "pin A offset nan")).is_err());
        assert!(offset(&marker("metal1_no_access", "pin A offset inf")).is_err());
        assert!(offset(&marker("metal1_no_access", "pin A offset 0.05x")).is_err());
        assert!(offset(&marker("metal1_no_access", "pin A offset")).is_err());
        assert!(offset(&marker("metal1_no_access", "pin A")).is_err());
        assert!(offset(&marker("metal1_no_access", "pin A offset -0.010")).is_err());
        assert!(offset(&Marker { text: None, ..marker("metal1_no_access", "") }).is_err());
        assert!(outcome(vec![marker("metal1_no_access", "pin A offset 0.020"), marker("metal1_no_access", "pin Y")]).worst_offset().is_err());
    }

    #[test]
    fn details_list_each_marker_up_to_the_limit() {
        let markers = vec![marker("metal1_no_access", "pin A offset 0.050"), marker("metal1_no_access", "pin Y offset 0.020")];
        assert_eq!(outcome(markers.clone()).details(5), "    metal1_no_access: pin A offset 0.050\n    metal1_no_access: pin Y offset 0.020\n");
        assert_eq!(outcome(markers).details(1), "    metal1_no_access: pin A offset 0.050\n    and 1 more\n");
    }

    #[test]
    fn summary_names_the_category_and_worst_offset() {
        let line = outcome(vec![marker("metal1_no_access", "pin A offset 0.050")]).summary(true).unwrap();
        assert_eq!(line, "qa pin_grid egret_inv_x1: 1 marker, metal1_no_access 1, worst offset 0.050 um (pin A offset 0.050)");
        assert_eq!(outcome(vec![]).summary(true).unwrap(), "qa pin_grid egret_inv_x1: clean");
    }

    fn report(categories: &[&str], top: &str) -> lyrdb::Report {
        lyrdb::Report { top_cell: top.into(), categories: categories.iter().map(|name| name.to_string()).collect(), markers: vec![] }
    }

    #[test]
    fn report_must_carry_every_category_of_its_deck() {
        let pin_grid = rule("pin_grid").unwrap();
        assert!(check_report(pin_grid, "egret_inv_x1", &report(&["metal2_off_track", "metal1_no_access"], "egret_inv_x1")).is_ok());
        assert!(check_report(pin_grid, "egret_inv_x1", &report(&["metal2_off_track"], "egret_inv_x1")).is_err());
        assert!(check_report(pin_grid, "egret_inv_x1", &report(&["metal2_off_track", "metal1_no_access", "width"], "egret_inv_x1")).is_err());
        assert!(check_report(pin_grid, "egret_inv_x1", &report(&["metal2_off_track", "metal1_no_access"], "egret_inv_x4")).is_err());
        assert!(rule("nokit_rule").is_err());
    }

    #[test]
    fn case_headers_are_read_and_checked() {
        let abutment = rule("abutment").unwrap();
        let path = Path::new("tests/cases/abutment/wide.py");
        let case = read_case(abutment, path, "# boundary widened\n# source: egret_inv_x1\n# expect: width vss_rail\nimport pya\n").unwrap();
        assert_eq!(case.source, "egret_inv_x1");
        assert_eq!(case.expect, BTreeSet::from(["width".to_string(), "vss_rail".to_string()]));
        assert!(read_case(abutment, path, "# source: egret_inv_x1\n# expect: clean\n").unwrap().expect.is_empty());
        assert!(read_case(abutment, path, "# source: egret_inv_x1\n").is_err());
        assert!(read_case(abutment, path, "# expect: width\n").is_err());
        assert!(read_case(abutment, path, "# source: egret_inv_x1\n# expect:\n").is_err());
        assert!(read_case(abutment, path, "# source: egret_inv_x1\n# expect: metal1_no_access\n").is_err());
        assert!(read_case(abutment, path, "# source: egret_inv_x1\n# expect: clean width\n").is_err());
    }

    #[test]
    fn a_case_must_flag_exactly_its_categories() {
        let abutment = rule("abutment").unwrap();
        let case = read_case(abutment, Path::new("x.py"), "# source: c\n# expect: width\n").unwrap();
        let flagged = |categories: &[&str]| Outcome { rule: "abutment", cell: "c".into(), markers: categories.iter().map(|name| marker(name, "")).collect() };
        assert!(judge(&case, &flagged(&["width"])).unwrap());
        assert!(judge(&case, &flagged(&["width", "width"])).unwrap());
        assert!(!judge(&case, &flagged(&[])).unwrap());
        assert!(!judge(&case, &flagged(&["width", "vss_rail"])).unwrap());
        let clean = read_case(abutment, Path::new("x.py"), "# source: c\n# expect: clean\n").unwrap();
        assert!(judge(&clean, &flagged(&[])).unwrap());
        assert!(!judge(&clean, &flagged(&["edge_clearance"])).unwrap());
    }

    #[test]
    fn a_case_offset_must_match_within_half_a_nanometre() {
        let pin_grid = rule("pin_grid").unwrap();
        let case = read_case(pin_grid, Path::new("x.py"), "# source: c\n# expect: metal1_no_access\n# offset: 0.050\n").unwrap();
        assert_eq!(case.offset, Some(0.05));
        let with = |text: &str| outcome(vec![marker("metal1_no_access", text)]);
        assert!(judge(&case, &with("pin A offset 0.050")).unwrap());
        assert!(!judge(&case, &with("pin A offset 0.051")).unwrap());
        assert!(!judge(&case, &with("pin A offset 0.049")).unwrap());
        assert!(!judge(&case, &with("pin A offset 0.025")).unwrap());
        assert!(!judge(&case, &with("pin A offset 0.100")).unwrap());
        assert!(!judge(&case, &with("pin A offset none")).unwrap());
        assert!(judge(&case, &with("pin A offset garbled")).is_err());
        assert!(read_case(pin_grid, Path::new("x.py"), "# source: c\n# expect: metal1_no_access\n# offset: 0.o5\n").is_err());
        assert!(read_case(pin_grid, Path::new("x.py"), "# source: c\n# expect: clean\n# offset: 0.05\n").is_err());
        let abutment = rule("abutment").unwrap();
        assert!(read_case(abutment, Path::new("x.py"), "# source: c\n# expect: width\n# offset: 0.05\n").is_err());
    }

    #[test]
    fn every_kit_marker_needs_a_reason_and_every_finding_a_marker() {
        let abutment = rule("abutment").unwrap();
        let twice = vec![Outcome { rule: "abutment", cell: "kit_a".into(), markers: vec![marker("edge_clearance", "pSD"), marker("edge_clearance", "pSD")] }];
        let finding = |cell: &str, text: &str, reason: &str| Finding { rule: "abutment".into(), cell: cell.into(), category: "edge_clearance".into(), marker: text.into(), reason: reason.into() };
        let both = [finding("kit_a", "pSD", "left"), finding("kit_a", "pSD", "right")];
        assert!(compare_findings(abutment, &twice, &both).is_empty());
        assert_eq!(compare_findings(abutment, &twice, &both[..1]).len(), 1);
        assert_eq!(compare_findings(abutment, &twice, &[]).len(), 1);
        assert_eq!(compare_findings(abutment, &twice, &[finding("kit_a", "pSD", "left"), finding("kit_a", "pSD", " ")]).len(), 1);
        assert_eq!(compare_findings(abutment, &twice, &[both[0].clone(), both[1].clone(), finding("kit_b", "Metal1", "stale")]).len(), 1);
        assert_eq!(compare_findings(abutment, &twice, &[finding("kit_a", "pSD", "left"), finding("kit_a", "Metal1", "wrong text")]).len(), 2);
        let other_rule = Finding { rule: "nokit_rule".into(), ..finding("kit_a", "pSD", "left") };
        assert_eq!(compare_findings(abutment, &twice, &[both[0].clone(), both[1].clone(), other_rule]).len(), 1);
    }

    #[test]
    fn kit_report_gives_each_marker_its_own_reason() {
        let abutment = rule("abutment").unwrap();
        let twice = vec![Outcome { rule: "abutment", cell: "kit_a".into(), markers: vec![marker("edge_clearance", "pSD"), marker("edge_clearance", "pSD")] }];
        let finding = |reason: &str| Finding { rule: "abutment".into(), cell: "kit_a".into(), category: "edge_clearance".into(), marker: "pSD".into(), reason: reason.into() };
        let report = kit_report(abutment, &twice, &[finding("left"), finding("right")]);
        assert!(report.contains("| kit_a | edge_clearance | pSD | left |\n| kit_a | edge_clearance | pSD | right |"), "{report}");
    }
}
