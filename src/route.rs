// Routing model

use crate::geom::Rect;
use crate::place::{Finger, Objective, Placement, UNIT};
use crate::smt::{Model, Solver};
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
    Channel,
}

#[derive(Clone, Debug)]
pub struct Node {
    pub place: Place,
    pub x: i64,
    pub y: i64,
    pub shape: Rect,
    pub track: bool,
}

#[derive(Clone, Debug)]
pub struct Edge {
    pub from: usize,
    pub to: usize,
    pub shape: Rect,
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
    let channel_y = (rows.channel_bottom + rows.channel_top) / 2;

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

    // channel columns: every band column and every Metal2 track inside the edge clearance
    let channel_half = rows.channel_metal_width / 2;
    let mut channel_xs: BTreeMap<i64, bool> = BTreeMap::new();
    for row in 0..2 {
        for &(x, _, _) in &band_columns[row] {
            channel_xs.entry(x).or_insert(false);
        }
    }
    let mut track = tech.template.metal2_offset;
    while track <= width {
        channel_xs.insert(track, true);
        track += tech.template.metal2_pitch;
    }
    let mut channel_nodes: Vec<usize> = Vec::new();
    for (&x, &is_track) in &channel_xs {
        if x - channel_half < metal_edge || x + channel_half > width - metal_edge {
            continue;
        }
        channel_nodes.push(nodes.len());
        nodes.push(Node { place: Place::Channel, x, y: channel_y, shape: Rect::new(x - channel_half, rows.channel_bottom, x + channel_half, rows.channel_top), track: is_track });
    }

    // edges: rails, band columns, band rows, channel
    let mut edges: Vec<Edge> = Vec::new();
    for row in 0..2 {
        let levels = band_levels[row].len();
        for (column_index, column) in band_nodes[row].iter().enumerate() {
            let (x, metal, diffusion) = band_columns[row][column_index];
            if diffusion.is_some() {
                let (rail, level) = if row == 0 { (0, 0) } else { (1, levels - 1) };
                let end = &nodes[column[level]];
                let rail_y = nodes[rail].y;
                edges.push(Edge { from: rail, to: column[level], shape: Rect::new(x - metal / 2, rail_y, x + metal / 2, end.y) });
            }
            for level in 0..levels.saturating_sub(1) {
                let (a, b) = (column[level], column[level + 1]);
                edges.push(Edge { from: a, to: b, shape: Rect::new(x - metal / 2, nodes[a].y, x + metal / 2, nodes[b].y) });
            }
            let inner = if row == 0 { column[levels - 1] } else { column[0] };
            if let Some(&channel) = channel_nodes.iter().find(|&&id| nodes[id].x == x) {
                let reach = metal.min(rows.channel_metal_width);
                edges.push(Edge { from: inner, to: channel, shape: Rect::new(x - reach / 2, nodes[inner].y, x + reach / 2, channel_y) });
            }
        }
        for level in 0..levels {
            for pair in band_nodes[row].windows(2) {
                let (a, b) = (pair[0][level], pair[1][level]);
                edges.push(Edge { from: a, to: b, shape: Rect::new(nodes[a].x, nodes[a].y - wire / 2, nodes[b].x, nodes[b].y + wire / 2) });
            }
        }
    }
    for pair in channel_nodes.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        edges.push(Edge { from: a, to: b, shape: Rect::new(nodes[a].x, rows.channel_bottom, nodes[b].x, rows.channel_top) });
    }

    // gate lines, each reaching the channel or running through it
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
        let bottom = if has(0) { rows.nmos_bottom - endcap } else { rows.channel_bottom };
        let top = if has(1) { rows.pmos_top + endcap } else { rows.channel_top };
        line_shapes.push((*x, net, Rect::new(*x, bottom, x + gate, top)));
    }

    // poly groups: neighbouring lines of one net within a contacted pitch share a bar
    let mut groups: Vec<PolyGroup> = Vec::new();
    for (index, (x, net, shape)) in line_shapes.iter().enumerate() {
        let joins = index > 0 && line_shapes[index - 1].1 == *net && x - line_shapes[index - 1].0 <= rows.contacted_pitch;
        if joins {
            let group = groups.last_mut().unwrap();
            let previous = line_shapes[index - 1].0;
            group.shapes.push(Rect::new(previous, rows.channel_bottom, x + gate, rows.channel_top));
            group.shapes.push(*shape);
        } else {
            groups.push(PolyGroup { net: net.clone(), shapes: vec![*shape], candidates: vec![] });
        }
    }

    // contact candidates: a pad on a channel node with a tab back to the group
    let pad_half = rows.poly_pad / 2;
    for index in 0..groups.len() {
        let (low, high) = groups[index].shapes.iter().fold((i64::MAX, i64::MIN), |(l, h), r| (l.min(r.x0), h.max(r.x1)));
        for &id in &channel_nodes {
            let x = nodes[id].x;
            if x + pad_half < low - rows.poly_reach || x - pad_half > high + rows.poly_reach {
                continue;
            }
            let drawn = if x < low {
                Rect::new(x - pad_half, rows.channel_bottom, (x + pad_half).max(low + gate), rows.channel_top)
            } else if x > high {
                Rect::new((x - pad_half).min(high - gate), rows.channel_bottom, x + pad_half, rows.channel_top)
            } else {
                Rect::new(x - pad_half, rows.channel_bottom, x + pad_half, rows.channel_top)
            };
            if drawn.x0 < poly_edge || drawn.x1 > width - poly_edge {
                continue;
            }
            let clear = groups.iter().enumerate().filter(|(other, _)| *other != index).all(|(_, other)| other.shapes.iter().all(|shape| shape.spacing(&drawn) >= poly_space));
            let touches_own = groups[index].shapes.iter().any(|shape| shape.touches(&drawn));
            if clear && touches_own {
                groups[index].candidates.push((id, drawn));
            }
        }
        if groups[index].candidates.is_empty() {
            bail!("gate poly of net {} has no room for a contact", groups[index].net);
        }
    }

    Ok(Frame { width, nodes, edges, diffusions, groups, actives })
}

