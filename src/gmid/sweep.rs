// gm/ID sweeps in ngspice

use super::{Corner, Device, Row, Table};
use crate::spice::{self, Job, RunStats, Runner};
use std::fmt::Write;
use std::path::Path;

/// Finger count of the swept device
pub const FINGERS: u32 = 2;

/// Finger widths swept: the one most devices are drawn at, the least that
/// holds a contact, and one between, so narrow devices are read between two
pub const FINGER_WIDTHS_UM: [f64; 3] = [2.0, 1.0, 0.3];

/// Default gate lengths, 0.13 to 1 um
pub const LENGTHS_UM: [f64; 7] = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0];

/// Default temperatures, C
pub const TEMPS_C: [f64; 3] = [-40.0, 27.0, 85.0];

/// Source-bulk voltages, V
pub const VSB_V: [f64; 6] = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0];

// VGS from 0 to 1.2 V in 25 mV steps, VDS from 0.1 to 1.2 V in 0.1 V steps
const VGS_STEP: f64 = 0.025;
const VGS_STEPS: usize = 48;
const VDS_STEP: f64 = 0.1;
const VDS_STEPS: usize = 12;

/// Temperature range that quevra characterises, C
pub const TEMP_RANGE_C: (f64, f64) = (-55.0, 150.0);

/// What one `quevra char` call sweeps
#[derive(Clone, Debug)]
pub struct Plan {
    pub devices: Vec<Device>,
    pub fingers_um: Vec<f64>,
    pub corners: Vec<Corner>,
    pub temps_c: Vec<f64>,
    pub lengths_um: Vec<f64>,
}

impl Plan {
    /// Check lengths and temperatures before anything runs
    pub fn check(&self) -> Result<(), String> {
        if self.devices.is_empty() || self.fingers_um.is_empty() || self.corners.is_empty() || self.temps_c.is_empty() || self.lengths_um.is_empty() {
            return Err("give at least one device, finger width, corner, temperature and length".to_string());
        }
        for &f in &self.fingers_um {
            let nm = f * 1000.0;
            if !f.is_finite() || !(300.0..=10_000.0).contains(&nm) || (nm - nm.round()).abs() > 1e-6 || nm.round() as i64 % 5 != 0 {
                return Err(format!("finger width {f} um must be 0.3 to 10 um on the 5 nm grid"));
            }
        }
        for &t in &self.temps_c {
            if !(TEMP_RANGE_C.0..=TEMP_RANGE_C.1).contains(&t) {
                return Err(format!("temperature {t} C is outside {} to {} C", TEMP_RANGE_C.0, TEMP_RANGE_C.1));
            }
        }
        for &l in &self.lengths_um {
            let nm = l * 1000.0;
            if !l.is_finite() || !(130.0..=10_000.0).contains(&nm) || (nm - nm.round()).abs() > 1e-6 || nm.round() as i64 % 5 != 0 {
                return Err(format!("length {l} um must be 0.13 to 10 um on the 5 nm grid"));
            }
        }
        let mut sorted = self.lengths_um.clone();
        sorted.sort_by(f64::total_cmp);
        sorted.dedup();
        if sorted != self.lengths_um {
            return Err("lengths must be given in rising order, each once".to_string());
        }
        Ok(())
    }

    /// One job per device, finger width, corner, temperature and length
    pub fn jobs(&self) -> Vec<Job> {
        let mut jobs = Vec::new();
        for &device in &self.devices {
            for &finger in &self.fingers_um {
                for &corner in &self.corners {
                    for &temp in &self.temps_c {
                        for &l in &self.lengths_um {
                            jobs.push(Job {
                                name: format!("{} {finger} um fingers {} {temp} C L {l} um", device.name(), corner.name()),
                                deck: deck(device, finger * FINGERS as f64, corner, temp, l),
                            });
                        }
                    }
                }
            }
        }
        jobs
    }
}

/// Sweep deck of one device at one corner, temperature and length
///
/// The PMOS is swept with negative gate, drain and positive bulk voltages, so
/// that both devices give magnitudes in the same order.
pub fn deck(device: Device, width_um: f64, corner: Corner, temp_c: f64, l_um: f64) -> String {
    let name = device.name();
    let sign = match device {
        Device::LvNmos => 1.0,
        Device::LvPmos => -1.0,
    };
    let model = format!("@n.xm1.n{name}");
    let mut d = String::new();
    writeln!(d, "quevra char {name} {} {temp_c} C L {l_um} um", corner.name()).unwrap();
    writeln!(d, ".lib cornerMOSlv.lib {}", corner.name()).unwrap();
    writeln!(d, ".temp {temp_c}").unwrap();
    writeln!(d, "xm1 d g 0 b {name} w={width_um}u l={l_um}u ng={FINGERS}").unwrap();
    writeln!(d, "vd d 0 0\nvg g 0 0\nvb b 0 0").unwrap();
    writeln!(d, ".control").unwrap();
    writeln!(d, "set num_threads=1\nset filetype=ascii").unwrap();
    writeln!(d, "save {model}[ids] {model}[gm] {model}[gds] {model}[cgg] {model}[cdd]").unwrap();
    writeln!(d, "save {model}[cgsol] {model}[cgdol] {model}[cjd]").unwrap();
    for (k, vsb) in VSB_V.iter().enumerate() {
        writeln!(d, "* bulk {vsb} V behind the source").unwrap();
        writeln!(d, "alter vb dc={}", -sign * vsb).unwrap();
        writeln!(
            d,
            "dc vg 0 {} {} vd {} {} {}",
            sign * VGS_STEP * VGS_STEPS as f64,
            sign * VGS_STEP,
            sign * VDS_STEP,
            sign * VDS_STEP * VDS_STEPS as f64,
            sign * VDS_STEP
        )
        .unwrap();
        writeln!(d, "write vsb{k}.raw\ndestroy all").unwrap();
    }
    writeln!(d, ".endc\n.end").unwrap();
    d
}

