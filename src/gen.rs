// Cell generation

use crate::place::{self, Objective};
use crate::recipe::Recipe;
use crate::route;
use crate::spice;
use crate::tech::Tech;
use crate::{cpsat, gds, layout, lef};
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub struct Settings {
    pub python: PathBuf,
    pub script: PathBuf,
    pub ortools_version: String,
    pub out: PathBuf,
}

/// One placement whose routing failed.
#[derive(Clone, Debug)]
pub struct Try {
    pub sites: i64,
    pub topology: String,
    pub outcome: String,
}

fn tried(tries: &[Try]) -> String {
    let list: Vec<String> = tries.iter().map(|entry| format!("{} sites {}", entry.sites, entry.outcome)).collect();
    if list.is_empty() { "no placement was routed".to_string() } else { format!("tried {}", list.join(", ")) }
}

pub struct CellReport {
    pub name: String,
    pub description: String,
    pub sites: i64,
    pub width: i64,
    pub height: i64,
    pub transistors: usize,
    pub fingers: usize,
    pub objectives: Vec<Objective>,
    pub solver_calls: usize,
    pub tries: Vec<Try>,
    pub topology: String,
}

/// Builds one cell from its recipe and schematic.
pub fn generate(recipe_path: &Path, tech: &Tech, settings: &Settings) -> Result<CellReport> {
    let (recipe, schematic_path) = Recipe::load(recipe_path)?;
    let name = recipe.cell.clone();
    let started = std::time::Instant::now();
    let report = build(&recipe, &schematic_path, tech, settings).with_context(|| format!("cell {name}"))?;
    eprintln!("egret gen: {name}: done in {:.1} s", started.elapsed().as_secs_f64());
    Ok(report)
}

fn build(recipe: &Recipe, schematic_path: &Path, tech: &Tech, settings: &Settings) -> Result<CellReport> {
    let name = &recipe.cell;
    let text = std::fs::read_to_string(schematic_path).with_context(|| format!("cannot read schematic {}", schematic_path.display()))?;
    let circuit = spice::parse(&text).with_context(|| format!("in {}", schematic_path.display()))?;
    recipe.check(&tech.kit, &circuit)?;
    let fingers = place::fold(&circuit, recipe, tech)?;
    let uncontacted = place::uncontacted_nets(&circuit, &fingers);
    let signals: Vec<String> = circuit.ports.iter().filter(|port| *port != "VDD" && *port != "VSS").cloned().collect();

    let work = settings.out.join("gen").join(name);
    if work.exists() {
        std::fs::remove_dir_all(&work)?;
    }
    std::fs::create_dir_all(&work)?;
    let parameters = cpsat::Parameters { seed: tech.model.cpsat_seed, workers: tech.model.cpsat_workers, deterministic_limit: tech.model.cpsat_deterministic_limit };
    let mut solver = cpsat::Solver::new(&settings.python, &settings.script, &settings.ortools_version, parameters, &work)?;
    solver.set_stage_limit("wire", tech.model.cpsat_wire_limit)?;

    // place and route; a placement that fails is excluded, and after a few the cell is widened
    eprintln!("egret gen: {name}: {} transistors in {} fingers", circuit.devices.len(), fingers.len());
    let bias = recipe.bias_pins()?;
    let mut min_sites = 1;
    let mut least: Option<i64> = None;
    let mut excluded: Vec<place::Placement> = Vec::new();
    let mut tries: Vec<Try> = Vec::new();
    let (placement, frame, routing) = loop {
        if solver.records().len() >= tech.model.calls_per_cell {
            bail!("the cell's budget of {} CP-SAT calls is spent; {}", tech.model.calls_per_cell, tried(&tries));
        }
        let spent: f64 = solver.records().iter().map(|record| record.deterministic_time).sum();
        if spent >= tech.model.cpsat_cell_budget {
            bail!("the cell's budget of {} deterministic seconds is spent ({spent:.1}); {}", tech.model.cpsat_cell_budget, tried(&tries));
        }
        if min_sites > tech.model.max_sites {
            bail!("no placement is left up to max_sites ({}); {}", tech.model.max_sites, tried(&tries));
        }
        if let Some(least_sites) = least {
            if min_sites > least_sites + tech.model.extra_sites {
                bail!("no routing found up to {} sites; {}", least_sites + tech.model.extra_sites, tried(&tries));
            }
        }
        let tag = format!("w{min_sites}p{}", excluded.len());
        let placement = match place::place(&circuit, &fingers, &uncontacted, tech, &mut solver, &tag, min_sites, &excluded, recipe.placement.as_ref())? {
            place::Outcome::Placed(placement) => placement,
            place::Outcome::Exhausted => bail!("CP-SAT proved that no placement is left from {min_sites} sites up; {}", tried(&tries)),
        };
        let least_sites = *least.get_or_insert(placement.sites);
        if placement.sites > least_sites + tech.model.extra_sites {
            bail!("no routing found up to {} sites; {}", least_sites + tech.model.extra_sites, tried(&tries));
        }
        eprintln!("egret gen: {name}: placed in {} sites", placement.sites);
        let framed = route::frame(&fingers, &uncontacted, &placement, tech);
        let description = match &framed {
            Ok(frame) => route::describe(frame, &fingers, &placement),
            Err(error) => format!("{}no frame: {error:#}\n", route::describe_rows(&fingers, &placement)),
        };
        std::fs::write(work.join(format!("{tag}s{}-frame.txt", placement.sites)), description)?;
        let outcome = match framed {
            Ok(frame) => match route::route(&circuit, &signals, &bias, &frame, tech, &mut solver, &format!("{tag}s{}", placement.sites))? {
                route::Outcome::Routed(routing) => break (placement, frame, routing),
                route::Outcome::Unroutable => "unroutable (infeasible)".to_string(),
                route::Outcome::Undecided => "undecided (unknown within the deterministic limit)".to_string(),
            },
            Err(error) => format!("no frame: {error}"),
        };
        eprintln!("egret gen: {name}: placement {} in {} sites is {outcome}", excluded.len() + 1, placement.sites);
        tries.push(Try { sites: placement.sites, topology: placement.topology(&fingers), outcome });
        let at_width = tries.iter().filter(|entry| entry.sites == placement.sites).count();
        if at_width >= tech.model.placements_per_width {
            min_sites = placement.sites + 1;
        }
        excluded.push(placement);
    };

    // a width below a failed one is minimal only among the placements that were not excluded
    let mut placement = placement;
    if !tries.is_empty() {
        if let Some(sites) = placement.objectives.iter_mut().find(|objective| objective.name == "sites") {
            sites.proven = false;
            sites.open_bound = None;
        }
    }

    // draw and write the views
    let view = layout::draw(&circuit, recipe, tech, &frame, &routing)?;
    for folder in ["gds", "lef"] {
        std::fs::create_dir_all(settings.out.join(folder))?;
    }
    std::fs::write(settings.out.join("gds").join(format!("{name}.gds")), gds::write(&view))?;
    std::fs::write(settings.out.join("lef").join(format!("{name}.lef")), lef::write(&view, &tech.template.site_name))?;
    eprintln!("egret gen: {name}: wrote {} shapes", view.shapes.len());

    let mut objectives = placement.objectives.clone();
    objectives.extend(routing.objectives.clone());
    Ok(CellReport {
        name: name.clone(),
        description: recipe.description.clone(),
        sites: placement.sites,
        width: view.width,
        height: view.height,
        transistors: circuit.devices.len(),
        fingers: fingers.len(),
        objectives,
        solver_calls: solver.records().len(),
        tries,
        topology: placement.topology(&fingers),
    })
}

