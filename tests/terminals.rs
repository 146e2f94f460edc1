use std::path::Path;

use kunquadsizer::circuit::Array;
use kunquadsizer::layout::draw;
use kunquadsizer::layout::terminals::{self, Terminals};
use kunquadsizer::layout::tiler::{self, Plan, Side, Slot};
use kunquadsizer::sizing;

/// The arrays of the test input with two units a device and 4 um quad fingers
fn small() -> Vec<Array> {
    let mut block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &mut block.arrays {
        for device in &mut array.devices {
            device.units = 2;
            if device.name.as_str() <= "M4" {
                device.finger_width_um = 4.0;
            }
        }
    }
    block.arrays
}

fn figures(array: &Array, plan: &Plan) -> Vec<Terminals> {
    terminals::array(array, plan).unwrap_or_else(|error| panic!("{error}"))
}

fn device<'a>(figures: &'a [Terminals], name: &str) -> &'a Terminals {
    figures.iter().find(|figure| figure.device == name).unwrap()
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

#[test]
fn junctions_match_a_hand_count() {
    // A column is 0.28 um wide, and Magic shares its area and its whole perimeter evenly among
    // the gates on either side. The quad rows read D M1 M2 | M3 M4 D and, flipped, D M4 M3 | M2 M1 D,
    // so each device owns two drain columns and, over both rows, one island end and one half of a
    // shared column twice: three source columns. At 4 um a column holds 1.12 um2 and 8.56 um.
    // The pair rows read D | M5 | M6 | D, so every M5 source column ends an island: four
    // columns of 1.4 um2 and 10.56 um. The tail rows read D M7 M8 D, every column is shared, and
    // M7 owns two drain columns and two halves of a source column in each row: two columns of
    // 2.8 um2 and 20.56 um each way.
    let arrays = small();
    let expected = [
        ("M1", 2.24, 3.36, 17.12, 25.68),
        ("M2", 2.24, 3.36, 17.12, 25.68),
        ("M3", 2.24, 3.36, 17.12, 25.68),
        ("M4", 2.24, 3.36, 17.12, 25.68),
        ("M5", 2.8, 5.6, 21.12, 42.24),
        ("M6", 2.8, 5.6, 21.12, 42.24),
        ("M7", 5.6, 5.6, 41.12, 41.12),
        ("M8", 5.6, 5.6, 41.12, 41.12),
    ];
    let mut found = Vec::new();
    for array in &arrays {
        found.extend(figures(array, &tiler::plan(array).unwrap()));
    }
    for (name, ad, area, pd, ps) in expected {
        let figure = device(&found, name);
        let drawn = [figure.ad_um2, figure.as_um2, figure.pd_um, figure.ps_um];
        assert!(drawn.iter().zip([ad, area, pd, ps]).all(|(a, b)| close(*a, b)), "{name}: {drawn:?}");
    }
}

