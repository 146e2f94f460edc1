//! Conductors of a cell as Magic sees them, joined through contacts and named from the port labels.

use std::collections::HashMap;

use crate::layout::geometry::{Cell, Rect};
use crate::process::sky130::{DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, POLY, TAP, VIA1};
use crate::process::Layer;

// LAYERS BEYOND THE ARRAYS' OWN
const TAP_LABEL: Layer = Layer::new(65, 5);
const DIFF_LABEL: Layer = Layer::new(65, 6);
const POLY_LABEL: Layer = Layer::new(66, 5);
const LI_PIN: Layer = Layer::new(67, 16);
const LI_LABEL: Layer = Layer::new(67, 5);
const MET2_PIN: Layer = Layer::new(69, 16);
const MET2_LABEL: Layer = Layer::new(69, 5);
const VIA2: Layer = Layer::new(69, 44);
const MET3: Layer = Layer::new(70, 20);
const MET3_PIN: Layer = Layer::new(70, 16);
const MET3_LABEL: Layer = Layer::new(70, 5);

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Material {
    /// source and drain diffusion
    Diff,
    /// the channel under a gate, part of the gate's net
    Gate,
    Poly,
    Li1,
    Met1,
    Met2,
    Met3,
    /// a substrate tap, which Magic takes for the substrate itself
    Tap,
}

impl Material {
    pub const ALL: [Material; 8] = [
        Material::Diff,
        Material::Gate,
        Material::Poly,
        Material::Li1,
        Material::Met1,
        Material::Met2,
        Material::Met3,
        Material::Tap,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Material::Diff => "diff",
            Material::Gate => "gate",
            Material::Poly => "poly",
            Material::Li1 => "li1",
            Material::Met1 => "met1",
            Material::Met2 => "met2",
            Material::Met3 => "met3",
            Material::Tap => "tap",
        }
    }

    /// The layer of the wiring coefficients whose plane the material shares
    pub fn layer(self) -> &'static str {
        match self {
            Material::Tap => "diff",
            other => other.name(),
        }
    }

    pub fn index(self) -> usize {
        self as usize
    }

    /// Pieces of the two materials join where they touch. Taps join through the substrate anyway.
    fn joins(self, other: Material) -> bool {
        let gate_or_poly = |m: Material| m == Material::Gate || m == Material::Poly;
        self == other || (gate_or_poly(self) && gate_or_poly(other))
    }
}

/// A rectangle of one material on one net. Pieces of the layers on one plane never overlap.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Piece {
    pub material: Material,
    pub rect: Rect,
    pub net: usize,
}

/// A contact as Magic reads it from the cuts, which stands for both layers that it joins
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Contact {
    pub lower: Material,
    pub upper: Material,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conductors {
    pub nets: Vec<String>,
    pub pieces: Vec<Piece>,
    pub contacts: Vec<Contact>,
}

impl Conductors {
    pub fn net(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|net| net == name)
    }
}

// GEOMETRY
pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)
}

/// Rectangles that overlap or share a stretch of edge. Magic joins no shapes that meet only at a corner.
pub fn touches(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0));
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

pub fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    overlaps(a, b).then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

pub fn area(rect: &Rect) -> i64 {
    rect.width() * rect.height()
}

