// egret command line

mod block;
mod char;
mod compare;
use egret::cpsat;
mod gds;
mod gen;
mod geom;
mod kit;
mod layout;
mod lef;
mod liberty;
mod loadline;
mod logic;
mod lyrdb;
mod place;
mod qa;
mod recipe;
mod route;
mod sequential;
mod spice;
mod state;
mod tech;
mod verilog;
mod wave;

use anyhow::{bail, Context, Result};
use std::path::PathBuf;

fn main() {
    if let Err(error) = run() {
        eprintln!("egret: {error:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("gen") => generate(&args[1..]),
        Some("qa") => check(&args[1..]),
        Some("char") => characterise(&args[1..]),
        Some("verilog") => models(&args[1..]),
        Some("compare") => compare_kit(&args[1..]),
        Some("loadline") => load_lines(&args[1..]),
        Some("block") => block::run(&args[1..]),
        Some(other) => bail!("unknown command '{other}'"),
        None => bail!("usage: egret gen [--tech FILE] [--python BINARY] [--cpsat-script FILE] [--requirements FILE] [--out DIR] cells/NAME.toml ...\n       egret char --corner NAME --out build/lib/CORNER/LIBRARY.lib [options] [--schematics --area NAME=UM2 ...] cells/NAME.toml ...\n       egret qa [--rules LIST] [--cases DIR] [--kit RULE] [options] [build/gds/NAME.gds ...]\n       egret verilog [--liberty FILE] [--out DIR] [--slew-index N] [--load-index N] cells/NAME.toml ...\n       egret compare [--config FILE] [--out FILE]\n       egret loadline [--config FILE] [--spec FILE] [--out DIR] [--report FILE] [--jobs N] | --cell NAME [--reset] (in a signoff bench) | --cross-check NAME\n       egret block netlist --intended FILE --final FILE [--allow MASTER,...]\n       egret block access --def FILE --lef FILE ... [--tech-lef FILE] [--track-pitch UM] [--track-offset UM] [--misses FILE]"),
    }
}

fn generate(args: &[String]) -> Result<()> {
    let mut tech_path = PathBuf::from("tech/sg13g2.toml");
    let mut python = PathBuf::from(".venv/bin/python");
    let mut script = PathBuf::from("tools/cpsat_solve.py");
    let mut requirements = PathBuf::from("requirements.txt");
    let mut out = PathBuf::from("build");
    let mut recipes = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--tech" => tech_path = value()?.into(),
            "--python" => python = value()?.into(),
            "--cpsat-script" => script = value()?.into(),
            "--requirements" => requirements = value()?.into(),
            "--out" => out = value()?.into(),
            option if option.starts_with("--") => bail!("unknown option {option}"),
            recipe => recipes.push(PathBuf::from(recipe)),
        }
    }
    if recipes.is_empty() {
        bail!("egret gen needs at least one recipe");
    }

    let tech = tech::Tech::load(&tech_path)?;
    let pinned = std::fs::read_to_string(&requirements).with_context(|| format!("cannot read {}", requirements.display()))?;
    let settings = gen::Settings { python, script, ortools_version: cpsat::pinned_version(&pinned)?, out };

    // build every cell, then the report
    let mut reports = Vec::new();
    for recipe in &recipes {
        reports.push(gen::generate(recipe, &tech, &settings)?);
    }
    let command = format!("egret gen {}", args.join(" "));
    let report = gen::report(&reports, &tech, &settings, &command, &commit());
    std::fs::create_dir_all(settings.out.join("reports"))?;
    std::fs::write(settings.out.join("reports").join("cells.md"), report)?;
    Ok(())
}

