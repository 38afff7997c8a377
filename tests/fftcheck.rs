// FFT check of vm

mod common;

use quevra::fftcheck::{self, TRAN, vm};
use quevra::size::states;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fftcheck").join(name)
}

/// Empty folder of its own for one test
fn fresh_folder(test: &str) -> PathBuf {
    common::fresh_folder(&format!("fftcheck_{test}"))
}

/// Log of a run that printed the .ac figures
fn log_text(gain_db: &str, phase_deg: &str) -> String {
    format!("Circuit: vm fftcheck at tt k 8 (45 deg)\n\nNo. of Data Rows : 1\nac_gain_db = {gain_db}\nac_phase_deg = {phase_deg}\n")
}

/// Times of the check's record: the grid after the settling, with one point past its end
fn grid_times() -> Vec<f64> {
    let period_s = 1.0 / vm::FREQUENCY_HZ;
    let step_s = period_s / f64::from(TRAN.steps_per_period);
    let start_s = f64::from(TRAN.settle_periods) * period_s;
    (0..=TRAN.samples()).map(|n| start_s + n as f64 * step_s).collect()
}

/// Raw file of a record at the check's grid: vin = 1 mV cos(wt), vout = 0.5 mV cos(wt - 40 deg)
///
/// With `bad`, point 5 of vin is written as that text.
fn raw_text(bad: Option<&str>) -> String {
    raw_record(&grid_times(), bad)
}

/// Raw file of a record at the given times, with the signals of `raw_text`
fn raw_record(times: &[f64], bad: Option<&str>) -> String {
    let mut text = format!(
        "Title: vm fftcheck\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: {}\n\
         Variables:\n\t0\ttime\ttime\n\t1\tvin\tnotype\n\t2\tvout\tnotype\nValues:\n",
        times.len()
    );
    for (n, &t) in times.iter().enumerate() {
        let phase = 2.0 * PI * vm::FREQUENCY_HZ * t;
        let vin = match bad {
            Some(token) if n == 5 => token.to_string(),
            _ => format!("{:.15e}", 1e-3 * phase.cos()),
        };
        text += &format!(" {n}\t{t:.15e}\n\t{vin}\n\t{:.15e}\n\n", 0.5e-3 * (phase - 40f64.to_radians()).cos());
    }
    text
}

/// Run folder holding a log and a raw file
fn run_folder(test: &str, log: Option<String>, raw: Option<String>) -> PathBuf {
    let folder = fresh_folder(test);
    if let Some(log) = log {
        fs::write(folder.join(fftcheck::LOG), log).unwrap();
    }
    if let Some(raw) = raw {
        fs::write(folder.join(fftcheck::RAW), raw).unwrap();
    }
    folder
}

fn read(folder: &Path) -> Result<fftcheck::Pair, String> {
    fftcheck::read_run(folder, "tt", "k 8 (45 deg)", &TRAN, vm::FREQUENCY_HZ)
}

