// Layout check of vm_array

mod common;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use quevra::centroid::{self, Group};
use quevra::check::{ARRAY_CELL, DUMMY_CELL, UNIT_CELL, read_grid, um};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/layoutcheck").join(name)
}

fn rectangle(layer: i16, datatype: i16, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]), ..Default::default() })
}

fn reference(name: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef { name: name.to_string(), xy: GdsPoint::new(x, y), ..Default::default() })
}

/// Folder of the array that quevra tile draws from the array sizing, drawn once per test run
fn drawn_folder() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = common::fresh_folder("layoutcheck_drawn");
        let sizing = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vm_sizing_array.toml");
        let output = Command::new(env!("CARGO_BIN_EXE_quevra")).args(["tile", "vm", "--sizing"]).arg(&sizing).arg("--out").arg(&folder).output().expect("quevra runs");
        println!("tile vm from {} into {}: {}", sizing.display(), folder.display(), output.status);
        assert!(output.status.success(), "tile failed: {}", String::from_utf8_lossy(&output.stderr));
        folder
    })
}

/// The drawn array, which the check must pass
fn good_array() -> GdsLibrary {
    let path = drawn_folder().join("vm_array.gds");
    GdsLibrary::load(&path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()))
}

/// Spare slots of the active grid of grid.toml, in the whole grid's numbering, from the centroid order
fn spare_slots() -> Vec<(usize, usize)> {
    let grid = read_grid(&case("grid.toml")).unwrap();
    let (rows, columns) = (grid.active_rows, grid.active_columns);
    let order = centroid::order(rows, columns).unwrap();
    let spares: Vec<(usize, usize)> =
        (0..rows).flat_map(|r| (0..columns).map(move |c| (r, c))).filter(|&(r, c)| order[r][c] == Group::Spare).map(|(r, c)| (r + 1, c + 1)).collect();
    println!("spare slots from the centroid order: {spares:?}");
    assert!(!spares.is_empty(), "the order has spares");
    spares
}

fn array_mut(library: &mut GdsLibrary) -> &mut GdsStruct {
    library.structs.iter_mut().find(|s| s.name == ARRAY_CELL).expect("library holds vm_array")
}

/// Origin of the tile reference at a slot, found by the ranks of the tiles' origins
///
/// This reads the tiles' positions alone, so it holds for any unmirrored tiler.
fn tile_origin(library: &mut GdsLibrary, row: usize, column: usize) -> (i32, i32) {
    let origins: Vec<(i32, i32)> = array_mut(library)
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) if r.name == UNIT_CELL || r.name == DUMMY_CELL => Some((r.xy.x, r.xy.y)),
            _ => None,
        })
        .collect();
    let ranks = |values: Vec<i32>| {
        let mut values = values;
        values.sort_unstable();
        values.dedup();
        values
    };
    let (xs, ys) = (ranks(origins.iter().map(|o| o.0).collect()), ranks(origins.iter().map(|o| o.1).collect()));
    (xs[column], ys[row])
}

/// The prBoundary outline of a cell, as x0, y0, x1, y1
fn outline(library: &GdsLibrary, cell: &str) -> [i32; 4] {
    let strukt = library.structs.iter().find(|s| s.name == cell).expect("library holds the cell");
    strukt
        .elems
        .iter()
        .find_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (189, 4) => {
                let (xs, ys): (Vec<i32>, Vec<i32>) = b.xy.iter().map(|p| (p.x, p.y)).unzip();
                Some([*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?])
            }
            _ => None,
        })
        .expect("the cell has an outline")
}

/// Rename every tile reference at a slot
fn rename_at(library: &mut GdsLibrary, row: usize, column: usize, name: &str) {
    let at = tile_origin(library, row, column);
    let mut renamed = 0;
    for element in &mut array_mut(library).elems {
        if let GdsElement::GdsStructRef(r) = element
            && (r.xy.x, r.xy.y) == at
        {
            r.name = name.to_string();
            renamed += 1;
        }
    }
    assert_eq!(renamed, 1, "one tile at slot (row {row}, column {column})");
    println!("put a {name} at slot (row {row}, column {column})");
}

