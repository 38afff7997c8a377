// Leaf cells

// Every leaf is drawn here from rectangles and the kit's rule values. No kit
// cell, standard cell or PCell is placed or copied. Local coordinates put the
// lower left corner of a device's Activ at the origin.

use super::geom::Rect;
use super::rules::*;
use serde::Serialize;

/// One drawn rectangle of a leaf, marked where it conducts
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub conducts: bool,
}

impl Shape {
    fn new(layer: Layer, rect: Rect, conducts: bool) -> Shape {
        Shape { layer, rect, conducts }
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

// Keep a step in the Activ Gat.d clear of the narrower gate
const _: () = assert!(INNER_DIFFUSION - ACT_C >= GAT_D);

// Keep the gate bars and pads of neighbouring runs apart, one gate pitch away
const _: () = assert!(PAD_LENGTH >= BAR_HEIGHT);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - BAR_HEIGHT - GRID >= GAT_B);
const _: () = assert!(GAT_A1 + INNER_DIFFUSION - PAD_LENGTH - GRID >= M1_B);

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

    /// The device's gates as one run of a finger row
    pub fn row_gates(&self, device: usize) -> Vec<RowGate> {
        (0..self.fingers).map(|_| RowGate { device, finger_w: self.finger_w, l: self.l }).collect()
    }
}

/// Contacts of a gate bar
fn bar_contacts_x(bar: Rect) -> Vec<i64> {
    let count = (bar.width() - 2 * CNT_D - CNT_A) / CONTACT_PITCH + 1;
    contact_row(bar.x0, bar.x1, count)
}

/// Metal1 pad over a gate bar, where the gate is routed from
fn pad(bar: Rect) -> Rect {
    let xs = bar_contacts_x(bar);
    let x0 = xs[0] - CNT_D;
    let x1 = (xs[xs.len() - 1] + CNT_A + CNT_D).max(x0 + PAD_LENGTH);
    Rect::new(x0, bar.y0, x1, bar.y1)
}

/// One gate of a finger row: the device it belongs to, its finger width and length
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub struct RowGate {
    pub device: usize,
    pub finger_w: i64,
    pub l: i64,
}

/// Part of a finger row that a shape belongs to
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub enum RowPart {
    Diffusion,
    /// Gate poly, bar and pad of a device
    Gate(usize),
    /// Contacts and Metal1 of source or drain strip j, left of gate j
    Strip(usize),
}

/// Diffusion of one device's side of a strip, in nm and nm2
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub struct StripShare {
    pub device: usize,
    pub strip: usize,
    pub area: i64,
    pub perimeter: i64,
}

/// Gates of several devices in one Activ, every strip shared by the gates on either side
///
/// A strip between gates of unequal width steps Act.c from the wider gate,
/// so each gate keeps its own width and its full drain and source extension. Each run of gates of one device has its own bar and
/// pad below the Activ.
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct FingerRow {
    pub gates: Vec<RowGate>,
}

impl FingerRow {
    /// Check each gate against the grid and the kit's minimum sizes
    pub fn new(gates: Vec<RowGate>) -> Result<FingerRow, SizeError> {
        if gates.is_empty() {
            return Err(SizeError { field: SizeField::Fingers, message: "a finger row needs a gate".to_string() });
        }
        for gate in &gates {
            Nmos::new(gate.finger_w, gate.l, 1)?;
        }
        Ok(FingerRow { gates })
    }

    /// Gate i over the Activ, from the bar gap to the end cap
    pub fn gate(&self, i: usize) -> Rect {
        let x0 = OUTER_DIFFUSION + self.gates[..i].iter().map(|g| g.l + INNER_DIFFUSION).sum::<i64>();
        let g = self.gates[i];
        Rect::new(x0, -BAR_GAP, x0 + g.l, g.finger_w + GAT_C)
    }

    pub fn strips(&self) -> usize {
        self.gates.len() + 1
    }