#[test]
fn pair_gate_matches_a_hand_calculation() {
    let arrays = small();
    let array = &arrays[1];
    let plan = tiler::plan(array).unwrap();
    let cell = draw::array(array, &plan);
    let label = cell.labels.iter().find(|label| label.text == "RF_GP").unwrap();
    let bus = draw::buses(array, &plan).x.into_iter().find(|(net, _)| net == "RF_GP").unwrap().1;
    assert_eq!(label.x, bus);

    // Each finger of M5 reaches the near edge of both bars through the poly from the middle of its
    // gate, 48.2 ohm/sq * (2.5 + 0.075) um / 0.15 um = 827.43 ohm, and the two fingers of a unit in
    // parallel give 413.72 ohm. The fingers sit 0.43 um apart, closer than the 0.55 um from the
    // bar edge to the centre of its licons, so the bar adds 48.2 * 0.55 / 0.61 = 43.46 ohm along
    // it: 457.18 ohm in all. The contacts add 152 / 6 + 9.3 / 6 = 26.88 ohm and the two via1
    // 2.25 ohm. The 0.58 um met1 strap, 0.125 ohm/sq, runs from the mcon centre 0.645 um out to
    // the track, 1.565 um to the second track on the bottom side and 2.315 um to the third on the
    // top side: 29.47 and 29.63 ohm from the bar to the track.
    let finger = 48.2 * 2.575 / 0.15 / 2.0 + 48.2 * 0.55 / 0.61;
    let up = |outwards: f64| 152.0 / 6.0 + 9.3 / 6.0 + 2.25 + 0.125 * (outwards - 0.645) / 0.58;

    // The 0.45 um met2 track runs 13.54 um from the unit in the lower pair row to the 1 um met1
    // bus (3.76 ohm) and 11.98 um in the upper one (3.33 ohm), and lands through 2 x 3 via1
    // (0.75 ohm), so each branch A from the fingers to the bus reads about 491.2 ohm. The label
    // sits at the middle of the bus, y = 0, with the tails between it and the pair rows. The bus
    // runs s1 = 17.80 um (2.22 ohm) to the near track of the lower unit and s2 = 10.17 um (1.27 ohm)
    // on to its far one, and 18.55 um (2.32 ohm) and 10.17 um for the upper unit. A unit then
    // reads s1 + A_near || (A_far + s2), 248.16 and 248.04 ohm. Nothing else carries the current of
    // M5, and its two units draw half of it each, so the mean drop is a quarter of their sum:
    // 124.05 ohm.
    let mut units = Vec::new();
    for row in &plan.rows {
        for (index, slot) in row.slots.iter().enumerate() {
            if *slot != Slot::Device(0) {
                continue;
            }
            let middle = row.columns(index)[1];
            let track = 0.125 * (bus - middle) as f64 / 450.0;
            let mut branches = Vec::new();
            for side in [Side::Bottom, Side::Top] {
                let local = row.gate_track(side, "RF_GP").unwrap();
                let outwards = (local - row.outwards(side, 0)).abs() as f64 / 1000.0;
                let distance = (row.global_y(local) - label.y).abs() as f64 / 1000.0;
                branches.push((distance, finger + up(outwards) + track + 4.5 / 6.0));
            }
            branches.sort_by(|a, b| a.0.total_cmp(&b.0));
            let [(near, a_near), (far, a_far)] = [branches[0], branches[1]];
            let (s1, s2) = (0.125 * near, 0.125 * (far - near));
            units.push(s1 + 1.0 / (1.0 / a_near + 1.0 / (a_far + s2)));
        }
    }
    assert_eq!(units.len(), 2);
    let hand = units.iter().sum::<f64>() / 4.0;
    let figure = device(&figures(array, &plan), "M5").gate_ohm;
    assert!(close(figure, hand), "{figure} against the calculation above, {hand}");
    assert!((figure - 124.05).abs() < 0.01, "{figure}");
}

/// The A island of every quad row with M1 on the side away from the buses, or towards them
fn quad_with_m1(array: &Array, towards_buses: bool) -> Plan {
    let mut plan = tiler::plan(array).unwrap();
    let (m1, m2) = (Slot::Device(0), Slot::Device(1));
    let (left, right) = if towards_buses { (m2, m1) } else { (m1, m2) };
    for row in &mut plan.rows {
        let mut slots: Vec<usize> = (0..row.slots.len()).filter(|&i| row.slots[i] == m1 || row.slots[i] == m2).collect();
        slots.sort_by_key(|&i| row.slot_x[i]);
        let half = slots.len() / 2;
        for (order, &slot) in slots.iter().enumerate() {
            row.slots[slot] = if order < half { left } else { right };
        }
    }
    plan
}

#[test]
fn fingers_nearer_the_label_read_less() {
    // M1 and M2 share the source net A, whose label is on its bus to the right of the rows.
    // Each keeps one end of the A island in every row, so only the distance along the track differs.
    let arrays = small();
    let quad = &arrays[0];
    for towards_buses in [false, true] {
        let plan = quad_with_m1(quad, towards_buses);
        let found = figures(quad, &plan);
        let (m1, m2) = (device(&found, "M1").source_ohm, device(&found, "M2").source_ohm);
        if towards_buses {
            assert!(m1 < m2, "M1 nearer the label reads {m1} against {m2}");
        } else {
            assert!(m2 < m1, "M2 nearer the label reads {m2} against {m1}");
        }
    }
}

#[test]
fn a_terminal_that_cannot_be_reached_fails() {
    let arrays = small();
    let array = &arrays[1];

    // the pair rows with VSS where their SA tracks were
    let mut plan = tiler::plan(array).unwrap();
    for row in &mut plan.rows {
        for net in &mut row.diffusion_nets {
            if net == "SA" && row.slots.contains(&Slot::Device(0)) {
                *net = "VSS".into();
            }
        }
    }
    let error = terminals::array(array, &plan).unwrap_err();
    assert!(error.contains("the source of M5 on SA has no path"), "{error}");
}
