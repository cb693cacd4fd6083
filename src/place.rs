// Folding and placement model

use crate::recipe::Recipe;
use crate::smt::{Minimum, Model, Solver};
use crate::spice::{Circuit, Polarity};
use crate::tech::Tech;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

/// Placement unit: the 5 nm manufacturing grid.
pub const UNIT: i64 = 5;

#[derive(Clone, Debug)]
pub struct Finger {
    pub device: String,
    pub polarity: Polarity,
    pub gate: String,
    pub drain: String,
    pub source: String,
    pub width: i64,
}

#[derive(Clone, Debug)]
pub struct Placed {
    pub finger: usize,
    /// left edge of the gate, nm
    pub x: i64,
    /// drain on the left when set
    pub flipped: bool,
}

impl Placed {
    pub fn left_net<'a>(&self, fingers: &'a [Finger]) -> &'a str {
        let finger = &fingers[self.finger];
        if self.flipped { &finger.drain } else { &finger.source }
    }

    pub fn right_net<'a>(&self, fingers: &'a [Finger]) -> &'a str {
        let finger = &fingers[self.finger];
        if self.flipped { &finger.source } else { &finger.drain }
    }
}

#[derive(Clone, Debug)]
pub struct Objective {
    pub name: String,
    pub value: i64,
    pub proven: bool,
    pub open_bound: Option<i64>,
    pub calls: usize,
}

impl Objective {
    fn from(name: &str, minimum: &Minimum) -> Objective {
        Objective { name: name.to_string(), value: minimum.value, proven: minimum.proven, open_bound: minimum.open_bound, calls: minimum.calls }
    }
}

#[derive(Clone, Debug)]
pub struct Placement {
    pub sites: i64,
    /// NMOS row first, then PMOS, each from left to right
    pub rows: [Vec<Placed>; 2],
    pub objectives: Vec<Objective>,
}

impl Placement {
    /// The row, order and orientation of every finger, and which neighbours share diffusion,
    /// with the coordinates left out, so that two placements that differ by a shift are one.
    /// Neighbours whose facing terminals are on one net always share diffusion here.
    pub fn topology(&self, fingers: &[Finger]) -> String {
        let mut out = String::new();
        for (row, placed) in self.rows.iter().enumerate() {
            write!(out, "{}:", if row == 0 { "N" } else { "P" }).unwrap();
            for (slot, item) in placed.iter().enumerate() {
                if slot > 0 {
                    let previous = &placed[slot - 1];
                    let shared = previous.right_net(fingers) == item.left_net(fingers);
                    out.push_str(if shared { "=" } else { " | " });
                }
                write!(out, "{}{}", fingers[item.finger].device, if item.flipped { "'" } else { "" }).unwrap();
            }
            out.push(';');
        }
        out
    }
}

pub fn row_index(polarity: Polarity) -> usize {
    match polarity {
        Polarity::Nmos => 0,
        Polarity::Pmos => 1,
    }
}

