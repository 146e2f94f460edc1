//! Gain lost to capacitance added at the quad's common sources, from node A solved over the LO cycle.

use std::f64::consts::PI;
use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

use super::error::SizerError;
use super::table::{Condition, DeviceTable, Lookup};

// SETTINGS

/// Below the table's lowest vds the current is scaled by tanh(vds / (KNEE vdsat)), fitted to the on
/// switch of the 1.2 V LO runs at tt.
const KNEE: f64 = 0.75;
const TRIODE_STEP_V: f64 = 1e-4;
const BODY_STEP_V: f64 = 0.05;
const ORDERS: i64 = 15;

/// Resolution of the cycle
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resolution {
    pub phases: usize,
    pub substeps: usize,
    pub cycles: usize,
    pub passes: usize,
}

impl Resolution {
    /// The study's own resolution
    pub const STUDY: Resolution = Resolution {
        phases: 256,
        substeps: 4,
        cycles: 4,
        passes: 5,
    };

    /// The sizer's resolution. The drains' ripple needs all five passes once the LO is raised, while
    /// the steps and cycles can be cut, so the loss stays within 1 % of the study's resolution up to
    /// twice the locked LO.
    pub const SIZER: Resolution = Resolution {
        phases: 128,
        substeps: 1,
        cycles: 2,
        passes: 5,
    };
}

// INPUTS

/// The bias grid of one length in the device table
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub vsb_v: Vec<f64>,
    pub vds_v: Vec<f64>,
}

impl Grid {
    pub fn of(table: &DeviceTable, condition: &Condition, length_um: f64) -> Result<Grid, SizerError> {
        let length = table.length(length_um)?;
        let sorted = |values: Vec<f64>| {
            let mut values = values;
            values.sort_by(f64::total_cmp);
            values.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            values
        };
        let tables = length.tables.iter().filter(|entry| {
            entry.process == condition.process && (entry.temp_c - condition.temp_c).abs() < 1e-9
        });
        let grid = Grid {
            vsb_v: sorted(tables.clone().map(|entry| entry.vsb_v).collect()),
            vds_v: sorted(tables.map(|entry| entry.vds_v).collect()),
        };
        if grid.vsb_v.len() < 2 || grid.vds_v.len() < 2 {
            return Err(SizerError::model(format!(
                "nfet L {length_um} um {} {} C: the table holds no grid of vsb and vds",
                condition.process, condition.temp_c
            )));
        }
        Ok(grid)
    }
}

/// One corner's stage as node A sees it, in V, A, ohm, F and Hz
#[derive(Debug, Clone, PartialEq)]
pub struct Node {
    pub quad_length_um: f64,
    pub quad_um: f64,
    pub pair_length_um: f64,
    pub pair_um: f64,
    pub quad_grid: Grid,
    pub pair_grid: Grid,
    pub vlob: f64,
    pub drain_v: f64,
    pub a: f64,
    pub sa: f64,
    pub tail_a: f64,
    /// differential LO amplitude at the gates, V peak
    pub lo_gate_vpk: f64,
    pub load_ohm: f64,
    pub filter_f: f64,
    pub coupling_f: f64,
    pub r_if_load: f64,
    pub c_if_load: f64,
    pub f_lo: f64,
    pub f_rf: [f64; 2],
}

/// Capacitance added at A and likewise at B, in F
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Added {
    /// A to VSS
    pub ground_f: f64,
    /// A to the pair's source SA
    pub source_f: f64,
    /// A to B
    pub partner_f: f64,
}

fn invalid(message: String) -> SizerError {
    SizerError::model(format!("node A: {message}"))
}

