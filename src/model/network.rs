use super::impedance::Select;
use super::linear::Matrix;
use super::pick::largest;
use super::table::SwitchTable;
use super::units::{Amps, Ohms, Volts};
use super::{CODES, FINE_BITS, SEGMENTS, TAPS};
use crate::Error;

/// Iterations of the nonlinear solve before it is refused.
pub const MAX_ITERATIONS: usize = 100;
const CONVERGED: f64 = 1e-9; // V

// UNKNOWNS
// coarse nodes 1..15, the two buses, the 16 taps, then the select nodes with OUT last;
// nodes 0 and 16 are the references
pub(crate) const BOTTOM: usize = SEGMENTS - 1;
pub(crate) const TOP: usize = SEGMENTS;
pub(crate) const FIRST_TAP: usize = SEGMENTS + 1;
pub(crate) const FIRST_SELECT: usize = FIRST_TAP + TAPS;

pub(crate) fn coarse_index(node: usize) -> Option<usize> {
    (1..SEGMENTS).contains(&node).then(|| node - 1)
}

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
    pub nodes: Vec<f64>,  // every unknown
    pub coarse: Vec<f64>, // nodes 0..16
    pub bottom_bus: f64,
    pub top_bus: f64,
    pub taps: Vec<f64>, // t0..t15
    pub out: f64,
    pub iref: Amps,
}

/// A switch of the select path between two unknowns.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct SelectSwitch {
    pub lower: usize,
    pub upper: usize,
    pub closed: bool,
}

/// Select nodes of a style, OUT among them.
fn select_nodes(style: Select) -> usize {
    match style {
        Select::Tree => TAPS - 1,
        Select::Decoded => 1,
    }
}

