//! DC operating point of the block at one corner, from the device table and the branch resistors.

use super::error::SizerError;
use super::table::Lookup;

/// Widths and lengths of the devices that set the bias, in um
#[derive(Debug, Clone, PartialEq)]
pub struct Widths {
    pub pair_um: f64,
    pub pair_length_um: f64,
    pub quad_um: f64,
    pub quad_length_um: f64,
    pub tail_um: f64,
    pub tail_length_um: f64,
    pub reference_um: f64,
    pub cascode_um: f64,
    pub rf_replica_um: f64,
    pub lo_replica_um: f64,
}

/// Resistance of each branch at the corner, in ohm
#[derive(Debug, Clone, PartialEq)]
pub struct Branches {
    /// one load, all its stripes in parallel
    pub load: f64,
    pub reference: f64,
    pub rf_top: f64,
    pub rf_bottom: f64,
    pub lo_top: f64,
    pub lo_bottom: f64,
}

/// Node voltages in V and branch currents in A
#[derive(Debug, Clone, PartialEq)]
pub struct OperatingPoint {
    pub vtail: f64,
    pub nd: f64,
    pub vrfb: f64,
    pub nt: f64,
    pub vlob: f64,
    pub nq: f64,
    pub if_int: f64,
    pub a: f64,
    pub sa: f64,
    pub reference_a: f64,
    pub tail_a: f64,
    pub rf_replica_a: f64,
    pub lo_replica_a: f64,
    pub supply_a: f64,
}

/// Starting levels, the design's own
#[derive(Debug, Clone, Copy)]
pub struct Start {
    pub tail_drain_v: f64,
    pub node_a_v: f64,
}

const ITERATIONS: usize = 200;
const TOLERANCE: f64 = 1e-12;

fn density(current_a: f64, width_um: f64) -> f64 {
    current_a * 1e6 / width_um
}

fn settled(next: f64, last: f64) -> bool {
    (next - last).abs() <= TOLERANCE * next.abs().max(1e-9)
}

fn unsettled(branch: &str) -> SizerError {
    SizerError::model(format!(
        "the {branch} branch finds no operating point in {ITERATIONS} steps"
    ))
}

/// A diode-connected replica between a top and a bottom resistor: returns the current, the gate
/// (and drain) voltage and the source voltage.
fn replica(
    lookup: &dyn Lookup,
    branch: &str,
    length_um: f64,
    width_um: f64,
    top_ohm: f64,
    bottom_ohm: f64,
    vdd: f64,
    source_guess_v: f64,
) -> Result<(f64, f64, f64), SizerError> {
    let mut current = source_guess_v / bottom_ohm;
    let mut vgs = vdd / 2.0;
    for _ in 0..ITERATIONS {
        let source = current * bottom_ohm;
        vgs = lookup
            .curve(length_um, source, vgs)?
            .at(density(current, width_um))?
            .vgs_v;
        let next = (vdd - vgs) / (top_ohm + bottom_ohm);
        if settled(next, current) {
            let source = next * bottom_ohm;
            return Ok((next, source + vgs, source));
        }
        current = next;
    }
    Err(unsettled(branch))
}

pub fn solve(
    lookup: &dyn Lookup,
    widths: &Widths,
    branches: &Branches,
    vdd: f64,
    start: Start,
) -> Result<OperatingPoint, SizerError> {
    // REPLICAS
    let (rf_replica_a, vrfb, nt) = replica(
        lookup,
        "RF replica",
        widths.pair_length_um,
        widths.rf_replica_um,
        branches.rf_top,
        branches.rf_bottom,
        vdd,
        start.tail_drain_v,
    )?;
    let (lo_replica_a, vlob, nq) = replica(
        lookup,
        "LO replica",
        widths.quad_length_um,
        widths.lo_replica_um,
        branches.lo_top,
        branches.lo_bottom,
        vdd,
        start.node_a_v,
    )?;

    // REFERENCE
    let mut reference_a = (vdd - vdd / 2.0) / branches.reference;
    let mut nd = start.tail_drain_v;
    let mut vtail = vdd / 2.0;
    let mut done = false;
    for _ in 0..ITERATIONS {
        let cascode_vgs = lookup
            .curve(widths.pair_length_um, nd, vtail - nd)?
            .at(density(reference_a, widths.cascode_um))?
            .vgs_v;
        let next_nd = vrfb - cascode_vgs;
        vtail = lookup
            .curve(widths.tail_length_um, 0.0, next_nd)?
            .at(density(reference_a, widths.reference_um))?
            .vgs_v;
        let next = (vdd - vtail) / branches.reference;
        let still = settled(next, reference_a) && settled(next_nd, nd);
        reference_a = next;
        nd = next_nd;
        if still {
            done = true;
            break;
        }
    }
    if !done {
        return Err(unsettled("reference"));
    }

    // TAILS, PAIR AND QUAD
    // The mirror's output follows its drain voltage against the reference's, through gds/Id.
    let mirror = lookup
        .curve(widths.tail_length_um, 0.0, nd)?
        .at(density(reference_a, widths.reference_um))?;
    let gds_over_id = mirror.gm_over_id / mirror.gm_over_gds;
    let ratio = widths.tail_um / widths.reference_um;
    let mut tail_a = reference_a * ratio;
    let mut sa = start.tail_drain_v;
    let mut a = start.node_a_v;
    done = false;
    for _ in 0..ITERATIONS {
        let next_sa = vrfb
            - lookup
                .curve(widths.pair_length_um, sa, a - sa)?
                .at(density(tail_a, widths.pair_um))?
                .vgs_v;
        let if_int = vdd - tail_a * branches.load;
        let next_a = vlob
            - lookup
                .curve(widths.quad_length_um, a, if_int - a)?
                .at(density(tail_a / 2.0, widths.quad_um))?
                .vgs_v;
        let next = reference_a * ratio * (1.0 + (next_sa - nd) * gds_over_id);
        let still = settled(next, tail_a) && settled(next_sa, sa) && settled(next_a, a);
        tail_a = next;
        sa = next_sa;
        a = next_a;
        if still {
            done = true;
            break;
        }
    }
    if !done {
        return Err(unsettled("tail"));
    }
    let if_int = vdd - tail_a * branches.load;

    Ok(OperatingPoint {
        vtail,
        nd,
        vrfb,
        nt,
        vlob,
        nq,
        if_int,
        a,
        sa,
        reference_a,
        tail_a,
        rf_replica_a,
        lo_replica_a,
        supply_a: 2.0 * tail_a + reference_a + rf_replica_a + lo_replica_a,
    })
}
