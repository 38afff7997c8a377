// Wiring capacitance of the array

use crate::spec::Layout;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Extraction rules below the kit folder
const RULES_FILE: &str = "libs.tech/magic/ihp-sg13g2-extract.tech";

/// Metal layers of the plan and their types in the extraction rules
pub const LAYERS: [(&str, &str); 7] = [
    ("Metal1", "allm1"),
    ("Metal2", "allm2"),
    ("Metal3", "allm3"),
    ("Metal4", "allm4"),
    ("Metal5", "allm5"),
    ("TopMetal1", "allm6"),
    ("TopMetal2", "allm7"),
];

/// Pair gates on each of the 4 phase lines
const UNITS_PER_PHASE: usize = 15;

/// Units on each output, one shared switch drain apiece
const UNITS_PER_OUTPUT: usize = 30;

/// Keys of an extracted wiring file; the [nets] table is optional
const EXTRACTED_KEYS: [&str; 6] = ["source", "pair_drain_ff", "tail_ff", "output_ff", "phase_ff", "nets"];

/// One wiring capacitance and where it came from
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub ff: f64,
    pub source: String,
}

/// Wiring of the array that the gain chain carries
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Wiring {
    pub pair_drain: Entry,
    pub tail: Entry,
    pub output: Entry,
    pub phase: Entry,
}

/// Active grid of the array (the ring of dummies lies outside it)
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub active_rows: usize,
    pub active_columns: usize,
}

/// Nominal capacitances of one metal type, aF/um^2 and aF/um
#[derive(Clone, Copy, Debug, Default, PartialEq)]
struct MetalCaps {
    area: Option<f64>,
    perimeter: Option<f64>,
    sidewall: Option<(f64, f64)>,
}

/// Capacitances of each metal layer from the kit's extraction rules
#[derive(Clone, Debug, PartialEq)]
pub struct ExtractionRules {
    path: PathBuf,
    metals: BTreeMap<String, MetalCaps>,
}

/// Number of a rules line, refused unless finite
fn number(token: &str, what: &str) -> Result<f64, String> {
    token.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{what} \"{token}\" is not a number"))
}

/// Type name of a plan layer, refused when the plan has no such metal
fn metal_type(layer: &str) -> Result<&'static str, String> {
    LAYERS.iter().find(|(name, _)| *name == layer).map(|(_, kind)| *kind).ok_or_else(|| {
        let names: Vec<&str> = LAYERS.iter().map(|(name, _)| *name).collect();
        format!("unknown layer \"{layer}\" (use one of {})", names.join(", "))
    })
}

/// Value of a layout key, refused unless positive and finite
fn positive(value: f64, key: &str) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 { Ok(value) } else { Err(format!("layout.{key} = {value} must be a positive number")) }
}

impl ExtractionRules {
    /// Read the first (nominal) default caps of every type; errors name the file and the line
    pub fn read(path: &Path) -> Result<ExtractionRules, String> {
        let shown = path.display();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the extraction rules: {e}"))?;
        let mut metals: BTreeMap<String, MetalCaps> = BTreeMap::new();
        let mut nominal = true;
        for (index, line) in text.lines().enumerate() {
            let at = |message: String| format!("{shown}:{}: {message}", index + 1);

            // split off the comment
            let body = line.split('#').next().unwrap_or_default();
            let tokens: Vec<&str> = body.split_whitespace().collect();
            let Some((&keyword, arguments)) = tokens.split_first() else {
                continue;
            };

            // refuse scales other than microns, and follow the variant blocks
            match (keyword, arguments.first()) {
                ("units", Some(&unit)) if unit != "microns" => return Err(at(format!("units {unit}: only microns are read"))),
                ("cscale" | "lambda", Some(&scale)) if number(scale, keyword).map_err(at)? != 1.0 => {
                    return Err(at(format!("{keyword} {scale}: only 1 is read")));
                }
                ("variants", Some(&list)) => nominal = list == "*" || list.split(',').any(|v| v == "()"),
                _ => {}
            }
            if !nominal || !["defaultareacap", "defaultperimeter", "defaultsidewall"].contains(&keyword) {
                continue;
            }

            // check the count of fields
            let counts: &[usize] = if keyword == "defaultsidewall" { &[3, 4] } else { &[3] };
            if !counts.contains(&arguments.len()) {
                return Err(at(format!("{keyword} has {} fields, expected types, plane and value", arguments.len())));
            }
            let value = number(arguments[2], &format!("{keyword} value")).map_err(at)?;

            // keep the first nominal value of each type
            let caps = metals.entry(arguments[0].to_string()).or_default();
            match keyword {
                "defaultareacap" => {
                    caps.area.get_or_insert(value);
                }
                "defaultperimeter" => {
                    caps.perimeter.get_or_insert(value);
                }
                _ => {
                    let offset = match arguments.get(3) {
                        Some(token) => number(token, "defaultsidewall offset").map_err(at)?,
                        None => 0.0,
                    };
                    caps.sidewall.get_or_insert((value, offset));
                }
            }
        }
        if !LAYERS.iter().any(|(_, kind)| metals.contains_key(*kind)) {
            return Err(format!("{shown}: no default caps of any metal (allm1 to allm7)"));
        }
        Ok(ExtractionRules { path: path.to_path_buf(), metals })
    }

