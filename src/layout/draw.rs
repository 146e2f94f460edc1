//! Shapes of an array: units, wiring to the net tracks, buses, implants and the ring.

use std::collections::BTreeMap;

use crate::circuit::{Array, ArrayKind};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::tiler::{column, slot_nets, Plan, Row, Side, Slot};
use crate::process::sky130::*;

/// Centres of the three licon rows in a bar, outwards from the diffusion edge
const LICON_PITCH: i64 = LICON_SIZE + LICON_SPACE;
const FIRST_LICON: i64 = POLY_LICON_TO_DIFF + LICON_SIZE / 2;
pub const BAR_LICON_ROWS: [i64; 3] = [FIRST_LICON, FIRST_LICON + LICON_PITCH, FIRST_LICON + 2 * LICON_PITCH];
/// Offsets of the two licon columns in a bar from the drain column centre
pub const BAR_LICON_COLUMNS: [i64; 2] = [-LICON_PITCH / 2, LICON_PITCH / 2];
/// Near and far edges of the gate bar, outwards from the diffusion edge
pub const BAR: (i64, i64) = (POLY_BAR_TO_DIFF, FIRST_LICON + 2 * LICON_PITCH + LICON_SIZE / 2 + POLY_ENCLOSE_LICON_END);
/// Centres of the mcon rows on the bar's li1 pad
const MCON_PITCH: i64 = MCON_SIZE + MCON_SPACE;
pub const PAD_MCON_ROWS: [i64; 3] = [FIRST_LICON, FIRST_LICON + MCON_PITCH, FIRST_LICON + 2 * MCON_PITCH];
pub const PAD_MCON_COLUMNS: [i64; 2] = [-MCON_PITCH / 2, MCON_PITCH / 2];
/// Near and far edges of the met1 pad over the bar's mcons
pub const PAD_NEAR: i64 = PAD_MCON_ROWS[0] - MCON_SIZE / 2 - MET1_ENCLOSE_MCON;
pub const PAD_FAR: i64 = PAD_MCON_ROWS[2] + MCON_SIZE / 2 + MET1_ENCLOSE_MCON;
/// Offsets of the two via1 at the end of a gate strap
pub const GATE_VIA_COLUMNS: [i64; 2] = [-(VIA1_SIZE + VIA1_SPACE) / 2, (VIA1_SIZE + VIA1_SPACE) / 2];
/// Half the width of a gate strap, which holds its two via1 side by side
pub const GATE_STRAP_HALF: i64 = GATE_VIA_COLUMNS[1] + VIA1_SIZE / 2 + ENCLOSE_VIA1;
/// Spacing of the centre tap's connections to the ground tracks
const CENTRE_TAP_PITCH: i64 = 2500;
/// How far a strap or bus runs past the centre of its end via
const VIA_END: i64 = VIA1_SIZE / 2 + ENCLOSE_VIA1_END;

/// Buses from the rows outwards. Ground shields keep every bus of a matched pair between
/// like neighbours.
pub fn bus_order(array: &Array) -> Vec<&str> {
    let device = |index: usize| array.devices[index].clone();
    let ground = array.ground.as_str();
    let names: Vec<String> = match array.kind {
        ArrayKind::Quad => vec![
            device(0).source,
            ground.into(),
            device(0).drain,
            device(1).drain,
            ground.into(),
            device(2).source,
            ground.into(),
            device(0).gate,
            device(1).gate,
        ],
        ArrayKind::Transconductor => vec![
            device(0).source,
            ground.into(),
            device(0).drain,
            device(1).drain,
            ground.into(),
            device(1).source,
            ground.into(),
            device(0).gate,
            device(1).gate,
            ground.into(),
            device(2).gate,
        ],
    };
    let mut order = vec![ground];
    for name in names {
        let port = array.ports.iter().find(|port| **port == name).expect("every bus is a port");
        order.push(port.as_str());
    }
    order
}

/// The P and N nets of each matched pair of ports
pub fn pairs(array: &Array) -> Vec<(&str, &str)> {
    let device = |index: usize| &array.devices[index];
    let partner = match array.kind {
        ArrayKind::Quad => 2,
        ArrayKind::Transconductor => 1,
    };
    vec![
        (device(0).drain.as_str(), device(1).drain.as_str()),
        (device(0).source.as_str(), device(partner).source.as_str()),
        (device(0).gate.as_str(), device(1).gate.as_str()),
    ]
}

