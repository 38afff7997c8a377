// Phase shifter array

use super::vm_tile::{self, OUTPUT_WIDTH, PHASE_WIDTH, PHASE_Y, TILE_HEIGHT, TRACK_PITCH, TRACK_WIDTH, VIA_REACH};
use crate::centroid::Group;
use crate::layout::geom::Rect;
use crate::layout::leaf::RING_WIDTH;
use crate::layout::rules::{CNT_A, CNT_C, Layer, M1_C1};
use crate::place::{Direction, Instance, Part, Pin, PlacedRing, PlacedTie, Placement, Port, Wire};
use crate::size::vm::UnitDevices;
use crate::size::wiring::Grid;

/// Phase lines in the order they repeat up the array
pub const PHASES: [&str; 4] = ["ph0", "ph90", "ph180", "ph270"];

/// Output buses and the vdd between them, in the order of the tile's pads
pub const OUTPUTS: [&str; 3] = ["outp", "vdd", "outn"];

// Ring, spines and bars around the grid
const RING_GAP: i64 = 600;
const EDGE_GAP: i64 = 400;
const SPINE_WIDTH: i64 = 300;
const SPINE_PITCH: i64 = 1200;
const OUTPUT_BAR_WIDTH: i64 = 500;
const OUTPUT_BAR_PITCH: i64 = 2120;
const OUTPUT_EXIT_PITCH: i64 = 600;
const PIN_LENGTH: i64 = 1000;

/// Reach of a run past the via stack that ties it to the ring
const STACK_REACH: i64 = 300;

/// The three cells of the array
pub struct ArrayCells {
    pub unit: Placement,
    pub dummy: Placement,
    pub array: Placement,
}

/// Decoded lines of an array and bit, as p, n and d
fn lines(array: char, bit: u8) -> [String; 3] {
    [format!("p{array}{bit}"), format!("n{array}{bit}"), format!("d{array}{bit}")]
}

/// Nets on the ports of one active unit, in the tile's port order; a spare has none
pub fn unit_nets(group: Group) -> Option<Vec<String>> {
    let (inp, inn, [p, n, d]) = match group {
        Group::I(bit) => ("ph0", "ph180", lines('i', bit)),
        Group::Q(bit) => ("ph90", "ph270", lines('q', bit)),
        Group::Spare => return None,
    };
    let nets = [inp, inn, "vtail", &p, &n, &d, "outp", "outn", "vdd", "vss"];
    Some(nets.iter().map(|s| s.to_string()).collect())
}

/// Name of a unit of a group, counted in grid order
pub fn unit_name(group: Group, index: usize) -> String {
    match group {
        Group::I(bit) => format!("ui{bit}_{index}"),
        Group::Q(bit) => format!("uq{bit}_{index}"),
        Group::Spare => format!("us_{index}"),
    }
}

/// Every decoded line with vtail first, in bar order from the array down
pub fn control_nets() -> Vec<String> {
    let mut nets = vec!["vtail".to_string()];
    for array in ['i', 'q'] {
        for bit in 0..crate::centroid::BITS {
            nets.extend(lines(array, bit));
        }
    }
    nets
}

/// Ports of the array, in netlist order
pub fn ports() -> Vec<Port> {
    let mut ports: Vec<Port> = PHASES.iter().map(|p| Port { name: p.to_string(), direction: Direction::Input }).collect();
    ports.extend(control_nets().into_iter().map(|name| Port { name, direction: Direction::Input }));
    ports.extend([("outp", Direction::Output), ("outn", Direction::Output), ("vdd", Direction::Power), ("vss", Direction::Ground)].map(|(name, direction)| Port { name: name.to_string(), direction }));
    ports
}

fn wire(layer: Layer, rect: Rect, net: &str) -> Wire {
    Wire { layer, rect, net: net.to_string() }
}

fn via(layer: Layer, x: i64, y: i64, net: &str) -> Wire {
    vm_tile::via(layer, x, y, net)
}

