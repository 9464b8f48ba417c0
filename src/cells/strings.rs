use super::resistor::rppd_body;
use super::{Cell, Device};
use crate::Error;
use crate::design::{Design, Unit};
use crate::geom::{Drawing, Rect, cut_row};
use crate::model::SEGMENTS;
use crate::tech::Kit;
use crate::tech::layers::*;
use crate::tech::rules::*;

const LINK_WIDTH: i32 = 300; // Metal2, under the 0.39 um of M2.e
const LINK_PITCH: i32 = LINK_WIDTH + M2_SPACE;
const UNIT_GAP: i32 = 2 * SAL_EXTEND_POLY + SAL_SPACE;
const RING_WIDTH: i32 = 480;
const HEAD_OFFSET: i32 = RPPD_SAL_SPACE_CNT + CNT_SIZE / 2; // body end to the head's contact row

/// One rppd of a string row, or a dummy tied to VSS at both heads.
struct Placed {
    name: String,
    cell: &'static str,
    centre: i32,
    y0: i32,
    unit: Unit,
    nets: [String; 2], // in netlist order; the drawing takes its nets from the links
    dummy: bool,
    metal: bool, // a test copy's metal link in place of the resistor
}

impl Placed {
    fn head(&self, upper: bool) -> (i32, i32) {
        let y = if upper {
            self.y0 + self.unit.length_nm + HEAD_OFFSET
        } else {
            self.y0 - HEAD_OFFSET
        };
        (self.centre, y)
    }
}

/// Units, links, pins and guard ring of one string, from which its netlist and drawing are made.
struct Plan {
    name: &'static str,
    ports: Vec<String>,
    units: Vec<Placed>,
    links: Vec<Vec<(i32, i32)>>,
    pins: Vec<(String, (i32, i32))>,
}

impl Plan {
    fn cell(&self) -> Cell {
        let mut devices = Vec::new();
        for unit in &self.units {
            let nets = [unit.nets[0].clone(), unit.nets[1].clone(), "VSS".into()];
            if unit.metal {
                devices.push(Device::Link {
                    name: unit.name.clone(),
                    a: nets[0].clone(),
                    b: nets[1].clone(),
                });
            } else {
                devices.push(Device::Instance {
                    name: unit.name.clone(),
                    cell: unit.cell.to_string(),
                    nets: nets.to_vec(),
                });
            }
        }
        Cell {
            name: self.name.to_string(),
            ports: self.ports.clone(),
            devices,
            drawing: self.draw(),
        }
    }

    fn draw(&self) -> Drawing {
        let mut d = Drawing::default();
        let mut blocks: Option<Rect> = None;
        let mut dummy_pads = Vec::new();
        for unit in &self.units {
            let width = unit.unit.width_nm;
            let x0 = unit.centre - width / 2;
            if unit.metal {
                let (low, high) = (unit.head(false), unit.head(true));
                d.path(METAL2, LINK_WIDTH, &[low, high]);
                continue;
            }
            let rppd = rppd_body(&mut d, x0, unit.y0, width, unit.unit.length_nm);
            blocks = Some(blocks.map_or(rppd.block, |b| b.union(&rppd.block)));
            for pad in rppd.pads {
                d.rect(METAL1, pad);
                if unit.dummy {
                    dummy_pads.push(pad);
                    continue;
                }
                let (_, cy) = pad.centre();
                let cuts = cut_row(
                    pad.x0 + V1_ENDCAP_M1,
                    pad.x1 - V1_ENDCAP_M1,
                    V1_SIZE,
                    V1_SPACE,
                );
                let half = V1_SIZE / 2;
                for x in &cuts {
                    d.rect(VIA1, Rect::new(*x, cy - half, x + V1_SIZE, cy + half));
                }
                let last = cuts[cuts.len() - 1] + V1_SIZE;
                d.rect(
                    METAL2,
                    Rect::new(
                        cuts[0] - M2_ENDCAP_V1,
                        cy - half - M2_ENDCAP_V1,
                        last + M2_ENDCAP_V1,
                        cy + half + M2_ENDCAP_V1,
                    ),
                );
            }
        }

        // GUARD RING
        let inner = blocks
            .expect("a string has units")
            .grow(EXTB_SPACE_PSD + PSD_ENCLOSE_PACTIV_PWELL);
        let outer = inner.grow(RING_WIDTH);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ];
        for side in sides {
            d.rect(ACTIV, side);
            d.rect(PSD, side.grow(PSD_ENCLOSE_PACTIV_PWELL));
            d.rect(METAL1, side);
        }
        let (_, bottom_y) = sides[0].centre();
        let (_, top_y) = sides[1].centre();
        let (left_x, _) = sides[2].centre();
        let (right_x, _) = sides[3].centre();
        let half = CNT_SIZE / 2;
        for x in cut_row(
            outer.x0 + CNT_ENCLOSE,
            outer.x1 - CNT_ENCLOSE,
            CNT_SIZE,
            CNT_SPACE,
        ) {
            for y in [bottom_y, top_y] {
                d.rect(CONT, Rect::new(x, y - half, x + CNT_SIZE, y + half));
            }
        }
        for y in cut_row(
            inner.y0 + CNT_SPACE,
            inner.y1 - CNT_SPACE,
            CNT_SIZE,
            CNT_SPACE,
        ) {
            for x in [left_x, right_x] {
                d.rect(CONT, Rect::new(x - half, y, x + half, y + CNT_SIZE));
            }
        }
        d.label(METAL1, sides[2], "VSS");
        for pad in dummy_pads {
            let strap = if pad.centre().0 < inner.centre().0 {
                Rect::new(outer.x0, pad.y0, pad.x1, pad.y1)
            } else {
                Rect::new(pad.x0, pad.y0, outer.x1, pad.y1)
            };
            d.rect(METAL1, strap);
        }

