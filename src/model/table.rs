use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::units::{Amps, Farads, Ohms, Siemens, Volts};
use crate::Error;

/// Ron rows are 25 mV apart from 0 to VREF.
pub const RON_STEP: Volts = Volts(0.025);
/// A table must reach VREF within this.
const SPAN_TOLERANCE: f64 = 1e-6;

/// One transmission gate at one corner, as the switch sweep wrote it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct SwitchTable {
    pub corner: String,
    pub cell: String,
    pub vref: Volts,
    pub ron: Vec<(Volts, Ohms)>,
    pub leak: Vec<(Volts, Volts, Amps)>,
    pub goff: Vec<(Volts, Siemens)>,
    pub cap_on: Vec<(Volts, Farads)>,
    pub cap_off_a: Vec<(Volts, Farads)>,
    pub cap_off_b: Vec<(Volts, Farads)>,
    leak_axis: Vec<f64>,
    leak_grid: Vec<f64>,
}

fn fail(path: &Path, line: usize, reason: impl Into<String>) -> Error {
    Error::Input {
        path: path.to_path_buf(),
        line,
        reason: reason.into(),
    }
}

impl SwitchTable {
    /// Reads build/ron/CORNER/STEM.csv. The corner named in the file must be `corner`.
    pub fn read(path: &Path, corner: &str) -> Result<SwitchTable, Error> {
        let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
            path: path.to_path_buf(),
            source,
        })?;
        let mut table = SwitchTable::default();
        let mut header = false;
        let mut vref = None;
        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                for word in comment.split_whitespace() {
                    match word.split_once('=') {
                        Some(("corner", value)) => table.corner = value.to_string(),
                        Some(("cell", value)) => table.cell = value.to_string(),
                        Some(("vref", value)) => {
                            vref = Some(
                                value
                                    .parse::<f64>()
                                    .map_err(|_| fail(path, number, "vref is not a number"))?,
                            )
                        }
                        _ => {}
                    }
                }
                continue;
            }
            if !header {
                if line != "kind,v_a,v_b,value" {
                    return Err(fail(
                        path,
                        number,
                        format!("expected the header kind,v_a,v_b,value, found '{line}'"),
                    ));
                }
                header = true;
                continue;
            }
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != 4 {
                return Err(fail(
                    path,
                    number,
                    format!("{} fields where 4 belong", fields.len()),
                ));
            }
            let mut values = [0.0; 3];
            for (slot, field) in fields[1..].iter().enumerate() {
                values[slot] = field
                    .trim()
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| fail(path, number, format!("'{field}' is not a number")))?;
            }
            let [a, b, value] = values;
            match fields[0] {
                "ron" if value > 0.0 => table.ron.push((Volts(a), Ohms(value))),
                "ron" => return Err(fail(path, number, "Ron is not positive")),
                "leak" => table.leak.push((Volts(a), Volts(b), Amps(value))),
                "goff" => table.goff.push((Volts(a), Siemens(value))),
                "cap_on" => table.cap_on.push((Volts(a), Farads(value))),
                "cap_off_a" => table.cap_off_a.push((Volts(a), Farads(value))),
                "cap_off_b" => table.cap_off_b.push((Volts(a), Farads(value))),
                other => return Err(fail(path, number, format!("unknown kind '{other}'"))),
            }
        }
        if !header {
            return Err(fail(path, 0, "no header line"));
        }
        if table.corner != corner {
            return Err(fail(
                path,
                1,
                format!("made at corner '{}', read as {corner}", table.corner),
            ));
        }
        table.vref = Volts(vref.ok_or_else(|| fail(path, 1, "no vref in the comment line"))?);
        table.check_span(path)?;
        table.grid_leakage(path)?;
        Ok(table)
    }

    /// Ron must run from 0 to VREF in 25 mV steps, and the other tables must not be empty.
    fn check_span(&self, path: &Path) -> Result<(), Error> {
        if self.ron.is_empty() {
            return Err(fail(path, 0, "no Ron rows"));
        }
        let first = self.ron[0].0.value();
        let last = self.ron[self.ron.len() - 1].0.value();
        if first.abs() > SPAN_TOLERANCE || (last - self.vref.value()).abs() > SPAN_TOLERANCE {
            return Err(fail(
                path,
                0,
                format!(
                    "Ron spans {first} V to {last} V, not 0 V to {} V",
                    self.vref.value()
                ),
            ));
        }
        for pair in self.ron.windows(2) {
            if ((pair[1].0 - pair[0].0).value() - RON_STEP.value()).abs() > SPAN_TOLERANCE {
                return Err(fail(
                    path,
                    0,
                    format!(
                        "Ron rows at {} and {} are not 25 mV apart",
                        pair[0].0, pair[1].0
                    ),
                ));
            }
        }
        for (name, empty) in [
            ("leak", self.leak.is_empty()),
            ("goff", self.goff.is_empty()),
            ("cap_on", self.cap_on.is_empty()),
            ("cap_off_a", self.cap_off_a.is_empty()),
            ("cap_off_b", self.cap_off_b.is_empty()),
        ] {
            if empty {
                return Err(fail(path, 0, format!("no {name} rows")));
            }
        }
        Ok(())
    }

    /// The leakage rows must form a full square grid of node and bus voltages.
    fn grid_leakage(&mut self, path: &Path) -> Result<(), Error> {
        let mut axis: Vec<f64> = self.leak.iter().map(|r| r.0.value()).collect();
        axis.sort_by(f64::total_cmp);
        axis.dedup_by(|a, b| (*a - *b).abs() < SPAN_TOLERANCE);
        let n = axis.len();
        if n < 2 || self.leak.len() != n * n {
            return Err(fail(
                path,
                0,
                format!("{} leakage rows do not form a square grid", self.leak.len()),
            ));
        }
        let index = |v: f64| axis.iter().position(|a| (a - v).abs() < SPAN_TOLERANCE);
        let mut grid = vec![f64::NAN; n * n];
        for (a, b, i) in &self.leak {
            match (index(a.value()), index(b.value())) {
                (Some(ia), Some(ib)) => grid[ia * n + ib] = i.value(),
                _ => {
                    return Err(fail(
                        path,
                        0,
                        format!("leakage row at {a}, {b} is off the grid"),
                    ));
                }
            }
        }
        if grid.iter().any(|v| v.is_nan()) {
            return Err(fail(path, 0, "leakage grid has a hole"));
        }
        self.leak_axis = axis;
        self.leak_grid = grid;
        Ok(())
    }

    /// Leakage out of terminal A at `a` with B at `b`, bilinear on the grid.
    pub fn leakage(&self, a: Volts, b: Volts) -> Amps {
        let axis = &self.leak_axis;
        let n = axis.len();
        let locate = |v: f64| {
            let v = v.clamp(axis[0], axis[n - 1]);
            let i = axis.partition_point(|x| *x <= v).clamp(1, n - 1) - 1;
            (i, (v - axis[i]) / (axis[i + 1] - axis[i]))
        };
        let ((i, s), (j, t)) = (locate(a.value()), locate(b.value()));
        let g = |i: usize, j: usize| self.leak_grid[i * n + j];
        Amps(
            g(i, j) * (1.0 - s) * (1.0 - t)
                + g(i + 1, j) * s * (1.0 - t)
                + g(i, j + 1) * (1.0 - s) * t
                + g(i + 1, j + 1) * s * t,
        )
    }

    /// Capacitance of a closed switch, of an open one at its node side and at its bus side.
    pub fn caps_at(&self, v: Volts) -> (Farads, Farads, Farads) {
        (
            interpolate(&self.cap_on, v),
            interpolate(&self.cap_off_a, v),
            interpolate(&self.cap_off_b, v),
        )
    }

    /// Ron at `v`, linear between rows.
    pub fn ron_at(&self, v: Volts) -> Ohms {
        interpolate(&self.ron, v)
    }

    /// Off conductance at signal level `v`, linear between rows.
    pub fn goff_at(&self, v: Volts) -> Siemens {
        interpolate(&self.goff, v)
    }

    /// Highest Ron over the signal range, with its voltage.
    pub fn peak_ron(&self) -> (Volts, Ohms) {
        self.ron.iter().copied().fold(
            self.ron[0],
            |best, row| if row.1 > best.1 { row } else { best },
        )
    }

    /// Off leakage out of a node at `node` into a bus at `bus`, nearest table point.
    pub fn leak_at(&self, node: Volts, bus: Volts) -> Amps {
        let distance =
            |r: &&(Volts, Volts, Amps)| (r.0 - node).abs().value() + (r.1 - bus).abs().value();
        self.leak
            .iter()
            .min_by(|a, b| distance(a).total_cmp(&distance(b)))
            .map(|r| r.2)
            .unwrap_or_default()
    }

    /// Largest |leakage| of the table, with its node and bus voltages.
    pub fn worst_leak(&self) -> (Volts, Volts, Amps) {
        self.leak.iter().copied().fold(self.leak[0], |best, row| {
            if row.2.abs() > best.2.abs() {
                row
            } else {
                best
            }
        })
    }
}