/// The unit tile, the dummy tile and the array of both
///
/// The active grid lies in its common-centroid order, one ring of dummy tiles
/// around it, the closed p+ guard ring around those. Each active column
/// carries vertical Metal3 lines for vtail and the decoded lines of the bits in
/// it, joined below the array by one Metal4 bar per net. The phase lines run
/// on Metal5 across every active row, each from its own Metal4 spine over the
/// left dummy column, in the order ph0, ph90, ph180 and ph270 at a quarter of
/// the tile height, so each line has its quadratures for neighbours. The
/// outputs and vdd rise on Metal4 over every active column to Metal5 bars over
/// the top dummy row, and leave on Metal4 at the top edge.
pub fn array(parts: &UnitDevices, grid: &Grid) -> Result<ArrayCells, String> {
    let order = crate::centroid::order(grid.active_rows, grid.active_columns)?;
    let unit = vm_tile::tile(parts, "vm_unit", false)?;
    let dummy = vm_tile::tile(parts, "vm_dummy", true)?;
    let plan = vm_tile::plan(parts)?;
    let width = plan.width;
    let height = TILE_HEIGHT;
    let (rows, columns) = (grid.active_rows + 2, grid.active_columns + 2);
    let mut array = Placement::new("vm_array", ports());

    // place the tiles: the active grid in centroid order, dummies around it and at the spares
    let mut counts = std::collections::BTreeMap::new();
    let mut dummies = 0;
    for r in 0..rows {
        for c in 0..columns {
            let at = Some((c as i64 * width, r as i64 * height));
            let active = (1..=grid.active_rows).contains(&r) && (1..=grid.active_columns).contains(&c);
            let group = if active { Some(order[r - 1][c - 1]) } else { None };
            let index = group.map(|g| {
                let count = counts.entry(g).or_insert(0usize);
                *count += 1;
                *count - 1
            });
            let instance = match (group, group.and_then(unit_nets)) {
                (Some(g), Some(nets)) => Instance { name: unit_name(g, index.unwrap_or(0)), part: Part::Cell("vm_unit".into()), nets, slot: Some((r, c)), at },
                (Some(g), None) => Instance { name: unit_name(g, index.unwrap_or(0)), part: Part::Cell("vm_dummy".into()), nets: vec!["vss".into()], slot: Some((r, c)), at },
                (None, _) => {
                    dummies += 1;
                    Instance { name: format!("ud_{}", dummies - 1), part: Part::Cell("vm_dummy".into()), nets: vec!["vss".into()], slot: Some((r, c)), at }
                }
            };
            array.instances.push(instance);
        }
    }

    // close the guard ring around the grid and join every row's tap strip to it
    let grid_box = Rect::new(0, 0, columns as i64 * width, rows as i64 * height);
    let inner = grid_box.grown(RING_GAP);
    array.rings.push(PlacedRing { inner, net: "vss".into() });
    let tap_y = vm_tile::TAP_Y;
    for r in 0..rows as i64 {
        let y0 = r * height + tap_y;
        for (x0, x1) in [(inner.x0, grid_box.x0), (grid_box.x1, inner.x1)] {
            array.ties.push(PlacedTie { activ: Rect::new(x0, y0, x1, y0 + RING_WIDTH), end_margin: 0, net: "vss".into() });
            let metal = Rect::new(x0 - RING_WIDTH / 2, y0 + CNT_C - M1_C1, x1 + RING_WIDTH / 2, y0 + CNT_C + CNT_A + M1_C1);
            array.wires.push(wire(Layer::Metal1, metal, "vss"));
        }
    }
    let ring_outer = inner.grown(RING_WIDTH);

    // give each active column's nets their Metal3 slots, vtail first
    let nets = control_nets();
    let bar_y = |k: usize| ring_outer.y0 - EDGE_GAP - k as i64 * TRACK_PITCH;
    let right_edge = ring_outer.x1 + EDGE_GAP;
    let mut bar_span: Vec<Option<(i64, i64)>> = vec![None; nets.len()];
    for c in 1..=grid.active_columns {
        let mut slots: Vec<String> = vec!["vtail".into()];
        for r in 1..=grid.active_rows {
            if let Some(unit_nets) = unit_nets(order[r - 1][c - 1]) {
                for net in &unit_nets[3..6] {
                    if !slots.contains(net) {
                        slots.push(net.clone());
                    }
                }
            }
        }
        if slots.len() > plan.slots.len() {
            return Err(format!("vm_array: column {c} needs {} Metal3 lines, more than the tile's {}", slots.len(), plan.slots.len()));
        }

        // drop each slot's via onto every unit that takes its net
        let column_x = c as i64 * width;
        for (i, net) in slots.iter().enumerate() {
            let x = column_x + plan.slots[i];
            let mut top = None;
            for r in 1..=grid.active_rows {
                let Some(unit_nets) = unit_nets(order[r - 1][c - 1]) else { continue };
                for (pin, kind) in [(2, "vtail"), (3, "p"), (4, "n"), (5, "d")] {
                    if &unit_nets[pin] == net {
                        let y = r as i64 * height + vm_tile::lower_track_y(kind);
                        array.wires.push(via(Layer::Via2, x, y, net));
                        top = Some(top.map_or(y, |t: i64| t.max(y)));
                    }
                }
            }
            let top = top.ok_or_else(|| format!("vm_array: slot {net} of column {c} reaches no unit"))?;
            let k = nets.iter().position(|n| n == net).expect("every slot net is a control net");
            let y = bar_y(k);
            array.wires.push(wire(Layer::Metal3, Rect::new(x - TRACK_WIDTH / 2, y - VIA_REACH, x + TRACK_WIDTH / 2, top + VIA_REACH), net));
            array.wires.push(via(Layer::Via3, x, y, net));
            let span = bar_span[k].get_or_insert((x, x));
            span.0 = span.0.min(x);
            span.1 = span.1.max(x);
        }
    }

    // join each net's slots by a Metal4 bar, decoded lines out to the right
    let left_edge = ring_outer.x0 - EDGE_GAP;
    for (k, net) in nets.iter().enumerate() {
        let (x0, x1) = bar_span[k].ok_or_else(|| format!("vm_array: no column takes {net}"))?;
        let y = bar_y(k);
        let band = |x0: i64, x1: i64| Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2);
        if net == "vtail" {
            // leave over the spines on Metal5, to the bias side
            array.wires.push(wire(Layer::Metal4, band(x0 - VIA_REACH, x1 + VIA_REACH), net));
            array.wires.push(via(Layer::Via4, x0, y, net));
            array.wires.push(wire(Layer::Metal5, band(left_edge, x0 + VIA_REACH), net));
            array.pins.push(Pin { net: net.clone(), layer: Layer::Metal5, rect: band(left_edge, left_edge + PIN_LENGTH) });
        } else {
            array.wires.push(wire(Layer::Metal4, band(x0 - VIA_REACH, right_edge), net));
            array.pins.push(Pin { net: net.clone(), layer: Layer::Metal4, rect: band(right_edge - PIN_LENGTH, right_edge) });
        }
    }
    let bottom_edge = bar_y(nets.len() - 1) - TRACK_WIDTH / 2 - EDGE_GAP;

    // phase spines over the left dummy column, all of one length
    let active_top = grid.active_rows as i64 * height;
    let spine_top = active_top + PHASE_Y[3] + PHASE_WIDTH / 2;
    let spine_x = |k: usize| width / 2 + (2 * k as i64 - 3) * SPINE_PITCH / 2;
    let last_column = grid.active_columns as i64 * width;
    let run_length = last_column + plan.risers[1] + PHASE_WIDTH - (spine_x(0) - SPINE_WIDTH / 2);
    for (k, phase) in PHASES.iter().enumerate() {
        let x = spine_x(k);
        let spine = Rect::new(x - SPINE_WIDTH / 2, bottom_edge, x + SPINE_WIDTH / 2, spine_top);
        array.wires.push(wire(Layer::Metal4, spine, phase));
        array.pins.push(Pin { net: phase.to_string(), layer: Layer::Metal4, rect: Rect::new(spine.x0, bottom_edge, spine.x1, bottom_edge + PIN_LENGTH) });

        // one run per active row, each as long as the others
        for r in 1..=grid.active_rows as i64 {
            let y = r * height + PHASE_Y[k];
            let x0 = x - SPINE_WIDTH / 2;
            array.wires.push(wire(Layer::Metal5, Rect::new(x0, y - PHASE_WIDTH / 2, x0 + run_length, y + PHASE_WIDTH / 2), phase));
            array.wires.push(via(Layer::Via4, x, y, phase));
        }
    }

    // end the run pattern with vss runs in the dummy rows below and above, so
    // the first and last lines see a neighbour at the same pitch as the others
    let run_x1 = spine_x(3) - SPINE_WIDTH / 2 + run_length;
    let tie_x = ring_outer.x0 + RING_WIDTH / 2;
    for y in [PHASE_Y[3], (grid.active_rows as i64 + 1) * height + PHASE_Y[0]] {
        array.wires.push(wire(Layer::Metal5, Rect::new(tie_x - STACK_REACH, y - PHASE_WIDTH / 2, run_x1, y + PHASE_WIDTH / 2), "vss"));
        for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
            array.wires.push(via(layer, tie_x, y, "vss"));
        }
        for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
            array.wires.push(wire(layer, Rect::centred(tie_x, y, vm_tile::STACK_PAD), "vss"));
        }
    }

    // drop each unit's pair gates onto its two phase lines
    for instance in &array.instances.clone() {
        let (Some((r, c)), Part::Cell(cell)) = (instance.slot, &instance.part) else { continue };
        if cell != "vm_unit" {
            continue;
        }
        for (pin, x) in plan.risers.iter().enumerate() {
            let phase = &instance.nets[pin];
            let k = PHASES.iter().position(|p| p == phase).ok_or_else(|| format!("vm_array: {} takes {phase}, not a phase line", instance.name))?;
            array.wires.push(via(Layer::Via4, c as i64 * width + x, r as i64 * height + PHASE_Y[k], phase));
        }
    }

    // raise the outputs and vdd over every active column to bars over the top dummy row
    let top_row = (grid.active_rows + 1) as i64 * height;
    let bar_out_y = |k: usize| top_row + PHASE_Y[1] + k as i64 * OUTPUT_BAR_PITCH;
    let top_edge = ring_outer.y1 + EDGE_GAP;
    let exit_x = |k: usize| (grid.active_columns as i64 / 2) * width + plan.risers[0] + (k as i64 - 1) * OUTPUT_EXIT_PITCH;

    // give outp a vdd shield where outn has the inn riser, so each bus has a neighbour at one distance on both sides
    let shield = plan.outputs[0] - (plan.risers[0] - plan.outputs[0]);
    if shield - OUTPUT_WIDTH / 2 < crate::layout::rules::MN_E {
        return Err(format!("vm_array: the vdd shield at x = {shield} nm leaves its tile"));
    }
    for (k, net) in OUTPUTS.iter().enumerate() {
        let y_bar = bar_out_y(k);
        let mut xs = Vec::new();
        for c in 1..=grid.active_columns as i64 {
            let mut buses = vec![(c * width + plan.outputs[k], vm_tile::upper_track_y(net))];
            if *net == "vdd" {
                buses.push((c * width + shield, vm_tile::upper_track_y("outp")));
            }
            for (x, pad_y) in buses {
                let y0 = height + pad_y - OUTPUT_WIDTH / 2;
                array.wires.push(wire(Layer::Metal4, Rect::new(x - OUTPUT_WIDTH / 2, y0, x + OUTPUT_WIDTH / 2, y_bar + OUTPUT_WIDTH / 2), net));
                array.wires.push(via(Layer::Via4, x, y_bar, net));
                xs.push(x);
            }
        }
        xs.sort();
        let (x0, x1) = (xs[0] - OUTPUT_WIDTH / 2, xs[xs.len() - 1] + OUTPUT_WIDTH / 2);
        let bar = Rect::new(x0, y_bar - OUTPUT_BAR_WIDTH / 2, x1, y_bar + OUTPUT_BAR_WIDTH / 2);
        array.wires.push(wire(Layer::Metal5, bar, net));

        // leave through the bars above on Metal4, where no bus runs
        let x = exit_x(k);
        array.wires.push(via(Layer::Via4, x, y_bar, net));
        let exit = Rect::new(x - TRACK_WIDTH / 2, y_bar - VIA_REACH, x + TRACK_WIDTH / 2, top_edge);
        array.wires.push(wire(Layer::Metal4, exit, net));
        array.pins.push(Pin { net: net.to_string(), layer: Layer::Metal4, rect: Rect::new(exit.x0, top_edge - PIN_LENGTH, exit.x1, top_edge) });
    }

    // label vss on the ring's bottom side
    let ring_bottom = Rect::new(inner.x0, ring_outer.y0 + CNT_C - M1_C1, inner.x0 + PIN_LENGTH, ring_outer.y0 + CNT_C + CNT_A + M1_C1);
    array.pins.push(Pin { net: "vss".into(), layer: Layer::Metal1, rect: ring_bottom });

    Ok(ArrayCells { unit, dummy, array: shifted(array, -left_edge, -bottom_edge) })
}

/// Move every shape and placed cell of a placement by (dx, dy)
fn shifted(mut placement: Placement, dx: i64, dy: i64) -> Placement {
    for placed in &mut placement.rows {
        placed.x += dx;
        placed.y += dy;
    }
    for tie in &mut placement.ties {
        tie.activ = tie.activ.moved(dx, dy);
    }
    for ring in &mut placement.rings {
        ring.inner = ring.inner.moved(dx, dy);
    }
    for wire in &mut placement.wires {
        wire.rect = wire.rect.moved(dx, dy);
    }
    for pin in &mut placement.pins {
        pin.rect = pin.rect.moved(dx, dy);
    }
    for instance in &mut placement.instances {
        instance.at = instance.at.map(|(x, y)| (x + dx, y + dy));
    }
    placement.outline = placement.outline.map(|o| o.moved(dx, dy));
    placement
}
