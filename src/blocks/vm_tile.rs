// Phase shifter array tiles

use crate::layout::geom::Rect;
use crate::layout::leaf::{FingerRow, Nmos, STRIP_WIDTH, ceil_grid, floor_grid};
use crate::layout::rules::*;
use crate::place::{Direction, Junctions, Pin, PlacedDevice, PlacedTie, Placement, Port, Wire};
use crate::size::vm::UnitDevices;
use std::collections::BTreeMap;

/// Ports of the unit tile, in netlist order
pub const UNIT_PORTS: [(&str, Direction); 10] = [
    ("inp", Direction::Input),
    ("inn", Direction::Input),
    ("vtail", Direction::Input),
    ("p", Direction::Input),
    ("n", Direction::Input),
    ("d", Direction::Input),
    ("outp", Direction::Output),
    ("outn", Direction::Output),
    ("vdd", Direction::Power),
    ("vss", Direction::Ground),
];

/// Metal2 to Metal4 tracks of the tile and the array
pub const TRACK_WIDTH: i64 = 200;
pub const TRACK_PITCH: i64 = 410;

/// Reach of a track past a via at its end, and of a strip past its via
pub const VIA_REACH: i64 = VN_A / 2 + MN_C1;

/// Side of the Metal3 and Metal4 pads of a via stack
pub const STACK_PAD: i64 = 390;

/// Tile height, four phase-line pitches
pub const TILE_HEIGHT: i64 = 8480;

/// Phase lines over each tile, y of ph0, ph90, ph180 and ph270
pub const PHASE_Y: [i64; 4] = [1060, 3180, 5300, 7420];
pub const PHASE_WIDTH: i64 = 300;

/// Vertical Metal3 lines that each active column needs at most: vtail and three per bit
pub const SLOTS: usize = 13;

/// Output and vdd buses over the tile
pub const OUTPUT_WIDTH: i64 = 300;

// Rows, tracks and tap
const ROW_X: i64 = 150;
const ROW_Y: i64 = 3100;
const DEVICE_GAP: i64 = 400;
const LOWER_TOP: i64 = 2400;
const UPPER_BOTTOM: i64 = 5720;

/// Bottom of the tap strip's Activ
pub const TAP_Y: i64 = 8080;

/// Offset of each stack from the pad or strip it serves, so that each pair of
/// pins has tracks of one length
const STACK_OFFSET: i64 = 600;

// Margin of the Metal3 lines at the tile's sides
const SLOT_MARGIN: i64 = 350;

/// Tracks below the row from the row down, and above it from the row up
///
/// Nets on one track lie side by side, so each sees the same neighbours. The
/// pair drains keep an empty track between them and a short one (vdd) above
/// db, because every fF on them costs more gain than anywhere else.
pub const LOWER_TRACKS: [&[&str]; 5] = [&["d"], &["n"], &["p"], &["vtail"], &["inp", "inn"]];
pub const UPPER_TRACKS: [&[&str]; 6] = [&["da"], &[], &["db"], &["vdd"], &["outp", "outn"], &["tail"]];

// Keep the fixed plan inside the rules it relies on
const _: () = {
    assert!(TRACK_WIDTH >= MN_A && TRACK_WIDTH >= M2_A && TRACK_WIDTH < MN_E_WIDTH);
    assert!(TRACK_PITCH - TRACK_WIDTH >= MN_B && TRACK_PITCH - VN_A >= VN_B && TRACK_PITCH - V1_A >= V1_B);
    assert!(TRACK_WIDTH - VN_A >= 2 * VN_C && TRACK_WIDTH - V1_A >= 2 * MN_C);
    assert!(STACK_PAD * STACK_PAD >= MN_D && STACK_PAD - VN_A >= 2 * MN_C1);
    assert!(STACK_OFFSET - STACK_PAD / 2 - VIA_REACH >= 0);
    assert!(PHASE_Y[1] - PHASE_Y[0] - PHASE_WIDTH >= MN_E);
    assert!(4 * (PHASE_Y[1] - PHASE_Y[0]) == TILE_HEIGHT);
    assert!(LOWER_TOP - 4 * TRACK_PITCH - VIA_REACH >= M1_B);
    assert!(UPPER_BOTTOM + (UPPER_TRACKS.len() as i64 - 1) * TRACK_PITCH + VIA_REACH + M1_B <= TAP_Y + CNT_C - M1_C1);
    assert!(DEVICE_GAP >= ACT_B);
};