    fn width(&self) -> i64 {
        self.gate(self.gates.len() - 1).x1 + OUTER_DIFFUSION
    }

    /// Left edge of strip j's contact column
    fn contact_x(&self, j: usize) -> i64 {
        if j == 0 { CNT_C } else { self.gate(j - 1).x1 + CNT_F }
    }

    /// Middle of strip j, where its contacts and Metal1 lie
    fn middle(&self, j: usize) -> i64 {
        self.contact_x(j) + CNT_A / 2
    }

    /// Where the Activ steps inside inner strip j: Act.c from the wider gate, or the middle between equal ones
    fn step(&self, j: usize) -> i64 {
        let (left, right) = (self.gates[j - 1], self.gates[j]);
        match left.finger_w.cmp(&right.finger_w) {
            std::cmp::Ordering::Greater => self.gate(j - 1).x1 + ACT_C,
            std::cmp::Ordering::Less => self.gate(j).x0 - ACT_C,
            std::cmp::Ordering::Equal => self.middle(j),
        }
    }

    /// Height of strip j: the narrower of its gates
    fn strip_height(&self, j: usize) -> i64 {
        let widths = [j.checked_sub(1), Some(j).filter(|&k| k < self.gates.len())];
        widths.into_iter().flatten().map(|k| self.gates[k].finger_w).min().expect("a strip has a gate")
    }

    /// Activ pieces, one per run of equal gate widths
    pub fn activ(&self) -> Vec<Rect> {
        let last = self.gates.len() - 1;
        let mut pieces: Vec<Rect> = Vec::new();
        for (i, g) in self.gates.iter().enumerate() {
            let x0 = if i == 0 { 0 } else { self.step(i) };
            let x1 = if i == last { self.width() } else { self.step(i + 1) };
            match pieces.last_mut() {
                Some(piece) if piece.height() == g.finger_w => piece.x1 = x1,
                _ => pieces.push(Rect::new(x0, 0, x1, g.finger_w)),
            }
        }
        pieces
    }

    fn contacts_y(&self, j: usize) -> Vec<i64> {
        let height = self.strip_height(j);
        contact_row(0, height, (height - 2 * CNT_C - CNT_A) / CONTACT_PITCH + 1)
    }

    /// Metal1 strip of source or drain j, at least M1.d in area
    pub fn strip(&self, j: usize) -> Rect {
        let rows = self.contacts_y(j);
        let centre = self.middle(j);
        let y0 = rows[0] - M1_C1;
        let y1 = (rows[rows.len() - 1] + CNT_A + M1_C1).max(y0 + ceil_grid(M1_D / STRIP_WIDTH + 1));
        Rect::new(centre - STRIP_WIDTH / 2, y0, centre + STRIP_WIDTH / 2, y1)
    }

    /// Runs of consecutive gates of one device, as (device, first gate, gate after the last)
    fn runs(&self) -> Vec<(usize, usize, usize)> {
        let mut runs: Vec<(usize, usize, usize)> = Vec::new();
        for (i, g) in self.gates.iter().enumerate() {
            match runs.last_mut() {
                Some(run) if run.0 == g.device => run.2 = i + 1,
                _ => runs.push((g.device, i, i + 1)),
            }
        }
        runs
    }

    /// Gate bar of a run below the Activ
    fn bar(&self, first: usize, end: usize) -> Rect {
        let (mut x0, mut x1) = (self.gate(first).x0, self.gate(end - 1).x1);
        if x1 - x0 < BAR_HEIGHT {
            let centre = (x0 + x1) / 2;
            x0 = floor_grid(centre - BAR_HEIGHT / 2);
            x1 = x0 + BAR_HEIGHT;
        }
        Rect::new(x0, -BAR_GAP - BAR_HEIGHT, x1, -BAR_GAP)
    }

