// Wiring read from an extracted netlist

use quevra::size::extracted::{self, DRIFT_LIMIT_PCT, Figures, NetSums};
use quevra::size::wiring::{self, Entry, Wiring};
use std::path::{Path, PathBuf};
use std::process::Command;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wiring").join(name)
}

fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(name)
}

/// Folder for the files that a test writes
fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("wiring_extracted").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn close(value: f64, expected: f64) -> bool {
    ((value - expected) / expected).abs() < 1e-9
}

fn figures(name: &str) -> Figures {
    let path = case(name);
    println!("wiring: read {}", path.display());
    let figures = extracted::read_netlist(&path).unwrap().figures().unwrap();
    print!("{}", figures.describe());
    figures
}

fn net(list: &[(String, f64)], name: &str) -> f64 {
    list.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no net {name}")).1
}

// Hand sums of array_small.spice, fF:
//   ph0   = C0 10 + C1 2 + C2 1.5 (ph0 piece to ph90) = 13.5
//   ph90  = C2 1.5 + C3 8 = 9.5
//   ph180 = C4 9
//   ph270 = C5 9.5; C6 joins two pieces of ph270 and is left out
//   phase asymmetry (13.5 - 9) / 9 = 50 %
//   outp  = C7 20 + C8 1 (outp piece to outn piece) = 21
//   outn  = C8 1 + C9 18 (value on a continuation line) = 19
//   output asymmetry (21 - 19) / 19 = 10.526 %
// The pair transistors X0 to X5 put the pair drains net_34_06_5_025,
// net_36_8_5_025, xui3_0_da, xui3_0_db, xuq2_1_da and xuq2_1_db under one
// phase line each, and the tails net_31_97_5_025, xui3_0_tail and
// xuq2_1_tail under two:
//   net_34_06_5_025 = C10 0.5 + C11 3 + C13 0.25 = 3.75, net_36_8_5_025 = C10 0.5 + C12 2 = 2.5
//   xui3_0_da 2, xui3_0_db 2, xuq2_1_da 3.5, xuq2_1_db 2.5
//   pair drain: 6 nodes, least 2 (xui3_0_da), mean 16.25 / 6 = 2.7083, largest 3.75 (net_34_06_5_025)
//   net_31_97_5_025 = C13 0.25 + C14 1.5 = 1.75, xui3_0_tail 1.25, xuq2_1_tail 1
//   tail: 3 nodes, least 1 (xuq2_1_tail), mean 4 / 3 = 1.3333, largest 1.75 (net_31_97_5_025)
// The spare us_0 and the dummy ud_0, gated by vss, and their 50 fF nodes are
// left out; 25 capacitors in all.
#[test]
fn hand_netlist_gives_hand_sums() {
    let f = figures("array_small.spice");
    for (name, hand) in [("ph0", 13.5), ("ph90", 9.5), ("ph180", 9.0), ("ph270", 9.5)] {
        println!("wiring: {name} {:.4} fF (hand {hand})", net(&f.phase, name));
        assert!(close(net(&f.phase, name), hand));
    }
    assert!(close(net(&f.output, "outp"), 21.0));
    assert!(close(net(&f.output, "outn"), 19.0));
    assert_eq!(f.pair_drain.nodes, 6);
    assert_eq!(f.pair_drain.least, ("xui3_0_da".to_string(), 2.0));
    assert_eq!(f.pair_drain.largest, ("net_34_06_5_025".to_string(), 3.75));
    assert!((f.pair_drain.mean_ff - 2.7083).abs() < 1e-9);
    assert_eq!(f.tail.nodes, 3);
    assert_eq!(f.tail.least, ("xuq2_1_tail".to_string(), 1.0));
    assert_eq!(f.tail.largest, ("net_31_97_5_025".to_string(), 1.75));
    assert!((f.tail.mean_ff - 1.3333).abs() < 1e-9);
    assert!(f.source.starts_with("25 capacitors of vm_array"));

    // the worst of each kind, largest first in the nets' order
    let w = f.wiring();
    println!("wiring: worst pair drain {}, tail {}, output {}, phase {} fF", w.pair_drain.ff, w.tail.ff, w.output.ff, w.phase.ff);
    assert_eq!([w.pair_drain.ff, w.tail.ff, w.output.ff, w.phase.ff], [3.75, 1.75, 21.0, 13.5]);
    assert!(w.phase.source.ends_with("largest on ph0") && w.output.source.ends_with("largest on outp"));
}

