// Phase shifter sizing procedure

// Each step fixes one figure from the tables at the typical corner. The
// procedure then predicts every corner with the bias model and the gain
// chain, and keeps the unit current whose worst corner has the most gain.

use super::bias::{self, BiasPoint, CornerModel, Devices, UNITS_ON_15_15};
use super::passives::{Corner, Passives};
use super::ppf::{self, C64, Filter};
use super::states;
use super::vm::{
    Amplifier, BlockSizing, Capacitor, Converter, DeviceSize, Logic, Master, Mirrors, Polyphase, Prediction, Reference, Resistor, UnitSizing,
    VmSizing, KIT,
};
use crate::gmid::lookup::{Curves, Query, Tables};
use crate::gmid::{Corner as MosCorner, Device};
use super::wiring::Wiring;
use crate::spec::VmSpec;
use std::f64::consts::PI;

// Fixed sizes of small devices, um; the core's length puts it near the
// pair's inversion level at a few uA in fingers as wide as the tables'
const REFERENCE_L_UM: f64 = 0.13;
const REFERENCE_FINGER_UM: f64 = 0.6;
const STARTUP_FINGER_UM: f64 = 0.3;
const PMOS_L_UM: f64 = 0.5;
const TRICKLE_L_UM: f64 = 1.0;
const SWITCH_L_UM: f64 = 0.13;

/// Gate-drain capacitance of the pair per um of width at L = 0.13 um, fF:
/// the drain overlap and the intrinsic Cgd that a PSP .op of the pair gives
const PAIR_CGD_FF_UM: f64 = 0.47;

/// Overlap at the ends of one device, fF; the tables' 2-finger devices hold
/// it once per two fingers, so a device of more fingers has less per um
const OVERLAP_END_FF: f64 = 0.72;

/// Edge that a decoded line's driver must reach, from the gate's saturation current, ns
const LINE_EDGE_NS: f64 = 0.5;

// rppd widths: high-value bias resistors, filter resistors and the load
const NARROW_RPPD_UM: f64 = 0.5;
const FILTER_RPPD_UM: f64 = 2.0;
const LOAD_RPPD_UM: f64 = 4.0;

/// rppd widths the passives are characterised at
pub const RPPD_WIDTHS_UM: [f64; 3] = [NARROW_RPPD_UM, FILTER_RPPD_UM, LOAD_RPPD_UM];

/// Trickle finger as a share of a mirror finger; the replica draws it twice
const TRICKLE_SHARE: f64 = 0.6;

/// Follower current, a fifth of a unit's
const FOLLOWER_SHARE: f64 = 0.2;

/// Core current per branch as a share of the spec's core budget per branch;
/// the converter takes as much again from the same budget
const CORE_SHARE: f64 = 0.45;

/// Lift of the core's source legs at tt, which makes its diode voltage flat, V
const LIFT_V: f64 = 0.3;

/// Margin kept above the tail-VDS limit at the worst corner, V
const TARGET_MARGIN_V: f64 = 0.03;

/// Unit currents tried, as shares of the spec's
const UNIT_SHARES: [f64; 11] = [1.0, 0.95, 0.9, 0.85, 0.8, 0.75, 0.7, 0.65, 0.6, 0.55, 0.5];

/// Least VDS of the master's pair, which must hold the master's tail at the target, V
const MASTER_PAIR_VDS_V: f64 = 0.1;

/// Least VDS of an array pair: saturated at its gm/ID, and inside the tables
const PAIR_VDS_V: f64 = 0.12;

/// Everything the procedure reads
pub struct Inputs<'a> {
    pub spec: &'a VmSpec,
    pub tables: &'a Tables,
    pub corners: &'a [Corner],
    pub passives: &'a [Passives],
    pub wiring: &'a Wiring,
}

/// A figure that missed its limit at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub corner: String,
    pub figure: String,
    pub value: f64,
    pub limit: String,
}

impl std::fmt::Display for Miss {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{}: {} = {:.4} misses {}", self.corner, self.figure, self.value, self.limit)
    }
}

fn round_grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

/// Device of `fingers` fingers, each `finger_um` wide, on the 5 nm grid
fn fingers(finger_um: f64, count: u32, l_um: f64) -> DeviceSize {
    let finger = round_grid(finger_um);
    DeviceSize { w_um: round_grid(finger * count as f64), l_um, fingers: count as i64 }
}

/// Device of about `w_um` in fingers near `finger_um`, none narrower than a contacted finger
fn about(w_um: f64, finger_um: f64, l_um: f64) -> DeviceSize {
    let least = crate::layout::leaf::MIN_FINGER_WIDTH as f64 / 1000.0;
    let count = (w_um / finger_um).round().max(1.0) as u32;
    fingers((w_um / count as f64).max(least), count, l_um)
}

