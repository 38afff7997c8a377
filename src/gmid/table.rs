// gm/ID table files

use std::fmt::Write as _;
use std::fs;
use std::io::Write as _;
use std::path::Path;

use super::{COLUMNS, Corner, Device, Row, Table};

const TITLE: &str = "# quevra char table: gm/ID, fT and self-gain of one device, swept in ngspice";
const UNITS: &str = "# units: temperature C, lengths um, voltages V as magnitudes (VSG, VSD and VBS for the PMOS), \
ID/W uA/um, gm/ID 1/V, fT GHz, Cgg/W and Cdd/W fF/um";

/// File name of one table, such as sg13_lv_nmos.2um.mos_ss.-40C.txt, by its finger width
pub fn file_name(device: Device, width_um: f64, corner: Corner, temp_c: f64) -> String {
    format!("{}.{}um.{}.{}C.txt", device.name(), grid_text(width_um / super::sweep::FINGERS as f64), corner.name(), temp_text(temp_c))
}

/// Temperature as names and messages print it
pub(super) fn temp_text(temp_c: f64) -> String {
    // fold -0 into 0
    format!("{}", temp_c + 0.0)
}

/// Grid value with at most four decimals
fn grid_text(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

/// Axes of a table's full sorted grid
#[derive(Debug)]
pub(super) struct Grid {
    pub l_um: Vec<f64>,
    pub vsb_v: Vec<f64>,
    pub vds_v: Vec<f64>,
    pub vgs_v: Vec<f64>,
    /// ln of each row's current density, for searches by density
    pub ln_id_w: Vec<f64>,
}

impl Grid {
    /// Check rows against the grid of their own values
    ///
    /// A refusal carries the index of the row at fault, or the row count
    /// when rows are missing at the end.
    pub(super) fn of(rows: &[Row]) -> Result<Grid, (usize, String)> {
        if rows.is_empty() {
            return Err((0, "table has no rows".to_string()));
        }

        // collect each axis
        let axis = |value: fn(&Row) -> f64| {
            let mut values: Vec<f64> = rows.iter().map(value).collect();
            values.sort_by(f64::total_cmp);
            values.dedup();
            values
        };
        let grid = Grid {
            l_um: axis(|r| r.l_um),
            vsb_v: axis(|r| r.vsb_v),
            vds_v: axis(|r| r.vds_v),
            vgs_v: axis(|r| r.vgs_v),
            ln_id_w: rows.iter().map(|r| r.id_w_ua_um.ln()).collect(),
        };

        // walk the rows in grid order
        for (index, row) in rows.iter().enumerate() {
            let found = [row.l_um, row.vsb_v, row.vds_v, row.vgs_v];
            let Some(expected) = grid.point(index) else {
                return Err((index, format!("grid point {} appears twice", point_text(found))));
            };
            if found != expected {
                return Err((
                    index,
                    format!(
                        "expected grid point {}, found {} (rows must hold every grid point once, \
                         sorted by l_um, vsb_v, vds_v and vgs_v)",
                        point_text(expected),
                        point_text(found)
                    ),
                ));
            }
        }

        // find missing tail rows
        if let Some(expected) = grid.point(rows.len()) {
            return Err((
                rows.len(),
                format!(
                    "grid point {} is missing ({} rows for a grid of {} L x {} VSB x {} VDS x {} VGS)",
                    point_text(expected),
                    rows.len(),
                    grid.l_um.len(),
                    grid.vsb_v.len(),
                    grid.vds_v.len(),
                    grid.vgs_v.len()
                ),
            ));
        }

        // refuse a length that has no logarithm
        if grid.l_um[0] <= 0.0 {
            return Err((0, format!("l_um {} is not positive", grid.l_um[0])));
        }
        Ok(grid)
    }

    /// Row index of one grid point
    pub(super) fn index(&self, l: usize, vsb: usize, vds: usize, vgs: usize) -> usize {
        ((l * self.vsb_v.len() + vsb) * self.vds_v.len() + vds) * self.vgs_v.len() + vgs
    }

    /// Grid point of one row index
    fn point(&self, index: usize) -> Option<[f64; 4]> {
        let vgs = index % self.vgs_v.len();
        let rest = index / self.vgs_v.len();
        let vds = rest % self.vds_v.len();
        let rest = rest / self.vds_v.len();
        let vsb = rest % self.vsb_v.len();
        let l = rest / self.vsb_v.len();
        let l_um = *self.l_um.get(l)?;
        Some([l_um, self.vsb_v[vsb], self.vds_v[vds], self.vgs_v[vgs]])
    }
}

fn point_text([l_um, vsb_v, vds_v, vgs_v]: [f64; 4]) -> String {
    format!("l_um {l_um}, vsb_v {vsb_v}, vds_v {vds_v}, vgs_v {vgs_v}")
}

impl Table {
    /// Text of the table file
    pub fn to_text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "{TITLE}\n{UNITS}").unwrap();

        // write the metadata
        let metadata = [
            ("device", self.device.name().to_string()),
            ("corner", self.corner.name().to_string()),
            ("temp_c", self.temp_c.to_string()),
            ("width_um", self.width_um.to_string()),
            ("rows", self.rows.len().to_string()),
        ];
        for (key, value) in metadata {
            writeln!(text, "# {key} = {value}").unwrap();
        }

        // write the header and rows
        writeln!(text, "{}", COLUMNS.join(" ")).unwrap();
        text.reserve(self.rows.len() * 100);
        for row in &self.rows {
            let grid = [row.l_um, row.vsb_v, row.vds_v, row.vgs_v];
            let values = [row.id_w_ua_um, row.gm_id_v, row.gm_gds, row.ft_ghz, row.cgg_w_ff_um, row.cdd_w_ff_um];
            for (k, value) in grid.into_iter().enumerate() {
                if k > 0 {
                    text.push(' ');
                }
                text.push_str(&grid_text(value));
            }
            for value in values {
                write!(text, " {value:.6e}").unwrap();
            }
            text.push('\n');
        }
        text
    }

    /// Write the table file in one step
    pub fn write(&self, path: &Path) -> Result<(), String> {
        let text = self.to_text();

        // check the text reads back
        parse(&text).map_err(|e| format!("{}: table not written: {e}", path.display()))?;

        // write beside the target, then rename
        let name = path
            .file_name()
            .ok_or_else(|| format!("{}: not a file name", path.display()))?
            .to_string_lossy();
        let temporary = path.with_file_name(format!("{name}.{}.tmp", std::process::id()));
        let written = fs::File::create(&temporary)
            .and_then(|mut file| file.write_all(text.as_bytes()))
            .and_then(|()| fs::rename(&temporary, path));
        if let Err(error) = written {
            let _ = fs::remove_file(&temporary);
            return Err(format!("{}: cannot write: {error}", path.display()));
        }
        Ok(())
    }

    /// Read and check a table file
    pub fn read(path: &Path) -> Result<Table, String> {
        let text = fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

/// Store one metadata value, refusing a repeated key
fn store<T>(slot: &mut Option<T>, value: Result<T, String>, key: &str, number: usize) -> Result<(), String> {
    if slot.is_some() {
        return Err(format!("line {number}: metadata key {key} appears twice"));
    }
    *slot = Some(value.map_err(|e| format!("line {number}: {key}: {e}"))?);
    Ok(())
}

/// Finite number of a metadata value or a field
fn finite(text: &str) -> Result<f64, String> {
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("'{text}' is not a finite number"))
}

