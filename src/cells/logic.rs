use super::mos::{contact_column, finger_width};
use super::{Cell, Device, MosKind, pair};
use crate::Error;
use crate::geom::{Drawing, Rect, cut_row};
use crate::tech::Kit;
use crate::tech::layers::*;
use crate::tech::rules::*;

/// Channel length of the decoder gates, nm.
pub const LENGTH: i32 = 130;
const N_UNIT: i32 = 1000;
const P_UNIT: i32 = 2000;
const OUT: &str = "OUT";

/// What a source/drain column of a gate row connects to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Diffusion {
    /// VSS below the NMOS, VDD above the PMOS
    Rail,
    /// The output, joined between the NMOS and the PMOS
    Out,
    /// The node between two series devices, shared diffusion without a contact
    Inner(&'static str),
}

/// Vertical gates shared by a row of NMOS below and a row of PMOS above, one device per gate in each.
pub struct Row<'a> {
    pub cell: &'a str,
    pub ports: &'a [&'a str],
    pub gates: &'a [&'a str],
    pub nmos: &'a [Diffusion],
    pub pmos: &'a [Diffusion],
    pub n_width: i32,
    pub p_width: i32,
}

// ROOM OF A ROW
// Every gate cell has the same rails, active edges and tracks, so that any two abut.
const N_ROOM: i32 = 2 * N_UNIT; // nand2 NMOS
const P_ROOM: i32 = 2 * P_UNIT; // nor2 PMOS

// VERTICAL PLAN
const TAP_HEIGHT: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;
const N_TOP: i32 = TAP_HEIGHT + PSD_ENCLOSE_PACTIV_PWELL + PSD_SPACE_NGATE + N_ROOM;
const STRIP_BEYOND: i32 = M1_ENDCAP_CNT - CNT_ENCLOSE; // a contacted strip ends inside its active
const JOG_Y0: i32 = N_TOP + STRIP_BEYOND + M1_SPACE;
const JOG_Y1: i32 = JOG_Y0 + M1_WIDTH;
const PAD_WIDTH: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;
const PAD_HEIGHT: i32 = 320; // over M1.d, with room for a Via1
const PAD_Y0: i32 = JOG_Y1 + M1_SPACE;
const PAD_CY: i32 = PAD_Y0 + PAD_HEIGHT / 2;
const P_BOTTOM: i32 = PAD_Y0 + PAD_HEIGHT + M1_SPACE - STRIP_BEYOND;
const WELL_TAP_Y0: i32 = P_BOTTOM + P_ROOM + PSD_ENCLOSE_PGATE + PSD_SPACE_NACTIV_NWELL;

// HORIZONTAL PLAN
const HALF_CNT: i32 = CNT_SIZE / 2;
const EDGE: i32 = NW_ENCLOSE_PACTIV + CNT_ENCLOSE + HALF_CNT; // cell edge to the outer columns
const GATE_OFFSET: i32 = HALF_CNT + CNT_SPACE_GATE;
const RISER_WIDTH: i32 = V1_SIZE + 2 * V1_ENCLOSE_M1;
const RISER_OFFSET: i32 = RISER_WIDTH / 2 + M1_SPACE + PAD_WIDTH / 2 - LENGTH / 2;

fn rank(diffusion: Diffusion) -> u8 {
    match diffusion {
        Diffusion::Rail => 0,
        Diffusion::Inner(_) => 1,
        Diffusion::Out => 2,
    }
}

fn net(diffusion: Diffusion, rail: &str) -> String {
    match diffusion {
        Diffusion::Rail => rail.to_string(),
        Diffusion::Out => OUT.to_string(),
        Diffusion::Inner(net) => net.to_string(),
    }
}

fn contact_row(d: &mut Drawing, x0: i32, x1: i32, y0: i32) {
    for x in cut_row(x0, x1, CNT_SIZE, CNT_SPACE) {
        d.rect(CONT, Rect::new(x, y0, x + CNT_SIZE, y0 + CNT_SIZE));
    }
}