/// Take out the dummy at a slot
fn remove_dummy(library: &mut GdsLibrary, row: usize, column: usize) {
    let (x, y) = tile_origin(library, row, column);
    let array = array_mut(library);
    let before = array.elems.len();
    array.elems.retain(|e| !matches!(e, GdsElement::GdsStructRef(r) if r.name == DUMMY_CELL && (r.xy.x, r.xy.y) == (x, y)));
    assert_eq!(before - array.elems.len(), 1, "one dummy at slot (row {row}, column {column})");
    println!("removed the dummy at slot (row {row}, column {column})");
}

/// Top-level Activ rectangles of the array, as x0, y0, x1, y1
fn activ(library: &mut GdsLibrary) -> Vec<[i32; 4]> {
    array_mut(library)
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (1, 0) => {
                let (xs, ys): (Vec<i32>, Vec<i32>) = b.xy.iter().map(|p| (p.x, p.y)).unzip();
                Some([*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?])
            }
            _ => None,
        })
        .collect()
}

/// Cut a 1 um gap through the ring's Activ on one side, at its middle
///
/// Returns the gap's span along that side, nm.
fn cut_ring(library: &mut GdsLibrary, side: &str) -> (i32, i32) {
    let pieces = activ(library);
    let x0 = pieces.iter().map(|p| p[0]).min().unwrap();
    let y0 = pieces.iter().map(|p| p[1]).min().unwrap();
    let x1 = pieces.iter().map(|p| p[2]).max().unwrap();
    let y1 = pieces.iter().map(|p| p[3]).max().unwrap();
    let (cx, cy) = ((x0 + x1) / 2, (y0 + y1) / 2);
    let window = match side {
        "left" => [x0 - 1, cy - 500, cx, cy + 500],
        "right" => [cx, cy - 500, x1 + 1, cy + 500],
        "bottom" => [cx - 500, y0 - 1, cx + 500, cy],
        _ => [cx - 500, cy, cx + 500, y1 + 1],
    };

    // split every Activ rectangle that the window crosses
    let array = array_mut(library);
    array.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (1, 0)));
    for [a, b, c, d] in pieces {
        let hole = [a.max(window[0]), b.max(window[1]), c.min(window[2]), d.min(window[3])];
        if hole[0] >= hole[2] || hole[1] >= hole[3] {
            array.elems.push(rectangle(1, 0, a, b, c, d));
            continue;
        }
        let parts = [[a, b, hole[0], d], [hole[2], b, c, d], [hole[0], b, hole[2], hole[1]], [hole[0], hole[3], hole[2], d]];
        for p in parts.iter().filter(|p| p[0] < p[2] && p[1] < p[3]) {
            array.elems.push(rectangle(1, 0, p[0], p[1], p[2], p[3]));
        }
    }
    println!("cut the ring on the {side} side through x = {} to {}, y = {} to {} nm", window[0], window[2], window[1], window[3]);
    match side {
        "left" | "right" => (window[1], window[3]),
        _ => (window[0], window[2]),
    }
}

/// Take out every top-level Activ rectangle of the array
fn remove_ring(library: &mut GdsLibrary) {
    array_mut(library).elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if b.layer == 1));
    println!("removed the guard ring's Activ");
}

fn save(test: &str, library: &GdsLibrary) -> PathBuf {
    let path = common::fresh_folder(test).join("vm_array.gds");
    library.save(&path).unwrap();
    path
}

