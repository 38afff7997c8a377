// Table cross-checks against ngspice

mod common;

use quevra::gmid::lookup::Query;
use quevra::gmid::sweep::{self, FINGERS, Plan};
use quevra::gmid::{Corner, Device, Row, Table};
use quevra::spice::{self, Job, Plot, Runner};
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

/// Finger width of the tables checked here, and the swept device's width
const FINGER_UM: f64 = 2.0;
const WIDTH_UM: f64 = FINGER_UM * FINGERS as f64;

const GM_TOLERANCE: f64 = 0.02;
const FT_TOLERANCE: f64 = 0.10;
const GM_GDS_TOLERANCE: f64 = 0.05;
const LOOKUP_TOLERANCE: f64 = 0.02;
const CDD_TOLERANCE: f64 = 0.05;

/// Half steps of the finite differences, V
const VGS_STEP_V: f64 = 0.005;
const VDS_STEP_V: f64 = 0.010;

/// Source and well of the PMOS benches, V
const VDD_V: f64 = 1.2;

/// Empty folder of its own for one test, named as it runs
fn fresh_folder(test: &str) -> PathBuf {
    let folder = common::fresh_folder(test);
    println!("{test}: runs in {}", folder.display());
    folder
}

/// Table of one device, corner and temperature over a few lengths
fn characterise(folder: &Path, device: Device, corner: Corner, temp_c: f64, lengths_um: &[f64], workers: usize) -> Table {
    let plan = Plan { devices: vec![device], fingers_um: vec![FINGER_UM], corners: vec![corner], temps_c: vec![temp_c], lengths_um: lengths_um.to_vec() };
    let runner = Runner::new(folder.join(format!("char_{}_{workers}", device.name())), workers);
    let (mut tables, stats) = sweep::characterise(&plan, &runner).unwrap();
    println!(
        "characterised {} {} at {temp_c} C, L {lengths_um:?} um: {} runs on {} workers in {:.2} s",
        device.name(),
        corner.name(),
        stats.runs,
        stats.workers,
        stats.wall_s
    );
    assert_eq!(tables.len(), 1);
    tables.remove(0)
}

/// Row of one grid point
fn row_at(table: &Table, l_um: f64, vsb_v: f64, vds_v: f64, vgs_v: f64) -> Row {
    let near = |a: f64, b: f64| (a - b).abs() < 1e-9;
    *table
        .rows
        .iter()
        .find(|r| near(r.l_um, l_um) && near(r.vsb_v, vsb_v) && near(r.vds_v, vds_v) && near(r.vgs_v, vgs_v))
        .unwrap_or_else(|| panic!("no grid point L {l_um} VSB {vsb_v} VDS {vds_v} VGS {vgs_v}"))
}

/// Signed difference of a figure from its reference, relative to the reference
fn relative(figure: f64, reference: f64) -> f64 {
    (figure - reference) / reference
}

/// Print and check one pair of figures
fn compare(what: &str, source: &str, figure: f64, reference: f64, tolerance: f64) {
    let difference = relative(figure, reference);
    println!("{what}: {source} {figure:.6e}, simulated {reference:.6e}, difference {:+.3} %", 100.0 * difference);
    assert!(
        difference.abs() < tolerance,
        "{what}: {source} {figure:.6e} is {:+.3} % from the simulated {reference:.6e}, allowed {} %",
        100.0 * difference,
        100.0 * tolerance
    );
}

/// First value of a plot's variable, whether ngspice wrote it bare or as i(...)
fn first_value(plot: &Plot, name: &str) -> f64 {
    let variable = plot
        .variables
        .iter()
        .find(|v| v.as_str() == name || v.strip_prefix("i(").and_then(|v| v.strip_suffix(')')) == Some(name))
        .unwrap_or_else(|| panic!("plot '{}' has no {name}", plot.name));
    plot.real(variable).unwrap()[0]
}

/// Run one deck in ngspice and read the raw files it writes
fn simulate(folder: &Path, name: &str, deck: String, raws: &[String]) -> Vec<Vec<Plot>> {
    let job = Job { name: name.to_string(), deck };
    let (mut results, _) =
        Runner::new(folder.join(name), 1).run(&[job], |_, run| raws.iter().map(|raw| spice::read_raw(&run.join(raw))).collect()).unwrap();
    results.remove(0)
}

