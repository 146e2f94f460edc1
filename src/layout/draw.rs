//! Shapes of an array: units, wiring to the net tracks, buses, implants and the ring.

use std::collections::BTreeMap;

use crate::circuit::Array;
use crate::layout::geometry::{Cell, Rect};
use crate::layout::tiler::{slot_nets, Plan, Row};
use crate::process::sky130::*;

/// Local extent of the poly bar that joins the two gates of a unit below the diffusion
const BAR: (i64, i64) = (-520, -POLY_BAR_TO_DIFF);
/// Local centre of the gate contact in the bar
const GATE_CONTACT_Y: i64 = -360;
/// How far a strap or bus runs past the centre of its end via
const VIA_END: i64 = VIA1_SIZE / 2 + ENCLOSE_VIA1_END;

pub fn array(array: &Array, plan: &Plan) -> Cell {
    let mut cell = Cell::new(&array.name);

    // BUSES AND RING POSITIONS
    // Source and drain buses come first, then a ground shield, then the gate buses, so that
    // no LO or RF gate bus runs beside an IF or tail net.
    let rows_left = plan.rows.iter().map(Row::left).min().unwrap_or(0);
    let rows_right = plan.rows.iter().map(Row::right).max().unwrap_or(0);
    let on_diffusion = |net: &str| array.devices.iter().any(|d| d.drain == net || d.source == net);
    let signal: Vec<&String> = array.ports.iter().filter(|port| **port != array.ground).collect();
    let mut buses: Vec<&str> = signal.iter().filter(|port| on_diffusion(port)).map(|port| port.as_str()).collect();
    buses.push(array.ground.as_str());
    buses.extend(signal.iter().filter(|port| !on_diffusion(port)).map(|port| port.as_str()));
    // only source and drain buses carry DC current, so gate buses and the shield stay narrow
    let bus_width = |net: &str| if net != array.ground && on_diffusion(net) { BUS_WIDTH } else { STRAP_WIDTH };
    let mut bus_x: BTreeMap<&str, i64> = BTreeMap::new();
    let mut edge = rows_right + 600;
    for net in &buses {
        bus_x.insert(*net, edge + bus_width(net) / 2);
        edge += bus_width(net) + BUS_SPACE;
    }
    let content_right = edge - BUS_SPACE;
    let content = Rect::new(
        rows_left - 200,
        plan.rows.first().map(Row::bottom).unwrap_or(0),
        content_right,
        plan.rows.last().map(Row::top).unwrap_or(0),
    );
    let inner = content.grow(RING_MARGIN);
    let ring_x = inner.x1 + RING_TAP_WIDTH / 2;
    let track_end = |net: &str| if net == array.ground { ring_x + BUS_WIDTH / 2 } else { bus_x[net] + bus_width(net) / 2 };

    // ROWS
    let mut track_ys: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for row in &plan.rows {
        draw_row(&mut cell, array, row, &track_end, &mut track_ys);
    }

    // IMPLANT
    let mut diffusion: Option<Rect> = None;
    for rect in cell.on(DIFF) {
        diffusion = Some(diffusion.map_or(*rect, |d| d.union(rect)));
    }
    if let Some(diffusion) = diffusion {
        cell.add(NSDM, diffusion.grow(IMPLANT_ENCLOSE));
    }

    // BUSES
    for net in &buses {
        let Some(ys) = track_ys.get(*net) else { continue };
        let (x, width) = (bus_x[net], bus_width(net));
        let reach = if width == BUS_WIDTH { JOINT_HEIGHT / 2 + ENCLOSE_VIA1_END } else { VIA_END };
        let low = ys.iter().min().unwrap() - reach;
        let high = ys.iter().max().unwrap() + reach;
        let bus = Rect::new(x - width / 2, low, x + width / 2, high);
        cell.add(MET1, bus);
        for &y in ys {
            if width == BUS_WIDTH {
                joint(&mut cell, x, y);
            } else {
                cell.add(VIA1, Rect::centred(x, y, VIA1_SIZE, VIA1_SIZE));
            }
        }
        if *net != array.ground {
            port(&mut cell, net, bus);
        }
    }

    // RING
    ring(&mut cell, array, inner, track_ys.get(&array.ground).cloned().unwrap_or_default());

    let bounds = cell.bounds().unwrap_or(Rect::new(0, 0, 0, 0));
    cell.add(BOUNDARY, bounds);
    cell
}

