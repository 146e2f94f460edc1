mod common;

use std::f64::consts::{PI, SQRT_2};
use std::path::{Path, PathBuf};
use std::process::Command;

use serde_json::Value;

use common::design_copy;
use kunquadsizer::sizer::bias::{self, Branches, Start};
use kunquadsizer::sizer::error::SizerError;
use kunquadsizer::sizer::formulas::{self, ResistorModel};
use kunquadsizer::sizer::report::worst;
use kunquadsizer::sizer::table::{
    Condition, Curve, DeviceTable, Lookup, Passive, Resistor, Spread,
};

const DESIGN: &str = "designs/gilbert_mixer.toml";
const LIMITS: &str = "signoff/gilbert_mixer.limits.toml";
const DEVICES: &str = "tech/sky130/devices.toml";
const TAIL_UNITS: &str = "\nunits = 14 ";

fn close(value: f64, expected: f64, tolerance: f64) {
    assert!(
        ((value - expected) / expected).abs() < tolerance,
        "{value} is not {expected}"
    );
}

fn size(design: &Path, out: &Path) -> (bool, String, String) {
    let output = common::run_size(design, out);
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// A copy of a file with text replaced, each replacement found at least once
fn file_copy(source: &str, folder: &Path, name: &str, changes: &[(&str, &str)]) -> PathBuf {
    let mut text = std::fs::read_to_string(source).unwrap();
    for (old, new) in changes {
        assert!(text.contains(old), "{old:?} in {source}");
        text = text.replace(old, new);
    }
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn limits_key(path: &Path) -> String {
    format!("limits = \"{}\"", path.display())
}

fn sized(design: &Path, folder: &Path) -> Value {
    let out = folder.join("sizing");
    let (ok, _, stderr) = size(design, &out);
    assert!(ok, "{stderr}");
    serde_json::from_str(&std::fs::read_to_string(out.join("gilbert_mixer.json")).unwrap()).unwrap()
}

fn refused(design: &Path, folder: &Path, words: &[&str]) -> String {
    let out = folder.join("sizing");
    std::fs::create_dir_all(&out).unwrap();
    let target = out.join("gilbert_mixer.json");
    std::fs::write(&target, "{}").unwrap();
    let (ok, _, stderr) = size(design, &out);
    assert!(!ok, "sized {}", design.display());
    for word in words {
        assert!(stderr.contains(word), "{stderr:?} lacks {word:?}");
    }
    assert!(!target.exists(), "a refused design left a sizing file");
    stderr
}

fn tt_corner(document: &Value) -> &Value {
    document["corners"]
        .as_array()
        .unwrap()
        .iter()
        .find(|corner| corner["name"] == "tt")
        .unwrap()
}

// HAND CALCULATIONS

#[test]
fn gain_on_stated_figures() {
    // (2/pi) 10 mS 1 kohm 0.9 0.8 0.5
    close(
        formulas::conversion_gain(0.01, 1000.0, 0.9, &[0.8, 0.5]),
        2.0 / PI * 10.0 * 0.36,
        1e-12,
    );
    close(2.0 / PI * 10.0 * 0.36, 2.291831181, 1e-9);
    close(formulas::degeneration_factor(0.02, 10.0), 1.0 / 1.1, 1e-12);
    close(formulas::divider(2e-12, 0.5e-12), 0.8, 1e-12);
    // w C / gs = 1 at 1 GHz
    close(
        formulas::node_factor(1e9, 1e-12, 2.0 * PI * 1e-3, 0.0),
        1.0 / SQRT_2,
        1e-12,
    );
    // the pair's gds equal to the quad's source conductance takes half
    close(formulas::node_factor(1e9, 0.0, 1e-2, 1e-2), 0.5, 1e-12);
    // both: |1 / (2 + j)|
    close(
        formulas::node_factor(1e9, 1e-12, 2.0 * PI * 1e-3, 2.0 * PI * 1e-3),
        1.0 / 5f64.sqrt(),
        1e-12,
    );
    close(formulas::decibels(10.0), 20.0, 1e-12);
    close(formulas::tone_vpk_diff(-30.0), 0.01, 1e-12);
}

#[test]
fn if_coupling_on_stated_figures() {
    // 5 pF into 50 kohm || 0.5 pF at 4 MHz, worked out with complex numbers
    let w = 2.0 * PI * 4e6;
    let (r, c, cc) = (50e3, 0.5e-12, 5e-12);
    let d = 1.0 + (w * r * c).powi(2);
    let (re, im) = (r / d, -w * r * r * c / d);
    let expected = re.hypot(im) / re.hypot(im - 1.0 / (w * cc));
    close(formulas::coupling(4e6, cc, r, c), expected, 1e-12);
    close(expected, 0.89972, 1e-4);

    // 2 R_L || C_F: 2 kohm against its own pole frequency
    let pole_hz = 1.0 / (2.0 * PI * 2000.0 * 3e-12);
    close(
        formulas::filter_impedance_ohm(pole_hz, 1000.0, 3e-12),
        2000.0 / SQRT_2,
        1e-12,
    );
}

#[test]
fn if_load_on_stated_figures() {
    // a quad conductance of 1 / R_L halves the load
    close(formulas::if_load_factor(4e6, 1000.0, 0.0, 1e-3, None), 0.5, 1e-12);
    // 2 C_F at its own pole with R_L
    let pole_hz = 1.0 / (2.0 * PI * 1000.0 * 2.0 * 3e-12);
    close(formulas::if_load_factor(pole_hz, 1000.0, 3e-12, 0.0, None), 1.0 / SQRT_2, 1e-12);
    // a port of R_L behind a coupling capacitor too large to count halves it too
    close(
        formulas::if_load_factor(4e6, 1000.0, 0.0, 0.0, Some((1.0, 1000.0, 0.0))),
        0.5,
        1e-9,
    );
    // the port at 4 MHz, worked out with complex numbers: 5 pF into 50 kohm || 0.5 pF beside 1 kohm
    let w = 2.0 * PI * 4e6;
    let (r, c, cc) = (50e3, 0.5e-12, 5e-12);
    let d = 1.0 + (w * r * c).powi(2);
    let (re, im) = (r / d, -w * r * r * c / d - 1.0 / (w * cc));
    let (g, b) = (re / (re * re + im * im), -im / (re * re + im * im));
    let expected = 1.0 / (1000.0 * (1e-3 + g).hypot(b));
    close(formulas::if_load_factor(4e6, 1000.0, 0.0, 0.0, Some((cc, r, c))), expected, 1e-12);
    assert!(expected < 1.0 && expected > 0.97, "{expected}");
}

#[test]
fn quad_output_conductance_by_hand() {
    // constant gm/Id k and gm/gds r: gm1 gm2 / (gm1 + gm2) = k I1 I2 / I, and the quad's conductance on
    // the IF current difference is (4 / r) gm1 gm2 / (gm1 + gm2) = (k I / r) / cosh^2(k A_g sin(theta) / 2)
    let (k, r) = (20.0, 10.0);
    let density: Vec<f64> = (0..30).map(|step| 0.1 * 1.25f64.powi(step)).collect();
    let vgs: Vec<f64> = density.iter().map(|rho| 0.5 + (rho / 0.1).ln() / k).collect();
    let other = vec![1.0; 30];
    let curve = Curve::new(
        "exponential",
        density,
        [vec![k; 30], vec![r; 30], vgs, other.clone(), other.clone(), other],
    )
    .unwrap();
    let (tail_ua, lo) = (20.0, 0.3);
    let steps = 20000;
    let mean: f64 = (0..steps)
        .map(|step| {
            let theta = 2.0 * PI * (step as f64 + 0.5) / steps as f64;
            1.0 / (k * lo * theta.sin() / 2.0).cosh().powi(2)
        })
        .sum::<f64>()
        / steps as f64;
    let quad = formulas::commutation(&curve, 10.0, tail_ua, lo).unwrap();
    // the conductance counts gds in the source node too, a share 1 / (1 + 1 / r) of the hand figure
    close(quad.output_s, k * tail_ua * 1e-6 / r * mean, 2e-3);
    // the source conductance is gm1 + gm2 + gds1 + gds2 = k I (1 + 1 / r) at every phase
    close(quad.source_s, k * tail_ua * 1e-6 * (1.0 + 1.0 / r), 1e-9);

    // a larger LO shortens the commutation, so the conductance falls
    let wider = formulas::commutation(&curve, 10.0, tail_ua, 2.0 * lo).unwrap();
    assert!(wider.output_s < 0.6 * quad.output_s, "{} against {}", wider.output_s, quad.output_s);
}

#[test]
fn steering_efficiency_by_hand() {
    // constant gm/Id k: the pair is exponential, the RF share is logistic, and 2 share - 1 is
    // tanh(k A_g sin(theta) / 2); for a small LO its fundamental is k A_g / 2, so eta = pi k A_g / 8
    let k = 20.0;
    let density: Vec<f64> = (0..30).map(|step| 0.1 * 1.25f64.powi(step)).collect();
    let vgs: Vec<f64> = density.iter().map(|rho| 0.5 + (rho / 0.1).ln() / k).collect();
    let flat = vec![k; 30];
    let other = vec![1.0; 30];
    let curve = Curve::new(
        "exponential",
        density.clone(),
        [flat, other.clone(), vgs, other.clone(), other.clone(), other],
    )
    .unwrap();
    close(formulas::commutation(&curve, 10.0, 20.0, 0.002).unwrap().steering, PI * k * 0.002 / 8.0, 1e-3);

    // a large LO against the same fundamental worked by quadrature
    let lo = 0.5;
    let steps = 20000;
    let quadrature: f64 = (0..steps)
        .map(|step| {
            let theta = 2.0 * PI * (step as f64 + 0.5) / steps as f64;
            (k * lo * theta.sin() / 2.0).tanh() * theta.sin()
        })
        .sum::<f64>()
        * 2.0
        / steps as f64;
    close(formulas::commutation(&curve, 10.0, 20.0, lo).unwrap().steering, quadrature / (4.0 / PI), 1e-3);

    assert!(formulas::commutation(&curve, 10.0, 20.0, 0.0).is_err());
    assert!(formulas::commutation(&curve, 0.0, 20.0, 0.5).is_err());
    // a tail current beyond the table's top density leaves the table
    assert!(formulas::commutation(&curve, 10.0, 1e6, 0.5).is_err());
}

#[test]
fn saturation_capacitances() {
    // 2/3 6 fF/um2 1.5 um2 + 0.25 fF/um 10 um
    close(formulas::gate_source_ff(6.0, 0.25, 10.0, 0.15), 8.5, 1e-12);
    close(formulas::gate_drain_ff(0.25, 10.0), 2.5, 1e-12);
}

#[test]
fn offset_terms() {
    close(formulas::sum_in_power(&[3.0, 4.0, 0.0]), 5.0, 1e-12);
    close(formulas::sum_in_power(&[4.0, 3.0]), 5.0, 1e-12);
    close(
        formulas::load_offset_v(0.8, 0.002),
        0.8 * SQRT_2 * 0.002,
        1e-12,
    );
    close(
        formulas::quad_offset_gain(1e-3, 1000.0, 0.5),
        4.0 / PI,
        1e-12,
    );
    close(formulas::quad_offset_v(4.0 / PI, 1e-3), 8e-3 / PI, 1e-12);
    close(
        formulas::lo_feedthrough_v(0.1, 1e-3, 100.0),
        4.0 / PI * 0.1 * 0.5e-3 * 100.0,
        1e-12,
    );
}

#[test]
fn worst_corner_in_both_orders() {
    let ascending = [1.0, 2.0];
    let descending = [2.0, 1.0];
    for values in [&ascending, &descending] {
        assert_eq!(worst(values, |v| *v, true).1, 1.0);
        assert_eq!(worst(values, |v| *v, false).1, 2.0);
    }
    let named = [("ff_hot", 9.5), ("tt", 12.0)];
    assert_eq!(worst(&named, |c| c.1, true).0 .0, "ff_hot");
    let named = [("tt", 12.0), ("ff_hot", 9.5)];
    assert_eq!(worst(&named, |c| c.1, true).0 .0, "ff_hot");
}

// RESISTORS AND SUPPLY CURRENT

fn resistor_section() -> Resistor {
    Resistor {
        model: "sky130_fd_pr__res_xhigh_po_5p73".into(),
        width_um: 5.73,
        sheet_ohm_per_sq: Spread {
            typical: 2000.0,
            low: 1700.0,
            high: 2300.0,
        },
        head_ohm: Spread {
            typical: 50.0,
            low: 45.0,
            high: 55.0,
        },
        length_offset_um: 0.0,
        mismatch_pct_um_mc: 4.5,
        tc1_per_k: Spread {
            typical: -0.00247,
            low: -0.00232,
            high: -0.00262,
        },
        tc2_per_k2: 2.7e-6,
        tnom_c: 25.0,
    }
}

#[test]
fn resistor_with_the_card_coefficient() {
    let section = resistor_section();
    let model = ResistorModel { section: &section };
    // 28.65 um of 5.73 um body is 5 squares, 10 kohm, and at 125 C the body takes 1 - 0.247 + 0.027
    close(
        model.stripe_ohm(5.73, 28.65, Passive::Typical, None),
        10050.0,
        1e-12,
    );
    close(
        model.stripe_ohm(5.73, 28.65, Passive::Typical, Some(125.0)),
        7850.0,
        1e-12,
    );
    close(
        model.stripe_ohm(5.73, 28.65, Passive::Low, Some(125.0)),
        8500.0 * (1.0 - 0.232 + 0.027) + 45.0,
        1e-12,
    );
    close(
        model.stripe_ohm(5.73, 28.65, Passive::Typical, Some(-40.0)),
        10000.0 * (1.0 + 0.247 * 0.65 + 2.7e-6 * 4225.0) + 50.0,
        1e-12,
    );
    // the card's widths: body over w - 0.056, heads over w - 0.056 + 1.41
    let body = 2000.0 / 5.73 * (5.73 - 0.056) / (1.41 - 0.056);
    close(model.body_ohm_per_um(1.41, Passive::Typical), body, 1e-12);
    close(
        model.head_ohm(1.41, Passive::Typical),
        50.0 * (5.73 - 0.056 + 1.41) / (1.41 - 0.056 + 1.41),
        1e-12,
    );
    let length = model.length_for(20e3, 1.41).unwrap();
    close(
        model.stripe_ohm(1.41, length, Passive::Typical, None),
        20e3,
        1e-12,
    );
    assert!(model.length_for(40.0, 5.73).is_err());
}

/// Every device at 0.8 V of Vgs and gm/Id 10, whatever its bias
struct Flat;

impl Lookup for Flat {
    fn curve(&self, _length_um: f64, _vsb_v: f64, _vds_v: f64) -> Result<Curve, SizerError> {
        common::flat_curve()
    }
}

#[test]
fn supply_current_at_125_c_by_hand() {
    let section = resistor_section();
    let model = ResistorModel { section: &section };
    let widths = common::widths();
    let branches = |temp: Option<f64>| {
        let ohm = |length: f64| model.stripe_ohm(5.73, length, Passive::Typical, temp);
        Branches {
            load: 1000.0,
            reference: ohm(28.65),
            rf_top: ohm(57.3),
            rf_bottom: ohm(14.325),
            lo_top: ohm(57.3),
            lo_bottom: ohm(14.325),
        }
    };
    let start = Start {
        tail_drain_v: 0.28,
        node_a_v: 0.55,
    };

    // 1 V across each branch; six tails' worth of reference in each of two tails
    let heated = bias::solve(&Flat, &widths, &branches(Some(125.0)), 1.8, start).unwrap();
    close(heated.reference_a, 1.0 / 7850.0, 1e-9);
    close(heated.tail_a, 6.0 / 7850.0, 1e-9);
    close(heated.rf_replica_a, 1.0 / (15650.0 + 3950.0), 1e-9);
    close(heated.supply_a, 13.0 / 7850.0 + 2.0 / 19600.0, 1e-9);
    close(heated.supply_a * 1e3, 1.758092, 1e-6);

    let plain = bias::solve(&Flat, &widths, &branches(None), 1.8, start).unwrap();
    close(plain.supply_a, 13.0 / 10050.0 + 2.0 / 25100.0, 1e-9);
    close(plain.supply_a * 1e3, 1.373213, 1e-6);
    close(plain.nd, plain.vrfb - 0.8, 1e-9);
    close(plain.if_int, 1.8 - plain.tail_a * 1000.0, 1e-12);
}

// LOOKUPS

fn table() -> DeviceTable {
    DeviceTable::read(Path::new(DEVICES)).unwrap()
}

fn tt() -> Condition {
    Condition {
        process: "tt".into(),
        temp_c: 27.0,
    }
}

#[test]
fn lookup_between_table_points() {
    let table = table();
    let corner = table.corner(tt());
    let curve = corner.curve(0.15, 0.0, 0.2).unwrap();
    // halfway in log density between the first two points, 0.1 and 0.123899 uA/um
    let middle = (0.1f64 * 0.123899).sqrt();
    close(
        curve.at(middle).unwrap().gm_over_id,
        (22.9151 + 22.7192) / 2.0,
        1e-9,
    );
    close(curve.at(0.1).unwrap().vgs_v, 0.55881, 1e-9);
    // halfway in vsb between 0 and 0.3 V
    let between = corner.curve(0.15, 0.15, 0.2).unwrap();
    close(
        between.at(0.1).unwrap().gm_over_id,
        (22.9151 + 23.9655) / 2.0,
        1e-9,
    );
    // halfway in vds between 0.4 and 0.5 V, where gm/gds still moves
    let low = corner.curve(0.15, 0.0, 0.4).unwrap().at(3.0).unwrap().gm_over_gds;
    let high = corner.curve(0.15, 0.0, 0.5).unwrap().at(3.0).unwrap().gm_over_gds;
    assert!(high > 1.05 * low, "{low} {high}");
    close(
        corner.curve(0.15, 0.0, 0.45).unwrap().at(3.0).unwrap().gm_over_gds,
        (low + high) / 2.0,
        1e-9,
    );
    // above the top vds the top point is taken
    assert_eq!(
        corner.curve(0.15, 0.0, 0.9).unwrap().at(0.1).unwrap(),
        corner.curve(0.15, 0.0, 0.8).unwrap().at(0.1).unwrap()
    );
    // the inverse lookup returns to its density
    let density = curve
        .density_at_gm_over_id(curve.at(3.0).unwrap().gm_over_id)
        .unwrap();
    close(density, 3.0, 1e-9);
}

#[test]
fn lookup_outside_the_table_is_an_error() {
    let table = table();
    let corner = table.corner(tt());
    let curve = corner.curve(0.15, 0.0, 0.2).unwrap();
    for density in [0.099, 50.1, f64::NAN] {
        let error = curve.at(density).unwrap_err().to_string();
        assert!(
            error.contains("outside") && error.contains("L 0.15"),
            "{error}"
        );
    }
    assert!(curve.at(50.0).is_ok());
    assert!(curve
        .density_at_gm_over_id(25.0)
        .unwrap_err()
        .to_string()
        .contains("gm/Id 25"));
    assert!(curve
        .density_at_gm_over_id(5.0)
        .unwrap_err()
        .to_string()
        .contains("outside"));
    assert!(corner
        .curve(0.15, 0.71, 0.3)
        .unwrap_err()
        .to_string()
        .contains("vsb"));
    assert!(corner
        .curve(0.15, -0.01, 0.3)
        .unwrap_err()
        .to_string()
        .contains("vsb"));
    assert!(corner
        .curve(0.15, 0.0, 0.17)
        .unwrap_err()
        .to_string()
        .contains("below"));
    assert!(corner
        .curve(0.2, 0.0, 0.3)
        .unwrap_err()
        .to_string()
        .contains("no length"));
    let warm = table.corner(Condition {
        process: "tt".into(),
        temp_c: 60.0,
    });
    assert!(warm
        .curve(0.15, 0.0, 0.3)
        .unwrap_err()
        .to_string()
        .contains("no tt corner at 60 C"));
}

#[test]
fn threshold_coefficient_of_the_nearest_geometry() {
    let table = table();
    // 4.63603 mV of pair sigma at W 10 L 0.15, taken to a single device
    let (coefficient, geometry) = table.threshold_coefficient(5.0, 0.15);
    assert_eq!(geometry, [10.0, 0.15]);
    close(coefficient, 4.63603 * 1.5f64.sqrt() / SQRT_2, 1e-9);
    assert_eq!(table.threshold_coefficient(1.5, 0.15).1, [1.0, 0.15]);
    assert_eq!(table.threshold_coefficient(10.0, 0.5).1, [4.0, 0.5]);

    // the same choice with the geometries listed the other way round
    let mut reversed = table.clone();
    reversed.nfet_01v8.mc_geometries.reverse();
    reversed.nfet_01v8.mc_sigma_mv.reverse();
    for (width, length) in [(5.0, 0.15), (1.5, 0.15), (10.0, 0.5), (30.0, 2.0)] {
        assert_eq!(
            table.threshold_coefficient(width, length),
            reversed.threshold_coefficient(width, length)
        );
    }
}

// THE REAL RUN

#[test]
fn the_design_is_sized_and_netlisted() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("sizing");
    let (ok, stdout, stderr) = size(Path::new(DESIGN), &out);
    assert!(ok, "{stderr}");
    assert!(
        stdout.contains("gain_db") && stdout.contains("wrote"),
        "{stdout}"
    );
    let path = out.join("gilbert_mixer.json");
    let document: Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();

    let mut keys: Vec<&str> = document
        .as_object()
        .unwrap()
        .keys()
        .map(|key| key.as_str())
        .collect();
    keys.sort();
    assert_eq!(
        keys,
        [
            "arrays",
            "bias",
            "block",
            "corners",
            "devices",
            "generator",
            "inputs",
            "kit",
            "passives",
            "predictions",
            "rows",
            "targets"
        ]
    );
    assert_eq!(document["generator"], format!("kunquadsizer size {DESIGN}"));
    assert_eq!(document["arrays"][0]["block_nets"]["LOP"], "LO_GP");
    assert_eq!(document["devices"].as_array().unwrap().len(), 24);
    let names = [
        "tt",
        "ss_cold",
        "ss_hot",
        "ff_cold",
        "ff_hot",
        "ff_hot_1v89",
    ];
    let corners: Vec<&str> = document["corners"]
        .as_array()
        .unwrap()
        .iter()
        .map(|c| c["name"].as_str().unwrap())
        .collect();
    assert_eq!(corners, names);
    let iip3 = document["rows"]
        .as_array()
        .unwrap()
        .iter()
        .find(|row| row["name"] == "iip3_dbm")
        .unwrap();
    assert!(iip3["predicted"].is_null() && iip3["reason"].is_string());

    let spice = folder.path().join("spice");
    let netlist = Command::new(env!("CARGO_BIN_EXE_kunquadsizer"))
        .args([
            "netlist",
            path.to_str().unwrap(),
            "--out",
            spice.to_str().unwrap(),
        ])
        .output()
        .unwrap();
    assert!(
        netlist.status.success(),
        "{}",
        String::from_utf8_lossy(&netlist.stderr)
    );
    assert!(spice.join("quad_array.spice").is_file() && spice.join("gm_array.spice").is_file());
}

// IMPOSSIBLE SPECIFICATIONS

#[test]
fn a_gain_no_size_meets_is_refused() {
    // the best figure named is the design's own gain with its drawn arrays at its worst corner
    let folder = tempfile::tempdir().unwrap();
    let document = sized(&design_copy(folder.path(), &[]), folder.path());
    let worst = document["corners"]
        .as_array()
        .unwrap()
        .iter()
        .flat_map(|corner| [corner["gain_drawn_db"].as_f64().unwrap(), corner["gain_drawn_with_card_coefficient_db"].as_f64().unwrap()])
        .fold(f64::INFINITY, f64::min);
    let best = format!("(best {worst:.2} dB");

    let folder = tempfile::tempdir().unwrap();
    let limits = file_copy(LIMITS, folder.path(), "limits.toml", &[("name = \"gain_db\"\nabout = \"voltage conversion gain, RF diff to IF diff\"\nfigure = \"conversion.gain_db\"\nmin = 10", "name = \"gain_db\"\nabout = \"voltage conversion gain, RF diff to IF diff\"\nfigure = \"conversion.gain_db\"\nmin = 30")]);
    let design = design_copy(
        folder.path(),
        &[(
            "limits = \"signoff/gilbert_mixer.limits.toml\"",
            &limits_key(&limits),
        )],
    );
    let message = refused(
        &design,
        folder.path(),
        &[
            "kunquadsizer: error: gain_db: ",
            "ff_hot",
            &best,
            "needs at least 30.5 dB)",
        ],
    );
    assert!(!message.contains("panicked"), "{message}");
}

#[test]
fn offset_limits_of_the_loads_and_the_quad() {
    // six stripes of load meet the budget and five do not
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("max_stripes = 16", "max_stripes = 6")]);
    let document = sized(&design, folder.path());
    assert_eq!(document["passives"]["loads"]["stripes"], 6);

    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("max_stripes = 16", "max_stripes = 5")]);
    refused(
        &design,
        folder.path(),
        &["offset_mv_mc: ", "5 stripes", "mV sigma, needs 2.21"],
    );

    // four units of quad meet its share and three do not; four units alone run too dense for the
    // headroom at the fast corners, so that is what refuses them
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("min_units = 12", "min_units = 2"), ("max_units = 40", "max_units = 4")]);
    refused(&design, folder.path(), &["kunquadsizer: error: headroom_margin_v: M1-M4"]);

    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("min_units = 12", "min_units = 2"), ("max_units = 40", "max_units = 3")]);
    refused(
        &design,
        folder.path(),
        &["offset_mv_mc: ", "needs 4 units, more than quad.max_units (3)", "needs 2.71"],
    );
}

