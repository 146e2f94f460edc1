//! Hand formulas of the sizer, each a plain function of its figures.

use std::f64::consts::{PI, SQRT_2};

use super::table::{Capacitor, Curve, Passive, Resistor, BODY_WIDTH_LOSS_UM, HEAD_WIDTH_TERM_UM};

// GAIN

/// Conversion gain of the double-balanced mixer, (2/pi) gm R_L for ideal switching (RF-IC engineering
/// text, section 13.4.4), times the switching efficiency and the loss factors.
pub fn conversion_gain(gm_s: f64, load_ohm: f64, efficiency: f64, factors: &[f64]) -> f64 {
    2.0 / PI * gm_s * load_ohm * efficiency * factors.iter().product::<f64>()
}

/// One switching pair of the quad over the LO cycle
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Commutation {
    /// fundamental of the RF current's share relative to abrupt switching
    pub steering: f64,
    /// mean conductance that the quad shows to a differential IF voltage on its drains, on the IF
    /// current difference (i1 + i4) - (i2 + i3), in S
    pub output_s: f64,
    /// mean conductance of the switching pair at its common source, in S
    pub source_s: f64,
}

/// The switching pair solved at each LO phase. The common gate-source level c holds I1 + I2 at the
/// tail current with v1,2 = c +- A_g sin(theta) / 2, and the RF current divides as the two devices'
/// gm, which changes more slowly over the cycle than their DC currents do. While both devices conduct,
/// a differential drain voltage v moves the tail current between them: with the source node free and
/// the tail fixed, i1 = (v / 2) (gds1 gm2 + gds2 gm1 + 2 gds1 gds2) / (gm1 + gm2 + gds1 + gds2), and
/// both pairs of the quad add that to the IF current difference. A fully switched device carries the
/// tail whatever its drain does, so the conductance is that of the commutation only.
pub fn commutation(curve: &Curve, width_um: f64, tail_ua: f64, lo_gate_vpk: f64) -> Result<Commutation, String> {
    if !(width_um > 0.0 && tail_ua > 0.0 && lo_gate_vpk > 0.0) {
        return Err(format!("no steering with width {width_um} um, tail {tail_ua} uA and LO {lo_gate_vpk} V"));
    }
    const PHASES: usize = 256;
    let device = |vgs: f64| {
        curve.at_vgs(vgs).map(|(density, gm_over_id, gm_over_gds)| {
            let current = density * width_um;
            let gm = gm_over_id * current;
            (current, gm, gm / gm_over_gds)
        })
    };
    let (mut fundamental, mut output, mut source) = (0.0, 0.0, 0.0);
    for step in 0..PHASES {
        let theta = 2.0 * PI * (step as f64 + 0.5) / PHASES as f64;
        let half = lo_gate_vpk * theta.sin() / 2.0;
        let (mut low, mut high) = (-1.0, 2.0);
        for _ in 0..80 {
            let level = (low + high) / 2.0;
            match (device(level + half), device(level - half)) {
                (Some((i1, _, _)), Some((i2, _, _))) if i1 + i2 <= tail_ua => low = level,
                _ => high = level,
            }
        }
        let (Some((i1, g1, d1)), Some((i2, g2, d2))) = (device(low + half), device(low - half)) else {
            return Err(format!("the switching pair leaves the table ({})", curve.label));
        };
        if (i1 + i2 - tail_ua).abs() > 1e-6 * tail_ua {
            return Err(format!("the switching pair cannot carry {tail_ua} uA inside the table ({})", curve.label));
        }
        let share = g1 / (g1 + g2);
        fundamental += (2.0 * share - 1.0) * theta.sin();
        let conductance = g1 + g2 + d1 + d2;
        output += 2.0 * (d1 * g2 + d2 * g1 + 2.0 * d1 * d2) / conductance;
        source += conductance;
    }
    let phases = PHASES as f64;
    Ok(Commutation {
        steering: fundamental * 2.0 / phases / (4.0 / PI),
        output_s: output / phases * 1e-6,
        source_s: source / phases * 1e-6,
    })
}

/// 1 / (1 + gm R_deg / 2), each side of the pair seeing half of the resistor between the sources
pub fn degeneration_factor(gm_s: f64, degeneration_ohm: f64) -> f64 {
    1.0 / (1.0 + gm_s * degeneration_ohm / 2.0)
}