/// Centres of the buses to the right of the rows, and the right edge of the last
pub struct Buses {
    pub x: Vec<(String, i64)>,
    pub end: i64,
}

pub fn buses(array: &Array, plan: &Plan) -> Buses {
    let rows_right = plan.rows.iter().map(Row::right).max().unwrap_or(0);
    let mut x = Vec::new();
    let mut edge = rows_right + 600;
    for net in bus_order(array) {
        let width = bus_width(array, net);
        x.push((net.to_string(), edge + width / 2));
        edge += width + BUS_SPACE;
    }
    Buses { x, end: edge - BUS_SPACE }
}

/// Source, drain and matched gate buses are wide: the first carry DC current, the others RF and LO
pub fn bus_width(array: &Array, net: &str) -> i64 {
    let paired = pairs(array).iter().any(|(p, n)| *p == net || *n == net);
    if on_diffusion(array, net) || paired {
        BUS_WIDTH
    } else {
        GATE_STRAP_WIDTH
    }
}

fn on_diffusion(array: &Array, net: &str) -> bool {
    net != array.ground && array.devices.iter().any(|d| d.drain == net || d.source == net)
}

pub fn array(array: &Array, plan: &Plan) -> Cell {
    let mut cell = Cell::new(&array.name);
    let ground = array.ground.as_str();

    // BUS AND RING POSITIONS
    let rows_left = plan.rows.iter().map(Row::left).min().unwrap_or(0);
    let Buses { x: bus_x, end: buses_end } = buses(array, plan);
    let bus_width = |net: &str| bus_width(array, net);
    // the wide ground strap over the left side of the ring reaches inwards past the ring margin,
    // so the rows start 0.5 um beyond it
    let strap_reach = (GROUND_STRAP_WIDTH / 2 - RING_TAP_WIDTH / 2 - RING_MARGIN).max(0) + 300;
    let content = Rect::new(
        rows_left - 200 - strap_reach,
        plan.rows.first().map(Row::bottom).unwrap_or(0),
        buses_end + 200,
        plan.rows.last().map(Row::top).unwrap_or(0),
    );
    let inner = content.grow(RING_MARGIN);
    let left_strap_x = inner.x0 - RING_TAP_WIDTH / 2;
    let right_strap_x = inner.x1 + RING_TAP_WIDTH / 2;
    // every signal track runs past all buses, so that the two nets of a pair cross the same ones
    let track_end = |net: &str| if net == ground { right_strap_x } else { buses_end };
    let track_start = |net: &str| if net == ground { left_strap_x } else { rows_left - 200 };

    // ROWS
    let mut tracks: Vec<Track> = Vec::new();
    for row in &plan.rows {
        draw_row(&mut cell, array, row, &track_start, &track_end, &mut tracks);
    }

    // IMPLANT
    for row in &plan.rows {
        let diffusion = row.rect(row.left(), 0, row.right(), row.finger_width);
        cell.add(NSDM, diffusion.grow(IMPLANT_ENCLOSE));
    }

    // CENTRE TAP
    // A substrate tap along the middle keeps every diffusion within the latch-up distance (LU.2)
    // of a tap, however long the rows, and lands on the ground tracks of the two middle rows.
    let middle = &plan.rows[plan.rows.len() / 2];
    let ground_reach = middle.gate_tracks(Side::Top).last().map(|(_, local)| (middle.global_y(*local)).abs()).unwrap_or(0);
    centre_tap(&mut cell, rows_left, plan.rows.iter().map(Row::right).max().unwrap_or(0), ground_reach);

    // BUSES
    // The buses of a mirrored pair span the same height, so that neither is longer.
    let extent = |net: &str| -> Option<(i64, i64)> {
        let ys: Vec<i64> = tracks.iter().filter(|t| t.net == net && (net != ground || !t.over_diffusion)).map(|t| t.y).collect();
        Some((*ys.iter().min()?, *ys.iter().max()?))
    };
    for (net, x) in &bus_x {
        let (net, x) = (net.as_str(), *x);
        let partner = pairs(array).into_iter().find_map(|(p, n)| if net == p { Some(n) } else if net == n { Some(p) } else { None });
        let partner = partner.unwrap_or(net);
        let Some((low, high)) = extent(net) else { continue };
        let (low, high) = match extent(partner) {
            Some((a, b)) => (low.min(a), high.max(b)),
            None => (low, high),
        };
        let width = bus_width(net);
        let reach = if width == BUS_WIDTH { JOINT_HEIGHT / 2 + ENCLOSE_VIA1_END } else { VIA_END };
        let bus = Rect::new(x - width / 2, low - reach, x + width / 2, high + reach);
        cell.add(MET1, bus);
        for track in tracks.iter().filter(|t| t.net == net) {
            if net == ground && track.over_diffusion {
                continue;
            }
            if width == BUS_WIDTH {
                joint(&mut cell, x, track.y);
            } else {
                cell.add(VIA1, Rect::centred(x, track.y, VIA1_SIZE, VIA1_SIZE));
            }
        }
        if net != ground {
            port(&mut cell, net, bus);
        }
    }

    // RING
    let ground_ys: Vec<i64> = tracks.iter().filter(|t| t.net == ground).map(|t| t.y).collect();
    ring(&mut cell, array, inner, &ground_ys);

    let bounds = cell.bounds().unwrap_or(Rect::new(0, 0, 0, 0));
    cell.add(BOUNDARY, bounds);
    cell
}

