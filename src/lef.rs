// LEF writer

use crate::geom::{CellView, Direction, PinUse, Rect};
use std::fmt::Write;

fn um(value: i64) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" { "0".to_string() } else { text }
}

fn rect(out: &mut String, shape: &Rect) {
    writeln!(out, "        RECT {} {} {} {} ;", um(shape.x0), um(shape.y0), um(shape.x1), um(shape.y1)).unwrap();
}

/// Writes the abstract of one row cell.
pub fn write(cell: &CellView, site: &str) -> String {
    let mut out = String::new();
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

    #[test]
    fn lengths_print_in_um() {
        assert_eq!(um(1440), "1.44");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(0), "0");
        assert_eq!(um(3780), "3.78");
        assert_eq!(um(1535), "1.535");
    }
}
