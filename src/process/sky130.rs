//! sky130 layers and rules, in nanometres, from the kit's design rules.

use super::Layer;

pub const KIT: &str = "sky130";
pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const GRID_NM: i64 = 5;
pub const FINGER_WIDTH_RANGE_UM: (f64, f64) = (0.42, 100.0);
pub const LENGTH_RANGE_UM: (f64, f64) = (0.15, 20.0);

// LAYERS
pub const DIFF: Layer = Layer::new(65, 20);
pub const TAP: Layer = Layer::new(65, 44);
pub const POLY: Layer = Layer::new(66, 20);
pub const LICON: Layer = Layer::new(66, 44);
pub const LI: Layer = Layer::new(67, 20);
pub const MCON: Layer = Layer::new(67, 44);
pub const MET1: Layer = Layer::new(68, 20);
pub const MET1_PIN: Layer = Layer::new(68, 16);
pub const MET1_LABEL: Layer = Layer::new(68, 5);
pub const VIA1: Layer = Layer::new(68, 44);
pub const MET2: Layer = Layer::new(69, 20);
pub const NSDM: Layer = Layer::new(93, 44);
pub const PSDM: Layer = Layer::new(94, 20);
pub const NPC: Layer = Layer::new(95, 20);
pub const BOUNDARY: Layer = Layer::new(235, 4);

// CONTACTS
pub const LICON_SIZE: i64 = 170;
pub const LICON_SPACE: i64 = 170;
pub const MCON_SIZE: i64 = 170;
pub const MCON_SPACE: i64 = 190;
pub const VIA1_SIZE: i64 = 150;
pub const VIA1_SPACE: i64 = 170;

// ENCLOSURES
/// licon.5: diff around licon, taken larger than the 0.04 um rule at the column ends
pub const DIFF_ENCLOSE_LICON: i64 = 80;
/// li.5: 0.08 um on the ends of a contact column
pub const LI_ENCLOSE_LICON_END: i64 = 80;
/// ct.5: met1 around mcon, 0.03 um with 0.06 um on two opposite sides
pub const MET1_ENCLOSE_MCON: i64 = 30;
pub const MET1_ENCLOSE_MCON_END: i64 = 60;
/// via.4a and m2.4: met1 and met2 around via, 0.055 um
pub const ENCLOSE_VIA1: i64 = 55;
/// via.5a and m2.5: met1 and met2 around via, 0.085 um on two opposite sides
pub const ENCLOSE_VIA1_END: i64 = 85;
/// licon.8: poly around a poly licon
pub const POLY_ENCLOSE_LICON: i64 = 50;
/// licon.8a: poly around a poly licon in one direction
pub const POLY_ENCLOSE_LICON_END: i64 = 80;
/// licon.15: npc around a poly licon
pub const NPC_ENCLOSE_LICON: i64 = 100;
/// nsd.5a and psd.5a: implant around diff and tap
pub const IMPLANT_ENCLOSE: i64 = 125;
/// licon.7: tap around licon
pub const TAP_ENCLOSE_LICON: i64 = 120;

// SPACINGS
/// licon.11: diffusion licon to gate
pub const LICON_TO_GATE: i64 = 55;
/// difftap.3: diff to diff is 0.27 um
pub const DIFF_GAP: i64 = 420;
/// poly.4: poly on field to diff
pub const POLY_BAR_TO_DIFF: i64 = 75;
/// licon.14: poly licon to diff is 0.19 um; 0.2 um keeps npc 0.1 um from the gate (npc.4 is 0.09 um),
/// which signoff's decks do not check
pub const POLY_LICON_TO_DIFF: i64 = 200;
/// m2.2: met2 to met2
pub const MET2_SPACE: i64 = 140;

// WIRES
pub const LI_WIDTH: i64 = 170;
/// met1 straps of the source and drain columns, 0.15 um apart at the minimum gate pitch
pub const STRAP_WIDTH: i64 = 280;
/// gate buses and straps carry no DC current
pub const GATE_STRAP_WIDTH: i64 = 300;
/// met2 gate tracks outside the diffusion
pub const TRACK_WIDTH: i64 = 450;
pub const TRACK_PITCH: i64 = 750;
/// met2 source and drain tracks over the diffusion hold two via1 a strap across their width
pub const SD_TRACK_MIN_WIDTH: i64 = 600;
pub const SD_TRACK_MAX_WIDTH: i64 = 2000;
pub const SD_TRACK_SPACE: i64 = 300;
/// met1 buses carry a whole net's current, through 2 x 3 via1 at each track
pub const BUS_WIDTH: i64 = 1000;
pub const BUS_SPACE: i64 = 400;
pub const JOINT_HEIGHT: i64 = 600;
/// the ground straps over the ring carry both tail rows' current to the port
pub const GROUND_STRAP_WIDTH: i64 = 2000;
pub const RING_TAP_WIDTH: i64 = 410;
pub const RING_MARGIN: i64 = 700;

/// S/D column width: one licon and its spacing to the gates on both sides
pub const COLUMN_WIDTH: i64 = LICON_SIZE + 2 * LICON_TO_GATE;

// RESISTANCE
// Sheet and contact figures of the Magic tech file's extract section, in milliohm
pub const POLY_SHEET_MOHM: i64 = 48_200;
pub const MET1_SHEET_MOHM: i64 = 125;
pub const MET2_SHEET_MOHM: i64 = 125;
pub const POLY_LICON_MOHM: i64 = 152_000;
pub const MCON_MOHM: i64 = 9_300;
pub const VIA1_MOHM: i64 = 4_500;
/// ndiff and li1 sheets, and one licon on diffusion
pub const NDIFF_SHEET_MOHM: i64 = 120_000;
pub const LI_SHEET_MOHM: i64 = 12_800;
pub const DIFF_LICON_MOHM: i64 = 185_000;

pub fn nm(value_um: f64) -> i64 {
    (value_um * 1000.0).round() as i64
}

/// Contact centres along a column from `low` to `high`, spread evenly and at least `size + space` apart
pub fn contact_row(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let length = high - low;
    if length < size {
        return Vec::new();
    }
    let count = (length + space) / (size + space);
    let span = count * size + (count - 1) * space;
    let start = low + snap((length - span) / 2) + size / 2;
    (0..count).map(|i| start + i * (size + space)).collect()
}

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID_NM) * GRID_NM
}
