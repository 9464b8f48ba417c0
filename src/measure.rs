use std::path::{Path, PathBuf};

use crate::Error;
use crate::error::input;
use crate::model::{SEGMENTS, TAPS};

pub const CODES: usize = SEGMENTS * TAPS;

/// Figures as printed for signoff, name and value.
pub type Figures = Vec<(String, f64)>;

/// Rows of numbers, skipping blank lines and lines that start with '*'. Every value must be finite.
pub fn read_columns(path: &Path, columns: usize) -> Result<Vec<(usize, Vec<f64>)>, Error> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })?;
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != columns {
            return Err(input(
                path,
                number,
                format!("{} values where {columns} belong: {line}", words.len()),
            ));
        }
        let mut values = Vec::with_capacity(columns);
        for word in words {
            let value: f64 = word
                .parse()
                .map_err(|_| input(path, number, format!("'{word}' is not a number")))?;
            if !value.is_finite() {
                return Err(input(
                    path,
                    number,
                    format!("'{word}' is not a finite number"),
                ));
            }
            values.push(value);
        }
        rows.push((number, values));
    }
    if rows.is_empty() {
        return Err(input(path, 0, "no values"));
    }
    Ok(rows)
}

/// A code of 0 to 255 read as a number from `path` at `line`.
fn code_of(path: &Path, line: usize, value: f64) -> Result<usize, Error> {
    if value >= 0.0 && value.fract() == 0.0 && value < CODES as f64 {
        Ok(value as usize)
    } else {
        Err(input(
            path,
            line,
            format!("{value} is not a code of 0 to 255"),
        ))
    }
}

/// Lines "code volts" of any codes, each code once, as (line, code, volts) in file order.
fn code_lines(path: &Path) -> Result<Vec<(usize, usize, f64)>, Error> {
    let mut found: Vec<(usize, usize, f64)> = Vec::new();
    for (line, values) in read_columns(path, 2)? {
        let code = code_of(path, line, values[0])?;
        if found.iter().any(|(_, c, _)| *c == code) {
            return Err(input(path, line, format!("code {code} appears twice")));
        }
        found.push((line, code, values[1]));
    }
    Ok(found)
}

/// Output voltage by code, from lines "code volts"; each listed code exactly once.
pub fn read_codes(path: &Path, wanted: &[usize]) -> Result<Vec<(usize, f64)>, Error> {
    let mut found: Vec<(usize, f64)> = Vec::new();
    for (line, code, volts) in code_lines(path)? {
        if !wanted.contains(&code) {
            return Err(input(
                path,
                line,
                format!("code {code} does not belong here"),
            ));
        }
        found.push((code, volts));
    }
    let missing: Vec<String> = wanted
        .iter()
        .filter(|c| !found.iter().any(|(f, _)| f == *c))
        .map(|c| c.to_string())
        .collect();
    if !missing.is_empty() {
        return Err(input(
            path,
            0,
            format!("{} codes missing: {}", missing.len(), missing.join(" ")),
        ));
    }
    found.sort_by_key(|(c, _)| *c);
    Ok(found)
}

/// INL and DNL of a whole transfer curve, endpoint fit, in LSB.
#[derive(Clone, Debug, PartialEq)]
pub struct Linearity {
    pub lsb: f64,
    pub inl: Vec<f64>, // by code
    pub dnl: Vec<f64>, // dnl[i] is the step from code i to i + 1
}

pub fn linearity(volts: &[f64]) -> Result<Linearity, Error> {
    if volts.len() < 2 {
        return Err(Error::Model("a curve needs two codes".into()));
    }
    let last = volts.len() - 1;
    let lsb = (volts[last] - volts[0]) / last as f64;
    if !(lsb > 0.0) {
        return Err(Error::Model(format!(
            "the curve falls or is flat end to end (LSB {lsb} V)"
        )));
    }
    let inl = volts
        .iter()
        .enumerate()
        .map(|(code, v)| (v - volts[0]) / lsb - code as f64)
        .collect();
    let dnl = volts
        .windows(2)
        .map(|w| (w[1] - w[0]) / lsb - 1.0)
        .collect();
    Ok(Linearity { lsb, inl, dnl })
}

