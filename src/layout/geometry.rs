// ----------------------------------------------------------------------------
// geometry.rs      rectangles, labels and cells in nm
// ----------------------------------------------------------------------------

use crate::kit::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    // overlapping or sharing an edge or a corner
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

// parts of r outside cut
pub fn subtract(r: &Rect, cut: &Rect) -> Vec<Rect> {
    if !r.overlaps(cut) {
        return vec![*r];
    }
    let mut parts = Vec::new();
    if cut.x0 > r.x0 {
        parts.push(Rect::new(r.x0, r.y0, cut.x0, r.y1));
    }
    if cut.x1 < r.x1 {
        parts.push(Rect::new(cut.x1, r.y0, r.x1, r.y1));
    }
    let (x0, x1) = (r.x0.max(cut.x0), r.x1.min(cut.x1));
    if cut.y0 > r.y0 {
        parts.push(Rect::new(x0, r.y0, x1, cut.y0));
    }
    if cut.y1 < r.y1 {
        parts.push(Rect::new(x0, cut.y1, x1, r.y1));
    }
    parts
}

#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub boundary: Rect,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            shapes: Vec::new(),
            pins: Vec::new(),
            boundary: Rect::new(0, 0, 0, 0),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Cell {
        let mut out = self.clone();
        out.shapes.iter_mut().for_each(|s| s.rect = s.rect.moved(dx, dy));
        out.pins.iter_mut().for_each(|p| p.rect = p.rect.moved(dx, dy));
        out.boundary = self.boundary.moved(dx, dy);
        out
    }

    // mirrored top to bottom within its own boundary
    pub fn flipped(&self) -> Cell {
        let (y0, y1) = (self.boundary.y0, self.boundary.y1);
        let turn = |r: &Rect| Rect::new(r.x0, y0 + y1 - r.y1, r.x1, y0 + y1 - r.y0);
        let mut out = self.clone();
        out.shapes.iter_mut().for_each(|s| s.rect = turn(&s.rect));
        out.pins.iter_mut().for_each(|p| p.rect = turn(&p.rect));
        out
    }

    pub fn area_um2(&self) -> f64 {
        self.boundary.width() as f64 * self.boundary.height() as f64 * 1e-6
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> Cell {
        let mut cell = Cell::new("case");
        cell.boundary = Rect::new(100, 200, 1100, 3200);
        cell.add(Layer::Met2, Rect::new(100, 400, 600, 800));
        cell.pin("A", Layer::Met2, Rect::new(100, 400, 300, 800));
        cell
    }

    #[test]
    fn turning_over_mirrors_within_the_boundary() {
        let turned = case().flipped();
        assert_eq!(turned.boundary, case().boundary);
        assert_eq!(turned.shapes[0].rect, Rect::new(100, 2600, 600, 3000));
        assert_eq!(turned.pins[0].rect, Rect::new(100, 2600, 300, 3000));
        assert_eq!(turned.flipped().shapes[0].rect, case().shapes[0].rect);
    }

    #[test]
    fn moving_takes_shapes_pins_and_boundary() {
        let moved = case().moved(-100, 50);
        assert_eq!(moved.boundary, Rect::new(0, 250, 1000, 3250));
        assert_eq!(moved.shapes[0].rect, Rect::new(0, 450, 500, 850));
        assert_eq!(moved.pins[0].rect, Rect::new(0, 450, 200, 850));
    }

    #[test]
    fn touching_counts_edges_and_corners() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(a.touches(&Rect::new(100, 0, 200, 100)) && !a.overlaps(&Rect::new(100, 0, 200, 100)));
        assert!(a.touches(&Rect::new(100, 100, 200, 200)));
        assert!(!a.touches(&Rect::new(105, 0, 200, 100)));
        assert!(!Rect::new(105, 0, 200, 100).touches(&a));
    }
}
