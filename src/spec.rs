// Phase shifter specification

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use toml::Value;

/// The only kit quevra sizes for
const KIT: &str = "ihp-sg13g2";

/// Supply of the kit's lv devices
const VDD_V: f64 = 1.2;

#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct VmSpec {
    pub kit: String,
    pub interface: Interface,
    pub budget: Budget,
    pub devices: Devices,
    pub headroom: Headroom,
    pub polyphase: Polyphase,
    pub gain: Gain,
    pub layout: Layout,
}

/// Carrier, source, load and supply
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Interface {
    pub frequency_ghz: f64,
    pub source_ohm: f64,
    pub load_ff: f64,
    pub vdd_v: f64,
}

/// Currents of the unit cells, the reference and the whole block
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Budget {
    pub unit_current_ua: f64,
    pub supply_ma: f64,
    pub disabled_ua: f64,
    pub reference_core_ua: f64,
    pub replica_fraction: f64,
    pub replica_trickle_ua: f64,
    pub gate_bias_droop_v: f64,
}

/// Operating point and lengths of the unit cell's devices
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Devices {
    pub pair_gm_id: f64,
    pub tail_gm_id: f64,
    pub switch_gm_id: f64,
    pub pair_l_um: f64,
    pub tail_l_um: f64,
    pub switch_l_um: f64,
    pub finger_um: f64,
}

/// Voltage left across the tail and the switch, and the output common mode
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Headroom {
    pub tail_vds_v: f64,
    pub switch_vds_v: f64,
    pub output_cm_v: f64,
}

/// Two-stage RC polyphase filter that makes I and Q
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Polyphase {
    pub stagger: [f64; 2],
    pub capacitance_pf: f64,
    pub coupling_pf: f64,
    pub bias_time_ns: f64,
}

/// Gain target and the error allowed over the states
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
pub struct Gain {
    pub limit_db: f64,
    pub margin_db: f64,
    pub phase_rms_limit_deg: f64,
    pub gain_rms_limit_db: f64,
    pub least_ac_margin_db: f64,
    pub ac_margin_aim_db: f64,
}

/// Array tile and the tracks that the routed wiring estimate assumes
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Layout {
    pub tile_width_um: f64,
    pub tile_height_um: f64,
    pub line_layer: String,
    pub line_width_um: f64,
    pub line_space_um: f64,
    pub stack_layer: String,
    pub stack_width_um: f64,
    pub stack_space_um: f64,
    pub stub_um: f64,
}

/// What a key holds
#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Text,
    Number,
    Pair,
}

impl Kind {
    fn describe(self) -> &'static str {
        match self {
            Kind::Text => "a string",
            Kind::Number => "a number",
            Kind::Pair => "a pair of numbers",
        }
    }
}

// Keys of the specification, by table
const KEYS: [(&str, Kind); 41] = [
    ("kit", Kind::Text),
    ("interface.frequency_ghz", Kind::Number),
    ("interface.source_ohm", Kind::Number),
    ("interface.load_ff", Kind::Number),
    ("interface.vdd_v", Kind::Number),
    ("budget.unit_current_ua", Kind::Number),
    ("budget.supply_ma", Kind::Number),
    ("budget.disabled_ua", Kind::Number),
    ("budget.reference_core_ua", Kind::Number),
    ("budget.replica_fraction", Kind::Number),
    ("budget.replica_trickle_ua", Kind::Number),
    ("budget.gate_bias_droop_v", Kind::Number),
    ("devices.pair_gm_id", Kind::Number),
    ("devices.tail_gm_id", Kind::Number),
    ("devices.switch_gm_id", Kind::Number),
    ("devices.pair_l_um", Kind::Number),
    ("devices.tail_l_um", Kind::Number),
    ("devices.switch_l_um", Kind::Number),
    ("devices.finger_um", Kind::Number),
    ("headroom.tail_vds_v", Kind::Number),
    ("headroom.switch_vds_v", Kind::Number),
    ("headroom.output_cm_v", Kind::Number),
    ("polyphase.stagger", Kind::Pair),
    ("polyphase.capacitance_pf", Kind::Number),
    ("polyphase.coupling_pf", Kind::Number),
    ("polyphase.bias_time_ns", Kind::Number),
    ("gain.limit_db", Kind::Number),
    ("gain.margin_db", Kind::Number),
    ("gain.phase_rms_limit_deg", Kind::Number),
    ("gain.gain_rms_limit_db", Kind::Number),
    ("gain.least_ac_margin_db", Kind::Number),
    ("gain.ac_margin_aim_db", Kind::Number),
    ("layout.tile_width_um", Kind::Number),
    ("layout.tile_height_um", Kind::Number),
    ("layout.line_layer", Kind::Text),
    ("layout.line_width_um", Kind::Number),
    ("layout.line_space_um", Kind::Number),
    ("layout.stack_layer", Kind::Text),
    ("layout.stack_width_um", Kind::Number),
    ("layout.stack_space_um", Kind::Number),
    ("layout.stub_um", Kind::Number),
];

