// Leaf cells

// Every leaf is drawn here from rectangles and the kit's rule values. No kit
// cell, standard cell or PCell is placed or copied. Local coordinates put the
// lower left corner of a device's Activ at the origin.

use super::geom::Rect;
use super::rules::*;
use serde::Serialize;
use std::ops::Range;

/// Terminal of a leaf that a shape belongs to
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Terminal {
    Drain,
    Gate,
    Source,
    Body,
}

/// One drawn rectangle of a leaf, tagged with its terminal where it conducts
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub terminal: Option<Terminal>,
}

impl Shape {
    fn new(layer: Layer, rect: Rect, terminal: Option<Terminal>) -> Shape {
        Shape { layer, rect, terminal }
    }
}

/// Activ edge to first gate
pub const OUTER_DIFFUSION: i64 = CNT_C + CNT_A + CNT_F;

/// Gate to gate, across one contacted source or drain
pub const INNER_DIFFUSION: i64 = 2 * CNT_F + CNT_A;

// Gate bar below the Activ, with its contacts
const BAR_GAP: i64 = 200;
const BAR_HEIGHT: i64 = CNT_A + 2 * CNT_D;
const CONTACT_PITCH: i64 = CNT_A + CNT_B;
const PAD_LENGTH: i64 = ceil_grid(M1_D / BAR_HEIGHT + 1);

/// Width of the Metal1 strip on each source or drain, wide enough to land Via1
pub const STRIP_WIDTH: i64 = V1_A + 2 * V1_C;

/// Narrowest finger that holds one contacted source and drain
pub const MIN_FINGER_WIDTH: i64 = CNT_A + 2 * CNT_C;

// Keep the fixed pieces inside the rules they rely on
const _: () = assert!(MIN_FINGER_WIDTH >= ACT_A);
const _: () = assert!(STRIP_WIDTH >= M1_A && STRIP_WIDTH < M1_E_WIDTH);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - STRIP_WIDTH >= M1_B);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - V1_A >= V1_B);
const _: () = assert!(BAR_GAP >= GAT_D && BAR_GAP + CNT_D >= CNT_E);
const _: () = assert!(BAR_GAP + CNT_D - M1_C1 >= M1_B);

// Keep the two gate bars and pads of a shared drain apart, one gate pitch away
const _: () = assert!(PAD_LENGTH >= BAR_HEIGHT);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - BAR_HEIGHT - GRID >= GAT_B);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - PAD_LENGTH - GRID >= M1_B);

// Halve a shared drain's area in whole square nanometres
const _: () = assert!(INNER_DIFFUSION % 2 == 0);

