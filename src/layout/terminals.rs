//! Junction areas and perimeters of each device, and the series resistance that each of its
//! terminals sees through the drawn wiring, from the tiler's plan.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap, HashMap, VecDeque};

use crate::circuit::Array;
use crate::layout::draw::{self, bus_width, BAR, BAR_LICON_COLUMNS, BAR_LICON_ROWS, GATE_STRAP_HALF, PAD_MCON_ROWS};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::tiler::{column, slot_nets, Plan, Row, Side, Slot};
use crate::process::sky130::*;

/// One device's drain and source diffusion, summed over its fingers as LVS merges them, and the
/// mean drop of its fingers behind each terminal, per ampere of the terminal's current
#[derive(Debug, Clone, PartialEq)]
pub struct Terminals {
    pub device: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub ad_um2: f64,
    pub as_um2: f64,
    pub pd_um: f64,
    pub ps_um: f64,
    pub drain_ohm: f64,
    pub gate_ohm: f64,
    pub source_ohm: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Terminal {
    Drain,
    Gate,
    Source,
}

impl Terminal {
    fn name(self) -> &'static str {
        match self {
            Terminal::Drain => "drain",
            Terminal::Gate => "gate",
            Terminal::Source => "source",
        }
    }
}

/// Points of the resistive network of one net. Rows and columns are indices and nm, sides 0
/// for the bottom and 1 for the top.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Node {
    /// met1 bus or ring strap at its x, at a global y
    Bus(i64, i64),
    /// met2 track at its global y, at an x
    Track(i64, i64),
    /// met1 strap of the centre tap at its x, at a global y
    Tap(i64, i64),
    /// row, column x and local y
    Strap(usize, i64, i64),
    Li(usize, i64, i64),
    Diffusion(usize, i64, i64),
    /// a finger's source or drain: row, column x and the finger's gate x
    Junction(usize, i64, i64),
    /// a finger's gate: row and gate x
    Gate(usize, i64),
    /// row, the unit's drain column x and side
    BarEdge(usize, i64, u8),
    BarContact(usize, i64, u8),
}

fn ohm(sheet_mohm: i64, length: i64, width: i64) -> f64 {
    sheet_mohm as f64 / 1000.0 * length as f64 / width as f64
}

fn contact_ohm(milliohm: i64, cuts: usize) -> f64 {
    milliohm as f64 / 1000.0 / cuts as f64
}

fn side_index(side: Side) -> u8 {
    match side {
        Side::Bottom => 0,
        Side::Top => 1,
    }
}

#[derive(Debug, Default)]
struct Network {
    index: HashMap<Node, usize>,
    links: Vec<(usize, usize, f64)>,
}

impl Network {
    fn node(&mut self, node: Node) -> usize {
        let next = self.index.len();
        *self.index.entry(node).or_insert(next)
    }

    fn link(&mut self, a: Node, b: Node, ohm: f64) {
        let (a, b) = (self.node(a), self.node(b));
        if a != b {
            self.links.push((a, b, ohm));
        }
    }

    /// Mean drop of each group's nodes, each node fed an equal share of the group's ampere and
    /// the current leaving at `ground`. A group with a node that `ground` does not reach is
    /// returned as the error.
    fn drops(&self, ground: Node, groups: &[Vec<Node>]) -> Result<Vec<f64>, usize> {
        let size = self.index.len();
        let mut neighbours = vec![Vec::new(); size];
        for &(a, b, ohm) in &self.links {
            neighbours[a].push((b, 1.0 / ohm));
            neighbours[b].push((a, 1.0 / ohm));
        }

        // REACH
        let mut reached = vec![false; size];
        if let Some(&start) = self.index.get(&ground) {
            reached[start] = true;
            let mut queue = VecDeque::from([start]);
            while let Some(node) = queue.pop_front() {
                for &(next, _) in &neighbours[node] {
                    if !reached[next] {
                        reached[next] = true;
                        queue.push_back(next);
                    }
                }
            }
        }
        for (number, group) in groups.iter().enumerate() {
            if group.is_empty() || group.iter().any(|node| !self.index.get(node).is_some_and(|&i| reached[i])) {
                return Err(number);
            }
        }

        // FACTOR
        let ground = self.index[&ground];
        let mut position = vec![usize::MAX; size];
        let mut count = 0;
        for node in 0..size {
            if reached[node] && node != ground {
                position[node] = count;
                count += 1;
            }
        }
        let mut matrix = vec![HashMap::new(); count];
        let mut diagonal = vec![0.0; count];
        for (node, list) in neighbours.iter().enumerate() {
            let i = position[node];
            if i == usize::MAX {
                continue;
            }
            for &(next, conductance) in list {
                diagonal[i] += conductance;
                let j = position[next];
                if j != usize::MAX {
                    *matrix[i].entry(j).or_insert(0.0) -= conductance;
                }
            }
        }
        let factor = Factor::new(matrix, diagonal);

        // SOLVE
        let mut figures = Vec::new();
        for group in groups {
            let share = 1.0 / group.len() as f64;
            let mut feed = vec![0.0; count];
            for node in group {
                let i = position[self.index[node]];
                if i != usize::MAX {
                    feed[i] += share;
                }
            }
            let voltage = factor.solve(&feed);
            figures.push(feed.iter().zip(&voltage).map(|(f, v)| f * v).sum());
        }
        Ok(figures)
    }
}

