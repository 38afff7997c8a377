// Size vm from the tables

mod common;

use quevra::blocks;
use quevra::gmid::lookup::Tables;
use quevra::gmid::sweep::{self, Plan};
use quevra::gmid::{Corner as MosCorner, Device, table};
use quevra::layout::rules::ACT_A;
use quevra::opcheck;
use quevra::size::passives::{self, Corner, Passives};
use quevra::size::procedure::{self, Inputs, Outcome};
use quevra::size::search;
use quevra::size::vm::{DeviceSize, Prediction, VmSizing};
use quevra::size::wiring::{ExtractionRules, Grid, Wiring};
use quevra::spec::VmSpec;
use quevra::spice::{Job, Runner};
use quevra::tile;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

/// Gate lengths of the fixture's tables, um
const LENGTHS_UM: [f64; 3] = [0.13, 0.5, 1.0];

/// Temperature of the fixture's tables, C
const TEMP_C: f64 = 27.0;

/// Lower end of budget.unit_current_ua's allowed range, uA
const LEAST_UNIT_UA: f64 = 5.0;

/// Unit current of a spec that is in range but low, uA
const LOW_UNIT_UA: f64 = 20.0;

/// Tables of both devices, the tt corner with its passives, and the committed spec
struct Fixture {
    spec: VmSpec,
    tables: Tables,
    corners: Vec<Corner>,
    passives: Vec<Passives>,
    wiring: Wiring,
}

fn manifest() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn committed_spec() -> PathBuf {
    manifest().join("specs/vm.toml")
}

/// Empty folder of its own for one test
fn fresh_folder(test: &str) -> PathBuf {
    common::fresh_folder(&format!("size_vm_{test}"))
}

fn fixture() -> &'static Fixture {
    static FIXTURE: OnceLock<Fixture> = OnceLock::new();
    FIXTURE.get_or_init(|| {
        let folder = fresh_folder("fixture");
        let runner = Runner::new(folder.join("runs"), 4);

        // characterise both devices at tt
        let plan = Plan { devices: Device::ALL.to_vec(), fingers_um: sweep::FINGER_WIDTHS_UM.to_vec(), corners: vec![MosCorner::Tt], temps_c: vec![TEMP_C], lengths_um: LENGTHS_UM.to_vec() };
        println!("fixture: characterising both devices at mos_tt, {TEMP_C} C, L {LENGTHS_UM:?} um");
        let (found, stats) = sweep::characterise(&plan, &runner).unwrap();
        println!("fixture: {} ngspice runs on {} workers in {:.1} s", stats.runs, stats.workers, stats.wall_s);

        // write and load the tables
        let tables_folder = folder.join("tables");
        fs::create_dir_all(&tables_folder).unwrap();
        for found_table in &found {
            let path = tables_folder.join(table::file_name(found_table.device, found_table.width_um, found_table.corner, found_table.temp_c));
            found_table.write(&path).unwrap();
        }
        let tables = Tables::load(&tables_folder).unwrap();

        // keep tt alone
        let limits = manifest().join("signoff/vm.limits.toml");
        let corners: Vec<Corner> = passives::read_corners(&limits).unwrap().into_iter().filter(|c| c.name == "tt").collect();
        assert_eq!(corners.len(), 1, "{} should hold exactly one tt corner", limits.display());
        println!("fixture: corner tt at {} V and {} C", corners[0].vdd, corners[0].temp);

        // characterise its passives
        let passives = passives::characterise(&corners, &procedure::RPPD_WIDTHS_UM, &runner).unwrap();
        for line in &passives[0].rppd {
            println!("fixture: rppd {} um at tt: {:.2} ohm/um, ends {:.2} ohm", line.w_um, line.ohm_per_um, line.ends_ohm);
        }

        // read the spec and estimate its wiring
        let spec = VmSpec::read(&committed_spec()).unwrap();
        println!("fixture: read {}", committed_spec().display());
        let grid = Grid { active_rows: blocks::vm::ARRAY_ROWS, active_columns: blocks::vm::ARRAY_COLUMNS };
        let wiring = quevra::size::wiring::estimate(&spec.layout, &grid, &ExtractionRules::kit().unwrap()).unwrap();
        println!("fixture: wiring\n{}", wiring.describe());

        // drop the scratch files; the tables stay in memory
        fs::remove_dir_all(&folder).unwrap();
        Fixture { spec, tables, corners, passives, wiring }
    })
}

