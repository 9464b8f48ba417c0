use super::units::Ohms;
use super::{FINE_BITS, SEGMENTS, TAPS};
use crate::Error;

/// How the fine taps reach OUT.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Select {
    /// Binary tree, FINE_BITS switches in series.
    Tree,
    /// One switch per tap and a decoder.
    Decoded,
}

impl Select {
    pub fn switches_in_path(self) -> usize {
        match self {
            Select::Tree => FINE_BITS as usize,
            Select::Decoded => 1,
        }
    }
}

/// Highest output resistance of the bare strings, at mid-scale, Eq. 17.
pub fn rout_midscale(r_c: Ohms, r_f: Ohms) -> Ohms {
    (r_c + r_f) * (1u32 << (FINE_BITS - 2)) as f64
}

/// Eq. 18 for the tree and Eq. 19 for the decoded select.
pub fn rout_max(r_c: Ohms, r_f: Ohms, r_on: Ohms, select: Select) -> Ohms {
    rout_midscale(r_c, r_f) + r_on * select.switches_in_path() as f64
}

/// Resistances around one code: the fine string splits at the tap into `below` (to coarse
/// node k) and `above` (to node k+1), and the coarse string meets node k.
pub fn rout_split(below: Ohms, above: Ohms, r_c: Ohms, segment: usize, r_select: Ohms) -> Ohms {
    let k = segment as f64;
    let n = SEGMENTS as f64;
    below.parallel(above + r_c) + r_c * (k * (n - k) / n) + r_select
}

/// The switches that a code sees.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Path {
    pub r_on_bottom: Ohms, // bottom-bus switch at node k
    pub r_on_top: Ohms,    // top-bus switch at node k + 1
    pub r_on_select: Ohms, // one fine-select switch
}

/// Output resistance at code 16k + j.
pub fn rout(
    code: usize,
    r_c: Ohms,
    r_f: Ohms,
    r_le: Ohms,
    path: &Path,
    select: Select,
) -> Result<Ohms, Error> {
    if code >= SEGMENTS * TAPS {
        return Err(Error::Model(format!("code {code} is out of range")));
    }
    let (k, j) = (code / TAPS, code % TAPS);
    let below = r_le + path.r_on_bottom + r_f * j as f64;
    let above = r_le + path.r_on_top + r_f * (TAPS - 1 - j) as f64;
    Ok(rout_split(
        below,
        above,
        r_c,
        k,
        path.r_on_select * select.switches_in_path() as f64,
    ))
}

/// Code of the highest output resistance, and that resistance.
pub fn worst_code(
    r_c: Ohms,
    r_f: Ohms,
    r_le: Ohms,
    paths: &dyn Fn(usize) -> Path,
    select: Select,
) -> Result<(usize, Ohms), Error> {
    let mut best: Option<(usize, Ohms)> = None;
    for code in 0..SEGMENTS * TAPS {
        let r = rout(code, r_c, r_f, r_le, &paths(code), select)?;
        if best.is_none_or(|(_, b)| r > b) {
            best = Some((code, r));
        }
    }
    best.ok_or_else(|| Error::Model("no code".into()))
}