/// Device of about `w_um` in an even count of fingers near `finger_um`, as the array tile draws a pair
fn about_even(w_um: f64, finger_um: f64, l_um: f64) -> DeviceSize {
    let least = crate::layout::leaf::MIN_FINGER_WIDTH as f64 / 1000.0;
    let count = 2 * ((w_um / finger_um / 2.0).round().max(1.0) as u32);
    fingers((w_um / count as f64).max(least), count, l_um)
}

fn mos_corner(process: &str) -> Result<MosCorner, String> {
    MosCorner::parse(&format!("mos_{process}"))
}

/// Curves of both devices at one corner
fn curves<'a>(tables: &'a Tables, corner: &Corner) -> Result<(Curves<'a>, Curves<'a>), String> {
    let mos = mos_corner(&corner.process)?;
    Ok((tables.curves(Device::LvNmos, mos, corner.temp)?, tables.curves(Device::LvPmos, mos, corner.temp)?))
}

fn passives_at<'a>(passives: &'a [Passives], corner: &str) -> Result<&'a Passives, String> {
    passives.iter().find(|p| p.corner == corner).ok_or_else(|| format!("no passives at corner {corner}"))
}

fn resistor(line: &super::passives::RppdLine, ohms: f64) -> Result<Resistor, String> {
    let l_um = round_grid(line.length_for(ohms)?).max(0.5);
    Ok(Resistor { w_um: line.w_um, l_um, ohms: line.ohms(l_um) })
}

fn capacitor(passives: &Passives, farads: f64) -> Capacitor {
    let side = round_grid(passives.cmim.square_side(farads));
    Capacitor { w_um: side, l_um: side, pf: passives.cmim.farads(side, side) * 1e12 }
}

/// Resistor value at another corner, from its drawn size
fn ohms_at(passives: &Passives, r: &Resistor) -> Result<f64, String> {
    Ok(passives.rppd(r.w_um)?.ohms(r.l_um))
}

fn farads_at(passives: &Passives, c: &Capacitor) -> f64 {
    passives.cmim.farads(c.w_um, c.l_um)
}

fn typical<'a>(inputs: &Inputs<'a>) -> Result<&'a Corner, String> {
    inputs.corners.iter().find(|c| c.name == "tt").ok_or_else(|| "the corners have no tt".to_string())
}

/// Unit cell and the scaled stacks for one unit current
fn devices(inputs: &Inputs, unit_ua: f64) -> Result<(UnitSizing, Master, UnitSizing), String> {
    let spec = &inputs.spec.devices;
    let headroom = &inputs.spec.headroom;
    let tt = typical(inputs)?;
    let (nmos, _) = curves(inputs.tables, tt)?;
    let side = unit_ua * 0.5e-6;

    // pair, tail and switch from their gm/ID
    let point = |gm_id: f64, amps: f64, l_um: f64, vds_v: f64, vsb_v: f64| {
        nmos.lookup(&Query { gm_id, id_a: amps, l_um, vds_v, vsb_v })
    };
    let pair = point(spec.pair_gm_id, side, spec.pair_l_um, 0.3, headroom.tail_vds_v + 0.05)?;
    let tail = point(spec.tail_gm_id, 2.0 * side, spec.tail_l_um, headroom.tail_vds_v, 0.0)?;
    let switch = point(spec.switch_gm_id, side, spec.switch_l_um, 0.2, 0.55)?;
    // draw the pair in an even count of fingers and each switch in one, as the array tile needs
    let least = crate::layout::leaf::MIN_FINGER_WIDTH as f64 / 1000.0;
    let unit = UnitSizing {
        tail: about(tail.w_um, spec.finger_um, spec.tail_l_um),
        pair: about_even(pair.w_um, spec.finger_um, spec.pair_l_um),
        switch: fingers(switch.w_um.max(least), 1, spec.switch_l_um),
    };

    // master stack at one unit's current, replica at the spec's share
    let scaled = |size: &DeviceSize, ratio: f64| about(size.w_um * ratio, spec.finger_um, size.l_um);
    let master = Master { tail: unit.tail, pair: scaled(&unit.pair, 2.0) };
    let share = inputs.spec.budget.replica_fraction;
    let replica = UnitSizing {
        tail: scaled(&unit.tail, share),
        pair: scaled(&unit.pair, 2.0 * share),
        switch: scaled(&unit.switch, 2.0 * share),
    };
    Ok((unit, master, replica))
}

/// Corner model of a sizing
fn model<'a>(inputs: &'a Inputs, corner: &Corner, block: &BlockSizing) -> Result<CornerModel<'a>, String> {
    let mos = mos_corner(&corner.process)?;
    let devices = |device| Devices { tables: inputs.tables, device, corner: mos, temp_c: corner.temp };
    let passives = passives_at(inputs.passives, &corner.name)?;
    Ok(CornerModel {
        vdd: corner.vdd,
        nmos: devices(Device::LvNmos),
        pmos: devices(Device::LvPmos),
        rs_ohm: ohms_at(passives, &block.reference.rs)?,
        rt_ohm: ohms_at(passives, &block.reference.rt)?,
        upper_ohm: ohms_at(passives, &block.converter.upper)?,
        lower_ohm: ohms_at(passives, &block.converter.lower)?,
        load_ohm: ohms_at(passives, &block.load)?,
    })
}

