//! Common-centroid order of the units and their placement in rows.

use crate::circuit::{Array, ArrayKind};
use crate::layout::geometry::Rect;
use crate::process::sky130::{self, nm, COLUMN_WIDTH, DIFF_GAP, TRACK_PITCH, TRACK_WIDTH};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
}

/// First lower track centre below the diffusion, clear of the gate contacts
pub const LOWER_FIRST: i64 = 950;
/// First upper track centre above the diffusion, clear of the poly end caps
pub const UPPER_FIRST: i64 = 700;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub slots: Vec<Slot>,
    pub finger_width: i64,
    pub length: i64,
    /// bottom edge of the diffusion
    pub y: i64,
    /// drawn upside down, gate tracks above the diffusion
    pub flipped: bool,
    /// left edge of each slot's left source column
    pub slot_x: Vec<i64>,
    /// diffusion islands, one a run of units sharing a source net
    pub islands: Vec<(i64, i64)>,
    /// gate-side tracks from the diffusion outwards; the ground net may hold several
    pub lower_nets: Vec<String>,
    /// source and drain tracks from the diffusion outwards
    pub upper_nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub rows: Vec<Row>,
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

    /// Local centre of the gate-side track of a net, the nearest where there are several
    pub fn lower_track(&self, net: &str) -> Option<i64> {
        self.lower_tracks().into_iter().find(|(n, _)| *n == net).map(|(_, y)| y)
    }

    /// Local centre of the diffusion-side track of a net, the nearest where there are several
    pub fn upper_track(&self, net: &str) -> Option<i64> {
        self.upper_tracks().into_iter().find(|(n, _)| *n == net).map(|(_, y)| y)
    }

    pub fn lower_tracks(&self) -> Vec<(&str, i64)> {
        let local = |index: usize| -LOWER_FIRST - index as i64 * TRACK_PITCH;
        self.lower_nets.iter().enumerate().map(|(index, net)| (net.as_str(), local(index))).collect()
    }

    pub fn upper_tracks(&self) -> Vec<(&str, i64)> {
        let local = |index: usize| self.finger_width + UPPER_FIRST + index as i64 * TRACK_PITCH;
        self.upper_nets.iter().enumerate().map(|(index, net)| (net.as_str(), local(index))).collect()
    }

    fn below(&self) -> i64 {
        LOWER_FIRST + (self.lower_nets.len() as i64 - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    }

    fn above(&self) -> i64 {
        self.finger_width + UPPER_FIRST + (self.upper_nets.len() as i64 - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    }

    pub fn bottom(&self) -> i64 {
        self.global_y(-self.below()).min(self.global_y(self.above()))
    }

    pub fn top(&self) -> i64 {
        self.global_y(-self.below()).max(self.global_y(self.above()))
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

/// Rows from bottom to top. The upper half mirrors the lower half, so that every
/// device's centroid lands on the array centre whatever the unit count.
pub fn order(array: &Array) -> Vec<Vec<Slot>> {
    let groups: Vec<Vec<Vec<usize>>> = match array.kind {
        // the two ends of each half-row go to the two devices of its switching pair
        ArrayKind::Quad => vec![vec![vec![0, 1, 1, 0, 1, 0, 0, 1], vec![2, 3, 3, 2, 3, 2, 2, 3]]],
        ArrayKind::Transconductor => vec![vec![vec![2, 3, 3, 2]], vec![vec![0, 1, 1, 0]]],
    };

    let mut lower = Vec::new();
    for row_groups in &groups {
        let mut slots = vec![Slot::Dummy];
        for group in row_groups {
            let per_row: usize = distinct(group).iter().map(|&d| array.devices[d].units / 2).sum();
            slots.extend((0..per_row).map(|i| Slot::Device(group[i % group.len()])));
        }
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

pub fn plan(array: &Array) -> Plan {
    let slots = order(array);
    let count = slots.len();
    let mut rows = Vec::new();
    for (index, slots) in slots.into_iter().enumerate() {
        let mut row = place_row(array, slots);
        row.flipped = index >= count / 2;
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
    Plan { rows }
}

fn place_row(array: &Array, slots: Vec<Slot>) -> Row {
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

    let mut gates = Vec::new();
    let mut drains = Vec::new();
    let mut sources = Vec::new();
    for slot in &slots {
        let (drain, gate, source) = slot_nets(array, *slot);
        gates.push(gate.to_string());
        drains.push(drain.to_string());
        sources.push(source.to_string());
    }

    // ground tracks between the groups, so that no gate track lies beside a drain or source track
    let ground = &array.ground;
    let signal = |nets: &[String]| -> Vec<String> {
        port_order(array, nets.iter().filter(|net| *net != ground).cloned().collect())
    };
    let mut lower_nets = vec![ground.clone()];
    lower_nets.extend(signal(&gates));
    lower_nets.push(ground.clone());
    let mut upper_nets = vec![ground.clone()];
    upper_nets.extend(signal(&drains));
    upper_nets.push(ground.clone());
    upper_nets.extend(signal(&sources));
    Row {
        slots,
        finger_width,
        length,
        y: 0,
        flipped: false,
        slot_x,
        islands,
        lower_nets,
        upper_nets,
    }
}

fn port_order(array: &Array, nets: Vec<String>) -> Vec<String> {
    array.ports.iter().filter(|port| nets.contains(port)).cloned().collect()
}