fn layoutcheck(gds: &Path, sizing: &Path) -> (Output, String) {
    let output =
        Command::new(env!("CARGO_BIN_EXE_quevra")).args(["layoutcheck", "vm", "--gds"]).arg(gds).arg("--sizing").arg(sizing).output().expect("quevra runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("layoutcheck of {}: {}\n{text}", gds.display(), output.status);
    (output, text)
}

/// Run the check and expect it to fail cleanly with every one of `words`, and return its output
fn assert_fails(gds: &Path, sizing: &Path, words: &[&str]) -> String {
    let (output, text) = layoutcheck(gds, sizing);
    assert_eq!(output.status.code(), Some(1), "the check passed or crashed");
    for word in words {
        assert!(text.contains(word), "no '{word}' in the output");
    }
    text
}

#[test]
fn good_array_passes() {
    let gds = save("layoutcheck_good", &good_array());
    let (output, text) = layoutcheck(&gds, &case("grid.toml"));
    assert!(output.status.success(), "the good array failed");
    let spares = spare_slots().len();
    let lines = [
        format!("{} vm_unit tiles form the 4 x 8 active grid", 32 - spares),
        format!("28 dummy slots and {spares} spare slots filled with vm_dummy"),
        "guard ring closed around the".to_string(),
    ];
    for words in &lines {
        assert!(text.contains(words.as_str()), "no '{words}' in the output");
    }
}

#[test]
fn missing_dummies_are_named() {
    let mut library = good_array();
    remove_dummy(&mut library, 0, 3);
    let gds = save("layoutcheck_one_dummy", &library);
    let slot = format!("{}: dummy slot (row 0, column 3) holds no vm_dummy", gds.display());
    assert_fails(&gds, &case("grid.toml"), &[&slot, "guard ring closed"]);

    // take a second one from the opposite corner
    remove_dummy(&mut library, 5, 9);
    let gds = save("layoutcheck_two_dummies", &library);
    assert_fails(&gds, &case("grid.toml"), &["dummy slot (row 0, column 3) holds no vm_dummy", "dummy slot (row 5, column 9) holds no vm_dummy"]);
    let (_, text) = layoutcheck(&gds, &case("grid.toml"));
    assert_eq!(text.matches("holds no vm_dummy").count(), 2, "two slots, no more");
}

#[test]
fn misplaced_and_foreign_tiles_fail() {
    let mut library = good_array();
    let [x0, y0, x1, y1] = outline(&library, DUMMY_CELL);
    let filler_at = tile_origin(&mut library, 2, 0);
    let last = tile_origin(&mut library, 0, 9);
    remove_dummy(&mut library, 2, 0);
    remove_dummy(&mut library, 0, 1);

    // fill one slot with another cell of the same outline, put a dummy beyond the grid
    let mut filler = GdsStruct::new("vm_filler");
    filler.elems.push(rectangle(189, 4, x0, y0, x1, y1));
    library.structs.push(filler);
    let array = array_mut(&mut library);
    array.elems.push(reference("vm_filler", filler_at.0, filler_at.1));
    array.elems.push(reference(DUMMY_CELL, last.0 + 2 * (x1 - x0), last.1));
    println!("put vm_filler at slot (row 2, column 0) and a dummy two pitches beyond column 9");
    let gds = save("layoutcheck_misplaced", &library);
    assert_fails(
        &gds,
        &case("grid.toml"),
        &["dummy slot (row 2, column 0) holds a reference of vm_filler", "dummy slot (row 0, column 1) holds no vm_dummy", "lies outside the grid"],
    );
}

#[test]
fn mirrored_dummies_pass_and_odd_angles_fail() {
    // mirror every dummy about its outline's vertical axis
    let mut library = good_array();
    let [x0, _, x1, _] = outline(&library, DUMMY_CELL);
    for element in &mut array_mut(&mut library).elems {
        if let GdsElement::GdsStructRef(r) = element
            && r.name == DUMMY_CELL
        {
            r.xy.x += x0 + x1;
            r.strans = Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() });
        }
    }
    let gds = save("layoutcheck_mirrored", &library);
    let (output, _) = layoutcheck(&gds, &case("grid.toml"));
    assert!(output.status.success(), "mirrored dummies failed");

    // turn one dummy by 45 degrees
    let array = array_mut(&mut library);
    if let Some(GdsElement::GdsStructRef(r)) = array.elems.iter_mut().find(|e| matches!(e, GdsElement::GdsStructRef(r) if r.name == DUMMY_CELL)) {
        r.strans = Some(GdsStrans { angle: Some(45.0), ..Default::default() });
    }
    let gds = save("layoutcheck_turned", &library);
    assert_fails(&gds, &case("grid.toml"), &["rotated by 45 degrees, which is not read"]);
}

