use crate::tech::layers::{self, Layer};

/// Axis-aligned rectangle in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(cx: i32, cy: i32, width: i32, height: i32) -> Rect {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx + width - width / 2,
            cy + height - height / 2,
        )
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() as i64 * self.height() as i64
    }

    pub fn grow(&self, by: i32) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i32, dy: i32) -> Rect {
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

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn centre(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

/// Flat geometry of one cell.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Drawing {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Drawing {
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Pin shape and label of a port on a metal shape.
    pub fn pin(&mut self, metal: Layer, rect: Rect, name: &str) {
        let pin = layers::pin_of(metal).expect("pins are drawn on Metal1 or Metal2");
        self.rect(metal, rect);
        self.rect(pin, rect);
        let (x, y) = rect.centre();
        self.labels.push(Label {
            layer: pin,
            text: name.to_string(),
            x,
            y,
        });
    }

    /// Pin shape and label on a piece of metal drawn elsewhere.
    pub fn label(&mut self, metal: Layer, rect: Rect, name: &str) {
        let pin = layers::pin_of(metal).expect("pins are drawn on Metal1 or Metal2");
        self.rect(pin, rect);
        let (x, y) = rect.centre();
        self.labels.push(Label {
            layer: pin,
            text: name.to_string(),
            x,
            y,
        });
    }

    /// A wire through axis-aligned vertices, each piece reaching half the width past its vertices
    /// so that corners close. Returns the length along the vertices.
    pub fn path(&mut self, layer: Layer, width: i32, points: &[(i32, i32)]) -> i64 {
        let half = width / 2;
        let mut length = 0;
        for pair in points.windows(2) {
            let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
            assert!(x0 == x1 || y0 == y1, "a path piece is not axis-aligned");
            if (x0, y0) == (x1, y1) {
                continue;
            }
            self.rect(layer, Rect::new(x0, y0, x1, y1).grow(half));
            length += ((x1 - x0).abs() + (y1 - y0).abs()) as i64;
        }
        length
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn translate(&mut self, dx: i32, dy: i32) {
        for s in &mut self.shapes {
            s.rect = Rect::new(
                s.rect.x0 + dx,
                s.rect.y0 + dy,
                s.rect.x1 + dx,
                s.rect.y1 + dy,
            );
        }
        for l in &mut self.labels {
            l.x += dx;
            l.y += dy;
        }
    }
}

/// Positions of a row of `count` cuts of `size` at `space`, centred in `[from, to]`.
pub fn cut_row(from: i32, to: i32, size: i32, space: i32) -> Vec<i32> {
    let room = to - from;
    if room < size {
        return Vec::new();
    }
    let count = ((room + space) / (size + space)) as usize;
    let used = count as i32 * size + (count as i32 - 1) * space;
    let start = from + snap_down((room - used) / 2);
    (0..count)
        .map(|i| start + i as i32 * (size + space))
        .collect()
}

pub fn snap_down(v: i32) -> i32 {
    v.div_euclid(crate::tech::rules::GRID) * crate::tech::rules::GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_row_fits_and_centres() {
        assert_eq!(cut_row(0, 160, 160, 180), vec![0]);
        assert_eq!(cut_row(0, 155, 160, 180), Vec::<i32>::new());
        assert_eq!(cut_row(0, 500, 160, 180), vec![0, 340]);
        assert_eq!(cut_row(0, 499, 160, 180), vec![165]);
    }

    #[test]
    fn rect_intersection_either_order() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, -5, 20, 5);
        assert_eq!(a.intersection(&b), Some(Rect::new(5, 0, 10, 5)));
        assert_eq!(b.intersection(&a), Some(Rect::new(5, 0, 10, 5)));
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None);
    }
}