/// LDL' factor of a grounded nodal matrix, eliminating the node of least degree first so that
/// the chains and columns of the wiring fill in little
struct Factor {
    order: Vec<usize>,
    pivot: Vec<f64>,
    below: Vec<Vec<(usize, f64)>>,
}

impl Factor {
    fn new(mut matrix: Vec<HashMap<usize, f64>>, mut diagonal: Vec<f64>) -> Factor {
        let size = matrix.len();
        let mut heap: BinaryHeap<Reverse<(usize, usize)>> = (0..size).map(|i| Reverse((matrix[i].len(), i))).collect();
        let mut done = vec![false; size];
        let mut order = Vec::with_capacity(size);
        let mut pivot = vec![0.0; size];
        let mut below = vec![Vec::new(); size];
        while let Some(Reverse((degree, k))) = heap.pop() {
            if done[k] || degree != matrix[k].len() {
                continue;
            }
            done[k] = true;
            let mut row: Vec<(usize, f64)> = matrix[k].drain().collect();
            row.sort_by_key(|&(j, _)| j);
            let d = diagonal[k];
            for &(i, _) in &row {
                matrix[i].remove(&k);
            }
            for (p, &(i, a)) in row.iter().enumerate() {
                diagonal[i] -= a * a / d;
                for &(j, b) in &row[p + 1..] {
                    let update = a * b / d;
                    *matrix[i].entry(j).or_insert(0.0) -= update;
                    *matrix[j].entry(i).or_insert(0.0) -= update;
                }
            }
            for &(i, _) in &row {
                heap.push(Reverse((matrix[i].len(), i)));
            }
            order.push(k);
            pivot[k] = d;
            below[k] = row.into_iter().map(|(j, a)| (j, a / d)).collect();
        }
        Factor { order, pivot, below }
    }

    fn solve(&self, feed: &[f64]) -> Vec<f64> {
        let mut value = feed.to_vec();
        for &k in &self.order {
            let carried = value[k];
            for &(j, l) in &self.below[k] {
                value[j] -= l * carried;
            }
        }
        for &k in &self.order {
            value[k] /= self.pivot[k];
        }
        for &k in self.order.iter().rev() {
            let sum: f64 = self.below[k].iter().map(|&(j, l)| l * value[j]).sum();
            value[k] -= sum;
        }
        value
    }
}

/// A straight wire with the points where something joins it
struct Line {
    width: i64,
    sheet_mohm: i64,
    points: BTreeSet<i64>,
    /// a source or drain track over the diffusion, which the ground buses pass
    over_diffusion: bool,
}

/// A source or drain column and the fingers on either side of it
#[derive(Default)]
struct Site {
    net: String,
    /// slot and finger (0 left, 1 right of the drain)
    fingers: Vec<(usize, usize)>,
    drain: bool,
}

/// The fingers of one device terminal, each drawing an equal share of its current
struct Group {
    device: usize,
    terminal: Terminal,
    net: String,
    nodes: Vec<Node>,
}

struct Builder<'a> {
    array: &'a Array,
    nets: BTreeMap<String, Network>,
    tracks: BTreeMap<(String, i64), Line>,
    buses: BTreeMap<(String, i64), Line>,
    groups: Vec<Group>,
    figures: Vec<Terminals>,
}

