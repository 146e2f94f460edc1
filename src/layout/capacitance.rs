//! Wiring capacitance of each net of an array, from its drawn shapes and the kit's coefficients.

use std::collections::BTreeMap;

use crate::circuit::Array;
use crate::layout::connect::{self, area, intersection, merge, overlaps, Conductors, Contact, Grid, Material, Piece};
use crate::layout::geometry::{Cell, Rect};
use crate::process::wiring::Wiring;

/// One net's wiring capacitance: to the substrate, and to each other net of the cell
#[derive(Debug, Clone, PartialEq)]
pub struct NetCapacitance {
    pub net: String,
    pub substrate_ff: f64,
    pub coupling_ff: BTreeMap<String, f64>,
}

impl NetCapacitance {
    pub fn total_ff(&self) -> f64 {
        self.substrate_ff + self.coupling_ff.values().sum::<f64>()
    }
}

/// Magic spreads the fringe of an edge over the space beside it, so that the share within d of the
/// edge is SHARE atan(k d), with k this falloff times the area coefficient between the two layers
/// (the layer's own to the substrate). Both numbers are built into Magic, not read from the kit, and
/// SHARE is 2/pi as Magic rounds it.
#[allow(clippy::approx_constant)]
const SHARE: f64 = 0.6366;
const FALLOFF_UM_PER_AF: f64 = 0.02;
const GRID_NM: i64 = 2000;
const MATERIALS: usize = Material::ALL.len();

/// Each net of the array with its capacitance, in the order of the array's ports. The ground is the
/// substrate, so its own substrate term is zero and a net's capacitance to ground is its
/// substrate term plus its coupling to the ground net.
pub fn array(cell: &Cell, array: &Array, wiring: &Wiring) -> Result<Vec<NetCapacitance>, String> {
    let conductors = connect::conductors(cell, &array.ground)?;
    if let Some(stray) = conductors.nets.iter().find(|net| !array.ports.contains(net)) {
        return Err(format!("{}: the label {stray} names no port", array.name));
    }
    if let Some(missing) = array.ports.iter().find(|port| conductors.net(port).is_none()) {
        return Err(format!("{}: the port {missing} is drawn nowhere", array.name));
    }
    let mut nets = extract(&conductors, &array.ground, wiring).map_err(|message| format!("{}: {message}", array.name))?;
    nets.sort_by_key(|net| array.ports.iter().position(|port| *port == net.net));
    Ok(nets)
}

/// The same for any cell, with its nets in name order
pub fn cell(cell: &Cell, ground: &str, wiring: &Wiring) -> Result<Vec<NetCapacitance>, String> {
    let conductors = connect::conductors(cell, ground)?;
    extract(&conductors, ground, wiring).map_err(|message| format!("{}: {message}", cell.name))
}

// COEFFICIENTS
struct Coefficients {
    plane: [i64; MATERIALS],
    area: [f64; MATERIALS],
    perimeter: [f64; MATERIALS],
    sidewall: [f64; MATERIALS],
    offset_um: [f64; MATERIALS],
    overlap: [[Option<f64>; MATERIALS]; MATERIALS],
    fringe: Vec<Vec<Vec<f64>>>,
    /// falloff between two layers, and of a layer to the substrate on the diagonal
    falloff: [[f64; MATERIALS]; MATERIALS],
    halo_nm: i64,
}