fn interpolate<
    T: Copy + std::ops::Sub<Output = T> + std::ops::Add<Output = T> + std::ops::Mul<f64, Output = T>,
>(
    rows: &[(Volts, T)],
    v: Volts,
) -> T {
    if v <= rows[0].0 {
        return rows[0].1;
    }
    for pair in rows.windows(2) {
        let ((v0, y0), (v1, y1)) = (pair[0], pair[1]);
        if v <= v1 {
            let t = (v - v0) / (v1 - v0);
            return y0 + (y1 - y0) * t;
        }
    }
    rows[rows.len() - 1].1
}

/// Every table of a sweep, by corner and file stem.
#[derive(Clone, Debug, Default)]
pub struct Sweep {
    pub root: PathBuf,
    pub tables: BTreeMap<(String, String), SwitchTable>,
}

impl Sweep {
    /// Reads ROOT/CORNER/STEM.csv for every corner and stem asked for; any one missing is an error.
    pub fn read(root: &Path, corners: &[&str], stems: &[&str]) -> Result<Sweep, Error> {
        let mut sweep = Sweep {
            root: root.to_path_buf(),
            tables: BTreeMap::new(),
        };
        for corner in corners {
            let folder = root.join(corner);
            if !folder.is_dir() {
                return Err(fail(&folder, 0, format!("no sweep for corner {corner}")));
            }
            for stem in stems {
                let path = folder.join(format!("{stem}.csv"));
                let table = SwitchTable::read(&path, corner)?;
                sweep
                    .tables
                    .insert((corner.to_string(), stem.to_string()), table);
            }
        }
        Ok(sweep)
    }