#[test]
fn headroom_margin_at_the_least_corner() {
    // a margin just under the design's least Vds - Vdsat over every corner, with and without the
    // card's coefficient, passes, and just over it fails at that corner
    let folder = tempfile::tempdir().unwrap();
    let document = sized(&design_copy(folder.path(), &[]), folder.path());
    let headroom = &document["predictions"]["headroom"];
    let corner = headroom["corner"].as_str().unwrap().to_string();
    let devices = headroom["devices"].as_array().unwrap();
    let (least, device) = devices
        .iter()
        .map(|entry| (entry["margin_v"].as_f64().unwrap(), entry["device"].as_str().unwrap().to_string()))
        .fold((f64::INFINITY, String::new()), |best, entry| if entry.0 < best.0 { entry } else { best });
    assert!(least > 0.05, "{least}");
    assert_eq!(headroom["least_device"].as_str().unwrap(), device);
    let every = document["corners"]
        .as_array()
        .unwrap()
        .iter()
        .flat_map(|entry| [entry["figures"]["headroom_v"].as_f64().unwrap(), entry["with_card_coefficient"]["headroom_v"].as_f64().unwrap()])
        .fold(f64::INFINITY, f64::min);
    assert_eq!(every, least);
    let under = format!("headroom_margin_v = {:.4}", least - 0.001);
    let over = format!("headroom_margin_v = {:.4}", least + 0.001);

    let folder = tempfile::tempdir().unwrap();
    sized(&design_copy(folder.path(), &[("headroom_margin_v = 0.05", under.as_str())]), folder.path());

    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("headroom_margin_v = 0.05", over.as_str())]);
    refused(&design, folder.path(), &[&format!("headroom_margin_v: {device}"), &corner]);
}