/// Draws a gate row and lists its devices. The cell spans x from 0 to its rails' width.
pub fn draw(row: &Row) -> Result<(Drawing, Vec<Device>), Error> {
    let refuse = |reason: String| Error::Size {
        cell: row.cell.to_string(),
        reason,
    };
    let gates = row.gates.len();
    if gates == 0 || row.nmos.len() != gates + 1 || row.pmos.len() != gates + 1 {
        return Err(refuse(format!(
            "{gates} gates need {} columns in each row",
            gates + 1
        )));
    }
    if row.n_width > N_ROOM || row.p_width > P_ROOM {
        return Err(refuse(format!(
            "NMOS {} nm or PMOS {} nm is over the row's {N_ROOM} nm and {P_ROOM} nm",
            row.n_width, row.p_width
        )));
    }
    finger_width(row.cell, row.n_width, LENGTH, 1)?;
    finger_width(row.cell, row.p_width, LENGTH, 1)?;
    let output = |diffusions: &[Diffusion]| {
        let found: Vec<usize> = (0..diffusions.len())
            .filter(|i| diffusions[*i] == Diffusion::Out)
            .collect();
        match found[..] {
            [column] => Ok(column),
            _ => Err(refuse(format!(
                "a row needs exactly one output column, not {}",
                found.len()
            ))),
        }
    };
    let out_n = output(row.nmos)?;
    let out_p = output(row.pmos)?;

    // COLUMNS
    // The PMOS output column rises past the gate pads, so its neighbours keep their pads clear of it
    let offset = |column: usize| {
        if column == out_p {
            RISER_OFFSET
        } else {
            GATE_OFFSET
        }
    };
    let mut columns = vec![EDGE];
    let mut gate_x = Vec::new();
    for i in 0..gates {
        let x0 = columns[i] + offset(i);
        gate_x.push(x0);
        columns.push(x0 + LENGTH + offset(i + 1));
    }
    let width = columns[gates] + EDGE;
    let mut d = Drawing::default();

    // TAPS AND RAILS
    // Contacts keep half a space from the cell's edges, so that the substrate taps of neighbours abut
    let substrate_tap = Rect::new(0, 0, width, TAP_HEIGHT);
    d.rect(ACTIV, substrate_tap);
    d.rect(PSD, substrate_tap.grow(PSD_ENCLOSE_PACTIV_PWELL));
    contact_row(&mut d, CNT_SPACE / 2, width - CNT_SPACE / 2, CNT_ENCLOSE);
    d.pin(METAL1, substrate_tap, "VSS");
    let well_rail = Rect::new(0, WELL_TAP_Y0, width, WELL_TAP_Y0 + TAP_HEIGHT);
    let well_tap = well_rail.grow_xy(-NW_ENCLOSE_TIE, 0);
    d.rect(ACTIV, well_tap);
    contact_row(
        &mut d,
        well_tap.x0 + CNT_ENCLOSE,
        well_tap.x1 - CNT_ENCLOSE,
        WELL_TAP_Y0 + CNT_ENCLOSE,
    );
    d.pin(METAL1, well_rail, "VDD");
    d.rect(
        NWELL,
        Rect::new(
            0,
            P_BOTTOM - NW_ENCLOSE_PACTIV,
            width,
            well_rail.y1 + NW_ENCLOSE_TIE,
        ),
    );

    // ACTIVE
    let n_bottom = N_TOP - row.n_width;
    let p_top = P_BOTTOM + row.p_width;
    let active_x0 = columns[0] - HALF_CNT - CNT_ENCLOSE;
    let active_x1 = columns[gates] + HALF_CNT + CNT_ENCLOSE;
    d.rect(ACTIV, Rect::new(active_x0, n_bottom, active_x1, N_TOP));
    d.rect(ACTIV, Rect::new(active_x0, P_BOTTOM, active_x1, p_top));
    d.rect(
        PSD,
        Rect::new(
            0,
            P_BOTTOM - PSD_ENCLOSE_PGATE,
            width,
            p_top + PSD_ENCLOSE_PGATE,
        ),
    );

    // GATES
    for (x0, gate) in gate_x.iter().zip(row.gates) {
        let cx = x0 + LENGTH / 2;
        d.rect(
            GATPOLY,
            Rect::new(*x0, n_bottom - GAT_ENDCAP, x0 + LENGTH, p_top + GAT_ENDCAP),
        );
        d.rect(GATPOLY, Rect::centred(cx, PAD_CY, PAD_WIDTH, PAD_WIDTH));
        d.rect(CONT, Rect::centred(cx, PAD_CY, CNT_SIZE, CNT_SIZE));
        d.pin(
            METAL1,
            Rect::centred(cx, PAD_CY, PAD_WIDTH, PAD_HEIGHT),
            gate,
        );
    }

    // SOURCE AND DRAIN COLUMNS
    let n_column = contact_column(n_bottom, N_TOP);
    let p_column = contact_column(P_BOTTOM, p_top);
    let (n_cuts, n_first, n_last) = (n_column.cuts, n_column.first, n_column.last);
    let (p_cuts, p_first, p_last) = (p_column.cuts, p_column.first, p_column.last);
    let strip = |x: i32, y0, y1| Rect::new(x - HALF_CNT, y0, x + HALF_CNT, y1);
    for (i, x) in columns.iter().enumerate() {
        for (diffusion, cuts) in [(row.nmos[i], &n_cuts), (row.pmos[i], &p_cuts)] {
            if let Diffusion::Inner(_) = diffusion {
                continue;
            }
            for y in cuts {
                d.rect(CONT, strip(*x, *y, y + CNT_SIZE));
            }
        }
        if row.nmos[i] == Diffusion::Rail {
            d.rect(METAL1, strip(*x, substrate_tap.y0, n_last));
        }
        if row.pmos[i] == Diffusion::Rail {
            d.rect(METAL1, strip(*x, p_first, well_rail.y1));
        }
    }

    // OUTPUT
    let (xn, xp) = (columns[out_n], columns[out_p]);
    let riser_y0 = if out_n == out_p {
        n_first
    } else {
        d.rect(METAL1, strip(xn, n_first, JOG_Y1));
        d.rect(
            METAL1,
            Rect::new(
                (xn - HALF_CNT).min(xp - RISER_WIDTH / 2),
                JOG_Y0,
                (xn + HALF_CNT).max(xp + RISER_WIDTH / 2),
                JOG_Y1,
            ),
        );
        JOG_Y0
    };
    let riser = Rect::new(xp - RISER_WIDTH / 2, riser_y0, xp + RISER_WIDTH / 2, p_last);
    d.pin(METAL1, riser, OUT);

    // NETLIST
    // Each device's source is its side nearer the rail
    let mut devices = Vec::new();
    for (kind, prefix, diffusions, rail, width) in [
        (MosKind::Nmos, "MN", row.nmos, "VSS", row.n_width),
        (MosKind::Pmos, "MP", row.pmos, "VDD", row.p_width),
    ] {
        for (i, gate) in row.gates.iter().enumerate() {
            let (mut source, mut drain) = (diffusions[i], diffusions[i + 1]);
            if rank(source) > rank(drain) {
                (source, drain) = (drain, source);
            }
            if net(source, rail) == net(drain, rail) {
                return Err(refuse(format!(
                    "gate {gate} joins {} to itself",
                    net(source, rail)
                )));
            }
            devices.push(Device::Mos {
                name: format!("{prefix}{i}"),
                kind,
                drain: net(drain, rail),
                gate: gate.to_string(),
                source: net(source, rail),
                bulk: rail.to_string(),
                width,
                length: LENGTH,
                fingers: 1,
            });
        }
    }
    Ok((d, devices))
}