/// Bias alone at every corner
fn bias_points(inputs: &Inputs, block: &BlockSizing, unit: &UnitSizing) -> Result<Vec<BiasPoint>, String> {
    inputs
        .corners
        .iter()
        .map(|c| bias::solve(&model(inputs, c, block)?, block, unit).map(|(point, _)| point).map_err(|e| format!("{}: {e}", c.name)))
        .collect()
}

/// Set Rt for the core's lift and Rs for its current, both at tt
fn size_reference(inputs: &Inputs, block: &mut BlockSizing) -> Result<(), String> {
    let tt = typical(inputs)?;
    let line = *passives_at(inputs.passives, "tt")?.rppd(NARROW_RPPD_UM)?;
    let core_amps = core_amps(inputs);
    block.reference.rt = resistor(&line, LIFT_V / core_amps)?;

    // solve Rs = (VGS1 - VGS2) / I at the wanted current; VGS2 moves with Rs
    let mut ohms = 60e3;
    for _ in 0..12 {
        block.reference.rs = resistor(&line, ohms)?;
        let residual = bias::core_residual(&model(inputs, tt, block)?, block, core_amps)?;
        ohms = (ohms + residual / core_amps).max(1e3);
    }
    block.reference.rs = resistor(&line, ohms)?;
    Ok(())
}

/// Set the converter's resistors: its current at tt, and a lower share that keeps the target's floor at every corner
fn size_converter(inputs: &Inputs, block: &mut BlockSizing, unit: &UnitSizing) -> Result<(), String> {
    let line = *passives_at(inputs.passives, "tt")?.rppd(NARROW_RPPD_UM)?;
    let floor = inputs.spec.headroom.tail_vds_v + TARGET_MARGIN_V;
    let mut share = 0.35;
    for _ in 0..4 {
        let points = bias_points(inputs, block, unit)?;
        let tt = &points[inputs.corners.iter().position(|c| c.name == "tt").expect("tt is a corner")];
        let total = (tt.converter_ua / (core_amps(inputs) * 1e6)) * (block.converter.upper.ohms + block.converter.lower.ohms);
        let worst = points.iter().map(|p| p.target_v).fold(f64::INFINITY, f64::min);
        share = (share * floor / worst).min(0.9);
        block.converter.lower = resistor(&line, share * total)?;
        block.converter.upper = resistor(&line, (1.0 - share) * total)?;
    }
    Ok(())
}

fn core_amps(inputs: &Inputs) -> f64 {
    CORE_SHARE * inputs.spec.budget.reference_core_ua * 0.5e-6
}

/// Scale the mirror finger counts to the currents wanted at tt
fn size_mirrors(inputs: &Inputs, block: &mut BlockSizing, unit: &UnitSizing, unit_ua: f64) -> Result<(), String> {
    let tt = typical(inputs)?;
    let replica_ua = unit_ua * inputs.spec.budget.replica_fraction;
    let scale = |count: u32, got: f64, wanted: f64| ((count as f64 * wanted / got).round().max(1.0)) as u32;
    for _ in 0..3 {
        let (point, _) = bias::solve(&model(inputs, tt, block)?, block, unit)?;
        let trickle_ua = point.disabled.replica_trickle_ua;
        let mirrors = &mut block.mirrors;
        mirrors.master_fingers = scale(mirrors.master_fingers, point.unit_ua, unit_ua);
        mirrors.replica_fingers = scale(mirrors.replica_fingers, point.replica_ua - trickle_ua, 2.0 * replica_ua - trickle_ua);
        mirrors.follower_fingers = scale(mirrors.follower_fingers, point.follower_ua, FOLLOWER_SHARE * unit_ua);
    }
    Ok(())
}

/// Largest load that keeps output common mode and switch VDS at every corner
fn size_load(inputs: &Inputs, block: &mut BlockSizing, unit: &UnitSizing) -> Result<(), String> {
    let headroom = &inputs.spec.headroom;
    let line = *passives_at(inputs.passives, "tt")?.rppd(LOAD_RPPD_UM)?;
    for _ in 0..3 {
        let points = bias_points(inputs, block, unit)?;
        let mut ohms_tt = f64::INFINITY;
        for (corner, point) in inputs.corners.iter().zip(&points) {
            let at_corner = ohms_at(passives_at(inputs.passives, &corner.name)?, &block.load)?;
            let switch_source = point.output_cm_v - point.switch_vds_v;
            let drop = (corner.vdd - headroom.output_cm_v).min(corner.vdd - switch_source - headroom.switch_vds_v);
            let allowed = drop / (UNITS_ON_15_15 * point.unit_ua * 0.5e-6);
            ohms_tt = ohms_tt.min(allowed * block.load.ohms / at_corner);
        }
        block.load = resistor(&line, 0.99 * ohms_tt)?;
    }
    Ok(())
}

