//! Predicted figures of the sized block at each corner.

use std::f64::consts::{PI, SQRT_2};

use super::bias::{self, Branches, OperatingPoint, Start, Widths};
use super::design::Sizing;
use super::error::SizerError;
use super::formulas::{self, Commutation, ResistorModel};
use super::inputs::{Corner, Design};
use super::node;
use super::table::{DeviceTable, Lookup, Passive};

/// Gain factors at one RF tone and its IF
#[derive(Debug, Clone, PartialEq)]
pub struct Tone {
    pub rf_hz: f64,
    pub if_hz: f64,
    pub node: f64,
    pub rf_divider: f64,
    /// |Z_IF| / R_L with the filter, the quad's output conductance and the port network
    pub if_load: f64,
    pub coupling: f64,
    pub gain_int_db: f64,
    pub gain_db: f64,
}

/// The arrays' drawn parasitics as the gain sees them, from the tiler's geometry
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Drawn {
    /// wiring on an RF gate net, with its partner gate counted twice because the two swing in antiphase
    pub rf_gate_ff: f64,
    /// mean drop behind the pair's sources, the mean of M5 and M6
    pub pair_source_ohm: f64,
    /// wiring from A to every net but SA and B, over both arrays
    pub node_ground_ff: f64,
    /// wiring from A to the pair's own source SA
    pub node_source_ff: f64,
    /// wiring from A to B
    pub node_partner_ff: f64,
    /// wiring at an IF node to every net but its partner, and to its partner
    pub if_ground_ff: f64,
    pub if_partner_ff: f64,
    /// drain and source diffusion at A (M5's drain, the sources of M1 and M2) and at an IF node
    pub node_junction_um2: f64,
    pub node_junction_um: f64,
    pub if_junction_um2: f64,
    pub if_junction_um: f64,
}

/// The gain with the arrays' drawn parasitics, beside the schematic's
#[derive(Debug, Clone, PartialEq)]
pub struct DrawnGain {
    pub degeneration: f64,
    pub rf_input_ff: f64,
    /// A's device capacitance with the junctions and wiring, and the gain factor that the node model
    /// gives for what was added to the schematic's device capacitance
    pub node_ff: f64,
    pub node_factor: f64,
    pub tones: Vec<Tone>,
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

/// Figures that follow from one operating point of a corner
#[derive(Debug, Clone)]
pub struct Stage {
    pub load_ohm: f64,
    pub degeneration_ohm: f64,
    pub pair_density: f64,
    pub pair_gm_over_id: f64,
    pub pair_gm_over_gds: f64,
    pub pair_gm_s: f64,
    pub pair_gds_s: f64,
    pub quad_density: f64,
    pub quad_gm_over_id: f64,
    pub quad_gm_s: f64,
    pub pair_cgs_ff: f64,
    pub pair_cgd_ff: f64,
    pub quad_cgs_ff: f64,
    pub quad_cgd_ff: f64,
    pub lo_gate_vpk: f64,
    pub lo_input_ff: f64,
    pub lo_port_ff: f64,
    pub lo_drive_ma: f64,
    pub commutation: Commutation,
    pub degeneration: f64,
    pub node_ff: f64,
    pub rf_input_ff: f64,
    pub tones: Vec<Tone>,
    pub gain_int_db: f64,
    pub gain_db: f64,
    pub if_vpk_diff_mv: f64,
    pub headroom: Vec<Headroom>,
    /// the gain with the arrays' parasitics, once they are drawn
    pub drawn: Option<DrawnGain>,
}

impl Stage {
    /// The gain that the rows hold: with the arrays' parasitics where they are drawn
    pub fn held_gain_db(&self) -> f64 {
        self.drawn.as_ref().map(|drawn| drawn.gain_db).unwrap_or(self.gain_db)
    }

