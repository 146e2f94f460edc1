//! Common-centroid order of the units and their placement in rows.

use std::collections::BTreeMap;

use crate::circuit::{Array, ArrayKind};
use crate::layout::geometry::Rect;
use crate::process::sky130::{
    self, contact_row, nm, COLUMN_WIDTH, DIFF_ENCLOSE_LICON, DIFF_GAP, ENCLOSE_VIA1_END, LICON_SIZE, LICON_SPACE,
    LI_ENCLOSE_LICON_END, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON_END, MET2_SPACE, SD_TRACK_MAX_WIDTH,
    SD_TRACK_MIN_WIDTH, SD_TRACK_SPACE, TRACK_PITCH, TRACK_WIDTH, VIA1_SIZE, VIA1_SPACE, ENCLOSE_VIA1,
};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
}

/// The two ends of the fingers, each with a contacted poly bar and its gate tracks
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
}

/// Centre of the first gate track from the diffusion edge, clear of the bar and its contact pad
pub const GATE_FIRST: i64 = 1460;
/// The outer diffusion tracks stay this far inside the straps' ends, so that a via1 at the
/// track's edge keeps its met1 end enclosure
const TRACK_INSET: i64 = ENCLOSE_VIA1_END - ENCLOSE_VIA1;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub slots: Vec<Slot>,
    pub finger_width: i64,
    pub length: i64,
    /// bottom edge of the diffusion
    pub y: i64,
    /// drawn upside down
    pub flipped: bool,
    /// left edge of each slot's left source column
    pub slot_x: Vec<i64>,
    /// diffusion islands, one a run of units sharing a source net
    pub islands: Vec<(i64, i64)>,
    /// gate tracks below the diffusion, from the diffusion outwards
    pub bottom_nets: Vec<String>,
    /// gate tracks above the diffusion, from the diffusion outwards
    pub top_nets: Vec<String>,
    /// source and drain tracks over the diffusion, from its bottom edge up
    pub diffusion_nets: Vec<String>,
    /// local centres of the diffusion tracks
    pub diffusion_ys: Vec<i64>,
    pub diffusion_track_width: i64,
    /// offsets along the strap of the via1 with which a column lands on its track
    pub diffusion_vias: Vec<i64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub rows: Vec<Row>,
    /// nets of the lower half onto those of the upper half
    pub mirror: BTreeMap<String, String>,
}

/// Licon, mcon and strap extents of a source or drain column, in local coordinates
#[derive(Debug, Clone, PartialEq)]
pub struct Column {
    pub licons: Vec<i64>,
    pub li: (i64, i64),
    pub mcons: Vec<i64>,
    pub strap: (i64, i64),
}

pub fn column(finger_width: i64) -> Column {
    let licons = contact_row(DIFF_ENCLOSE_LICON, finger_width - DIFF_ENCLOSE_LICON, LICON_SIZE, LICON_SPACE);
    let (first, last) = (licons.first().copied().unwrap_or(0), licons.last().copied().unwrap_or(0));
    let li = (first - LICON_SIZE / 2 - LI_ENCLOSE_LICON_END, last + LICON_SIZE / 2 + LI_ENCLOSE_LICON_END);
    let mcons = contact_row(li.0, li.1, MCON_SIZE, MCON_SPACE);
    let (first, last) = (mcons.first().copied().unwrap_or(0), mcons.last().copied().unwrap_or(0));
    let strap = (first - MCON_SIZE / 2 - MET1_ENCLOSE_MCON_END, last + MCON_SIZE / 2 + MET1_ENCLOSE_MCON_END);
    Column { licons, li, mcons, strap }
}

impl Row {
    pub fn gate_pitch(&self) -> i64 {
        COLUMN_WIDTH + self.length
    }

    pub fn unit_pitch(&self) -> i64 {
        2 * self.gate_pitch()
    }

    /// Centres of the left source, drain and right source columns of a slot
    pub fn columns(&self, slot: usize) -> [i64; 3] {
        let x = self.slot_x[slot] + COLUMN_WIDTH / 2;
        [x, x + self.gate_pitch(), x + 2 * self.gate_pitch()]
    }

    pub fn gates(&self, slot: usize) -> [Rect; 2] {
        let left = self.slot_x[slot] + COLUMN_WIDTH;
        let right = left + self.gate_pitch();
        [
            Rect::new(left, self.y, left + self.length, self.y + self.finger_width),
            Rect::new(right, self.y, right + self.length, self.y + self.finger_width),
        ]
    }

    pub fn left(&self) -> i64 {
        self.islands.first().map(|island| island.0).unwrap_or(0)
    }

