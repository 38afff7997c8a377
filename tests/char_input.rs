// Char input refusals

mod common;

use quevra::gmid::sweep::Plan;
use quevra::gmid::{Corner, Device};
use serde::Deserialize;
use std::ffi::OsString;
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

/// One bad call of quevra char
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    name: String,
    args: Vec<String>,
    words: Vec<String>,
    #[serde(default)]
    fake_ngspice: Option<String>,
    #[serde(default)]
    empty_path: bool,
    #[serde(default)]
    out_under_file: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Cases {
    case: Vec<Case>,
}

fn cases_folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/char")
}


fn read_case(name: &str) -> Case {
    let path = cases_folder().join("bad_input.toml");
    let text = fs::read_to_string(&path).unwrap();
    let cases: Cases = toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    cases.case.into_iter().find(|c| c.name == name).unwrap_or_else(|| panic!("{}: no case {name}", path.display()))
}

/// Every file below a folder, as paths relative to it
fn files_below(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    let Ok(entries) = fs::read_dir(folder) else {
        return files;
    };
    for entry in entries {
        let path = entry.unwrap().path();
        if path.is_dir() {
            files.extend(files_below(&path).into_iter().map(|p| Path::new(path.file_name().unwrap()).join(p)));
        } else {
            files.push(PathBuf::from(path.file_name().unwrap()));
        }
    }
    files.sort();
    files
}

/// Run the named case of bad_input.toml and check that quevra refuses it cleanly
fn assert_refused(name: &str) {
    let case = read_case(name);
    let folder = common::fresh_folder(name);
    let cases = cases_folder();
    let mut out = folder.join("out");

    // place --out below a regular file
    if case.out_under_file {
        let file = folder.join("plain_file");
        fs::write(&file, b"a file, not a folder\n").unwrap();
        out = file.join("out");
    }
    let fill = |text: &str| {
        text.replace("{out}", &out.display().to_string()).replace("{cases}", &cases.display().to_string())
    };

    // Point PDK_ROOT at a stand-in kit, because the runner refuses a missing
    // kit before it starts ngspice and the fake ngspice reads no models.
    let pdk = folder.join("pdk");
    let spice_folder = pdk.join("ihp-sg13g2/libs.tech/ngspice");
    fs::create_dir_all(&spice_folder).unwrap();
    fs::write(spice_folder.join(".spiceinit"), "* stand-in kit of tests/char_input.rs\n").unwrap();

    // set up PATH
    let mut command = Command::new(env!("CARGO_BIN_EXE_quevra"));
    command.env("PDK_ROOT", &pdk);
    if case.empty_path {
        let empty = folder.join("empty_bin");
        fs::create_dir_all(&empty).unwrap();
        command.env("PATH", &empty);
    }
    if let Some(script) = &case.fake_ngspice {
        let bin = folder.join("fake_bin");
        fs::create_dir_all(&bin).unwrap();
        let ngspice = bin.join("ngspice");
        fs::write(&ngspice, format!("#!/bin/sh\n{}\n", fill(script))).unwrap();
        fs::set_permissions(&ngspice, fs::Permissions::from_mode(0o755)).unwrap();
        let path = std::env::var_os("PATH").unwrap_or_default();
        let joined: OsString = std::env::join_paths(std::iter::once(bin).chain(std::env::split_paths(&path))).unwrap();
        command.env("PATH", joined);
        println!("{name}: fake ngspice runs '{}'", fill(script));
    }

    // run quevra char
    let args: Vec<String> = case.args.iter().map(|a| fill(a)).collect();
    println!("{name}: quevra char {} --out {}", args.join(" "), out.display());
    let output = command.arg("char").args(&args).arg("--out").arg(&out).output().expect("quevra runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{name}: {}", output.status);
    println!("{name}: stderr: {}", stderr.trim_end());

    // check the exit and the message
    assert!(output.status.code().is_some_and(|code| code != 0), "{name}: quevra exited with {}", output.status);
    for word in case.words.iter().map(|w| fill(w)) {
        assert!(stderr.contains(&word), "{name}: message does not name {word}");
    }

    // check that no table was left
    let left = files_below(&out);
    println!("{name}: {} holds {left:?}", out.display());
    let tables: Vec<&PathBuf> = left.iter().filter(|p| p.extension().is_some_and(|e| e == "txt")).collect();
    assert!(tables.is_empty(), "{name}: tables left in {}: {tables:?}", out.display());
}

#[test]
fn unknown_device_is_refused() {
    assert_refused("unknown_device_is_refused");
}

#[test]
fn unknown_corner_is_refused() {
    assert_refused("unknown_corner_is_refused");
}

#[test]
fn temperature_below_range_is_refused() {
    assert_refused("temperature_below_range_is_refused");
}

#[test]
fn temperature_above_range_is_refused() {
    assert_refused("temperature_above_range_is_refused");
}

#[test]
fn out_below_a_file_is_refused() {
    assert_refused("out_below_a_file_is_refused");
}

#[test]
fn missing_ngspice_is_refused() {
    assert_refused("missing_ngspice_is_refused");
}

#[test]
fn failing_ngspice_is_refused() {
    assert_refused("failing_ngspice_is_refused");
}

#[test]
fn empty_raw_files_are_refused() {
    assert_refused("empty_raw_files_are_refused");
}

#[test]
fn truncated_raw_files_are_refused() {
    assert_refused("truncated_raw_files_are_refused");
}

#[test]
fn temperature_range_ends_are_accepted() {
    for (temp_c, accepted) in [(-55.0, true), (150.0, true), (-55.5, false), (150.5, false)] {
        let plan = Plan { devices: vec![Device::LvNmos], fingers_um: vec![2.0],
            corners: vec![Corner::Tt],
            temps_c: vec![temp_c],
            lengths_um: vec![0.13],
        };
        let result = plan.check();
        println!("{temp_c} C: {result:?}");
        assert_eq!(result.is_ok(), accepted, "{temp_c} C");
    }
}