    pub fn least_headroom(&self) -> &Headroom {
        self.headroom
            .iter()
            .min_by(|a, b| a.margin_v.total_cmp(&b.margin_v))
            .expect("every stage holds its devices' headroom")
    }
}

#[derive(Debug, Clone)]
pub struct Prediction {
    pub corner: Corner,
    pub point: OperatingPoint,
    /// the same corner with the card's body coefficient, which ngspice does not apply
    pub point_with_coefficient: OperatingPoint,
    /// at the corner as ngspice simulates it
    pub plain: Stage,
    /// with the card's body coefficient
    pub heated: Stage,
    pub pair_cgs_formula_ff: f64,
    pub pair_cgd_formula_ff: f64,
    pub quad_cgs_formula_ff: f64,
    pub quad_cgd_formula_ff: f64,
    /// IF coupling capacitor at the corner's passives
    pub if_coupling_pf: f64,
    pub rf_vpk_diff_mv: f64,
    pub current_difference: f64,
    pub lo_if_mv: f64,
    pub isolation_db: f64,
}

impl Prediction {
    pub fn supply_ma(&self) -> f64 {
        self.point.supply_a * 1e3
    }

    pub fn supply_with_coefficient_ma(&self) -> f64 {
        self.point_with_coefficient.supply_a * 1e3
    }

    /// The lower held gain of the corner, with and without the card's coefficient
    pub fn least_gain_db(&self) -> f64 {
        self.plain.held_gain_db().min(self.heated.held_gain_db())
    }