/// Splits each device into fingers that fit its row.
pub fn fold(circuit: &Circuit, recipe: &Recipe, tech: &Tech) -> Result<Vec<Finger>> {
    let contact_width = tech.rule("Cnt.a")? + 2 * tech.rule("Cnt.c")?;
    let schematic = recipe.schematic_file();

    // count and size the fingers of each device
    let mut plan: Vec<(i64, i64)> = Vec::new();
    for device in &circuit.devices {
        let at = format!("{schematic}, line {}, device {}", device.line, device.name);
        if device.length != tech.rule("Gat.a")? {
            bail!("{at}: l = {} nm, the generator draws only the minimum length", device.length);
        }
        let expected_bulk = match device.polarity {
            Polarity::Nmos => "VSS",
            Polarity::Pmos => "VDD",
        };
        if device.bulk != expected_bulk {
            bail!("{at}: bulk {} is not {expected_bulk}, which its row's well or substrate is tied to", device.bulk);
        }
        let limit = match device.polarity {
            Polarity::Nmos => tech.rows.nmos_max_width,
            Polarity::Pmos => tech.rows.pmos_max_width,
        };
        let count = match recipe.devices.get(&device.name).and_then(|entry| entry.fingers) {
            Some(count) => i64::from(count),
            None if device.fingers_given => i64::from(device.fingers),
            None => (device.width - 1) / limit + 1,
        };
        if count == 0 || device.width % count != 0 || (device.width / count) % tech.grid != 0 {
            bail!("{at}: {} nm does not split into {count} fingers on the {} nm grid", device.width, tech.grid);
        }
        let width = device.width / count;
        if width > limit {
            bail!("{at}: fingers of {width} nm are wider than the row's {limit} nm");
        }
        if width < contact_width {
            bail!("{at}: fingers of {width} nm cannot hold a contact ({contact_width} nm)");
        }
        plan.push((count, width));
    }

    // refuse rows that cannot fit at the least pitch
    // This runs before any finger is built, because a bad width can ask for millions of them.
    // The end room repeats left_limit and right_reach of place, and must change with them.
    let edge_gap = tech.rule("Act.b")? / 2;
    let left_limit = (edge_gap + tech.rows.contact_extension + UNIT - 1) / UNIT * UNIT;
    let right_reach = (tech.rule("Gat.a")? + tech.rows.contact_extension + edge_gap + UNIT - 1) / UNIT * UNIT;
    let pitch = tech.rows.uncontacted_pitch.min(tech.rows.contacted_pitch);
    let room = tech.model.max_sites * tech.template.site;
    for (polarity, label) in [(Polarity::Nmos, "NMOS"), (Polarity::Pmos, "PMOS")] {
        let members: Vec<(&str, i64)> = circuit
            .devices
            .iter()
            .zip(&plan)
            .filter(|(device, _)| device.polarity == polarity)
            .map(|(device, (count, _))| (device.name.as_str(), *count))
            .collect();
        let total = members.iter().fold(0i64, |sum, (_, count)| sum.saturating_add(*count));
        if total == 0 {
            continue;
        }
        let needed = (total - 1).saturating_mul(pitch).saturating_add(left_limit + right_reach);
        if needed > room {
            let list: Vec<String> = members.iter().map(|(name, count)| format!("{name} {count}")).collect();
            bail!(
                "{schematic}: the {label} row holds {total} fingers ({}), which need at least {needed} nm at the {pitch} nm gate pitch, more than the {} sites ({room} nm) of max_sites",
                list.join(", "),
                tech.model.max_sites
            );
        }
    }

    // build the fingers
    let mut fingers = Vec::new();
    for (device, (count, width)) in circuit.devices.iter().zip(plan) {
        for _ in 0..count {
            fingers.push(Finger {
                device: device.name.clone(),
                polarity: device.polarity,
                gate: device.gate.clone(),
                drain: device.drain.clone(),
                source: device.source.clone(),
                width,
            });
        }
    }
    Ok(fingers)
}

/// Nets whose shared diffusion needs no contact: an inner node of exactly two fingers.
pub fn uncontacted_nets(circuit: &Circuit, fingers: &[Finger]) -> BTreeSet<String> {
    let mut diffusion: BTreeMap<&str, usize> = BTreeMap::new();
    let mut gates: BTreeSet<&str> = BTreeSet::new();
    for finger in fingers {
        *diffusion.entry(&finger.drain).or_default() += 1;
        *diffusion.entry(&finger.source).or_default() += 1;
        gates.insert(&finger.gate);
    }
    diffusion
        .into_iter()
        .filter(|(net, count)| *count == 2 && !gates.contains(net) && !circuit.ports.iter().any(|port| port == net))
        .map(|(net, _)| net.to_string())
        .collect()
}

