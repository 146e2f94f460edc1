//! Device sizes of the block at tt, from the design's choices and the offset budget.

use std::f64::consts::{PI, SQRT_2};
use std::path::Path;

use super::error::SizerError;
use super::formulas::{self, mim_ff, mim_side_um, on_grid, ResistorModel};
use super::inputs::{Corner, Design};
use super::predict;
use super::table::{Capacitor, DeviceTable, Lookup, Passive};

pub const GENERIC_RESISTOR: &str = "sky130_fd_pr__res_xhigh_po";
pub const CAPACITOR: &str = "sky130_fd_pr__cap_mim_m3_1";
const FIXED_WIDTHS: [(f64, &str); 5] = [
    (0.35, "0p35"),
    (0.69, "0p69"),
    (1.41, "1p41"),
    (2.85, "2p85"),
    (5.73, "5p73"),
];

// The clamp only has to conduct if VTAIL rises above VDD, so it is the smallest device.
const CLAMP_WIDTH_UM: f64 = 0.42;
const CLAMP_LENGTH_UM: f64 = 0.15;

#[derive(Debug, Clone, PartialEq)]
pub struct Fet {
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: usize,
}

impl Fet {
    pub fn width_um(&self) -> f64 {
        self.finger_width_um * self.fingers as f64
    }

