use super::linear::Matrix;
use super::network::{BOTTOM, FIRST_TAP, Instance, Point, TOP, coarse_index, select_switches};
use super::units::{Farads, Ohms, Volts};
use super::{SEGMENTS, TAPS};
use crate::Error;

/// Backward-Euler step and horizon of the settling model, by count.
pub const STEP: f64 = 0.25e-9;
pub const STEPS: usize = 4000;

/// Which string a resistor belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    Coarse, // one segment, two units in series
    Fine,
    End,
}

/// The linear RC network at one code: conductances at that code's Ron and off conductances,
/// the open coarse switches' leakage as fixed currents, and every switch capacitance.
pub struct Linearised {
    pub g: Matrix,
    pub c: Vec<f64>,
    pub b: Vec<f64>,
    pub out: usize,
}

/// A step of the settling model: time to the last exit from the band, OUT at the horizon and
/// the static output it settles to.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settling {
    pub time: Option<f64>, // s, None when still outside the band at the horizon
    pub last: f64,
    pub target: f64,
}

impl<'a> Instance<'a> {
    /// Conductance, sources and capacitance of the network at `code`, linearised at its DC
    /// point `dc`. The sources hold the leakage at that point, so the network settles to the
    /// static solve with leakage.
    pub fn linearise(&self, code: usize, dc: &Point, load: Farads) -> Result<Linearised, Error> {
        self.check()?;
        let n = self.unknowns();
        if dc.nodes.len() != n {
            return Err(Error::Model(format!(
                "a DC point of {} unknowns for a network of {n}",
                dc.nodes.len()
            )));
        }
        let k = code / TAPS;
        let mut g = Matrix::zeros(n);
        let mut b = vec![0.0; n];
        let mut c = vec![0.0; n];
        self.stamp(code, &dc.nodes, true, &mut g, &mut b)?;

        // COARSE SWITCHES
        let mut caps: Vec<(Option<usize>, f64)> = Vec::new();
        for i in 0..SEGMENTS {
            for (node, table, bus) in [(i, self.bottom[i], BOTTOM), (i + 1, self.top[i], TOP)] {
                let (on, off_a, off_b) = table.caps_at(Volts(dc.coarse[node]));
                if i == k {
                    caps.push((coarse_index(node), on.value() / 2.0));
                    caps.push((Some(bus), on.value() / 2.0));
                } else {
                    caps.push((coarse_index(node), off_a.value()));
                    caps.push((Some(bus), off_b.value()));
                }
            }
        }

        // SELECT PATH
        for switch in select_switches(self.style, code) {
            let mean = Volts(0.5 * (dc.nodes[switch.lower] + dc.nodes[switch.upper]));
            let (on, off_a, off_b) = self.select.caps_at(mean);
            if switch.closed {
                caps.push((Some(switch.lower), on.value() / 2.0));
                caps.push((Some(switch.upper), on.value() / 2.0));
            } else {
                caps.push((Some(switch.lower), off_a.value()));
                caps.push((Some(switch.upper), off_b.value()));
            }
        }
        let out = self.out_index();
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
        let mut out = Vec::new();
        for i in 0..SEGMENTS {
            let current = (dc.coarse[i + 1] - dc.coarse[i]) / self.r_c.value();
            out.push((
                Part::Coarse,
                current,
                at(coarse_index(i + 1)) - at(coarse_index(i)),
            ));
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

    /// Steps the network from the DC point of `from` to `to` and finds the last time OUT is
    /// outside `band` of the static output of `to`.
    pub fn settle(
        &self,
        from: usize,
        to: usize,
        load: Farads,
        band: Volts,
    ) -> Result<Settling, Error> {
        let start = self.solve(from, true)?;
        let end = self.solve(to, true)?;
        let net = self.linearise(to, &end, load)?;
        let n = net.g.n;
        let mut system = net.g.clone();
        for i in 0..n {
            system.add(i, i, net.c[i] / STEP);
        }
        let lu = system.factor()?;
        let mut x = start.nodes.clone();
        let target = end.out;
        let outside = |v: f64| (v - target).abs() > band.value();
        let mut last_outside = outside(x[net.out]).then_some(0.0);
        for step in 1..=STEPS {
            let rhs: Vec<f64> = (0..n).map(|i| net.b[i] + net.c[i] / STEP * x[i]).collect();
            x = lu.solve(&rhs);
            if outside(x[net.out]) {
                last_outside = Some(step as f64 * STEP);
            }
        }
        let last = x[net.out];
        Ok(Settling {
            time: if outside(last) {
                None
            } else {
                Some(last_outside.unwrap_or(0.0))
            },
            last,
            target,
        })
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
