// quevra command line

use clap::{Parser, Subcommand, ValueEnum};
use quevra::blocks;
use quevra::gmid::sweep::{self, Plan};
use quevra::gmid::{Corner, Device, table};
use quevra::spice::Runner;
use quevra::size::vm::VmSizing;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "quevra", version, about = "Sizing tool and array compiler for SG13G2 phased-array receive blocks")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Study a block's predicted gain against the .ac of its stacks
    Study {
        #[command(subcommand)]
        block: StudyBlock,
    },
    /// Check a block's netlist against its sizing with ngspice .op
    Opcheck {
        #[command(subcommand)]
        block: OpcheckBlock,
    },
    /// Check a block's .ac gain and phase against a single-tone .tran FFT
    Fftcheck {
        #[command(subcommand)]
        block: FftcheckBlock,
    },
    /// Size a block from its spec and the gm/ID tables
    Size {
        #[command(subcommand)]
        block: SizeBlock,
    },
    /// Characterise a kit device into gm/ID tables, one per corner and temperature
    Char {
        /// sg13_lv_nmos, sg13_lv_pmos or both
        #[arg(long, value_delimiter = ',', required = true)]
        device: Vec<String>,
        /// MOS corners, from mos_tt, mos_ss, mos_ff, mos_sf and mos_fs
        #[arg(long, value_delimiter = ',', default_value = "mos_tt,mos_ss,mos_ff,mos_sf,mos_fs")]
        corners: Vec<String>,
        /// Temperatures in C
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_value = "-40,27,85")]
        temps: Vec<f64>,
        /// Gate lengths in um
        #[arg(long, value_delimiter = ',', default_value = "0.13,0.18,0.25,0.35,0.5,0.7,1.0")]
        lengths: Vec<f64>,
        /// Finger widths in um
        #[arg(long, value_delimiter = ',', default_value = "2,1,0.3")]
        fingers: Vec<f64>,
        /// Folder for the tables
        #[arg(long)]
        out: PathBuf,
        /// Parallel ngspice runs (default: one per core)
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Read a block's wiring capacitance from its extracted netlist
    Wiring {
        #[command(subcommand)]
        block: WiringBlock,
    },
    /// Draw a block's cells and write their netlist, GDS, LEF and placement
    Tile {
        #[command(subcommand)]
        block: TileBlock,
    },
    /// Read a block's written GDS back and check its dummy ring and guard ring
    Layoutcheck {
        #[command(subcommand)]
        block: LayoutcheckBlock,
    },
}