    /// The least headroom of the corner, with and without the card's coefficient, and which it is
    pub fn least_headroom(&self) -> (&Headroom, bool) {
        let (plain, heated) = (self.plain.least_headroom(), self.heated.least_headroom());
        if heated.margin_v < plain.margin_v {
            (heated, true)
        } else {
            (plain, false)
        }
    }
}

/// The commutation of the quad alone at one width, as the quad-alone deck holds it: gate bias VLOB
/// and the locked LO through the coupling capacitors, ideal sources of the tail and RF currents into
/// each common source, and the loads with C_F across them as the only IF network.
#[derive(Debug, Clone)]
pub struct QuadAlone {
    pub quad_width_um: f64,
    pub fingers: usize,
    pub node_a_v: f64,
    pub lo_gate_vpk: f64,
    pub commutation: Commutation,
    /// v_diff / (i_p - i_n) of the load network at the IF
    pub load_network_ohm: f64,
    pub node_ff: f64,
    /// share of the RF current that reaches the switches rather than the capacitance of node A
    pub node: f64,
    pub efficiency: f64,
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

/// The LO amplitude at the quad's gates, the port's load and its drive current. The gate load takes
/// the book's Cgs and Cgd of each of the two devices on a gate net.
fn lo_port(corner: &Corner, lo_coupling_f: f64, lo_input_ff: f64) -> (f64, f64, f64) {
    let input_f = lo_input_ff * 1e-15;
    let lo_gate_vpk = corner.params.lo_vpk_diff * formulas::divider(lo_coupling_f, input_f);
    let port_f = lo_coupling_f * input_f / (lo_coupling_f + input_f);
    let drive_ma = 2.0 * PI * corner.params.f_lo * port_f * corner.params.lo_vpk_diff / 2.0 * 1e3;
    (lo_gate_vpk, port_f * 1e15, drive_ma)
}

struct Context<'a> {
    table: &'a DeviceTable,
    lookup: &'a dyn Lookup,
    sizing: &'a Sizing,
    corner: &'a Corner,
    widths: Widths,
    lo_input_ff: f64,
    drawn: Option<&'a Drawn>,
}

fn stage(
    context: &Context,
    point: &OperatingPoint,
    temp_c: Option<f64>,
) -> Result<Stage, SizerError> {
    let Context {
        table,
        lookup,
        sizing,
        corner,
        widths,
        lo_input_ff,
        drawn,
    } = context;
    let resistors = ResistorModel {
        section: &table.res_xhigh_po,
    };
    let mim = &table.cap_mim_m3_1;
    let label = |error: SizerError| SizerError::model(format!("corner {}: {error}", corner.name));

    // DEVICES AT THE OPERATING POINT
    let tail_a = point.tail_a;
    let load_ohm = sizing.load.ohm(&resistors, corner.res, temp_c);
    let degeneration_ohm = sizing.degeneration.ohm(&resistors, corner.res, temp_c);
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
    let pair_gds_s = pair_gm_s / pair.gm_over_gds;
    let quad_gm_s = quad.gm_over_id * tail_a;

    // LO PATH
    let lo_coupling_f = sizing.lo_coupling.farad(mim, corner.cap);
    let (lo_gate_vpk, lo_port_ff, lo_drive_ma) = lo_port(corner, lo_coupling_f, *lo_input_ff);

    // GAIN
    let commutation = formulas::commutation(&quad_curve, widths.quad_um, tail_a * 1e6, lo_gate_vpk)
        .map_err(|what| SizerError::model(format!("{what} at {}", corner.name)))?;
    let degeneration = formulas::degeneration_factor(pair_gm_s, degeneration_ohm);
    let pair_cgs_ff = pair.cgs_ff_per_um * widths.pair_um;
    let pair_cgd_ff = pair.cgd_ff_per_um * widths.pair_um;
    let quad_cgs_ff = quad.cgs_ff_per_um * widths.quad_um;
    let quad_cgd_ff = quad.cgd_ff_per_um * widths.quad_um;
    let node_ff = 2.0 * quad_cgs_ff + pair_cgd_ff;
    let rf_input_ff = pair_cgs_ff + pair_cgd_ff * (1.0 + pair_gm_s / quad_gm_s);
    let rf_coupling_f = sizing.rf_coupling.farad(mim, corner.cap);
    let filter_f = sizing.if_filter.farad(mim, corner.cap);
    let coupling_f = sizing.if_coupling.farad(mim, corner.cap);
    let params = &corner.params;
    let port = Some((coupling_f, params.r_if_load, params.c_if_load));
    let gain_of = |degeneration: f64, rf_input_ff: f64, node: &dyn Fn(f64) -> f64, filter_f: f64| {
        let mut tones = Vec::new();
        for rf_hz in [params.f_rf1, params.f_rf2] {
            let if_hz = (rf_hz - params.f_lo).abs();
            let node = node(rf_hz);
            let rf_divider = formulas::divider(rf_coupling_f, rf_input_ff * 1e-15);
            let if_load =
                formulas::if_load_factor(if_hz, load_ohm, filter_f, commutation.output_s, port);
            let coupling = formulas::coupling(if_hz, coupling_f, params.r_if_load, params.c_if_load);
            let internal = formulas::conversion_gain(
                pair_gm_s,
                load_ohm,
                commutation.steering,
                &[degeneration, node, rf_divider, if_load],
            );
            tones.push(Tone {
                rf_hz,
                if_hz,
                node,
                rf_divider,
                if_load,
                coupling,
                gain_int_db: formulas::decibels(internal),
                gain_db: formulas::decibels(internal * coupling),
            });
        }
        let count = tones.len() as f64;
        let gain_int_db = tones.iter().map(|tone| tone.gain_int_db).sum::<f64>() / count;
        let gain_db = tones.iter().map(|tone| tone.gain_db).sum::<f64>() / count;
        (tones, gain_int_db, gain_db)
    };
    // JUNCTIONS AND NODE A
    // Once the arrays are drawn the schematic carries their junctions, so both gains count them. The
    // capacitance that they and the wiring add at A costs gain through node A's motion over the LO
    // cycle, which the node model solves; the factor above holds A's own device capacitance.
    let mut node_model = None;
    let (junction_node_ff, junction_if_ff) = match drawn {
        Some(drawn) => {
            let junction = table.junction(&corner.condition).map_err(label)?;
            let at = |reverse_v: f64, area_um2: f64, perimeter_um: f64| {
                junction.ff(reverse_v, area_um2, perimeter_um).map_err(|what| label(SizerError::model(what)))
            };
            node_model = Some(node::Node {
                quad_length_um: widths.quad_length_um,
                quad_um: widths.quad_um,
                pair_length_um: widths.pair_length_um,
                pair_um: widths.pair_um,
                quad_grid: node::Grid::of(table, &corner.condition, widths.quad_length_um).map_err(label)?,
                pair_grid: node::Grid::of(table, &corner.condition, widths.pair_length_um).map_err(label)?,
                vlob: point.vlob,
                drain_v: point.if_int,
                a: point.a,
                sa: point.sa,
                tail_a,
                lo_gate_vpk,
                load_ohm,
                filter_f,
                coupling_f,
                r_if_load: params.r_if_load,
                c_if_load: params.c_if_load,
                f_lo: params.f_lo,
                f_rf: [params.f_rf1, params.f_rf2],
            });
            (
                at(point.a, drawn.node_junction_um2, drawn.node_junction_um)?,
                at(point.if_int, drawn.if_junction_um2, drawn.if_junction_um)?,
            )
        }
        None => (0.0, 0.0),
    };
    let node_loss = |added: node::Added| match &node_model {
        Some(model) => node::factor(*lookup, model, &added).map_err(label),
        None => Ok(1.0),
    };
    let junction_factor = node_loss(node::Added { ground_f: junction_node_ff * 1e-15, ..Default::default() })?;
    let filter_f = filter_f + junction_if_ff / 2.0 * 1e-15;
    let schematic_node = |rf_hz: f64| {
        junction_factor * formulas::node_factor(rf_hz, node_ff * 1e-15, commutation.source_s, pair_gds_s)
    };
    let (tones, gain_int_db, gain_db) = gain_of(degeneration, rf_input_ff, &schematic_node, filter_f);

    // GAIN WITH THE DRAWN ARRAYS
    // The wiring behind the pair's sources adds to the degeneration, the RF gates' wiring to the
    // divider's load, and the IF nodes' wiring to the filter: a grounded capacitance counts once on
    // each side of the IF difference, a capacitance between the two IF nodes twice.
    let drawn = match drawn {
        Some(drawn) => {
            let degeneration =
                formulas::degeneration_factor(pair_gm_s, degeneration_ohm + 2.0 * drawn.pair_source_ohm);
            let rf_input_ff = rf_input_ff + drawn.rf_gate_ff;
            let added = node::Added {
                ground_f: (junction_node_ff + drawn.node_ground_ff) * 1e-15,
                source_f: drawn.node_source_ff * 1e-15,
                partner_f: drawn.node_partner_ff * 1e-15,
            };
            let wired_factor = node_loss(added)?;
            let node = |rf_hz: f64| {
                wired_factor * formulas::node_factor(rf_hz, node_ff * 1e-15, commutation.source_s, pair_gds_s)
            };
            let filter_f = filter_f + (drawn.if_partner_ff + drawn.if_ground_ff / 2.0) * 1e-15;
            let (tones, gain_int_db, gain_db) = gain_of(degeneration, rf_input_ff, &node, filter_f);
            Some(DrawnGain {
                degeneration,
                rf_input_ff,
                node_ff: node_ff + (added.ground_f + added.source_f + 2.0 * added.partner_f) * 1e15,
                node_factor: wired_factor,
                tones,
                gain_int_db,
                gain_db,
            })
        }
        None => None,
    };
    let if_vpk_diff_mv = formulas::tone_vpk_diff(params.rf_tone_dbm) * 1e3 * 10f64.powf(gain_db / 20.0);

    // HEADROOM
    // The on-switch carries the whole tail with its gate at the LO peak, which lifts A above its
    // balanced level. The lift takes both Vgs at the balanced A, because the table stops below the
    // peak's vsb; the body effect would lower A, so the quad's entry errs on the low side.
    let full = tail_a * 1e6 / widths.quad_um;
    let switch = quad_curve.at(full).map_err(label)?;
    let peak_a = point.a + lo_gate_vpk / 2.0 - (switch.vgs_v - quad.vgs_v);
    let tail_point = lookup
        .curve(widths.tail_length_um, 0.0, point.sa)
        .map_err(label)?
        .at(tail_a * 1e6 / widths.tail_um)
        .map_err(label)?;
    let reference = lookup
        .curve(widths.tail_length_um, 0.0, point.nd)
        .map_err(label)?
        .at(point.reference_a * 1e6 / widths.reference_um)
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

    Ok(Stage {
        load_ohm,
        degeneration_ohm,
        pair_density,
        pair_gm_over_id: pair.gm_over_id,
        pair_gm_over_gds: pair.gm_over_gds,
        pair_gm_s,
        pair_gds_s,
        quad_density,
        quad_gm_over_id: quad.gm_over_id,
        quad_gm_s,
        pair_cgs_ff,
        pair_cgd_ff,
        quad_cgs_ff,
        quad_cgd_ff,
        lo_gate_vpk,
        lo_input_ff: *lo_input_ff,
        lo_port_ff,
        lo_drive_ma,
        commutation,
        degeneration,
        node_ff,
        rf_input_ff,
        tones,
        gain_int_db,
        gain_db,
        if_vpk_diff_mv,
        headroom,
        drawn,
    })
}

/// The book's gate capacitances of one device: Cgs = 2 Cgc / 3 + Cov and Cgd = Cov, in fF
fn book_capacitances(table: &DeviceTable, width_um: f64, length_um: f64) -> Result<(f64, f64), SizerError> {
    let length = table.length(length_um)?;
    Ok((
        formulas::gate_source_ff(length.cgc_ff_per_um2, length.cov_ff_per_um, width_um, length_um),
        formulas::gate_drain_ff(length.cov_ff_per_um, width_um),
    ))
}

/// 2 (Cgs + Cgd) of the book on each LO gate net, which drives two quad devices
pub fn lo_input_ff(table: &DeviceTable, quad_um: f64, quad_length_um: f64) -> Result<f64, SizerError> {
    let (cgs, cgd) = book_capacitances(table, quad_um, quad_length_um)?;
    Ok(2.0 * (cgs + cgd))
}

pub fn corner(
    design: &Design,
    table: &DeviceTable,
    sizing: &Sizing,
    corner: &Corner,
    drawn: Option<&Drawn>,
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
    let heated_passives = branches(
        sizing,
        &resistors,
        corner.res,
        Some(corner.condition.temp_c),
    );
    let point_with_coefficient =
        bias::solve(&lookup, &widths, &heated_passives, corner.vdd, start).map_err(label)?;

    // BOOK CAPACITANCES
    let (pair_cgs_formula_ff, pair_cgd_formula_ff) =
        book_capacitances(table, widths.pair_um, widths.pair_length_um)?;
    let (quad_cgs_formula_ff, quad_cgd_formula_ff) =
        book_capacitances(table, widths.quad_um, widths.quad_length_um)?;

    // BOTH OPERATING POINTS
    let context = Context {
        table,
        lookup: &lookup,
        sizing,
        corner,
        widths: widths.clone(),
        lo_input_ff: 2.0 * (quad_cgs_formula_ff + quad_cgd_formula_ff),
        drawn,
    };
    let plain = stage(&context, &point, None)?;
    let heated = stage(&context, &point_with_coefficient, Some(corner.condition.temp_c))?;

    // ISOLATION
    // Current difference of A and B from the pair's and the tails' thresholds, at the corner's gm/Id.
    let tail_a = point.tail_a;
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
            plain.pair_gm_over_id * pair_sigma_v * SQRT_2,
            tail_point.gm_over_id * tail_sigma_v * SQRT_2,
        ]);
    let params = &corner.params;
    let filter_f = sizing.if_filter.farad(mim, corner.cap);
    let coupling_f = sizing.if_coupling.farad(mim, corner.cap);
    let impedance = formulas::filter_impedance_ohm(params.f_lo, plain.load_ohm, filter_f)
        * formulas::coupling(params.f_lo, coupling_f, params.r_if_load, params.c_if_load);
    let lo_if_v = formulas::lo_feedthrough_v(current_difference, tail_a, impedance);
    let isolation_db = formulas::decibels(params.lo_vpk_diff / lo_if_v);

    Ok(Prediction {
        corner: corner.clone(),
        point,
        point_with_coefficient,
        plain,
        heated,
        pair_cgs_formula_ff,
        pair_cgd_formula_ff,
        quad_cgs_formula_ff,
        quad_cgd_formula_ff,
        if_coupling_pf: coupling_f * 1e12,
        rf_vpk_diff_mv: formulas::tone_vpk_diff(params.rf_tone_dbm) * 1e3,
        current_difference,
        lo_if_mv: lo_if_v * 1e3,
        isolation_db,
    })
}

