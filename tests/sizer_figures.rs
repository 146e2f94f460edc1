mod common;

use std::cell::Cell;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use serde_json::Value;

use kunquadsizer::sizer::bias::{self, Branches, Start};
use kunquadsizer::sizer::design::{Cap, Fet, Res};
use kunquadsizer::sizer::error::SizerError;
use kunquadsizer::sizer::inputs::{Corner, Design, Limits};
use kunquadsizer::sizer::report::{capacitor_area_um2, fet_area_um2, resistor_area_um2};
use kunquadsizer::sizer::table::{Condition, Curve, DeviceTable, Lookup, Passive};

const DESIGN: &str = "designs/gilbert_mixer.toml";
const LIMITS: &str = "signoff/gilbert_mixer.limits.toml";
const PROJECT_CORNERS: &str = "signoff/gilbert_mixer.toml";
const DEVICES: &str = "tech/sky130/devices.toml";

// HELPERS

#[track_caller]
fn close(value: f64, expected: f64, tolerance: f64) {
    assert!(
        ((value - expected) / expected).abs() < tolerance,
        "{value} is not {expected} within {tolerance}"
    );
}

#[track_caller]
fn number(value: &Value) -> f64 {
    value
        .as_f64()
        .unwrap_or_else(|| panic!("{value} is not a number"))
}

fn sized(design: &Path, folder: &Path) -> Value {
    let out = folder.join("sizing");
    let output = common::run_size(design, &out);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let name = design.file_stem().unwrap().to_str().unwrap();
    let text = std::fs::read_to_string(out.join(format!("{name}.json"))).unwrap();
    serde_json::from_str(&text).unwrap()
}

/// The design file with each change made exactly once, written into the folder
fn design_copy(folder: &Path, changes: &[(String, String)]) -> PathBuf {
    let changes: Vec<(&str, &str)> = changes.iter().map(|(old, new)| (old.as_str(), new.as_str())).collect();
    common::design_copy(folder, &changes)
}

fn locked_tt() -> Corner {
    let limits = Limits::read(Path::new(LIMITS), Path::new(PROJECT_CORNERS)).unwrap();
    limits.tt().clone()
}

#[track_caller]
fn named<'a>(list: &'a Value, name: &str) -> &'a Value {
    list.as_array()
        .unwrap()
        .iter()
        .find(|entry| entry["name"] == name || entry["device"] == name)
        .unwrap_or_else(|| panic!("no {name}"))
}

fn device<'a>(document: &'a Value, name: &str) -> &'a Value {
    named(&document["devices"], name)
}

fn ohm(document: &Value, name: &str) -> f64 {
    number(&device(document, name)["ohm"])
}

/// Drawn width of a block device in um
fn width_um(device: &Value) -> f64 {
    number(&device["finger_width_um"]) * number(&device["fingers"])
}

/// Drawn width of an array device in um, two fingers a unit
fn array_width_um(document: &Value, array: &str, name: &str) -> f64 {
    let device = named(&named(&document["arrays"], array)["devices"], name);
    number(&device["finger_width_um"]) * 2.0 * number(&device["units"])
}

#[track_caller]
fn tt_headroom<'a>(document: &'a Value, name: &str) -> &'a Value {
    named(&named(&document["corners"], "tt")["figures"]["headroom"], name)
}

/// VTAIL - ND of the reported bias at tt
fn cascode_vds(document: &Value) -> f64 {
    let volts = &document["bias"]["volts"];
    number(&volts["VTAIL"]) - number(&volts["ND"])
}

// LO PORT

#[test]
fn lo_port_load_is_the_coupling_capacitor_in_series_with_the_gate_load() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let tt = locked_tt();
    assert_eq!(tt.cap, Passive::Typical);
    let predictions = &document["predictions"];
    let coupling_ff = number(&document["passives"]["lo_coupling"]["capacitance_pf"]) * 1e3;
    let lo_vpk = tt.params.lo_vpk_diff;

    // The gate load follows from the reported gate swing through the divider Cc / (Cc + Cg).
    let gate_ff = coupling_ff * (lo_vpk / number(&predictions["lo_gate_vpk"]) - 1.0);
    assert!(
        gate_ff > 0.0 && gate_ff < coupling_ff,
        "gate load {gate_ff} fF"
    );
    let port_ff = coupling_ff * gate_ff / (coupling_ff + gate_ff);
    close(number(&predictions["lo_port_ff"]), port_ff, 1e-4);

    let drive_ma = 2.0 * PI * tt.params.f_lo * port_ff * 1e-15 * lo_vpk / 2.0 * 1e3;
    close(number(&predictions["lo_drive_ma"]), drive_ma, 1e-4);
}