/// Places the fingers of both rows at the least width from `min_sites` up.
pub fn place(circuit: &Circuit, fingers: &[Finger], plain: &BTreeSet<String>, tech: &Tech, solver: &mut Solver, tag: &str, min_sites: i64, excluded: &[Placement], order: Option<&crate::recipe::PlacementHint>) -> Result<Placement> {
    let rows = &tech.rows;
    let site = tech.template.site;
    let nets: Vec<String> = circuit.nets().into_iter().collect();
    let net_id = |name: &str| nets.iter().position(|net| net == name).unwrap() + 1;

    let contacted = rows.contacted_pitch / UNIT;
    let uncontacted = rows.uncontacted_pitch / UNIT;
    let gate = tech.rule("Gat.a")?;
    let edge_gap = tech.rule("Act.b")? / 2;
    let broken = (2 * rows.contact_extension + tech.rule("Act.b")? + gate) / UNIT;
    let left_limit = (edge_gap + rows.contact_extension + UNIT - 1) / UNIT;
    let right_reach = (gate + rows.contact_extension + edge_gap + UNIT - 1) / UNIT;
    let poly_apart = (gate + tech.rule("Gat.b")?) / UNIT;
    let stepped = (gate + tech.rule("Act.c")? + tech.rule("Gat.d")? + UNIT - 1) / UNIT;

    let mut script = String::new();
    writeln!(script, "(declare-const sites Int)\n(assert (>= sites {min_sites}))")?;
    let contacted_net = |net: &str| -> String { format!("(not (or false{}))", plain.iter().map(|name| format!(" (= {net} {})", net_id(name))).collect::<String>()) };

    // slots, fingers and diffusion nets of each row
    let mut left_of: BTreeMap<usize, String> = BTreeMap::new();
    let mut right_of: BTreeMap<usize, String> = BTreeMap::new();
    let width_of: BTreeMap<usize, String> = fingers.iter().enumerate().map(|(index, finger)| (index, (finger.width / UNIT).to_string())).collect();
    let mut members: [Vec<usize>; 2] = [vec![], vec![]];
    for (index, finger) in fingers.iter().enumerate() {
        members[row_index(finger.polarity)].push(index);
    }
    for (row, list) in members.iter().enumerate() {
        let count = list.len();
        for &finger in list {
            writeln!(script, "(declare-const flip{finger} Bool)")?;
            let data = &fingers[finger];
            left_of.insert(finger, format!("(ite flip{finger} {} {})", net_id(&data.drain), net_id(&data.source)));
            right_of.insert(finger, format!("(ite flip{finger} {} {})", net_id(&data.source), net_id(&data.drain)));
            for slot in 0..count {
                writeln!(script, "(declare-const at{finger}_{slot} Bool)")?;
            }
            let sum: String = (0..count).map(|slot| format!(" (ite at{finger}_{slot} 1 0)")).collect();
            writeln!(script, "(assert (= (+ 0{sum}) 1))")?;
        }
        for slot in 0..count {
            let sum: String = list.iter().map(|finger| format!(" (ite at{finger}_{slot} 1 0)")).collect();
            writeln!(script, "(assert (= (+ 0{sum}) 1))")?;
            writeln!(script, "(declare-const x{row}_{slot} Int)")?;
        }
        for &finger in list {
            let position: String = (0..count).rev().fold(String::from("0"), |rest, slot| format!("(ite at{finger}_{slot} x{row}_{slot} {rest})"));
            writeln!(script, "(declare-const xf{finger} Int)\n(assert (= xf{finger} {position}))")?;
        }

        // pitch between neighbours
        for slot in 0..count.saturating_sub(1) {
            let next = slot + 1;
            let right = select(list, slot, &right_of);
            let left = select(list, next, &left_of);
            let equal = format!("(= {} {})", select(list, slot, &width_of), select(list, next, &width_of));
            writeln!(
                script,
                "(assert (>= (- x{row}_{next} x{row}_{slot}) (ite (= {right} {left}) (ite {} {} {}) {broken})))",
                contacted_net(&right),
                contacted.max(stepped),
                format!("(ite {equal} {uncontacted} {})", uncontacted.max(stepped)),
            )?;
        }

        // row inside the cell
        if count > 0 {
            writeln!(script, "(assert (>= x{row}_0 {left_limit}))")?;
            writeln!(script, "(assert (<= (+ x{row}_{} {right_reach}) (* sites {})))", count - 1, site / UNIT)?;
        }

        // fingers of one device in order
        for pair in list.windows(2) {
            if fingers[pair[0]].device == fingers[pair[1]].device {
                writeln!(script, "(assert (< xf{} xf{}))", pair[0], pair[1])?;
            }
        }
    }

    // gates of the two rows meet only on one net
    let mut misaligned = Vec::new();
    for &p in &members[1] {
        let mut partners = Vec::new();
        for &n in &members[0] {
            let distance = format!("(ite (>= xf{p} xf{n}) (- xf{p} xf{n}) (- xf{n} xf{p}))");
            if fingers[p].gate == fingers[n].gate {
                writeln!(script, "(assert (or (= xf{p} xf{n}) (>= {distance} {poly_apart})))")?;
                partners.push(n);
            } else {
                writeln!(script, "(assert (>= {distance} {poly_apart}))")?;
            }
        }
        let any: String = partners.iter().map(|n| format!(" (= xf{p} xf{n})")).collect();
        misaligned.push(format!("(ite (or false{any}) 0 1)"));
    }
    for &n in &members[0] {
        let any: String = members[1].iter().filter(|&&p| fingers[p].gate == fingers[n].gate).map(|p| format!(" (= xf{p} xf{n})")).collect();
        misaligned.push(format!("(ite (or false{any}) 0 1)"));
    }
    writeln!(script, "(declare-const misaligned Int)\n(assert (= misaligned (+ 0 {})))", misaligned.join(" "))?;

    // room for a gate contact: a pad centred on the gate needs every other line at least
    // (pad + Gat.b + Gat.a) / 2 away on both sides, and a pad moved to one side needs the line on
    // that side a pad plus Gat.b away. The cell edges count as lines placed for half of Gat.b.
    let pad = rows.poly_pad;
    let space = tech.rule("Gat.b")?;
    let centred = (pad / 2 + space + gate / 2) / UNIT;
    let aside = (pad + space + UNIT - 1) / UNIT;
    let edge_left = -(gate + space - space / 2) / UNIT;
    let edge_right = (space / 2) / UNIT;
    let all: Vec<usize> = (0..fingers.len()).collect();
    for &f in &all {
        let others: Vec<usize> = all.iter().copied().filter(|&g| fingers[g].gate != fingers[f].gate).collect();
        let free = |reach: i64, left: bool| -> String {
            let mut terms: Vec<String> = others
                .iter()
                .map(|g| if left { format!("(not (< (- xf{f} {reach}) xf{g} xf{f}))") } else { format!("(not (< xf{f} xf{g} (+ xf{f} {reach})))") })
                .collect();
            terms.push(if left { format!("(>= (- xf{f} {reach}) {edge_left})") } else { format!("(<= (+ xf{f} {reach}) (+ (* sites {}) {edge_right}))", site / UNIT) });
            format!("(and {})", terms.join(" "))
        };
        writeln!(script, "(assert (or (and {} {}) {} {}))", free(centred, true), free(centred, false), free(aside, true), free(aside, false))?;
    }

    // the recipe's order of devices, each device's fingers together
    if let Some(hint) = order {
        for (row, names) in [&hint.nmos, &hint.pmos].into_iter().enumerate() {
            let mut slot = 0;
            for name in names {
                let own: Vec<usize> = members[row].iter().copied().filter(|&f| fingers[f].device == *name).collect();
                if own.is_empty() {
                    bail!("the recipe's placement names {name}, which has no finger in the {} row", if row == 0 { "NMOS" } else { "PMOS" });
                }
                for f in own {
                    writeln!(script, "(assert at{f}_{slot})")?;
                    slot += 1;
                }
            }
            if slot != members[row].len() {
                bail!("the recipe's placement orders {slot} of the {} fingers of the {} row", members[row].len(), if row == 0 { "NMOS" } else { "PMOS" });
            }
        }
    }

    // placements whose routing failed
    for placement in excluded {
        let mut terms = Vec::new();
        for placed in &placement.rows {
            for (slot, item) in placed.iter().enumerate() {
                terms.push(format!("at{}_{slot}", item.finger));
                terms.push(format!("(= flip{} {})", item.finger, item.flipped));
            }
        }
        writeln!(script, "(assert (not (and {})))", terms.join(" "))?;
    }

    // span of each signal net
    let mut spans = Vec::new();
    for (index, net) in nets.iter().enumerate() {
        if net == "VDD" || net == "VSS" {
            continue;
        }
        let touching: Vec<usize> =
            (0..fingers.len()).filter(|&f| [&fingers[f].gate, &fingers[f].drain, &fingers[f].source].contains(&net)).collect();
        if touching.len() < 2 {
            continue;
        }
        writeln!(script, "(declare-const high{index} Int)\n(declare-const low{index} Int)")?;
        for finger in touching {
            writeln!(script, "(assert (<= low{index} xf{finger} high{index}))")?;
        }
        spans.push(format!("(- high{index} low{index})"));
    }
    writeln!(script, "(declare-const wirelength Int)\n(assert (= wirelength (+ 0 {})))", spans.join(" "))?;

    // slack on both sides, kept even
    let mut balance = Vec::new();
    for (row, list) in members.iter().enumerate() {
        if list.is_empty() {
            continue;
        }
        let last = list.len() - 1;
        let difference = format!("(- (- x{row}_0 {left_limit}) (- (* sites {}) (+ x{row}_{last} {right_reach})))", site / UNIT);
        balance.push(format!("(ite (>= {difference} 0) {difference} (- {difference}))"));
    }
    writeln!(script, "(declare-const balance Int)\n(assert (= balance (+ 0 {})))", balance.join(" "))?;

    // solve the objectives in turn
    let mut objectives = Vec::new();
    let mut model: Option<Model> = None;
    for (name, lower) in [("sites", min_sites), ("misaligned", 0), ("wirelength", 0), ("balance", 0)] {
        let minimum = match &model {
            Some(previous) => solver.minimise_after(&format!("{tag}-place-{name}"), &script, name, lower, previous)?,
            None => solver.minimise(&format!("{tag}-place-{name}"), &script, name, lower)?,
        };
        writeln!(script, "(assert ({} {name} {}))", if minimum.proven { "=" } else { "<=" }, minimum.value)?;
        objectives.push(Objective::from(name, &minimum));
        model = Some(minimum.model);
    }
    let model = model.unwrap();

    // read the rows back
    let sites = model.int("sites")?;
    let mut placed_rows: [Vec<Placed>; 2] = [vec![], vec![]];
    for (row, list) in members.iter().enumerate() {
        for slot in 0..list.len() {
            let mut found = None;
            for &finger in list {
                if model.bool(&format!("at{finger}_{slot}"))? {
                    found = Some(finger);
                }
            }
            let Some(finger) = found else { bail!("placement model left slot {slot} of row {row} empty") };
            placed_rows[row].push(Placed { finger, x: model.int(&format!("x{row}_{slot}"))? * UNIT, flipped: model.bool(&format!("flip{finger}"))? });
        }
    }
    Ok(Placement { sites, rows: placed_rows, objectives })
}