/// Rows of one run, read from its raw files
///
/// PSP's cgg and cdd are intrinsic only. The table adds the gate overlaps to
/// Cgg, and the drain overlap and junction to Cdd, so that both hold what a
/// node really sees with the other terminals at AC ground.
fn read_run(device: Device, width_um: f64, l_um: f64, folder: &Path) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (k, &vsb) in VSB_V.iter().enumerate() {
        let path = folder.join(format!("vsb{k}.raw"));
        let plots = spice::read_raw(&path)?;
        let plot = &plots[0];
        let column = |suffix: &str| -> Result<Vec<f64>, String> {
            let name = plot
                .variables
                .iter()
                .find(|v| v.trim_end_matches(')').ends_with(suffix))
                .ok_or_else(|| format!("{}: no {suffix} of {}", path.display(), device.name()))?;
            plot.real(name)
        };
        let (ids, gm, gds) = (column("[ids]")?, column("[gm]")?, column("[gds]")?);
        let (cgg, cdd) = (column("[cgg]")?, column("[cdd]")?);
        let (gate_overlap_source, gate_overlap_drain, drain_junction) = (column("[cgsol]")?, column("[cgdol]")?, column("[cjd]")?);
        let expected = (VGS_STEPS + 1) * VDS_STEPS;
        if plot.points() != expected {
            return Err(format!("{}: {} points where the sweep gives {expected}", path.display(), plot.points()));
        }

        // order is VDS outer, VGS inner, both rising in magnitude
        for point in 0..expected {
            let (i, j) = (point / (VGS_STEPS + 1), point % (VGS_STEPS + 1));
            let (id, gm, gds) = (ids[point].abs(), gm[point].abs(), gds[point].abs());
            let cgg = cgg[point] + gate_overlap_source[point] + gate_overlap_drain[point];
            let cdd = cdd[point] + gate_overlap_drain[point] + drain_junction[point];
            let row = Row {
                l_um,
                vsb_v: vsb,
                vds_v: round4(VDS_STEP * (i + 1) as f64),
                vgs_v: round4(VGS_STEP * j as f64),
                id_w_ua_um: id * 1e6 / width_um,
                gm_id_v: gm / id,
                gm_gds: gm / gds,
                ft_ghz: gm / (2.0 * std::f64::consts::PI * cgg) * 1e-9,
                cgg_w_ff_um: cgg * 1e15 / width_um,
                cdd_w_ff_um: cdd * 1e15 / width_um,
            };
            let values = [row.id_w_ua_um, row.gm_id_v, row.gm_gds, row.ft_ghz, row.cgg_w_ff_um];
            if values.iter().any(|v| !v.is_finite() || *v <= 0.0) || !row.cdd_w_ff_um.is_finite() {
                return Err(format!("{}: an unusable value at VDS {} V, VGS {} V: {row:?}", path.display(), row.vds_v, row.vgs_v));
            }
            rows.push(row);
        }
    }
    Ok(rows)
}

fn round4(v: f64) -> f64 {
    (v * 1e4).round() / 1e4
}

/// Run every sweep of the plan and gather one table per corner and temperature
pub fn characterise(plan: &Plan, runner: &Runner) -> Result<(Vec<Table>, RunStats), String> {
    plan.check()?;
    let jobs = plan.jobs();
    let lengths = plan.lengths_um.len();
    let per_finger = lengths * plan.corners.len() * plan.temps_c.len();
    let per_device = per_finger * plan.fingers_um.len();
    let (runs, stats) = runner.run(&jobs, |job, folder| {
        let index = jobs.iter().position(|j| std::ptr::eq(j, job)).expect("job of this plan");
        let width_um = plan.fingers_um[index % per_device / per_finger] * FINGERS as f64;
        read_run(plan.devices[index / per_device], width_um, plan.lengths_um[index % lengths], folder)
    })?;

    // gather the lengths of each device, finger, corner and temperature, in plan order
    let mut tables = Vec::new();
    let mut runs = runs.into_iter();
    for &device in &plan.devices {
        for &finger in &plan.fingers_um {
            for &corner in &plan.corners {
                for &temp_c in &plan.temps_c {
                    let rows = runs.by_ref().take(lengths).flatten().collect();
                    tables.push(Table { device, corner, temp_c, width_um: finger * FINGERS as f64, rows });
                }
            }
        }
    }
    Ok((tables, stats))
}
