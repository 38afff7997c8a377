// Layout-aware search held on the .ac

// The gain model steers the search; the margin is held on a schematic .ac of
// the written netlist with the wiring capacitors in place. Each step changes
// one figure of the spec, sizes again with the model, and keeps the change only
// while the .ac at the worst corner rises.

use super::passives::Corner;
use super::procedure::{self, GAIN_FIGURE, Inputs, Outcome};
use super::vm::{AcCheck, VmSizing};
use super::wiring::{ExtractionRules, Grid, Wiring};
use crate::blocks;
use crate::spec::VmSpec;
use crate::spice::{Job, Runner};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Least rise of the worst corner's .ac that keeps a change, dB
const LEAST_RISE_DB: f64 = 0.02;

/// Switch gm/ID tried below the spec's, 1/V: a narrower switch puts less
/// drain on the outputs, until its source admittance or headroom runs out
const SWITCH_GM_ID_STEPS: [f64; 3] = [-1.0, -2.0, -3.0];

/// Spacing of the phase lines and output buses tried, as multiples of the spec's
const LINE_SPACE_STEPS: [f64; 2] = [1.5, 2.0];

/// Filter capacitance tried, as multiples of the spec's; its resistors scale down
const FILTER_STEPS: [f64; 2] = [1.25, 1.5];

/// Unit current tried above the spec's, as multiples of it
const CURRENT_STEPS: [f64; 3] = [1.1, 1.2, 1.3];

/// The block's netlist with the wiring capacitors on the unit's stack nodes,
/// the outputs and the phase lines
///
/// Only the .ac check reads it; the signed-off netlist holds no ideal element.
pub fn wired_netlist(sizing: &VmSizing) -> Result<String, String> {
    let wiring = &sizing.block()?.wiring;
    let (block, cells) = blocks::vm::block_cells(sizing)?;
    let text = crate::tile::netlist(&block, &cells)?;
    let capacitor = |name: &str, node: &str, ff: f64| format!("cw_{name} {node} 0 {ff:.4}f\n");

    // stack nodes of every unit
    let mut unit_caps = String::new();
    for node in ["da", "db"] {
        unit_caps += &capacitor(node, node, wiring.pair_drain.ff);
    }
    unit_caps += &capacitor("tail", "tail", wiring.tail.ff);

    // outputs and phase lines of the block
    let mut block_caps = String::new();
    for node in ["outp", "outn"] {
        block_caps += &capacitor(node, node, wiring.output.ff);
    }
    for node in ["ph0", "ph90", "ph180", "ph270"] {
        block_caps += &capacitor(node, node, wiring.phase.ff);
    }
    let insert = |text: &str, cell: &str, caps: &str| -> Result<String, String> {
        let end = format!(".ends {cell}\n");
        let at = text.find(&end).ok_or_else(|| format!("the netlist of {cell} has no .ends {cell}"))?;
        Ok(format!("{}{caps}{}", &text[..at], &text[at..]))
    };
    let text = insert(&text, "vm_unit", &unit_caps)?;
    Ok(format!("* vm with its wiring as capacitors, written by quevra size vm for its .ac check\n{}", insert(&text, "vm", &block_caps)?))
}

/// Schematic .ac of the block at full-scale code: gain at the frequency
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

    // Step the sources alone, as the benches do, because the default search
    // takes several times longer on the whole block.
    writeln!(d, ".control\nset num_threads=1\noptran 0 0 32 0 0 0\nac lin 1 {frequency_hz} {frequency_hz}").unwrap();
    writeln!(d, "let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))\nprint gain_db\n.endc\n.end").unwrap();
    d
}

/// Everything a search reads
pub struct Setting<'a> {
    pub inputs: Inputs<'a>,
    pub rules: Option<&'a ExtractionRules>,
    pub grid: Grid,
    pub runner: &'a Runner,
    pub folder: PathBuf,
}

