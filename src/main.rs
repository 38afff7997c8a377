// quevra command line

use clap::{Parser, Subcommand, ValueEnum};
use quevra::blocks;
use quevra::gmid::sweep::{self, Plan};
use quevra::gmid::{Corner, Device, table};
use quevra::spice::Runner;
use quevra::size::vm::VmSizing;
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
        /// Folder for the tables
        #[arg(long)]
        out: PathBuf,
        /// Parallel ngspice runs (default: one per core)
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Draw a block's cells and write their netlist, GDS, LEF and placement
    Tile {
        #[command(subcommand)]
        block: TileBlock,
    },
}

#[derive(Subcommand)]
enum TileBlock {
    /// The vector-modulator phase shifter
    Vm {
        /// Cell to draw
        #[arg(long, value_enum)]
        cell: VmCell,
        /// Sizing file to draw it from
        #[arg(long)]
        sizing: PathBuf,
        /// Folder for the views
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Clone, Copy, ValueEnum)]
enum VmCell {
    /// The VGA unit cell, vm_unit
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

fn characterise(devices: &[String], corners: &[String], temps: Vec<f64>, lengths: Vec<f64>, out: &Path, workers: Option<usize>) -> Result<(), String> {
    let plan = Plan {
        devices: devices.iter().map(|d| Device::parse(d)).collect::<Result<_, _>>()?,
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
        "quevra: characterising {} at {} corners, {} temperatures and {} lengths on {} workers",
        names.join(" and "),
        plan.corners.len(),
        plan.temps_c.len(),
        plan.lengths_um.len(),
        runner.workers
    );
    let start = std::time::Instant::now();
    let (tables, stats) = sweep::characterise(&plan, &runner)?;

    // write the tables in parallel, one thread per worker
    let paths: Vec<PathBuf> = tables.iter().map(|t| out.join(table::file_name(t.device, t.corner, t.temp_c))).collect();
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

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Char { device, corners, temps, lengths, out, workers } => {
            characterise(&device, &corners, temps, lengths, &out, workers)
        }
        Command::Tile { block: TileBlock::Vm { cell: VmCell::Unit, sizing, out } } => {
            let sizing = VmSizing::read(&sizing)?;
            let placement = blocks::vm::unit_cell(&sizing)?;
            for path in quevra::tile::write_views(&placement, &out)? {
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
