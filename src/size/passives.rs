// rppd and cap_cmim at the corners

use crate::spice::{self, Job, Runner};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::Path;

/// One corner of the specification, as the locked limits file gives it
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
    pub vdd: f64,
    pub temp: f64,
}

fn typical() -> String {
    "typ".to_string()
}

impl Corner {
    /// Section of cornerMOSlv.lib
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }
}

/// Read the corners of a limits file
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    #[derive(Deserialize)]
    struct Limits {
        corner: Vec<Corner>,
    }
    let shown = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the corners: {e}"))?;
    let limits: toml::Table = toml::from_str(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;
    let corners = limits.get("corner").cloned().ok_or_else(|| format!("{shown}: no [[corner]]"))?;
    let parsed: Limits = toml::Value::Table(toml::Table::from_iter([("corner".to_string(), corners)]))
        .try_into()
        .map_err(|e: toml::de::Error| format!("{shown}: corner: {}", e.to_string().trim_end()))?;
    for c in &parsed.corner {
        for (key, value, allowed) in [
            ("process", &c.process, &["tt", "ss", "ff", "sf", "fs"][..]),
            ("res", &c.res, &["typ", "bcs", "wcs"][..]),
            ("cap", &c.cap, &["typ", "bcs", "wcs"][..]),
        ] {
            if !allowed.contains(&value.as_str()) {
                return Err(format!("{shown}: corner {}: {key} = {value} is not one of {}", c.name, allowed.join(", ")));
            }
        }
    }
    Ok(parsed.corner)
}

/// Length of the two rppd bars that fix a width's line, um
const BAR_LENGTHS_UM: [f64; 2] = [5.0, 25.0];

/// Side of the two square cap_cmim plates, um
const PLATE_SIDES_UM: [f64; 2] = [10.0, 30.0];

/// A resistor width's straight line: R = per_um * l + ends
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct RppdLine {
    pub w_um: f64,
    pub ohm_per_um: f64,
    pub ends_ohm: f64,
}

impl RppdLine {
    pub fn ohms(&self, l_um: f64) -> f64 {
        self.ohm_per_um * l_um + self.ends_ohm
    }

    /// Length that gives `ohms`, refused when the ends alone exceed it
    pub fn length_for(&self, ohms: f64) -> Result<f64, String> {
        let l = (ohms - self.ends_ohm) / self.ohm_per_um;
        if l <= 0.0 {
            return Err(format!("{ohms} ohm is below the ends of a {} um rppd ({} ohm)", self.w_um, self.ends_ohm));
        }
        Ok(l)
    }
}

/// MIM capacitance: C = per_um2 * w * l + per_um * 2 (w + l)
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cmim {
    pub farad_per_um2: f64,
    pub farad_per_um: f64,
}

impl Cmim {
    pub fn farads(&self, w_um: f64, l_um: f64) -> f64 {
        self.farad_per_um2 * w_um * l_um + self.farad_per_um * 2.0 * (w_um + l_um)
    }

    /// Side of a square plate that gives `farads`
    pub fn square_side(&self, farads: f64) -> f64 {
        // solve a s^2 + 4 b s - C = 0
        let (a, b) = (self.farad_per_um2, self.farad_per_um);
        (-4.0 * b + (16.0 * b * b + 4.0 * a * farads).sqrt()) / (2.0 * a)
    }
}

/// Passive values at one corner
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Passives {
    pub corner: String,
    pub rppd: Vec<RppdLine>,
    pub cmim: Cmim,
}

impl Passives {
    pub fn rppd(&self, w_um: f64) -> Result<&RppdLine, String> {
        self.rppd
            .iter()
            .find(|line| (line.w_um - w_um).abs() < 1e-9)
            .ok_or_else(|| format!("rppd {w_um} um wide was not characterised at {}", self.corner))
    }
}

