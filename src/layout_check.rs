use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap, HashMap, VecDeque};
use std::ops::{Range, RangeInclusive};
use std::path::Path;

use crate::Error;
use crate::gds;
use crate::geom::{Drawing, Rect};
use crate::tech::layers::{
    ACTIV, CONT, GATPOLY, Layer, METAL1, METAL1_PIN, METAL2, METAL2_PIN, POLYRES, PSD, VIA1,
};
use crate::tech::rules::GRID;

pub const CENTROID_LIMIT_NM: f64 = GRID as f64;
pub const LINK_SPREAD_LIMIT_NM: i64 = 100;
const VSS: &str = "VSS";

// Points and lengths below are in half nanometres, so that every centre is a whole number.
type Point = (i64, i64);

type HeadAt = (usize, usize); // unit, end

fn half(rect: &Rect) -> (i64, i64, i64, i64) {
    (
        2 * rect.x0 as i64,
        2 * rect.y0 as i64,
        2 * rect.x1 as i64,
        2 * rect.y1 as i64,
    )
}

fn centre(rect: &Rect) -> Point {
    (
        rect.x0 as i64 + rect.x1 as i64,
        rect.y0 as i64 + rect.y1 as i64,
    )
}

fn um(length: i64) -> String {
    format!("{:.3}", length as f64 / 2000.0)
}

fn place(point: Point) -> String {
    format!("({}, {}) um", um(point.0), um(point.1))
}

// REPORT

/// Verdict of one rule: its printed line and what missed.
#[derive(Clone, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub figures: String,
    pub misses: Vec<String>,
}

impl Rule {
    pub fn line(&self) -> String {
        let verdict = if self.misses.is_empty() {
            "pass"
        } else {
            "FAIL"
        };
        let mut line = format!("{}: {verdict}, {}", self.name, self.figures);
        for miss in &self.misses {
            line.push_str("; ");
            line.push_str(miss);
        }
        line
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    pub rules: Vec<Rule>,
    pub stubs: Vec<String>, // information only
}

impl Report {
    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self.rules.iter().map(Rule::line).collect();
        let stubs = if self.stubs.is_empty() {
            "none".to_string()
        } else {
            self.stubs.join(", ")
        };
        lines.push(format!("stubs (information only): {stubs}"));
        lines
    }

    pub fn failed(&self) -> Vec<&'static str> {
        self.rules
            .iter()
            .filter(|r| !r.misses.is_empty())
            .map(|r| r.name)
            .collect()
    }
}

/// Checks the string cell of a GDS file: its only structure or the one named as the file stem.
pub fn check_file(path: &Path) -> Result<Report, Error> {
    let (cell, drawing) = gds::read_one(path)?;
    check(&drawing, &cell).map_err(|reason| Error::Gds {
        path: path.to_path_buf(),
        reason,
    })
}

pub fn check(drawing: &Drawing, cell: &str) -> Result<Report, String> {
    let string = Layout::read(drawing).map_err(|e| format!("{cell}: {e}"))?;
    let segments = string.segments();
    let (links, ends) = string.links();
    Ok(Report {
        rules: vec![
            string.ring_rule(drawing),
            string.dummy_rule(),
            string.centroid_rule(&segments),
            string.link_rule(&links),
        ],
        stubs: string.stubs(&ends),
    })
}

// CONNECTIVITY

struct Sets(Vec<usize>);

impl Sets {
    fn new(count: usize) -> Sets {
        Sets((0..count).collect())
    }

    fn find(&mut self, item: usize) -> usize {
        let mut root = item;
        while self.0[root] != root {
            root = self.0[root];
        }
        let mut item = item;
        while self.0[item] != root {
            let next = self.0[item];
            self.0[item] = root;
            item = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a.max(b)] = a.min(b);
        }
    }
}

/// Overlap or contact along an edge; a shared corner alone does not join.
fn touches(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.intersection(b).is_some()
}

fn holds(rect: &Rect, point: Point) -> bool {
    let (x0, y0, x1, y1) = half(rect);
    (x0..=x1).contains(&point.0) && (y0..=y1).contains(&point.1)
}

fn subtract(rect: Rect, cut: &Rect) -> Vec<Rect> {
    let Some(inner) = rect.intersection(cut) else {
        return vec![rect];
    };
    let mut parts = Vec::new();
    if rect.y0 < inner.y0 {
        parts.push(Rect::new(rect.x0, rect.y0, rect.x1, inner.y0));
    }
    if inner.y1 < rect.y1 {
        parts.push(Rect::new(rect.x0, inner.y1, rect.x1, rect.y1));
    }
    if rect.x0 < inner.x0 {
        parts.push(Rect::new(rect.x0, inner.y0, inner.x0, inner.y1));
    }
    if inner.x1 < rect.x1 {
        parts.push(Rect::new(inner.x1, inner.y0, rect.x1, inner.y1));
    }
    parts
}

#[derive(Clone, Copy, Debug)]
struct Piece {
    layer: Layer,
    rect: Rect,
}

/// Conducting shapes and their nets. GatPoly under an rppd body is resistor, not wire.
struct Nets {
    pieces: Vec<Piece>,
    net: Vec<usize>,
    island: Vec<usize>, // connected shapes of one layer
    names: Vec<Option<String>>,
    vss: usize,
}