fn check(args: &[String]) -> Result<()> {
    let mut pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut klayout = PathBuf::from("klayout");
    let mut decks = PathBuf::from("decks");
    let mut out = PathBuf::from("build/qa");
    let mut rules: Vec<&'static qa::Rule> = qa::RULES.iter().collect();
    let mut cases: Option<PathBuf> = None;
    let mut layouts = PathBuf::from("build/gds");
    let mut misses = PathBuf::from("tests/cases/qa_misses.toml");
    let mut kit_rule: Option<&'static qa::Rule> = None;
    let mut findings = PathBuf::from("tests/cases/kit_findings.toml");
    let mut report = PathBuf::from("build/reports/qa_kit.md");
    let mut jobs = 2;
    let mut gds = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--pdk-root" => pdk_root = Some(value()?.into()),
            "--klayout" => klayout = value()?.into(),
            "--decks" => decks = value()?.into(),
            "--out" => out = value()?.into(),
            "--rules" => rules = value()?.split(',').map(qa::rule).collect::<Result<_>>()?,
            "--cases" => cases = Some(value()?.into()),
            "--layouts" => layouts = value()?.into(),
            "--misses" => misses = value()?.into(),
            "--kit" => kit_rule = Some(qa::rule(&value()?)?),
            "--findings" => findings = value()?.into(),
            "--report" => report = value()?.into(),
            "--jobs" => jobs = value()?.parse().context("--jobs needs a count")?,
            option if option.starts_with("--") => bail!("unknown option {option}"),
            layout => gds.push(PathBuf::from(layout)),
        }
    }
    let Some(pdk_root) = pdk_root else { bail!("PDK_ROOT is not set and no --pdk-root is given") };
    let setup = qa::Setup::from_kit(&pdk_root, klayout, decks, out)?;

    // one of three runs: built cells, copied cells or the kit
    match (cases, kit_rule) {
        (Some(_), Some(_)) => bail!("--cases and --kit are separate runs"),
        (Some(folder), None) if gds.is_empty() => qa::check_cases(&setup, &folder, &layouts, &misses),
        (None, Some(rule)) if gds.is_empty() => qa::check_kit(&setup, rule, &findings, &report, jobs),
        (None, None) if !gds.is_empty() => qa::check_cells(&setup, &rules, &gds),
        (None, None) => bail!("egret qa needs at least one layout"),
        _ => bail!("layouts are given only without --cases and --kit"),
    }
}

fn characterise(args: &[String]) -> Result<()> {
    let mut pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut spec = PathBuf::from("signoff/egret.limits.toml");
    let mut corner = None;
    let mut netlists = PathBuf::from("build/extracted");
    let mut lefs = Vec::new();
    let mut out = None;
    let mut work = None;
    let mut ngspice = PathBuf::from("ngspice");
    let mut jobs = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut schematics = false;
    let mut areas = std::collections::BTreeMap::new();
    let mut recipes = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--schematics" => schematics = true,
            "--area" => {
                let text = value()?;
                let (name, area) = text.split_once('=').with_context(|| format!("--area {text} is not NAME=UM2"))?;
                let area: f64 = area.parse().with_context(|| format!("--area {text}: {area} is not a number"))?;
                areas.insert(name.to_string(), area);
            }
            "--pdk-root" => pdk_root = Some(value()?.into()),
            "--spec" => spec = value()?.into(),
            "--corner" => corner = Some(value()?),
            "--netlists" => netlists = value()?.into(),
            "--lef" => lefs.push(PathBuf::from(value()?)),
            "--out" => out = Some(PathBuf::from(value()?)),
            "--work" => work = Some(PathBuf::from(value()?)),
            "--ngspice" => ngspice = value()?.into(),
            "--jobs" => jobs = value()?.parse().context("--jobs needs a count")?,
            option if option.starts_with("--") => bail!("unknown option {option}"),
            recipe => recipes.push(PathBuf::from(recipe)),
        }
    }
    let Some(pdk_root) = pdk_root else { bail!("PDK_ROOT is not set and no --pdk-root is given") };
    let corner = char::Corner::from_spec(&spec, &corner.context("egret char needs --corner")?)?;
    let out = out.context("egret char needs --out")?;
    let library = out.file_stem().and_then(|stem| stem.to_str()).context("--out needs a file name")?.to_string();
    if recipes.is_empty() {
        bail!("egret char needs at least one recipe");
    }
    if lefs.is_empty() {
        lefs = recipes.iter().map(|recipe| PathBuf::from("build/lef").join(recipe.file_stem().unwrap_or_default()).with_extension("lef")).collect();
    }
    if !schematics && !areas.is_empty() {
        bail!("--area is given only with --schematics, because the area of an extracted cell comes from its LEF");
    }

    // cells with no layout yet run on their schematics, with the area given
    let load = |recipe: &PathBuf| -> Result<char::Cell> {
        if !schematics {
            return char::Cell::load(recipe, &netlists, &lefs);
        }
        let name = recipe.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default();
        let area = areas.get(name).with_context(|| format!("--schematics needs --area {name}=UM2"))?;
        char::Cell::from_schematic(recipe, *area)
    };
    let cells = recipes.iter().map(load).collect::<Result<Vec<_>>>()?;
    let settings = char::Settings { work: work.unwrap_or_else(|| PathBuf::from("build/char").join(&corner.name)), corner, pdk_root, ngspice, jobs };
    let tables = char::characterise(cells.clone(), &settings)?;
    let text = char::liberty(&library, &settings.corner, &tables)?;
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&out, text)?;
    println!("wrote {}", out.display());

    // rerun one point of each cell with a finer time step
    for line in char::recheck(&cells, &tables, &settings, 0.25, 0.01)? {
        println!("recheck: {line}");
    }
    Ok(())
}

