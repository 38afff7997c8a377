// Wiring read from the extracted array

use super::search::Setting;
use super::vm::VmSizing;
use super::wiring::{self, Entry, ExtractionRules, Wiring};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Phase lines of the array, in the order the figures list them
pub const PHASE_LINES: [&str; 4] = ["ph0", "ph90", "ph180", "ph270"];

/// Outputs of the array
pub const OUTPUTS: [&str; 2] = ["outp", "outn"];

/// Largest drift of a worst value from the committed wiring, percent
pub const DRIFT_LIMIT_PCT: f64 = 3.0;

/// Largest move of an asymmetry of the [nets] table, in percentage points
pub const ASYMMETRY_LIMIT_POINTS: f64 = 1.0;

/// Keys of the [nets] table of an extracted wiring file
pub const NET_KEYS: [&str; 16] = [
    "ph0_ff",
    "ph90_ff",
    "ph180_ff",
    "ph270_ff",
    "outp_ff",
    "outn_ff",
    "pair_drain_nodes",
    "pair_drain_least_ff",
    "pair_drain_mean_ff",
    "pair_drain_largest_ff",
    "tail_nodes",
    "tail_least_ff",
    "tail_mean_ff",
    "tail_largest_ff",
    "phase_asymmetry_pct",
    "output_asymmetry_pct",
];

/// Largest difference between a written figure and the figure it repeats
const WRITTEN_FF: f64 = 1e-4;
const WRITTEN_PCT: f64 = 1e-3;

/// Capacitance of every net of a flat extracted netlist, summed over its pieces,
/// and the phase lines that gate a transistor on each net's channel
#[derive(Clone, Debug, PartialEq)]
pub struct NetSums {
    pub path: PathBuf,
    pub cell: String,
    pub capacitors: usize,
    pub ff: BTreeMap<String, f64>,
    pub gated: BTreeMap<String, BTreeSet<String>>,
}

/// Least, mean and largest of one kind of stack node, with the nets of both ends
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub nodes: usize,
    pub least: (String, f64),
    pub mean_ff: f64,
    pub largest: (String, f64),
}

/// Figures of the extracted array that the wiring file holds
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub source: String,
    pub phase: Vec<(String, f64)>,
    pub output: Vec<(String, f64)>,
    pub pair_drain: Spread,
    pub tail: Spread,
}

/// Value of a SPICE number with its scale and unit letters, as in 2.5f or 1e-15
pub fn spice_number(token: &str) -> Option<f64> {
    let bytes = token.as_bytes();
    let digits = |mut at: usize| {
        while at < bytes.len() && bytes[at].is_ascii_digit() {
            at += 1;
        }
        at
    };

    // mantissa, then an exponent only when digits follow the e
    let mut end = if matches!(bytes.first(), Some(b'+' | b'-')) { 1 } else { 0 };
    end = digits(end);
    if bytes.get(end) == Some(&b'.') {
        end = digits(end + 1);
    }
    if matches!(bytes.get(end), Some(b'e' | b'E')) {
        let mut at = end + 1;
        if matches!(bytes.get(at), Some(b'+' | b'-')) {
            at += 1;
        }
        if bytes.get(at).is_some_and(u8::is_ascii_digit) {
            end = digits(at);
        }
    }
    let value: f64 = token[..end].parse().ok()?;

    // scale letter, then unit letters
    let suffix = token[end..].to_ascii_lowercase();
    if !suffix.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => return None,
        }
    };
    Some(value * scale).filter(|v| v.is_finite())
}

/// Net of a piece: signoff names the pieces of a resistive net NET__*
fn net_of(piece: &str) -> String {
    let lower = piece.to_ascii_lowercase();
    match lower.split_once("__") {
        Some((net, _)) => net.to_string(),
        None => lower,
    }
}

