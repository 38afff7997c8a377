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

/// Write a sizing file into a test's own folder
fn sizing_file(folder: &Path, text: &str) -> PathBuf {
    let path = folder.join("sizing.toml");
    fs::write(&path, text).unwrap();
    path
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
fn edited(table: &str, key: &str, new_key: &str, value: Option<&str>) -> String {
    rewritten(&fs::read_to_string(provisional()).unwrap(), table, key, new_key, value)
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

/// One device line of the netlist
#[derive(Debug)]
struct Card {
    nets: Vec<String>,
    w: i64,
    l: i64,
    ng: i64,
    /// as, ad, ps and pd in square nanometres and nanometres, where stated
    diffusion: Option<[i64; 4]>,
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

fn read_netlist(path: &Path) -> BTreeMap<String, Card> {
    let mut cards = BTreeMap::new();
    for line in fs::read_to_string(path).unwrap().lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let parameter = |key: &str| {
            let prefix = format!("{key}=");
            words.iter().find(|w| w.starts_with(&prefix)).map(|w| w[prefix.len()..].to_string())
        };
        let required = |key: &str| parameter(key).unwrap_or_else(|| panic!("{line}: no {key}="));
        let diffusion = match (parameter("as"), parameter("ad"), parameter("ps"), parameter("pd")) {
            (Some(a), Some(b), Some(c), Some(d)) => Some([square_nanometres(&a), square_nanometres(&b), nanometres(&c), nanometres(&d)]),
            (None, None, None, None) => None,
            _ => panic!("{line}: as, ad, ps and pd go together"),
        };
        let card = Card {
            nets: words[1..5].iter().map(|n| n.to_string()).collect(),
            w: nanometres(&required("w")),
            l: nanometres(&required("l")),
            ng: required("ng").parse().unwrap(),
            diffusion,
        };
        assert!(cards.insert(words[0][1..].to_string(), card).is_none(), "{line}: name used twice");
    }
    cards
}

fn read_placement(out: &Path) -> serde_json::Value {
    serde_json::from_str(&fs::read_to_string(out.join("vm_unit.place.json")).unwrap()).unwrap()
}

fn covers(outer: &[i64; 4], inner: &[i64; 4]) -> bool {
    outer[0] <= inner[0] && outer[1] <= inner[1] && outer[2] >= inner[2] && outer[3] >= inner[3]
}

/// Gates that cross an Activ from bottom to top, left to right
fn crossing_gates(activ: &[i64; 4], gates: &[[i64; 4]]) -> Vec<[i64; 4]> {
    let mut crossing: Vec<[i64; 4]> =
        gates.iter().filter(|g| g[0] < activ[2] && g[2] > activ[0] && g[1] <= activ[1] && g[3] >= activ[3]).copied().collect();
    crossing.sort();
    crossing
}

#[test]
fn netlist_and_gds_draw_the_same_devices() {
    let folder = common::fresh_folder("netlist_and_gds_draw_the_same_devices");

    // draw with one-finger and with two-finger switches
    for fingers in ["1", "2"] {
        println!("switches of {fingers} fingers");
        let sizing = sizing_file(&folder, &edited("unit.switch", "fingers", "fingers", Some(fingers)));
        let out = folder.join(format!("views_{fingers}"));
        tile_views(&sizing, &out);

        // compare device names of netlist and placement
        let cards = read_netlist(&out.join("vm_unit.spice"));
        let placement = read_placement(&out);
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

        // measure each device at its placed position, half a shared Activ each
        let mut matched: BTreeMap<usize, Vec<&str>> = BTreeMap::new();
        for device in devices {
            let name = device["name"].as_str().unwrap();
            let (x, y) = (device["x"].as_i64().unwrap(), device["y"].as_i64().unwrap());
            let index = activs
                .iter()
                .position(|a| a[0] == x && a[1] == y)
                .unwrap_or_else(|| panic!("{name}: no Activ at ({x}, {y})"));
            let activ = activs[index];
            matched.entry(index).or_default().push(device["shared"].as_str().unwrap_or("alone"));
            let crossing = crossing_gates(&activ, &gates);
            let half = crossing.len() / 2;
            let fingers = match device["shared"].as_str() {
                None => &crossing[..],
                Some("Left") => &crossing[..half],
                Some(side) => {
                    assert_eq!(side, "Right", "{name}: side");
                    &crossing[half..]
                }
            };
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

        // allow one device per Activ, or the two sides of a shared drain
        for (index, sides) in &matched {
            assert!(sides == &["alone"] || sides == &["Left", "Right"], "Activ {:?} holds {sides:?}", activs[*index]);
        }

        // leave only the guard ring's Activ unmatched
        let unmatched = activs.iter().enumerate().filter(|(i, _)| !matched.contains_key(i));
        for (_, activ) in unmatched {
            assert!(selects.iter().any(|s| covers(s, activ)), "Activ {activ:?} belongs to no device and no ring");
        }
    }
}

#[test]
fn shared_drains_draw_one_activ_per_pair() {
    let folder = common::fresh_folder("shared_drains_draw_one_activ_per_pair");
    let out = folder.join("views");

    // draw one-finger switches 2.53 um wide
    let wide = edited("unit.switch", "w_um", "w_um", Some("2.53"));
    let text = rewritten(&wide, "unit.switch", "fingers", "fingers", Some("1"));
    tile_views(&sizing_file(&folder, &text), &out);
    let placement = read_placement(&out);
    let devices = placement["devices"].as_array().unwrap();
    let wires = placement["wires"].as_array().unwrap();
    let library = gds21::GdsLibrary::load(out.join("vm_unit.gds")).expect("GDS reads back");
    let activs = read_rects(&library, "vm_unit", Layer::Activ, Purpose::Drawing).unwrap();
    let gates = read_rects(&library, "vm_unit", Layer::GatPoly, Purpose::Drawing).unwrap();

    // find each pair's one Activ and its two gates
    let side = |d: &serde_json::Value, s: &str| d["shared"].as_str() == Some(s);
    let lefts: Vec<&serde_json::Value> = devices.iter().filter(|d| side(d, "Left")).collect();
    assert_eq!(lefts.len(), 3, "three shared drains");
    for left in lefts {
        let (x, y) = (left["x"].as_i64().unwrap(), left["y"].as_i64().unwrap());
        let right = devices
            .iter()
            .find(|d| side(d, "Right") && d["x"].as_i64() == Some(x) && d["y"].as_i64() == Some(y))
            .expect("a right device beside each left one");
        let names = (left["name"].as_str().unwrap(), right["name"].as_str().unwrap());
        let at: Vec<&[i64; 4]> = activs.iter().filter(|a| a[0] == x && a[1] == y).collect();
        assert_eq!(at.len(), 1, "{names:?}: one Activ");
        let activ = at[0];
        let crossing = crossing_gates(activ, &gates);
        assert_eq!(crossing.len(), 2, "{names:?}: two gates");

        // find the drain's Metal1 between the two gates
        let drain = left["drain"].as_str().unwrap();
        assert_eq!(right["drain"].as_str(), Some(drain), "{names:?}: one drain net");
        let between = wires.iter().filter(|w| {
            let r = &w["rect"];
            let (x0, x1, y0, y1) = (r["x0"].as_i64().unwrap(), r["x1"].as_i64().unwrap(), r["y0"].as_i64().unwrap(), r["y1"].as_i64().unwrap());
            w["layer"] == "Metal1" && w["net"] == drain && x0 >= crossing[0][2] && x1 <= crossing[1][0] && y0 < activ[3] && y1 > activ[1]
        });
        assert_eq!(between.count(), 1, "{names:?}: drain strip between the gates");
        println!("{names:?}: one Activ {activ:?}, drain {drain} between gates at x {} and {}", crossing[0][0], crossing[1][0]);
    }

    // compare as, ad, ps and pd with the hand values for W = 2.53 um
    let cards = read_netlist(&out.join("vm_unit.spice"));
    let hand = [2530 * 340, 2530 * 380 / 2, 2 * (2530 + 340), 2530 + 380];
    for device in devices {
        let name = device["name"].as_str().unwrap();
        let expected = device["shared"].as_str().map(|_| hand);
        println!("{name}: as, ad, ps, pd {:?}, expected {expected:?}", cards[name].diffusion);
        assert_eq!(cards[name].diffusion, expected, "{name}: diffusion");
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
    let parts = [("tail", unit.tail, devices.tail), ("pair", unit.pair, devices.pair), ("switch", unit.switch, devices.switch)];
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