/// Where the array reaches a tile: the x of its pins' stacks and of its Metal3 lines
#[derive(Clone, Debug, PartialEq)]
pub struct TilePlan {
    pub width: i64,
    /// Metal4 risers of inp and inn
    pub risers: [i64; 2],
    /// Metal4 buses of outp, vdd and outn
    pub outputs: [i64; 3],
    /// Metal3 lines of vtail and the decoded lines, left to right
    pub slots: Vec<i64>,
}

/// Devices of one unit, in row order of the main Activ
const MAIN_DEVICES: [(&str, &str, &str, &str); 8] = [
    ("steer_bn", "outp", "n", "db"),
    ("steer_ap", "outp", "p", "da"),
    ("pair_p", "da", "inp", "tail"),
    ("steer_an", "outn", "n", "da"),
    ("steer_bp", "outn", "p", "db"),
    ("pair_n", "db", "inn", "tail"),
    ("dump_b", "vdd", "d", "db"),
    ("dump_a", "vdd", "d", "da"),
];

fn device(name: &str, nmos: Nmos, drain: &str, gate: &str, source: &str) -> PlacedDevice {
    PlacedDevice {
        name: name.to_string(),
        nmos,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: "vss".to_string(),
        junctions: Junctions::default(),
    }
}

/// A row of the tile with the net of each strip and its devices
type Row = (FingerRow, Vec<String>, Vec<PlacedDevice>);

/// The tail's row and the main row
///
/// The main row puts the pairs and the six steering switches in one stepped
/// Activ, so that every pair drain is one diffusion with the switch sources
/// beside it.
fn rows(parts: &UnitDevices) -> Result<[Row; 2], String> {
    if parts.switch.fingers != 1 {
        return Err(format!("unit.switch.fingers = {}: the array tile draws one-finger switches", parts.switch.fingers));
    }
    if parts.pair.fingers % 2 != 0 {
        return Err(format!("unit.pair.fingers = {}: the array tile needs an even count, so that both ends of each pair are drains", parts.pair.fingers));
    }

    // tail: sources at the even strips
    let tail = FingerRow::new(parts.tail.row_gates(0)).map_err(|e| format!("unit.tail: {}", e.message))?;
    let tail_strips = (0..tail.strips()).map(|j| if j % 2 == 0 { "vss" } else { "tail" }.to_string()).collect();
    let tail_devices = vec![device("tail", parts.tail, "tail", "vtail", "vss")];

    // main row: switch, switch, pair, switch, switch, pair, switch, switch
    let mut gates = Vec::new();
    let mut devices = Vec::new();
    for (index, (name, drain, gate, source)) in MAIN_DEVICES.iter().enumerate() {
        let nmos = if name.starts_with("pair") { parts.pair } else { parts.switch };
        gates.extend(nmos.row_gates(index));
        devices.push(device(name, nmos, drain, gate, source));
    }
    let half = parts.pair.fingers / 2;
    let mut strips: Vec<&str> = vec!["db", "outp", "da"];
    (0..half).for_each(|_| strips.extend(["tail", "da"]));
    strips.extend(["outn", "db"]);
    (0..half).for_each(|_| strips.extend(["tail", "db"]));
    strips.extend(["vdd", "da"]);
    let main = FingerRow::new(gates).map_err(|e| format!("unit: {}", e.message))?;
    Ok([(tail, tail_strips, tail_devices), (main, strips.iter().map(|s| s.to_string()).collect(), devices)])
}

/// The two rows placed in an otherwise empty tile
fn placed_rows(parts: &UnitDevices, cell: &str) -> Result<Placement, String> {
    let ports = UNIT_PORTS.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect();
    let mut placement = Placement::new(cell, ports);
    let mut x = ROW_X;
    for (row, strips, devices) in rows(parts)? {
        let row_width = row.activ().iter().map(|r| r.x1).max().unwrap_or(0);
        let names: Vec<&str> = strips.iter().map(String::as_str).collect();
        placement.add_row(row, x, ROW_Y, devices, &names)?;
        x += row_width + DEVICE_GAP;
    }
    placement.outline = Some(Rect::new(0, 0, x - DEVICE_GAP + ROW_X, TILE_HEIGHT));
    Ok(placement)
}