    pub fn right(&self) -> i64 {
        self.islands.last().map(|island| island.1).unwrap_or(0)
    }

    /// Row coordinates, with the diffusion from 0 to the finger width, to the array's
    pub fn global_y(&self, local: i64) -> i64 {
        if self.flipped {
            self.y + self.finger_width - local
        } else {
            self.y + local
        }
    }

    pub fn rect(&self, x0: i64, local_y0: i64, x1: i64, local_y1: i64) -> Rect {
        Rect::new(x0, self.global_y(local_y0), x1, self.global_y(local_y1))
    }

    /// Local y of a distance outwards from the diffusion edge on one side
    pub fn outwards(&self, side: Side, distance: i64) -> i64 {
        match side {
            Side::Bottom => -distance,
            Side::Top => self.finger_width + distance,
        }
    }

    pub fn gate_nets(&self, side: Side) -> &[String] {
        match side {
            Side::Bottom => &self.bottom_nets,
            Side::Top => &self.top_nets,
        }
    }

    /// Gate tracks of one side with their local centres, from the diffusion outwards
    pub fn gate_tracks(&self, side: Side) -> Vec<(&str, i64)> {
        let nets = self.gate_nets(side);
        nets.iter()
            .enumerate()
            .map(|(index, net)| (net.as_str(), self.outwards(side, GATE_FIRST + index as i64 * TRACK_PITCH)))
            .collect()
    }

    /// Local centre of the gate track of a net on one side, the nearest where there are several
    pub fn gate_track(&self, side: Side, net: &str) -> Option<i64> {
        self.gate_tracks(side).into_iter().find(|(n, _)| *n == net).map(|(_, y)| y)
    }

    pub fn diffusion_tracks(&self) -> Vec<(&str, i64)> {
        self.diffusion_nets.iter().map(String::as_str).zip(self.diffusion_ys.iter().copied()).collect()
    }

    /// Local centres of every diffusion track of a net
    pub fn diffusion_track_ys(&self, net: &str) -> Vec<i64> {
        self.diffusion_tracks().into_iter().filter(|(n, _)| *n == net).map(|(_, y)| y).collect()
    }

    fn reach(&self, side: Side) -> i64 {
        let count = self.gate_nets(side).len().max(1) as i64;
        GATE_FIRST + (count - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    }

    pub fn bottom(&self) -> i64 {
        let (a, b) = (self.global_y(-self.reach(Side::Bottom)), self.global_y(self.finger_width + self.reach(Side::Top)));
        a.min(b)
    }

    pub fn top(&self) -> i64 {
        let (a, b) = (self.global_y(-self.reach(Side::Bottom)), self.global_y(self.finger_width + self.reach(Side::Top)));
        a.max(b)
    }
}

impl Plan {
    pub fn gates(&self) -> Vec<(Slot, Rect)> {
        let mut gates = Vec::new();
        for row in &self.rows {
            for (index, slot) in row.slots.iter().enumerate() {
                for gate in row.gates(index) {
                    gates.push((*slot, gate));
                }
            }
        }
        gates
    }
}

/// Drain, gate and source of a slot; a dummy has all three on the ground net
pub fn slot_nets<'a>(array: &'a Array, slot: Slot) -> (&'a str, &'a str, &'a str) {
    match slot {
        Slot::Device(index) => {
            let device = &array.devices[index];
            (&device.drain, &device.gate, &device.source)
        }
        Slot::Dummy => (&array.ground, &array.ground, &array.ground),
    }
}

/// The device that a device's units face across the array centre
pub fn partner(kind: ArrayKind, index: usize) -> usize {
    match kind {
        // M1 and M4 share neither drain nor source, nor do M2 and M3
        ArrayKind::Quad => 3 - index,
        ArrayKind::Transconductor => index ^ 1,
    }
}

