// SPICE netlist writer

use crate::place::{Part, Placement};
use std::fmt::Write;

/// Nanometres as a SPICE length in micrometres
pub fn microns(nm: i64) -> String {
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{frac:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

/// Square nanometres as a SPICE area in square metres, such as 0.8602p
pub fn square_microns(nm2: i64) -> String {
    let whole = nm2 / 1_000_000;
    let frac = nm2 % 1_000_000;
    if frac == 0 {
        format!("{whole}p")
    } else {
        let digits = format!("{frac:06}");
        format!("{whole}.{}p", digits.trim_end_matches('0'))
    }
}

/// Subcircuit of the placement, one kit device line per placed device
///
/// Each device states its own source and drain diffusion as drawn, so that
/// the model does not count a whole shared strip for each of its devices.
/// A dummy device with every terminal on one net is left out.
pub fn spice(placement: &Placement) -> String {
    let mut out = String::new();
    writeln!(out, "* {} netlist, written by quevra tile from its placement", placement.cell).unwrap();
    let ports: Vec<&str> = placement.ports.iter().map(|p| p.name.as_str()).collect();
    writeln!(out, ".subckt {} {}", placement.cell, ports.join(" ")).unwrap();
    for d in &placement.devices {
        // Leave out a device with every terminal on one net. It conducts
        // nothing and LVS drops such a shorted dummy on both sides, so only
        // the simulations would spend time on it.
        if [&d.gate, &d.source, &d.body].iter().all(|net| **net == d.drain) {
            continue;
        }
        let mut line = format!(
            "X{} {} {} {} {} sg13_lv_nmos w={} l={} ng={}",
            d.name,
            d.drain,
            d.gate,
            d.source,
            d.body,
            microns(d.nmos.total_w()),
            microns(d.nmos.l),
            d.nmos.fingers
        );
        let j = &d.junctions;
        let (source_area, drain_area) = (square_microns(j.source_area), square_microns(j.drain_area));
        let (source_perimeter, drain_perimeter) = (microns(j.source_perimeter), microns(j.drain_perimeter));
        write!(line, " as={source_area} ad={drain_area} ps={source_perimeter} pd={drain_perimeter}").unwrap();
        writeln!(out, "{line}").unwrap();
    }
    for i in &placement.instances {
        let nets = i.nets.join(" ");
        let line = match &i.part {
            Part::Nmos { w, l, fingers } => format!("X{} {nets} sg13_lv_nmos w={} l={} ng={fingers}", i.name, microns(*w), microns(*l)),
            Part::Pmos { w, l, fingers } => format!("X{} {nets} sg13_lv_pmos w={} l={} ng={fingers}", i.name, microns(*w), microns(*l)),
            Part::Rppd { w, l } => format!("X{} {nets} rppd w={} l={} b=0", i.name, microns(*w), microns(*l)),
            Part::Cmim { w, l } => format!("X{} {nets} cap_cmim w={} l={}", i.name, microns(*w), microns(*l)),
            Part::Cell(cell) => format!("X{} {nets} {cell}", i.name),
        };
        writeln!(out, "{line}").unwrap();
    }
    writeln!(out, ".ends {}", placement.cell).unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::{microns, square_microns};

    #[test]
    fn lengths_print_in_microns() {
        for (nm, text) in [(5000, "5u"), (130, "0.13u"), (2500, "2.5u"), (1005, "1.005u"), (8000, "8u")] {
            println!("{nm} nm -> {text}");
            assert_eq!(microns(nm), text);
        }
    }

    #[test]
    fn areas_print_in_square_metres() {
        for (nm2, text) in [(860_200, "0.8602p"), (480_700, "0.4807p"), (2_000_000, "2p"), (1_000_005, "1.000005p")] {
            println!("{nm2} nm2 -> {text}");
            assert_eq!(square_microns(nm2), text);
        }
    }
}
