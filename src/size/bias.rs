// Bias chain of the phase shifter, from the tables

// The model follows the circuit that blocks::vm draws: a constant-gm core
// whose source legs carry the tail-VDS target, PMOS mirrors of 2 um fingers,
// a master stack whose top drives the tail line, and a 1/8 replica whose loop
// holds its tail VDS at the target by setting the pair gate bias.
// Each device is looked up at its own VDS and VSB, and node voltages that
// depend on each other are found by a few fixed-point passes.

use super::vm::{BlockSizing, DeviceSize, UnitSizing};
use crate::gmid::lookup::{Blend, Tables};
use crate::gmid::{Corner, Device, Row};
use serde::{Deserialize, Serialize};

/// Fixed-point passes over node voltages that depend on each other
const PASSES: usize = 8;

// VDS range of the tables
const VDS_MIN: f64 = 0.1;
const VDS_MAX: f64 = 1.2;

/// Units of the array and the units that steer to the outputs at each code
pub const UNITS: f64 = 30.0;
pub const UNITS_ON_15_15: f64 = 30.0;
pub const UNITS_ON_FULL_SCALE: f64 = 15.0;

/// Small inverters (enable and both signs), and the gates that drive a decoded line
const SMALL_INVERTERS: f64 = 3.0;
const LINE_GATES: f64 = 24.0;

/// Tables of one device type at one corner, read at each device's finger width
#[derive(Clone, Copy)]
pub struct Devices<'a> {
    pub tables: &'a Tables,
    pub device: Device,
    pub corner: Corner,
    pub temp_c: f64,
}

impl Devices<'_> {
    pub fn curves(&self, size: &DeviceSize) -> Result<Blend<'_>, String> {
        self.tables.blend(self.device, self.corner, self.temp_c, size.w_um / size.fingers as f64)
    }
}

/// Devices of one corner and the resistor values there
pub struct CornerModel<'a> {
    pub vdd: f64,
    pub nmos: Devices<'a>,
    pub pmos: Devices<'a>,
    pub rs_ohm: f64,
    pub rt_ohm: f64,
    pub upper_ohm: f64,
    pub lower_ohm: f64,
    pub load_ohm: f64,
}

/// Supply current with `en` low, by part
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Disabled {
    pub core_ua: f64,
    pub converter_ua: f64,
    pub startup_ua: f64,
    pub replica_trickle_ua: f64,
    pub follower_trickle_ua: f64,
    pub amplifier_ua: f64,
    pub tail_leakage_ua: f64,
    pub switch_leakage_ua: f64,
    pub logic_leakage_ua: f64,
    pub total_ua: f64,
}

/// Operating point of the block at one corner
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasPoint {
    pub reference_ua: f64,
    pub converter_ua: f64,
    pub target_v: f64,
    pub gate_bias_v: f64,
    pub gate_bias_disabled_v: f64,
    pub tail_line_v: f64,
    pub master_ua: f64,
    pub master_pair_vds_v: f64,
    pub unit_ua: f64,
    pub replica_ua: f64,
    pub replica_tail_vds_v: f64,
    pub tail_vds_v: f64,
    pub pair_vds_v: f64,
    pub switch_vds_v: f64,
    pub pair_vds_fs_v: f64,
    pub switch_vds_fs_v: f64,
    pub output_cm_v: f64,
    pub output_cm_fs_v: f64,
    pub gm_lsb_ms: f64,
    pub follower_ua: f64,
    pub amplifier_ua: f64,
    pub idd_ma: f64,
    pub disabled: Disabled,
}

/// Currents and pair drain of the replica
struct Replica {
    fed: f64,
    amps: f64,
    pair_drain: f64,
}

/// Node voltages of one array unit
struct UnitPoint {
    side: f64,
    output_cm: f64,
    source: f64,
    pair_drain: f64,
    pair: Row,
    switch: Row,
}

/// Pair and switch rows at the unit's operating point, for the gain chain
pub struct UnitRows {
    pub pair: Row,
    pub switch: Row,
    /// Pair of a unit whose current goes to vdd
    pub pair_off: Row,
    /// Pair, switch and side current of a steering unit at the full-scale code
    pub pair_fs: Row,
    pub switch_fs: Row,
    pub side_fs: f64,
    /// Switch and side current of a unit whose current goes to vdd
    pub switch_off: Row,
    pub side_off: f64,
}

fn clamp_vds(v: f64) -> f64 {
    v.clamp(VDS_MIN, VDS_MAX)
}

/// VGS of a device carrying `amps` at its VDS and VSB
fn vgs_for(devices: Devices, size: &DeviceSize, vds: f64, vsb: f64, amps: f64) -> Result<Row, String> {
    devices.curves(size)?.vgs_for_density(size.l_um, clamp_vds(vds), vsb, amps * 1e6 / size.w_um)
}

