use super::Figures;
use crate::Error;
use crate::spec;

// MARGINS
pub const LINEARITY_MARGIN: f64 = 0.2; // LSB below the DNL and INL limits
pub const SIGMAS: f64 = 4.0; // INL with mismatch: systematic + 4 sigma below the limit
pub const SETTLE_MARGIN: f64 = 0.3;
pub const NOISE_MARGIN: f64 = 0.3;
pub const IREF_MARGIN: f64 = 0.15;

/// Limits of the specification that the sizer predicts, each from its own row.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub dnl: f64,
    pub carry_dnl: f64,
    pub inl: f64,
    pub inl_mc: f64,
    pub monotonic: f64, // a lower limit
    pub noise_nv: f64,
    pub settle_ns: f64,
    pub iref_ua: f64,
}

impl Limits {
    pub fn from_rows(rows: &[spec::Row]) -> Result<Limits, Error> {
        Ok(Limits {
            dnl: spec::max_of(rows, "dnl")?,
            carry_dnl: spec::max_of(rows, "carry_dnl")?,
            inl: spec::max_of(rows, "inl")?,
            inl_mc: spec::max_of(rows, "inl_mc")?,
            monotonic: spec::min_of(rows, "monotonic")?,
            noise_nv: spec::max_of(rows, "noise")?,
            settle_ns: spec::max_of(rows, "settle")?,
            iref_ua: spec::max_of(rows, "iref")?,
        })
    }
}

/// Whether a row bounds its figure from above or from below.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    AtMost,
    AtLeast,
}

/// One predicted figure against its limit with the sizer's margin.
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub row: &'static str,
    pub corner: String,
    pub vrefl: f64,
    pub value: f64,
    pub bound: f64,
    pub limit: f64,
    pub sense: Sense,
}

impl Check {
    pub fn passes(&self) -> bool {
        match self.sense {
            Sense::AtMost => self.value <= self.bound,
            Sense::AtLeast => self.value >= self.bound,
        }
    }

    /// How far the figure lies inside its bound, as a fraction of the limit.
    pub fn margin(&self) -> f64 {
        match self.sense {
            Sense::AtMost => (self.bound - self.value) / self.limit,
            Sense::AtLeast => (self.value - self.bound) / self.limit,
        }
    }

    /// How far the figure lies past its bound, as a fraction of the limit; zero when it passes.
    pub fn excess(&self) -> f64 {
        (-self.margin()).max(0.0)
    }
}

pub fn checks(figures: &Figures, limits: &Limits) -> Vec<Check> {
    let at_most = |row, value: f64, bound: f64, limit: f64| Check {
        row,
        corner: figures.corner.clone(),
        vrefl: figures.vrefl,
        value,
        bound,
        limit,
        sense: Sense::AtMost,
    };
    let mut out = vec![
        at_most(
            "dnl",
            figures.dnl.abs(),
            limits.dnl - LINEARITY_MARGIN,
            limits.dnl,
        ),
        at_most(
            "carry_dnl",
            figures.carry_dnl.abs(),
            limits.carry_dnl - LINEARITY_MARGIN,
            limits.carry_dnl,
        ),
        at_most(
            "inl",
            figures.inl.abs(),
            limits.inl - LINEARITY_MARGIN,
            limits.inl,
        ),
        at_most(
            "inl_mc",
            figures.inl.abs() + SIGMAS * figures.inl_sigma,
            limits.inl_mc,
            limits.inl_mc,
        ),
        Check {
            sense: Sense::AtLeast,
            ..at_most(
                "monotonic",
                if figures.monotonic { 1.0 } else { 0.0 },
                limits.monotonic,
                limits.monotonic,
            )
        },
        at_most(
            "iref",
            figures.iref_ua,
            limits.iref_ua * (1.0 - IREF_MARGIN),
            limits.iref_ua,
        ),
    ];
    if let Some(dynamic) = &figures.dynamic {
        out.push(at_most(
            "noise",
            dynamic.noise_nv,
            limits.noise_nv * (1.0 - NOISE_MARGIN),
            limits.noise_nv,
        ));
        out.push(at_most(
            "settle",
            dynamic.settle_ns,
            limits.settle_ns * (1.0 - SETTLE_MARGIN),
            limits.settle_ns,
        ));
    }
    out
}