// Hand sums of array_small_reversed.spice, fF: the same values with the largest last
//   ph270 = C0 10 + C1 2 + C2 1.5 = 13.5, ph180 = C2 1.5 + C3 8 = 9.5, ph90 9, ph0 9.5
//   outn  = C6 20 + C7 1 = 21, outp = C7 1 + C8 18 = 19
//   pair drains: net_34_06_5_025 2, net_36_8_5_025 2, xui3_0_da 3.5, xui3_0_db 2.5,
//     xuq2_1_da = C15 0.5 + C17 2 = 2.5, xuq2_1_db = C15 0.5 + C16 3 + C18 0.25 = 3.75
//   tails: net_31_97_5_025 1.25, xui3_0_tail 1, xuq2_1_tail = C18 0.25 + C19 1.5 = 1.75
#[test]
fn worst_found_when_it_comes_last() {
    let f = figures("array_small_reversed.spice");
    let w = f.wiring();
    println!("wiring: worst pair drain {}, tail {}, output {}, phase {} fF", w.pair_drain.ff, w.tail.ff, w.output.ff, w.phase.ff);
    assert_eq!([w.pair_drain.ff, w.tail.ff, w.output.ff, w.phase.ff], [3.75, 1.75, 21.0, 13.5]);
    assert!(w.phase.source.ends_with("largest on ph270") && w.output.source.ends_with("largest on outn"));
    assert_eq!(f.pair_drain.largest.0, "xuq2_1_db");
    assert_eq!(f.pair_drain.least, ("net_34_06_5_025".to_string(), 2.0));
    assert_eq!(f.tail.largest.0, "xuq2_1_tail");
    assert_eq!(f.tail.least, ("xui3_0_tail".to_string(), 1.0));
    assert!(close(net(&f.phase, "ph180"), 9.5) && close(net(&f.phase, "ph90"), 9.0));
}

// Hand sum of the tail node of tests/fixtures/vm_unit_pex.spice: its pieces
// tail__a_394_1005n1, t0, t2 and t4 carry 28 capacitor lines, the same seven
// values on each piece (Cw23/33/43/53 to da, Cw61/69/77/85 to db, Cw91-94 to
// inn, Cw96-99 to inp, Cw117-120 to outp, Cw124/126/128/130 to vss,
// Cw125/127/129/131 to vtail):
//   4 x (0.603378 + 0.35166 + 0.0278675 + 0.02829 + 0.0002925 + 0.246343 + 0.03556) fF
//   = 4 x 1.2933910 fF = 5.173564 fF
#[test]
fn unit_pex_tail_matches_hand_sum() {
    let path = fixture("vm_unit_pex.spice");
    println!("wiring: read {}", path.display());
    let sums: NetSums = extracted::read_netlist(&path).unwrap();
    let tail = sums.ff["tail"];
    let hand = 4.0 * (0.603378 + 0.35166 + 0.0278675 + 0.02829 + 0.0002925 + 0.246343 + 0.03556);
    println!("wiring: vm_unit tail {tail:.6} fF (hand {hand:.6}), {} capacitors", sums.capacitors);
    assert!(((tail - hand) / hand).abs() < 0.01);
    assert_eq!(sums.capacitors, 134);

    // the unit alone has no phase line, so it is no array
    let error = sums.figures().unwrap_err();
    println!("wiring: vm_unit refused as an array: {error}");
    assert!(error.contains("vm_unit_pex.spice") && error.contains("ph0"));
}

#[test]
fn spice_numbers_are_read_with_their_scale() {
    for (token, value) in [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("0.02p", 2e-14), ("9.5fF", 9.5e-15), ("3Meg", 3e6), ("1.5e-3u", 1.5e-9), ("0", 0.0)] {
        let read = extracted::spice_number(token);
        println!("wiring: {token} reads {read:?}");
        assert!(read.is_some_and(|v| (v - value).abs() <= 1e-12 * value.abs()));
    }
    for token in ["9..0f", "x", "1.5x", "nan", "inf", "1e", "f", "2.5f3", ""] {
        let read = extracted::spice_number(token);
        println!("wiring: {token:?} refused: {read:?}");
        assert!(read.is_none());
    }
}

#[test]
fn broken_capacitor_lines_are_refused() {
    for (name, words) in [
        ("array_unparsed.spice", "3 fields"),
        ("array_not_number.spice", "\"9..0f\", which is not a number"),
        ("array_negative.spice", "-9e-15, which is negative"),
    ] {
        let error = extracted::read_netlist(&case(name)).unwrap_err();
        println!("wiring: {name} refused: {error}");
        assert!(error.contains(&format!("{name}:24:")) && error.contains("C4") && error.contains(words));
    }
    let error = extracted::read_netlist(&case("absent.spice")).unwrap_err();
    println!("wiring: absent.spice refused: {error}");
    assert!(error.contains("absent.spice"));
}

