use std::path::Path;

use super::figures::{inl_sigma, noise_density, rout_at, rout_eq, settle_band, thermal_density};
use super::{Candidate, Context, Design, LOAD};
use crate::Error;
use crate::model::{SEGMENTS, carry};

/// Codes of the output resistance figures.
pub const ROUT_CODES: [usize; 6] = [0, 64, 128, 136, 200, 255];
/// Code of the Eq. 18 and 19 figure, one of the highest-impedance codes.
pub const ROUT_EQ_CODE: usize = 136;
/// Codes of the noise figures.
pub const NOISE_CODES: [usize; 2] = [128, 136];
/// Frequency of the noise figures with flicker, Hz.
pub const FLICKER_FREQUENCY: f64 = 1e3;
/// Step of the settling figure.
pub const SETTLE_STEP: (usize, usize) = (0, 136);

impl Context {
    /// The corners and limits of `limits` and the sweep tables of the switches that `design`
    /// uses, at VREFL = 0 V only.
    pub fn for_design(limits: &Path, sweep: &Path, design: &Design) -> Result<Context, Error> {
        let mut stems: Vec<&str> = design
            .bottom
            .iter()
            .chain(&design.top)
            .chain(std::iter::once(&design.select))
            .map(String::as_str)
            .collect();
        stems.sort_unstable();
        stems.dedup();
        Context::load_range(limits, sweep, Some(&stems), 0.0)
    }
}

/// The model's figures for `design` at the corner named `corner`, with VREFL at 0 V, as name
/// and value in the order they are printed.
pub fn predictions(
    design: &Design,
    context: &Context,
    corner: &str,
) -> Result<Vec<(String, f64)>, Error> {
    let index = context
        .corners
        .iter()
        .position(|c| c.name == corner)
        .ok_or_else(|| {
            let names: Vec<&str> = context.corners.iter().map(|c| c.name.as_str()).collect();
            Error::Model(format!(
                "no corner {corner} in the limits; its corners are {}",
                names.join(", ")
            ))
        })?;
    let candidate = Candidate::from_design(design)?;
    let dac = candidate.instance(context, index, 0.0);
    dac.check()?;
    let temp = context.corners[index].temp;
    let rppd = &context.rppd[index];
    let strings = candidate.strings();
    let mut figures = Vec::new();

    // OUTPUT RESISTANCE
    for code in ROUT_CODES {
        figures.push((format!("rout_ohm_{code}"), rout_at(&dac, code)?.value()));
    }
    figures.push((
        format!("rout_eq_ohm_{ROUT_EQ_CODE}"),
        rout_eq(&dac, ROUT_EQ_CODE)?.value(),
    ));

    // MAJOR CARRIES
    for node in 1..SEGMENTS {
        let step = carry::at_node(&dac, node, dac.r_f)?;
        figures.push((format!("carry_dnl_lsb_{node}"), step.dnl(dac.r_le)));
    }

    // MISMATCH
    figures.push((
        "inl_sigma_lsb".into(),
        inl_sigma(&candidate, &context.variation),
    ));

    // NOISE
    // The 100 kHz figures are thermal only, because there the rppd flicker term has fallen to
    // about 1 % of its 1 kHz value.
    for code in NOISE_CODES {
        let thermal = thermal_density(rout_at(&dac, code)?, temp);
        figures.push((format!("noise_nv_{code}_100k"), thermal));
    }
    for code in NOISE_CODES {
        let density = noise_density(&dac, code, temp, rppd, &strings, FLICKER_FREQUENCY)?;
        figures.push((format!("noise_nv_{code}_1k"), density));
    }

    // SETTLING
    let (from, to) = SETTLE_STEP;
    let step = dac.settle(from, to, LOAD, settle_band(&dac))?;
    let time = step.time.ok_or_else(|| {
        Error::Model(format!(
            "the step {from} to {to} is still outside the band at the settling model's horizon"
        ))
    })?;
    figures.push((format!("settle_ns_{from}_{to}"), time * 1e9));
    Ok(figures)
}