/// Lower end of an allowed range
#[derive(Clone, Copy, Debug)]
enum Low {
    AtLeast(f64),
    Above(f64),
}

impl Low {
    fn admits(self, value: f64) -> bool {
        match self {
            Low::AtLeast(low) => value >= low,
            Low::Above(low) => value > low,
        }
    }

    fn describe(self, high: f64) -> String {
        match self {
            Low::AtLeast(low) => format!("{low} to {high}"),
            Low::Above(low) => format!("above {low} and at most {high}"),
        }
    }
}

// Allowed ranges; the upper end is inclusive and a pair's limits hold for each of its numbers
const RANGES: [(&str, Low, f64); 37] = [
    ("interface.frequency_ghz", Low::AtLeast(0.5), 10.0),
    ("interface.source_ohm", Low::AtLeast(10.0), 1000.0),
    ("interface.load_ff", Low::AtLeast(0.0), 1000.0),
    ("budget.unit_current_ua", Low::AtLeast(5.0), 500.0),
    ("budget.supply_ma", Low::AtLeast(0.1), 50.0),
    ("budget.disabled_ua", Low::AtLeast(0.1), 1000.0),
    ("budget.reference_core_ua", Low::AtLeast(0.1), 100.0),
    ("budget.replica_fraction", Low::Above(0.0), 0.5),
    ("budget.replica_trickle_ua", Low::Above(0.0), 10.0),
    ("budget.gate_bias_droop_v", Low::Above(0.0), 0.6),
    ("devices.pair_gm_id", Low::AtLeast(3.0), 28.0),
    ("devices.tail_gm_id", Low::AtLeast(3.0), 28.0),
    ("devices.switch_gm_id", Low::AtLeast(3.0), 28.0),
    ("devices.pair_l_um", Low::AtLeast(0.13), 1.0),
    ("devices.tail_l_um", Low::AtLeast(0.13), 1.0),
    ("devices.switch_l_um", Low::AtLeast(0.13), 1.0),
    ("devices.finger_um", Low::AtLeast(0.3), 10.0),
    ("headroom.tail_vds_v", Low::AtLeast(0.05), 0.6),
    ("headroom.switch_vds_v", Low::AtLeast(0.02), 0.6),
    ("headroom.output_cm_v", Low::AtLeast(0.3), 1.2),
    ("polyphase.stagger", Low::AtLeast(0.3), 3.0),
    ("polyphase.capacitance_pf", Low::AtLeast(0.01), 20.0),
    ("polyphase.coupling_pf", Low::AtLeast(0.1), 50.0),
    ("polyphase.bias_time_ns", Low::AtLeast(1.0), 1000.0),
    ("gain.limit_db", Low::AtLeast(-40.0), 40.0),
    ("gain.margin_db", Low::AtLeast(0.0), 20.0),
    ("gain.phase_rms_limit_deg", Low::Above(0.0), 45.0),
    ("gain.gain_rms_limit_db", Low::Above(0.0), 10.0),
    ("gain.least_ac_margin_db", Low::AtLeast(0.0), 20.0),
    ("gain.ac_margin_aim_db", Low::AtLeast(0.0), 20.0),
    ("layout.tile_width_um", Low::AtLeast(1.0), 100.0),
    ("layout.tile_height_um", Low::AtLeast(1.0), 100.0),
    ("layout.line_width_um", Low::AtLeast(0.1), 10.0),
    ("layout.line_space_um", Low::AtLeast(0.1), 50.0),
    ("layout.stack_width_um", Low::AtLeast(0.1), 10.0),
    ("layout.stack_space_um", Low::AtLeast(0.1), 50.0),
    ("layout.stub_um", Low::AtLeast(0.0), 100.0),
];