/// Sum the capacitors on every net of a flat extracted netlist; errors name the file and the line
pub fn read_netlist(path: &Path) -> Result<NetSums, String> {
    let shown = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the extracted netlist: {e}"))?;

    // join continuation lines onto the line they continue
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        match (line.trim_start().strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push((index + 1, line.to_string())),
        }
    }

    let mut sums = NetSums { path: path.to_path_buf(), cell: String::new(), capacitors: 0, ff: BTreeMap::new(), gated: BTreeMap::new() };
    for (number, line) in &lines {
        let at = |message: String| format!("{shown}:{number}: {message}");
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = tokens.first() else { continue };

        // name the cell from its first subcircuit
        if first.eq_ignore_ascii_case(".subckt") && sums.cell.is_empty() {
            sums.cell = tokens.get(1).map(|name| name.to_string()).unwrap_or_default();
            continue;
        }

        // note the channel nets of a transistor under a phase line
        if first.starts_with(['X', 'x', 'M', 'm']) && tokens.len() >= 6 && tokens[5].to_ascii_lowercase().contains("mos") {
            let gate = net_of(tokens[2]);
            if PHASE_LINES.contains(&gate.as_str()) {
                for channel in [tokens[1], tokens[3]] {
                    sums.gated.entry(net_of(channel)).or_default().insert(gate.clone());
                }
            }
            continue;
        }
        if !first.starts_with(['C', 'c']) {
            continue;
        }

        // read one capacitor
        if tokens.len() < 4 {
            return Err(at(format!("capacitor {first} has {} fields, expected a name, two nets and a value", tokens.len())));
        }
        let farads = spice_number(tokens[3]).ok_or_else(|| at(format!("capacitor {first} has value \"{}\", which is not a number", tokens[3])))?;
        if farads < 0.0 {
            return Err(at(format!("capacitor {first} has value {}, which is negative", tokens[3])));
        }
        sums.capacitors += 1;

        // A capacitor between two pieces of one net loads nothing once the
        // net is lumped, so it is left out.
        let (a, b) = (net_of(tokens[1]), net_of(tokens[2]));
        if a == b {
            continue;
        }
        let ff = farads * 1e15;
        *sums.ff.entry(a).or_default() += ff;
        *sums.ff.entry(b).or_default() += ff;
    }
    if sums.cell.is_empty() {
        sums.cell = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    }
    Ok(sums)
}

/// Round a figure as the file writes it
fn written(ff: f64) -> f64 {
    (ff * 1e4).round() / 1e4
}

/// Largest less least over the least, percent
fn asymmetry_pct(values: &[f64]) -> f64 {
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let largest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (largest - least) / least * 100.0
}

/// Net with the largest value; the first of equal ones
fn largest(values: &[(String, f64)]) -> &(String, f64) {
    values.iter().fold(&values[0], |kept, item| if item.1 > kept.1 { item } else { kept })
}

fn least(values: &[(String, f64)]) -> &(String, f64) {
    values.iter().fold(&values[0], |kept, item| if item.1 < kept.1 { item } else { kept })
}

impl NetSums {
    /// Sum of a net, refused when no capacitor is on it or its pieces
    fn required(&self, net: &str) -> Result<(String, f64), String> {
        let shown = self.path.display();
        match self.ff.get(net) {
            None => Err(format!("{shown}: no capacitor on net {net} or its pieces {net}__*; the netlist lacks a net that the wiring needs")),
            Some(ff) if *ff <= 0.0 => Err(format!("{shown}: the capacitors on net {net} sum to {ff} fF")),
            Some(ff) => Ok((net.to_string(), written(*ff))),
        }
    }

    /// Least, mean and largest of some stack nodes, each refused without a capacitor
    fn spread(&self, nets: &[&String]) -> Result<Spread, String> {
        let values = nets.iter().map(|net| self.required(net)).collect::<Result<Vec<_>, _>>()?;
        let mean = values.iter().map(|(_, ff)| ff).sum::<f64>() / values.len() as f64;
        Ok(Spread { nodes: values.len(), least: least(&values).clone(), mean_ff: written(mean), largest: largest(&values).clone() })
    }

