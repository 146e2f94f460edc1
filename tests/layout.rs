use std::path::Path;

use kunquadsizer::layout::{self, draw, gate, tiler};
use kunquadsizer::layout::geometry::Rect;
use kunquadsizer::process::sky130::{DIFF, LICON, MET1, MET1_LABEL, MET1_PIN, NPC, POLY, TAP};
use kunquadsizer::sizing;

#[test]
fn every_port_is_labelled_on_metal() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        for port in &array.ports {
            let labels: Vec<_> = cell.labels.iter().filter(|label| label.text == *port).collect();
            assert_eq!(labels.len(), 1, "{} {port}", array.name);
            let label = labels[0];
            assert_eq!(label.layer, MET1_LABEL);
            let inside = |layer| cell.on(layer).any(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1);
            assert!(inside(MET1) && inside(MET1_PIN), "{} {port}", array.name);
        }
    }
}

#[test]
fn drawn_gates_are_the_planned_ones() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let plan = tiler::plan(array).unwrap();
        let cell = layout::array_cell(array).unwrap();
        let diffusion: Vec<_> = cell.on(DIFF).copied().collect();
        let mut drawn = 0;
        for poly in cell.on(POLY) {
            for island in &diffusion {
                if poly.x0 >= island.x0 && poly.x1 <= island.x1 && poly.y0 < island.y0 && poly.y1 > island.y1 {
                    drawn += 1;
                }
            }
        }
        assert_eq!(drawn, plan.gates().len(), "{}", array.name);
        let fingers: usize = array.devices.iter().map(|d| d.fingers()).sum();
        assert_eq!(plan.gates().len(), fingers + 4 * plan.rows.len(), "{}", array.name);
    }
}

#[test]
fn ring_surrounds_the_diffusion() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let diffusion = cell.on(DIFF).copied().reduce(|a, b| a.union(&b)).unwrap();
        let inside = |s: &&kunquadsizer::layout::geometry::Rect| s.x0 >= diffusion.x0 && s.x1 <= diffusion.x1 && s.y0 > diffusion.y0 && s.y1 < diffusion.y1;
        let centre: Vec<_> = cell.on(TAP).filter(inside).copied().collect();
        assert_eq!(centre.len(), 1, "{}: one tap along the middle", array.name);
        assert_eq!(centre[0].centre().1, 0.0);
        let sides: Vec<_> = cell.on(TAP).filter(|s| !inside(s)).copied().collect();
        assert_eq!(sides.len(), 4);
        let below = sides.iter().any(|s| s.y1 < diffusion.y0 && s.x0 < diffusion.x0 && s.x1 > diffusion.x1);
        let above = sides.iter().any(|s| s.y0 > diffusion.y1 && s.x0 < diffusion.x0 && s.x1 > diffusion.x1);
        let left = sides.iter().any(|s| s.x1 < diffusion.x0 && s.y0 < diffusion.y0 && s.y1 > diffusion.y1);
        let right = sides.iter().any(|s| s.x0 > diffusion.x1 && s.y0 < diffusion.y0 && s.y1 > diffusion.y1);
        assert!(below && above && left && right, "{}", array.name);
        // the sides must touch at the corners
        let outer = sides.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        let area: i64 = sides.iter().map(|s| s.width() * s.height()).sum();
        let hole = |s: &kunquadsizer::layout::geometry::Rect| s.width().min(s.height());
        let width = hole(&sides[0]);
        let expected = outer.width() * outer.height() - (outer.width() - 2 * width) * (outer.height() - 2 * width);
        assert_eq!(area, expected, "{}", array.name);
    }
}

#[test]
fn a_ground_shield_separates_gate_buses_from_the_others() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let on_diffusion = |net: &str| array.devices.iter().any(|d| d.drain == net || d.source == net);
        let x_of = |net: &str| cell.labels.iter().find(|label| label.text == net).unwrap().x;
        let signal: Vec<&str> = array.ports.iter().map(String::as_str).filter(|p| *p != array.ground).collect();
        let last_diffusion = signal.iter().filter(|p| on_diffusion(p)).map(|p| x_of(p)).max().unwrap();
        let first_gate = signal.iter().filter(|p| !on_diffusion(p)).map(|p| x_of(p)).min().unwrap();
        assert!(last_diffusion < first_gate, "{}", array.name);
        let shield = cell.on(MET1).any(|r| r.x0 > last_diffusion && r.x1 < first_gate && r.height() > 10_000);
        assert!(shield, "{}: no shield bus between the gate buses and the others", array.name);
    }
}

