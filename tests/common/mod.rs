use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use kunquadsizer::sizer::bias::Widths;
use kunquadsizer::sizer::error::SizerError;
use kunquadsizer::sizer::table::Curve;

/// Every device at 0.8 V of Vgs and gm/Id 10, whatever its bias
pub fn flat_curve() -> Result<Curve, SizerError> {
    let flat = |value: f64| vec![value; 3];
    Curve::new(
        "flat",
        vec![0.1, 1.0, 100.0],
        [
            flat(10.0),
            flat(20.0),
            flat(0.8),
            flat(0.1),
            flat(0.7),
            flat(0.25),
        ],
    )
    .map_err(SizerError::model)
}

/// Device widths of the bias solver's tests, in um
pub fn widths() -> Widths {
    Widths {
        pair_um: 100.0,
        pair_length_um: 0.15,
        quad_um: 50.0,
        quad_length_um: 0.15,
        tail_um: 60.0,
        tail_length_um: 0.5,
        reference_um: 10.0,
        cascode_um: 20.0,
        rf_replica_um: 10.0,
        lo_replica_um: 10.0,
    }
}

/// `kunquadsizer size` of a design file into a folder
pub fn run_size(design: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_kunquadsizer"))
        .args([
            "size",
            design.to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ])
        .output()
        .unwrap()
}

/// A copy of the design file with text replaced, each replacement found exactly once
pub fn design_copy(folder: &Path, changes: &[(&str, &str)]) -> PathBuf {
    let mut text = std::fs::read_to_string("designs/gilbert_mixer.toml").unwrap();
    for (old, new) in changes {
        assert_eq!(text.matches(old).count(), 1, "{old:?} in the design file");
        text = text.replace(old, new);
    }
    let path = folder.join("gilbert_mixer.toml");
    std::fs::write(&path, text).unwrap();
    path
}