/// Rows from bottom to top. The upper half repeats the lower half in reverse, and each lower
/// row's right half is its left half reversed with every device swapped for its partner, so
/// that the whole array is its own mirror image with the partners exchanged and every
/// device's centroid lands on the array centre whatever the unit count.
pub fn order(array: &Array) -> Vec<Vec<Slot>> {
    let patterns: Vec<Vec<usize>> = match array.kind {
        // the two ends of each half-row go to the two devices of its switching pair
        ArrayKind::Quad => vec![vec![0, 1, 1, 0, 1, 0, 0, 1]],
        // the tails take the inner rows, next to the ground port at the centre
        ArrayKind::Transconductor => vec![vec![0, 1, 1, 0], vec![2, 3, 3, 2]],
    };

    let mut lower = Vec::new();
    for pattern in &patterns {
        let mut devices: Vec<usize> = pattern.clone();
        devices.extend(pattern.iter().map(|&d| partner(array.kind, d)));
        let per_row: usize = distinct(&devices).iter().map(|&d| array.devices[d].units / 2).sum();
        let half: Vec<usize> = (0..per_row / 2).map(|i| pattern[i % pattern.len()]).collect();
        let mut slots = vec![Slot::Dummy];
        slots.extend(half.iter().map(|&d| Slot::Device(d)));
        slots.extend(half.iter().rev().map(|&d| Slot::Device(partner(array.kind, d))));
        slots.push(Slot::Dummy);
        lower.push(slots);
    }

    let mut rows = lower.clone();
    for slots in lower.iter().rev() {
        rows.push(slots.iter().rev().copied().collect());
    }
    rows
}

fn distinct(group: &[usize]) -> Vec<usize> {
    let mut seen = Vec::new();
    for &device in group {
        if !seen.contains(&device) {
            seen.push(device);
        }
    }
    seen
}

pub fn plan(array: &Array) -> Result<Plan, String> {
    let slots = order(array);
    let count = slots.len();
    let mut rows: Vec<Row> = Vec::new();
    let mut nets = BTreeMap::new();
    for (index, slots) in slots.into_iter().enumerate() {
        let mut row = place_row(array, slots)?;
        if index >= count / 2 {
            // the upper half is the lower half's mirror image, net for net
            let partner = &rows[count - 1 - index];
            let map = mirror(array, partner, &row);
            nets.extend(map.clone());
            let relabel = |nets: &[String]| nets.iter().map(|net| map.get(net).cloned().unwrap_or_else(|| net.clone())).collect();
            row.bottom_nets = relabel(&partner.bottom_nets);
            row.top_nets = relabel(&partner.top_nets);
            row.diffusion_nets = relabel(&partner.diffusion_nets);
            row.flipped = true;
        }
        rows.push(row);
    }

    // stack with one track space between rows
    let mut top = 0;
    for (index, row) in rows.iter_mut().enumerate() {
        let bottom = if index == 0 { 0 } else { top + (TRACK_PITCH - TRACK_WIDTH) };
        row.y = 0;
        row.y = bottom - row.bottom();
        top = row.top();
    }

    // centre the stack on the origin
    let middle = sky130::snap((rows[0].bottom() + top) / 2);
    for row in &mut rows {
        row.y -= middle;
    }
    Ok(Plan { rows, mirror: nets })
}

/// Net map of a row onto its mirrored partner, from the devices that face each other slot by slot
fn mirror(array: &Array, lower: &Row, upper: &Row) -> BTreeMap<String, String> {
    let mut map = BTreeMap::new();
    for (a, b) in lower.slots.iter().zip(&upper.slots) {
        let (da, ga, sa) = slot_nets(array, *a);
        let (db, gb, sb) = slot_nets(array, *b);
        for (from, to) in [(da, db), (ga, gb), (sa, sb)] {
            let known = map.entry(from.to_string()).or_insert_with(|| to.to_string());
            assert_eq!(known, to, "{}: the mirrored rows do not map {from} onto one net", array.name);
        }
    }
    map
}