    /// Read the rules of the kit below $PDK_ROOT
    pub fn kit() -> Result<ExtractionRules, String> {
        let path = crate::spice::kit_root()?.join(RULES_FILE);
        if !path.is_file() {
            return Err(format!("{} does not exist; the kit's Magic extraction rules are missing", path.display()));
        }
        ExtractionRules::read(&path)
    }

    /// Capacitance per um of a straight line, aF/um: area cap x width + 2 x perimeter (fringe) + 2 x sidewall / (space + offset), the neighbours on both sides counted as ground
    pub fn per_um_af(&self, layer: &str, width_um: f64, space_um: f64) -> Result<f64, String> {
        let kind = metal_type(layer)?;
        if !(width_um.is_finite() && width_um > 0.0) {
            return Err(format!("{layer}: width {width_um} um must be a positive number"));
        }
        if !(space_um.is_finite() && space_um > 0.0) {
            return Err(format!("{layer}: space {space_um} um must be a positive number"));
        }

        // look up the three caps of the type
        let shown = self.path.display();
        let caps = self.metals.get(kind).copied().unwrap_or_default();
        let missing = |keyword: &str| format!("{shown}: {layer} ({kind}) has no {keyword}");
        let area = caps.area.ok_or_else(|| missing("defaultareacap"))?;
        let perimeter = caps.perimeter.ok_or_else(|| missing("defaultperimeter"))?;
        let (sidewall, offset) = caps.sidewall.ok_or_else(|| missing("defaultsidewall"))?;

        // sum area, fringe and both neighbours
        let separation_um = space_um + offset;
        if separation_um <= 0.0 {
            return Err(format!("{layer}: space {space_um} um is within the sidewall offset {offset} um"));
        }
        Ok(area * width_um + 2.0 * perimeter + 2.0 * sidewall / separation_um)
    }

    /// File name of the rules, for sources
    fn file_name(&self) -> String {
        self.path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_else(|| self.path.display().to_string())
    }
}

