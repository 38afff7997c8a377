// Tiling a cell into its views

use crate::place::Placement;
use crate::{gds, lef, netlist};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

/// Subcircuits of every cell under the placement, leaves first, then its own
pub fn netlist(placement: &Placement, cells: &BTreeMap<String, Placement>) -> Result<String, String> {
    let mut text = String::new();
    for cell in placement.cells_under(cells)? {
        text += &netlist::spice(cell);
        text += "\n";
    }
    Ok(text + &netlist::spice(placement))
}

/// Write `(extension, text or bytes)` views of a cell into `out` under temporary names, then rename them
///
/// An interrupted run leaves no file that looks complete.
fn write_all(cell: &str, out: &Path, views: Vec<(&str, Vec<u8>)>) -> Result<Vec<PathBuf>, String> {
    fs::create_dir_all(out).map_err(|e| format!("{}: cannot create the output folder: {e}", out.display()))?;
    let final_path = |ext: &str| out.join(format!("{cell}.{ext}"));
    let temp_path = |ext: &str| out.join(format!(".{cell}.{ext}.partial"));
    for (ext, bytes) in &views {
        fs::write(temp_path(ext), bytes).map_err(|e| format!("{}: {e}", temp_path(ext).display()))?;
    }
    let mut written = Vec::new();
    for (ext, _) in &views {
        fs::rename(temp_path(ext), final_path(ext)).map_err(|e| format!("{}: {e}", final_path(ext).display()))?;
        written.push(final_path(ext));
    }
    Ok(written)
}

/// Write the netlist, GDS, LEF and placement of a drawn cell into `out`
///
/// The netlist holds the subcircuit of every cell placed under it, and the GDS
/// their structures.
pub fn write_views(placement: &Placement, cells: &BTreeMap<String, Placement>, out: &Path) -> Result<Vec<PathBuf>, String> {
    let cell = &placement.cell;
    let spice = netlist(placement, cells)?;
    let lef_text = lef::library(placement, cells)?.to_string().map_err(|e| format!("{cell}: LEF writer failed: {e:?}"))?;
    let place_json = serde_json::to_string_pretty(placement).map_err(|e| format!("{cell}: placement: {e}"))? + "\n";
    let mut gds_bytes = Vec::new();
    gds::library(placement, cells)?.write(&mut gds_bytes).map_err(|e| format!("{cell}: GDS writer failed: {e:?}"))?;
    write_all(cell, out, vec![("spice", spice.into_bytes()), ("gds", gds_bytes), ("lef", lef_text.into_bytes()), ("place.json", place_json.into_bytes())])
}

/// Write the netlist and placement of a cell whose parts are not all drawn yet
pub fn write_netlist(placement: &Placement, cells: &BTreeMap<String, Placement>, out: &Path) -> Result<Vec<PathBuf>, String> {
    let spice = netlist(placement, cells)?;
    let place_json = serde_json::to_string_pretty(placement).map_err(|e| format!("{}: placement: {e}", placement.cell))? + "\n";
    write_all(&placement.cell, out, vec![("spice", spice.into_bytes()), ("place.json", place_json.into_bytes())])
}