#[test]
fn a_pair_at_gm_over_id_20_sizes() {
    // the pair's sources then sit near 0.2 V, which the table once refused
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("gm_over_id = 18.0", "gm_over_id = 20.0")]);
    let document = sized(&design, folder.path());
    close(tt_corner(&document)["figures"]["gm_over_id"].as_f64().unwrap(), 20.0, 0.05);

    // with the tails' drains at 0.22 V and 10 tail units the request is refused by a margin, not by
    // the table's range
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(
        folder.path(),
        &[
            ("gm_over_id = 18.0", "gm_over_id = 20.0"),
            ("tail_drain_v = 0.25", "tail_drain_v = 0.22"),
            (TAIL_UNITS, "\nunits = 10 "),
        ],
    );
    let message = refused(&design, folder.path(), &["kunquadsizer: error: headroom_margin_v: "]);
    assert!(!message.contains("table"), "{message}");
}

#[test]
fn tail_headroom_at_the_hot_fast_corner() {
    // narrower tails run denser, and at ff and 125 C the card's coefficient raises the tail current
    // further, so 8 tail units leave the tails under the margin there while ss and -40 C still hold
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[(TAIL_UNITS, "\nunits = 8\n")]);
    refused(
        &design,
        folder.path(),
        &["headroom_margin_v: M7-M8", "ff_hot", "with the card's coefficient"],
    );
}