#[test]
fn reads_a_run_folder() {
    let folder = run_folder("reads_a_run_folder", Some(log_text("-6.02060e+00", "-4.000000e+01")), Some(raw_text(None)));
    let pair = read(&folder).unwrap();
    println!("{}\n{}", fftcheck::header(), pair.row());

    // half the amplitude is -6.0206 dB, 40 deg behind
    assert!((pair.tran_gain_db + 6.0206).abs() < 1e-4 && (pair.tran_phase_deg + 40.0).abs() < 1e-6);
    assert!(pair.within());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn refuses_missing_garbled_and_nan_files() {
    let good_log = || Some(log_text("-6.02060e+00", "-4.000000e+01"));
    let raw = raw_text(None);
    let cases = [
        ("missing_raw", good_log(), None, fftcheck::RAW),
        ("garbled_raw", good_log(), Some(raw_text(Some("9.8x-04"))), fftcheck::RAW),
        ("nan_raw", good_log(), Some(raw_text(Some("nan"))), fftcheck::RAW),
        ("short_raw", good_log(), Some(raw.split(" 100\t").next().unwrap().to_string()), fftcheck::RAW),
        ("missing_log", None, Some(raw.clone()), fftcheck::LOG),
        ("garbled_log", Some(log_text("-6.0206x+00", "-4.000000e+01")), Some(raw.clone()), fftcheck::LOG),
        ("nan_log", Some(log_text("-6.02060e+00", "nan")), Some(raw.clone()), fftcheck::LOG),
    ];
    for (what, log, raw, named) in cases {
        let folder = run_folder(what, log, raw);
        let result = read(&folder);
        println!("{what}: {result:?}");
        assert!(result.unwrap_err().contains(named), "{what} does not name {named}");
        fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn refuses_a_record_off_its_start_or_grid() {
    let step_s = 1.0 / vm::FREQUENCY_HZ / f64::from(TRAN.steps_per_period);
    let grid = grid_times();
    let moved = |point: usize, steps: f64| {
        let mut times = grid.clone();
        times[point] += steps * step_s;
        times
    };
    let shifted = |steps: f64| grid.iter().map(|t| t + steps * step_s).collect::<Vec<f64>>();

    // Keep the settling in one record, and move the start or point 100 by 1.1
    // and 0.9 thousandths of a step either way, because the reader allows one.
    let kept_settling: Vec<f64> = (0..=(TRAN.settle_periods + TRAN.record_periods) * TRAN.steps_per_period).map(|n| f64::from(n) * step_s).collect();
    let cases = [
        ("kept_settling", kept_settling, Some("the record starts at 0 s, not after the settling at")),
        ("late_start", shifted(1.1e-3), Some("not after the settling at")),
        ("early_start", shifted(-1.1e-3), Some("not after the settling at")),
        ("late_point", moved(100, 1.1e-3), Some("is off the uniform grid")),
        ("early_point", moved(100, -1.1e-3), Some("is off the uniform grid")),
        ("late_start_inside", shifted(0.9e-3), None),
        ("early_start_inside", shifted(-0.9e-3), None),
        ("late_point_inside", moved(100, 0.9e-3), None),
        ("early_point_inside", moved(100, -0.9e-3), None),
    ];
    for (what, times, refusal) in cases {
        let folder = run_folder(what, Some(log_text("-6.02060e+00", "-4.000000e+01")), Some(raw_record(&times, None)));
        let result = read(&folder);
        println!("{what}: record of {} points from {:e} s: {result:?}", times.len(), times[0]);
        match refusal {
            Some(words) => {
                let message = result.unwrap_err();
                assert!(message.contains(folder.join(fftcheck::RAW).to_str().unwrap()), "{what} does not name the raw file");
                assert!(message.contains(words), "{what} does not say '{words}'");
                assert!(!what.ends_with("_point") || message.contains("point 100 at"), "{what} does not name point 100");
            }
            None => assert!(result.unwrap().within(), "{what} does not read the tone"),
        }
        fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn table_without_a_quadrant_state_is_refused() {
    let mut table = states::table(14.174);
    table.states.retain(|s| s.k != 24);
    let result = vm::quadrant_states(&table);
    println!("without k = 24: {result:?}");
    let message = result.unwrap_err();
    assert!(message.contains(vm::KEY) && message.contains("k = 24"));

    // check the full table gives one state in each quadrant
    let found = vm::quadrant_states(&states::table(14.174)).unwrap();
    let signs: Vec<(u8, u8)> = found.iter().map(|s| (s.si, s.sq)).collect();
    println!("signs of k = 8, 24, 40, 56: {signs:?}");
    assert_eq!(signs, [(0, 0), (1, 0), (1, 1), (0, 1)]);
}

/// Run quevra fftcheck vm and print what it said
fn fftcheck_vm(folder: &Path, sizing: &Path, netlist: &Path) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_quevra"))
        .args(["fftcheck", "vm", "--workers", "2", "--sizing"])
        .arg(sizing)
        .arg("--netlist")
        .arg(netlist)
        .arg("--corners")
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/vm.limits.toml"))
        .arg("--out")
        .arg(folder.join("out"))
        .output()
        .expect("quevra runs");
    println!("quevra fftcheck vm --netlist {}: {}", netlist.display(), output.status);
    println!("stdout:\n{}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

#[test]
fn sizing_without_the_states_is_refused() {
    let folder = fresh_folder("sizing_without_the_states");
    let text = fs::read_to_string(case("vm_states.toml")).unwrap();
    for (what, edited, words) in [
        ("no_k_40", text.replace("k = 40", "k = 41"), vec![vm::KEY, "k = 40"]),
        ("nokit", text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), vec!["kit", "nokit"]),
    ] {
        let sizing = folder.join(format!("{what}.toml"));
        fs::write(&sizing, edited).unwrap();
        let output = fftcheck_vm(&folder, &sizing, &case("vm_linear.spice"));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{what}: fftcheck accepted the sizing");
        for word in std::iter::once(sizing.to_str().unwrap()).chain(words) {
            assert!(stderr.contains(word), "{what}: message does not name {word}");
        }
        assert!(!folder.join("out").exists(), "{what}: fftcheck wrote before refusing");
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn linear_stand_in_passes_and_compressing_one_fails() {
    let folder = fresh_folder("stand_ins");

    // a linear netlist agrees at every code
    let output = fftcheck_vm(&folder, &case("vm_states.toml"), &case("vm_linear.spice"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "fftcheck failed on a linear netlist");
    assert_eq!(stdout.lines().filter(|l| l.starts_with("tt ")).count(), 4, "fftcheck does not print four codes");
    assert!(stdout.contains("fftcheck PASS"));

    // a netlist that compresses the tone misses at every code
    let output = fftcheck_vm(&folder, &case("vm_states.toml"), &case("vm_compressing.spice"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "fftcheck passed a netlist that compresses the tone");
    assert!(stdout.contains("fftcheck FAIL: 4 of 4 codes over a limit"));
    fs::remove_dir_all(&folder).unwrap();
}