/// Share of the RF current that enters the quad at its sources rather than the capacitance of node
/// A or the pair's own output conductance, |g_s / (g_s + g_ds + j w C)|
pub fn node_factor(frequency_hz: f64, node_f: f64, source_s: f64, pair_gds_s: f64) -> f64 {
    let real = source_s + pair_gds_s;
    let imaginary = 2.0 * PI * frequency_hz * node_f;
    source_s / real.hypot(imaginary)
}

/// Capacitive divider from a coupling capacitor into a capacitive node
pub fn divider(coupling_f: f64, node_f: f64) -> f64 {
    coupling_f / (coupling_f + node_f)
}

/// |Z_IF| / R_L at the IF nodes, on the IF current difference: the loads, C_F across them, the quad's
/// own output conductance and each side's port network, the coupling capacitor into the locked
/// load r || c. 1 / Z_IF = 1 / R_L + j w 2 C_F + Y_quad + 1 / Z_port.
pub fn if_load_factor(
    frequency_hz: f64,
    load_ohm: f64,
    filter_f: f64,
    output_s: f64,
    port: Option<(f64, f64, f64)>,
) -> f64 {
    let w = 2.0 * PI * frequency_hz;
    let (mut real, mut imaginary) = (1.0 / load_ohm + output_s, w * 2.0 * filter_f);
    if let Some((coupling_f, port_ohm, port_f)) = port {
        let denominator = 1.0 + (w * port_ohm * port_f).powi(2);
        let side = (
            port_ohm / denominator,
            -w * port_ohm * port_ohm * port_f / denominator - 1.0 / (w * coupling_f),
        );
        let magnitude = side.0 * side.0 + side.1 * side.1;
        real += side.0 / magnitude;
        imaginary -= side.1 / magnitude;
    }
    1.0 / (load_ohm * real.hypot(imaginary))
}

/// The IF coupling capacitor into the load r || c, |Z_L / (Z_L + 1 / (j w C_c))|
pub fn coupling(frequency_hz: f64, coupling_f: f64, load_ohm: f64, load_f: f64) -> f64 {
    let w = 2.0 * PI * frequency_hz;
    // Z_L = r / (1 + j w r c)
    let denominator = 1.0 + (w * load_ohm * load_f).powi(2);
    let load = (
        load_ohm / denominator,
        -w * load_ohm * load_ohm * load_f / denominator,
    );
    let total = (load.0, load.1 - 1.0 / (w * coupling_f));
    (load.0.hypot(load.1)) / total.0.hypot(total.1)
}

/// |2 R_L || 1 / (j w C_F)|, the differential IF impedance under the filter
pub fn filter_impedance_ohm(frequency_hz: f64, load_ohm: f64, filter_f: f64) -> f64 {
    let resistance = 2.0 * load_ohm;
    resistance / (1.0 + (2.0 * PI * frequency_hz * resistance * filter_f).powi(2)).sqrt()
}

pub fn decibels(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

/// Peak differential voltage of a tone of this power into the 50 ohm reference, P = V^2 / 100 ohm
pub fn tone_vpk_diff(dbm: f64) -> f64 {
    (10f64.powf(dbm / 10.0) * 1e-3 * 100.0).sqrt()
}

// CAPACITANCES

/// Cgs = 2/3 Cgc W L + Cov W of a device in saturation (RF-IC engineering text, table 9.1), in fF
pub fn gate_source_ff(
    cgc_ff_per_um2: f64,
    cov_ff_per_um: f64,
    width_um: f64,
    length_um: f64,
) -> f64 {
    2.0 / 3.0 * cgc_ff_per_um2 * width_um * length_um + cov_ff_per_um * width_um
}

/// Cgd = Cov W of a device in saturation (RF-IC engineering text, table 9.1), in fF
pub fn gate_drain_ff(cov_ff_per_um: f64, width_um: f64) -> f64 {
    cov_ff_per_um * width_um
}

// MISMATCH

/// Independent terms added in power
pub fn sum_in_power(terms: &[f64]) -> f64 {
    terms.iter().map(|term| term * term).sum::<f64>().sqrt()
}

/// Output offset of a load pair, I R sqrt 2 sigma_R, with sigma_R the single-device relative sigma
pub fn load_offset_v(load_drop_v: f64, sigma_relative: f64) -> f64 {
    load_drop_v * SQRT_2 * sigma_relative
}

/// Gain from the threshold offset of one switching pair to the output, (2/pi) I_tail R_L / A_g
pub fn quad_offset_gain(tail_a: f64, load_ohm: f64, lo_gate_vpk: f64) -> f64 {
    2.0 / PI * tail_a * load_ohm / lo_gate_vpk
}

/// Output offset of the quad: two switching pairs, each with a threshold offset of sqrt 2 sigma_Vth
pub fn quad_offset_v(gain: f64, sigma_threshold_v: f64) -> f64 {
    2.0 * gain * sigma_threshold_v
}

/// LO-frequency voltage at the IF from a relative A/B current difference, commutated by the quad
pub fn lo_feedthrough_v(current_difference: f64, tail_a: f64, impedance_ohm: f64) -> f64 {
    4.0 / PI * current_difference * tail_a / 2.0 * impedance_ohm
}

// RESISTORS

/// R(T) / R(tnom) of the body on the card's coefficients
pub fn temperature_factor(tc1_per_k: f64, tc2_per_k2: f64, temp_c: f64, tnom_c: f64) -> f64 {
    let delta = temp_c - tnom_c;
    1.0 + tc1_per_k * delta + tc2_per_k2 * delta * delta
}

/// res_xhigh_po of any width from the table's fit at its own width. The card writes the body as
/// rs leff / weff and each head as 188.2 / (weff + 1.41), weff = w - 0.056, so the body scales by
/// the ratio of body widths and the heads by the ratio of (weff + 1.41).
pub struct ResistorModel<'a> {
    pub section: &'a Resistor,
}