fn place_row(array: &Array, slots: Vec<Slot>) -> Result<Row, String> {
    let device = slots.iter().find_map(|slot| match slot {
        Slot::Device(index) => Some(&array.devices[*index]),
        Slot::Dummy => None,
    });
    let device = device.expect("every row holds a device");
    let finger_width = nm(device.finger_width_um);
    let length = nm(device.length_um);
    let unit_pitch = 2 * (COLUMN_WIDTH + length);

    // islands break where the source net changes
    let mut slot_x = Vec::new();
    let mut islands = Vec::new();
    let mut x = 0;
    let mut island_start = 0;
    for (index, slot) in slots.iter().enumerate() {
        if index > 0 {
            let previous = slot_nets(array, slots[index - 1]).2;
            if previous != slot_nets(array, *slot).2 {
                let end = x + COLUMN_WIDTH;
                islands.push((island_start, end));
                x = end + DIFF_GAP;
                island_start = x;
            }
        }
        slot_x.push(x);
        x += unit_pitch;
    }
    let end = x + COLUMN_WIDTH;
    islands.push((island_start, end));

    // centre the row on x = 0
    let shift = sky130::snap(end / 2);
    let slot_x = slot_x.into_iter().map(|x| x - shift).collect();
    let islands = islands.into_iter().map(|(a, b)| (a - shift, b - shift)).collect();

    let ground = &array.ground;
    let mut gates = Vec::new();
    let mut drains = Vec::new();
    let mut sources = Vec::new();
    for slot in &slots {
        let (drain, gate, source) = slot_nets(array, *slot);
        if let Slot::Device(_) = slot {
            gates.push(gate.to_string());
            drains.push(drain.to_string());
            sources.push(source.to_string());
        }
    }
    let gates = port_order(array, gates);
    let drains = port_order(array, drains);
    let sources = port_order(array, sources);

    // gate tracks between ground tracks, in opposite orders on the two sides
    let mut bottom_nets = vec![ground.clone()];
    bottom_nets.extend(gates.iter().filter(|net| *net != ground).cloned());
    bottom_nets.push(ground.clone());
    let mut top_nets = vec![ground.clone()];
    top_nets.extend(gates.iter().filter(|net| *net != ground).rev().cloned());
    top_nets.push(ground.clone());

    // sources at the edges of the diffusion, drains between them
    let mut diffusion_nets = vec![sources[0].clone()];
    diffusion_nets.extend(drains.iter().cloned());
    diffusion_nets.push(sources.last().unwrap().clone());

    let Some(tracks) = spread(finger_width, diffusion_nets.len()) else {
        return Err(format!(
            "{}: {} um fingers of {} cannot hold {} source and drain tracks over the diffusion, which need fingers of at least {} um",
            array.name,
            device.finger_width_um,
            device.name,
            diffusion_nets.len(),
            narrowest(diffusion_nets.len()) as f64 / 1000.0
        ));
    };

    Ok(Row {
        slots,
        finger_width,
        length,
        y: 0,
        flipped: false,
        slot_x,
        islands,
        bottom_nets,
        top_nets,
        diffusion_nets,
        diffusion_ys: tracks.centres,
        diffusion_track_width: tracks.width,
        diffusion_vias: tracks.vias,
    })
}

/// Source and drain tracks over a finger
#[derive(Debug, Clone, PartialEq)]
pub struct Tracks {
    pub centres: Vec<i64>,
    pub width: i64,
    pub vias: Vec<i64>,
}

/// Tracks spread evenly over the straps of a finger, as wide as they may be. Wide fingers get
/// tracks of at least the preferred width; narrower ones fall back to the rule minimums with
/// a single via1 a landing, which the current-density check must then clear.
pub fn spread(finger_width: i64, count: usize) -> Option<Tracks> {
    let strap = column(finger_width).strap;
    let span = strap.1 - strap.0 - 2 * TRACK_INSET;
    if count < 2 {
        return None;
    }
    let single = VIA1_SIZE + 2 * ENCLOSE_VIA1;
    for (space, least) in [(SD_TRACK_SPACE, SD_TRACK_MIN_WIDTH), (MET2_SPACE, single)] {
        // one grid step of slack a gap, so that snapping the centres keeps every gap
        let gaps = (count as i64 - 1) * (space + sky130::GRID_NM);
        // an even number of grid steps, so that both edges of a centred track stay on the grid
        let width = ((span - gaps) / count as i64).min(SD_TRACK_MAX_WIDTH).div_euclid(2 * sky130::GRID_NM) * 2 * sky130::GRID_NM;
        if width < least {
            continue;
        }
        let (low, high) = (strap.0 + TRACK_INSET + width / 2, strap.1 - TRACK_INSET - width / 2);
        let pitch = (high - low) as f64 / (count - 1) as f64;
        let centres = (0..count).map(|index| sky130::snap(low + (index as f64 * pitch).round() as i64)).collect();
        let cuts = ((width - 2 * ENCLOSE_VIA1 + VIA1_SPACE) / (VIA1_SIZE + VIA1_SPACE)).max(1);
        let via_pitch = VIA1_SIZE + VIA1_SPACE;
        let vias = (0..cuts).map(|index| sky130::snap((2 * index - (cuts - 1)) * via_pitch / 2)).collect();
        return Some(Tracks { centres, width, vias });
    }
    None
}

/// The narrowest finger that holds `count` diffusion tracks, in nm
pub fn narrowest(count: usize) -> i64 {
    let mut width = 2 * DIFF_ENCLOSE_LICON + LICON_SIZE;
    while spread(width, count).is_none() && width < 100_000 {
        width += sky130::GRID_NM;
    }
    width
}

fn port_order(array: &Array, nets: Vec<String>) -> Vec<String> {
    array.ports.iter().filter(|port| nets.contains(port)).cloned().collect()
}
