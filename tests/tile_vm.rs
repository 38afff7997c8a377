// Tile vm array tiles

mod common;

use quevra::gds::read_rects;
use quevra::layout::leaf::{FingerRow, INNER_DIFFUSION, OUTER_DIFFUSION};
use quevra::layout::rules::{ACT_C, GRID, Layer, Purpose};
use quevra::netlist::{microns, square_microns};
use quevra::size::vm::VmSizing;
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CELLS: [&str; 2] = ["vm_unit", "vm_dummy"];
const EXTENSIONS: [&str; 4] = ["spice", "gds", "lef", "place.json"];

fn unit_sizing() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vm_unit_sizing.toml")
}

fn tile(sizing: &Path, out: &Path) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_quevra"))
        .args(["tile", "vm", "--cell", "unit", "--sizing"])
        .arg(sizing)
        .arg("--out")
        .arg(out)
        .output()
        .expect("quevra runs");
    println!("tile into {}: {}", out.display(), output.status);
    output
}

fn tile_views(sizing: &Path, out: &Path) {
    let output = tile(sizing, out);
    assert!(output.status.success(), "tile failed: {}", String::from_utf8_lossy(&output.stderr));
}

/// Unit sizing with one line of a table rewritten as `new_key = value`
fn edited(table: &str, key: &str, new_key: &str, value: Option<&str>) -> String {
    rewritten(&fs::read_to_string(unit_sizing()).unwrap(), table, key, new_key, value)
}

/// Sizing text with one line of a table rewritten as `new_key = value`
///
/// An empty `table` means the top level. Without `value` the old value stays.
fn rewritten(text: &str, table: &str, key: &str, new_key: &str, value: Option<&str>) -> String {
    let mut current = String::new();
    let mut replaced = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with('[') {
            current = trimmed.trim_matches(|c| c == '[' || c == ']').to_string();
        }
        let parts = trimmed.split_once('=').map(|(k, v)| (k.trim(), v.trim()));
        match parts {
            Some((k, old)) if current == table && k == key && !trimmed.starts_with('#') => {
                lines.push(format!("{new_key} = {}", value.unwrap_or(old)));
                replaced += 1;
            }
            _ => lines.push(line.to_string()),
        }
    }
    assert_eq!(replaced, 1, "sizing has no single {table}.{key}");
    lines.join("\n") + "\n"
}