/// The area where `keep` holds for the cover of `a` and of `b`, as disjoint rectangles: maximal
/// horizontal strips, with strips of the same span stacked into one, as Magic tiles a plane.
fn combine(a: &[Rect], b: &[Rect], keep: impl Fn(bool, bool) -> bool) -> Vec<Rect> {
    let mut starts: Vec<(i64, usize, bool)> =
        a.iter().enumerate().map(|(i, r)| (r.y0, i, true)).chain(b.iter().enumerate().map(|(i, r)| (r.y0, i, false))).collect();
    starts.sort_unstable();
    let mut ys: Vec<i64> = a.iter().chain(b).flat_map(|r| [r.y0, r.y1]).collect();
    ys.sort_unstable();
    ys.dedup();

    let mut active: Vec<&Rect> = Vec::new();
    let mut active_in_a: Vec<bool> = Vec::new();
    let mut next = 0;
    let mut open: Vec<Rect> = Vec::new();
    let mut done: Vec<Rect> = Vec::new();
    let mut events: Vec<(i64, i32, i32)> = Vec::new();
    for band in ys.windows(2) {
        let (low, high) = (band[0], band[1]);
        let mut k = 0;
        while k < active.len() {
            if active[k].y1 <= low {
                active.swap_remove(k);
                active_in_a.swap_remove(k);
            } else {
                k += 1;
            }
        }
        while next < starts.len() && starts[next].0 <= low {
            let (_, index, in_a) = starts[next];
            active.push(if in_a { &a[index] } else { &b[index] });
            active_in_a.push(in_a);
            next += 1;
        }

        // spans of this band
        events.clear();
        for (rect, &in_a) in active.iter().zip(&active_in_a) {
            let (da, db) = if in_a { (1, 0) } else { (0, 1) };
            events.push((rect.x0, da, db));
            events.push((rect.x1, -da, -db));
        }
        events.sort_unstable();
        let mut spans: Vec<(i64, i64)> = Vec::new();
        let (mut count_a, mut count_b) = (0, 0);
        let mut start: Option<i64> = None;
        let mut k = 0;
        while k < events.len() {
            let x = events[k].0;
            while k < events.len() && events[k].0 == x {
                count_a += events[k].1;
                count_b += events[k].2;
                k += 1;
            }
            let inside = keep(count_a > 0, count_b > 0);
            match (inside, start) {
                (true, None) => start = Some(x),
                (false, Some(x0)) => {
                    if x > x0 {
                        spans.push((x0, x));
                    }
                    start = None;
                }
                _ => {}
            }
        }

        // stack strips of the same span
        let mut still_open = Vec::with_capacity(spans.len());
        for &(x0, x1) in &spans {
            if let Some(position) = open.iter().position(|r| r.x0 == x0 && r.x1 == x1 && r.y1 == low) {
                let mut rect = open.swap_remove(position);
                rect.y1 = high;
                still_open.push(rect);
            } else {
                still_open.push(Rect { x0, y0: low, x1, y1: high });
            }
        }
        done.append(&mut open);
        open = still_open;
    }
    done.append(&mut open);
    done
}

pub fn merge(rects: &[Rect]) -> Vec<Rect> {
    combine(rects, &[], |a, _| a)
}

pub fn intersect(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    combine(a, b, |a, b| a && b)
}

pub fn subtract(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    combine(a, b, |a, b| a && !b)
}

fn grow(rects: &[Rect], by: i64) -> Vec<Rect> {
    merge(&rects.iter().map(|rect| rect.grow(by)).collect::<Vec<_>>())
}

fn shrink(rects: &[Rect], by: i64) -> Vec<Rect> {
    let Some(bounds) = rects.iter().copied().reduce(|a, b| a.union(&b)) else { return Vec::new() };
    let outside = subtract(&[bounds.grow(by + 1)], rects);
    subtract(rects, &grow(&outside, by))
}

/// Magic's reading of a cut layer: the cuts grown, gaps up to twice `close` filled, parts narrower than
/// twice `open` dropped, and the grown cuts put back
fn contact_regions(cuts: &[Rect], enlarge: i64, close: i64, open: i64) -> Vec<Rect> {
    let base = grow(cuts, enlarge);
    let closed = shrink(&grow(&base, close), close);
    let opened = grow(&shrink(&closed, open), open);
    merge(&[opened, base].concat())
}

/// Buckets of rectangles on a square grid, for searches by area
pub struct Grid {
    cell: i64,
    buckets: HashMap<(i64, i64), Vec<usize>>,
}

impl Grid {
    pub fn new(rects: impl Iterator<Item = (usize, Rect)>, cell: i64) -> Grid {
        let mut buckets: HashMap<(i64, i64), Vec<usize>> = HashMap::new();
        for (index, rect) in rects {
            for key in Grid::keys(cell, &rect) {
                buckets.entry(key).or_default().push(index);
            }
        }
        Grid { cell, buckets }
    }