    /// Metal1 pads of the gate runs, with their devices
    pub fn pads(&self) -> Vec<(usize, Rect)> {
        self.runs().into_iter().map(|(device, first, end)| (device, pad(self.bar(first, end)))).collect()
    }

    /// Every shape of the row, tagged with its part
    pub fn shapes(&self) -> Vec<(Layer, Rect, RowPart)> {
        let mut shapes: Vec<(Layer, Rect, RowPart)> = self.activ().into_iter().map(|r| (Layer::Activ, r, RowPart::Diffusion)).collect();

        // draw gates, bars, contacts and pads
        for (i, g) in self.gates.iter().enumerate() {
            shapes.push((Layer::GatPoly, self.gate(i), RowPart::Gate(g.device)));
        }
        for (device, first, end) in self.runs() {
            let bar = self.bar(first, end);
            let part = RowPart::Gate(device);
            shapes.push((Layer::GatPoly, bar, part));
            for x in bar_contacts_x(bar) {
                let y = bar.y0 + CNT_D;
                shapes.push((Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), part));
            }
            shapes.push((Layer::Metal1, pad(bar), part));
        }

        // draw each strip's contacts and Metal1
        for j in 0..self.strips() {
            let x = self.contact_x(j);
            for y in self.contacts_y(j) {
                shapes.push((Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), RowPart::Strip(j)));
            }
            shapes.push((Layer::Metal1, self.strip(j), RowPart::Strip(j)));
        }
        shapes
    }

    /// Each device's side of every strip beside its gates
    ///
    /// A device takes the diffusion from a gate to the strip's step, or the
    /// whole strip at an end of the row. Its perimeter counts the part's top and
    /// bottom and the gate edge, the outer edge at an end of the row, and the
    /// step's edge when its gate is the wider of the two.
    pub fn shares(&self) -> Vec<StripShare> {
        let last = self.gates.len() - 1;
        let mut shares = Vec::new();
        for (i, g) in self.gates.iter().enumerate() {
            let gate = self.gate(i);
            let left = if i == 0 { 0 } else { self.step(i) };
            let right = if i == last { self.width() } else { self.step(i + 1) };
            let h = g.finger_w;
            let neighbours = [i.checked_sub(1).map(|k| self.gates[k].finger_w), self.gates.get(i + 1).map(|n| n.finger_w)];
            for ((strip, width, whole), neighbour) in [(i, gate.x0 - left, i == 0), (i + 1, right - gate.x1, i == last)].into_iter().zip(neighbours) {
                // the wider gate's share also takes the edge where the Activ steps
                let step = neighbour.map_or(0, |n| (h - n).max(0));
                let perimeter = 2 * width + if whole { 2 * h } else { h } + step;
                shares.push(StripShare { device: g.device, strip, area: width * h, perimeter });
            }
        }
        shares
    }
}

