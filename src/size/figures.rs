use super::{Candidate, Context, LOAD, Supply, Unit};
use crate::Error;
use crate::model::dynamic::{Part, SETTLE_STEPS};
use crate::model::impedance;
use crate::model::mismatch::{self, Variation};
use crate::model::network::{Instance, Linearity};
use crate::model::pick::{greatest, largest};
use crate::model::resistor::Rppd;
use crate::model::units::{Microns, Ohms, Volts};
use crate::model::{CODES, SEGMENTS, TAPS};

const BOLTZMANN: f64 = 1.380649e-23;
pub const NOISE_FREQUENCY: f64 = 1e3;
/// Codes of the noise row: mid-scale and the highest-impedance codes beside it.
pub const NOISE_CODES: [usize; 5] = [128, 119, 120, 135, 136];

/// The rppd units that make up the strings.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Strings {
    pub coarse: Unit, // two in series a segment
    pub fine: Unit,
    pub end: Option<Unit>, // none for metal links
}

/// Noise and settling at one corner and VREFL point.
#[derive(Clone, Debug, PartialEq)]
pub struct Dynamic {
    pub noise_nv: f64,
    pub noise_code: usize,
    pub rout_ohm: f64,
    pub rout_code: usize,
    pub rout_eq_ohm: f64, // Eq. 18 or 19 with the select's Ron at that code
    pub settle_ns: f64,   // infinite when a step is still outside the band at the horizon
    pub settle_step: (usize, usize),
}

/// Figures predicted at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub corner: String,
    pub corner_index: usize,
    pub vrefl: f64,
    pub dnl: f64,
    pub dnl_code: usize,
    pub carry_dnl: f64,
    pub carry_node: usize,
    pub inl: f64,
    pub inl_code: usize,
    pub leakage_inl: f64,
    pub leakage_dnl: f64,
    pub monotonic: bool,
    pub inl_sigma: f64,
    pub iref_ua: f64,         // the bench's figure: the strings at the worst code, or with a ramp term
    pub iref_strings_ua: f64, // the strings alone, worst code
    pub iref_ramp: Option<(Supply, usize, f64)>, // the ramp that sets iref_ua, its code and term in uA
    pub dynamic: Option<Dynamic>,
}

/// Static figures at one corner: linearity with and without leakage, VREF current and mismatch sigma.
pub fn static_figures(
    candidate: &Candidate,
    context: &Context,
    corner: usize,
    vrefl: f64,
) -> Result<Figures, Error> {
    let dac = candidate.instance(context, corner, vrefl);
    let mut curve = Vec::with_capacity(CODES);
    let mut currents = Vec::with_capacity(CODES);
    for code in 0..CODES {
        let point = dac.solve(code, true)?;
        currents.push(point.iref.value() * 1e6);
        curve.push(point.out);
    }
    let strings = currents.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let mut iref = strings;
    let mut iref_ramp = None;
    if let Some(ramps) = &context.ramps {
        for term in &ramps[corner].terms {
            let with_term = currents[term.code] + term.ua();
            if with_term > iref {
                iref = with_term;
                iref_ramp = Some((term.supply, term.code, term.ua()));
            }
        }
    }
    let bare_curve = dac.transfer(false)?;
    let lin = Linearity::of(&curve)?;
    let bare = Linearity::of(&bare_curve)?;
    let carries: Vec<f64> = (1..SEGMENTS).map(|k| lin.dnl[TAPS * k - 1]).collect();
    let (carry_index, carry_dnl) = largest(&carries, "carry DNL")?;
    let leakage_inl: Vec<f64> = lin.inl.iter().zip(&bare.inl).map(|(a, b)| a - b).collect();
    let leakage_dnl: Vec<f64> = lin.dnl.iter().zip(&bare.dnl).map(|(a, b)| a - b).collect();
    let (inl_code, inl) = lin.inl_max()?;
    let (dnl_code, dnl) = lin.dnl_max()?;
    Ok(Figures {
        corner: context.corners[corner].name.clone(),
        corner_index: corner,
        vrefl,
        dnl,
        dnl_code,
        carry_dnl,
        carry_node: carry_index + 1,
        inl,
        inl_code,
        leakage_inl: largest(&leakage_inl, "leakage part of INL")?.1,
        leakage_dnl: largest(&leakage_dnl, "leakage part of DNL")?.1,
        monotonic: lin.monotonic(),
        inl_sigma: inl_sigma(candidate, &context.variation),
        iref_ua: iref,
        iref_strings_ua: strings,
        iref_ramp,
        dynamic: None,
    })
}

/// Mid-scale INL sigma in LSB with the kit's rppd mismatch, coarse and fine terms added.
pub fn inl_sigma(candidate: &Candidate, variation: &Variation) -> f64 {
    let sigma = |u: Unit| {
        variation.unit_sigma(
            Microns(u.width_nm as f64 / 1000.0),
            Microns(u.length_nm as f64 / 1000.0),
        )
    };
    let (coarse, fine) = mismatch::midscale_inl_sigma(
        mismatch::series_sigma(sigma(candidate.rc_unit), 2),
        sigma(candidate.rf_unit),
    );
    coarse + fine
}

/// Output resistance at `code`, from the network solved at that code.
pub fn rout_at(dac: &Instance, code: usize) -> Result<Ohms, Error> {
    let dc = dac.solve(code, true)?;
    dac.rout(code, &dc)
}

