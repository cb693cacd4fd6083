// Layout assembly

use crate::geom::{CellView, Label, Pin, PinUse, Rect};
use crate::lef;
use crate::recipe::Recipe;
use crate::route::{EdgeKind, Frame, Place, Routing};
use crate::spice::Circuit;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Draws the template, devices and routing of one cell.
pub fn draw(circuit: &Circuit, recipe: &Recipe, tech: &Tech, frame: &Frame, routing: &Routing) -> Result<CellView> {
    let t = &tech.template;
    let width = frame.width;
    let contact = tech.rule("Cnt.a")?;
    let mut view = CellView { name: circuit.name.clone(), width, height: t.row_height, ..Default::default() };
    let add = |layer: &str, shape: Rect, shapes: &mut Vec<_>| shapes.push((tech.layer(layer), shape));
    let mut shapes = Vec::new();

    // boundary, wells and implants
    add("prBoundary", Rect::new(0, 0, width, t.row_height), &mut shapes);
    add("NWell", Rect::new(-t.nwell_overhang, t.nwell.0, width + t.nwell_overhang, t.nwell.1), &mut shapes);
    add("pSD", Rect::new(-t.psd_overhang, t.psd.0, width + t.psd_overhang, t.psd.1), &mut shapes);

    // taps under the rails
    add("Activ", Rect::new(0, t.substrate_tap.0, width, t.substrate_tap.1), &mut shapes);
    add("pSD", Rect::new(-t.psd_overhang, t.substrate_tap_psd.0, width + t.psd_overhang, t.substrate_tap_psd.1), &mut shapes);
    add("Activ", Rect::new(0, t.well_tap.0, width, t.well_tap.1), &mut shapes);
    let mut x = t.tap_contact_offset;
    while x < width {
        add("Cont", Rect::centred(x, 0, contact, contact), &mut shapes);
        add("Cont", Rect::centred(x, t.row_height, contact, contact), &mut shapes);
        x += t.tap_contact_pitch;
    }

    // devices
    for (_, active) in &frame.actives {
        add("Activ", *active, &mut shapes);
    }
    for group in &frame.groups {
        for shape in &group.shapes {
            add("GatPoly", *shape, &mut shapes);
        }
    }
    // The rails come first in their nets, because a supply pin is drawn on its rail alone.
    let mut metal: [BTreeMap<String, Vec<Rect>>; 2] = [BTreeMap::new(), BTreeMap::new()];
    metal[0].entry("VSS".into()).or_default().push(frame.nodes[0].shape);
    metal[0].entry("VDD".into()).or_default().push(frame.nodes[1].shape);
    for &(group_index, candidate_index) in &routing.gate_contacts {
        let group = &frame.groups[group_index];
        let candidate = &group.candidates[candidate_index];
        add("GatPoly", candidate.pad, &mut shapes);
        add("Cont", candidate.cut, &mut shapes);
        metal[0].entry(group.net.clone()).or_default().push(candidate.metal);
    }
    for &(diffusion_index, contact_index) in &routing.contacts {
        let diffusion = &frame.diffusions[diffusion_index];
        let contact = &diffusion.contacts[contact_index];
        add("Cont", contact.cut, &mut shapes);
        metal[0].entry(diffusion.net.clone()).or_default().push(contact.metal);
    }
    for (port, index) in &routing.accesses {
        metal[0].entry(port.clone()).or_default().push(frame.accesses[*index].landing);
    }

    // Metal1 and Metal2 by net, and the Via1 cuts between them
    for (id, node) in frame.nodes.iter().enumerate() {
        if let (Some(net), false) = (&routing.node_nets[id], matches!(node.place, Place::Rail(_))) {
            metal[node.place.metal() - 1].entry(net.clone()).or_default().push(node.shape);
        }
    }
    let via = tech.rule("V1.a")?;
    for (id, edge) in frame.edges.iter().enumerate() {
        if !routing.used_edges[id] {
            continue;
        }
        let net = routing.node_nets[edge.from].clone().unwrap();
        match edge.kind {
            EdgeKind::Metal1 => metal[0].entry(net).or_default().push(edge.shape),
            EdgeKind::Metal2 => metal[1].entry(net).or_default().push(edge.shape),
            EdgeKind::Via1 => {
                add("Via1", Rect::centred(frame.nodes[edge.to].x, frame.nodes[edge.to].y, via, via), &mut shapes);
                metal[0].entry(net).or_default().push(edge.landing.context("a Via1 has no landing")?);
            }
        }
    }
    for (layer, by_net) in ["Metal1", "Metal2"].iter().zip(&metal) {
        for rects in by_net.values() {
            for shape in rects {
                add(layer, *shape, &mut shapes);
            }
        }
    }

    // pins, labels and obstructions: a bias pin is its Metal2, any other signal its Metal1
    for port in &circuit.ports {
        let role = recipe.role(port)?;
        let is_bias = recipe.is_bias(port);
        let level = if is_bias { 1 } else { 0 };
        let (layer, width_rule) = if is_bias { ("Metal2", "M2.a") } else { ("Metal1", "M1.a") };
        let Some(rects) = metal[level].get(port) else { bail!("port {port} has no {layer}") };
        let (label_x, label_y) = match role.pin_use {
            PinUse::Ground => (width / 2, 0),
            PinUse::Power => (width / 2, t.row_height),
            _ if is_bias => {
                let access = frame.nodes.iter().enumerate().find(|(id, node)| node.place.metal() == 2 && routing.node_nets[*id].as_deref() == Some(port.as_str()));
                let Some((_, node)) = access else { bail!("bias port {port} has no Metal2") };
                (node.x, node.y)
            }
            _ => {
                let Some((_, index)) = routing.accesses.iter().find(|(name, _)| name == port) else { bail!("port {port} has no access point on a Metal2 track") };
                let node = &frame.nodes[frame.accesses[*index].node];
                (node.x, node.y)
            }
        };
        let pin_rects: Vec<Rect> = match role.pin_use {
            PinUse::Ground | PinUse::Power => vec![rects[0]],
            _ => rects.clone(),
        };
        for shape in &pin_rects {
            add(&format!("{layer}_pin"), *shape, &mut shapes);
        }
        view.labels.push(Label { text: port.clone(), layer: tech.layer(&format!("{layer}_text")), x: label_x, y: label_y });
        let merged = lef::pin_rects(rects, tech.rule(width_rule)?).with_context(|| format!("pin {port}"))?;
        view.pins.push(Pin { name: port.clone(), direction: role.direction, pin_use: role.pin_use, lef_layer: layer.to_string(), rects: merged });
    }
    for (layer, by_net) in ["Metal1", "Metal2"].iter().zip(&metal) {
        for (net, rects) in by_net {
            let is_pin = circuit.ports.contains(net) && (*layer == "Metal2") == recipe.is_bias(net);
            if !is_pin {
                view.obstructions.extend(rects.iter().map(|shape| (layer.to_string(), *shape)));
            }
        }
    }
    view.shapes = shapes;
    Ok(view)
}