fn parse(text: &str) -> Result<Table, String> {
    if text.is_empty() {
        return Err("file is empty".to_string());
    }

    // refuse a cut last line
    if !text.ends_with('\n') {
        return Err(format!("line {}: line has no end, file cut short", text.lines().count()));
    }
    let mut lines = text.lines().zip(1..).peekable();

    // check the title
    if !lines.next().is_some_and(|(line, _)| line.starts_with("# quevra char table")) {
        return Err(format!("line 1: not a quevra char table (expected '{TITLE}')"));
    }

    // read the metadata
    let mut device = None;
    let mut corner = None;
    let mut temp_c = None;
    let mut width_um = None;
    let mut declared_rows = None;
    while let Some((line, number)) = lines.next_if(|(line, _)| line.starts_with('#')) {
        if line.starts_with("# units:") {
            continue;
        }
        let Some((key, value)) = line.strip_prefix("# ").and_then(|rest| rest.split_once(" = ")) else {
            return Err(format!("line {number}: expected '# key = value', found '{line}'"));
        };
        let value = value.trim();
        match key.trim() {
            "device" => store(&mut device, Device::parse(value), "device", number)?,
            "corner" => store(&mut corner, Corner::parse(value), "corner", number)?,
            "temp_c" => store(&mut temp_c, finite(value), "temp_c", number)?,
            "width_um" => {
                let width = finite(value).and_then(|w| {
                    if w > 0.0 { Ok(w) } else { Err(format!("{w} is not a positive width")) }
                });
                store(&mut width_um, width, "width_um", number)?
            }
            "rows" => {
                let count = value.parse::<usize>().map_err(|_| format!("'{value}' is not a row count"));
                store(&mut declared_rows, count, "rows", number)?
            }
            other => return Err(format!("line {number}: unknown metadata key {other}")),
        }
    }

    // check the column header
    let Some((header, header_number)) = lines.next() else {
        return Err("no column header after the metadata".to_string());
    };
    if !header.split_whitespace().eq(COLUMNS) {
        return Err(format!(
            "line {header_number}: column header '{header}' differs from '{}'",
            COLUMNS.join(" ")
        ));
    }

    // check the metadata is complete
    let missing = |key: &str| format!("missing metadata key {key}");
    let device = device.ok_or_else(|| missing("device"))?;
    let corner = corner.ok_or_else(|| missing("corner"))?;
    let temp_c = temp_c.ok_or_else(|| missing("temp_c"))?;
    let width_um = width_um.ok_or_else(|| missing("width_um"))?;
    let declared_rows = declared_rows.ok_or_else(|| missing("rows"))?;

    // read the rows
    let mut rows = Vec::new();
    for (line, number) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != COLUMNS.len() {
            return Err(format!("line {number}: expected {} values, found {}", COLUMNS.len(), fields.len()));
        }
        let mut values = [0.0; COLUMNS.len()];
        for ((value, field), column) in values.iter_mut().zip(&fields).zip(COLUMNS) {
            *value = finite(field).map_err(|e| format!("line {number}: {column}: {e}"))?;
        }
        let [l_um, vsb_v, vds_v, vgs_v, id_w_ua_um, gm_id_v, gm_gds, ft_ghz, cgg_w_ff_um, cdd_w_ff_um] = values;
        rows.push(Row { l_um, vsb_v, vds_v, vgs_v, id_w_ua_um, gm_id_v, gm_gds, ft_ghz, cgg_w_ff_um, cdd_w_ff_um });
    }

    // check the grid and the row count
    Grid::of(&rows).map_err(|(index, message)| format!("line {}: {message}", header_number + 1 + index))?;
    if rows.len() != declared_rows {
        return Err(format!("{declared_rows} rows declared, {} found, file cut short", rows.len()));
    }
    Ok(Table { device, corner, temp_c, width_um, rows })
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use std::path::PathBuf;

    /// EKV-style law of the synthetic tables
    pub(in crate::gmid) struct Law {
        pub n: f64,
        pub vt: f64,
        pub beta: f64,
        pub ut: f64,
        pub lambda: f64,
        pub cgg_w: f64,
    }

    impl Law {
        pub(in crate::gmid) fn new(corner: Corner, temp_c: f64, l_um: f64, vsb_v: f64, vds_v: f64) -> Law {
            let shift = match corner {
                Corner::Ss => 0.04,
                Corner::Ff => -0.04,
                _ => 0.0,
            };
            Law {
                n: 1.35 - 0.1 * vsb_v,
                vt: 0.4 + shift + 0.15 * vsb_v - 0.04 * vds_v,
                beta: 300.0 / l_um * (1.0 + 0.1 * vds_v),
                ut: 8.617333262e-5 * (temp_c + 273.15),
                lambda: 0.05 / l_um,
                cgg_w: 0.3 + 8.0 * l_um,
            }
        }

        /// Inversion level at one VGS
        pub(in crate::gmid) fn level(&self, vgs_v: f64) -> f64 {
            (vgs_v - self.vt) / (2.0 * self.n * self.ut)
        }

        pub(in crate::gmid) fn id_w(&self, level: f64) -> f64 {
            let f = level.exp().ln_1p();
            2.0 * self.n * self.beta * self.ut * self.ut * f * f
        }

        pub(in crate::gmid) fn gm_id(&self, level: f64) -> f64 {
            let sigmoid = 1.0 / (1.0 + (-level).exp());
            sigmoid / (self.n * self.ut * level.exp().ln_1p())
        }

        /// Inversion level of a gm/ID, by bisection
        pub(in crate::gmid) fn level_of(&self, gm_id: f64) -> f64 {
            let (mut low, mut high) = (-40.0, 60.0);
            for _ in 0..200 {
                let middle = 0.5 * (low + high);
                if self.gm_id(middle) > gm_id { low = middle } else { high = middle }
            }
            0.5 * (low + high)
        }

        fn row(&self, l_um: f64, vsb_v: f64, vds_v: f64, vgs_v: f64) -> Row {
            let level = self.level(vgs_v);
            let id_w_ua_um = self.id_w(level);
            let gm_id_v = self.gm_id(level);
            Row {
                l_um,
                vsb_v,
                vds_v,
                vgs_v,
                id_w_ua_um,
                gm_id_v,
                gm_gds: gm_id_v / self.lambda,
                ft_ghz: gm_id_v * id_w_ua_um / (2.0 * std::f64::consts::PI * self.cgg_w),
                cgg_w_ff_um: self.cgg_w,
                cdd_w_ff_um: 0.5,
            }
        }
    }

    pub(in crate::gmid) const L_UM: [f64; 3] = [0.13, 0.5, 2.0];
    pub(in crate::gmid) const VSB_V: [f64; 3] = [0.0, 0.3, 0.6];
    pub(in crate::gmid) const VDS_V: [f64; 2] = [0.4, 0.8];

    /// Synthetic NMOS table, VGS 0 to 1.2 V in 25 mV steps
    pub(in crate::gmid) fn ekv_table(corner: Corner, temp_c: f64) -> Table {
        let mut rows = Vec::new();
        for l_um in L_UM {
            for vsb_v in VSB_V {
                for vds_v in VDS_V {
                    let law = Law::new(corner, temp_c, l_um, vsb_v, vds_v);
                    for step in 0..=48 {
                        // Divide whole numbers, because 0.025 * step would not read back exactly.
                        let vgs_v = f64::from(step * 25) / 1000.0;
                        rows.push(law.row(l_um, vsb_v, vds_v, vgs_v));
                    }
                }
            }
        }
        Table { device: Device::LvNmos, corner, temp_c, width_um: 4.0, rows }
    }

    /// Empty scratch folder for one test
    pub(in crate::gmid) fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("quevra-gmid-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
    }

    #[test]
    fn file_names_print_whole_temperatures() {
        for (device, width_um, corner, temp_c, name) in [
            (Device::LvNmos, 4.0, Corner::Ss, -40.0, "sg13_lv_nmos.2um.mos_ss.-40C.txt"),
            (Device::LvPmos, 4.0, Corner::Tt, 27.0, "sg13_lv_pmos.2um.mos_tt.27C.txt"),
            (Device::LvNmos, 4.0, Corner::Ff, 27.5, "sg13_lv_nmos.2um.mos_ff.27.5C.txt"),
            (Device::LvNmos, 0.6, Corner::Fs, -0.0, "sg13_lv_nmos.0.3um.mos_fs.0C.txt"),
        ] {
            println!("{temp_c} C, {width_um} um wide -> {name}");
            assert_eq!(file_name(device, width_um, corner, temp_c), name);
        }
    }

    #[test]
    fn table_reads_back_equal() {
        let dir = scratch("round-trip");
        let table = ekv_table(Corner::Tt, 27.0);
        let path = dir.join(file_name(table.device, table.width_um, table.corner, table.temp_c));

        // write and read the file
        println!("writing {} rows to {}", table.rows.len(), path.display());
        table.write(&path).unwrap();
        let read = Table::read(&path).unwrap();
        let leftovers: Vec<_> = fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
        println!("folder holds {leftovers:?}");
        assert_eq!(leftovers.len(), 1, "temporary file left behind");

        // compare to six digits
        assert_eq!((read.device, read.corner, read.temp_c, read.width_um), (table.device, table.corner, 27.0, 4.0));
        assert_eq!(read.rows.len(), table.rows.len());
        for (a, b) in read.rows.iter().zip(&table.rows) {
            assert_eq!([a.l_um, a.vsb_v, a.vds_v, a.vgs_v], [b.l_um, b.vsb_v, b.vds_v, b.vgs_v]);
            for (x, y) in [
                (a.id_w_ua_um, b.id_w_ua_um),
                (a.gm_id_v, b.gm_id_v),
                (a.gm_gds, b.gm_gds),
                (a.ft_ghz, b.ft_ghz),
                (a.cgg_w_ff_um, b.cgg_w_ff_um),
                (a.cdd_w_ff_um, b.cdd_w_ff_um),
            ] {
                assert!(close(x, y), "{x} read back as {y}");
            }
        }

        // read the text a second time
        println!("checking a second round trip is exact");
        assert_eq!(read.to_text(), fs::read_to_string(&path).unwrap());
        assert_eq!(parse(&read.to_text()).unwrap(), read);
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn bad_files_are_refused() {
        let dir = scratch("refusals");
        let text = ekv_table(Corner::Ss, -40.0).to_text();
        let lines: Vec<&str> = text.lines().collect();
        let header = lines.iter().position(|line| line.starts_with("l_um")).unwrap();
        let joined = |lines: &[&str]| lines.iter().map(|line| format!("{line}\n")).collect::<String>();
        let edit = |index: usize, line: &str| {
            let mut edited = lines.clone();
            edited[index] = line;
            joined(&edited)
        };

        // check each refusal names the file and the fault
        let refuse = |case: &str, content: Option<String>, fault: &str| {
            let path = dir.join(format!("{case}.txt"));
            if let Some(content) = content {
                fs::write(&path, content).unwrap();
            }
            let message = Table::read(&path).expect_err(case);
            println!("{case}: {message}");
            assert!(message.contains(&path.display().to_string()), "{case}: file not named");
            assert!(message.contains(fault), "{case}: expected '{fault}'");
        };
        let first_row = header + 1;
        let short_row = lines[first_row].rsplit_once(' ').unwrap().0;
        let nan_row = format!("{} NaN", short_row);
        let mut swapped = lines.clone();
        swapped.swap(first_row + 3, first_row + 4);
        let mut without_row = lines.clone();
        without_row.remove(first_row + 10);
        let last_block = lines.len() - VSB_V.len() * VDS_V.len() * 49;
        let cut_row = &text[..text.len() - 5];

        refuse("missing", None, "cannot read");
        refuse("unknown-key", Some(edit(2, "# colour = red")), "line 3: unknown metadata key colour");
        refuse("missing-key", Some(edit(5, "# units: none")), "missing metadata key width_um");
        refuse("unknown-device", Some(edit(2, "# device = sg13_hv_nmos")), "line 3: device: unknown device");
        refuse("unknown-corner", Some(edit(3, "# corner = mos_xx")), "line 4: corner: unknown corner");
        refuse("bad-header", Some(edit(header, "l_um vsb_v vds_v vgs_v id_w gm_id_v")), "column header");
        refuse("short-row", Some(edit(first_row, short_row)), &format!("line {}: expected 10 values", first_row + 1));
        refuse("nan", Some(edit(first_row, &nan_row)), &format!("line {}: cdd_w_ff_um", first_row + 1));
        refuse("missing-row", Some(joined(&without_row)), &format!("line {}: expected grid point", first_row + 11));
        refuse("unsorted", Some(joined(&swapped)), &format!("line {}: expected grid point", first_row + 4));
        refuse("empty", Some(joined(&lines[..first_row]).replace("rows = 882", "rows = 0")), "no rows");
        refuse("cut-row", Some(cut_row.to_string()), "file cut short");
        refuse("cut-block", Some(joined(&lines[..last_block])), "882 rows declared, 588 found");
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn unwritable_tables_are_refused() {
        let dir = scratch("unwritable");
        let mut table = ekv_table(Corner::Tt, 27.0);
        table.rows.swap(0, 1);
        let path = dir.join("swapped.txt");
        let message = table.write(&path).expect_err("unsorted table");
        println!("unsorted: {message}");
        assert!(message.contains("not written") && !path.exists());
        fs::remove_dir_all(&dir).unwrap();
    }
}
