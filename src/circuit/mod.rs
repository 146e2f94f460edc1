//! Devices and nets of the matched arrays, held once for the netlister and the layout.

use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArrayKind {
    /// M1 to M4: the switching quad
    Quad,
    /// M5, M6 and their two tails
    Transconductor,
}

impl ArrayKind {
    pub fn name(self) -> &'static str {
        match self {
            ArrayKind::Quad => "quad",
            ArrayKind::Transconductor => "transconductor",
        }
    }

    pub fn device_count(self) -> usize {
        4
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub finger_width_um: f64,
    pub length_um: f64,
    /// two-gate units, drain in the middle
    pub units: usize,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

impl Device {
    pub fn fingers(&self) -> usize {
        2 * self.units
    }

    pub fn gate_area_um2(&self) -> f64 {
        self.fingers() as f64 * self.finger_width_um * self.length_um
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Array {
    pub name: String,
    pub kind: ArrayKind,
    pub ports: Vec<String>,
    pub ground: String,
    pub devices: Vec<Device>,
    /// worst-case DC operating states, for the current-density check
    pub dc_states: Vec<DcState>,
    /// block nets that ports meet, where they differ from the port name
    pub block_nets: BTreeMap<String, String>,
}

/// Every device's DC drain current in one operating state
#[derive(Debug, Clone, PartialEq)]
pub struct DcState {
    pub name: String,
    pub currents_ma: BTreeMap<String, f64>,
}

impl Array {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|device| device.name == name)
    }

    pub fn nets(&self) -> BTreeSet<&str> {
        let mut nets = BTreeSet::new();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                nets.insert(net.as_str());
            }
        }
        nets
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub name: String,
    pub arrays: Vec<Array>,
}
