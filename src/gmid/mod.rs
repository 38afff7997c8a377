// gm/ID characterisation

pub mod lookup;
pub mod sweep;
pub mod table;

use serde::Serialize;

/// Kit devices that quevra characterises
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Device {
    LvNmos,
    LvPmos,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::LvNmos, Device::LvPmos];

    pub fn name(self) -> &'static str {
        match self {
            Device::LvNmos => "sg13_lv_nmos",
            Device::LvPmos => "sg13_lv_pmos",
        }
    }

    pub fn parse(name: &str) -> Result<Device, String> {
        Device::ALL
            .into_iter()
            .find(|d| d.name() == name)
            .ok_or_else(|| format!("unknown device {name} (expected sg13_lv_nmos or sg13_lv_pmos)"))
    }
}

/// MOS corners of the kit's model library
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Corner {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Corner {
    pub const ALL: [Corner; 5] = [Corner::Tt, Corner::Ss, Corner::Ff, Corner::Sf, Corner::Fs];

    /// Section of cornerMOSlv.lib
    pub fn name(self) -> &'static str {
        match self {
            Corner::Tt => "mos_tt",
            Corner::Ss => "mos_ss",
            Corner::Ff => "mos_ff",
            Corner::Sf => "mos_sf",
            Corner::Fs => "mos_fs",
        }
    }

    pub fn parse(name: &str) -> Result<Corner, String> {
        Corner::ALL
            .into_iter()
            .find(|c| c.name() == name)
            .ok_or_else(|| format!("unknown corner {name} (expected mos_tt, mos_ss, mos_ff, mos_sf or mos_fs)"))
    }
}

/// One bias point of a table, every voltage as a magnitude
///
/// For the PMOS, vgs, vds and vsb are VSG, VSD and VBS, so both devices read
/// the same way.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Row {
    pub l_um: f64,
    pub vsb_v: f64,
    pub vds_v: f64,
    pub vgs_v: f64,
    pub id_w_ua_um: f64,
    pub gm_id_v: f64,
    pub gm_gds: f64,
    pub ft_ghz: f64,
    pub cgg_w_ff_um: f64,
    pub cdd_w_ff_um: f64,
}

/// Column names of a table file, in order
pub const COLUMNS: [&str; 10] = [
    "l_um",
    "vsb_v",
    "vds_v",
    "vgs_v",
    "id_w_ua_um",
    "gm_id_v",
    "gm_gds",
    "ft_ghz",
    "cgg_w_ff_um",
    "cdd_w_ff_um",
];

/// Table of one device at one corner and temperature
///
/// Rows are sorted by l_um, then vsb_v, then vds_v, then vgs_v, and every
/// combination of the four grids is present.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Table {
    pub device: Device,
    pub corner: Corner,
    pub temp_c: f64,
    pub width_um: f64,
    pub rows: Vec<Row>,
}