        // LINKS AND PINS
        for link in &self.links {
            d.path(METAL2, LINK_WIDTH, link);
        }
        for (name, (x, y)) in &self.pins {
            d.label(METAL2, Rect::centred(*x, *y, LINK_WIDTH, LINK_WIDTH), name);
        }

        if let Some(bbox) = d.bbox() {
            d.translate(-bbox.x0, -bbox.y0);
        }
        d
    }
}

/// Excursions of a meander that add up to `total`, none wider than `widest` and the last no
/// narrower than `least`.
fn excursions(total: i32, widest: i32, least: i32) -> Vec<i32> {
    if total <= 0 {
        return Vec::new();
    }
    let count = ((total + widest - 1) / widest) as usize;
    let mut e = vec![widest; count];
    e[count - 1] = total - (count as i32 - 1) * widest;
    if count > 1 && e[count - 1] < least {
        let short = least - e[count - 1];
        e[count - 2] -= short;
        e[count - 1] = least;
    }
    e
}

/// Vertices of a leg that leaves (x, y) along y in the direction `sign`, crosses its strip
/// once for each excursion at levels one link pitch apart, and comes back to x at the last level.
/// The leg runs 2 * sum(excursions) across and first + count * pitch along.
fn meander(x: i32, y: i32, sign: i32, first: i32, excursions: &[i32]) -> Vec<(i32, i32)> {
    let mut points = vec![(x, y)];
    if excursions.is_empty() {
        return points;
    }
    let level = |i: usize| y + sign * (first + i as i32 * LINK_PITCH);
    points.push((x, level(0)));
    for (i, e) in excursions.iter().enumerate() {
        let side = if i % 2 == 0 { -1 } else { 1 };
        points.push((x + side * e, level(i)));
        points.push((x + side * e, level(i + 1)));
    }
    points.push((x, level(excursions.len())));
    points
}

/// The mirror of a leg about the vertical line through `axis`, walked the other way.
fn mirrored(leg: &[(i32, i32)], axis: i32) -> Vec<(i32, i32)> {
    leg.iter().rev().map(|&(x, y)| (2 * axis - x, y)).collect()
}

fn check_unit(cell: &str, what: &str, unit: Unit) -> Result<(), Error> {
    let refuse = |reason: String| Error::Size {
        cell: cell.to_string(),
        reason,
    };
    if unit.width_nm < RPPD_WIDTH || unit.length_nm < RPPD_SAL_LENGTH {
        return Err(refuse(format!(
            "{what} {} x {} nm is under {RPPD_WIDTH} x {RPPD_SAL_LENGTH} nm",
            unit.width_nm, unit.length_nm
        )));
    }
    // The head's via row and the links are centred on the unit, so its half width is on the grid.
    if unit.width_nm % (2 * GRID) != 0 || unit.length_nm % GRID != 0 {
        return Err(refuse(format!(
            "{what} {} x {} nm is off the {GRID} nm grid or has its centre off it",
            unit.width_nm, unit.length_nm
        )));
    }
    Ok(())
}

/// Column of the first unit of coarse segment k; its second unit lies at the mirrored column.
/// Segments alternate from the two ends, so that each segment's second unit stands beside the
/// next segment's first and the node links between them are short.
fn first_column(k: usize) -> usize {
    if k % 2 == 0 { k } else { 2 * SEGMENTS - 1 - k }
}