fn gate_cell(row: &Row) -> Result<Cell, Error> {
    let (drawing, devices) = draw(row)?;
    Ok(Cell {
        name: row.cell.to_string(),
        ports: row.ports.iter().map(|p| p.to_string()).collect(),
        devices,
        drawing,
    })
}

/// An inverter on VDD at `strength` times the unit widths.
fn inverter(cell: &'static str, strength: i32) -> Result<Cell, Error> {
    use Diffusion::*;
    gate_cell(&Row {
        cell,
        ports: &["IN", "OUT", "VDD", "VSS"],
        gates: &["IN"],
        nmos: &[Rail, Out],
        pmos: &[Rail, Out],
        n_width: strength * N_UNIT,
        p_width: strength * P_UNIT,
    })
}

/// Inverter on VDD.
pub fn inv(_kit: Kit) -> Result<Cell, Error> {
    inverter("inv", 1)
}

/// Inverter on VDD at twice the widths of `inv`, the most the row's room holds: the gate drive
/// GN of a decoder slice, which loads it with the gates of the switches.
pub fn inv2(_kit: Kit) -> Result<Cell, Error> {
    inverter("inv2", 2)
}

/// Two-input NAND on VDD; the series NMOS are twice as wide.
pub fn nand2(_kit: Kit) -> Result<Cell, Error> {
    use Diffusion::*;
    gate_cell(&Row {
        cell: "nand2",
        ports: &["A", "B", "OUT", "VDD", "VSS"],
        gates: &["A", "B"],
        nmos: &[Out, Inner("X"), Rail],
        pmos: &[Rail, Out, Rail],
        n_width: 2 * N_UNIT,
        p_width: P_UNIT,
    })
}

