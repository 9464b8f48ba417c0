use crate::Error;
use crate::geom::cut_row;
use crate::tech::rules::{CNT_ENCLOSE, CNT_SIZE, CNT_SPACE, GAT_WIDTH, GRID, M1_ENDCAP_CNT};

/// Narrowest finger that still takes a contact row on each side of the gate.
pub const MIN_FINGER: i32 = CNT_SIZE + 2 * CNT_ENCLOSE;

/// Width of one finger of a device of total `width`, in nm.
pub fn finger_width(cell: &str, width: i32, length: i32, fingers: usize) -> Result<i32, Error> {
    let refuse = |reason: String| Error::Size {
        cell: cell.to_string(),
        reason,
    };
    if fingers == 0 {
        return Err(refuse("zero fingers".into()));
    }
    if length < GAT_WIDTH || length % GRID != 0 {
        return Err(refuse(format!(
            "length {length} nm is under {GAT_WIDTH} nm or off the {GRID} nm grid"
        )));
    }
    if width % fingers as i32 != 0 {
        return Err(refuse(format!(
            "width {width} nm does not split into {fingers} equal fingers"
        )));
    }
    let finger = width / fingers as i32;
    if finger % GRID != 0 {
        return Err(refuse(format!(
            "finger width {finger} nm is off the {GRID} nm grid"
        )));
    }
    if finger < MIN_FINGER {
        return Err(refuse(format!(
            "finger width {finger} nm is under {MIN_FINGER} nm"
        )));
    }
    Ok(finger)
}

/// A length in nm as micrometres for names, 4000 -> "4", 2500 -> "2p5".
pub fn micron_name(nm: i32) -> String {
    let whole = nm / 1000;
    let part = nm % 1000;
    if part == 0 {
        format!("{whole}")
    } else {
        format!("{whole}p{}", format!("{part:03}").trim_end_matches('0'))
    }
}

/// Contacts of one source or drain column across an active from `bottom` to `top`, and the
/// span of the Metal1 that covers them.
pub struct ContactColumn {
    pub cuts: Vec<i32>,
    pub first: i32,
    pub last: i32,
}

pub fn contact_column(bottom: i32, top: i32) -> ContactColumn {
    let cuts = cut_row(bottom + CNT_ENCLOSE, top - CNT_ENCLOSE, CNT_SIZE, CNT_SPACE);
    let first = cuts[0] - M1_ENDCAP_CNT;
    let last = cuts[cuts.len() - 1] + CNT_SIZE + M1_ENDCAP_CNT;
    ContactColumn { cuts, first, last }
}