impl Coefficients {
    fn new(wiring: &Wiring) -> Result<Coefficients, String> {
        wiring.check().map_err(|message| format!("the wiring coefficients: {message}"))?;
        let mut table = Coefficients {
            plane: [0; MATERIALS],
            area: [0.0; MATERIALS],
            perimeter: [0.0; MATERIALS],
            sidewall: [0.0; MATERIALS],
            offset_um: [0.0; MATERIALS],
            overlap: [[None; MATERIALS]; MATERIALS],
            fringe: vec![vec![Vec::new(); MATERIALS]; MATERIALS],
            falloff: [[0.0; MATERIALS]; MATERIALS],
            halo_nm: (wiring.halo_um * 1000.0).round() as i64,
        };
        for material in Material::ALL {
            let m = material.index();
            table.plane[m] = wiring.planes[material.layer()];
            if let Some(layer) = wiring.layer(material.name()) {
                table.area[m] = layer.area_af_per_um2;
                table.perimeter[m] = layer.perimeter_af_per_um;
                table.sidewall[m] = layer.sidewall_af_per_um;
                table.offset_um[m] = layer.sidewall_offset_um;
                table.falloff[m][m] = FALLOFF_UM_PER_AF * layer.area_af_per_um2;
            }
        }
        for top in Material::ALL {
            for bottom in Material::ALL {
                let (t, b) = (top.index(), bottom.index());
                table.overlap[t][b] = wiring.overlap(top.layer(), bottom.layer());
                table.fringe[t][b] = wiring.fringes(top.layer(), bottom.layer()).collect();
                if let Some(value) = table.overlap[t][b] {
                    table.falloff[t][b] = FALLOFF_UM_PER_AF * value;
                    table.falloff[b][t] = FALLOFF_UM_PER_AF * value;
                }
            }
        }

        // Magic takes a tap for substrate. The first overlap it records onto a tap is the layer's own
        // area term, which the tap itself shields, so wiring over a tap keeps its substrate terms. An
        // edge beside a tap takes the diffusion's fringe, with the falloff of that first overlap.
        let tap = Material::Tap.index();
        for m in 0..MATERIALS {
            table.overlap[m][tap] = None;
            table.falloff[m][tap] = table.falloff[m][m];
        }
        Ok(table)
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 * 1e-3
}

fn um2(nm2: i64) -> f64 {
    nm2 as f64 * 1e-6
}

/// Share of a fringe with falloff k that lands within d nm of its edge
fn share(k: f64, d: i64) -> f64 {
    SHARE * (k * um(d.max(0))).atan()
}

// EDGES
/// One side of a piece, with distances measured outwards from it
#[derive(Debug, Clone, Copy)]
struct Edge {
    horizontal: bool,
    line: i64,
    outward: i64,
}

impl Edge {
    fn sides(rect: &Rect) -> [Edge; 4] {
        [
            Edge { horizontal: true, line: rect.y1, outward: 1 },
            Edge { horizontal: true, line: rect.y0, outward: -1 },
            Edge { horizontal: false, line: rect.x1, outward: 1 },
            Edge { horizontal: false, line: rect.x0, outward: -1 },
        ]
    }

    fn along(&self, rect: &Rect) -> (i64, i64) {
        if self.horizontal {
            (rect.x0, rect.x1)
        } else {
            (rect.y0, rect.y1)
        }
    }

    /// Distances of the near and far faces of a rectangle beyond the edge
    fn depth(&self, rect: &Rect) -> (i64, i64) {
        let (low, high) = if self.horizontal { (rect.y0, rect.y1) } else { (rect.x0, rect.x1) };
        if self.outward > 0 {
            (low - self.line, high - self.line)
        } else {
            (self.line - high, self.line - low)
        }
    }

    /// The area beyond the stretch from low to high, as deep as given
    fn beyond(&self, low: i64, high: i64, depth: i64) -> Rect {
        let (near, far) = if self.outward > 0 { (self.line, self.line + depth) } else { (self.line - depth, self.line) };
        if self.horizontal {
            Rect::new(low, near, high, far)
        } else {
            Rect::new(near, low, far, high)
        }
    }
}

/// Stretches of a range left after taking out other ranges
fn remainder(range: (i64, i64), taken: &mut [(i64, i64)]) -> Vec<(i64, i64)> {
    taken.sort_unstable();
    let mut left = Vec::new();
    let mut start = range.0;
    for &(low, high) in taken.iter() {
        if low > start {
            left.push((start, low.min(range.1)));
        }
        start = start.max(high);
        if start >= range.1 {
            break;
        }
    }
    if start < range.1 {
        left.push((start, range.1));
    }
    left.retain(|(low, high)| high > low);
    left
}

// MODEL
/// Distance to the nearest piece of the layer beyond a stretch, and its net
type Facing = Option<(i64, usize)>;

struct Plane {
    order: i64,
    grid: Grid,
}

struct Extraction<'a> {
    pieces: &'a [Piece],
    contacts: &'a [Contact],
    /// contacts by each material that they join
    contact_grids: Vec<Grid>,
    table: Coefficients,
    planes: Vec<Plane>,
    nets: usize,
    substrate: Vec<f64>,
    coupling: Vec<f64>,
}

