// GDS writer

use crate::layout::rules::{Layer, Purpose};
use crate::place::{Part, Placement};
use std::collections::BTreeMap;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

// Stamp every library and cell with one fixed date, so that two runs give
// byte-identical files.
fn fixed_dates() -> GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("valid fixed date");
    GdsDateTimes { modified: date, accessed: date }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(i32::try_from(x).expect("x fits GDS"), i32::try_from(y).expect("y fits GDS"))
}

/// One cell's own shapes and pin texts, with a reference to each cell placed in it
fn structure(placement: &Placement) -> Result<GdsStruct, String> {
    if let Some(part) = placement.undrawn().first() {
        return Err(format!("{}: {} is not drawn yet, so no GDS is written", placement.cell, part.name));
    }
    let mut cell = GdsStruct::new(&placement.cell);
    cell.dates = fixed_dates();

    // draw every shape as a boundary
    for shape in placement.shapes() {
        let r = shape.rect;
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.gds_layer(),
            datatype: shape.layer.gds_datatype(shape.purpose),
            xy: vec![
                point(r.x0, r.y0),
                point(r.x1, r.y0),
                point(r.x1, r.y1),
                point(r.x0, r.y1),
                point(r.x0, r.y0),
            ],
            ..Default::default()
        }));
    }

    // name each pin by a text at its centre
    for pin in &placement.pins {
        let r = pin.rect;
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: pin.layer.gds_layer(),
            texttype: pin.layer.gds_datatype(Purpose::Text),
            xy: point((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2),
            ..Default::default()
        }));
    }

    // place each drawn cell by reference
    for instance in &placement.instances {
        if let (Part::Cell(name), Some((x, y))) = (&instance.part, instance.at) {
            cell.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: name.clone(), xy: point(x, y), ..Default::default() }));
        }
    }
    Ok(cell)
}

/// The placement's cell and every cell placed under it, in 1 nm database units
///
/// A placement that still holds parts not drawn yet is refused, and so is a
/// reference to a cell that `cells` does not hold.
pub fn library(placement: &Placement, cells: &BTreeMap<String, Placement>) -> Result<GdsLibrary, String> {
    let mut lib = GdsLibrary::new(format!("{}_lib", placement.cell));
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);

    // write each cell below the top once, leaves first
    for cell in placement.cells_under(cells)? {
        lib.structs.push(structure(cell)?);
    }
    lib.structs.push(structure(placement)?);
    Ok(lib)
}

/// Rectangles of one layer and purpose read back from a written cell
pub fn read_rects(lib: &GdsLibrary, cell: &str, layer: Layer, purpose: Purpose) -> Result<Vec<[i64; 4]>, String> {
    let strukt = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| format!("GDS has no cell {cell}"))?;
    let mut rects = Vec::new();
    for elem in &strukt.elems {
        if let GdsElement::GdsBoundary(b) = elem {
            if b.layer != layer.gds_layer() || b.datatype != layer.gds_datatype(purpose) {
                continue;
            }
            let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
            let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
            let r = [
                *xs.iter().min().unwrap(),
                *ys.iter().min().unwrap(),
                *xs.iter().max().unwrap(),
                *ys.iter().max().unwrap(),
            ];
            let area: i64 = (r[2] - r[0]) * (r[3] - r[1]);
            if b.xy.len() != 5 || shoelace(&xs, &ys) != area {
                return Err(format!("{cell}: a {layer:?} boundary is not a rectangle"));
            }
            rects.push(r);
        }
    }
    Ok(rects)
}

fn shoelace(xs: &[i64], ys: &[i64]) -> i64 {
    let n = xs.len();
    let twice: i64 = (0..n).map(|i| xs[i] * ys[(i + 1) % n] - xs[(i + 1) % n] * ys[i]).sum();
    twice.abs() / 2
}