/// One sizing with its .ac at some corners
struct Trial {
    spec: VmSpec,
    sizing: VmSizing,
    gains: Vec<(String, f64)>,
}

impl Setting<'_> {
    fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.inputs.corners.iter().find(|c| c.name == name).ok_or_else(|| format!("the corners have no {name}"))
    }

    /// Size with the model at one spec, with its own wiring, and the model's misses of gain_fs
    ///
    /// A refusal for gain_fs alone still gives the best sizing, because the .ac
    /// holds that figure and the model only steers; any other miss refuses.
    fn size(&self, spec: &VmSpec, wiring: &Wiring) -> Result<Result<(VmSizing, Vec<String>), Vec<String>>, String> {
        let inputs = Inputs { spec, wiring, ..self.inputs };
        Ok(match procedure::size(&inputs, &mut |_| {})? {
            Outcome::Sized(sizing) => Ok((sizing, Vec::new())),
            Outcome::Refused { best, misses } if misses.iter().all(|m| m.figure == GAIN_FIGURE) => Ok((*best, misses.iter().map(|m| m.to_string()).collect())),
            Outcome::Refused { misses, .. } => Err(misses.iter().map(|m| m.to_string()).collect()),
        })
    }

    /// Wiring of a spec: the estimate from its layout, or the extracted values it was given
    fn wiring(&self, spec: &VmSpec) -> Result<Wiring, String> {
        match self.rules {
            Some(rules) => super::wiring::estimate(&spec.layout, &self.grid, rules),
            None => Ok(self.inputs.wiring.clone()),
        }
    }

    /// Full-scale gain of a sizing's wired netlist at some corners
    pub fn simulate(&self, sizing: &VmSizing, corners: &[&str], name: &str) -> Result<Vec<(String, f64)>, String> {
        let folder = self.folder.join(name);
        std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        let netlist = folder.join("vm_wired.spice");
        std::fs::write(&netlist, wired_netlist(sizing)?).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let netlist = std::fs::canonicalize(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let frequency = self.inputs.spec.interface.frequency_ghz * 1e9;
        let mut jobs = Vec::new();
        for name in corners {
            jobs.push(Job { name: format!("ac {name}"), deck: ac_deck(&netlist, self.corner(name)?, frequency) });
        }
        let (gains, _) = self.runner.run(&jobs, |_, run| {
            let log = std::fs::read_to_string(run.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
            Ok(crate::opcheck::read_printed(&log, &["gain_db"])?["gain_db"])
        })?;
        Ok(corners.iter().map(|c| c.to_string()).zip(gains).collect())
    }
}

fn worst(gains: &[(String, f64)]) -> (String, f64) {
    gains.iter().fold((String::new(), f64::INFINITY), |kept, (c, g)| if *g < kept.1 { (c.clone(), *g) } else { kept })
}

/// True when a change raises the least gain over the corners enough to keep it
pub fn keeps(least_before_db: f64, least_after_db: f64) -> bool {
    least_after_db - least_before_db >= LEAST_RISE_DB
}

/// Worst corner and its gain_fs margin, refused below the least margin
///
/// An empty list or a gain that is not finite is refused too, because a
/// corner that did not run holds no margin.
pub fn hold(gains: &[(String, f64)], limit_db: f64, least_db: f64) -> Result<(String, f64), String> {
    if gains.is_empty() {
        return Err("the .ac check has no corners".to_string());
    }
    if let Some((corner, gain)) = gains.iter().find(|(_, g)| !g.is_finite()) {
        return Err(format!("the .ac at {corner} gave gain_fs {gain}, which is not finite"));
    }
    let (corner, gain) = worst(gains);
    let margin = gain - limit_db;
    if margin < least_db {
        return Err(format!("the .ac with wiring keeps {margin:.3} dB of gain_fs margin at {corner}, less than the least {least_db} dB"));
    }
    Ok((corner, margin))
}

/// One change of the spec, with its label
type Change = (String, Box<dyn Fn(&mut VmSpec)>);

/// Changes that set one figure of the spec to each of `values`
fn steps<const N: usize>(values: [f64; N], label: fn(f64) -> String, set: fn(&mut VmSpec, f64)) -> Vec<Change> {
    values.into_iter().map(|v| (label(v), Box::new(move |s: &mut VmSpec| set(s, v)) as Box<dyn Fn(&mut VmSpec)>)).collect()
}

/// Outcome of the search: a sizing whose .ac keeps the least margin, or the best one
pub enum Searched {
    Sized(VmSizing),
    Refused { best: Box<VmSizing>, reason: String },
}

/// Search the switch, the line spacing, the filter and the unit current at the worst corner
pub fn search(setting: &Setting, progress: &mut dyn FnMut(&str)) -> Result<Searched, String> {
    let limit = setting.inputs.spec.gain.limit_db;
    let corners: Vec<&str> = setting.inputs.corners.iter().map(|c| c.name.as_str()).collect();

    // start from the model's choice at the spec
    let spec = setting.inputs.spec.clone();
    let wiring = setting.wiring(&spec)?;
    progress(&format!("wiring:\n{}", wiring.describe()));
    let sizing = match setting.size(&spec, &wiring)? {
        Ok((sizing, gain_misses)) => {
            if !gain_misses.is_empty() {
                progress(&format!("the model misses gain_fs ({}); the .ac decides", gain_misses.join("; ")));
            }
            sizing
        }
        Err(misses) => return Err(format!("no unit current holds the spec at every corner in the model; the best one misses:\n  {}", misses.join("\n  "))),
    };
    let gains = setting.simulate(&sizing, &corners, "start")?;
    for (corner, gain) in &gains {
        progress(&format!(".ac at the start: {corner} {gain:.2} dB"));
    }
    progress(&format!("worst corner {}: the search follows it", worst(&gains).0));
    let mut kept = Trial { spec, sizing, gains };
    let mut step = 0;

    // try each change in turn, at the worst corner
    let base = setting.inputs.spec.clone();
    let mut ladders = vec![(
        "output-node capacitance: switch gm/ID",
        steps(SWITCH_GM_ID_STEPS.map(|d| base.devices.switch_gm_id + d), |v| format!("switch gm/ID {v}"), |s, v| s.devices.switch_gm_id = v),
    )];
    if setting.rules.is_some() {
        ladders.push((
            "output bus wiring: line spacing",
            steps(LINE_SPACE_STEPS.map(|k| base.layout.line_space_um * k), |v| format!("line space {v} um"), |s, v| s.layout.line_space_um = v),
        ));
    }
    ladders.push((
        "filter impedance: filter capacitance",
        steps(FILTER_STEPS.map(|k| base.polyphase.capacitance_pf * k), |v| format!("filter capacitance {v:.2} pF"), |s, v| {
            s.polyphase.capacitance_pf = v
        }),
    ));
    ladders.push((
        "unit current",
        steps(CURRENT_STEPS.map(|k| base.budget.unit_current_ua * k), |v| format!("unit current {v:.0} uA"), |s, v| s.budget.unit_current_ua = v),
    ));
    for (figure, ladder) in &ladders {
        for (label, change) in ladder {
            let mut spec = kept.spec.clone();
            change(&mut spec);
            let wiring = setting.wiring(&spec)?;
            let sizing = match setting.size(&spec, &wiring)? {
                Ok((sizing, _)) => sizing,
                Err(misses) => {
                    progress(&format!("{figure}: {label} is refused by the model ({}); stop", misses.join("; ")));
                    break;
                }
            };

            // follow the worst corner first
            let (worst_corner, least) = worst(&kept.gains);
            step += 1;
            let tried = setting.simulate(&sizing, &[worst_corner.as_str()], &format!("step_{step}"))?[0].1;
            if !keeps(least, tried) {
                progress(&format!("{figure}: {label} gives {tried:.2} dB at {worst_corner} ({:+.2} dB); not kept, stop", tried - least));
                break;
            }

            // keep it only if every corner's least gain rises too
            step += 1;
            let gains = setting.simulate(&sizing, &corners, &format!("step_{step}"))?;
            let (corner, after) = worst(&gains);
            if !keeps(least, after) {
                progress(&format!(
                    "{figure}: {label} gives {tried:.2} dB at {worst_corner}, but {after:.2} dB at {corner} ({:+.2} dB on the least); not kept, stop",
                    after - least
                ));
                break;
            }
            progress(&format!("{figure}: {label} gives {tried:.2} dB at {worst_corner}; least now {after:.2} dB at {corner} ({:+.2} dB); kept", after - least));
            kept = Trial { spec, sizing, gains };
        }
    }

    // hold the margin at every corner
    let gains = kept.gains;
    let least = setting.inputs.spec.gain.least_ac_margin_db;
    let aim = setting.inputs.spec.gain.ac_margin_aim_db;
    let mut sizing = kept.sizing;
    let block = sizing.block.as_mut().expect("a sized block");
    block.ac_check = gains.iter().map(|(c, g)| AcCheck { corner: c.clone(), gain_fs_db: *g, margin_db: g - limit }).collect();
    for check in &block.ac_check {
        progress(&format!(".ac with wiring: {} gain_fs {:.2} dB, margin {:.2} dB", check.corner, check.gain_fs_db, check.margin_db));
    }
    let (corner, margin) = match hold(&gains, limit, least) {
        Ok(held) => held,
        Err(reason) => return Ok(Searched::Refused { best: Box::new(sizing), reason }),
    };
    let verdict = if margin >= aim { "meets" } else { "misses" };
    progress(&format!("least .ac margin {margin:.2} dB at {corner}: {verdict} the aim of {aim} dB, above the least {least} dB"));
    Ok(Searched::Sized(sizing))
}

#[cfg(test)]
mod tests {
    use super::{LEAST_RISE_DB, hold, keeps};

    fn gains(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|(c, g)| (c.to_string(), *g)).collect()
    }

    #[test]
    fn margin_just_past_the_least_is_refused() {
        for (gain, held) in [(-2.499, true), (-2.501, false)] {
            let result = hold(&gains(&[("tt", -1.0), ("ss_hot", gain)]), -3.0, 0.5);
            println!("ss_hot at {gain} dB against -3 dB with 0.5 dB least: {result:?}");
            assert_eq!(result.is_ok(), held);
            if let Err(reason) = result {
                assert!(reason.contains("ss_hot"), "the refusal does not name the corner");
            }
        }
    }

    #[test]
    fn change_kept_only_past_the_least_rise() {
        for (after, kept) in [(-1.0 + LEAST_RISE_DB + 1e-9, true), (-1.0 + LEAST_RISE_DB - 1e-9, false), (-1.5, false)] {
            println!("least gain -1.0 dB before, {after:.9} dB after: kept {}", keeps(-1.0, after));
            assert_eq!(keeps(-1.0, after), kept);
        }
    }

    #[test]
    fn worst_corner_found_in_either_order() {
        for order in [[("tt", -1.2), ("ff_hot", -2.2)], [("ff_hot", -2.2), ("tt", -1.2)]] {
            let (corner, margin) = hold(&gains(&order), -3.0, 0.5).unwrap();
            println!("{order:?}: worst {corner}, margin {margin:.2} dB");
            assert_eq!(corner, "ff_hot");
            assert!((margin - 0.8).abs() < 1e-9);
        }
    }

    #[test]
    fn missing_or_broken_corners_are_refused() {
        for (what, values) in [("empty", gains(&[])), ("nan", gains(&[("tt", -1.0), ("ss_hot", f64::NAN)]))] {
            let result = hold(&values, -3.0, 0.5);
            println!("{what}: {result:?}");
            assert!(result.is_err());
        }
    }
}