/// Substrate tie: p+ Activ with a row or grid of contacts and Metal1 over them
///
/// `end_margin` keeps contacts further from the two ends of the long side, so
/// that ties can abut into a ring without contacts closer than Cnt.b.
pub fn substrate_tie(activ: Rect, end_margin: i64) -> Vec<Shape> {
    let mut shapes = vec![Shape::new(Layer::Activ, activ, true), Shape::new(Layer::PSd, activ.grown(PSD_C1), false)];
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
            shapes.push(Shape::new(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), true));
        }
    }
    let metal = Rect::new(
        xs[0] - M1_C1,
        ys[0] - M1_C1,
        xs[xs.len() - 1] + CNT_A + M1_C1,
        ys[ys.len() - 1] + CNT_A + M1_C1,
    );
    shapes.push(Shape::new(Layer::Metal1, metal, true));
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
    shapes.extend(metal.into_iter().map(|r| Shape::new(Layer::Metal1, r, true)));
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

    fn device_row(w: i64, l: i64, nf: i64) -> FingerRow {
        FingerRow::new(Nmos::new(w, l, nf).unwrap().row_gates(0)).unwrap()
    }

    #[test]
    fn drawn_length_and_width_are_exact() {
        for (w, l, nf) in [(2000, 130, 4), (2500, 500, 2), (300, 130, 1), (1005, 135, 3)] {
            println!("device w {w} l {l} nf {nf}");
            let row = device_row(w, l, nf);
            let activ = row.activ();
            assert_eq!(activ.len(), 1);
            assert_eq!(activ[0].height(), w);
            for i in 0..nf as usize {
                let gate = row.gate(i);
                assert_eq!(gate.width(), l);
                assert!(gate.y0 < activ[0].y0 && gate.y1 > activ[0].y1);
            }
            for (layer, rect, _) in row.shapes() {
                assert!(rect.on_grid(GRID), "{layer:?} {rect:?} off grid");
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
        let row = device_row(2000, 130, 4);
        let activ = row.activ()[0];
        let contacts: Vec<Rect> = row
            .shapes()
            .into_iter()
            .filter(|(layer, _, part)| *layer == Layer::Cont && matches!(part, RowPart::Strip(_)))
            .map(|(_, rect, _)| rect)
            .collect();
        for c in &contacts {
            assert!(activ.grown(-CNT_C).contains(c), "Cnt.c at {c:?}");
            for i in 0..4 {
                let g = row.gate(i);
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
    fn finger_row_steps_between_unequal_gates() {
        let gate = |device, finger_w| RowGate { device, finger_w, l: 130 };
        let row = FingerRow::new(vec![gate(0, 1600), gate(1, 2160), gate(1, 2160), gate(2, 1600)]).unwrap();
        let activ = row.activ();
        println!("finger row Activ {activ:?}");

        // check three pieces that step at the strip middles
        assert_eq!(activ.len(), 3);
        assert_eq!((activ[0].height(), activ[1].height(), activ[2].height()), (1600, 2160, 1600));
        assert_eq!(activ[0].x1, activ[1].x0);
        assert!(row.gate(0).x1 + GAT_D <= activ[1].x0, "Gat.d from the narrow gate's end cap");
        assert_eq!(row.gate(1).x0 - activ[1].x0, ACT_C, "Act.c beside the wide gate");
        assert_eq!(activ[2].x0 - row.gate(2).x1, ACT_C, "Act.c beside the wide gate");

        // check every gate's width over the Activ
        for i in 0..4 {
            let g = row.gate(i);
            let under = activ.iter().find(|a| a.x0 <= g.x0 && a.x1 >= g.x1).expect("gate over one piece");
            assert_eq!(under.height(), row.gates[i].finger_w, "gate {i}");
        }

        // keep bars and pads of neighbouring runs apart
        let pads = row.pads();
        assert_eq!(pads.len(), 3);
        for pair in pads.windows(2) {
            assert!(pair[1].1.x0 - pair[0].1.x1 >= M1_B, "M1.b between pads {pair:?}");
            assert!(pair[0].1.area() >= M1_D);
        }
        for (layer, rect, _) in row.shapes() {
            assert!(rect.on_grid(GRID), "{layer:?} {rect:?} off grid");
        }

        // count every strip's diffusion once over the devices
        let shares = row.shares();
        let total: i64 = shares.iter().map(|s| s.area).sum();
        let gates: i64 = (0..4).map(|i| row.gates[i].l * row.gates[i].finger_w).sum();
        let drawn: i64 = activ.iter().map(Rect::area).sum();
        println!("shares {total} nm2, Activ less gates {}", drawn - gates);
        assert_eq!(total, drawn - gates);
    }

    #[test]
    fn finger_row_refuses_a_gate_below_minimum() {
        let error = FingerRow::new(vec![RowGate { device: 0, finger_w: 1000, l: 120 }]).unwrap_err();
        println!("{}", error.message);
        assert!(error.message.contains("Gat.a1"));
        assert!(FingerRow::new(Vec::new()).is_err());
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
