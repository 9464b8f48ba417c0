use super::impedance::Select;
use super::linear::Matrix;
use super::network::{Instance, Point, STATIC_UNKNOWNS, coarse_index};
use super::units::{Farads, Ohms, Volts};
use super::{FINE_BITS, SEGMENTS, TAPS};
use crate::Error;

/// Backward-Euler step and horizon of the settling model, by count.
pub const STEP: f64 = 0.25e-9;
pub const STEPS: usize = 4000;

const BOTTOM: usize = SEGMENTS - 1;
const TOP: usize = SEGMENTS;
const FIRST_TAP: usize = SEGMENTS + 1;
const FIRST_TREE: usize = STATIC_UNKNOWNS;

/// Which string a resistor belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    Coarse, // one segment, two units in series
    Fine,
    End,
}

/// A switch of the select path: lower terminal, upper terminal, closed.
#[derive(Clone, Copy, Debug)]
struct SelectSwitch {
    lower: usize,
    upper: usize,
    closed: bool,
}

/// The linear RC network at one code: conductances at that code's Ron, and every switch capacitance.
pub struct Linearised {
    pub g: Matrix,
    pub c: Vec<f64>,
    pub b: Vec<f64>,
    pub out: usize,
}

fn out_index(style: Select) -> usize {
    match style {
        Select::Tree => FIRST_TREE + TAPS - 2,
        Select::Decoded => FIRST_TREE,
    }
}

