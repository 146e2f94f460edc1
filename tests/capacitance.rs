use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

use kunquadsizer::circuit::{Array, ArrayKind};
use kunquadsizer::layout::capacitance::{self, NetCapacitance};
use kunquadsizer::layout::geometry::{Cell, Rect};
use kunquadsizer::layout::{self, draw};
use kunquadsizer::process::sky130::{LI, MCON, MET1, MET1_LABEL, MET2, PSDM, TAP, VIA1};
use kunquadsizer::process::wiring::Wiring;
use kunquadsizer::process::Layer;
use kunquadsizer::sizer::table::DeviceTable;
use kunquadsizer::sizing;

const DEVICES: &str = "tech/sky130/devices.toml";
const LI_LABEL: Layer = Layer::new(67, 5);
const MET2_LABEL: Layer = Layer::new(69, 5);
const TAP_LABEL: Layer = Layer::new(65, 5);
/// 2/pi as Magic rounds it in its fringe falloff
#[allow(clippy::approx_constant)]
const SHARE: f64 = 0.6366;

fn wiring() -> Wiring {
    DeviceTable::read(Path::new(DEVICES)).unwrap().wiring
}

fn drawn(shapes: &[(Layer, [i64; 4])], labels: &[(Layer, &str, i64, i64)]) -> Cell {
    let mut cell = Cell::new("probe");
    for &(layer, [x0, y0, x1, y1]) in shapes {
        cell.add(layer, Rect::new(x0, y0, x1, y1));
    }
    for &(layer, text, x, y) in labels {
        cell.label(layer, text, x, y);
    }
    cell
}

fn by_net(nets: Vec<NetCapacitance>) -> BTreeMap<String, NetCapacitance> {
    nets.into_iter().map(|net| (net.net.clone(), net)).collect()
}

fn coupling(nets: &BTreeMap<String, NetCapacitance>, a: &str, b: &str) -> f64 {
    nets[a].coupling_ff.get(b).copied().unwrap_or(0.0)
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-6
}

/// Two ports, the ground far beyond the halo of the wiring
fn two_port_array() -> Array {
    Array {
        name: "probe".into(),
        kind: ArrayKind::Quad,
        ports: vec!["A".into(), "VSS".into()],
        ground: "VSS".into(),
        devices: Vec::new(),
        dc_states: Vec::new(),
        block_nets: BTreeMap::new(),
    }
}

// HAND CALCULATIONS
#[test]
fn net_of_a_small_array_matches_its_hand_calculation() {
    let cell = drawn(
        &[
            (MET1, [0, 0, 10_000, 500]),
            (MET2, [3_000, 0, 7_000, 500]),
            (VIA1, [4_925, 175, 5_075, 325]),
            (MET1, [30_000, 0, 31_000, 1_000]),
        ],
        &[(MET1_LABEL, "A", 1_000, 250), (MET1_LABEL, "VSS", 30_500, 500)],
    );
    let nets = capacitance::array(&cell, &two_port_array(), &wiring()).unwrap();
    assert_eq!(nets.iter().map(|net| net.net.as_str()).collect::<Vec<_>>(), ["A", "VSS"]);

    // met1 bar, 10 x 0.5 um, with nothing beside or above its edges
    //   area       5 um2 x 25.78 aF/um2   = 128.900 aF
    //   perimeter 21 um  x 40.57 aF/um    = 851.970 aF
    // met2 bar, 4 x 0.5 um, over the met1 of its own net
    //   area       2 um2 x 17.5 aF/um2, all of it over met1 and so taken off again = 0
    //   perimeter  9 um  x 37.76 aF/um    = 339.840 aF
    //   the two 0.5 um ends fringe onto the met1 that reaches 3 um beyond them, which takes
    //   0.6366 atan(0.02 x 17.5 x 3) = 0.515508 of their fringe off the substrate:
    //   2 x 0.5 um x 37.76 aF/um x 0.515508 = 19.465590 aF
    // total 128.9 + 851.97 + 339.84 - 19.465590 = 1301.244410 aF
    let taken = SHARE * (0.02_f64 * 17.5 * 3.0).atan() * 37.76;
    assert!((taken - 19.46559).abs() < 1e-5, "{taken}");
    let a = &nets[0];
    assert!(close(a.substrate_ff, (128.9 + 851.97 + 339.84 - taken) * 1e-3), "{}", a.substrate_ff);
    assert!(a.coupling_ff.is_empty(), "{:?}", a.coupling_ff);

    // the ground is the substrate
    assert_eq!(nets[1].substrate_ff, 0.0);
    assert!(nets[1].coupling_ff.is_empty());
}

