// gm/ID look-up

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Serialize;

use super::table::{Grid, temp_text};
use super::sweep::FINGERS;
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
    /// Check the table's own grid
    fn grid(&self) -> Result<Grid, String> {
        Grid::of(&self.rows).map_err(|(index, message)| format!("row {}: {message}", index + 1))
    }

    /// Size a device for a gm/ID and drain current
    pub fn lookup(&self, q: &Query) -> Result<Point, String> {
        self.lookup_on(&self.grid()?, q)
    }

    /// Interpolated row at one VGS
    pub fn at_vgs(&self, l_um: f64, vds_v: f64, vsb_v: f64, vgs_v: f64) -> Result<Row, String> {
        self.at_vgs_on(&self.grid()?, l_um, vds_v, vsb_v, vgs_v)
    }

    /// Row at the VGS that gives one current density
    pub fn vgs_for_density(&self, l_um: f64, vds_v: f64, vsb_v: f64, id_w_ua_um: f64) -> Result<Row, String> {
        self.vgs_for_density_on(&self.grid()?, l_um, vds_v, vsb_v, id_w_ua_um)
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

    /// Interpolate a row at one VGS on a grid already checked
    fn at_vgs_on(&self, grid: &Grid, l_um: f64, vds_v: f64, vsb_v: f64, vgs_v: f64) -> Result<Row, String> {
        // bracket all four axes
        let l_weights = bracket(&grid.l_um, l_um, "l_um", true)?;
        let vds_weights = bracket(&grid.vds_v, vds_v, "vds_v", false)?;
        let vsb_weights = bracket(&grid.vsb_v, vsb_v, "vsb_v", false)?;
        let vgs_weights = bracket(&grid.vgs_v, vgs_v, "vgs_v", false)?;

        // blend the neighbouring grid points
        //
        // The weights multiply, so one pass over all four axes equals
        // interpolating each curve in VGS and then blending the curves.
        let mut gm_id_v = 0.0;
        let mut cdd_w_ff_um = 0.0;
        let mut logs = [0.0; 4];
        for &(l, l_weight) in &l_weights {
            for &(vsb, vsb_weight) in &vsb_weights {
                for &(vds, vds_weight) in &vds_weights {
                    for &(vgs, vgs_weight) in &vgs_weights {
                        let row = &self.rows[grid.index(l, vsb, vds, vgs)];
                        let weight = l_weight * vsb_weight * vds_weight * vgs_weight;
                        gm_id_v += weight * row.gm_id_v;
                        cdd_w_ff_um += weight * row.cdd_w_ff_um;
                        for ((sum, value), column) in logs.iter_mut().zip(logged(row)).zip(LOGGED) {
                            if value.is_nan() || value <= 0.0 {
                                return Err(format!(
                                    "{column} {value} is not positive at l_um {}, vds_v {}, vsb_v {}, vgs_v {}",
                                    row.l_um, row.vds_v, row.vsb_v, row.vgs_v
                                ));
                            }
                            *sum += weight * value.ln();
                        }
                    }
                }
            }
        }

        // return the row at the query
        let [id_w_ua_um, gm_gds, ft_ghz, cgg_w_ff_um] = logs.map(f64::exp);
        Ok(Row { l_um, vsb_v, vds_v, vgs_v, id_w_ua_um, gm_id_v, gm_gds, ft_ghz, cgg_w_ff_um, cdd_w_ff_um })
    }

    /// Solve for one current density on a grid already checked
    ///
    /// Between two VGS grid points the interpolated ln(ID/W) is linear in
    /// VGS, so the crossing is solved exactly within its cell.
    fn vgs_for_density_on(
        &self,
        grid: &Grid,
        l_um: f64,
        vds_v: f64,
        vsb_v: f64,
        id_w_ua_um: f64,
    ) -> Result<Row, String> {
        // interpolate the density at every VGS grid point, in its logarithm
        let l_weights = bracket(&grid.l_um, l_um, "l_um", true)?;
        let vds_weights = bracket(&grid.vds_v, vds_v, "vds_v", false)?;
        let vsb_weights = bracket(&grid.vsb_v, vsb_v, "vsb_v", false)?;
        let mut logs = vec![0.0; grid.vgs_v.len()];
        for &(l, l_weight) in &l_weights {
            for &(vsb, vsb_weight) in &vsb_weights {
                for &(vds, vds_weight) in &vds_weights {
                    let weight = l_weight * vsb_weight * vds_weight;
                    let start = grid.index(l, vsb, vds, 0);
                    for (sum, ln_id_w) in logs.iter_mut().zip(&grid.ln_id_w[start..start + grid.vgs_v.len()]) {
                        *sum += weight * ln_id_w;
                    }
                }
            }
        }
        if logs.iter().any(|v| !v.is_finite()) {
            return Err(format!("id_w_ua_um is not positive somewhere at l_um {l_um}, vds_v {vds_v}, vsb_v {vsb_v}"));
        }
        let densities: Vec<f64> = logs.iter().map(|v| v.exp()).collect();

        // refuse a density the curve never reaches
        let lowest = densities.iter().copied().fold(f64::INFINITY, f64::min);
        let highest = densities.iter().copied().fold(0.0, f64::max);
        if !(id_w_ua_um >= lowest && id_w_ua_um <= highest) {
            return Err(format!(
                "id_w_ua_um {id_w_ua_um} is outside the table's range {lowest} to {highest} \
                 at l_um {l_um}, vds_v {vds_v}, vsb_v {vsb_v}"
            ));
        }

        // search down from the highest VGS
        //
        // Leakage can bend the bottom of a measured curve, so the crossing
        // nearest strong inversion is the one taken.
        let (k, t) = (0..densities.len().saturating_sub(1))
            .rev()
            .find_map(|k| {
                let (a, b) = (densities[k], densities[k + 1]);
                let t = if a == b { 0.0 } else { (id_w_ua_um.ln() - a.ln()) / (b.ln() - a.ln()) };
                (id_w_ua_um >= a.min(b) && id_w_ua_um <= a.max(b)).then_some((k, t))
            })
            .unwrap_or((0, 0.0));

        // interpolate at that VGS
        let upper = (k + 1).min(grid.vgs_v.len() - 1);
        let vgs_v = lerp(grid.vgs_v[k], grid.vgs_v[upper], t);
        self.at_vgs_on(grid, l_um, vds_v, vsb_v, vgs_v)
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

/// One loaded table, looked up without checking its grid again
#[derive(Clone, Copy, Debug)]
pub struct Curves<'a> {
    entry: &'a Entry,
}

impl Curves<'_> {
    pub fn table(&self) -> &Table {
        &self.entry.table
    }

    pub fn lookup(&self, q: &Query) -> Result<Point, String> {
        self.entry.table.lookup_on(&self.entry.grid, q).map_err(|e| format!("{}: {e}", self.entry.source.display()))
    }

    pub fn at_vgs(&self, l_um: f64, vds_v: f64, vsb_v: f64, vgs_v: f64) -> Result<Row, String> {
        self.entry
            .table
            .at_vgs_on(&self.entry.grid, l_um, vds_v, vsb_v, vgs_v)
            .map_err(|e| format!("{}: {e}", self.entry.source.display()))
    }

    pub fn vgs_for_density(&self, l_um: f64, vds_v: f64, vsb_v: f64, id_w_ua_um: f64) -> Result<Row, String> {
        self.entry
            .table
            .vgs_for_density_on(&self.entry.grid, l_um, vds_v, vsb_v, id_w_ua_um)
            .map_err(|e| format!("{}: {e}", self.entry.source.display()))
    }
}