#[test]
fn cut_ring_names_its_side() {
    for side in ["left", "right", "bottom", "top"] {
        let mut library = good_array();
        let (from, to) = cut_ring(&mut library, side);
        let gds = save(&format!("layoutcheck_cut_{side}"), &library);
        let axis = if side == "left" || side == "right" { "y" } else { "x" };
        let gap = format!("guard ring is open on the {side} side between {axis} = {} and {} um", um(from.into()), um(to.into()));
        assert_fails(&gds, &case("grid.toml"), &[&gap, "28 dummy slots and"]);
    }
}

#[test]
fn removed_ring_fails() {
    let mut library = good_array();
    remove_ring(&mut library);
    let gds = save("layoutcheck_no_ring", &library);
    assert_fails(&gds, &case("grid.toml"), &["vm_array has no guard ring"]);
}

#[test]
fn missing_and_garbled_gds_fail() {
    let folder = common::fresh_folder("layoutcheck_unreadable");
    let missing = folder.join("vm_array.gds");
    assert_fails(&missing, &case("grid.toml"), &[&format!("{}: cannot read the GDS", missing.display())]);

    // junk bytes, then a good file cut short
    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"\x00\x06\x00\x02junk\xff\xfe").unwrap();
    assert_fails(&garbled, &case("grid.toml"), &[&format!("{}: cannot parse the GDS", garbled.display())]);
    let good = save("layoutcheck_truncated", &good_array());
    let bytes = std::fs::read(&good).unwrap();
    let truncated = folder.join("truncated.gds");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
    assert_fails(&truncated, &case("grid.toml"), &[&format!("{}: cannot parse the GDS", truncated.display())]);

    // set the library's month to 13, on which gds21 panics
    let mut dated = bytes.clone();
    dated[12..14].copy_from_slice(&13i16.to_be_bytes());
    let bad_date = folder.join("bad_date.gds");
    std::fs::write(&bad_date, &dated).unwrap();
    assert_fails(&bad_date, &case("grid.toml"), &[&format!("{}: cannot parse the GDS", bad_date.display())]);
}

#[test]
fn missing_cell_fails() {
    let mut library = good_array();
    library.structs.retain(|s| s.name != DUMMY_CELL);
    let gds = save("layoutcheck_no_dummy_cell", &library);
    assert_fails(&gds, &case("grid.toml"), &["the library holds no structure vm_dummy"]);
}

#[test]
fn bad_sizing_fails() {
    let gds = save("layoutcheck_sizing", &good_array());
    let cases = [
        ("no_grid.toml", "the sizing has no [block.grid] table"),
        ("zero_rows.toml", "block.grid.active_rows = 0 must be at least 1"),
        ("text_columns.toml", "block.grid.active_columns = \"8\" is not a whole number"),
        ("absent.toml", "cannot read the sizing file"),
    ];
    for (name, words) in cases {
        let sizing = case(name);
        assert_fails(&gds, &sizing, &[&format!("{}: {words}", sizing.display())]);
    }
}

#[test]
fn dummy_in_an_active_slot_fails() {
    assert!(!spare_slots().contains(&(2, 2)), "slot (row 2, column 2) is a spare");
    let mut library = good_array();
    rename_at(&mut library, 2, 2, DUMMY_CELL);
    let gds = save("layoutcheck_active_dummy", &library);
    let words = ["active slot (row 2, column 2) holds no vm_unit", "active slot (row 2, column 2) holds a vm_dummy", "guard ring closed"];
    assert_fails(&gds, &case("grid.toml"), &words);
}

