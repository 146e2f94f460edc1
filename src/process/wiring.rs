//! Extraction coefficients of the kit's wiring layers, as the device table's generator reads them
//! from the kit's Magic technology file.

use std::collections::BTreeMap;

use serde::Deserialize;

/// Layers of the model from the substrate up. Diffusion takes the taps, and gate is the channel
/// under poly, which sits on the same plane as both.
pub const LAYERS: [&str; 7] = ["diff", "gate", "poly", "li1", "met1", "met2", "met3"];
/// Layers with a capacitance of their own
pub const WIRING_LAYERS: [&str; 5] = ["poly", "li1", "met1", "met2", "met3"];

/// The device table's [wiring] section
#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wiring {
    /// the technology file and extraction style that the figures come from
    pub source: String,
    /// reach of the sidewall search and of an edge's fringe
    pub halo_um: f64,
    /// Magic's plane order of each layer
    pub planes: BTreeMap<String, i64>,
    pub layers: BTreeMap<String, LayerCoefficients>,
    pub overlaps: Vec<Overlap>,
    pub fringes: Vec<Fringe>,
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LayerCoefficients {
    pub area_af_per_um2: f64,
    pub perimeter_af_per_um: f64,
    pub sidewall_af_per_um: f64,
    pub sidewall_offset_um: f64,
}

/// Parallel-plate coupling of a wiring layer to a layer below it
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Overlap {
    pub top: String,
    pub bottom: String,
    pub af_per_um2: f64,
}

/// Coupling of an edge of a wiring layer to a layer on another plane beside it
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fringe {
    pub edge: String,
    pub onto: String,
    pub af_per_um: f64,
}

impl Wiring {
    pub fn layer(&self, name: &str) -> Option<&LayerCoefficients> {
        self.layers.get(name)
    }

    /// The first overlap listed for a pair, which is the one Magic keeps
    pub fn overlap(&self, top: &str, bottom: &str) -> Option<f64> {
        self.overlaps.iter().find(|entry| entry.top == top && entry.bottom == bottom).map(|entry| entry.af_per_um2)
    }

    /// Every fringe listed for a pair. Magic adds them all.
    pub fn fringes<'a>(&'a self, edge: &'a str, onto: &'a str) -> impl Iterator<Item = f64> + 'a {
        self.fringes.iter().filter(move |entry| entry.edge == edge && entry.onto == onto).map(|entry| entry.af_per_um)
    }

    pub fn check(&self) -> Result<(), String> {
        if !(self.halo_um.is_finite() && self.halo_um > 0.0) {
            return Err(format!("halo_um is {}, not a positive length", self.halo_um));
        }
        for layer in LAYERS {
            if !self.planes.contains_key(layer) {
                return Err(format!("planes has no entry for {layer}"));
            }
        }
        let plane = |name: &str| self.planes.get(name).copied();
        for layer in WIRING_LAYERS {
            let Some(entry) = self.layer(layer) else {
                return Err(format!("layers has no entry for {layer}"));
            };
            let values = [entry.area_af_per_um2, entry.perimeter_af_per_um, entry.sidewall_af_per_um, entry.sidewall_offset_um];
            if values.iter().any(|value| !value.is_finite() || *value < 0.0) || entry.area_af_per_um2 == 0.0 {
                return Err(format!("layers.{layer} has a coefficient below zero or no area term"));
            }
            for other in LAYERS {
                if plane(other) < plane(layer) && self.overlap(layer, other).is_none() {
                    return Err(format!("overlaps has no entry of {layer} over {other}"));
                }
                if plane(other) != plane(layer) && self.fringes(layer, other).next().is_none() {
                    return Err(format!("fringes has no entry of {layer} onto {other}"));
                }
            }
        }
        let coefficients = self.overlaps.iter().map(|entry| (entry.top.as_str(), entry.bottom.as_str(), entry.af_per_um2));
        let fringes = self.fringes.iter().map(|entry| (entry.edge.as_str(), entry.onto.as_str(), entry.af_per_um));
        for (first, second, value) in coefficients.chain(fringes) {
            if !WIRING_LAYERS.contains(&first) || plane(second).is_none() || plane(first) == plane(second) {
                return Err(format!("a coefficient of {first} and {second}, which the model does not take"));
            }
            if !value.is_finite() || value < 0.0 {
                return Err(format!("the coefficient of {first} and {second} is {value}"));
            }
        }
        Ok(())
    }
}