/// Index and value of the largest magnitude; the first of equals.
fn worst(values: &[f64]) -> (usize, f64) {
    let mut best = (0, values[0]);
    for (i, v) in values.iter().enumerate() {
        if v.abs() > best.1.abs() {
            best = (i, *v);
        }
    }
    best
}

pub fn static_figures(path: &Path) -> Result<Figures, Error> {
    let all: Vec<usize> = (0..CODES).collect();
    let volts: Vec<f64> = read_codes(path, &all)?
        .into_iter()
        .map(|(_, v)| v)
        .collect();
    let curve = linearity(&volts)?;
    let (inl_code, inl) = worst(&curve.inl);
    let (dnl_step, dnl) = worst(&curve.dnl);
    let rising = volts.windows(2).all(|w| w[1] > w[0]);
    Ok(vec![
        ("inl_abs_max_lsb".into(), inl.abs()),
        ("dnl_abs_max_lsb".into(), dnl.abs()),
        ("monotonic".into(), if rising { 1.0 } else { 0.0 }),
        ("inl_worst_code".into(), inl_code as f64),
        ("dnl_worst_code".into(), (dnl_step + 1) as f64),
        ("lsb_uv".into(), curve.lsb * 1e6),
    ])
}

/// Codes of the carry bench: both ends, then 16k - 1 and 16k for k = 1 to 15.
pub fn carry_codes() -> Vec<usize> {
    let mut codes = vec![0, CODES - 1];
    for k in 1..SEGMENTS {
        codes.push(k * TAPS - 1);
        codes.push(k * TAPS);
    }
    codes.sort();
    codes
}

/// Major-carry DNL against the endpoint LSB; with `each`, also the DNL of every carry by node.
pub fn carry_figures(path: &Path, each: bool) -> Result<Figures, Error> {
    let found = read_codes(path, &carry_codes())?;
    let at = |code: usize| found.iter().find(|(c, _)| *c == code).unwrap().1;
    let lsb = (at(CODES - 1) - at(0)) / (CODES - 1) as f64;
    if !(lsb > 0.0) {
        return Err(input(
            path,
            0,
            format!("codes 0 and 255 give an LSB of {lsb} V"),
        ));
    }
    let dnl: Vec<f64> = (1..SEGMENTS)
        .map(|k| (at(k * TAPS) - at(k * TAPS - 1)) / lsb - 1.0)
        .collect();
    let (node, largest) = worst(&dnl);
    let least = dnl.iter().cloned().fold(f64::INFINITY, f64::min);
    let mut figures = vec![
        ("dnl_abs_max_lsb".into(), largest.abs()),
        ("dnl_min_lsb".into(), least),
        ("dnl_worst_node".into(), (node + 1) as f64),
    ];
    if each {
        for (i, value) in dnl.iter().enumerate() {
            figures.push((format!("dnl_lsb_node_{}", i + 1), *value));
        }
    }
    Ok(figures)
}

/// One settle step as the deck lists it.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub from: usize,
    pub to: usize,
    pub edge: f64,        // s, the 50 % point of the input edge
    pub start_volts: f64, // operating point of the from code
    pub final_volts: f64, // operating point of the to code
    pub lsb: f64,
}

impl Step {
    pub fn wave(&self, dir: &Path) -> PathBuf {
        dir.join(format!("settle_{}_{}.dat", self.from, self.to))
    }

    /// Settling of the step's wave into half an LSB about the to code's operating point.
    /// The wave must also start within half an LSB of the from code's operating point, and the
    /// two points must lie half an LSB apart, so that a flat or stopped wave fails rather than
    /// reading 0 ns. The swing is not held to |to - from| LSB, because a faulty copy with a
    /// large DNL must still be measured.
    pub fn settling(&self, wave: &[(f64, f64)]) -> Result<f64, Error> {
        let band = 0.5 * self.lsb;
        let named =
            |reason: String| Error::Model(format!("step {} to {}: {reason}", self.from, self.to));

        let apart = (self.final_volts - self.start_volts).abs();
        if !(apart >= band) {
            return Err(named(format!(
                "the operating points of codes {} and {} lie {:.3} LSB apart, less than 0.5 LSB",
                self.from,
                self.to,
                apart / self.lsb
            )));
        }

        let &(t_first, v_first) = wave
            .first()
            .ok_or_else(|| named("an empty waveform".into()))?;
        if !(t_first < self.edge) {
            return Err(named(format!(
                "the first sample, at {:.3} ns, is not before the edge at {:.3} ns",
                t_first * 1e9,
                self.edge * 1e9
            )));
        }
        if (v_first - self.start_volts).abs() > band {
            return Err(named(format!(
                "OUT starts {:.3} LSB from the operating point of code {}",
                (v_first - self.start_volts) / self.lsb,
                self.from
            )));
        }

        settling(wave, self.edge, self.final_volts, band).map_err(|e| match e {
            Error::Model(reason) => named(reason),
            other => other,
        })
    }
}