#[test]
fn emptied_spare_slot_is_named() {
    for (row, column) in spare_slots() {
        let mut library = good_array();
        remove_dummy(&mut library, row, column);
        let gds = save(&format!("layoutcheck_spare_{row}_{column}"), &library);
        let slot = format!("{}: spare slot (row {row}, column {column}) holds no vm_dummy", gds.display());
        assert_fails(&gds, &case("grid.toml"), &[&slot, "guard ring closed"]);
        let (_, text) = layoutcheck(&gds, &case("grid.toml"));
        assert_eq!(text.matches("holds no vm_dummy").count(), 1, "one slot, no more");
    }
}

#[test]
fn unit_at_a_spare_slot_fails() {
    let (row, column) = spare_slots()[0];

    // put a vm_unit in place of the spare's dummy
    let mut library = good_array();
    rename_at(&mut library, row, column, UNIT_CELL);
    let gds = save("layoutcheck_unit_for_spare", &library);
    assert_fails(&gds, &case("grid.toml"), &[&format!("spare slot (row {row}, column {column})")]);

    // put a vm_unit over the spare's dummy
    let mut library = good_array();
    let (x, y) = tile_origin(&mut library, row, column);
    array_mut(&mut library).elems.push(reference(UNIT_CELL, x, y));
    println!("put a vm_unit over the dummy at slot (row {row}, column {column})");
    let gds = save("layoutcheck_unit_over_spare", &library);
    assert_fails(&gds, &case("grid.toml"), &[&format!("spare slot (row {row}, column {column})")]);
}

#[test]
fn grid_one_column_off_fails() {
    let gds = save("layoutcheck_columns", &good_array());
    assert_fails(&gds, &case("wide.toml"), &["the spare slots are not known", "a 4 by 9 grid cannot be ordered"]);
    assert_fails(&gds, &case("narrow.toml"), &["vm_unit references do not form the 4 x 7 active grid", "lies outside the active grid"]);
}

#[test]
fn dummy_without_its_device_rows_fails() {
    // keep the dummy's outline and tap, and drop one gate of its rows, then every device
    for drop_all in [false, true] {
        let mut library = good_array();
        let dummy = library.structs.iter_mut().find(|s| s.name == DUMMY_CELL).expect("library holds vm_dummy");
        let gate = |e: &GdsElement| matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (5, 0) || (drop_all && (b.layer, b.datatype) == (1, 0) && b.xy[0].y < 8000));
        let position = dummy.elems.iter().position(gate).expect("vm_dummy draws a gate");
        let GdsElement::GdsBoundary(dropped) = &dummy.elems[position] else { unreachable!("the gate is a boundary") };
        let dropped = bounds(dropped);
        if drop_all {
            dummy.elems.retain(|e| !gate(e));
        } else {
            dummy.elems.remove(position);
        }
        println!("vm_dummy left with {} elements", dummy.elems.len());
        let gds = save(if drop_all { "layoutcheck_empty_dummy" } else { "layoutcheck_dummy_gate" }, &library);
        if drop_all {
            assert_fails(&gds, &case("grid.toml"), &["Activ rectangle where vm_unit draws", "does not hold the unit's device rows"]);
            continue;
        }

        // name the counts and the dropped gate
        let count = gates(&library, UNIT_CELL).len();
        let finding = format!(
            "{}: vm_dummy draws {} GatPoly rectangles where vm_unit draws {count}, and GatPoly {} of vm_unit has no match in vm_dummy, so vm_dummy does not hold the unit's device rows",
            gds.display(),
            count - 1,
            corners(dropped)
        );
        println!("expect: {finding}");
        assert_fails(&gds, &case("grid.toml"), &[&finding]);
    }
}