fn models(args: &[String]) -> Result<()> {
    let mut liberty = PathBuf::from("build/lib/tt/egret_tt.lib");
    let mut out = PathBuf::from("build/verilog");
    let mut point = verilog::Point { slew_index: 1, load_index: 1 };
    let mut recipes = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--liberty" => liberty = value()?.into(),
            "--out" => out = value()?.into(),
            "--slew-index" => point.slew_index = value()?.parse().context("--slew-index needs a count")?,
            "--load-index" => point.load_index = value()?.parse().context("--load-index needs a count")?,
            option if option.starts_with("--") => bail!("unknown option {option}"),
            recipe => recipes.push(PathBuf::from(recipe)),
        }
    }
    if recipes.is_empty() {
        bail!("egret verilog needs at least one recipe");
    }
    verilog::write_models(&liberty, &recipes, &out, point)
}

fn compare_kit(args: &[String]) -> Result<()> {
    let mut config = PathBuf::from("benches/kit_compare.toml");
    let mut out = PathBuf::from("build/reports/kit_compare.md");
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--config" => config = value()?.into(),
            "--out" => out = value()?.into(),
            other => bail!("unknown argument {other}"),
        }
    }
    let command = format!("egret compare {}", args.join(" "));
    compare::run(&config, &out, command.trim_end(), &commit())
}

