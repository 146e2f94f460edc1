use std::path::Path;
use std::time::Instant;

use kunquadsizer::sizer::node::{self, Added, Grid, Node, NodeModel, Resolution};
use kunquadsizer::sizer::table::{Condition, DeviceTable};

const DEVICES: &str = "tech/sky130/devices.toml";

// STAGES OF THE PRESENT SIZING
// Taken from build/sizing/gilbert_mixer.json and build/spice/gilbert_mixer.spice as `make size netlist`
// writes them, with the filter at its typical value, as the study reads them.
struct Stage {
    process: &'static str,
    temp_c: f64,
    vlob: f64,
    drain_v: f64,
    a: f64,
    sa: f64,
    tail_ma: f64,
    lo_gate_vpk: f64,
    load_ohm: f64,
    coupling_pf: f64,
}

const TT: Stage = Stage {
    process: "tt",
    temp_c: 27.0,
    vlob: 1.23585,
    drain_v: 0.926286,
    a: 0.448462,
    sa: 0.229874,
    tail_ma: 0.595694,
    lo_gate_vpk: 0.485734,
    load_ohm: 1466.71,
    coupling_pf: 4.99996,
};

const FF_HOT: Stage = Stage {
    process: "ff",
    temp_c: 125.0,
    vlob: 1.20781,
    drain_v: 0.890325,
    a: 0.470751,
    sa: 0.232641,
    tail_ma: 0.729532,
    lo_gate_vpk: 0.473968,
    load_ohm: 1246.93,
    coupling_pf: 4.4331,
};

fn table() -> DeviceTable {
    DeviceTable::read(Path::new(DEVICES)).unwrap()
}

fn condition(stage: &Stage) -> Condition {
    Condition {
        process: stage.process.into(),
        temp_c: stage.temp_c,
    }
}

fn node_of(table: &DeviceTable, stage: &Stage) -> Node {
    let condition = condition(stage);
    Node {
        quad_length_um: 0.3,
        quad_um: 120.0,
        pair_length_um: 0.15,
        pair_um: 180.0,
        quad_grid: Grid::of(table, &condition, 0.3).unwrap(),
        pair_grid: Grid::of(table, &condition, 0.15).unwrap(),
        vlob: stage.vlob,
        drain_v: stage.drain_v,
        a: stage.a,
        sa: stage.sa,
        tail_a: stage.tail_ma * 1e-3,
        lo_gate_vpk: stage.lo_gate_vpk,
        load_ohm: stage.load_ohm,
        filter_f: 2.17004e-12,
        coupling_f: stage.coupling_pf * 1e-12,
        r_if_load: 50e3,
        c_if_load: 0.5e-12,
        f_lo: 910e6,
        f_rf: [914e6, 915e6],
    }
}

fn ground(femtofarad: f64) -> Added {
    Added {
        ground_f: femtofarad * 1e-15,
        ..Added::default()
    }
}

fn source(femtofarad: f64) -> Added {
    Added {
        source_f: femtofarad * 1e-15,
        ..Added::default()
    }
}

fn loss_db(factor: f64) -> f64 {
    -20.0 * factor.log10()
}

// ZERO AND ORDER

#[test]
fn no_added_capacitance_costs_nothing() {
    let table = table();
    let node = node_of(&table, &TT);
    let lookup = table.corner(condition(&TT));
    assert_eq!(node::factor(&lookup, &node, &Added::default()).unwrap(), 1.0);
    let model = NodeModel::new(&lookup, &node, Resolution::SIZER).unwrap();
    let plain = model.output(&Added::default()).unwrap();
    assert_eq!(plain / plain, 1.0);
}

#[test]
fn loss_grows_with_capacitance_to_vss() {
    let table = table();
    let node = node_of(&table, &TT);
    let lookup = table.corner(condition(&TT));
    let model = NodeModel::new(&lookup, &node, Resolution::SIZER).unwrap();
    let small = model.factor(&ground(50.0)).unwrap();
    let large = model.factor(&ground(100.0)).unwrap();
    assert!(small < 1.0 && large < small, "50 fF gives {small}, 100 fF gives {large}");
    let small = model.factor(&ground(100.0)).unwrap();
    let large = model.factor(&ground(200.0)).unwrap();
    assert!(large < small, "100 fF gives {small}, 200 fF gives {large}");
}

#[test]
fn capacitance_to_the_pair_source_costs_more_than_to_vss() {
    let table = table();
    let node = node_of(&table, &TT);
    let lookup = table.corner(condition(&TT));
    let model = NodeModel::new(&lookup, &node, Resolution::SIZER).unwrap();
    let to_vss = model.factor(&ground(100.0)).unwrap();
    let to_source = model.factor(&source(100.0)).unwrap();
    assert!(to_source < to_vss, "to SA {to_source}, to VSS {to_vss}");
}