/// Names a table holds; the empty name is the top level
fn names_in(table: &str) -> Vec<&'static str> {
    let mut names = Vec::new();
    for (key, _) in KEYS {
        let name = match key.split_once('.') {
            Some((outer, inner)) if outer == table => inner,
            Some((outer, _)) if table.is_empty() => outer,
            None if table.is_empty() => key,
            _ => continue,
        };
        if !names.contains(&name) {
            names.push(name);
        }
    }
    names
}

/// Refuse a key the specification does not know, naming its whole path
fn check_keys(table: &toml::Table) -> Result<(), String> {
    let unknown = |path: String, allowed: &[&str]| format!("unknown key {path} (expected one of {})", allowed.join(", "));
    let top = names_in("");
    for (name, value) in table {
        if !top.contains(&name.as_str()) {
            return Err(unknown(name.clone(), &top));
        }
        let fields = names_in(name);
        if fields.is_empty() {
            continue;
        }
        let Some(inner) = value.as_table() else {
            return Err(format!("{name} must be a table, found {} {value}", value.type_str()));
        };
        for field in inner.keys() {
            if !fields.contains(&field.as_str()) {
                return Err(unknown(format!("{name}.{field}"), &fields));
            }
        }
    }
    Ok(())
}

fn lookup<'a>(table: &'a toml::Table, key: &str) -> Option<&'a Value> {
    match key.split_once('.') {
        Some((outer, inner)) => table.get(outer)?.as_table()?.get(inner),
        None => table.get(key),
    }
}

fn number(value: &Value) -> Option<f64> {
    match value {
        Value::Float(x) => Some(*x),
        Value::Integer(n) => Some(*n as f64),
        _ => None,
    }
}

/// Numbers a key holds: none for a string, one for a number, two for a pair
fn numbers(key: &str, kind: Kind, value: &Value) -> Result<Vec<f64>, String> {
    let found = match (kind, value) {
        (Kind::Text, Value::String(_)) => Some(Vec::new()),
        (Kind::Number, _) => number(value).map(|x| vec![x]),
        (Kind::Pair, Value::Array(items)) if items.len() == 2 => items.iter().map(number).collect(),
        _ => None,
    };
    let Some(found) = found else {
        return Err(format!("{key} must be {}, found {} {value}", kind.describe(), value.type_str()));
    };
    if found.iter().any(|x| !x.is_finite()) {
        return Err(format!("{key} = {value} is not a finite number"));
    }
    Ok(found)
}