// HEADROOM

#[test]
fn cascode_headroom_is_taken_at_its_own_drain_voltage() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let cascode = tt_headroom(&document, "MRC");
    close(number(&cascode["vds_v"]), cascode_vds(&document), 1e-4);
}

#[test]
fn cascode_vdsat_is_the_table_value_at_its_own_bias() {
    let folder = tempfile::tempdir().unwrap();
    let table = DeviceTable::read(Path::new(DEVICES)).unwrap();
    let mut document = sized(Path::new(DESIGN), folder.path());
    let length_um = number(&device(&document, "MRC")["length_um"]);
    let top_vds = table
        .length(length_um)
        .unwrap()
        .tables
        .iter()
        .map(|bias| bias.vds_v)
        .fold(f64::MIN, f64::max);

    // Above the table's top drain voltage the table holds its top point, and a wrong Vds would go
    // unseen. Where MRC sits there at tt, both levels are raised in steps of 10 mV to bring it under.
    let excess = cascode_vds(&document) - (top_vds - 0.02);
    if excess > 0.0 {
        let levels = Design::read(Path::new(DESIGN)).unwrap().levels;
        let raise = (excess / 0.01).ceil() * 0.01;
        let level = |key: &str, volts: f64| {
            (
                format!("{key} = {volts} "),
                format!("{key} = {:.3} ", volts + raise),
            )
        };
        let design = design_copy(
            folder.path(),
            &[
                level("node_a_v", levels.node_a_v),
                level("tail_drain_v", levels.tail_drain_v),
            ],
        );
        document = sized(&design, folder.path());
    }
    let vds = cascode_vds(&document);
    assert!(
        vds < top_vds,
        "MRC's Vds {vds} V is above the table's {top_vds} V"
    );

    let tt = named(&document["corners"], "tt");
    let lookup = table.corner(Condition {
        process: tt["process"].as_str().unwrap().to_string(),
        temp_c: number(&tt["temp_c"]),
    });
    let mrc = device(&document, "MRC");
    let density = number(&document["bias"]["currents_ma"]["reference"]) * 1e3 / width_um(mrc);
    let nd = number(&document["bias"]["volts"]["ND"]);
    let vdsat = lookup
        .curve(length_um, nd, vds)
        .unwrap()
        .at(density)
        .unwrap()
        .vdsat_v;
    let cascode = tt_headroom(&document, "MRC");
    close(number(&cascode["vdsat_v"]), vdsat, 2e-4);
    close(number(&cascode["vds_v"]), vds, 1e-4);
}

#[test]
fn cascode_sets_the_tails_drain_level_from_its_own_bias() {
    let folder = tempfile::tempdir().unwrap();
    let table = DeviceTable::read(Path::new(DEVICES)).unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let tt = named(&document["corners"], "tt");
    let lookup = table.corner(Condition {
        process: tt["process"].as_str().unwrap().to_string(),
        temp_c: number(&tt["temp_c"]),
    });
    let mrc = device(&document, "MRC");
    let volts = &document["bias"]["volts"];
    let nd = number(&volts["ND"]);
    let density = number(&document["bias"]["currents_ma"]["reference"]) * 1e3 / width_um(mrc);
    let vgs = lookup
        .curve(number(&mrc["length_um"]), nd, cascode_vds(&document))
        .unwrap()
        .at(density)
        .unwrap()
        .vgs_v;
    let expected = number(&volts["VRFB"]) - vgs;
    assert!(
        (nd - expected).abs() < 1e-4,
        "ND {nd} V is not VRFB - Vgs(MRC) = {expected} V"
    );
}

// BIAS SOLVER

/// Every device at 0.8 V of Vgs, whatever its bias, and a count of the curves asked for
struct CountedFlat {
    curves: Cell<usize>,
}

impl Lookup for CountedFlat {
    fn curve(&self, _length_um: f64, _vsb_v: f64, _vds_v: f64) -> Result<Curve, SizerError> {
        self.curves.set(self.curves.get() + 1);
        common::flat_curve()
    }
}

#[test]
fn bias_solver_stops_once_settled() {
    let widths = common::widths();
    let branches = Branches {
        load: 1000.0,
        reference: 10000.0,
        rf_top: 20000.0,
        rf_bottom: 5000.0,
        lo_top: 20000.0,
        lo_bottom: 5000.0,
    };
    let start = Start {
        tail_drain_v: 0.28,
        node_a_v: 0.55,
    };
    let lookup = CountedFlat {
        curves: Cell::new(0),
    };
    let point = bias::solve(&lookup, &widths, &branches, 1.8, start).unwrap();
    close(point.reference_a, 1.0 / 10000.0, 1e-9);
    close(point.tail_a, 6.0 / 10000.0, 1e-9);
    close(point.sa, point.vrfb - 0.8, 1e-9);

    // A flat table settles every loop on its second step: one curve a step for each replica, two
    // for the reference, one for the mirror and two for the tails, 13 in all.
    assert!(
        lookup.curves.get() <= 13,
        "{} curves asked for",
        lookup.curves.get()
    );
}

