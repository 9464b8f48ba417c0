use super::impedance::Select;
use super::linear::Matrix;
use super::table::SwitchTable;
use super::units::{Amps, Ohms, Volts};
use super::{CODES, SEGMENTS, TAPS};
use crate::Error;

/// Iterations of the nonlinear solve before it is refused.
pub const MAX_ITERATIONS: usize = 100;
const CONVERGED: f64 = 1e-9; // V

/// The DAC at one corner: string resistors as they are at that corner, and the switch tables.
#[derive(Clone, Debug)]
pub struct Instance<'a> {
    pub r_c: Ohms, // one coarse segment
    pub r_f: Ohms,
    pub r_le: Ohms,
    pub vref: Volts,                  // VREFH
    pub vrefl: Volts,                 // bottom of the coarse string
    pub bottom: Vec<&'a SwitchTable>, // bottom-bus switch at node i, i = 0..15
    pub top: Vec<&'a SwitchTable>,    // top-bus switch at node i + 1
    pub select: &'a SwitchTable,
    pub style: Select,
}

/// DC solution at one code.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub coarse: Vec<f64>, // nodes 0..16
    pub bottom_bus: f64,
    pub top_bus: f64,
    pub taps: Vec<f64>, // t0..t15
    pub out: f64,
    pub iref: Amps,
}

// UNKNOWNS
// coarse nodes 1..15, then the two buses, then the 16 taps; nodes 0 and 16 are the references
const BOTTOM: usize = SEGMENTS - 1;
const TOP: usize = SEGMENTS;
const FIRST_TAP: usize = SEGMENTS + 1;
pub const STATIC_UNKNOWNS: usize = FIRST_TAP + TAPS;

pub(crate) fn coarse_index(node: usize) -> Option<usize> {
    (1..SEGMENTS).contains(&node).then(|| node - 1)
}

impl<'a> Instance<'a> {
    pub fn check(&self) -> Result<(), Error> {
        if self.bottom.len() != SEGMENTS || self.top.len() != SEGMENTS {
            return Err(Error::Model(format!(
                "{} bottom and {} top switches, 16 each belong",
                self.bottom.len(),
                self.top.len()
            )));
        }
        Ok(())
    }

    /// Voltage of a reference node of the coarse string, 0 or 16.
    pub(crate) fn reference(&self, node: usize) -> f64 {
        if node == 0 {
            self.vrefl.value()
        } else {
            self.vref.value()
        }
    }

    /// The coarse string, both end resistors and the fine string.
    pub(crate) fn stamp_strings(&self, g: &mut Matrix, rhs: &mut [f64]) {
        for i in 0..SEGMENTS {
            g.resistor(
                rhs,
                coarse_index(i),
                self.reference(i),
                coarse_index(i + 1),
                self.reference(i + 1),
                self.r_c.value(),
            );
        }
        g.resistor(
            rhs,
            Some(BOTTOM),
            0.0,
            Some(FIRST_TAP),
            0.0,
            self.r_le.value(),
        );
        for t in 0..TAPS - 1 {
            g.resistor(
                rhs,
                Some(FIRST_TAP + t),
                0.0,
                Some(FIRST_TAP + t + 1),
                0.0,
                self.r_f.value(),
            );
        }
        g.resistor(
            rhs,
            Some(FIRST_TAP + TAPS - 1),
            0.0,
            Some(TOP),
            0.0,
            self.r_le.value(),
        );
    }

    /// Node voltage that a fixed or solved coarse node has.
    fn coarse_voltage(&self, x: &[f64], node: usize) -> f64 {
        match coarse_index(node) {
            Some(i) => x[i],
            None => self.reference(node),
        }
    }

