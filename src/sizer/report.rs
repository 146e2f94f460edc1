//! The sizing file, its rows and the printed summary.

use std::collections::BTreeMap;

use serde_json::{json, Value};

use super::design::{Cap, Fet, Res, Sizing, CAPACITOR};
use super::error::{figure, SizerError};
use super::formulas::{self, ResistorModel};
use super::inputs::{Design, Limits, Spec};
use super::predict::{Drawn, Headroom, Prediction, QuadAlone, Stage, Tone};
use super::table::{DeviceTable, Passive};
use crate::process::sky130;

// Footprint allowances of the area estimate, in um: stripe spacing and contact heads of a resistor,
// plate spacing of a MIM capacitor, and diffusion and contact margins of a bias device.
const RESISTOR_SPACE_UM: f64 = 1.0;
const RESISTOR_END_UM: f64 = 1.2;
const CAPACITOR_SPACE_UM: f64 = 1.0;
const FET_MARGIN_UM: f64 = 0.5;

/// Six significant figures, for a file that is read by people as well
pub fn round(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(5 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

// ARRAYS

fn array_device(name: &str, fet: &Fet, drain: &str, gate: &str, source: &str) -> Value {
    json!({
        "name": name,
        "model": sky130::NFET,
        "finger_width_um": fet.finger_width_um,
        "length_um": fet.length_um,
        "units": fet.units(),
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": "VSS",
    })
}

fn state(name: &str, currents: &[(&str, f64)]) -> Value {
    let currents: BTreeMap<&str, f64> = currents
        .iter()
        .map(|(device, ma)| (*device, round(*ma)))
        .collect();
    json!({"name": name, "currents_ma": currents})
}

/// Both arrays, with their DC states at the hottest tail current
pub fn arrays(sizing: &Sizing, tail_ma: f64) -> Value {
    let (full, half) = (tail_ma, tail_ma / 2.0);
    json!([
        {
            "name": "quad_array",
            "kind": "quad",
            "ports": ["IFP_INT", "IFN_INT", "LOP", "LON", "A", "B", "VSS"],
            "ground": "VSS",
            "devices": [
                array_device("M1", &sizing.quad, "IFP_INT", "LOP", "A"),
                array_device("M2", &sizing.quad, "IFN_INT", "LON", "A"),
                array_device("M3", &sizing.quad, "IFN_INT", "LOP", "B"),
                array_device("M4", &sizing.quad, "IFP_INT", "LON", "B"),
            ],
            "dc_states": [
                state("lo_high", &[("M1", full), ("M2", 0.0), ("M3", full), ("M4", 0.0)]),
                state("lo_low", &[("M1", 0.0), ("M2", full), ("M3", 0.0), ("M4", full)]),
                state("lo_balanced", &[("M1", half), ("M2", half), ("M3", half), ("M4", half)]),
            ],
            "block_nets": {"LOP": "LO_GP", "LON": "LO_GN"},
        },
        {
            "name": "gm_array",
            "kind": "transconductor",
            "ports": ["A", "B", "RF_GP", "RF_GN", "SA", "SB", "VTAIL", "VSS"],
            "ground": "VSS",
            "devices": [
                array_device("M5", &sizing.pair, "A", "RF_GP", "SA"),
                array_device("M6", &sizing.pair, "B", "RF_GN", "SB"),
                array_device("M7", &sizing.tail, "SA", "VTAIL", "VSS"),
                array_device("M8", &sizing.tail, "SB", "VTAIL", "VSS"),
            ],
            "dc_states": [state("balanced", &[("M5", full), ("M6", full), ("M7", full), ("M8", full)])],
        },
    ])
}

// BLOCK DEVICES

fn resistor(name: &str, res: &Res, plus: &str, minus: &str, model: &ResistorModel) -> Value {
    json!({
        "name": name,
        "kind": "resistor",
        "model": res.model,
        "width_um": res.width_um,
        "length_um": res.length_um,
        "stripes": res.stripes,
        "plus": plus,
        "minus": minus,
        "bulk": "VSS",
        "ohm": round(res.ohm(model, Passive::Typical, None)),
    })
}

fn capacitor(name: &str, cap: &Cap, plus: &str, minus: &str, table: &DeviceTable) -> Value {
    json!({
        "name": name,
        "kind": "capacitor",
        "model": CAPACITOR,
        "width_um": cap.side_um,
        "length_um": cap.side_um,
        "plus": plus,
        "minus": minus,
        "pf": round(cap.farad(&table.cap_mim_m3_1, Passive::Typical) * 1e12),
    })
}

fn nfet(name: &str, fet: &Fet, drain: &str, gate: &str, source: &str) -> Value {
    json!({
        "name": name,
        "kind": "nfet",
        "model": sky130::NFET,
        "finger_width_um": fet.finger_width_um,
        "length_um": fet.length_um,
        "fingers": fet.fingers,
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": "VSS",
    })
}

pub fn devices(sizing: &Sizing, table: &DeviceTable) -> Value {
    let model = ResistorModel {
        section: &table.res_xhigh_po,
    };
    let s = sizing;
    json!([
        resistor("RL_P", &s.load, "VDD", "IFP_INT", &model),
        resistor("RL_N", &s.load, "VDD", "IFN_INT", &model),
        resistor("R_DEG", &s.degeneration, "SA", "SB", &model),
        capacitor("C_F", &s.if_filter, "IFP_INT", "IFN_INT", table),
        capacitor("C_IFP", &s.if_coupling, "IFP_INT", "IFP", table),
        capacitor("C_IFN", &s.if_coupling, "IFN_INT", "IFN", table),
        capacitor("C_RFP", &s.rf_coupling, "RFP", "RF_GP", table),
        capacitor("C_RFN", &s.rf_coupling, "RFN", "RF_GN", table),
        capacitor("C_LOP", &s.lo_coupling, "LOP", "LO_GP", table),
        capacitor("C_LON", &s.lo_coupling, "LON", "LO_GN", table),
        resistor("R_RFGP", &s.rf_gate, "VRFB", "RF_GP", &model),
        resistor("R_RFGN", &s.rf_gate, "VRFB", "RF_GN", &model),
        resistor("R_LOGP", &s.lo_gate, "VLOB", "LO_GP", &model),
        resistor("R_LOGN", &s.lo_gate, "VLOB", "LO_GN", &model),
        resistor("R_REF", &s.reference_resistor, "VDD", "VTAIL", &model),
        nfet("MRC", &s.cascode, "VTAIL", "VRFB", "ND"),
        nfet("MREF", &s.reference, "ND", "VTAIL", "VSS"),
        nfet("MCL", &s.clamp, "VTAIL", "VTAIL", "VDD"),
        resistor("R_RFB", &s.rf_top, "VDD", "VRFB", &model),
        nfet("MRB", &s.rf_replica, "VRFB", "VRFB", "NT"),
        resistor("R_RFT", &s.rf_bottom, "NT", "VSS", &model),
        resistor("R_LOB", &s.lo_top, "VDD", "VLOB", &model),
        nfet("MLB", &s.lo_replica, "VLOB", "VLOB", "NQ"),
        resistor("R_LOA", &s.lo_bottom, "NQ", "VSS", &model),
    ])
}

pub fn passives(sizing: &Sizing, table: &DeviceTable, design: &Design, tt: &Prediction) -> Value {
    let model = ResistorModel {
        section: &table.res_xhigh_po,
    };
    let pf = |cap: &Cap| round(cap.farad(&table.cap_mim_m3_1, Passive::Typical) * 1e12);
    let filter_f = sizing
        .if_filter
        .farad(&table.cap_mim_m3_1, Passive::Typical);
    json!({
        "if_coupling": {"capacitance_pf": pf(&sizing.if_coupling), "side_um": sizing.if_coupling.side_um},
        "rf_coupling": {"capacitance_pf": pf(&sizing.rf_coupling), "side_um": sizing.rf_coupling.side_um},
        "lo_coupling": {"capacitance_pf": pf(&sizing.lo_coupling), "side_um": sizing.lo_coupling.side_um},
        "if_filter": {
            "capacitance_pf": pf(&sizing.if_filter),
            "target_pf": round(sizing.figures.filter_target_pf),
            "pole_mhz": round(1.0 / (2.0 * std::f64::consts::PI * 2.0 * tt.plain.load_ohm * filter_f) * 1e-6),
            "design_pole_mhz": design.capacitors.if_pole_mhz,
        },
        "loads": {
            "ohm": round(sizing.load.ohm(&model, Passive::Typical, None)),
            "target_ohm": round(sizing.figures.load_ohm_target),
            "stripes": sizing.load.stripes,
            "body_um2": round(sizing.load.body_um2()),
            "body_needed_um2": round(sizing.figures.load_body_needed_um2),
        },
        "degeneration": {"ohm": round(sizing.degeneration.ohm(&model, Passive::Typical, None))},
        "gate_bias": {"ohm": round(sizing.rf_gate.ohm(&model, Passive::Typical, None))},
    })
}

/// Node voltages and branch currents of a corner as ngspice simulates it
fn operating(point: &Prediction) -> Value {
    let p = &point.point;
    json!({
        "corner": point.corner.name,
        "volts": {
            "VTAIL": round(p.vtail), "ND": round(p.nd), "VRFB": round(p.vrfb), "NT": round(p.nt),
            "VLOB": round(p.vlob), "NQ": round(p.nq), "IFP_INT": round(p.if_int), "A": round(p.a), "SA": round(p.sa),
        },
        "currents_ma": {
            "reference": round(p.reference_a * 1e3),
            "tail": round(p.tail_a * 1e3),
            "tails": round(2.0 * p.tail_a * 1e3),
            "rf_replica": round(p.rf_replica_a * 1e3),
            "lo_replica": round(p.lo_replica_a * 1e3),
            "supply": round(p.supply_a * 1e3),
        },
    })
}

pub fn bias(point: &Prediction, sizing: &Sizing) -> Value {
    let mut value = operating(point);
    value["sizing"] = json!({
        "reference_ma": round(sizing.figures.reference_a * 1e3),
        "reference_vgs_v": round(sizing.figures.reference_vgs),
        "rf_replica_ma": round(sizing.figures.rf_replica_a * 1e3),
        "lo_replica_ma": round(sizing.figures.lo_replica_a * 1e3),
        "VRFB": round(sizing.figures.vrfb),
        "VLOB": round(sizing.figures.vlob),
        "pair_density_ua_per_um": round(sizing.figures.pair_density),
        "pair_density_target_ua_per_um": round(sizing.figures.pair_density_target),
        "cascode_density_error": round(sizing.figures.cascode_density_error),
    });
    value
}

fn headroom_table(entries: &[Headroom]) -> Value {
    Value::Array(
        entries
            .iter()
            .map(|entry| {
                json!({"device": entry.device, "vds_v": round(entry.vds_v), "vdsat_v": round(entry.vdsat_v), "margin_v": round(entry.margin_v)})
            })
            .collect(),
    )
}

fn tones(tones: &[Tone]) -> Vec<Value> {
    tones
        .iter()
        .map(|tone| {
            json!({
                "if_mhz": round(tone.if_hz * 1e-6), "node": round(tone.node), "rf_divider": round(tone.rf_divider),
                "if_load": round(tone.if_load), "if_coupling": round(tone.coupling),
                "gain_int_db": round(tone.gain_int_db), "gain_db": round(tone.gain_db),
            })
        })
        .collect()
}

fn stage(stage: &Stage) -> Value {
    let drawn = stage.drawn.as_ref().map(|drawn| {
        json!({
            "d_deg": round(drawn.degeneration),
            "rf_input_ff": round(drawn.rf_input_ff),
            "node_a_ff": round(drawn.node_ff),
            "node_model_factor": round(drawn.node_factor),
            "tones": tones(&drawn.tones),
            "gain_int_db": round(drawn.gain_int_db),
            "gain_db": round(drawn.gain_db),
        })
    });
    json!({
        "load_ohm": round(stage.load_ohm),
        "degeneration_ohm": round(stage.degeneration_ohm),
        "gm_pair_ms": round(stage.pair_gm_s * 1e3),
        "gds_pair_ms": round(stage.pair_gds_s * 1e3),
        "gm_over_id": round(stage.pair_gm_over_id),
        "quad_gm_over_id": round(stage.quad_gm_over_id),
        "lo_gate_vpk": round(stage.lo_gate_vpk),
        "steering": round(stage.commutation.steering),
        "quad_output_us": round(stage.commutation.output_s * 1e6),
        "quad_source_ms": round(stage.commutation.source_s * 1e3),
        "d_deg": round(stage.degeneration),
        "rf_input_ff": round(stage.rf_input_ff),
        "node_a_ff": round(stage.node_ff),
        "tones": tones(&stage.tones),
        "gain_int_db": round(stage.gain_int_db),
        "gain_db": round(stage.gain_db),
        "drawn": drawn,
        "headroom_v": round(stage.least_headroom().margin_v),
        "headroom": headroom_table(&stage.headroom),
    })
}

pub fn corners(predictions: &[Prediction]) -> Value {
    Value::Array(
        predictions
            .iter()
            .map(|p| {
                let plain = &p.plain;
                json!({
                    "name": p.corner.name,
                    "process": p.corner.condition.process,
                    "temp_c": p.corner.condition.temp_c,
                    "vdd": p.corner.vdd,
                    "locked": p.corner.locked,
                    "supply_with_card_coefficient_ma": round(p.supply_with_coefficient_ma()),
                    "tail_with_card_coefficient_ma": round(p.point_with_coefficient.tail_a * 1e3),
                    "gm_pair_ms": round(plain.pair_gm_s * 1e3),
                    "gm_quad_balanced_ms": round(plain.quad_gm_s / 2.0 * 1e3),
                    "cgs_pair_ff": {"table": round(plain.pair_cgs_ff), "formula": round(p.pair_cgs_formula_ff)},
                    "cgd_pair_ff": round(plain.pair_cgd_ff),
                    "cgs_quad_ff": {"table": round(plain.quad_cgs_ff), "formula": round(p.quad_cgs_formula_ff)},
                    "cgd_quad_ff": round(plain.quad_cgd_ff),
                    "if_coupling_pf": round(p.if_coupling_pf),
                    "load_ohm": round(plain.load_ohm),
                    "gain_int_db": round(plain.gain_int_db),
                    "gain_db": round(plain.gain_db),
                    "gain_int_with_card_coefficient_db": round(p.heated.gain_int_db),
                    "gain_with_card_coefficient_db": round(p.heated.gain_db),
                    "gain_drawn_db": p.plain.drawn.as_ref().map(|drawn| round(drawn.gain_db)),
                    "gain_drawn_with_card_coefficient_db": p.heated.drawn.as_ref().map(|drawn| round(drawn.gain_db)),
                    "isolation_db": round(p.isolation_db),
                    "bias": operating(p),
                    "figures": stage(plain),
                    "with_card_coefficient": stage(&p.heated),
                })
            })
            .collect(),
    )
}

pub struct Offset {
    pub load_mv: f64,
    pub quad_mv: f64,
    pub sigma_mv: f64,
}

impl Offset {
    /// The transconductor and tail mismatch is commutated to the LO frequency, so it adds nothing at DC
    /// to first order.
    pub fn new(sizing: &Sizing) -> Offset {
        let (load_mv, quad_mv) = (sizing.figures.load_sigma_mv, sizing.figures.quad_sigma_mv);
        Offset {
            load_mv,
            quad_mv,
            sigma_mv: formulas::sum_in_power(&[load_mv, quad_mv, 0.0]),
        }
    }
}

/// The drawn parasitics that the gain reads, as gathered from both arrays
pub fn drawn(drawn: &Drawn) -> Value {
    json!({
        "rf_gate_ff": round(drawn.rf_gate_ff),
        "pair_source_ohm": round(drawn.pair_source_ohm),
        "node_ground_ff": round(drawn.node_ground_ff),
        "node_source_ff": round(drawn.node_source_ff),
        "node_partner_ff": round(drawn.node_partner_ff),
        "if_ground_ff": round(drawn.if_ground_ff),
        "if_partner_ff": round(drawn.if_partner_ff),
        "node_junction_um2": round(drawn.node_junction_um2),
        "node_junction_um": round(drawn.node_junction_um),
        "if_junction_um2": round(drawn.if_junction_um2),
        "if_junction_um": round(drawn.if_junction_um),
    })
}

pub fn predictions(
    tt: &Prediction,
    sizing: &Sizing,
    offset: &Offset,
    least: &Prediction,
    quad_alone: &[QuadAlone],
) -> Value {
    let plain = &tt.plain;
    let (entry, heated) = least.least_headroom();
    let headroom_corner = corner_label(least, heated);
    let devices = if heated { &least.heated.headroom } else { &least.plain.headroom };
    json!({
        "corner": tt.corner.name,
        "gm_pair_ms": round(plain.pair_gm_s * 1e3),
        "gds_pair_ms": round(plain.pair_gds_s * 1e3),
        "gm_quad_on_ms": round(plain.quad_gm_s * 1e3),
        "gm_quad_balanced_ms": round(plain.quad_gm_s / 2.0 * 1e3),
        "cgs_pair_ff": {"table": round(plain.pair_cgs_ff), "formula": round(tt.pair_cgs_formula_ff)},
        "cgd_pair_ff": round(plain.pair_cgd_ff),
        "cgs_quad_ff": {"table": round(plain.quad_cgs_ff), "formula": round(tt.quad_cgs_formula_ff)},
        "cgd_quad_ff": round(plain.quad_cgd_ff),
        "cgd_quad_formula_ff": round(tt.quad_cgd_formula_ff),
        "node_a_ff": round(plain.node_ff),
        "rf_input_ff": round(plain.rf_input_ff),
        "steering": round(plain.commutation.steering),
        "quad_output_us": round(plain.commutation.output_s * 1e6),
        "quad_source_ms": round(plain.commutation.source_s * 1e3),
        "gain_db": round(plain.gain_db),
        "gain_int_db": round(plain.gain_int_db),
        "rf_tone_vpk_diff_mv": round(tt.rf_vpk_diff_mv),
        "if_tone_vpk_diff_mv": round(plain.if_vpk_diff_mv),
        "lo_gate_vpk": round(plain.lo_gate_vpk),
        "lo_input_ff": round(plain.lo_input_ff),
        "lo_port_ff": round(plain.lo_port_ff),
        "lo_drive_ma": round(plain.lo_drive_ma),
        "commutation": quad_alone.iter().map(|quad| json!({
            "quad_width_um": round(quad.quad_width_um),
            "fingers": quad.fingers,
            "node_a_v": round(quad.node_a_v),
            "lo_gate_vpk": round(quad.lo_gate_vpk),
            "steering": round(quad.commutation.steering),
            "output_conductance_us": round(quad.commutation.output_s * 1e6),
            "load_network_ohm": round(quad.load_network_ohm),
            "node_a_ff": round(quad.node_ff),
            "node": round(quad.node),
            "efficiency": round(quad.efficiency),
        })).collect::<Vec<Value>>(),
        "offset": {
            "load_sigma_mv": round(offset.load_mv),
            "quad_sigma_mv": round(offset.quad_mv),
            "transconductor_sigma_mv": 0.0,
            "offset_sigma_mv": round(offset.sigma_mv),
            "offset_3sigma_mv": round(3.0 * offset.sigma_mv),
            "quad_offset_gain": round(sizing.figures.quad_offset_gain),
            "quad_avt_mv_um": round(sizing.figures.quad_threshold_mv_um),
            "quad_avt_geometry_um": sizing.figures.quad_geometry,
            "resistor_mismatch_pct_um": round(sizing.figures.resistor_mismatch_pct_um),
        },
        "isolation": {
            "current_difference": round(tt.current_difference),
            "lo_if_mv": round(tt.lo_if_mv),
            "isolation_db": round(tt.isolation_db),
        },
        "headroom": {"corner": headroom_corner, "least_device": entry.device, "devices": headroom_table(devices)},
    })
}

// ROWS

pub struct Row {
    pub name: String,
    pub limit: Value,
    pub predicted: Option<f64>,
    pub worst_corner: Option<String>,
    pub margin: Option<f64>,
    pub reason: Option<String>,
    pub unit: String,
}

fn limit(spec: &Spec) -> Value {
    json!({"min": spec.min, "max": spec.max, "unit": spec.unit})
}

fn margin(spec: &Spec, low: f64, high: f64) -> f64 {
    let above = spec.min.map(|min| low - min).unwrap_or(f64::INFINITY);
    let below = spec.max.map(|max| max - high).unwrap_or(f64::INFINITY);
    above.min(below)
}

fn needs(spec: &Spec, extra: f64) -> String {
    match (spec.min, spec.max) {
        (Some(min), Some(max)) => format!(
            "{} to {} {}",
            figure(min + extra),
            figure(max - extra),
            spec.unit
        ),
        (Some(min), None) => format!("at least {} {}", figure(min + extra), spec.unit),
        (None, Some(max)) => format!("at most {} {}", figure(max - extra), spec.unit),
        (None, None) => String::new(),
    }
}

/// The worst of a figure over corners, lowest or highest, the first of equals
pub fn worst<T>(items: &[T], value: impl Fn(&T) -> f64, lowest: bool) -> (&T, f64) {
    let mut best = (&items[0], value(&items[0]));
    for item in &items[1..] {
        let figure = value(item);
        if (lowest && figure < best.1) || (!lowest && figure > best.1) {
            best = (item, figure);
        }
    }
    best
}

/// A corner's name, with the coefficient named when the figure comes from it
pub fn corner_label(prediction: &Prediction, heated: bool) -> String {
    if heated {
        format!("{} with the card's coefficient", prediction.corner.name)
    } else {
        prediction.corner.name.clone()
    }
}

pub struct RowInputs<'a> {
    pub design: &'a Design,
    pub limits: &'a Limits,
    pub predictions: &'a [Prediction],
    pub tt: &'a Prediction,
    pub offset: &'a Offset,
    pub area_um2: f64,
}

/// Every locked row, predicted where the sizer can, with warnings for rows that only an estimate
/// misses, or the first row that no size meets
pub fn rows(inputs: &RowInputs) -> Result<(Vec<Row>, Vec<String>), SizerError> {
    let RowInputs {
        design,
        limits,
        predictions,
        tt,
        offset,
        area_um2,
    } = inputs;
    let budget = &design.budget;

    // HEADROOM
    for prediction in predictions.iter() {
        let (entry, heated) = prediction.least_headroom();
        if entry.margin_v < budget.headroom_margin_v {
            return Err(SizerError::row(
                "headroom_margin_v",
                format!(
                    "{} keeps too little of its drain voltage over Vdsat at {}",
                    entry.device,
                    corner_label(prediction, heated)
                ),
                entry.margin_v,
                "V",
                format!("{} V", budget.headroom_margin_v),
            ));
        }
    }

    let mut rows = Vec::new();
    let mut warnings = Vec::new();
    for spec in &limits.specs {
        let row = |predicted: f64, corner: &str, margin: f64| Row {
            name: spec.name.clone(),
            limit: limit(spec),
            predicted: Some(predicted),
            worst_corner: Some(corner.to_string()),
            margin: Some(margin),
            reason: None,
            unit: spec.unit.clone(),
        };
        let skipped = |reason: &str| Row {
            name: spec.name.clone(),
            limit: limit(spec),
            predicted: None,
            worst_corner: None,
            margin: None,
            reason: Some(reason.to_string()),
            unit: spec.unit.clone(),
        };
        let fails = |what: &str, best: f64, extra: f64| {
            SizerError::row(&spec.name, what, best, &spec.unit, needs(spec, extra))
        };
        let entry = match spec.name.as_str() {
            "gain_db" => {
                let (corner, gain) = worst(predictions, |p| p.least_gain_db(), true);
                let name = corner_label(corner, corner.heated.held_gain_db() < corner.plain.held_gain_db());
                if margin(spec, gain, gain) < budget.gain_margin_db {
                    return Err(fails(&format!("gain at {name} is short of the row plus gain_margin_db"), gain, budget.gain_margin_db));
                }
                row(gain, &name, margin(spec, gain, gain))
            }
            "gain_db_mc" => {
                let gain = tt.plain.held_gain_db();
                row(gain, &tt.corner.name, margin(spec, gain, gain))
            }
            "supply_ma" => {
                let (corner, plain) = worst(predictions, |p| p.supply_ma(), false);
                let (heated, with_coefficient) = worst(predictions, |p| p.supply_with_coefficient_ma(), false);
                let (name, supply) = if with_coefficient > plain {
                    (corner_label(heated, true), with_coefficient)
                } else {
                    (corner_label(corner, false), plain)
                };
                if margin(spec, supply, supply) < 0.0 {
                    return Err(fails(&format!("supply current at {name} is above the row"), supply, 0.0));
                }
                if tt.supply_ma() > budget.supply_ceiling_tt_ma {
                    return Err(SizerError::row(
                        &spec.name,
                        "supply current at tt is above budget.supply_ceiling_tt_ma",
                        tt.supply_ma(),
                        "mA",
                        format!("at most {} mA", budget.supply_ceiling_tt_ma),
                    ));
                }
                row(supply, &name, margin(spec, supply, supply))
            }
            "supply_ma_mc" => row(tt.supply_ma(), &tt.corner.name, margin(spec, tt.supply_ma(), tt.supply_ma())),
            "offset_mv_mc" => {
                let spread = 3.0 * offset.sigma_mv;
                let room = margin(spec, -spread, spread);
                if room < 0.0 {
                    return Err(fails("3 sigma offset about the mean is outside the row", spread, 0.0));
                }
                row(spread, &tt.corner.name, room)
            }
            "isolation_db" => {
                let (corner, isolation) = worst(predictions, |p| p.isolation_db, true);
                if margin(spec, isolation, isolation) < 0.0 {
                    return Err(fails(&format!("isolation at {} is below the row", corner.corner.name), isolation, 0.0));
                }
                row(isolation, &corner.corner.name, margin(spec, isolation, isolation))
            }
            "isolation_db_mc" => row(tt.isolation_db, &tt.corner.name, margin(spec, tt.isolation_db, tt.isolation_db)),
            // The area is an estimate from footprints and an allowance, so a miss warns and the
            // drawn layout decides.
            "area_um2" => {
                if margin(spec, *area_um2, *area_um2) < 0.0 {
                    warnings.push(fails("estimated core area is above the row", *area_um2, 0.0).to_string());
                }
                row(*area_um2, "estimate", margin(spec, *area_um2, *area_um2))
            }
            "iip3_dbm" | "iip3_dbm_mc" => skipped("the sizer holds no large-signal model of the pair and quad; the conversion bench measures IIP3"),
            "iip2_dbm_mc" => skipped("IIP2 comes from mismatch and layout asymmetry, which the sizer does not model"),
            "nf_dsb_db" => skipped("the sizer holds no noise model"),
            "model_gain_track_db" | "model_isolation_track_db" => skipped("compares the Verilog-A model with the extracted block"),
            _ => skipped("not predicted by the sizer"),
        };
        rows.push(entry);
    }
    Ok((rows, warnings))
}

pub fn rows_json(rows: &[Row]) -> Value {
    Value::Array(
        rows.iter()
            .map(|row| {
                let mut entry = json!({
                    "name": row.name,
                    "limit": row.limit,
                    "predicted": row.predicted.map(round),
                    "worst_corner": row.worst_corner,
                    "margin": row.margin.map(round),
                });
                if let Some(reason) = &row.reason {
                    entry["reason"] = json!(reason);
                }
                entry
            })
            .collect(),
    )
}

pub fn targets(design: &Design, limits: &Limits) -> Value {
    let gain_min = limits
        .specs
        .iter()
        .find(|spec| spec.name == "gain_db")
        .and_then(|spec| spec.min);
    json!({
        "gain_margin_db": design.budget.gain_margin_db,
        "gain_needed_db": gain_min.map(|min| min + design.budget.gain_margin_db),
        "offset_sigma_mv": design.budget.offset_sigma_mv,
        "isolation_sigma": design.budget.isolation_sigma,
        "headroom_margin_v": design.budget.headroom_margin_v,
        "supply_ceiling_tt_ma": design.budget.supply_ceiling_tt_ma,
    })
}

// AREA

pub fn resistor_area_um2(res: &Res) -> f64 {
    res.stripes as f64
        * (res.width_um + RESISTOR_SPACE_UM)
        * (res.length_um + 2.0 * RESISTOR_END_UM)
}

pub fn capacitor_area_um2(cap: &Cap) -> f64 {
    (cap.side_um + CAPACITOR_SPACE_UM).powi(2)
}

pub fn fet_area_um2(fet: &Fet) -> f64 {
    (fet.finger_width_um + 2.0 * FET_MARGIN_UM)
        * (fet.fingers as f64 * (fet.length_um + FET_MARGIN_UM) + FET_MARGIN_UM)
}

/// Device footprints outside the arrays, in um2: the MIM capacitors, and the resistors and bias
/// devices that they may cover
pub struct BlockArea {
    pub capacitors_um2: f64,
    pub covered_um2: f64,
}

impl BlockArea {
    /// cap_mim_m3_1 is drawn on met3 and its top plate, and the resistors and the bias generator stay
    /// on poly to met2, so the two groups share one footprint
    pub fn footprint_um2(&self) -> f64 {
        self.capacitors_um2.max(self.covered_um2)
    }
}

pub fn block_area(s: &Sizing) -> BlockArea {
    let resistors = 2.0 * resistor_area_um2(&s.load)
        + resistor_area_um2(&s.degeneration)
        + 2.0 * resistor_area_um2(&s.rf_gate)
        + 2.0 * resistor_area_um2(&s.lo_gate)
        + [
            &s.reference_resistor,
            &s.rf_top,
            &s.rf_bottom,
            &s.lo_top,
            &s.lo_bottom,
        ]
        .iter()
        .map(|res| resistor_area_um2(res))
        .sum::<f64>();
    let capacitors = capacitor_area_um2(&s.if_filter)
        + 2.0
            * (capacitor_area_um2(&s.if_coupling)
                + capacitor_area_um2(&s.rf_coupling)
                + capacitor_area_um2(&s.lo_coupling));
    let fets = [
        &s.reference,
        &s.cascode,
        &s.clamp,
        &s.rf_replica,
        &s.lo_replica,
    ]
    .iter()
    .map(|fet| fet_area_um2(fet))
    .sum::<f64>();
    BlockArea {
        capacitors_um2: capacitors,
        covered_um2: resistors + fets,
    }
}

// SUMMARY

pub fn summary(rows: &[Row], predictions: &[Prediction], offset: &Offset) -> String {
    let mut text = String::new();
    text += &format!(
        "{:<26} {:>10} {:>14} {:>10}  {}\n",
        "row", "predicted", "limit", "margin", "worst corner"
    );
    for row in rows {
        let bound = match (row.limit["min"].as_f64(), row.limit["max"].as_f64()) {
            (Some(min), Some(max)) => format!("{}..{}", figure(min), figure(max)),
            (Some(min), None) => format!(">= {}", figure(min)),
            (None, Some(max)) => format!("<= {}", figure(max)),
            (None, None) => String::new(),
        };
        match row.predicted {
            Some(predicted) => {
                text += &format!(
                    "{:<26} {:>10} {:>14} {:>10}  {}\n",
                    row.name,
                    format!("{} {}", figure(predicted), row.unit),
                    bound,
                    figure(row.margin.unwrap_or(f64::NAN)),
                    row.worst_corner.as_deref().unwrap_or("")
                );
            }
            None => {
                text += &format!(
                    "{:<26} {:>10} {:>14} {:>10}  {}\n",
                    row.name, "-", bound, "-", "not predicted"
                )
            }
        }
    }
    text += &format!(
        "\n{:<12} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>9} {:>9} {:>9} {:>9} {:>9}\n",
        "corner", "gain_db", "with_tc", "drawn_db", "with_tc", "int_db", "steering", "quad_us", "supply_ma", "with_tc", "iso_db", "headroom"
    );
    let drawn = |stage: &Stage| stage.drawn.as_ref().map(|drawn| drawn.gain_db).unwrap_or(f64::NAN);
    for p in predictions {
        text += &format!(
            "{:<12} {:>8.2} {:>8.2} {:>8.2} {:>8.2} {:>8.2} {:>8.3} {:>9.1} {:>9.3} {:>9.3} {:>9.1} {:>9.3}\n",
            p.corner.name,
            p.plain.gain_db,
            p.heated.gain_db,
            drawn(&p.plain),
            drawn(&p.heated),
            p.plain.gain_int_db,
            p.plain.commutation.steering,
            p.plain.commutation.output_s * 1e6,
            p.supply_ma(),
            p.supply_with_coefficient_ma(),
            p.isolation_db,
            p.least_headroom().0.margin_v
        );
    }
    text += &format!(
        "\noffset sigma {:.2} mV (loads {:.2}, quad {:.2}), 3 sigma {:.2} mV\n",
        offset.sigma_mv,
        offset.load_mv,
        offset.quad_mv,
        3.0 * offset.sigma_mv
    );
    if let Some(least) = least_headroom(predictions) {
        let (_, heated) = least.least_headroom();
        let stage = if heated { &least.heated } else { &least.plain };
        text += &format!("headroom at {}:", corner_label(least, heated));
        for entry in &stage.headroom {
            text += &format!(" {} {:.3} V", entry.device, entry.margin_v);
        }
        text.push('\n');
    }
    text
}

/// The corner with the least headroom, with or without the card's coefficient
pub fn least_headroom(predictions: &[Prediction]) -> Option<&Prediction> {
    predictions
        .iter()
        .min_by(|a, b| a.least_headroom().0.margin_v.total_cmp(&b.least_headroom().0.margin_v))
}