/// Routed estimate of every wired node from the grid, the tile pitch and the layers
pub fn estimate(layout: &Layout, grid: &Grid, rules: &ExtractionRules) -> Result<Wiring, String> {
    // check the layout keys
    let tile_width_um = positive(layout.tile_width_um, "tile_width_um")?;
    let tile_height_um = positive(layout.tile_height_um, "tile_height_um")?;
    let line_width_um = positive(layout.line_width_um, "line_width_um")?;
    let line_space_um = positive(layout.line_space_um, "line_space_um")?;
    let stack_width_um = positive(layout.stack_width_um, "stack_width_um")?;
    let stack_space_um = positive(layout.stack_space_um, "stack_space_um")?;
    let stub_um = if layout.stub_um.is_finite() && layout.stub_um >= 0.0 {
        layout.stub_um
    } else {
        return Err(format!("layout.stub_um = {} must be a number of zero or more", layout.stub_um));
    };
    let line_layer = &layout.line_layer;
    let stack_layer = &layout.stack_layer;
    metal_type(line_layer).map_err(|e| format!("layout.line_layer: {e}"))?;
    metal_type(stack_layer).map_err(|e| format!("layout.stack_layer: {e}"))?;

    // check the grid holds every unit
    let rows = grid.active_rows;
    let columns = grid.active_columns;
    if rows == 0 || columns == 0 {
        return Err(format!("grid of {rows} x {columns} active tiles is empty"));
    }
    if rows * columns < UNITS_PER_OUTPUT {
        return Err(format!("grid of {rows} x {columns} active tiles holds fewer than the {UNITS_PER_OUTPUT} units"));
    }

    // capacitance per um of both layers
    let line_af = rules.per_um_af(line_layer, line_width_um, line_space_um).map_err(|e| format!("layout.line_layer: {e}"))?;
    let stack_af = rules.per_um_af(stack_layer, stack_width_um, stack_space_um).map_err(|e| format!("layout.stack_layer: {e}"))?;
    let file = rules.file_name();
    let stack_text = format!("{stack_layer} ({stack_width_um} um at {stack_space_um} um space, {stack_af:.1} aF/um)");

    // span every row one tile past the ring, then the edge spine
    let tiles = columns + 1;
    let spine = rows + 1;
    let line_um = (rows * tiles) as f64 * tile_width_um + spine as f64 * tile_height_um;
    let line_text = format!(
        "{rows} rows x {tiles} tiles x {tile_width_um} um + {spine} x {tile_height_um} um of {line_layer} \
         ({line_width_um} um at {line_space_um} um space, {line_af:.1} aF/um)"
    );

    // add one stack stub per unit reached
    let routed = |units: usize| Entry {
        ff: (line_um * line_af + units as f64 * stub_um * stack_af) / 1000.0,
        source: format!("routed estimate: {line_text} and {units} stubs of {stub_um} um {stack_text}, {file}"),
    };

    // run the stack tracks a tile and half a tile long
    let track =
        |length_um: f64| Entry { ff: length_um * stack_af / 1000.0, source: format!("routed estimate: {length_um} um of {stack_text}, {file}") };

    Ok(Wiring {
        pair_drain: track(tile_width_um),
        tail: track(tile_width_um / 2.0),
        output: routed(UNITS_PER_OUTPUT),
        phase: routed(UNITS_PER_PHASE),
    })
}

/// Wiring read from a file of extracted values, in place of the estimate
pub fn read_extracted(path: &Path) -> Result<Wiring, String> {
    let shown = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the extracted wiring: {e}"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;

    // refuse keys of another file
    if let Some(key) = table.keys().find(|key| !EXTRACTED_KEYS.contains(&key.as_str())) {
        return Err(format!("{shown}: unknown key {key} (use {})", EXTRACTED_KEYS.join(", ")));
    }

    // read the source text
    let source = match table.get("source") {
        Some(toml::Value::String(text)) => text.clone(),
        Some(other) => return Err(format!("{shown}: source = {other} is not text")),
        None => return Err(format!("{shown}: missing key source")),
    };

    // read each capacitance
    let entry = |key: &str| -> Result<Entry, String> {
        let ff = match table.get(key) {
            Some(toml::Value::Float(value)) => *value,
            Some(toml::Value::Integer(value)) => *value as f64,
            Some(other) => return Err(format!("{shown}: {key} = {other} is not a number")),
            None => return Err(format!("{shown}: missing key {key}")),
        };
        if !ff.is_finite() || ff < 0.0 {
            return Err(format!("{shown}: {key} = {ff} must be a finite capacitance of 0 fF or more"));
        }
        Ok(Entry { ff, source: format!("extracted: {source} ({shown})") })
    };

    let wiring = Wiring { pair_drain: entry("pair_drain_ff")?, tail: entry("tail_ff")?, output: entry("output_ff")?, phase: entry("phase_ff")? };

    // hold the worst values to the nets they came from
    if let Some(nets) = table.get("nets") {
        super::extracted::check_nets(nets, &wiring).map_err(|e| format!("{shown}: {e}"))?;
    }
    Ok(wiring)
}