impl Node {
    fn check(&self) -> Result<(), SizerError> {
        let positive = [
            ("quad_length_um", self.quad_length_um),
            ("quad_um", self.quad_um),
            ("pair_length_um", self.pair_length_um),
            ("pair_um", self.pair_um),
            ("tail_a", self.tail_a),
            ("lo_gate_vpk", self.lo_gate_vpk),
            ("load_ohm", self.load_ohm),
            ("filter_f", self.filter_f),
            ("coupling_f", self.coupling_f),
            ("r_if_load", self.r_if_load),
            ("f_lo", self.f_lo),
            ("f_rf1", self.f_rf[0]),
            ("f_rf2", self.f_rf[1]),
        ];
        for (name, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                return Err(invalid(format!("{name} is {value}, not a positive number")));
            }
        }
        let finite = [
            ("vlob", self.vlob),
            ("drain_v", self.drain_v),
            ("a", self.a),
            ("sa", self.sa),
            ("c_if_load", self.c_if_load),
        ];
        for (name, value) in finite {
            if !value.is_finite() {
                return Err(invalid(format!("{name} is {value}, not a number")));
            }
        }
        if self.c_if_load < 0.0 {
            return Err(invalid(format!("c_if_load is {}, below zero", self.c_if_load)));
        }
        Ok(())
    }
}

impl Added {
    fn check(&self) -> Result<(), SizerError> {
        for (name, value) in [
            ("to VSS", self.ground_f),
            ("to SA", self.source_f),
            ("to B", self.partner_f),
        ] {
            if !(value.is_finite() && value >= 0.0) {
                return Err(invalid(format!(
                    "a capacitance {name} of {value} F is not a number of at least 0"
                )));
            }
        }
        Ok(())
    }
}

// COMPLEX ARITHMETIC

#[derive(Debug, Clone, Copy, Default, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn conj(self) -> Complex {
        Complex::new(self.re, -self.im)
    }

    fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    fn inv(self) -> Complex {
        let d = self.norm_sqr();
        Complex::new(self.re / d, -self.im / d)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, other: f64) -> Complex {
        Complex::new(self.re * other, self.im * other)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        self * other.inv()
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl AddAssign for Complex {
    fn add_assign(&mut self, other: Complex) {
        *self = *self + other;
    }
}

impl SubAssign for Complex {
    fn sub_assign(&mut self, other: Complex) {
        *self = *self - other;
    }
}

/// Gaussian elimination with partial pivoting, on a row-major square matrix
fn solve(matrix: &mut [Complex], right: &mut [Complex], size: usize) -> Result<(), SizerError> {
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| {
                matrix[a * size + column]
                    .norm_sqr()
                    .total_cmp(&matrix[b * size + column].norm_sqr())
            })
            .unwrap();
        if !(matrix[pivot * size + column].norm_sqr() > 0.0) {
            return Err(invalid("the harmonic balance is singular".into()));
        }
        if pivot != column {
            for k in 0..size {
                matrix.swap(pivot * size + k, column * size + k);
            }
            right.swap(pivot, column);
        }
        let inverse = matrix[column * size + column].inv();
        for row in column + 1..size {
            let factor = matrix[row * size + column] * inverse;
            if factor == Complex::ZERO {
                continue;
            }
            for k in column..size {
                let term = factor * matrix[column * size + k];
                matrix[row * size + k] -= term;
            }
            let term = factor * right[column];
            right[row] -= term;
        }
    }
    for row in (0..size).rev() {
        let mut sum = right[row];
        for k in row + 1..size {
            sum -= matrix[row * size + k] * right[k];
        }
        right[row] = sum / matrix[row * size + row];
    }
    Ok(())
}

// DEVICE TABLE

const GM_OVER_ID: usize = 0;
const GM_OVER_GDS: usize = 1;
const VGS: usize = 2;
const VDSAT: usize = 3;
const CGS: usize = 4;
const CGD: usize = 5;
const COLUMNS: usize = 6;

/// Position in the vsb and vds grid with its four weights
#[derive(Debug, Clone, Copy)]
struct Cell {
    corners: [usize; 4],
    weights: [f64; 4],
}

/// Figures of one device at a bias, in A, S and F
#[derive(Debug, Clone, Copy)]
struct Small {
    gm: f64,
    gmb: f64,
    gds: f64,
    cgs: f64,
    cgd: f64,
}

/// The table's curves of one device at every grid point, blended linearly in vsb and vds
struct Device {
    width_um: f64,
    vsb: Vec<f64>,
    vds: Vec<f64>,
    density: Vec<f64>,
    log_density: Vec<f64>,
    /// by vsb, vds, density and column
    values: Vec<f64>,
}

fn bracket(grid: &[f64], value: f64) -> (usize, f64) {
    let below = grid.partition_point(|&point| point < value);
    let index = below.saturating_sub(1).min(grid.len() - 2);
    (index, (value - grid[index]) / (grid[index + 1] - grid[index]))
}

