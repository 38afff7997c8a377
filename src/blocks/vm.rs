// Phase shifter cells

use crate::place::{Direction, Instance, Part, Placement, Port};
use std::collections::BTreeMap;
use crate::size::vm::{Capacitor, DeviceSize, Logic, Resistor, VmSizing};

/// The unit tile, the dummy tile and the array, drawn from the sizing
pub fn array_cells(sizing: &VmSizing) -> Result<super::vm_array::ArrayCells, String> {
    let parts = sizing.unit_devices()?;
    super::vm_array::array(&parts, &sizing.block()?.grid)
}

/// The whole block and every cell placed under it, by name
pub fn block_cells(sizing: &VmSizing) -> Result<(Placement, BTreeMap<String, Placement>), String> {
    let drawn = array_cells(sizing)?;
    let cells = [drawn.unit, drawn.dummy, drawn.array].into_iter().map(|c| (c.cell.clone(), c)).collect();
    Ok((block(sizing)?, cells))
}

/// Ports of the whole block, in netlist order
pub const BLOCK_PORTS: [(&str, Direction); 17] = [
    ("inp", Direction::Input),
    ("inn", Direction::Input),
    ("outp", Direction::Output),
    ("outn", Direction::Output),
    ("en", Direction::Input),
    ("si", Direction::Input),
    ("sq", Direction::Input),
    ("i3", Direction::Input),
    ("i2", Direction::Input),
    ("i1", Direction::Input),
    ("i0", Direction::Input),
    ("q3", Direction::Input),
    ("q2", Direction::Input),
    ("q1", Direction::Input),
    ("q0", Direction::Input),
    ("vdd", Direction::Power),
    ("vss", Direction::Ground),
];

/// Rows and columns of the active array, inside one ring of dummy tiles
pub const ARRAY_ROWS: usize = 4;
pub const ARRAY_COLUMNS: usize = 8;

