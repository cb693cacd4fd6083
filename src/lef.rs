// LEF writer

use crate::geom::{CellView, Direction, PinUse, Rect};
use anyhow::{bail, Result};
use std::fmt::Write;

fn um(value: i64) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" { "0".to_string() } else { text }
}

fn rect(out: &mut String, shape: &Rect) {
    writeln!(out, "        RECT {} {} {} {} ;", um(shape.x0), um(shape.y0), um(shape.x1), um(shape.y1)).unwrap();
}

/// Covers the union of a pin's rectangles exactly with rectangles no narrower than the layer's width rule.
///
/// Strips cut along one axis can be narrower than the wires where two wires join at an offset, so the
/// cover is taken from the maximal rectangles of the union. Every rectangle inside the union lies in a
/// maximal one at least as wide, so metal that no wide maximal rectangle reaches breaks the width rule.
pub fn pin_rects(rects: &[Rect], min_width: i64) -> Result<Vec<Rect>> {
    if rects.is_empty() {
        bail!("the pin has no shapes");
    }
    if min_width <= 0 {
        bail!("a minimum width of {min_width} nm cannot be kept");
    }
    if let Some(empty) = rects.iter().find(|shape| shape.area() == 0) {
        bail!("the pin has an empty shape {empty:?}");
    }

    // cells of the union between every pair of neighbouring edges
    let mut xs: Vec<i64> = rects.iter().flat_map(|shape| [shape.x0, shape.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|shape| [shape.y0, shape.y1]).collect();
    for edges in [&mut xs, &mut ys] {
        edges.sort();
        edges.dedup();
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let inside = |column: usize, row: usize| {
        let cell = Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]);
        rects.iter().any(|shape| shape.contains(&cell))
    };
    let filled: Vec<Vec<bool>> = (0..columns).map(|column| (0..rows).map(|row| inside(column, row)).collect()).collect();

    // maximal rectangles at least min_width on both sides
    let mut candidates: Vec<(usize, usize, usize, usize)> = Vec::new();
    for bottom in 0..rows {
        let mut open = vec![true; columns];
        for top in bottom..rows {
            for column in 0..columns {
                open[column] &= filled[column][top];
            }
            let mut column = 0;
            while column < columns {
                if !open[column] {
                    column += 1;
                    continue;
                }
                let left = column;
                while column < columns && open[column] {
                    column += 1;
                }
                let right = column - 1;
                let grows_down = bottom > 0 && (left..=right).all(|c| filled[c][bottom - 1]);
                let grows_up = top + 1 < rows && (left..=right).all(|c| filled[c][top + 1]);
                let wide = xs[right + 1] - xs[left] >= min_width && ys[top + 1] - ys[bottom] >= min_width;
                if !grows_down && !grows_up && wide {
                    candidates.push((left, right, bottom, top));
                }
            }
        }
    }

    // greedy cover by the most uncovered area, then drop rectangles that others cover
    let area = |column: usize, row: usize| (xs[column + 1] - xs[column]) * (ys[row + 1] - ys[row]);
    let mut covered = vec![vec![0usize; rows]; columns];
    let mut chosen: Vec<(usize, usize, usize, usize)> = Vec::new();
    loop {
        let mut best: Option<(i64, usize)> = None;
        for (index, &(left, right, bottom, top)) in candidates.iter().enumerate() {
            let cells = (left..=right).flat_map(|c| (bottom..=top).map(move |r| (c, r)));
            let gained: i64 = cells.filter(|&(c, r)| covered[c][r] == 0).map(|(c, r)| area(c, r)).sum();
            if gained > 0 && best.map_or(true, |(most, _)| gained > most) {
                best = Some((gained, index));
            }
        }
        let Some((_, index)) = best else { break };
        let (left, right, bottom, top) = candidates[index];
        for column in left..=right {
            for row in bottom..=top {
                covered[column][row] += 1;
            }
        }
        chosen.push(candidates[index]);
    }
    for column in 0..columns {
        for row in 0..rows {
            if filled[column][row] && covered[column][row] == 0 {
                let cell = Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]);
                bail!(
                    "the metal at {} {} {} {} lies in no rectangle of the pin at least {} um wide",
                    um(cell.x0),
                    um(cell.y0),
                    um(cell.x1),
                    um(cell.y1),
                    um(min_width)
                );
            }
        }
    }
    let mut kept = Vec::new();
    for &(left, right, bottom, top) in chosen.iter().rev() {
        let shared = (left..=right).all(|c| (bottom..=top).all(|r| covered[c][r] > 1));
        if shared {
            for column in left..=right {
                for row in bottom..=top {
                    covered[column][row] -= 1;
                }
            }
        } else {
            kept.push(Rect::new(xs[left], ys[bottom], xs[right + 1], ys[top + 1]));
        }
    }
    kept.sort();
    Ok(kept)
}