#[test]
fn gate_pitch_is_the_kits_minimum() {
    // licon.1 0.17 um, two licon.11 spaces of 0.055 um, and the gate length
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let diffusion: Vec<_> = cell.on(DIFF).copied().collect();
        for device in &array.devices {
            let length = (device.length_um * 1000.0).round() as i64;
            let mut gates: Vec<_> = cell
                .on(POLY)
                .filter(|poly| poly.width() == length && diffusion.iter().any(|d| poly.x0 >= d.x0 && poly.x1 <= d.x1 && poly.y0 < d.y0 && poly.y1 > d.y1))
                .map(|poly| (poly.y0, poly.x0))
                .collect();
            gates.sort();
            let pitches: Vec<i64> = gates.windows(2).filter(|pair| pair[0].0 == pair[1].0).map(|pair| pair[1].1 - pair[0].1).collect();
            assert_eq!(pitches.iter().min(), Some(&(170 + 2 * 55 + length)), "{} {}", array.name, device.name);
        }
    }
}

#[test]
fn ring_contact_rows_are_centred_on_the_tap() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let sides: Vec<_> = cell.on(TAP).copied().collect();
        let mut on_ring = 0;
        for licon in cell.on(LICON) {
            let Some(side) = sides.iter().find(|s| s.x0 <= licon.x0 && licon.x1 <= s.x1 && s.y0 <= licon.y0 && licon.y1 <= s.y1) else { continue };
            on_ring += 1;
            let (x, y) = licon.centre();
            let (cx, cy) = side.centre();
            if side.width() < side.height() {
                assert_eq!(x, cx, "{}: licon at ({x}, {y}) off the centre of its ring side", array.name);
            } else {
                assert_eq!(y, cy, "{}: licon at ({x}, {y}) off the centre of its ring side", array.name);
            }
        }
        assert!(on_ring > 100, "{}: {on_ring} ring contacts", array.name);
    }
}

#[test]
fn matched_buses_are_equally_long() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let bus = |net: &str| {
            let label = cell.labels.iter().find(|label| label.text == net).unwrap();
            *cell.on(MET1_PIN).find(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1).unwrap()
        };
        for (p, n) in draw::pairs(array) {
            let (a, b) = (bus(p), bus(n));
            assert_eq!((a.y0, a.y1, a.width()), (b.y0, b.y1, b.width()), "{}: {p} and {n}", array.name);
        }
    }
}

#[test]
fn narrow_fingers_are_refused_with_the_device_named() {
    let mut block = sizing::read(Path::new("tests/cases/small_arrays.json")).unwrap();
    let least = tiler::narrowest(4);
    let error = layout::array_cell(&block.arrays[0]).unwrap_err();
    let needed = format!("at least {} um", least as f64 / 1000.0);
    assert!(error.contains("quad_array") && error.contains("M1") && error.contains("1 um") && error.contains(&needed), "{error}");
    for (width, fits) in [(least - 5, false), (least, true)] {
        for device in &mut block.arrays[0].devices {
            device.finger_width_um = width as f64 / 1000.0;
        }
        assert_eq!(layout::array_cell(&block.arrays[0]).is_ok(), fits, "{width} nm");
    }
}

#[test]
fn diffusion_tracks_fill_the_finger() {
    // one via1 and the rule minimums on narrow fingers, at least 0.6 um and two via1 on wide ones
    let least = tiler::narrowest(4);
    let narrow = tiler::spread(least, 4).unwrap();
    assert_eq!(narrow.vias.len(), 1);
    assert!(narrow.width >= 260);
    for finger in (least..least + 400).step_by(5) {
        let tracks = tiler::spread(finger, 4).unwrap();
        let gaps = tracks.centres.windows(2).map(|pair| pair[1] - pair[0] - tracks.width);
        assert!(gaps.clone().all(|gap| gap >= 140), "{finger}: gaps {:?}", gaps.collect::<Vec<_>>());
        assert_eq!(tracks.width % 10, 0, "{finger}: track edges off the 5 nm grid");
        assert!(tracks.centres.iter().all(|y| y % 5 == 0));
    }
    for (finger, least_vias) in [(5000, 2), (10_000, 6)] {
        let tracks = tiler::spread(finger, 4).unwrap();
        assert!(tracks.width >= 600 && tracks.vias.len() >= least_vias, "{finger}: {tracks:?}");
        let gaps: Vec<i64> = tracks.centres.windows(2).map(|pair| pair[1] - pair[0] - tracks.width).collect();
        assert!(gaps.iter().all(|gap| *gap >= 300), "{finger}: {gaps:?}");
        let strap = tiler::column(finger).strap;
        let (first, last) = (tracks.centres[0], tracks.centres[3]);
        let reach = tracks.vias.iter().max().unwrap() + 75 + 85;
        assert!(first - reach >= strap.0 && last + reach <= strap.1, "{finger}: vias past the straps");
    }
}