#[derive(Subcommand)]
enum StudyBlock {
    /// Predicted gain_fs of the phase shifter against the .ac of the folded and the quad stack
    Vm {
        /// The block's specification, for its frequency
        #[arg(long, default_value = "specs/vm.toml")]
        spec: PathBuf,
        /// Sizing file to study
        #[arg(long, default_value = "build/vm/sizing.toml")]
        sizing: PathBuf,
        /// Limits file whose corners the study runs
        #[arg(long, default_value = "signoff/vm.limits.toml")]
        corners: PathBuf,
        /// Folder for the netlists and run folders
        #[arg(long, default_value = "build/vm/study")]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum OpcheckBlock {
    /// The vector-modulator phase shifter
    Vm {
        /// Sizing that the netlist was written from
        #[arg(long, default_value = "build/vm/sizing.toml")]
        sizing: PathBuf,
        /// Whole-block netlist
        #[arg(long, default_value = "build/vm/vm.spice")]
        netlist: PathBuf,
        /// Limits file whose corners the check runs at
        #[arg(long, default_value = "signoff/vm.limits.toml")]
        corners: PathBuf,
        /// Folder for the run folders
        #[arg(long, default_value = "build/vm/opcheck")]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum FftcheckBlock {
    /// The vector-modulator phase shifter
    Vm {
        /// Sizing whose state table gives the codes
        #[arg(long, default_value = "build/vm/sizing.toml")]
        sizing: PathBuf,
        /// Whole-block netlist
        #[arg(long, default_value = "build/vm/vm.spice")]
        netlist: PathBuf,
        /// Limits file whose tt corner the check runs at
        #[arg(long, default_value = "signoff/vm.limits.toml")]
        corners: PathBuf,
        /// Folder for the run folders
        #[arg(long, default_value = "build/vm/fftcheck")]
        out: PathBuf,
        /// Parallel ngspice runs (default: one per core)
        #[arg(long)]
        workers: Option<usize>,
    },
}

#[derive(Subcommand)]
enum SizeBlock {
    /// The vector-modulator phase shifter
    Vm {
        /// The block's specification
        #[arg(long)]
        spec: PathBuf,
        /// Folder of the gm/ID tables
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        /// Limits file whose corners the sizing must hold
        #[arg(long, default_value = "signoff/vm.limits.toml")]
        corners: PathBuf,
        /// Sizing file to write
        #[arg(long, default_value = "build/vm/sizing.toml")]
        out: PathBuf,
        /// Wiring read from the extracted array, in place of the routed estimate
        #[arg(long)]
        wiring: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum WiringBlock {
    /// The phase shifter's array, vm_array
    Vm {
        /// Flat extracted netlist of the array, with its capacitors
        #[arg(long)]
        netlist: PathBuf,
        /// Extracted wiring file to write
        #[arg(long)]
        out: PathBuf,
        /// Committed wiring file that each worst value must stay within 3 percent of
        #[arg(long)]
        against: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum TileBlock {
    /// The vector-modulator phase shifter
    Vm {
        /// Draw only these cells (default: the tiles, the array and the whole block's netlist)
        #[arg(long, value_enum)]
        cell: Option<VmCell>,
        /// Sizing file to draw from
        #[arg(long, default_value = "build/vm/sizing.toml")]
        sizing: PathBuf,
        /// Folder for the views
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum LayoutcheckBlock {
    /// The phase shifter's array, vm_array
    Vm {
        /// Written GDS of the array
        #[arg(long, default_value = "build/vm/vm_array.gds")]
        gds: PathBuf,
        /// Sizing whose [block.grid] gives the active grid
        #[arg(long, default_value = "build/vm/sizing.toml")]
        sizing: PathBuf,
    },
}

#[derive(Clone, Copy, ValueEnum)]
enum VmCell {
    /// The array tiles alone, vm_unit and vm_dummy
    Unit,
}

/// Refuse an output folder that cannot be written, before any run starts
fn writable_folder(out: &Path) -> Result<(), String> {
    let shown = out.display();
    std::fs::create_dir_all(out).map_err(|e| format!("{shown}: cannot create the output folder: {e}"))?;
    let probe = out.join(".quevra_write_probe");
    std::fs::write(&probe, b"").map_err(|e| format!("{shown}: cannot write into the output folder: {e}"))?;
    std::fs::remove_file(&probe).map_err(|e| format!("{shown}: {e}"))
}

fn characterise(devices: &[String], fingers: Vec<f64>, corners: &[String], temps: Vec<f64>, lengths: Vec<f64>, out: &Path, workers: Option<usize>) -> Result<(), String> {
    let plan = Plan {
        devices: devices.iter().map(|d| Device::parse(d)).collect::<Result<_, _>>()?,
        fingers_um: fingers,
        corners: corners.iter().map(|c| Corner::parse(c)).collect::<Result<_, _>>()?,
        temps_c: temps,
        lengths_um: lengths,
    };
    plan.check()?;
    writable_folder(out)?;
    let runs = out.join("runs");
    let runner = match workers {
        Some(n) => Runner::new(runs, n),
        None => Runner::per_core(runs),
    };
    let names: Vec<&str> = plan.devices.iter().map(|d| d.name()).collect();
    println!(
        "quevra: characterising {} in {} finger widths at {} corners, {} temperatures and {} lengths on {} workers",
        names.join(" and "),
        plan.fingers_um.len(),
        plan.corners.len(),
        plan.temps_c.len(),
        plan.lengths_um.len(),
        runner.workers
    );
    let start = std::time::Instant::now();
    let (tables, stats) = sweep::characterise(&plan, &runner)?;

    // write the tables in parallel, one thread per worker
    let paths: Vec<PathBuf> = tables.iter().map(|t| out.join(table::file_name(t.device, t.width_um, t.corner, t.temp_c))).collect();
    let chunk = tables.len().div_ceil(runner.workers);
    std::thread::scope(|scope| {
        let writers: Vec<_> = tables
            .chunks(chunk)
            .zip(paths.chunks(chunk))
            .map(|(group, group_paths)| scope.spawn(move || group.iter().zip(group_paths).try_for_each(|(t, path)| t.write(path))))
            .collect();
        writers.into_iter().try_for_each(|w| w.join().expect("table writer panicked"))
    })?;
    for path in &paths {
        println!("quevra: wrote {}", path.display());
    }

    // compare the whole command with ngspice's own CPU time
    let wall_s = start.elapsed().as_secs_f64();
    let ideal = stats.ngspice_cpu_s / stats.workers as f64;
    println!(
        "quevra: {} ngspice runs on {} workers: {:.1} s wall, {:.1} s ngspice CPU, wall over ngspice CPU per worker {:.3}",
        stats.runs, stats.workers, wall_s, stats.ngspice_cpu_s, wall_s / ideal
    );
    Ok(())
}

fn size_vm(spec_path: &Path, tables: &Path, corners: &Path, out: &Path, extracted: Option<&Path>) -> Result<(), String> {
    use quevra::size::{passives, procedure, search, wiring};
    let spec = quevra::spec::VmSpec::read(spec_path)?;
    let corners = passives::read_corners(corners)?;
    let tables = quevra::gmid::lookup::Tables::load(tables)?;
    let folder = out.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    writable_folder(folder)?;

    // wiring: the routed estimate, or the extracted array's
    let grid = wiring::Grid { active_rows: blocks::vm::ARRAY_ROWS, active_columns: blocks::vm::ARRAY_COLUMNS };
    let rules = match extracted {
        Some(_) => None,
        None => Some(wiring::ExtractionRules::kit()?),
    };
    let wired = match (extracted, &rules) {
        (Some(path), _) => wiring::read_extracted(path)?,
        (None, Some(rules)) => wiring::estimate(&spec.layout, &grid, rules).map_err(|e| format!("{}: {e}", spec_path.display()))?,
        (None, None) => unreachable!("the kit's rules are read when no extracted wiring is given"),
    };

    // read the kit's rules for the estimate that the extracted wiring is compared with
    let estimate_rules = match extracted {
        Some(_) => Some(wiring::ExtractionRules::kit()?),
        None => None,
    };

    println!("quevra: characterising rppd and cap_cmim at {} corners", corners.len());
    let runner = Runner::per_core(folder.join("runs"));
    let passives = passives::characterise(&corners, &procedure::RPPD_WIDTHS_UM, &runner)?;
    let inputs = procedure::Inputs { spec: &spec, tables: &tables, corners: &corners, passives: &passives, wiring: &wired };
    let setting = search::Setting { inputs, rules: rules.as_ref(), grid, runner: &runner, folder: folder.join("ac") };
    let outcome = search::search(&setting, &mut |line| println!("quevra: {line}"))?;
    let compare = |sizing: &VmSizing, rules: &wiring::ExtractionRules| {
        quevra::size::extracted::compare(&setting, sizing, rules, &mut |line| println!("quevra: {line}"))
    };
    match outcome {
        search::Searched::Sized(mut sizing) => {
            if let Some(rules) = &estimate_rules {
                let margins = compare(&sizing, rules)?;
                sizing.block.as_mut().expect("a sized block").wiring_compare = Some(margins);
            }
            print!("{}", procedure::report(&spec, &sizing)?);
            sizing.write(out)?;
            println!("quevra: wrote {}", out.display());
            let script = folder.join("state_table.spice");
            let table = quevra::size::states::ngspice_script(&sizing.block()?.states);
            std::fs::write(&script, table).map_err(|e| format!("{}: {e}", script.display()))?;
            println!("quevra: wrote {}", script.display());
            let netlist = folder.join("vm_wired.spice");
            std::fs::write(&netlist, search::wired_netlist(&sizing)?).map_err(|e| format!("{}: {e}", netlist.display()))?;
            println!("quevra: wrote {}", netlist.display());
            Ok(())
        }
        search::Searched::Refused { best, reason } => {
            if let Some(rules) = &estimate_rules {
                compare(&best, rules)?;
            }
            print!("{}", procedure::report(&spec, &best)?);
            Err(format!("refused: {reason}"))
        }
    }
}

fn wiring_vm(netlist: &Path, out: &Path, against: Option<&Path>) -> Result<(), String> {
    use quevra::size::extracted;
    let sums = extracted::read_netlist(netlist)?;
    let figures = sums.figures()?;
    println!("quevra: {}", figures.source);
    print!("{}", figures.describe());

    // refuse to hold a file against itself
    let mut command = format!("quevra wiring vm --netlist {} --out {}", netlist.display(), out.display());
    if let Some(committed) = against {
        if let (Ok(written), Ok(held)) = (std::fs::canonicalize(out), std::fs::canonicalize(committed))
            && written == held
        {
            return Err(format!("{}: --out and --against name the same file", out.display()));
        }
        command += &format!(" --against {}", committed.display());
    }

    // write the file whole, then compare
    writable_folder(out.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new(".")))?;
    let temporary = out.with_extension("toml.partial");
    std::fs::write(&temporary, figures.toml(&command)).map_err(|e| format!("{}: {e}", temporary.display()))?;
    std::fs::rename(&temporary, out).map_err(|e| format!("{}: {e}", out.display()))?;
    println!("quevra: wrote {}", out.display());
    if let Some(committed) = against {
        print!("{}", extracted::check_against(&figures.wiring(), committed)?);
        println!("quevra: every worst value is within {} % of {}", extracted::DRIFT_LIMIT_PCT, committed.display());
        print!("quevra: {}", extracted::check_nets_against(out, committed)?);
    }
    Ok(())
}

fn study_vm(spec: &Path, sizing: &Path, corners: &Path, out: &Path) -> Result<(), String> {
    use quevra::size::study;
    let spec = quevra::spec::VmSpec::read(spec)?;
    let sizing = VmSizing::read(sizing)?;
    let corners = quevra::size::passives::read_corners(corners)?;
    writable_folder(out)?;
    println!("quevra: wiring of the study\n{}", sizing.block()?.wiring.describe());
    let rows = study::compare(&sizing, &corners, spec.interface.frequency_ghz * 1e9, out, &Runner::per_core(out.join("runs")))?;
    println!("{:<8} {:>14} {:>14} {:>14} {:>14}", "corner", "predicted dB", "folded .ac dB", "model - .ac dB", "quad .ac dB");
    for row in &rows {
        println!(
            "{:<8} {:>14.2} {:>14.2} {:>14.2} {:>14.2}",
            row.corner,
            row.predicted_db,
            row.folded_db,
            row.predicted_db - row.folded_db,
            row.quad_db
        );
    }
    Ok(())
}

/// Largest difference that opcheck accepts
const OPCHECK_LIMIT: f64 = 0.10;

fn opcheck_vm(sizing: &Path, netlist: &Path, corners: &Path, out: &Path) -> Result<(), String> {
    use quevra::opcheck::{self, vm};
    let sizing = VmSizing::read(sizing)?;
    sizing.block()?;
    if !netlist.is_file() {
        return Err(format!("{}: the netlist does not exist; write it with quevra tile vm", netlist.display()));
    }
    let corners = quevra::size::passives::read_corners(corners)?;
    writable_folder(out)?;
    println!("quevra: opcheck of {} at {} corners and {} states", netlist.display(), vm::CORNERS.len(), vm::STATES.len());
    let runs = vm::run(netlist, &corners, &Runner::per_core(out.join("runs")))?;
    let mut figures = Vec::new();
    for run in &runs {
        let (corner, state, measured) = (&run.corner, &run.state, &run.measured);
        let prediction = vm::prediction(&sizing, corner)?;
        let found = vm::figures(run, prediction);
        for figure in &found {
            println!("{}", opcheck::print_row(figure, OPCHECK_LIMIT));
        }
        if run.enabled {
            let [tail, pair, switch] = vm::stack_vds(run.code, &prediction.bias);
            println!(
                "{corner:<8} {state:<9} stack VDS of ui0_0: tail {:.3} V, pair {:.3} V, switch {:.3} V (sized {tail:.3}, {pair:.3}, {switch:.3})",
                measured["tail_vds_unit_v"], measured["pair_vds_v"], measured["switch_vds_v"]
            );
        }
        figures.extend(found);
    }

    // print the measured droop: the enabled gate bias at 15, 15 less the disabled one
    for disabled in runs.iter().filter(|run| !run.enabled) {
        let corner = &disabled.corner;
        let enabled = runs.iter().find(|run| run.enabled && run.corner == *corner && run.state == "15,15");
        let prediction = vm::prediction(&sizing, corner)?;
        let sized = prediction.bias.gate_bias_v - prediction.bias.gate_bias_disabled_v;
        match enabled {
            Some(run) => println!(
                "{corner:<8} gate bias droop {:.3} V measured (sized {sized:.3} V)",
                run.measured["gate_bias_v"] - disabled.measured["gate_bias_v"]
            ),
            None => return Err(format!("opcheck at {corner}: no enabled run at 15, 15 to measure the gate-bias droop against")),
        }
    }
    let verdict = opcheck::judge(figures, OPCHECK_LIMIT)?;
    print!("{}", verdict.report());
    if verdict.passed() { Ok(()) } else { Err("opcheck failed: the netlist does not hold its sizing".to_string()) }
}

fn fftcheck_vm(sizing: &Path, netlist: &Path, corners: &Path, out: &Path, workers: Option<usize>) -> Result<(), String> {
    use quevra::fftcheck::{self, TRAN, vm};
    let states = vm::read_states(sizing)?;
    if !netlist.is_file() {
        return Err(format!("{}: the netlist does not exist; write it with quevra tile vm", netlist.display()));
    }
    let corner = quevra::size::passives::read_corners(corners)?
        .into_iter()
        .find(|c| c.name == vm::CORNER)
        .ok_or_else(|| format!("{}: no corner named {}", corners.display(), vm::CORNER))?;
    writable_folder(out)?;
    let runs = out.join("runs");
    let runner = match workers {
        Some(n) => Runner::new(runs, n),
        None => Runner::per_core(runs),
    };

    // run the codes, printing each as it is read
    println!(
        "quevra: fftcheck of {} at {}: {} codes, {} dBm tone, {} periods settled, {} recorded at {} steps a period, on {} workers",
        netlist.display(),
        corner.name,
        states.len(),
        TRAN.tone_dbm,
        TRAN.settle_periods,
        TRAN.record_periods,
        TRAN.steps_per_period,
        runner.workers.min(states.len())
    );
    println!("{}", fftcheck::header());
    let (pairs, stats) = vm::run(netlist, &corner, &states, &TRAN, &runner, &|pair| println!("{}", pair.row()))?;

    // judge and time
    let verdict = fftcheck::judge(pairs)?;
    print!("{}", verdict.report());
    println!("quevra: {} ngspice runs on {} workers: {:.1} s wall, {:.1} s ngspice CPU", stats.runs, stats.workers, stats.wall_s, stats.ngspice_cpu_s);
    if verdict.passed() { Ok(()) } else { Err("fftcheck failed: the .ac and the .tran tone disagree".to_string()) }
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Fftcheck { block: FftcheckBlock::Vm { sizing, netlist, corners, out, workers } } => fftcheck_vm(&sizing, &netlist, &corners, &out, workers),
        Command::Opcheck { block: OpcheckBlock::Vm { sizing, netlist, corners, out } } => opcheck_vm(&sizing, &netlist, &corners, &out),
        Command::Layoutcheck { block: LayoutcheckBlock::Vm { gds, sizing } } => {
            let verdict = quevra::check::vm(&gds, &sizing)?;
            print!("{}", verdict.report());
            if verdict.passed() { Ok(()) } else { Err(format!("layoutcheck of {} failed", gds.display())) }
        }
        Command::Study { block: StudyBlock::Vm { spec, sizing, corners, out } } => {
            study_vm(&spec, &sizing, &corners, &out)
        }
        Command::Size { block: SizeBlock::Vm { spec, tables, corners, out, wiring } } => size_vm(&spec, &tables, &corners, &out, wiring.as_deref()),
        Command::Wiring { block: WiringBlock::Vm { netlist, out, against } } => wiring_vm(&netlist, &out, against.as_deref()),
        Command::Char { device, corners, temps, lengths, fingers, out, workers } => {
            characterise(&device, fingers, &corners, temps, lengths, &out, workers)
        }
        Command::Tile { block: TileBlock::Vm { cell, sizing: path, out } } => {
            let sizing = VmSizing::read(&path)?;
            let shown = path.display();
            let parts = sizing.unit_devices()?;
            let mut written = Vec::new();
            match cell {
                Some(VmCell::Unit) => {
                    // draw the two tiles alone
                    let none = BTreeMap::new();
                    for dummy in [false, true] {
                        let name = if dummy { "vm_dummy" } else { "vm_unit" };
                        let tile = blocks::vm_tile::tile(&parts, name, dummy).map_err(|e| format!("{shown}: {e}"))?;
                        written.extend(quevra::tile::write_views(&tile, &none, &out)?);
                    }
                }
                None => {
                    // draw the tiles and the array, and list the whole block
                    let drawn = blocks::vm::array_cells(&sizing).map_err(|e| format!("{shown}: {e}"))?;
                    let mut cells = BTreeMap::new();
                    for tile in [&drawn.unit, &drawn.dummy] {
                        written.extend(quevra::tile::write_views(tile, &BTreeMap::new(), &out)?);
                        cells.insert(tile.cell.clone(), tile.clone());
                    }
                    written.extend(quevra::tile::write_views(&drawn.array, &cells, &out)?);
                    cells.insert(drawn.array.cell.clone(), drawn.array.clone());
                    written.extend(quevra::tile::write_netlist(&blocks::vm::block(&sizing)?, &cells, &out)?);
                    println!("quevra: the block vm is drawn up to its array, so only its netlist and placement are written");
                }
            }
            for path in written {
                println!("quevra: wrote {}", path.display());
            }
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("quevra: error: {message}");
            ExitCode::FAILURE
        }
    }
}
