use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::units::{Amps, Farads, Ohms, Siemens, Volts};
use crate::Error;

/// Ron rows of `SwitchTable::constant` are 25 mV apart.
pub const RON_STEP: Volts = Volts(0.025);
/// A row must lie this close to its grid voltage.
const GRID_TOLERANCE: f64 = 1e-6;

// SWEEP GRID

/// The rows of one kind as tb/tg_sweep.sh writes them, at VREF / `divisions` steps from 0 V to VREF.
#[derive(Clone, Copy)]
struct Grid {
    kind: &'static str,
    unit: &'static str,
    divisions: usize,
    square: bool,   // v_a outer and v_b inner, else v_a = v_b
    positive: bool, // only leakage may take either sign
}

const GRIDS: [Grid; 6] = [
    Grid::along("ron", "Ω", 48),
    Grid {
        kind: "leak",
        unit: "A",
        divisions: 16,
        square: true,
        positive: false,
    },
    Grid::along("goff", "S", 48),
    Grid::along("cap_on", "F", 12),
    Grid::along("cap_off_a", "F", 12),
    Grid::along("cap_off_b", "F", 12),
];

impl Grid {
    /// Positive values with v_a = v_b.
    const fn along(kind: &'static str, unit: &'static str, divisions: usize) -> Grid {
        Grid {
            kind,
            unit,
            divisions,
            square: false,
            positive: true,
        }
    }

    fn points(&self) -> usize {
        self.divisions + 1
    }

    fn rows(&self) -> usize {
        if self.square {
            self.points() * self.points()
        } else {
            self.points()
        }
    }

    fn step(&self, vref: f64) -> f64 {
        vref / self.divisions as f64
    }

    /// Voltages of terminals A and B at row `index`.
    fn at(&self, index: usize, vref: f64) -> (f64, f64) {
        let step = self.step(vref);
        if self.square {
            let points = self.points();
            (
                (index / points) as f64 * step,
                (index % points) as f64 * step,
            )
        } else {
            (index as f64 * step, index as f64 * step)
        }
    }
}

/// One data row with its line in the file.
#[derive(Clone, Copy)]
struct Row {
    line: usize,
    a: f64,
    b: f64,
    value: f64,
}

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

/// Voltage for a message, rounded so that grid points print as 0.6 rather than 0.6000000000000001.
fn shown(v: f64) -> f64 {
    (v * 1e9).round() / 1e9
}

/// Value for a message.
fn number(x: f64) -> String {
    if x == 0.0 || (1e-3..1e6).contains(&x.abs()) {
        format!("{x}")
    } else {
        format!("{x:e}")
    }
}

