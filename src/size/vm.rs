// Phase shifter sizing file

use super::bias::BiasPoint;
use super::states::StateTable;
use super::wiring::Wiring;
use crate::layout::leaf::{Nmos, SizeField};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// The only kit quevra draws for
pub const KIT: &str = "ihp-sg13g2";

/// One transistor: total width, length and finger count
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DeviceSize {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: i64,
}

/// The three parts of a VGA unit cell; every steering switch has one size
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct UnitSizing {
    pub tail: DeviceSize,
    pub pair: DeviceSize,
    pub switch: DeviceSize,
}

/// rppd resistor: width, length and its value at the typical corner
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub w_um: f64,
    pub l_um: f64,
    pub ohms: f64,
}

/// cap_cmim capacitor: plate and its value at the typical corner
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    pub w_um: f64,
    pub l_um: f64,
    pub pf: f64,
}

/// Constant-gm core and its start-up
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub diode: DeviceSize,
    pub mirror: DeviceSize,
    pub pmos: DeviceSize,
    pub startup_pull: DeviceSize,
    pub startup_sense: DeviceSize,
    pub startup_kick: DeviceSize,
    pub rs: Resistor,
    pub rt: Resistor,
}

/// Converter that forces the core's diode voltage across an rppd resistor
///
/// Its current sets the mirrors, so the unit current follows 1/R and the
/// load drop holds over corners. The resistor's lower part gives the tail-VDS
/// target.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Converter {
    pub pair: DeviceSize,
    pub load: DeviceSize,
    pub tail: DeviceSize,
    pub upper: Resistor,
    pub lower: Resistor,
    pub compensation: Capacitor,
}

/// PMOS mirrors from the core, in fingers of one size
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mirrors {
    pub finger: DeviceSize,
    pub trickle: DeviceSize,
    pub master_fingers: u32,
    pub replica_fingers: u32,
    pub follower_fingers: u32,
    pub master_switch: DeviceSize,
    pub switch: DeviceSize,
}

/// Error amplifier of the replica loop
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Amplifier {
    pub pair: DeviceSize,
    pub load: DeviceSize,
    pub compensation: Capacitor,
}

/// Gates of the control logic and the tail-line pull-down
///
/// The enable and sign inverters are small. The gates that drive a decoded
/// line (an inverter for `d`, two-input NORs for `p` and `n`) are sized for
/// the largest line's load.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Logic {
    pub nmos: DeviceSize,
    pub pmos: DeviceSize,
    pub pulldown: DeviceSize,
    pub line_nmos: DeviceSize,
    pub line_pmos: DeviceSize,
    pub nor_pmos: DeviceSize,
    pub line_load_ff: f64,
}

/// Two-stage RC polyphase filter
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Polyphase {
    pub r: [Resistor; 2],
    pub c: [Capacitor; 2],
}

/// Figures predicted at one corner
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: String,
    pub gate_load_ff: f64,
    pub gate_load_off_ff: f64,
    pub output_node_ff: f64,
    pub filter_db: f64,
    pub iq_balance_db: f64,
    pub quadrature_deg: f64,
    pub vga_db: f64,
    pub gain_fs_db: f64,
    pub bias: BiasPoint,
}

/// Full-scale gain of the written netlist with the wiring capacitors in place, by .ac
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AcCheck {
    pub corner: String,
    pub gain_fs_db: f64,
    pub margin_db: f64,
}

/// Tail and pair of the tail-line master
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Master {
    pub tail: DeviceSize,
    pub pair: DeviceSize,
}