/// One device biased as the tables read it, with its source at 0 V or at VDD
struct Bench {
    device: Device,
    corner: Corner,
    temp_c: f64,
    l_um: f64,
    w_um: f64,
    vsb_v: f64,
}

impl Bench {
    fn polarity(&self) -> f64 {
        match self.device {
            Device::LvNmos => 1.0,
            Device::LvPmos => -1.0,
        }
    }

    fn source_v(&self) -> f64 {
        match self.device {
            Device::LvNmos => 0.0,
            Device::LvPmos => VDD_V,
        }
    }

    fn gate_v(&self, vgs_v: f64) -> f64 {
        self.source_v() + self.polarity() * vgs_v
    }

    fn drain_v(&self, vds_v: f64) -> f64 {
        self.source_v() + self.polarity() * vds_v
    }

    /// Operating-point outputs of the device, as ngspice names them
    fn output(&self, name: &str) -> String {
        format!("@n.xm1.n{}[{name}]", self.device.name())
    }

    /// Drain current flowing in the device's own direction, from i(vd)
    fn drain_current(&self, i_vd: f64) -> f64 {
        -self.polarity() * i_vd
    }

    /// Title, model section, temperature, device, source and bulk
    fn head(&self, title: &str, gate: &str) -> String {
        format!(
            "{title}\n.lib cornerMOSlv.lib {}\n.temp {}\nxm1 d {gate} s b {} w={}u l={}u ng={FINGERS}\nvs s 0 dc {}\nvb b 0 dc {}\n",
            self.corner.name(),
            self.temp_c,
            self.device.name(),
            self.w_um,
            self.l_um,
            self.source_v(),
            self.source_v() - self.polarity() * self.vsb_v
        )
    }

    /// Drain currents at a list of (VGS, VDS) points, one .op each
    fn drain_currents(&self, folder: &Path, name: &str, points: &[(f64, f64)]) -> Vec<f64> {
        let mut deck = self.head(&format!("{name} of {}", self.device.name()), "g");
        deck += &format!("vg g 0 dc {}\nvd d 0 dc {}\n", self.gate_v(points[0].0), self.drain_v(points[0].1));
        deck += ".control\nset num_threads=1\nset filetype=ascii\nsave i(vd)\n";
        for (k, &(vgs_v, vds_v)) in points.iter().enumerate() {
            deck += &format!("* bias VGS {vgs_v} V, VDS {vds_v} V\n");
            deck += &format!("alter vg dc={}\nalter vd dc={}\nop\nwrite point{k}.raw\n", self.gate_v(vgs_v), self.drain_v(vds_v));
        }
        deck += ".endc\n.end\n";
        let raws: Vec<String> = (0..points.len()).map(|k| format!("point{k}.raw")).collect();
        simulate(folder, name, deck, &raws)
            .iter()
            .zip(points)
            .map(|(plots, (vgs_v, vds_v))| {
                let id = self.drain_current(plots[0].real("i(vd)").unwrap()[0]);
                println!("  {} at VGS {vgs_v:.3} V, VDS {vds_v:.3} V: ID {id:.6e} A", self.device.name());
                id
            })
            .collect()
    }
}