/// Run the procedure on the fixture with another spec
fn size(spec: &VmSpec) -> Outcome {
    let fixture = fixture();
    let inputs = Inputs { spec, tables: &fixture.tables, corners: &fixture.corners, passives: &fixture.passives, wiring: &fixture.wiring };
    procedure::size(&inputs, &mut |line| println!("  size: {line}")).unwrap()
}

/// Sizing of the committed spec, found once
fn sizing() -> &'static VmSizing {
    static SIZING: OnceLock<VmSizing> = OnceLock::new();
    SIZING.get_or_init(|| {
        println!("sizing the committed spec at tt");
        match size(&fixture().spec) {
            Outcome::Sized(sizing) => sizing,
            Outcome::Refused { misses, .. } => {
                let lines: Vec<String> = misses.iter().map(|m| m.to_string()).collect();
                panic!("the committed spec is refused at tt:\n  {}", lines.join("\n  "));
            }
        }
    })
}

fn typical(sizing: &VmSizing) -> &Prediction {
    opcheck::vm::prediction(sizing, "tt").unwrap()
}

/// Committed spec text with the one line that starts with `start` replaced
fn edited_spec(start: &str, line: &str) -> String {
    let text = fs::read_to_string(committed_spec()).unwrap();
    let matching = text.lines().filter(|l| l.starts_with(start)).count();
    assert_eq!(matching, 1, "{start} should start exactly one line of the spec");
    let lines: Vec<&str> = text.lines().map(|l| if l.starts_with(start) { line } else { l }).collect();
    lines.join("\n") + "\n"
}

#[test]
fn lsb_gm_matches_its_table_entry() {
    let sizing = sizing();
    let bias = &typical(sizing).bias;
    let pair = &sizing.unit.pair;

    // take the pair's operating point
    let side_ua = bias.unit_ua / 2.0;
    let density = side_ua / pair.w_um;
    println!(
        "tt pair: W {} um, L {} um, ID {side_ua:.3} uA ({density:.4} uA/um), source and VSB {:.4} V, VDS {:.4} V",
        pair.w_um, pair.l_um, bias.tail_vds_v, bias.pair_vds_v
    );

    // look up its row
    let nmos = fixture().tables.curves(Device::LvNmos, MosCorner::Tt, TEMP_C).unwrap();
    let row = nmos.vgs_for_density(pair.l_um, bias.pair_vds_v, bias.tail_vds_v, density).unwrap();
    println!("table row: VGS {:.4} V, gm/ID {:.3} 1/V", row.vgs_v, row.gm_id_v);

    // compare gm
    let gm_ms = row.gm_id_v * side_ua * 1e-3;
    let difference = gm_ms / bias.gm_lsb_ms - 1.0;
    println!("LSB gm: by hand {gm_ms:.5} mS, predicted {:.5} mS, difference {:+.3} %", bias.gm_lsb_ms, 100.0 * difference);
    assert!(difference.abs() <= 0.005, "LSB gm differs by {:+.3} %", 100.0 * difference);
}