// DESIGN FILE

#[test]
fn zero_headroom_margin_is_accepted() {
    let folder = tempfile::tempdir().unwrap();
    let margin = "headroom_margin_v = 0.05 ";
    let zero = design_copy(
        folder.path(),
        &[(margin.into(), "headroom_margin_v = 0.0 ".into())],
    );
    let design = Design::read(&zero).unwrap();
    assert_eq!(design.budget.headroom_margin_v, 0.0);

    let negative = design_copy(
        folder.path(),
        &[(margin.into(), "headroom_margin_v = -0.01 ".into())],
    );
    let message = Design::read(&negative).unwrap_err().to_string();
    assert!(
        message.contains("budget") && message.contains("headroom_margin_v must not be negative"),
        "{message}"
    );
}

#[test]
fn limits_without_a_tt_corner_are_refused_with_a_message() {
    let folder = tempfile::tempdir().unwrap();
    let limits = folder.path().join("renamed.limits.toml");
    std::fs::write(
        &limits,
        "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n\
         params = { f_lo = 910e6, f_rf1 = 914e6, f_rf2 = 915e6, lo_vpk_diff = 0.6, rf_tone_dbm = -30, \
         r_if_load = 50e3, c_if_load = 0.5e-12 }\n\n\
         [[spec]]\nname = \"gain_db\"\nmin = 10\nunit = \"dB\"\n",
    )
    .unwrap();
    let project = folder.path().join("project.toml");
    std::fs::write(&project, "").unwrap();
    let design = design_copy(
        folder.path(),
        &[
            (
                format!("limits = \"{LIMITS}\""),
                format!("limits = \"{}\"", limits.display()),
            ),
            (
                format!("project_corners = \"{PROJECT_CORNERS}\""),
                format!("project_corners = \"{}\"", project.display()),
            ),
        ],
    );

    let output = common::run_size(&design, &folder.path().join("sizing"));
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(!message.contains("panicked"), "{message}");
    assert!(message.contains(&limits.display().to_string()), "{message}");
    assert!(message.contains("no corner named tt"), "{message}");
}

// AREA

#[test]
fn area_counts_each_block_device_once_with_the_capacitors_over_the_rest() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let (mut capacitors, mut covered) = (0.0, 0.0);
    for device in document["devices"].as_array().unwrap() {
        let group = if device["kind"] == "capacitor" { &mut capacitors } else { &mut covered };
        *group += match device["kind"].as_str().unwrap() {
            "resistor" => resistor_area_um2(&Res {
                model: device["model"].as_str().unwrap().to_string(),
                width_um: number(&device["width_um"]),
                length_um: number(&device["length_um"]),
                stripes: device["stripes"].as_u64().unwrap() as usize,
            }),
            "capacitor" => capacitor_area_um2(&Cap {
                side_um: number(&device["width_um"]),
            }),
            "nfet" => fet_area_um2(&Fet {
                finger_width_um: number(&device["finger_width_um"]),
                length_um: number(&device["length_um"]),
                fingers: device["fingers"].as_u64().unwrap() as usize,
            }),
            kind => panic!("unknown kind {kind}"),
        };
    }
    let area = &document["predictions"]["area"];
    close(number(&area["capacitors_um2"]), capacitors, 1e-5);
    close(number(&area["under_capacitors_um2"]), covered, 1e-5);
    let outside_arrays = number(&area["devices_um2"]) - number(&area["arrays_um2"]);
    close(outside_arrays, capacitors.max(covered), 1e-5);
    assert!(capacitors > covered, "the design's capacitors should cover the rest ({capacitors} against {covered})");
}

// BIAS CURRENTS

