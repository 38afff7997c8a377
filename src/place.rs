// Placement of a cell

// The placement is the one description of a cell that every writer reads: the
// devices with the net on each terminal, the guard rings, the wires and vias
// with their nets, and the port pins. The netlist, GDS and LEF are functions
// of it alone.

use crate::layout::geom::{Rect, bounding_box};
use crate::layout::leaf::{self, Junctions, Nmos, Shape, SharedDrain, Side, Terminal};
use crate::layout::rules::{Layer, Purpose};
use serde::Serialize;

/// One device where it is placed
///
/// The two devices of a shared drain have one origin, that of their Activ,
/// and `shared` tells which side of the drain each is on.
#[derive(Clone, Debug, Serialize)]
pub struct PlacedDevice {
    pub name: String,
    pub nmos: Nmos,
    pub x: i64,
    pub y: i64,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub shared: Option<Side>,
}

impl PlacedDevice {
    pub fn net(&self, terminal: Terminal) -> &str {
        match terminal {
            Terminal::Drain => &self.drain,
            Terminal::Gate => &self.gate,
            Terminal::Source => &self.source,
            Terminal::Body => &self.body,
        }
    }

    /// Activ of the device where it is placed, shared or not
    pub fn activ(&self) -> Rect {
        match self.shared {
            None => self.nmos.activ(),
            Some(_) => SharedDrain::new(self.nmos).activ(),
        }
        .moved(self.x, self.y)
    }

    /// Shapes the device draws where it is placed
    pub fn shapes(&self) -> Vec<Shape> {
        let shapes = match self.shared {
            None => self.nmos.shapes(),
            Some(side) => SharedDrain::new(self.nmos).shapes(side),
        };
        shapes.into_iter().map(|s| Shape { rect: s.rect.moved(self.x, self.y), ..s }).collect()
    }

    /// Metal1 strips of the sources and drains the device draws, with their terminals
    pub fn strips(&self) -> Vec<(Rect, Terminal)> {
        let strips: Vec<(Rect, Terminal)> = match self.shared {
            None => (0..=self.nmos.fingers).map(|j| (self.nmos.strip(j), Nmos::diffusion_terminal(j))).collect(),
            Some(side) => {
                let pair = SharedDrain::new(self.nmos);
                pair.strips(side).into_iter().map(|j| (pair.strip(j), pair.diffusion_terminal(j))).collect()
            }
        };
        strips.into_iter().map(|(rect, terminal)| (rect.moved(self.x, self.y), terminal)).collect()
    }

    pub fn gate_pad(&self) -> Rect {
        match self.shared {
            None => self.nmos.gate_pad(),
            Some(side) => SharedDrain::new(self.nmos).gate_pad(side),
        }
        .moved(self.x, self.y)
    }

