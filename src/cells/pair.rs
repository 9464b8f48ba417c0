use std::collections::BTreeMap;

use super::mos::{contact_column, finger_width, micron_name};
use super::{Cell, Device, MosKind};
use crate::Error;
use crate::geom::{Drawing, Rect, cut_row};
use crate::tech::Kit;
use crate::tech::layers::*;
use crate::tech::rules::*;

/// What a source/drain column connects to.
#[derive(Clone, Debug, PartialEq)]
pub enum Column {
    /// One Metal1 strip through both devices, strapped on Metal2 to the net.
    Through(String),
    /// The NMOS part goes down to the substrate tap, the PMOS part up to the well tap.
    Rails,
}

/// An NMOS below a PMOS with aligned fingers, the taps outside and the gates contacted at the left.
pub struct Pair<'a> {
    pub cell: &'a str,
    pub length: i32,
    pub fingers: usize,
    pub n_finger: i32,
    pub p_finger: i32,
    pub columns: Vec<Column>,
    pub n_gate: &'a str,
    pub p_gate: &'a str,
    pub substrate: &'a str,
    pub well: &'a str,
}

// VERTICAL PLAN
const TAP_HEIGHT: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;
const BAR_HEIGHT: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;
const TAP_TO_BAR: i32 = 120; // Gat.d needs 70, the gate pad needs M1.b to the rail
const MIDDLE_GAP: i32 = 1100; // two Metal2 straps and the NWell edge
const STRAP_HEIGHT: i32 = V1_SIZE + 2 * M2_ENDCAP_V1;
const STRAP_CENTRES: [i32; 2] = [295, 805]; // above the NMOS active edge
const NWELL_EDGE: i32 = 550; // above the NMOS active edge

// HORIZONTAL PLAN
const HALF_CNT: i32 = CNT_SIZE / 2;
const GATE_OFFSET: i32 = HALF_CNT + CNT_SPACE_GATE;
const PAD_LENGTH: i32 = 580; // 0.58 um x 0.16 um meets M1.d
const PAD_RIGHT: i32 = HALF_CNT + M1_SPACE; // left of column 0

