//! SPICE writer for the whole mixer, from the block part of a sizing file.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use serde::Deserialize;
use serde_json::Value;

use super::number;
use crate::layout::terminals::{self, Terminals};
use crate::layout::tiler;

/// Ports of the block, in the order of its symbol
pub const PORTS: [&str; 10] = ["VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IFP_INT", "IFN_INT"];

#[derive(Debug, Deserialize)]
struct ArrayPart {
    name: String,
    ports: Vec<String>,
    devices: Vec<ArrayDevice>,
    #[serde(default)]
    block_nets: BTreeMap<String, String>,
}

#[derive(Debug, Deserialize)]
struct ArrayDevice {
    name: String,
    model: String,
    finger_width_um: f64,
    length_um: f64,
    units: usize,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
}

#[derive(Debug, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase", deny_unknown_fields)]
enum Part {
    Resistor {
        name: String,
        model: String,
        width_um: f64,
        length_um: f64,
        stripes: usize,
        plus: String,
        minus: String,
        bulk: String,
        #[serde(default)]
        ohm: Option<f64>,
    },
    Capacitor {
        name: String,
        model: String,
        width_um: f64,
        length_um: f64,
        plus: String,
        minus: String,
        #[serde(default)]
        pf: Option<f64>,
    },
    Nfet {
        name: String,
        model: String,
        finger_width_um: f64,
        length_um: f64,
        fingers: usize,
        drain: String,
        gate: String,
        source: String,
        bulk: String,
    },
}

#[derive(Debug, Deserialize)]
struct BlockFile {
    block: String,
    arrays: Vec<ArrayPart>,
    devices: Vec<Part>,
}

/// Whether a sizing file holds the block part, which only the sizer writes
pub fn present(path: &Path) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read the sizing file ({error})", path.display()))?;
    let value: Value = serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(value.get("devices").is_some())
}

/// The mixer as one flat subcircuit: every matched device as a single kit instance with its
/// fingers in nf and the junctions of its drawn array, each resistor stripe as an instance of its
/// own, so that no multiplier is used.
pub fn subcircuit(path: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read the sizing file ({error})", path.display()))?;
    let mut deserializer = serde_json::Deserializer::from_str(&text);
    let file: BlockFile = serde_path_to_error::deserialize(&mut deserializer)
        .map_err(|error| format!("{}: {}: {}", path.display(), error.path(), error.inner()))?;
    write(&file, path).map_err(|message| format!("{}: {message}", path.display()))
}

/// Drain and source diffusion of every matched device as its array draws it
fn junctions(path: &Path) -> Result<BTreeMap<(String, String), Terminals>, String> {
    let block = crate::sizing::read(path).map_err(|error| match error.key.as_str() {
        "" => error.message,
        key => format!("{key}: {}", error.message),
    })?;
    let mut found = BTreeMap::new();
    for array in &block.arrays {
        let plan = tiler::plan(array)?;
        for device in terminals::array(array, &plan)? {
            found.insert((array.name.clone(), device.device.clone()), device);
        }
    }
    Ok(found)
}