/// Drivers of the decoded lines, sized for the load of the most significant bit's lines
///
/// Each line of bit 3 takes two switch gates in each of its 8 units and runs
/// across the array like a phase line. Its driver's saturation current at tt
/// must swing the line by half the supply within the line edge; the NOR's two
/// series PMOS are each twice the inverter's.
fn size_logic(inputs: &Inputs, block: &mut BlockSizing, unit: &UnitSizing) -> Result<(), String> {
    let tt = typical(inputs)?;
    let (nmos, pmos) = curves(inputs.tables, tt)?;
    let vdd = tt.vdd;
    let switch_gate = nmos.lookup(&Query {
        gm_id: inputs.spec.devices.switch_gm_id,
        id_a: 1e-6,
        l_um: unit.switch.l_um,
        vds_v: 0.2,
        vsb_v: 0.55,
    })?;
    let load_ff = 16.0 * unit.switch.w_um * switch_gate.cgg_ff / switch_gate.w_um + inputs.wiring.phase.ff;
    let wanted_a = load_ff * 1e-15 * 0.5 * vdd / (LINE_EDGE_NS * 1e-9);
    let per_um = |curves: &Curves, l_um: f64| -> Result<f64, String> { Ok(curves.at_vgs(l_um, 0.5 * vdd, 0.0, vdd)?.id_w_ua_um * 1e-6) };
    let least = crate::layout::leaf::MIN_FINGER_WIDTH as f64 / 1000.0;
    let finger = inputs.spec.devices.finger_um;
    let n_um = (wanted_a / per_um(&nmos, SWITCH_L_UM)?).max(least);
    let p_um = (wanted_a / per_um(&pmos, SWITCH_L_UM)?).max(least);
    let logic = &mut block.logic;
    logic.line_nmos = about(n_um, finger, SWITCH_L_UM);
    logic.line_pmos = about(p_um, finger, SWITCH_L_UM);
    logic.nor_pmos = about(2.0 * p_um, finger, SWITCH_L_UM);
    logic.line_load_ff = load_ff;
    Ok(())
}

/// Body effect on the switch's source transconductance
const SWITCH_BODY_SHARE: f64 = 0.1;

/// Pair drain and output of the stack at one operating point
///
/// The pair drain carries the pair's drain, the sources of its three
/// switches and its wiring; the switch that is on couples it to the output by
/// its source transconductance and its gds. Each output carries the load, two
/// switch drains of every unit and its wiring, and the 15 steering units feed
/// back into it through their switches' gds. The tables' 2-finger switch has
/// the shared middle drain that the drawn unit gives each switch, so its cdd
/// is taken as it is.
struct Stack {
    /// Pair drain voltage over gate voltage of one steering unit
    drain_gain: C64,
    /// Output voltage over gate voltage of the 15 steering units together
    vga: C64,
    output_node_ff: f64,
}

fn node_ff(unit: &UnitSizing, pair: &crate::gmid::Row, switch: &crate::gmid::Row, wiring: &Wiring) -> f64 {
    unit.pair.w_um * pair.cdd_w_ff_um + unit.switch.w_um * (switch.cgg_w_ff_um + 2.0 * switch.cdd_w_ff_um) + wiring.pair_drain.ff
}

fn stack(spec: &VmSpec, unit: &UnitSizing, rows: &bias::UnitRows, load_ohm: f64, wiring: &Wiring, w: f64) -> Stack {
    let re = |x: f64| C64::new(x, 0.0);
    let (pair, switch, side) = (&rows.pair_fs, &rows.switch_fs, rows.side_fs);
    let gm = pair.gm_id_v * side;
    let gm_switch = switch.gm_id_v * side;
    let gds_switch = gm_switch / switch.gm_gds;
    let g_source = gm_switch * (1.0 + SWITCH_BODY_SHARE) + gds_switch;
    let cgd = PAIR_CGD_FF_UM * unit.pair.w_um * 1e-15;

    // output node and the pair drain, solved together
    let output_node_ff = spec.interface.load_ff + 60.0 * unit.switch.w_um * switch.cdd_w_ff_um + wiring.output.ff;
    let y_output = C64::new(1.0 / load_ohm, w * output_node_ff * 1e-15) + re(15.0 * gds_switch);
    let y_drain = C64::new(g_source + gm / pair.gm_gds, w * node_ff(unit, pair, switch, wiring) * 1e-15);
    let feedback = re(15.0 * gds_switch * g_source) / y_output;
    let drain_gain = -(re(gm) - C64::new(0.0, w * cgd)) / (y_drain - feedback);
    let vga = re(15.0 * g_source) * drain_gain / y_output;
    Stack { drain_gain, vga, output_node_ff }
}