fn extract(conductors: &Conductors, ground: &str, wiring: &Wiring) -> Result<Vec<NetCapacitance>, String> {
    let table = Coefficients::new(wiring)?;
    let pieces = &conductors.pieces;
    let mut orders: Vec<i64> = Material::ALL.iter().map(|m| table.plane[m.index()]).collect();
    orders.sort_unstable();
    orders.dedup();
    let planes = orders
        .iter()
        .map(|&order| {
            let members = pieces.iter().enumerate().filter(|(_, p)| table.plane[p.material.index()] == order);
            Plane { order, grid: Grid::new(members.map(|(k, p)| (k, p.rect)), GRID_NM) }
        })
        .collect();
    let contacts = &conductors.contacts;
    let contact_grids = Material::ALL
        .iter()
        .map(|&material| {
            let joining = contacts.iter().enumerate().filter(|(_, c)| c.lower == material || c.upper == material);
            Grid::new(joining.map(|(k, c)| (k, c.rect)), GRID_NM)
        })
        .collect();
    let nets = conductors.nets.len();
    let mut extraction = Extraction {
        pieces,
        contacts,
        contact_grids,
        table,
        planes,
        nets,
        substrate: vec![0.0; nets],
        coupling: vec![0.0; nets * nets],
    };

    for (k, piece) in pieces.iter().enumerate() {
        if extraction.table.area[piece.material.index()] > 0.0 {
            extraction.plates(k);
            for edge in Edge::sides(&piece.rect) {
                for (low, high) in extraction.open_stretches(k, edge) {
                    extraction.edge(k, edge, low, high);
                }
            }
        }
    }

    let ground = conductors.net(ground);
    let mut result = Vec::with_capacity(nets);
    for (net, name) in conductors.nets.iter().enumerate() {
        let mut coupling_ff = BTreeMap::new();
        for (other, other_name) in conductors.nets.iter().enumerate() {
            let value = extraction.coupling[net.min(other) * nets + net.max(other)];
            if other != net && value > 0.0 {
                coupling_ff.insert(other_name.clone(), value * 1e-3);
            }
        }
        // Magic writes a net whose removed fringe outweighs its own terms with no substrate term at all
        let substrate_ff = if Some(net) == ground { 0.0 } else { extraction.substrate[net].max(0.0) * 1e-3 };
        result.push(NetCapacitance { net: name.clone(), substrate_ff, coupling_ff });
    }
    Ok(result)
}