/// Current of a device at its VGS, VDS and VSB
fn current(devices: Devices, size: &DeviceSize, vds: f64, vsb: f64, vgs: f64) -> Result<f64, String> {
    Ok(devices.curves(size)?.at_vgs(size.l_um, clamp_vds(vds), vsb, vgs)?.id_w_ua_um * size.w_um * 1e-6)
}

/// Drop across a device in triode, scaled from its current at the table's least VDS
fn triode_drop(devices: Devices, size: &DeviceSize, vsb: f64, vgs: f64, amps: f64) -> Result<f64, String> {
    let at_least = current(devices, size, VDS_MIN, vsb, vgs)?;
    Ok((amps / at_least * VDS_MIN).min(VDS_MIN))
}

/// Leakage of an off device at VGS = 0
fn leakage(devices: Devices, size: &DeviceSize, vds: f64) -> Result<f64, String> {
    current(devices, size, vds, 0.0, 0.0)
}

/// Diode-connected device: VGS where VDS equals VGS
fn diode(devices: Devices, size: &DeviceSize, vsb: f64, amps: f64) -> Result<f64, String> {
    let mut v = 0.5;
    for _ in 0..PASSES {
        v = vgs_for(devices, size, v, vsb, amps)?.vgs_v;
    }
    Ok(v)
}

/// Constant-gm core at one current
struct CoreState {
    target_v: f64,
    diode_amps: f64,
    vgs_diode: f64,
    vsg: f64,
    residual: f64,
}

/// Core at a current `amps` in its mirror leg
///
/// The two legs do not carry equal currents: the mirror leg's PMOS diode also
/// carries the start-up kick's leakage, and the diode leg's PMOS copies it at
/// a larger VSD. Through Rt a few percent of leg current is several mV of the
/// core's balance.
fn core_state(model: &CornerModel, block: &BlockSizing, amps: f64) -> Result<CoreState, String> {
    let reference = &block.reference;
    let kick = leakage(model.nmos, &reference.startup_kick, model.vdd - 0.4)?;
    let vsg = diode(model.pmos, &reference.pmos, 0.0, amps + kick)?;
    let copied = current(model.pmos, &reference.pmos, vsg, 0.0, vsg)?;

    // diode leg at the PMOS copy's own VSD
    let mut diode_amps = amps;
    let mut vgs_diode = diode(model.nmos, &reference.diode, amps * model.rt_ohm, amps)?;
    for _ in 0..PASSES {
        let vsd = model.vdd - diode_amps * model.rt_ohm - vgs_diode;
        diode_amps = (amps + kick) * current(model.pmos, &reference.pmos, vsd, 0.0, vsg)? / copied;
        vgs_diode = diode(model.nmos, &reference.diode, diode_amps * model.rt_ohm, diode_amps)?;
    }
    let target_v = diode_amps * model.rt_ohm;
    let source = amps * (model.rs_ohm + model.rt_ohm);
    let vgs_mirror = vgs_for(model.nmos, &reference.mirror, model.vdd - vsg - source, source, amps)?.vgs_v;
    Ok(CoreState { target_v, diode_amps, vgs_diode, vsg, residual: vgs_diode + target_v - vgs_mirror - source })
}

