// Folding and placement model

use crate::cpsat::{Lit, Minimum, Model, Response, Solver, Status, Var};
use crate::recipe::{PlacementHint, Recipe};
use crate::spice::{Circuit, Polarity};
use crate::tech::Tech;
use anyhow::{bail, ensure, Result};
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

/// Variables of the placement model that a placement is read from.
struct Variables {
    members: [Vec<usize>; 2],
    /// slot literals of each finger, by finger index
    slots: Vec<Vec<Var>>,
    flips: Vec<Var>,
    positions: [Vec<Var>; 2],
    sites: Var,
}

/// The placement model of one call, with its objectives in order.
pub struct PlacementModel {
    pub model: Model,
    pub objectives: Vec<(String, Vec<(Var, i64)>)>,
    variables: Variables,
}

fn literal(var: Var) -> Lit {
    Lit::new(var)
}

fn flip_literal(var: Var, flipped: bool) -> Lit {
    if flipped { Lit::new(var) } else { Lit::new(var).not() }
}

/// Writes the placement model: widths from `min_sites` up, without the excluded topologies.
pub fn model(circuit: &Circuit, fingers: &[Finger], plain: &BTreeSet<String>, tech: &Tech, min_sites: i64, excluded: &[Placement], order: Option<&PlacementHint>) -> Result<PlacementModel> {
    let rows = &tech.rows;
    let site = tech.template.site / UNIT;
    let max_sites = tech.model.max_sites;
    ensure!(min_sites <= max_sites, "no width is left to place: {min_sites} sites is past max_sites ({max_sites})");
    let reach = max_sites * site;

    let contacted = rows.contacted_pitch / UNIT;
    let uncontacted = rows.uncontacted_pitch / UNIT;
    let gate = tech.rule("Gat.a")?;
    let edge_gap = tech.rule("Act.b")? / 2;
    let broken = (2 * rows.contact_extension + tech.rule("Act.b")? + gate) / UNIT;
    let left_limit = (edge_gap + rows.contact_extension + UNIT - 1) / UNIT;
    let right_reach = (gate + rows.contact_extension + edge_gap + UNIT - 1) / UNIT;
    let poly_apart = (gate + tech.rule("Gat.b")?) / UNIT;
    let stepped = (gate + tech.rule("Act.c")? + tech.rule("Gat.d")? + UNIT - 1) / UNIT;

    let mut model = Model::new();
    let sites = model.new_int(min_sites, max_sites, "sites");

    // slots, orientations and gate positions of each row
    let mut members: [Vec<usize>; 2] = [vec![], vec![]];
    for (index, finger) in fingers.iter().enumerate() {
        members[row_index(finger.polarity)].push(index);
    }
    let mut slots: Vec<Vec<Var>> = vec![vec![]; fingers.len()];
    let mut flips: Vec<Var> = vec![0; fingers.len()];
    let mut positions: [Vec<Var>; 2] = [vec![], vec![]];
    let mut at: Vec<Var> = vec![0; fingers.len()];
    for (row, list) in members.iter().enumerate() {
        let count = list.len();
        for &finger in list {
            flips[finger] = model.new_bool(&format!("flip{finger}"));
            slots[finger] = (0..count).map(|slot| model.new_bool(&format!("at{finger}_{slot}"))).collect();
            model.exactly_one(&slots[finger].iter().map(|&var| literal(var)).collect::<Vec<_>>());
        }
        for slot in 0..count {
            model.exactly_one(&list.iter().map(|&finger| literal(slots[finger][slot])).collect::<Vec<_>>());
            positions[row].push(model.new_int(0, reach, &format!("x{row}_{slot}")));
        }
        for &finger in list {
            at[finger] = model.new_int(0, reach, &format!("xf{finger}"));
            for slot in 0..count {
                model.linear_if(&[literal(slots[finger][slot])], &[(at[finger], 1), (positions[row][slot], -1)], 0, 0);
            }
        }

        // pitch between neighbours, from the nets that face each other
        let pitch = |right: &str, left: &str, a: usize, b: usize| -> i64 {
            if right != left {
                broken
            } else if !plain.contains(right) {
                contacted.max(stepped)
            } else if fingers[a].width == fingers[b].width {
                uncontacted
            } else {
                uncontacted.max(stepped)
            }
        };
        let least = uncontacted.min(contacted).min(broken);
        for slot in 0..count.saturating_sub(1) {
            let (here, next) = (positions[row][slot], positions[row][slot + 1]);
            model.linear(&[(next, 1), (here, -1)], least, i64::MAX);
            for &a in list {
                for &b in list {
                    if a == b {
                        continue;
                    }
                    let needed: Vec<(bool, bool, i64)> = [(false, false), (false, true), (true, false), (true, true)]
                        .into_iter()
                        .map(|(flip_a, flip_b)| {
                            let placed_a = Placed { finger: a, x: 0, flipped: flip_a };
                            let placed_b = Placed { finger: b, x: 0, flipped: flip_b };
                            (flip_a, flip_b, pitch(placed_a.right_net(fingers), placed_b.left_net(fingers), a, b))
                        })
                        .collect();
                    let condition = [literal(slots[a][slot]), literal(slots[b][slot + 1])];
                    if needed.iter().all(|entry| entry.2 == needed[0].2) {
                        if needed[0].2 > least {
                            model.linear_if(&condition, &[(next, 1), (here, -1)], needed[0].2, i64::MAX);
                        }
                        continue;
                    }
                    for (flip_a, flip_b, distance) in needed {
                        if distance > least {
                            let full = [condition[0], condition[1], flip_literal(flips[a], flip_a), flip_literal(flips[b], flip_b)];
                            model.linear_if(&full, &[(next, 1), (here, -1)], distance, i64::MAX);
                        }
                    }
                }
            }
        }

        // row inside the cell
        if count > 0 {
            model.linear(&[(positions[row][0], 1)], left_limit, i64::MAX);
            model.linear(&[(positions[row][count - 1], 1), (sites, -site)], i64::MIN, -right_reach);
        }

        // identical fingers of one device in order
        for pair in list.windows(2) {
            if fingers[pair[0]].device == fingers[pair[1]].device {
                model.linear(&[(at[pair[1]], 1), (at[pair[0]], -1)], 1, i64::MAX);
            }
        }
    }

    // gates of the two rows meet only on one net
    let mut aligned: Vec<Vec<Var>> = vec![vec![]; fingers.len()];
    for &p in &members[1] {
        for &n in &members[0] {
            let right = model.new_bool(&format!("apart{p}_{n}"));
            let left = model.new_bool(&format!("apart{n}_{p}"));
            model.linear_if(&[literal(right)], &[(at[p], 1), (at[n], -1)], poly_apart, i64::MAX);
            model.linear_if(&[literal(left)], &[(at[n], 1), (at[p], -1)], poly_apart, i64::MAX);
            let mut choices = vec![literal(right), literal(left)];
            if fingers[p].gate == fingers[n].gate {
                let equal = model.new_bool(&format!("aligned{p}_{n}"));
                model.linear_if(&[literal(equal)], &[(at[p], 1), (at[n], -1)], 0, 0);
                choices.push(literal(equal));
                aligned[p].push(equal);
                aligned[n].push(equal);
            }
            model.bool_or(&choices);
        }
    }
    let mut misaligned = Vec::new();
    for row in [1, 0] {
        for &finger in &members[row] {
            let alone = model.new_bool(&format!("misaligned{finger}"));
            let mut choices = vec![literal(alone)];
            choices.extend(aligned[finger].iter().map(|&var| literal(var)));
            model.bool_or(&choices);
            misaligned.push((alone, 1));
        }
    }

    // room for a gate contact: a pad centred on the gate needs every other line at least
    // (pad + Gat.b + Gat.a) / 2 away on both sides, and a pad moved to one side needs the line on
    // that side a pad plus Gat.b away. The cell edges count as lines placed for half of Gat.b.
    let pad = rows.poly_pad;
    let space = tech.rule("Gat.b")?;
    let centred = (pad / 2 + space + gate / 2) / UNIT;
    let aside = (pad + space + UNIT - 1) / UNIT;
    let edge_left = -(gate + space - space / 2) / UNIT;
    let edge_right = (space / 2) / UNIT;
    let mut room: Vec<[Var; 3]> = Vec::new();
    for f in 0..fingers.len() {
        let choice = [model.new_bool(&format!("centred{f}")), model.new_bool(&format!("left{f}")), model.new_bool(&format!("right{f}"))];
        model.bool_or(&choice.map(literal));
        let [centre, to_left, to_right] = choice;
        model.linear_if(&[literal(centre)], &[(at[f], 1)], edge_left + centred, i64::MAX);
        model.linear_if(&[literal(centre)], &[(at[f], 1), (sites, -site)], i64::MIN, edge_right - centred);
        model.linear_if(&[literal(to_left)], &[(at[f], 1)], edge_left + aside, i64::MAX);
        model.linear_if(&[literal(to_right)], &[(at[f], 1), (sites, -site)], i64::MIN, edge_right - aside);
        room.push(choice);
    }
    for f in 0..fingers.len() {
        for g in f + 1..fingers.len() {
            if fingers[g].gate == fingers[f].gate {
                continue;
            }
            // Lines of other nets never share an x, so each pair is ordered one way or the other.
            let before = model.new_bool(&format!("before{f}_{g}"));
            model.linear_if(&[literal(before)], &[(at[g], 1), (at[f], -1)], 1, i64::MAX);
            model.linear_if(&[literal(before).not()], &[(at[f], 1), (at[g], -1)], 1, i64::MAX);
            let [centre_f, left_f, right_f] = room[f];
            let [centre_g, left_g, right_g] = room[g];
            for (side, own) in [(centre_f, centred), (right_f, aside), (centre_g, centred), (left_g, aside)] {
                model.linear_if(&[literal(side), literal(before)], &[(at[g], 1), (at[f], -1)], own, i64::MAX);
            }
            for (side, own) in [(centre_f, centred), (left_f, aside), (centre_g, centred), (right_g, aside)] {
                model.linear_if(&[literal(side), literal(before).not()], &[(at[f], 1), (at[g], -1)], own, i64::MAX);
            }
        }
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
                    model.bool_or(&[literal(slots[f][slot])]);
                    slot += 1;
                }
            }
            if slot != members[row].len() {
                bail!("the recipe's placement orders {slot} of the {} fingers of the {} row", members[row].len(), if row == 0 { "NMOS" } else { "PMOS" });
            }
        }
    }

    // topologies whose routing failed
    for placement in excluded {
        let mut differs = Vec::new();
        for placed in &placement.rows {
            for (slot, item) in placed.iter().enumerate() {
                differs.push(literal(slots[item.finger][slot]).not());
                differs.push(flip_literal(flips[item.finger], !item.flipped));
            }
        }
        model.bool_or(&differs);
    }

    // span of each signal net
    let nets: Vec<String> = circuit.nets().into_iter().collect();
    let mut wirelength = Vec::new();
    for net in &nets {
        if net == "VDD" || net == "VSS" {
            continue;
        }
        let touching: Vec<usize> = (0..fingers.len()).filter(|&f| [&fingers[f].gate, &fingers[f].drain, &fingers[f].source].contains(&net)).collect();
        if touching.len() < 2 {
            continue;
        }
        let high = model.new_int(0, reach, &format!("high_{net}"));
        let low = model.new_int(0, reach, &format!("low_{net}"));
        for finger in touching {
            model.linear(&[(at[finger], 1), (low, -1)], 0, i64::MAX);
            model.linear(&[(high, 1), (at[finger], -1)], 0, i64::MAX);
        }
        wirelength.push((high, 1));
        wirelength.push((low, -1));
    }

    // slack on both sides, kept even: the left slack x0 - left_limit against the right slack
    // sites * site - (xlast + right_reach)
    let mut balance = Vec::new();
    for (row, list) in members.iter().enumerate() {
        if list.is_empty() {
            continue;
        }
        let (first, last) = (positions[row][0], positions[row][list.len() - 1]);
        let uneven = model.new_int(0, 2 * reach, &format!("balance{row}"));
        let offset = right_reach - left_limit;
        model.linear(&[(uneven, 1), (first, -1), (last, -1), (sites, site)], offset, i64::MAX);
        model.linear(&[(uneven, 1), (first, 1), (last, 1), (sites, -site)], -offset, i64::MAX);
        balance.push((uneven, 1));
    }

    // gates as far left as the other objectives allow, so each topology is compacted one way
    let position: Vec<(Var, i64)> = positions.iter().flatten().map(|&var| (var, 1)).collect();

    let objectives = vec![
        ("sites".to_string(), vec![(sites, 1)]),
        ("misaligned".to_string(), misaligned),
        ("wirelength".to_string(), wirelength),
        ("balance".to_string(), balance),
        ("position".to_string(), position),
    ];
    Ok(PlacementModel { model, objectives, variables: Variables { members, slots, flips, positions, sites } })
}