/// Two-input NOR on VDD; the series PMOS are twice as wide.
pub fn nor2(_kit: Kit) -> Result<Cell, Error> {
    use Diffusion::*;
    gate_cell(&Row {
        cell: "nor2",
        ports: &["A", "B", "OUT", "VDD", "VSS"],
        gates: &["A", "B"],
        nmos: &[Rail, Out, Rail],
        pmos: &[Rail, Inner("X"), Out],
        n_width: N_UNIT,
        p_width: 2 * P_UNIT,
    })
}

// SLICE ROUTES
const V1_LAND: i32 = V1_SIZE / 2 + V1_ENDCAP_M1; // via centre to the end of its Metal1
const STUB_WIDTH: i32 = wider(V1_SIZE + 2 * M2_ENCLOSE_V1, M2_WIDTH);
const STUB_BELOW: i32 = V1_SIZE / 2 + M2_ENDCAP_V1;
const STUB_ABOVE: i32 = V2_SIZE / 2 + V2_ENDCAP_M2;
const TRACK_WIDTH: i32 = wider(V2_SIZE + 2 * M3_ENCLOSE_V2, M3_WIDTH);
const TRACK_END: i32 = V2_SIZE / 2 + M3_ENDCAP_V2;
const TRACK_PITCH: i32 = TRACK_WIDTH + M3_SPACE;
// The lowest track leaves the shortest stub its Mn.d area
const TRACK_Y0: i32 =
    PAD_CY + (M2_AREA_NM2 / STUB_WIDTH as i64) as i32 - STUB_BELOW - STUB_ABOVE + GRID;

const fn wider(a: i32, b: i32) -> i32 {
    if a > b { a } else { b }
}

/// A joined net of the slice: its Via1 places and the extent of its Metal3 wire.
struct Route {
    net: String,
    vias: Vec<(i32, i32)>,
    x0: i32,
    x1: i32,
}

/// The metal rectangle of a port, found under its label.
fn pin(d: &Drawing, port: &str) -> Option<(Layer, Rect)> {
    let label = d.labels.iter().find(|l| l.text == port)?;
    let metal = [METAL1, METAL2, METAL3]
        .into_iter()
        .find(|m| pin_of(*m) == Some(label.layer))?;
    d.on(label.layer)
        .find(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
        .map(|r| (metal, *r))
}

/// A rectangle grown along its length to meet a minimum area.
fn meet_area(rect: Rect, area: i64, vertical: bool) -> Rect {
    let (across, along) = if vertical {
        (rect.width(), rect.height())
    } else {
        (rect.height(), rect.width())
    };
    let need = (area + across as i64 - 1) / across as i64 - along as i64;
    if need <= 0 {
        return rect;
    }
    let grow = (need as i32 + 2 * GRID - 1) / (2 * GRID) * GRID;
    if vertical {
        rect.grow_xy(0, grow)
    } else {
        rect.grow_xy(grow, 0)
    }
}

/// A part placed in a routed row: its instance name, its cell and the nets on its ports.
type Part<'a> = (&'a str, Cell, &'a [&'a str]);

/// One output of a 4-to-16 decoder: A and B are the two predecoded lines that select it, both
/// low when it is chosen, GN its NMOS gate drive on VDD and GP its PMOS gate drive on VREFH.
pub fn dec_slice(kit: Kit) -> Result<Cell, Error> {
    let row = [
        ("0", nor2(kit)?, ["A", "B", "S", "VDD", "VSS"].as_slice()),
        ("1", inv(kit)?, &["S", "SB", "VDD", "VSS"]),
        ("2", inv2(kit)?, &["SB", "GN", "VDD", "VSS"]),
    ];
    let driver = (
        "3",
        pair::inv_ref(kit)?,
        ["GN", "GP", "VREFH", "VSS"].as_slice(),
    );
    routed_row(
        "dec_slice",
        &["A", "B", "GN", "GP", "VDD", "VREFH", "VSS"],
        &row,
        Some(&driver),
    )
}