pub fn array(array: &Array, plan: &Plan) -> Result<Vec<Terminals>, String> {
    let cell = draw::array(array, plan);
    let mut builder = Builder {
        array,
        nets: BTreeMap::new(),
        tracks: BTreeMap::new(),
        buses: BTreeMap::new(),
        groups: Vec::new(),
        figures: Vec::new(),
    };
    for (index, device) in array.devices.iter().enumerate() {
        for (terminal, net) in [(Terminal::Drain, &device.drain), (Terminal::Gate, &device.gate), (Terminal::Source, &device.source)] {
            builder.groups.push(Group { device: index, terminal, net: net.clone(), nodes: Vec::new() });
        }
        builder.figures.push(Terminals {
            device: device.name.clone(),
            drain: device.drain.clone(),
            gate: device.gate.clone(),
            source: device.source.clone(),
            ad_um2: 0.0,
            as_um2: 0.0,
            pd_um: 0.0,
            ps_um: 0.0,
            drain_ohm: 0.0,
            gate_ohm: 0.0,
            source_ohm: 0.0,
        });
    }

    // TRACKS
    for row in &plan.rows {
        for (net, local) in row.diffusion_tracks() {
            builder.track(net, row.global_y(local), row.diffusion_track_width, true);
        }
        for side in [Side::Bottom, Side::Top] {
            for (net, local) in row.gate_tracks(side) {
                builder.track(net, row.global_y(local), TRACK_WIDTH, false);
            }
        }
    }

    // DEVICES
    for (number, row) in plan.rows.iter().enumerate() {
        for (x, site) in sites(array, row) {
            builder.column(number, row, x, &site);
        }
        builder.gates(number, row);
    }

    // BUSES, RING AND CENTRE TAP
    builder.buses(plan);
    builder.ring(&cell)?;
    builder.centre_tap(plan, &cell);
    let labels = builder.labels(&cell)?;
    builder.lines();

    // DROPS
    let mut figures = std::mem::take(&mut builder.figures);
    let mut by_net: BTreeMap<&str, Vec<&Group>> = BTreeMap::new();
    for group in &builder.groups {
        by_net.entry(group.net.as_str()).or_default().push(group);
    }
    for (net, groups) in by_net {
        let network = builder.nets.get(net).ok_or_else(|| format!("{}: {net} has no wiring", array.name))?;
        let nodes: Vec<Vec<Node>> = groups.iter().map(|group| group.nodes.clone()).collect();
        let drops = network.drops(labels[net], &nodes).map_err(|failed| {
            let group = groups[failed];
            format!(
                "{}: the {} of {} on {net} has no path to the port label of its net",
                array.name,
                group.terminal.name(),
                array.devices[group.device].name
            )
        })?;
        for (group, drop) in groups.iter().zip(drops) {
            let figure = &mut figures[group.device];
            match group.terminal {
                Terminal::Drain => figure.drain_ohm = drop,
                Terminal::Gate => figure.gate_ohm = drop,
                Terminal::Source => figure.source_ohm = drop,
            }
        }
    }
    Ok(figures)
}

/// Source and drain columns of a row by their centre, with the fingers that border each
fn sites(array: &Array, row: &Row) -> BTreeMap<i64, Site> {
    let mut sites: BTreeMap<i64, Site> = BTreeMap::new();
    for (index, slot) in row.slots.iter().enumerate() {
        let (drain, _, source) = slot_nets(array, *slot);
        let [left, middle, right] = row.columns(index);
        for (x, net, fingers, is_drain) in [(left, source, vec![0], false), (middle, drain, vec![0, 1], true), (right, source, vec![1], false)] {
            let site = sites.entry(x).or_default();
            site.net = net.to_string();
            site.drain = is_drain;
            site.fingers.extend(fingers.into_iter().map(|finger| (index, finger)));
        }
    }
    sites
}