/// Finger width of the tables that sizing by gm/ID reads
const WIDE_FINGER_UM: f64 = 2.0;

fn finger_key(finger_um: f64) -> i64 {
    (finger_um * 1000.0).round() as i64
}

/// Curves of one finger width, blended from the two nearest tables
#[derive(Clone, Copy, Debug)]
pub struct Blend<'a> {
    wide: Curves<'a>,
    narrow: Option<Curves<'a>>,
    share: f64,
}

fn blend_rows(wide: Row, narrow: Row, share: f64) -> Row {
    let linear = |a: f64, b: f64| a + share * (b - a);
    let logarithmic = |a: f64, b: f64| (a.ln() + share * (b.ln() - a.ln())).exp();
    Row {
        vgs_v: linear(wide.vgs_v, narrow.vgs_v),
        id_w_ua_um: logarithmic(wide.id_w_ua_um, narrow.id_w_ua_um),
        gm_id_v: linear(wide.gm_id_v, narrow.gm_id_v),
        gm_gds: logarithmic(wide.gm_gds, narrow.gm_gds),
        ft_ghz: logarithmic(wide.ft_ghz, narrow.ft_ghz),
        cgg_w_ff_um: logarithmic(wide.cgg_w_ff_um, narrow.cgg_w_ff_um),
        cdd_w_ff_um: linear(wide.cdd_w_ff_um, narrow.cdd_w_ff_um),
        ..wide
    }
}