impl Nets {
    fn read(drawing: &Drawing, bodies: &[Rect]) -> Result<Nets, String> {
        let mut pieces = Vec::new();
        for layer in [ACTIV, METAL1, METAL2] {
            pieces.extend(drawing.on(layer).map(|r| Piece { layer, rect: *r }));
        }
        for poly in drawing.on(GATPOLY) {
            let mut parts = vec![*poly];
            for body in bodies {
                parts = parts.into_iter().flat_map(|p| subtract(p, body)).collect();
            }
            pieces.extend(parts.into_iter().map(|rect| Piece {
                layer: GATPOLY,
                rect,
            }));
        }

        let mut sets = Sets::new(pieces.len());
        let mut order: Vec<usize> = (0..pieces.len()).collect();
        order.sort_by_key(|&i| pieces[i].rect.x0);
        for (k, &i) in order.iter().enumerate() {
            for &j in &order[k + 1..] {
                if pieces[j].rect.x0 > pieces[i].rect.x1 {
                    break;
                }
                if pieces[i].layer == pieces[j].layer && touches(&pieces[i].rect, &pieces[j].rect) {
                    sets.join(i, j);
                }
            }
        }
        let mut islands = Sets(sets.0.clone());
        let island = (0..pieces.len()).map(|i| islands.find(i)).collect();

        for (cut_layer, lower, upper) in [
            (CONT, &[ACTIV, GATPOLY][..], METAL1),
            (VIA1, &[METAL1][..], METAL2),
        ] {
            for cut in drawing.on(cut_layer) {
                let under: Vec<usize> = (0..pieces.len())
                    .filter(|&i| lower.contains(&pieces[i].layer) && overlaps(&pieces[i].rect, cut))
                    .collect();
                let over: Vec<usize> = (0..pieces.len())
                    .filter(|&i| pieces[i].layer == upper && overlaps(&pieces[i].rect, cut))
                    .collect();
                if !under.is_empty() && !over.is_empty() {
                    for &i in under.iter().chain(&over) {
                        sets.join(under[0], i);
                    }
                }
            }
        }

        let mut dense: HashMap<usize, usize> = HashMap::new();
        let mut net = Vec::with_capacity(pieces.len());
        for i in 0..pieces.len() {
            let root = sets.find(i);
            let next = dense.len();
            net.push(*dense.entry(root).or_insert(next));
        }
        let mut names: Vec<Option<String>> = vec![None; dense.len()];
        let mut named_at: HashMap<String, (usize, Point)> = HashMap::new();
        for label in &drawing.labels {
            let (metal, metal_name) = match label.layer {
                METAL1_PIN => (METAL1, "Metal1"),
                METAL2_PIN => (METAL2, "Metal2"),
                other => {
                    return Err(format!(
                        "label {} on {}/{}, which is not a pin layer (8/2 or 10/2)",
                        label.text, other.number, other.datatype
                    ));
                }
            };
            let point = (2 * label.x as i64, 2 * label.y as i64);
            let on = (0..pieces.len())
                .find(|&i| pieces[i].layer == metal && holds(&pieces[i].rect, point))
                .ok_or_else(|| {
                    format!(
                        "label {} at {} lies on no {metal_name}",
                        label.text,
                        place(point)
                    )
                })?;
            let n = net[on];
            match &names[n] {
                Some(name) if *name != label.text => {
                    return Err(format!(
                        "labels {name} and {} are on one net, at {}",
                        label.text,
                        place(point)
                    ));
                }
                _ => names[n] = Some(label.text.clone()),
            }
            if let Some((other, at)) = named_at.get(&label.text)
                && *other != n
            {
                return Err(format!(
                    "label {} names two nets, at {} and {}",
                    label.text,
                    place(*at),
                    place(point)
                ));
            }
            named_at.insert(label.text.clone(), (n, point));
        }
        let vss = named_at
            .get(VSS)
            .map(|(n, _)| *n)
            .ok_or_else(|| format!("no label {VSS}"))?;
        Ok(Nets {
            pieces,
            net,
            island,
            names,
            vss,
        })
    }

    fn name(&self, net: usize) -> String {
        self.names[net]
            .clone()
            .unwrap_or_else(|| "an unlabelled net".to_string())
    }
}

// STRING

#[derive(Clone, Debug)]
struct Head {
    net: usize,
    island: usize,        // Metal1 island of the head
    point: Option<Point>, // centre of the Via1 cuts on that island
    contacts: Point,      // centre of the head's contacts, for messages
}

#[derive(Clone, Debug)]
struct Unit {
    body: Rect,
    heads: [Head; 2], // low end, then high end along the current
    dummy: bool,
}

impl Unit {
    fn place(&self) -> String {
        format!("the unit at {}", place(centre(&self.body)))
    }
}

/// A string cell read back: its units, nets and Metal2.
struct Layout {
    nets: Nets,
    units: Vec<Unit>,
    vertical: bool, // current along y
}

/// What the rules found, for tests that edit a string.
#[derive(Clone, Debug)]
pub struct Survey {
    pub vertical: bool,
    pub bodies: Vec<Rect>,
    pub dummies: Vec<bool>,
    pub links: Vec<Vec<Rect>>, // Metal2 of every link
}

pub fn survey(drawing: &Drawing) -> Result<Survey, String> {
    let string = Layout::read(drawing)?;
    let (links, _) = string.links();
    Ok(Survey {
        vertical: string.vertical,
        bodies: string.units.iter().map(|u| u.body).collect(),
        dummies: string.units.iter().map(|u| u.dummy).collect(),
        links: links
            .iter()
            .map(|link| {
                string
                    .metal2_of(link.net)
                    .into_iter()
                    .map(|i| string.nets.pieces[i].rect)
                    .collect()
            })
            .collect(),
    })
}

struct Segment {
    name: String,
    units: Vec<usize>,
}

struct Link {
    net: usize,
    heads: [HeadAt; 2],
}