/// Gate admittance of one phase: 15 pair gates, each with its Cgd multiplied
/// by the swing at its drain, and the phase line
fn gate_load(unit: &UnitSizing, pair: &crate::gmid::Row, drain_gain: C64, wiring: &Wiring, w: f64) -> C64 {
    let end_ff = OVERLAP_END_FF * (unit.pair.fingers as f64 / 2.0 - 1.0);
    let cgg = (unit.pair.w_um * pair.cgg_w_ff_um - end_ff) * 1e-15;
    let cgd = PAIR_CGD_FF_UM * unit.pair.w_um * 1e-15;
    let per_gate = C64::new(0.0, w * cgg) - C64::new(0.0, w * cgd) * drain_gain;
    C64::new(15.0, 0.0) * per_gate + C64::new(0.0, w * wiring.phase.ff * 1e-15)
}

/// Gain chain at one corner, at the full-scale code
///
/// The I phases drive 15 steering units and the Q phases 15 units dumped
/// into vdd, so the filter sees two loads.
fn predict(inputs: &Inputs, corner: &Corner, block: &BlockSizing, unit: &UnitSizing) -> Result<Prediction, String> {
    let spec = inputs.spec;
    let passives = passives_at(inputs.passives, &corner.name)?;
    let model = model(inputs, corner, block)?;
    let (point, rows) = bias::solve(&model, block, unit)?;
    let f0 = spec.interface.frequency_ghz * 1e9;
    let w = 2.0 * PI * f0;
    let wiring = inputs.wiring;

    // stack of a steering unit and of a dumped one
    let steering = stack(spec, unit, &rows, model.load_ohm, wiring, w);
    let (pair_off, switch_off, side_off) = (&rows.pair_off, &rows.switch_off, rows.side_off);
    let gm_off = pair_off.gm_id_v * side_off;
    let g_off = switch_off.gm_id_v * side_off * (1.0 + SWITCH_BODY_SHARE) + switch_off.gm_id_v * side_off / switch_off.gm_gds;
    let y_off = C64::new(g_off + gm_off / pair_off.gm_gds, w * node_ff(unit, pair_off, switch_off, wiring) * 1e-15);
    let dumped_gain = -(C64::new(gm_off, 0.0) - C64::new(0.0, w * PAIR_CGD_FF_UM * unit.pair.w_um * 1e-15)) / y_off;

    // filter into both loads
    let load_i = gate_load(unit, &rows.pair_fs, steering.drain_gain, wiring, w);
    let load_q = gate_load(unit, pair_off, dumped_gain, wiring, w);
    let filter = Filter {
        coupling_f: farads_at(passives, &block.coupling),
        bias_ohm: ohms_at(passives, &block.bias_resistor)?,
        r_ohm: [ohms_at(passives, &block.polyphase.r[0])?, ohms_at(passives, &block.polyphase.r[1])?],
        c_f: [farads_at(passives, &block.polyphase.c[0]), farads_at(passives, &block.polyphase.c[1])],
        load_f: 0.0,
    };
    let response = ppf::respond_loaded(&filter, f0, [load_i, load_q, load_i, load_q])?;
    let db = |x: f64| 20.0 * x.log10();
    Ok(Prediction {
        corner: corner.name.clone(),
        gate_load_ff: load_i.im / w * 1e15,
        gate_load_off_ff: load_q.im / w * 1e15,
        output_node_ff: steering.output_node_ff,
        filter_db: db(response.i.abs()),
        iq_balance_db: response.balance_db(),
        quadrature_deg: response.quadrature_deg(),
        vga_db: db(steering.vga.abs()),
        gain_fs_db: db(response.i.abs() * steering.vga.abs()),
        bias: point,
    })
}

/// Figures that miss their limits at any corner
pub fn misses(spec: &VmSpec, predictions: &[Prediction]) -> Vec<Miss> {
    let mut found = Vec::new();
    for p in predictions {
        let b = &p.bias;
        let checks = [
            ("gain_fs_db", p.gain_fs_db, p.gain_fs_db >= spec.gain.limit_db, format!(">= {} dB", spec.gain.limit_db)),
            ("tail_vds_v", b.tail_vds_v, b.tail_vds_v >= spec.headroom.tail_vds_v, format!(">= {} V", spec.headroom.tail_vds_v)),
            ("master_pair_vds_v", b.master_pair_vds_v, b.master_pair_vds_v >= MASTER_PAIR_VDS_V, format!(">= {MASTER_PAIR_VDS_V} V")),
            ("replica_tail_vds_v", b.replica_tail_vds_v, b.replica_tail_vds_v >= spec.headroom.tail_vds_v, format!(">= {} V", spec.headroom.tail_vds_v)),
            ("pair_vds_v", b.pair_vds_v, b.pair_vds_v >= PAIR_VDS_V, format!(">= {PAIR_VDS_V} V")),
            ("switch_vds_v", b.switch_vds_v, b.switch_vds_v >= spec.headroom.switch_vds_v, format!(">= {} V", spec.headroom.switch_vds_v)),
            ("output_cm_v", b.output_cm_v, b.output_cm_v >= spec.headroom.output_cm_v - 1e-9, format!(">= {} V", spec.headroom.output_cm_v)),
            ("disabled_ua", b.disabled.total_ua, b.disabled.total_ua <= spec.budget.disabled_ua, format!("<= {} uA", spec.budget.disabled_ua)),
            ("core_ua", b.disabled.core_ua + b.disabled.converter_ua, b.disabled.core_ua + b.disabled.converter_ua <= spec.budget.reference_core_ua, format!("<= {} uA with the converter", spec.budget.reference_core_ua)),
            ("replica_trickle_ua", b.disabled.replica_trickle_ua, b.disabled.replica_trickle_ua <= spec.budget.replica_trickle_ua, format!("<= {} uA", spec.budget.replica_trickle_ua)),
            ("idd_ma", b.idd_ma, b.idd_ma <= spec.budget.supply_ma, format!("<= {} mA", spec.budget.supply_ma)),
            ("gate_bias_droop_v", b.gate_bias_v - b.gate_bias_disabled_v, b.gate_bias_v - b.gate_bias_disabled_v <= spec.budget.gate_bias_droop_v, format!("<= {} V", spec.budget.gate_bias_droop_v)),
        ];
        for (figure, value, met, limit) in checks {
            if !met {
                found.push(Miss { corner: p.corner.clone(), figure: figure.to_string(), value, limit });
            }
        }
    }
    found
}

