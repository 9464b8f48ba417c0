use crate::Error;

/// Dense square system, row-major.
#[derive(Clone, Debug)]
pub struct Matrix {
    pub n: usize,
    pub a: Vec<f64>,
}

impl Matrix {
    pub fn zeros(n: usize) -> Matrix {
        Matrix {
            n,
            a: vec![0.0; n * n],
        }
    }

    pub fn add(&mut self, row: usize, column: usize, value: f64) {
        self.a[row * self.n + column] += value;
    }

    /// Stamps a conductance between unknowns `a` and `b`; None is a node held at the given voltage.
    pub fn conductance(
        &mut self,
        rhs: &mut [f64],
        a: Option<usize>,
        va: f64,
        b: Option<usize>,
        vb: f64,
        y: f64,
    ) -> Result<(), Error> {
        if !(y >= 0.0 && y.is_finite()) {
            return Err(Error::Model(format!(
                "conductance {y} S is negative or not finite"
            )));
        }
        match (a, b) {
            (Some(a), Some(b)) => {
                self.add(a, a, y);
                self.add(b, b, y);
                self.add(a, b, -y);
                self.add(b, a, -y);
            }
            (Some(a), None) => {
                self.add(a, a, y);
                rhs[a] += y * vb;
            }
            (None, Some(b)) => {
                self.add(b, b, y);
                rhs[b] += y * va;
            }
            (None, None) => {}
        }
        Ok(())
    }

    /// Stamps a resistor. A zero resistor (R_LE = 0 in a test copy) is taken as 1 mohm;
    /// a negative or NaN one is refused.
    pub fn resistor(
        &mut self,
        rhs: &mut [f64],
        a: Option<usize>,
        va: f64,
        b: Option<usize>,
        vb: f64,
        r: f64,
    ) -> Result<(), Error> {
        if r.is_nan() || r < 0.0 {
            return Err(Error::Model(format!("resistor of {r} ohm")));
        }
        self.conductance(rhs, a, va, b, vb, 1.0 / r.max(1e-3))
    }

    pub fn get(&self, row: usize, column: usize) -> f64 {
        self.a[row * self.n + column]
    }

    /// LU factors with partial pivoting.
    pub fn factor(mut self) -> Result<Lu, Error> {
        let n = self.n;
        let mut pivots: Vec<usize> = (0..n).collect();
        for k in 0..n {
            let (p, largest) =
                (k..n)
                    .map(|r| (r, self.a[r * n + k].abs()))
                    .fold(
                        (k, -1.0),
                        |best, item| if item.1 > best.1 { item } else { best },
                    );
            if largest <= 0.0 || !largest.is_finite() {
                return Err(Error::Model(format!("singular network at unknown {k}")));
            }
            if p != k {
                for c in 0..n {
                    self.a.swap(k * n + c, p * n + c);
                }
                pivots.swap(k, p);
            }
            let diagonal = self.a[k * n + k];
            for r in k + 1..n {
                let factor = self.a[r * n + k] / diagonal;
                self.a[r * n + k] = factor;
                if factor != 0.0 {
                    for c in k + 1..n {
                        self.a[r * n + c] -= factor * self.a[k * n + c];
                    }
                }
            }
        }
        Ok(Lu { m: self, pivots })
    }

    pub fn solve(self, b: &[f64]) -> Result<Vec<f64>, Error> {
        Ok(self.factor()?.solve(b))
    }
}

pub struct Lu {
    m: Matrix,
    pivots: Vec<usize>,
}

impl Lu {
    pub fn solve(&self, b: &[f64]) -> Vec<f64> {
        let n = self.m.n;
        let a = &self.m.a;
        let mut x: Vec<f64> = self.pivots.iter().map(|&p| b[p]).collect();
        for r in 0..n {
            let mut sum = x[r];
            for c in 0..r {
                sum -= a[r * n + c] * x[c];
            }
            x[r] = sum;
        }
        for r in (0..n).rev() {
            let mut sum = x[r];
            for c in r + 1..n {
                sum -= a[r * n + c] * x[c];
            }
            x[r] = sum / a[r * n + r];
        }
        x
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn solves_with_a_pivot() {
        // 0x + 2y = 4, 3x + y = 5 -> x = 1, y = 2
        let mut m = Matrix::zeros(2);
        m.add(0, 1, 2.0);
        m.add(1, 0, 3.0);
        m.add(1, 1, 1.0);
        let x = m.solve(&[4.0, 5.0]).unwrap();
        assert!((x[0] - 1.0).abs() < 1e-12 && (x[1] - 2.0).abs() < 1e-12);
    }

    #[test]
    fn negative_or_nan_resistor_is_refused() {
        let mut m = Matrix::zeros(2);
        let mut rhs = vec![0.0; 2];
        assert!(
            m.resistor(&mut rhs, Some(0), 0.0, Some(1), 0.0, 0.0)
                .is_ok()
        );
        assert!((m.get(0, 0) - 1e3).abs() < 1e-9, "zero is 1 mohm");
        assert!(
            m.resistor(&mut rhs, Some(0), 0.0, Some(1), 0.0, f64::INFINITY)
                .is_ok()
        );
        for r in [-1.0, -1e-12, f64::NAN] {
            assert!(
                m.resistor(&mut rhs, Some(0), 0.0, Some(1), 0.0, r).is_err(),
                "{r}"
            );
        }
        assert!(
            m.conductance(&mut rhs, Some(0), 0.0, None, 0.0, -1e-9)
                .is_err()
        );
    }

    #[test]
    fn singular_is_refused() {
        let mut m = Matrix::zeros(2);
        m.add(0, 0, 1.0);
        m.add(1, 0, 1.0);
        assert!(m.solve(&[1.0, 1.0]).is_err());
    }
}