/// A horizontal met2 track, in array coordinates
struct Track {
    net: String,
    y: i64,
    over_diffusion: bool,
}

fn draw_row(
    cell: &mut Cell,
    array: &Array,
    row: &Row,
    track_start: &dyn Fn(&str) -> i64,
    track_end: &dyn Fn(&str) -> i64,
    tracks: &mut Vec<Track>,
) {
    let width = row.finger_width;
    let outer = |side: Side, distance: i64| row.outwards(side, distance);

    for &(x0, x1) in &row.islands {
        cell.add(DIFF, row.rect(x0, 0, x1, width));
    }

    // GATES AND BARS
    let mut columns: BTreeMap<i64, &str> = BTreeMap::new();
    for (index, slot) in row.slots.iter().enumerate() {
        let (drain, gate, source) = slot_nets(array, *slot);
        let [left, middle, right] = row.columns(index);
        columns.insert(left, source);
        columns.insert(middle, drain);
        columns.insert(right, source);

        let gates = row.gates(index);
        for gate_rect in &gates {
            cell.add(POLY, row.rect(gate_rect.x0, outer(Side::Bottom, BAR.1), gate_rect.x1, outer(Side::Top, BAR.1)));
        }
        let bar_left = gates[0].x0.min(middle + BAR_LICON_COLUMNS[0] - LICON_SIZE / 2 - POLY_ENCLOSE_LICON);
        let bar_right = gates[1].x1.max(middle + BAR_LICON_COLUMNS[1] + LICON_SIZE / 2 + POLY_ENCLOSE_LICON);
        for side in [Side::Bottom, Side::Top] {
            cell.add(POLY, row.rect(bar_left, outer(side, BAR.0), bar_right, outer(side, BAR.1)));
            bar_contact(cell, row, side, middle);
            let track = row.gate_track(side, gate).expect("every gate net has a track on both sides");
            let pad_end = outer(side, PAD_FAR);
            let beyond = if side == Side::Bottom { -VIA_END } else { VIA_END };
            cell.add(MET1, row.rect(middle - GATE_STRAP_HALF, pad_end, middle + GATE_STRAP_HALF, track + beyond));
            for offset in GATE_VIA_COLUMNS {
                cell.add(VIA1, row.rect(middle + offset - VIA1_SIZE / 2, track - VIA1_SIZE / 2, middle + offset + VIA1_SIZE / 2, track + VIA1_SIZE / 2));
            }
        }
    }
    for (index, slot) in row.slots.iter().enumerate() {
        if *slot == Slot::Dummy && row.diffusion_track_ys(&array.ground).is_empty() {
            let [left, _, right] = row.columns(index);
            cell.add(MET1, row.rect(left - STRAP_WIDTH / 2, outer(Side::Bottom, PAD_NEAR), right + STRAP_WIDTH / 2, outer(Side::Bottom, PAD_FAR)));
        }
    }
    for side in [Side::Bottom, Side::Top] {
        let near = outer(side, BAR_LICON_ROWS[0] - LICON_SIZE / 2 - NPC_ENCLOSE_LICON);
        let far = outer(side, BAR_LICON_ROWS[2] + LICON_SIZE / 2 + NPC_ENCLOSE_LICON);
        cell.add(NPC, row.rect(row.left(), near, row.right(), far));
    }

    // SOURCE AND DRAIN COLUMNS
    let geometry = column(width);
    for (&x, &net) in &columns {
        for &y in &geometry.licons {
            cell.add(LICON, row.rect(x - LICON_SIZE / 2, y - LICON_SIZE / 2, x + LICON_SIZE / 2, y + LICON_SIZE / 2));
        }
        cell.add(LI, row.rect(x - LI_WIDTH / 2, geometry.li.0, x + LI_WIDTH / 2, geometry.li.1));
        for &y in &geometry.mcons {
            cell.add(MCON, row.rect(x - MCON_SIZE / 2, y - MCON_SIZE / 2, x + MCON_SIZE / 2, y + MCON_SIZE / 2));
        }
        let landings = row.diffusion_track_ys(net);
        // a dummy column of a row with no ground track over the diffusion joins its bottom gate pad
        let low = if landings.is_empty() { outer(Side::Bottom, PAD_FAR) } else { geometry.strap.0 };
        cell.add(MET1, row.rect(x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, geometry.strap.1));
        for track in landings {
            for &offset in &row.diffusion_vias {
                let y = track + offset;
                cell.add(VIA1, row.rect(x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2));
            }
        }
    }

    // TRACKS
    let half = row.diffusion_track_width / 2;
    for (net, local) in row.diffusion_tracks() {
        cell.add(MET2, row.rect(track_start(net), local - half, track_end(net), local + half));
        tracks.push(Track { net: net.to_string(), y: row.global_y(local), over_diffusion: true });
    }
    for side in [Side::Bottom, Side::Top] {
        for (net, local) in row.gate_tracks(side) {
            cell.add(MET2, row.rect(track_start(net), local - TRACK_WIDTH / 2, track_end(net), local + TRACK_WIDTH / 2));
            tracks.push(Track { net: net.to_string(), y: row.global_y(local), over_diffusion: false });
        }
    }
}

