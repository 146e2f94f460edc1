//! Predicted figures of the sized block at each corner.

use std::f64::consts::{PI, SQRT_2};

use super::bias::{self, Branches, OperatingPoint, Start, Widths};
use super::design::Sizing;
use super::error::SizerError;
use super::formulas::{self, ResistorModel};
use super::inputs::{Corner, Design};
use super::table::{DeviceTable, Lookup, Passive};

/// Gain factors at one RF tone and its IF
#[derive(Debug, Clone, PartialEq)]
pub struct Tone {
    pub rf_hz: f64,
    pub if_hz: f64,
    pub node: f64,
    pub rf_divider: f64,
    pub pole: f64,
    pub coupling: f64,
    pub gain_int_db: f64,
    pub gain_db: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Headroom {
    pub device: String,
    pub vds_v: f64,
    pub vdsat_v: f64,
    pub margin_v: f64,
}

#[derive(Debug, Clone)]
pub struct Prediction {
    pub corner: Corner,
    pub point: OperatingPoint,
    /// the same corner with the card's body coefficient, which ngspice does not apply
    pub point_with_coefficient: OperatingPoint,
    pub load_ohm: f64,
    pub degeneration_ohm: f64,
    pub pair_density: f64,
    pub pair_gm_over_id: f64,
    pub pair_gm_s: f64,
    pub quad_density: f64,
    pub quad_gm_over_id: f64,
    pub quad_gm_s: f64,
    pub lo_gate_vpk: f64,
    pub efficiency: f64,
    pub degeneration: f64,
    pub pair_cgs_ff: f64,
    pub pair_cgs_formula_ff: f64,
    pub pair_cgd_ff: f64,
    pub quad_cgs_ff: f64,
    pub quad_cgs_formula_ff: f64,
    pub quad_cgd_ff: f64,
    pub node_ff: f64,
    pub rf_input_ff: f64,
    pub lo_input_ff: f64,
    pub lo_port_ff: f64,
    pub lo_drive_ma: f64,
    /// IF coupling capacitor at the corner's passives
    pub if_coupling_pf: f64,
    pub tones: Vec<Tone>,
    pub gain_int_db: f64,
    pub gain_db: f64,
    pub rf_vpk_diff_mv: f64,
    pub if_vpk_diff_mv: f64,
    pub current_difference: f64,
    pub lo_if_mv: f64,
    pub isolation_db: f64,
    pub headroom: Vec<Headroom>,
}

impl Prediction {
    pub fn supply_ma(&self) -> f64 {
        self.point.supply_a * 1e3
    }

