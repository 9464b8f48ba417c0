use super::linear::Matrix;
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

/// Resistance at a fine tap that splits the fine string into `below` (to coarse node k)
/// and `above` (to node k+1). The coarse string below node k and above node k+1 returns to
/// the references, R_C spans the segment, and `r_select` is the select path in series.
/// At the middle of the middle segment this is the largest value, a few percent under Eq. 17,
/// which takes the coarse string as one series resistor.
pub fn rout_split(below: Ohms, above: Ohms, r_c: Ohms, segment: usize, r_select: Ohms) -> Ohms {
    let mut g = Matrix::zeros(3);
    let mut stamp = |a: usize, b: Option<usize>, r: f64| {
        let y = 1.0 / r.max(1e-3);
        g.add(a, a, y);
        if let Some(b) = b {
            g.add(b, b, y);
            g.add(a, b, -y);
            g.add(b, a, -y);
        }
    };
    let (tap, low, high) = (0, 1, 2);
    stamp(tap, Some(low), below.value());
    stamp(tap, Some(high), above.value());
    stamp(low, Some(high), r_c.value());
    let down = segment as f64 * r_c.value();
    let up = (SEGMENTS - 1 - segment) as f64 * r_c.value();
    stamp(low, None, down);
    stamp(high, None, up);
    let v = g
        .solve(&[1.0, 0.0, 0.0])
        .expect("three nodes with paths to the references");
    Ohms(v[tap]) + r_select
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
