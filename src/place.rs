// Placement of a cell

use crate::layout::geom::{Rect, bounding_box};
use crate::layout::leaf::{self, FingerRow, Nmos, RowPart};
use crate::layout::rules::{Layer, Purpose};
use serde::Serialize;
use std::collections::BTreeMap;

/// Source and drain diffusion of one device, in square nanometres and nanometres
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize)]
pub struct Junctions {
    pub source_area: i64,
    pub drain_area: i64,
    pub source_perimeter: i64,
    pub drain_perimeter: i64,
}

/// One device with the net on each terminal and its drawn diffusion
#[derive(Clone, Debug, Serialize)]
pub struct PlacedDevice {
    pub name: String,
    pub nmos: Nmos,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub junctions: Junctions,
}

/// A finger row where it is placed, with the device of each of its indices and the net of each strip
#[derive(Clone, Debug, Serialize)]
pub struct PlacedRow {
    pub row: FingerRow,
    pub x: i64,
    pub y: i64,
    pub devices: Vec<usize>,
    pub strips: Vec<String>,
}

/// p+ substrate tie with its net
#[derive(Clone, Debug, Serialize)]
pub struct PlacedTie {
    pub activ: Rect,
    pub end_margin: i64,
    pub net: String,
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
/// `slot` is its place in the array grid, where the part sits in one, and `at`
/// the origin of a drawn cell. A part with no `at` is not drawn yet.
#[derive(Clone, Debug, Serialize)]
pub struct Instance {
    pub name: String,
    pub part: Part,
    pub nets: Vec<String>,
    pub slot: Option<(usize, usize)>,
    pub at: Option<(i64, i64)>,
}

/// The one description of a cell that every writer reads
///
/// It holds the devices with the net on each terminal, the finger rows that
/// draw them, the ties and rings, the wires and vias with their nets, the port
/// pins and the cells placed inside it. The netlist, GDS and LEF are functions
/// of it alone.
#[derive(Clone, Debug, Serialize)]
pub struct Placement {
    pub cell: String,
    pub ports: Vec<Port>,
    pub devices: Vec<PlacedDevice>,
    pub rows: Vec<PlacedRow>,
    pub ties: Vec<PlacedTie>,
    pub rings: Vec<PlacedRing>,
    pub wires: Vec<Wire>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// Outline that the cell abuts its neighbours on
    pub outline: Option<Rect>,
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
    /// An empty cell with its ports
    pub fn new(cell: &str, ports: Vec<Port>) -> Placement {
        Placement {
            cell: cell.to_string(),
            ports,
            devices: Vec::new(),
            rows: Vec::new(),
            ties: Vec::new(),
            rings: Vec::new(),
            wires: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
            outline: None,
        }
    }

    /// Add a finger row at (x, y) whose devices come next in the device list
    ///
    /// Each device takes its side of every strip beside its gates, as source
    /// or drain by the strip's net.
    pub fn add_row(&mut self, row: FingerRow, x: i64, y: i64, devices: Vec<PlacedDevice>, strips: &[&str]) -> Result<(), String> {
        if strips.len() != row.strips() {
            return Err(format!("{}: a row of {} gates needs {} strip nets, not {}", self.cell, row.gates.len(), row.strips(), strips.len()));
        }
        let first = self.devices.len();
        let mut devices = devices;
        for share in row.shares() {
            let device = devices.get_mut(share.device).ok_or_else(|| format!("{}: row gate of device {} has no device", self.cell, share.device))?;
            let net = strips[share.strip];
            let junctions = &mut device.junctions;
            if net == device.drain {
                junctions.drain_area += share.area;
                junctions.drain_perimeter += share.perimeter;
            } else if net == device.source {
                junctions.source_area += share.area;
                junctions.source_perimeter += share.perimeter;
            } else {
                return Err(format!("{}: {} has strip net {net}, neither its drain nor its source", self.cell, device.name));
            }
        }
        let indices = (first..first + devices.len()).collect();
        self.devices.extend(devices);
        self.rows.push(PlacedRow { row, x, y, devices: indices, strips: strips.iter().map(|s| s.to_string()).collect() });
        Ok(())
    }

