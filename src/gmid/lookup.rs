// gm/ID look-up

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Serialize;

use super::table::{Grid, temp_text};
use super::{Corner, Device, Row, Table};

/// Target of one look-up
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Query {
    /// gm/ID, 1/V
    pub gm_id: f64,
    /// Drain current, A
    pub id_a: f64,
    pub l_um: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
}

/// Device sized by one look-up
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Point {
    pub w_um: f64,
    pub vgs_v: f64,
    pub id_w_ua_um: f64,
    pub gm_gds: f64,
    pub ft_ghz: f64,
    /// Cgg and Cdd of the sized width, fF
    pub cgg_ff: f64,
    pub cdd_ff: f64,
}

/// Columns interpolated in their logarithm
const LOGGED: [&str; 4] = ["id_w_ua_um", "gm_gds", "ft_ghz", "cgg_w_ff_um"];

fn logged(row: &Row) -> [f64; 4] {
    [row.id_w_ua_um, row.gm_gds, row.ft_ghz, row.cgg_w_ff_um]
}

/// One grid curve at the target gm/ID
///
/// Cdd, mostly overlap and junction, moves little with bias and is
/// interpolated linearly.
struct Sample {
    vgs_v: f64,
    logs: [f64; 4],
    cdd_w_ff_um: f64,
}

fn lerp(a: f64, b: f64, t: f64) -> f64 {
    a * (1.0 - t) + b * t
}

/// Grid indices and weights around one value
///
/// An exact grid value gives one index of weight 1. A value outside the
/// axis is refused, because the tables are never extrapolated.
fn bracket(axis: &[f64], value: f64, name: &str, logarithmic: bool) -> Result<Vec<(usize, f64)>, String> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !(value >= first && value <= last) {
        return Err(format!("{name} {value} is outside the table's range {first} to {last}"));
    }
    if let Some(index) = axis.iter().position(|&grid| grid == value) {
        return Ok(vec![(index, 1.0)]);
    }

    // weigh the two neighbours
    let upper = axis.partition_point(|&grid| grid < value);
    let lower = upper - 1;
    let scale = |x: f64| if logarithmic { x.ln() } else { x };
    let t = (scale(value) - scale(axis[lower])) / (scale(axis[upper]) - scale(axis[lower]));
    Ok(vec![(lower, 1.0 - t), (upper, t)])
}

impl Table {
    /// Size a device for a gm/ID and drain current
    pub fn lookup(&self, q: &Query) -> Result<Point, String> {
        let grid = Grid::of(&self.rows).map_err(|(index, message)| format!("row {}: {message}", index + 1))?;
        self.lookup_on(&grid, q)
    }

    /// Size a device on a grid already checked
    fn lookup_on(&self, grid: &Grid, q: &Query) -> Result<Point, String> {
        if !(q.gm_id > 0.0 && q.gm_id.is_finite()) {
            return Err(format!("gm/ID {} must be positive and finite", q.gm_id));
        }
        if !(q.id_a > 0.0 && q.id_a.is_finite()) {
            return Err(format!("drain current {} A must be positive and finite", q.id_a));
        }

        // bracket L, VDS and VSB
        let l_weights = bracket(&grid.l_um, q.l_um, "l_um", true)?;
        let vds_weights = bracket(&grid.vds_v, q.vds_v, "vds_v", false)?;
        let vsb_weights = bracket(&grid.vsb_v, q.vsb_v, "vsb_v", false)?;

        // blend the corner curves
        let mut vgs_v = 0.0;
        let mut cdd_w_ff_um = 0.0;
        let mut logs = [0.0; 4];
        for &(l, l_weight) in &l_weights {
            for &(vsb, vsb_weight) in &vsb_weights {
                for &(vds, vds_weight) in &vds_weights {
                    let weight = l_weight * vsb_weight * vds_weight;
                    let sample = self.solve(grid, grid.index(l, vsb, vds, 0), q.gm_id)?;
                    vgs_v += weight * sample.vgs_v;
                    cdd_w_ff_um += weight * sample.cdd_w_ff_um;
                    for (sum, log) in logs.iter_mut().zip(sample.logs) {
                        *sum += weight * log;
                    }
                }
            }
        }

        // size the width
        let [id_w_ua_um, gm_gds, ft_ghz, cgg_w_ff_um] = logs.map(f64::exp);
        let w_um = q.id_a * 1e6 / id_w_ua_um;
        Ok(Point {
            w_um,
            vgs_v,
            id_w_ua_um,
            gm_gds,
            ft_ghz,
            cgg_ff: cgg_w_ff_um * w_um,
            cdd_ff: cdd_w_ff_um * w_um,
        })
    }