#[test]
fn supply_ceiling_at_tt() {
    // the ceiling just above the design's own tt supply passes, just below it fails
    let folder = tempfile::tempdir().unwrap();
    let document = sized(&design_copy(folder.path(), &[]), folder.path());
    let supply = tt_corner(&document)["bias"]["currents_ma"]["supply"].as_f64().unwrap();
    let above = format!("supply_ceiling_tt_ma = {:.4}", supply + 0.001);
    let below = format!("supply_ceiling_tt_ma = {:.4}", supply - 0.001);

    let folder = tempfile::tempdir().unwrap();
    sized(&design_copy(folder.path(), &[("supply_ceiling_tt_ma = 1.85", above.as_str())]), folder.path());

    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("supply_ceiling_tt_ma = 1.85", below.as_str())]);
    refused(&design, folder.path(), &["supply_ma: ", "supply_ceiling_tt_ma"]);
}

// MISSING AND GARBLED INPUTS

#[test]
fn missing_design_key() {
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("tail_ma = 0.6 ", "# tail_ma = 0.6 ")]);
    refused(
        &design,
        folder.path(),
        &[&design.display().to_string(), "budget", "tail_ma"],
    );
}

#[test]
fn unknown_design_key() {
    let folder = tempfile::tempdir().unwrap();
    let design = design_copy(folder.path(), &[("tail_ma = 0.6 ", "tail_mA = 0.6 ")]);
    refused(
        &design,
        folder.path(),
        &[&design.display().to_string(), "tail_mA"],
    );
}