/// Run tile on a bad sizing file and check that it is refused cleanly
fn assert_refused(test: &str, text: Option<&str>, words: &[&str]) {
    let folder = common::fresh_folder(test);
    let sizing = folder.join("sizing.toml");
    if let Some(text) = text {
        fs::write(&sizing, text).unwrap();
    }
    let out = folder.join("out");
    let output = tile(&sizing, &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("stderr: {}", stderr.trim_end());

    // check the exit, the message and the out folder
    assert!(!output.status.success(), "{test}: tile accepted the file");
    let shown = sizing.display().to_string();
    for word in std::iter::once(shown.as_str()).chain(words.iter().copied()) {
        assert!(stderr.contains(word), "{test}: message does not name {word}");
    }
    let left = fs::read_dir(&out).map(|entries| entries.count()).unwrap_or(0);
    assert_eq!(left, 0, "{test}: {} holds {left} entries", out.display());
}

#[test]
fn missing_sizing_is_refused() {
    assert_refused("missing_sizing_is_refused", None, &[]);
}

#[test]
fn garbled_sizing_is_refused() {
    assert_refused("garbled_sizing_is_refused", Some("this is not TOML [unit.tail\nw_um = = 5\n"), &[]);
}

#[test]
fn unknown_key_is_refused() {
    let text = edited("unit.pair", "w_um", "wdth_um", None);
    assert_refused("unknown_key_is_refused", Some(&text), &["unit.pair.wdth_um"]);
}

#[test]
fn zero_width_is_refused() {
    let text = edited("unit.tail", "w_um", "w_um", Some("0"));
    assert_refused("zero_width_is_refused", Some(&text), &["unit.tail.w_um"]);
}

#[test]
fn negative_length_is_refused() {
    let text = edited("unit.pair", "l_um", "l_um", Some("-0.13"));
    assert_refused("negative_length_is_refused", Some(&text), &["unit.pair.l_um"]);
}

#[test]
fn zero_fingers_are_refused() {
    let text = edited("unit.switch", "fingers", "fingers", Some("0"));
    assert_refused("zero_fingers_are_refused", Some(&text), &["unit.switch.fingers"]);
}

#[test]
fn length_off_grid_is_refused() {
    let text = edited("unit.switch", "l_um", "l_um", Some("0.132"));
    assert_refused("length_off_grid_is_refused", Some(&text), &["unit.switch.l_um"]);
}

#[test]
fn length_below_minimum_is_refused() {
    let text = edited("unit.switch", "l_um", "l_um", Some("0.12"));
    assert_refused("length_below_minimum_is_refused", Some(&text), &["unit.switch.l_um", "Gat.a1"]);
}

#[test]
fn unknown_kit_is_refused() {
    let text = edited("", "kit", "kit", Some("\"nokit\""));
    assert_refused("unknown_kit_is_refused", Some(&text), &["nokit"]);
}

#[test]
fn two_finger_switches_are_refused() {
    // keep the total width, so only the finger count is wrong
    let wide = edited("unit.switch", "w_um", "w_um", Some("3.2"));
    let text = rewritten(&wide, "unit.switch", "fingers", "fingers", Some("2"));
    assert_refused("two_finger_switches_are_refused", Some(&text), &["unit.switch.fingers"]);
}

#[test]
fn odd_pair_fingers_are_refused() {
    // three fingers of 2.88 um, each on the grid
    let text = edited("unit.pair", "fingers", "fingers", Some("3"));
    assert_refused("odd_pair_fingers_are_refused", Some(&text), &["unit.pair.fingers"]);
}

#[test]
fn tile_too_narrow_for_its_metal3_lines_is_refused() {
    // two pair fingers of 4.32 um take two gate pitches off each pair, and the
    // 8.16 um tile then holds 11 of the 13 lines that a column can need
    let text = edited("unit.pair", "fingers", "fingers", Some("2"));
    assert_refused("tile_too_narrow_for_its_metal3_lines_is_refused", Some(&text), &["Metal3 lines", "holds only", "unit.pair.fingers"]);
}

/// One device line of the netlist
#[derive(Debug, PartialEq)]
struct Card {
    nets: Vec<String>,
    w: i64,
    l: i64,
    ng: i64,
    /// as, ad, ps and pd in square nanometres and nanometres
    diffusion: [i64; 4],
}

/// SPICE number with a scale suffix as a whole count of `digits` decimals
fn fixed_point(value: &str, suffix: char, digits: usize) -> i64 {
    let number = value.strip_suffix(suffix).unwrap_or_else(|| panic!("{value} does not end in {suffix}"));
    let (whole, fraction) = number.split_once('.').unwrap_or((number, ""));
    assert!(fraction.len() <= digits, "{value} is finer than its unit");
    let whole: i64 = whole.parse().unwrap();
    let fraction: i64 = format!("{fraction:0<digits$}").parse().unwrap();
    whole * 10_i64.pow(digits as u32) + fraction
}

/// SPICE length in micrometres, such as 0.13u, as whole nanometres
fn nanometres(value: &str) -> i64 {
    fixed_point(value, 'u', 3)
}

/// SPICE area in square metres, such as 0.8602p, as whole square nanometres
fn square_nanometres(value: &str) -> i64 {
    fixed_point(value, 'p', 6)
}

/// Device lines of a netlist by name
fn parse_netlist(text: &str) -> BTreeMap<String, Card> {
    let mut cards = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let required = |key: &str| {
            let prefix = format!("{key}=");
            words.iter().find(|w| w.starts_with(&prefix)).map(|w| w[prefix.len()..].to_string()).unwrap_or_else(|| panic!("{line}: no {key}="))
        };
        let card = Card {
            nets: words[1..5].iter().map(|n| n.to_string()).collect(),
            w: nanometres(&required("w")),
            l: nanometres(&required("l")),
            ng: required("ng").parse().unwrap(),
            diffusion: [square_nanometres(&required("as")), square_nanometres(&required("ad")), nanometres(&required("ps")), nanometres(&required("pd"))],
        };
        assert!(cards.insert(words[0][1..].to_string(), card).is_none(), "{line}: name used twice");
    }
    cards
}

fn read_netlist(path: &Path) -> BTreeMap<String, Card> {
    parse_netlist(&fs::read_to_string(path).unwrap())
}

fn read_placement(out: &Path, cell: &str) -> serde_json::Value {
    serde_json::from_str(&fs::read_to_string(out.join(format!("{cell}.place.json"))).unwrap()).unwrap()
}