    /// Solve one grid curve for the target gm/ID
    fn solve(&self, grid: &Grid, start: usize, gm_id: f64) -> Result<Sample, String> {
        let curve = &self.rows[start..start + grid.vgs_v.len()];
        let at = || format!("l_um {}, vds_v {}, vsb_v {}", curve[0].l_um, curve[0].vds_v, curve[0].vsb_v);

        // keep the strong-inversion side
        let peak = (0..curve.len()).fold(0, |best, k| if curve[k].gm_id_v > curve[best].gm_id_v { k } else { best });
        let side = &curve[peak..];
        let highest = side[0].gm_id_v;
        let lowest = side.iter().map(|row| row.gm_id_v).fold(f64::INFINITY, f64::min);
        if !(gm_id >= lowest && gm_id <= highest) {
            return Err(format!(
                "gm/ID {gm_id} is out of reach at {}: the curve reaches {lowest} to {highest} on its strong-inversion side",
                at()
            ));
        }

        // search down from the highest VGS
        let (lower, upper, t) = (0..side.len().saturating_sub(1))
            .rev()
            .find_map(|k| {
                let (a, b) = (side[k].gm_id_v, side[k + 1].gm_id_v);
                let t = if a == b { 0.0 } else { (gm_id - a) / (b - a) };
                (gm_id >= a.min(b) && gm_id <= a.max(b)).then_some((&side[k], &side[k + 1], t))
            })
            .unwrap_or((&side[0], &side[0], 0.0));

        // interpolate at that VGS
        let mut logs = [0.0; 4];
        for ((log, column), (a, b)) in logs.iter_mut().zip(LOGGED).zip(logged(lower).into_iter().zip(logged(upper))) {
            if !(a > 0.0 && b > 0.0) {
                return Err(format!("{column} is not positive near vgs_v {} at {}", lower.vgs_v, at()));
            }
            *log = lerp(a.ln(), b.ln(), t);
        }
        Ok(Sample { vgs_v: lerp(lower.vgs_v, upper.vgs_v, t), logs, cdd_w_ff_um: lerp(lower.cdd_w_ff_um, upper.cdd_w_ff_um, t) })
    }
}

/// Map key of a temperature
///
/// Round to millidegrees, because an f64 has no order fit for a map key.
fn temp_key(temp_c: f64) -> i64 {
    (temp_c * 1000.0).round() as i64
}

fn describe(device: Device, corner: Corner, temp_c: f64) -> String {
    format!("{} {} at {} C", device.name(), corner.name(), temp_text(temp_c))
}

/// One loaded table with its file and checked grid
#[derive(Debug)]
struct Entry {
    source: PathBuf,
    grid: Grid,
    table: Table,
}

/// Tables of every characterised device, corner and temperature
#[derive(Debug, Default)]
pub struct Tables {
    tables: BTreeMap<(Device, Corner, i64), Entry>,
}