impl Layout {
    fn read(drawing: &Drawing) -> Result<Layout, String> {
        let bodies: Vec<Rect> = drawing.on(POLYRES).copied().collect();
        if bodies.is_empty() {
            return Err("no rppd body (POLYRES)".to_string());
        }
        let nets = Nets::read(drawing, &bodies)?;
        let cuts: Vec<Rect> = drawing.on(CONT).copied().collect();
        let vias: Vec<Rect> = drawing.on(VIA1).copied().collect();

        let mut via_boxes: HashMap<usize, Rect> = HashMap::new();
        for via in &vias {
            for (i, piece) in nets.pieces.iter().enumerate() {
                if piece.layer == METAL1 && overlaps(&piece.rect, via) {
                    via_boxes
                        .entry(nets.island[i])
                        .and_modify(|b| *b = b.union(via))
                        .or_insert(*via);
                }
            }
        }

        let mut units = Vec::new();
        let mut directions = Vec::new();
        for body in &bodies {
            let unit_place = place(centre(body));
            let ends: Vec<(usize, usize)> = nets
                .pieces
                .iter()
                .enumerate()
                .filter(|(_, p)| p.layer == GATPOLY && touches(&p.rect, body))
                .map(|(i, p)| {
                    let side = if p.rect.y1 == body.y0 {
                        0
                    } else if p.rect.y0 == body.y1 {
                        1
                    } else if p.rect.x1 == body.x0 {
                        2
                    } else {
                        3
                    };
                    (side, i)
                })
                .collect();
            let has = |side: usize| ends.iter().any(|(s, _)| *s == side);
            let vertical = match [has(0), has(1), has(2), has(3)] {
                [true, true, false, false] => true,
                [false, false, true, true] => false,
                _ => {
                    return Err(format!(
                        "the unit at {unit_place}: GatPoly does not run past exactly two opposite ends of the body"
                    ));
                }
            };
            directions.push(vertical);
            let sides = if vertical { [0, 1] } else { [2, 3] };
            let mut heads = Vec::new();
            for side in sides {
                let poly: Vec<usize> = ends
                    .iter()
                    .filter(|(s, _)| *s == side)
                    .map(|(_, i)| *i)
                    .collect();
                let net = nets.net[poly[0]];
                if poly.iter().any(|&i| nets.net[i] != net) {
                    return Err(format!(
                        "the unit at {unit_place}: one end's GatPoly is on two nets"
                    ));
                }
                let mut contacts: Option<Rect> = None;
                let mut island = None;
                for cut in cuts
                    .iter()
                    .filter(|c| poly.iter().any(|&i| overlaps(&nets.pieces[i].rect, c)))
                {
                    let metal = (0..nets.pieces.len()).find(|&i| {
                        nets.pieces[i].layer == METAL1 && overlaps(&nets.pieces[i].rect, cut)
                    });
                    if let Some(m) = metal {
                        contacts = Some(contacts.map_or(*cut, |b| b.union(cut)));
                        island.get_or_insert(nets.island[m]);
                    }
                }
                let (Some(contacts), Some(island)) = (contacts, island) else {
                    return Err(format!(
                        "the unit at {unit_place}: an end has no contact covered by Metal1"
                    ));
                };
                heads.push(Head {
                    net,
                    island,
                    point: via_boxes.get(&island).map(centre),
                    contacts: centre(&contacts),
                });
            }
            let heads: [Head; 2] = heads.try_into().expect("two ends");
            let dummy = heads.iter().all(|h| h.net == nets.vss);
            units.push(Unit {
                body: *body,
                heads,
                dummy,
            });
        }
        let vertical = directions[0];
        if directions.iter().any(|d| *d != vertical) {
            return Err("some units run along x and some along y".to_string());
        }
        Ok(Layout {
            nets,
            units,
            vertical,
        })
    }

