// Rectangles in nanometres

use serde::Serialize;

/// Axis-aligned box, integer nanometres, x0 < x1 and y0 < y1
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        assert!(x0 < x1 && y0 < y1, "empty rectangle {x0} {y0} {x1} {y1}");
        Rect { x0, y0, x1, y1 }
    }

    /// Square of side `side` centred on (x, y)
    pub fn centred(x: i64, y: i64, side: i64) -> Rect {
        Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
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

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % grid == 0)
    }
}

/// Bounding box of a non-empty set of rectangles
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| match acc {
        None => Some(*r),
        Some(b) => Some(b.union(r)),
    })
}

/// Centres of `count` equal pieces at `pitch`, centred in [lo, hi]
pub fn centred_row(lo: i64, hi: i64, count: i64, pitch: i64) -> Vec<i64> {
    let span = (count - 1) * pitch;
    let first = lo + (hi - lo - span) / 2;
    (0..count).map(|i| first + i * pitch).collect()
}