/// Refuse missing keys, wrong types, another kit and values out of range
fn check_values(table: &toml::Table) -> Result<(), String> {
    // gather the numbers of every key
    let mut values = BTreeMap::new();
    for (key, kind) in KEYS {
        let value = lookup(table, key).ok_or_else(|| format!("missing key {key}"))?;
        values.insert(key, numbers(key, kind, value)?);
    }

    // check the kit
    let kit = lookup(table, "kit").and_then(Value::as_str).unwrap_or_default();
    if kit != KIT {
        return Err(format!("kit = \"{kit}\" is not a kit quevra sizes for (use \"{KIT}\")"));
    }

    // check the supply
    let vdd_v = values["interface.vdd_v"][0];
    if (vdd_v - VDD_V).abs() > 1e-9 {
        return Err(format!(
            "interface.vdd_v = {vdd_v} is out of range (allowed exactly {VDD_V}, because the kit's lv devices are {VDD_V} V devices)"
        ));
    }

    // check the ranges
    for (key, low, high) in RANGES {
        let numbers = &values[key];
        for (index, &value) in numbers.iter().enumerate() {
            let name = if numbers.len() > 1 { format!("{key}[{index}]") } else { key.to_string() };
            if !low.admits(value) || value > high {
                return Err(format!("{name} = {value} is out of range (allowed {})", low.describe(high)));
            }
        }
    }

    // check the layers of the layout
    for key in ["layout.line_layer", "layout.stack_layer"] {
        let layer = lookup(table, key).and_then(Value::as_str).unwrap_or_default();
        if !crate::size::wiring::LAYERS.iter().any(|(name, _)| *name == layer) {
            let names: Vec<&str> = crate::size::wiring::LAYERS.iter().map(|(name, _)| *name).collect();
            return Err(format!("{key} = \"{layer}\" is not a metal of the kit (use one of {})", names.join(", ")));
        }
    }

    // check that the aimed margin is not below the least
    let (least, aim) = (values["gain.least_ac_margin_db"][0], values["gain.ac_margin_aim_db"][0]);
    if aim < least {
        return Err(format!("gain.ac_margin_aim_db = {aim} is below gain.least_ac_margin_db = {least}"));
    }

    // check the stagger order
    let stagger = &values["polyphase.stagger"];
    if stagger[0] >= stagger[1] {
        return Err(format!(
            "polyphase.stagger = [{}, {}] is out of range (the first must be below the second)",
            stagger[0], stagger[1]
        ));
    }
    Ok(())
}