impl Tables {
    /// Read every table of a folder
    pub fn load(dir: &Path) -> Result<Tables, String> {
        let entries = fs::read_dir(dir).map_err(|e| format!("{}: cannot list tables: {e}", dir.display()))?;
        let mut paths = Vec::new();
        for entry in entries {
            let path = entry.map_err(|e| format!("{}: cannot list tables: {e}", dir.display()))?.path();
            if path.extension().is_some_and(|extension| extension == "txt") && path.is_file() {
                paths.push(path);
            }
        }
        if paths.is_empty() {
            return Err(format!("{}: no *.txt tables", dir.display()));
        }

        // read in name order
        paths.sort();
        let mut tables = Tables::default();
        for path in paths {
            let table = Table::read(&path)?;
            tables.insert(table, path)?;
        }
        Ok(tables)
    }

    /// Add one table, refusing a second of the same key
    fn insert(&mut self, table: Table, source: PathBuf) -> Result<(), String> {
        let key = (table.device, table.corner, temp_key(table.temp_c));
        if let Some(other) = self.tables.get(&key) {
            return Err(format!(
                "{}: {} is already in {}",
                source.display(),
                describe(table.device, table.corner, table.temp_c),
                other.source.display()
            ));
        }
        let grid = Grid::of(&table.rows)
            .map_err(|(index, message)| format!("{}: row {}: {message}", source.display(), index + 1))?;
        self.tables.insert(key, Entry { source, grid, table });
        Ok(())
    }