impl Extraction<'_> {
    fn plane_of(&self, piece: &Piece) -> i64 {
        self.table.plane[piece.material.index()]
    }

    fn couple(&mut self, a: usize, b: usize, value: f64) {
        if a != b {
            self.coupling[a.min(b) * self.nets + a.max(b)] += value;
        }
    }

    /// Pieces on the planes strictly between two orders, clipped to an area, as disjoint rectangles
    fn between(&self, low: i64, high: i64, area: &Rect) -> Vec<Rect> {
        let mut found = Vec::new();
        for plane in self.planes.iter().filter(|plane| plane.order > low && plane.order < high) {
            for k in plane.grid.near(area) {
                found.extend(intersection(area, &self.pieces[k].rect));
            }
        }
        merge(&found)
    }

    /// Area term to the substrate, and the overlap onto every lower piece that nothing between shields
    fn plates(&mut self, k: usize) {
        let piece = self.pieces[k];
        let (m, own) = (piece.material.index(), self.plane_of(&piece));
        let coefficient = self.table.area[m];
        self.substrate[piece.net] += coefficient * um2(area(&piece.rect));
        for p in 0..self.planes.len() {
            if self.planes[p].order >= own {
                continue;
            }
            for j in self.planes[p].grid.near(&piece.rect) {
                let lower = self.pieces[j];
                let Some(overlap) = self.table.overlap[m][lower.material.index()] else { continue };
                let Some(region) = intersection(&piece.rect, &lower.rect) else { continue };
                let shielded: i64 = self.between(self.planes[p].order, own, &region).iter().map(area).sum();
                let plate = um2(area(&region) - shielded);
                if plate > 0.0 {
                    self.substrate[piece.net] -= coefficient * plate;
                    if lower.net != piece.net {
                        self.couple(piece.net, lower.net, overlap * plate);
                    }
                }
            }
        }
    }

    /// Stretches of a side that face empty space on the piece's own plane
    fn open_stretches(&self, k: usize, edge: Edge) -> Vec<(i64, i64)> {
        let piece = &self.pieces[k];
        let range = edge.along(&piece.rect);
        let touching = edge.beyond(range.0, range.1, 1);
        let plane = self.planes.iter().find(|plane| plane.order == self.plane_of(piece)).unwrap();
        let mut taken: Vec<(i64, i64)> = plane
            .grid
            .near(&touching)
            .into_iter()
            .filter(|&j| j != k && overlaps(&touching, &self.pieces[j].rect))
            .map(|j| edge.along(&self.pieces[j].rect))
            .collect();
        remainder(range, &mut taken)
    }

    /// Perimeter term, sidewall coupling to the nearest piece of the same layer and the fringe onto
    /// the other planes, for one open stretch of a side
    fn edge(&mut self, k: usize, edge: Edge, low: i64, high: i64) {
        let piece = self.pieces[k];
        let m = piece.material.index();
        let perimeter = self.table.perimeter[m];
        self.substrate[piece.net] += perimeter * um(high - low);

        // nearest piece of the layer along each part of the stretch
        let search = edge.beyond(low, high, self.table.halo_nm);
        let plane = self.planes.iter().find(|plane| plane.order == self.plane_of(&piece)).unwrap();
        let mut facing: Vec<(i64, usize)> = Vec::new();
        for j in plane.grid.near(&search) {
            let other = &self.pieces[j];
            if other.material == piece.material && overlaps(&search, &other.rect) {
                let (near, _) = edge.depth(&other.rect);
                if near > 0 {
                    facing.push((near, j));
                }
            }
        }
        facing.sort_unstable();
        let mut open = vec![(low, high)];
        let mut parts: Vec<(i64, i64, Facing)> = Vec::new();
        for &(distance, j) in &facing {
            if open.is_empty() {
                break;
            }
            let (a, b) = edge.along(&self.pieces[j].rect);
            let mut next = Vec::with_capacity(open.len() + 1);
            for &(start, end) in &open {
                let (from, to) = (start.max(a), end.min(b));
                if from < to {
                    parts.push((from, to, Some((distance, self.pieces[j].net))));
                    next.extend(remainder((start, end), &mut [(from, to)]));
                } else {
                    next.push((start, end));
                }
            }
            open = next;
        }
        parts.extend(open.into_iter().map(|(start, end)| (start, end, None)));

        for (start, end, facing) in parts {
            for (from, to, contact) in self.insides(k, edge, start, end) {
                let length = um(to - from);
                let Some((distance, other)) = facing else {
                    self.fringe(k, edge, from, to, self.table.halo_nm, contact);
                    continue;
                };
                if other != piece.net {
                    let value = 0.5 * self.table.sidewall[m] * length / (um(distance) + self.table.offset_um[m]);
                    self.couple(piece.net, other, value);
                }
                let l = contact.map_or(piece.material, |c| c.upper).index();
                let blocked = 1.0 - share(self.table.falloff[l][l], distance);
                self.substrate[piece.net] -= self.table.perimeter[l] * blocked * length;
                self.fringe(k, edge, from, to, distance, contact);
            }
        }
    }

    /// Parts of a stretch with the contact inside them, where there is one. Magic takes the tile
    /// inside an edge as it is in two places. A contact then carries the perimeter and falloff of its
    /// upper layer, which the kit lists last. Its falloff towards another layer, which sets what a
    /// shield takes of its fringe coupling, is none, or for a tap contact, which counts as
    /// substrate, that of the other layer to the substrate.
    fn insides(&self, k: usize, edge: Edge, low: i64, high: i64) -> Vec<(i64, i64, Option<Contact>)> {
        let piece = &self.pieces[k];
        let inside = Edge { outward: -edge.outward, ..edge }.beyond(low, high, 1);
        let mut parts = Vec::new();
        let mut taken = Vec::new();
        let mut found = self.contact_grids[piece.material.index()].near(&inside);
        // where two contacts share the plane, the one read last, to the higher layer, takes the tile
        found.sort_by_key(|&j| std::cmp::Reverse((self.contacts[j].upper, j)));
        for j in found {
            let contact = &self.contacts[j];
            if overlaps(&inside, &contact.rect) {
                let (a, b) = edge.along(&contact.rect);
                for (from, to) in remainder((a.max(low), b.min(high)), &mut taken.clone()) {
                    parts.push((from, to, Some(*contact)));
                    taken.push((from, to));
                }
            }
        }
        parts.extend(remainder((low, high), &mut taken).into_iter().map(|(from, to)| (from, to, None)));
        parts
    }

    /// Fringe of a stretch onto the pieces of other planes within the given depth. The share that
    /// lands on a lower piece leaves the substrate term, unless a piece between shields it.
    fn fringe(&mut self, k: usize, edge: Edge, low: i64, high: i64, depth: i64, contact: Option<Contact>) {
        let piece = self.pieces[k];
        let (m, own) = (piece.material.index(), self.plane_of(&piece));
        let region = edge.beyond(low, high, depth);
        let to_substrate = self.table.falloff[m][m];
        let shield_to_substrate = contact.map_or(to_substrate, |c| self.table.falloff[c.upper.index()][c.upper.index()]);
        let perimeter = self.table.perimeter[m];
        for p in 0..self.planes.len() {
            let order = self.planes[p].order;
            if order == own {
                continue;
            }
            for j in self.planes[p].grid.near(&region) {
                let target = self.pieces[j];
                let t = target.material.index();
                if self.table.fringe[m][t].is_empty() {
                    continue;
                }
                let Some(clip) = intersection(&region, &target.rect) else { continue };
                let (a, b) = edge.along(&clip);
                let length = um(b - a);
                let (near, far) = edge.depth(&clip);
                let falloff = self.table.falloff[m][t];
                let spread = share(falloff, far) - share(falloff, near);
                let to_ground = share(to_substrate, far) - share(to_substrate, near);

                let (mut shielded, mut shielded_ground) = (0.0, 0.0);
                let shield_falloff = match contact {
                    None => falloff,
                    Some(Contact { lower: Material::Tap, .. }) => self.table.falloff[t][t],
                    Some(_) => 0.0,
                };
                for shield in self.between(order.min(own), order.max(own), &clip) {
                    let (a, b) = edge.along(&shield);
                    let (near, far) = edge.depth(&shield);
                    shielded += (share(shield_falloff, far) - share(shield_falloff, near)) * um(b - a);
                    shielded_ground += (share(shield_to_substrate, far) - share(shield_to_substrate, near)) * um(b - a);
                }

                // Magic keeps the shielded share in the substrate term only towards another net, and
                // counts it once for every fringe coefficient of the pair.
                let mut value = 0.0;
                let mut kept = 0.0;
                if target.net != piece.net {
                    for coefficient in &self.table.fringe[m][t] {
                        value += coefficient * (spread * length - shielded);
                        kept += shielded_ground;
                    }
                }
                if order < own {
                    self.substrate[piece.net] -= perimeter * (to_ground * length - kept);
                }
                self.couple(piece.net, target.net, value);
            }
        }
    }
}