    /// Every drawn shape of the cell itself, in placement order
    pub fn shapes(&self) -> Vec<DrawnShape> {
        let mut shapes = Vec::new();
        let mut push = |layer, purpose, rect, net: Option<&str>| shapes.push(DrawnShape { layer, purpose, rect, net: net.map(str::to_string) });
        for placed in &self.rows {
            for (layer, rect, part) in placed.row.shapes() {
                let net = match part {
                    RowPart::Diffusion => None,
                    RowPart::Gate(d) => Some(self.devices[placed.devices[d]].gate.as_str()),
                    RowPart::Strip(j) => Some(placed.strips[j].as_str()),
                };
                push(layer, Purpose::Drawing, rect.moved(placed.x, placed.y), net);
            }
        }
        for tie in &self.ties {
            for s in leaf::substrate_tie(tie.activ, tie.end_margin) {
                push(s.layer, Purpose::Drawing, s.rect, s.conducts.then_some(tie.net.as_str()));
            }
        }
        for ring in &self.rings {
            for s in leaf::guard_ring(ring.inner) {
                push(s.layer, Purpose::Drawing, s.rect, s.conducts.then_some(ring.net.as_str()));
            }
        }
        for wire in &self.wires {
            push(wire.layer, Purpose::Drawing, wire.rect, Some(&wire.net));
        }
        for pin in &self.pins {
            push(pin.layer, Purpose::Pin, pin.rect, Some(&pin.net));
        }
        if let Some(outline) = self.outline {
            push(Layer::Boundary, Purpose::Drawing, outline, None);
        }
        shapes
    }

    /// Shapes of the cell and of every drawn cell inside it, moved into place
    pub fn flat_shapes(&self, cells: &BTreeMap<String, Placement>) -> Result<Vec<DrawnShape>, String> {
        let mut shapes = self.shapes();
        for instance in &self.instances {
            let (Part::Cell(name), Some((x, y))) = (&instance.part, instance.at) else { continue };
            let cell = cells.get(name).ok_or_else(|| format!("{}: {} places {name}, which is not drawn", self.cell, instance.name))?;
            for s in cell.flat_shapes(cells)? {
                shapes.push(DrawnShape { rect: s.rect.moved(x, y), ..s });
            }
        }
        Ok(shapes)
    }

    /// Outline of the cell: its own, or the bounding box of every shape
    pub fn boundary(&self, cells: &BTreeMap<String, Placement>) -> Result<Rect, String> {
        if let Some(outline) = self.outline {
            return Ok(outline);
        }
        let shapes = self.flat_shapes(cells)?;
        bounding_box(shapes.iter().map(|s| &s.rect)).ok_or_else(|| format!("{}: the cell draws nothing", self.cell))
    }

    /// Every cell placed under this one, once each, leaves first
    ///
    /// Each cell comes after every cell that it places, however deep. A
    /// reference to a cell that `cells` does not hold is refused.
    pub fn cells_under<'a>(&self, cells: &'a BTreeMap<String, Placement>) -> Result<Vec<&'a Placement>, String> {
        fn visit<'a>(cell: &Placement, cells: &'a BTreeMap<String, Placement>, order: &mut Vec<&'a Placement>) -> Result<(), String> {
            for instance in &cell.instances {
                let Part::Cell(name) = &instance.part else { continue };
                let placed = cells.get(name).ok_or_else(|| format!("{}: {} places {name}, which quevra has not drawn", cell.cell, instance.name))?;
                if !order.iter().any(|c| c.cell == placed.cell) {
                    visit(placed, cells, order)?;
                    order.push(placed);
                }
            }
            Ok(())
        }
        let mut order = Vec::new();
        visit(self, cells, &mut order)?;
        Ok(order)
    }

    /// Parts that are listed but not drawn
    pub fn undrawn(&self) -> Vec<&Instance> {
        self.instances.iter().filter(|i| i.at.is_none()).collect()
    }
}
