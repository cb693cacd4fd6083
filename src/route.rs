// Routing model

use crate::cpsat::{Lit, Model, Solver, Status, Var};
use crate::geom::Rect;
use crate::place::{Finger, Objective, Placement, UNIT};
use crate::spice::Circuit;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    /// supply rail, 0 for VSS and 1 for VDD
    Rail(usize),
    /// Metal1 where a column crosses a track
    Metal1(usize),
    /// Metal2 over a Metal1 track, on a Metal2 track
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
    /// the column lies on a Metal2 track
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
    /// the wire, or for a Via1 the cut
    pub shape: Rect,
    pub kind: EdgeKind,
    /// Metal1 landing of a Via1
    pub landing: Option<Rect>,
}

/// One diffusion contact with the Metal1 strip over it.
#[derive(Clone, Debug)]
pub struct Contact {
    pub cut: Rect,
    pub metal: Rect,
    /// nodes of the column that the strip overlaps, from the bottom
    pub nodes: Vec<usize>,
}

/// A diffusion region that holds a column of contacts.
#[derive(Clone, Debug)]
pub struct Diffusion {
    pub row: usize,
    pub x: i64,
    pub net: String,
    pub bottom: i64,
    pub top: i64,
    /// contacts from the bottom
    pub contacts: Vec<Contact>,
}

/// A place where a gate contact can land.
#[derive(Clone, Debug)]
pub struct GateContact {
    pub node: usize,
    /// poly pad with its tab back to the gate
    pub pad: Rect,
    pub cut: Rect,
    pub metal: Rect,
}

/// One piece of gate poly: lines joined by bars.
#[derive(Clone, Debug)]
pub struct PolyGroup {
    pub net: String,
    pub shapes: Vec<Rect>,
    pub candidates: Vec<GateContact>,
}

/// A Metal1 node on a Metal2 track that can hold a pin's Via1 landing.
#[derive(Clone, Debug)]
pub struct Access {
    pub node: usize,
    pub landing: Rect,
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
    pub accesses: Vec<Access>,
}

impl Frame {
    /// The same frame with no Metal2 and no Via1.
    #[cfg(test)]
    pub fn without_metal2(&self) -> Frame {
        let keep: Vec<bool> = self.nodes.iter().map(|node| node.place.metal() == 1).collect();
        let mut renumber = vec![usize::MAX; self.nodes.len()];
        let mut nodes = Vec::new();
        for (id, node) in self.nodes.iter().enumerate() {
            if keep[id] {
                renumber[id] = nodes.len();
                nodes.push(node.clone());
            }
        }
        let edges = self
            .edges
            .iter()
            .filter(|edge| keep[edge.from] && keep[edge.to])
            .map(|edge| Edge { from: renumber[edge.from], to: renumber[edge.to], ..edge.clone() })
            .collect();
        let mut frame = self.clone();
        frame.nodes = nodes;
        frame.edges = edges;
        for diffusion in &mut frame.diffusions {
            for contact in &mut diffusion.contacts {
                contact.nodes = contact.nodes.iter().map(|id| renumber[*id]).collect();
            }
        }
        for group in &mut frame.groups {
            for candidate in &mut group.candidates {
                candidate.node = renumber[candidate.node];
            }
        }
        for access in &mut frame.accesses {
            access.node = renumber[access.node];
        }
        frame
    }
}

#[derive(Clone, Debug)]
pub struct Routing {
    /// net of every node, None where empty
    pub node_nets: Vec<Option<String>>,
    pub used_edges: Vec<bool>,
    /// (diffusion, contact) of every diffusion contact drawn
    pub contacts: Vec<(usize, usize)>,
    /// (group, candidate) of every gate contact
    pub gate_contacts: Vec<(usize, usize)>,
    /// (port, access) of every pin access point
    pub accesses: Vec<(String, usize)>,
    pub objectives: Vec<Objective>,
}