/// Size that a device refused
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SizeField {
    Width,
    Length,
    Fingers,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SizeError {
    pub field: SizeField,
    pub message: String,
}

/// NMOS finger device: `fingers` gates of length `l`, each `finger_w` wide
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub struct Nmos {
    pub finger_w: i64,
    pub l: i64,
    pub fingers: i64,
}

impl Nmos {
    /// Check a device against the grid and the kit's minimum sizes
    pub fn new(finger_w: i64, l: i64, fingers: i64) -> Result<Nmos, SizeError> {
        let refuse = |field, message| Err(SizeError { field, message });
        if fingers < 1 {
            return refuse(SizeField::Fingers, format!("finger count {fingers} must be 1 or more"));
        }
        if l % GRID != 0 {
            return refuse(SizeField::Length, format!("gate length {l} nm is off the {GRID} nm grid"));
        }
        if finger_w % GRID != 0 {
            return refuse(SizeField::Width, format!("finger width {finger_w} nm is off the {GRID} nm grid"));
        }
        if l < GAT_A1 {
            return refuse(SizeField::Length, format!("gate length {l} nm is below Gat.a1 ({GAT_A1} nm)"));
        }
        if finger_w < MIN_FINGER_WIDTH {
            return refuse(
                SizeField::Width,
                format!("finger width {finger_w} nm is below {MIN_FINGER_WIDTH} nm, the least that holds a contact (Cnt.a, Cnt.c)"),
            );
        }
        Ok(Nmos { finger_w, l, fingers })
    }

    pub fn total_w(&self) -> i64 {
        self.finger_w * self.fingers
    }

    pub fn activ(&self) -> Rect {
        let width = 2 * OUTER_DIFFUSION + self.fingers * self.l + (self.fingers - 1) * INNER_DIFFUSION;
        Rect::new(0, 0, width, self.finger_w)
    }

    /// Gate i over the Activ, from the gate bar to the end cap
    pub fn gate(&self, i: i64) -> Rect {
        let x0 = OUTER_DIFFUSION + i * (self.l + INNER_DIFFUSION);
        Rect::new(x0, -BAR_GAP, x0 + self.l, self.finger_w + GAT_C)
    }

    /// Contact column of source or drain j, counted from the left
    fn diffusion_contact_x(&self, j: i64) -> i64 {
        if j == 0 {
            CNT_C
        } else {
            self.gate(j - 1).x1 + CNT_F
        }
    }

    /// Source for even j, drain for odd j
    pub fn diffusion_terminal(j: i64) -> Terminal {
        if j % 2 == 0 { Terminal::Source } else { Terminal::Drain }
    }

    fn diffusion_contacts_y(&self) -> Vec<i64> {
        let count = (self.finger_w - 2 * CNT_C - CNT_A) / CONTACT_PITCH + 1;
        contact_row(0, self.finger_w, count)
    }

    /// Metal1 strip of source or drain j, at least M1.d in area
    pub fn strip(&self, j: i64) -> Rect {
        let rows = self.diffusion_contacts_y();
        let centre = self.diffusion_contact_x(j) + CNT_A / 2;
        let y0 = rows[0] - M1_C1;
        let y1 = (rows[rows.len() - 1] + CNT_A + M1_C1).max(y0 + ceil_grid(M1_D / STRIP_WIDTH + 1));
        Rect::new(centre - STRIP_WIDTH / 2, y0, centre + STRIP_WIDTH / 2, y1)
    }

    /// Activ of source or drain j, between its gates or a gate and the edge
    pub fn diffusion(&self, j: i64) -> Rect {
        let activ = self.activ();
        let x0 = if j == 0 { activ.x0 } else { self.gate(j - 1).x1 };
        let x1 = if j == self.fingers { activ.x1 } else { self.gate(j).x0 };
        Rect::new(x0, activ.y0, x1, activ.y1)
    }

    /// Gate bar joining a run of gates below the Activ
    fn bar(&self, gates: Range<i64>) -> Rect {
        let (mut x0, mut x1) = (self.gate(gates.start).x0, self.gate(gates.end - 1).x1);
        if x1 - x0 < BAR_HEIGHT {
            let centre = (x0 + x1) / 2;
            x0 = floor_grid(centre - BAR_HEIGHT / 2);
            x1 = x0 + BAR_HEIGHT;
        }
        Rect::new(x0, -BAR_GAP - BAR_HEIGHT, x1, -BAR_GAP)
    }

    fn bar_contacts_x(bar: Rect) -> Vec<i64> {
        let count = (bar.width() - 2 * CNT_D - CNT_A) / CONTACT_PITCH + 1;
        contact_row(bar.x0, bar.x1, count)
    }

    /// Metal1 pad over a gate bar, where the gate is routed from
    fn pad(bar: Rect) -> Rect {
        let xs = Nmos::bar_contacts_x(bar);
        let x0 = xs[0] - CNT_D;
        let x1 = (xs[xs.len() - 1] + CNT_A + CNT_D).max(x0 + PAD_LENGTH);
        Rect::new(x0, bar.y0, x1, bar.y1)
    }

    /// Metal1 pad over the gate bar, where the gate is routed from
    pub fn gate_pad(&self) -> Rect {
        Nmos::pad(self.bar(0..self.fingers))
    }

    /// A run of gates with their own bar, contacts and pad
    fn gate_shapes(&self, gates: Range<i64>) -> Vec<Shape> {
        let gate = Some(Terminal::Gate);
        let mut shapes: Vec<Shape> = gates.clone().map(|i| Shape::new(Layer::GatPoly, self.gate(i), gate)).collect();
        let bar = self.bar(gates);
        shapes.push(Shape::new(Layer::GatPoly, bar, gate));
        for x in Nmos::bar_contacts_x(bar) {
            let y = bar.y0 + CNT_D;
            shapes.push(Shape::new(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), gate));
        }
        shapes.push(Shape::new(Layer::Metal1, Nmos::pad(bar), gate));
        shapes
    }

    /// Contacts and Metal1 strip of source or drain j
    fn strip_shapes(&self, j: i64, terminal: Terminal) -> Vec<Shape> {
        let x = self.diffusion_contact_x(j);
        let mut shapes: Vec<Shape> = self
            .diffusion_contacts_y()
            .into_iter()
            .map(|y| Shape::new(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), Some(terminal)))
            .collect();
        shapes.push(Shape::new(Layer::Metal1, self.strip(j), Some(terminal)));
        shapes
    }

    pub fn shapes(&self) -> Vec<Shape> {
        let mut shapes = vec![Shape::new(Layer::Activ, self.activ(), None)];
        shapes.extend(self.gate_shapes(0..self.fingers));
        for j in 0..=self.fingers {
            shapes.extend(self.strip_shapes(j, Nmos::diffusion_terminal(j)));
        }
        shapes
    }
}