/// Eq. 18 or 19 with the select's Ron at the tap voltage of `code`.
pub fn rout_eq(dac: &Instance, code: usize) -> Result<Ohms, Error> {
    let tap = dac.solve(code, true)?.out;
    Ok(impedance::rout_max(
        dac.r_c,
        dac.r_f,
        dac.select.ron_at(Volts(tap)),
        dac.style,
    ))
}

/// Thermal noise of `rout` at `temp` (C), V2/Hz.
fn thermal_power(rout: Ohms, temp: f64) -> f64 {
    let kelvin = temp + 273.15;
    4.0 * BOLTZMANN * kelvin * rout.value()
}

/// Thermal noise density of `rout` at `temp` (C), nV/rtHz.
pub fn thermal_density(rout: Ohms, temp: f64) -> f64 {
    thermal_power(rout, temp).sqrt() * 1e9
}

/// Output noise density at `code` and `frequency`, nV/rtHz: 4kT Rout of the network and the
/// rppd flicker noise of every string resistor carried to OUT. Metal links add no flicker.
pub fn noise_density(
    dac: &Instance,
    code: usize,
    temp: f64,
    rppd: &Rppd,
    strings: &Strings,
    frequency: f64,
) -> Result<f64, Error> {
    let dc = dac.solve(code, true)?;
    let r = dac.rout(code, &dc)?;
    let mut flicker = 0.0;
    for (part, current, transfer) in dac.string_transfers(code, &dc)? {
        let (unit, count) = match part {
            Part::Coarse => (strings.coarse, 2.0),
            Part::Fine => (strings.fine, 1.0),
            Part::End => match strings.end {
                Some(unit) => (unit, 1.0),
                None => continue,
            },
        };
        // each unit's body carries its own source; its share of the element's transfer is body / element
        let body = rppd.body(unit.width_nm, unit.length_nm, temp)
            / rppd.resistance(unit.width_nm, unit.length_nm, temp);
        let per_unit = transfer * body / count;
        flicker += count
            * per_unit
            * per_unit
            * rppd.flicker_current(unit.width_nm, unit.length_nm, current, frequency);
    }
    Ok((thermal_power(r, temp) + flicker).sqrt() * 1e9)
}

/// The noisiest of `codes`, with its density.
pub fn worst_noise(
    dac: &Instance,
    codes: &[usize],
    temp: f64,
    rppd: &Rppd,
    strings: &Strings,
) -> Result<(usize, f64), Error> {
    let densities = codes
        .iter()
        .map(|&code| {
            let density = noise_density(dac, code, temp, rppd, strings, NOISE_FREQUENCY)?;
            Ok((code, density))
        })
        .collect::<Result<Vec<_>, Error>>()?;
    greatest(densities, "noise")
}

/// The code of the highest output resistance, with that resistance.
pub fn worst_rout(dac: &Instance) -> Result<(usize, Ohms), Error> {
    let routs = (0..CODES)
        .map(|code| Ok((code, rout_at(dac, code)?.value())))
        .collect::<Result<Vec<_>, Error>>()?;
    let (code, r) = greatest(routs, "output resistance")?;
    Ok((code, Ohms(r)))
}

/// Half an LSB of the span from VREFL to VREFH, the settle row's band.
pub fn settle_band(dac: &Instance) -> Volts {
    (dac.vref - dac.vrefl) / CODES as f64 / 2.0
}

/// The slowest of `steps` into the 1 pF load, with its settling time in s (infinite when it
/// is still outside the band at the model's horizon).
pub fn settling(dac: &Instance, steps: &[(usize, usize)]) -> Result<((usize, usize), f64), Error> {
    let band = settle_band(dac);
    let times = steps
        .iter()
        .map(|&(from, to)| {
            let s = dac.settle(from, to, LOAD, band)?;
            Ok(((from, to), s.time.unwrap_or(f64::INFINITY)))
        })
        .collect::<Result<Vec<_>, Error>>()?;
    greatest(times, "settling")
}

/// Noise at the codes of the noise row and settling of the bench's steps and of 0 and 255 to
/// the code of the highest output resistance.
pub fn dynamic_figures(
    candidate: &Candidate,
    context: &Context,
    figures: &mut Figures,
) -> Result<(), Error> {
    let corner = figures.corner_index;
    let dac = candidate.instance(context, corner, figures.vrefl);
    let temp = context.corners[corner].temp;
    let rppd = &context.rppd[corner];
    let (noise_code, noise_nv) = worst_noise(&dac, &NOISE_CODES, temp, rppd, &candidate.strings())?;
    let (rout_code, rout) = worst_rout(&dac)?;
    let eq = rout_eq(&dac, rout_code)?;
    let mut steps: Vec<(usize, usize)> = SETTLE_STEPS.to_vec();
    steps.push((0, rout_code));
    steps.push((CODES - 1, rout_code));
    let (settle_step, settle) = settling(&dac, &steps)?;
    figures.dynamic = Some(Dynamic {
        noise_nv,
        noise_code,
        rout_ohm: rout.value(),
        rout_code,
        rout_eq_ohm: eq.value(),
        settle_ns: settle * 1e9,
        settle_step,
    });
    Ok(())
}