/// A 2-to-4 predecoder: output Pk is low when A1 A0 = k. Each address bit has its complement
/// and a buffered true line, and four NAND2 take one of each pair.
pub fn predecoder(kit: Kit) -> Result<Cell, Error> {
    let row = [
        ("0", inv(kit)?, ["A0", "C0", "VDD", "VSS"].as_slice()),
        ("1", inv(kit)?, &["C0", "T0", "VDD", "VSS"]),
        ("2", inv(kit)?, &["A1", "C1", "VDD", "VSS"]),
        ("3", inv(kit)?, &["C1", "T1", "VDD", "VSS"]),
        ("4", nand2(kit)?, &["C1", "C0", "P0", "VDD", "VSS"]),
        ("5", nand2(kit)?, &["C1", "T0", "P1", "VDD", "VSS"]),
        ("6", nand2(kit)?, &["T1", "C0", "P2", "VDD", "VSS"]),
        ("7", nand2(kit)?, &["T1", "T0", "P3", "VDD", "VSS"]),
    ];
    routed_row(
        "predecoder",
        &["A1", "A0", "P0", "P1", "P2", "P3", "VDD", "VSS"],
        &row,
        None,
    )
}

/// Gates abutted in one row on shared rails, with an optional VREFH driver beside them. Each
/// joined net rises from its pins on Metal2 to a Metal3 track over the PMOS of the row.
fn routed_row(
    name: &str,
    ports: &[&str],
    row: &[Part],
    driver: Option<&Part>,
) -> Result<Cell, Error> {
    let refuse = |reason: String| Error::Size {
        cell: name.to_string(),
        reason,
    };
    let missing = |cell: &Cell, port: &str| refuse(format!("{} has no pin {port}", cell.name));
    if row.is_empty() {
        return Err(refuse("the row has no gates".into()));
    }

    // PLACEMENT
    let mut placed: Vec<(Drawing, &Cell, &[&str])> = Vec::new();
    let mut x = 0;
    for (_, cell, nets) in row {
        let (_, rail) = pin(&cell.drawing, "VDD").ok_or_else(|| missing(cell, "VDD"))?;
        let mut drawing = cell.drawing.clone();
        drawing.translate(x - rail.x0, 0);
        placed.push((drawing, cell, nets));
        x += rail.width();
    }
    let row_width = x;
    let (_, row_vdd) = pin(&placed[0].0, "VDD").ok_or_else(|| missing(&row[0].1, "VDD"))?;
    let (_, row_vss) = pin(&placed[0].0, "VSS").ok_or_else(|| missing(&row[0].1, "VSS"))?;
    if let Some((_, cell, nets)) = driver {
        let (_, driver_vss) = pin(&cell.drawing, "VSS").ok_or_else(|| missing(cell, "VSS"))?;
        let well_x0 = cell
            .drawing
            .on(NWELL)
            .map(|r| r.x0)
            .min()
            .ok_or_else(|| refuse("the driver has no NWell".into()))?;
        let mut drawing = cell.drawing.clone();
        drawing.translate(
            row_width + NW_SPACE_OTHER_NET - well_x0,
            row_vss.y0 - driver_vss.y0,
        );
        placed.push((drawing, cell, nets));
    }

    // FLATTENED PARTS
    // The parts' own pins and labels are left out; the row labels its ports below
    let mut d = Drawing::default();
    for (drawing, _, _) in &placed {
        for shape in &drawing.shapes {
            if ![METAL1_PIN, METAL2_PIN, METAL3_PIN].contains(&shape.layer) {
                d.rect(shape.layer, shape.rect);
            }
        }
    }

    // RAILS
    // The VSS rail runs on under the driver, whose VREFH rail is its own
    let mut vss_x1 = row_width;
    if let Some((_, cell, _)) = driver {
        let (driver_drawing, _, _) = placed.last().unwrap();
        let (_, driver_vss) = pin(driver_drawing, "VSS").ok_or_else(|| missing(cell, "VSS"))?;
        let (_, vrefh) = pin(driver_drawing, "VREFH").ok_or_else(|| missing(cell, "VREFH"))?;
        vss_x1 = driver_vss.x1;
        d.pin(METAL1, vrefh, "VREFH");
    }
    d.pin(
        METAL1,
        Rect::new(0, row_vdd.y0, row_width, row_vdd.y1),
        "VDD",
    );
    d.pin(METAL1, Rect::new(0, row_vss.y0, vss_x1, row_vss.y1), "VSS");

    // SIGNAL PINS
    let mut signals: Vec<(String, Vec<(Layer, Rect)>)> = Vec::new();
    for (drawing, cell, nets) in &placed {
        for (port, net) in cell.ports.iter().zip(nets.iter()) {
            if ["VDD", "VSS", "VREFH"].contains(net) {
                continue;
            }
            let found = pin(drawing, port).ok_or_else(|| missing(cell, port))?;
            match signals.iter_mut().find(|(n, _)| n == net) {
                Some((_, pins)) => pins.push(found),
                None => signals.push((net.to_string(), vec![found])),
            }
        }
    }

    // VIAS TO THE TRACKS
    let mut routes: Vec<Route> = Vec::new();
    for (net, pins) in &signals {
        if pins.len() < 2 {
            if !ports.contains(&net.as_str()) {
                return Err(refuse(format!("{net} has a single pin")));
            }
            let (layer, rect) = pins[0];
            d.pin(layer, rect, net);
            continue;
        }
        let mut vias = Vec::new();
        for (layer, rect) in pins {
            if *layer != METAL1 || rect.height() < 2 * V1_LAND {
                return Err(refuse(format!("{net} has a pin that takes no Via1")));
            }
            let y = PAD_CY.clamp(rect.y0 + V1_LAND, rect.y1 - V1_LAND);
            // The driver's gate riser is of the least width, so its via lands on Metal1 grown
            // outwards, away from the gate pads on its right
            let x = if rect.width() >= RISER_WIDTH {
                rect.centre().0
            } else {
                let land = Rect::new(rect.x1 - RISER_WIDTH, y - V1_LAND, rect.x1, y + V1_LAND);
                d.rect(METAL1, land);
                land.centre().0
            };
            vias.push((x, y));
        }
        let x0 = vias.iter().map(|v| v.0).min().unwrap();
        let x1 = vias.iter().map(|v| v.0).max().unwrap();
        let span = meet_area(
            Rect::new(x0 - TRACK_END, 0, x1 + TRACK_END, TRACK_WIDTH),
            M3_AREA_NM2,
            false,
        );
        routes.push(Route {
            net: net.clone(),
            vias,
            x0: span.x0,
            x1: span.x1,
        });
    }

    // TRACKS
    // Left-edge packing: a net takes the lowest track whose last wire ends a space before it
    routes.sort_by_key(|route| route.x0);
    let mut track_ends: Vec<i32> = Vec::new();
    for route in &routes {
        let track = match track_ends.iter().position(|end| end + M3_SPACE <= route.x0) {
            Some(track) => track,
            None => {
                track_ends.push(route.x0);
                track_ends.len() - 1
            }
        };
        track_ends[track] = route.x1;
        let y = TRACK_Y0 + track as i32 * TRACK_PITCH;
        for &(vx, vy) in &route.vias {
            d.rect(VIA1, Rect::centred(vx, vy, V1_SIZE, V1_SIZE));
            d.rect(VIA2, Rect::centred(vx, y, V2_SIZE, V2_SIZE));
            let stub = Rect::new(
                vx - STUB_WIDTH / 2,
                (vy - STUB_BELOW).min(y - STUB_ABOVE),
                vx + STUB_WIDTH / 2,
                (vy + STUB_BELOW).max(y + STUB_ABOVE),
            );
            d.rect(METAL2, meet_area(stub, M2_AREA_NM2, true));
        }
        let wire = Rect::new(route.x0, y - TRACK_WIDTH / 2, route.x1, y + TRACK_WIDTH / 2);
        if ports.contains(&route.net.as_str()) {
            d.pin(METAL3, wire, &route.net);
        } else {
            d.rect(METAL3, wire);
        }
    }

    // NETLIST
    let devices = row
        .iter()
        .chain(driver)
        .map(|(instance, cell, nets)| Device::Instance {
            name: instance.to_string(),
            cell: cell.name.clone(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
        })
        .collect();
    Ok(Cell {
        name: name.to_string(),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        devices,
        drawing: d,
    })
}