impl Wiring {
    /// One line per node: name, fF, source
    pub fn describe(&self) -> String {
        let mut text = String::new();
        for (name, entry) in [("pair drain", &self.pair_drain), ("tail", &self.tail), ("output", &self.output), ("phase", &self.phase)] {
            writeln!(text, "{name:<10} {:>7.2} fF  {}", entry.ff, entry.source).unwrap();
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Layout of specs/vm.toml
    fn layout() -> Layout {
        Layout {
            tile_width_um: 8.0,
            tile_height_um: 12.5,
            line_layer: "Metal5".to_string(),
            line_width_um: 0.5,
            line_space_um: 4.0,
            stack_layer: "Metal2".to_string(),
            stack_width_um: 0.3,
            stack_space_um: 0.3,
            stub_um: 2.0,
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        ((value - expected) / expected).abs() < 1e-6
    }

    #[test]
    fn kit_metal5_line_matches_hand_value() {
        let rules = ExtractionRules::kit().expect("kit extraction rules");
        let per_um = rules.per_um_af("Metal5", 0.5, 4.0).unwrap();
        let hand = 7.136 * 0.5 + 2.0 * 27.527 + 2.0 * 53.129 / (4.0 + 0.021);
        println!("wiring: Metal5 0.5 um at 4 um space, {per_um:.4} aF/um (hand {hand:.4})");
        assert!(close(per_um, hand));
    }

    #[test]
    fn kit_phase_line_matches_hand_value() {
        let rules = ExtractionRules::kit().expect("kit extraction rules");
        let grid = Grid { active_rows: 4, active_columns: 8 };
        let wiring = estimate(&layout(), &grid, &rules).unwrap();
        print!("{}", wiring.describe());

        // write out the phase line by hand
        let metal5_af = 7.136 * 0.5 + 2.0 * 27.527 + 2.0 * 53.129 / (4.0 + 0.021);
        let metal2_af = 18.180 * 0.3 + 2.0 * 34.798 + 2.0 * 40.981 / (0.3 - 0.033);
        let line_um = 4.0 * 9.0 * 8.0 + 5.0 * 12.5;
        let phase_ff = (line_um * metal5_af + 15.0 * 2.0 * metal2_af) / 1000.0;
        let output_ff = (line_um * metal5_af + 30.0 * 2.0 * metal2_af) / 1000.0;
        println!("wiring: phase line {:.4} fF (hand {phase_ff:.4}), output {:.4} fF (hand {output_ff:.4})", wiring.phase.ff, wiring.output.ff);
        assert!(close(wiring.phase.ff, phase_ff));
        assert!(close(wiring.output.ff, output_ff));
        assert!(close(wiring.pair_drain.ff, 8.0 * metal2_af / 1000.0));
        assert!(close(wiring.tail.ff, 4.0 * metal2_af / 1000.0));
        assert!(wiring.phase.source.contains("4 rows x 9 tiles x 8 um + 5 x 12.5 um of Metal5"));
    }

    #[test]
    fn unknown_layer_is_refused() {
        let rules = ExtractionRules::kit().expect("kit extraction rules");
        let error = rules.per_um_af("Metal9", 0.5, 4.0).unwrap_err();
        println!("wiring: Metal9 refused: {error}");
        assert!(error.contains("Metal9"));

        let mut bad = layout();
        bad.stack_layer = "Poly".to_string();
        let error = estimate(&bad, &Grid { active_rows: 4, active_columns: 8 }, &rules).unwrap_err();
        println!("wiring: stack layer Poly refused: {error}");
        assert!(error.contains("layout.stack_layer") && error.contains("Poly"));
    }

    #[test]
    fn bad_layout_values_are_refused() {
        let rules = ExtractionRules::kit().expect("kit extraction rules");
        let grid = Grid { active_rows: 4, active_columns: 8 };
        let mut bad = layout();
        bad.line_space_um = 0.0;
        let error = estimate(&bad, &grid, &rules).unwrap_err();
        println!("wiring: zero line space refused: {error}");
        assert!(error.contains("layout.line_space_um"));

        let mut bad = layout();
        bad.stub_um = f64::NAN;
        let error = estimate(&bad, &grid, &rules).unwrap_err();
        println!("wiring: NaN stub refused: {error}");
        assert!(error.contains("layout.stub_um"));

        let error = estimate(&layout(), &Grid { active_rows: 2, active_columns: 8 }, &rules).unwrap_err();
        println!("wiring: 2 x 8 grid refused: {error}");
        assert!(error.contains("30 units"));
    }
}