/// What one placement call came to.
pub enum Outcome {
    Placed(Placement),
    /// CP-SAT proved that no placement is left at these widths
    Exhausted,
}

/// Places the fingers of both rows at the least width from `min_sites` up.
#[allow(clippy::too_many_arguments)]
pub fn place(circuit: &Circuit, fingers: &[Finger], plain: &BTreeSet<String>, tech: &Tech, solver: &mut Solver, tag: &str, min_sites: i64, excluded: &[Placement], order: Option<&PlacementHint>) -> Result<Outcome> {
    let placement = model(circuit, fingers, plain, tech, min_sites, excluded, order)?;
    let (response, minima) = solver.minimise_in_turn(&format!("{tag}-place"), &placement.model, &placement.objectives)?;
    match response.status {
        Status::Infeasible => return Ok(Outcome::Exhausted),
        Status::Unknown => bail!("placement call {tag} found no placement within the deterministic limit (UNKNOWN)"),
        Status::Optimal | Status::Feasible => {}
    }
    read(&placement, &response, &minima).map(Outcome::Placed)
}

/// Reads a placement back from a response that holds a solution.
fn read(placement: &PlacementModel, response: &Response, minima: &[Minimum]) -> Result<Placement> {
    let variables = &placement.variables;
    let mut rows: [Vec<Placed>; 2] = [vec![], vec![]];
    for (row, list) in variables.members.iter().enumerate() {
        for slot in 0..list.len() {
            let held: Vec<usize> = list.iter().copied().filter(|&finger| response.value(variables.slots[finger][slot]) == 1).collect();
            ensure!(held.len() == 1, "placement model put {} fingers in slot {slot} of row {row}", held.len());
            let finger = held[0];
            rows[row].push(Placed { finger, x: response.value(variables.positions[row][slot]) * UNIT, flipped: response.value(variables.flips[finger]) == 1 });
        }
    }
    let objectives = minima
        .iter()
        .map(|minimum| Objective { name: minimum.name.clone(), value: minimum.value, proven: minimum.proven, open_bound: if minimum.proven { None } else { Some(minimum.bound) }, calls: 1 })
        .collect();
    Ok(Placement { sites: response.value(variables.sites), rows, objectives })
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

    fn root() -> &'static std::path::Path {
        std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    /// Starts CP-SAT with the project's parameters in a fresh work folder.
    fn start(name: &str, tech: &Tech) -> (Solver, std::path::PathBuf) {
        let work = std::env::temp_dir().join(format!("egret-place-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        let pin = crate::cpsat::pinned_version(&std::fs::read_to_string(root().join("requirements.txt")).unwrap()).unwrap();
        let parameters = crate::cpsat::Parameters { seed: tech.model.cpsat_seed, workers: tech.model.cpsat_workers, deterministic_limit: tech.model.cpsat_deterministic_limit };
        let solver = Solver::new(&root().join(".venv/bin/python"), &root().join("tools/cpsat_solve.py"), &pin, parameters, &work).unwrap();
        (solver, work)
    }

    fn placed(outcome: Outcome) -> Placement {
        match outcome {
            Outcome::Placed(placement) => placement,
            Outcome::Exhausted => panic!("no placement was left"),
        }
    }

    /// The fingers, uncontacted nets and tech of a cell, as the generator builds them.
    fn cell(stem: &str) -> (Circuit, Vec<Finger>, BTreeSet<String>, Tech) {
        let tech = Tech::load(&root().join("tech/sg13g2.toml")).unwrap();
        let text = std::fs::read_to_string(root().join(format!("{stem}.spice"))).unwrap();
        let circuit = spice::parse(&text).unwrap();
        let recipe: Recipe = toml::from_str(&std::fs::read_to_string(root().join(format!("{stem}.toml"))).unwrap()).unwrap();
        let fingers = fold(&circuit, &recipe, &tech).unwrap();
        let plain = uncontacted_nets(&circuit, &fingers);
        (circuit, fingers, plain, tech)
    }

    /// Places a two-transistor NMOS stack whose inner node carries no contact, and gives the gate pitch in nm.
    fn stack_pitch(upper: &str, lower: &str) -> i64 {
        let tech = Tech::load(&root().join("tech/sg13g2.toml")).unwrap();
        let schematic = format!(
            "* stack\n.subckt cell A B Y VDD VSS\nXMA Y A MID VSS sg13_lv_nmos w={upper} l=0.13u\nXMB MID B VSS VSS sg13_lv_nmos w={lower} l=0.13u\n.ends\n"
        );
        let circuit = spice::parse(&schematic).unwrap();
        let recipe: Recipe = toml::from_str("cell = \"cell\"\nkit = \"ihp-sg13g2\"\ndescription = \"test\"\n[pins]\n").unwrap();
        let fingers = fold(&circuit, &recipe, &tech).unwrap();
        let plain = uncontacted_nets(&circuit, &fingers);
        assert!(plain.contains("MID"), "{plain:?}");
        let (mut solver, work) = start(&format!("{upper}-{lower}"), &tech);
        let placement = placed(place(&circuit, &fingers, &plain, &tech, &mut solver, "stack", 1, &[], None).unwrap());
        std::fs::remove_dir_all(&work).unwrap();
        let row = &placement.rows[0];
        row[1].x - row[0].x
    }

    #[test]
    fn second_placement_has_another_topology() {
        eprintln!("place: a NAND2 placed, excluded and placed again at the same width");
        let (circuit, fingers, plain, tech) = cell("tests/cases/gen/nand2");
        let (mut solver, work) = start("topology", &tech);
        let first = placed(place(&circuit, &fingers, &plain, &tech, &mut solver, "first", 1, &[], None).unwrap());
        let second = placed(place(&circuit, &fingers, &plain, &tech, &mut solver, "second", first.sites, &[first.clone()], None).unwrap());
        std::fs::remove_dir_all(&work).unwrap();
        eprintln!("  first  {} sites {}\n  second {} sites {}", first.sites, first.topology(&fingers), second.sites, second.topology(&fingers));
        assert_eq!(first.sites, second.sites, "the second placement is not at the first one's width");
        assert_ne!(first.topology(&fingers), second.topology(&fingers));
    }

    fn inverter() -> (Circuit, Vec<Finger>, BTreeSet<String>, Tech) {
        cell("cells/egret_inv_x1")
    }

    /// Every orientation of the inverter's two fingers at 3 sites, which leaves it no placement.
    fn every_inverter_topology() -> Vec<Placement> {
        let mut all = Vec::new();
        for (n, p) in [(false, false), (false, true), (true, false), (true, true)] {
            all.push(Placement { sites: 3, rows: [vec![Placed { finger: 0, x: 655, flipped: n }], vec![Placed { finger: 1, x: 655, flipped: p }]], objectives: vec![] });
        }
        all
    }

    /// Places the inverter under a tag with the replay stub, which answers from captured responses.
    fn replayed(tag: &str, excluded: &[Placement]) -> Result<Outcome> {
        let (circuit, fingers, plain, tech) = inverter();
        let work = std::env::temp_dir().join(format!("egret-place-{}-replay-{tag}", std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        let pin = crate::cpsat::pinned_version(&std::fs::read_to_string(root().join("requirements.txt")).unwrap()).unwrap();
        let parameters = crate::cpsat::Parameters { seed: tech.model.cpsat_seed, workers: tech.model.cpsat_workers, deterministic_limit: tech.model.cpsat_deterministic_limit };
        let mut solver = Solver::new(&root().join(".venv/bin/python"), &root().join("tests/cases/place/replay.py"), &pin, parameters, &work).unwrap();
        let outcome = place(&circuit, &fingers, &plain, &tech, &mut solver, tag, 1, excluded, None);
        std::fs::remove_dir_all(&work).unwrap();
        outcome
    }

    #[test]
    fn captured_optimal_placement_reads_back() {
        eprintln!("place: replay the captured OPTIMAL responses of egret_inv_x1");
        let placement = placed(replayed("inv", &[]).unwrap());
        let (_, fingers, _, _) = inverter();
        eprintln!("  {} sites {}", placement.sites, placement.topology(&fingers));
        assert_eq!(placement.sites, 3);
        for row in &placement.rows {
            assert_eq!(row.len(), 1);
            assert_eq!((row[0].x, row[0].flipped), (655, false));
        }
        let names: Vec<&str> = placement.objectives.iter().map(|objective| objective.name.as_str()).collect();
        assert_eq!(names, ["sites", "misaligned", "wirelength", "balance", "position"]);
        assert!(placement.objectives.iter().all(|objective| objective.proven && objective.open_bound.is_none()));
        let values: Vec<i64> = placement.objectives.iter().map(|objective| objective.value).collect();
        assert_eq!(values, [3, 0, 0, 0, 262]);
    }

    #[test]
    fn feasible_width_is_not_proven() {
        eprintln!("place: a FEASIBLE width call, an edited copy of the captured OPTIMAL one");
        let placement = placed(replayed("feasible", &[]).unwrap());
        let sites = &placement.objectives[0];
        assert_eq!((sites.value, sites.proven, sites.open_bound), (3, false, Some(2)));
        assert!(placement.objectives[1..].iter().all(|objective| objective.proven));
    }

    #[test]
    fn infeasible_placement_leaves_no_topology() {
        eprintln!("place: replay the captured INFEASIBLE response with every topology excluded");
        assert!(matches!(replayed("exhausted", &every_inverter_topology()).unwrap(), Outcome::Exhausted));
    }

    #[test]
    fn unknown_placement_fails() {
        eprintln!("place: an UNKNOWN width call, the captured INFEASIBLE one without its status");
        let message = format!("{:#}", replayed("unknown", &[]).err().expect("UNKNOWN must fail"));
        assert!(message.contains("UNKNOWN") && message.contains("unknown"), "{message}");
    }

    #[test]
    fn bad_placement_responses_fail() {
        for (tag, expected) in [
            ("silent", "cannot read"),
            ("garbled", "unparsed line 5: `solution 1`"),
            ("short", "OPTIMAL response has 25 solution values but the model has 26 variables"),
            ("outside", "solution breaks constraint"),
        ] {
            eprintln!("place: refuse the {tag} response");
            let message = format!("{:#}", replayed(tag, &[]).err().expect("a bad response must fail"));
            assert!(message.contains(expected) && message.contains(&format!("{tag}-place-sites")), "{tag}: {message}");
        }
    }

    /// Writes the placement models of egret_inv_x1 into tests/cases/place and their responses from
    /// the pinned CP-SAT into tests/fixtures/place.
    #[test]
    #[ignore]
    fn write_place_fixtures() {
        let (circuit, fingers, plain, tech) = inverter();
        for (tag, excluded) in [("inv", vec![]), ("exhausted", every_inverter_topology())] {
            eprintln!("place: capture the {tag} responses");
            let (mut solver, work) = start(&format!("capture-{tag}"), &tech);
            place(&circuit, &fingers, &plain, &tech, &mut solver, tag, 1, &excluded, None).unwrap();
            for entry in std::fs::read_dir(&work).unwrap() {
                let path = entry.unwrap().path();
                let name = path.file_name().unwrap().to_string_lossy().to_string();
                let folder = if name.ends_with(".response.txt") { "tests/fixtures/place" } else { "tests/cases/place" };
                std::fs::copy(&path, root().join(folder).join(&name)).unwrap();
            }
            std::fs::remove_dir_all(&work).unwrap();
        }
    }

    #[test]
    fn identical_fingers_keep_their_order() {
        eprintln!("place: the four fingers of each device of egret_inv_x4");
        let (circuit, fingers, plain, tech) = cell("cells/egret_inv_x4");
        let (mut solver, work) = start("inv_x4", &tech);
        let placement = placed(place(&circuit, &fingers, &plain, &tech, &mut solver, "order", 1, &[], None).unwrap());
        std::fs::remove_dir_all(&work).unwrap();
        for row in &placement.rows {
            let order: Vec<usize> = row.iter().map(|item| item.finger).collect();
            eprintln!("  {order:?}");
            assert!(order.windows(2).all(|pair| pair[0] < pair[1]), "fingers of one device out of order: {order:?}");
        }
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