/// np.interp over a rising grid, held at its ends
fn interpolate(x: f64, grid: &[f64], value: impl Fn(usize) -> f64) -> f64 {
    let last = grid.len() - 1;
    if x <= grid[0] {
        return value(0);
    }
    if x >= grid[last] {
        return value(last);
    }
    let index = grid.partition_point(|&point| point <= x) - 1;
    let t = (x - grid[index]) / (grid[index + 1] - grid[index]);
    value(index) + t * (value(index + 1) - value(index))
}

impl Device {
    fn new(lookup: &dyn Lookup, grid: &Grid, length_um: f64, width_um: f64) -> Result<Device, SizerError> {
        if grid.vsb_v.len() < 2 || grid.vds_v.len() < 2 {
            return Err(invalid(format!("the grid of L {length_um} um has fewer than two points")));
        }
        let mut density = Vec::new();
        let mut values = Vec::new();
        for &vsb in &grid.vsb_v {
            for &vds in &grid.vds_v {
                let curve = lookup.curve(length_um, vsb, vds)?;
                if density.is_empty() {
                    density = curve.density_ua_per_um.clone();
                } else if curve.density_ua_per_um != density {
                    return Err(invalid(format!(
                        "the tables of L {length_um} um differ in their density grids"
                    )));
                }
                for &point in &density {
                    let point = curve.at(point)?;
                    values.extend([
                        point.gm_over_id,
                        point.gm_over_gds,
                        point.vgs_v,
                        point.vdsat_v,
                        point.cgs_ff_per_um,
                        point.cgd_ff_per_um,
                    ]);
                }
            }
        }
        Ok(Device {
            width_um,
            vsb: grid.vsb_v.clone(),
            vds: grid.vds_v.clone(),
            log_density: density.iter().map(|value| value.ln()).collect(),
            density,
            values,
        })
    }

    /// A vsb beyond the grid is extrapolated along the last two tables, a vds beyond it is held
    fn cell(&self, vsb: f64, vds: f64) -> Cell {
        let (i, s) = bracket(&self.vsb, vsb);
        let vds = vds.clamp(self.vds[0], self.vds[self.vds.len() - 1]);
        let (j, t) = bracket(&self.vds, vds);
        let stride = self.density.len() * COLUMNS;
        let at = |i: usize, j: usize| (i * self.vds.len() + j) * stride;
        Cell {
            corners: [at(i, j), at(i, j + 1), at(i + 1, j), at(i + 1, j + 1)],
            weights: [(1.0 - s) * (1.0 - t), (1.0 - s) * t, s * (1.0 - t), s * t],
        }
    }

    fn value(&self, cell: &Cell, column: usize, index: usize) -> f64 {
        let offset = index * COLUMNS + column;
        (0..4)
            .map(|k| cell.weights[k] * self.values[cell.corners[k] + offset])
            .sum()
    }

    /// Density at a gate-source voltage, exponential below the table as in the sizer
    fn forward(&self, cell: &Cell, vgs: f64) -> f64 {
        let last = self.density.len() - 1;
        let first_vgs = self.value(cell, VGS, 0);
        if vgs <= first_vgs {
            return self.density[0] * ((vgs - first_vgs) * self.value(cell, GM_OVER_ID, 0)).exp();
        }
        let last_vgs = self.value(cell, VGS, last);
        if vgs >= last_vgs {
            let before = self.value(cell, VGS, last - 1);
            let slope = (self.log_density[last] - self.log_density[last - 1]) / (last_vgs - before);
            return (self.log_density[last] + slope * (vgs - last_vgs)).exp();
        }
        let (mut low, mut high) = (0, last);
        while high - low > 1 {
            let middle = (low + high) / 2;
            if self.value(cell, VGS, middle) <= vgs {
                low = middle;
            } else {
                high = middle;
            }
        }
        let (v0, v1) = (self.value(cell, VGS, low), self.value(cell, VGS, high));
        let t = (vgs - v0) / (v1 - v0);
        (self.log_density[low] + t * (self.log_density[high] - self.log_density[low])).exp()
    }

    fn column(&self, cell: &Cell, density: f64, column: usize) -> f64 {
        interpolate(density.ln(), &self.log_density, |index| self.value(cell, column, index))
    }