/// Builds the nodes, edges, diffusions and poly of a placement.
pub fn frame(fingers: &[Finger], uncontacted: &BTreeSet<String>, placement: &Placement, tech: &Tech) -> Result<Frame> {
    let rows = &tech.rows;
    let gate = tech.rule("Gat.a")?;
    let extension = tech.rule("Act.c")?;
    let contact = tech.rule("Cnt.a")?;
    let contact_enclosure = tech.rule("Cnt.c")?;
    let to_contact = tech.rule("Cnt.f")? + contact / 2;
    let endcap = tech.rule("M1.c1")?;
    let width = placement.sites * tech.template.site;
    let wire = rows.wire_width;
    let metal_edge = tech.rule("M1.b")? / 2;
    let poly_space = tech.rule("Gat.b")?;
    let poly_edge = poly_space / 2;
    let tracks = &rows.tracks;
    let pad_half = rows.poly_pad / 2;
    let via = tech.rule("V1.a")?;
    let landing = (via + 2 * tech.rule("V1.c1")?, via + 2 * tech.rule("V1.c")?);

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
                diffusions.push(Diffusion { row, x: item.x - to_contact, net: item.left_net(fingers).to_string(), bottom, top, contacts: vec![] });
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
                        contacts: vec![],
                    });
                }
            } else {
                diffusions.push(Diffusion { row, x: item.x + gate + to_contact, net: item.right_net(fingers).to_string(), bottom, top, contacts: vec![] });
            }
        }
    }

    // columns: diffusion contacts, gate centres and Metal2 tracks
    let mut columns: BTreeMap<i64, bool> = BTreeMap::new();
    for diffusion in &diffusions {
        columns.entry(diffusion.x).or_insert(false);
    }
    for (x, _, _) in &lines {
        columns.entry(x + gate / 2).or_insert(false);
    }
    let mut track = tech.template.metal2_offset;
    while track <= width {
        columns.insert(track, true);
        track += tech.template.metal2_pitch;
    }
    columns.retain(|x, _| x - wire / 2 >= metal_edge && x + wire / 2 <= width - metal_edge);
    let columns: Vec<(i64, bool)> = columns.into_iter().collect();

    // rails, then Metal1 nodes column by column
    let mut nodes: Vec<Node> = vec![
        Node { place: Place::Rail(0), x: width / 2, y: 0, shape: Rect::new(0, tech.template.vss_rail.0, width, tech.template.vss_rail.1), track: false },
        Node { place: Place::Rail(1), x: width / 2, y: tech.template.row_height, shape: Rect::new(0, tech.template.vdd_rail.0, width, tech.template.vdd_rail.1), track: false },
    ];
    let mut grid: Vec<Vec<usize>> = Vec::new();
    for &(x, is_track) in &columns {
        let mut column = Vec::new();
        for (index, &y) in tracks.iter().enumerate() {
            column.push(nodes.len());
            nodes.push(Node { place: Place::Metal1(index), x, y, shape: Rect::centred(x, y, wire, wire), track: is_track });
        }
        grid.push(column);
    }

    // Metal2 nodes on the tracks that keep half of M2.b to the cell edge
    let metal2_half = tech.rule("M2.a")? / 2;
    let metal2_edge = tech.rule("M2.b")? / 2;
    let mut metal2: Vec<Vec<(usize, usize)>> = Vec::new();
    for (column_index, &(x, is_track)) in columns.iter().enumerate() {
        if !is_track || x - metal2_half < metal2_edge || x + metal2_half > width - metal2_edge {
            continue;
        }
        let mut stack = Vec::new();
        for index in rows.via_tracks.0..=rows.via_tracks.1 {
            let y = tracks[index];
            stack.push((grid[column_index][index], nodes.len()));
            nodes.push(Node { place: Place::Metal2(index), x, y, shape: Rect::centred(x, y, 2 * metal2_half, rows.metal2_node_height), track: true });
        }
        metal2.push(stack);
    }

    // pad places beside each gate on the gate contact tracks, where a pad clears a neighbour
    // line at the uncontacted pitch by Gat.b
    let pad_offset = pad_half + poly_space + gate / 2 - rows.uncontacted_pitch;
    let mut rows_of_nodes: Vec<Vec<usize>> = (0..tracks.len()).map(|index| grid.iter().map(|column| column[index]).collect()).collect();
    for &index in &rows.gate_contact_tracks {
        let taken: BTreeSet<i64> = columns.iter().map(|(x, _)| *x).collect();
        let mut beside = BTreeSet::new();
        for (x, _, _) in &lines {
            for offset in [-pad_offset, pad_offset] {
                let place = x + gate / 2 + offset;
                if !taken.contains(&place) && place - wire / 2 >= metal_edge && place + wire / 2 <= width - metal_edge {
                    beside.insert(place);
                }
            }
        }
        let y = tracks[index];
        for x in beside {
            rows_of_nodes[index].push(nodes.len());
            nodes.push(Node { place: Place::Metal1(index), x, y, shape: Rect::centred(x, y, wire, wire), track: false });
        }
        rows_of_nodes[index].sort_by_key(|&id| nodes[id].x);
    }

    // Metal1 along the tracks, along the columns and down to the rails
    let metal1 = |from: usize, to: usize, shape: Rect| Edge { from, to, shape, kind: EdgeKind::Metal1, landing: None };
    let mut edges: Vec<Edge> = Vec::new();
    for row_nodes in &rows_of_nodes {
        for pair in row_nodes.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            edges.push(metal1(a, b, Rect::new(nodes[a].x, nodes[a].y - wire / 2, nodes[b].x, nodes[b].y + wire / 2)));
        }
    }
    for column in &grid {
        for pair in column.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            edges.push(metal1(a, b, Rect::new(nodes[a].x - wire / 2, nodes[a].y, nodes[a].x + wire / 2, nodes[b].y)));
        }
        let (bottom, top) = (column[0], column[column.len() - 1]);
        let x = nodes[bottom].x;
        edges.push(metal1(0, bottom, Rect::new(x - wire / 2, nodes[0].shape.y1 - wire, x + wire / 2, nodes[bottom].y)));
        edges.push(metal1(1, top, Rect::new(x - wire / 2, nodes[top].y, x + wire / 2, nodes[1].shape.y0 + wire)));
    }

    // Via1 under every Metal2 node, and Metal2 between the nodes of a track
    for stack in &metal2 {
        for (index, &(below, above)) in stack.iter().enumerate() {
            let (x, y) = (nodes[above].x, nodes[above].y);
            edges.push(Edge { from: below, to: above, shape: Rect::centred(x, y, via, via), kind: EdgeKind::Via1, landing: Some(Rect::centred(x, y, landing.0, landing.1)) });
            if let Some(&(_, next)) = stack.get(index + 1) {
                edges.push(Edge { from: above, to: next, shape: Rect::new(x - metal2_half, y, x + metal2_half, nodes[next].y), kind: EdgeKind::Metal2, landing: None });
            }
        }
    }

    // contacts of each diffusion, from the rail-side edge at the contact pitch
    for diffusion in &mut diffusions {
        let room = diffusion.top - diffusion.bottom;
        let inset = rows.contact_inset.min(room - contact - contact_enclosure);
        if inset < contact_enclosure {
            bail!("the diffusion of net {} at x = {} nm is {room} nm high and holds no contact", diffusion.net, diffusion.x);
        }
        let mut centres = Vec::new();
        let mut offset = inset + contact / 2;
        while offset + contact / 2 + contact_enclosure <= room {
            centres.push(if diffusion.row == 0 { diffusion.bottom + offset } else { diffusion.top - offset });
            offset += rows.contact_pitch;
        }
        centres.sort();
        let column = columns.iter().position(|(x, _)| *x == diffusion.x).with_context(|| format!("the contact column at x = {} nm is too near the cell edge", diffusion.x))?;
        for y in centres {
            let metal = Rect::centred(diffusion.x, y, wire, contact + 2 * endcap);
            let covered: Vec<usize> = grid[column].iter().copied().filter(|&id| nodes[id].shape.overlaps(&metal)).collect();
            if covered.is_empty() {
                bail!("the contact at ({}, {y}) nm overlaps no Metal1 track", diffusion.x);
            }
            diffusion.contacts.push(Contact { cut: Rect::centred(diffusion.x, y, contact, contact), metal, nodes: covered });
        }
    }

    // clearance of a poly or contact shape to the Activ of one row or of both
    let active_space = tech.rule("Gat.d")?;
    let clear_of_actives = |shape: &Rect, space: i64, row: Option<usize>| {
        actives.iter().filter(|(r, _)| row.is_none_or(|wanted| *r == wanted)).all(|(_, active)| !active.overlaps(shape) && active.spacing(shape) >= space)
    };

    // gate lines: through the channel, past the far contact track where only one row has the gate
    let contact_levels: Vec<i64> = rows.gate_contact_tracks.iter().map(|&index| tracks[index]).collect();
    let lowest = contact_levels.iter().min().unwrap() - pad_half;
    let highest = contact_levels.iter().max().unwrap() + pad_half;
    let gate_endcap = tech.rule("Gat.c")?;
    let mut line_shapes: Vec<(i64, String, Rect)> = Vec::new();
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
        // A gate of one row reaches the farthest contact track that keeps Gat.d to the other row.
        let bottom = if has(0) {
            rows.nmos_bottom - gate_endcap
        } else {
            let reach = |y: i64| clear_of_actives(&Rect::new(*x, y - pad_half, x + gate, rows.pmos_top), active_space, Some(0));
            contact_levels.iter().copied().filter(|&y| reach(y)).min().map_or(lowest, |y| y - pad_half)
        };
        let top = if has(1) {
            rows.pmos_top + gate_endcap
        } else {
            let reach = |y: i64| clear_of_actives(&Rect::new(*x, rows.nmos_bottom, x + gate, y + pad_half), active_space, Some(1));
            contact_levels.iter().copied().filter(|&y| reach(y)).max().map_or(highest, |y| y + pad_half)
        };
        let line = Rect::new(*x, bottom, x + gate, top);
        for row in 0..2 {
            if !has(row) && !clear_of_actives(&line, active_space, Some(row)) {
                bail!("the gate line of net {net} at x = {x} nm reaches the Activ of the other row");
            }
        }
        line_shapes.push((*x, net, line));
    }

    // poly groups: neighbouring lines of one net up to a diffusion break apart share a bar clear of Activ
    let bar_reach = 2 * rows.contact_extension + tech.rule("Act.b")? + gate;
    let mut groups: Vec<PolyGroup> = Vec::new();
    for (index, (x, net, shape)) in line_shapes.iter().enumerate() {
        let mut bar = None;
        if index > 0 && line_shapes[index - 1].1 == *net && x - line_shapes[index - 1].0 <= bar_reach {
            let (previous, _, previous_shape) = &line_shapes[index - 1];
            for &y in &contact_levels {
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

    // gate contact candidates: a pad on a contact track with a tab back to the group, clear of Activ
    let contact_active_space = tech.rule("Cnt.e")?;
    for index in 0..groups.len() {
        let (low, high) = groups[index].shapes.iter().fold((i64::MAX, i64::MIN), |(l, h), r| (l.min(r.x0), h.max(r.x1)));
        for &track_index in &rows.gate_contact_tracks {
            for &id in &rows_of_nodes[track_index] {
                let (x, y) = (nodes[id].x, nodes[id].y);
                if x + pad_half < low - rows.poly_reach || x - pad_half > high + rows.poly_reach {
                    continue;
                }
                let pad = if x < low {
                    Rect::new(x - pad_half, y - pad_half, (x + pad_half).max(low + gate), y + pad_half)
                } else if x > high {
                    Rect::new((x - pad_half).min(high - gate), y - pad_half, x + pad_half, y + pad_half)
                } else {
                    Rect::new(x - pad_half, y - pad_half, x + pad_half, y + pad_half)
                };
                if pad.x0 < poly_edge || pad.x1 > width - poly_edge {
                    continue;
                }
                let cut = Rect::centred(x, y, contact, contact);
                let clear = groups.iter().enumerate().filter(|(other, _)| *other != index).all(|(_, other)| other.shapes.iter().all(|shape| shape.spacing(&pad) >= poly_space));
                let touches_own = groups[index].shapes.iter().any(|shape| shape.touches(&pad));

                // A pad near a shape of its own group that it does not touch leaves a notch.
                let no_notch = groups[index].shapes.iter().all(|shape| shape.touches(&pad) || shape.spacing(&pad) >= poly_space);
                if clear && touches_own && no_notch && clear_of_actives(&pad, active_space, None) && clear_of_actives(&cut, contact_active_space, None) {
                    let metal = Rect::centred(x, y, contact + 2 * endcap, wire);
                    groups[index].candidates.push(GateContact { node: id, pad, cut, metal });
                }
            }
        }
        if groups[index].candidates.is_empty() {
            bail!("gate poly of net {} at x = {} nm has no room for a contact", groups[index].net, low);
        }
    }

    // pin access points: a Via1 landing on a Metal2 track
    let mut accesses = Vec::new();
    for (column_index, &(_, is_track)) in columns.iter().enumerate() {
        if !is_track {
            continue;
        }
        for index in rows.via_tracks.0..=rows.via_tracks.1 {
            let id = grid[column_index][index];
            let shape = Rect::centred(nodes[id].x, nodes[id].y, landing.0, landing.1);
            if shape.x0 >= metal_edge && shape.x1 <= width - metal_edge {
                accesses.push(Access { node: id, landing: shape });
            }
        }
    }

    Ok(Frame { width, nodes, edges, diffusions, groups, actives, accesses })
}

/// Lists the fingers of each row with their gate positions.
pub fn describe_rows(fingers: &[Finger], placement: &Placement) -> String {
    let mut out = String::new();
    for (row, placed) in placement.rows.iter().enumerate() {
        let items: Vec<String> = placed.iter().map(|item| format!("{}@{}{}", fingers[item.finger].device, item.x, if item.flipped { "F" } else { "" })).collect();
        writeln!(out, "row {row}: {}", items.join(" ")).unwrap();
    }
    out
}

/// Lists the placement, nodes and candidates of a frame, to read beside its models.
pub fn describe(frame: &Frame, fingers: &[Finger], placement: &Placement) -> String {
    let mut out = describe_rows(fingers, placement);
    for (id, node) in frame.nodes.iter().enumerate() {
        writeln!(out, "n{id} {:?} x {} y {}{}", node.place, node.x, node.y, if node.track { " track" } else { "" }).unwrap();
    }
    for (index, diffusion) in frame.diffusions.iter().enumerate() {
        let contacts: Vec<String> = diffusion.contacts.iter().map(|contact| format!("{:?}", contact.nodes)).collect();
        writeln!(out, "diffusion {index} {} row {} x {} contacts {}", diffusion.net, diffusion.row, diffusion.x, contacts.join(" ")).unwrap();
    }
    for (index, group) in frame.groups.iter().enumerate() {
        let ids: Vec<usize> = group.candidates.iter().map(|candidate| candidate.node).collect();
        writeln!(out, "group {index} {} candidates {:?}", group.net, ids).unwrap();
    }
    out
}

/// What the routing of one placement came to.
pub enum Outcome {
    Routed(Routing),
    /// CP-SAT proved that no routing exists
    Unroutable,
    /// CP-SAT gave no answer within its limit
    Undecided,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Layer {
    Metal1,
    Metal2,
    Via1,
    Cont,
    Poly,
}

/// A shape that the routing may draw, with the literal of each net that can own it.
struct Carrier {
    layer: Layer,
    shape: Rect,
    nets: Vec<(usize, Var)>,
    /// nodes that this carrier joins or covers, whose nets it already shares
    ends: Vec<usize>,
}

/// Variables of the routing model.
struct Variables {
    nodes: Vec<Vec<(usize, Var)>>,
    edges: Vec<Vec<(usize, Var)>>,
    contacts: Vec<Vec<Var>>,
    gates: Vec<Vec<Var>>,
    accesses: Vec<(String, usize, Var)>,
}

/// The routing model of a frame, with its objectives in order.
pub struct RoutingModel {
    model: Model,
    nets: Vec<String>,
    variables: Variables,
    pub objectives: Vec<(String, Vec<(Var, i64)>)>,
    split: Split,
}

/// The two objectives that the first call weighs together.
struct Split {
    metal2: Vec<(Var, i64)>,
    missing: Var,
}

impl RoutingModel {
    #[cfg(test)]
    pub fn model(&self) -> &Model {
        &self.model
    }
}

fn literal(var: Var) -> Lit {
    Lit::new(var)
}

/// Writes the routing model of a frame.
pub fn model(circuit: &Circuit, signals: &[String], bias: &[String], frame: &Frame, tech: &Tech) -> Result<RoutingModel> {
    let nets: Vec<String> = circuit.nets().into_iter().collect();
    let net_index = |name: &str| -> Result<usize> { nets.iter().position(|net| net == name).with_context(|| format!("net {name} is not in the schematic")) };
    let supplies = [net_index("VSS")?, net_index("VDD")?];
    let nodes = &frame.nodes;
    let edges = &frame.edges;
    let count = nodes.len();
    let mut model = Model::new();
    let always = model.constant(1);

    // nets that need wire: those of a diffusion contact, a gate or a pin (an inner node of a
    // stack has none of these and is left out)
    let mut wired: BTreeSet<usize> = supplies.iter().copied().collect();
    for name in frame.diffusions.iter().map(|diffusion| &diffusion.net).chain(frame.groups.iter().map(|group| &group.net)).chain(signals) {
        wired.insert(net_index(name)?);
    }

    // net literals of every node
    let mut node_vars: Vec<Vec<(usize, Var)>> = Vec::new();
    for (id, node) in nodes.iter().enumerate() {
        let list = match node.place {
            Place::Rail(which) => vec![(supplies[which], always)],
            Place::Metal1(_) => wired.iter().map(|&net| (net, model.new_bool(&format!("n{id}_{}", nets[net])))).collect(),
            Place::Metal2(_) => wired.iter().filter(|net| !supplies.contains(net)).map(|&net| (net, model.new_bool(&format!("n{id}_{}", nets[net])))).collect(),
        };
        if !matches!(node.place, Place::Rail(_)) {
            model.at_most_one(&list.iter().map(|(_, var)| literal(*var)).collect::<Vec<_>>());
        }
        node_vars.push(list);
    }
    let node_var = |id: usize, net: usize| -> Option<Var> { node_vars[id].iter().find(|(n, _)| *n == net).map(|(_, var)| *var) };

    // an edge carries a net that both its ends hold
    let mut edge_vars: Vec<Vec<(usize, Var)>> = Vec::new();
    for (id, edge) in edges.iter().enumerate() {
        let mut list = Vec::new();
        for &(net, from) in &node_vars[edge.from] {
            let Some(to) = node_var(edge.to, net) else { continue };
            let var = model.new_bool(&format!("e{id}_{}", nets[net]));
            model.implies(literal(var), literal(from));
            model.implies(literal(var), literal(to));
            list.push((net, var));
        }
        edge_vars.push(list);
    }

    // every held node hangs from a parent nearer its net's root
    let mut depth: Vec<Option<Var>> = vec![None; count];
    for (id, node) in nodes.iter().enumerate() {
        if !matches!(node.place, Place::Rail(_)) {
            depth[id] = Some(model.new_int(0, count as i64, &format!("d{id}")));
        }
    }
    let mut parents: Vec<Vec<Lit>> = vec![vec![]; count];
    for (id, edge) in edges.iter().enumerate() {
        if edge_vars[id].is_empty() {
            continue;
        }
        let used: Vec<Lit> = edge_vars[id].iter().map(|(_, var)| literal(*var)).collect();
        for (parent, child) in [(edge.from, edge.to), (edge.to, edge.from)] {
            let Some(child_depth) = depth[child] else { continue };
            let link = model.new_bool(&format!("p{id}_{child}"));
            model.bool_or_if(&[literal(link)], &used);
            if let Some(parent_depth) = depth[parent] {
                model.linear_if(&[literal(link)], &[(parent_depth, 1), (child_depth, -1)], -(count as i64), -1);
            }
            parents[child].push(literal(link));
        }
    }

    // diffusion contacts: at least one a diffusion, in one unbroken column
    let mut contact_vars: Vec<Vec<Var>> = Vec::new();
    let mut terminals: BTreeMap<usize, Vec<BTreeSet<usize>>> = BTreeMap::new();
    let column_edge = |a: usize, b: usize| edges.iter().position(|edge| edge.kind == EdgeKind::Metal1 && ((edge.from == a && edge.to == b) || (edge.from == b && edge.to == a)));
    for (index, diffusion) in frame.diffusions.iter().enumerate() {
        let net = net_index(&diffusion.net)?;
        if diffusion.contacts.is_empty() {
            bail!("the diffusion of net {} at x = {} nm holds no contact", diffusion.net, diffusion.x);
        }
        let vars: Vec<Var> = (0..diffusion.contacts.len()).map(|k| model.new_bool(&format!("c{index}_{k}"))).collect();
        model.bool_or(&vars.iter().map(|var| literal(*var)).collect::<Vec<_>>());
        for (k, contact) in diffusion.contacts.iter().enumerate() {
            for &id in &contact.nodes {
                let held = node_var(id, net).with_context(|| format!("node {id} cannot hold net {}", diffusion.net))?;
                model.implies(literal(vars[k]), literal(held));
            }
            for pair in contact.nodes.windows(2) {
                let edge = column_edge(pair[0], pair[1]).context("contact nodes are not joined by a column edge")?;
                let carried = edge_vars[edge].iter().find(|(n, _)| *n == net).map(|(_, var)| *var).context("a contact's column edge cannot carry its net")?;
                model.implies(literal(vars[k]), literal(carried));
            }
        }
        for first in 0..vars.len() {
            for last in first + 2..vars.len() {
                for middle in first + 1..last {
                    model.bool_or_if(&[literal(vars[first]), literal(vars[last])], &[literal(vars[middle])]);
                }
            }
        }
        for k in 0..vars.len().saturating_sub(1) {
            let (below, above) = (*diffusion.contacts[k].nodes.last().unwrap(), diffusion.contacts[k + 1].nodes[0]);
            if below != above {
                let edge = column_edge(below, above).context("neighbouring contacts are not joined by a column edge")?;
                let carried = edge_vars[edge].iter().find(|(n, _)| *n == net).map(|(_, var)| *var).context("a contact's column edge cannot carry its net")?;
                model.bool_or_if(&[literal(vars[k]), literal(vars[k + 1])], &[literal(carried)]);
            }
        }
        terminals.entry(net).or_default().push(diffusion.contacts.iter().flat_map(|contact| contact.nodes.iter().copied()).collect());
        contact_vars.push(vars);
    }

    // gate contacts: at least one a poly group
    let mut gate_vars: Vec<Vec<Var>> = Vec::new();
    for (index, group) in frame.groups.iter().enumerate() {
        let net = net_index(&group.net)?;
        let mut vars = Vec::new();
        for (k, candidate) in group.candidates.iter().enumerate() {
            let var = model.new_bool(&format!("g{index}_{k}"));
            let held = node_var(candidate.node, net).with_context(|| format!("node {} cannot hold net {}", candidate.node, group.net))?;
            model.implies(literal(var), literal(held));
            vars.push(var);
        }
        model.bool_or(&vars.iter().map(|var| literal(*var)).collect::<Vec<_>>());
        terminals.entry(net).or_default().push(group.candidates.iter().map(|candidate| candidate.node).collect());
        gate_vars.push(vars);
    }

    // pins: a Via1 landing on a Metal2 track for a signal, Metal2 for a bias net
    let mut access_vars = Vec::new();
    for port in signals {
        let net = net_index(port)?;
        if bias.contains(port) {
            let held: Vec<Lit> = nodes.iter().enumerate().filter(|(_, node)| node.place.metal() == 2).filter_map(|(id, _)| node_var(id, net)).map(literal).collect();
            model.bool_or(&held);
            continue;
        }
        let mut any = Vec::new();
        for (index, access) in frame.accesses.iter().enumerate() {
            let Some(held) = node_var(access.node, net) else { continue };
            let var = model.new_bool(&format!("a{index}_{port}"));
            model.implies(literal(var), literal(held));
            access_vars.push((port.clone(), index, var));
            any.push(literal(var));
        }
        model.bool_or(&any);
    }

    // one root a net, on its first terminal; the supplies hang from their rails
    let mut roots: Vec<Vec<Lit>> = vec![vec![]; count];
    for (&net, list) in &terminals {
        if supplies.contains(&net) {
            continue;
        }
        let mut choices = Vec::new();
        for &id in &list[0] {
            let held = node_var(id, net).context("a terminal node cannot hold its net")?;
            let root = model.new_bool(&format!("r{id}_{}", nets[net]));
            model.implies(literal(root), literal(held));
            roots[id].push(literal(root));
            choices.push(literal(root));
        }
        model.exactly_one(&choices);
    }
    for id in 0..count {
        if depth[id].is_none() {
            continue;
        }
        for &(_, var) in &node_vars[id] {
            let mut reasons = roots[id].clone();
            reasons.extend(parents[id].iter().copied());
            model.bool_or_if(&[literal(var)], &reasons);
        }
    }

    // drawn shapes that each net can own
    let mut carriers: Vec<Carrier> = Vec::new();
    for (id, node) in nodes.iter().enumerate() {
        let layer = if node.place.metal() == 2 { Layer::Metal2 } else { Layer::Metal1 };
        carriers.push(Carrier { layer, shape: node.shape, nets: node_vars[id].clone(), ends: vec![id] });
    }
    for (id, edge) in edges.iter().enumerate() {
        match edge.kind {
            EdgeKind::Metal1 => carriers.push(Carrier { layer: Layer::Metal1, shape: edge.shape, nets: edge_vars[id].clone(), ends: vec![edge.from, edge.to] }),
            EdgeKind::Metal2 => carriers.push(Carrier { layer: Layer::Metal2, shape: edge.shape, nets: edge_vars[id].clone(), ends: vec![edge.from, edge.to] }),
            EdgeKind::Via1 => {
                carriers.push(Carrier { layer: Layer::Via1, shape: edge.shape, nets: edge_vars[id].clone(), ends: vec![] });
                carriers.push(Carrier { layer: Layer::Metal1, shape: edge.landing.context("a Via1 has no landing")?, nets: edge_vars[id].clone(), ends: vec![edge.from] });
            }
        }
    }
    for (index, diffusion) in frame.diffusions.iter().enumerate() {
        let net = net_index(&diffusion.net)?;
        for (k, contact) in diffusion.contacts.iter().enumerate() {
            carriers.push(Carrier { layer: Layer::Metal1, shape: contact.metal, nets: vec![(net, contact_vars[index][k])], ends: contact.nodes.clone() });
            carriers.push(Carrier { layer: Layer::Cont, shape: contact.cut, nets: vec![(net, contact_vars[index][k])], ends: vec![] });
        }
    }
    let mut pads: Vec<(usize, usize)> = Vec::new();
    for (index, group) in frame.groups.iter().enumerate() {
        let net = net_index(&group.net)?;
        for (k, candidate) in group.candidates.iter().enumerate() {
            carriers.push(Carrier { layer: Layer::Metal1, shape: candidate.metal, nets: vec![(net, gate_vars[index][k])], ends: vec![candidate.node] });
            carriers.push(Carrier { layer: Layer::Cont, shape: candidate.cut, nets: vec![(net, gate_vars[index][k])], ends: vec![] });
            pads.push((carriers.len(), index));
            carriers.push(Carrier { layer: Layer::Poly, shape: candidate.pad, nets: vec![(net, gate_vars[index][k])], ends: vec![] });
        }
    }
    for (port, index, var) in &access_vars {
        carriers.push(Carrier { layer: Layer::Metal1, shape: frame.accesses[*index].landing, nets: vec![(net_index(port)?, *var)], ends: vec![frame.accesses[*index].node] });
    }
    let group_of: BTreeMap<usize, usize> = pads.into_iter().collect();

    // spacing between carriers
    let space = |layer: Layer, wide: bool| -> Result<i64> {
        Ok(match (layer, wide) {
            (Layer::Metal1, false) => tech.rule("M1.b")?,
            (Layer::Metal1, true) => tech.rule("M1.e")?,
            (Layer::Metal2, false) => tech.rule("M2.b")?,
            (Layer::Metal2, true) => tech.rule("M2.e")?,
            (Layer::Via1, _) => tech.rule("V1.b")?,
            (Layer::Cont, _) => tech.rule("Cnt.b")?,
            (Layer::Poly, _) => tech.rule("Gat.b")?,
        })
    };
    // widths above which the wide-metal space applies, M1.e and M2.e, over a run of 1 um
    let wide_width = |layer: Layer| if layer == Layer::Metal2 { 390 } else { 300 };
    let reach = [Layer::Metal1, Layer::Metal2, Layer::Via1, Layer::Cont, Layer::Poly].iter().map(|&layer| space(layer, true)).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap();
    let too_close = |first: &Carrier, second: &Carrier| -> Result<Option<i64>> {
        let layer = first.layer;
        let gap = first.shape.spacing(&second.shape);
        let run = if first.shape.y1 <= second.shape.y0 || second.shape.y1 <= first.shape.y0 {
            first.shape.x1.min(second.shape.x1) - first.shape.x0.max(second.shape.x0)
        } else {
            first.shape.y1.min(second.shape.y1) - first.shape.y0.max(second.shape.y0)
        };
        let wide = matches!(layer, Layer::Metal1 | Layer::Metal2)
            && (first.shape.width().min(first.shape.height()) > wide_width(layer) || second.shape.width().min(second.shape.height()) > wide_width(layer))
            && run > 1000;
        Ok((gap < space(layer, wide)?).then_some(gap))
    };
    let mut order: Vec<usize> = (0..carriers.len()).collect();
    order.sort_by_key(|&index| (carriers[index].layer, carriers[index].shape.x0, index));

    // Node pairs that may not hold different nets. The carriers of the nodes come first, in node order.
    let mut node_conflicts: BTreeSet<(usize, usize)> = BTreeSet::new();
    for (position, &a) in order.iter().enumerate() {
        if a >= count {
            continue;
        }
        for &b in &order[position + 1..] {
            let (first, second) = (&carriers[a], &carriers[b]);
            if second.layer != first.layer || second.shape.x0 >= first.shape.x1 + reach {
                break;
            }
            if b < count && !first.nets.is_empty() && !second.nets.is_empty() && too_close(first, second)?.is_some() {
                node_conflicts.insert((a.min(b), a.max(b)));
            }
        }
    }
    let implied = |first: &Carrier, second: &Carrier| first.ends.iter().any(|&x| second.ends.iter().any(|&y| node_conflicts.contains(&(x.min(y), x.max(y)))));

    let mut fills_cache: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (position, &a) in order.iter().enumerate() {
        for &b in &order[position + 1..] {
            let (first, second) = (&carriers[a], &carriers[b]);
            if second.layer != first.layer || second.shape.x0 >= first.shape.x1 + reach {
                break;
            }
            // Two shapes that join or cover one node already share its net and touch.
            if first.ends.iter().any(|id| second.ends.contains(id)) {
                continue;
            }
            if first.nets.is_empty() || second.nets.is_empty() {
                continue;
            }
            let layer = first.layer;
            let Some(gap) = too_close(first, second)? else { continue };
            match layer {
                Layer::Via1 | Layer::Cont => {
                    // cuts closer than their space never sit together, whatever their nets
                    let terms: Vec<(Var, i64)> = first.nets.iter().chain(&second.nets).map(|(_, var)| (*var, 1)).collect();
                    model.linear(&terms, 0, 1);
                }
                Layer::Poly => {
                    let same_group = group_of.get(&a) == group_of.get(&b);
                    if !(same_group && gap == 0) {
                        let terms: Vec<(Var, i64)> = first.nets.iter().chain(&second.nets).map(|(_, var)| (*var, 1)).collect();
                        model.linear(&terms, 0, 1);
                    }
                }
                Layer::Metal1 | Layer::Metal2 => {
                    // different nets never touch or come closer than the space, which the nodes at
                    // their ends may already forbid
                    let known = (a >= count || b >= count) && implied(first, second);
                    for &(net, var) in first.nets.iter().filter(|_| !known) {
                        let mut terms = vec![(var, 1)];
                        terms.extend(second.nets.iter().filter(|(n, _)| *n != net).map(|(_, v)| (*v, 1)));
                        if terms.len() > 1 {
                            model.linear(&terms, 0, 1);
                        }
                    }
                    if gap == 0 {
                        continue;
                    }

                    // one net closer than the space leaves a notch unless one of its shapes fills the gap
                    let gap_box = between(&first.shape, &second.shape);
                    let fills = fills_cache.entry((a, b)).or_insert_with(|| {
                        (0..carriers.len()).filter(|&index| index != a && index != b && carriers[index].layer == layer && carriers[index].shape.contains(&gap_box)).collect()
                    });
                    for &(net, var) in &first.nets {
                        let Some(&(_, other)) = second.nets.iter().find(|(n, _)| *n == net) else { continue };
                        let filling: Vec<Lit> = fills.iter().filter_map(|&index| carriers[index].nets.iter().find(|(n, _)| *n == net)).map(|(_, v)| literal(*v)).collect();
                        if filling.is_empty() {
                            model.linear(&[(var, 1), (other, 1)], 0, 1);
                        } else {
                            model.bool_or_if(&[literal(var), literal(other)], &filling);
                        }
                    }
                }
            }
        }
    }

    // least area of each net on each metal: node squares and the parts of wires between their
    // end nodes count whole, less every overlap of two of them that one net holds both of; the
    // landings and contact Metal1 count only what no other shape covers, so the sum never
    // exceeds the drawn area
    let area_unit = UNIT * UNIT;
    let gap_part = |edge: &Edge| -> Option<Rect> {
        let (a, b) = (&nodes[edge.from], &nodes[edge.to]);
        let (low, high) = if (a.x, a.y) <= (b.x, b.y) { (a, b) } else { (b, a) };
        if low.y == high.y {
            (low.shape.x1 < high.shape.x0).then(|| Rect::new(low.shape.x1, edge.shape.y0, high.shape.x0, edge.shape.y1))
        } else {
            (low.shape.y1 < high.shape.y0).then(|| Rect::new(edge.shape.x0, low.shape.y1, edge.shape.x1, high.shape.y0))
        }
    };
    struct Piece {
        metal: usize,
        shape: Rect,
        nets: Vec<(usize, Var)>,
    }
    let mut whole: Vec<Piece> = Vec::new();
    for (id, node) in nodes.iter().enumerate() {
        if !matches!(node.place, Place::Rail(_)) {
            whole.push(Piece { metal: node.place.metal(), shape: node.shape, nets: node_vars[id].clone() });
        }
    }
    for (id, edge) in edges.iter().enumerate() {
        if let (EdgeKind::Metal1 | EdgeKind::Metal2, Some(part)) = (edge.kind, gap_part(edge)) {
            whole.push(Piece { metal: if edge.kind == EdgeKind::Metal2 { 2 } else { 1 }, shape: part, nets: edge_vars[id].clone() });
        }
    }
    let mut extra: Vec<Piece> = Vec::new();
    for (id, edge) in edges.iter().enumerate() {
        if edge.kind == EdgeKind::Via1 {
            extra.push(Piece { metal: 1, shape: edge.landing.context("a Via1 has no landing")?, nets: edge_vars[id].clone() });
        }
    }
    for (port, index, var) in &access_vars {
        extra.push(Piece { metal: 1, shape: frame.accesses[*index].landing, nets: vec![(net_index(port)?, *var)] });
    }
    for (index, diffusion) in frame.diffusions.iter().enumerate() {
        for (k, contact) in diffusion.contacts.iter().enumerate() {
            extra.push(Piece { metal: 1, shape: contact.metal, nets: vec![(net_index(&diffusion.net)?, contact_vars[index][k])] });
        }
    }
    for (index, group) in frame.groups.iter().enumerate() {
        for (k, candidate) in group.candidates.iter().enumerate() {
            extra.push(Piece { metal: 1, shape: candidate.metal, nets: vec![(net_index(&group.net)?, gate_vars[index][k])] });
        }
    }
    let mut terms_of: BTreeMap<(usize, usize), Vec<(Var, i64)>> = BTreeMap::new();
    for piece in &whole {
        for &(net, var) in &piece.nets {
            terms_of.entry((piece.metal, net)).or_default().push((var, piece.shape.area() / area_unit));
        }
    }
    for (index, first) in whole.iter().enumerate() {
        for second in &whole[index + 1..] {
            let overlap = first.shape.intersection(&second.shape).map_or(0, |r| r.area()) / area_unit;
            if first.metal != second.metal || overlap == 0 {
                continue;
            }
            for &(net, one) in &first.nets {
                let Some(&(_, other)) = second.nets.iter().find(|(n, _)| *n == net) else { continue };
                let both = model.new_bool(&format!("o{one}_{other}"));
                model.linear(&[(both, 1), (one, -1), (other, -1)], -1, 1);
                terms_of.entry((first.metal, net)).or_default().push((both, -overlap));
            }
        }
    }
    for (index, piece) in extra.iter().enumerate() {
        let mut area = piece.shape.area();
        for other in whole.iter().filter(|other| other.metal == piece.metal).map(|other| &other.shape).chain(extra.iter().enumerate().filter(|(k, _)| *k != index).map(|(_, other)| &other.shape)) {
            area -= piece.shape.intersection(other).map_or(0, |r| r.area());
        }
        if area > 0 {
            for &(net, var) in &piece.nets {
                terms_of.entry((piece.metal, net)).or_default().push((var, area / area_unit));
            }
        }
    }
    for (metal, rule) in [(1, "M1.d"), (2, "M2.d")] {
        let minimum = tech.rule(rule)? / area_unit;
        for net in 0..nets.len() {
            if supplies.contains(&net) {
                continue;
            }
            let held: Vec<Var> = nodes.iter().enumerate().filter(|(_, node)| node.place.metal() == metal && !matches!(node.place, Place::Rail(_))).filter_map(|(id, _)| node_var(id, net)).collect();
            if held.is_empty() {
                continue;
            }
            let terms = terms_of.remove(&(metal, net)).unwrap_or_default();
            let used = model.new_bool(&format!("m{metal}_{}", nets[net]));
            for var in held {
                model.implies(literal(var), literal(used));
            }
            // Bound the sum by its largest value, because a loose bound weakens CP-SAT's propagation.
            let largest: i64 = terms.iter().map(|(_, area)| area.max(&0)).sum();
            model.linear_if(&[literal(used)], &terms, minimum, largest.max(minimum));
        }
    }

    // objectives: fewest Via1 and Metal2, most diffusion contacts, least wire
    let mut metal2_terms = Vec::new();
    for (id, edge) in edges.iter().enumerate() {
        if edge.kind != EdgeKind::Metal1 {
            metal2_terms.extend(edge_vars[id].iter().map(|(_, var)| (*var, 1)));
        }
    }
    let total: i64 = contact_vars.iter().map(|vars| vars.len() as i64).sum();
    let missing = model.new_int(0, total, "missing_contacts");
    let mut missing_terms = vec![(missing, 1)];
    missing_terms.extend(contact_vars.iter().flatten().map(|var| (*var, 1)));
    model.linear(&missing_terms, total, total);
    let mut wire_terms = Vec::new();
    for (id, edge) in edges.iter().enumerate() {
        let (a, b) = (&nodes[edge.from], &nodes[edge.to]);
        let length = ((a.x - b.x).abs() + (a.y - b.y).abs()) / UNIT;
        wire_terms.extend(edge_vars[id].iter().map(|(_, var)| (*var, length.max(1))));
    }
    // One call takes the first two in order: each Via1 or Metal2 shape weighs more than every
    // contact together, which saves a whole proof of the first objective alone.
    let mut first_terms: Vec<(Var, i64)> = metal2_terms.iter().map(|(var, _)| (*var, total + 1)).collect();
    first_terms.push((missing, 1));
    let objectives = vec![("metal2_then_contacts".to_string(), first_terms), ("wire".to_string(), wire_terms)];
    let split = Split { metal2: metal2_terms, missing };
    let variables = Variables { nodes: node_vars, edges: edge_vars, contacts: contact_vars, gates: gate_vars, accesses: access_vars };
    Ok(RoutingModel { model, nets, variables, objectives, split })
}

/// Solves the routing of a frame.
pub fn route(circuit: &Circuit, signals: &[String], bias: &[String], frame: &Frame, tech: &Tech, solver: &mut Solver, tag: &str) -> Result<Outcome> {
    let routing = model(circuit, signals, bias, frame, tech)?;
    let (response, minima) = solver.minimise_in_turn(&format!("{tag}-route"), &routing.model, &routing.objectives)?;
    match response.status {
        Status::Infeasible => return Ok(Outcome::Unroutable),
        Status::Unknown => return Ok(Outcome::Undecided),
        Status::Optimal | Status::Feasible => {}
    }
    let variables = &routing.variables;
    let nets = &routing.nets;

    // read the routing back
    let mut node_nets = Vec::new();
    for list in &variables.nodes {
        let held: Vec<usize> = list.iter().filter(|(_, var)| response.value(*var) == 1).map(|(net, _)| *net).collect();
        if held.len() > 1 {
            bail!("routing model gave one node {} nets", held.len());
        }
        node_nets.push(held.first().map(|net| nets[*net].clone()));
    }
    let used_edges = variables.edges.iter().map(|list| list.iter().any(|(_, var)| response.value(*var) == 1)).collect();
    let mut contacts = Vec::new();
    for (index, vars) in variables.contacts.iter().enumerate() {
        for (k, var) in vars.iter().enumerate() {
            if response.value(*var) == 1 {
                contacts.push((index, k));
            }
        }
    }
    let mut gate_contacts = Vec::new();
    for (index, vars) in variables.gates.iter().enumerate() {
        for (k, var) in vars.iter().enumerate() {
            if response.value(*var) == 1 {
                gate_contacts.push((index, k));
            }
        }
    }
    let accesses = variables.accesses.iter().filter(|(_, _, var)| response.value(*var) == 1).map(|(port, index, _)| (port.clone(), *index)).collect();
    // report the weighed pair as its two objectives, proven when their call was
    let mut objectives = Vec::new();
    for minimum in &minima {
        let open_bound = if minimum.proven { None } else { Some(minimum.bound) };
        if minimum.name == "metal2_then_contacts" {
            let metal2: i64 = routing.split.metal2.iter().map(|(var, weight)| weight * response.value(*var)).sum();
            let missing = response.value(routing.split.missing);
            for (name, value) in [("metal2", metal2), ("missing_contacts", missing)] {
                objectives.push(Objective { name: name.to_string(), value, proven: minimum.proven, open_bound: None, calls: 1 });
            }
        } else {
            objectives.push(Objective { name: minimum.name.clone(), value: minimum.value, proven: minimum.proven, open_bound, calls: 1 });
        }
    }
    Ok(Outcome::Routed(Routing { node_nets, used_edges, contacts, gate_contacts, accesses, objectives }))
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
    use crate::cpsat::Parameters;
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

    #[test]
    fn contacts_start_inside_the_rail_side_edge() {
        eprintln!("route: contact columns of a 0.85 um NMOS and a 1.12 um PMOS finger");
        let (frame, _) = shared_pair(850, 850);
        let nmos = frame.diffusions.iter().find(|diffusion| diffusion.row == 0).unwrap();
        let centres: Vec<i64> = nmos.contacts.iter().map(|contact| (contact.cut.y0 + contact.cut.y1) / 2).collect();
        assert_eq!(centres, vec![710, 1050]);
        let pmos = frame.diffusions.iter().find(|diffusion| diffusion.row == 1).unwrap();
        let centres: Vec<i64> = pmos.contacts.iter().map(|contact| (contact.cut.y0 + contact.cut.y1) / 2).collect();
        assert_eq!(centres, vec![2390, 2730, 3070]);
    }

    /// Frames two A gates of both rows with a diffusion break between them, the second `apart` nm to the right.
    fn broken_pair(apart: i64) -> Frame {
        let fingers = vec![
            finger(Polarity::Nmos, "A", "Y", "VSS", 740),
            finger(Polarity::Nmos, "A", "Z", "VSS", 740),
            finger(Polarity::Pmos, "A", "Y", "VDD", 1120),
            finger(Polarity::Pmos, "A", "Z", "VDD", 1120),
        ];
        let placed = |finger: usize, x: i64| Placed { finger, x, flipped: false };
        let (first, second) = (445, 445 + apart);
        let placement = Placement { sites: 5, rows: [vec![placed(0, first), placed(1, second)], vec![placed(2, first), placed(3, second)]], objectives: vec![] };
        frame(&fingers, &BTreeSet::new(), &placement, &tech()).unwrap()
    }

    #[test]
    fn bar_spans_a_diffusion_break() {
        eprintln!("route: two A lines 1.02 um and 1.025 um apart across a diffusion break");
        let joined = broken_pair(1020);
        assert_eq!(joined.groups.len(), 1, "{:?}", joined.groups);
        let bar = joined.groups[0].shapes[1];
        assert_eq!((bar.x0, bar.x1, bar.y0, bar.y1), (445, 445 + 1020 + 130, 1550 - 65, 1550 + 65));
        assert!(joined.actives.iter().all(|(_, active)| active.spacing(&bar) >= 70), "{:?}", joined.actives);
        let apart = broken_pair(1025);
        assert_eq!(apart.groups.len(), 2, "{:?}", apart.groups);
    }

    #[test]
    fn metal2_stays_between_the_rail_bands() {
        eprintln!("route: every Metal2 node and edge of a frame between 0.43 and 3.35 um");
        let (frame, _) = shared_pair(850, 740);
        let metal2: Vec<Rect> = frame
            .nodes
            .iter()
            .filter(|node| node.place.metal() == 2)
            .map(|node| node.shape)
            .chain(frame.edges.iter().filter(|edge| edge.kind == EdgeKind::Metal2).map(|edge| edge.shape))
            .collect();
        assert!(!metal2.is_empty());
        assert!(metal2.iter().all(|shape| shape.y0 >= 430 && shape.y1 <= 3350), "{metal2:?}");
    }

    /// A grid of Metal1 nodes at the given columns and heights, with Metal2 over the listed columns.
    fn grid_frame(xs: &[i64], ys: &[i64], metal2_columns: &[usize]) -> (Frame, Vec<Vec<usize>>) {
        grid_of(xs, ys, metal2_columns, 160)
    }

    /// The same with nodes of the given height, so that one node can meet M1.d alone.
    fn grid_of(xs: &[i64], ys: &[i64], metal2_columns: &[usize], height: i64) -> (Frame, Vec<Vec<usize>>) {
        let width = xs.last().unwrap() + 1000;
        let wire = 160;
        let mut nodes = vec![
            Node { place: Place::Rail(0), x: width / 2, y: -2000, shape: Rect::new(0, -2220, width, -1780), track: false },
            Node { place: Place::Rail(1), x: width / 2, y: 9000, shape: Rect::new(0, 8780, width, 9220), track: false },
        ];
        let mut grid = Vec::new();
        for &x in xs {
            let mut column = Vec::new();
            for (track, &y) in ys.iter().enumerate() {
                column.push(nodes.len());
                nodes.push(Node { place: Place::Metal1(track), x, y, shape: Rect::centred(x, y, wire, height), track: true });
            }
            grid.push(column);
        }
        let mut edges = Vec::new();
        for pair in grid.windows(2) {
            for (&a, &b) in pair[0].iter().zip(&pair[1]) {
                edges.push(Edge { from: a, to: b, shape: Rect::new(nodes[a].x, nodes[a].y - 80, nodes[b].x, nodes[b].y + 80), kind: EdgeKind::Metal1, landing: None });
            }
        }
        for column in &grid {
            for pair in column.windows(2) {
                let (a, b) = (pair[0], pair[1]);
                edges.push(Edge { from: a, to: b, shape: Rect::new(nodes[a].x - 80, nodes[a].y, nodes[a].x + 80, nodes[b].y), kind: EdgeKind::Metal1, landing: None });
            }
        }
        for &column in metal2_columns {
            let mut previous: Option<usize> = None;
            for &below in &grid[column] {
                let (x, y) = (nodes[below].x, nodes[below].y);
                let above = nodes.len();
                nodes.push(Node { place: Place::Metal2(0), x, y, shape: Rect::centred(x, y, 200, 290), track: true });
                edges.push(Edge { from: below, to: above, shape: Rect::centred(x, y, 190, 190), kind: EdgeKind::Via1, landing: Some(Rect::centred(x, y, 290, 210)) });
                if let Some(lower) = previous {
                    edges.push(Edge { from: lower, to: above, shape: Rect::new(x - 100, nodes[lower].y, x + 100, y), kind: EdgeKind::Metal2, landing: None });
                }
                previous = Some(above);
            }
        }
        let frame = Frame { width, nodes, edges, diffusions: vec![], groups: vec![], actives: vec![], accesses: vec![] };
        (frame, grid)
    }

    /// Makes a node a one-contact terminal of a net.
    fn terminal(frame: &mut Frame, node: usize, net: &str) {
        let (x, y) = (frame.nodes[node].x, frame.nodes[node].y);
        let contact = Contact { cut: Rect::centred(x, y, 160, 160), metal: frame.nodes[node].shape, nodes: vec![node] };
        frame.diffusions.push(Diffusion { row: 0, x, net: net.into(), bottom: y - 200, top: y + 200, contacts: vec![contact] });
    }

    fn two_nets() -> Circuit {
        Circuit { name: "pair".into(), ports: vec!["P".into(), "Q".into(), "VDD".into(), "VSS".into()], devices: vec![] }
    }

    fn solve(frame: &Frame, tag: &str) -> Status {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let pin = crate::cpsat::pinned_version(&std::fs::read_to_string(root.join("requirements.txt")).unwrap()).unwrap();
        let work = std::env::temp_dir().join(format!("egret-route-{}-{tag}", std::process::id()));
        let parameters = Parameters { seed: 1, workers: 1, deterministic_limit: 10.0 };
        let mut solver = Solver::new(&root.join(".venv/bin/python"), &root.join("tools/cpsat_solve.py"), &pin, parameters, &work).unwrap();
        let routing = model(&two_nets(), &[], &[], frame, &tech()).unwrap();
        let (response, _) = solver.minimise_in_turn(tag, routing.model(), &routing.objectives).unwrap();
        std::fs::remove_dir_all(&work).unwrap();
        eprintln!("  {tag}: {:?}", response.status);
        response.status
    }

    #[test]
    fn routing_query_gives_one_answer_under_load() {
        let cores = std::thread::available_parallelism().map_or(2, |count| count.get());
        eprintln!("route: the routing model of egret_inv_x1 at its placement, {} solves at once", 3 * cores);
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let (recipe, schematic) = crate::recipe::Recipe::load(&root.join("cells/egret_inv_x1.toml")).unwrap();
        let circuit = crate::spice::parse(&std::fs::read_to_string(schematic).unwrap()).unwrap();
        let fingers = crate::place::fold(&circuit, &recipe, &tech()).unwrap();
        let placed = |finger: usize| Placed { finger, x: 655, flipped: false };
        let rows = if fingers[0].polarity == Polarity::Nmos { [vec![placed(0)], vec![placed(1)]] } else { [vec![placed(1)], vec![placed(0)]] };
        let placement = Placement { sites: 3, rows, objectives: vec![] };
        let frame = frame(&fingers, &BTreeSet::new(), &placement, &tech()).unwrap();
        let signals = vec!["A".to_string(), "Y".to_string()];
        let routing = std::sync::Arc::new(model(&circuit, &signals, &[], &frame, &tech()).unwrap());
        let pin = crate::cpsat::pinned_version(&std::fs::read_to_string(root.join("requirements.txt")).unwrap()).unwrap();
        let tech = tech();
        let parameters = Parameters { seed: tech.model.cpsat_seed, workers: tech.model.cpsat_workers, deterministic_limit: tech.model.cpsat_deterministic_limit };
        let runs: Vec<_> = (0..3 * cores)
            .map(|index| {
                let (routing, pin) = (routing.clone(), pin.clone());
                std::thread::spawn(move || {
                    let work = std::env::temp_dir().join(format!("egret-route-{}-load{index}", std::process::id()));
                    let mut solver = Solver::new(&root.join(".venv/bin/python"), &root.join("tools/cpsat_solve.py"), &pin, parameters, &work).unwrap();
                    let (response, minima) = solver.minimise_in_turn("load", routing.model(), &routing.objectives).unwrap();
                    std::fs::remove_dir_all(&work).unwrap();
                    (response.values, minima.iter().map(|minimum| (minimum.value, minimum.proven)).collect::<Vec<_>>())
                })
            })
            .collect();
        let answers: Vec<_> = runs.into_iter().map(|run| run.join().unwrap()).collect();
        eprintln!("  objectives {:?}", answers[0].1);
        assert!(!answers[0].0.is_empty());
        assert!(answers.iter().all(|answer| *answer == answers[0]), "the solves gave different answers");
    }

    #[test]
    fn crossing_nets_need_metal2() {
        eprintln!("route: P across the middle column, Q along it, with and without Metal2");
        let (mut frame, grid) = grid_frame(&[600, 1200, 1800], &[1000, 1600, 2200], &[1]);
        terminal(&mut frame, grid[0][1], "P");
        terminal(&mut frame, grid[2][1], "P");
        terminal(&mut frame, grid[1][0], "Q");
        terminal(&mut frame, grid[1][2], "Q");
        assert_eq!(solve(&frame.without_metal2(), "crossing-metal1"), Status::Infeasible);
        assert_eq!(solve(&frame, "crossing-metal2"), Status::Optimal);
    }

    #[test]
    fn different_nets_keep_m1_b() {
        eprintln!("route: two 0.16 by 0.6 um nodes of different nets 180 nm and 175 nm apart");
        for (distance, expected) in [(340, Status::Optimal), (335, Status::Infeasible)] {
            let (mut frame, grid) = grid_of(&[600, 600 + distance], &[1000], &[], 600);
            terminal(&mut frame, grid[0][0], "P");
            terminal(&mut frame, grid[1][0], "Q");
            assert_eq!(solve(&frame, &format!("space-{distance}")), expected, "{} nm apart", distance - 160);
        }
    }
}
