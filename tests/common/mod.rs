//! Closed forms that the tests hold the model against.
#![allow(dead_code)]

/// The analysis's Eq. 17 to 19 and the code-dependent output resistance of the strings.
pub mod impedance {
    pub use bohtap::model::impedance::*;

    use bohtap::Error;
    use bohtap::model::linear::Matrix;
    use bohtap::model::units::Ohms;
    use bohtap::model::{SEGMENTS, TAPS};

    /// Resistance at a fine tap that splits the fine string into `below` (to coarse node k)
    /// and `above` (to node k+1). The coarse string below node k and above node k+1 returns to
    /// the references, R_C spans the segment, and `r_select` is the select path in series.
    /// At the middle of the middle segment this is the largest value, a few percent under Eq. 17,
    /// which takes the coarse string as one series resistor.
    pub fn rout_split(below: Ohms, above: Ohms, r_c: Ohms, segment: usize, r_select: Ohms) -> Ohms {
        let mut g = Matrix::zeros(3);
        let mut rhs = [0.0; 3];
        let mut stamp = |a: usize, b: Option<usize>, r: f64| {
            g.resistor(&mut rhs, Some(a), 0.0, b, 0.0, r)
                .expect("positive resistors")
        };
        let (tap, low, high) = (0, 1, 2);
        stamp(tap, Some(low), below.value());
        stamp(tap, Some(high), above.value());
        stamp(low, Some(high), r_c.value());
        let down = segment as f64 * r_c.value();
        let up = (SEGMENTS - 1 - segment) as f64 * r_c.value();
        stamp(low, None, down);
        stamp(high, None, up);
        let v = g
            .solve(&[1.0, 0.0, 0.0])
            .expect("three nodes with paths to the references");
        Ohms(v[tap]) + r_select
    }

    /// The switches that a code sees.
    #[derive(Clone, Copy, Debug, PartialEq)]
    pub struct Path {
        pub r_on_bottom: Ohms, // bottom-bus switch at node k
        pub r_on_top: Ohms,    // top-bus switch at node k + 1
        pub r_on_select: Ohms, // one fine-select switch
    }

    /// Output resistance at code 16k + j.
    pub fn rout(
        code: usize,
        r_c: Ohms,
        r_f: Ohms,
        r_le: Ohms,
        path: &Path,
        select: Select,
    ) -> Result<Ohms, Error> {
        if code >= SEGMENTS * TAPS {
            return Err(Error::Model(format!("code {code} is out of range")));
        }
        let (k, j) = (code / TAPS, code % TAPS);
        let below = r_le + path.r_on_bottom + r_f * j as f64;
        let above = r_le + path.r_on_top + r_f * (TAPS - 1 - j) as f64;
        Ok(rout_split(
            below,
            above,
            r_c,
            k,
            path.r_on_select * select.switches_in_path() as f64,
        ))
    }

    /// Code of the highest output resistance, and that resistance.
    pub fn worst_code(
        r_c: Ohms,
        r_f: Ohms,
        r_le: Ohms,
        paths: &dyn Fn(usize) -> Path,
        select: Select,
    ) -> Result<(usize, Ohms), Error> {
        let mut best: Option<(usize, Ohms)> = None;
        for code in 0..SEGMENTS * TAPS {
            let r = rout(code, r_c, r_f, r_le, &paths(code), select)?;
            if best.is_none_or(|(_, b)| r > b) {
                best = Some((code, r));
            }
        }
        best.ok_or_else(|| Error::Model("no code".into()))
    }
}

/// Loading of the coarse string by the fine string, Eq. 1 to 3.
pub mod loading {
    use bohtap::model::units::{Ohms, Volts};
    use bohtap::model::{BITS, FINE_BITS, SEGMENTS, TAPS};

    /// Coarse resistor with the fine string across it, Eq. 1.
    pub fn loaded_coarse(r_c: Ohms, r_f: Ohms) -> Ohms {
        r_c.parallel(TAPS as f64 * r_f)
    }