    pub fn get(&self, corner: &str, stem: &str) -> Option<&SwitchTable> {
        self.tables.get(&(corner.to_string(), stem.to_string()))
    }
}

impl SwitchTable {
    /// A switch of constant Ron, no leakage and constant capacitance, for closed-form checks.
    pub fn constant(corner: &str, ron: Ohms, vref: Volts, cap: Farads) -> SwitchTable {
        let steps = (vref.value() / RON_STEP.value()).round() as usize;
        let volts: Vec<Volts> = (0..=steps).map(|i| RON_STEP * i as f64).collect();
        let mut table = SwitchTable {
            corner: corner.to_string(),
            cell: "constant".to_string(),
            vref,
            ron: volts.iter().map(|v| (*v, ron)).collect(),
            goff: volts.iter().map(|v| (*v, Siemens(0.0))).collect(),
            cap_on: volts.iter().map(|v| (*v, cap)).collect(),
            cap_off_a: volts.iter().map(|v| (*v, cap / 2.0)).collect(),
            cap_off_b: volts.iter().map(|v| (*v, cap / 2.0)).collect(),
            ..SwitchTable::default()
        };
        for a in [Volts(0.0), vref] {
            for b in [Volts(0.0), vref] {
                table.leak.push((a, b, Amps(0.0)));
            }
        }
        table
            .grid_leakage(Path::new("constant"))
            .expect("a 2 x 2 grid");
        table
    }
}
