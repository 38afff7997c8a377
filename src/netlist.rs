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

/// Subcircuit of the placement, one kit device line per placed device
pub fn spice(placement: &Placement) -> String {
    let mut out = String::new();
    writeln!(out, "* {} netlist, written by quevra tile from its placement", placement.cell).unwrap();
    let ports: Vec<&str> = placement.ports.iter().map(|p| p.name.as_str()).collect();
    writeln!(out, ".subckt {} {}", placement.cell, ports.join(" ")).unwrap();
    for d in &placement.devices {
        writeln!(
            out,
            "X{} {} {} {} {} sg13_lv_nmos w={} l={} ng={}",
            d.name,
            d.drain,
            d.gate,
            d.source,
            d.body,
            microns(d.nmos.total_w()),
            microns(d.nmos.l),
            d.nmos.fingers
        )
        .unwrap();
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
    use super::microns;

    #[test]
    fn lengths_print_in_microns() {
        for (nm, text) in [(5000, "5u"), (130, "0.13u"), (2500, "2.5u"), (1005, "1.005u"), (8000, "8u")] {
            println!("{nm} nm -> {text}");
            assert_eq!(microns(nm), text);
        }
    }
}
