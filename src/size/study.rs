// Gain against filter and coupling capacitance

use super::passives::Corner;
use super::procedure::{self, Inputs, Outcome};
use super::vm::VmSizing;
use crate::spec::VmSpec;
use crate::spice::{Job, Runner};
use std::fmt::Write;
use std::path::Path;

/// Corners of the study
pub const CORNERS: [&str; 2] = ["tt", "ss_hot"];

/// One point of the study
pub struct Point {
    pub coupling_pf: f64,
    pub filter_pf: f64,
    /// Plate area of the two coupling and eight filter capacitors, um2
    pub plate_um2: f64,
    /// Predicted gain_fs at each study corner, dB
    pub gain_fs_db: Vec<f64>,
    pub sizing: VmSizing,
}

/// Size the block at one coupling and filter capacitance
pub fn point(inputs: &Inputs, coupling_pf: f64, filter_pf: f64) -> Result<Point, String> {
    let mut spec: VmSpec = inputs.spec.clone();
    spec.polyphase.coupling_pf = coupling_pf;
    spec.polyphase.capacitance_pf = filter_pf;
    let changed = Inputs { spec: &spec, ..*inputs };
    let sizing = match procedure::size(&changed, &mut |_| {})? {
        Outcome::Sized(sizing) => sizing,
        Outcome::Refused { best, .. } => *best,
    };
    let block = sizing.block()?;
    let plate = |w: f64, l: f64| w * l;
    let plate_um2 = 2.0 * plate(block.coupling.w_um, block.coupling.l_um)
        + 4.0 * block.polyphase.c.iter().map(|c| plate(c.w_um, c.l_um)).sum::<f64>();
    let gain_fs_db = CORNERS
        .iter()
        .map(|name| block.corners.iter().find(|p| p.corner == *name).map(|p| p.gain_fs_db).ok_or_else(|| format!("no prediction at {name}")))
        .collect::<Result<_, _>>()?;
    Ok(Point { coupling_pf, filter_pf, plate_um2, gain_fs_db, sizing })
}

/// Schematic .ac of the block at full-scale code: gain and phase at the frequency
pub fn ac_deck(netlist: &Path, corner: &Corner, frequency_hz: f64) -> String {
    let mut d = String::new();
    writeln!(d, "vm full-scale gain at {}", corner.name).unwrap();
    writeln!(d, ".lib cornerMOSlv.lib {}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}", corner.mos_section(), corner.res, corner.cap).unwrap();
    writeln!(d, ".temp {}\n.include {}", corner.temp, netlist.display()).unwrap();
    writeln!(d, "xvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm").unwrap();
    writeln!(d, "vdd vdd 0 {0}\nvss vss 0 0\nven en 0 {0}\nvsi si 0 0\nvsq sq 0 0", corner.vdd).unwrap();
    for bit in 0..4 {
        writeln!(d, "vi{bit} i{bit} 0 {}\nvq{bit} q{bit} 0 0", corner.vdd).unwrap();
    }

    // differential source of 100 ohm and the specified load
    writeln!(d, "vs_p src_p 0 dc 0 ac 0.5\nvs_n src_n 0 dc 0 ac 0.5 180").unwrap();
    writeln!(d, "rs_p src_p inp 50\nrs_n src_n inn 50\ncl_p outp 0 50f\ncl_n outn 0 50f").unwrap();
    writeln!(d, ".control\nset num_threads=1\nac lin 1 {frequency_hz} {frequency_hz}").unwrap();
    writeln!(d, "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))\nlet gain_db = db(gain)\nlet phase_deg = cph(gain)*180/pi").unwrap();
    writeln!(d, "print gain_db phase_deg\n.endc\n.end").unwrap();
    d
}

/// Simulated full-scale gain of a netlist at every corner, dB
pub fn simulate(netlist: &Path, corners: &[Corner], frequency_hz: f64, runner: &Runner) -> Result<Vec<f64>, String> {
    let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let jobs: Vec<Job> = corners.iter().map(|c| Job { name: format!("ac {}", c.name), deck: ac_deck(&netlist, c, frequency_hz) }).collect();
    let (gains, _) = runner.run(&jobs, |_, folder| {
        let log = std::fs::read_to_string(folder.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
        Ok(crate::opcheck::read_printed(&log, &["gain_db"])?["gain_db"])
    })?;
    Ok(gains)
}