fn integer(value: &serde_json::Value) -> i64 {
    value.as_i64().unwrap_or_else(|| panic!("{value} is not an integer"))
}

/// One finger row as read back from the GDS
struct DrawnRow {
    /// Activ pieces of the row, left to right, each abutting the next
    pieces: Vec<[i64; 4]>,
    /// Gates that cross a piece from bottom to top, left to right, with the channel width under each
    gates: Vec<([i64; 4], i64)>,
    /// Device name of each gate, from the placement
    devices: Vec<String>,
    /// Net of each strip, from the placement
    strips: Vec<String>,
}

/// Finger rows of a written cell: Activ and GatPoly from the GDS, device order and strip nets from the placement
fn drawn_rows(out: &Path, cell: &str) -> (Vec<DrawnRow>, Vec<[i64; 4]>) {
    let library = gds21::GdsLibrary::load(out.join(format!("{cell}.gds"))).expect("GDS reads back");
    let activs = read_rects(&library, cell, Layer::Activ, Purpose::Drawing).unwrap();
    let polys = read_rects(&library, cell, Layer::GatPoly, Purpose::Drawing).unwrap();
    let placement = read_placement(out, cell);
    let names: Vec<&str> = placement["devices"].as_array().unwrap().iter().map(|d| d["name"].as_str().unwrap()).collect();
    let mut used = BTreeSet::new();
    let mut rows = Vec::new();
    for row in placement["rows"].as_array().expect("placement lists rows") {
        let (x, y) = (integer(&row["x"]), integer(&row["y"]));

        // chain the abutting Activ pieces from the row's origin
        let mut pieces: Vec<[i64; 4]> = Vec::new();
        let mut edge = x;
        while let Some(index) = activs.iter().position(|a| a[0] == edge && a[1] == y) {
            assert!(used.insert(index), "{cell}: Activ {:?} in two rows", activs[index]);
            pieces.push(activs[index]);
            edge = activs[index][2];
        }
        assert!(!pieces.is_empty(), "{cell}: no Activ at the row origin ({x}, {y})");

        // find the gates over each piece
        let mut gates: Vec<([i64; 4], i64)> = Vec::new();
        for piece in &pieces {
            for g in polys.iter().filter(|g| g[0] >= piece[0] && g[2] <= piece[2] && g[1] < piece[1] && g[3] > piece[3]) {
                gates.push((*g, piece[3] - piece[1]));
            }
        }
        gates.sort();

        // name each gate by its device in the row
        let row_devices: Vec<usize> = row["devices"].as_array().unwrap().iter().map(|d| integer(d) as usize).collect();
        let listed = row["row"]["gates"].as_array().unwrap();
        assert_eq!(gates.len(), listed.len(), "{cell}: row at ({x}, {y}) lists {} gates, the GDS crosses {}", listed.len(), gates.len());
        let devices = listed.iter().map(|g| names[row_devices[integer(&g["device"]) as usize]].to_string()).collect();
        let strips = row["strips"].as_array().unwrap().iter().map(|s| s.as_str().unwrap().to_string()).collect();
        rows.push(DrawnRow { pieces, gates, devices, strips });
    }
    let others = activs.iter().enumerate().filter(|(i, _)| !used.contains(i)).map(|(_, a)| *a).collect();
    (rows, others)
}

fn covers(outer: &[i64; 4], inner: &[i64; 4]) -> bool {
    outer[0] <= inner[0] && outer[1] <= inner[1] && outer[2] >= inner[2] && outer[3] >= inner[3]
}