/// x of the middle of the first strip of a net
fn strip_x(placement: &Placement, net: &str) -> Result<i64, String> {
    for placed in &placement.rows {
        if let Some(j) = placed.strips.iter().position(|s| s == net) {
            let strip = placed.row.strip(j).moved(placed.x, placed.y);
            return Ok((strip.x0 + strip.x1) / 2);
        }
    }
    Err(format!("{}: no strip on {net}", placement.cell))
}

/// x of the middle of a device's gate pad
fn pad_x(placement: &Placement, device: &str) -> Result<i64, String> {
    for placed in &placement.rows {
        for (d, pad) in placed.row.pads() {
            if placement.devices[placed.devices[d]].name == device {
                return Ok(floor_grid((pad.x0 + pad.x1) / 2 + placed.x));
            }
        }
    }
    Err(format!("{}: no gate pad of {device}", placement.cell))
}

/// The sizing keys that set the tile's width and where its strips and pads lie
const PLACED_BY: &str = "the tile's width and the places of its pads and strips follow unit.pair.fingers, unit.tail.fingers and unit.*.l_um";

/// The tile's plan: risers beside the pair pads, buses beside their strips, Metal3 lines in the gaps
///
/// Each riser and bus stands one stack offset to the left of what it serves,
/// so inp and inn, and outp and outn, have tracks of one length. The Metal3
/// lines fill the tile from the left at the track pitch, clear of every stack's pad.
pub fn plan(parts: &UnitDevices) -> Result<TilePlan, String> {
    let placement = placed_rows(parts, "vm_unit")?;
    let width = placement.outline.map(|o| o.width()).unwrap_or(0);
    let risers = [pad_x(&placement, "pair_p")? - STACK_OFFSET, pad_x(&placement, "pair_n")? - STACK_OFFSET];
    let outputs = [strip_x(&placement, "outp")? - STACK_OFFSET, strip_x(&placement, "vdd")? - STACK_OFFSET, strip_x(&placement, "outn")? - STACK_OFFSET];

    // keep the buses clear of the risers and of the tile's edges
    for &x in &outputs {
        for &r in &risers {
            if (x - r).abs() < OUTPUT_WIDTH / 2 + TRACK_WIDTH / 2 + MN_E {
                return Err(format!("vm_unit: a bus at x = {x} nm comes within Mn.e of a riser at {r} nm; {PLACED_BY}"));
            }
        }
        if x - OUTPUT_WIDTH / 2 < MN_E || x + OUTPUT_WIDTH / 2 > width - MN_E {
            return Err(format!("vm_unit: a bus at x = {x} nm comes within Mn.e of the tile's side; {PLACED_BY}"));
        }
    }

    // fill the Metal3 lines from the left around every stack's pad
    let pads: Vec<i64> = risers.iter().chain(&outputs).copied().collect();
    let clear = |x: i64| pads.iter().all(|&p| (x - p).abs() >= STACK_PAD / 2 + MN_B + TRACK_WIDTH / 2);
    let mut slots = Vec::new();
    let mut x = SLOT_MARGIN;
    while slots.len() < SLOTS && x <= width - SLOT_MARGIN {
        if clear(x) {
            slots.push(x);
            x += TRACK_PITCH;
        } else {
            x += GRID;
        }
    }
    if slots.len() < SLOTS {
        return Err(format!("vm_unit: a tile {width} nm wide holds only {} of the {SLOTS} Metal3 lines; {PLACED_BY}", slots.len()));
    }
    Ok(TilePlan { width, risers, outputs, slots })
}

fn track_y(tracks: &[&[&str]], net: &str, below: bool) -> Option<i64> {
    let k = tracks.iter().position(|t| t.contains(&net))? as i64;
    Some(if below { LOWER_TOP - k * TRACK_PITCH } else { UPPER_BOTTOM + k * TRACK_PITCH })
}

/// y of the lower track of a net, in the tile
pub fn lower_track_y(net: &str) -> i64 {
    track_y(&LOWER_TRACKS, net, true).expect("the net has a lower track")
}

/// y of the upper track of a net, in the tile
pub fn upper_track_y(net: &str) -> i64 {
    track_y(&UPPER_TRACKS, net, false).expect("the net has an upper track")
}

/// Square via of `layer` at (x, y)
pub fn via(layer: Layer, x: i64, y: i64, net: &str) -> Wire {
    Wire { layer, rect: Rect::centred(x, y, VN_A), net: net.to_string() }
}