    fn scaled_current(&self, cell: &Cell, vgs: f64, vds: f64) -> (f64, f64) {
        let mut density = self.forward(cell, vgs);
        let unscaled = density;
        let floor = self.vds[0];
        if vds < floor {
            let knee = KNEE * self.column(cell, density, VDSAT);
            density *= (vds.max(0.0) / knee).tanh() / (floor / knee).tanh();
        }
        (density * self.width_um * 1e-6, unscaled)
    }

    fn current(&self, vgs: f64, vsb: f64, vds: f64) -> f64 {
        self.scaled_current(&self.cell(vsb, vds), vgs, vds).0
    }

    /// Current and Cgs at a bias
    fn charge_point(&self, vgs: f64, vsb: f64, vds: f64) -> (f64, f64) {
        let cell = self.cell(vsb, vds);
        let (current, density) = self.scaled_current(&cell, vgs, vds);
        (current, self.column(&cell, density, CGS) * self.width_um * 1e-15)
    }

    fn point(&self, vgs: f64, vsb: f64, vds: f64) -> Small {
        let cell = self.cell(vsb, vds);
        let (current, density) = self.scaled_current(&cell, vgs, vds);
        let gm_over_id = self.column(&cell, density, GM_OVER_ID);
        let gm_over_gds = self.column(&cell, density, GM_OVER_GDS);
        let (gm, gds) = if vds >= self.vds[0] {
            let gm = gm_over_id * current;
            (gm, gm / gm_over_gds)
        } else {
            let step = TRIODE_STEP_V;
            (
                (self.current(vgs + step, vsb, vds) - self.current(vgs - step, vsb, vds)) / (2.0 * step),
                (self.current(vgs, vsb, vds + step) - self.current(vgs, vsb, vds - step)) / (2.0 * step),
            )
        };

        // The table holds no gmb, so it is the current's fall with vsb at a fixed vgs.
        let gmb = (self.current(vgs, vsb - BODY_STEP_V, vds) - self.current(vgs, vsb + BODY_STEP_V, vds))
            / (2.0 * BODY_STEP_V);
        Small {
            gm,
            gmb: gmb.max(0.0),
            gds,
            cgs: self.column(&cell, density, CGS) * self.width_um * 1e-15,
            cgd: self.column(&cell, density, CGD) * self.width_um * 1e-15,
        }
    }

    fn vgs_at(&self, current: f64, vsb: f64, vds: f64) -> Result<f64, SizerError> {
        let density = current / (self.width_um * 1e-6);
        let (low, high) = (self.density[0], self.density[self.density.len() - 1]);
        if !(density >= low && density <= high) {
            return Err(invalid(format!(
                "{density:.3} uA/um lies outside the table's {low} to {high} uA/um"
            )));
        }
        let cell = self.cell(vsb, vds);
        Ok(interpolate(density.ln(), &self.log_density, |index| self.value(&cell, VGS, index)))
    }
}

// LO CYCLE OF NODE A

fn port_admittance(omega: f64, node: &Node) -> Complex {
    let load = Complex::new(node.r_if_load, 0.0)
        / Complex::new(1.0, omega * node.r_if_load * node.c_if_load);
    let coupling = Complex::new(0.0, omega * node.coupling_f).inv();
    (coupling + load).inv()
}

fn common_admittance(omega: f64, node: &Node, cgd_quad: f64) -> Complex {
    Complex::new(1.0 / node.load_ohm, omega * 2.0 * cgd_quad) + port_admittance(omega, node)
}

fn difference_admittance(omega: f64, node: &Node, cgd_quad: f64) -> Complex {
    common_admittance(omega, node, cgd_quad) + Complex::new(0.0, omega * 2.0 * node.filter_f)
}

/// Fourier coefficients X_n of real samples, n from 0 to orders
fn coefficients(samples: &[f64], orders: usize, table: &[(f64, f64)]) -> Vec<Complex> {
    let count = samples.len();
    (0..=orders)
        .map(|n| {
            let mut sum = Complex::ZERO;
            for (p, &sample) in samples.iter().enumerate() {
                let (cos, sin) = table[(n * p) % count];
                sum += Complex::new(sample * cos, -sample * sin);
            }
            sum * (1.0 / count as f64)
        })
        .collect()
}