#[test]
fn parallel_plates_couple_by_their_overlap() {
    // met2 over met1 on exactly the same 5 x 2 um footprint, so that no edge has anything beside it:
    //   coupling   10 um2 x 133.86 aF/um2 = 1338.6 aF
    //   met1       10 um2 x 25.78 + 14 um x 40.57 = 257.8 + 567.98 = 825.78 aF
    //   met2       10 um2 x 17.5 over met1 taken off again, 14 um x 37.76 = 528.64 aF
    let cell = drawn(
        &[(MET1, [0, 0, 5_000, 2_000]), (MET2, [0, 0, 5_000, 2_000])],
        &[(MET1_LABEL, "A", 2_500, 1_000), (MET2_LABEL, "B", 2_500, 1_000)],
    );
    let nets = by_net(capacitance::cell(&cell, "VSS", &wiring()).unwrap());
    assert!(close(coupling(&nets, "A", "B"), 1.3386), "{}", coupling(&nets, "A", "B"));
    assert!(close(coupling(&nets, "B", "A"), 1.3386));
    assert!(close(nets["A"].substrate_ff, 0.82578), "{}", nets["A"].substrate_ff);
    assert!(close(nets["B"].substrate_ff, 0.52864), "{}", nets["B"].substrate_ff);
}

fn wires(spacing: i64) -> BTreeMap<String, NetCapacitance> {
    let cell = drawn(
        &[(MET1, [0, 0, 10_000, 300]), (MET1, [0, 300 + spacing, 10_000, 600 + spacing])],
        &[(MET1_LABEL, "A", 5_000, 150), (MET1_LABEL, "B", 5_000, 450 + spacing)],
    );
    by_net(capacitance::cell(&cell, "VSS", &wiring()).unwrap())
}

#[test]
fn sidewall_coupling_falls_with_spacing() {
    // two met1 wires 10 um long: 44 aF/um x 10 um / (s + 0.25 um)
    //   s 0.5 um: 586.667 aF, s 1 um: 352 aF
    let near = coupling(&wires(500), "A", "B");
    let far = coupling(&wires(1_000), "A", "B");
    assert!(close(near, 0.44 / 0.75), "{near}");
    assert!(close(far, 0.352), "{far}");
    assert!(near > far);

    // Each wire keeps 3 um2 x 25.78 and 20.6 um x 40.57 aF/um, less the fringe that the other blocks
    // along the facing edge: 10 um x 40.57 x (1 - 0.6366 atan(0.02 x 25.78 x 0.5)) = 340.537 aF.
    // 77.34 + 835.742 - 340.537 = 572.545 aF
    let blocked = 10.0 * 40.57 * (1.0 - SHARE * (0.02_f64 * 25.78 * 0.5).atan());
    let own = 3.0 * 25.78 + 20.6 * 40.57;
    let nets = wires(500);
    assert!(close(nets["A"].substrate_ff, (own - blocked) * 1e-3), "{}", nets["A"].substrate_ff);
    assert!(close(nets["A"].substrate_ff, nets["B"].substrate_ff));
}

#[test]
fn the_nearest_wire_shields_the_farther_in_both_orders() {
    // B covers the first half of A at 0.5 um, and C faces the second half of A at 1.7 um. Each of A
    // and C sees the other only along that half, so C couples to A by 44 x 5 / (1.7 + 0.25) aF.
    let a = (MET1, [0, 0, 10_000, 300]);
    let b = (MET1, [0, 800, 5_000, 1_100]);
    let c = (MET1, [0, 2_000, 10_000, 2_300]);
    let labels = [(MET1_LABEL, "A", 2_500, 150), (MET1_LABEL, "B", 2_500, 950), (MET1_LABEL, "C", 2_500, 2_150)];
    let forward = by_net(capacitance::cell(&drawn(&[a, b, c], &labels), "VSS", &wiring()).unwrap());
    let backward = by_net(capacitance::cell(&drawn(&[c, b, a], &labels), "VSS", &wiring()).unwrap());
    assert_eq!(forward, backward);
    assert!(close(coupling(&forward, "A", "C"), 0.044 * 5.0 / 1.95), "{}", coupling(&forward, "A", "C"));
    assert!(close(coupling(&forward, "A", "B"), 0.044 * 5.0 / 0.75));
}

// MAGIC'S OWN READING
#[test]
fn a_contact_at_an_edge_carries_its_upper_layer() {
    // Two li1 strips at 0.41 um, the first under a met1 strap with a column of mcons as wide as the
    // strip. Magic's extraction of this cell gives A 724.328 aF to the substrate, B 286.931 aF and
    // 276.506 aF between them. Along the 2.38 um of A's facing edge that the mcons reach, the blocked
    // fringe takes met1's perimeter and falloff, 5.048 aF more than li1's.
    let mut shapes = vec![(LI, [0, 0, 170, 5_000]), (LI, [580, 0, 750, 5_000]), (MET1, [-55, -60, 225, 5_060])];
    shapes.extend((100..4_800).step_by(360).map(|y| (MCON, [0, y, 170, y + 170])));
    let cell = drawn(&shapes, &[(LI_LABEL, "A", 85, 2_500), (LI_LABEL, "B", 665, 2_500)]);
    let nets = by_net(capacitance::cell(&cell, "VSS", &wiring()).unwrap());
    assert!((nets["A"].substrate_ff - 0.724328).abs() < 1e-6, "{}", nets["A"].substrate_ff);
    assert!((nets["B"].substrate_ff - 0.286931).abs() < 1e-6, "{}", nets["B"].substrate_ff);
    assert!((coupling(&nets, "A", "B") - 0.276506).abs() < 1e-6, "{}", coupling(&nets, "A", "B"));
}