    /// Source and drain diffusion of a device that shares its drain
    pub fn junctions(&self) -> Option<Junctions> {
        self.shared.map(|side| SharedDrain::new(self.nmos).junctions(side))
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct PlacedRing {
    pub inner: Rect,
    pub net: String,
}

/// Metal or via rectangle of a net
#[derive(Clone, Debug, Serialize)]
pub struct Wire {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

/// Labelled pin of a port, drawn on the pin purpose and named by a text
#[derive(Clone, Debug, Serialize)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Role of a port in the cell's interface
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Clone, Debug, Serialize)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// What an instance is: a kit device by its drawn size in nm, or a cell
#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum Part {
    Nmos { w: i64, l: i64, fingers: i64 },
    Pmos { w: i64, l: i64, fingers: i64 },
    Rppd { w: i64, l: i64 },
    Cmim { w: i64, l: i64 },
    Cell(String),
}

/// A part of the cell with the nets on its terminals, in the part's order
///
/// `slot` is its place in the array grid, where the part sits in one.
#[derive(Clone, Debug, Serialize)]
pub struct Instance {
    pub name: String,
    pub part: Part,
    pub nets: Vec<String>,
    pub slot: Option<(usize, usize)>,
}

#[derive(Clone, Debug, Serialize)]
pub struct Placement {
    pub cell: String,
    pub ports: Vec<Port>,
    pub devices: Vec<PlacedDevice>,
    pub rings: Vec<PlacedRing>,
    pub wires: Vec<Wire>,
    pub pins: Vec<Pin>,
    /// Parts not drawn yet: only the netlist writer reads them
    pub instances: Vec<Instance>,
}

/// One flat shape of the cell, with its net where it conducts
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DrawnShape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Placement {
    /// Every drawn shape, devices and rings first, in placement order
    pub fn shapes(&self) -> Vec<DrawnShape> {
        let mut shapes = Vec::new();
        for device in &self.devices {
            for s in device.shapes() {
                shapes.push(DrawnShape {
                    layer: s.layer,
                    purpose: Purpose::Drawing,
                    rect: s.rect,
                    net: s.terminal.map(|t| device.net(t).to_string()),
                });
            }
        }
        for ring in &self.rings {
            for s in leaf::guard_ring(ring.inner) {
                shapes.push(DrawnShape {
                    layer: s.layer,
                    purpose: Purpose::Drawing,
                    rect: s.rect,
                    net: s.terminal.map(|_| ring.net.clone()),
                });
            }
        }
        for wire in &self.wires {
            shapes.push(DrawnShape {
                layer: wire.layer,
                purpose: Purpose::Drawing,
                rect: wire.rect,
                net: Some(wire.net.clone()),
            });
        }
        for pin in &self.pins {
            shapes.push(DrawnShape {
                layer: pin.layer,
                purpose: Purpose::Pin,
                rect: pin.rect,
                net: Some(pin.net.clone()),
            });
        }
        shapes
    }

    /// Outline of the cell: the bounding box of every shape
    pub fn boundary(&self) -> Rect {
        let shapes = self.shapes();
        bounding_box(shapes.iter().map(|s| &s.rect)).expect("a placement holds shapes")
    }

    /// Move everything so that the outline starts at the origin
    pub fn moved_to_origin(mut self) -> Placement {
        let b = self.boundary();
        let (dx, dy) = (-b.x0, -b.y0);
        for d in &mut self.devices {
            d.x += dx;
            d.y += dy;
        }
        for r in &mut self.rings {
            r.inner = r.inner.moved(dx, dy);
        }
        for w in &mut self.wires {
            w.rect = w.rect.moved(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.moved(dx, dy);
        }
        self
    }
}

/// One device of a row cell before placement
pub struct RowDevice {
    pub name: &'static str,
    pub nmos: Nmos,
    pub drain: &'static str,
    pub gate: &'static str,
    pub source: &'static str,
}

/// What one Activ of a row cell holds
pub enum RowLeaf {
    Single(RowDevice),
    /// Two devices of one size, left and right of the drain they share
    SharedDrain(RowDevice, RowDevice),
}

/// A cell of one row of devices inside a guard ring
///
/// Sources and drains rise on Metal1 to Metal2 tracks above the row, in the
/// order of `upper_tracks` from the row upwards. Gates drop from their pads to
/// Metal2 tracks below the row, in the order of `lower_tracks` from the row
/// downwards. The ring's net also joins its own track at the ring's left side.
pub struct RowCell<'a> {
    pub cell: &'a str,
    pub ports: Vec<Port>,
    pub leaves: Vec<RowLeaf>,
    pub upper_tracks: &'a [&'static str],
    pub lower_tracks: &'a [&'static str],
    pub ring_net: &'static str,
}

// Spacings of the row cell: devices, tracks and the ring's clearance
const DEVICE_GAP: i64 = 400;
const TRACK_WIDTH: i64 = 300;
const TRACK_PITCH: i64 = 560;
const CHANNEL_CLEARANCE: i64 = 300;
const RING_CLEARANCE: i64 = 500;
const MIN_TRACK_LENGTH: i64 = 600;

// Keep the fixed spacings inside the rules they rely on
const _: () = {
    use crate::layout::rules::*;
    assert!(DEVICE_GAP >= ACT_B && DEVICE_GAP >= GAT_B);
    assert!(TRACK_WIDTH >= M2_A && TRACK_WIDTH < M2_E_WIDTH);
    assert!(TRACK_PITCH - TRACK_WIDTH >= M2_B);
    assert!(TRACK_WIDTH * MIN_TRACK_LENGTH >= M2_D);
    assert!(RING_CLEARANCE >= PSD_J && RING_CLEARANCE >= PSD_D + PSD_C1);
};