/// Expression for the value of whichever finger sits in a slot.
fn select(list: &[usize], slot: usize, values: &BTreeMap<usize, String>) -> String {
    list.iter().rev().skip(1).fold(values[&list[list.len() - 1]].clone(), |rest, finger| format!("(ite at{finger}_{slot} {} {rest})", values[finger]))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice;

    fn fold_nmos(width: &str) -> Result<Vec<Finger>> {
        let tech = Tech::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tech/sg13g2.toml")))?;
        let schematic = format!("* one device\n.subckt cell A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w={width} l=0.13u\n.ends\n");
        let recipe: Recipe = toml::from_str("cell = \"cell\"\nkit = \"ihp-sg13g2\"\ndescription = \"test\"\n[pins]\n[devices.MN]\nfingers = 1\n")?;
        fold(&spice::parse(&schematic)?, &recipe, &tech)
    }

    /// Places a two-transistor NMOS stack whose inner node carries no contact, and gives the gate pitch in nm.
    fn stack_pitch(upper: &str, lower: &str) -> i64 {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
        let schematic = format!(
            "* stack\n.subckt cell A B Y VDD VSS\nXMA Y A MID VSS sg13_lv_nmos w={upper} l=0.13u\nXMB MID B VSS VSS sg13_lv_nmos w={lower} l=0.13u\n.ends\n"
        );
        let circuit = spice::parse(&schematic).unwrap();
        let recipe: Recipe = toml::from_str("cell = \"cell\"\nkit = \"ihp-sg13g2\"\ndescription = \"test\"\n[pins]\n").unwrap();
        let fingers = fold(&circuit, &recipe, &tech).unwrap();
        let plain = uncontacted_nets(&circuit, &fingers);
        assert!(plain.contains("MID"), "{plain:?}");
        let work = std::env::temp_dir().join(format!("egret-place-{}-{upper}-{lower}", std::process::id()));
        let pin = crate::smt::pinned_version(&std::fs::read_to_string(root.join("requirements.txt")).unwrap()).unwrap();
        let mut solver = Solver::new(&root.join(".venv/bin/z3"), &pin, 1, tech.model.rlimit, &work).unwrap();
        let placement = place(&circuit, &fingers, &plain, &tech, &mut solver, "stack", 1, &[], None).unwrap();
        std::fs::remove_dir_all(&work).unwrap();
        let row = &placement.rows[0];
        row[1].x - row[0].x
    }

    #[test]
    fn second_placement_has_another_topology() {
        eprintln!("place: a NAND2 placed, excluded and placed again at the same width");
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
        let text = std::fs::read_to_string(root.join("tests/cases/gen/nand2.spice")).unwrap();
        let circuit = spice::parse(&text).unwrap();
        let recipe: Recipe = toml::from_str(&std::fs::read_to_string(root.join("tests/cases/gen/nand2.toml")).unwrap()).unwrap();
        let fingers = fold(&circuit, &recipe, &tech).unwrap();
        let plain = uncontacted_nets(&circuit, &fingers);
        let work = std::env::temp_dir().join(format!("egret-place-{}-topology", std::process::id()));
        let pin = crate::smt::pinned_version(&std::fs::read_to_string(root.join("requirements.txt")).unwrap()).unwrap();
        let mut solver = Solver::new(&root.join(".venv/bin/z3"), &pin, 1, tech.model.rlimit, &work).unwrap();
        let first = place(&circuit, &fingers, &plain, &tech, &mut solver, "first", 1, &[], None).unwrap();
        let second = place(&circuit, &fingers, &plain, &tech, &mut solver, "second", first.sites, &[first.clone()], None).unwrap();
        std::fs::remove_dir_all(&work).unwrap();
        eprintln!("  first  {} sites {}\n  second {} sites {}", first.sites, first.topology(&fingers), second.sites, second.topology(&fingers));
        assert_ne!(first.topology(&fingers), second.topology(&fingers));
    }

    #[test]
    fn equal_stack_takes_the_uncontacted_pitch() {
        eprintln!("place: 0.74 um over 0.74 um stack");
        assert_eq!(stack_pitch("0.74u", "0.74u"), 310);
    }

    #[test]
    fn unequal_stack_leaves_room_for_act_c() {
        eprintln!("place: 0.85 um over 0.74 um stack, and 0.74 um over 0.85 um");
        assert_eq!(stack_pitch("0.85u", "0.74u"), 430);
        assert_eq!(stack_pitch("0.74u", "0.85u"), 430);
    }

    #[test]
    fn widest_finger_fits_the_row() {
        assert_eq!(fold_nmos("0.85u").unwrap()[0].width, 850);
        assert!(fold_nmos("0.855u").is_err());
    }

    #[test]
    fn wider_devices_are_folded() {
        eprintln!("fold: NMOS of 0.85 and 0.86 um, PMOS of 1.19 and 1.2 um, with no finger count given");
        assert_eq!(fold_cell("XMN Y A VSS VSS sg13_lv_nmos w=0.85u l=0.13u\n", ""), Ok(1));
        assert_eq!(fold_cell("XMN Y A VSS VSS sg13_lv_nmos w=0.86u l=0.13u\n", ""), Ok(2));
        assert_eq!(fold_cell("XMP Y A VDD VDD sg13_lv_pmos w=1.19u l=0.13u\n", ""), Ok(1));
        assert_eq!(fold_cell("XMP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u\n", ""), Ok(2));
    }

    /// Folds a cell with the given device lines and recipe tail, and gives the finger count or the message.
    fn fold_cell(devices: &str, recipe_tail: &str) -> std::result::Result<usize, String> {
        let tech = Tech::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tech/sg13g2.toml"))).unwrap();
        let schematic = format!("* test cell\n.subckt cell A Y VDD VSS\n{devices}.ends\n");
        let recipe: Recipe = toml::from_str(&format!("cell = \"cell\"\nkit = \"ihp-sg13g2\"\ndescription = \"test\"\n[pins]\n{recipe_tail}")).unwrap();
        let outcome = fold(&spice::parse(&schematic).unwrap(), &recipe, &tech).map(|fingers| fingers.len()).map_err(|error| format!("{error:#}"));
        eprintln!("  {}: {outcome:?}", devices.trim().replace('\n', " | "));
        outcome
    }

    const NMOS: &str = "XMN Y A VSS VSS sg13_lv_nmos l=0.13u";
    const PMOS: &str = "XMP Y A VDD VDD sg13_lv_pmos l=0.13u";

    #[test]
    fn forty_sites_hold_fifty_nine_fingers_a_row() {
        eprintln!("fold: 59 fingers in one row, NMOS and PMOS");
        assert_eq!(fold_cell(&format!("{NMOS} w=29.5u ng=59\n{PMOS} w=1.12u ng=1\n"), ""), Ok(60));
        assert_eq!(fold_cell(&format!("{NMOS} w=0.74u ng=1\n{PMOS} w=29.5u ng=59\n"), ""), Ok(60));
        assert_eq!(fold_cell(&format!("{NMOS} w=50.15u\n"), ""), Ok(59));
    }

    #[test]
    fn sixty_fingers_in_a_row_fail() {
        eprintln!("fold: 60 fingers in one row, NMOS and PMOS");
        let error = fold_cell(&format!("{NMOS} w=30u ng=60\n{PMOS} w=1.12u ng=1\n"), "").unwrap_err();
        assert!(error.contains("NMOS row holds 60 fingers (MN 60)") && error.contains("19310 nm") && error.contains("40 sites"), "{error}");
        let error = fold_cell(&format!("{NMOS} w=0.74u ng=1\n{PMOS} w=30u ng=60\n"), "").unwrap_err();
        assert!(error.contains("PMOS row holds 60 fingers (MP 60)"), "{error}");
        let error = fold_cell(&format!("{NMOS} w=51u\n"), "").unwrap_err();
        assert!(error.contains("NMOS row holds 60 fingers"), "{error}");
    }

    #[test]
    fn fingers_of_a_row_add_up() {
        eprintln!("fold: two NMOS devices sharing a row");
        let pair = |first: &str, second: &str| format!("XMA Y A VSS VSS sg13_lv_nmos l=0.13u {first}\nXMB Y A VSS VSS sg13_lv_nmos l=0.13u {second}\n");
        assert_eq!(fold_cell(&pair("w=15u ng=30", "w=14.5u ng=29"), ""), Ok(59));
        assert_eq!(fold_cell(&pair("w=14.5u ng=29", "w=15u ng=30"), ""), Ok(59));
        let error = fold_cell(&pair("w=15u ng=30", "w=15u ng=30"), "").unwrap_err();
        assert!(error.contains("NMOS row holds 60 fingers (MA 30, MB 30)"), "{error}");
    }

    #[test]
    fn metre_wide_device_fails_before_folding() {
        eprintln!("fold: a million fingers are refused without being built");
        let error = fold_cell(&format!("{NMOS} w=0.85e0\n"), "").unwrap_err();
        assert!(error.contains("NMOS row holds 1000000 fingers"), "{error}");
        let error = fold_cell(&format!("{NMOS} w=0.5u ng=4000000000\n"), "").unwrap_err();
        assert!(error.contains("does not split into 4000000000 fingers"), "{error}");
        let error = fold_cell(&format!("{NMOS} w=2000000000u ng=4000000000\n"), "").unwrap_err();
        assert!(error.contains("NMOS row holds 4000000000 fingers"), "{error}");
    }

    #[test]
    fn given_ng_is_kept() {
        eprintln!("fold: ng=1 on a device wider than its row");
        let error = fold_cell(&format!("{NMOS} w=1.7u ng=1\n"), "").unwrap_err();
        assert!(error.contains("line 3, device MN: fingers of 1700 nm are wider than the row's 850 nm"), "{error}");
        assert_eq!(fold_cell(&format!("{NMOS} w=1.7u\n"), ""), Ok(2));
        assert_eq!(fold_cell(&format!("{NMOS} w=1.7u\n"), "[devices.MN]\nfingers = 4\n"), Ok(4));
    }

    #[test]
    fn narrowest_finger_holds_a_contact() {
        assert_eq!(fold_nmos("0.30u").unwrap()[0].width, 300);
        assert!(fold_nmos("0.295u").is_err());
    }
}