impl ResistorModel<'_> {
    fn body_width(width_um: f64) -> f64 {
        width_um - BODY_WIDTH_LOSS_UM
    }

    /// Body resistance per um of effective length
    pub fn body_ohm_per_um(&self, width_um: f64, corner: Passive) -> f64 {
        let fitted = self.section.width_um;
        self.section.sheet_ohm_per_sq.at(corner) / fitted * Self::body_width(fitted)
            / Self::body_width(width_um)
    }

    /// Both heads together
    pub fn head_ohm(&self, width_um: f64, corner: Passive) -> f64 {
        let fitted = self.section.width_um;
        self.section.head_ohm.at(corner) * (Self::body_width(fitted) + HEAD_WIDTH_TERM_UM)
            / (Self::body_width(width_um) + HEAD_WIDTH_TERM_UM)
    }

    /// One stripe, with the card's body coefficient at temp_c when one is given. The heads' own
    /// coefficient is left out.
    pub fn stripe_ohm(
        &self,
        width_um: f64,
        length_um: f64,
        corner: Passive,
        temp_c: Option<f64>,
    ) -> f64 {
        let body =
            self.body_ohm_per_um(width_um, corner) * (length_um - self.section.length_offset_um);
        let factor = match temp_c {
            Some(temp) => temperature_factor(
                self.section.tc1_per_k.at(corner),
                self.section.tc2_per_k2,
                temp,
                self.section.tnom_c,
            ),
            None => 1.0,
        };
        body * factor + self.head_ohm(width_um, corner)
    }

    /// Drawn length of one typical stripe of this resistance, unrounded
    pub fn length_for(&self, ohm: f64, width_um: f64) -> Result<f64, String> {
        let head = self.head_ohm(width_um, Passive::Typical);
        if !(ohm > head) {
            return Err(format!(
                "{ohm:.1} ohm at {width_um} um is below the heads' own {head:.1} ohm"
            ));
        }
        Ok(
            (ohm - head) / self.body_ohm_per_um(width_um, Passive::Typical)
                + self.section.length_offset_um,
        )
    }
}

// CAPACITORS

/// Square MIM capacitor, C = Ca s^2 + 4 Cp s, in fF
pub fn mim_ff(section: &Capacitor, side_um: f64, corner: Passive) -> f64 {
    section.area_ff_per_um2.at(corner) * side_um * side_um
        + 4.0 * section.perimeter_ff_per_um.at(corner) * side_um
}

/// Side of the typical square MIM capacitor of this value, unrounded
pub fn mim_side_um(section: &Capacitor, ff: f64) -> f64 {
    let area = section.area_ff_per_um2.typical;
    let perimeter = 4.0 * section.perimeter_ff_per_um.typical;
    (-perimeter + (perimeter * perimeter + 4.0 * area * ff).sqrt()) / (2.0 * area)
}

/// Nearest point of the 5 nm grid
pub fn on_grid(value_um: f64) -> f64 {
    (value_um / 0.005).round() / 200.0
}