fn write(file: &BlockFile, source: &Path) -> Result<String, String> {
    let mut text = String::new();
    let mut names = BTreeSet::new();
    let mut nets = BTreeSet::new();
    writeln!(text, "* {}", file.block).unwrap();
    writeln!(text, "* written by kunquadsizer netlist from {}", source.display()).unwrap();
    writeln!(text, ".subckt {} {}", file.block, PORTS.join(" ")).unwrap();

    // MATCHED ARRAYS
    for array in &file.arrays {
        for port in array.block_nets.keys() {
            if !array.ports.contains(port) {
                return Err(format!("{}: block_nets names {port}, which is not a port", array.name));
            }
        }
    }
    let junctions = junctions(source)?;
    for array in &file.arrays {
        let net = |name: &str| array.block_nets.get(name).cloned().unwrap_or_else(|| name.to_string());
        writeln!(text, "* {}", array.name).unwrap();
        for device in &array.devices {
            if device.units == 0 || !(device.finger_width_um > 0.0 && device.length_um > 0.0) {
                return Err(format!("{}: {} has no size", array.name, device.name));
            }
            let fingers = 2 * device.units;
            let nodes = [net(&device.drain), net(&device.gate), net(&device.source), net(&device.bulk)];
            unique(&mut names, &device.name)?;
            let drawn = junctions
                .get(&(array.name.clone(), device.name.clone()))
                .ok_or_else(|| format!("{}: {} is not drawn", array.name, device.name))?;
            writeln!(
                text,
                "X{} {} {} W={} L={} nf={} ad={} as={} pd={} ps={}",
                device.name,
                nodes.join(" "),
                device.model,
                number(device.finger_width_um * fingers as f64),
                number(device.length_um),
                fingers,
                number(drawn.ad_um2),
                number(drawn.as_um2),
                number(drawn.pd_um),
                number(drawn.ps_um)
            )
            .unwrap();
            nets.extend(nodes);
        }
    }

    // BLOCK DEVICES
    writeln!(text, "* passives and bias").unwrap();
    for part in &file.devices {
        match part {
            Part::Resistor { name, model, width_um, length_um, stripes, plus, minus, bulk, ohm } => {
                if *stripes == 0 || !(*length_um > 0.0 && *width_um > 0.0) {
                    return Err(format!("{name} has no size"));
                }
                let value = ohm.map(|ohm| format!(", {} ohm in all", number(ohm))).unwrap_or_default();
                writeln!(text, "* {name}: {stripes} stripe{}{value}", if *stripes == 1 { "" } else { "s" }).unwrap();
                // the fixed-width models take their width from the name
                let width = if model.ends_with("res_xhigh_po") { format!(" w={}", number(*width_um)) } else { String::new() };
                for stripe in 0..*stripes {
                    let label = if *stripes > 1 { format!("{name}_{stripe}") } else { name.clone() };
                    unique(&mut names, &label)?;
                    writeln!(text, "X{label} {plus} {minus} {bulk} {model}{width} l={}", number(*length_um)).unwrap();
                }
                nets.extend([plus.clone(), minus.clone(), bulk.clone()]);
            }
            Part::Capacitor { name, model, width_um, length_um, plus, minus, pf } => {
                if !(*length_um > 0.0 && *width_um > 0.0) {
                    return Err(format!("{name} has no size"));
                }
                if let Some(pf) = pf {
                    writeln!(text, "* {name}: {} pF", number(*pf)).unwrap();
                }
                unique(&mut names, name)?;
                writeln!(text, "X{name} {plus} {minus} {model} w={} l={}", number(*width_um), number(*length_um)).unwrap();
                nets.extend([plus.clone(), minus.clone()]);
            }
            Part::Nfet { name, model, finger_width_um, length_um, fingers, drain, gate, source, bulk } => {
                if *fingers == 0 || !(*finger_width_um > 0.0 && *length_um > 0.0) {
                    return Err(format!("{name} has no size"));
                }
                unique(&mut names, name)?;
                writeln!(
                    text,
                    "X{name} {drain} {gate} {source} {bulk} {model} W={} L={} nf={fingers}",
                    number(finger_width_um * *fingers as f64),
                    number(*length_um)
                )
                .unwrap();
                nets.extend([drain.clone(), gate.clone(), source.clone(), bulk.clone()]);
            }
        }
    }

    for port in PORTS {
        if !nets.contains(port) {
            return Err(format!("port {port} is on no device"));
        }
    }
    writeln!(text, ".ends {}", file.block).unwrap();
    Ok(text)
}

fn unique(names: &mut BTreeSet<String>, name: &str) -> Result<(), String> {
    if !names.insert(name.to_uppercase()) {
        return Err(format!("instance {name} is named twice"));
    }
    Ok(())
}