    /// Pair drains and tails of the units on the phase lines
    ///
    /// Signoff names the inner nets of units that it cannot tell apart by
    /// their place (net_X_Y), so the nodes are found by the pair transistors
    /// instead: a net under one phase line is a pair drain, and a net under
    /// both lines of a pair is a tail. Spare and dummy units, gated by vss,
    /// are left out.
    fn stack_nodes(&self) -> Result<(Vec<&String>, Vec<&String>), String> {
        let shown = self.path.display();
        let drains: Vec<&String> = self.gated.iter().filter(|(_, lines)| lines.len() == 1).map(|(net, _)| net).collect();
        let tails: Vec<&String> = self.gated.iter().filter(|(_, lines)| lines.len() > 1).map(|(net, _)| net).collect();
        for line in PHASE_LINES {
            if !drains.iter().any(|net| self.gated[*net].contains(line)) {
                return Err(format!("{shown}: no pair drain under {line} (a net on the channel of a transistor gated by {line} alone); the netlist lacks a net that the wiring needs"));
            }
        }
        if drains.len() != 2 * tails.len() {
            return Err(format!("{shown}: {} pair drains for {} tails; each tail must have two", drains.len(), tails.len()));
        }
        Ok((drains, tails))
    }

    /// Figures of the array: every phase line, both outputs and the stack nodes of the units on the phase lines
    pub fn figures(&self) -> Result<Figures, String> {
        let phase = PHASE_LINES.iter().map(|net| self.required(net)).collect::<Result<Vec<_>, _>>()?;
        let output = OUTPUTS.iter().map(|net| self.required(net)).collect::<Result<Vec<_>, _>>()?;
        let (drains, tails) = self.stack_nodes()?;
        let pair_drain = self.spread(&drains)?;
        let tail = self.spread(&tails)?;
        let source = format!("{} capacitors of {} in {}", self.capacitors, self.cell, self.path.display());
        Ok(Figures { source, phase, output, pair_drain, tail })
    }
}

impl Figures {
    /// The four worst values, as the sizing reads them
    pub fn wiring(&self) -> Wiring {
        let entry = |ff: f64, net: &str| Entry { ff, source: format!("extracted: {}, largest on {net}", self.source) };
        let phase = largest(&self.phase);
        let output = largest(&self.output);
        Wiring {
            pair_drain: entry(self.pair_drain.largest.1, &self.pair_drain.largest.0),
            tail: entry(self.tail.largest.1, &self.tail.largest.0),
            output: entry(output.1, &output.0),
            phase: entry(phase.1, &phase.0),
        }
    }

    /// Text of the extracted wiring file under its generated-file notice
    pub fn toml(&self, command: &str) -> String {
        let wiring = self.wiring();
        let values = |list: &[(String, f64)]| list.iter().map(|(_, ff)| *ff).collect::<Vec<_>>();
        let mut t = String::new();
        writeln!(t, "# Generated by {command}; do not edit.").unwrap();
        writeln!(t, "# Each figure sums every capacitor on a net's pieces, in fF; the four keys above [nets] are the largest of their nets.\n").unwrap();
        writeln!(t, "source = {}", toml::Value::String(self.source.clone())).unwrap();
        writeln!(t, "pair_drain_ff = {:.4}  # {}", wiring.pair_drain.ff, self.pair_drain.largest.0).unwrap();
        writeln!(t, "tail_ff = {:.4}  # {}", wiring.tail.ff, self.tail.largest.0).unwrap();
        writeln!(t, "output_ff = {:.4}  # {}", wiring.output.ff, largest(&self.output).0).unwrap();
        writeln!(t, "phase_ff = {:.4}  # {}", wiring.phase.ff, largest(&self.phase).0).unwrap();

        // every net and the spread of the stack nodes
        writeln!(t, "\n[nets]").unwrap();
        for (net, ff) in self.phase.iter().chain(&self.output) {
            writeln!(t, "{net}_ff = {ff:.4}").unwrap();
        }
        for (key, spread) in [("pair_drain", &self.pair_drain), ("tail", &self.tail)] {
            writeln!(t, "{key}_nodes = {}", spread.nodes).unwrap();
            writeln!(t, "{key}_least_ff = {:.4}  # {}", spread.least.1, spread.least.0).unwrap();
            writeln!(t, "{key}_mean_ff = {:.4}", spread.mean_ff).unwrap();
            writeln!(t, "{key}_largest_ff = {:.4}  # {}", spread.largest.1, spread.largest.0).unwrap();
        }
        writeln!(t, "phase_asymmetry_pct = {:.3}", asymmetry_pct(&values(&self.phase))).unwrap();
        writeln!(t, "output_asymmetry_pct = {:.3}", asymmetry_pct(&values(&self.output))).unwrap();
        t
    }

