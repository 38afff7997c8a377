// Tile vm unit cell

mod common;

use quevra::gds::read_rects;
use quevra::layout::geom::Rect;
use quevra::layout::rules::{Layer, Purpose};
use quevra::size::vm::VmSizing;
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const VIEWS: [&str; 4] = ["vm_unit.spice", "vm_unit.gds", "vm_unit.lef", "vm_unit.place.json"];

fn provisional() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vm_sizing_provisional.toml")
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

/// Provisional sizing with one line of a table rewritten as `new_key = value`
///
/// An empty `table` means the top level. Without `value` the old value stays.
fn edited(table: &str, key: &str, new_key: &str, value: Option<&str>) -> String {
    let text = fs::read_to_string(provisional()).unwrap();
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
    assert_eq!(replaced, 1, "provisional sizing has no single {table}.{key}");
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
    let text = edited("unit.quad", "l_um", "l_um", Some("0.132"));
    assert_refused("length_off_grid_is_refused", Some(&text), &["unit.quad.l_um"]);
}

#[test]
fn length_below_minimum_is_refused() {
    let text = edited("unit.quad", "l_um", "l_um", Some("0.12"));
    assert_refused("length_below_minimum_is_refused", Some(&text), &["unit.quad.l_um", "Gat.a1"]);
}

#[test]
fn unknown_kit_is_refused() {
    let text = edited("", "kit", "kit", Some("\"nokit\""));
    assert_refused("unknown_kit_is_refused", Some(&text), &["nokit"]);
}

/// One device line of the netlist
#[derive(Debug)]
struct Card {
    nets: Vec<String>,
    w: i64,
    l: i64,
    ng: i64,
}

/// SPICE length in micrometres, such as 0.13u, as whole nanometres
fn nanometres(value: &str) -> i64 {
    let number = value.strip_suffix('u').unwrap_or_else(|| panic!("{value} is not in micrometres"));
    let (whole, fraction) = number.split_once('.').unwrap_or((number, ""));
    assert!(fraction.len() <= 3, "{value} is finer than 1 nm");
    let whole: i64 = whole.parse().unwrap();
    let fraction: i64 = format!("{fraction:0<3}").parse().unwrap();
    whole * 1000 + fraction
}

fn read_netlist(path: &Path) -> BTreeMap<String, Card> {
    let mut cards = BTreeMap::new();
    for line in fs::read_to_string(path).unwrap().lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let parameter = |key: &str| {
            let prefix = format!("{key}=");
            let word = words.iter().find(|w| w.starts_with(&prefix));
            word.unwrap_or_else(|| panic!("{line}: no {key}="))[prefix.len()..].to_string()
        };
        let card = Card {
            nets: words[1..5].iter().map(|n| n.to_string()).collect(),
            w: nanometres(&parameter("w")),
            l: nanometres(&parameter("l")),
            ng: parameter("ng").parse().unwrap(),
        };
        assert!(cards.insert(words[0][1..].to_string(), card).is_none(), "{line}: name used twice");
    }
    cards
}

fn covers(outer: &[i64; 4], inner: &[i64; 4]) -> bool {
    outer[0] <= inner[0] && outer[1] <= inner[1] && outer[2] >= inner[2] && outer[3] >= inner[3]
}

