use super::FINE_BITS;
use super::units::Ohms;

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
