use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kunquadsizer::{layout, netlist, sizing};

#[derive(Parser)]
#[command(name = "kunquadsizer", version, about = "Sizes a Gilbert-cell mixer on sky130 and compiles its matched arrays")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write each array of a sizing file as a SPICE subcircuit
    Netlist {
        sizing: PathBuf,
        #[arg(long, default_value = "build/spice")]
        out: PathBuf,
    },
    /// Draw each array of a sizing file as GDS
    Layout {
        sizing: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Netlist { sizing, out } => write_netlists(&sizing, &out),
        Command::Layout { sizing, out } => write_layouts(&sizing, &out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("kunquadsizer: error: {message}");
            ExitCode::FAILURE
        }
    }
}

fn write_netlists(sizing: &Path, out: &Path) -> Result<(), String> {
    let block = sizing::read(sizing).map_err(|error| error.to_string())?;
    let files: Vec<(PathBuf, String)> = block
        .arrays
        .iter()
        .map(|array| (out.join(format!("{}.spice", array.name)), netlist::subcircuit(array, sizing)))
        .collect();
    create(out)?;
    for (path, text) in files {
        std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn write_layouts(sizing: &Path, out: &Path) -> Result<(), String> {
    let block = sizing::read(sizing).map_err(|error| error.to_string())?;
    let cells: Vec<_> = block.arrays.iter().map(layout::array_cell).collect();
    create(out)?;
    for cell in cells {
        let path = out.join(format!("{}.gds", cell.name));
        layout::write_gds(&cell, &path)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn create(out: &Path) -> Result<(), String> {
    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))
}