#[test]
fn gm_matches_finite_difference_of_id() {
    let test = "gm_matches_finite_difference_of_id";
    let folder = fresh_folder(test);
    let (l_um, vsb_v, vds_v, vgs_v) = (0.13, 0.0, 0.6, 0.6);
    for device in Device::ALL {
        let table = characterise(&folder, device, Corner::Tt, 27.0, &[0.13, 0.18], 2);
        let row = row_at(&table, l_um, vsb_v, vds_v, vgs_v);
        let gm_table = row.gm_id_v * row.id_w_ua_um * 1e-6 * WIDTH_UM;

        // step VGS around the grid point
        let bench = Bench { device, corner: Corner::Tt, temp_c: 27.0, l_um, w_um: WIDTH_UM, vsb_v };
        let points = [(vgs_v - VGS_STEP_V, vds_v), (vgs_v + VGS_STEP_V, vds_v)];
        let id = bench.drain_currents(&folder, &format!("gm_{}", device.name()), &points);
        let gm_simulated = (id[1] - id[0]) / (points[1].0 - points[0].0);
        compare(&format!("{} gm at L {l_um} VDS {vds_v} VGS {vgs_v}, S", device.name()), "table", gm_table, gm_simulated, GM_TOLERANCE);
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn ft_matches_unity_current_gain_of_ac_sweep() {
    let test = "ft_matches_unity_current_gain_of_ac_sweep";
    let folder = fresh_folder(test);
    let (l_um, vsb_v, vds_v, vgs_v) = (0.35, 0.0, 1.0, 0.7);
    let table = characterise(&folder, Device::LvNmos, Corner::Tt, 27.0, &[0.25, 0.35], 2);
    let row = row_at(&table, l_um, vsb_v, vds_v, vgs_v);
    println!("grid point L {l_um} VDS {vds_v} VGS {vgs_v}: gm/ID {:.3} 1/V, ID/W {:.3} uA/um", row.gm_id_v, row.id_w_ua_um);

    // drive the gate with an AC current through a DC bias choke
    let bench = Bench { device: Device::LvNmos, corner: Corner::Tt, temp_c: 27.0, l_um, w_um: WIDTH_UM, vsb_v };
    let mut deck = bench.head("current gain of sg13_lv_nmos", "gi");
    deck += &format!("vg gb 0 dc {}\nlbias gb g 1\nvsense g gi dc 0\nig 0 g dc 0 ac 1\n", bench.gate_v(vgs_v));
    deck += &format!("vd d 0 dc {}\n", bench.drain_v(vds_v));
    deck += ".control\nset num_threads=1\nset filetype=ascii\nsave i(vd) i(vsense)\nac dec 20 1e7 1e12\nwrite gain.raw\n.endc\n.end\n";
    let plots = simulate(&folder, "gain", deck, &["gain.raw".to_string()]);
    let plot = &plots[0][0];

    // find where |i_drain / i_gate| falls through 1
    let frequency = plot.real("frequency").unwrap();
    let (drain, gate) = (plot.column("i(vd)").unwrap(), plot.column("i(vsense)").unwrap());
    let gain: Vec<f64> = drain.iter().zip(gate).map(|(d, g)| d.0.hypot(d.1) / g.0.hypot(g.1)).collect();
    println!(
        "current gain {:.3} at {:.3e} Hz, {:.3e} at {:.3e} Hz",
        gain[0],
        frequency[0],
        gain[gain.len() - 1],
        frequency[frequency.len() - 1]
    );
    let k = (0..gain.len() - 1).find(|&k| gain[k] >= 1.0 && gain[k + 1] < 1.0).expect("current gain crosses 1 in the sweep");
    let t = gain[k].ln() / (gain[k].ln() - gain[k + 1].ln());
    let ft_simulated = (frequency[k].ln() + t * (frequency[k + 1].ln() - frequency[k].ln())).exp() * 1e-9;
    compare(&format!("sg13_lv_nmos fT at L {l_um} VDS {vds_v} VGS {vgs_v}, GHz"), "table", row.ft_ghz, ft_simulated, FT_TOLERANCE);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn cdd_matches_drain_admittance_of_ac_sweep() {
    let test = "cdd_matches_drain_admittance_of_ac_sweep";
    let folder = fresh_folder(test);
    let (l_um, vsb_v, vds_v, vgs_v) = (0.13, 0.0, 0.6, 0.6);
    let table = characterise(&folder, Device::LvNmos, Corner::Tt, 27.0, &[0.13, 0.18], 2);
    let row = row_at(&table, l_um, vsb_v, vds_v, vgs_v);
    let cdd_table = row.cdd_w_ff_um * WIDTH_UM * 1e-15;

    // drive the drain with an AC voltage, gate and source at AC ground
    let frequency = 1e8;
    let bench = Bench { device: Device::LvNmos, corner: Corner::Tt, temp_c: 27.0, l_um, w_um: WIDTH_UM, vsb_v };
    let mut deck = bench.head("drain capacitance of sg13_lv_nmos", "g");
    deck += &format!("vg g 0 dc {}
vd d 0 dc {} ac 1
", bench.gate_v(vgs_v), bench.drain_v(vds_v));
    deck += &format!(".control\nset num_threads=1\nset filetype=ascii\nsave i(vd)\nac lin 1 {frequency} {frequency}\nwrite drain.raw\n.endc\n.end\n");
    let plots = simulate(&folder, "drain", deck, &["drain.raw".to_string()]);
    let current = plots[0][0].column("i(vd)").unwrap()[0];
    let cdd_simulated = -current.1 / (2.0 * PI * frequency);
    compare(&format!("sg13_lv_nmos Cdd at L {l_um} VDS {vds_v} VGS {vgs_v}, F"), "table", cdd_table, cdd_simulated, CDD_TOLERANCE);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn gm_gds_matches_finite_difference_of_id_in_vds() {
    let test = "gm_gds_matches_finite_difference_of_id_in_vds";
    let folder = fresh_folder(test);
    let (l_um, vsb_v, vds_v, vgs_v) = (0.5, 0.0, 0.6, 0.6);
    let table = characterise(&folder, Device::LvNmos, Corner::Tt, 27.0, &[0.35, 0.5], 2);
    let row = row_at(&table, l_um, vsb_v, vds_v, vgs_v);

    // step VGS and VDS around the grid point
    let bench = Bench { device: Device::LvNmos, corner: Corner::Tt, temp_c: 27.0, l_um, w_um: WIDTH_UM, vsb_v };
    let points = [(vgs_v - VGS_STEP_V, vds_v), (vgs_v + VGS_STEP_V, vds_v), (vgs_v, vds_v - VDS_STEP_V), (vgs_v, vds_v + VDS_STEP_V)];
    let id = bench.drain_currents(&folder, "gm_gds", &points);
    let gm = (id[1] - id[0]) / (points[1].0 - points[0].0);
    let gds = (id[3] - id[2]) / (points[3].1 - points[2].1);
    println!("simulated gm {gm:.6e} S, gds {gds:.6e} S");
    compare(&format!("sg13_lv_nmos gm/gds at L {l_um} VDS {vds_v} VGS {vgs_v}"), "table", row.gm_gds, gm / gds, GM_GDS_TOLERANCE);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn lookup_at_ss_cold_with_vsb_matches_direct_op() {
    let test = "lookup_at_ss_cold_with_vsb_matches_direct_op";
    let folder = fresh_folder(test);
    let (corner, temp_c) = (Corner::Ss, -40.0);
    let query = Query { gm_id: 12.0, id_a: 50e-6, l_um: 0.3, vds_v: 0.45, vsb_v: 0.2 };
    let table = characterise(&folder, Device::LvNmos, corner, temp_c, &[0.25, 0.35], 2);
    let point = table.lookup(&query).unwrap();
    println!("looked up {query:?}: {point:?}");

    // find the gate bias of the target current, then its operating point
    let bench = Bench { device: Device::LvNmos, corner, temp_c, l_um: query.l_um, w_um: point.w_um, vsb_v: query.vsb_v };
    let outputs = ["ids", "gm", "cgg", "cgsol", "cgdol"].map(|name| bench.output(name));
    let mut deck = bench.head("sg13_lv_nmos at the looked-up size", "g");
    deck += &format!("vg g 0 dc 0\nvd d 0 dc {}\n", bench.drain_v(query.vds_v));
    deck += &format!(".control\nset num_threads=1\nset filetype=ascii\nsave i(vd) v(g) {}\n", outputs.join(" "));
    deck += &format!("* find the gate bias of {} A\n", query.id_a);
    deck += &format!("dc vg {} {} {}\n", bench.gate_v(0.0), bench.gate_v(1.2), bench.polarity() * 0.001);
    deck += &format!("meas dc vgs_target when i(vd)={}\n", -bench.polarity() * query.id_a);
    deck += "* take the operating point there\nalter vg dc=$&vgs_target\nop\nwrite target.raw\n.endc\n.end\n";
    let plots = simulate(&folder, "target", deck, &["target.raw".to_string()]);
    let plot = &plots[0][0];
    let [ids, gm, cgg, cgsol, cgdol] = outputs.map(|name| first_value(plot, &name));

    // compare bias, gm/ID and fT
    let id = bench.drain_current(first_value(plot, "i(vd)"));
    let vgs_simulated = bench.polarity() * (first_value(plot, "v(g)") - bench.source_v());
    println!("VGS looked up {:.4} V, simulated {vgs_simulated:.4} V at ID {id:.6e} A (PSP ids {ids:.6e} A)", point.vgs_v);
    assert!(relative(id, query.id_a).abs() < 1e-3, "the gate bias gives ID {id:.6e} A, not {} A", query.id_a);
    compare("gm/ID at the looked-up W, 1/V", "target", query.gm_id, gm / ids, LOOKUP_TOLERANCE);
    let ft_simulated = gm / (2.0 * PI * (cgg + cgsol + cgdol)) * 1e-9;
    println!("gate capacitance: intrinsic {:.4} fF, overlaps {:.4} and {:.4} fF", cgg * 1e15, cgsol * 1e15, cgdol * 1e15);
    compare("fT at the looked-up W, GHz", "looked up", point.ft_ghz, ft_simulated, LOOKUP_TOLERANCE);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn characterise_gives_same_text_with_1_and_3_workers() {
    let test = "characterise_gives_same_text_with_1_and_3_workers";
    let folder = fresh_folder(test);
    let lengths_um = [0.13, 0.18, 0.25];
    let texts: Vec<String> =
        [1, 3].into_iter().map(|workers| characterise(&folder, Device::LvNmos, Corner::Tt, 27.0, &lengths_um, workers).to_text()).collect();
    println!("table text: {} bytes on 1 worker, {} bytes on 3 workers", texts[0].len(), texts[1].len());
    assert!(texts[0] == texts[1], "the table text depends on the worker count");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn blend_between_finger_widths_matches_direct_op() {
    let test = "blend_between_finger_widths_matches_direct_op";
    let folder = fresh_folder(test);
    let (l_um, vsb_v, vds_v, vgs_v, finger_um) = (0.13, 0.0, 0.6, 0.5, 0.6);

    // tables at both swept finger widths
    let plan = Plan { devices: vec![Device::LvNmos], fingers_um: sweep::FINGER_WIDTHS_UM.to_vec(), corners: vec![Corner::Tt], temps_c: vec![27.0], lengths_um: vec![0.13, 0.18] };
    let (tables, _) = sweep::characterise(&plan, &Runner::new(folder.join("char"), 2)).unwrap();
    let dir = folder.join("tables");
    fs::create_dir_all(&dir).unwrap();
    for t in &tables {
        t.write(&dir.join(quevra::gmid::table::file_name(t.device, t.width_um, t.corner, t.temp_c))).unwrap();
    }
    let loaded = quevra::gmid::lookup::Tables::load(&dir).unwrap();
    let blended = loaded.blend(Device::LvNmos, Corner::Tt, 27.0, finger_um).unwrap().at_vgs(l_um, vds_v, vsb_v, vgs_v).unwrap();
    let wide = loaded.curves(Device::LvNmos, Corner::Tt, 27.0).unwrap().at_vgs(l_um, vds_v, vsb_v, vgs_v).unwrap();

    // one device of 1 um fingers, simulated directly
    let bench = Bench { device: Device::LvNmos, corner: Corner::Tt, temp_c: 27.0, l_um, w_um: finger_um * FINGERS as f64, vsb_v };
    let id = bench.drain_currents(&folder, "blend", &[(vgs_v, vds_v)])[0];
    let simulated = id * 1e6 / (finger_um * FINGERS as f64);
    println!("ID/W at {finger_um} um fingers, L {l_um}, VGS {vgs_v}: wide table {:.4}, blended {:.4}, simulated {simulated:.4} uA/um", wide.id_w_ua_um, blended.id_w_ua_um);
    compare("sg13_lv_nmos ID/W at 0.6 um fingers, uA/um", "blend", blended.id_w_ua_um, simulated, 0.05);
    fs::remove_dir_all(&folder).unwrap();
}