/// The select switches at `code`, tap side first; a tree is listed level by level from the taps.
pub(crate) fn select_switches(style: Select, code: usize) -> Vec<SelectSwitch> {
    let j = code % TAPS;
    let mut switches = Vec::new();
    match style {
        Select::Decoded => {
            for t in 0..TAPS {
                switches.push(SelectSwitch {
                    lower: FIRST_TAP + t,
                    upper: FIRST_SELECT,
                    closed: t == j,
                });
            }
        }
        Select::Tree => {
            let mut lower: Vec<usize> = (0..TAPS).map(|t| FIRST_TAP + t).collect();
            let mut next = FIRST_SELECT;
            for level in 0..FINE_BITS as usize {
                let upper: Vec<usize> = (0..lower.len() / 2).map(|i| next + i).collect();
                next += upper.len();
                let bit = (j >> level) & 1;
                for (i, node) in lower.iter().enumerate() {
                    switches.push(SelectSwitch {
                        lower: *node,
                        upper: upper[i / 2],
                        closed: i % 2 == bit,
                    });
                }
                lower = upper;
            }
        }
    }
    switches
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

    pub fn unknowns(&self) -> usize {
        FIRST_SELECT + select_nodes(self.style)
    }

    pub fn out_index(&self) -> usize {
        self.unknowns() - 1
    }

    /// Voltage of a reference node of the coarse string, 0 or 16.
    pub(crate) fn reference(&self, node: usize) -> f64 {
        if node == 0 {
            self.vrefl.value()
        } else {
            self.vref.value()
        }
    }

    /// Node voltage that a fixed or solved coarse node has.
    pub(crate) fn coarse_voltage(&self, x: &[f64], node: usize) -> f64 {
        match coarse_index(node) {
            Some(i) => x[i],
            None => self.reference(node),
        }
    }

    /// The strings, every switch at the voltages `x` and, with `leakage`, every open switch:
    /// the coarse ones as their measured terminal currents, the select ones as their off
    /// conductance at the mean of their two nodes.
    pub(crate) fn stamp(
        &self,
        code: usize,
        x: &[f64],
        leakage: bool,
        g: &mut Matrix,
        rhs: &mut [f64],
    ) -> Result<(), Error> {
        let k = code / TAPS;

        // STRINGS
        for i in 0..SEGMENTS {
            g.resistor(
                rhs,
                coarse_index(i),
                self.reference(i),
                coarse_index(i + 1),
                self.reference(i + 1),
                self.r_c.value(),
            )?;
        }
        g.resistor(
            rhs,
            Some(BOTTOM),
            0.0,
            Some(FIRST_TAP),
            0.0,
            self.r_le.value(),
        )?;
        for t in 0..TAPS - 1 {
            g.resistor(
                rhs,
                Some(FIRST_TAP + t),
                0.0,
                Some(FIRST_TAP + t + 1),
                0.0,
                self.r_f.value(),
            )?;
        }
        g.resistor(
            rhs,
            Some(FIRST_TAP + TAPS - 1),
            0.0,
            Some(TOP),
            0.0,
            self.r_le.value(),
        )?;

        // COARSE SWITCHES
        for i in 0..SEGMENTS {
            for (node, table, bus) in [(i, self.bottom[i], BOTTOM), (i + 1, self.top[i], TOP)] {
                let v_node = self.coarse_voltage(x, node);
                if i == k {
                    let ron = table.ron_at(Volts(v_node)).value();
                    g.resistor(rhs, coarse_index(node), v_node, Some(bus), 0.0, ron)?;
                } else if leakage {
                    let v_bus = x[bus];
                    if let Some(c) = coarse_index(node) {
                        rhs[c] -= table.leakage(Volts(v_node), Volts(v_bus)).value();
                    }
                    rhs[bus] -= table.leakage(Volts(v_bus), Volts(v_node)).value();
                }
            }
        }

        // SELECT PATH
        for switch in select_switches(self.style, code) {
            let mean = Volts(0.5 * (x[switch.lower] + x[switch.upper]));
            let (a, b) = (Some(switch.lower), Some(switch.upper));
            if switch.closed {
                g.resistor(rhs, a, 0.0, b, 0.0, self.select.ron_at(mean).value())?;
            } else if leakage {
                g.conductance(rhs, a, 0.0, b, 0.0, self.select.goff_at(mean).value())?;
            }
        }
        Ok(())
    }

    /// DC solution at `code`, with Ron at each closed switch's voltage and, when `leakage`
    /// is set, every open switch as in `stamp`.
    pub fn solve(&self, code: usize, leakage: bool) -> Result<Point, Error> {
        self.check()?;
        if code >= CODES {
            return Err(Error::Model(format!("code {code} is out of range")));
        }
        let (k, j) = (code / TAPS, code % TAPS);
        let low = self.vrefl.value();
        let span = self.vref.value() - low;
        let n = self.unknowns();
        let mut x: Vec<f64> = (0..n)
            .map(|i| match i {
                i if i < BOTTOM => low + span * (i + 1) as f64 / SEGMENTS as f64,
                BOTTOM => low + span * k as f64 / SEGMENTS as f64,
                TOP => low + span * (k + 1) as f64 / SEGMENTS as f64,
                i if i < FIRST_SELECT => {
                    low + span * (k as f64 + (i - FIRST_TAP) as f64 / TAPS as f64) / SEGMENTS as f64
                }
                _ => low + span * (k as f64 + j as f64 / TAPS as f64) / SEGMENTS as f64,
            })
            .collect();
        for switch in select_switches(self.style, code) {
            if switch.closed {
                x[switch.upper] = x[switch.lower];
            }
        }

        for _ in 0..MAX_ITERATIONS {
            let mut g = Matrix::zeros(n);
            let mut rhs = vec![0.0; n];
            self.stamp(code, &x, leakage, &mut g, &mut rhs)?;
            let next = g.solve(&rhs)?;
            let change = next
                .iter()
                .zip(&x)
                .map(|(a, b)| (a - b).abs())
                .fold(0.0, f64::max);
            x = next;
            if change < CONVERGED {
                return Ok(self.point(x, k, leakage));
            }
        }
        Err(Error::Model(format!(
            "code {code}: no convergence in {MAX_ITERATIONS} iterations"
        )))
    }

    fn point(&self, x: Vec<f64>, k: usize, leakage: bool) -> Point {
        let coarse: Vec<f64> = (0..=SEGMENTS).map(|i| self.coarse_voltage(&x, i)).collect();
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
            out: x[self.out_index()],
            coarse,
            bottom_bus: x[BOTTOM],
            top_bus: x[TOP],
            taps,
            iref: Amps(iref),
            nodes: x,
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

    pub fn inl_max(&self) -> Result<(usize, f64), Error> {
        largest(&self.inl, "INL")
    }

    pub fn dnl_max(&self) -> Result<(usize, f64), Error> {
        largest(&self.dnl, "DNL")
    }

    pub fn monotonic(&self) -> bool {
        self.dnl.iter().all(|d| *d > -1.0)
    }
}