    fn string_units(&self) -> impl Iterator<Item = usize> + '_ {
        (0..self.units.len()).filter(|&u| !self.units[u].dummy)
    }

    fn metal2_of(&self, net: usize) -> Vec<usize> {
        (0..self.nets.pieces.len())
            .filter(|&i| self.nets.pieces[i].layer == METAL2 && self.nets.net[i] == net)
            .collect()
    }

    // RING

    fn ring_rule(&self, drawing: &Drawing) -> Rule {
        let mut rule = Rule {
            name: "ring",
            figures: format!("0 of {} units inside", self.units.len()),
            misses: Vec::new(),
        };
        let layers = [ACTIV, PSD, METAL1];
        let grid = Grid::new(
            drawing
                .shapes
                .iter()
                .filter(|s| layers.contains(&s.layer) || s.layer == POLYRES)
                .map(|s| &s.rect),
        );
        let ring = grid.covered_by_all(drawing, &layers);
        let Some(extent) = grid.extent(&ring) else {
            rule.misses
                .push("no region of Activ, pSD and Metal1 together".to_string());
            return rule;
        };

        // the ring's nets
        let mut off_vss = Vec::new();
        for (i, piece) in self.nets.pieces.iter().enumerate() {
            let net = self.nets.net[i];
            let layer = match piece.layer {
                ACTIV => "Activ",
                METAL1 => "Metal1",
                _ => continue,
            };
            let in_ring = grid.cells(&piece.rect).any(|c| ring[c]);
            if in_ring && net != self.nets.vss && !off_vss.iter().any(|(n, _, _)| *n == net) {
                off_vss.push((net, layer, centre(&piece.rect)));
            }
        }
        for (net, layer, at) in off_vss {
            rule.misses.push(format!(
                "the ring's {layer} at {} is on {}, not {VSS}",
                place(at),
                self.nets.name(net)
            ));
        }

        // units that the flood from outside reaches
        let from = grid.flood(&ring);
        let mut inside = 0;
        let mut entries: Vec<(Option<Point>, usize, String)> = Vec::new();
        for unit in &self.units {
            let Some(cell) = grid.cells(&unit.body).find(|&c| from[c].is_some()) else {
                inside += 1;
                continue;
            };
            let entry = grid
                .path(&from, cell)
                .into_iter()
                .find(|&c| {
                    extent.0.contains(&(c % grid.columns)) && extent.1.contains(&(c / grid.columns))
                })
                .map(|c| grid.centre(c));
            match entries.iter_mut().find(|(e, _, _)| *e == entry) {
                Some(found) => found.1 += 1,
                None => entries.push((entry, 1, unit.place())),
            }
        }
        rule.figures = format!("{inside} of {} units inside", self.units.len());
        for (entry, count, first) in entries {
            rule.misses.push(match entry {
                Some(at) if count == 1 => {
                    format!("the flood gets in at {} and reaches {first}", place(at))
                }
                Some(at) => format!(
                    "the flood gets in at {} and reaches {count} units, {first} among them",
                    place(at)
                ),
                None if count == 1 => format!("{first} lies outside the ring"),
                None => format!("{count} units lie outside the ring, {first} among them"),
            });
        }
        if rule.misses.is_empty() {
            rule.figures.push_str(&format!(", closed, on {VSS}"));
        }
        rule
    }

    // DUMMIES

    fn dummy_rule(&self) -> Rule {
        let bodies: Vec<Rect> = self.units.iter().map(|u| u.body).collect();
        let rows = rows(&bodies, self.vertical);
        let mut misses = Vec::new();
        let ends = if self.vertical {
            ["left", "right"]
        } else {
            ["bottom", "top"]
        };
        for (number, row) in rows.iter().enumerate() {
            let (start, end, _) = along(&self.units[row[0]].body, self.vertical);
            for (side, &u) in ends.iter().zip([row.first().unwrap(), row.last().unwrap()]) {
                if !self.units[u].dummy {
                    misses.push(format!(
                        "row {} ({} {} to {} um) ends at its {side} in {}, not a dummy",
                        number + 1,
                        if self.vertical { "y" } else { "x" },
                        um(2 * start as i64),
                        um(2 * end as i64),
                        self.units[u].place()
                    ));
                }
            }
        }
        let sizes: Vec<String> = rows.iter().map(|r| r.len().to_string()).collect();
        Rule {
            name: "dummies",
            figures: format!(
                "{} row{} of {} unit{}",
                rows.len(),
                if rows.len() == 1 { "" } else { "s" },
                sizes.join(" and "),
                if self.units.len() == 1 { "" } else { "s" }
            ),
            misses,
        }
    }

    // SEGMENTS AND CENTROID

    /// Chains of string units between labelled nets, and what could not be chained.
    fn segments(&self) -> (Vec<Segment>, Vec<String>) {
        let mut misses = Vec::new();
        let mut at: HashMap<usize, Vec<usize>> = HashMap::new();
        let mut edges = Vec::new();
        for u in self.string_units() {
            let [a, b] = [self.units[u].heads[0].net, self.units[u].heads[1].net];
            if a == self.nets.vss || b == self.nets.vss {
                misses.push(format!("{} has one head on {VSS}", self.units[u].place()));
            } else if a == b {
                misses.push(format!(
                    "{} has both heads on {}",
                    self.units[u].place(),
                    self.nets.name(a)
                ));
            } else {
                at.entry(a).or_default().push(u);
                at.entry(b).or_default().push(u);
                edges.push(u);
            }
        }
        let other_net = |u: usize, net: usize| {
            let heads = &self.units[u].heads;
            if heads[0].net == net {
                heads[1].net
            } else {
                heads[0].net
            }
        };
        let mut used = vec![false; self.units.len()];
        let mut segments = Vec::new();
        for &first in &edges {
            if used[first] {
                continue;
            }
            used[first] = true;
            let mut sides = Vec::new();
            for start in [
                self.units[first].heads[0].net,
                self.units[first].heads[1].net,
            ] {
                let (mut unit, mut net, mut chain) = (first, start, Vec::new());
                let end = loop {
                    if self.nets.names[net].is_some() {
                        break Some(net);
                    }
                    let here = &at[&net];
                    let next = here.iter().copied().find(|&v| v != unit);
                    match next {
                        Some(v) if here.len() == 2 && !used[v] => {
                            used[v] = true;
                            chain.push(v);
                            net = other_net(v, net);
                            unit = v;
                        }
                        _ => break None,
                    }
                };
                sides.push((chain, end, net, unit));
            }
            let (left, right) = (&sides[0], &sides[1]);
            let mut units: Vec<usize> = left.0.iter().rev().copied().collect();
            units.push(first);
            units.extend(&right.0);
            match (left.1, right.1) {
                (Some(a), Some(b)) => {
                    let mut names = [self.nets.name(a), self.nets.name(b)];
                    names.sort_by_key(|n| natural(n));
                    segments.push(Segment {
                        name: names.join("-"),
                        units,
                    });
                }
                _ => {
                    let (_, _, net, unit) = if left.1.is_none() { left } else { right };
                    let head = self.units[*unit]
                        .heads
                        .iter()
                        .find(|h| h.net == *net)
                        .expect("the chain's last head");
                    misses.push(format!(
                        "a chain of {} unit{} from {} ends in an unlabelled net at {}",
                        units.len(),
                        if units.len() == 1 { "" } else { "s" },
                        self.units[units[0]].place(),
                        place(head.contacts)
                    ));
                }
            }
        }
        segments.sort_by_key(|s| natural(&s.name));
        (segments, misses)
    }

    fn centroid_rule(&self, found: &(Vec<Segment>, Vec<String>)) -> Rule {
        let (segments, chain_misses) = found;
        let mut misses = chain_misses.clone();
        let mut pairs: Vec<(String, [usize; 2])> = Vec::new();
        let coarse = segments.iter().any(|s| s.units.len() > 1);
        let what = if coarse {
            for segment in segments {
                match segment.units.as_slice() {
                    [a, b] => pairs.push((segment.name.clone(), [*a, *b])),
                    units => misses.push(format!(
                        "segment {} has {} units",
                        segment.name,
                        units.len()
                    )),
                }
            }
            format!("{} segments", pairs.len())
        } else {
            let mut sizes: BTreeMap<(i32, i32), Vec<&Segment>> = BTreeMap::new();
            for segment in segments {
                let body = self.units[segment.units[0]].body;
                sizes
                    .entry((body.width(), body.height()))
                    .or_default()
                    .push(segment);
            }
            let twice: Vec<&Vec<&Segment>> = sizes.values().filter(|s| s.len() == 2).collect();
            match twice.as_slice() {
                [ends] => pairs.push((
                    format!("{} and {}", ends[0].name, ends[1].name),
                    [ends[0].units[0], ends[1].units[0]],
                )),
                _ => misses.push(format!(
                    "{} body sizes occur exactly twice, so the end resistors are not known",
                    twice.len()
                )),
            }
            "the end resistors".to_string()
        };

        let bodies: Vec<Rect> = self.string_units().map(|u| self.units[u].body).collect();
        let errors: Vec<(String, f64)> = match bodies.iter().copied().reduce(|a, b| a.union(&b)) {
            Some(array) => pairs
                .iter()
                .map(|(name, [a, b])| {
                    let error = mirror_error(&self.units[*a].body, &self.units[*b].body, &array);
                    (name.clone(), error)
                })
                .collect(),
            None => Vec::new(),
        };
        let figures = match greatest(&errors) {
            Some((name, error)) => {
                if *error > CENTROID_LIMIT_NM {
                    misses.push(format!(
                        "{name} is {error:.1} nm off the array centre, above {CENTROID_LIMIT_NM} nm"
                    ));
                }
                format!("worst {error:.1} nm at {name} of {what} (limit {CENTROID_LIMIT_NM} nm)")
            }
            None => {
                misses.push("no two units to compare".to_string());
                format!("nothing to compare among {what}")
            }
        };
        Rule {
            name: "centroid",
            figures,
            misses,
        }
    }

    // LINKS

    /// Nets that join two string units, and string ends (one unit head), with their nets.
    fn links(&self) -> (Vec<Link>, Vec<(usize, HeadAt)>) {
        let mut heads: BTreeMap<usize, Vec<HeadAt>> = BTreeMap::new();
        for u in self.string_units() {
            for end in 0..2 {
                let net = self.units[u].heads[end].net;
                if net != self.nets.vss {
                    heads.entry(net).or_default().push((u, end));
                }
            }
        }
        let mut links = Vec::new();
        let mut ends = Vec::new();
        for (net, at) in heads {
            match at.as_slice() {
                [one] => ends.push((net, *one)),
                [a, b] if a.0 != b.0 => links.push(Link {
                    net,
                    heads: [*a, *b],
                }),
                _ => {}
            }
        }
        (links, ends)
    }

    fn head(&self, (unit, end): HeadAt) -> &Head {
        &self.units[unit].heads[end]
    }

    fn link_name(&self, link: &Link) -> String {
        match &self.nets.names[link.net] {
            Some(name) => name.clone(),
            None => {
                let [a, b] = link.heads.map(|h| self.head(h).contacts);
                format!("the link from ({}, {}) to {}", um(a.0), um(a.1), place(b))
            }
        }
    }

    fn link_rule(&self, links: &[Link]) -> Rule {
        let mut misses = Vec::new();
        let mut heads: BTreeMap<usize, usize> = BTreeMap::new();
        for u in self.string_units() {
            for head in &self.units[u].heads {
                if head.net != self.nets.vss {
                    *heads.entry(head.net).or_default() += 1;
                }
            }
        }
        for (net, count) in heads {
            if count > 2 {
                misses.push(format!("{} joins {count} unit heads", self.nets.name(net)));
            }
        }

        let mut lengths: Vec<(String, i64)> = Vec::new();
        for link in links {
            let name = self.link_name(link);
            let [a, b] = [self.head(link.heads[0]), self.head(link.heads[1])];
            let (Some(from), Some(to)) = (a.point, b.point) else {
                let bare = if a.point.is_none() { a } else { b };
                misses.push(format!(
                    "{name} has no Via1 on its head at {}",
                    place(bare.contacts)
                ));
                continue;
            };
            if a.island == b.island {
                misses.push(format!("{name} joins its heads on Metal1"));
                continue;
            }
            let rects: Vec<Rect> = self
                .metal2_of(link.net)
                .into_iter()
                .map(|i| self.nets.pieces[i].rect)
                .collect();
            let wires = Wires::new(&rects, &[from, to]);
            match wires.distances(wires.heads[0])[wires.heads[1]] {
                Some(length) => lengths.push((name, length)),
                None => misses.push(format!("{name} does not join its heads on Metal2")),
            }
        }
        let figures = match least_and_greatest(&lengths) {
            Some((short, long)) => {
                let ((short_name, least), (long_name, most)) = (&lengths[short], &lengths[long]);
                let (spread, limit) = (most - least, 2 * LINK_SPREAD_LIMIT_NM);
                if spread > limit {
                    misses.push(format!(
                        "the lengths spread by {} um, above {} um",
                        um(spread),
                        um(limit)
                    ));
                }
                format!(
                    "{} links, shortest {} um ({short_name}), longest {} um ({long_name}), spread {} um (limit {} um)",
                    lengths.len(),
                    um(*least),
                    um(*most),
                    um(spread),
                    um(limit)
                )
            }
            None => "0 links measured".to_string(),
        };
        if links.is_empty() {
            misses.push("no net joins two string units".to_string());
        }
        Rule {
            name: "links",
            figures,
            misses,
        }
    }

    /// Length from each string end's head to the far end of its Metal2.
    fn stubs(&self, ends: &[(usize, HeadAt)]) -> Vec<String> {
        let mut stubs: Vec<(String, String)> = ends
            .iter()
            .map(|&(net, head)| {
                let name = match &self.nets.names[net] {
                    Some(name) => name.clone(),
                    None => format!("the end at {}", place(self.head(head).contacts)),
                };
                let Some(point) = self.head(head).point else {
                    return (name.clone(), format!("{name} has no Via1"));
                };
                let rects: Vec<Rect> = self
                    .metal2_of(net)
                    .into_iter()
                    .map(|i| self.nets.pieces[i].rect)
                    .collect();
                let wires = Wires::new(&rects, &[point]);
                let far = wires
                    .distances(wires.heads[0])
                    .into_iter()
                    .flatten()
                    .max()
                    .unwrap_or(0);
                let text = if wires.edges[wires.heads[0]].is_empty() {
                    format!("{name} not on Metal2")
                } else {
                    format!("{name} {} um", um(far))
                };
                (name, text)
            })
            .collect();
        stubs.sort_by_key(|(name, _)| natural(name));
        stubs.into_iter().map(|(_, text)| text).collect()
    }
}

