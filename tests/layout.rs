use std::path::Path;

use kunquadsizer::layout::{self, tiler};
use kunquadsizer::process::sky130::{DIFF, MET1, MET1_LABEL, MET1_PIN, POLY, TAP};
use kunquadsizer::sizing;

#[test]
fn every_port_is_labelled_on_metal() {
    let block = sizing::read(Path::new("tests/cases/arrays.json")).unwrap();
    for array in &block.arrays {
        let cell = layout::array_cell(array);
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
        let plan = tiler::plan(array);
        let cell = layout::array_cell(array);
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
        let cell = layout::array_cell(array);
        let diffusion = cell.on(DIFF).copied().reduce(|a, b| a.union(&b)).unwrap();
        let sides: Vec<_> = cell.on(TAP).copied().collect();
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
        let cell = layout::array_cell(array);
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