impl VmSpec {
    /// Read and check a specification; every message names the file and the key
    pub fn read(path: &Path) -> Result<VmSpec, String> {
        let shown = path.display();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the specification: {e}"))?;
        let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;
        check_keys(&table).map_err(|e| format!("{shown}: {e}"))?;
        check_values(&table).map_err(|e| format!("{shown}: {e}"))?;
        table.try_into().map_err(|e: toml::de::Error| format!("{shown}: {}", e.to_string().trim_end()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use std::path::PathBuf;

    fn committed() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/vm.toml")
    }

    /// Committed text with the one line that starts with `start` replaced
    fn edited(start: &str, line: &str) -> String {
        let text = fs::read_to_string(committed()).unwrap();
        let matching = text.lines().filter(|l| l.starts_with(start)).count();
        assert_eq!(matching, 1, "{start} should start exactly one line");
        let lines: Vec<&str> = text.lines().map(|l| if l.starts_with(start) { line } else { l }).collect();
        lines.join("\n") + "\n"
    }

    /// Read `text` from a scratch file of its own
    fn read_text(name: &str, text: &str) -> (PathBuf, Result<VmSpec, String>) {
        let path = std::env::temp_dir().join(format!("quevra_spec_{name}_{}.toml", std::process::id()));
        fs::write(&path, text).unwrap();
        let result = VmSpec::read(&path);
        fs::remove_file(&path).unwrap();
        (path, result)
    }

    /// Expect a refusal that names the file and every one of `words`
    fn refused(path: &Path, result: Result<VmSpec, String>, words: &[&str]) {
        let message = result.expect_err("the specification should be refused");
        println!("  refused: {message}");
        assert!(message.starts_with(&format!("{}: ", path.display())), "file not named: {message}");
        for word in words {
            assert!(message.contains(word), "{word} not named: {message}");
        }
    }

    #[test]
    fn committed_spec_reads() {
        println!("read {}", committed().display());
        let spec = VmSpec::read(&committed()).unwrap();
        println!("  {} at {} GHz, stagger {:?}", spec.kit, spec.interface.frequency_ghz, spec.polyphase.stagger);
        assert_eq!(spec.kit, KIT);
        assert_eq!(spec.interface.vdd_v, 1.2);
        assert_eq!(spec.polyphase.stagger, [0.85, 1.18]);
        assert_eq!(spec.gain.gain_rms_limit_db, 0.8);
    }

    #[test]
    fn range_ends() {
        // list each key as refused below, accepted low, accepted high, refused above
        let cases = [
            ("interface.frequency_ghz", ["0.499", "0.5", "10.0", "10.001"]),
            ("budget.replica_fraction", ["0.0", "0.0001", "0.5", "0.5001"]),
            ("gain.limit_db", ["-40.001", "-40.0", "40.0", "40.001"]),
            ("polyphase.stagger", ["[0.299, 1.18]", "[0.3, 1.18]", "[0.85, 3.0]", "[0.85, 3.001]"]),
        ];
        for (key, values) in cases {
            let field = key.split_once('.').unwrap().1;
            for (index, value) in values.into_iter().enumerate() {
                println!("{key} = {value}");
                let (path, result) = read_text("range", &edited(&format!("{field} ="), &format!("{field} = {value}")));
                if index == 0 || index == 3 {
                    refused(&path, result, &[key, "out of range"]);
                } else {
                    result.unwrap();
                    println!("  accepted");
                }
            }
        }
    }

    #[test]
    fn unknown_keys_refused() {
        println!("unknown key at the top level");
        let (path, result) = read_text("unknown", &edited("kit =", "kit = \"ihp-sg13g2\"\nmode = 1"));
        refused(&path, result, &["unknown key mode"]);

        println!("unknown key in a table");
        let (path, result) = read_text("unknown", &edited("capacitance_pf =", "capacitnce_pf = 0.4"));
        refused(&path, result, &["unknown key polyphase.capacitnce_pf"]);

        println!("misspelt table name");
        let (path, result) = read_text("unknown", &edited("[polyphase]", "[polyphse]"));
        refused(&path, result, &["unknown key polyphse"]);
    }

    #[test]
    fn bad_files_refused() {
        println!("missing key");
        let (path, result) = read_text("bad", &edited("supply_ma =", ""));
        refused(&path, result, &["missing key budget.supply_ma"]);

        println!("string for a number");
        let (path, result) = read_text("bad", &edited("supply_ma =", "supply_ma = \"six\""));
        refused(&path, result, &["budget.supply_ma", "must be a number"]);

        println!("infinite number");
        let (path, result) = read_text("bad", &edited("load_ff =", "load_ff = inf"));
        refused(&path, result, &["interface.load_ff", "not a finite number"]);

        println!("supply other than 1.2 V");
        let (path, result) = read_text("bad", &edited("vdd_v =", "vdd_v = 1.3"));
        refused(&path, result, &["interface.vdd_v = 1.3", "lv devices"]);

        println!("layer the kit does not have");
        let (path, result) = read_text("bad", &edited("line_layer =", "line_layer = \"Metal9\""));
        refused(&path, result, &["layout.line_layer", "Metal9"]);

        println!("aimed margin just below the least");
        let (path, result) = read_text("bad", &edited("ac_margin_aim_db =", "ac_margin_aim_db = 0.499"));
        refused(&path, result, &["gain.ac_margin_aim_db = 0.499", "gain.least_ac_margin_db"]);
        let (_, result) = read_text("bad", &edited("ac_margin_aim_db =", "ac_margin_aim_db = 0.5"));
        result.unwrap();
        println!("  aim equal to the least accepted");

        println!("stagger out of order");
        let (path, result) = read_text("bad", &edited("stagger =", "stagger = [1.18, 0.85]"));
        refused(&path, result, &["polyphase.stagger = [1.18, 0.85]"]);

        println!("garbled file");
        let (path, result) = read_text("bad", &edited("[budget]", "[budget"));
        refused(&path, result, &["parse error"]);

        println!("missing file");
        let path = std::env::temp_dir().join(format!("quevra_spec_absent_{}.toml", std::process::id()));
        refused(&path, VmSpec::read(&path), &["cannot read"]);
    }

    #[test]
    fn other_kit_refused() {
        println!("kit = \"nokit\"");
        let (path, result) = read_text("kit", &edited("kit =", "kit = \"nokit\""));
        refused(&path, result, &["nokit"]);
    }
}
