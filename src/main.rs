// quevra command line

use clap::{Parser, Subcommand, ValueEnum};
use quevra::blocks;
use quevra::size::vm::VmSizing;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "quevra", version, about = "Sizing tool and array compiler for SG13G2 phased-array receive blocks")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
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

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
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