/// One of the two devices of a shared drain
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Side {
    Left,
    Right,
}

/// Source and drain diffusion of one device, in square nanometres and nanometres
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize)]
pub struct Junctions {
    pub source_area: i64,
    pub drain_area: i64,
    pub source_perimeter: i64,
    pub drain_perimeter: i64,
}

/// Two equal devices in one Activ, on either side of the drain they share
///
/// The left device's gates come first, then the shared drain strip, then the
/// right device's gates, so one finger each draws [source | gate | drain | gate
/// | source]. An even finger count puts drains at both ends. Each device has
/// its own gate bar and pad below the Activ.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub struct SharedDrain {
    pub device: Nmos,
}

impl SharedDrain {
    pub fn new(device: Nmos) -> SharedDrain {
        SharedDrain { device }
    }

    /// Both devices as one finger row
    fn row(&self) -> Nmos {
        Nmos { fingers: 2 * self.device.fingers, ..self.device }
    }

    /// Index of the shared drain strip
    fn middle(&self) -> i64 {
        self.device.fingers
    }

    pub fn activ(&self) -> Rect {
        self.row().activ()
    }

    /// Gate i of the row, counted from the left over both devices
    pub fn gate(&self, i: i64) -> Rect {
        self.row().gate(i)
    }

    /// Drain where an even number of strips lies between it and the middle
    pub fn diffusion_terminal(&self, j: i64) -> Terminal {
        if (j - self.middle()) % 2 == 0 { Terminal::Drain } else { Terminal::Source }
    }

    /// Gates of one side, counted over the row
    fn gates(&self, side: Side) -> Range<i64> {
        match side {
            Side::Left => 0..self.middle(),
            Side::Right => self.middle()..2 * self.middle(),
        }
    }

    /// Strips one side draws: the left side takes the shared drain
    pub fn strips(&self, side: Side) -> Vec<i64> {
        match side {
            Side::Left => (0..=self.middle()).collect(),
            Side::Right => (self.middle() + 1..=2 * self.middle()).collect(),
        }
    }

    pub fn strip(&self, j: i64) -> Rect {
        self.row().strip(j)
    }

    pub fn gate_pad(&self, side: Side) -> Rect {
        Nmos::pad(self.row().bar(self.gates(side)))
    }

    /// Shapes of one side; the Activ goes with the left side
    pub fn shapes(&self, side: Side) -> Vec<Shape> {
        let row = self.row();
        let mut shapes = Vec::new();
        if side == Side::Left {
            shapes.push(Shape::new(Layer::Activ, row.activ(), None));
        }
        shapes.extend(row.gate_shapes(self.gates(side)));
        for j in self.strips(side) {
            shapes.extend(row.strip_shapes(j, self.diffusion_terminal(j)));
        }
        shapes
    }

    /// Areas and perimeters of one side's source and drain, as the kit model counts them
    ///
    /// Every strip counts its whole rectangle, gate edges included, and each
    /// device takes half of the shared drain.
    pub fn junctions(&self, side: Side) -> Junctions {
        let row = self.row();
        let gates = self.gates(side);
        let mut junctions = Junctions::default();
        for j in gates.start..=gates.end {
            let diffusion = row.diffusion(j);
            let (mut area, mut perimeter) = (diffusion.area(), 2 * (diffusion.width() + diffusion.height()));
            if j == self.middle() {
                area /= 2;
                perimeter /= 2;
            }
            match self.diffusion_terminal(j) {
                Terminal::Drain => {
                    junctions.drain_area += area;
                    junctions.drain_perimeter += perimeter;
                }
                _ => {
                    junctions.source_area += area;
                    junctions.source_perimeter += perimeter;
                }
            }
        }
        junctions
    }
}

