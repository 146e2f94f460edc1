use std::path::Path;

use kunquadsizer::{netlist, sizing};

fn arrays(file: &str) -> kunquadsizer::circuit::Block {
    sizing::read(Path::new(file)).expect("the test case reads")
}

fn subckt_line(text: &str) -> Vec<&str> {
    let line = text.lines().find(|line| line.starts_with(".subckt")).expect("a .subckt line");
    line.split_whitespace().skip(1).collect()
}

fn instances(text: &str) -> Vec<Vec<&str>> {
    text.lines().filter(|line| line.starts_with('X')).map(|line| line.split_whitespace().collect()).collect()
}

#[test]
fn quad_port_order_and_devices() {
    let block = arrays("tests/cases/arrays.json");
    let quad = &block.arrays[0];
    let text = netlist::subcircuit(quad, Path::new("tests/cases/arrays.json"));

    assert_eq!(subckt_line(&text), ["quad_array", "IFP_INT", "IFN_INT", "LOP", "LON", "A", "B", "VSS"]);
    let lines = instances(&text);
    assert_eq!(lines.len(), 4 * 16);
    for (name, drain, gate, source) in
        [("M1", "IFP_INT", "LOP", "A"), ("M2", "IFN_INT", "LON", "A"), ("M3", "IFN_INT", "LOP", "B"), ("M4", "IFP_INT", "LON", "B")]
    {
        let fingers: Vec<_> = lines.iter().filter(|l| l[0].starts_with(&format!("X{name}_"))).collect();
        assert_eq!(fingers.len(), 16, "{name}");
        for finger in fingers {
            assert_eq!(&finger[1..6], [drain, gate, source, "VSS", "sky130_fd_pr__nfet_01v8"], "{name}");
            assert_eq!(&finger[6..], ["W=5", "L=0.15"], "{name}");
        }
    }
}

#[test]
fn transconductor_port_order_and_devices() {
    let block = arrays("tests/cases/arrays.json");
    let pair = &block.arrays[1];
    let text = netlist::subcircuit(pair, Path::new("tests/cases/arrays.json"));

    assert_eq!(subckt_line(&text), ["gm_array", "A", "B", "RF_GP", "RF_GN", "SA", "SB", "VTAIL", "VSS"]);
    let lines = instances(&text);
    assert_eq!(lines.len(), 4 * 12);
    let tails: Vec<_> = lines.iter().filter(|l| l[0].starts_with("XM7_") || l[0].starts_with("XM8_")).collect();
    assert_eq!(tails.len(), 24);
    assert!(tails.iter().all(|l| l[2] == "VTAIL" && l[3] == "VSS" && l[7] == "L=0.5"));
}

#[test]
fn no_multiplier_on_any_instance() {
    let block = arrays("tests/cases/arrays.json");
    for array in &block.arrays {
        let text = netlist::subcircuit(array, Path::new("tests/cases/arrays.json"));
        assert!(instances(&text).iter().all(|l| l.iter().all(|word| !word.to_lowercase().starts_with("m="))));
    }
}

#[test]
fn small_quad_matches_the_typed_netlist() {
    let block = arrays("tests/cases/small_arrays.json");
    let text = netlist::subcircuit(&block.arrays[0], Path::new("tests/cases/small_arrays.json"));
    let typed = std::fs::read_to_string("tests/cases/small_quad_array.spice").unwrap();
    assert_eq!(text, typed);
}