/// Lines of array_small.spice less the capacitors on one net or its pieces
fn without(net: &str) -> String {
    let text = std::fs::read_to_string(case("array_small.spice")).unwrap();
    let mut kept = String::new();
    let mut dropping = false;
    for line in text.lines() {
        if !line.starts_with('+') {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            dropping = line.starts_with('C') && tokens[1..3].iter().any(|piece| piece.split("__").next() == Some(net));
        }
        if !dropping {
            kept += line;
            kept += "\n";
        }
    }
    kept
}

#[test]
fn missing_nets_are_refused() {
    // every net that the wiring needs, the stack nodes among them
    let folder = scratch("missing");
    for net in ["ph0", "ph90", "ph180", "ph270", "outp", "outn", "net_36_8_5_025", "xui3_0_tail"] {
        let path = folder.join(format!("array_without_{net}.spice"));
        std::fs::write(&path, without(net)).unwrap();
        let error = extracted::read_netlist(&path).unwrap().figures().unwrap_err();
        println!("wiring: netlist without {net} refused: {error}");
        assert!(error.contains(&format!("array_without_{net}.spice")) && error.contains(&format!("no capacitor on net {net} ")));
    }

    // netlists without capacitors, without devices, or with the pairs broken
    for (name, words) in [
        ("array_devices_only.spice", "no capacitor on net ph0 "),
        ("array_capacitors_only.spice", "no pair drain under ph0 "),
        ("array_no_ph90_pair.spice", "no pair drain under ph90 "),
        ("array_unpaired.spice", "8 pair drains for 3 tails"),
    ] {
        let error = extracted::read_netlist(&case(name)).unwrap().figures().unwrap_err();
        println!("wiring: {name} refused: {error}");
        assert!(error.contains(name) && error.contains(words));
    }
}

#[test]
fn written_file_reads_back() {
    let out = scratch("written").join("wiring.toml");
    let f = figures("array_small.spice");
    let text = f.toml("quevra wiring vm --netlist array_small.spice --out wiring.toml");
    std::fs::write(&out, &text).unwrap();
    print!("{text}");
    assert!(text.starts_with("# Generated by quevra wiring vm --netlist array_small.spice --out wiring.toml; do not edit."));
    let read = wiring::read_extracted(&out).unwrap();
    assert_eq!([read.pair_drain.ff, read.tail.ff, read.output.ff, read.phase.ff], [3.75, 1.75, 21.0, 13.5]);
    assert!(text.contains("phase_asymmetry_pct = 50.000") && text.contains("output_asymmetry_pct = 10.526"));
    assert!(read.phase.source.contains("25 capacitors of vm_array"));

    // the same figures from the committed case
    let committed = wiring::read_extracted(&case("extracted_nets.toml")).unwrap();
    println!("wiring: extracted_nets.toml read: {}", committed.describe().trim_end());
    assert_eq!(committed.phase.ff, 13.5);
}

#[test]
fn bad_nets_tables_are_refused() {
    for (name, key) in [
        ("extracted_nets_unknown.toml", "nets.ph45_ff"),
        ("extracted_nets_phase.toml", "phase_ff = 12"),
        ("extracted_nets_negative.toml", "nets.outn_ff"),
        ("extracted_nets_missing.toml", "nets.tail_mean_ff"),
        ("extracted_nets_asymmetry.toml", "nets.output_asymmetry_pct"),
        ("extracted_nets_order.toml", "nets.pair_drain_mean_ff"),
        ("extracted_nets_count.toml", "nets.pair_drain_nodes"),
    ] {
        let error = wiring::read_extracted(&case(name)).unwrap_err();
        println!("wiring: {name} refused: {error}");
        assert!(error.contains(name) && error.contains(key));
    }
}

fn entry(ff: f64) -> Entry {
    Entry { ff, source: "test".to_string() }
}

/// committed.toml: pair drain 10, tail 4, output 50, phase 40 fF
fn committed(scale: [f64; 4]) -> Wiring {
    Wiring { pair_drain: entry(10.0 * scale[0]), tail: entry(4.0 * scale[1]), output: entry(50.0 * scale[2]), phase: entry(40.0 * scale[3]) }
}