impl Builder<'_> {
    fn net(&mut self, net: &str) -> &mut Network {
        self.nets.entry(net.to_string()).or_default()
    }

    fn track(&mut self, net: &str, y: i64, width: i64, over_diffusion: bool) {
        self.tracks.insert((net.to_string(), y), Line { width, sheet_mohm: MET2_SHEET_MOHM, points: BTreeSet::new(), over_diffusion });
    }

    fn touch_track(&mut self, net: &str, y: i64, x: i64) {
        if let Some(line) = self.tracks.get_mut(&(net.to_string(), y)) {
            line.points.insert(x);
        }
    }

    fn touch_bus(&mut self, net: &str, x: i64, y: i64, width: i64) {
        let line = self.buses.entry((net.to_string(), x)).or_insert_with(|| Line {
            width,
            sheet_mohm: MET1_SHEET_MOHM,
            points: BTreeSet::new(),
            over_diffusion: false,
        });
        line.points.insert(y);
    }

    fn feed(&mut self, device: usize, terminal: Terminal, node: Node) {
        if let Some(group) = self.groups.iter_mut().find(|group| group.device == device && group.terminal == terminal) {
            group.nodes.push(node);
        }
    }

    /// One source or drain column: the fingers' junctions, the diffusion, a licon, li1 and an mcon
    /// at every cut, and the met1 strap down to the via1 on each track of the column's net
    fn column(&mut self, number: usize, row: &Row, x: i64, site: &Site) {
        let width = row.finger_width;
        let geometry = column(width);
        let net = site.net.clone();

        // JUNCTIONS
        // Magic splits the area and perimeter of a column, gate edges included, evenly among the
        // gates that border it.
        let shared = site.fingers.len() as f64;
        let area = (COLUMN_WIDTH * width) as f64 / 1e6 / shared;
        let perimeter = (2 * (COLUMN_WIDTH + width)) as f64 / 1e3 / shared;
        // A dummy has its source and drain on one net, and Magic gives both a single node, which
        // joins the dummy's columns through its channel.
        let mut fingers = Vec::new();
        for &(slot, finger) in &site.fingers {
            let gate = row.gates(slot)[finger];
            let gate = (gate.x0 + gate.x1) / 2;
            match row.slots[slot] {
                Slot::Device(device) => {
                    let figure = &mut self.figures[device];
                    if site.drain {
                        figure.ad_um2 += area;
                        figure.pd_um += perimeter;
                    } else {
                        figure.as_um2 += area;
                        figure.ps_um += perimeter;
                    }
                    let terminal = if site.drain { Terminal::Drain } else { Terminal::Source };
                    fingers.push((Some((device, terminal)), Node::Junction(number, x, gate)));
                }
                Slot::Dummy => fingers.push((None, Node::Junction(number, i64::MIN, gate))),
            }
        }

        let landings = row.diffusion_track_ys(&net);
        if landings.is_empty() {
            return;
        }
        let network = self.net(&net);

        // STRAP AND LANDINGS
        let mut strap_points: BTreeSet<i64> = geometry.mcons.iter().copied().collect();
        let mut vias = Vec::new();
        for &track in &landings {
            for &offset in &row.diffusion_vias {
                strap_points.insert(track + offset);
                vias.push((track + offset, row.global_y(track)));
            }
        }
        chain(network, &strap_points, |y| Node::Strap(number, x, y), MET1_SHEET_MOHM, STRAP_WIDTH);
        for &(local, global) in &vias {
            network.link(Node::Strap(number, x, local), Node::Track(global, x), contact_ohm(VIA1_MOHM, 1));
        }

        // LI1 AND CONTACTS
        let li_points: BTreeSet<i64> = geometry.licons.iter().chain(&geometry.mcons).copied().collect();
        chain(network, &li_points, |y| Node::Li(number, x, y), LI_SHEET_MOHM, LI_WIDTH);
        for &y in &geometry.mcons {
            network.link(Node::Li(number, x, y), Node::Strap(number, x, y), contact_ohm(MCON_MOHM, 1));
        }

        // DIFFUSION
        // Magic puts a junction at the middle of its gate edge. With gates on both sides, or a
        // licon nearer along the column than across it, the current crosses half the column at
        // the full finger width to a line that joins every licon. At an island end otherwise it
        // runs along the column from the junction to each licon in turn.
        let middle = width / 2;
        let along = geometry.licons.iter().map(|&y| ((y - middle).abs() - LICON_SIZE / 2).max(0)).min().unwrap_or(0);
        if site.fingers.len() > 1 || along <= LICON_TO_GATE {
            let centre = Node::Diffusion(number, x, 0);
            for &y in &geometry.licons {
                network.link(centre, Node::Li(number, x, y), contact_ohm(DIFF_LICON_MOHM, 1));
            }
            for &(_, junction) in &fingers {
                network.link(junction, centre, ohm(NDIFF_SHEET_MOHM, COLUMN_WIDTH / 2, width));
            }
        } else {
            let licons: BTreeSet<i64> = geometry.licons.iter().copied().collect();
            chain(network, &licons, |y| Node::Diffusion(number, x, y), NDIFF_SHEET_MOHM, COLUMN_WIDTH);
            for &y in &geometry.licons {
                network.link(Node::Diffusion(number, x, y), Node::Li(number, x, y), contact_ohm(DIFF_LICON_MOHM, 1));
            }
            let above = licons.range(middle..).next().copied();
            let below = licons.range(..middle).next_back().copied();
            for &(_, junction) in &fingers {
                for y in [above, below].into_iter().flatten() {
                    network.link(junction, Node::Diffusion(number, x, y), ohm(NDIFF_SHEET_MOHM, (y - middle).abs(), COLUMN_WIDTH));
                }
            }
        }
        for (owner, junction) in fingers {
            if let Some((device, terminal)) = owner {
                self.feed(device, terminal, junction);
            }
        }
        for &track in &landings {
            self.touch_track(&net, row.global_y(track), x);
        }
    }

    /// The gates of a row's devices and the two bars of every unit, each up to its gate track
    fn gates(&mut self, number: usize, row: &Row) {
        // Magic puts the gate terminal at the middle of the gate and counts the poly from there to
        // each bar at the finger's length, so the figure holds a lumped share of the channel poly
        // that gate.rs counts as distributed.
        let finger_ohm = ohm(POLY_SHEET_MOHM, row.finger_width / 2 + BAR.0, row.length);
        // Magic lays the resistance of a bar along the longer spread of the points it joins:
        // from the fingers at the near edge to the contact centre when the fingers are close
        // together, or across the bar from each finger to the contact otherwise.
        let contact = BAR_LICON_ROWS[1];
        let along = contact - BAR.0 > row.gate_pitch();
        let bar_width = (2 * row.gate_pitch() - COLUMN_WIDTH).max(2 * (BAR_LICON_COLUMNS[1] + LICON_SIZE / 2 + POLY_ENCLOSE_LICON));
        let cuts = BAR_LICON_ROWS.len() * BAR_LICON_COLUMNS.len();

        for (index, slot) in row.slots.iter().enumerate() {
            let Slot::Device(device) = *slot else { continue };
            let gate_net = self.array.devices[device].gate.clone();
            let middle = row.columns(index)[1];
            let gates: Vec<i64> = row.gates(index).iter().map(|gate| (gate.x0 + gate.x1) / 2).collect();
            for side in [Side::Bottom, Side::Top] {
                let Some(track) = row.gate_track(side, &gate_net) else { continue };
                let s = side_index(side);
                let network = self.net(&gate_net);
                let bar = Node::BarContact(number, middle, s);
                for &gate in &gates {
                    if along {
                        network.link(Node::Gate(number, gate), Node::BarEdge(number, middle, s), finger_ohm);
                    } else {
                        let across = ohm(POLY_SHEET_MOHM, (gate - middle).abs(), BAR.1 - BAR.0);
                        network.link(Node::Gate(number, gate), bar, finger_ohm + across);
                    }
                }
                if along {
                    network.link(Node::BarEdge(number, middle, s), bar, ohm(POLY_SHEET_MOHM, contact - BAR.0, bar_width));
                }
                let strap = (track - row.outwards(side, 0)).abs() - PAD_MCON_ROWS[1];
                let up = contact_ohm(POLY_LICON_MOHM, cuts)
                    + contact_ohm(MCON_MOHM, cuts)
                    + ohm(MET1_SHEET_MOHM, strap, 2 * GATE_STRAP_HALF)
                    + contact_ohm(VIA1_MOHM, 2);
                let global = row.global_y(track);
                network.link(bar, Node::Track(global, middle), up);
                self.touch_track(&gate_net, global, middle);
            }
            for gate in gates {
                self.feed(device, Terminal::Gate, Node::Gate(number, gate));
            }
        }
    }

    /// The buses to the right of the rows, each joined to every track of its net; the ground
    /// shields skip the ground tracks over the diffusion
    fn buses(&mut self, plan: &Plan) {
        let ground = self.array.ground.clone();
        for (net, x) in draw::buses(self.array, plan).x {
            let width = bus_width(self.array, &net);
            let joint = if width == BUS_WIDTH { contact_ohm(VIA1_MOHM, 6) } else { contact_ohm(VIA1_MOHM, 1) };
            let ys: Vec<i64> = self
                .tracks
                .iter()
                .filter(|((n, _), line)| *n == net && !(net == ground && line.over_diffusion))
                .map(|((_, y), _)| *y)
                .collect();
            for y in ys {
                self.net(&net).link(Node::Track(y, x), Node::Bus(x, y), joint);
                self.touch_track(&net, y, x);
                self.touch_bus(&net, x, y, width);
            }
        }
    }

    /// The ground straps over the left and right side of the ring, on which every ground track
    /// lands through 2 x 3 via1
    fn ring(&mut self, cell: &Cell) -> Result<(), String> {
        let ground = self.array.ground.clone();
        let pin = pin(cell, &ground).ok_or_else(|| format!("{}: {ground} has no port", self.array.name))?;
        let mut straps: Vec<Rect> = cell.on(MET1).filter(|r| r.y0 == pin.y0 && r.y1 == pin.y1 && r.x0 != pin.x0).copied().collect();
        straps.push(pin);
        let ys: Vec<i64> = self.tracks.keys().filter(|(n, _)| *n == ground).map(|(_, y)| *y).collect();
        for strap in straps {
            let x = (strap.x0 + strap.x1) / 2;
            for &y in &ys {
                self.net(&ground).link(Node::Track(y, x), Node::Bus(x, y), contact_ohm(VIA1_MOHM, 6));
                self.touch_track(&ground, y, x);
                self.touch_bus(&ground, x, y, strap.width());
            }
        }
        Ok(())
    }

    /// The met1 straps of the substrate tap along the middle, each joining the ground tracks of
    /// the two middle rows through one via1
    fn centre_tap(&mut self, plan: &Plan, cell: &Cell) {
        let middle = &plan.rows[plan.rows.len() / 2];
        let Some(&(_, local)) = middle.gate_tracks(Side::Top).last() else { return };
        let reach = middle.global_y(local).abs();
        let ground = self.array.ground.clone();
        let left = plan.rows.iter().map(Row::left).min().unwrap_or(0);
        let right = plan.rows.iter().map(Row::right).max().unwrap_or(0);
        let centres: BTreeSet<i64> = cell
            .on(VIA1)
            .map(|r| r.centre())
            .filter(|&(x, y)| y == reach as f64 && x >= left as f64 && x <= right as f64)
            .map(|(x, _)| x as i64)
            .collect();
        for x in centres {
            let Some(strap) = cell.on(MET1).find(|r| r.x0 <= x && r.x1 >= x && r.y0 <= -reach && r.y1 >= reach).copied() else { continue };
            self.net(&ground).link(Node::Tap(x, reach), Node::Tap(x, -reach), ohm(MET1_SHEET_MOHM, 2 * reach, strap.width()));
            for y in [reach, -reach] {
                self.net(&ground).link(Node::Track(y, x), Node::Tap(x, y), contact_ohm(VIA1_MOHM, 1));
                self.touch_track(&ground, y, x);
            }
        }
    }

    /// The node under each port label of a net that a terminal sits on
    fn labels(&mut self, cell: &Cell) -> Result<BTreeMap<String, Node>, String> {
        let nets: BTreeSet<String> = self.groups.iter().map(|group| group.net.clone()).collect();
        let mut labels = BTreeMap::new();
        for net in nets {
            let label = cell
                .labels
                .iter()
                .find(|label| label.layer == MET1_LABEL && label.text == net)
                .ok_or_else(|| format!("{}: {net} has no port label", self.array.name))?;
            let (x, y) = (label.x, label.y);
            let Some(line) = self.buses.get_mut(&(net.clone(), x)) else {
                return Err(format!("{}: the port label of {net} lies on none of its buses", self.array.name));
            };
            line.points.insert(y);
            labels.insert(net, Node::Bus(x, y));
        }
        Ok(labels)
    }

    /// Every track and bus as a chain of resistors between the points that join it
    fn lines(&mut self) {
        let tracks = std::mem::take(&mut self.tracks);
        for ((net, y), line) in tracks {
            chain(self.net(&net), &line.points, |x| Node::Track(y, x), line.sheet_mohm, line.width);
        }
        let buses = std::mem::take(&mut self.buses);
        for ((net, x), line) in buses {
            chain(self.net(&net), &line.points, |y| Node::Bus(x, y), line.sheet_mohm, line.width);
        }
    }
}

fn chain(network: &mut Network, points: &BTreeSet<i64>, node: impl Fn(i64) -> Node, sheet_mohm: i64, width: i64) {
    let points: Vec<i64> = points.iter().copied().collect();
    for pair in points.windows(2) {
        network.link(node(pair[0]), node(pair[1]), ohm(sheet_mohm, pair[1] - pair[0], width));
    }
}

fn pin(cell: &Cell, net: &str) -> Option<Rect> {
    let label = cell.labels.iter().find(|label| label.layer == MET1_LABEL && label.text == net)?;
    cell.on(MET1_PIN).find(|r| r.x0 <= label.x && r.x1 >= label.x && r.y0 <= label.y && r.y1 >= label.y).copied()
}