    /// Size a device from the table of one device, corner and temperature
    pub fn lookup(&self, device: Device, corner: Corner, temp_c: f64, q: &Query) -> Result<Point, String> {
        let found = if temp_c.is_finite() { self.tables.get(&(device, corner, temp_key(temp_c))) } else { None };
        let Some(entry) = found else {
            let present: Vec<String> =
                self.tables.values().map(|e| describe(e.table.device, e.table.corner, e.table.temp_c)).collect();
            return Err(format!(
                "{} was not characterised (tables: {})",
                describe(device, corner, temp_c),
                present.join(", ")
            ));
        };
        entry.table.lookup_on(&entry.grid, q).map_err(|e| format!("{}: {e}", entry.source.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::table::file_name;
    use crate::gmid::table::tests::{L_UM, Law, VDS_V, VSB_V, ekv_table, scratch};

    fn query(gm_id: f64, l_um: f64, vds_v: f64, vsb_v: f64) -> Query {
        Query { gm_id, id_a: 200e-6, l_um, vds_v, vsb_v }
    }

    fn relative(a: f64, b: f64) -> f64 {
        (a - b).abs() / b.abs()
    }

    #[test]
    fn grid_points_return_table_values() {
        let table = ekv_table(Corner::Tt, 27.0);
        for (l_um, vsb_v, vds_v, vgs_v) in [(0.5, 0.3, 0.8, 0.6), (0.13, 0.0, 0.4, 0.45), (2.0, 0.6, 0.8, 1.1)] {
            let row = table
                .rows
                .iter()
                .find(|r| (r.l_um, r.vsb_v, r.vds_v, r.vgs_v) == (l_um, vsb_v, vds_v, vgs_v))
                .unwrap();
            let point = table.lookup(&query(row.gm_id_v, l_um, vds_v, vsb_v)).unwrap();
            println!("grid point L {l_um} VSB {vsb_v} VDS {vds_v} VGS {vgs_v}: {point:?}");

            // compare every quantity
            let w_um = 200.0 / row.id_w_ua_um;
            for (found, expected) in [
                (point.w_um, w_um),
                (point.vgs_v, row.vgs_v),
                (point.id_w_ua_um, row.id_w_ua_um),
                (point.gm_gds, row.gm_gds),
                (point.ft_ghz, row.ft_ghz),
                (point.cgg_ff, row.cgg_w_ff_um * w_um),
                (point.cdd_ff, row.cdd_w_ff_um * w_um),
            ] {
                assert!(relative(found, expected) < 1e-9, "{found} against {expected}");
            }
        }
    }

    #[test]
    fn points_between_follow_the_law() {
        let table = ekv_table(Corner::Tt, 27.0);
        for (gm_id, l_um, vds_v, vsb_v) in [(12.0, 0.5, 0.6, 0.15), (8.0, 0.25, 0.5, 0.45), (18.0, 1.0, 0.7, 0.05)] {
            let point = table.lookup(&query(gm_id, l_um, vds_v, vsb_v)).unwrap();

            // solve the law at the same bias
            let law = Law::new(Corner::Tt, 27.0, l_um, vsb_v, vds_v);
            let level = law.level_of(gm_id);
            let w_um = 200.0 / law.id_w(level);
            let vgs_v = law.vt + 2.0 * law.n * law.ut * level;
            println!(
                "gm/ID {gm_id} L {l_um} VDS {vds_v} VSB {vsb_v}: W {:.4} um (law {w_um:.4}), VGS {:.4} V (law {vgs_v:.4})",
                point.w_um, point.vgs_v
            );
            assert!(relative(point.w_um, w_um) < 0.01);
            assert!((point.vgs_v - vgs_v).abs() < 0.005);
        }
    }

    #[test]
    fn queries_outside_the_grid_are_refused() {
        let table = ekv_table(Corner::Tt, 27.0);
        let nm = 0.001;
        let l_last = L_UM[L_UM.len() - 1];
        let vds_last = VDS_V[VDS_V.len() - 1];
        let vsb_last = VSB_V[VSB_V.len() - 1];

        // step 1 nm or 1 mV past each end
        for (name, outside, inside) in [
            ("l_um", query(12.0, L_UM[0] - nm, 0.4, 0.0), query(12.0, L_UM[0], 0.4, 0.0)),
            ("l_um", query(12.0, l_last + nm, 0.4, 0.0), query(12.0, l_last, 0.4, 0.0)),
            ("vds_v", query(12.0, 0.5, VDS_V[0] - 0.001, 0.0), query(12.0, 0.5, VDS_V[0], 0.0)),
            ("vds_v", query(12.0, 0.5, vds_last + 0.001, 0.0), query(12.0, 0.5, vds_last, 0.0)),
            ("vsb_v", query(12.0, 0.5, 0.4, VSB_V[0] - 0.001), query(12.0, 0.5, 0.4, VSB_V[0])),
            ("vsb_v", query(12.0, 0.5, 0.4, vsb_last + 0.001), query(12.0, 0.5, 0.4, vsb_last)),
        ] {
            let message = table.lookup(&outside).expect_err(name);
            println!("{outside:?}: {message}");
            assert!(message.contains(name) && message.contains("outside the table's range"));
            table.lookup(&inside).unwrap();
        }

        // step past the curve's peak and floor
        let curve: Vec<&Row> =
            table.rows.iter().filter(|r| (r.l_um, r.vsb_v, r.vds_v) == (0.5, 0.3, 0.8)).collect();
        let peak = curve.iter().map(|r| r.gm_id_v).fold(0.0, f64::max);
        let floor = curve[curve.len() - 1].gm_id_v;
        for (outside, inside) in [(peak * (1.0 + 1e-9), peak), (floor * (1.0 - 1e-9), floor)] {
            let message = table.lookup(&query(outside, 0.5, 0.8, 0.3)).expect_err("gm/ID out of reach");
            println!("gm/ID {outside}: {message}");
            assert!(message.contains("gm/ID") && message.contains("out of reach"));
            table.lookup(&query(inside, 0.5, 0.8, 0.3)).unwrap();
        }

        // refuse bad targets
        for bad in [Query { id_a: 0.0, ..query(12.0, 0.5, 0.4, 0.0) }, query(-1.0, 0.5, 0.4, 0.0), query(12.0, f64::NAN, 0.4, 0.0)] {
            let message = table.lookup(&bad).expect_err("bad query");
            println!("{bad:?}: {message}");
        }
    }

    #[test]
    fn weak_inversion_side_is_never_used() {
        let mut table = ekv_table(Corner::Tt, 27.0);
        let bias = |r: &Row| (r.l_um, r.vsb_v, r.vds_v) == (0.5, 0.3, 0.8);

        // drop gm/ID at VGS 0 below the strong-inversion floor
        let start = table.rows.iter().position(bias).unwrap();
        table.rows[start].gm_id_v = 1.0;
        let floor = table.rows.iter().rfind(|r| bias(r)).unwrap().gm_id_v;
        let target = 0.5 * (1.0 + floor);
        let message = table.lookup(&query(target, 0.5, 0.8, 0.3)).expect_err("weak-inversion target");
        println!("gm/ID {target} with a leaky first point: {message}");
        assert!(message.contains("out of reach"));

        // find the strong side above the dip
        let point = table.lookup(&query(12.0, 0.5, 0.8, 0.3)).unwrap();
        println!("gm/ID 12: VGS {:.4} V", point.vgs_v);
        assert!(point.vgs_v > 0.3);
    }

    #[test]
    fn tables_ignore_load_order() {
        let typical = ekv_table(Corner::Tt, 27.0);
        let slow = ekv_table(Corner::Ss, 85.0);
        let mut forward = Tables::default();
        let mut backward = Tables::default();
        for (table, name) in [(&typical, "typical.txt"), (&slow, "slow.txt")] {
            forward.insert(table.clone(), PathBuf::from(name)).unwrap();
        }
        for (table, name) in [(&slow, "slow.txt"), (&typical, "typical.txt")] {
            backward.insert(table.clone(), PathBuf::from(name)).unwrap();
        }

        // look up in both orders
        let q = query(12.0, 0.3, 0.6, 0.2);
        for (corner, temp_c) in [(Corner::Tt, 27.0), (Corner::Ss, 85.0)] {
            let first = forward.lookup(Device::LvNmos, corner, temp_c, &q).unwrap();
            let second = backward.lookup(Device::LvNmos, corner, temp_c, &q).unwrap();
            println!("{} at {temp_c} C: W {:.4} um either way", corner.name(), first.w_um);
            assert_eq!(first, second);
        }

        // refuse other temperatures and repeats
        let message = forward.lookup(Device::LvNmos, Corner::Tt, 85.0, &q).expect_err("85 C typical");
        println!("tt at 85 C: {message}");
        assert!(message.contains("not characterised") && message.contains("mos_ss at 85 C"));
        let message = forward.insert(typical.clone(), PathBuf::from("copy.txt")).expect_err("repeat");
        println!("repeat: {message}");
        assert!(message.contains("typical.txt"));
    }

    #[test]
    fn folders_load_every_table() {
        let dir = scratch("load");
        let empty = Tables::load(&dir).expect_err("empty folder");
        println!("empty: {empty}");
        assert!(empty.contains("no *.txt tables"));

        // load two tables
        let mut written = Vec::new();
        for corner in [Corner::Tt, Corner::Ff] {
            let table = ekv_table(corner, 27.0);
            table.write(&dir.join(file_name(table.device, corner, 27.0))).unwrap();
            written.push(table);
        }
        let tables = Tables::load(&dir).unwrap();
        let q = query(12.0, 0.5, 0.6, 0.15);
        for table in &written {
            let loaded = tables.lookup(Device::LvNmos, table.corner, 27.0, &q).unwrap();
            println!("{} loaded: W {:.4} um", table.corner.name(), loaded.w_um);
            assert!(relative(loaded.w_um, table.lookup(&q).unwrap().w_um) < 1e-5);
        }

        // refuse a bad table by name
        fs::write(dir.join("broken.txt"), "# quevra char table\n").unwrap();
        let message = Tables::load(&dir).expect_err("broken table");
        println!("broken: {message}");
        assert!(message.contains("broken.txt"));
        fs::remove_dir_all(&dir).unwrap();
    }
}