    /// One line per net kind, for the command's output
    pub fn describe(&self) -> String {
        let mut text = String::new();
        for (net, ff) in self.phase.iter().chain(&self.output) {
            writeln!(text, "{net:<7} {ff:>9.3} fF").unwrap();
        }
        for (name, s) in [("pair drain", &self.pair_drain), ("tail", &self.tail)] {
            writeln!(
                text,
                "{name}: {} nodes, least {:.3} fF ({}), mean {:.3} fF, largest {:.3} fF ({})",
                s.nodes, s.least.1, s.least.0, s.mean_ff, s.largest.1, s.largest.0
            )
            .unwrap();
        }
        text
    }
}

/// Check the [nets] table of an extracted wiring file against its four worst values
pub fn check_nets(value: &toml::Value, wiring: &Wiring) -> Result<(), String> {
    let table = value.as_table().ok_or_else(|| format!("nets = {value} is not a table"))?;
    if let Some(key) = table.keys().find(|key| !NET_KEYS.contains(&key.as_str())) {
        return Err(format!("unknown key nets.{key} (use {})", NET_KEYS.join(", ")));
    }

    // read every figure, counts as positive whole numbers
    let mut figures = BTreeMap::new();
    for key in NET_KEYS {
        let number = match table.get(key) {
            Some(toml::Value::Float(value)) if !key.ends_with("_nodes") => *value,
            Some(toml::Value::Integer(value)) => *value as f64,
            Some(other) => return Err(format!("nets.{key} = {other} is not a {}", if key.ends_with("_nodes") { "whole number" } else { "number" })),
            None => return Err(format!("missing key nets.{key}")),
        };
        let positive = if key.ends_with("_nodes") { number >= 1.0 } else { number.is_finite() && number >= 0.0 };
        if !positive {
            return Err(format!("nets.{key} = {number} must be {}", if key.ends_with("_nodes") { "1 or more" } else { "a finite figure of 0 or more" }));
        }
        figures.insert(key, number);
    }

    // hold each worst value to the nets it is the largest of
    let largest_of = |keys: &[&str]| keys.iter().map(|key| figures[key]).fold(f64::NEG_INFINITY, f64::max);
    let phases: Vec<String> = PHASE_LINES.iter().map(|net| format!("{net}_ff")).collect();
    let outputs: Vec<String> = OUTPUTS.iter().map(|net| format!("{net}_ff")).collect();
    let phase_keys: Vec<&str> = phases.iter().map(String::as_str).collect();
    let output_keys: Vec<&str> = outputs.iter().map(String::as_str).collect();
    for (key, found, expected, from) in [
        ("phase_ff", wiring.phase.ff, largest_of(&phase_keys), "the largest of nets.ph0_ff to nets.ph270_ff"),
        ("output_ff", wiring.output.ff, largest_of(&output_keys), "the largest of nets.outp_ff and nets.outn_ff"),
        ("pair_drain_ff", wiring.pair_drain.ff, figures["pair_drain_largest_ff"], "nets.pair_drain_largest_ff"),
        ("tail_ff", wiring.tail.ff, figures["tail_largest_ff"], "nets.tail_largest_ff"),
    ] {
        if (found - expected).abs() > WRITTEN_FF {
            return Err(format!("{key} = {found} is not {from} ({expected})"));
        }
    }

    // order the spreads and recompute the asymmetries
    for kind in ["pair_drain", "tail"] {
        let [least, mean, largest] = ["least", "mean", "largest"].map(|part| figures[format!("{kind}_{part}_ff").as_str()]);
        if least > mean + WRITTEN_FF || mean > largest + WRITTEN_FF {
            return Err(format!("nets.{kind}_least_ff {least}, nets.{kind}_mean_ff {mean} and nets.{kind}_largest_ff {largest} are out of order"));
        }
    }
    for (key, keys) in [("phase_asymmetry_pct", &phase_keys), ("output_asymmetry_pct", &output_keys)] {
        let values: Vec<f64> = keys.iter().map(|key| figures[key]).collect();
        let expected = asymmetry_pct(&values);
        if (figures[key] - expected).abs() > WRITTEN_PCT {
            return Err(format!("nets.{key} = {} is not the asymmetry of its nets ({expected:.3})", figures[key]));
        }
    }
    Ok(())
}

