//! The arrays' drawn parasitics gathered into the figures that the gain model reads.

use crate::circuit::{Array, ArrayKind};
use crate::layout::parasitics::ArrayParasitics;

use super::error::SizerError;
use super::predict::Drawn;

/// Capacitance from a net to others, summed over every array that draws it
fn coupling(parasitics: &[ArrayParasitics], net: &str, other: Option<&str>) -> f64 {
    parasitics
        .iter()
        .filter_map(|array| array.net(net).map(|found| (array, found)))
        .map(|(array, found)| match other {
            Some(other) => found.coupling_ff.get(other).copied().unwrap_or(0.0),
            None => {
                let ground = if array.ground == net { 0.0 } else { found.substrate_ff };
                ground + found.coupling_ff.values().sum::<f64>()
            }
        })
        .sum()
}

pub fn gather(arrays: &[Array], parasitics: &[ArrayParasitics]) -> Result<Drawn, SizerError> {
    let kind = |kind: ArrayKind| {
        arrays
            .iter()
            .zip(parasitics)
            .find(|(array, _)| array.kind == kind)
            .ok_or_else(|| SizerError::model(format!("no {} array is drawn", kind.name())))
    };
    let (gm, gm_drawn) = kind(ArrayKind::Transconductor)?;
    let (quad, _) = kind(ArrayKind::Quad)?;
    let (pair, partner) = (&gm.devices[0], &gm.devices[1]);
    let (switch, other_switch) = (&quad.devices[0], &quad.devices[1]);

    let mut sources = Vec::new();
    for device in [pair, partner] {
        let terminals = gm_drawn
            .device(&device.name)
            .ok_or_else(|| SizerError::model(format!("{} has no drawn terminals", device.name)))?;
        sources.push(terminals.source_ohm);
    }
    let total = |net: &str| coupling(parasitics, net, None);
    let between = |net: &str, other: &str| coupling(parasitics, net, Some(other));

    let (node, node_partner, node_source) = (&pair.drain, &partner.drain, &pair.source);
    let node_partner_ff = between(node, node_partner);
    let node_source_ff = between(node, node_source);
    let if_partner_ff = between(&switch.drain, &other_switch.drain);

    // JUNCTIONS AT A AND AT AN IF NODE
    let terminals = |array: &Array, drawn: &ArrayParasitics, name: &str| {
        drawn
            .device(name)
            .cloned()
            .ok_or_else(|| SizerError::model(format!("{} of {} has no drawn junctions", name, array.name)))
    };
    let quad_drawn = &parasitics[arrays.iter().position(|array| array.kind == ArrayKind::Quad).unwrap()];
    let pair_junctions = terminals(gm, gm_drawn, &pair.name)?;
    let (mut node_junction_um2, mut node_junction_um) = (pair_junctions.ad_um2, pair_junctions.pd_um);
    let (mut if_junction_um2, mut if_junction_um) = (0.0, 0.0);
    for device in &quad.devices {
        let found = terminals(quad, quad_drawn, &device.name)?;
        if device.source == *node {
            node_junction_um2 += found.as_um2;
            node_junction_um += found.ps_um;
        }
        if device.drain == switch.drain {
            if_junction_um2 += found.ad_um2;
            if_junction_um += found.pd_um;
        }
    }
    Ok(Drawn {
        rf_gate_ff: total(&pair.gate) + between(&pair.gate, &partner.gate),
        pair_source_ohm: sources.iter().sum::<f64>() / sources.len() as f64,
        node_ground_ff: total(node) - node_partner_ff - node_source_ff,
        node_source_ff,
        node_partner_ff,
        if_ground_ff: total(&switch.drain) - if_partner_ff,
        if_partner_ff,
        node_junction_um2,
        node_junction_um,
        if_junction_um2,
        if_junction_um,
    })
}