/// Node A, the drains and the devices at each LO phase
pub struct Cycle {
    /// node A at each phase, V
    pub level: Vec<f64>,
    /// dV_A/dt at each phase, V/s
    pub slope: Vec<f64>,
    pub drain: Vec<f64>,
    source_1: Vec<f64>,
    source_2: Vec<f64>,
    gds_1: Vec<f64>,
    gds_2: Vec<f64>,
    cgs: Vec<f64>,
    gm_pair: Vec<f64>,
    gds_pair: Vec<f64>,
    cgd_pair: f64,
    cgd_quad: f64,
}

struct Solver<'a> {
    node: &'a Node,
    quad: Device,
    pair: Device,
    resolution: Resolution,
    /// cos and sin of 2 pi p / phases
    turns: Vec<(f64, f64)>,
}

impl Solver<'_> {
    fn gates(&self, time: f64) -> ([f64; 2], [f64; 2]) {
        let half = self.node.lo_gate_vpk / 2.0;
        let omega = 2.0 * PI * self.node.f_lo;
        let (sin, cos) = (omega * time).sin_cos();
        let (swing, slope) = (half * sin, half * omega * cos);
        ([self.node.vlob + swing, self.node.vlob - swing], [slope, -slope])
    }

    fn drain_at(&self, drain: &[f64], time: f64) -> f64 {
        let phases = drain.len();
        let position = (time * self.node.f_lo).rem_euclid(1.0) * phases as f64;
        let index = position as usize;
        let fraction = position - index as f64;
        drain[index % phases] * (1.0 - fraction) + drain[(index + 1) % phases] * fraction
    }

    fn rate(&self, drain: &[f64], c_ground: f64, time: f64, level: f64) -> f64 {
        let drain = self.drain_at(drain, time);
        let (levels, slopes) = self.gates(time);
        let mut currents = 0.0;
        let mut inject = 0.0;
        let mut capacitance = c_ground;
        for (gate, gate_slope) in levels.into_iter().zip(slopes) {
            let (current, cgs) = self.quad.charge_point(gate - level, level, drain - level);
            currents += current;
            inject += cgs * gate_slope;
            capacitance += cgs;
        }
        (currents - self.node.tail_a + inject) / capacitance
    }

    fn integrated(&self, drain: &[f64], c_ground: f64, start: f64) -> (Vec<f64>, Vec<f64>) {
        let Resolution {
            phases,
            substeps,
            cycles,
            ..
        } = self.resolution;
        let step = 1.0 / (self.node.f_lo * (phases * substeps) as f64);
        let mut levels = vec![0.0; phases];
        let mut slopes = vec![0.0; phases];
        let mut level = start;
        let mut time = 0.0;
        for cycle in 0..cycles {
            for index in 0..phases * substeps {
                let k1 = self.rate(drain, c_ground, time, level);
                if cycle == cycles - 1 && index % substeps == 0 {
                    levels[index / substeps] = level;
                    slopes[index / substeps] = k1;
                }
                let k2 = self.rate(drain, c_ground, time + step / 2.0, level + step / 2.0 * k1);
                let k3 = self.rate(drain, c_ground, time + step / 2.0, level + step / 2.0 * k2);
                let k4 = self.rate(drain, c_ground, time + step, level + step * k3);
                level += step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
                time += step;
            }
        }
        (levels, slopes)
    }

    fn cycle(&self, added: &Added) -> Result<Cycle, SizerError> {
        let node = self.node;
        let phases = self.resolution.phases;

        // BIAS CAPACITANCES
        let v_pair = node.a - node.sa;
        let cgd_pair = self
            .pair
            .point(self.pair.vgs_at(node.tail_a, node.sa, v_pair)?, node.sa, v_pair)
            .cgd;
        let balanced =
            node.vlob - self.quad.vgs_at(node.tail_a / 2.0, node.a, node.drain_v - node.a)?;
        let cgd_quad = self
            .quad
            .point(node.vlob - balanced, balanced, node.drain_v - balanced)
            .cgd;

        // TRAJECTORY WITH THE DRAINS' RIPPLE
        // A to B carries no charging current, because A and B move together at 2 f_LO.
        let impedance: Vec<Complex> = (0..=phases / 2)
            .map(|order| match order {
                0 => Complex::ZERO,
                _ => common_admittance(2.0 * PI * node.f_lo * order as f64, node, cgd_quad).inv(),
            })
            .collect();
        let times: Vec<f64> = (0..phases)
            .map(|p| p as f64 / (phases as f64 * node.f_lo))
            .collect();
        let c_ground = cgd_pair + added.ground_f;
        let mut drain = vec![node.drain_v; phases];
        let mut level = Vec::new();
        let mut slope = Vec::new();
        for _ in 0..self.resolution.passes.max(1) {
            (level, slope) = self.integrated(&drain, c_ground, balanced);
            let switches: Vec<f64> = (0..phases)
                .map(|p| {
                    self.gates(times[p])
                        .0
                        .iter()
                        .map(|gate| {
                            self.quad
                                .current(gate - level[p], level[p], drain[p] - level[p])
                        })
                        .sum()
                })
                .collect();
            let mean = switches.iter().sum::<f64>() / phases as f64;
            let centred: Vec<f64> = switches.iter().map(|value| value - mean).collect();
            let spectrum = coefficients(&centred, phases / 2, &self.turns);
            for p in 0..phases {
                let mut ripple = 0.0;
                for (order, (value, z)) in spectrum.iter().zip(&impedance).enumerate().skip(1) {
                    let (cos, sin) = self.turns[(order * p) % phases];
                    let term = (*value * *z * Complex::new(cos, sin)).re;
                    let twice = if 2 * order == phases { 1.0 } else { 2.0 };
                    ripple += twice * term;
                }
                drain[p] = node.drain_v - ripple;
            }
            if !level.iter().all(|value| value.is_finite()) {
                return Err(invalid("node A does not settle over the LO cycle".into()));
            }
        }

        // DEVICES AT EACH PHASE
        // The current through C(A, SA) returns through M5, so M5 carries the tail less that current.
        let mut cycle = Cycle {
            level,
            slope,
            drain,
            source_1: Vec::with_capacity(phases),
            source_2: Vec::with_capacity(phases),
            gds_1: Vec::with_capacity(phases),
            gds_2: Vec::with_capacity(phases),
            cgs: Vec::with_capacity(phases),
            gm_pair: Vec::with_capacity(phases),
            gds_pair: Vec::with_capacity(phases),
            cgd_pair,
            cgd_quad,
        };
        for p in 0..phases {
            let (level, drain) = (cycle.level[p], cycle.drain[p]);
            let gates = self.gates(times[p]).0;
            let [one, two] = gates.map(|gate| self.quad.point(gate - level, level, drain - level));
            let current = node.tail_a - added.source_f * cycle.slope[p];
            let v_pair = level - node.sa;
            let pair = self
                .pair
                .point(self.pair.vgs_at(current, node.sa, v_pair)?, node.sa, v_pair);
            cycle.source_1.push(one.gm + one.gmb + one.gds);
            cycle.source_2.push(two.gm + two.gmb + two.gds);
            cycle.gds_1.push(one.gds);
            cycle.gds_2.push(two.gds);
            cycle.cgs.push(one.cgs + two.cgs);
            cycle.gm_pair.push(pair.gm);
            cycle.gds_pair.push(pair.gds);
        }
        Ok(cycle)
    }

    /// IF voltage on one drain per volt of RF at M5's gate, by harmonic balance of node A and the
    /// drains at f_rf + k f_lo
    fn conversion(&self, cycle: &Cycle, added: &Added, f_rf: f64) -> Result<f64, SizerError> {
        let node = self.node;
        let span = 2 * ORDERS as usize;
        let sum = |a: &[f64], b: &[f64], sign: f64| -> Vec<f64> {
            a.iter().zip(b).map(|(x, y)| x + sign * y).collect()
        };
        let c_small = cycle.cgd_pair + added.ground_f + added.source_f + 2.0 * added.partner_f;
        let spectrum = |samples: &[f64]| {
            let positive = coefficients(samples, span, &self.turns);
            move |n: i64| {
                let value = positive[n.unsigned_abs() as usize];
                if n < 0 {
                    value.conj()
                } else {
                    value
                }
            }
        };
        let node_g = spectrum(&sum(&sum(&cycle.source_1, &cycle.source_2, 1.0), &cycle.gds_pair, 1.0));
        let steer = spectrum(&sum(&cycle.source_1, &cycle.source_2, -1.0));
        let back = spectrum(&sum(&cycle.gds_1, &cycle.gds_2, -1.0));
        let load = spectrum(&sum(&cycle.gds_1, &cycle.gds_2, 1.0));
        let capacitance = spectrum(&cycle.cgs.iter().map(|value| value + c_small).collect::<Vec<_>>());
        let source = spectrum(&cycle.gm_pair);

        let count = (2 * ORDERS + 1) as usize;
        let size = 2 * count;
        let mut matrix = vec![Complex::ZERO; size * size];
        let mut right = vec![Complex::ZERO; size];
        for (i, k) in (-ORDERS..=ORDERS).enumerate() {
            let omega = 2.0 * PI * (f_rf + k as f64 * node.f_lo);
            matrix[(count + i) * size + count + i] += difference_admittance(omega, node, cycle.cgd_quad);
            for (j, m) in (-ORDERS..=ORDERS).enumerate() {
                let q = k - m;
                matrix[i * size + j] += node_g(q) + Complex::new(0.0, omega) * capacitance(q);
                matrix[i * size + count + j] -= back(q);
                matrix[(count + i) * size + j] -= steer(q);
                matrix[(count + i) * size + count + j] += load(q);
            }
            right[i] = -source(k);
        }
        solve(&mut matrix, &mut right, size)?;
        Ok(right[count + (ORDERS - 1) as usize].norm())
    }
}