#[test]
fn drift_just_past_the_limit_is_refused() {
    let keys = ["pair_drain_ff", "tail_ff", "output_ff", "phase_ff"];
    assert_eq!(DRIFT_LIMIT_PCT, 3.0);
    for (index, key) in keys.iter().enumerate() {
        for (factor, held) in [(1.0301, false), (0.9699, false), (1.0299, true), (0.9701, true)] {
            let mut scale = [1.0; 4];
            scale[index] = factor;
            let result = extracted::check_against(&committed(scale), &case("committed.toml"));
            println!("wiring: {key} x {factor}: {}", result.as_ref().map_or_else(|e| e.clone(), |r| r.lines().nth(index).unwrap().to_string()));
            assert_eq!(result.is_ok(), held);
            if let Err(error) = result {
                let values = [10.0, 4.0, 50.0, 40.0];
                let (now, before) = (format!("{:.4} fF", values[index] * factor), format!("{:.4} fF", values[index]));
                assert!(error.contains(key) && error.contains(&now) && error.contains(&before) && error.contains("committed.toml"));
                assert!(keys.iter().filter(|other| *other != key).all(|other| !error.contains(other)));
            }
        }
    }
    let error = extracted::check_against(&committed([1.0; 4]), &case("absent.toml")).unwrap_err();
    println!("wiring: absent committed file refused: {error}");
    assert!(error.contains("absent.toml"));
}

fn quevra(arguments: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_quevra")).args(arguments).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    print!("{text}");
    (output.status.success(), text)
}

#[test]
fn command_writes_and_holds_the_committed_file() {
    let folder = scratch("command");
    let netlist = case("array_small.spice");
    let out = folder.join("wiring.toml");
    let out_text = out.to_str().unwrap();

    // within the limit of the committed hand sums
    let (passed, _) = quevra(&["wiring", "vm", "--netlist", netlist.to_str().unwrap(), "--out", out_text, "--against", case("committed_small.toml").to_str().unwrap()]);
    assert!(passed);
    let text = std::fs::read_to_string(&out).unwrap();
    assert!(text.starts_with(&format!("# Generated by quevra wiring vm --netlist {} --out {out_text} --against", netlist.display())));

    // past the limit on phase_ff alone
    let (passed, text) = quevra(&["wiring", "vm", "--netlist", netlist.to_str().unwrap(), "--out", out_text, "--against", case("committed_small_drift.toml").to_str().unwrap()]);
    assert!(!passed);
    assert!(text.contains("phase_ff 13.5000 fF extracted, 13.1000 fF in") && text.contains("+3.05 %"));

    // a broken netlist writes nothing
    std::fs::remove_file(&out).unwrap();
    let (passed, text) = quevra(&["wiring", "vm", "--netlist", case("array_negative.spice").to_str().unwrap(), "--out", out_text]);
    assert!(!passed && text.contains("array_negative.spice:24:") && !out.exists());

    // a file held against itself
    let (passed, _) = quevra(&["wiring", "vm", "--netlist", netlist.to_str().unwrap(), "--out", out_text]);
    assert!(passed);
    let (passed, text) = quevra(&["wiring", "vm", "--netlist", netlist.to_str().unwrap(), "--out", out_text, "--against", out_text]);
    assert!(!passed && text.contains("the same file"));
}

#[test]
fn least_margin_found_in_either_order() {
    for order in [[("tt", -1.2), ("ss_hot", -2.2)], [("ss_hot", -2.2), ("tt", -1.2)]] {
        let gains: Vec<(String, f64)> = order.iter().map(|(c, g)| (c.to_string(), *g)).collect();
        let (corner, margin) = extracted::least_margin(&gains, -3.0).unwrap();
        println!("wiring: {order:?}: least margin {margin:.2} dB at {corner}");
        assert_eq!(corner, "ss_hot");
        assert!((margin - 0.8).abs() < 1e-9);
    }
    for gains in [vec![], vec![("tt".to_string(), -1.0), ("ss_hot".to_string(), f64::NAN)]] {
        let result = extracted::least_margin(&gains, -3.0);
        println!("wiring: {gains:?} refused: {result:?}");
        assert!(result.is_err());
    }
}

/// Run the command on array_small.spice with one capacitor line changed, against a committed file
fn against_with(test: &str, line: &str, changed: &str, committed: &Path) -> (bool, String) {
    let folder = scratch(test);
    let text = std::fs::read_to_string(case("array_small.spice")).unwrap();
    assert!(text.contains(line), "array_small.spice has no line {line}");
    let netlist = folder.join("changed.spice");
    std::fs::write(&netlist, text.replace(line, changed)).unwrap();
    let out = folder.join("wiring.toml");
    quevra(&["wiring", "vm", "--netlist", netlist.to_str().unwrap(), "--out", out.to_str().unwrap(), "--against", committed.to_str().unwrap()])
}