/// Sizing for one unit current, with its predictions
fn candidate(inputs: &Inputs, unit_ua: f64) -> Result<VmSizing, String> {
    let spec = inputs.spec;
    let tt = passives_at(inputs.passives, "tt")?;
    let (unit, master, replica) = devices(inputs, unit_ua)?;
    let finger = spec.devices.finger_um;

    // reference, mirrors and the rest at first guesses
    let narrow = *tt.rppd(NARROW_RPPD_UM)?;
    let pmos_finger = fingers(finger, 1, PMOS_L_UM);
    let core_ua = CORE_SHARE * spec.budget.reference_core_ua * 0.5;
    let per_finger = |ua: f64| ((ua / core_ua).round().max(1.0)) as u32;
    let trickle_ua = 0.5 * core_ua;
    let f0 = spec.interface.frequency_ghz * 1e9;
    let ppf_farads = spec.polyphase.capacitance_pf * 1e-12;
    let filter_line = *tt.rppd(FILTER_RPPD_UM)?;
    let coupling = capacitor(tt, spec.polyphase.coupling_pf * 1e-12);
    let mut block = BlockSizing {
        replica,
        master,
        reference: Reference {
            diode: fingers(REFERENCE_FINGER_UM, 1, REFERENCE_L_UM),
            mirror: fingers(REFERENCE_FINGER_UM, 4, REFERENCE_L_UM),
            pmos: pmos_finger,
            startup_pull: fingers(STARTUP_FINGER_UM, 1, TRICKLE_L_UM),
            startup_sense: fingers(1.0, 1, SWITCH_L_UM),
            startup_kick: fingers(STARTUP_FINGER_UM, 1, PMOS_L_UM),
            rs: resistor(&narrow, 60e3)?,
            rt: resistor(&narrow, 200e3)?,
        },
        converter: Converter {
            pair: fingers(finger, 1, PMOS_L_UM),
            load: fingers(finger, 1, TRICKLE_L_UM),
            tail: fingers(1.0, 1, TRICKLE_L_UM),
            upper: resistor(&narrow, 0.65 * 0.75 / (core_ua * 1e-6))?,
            lower: resistor(&narrow, 0.35 * 0.75 / (core_ua * 1e-6))?,
            compensation: capacitor(tt, 1e-12),
        },
        mirrors: Mirrors {
            finger: pmos_finger,
            trickle: fingers(TRICKLE_SHARE * finger, 1, TRICKLE_L_UM),
            master_fingers: per_finger(unit_ua),
            replica_fingers: per_finger(unit_ua * spec.budget.replica_fraction - trickle_ua),
            follower_fingers: per_finger(FOLLOWER_SHARE * unit_ua),
            master_switch: fingers(finger, 10, SWITCH_L_UM),
            switch: fingers(finger, 2, SWITCH_L_UM),
        },
        amplifier: Amplifier {
            pair: pmos_finger,
            load: fingers(1.0, 1, TRICKLE_L_UM),
            compensation: capacitor(tt, 0.15e-12),
        },
        follower: fingers(finger, 2, SWITCH_L_UM),
        logic: Logic {
            nmos: fingers(1.0, 1, SWITCH_L_UM),
            pmos: fingers(finger, 1, SWITCH_L_UM),
            pulldown: fingers(1.0, 1, SWITCH_L_UM),
            line_nmos: fingers(1.0, 1, SWITCH_L_UM),
            line_pmos: fingers(finger, 1, SWITCH_L_UM),
            nor_pmos: fingers(finger, 2, SWITCH_L_UM),
            line_load_ff: 0.0,
        },
        load: resistor(tt.rppd(LOAD_RPPD_UM)?, 300.0)?,
        polyphase: Polyphase {
            r: [
                resistor(&filter_line, 1.0 / (2.0 * PI * spec.polyphase.stagger[0] * f0 * ppf_farads))?,
                resistor(&filter_line, 1.0 / (2.0 * PI * spec.polyphase.stagger[1] * f0 * ppf_farads))?,
            ],
            c: [capacitor(tt, ppf_farads), capacitor(tt, ppf_farads)],
        },
        coupling,
        bias_resistor: resistor(&narrow, spec.polyphase.bias_time_ns * 1e-9 / (coupling.pf * 1e-12))?,
        states: states::best_table(spec.gain.phase_rms_limit_deg, spec.gain.gain_rms_limit_db),
        layout: spec.layout.clone(),
        grid: super::wiring::Grid { active_rows: crate::blocks::vm::ARRAY_ROWS, active_columns: crate::blocks::vm::ARRAY_COLUMNS },
        wiring: inputs.wiring.clone(),
        corners: Vec::new(),
        ac_check: Vec::new(),
        wiring_compare: None,
    };

    // fix the reference, the converter, the mirror fingers, then the load
    size_reference(inputs, &mut block)?;
    size_converter(inputs, &mut block, &unit)?;
    size_mirrors(inputs, &mut block, &unit, unit_ua)?;
    size_load(inputs, &mut block, &unit)?;
    size_logic(inputs, &mut block, &unit)?;

    // predict every corner
    block.corners = inputs.corners.iter().map(|c| predict(inputs, c, &block, &unit).map_err(|e| format!("{}: {e}", c.name))).collect::<Result<_, _>>()?;
    Ok(VmSizing { kit: KIT.to_string(), unit, block: Some(block) })
}