impl Blend<'_> {
    pub fn at_vgs(&self, l_um: f64, vds_v: f64, vsb_v: f64, vgs_v: f64) -> Result<Row, String> {
        let wide = self.wide.at_vgs(l_um, vds_v, vsb_v, vgs_v)?;
        match self.narrow {
            None => Ok(wide),
            Some(narrow) => Ok(blend_rows(wide, narrow.at_vgs(l_um, vds_v, vsb_v, vgs_v)?, self.share)),
        }
    }

    pub fn vgs_for_density(&self, l_um: f64, vds_v: f64, vsb_v: f64, id_w_ua_um: f64) -> Result<Row, String> {
        let wide = self.wide.vgs_for_density(l_um, vds_v, vsb_v, id_w_ua_um)?;
        match self.narrow {
            None => Ok(wide),
            Some(narrow) => Ok(blend_rows(wide, narrow.vgs_for_density(l_um, vds_v, vsb_v, id_w_ua_um)?, self.share)),
        }
    }
}

/// Tables of every characterised device, corner and temperature
#[derive(Debug, Default)]
pub struct Tables {
    tables: BTreeMap<(Device, Corner, i64, i64), Entry>,
    /// Finger widths of each device, corner and temperature, in nm, rising
    widths: BTreeMap<(Device, Corner, i64), Vec<i64>>,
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
        let key = (table.device, table.corner, temp_key(table.temp_c), finger_key(table.width_um / FINGERS as f64));
        if let Some(other) = self.tables.get(&key) {
            return Err(format!(
                "{}: {} in {} um fingers is already in {}",
                source.display(),
                describe(table.device, table.corner, table.temp_c),
                table.width_um / FINGERS as f64,
                other.source.display()
            ));
        }
        let grid = Grid::of(&table.rows)
            .map_err(|(index, message)| format!("{}: row {}: {message}", source.display(), index + 1))?;
        let widths = self.widths.entry((key.0, key.1, key.2)).or_default();
        widths.push(key.3);
        widths.sort();
        self.tables.insert(key, Entry { source, grid, table });
        Ok(())
    }

    /// Table of one device, corner and temperature, in the widest fingers
    fn entry(&self, device: Device, corner: Corner, temp_c: f64) -> Result<&Entry, String> {
        self.entry_at(device, corner, temp_c, WIDE_FINGER_UM)
    }

    /// Table of one device, corner, temperature and finger width
    fn entry_at(&self, device: Device, corner: Corner, temp_c: f64, finger_um: f64) -> Result<&Entry, String> {
        let key = (device, corner, temp_key(temp_c), finger_key(finger_um));
        let found = if temp_c.is_finite() { self.tables.get(&key) } else { None };
        found.ok_or_else(|| {
            let present: Vec<String> =
                self.tables.values().map(|e| describe(e.table.device, e.table.corner, e.table.temp_c)).collect();
            format!("{} in {finger_um} um fingers was not characterised (tables: {})", describe(device, corner, temp_c), present.join(", "))
        })
    }

    /// Curves of one device, corner and temperature, with their grid checked once
    pub fn curves(&self, device: Device, corner: Corner, temp_c: f64) -> Result<Curves<'_>, String> {
        Ok(Curves { entry: self.entry(device, corner, temp_c)? })
    }

    /// Curves for a device of a given finger width, between the two nearest tables
    ///
    /// A width is read between its neighbouring tables linearly in W, which a
    /// direct simulation of 0.6 um fingers matched within 3 percent where
    /// linear in 1/W missed by 7. A finger wider than every table reads the
    /// widest; none may be narrower than the narrowest.
    pub fn blend(&self, device: Device, corner: Corner, temp_c: f64, finger_um: f64) -> Result<Blend<'_>, String> {
        let empty = Vec::new();
        let widths = self.widths.get(&(device, corner, temp_key(temp_c))).unwrap_or(&empty);
        let nm = finger_key(finger_um);
        let (Some(&narrowest), Some(&widest)) = (widths.first(), widths.last()) else {
            return Err(format!("{} was not characterised", describe(device, corner, temp_c)));
        };
        if nm < narrowest {
            return Err(format!("finger width {finger_um} um is narrower than the narrowest table ({} um)", narrowest as f64 / 1000.0));
        }
        let at = |nm: i64| self.entry_at(device, corner, temp_c, nm as f64 / 1000.0).map(|entry| Curves { entry });
        if nm >= widest {
            return Ok(Blend { wide: at(widest)?, narrow: None, share: 0.0 });
        }
        let upper = *widths.iter().find(|&&w| w > nm).expect("a wider table exists");
        let lower = *widths.iter().rev().find(|&&w| w <= nm).expect("a narrower table exists");
        let share = (upper as f64 - finger_um * 1000.0) / (upper - lower) as f64;
        Ok(Blend { wide: at(upper)?, narrow: Some(at(lower)?), share })
    }

    /// Size a device from the table of one device, corner and temperature
    pub fn lookup(&self, device: Device, corner: Corner, temp_c: f64, q: &Query) -> Result<Point, String> {
        self.curves(device, corner, temp_c)?.lookup(q)
    }

    /// Interpolated row at one VGS, from the table of one device, corner and temperature
    #[allow(clippy::too_many_arguments)]
    pub fn at_vgs(
        &self,
        device: Device,
        corner: Corner,
        temp_c: f64,
        l_um: f64,
        vds_v: f64,
        vsb_v: f64,
        vgs_v: f64,
    ) -> Result<Row, String> {
        self.curves(device, corner, temp_c)?.at_vgs(l_um, vds_v, vsb_v, vgs_v)
    }

    /// Row at the VGS of one current density, from the table of one device, corner and temperature
    #[allow(clippy::too_many_arguments)]
    pub fn vgs_for_density(
        &self,
        device: Device,
        corner: Corner,
        temp_c: f64,
        l_um: f64,
        vds_v: f64,
        vsb_v: f64,
        id_w_ua_um: f64,
    ) -> Result<Row, String> {
        self.curves(device, corner, temp_c)?.vgs_for_density(l_um, vds_v, vsb_v, id_w_ua_um)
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
    fn rows_at_grid_vgs_are_table_rows() {
        let table = ekv_table(Corner::Tt, 27.0);
        for (l_um, vsb_v, vds_v, vgs_v) in [(0.5, 0.3, 0.8, 0.6), (0.13, 0.0, 0.4, 0.0), (2.0, 0.6, 0.8, 1.2)] {
            let expected = table
                .rows
                .iter()
                .find(|r| (r.l_um, r.vsb_v, r.vds_v, r.vgs_v) == (l_um, vsb_v, vds_v, vgs_v))
                .unwrap();
            let row = table.at_vgs(l_um, vds_v, vsb_v, vgs_v).unwrap();
            println!("grid point L {l_um} VSB {vsb_v} VDS {vds_v} VGS {vgs_v}: {row:?}");

            // compare every column
            assert_eq!((row.l_um, row.vsb_v, row.vds_v, row.vgs_v), (l_um, vsb_v, vds_v, vgs_v));
            for (found, wanted) in [
                (row.id_w_ua_um, expected.id_w_ua_um),
                (row.gm_id_v, expected.gm_id_v),
                (row.gm_gds, expected.gm_gds),
                (row.ft_ghz, expected.ft_ghz),
                (row.cgg_w_ff_um, expected.cgg_w_ff_um),
                (row.cdd_w_ff_um, expected.cdd_w_ff_um),
            ] {
                assert!(relative(found, wanted) < 1e-9, "{found} against {wanted}");
            }
        }
    }

    #[test]
    fn rows_between_grid_vgs_follow_the_law() {
        let table = ekv_table(Corner::Tt, 27.0);

        // Blending at a fixed VGS across the 0.3 V VSB step of the synthetic
        // grid, where VT moves 45 mV, errs by about 3 percent near threshold,
        // so biases between VSB grid points get their own bound.
        for (l_um, vds_v, vsb_v, bound) in [
            (0.5, 0.4, 0.3, 0.01),
            (0.25, 0.4, 0.0, 0.01),
            (0.5, 0.6, 0.6, 0.01),
            (1.0, 0.7, 0.3, 0.01),
            (0.5, 0.6, 0.15, 0.035),
            (0.25, 0.5, 0.45, 0.035),
        ] {
            let law = Law::new(Corner::Tt, 27.0, l_um, vsb_v, vds_v);

            // sweep VGS halfway between grid points
            let mut worst = (0.0, 0.0);
            for step in 0..48 {
                let vgs_v = f64::from(step * 25) / 1000.0 + 0.0125;
                let row = table.at_vgs(l_um, vds_v, vsb_v, vgs_v).unwrap();
                assert_eq!((row.l_um, row.vsb_v, row.vds_v, row.vgs_v), (l_um, vsb_v, vds_v, vgs_v));
                let error = relative(row.id_w_ua_um, law.id_w(law.level(vgs_v)));
                if error > worst.0 {
                    worst = (error, vgs_v);
                }
            }
            println!(
                "L {l_um} VDS {vds_v} VSB {vsb_v}: ID/W within {:.3} % of the law (worst at VGS {:.4} V, bound {:.1} %)",
                worst.0 * 100.0,
                worst.1,
                bound * 100.0
            );
            assert!(worst.0 < bound);
        }
    }

    #[test]
    fn density_search_inverts_rows_at_vgs() {
        let table = ekv_table(Corner::Tt, 27.0);
        for (l_um, vds_v, vsb_v, vgs_v) in
            [(0.5, 0.6, 0.15, 0.6137), (0.25, 0.5, 0.45, 0.8412), (1.0, 0.7, 0.05, 0.2561), (0.13, 0.4, 0.0, 1.1893)]
        {
            let forward = table.at_vgs(l_um, vds_v, vsb_v, vgs_v).unwrap();
            let back = table.vgs_for_density(l_um, vds_v, vsb_v, forward.id_w_ua_um).unwrap();
            println!(
                "L {l_um} VDS {vds_v} VSB {vsb_v}: VGS {vgs_v} -> ID/W {:.6} uA/um -> VGS {:.9}",
                forward.id_w_ua_um, back.vgs_v
            );
            assert!((back.vgs_v - vgs_v).abs() < 1e-6);
            assert!(relative(back.id_w_ua_um, forward.id_w_ua_um) < 1e-9);
            assert_eq!((back.l_um, back.vsb_v, back.vds_v), (l_um, vsb_v, vds_v));
        }
    }

    #[test]
    fn bias_lookups_outside_the_grid_are_refused() {
        let table = ekv_table(Corner::Tt, 27.0);
        let (l_um, vds_v, vsb_v) = (0.5, 0.6, 0.15);
        let (vgs_first, vgs_last) = (0.0, 1.2);

        // step 1 mV past each end of VGS
        for (outside, inside) in [(vgs_first - 0.001, vgs_first), (vgs_last + 0.001, vgs_last)] {
            let message = table.at_vgs(l_um, vds_v, vsb_v, outside).expect_err("VGS outside");
            println!("VGS {outside}: {message}");
            assert!(message.contains("vgs_v") && message.contains("outside the table's range"));
            table.at_vgs(l_um, vds_v, vsb_v, inside).unwrap();
        }

        // step past each end of the density
        let lowest = table.at_vgs(l_um, vds_v, vsb_v, vgs_first).unwrap().id_w_ua_um;
        let highest = table.at_vgs(l_um, vds_v, vsb_v, vgs_last).unwrap().id_w_ua_um;
        for (outside, inside, vgs_v) in
            [(lowest * (1.0 - 1e-9), lowest, vgs_first), (highest * (1.0 + 1e-9), highest, vgs_last)]
        {
            let message = table.vgs_for_density(l_um, vds_v, vsb_v, outside).expect_err("density outside");
            println!("ID/W {outside}: {message}");
            assert!(message.contains("id_w_ua_um") && message.contains("outside the table's range"));
            let row = table.vgs_for_density(l_um, vds_v, vsb_v, inside).unwrap();
            println!("ID/W {inside}: VGS {}", row.vgs_v);
            assert!((row.vgs_v - vgs_v).abs() < 1e-9);
        }

        // step 1 mV past VDS and VSB
        let vds_last = VDS_V[VDS_V.len() - 1];
        let vsb_last = VSB_V[VSB_V.len() - 1];
        for (name, vds_v, vsb_v) in [
            ("vds_v", VDS_V[0] - 0.001, 0.15),
            ("vds_v", vds_last + 0.001, 0.15),
            ("vsb_v", 0.6, VSB_V[0] - 0.001),
            ("vsb_v", 0.6, vsb_last + 0.001),
        ] {
            for message in [
                table.at_vgs(l_um, vds_v, vsb_v, 0.6).expect_err(name),
                table.vgs_for_density(l_um, vds_v, vsb_v, 10.0).expect_err(name),
            ] {
                println!("VDS {vds_v} VSB {vsb_v}: {message}");
                assert!(message.contains(name) && message.contains("outside the table's range"));
            }
        }

        // refuse a length past the grid and bad numbers
        let message = table.at_vgs(L_UM[0] - 0.001, vds_v, vsb_v, 0.6).expect_err("short L");
        println!("short L: {message}");
        assert!(message.contains("l_um"));
        for bad in [f64::NAN, 0.0, -1.0] {
            let message = table.vgs_for_density(l_um, vds_v, vsb_v, bad).expect_err("bad density");
            println!("ID/W {bad}: {message}");
            assert!(message.contains("id_w_ua_um"));
        }
        let message = table.at_vgs(l_um, vds_v, vsb_v, f64::NAN).expect_err("NaN VGS");
        println!("VGS NaN: {message}");
        assert!(message.contains("vgs_v"));
    }

    #[test]
    fn density_search_agrees_with_gm_id_lookup() {
        let table = ekv_table(Corner::Tt, 27.0);

        // Fixed-VGS blending between VSB grid points shifts VGS by up to
        // 1.5 mV against lookup(), which blends at a fixed gm/ID.
        for (gm_id, l_um, vds_v, vsb_v, bound) in [
            (12.0, 0.5, 0.6, 0.3, 1e-3),
            (8.0, 0.25, 0.5, 0.0, 1e-3),
            (18.0, 1.0, 0.7, 0.6, 1e-3),
            (25.0, 0.2, 0.4, 0.3, 1e-3),
            (12.0, 0.5, 0.6, 0.15, 2e-3),
            (15.0, 0.3, 0.7, 0.45, 2e-3),
        ] {
            let point = table.lookup(&query(gm_id, l_um, vds_v, vsb_v)).unwrap();
            let row = table.vgs_for_density(l_um, vds_v, vsb_v, point.id_w_ua_um).unwrap();
            let difference = row.vgs_v - point.vgs_v;
            println!(
                "gm/ID {gm_id} L {l_um} VDS {vds_v} VSB {vsb_v}: VGS {:.5} V by gm/ID, {:.5} V by density \
                 ({:+.3} mV, bound {} mV)",
                point.vgs_v,
                row.vgs_v,
                difference * 1e3,
                bound * 1e3
            );
            assert!(difference.abs() < bound);
        }
    }

    #[test]
    fn tables_pick_the_table_for_bias_lookups() {
        let typical = ekv_table(Corner::Tt, 27.0);
        let slow = ekv_table(Corner::Ss, 85.0);
        let mut tables = Tables::default();
        tables.insert(typical.clone(), PathBuf::from("typical.txt")).unwrap();
        tables.insert(slow.clone(), PathBuf::from("slow.txt")).unwrap();

        // match the table's own answers
        let (l_um, vds_v, vsb_v) = (0.3, 0.6, 0.2);
        for (table, temp_c) in [(&typical, 27.0), (&slow, 85.0)] {
            let row = tables.at_vgs(Device::LvNmos, table.corner, temp_c, l_um, vds_v, vsb_v, 0.7).unwrap();
            assert_eq!(row, table.at_vgs(l_um, vds_v, vsb_v, 0.7).unwrap());
            let solved =
                tables.vgs_for_density(Device::LvNmos, table.corner, temp_c, l_um, vds_v, vsb_v, 20.0).unwrap();
            assert_eq!(solved, table.vgs_for_density(l_um, vds_v, vsb_v, 20.0).unwrap());
            println!(
                "{} at {temp_c} C: ID/W {:.4} uA/um at VGS 0.7, VGS {:.5} for 20 uA/um",
                table.corner.name(),
                row.id_w_ua_um,
                solved.vgs_v
            );
        }

        // name the table and the missing corner
        let message = tables.at_vgs(Device::LvPmos, Corner::Tt, 27.0, l_um, vds_v, vsb_v, 0.7).expect_err("no PMOS");
        println!("PMOS: {message}");
        assert!(message.contains("not characterised"));
        let message =
            tables.vgs_for_density(Device::LvNmos, Corner::Ss, 85.0, l_um, vds_v, vsb_v, 1e6).expect_err("dense");
        println!("dense: {message}");
        assert!(message.starts_with("slow.txt: id_w_ua_um"));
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
            table.write(&dir.join(file_name(table.device, table.width_um, corner, 27.0))).unwrap();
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
