//! The sizing file: every matched device with its unit, count and nets.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::circuit::{Array, ArrayKind, Block, DcState, Device};
use crate::process::sky130;

#[derive(Debug, Clone, PartialEq)]
pub struct SizingError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}: {}: {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for SizingError {}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
#[allow(dead_code)]
struct SizingFile {
    kit: String,
    block: String,
    arrays: Vec<ArrayEntry>,
    // block part and predictions, read by the block netlister and the benches
    #[serde(default)]
    generator: serde_json::Value,
    #[serde(default)]
    inputs: serde_json::Value,
    #[serde(default)]
    devices: serde_json::Value,
    #[serde(default)]
    passives: serde_json::Value,
    #[serde(default)]
    bias: serde_json::Value,
    #[serde(default)]
    corners: serde_json::Value,
    #[serde(default)]
    predictions: serde_json::Value,
    #[serde(default)]
    rows: serde_json::Value,
    #[serde(default)]
    targets: serde_json::Value,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayEntry {
    name: String,
    kind: String,
    ports: Vec<String>,
    ground: String,
    devices: Vec<DeviceEntry>,
    #[serde(default)]
    dc_states: Vec<StateEntry>,
    /// block nets that ports meet, where they differ from the port name
    #[serde(default)]
    block_nets: BTreeMap<String, String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StateEntry {
    name: String,
    currents_ma: BTreeMap<String, f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    name: String,
    model: String,
    finger_width_um: f64,
    length_um: f64,
    units: i64,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
}

pub fn read(path: &Path) -> Result<Block, SizingError> {
    let text = std::fs::read_to_string(path).map_err(|error| SizingError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the sizing file ({error})"),
    })?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Block, SizingError> {
    let fail = |key: String, message: String| SizingError { file: path.to_path_buf(), key, message };

    let mut deserializer = serde_json::Deserializer::from_str(text);
    let file: SizingFile = serde_path_to_error::deserialize(&mut deserializer).map_err(|error| {
        let key = error.path().to_string();
        let key = if key == "." { String::new() } else { key };
        fail(key, error.into_inner().to_string())
    })?;

    if file.kit != sky130::KIT {
        return Err(fail("kit".into(), format!("kit {} is not one the tiler draws, which is {}", file.kit, sky130::KIT)));
    }
    if file.arrays.is_empty() {
        return Err(fail("arrays".into(), "no array is listed".into()));
    }
    let mut names = BTreeSet::new();
    let mut arrays = Vec::new();
    for (index, entry) in file.arrays.into_iter().enumerate() {
        let key = format!("arrays[{index}]");
        if !names.insert(entry.name.clone()) {
            return Err(fail(format!("{key}.name"), format!("array {} is listed twice", entry.name)));
        }
        arrays.push(array(entry, &key).map_err(|(key, message)| fail(key, message))?);
    }
    Ok(Block { name: file.block, arrays })
}

type Failure = (String, String);

fn array(entry: ArrayEntry, key: &str) -> Result<Array, Failure> {
    let kind = match entry.kind.as_str() {
        "quad" => ArrayKind::Quad,
        "transconductor" => ArrayKind::Transconductor,
        other => {
            return Err((format!("{key}.kind"), format!("unknown kind {other:?}, expected \"quad\" or \"transconductor\"")))
        }
    };
    if !is_name(&entry.name) {
        return Err((format!("{key}.name"), format!("{:?} is not a cell name", entry.name)));
    }
    if entry.devices.len() != kind.device_count() {
        return Err((
            format!("{key}.devices"),
            format!("a {} array holds {} devices, found {}", kind.name(), kind.device_count(), entry.devices.len()),
        ));
    }
    if !entry.ports.contains(&entry.ground) {
        return Err((format!("{key}.ground"), format!("{} is not one of the ports", entry.ground)));
    }

    let mut devices = Vec::new();
    let mut device_names = BTreeSet::new();
    for (index, item) in entry.devices.into_iter().enumerate() {
        let key = format!("{key}.devices[{index}]");
        if !device_names.insert(item.name.clone()) {
            return Err((format!("{key}.name"), format!("device {} is listed twice", item.name)));
        }
        devices.push(device(item, &key, &entry.ground)?);
    }

    for (index, device) in devices.iter().enumerate() {
        for (field, net) in [("drain", &device.drain), ("gate", &device.gate), ("source", &device.source)] {
            if !entry.ports.contains(net) {
                return Err((format!("{key}.devices[{index}].{field}"), format!("net {net} is not one of the ports")));
            }
        }
    }

    for (index, port) in entry.ports.iter().enumerate() {
        let used = devices.iter().any(|d| [&d.drain, &d.gate, &d.source, &d.bulk].contains(&port));
        if !used {
            return Err((format!("{key}.ports[{index}]"), format!("port {port} is on no device")));
        }
    }

    // matched partners share the unit and the count
    for (first, second) in partners(kind) {
        let (a, b) = (&devices[first], &devices[second]);
        let key = format!("{key}.devices[{second}]");
        if a.finger_width_um != b.finger_width_um {
            return Err((format!("{key}.finger_width_um"), format!("{} must match {} ({} um)", b.name, a.name, a.finger_width_um)));
        }
        if a.length_um != b.length_um {
            return Err((format!("{key}.length_um"), format!("{} must match {} ({} um)", b.name, a.name, a.length_um)));
        }
        if a.units != b.units {
            return Err((format!("{key}.units"), format!("{} must have as many units as {} ({})", b.name, a.name, a.units)));
        }
    }

    let mut dc_states = Vec::new();
    for (index, state) in entry.dc_states.into_iter().enumerate() {
        let key = format!("{key}.dc_states[{index}]");
        if !is_name(&state.name) || dc_states.iter().any(|known: &DcState| known.name == state.name) {
            return Err((format!("{key}.name"), format!("{:?} is not a new state name", state.name)));
        }
        for name in state.currents_ma.keys() {
            if !devices.iter().any(|device| device.name == *name) {
                return Err((format!("{key}.currents_ma.{name}"), format!("{name} is not a device of the array")));
            }
        }
        for device in &devices {
            match state.currents_ma.get(&device.name) {
                None => return Err((format!("{key}.currents_ma"), format!("no current for {}", device.name))),
                Some(current) if !(current.is_finite() && *current >= 0.0) => {
                    return Err((format!("{key}.currents_ma.{}", device.name), format!("{current} mA is not a drain current")))
                }
                Some(_) => {}
            }
        }
        dc_states.push(DcState { name: state.name, currents_ma: state.currents_ma });
    }

    for (port, net) in &entry.block_nets {
        if !entry.ports.contains(port) || !is_name(net) {
            return Err((format!("{key}.block_nets.{port}"), format!("{port} to {net:?} does not join a port to a net name")));
        }
    }

    Ok(Array {
        name: entry.name,
        kind,
        ports: entry.ports,
        ground: entry.ground,
        devices,
        dc_states,
        block_nets: entry.block_nets,
    })
}

fn partners(kind: ArrayKind) -> Vec<(usize, usize)> {
    match kind {
        ArrayKind::Quad => vec![(0, 1), (0, 2), (0, 3)],
        ArrayKind::Transconductor => vec![(0, 1), (2, 3)],
    }
}

fn device(item: DeviceEntry, key: &str, ground: &str) -> Result<Device, Failure> {
    if !is_name(&item.name) {
        return Err((format!("{key}.name"), format!("{:?} is not a device name", item.name)));
    }
    if item.model != sky130::NFET {
        return Err((format!("{key}.model"), format!("model {} is not drawn by the tiler, which draws {}", item.model, sky130::NFET)));
    }
    let (min_width, max_width) = sky130::FINGER_WIDTH_RANGE_UM;
    if !(item.finger_width_um >= min_width && item.finger_width_um <= max_width) {
        return Err((format!("{key}.finger_width_um"), format!("{} um is outside {min_width} to {max_width} um", item.finger_width_um)));
    }
    if !on_grid(item.finger_width_um) {
        return Err((format!("{key}.finger_width_um"), format!("{} um is off the 5 nm grid", item.finger_width_um)));
    }
    let (min_length, max_length) = sky130::LENGTH_RANGE_UM;
    if !(item.length_um >= min_length && item.length_um <= max_length) {
        return Err((format!("{key}.length_um"), format!("{} um is outside {min_length} to {max_length} um", item.length_um)));
    }
    if !on_grid(item.length_um) {
        return Err((format!("{key}.length_um"), format!("{} um is off the 5 nm grid", item.length_um)));
    }
    if item.units < 2 {
        return Err((format!("{key}.units"), format!("{} units: at least 2 are needed", item.units)));
    }
    if item.units % 2 != 0 {
        return Err((
            format!("{key}.units"),
            format!("{} units is odd, but the common-centroid order puts half of them in each mirrored row", item.units),
        ));
    }
    if item.bulk != ground {
        return Err((format!("{key}.bulk"), format!("bulk {} must be the substrate net {ground}", item.bulk)));
    }
    for (field, net) in [("drain", &item.drain), ("gate", &item.gate), ("source", &item.source)] {
        if !is_name(net) {
            return Err((format!("{key}.{field}"), format!("{net:?} is not a net name")));
        }
    }
    Ok(Device {
        name: item.name,
        model: item.model,
        finger_width_um: item.finger_width_um,
        length_um: item.length_um,
        units: item.units as usize,
        drain: item.drain,
        gate: item.gate,
        source: item.source,
        bulk: item.bulk,
    })
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn on_grid(value_um: f64) -> bool {
    let steps = value_um * 1000.0 / sky130::GRID_NM as f64;
    (steps - steps.round()).abs() < 1e-6
}