/// Poly licons, li1 pad, mcons and met1 pad of one bar, centred on the unit's drain column
fn bar_contact(cell: &mut Cell, row: &Row, side: Side, middle: i64) {
    let outer = |distance: i64| row.outwards(side, distance);
    for distance in BAR_LICON_ROWS {
        for offset in BAR_LICON_COLUMNS {
            let x = middle + offset;
            cell.add(LICON, row.rect(x - LICON_SIZE / 2, outer(distance - LICON_SIZE / 2), x + LICON_SIZE / 2, outer(distance + LICON_SIZE / 2)));
        }
    }
    let li_half = BAR_LICON_COLUMNS[1] + LICON_SIZE / 2 + LI_ENCLOSE_LICON_END;
    let li_near = BAR_LICON_ROWS[0] - LICON_SIZE / 2;
    let li_far = PAD_MCON_ROWS[2] + MCON_SIZE / 2;
    cell.add(LI, row.rect(middle - li_half, outer(li_near), middle + li_half, outer(li_far)));
    for distance in PAD_MCON_ROWS {
        for offset in PAD_MCON_COLUMNS {
            let x = middle + offset;
            cell.add(MCON, row.rect(x - MCON_SIZE / 2, outer(distance - MCON_SIZE / 2), x + MCON_SIZE / 2, outer(distance + MCON_SIZE / 2)));
        }
    }
    let pad_half = PAD_MCON_COLUMNS[1] + MCON_SIZE / 2 + MET1_ENCLOSE_MCON_END;
    cell.add(MET1, row.rect(middle - pad_half, outer(PAD_NEAR), middle + pad_half, outer(PAD_FAR)));
}