    pub fn supply_with_coefficient_ma(&self) -> f64 {
        self.point_with_coefficient.supply_a * 1e3
    }
}

pub fn widths(sizing: &Sizing) -> Widths {
    Widths {
        pair_um: sizing.pair.width_um(),
        pair_length_um: sizing.pair.length_um,
        quad_um: sizing.quad.width_um(),
        quad_length_um: sizing.quad.length_um,
        tail_um: sizing.tail.width_um(),
        tail_length_um: sizing.tail.length_um,
        reference_um: sizing.reference.width_um(),
        cascode_um: sizing.cascode.width_um(),
        rf_replica_um: sizing.rf_replica.width_um(),
        lo_replica_um: sizing.lo_replica.width_um(),
    }
}

pub fn branches(
    sizing: &Sizing,
    model: &ResistorModel,
    corner: Passive,
    temp_c: Option<f64>,
) -> Branches {
    Branches {
        load: sizing.load.ohm(model, corner, temp_c),
        reference: sizing.reference_resistor.ohm(model, corner, temp_c),
        rf_top: sizing.rf_top.ohm(model, corner, temp_c),
        rf_bottom: sizing.rf_bottom.ohm(model, corner, temp_c),
        lo_top: sizing.lo_top.ohm(model, corner, temp_c),
        lo_bottom: sizing.lo_bottom.ohm(model, corner, temp_c),
    }
}

pub fn corner(
    design: &Design,
    table: &DeviceTable,
    sizing: &Sizing,
    corner: &Corner,
) -> Result<Prediction, SizerError> {
    let lookup = table.corner(corner.condition.clone());
    let resistors = ResistorModel {
        section: &table.res_xhigh_po,
    };
    let mim = &table.cap_mim_m3_1;
    let start = Start {
        tail_drain_v: design.levels.tail_drain_v,
        node_a_v: design.levels.node_a_v,
    };
    let widths = widths(sizing);
    let label = |error: SizerError| SizerError::model(format!("corner {}: {error}", corner.name));

    // CURRENTS
    let passives = branches(sizing, &resistors, corner.res, None);
    let point = bias::solve(&lookup, &widths, &passives, corner.vdd, start).map_err(label)?;
    let heated = branches(
        sizing,
        &resistors,
        corner.res,
        Some(corner.condition.temp_c),
    );
    let point_with_coefficient =
        bias::solve(&lookup, &widths, &heated, corner.vdd, start).map_err(label)?;

    // DEVICES AT THE OPERATING POINT
    let tail_a = point.tail_a;
    let load_ohm = passives.load;
    let degeneration_ohm = sizing.degeneration.ohm(&resistors, corner.res, None);
    let pair_density = tail_a * 1e6 / widths.pair_um;
    let pair = lookup
        .curve(widths.pair_length_um, point.sa, point.a - point.sa)
        .map_err(label)?
        .at(pair_density)
        .map_err(label)?;
    let quad_density = tail_a / 2.0 * 1e6 / widths.quad_um;
    let quad_curve = lookup
        .curve(widths.quad_length_um, point.a, point.if_int - point.a)
        .map_err(label)?;
    let quad = quad_curve.at(quad_density).map_err(label)?;
    let pair_gm_s = pair.gm_over_id * tail_a;
    let quad_gm_s = quad.gm_over_id * tail_a;

    let pair_length = table.length(widths.pair_length_um)?;
    let quad_length = table.length(widths.quad_length_um)?;
    let pair_cgs_ff = pair.cgs_ff_per_um * widths.pair_um;
    let pair_cgd_ff = pair.cgd_ff_per_um * widths.pair_um;
    let quad_cgs_ff = quad.cgs_ff_per_um * widths.quad_um;
    let quad_cgd_ff = quad.cgd_ff_per_um * widths.quad_um;
    let pair_cgs_formula_ff = formulas::gate_source_ff(
        pair_length.cgc_ff_per_um2,
        pair_length.cov_ff_per_um,
        widths.pair_um,
        widths.pair_length_um,
    );
    let quad_cgs_formula_ff = formulas::gate_source_ff(
        quad_length.cgc_ff_per_um2,
        quad_length.cov_ff_per_um,
        widths.quad_um,
        widths.quad_length_um,
    );

    // LO PATH
    let lo_coupling_f = sizing.lo_coupling.farad(mim, corner.cap);
    let lo_input_ff = 2.0 * (quad_cgs_ff + quad_cgd_ff);
    let lo_gate_vpk =
        corner.params.lo_vpk_diff * formulas::divider(lo_coupling_f, lo_input_ff * 1e-15);
    let lo_port_f = lo_coupling_f * lo_input_ff * 1e-15 / (lo_coupling_f + lo_input_ff * 1e-15);
    let lo_drive_ma =
        2.0 * PI * corner.params.f_lo * lo_port_f * corner.params.lo_vpk_diff / 2.0 * 1e3;

    // GAIN
    let efficiency = formulas::steering_efficiency(&quad_curve, widths.quad_um, tail_a * 1e6, lo_gate_vpk)
        .map_err(|what| SizerError::model(format!("{what} at {}", corner.name)))?;
    let degeneration = formulas::degeneration_factor(pair_gm_s, degeneration_ohm);
    let node_ff = 2.0 * quad_cgs_ff + pair_cgd_ff;
    let rf_input_ff = pair_cgs_ff + pair_cgd_ff * (1.0 + pair_gm_s / quad_gm_s);
    let rf_coupling_f = sizing.rf_coupling.farad(mim, corner.cap);
    let filter_f = sizing.if_filter.farad(mim, corner.cap);
    let coupling_f = sizing.if_coupling.farad(mim, corner.cap);
    let filter_pole_hz = 1.0 / (2.0 * PI * 2.0 * load_ohm * filter_f);
    let params = &corner.params;
    let mut tones = Vec::new();
    for rf_hz in [params.f_rf1, params.f_rf2] {
        let if_hz = (rf_hz - params.f_lo).abs();
        let node = formulas::node_factor(rf_hz, node_ff * 1e-15, quad_gm_s);
        let rf_divider = formulas::divider(rf_coupling_f, rf_input_ff * 1e-15);
        let pole = formulas::pole(if_hz, filter_pole_hz);
        let coupling = formulas::coupling(if_hz, coupling_f, params.r_if_load, params.c_if_load);
        let internal = formulas::conversion_gain(
            pair_gm_s,
            load_ohm,
            efficiency,
            &[degeneration, node, rf_divider, pole],
        );
        tones.push(Tone {
            rf_hz,
            if_hz,
            node,
            rf_divider,
            pole,
            coupling,
            gain_int_db: formulas::decibels(internal),
            gain_db: formulas::decibels(internal * coupling),
        });
    }
    let gain_int_db = tones.iter().map(|tone| tone.gain_int_db).sum::<f64>() / tones.len() as f64;
    let gain_db = tones.iter().map(|tone| tone.gain_db).sum::<f64>() / tones.len() as f64;
    let rf_vpk_diff_mv = formulas::tone_vpk_diff(params.rf_tone_dbm) * 1e3;
    let if_vpk_diff_mv = rf_vpk_diff_mv * 10f64.powf(gain_db / 20.0);

    // ISOLATION
    // Current difference of A and B from the pair's and the tails' thresholds, at the corner's gm/Id.
    let tail_point = lookup
        .curve(widths.tail_length_um, 0.0, point.sa)
        .map_err(label)?
        .at(tail_a * 1e6 / widths.tail_um)
        .map_err(label)?;
    let figures = &sizing.figures;
    let pair_sigma_v =
        figures.pair_threshold_mv_um * 1e-3 / (widths.pair_um * widths.pair_length_um).sqrt();
    let tail_sigma_v =
        figures.tail_threshold_mv_um * 1e-3 / (widths.tail_um * widths.tail_length_um).sqrt();
    let current_difference = design.budget.isolation_sigma
        * formulas::sum_in_power(&[
            pair.gm_over_id * pair_sigma_v * SQRT_2,
            tail_point.gm_over_id * tail_sigma_v * SQRT_2,
        ]);
    let impedance = formulas::filter_impedance_ohm(params.f_lo, load_ohm, filter_f)
        * formulas::coupling(params.f_lo, coupling_f, params.r_if_load, params.c_if_load);
    let lo_if_v = formulas::lo_feedthrough_v(current_difference, tail_a, impedance);
    let isolation_db = formulas::decibels(params.lo_vpk_diff / lo_if_v);

    // HEADROOM
    // The on-switch carries the whole tail with its gate at the LO peak, which lifts A above its
    // balanced level. The lift takes both Vgs at the balanced A, because the table stops below the
    // peak's vsb; the body effect would lower A, so the quad's entry errs on the low side.
    let full = tail_a * 1e6 / widths.quad_um;
    let switch = quad_curve.at(full).map_err(label)?;
    let peak_a = point.a + lo_gate_vpk / 2.0 - (switch.vgs_v - quad.vgs_v);
    let reference_density = point.reference_a * 1e6 / widths.reference_um;
    let reference = lookup
        .curve(widths.tail_length_um, 0.0, point.nd)
        .map_err(label)?
        .at(reference_density)
        .map_err(label)?;
    let cascode = lookup
        .curve(widths.pair_length_um, point.nd, point.vtail - point.nd)
        .map_err(label)?
        .at(point.reference_a * 1e6 / widths.cascode_um)
        .map_err(label)?;
    let rf_replica = lookup
        .curve(widths.pair_length_um, point.nt, point.vrfb - point.nt)
        .map_err(label)?
        .at(point.rf_replica_a * 1e6 / widths.rf_replica_um)
        .map_err(label)?;
    let lo_replica = lookup
        .curve(widths.quad_length_um, point.nq, point.vlob - point.nq)
        .map_err(label)?
        .at(point.lo_replica_a * 1e6 / widths.lo_replica_um)
        .map_err(label)?;
    let entry = |device: &str, vds_v: f64, vdsat_v: f64| Headroom {
        device: device.to_string(),
        vds_v,
        vdsat_v,
        margin_v: vds_v - vdsat_v,
    };
    let headroom = vec![
        entry("M1-M4", point.if_int - peak_a, switch.vdsat_v),
        entry("M5-M6", point.a - point.sa, pair.vdsat_v),
        entry("M7-M8", point.sa, tail_point.vdsat_v),
        entry("MREF", point.nd, reference.vdsat_v),
        entry("MRC", point.vtail - point.nd, cascode.vdsat_v),
        entry("MRB", point.vrfb - point.nt, rf_replica.vdsat_v),
        entry("MLB", point.vlob - point.nq, lo_replica.vdsat_v),
    ];

    Ok(Prediction {
        corner: corner.clone(),
        point,
        point_with_coefficient,
        load_ohm,
        degeneration_ohm,
        pair_density,
        pair_gm_over_id: pair.gm_over_id,
        pair_gm_s,
        quad_density,
        quad_gm_over_id: quad.gm_over_id,
        quad_gm_s,
        lo_gate_vpk,
        efficiency,
        degeneration,
        pair_cgs_ff,
        pair_cgs_formula_ff,
        pair_cgd_ff,
        quad_cgs_ff,
        quad_cgs_formula_ff,
        quad_cgd_ff,
        node_ff,
        rf_input_ff,
        lo_input_ff,
        lo_port_ff: lo_port_f * 1e15,
        lo_drive_ma,
        if_coupling_pf: coupling_f * 1e12,
        tones,
        gain_int_db,
        gain_db,
        rf_vpk_diff_mv,
        if_vpk_diff_mv,
        current_difference,
        lo_if_mv: lo_if_v * 1e3,
        isolation_db,
        headroom,
    })
}