impl SwitchTable {
    /// Reads build/ron/CORNER/STEM.csv. The corner named in the file must be `corner`, and every
    /// kind must hold its full grid of rows in the order tb/tg_sweep.sh writes them.
    pub fn read(path: &Path, corner: &str) -> Result<SwitchTable, Error> {
        let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
            path: path.to_path_buf(),
            source,
        })?;
        let mut table = SwitchTable::default();
        let mut header = false;
        let mut vref = None;
        let mut corner_line = 1;
        let mut rows: [Vec<Row>; 6] = Default::default();
        let end = text.lines().count().max(1);

        // LINES
        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                for word in comment.split_whitespace() {
                    match word.split_once('=') {
                        Some(("corner", value)) => {
                            table.corner = value.to_string();
                            corner_line = number;
                        }
                        Some(("cell", value)) => table.cell = value.to_string(),
                        Some(("vref", value)) => {
                            let v = value
                                .parse::<f64>()
                                .map_err(|_| fail(path, number, "vref is not a number"))?;
                            if !(v > 0.0 && v.is_finite()) {
                                return Err(fail(
                                    path,
                                    number,
                                    format!("vref {v} is not positive"),
                                ));
                            }
                            vref = Some(v);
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
            let kind = GRIDS
                .iter()
                .position(|grid| grid.kind == fields[0])
                .ok_or_else(|| fail(path, number, format!("unknown kind '{}'", fields[0])))?;
            rows[kind].push(Row {
                line: number,
                a,
                b,
                value,
            });
        }

        // HEADER, CORNER AND VREF
        if !header {
            return Err(fail(path, end, "no header line"));
        }
        if table.corner != corner {
            return Err(fail(
                path,
                corner_line,
                format!("made at corner '{}', read as {corner}", table.corner),
            ));
        }
        let vref = vref.ok_or_else(|| fail(path, 1, "no vref in the comment line"))?;
        table.vref = Volts(vref);

        // GRID
        for (grid, kind_rows) in GRIDS.iter().zip(&rows) {
            check_grid(path, grid, kind_rows, vref, end)?;
        }
        let [ron, leak, goff, cap_on, cap_off_a, cap_off_b] = &rows;
        table.ron = column(ron, Ohms);
        table.leak = leak
            .iter()
            .map(|r| (Volts(r.a), Volts(r.b), Amps(r.value)))
            .collect();
        table.goff = column(goff, Siemens);
        table.cap_on = column(cap_on, Farads);
        table.cap_off_a = column(cap_off_a, Farads);
        table.cap_off_b = column(cap_off_b, Farads);
        table.index_leakage();
        Ok(table)
    }

    /// The leakage rows are a square grid with v_a outer and v_b inner, so the first row of
    /// v_a holds the axis.
    fn index_leakage(&mut self) {
        let points = (self.leak.len() as f64).sqrt().round() as usize;
        self.leak_axis = self.leak[..points].iter().map(|r| r.1.value()).collect();
        self.leak_grid = self.leak.iter().map(|r| r.2.value()).collect();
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
}

fn column<T>(rows: &[Row], unit: fn(f64) -> T) -> Vec<(Volts, T)> {
    rows.iter().map(|r| (Volts(r.a), unit(r.value))).collect()
}

/// One kind's rows against its grid. A short kind is refused at its last row, or at the end
/// of the file when it has none.
fn check_grid(path: &Path, grid: &Grid, rows: &[Row], vref: f64, end: usize) -> Result<(), Error> {
    let kind = grid.kind;
    let step = shown(grid.step(vref) * 1e3);
    for (index, row) in rows.iter().enumerate() {
        if index == grid.rows() {
            return Err(fail(
                path,
                row.line,
                format!("{kind} has more than {} rows", grid.rows()),
            ));
        }
        if !grid.square && (row.a - row.b).abs() > GRID_TOLERANCE {
            return Err(fail(
                path,
                row.line,
                format!(
                    "{kind} row has v_a {} V and v_b {} V, which must be equal",
                    row.a, row.b
                ),
            ));
        }
        let (a, b) = grid.at(index, vref);
        if (row.a - a).abs() > GRID_TOLERANCE || (row.b - b).abs() > GRID_TOLERANCE {
            let reason = if grid.square {
                format!(
                    "{kind} row at {} V, {} V where the {step} mV grid has {} V, {} V",
                    row.a,
                    row.b,
                    shown(a),
                    shown(b)
                )
            } else {
                format!(
                    "{kind} row at {} V where the {step} mV grid has {} V",
                    row.a,
                    shown(a)
                )
            };
            return Err(fail(path, row.line, reason));
        }
        if grid.positive && row.value <= 0.0 {
            return Err(fail(
                path,
                row.line,
                format!(
                    "{kind} of {} {} at {} V is not positive",
                    number(row.value),
                    grid.unit,
                    row.a
                ),
            ));
        }
    }

    let Some(last) = rows.last() else {
        return Err(fail(path, end, format!("no {kind} rows")));
    };
    if rows.len() < grid.rows() {
        let reason = if grid.square {
            format!(
                "{kind} has {} of {} rows, ending at {} V, {} V, not a {points} by {points} grid from 0 V to {vref} V",
                rows.len(),
                grid.rows(),
                last.a,
                last.b,
                points = grid.points()
            )
        } else {
            format!(
                "{kind} has {} of {} rows, spanning 0 V to {} V, not 0 V to {vref} V",
                rows.len(),
                grid.rows(),
                last.a
            )
        };
        return Err(fail(path, last.line, reason));
    }
    Ok(())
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
        table.index_leakage();
        table
    }
}