    /// Change of the loaded segment's voltage against its ideal value, Eq. 2.
    pub fn segment_error(vref: Volts, r_c: Ohms, r_f: Ohms) -> Volts {
        vref / SEGMENTS as f64 * (r_c / (r_c + TAPS as f64 * r_f))
    }

    /// The same in LSB of the whole converter.
    pub fn segment_error_lsb(vref: Volts, r_c: Ohms, r_f: Ohms) -> f64 {
        segment_error(vref, r_c, r_f) / lsb(vref)
    }

    /// Fine resistor that makes the error exactly one LSB, Eq. 3.
    pub fn one_lsb_fine(r_c: Ohms) -> Ohms {
        let full = (1u32 << BITS) as f64;
        r_c * ((full - (1u32 << FINE_BITS) as f64) / full)
    }

    pub fn lsb(vref: Volts) -> Volts {
        vref / (1u32 << BITS) as f64
    }
}

/// Tap `t` of coarse segment `k` of an ideal DAC: segment k shunted by the fine string (Eq. 1),
/// taps spaced by R_F along it (Eq. 12), every switch at `r_on`.
pub fn tap_voltage(
    (k, t): (usize, usize),
    (r_c, r_f, r_on, r_le): (f64, f64, f64, f64),
    (vref, vrefl): (f64, f64),
) -> f64 {
    let string = 2.0 * r_on + 2.0 * r_le + 15.0 * r_f;
    let shunted = r_c * string / (r_c + string);
    let current = (vref - vrefl) / (15.0 * r_c + shunted);
    let bottom = vrefl + k as f64 * r_c * current;
    bottom + shunted * current * (r_on + r_le + t as f64 * r_f) / string
}

/// The analysis's Eq. 10 and Eq. 14, which the sizer does not call.
pub mod carry {
    pub use bohtap::model::carry::*;

    use bohtap::model::units::{Ohms, Volts};
    use bohtap::model::{BITS, COARSE_BITS};

    /// Voltage step at a major carry, Eq. 10, with R_L the fine resistor.
    pub fn carry_step(
        vref: Volts,
        r_c: Ohms,
        r_f: Ohms,
        r_on: Ohms,
        r_le: Ohms,
        delta_r: f64,
    ) -> Volts {
        let coarse = (1u32 << COARSE_BITS) as f64;
        let grown = r_c * (1.0 + delta_r);
        vref / coarse * (grown * (1.0 + delta_r) / (r_f * coarse + grown))
            + switch_step(vref, r_f, r_on, r_le)
    }

    /// End resistor that cancels one on-resistance, Eq. 14.
    pub fn end_resistor(r_c: Ohms, r_f: Ohms, r_on: Ohms) -> Ohms {
        (r_f - r_c) / 2.0 - r_on
    }

    /// The 2^N of Eq. 12, for checks in LSB.
    pub fn lsb(vref: Volts) -> Volts {
        vref / (1u32 << BITS) as f64
    }
}

/// Table summaries that only the tests read.
pub mod table {
    use bohtap::model::table::SwitchTable;
    use bohtap::model::units::{Amps, Ohms, Volts};

    /// Highest Ron over the signal range, with its voltage; the first of equals.
    pub fn peak_ron(table: &SwitchTable) -> (Volts, Ohms) {
        table.ron.iter().copied().fold(
            table.ron[0],
            |best, row| if row.1 > best.1 { row } else { best },
        )
    }

    /// Off leakage out of a node at `node` into a bus at `bus`, nearest table point.
    pub fn leak_at(table: &SwitchTable, node: Volts, bus: Volts) -> Amps {
        let distance =
            |r: &&(Volts, Volts, Amps)| (r.0 - node).abs().value() + (r.1 - bus).abs().value();
        table
            .leak
            .iter()
            .min_by(|a, b| distance(a).total_cmp(&distance(b)))
            .map(|r| r.2)
            .expect("a table that was read has leakage rows")
    }

    /// Largest |leakage| of the table, with its node and bus voltages.
    pub fn worst_leak(table: &SwitchTable) -> (Volts, Volts, Amps) {
        table.leak.iter().copied().fold(table.leak[0], |best, row| {
            if row.2.abs() > best.2.abs() {
                row
            } else {
                best
            }
        })
    }
}