/// Core current: the root of VGS1 - VGS2 - I Rs, bisected in ln I
fn core_current(model: &CornerModel, block: &BlockSizing) -> Result<f64, String> {
    // keep the mirror leg's source inside the tables' VSB range
    let ceiling = 2e-5_f64.min(0.58 / (model.rs_ohm + model.rt_ohm));
    let (mut low, mut high) = (2e-7_f64.ln(), ceiling.ln());
    let residual = |ln_amps: f64| core_state(model, block, ln_amps.exp()).map(|s| s.residual);
    if residual(low)? <= 0.0 || residual(high)? >= 0.0 {
        return Err(format!("the reference core has no operating point between 0.2 uA and {:.3} uA", ceiling * 1e6));
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if residual(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((0.5 * (low + high)).exp())
}

/// VGS1 - VGS2 - I Rs of the core at a given current; zero at its operating point
pub fn core_residual(model: &CornerModel, block: &BlockSizing, amps: f64) -> Result<f64, String> {
    core_state(model, block, amps).map(|s| s.residual).map_err(|e| format!("reference core: {e}"))
}

/// Current of `fingers` mirror fingers at a VSD
fn mirror(model: &CornerModel, finger: &DeviceSize, fingers: u32, vsg: f64, vsd: f64) -> Result<f64, String> {
    Ok(fingers as f64 * current(model.pmos, finger, vsd, 0.0, vsg)?)
}

/// Operating point at one corner, and the unit's rows for the gain chain
pub fn solve(model: &CornerModel, block: &BlockSizing, unit: &UnitSizing) -> Result<(BiasPoint, UnitRows), String> {
    let mirrors = &block.mirrors;
    let vdd = model.vdd;

    // reference core
    let core_amps = core_current(model, block).map_err(|e| format!("reference core: {e}"))?;
    let core = core_state(model, block, core_amps).map_err(|e| format!("reference core: {e}"))?;
    let legs = core_amps + core.diode_amps;
    let lift = core.target_v;
    let diode_gate = lift + core.vgs_diode;

    // converter: the diode voltage across both resistors, copied on x3
    let converter_amps = diode_gate / (model.upper_ohm + model.lower_ohm);
    let target = diode_gate * model.lower_ohm / (model.upper_ohm + model.lower_ohm);
    let vsg = vgs_for(model.pmos, &block.mirrors.finger, vdd - diode_gate, 0.0, converter_amps)
        .map_err(|e| format!("converter: {e}"))?
        .vgs_v;
    let converter_bias = mirror(model, &block.mirrors.trickle, 1, core.vsg, vdd - 0.45)?;

    // tail-line master: the pair's drain feeds the tail gate, pair source at the target
    let master_stack = || -> Result<(f64, f64, f64), String> {
        let mut amps = mirror(model, &mirrors.finger, mirrors.master_fingers, vsg, 0.6)?;
        let mut top = 0.5;
        for _ in 0..PASSES {
            top = vgs_for(model.nmos, &block.master.tail, target, 0.0, amps)?.vgs_v;
            let enable_drop = triode_drop(model.pmos, &mirrors.master_switch, 0.0, top, amps)?;
            amps = mirror(model, &mirrors.finger, mirrors.master_fingers, vsg, vdd - top - enable_drop)?;
        }
        Ok((amps, top, top - target))
    };
    let (master, tail_line, master_pair_vds) = master_stack().map_err(|e| format!("master: {e}"))?;

    // replica: its diode's current, copied into the stack at VDS = target
    let replica_point = |trickle_only: bool| -> Result<Replica, String> {
        let mut fed = mirror(model, &mirrors.trickle, 1, vsg, 0.6)?;
        let mut gate = 0.4;
        for _ in 0..PASSES {
            gate = diode(model.nmos, &block.replica.tail, 0.0, fed)?;
            let trickle = mirror(model, &mirrors.trickle, 1, vsg, vdd - gate)?;
            let gated = if trickle_only {
                0.0
            } else {
                let drop = triode_drop(model.pmos, &mirrors.switch, 0.0, gate, fed)?;
                mirror(model, &mirrors.finger, mirrors.replica_fingers, vsg, vdd - gate - drop)?
            };
            fed = trickle + gated;
        }
        let amps = current(model.nmos, &block.replica.tail, target, 0.0, gate)?;

        // switch as a diode to vdd, its source on the pair's drain
        let mut switch_vgs = 0.5;
        for _ in 0..PASSES {
            switch_vgs = vgs_for(model.nmos, &block.replica.switch, switch_vgs, vdd - switch_vgs, amps)?.vgs_v;
        }
        Ok(Replica { fed, amps, pair_drain: vdd - switch_vgs })
    };
    let replica = replica_point(false).map_err(|e| format!("replica: {e}"))?;
    let trickle = replica_point(true).map_err(|e| format!("replica trickle: {e}"))?;

    // gate bias: target plus the replica pair's VGS
    let pair_vgs = |r: &Replica| -> Result<f64, String> {
        Ok(vgs_for(model.nmos, &block.replica.pair, r.pair_drain - target, target, r.amps)?.vgs_v)
    };
    let gate_bias = target + pair_vgs(&replica).map_err(|e| format!("replica pair: {e}"))?;
    let gate_bias_disabled = target + pair_vgs(&trickle).map_err(|e| format!("replica pair disabled: {e}"))?;

    // array unit with its switch drain at an output carrying `units_on`
    // units, or at vdd when it has none
    let unit_point = |units_on: Option<f64>| -> Result<UnitPoint, String> {
        let (mut source, mut pair_drain) = (target, 0.55);
        let mut side = master * unit.tail.w_um / block.master.tail.w_um / 2.0;
        let mut pair = vgs_for(model.nmos, &unit.pair, 0.3, target, side)?;
        let mut switch = vgs_for(model.nmos, &unit.switch, 0.2, 0.55, side)?;
        let mut output_cm = vdd;
        for _ in 0..PASSES {
            side = current(model.nmos, &unit.tail, source, 0.0, tail_line)? / 2.0;
            output_cm = vdd - model.load_ohm * units_on.unwrap_or(UNITS_ON_15_15) * side;
            let switch_drain = if units_on.is_some() { output_cm } else { vdd };
            switch = vgs_for(model.nmos, &unit.switch, switch_drain - pair_drain, pair_drain, side)?;
            pair_drain = vdd - switch.vgs_v;
            pair = vgs_for(model.nmos, &unit.pair, pair_drain - source, source, side)?;
            source = gate_bias - pair.vgs_v;
        }
        Ok(UnitPoint { side, output_cm, source, pair_drain, pair, switch })
    };
    let on = unit_point(Some(UNITS_ON_15_15)).map_err(|e| format!("array unit: {e}"))?;
    let full_scale = unit_point(Some(UNITS_ON_FULL_SCALE)).map_err(|e| format!("array unit at full scale: {e}"))?;
    let off = unit_point(None).map_err(|e| format!("array unit steered to vdd: {e}"))?;
    let (side, output_cm, source, pair_drain, pair, switch) = (on.side, on.output_cm, on.source, on.pair_drain, on.pair, on.switch);
    let unit_amps = 2.0 * side;
    let output_cm_fs = vdd - model.load_ohm * UNITS_ON_FULL_SCALE * side;

    // follower and error amplifier
    let follower = mirror(model, &mirrors.finger, mirrors.follower_fingers, vsg, vdd - gate_bias)?
        + mirror(model, &mirrors.trickle, 1, vsg, vdd - gate_bias)?;
    let amplifier = mirror(model, &mirrors.trickle, 1, vsg, vdd - target - 0.5)?;

    // enabled supply current
    let converter = converter_amps + 2.0 * converter_bias;
    let idd = legs + converter + master + UNITS * unit_amps + replica.fed + replica.amps + follower + amplifier;

    // disabled supply current
    let reference = &block.reference;
    let startup = current(model.pmos, &reference.startup_pull, vdd, 0.0, vdd - diode_gate)?;
    let follower_trickle = mirror(model, &mirrors.trickle, 1, vsg, vdd - gate_bias_disabled)?;
    let tail_leakage = UNITS * leakage(model.nmos, &unit.tail, target.max(0.1))?;
    let trickle_gate = diode(model.nmos, &block.replica.tail, 0.0, trickle.fed)?;
    let switch_leakage = leakage(model.pmos, &mirrors.master_switch, vdd)?
        + leakage(model.pmos, &mirrors.switch, vdd - trickle_gate)?
        + leakage(model.pmos, &mirrors.switch, vdd - gate_bias_disabled)?;
    let logic = &block.logic;
    let logic_leakage = SMALL_INVERTERS * leakage(model.nmos, &logic.nmos, vdd)?.max(leakage(model.pmos, &logic.pmos, vdd)?)
        + LINE_GATES * (2.0 * leakage(model.nmos, &logic.line_nmos, vdd)?).max(leakage(model.pmos, &logic.line_pmos, vdd)?);
    let disabled = Disabled {
        core_ua: legs * 1e6,
        converter_ua: converter * 1e6,
        startup_ua: startup * 1e6,
        replica_trickle_ua: (trickle.fed + trickle.amps) * 1e6,
        follower_trickle_ua: follower_trickle * 1e6,
        amplifier_ua: amplifier * 1e6,
        tail_leakage_ua: tail_leakage * 1e6,
        switch_leakage_ua: switch_leakage * 1e6,
        logic_leakage_ua: logic_leakage * 1e6,
        total_ua: (legs + converter + startup + trickle.fed + trickle.amps + follower_trickle + amplifier + tail_leakage + switch_leakage + logic_leakage) * 1e6,
    };

    let point = BiasPoint {
        reference_ua: core.diode_amps * 1e6,
        converter_ua: converter_amps * 1e6,
        target_v: target,
        gate_bias_v: gate_bias,
        gate_bias_disabled_v: gate_bias_disabled,
        tail_line_v: tail_line,
        master_ua: master * 1e6,
        master_pair_vds_v: master_pair_vds,
        unit_ua: unit_amps * 1e6,
        replica_ua: (replica.fed + replica.amps) * 1e6,
        replica_tail_vds_v: target,
        tail_vds_v: source,
        pair_vds_v: pair_drain - source,
        switch_vds_v: output_cm - pair_drain,
        pair_vds_fs_v: full_scale.pair_drain - full_scale.source,
        switch_vds_fs_v: full_scale.output_cm - full_scale.pair_drain,
        output_cm_v: output_cm,
        output_cm_fs_v: output_cm_fs,
        gm_lsb_ms: pair.gm_id_v * side * 1e3,
        follower_ua: follower * 1e6,
        amplifier_ua: amplifier * 1e6,
        idd_ma: idd * 1e3,
        disabled,
    };
    let rows = UnitRows {
        pair,
        switch,
        pair_off: off.pair,
        pair_fs: full_scale.pair,
        switch_fs: full_scale.switch,
        side_fs: full_scale.side,
        switch_off: off.switch,
        side_off: off.side,
    };
    Ok((point, rows))
}