/// Compare the four worst values with a committed wiring file: a line for each, refused past the drift limit
pub fn check_against(found: &Wiring, committed_path: &Path) -> Result<String, String> {
    let committed = wiring::read_extracted(committed_path)?;
    let shown = committed_path.display();
    let mut report = String::new();
    let mut drifted = Vec::new();
    for (key, now, before) in [
        ("pair_drain_ff", found.pair_drain.ff, committed.pair_drain.ff),
        ("tail_ff", found.tail.ff, committed.tail.ff),
        ("output_ff", found.output.ff, committed.output.ff),
        ("phase_ff", found.phase.ff, committed.phase.ff),
    ] {
        if before <= 0.0 {
            return Err(format!("{shown}: {key} = {before} fF cannot be compared in percent"));
        }
        let drift_pct = (now - before) / before * 100.0;
        let line = format!("{key} {now:.4} fF extracted, {before:.4} fF in {shown} ({drift_pct:+.2} %)");
        if drift_pct.abs() > DRIFT_LIMIT_PCT {
            drifted.push(line.clone());
        }
        writeln!(report, "{line}").unwrap();
    }
    if drifted.is_empty() {
        Ok(report)
    } else {
        Err(format!("the extracted wiring drifts more than {DRIFT_LIMIT_PCT} % from {shown}:\n  {}", drifted.join("\n  ")))
    }
}

/// Every figure of the [nets] tables of two wiring files, held to each other
///
/// Node counts must agree exactly, capacitances within the drift limit and
/// asymmetries within their limit in points. A file without a [nets] table
/// is refused, because its figures cannot be compared.
pub fn check_nets_against(found_path: &Path, committed_path: &Path) -> Result<String, String> {
    let nets = |path: &Path| -> Result<toml::Table, String> {
        let shown = path.display();
        wiring::read_extracted(path)?;
        let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: {e}"))?;
        let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;
        match table.get("nets") {
            Some(toml::Value::Table(nets)) => Ok(nets.clone()),
            _ => Err(format!("{shown}: no [nets] table to compare")),
        }
    };
    let (now, before) = (nets(found_path)?, nets(committed_path)?);
    let number = |table: &toml::Table, key: &str| match table.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        _ => f64::NAN,
    };
    let shown = committed_path.display();
    let mut moved = Vec::new();
    for key in NET_KEYS {
        let (a, b) = (number(&now, key), number(&before, key));
        let held = if key.ends_with("_nodes") {
            a == b
        } else if key.ends_with("_pct") {
            (a - b).abs() <= ASYMMETRY_LIMIT_POINTS
        } else {
            b > 0.0 && ((a - b) / b * 100.0).abs() <= DRIFT_LIMIT_PCT
        };
        if !held {
            moved.push(format!("nets.{key} {a} extracted, {b} in {shown}"));
        }
    }
    if moved.is_empty() {
        Ok(format!("every figure of [nets] is within its limit of {shown}\n"))
    } else {
        Err(format!(
            "the extracted nets move past their limits ({DRIFT_LIMIT_PCT} % a capacitance, {ASYMMETRY_LIMIT_POINTS} point an asymmetry, counts exactly) from {shown}:\n  {}",
            moved.join("\n  ")
        ))
    }
}