#[test]
fn gate_resistance_against_a_hand_calculation() {
    // W = 5 um, L = 0.15 um, both ends: 48.2 x 5 / 0.15 / 12 = 133.889 ohm of distributed poly;
    // each end 48.2 x 0.2 / 0.15 = 64.267 ohm of neck, and twice the unit's contacts
    // 152 / 6 + 9.3 / 6 + 4.5 / 2 = 29.133 ohm plus 2 squares of met1 (0.25 ohm)
    let finger = gate::drawn_finger(5.0, 0.15, 2.0 * 580.0);
    assert_eq!((finger.ends, finger.licons, finger.mcons, finger.vias), (2, 6, 6, 2));
    assert!((finger.strap_squares - 2.0).abs() < 1e-9);
    let hand = 133.889 + (64.267 + 2.0 * 29.383) / 2.0;
    assert!((finger.ohm() - hand).abs() < 0.01, "{} against {hand}", finger.ohm());
    // one end: 535.556 + 64.267 + 2 x 29.383
    let one = gate::Finger { ends: 1, ..finger };
    assert!((one.ohm() - (535.556 + 64.267 + 58.767)).abs() < 0.01, "{}", one.ohm());

    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    let gm = &block.arrays[1];
    let figures = gate::array(gm, &tiler::plan(gm).unwrap());
    let pair = figures.iter().find(|f| f.device == "M5").unwrap();
    assert_eq!(pair.fingers, 12);
    assert!((pair.fingers_ohm - pair.finger.ohm() / 12.0).abs() < 1e-9);
    assert!(pair.total_ohm <= 20.0, "M5 {:.2} ohm", pair.total_ohm);
    let quad = &block.arrays[0];
    for figure in gate::array(quad, &tiler::plan(quad).unwrap()) {
        assert!(figure.total_ohm < 60.0, "{} {:.2} ohm", figure.device, figure.total_ohm);
    }
}

#[test]
fn upper_half_mirrors_the_lower_net_for_net() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let plan = tiler::plan(array).unwrap();
        let count = plan.rows.len();
        for (index, lower) in plan.rows[..count / 2].iter().enumerate() {
            let upper = &plan.rows[count - 1 - index];
            let map = |net: &String| plan.mirror.get(net).cloned().unwrap_or_else(|| net.clone());
            assert_eq!(upper.bottom_nets, lower.bottom_nets.iter().map(map).collect::<Vec<_>>(), "{}", array.name);
            assert_eq!(upper.diffusion_nets, lower.diffusion_nets.iter().map(map).collect::<Vec<_>>(), "{}", array.name);
            assert_eq!(upper.y + upper.finger_width, -lower.y, "{}: rows not mirrored about y = 0", array.name);
        }
        for (p, n) in draw::pairs(array) {
            let (to, back) = (plan.mirror.get(p), plan.mirror.get(n));
            let swapped = to.map(String::as_str) == Some(n) && back.map(String::as_str) == Some(p);
            let fixed = to.map(String::as_str) == Some(p) && back.map(String::as_str) == Some(n);
            assert!(swapped || (array.name == "quad_array" && fixed), "{}: {p} {n} {to:?} {back:?}", array.name);
        }
    }
}

#[test]
fn npc_keeps_its_distances_to_gates_and_poly_contacts() {
    // npc.4: 0.09 um to a gate; licon.15: 0.1 um around a poly licon. Neither of signoff's decks checks npc.
    let spacing = |a: &Rect, b: &Rect| {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    };
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array).unwrap();
        let diffusion: Vec<Rect> = cell.on(DIFF).copied().collect();
        let poly: Vec<Rect> = cell.on(POLY).copied().collect();
        let npc: Vec<Rect> = cell.on(NPC).copied().collect();
        let gates: Vec<Rect> = poly
            .iter()
            .flat_map(|p| diffusion.iter().map(move |d| Rect::new(p.x0.max(d.x0), p.y0.max(d.y0), p.x1.min(d.x1), p.y1.min(d.y1))))
            .filter(|r| r.width() > 0 && r.height() > 0 && r.x0 < r.x1)
            .filter(|r| diffusion.iter().any(|d| r.x0 >= d.x0 && r.x1 <= d.x1 && r.y0 >= d.y0 && r.y1 <= d.y1))
            .collect();
        assert!(!gates.is_empty() && !npc.is_empty());
        let closest = npc.iter().flat_map(|n| gates.iter().map(move |g| spacing(n, g))).fold(f64::INFINITY, f64::min);
        assert!(closest >= 90.0, "{}: npc {closest} nm from a gate", array.name);
        let on_poly = cell.on(LICON).filter(|l| poly.iter().any(|p| l.x0 >= p.x0 && l.x1 <= p.x1 && l.y0 >= p.y0 && l.y1 <= p.y1));
        let mut contacts = 0;
        for licon in on_poly {
            contacts += 1;
            let enclosed = npc.iter().any(|n| n.x0 <= licon.x0 - 100 && n.y0 <= licon.y0 - 100 && n.x1 >= licon.x1 + 100 && n.y1 >= licon.y1 + 100);
            assert!(enclosed, "{}: poly licon at ({}, {}) has under 0.1 um of npc", array.name, licon.x0, licon.y0);
        }
        let units: usize = array.devices.iter().map(|d| d.units).sum::<usize>() + 4 * tiler::plan(array).unwrap().rows.len() / 2;
        assert_eq!(contacts, 2 * 6 * units, "{}: six poly licons a bar, two bars a unit", array.name);
    }
}