#[test]
fn bias_currents_follow_the_reported_voltages_and_resistors() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    assert_eq!(locked_tt().res, Passive::Typical);
    let bias = &document["bias"];
    let volt = |node: &str| number(&bias["volts"][node]);
    let current = |branch: &str| number(&bias["currents_ma"][branch]) * 1e-3;
    let vdd = number(&named(&document["corners"], "tt")["vdd"]);

    close(
        current("reference"),
        (vdd - volt("VTAIL")) / ohm(&document, "R_REF"),
        1e-4,
    );
    close(
        current("rf_replica"),
        (vdd - volt("VRFB")) / ohm(&document, "R_RFB"),
        1e-4,
    );
    close(
        current("rf_replica"),
        volt("NT") / ohm(&document, "R_RFT"),
        1e-4,
    );
    close(
        current("lo_replica"),
        (vdd - volt("VLOB")) / ohm(&document, "R_LOB"),
        1e-4,
    );
    close(
        current("lo_replica"),
        volt("NQ") / ohm(&document, "R_LOA"),
        1e-4,
    );
    close(
        current("tail"),
        (vdd - volt("IFP_INT")) / ohm(&document, "RL_P"),
        1e-4,
    );
    close(current("tails"), 2.0 * current("tail"), 1e-5);
    let branches = 2.0 * current("tail")
        + current("reference")
        + current("rf_replica")
        + current("lo_replica");
    close(current("supply"), branches, 1e-5);
}

#[test]
fn sized_bias_currents_come_from_the_design_densities() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let design = Design::read(Path::new(DESIGN)).unwrap();
    let sizing = &document["bias"]["sizing"];
    let tail_ua = design.budget.tail_ma * 1e3;

    let pair_density = tail_ua / array_width_um(&document, "gm_array", "M5");
    close(
        number(&sizing["pair_density_ua_per_um"]),
        pair_density,
        1e-5,
    );
    let rf_replica_ma = width_um(device(&document, "MRB")) * pair_density * 1e-3;
    close(number(&sizing["rf_replica_ma"]), rf_replica_ma, 1e-5);

    let quad_density = tail_ua / 2.0 / array_width_um(&document, "quad_array", "M1");
    let lo_replica_ma = width_um(device(&document, "MLB")) * quad_density * 1e-3;
    close(number(&sizing["lo_replica_ma"]), lo_replica_ma, 1e-5);

    let ratio = width_um(device(&document, "MREF")) / array_width_um(&document, "gm_array", "M7");
    close(
        number(&sizing["reference_ma"]),
        design.budget.tail_ma * ratio,
        1e-5,
    );
}

#[test]
fn block_footprint_is_the_larger_of_the_capacitors_and_what_they_cover() {
    use kunquadsizer::sizer::report::BlockArea;
    let area = |capacitors_um2, covered_um2| BlockArea { capacitors_um2, covered_um2 }.footprint_um2();
    close(area(9000.0, 2500.0), 9000.0, 1e-12);
    close(area(2500.0, 9000.0), 9000.0, 1e-12);
}

// DRAWN PARASITICS

#[test]
fn drawn_degeneration_adds_the_pair_sources_wiring_by_hand() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let drawn = &document["predictions"]["drawn"];
    let source_ohm = number(&drawn["pair_source_ohm"]);
    assert!(source_ohm > 0.5 && source_ohm < 20.0, "{source_ohm} ohm behind the pair's sources");
    let tt = named(&document["corners"], "tt");
    let figures = &tt["figures"];
    let gm = number(&figures["gm_pair_ms"]) * 1e-3;
    let degeneration = number(&figures["degeneration_ohm"]);
    // each side sees half of R_DEG and its own sources' drop
    close(number(&figures["drawn"]["d_deg"]), 1.0 / (1.0 + gm * (degeneration / 2.0 + source_ohm)), 1e-4);
    close(number(&figures["d_deg"]), 1.0 / (1.0 + gm * degeneration / 2.0), 1e-4);
}

#[test]
fn drawn_gain_lies_under_the_schematic_and_holds_the_gain_row() {
    let folder = tempfile::tempdir().unwrap();
    let document = sized(Path::new(DESIGN), folder.path());
    let drawn = &document["predictions"]["drawn"];
    for corner in document["corners"].as_array().unwrap() {
        let (schematic, with_arrays) = (number(&corner["gain_db"]), number(&corner["gain_drawn_db"]));
        assert!(with_arrays < schematic - 0.3, "{}: {with_arrays} against {schematic} dB", corner["name"]);
        let figures = &corner["figures"];
        assert!(number(&figures["drawn"]["rf_input_ff"]) > number(&figures["rf_input_ff"]) + number(&drawn["rf_gate_ff"]) - 1e-3);
        let factor = number(&figures["drawn"]["node_model_factor"]);
        assert!(factor > 0.7 && factor < 1.0, "{}: node factor {factor}", corner["name"]);
    }
    let row = document["rows"].as_array().unwrap().iter().find(|row| row["name"] == "gain_db").unwrap();
    let least = document["corners"]
        .as_array()
        .unwrap()
        .iter()
        .flat_map(|corner| [number(&corner["gain_drawn_db"]), number(&corner["gain_drawn_with_card_coefficient_db"])])
        .fold(f64::INFINITY, f64::min);
    close(number(&row["predicted"]), least, 1e-4);
}