// ROWS

/// Extent of a body along the current, and its centre across the current.
fn along(body: &Rect, vertical: bool) -> (i32, i32, i64) {
    if vertical {
        (body.y0, body.y1, centre(body).0)
    } else {
        (body.x0, body.x1, centre(body).1)
    }
}

/// Bodies whose extents along the current overlap, each row ordered across the current.
fn rows(bodies: &[Rect], vertical: bool) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..bodies.len()).collect();
    order.sort_by_key(|&u| along(&bodies[u], vertical).0);
    let mut rows: Vec<(i32, Vec<usize>)> = Vec::new();
    for u in order {
        let (start, end, _) = along(&bodies[u], vertical);
        match rows.last_mut() {
            Some((reach, row)) if start < *reach => {
                *reach = (*reach).max(end);
                row.push(u);
            }
            _ => rows.push((end, vec![u])),
        }
    }
    rows.into_iter()
        .map(|(_, mut row)| {
            row.sort_by_key(|&u| along(&bodies[u], vertical).2);
            row
        })
        .collect()
}

// RING GRID

/// Cells between the sorted edges of the shapes, with a frame of empty cells around them.
struct Grid {
    xs: Vec<i32>,
    ys: Vec<i32>,
    columns: usize,
    rows: usize,
}

impl Grid {
    fn new<'a>(rects: impl Iterator<Item = &'a Rect>) -> Grid {
        let (mut xs, mut ys) = (Vec::new(), Vec::new());
        for rect in rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for axis in [&mut xs, &mut ys] {
            let low = axis.iter().min().copied().unwrap_or(0);
            let high = axis.iter().max().copied().unwrap_or(0);
            axis.extend([low - 1, high + 1]);
            axis.sort_unstable();
            axis.dedup();
        }
        let (columns, rows) = (xs.len() - 1, ys.len() - 1);
        Grid {
            xs,
            ys,
            columns,
            rows,
        }
    }

    fn span(&self, rect: &Rect) -> (Range<usize>, Range<usize>) {
        let at = |axis: &[i32], v: i32| axis.binary_search(&v).expect("an edge of the grid");
        (
            at(&self.xs, rect.x0)..at(&self.xs, rect.x1),
            at(&self.ys, rect.y0)..at(&self.ys, rect.y1),
        )
    }

    fn cells(&self, rect: &Rect) -> impl Iterator<Item = usize> + '_ {
        let (xs, ys) = self.span(rect);
        ys.flat_map(move |y| xs.clone().map(move |x| y * self.columns + x))
    }

    fn centre(&self, cell: usize) -> Point {
        let (x, y) = (cell % self.columns, cell / self.columns);
        (
            self.xs[x] as i64 + self.xs[x + 1] as i64,
            self.ys[y] as i64 + self.ys[y + 1] as i64,
        )
    }

    /// Cells under every one of the layers, each layer's coverage found by running sums.
    fn covered_by_all(&self, drawing: &Drawing, layers: &[Layer]) -> Vec<bool> {
        let width = self.columns + 1;
        let mut covered = vec![true; self.columns * self.rows];
        for &layer in layers {
            let mut sums = vec![0i32; width * (self.rows + 1)];
            for rect in drawing.on(layer) {
                let (xs, ys) = self.span(rect);
                sums[ys.start * width + xs.start] += 1;
                sums[ys.start * width + xs.end] -= 1;
                sums[ys.end * width + xs.start] -= 1;
                sums[ys.end * width + xs.end] += 1;
            }
            for y in 0..=self.rows {
                for x in 0..=self.columns {
                    let mut v = sums[y * width + x];
                    if x > 0 {
                        v += sums[y * width + x - 1];
                    }
                    if y > 0 {
                        v += sums[(y - 1) * width + x];
                    }
                    if x > 0 && y > 0 {
                        v -= sums[(y - 1) * width + x - 1];
                    }
                    sums[y * width + x] = v;
                }
            }
            for y in 0..self.rows {
                for x in 0..self.columns {
                    covered[y * self.columns + x] &= sums[y * width + x] > 0;
                }
            }
        }
        covered
    }

    /// Column and row ranges of the marked cells.
    fn extent(&self, marked: &[bool]) -> Option<(RangeInclusive<usize>, RangeInclusive<usize>)> {
        let cells: Vec<usize> = (0..marked.len()).filter(|&c| marked[c]).collect();
        let columns = cells.iter().map(|c| c % self.columns);
        let rows = cells.iter().map(|c| c / self.columns);
        Some((
            columns.clone().min()?..=columns.max()?,
            rows.clone().min()?..=rows.max()?,
        ))
    }

    /// The cell each cell was reached from, flooding from the corner through unblocked cells.
    /// The flood also passes diagonally, so that a ring whose parts meet only at a corner is open.
    fn flood(&self, blocked: &[bool]) -> Vec<Option<usize>> {
        let mut from = vec![None; self.columns * self.rows];
        from[0] = Some(0);
        let mut queue = VecDeque::from([0usize]);
        while let Some(cell) = queue.pop_front() {
            let (x, y) = (cell % self.columns, cell / self.columns);
            for ny in y.saturating_sub(1)..(y + 2).min(self.rows) {
                for nx in x.saturating_sub(1)..(x + 2).min(self.columns) {
                    let next = ny * self.columns + nx;
                    if from[next].is_none() && !blocked[next] {
                        from[next] = Some(cell);
                        queue.push_back(next);
                    }
                }
            }
        }
        from
    }

    /// Cells from the corner to this one.
    fn path(&self, from: &[Option<usize>], mut cell: usize) -> Vec<usize> {
        let mut path = vec![cell];
        while cell != 0 {
            cell = from[cell].expect("a flooded cell");
            path.push(cell);
        }
        path.reverse();
        path
    }
}