pub fn draw(pair: &Pair) -> Result<(Drawing, Vec<Device>), Error> {
    let refuse = |reason: &str| Error::Size {
        cell: pair.cell.to_string(),
        reason: reason.to_string(),
    };
    if pair.columns.len() != pair.fingers + 1 {
        return Err(refuse("a pair needs one column more than fingers"));
    }
    let mut nets: Vec<&str> = Vec::new();
    for column in &pair.columns {
        if let Column::Through(net) = column {
            if !nets.contains(&net.as_str()) {
                nets.push(net);
            }
        }
    }
    if nets.len() > STRAP_CENTRES.len() {
        return Err(refuse("at most two strapped nets fit between the devices"));
    }

    let length = pair.length;
    let pitch = 2 * GATE_OFFSET + length;
    let columns: Vec<i32> = (0..pair.columns.len()).map(|i| i as i32 * pitch).collect();
    let first = columns[0];
    let last = *columns.last().unwrap();
    let mut d = Drawing::default();

    let active_x0 = first - HALF_CNT - CNT_ENCLOSE;
    let active_x1 = last + HALF_CNT + CNT_ENCLOSE;
    let tap_x0 = first - PAD_RIGHT - PAD_LENGTH;
    let tap_x1 = active_x1 + NW_ENCLOSE_PACTIV - NW_ENCLOSE_TIE + 60;
    let n_bottom = TAP_HEIGHT + TAP_TO_BAR + BAR_HEIGHT + GAT_ENDCAP;
    let n_top = n_bottom + pair.n_finger;
    let p_bottom = n_top + MIDDLE_GAP;
    let p_top = p_bottom + pair.p_finger;
    let well_tap_y0 = p_top + GAT_ENDCAP + BAR_HEIGHT + TAP_TO_BAR;

    // TAPS
    let substrate_tap = Rect::new(tap_x0, 0, tap_x1, TAP_HEIGHT);
    let well_tap = Rect::new(tap_x0, well_tap_y0, tap_x1, well_tap_y0 + TAP_HEIGHT);
    for tap in [substrate_tap, well_tap] {
        d.rect(ACTIV, tap);
        contact_row(&mut d, tap);
    }
    d.rect(PSD, substrate_tap.grow(PSD_ENCLOSE_PACTIV_PWELL));
    d.pin(METAL1, substrate_tap, pair.substrate);
    d.pin(METAL1, well_tap, pair.well);
    let well = Rect::new(
        tap_x0 - NW_ENCLOSE_TIE,
        n_top + NWELL_EDGE,
        tap_x1 + NW_ENCLOSE_TIE,
        well_tap.y1 + NW_ENCLOSE_TIE,
    );
    d.rect(NWELL, well);

    // DEVICES
    let n_active = Rect::new(active_x0, n_bottom, active_x1, n_top);
    let p_active = Rect::new(active_x0, p_bottom, active_x1, p_top);
    d.rect(ACTIV, n_active);
    d.rect(ACTIV, p_active);
    d.rect(
        PSD,
        Rect::new(
            active_x0 - PSD_ENCLOSE_PGATE,
            p_bottom - PSD_ENCLOSE_PGATE,
            active_x1 + PSD_ENCLOSE_PGATE,
            p_top + PSD_ENCLOSE_PGATE,
        ),
    );

    // GATES AND BARS
    let n_bar = Rect::new(
        0,
        n_bottom - GAT_ENDCAP - BAR_HEIGHT,
        0,
        n_bottom - GAT_ENDCAP,
    );
    let p_bar = Rect::new(0, p_top + GAT_ENDCAP, 0, p_top + GAT_ENDCAP + BAR_HEIGHT);
    let last_gate_x1 = columns[pair.fingers - 1] + GATE_OFFSET + length;
    let contact_x1 = first - PAD_RIGHT - M1_ENDCAP_CNT;
    let contact_x0 = contact_x1 - CNT_SIZE;
    let mut pads = Vec::new();
    for bar in [n_bar, p_bar] {
        let poly = Rect::new(contact_x0 - CNT_ENCLOSE, bar.y0, last_gate_x1, bar.y1);
        d.rect(GATPOLY, poly);
        let (_, cy) = bar.centre();
        d.rect(
            CONT,
            Rect::new(contact_x0, cy - HALF_CNT, contact_x1, cy + HALF_CNT),
        );
        pads.push(Rect::new(
            first - PAD_RIGHT - PAD_LENGTH,
            cy - HALF_CNT,
            first - PAD_RIGHT,
            cy + HALF_CNT,
        ));
    }
    for column in &columns[..pair.fingers] {
        let x0 = column + GATE_OFFSET;
        d.rect(
            GATPOLY,
            Rect::new(x0, n_bar.y1, x0 + length, n_top + GAT_ENDCAP),
        );
        d.rect(
            GATPOLY,
            Rect::new(x0, p_bottom - GAT_ENDCAP, x0 + length, p_bar.y0),
        );
    }
    if pair.n_gate == pair.p_gate {
        let riser = Rect::new(pads[0].x0, pads[0].y0, pads[0].x0 + M1_WIDTH, pads[1].y1);
        d.rect(METAL1, pads[0]);
        d.rect(METAL1, pads[1]);
        d.pin(METAL1, riser, pair.n_gate);
    } else {
        d.pin(METAL1, pads[0], pair.n_gate);
        d.pin(METAL1, pads[1], pair.p_gate);
    }

    // SOURCE AND DRAIN COLUMNS
    let n_column = contact_column(n_bottom, n_top);
    let p_column = contact_column(p_bottom, p_top);
    let (n_cuts, n_first, n_last) = (n_column.cuts, n_column.first, n_column.last);
    let (p_cuts, p_first, p_last) = (p_column.cuts, p_column.first, p_column.last);
    let mut straps: BTreeMap<usize, (i32, i32)> = BTreeMap::new();
    for (column, x) in pair.columns.iter().zip(&columns) {
        for y in n_cuts.iter().chain(&p_cuts) {
            d.rect(
                CONT,
                Rect::new(x - HALF_CNT, *y, x + HALF_CNT, y + CNT_SIZE),
            );
        }
        let strip = |y0, y1| Rect::new(x - HALF_CNT, y0, x + HALF_CNT, y1);
        match column {
            Column::Through(net) => {
                d.rect(METAL1, strip(n_first, p_last));
                let index = nets.iter().position(|n| n == net).unwrap();
                let cy = n_top + STRAP_CENTRES[index];
                let half = V1_SIZE / 2;
                d.rect(VIA1, Rect::new(x - half, cy - half, x + half, cy + half));
                d.rect(
                    METAL1,
                    Rect::centred(
                        *x,
                        cy,
                        V1_SIZE + 2 * V1_ENCLOSE_M1,
                        V1_SIZE + 2 * V1_ENDCAP_M1,
                    ),
                );
                let span = straps.entry(index).or_insert((*x, *x));
                span.0 = span.0.min(*x);
                span.1 = span.1.max(*x);
            }
            Column::Rails => {
                d.rect(METAL1, strip(substrate_tap.y0, n_last));
                d.rect(METAL1, strip(p_first, well_tap.y1));
            }
        }
    }
    for (index, (x0, x1)) in straps {
        let cy = n_top + STRAP_CENTRES[index];
        let half = V1_SIZE / 2 + M2_ENDCAP_V1;
        let mut strap = Rect::new(
            x0 - half,
            cy - STRAP_HEIGHT / 2,
            x1 + half,
            cy + STRAP_HEIGHT / 2,
        );
        let short = (M2_AREA_NM2 / STRAP_HEIGHT as i64) as i32 + GRID - strap.width();
        if short > 0 {
            let extra = (short + 2 * GRID - 1) / (2 * GRID) * GRID;
            strap = strap.grow_xy(extra, 0);
        }
        d.pin(METAL2, strap, nets[index]);
    }

    // NETLIST
    let mut devices = Vec::new();
    for (kind, finger, prefix, gate, rail) in [
        (
            MosKind::Nmos,
            pair.n_finger,
            "MN",
            pair.n_gate,
            pair.substrate,
        ),
        (MosKind::Pmos, pair.p_finger, "MP", pair.p_gate, pair.well),
    ] {
        let net = |column: &Column| match column {
            Column::Through(net) => net.clone(),
            Column::Rails => rail.to_string(),
        };
        let mut groups: Vec<((String, String), usize)> = Vec::new();
        for i in 0..pair.fingers {
            let (a, b) = (net(&pair.columns[i]), net(&pair.columns[i + 1]));
            let key = if groups.iter().any(|((x, y), _)| *x == b && *y == a) {
                (b, a)
            } else {
                (a, b)
            };
            match groups.iter_mut().find(|(k, _)| *k == key) {
                Some((_, count)) => *count += 1,
                None => groups.push((key, 1)),
            }
        }
        for (index, ((drain, source), count)) in groups.into_iter().enumerate() {
            devices.push(Device::Mos {
                name: format!("{prefix}{index}"),
                kind,
                drain,
                gate: gate.to_string(),
                source,
                bulk: rail.to_string(),
                width: finger * count as i32,
                length,
                fingers: count,
            });
        }
    }

    if let Some(bbox) = d.bbox() {
        d.translate(-bbox.x0, -bbox.y0);
    }
    Ok((d, devices))
}

