//! The design file, the locked limits and the project's own corners.

use std::path::{Path, PathBuf};

use serde::de::DeserializeOwned;
use serde::Deserialize;

use super::error::SizerError;
use super::table::{Condition, Passive};

pub fn read_toml<T: DeserializeOwned>(path: &Path) -> Result<T, SizerError> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| SizerError::input(path, "", format!("cannot read ({error})")))?;
    let mut deserializer = toml::Deserializer::new(&text);
    let value = serde_path_to_error::deserialize(&mut deserializer).map_err(|error| {
        let key = error.path().to_string();
        let key = if key == "." { String::new() } else { key };
        SizerError::input(path, &key, error.into_inner().to_string())
    })?;
    // trailing text after the last table, which from_str would refuse too
    #[allow(deprecated)]
    deserializer
        .end()
        .map_err(|error| SizerError::input(path, "", error.to_string()))?;
    Ok(value)
}

// DESIGN FILE

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub limits: PathBuf,
    pub devices: PathBuf,
    pub project_corners: PathBuf,
    pub budget: Budget,
    pub levels: Levels,
    pub pair: Pair,
    pub tail: Tail,
    pub quad: Quad,
    pub load: Load,
    pub bias: Bias,
    pub capacitors: Capacitors,
    pub area: Area,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub tail_ma: f64,
    pub supply_ceiling_tt_ma: f64,
    pub gain_margin_db: f64,
    pub offset_sigma_mv: f64,
    pub isolation_sigma: f64,
    pub headroom_margin_v: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Levels {
    pub load_drop_v: f64,
    pub node_a_v: f64,
    pub tail_drain_v: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub length_um: f64,
    pub finger_width_um: f64,
    pub gm_over_id: f64,
    pub degeneration_stripes: usize,
    pub degeneration_width_um: f64,
    pub degeneration_length_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tail {
    pub length_um: f64,
    pub finger_width_um: f64,
    pub units: usize,
    pub reference_fingers: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Quad {
    pub length_um: f64,
    pub finger_width_um: f64,
    pub offset_share: f64,
    pub min_units: usize,
    pub max_units: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Load {
    pub stripe_width_um: f64,
    pub max_stripes: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub gate_resistor_kohm: f64,
    pub gate_resistor_width_um: f64,
    pub branch_width_um: f64,
    pub rf_replica_fingers: usize,
    pub lo_replica_fingers: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub rf_coupling_pf: f64,
    pub lo_coupling_pf: f64,
    pub if_coupling_pf: f64,
    pub if_pole_mhz: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Area {
    pub routing_fraction: f64,
}

impl Design {
    pub fn read(path: &Path) -> Result<Design, SizerError> {
        let design: Design = read_toml(path)?;
        design.check(path)?;
        Ok(design)
    }

    fn check(&self, path: &Path) -> Result<(), SizerError> {
        let positive = [
            ("budget.tail_ma", self.budget.tail_ma),
            (
                "budget.supply_ceiling_tt_ma",
                self.budget.supply_ceiling_tt_ma,
            ),
            ("budget.offset_sigma_mv", self.budget.offset_sigma_mv),
            ("budget.isolation_sigma", self.budget.isolation_sigma),
            ("levels.load_drop_v", self.levels.load_drop_v),
            ("levels.node_a_v", self.levels.node_a_v),
            ("levels.tail_drain_v", self.levels.tail_drain_v),
            ("pair.length_um", self.pair.length_um),
            ("pair.finger_width_um", self.pair.finger_width_um),
            ("pair.gm_over_id", self.pair.gm_over_id),
            (
                "pair.degeneration_width_um",
                self.pair.degeneration_width_um,
            ),
            (
                "pair.degeneration_length_um",
                self.pair.degeneration_length_um,
            ),
            ("tail.length_um", self.tail.length_um),
            ("tail.finger_width_um", self.tail.finger_width_um),
            ("quad.length_um", self.quad.length_um),
            ("quad.finger_width_um", self.quad.finger_width_um),
            ("load.stripe_width_um", self.load.stripe_width_um),
            ("bias.gate_resistor_kohm", self.bias.gate_resistor_kohm),
            (
                "bias.gate_resistor_width_um",
                self.bias.gate_resistor_width_um,
            ),
            ("bias.branch_width_um", self.bias.branch_width_um),
            ("capacitors.rf_coupling_pf", self.capacitors.rf_coupling_pf),
            ("capacitors.lo_coupling_pf", self.capacitors.lo_coupling_pf),
            ("capacitors.if_coupling_pf", self.capacitors.if_coupling_pf),
            ("capacitors.if_pole_mhz", self.capacitors.if_pole_mhz),
        ];
        for (key, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                return Err(SizerError::input(
                    path,
                    key,
                    format!("{value} must be a positive number"),
                ));
            }
        }
        let counts = [
            ("pair.degeneration_stripes", self.pair.degeneration_stripes),
            ("tail.units", self.tail.units),
            ("tail.reference_fingers", self.tail.reference_fingers),
            ("quad.min_units", self.quad.min_units),
            ("quad.max_units", self.quad.max_units),
            ("load.max_stripes", self.load.max_stripes),
            ("bias.rf_replica_fingers", self.bias.rf_replica_fingers),
            ("bias.lo_replica_fingers", self.bias.lo_replica_fingers),
        ];
        for (key, value) in counts {
            if value == 0 {
                return Err(SizerError::input(path, key, "must be at least 1"));
            }
        }
        if !(self.budget.gain_margin_db >= 0.0 && self.budget.headroom_margin_v >= 0.0) {
            return Err(SizerError::input(
                path,
                "budget",
                "gain_margin_db and headroom_margin_v must not be negative",
            ));
        }
        if !(self.quad.offset_share > 0.0 && self.quad.offset_share < 1.0) {
            return Err(SizerError::input(
                path,
                "quad.offset_share",
                format!("{} must lie between 0 and 1", self.quad.offset_share),
            ));
        }
        if !(self.area.routing_fraction >= 0.0) {
            return Err(SizerError::input(
                path,
                "area.routing_fraction",
                "must not be negative",
            ));
        }
        if !(self.levels.tail_drain_v < self.levels.node_a_v) {
            return Err(SizerError::input(
                path,
                "levels",
                "tail_drain_v must lie below node_a_v",
            ));
        }
        Ok(())
    }
}

// LIMITS AND CORNERS

#[derive(Debug, Clone, Deserialize)]
struct LimitsFile {
    corner: Vec<CornerEntry>,
    spec: Vec<Spec>,
}

#[derive(Debug, Clone, Deserialize)]
struct ProjectFile {
    #[serde(default)]
    corner: Vec<CornerEntry>,
}

#[derive(Debug, Clone, Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    res: Option<String>,
    cap: Option<String>,
    params: Params,
}

/// Test conditions carried by every corner
#[derive(Debug, Clone, Deserialize)]
pub struct Params {
    pub f_lo: f64,
    pub f_rf1: f64,
    pub f_rf2: f64,
    pub lo_vpk_diff: f64,
    pub rf_tone_dbm: f64,
    pub r_if_load: f64,
    pub c_if_load: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Spec {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub samples: Option<u32>,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub condition: Condition,
    pub vdd: f64,
    pub res: Passive,
    pub cap: Passive,
    pub params: Params,
    /// from the locked limits rather than the project's own list
    pub locked: bool,
}

#[derive(Debug, Clone)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub specs: Vec<Spec>,
}

impl Limits {
    pub fn read(limits: &Path, project: &Path) -> Result<Limits, SizerError> {
        let file: LimitsFile = read_toml(limits)?;
        let extra: ProjectFile = read_toml(project)?;
        let mut corners = Vec::new();
        for (path, entries, locked) in [
            (limits, &file.corner, true),
            (project, &extra.corner, false),
        ] {
            for (index, entry) in entries.iter().enumerate() {
                let key = format!("corner[{index}]");
                if corners
                    .iter()
                    .any(|known: &Corner| known.name == entry.name)
                {
                    return Err(SizerError::input(
                        path,
                        &format!("{key}.name"),
                        format!("corner {} is listed twice", entry.name),
                    ));
                }
                corners.push(corner(entry, locked).map_err(|(field, message)| {
                    SizerError::input(path, &format!("{key}.{field}"), message)
                })?);
            }
        }
        if !corners.iter().any(|corner| corner.name == "tt") {
            return Err(SizerError::input(
                limits,
                "corner",
                "no corner named tt, at which the block is sized",
            ));
        }
        for (index, spec) in file.spec.iter().enumerate() {
            if spec.min.is_none() && spec.max.is_none() {
                return Err(SizerError::input(
                    limits,
                    &format!("spec[{index}]"),
                    format!("row {} has neither min nor max", spec.name),
                ));
            }
        }
        Ok(Limits {
            corners,
            specs: file.spec,
        })
    }

    pub fn tt(&self) -> &Corner {
        self.corners
            .iter()
            .find(|corner| corner.name == "tt")
            .unwrap()
    }

    pub fn spec(&self, path: &Path, name: &str) -> Result<&Spec, SizerError> {
        self.specs
            .iter()
            .find(|spec| spec.name == name)
            .ok_or_else(|| SizerError::input(path, "spec", format!("no row {name}")))
    }
}

fn corner(entry: &CornerEntry, locked: bool) -> Result<Corner, (String, String)> {
    let passive = |field: &str, value: &Option<String>| match value.as_deref() {
        None => Ok(Passive::Typical),
        Some("low") => Ok(Passive::Low),
        Some("high") => Ok(Passive::High),
        Some(other) => Err((
            field.to_string(),
            format!("unknown passive corner {other:?}"),
        )),
    };
    if !(entry.vdd.is_finite() && entry.vdd > 0.0) {
        return Err(("vdd".into(), format!("{} V is not a supply", entry.vdd)));
    }
    let params = &entry.params;
    let positive = [
        ("params.f_lo", params.f_lo),
        ("params.f_rf1", params.f_rf1),
        ("params.f_rf2", params.f_rf2),
        ("params.lo_vpk_diff", params.lo_vpk_diff),
        ("params.r_if_load", params.r_if_load),
        ("params.c_if_load", params.c_if_load),
    ];
    for (field, value) in positive {
        if !(value.is_finite() && value > 0.0) {
            return Err((field.into(), format!("{value} must be a positive number")));
        }
    }
    if !params.rf_tone_dbm.is_finite() {
        return Err(("params.rf_tone_dbm".into(), "must be a number".into()));
    }
    if params.f_rf1 == params.f_lo || params.f_rf2 == params.f_lo {
        return Err((
            "params".into(),
            "an RF tone at the LO frequency leaves no IF".into(),
        ));
    }
    Ok(Corner {
        name: entry.name.clone(),
        condition: Condition {
            process: entry.process.clone(),
            temp_c: entry.temp,
        },
        vdd: entry.vdd,
        res: passive("res", &entry.res)?,
        cap: passive("cap", &entry.cap)?,
        params: params.clone(),
        locked,
    })
}