/// Writes the abstract of one row cell.
pub fn write(cell: &CellView, site: &str) -> String {
    let mut out = String::new();
    writeln!(out, "# {} generated by egret gen from cells/{}.spice and cells/{}.toml", cell.name, cell.name, cell.name).unwrap();
    writeln!(out, "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n").unwrap();
    writeln!(out, "MACRO {}", cell.name).unwrap();
    writeln!(out, "  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {} 0 0 ;", cell.name).unwrap();
    writeln!(out, "  SIZE {} BY {} ;\n  SYMMETRY X Y ;\n  SITE {site} ;", um(cell.width), um(cell.height)).unwrap();
    for pin in &cell.pins {
        writeln!(out, "  PIN {}", pin.name).unwrap();
        let direction = match pin.direction {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        };
        let usage = match pin.pin_use {
            PinUse::Signal => "SIGNAL",
            PinUse::Analog => "ANALOG",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        };
        writeln!(out, "    DIRECTION {direction} ;\n    USE {usage} ;").unwrap();
        if matches!(pin.pin_use, PinUse::Power | PinUse::Ground) {
            writeln!(out, "    SHAPE ABUTMENT ;").unwrap();
        }
        writeln!(out, "    PORT\n      LAYER {} ;", pin.lef_layer).unwrap();
        let mut rects = pin.rects.clone();
        rects.sort();
        rects.dedup();
        for shape in &rects {
            rect(&mut out, shape);
        }
        writeln!(out, "    END\n  END {}", pin.name).unwrap();
    }
    if !cell.obstructions.is_empty() {
        writeln!(out, "  OBS").unwrap();
        let mut obstructions = cell.obstructions.clone();
        obstructions.sort();
        obstructions.dedup();
        let mut layer = String::new();
        for (name, shape) in &obstructions {
            if *name != layer {
                writeln!(out, "    LAYER {name} ;").unwrap();
                layer = name.clone();
            }
            rect(&mut out, shape);
        }
        writeln!(out, "  END").unwrap();
    }
    writeln!(out, "END {}\n\nEND LIBRARY", cell.name).unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::union_area;

    const M1_A: i64 = 160;

    fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    /// Merges in both input orders and checks the cover against the union.
    fn merged(input: &[Rect]) -> Vec<Rect> {
        let output = pin_rects(input, M1_A).unwrap();
        let reversed: Vec<Rect> = input.iter().rev().copied().collect();
        assert_eq!(pin_rects(&reversed, M1_A).unwrap(), output);
        let both: Vec<Rect> = input.iter().chain(&output).copied().collect();
        assert_eq!(union_area(&output), union_area(input), "{output:?} misses part of the pin");
        assert_eq!(union_area(&both), union_area(input), "{output:?} reaches past the pin");
        for shape in &output {
            assert!(shape.width() >= M1_A && shape.height() >= M1_A, "{shape:?} is narrower than M1.a");
        }
        output
    }

    #[test]
    fn single_rectangle_stays() {
        assert_eq!(merged(&[rect(0, 0, 300, 160)]), [rect(0, 0, 300, 160)]);
    }

    #[test]
    fn overlapping_rectangles_merge() {
        assert_eq!(merged(&[rect(0, 0, 500, 160), rect(300, 0, 800, 160)]), [rect(0, 0, 800, 160)]);
        let (first, second) = (rect(0, 0, 300, 300), rect(200, 100, 600, 400));
        assert_eq!(merged(&[first, second]), [first, second]);
    }

    #[test]
    fn l_shape_keeps_both_legs() {
        let output = merged(&[rect(0, 0, 160, 900), rect(0, 840, 1000, 1000)]);
        assert_eq!(output, [rect(0, 0, 160, 1000), rect(0, 840, 1000, 1000)]);
    }

    #[test]
    fn t_shape_keeps_the_stem_through_the_bar() {
        let output = merged(&[rect(0, 0, 1000, 160), rect(420, 160, 580, 1000)]);
        assert_eq!(output, [rect(0, 0, 1000, 160), rect(420, 0, 580, 1000)]);
    }

    #[test]
    fn notch_stays_open() {
        let output = merged(&[rect(0, 0, 600, 160), rect(0, 0, 160, 600), rect(440, 0, 600, 600)]);
        assert_eq!(output, [rect(0, 0, 160, 600), rect(0, 0, 600, 160), rect(440, 0, 600, 600)]);
    }

    #[test]
    fn offset_join_avoids_thin_strips() {
        let (wire, strap) = (rect(0, 0, 160, 1000), rect(100, 900, 1000, 1060));
        assert_eq!(merged(&[wire, strap]), [wire, strap]);
    }

    #[test]
    fn generated_pin_with_slivers_merges() {
        let pin = [rect(335, 1000, 595, 1160), rect(360, 1080, 570, 1685), rect(360, 1535, 570, 1835), rect(375, 1535, 585, 1835), rect(465, 1535, 480, 1835)];
        assert_eq!(merged(&pin), [rect(335, 1000, 595, 1160), rect(360, 1000, 570, 1835), rect(360, 1535, 585, 1835)]);
    }

    #[test]
    fn metal_under_the_width_rule_fails() {
        assert!(pin_rects(&[rect(0, 0, 160, 1000)], M1_A).is_ok());
        assert!(pin_rects(&[rect(0, 0, 155, 1000)], M1_A).is_err());
        let error = pin_rects(&[rect(0, 0, 160, 1000), rect(160, 0, 1000, 155)], M1_A).unwrap_err().to_string();
        assert!(error.contains("0.16 0 1 0.155"), "{error}");
    }

    #[test]
    fn missing_or_empty_shapes_fail() {
        assert!(pin_rects(&[], M1_A).is_err());
        assert!(pin_rects(&[rect(0, 0, 300, 300), rect(400, 0, 400, 300)], M1_A).is_err());
        assert!(pin_rects(&[rect(0, 0, 300, 300)], 0).is_err());
    }

    #[test]
    fn lengths_print_in_um() {
        assert_eq!(um(1440), "1.44");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(0), "0");
        assert_eq!(um(3780), "3.78");
        assert_eq!(um(1535), "1.535");
    }
}
