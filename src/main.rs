use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kunquadsizer::{layout, netlist, sizer, sizing};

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
    /// Print the gate resistance of every device as drawn
    Gates { sizing: PathBuf },
    /// Print each net's wiring capacitance and each device's junctions and terminal resistances as drawn
    Parasitics {
        sizing: PathBuf,
        #[arg(long, default_value = "tech/sky130/devices.toml")]
        devices: PathBuf,
        /// also write the figures as JSON
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Size the block from its design file and write its sizing file
    Size {
        design: PathBuf,
        #[arg(long, default_value = "build/sizing")]
        out: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Netlist { sizing, out } => write_netlists(&sizing, &out),
        Command::Layout { sizing, out } => write_layouts(&sizing, &out),
        Command::Gates { sizing } => print_gates(&sizing),
        Command::Parasitics { sizing, devices, json } => print_parasitics(&sizing, &devices, json.as_deref()),
        Command::Size { design, out } => size(&design, &out),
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
    let mut files = files;
    if netlist::block::present(sizing)? {
        files.push((out.join(format!("{}.spice", block.name)), netlist::block::subcircuit(sizing)?));
    }
    create(out)?;
    for (path, text) in files {
        std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn write_layouts(sizing: &Path, out: &Path) -> Result<(), String> {
    let block = sizing::read(sizing).map_err(|error| error.to_string())?;
    let cells = block.arrays.iter().map(layout::array_cell).collect::<Result<Vec<_>, _>>()?;
    create(out)?;
    for cell in cells {
        let path = out.join(format!("{}.gds", cell.name));
        layout::write_gds(&cell, &path)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn print_gates(sizing: &Path) -> Result<(), String> {
    let block = sizing::read(sizing).map_err(|error| error.to_string())?;
    println!(
        "{:<12} {:<7} {:<8} {:>7} {:>5} {:>10} {:>11} {:>10} {:>8} {:>9}",
        "array", "device", "gate", "fingers", "ends", "finger_ohm", "fingers_ohm", "tracks_ohm", "bus_ohm", "total_ohm"
    );
    for array in &block.arrays {
        let plan = layout::tiler::plan(array)?;
        for figure in layout::gate::array(array, &plan) {
            println!(
                "{:<12} {:<7} {:<8} {:>7} {:>5} {:>10.1} {:>11.2} {:>10.2} {:>8.2} {:>9.2}",
                array.name,
                figure.device,
                figure.gate,
                figure.fingers,
                figure.finger.ends,
                figure.finger.ohm(),
                figure.fingers_ohm,
                figure.tracks_ohm,
                figure.bus_ohm,
                figure.total_ohm
            );
        }
    }
    Ok(())
}

fn print_parasitics(sizing: &Path, devices: &Path, json: Option<&Path>) -> Result<(), String> {
    let block = sizing::read(sizing).map_err(|error| error.to_string())?;
    let table = sizer::table::DeviceTable::read(devices).map_err(|error| error.to_string())?;
    let wiring = &table.wiring;
    let arrays = block
        .arrays
        .iter()
        .map(|array| layout::parasitics::array(array, wiring))
        .collect::<Result<Vec<_>, _>>()?;
    for array in &arrays {
        println!("{:<12} {:<8} {:>12} {:>10}  coupling (fF)", "array", "net", "substrate_fF", "total_fF");
        for net in &array.nets {
            let coupling: Vec<String> = net.coupling_ff.iter().map(|(other, ff)| format!("{other} {ff:.2}")).collect();
            println!("{:<12} {:<8} {:>12.2} {:>10.2}  {}", array.name, net.net, net.substrate_ff, net.total_ff(), coupling.join(", "));
        }
        println!(
            "{:<12} {:<7} {:>8} {:>8} {:>8} {:>8} {:>9} {:>9} {:>10}",
            "array", "device", "ad_um2", "as_um2", "pd_um", "ps_um", "drain_ohm", "gate_ohm", "source_ohm"
        );
        for device in &array.devices {
            println!(
                "{:<12} {:<7} {:>8.2} {:>8.2} {:>8.2} {:>8.2} {:>9.3} {:>9.3} {:>10.3}",
                array.name, device.device, device.ad_um2, device.as_um2, device.pd_um, device.ps_um,
                device.drain_ohm, device.gate_ohm, device.source_ohm
            );
        }
    }
    if let Some(path) = json {
        let text = serde_json::to_string_pretty(&layout::parasitics::to_json(&arrays, &wiring.source)).unwrap() + "\n";
        std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn size(design: &Path, out: &Path) -> Result<(), String> {
    let outcome = sizer::run(design, out).map_err(|error| error.to_string())?;
    print!("{}", outcome.summary);
    for warning in &outcome.warnings {
        eprintln!("kunquadsizer: warning: {warning}");
    }
    println!("wrote {}", outcome.path.display());
    Ok(())
}

fn create(out: &Path) -> Result<(), String> {
    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))
}