// A TO B

#[test]
fn capacitance_to_the_partner_carries_no_charging_current() {
    let table = table();
    let node = node_of(&table, &TT);
    let lookup = table.corner(condition(&TT));
    let model = NodeModel::new(&lookup, &node, Resolution::SIZER).unwrap();
    let partner = Added {
        partner_f: 100e-15,
        ..Added::default()
    };
    let plain = model.cycle(&Added::default()).unwrap();
    let coupled = model.cycle(&partner).unwrap();
    assert_eq!(plain.level, coupled.level);
    assert_eq!(plain.drain, coupled.drain);
    assert!(model.factor(&partner).unwrap() < 1.0);
}

// AGAINST THE STUDY
// The study's model on the same sizing, run on no measured runs (its measured columns then read nan):
//   taskset -c 2,3 python3 benches/studies/common_source.py --model --corners tt,ff_hot --cases vss_100,sa_100
//   tt      100 fF to VSS 0.213 dB, 100 fF to SA 0.522 dB
//   ff_hot  100 fF to VSS 0.169 dB, 100 fF to SA 0.371 dB
// The digits below are the same cases from the study's Model(sizing, schematic, table, limits).gain().
const STUDY: [(&Stage, &str, f64, f64, f64); 4] = [
    (&TT, "tt", 100.0, 0.0, 0.213395),
    (&TT, "tt", 0.0, 100.0, 0.521716),
    (&FF_HOT, "ff_hot", 100.0, 0.0, 0.169333),
    (&FF_HOT, "ff_hot", 0.0, 100.0, 0.370537),
];

#[test]
fn losses_follow_the_study() {
    let table = table();
    for (stage, name, to_vss, to_source, expected) in STUDY {
        let node = node_of(&table, stage);
        let lookup = table.corner(condition(stage));
        let added = Added {
            ground_f: to_vss * 1e-15,
            source_f: to_source * 1e-15,
            partner_f: 0.0,
        };
        let started = Instant::now();
        let loss = loss_db(node::factor(&lookup, &node, &added).unwrap());
        let elapsed = started.elapsed().as_secs_f64() * 1e3;
        let study = loss_db(
            NodeModel::new(&lookup, &node, Resolution::STUDY)
                .unwrap()
                .factor(&added)
                .unwrap(),
        );
        println!(
            "{name} {to_vss} fF to VSS {to_source} fF to SA: study {expected:.4} dB, \
             at the study's resolution {study:.4} dB, at the sizer's {loss:.4} dB ({elapsed:.1} ms)"
        );
        assert!(
            (study / expected - 1.0).abs() < 0.002,
            "{name}: {study} dB at the study's resolution against {expected} dB"
        );
        assert!(
            (loss / expected - 1.0).abs() < 0.03,
            "{name}: {loss} dB against {expected} dB"
        );
    }
}

#[test]
fn sizer_resolution_holds_at_a_larger_lo() {
    let table = table();
    for stage in [&TT, &FF_HOT] {
        let lookup = table.corner(condition(stage));
        let mut node = node_of(&table, stage);
        node.lo_gate_vpk *= 2.0;
        let added = ground(100.0);
        let fine = NodeModel::new(&lookup, &node, Resolution::STUDY)
            .unwrap()
            .factor(&added)
            .unwrap();
        let coarse = node::factor(&lookup, &node, &added).unwrap();
        let (fine, coarse) = (loss_db(fine), loss_db(coarse));
        assert!(
            (coarse / fine - 1.0).abs() < 0.03,
            "{}: {coarse} dB against {fine} dB",
            stage.process
        );
    }
}

// GARBLED INPUTS

#[test]
fn garbled_inputs_are_refused() {
    let table = table();
    let lookup = table.corner(condition(&TT));
    let node = node_of(&table, &TT);
    for added in [
        ground(-10.0),
        source(f64::NAN),
        Added {
            partner_f: f64::INFINITY,
            ..Added::default()
        },
    ] {
        assert!(node::factor(&lookup, &node, &added).is_err(), "{added:?}");
    }
    let mut silent = node_of(&table, &TT);
    silent.lo_gate_vpk = 0.0;
    assert!(node::factor(&lookup, &silent, &ground(100.0)).is_err());
    let mut starved = node_of(&table, &TT);
    starved.tail_a = 1.0;
    assert!(node::factor(&lookup, &starved, &ground(100.0)).is_err());
    let mut coarse = node_of(&table, &TT);
    coarse.quad_grid.vds_v.truncate(1);
    assert!(node::factor(&lookup, &coarse, &ground(100.0)).is_err());
}