// METAL2 PATHS

/// Centre lines of wire pieces, joined where the pieces meet, as a graph.
struct Wires {
    edges: Vec<Vec<(usize, i64)>>,
    heads: Vec<usize>,
}

fn centre_line(rect: &Rect) -> (Point, Point) {
    let (x0, y0, x1, y1) = half(rect);
    let (width, height) = (x1 - x0, y1 - y0);
    if width >= height {
        let y = (y0 + y1) / 2;
        ((x0 + height / 2, y), (x1 - height / 2, y))
    } else {
        let x = (x0 + x1) / 2;
        ((x, y0 + width / 2), (x, y1 - width / 2))
    }
}

fn project(point: Point, (a, b): (Point, Point)) -> Point {
    (
        point.0.clamp(a.0.min(b.0), a.0.max(b.0)),
        point.1.clamp(a.1.min(b.1), a.1.max(b.1)),
    )
}

fn manhattan(a: Point, b: Point) -> i64 {
    (a.0 - b.0).abs() + (a.1 - b.1).abs()
}

impl Wires {
    fn new(rects: &[Rect], heads: &[Point]) -> Wires {
        let lines: Vec<(Point, Point)> = rects.iter().map(centre_line).collect();
        let mut points: Vec<Point> = Vec::new();
        let mut edges: Vec<Vec<(usize, i64)>> = Vec::new();
        let mut on_line: Vec<Vec<usize>> = vec![Vec::new(); rects.len()];
        let mut add = |point: Point, line: Option<usize>, edges: &mut Vec<Vec<_>>| {
            points.push(point);
            edges.push(Vec::new());
            let node = points.len() - 1;
            if let Some(line) = line {
                on_line[line].push(node);
            }
            node
        };
        fn join(edges: &mut [Vec<(usize, i64)>], a: usize, b: usize, length: i64) {
            edges[a].push((b, length));
            edges[b].push((a, length));
        }

        for (i, &(a, b)) in lines.iter().enumerate() {
            add(a, Some(i), &mut edges);
            add(b, Some(i), &mut edges);
        }
        for i in 0..rects.len() {
            for j in i + 1..rects.len() {
                if !touches(&rects[i], &rects[j]) {
                    continue;
                }
                let (a, b) = (half(&rects[i]), half(&rects[j]));
                let meet = (
                    (a.0.max(b.0) + a.2.min(b.2)) / 2,
                    (a.1.max(b.1) + a.3.min(b.3)) / 2,
                );
                let (pi, pj) = (project(meet, lines[i]), project(meet, lines[j]));
                let ni = add(pi, Some(i), &mut edges);
                let nj = add(pj, Some(j), &mut edges);
                join(&mut edges, ni, nj, manhattan(pi, pj));
            }
        }
        let mut head_nodes = Vec::new();
        for &head in heads {
            let node = add(head, None, &mut edges);
            head_nodes.push(node);
            for (i, rect) in rects.iter().enumerate() {
                if holds(rect, head) {
                    let foot = project(head, lines[i]);
                    let n = add(foot, Some(i), &mut edges);
                    join(&mut edges, node, n, manhattan(head, foot));
                }
            }
        }
        for nodes in &mut on_line {
            nodes.sort_by_key(|&n| points[n]);
            for pair in nodes.windows(2) {
                let length = manhattan(points[pair[0]], points[pair[1]]);
                join(&mut edges, pair[0], pair[1], length);
            }
        }
        Wires {
            edges,
            heads: head_nodes,
        }
    }