/// The model of node A at one stage, with its device curves fetched once
pub struct NodeModel<'a> {
    solver: Solver<'a>,
}

impl<'a> NodeModel<'a> {
    pub fn new(lookup: &dyn Lookup, node: &'a Node, resolution: Resolution) -> Result<Self, SizerError> {
        node.check()?;
        if resolution.phases < 4 * ORDERS as usize || resolution.phases % 2 != 0 {
            return Err(invalid(format!(
                "{} phases a cycle cannot resolve {ORDERS} LO harmonics each way",
                resolution.phases
            )));
        }
        if resolution.substeps == 0 || resolution.cycles == 0 {
            return Err(invalid("the cycle needs at least one step and one cycle".into()));
        }
        let quad = Device::new(lookup, &node.quad_grid, node.quad_length_um, node.quad_um)?;
        let pair = Device::new(lookup, &node.pair_grid, node.pair_length_um, node.pair_um)?;
        let phases = resolution.phases;
        let turns = (0..phases)
            .map(|p| {
                let (sin, cos) = (2.0 * PI * p as f64 / phases as f64).sin_cos();
                (cos, sin)
            })
            .collect();
        Ok(NodeModel {
            solver: Solver {
                node,
                quad,
                pair,
                resolution,
                turns,
            },
        })
    }