/// Time from the edge to the last moment that OUT lies outside final ± band, interpolated
/// between samples; zero when it never leaves the band after the edge.
pub fn settling(wave: &[(f64, f64)], edge: f64, target: f64, band: f64) -> Result<f64, Error> {
    let (&(t_end, v_end), _) = wave
        .split_last()
        .ok_or_else(|| Error::Model("an empty waveform".into()))?;
    if wave.windows(2).any(|w| !(w[1].0 > w[0].0)) {
        return Err(Error::Model(
            "time does not rise from sample to sample".into(),
        ));
    }
    if (v_end - target).abs() > band {
        return Err(Error::Model(format!(
            "OUT is {:.3} mV from its final value at the end of the run, {:.3} ns",
            (v_end - target) * 1e3,
            t_end * 1e9
        )));
    }
    let Some(i) = wave.iter().rposition(|(_, v)| (v - target).abs() > band) else {
        return Ok(0.0);
    };
    let (t0, v0) = wave[i];
    let (t1, v1) = wave[i + 1];
    let d0 = v0 - target;
    let d1 = v1 - target;
    let edge_of_band = if d0 > 0.0 { band } else { -band };
    let crossing = t0 + (t1 - t0) * (d0 - edge_of_band) / (d0 - d1);
    Ok((crossing - edge).max(0.0))
}

/// Settling of each step that the deck listed in `dir/settle.txt`, and the worst of them as
/// `t_settle_ns`. The list must hold each of `expected` once and nothing else, so that a deck
/// stopped part-way fails rather than reporting the worst of the steps it reached.
pub fn settle_figures(dir: &Path, expected: &[(usize, usize)]) -> Result<Figures, Error> {
    let list = dir.join("settle.txt");
    let mut steps = Vec::new();
    for (line, v) in read_columns(&list, 6)? {
        if !(v[5] > 0.0) {
            return Err(input(&list, line, format!("LSB of {} V", v[5])));
        }
        steps.push(Step {
            from: code_of(&list, line, v[0])?,
            to: code_of(&list, line, v[1])?,
            edge: v[2],
            start_volts: v[3],
            final_volts: v[4],
            lsb: v[5],
        });
    }
    for (from, to) in expected {
        let listed = steps
            .iter()
            .filter(|s| (s.from, s.to) == (*from, *to))
            .count();
        if listed != 1 {
            return Err(input(
                &list,
                0,
                format!("the step {from} to {to} is listed {listed} times, not once"),
            ));
        }
    }
    if let Some(extra) = steps.iter().find(|s| !expected.contains(&(s.from, s.to))) {
        return Err(input(
            &list,
            0,
            format!(
                "the step {} to {} is not one of the bench's steps",
                extra.from, extra.to
            ),
        ));
    }
    let mut figures = Vec::new();
    let mut worst: Option<f64> = None;
    for step in &steps {
        let path = step.wave(dir);
        let wave: Vec<(f64, f64)> = read_columns(&path, 2)?
            .into_iter()
            .map(|(_, v)| (v[0], v[1]))
            .collect();
        let t = step.settling(&wave).map_err(|e| match e {
            Error::Model(reason) => input(&path, 0, reason),
            other => other,
        })?;
        let ns = t * 1e9;
        figures.push((format!("t_{}_{}_ns", step.from, step.to), ns));
        worst = Some(worst.map_or(ns, |w: f64| w.max(ns)));
    }
    let worst = worst.ok_or_else(|| input(&list, 0, "no steps"))?;
    figures.insert(0, ("t_settle_ns".into(), worst));
    Ok(figures)
}

/// Codes that the endpoint fit of the mid-scale INL needs.
pub const MIDSCALE_CODES: [usize; 3] = [0, 128, CODES - 1];