    fn distances(&self, from: usize) -> Vec<Option<i64>> {
        let mut best: Vec<Option<i64>> = vec![None; self.edges.len()];
        let mut queue = BinaryHeap::from([Reverse((0i64, from))]);
        best[from] = Some(0);
        while let Some(Reverse((length, node))) = queue.pop() {
            if best[node].is_some_and(|b| b < length) {
                continue;
            }
            for &(next, step) in &self.edges[node] {
                let reach = length + step;
                if best[next].is_none_or(|b| reach < b) {
                    best[next] = Some(reach);
                    queue.push(Reverse((reach, next)));
                }
            }
        }
        best
    }
}

// PICKS

/// Distance in nm between one body's centre and the other's mirrored through the array centre.
fn mirror_error(a: &Rect, b: &Rect, array: &Rect) -> f64 {
    let (ca, cb, middle) = (centre(a), centre(b), centre(array));
    let dx = (ca.0 + cb.0 - 2 * middle.0) as f64 / 2.0;
    let dy = (ca.1 + cb.1 - 2 * middle.1) as f64 / 2.0;
    dx.hypot(dy)
}

/// Sort key that puts N2 before N10.
fn natural(name: &str) -> (String, u64, String) {
    let digits = name.len() - name.trim_start_matches(|c: char| !c.is_ascii_digit()).len();
    let (prefix, rest) = name.split_at(digits);
    let number_end = rest
        .find(|c: char| !c.is_ascii_digit())
        .unwrap_or(rest.len());
    let number = rest[..number_end].parse().unwrap_or(0);
    (prefix.to_string(), number, rest[number_end..].to_string())
}