fn contact_row(d: &mut Drawing, tap: Rect) {
    let y0 = tap.y0 + CNT_ENCLOSE;
    for x in cut_row(
        tap.x0 + CNT_ENCLOSE,
        tap.x1 - CNT_ENCLOSE,
        CNT_SIZE,
        CNT_SPACE,
    ) {
        d.rect(CONT, Rect::new(x, y0, x + CNT_SIZE, y0 + CNT_SIZE));
    }
}

/// Cell name of a transmission gate, as tg_w8_l130_f4.
pub fn tg_name(width: i32, length: i32, fingers: usize) -> String {
    format!("tg_w{}_l{}_f{}", micron_name(width), length, fingers)
}

/// Transmission gate of NMOS width `width` and PMOS width twice that, in `fingers` fingers each.
pub fn tg(_kit: Kit, width: i32, length: i32, fingers: usize) -> Result<Cell, Error> {
    let name = tg_name(width, length, fingers);
    let n_finger = finger_width(&name, width, length, fingers)?;
    let p_finger = finger_width(&name, 2 * width, length, fingers)?;
    let columns = (0..=fingers)
        .map(|i| Column::Through(if i % 2 == 0 { "A" } else { "B" }.to_string()))
        .collect();
    let (drawing, devices) = draw(&Pair {
        cell: &name,
        length,
        fingers,
        n_finger,
        p_finger,
        columns,
        n_gate: "GN",
        p_gate: "GP",
        substrate: "VSS",
        well: "NW",
    })?;
    Ok(Cell {
        name,
        ports: ["A", "B", "GN", "GP", "NW", "VSS"]
            .map(String::from)
            .to_vec(),
        devices,
        drawing,
    })
}

/// PMOS gate driver: an inverter whose supply and NWell are VREFH.
///
/// While VDD ramps from 0 V with VREF present, the input of a selected driver follows VDD
/// and passes through the middle of VREFH, so both devices conduct. At W = 2 um, L = 0.13 um
/// the PMOS let 54 uA per driver through at `ff_hot_lv`, and the iref bench drew 180 uA at
/// `ff_cold` and 200 uA at `ff_hot_lv` against the 150 uA limit. The PMOS is therefore a
/// weak 0.3 um / 0.5 um pull-up: about 8 uA per driver at the fast corners, and about 40 ns
/// to pull 400 fF of switch gates up at `ss_hot`, which left the settle steps unchanged
/// (doc/benches.rst, section "The PMOS gate driver").
pub fn inv_ref(_kit: Kit) -> Result<Cell, Error> {
    let name = "inv_ref".to_string();
    let (length, fingers) = (500, 1);
    let n_finger = finger_width(&name, 1000, length, fingers)?;
    let p_finger = finger_width(&name, 300, length, fingers)?;
    let (drawing, devices) = draw(&Pair {
        cell: &name,
        length,
        fingers,
        n_finger,
        p_finger,
        columns: vec![Column::Rails, Column::Through("OUT".to_string())],
        n_gate: "IN",
        p_gate: "IN",
        substrate: "VSS",
        well: "VREFH",
    })?;
    Ok(Cell {
        name,
        ports: ["IN", "OUT", "VREFH", "VSS"].map(String::from).to_vec(),
        devices,
        drawing,
    })
}