/// INL at code 128 of one mismatch sample, endpoint fit of codes 0 and 255, in LSB. The file
/// holds "code volts" lines of any codes, each code once, among them 0, 128 and 255.
pub fn midscale_inl(path: &Path) -> Result<f64, Error> {
    let found: Vec<(usize, f64)> = code_lines(path)?
        .into_iter()
        .map(|(_, code, volts)| (code, volts))
        .collect();
    let mut at = [0.0; 3];
    for (slot, code) in MIDSCALE_CODES.iter().enumerate() {
        at[slot] = found
            .iter()
            .find(|(c, _)| c == code)
            .ok_or_else(|| input(path, 0, format!("code {code} is missing")))?
            .1;
    }
    let [low, middle, high] = at;
    let lsb = (high - low) / (CODES - 1) as f64;
    if !(lsb.is_finite() && lsb > 0.0) {
        return Err(input(
            path,
            0,
            format!("codes 0 and 255 give an LSB of {lsb} V"),
        ));
    }
    Ok((middle - low) / lsb - 128.0)
}

/// Mean and sample sigma (n - 1) of the mid-scale INL over the files, one file a sample, and
/// the number of samples.
pub fn midscale_figures(files: &[PathBuf]) -> Result<Figures, Error> {
    if files.len() < 2 {
        return Err(Error::Model(format!(
            "a sigma needs two samples or more, {} given",
            files.len()
        )));
    }
    let inl = files
        .iter()
        .map(|f| midscale_inl(f))
        .collect::<Result<Vec<f64>, Error>>()?;
    let n = inl.len() as f64;
    let mean = inl.iter().sum::<f64>() / n;
    let variance = inl.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (n - 1.0);
    Ok(vec![
        ("inl_128_lsb_mean".into(), mean),
        ("inl_128_lsb_sigma".into(), variance.sqrt()),
        ("samples".into(), n),
    ])
}

/// Largest change of OUT between two runs of the same codes, against the endpoint LSB of the first.
#[derive(Clone, Debug, PartialEq)]
pub struct Agreement {
    pub lsb: f64,
    pub largest: f64, // LSB, magnitude
    pub code: usize,  // where the change is largest, the lowest of equals
}

impl Agreement {
    pub fn figures(&self) -> Figures {
        vec![
            ("out_change_max_lsb".into(), self.largest),
            ("out_change_worst_code".into(), self.code as f64),
            ("lsb_uv".into(), self.lsb * 1e6),
        ]
    }

    /// A miss when the largest change exceeds `bound` LSB.
    pub fn within(&self, bound: f64) -> Result<(), Error> {
        if !(bound.is_finite() && bound >= 0.0) {
            return Err(Error::Model(format!(
                "a bound of {bound} LSB; it must be finite and 0 or more"
            )));
        }
        if self.largest > bound {
            return Err(Error::Model(format!(
                "OUT changes by {} LSB at code {}, more than {bound} LSB",
                self.largest, self.code
            )));
        }
        Ok(())
    }
}

/// OUT of `before` and `after` compared code by code. Both files hold "code volts" lines of the
/// same codes, two or more, each once.
pub fn agreement(before: &Path, after: &Path) -> Result<Agreement, Error> {
    let mut first: Vec<(usize, f64)> = code_lines(before)?
        .into_iter()
        .map(|(_, code, volts)| (code, volts))
        .collect();
    if first.len() < 2 {
        return Err(input(before, 0, "one code where two or more belong"));
    }
    first.sort_by_key(|(c, _)| *c);
    let codes: Vec<usize> = first.iter().map(|(c, _)| *c).collect();
    let second = read_codes(after, &codes)?;

    let (low, high) = (first[0], first[first.len() - 1]);
    let lsb = (high.1 - low.1) / (high.0 - low.0) as f64;
    if lsb.is_nan() || lsb <= 0.0 {
        return Err(input(
            before,
            0,
            format!("codes {} and {} give an LSB of {lsb} V", low.0, high.0),
        ));
    }
    let changes: Vec<f64> = first
        .iter()
        .zip(&second)
        .map(|((_, old), (_, new))| (new - old) / lsb)
        .collect();
    let (index, change) = worst(&changes);
    Ok(Agreement {
        lsb,
        largest: change.abs(),
        code: codes[index],
    })
}