/// The greatest value, the first of equal ones.
fn greatest<T>(items: &[(T, f64)]) -> Option<&(T, f64)> {
    items
        .iter()
        .fold(None, |best: Option<&(T, f64)>, item| match best {
            Some(b) if b.1 >= item.1 => Some(b),
            _ => Some(item),
        })
}

/// Indices of the least and the greatest value, the first of equal ones.
fn least_and_greatest<T>(items: &[(T, i64)]) -> Option<(usize, usize)> {
    if items.is_empty() {
        return None;
    }
    let (mut least, mut most) = (0, 0);
    for (i, item) in items.iter().enumerate() {
        if item.1 < items[least].1 {
            least = i;
        }
        if item.1 > items[most].1 {
            most = i;
        }
    }
    Some((least, most))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_in_either_order() {
        let rising = [("N0-N1", 1.0), ("N1-N2", 7.5)];
        let falling = [("N1-N2", 7.5), ("N0-N1", 1.0)];
        assert_eq!(greatest(&rising).unwrap().0, "N1-N2");
        assert_eq!(greatest(&falling).unwrap().0, "N1-N2");
        assert!(greatest::<&str>(&[]).is_none());
    }

    #[test]
    fn least_and_greatest_in_either_order() {
        let rising = [("a", 10), ("b", 20), ("c", 30)];
        let falling = [("c", 30), ("b", 20), ("a", 10)];
        assert_eq!(least_and_greatest(&rising), Some((0, 2)));
        assert_eq!(least_and_greatest(&falling), Some((2, 0)));
        assert_eq!(least_and_greatest::<&str>(&[]), None);
    }

    #[test]
    fn mirror_error_is_euclidean() {
        let array = Rect::new(0, 0, 10_000, 1000);
        let left = Rect::new(0, 0, 1000, 1000);
        let right = Rect::new(9000, 0, 10_000, 1000);
        let moved = |dx, dy| Rect::new(9000 + dx, dy, 10_000 + dx, 1000 + dy);
        assert_eq!(mirror_error(&left, &right, &array), 0.0);
        assert_eq!(mirror_error(&left, &moved(5, 0), &array), 5.0);
        assert_eq!(mirror_error(&moved(0, -5), &left, &array), 5.0);
        let diagonal = mirror_error(&left, &moved(5, 5), &array);
        assert!(diagonal > CENTROID_LIMIT_NM && (diagonal - 7.071).abs() < 1e-3);
    }

    #[test]
    fn rows_in_any_order() {
        let body = |x: i32, y: i32| Rect::new(x, y, x + 400, y + 1000);
        let bodies = [
            body(1000, 2000),
            body(0, 0),
            body(1000, 100),
            body(0, 2100),
            body(500, -50),
        ];
        assert_eq!(rows(&bodies, true), [vec![1, 4, 2], vec![3, 0]]);
        let mut reversed = bodies;
        reversed.reverse();
        assert_eq!(rows(&reversed, true), [vec![3, 0, 2], vec![1, 4]]);

        // the same bodies with the current along x
        let turned: Vec<Rect> = bodies
            .iter()
            .map(|b| Rect::new(b.y0, b.x0, b.y1, b.x1))
            .collect();
        assert_eq!(rows(&turned, false), [vec![1, 4, 2], vec![3, 0]]);
    }

    #[test]
    fn touching_needs_an_edge() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(touches(&a, &Rect::new(10, 0, 20, 10)));
        assert!(touches(&Rect::new(10, 5, 20, 10), &a));
        assert!(!touches(&a, &Rect::new(10, 10, 20, 20)));
        assert!(!touches(&a, &Rect::new(11, 0, 20, 10)));
    }

    #[test]
    fn body_cut_from_poly() {
        let poly = Rect::new(0, -430, 4000, 5930);
        let body = Rect::new(0, 0, 4000, 5500);
        assert_eq!(
            subtract(poly, &body),
            vec![Rect::new(0, -430, 4000, 0), Rect::new(0, 5500, 4000, 5930)]
        );
    }

    #[test]
    fn corner_and_straight_joint_lengths() {
        // an L of width 200: 1000 along x, then 1000 along y
        let across = Rect::new(-100, -100, 1100, 100);
        let up = Rect::new(900, -100, 1100, 1100);
        let wires = Wires::new(&[across, up], &[(0, 0), (2000, 2000)]);
        assert_eq!(wires.distances(wires.heads[0])[wires.heads[1]], Some(4000));

        // two abutting pieces of one straight wire
        let left = Rect::new(-100, -100, 500, 100);
        let right = Rect::new(500, -100, 1100, 100);
        let wires = Wires::new(&[right, left], &[(0, 0), (2000, 0)]);
        assert_eq!(wires.distances(wires.heads[0])[wires.heads[1]], Some(2000));

        // apart by 5 nm
        let gap = Rect::new(505, -100, 1100, 100);
        let wires = Wires::new(&[left, gap], &[(0, 0), (2000, 0)]);
        assert_eq!(wires.distances(wires.heads[0])[wires.heads[1]], None);
    }

    #[test]
    fn natural_order() {
        let mut names = vec!["N10", "N2", "BB", "N1"];
        names.sort_by_key(|n| natural(n));
        assert_eq!(names, ["BB", "N1", "N2", "N10"]);
    }
}
