//! Gate resistance of each device from the drawn unit, bars, contacts and gate tracks.

use crate::circuit::Array;
use crate::layout::draw::{bus_width, buses, BAR_LICON_COLUMNS, BAR_LICON_ROWS, GATE_STRAP_HALF, GATE_VIA_COLUMNS, PAD_FAR, PAD_MCON_COLUMNS, PAD_MCON_ROWS};
use crate::layout::tiler::{Plan, Side, Slot};
use crate::process::sky130::*;

/// One finger's distributed poly and the network at each contacted end
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Finger {
    pub width_um: f64,
    pub length_um: f64,
    /// 1 for a finger contacted at one end, 2 for both
    pub ends: usize,
    /// poly from the diffusion edge to the first licon, at the finger's length
    pub neck_um: f64,
    /// licons, mcons and via1 at one end of a unit, shared by its two fingers
    pub licons: usize,
    pub mcons: usize,
    pub vias: usize,
    /// met1 from the bar's pad to the gate track, in squares
    pub strap_squares: f64,
}

fn ohm(milliohm: i64) -> f64 {
    milliohm as f64 / 1000.0
}

impl Finger {
    /// Series resistance of one unit end, from the bar's licons to the gate track
    pub fn end_ohm(&self) -> f64 {
        ohm(POLY_LICON_MOHM) / self.licons as f64
            + ohm(MCON_MOHM) / self.mcons as f64
            + ohm(VIA1_MOHM) / self.vias as f64
            + ohm(MET1_SHEET_MOHM) * self.strap_squares
    }

    /// Effective gate resistance of the finger: Rsh W / 3L from one end or Rsh W / 12L from both,
    /// plus each end's neck and its share of the unit's contacts
    pub fn ohm(&self) -> f64 {
        let poly = ohm(POLY_SHEET_MOHM) * self.width_um / self.length_um;
        let neck = ohm(POLY_SHEET_MOHM) * self.neck_um / self.length_um;
        let end = neck + 2.0 * self.end_ohm();
        match self.ends {
            1 => poly / 3.0 + end,
            _ => poly / 12.0 + end / 2.0,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct GateResistance {
    pub device: String,
    pub gate: String,
    pub fingers: usize,
    pub finger: Finger,
    /// the fingers in parallel
    pub fingers_ohm: f64,
    /// the met2 gate tracks, each fed from its bus and loaded evenly along the units
    pub tracks_ohm: f64,
    /// the met1 gate bus from its port label to the tracks
    pub bus_ohm: f64,
    pub total_ohm: f64,
}

/// The drawn finger of a row: both ends contacted through a 2 x 2 licon bar
pub fn drawn_finger(width_um: f64, length_um: f64, strap_nm: f64) -> Finger {
    let strap_width = 2 * GATE_STRAP_HALF;
    Finger {
        width_um,
        length_um,
        ends: 2,
        neck_um: POLY_LICON_TO_DIFF as f64 / 1000.0,
        licons: BAR_LICON_ROWS.len() * BAR_LICON_COLUMNS.len(),
        mcons: PAD_MCON_ROWS.len() * PAD_MCON_COLUMNS.len(),
        vias: GATE_VIA_COLUMNS.len(),
        strap_squares: strap_nm / strap_width as f64,
    }
}

/// Weighted series resistance of a line fed at one point, with each share of the current
/// leaving at its own place: the sum of every segment's resistance times the square of the
/// share of the current that it carries
fn line_ohm(feed: i64, taps: &[(i64, f64)], ohm_per_nm: f64) -> f64 {
    let mut total = 0.0;
    for direction in [1, -1] {
        let mut side: Vec<(i64, f64)> = taps.iter().copied().filter(|(y, _)| (y - feed) * direction > 0).collect();
        side.sort_by_key(|(y, _)| -(y - feed).abs());
        let mut carried = 0.0;
        for (index, (y, share)) in side.iter().enumerate() {
            carried += share;
            let next = side.get(index + 1).map(|(y, _)| *y).unwrap_or(feed);
            total += ohm_per_nm * (y - next).abs() as f64 * carried * carried;
        }
    }
    total
}

pub fn array(array: &Array, plan: &Plan) -> Vec<GateResistance> {
    let layout = buses(array, plan);
    let mut figures = Vec::new();
    for (index, device) in array.devices.iter().enumerate() {
        let bus = layout.x.iter().find(|(net, _)| *net == device.gate).map(|(_, x)| *x).expect("every gate net has a bus");
        let track_square = ohm(MET2_SHEET_MOHM) / TRACK_WIDTH as f64;
        let mut straps = Vec::new();
        let mut tracks_ohm = 0.0;
        let mut taps = Vec::new();
        for row in &plan.rows {
            let slots: Vec<usize> = (0..row.slots.len()).filter(|&i| row.slots[i] == Slot::Device(index)).collect();
            if slots.is_empty() {
                continue;
            }
            // each unit feeds half of its gate current through each bar
            let share = slots.len() as f64 / (2 * device.units) as f64;
            for side in [Side::Bottom, Side::Top] {
                let local = row.gate_track(side, &device.gate).expect("every gate net has a track on both sides");
                straps.push(((local - row.outwards(side, 0)).abs() - PAD_FAR) as f64);
                let first = row.columns(slots[0])[1];
                let last = row.columns(*slots.last().unwrap())[1];
                let track = track_square * ((bus - last) as f64 + (last - first) as f64 / 3.0);
                tracks_ohm += track * share * share;
                taps.push((row.global_y(local), share));
            }
        }
        let strap = straps.iter().sum::<f64>() / straps.len() as f64;
        let finger = drawn_finger(device.finger_width_um, device.length_um, strap);
        let fingers_ohm = finger.ohm() / device.fingers() as f64;
        let bus_width = bus_width(array, &device.gate) as f64;
        // the mirrored rows put every bus, and the port label at its centre, about y = 0
        let bus_ohm = line_ohm(0, &taps, ohm(MET1_SHEET_MOHM) / bus_width);
        figures.push(GateResistance {
            device: device.name.clone(),
            gate: device.gate.clone(),
            fingers: device.fingers(),
            finger,
            fingers_ohm,
            tracks_ohm,
            bus_ohm,
            total_ohm: fingers_ohm + tracks_ohm + bus_ohm,
        });
    }
    figures
}
