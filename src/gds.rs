// GDSII writer

use crate::geom::CellView;

const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const STRING: u16 = 0x1906;
const TEXTTYPE: u16 = 0x1602;

// Dates are fixed so that two builds of one source give equal files.
const DATE: [i16; 12] = [2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0];

/// Writes one cell as a GDSII stream with a 1 nm database unit.
pub fn write(cell: &CellView) -> Vec<u8> {
    let mut out = Vec::new();
    record(&mut out, HEADER, &600i16.to_be_bytes());
    record(&mut out, BGNLIB, &shorts(&DATE));
    record(&mut out, LIBNAME, &text(&format!("{}.DB", cell.name)));
    let mut units = real8(1e-3).to_vec();
    units.extend(real8(1e-9));
    record(&mut out, UNITS, &units);
    record(&mut out, BGNSTR, &shorts(&DATE));
    record(&mut out, STRNAME, &text(&cell.name));

    // shapes in a fixed order
    let mut shapes = cell.shapes.clone();
    shapes.sort();
    shapes.dedup();
    for (layer, rect) in &shapes {
        record(&mut out, BOUNDARY, &[]);
        record(&mut out, LAYER, &(layer.layer as i16).to_be_bytes());
        record(&mut out, DATATYPE, &(layer.datatype as i16).to_be_bytes());
        let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
        let mut xy = Vec::new();
        for (x, y) in points {
            xy.extend((x as i32).to_be_bytes());
            xy.extend((y as i32).to_be_bytes());
        }
        record(&mut out, XY, &xy);
        record(&mut out, ENDEL, &[]);
    }
    for label in &cell.labels {
        record(&mut out, TEXT, &[]);
        record(&mut out, LAYER, &(label.layer.layer as i16).to_be_bytes());
        record(&mut out, TEXTTYPE, &(label.layer.datatype as i16).to_be_bytes());
        let mut xy = (label.x as i32).to_be_bytes().to_vec();
        xy.extend((label.y as i32).to_be_bytes());
        record(&mut out, XY, &xy);
        record(&mut out, STRING, &text(&label.text));
        record(&mut out, ENDEL, &[]);
    }
    record(&mut out, ENDSTR, &[]);
    record(&mut out, ENDLIB, &[]);
    out
}

fn record(out: &mut Vec<u8>, kind: u16, data: &[u8]) {
    out.extend(((data.len() + 4) as u16).to_be_bytes());
    out.extend(kind.to_be_bytes());
    out.extend(data);
}

fn shorts(values: &[i16]) -> Vec<u8> {
    values.iter().flat_map(|value| value.to_be_bytes()).collect()
}

fn text(value: &str) -> Vec<u8> {
    let mut bytes = value.as_bytes().to_vec();
    if bytes.len() % 2 == 1 {
        bytes.push(0);
    }
    bytes
}

/// GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
fn real8(value: f64) -> [u8; 8] {
    if value == 0.0 {
        return [0; 8];
    }
    let sign = if value < 0.0 { 0x80u8 } else { 0 };
    let mut mantissa = value.abs();
    let mut exponent = 64i32;
    while mantissa >= 1.0 {
        mantissa /= 16.0;
        exponent += 1;
    }
    while mantissa < 1.0 / 16.0 {
        mantissa *= 16.0;
        exponent -= 1;
    }
    let bits = (mantissa * 2f64.powi(56)).round() as u64;
    let mut bytes = [0u8; 8];
    bytes[0] = sign | exponent as u8;
    bytes[1..].copy_from_slice(&bits.to_be_bytes()[1..]);
    bytes
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units_encode_as_the_standard_bytes() {
        assert_eq!(real8(1e-3), [0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54]);
    }
}
