// Shapes and cell views

/// Rectangle in nanometres, lower left (x0, y0) to upper right (x1, y1).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Euclidean-free spacing as DRC tools measure rectilinear rectangles: 0 when they touch or overlap.
    pub fn spacing(&self, other: &Rect) -> i64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        if dx == 0 {
            dy
        } else if dy == 0 {
            dx
        } else {
            // corner to corner, rounded up so that a check never passes short
            ((dx * dx + dy * dy) as f64).sqrt().ceil() as i64
        }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        if self.overlaps(other) {
            Some(Rect::new(self.x0.max(other.x0), self.y0.max(other.y0), self.x1.min(other.x1), self.y1.min(other.y1)))
        } else {
            None
        }
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }
}

/// Area of the union of rectangles, by coordinate compression.
#[cfg(test)]
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for pair in xs.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        let mut spans: Vec<(i64, i64)> =
            rects.iter().filter(|r| r.x0 <= left && r.x1 >= right).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut reach = i64::MIN;
        for (y0, y1) in spans {
            let start = y0.max(reach);
            if y1 > start {
                covered += y1 - start;
            }
            reach = reach.max(y1);
        }
        area += covered * (right - left);
    }
    area
}

/// GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: u16,
    pub datatype: u16,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum PinUse {
    Signal,
    Analog,
    Power,
    Ground,
}

/// A port as LEF shows it: its metal on one routing layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub pin_use: PinUse,
    pub lef_layer: String,
    pub rects: Vec<Rect>,
}

/// Everything that the GDS and LEF writers need of one cell.
#[derive(Clone, Debug, Default)]
pub struct CellView {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<(String, Rect)>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_area_counts_overlap_once() {
        let rects = [Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)];
        assert_eq!(union_area(&rects), 175);
    }

    #[test]
    fn spacing_is_zero_when_touching() {
        assert_eq!(Rect::new(0, 0, 10, 10).spacing(&Rect::new(10, 0, 20, 10)), 0);
        assert_eq!(Rect::new(0, 0, 10, 10).spacing(&Rect::new(0, 30, 10, 40)), 20);
        assert_eq!(Rect::new(0, 0, 10, 10).spacing(&Rect::new(13, 14, 20, 20)), 5);
    }
}