/// The 32 coarse units in one row, common-centroid, with a dummy at both ends.
///
/// Segment k's two units are mirrored about the row's centre. The link inside each segment is
/// an arc above the row, the arcs nested; the node links below the row join neighbours. Every
/// link is drawn to the length of the outermost arc, the shorter ones folded, and every node
/// pin sits half a link from both units it joins, so that each segment carries two links' worth
/// of wire. The string ends N0 and N16 are half links long for the same reason.
pub fn coarse_string(_kit: Kit, design: &Design) -> Result<Cell, Error> {
    const NAME: &str = "coarse_string";
    let unit = design.rc_unit;
    check_unit(NAME, "rc_unit", unit)?;
    let pitch = unit.width_nm + UNIT_GAP;
    let columns = 2 * SEGMENTS as i32;
    let x = |column: i32| column * pitch;

    let mut units = Vec::new();
    for k in 0..SEGMENTS {
        let first = first_column(k) as i32;
        for (half, column, nets) in [
            (0, first, [format!("N{k}"), format!("M{k}")]),
            (1, columns - 1 - first, [format!("M{k}"), format!("N{}", k + 1)]),
        ] {
            units.push(Placed {
                name: format!("R{k}_{half}"),
                cell: "rc_unit",
                centre: x(column),
                y0: 0,
                unit,
                nets,
                dummy: false,
                metal: false,
            });
        }
    }
    for (i, column) in [-1, columns].into_iter().enumerate() {
        units.push(Placed {
            name: format!("D{i}"),
            cell: "rc_unit",
            centre: x(column),
            y0: 0,
            unit,
            nets: ["VSS".into(), "VSS".into()],
            dummy: true,
            metal: false,
        });
    }

    // LINK LENGTH
    // Arc k (columns k and 31 - k) lies at height h0 - k * pitch above the upper heads, and its
    // legs fold to make up for the run it lacks against arc 0.
    let widest = (pitch - LINK_WIDTH - M2_SPACE) / 2 / GRID * GRID;
    let least = LINK_WIDTH;
    let first = LINK_PITCH; // head to the first fold, clear of the landing bar
    if (pitch + LINK_PITCH) % (2 * GRID) != 0 {
        return Err(Error::Size {
            cell: NAME.into(),
            reason: format!("unit pitch {pitch} nm gives folds off the {GRID} nm grid"),
        });
    }
    let arc_folds = |k: i32| excursions(k * (pitch + LINK_PITCH) / 2, widest, least);
    let h0 = (0..SEGMENTS as i32)
        .map(|k| first + (arc_folds(k).len() as i32 + 1) * LINK_PITCH + k * LINK_PITCH)
        .max()
        .unwrap();
    let length = (columns - 1) * pitch + 2 * h0;
    let half = length / 2;

    // Node links fall to a run at depth hb below the lower heads; hb is the least that holds
    // their folds.
    let mut hb = first + LINK_PITCH;
    let node_folds = loop {
        let across = half - pitch / 2 - hb;
        if across < 0 {
            return Err(Error::Size {
                cell: NAME.into(),
                reason: "no depth gives the node links their length".into(),
            });
        }
        if across % (2 * GRID) == 0 {
            let folds = excursions(across / 2, widest, least);
            if hb >= first + (folds.len() as i32 + 1) * LINK_PITCH {
                break folds;
            }
        }
        hb += GRID;
    };

    let (_, upper) = units[0].head(true);
    let (_, lower) = units[0].head(false);
    let bottom = lower - hb;
    let mut links = Vec::new();
    let mut pins = Vec::new();
    for k in 0..SEGMENTS as i32 {
        let (left, right) = (x(k), x(columns - 1 - k));
        let top = upper + h0 - k * LINK_PITCH;
        let mut arc = meander(left, upper, 1, first, &arc_folds(k));
        arc.push((left, top));
        let leg = arc.clone();
        arc.extend(mirrored(&leg, (left + right) / 2));
        links.push(arc);
    }
    for k in 1..SEGMENTS {
        let (a, b) = (
            first_column(k - 1) as i32,
            first_column(k) as i32,
        );
        let a = columns - 1 - a;
        let (left, right) = (x(a.min(b)), x(a.max(b)));
        let mut link = meander(left, lower, -1, first, &node_folds);
        link.push((left, bottom));
        let leg = link.clone();
        link.extend(mirrored(&leg, (left + right) / 2));
        links.push(link);
        pins.push((format!("N{k}"), ((left + right) / 2, bottom)));
    }
    let ends = [
        (0, x(first_column(0) as i32), -1),
        (SEGMENTS, x(columns - 1 - first_column(SEGMENTS - 1) as i32), 1),
    ];
    for (node, column_x, side) in ends {
        let mut stub = meander(column_x, lower, -1, first, &node_folds);
        stub.push((column_x, bottom));
        let end = (column_x + side * pitch / 2, bottom);
        stub.push(end);
        links.push(stub);
        pins.push((format!("N{node}"), end));
    }

    let mut ports: Vec<String> = (0..=SEGMENTS).map(|k| format!("N{k}")).collect();
    ports.push("VSS".into());
    Ok(Plan {
        name: NAME,
        ports,
        units,
        links,
        pins,
    }
    .cell())
}

