// Layout assembly

use crate::geom::{CellView, Label, Pin, PinUse, Rect};
use crate::lef;
use crate::recipe::Recipe;
use crate::route::{Frame, Place, Routing};
use crate::spice::Circuit;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Draws the template, devices and routing of one cell.
pub fn draw(circuit: &Circuit, recipe: &Recipe, tech: &Tech, frame: &Frame, routing: &Routing) -> Result<CellView> {
    let t = &tech.template;
    let rows = &tech.rows;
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
    let channel_y = (rows.channel_bottom + rows.channel_top) / 2;
    for (group_index, node) in &routing.gate_contacts {
        let (_, pad) = frame.groups[*group_index].candidates.iter().find(|(id, _)| id == node).unwrap();
        add("GatPoly", *pad, &mut shapes);
        add("Cont", Rect::centred(frame.nodes[*node].x, channel_y, contact, contact), &mut shapes);
    }
    for diffusion in &frame.diffusions {
        for id in &diffusion.nodes {
            if routing.node_nets[*id].as_deref() == Some(diffusion.net.as_str()) {
                add("Cont", Rect::centred(frame.nodes[*id].x, frame.nodes[*id].y, contact, contact), &mut shapes);
            }
        }
    }

    // Metal1 by net
    let mut metal: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    metal.entry("VSS".into()).or_default().push(frame.nodes[0].shape);
    metal.entry("VDD".into()).or_default().push(frame.nodes[1].shape);
    for (id, node) in frame.nodes.iter().enumerate() {
        if let (Some(net), false) = (&routing.node_nets[id], matches!(node.place, Place::Rail(_))) {
            metal.entry(net.clone()).or_default().push(node.shape);
        }
    }
    for (id, edge) in frame.edges.iter().enumerate() {
        if routing.used_edges[id] {
            let net = routing.node_nets[edge.from].clone().unwrap();
            metal.entry(net).or_default().push(edge.shape);
        }
    }
    for rects in metal.values() {
        for shape in rects {
            add("Metal1", *shape, &mut shapes);
        }
    }

    // pins, labels and obstructions
    for port in &circuit.ports {
        let role = recipe.role(port)?;
        let Some(rects) = metal.get(port) else { bail!("port {port} has no metal") };
        let (label_x, label_y) = match role.pin_use {
            PinUse::Ground => (width / 2, 0),
            PinUse::Power => (width / 2, t.row_height),
            _ => {
                let access = frame.nodes.iter().enumerate().find(|(id, node)| node.track && routing.node_nets[*id].as_deref() == Some(port.as_str()));
                let Some((_, node)) = access else { bail!("port {port} has no access point on a Metal2 track") };
                (node.x, node.y)
            }
        };
        let pin_rects: Vec<Rect> = match role.pin_use {
            PinUse::Ground | PinUse::Power => vec![rects[0]],
            _ => rects.clone(),
        };
        for shape in &pin_rects {
            add("Metal1_pin", *shape, &mut shapes);
        }
        view.labels.push(Label { text: port.clone(), layer: tech.layer("Metal1_text"), x: label_x, y: label_y });
        let merged = lef::pin_rects(rects, tech.rule("M1.a")?).with_context(|| format!("pin {port}"))?;
        view.pins.push(Pin { name: port.clone(), direction: role.direction, pin_use: role.pin_use, lef_layer: "Metal1".into(), rects: merged });
    }
    for (net, rects) in &metal {
        if !circuit.ports.contains(net) {
            view.obstructions.extend(rects.iter().map(|shape| ("Metal1".to_string(), *shape)));
        }
    }
    view.shapes = shapes;
    Ok(view)
}