/// Margins of the final sizes with the extracted wiring and with the routed estimate's
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct WiringCompare {
    pub estimate_pair_drain_ff: f64,
    pub estimate_tail_ff: f64,
    pub estimate_output_ff: f64,
    pub estimate_phase_ff: f64,
    pub extracted_least_margin_db: f64,
    pub extracted_least_corner: String,
    pub estimate_least_margin_db: f64,
    pub estimate_least_corner: String,
}

/// Corner with the least margin over a limit, refused when a corner is missing or not finite
pub fn least_margin(gains: &[(String, f64)], limit_db: f64) -> Result<(String, f64), String> {
    if gains.is_empty() {
        return Err("the .ac check has no corners".to_string());
    }
    if let Some((corner, gain)) = gains.iter().find(|(_, g)| !g.is_finite()) {
        return Err(format!("the .ac at {corner} gave gain_fs {gain}, which is not finite"));
    }
    let (corner, gain) = least(gains);
    Ok((corner.clone(), gain - limit_db))
}

/// Run the final sizes again with the estimate's wiring at every corner, and set both margins side by side
pub fn compare(setting: &Setting, sizing: &VmSizing, rules: &ExtractionRules, progress: &mut dyn FnMut(&str)) -> Result<WiringCompare, String> {
    let block = sizing.block()?;
    let limit = setting.inputs.spec.gain.limit_db;
    let estimate = wiring::estimate(&block.layout, &setting.grid, rules)?;
    progress(&format!("wiring of the routed estimate, for comparison:\n{}", estimate.describe()));

    // the same sizes with the estimate's wiring
    let mut estimated = sizing.clone();
    estimated.block.as_mut().expect("a sized block").wiring = estimate.clone();
    let corners: Vec<&str> = block.ac_check.iter().map(|check| check.corner.as_str()).collect();
    let gains = setting.simulate(&estimated, &corners, "estimate_wiring")?;

    // both margins at every corner
    let extracted: Vec<(String, f64)> = block.ac_check.iter().map(|check| (check.corner.clone(), check.gain_fs_db)).collect();
    for ((corner, with_extracted), (_, with_estimate)) in extracted.iter().zip(&gains) {
        progress(&format!(
            ".ac margin at {corner}: {:.2} dB with the extracted wiring, {:.2} dB with the estimate's",
            with_extracted - limit,
            with_estimate - limit
        ));
    }
    let (extracted_corner, extracted_margin) = least_margin(&extracted, limit).map_err(|e| format!("extracted wiring: {e}"))?;
    let (estimate_corner, estimate_margin) = least_margin(&gains, limit).map_err(|e| format!("estimate's wiring: {e}"))?;
    progress(&format!(
        "least .ac margin {extracted_margin:.2} dB at {extracted_corner} with the extracted wiring, {estimate_margin:.2} dB at {estimate_corner} with the estimate's"
    ));
    Ok(WiringCompare {
        estimate_pair_drain_ff: estimate.pair_drain.ff,
        estimate_tail_ff: estimate.tail.ff,
        estimate_output_ff: estimate.output.ff,
        estimate_phase_ff: estimate.phase.ff,
        extracted_least_margin_db: extracted_margin,
        extracted_least_corner: extracted_corner,
        estimate_least_margin_db: estimate_margin,
        estimate_least_corner: estimate_corner,
    })
}