#[test]
fn starved_spec_is_refused_naming_the_corner() {
    let folder = fresh_folder("starved_spec");
    let path = folder.join("vm.toml");
    fs::write(&path, edited_spec("unit_current_ua =", &format!("unit_current_ua = {LEAST_UNIT_UA:.1}"))).unwrap();
    let spec = VmSpec::read(&path).unwrap();
    println!("sizing at budget.unit_current_ua = {} uA", spec.budget.unit_current_ua);

    // size and list the misses
    let Outcome::Refused { best, misses } = size(&spec) else {
        panic!("a unit current of {LEAST_UNIT_UA} uA was sized");
    };
    println!("refused; the best sizing has {:.2} uA units and misses:", typical(&best).bias.unit_ua);
    for miss in &misses {
        println!("  {miss}");
    }
    assert!(misses.iter().any(|m| m.figure == "gain_fs_db" && m.corner == "tt"), "no gain_fs_db miss at tt");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn gate_load_does_not_follow_the_code() {
    let prediction = typical(sizing());
    let (on, off) = (prediction.gate_load_ff, prediction.gate_load_off_ff);
    let difference = off / on - 1.0;
    println!("gate load at tt: steered {on:.3} fF, dumped to vdd {off:.3} fF, difference {:+.3} %", 100.0 * difference);
    assert!(difference.abs() <= 0.01, "gate load moves by {:+.3} % with the code", 100.0 * difference);
}

#[test]
fn tail_currents_hold_at_codes_0_0_and_15_15() {
    let sizing = sizing();
    let folder = fresh_folder("tail_currents");

    // list the block with every cell under it
    let (block, cells) = blocks::vm::block_cells(sizing).unwrap();
    let written = tile::write_netlist(&block, &cells, &folder).unwrap();
    for path in &written {
        println!("wrote {}", path.display());
    }
    let netlist = folder.join(format!("{}.spice", block.cell));

    // run both codes at tt
    let corner = &fixture().corners[0];
    let codes = [("0,0", [0, 0, 0, 0]), ("15,15", [0, 0, 15, 15])];
    let jobs: Vec<Job> = codes
        .iter()
        .map(|(state, code)| Job { name: format!("opcheck tt {state}"), deck: opcheck::vm::deck(&netlist, corner, state, true, *code) })
        .collect();
    let names = opcheck::vm::printed(true);
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    println!("running {} .op decks at tt", jobs.len());
    let (runs, _) = Runner::new(folder.join("runs"), 2)
        .run(&jobs, |_, run| {
            let log = fs::read_to_string(run.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
            opcheck::read_printed(&log, &names)
        })
        .unwrap();
    let (dumped, steered) = (&runs[0], &runs[1]);

    // compare each unit's tail current
    let units = opcheck::vm::units();
    assert_eq!(units.len(), 30, "the block should have 30 units");
    let mut largest = (0.0_f64, String::new());
    for unit in &units {
        let key = format!("tail_ua_{unit}");
        let difference = dumped[&key] / steered[&key] - 1.0;
        println!("{unit:<8} code 0,0 {:>9.4} uA, code 15,15 {:>9.4} uA, difference {:+.3} %", dumped[&key], steered[&key], 100.0 * difference);
        if difference.abs() > largest.0.abs() {
            largest = (difference, unit.clone());
        }
    }
    println!("largest difference {:+.3} % at {} (predicted unit current {:.3} uA)", 100.0 * largest.0, largest.1, typical(sizing).bias.unit_ua);
    assert!(largest.0.abs() <= 0.02, "the tail current of {} moves by {:+.3} % with the code", largest.1, 100.0 * largest.0);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn sized_block_devices_hold_act_a() {
    let folder = fresh_folder("low_unit_current");
    let path = folder.join("vm.toml");
    fs::write(&path, edited_spec("unit_current_ua =", &format!("unit_current_ua = {LOW_UNIT_UA:.1}"))).unwrap();
    let spec = VmSpec::read(&path).unwrap();
    println!("sizing at budget.unit_current_ua = {} uA", spec.budget.unit_current_ua);

    // size; a refusal draws nothing
    let sizing = match size(&spec) {
        Outcome::Sized(sizing) => sizing,
        Outcome::Refused { misses, .. } => {
            println!("refused with {} misses, so no device is drawn", misses.len());
            fs::remove_dir_all(&folder).unwrap();
            return;
        }
    };
    println!("sized at {:.2} uA units", typical(&sizing).bias.unit_ua);

    // list the block's transistors
    let b = sizing.block().unwrap();
    let devices: [(&str, &DeviceSize); 24] = [
        ("replica.tail", &b.replica.tail),
        ("replica.pair", &b.replica.pair),
        ("replica.switch", &b.replica.switch),
        ("master.tail", &b.master.tail),
        ("master.pair", &b.master.pair),
        ("reference.diode", &b.reference.diode),
        ("reference.mirror", &b.reference.mirror),
        ("reference.pmos", &b.reference.pmos),
        ("reference.startup_pull", &b.reference.startup_pull),
        ("reference.startup_sense", &b.reference.startup_sense),
        ("reference.startup_kick", &b.reference.startup_kick),
        ("mirrors.finger", &b.mirrors.finger),
        ("mirrors.trickle", &b.mirrors.trickle),
        ("mirrors.master_switch", &b.mirrors.master_switch),
        ("mirrors.switch", &b.mirrors.switch),
        ("amplifier.pair", &b.amplifier.pair),
        ("amplifier.load", &b.amplifier.load),
        ("follower", &b.follower),
        ("logic.nmos", &b.logic.nmos),
        ("logic.pmos", &b.logic.pmos),
        ("logic.pulldown", &b.logic.pulldown),
        ("logic.line_nmos", &b.logic.line_nmos),
        ("logic.line_pmos", &b.logic.line_pmos),
        ("logic.nor_pmos", &b.logic.nor_pmos),
    ];

    // compare each finger with Act.a
    let mut narrow = Vec::new();
    for (name, size) in devices {
        let finger_nm = size.w_um * 1000.0 / size.fingers as f64;
        if finger_nm < ACT_A as f64 - 1e-6 {
            println!("{name}: W {} um in {} fingers, {finger_nm:.0} nm per finger, below Act.a ({ACT_A} nm)", size.w_um, size.fingers);
            narrow.push(name);
        }
    }
    println!("{} of {} transistors below Act.a", narrow.len(), devices.len());
    assert!(narrow.is_empty(), "sized devices below Act.a: {}", narrow.join(", "));
    fs::remove_dir_all(&folder).unwrap();
}

/// Run quevra in `folder` and print what it said on stderr
fn quevra(folder: &Path, args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_quevra")).args(args).current_dir(folder).output().expect("quevra runs");
    println!("quevra {}: {}", args.join(" "), output.status);
    println!("stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

/// Expect a failure whose message holds every one of `words`
fn assert_fails(output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "quevra accepted the call");
    for word in words {
        assert!(stderr.contains(word), "message does not name {word}");
    }
}

#[test]
fn opcheck_without_sizing_names_the_file() {
    let folder = fresh_folder("opcheck_without_sizing");
    let missing = folder.join("absent_sizing.toml");
    let output = quevra(&folder, &["opcheck", "vm", "--sizing", missing.to_str().unwrap()]);
    assert_fails(&output, &[missing.to_str().unwrap(), "cannot read the sizing file"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn opcheck_without_netlist_says_to_tile() {
    let folder = fresh_folder("opcheck_without_netlist");
    let sizing_path = folder.join("sizing.toml");
    sizing().write(&sizing_path).unwrap();
    println!("wrote {}", sizing_path.display());
    let missing = folder.join("absent_vm.spice");
    let output = quevra(&folder, &["opcheck", "vm", "--sizing", sizing_path.to_str().unwrap(), "--netlist", missing.to_str().unwrap()]);
    assert_fails(&output, &[missing.to_str().unwrap(), "does not exist", "quevra tile vm"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn size_of_garbled_spec_names_the_file() {
    let folder = fresh_folder("size_of_garbled_spec");
    let garbled = folder.join("garbled_vm.toml");
    fs::write(&garbled, edited_spec("[budget]", "[budget")).unwrap();
    let output = quevra(&folder, &["size", "vm", "--spec", garbled.to_str().unwrap()]);
    assert_fails(&output, &[garbled.to_str().unwrap()]);

    // check that nothing was written beside the spec
    let left: Vec<String> = fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    println!("left in the folder: {left:?}");
    assert_eq!(left, ["garbled_vm.toml"], "size vm wrote beside a garbled spec");
    fs::remove_dir_all(&folder).unwrap();
}

// The model reads within 0.2 dB of the wired .ac at the sized corners; a
// factor of 2 in gain is 6 dB, far past this allowance.
const GAIN_ALLOWANCE_DB: f64 = 0.5;

#[test]
fn predicted_gain_matches_a_schematic_ac() {
    let sizing = sizing();
    let folder = fresh_folder("predicted_gain");

    // write the wired netlist and run its .ac at full scale
    fs::write(folder.join("vm_wired.spice"), search::wired_netlist(sizing).unwrap()).unwrap();
    let netlist = fs::canonicalize(folder.join("vm_wired.spice")).unwrap();
    let corner = &fixture().corners[0];
    let job = Job { name: "ac tt".to_string(), deck: search::ac_deck(&netlist, corner, 2.4e9) };
    let (gains, _) = Runner::new(folder.join("runs"), 1)
        .run(&[job], |_, run| {
            let log = fs::read_to_string(run.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
            Ok(opcheck::read_printed(&log, &["gain_db"])?["gain_db"])
        })
        .unwrap();

    // compare with the sizing's gain chain
    let predicted = typical(sizing).gain_fs_db;
    println!("gain_fs at tt: predicted {predicted:.3} dB, wired schematic .ac {:.3} dB, difference {:+.3} dB", gains[0], predicted - gains[0]);
    assert!((predicted - gains[0]).abs() <= GAIN_ALLOWANCE_DB, "the predicted gain is {:+.3} dB from the .ac", predicted - gains[0]);
    fs::remove_dir_all(&folder).unwrap();
}

/// Sizing text with one line of the wiring table replaced
fn edited_sizing(folder: &Path, table: &str, key: &str, line: &str) -> PathBuf {
    let path = folder.join("sizing.toml");
    sizing().write(&path).unwrap();
    let text = fs::read_to_string(&path).unwrap();
    let mut inside = false;
    let mut replaced = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|l| {
            if l.starts_with('[') {
                inside = l == format!("[{table}]");
            }
            if inside && l.starts_with(key) {
                replaced += 1;
                line.to_string()
            } else {
                l.to_string()
            }
        })
        .collect();
    assert_eq!(replaced, 1, "{table}.{key} should be one line of the sizing");
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

#[test]
fn missing_or_garbled_wiring_entry_is_refused() {
    let folder = fresh_folder("wiring_entry");
    for (what, key, line, named) in [
        ("missing", "ff", "", "block.wiring.output"),
        ("garbled", "ff", "ff = \"x\"", "block.wiring.output.ff"),
        ("no source", "source", "", "block.wiring.output"),
        ("negative", "ff", "ff = -0.001", "block.wiring.output.ff"),
        ("not finite", "ff", "ff = nan", "block.wiring.output.ff"),
    ] {
        let path = edited_sizing(&folder, "block.wiring.output", key, line);
        let result = VmSizing::read(&path);
        println!("{what} block.wiring.output.{key}: {:?}", result.as_ref().err());
        let message = result.expect_err("the sizing was read");
        assert!(message.contains(named), "the message does not name {named}");
        assert!(message.contains(path.to_str().unwrap()), "the message does not name the file");
    }
    fs::remove_dir_all(&folder).unwrap();
}

/// The decode gates of the block alone, with the magnitude and sign inputs as sources
fn decode_deck(sizing: &VmSizing, corner: &Corner, sign: u8, magnitude: u8) -> String {
    let block = blocks::vm::block(sizing).unwrap();
    let logic: Vec<_> = block
        .instances
        .iter()
        .filter(|i| ["isi", "idi", "npi", "nni"].iter().any(|p| i.name.starts_with(p)))
        .cloned()
        .collect();
    let placement = quevra::place::Placement { cell: "decode".to_string(), instances: logic, ..block };
    let mut deck = format!("vm decode sign {sign} magnitude {magnitude}\n.lib cornerMOSlv.lib {}\n", corner.mos_section());
    deck += &quevra::netlist::spice(&placement).replace(".subckt decode", "* decode").replace(".ends decode", "");
    deck += "vdd vdd 0 1.2\nvss vss 0 0\n";
    deck += &format!("vsi si 0 {}\n", if sign == 1 { 1.2 } else { 0.0 });
    for bit in 0..4 {
        deck += &format!("vi{bit} i{bit} 0 {}\n", if magnitude >> bit & 1 == 1 { 1.2 } else { 0.0 });
    }
    deck += ".control\nset num_threads=1\nop\n";
    for bit in 0..4 {
        for line in ["p", "n", "d"] {
            deck += &format!("let {line}{bit} = v({line}i{bit})\nprint {line}{bit}\n");
        }
    }
    deck + ".endc\n.end\n"
}

#[test]
fn decode_truth_table_of_one_array() {
    let sizing = sizing();
    let folder = fresh_folder("decode");
    let corner = &fixture().corners[0];

    // one .op of the decode gates for each sign and magnitude
    let mut jobs = Vec::new();
    for sign in 0..2u8 {
        for magnitude in 0..16u8 {
            jobs.push(Job { name: format!("decode {sign} {magnitude}"), deck: decode_deck(sizing, corner, sign, magnitude) });
        }
    }
    let names: Vec<String> = (0..4).flat_map(|bit| ["p", "n", "d"].map(|l| format!("{l}{bit}"))).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    println!("running {} .op decks of the decode gates at tt", jobs.len());
    let (levels, _) = Runner::new(folder.join("runs"), 2)
        .run(&jobs, |_, run| {
            let log = fs::read_to_string(run.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
            opcheck::read_printed(&log, &refs)
        })
        .unwrap();

    // exactly the expected line high on every bit
    let mut wrong = Vec::new();
    for (index, measured) in levels.iter().enumerate() {
        let (sign, magnitude) = (index / 16, index % 16);
        for bit in 0..4 {
            let on = magnitude >> bit & 1 == 1;
            let expected = if !on { "d" } else if sign == 0 { "p" } else { "n" };
            for line in ["p", "n", "d"] {
                let level = measured[&format!("{line}{bit}")];
                let high = line == expected;
                if (high && level < 1.1) || (!high && level > 0.1) {
                    wrong.push(format!("sign {sign} magnitude {magnitude:04b} bit {bit}: {line} at {level:.3} V"));
                }
            }
        }
        println!("sign {sign} magnitude {magnitude:04b}: checked");
    }
    println!("{} of {} line levels wrong", wrong.len(), 32 * 12);
    assert!(wrong.is_empty(), "decode errors:\n  {}", wrong.join("\n  "));
    fs::remove_dir_all(&folder).unwrap();
}