#[test]
fn missing_limits_file() {
    let folder = tempfile::tempdir().unwrap();
    let absent = folder.path().join("absent.limits.toml");
    let design = design_copy(
        folder.path(),
        &[(
            "limits = \"signoff/gilbert_mixer.limits.toml\"",
            &limits_key(&absent),
        )],
    );
    refused(
        &design,
        folder.path(),
        &[&absent.display().to_string(), "cannot read"],
    );
}

#[test]
fn garbled_device_table() {
    let folder = tempfile::tempdir().unwrap();
    let garbled = file_copy(
        DEVICES,
        folder.path(),
        "devices.toml",
        &[("cgc_ff_per_um2 = 6.7713", "cgc_ff_per_um2 = \"6.7713\"")],
    );
    let design = design_copy(
        folder.path(),
        &[(
            "devices = \"tech/sky130/devices.toml\"",
            &format!("devices = \"{}\"", garbled.display()),
        )],
    );
    refused(
        &design,
        folder.path(),
        &[
            &garbled.display().to_string(),
            "nfet_01v8.lengths[0].cgc_ff_per_um2",
        ],
    );

    // a column one entry short
    let folder = tempfile::tempdir().unwrap();
    let short = file_copy(
        DEVICES,
        folder.path(),
        "devices.toml",
        &[("gm_over_id = [22.907, ", "gm_over_id = [")],
    );
    let design = design_copy(
        folder.path(),
        &[(
            "devices = \"tech/sky130/devices.toml\"",
            &format!("devices = \"{}\"", short.display()),
        )],
    );
    refused(
        &design,
        folder.path(),
        &[
            &short.display().to_string(),
            "nfet_01v8.lengths[0].tables[0]",
            "gm_over_id has 29 entries",
        ],
    );

    // a convention that the Monte Carlo figures contradict
    let folder = tempfile::tempdir().unwrap();
    let swapped = file_copy(
        DEVICES,
        folder.path(),
        "devices.toml",
        &[(
            "pelgrom_convention = \"single_device\"",
            "pelgrom_convention = \"pair\"",
        )],
    );
    let design = design_copy(
        folder.path(),
        &[(
            "devices = \"tech/sky130/devices.toml\"",
            &format!("devices = \"{}\"", swapped.display()),
        )],
    );
    refused(
        &design,
        folder.path(),
        &[&swapped.display().to_string(), "avt_mv_um_mc"],
    );

    // cut short in the middle of a table
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(DEVICES).unwrap();
    let cut = folder.path().join("devices.toml");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let design = design_copy(
        folder.path(),
        &[(
            "devices = \"tech/sky130/devices.toml\"",
            &format!("devices = \"{}\"", cut.display()),
        )],
    );
    refused(&design, folder.path(), &[&cut.display().to_string()]);
}