#[test]
fn netlist_and_gds_draw_the_same_devices() {
    let out = common::fresh_folder("netlist_and_gds_draw_the_same_devices").join("views");
    tile_views(&provisional(), &out);

    // compare device names of netlist and placement
    let cards = read_netlist(&out.join("vm_unit.spice"));
    let placement: serde_json::Value =
        serde_json::from_str(&fs::read_to_string(out.join("vm_unit.place.json")).unwrap()).unwrap();
    let devices = placement["devices"].as_array().expect("placement lists devices");
    let placed: BTreeSet<&str> = devices.iter().map(|d| d["name"].as_str().unwrap()).collect();
    let netlisted: BTreeSet<&str> = cards.keys().map(String::as_str).collect();
    println!("netlist devices: {netlisted:?}");
    assert_eq!(netlisted, placed);

    // read Activ, GatPoly and pSD back
    let library = gds21::GdsLibrary::load(out.join("vm_unit.gds")).expect("GDS reads back");
    let rects = |layer| read_rects(&library, "vm_unit", layer, Purpose::Drawing).unwrap();
    let (activs, gates, selects) = (rects(Layer::Activ), rects(Layer::GatPoly), rects(Layer::PSd));
    println!("GDS: {} Activ, {} GatPoly, {} pSD", activs.len(), gates.len(), selects.len());

    // measure each device at its placed position
    let mut matched = BTreeSet::new();
    for device in devices {
        let name = device["name"].as_str().unwrap();
        let (x, y) = (device["x"].as_i64().unwrap(), device["y"].as_i64().unwrap());
        let index = activs
            .iter()
            .position(|a| a[0] == x && a[1] == y)
            .unwrap_or_else(|| panic!("{name}: no Activ at ({x}, {y})"));
        assert!(matched.insert(index), "{name}: Activ at ({x}, {y}) already taken");
        let activ = activs[index];
        let fingers: Vec<&[i64; 4]> = gates
            .iter()
            .filter(|g| g[0] < activ[2] && g[2] > activ[0] && g[1] <= activ[1] && g[3] >= activ[3])
            .collect();
        assert!(!fingers.is_empty(), "{name}: no gate crosses its Activ");
        let l = fingers[0][2] - fingers[0][0];
        assert!(fingers.iter().all(|g| g[2] - g[0] == l), "{name}: fingers of unequal length");
        let count = fingers.len() as i64;
        let drawn = ((activ[3] - activ[1]) * count, l, count);

        // compare with the netlist line
        let card = &cards[name];
        println!("{name}: drawn W {} L {} ng {}, netlist {card:?}", drawn.0, drawn.1, drawn.2);
        assert_eq!((card.w, card.l, card.ng), drawn, "{name}: W, L, ng");
        let nets: Vec<&str> = ["drain", "gate", "source", "body"].iter().map(|t| device[t].as_str().unwrap()).collect();
        assert_eq!(card.nets, nets, "{name}: nets");
    }

    // leave only the guard ring's Activ unmatched
    let unmatched = activs.iter().enumerate().filter(|(i, _)| !matched.contains(i));
    for (_, activ) in unmatched {
        assert!(selects.iter().any(|s| covers(s, activ)), "Activ {activ:?} belongs to no device and no ring");
    }
}

#[test]
fn two_runs_write_identical_views() {
    let folder = common::fresh_folder("two_runs_write_identical_views");
    let (first, second) = (folder.join("first"), folder.join("second"));
    tile_views(&provisional(), &first);
    tile_views(&provisional(), &second);

    // compare every view byte for byte
    for view in VIEWS {
        let a = fs::read(first.join(view)).unwrap();
        let b = fs::read(second.join(view)).unwrap();
        println!("{view}: {} and {} bytes", a.len(), b.len());
        assert!(a == b, "{view} differs between runs");
    }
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
    let sizing = VmSizing::read(&provisional()).expect("provisional sizing reads");
    let devices = sizing.unit_devices().unwrap();
    let unit = &sizing.unit;
    let parts = [
        ("tail", unit.tail, devices.tail),
        ("pair", unit.pair, devices.pair),
        ("quad", unit.quad, devices.quad),
        ("switch", unit.switch, devices.switch),
    ];
    for (part, size, nmos) in parts {
        // measure the drawn gates over the Activ
        let shapes = nmos.shapes();
        let activ = shapes.iter().find(|s| s.layer == Layer::Activ).expect("device has Activ").rect;
        let gates: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.layer == Layer::GatPoly && s.rect.y0 <= activ.y0 && s.rect.y1 >= activ.y1)
            .map(|s| s.rect)
            .collect();
        let l = gates[0].width();
        assert!(gates.iter().all(|g| g.width() == l), "{part}: fingers of unequal length");
        let total_w = activ.height() * gates.len() as i64;
        println!("{part}: drawn W {total_w} nm L {l} nm in {} fingers, requested {size:?}", gates.len());

        // compare with the request
        assert_eq!(l, requested_nm(size.l_um), "{part}: L");
        assert_eq!(total_w, requested_nm(size.w_um), "{part}: W");
        assert_eq!(gates.len() as i64, size.fingers, "{part}: fingers");
    }
}
