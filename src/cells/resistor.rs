use super::{Cell, Device};
use crate::Error;
use crate::design::Unit;
use crate::geom::{Drawing, Rect, cut_row, snap_down};
use crate::tech::Kit;
use crate::tech::layers::*;
use crate::tech::rules::*;

const HEAD: i32 = RPPD_SAL_SPACE_CNT + CNT_SIZE + CNT_ENCLOSE;
const TAP_WIDTH: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;
const TAP_LENGTH: i32 = 780; // pSD.k with its enclosure

/// Coarse unit: two in series make one coarse segment.
pub fn rc_unit(kit: Kit, unit: Unit) -> Result<Cell, Error> {
    rppd_unit(kit, "rc_unit", unit.width_nm, unit.length_nm)
}

/// Fine unit, R_F.
pub fn rf_unit(kit: Kit, unit: Unit) -> Result<Cell, Error> {
    rppd_unit(kit, "rf_unit", unit.width_nm, unit.length_nm)
}

/// End resistor of the fine string, R_LE.
pub fn rle(kit: Kit, unit: Unit) -> Result<Cell, Error> {
    rppd_unit(kit, "rle", unit.width_nm, unit.length_nm)
}

/// Where an rppd body and its heads lie.
#[derive(Clone, Copy, Debug)]
pub struct Rppd {
    pub body: Rect,
    /// Metal1 over the contacts of the lower and the upper head, not yet drawn.
    pub pads: [Rect; 2],
    /// Extent of EXTBlock, the outermost of its marker layers.
    pub block: Rect,
}

/// Poly, markers and head contacts of an rppd body whose lower left corner is at (x0, y0),
/// current along y. The head metal is left to the caller.
pub fn rppd_body(d: &mut Drawing, x0: i32, y0: i32, width: i32, length: i32) -> Rppd {
    let body = Rect::new(x0, y0, x0 + width, y0 + length);
    let poly = Rect::new(x0, y0 - HEAD, x0 + width, y0 + length + HEAD);
    d.rect(GATPOLY, poly);
    d.rect(POLYRES, body);
    d.rect(SALBLOCK, body.grow_xy(SAL_EXTEND_POLY, 0));
    d.rect(PSD, poly.grow(PSD_ENCLOSE_PRES));
    let block = poly
        .grow(RPPD_EXTB_ENCLOSE)
        .union(&body.grow_xy(SAL_EXTEND_POLY, 0));
    d.rect(EXTBLOCK, block);

    // HEADS
    let cuts = cut_row(x0 + CNT_ENCLOSE, x0 + width - CNT_ENCLOSE, CNT_SIZE, CNT_SPACE);
    let mut pads = [body; 2];
    for (pad, y) in pads.iter_mut().zip([
        y0 - RPPD_SAL_SPACE_CNT - CNT_SIZE,
        y0 + length + RPPD_SAL_SPACE_CNT,
    ]) {
        for x in &cuts {
            d.rect(CONT, Rect::new(*x, y, x + CNT_SIZE, y + CNT_SIZE));
        }
        *pad = Rect::new(x0, y - CNT_ENCLOSE, x0 + width, y + CNT_SIZE + CNT_ENCLOSE);
    }
    Rppd {
        body,
        pads,
        block,
    }
}

/// One straight rppd of body `width` by `length` (nm), current along y, with a substrate tap beside it.
pub fn rppd_unit(_kit: Kit, name: &str, width: i32, length: i32) -> Result<Cell, Error> {
    let refuse = |reason: String| Error::Size {
        cell: name.to_string(),
        reason,
    };
    if width < RPPD_WIDTH || length < RPPD_SAL_LENGTH {
        return Err(refuse(format!(
            "rppd {width} x {length} nm is under {RPPD_WIDTH} x {RPPD_SAL_LENGTH} nm"
        )));
    }
    if width % GRID != 0 || length % GRID != 0 {
        return Err(refuse(format!(
            "rppd {width} x {length} nm is off the {GRID} nm grid"
        )));
    }

    let mut d = Drawing::default();
    let rppd = rppd_body(&mut d, 0, 0, width, length);
    for (port, pad) in ["A", "B"].into_iter().zip(rppd.pads) {
        d.pin(METAL1, pad, port);
    }
    let block = rppd.block;

    // SUBSTRATE TAP
    let x0 = block.x1 + EXTB_SPACE_PSD + PSD_ENCLOSE_PACTIV_PWELL;
    // A body of an odd number of grid steps has its centre between two grid lines
    let cy = snap_down(length / 2);
    let tap = Rect::new(x0, cy - TAP_LENGTH / 2, x0 + TAP_WIDTH, cy + TAP_LENGTH / 2);
    d.rect(ACTIV, tap);
    d.rect(PSD, tap.grow(PSD_ENCLOSE_PACTIV_PWELL));
    for y in cut_row(
        tap.y0 + CNT_ENCLOSE,
        tap.y1 - CNT_ENCLOSE,
        CNT_SIZE,
        CNT_SPACE,
    ) {
        d.rect(
            CONT,
            Rect::new(
                tap.x0 + CNT_ENCLOSE,
                y,
                tap.x0 + CNT_ENCLOSE + CNT_SIZE,
                y + CNT_SIZE,
            ),
        );
    }
    d.pin(METAL1, tap, "VSS");

    if let Some(bbox) = d.bbox() {
        d.translate(-bbox.x0, -bbox.y0);
    }
    Ok(Cell {
        name: name.to_string(),
        ports: ["A", "B", "VSS"].map(String::from).to_vec(),
        devices: vec![Device::Rppd {
            name: "R0".into(),
            plus: "A".into(),
            minus: "B".into(),
            bulk: "VSS".into(),
            width,
            length,
        }],
        drawing: d,
    })
}
