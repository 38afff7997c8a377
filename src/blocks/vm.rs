// Phase shifter cells

use crate::place::{Direction, Placement, Port, RowCell, RowDevice};
use crate::size::vm::VmSizing;

/// Ports of the unit cell, in netlist order
pub const UNIT_PORTS: [(&str, Direction); 11] = [
    ("inp", Direction::Input),
    ("inn", Direction::Input),
    ("vtail", Direction::Input),
    ("s", Direction::Input),
    ("sb", Direction::Input),
    ("m", Direction::Input),
    ("mb", Direction::Input),
    ("outp", Direction::Output),
    ("outn", Direction::Output),
    ("vdd", Direction::Power),
    ("vss", Direction::Ground),
];

/// VGA unit cell: tail, pair, commutating quad and steering switches
///
/// With `s` low the quad passes the pair's drain currents (da to ca, db to cb);
/// with `s` high it crosses them. With `m` high the switches steer ca and cb to
/// outp and outn; with `m` low they dump both into vdd. The tail is on at
/// every code, so the pair always loads its gates the same way.
pub fn unit_cell(sizing: &VmSizing) -> Result<Placement, String> {
    let parts = sizing.unit_devices()?;
    let device = |name, nmos, drain, gate, source| RowDevice { name, nmos, drain, gate, source };
    let devices = vec![
        device("tail", parts.tail, "tail", "vtail", "vss"),
        device("pair_p", parts.pair, "da", "inp", "tail"),
        device("pair_n", parts.pair, "db", "inn", "tail"),
        device("quad_ap", parts.quad, "ca", "sb", "da"),
        device("quad_bx", parts.quad, "ca", "s", "db"),
        device("quad_ax", parts.quad, "cb", "s", "da"),
        device("quad_bp", parts.quad, "cb", "sb", "db"),
        device("steer_p", parts.switch, "outp", "m", "ca"),
        device("dump_p", parts.switch, "vdd", "mb", "ca"),
        device("dump_n", parts.switch, "vdd", "mb", "cb"),
        device("steer_n", parts.switch, "outn", "m", "cb"),
    ];
    let ports = UNIT_PORTS.iter().map(|(name, direction)| Port { name: name.to_string(), direction: *direction }).collect();
    RowCell {
        cell: "vm_unit",
        ports,
        devices,
        upper_tracks: &["tail", "da", "db", "ca", "cb", "vss", "vdd", "outp", "outn"],
        lower_tracks: &["vtail", "inp", "inn", "s", "sb", "m", "mb"],
        ring_net: "vss",
    }
    .place()
}
