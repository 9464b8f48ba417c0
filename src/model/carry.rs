use super::network::Instance;
use super::pick::largest;
use super::units::{Ohms, Volts};
use super::{BITS, SEGMENTS};
use crate::Error;

/// The switch part of the carry step, as in Eq. 10 and Eq. 12.
pub fn switch_step(vref: Volts, r_f: Ohms, r_on: Ohms, r_le: Ohms) -> Volts {
    vref / (1u32 << BITS) as f64 * (2.0 * ((r_on + r_le) / r_f))
}

/// The same step with R_C much less than 2^(N/2) R_F and (1 + dR)^2 taken as 1 + 2 dR, Eq. 12.
/// The printed Eq. 12 carries R_C(1 + dR), which drops the factor 2 of Eq. 11, so R_C(1 + 2 dR) is used here.
pub fn carry_step_simplified(
    vref: Volts,
    r_c: Ohms,
    r_f: Ohms,
    r_on: Ohms,
    r_le: Ohms,
    delta_r: f64,
) -> Volts {
    vref / (1u32 << BITS) as f64 * (r_c * (1.0 + 2.0 * delta_r) / r_f)
        + switch_step(vref, r_f, r_on, r_le)
}

/// Major-carry DNL in LSB, Eq. 13: the step of Eq. 12 over one LSB, less one.
pub fn carry_dnl(r_c: Ohms, r_f: Ohms, r_on: Ohms, r_le: Ohms, delta_r: f64) -> f64 {
    let vref = Volts(1.0);
    carry_step_simplified(vref, r_c, r_f, r_on, r_le, delta_r) / (vref / (1u32 << BITS) as f64)
        - 1.0
}

/// One major carry at one corner. At the carry into node k the fine string leaves the
/// top-bus switch of node k and takes the bottom-bus switch of node k, so Eq. 13 holds
/// with Ron the mean of the two. `scale` is the corner's resistor spread, applied to
/// R_C, R_F and R_LE alike.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Carry {
    pub r_c: Ohms,
    pub r_f: Ohms,
    pub r_on_top: Ohms,
    pub r_on_bottom: Ohms,
    pub scale: f64,
}

impl Carry {
    pub fn dnl(&self, r_le: Ohms) -> f64 {
        let s = self.scale;
        carry_dnl(
            self.r_c * s,
            self.r_f * s,
            (self.r_on_top + self.r_on_bottom) / 2.0,
            r_le * s,
            0.0,
        )
    }
}

/// The carry into coarse node `node` (1 to 15) of `dac`, with Ron of the top-bus switch of that
/// node and of its bottom-bus switch at the node's ideal voltage. R_C and R_F are divided by the
/// spread `dac.r_f / r_f_reference`, which `Carry::dnl` applies again to them and to R_LE, so one
/// R_LE fitted at the reference serves every corner.
pub fn at_node(dac: &Instance, node: usize, r_f_reference: Ohms) -> Result<Carry, Error> {
    if !(1..SEGMENTS).contains(&node) || dac.top.len() != SEGMENTS || dac.bottom.len() != SEGMENTS {
        return Err(Error::Model(format!("no major carry into node {node}")));
    }
    let low = dac.vrefl;
    let v = low + (dac.vref - low) * node as f64 / SEGMENTS as f64;
    let scale = dac.r_f / r_f_reference;
    Ok(Carry {
        r_c: dac.r_c / scale,
        r_f: r_f_reference,
        r_on_top: dac.top[node - 1].ron_at(v),
        r_on_bottom: dac.bottom[node].ron_at(v),
        scale,
    })
}

/// Worst |DNL| over the carries at a given R_LE, with its index.
pub fn worst(carries: &[Carry], r_le: Ohms) -> Result<(usize, f64), Error> {
    let dnls: Vec<f64> = carries.iter().map(|c| c.dnl(r_le)).collect();
    largest(&dnls, "carry DNL")
}

/// R_LE that makes the worst |DNL| over all carries and corners least (minimax),
/// with that worst carry. Every carry's DNL rises with R_LE, so the optimum lies where
/// the highest and the lowest carry are equal and opposite, found by bisection.
pub fn fit_end_resistor(carries: &[Carry]) -> Result<(Ohms, usize, f64), Error> {
    if carries.is_empty() {
        return Err(Error::Model("carry DNL: nothing to choose from".into()));
    }
    let balance = |r: f64| {
        let dnls = carries.iter().map(|c| c.dnl(Ohms(r)));
        let high = dnls.clone().fold(f64::NEG_INFINITY, f64::max);
        let low = dnls.fold(f64::INFINITY, f64::min);
        high + low
    };
    let span: f64 = carries
        .iter()
        .map(|c| (c.r_f * c.scale).value().abs() + c.r_on_top.value() + c.r_on_bottom.value())
        .sum::<f64>()
        + 1.0;
    let (mut low, mut high) = (-span, span);
    for _ in 0..200 {
        let mid = 0.5 * (low + high);
        if balance(mid) > 0.0 {
            high = mid;
        } else {
            low = mid;
        }
    }
    let r_le = Ohms(0.5 * (low + high));
    let (index, dnl) = worst(carries, r_le)?;
    Ok((r_le, index, dnl))
}