/// The quad alone at tt at a width of its own, with the sized gate bias VLOB
pub fn quad_alone(
    table: &DeviceTable,
    sizing: &Sizing,
    tt: &Prediction,
    fingers: usize,
) -> Result<QuadAlone, SizerError> {
    let corner = &tt.corner;
    let lookup = table.corner(corner.condition.clone());
    let mim = &table.cap_mim_m3_1;
    let quad_um = fingers as f64 * sizing.quad.finger_width_um;
    let length_um = sizing.quad.length_um;
    let tail_a = tt.point.tail_a;
    let if_int = tt.point.if_int;
    let vlob = tt.point.vlob;
    let density = tail_a / 2.0 * 1e6 / quad_um;

    // NODE A UNDER THE FIXED GATE BIAS
    let mut node_a_v = tt.point.a;
    for _ in 0..50 {
        let vgs = lookup
            .curve(length_um, node_a_v, if_int - node_a_v)?
            .at(density)?
            .vgs_v;
        let next = vlob - vgs;
        let settled = (next - node_a_v).abs() < 1e-9;
        node_a_v = next;
        if settled {
            break;
        }
    }
    let curve = lookup.curve(length_um, node_a_v, if_int - node_a_v)?;
    let balanced = curve.at(density)?;

    // COMMUTATION INTO THE LOAD NETWORK
    let lo_coupling_f = sizing.lo_coupling.farad(mim, corner.cap);
    let (lo_gate_vpk, _, _) = lo_port(corner, lo_coupling_f, lo_input_ff(table, quad_um, length_um)?);
    let commutation = formulas::commutation(&curve, quad_um, tail_a * 1e6, lo_gate_vpk)
        .map_err(SizerError::model)?;
    let params = &corner.params;
    let if_hz = (params.f_rf1 - params.f_lo).abs();
    let filter_f = sizing.if_filter.farad(mim, corner.cap);
    let load_ohm = tt.plain.load_ohm;
    let load_network_ohm = load_ohm * formulas::if_load_factor(if_hz, load_ohm, filter_f, 0.0, None);
    let with_quad = formulas::if_load_factor(if_hz, load_ohm, filter_f, commutation.output_s, None);
    let without_quad = load_network_ohm / load_ohm;

    // The ideal sources into A and B carry no capacitance, so node A holds the two switches' Cgs only.
    let node_ff = 2.0 * balanced.cgs_ff_per_um * quad_um;
    let node = formulas::node_factor(params.f_rf1, node_ff * 1e-15, commutation.source_s, 0.0);
    Ok(QuadAlone {
        quad_width_um: quad_um,
        fingers,
        node_a_v,
        lo_gate_vpk,
        commutation,
        load_network_ohm,
        node_ff,
        node,
        efficiency: commutation.steering * node * with_quad / without_quad,
    })
}
