//! SPICE writer for the matched arrays and the whole block.

pub mod block;

use std::fmt::Write;
use std::path::Path;

use crate::circuit::Array;

/// One X line a gate finger, so that no multiplier reaches a subcircuit.
pub fn subcircuit(array: &Array, source: &Path) -> String {
    let mut text = String::new();
    writeln!(text, "* {}", array.name).unwrap();
    writeln!(text, "* written by kunquadsizer netlist from {}", source.display()).unwrap();
    writeln!(text, ".subckt {} {}", array.name, array.ports.join(" ")).unwrap();
    for device in &array.devices {
        for finger in 0..device.fingers() {
            writeln!(
                text,
                "X{}_{} {} {} {} {} {} W={} L={}",
                device.name,
                finger,
                device.drain,
                device.gate,
                device.source,
                device.bulk,
                device.model,
                number(device.finger_width_um),
                number(device.length_um)
            )
            .unwrap();
        }
    }
    writeln!(text, ".ends {}", array.name).unwrap();
    text
}

pub(crate) fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