/// R_LE, the 15 R_F and R_LE in one row with a dummy at both ends. Neighbours are joined
/// alternately at their lower and upper heads by links one pitch long, so the string meanders
/// through the row. The lower R_LE stands at the foot of the row and the upper one at its top,
/// mirrored about the row's centre.
pub fn fine_string(_kit: Kit, design: &Design) -> Result<Cell, Error> {
    const NAME: &str = "fine_string";
    const TAPS: usize = 16;
    let rf = design.rf_unit;
    check_unit(NAME, "rf_unit", rf)?;
    let (end, metal) = match design.rle_unit {
        Some(unit) => {
            check_unit(NAME, "rle", unit)?;
            if unit.width_nm != rf.width_nm {
                return Err(Error::Size {
                    cell: NAME.into(),
                    reason: format!(
                        "rle is {} nm wide and rf_unit {} nm; one row needs one width",
                        unit.width_nm, rf.width_nm
                    ),
                });
            }
            (unit, false)
        }
        None => (
            Unit {
                width_nm: rf.width_nm,
                length_nm: RPPD_SAL_LENGTH,
            },
            true,
        ),
    };
    if end.length_nm > rf.length_nm {
        return Err(Error::Size {
            cell: NAME.into(),
            reason: "rle is longer than rf_unit".into(),
        });
    }
    let pitch = rf.width_nm + UNIT_GAP;
    let x = |column: i32| column * pitch;
    let last = TAPS as i32;

    let mut units = vec![Placed {
        name: "LE0".into(),
        cell: "rle",
        centre: x(0),
        y0: 0,
        unit: end,
        nets: ["BB".into(), "T0".into()],
        dummy: false,
        metal,
    }];
    for j in 0..TAPS - 1 {
        units.push(Placed {
            name: format!("F{j}"),
            cell: "rf_unit",
            centre: x(j as i32 + 1),
            y0: 0,
            unit: rf,
            nets: [format!("T{j}"), format!("T{}", j + 1)],
            dummy: false,
            metal: false,
        });
    }
    units.push(Placed {
        name: "LE1".into(),
        cell: "rle",
        centre: x(last),
        y0: rf.length_nm - end.length_nm,
        unit: end,
        nets: ["T15".into(), "TB".into()],
        dummy: false,
        metal,
    });
    for (i, column) in [-1, last + 1].into_iter().enumerate() {
        units.push(Placed {
            name: format!("D{i}"),
            cell: "rf_unit",
            centre: x(column),
            y0: 0,
            unit: rf,
            nets: ["VSS".into(), "VSS".into()],
            dummy: true,
            metal: false,
        });
    }

    let (_, lower) = units[1].head(false);
    let (_, upper) = units[1].head(true);
    let mut links = Vec::new();
    let mut pins = Vec::new();
    for j in 0..TAPS as i32 {
        let y = if j % 2 == 0 { lower } else { upper };
        links.push(vec![(x(j), y), (x(j + 1), y)]);
        pins.push((format!("T{j}"), (x(j) + pitch / 2, y)));
    }
    let (_, bb) = units[0].head(true);
    let (_, tb) = units[TAPS].head(false);
    for (name, column, y, sign) in [("BB", 0, bb, 1), ("TB", last, tb, -1)] {
        let end = (x(column), y + sign * pitch / 2);
        links.push(vec![(x(column), y), end]);
        pins.push((name.to_string(), end));
    }

    let mut ports = vec!["BB".to_string(), "TB".to_string()];
    ports.extend((0..TAPS).map(|j| format!("T{j}")));
    ports.push("VSS".into());
    Ok(Plan {
        name: NAME,
        ports,
        units,
        links,
        pins,
    }
    .cell())
}