/// Outcome of the procedure: the chosen sizing, or the best one's misses
pub enum Outcome {
    Sized(VmSizing),
    Refused { best: Box<VmSizing>, misses: Vec<Miss> },
}

fn worst_gain(sizing: &VmSizing) -> f64 {
    sizing.block.as_ref().map(|b| b.corners.iter().map(|p| p.gain_fs_db).fold(f64::INFINITY, f64::min)).unwrap_or(f64::NEG_INFINITY)
}

/// Figure of a miss that the search's .ac holds instead of the model
pub const GAIN_FIGURE: &str = "gain_fs_db";

/// Rank of a sizing: one that meets every figure, then one that misses gain_fs
/// alone, which the search's .ac decides, then the more gain at the worst corner
fn preference(misses: &[Miss], worst_gain_db: f64) -> (bool, bool, f64) {
    (misses.is_empty(), misses.iter().all(|m| m.figure == GAIN_FIGURE), worst_gain_db)
}

/// Try each unit current and keep the one with the most gain at its worst corner
pub fn size(inputs: &Inputs, progress: &mut dyn FnMut(&str)) -> Result<Outcome, String> {
    let mut best: Option<(VmSizing, Vec<Miss>)> = None;
    for share in UNIT_SHARES {
        let unit_ua = share * inputs.spec.budget.unit_current_ua;
        let sizing = match candidate(inputs, unit_ua) {
            Ok(sizing) => sizing,
            Err(e) => {
                progress(&format!("unit current {unit_ua:.1} uA: not sized ({e})"));
                continue;
            }
        };
        let missed = misses(inputs.spec, &sizing.block()?.corners);
        progress(&format!("unit current {unit_ua:.1} uA: worst gain_fs {:.2} dB, {} figures miss", worst_gain(&sizing), missed.len()));
        let better = match &best {
            None => true,
            Some((kept, kept_misses)) => preference(&missed, worst_gain(&sizing)) > preference(kept_misses, worst_gain(kept)),
        };
        if better {
            best = Some((sizing, missed));
        }
    }
    match best {
        None => Err("no unit current could be sized".to_string()),
        Some((sizing, missed)) if missed.is_empty() => Ok(Outcome::Sized(sizing)),
        Some((sizing, missed)) => Ok(Outcome::Refused { best: Box::new(sizing), misses: missed }),
    }
}

