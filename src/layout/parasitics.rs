//! The drawn parasitics of an array: each net's wiring capacitance, each device's junctions and the
//! series resistance behind each terminal.

use serde_json::{json, Value};

use crate::circuit::Array;
use crate::layout::capacitance::{self, NetCapacitance};
use crate::layout::terminals::{self, Terminals};
use crate::layout::{draw, tiler};
use crate::process::wiring::Wiring;

#[derive(Debug, Clone, PartialEq)]
pub struct ArrayParasitics {
    pub name: String,
    pub ground: String,
    pub nets: Vec<NetCapacitance>,
    pub devices: Vec<Terminals>,
}

impl ArrayParasitics {
    pub fn net(&self, name: &str) -> Option<&NetCapacitance> {
        self.nets.iter().find(|net| net.net == name)
    }

    pub fn device(&self, name: &str) -> Option<&Terminals> {
        self.devices.iter().find(|device| device.device == name)
    }
}

pub fn array(array: &Array, wiring: &Wiring) -> Result<ArrayParasitics, String> {
    let plan = tiler::plan(array)?;
    let cell = draw::array(array, &plan);
    Ok(ArrayParasitics {
        name: array.name.clone(),
        ground: array.ground.clone(),
        nets: capacitance::array(&cell, array, wiring)?,
        devices: terminals::array(array, &plan)?,
    })
}

fn round(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

pub fn to_json(arrays: &[ArrayParasitics], source: &str) -> Value {
    let arrays: Vec<Value> = arrays
        .iter()
        .map(|array| {
            let nets: Vec<Value> = array
                .nets
                .iter()
                .map(|net| {
                    let coupling: serde_json::Map<String, Value> =
                        net.coupling_ff.iter().map(|(other, ff)| (other.clone(), json!(round(*ff)))).collect();
                    json!({
                        "net": net.net,
                        "substrate_ff": round(net.substrate_ff),
                        "coupling_ff": coupling,
                        "total_ff": round(net.total_ff()),
                    })
                })
                .collect();
            let devices: Vec<Value> = array
                .devices
                .iter()
                .map(|device| {
                    json!({
                        "device": device.device,
                        "drain": device.drain,
                        "gate": device.gate,
                        "source": device.source,
                        "ad_um2": round(device.ad_um2),
                        "as_um2": round(device.as_um2),
                        "pd_um": round(device.pd_um),
                        "ps_um": round(device.ps_um),
                        "drain_ohm": round(device.drain_ohm),
                        "gate_ohm": round(device.gate_ohm),
                        "source_ohm": round(device.source_ohm),
                    })
                })
                .collect();
            json!({"name": array.name, "ground": array.ground, "nets": nets, "devices": devices})
        })
        .collect();
    json!({"coefficients": source, "arrays": arrays})
}