fn draw_row(
    cell: &mut Cell,
    array: &Array,
    row: &Row,
    track_end: &dyn Fn(&str) -> i64,
    track_ys: &mut BTreeMap<String, Vec<i64>>,
) {
    let width = row.finger_width;

    for &(x0, x1) in &row.islands {
        cell.add(DIFF, row.rect(x0, 0, x1, width));
    }

    // GATES
    let mut columns: BTreeMap<i64, &str> = BTreeMap::new();
    for (index, slot) in row.slots.iter().enumerate() {
        let (drain, gate, source) = slot_nets(array, *slot);
        let [left, middle, right] = row.columns(index);
        columns.insert(left, source);
        columns.insert(middle, drain);
        columns.insert(right, source);

        let gates = row.gates(index);
        for gate_rect in &gates {
            cell.add(POLY, row.rect(gate_rect.x0, BAR.0, gate_rect.x1, width + POLY_END_CAP));
        }
        cell.add(POLY, row.rect(gates[0].x0, BAR.0, gates[1].x1, BAR.1));
        cell.add(LICON, row.rect(middle - LICON_SIZE / 2, GATE_CONTACT_Y - LICON_SIZE / 2, middle + LICON_SIZE / 2, GATE_CONTACT_Y + LICON_SIZE / 2));
        let pad_half = LICON_SIZE / 2 + LI_ENCLOSE_LICON_END;
        cell.add(LI, row.rect(middle - 125, GATE_CONTACT_Y - pad_half, middle + 125, GATE_CONTACT_Y + pad_half));
        cell.add(MCON, row.rect(middle - MCON_SIZE / 2, GATE_CONTACT_Y - MCON_SIZE / 2, middle + MCON_SIZE / 2, GATE_CONTACT_Y + MCON_SIZE / 2));

        let track = row.lower_track(gate).expect("every gate net has a track");
        let strap_top = GATE_CONTACT_Y + MCON_SIZE / 2 + MET1_ENCLOSE_MCON_END;
        cell.add(MET1, row.rect(middle - STRAP_WIDTH / 2, strap_top, middle + STRAP_WIDTH / 2, track - VIA_END));
        cell.add(VIA1, row.rect(middle - VIA1_SIZE / 2, track - VIA1_SIZE / 2, middle + VIA1_SIZE / 2, track + VIA1_SIZE / 2));
    }
    let npc_half = LICON_SIZE / 2 + NPC_ENCLOSE_LICON;
    cell.add(NPC, row.rect(row.left(), GATE_CONTACT_Y - npc_half, row.right(), GATE_CONTACT_Y + npc_half));

    // SOURCE AND DRAIN COLUMNS
    let licons = contact_row(DIFF_ENCLOSE_LICON, width - DIFF_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE);
    let li_low = licons[0] - LICON_SIZE / 2 - LI_ENCLOSE_LICON_END;
    let li_high = licons[licons.len() - 1] + LICON_SIZE / 2 + LI_ENCLOSE_LICON_END;
    let mcons = contact_row(li_low, li_high, MCON_SIZE, MCON_SPACE);
    let strap_low = mcons[0] - MCON_SIZE / 2 - MET1_ENCLOSE_MCON_END;
    for (&x, &net) in &columns {
        for &y in &licons {
            cell.add(LICON, row.rect(x - LICON_SIZE / 2, y - LICON_SIZE / 2, x + LICON_SIZE / 2, y + LICON_SIZE / 2));
        }
        cell.add(LI, row.rect(x - LI_WIDTH / 2, li_low, x + LI_WIDTH / 2, li_high));
        for &y in &mcons {
            cell.add(MCON, row.rect(x - MCON_SIZE / 2, y - MCON_SIZE / 2, x + MCON_SIZE / 2, y + MCON_SIZE / 2));
        }
        let track = row.upper_track(net).expect("every diffusion net has a track");
        cell.add(MET1, row.rect(x - STRAP_WIDTH / 2, strap_low, x + STRAP_WIDTH / 2, track + VIA_END));
        cell.add(VIA1, row.rect(x - VIA1_SIZE / 2, track - VIA1_SIZE / 2, x + VIA1_SIZE / 2, track + VIA1_SIZE / 2));
    }

    // TRACKS
    for (net, local) in row.lower_tracks().into_iter().chain(row.upper_tracks()) {
        let rect = row.rect(row.left() - 200, local - TRACK_WIDTH / 2, track_end(net), local + TRACK_WIDTH / 2);
        cell.add(MET2, rect);
        track_ys.entry(net.to_string()).or_default().push(row.global_y(local));
    }
}

fn ring(cell: &mut Cell, array: &Array, inner: Rect, ground_tracks: Vec<i64>) {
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

    // ground strap over the right side
    let strap = Rect::new(right_x - BUS_WIDTH / 2, inner.y0, right_x + BUS_WIDTH / 2, inner.y1);
    cell.add(MET1, strap);
    for y in contact_row(strap.y0 + MET1_ENCLOSE_MCON_END, strap.y1 - MET1_ENCLOSE_MCON_END, MCON_SIZE, MCON_SPACE) {
        cell.add(MCON, Rect::centred(right_x, y, MCON_SIZE, MCON_SIZE));
    }
    for y in ground_tracks {
        joint(cell, right_x, y);
    }
    port(cell, &array.ground, strap);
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