#[test]
fn netlist_and_gds_draw_the_same_devices() {
    let folder = common::fresh_folder("netlist_and_gds_draw_the_same_devices");
    let out = folder.join("views");
    tile_views(&unit_sizing(), &out);

    for cell in CELLS {
        println!("{cell}");

        // compare device names of netlist and placement, less the shorted dummies
        let cards = read_netlist(&out.join(format!("{cell}.spice")));
        let placement = read_placement(&out, cell);
        let devices = placement["devices"].as_array().expect("placement lists devices");
        let shorted = |d: &serde_json::Value| ["gate", "source", "body"].iter().all(|t| d[*t] == d["drain"]);
        let placed: BTreeSet<&str> = devices.iter().filter(|d| !shorted(d)).map(|d| d["name"].as_str().unwrap()).collect();
        let netlisted: BTreeSet<&str> = cards.keys().map(String::as_str).collect();
        println!("netlist devices: {netlisted:?}");
        assert_eq!(netlisted, placed);

        // gather each device's gates over the Activ
        let (rows, others) = drawn_rows(&out, cell);
        let mut fingers: BTreeMap<&str, Vec<(i64, i64)>> = BTreeMap::new();
        for row in &rows {
            for ((gate, width), device) in row.gates.iter().zip(&row.devices) {
                fingers.entry(device.as_str()).or_default().push((*width, gate[2] - gate[0]));
            }
        }

        // compare W, L and ng with each netlist line
        for device in devices {
            let name = device["name"].as_str().unwrap();
            let gates = fingers.get(name).unwrap_or_else(|| panic!("{cell}: {name} has no gate over Activ"));
            let l = gates[0].1;
            assert!(gates.iter().all(|g| g.1 == l), "{cell}: {name} has gates of unequal length");
            let drawn = (gates.iter().map(|g| g.0).sum::<i64>(), l, gates.len() as i64);
            if shorted(device) {
                println!("{name}: drawn W {} L {} ng {}, a shorted dummy that the netlist leaves out", drawn.0, drawn.1, drawn.2);
                continue;
            }
            let card = &cards[name];
            println!("{name}: drawn W {} L {} ng {}, netlist {card:?}", drawn.0, drawn.1, drawn.2);
            assert_eq!((card.w, card.l, card.ng), drawn, "{cell}: {name}: W, L, ng");
            let nets: Vec<&str> = ["drain", "gate", "source", "body"].iter().map(|t| device[t].as_str().unwrap()).collect();
            assert_eq!(card.nets, nets, "{cell}: {name}: nets");
        }

        // leave only the tap's Activ outside the rows
        let library = gds21::GdsLibrary::load(out.join(format!("{cell}.gds"))).unwrap();
        let selects = read_rects(&library, cell, Layer::PSd, Purpose::Drawing).unwrap();
        println!("{cell}: {} rows, {} Activ outside them", rows.len(), others.len());
        for activ in &others {
            assert!(selects.iter().any(|s| covers(s, activ)), "{cell}: Activ {activ:?} belongs to no row and no tap");
        }
    }
}

/// Where the Activ pieces leave part of a window uncovered, if they do
fn diffusion_gap(pieces: &[[i64; 4]], window: &[i64; 4]) -> Option<String> {
    let mut crossing: Vec<&[i64; 4]> = pieces.iter().filter(|p| p[0] < window[2] && p[2] > window[0]).collect();
    crossing.sort();
    let mut edge = window[0];
    for piece in crossing {
        if piece[0] > edge {
            return Some(format!("Activ gap from x = {edge} to {}", piece[0]));
        }
        if piece[1] > window[1] || piece[3] < window[3] {
            return Some(format!("Activ {piece:?} does not span y = {} to {}", window[1], window[3]));
        }
        edge = edge.max(piece[2]);
    }
    (edge < window[2]).then(|| format!("Activ stops at x = {edge}, short of {}", window[2]))
}

