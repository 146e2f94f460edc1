//! The device table written by tech/sky130/characterise.py, and its lookups.

use std::path::Path;

use serde::Deserialize;

use super::error::SizerError;
use super::inputs::read_toml;

#[derive(Debug, Clone, Deserialize)]
pub struct DeviceTable {
    pub kit: String,
    pub nfet_01v8: Nfet,
    pub res_xhigh_po: Resistor,
    pub cap_mim_m3_1: Capacitor,
    pub wiring: crate::process::wiring::Wiring,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Nfet {
    pub model: String,
    pub cox_ff_per_um2: f64,
    pub avt_mv_um_mc: f64,
    pub pelgrom_convention: String,
    pub mc_geometries: Vec<[f64; 2]>,
    pub mc_sigma_mv: Vec<f64>,
    pub lengths: Vec<Length>,
    pub junctions: Vec<Junction>,
}

/// Drain junction capacitance of one corner against the reverse bias
#[derive(Debug, Clone, Deserialize)]
pub struct Junction {
    pub corner: String,
    pub process: String,
    pub temp_c: f64,
    pub reverse_v: Vec<f64>,
    pub area_ff_per_um2: Vec<f64>,
    pub perimeter_ff_per_um: Vec<f64>,
}

impl Junction {
    /// Linear between the grid points; a bias outside the grid is an error
    pub fn ff(&self, reverse_v: f64, area_um2: f64, perimeter_um: f64) -> Result<f64, String> {
        let grid = &self.reverse_v;
        let index = grid
            .windows(2)
            .position(|pair| reverse_v >= pair[0] && reverse_v <= pair[1])
            .ok_or_else(|| {
                format!(
                    "a junction at {reverse_v:.3} V of reverse bias lies outside the table's {:.2} to {:.2} V ({})",
                    grid[0],
                    grid[grid.len() - 1],
                    self.corner
                )
            })?;
        let share = (reverse_v - grid[index]) / (grid[index + 1] - grid[index]);
        let at = |values: &[f64]| values[index] + share * (values[index + 1] - values[index]);
        Ok(area_um2 * at(&self.area_ff_per_um2) + perimeter_um * at(&self.perimeter_ff_per_um))
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Length {
    pub length_um: f64,
    pub cov_ff_per_um: f64,
    pub cgc_ff_per_um2: f64,
    pub tables: Vec<BiasTable>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct BiasTable {
    pub corner: String,
    pub process: String,
    pub temp_c: f64,
    pub vsb_v: f64,
    pub vds_v: f64,
    pub density_ua_per_um: Vec<f64>,
    pub gm_over_id: Vec<f64>,
    pub gm_over_gds: Vec<f64>,
    pub vgs_v: Vec<f64>,
    pub vdsat_v: Vec<f64>,
    pub cgs_ff_per_um: Vec<f64>,
    pub cgd_ff_per_um: Vec<f64>,
}

#[derive(Debug, Clone, Copy, Deserialize)]
pub struct Spread {
    pub typical: f64,
    pub low: f64,
    pub high: f64,
}

/// Passive corner of the kit's resistor and capacitor sections
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Passive {
    Typical,
    Low,
    High,
}

impl Spread {
    pub fn at(&self, corner: Passive) -> f64 {
        match corner {
            Passive::Typical => self.typical,
            Passive::Low => self.low,
            Passive::High => self.high,
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Resistor {
    pub model: String,
    pub width_um: f64,
    pub sheet_ohm_per_sq: Spread,
    pub head_ohm: Spread,
    pub length_offset_um: f64,
    pub mismatch_pct_um_mc: f64,
    pub tc1_per_k: Spread,
    pub tc2_per_k2: f64,
    pub tnom_c: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Capacitor {
    pub model: String,
    pub area_ff_per_um2: Spread,
    pub perimeter_ff_per_um: Spread,
}

/// The card's body width is the drawn width less this
pub const BODY_WIDTH_LOSS_UM: f64 = 0.056;

/// The card's head term is 188.2 / (weff + 1.41) per end
pub const HEAD_WIDTH_TERM_UM: f64 = 1.41;

const COLUMNS: usize = 6;
const NAMES: [&str; COLUMNS] = [
    "gm_over_id",
    "gm_over_gds",
    "vgs_v",
    "vdsat_v",
    "cgs_ff_per_um",
    "cgd_ff_per_um",
];

/// Operating point of one nfet at one density, per um of width where it scales
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub gm_over_id: f64,
    pub gm_over_gds: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    pub cgs_ff_per_um: f64,
    pub cgd_ff_per_um: f64,
}

/// One length, corner and bias, over density
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub label: String,
    pub density_ua_per_um: Vec<f64>,
    columns: [Vec<f64>; COLUMNS],
}

impl Curve {
    pub fn new(
        label: &str,
        density_ua_per_um: Vec<f64>,
        columns: [Vec<f64>; COLUMNS],
    ) -> Result<Curve, String> {
        if density_ua_per_um.len() < 2 {
            return Err(format!("{label}: fewer than two densities"));
        }
        if !density_ua_per_um
            .windows(2)
            .all(|pair| pair[0] > 0.0 && pair[1] > pair[0])
        {
            return Err(format!("{label}: densities must be positive and rising"));
        }
        for (name, column) in NAMES.iter().zip(&columns) {
            if column.len() != density_ua_per_um.len() {
                return Err(format!(
                    "{label}: {name} has {} entries for {} densities",
                    column.len(),
                    density_ua_per_um.len()
                ));
            }
            if !column.iter().all(|value| value.is_finite()) {
                return Err(format!(
                    "{label}: {name} holds a value that is not a number"
                ));
            }
        }
        Ok(Curve {
            label: label.to_string(),
            density_ua_per_um,
            columns,
        })
    }

    fn range(&self) -> (f64, f64) {
        (
            self.density_ua_per_um[0],
            *self.density_ua_per_um.last().unwrap(),
        )
    }

    /// Linear in log density between the two table points either side
    pub fn at(&self, density_ua_per_um: f64) -> Result<Point, SizerError> {
        let (low, high) = self.range();
        if !(density_ua_per_um >= low * (1.0 - 1e-9) && density_ua_per_um <= high * (1.0 + 1e-9)) {
            return Err(SizerError::model(format!(
                "{}: density {density_ua_per_um:.4} uA/um is outside the table's {low} to {high} uA/um",
                self.label
            )));
        }
        let x = density_ua_per_um.clamp(low, high).ln();
        let index = self
            .density_ua_per_um
            .windows(2)
            .position(|pair| x <= pair[1].ln())
            .unwrap_or(self.density_ua_per_um.len() - 2);
        let (x0, x1) = (
            self.density_ua_per_um[index].ln(),
            self.density_ua_per_um[index + 1].ln(),
        );
        let t = (x - x0) / (x1 - x0);
        let value = |column: usize| {
            self.columns[column][index]
                + t * (self.columns[column][index + 1] - self.columns[column][index])
        };
        Ok(Point {
            gm_over_id: value(0),
            gm_over_gds: value(1),
            vgs_v: value(2),
            vdsat_v: value(3),
            cgs_ff_per_um: value(4),
            cgd_ff_per_um: value(5),
        })
    }

    /// Density, gm/Id and gm/gds at a gate-source voltage. Below the table the device is taken as in
    /// weak inversion, exponential with the first point's gm/Id and gm/gds; above it there is no answer.
    pub fn at_vgs(&self, vgs_v: f64) -> Option<(f64, f64, f64)> {
        let vgs = &self.columns[2];
        let gm_over_id = &self.columns[0];
        let gm_over_gds = &self.columns[1];
        let last = vgs.len() - 1;
        if vgs_v <= vgs[0] {
            let density = self.density_ua_per_um[0] * ((vgs_v - vgs[0]) * gm_over_id[0]).exp();
            return Some((density, gm_over_id[0], gm_over_gds[0]));
        }
        if !(vgs_v <= vgs[last]) {
            return None;
        }
        let index = vgs.windows(2).position(|pair| vgs_v <= pair[1])?;
        let t = (vgs_v - vgs[index]) / (vgs[index + 1] - vgs[index]);
        let (d0, d1) = (self.density_ua_per_um[index].ln(), self.density_ua_per_um[index + 1].ln());
        let density = (d0 + t * (d1 - d0)).exp();
        let between = |column: &Vec<f64>| column[index] + t * (column[index + 1] - column[index]);
        Some((density, between(gm_over_id), between(gm_over_gds)))
    }

    /// The density at which gm/Id takes a value, on the falling part of the curve
    pub fn density_at_gm_over_id(&self, gm_over_id: f64) -> Result<f64, SizerError> {
        let column = &self.columns[0];
        for index in 0..column.len() - 1 {
            let (g0, g1) = (column[index], column[index + 1]);
            if g1 >= g0 {
                return Err(SizerError::model(format!(
                    "{}: gm/Id does not fall with density",
                    self.label
                )));
            }
            if gm_over_id <= g0 && gm_over_id >= g1 {
                let (x0, x1) = (
                    self.density_ua_per_um[index].ln(),
                    self.density_ua_per_um[index + 1].ln(),
                );
                return Ok((x0 + (gm_over_id - g0) / (g1 - g0) * (x1 - x0)).exp());
            }
        }
        Err(SizerError::model(format!(
            "{}: gm/Id {gm_over_id} is outside the table's {} to {}",
            self.label,
            column.last().unwrap(),
            column[0]
        )))
    }

    /// Blend of two curves on one density grid, a share t of the second
    fn blend(&self, other: &Curve, t: f64, label: &str) -> Result<Curve, SizerError> {
        if self.density_ua_per_um != other.density_ua_per_um {
            return Err(SizerError::model(format!(
                "{label}: the tables either side have different density grids"
            )));
        }
        let mix = |a: &Vec<f64>, b: &Vec<f64>| {
            a.iter()
                .zip(b)
                .map(|(x, y)| x + t * (y - x))
                .collect::<Vec<f64>>()
        };
        let columns =
            std::array::from_fn(|column| mix(&self.columns[column], &other.columns[column]));
        Ok(Curve {
            label: label.to_string(),
            density_ua_per_um: self.density_ua_per_um.clone(),
            columns,
        })
    }
}

/// A process and temperature of the table
#[derive(Debug, Clone, PartialEq)]
pub struct Condition {
    pub process: String,
    pub temp_c: f64,
}

/// Curves of one corner, by length and bias
pub trait Lookup {
    fn curve(&self, length_um: f64, vsb_v: f64, vds_v: f64) -> Result<Curve, SizerError>;
}

/// The table at one process and temperature
pub struct CornerTable<'a> {
    pub nfet: &'a Nfet,
    pub condition: Condition,
}

impl Lookup for CornerTable<'_> {
    /// Linear in vsb and in vds between the grid points either side. A vds above the grid takes the top
    /// point. Only the replica branches' headroom entries look up there, and Vdsat moves by at most 5 %
    /// between the grid's two top drain voltages, a few mV against their margins of over 0.5 V. gm/gds
    /// is far from flat in vds, so no gain figure may be read above the grid. A vds below the grid or a
    /// vsb outside it is an error.
    fn curve(&self, length_um: f64, vsb_v: f64, vds_v: f64) -> Result<Curve, SizerError> {
        let Condition { process, temp_c } = &self.condition;
        let label =
            format!("nfet L {length_um} um {process} {temp_c} C vsb {vsb_v:.3} V vds {vds_v:.3} V");
        let length = self
            .nfet
            .lengths
            .iter()
            .find(|entry| (entry.length_um - length_um).abs() < 1e-9)
            .ok_or_else(|| {
                SizerError::model(format!("{label}: the table has no length {length_um} um"))
            })?;
        let tables: Vec<&BiasTable> = length
            .tables
            .iter()
            .filter(|table| table.process == *process && (table.temp_c - temp_c).abs() < 1e-9)
            .collect();
        if tables.is_empty() {
            return Err(SizerError::model(format!(
                "{label}: the table has no {process} corner at {temp_c} C"
            )));
        }

        let grid = |values: Vec<f64>| {
            let mut values = values;
            values.sort_by(|a, b| a.partial_cmp(b).unwrap());
            values.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            values
        };
        let vsb_grid = grid(tables.iter().map(|table| table.vsb_v).collect());
        let vds_grid = grid(tables.iter().map(|table| table.vds_v).collect());
        let (vsb_low, vsb_high) = (vsb_grid[0], *vsb_grid.last().unwrap());
        if !(vsb_v >= vsb_low - 1e-9 && vsb_v <= vsb_high + 1e-9) {
            return Err(SizerError::model(format!(
                "{label}: vsb is outside the table's {vsb_low} to {vsb_high} V"
            )));
        }
        if !(vds_v >= vds_grid[0] - 1e-9) {
            return Err(SizerError::model(format!(
                "{label}: vds is below the table's {} V",
                vds_grid[0]
            )));
        }
        let vds_used = vds_v.min(*vds_grid.last().unwrap());

        let table = |vsb: f64, vds: f64| -> Result<Curve, SizerError> {
            let found = tables
                .iter()
                .find(|table| (table.vsb_v - vsb).abs() < 1e-9 && (table.vds_v - vds).abs() < 1e-9)
                .ok_or_else(|| {
                    SizerError::model(format!(
                        "{label}: the table has no point at vsb {vsb} V vds {vds} V"
                    ))
                })?;
            let columns = [
                found.gm_over_id.clone(),
                found.gm_over_gds.clone(),
                found.vgs_v.clone(),
                found.vdsat_v.clone(),
                found.cgs_ff_per_um.clone(),
                found.cgd_ff_per_um.clone(),
            ];
            Curve::new(&label, found.density_ua_per_um.clone(), columns).map_err(SizerError::model)
        };
        let bracket = |grid: &[f64], value: f64| -> (f64, f64, f64) {
            if grid.len() == 1 {
                return (grid[0], grid[0], 0.0);
            }
            let index = grid
                .windows(2)
                .position(|pair| value <= pair[1] + 1e-12)
                .unwrap_or(grid.len() - 2);
            let (low, high) = (grid[index], grid[index + 1]);
            (low, high, ((value - low) / (high - low)).clamp(0.0, 1.0))
        };
        let (vsb0, vsb1, s) = bracket(&vsb_grid, vsb_v);
        let (vds0, vds1, t) = bracket(&vds_grid, vds_used);
        let low_vsb = table(vsb0, vds0)?.blend(&table(vsb0, vds1)?, t, &label)?;
        let high_vsb = table(vsb1, vds0)?.blend(&table(vsb1, vds1)?, t, &label)?;
        low_vsb.blend(&high_vsb, s, &label)
    }
}

impl DeviceTable {
    pub fn read(path: &Path) -> Result<DeviceTable, SizerError> {
        let table: DeviceTable = read_toml(path)?;
        table.check(path)?;
        Ok(table)
    }

    fn check(&self, path: &Path) -> Result<(), SizerError> {
        let fail = |key: &str, message: String| Err(SizerError::input(path, key, message));
        if self.nfet_01v8.lengths.is_empty() {
            return fail("nfet_01v8.lengths", "no length is listed".into());
        }
        for (i, length) in self.nfet_01v8.lengths.iter().enumerate() {
            for (j, table) in length.tables.iter().enumerate() {
                let columns = [
                    table.gm_over_id.clone(),
                    table.gm_over_gds.clone(),
                    table.vgs_v.clone(),
                    table.vdsat_v.clone(),
                    table.cgs_ff_per_um.clone(),
                    table.cgd_ff_per_um.clone(),
                ];
                if let Err(message) =
                    Curve::new(&table.corner, table.density_ua_per_um.clone(), columns)
                {
                    return fail(&format!("nfet_01v8.lengths[{i}].tables[{j}]"), message);
                }
            }
        }
        let nfet = &self.nfet_01v8;
        if nfet.mc_geometries.is_empty() || nfet.mc_geometries.len() != nfet.mc_sigma_mv.len() {
            return fail(
                "nfet_01v8.mc_sigma_mv",
                "needs one sigma for each of mc_geometries".into(),
            );
        }

        // the convention must reproduce avt_mv_um_mc at the largest geometry
        let largest = (0..nfet.mc_geometries.len())
            .max_by(|a, b| {
                let area = |k: usize| nfet.mc_geometries[k][0] * nfet.mc_geometries[k][1];
                area(*a).partial_cmp(&area(*b)).unwrap()
            })
            .unwrap();
        let single = self.threshold_coefficient_at(largest);
        let expected = single * self.pair_factor(path)?;
        if ((nfet.avt_mv_um_mc - expected) / expected).abs() > 0.01 {
            return fail(
                "nfet_01v8.avt_mv_um_mc",
                format!(
                    "{} mV um does not follow from mc_sigma_mv under the {} convention ({expected:.4} mV um)",
                    nfet.avt_mv_um_mc, nfet.pelgrom_convention
                ),
            );
        }
        for (index, junction) in self.nfet_01v8.junctions.iter().enumerate() {
            let grid = &junction.reverse_v;
            let sized = grid.len() >= 2
                && junction.area_ff_per_um2.len() == grid.len()
                && junction.perimeter_ff_per_um.len() == grid.len();
            let rising = grid.windows(2).all(|pair| pair[1] > pair[0]);
            let positive = junction.area_ff_per_um2.iter().chain(&junction.perimeter_ff_per_um).all(|value| *value > 0.0);
            if !(sized && rising && positive) {
                return fail(
                    &format!("nfet_01v8.junctions[{index}]"),
                    "needs a rising reverse_v grid of two points or more and a positive capacitance at each".into(),
                );
            }
        }
        if let Err(message) = self.wiring.check() {
            return fail("wiring", message);
        }
        Ok(())
    }

    /// 1 for coefficients of a single device, sqrt 2 for coefficients of a pair difference
    fn pair_factor(&self, path: &Path) -> Result<f64, SizerError> {
        match self.nfet_01v8.pelgrom_convention.as_str() {
            "single_device" => Ok(1.0),
            "pair" => Ok(std::f64::consts::SQRT_2),
            other => Err(SizerError::input(
                path,
                "nfet_01v8.pelgrom_convention",
                format!("unknown convention {other:?}"),
            )),
        }
    }

    /// Single-device threshold coefficient of one measured geometry, in mV um. mc_sigma_mv is the sigma
    /// of the difference of a pair, so it is divided by sqrt 2 whatever the table's convention.
    fn threshold_coefficient_at(&self, index: usize) -> f64 {
        let [width, length] = self.nfet_01v8.mc_geometries[index];
        self.nfet_01v8.mc_sigma_mv[index] * (width * length).sqrt() / std::f64::consts::SQRT_2
    }

    /// Single-device threshold coefficient of the measured geometry nearest a device, first by
    /// length and then by finger width, both on a log scale
    pub fn threshold_coefficient(&self, finger_width_um: f64, length_um: f64) -> (f64, [f64; 2]) {
        let geometries = &self.nfet_01v8.mc_geometries;
        let distance = |a: f64, b: f64| (a.ln() - b.ln()).abs();
        let best = (0..geometries.len())
            .min_by(|&a, &b| {
                let key = |k: usize| {
                    (
                        distance(geometries[k][1], length_um),
                        distance(geometries[k][0], finger_width_um),
                    )
                };
                let (ka, kb) = (key(a), key(b));
                if (ka.0 - kb.0).abs() > 1e-9 {
                    ka.0.partial_cmp(&kb.0).unwrap()
                } else {
                    ka.1.partial_cmp(&kb.1).unwrap()
                }
            })
            .unwrap();
        (self.threshold_coefficient_at(best), geometries[best])
    }

    /// Single-device body mismatch of the resistor in % um. The resistor section states no convention,
    /// so the nfet section's, which the generator writes for the whole table, is applied.
    pub fn resistor_mismatch_pct_um(&self, path: &Path) -> Result<f64, SizerError> {
        Ok(self.res_xhigh_po.mismatch_pct_um_mc / self.pair_factor(path)?)
    }

    pub fn length(&self, length_um: f64) -> Result<&Length, SizerError> {
        self.nfet_01v8
            .lengths
            .iter()
            .find(|entry| (entry.length_um - length_um).abs() < 1e-9)
            .ok_or_else(|| {
                SizerError::model(format!(
                    "nfet L {length_um} um: the table has no such length"
                ))
            })
    }

    pub fn junction(&self, condition: &Condition) -> Result<&Junction, SizerError> {
        self.nfet_01v8
            .junctions
            .iter()
            .find(|entry| entry.process == condition.process && (entry.temp_c - condition.temp_c).abs() < 1e-9)
            .ok_or_else(|| {
                SizerError::model(format!(
                    "the table has no junctions at {} {} C",
                    condition.process, condition.temp_c
                ))
            })
    }

    pub fn corner(&self, condition: Condition) -> CornerTable<'_> {
        CornerTable {
            nfet: &self.nfet_01v8,
            condition,
        }
    }
}