/// Deck that measures every width's two bars and both plates at one corner
fn deck(corner: &Corner, widths_um: &[f64]) -> String {
    let mut d = String::new();
    writeln!(d, "quevra passives at {}", corner.name).unwrap();
    writeln!(d, ".lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}\n.temp {}", corner.res, corner.cap, corner.temp).unwrap();
    for (i, w) in widths_um.iter().enumerate() {
        for (j, l) in BAR_LENGTHS_UM.iter().enumerate() {
            writeln!(d, "vr{i}_{j} r{i}_{j} 0 dc 0.1\nxr{i}_{j} r{i}_{j} 0 0 rppd w={w}u l={l}u b=0").unwrap();
        }
    }
    for (j, side) in PLATE_SIDES_UM.iter().enumerate() {
        writeln!(d, "vc{j} c{j} 0 dc 0 ac 1\nxc{j} c{j} 0 cap_cmim w={side}u l={side}u").unwrap();
    }
    writeln!(d, ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite bars.raw\nac lin 1 1e6 1e6\nwrite plates.raw\n.endc\n.end").unwrap();
    d
}

fn read(corner: &Corner, widths_um: &[f64], folder: &Path) -> Result<Passives, String> {
    let bars = &spice::read_raw(&folder.join("bars.raw"))?[0];
    let plates = &spice::read_raw(&folder.join("plates.raw"))?[0];
    let mut rppd = Vec::new();
    for (i, &w_um) in widths_um.iter().enumerate() {
        let mut ohms = [0.0; 2];
        for (j, value) in ohms.iter_mut().enumerate() {
            let current = bars.real(&format!("i(vr{i}_{j})"))?[0];
            *value = 0.1 / -current;
        }
        let ohm_per_um = (ohms[1] - ohms[0]) / (BAR_LENGTHS_UM[1] - BAR_LENGTHS_UM[0]);
        let ends_ohm = ohms[0] - ohm_per_um * BAR_LENGTHS_UM[0];
        if !(ohm_per_um > 0.0 && ohm_per_um.is_finite()) {
            return Err(format!("rppd {w_um} um at {}: {ohms:?} ohm do not rise with length", corner.name));
        }
        rppd.push(RppdLine { w_um, ohm_per_um, ends_ohm });
    }
    let mut farads = [0.0; 2];
    for (j, value) in farads.iter_mut().enumerate() {
        let (_, imag) = plates.column(&format!("i(vc{j})"))?[0];
        *value = -imag / (2.0 * std::f64::consts::PI * 1e6);
    }

    // split area and perimeter from the two squares
    let (s0, s1) = (PLATE_SIDES_UM[0], PLATE_SIDES_UM[1]);
    let farad_per_um = (farads[0] * s1 * s1 - farads[1] * s0 * s0) / (4.0 * s0 * s1 * s1 - 4.0 * s1 * s0 * s0);
    let farad_per_um2 = (farads[0] - 4.0 * s0 * farad_per_um) / (s0 * s0);
    if !(farad_per_um2 > 0.0) {
        return Err(format!("cap_cmim at {}: {farads:?} F give no area capacitance", corner.name));
    }
    Ok(Passives { corner: corner.name.clone(), rppd, cmim: Cmim { farad_per_um2, farad_per_um } })
}

/// Characterise the rppd widths and cap_cmim at every corner
pub fn characterise(corners: &[Corner], widths_um: &[f64], runner: &Runner) -> Result<Vec<Passives>, String> {
    let jobs: Vec<Job> = corners.iter().map(|c| Job { name: format!("passives {}", c.name), deck: deck(c, widths_um) }).collect();
    let (values, _) = runner.run(&jobs, |job, folder| {
        let index = jobs.iter().position(|j| std::ptr::eq(j, job)).expect("job of a corner");
        read(&corners[index], widths_um, folder)
    })?;
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    // rppd's model: rsh / (w + 0.006 um) per um, and 2 rzspec / w of ends
    #[test]
    fn typical_rppd_matches_its_model_parameters() {
        let corner = Corner { name: "tt".into(), process: "tt".into(), res: "typ".into(), cap: "typ".into(), vdd: 1.2, temp: 27.0 };
        let folder = std::env::temp_dir().join(format!("quevra_passives_{}", std::process::id()));
        let runner = Runner::new(folder.clone(), 1);
        let passives = characterise(&[corner], &[2.0], &runner).unwrap();
        let line = passives[0].rppd(2.0).unwrap();
        let (per_um, ends) = (260.0 / 2.006, 2.0 * 35.0 / 2.0);
        println!("rppd 2 um at tt: {:.3} ohm/um against {per_um:.3}, ends {:.3} against {ends:.3} ohm", line.ohm_per_um, line.ends_ohm);
        assert!((line.ohm_per_um / per_um - 1.0).abs() < 0.01);
        assert!((line.ends_ohm / ends - 1.0).abs() < 0.05);
        let cmim = passives[0].cmim;
        println!("cap_cmim at tt: {:.4e} F/um2, {:.4e} F/um", cmim.farad_per_um2, cmim.farad_per_um);
        assert!((cmim.farad_per_um2 / 1.5e-15 - 1.0).abs() < 0.01);
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn square_plate_inverts_its_capacitance() {
        let cmim = Cmim { farad_per_um2: 1.5e-15, farad_per_um: 4e-17 };
        let side = cmim.square_side(4e-12);
        println!("4 pF plate: {side:.3} um");
        assert!((cmim.farads(side, side) / 4e-12 - 1.0).abs() < 1e-9);
    }
}