/// Horizontal track of a net from x0 to x1 at height y, at least long enough for its area
fn track(layer: Layer, x0: i64, x1: i64, y: i64, net: &str) -> Wire {
    let least = ceil_grid(MN_D / TRACK_WIDTH + 1);
    let (mut x0, mut x1) = (x0 - VIA_REACH, x1 + VIA_REACH);
    if x1 - x0 < least {
        let grow = ceil_grid((least - (x1 - x0)) / 2);
        x0 -= grow;
        x1 += grow;
    }
    Wire { layer, rect: Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), net: net.to_string() }
}

/// The unit tile, or with `dummy` the dummy tile of the same outline with every net on vss
///
/// Gates drop to Metal2 tracks below the row, sources and drains rise to
/// Metal2 tracks above it, and a vss tap strip runs along the top edge. The
/// array reaches the tile through its pins: Metal2 tracks for the decoded lines
/// and vtail, Metal4 risers for the pair gates, Metal4 pads for the outputs
/// and vdd. The dummy keeps the rows, tracks and tap but no Metal3 or Metal4, so the
/// array's buses can pass over it, and one Metal2 bar ties every track to the tap.
pub fn tile(parts: &UnitDevices, cell: &str, dummy: bool) -> Result<Placement, String> {
    let plan = plan(parts)?;
    let width = plan.width;
    let mut placement = placed_rows(parts, cell)?;

    // tap strip along the top edge, with Metal1 across the whole tile
    let tap = Rect::new(0, TAP_Y, width, TAP_Y + crate::layout::leaf::RING_WIDTH);
    placement.ties.push(PlacedTie { activ: tap, end_margin: CNT_B - CNT_C, net: "vss".to_string() });
    let tap_metal = Rect::new(0, TAP_Y + CNT_C - M1_C1, width, TAP_Y + CNT_C + CNT_A + M1_C1);
    let mut wires = vec![Wire { layer: Layer::Metal1, rect: tap_metal, net: "vss".to_string() }];

    // route strips up and gate pads down, noting each track's reach
    let mut reach: BTreeMap<(bool, String), (i64, i64)> = BTreeMap::new();
    let mut extend = |below: bool, name: &str, x: i64| {
        let span = reach.entry((below, name.to_string())).or_insert((x, x));
        span.0 = span.0.min(x);
        span.1 = span.1.max(x);
    };
    let half = STRIP_WIDTH / 2;
    for placed in &placement.rows {
        for j in 0..placed.row.strips() {
            let strip = placed.row.strip(j).moved(placed.x, placed.y);
            let name = placed.strips[j].as_str();
            if name == "vss" {
                wires.push(Wire { layer: Layer::Metal1, rect: Rect::new(strip.x0, strip.y0, strip.x1, tap_metal.y0 + M1_C1), net: name.to_string() });
                continue;
            }
            let y = track_y(&UPPER_TRACKS, name, false).ok_or_else(|| format!("{cell}: strip net {name} has no track"))?;
            let cx = (strip.x0 + strip.x1) / 2;
            wires.push(Wire { layer: Layer::Metal1, rect: Rect::new(strip.x0, strip.y0, strip.x1, y + VIA_REACH), net: name.to_string() });
            wires.push(Wire { layer: Layer::Via1, rect: Rect::centred(cx, y, V1_A), net: name.to_string() });
            extend(false, name, cx);
        }
        for (d, pad) in placed.row.pads() {
            let pad = pad.moved(placed.x, placed.y);
            let gate = placement.devices[placed.devices[d]].gate.as_str();
            let y = track_y(&LOWER_TRACKS, gate, true).ok_or_else(|| format!("{cell}: gate net {gate} has no track"))?;
            let cx = floor_grid((pad.x0 + pad.x1) / 2);
            wires.push(Wire { layer: Layer::Metal1, rect: Rect::new(cx - half, y - VIA_REACH, cx + half, pad.y1), net: gate.to_string() });
            wires.push(Wire { layer: Layer::Via1, rect: Rect::centred(cx, y, V1_A), net: gate.to_string() });
            extend(true, gate, cx);
        }
    }

    // stretch the tracks under the array's lines, risers and buses
    for name in ["d", "n", "p", "vtail"] {
        extend(true, name, plan.slots[0]);
        extend(true, name, plan.slots[plan.slots.len() - 1]);
    }
    extend(true, "inp", plan.risers[0]);
    extend(true, "inn", plan.risers[1]);
    for (name, x) in ["outp", "vdd", "outn"].iter().zip(plan.outputs) {
        extend(false, name, x);
    }
    if dummy {
        for span in reach.values_mut() {
            span.0 = span.0.min(ROW_X + VIA_REACH);
        }
    }

    // draw one Metal2 track per net and band
    for ((below, name), (x0, x1)) in &reach {
        let y = if *below { lower_track_y(name) } else { upper_track_y(name) };
        wires.push(track(Layer::Metal2, *x0, *x1, y, name));
    }

    if dummy {
        // tie every track to the tap through one Metal2 bar, and put every net on vss
        let bottom = LOWER_TOP - (LOWER_TRACKS.len() as i64 - 1) * TRACK_PITCH - TRACK_WIDTH / 2;
        let top = TAP_Y + CNT_C + CNT_A / 2;
        let bar_x = ROW_X + TRACK_WIDTH / 2;
        wires.push(Wire { layer: Layer::Metal2, rect: Rect::new(bar_x - TRACK_WIDTH / 2, bottom, bar_x + TRACK_WIDTH / 2, top + VIA_REACH), net: "vss".to_string() });
        wires.push(Wire { layer: Layer::Via1, rect: Rect::centred(bar_x, top, V1_A), net: "vss".to_string() });
        for wire in &mut wires {
            wire.net = "vss".to_string();
        }
        for device in &mut placement.devices {
            for terminal in [&mut device.drain, &mut device.gate, &mut device.source] {
                *terminal = "vss".to_string();
            }
        }
        for placed in &mut placement.rows {
            placed.strips.iter_mut().for_each(|s| *s = "vss".to_string());
        }
        placement.ports = vec![Port { name: "vss".to_string(), direction: Direction::Ground }];
        placement.pins.push(Pin { net: "vss".to_string(), layer: Layer::Metal1, rect: tap_metal });
        placement.wires = wires;
        return Ok(placement);
    }

    // stack the pair gates up to their Metal4 risers
    let riser_y0 = PHASE_Y[0].min(lower_track_y("inp")).min(lower_track_y("inn")) - VIA_REACH;
    let riser_y1 = PHASE_Y[3] + VIA_REACH;
    for (name, x) in ["inp", "inn"].iter().zip(plan.risers) {
        wires.extend(stack(x, lower_track_y(name), name));
        let riser = Rect::new(x - TRACK_WIDTH / 2, riser_y0, x + TRACK_WIDTH / 2, riser_y1);
        wires.push(Wire { layer: Layer::Metal4, rect: riser, net: name.to_string() });
        placement.pins.push(Pin { net: name.to_string(), layer: Layer::Metal4, rect: riser });
    }

    // stack the outputs and vdd up to Metal4 pads under the array's buses
    for (name, x) in ["outp", "vdd", "outn"].iter().zip(plan.outputs) {
        let y = upper_track_y(name);
        wires.extend(stack(x, y, name));
        let pad = Rect::centred(x, y, STACK_PAD);
        wires.push(Wire { layer: Layer::Metal4, rect: pad, net: name.to_string() });
        placement.pins.push(Pin { net: name.to_string(), layer: Layer::Metal4, rect: pad });
    }

    // label the decoded lines and vtail on their tracks, and vss on the tap
    for name in ["vtail", "p", "n", "d"] {
        let y = lower_track_y(name);
        let track = wires
            .iter()
            .find(|w| w.layer == Layer::Metal2 && w.net == name && w.rect.y0 < y && w.rect.y1 > y)
            .ok_or_else(|| format!("{cell}: net {name} has no track"))?;
        placement.pins.push(Pin { net: name.to_string(), layer: Layer::Metal2, rect: track.rect });
    }
    placement.pins.push(Pin { net: "vss".to_string(), layer: Layer::Metal1, rect: tap_metal });
    placement.wires = wires;
    Ok(placement)
}

/// Via2 and Via3 stacked at (x, y) with a Metal3 pad between
fn stack(x: i64, y: i64, net: &str) -> Vec<Wire> {
    vec![
        via(Layer::Via2, x, y, net),
        Wire { layer: Layer::Metal3, rect: Rect::centred(x, y, STACK_PAD), net: net.to_string() },
        via(Layer::Via3, x, y, net),
    ]
}
