// Routing model

use crate::geom::Rect;
use crate::place::{Finger, Objective, Placement, UNIT};
use crate::smt::Solver;
use crate::spice::Circuit;
use crate::tech::Tech;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    /// supply rail, 0 for VSS and 1 for VDD
    Rail(usize),
    /// diffusion band of a row (0 NMOS, 1 PMOS) at a contact level
    Band(usize, usize),
    /// Metal1 of the channel at a level, counted from the bottom
    Channel(usize),
    /// Metal2 on a track at a channel level
    Metal2(usize),
}

impl Place {
    pub fn metal(self) -> usize {
        if matches!(self, Place::Metal2(_)) { 2 } else { 1 }
    }
}

#[derive(Clone, Debug)]
pub struct Node {
    pub place: Place,
    pub x: i64,
    pub y: i64,
    pub shape: Rect,
    pub track: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum EdgeKind {
    Metal1,
    Metal2,
    Via1,
}

#[derive(Clone, Debug)]
pub struct Edge {
    pub from: usize,
    pub to: usize,
    pub shape: Rect,
    pub kind: EdgeKind,
}

/// A diffusion region that holds contacts.
#[derive(Clone, Debug)]
pub struct Diffusion {
    pub row: usize,
    pub x: i64,
    pub net: String,
    pub bottom: i64,
    pub top: i64,
    /// band nodes that can hold a contact to it
    pub nodes: Vec<usize>,
}

/// One piece of gate poly: lines joined by bars in the channel.
#[derive(Clone, Debug)]
pub struct PolyGroup {
    pub net: String,
    pub shapes: Vec<Rect>,
    /// channel nodes where a contact can land, with the pad and tab drawn for it
    pub candidates: Vec<(usize, Rect)>,
}

/// Fixed geometry of a placed cell, before routing.
#[derive(Clone, Debug)]
pub struct Frame {
    pub width: i64,
    pub nodes: Vec<Node>,
    pub edges: Vec<Edge>,
    pub diffusions: Vec<Diffusion>,
    pub groups: Vec<PolyGroup>,
    pub actives: Vec<(usize, Rect)>,
}

#[derive(Clone, Debug)]
pub struct Routing {
    /// net of every node, None where empty
    pub node_nets: Vec<Option<String>>,
    pub used_edges: Vec<bool>,
    /// (group, node) of every gate contact
    pub gate_contacts: Vec<(usize, usize)>,
    pub objectives: Vec<Objective>,
}

/// Builds the nodes, edges, diffusions and poly of a placement.
pub fn frame(fingers: &[Finger], uncontacted: &BTreeSet<String>, placement: &Placement, tech: &Tech) -> Result<Frame> {
    let rows = &tech.rows;
    let gate = tech.rule("Gat.a")?;
    let extension = tech.rule("Act.c")?;
    let contact = tech.rule("Cnt.a")?;
    let to_contact = tech.rule("Cnt.f")? + contact / 2;
    let enclosure = tech.rule("Cnt.c")? + contact / 2;
    let width = placement.sites * tech.template.site;
    let wire = rows.wire_width;
    let metal_edge = tech.rule("M1.b")? / 2;
    let poly_space = tech.rule("Gat.b")?;
    let poly_edge = poly_space / 2;
    let levels = &rows.channel_levels;
    let pad_half = rows.poly_pad / 2;

    // contact levels of both bands
    let mut band_levels: [Vec<i64>; 2] = [vec![], vec![]];
    let mut level = rows.nmos_bottom + enclosure;
    while level + enclosure <= rows.nmos_bottom + rows.nmos_max_width {
        band_levels[0].push(level);
        level += rows.contact_pitch;
    }
    let mut level = rows.pmos_top - enclosure;
    while level - enclosure >= rows.pmos_top - rows.pmos_max_width {
        band_levels[1].push(level);
        level -= rows.contact_pitch;
    }
    band_levels[1].reverse();

    // diffusions, actives and gate lines of each row
    let mut diffusions: Vec<Diffusion> = Vec::new();
    let mut actives = Vec::new();
    let mut lines: Vec<(i64, usize, String)> = Vec::new();
    for (row, placed) in placement.rows.iter().enumerate() {
        let span = |finger_width: i64| -> (i64, i64) {
            if row == 0 { (rows.nmos_bottom, rows.nmos_bottom + finger_width) } else { (rows.pmos_top - finger_width, rows.pmos_top) }
        };
        for (slot, item) in placed.iter().enumerate() {
            let finger = &fingers[item.finger];
            let (bottom, top) = span(finger.width);
            let shared_left = slot > 0 && placed[slot - 1].right_net(fingers) == item.left_net(fingers);
            let shared_right = slot + 1 < placed.len() && placed[slot + 1].left_net(fingers) == item.right_net(fingers);
            let left = if shared_left { (placed[slot - 1].x + gate + item.x) / 2 } else { item.x - rows.contact_extension };
            let right = if shared_right { (item.x + gate + placed[slot + 1].x) / 2 } else { item.x + gate + rows.contact_extension };

            // Carry the wider finger's Activ at least Act.c past its gate, so the step sits nearer the narrower one.
            let left = if shared_left && finger.width > fingers[placed[slot - 1].finger].width { left.min(item.x - extension) } else { left };
            let right = if shared_right && finger.width > fingers[placed[slot + 1].finger].width { right.max(item.x + gate + extension) } else { right };
            actives.push((row, Rect::new(left, bottom, right, top)));
            lines.push((item.x, row, finger.gate.clone()));

            // left end and every contacted boundary to the right
            if !shared_left {
                diffusions.push(Diffusion { row, x: item.x - to_contact, net: item.left_net(fingers).to_string(), bottom, top, nodes: vec![] });
            }
            if shared_right {
                let next = &placed[slot + 1];
                if !uncontacted.contains(item.right_net(fingers)) {
                    let (next_bottom, next_top) = span(fingers[next.finger].width);
                    diffusions.push(Diffusion {
                        row,
                        x: (item.x + gate + next.x) / 2,
                        net: item.right_net(fingers).to_string(),
                        bottom: bottom.max(next_bottom),
                        top: top.min(next_top),
                        nodes: vec![],
                    });
                }
            } else {
                diffusions.push(Diffusion { row, x: item.x + gate + to_contact, net: item.right_net(fingers).to_string(), bottom, top, nodes: vec![] });
            }
        }
    }

    // band columns: diffusions and gate centres of the row
    let mut nodes: Vec<Node> = vec![
        Node { place: Place::Rail(0), x: width / 2, y: 0, shape: Rect::new(0, tech.template.vss_rail.0, width, tech.template.vss_rail.1), track: false },
        Node { place: Place::Rail(1), x: width / 2, y: tech.template.row_height, shape: Rect::new(0, tech.template.vdd_rail.0, width, tech.template.vdd_rail.1), track: false },
    ];
    let mut band_columns: [Vec<(i64, i64, Option<usize>)>; 2] = [vec![], vec![]];
    for (index, diffusion) in diffusions.iter().enumerate() {
        band_columns[diffusion.row].push((diffusion.x, rows.diffusion_metal_width, Some(index)));
    }
    for (x, row, _) in &lines {
        band_columns[*row].push((x + gate / 2, wire, None));
    }
    let mut band_nodes: [Vec<Vec<usize>>; 2] = [vec![], vec![]];
    for row in 0..2 {
        band_columns[row].sort();
        for &(x, metal, diffusion) in &band_columns[row] {
            let mut column = Vec::new();
            for (level_index, &y) in band_levels[row].iter().enumerate() {
                let id = nodes.len();
                nodes.push(Node { place: Place::Band(row, level_index), x, y, shape: Rect::centred(x, y, metal, wire), track: false });
                if let Some(index) = diffusion {
                    let held = &diffusions[index];
                    if y - enclosure >= held.bottom && y + enclosure <= held.top {
                        diffusions[index].nodes.push(id);
                    }
                }
                column.push(id);
            }
            band_nodes[row].push(column);
        }
    }

    // channel columns: every band column, every Metal2 track, and pad places beside each gate
    // A pad centred this far from its gate clears a neighbour line at the uncontacted pitch by Gat.b.
    let pad_offset = pad_half + poly_space + gate / 2 - rows.uncontacted_pitch;
    let channel_half = rows.channel_metal_width / 2;
    let channel_node_half = rows.channel_node_height / 2;
    let mut channel_xs: BTreeMap<i64, bool> = BTreeMap::new();
    for row in 0..2 {
        for &(x, _, _) in &band_columns[row] {
            channel_xs.entry(x).or_insert(false);
        }
    }
    for (x, _, _) in &lines {
        for offset in [-pad_offset, pad_offset] {
            channel_xs.entry(x + gate / 2 + offset).or_insert(false);
        }
    }
    let mut track = tech.template.metal2_offset;
    while track <= width {
        channel_xs.insert(track, true);
        track += tech.template.metal2_pitch;
    }
    channel_xs.retain(|x, _| x - channel_half >= metal_edge && x + channel_half <= width - metal_edge);
    let channel_columns: Vec<(i64, bool)> = channel_xs.into_iter().collect();
    let mut channel_nodes: Vec<Vec<usize>> = vec![vec![]; levels.len()];
    for (level, &y) in levels.iter().enumerate() {
        for &(x, is_track) in &channel_columns {
            channel_nodes[level].push(nodes.len());
            // Only a node on a track is wide enough for a Via1 with V1.c; a gate contact needs the
            // wire width, with M1.c1 above and below.
            let half = if is_track { channel_half } else { wire / 2 };
            nodes.push(Node { place: Place::Channel(level), x, y, shape: Rect::new(x - half, y - channel_node_half, x + half, y + channel_node_half), track: is_track });
        }
    }

    // Metal2 on the tracks that keep half of M2.b to the cell edge
    let metal2_half = tech.rule("M2.a")? / 2;
    let metal2_edge = tech.rule("M2.b")? / 2;
    let metal2_node_half = rows.metal2_node_height / 2;
    let mut metal2_nodes: Vec<(usize, usize)> = Vec::new();
    for (column, &(x, is_track)) in channel_columns.iter().enumerate() {
        if !is_track || x - metal2_half < metal2_edge || x + metal2_half > width - metal2_edge {
            continue;
        }
        for (level, &y) in levels.iter().enumerate() {
            metal2_nodes.push((channel_nodes[level][column], nodes.len()));
            nodes.push(Node { place: Place::Metal2(level), x, y, shape: Rect::new(x - metal2_half, y - metal2_node_half, x + metal2_half, y + metal2_node_half), track: true });
        }
    }

    // edges: rails, band columns, band rows
    let metal1 = |from: usize, to: usize, shape: Rect| Edge { from, to, shape, kind: EdgeKind::Metal1 };
    let mut edges: Vec<Edge> = Vec::new();
    for row in 0..2 {
        let band = band_levels[row].len();
        for (column_index, column) in band_nodes[row].iter().enumerate() {
            let (x, metal, diffusion) = band_columns[row][column_index];
            if diffusion.is_some() {
                let (rail, level) = if row == 0 { (0, 0) } else { (1, band - 1) };
                let end = &nodes[column[level]];
                let rail_y = nodes[rail].y;
                edges.push(metal1(rail, column[level], Rect::new(x - metal / 2, rail_y, x + metal / 2, end.y)));
            }
            for level in 0..band.saturating_sub(1) {
                let (a, b) = (column[level], column[level + 1]);
                edges.push(metal1(a, b, Rect::new(x - metal / 2, nodes[a].y, x + metal / 2, nodes[b].y)));
            }

            // from the band's inner level to the nearest channel level
            let inner = if row == 0 { column[band - 1] } else { column[0] };
            let level = if row == 0 { 0 } else { levels.len() - 1 };
            if let Some(&channel) = channel_nodes[level].iter().find(|&&id| nodes[id].x == x) {
                edges.push(metal1(inner, channel, Rect::new(x - wire / 2, nodes[inner].y, x + wire / 2, nodes[channel].y)));
            }
        }
        for level in 0..band {
            for pair in band_nodes[row].windows(2) {
                let (a, b) = (pair[0][level], pair[1][level]);
                edges.push(metal1(a, b, Rect::new(nodes[a].x, nodes[a].y - wire / 2, nodes[b].x, nodes[b].y + wire / 2)));
            }
        }
    }

    // channel rows and columns
    for (level, row_nodes) in channel_nodes.iter().enumerate() {
        let y = levels[level];
        for pair in row_nodes.windows(2) {
            edges.push(metal1(pair[0], pair[1], Rect::new(nodes[pair[0]].x, y - wire / 2, nodes[pair[1]].x, y + wire / 2)));
        }
        if level + 1 < levels.len() {
            for (&a, &b) in row_nodes.iter().zip(&channel_nodes[level + 1]) {
                let x = nodes[a].x;
                edges.push(metal1(a, b, Rect::new(x - wire / 2, nodes[a].y, x + wire / 2, nodes[b].y)));
            }
        }
    }

    // Via1 under every Metal2 node, and Metal2 between the levels of a track
    for (index, &(below, above)) in metal2_nodes.iter().enumerate() {
        edges.push(Edge { from: below, to: above, shape: nodes[above].shape, kind: EdgeKind::Via1 });
        if let Some(&(_, next)) = metal2_nodes.get(index + 1) {
            if nodes[next].x == nodes[above].x {
                let x = nodes[above].x;
                edges.push(Edge { from: above, to: next, shape: Rect::new(x - metal2_half, nodes[above].y, x + metal2_half, nodes[next].y), kind: EdgeKind::Metal2 });
            }
        }
    }

    // clearance of a poly or contact shape to the Activ of one row or of both
    let active_space = tech.rule("Gat.d")?;
    let clear_of_actives = |shape: &Rect, space: i64, row: Option<usize>| {
        actives.iter().filter(|(r, _)| row.is_none_or(|wanted| *r == wanted)).all(|(_, active)| !active.overlaps(shape) && active.spacing(shape) >= space)
    };

    // gate lines: through the channel where both rows have the gate, else to the nearest level's pad
    let mut line_shapes: Vec<(i64, String, Rect)> = Vec::new();
    let endcap = tech.rule("Gat.c")?;
    let mut by_x: BTreeMap<i64, Vec<(usize, String)>> = BTreeMap::new();
    for (x, row, net) in &lines {
        by_x.entry(*x).or_default().push((*row, net.clone()));
    }
    for (x, present) in &by_x {
        let has = |row: usize| present.iter().any(|(r, _)| *r == row);
        let net = present[0].1.clone();
        if present.iter().any(|(_, other)| *other != net) {
            bail!("gates of nets {} meet at x = {x} nm", present.iter().map(|(_, n)| n.as_str()).collect::<Vec<_>>().join(" and "));
        }
        // a gate of one row reaches the far level too where it keeps Gat.d to the other row's Activ
        let clear_of_row = |row: usize, shape: Rect| clear_of_actives(&shape, active_space, Some(row));
        let far_top = levels[levels.len() - 1] + pad_half;
        let far_bottom = levels[0] - pad_half;
        let bottom = if has(0) {
            rows.nmos_bottom - endcap
        } else if clear_of_row(0, Rect::new(*x, far_bottom, x + gate, far_top)) {
            far_bottom
        } else {
            levels[levels.len() - 1] - pad_half
        };
        let top = if has(1) {
            rows.pmos_top + endcap
        } else if clear_of_row(1, Rect::new(*x, far_bottom, x + gate, far_top)) {
            far_top
        } else {
            levels[0] + pad_half
        };
        line_shapes.push((*x, net, Rect::new(*x, bottom, x + gate, top)));
    }

    // poly groups: neighbouring lines of one net within a contacted pitch share a bar clear of Activ
    let mut groups: Vec<PolyGroup> = Vec::new();
    for (index, (x, net, shape)) in line_shapes.iter().enumerate() {
        let mut bar = None;
        if index > 0 && line_shapes[index - 1].1 == *net && x - line_shapes[index - 1].0 <= rows.contacted_pitch {
            let (previous, _, previous_shape) = &line_shapes[index - 1];
            for &y in levels {
                let candidate = Rect::new(*previous, y - gate / 2, x + gate, y + gate / 2);
                let reached = [previous_shape, shape].iter().all(|line| line.y0 <= candidate.y0 && line.y1 >= candidate.y1);
                if reached && clear_of_actives(&candidate, active_space, None) {
                    bar = Some(candidate);
                    break;
                }
            }
        }
        match bar {
            Some(bar) => {
                let group = groups.last_mut().unwrap();
                group.shapes.push(bar);
                group.shapes.push(*shape);
            }
            None => groups.push(PolyGroup { net: net.clone(), shapes: vec![*shape], candidates: vec![] }),
        }
    }

    // contact candidates: a pad on a channel node with a tab back to the group, clear of Activ
    let contact_active_space = tech.rule("Cnt.e")?;
    for index in 0..groups.len() {
        let (low, high) = groups[index].shapes.iter().fold((i64::MAX, i64::MIN), |(l, h), r| (l.min(r.x0), h.max(r.x1)));
        for level_nodes in &channel_nodes {
            for &id in level_nodes {
                let (x, y) = (nodes[id].x, nodes[id].y);
                if x + pad_half < low - rows.poly_reach || x - pad_half > high + rows.poly_reach {
                    continue;
                }
                let drawn = if x < low {
                    Rect::new(x - pad_half, y - pad_half, (x + pad_half).max(low + gate), y + pad_half)
                } else if x > high {
                    Rect::new((x - pad_half).min(high - gate), y - pad_half, x + pad_half, y + pad_half)
                } else {
                    Rect::new(x - pad_half, y - pad_half, x + pad_half, y + pad_half)
                };
                if drawn.x0 < poly_edge || drawn.x1 > width - poly_edge {
                    continue;
                }
                let cut = Rect::centred(x, y, contact, contact);
                let clear = groups.iter().enumerate().filter(|(other, _)| *other != index).all(|(_, other)| other.shapes.iter().all(|shape| shape.spacing(&drawn) >= poly_space));
                let touches_own = groups[index].shapes.iter().any(|shape| shape.touches(&drawn));
                if clear && touches_own && clear_of_actives(&drawn, active_space, None) && clear_of_actives(&cut, contact_active_space, None) {
                    groups[index].candidates.push((id, drawn));
                }
            }
        }
        if groups[index].candidates.is_empty() {
            bail!("gate poly of net {} at x = {} nm has no room for a contact", groups[index].net, low);
        }
    }

    Ok(Frame { width, nodes, edges, diffusions, groups, actives })
}

/// Lists the placement, nodes and gate contact candidates of a frame, to read beside its queries.
pub fn describe(frame: &Frame, fingers: &[Finger], placement: &Placement) -> String {
    let mut out = String::new();
    for (row, placed) in placement.rows.iter().enumerate() {
        let items: Vec<String> = placed.iter().map(|item| format!("{}@{}{}", fingers[item.finger].device, item.x, if item.flipped { "F" } else { "" })).collect();
        writeln!(out, "row {row}: {}", items.join(" ")).unwrap();
    }
    for (id, node) in frame.nodes.iter().enumerate() {
        writeln!(out, "n{id} {:?} x {} y {}{}", node.place, node.x, node.y, if node.track { " track" } else { "" }).unwrap();
    }
    for (index, diffusion) in frame.diffusions.iter().enumerate() {
        writeln!(out, "diffusion {index} {} row {} x {} nodes {:?}", diffusion.net, diffusion.row, diffusion.x, diffusion.nodes).unwrap();
    }
    for (index, group) in frame.groups.iter().enumerate() {
        let ids: Vec<usize> = group.candidates.iter().map(|(id, _)| *id).collect();
        writeln!(out, "group {index} {} candidates {:?}", group.net, ids).unwrap();
    }
    out
}

/// What the routing of one placement came to.
pub enum Outcome {
    Routed(Routing),
    /// z3 proved that no routing exists
    Unroutable,
    /// z3 gave no answer within the rlimit
    Undecided,
}

/// Solves the routing of a frame.
pub fn route(circuit: &Circuit, signals: &[String], bias: &[String], frame: &Frame, tech: &Tech, solver: &mut Solver, tag: &str) -> Result<Outcome> {
    let nets: Vec<String> = circuit.nets().into_iter().collect();
    let net_id = |name: &str| nets.iter().position(|net| net == name).unwrap() + 1;
    let nodes = &frame.nodes;
    let edges = &frame.edges;
    let count = nodes.len();
    let space = [0, tech.rule("M1.b")?, tech.rule("M2.b")?];
    let wide_space = [0, tech.rule("M1.e")?, tech.rule("M2.e")?];
    // widths above which the wide-metal space applies, M1.e and M2.e
    let wide_width = [0, 300, 390];
    let area_unit = UNIT * UNIT;
    let rail_net = [net_id("VSS"), net_id("VDD")];

    let mut script = String::new();

    // node nets and depths
    for (id, node) in nodes.iter().enumerate() {
        writeln!(script, "(declare-const n{id} Int)\n(declare-const d{id} Int)")?;
        match node.place {
            Place::Rail(which) => writeln!(script, "(assert (= n{id} {}))\n(assert (= d{id} 0))", rail_net[which])?,
            _ => writeln!(script, "(assert (<= 0 n{id} {}))\n(assert (<= 0 d{id} {count}))", nets.len())?,
        }
    }

    // Metal2 carries the bias nets only
    let bias_ids: Vec<usize> = bias.iter().map(|name| net_id(name)).collect();
    for (id, node) in nodes.iter().enumerate() {
        if node.place.metal() == 2 {
            let allowed: String = bias_ids.iter().map(|net| format!(" (= n{id} {net})")).collect();
            writeln!(script, "(assert (or (= n{id} 0){allowed}))")?;
        }
    }

    // an edge joins two nodes of one net
    for (id, edge) in edges.iter().enumerate() {
        writeln!(script, "(declare-const e{id} Bool)\n(assert (=> e{id} (and (= n{} n{}) (not (= n{} 0)))))", edge.from, edge.to, edge.from)?;
    }

    // Via1 cuts keep V1.b between them
    for (a, b) in via_conflicts(nodes, edges, tech.rule("V1.a")?, tech.rule("V1.b")?) {
        writeln!(script, "(assert (not (and e{a} e{b})))")?;
    }

    // carriers: every node and edge, with its occupancy and net
    struct Carrier {
        metal: usize,
        shape: Rect,
        occupied: String,
        net: String,
        node: Option<usize>,
        edge: Option<usize>,
        /// leftmost and rightmost node of a carrier that lies along one row
        span: Option<(usize, usize)>,
    }
    let mut carriers: Vec<Carrier> = Vec::new();
    for (id, node) in nodes.iter().enumerate() {
        let occupied = if matches!(node.place, Place::Rail(_)) { "true".to_string() } else { format!("(not (= n{id} 0))") };
        let span = if matches!(node.place, Place::Rail(_)) { None } else { Some((id, id)) };
        carriers.push(Carrier { metal: node.place.metal(), shape: node.shape, occupied, net: format!("n{id}"), node: Some(id), edge: None, span });
    }
    for (id, edge) in edges.iter().enumerate() {
        let metal = match edge.kind {
            EdgeKind::Metal1 => 1,
            EdgeKind::Metal2 => 2,
            EdgeKind::Via1 => continue,
        };
        let along = nodes[edge.from].y == nodes[edge.to].y;
        let span = if along { Some((edge.from, edge.to)) } else { None };
        carriers.push(Carrier { metal, shape: edge.shape, occupied: format!("e{id}"), net: format!("n{}", edge.from), node: None, edge: Some(id), span });
    }

    // chains of row edges between two nodes of one row
    let mut row_edge: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for (id, edge) in edges.iter().enumerate() {
        if edge.kind == EdgeKind::Metal1 && nodes[edge.from].y == nodes[edge.to].y {
            row_edge.insert((edge.from, edge.to), id);
        }
    }
    let chain = |a: usize, b: usize| -> Option<Vec<usize>> {
        let (first, second) = if nodes[a].x <= nodes[b].x { (a, b) } else { (b, a) };
        let mut path = Vec::new();
        let mut at = first;
        while at != second {
            let (&(_, next), &id) = row_edge.range((at, 0)..(at + 1, 0)).next()?;
            path.push(id);
            at = next;
        }
        Some(path)
    };

    // spacing between carriers
    let mut overlaps: Vec<(usize, usize, i64, usize)> = Vec::new();
    for a in 0..carriers.len() {
        for b in a + 1..carriers.len() {
            let (first, second) = (&carriers[a], &carriers[b]);
            if first.metal != second.metal {
                continue;
            }
            let metal = first.metal;
            let gap = first.shape.spacing(&second.shape);
            let run = if first.shape.y1 <= second.shape.y0 || second.shape.y1 <= first.shape.y0 {
                first.shape.x1.min(second.shape.x1) - first.shape.x0.max(second.shape.x0)
            } else {
                first.shape.y1.min(second.shape.y1) - first.shape.y0.max(second.shape.y0)
            };
            let wide = first.shape.width().min(first.shape.height()) > wide_width[metal] || second.shape.width().min(second.shape.height()) > wide_width[metal];
            let limit = if wide && run > 1000 { wide_space[metal] } else { space[metal] };
            if gap >= limit {
                continue;
            }
            let both = format!("(and {} {})", first.occupied, second.occupied);
            if gap == 0 {
                writeln!(script, "(assert (=> {both} (= {} {})))", first.net, second.net)?;
                let own_end = match (first.edge, second.node, second.edge, first.node) {
                    (Some(edge), Some(node), _, _) | (_, _, Some(edge), Some(node)) => edges[edge].from == node || edges[edge].to == node,
                    _ => false,
                };
                if let Some(overlap) = first.shape.intersection(&second.shape) {
                    if !own_end {
                        overlaps.push((a, b, overlap.area(), metal));
                    }
                }
                continue;
            }
            // carriers along one row merge into a straight bar when the row edges between them are used
            let bridge = match (first.span, second.span) {
                (Some(one), Some(two)) if nodes[one.0].y == nodes[two.0].y => {
                    if nodes[one.1].x <= nodes[two.0].x { chain(one.1, two.0) } else { chain(two.1, one.0) }
                }
                _ => None,
            };
            // or else one carrier of their net fills the gap between them
            let gap_box = between(&first.shape, &second.shape);
            let mut ways: Vec<String> = carriers
                .iter()
                .enumerate()
                .filter(|(index, carrier)| *index != a && *index != b && carrier.metal == metal && carrier.shape.contains(&gap_box))
                .map(|(_, carrier)| carrier.occupied.clone())
                .collect();
            if let Some(path) = bridge.filter(|path| !path.is_empty()) {
                ways.push(format!("(and{})", path.iter().map(|id| format!(" e{id}")).collect::<String>()));
            }
            writeln!(script, "(assert (=> {both} (or false {})))", ways.join(" "))?;
        }
    }

    // diffusion contacts
    let mut missing = Vec::new();
    for diffusion in &frame.diffusions {
        if diffusion.nodes.is_empty() {
            bail!("the diffusion of net {} at x = {} nm holds no contact level", diffusion.net, diffusion.x);
        }
        let net = net_id(&diffusion.net);
        let any: String = diffusion.nodes.iter().map(|id| format!(" (= n{id} {net})")).collect();
        writeln!(script, "(assert (or{any}))")?;
        for id in &diffusion.nodes {
            missing.push(format!("(ite (= n{id} {net}) 0 1)"));
        }
    }

    // gate contacts
    for (group_index, group) in frame.groups.iter().enumerate() {
        let net = net_id(&group.net);
        let mut any = String::new();
        for (id, _) in &group.candidates {
            writeln!(script, "(declare-const c{group_index}_{id} Bool)\n(assert (=> c{group_index}_{id} (= n{id} {net})))")?;
            write!(any, " c{group_index}_{id}")?;
        }
        writeln!(script, "(assert (or{any}))")?;
    }
    let all_candidates: Vec<(usize, usize, Rect)> =
        frame.groups.iter().enumerate().flat_map(|(g, group)| group.candidates.iter().map(move |(id, shape)| (g, *id, *shape))).collect();
    let poly_space = tech.rule("Gat.b")?;
    let contact = tech.rule("Cnt.a")?;
    let contact_space = tech.rule("Cnt.b")?;
    for (i, (g, a, shape_a)) in all_candidates.iter().enumerate() {
        for (h, b, shape_b) in &all_candidates[i + 1..] {
            let gap = shape_a.spacing(shape_b);
            let cut_a = Rect::centred(nodes[*a].x, nodes[*a].y, contact, contact);
            let cut_b = Rect::centred(nodes[*b].x, nodes[*b].y, contact, contact);
            let too_close = cut_a.spacing(&cut_b) < contact_space;
            if (g != h && gap < poly_space) || (g == h && gap > 0 && gap < poly_space) || too_close {
                writeln!(script, "(assert (not (and c{g}_{a} c{h}_{b})))")?;
            }
        }
    }

    // roots: one node of the first terminal of each signal net, the rail for supplies
    let mut roots: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    let mut rooted: BTreeSet<usize> = BTreeSet::new();
    for diffusion in &frame.diffusions {
        let net = net_id(&diffusion.net);
        if rail_net.contains(&net) || !rooted.insert(net) {
            continue;
        }
        for id in &diffusion.nodes {
            roots.entry(*id).or_default().push(format!("(= n{id} {net})"));
        }
    }
    for (group_index, group) in frame.groups.iter().enumerate() {
        let net = net_id(&group.net);
        if !rooted.insert(net) {
            continue;
        }
        for (id, _) in &group.candidates {
            roots.entry(*id).or_default().push(format!("(and (= n{id} {net}) c{group_index}_{id})"));
        }
    }
    for net in &rooted {
        let terms: String = (0..count).filter(|id| roots.contains_key(id)).map(|id| format!(" (ite (and (= n{id} {net}) (= d{id} 0)) 1 0)")).collect();
        writeln!(script, "(assert (= (+ 0{terms}) 1))")?;
    }

    // every other occupied node hangs from a nearer one
    let mut incident: Vec<Vec<(usize, usize)>> = vec![vec![]; count];
    for (id, edge) in edges.iter().enumerate() {
        incident[edge.from].push((id, edge.to));
        incident[edge.to].push((id, edge.from));
    }
    for (id, node) in nodes.iter().enumerate() {
        if matches!(node.place, Place::Rail(_)) {
            continue;
        }
        let root = roots.get(&id).map(|terms| terms.join(" ")).unwrap_or_default();
        writeln!(script, "(assert (=> (and (not (= n{id} 0)) (= d{id} 0)) (or false {root})))")?;
        let parents: String = incident[id].iter().map(|(edge, other)| format!(" (and e{edge} (< d{other} d{id}))")).collect();
        writeln!(script, "(assert (=> (and (not (= n{id} 0)) (> d{id} 0)) (or false{parents})))")?;
    }

    // pin access: a Metal1 node on a Metal2 track for a signal, a Metal2 node for a bias net
    for signal in signals {
        let net = net_id(signal);
        let wanted = |node: &Node| if bias.contains(signal) { node.place.metal() == 2 } else { node.track && node.place.metal() == 1 };
        let access: String = nodes.iter().enumerate().filter(|(_, node)| wanted(node)).map(|(id, _)| format!(" (= n{id} {net})")).collect();
        writeln!(script, "(assert (or false{access}))")?;
    }

    // least area of each signal net on each metal, as a sum less overlaps
    let extra_area = |id: usize| -> i64 {
        let edge = &edges[id];
        let mut area = edge.shape.area();
        for end in [edge.from, edge.to] {
            area -= edge.shape.intersection(&nodes[end].shape).map(|r| r.area()).unwrap_or(0);
        }
        if let (Some(a), Some(b)) = (edge.shape.intersection(&nodes[edge.from].shape), nodes[edge.to].shape.intersection(&edge.shape)) {
            area += a.intersection(&b).map(|r| r.area()).unwrap_or(0);
        }
        area.max(0)
    };
    for (metal, rule, kind) in [(1, "M1.d", EdgeKind::Metal1), (2, "M2.d", EdgeKind::Metal2)] {
        let minimum_area = tech.rule(rule)? / area_unit;
        let on_metal: Vec<usize> = (0..count).filter(|&id| nodes[id].place.metal() == metal && !matches!(nodes[id].place, Place::Rail(_))).collect();
        if on_metal.is_empty() {
            continue;
        }
        for net in 1..=nets.len() {
            if rail_net.contains(&net) {
                continue;
            }
            let mut terms = String::new();
            for &id in &on_metal {
                write!(terms, " (ite (= n{id} {net}) {} 0)", nodes[id].shape.area() / area_unit)?;
            }
            for id in (0..edges.len()).filter(|&id| edges[id].kind == kind) {
                write!(terms, " (ite (and e{id} (= n{} {net})) {} 0)", edges[id].from, extra_area(id) / area_unit)?;
            }
            for (a, b, area, overlap_metal) in &overlaps {
                if *overlap_metal != metal {
                    continue;
                }
                let (first, second) = (&carriers[*a], &carriers[*b]);
                write!(terms, " (ite (and {} {} (= {} {net})) {} 0)", first.occupied, second.occupied, first.net, -(area / area_unit))?;
            }
            let used: String = on_metal.iter().map(|id| format!(" (= n{id} {net})")).collect();
            writeln!(script, "(assert (=> (or false{used}) (>= (+ 0{terms}) {minimum_area})))")?;
        }
    }

    // objectives
    let vias: String = edges.iter().enumerate().filter(|(_, edge)| edge.kind == EdgeKind::Via1).map(|(id, _)| format!(" (ite e{id} 1 0)")).collect();
    writeln!(script, "(declare-const vias Int)\n(assert (= vias (+ 0{vias})))")?;
    writeln!(script, "(declare-const missing Int)\n(assert (= missing (+ 0 {})))", missing.join(" "))?;
    let lengths: String = edges.iter().enumerate().map(|(id, edge)| {
        let (a, b) = (&nodes[edge.from], &nodes[edge.to]);
        let length = (a.x - b.x).abs() + (a.y - b.y).abs();
        format!(" (ite e{id} {} 0)", length / UNIT)
    }).collect();
    writeln!(script, "(declare-const wire Int)\n(assert (= wire (+ 0{lengths})))")?;

    // check that any routing exists before minimising
    let mut model = match solver.check(&format!("{tag}-route-exists"), &script)? {
        crate::smt::Answer::Unsat => return Ok(Outcome::Unroutable),
        crate::smt::Answer::Unknown => return Ok(Outcome::Undecided),
        crate::smt::Answer::Sat(model) => model,
    };
    let mut objectives = Vec::new();
    for name in ["vias", "missing", "wire"] {
        let minimum = solver.minimise_after(&format!("{tag}-route-{name}"), &script, name, 0, &model)?;
        writeln!(script, "(assert ({} {name} {}))", if minimum.proven { "=" } else { "<=" }, minimum.value)?;
        objectives.push(Objective { name: name.to_string(), value: minimum.value, proven: minimum.proven, open_bound: minimum.open_bound, calls: minimum.calls });
        model = minimum.model;
    }

    // read the routing back
    let mut node_nets = Vec::new();
    for id in 0..count {
        let net = model.int(&format!("n{id}"))?;
        if net < 0 || net as usize > nets.len() {
            bail!("routing model gave node {id} the net number {net}");
        }
        node_nets.push(if net == 0 { None } else { Some(nets[net as usize - 1].clone()) });
    }
    let mut used_edges = Vec::new();
    for id in 0..edges.len() {
        used_edges.push(model.bool(&format!("e{id}"))?);
    }
    let mut gate_contacts = Vec::new();
    for (group_index, group) in frame.groups.iter().enumerate() {
        for (id, _) in &group.candidates {
            if model.bool(&format!("c{group_index}_{id}"))? {
                gate_contacts.push((group_index, *id));
            }
        }
    }
    Ok(Outcome::Routed(Routing { node_nets, used_edges, gate_contacts, objectives }))
}

/// Pairs of Via1 edges whose cuts would sit closer than the Via1 space.
pub fn via_conflicts(nodes: &[Node], edges: &[Edge], via: i64, space: i64) -> Vec<(usize, usize)> {
    let cuts: Vec<(usize, Rect)> = edges.iter().enumerate().filter(|(_, edge)| edge.kind == EdgeKind::Via1).map(|(id, edge)| (id, Rect::centred(nodes[edge.to].x, nodes[edge.to].y, via, via))).collect();
    let mut pairs = Vec::new();
    for (index, (a, cut_a)) in cuts.iter().enumerate() {
        for (b, cut_b) in &cuts[index + 1..] {
            if cut_a.spacing(cut_b) < space {
                pairs.push((*a, *b));
            }
        }
    }
    pairs
}

/// The box between two shapes that do not touch.
fn between(a: &Rect, b: &Rect) -> Rect {
    let (x0, x1) = if a.x1 <= b.x0 { (a.x1, b.x0) } else if b.x1 <= a.x0 { (b.x1, a.x0) } else { (a.x0.max(b.x0), a.x1.min(b.x1)) };
    let (y0, y1) = if a.y1 <= b.y0 { (a.y1, b.y0) } else if b.y1 <= a.y0 { (b.y1, a.y0) } else { (a.y0.max(b.y0), a.y1.min(b.y1)) };
    Rect::new(x0, y0, x1, y1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::Placed;
    use crate::spice::Polarity;

    fn tech() -> Tech {
        Tech::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tech/sg13g2.toml"))).unwrap()
    }

    fn finger(polarity: Polarity, gate: &str, drain: &str, source: &str, width: i64) -> Finger {
        Finger { device: format!("M{gate}{width}"), polarity, gate: gate.into(), drain: drain.into(), source: source.into(), width }
    }

    /// Frames an NMOS pair that shares VSS at the contacted pitch, the first finger `left` wide, with a PMOS pair above.
    fn shared_pair(left: i64, right: i64) -> (Frame, i64) {
        let fingers = vec![
            finger(Polarity::Nmos, "A", "N1", "VSS", left),
            finger(Polarity::Nmos, "N1", "X", "VSS", right),
            finger(Polarity::Pmos, "A", "N1", "VDD", 1120),
            finger(Polarity::Pmos, "N1", "X", "VDD", 1120),
        ];
        let (first, second) = (445, 955);
        let placed = |finger: usize, x: i64, flipped: bool| Placed { finger, x, flipped };
        let placement = Placement {
            sites: 4,
            rows: [vec![placed(0, first, true), placed(1, second, false)], vec![placed(2, first, true), placed(3, second, false)]],
            objectives: vec![],
        };
        (frame(&fingers, &BTreeSet::new(), &placement, &tech()).unwrap(), first)
    }

    fn nmos_actives(frame: &Frame) -> Vec<Rect> {
        frame.actives.iter().filter(|(row, _)| *row == 0).map(|(_, shape)| *shape).collect()
    }

    fn via_at(x: i64, y: i64) -> Node {
        Node { place: Place::Metal2(0), x, y, shape: Rect::centred(x, y, 200, 290), track: true }
    }

    #[test]
    fn vias_closer_than_v1_b_conflict() {
        // cuts of 190 nm whose centres are 410 nm apart leave 220 nm, exactly V1.b
        let nodes = vec![via_at(0, 0), via_at(410, 0), via_at(0, 409), via_at(5000, 0)];
        let edges: Vec<Edge> = (0..nodes.len()).map(|id| Edge { from: id, to: id, shape: nodes[id].shape, kind: EdgeKind::Via1 }).collect();
        assert_eq!(via_conflicts(&nodes, &edges, 190, 220), vec![(0, 2)]);
        let reversed: Vec<Edge> = edges.iter().rev().cloned().collect();
        assert_eq!(via_conflicts(&nodes, &reversed, 190, 220), vec![(1, 3)]);
        let metal: Vec<Edge> = edges.iter().map(|edge| Edge { kind: EdgeKind::Metal2, ..edge.clone() }).collect();
        assert!(via_conflicts(&nodes, &metal, 190, 220).is_empty());
    }

    #[test]
    fn wider_finger_on_the_left_keeps_act_c() {
        eprintln!("route: 0.85 um finger left of a 0.74 um finger");
        let (frame, first) = shared_pair(850, 740);
        let actives = nmos_actives(&frame);
        assert_eq!(actives[0].x1, first + 130 + 230, "{actives:?}");
        assert_eq!(actives[1].x0, first + 130 + 190, "{actives:?}");
    }

    #[test]
    fn wider_finger_on_the_right_keeps_act_c() {
        eprintln!("route: 0.74 um finger left of a 0.85 um finger");
        let (frame, first) = shared_pair(740, 850);
        let actives = nmos_actives(&frame);
        assert_eq!(actives[0].x1, first + 130 + 190, "{actives:?}");
        assert_eq!(actives[1].x0, first + 510 - 230, "{actives:?}");
    }

    #[test]
    fn equal_fingers_meet_at_the_midpoint() {
        eprintln!("route: two 0.74 um fingers");
        let (frame, first) = shared_pair(740, 740);
        let actives = nmos_actives(&frame);
        assert_eq!((actives[0].x1, actives[1].x0), (first + 320, first + 320), "{actives:?}");
    }
}
