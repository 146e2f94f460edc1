use std::collections::BTreeMap;
use std::path::Path;

use kunquadsizer::circuit::Block;
use kunquadsizer::layout::tiler::{self, Side, Slot};
use kunquadsizer::sizing;

fn with_units(file: &str, units: usize) -> Block {
    let mut block = sizing::read(Path::new(file)).unwrap();
    for array in &mut block.arrays {
        for device in &mut array.devices {
            device.units = units;
        }
    }
    block
}

/// Largest distance in nm of a device centroid from the centre of all gates
fn worst_drift(block: &Block, array_index: usize) -> (String, f64) {
    let array = &block.arrays[array_index];
    let gates = tiler::plan(array).unwrap().gates();
    let bounds = gates.iter().map(|(_, rect)| *rect).reduce(|a, b| a.union(&b)).unwrap();
    let (cx, cy) = bounds.centre();

    let mut sums: BTreeMap<usize, (f64, f64, usize)> = BTreeMap::new();
    for (slot, rect) in &gates {
        if let Slot::Device(index) = slot {
            let (x, y) = rect.centre();
            let entry = sums.entry(*index).or_default();
            entry.0 += x;
            entry.1 += y;
            entry.2 += 1;
        }
    }
    assert_eq!(sums.len(), 4);
    let mut worst = (String::new(), -1.0);
    for (index, (x, y, count)) in sums {
        assert_eq!(count, array.devices[index].fingers(), "{}", array.devices[index].name);
        let drift = ((x / count as f64 - cx).powi(2) + (y / count as f64 - cy).powi(2)).sqrt();
        if drift > worst.1 {
            worst = (array.devices[index].name.clone(), drift);
        }
    }
    worst
}

#[test]
fn quad_centroids_at_the_centre() {
    for units in [2, 4, 6, 8, 12] {
        let block = with_units("tests/cases/arrays.json", units);
        let (name, drift) = worst_drift(&block, 0);
        assert!(drift < 1.0, "{units} units: {name} is {drift} nm off");
    }
}

#[test]
fn transconductor_centroids_at_the_centre() {
    for units in [2, 4, 6, 8, 10] {
        let block = with_units("tests/cases/arrays.json", units);
        let (name, drift) = worst_drift(&block, 1);
        assert!(drift < 1.0, "{units} units: {name} is {drift} nm off");
    }
}

#[test]
fn rows_start_and_end_with_dummies() {
    let block = with_units("tests/cases/arrays.json", 8);
    for array in &block.arrays {
        for slots in tiler::order(array) {
            assert_eq!(slots.first(), Some(&Slot::Dummy));
            assert_eq!(slots.last(), Some(&Slot::Dummy));
            assert!(slots[1..slots.len() - 1].iter().all(|slot| *slot != Slot::Dummy));
        }
    }
}

#[test]
fn quad_order_follows_the_plan() {
    let block = with_units("tests/cases/arrays.json", 4);
    let rows = tiler::order(&block.arrays[0]);
    let names = |slots: &Vec<Slot>| -> String {
        slots
            .iter()
            .map(|slot| match slot {
                Slot::Device(index) => block.arrays[0].devices[*index].name.clone(),
                Slot::Dummy => "D".to_string(),
            })
            .collect::<Vec<_>>()
            .join(" ")
    };
    assert_eq!(rows.len(), 2);
    assert_eq!(names(&rows[0]), "D M1 M2 M2 M1 M4 M3 M3 M4 D");
    assert_eq!(names(&rows[1]), "D M4 M3 M3 M4 M1 M2 M2 M1 D");
}

#[test]
fn transconductor_rows_put_the_tails_inside_the_pair() {
    let block = with_units("tests/cases/arrays.json", 6);
    let plan = tiler::plan(&block.arrays[1]).unwrap();
    let lengths: Vec<i64> = plan.rows.iter().map(|row| row.length).collect();
    assert_eq!(lengths, [150, 500, 500, 150]);
    assert!(plan.rows.windows(2).all(|pair| pair[0].top() < pair[1].bottom()));
}

#[test]
fn units_sharing_a_source_share_diffusion() {
    let block = with_units("tests/cases/arrays.json", 8);
    let plan = tiler::plan(&block.arrays[0]).unwrap();
    // dummy, A group, B group, dummy
    assert!(plan.rows.iter().all(|row| row.islands.len() == 4));
    let plan = tiler::plan(&block.arrays[1]).unwrap();
    // tails and their dummies all sit on the ground net
    assert_eq!(plan.rows[1].islands.len(), 1);
    assert_eq!(plan.rows[2].islands.len(), 1);
}

#[test]
fn quad_island_ends_go_to_both_devices_of_a_pair() {
    let block = with_units("tests/cases/arrays.json", 8);
    let array = &block.arrays[0];
    let plan = tiler::plan(array).unwrap();
    for row in &plan.rows {
        let device_islands: Vec<_> = row.islands[1..row.islands.len() - 1].to_vec();
        for (x0, x1) in device_islands {
            let inside: Vec<_> = (0..row.slots.len()).filter(|&i| row.slot_x[i] >= x0 && row.slot_x[i] < x1).collect();
            let first = row.slots[inside[0]];
            let last = row.slots[*inside.last().unwrap()];
            assert_ne!(first, last, "both ends of an island hold the same device");
        }
    }
    let rows = tiler::order(array);
    let names: Vec<_> = rows[0]
        .iter()
        .map(|slot| match slot {
            Slot::Device(index) => array.devices[*index].name.as_str(),
            Slot::Dummy => "D",
        })
        .collect();
    assert_eq!(names.join(" "), "D M1 M2 M2 M1 M2 M1 M1 M2 M3 M4 M4 M3 M4 M3 M3 M4 D");
}

#[test]
fn gate_tracks_never_neighbour_source_or_drain_tracks() {
    let block = with_units("tests/cases/arrays.json", 8);
    for array in &block.arrays {
        let plan = tiler::plan(array).unwrap();
        let gate_nets: Vec<&str> = array.devices.iter().map(|d| d.gate.as_str()).collect();
        let diffusion_nets: Vec<&str> = array.devices.iter().flat_map(|d| [d.drain.as_str(), d.source.as_str()]).collect();
        let mut tracks: Vec<(i64, &str)> = Vec::new();
        for row in &plan.rows {
            let gate_side = row.gate_tracks(Side::Bottom).into_iter().chain(row.gate_tracks(Side::Top));
            for (net, local) in gate_side.chain(row.diffusion_tracks()) {
                tracks.push((row.global_y(local), net));
            }
        }
        tracks.sort();
        for pair in tracks.windows(2) {
            let (a, b) = (pair[0].1, pair[1].1);
            let crossing = |x: &str, y: &str| gate_nets.contains(&x) && x != array.ground && diffusion_nets.contains(&y) && y != array.ground;
            assert!(!crossing(a, b) && !crossing(b, a), "{}: {a} beside {b}", array.name);
        }
    }
}
