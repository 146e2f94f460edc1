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