#[test]
fn pair_drains_share_one_diffusion_with_switch_sources() {
    let folder = common::fresh_folder("pair_drains_share_one_diffusion_with_switch_sources");
    let out = folder.join("views");
    tile_views(&unit_sizing(), &out);

    // take the main row, the one that holds the pairs
    let (rows, _) = drawn_rows(&out, "vm_unit");
    let main = rows.iter().find(|r| r.devices.iter().any(|d| d == "pair_p")).expect("a row holds pair_p");
    let switch = |name: &str| name.starts_with("steer") || name.starts_with("dump");

    // check each da or db strip between a pair gate and a switch gate
    let mut shared = 0;
    for j in 1..main.gates.len() {
        let (left, right) = (main.devices[j - 1].as_str(), main.devices[j].as_str());
        let net = main.strips[j].as_str();
        let mixed = (left.starts_with("pair") && switch(right)) || (switch(left) && right.starts_with("pair"));
        if !mixed || !["da", "db"].contains(&net) {
            continue;
        }
        let ((a, height_a), (b, height_b)) = (main.gates[j - 1], main.gates[j]);
        let bottom = main.pieces[0][1];
        let window = [a[2], bottom, b[0], bottom + height_a.min(height_b)];

        // walk the Activ across the window without a gap
        let at = format!("strip {j} ({net}) between {left} and {right}");
        if let Some(gap) = diffusion_gap(&main.pieces, &window) {
            panic!("{at}: {gap}");
        }
        println!("{at}: one diffusion from x = {} to {}", window[0], window[2]);

        // open one grid step at the piece that starts inside the strip, and expect a gap
        let opened: Vec<[i64; 4]> =
            main.pieces.iter().map(|p| if p[0] > window[0] && p[0] < window[2] { [p[0] + GRID, p[1], p[2], p[3]] } else { *p }).collect();
        let gap = diffusion_gap(&opened, &window);
        println!("{at}, opened one grid step: {gap:?}");
        assert!(gap.is_some(), "{at}: a gap of one grid step goes unseen");
        shared += 1;
    }
    assert_eq!(shared, 4, "four pair drain strips beside switches");

    // Hand values from the kit rules. An inner strip is INNER = 380 nm
    // between gates. Between equal gates each side takes half, 190 nm;
    // between a switch (1.6 um) and a pair finger (2.16 um) the Activ steps
    // Act.c = 230 nm from the wider gate, so the switch takes 380 - 230 = 150
    // nm at 1.6 um and the pair 230 nm at 2.16 um. A share's perimeter is
    // twice its width plus the gate edge, and the wider share the step's edge.
    //   steer_ap source da, beside pair_p: as = 150 x 1600 = 240000 nm2, ps = 2 x 150 + 1600 = 1900 nm
    //   steer_ap drain outp, beside steer_bn: ad = 190 x 1600 = 304000 nm2, pd = 2 x 190 + 1600 = 1980 nm
    //   pair_p source tail, two strips of two 190 nm halves: as = 4 x 190 x 2160 = 1641600 nm2,
    //     ps = 4 x (2 x 190 + 2160) = 10160 nm
    //   pair_p drain da, two outer 230 nm shares and one strip of two 190 nm halves:
    //     ad = (230 + 190 + 190 + 230) x 2160 = 1814400 nm2,
    //     pd = 2 x (2 x 230 + 2160) + 2 x (2 x 190 + 2160) + 2 x (2160 - 1600) = 11440 nm,
    //     the last term the two edges where the Activ steps down to a switch
    // OUTER = 340 nm is the Activ edge to the first gate, which neither device touches.
    assert_eq!((OUTER_DIFFUSION, INNER_DIFFUSION, ACT_C), (340, 380, 230), "kit rules behind the hand values");
    let hand: [(&str, i64, [i64; 4]); 2] = [("steer_ap", 1600, [240_000, 304_000, 1900, 1980]), ("pair_p", 2160, [1_641_600, 1_814_400, 10_160, 11_440])];
    let text = fs::read_to_string(out.join("vm_unit.spice")).unwrap();
    let cards = parse_netlist(&text);
    for (name, finger_w, expected) in hand {
        println!("{name}: as, ad, ps, pd {:?}, by hand {expected:?}", cards[name].diffusion);
        assert_eq!(cards[name].diffusion, expected, "{name}: diffusion");

        // move each value one grid step, in area one step of strip width, and expect a mismatch
        let line = text.lines().find(|l| l.starts_with(&format!("X{name} "))).unwrap();
        let keys = [("as", GRID * finger_w), ("ad", GRID * finger_w), ("ps", GRID), ("pd", GRID)];
        for (k, (key, step)) in keys.iter().enumerate() {
            let shown = |v: i64| if k < 2 { square_microns(v) } else { microns(v) };
            for moved in [expected[k] - step, expected[k] + step] {
                let old = format!(" {key}={}", shown(expected[k]));
                assert!(line.contains(&old), "{line}: no{old}");
                let changed = text.replace(line, &line.replace(&old, &format!(" {key}={}", shown(moved))));
                let diffusion = parse_netlist(&changed)[name].diffusion;
                println!("{name}: {key} moved to {}: {diffusion:?}", shown(moved));
                assert_ne!(diffusion, expected, "{name}: {key} one step off still matches");
            }
        }
    }
}

#[test]
fn two_runs_write_identical_views() {
    let folder = common::fresh_folder("two_runs_write_identical_views");
    let (first, second) = (folder.join("first"), folder.join("second"));
    tile_views(&unit_sizing(), &first);
    tile_views(&unit_sizing(), &second);

    // compare every view of both tiles byte for byte
    for cell in CELLS {
        for extension in EXTENSIONS {
            let view = format!("{cell}.{extension}");
            let a = fs::read(first.join(&view)).unwrap();
            let b = fs::read(second.join(&view)).unwrap();
            println!("{view}: {} and {} bytes", a.len(), b.len());
            assert!(a == b, "{view} differs between runs");
        }
    }
}