/// Substrate tie: p+ Activ with a row or grid of contacts and Metal1 over them
///
/// `end_margin` keeps contacts further from the two ends of the long side, so
/// that ties can abut into a ring without contacts closer than Cnt.b.
pub fn substrate_tie(activ: Rect, end_margin: i64) -> Vec<Shape> {
    let body = Some(Terminal::Body);
    let mut shapes = vec![
        Shape::new(Layer::Activ, activ, body),
        Shape::new(Layer::PSd, activ.grown(PSD_C1), None),
    ];
    let (mx, my) = if activ.width() >= activ.height() {
        (CNT_C + end_margin, CNT_C)
    } else {
        (CNT_C, CNT_C + end_margin)
    };
    let columns = (activ.width() - 2 * mx - CNT_A) / CONTACT_PITCH + 1;
    let rows = (activ.height() - 2 * my - CNT_A) / CONTACT_PITCH + 1;
    let xs = contact_row(activ.x0, activ.x1, columns);
    let ys = contact_row(activ.y0, activ.y1, rows);
    for &x in &xs {
        for &y in &ys {
            shapes.push(Shape::new(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), body));
        }
    }
    let metal = Rect::new(
        xs[0] - M1_C1,
        ys[0] - M1_C1,
        xs[xs.len() - 1] + CNT_A + M1_C1,
        ys[ys.len() - 1] + CNT_A + M1_C1,
    );
    shapes.push(Shape::new(Layer::Metal1, metal, body));
    shapes
}

/// Width of the guard ring's Activ, one contact with its enclosure
pub const RING_WIDTH: i64 = CNT_A + 2 * CNT_C;

/// p+ guard ring around `inner`, built from four abutting substrate ties
pub fn guard_ring(inner: Rect) -> Vec<Shape> {
    let w = RING_WIDTH;
    let outer = inner.grown(w);
    let sides = [
        (Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), 0),
        (Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), 0),
        (Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), CNT_B - CNT_C),
        (Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), CNT_B - CNT_C),
    ];
    let mut shapes: Vec<Shape> = sides.into_iter().flat_map(|(activ, margin)| substrate_tie(activ, margin)).collect();

    // close the Metal1 ring over the corners
    let (o, i) = (outer.grown(-(CNT_C - M1_C1)), inner.grown(CNT_C - M1_C1));
    let metal = [
        Rect::new(o.x0, o.y0, o.x1, i.y0),
        Rect::new(o.x0, i.y1, o.x1, o.y1),
        Rect::new(o.x0, o.y0, i.x0, o.y1),
        Rect::new(i.x1, o.y0, o.x1, o.y1),
    ];
    shapes.extend(metal.into_iter().map(|r| Shape::new(Layer::Metal1, r, Some(Terminal::Body))));
    shapes
}

/// Lower edges of `count` contacts at the contact pitch, centred in [lo, hi]
fn contact_row(lo: i64, hi: i64, count: i64) -> Vec<i64> {
    let span = count * CNT_A + (count - 1) * CNT_B;
    let first = lo + floor_grid((hi - lo - span) / 2);
    (0..count).map(|i| first + i * CONTACT_PITCH).collect()
}

pub const fn floor_grid(v: i64) -> i64 {
    v - v.rem_euclid(GRID)
}