#[test]
fn wiring_over_a_tap_stays_on_the_substrate() {
    // A met2 bar over the middle of a tap strip. Magic gives it 598.103 aF to the substrate and the
    // tap together, and 597.536 aF with no tap at all.
    let tap = [(TAP, [0, 0, 10_000, 410]), (PSDM, [-125, -125, 10_125, 535])];
    let bar = (MET2, [2_000, -200, 8_000, 600]);
    let labels = [(TAP_LABEL, "T", 1_100, 200), (MET2_LABEL, "M", 5_000, 200)];
    let with_tap = by_net(capacitance::cell(&drawn(&[tap[0], tap[1], bar], &labels), "T", &wiring()).unwrap());
    let total = with_tap["M"].substrate_ff + coupling(&with_tap, "M", "T");
    assert!((total - 0.598103).abs() < 1e-6, "{total}");
    let alone = by_net(capacitance::cell(&drawn(&[bar], &labels[1..]), "T", &wiring()).unwrap());
    assert!((alone["M"].substrate_ff - 0.597536).abs() < 1e-6, "{}", alone["M"].substrate_ff);
}

// FAULTS
#[test]
fn a_shape_that_reaches_no_label_fails() {
    let cell = drawn(
        &[(MET1, [0, 0, 10_000, 300]), (MET1, [0, 800, 10_000, 1_100])],
        &[(MET1_LABEL, "A", 5_000, 150)],
    );
    let error = capacitance::cell(&cell, "VSS", &wiring()).unwrap_err();
    assert!(error.contains("reaches no label"), "{error}");
}

#[test]
fn a_label_off_its_layer_fails() {
    let cell = drawn(&[(MET1, [0, 0, 10_000, 300])], &[(MET1_LABEL, "A", 5_000, 150), (MET1_LABEL, "B", 5_000, 900)]);
    let error = capacitance::cell(&cell, "VSS", &wiring()).unwrap_err();
    assert!(error.contains("the label B") && error.contains("lies on no met1"), "{error}");
}

fn edited_table(edit: impl Fn(&str) -> String) -> Result<DeviceTable, String> {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("devices.toml");
    let text = std::fs::read_to_string(DEVICES).unwrap();
    let changed = edit(&text);
    assert_ne!(changed, text);
    std::fs::write(&path, changed).unwrap();
    DeviceTable::read(&path).map_err(|error| error.to_string())
}

fn without_block(text: &str, header: &str) -> String {
    let start = text.find(header).unwrap();
    let end = text[start + header.len()..].find("\n[").map_or(text.len(), |k| start + header.len() + k + 1);
    format!("{}{}", &text[..start], &text[end..])
}

#[test]
fn a_table_without_some_wiring_coefficients_fails_to_read() {
    assert!(edited_table(|text| without_block(text, "[wiring.layers.met2]")).unwrap_err().contains("wiring"));
    let no_overlap = |text: &str| {
        let entry = "[[wiring.overlaps]]\ntop = \"met2\"\nbottom = \"met1\"\n";
        let start = text.find(entry).unwrap();
        without_block(text, &text[start..start + entry.len()])
    };
    let error = edited_table(no_overlap).unwrap_err();
    assert!(error.contains("no entry of met2 over met1"), "{error}");
    let no_offset = |text: &str| text.replacen("sidewall_offset_um = 0.25\n", "", 1);
    assert!(edited_table(no_offset).unwrap_err().contains("sidewall_offset_um"));
    let no_halo = |text: &str| text.replacen("halo_um = 8.0", "halo_um = 0.0", 1);
    assert!(edited_table(no_halo).unwrap_err().contains("halo_um"));
}

// DRAWN ARRAYS
#[test]
fn drawn_arrays_give_balanced_symmetric_figures_quickly() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    let wiring = wiring();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let start = Instant::now();
        let nets = capacitance::array(&cell, array, &wiring).unwrap();
        let elapsed = start.elapsed();
        if !cfg!(debug_assertions) {
            assert!(elapsed.as_secs_f64() < 0.5, "{}: {elapsed:?}", array.name);
        }
        assert_eq!(nets.iter().map(|net| net.net.clone()).collect::<Vec<_>>(), array.ports, "{}", array.name);

        let nets = by_net(nets);
        for (name, net) in &nets {
            assert!(net.substrate_ff >= 0.0 && net.total_ff() > 1.0, "{} {name}", array.name);
            for (other, value) in &net.coupling_ff {
                assert!(close(*value, coupling(&nets, other, name)), "{} {name} {other}", array.name);
            }
        }
        for (p, n) in draw::pairs(array) {
            let (p, n) = (&nets[p], &nets[n]);
            let share = (p.total_ff() - n.total_ff()).abs() / p.total_ff();
            assert!(share < 0.01, "{}: {} {} and {} {}", array.name, p.net, p.total_ff(), n.net, n.total_ff());
        }
    }
}