impl RowCell<'_> {
    pub fn place(&self) -> Result<Placement, String> {
        use crate::layout::rules::{V1_A, V1_C1, M2_C1};
        let via_reach = V1_A / 2 + V1_C1.max(M2_C1);
        let track_index = |tracks: &[&str], net: &str, side: &str| {
            tracks
                .iter()
                .position(|t| *t == net)
                .ok_or_else(|| format!("{}: net {net} has no track {side} the row", self.cell))
        };

        // place leaves left to right, Activ bottoms on y = 0
        let mut devices = Vec::new();
        let mut x = 0;
        let placed = |d: &RowDevice, x, shared| PlacedDevice {
            name: d.name.to_string(),
            nmos: d.nmos,
            x,
            y: 0,
            drain: d.drain.to_string(),
            gate: d.gate.to_string(),
            source: d.source.to_string(),
            body: self.ring_net.to_string(),
            shared,
        };
        for row_leaf in &self.leaves {
            let activ = match row_leaf {
                RowLeaf::Single(d) => {
                    devices.push(placed(d, x, None));
                    d.nmos.activ()
                }
                RowLeaf::SharedDrain(left, right) => {
                    let pair = format!("{}: {} and {}", self.cell, left.name, right.name);
                    if left.drain != right.drain {
                        return Err(format!("{pair} share a drain but name it {} and {}", left.drain, right.drain));
                    }
                    if left.nmos != right.nmos {
                        return Err(format!("{pair} share a drain but differ in finger width, length or count"));
                    }
                    devices.push(placed(left, x, Some(Side::Left)));
                    devices.push(placed(right, x, Some(Side::Right)));
                    SharedDrain::new(left.nmos).activ()
                }
            };
            x += activ.width() + DEVICE_GAP;
        }
        let row_top = devices.iter().map(|d| d.activ().y1).max().unwrap_or(0) + crate::layout::rules::GAT_C;
        let row_bottom = devices.iter().map(|d| d.gate_pad().y0).min().unwrap_or(0);
        let upper_y = |k: usize| row_top + CHANNEL_CLEARANCE + TRACK_WIDTH / 2 + k as i64 * TRACK_PITCH;
        let lower_y = |k: usize| row_bottom - CHANNEL_CLEARANCE - TRACK_WIDTH / 2 - k as i64 * TRACK_PITCH;

        // rise from every source and drain strip, drop from every gate pad
        let mut wires = Vec::new();
        let mut vias: Vec<(String, i64, i64)> = Vec::new();
        for d in &devices {
            for (strip, terminal) in d.strips() {
                let net = d.net(terminal).to_string();
                let y = upper_y(track_index(self.upper_tracks, &net, "above")?);
                let cx = (strip.x0 + strip.x1) / 2;
                wires.push(Wire { layer: Layer::Metal1, rect: Rect::new(strip.x0, strip.y0, strip.x1, y + via_reach), net: net.clone() });
                vias.push((net, cx, y));
            }
            let pad = d.gate_pad();
            let y = lower_y(track_index(self.lower_tracks, &d.gate, "below")?);
            let cx = leaf::floor_grid((pad.x0 + pad.x1) / 2);
            let half = leaf::STRIP_WIDTH / 2;
            wires.push(Wire { layer: Layer::Metal1, rect: Rect::new(cx - half, y - via_reach, cx + half, pad.y1), net: d.gate.clone() });
            vias.push((d.gate.clone(), cx, y));
        }

        // ring just outside everything drawn so far
        let mut drawn: Vec<Rect> = wires.iter().map(|w| w.rect).collect();
        for d in &devices {
            drawn.extend(d.shapes().iter().map(|s| s.rect));
        }
        let inner = bounding_box(&drawn).expect("a row cell has devices").grown(RING_CLEARANCE + TRACK_WIDTH);
        let ring_x = inner.x0 - leaf::RING_WIDTH / 2;
        let ring_track = track_index(self.upper_tracks, self.ring_net, "above")?;
        vias.push((self.ring_net.to_string(), ring_x, upper_y(ring_track)));

        // one Metal2 track per net, across its vias
        let mut tracks = Vec::new();
        for (k, net) in self.upper_tracks.iter().enumerate() {
            tracks.push((net.to_string(), upper_y(k)));
        }
        for (k, net) in self.lower_tracks.iter().enumerate() {
            tracks.push((net.to_string(), lower_y(k)));
        }
        for (net, y) in &tracks {
            let xs: Vec<i64> = vias.iter().filter(|v| &v.0 == net && v.2 == *y).map(|v| v.1).collect();
            let (Some(&lo), Some(&hi)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(format!("{}: track {net} joins nothing", self.cell));
            };
            let (mut x0, mut x1) = (lo - via_reach, hi + via_reach);
            if x1 - x0 < MIN_TRACK_LENGTH {
                let grow = leaf::ceil_grid((MIN_TRACK_LENGTH - (x1 - x0)) / 2);
                x0 -= grow;
                x1 += grow;
            }
            wires.push(Wire { layer: Layer::Metal2, rect: Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), net: net.clone() });
        }
        for (net, x, y) in vias {
            wires.push(Wire { layer: Layer::Via1, rect: Rect::centred(x, y, V1_A), net });
        }

        // label each port on its track
        let mut pins = Vec::new();
        for port in &self.ports {
            let track = wires
                .iter()
                .find(|w| w.layer == Layer::Metal2 && w.net == port.name)
                .ok_or_else(|| format!("{}: port {} has no track", self.cell, port.name))?;
            pins.push(Pin { net: port.name.clone(), layer: Layer::Metal2, rect: track.rect });
        }

        let placement = Placement {
            cell: self.cell.to_string(),
            ports: self.ports.clone(),
            devices,
            rings: vec![PlacedRing { inner, net: self.ring_net.to_string() }],
            wires,
            pins,
            instances: Vec::new(),
        };
        Ok(placement.moved_to_origin())
    }
}