#[test]
fn every_net_is_held_to_the_committed_file() {
    let committed = case("committed_small.toml");

    // ph90 (9.5 fF, never the worst) 2.95 percent up holds, 3.16 percent up fails
    let (passed, _) = against_with("nets_ph90_inside", "C3 ph90 0 8f", "C3 ph90 0 8.28f", &committed);
    assert!(passed);
    let (passed, text) = against_with("nets_ph90_past", "C3 ph90 0 8f", "C3 ph90 0 8.3f", &committed);
    assert!(!passed && text.contains("nets.ph90_ff 9.8 extracted, 9.5 in"), "{text}");

    // ph180, the least line, 0.67 percent up moves the phase asymmetry 0.99 points, 0.89 percent up 1.32
    let (passed, _) = against_with("nets_asymmetry_inside", "C4 ph180 vss 9e-15", "C4 ph180 vss 9.06e-15", &committed);
    assert!(passed);
    let (passed, text) = against_with("nets_asymmetry_past", "C4 ph180 vss 9e-15", "C4 ph180 vss 9.08e-15", &committed);
    assert!(!passed && text.contains("nets.phase_asymmetry_pct"), "{text}");
}

#[test]
fn net_falling_past_the_limit_fails() {
    let committed = case("committed_small.toml");

    // lower ph90 (9.5 fF) 2.95 percent, which holds, then 3.16 percent, which fails
    let (passed, _) = against_with("nets_ph90_down_inside", "C3 ph90 0 8f", "C3 ph90 0 7.72f", &committed);
    assert!(passed);
    let (passed, text) = against_with("nets_ph90_down_past", "C3 ph90 0 8f", "C3 ph90 0 7.7f", &committed);
    assert!(!passed && text.contains("nets.ph90_ff 9.2 extracted, 9.5 in"), "{text}");
}

// Hand figures of an asymmetry that rises, from committed_small.toml
// (phase 50.000 %, output 10.526 %):
//   C0 10.089f: ph0 = 13.589, phase (13.589 - 9) / 9 = 50.989 %, up 0.989 point
//   C0 10.091f: ph0 = 13.591, phase (13.591 - 9) / 9 = 51.011 %, up 1.011 point
//   C7 20.188f: outp = 21.188, output (21.188 - 19) / 19 = 11.516 %, up 0.990 point
//   C7 20.192f: outp = 21.192, output (21.192 - 19) / 19 = 11.537 %, up 1.011 point
// ph0 and outp, the largest lines, move 0.67 and 0.91 percent, inside the 3 percent drift.
#[test]
fn asymmetry_rising_past_the_limit_fails() {
    let committed = case("committed_small.toml");
    for (test, line, inside, past, moved) in [
        ("phase", "C0 ph0 vss 10f", "C0 ph0 vss 10.089f", "C0 ph0 vss 10.091f", "nets.phase_asymmetry_pct 51.011 extracted, 50 in"),
        ("output", "C7 outp vss 0.02p", "C7 outp vss 20.188f", "C7 outp vss 20.192f", "nets.output_asymmetry_pct 11.537 extracted, 10.526 in"),
    ] {
        println!("wiring: {test} asymmetry up 0.99 point, then 1.01");
        let (passed, text) = against_with(&format!("nets_{test}_up_inside"), line, inside, &committed);
        assert!(passed, "{text}");
        let (passed, text) = against_with(&format!("nets_{test}_up_past"), line, past, &committed);
        assert!(!passed && text.contains(moved), "{text}");
        assert_eq!(text.matches("\n  nets.").count(), 1, "another figure moved: {text}");
    }
}

#[test]
fn node_counts_and_a_missing_nets_table_fail() {
    let folder = scratch("nets_counts");
    let text = std::fs::read_to_string(case("committed_small.toml")).unwrap();

    // a committed count one node off
    let counted = folder.join("counted.toml");
    std::fs::write(&counted, text.replace("pair_drain_nodes = 6", "pair_drain_nodes = 7")).unwrap();
    let (passed, output) = against_with("nets_counts_run", "C3 ph90 0 8f", "C3 ph90 0 8f", &counted);
    assert!(!passed && output.contains("nets.pair_drain_nodes 6 extracted, 7 in"), "{output}");

    // a committed file without [nets]
    let bare = folder.join("bare.toml");
    std::fs::write(&bare, &text[..text.find("\n[nets]\n").unwrap()]).unwrap();
    let (passed, output) = against_with("nets_bare_run", "C3 ph90 0 8f", "C3 ph90 0 8f", &bare);
    assert!(!passed && output.contains("no [nets] table to compare"), "{output}");
}