fn select_switches(style: Select, code: usize) -> Vec<SelectSwitch> {
    let j = code % TAPS;
    let mut switches = Vec::new();
    match style {
        Select::Decoded => {
            for t in 0..TAPS {
                switches.push(SelectSwitch {
                    lower: FIRST_TAP + t,
                    upper: FIRST_TREE,
                    closed: t == j,
                });
            }
        }
        Select::Tree => {
            let mut lower: Vec<usize> = (0..TAPS).map(|t| FIRST_TAP + t).collect();
            let mut next = FIRST_TREE;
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
    pub fn unknowns(&self) -> usize {
        out_index(self.style) + 1
    }

    /// Conductance and capacitance of the network at `code`, linearised at the DC point `dc`.
    pub fn linearise(&self, code: usize, dc: &Point, load: Farads) -> Result<Linearised, Error> {
        self.check()?;
        let n = self.unknowns();
        let (k, _) = (code / TAPS, code % TAPS);
        let mut g = Matrix::zeros(n);
        let mut b = vec![0.0; n];
        let mut c = vec![0.0; n];
        let coarse = coarse_index;
        let fixed = |node: usize| self.reference(node);
        self.stamp_strings(&mut g, &mut b);
        let mut stamp = |a: Option<usize>, va: f64, bb: Option<usize>, vb: f64, r: Ohms| {
            g.resistor(&mut b, a, va, bb, vb, r.value())
        };

        // COARSE SWITCHES
        let mut caps: Vec<(Option<usize>, f64)> = Vec::new();
        for i in 0..SEGMENTS {
            for (node, table, bus, closed) in [
                (i, self.bottom[i], BOTTOM, i == k),
                (i + 1, self.top[i], TOP, i == k),
            ] {
                let v = Volts(dc.coarse[node]);
                let (on, off_a, off_b) = table.caps_at(v);
                if closed {
                    stamp(coarse(node), fixed(node), Some(bus), 0.0, table.ron_at(v));
                    caps.push((coarse(node), on.value() / 2.0));
                    caps.push((Some(bus), on.value() / 2.0));
                } else {
                    caps.push((coarse(node), off_a.value()));
                    caps.push((Some(bus), off_b.value()));
                }
            }
        }

        // SELECT PATH
        for switch in select_switches(self.style, code) {
            let v = Volts(dc.taps[code % TAPS]);
            let (on, off_a, off_b) = self.select.caps_at(v);
            if switch.closed {
                stamp(
                    Some(switch.lower),
                    0.0,
                    Some(switch.upper),
                    0.0,
                    self.select.ron_at(v),
                );
                caps.push((Some(switch.lower), on.value() / 2.0));
                caps.push((Some(switch.upper), on.value() / 2.0));
            } else {
                caps.push((Some(switch.lower), off_a.value()));
                caps.push((Some(switch.upper), off_b.value()));
            }
        }
        let out = out_index(self.style);
        caps.push((Some(out), load.value()));
        for (node, cap) in caps {
            if let Some(node) = node {
                c[node] += cap;
            }
        }
        Ok(Linearised { g, c, b, out })
    }

    /// Resistance seen into OUT at `code`, from the linearised network.
    pub fn rout(&self, code: usize, dc: &Point) -> Result<Ohms, Error> {
        let net = self.linearise(code, dc, Farads(0.0))?;
        let mut rhs = vec![0.0; net.g.n];
        rhs[net.out] = 1.0;
        Ok(Ohms(net.g.solve(&rhs)?[net.out]))
    }

    /// For every string resistor: its part, its DC current and the voltage at OUT per ampere
    /// driven across it (by reciprocity, from one ampere into OUT).
    pub fn string_transfers(
        &self,
        code: usize,
        dc: &Point,
    ) -> Result<Vec<(Part, f64, f64)>, Error> {
        let net = self.linearise(code, dc, Farads(0.0))?;
        let mut rhs = vec![0.0; net.g.n];
        rhs[net.out] = 1.0;
        let v = net.g.solve(&rhs)?;
        let at = |node: Option<usize>| node.map(|i| v[i]).unwrap_or(0.0);
        let coarse = |node: usize| (1..SEGMENTS).contains(&node).then(|| node - 1);
        let mut out = Vec::new();
        for i in 0..SEGMENTS {
            let current = (dc.coarse[i + 1] - dc.coarse[i]) / self.r_c.value();
            out.push((Part::Coarse, current, at(coarse(i + 1)) - at(coarse(i))));
        }
        out.push((
            Part::End,
            (dc.taps[0] - dc.bottom_bus) / self.r_le.value(),
            v[FIRST_TAP] - v[BOTTOM],
        ));
        for t in 0..TAPS - 1 {
            let current = (dc.taps[t + 1] - dc.taps[t]) / self.r_f.value();
            out.push((Part::Fine, current, v[FIRST_TAP + t + 1] - v[FIRST_TAP + t]));
        }
        out.push((
            Part::End,
            (dc.top_bus - dc.taps[TAPS - 1]) / self.r_le.value(),
            v[TOP] - v[FIRST_TAP + TAPS - 1],
        ));
        Ok(out)
    }

    /// Voltages of every unknown at the DC point of `code`; the select nodes follow their closed switch.
    fn state(&self, code: usize, dc: &Point) -> Vec<f64> {
        let n = self.unknowns();
        let mut x = vec![0.0; n];
        for node in 1..SEGMENTS {
            x[node - 1] = dc.coarse[node];
        }
        x[BOTTOM] = dc.bottom_bus;
        x[TOP] = dc.top_bus;
        for t in 0..TAPS {
            x[FIRST_TAP + t] = dc.taps[t];
        }
        for switch in select_switches(self.style, code) {
            if switch.closed {
                x[switch.upper] = x[switch.lower];
            }
        }
        x
    }

    /// Time from the switch change to the last moment OUT is outside `band` of the
    /// final static value, stepping from `from` to `to`. None when it is still outside at the horizon.
    pub fn settle(
        &self,
        from: usize,
        to: usize,
        load: Farads,
        band: Volts,
    ) -> Result<Option<f64>, Error> {
        let start = self.solve(from, true)?;
        let end = self.solve(to, true)?;
        let net = self.linearise(to, &end, load)?;
        let n = net.g.n;
        let mut system = net.g.clone();
        for i in 0..n {
            system.add(i, i, net.c[i] / STEP);
        }
        let lu = system.factor()?;
        let mut x = self.state(from, &start);
        let target = end.out;
        let mut last_outside = if (x[net.out] - target).abs() > band.value() {
            Some(0.0)
        } else {
            None
        };
        for step in 1..=STEPS {
            let rhs: Vec<f64> = (0..n).map(|i| net.b[i] + net.c[i] / STEP * x[i]).collect();
            x = lu.solve(&rhs);
            if (x[net.out] - target).abs() > band.value() {
                last_outside = Some(step as f64 * STEP);
            }
        }
        if (x[net.out] - target).abs() > band.value() {
            return Ok(None);
        }
        Ok(Some(last_outside.unwrap_or(0.0)))
    }
}

/// The steps of the settle bench.
pub const SETTLE_STEPS: [(usize, usize); 12] = [
    (0, 255),
    (255, 0),
    (0, 128),
    (255, 127),
    (127, 128),
    (128, 127),
    (0, 136),
    (255, 119),
    (0, 120),
    (255, 135),
    (0, 8),
    (255, 247),
];