    pub fn units(&self) -> usize {
        self.fingers / 2
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Res {
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
    pub stripes: usize,
}

impl Res {
    /// All stripes in parallel
    pub fn ohm(&self, model: &ResistorModel, corner: Passive, temp_c: Option<f64>) -> f64 {
        model.stripe_ohm(self.width_um, self.length_um, corner, temp_c) / self.stripes as f64
    }

    pub fn body_um2(&self) -> f64 {
        self.stripes as f64 * self.width_um * self.length_um
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub side_um: f64,
}

impl Cap {
    pub fn farad(&self, section: &Capacitor, corner: Passive) -> f64 {
        mim_ff(section, self.side_um, corner) * 1e-15
    }
}

/// Figures of the sizing itself, at tt
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub pair_density_target: f64,
    pub pair_density: f64,
    pub load_ohm_target: f64,
    pub load_sigma_target_mv: f64,
    pub load_sigma_mv: f64,
    pub load_body_needed_um2: f64,
    pub resistor_mismatch_pct_um: f64,
    pub quad_sigma_target_mv: f64,
    pub quad_sigma_mv: f64,
    pub quad_offset_gain: f64,
    pub quad_gate_needed_um2: f64,
    pub quad_threshold_mv_um: f64,
    pub quad_geometry: [f64; 2],
    pub lo_gate_vpk: f64,
    pub pair_threshold_mv_um: f64,
    pub pair_geometry: [f64; 2],
    pub tail_threshold_mv_um: f64,
    pub tail_geometry: [f64; 2],
    pub reference_a: f64,
    pub reference_vgs: f64,
    pub cascode_density_error: f64,
    pub rf_replica_a: f64,
    pub vrfb: f64,
    pub lo_replica_a: f64,
    pub vlob: f64,
    pub filter_target_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub quad: Fet,
    pub pair: Fet,
    pub tail: Fet,
    pub reference: Fet,
    pub cascode: Fet,
    pub clamp: Fet,
    pub rf_replica: Fet,
    pub lo_replica: Fet,
    pub load: Res,
    pub degeneration: Res,
    pub rf_gate: Res,
    pub lo_gate: Res,
    pub reference_resistor: Res,
    pub rf_top: Res,
    pub rf_bottom: Res,
    pub lo_top: Res,
    pub lo_bottom: Res,
    pub if_filter: Cap,
    pub if_coupling: Cap,
    pub rf_coupling: Cap,
    pub lo_coupling: Cap,
    pub figures: Figures,
}

/// Whole units of two fingers covering a width, in an even count for the mirrored rows
pub fn even_units(width_um: f64, finger_width_um: f64) -> usize {
    let units = (width_um / (2.0 * finger_width_um) - 1e-9).ceil().max(1.0) as usize;
    units + units % 2
}

fn resistor_model_name(width_um: f64) -> String {
    FIXED_WIDTHS
        .iter()
        .find(|(width, _)| (width - width_um).abs() < 1e-9)
        .map(|(_, suffix)| format!("{GENERIC_RESISTOR}_{suffix}"))
        .unwrap_or_else(|| GENERIC_RESISTOR.to_string())
}

fn drawn(model: &ResistorModel, ohm: f64, width_um: f64, name: &str) -> Result<Res, SizerError> {
    let length = model
        .length_for(ohm, width_um)
        .map_err(|message| SizerError::model(format!("{name}: {message}")))?;
    Ok(Res {
        model: resistor_model_name(width_um),
        width_um,
        length_um: on_grid(length),
        stripes: 1,
    })
}

fn square(section: &Capacitor, pf: f64) -> Cap {
    Cap {
        side_um: on_grid(mim_side_um(section, pf * 1e3)),
    }
}

pub fn size(
    design: &Design,
    table: &DeviceTable,
    tt: &Corner,
    table_path: &Path,
) -> Result<Sizing, SizerError> {
    let lookup = table.corner(tt.condition.clone());
    let resistors = ResistorModel {
        section: &table.res_xhigh_po,
    };
    let mim = &table.cap_mim_m3_1;
    let levels = &design.levels;
    let vdd = tt.vdd;
    let tail_a = design.budget.tail_ma * 1e-3;
    let if_int = vdd - levels.load_drop_v;

    // PAIR
    let pair_curve = lookup.curve(
        design.pair.length_um,
        levels.tail_drain_v,
        levels.node_a_v - levels.tail_drain_v,
    )?;
    let pair_density_target = pair_curve.density_at_gm_over_id(design.pair.gm_over_id)?;
    let units = even_units(
        tail_a * 1e6 / pair_density_target,
        design.pair.finger_width_um,
    );
    let pair = Fet {
        finger_width_um: design.pair.finger_width_um,
        length_um: design.pair.length_um,
        fingers: 2 * units,
    };
    let pair_density = tail_a * 1e6 / pair.width_um();
    let pair_point = pair_curve.at(pair_density)?;

    // LOADS
    // Stripes are added until their body meets the loads' share of the offset variance.
    let load_ohm_target = levels.load_drop_v / tail_a;
    let sigma_total_mv = design.budget.offset_sigma_mv;
    let load_sigma_target_mv = sigma_total_mv * (1.0 - design.quad.offset_share).sqrt();
    let resistor_mismatch_pct_um = table.resistor_mismatch_pct_um(table_path)?;
    let relative_target = load_sigma_target_mv * 1e-3 / (levels.load_drop_v * SQRT_2);
    let load_body_needed_um2 = (resistor_mismatch_pct_um / 100.0 / relative_target).powi(2);
    let width = design.load.stripe_width_um;
    let mut load = None;
    for stripes in 1..=design.load.max_stripes {
        let mut stripe = drawn(&resistors, load_ohm_target * stripes as f64, width, "RL_P")?;
        stripe.stripes = stripes;
        if stripe.body_um2() >= load_body_needed_um2 {
            load = Some(stripe);
            break;
        }
        if stripes == design.load.max_stripes {
            let sigma = formulas::load_offset_v(
                levels.load_drop_v,
                resistor_mismatch_pct_um / 100.0 / stripe.body_um2().sqrt(),
            ) * 1e3;
            return Err(SizerError::row(
                "offset_mv_mc",
                format!("the loads' offset needs more body than {stripes} stripes (load.max_stripes) give"),
                sigma,
                "mV sigma",
                format!("{load_sigma_target_mv:.3} mV sigma"),
            ));
        }
    }
    let load = load.unwrap();
    let load_ohm = load.ohm(&resistors, Passive::Typical, None);
    let load_sigma_mv = formulas::load_offset_v(
        tail_a * load_ohm,
        resistor_mismatch_pct_um / 100.0 / load.body_um2().sqrt(),
    ) * 1e3;

    // CAPACITORS
    let filter_target_pf =
        1.0 / (2.0 * PI * design.capacitors.if_pole_mhz * 1e6 * 2.0 * load_ohm) * 1e12;
    let if_filter = square(mim, filter_target_pf);
    let if_coupling = square(mim, design.capacitors.if_coupling_pf);
    let rf_coupling = square(mim, design.capacitors.rf_coupling_pf);
    let lo_coupling = square(mim, design.capacitors.lo_coupling_pf);

    // QUAD
    // The LO divider shrinks as the quad grows, so the area is raised until it meets its own need.
    let quad_sigma_target_mv = sigma_total_mv * design.quad.offset_share.sqrt();
    let (quad_threshold_mv_um, quad_geometry) =
        table.threshold_coefficient(design.quad.finger_width_um, design.quad.length_um);
    let quad_curve = lookup.curve(
        design.quad.length_um,
        levels.node_a_v,
        if_int - levels.node_a_v,
    )?;
    let lo_coupling_f = lo_coupling.farad(mim, Passive::Typical);
    let mut units = design.quad.min_units.max(2);
    let (quad, quad_offset_gain, quad_gate_needed_um2, lo_gate_vpk) = loop {
        let quad = Fet {
            finger_width_um: design.quad.finger_width_um,
            length_um: design.quad.length_um,
            fingers: 2 * units,
        };
        let gate_f = predict::lo_input_ff(table, quad.width_um(), quad.length_um)? * 1e-15;
        let lo_gate_vpk = tt.params.lo_vpk_diff * formulas::divider(lo_coupling_f, gate_f);
        let gain = formulas::quad_offset_gain(tail_a, load_ohm, lo_gate_vpk);
        let threshold_mv = quad_sigma_target_mv / (2.0 * gain);
        let gate_needed = (quad_threshold_mv_um / threshold_mv).powi(2);
        let needed = even_units(gate_needed / quad.length_um, quad.finger_width_um);
        if needed <= units {
            break (quad, gain, gate_needed, lo_gate_vpk);
        }
        if needed > design.quad.max_units {
            let biggest =
                design.quad.max_units as f64 * 2.0 * quad.finger_width_um * quad.length_um;
            let sigma = formulas::quad_offset_v(gain, quad_threshold_mv_um / biggest.sqrt());
            return Err(SizerError::row(
                "offset_mv_mc",
                format!(
                    "the quad's offset needs {needed} units, more than quad.max_units ({})",
                    design.quad.max_units
                ),
                sigma,
                "mV sigma",
                format!("{quad_sigma_target_mv:.3} mV sigma"),
            ));
        }
        units = needed;
    };
    let quad_sigma_mv = formulas::quad_offset_v(
        quad_offset_gain,
        quad_threshold_mv_um / (quad.width_um() * quad.length_um).sqrt(),
    );

    // TAILS AND REFERENCE
    let tail = Fet {
        finger_width_um: design.tail.finger_width_um,
        length_um: design.tail.length_um,
        fingers: 2 * design.tail.units,
    };
    let reference = Fet {
        finger_width_um: design.tail.finger_width_um,
        length_um: design.tail.length_um,
        fingers: design.tail.reference_fingers,
    };
    let reference_a = tail_a * reference.fingers as f64 / tail.fingers as f64;
    let reference_vgs = lookup
        .curve(tail.length_um, 0.0, levels.tail_drain_v)?
        .at(reference_a * 1e6 / reference.width_um())?
        .vgs_v;
    let reference_resistor = drawn(
        &resistors,
        (vdd - reference_vgs) / reference_a,
        design.bias.branch_width_um,
        "R_REF",
    )?;
    let cascode_fingers = (pair.width_um() * reference_a / tail_a / pair.finger_width_um)
        .round()
        .max(1.0) as usize;
    let cascode = Fet {
        finger_width_um: pair.finger_width_um,
        length_um: pair.length_um,
        fingers: cascode_fingers,
    };
    let cascode_density_error = reference_a * 1e6 / cascode.width_um() / pair_density - 1.0;
    let clamp = Fet {
        finger_width_um: CLAMP_WIDTH_UM,
        length_um: CLAMP_LENGTH_UM,
        fingers: 1,
    };

    // RF REPLICA
    let rf_replica = Fet {
        finger_width_um: pair.finger_width_um,
        length_um: pair.length_um,
        fingers: design.bias.rf_replica_fingers,
    };
    let rf_replica_a = rf_replica.width_um() * pair_density * 1e-6;
    let vrfb = levels.tail_drain_v + pair_point.vgs_v;
    let rf_bottom = drawn(
        &resistors,
        levels.tail_drain_v / rf_replica_a,
        design.bias.branch_width_um,
        "R_RFT",
    )?;
    let rf_top = drawn(
        &resistors,
        (vdd - vrfb) / rf_replica_a,
        design.bias.branch_width_um,
        "R_RFB",
    )?;

    // LO REPLICA
    let quad_density = tail_a / 2.0 * 1e6 / quad.width_um();
    let lo_replica = Fet {
        finger_width_um: quad.finger_width_um,
        length_um: quad.length_um,
        fingers: design.bias.lo_replica_fingers,
    };
    let lo_replica_a = lo_replica.width_um() * quad_density * 1e-6;
    let vlob = levels.node_a_v + quad_curve.at(quad_density)?.vgs_v;
    let lo_bottom = drawn(
        &resistors,
        levels.node_a_v / lo_replica_a,
        design.bias.branch_width_um,
        "R_LOA",
    )?;
    let lo_top = drawn(
        &resistors,
        (vdd - vlob) / lo_replica_a,
        design.bias.branch_width_um,
        "R_LOB",
    )?;

    // GATE BIAS AND DEGENERATION
    let gate_ohm = design.bias.gate_resistor_kohm * 1e3;
    let rf_gate = drawn(
        &resistors,
        gate_ohm,
        design.bias.gate_resistor_width_um,
        "R_RFGP",
    )?;
    let lo_gate = rf_gate.clone();
    let degeneration = Res {
        model: GENERIC_RESISTOR.to_string(),
        width_um: design.pair.degeneration_width_um,
        length_um: design.pair.degeneration_length_um,
        stripes: design.pair.degeneration_stripes,
    };

    let (pair_threshold_mv_um, pair_geometry) =
        table.threshold_coefficient(pair.finger_width_um, pair.length_um);
    let (tail_threshold_mv_um, tail_geometry) =
        table.threshold_coefficient(tail.finger_width_um, tail.length_um);

    Ok(Sizing {
        quad,
        pair,
        tail,
        reference,
        cascode,
        clamp,
        rf_replica,
        lo_replica,
        load,
        degeneration,
        rf_gate,
        lo_gate,
        reference_resistor,
        rf_top,
        rf_bottom,
        lo_top,
        lo_bottom,
        if_filter,
        if_coupling,
        rf_coupling,
        lo_coupling,
        figures: Figures {
            pair_density_target,
            pair_density,
            load_ohm_target,
            load_sigma_target_mv,
            load_sigma_mv,
            load_body_needed_um2,
            resistor_mismatch_pct_um,
            quad_sigma_target_mv,
            quad_sigma_mv,
            quad_offset_gain,
            quad_gate_needed_um2,
            quad_threshold_mv_um,
            quad_geometry,
            lo_gate_vpk,
            pair_threshold_mv_um,
            pair_geometry,
            tail_threshold_mv_um,
            tail_geometry,
            reference_a,
            reference_vgs,
            cascode_density_error,
            rf_replica_a,
            vrfb,
            lo_replica_a,
            vlob,
            filter_target_pf,
        },
    })
}
