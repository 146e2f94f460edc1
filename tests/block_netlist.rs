use std::path::Path;

use kunquadsizer::netlist::block;

fn written(file: &str) -> String {
    block::subcircuit(Path::new(file)).expect("the block netlist is written")
}

fn instances(text: &str) -> Vec<Vec<&str>> {
    text.lines().filter(|line| line.starts_with('X')).map(|line| line.split_whitespace().collect()).collect()
}

fn variant(edit: impl Fn(&mut serde_json::Value)) -> (tempfile::TempDir, std::path::PathBuf) {
    let mut value: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string("tests/cases/block_sizing.json").unwrap()).unwrap();
    edit(&mut value);
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("sizing.json");
    std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
    (folder, path)
}

#[test]
fn ports_in_symbol_order() {
    let text = written("tests/cases/block_sizing.json");
    let line = text.lines().find(|line| line.starts_with(".subckt")).unwrap();
    assert_eq!(
        line.split_whitespace().collect::<Vec<_>>(),
        [".subckt", "gilbert_mixer", "VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IFP_INT", "IFN_INT"]
    );
}

#[test]
fn quad_gates_meet_the_coupled_lo_nets() {
    let text = written("tests/cases/block_sizing.json");
    let lines = instances(&text);
    let find = |name: &str| lines.iter().find(|l| l[0] == name).unwrap_or_else(|| panic!("{name}")).clone();
    assert_eq!(&find("XM1")[1..5], ["IFP_INT", "LO_GP", "A", "VSS"]);
    assert_eq!(&find("XM2")[1..5], ["IFN_INT", "LO_GN", "A", "VSS"]);
    assert_eq!(&find("XM3")[1..5], ["IFN_INT", "LO_GP", "B", "VSS"]);
    assert_eq!(&find("XM4")[1..5], ["IFP_INT", "LO_GN", "B", "VSS"]);
    assert_eq!(&find("XM5")[1..5], ["A", "RF_GP", "SA", "VSS"]);
    // six units of 5 um fingers: twelve fingers, 60 um in all
    assert_eq!(&find("XM1")[6..9], ["W=60", "L=0.15", "nf=12"]);
    assert_eq!(&find("XM7")[6..9], ["W=120", "L=0.5", "nf=12"]);
}

#[test]
fn matched_devices_carry_the_drawn_junctions() {
    let text = written("tests/cases/block_sizing.json");
    let lines = instances(&text);
    let find = |name: &str| lines.iter().find(|l| l[0] == name).unwrap_or_else(|| panic!("{name}")).clone();
    // A 5 um column holds 1.4 um2 and 10.56 um, shared by the gates on either side. M1 owns its
    // six drain columns, and its twelve source sides take eight columns, because each quad row
    // starts and ends its A island with M1.
    assert_eq!(&find("XM1")[9..], ["ad=8.4", "as=11.2", "pd=63.36", "ps=84.48"]);
    assert_eq!(&find("XM2")[9..], ["ad=8.4", "as=8.4", "pd=63.36", "ps=63.36"]);
    // The tails share every column, each of 2.8 um2 and 20.56 um at 10 um.
    assert_eq!(&find("XM7")[9..], ["ad=16.8", "as=16.8", "pd=123.36", "ps=123.36"]);
    // The bias devices are not drawn by the tiler.
    assert_eq!(find("XMREF").len(), 9);
}

#[test]
fn an_array_that_cannot_be_drawn_fails() {
    let (_folder, path) = variant(|value| {
        for device in value["arrays"][0]["devices"].as_array_mut().unwrap() {
            device["finger_width_um"] = 1.0.into();
        }
    });
    let error = block::subcircuit(&path).unwrap_err();
    assert!(error.contains("cannot hold 4 source and drain tracks"), "{error}");
}

#[test]
fn stripes_are_instances_and_no_multiplier_is_used() {
    let text = written("tests/cases/block_sizing.json");
    let lines = instances(&text);
    let loads: Vec<_> = lines.iter().filter(|l| l[0].starts_with("XRL_P_")).collect();
    assert_eq!(loads.len(), 6);
    assert!(loads.iter().all(|l| l[1..5] == ["VDD", "IFP_INT", "VSS", "sky130_fd_pr__res_xhigh_po_5p73"] && l[5] == "l=18.07"));
    let degeneration: Vec<_> = lines.iter().filter(|l| l[0].starts_with("XR_DEG")).collect();
    assert_eq!(degeneration.len(), 2);
    assert!(degeneration.iter().all(|l| l[4] == "sky130_fd_pr__res_xhigh_po" && l[5] == "w=50"));
    assert!(lines.iter().all(|l| l.iter().all(|word| !word.to_lowercase().starts_with("m=") && !word.to_lowercase().starts_with("mult="))));
}

#[test]
fn a_port_on_no_device_fails() {
    let (_folder, path) = variant(|value| {
        let devices = value["devices"].as_array_mut().unwrap();
        devices.retain(|device| device["name"] != "C_IFP");
    });
    let error = block::subcircuit(&path).unwrap_err();
    assert!(error.contains("port IFP is on no device"), "{error}");
}

#[test]
fn a_name_used_twice_fails() {
    let (_folder, path) = variant(|value| {
        let devices = value["devices"].as_array_mut().unwrap();
        let copy = devices[3].clone();
        devices.push(copy);
    });
    let error = block::subcircuit(&path).unwrap_err();
    assert!(error.contains("is named twice"), "{error}");
}

#[test]
fn an_unknown_kind_or_a_missing_size_fails() {
    let (_folder, path) = variant(|value| value["devices"][0]["kind"] = "inductor".into());
    assert!(block::subcircuit(&path).unwrap_err().contains("devices[0]"));
    let (_folder, path) = variant(|value| value["devices"][0]["stripes"] = 0.into());
    assert!(block::subcircuit(&path).unwrap_err().contains("RL_P has no size"));
    let (_folder, path) = variant(|value| {
        value["devices"][1].as_object_mut().unwrap().remove("length_um");
    });
    assert!(block::subcircuit(&path).unwrap_err().contains("length_um"));
}

#[test]
fn block_nets_must_name_ports() {
    let (_folder, path) = variant(|value| value["arrays"][0]["block_nets"]["LOX"] = "LO_GP".into());
    assert!(block::subcircuit(&path).unwrap_err().contains("block_nets names LOX"));
}
