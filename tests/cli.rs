use std::path::{Path, PathBuf};
use std::process::Command;

use serde_json::Value;

fn run(command: &str, sizing: &Path, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_kunquadsizer"))
        .args([command, sizing.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// The base case with one change, written to a temporary folder
fn variant(folder: &Path, change: impl Fn(&mut Value)) -> PathBuf {
    let mut doc: Value = serde_json::from_str(&std::fs::read_to_string("tests/cases/arrays.json").unwrap()).unwrap();
    change(&mut doc);
    let path = folder.join("sizing.json");
    std::fs::write(&path, serde_json::to_string_pretty(&doc).unwrap()).unwrap();
    path
}

fn refused(sizing: &Path, folder: &Path, words: &[&str]) {
    for command in ["netlist", "layout"] {
        let out = folder.join(format!("{command}_views"));
        let (ok, message) = run(command, sizing, &out);
        assert!(!ok, "{command} accepted {}", sizing.display());
        assert!(message.contains(&sizing.display().to_string()), "{command}: {message}");
        for word in words {
            assert!(message.contains(word), "{command}: {message:?} lacks {word:?}");
        }
        assert!(!out.exists(), "{command} wrote views for a refused sizing file");
    }
}

#[test]
fn both_views_are_written() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = Path::new("tests/cases/arrays.json");
    assert!(run("netlist", sizing, &folder.path().join("spice")).0);
    assert!(run("layout", sizing, &folder.path().join("gds")).0);
    for name in ["spice/quad_array.spice", "spice/gm_array.spice", "gds/quad_array.gds", "gds/gm_array.gds"] {
        assert!(folder.path().join(name).is_file(), "{name}");
    }
}

#[test]
fn missing_file() {
    let folder = tempfile::tempdir().unwrap();
    refused(&folder.path().join("absent.json"), folder.path(), &["cannot read"]);
}

#[test]
fn garbled_file() {
    let folder = tempfile::tempdir().unwrap();
    refused(Path::new("tests/cases/garbled_sizing.json"), folder.path(), &["EOF"]);
}

#[test]
fn odd_unit_count() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["arrays"][0]["devices"][2]["units"] = 7.into());
    refused(&sizing, folder.path(), &["arrays[0].devices[2].units", "odd"]);
}

#[test]
fn missing_key() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| {
        doc["arrays"][1]["devices"][3].as_object_mut().unwrap().remove("length_um");
    });
    refused(&sizing, folder.path(), &["arrays[1].devices[3]", "length_um"]);
}

#[test]
fn unmatched_partner() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["arrays"][1]["devices"][1]["units"] = 8.into());
    refused(&sizing, folder.path(), &["arrays[1].devices[1].units", "M6"]);
}

#[test]
fn unknown_kit() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["kit"] = "nokit".into());
    refused(&sizing, folder.path(), &["kit", "nokit"]);
}

#[test]
fn unknown_model() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["arrays"][0]["devices"][0]["model"] = "nokit_fd_pr__nfet_01v8".into());
    refused(&sizing, folder.path(), &["arrays[0].devices[0].model", "nokit_fd_pr__nfet_01v8"]);
}

#[test]
fn unused_port() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["arrays"][0]["ports"].as_array_mut().unwrap().push("SPARE".into()));
    refused(&sizing, folder.path(), &["arrays[0].ports[7]", "SPARE"]);
}

#[test]
fn longest_length_is_read() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| {
        for index in [2, 3] {
            doc["arrays"][1]["devices"][index]["length_um"] = 20.0.into();
        }
    });
    for command in ["netlist", "layout"] {
        let (ok, message) = run(command, &sizing, &folder.path().join(command));
        assert!(ok, "{command}: {message}");
    }
    let text = std::fs::read_to_string(folder.path().join("netlist/gm_array.spice")).unwrap();
    for nodes in ["XM7_0 SA VTAIL", "XM8_5 SB VTAIL"] {
        let finger = format!("{nodes} VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20");
        assert!(text.lines().any(|line| line == finger), "{finger:?} not in {text}");
    }
    assert!(folder.path().join("layout/gm_array.gds").is_file());
}

#[test]
fn length_past_the_longest_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| {
        for index in [2, 3] {
            doc["arrays"][1]["devices"][index]["length_um"] = 20.005.into();
        }
    });
    refused(&sizing, folder.path(), &["arrays[1].devices[2].length_um", "20.005 um is outside 0.15 to 20 um"]);
}

#[test]
fn state_without_a_device_current() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| {
        doc["arrays"][0]["dc_states"][1]["currents_ma"].as_object_mut().unwrap().remove("M4");
    });
    refused(&sizing, folder.path(), &["arrays[0].dc_states[1].currents_ma", "no current for M4"]);
}

#[test]
fn state_with_a_negative_or_unknown_current() {
    let folder = tempfile::tempdir().unwrap();
    let sizing = variant(folder.path(), |doc| doc["arrays"][1]["dc_states"][0]["currents_ma"]["M6"] = (-0.1).into());
    refused(&sizing, folder.path(), &["arrays[1].dc_states[0].currents_ma.M6", "-0.1 mA"]);
    let sizing = variant(folder.path(), |doc| doc["arrays"][1]["dc_states"][0]["currents_ma"]["M9"] = 1.0.into());
    refused(&sizing, folder.path(), &["arrays[1].dc_states[0].currents_ma.M9", "not a device"]);
}