/// Solves the routing of a frame. Returns None when no routing exists at this placement.
pub fn route(circuit: &Circuit, signals: &[String], frame: &Frame, tech: &Tech, solver: &mut Solver, tag: &str) -> Result<Option<Routing>> {
    let nets: Vec<String> = circuit.nets().into_iter().collect();
    let net_id = |name: &str| nets.iter().position(|net| net == name).unwrap() + 1;
    let nodes = &frame.nodes;
    let edges = &frame.edges;
    let count = nodes.len();
    let space = tech.rule("M1.b")?;
    let wide_space = tech.rule("M1.e")?;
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
    for (id, edge) in edges.iter().enumerate() {
        writeln!(script, "(declare-const e{id} Bool)\n(assert (=> e{id} (and (= n{} n{}) (not (= n{} 0)))))", edge.from, edge.to, edge.from)?;
    }

    // carriers: every node and edge, with its occupancy and net
    struct Carrier {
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
        carriers.push(Carrier { shape: node.shape, occupied, net: format!("n{id}"), node: Some(id), edge: None, span });
    }
    for (id, edge) in edges.iter().enumerate() {
        let along = nodes[edge.from].y == nodes[edge.to].y;
        let span = if along { Some((edge.from, edge.to)) } else { None };
        carriers.push(Carrier { shape: edge.shape, occupied: format!("e{id}"), net: format!("n{}", edge.from), node: None, edge: Some(id), span });
    }

    // chains of row edges between two nodes of one row
    let mut row_edge: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for (id, edge) in edges.iter().enumerate() {
        if nodes[edge.from].y == nodes[edge.to].y {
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
    let mut overlaps: Vec<(usize, usize, i64)> = Vec::new();
    for a in 0..carriers.len() {
        for b in a + 1..carriers.len() {
            let (first, second) = (&carriers[a], &carriers[b]);
            let gap = first.shape.spacing(&second.shape);
            let run = if first.shape.y1 <= second.shape.y0 || second.shape.y1 <= first.shape.y0 {
                first.shape.x1.min(second.shape.x1) - first.shape.x0.max(second.shape.x0)
            } else {
                first.shape.y1.min(second.shape.y1) - first.shape.y0.max(second.shape.y0)
            };
            let wide = first.shape.width().min(first.shape.height()) > 300 || second.shape.width().min(second.shape.height()) > 300;
            let limit = if wide && run > 1000 { wide_space } else { space };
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
                        overlaps.push((a, b, overlap.area()));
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
                .filter(|(index, carrier)| *index != a && *index != b && carrier.shape.contains(&gap_box))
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

    // pin access on a Metal2 track
    for signal in signals {
        let net = net_id(signal);
        let tracks: String = nodes.iter().enumerate().filter(|(_, node)| node.track).map(|(id, _)| format!(" (= n{id} {net})")).collect();
        writeln!(script, "(assert (or false{tracks}))")?;
    }

    // least Metal1 area of each signal net, as a sum less overlaps
    let minimum_area = tech.rule("M1.d")? / area_unit;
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
    for net in 1..=nets.len() {
        if rail_net.contains(&net) {
            continue;
        }
        let mut terms = String::new();
        for (id, node) in nodes.iter().enumerate() {
            if !matches!(node.place, Place::Rail(_)) {
                write!(terms, " (ite (= n{id} {net}) {} 0)", node.shape.area() / area_unit)?;
            }
        }
        for id in 0..edges.len() {
            write!(terms, " (ite (and e{id} (= n{} {net})) {} 0)", edges[id].from, extra_area(id) / area_unit)?;
        }
        for (a, b, area) in &overlaps {
            let (first, second) = (&carriers[*a], &carriers[*b]);
            write!(terms, " (ite (and {} {} (= {} {net})) {} 0)", first.occupied, second.occupied, first.net, -(area / area_unit))?;
        }
        writeln!(script, "(assert (=> (or false{}) (>= (+ 0{terms}) {minimum_area})))", (0..count).map(|id| format!(" (= n{id} {net})")).collect::<String>())?;
    }

    // objectives
    writeln!(script, "(declare-const missing Int)\n(assert (= missing (+ 0 {})))", missing.join(" "))?;
    let lengths: String = edges.iter().enumerate().map(|(id, edge)| {
        let (a, b) = (&nodes[edge.from], &nodes[edge.to]);
        let length = (a.x - b.x).abs() + (a.y - b.y).abs();
        format!(" (ite e{id} {} 0)", length / UNIT)
    }).collect();
    writeln!(script, "(declare-const wire Int)\n(assert (= wire (+ 0{lengths})))")?;

    // check that any routing exists before minimising
    match solver.check(&format!("{tag}-route-exists"), &script)? {
        crate::smt::Answer::Unsat => return Ok(None),
        crate::smt::Answer::Unknown => bail!("routing model of {tag} gave no answer within its rlimit"),
        crate::smt::Answer::Sat(_) => {}
    }
    let mut objectives = Vec::new();
    let mut model: Option<Model> = None;
    for name in ["missing", "wire"] {
        let minimum = solver.minimise(&format!("{tag}-route-{name}"), &script, name, 0)?;
        writeln!(script, "(assert ({} {name} {}))", if minimum.proven { "=" } else { "<=" }, minimum.value)?;
        objectives.push(Objective { name: name.to_string(), value: minimum.value, proven: minimum.proven, open_bound: minimum.open_bound, calls: minimum.calls });
        model = Some(minimum.model);
    }
    let model = model.unwrap();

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
    Ok(Some(Routing { node_nets, used_edges, gate_contacts, objectives }))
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
