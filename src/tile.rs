// Tiling a cell into its views

use crate::place::Placement;
use crate::{gds, lef, netlist};
use std::fs;
use std::path::{Path, PathBuf};

/// Write the netlist, GDS, LEF and placement of a cell into `out`
///
/// Every view is first written beside its final name and then renamed, so an
/// interrupted run leaves no file that looks complete.
pub fn write_views(placement: &Placement, out: &Path) -> Result<Vec<PathBuf>, String> {
    let shown = out.display();
    fs::create_dir_all(out).map_err(|e| format!("{shown}: cannot create the output folder: {e}"))?;
    let cell = &placement.cell;
    let final_path = |ext: &str| out.join(format!("{cell}.{ext}"));
    let temp_path = |ext: &str| out.join(format!(".{cell}.{ext}.partial"));

    // write every view under a temporary name
    let spice = netlist::spice(placement);
    let lef_text = lef::library(placement)?.to_string().map_err(|e| format!("{cell}: LEF writer failed: {e:?}"))?;
    let place_json = serde_json::to_string_pretty(placement).map_err(|e| format!("{cell}: placement: {e}"))? + "\n";
    let write = |ext: &str, text: &str| {
        fs::write(temp_path(ext), text).map_err(|e| format!("{}: {e}", temp_path(ext).display()))
    };
    write("spice", &spice)?;
    write("lef", &lef_text)?;
    write("place.json", &place_json)?;
    gds::library(placement)?
        .save(temp_path("gds"))
        .map_err(|e| format!("{}: GDS writer failed: {e:?}", temp_path("gds").display()))?;

    // move them into place
    let mut written = Vec::new();
    for ext in ["spice", "gds", "lef", "place.json"] {
        fs::rename(temp_path(ext), final_path(ext)).map_err(|e| format!("{}: {e}", final_path(ext).display()))?;
        written.push(final_path(ext));
    }
    Ok(written)
}

/// Write the block's netlist, with the unit cell's subcircuit ahead of it, and its placement
pub fn write_block(unit: &Placement, block: &Placement, out: &Path) -> Result<Vec<PathBuf>, String> {
    let shown = out.display();
    fs::create_dir_all(out).map_err(|e| format!("{shown}: cannot create the output folder: {e}"))?;
    let spice = format!("{}\n{}", netlist::spice(unit), netlist::spice(block));
    let place_json = serde_json::to_string_pretty(block).map_err(|e| format!("{}: placement: {e}", block.cell))? + "\n";
    let mut written = Vec::new();
    for (ext, text) in [("spice", spice), ("place.json", place_json)] {
        let path = out.join(format!("{}.{ext}", block.cell));
        let temporary = out.join(format!(".{}.{ext}.partial", block.cell));
        fs::write(&temporary, text).map_err(|e| format!("{}: {e}", temporary.display()))?;
        fs::rename(&temporary, &path).map_err(|e| format!("{}: {e}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}