    /// Node A and the devices over the LO cycle
    pub fn cycle(&self, added: &Added) -> Result<Cycle, SizerError> {
        added.check()?;
        self.solver.cycle(added)
    }

    /// The IF voltage per volt of RF at M5's gate, mean over the RF tones
    pub fn output(&self, added: &Added) -> Result<f64, SizerError> {
        let cycle = self.cycle(added)?;
        let mut total = 0.0;
        for f_rf in self.solver.node.f_rf {
            total += self.solver.conversion(&cycle, added, f_rf)?;
        }
        let output = total / self.solver.node.f_rf.len() as f64;
        if !(output.is_finite() && output > 0.0) {
            return Err(invalid(format!("the harmonic balance gives an IF output of {output}")));
        }
        Ok(output)
    }

    /// The gain factor that the added capacitance costs, below 1 where it costs gain
    pub fn factor(&self, added: &Added) -> Result<f64, SizerError> {
        if *added == Added::default() {
            added.check()?;
            return Ok(1.0);
        }
        Ok(self.output(added)? / self.output(&Added::default())?)
    }
}

/// The gain factor that capacitance added at A and B costs at one stage, at the sizer's resolution
pub fn factor(lookup: &dyn Lookup, node: &Node, added: &Added) -> Result<f64, SizerError> {
    added.check()?;
    NodeModel::new(lookup, node, Resolution::SIZER)?.factor(added)
}