// LIMITS READ, NOT TYPED

#[test]
fn test_conditions_come_from_the_limits() {
    let folder = tempfile::tempdir().unwrap();
    let base = sized(Path::new(DESIGN), folder.path());

    let folder = tempfile::tempdir().unwrap();
    let limits = file_copy(
        LIMITS,
        folder.path(),
        "limits.toml",
        &[("lo_vpk_diff = 0.6", "lo_vpk_diff = 0.4")],
    );
    let weak_lo = sized(
        &design_copy(
            folder.path(),
            &[(
                "limits = \"signoff/gilbert_mixer.limits.toml\"",
                &limits_key(&limits),
            )],
        ),
        folder.path(),
    );
    let (before, after) = (
        tt_corner(&base)["figures"]["steering"].as_f64().unwrap(),
        tt_corner(&weak_lo)["figures"]["steering"].as_f64().unwrap(),
    );
    assert!(after < before - 0.005, "steering {before} to {after}");
    assert!(
        tt_corner(&weak_lo)["gain_db"].as_f64().unwrap()
            < tt_corner(&base)["gain_db"].as_f64().unwrap()
    );
    close(
        weak_lo["predictions"]["lo_gate_vpk"].as_f64().unwrap()
            / base["predictions"]["lo_gate_vpk"].as_f64().unwrap(),
        0.4 / 0.6,
        0.05,
    );

    let folder = tempfile::tempdir().unwrap();
    let limits = file_copy(
        LIMITS,
        folder.path(),
        "limits.toml",
        &[("rf_tone_dbm = -30", "rf_tone_dbm = -20")],
    );
    let strong_rf = sized(
        &design_copy(
            folder.path(),
            &[(
                "limits = \"signoff/gilbert_mixer.limits.toml\"",
                &limits_key(&limits),
            )],
        ),
        folder.path(),
    );
    let ratio = strong_rf["predictions"]["if_tone_vpk_diff_mv"]
        .as_f64()
        .unwrap()
        / base["predictions"]["if_tone_vpk_diff_mv"].as_f64().unwrap();
    close(ratio, 10f64.sqrt(), 1e-4);
}

#[test]
fn block_nets_must_join_a_port_to_a_net() {
    let folder = tempfile::tempdir().unwrap();
    let mut document = sized(Path::new(DESIGN), folder.path());
    document["arrays"][0]["block_nets"]["LOX"] = Value::from("LO_GX");
    let path = folder.path().join("garbled.json");
    std::fs::write(&path, serde_json::to_string_pretty(&document).unwrap()).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_kunquadsizer"))
        .args([
            "layout",
            path.to_str().unwrap(),
            "--out",
            folder.path().join("gds").to_str().unwrap(),
        ])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(
        !output.status.success() && message.contains("arrays[0].block_nets.LOX"),
        "{message}"
    );
}