/// Everything of the block beyond the unit cell
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BlockSizing {
    pub replica: UnitSizing,
    pub master: Master,
    pub reference: Reference,
    pub converter: Converter,
    pub mirrors: Mirrors,
    pub amplifier: Amplifier,
    pub follower: DeviceSize,
    pub logic: Logic,
    pub load: Resistor,
    pub polyphase: Polyphase,
    pub coupling: Capacitor,
    pub bias_resistor: Resistor,
    pub states: StateTable,
    /// Tile and tracks that the wiring assumes, as the search kept them
    pub layout: crate::spec::Layout,
    /// Active rows and columns of the array, inside its ring of dummies
    pub grid: super::wiring::Grid,
    pub wiring: Wiring,
    pub corners: Vec<Prediction>,
    #[serde(default)]
    pub ac_check: Vec<AcCheck>,
    /// Margins of the same sizes with the extracted wiring and with the routed estimate's
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub wiring_compare: Option<super::extracted::WiringCompare>,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct VmSizing {
    pub kit: String,
    pub unit: UnitSizing,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub block: Option<BlockSizing>,
}

/// The unit cell's devices, checked against the grid and the kit's minimums
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct UnitDevices {
    pub tail: Nmos,
    pub pair: Nmos,
    pub switch: Nmos,
}

/// Micrometres to whole nanometres, refusing anything finer than 1 nm
fn nanometres(um: f64, key: &str) -> Result<i64, String> {
    if !um.is_finite() || um <= 0.0 {
        return Err(format!("{key} = {um} must be a positive size"));
    }
    let nm = um * 1000.0;
    if (nm - nm.round()).abs() > 1e-6 {
        return Err(format!("{key} = {um} is not a whole number of nanometres"));
    }
    Ok(nm.round() as i64)
}

fn device(size: &DeviceSize, part: &str) -> Result<Nmos, String> {
    let key = |field: &str| format!("unit.{part}.{field}");
    if size.fingers < 1 {
        return Err(format!("{} = {} must be a positive count", key("fingers"), size.fingers));
    }
    let w = nanometres(size.w_um, &key("w_um"))?;
    let l = nanometres(size.l_um, &key("l_um"))?;
    if w % size.fingers != 0 {
        return Err(format!("{} = {} does not split into {} equal whole-nanometre fingers", key("w_um"), size.w_um, size.fingers));
    }
    Nmos::new(w / size.fingers, l, size.fingers).map_err(|e| {
        let field = match e.field {
            SizeField::Width => "w_um",
            SizeField::Length => "l_um",
            SizeField::Fingers => "fingers",
        };
        format!("{}: {}", key(field), e.message)
    })
}

// Keys of the sizing file, by table
const TOP_KEYS: [&str; 3] = ["kit", "unit", "block"];
const UNIT_KEYS: [&str; 3] = ["tail", "pair", "switch"];
const DEVICE_KEYS: [&str; 3] = ["w_um", "l_um", "fingers"];

/// Refuse a key that the sizing file does not know, naming its whole path
fn check_keys(table: &toml::Table) -> Result<(), String> {
    let unknown = |path: String, allowed: &[&str]| format!("unknown key {path} (expected one of {})", allowed.join(", "));
    for (key, value) in table {
        if !TOP_KEYS.contains(&key.as_str()) {
            return Err(unknown(key.clone(), &TOP_KEYS));
        }
        let Some(unit) = value.as_table().filter(|_| key == "unit") else { continue };
        for (part, device) in unit {
            if !UNIT_KEYS.contains(&part.as_str()) {
                return Err(unknown(format!("unit.{part}"), &UNIT_KEYS));
            }
            for field in device.as_table().into_iter().flat_map(|t| t.keys()) {
                if !DEVICE_KEYS.contains(&field.as_str()) {
                    return Err(unknown(format!("unit.{part}.{field}"), &DEVICE_KEYS));
                }
            }
        }
    }
    Ok(())
}

impl VmSizing {
    /// Read and check a sizing file; every message names the file and the key
    pub fn read(path: &Path) -> Result<VmSizing, String> {
        let shown = path.display();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the sizing file: {e}"))?;
        let parse_error = |e: toml::de::Error| format!("{shown}: {}", e.to_string().trim_end());
        let table: toml::Table = toml::from_str(&text).map_err(parse_error)?;
        check_keys(&table).map_err(|e| format!("{shown}: {e}"))?;
        let deserializer = toml::Deserializer::parse(&text).map_err(parse_error)?;
        let sizing: VmSizing = serde_path_to_error::deserialize(deserializer)
            .map_err(|e| format!("{shown}: {}: {}", e.path(), e.inner().to_string().trim_end()))?;
        if sizing.kit != KIT {
            return Err(format!("{shown}: kit = \"{}\" is not a kit quevra draws for (use \"{KIT}\")", sizing.kit));
        }
        sizing.unit_devices().map_err(|e| format!("{shown}: {e}"))?;

        // refuse a wiring capacitance that is not a real one
        if let Some(block) = &sizing.block {
            let w = &block.wiring;
            for (key, entry) in [("pair_drain", &w.pair_drain), ("tail", &w.tail), ("output", &w.output), ("phase", &w.phase)] {
                if !(entry.ff.is_finite() && entry.ff >= 0.0) {
                    return Err(format!("{shown}: block.wiring.{key}.ff = {} must be a capacitance of 0 fF or more", entry.ff));
                }
            }
        }
        Ok(sizing)
    }

    /// The whole block's sizing, refused when the file holds the unit cell only
    pub fn block(&self) -> Result<&BlockSizing, String> {
        self.block.as_ref().ok_or_else(|| "the sizing has no [block] tables; write it with quevra size vm".to_string())
    }

    /// Write the sizing as TOML under a generated-file notice
    pub fn write(&self, path: &Path) -> Result<(), String> {
        let body = toml::to_string(self).map_err(|e| format!("{}: {e}", path.display()))?;
        let text = format!("# Generated by quevra size vm from the spec and the gm/ID tables; do not edit.\n\n{body}");
        let temporary = path.with_extension("toml.partial");
        std::fs::write(&temporary, text).map_err(|e| format!("{}: {e}", temporary.display()))?;
        std::fs::rename(&temporary, path).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn unit_devices(&self) -> Result<UnitDevices, String> {
        Ok(UnitDevices {
            tail: device(&self.unit.tail, "tail")?,
            pair: device(&self.unit.pair, "pair")?,
            switch: device(&self.unit.switch, "switch")?,
        })
    }
}
