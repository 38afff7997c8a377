// Folded stack against the quad stack

// Both netlists carry the same sizes and the same wiring capacitors. The quad
// stack puts a commutating quad of switch-sized devices at the pair drains,
// under one steering switch and one dump switch on each side, so each side
// has a second high-impedance node, which gets the pair drain's wiring too.

use super::passives::Corner;
use super::search;
use super::vm::VmSizing;
use crate::netlist::microns;
use crate::spice::{Job, Runner};
use std::fmt::Write;
use std::path::Path;

/// Unit cell of the quad stack with the folded cell's ports
///
/// Two small inverters make the quad's straight gate from `n` and the
/// steering gate from `d`, so the block's decoded lines drive it unchanged.
pub fn quad_unit(sizing: &VmSizing) -> Result<String, String> {
    let unit = &sizing.unit;
    let logic = &sizing.block()?.logic;
    let wiring = &sizing.block()?.wiring;
    let mos = |kind: &str, name: &str, d: &str, g: &str, s: &str, b: &str, size: &super::vm::DeviceSize| {
        let nm = |um: f64| (um * 1000.0).round() as i64;
        format!("X{name} {d} {g} {s} {b} sg13_lv_{kind} w={} l={} ng={}\n", microns(nm(size.w_um)), microns(nm(size.l_um)), size.fingers)
    };
    let mut text = String::from("* vm_unit with a commutating quad, written by quevra study vm\n");
    text += ".subckt vm_unit inp inn vtail p n d outp outn vdd vss\n";
    text += &mos("nmos", "tail", "tail", "vtail", "vss", "vss", &unit.tail);
    text += &mos("nmos", "pair_p", "da", "inp", "tail", "vss", &unit.pair);
    text += &mos("nmos", "pair_n", "db", "inn", "tail", "vss", &unit.pair);
    text += &mos("nmos", "quad_ap", "ca", "st", "da", "vss", &unit.switch);
    text += &mos("nmos", "quad_bx", "ca", "n", "db", "vss", &unit.switch);
    text += &mos("nmos", "quad_ax", "cb", "n", "da", "vss", &unit.switch);
    text += &mos("nmos", "quad_bp", "cb", "st", "db", "vss", &unit.switch);
    text += &mos("nmos", "steer_p", "outp", "m", "ca", "vss", &unit.switch);
    text += &mos("nmos", "dump_p", "vdd", "d", "ca", "vss", &unit.switch);
    text += &mos("nmos", "dump_n", "vdd", "d", "cb", "vss", &unit.switch);
    text += &mos("nmos", "steer_n", "outn", "m", "cb", "vss", &unit.switch);
    text += &mos("pmos", "straight_p", "st", "n", "vdd", "vdd", &logic.pmos);
    text += &mos("nmos", "straight_n", "st", "n", "vss", "vss", &logic.nmos);
    text += &mos("pmos", "steer_gate_p", "m", "d", "vdd", "vdd", &logic.pmos);
    text += &mos("nmos", "steer_gate_n", "m", "d", "vss", "vss", &logic.nmos);
    for node in ["da", "db", "ca", "cb"] {
        writeln!(text, "cw_{node} {node} 0 {:.4}f", wiring.pair_drain.ff).unwrap();
    }
    writeln!(text, "cw_tail tail 0 {:.4}f\n.ends vm_unit", wiring.tail.ff).unwrap();
    Ok(text)
}

/// The wired block with the quad stack in place of the folded unit
pub fn quad_netlist(sizing: &VmSizing) -> Result<String, String> {
    let folded = search::wired_netlist(sizing)?;
    let start = folded.find(".subckt vm_unit").ok_or("the wired netlist has no vm_unit")?;
    let end = folded.find(".ends vm_unit").ok_or("the wired netlist has no end of vm_unit")? + ".ends vm_unit".len();
    Ok(format!("{}{}{}", &folded[..start], quad_unit(sizing)?, &folded[end..]))
}

/// One row of the study
pub struct Row {
    pub corner: String,
    pub predicted_db: f64,
    pub folded_db: f64,
    pub quad_db: f64,
}

/// Predicted gain_fs against the .ac of both stacks at every corner
pub fn compare(sizing: &VmSizing, corners: &[Corner], frequency_hz: f64, folder: &Path, runner: &Runner) -> Result<Vec<Row>, String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let mut jobs = Vec::new();
    for (name, text) in [("folded", search::wired_netlist(sizing)?), ("quad", quad_netlist(sizing)?)] {
        let path = folder.join(format!("vm_{name}.spice"));
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
        let path = std::fs::canonicalize(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        for corner in corners {
            jobs.push(Job { name: format!("ac {name} {}", corner.name), deck: search::ac_deck(&path, corner, frequency_hz) });
        }
    }
    let (gains, _) = runner.run(&jobs, |_, run| {
        let log = std::fs::read_to_string(run.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
        Ok(crate::opcheck::read_printed(&log, &["gain_db"])?["gain_db"])
    })?;
    let block = sizing.block()?;
    let mut rows = Vec::new();
    for (k, corner) in corners.iter().enumerate() {
        let predicted = block.corners.iter().find(|p| p.corner == corner.name).ok_or_else(|| format!("the sizing predicts no {}", corner.name))?;
        rows.push(Row { corner: corner.name.clone(), predicted_db: predicted.gain_fs_db, folded_db: gains[k], quad_db: gains[corners.len() + k] });
    }
    Ok(rows)
}
