//! Geometry core

use std::fmt;

/// Manufacturing grid in database units (1 nm).
pub const GRID: i64 = 5;

/// Converts micrometres to database units, snapping to the nearest nanometre.
pub fn nm(micrometres: f64) -> i64 {
    (micrometres * 1000.0).round() as i64
}

/// Rounds a length up to the grid.
pub fn grid_up(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Rounds a length down to the grid.
pub fn grid_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

pub fn on_grid(value: i64) -> bool {
    value.rem_euclid(GRID) == 0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }

    pub fn shifted(self, dx: i64, dy: i64) -> Self {
        Point::new(self.x + dx, self.y + dy)
    }

    /// The point mirrored about y = 0.
    pub fn mirrored_x(self) -> Self {
        Point::new(self.x, -self.y)
    }
}

/// Axis-aligned rectangle, lower-left inclusive corner first.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Builds a rectangle from any two opposite corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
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

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grows every side by `margin` (shrinks for a negative margin).
    pub fn grown(&self, margin: i64) -> Rect {
        Rect::new(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)
    }

    pub fn grown_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// True when the two share area; touching edges do not count.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// Euclidean edge-to-edge distance, zero where the rectangles touch or overlap.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    /// The parts of this rectangle outside `hole`: up to four rectangles, none when the hole covers it.
    pub fn without(&self, hole: &Rect) -> Vec<Rect> {
        if !self.overlaps(hole) {
            return vec![*self];
        }
        let (low, high) = (self.y0.max(hole.y0), self.y1.min(hole.y1));
        let pieces = [
            Rect::new(self.x0, self.y0, self.x1, low),
            Rect::new(self.x0, high, self.x1, self.y1),
            Rect::new(self.x0, low, self.x0.max(hole.x0), high),
            Rect::new(self.x1.min(hole.x1), low, self.x1, high),
        ];
        pieces.into_iter().filter(|piece| piece.area() > 0).collect()
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|&v| on_grid(v))
    }

    pub fn points(&self) -> Vec<Point> {
        vec![
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    /// The rectangle mirrored about y = 0.
    pub fn mirrored_x(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn transformed(&self, placement: &Placement) -> Rect {
        let a = placement.apply(Point::new(self.x0, self.y0));
        let b = placement.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}; {:.3}, {:.3}) um",
            self.x0 as f64 / 1000.0,
            self.y0 as f64 / 1000.0,
            self.x1 as f64 / 1000.0,
            self.y1 as f64 / 1000.0
        )
    }
}

/// Simple polygon without holes, vertices in order.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    pub fn new(points: Vec<Point>) -> Self {
        Polygon { points }
    }

    /// Twice the signed area, positive for counter-clockwise order.
    pub fn doubled_area(&self) -> i64 {
        let count = self.points.len();
        (0..count)
            .map(|i| {
                let a = self.points[i];
                let b = self.points[(i + 1) % count];
                a.x * b.y - b.x * a.y
            })
            .sum()
    }

    pub fn bbox(&self) -> Rect {
        let xs = self.points.iter().map(|p| p.x);
        let ys = self.points.iter().map(|p| p.y);
        Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
    }

    /// True when every edge is horizontal or vertical.
    pub fn is_manhattan(&self) -> bool {
        let count = self.points.len();
        (0..count).all(|i| {
            let a = self.points[i];
            let b = self.points[(i + 1) % count];
            a.x == b.x || a.y == b.y
        })
    }

    pub fn transformed(&self, placement: &Placement) -> Polygon {
        Polygon::new(self.points.iter().map(|&p| placement.apply(p)).collect())
    }

    /// The polygon mirrored about y = 0, its vertices reversed so that it keeps its winding.
    pub fn mirrored_x(&self) -> Polygon {
        Polygon::new(self.points.iter().rev().map(|p| p.mirrored_x()).collect())
    }
}

/// Orientation and offset of a placed instance, as in GDS (mirror about x, then rotate, then move).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    pub origin: Point,
    pub mirror_x: bool,
    /// Counter-clockwise rotation in quarter turns.
    pub quarter_turns: u8,
}

impl Placement {
    pub fn at(x: i64, y: i64) -> Self {
        Placement { origin: Point::new(x, y), mirror_x: false, quarter_turns: 0 }
    }

    /// The placement that puts a cell where this one puts it, mirrored about y = 0.
    pub fn mirrored_x(&self) -> Placement {
        Placement { origin: self.origin.mirrored_x(), mirror_x: !self.mirror_x, quarter_turns: (4 - self.quarter_turns % 4) % 4 }
    }

    pub fn apply(&self, point: Point) -> Point {
        let mirrored = if self.mirror_x { Point::new(point.x, -point.y) } else { point };
        let turned = match self.quarter_turns % 4 {
            0 => mirrored,
            1 => Point::new(-mirrored.y, mirrored.x),
            2 => Point::new(-mirrored.x, -mirrored.y),
            _ => Point::new(mirrored.y, -mirrored.x),
        };
        turned.shifted(self.origin.x, self.origin.y)
    }
}

/// Square cuts of `size` centred in `area`, at the array spacing where the array is large.
pub fn cut_array(area: Rect, size: i64, space: i64, array_space: i64, array_count: i64) -> Vec<Rect> {
    let fit = |length: i64, gap: i64| ((length + gap) / (size + gap)).max(0);
    let (mut columns, mut rows) = (fit(area.width(), space), fit(area.height(), space));
    let mut gap = space;
    if columns >= array_count && rows >= array_count {
        gap = array_space;
        columns = fit(area.width(), gap);
        rows = fit(area.height(), gap);
    }
    let used = |count: i64| count * size + (count - 1).max(0) * gap;
    let x_start = area.x0 + grid_down((area.width() - used(columns)) / 2);
    let y_start = area.y0 + grid_down((area.height() - used(rows)) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let x = x_start + column * (size + gap);
            let y = y_start + row * (size + gap);
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}