/// Writes the cell report as Markdown.
pub fn report(cells: &[CellReport], tech: &Tech, settings: &Settings, command: &str, commit: &str) -> String {
    let mut out = String::new();
    writeln!(out, "# Generated cells\n").unwrap();
    writeln!(
        out,
        "Written by `{command}` at commit {commit}. Placement and routing ran on OR-Tools CP-SAT {} (seed {}, {} workers, {} deterministic seconds a call, {} for the wire length).\n",
        settings.ortools_version, tech.model.cpsat_seed, tech.model.cpsat_workers, tech.model.cpsat_deterministic_limit, tech.model.cpsat_wire_limit
    )
    .unwrap();
    writeln!(out, "| cell | function | sites | width (um) | area (um2) | transistors | fingers | solver calls |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|").unwrap();
    for cell in cells {
        writeln!(
            out,
            "| {} | {} | {} | {:.2} | {:.4} | {} | {} | {} |",
            cell.name,
            cell.description,
            cell.sites,
            cell.width as f64 / 1000.0,
            (cell.width * cell.height) as f64 / 1e6,
            cell.transistors,
            cell.fingers,
            cell.solver_calls
        )
        .unwrap();
    }
    writeln!(out, "\n## Widths tried\n").unwrap();
    writeln!(out, "A placement is named by its topology: the order and orientation of the fingers of each row (a prime marks a finger with its drain on the left), with = where neighbours share diffusion. A topology whose routing fails is excluded, and after {} such topologies at one width the cell is widened by a site. infeasible proves that topology unroutable, and unknown leaves it undecided.\n", tech.model.placements_per_width).unwrap();
    writeln!(out, "| cell | sites | topology | outcome |").unwrap();
    writeln!(out, "|---|---|---|---|").unwrap();
    for cell in cells {
        for entry in &cell.tries {
            writeln!(out, "| {} | {} | `{}` | {} |", cell.name, entry.sites, entry.topology, entry.outcome).unwrap();
        }
        writeln!(out, "| {} | {} | `{}` | routed |", cell.name, cell.sites, cell.topology).unwrap();
    }
    writeln!(out, "\n## Objectives\n").unwrap();
    writeln!(out, "Each objective is minimised in turn by one CP-SAT call, except the routing's first two, which one call weighs together. An objective that is not proven minimal names the best bound that CP-SAT reached.\n").unwrap();
    writeln!(out, "| cell | objective | value | status | calls |").unwrap();
    writeln!(out, "|---|---|---|---|---|").unwrap();
    for cell in cells {
        for objective in &cell.objectives {
            let status = match (objective.proven, objective.open_bound) {
                (true, _) => "proven minimal".to_string(),
                (false, Some(bound)) => format!("not proven minimal (bound {bound})"),
                (false, None) => "not proven minimal".to_string(),
            };
            writeln!(out, "| {} | {} | {} | {} | {} |", cell.name, objective.name, objective.value, status, objective.calls).unwrap();
        }
    }
    out
}