fn nanometres(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn mos(size: &DeviceSize) -> (i64, i64, i64) {
    (nanometres(size.w_um), nanometres(size.l_um), size.fingers)
}

/// Instances of the block, in the order the netlist lists them
struct Parts {
    list: Vec<Instance>,
}

impl Parts {
    fn add(&mut self, name: &str, part: Part, nets: &[&str]) {
        self.list.push(Instance { name: name.to_string(), part, nets: nets.iter().map(|n| n.to_string()).collect(), slot: None, at: None });
    }

    fn nmos(&mut self, name: &str, size: &DeviceSize, d: &str, g: &str, s: &str) {
        let (w, l, fingers) = mos(size);
        self.add(name, Part::Nmos { w, l, fingers }, &[d, g, s, "vss"]);
    }

    fn pmos(&mut self, name: &str, size: &DeviceSize, d: &str, g: &str, s: &str, b: &str) {
        let (w, l, fingers) = mos(size);
        self.add(name, Part::Pmos { w, l, fingers }, &[d, g, s, b]);
    }

    /// PMOS of `count` fingers of one mirror finger
    fn mirror(&mut self, name: &str, finger: &DeviceSize, count: u32, d: &str, g: &str, s: &str) {
        let (w, l, _) = mos(finger);
        self.add(name, Part::Pmos { w: w * count as i64, l, fingers: count as i64 }, &[d, g, s, "vdd"]);
    }

    fn rppd(&mut self, name: &str, r: &Resistor, a: &str, b: &str) {
        self.add(name, Part::Rppd { w: nanometres(r.w_um), l: nanometres(r.l_um) }, &[a, b, "vss"]);
    }

    fn cmim(&mut self, name: &str, c: &Capacitor, top: &str, bottom: &str) {
        self.add(name, Part::Cmim { w: nanometres(c.w_um), l: nanometres(c.l_um) }, &[top, bottom]);
    }

    fn inverter(&mut self, name: &str, logic: &Logic, input: &str, output: &str) {
        self.pmos(&format!("{name}_p"), &logic.pmos, output, input, "vdd", "vdd");
        self.nmos(&format!("{name}_n"), &logic.nmos, output, input, "vss");
    }

    /// Inverter that drives a decoded line
    fn line_inverter(&mut self, name: &str, logic: &Logic, input: &str, output: &str) {
        self.pmos(&format!("{name}_p"), &logic.line_pmos, output, input, "vdd", "vdd");
        self.nmos(&format!("{name}_n"), &logic.line_nmos, output, input, "vss");
    }

    /// Two-input NOR that drives a decoded line: series PMOS, parallel NMOS
    fn line_nor(&mut self, name: &str, logic: &Logic, a: &str, b: &str, output: &str) {
        let inner = format!("{name}_m");
        self.pmos(&format!("{name}_pa"), &logic.nor_pmos, &inner, a, "vdd", "vdd");
        self.pmos(&format!("{name}_pb"), &logic.nor_pmos, output, b, &inner, "vdd");
        self.nmos(&format!("{name}_na"), &logic.line_nmos, output, a, "vss");
        self.nmos(&format!("{name}_nb"), &logic.line_nmos, output, b, "vss");
    }
}

/// The whole phase shifter as instances and nets, from a full sizing
///
/// The polyphase filter's output k takes a resistor from input k and a
/// capacitor from input k - 1. The array's ports carry the same net names as
/// the block's, so its I units take phases 0 and 180 and its Q units 90 and 270.
pub fn block(sizing: &VmSizing) -> Result<Placement, String> {
    let b = sizing.block()?;
    let m = &b.mirrors;
    let mut parts = Parts { list: Vec::new() };

    // the array, with its ports in order
    let array_nets: Vec<String> = super::vm_array::ports().into_iter().map(|p| p.name).collect();
    let names: Vec<&str> = array_nets.iter().map(String::as_str).collect();
    parts.add("array", Part::Cell("vm_array".to_string()), &names);

    // input coupling, filter bias and two polyphase stages
    parts.cmim("cc_p", &b.coupling, "inp", "a_p");
    parts.cmim("cc_n", &b.coupling, "inn", "a_n");
    parts.rppd("rb_p", &b.bias_resistor, "a_p", "vbias");
    parts.rppd("rb_n", &b.bias_resistor, "a_n", "vbias");
    let first = ["a_p", "a_p", "a_n", "a_n"];
    let middle = ["s1_0", "s1_1", "s1_2", "s1_3"];
    let last = ["ph0", "ph90", "ph180", "ph270"];
    for (stage, (inputs, outputs)) in [(first, middle), (middle, last)].iter().enumerate() {
        for k in 0..4 {
            parts.rppd(&format!("rp{}_{k}", stage + 1), &b.polyphase.r[stage], inputs[k], outputs[k]);
            parts.cmim(&format!("cp{}_{k}", stage + 1), &b.polyphase.c[stage], inputs[(k + 3) % 4], outputs[k]);
        }
    }

    // load resistors
    parts.rppd("rl_p", &b.load, "vdd", "outp");
    parts.rppd("rl_n", &b.load, "vdd", "outn");

    // enable inverter, and the decode of sign and magnitude into p, n and d
    parts.inverter("ien", &b.logic, "en", "enb");
    for array in ["i", "q"] {
        let sign = format!("s{array}");
        let sign_b = format!("s{array}_b");
        parts.inverter(&format!("is{array}"), &b.logic, &sign, &sign_b);
        for bit in 0..4 {
            let (magnitude, p, n, d) = (format!("{array}{bit}"), format!("p{array}{bit}"), format!("n{array}{bit}"), format!("d{array}{bit}"));
            parts.line_inverter(&format!("id{array}{bit}"), &b.logic, &magnitude, &d);
            parts.line_nor(&format!("np{array}{bit}"), &b.logic, &sign, &d, &p);
            parts.line_nor(&format!("nn{array}{bit}"), &b.logic, &sign_b, &d, &n);
        }
    }

    // constant-gm core with both source legs lifted, so that its diode
    // voltage rises with the current as its VGS falls
    let r = &b.reference;
    parts.nmos("ref_diode", &r.diode, "vn", "vn", "vl");
    parts.rppd("rt_1", &r.rt, "vl", "vss");
    parts.nmos("ref_mirror", &r.mirror, "x2", "vn", "sr");
    parts.rppd("rs", &r.rs, "sr", "s2");
    parts.rppd("rt_2", &r.rt, "s2", "vss");
    parts.pmos("ref_p1", &r.pmos, "x2", "x2", "vdd", "vdd");
    parts.pmos("ref_p2", &r.pmos, "vn", "x2", "vdd", "vdd");
    parts.pmos("su_pull", &r.startup_pull, "su", "vn", "vdd", "vdd");
    parts.nmos("su_sense", &r.startup_sense, "su", "vn", "vss");
    parts.nmos("su_kick", &r.startup_kick, "x2", "su", "vss");

    // converter: an amplifier forces the core's diode voltage across the
    // upper and lower resistors through one mirror finger, whose gate x3 the
    // other mirrors copy; the lower resistor's top is the tail-VDS target
    let v = &b.converter;
    parts.mirror("v_bias", &m.trickle, 1, "vb", "x2", "vdd");
    parts.nmos("v_bias_diode", &v.tail, "vb", "vb", "vss");
    parts.nmos("v_tail", &v.tail, "v_t", "vb", "vss");
    parts.nmos("v_plus", &v.pair, "x3", "vn", "v_t");
    parts.nmos("v_minus", &v.pair, "v_d", "ri", "v_t");
    parts.pmos("v_load_d", &v.load, "v_d", "v_d", "vdd", "vdd");
    parts.pmos("v_load_o", &v.load, "x3", "v_d", "vdd", "vdd");
    parts.cmim("v_comp", &v.compensation, "x3", "vdd");
    parts.mirror("v_out", &m.finger, 1, "ri", "x3", "vdd");
    parts.rppd("rr_upper", &v.upper, "ri", "vt");
    parts.rppd("rr_lower", &v.lower, "vt", "vss");

    // tail-line master: a tail and a pair like a unit's, the pair's drain
    // feeding the tail's gate, so its tail VDS matches the array's; the
    // enable switch sits on the
    // mirror's drain side, because a drop at a weakly inverted mirror's source
    // cuts its current by gm/ID times that drop
    parts.mirror("m_mirror", &m.finger, m.master_fingers, "pm", "x3", "vdd");
    parts.pmos("m_enable", &m.master_switch, "vtail", "enb", "pm", "vdd");
    parts.nmos("m_pair", &b.master.pair, "vtail", "vbias", "m_s");
    parts.nmos("m_tail", &b.master.tail, "m_s", "vtail", "vss");
    parts.nmos("m_off", &b.logic.pulldown, "vtail", "enb", "vss");

    // replica: its tail mirrors a diode fed by gated fingers and a trickle,
    // and its stack drains to vdd through a switch at vdd
    parts.mirror("r_mirror", &m.finger, m.replica_fingers, "pr", "x3", "vdd");
    parts.pmos("r_enable", &m.switch, "vrt", "enb", "pr", "vdd");
    parts.mirror("r_trickle", &m.trickle, 1, "vrt", "x3", "vdd");
    parts.nmos("r_diode", &b.replica.tail, "vrt", "vrt", "vss");
    parts.nmos("r_switch", &b.replica.switch, "vdd", "vdd", "r_d");
    parts.nmos("r_pair", &b.replica.pair, "r_d", "vbias", "r_s");
    parts.nmos("r_tail", &b.replica.tail, "r_s", "vrt", "vss");

    // error amplifier and the follower on the gate bias
    let a = &b.amplifier;
    parts.mirror("a_tail", &m.trickle, 1, "ta", "x3", "vdd");
    parts.pmos("a_replica", &a.pair, "go", "r_s", "ta", "vdd");
    parts.pmos("a_target", &a.pair, "gd", "vt", "ta", "vdd");
    parts.nmos("a_diode", &a.load, "gd", "gd", "vss");
    parts.nmos("a_out", &a.load, "go", "gd", "vss");
    parts.cmim("a_comp", &a.compensation, "go", "vss");
    parts.mirror("f_mirror", &m.finger, m.follower_fingers, "pf", "x3", "vdd");
    parts.pmos("f_enable", &m.switch, "vbias", "enb", "pf", "vdd");
    parts.mirror("f_trickle", &m.trickle, 1, "vbias", "x3", "vdd");
    parts.pmos("f_follower", &b.follower, "vss", "go", "vbias", "vbias");

    let mut placement = Placement::new("vm", BLOCK_PORTS.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect());
    placement.instances = parts.list;
    Ok(placement)
}