pub const fn ceil_grid(v: i64) -> i64 {
    floor_grid(v + GRID - 1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn drawn_length_and_width_are_exact() {
        for (w, l, nf) in [(2000, 130, 4), (2500, 500, 2), (300, 130, 1), (1005, 135, 3)] {
            println!("device w {w} l {l} nf {nf}");
            let device = Nmos::new(w, l, nf).unwrap();
            let activ = device.activ();
            let gates: Vec<Rect> = (0..nf).map(|i| device.gate(i)).collect();
            for gate in &gates {
                assert_eq!(gate.width(), l);
                assert!(gate.y0 < activ.y0 && gate.y1 > activ.y1);
            }
            assert_eq!(activ.height(), w);
            assert_eq!(device.total_w(), w * nf);
            for shape in device.shapes() {
                assert!(shape.rect.on_grid(GRID), "{shape:?} off grid");
            }
        }
    }

    #[test]
    fn sizes_off_grid_or_below_minimum_are_refused() {
        for (w, l, nf, says) in [
            (2002, 130, 2, "off the 5 nm grid"),
            (2000, 133, 2, "off the 5 nm grid"),
            (2000, 125, 2, "Gat.a1"),
            (295, 130, 2, "holds a contact"),
            (2000, 130, 0, "1 or more"),
        ] {
            let err = Nmos::new(w, l, nf).unwrap_err().message;
            println!("w {w} l {l} nf {nf}: {err}");
            assert!(err.contains(says), "{err}");
        }
        assert!(Nmos::new(300, 130, 1).is_ok());
    }

    #[test]
    fn contacts_keep_their_rules() {
        let device = Nmos::new(2000, 130, 4).unwrap();
        let activ = device.activ();
        let contacts: Vec<Rect> = device
            .shapes()
            .into_iter()
            .filter(|s| s.layer == Layer::Cont && s.terminal != Some(Terminal::Gate))
            .map(|s| s.rect)
            .collect();
        for c in &contacts {
            assert!(activ.grown(-CNT_C).contains(c), "Cnt.c at {c:?}");
            for i in 0..4 {
                let g = device.gate(i);
                assert!(c.x1 + CNT_F <= g.x0 || g.x1 + CNT_F <= c.x0, "Cnt.f at {c:?}");
            }
        }
        for (i, a) in contacts.iter().enumerate() {
            for b in &contacts[i + 1..] {
                let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(gap >= CNT_B, "Cnt.b between {a:?} and {b:?}");
            }
        }
    }

    #[test]
    fn shared_drain_keeps_its_gates_apart() {
        for (w, l, nf) in [(2530, 130, 1), (1265, 130, 2), (1000, 135, 3), (2000, 500, 1)] {
            let pair = SharedDrain::new(Nmos::new(w, l, nf).unwrap());
            let shapes = |side| pair.shapes(side);
            let (left, right) = (shapes(Side::Left), shapes(Side::Right));
            println!("shared drain w {w} l {l} nf {nf}: {} and {} shapes", left.len(), right.len());

            // check one Activ and the drain strip between the two sides' gates
            let activs = left.iter().chain(&right).filter(|s| s.layer == Layer::Activ).count();
            assert_eq!(activs, 1);
            let middle = pair.strip(nf);
            assert_eq!(pair.diffusion_terminal(nf), Terminal::Drain);
            assert!(pair.gate(nf - 1).x1 < middle.x0 && middle.x1 < pair.gate(nf).x0);

            // check the bars and pads of the two gates
            let bar = |shapes: &[Shape]| {
                shapes.iter().filter(|s| s.layer == Layer::GatPoly && s.rect.y1 <= 0).map(|s| s.rect).next().unwrap()
            };
            let (left_pad, right_pad) = (pair.gate_pad(Side::Left), pair.gate_pad(Side::Right));
            assert!(bar(&right).x0 - bar(&left).x1 >= GAT_B, "Gat.b between bars");
            assert!(right_pad.x0 - left_pad.x1 >= M1_B, "M1.b between pads");
            assert!(left_pad.area() >= M1_D && right_pad.area() >= M1_D, "M1.d");
            for shape in left.iter().chain(&right) {
                assert!(shape.rect.on_grid(GRID), "{shape:?} off grid");
            }

            // count every source and drain once, the shared drain half each
            let (a, b) = (pair.junctions(Side::Left), pair.junctions(Side::Right));
            let gates = 2 * nf * l * w;
            assert_eq!(a.source_area + a.drain_area + b.source_area + b.drain_area, pair.activ().area() - gates);
            assert_eq!((a.drain_area, a.source_area), (b.drain_area, b.source_area));
        }
    }

    #[test]
    fn ring_contacts_keep_their_spacing() {
        let ring = guard_ring(Rect::new(0, 0, 5000, 3000));
        let contacts: Vec<Rect> = ring.iter().filter(|s| s.layer == Layer::Cont).map(|s| s.rect).collect();
        assert!(contacts.len() > 20);
        for (i, a) in contacts.iter().enumerate() {
            for b in &contacts[i + 1..] {
                let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(gap >= CNT_B, "Cnt.b between {a:?} and {b:?}");
            }
        }
    }
}