    fn keys(cell: i64, rect: &Rect) -> impl Iterator<Item = (i64, i64)> {
        let (i0, i1) = (rect.x0.div_euclid(cell), rect.x1.div_euclid(cell));
        let (j0, j1) = (rect.y0.div_euclid(cell), rect.y1.div_euclid(cell));
        (i0..=i1).flat_map(move |i| (j0..=j1).map(move |j| (i, j)))
    }

    /// Indices of the rectangles in the buckets that the area reaches, each once, in rising order
    pub fn near(&self, area: &Rect) -> Vec<usize> {
        let mut found = Vec::new();
        for key in Grid::keys(self.cell, area) {
            if let Some(bucket) = self.buckets.get(&key) {
                found.extend_from_slice(bucket);
            }
        }
        found.sort_unstable();
        found.dedup();
        found
    }
}

// CONNECTIVITY
struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    fn new(count: usize) -> Sets {
        Sets { parent: (0..count).collect() }
    }

    fn find(&mut self, mut item: usize) -> usize {
        while self.parent[item] != item {
            self.parent[item] = self.parent[self.parent[item]];
            item = self.parent[item];
        }
        item
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

const GRID_NM: i64 = 2000;

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

fn place(rect: &Rect) -> String {
    format!("({:.3}, {:.3})-({:.3}, {:.3}) um", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

/// Every conductor of the cell on a named net. The diffusion is split into source and drain by
/// the gates that cross it, and taps must lie on the ground, which is also the substrate.
pub fn conductors(cell: &Cell, ground: &str) -> Result<Conductors, String> {
    let drawn = |layers: &[Layer]| -> Vec<Rect> {
        cell.shapes.iter().filter(|(layer, _)| layers.contains(layer)).map(|(_, rect)| *rect).collect()
    };

    // ACTIVE PLANE
    let poly = merge(&drawn(&[POLY]));
    let diffusion = merge(&drawn(&[DIFF]));
    let taps = merge(&drawn(&[TAP]));
    let gates = intersect(&diffusion, &poly);
    let poly_wiring = subtract(&subtract(&poly, &diffusion), &taps);

    // CONTACTS
    // Magic reads each cut as a contact of both layers that it joins, with the grow, close and open
    // distances of the kit's cifinput style, so the contact also adds to either layer where it
    // reaches beyond the drawn one.
    let licons = intersect(&merge(&drawn(&[LICON])), &merge(&drawn(&[LI, LI_PIN])));
    let regions = [
        (Material::Diff, Material::Li1, contact_regions(&intersect(&licons, &diffusion), 0, 85, 85)),
        (Material::Tap, Material::Li1, contact_regions(&intersect(&licons, &taps), 0, 85, 85)),
        (Material::Poly, Material::Li1, contact_regions(&intersect(&licons, &poly_wiring), 0, 85, 85)),
        (Material::Li1, Material::Met1, contact_regions(&drawn(&[MCON]), 0, 95, 85)),
        (Material::Met1, Material::Met2, contact_regions(&drawn(&[VIA1]), 55, 30, 130)),
        (Material::Met2, Material::Met3, contact_regions(&drawn(&[VIA2]), 40, 60, 140)),
    ];
    let mut contacts: Vec<Contact> = Vec::new();
    for (lower, upper, rects) in regions {
        contacts.extend(rects.into_iter().map(|rect| Contact { lower, upper, rect }));
    }
    let wiring = |layers: &[Layer], material: Material| -> Vec<Rect> {
        let joining = contacts.iter().filter(|c| c.lower == material || c.upper == material).map(|c| c.rect);
        merge(&drawn(layers).into_iter().chain(joining).collect::<Vec<_>>())
    };

    // PIECES
    let layers = [
        (Material::Diff, subtract(&diffusion, &poly)),
        (Material::Tap, taps),
        (Material::Gate, gates),
        (Material::Poly, poly_wiring),
        (Material::Li1, wiring(&[LI, LI_PIN], Material::Li1)),
        (Material::Met1, wiring(&[MET1, MET1_PIN], Material::Met1)),
        (Material::Met2, wiring(&[MET2, MET2_PIN], Material::Met2)),
        (Material::Met3, wiring(&[MET3, MET3_PIN], Material::Met3)),
    ];
    let mut pieces: Vec<Piece> = Vec::new();
    for (material, rects) in layers {
        pieces.extend(rects.into_iter().map(|rect| Piece { material, rect, net: usize::MAX }));
    }
    let grid = Grid::new(pieces.iter().map(|piece| piece.rect).enumerate(), GRID_NM);
    let mut sets = Sets::new(pieces.len());

    // pieces that share an edge
    for (index, piece) in pieces.iter().enumerate() {
        for other in grid.near(&piece.rect.grow(1)) {
            if other > index && piece.material.joins(pieces[other].material) && touches(&piece.rect, &pieces[other].rect) {
                sets.join(index, other);
            }
        }
    }

    // every tap meets the substrate
    let tap_pieces: Vec<usize> = (0..pieces.len()).filter(|&k| pieces[k].material == Material::Tap).collect();
    for pair in tap_pieces.windows(2) {
        sets.join(pair[0], pair[1]);
    }

    // every piece of the two layers under a contact
    for contact in &contacts {
        let joined: Vec<usize> = grid
            .near(&contact.rect)
            .into_iter()
            .filter(|&k| {
                let material = pieces[k].material;
                (material == contact.lower || material == contact.upper) && overlaps(&contact.rect, &pieces[k].rect)
            })
            .collect();
        for pair in joined.windows(2) {
            sets.join(pair[0], pair[1]);
        }
    }

    // LABELS
    let label_layers = [
        (TAP_LABEL, Material::Tap),
        (DIFF_LABEL, Material::Diff),
        (POLY_LABEL, Material::Poly),
        (LI_LABEL, Material::Li1),
        (MET1_LABEL, Material::Met1),
        (MET2_LABEL, Material::Met2),
        (MET3_LABEL, Material::Met3),
    ];
    let mut names: HashMap<usize, String> = HashMap::new();
    for label in &cell.labels {
        let Some(&(_, material)) = label_layers.iter().find(|(layer, _)| *layer == label.layer) else { continue };
        let point = Rect::new(label.x, label.y, label.x, label.y);
        let under = grid.near(&point).into_iter().find(|&k| {
            let rect = &pieces[k].rect;
            material.joins(pieces[k].material) && rect.x0 <= label.x && label.x <= rect.x1 && rect.y0 <= label.y && label.y <= rect.y1
        });
        let Some(under) = under else {
            return Err(format!(
                "{}: the label {} at ({:.3}, {:.3}) um lies on no {}",
                cell.name,
                label.text,
                um(label.x),
                um(label.y),
                material.name()
            ));
        };
        let root = sets.find(under);
        match names.get(&root) {
            Some(name) if *name != label.text => {
                return Err(format!("{}: the labels {} and {} name one net", cell.name, name, label.text));
            }
            _ => {
                names.insert(root, label.text.clone());
            }
        }
    }

    // NETS
    let mut nets: Vec<String> = names.values().cloned().collect();
    nets.sort();
    if let Some(pair) = nets.windows(2).find(|pair| pair[0] == pair[1]) {
        return Err(format!("{}: the label {} names two separate nets", cell.name, pair[0]));
    }
    let mut result = Vec::with_capacity(pieces.len());
    for (index, mut piece) in pieces.iter().copied().enumerate() {
        let Some(name) = names.get(&sets.find(index)) else {
            return Err(format!("{}: a piece of {} at {} reaches no label", cell.name, piece.material.name(), place(&piece.rect)));
        };
        if piece.material == Material::Tap && name != ground {
            return Err(format!("{}: the tap at {} is on {name}, not on the ground {ground}", cell.name, place(&piece.rect)));
        }
        piece.net = nets.iter().position(|net| net == name).unwrap();
        result.push(piece);
    }
    Ok(Conductors { nets, pieces: result, contacts })
}