fn load_lines(args: &[String]) -> Result<()> {
    let mut config_path = PathBuf::from("benches/loadline.toml");
    let mut spec = PathBuf::from("signoff/egret.limits.toml");
    let mut out = PathBuf::from("build/loadline");
    let mut report = PathBuf::from("build/reports/loadline.md");
    let mut pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut ngspice = PathBuf::from("ngspice");
    let mut bench_cell = None;
    let mut cross_check = None;
    let mut reset_bench = false;
    let mut jobs = 1;
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--config" => config_path = value()?.into(),
            "--spec" => spec = value()?.into(),
            "--out" => out = value()?.into(),
            "--report" => report = value()?.into(),
            "--pdk-root" => pdk_root = Some(value()?.into()),
            "--ngspice" => ngspice = value()?.into(),
            "--cell" => bench_cell = Some(value()?),
            "--cross-check" => cross_check = Some(value()?),
            "--reset" => reset_bench = true,
            "--jobs" => jobs = value()?.parse().context("--jobs needs a whole number")?,
            other => bail!("unknown argument {other}"),
        }
    }
    let config = loadline::Config::load(&config_path)?;
    let Some(pdk_root) = pdk_root else { bail!("PDK_ROOT is not set and no --pdk-root is given") };

    // one cell at one corner, inside a signoff bench
    if let Some(name) = bench_cell {
        let cell = config.cell(&name)?;
        let variable = |key: &str| std::env::var(key).with_context(|| format!("{key} is not set; --cell runs inside a signoff bench"));
        let netlist = std::fs::read_to_string(variable("SIGNOFF_NETLIST")?).context("cannot read SIGNOFF_NETLIST")?;
        let vdd: f64 = variable("SIGNOFF_VDD")?.parse().context("SIGNOFF_VDD is not a number")?;
        let header = format!(".include {}\n", variable("SIGNOFF_HEADER")?);
        let folder = PathBuf::from(variable("SIGNOFF_DIR")?);
        let corner = char::Corner { name: variable("SIGNOFF_CORNER")?, process: variable("SIGNOFF_PROCESS")?, vdd, temp: variable("SIGNOFF_TEMP")?.parse().context("SIGNOFF_TEMP is not a number")? };
        let setup = loadline::Setup { header, vdd, bias: config.bias, step_v: config.step_v };
        let run = char::Settings { corner, pdk_root, ngspice, work: folder.clone(), jobs: 1 };
        if reset_bench {
            let reset = loadline::run_reset(&setup, &run, &netlist, cell, &folder)?;
            print!("{}", loadline::reset_lines(&reset));
            return Ok(());
        }
        let sweeps = loadline::run_sweeps(&setup, &run, &netlist, cell, &folder)?;
        let figures = loadline::figures(&sweeps)?;
        print!("{}", loadline::bench_lines(cell, &sweeps, &figures));
        return Ok(());
    }

    // one cell at tt, the sweep beside a current ramp and operating points
    if let Some(name) = cross_check {
        let cell = config.cell(&name)?;
        let corner = loadline::corner(&spec, &config_path, "tt")?;
        let netlist = std::fs::read_to_string(&cell.schematic).with_context(|| format!("cannot read {}", cell.schematic.display()))?;
        let setup = loadline::own_setup(&config, &corner, &pdk_root);
        let folder = out.join("cross-check").join(&name);
        let run = char::Settings { corner, pdk_root, ngspice, work: folder.clone(), jobs: 1 };
        let sweeps = loadline::run_sweeps(&setup, &run, &netlist, cell, &folder)?;
        let figures = loadline::figures(&sweeps)?;
        let (peak, valley) = loadline::run_ramp(&setup, &run, &netlist, cell, &folder, &figures)?;
        let (op_low, op_high) = loadline::run_op(&setup, &run, &netlist, cell, &folder)?;
        let devices = loadline::run_device_check(&setup, &run, &netlist, cell, &folder, &sweeps, &figures)?;
        let ends = loadline::run_transient(&setup, &run, &netlist, cell, &folder)?;
        let reset = loadline::run_reset(&setup, &run, &netlist, cell, &folder)?;
        let measured = loadline::run_reset_measure(&setup, &run, &netlist, cell, &folder, reset.v_peak)?;
        let at_end = |level: bool| ends.iter().find(|end| end.state.iter().all(|input| *input == level)).map(|end| end.supply_current).context("the sequence has no such state");
        println!("sweep peak {:e} valley {:e}", figures.i_peak, figures.i_valley);
        println!("ramp peak {peak:e} valley {valley:e}");
        println!("op low {op_low:e} high {op_high:e}");
        println!("sequence low {:e} high {:e}", at_end(false)?, at_end(true)?);
        println!("reset sequence {:e} measure {measured:e}", reset.last_s);
        println!("pull-up state {}", loadline::state_name(&cell.inputs, &sweeps[devices.state].state));
        for (name, (sweep, op)) in devices.pairs() {
            println!("{name} sweep {sweep:e} op {op:e}");
        }
        return Ok(());
    }

    // every cell at every corner of the study
    let study = loadline::Study { config, spec, pdk_root, ngspice, work: out.clone(), transient_corners: vec!["tt".into(), "ss".into()], jobs };
    let points = loadline::run_study(&study)?;
    let resets = loadline::run_resets(&study)?;
    for point in &points {
        std::fs::write(out.join(format!("{}-{}.csv", point.cell.name, point.corner.name)), loadline::curves_csv(point))?;
    }
    let command = format!("egret loadline {}", args.join(" "));
    let text = loadline::report(&study, &points, &resets, command.trim_end(), &commit())?;
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&report, text)?;
    println!("wrote {}", report.display());
    Ok(())
}

/// Names the source commit, marking uncommitted changes.
fn commit() -> String {
    let run = |args: &[&str]| std::process::Command::new("git").args(args).output().ok().filter(|o| o.status.success()).map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string());
    match run(&["rev-parse", "--short=12", "HEAD"]) {
        Some(hash) => {
            let dirty = run(&["status", "--porcelain", "--untracked-files=no"]).map(|s| !s.is_empty()).unwrap_or(true);
            if dirty { format!("{hash} with uncommitted changes") } else { hash }
        }
        None => "none (not a git checkout)".to_string(),
    }
}