/// Corners of a boundary as x0, y0, x1, y1
fn bounds(boundary: &GdsBoundary) -> [i32; 4] {
    let (xs, ys): (Vec<i32>, Vec<i32>) = boundary.xy.iter().map(|p| (p.x, p.y)).unzip();
    [*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()]
}

/// Corners of x0, y0, x1, y1 in um, to the nanometre
fn corners(rect: [i32; 4]) -> String {
    let at = |nm: i32| format!("{:.3}", f64::from(nm) / 1000.0);
    format!("{},{} to {},{} um", at(rect[0]), at(rect[1]), at(rect[2]), at(rect[3]))
}

/// GatPoly rectangles of a cell, as x0, y0, x1, y1
fn gates(library: &GdsLibrary, cell: &str) -> Vec<[i32; 4]> {
    let strukt = library.structs.iter().find(|s| s.name == cell).expect("library holds the cell");
    strukt
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (5, 0) => Some(bounds(b)),
            _ => None,
        })
        .collect()
}

/// Move the gate of a cell that has the given corners
fn move_gate(library: &mut GdsLibrary, cell: &str, gate: [i32; 4], dx: i32, dy: i32) {
    let strukt = library.structs.iter_mut().find(|s| s.name == cell).expect("library holds the cell");
    let boundary = strukt
        .elems
        .iter_mut()
        .find_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (5, 0) && bounds(b) == gate => Some(b),
            _ => None,
        })
        .expect("the cell draws the gate");
    for point in &mut boundary.xy {
        point.x += dx;
        point.y += dy;
    }
    println!("moved the {cell} gate at {gate:?} by {dx}, {dy} nm");
}

#[test]
fn dummy_gate_moved_by_5_nm_fails() {
    // Move a gate inside the box of all the dummy's gates, so that the count
    // and the box stay the same and only the rectangle itself tells.
    let library = good_array();
    let drawn = gates(&library, DUMMY_CELL);
    let x0 = drawn.iter().map(|g| g[0]).min().unwrap();
    let y0 = drawn.iter().map(|g| g[1]).min().unwrap();
    let x1 = drawn.iter().map(|g| g[2]).max().unwrap();
    let y1 = drawn.iter().map(|g| g[3]).max().unwrap();
    let gate = *drawn.iter().find(|g| g[0] > x0 + 5 && g[1] > y0 + 5 && g[2] < x1 - 5 && g[3] < y1 - 5).expect("a gate inside the box");
    let count = drawn.len();
    println!("vm_dummy draws {count} gates within x = {x0} to {x1}, y = {y0} to {y1} nm");

    // move it in the dummy alone, along x and along y
    for (dx, dy) in [(5, 0), (0, -5)] {
        let mut library = good_array();
        move_gate(&mut library, DUMMY_CELL, gate, dx, dy);
        let gds = save(&format!("layoutcheck_gate_{dx}_{dy}"), &library);
        let moved = [gate[0] + dx, gate[1] + dy, gate[2] + dx, gate[3] + dy];
        let finding = format!(
            "{}: GatPoly {} of vm_unit has no match in vm_dummy, and GatPoly {} of vm_dummy has no match in vm_unit, so vm_dummy does not hold the unit's device rows",
            gds.display(),
            corners(gate),
            corners(moved)
        );
        println!("expect: {finding}");
        let text = assert_fails(&gds, &case("grid.toml"), &[&finding]);
        assert!(!text.contains("rectangles where"), "equal counts of {count} are given");
    }

    // move the same gate in the unit too
    let mut library = good_array();
    move_gate(&mut library, DUMMY_CELL, gate, 5, 0);
    move_gate(&mut library, UNIT_CELL, gate, 5, 0);
    let gds = save("layoutcheck_gate_both", &library);
    let (output, text) = layoutcheck(&gds, &case("grid.toml"));
    assert!(output.status.success(), "the same move in both cells failed");
    assert!(text.contains("vm_dummy draws the") && text.contains("GatPoly rectangles of vm_unit's device rows"));
}