    /// DC solution at `code`, with Ron at each closed switch's node voltage and, when
    /// `leakage` is set, each open switch's measured terminal currents.
    pub fn solve(&self, code: usize, leakage: bool) -> Result<Point, Error> {
        self.check()?;
        if code >= CODES {
            return Err(Error::Model(format!("code {code} is out of range")));
        }
        let (k, j) = (code / TAPS, code % TAPS);
        let low = self.vrefl.value();
        let span = self.vref.value() - low;
        let n = STATIC_UNKNOWNS;
        let mut x: Vec<f64> = (0..n)
            .map(|i| match i {
                i if i < BOTTOM => low + span * (i + 1) as f64 / SEGMENTS as f64,
                BOTTOM => low + span * k as f64 / SEGMENTS as f64,
                TOP => low + span * (k + 1) as f64 / SEGMENTS as f64,
                _ => {
                    low + span * (k as f64 + (i - FIRST_TAP) as f64 / TAPS as f64) / SEGMENTS as f64
                }
            })
            .collect();

        for _ in 0..MAX_ITERATIONS {
            let mut g = Matrix::zeros(n);
            let mut rhs = vec![0.0; n];
            self.stamp_strings(&mut g, &mut rhs);
            let mut conductance =
                |a: Option<usize>, va: f64, b: Option<usize>, vb: f64, r: Ohms| {
                    g.resistor(&mut rhs, a, va, b, vb, r.value())
                };

            // CLOSED SWITCHES
            let v_k = self.coarse_voltage(&x, k);
            let v_k1 = self.coarse_voltage(&x, k + 1);
            conductance(
                coarse_index(k),
                v_k,
                Some(BOTTOM),
                0.0,
                self.bottom[k].ron_at(Volts(v_k)),
            );
            conductance(
                coarse_index(k + 1),
                v_k1,
                Some(TOP),
                0.0,
                self.top[k].ron_at(Volts(v_k1)),
            );

            // OPEN SWITCHES
            if leakage {
                for i in 0..SEGMENTS {
                    for (node, table, bus, closed) in [
                        (i, self.bottom[i], BOTTOM, i == k),
                        (i + 1, self.top[i], TOP, i == k),
                    ] {
                        if closed {
                            continue;
                        }
                        let v_node = self.coarse_voltage(&x, node);
                        let v_bus = x[bus];
                        if let Some(c) = coarse_index(node) {
                            rhs[c] -= table.leakage(Volts(v_node), Volts(v_bus)).value();
                        }
                        rhs[bus] -= table.leakage(Volts(v_bus), Volts(v_node)).value();
                    }
                }
            }

            let next = g.solve(&rhs)?;
            let change = next
                .iter()
                .zip(&x)
                .map(|(a, b)| (a - b).abs())
                .fold(0.0, f64::max);
            x = next;
            if change < CONVERGED {
                return Ok(self.point(&x, k, j, leakage));
            }
        }
        Err(Error::Model(format!(
            "code {code}: no convergence in {MAX_ITERATIONS} iterations"
        )))
    }

    fn point(&self, x: &[f64], k: usize, j: usize, leakage: bool) -> Point {
        let coarse: Vec<f64> = (0..=SEGMENTS).map(|i| self.coarse_voltage(x, i)).collect();
        let taps: Vec<f64> = x[FIRST_TAP..FIRST_TAP + TAPS].to_vec();
        let v_top = coarse[SEGMENTS];
        let mut iref = (v_top - coarse[SEGMENTS - 1]) / self.r_c.value();
        if k + 1 == SEGMENTS {
            iref += (v_top - x[TOP]) / self.top[k].ron_at(Volts(v_top)).value();
        } else if leakage {
            iref += self.top[SEGMENTS - 1]
                .leakage(Volts(v_top), Volts(x[TOP]))
                .value();
        }
        Point {
            out: taps[j],
            coarse,
            bottom_bus: x[BOTTOM],
            top_bus: x[TOP],
            taps,
            iref: Amps(iref),
        }
    }

    /// Output voltage at every code.
    pub fn transfer(&self, leakage: bool) -> Result<Vec<f64>, Error> {
        (0..CODES)
            .map(|c| self.solve(c, leakage).map(|p| p.out))
            .collect()
    }
}

/// INL and DNL of a transfer curve in LSB, endpoint fit.
#[derive(Clone, Debug, PartialEq)]
pub struct Linearity {
    pub inl: Vec<f64>,
    pub dnl: Vec<f64>,
}

impl Linearity {
    pub fn of(curve: &[f64]) -> Result<Linearity, Error> {
        if curve.len() < 2 {
            return Err(Error::Model("a transfer curve needs two codes".into()));
        }
        let last = curve.len() - 1;
        let lsb = (curve[last] - curve[0]) / last as f64;
        if lsb <= 0.0 || !lsb.is_finite() {
            return Err(Error::Model(format!(
                "the endpoints do not rise ({} V to {} V)",
                curve[0], curve[last]
            )));
        }
        let inl = curve
            .iter()
            .enumerate()
            .map(|(c, v)| (v - curve[0]) / lsb - c as f64)
            .collect();
        let dnl = curve
            .windows(2)
            .map(|w| (w[1] - w[0]) / lsb - 1.0)
            .collect();
        Ok(Linearity { inl, dnl })
    }

    pub fn inl_max(&self) -> (usize, f64) {
        largest(&self.inl)
    }

    pub fn dnl_max(&self) -> (usize, f64) {
        largest(&self.dnl)
    }

    pub fn monotonic(&self) -> bool {
        self.dnl.iter().all(|d| *d > -1.0)
    }
}

/// Index and value of the largest magnitude; the first of equals.
pub fn largest(values: &[f64]) -> (usize, f64) {
    values
        .iter()
        .copied()
        .enumerate()
        .fold(
            (0, 0.0),
            |best, (i, v)| if v.abs() > best.1.abs() { (i, v) } else { best },
        )
}
