// Phase shifter cells

use crate::centroid::Group;
use crate::place::{Direction, Instance, Part, Placement, Port, RowCell, RowDevice, RowLeaf};
use crate::size::vm::{Capacitor, DeviceSize, Logic, Resistor, VmSizing};

/// Ports of the unit cell, in netlist order
pub const UNIT_PORTS: [(&str, Direction); 10] = [
    ("inp", Direction::Input),
    ("inn", Direction::Input),
    ("vtail", Direction::Input),
    ("p", Direction::Input),
    ("n", Direction::Input),
    ("d", Direction::Input),
    ("outp", Direction::Output),
    ("outn", Direction::Output),
    ("vdd", Direction::Power),
    ("vss", Direction::Ground),
];

/// VGA unit cell: tail, pair and three steering switches on each pair drain
///
/// With `p` high each pair drain goes straight to the output of its own sign,
/// with `n` high it crosses to the other output, and with `d` high both are
/// dumped into vdd. Exactly one of the three is high. The two switches that
/// drain into one output share that drain, and so do the two dump switches.
/// The tail is on at every code, so the pair always loads its gates the same way.
pub fn unit_cell(sizing: &VmSizing) -> Result<Placement, String> {
    let parts = sizing.unit_devices()?;
    let device = |name, nmos, drain, gate, source| RowDevice { name, nmos, drain, gate, source };
    let leaves = vec![
        RowLeaf::Single(device("tail", parts.tail, "tail", "vtail", "vss")),
        RowLeaf::Single(device("pair_p", parts.pair, "da", "inp", "tail")),
        RowLeaf::Single(device("pair_n", parts.pair, "db", "inn", "tail")),
        RowLeaf::SharedDrain(device("steer_ap", parts.switch, "outp", "p", "da"), device("steer_bn", parts.switch, "outp", "n", "db")),
        RowLeaf::SharedDrain(device("steer_an", parts.switch, "outn", "n", "da"), device("steer_bp", parts.switch, "outn", "p", "db")),
        RowLeaf::SharedDrain(device("dump_a", parts.switch, "vdd", "d", "da"), device("dump_b", parts.switch, "vdd", "d", "db")),
    ];
    let ports = UNIT_PORTS.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect();
    RowCell {
        cell: "vm_unit",
        ports,
        leaves,
        upper_tracks: &["tail", "da", "db", "vss", "vdd", "outp", "outn"],
        lower_tracks: &["vtail", "inp", "inn", "p", "n", "d"],
        ring_net: "vss",
    }
    .place()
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

/// Rows and columns of the active array, inside one ring of dummy units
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
        self.list.push(Instance { name: name.to_string(), part, nets: nets.iter().map(|n| n.to_string()).collect(), slot: None });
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

/// Name of the unit of a group, counted in grid order
fn unit_name(group: Group, index: usize) -> String {
    match group {
        Group::I(bit) => format!("ui{bit}_{index}"),
        Group::Q(bit) => format!("uq{bit}_{index}"),
        Group::Spare => format!("us_{index}"),
    }
}

/// Nets on the ports of one array unit
fn unit_nets(group: Group) -> Vec<String> {
    let nets: Vec<String> = match group {
        Group::I(bit) => vec!["ph0".into(), "ph180".into(), "vtail".into(), format!("pi{bit}"), format!("ni{bit}"), format!("di{bit}")],
        Group::Q(bit) => vec!["ph90".into(), "ph270".into(), "vtail".into(), format!("pq{bit}"), format!("nq{bit}"), format!("dq{bit}")],
        Group::Spare => return vec!["vss".to_string(); UNIT_PORTS.len()],
    };
    nets.into_iter().chain(["outp", "outn", "vdd", "vss"].map(String::from)).collect()
}

/// The whole phase shifter as instances and nets, from a full sizing
///
/// The polyphase filter's output k takes a resistor from input k and a
/// capacitor from input k - 1. The I units take phases 0 and 180, the Q
/// units 90 and 270. Spare and dummy units have every port on vss.
pub fn block(sizing: &VmSizing) -> Result<Placement, String> {
    let b = sizing.block()?;
    let m = &b.mirrors;
    let mut parts = Parts { list: Vec::new() };

    // array in its common-centroid order, inside a ring of dummies
    let grid = crate::centroid::order(ARRAY_ROWS, ARRAY_COLUMNS)?;
    let mut counts = std::collections::BTreeMap::new();
    for (r, row) in grid.iter().enumerate() {
        for (c, group) in row.iter().enumerate() {
            let index = counts.entry(*group).or_insert(0usize);
            let nets = unit_nets(*group);
            parts.list.push(Instance {
                name: unit_name(*group, *index),
                part: Part::Cell("vm_unit".to_string()),
                nets,
                slot: Some((r + 1, c + 1)),
            });
            *index += 1;
        }
    }
    let mut dummy = 0;
    for r in 0..ARRAY_ROWS + 2 {
        for c in 0..ARRAY_COLUMNS + 2 {
            if r == 0 || c == 0 || r == ARRAY_ROWS + 1 || c == ARRAY_COLUMNS + 1 {
                parts.list.push(Instance {
                    name: format!("ud_{dummy}"),
                    part: Part::Cell("vm_unit".to_string()),
                    nets: vec!["vss".to_string(); UNIT_PORTS.len()],
                    slot: Some((r, c)),
                });
                dummy += 1;
            }
        }
    }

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

    Ok(Placement {
        cell: "vm".to_string(),
        ports: BLOCK_PORTS.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect(),
        devices: Vec::new(),
        rings: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        instances: parts.list,
    })
}
