use crate::Error;
use crate::tech::rules::{CNT_ENCLOSE, CNT_SIZE, GAT_WIDTH, GRID};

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