fn ring(cell: &mut Cell, array: &Array, inner: Rect, ground_tracks: &[i64]) {
    let outer = inner.grow(RING_TAP_WIDTH);
    let half = RING_TAP_WIDTH / 2;
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in &sides {
        cell.add(TAP, *side);
        cell.add(PSDM, side.grow(IMPLANT_ENCLOSE));
    }

    // contacts along the middle of the ring
    let li_half = LICON_SIZE / 2 + LI_ENCLOSE_LICON_END;
    let (left_x, right_x) = (inner.x0 - half, inner.x1 + half);
    let (bottom_y, top_y) = (inner.y0 - half, inner.y1 + half);
    for y in [bottom_y, top_y] {
        cell.add(LI, Rect::new(outer.x0 + TAP_ENCLOSE_LICON - LI_ENCLOSE_LICON_END, y - li_half, outer.x1 - TAP_ENCLOSE_LICON + LI_ENCLOSE_LICON_END, y + li_half));
        for x in contact_row(outer.x0 + TAP_ENCLOSE_LICON, outer.x1 - TAP_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE) {
            cell.add(LICON, Rect::centred(x, y, LICON_SIZE, LICON_SIZE));
        }
    }
    for x in [left_x, right_x] {
        cell.add(LI, Rect::new(x - li_half, bottom_y, x + li_half, top_y));
        for y in contact_row(inner.y0 + 50, inner.y1 - 50, LICON_SIZE, LICON_SPACE) {
            cell.add(LICON, Rect::centred(x, y, LICON_SIZE, LICON_SIZE));
        }
    }

    // ground straps over both sides, each ground track fed at both ends; the port sits on the
    // left strap, which no bus separates from the rows
    for x in [left_x, right_x] {
        let width = if x == left_x { GROUND_STRAP_WIDTH } else { BUS_WIDTH };
        let strap = Rect::new(x - width / 2, inner.y0, x + width / 2, inner.y1);
        cell.add(MET1, strap);
        for y in contact_row(strap.y0 + MET1_ENCLOSE_MCON_END, strap.y1 - MET1_ENCLOSE_MCON_END, MCON_SIZE, MCON_SPACE) {
            cell.add(MCON, Rect::centred(x, y, MCON_SIZE, MCON_SIZE));
        }
        for &y in ground_tracks {
            joint(cell, x, y);
        }
        if x == left_x {
            port(cell, &array.ground, strap);
        }
    }
}

fn centre_tap(cell: &mut Cell, left: i64, right: i64, ground_track: i64) {
    let tap = Rect::new(left, -RING_TAP_WIDTH / 2, right, RING_TAP_WIDTH / 2);
    cell.add(TAP, tap);
    cell.add(PSDM, tap.grow(IMPLANT_ENCLOSE));
    cell.add(LI, Rect::new(left + TAP_ENCLOSE_LICON - LI_ENCLOSE_LICON_END, -LICON_SIZE / 2, right - TAP_ENCLOSE_LICON + LI_ENCLOSE_LICON_END, LICON_SIZE / 2));
    for x in contact_row(left + TAP_ENCLOSE_LICON, right - TAP_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE) {
        cell.add(LICON, Rect::centred(x, 0, LICON_SIZE, LICON_SIZE));
    }
    let half = MCON_SIZE / 2 + MET1_ENCLOSE_MCON_END;
    for x in contact_row(left + TAP_ENCLOSE_LICON, right - TAP_ENCLOSE_LICON, 2 * half, CENTRE_TAP_PITCH - 2 * half) {
        cell.add(MCON, Rect::centred(x, 0, MCON_SIZE, MCON_SIZE));
        cell.add(MET1, Rect::new(x - half, -ground_track - VIA_END, x + half, ground_track + VIA_END));
        for y in [-ground_track, ground_track] {
            cell.add(VIA1, Rect::centred(x, y, VIA1_SIZE, VIA1_SIZE));
        }
    }
}

/// A met2 pad under a bus with 2 x 3 via1
fn joint(cell: &mut Cell, x: i64, y: i64) {
    cell.add(MET2, Rect::centred(x, y, BUS_WIDTH, JOINT_HEIGHT));
    let pitch = VIA1_SIZE + VIA1_SPACE;
    for column in -1..=1 {
        for row in [-1, 1] {
            cell.add(VIA1, Rect::centred(x + column * pitch, y + row * pitch / 2, VIA1_SIZE, VIA1_SIZE));
        }
    }
}

fn port(cell: &mut Cell, net: &str, rect: Rect) {
    cell.add(MET1_PIN, rect);
    let (x, y) = rect.centre();
    cell.label(MET1_LABEL, net, x as i64, y as i64);
}