#[test]
fn dummy_ties_every_terminal_to_vss() {
    let folder = common::fresh_folder("dummy_ties_every_terminal_to_vss");
    let out = folder.join("views");
    tile_views(&unit_sizing(), &out);
    let unit = read_placement(&out, "vm_unit");
    let dummy = read_placement(&out, "vm_dummy");

    // check the dummy's port, and that its netlist holds no device
    let text = fs::read_to_string(out.join("vm_dummy.spice")).unwrap();
    let header: Vec<&str> = text.lines().filter(|l| l.starts_with(".subckt")).collect();
    println!("vm_dummy: {header:?}, {} devices in its netlist", read_netlist(&out.join("vm_dummy.spice")).len());
    assert_eq!(header, [".subckt vm_dummy vss"]);
    assert!(read_netlist(&out.join("vm_dummy.spice")).is_empty(), "vm_dummy's netlist lists a device");

    // check every drawn device on vss, at the unit's sizes
    let devices = |p: &serde_json::Value| p["devices"].as_array().unwrap().clone();
    let (own, drawn) = (devices(&unit), devices(&dummy));
    assert_eq!(own.len(), drawn.len(), "device count");
    for (u, d) in own.iter().zip(&drawn) {
        let name = d["name"].as_str().unwrap();
        println!("{name}: dummy {} on {}", d["nmos"], d["gate"]);
        assert_eq!(u["name"], d["name"], "device order");
        for terminal in ["drain", "gate", "source", "body"] {
            assert_eq!(d[terminal], "vss", "vm_dummy: {name} has its {terminal} off vss");
        }
        assert_eq!(u["nmos"], d["nmos"], "{name}: size differs from vm_unit");
    }
}

#[test]
fn unit_and_dummy_share_one_outline() {
    let folder = common::fresh_folder("unit_and_dummy_share_one_outline");
    let out = folder.join("views");
    tile_views(&unit_sizing(), &out);

    // read each tile's one prBoundary back
    let mut outlines = Vec::new();
    for cell in CELLS {
        let library = gds21::GdsLibrary::load(out.join(format!("{cell}.gds"))).expect("GDS reads back");
        let found = read_rects(&library, cell, Layer::Boundary, Purpose::Drawing).unwrap();
        println!("{cell}: prBoundary {found:?}");
        assert_eq!(found.len(), 1, "{cell}: one prBoundary");
        outlines.push(found[0]);
    }
    assert_eq!(outlines[0], outlines[1], "vm_unit and vm_dummy outlines");
}

/// Requested micrometres as nanometres, checked to be a whole number
fn requested_nm(um: f64) -> i64 {
    let nm = (um * 1000.0).round() as i64;
    // Divide back in f64: the quotient is correctly rounded, so it equals the
    // parsed value only when the nanometre count is exact.
    assert_eq!(nm as f64 / 1000.0, um, "{um} um is not a whole number of nanometres");
    nm
}

#[test]
fn drawn_devices_keep_the_requested_sizes() {
    let sizing = VmSizing::read(&unit_sizing()).expect("unit sizing reads");
    let devices = sizing.unit_devices().unwrap();
    let unit = &sizing.unit;
    let parts = [("tail", unit.tail, devices.tail), ("pair", unit.pair, devices.pair), ("switch", unit.switch, devices.switch)];
    for (part, size, nmos) in parts {
        // measure each gate over the Activ piece under it
        let row = FingerRow::new(nmos.row_gates(0)).unwrap();
        let pieces = row.activ();
        let mut total_w = 0;
        let mut lengths = Vec::new();
        for i in 0..row.gates.len() {
            let gate = row.gate(i);
            let under = pieces.iter().find(|a| a.x0 <= gate.x0 && a.x1 >= gate.x1).unwrap_or_else(|| panic!("{part}: gate {i} over no Activ"));
            assert!(gate.y0 < under.y0 && gate.y1 > under.y1, "{part}: gate {i} does not cross its Activ");
            total_w += under.height();
            lengths.push(gate.width());
        }
        let l = lengths[0];
        assert!(lengths.iter().all(|&g| g == l), "{part}: fingers of unequal length");
        println!("{part}: drawn W {total_w} nm L {l} nm in {} fingers, requested {size:?}", lengths.len());

        // compare with the request
        assert_eq!(l, requested_nm(size.l_um), "{part}: L");
        assert_eq!(total_w, requested_nm(size.w_um), "{part}: W");
        assert_eq!(lengths.len() as i64, size.fingers, "{part}: fingers");
    }
}