/// Table of the predicted figures, one column per corner
pub fn report(spec: &VmSpec, sizing: &VmSizing) -> Result<String, String> {
    use std::fmt::Write;
    let block = sizing.block()?;
    let corners = &block.corners;
    let mut out = String::new();
    write!(out, "{:<28}", "figure").unwrap();
    for p in corners {
        write!(out, "{:>10}", p.corner).unwrap();
    }
    out.push('\n');
    let aim = spec.gain.limit_db + spec.gain.margin_db;
    let rows: Vec<(&str, Box<dyn Fn(&Prediction) -> f64>)> = vec![
        ("filter gain dB", Box::new(|p| p.filter_db)),
        ("VGA gain dB", Box::new(|p| p.vga_db)),
        ("gain_fs dB", Box::new(|p| p.gain_fs_db)),
        ("gain_fs above aim dB", Box::new(move |p| p.gain_fs_db - aim)),
        ("I/Q balance dB", Box::new(|p| p.iq_balance_db)),
        ("I/Q quadrature deg", Box::new(|p| p.quadrature_deg)),
        ("reference core uA", Box::new(|p| p.bias.reference_ua)),
        ("converter uA", Box::new(|p| p.bias.converter_ua)),
        ("tail-VDS target V", Box::new(|p| p.bias.target_v)),
        ("gate bias V", Box::new(|p| p.bias.gate_bias_v)),
        ("gate bias disabled V", Box::new(|p| p.bias.gate_bias_disabled_v)),
        ("gate bias droop V", Box::new(|p| p.bias.gate_bias_v - p.bias.gate_bias_disabled_v)),
        ("tail line V", Box::new(|p| p.bias.tail_line_v)),
        ("master pair VDS V", Box::new(|p| p.bias.master_pair_vds_v)),
        ("unit current uA", Box::new(|p| p.bias.unit_ua)),
        ("replica current uA", Box::new(|p| p.bias.replica_ua)),
        ("LSB pair gm mS", Box::new(|p| p.bias.gm_lsb_ms)),
        ("tail VDS V (15,15)", Box::new(|p| p.bias.tail_vds_v)),
        ("pair VDS V (15,15)", Box::new(|p| p.bias.pair_vds_v)),
        ("switch VDS V (15,15)", Box::new(|p| p.bias.switch_vds_v)),
        ("output CM V (15,15)", Box::new(|p| p.bias.output_cm_v)),
        ("output CM V (full scale)", Box::new(|p| p.bias.output_cm_fs_v)),
        ("output node fF", Box::new(|p| p.output_node_ff)),
        ("gate load fF (on)", Box::new(|p| p.gate_load_ff)),
        ("gate load fF (to vdd)", Box::new(|p| p.gate_load_off_ff)),
        ("supply mA", Box::new(|p| p.bias.idd_ma)),
        ("disabled: core uA", Box::new(|p| p.bias.disabled.core_ua)),
        ("disabled: converter uA", Box::new(|p| p.bias.disabled.converter_ua)),
        ("disabled: start-up uA", Box::new(|p| p.bias.disabled.startup_ua)),
        ("disabled: replica uA", Box::new(|p| p.bias.disabled.replica_trickle_ua)),
        ("disabled: follower uA", Box::new(|p| p.bias.disabled.follower_trickle_ua)),
        ("disabled: amplifier uA", Box::new(|p| p.bias.disabled.amplifier_ua)),
        ("disabled: tail leakage uA", Box::new(|p| p.bias.disabled.tail_leakage_ua)),
        ("disabled: switch leakage uA", Box::new(|p| p.bias.disabled.switch_leakage_ua)),
        ("disabled: logic leakage uA", Box::new(|p| p.bias.disabled.logic_leakage_ua)),
        ("disabled total uA", Box::new(|p| p.bias.disabled.total_ua)),
    ];
    for (name, figure) in rows {
        write!(out, "{name:<28}").unwrap();
        for p in corners {
            write!(out, "{:>10.3}", figure(p)).unwrap();
        }
        out.push('\n');
    }
    let (worst, corner) = corners
        .iter()
        .map(|p| (p.gain_fs_db - spec.gain.limit_db, p.corner.as_str()))
        .fold((f64::INFINITY, ""), |a, b| if b.0 < a.0 { b } else { a });
    writeln!(out, "gain margin {worst:.2} dB over the {} dB limit at {corner}, against an aim of {} dB", spec.gain.limit_db, spec.gain.margin_db).unwrap();
    let table = &block.states;
    writeln!(out, "state table: radius {:.3}, ideal RMS errors {:.3} deg and {:.3} dB", table.radius, table.phase_rms_deg, table.gain_rms_db).unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::{GAIN_FIGURE, Miss, preference};

    fn miss(figure: &str) -> Miss {
        Miss { corner: "ss_hot".to_string(), figure: figure.to_string(), value: 0.0, limit: String::new() }
    }

    #[test]
    fn a_miss_of_gain_alone_outranks_more_gain_with_another_miss() {
        let gain_only = vec![miss(GAIN_FIGURE)];
        let gain_and_supply = vec![miss(GAIN_FIGURE), miss("idd_ma")];

        // check both orders of the two candidates
        for (first, second) in [(&gain_only, &gain_and_supply), (&gain_and_supply, &gain_only)] {
            let (a, b) = (preference(first, -3.2), preference(second, -3.1));
            let kept = if b > a { second } else { first };
            println!("{first:?} at -3.2 dB against {second:?} at -3.1 dB: keeps {} misses", kept.len());
        }
        assert!(preference(&gain_only, -3.3) > preference(&gain_and_supply, -3.1));
        assert!(preference(&[], -2.9) > preference(&gain_only, -2.0));
        assert!(preference(&gain_only, -3.05) > preference(&gain_only, -3.15));
        assert!(preference(&gain_and_supply, -3.05) > preference(&gain_and_supply, -3.15));
    }
}
