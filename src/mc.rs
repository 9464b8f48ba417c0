use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::SystemTime;

use crate::Error;
use crate::error::input;
use crate::design::Design;
use crate::measure::{self, CODES};
use crate::model::mismatch::{self, Variation};
use crate::model::pick::greatest;
use crate::model::units::Microns;
use crate::size::{self, Candidate};
use crate::spec::{self, Row};

pub const DECK: &str = "static.sp";
pub const DATA: &str = "static.dat";
pub const FIGURES: &str = "static.figures";
pub const RUNNING: &str = "running";
pub const UNITS_DATA: &str = "units.dat";
pub const MIDSCALE: usize = 128;
pub const FIGURE_NAMES: [&str; 6] = [
    "inl_abs_max_lsb",
    "dnl_abs_max_lsb",
    "monotonic",
    "inl_worst_code",
    "dnl_worst_code",
    "lsb_uv",
];

/// The ratio of the two units of one segment may move by this much over the 256 codes and still
/// count as one value. The deck prints each drop to six digits, 1e-7 V of the 37.5 mV across a
/// unit, so the printed ratio resolves about 5e-6. The kit's sigma for the ratio of two units is
/// about 5e-3, and a value drawn afresh at every operating point would move the ratio by that much.
pub const UNIT_TOLERANCE: f64 = 1e-4;

fn io(path: &Path) -> impl FnOnce(std::io::Error) -> Error + '_ {
    move |source| Error::Io {
        path: path.to_path_buf(),
        source,
    }
}

// FIGURES FILE

/// What `bohtap measure static` wrote for one sample.
#[derive(Clone, Debug, PartialEq)]
pub struct Printed {
    pub inl: f64,
    pub dnl: f64,
    pub monotonic: bool,
    pub inl_code: usize,
    pub dnl_code: usize,
    pub lsb_uv: f64,
}

/// Reads a figures file of lines "name = value", each of FIGURE_NAMES exactly once and nothing else.
pub fn read_printed(path: &Path) -> Result<Printed, Error> {
    let text = std::fs::read_to_string(path).map_err(io(path))?;
    let mut values: [Option<f64>; 6] = [None; 6];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let Some((name, value)) = line.split_once('=') else {
            return Err(input(path, number, format!("not a figure: {line}")));
        };
        let name = name.trim();
        let slot = FIGURE_NAMES
            .iter()
            .position(|n| *n == name)
            .ok_or_else(|| input(path, number, format!("unknown figure {name}")))?;
        if values[slot].is_some() {
            return Err(input(path, number, format!("{name} appears twice")));
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| input(path, number, format!("{name} is not a number")))?;
        if !value.is_finite() {
            return Err(input(path, number, format!("{name} is not finite")));
        }
        values[slot] = Some(value);
    }
    let mut found = [0.0; 6];
    for (slot, value) in values.iter().enumerate() {
        found[slot] = value.ok_or_else(|| input(path, 0, format!("no {}", FIGURE_NAMES[slot])))?;
    }
    let [inl, dnl, monotonic, inl_code, dnl_code, lsb_uv] = found;
    if inl < 0.0 || dnl < 0.0 {
        return Err(input(path, 0, "a largest magnitude below zero"));
    }
    let code = |value: f64, name: &str| {
        if value >= 0.0 && value.fract() == 0.0 && value < CODES as f64 {
            Ok(value as usize)
        } else {
            Err(input(path, 0, format!("{name} {value} is not a code")))
        }
    };
    let monotonic = match monotonic {
        0.0 => false,
        1.0 => true,
        other => {
            return Err(input(
                path,
                0,
                format!("monotonic {other} is neither 0 nor 1"),
            ));
        }
    };
    Ok(Printed {
        inl,
        dnl,
        monotonic,
        inl_code: code(inl_code, "inl_worst_code")?,
        dnl_code: code(dnl_code, "dnl_worst_code")?,
        lsb_uv,
    })
}

// SAMPLES

/// One finished sample.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub seed: u32,
    pub inl: f64,
    pub inl_code: usize,
    pub dnl: f64,
    pub dnl_code: usize,
    pub monotonic: bool,
    pub midscale_inl: f64, // signed, endpoint fit
    pub finished: SystemTime,
}

/// Reads the figures file and static.dat of one sample folder. The figures must be those of the
/// curve beside them, so a figures file left from an earlier run is refused.
pub fn read_sample(dir: &Path, seed: u32) -> Result<Sample, Error> {
    let path = dir.join(FIGURES);
    let printed = read_printed(&path)?;
    let finished = std::fs::metadata(&path)
        .and_then(|m| m.modified())
        .map_err(io(&path))?;
    let data = dir.join(DATA);
    let all: Vec<usize> = (0..CODES).collect();
    let volts: Vec<f64> = measure::read_codes(&data, &all)?
        .into_iter()
        .map(|(_, v)| v)
        .collect();
    let curve = measure::linearity(&volts)?;
    let largest = curve.inl.iter().fold(0.0f64, |m, v| m.max(v.abs()));
    if (largest - printed.inl).abs() > 1e-9 {
        return Err(input(
            &path,
            0,
            format!(
                "INL {} does not match the {largest} LSB of {}",
                printed.inl,
                data.display()
            ),
        ));
    }
    Ok(Sample {
        seed,
        inl: printed.inl,
        inl_code: printed.inl_code,
        dnl: printed.dnl,
        dnl_code: printed.dnl_code,
        monotonic: printed.monotonic,
        midscale_inl: curve.inl[MIDSCALE],
        finished,
    })
}

/// True when `pid` is a live tb/mc.sh.
fn running(pid: &str) -> bool {
    let Ok(pid) = pid.trim().parse::<u32>() else {
        return false;
    };
    std::fs::read(format!("/proc/{pid}/cmdline"))
        .is_ok_and(|c| String::from_utf8_lossy(&c).contains("mc.sh"))
}

/// The samples of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerRuns {
    pub corner: String,
    pub samples: Vec<Sample>, // by seed
    pub running: Vec<u32>,
}

/// Reads every seed folder of `dir`. A folder without figures is refused unless a live tb/mc.sh
/// holds it, because that is a failed or interrupted run.
pub fn read_corner(dir: &Path, corner: &str, asked: u32) -> Result<CornerRuns, Error> {
    let mut runs = CornerRuns {
        corner: corner.to_string(),
        samples: Vec::new(),
        running: Vec::new(),
    };
    for entry in std::fs::read_dir(dir).map_err(io(dir))? {
        let entry = entry.map_err(io(dir))?;
        let path = entry.path();
        let name = entry.file_name().to_string_lossy().into_owned();
        let seed = name
            .parse::<u32>()
            .ok()
            .filter(|s| *s >= 1 && s.to_string() == name)
            .ok_or_else(|| input(&path, 0, "not a seed folder"))?;
        if !path.is_dir() {
            return Err(input(&path, 0, "not a seed folder"));
        }
        if seed > asked {
            return Err(input(
                &path,
                0,
                format!("seed {seed} is beyond the {asked} asked"),
            ));
        }
        if path.join(FIGURES).exists() {
            runs.samples.push(read_sample(&path, seed)?);
            continue;
        }
        let marker = std::fs::read_to_string(path.join(RUNNING)).unwrap_or_default();
        if running(&marker) {
            runs.running.push(seed);
        } else if path.join(DECK).exists() {
            return Err(input(
                &path,
                0,
                "a deck and no figures: the run failed or was stopped (make mc runs it again)",
            ));
        } else {
            return Err(input(&path, 0, "neither a deck nor figures"));
        }
    }
    runs.samples.sort_by_key(|s| s.seed);
    runs.running.sort_unstable();
    Ok(runs)
}

/// Every corner of the limits file in its order, from `runs/CORNER`. A folder that names no corner
/// is refused, and so is a tree without a single finished sample.
pub fn read_runs(runs: &Path, corners: &[String], asked: u32) -> Result<Vec<CornerRuns>, Error> {
    for entry in std::fs::read_dir(runs).map_err(io(runs))? {
        let entry = entry.map_err(io(runs))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if entry.path().is_dir() && !corners.contains(&name) {
            return Err(input(&entry.path(), 0, "not a corner of the limits file"));
        }
    }
    let mut all = Vec::new();
    for corner in corners {
        let dir = runs.join(corner);
        if dir.is_dir() {
            all.push(read_corner(&dir, corner, asked)?);
        } else {
            all.push(CornerRuns {
                corner: corner.clone(),
                samples: Vec::new(),
                running: Vec::new(),
            });
        }
    }
    if all.iter().all(|c| c.samples.is_empty()) {
        return Err(input(runs, 0, "no finished sample"));
    }
    Ok(all)
}

// LIMITS

/// The locked limits that every sample is held to.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub inl: f64,
    pub dnl: f64,
    pub monotonic: f64,
}

impl Limits {
    pub fn from_rows(rows: &[Row]) -> Result<Limits, Error> {
        Ok(Limits {
            inl: spec::max_of(rows, "inl_mc")?,
            dnl: spec::max_of(rows, "dnl")?,
            monotonic: spec::min_of(rows, "monotonic_mc")?,
        })
    }

    /// What a sample misses, empty when it meets every limit.
    pub fn misses(&self, sample: &Sample) -> Vec<String> {
        let mut misses = Vec::new();
        if sample.inl > self.inl {
            misses.push(format!(
                "INL {:.4} LSB at code {} above {} LSB",
                sample.inl, sample.inl_code, self.inl
            ));
        }
        if sample.dnl > self.dnl {
            misses.push(format!(
                "DNL {:.4} LSB at code {} above {} LSB",
                sample.dnl, sample.dnl_code, self.dnl
            ));
        }
        if (sample.monotonic as u8 as f64) < self.monotonic {
            misses.push("not monotonic".to_string());
        }
        misses
    }
}

// STATISTICS

/// Figures of one corner's samples.
#[derive(Clone, Debug, PartialEq)]
pub struct Statistics {
    pub corner: String,
    pub count: usize,
    pub running: usize,
    pub worst_inl: Option<(u32, f64)>, // seed, LSB
    pub worst_dnl: Option<(u32, f64)>,
    pub monotonic: usize,
    pub midscale_sigma: Option<f64>, // needs two samples
    pub failing: Vec<(u32, Vec<String>)>,
}

/// Standard deviation about the mean, n - 1 in the denominator.
pub fn spread(values: &[f64]) -> Option<f64> {
    if values.len() < 2 {
        return None;
    }
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let square: f64 = values.iter().map(|v| (v - mean) * (v - mean)).sum();
    Some((square / (n - 1.0)).sqrt())
}

/// Pearson correlation of two equal-length lists, none for fewer than three pairs or a flat list.
pub fn correlation(a: &[f64], b: &[f64]) -> Option<f64> {
    if a.len() != b.len() || a.len() < 3 {
        return None;
    }
    let n = a.len() as f64;
    let (mean_a, mean_b) = (a.iter().sum::<f64>() / n, b.iter().sum::<f64>() / n);
    let mut cross = 0.0;
    let (mut square_a, mut square_b) = (0.0, 0.0);
    for (x, y) in a.iter().zip(b) {
        cross += (x - mean_a) * (y - mean_b);
        square_a += (x - mean_a) * (x - mean_a);
        square_b += (y - mean_b) * (y - mean_b);
    }
    (square_a > 0.0 && square_b > 0.0).then(|| cross / (square_a * square_b).sqrt())
}

/// Least correlation of the mid-scale INL of each corner with the first corner's, over the seeds
/// that both have, and the fewest seeds in common. None when a corner shares fewer than three.
pub fn least_correlation(runs: &[CornerRuns]) -> Option<(f64, usize)> {
    let (first, rest) = runs.split_first()?;
    let mut least: Option<(f64, usize)> = None;
    for other in rest {
        let pairs: Vec<(f64, f64)> = first
            .samples
            .iter()
            .filter_map(|a| {
                other
                    .samples
                    .iter()
                    .find(|b| b.seed == a.seed)
                    .map(|b| (a.midscale_inl, b.midscale_inl))
            })
            .collect();
        let (a, b): (Vec<f64>, Vec<f64>) = pairs.iter().copied().unzip();
        let r = correlation(&a, &b)?;
        least = Some(least.map_or((r, pairs.len()), |(l, n)| (l.min(r), n.min(pairs.len()))));
    }
    least
}

pub fn statistics(runs: &CornerRuns, limits: &Limits) -> Result<Statistics, Error> {
    let worst = |pick: fn(&Sample) -> f64, what: &str| -> Result<Option<(u32, f64)>, Error> {
        if runs.samples.is_empty() {
            return Ok(None);
        }
        greatest(runs.samples.iter().map(|s| (s.seed, pick(s))), what).map(Some)
    };
    let midscale: Vec<f64> = runs.samples.iter().map(|s| s.midscale_inl).collect();
    Ok(Statistics {
        corner: runs.corner.clone(),
        count: runs.samples.len(),
        running: runs.running.len(),
        worst_inl: worst(|s| s.inl, "INL")?,
        worst_dnl: worst(|s| s.dnl, "DNL")?,
        monotonic: runs.samples.iter().filter(|s| s.monotonic).count(),
        midscale_sigma: spread(&midscale),
        failing: runs
            .samples
            .iter()
            .map(|s| (s.seed, limits.misses(s)))
            .filter(|(_, m)| !m.is_empty())
            .collect(),
    })
}

/// Mid-scale INL sigma in LSB of Eq. 7 and 9, summed over both strings as the sizer does.
pub fn model_sigma(design: &Design, variation: &Variation) -> Result<f64, Error> {
    Ok(size::inl_sigma(&Candidate::from_design(design)?, variation))
}

// INSTANCE CHECK

/// Ratio of the upper to the lower unit of the probed segment at every code, from units.dat.
pub fn read_ratios(path: &Path) -> Result<Vec<f64>, Error> {
    let mut ratios = vec![f64::NAN; CODES];
    for (line, v) in measure::read_columns(path, 3)? {
        let code = v[0];
        if !(code >= 0.0 && code.fract() == 0.0 && code < CODES as f64) {
            return Err(input(
                path,
                line,
                format!("{code} is not a code of 0 to 255"),
            ));
        }
        let code = code as usize;
        if !ratios[code].is_nan() {
            return Err(input(path, line, format!("code {code} appears twice")));
        }
        let (lower, upper) = (v[1], v[2]);
        if !(lower > 0.0 && upper > 0.0) {
            return Err(input(path, line, "a unit without a positive drop"));
        }
        ratios[code] = upper / lower;
    }
    let missing = ratios.iter().filter(|r| r.is_nan()).count();
    if missing > 0 {
        return Err(input(path, 0, format!("{missing} codes missing")));
    }
    Ok(ratios)
}

/// Least and greatest of a list.
fn range(values: &[f64]) -> (f64, f64) {
    values
        .iter()
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), v| {
            (a.min(*v), b.max(*v))
        })
}

/// The two units of a mismatch sample against a run without mismatch.
#[derive(Clone, Debug, PartialEq)]
pub struct UnitsCheck {
    pub nominal: (f64, f64), // least and greatest ratio over the codes
    pub sample: (f64, f64),
    pub shift: (f64, f64), // sample less nominal, code by code
    pub tolerance: f64,
}

impl UnitsCheck {
    pub fn of(nominal: &[f64], sample: &[f64], tolerance: f64) -> UnitsCheck {
        let shift: Vec<f64> = sample.iter().zip(nominal).map(|(s, n)| s - n).collect();
        UnitsCheck {
            nominal: range(nominal),
            sample: range(sample),
            shift: range(&shift),
            tolerance,
        }
    }

    /// What the check misses, empty when both runs keep their ratio over the codes and the
    /// sample's ratio lies off the nominal one by more than the tolerance at every code.
    pub fn misses(&self) -> Vec<String> {
        let mut misses = Vec::new();
        for (name, (least, most)) in [("nominal", self.nominal), ("sample", self.sample)] {
            if most - least > self.tolerance {
                misses.push(format!(
                    "the {name} ratio moves by {:.3e} over the codes, more than {:.0e}",
                    most - least,
                    self.tolerance
                ));
            }
        }
        let (least, most) = self.shift;
        if !(least > self.tolerance || most < -self.tolerance) {
            misses.push(format!(
                "the sample's ratio comes within {:.0e} of the nominal one",
                self.tolerance
            ));
        }
        misses
    }

    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("ratio_nominal_min = {:.7}", self.nominal.0),
            format!("ratio_nominal_max = {:.7}", self.nominal.1),
            format!("ratio_sample_min = {:.7}", self.sample.0),
            format!("ratio_sample_max = {:.7}", self.sample.1),
            format!("shift_min = {:.3e}", self.shift.0),
            format!("shift_max = {:.3e}", self.shift.1),
            format!("tolerance = {:.0e}", self.tolerance),
        ]
    }
}

pub fn units_check(nominal: &Path, sample: &Path) -> Result<UnitsCheck, Error> {
    Ok(UnitsCheck::of(
        &read_ratios(nominal)?,
        &read_ratios(sample)?,
        UNIT_TOLERANCE,
    ))
}

// DOCUMENT

/// What `bohtap mc` reads.
pub struct Options {
    pub runs: PathBuf,
    pub units: PathBuf,
    pub design: PathBuf,
    pub limits: PathBuf,
    pub samples: u32,
    pub out: PathBuf,
}

impl Options {
    pub fn command(&self) -> String {
        format!(
            "bohtap mc --runs {} --units {} --design {} --limits {} --samples {} --out {}",
            self.runs.display(),
            self.units.display(),
            self.design.display(),
            self.limits.display(),
            self.samples,
            self.out.display()
        )
    }
}

/// The rows for signoff/pending of every failing sample, key bohtap:mc:CORNER:SEED.
pub fn pending_rows(all: &[Statistics]) -> Vec<String> {
    let mut rows = Vec::new();
    for corner in all {
        for (seed, misses) in &corner.failing {
            let key = format!("bohtap:mc:{}:{}", corner.corner, seed);
            rows.push(format!(
                "{key:<36}make mc sample {seed} at {} misses the locked limits: {}",
                corner.corner,
                misses.join(", ")
            ));
        }
    }
    rows
}

fn utc(time: SystemTime) -> String {
    let seconds = time
        .duration_since(SystemTime::UNIX_EPOCH)
        .map(|d| d.as_secs() as i64)
        .unwrap_or(0);
    match chrono::DateTime::from_timestamp(seconds, 0) {
        Some(t) => t.naive_utc().to_string()[..16].to_string() + " UTC",
        None => "an unreadable time".to_string(),
    }
}

fn lsb(value: Option<(u32, f64)>) -> String {
    value.map_or("–".into(), |(seed, v)| format!("{v:.3} (seed {seed})"))
}

/// Figures and text of the instance check, from the run folders of make mc-units.
pub struct UnitsRun {
    pub check: UnitsCheck,
    pub nominal_figures: Printed,
    pub ratio_sigma: f64, // of two coarse units, from the kit
    pub nominal: PathBuf,
    pub sample: PathBuf,
    pub finished: SystemTime,
}

pub fn read_units_run(units: &Path, ratio_sigma: f64) -> Result<UnitsRun, Error> {
    let nominal = units.join("tt/none").join(UNITS_DATA);
    let sample = units.join("tt/1").join(UNITS_DATA);
    let check = units_check(&nominal, &sample)?;
    let misses = check.misses();
    if !misses.is_empty() {
        return Err(Error::Model(format!(
            "instance check of {}: {}",
            units.display(),
            misses.join("; ")
        )));
    }
    let nominal_figures = read_printed(&units.join("tt/none").join(FIGURES))?;
    let finished = [&nominal, &sample]
        .iter()
        .map(|p| {
            std::fs::metadata(p)
                .and_then(|m| m.modified())
                .map_err(io(p))
        })
        .collect::<Result<Vec<_>, _>>()?
        .into_iter()
        .max()
        .expect("two files");
    Ok(UnitsRun {
        check,
        nominal_figures,
        ratio_sigma,
        nominal,
        sample,
        finished,
    })
}

pub fn document(
    options: &Options,
    all: &[Statistics],
    correlated: Option<(f64, usize)>,
    times: (SystemTime, SystemTime),
    model: f64,
    limits: &Limits,
    units: &UnitsRun,
) -> String {
    let mut text = String::new();
    let asked = options.samples;
    let done: usize = all.iter().map(|c| c.count).sum();
    let running: usize = all.iter().map(|c| c.running).sum();
    let total = asked as usize * all.len();
    let w = &mut text;
    let _ = writeln!(w, ".. Generated by ``{}``; do not edit.", options.command());
    let _ = writeln!(w);
    let _ = writeln!(w, "Monte Carlo of the static bench");
    let _ = writeln!(w, "===============================");
    let _ = writeln!(w);
    let _ = writeln!(
        w,
        "Each sample runs ``tb/static.sp`` on the dac8 schematic at one corner of ``{}``, with the kit's mismatch sections for MOS, rppd and cap and ``.option seed`` set to the sample's number.",
        options.limits.display()
    );
    let _ = writeln!(
        w,
        "``make mc`` asks for seeds 1 to {asked} at each of the {} corners, seed 1 at every corner before seed 2, and writes every sample into its own folder ``{}/CORNER/SEED``, where ``bohtap measure static`` puts the figures beside ``static.dat``.",
        all.len(),
        options.runs.display()
    );
    let mut run = format!(
        "When this summary was written {done} of the {total} samples had finished, between {} and {} (the times of their figures files)",
        utc(times.0),
        utc(times.1)
    );
    if running > 0 {
        run.push_str(&format!(", and {running} were still running"));
    }
    let _ = writeln!(w, "{run}.");
    let _ = writeln!(w);
    let _ = writeln!(w, "Results");
    let _ = writeln!(w, "-------");
    let _ = writeln!(w);
    let _ = writeln!(
        w,
        "INL and DNL use an endpoint fit. The INL sigma is the spread of the INL at code 128 over the samples of a corner. Beside it stands the mid-scale sigma of Eq. 7 and 9 of \"Voltage-Scaling D/A Converters – Analysis and Practical Design Considerations\" (Dimitrov), which the sizer computes from the units of ``{}`` and the kit's ``resistors_mod_mismatch.lib``. It is the same at every corner.",
        options.design.display()
    );
    let _ = writeln!(w);
    let _ = writeln!(w, ".. list-table::");
    let _ = writeln!(w, "   :header-rows: 1");
    let _ = writeln!(w);
    let header = [
        "corner".to_string(),
        format!("samples (of {asked})"),
        "worst INL, LSB".to_string(),
        "INL sigma at code 128, LSB".to_string(),
        "Eq. 7 and 9, LSB".to_string(),
        "worst DNL, LSB".to_string(),
        "monotonic".to_string(),
        "failing".to_string(),
    ];
    let rows = all.iter().map(|c| {
        [
            format!("``{}``", c.corner),
            c.count.to_string(),
            lsb(c.worst_inl),
            c.midscale_sigma.map_or("–".into(), |s| format!("{s:.4}")),
            format!("{model:.4}"),
            lsb(c.worst_dnl),
            format!("{} of {}", c.monotonic, c.count),
            c.failing.len().to_string(),
        ]
    });
    for row in std::iter::once(header).chain(rows) {
        for (i, cell) in row.iter().enumerate() {
            let lead = if i == 0 { "   * - " } else { "     - " };
            let _ = writeln!(w, "{lead}{cell}");
        }
    }
    if let Some((least, seeds)) = correlated {
        let _ = writeln!(w);
        let _ = writeln!(
            w,
            "A seed draws the same mismatch at every corner, so the sigmas are not independent estimates. The INL at code 128 of each corner correlates with that of ``{}`` by at least {least:.3} over the seeds that both have ({seeds} or more).",
            all[0].corner
        );
    }
    let _ = writeln!(w);
    let _ = writeln!(w, "Failing samples");
    let _ = writeln!(w, "---------------");
    let _ = writeln!(w);
    let failing: Vec<(&str, u32, &Vec<String>)> = all
        .iter()
        .flat_map(|c| c.failing.iter().map(|(s, m)| (c.corner.as_str(), *s, m)))
        .collect();
    if failing.is_empty() {
        let _ = writeln!(
            w,
            "No finished sample misses the locked limits (INL {} LSB, DNL {} LSB, monotonic).",
            limits.inl, limits.dnl
        );
    } else {
        let _ = writeln!(
            w,
            "These samples miss the locked limits (INL {} LSB, DNL {} LSB, monotonic). Each has the row ``bohtap:mc:CORNER:SEED`` in ``signoff/pending``.",
            limits.inl, limits.dnl
        );
        let _ = writeln!(w);
        let _ = writeln!(w, ".. list-table::");
        let _ = writeln!(w, "   :header-rows: 1");
        let _ = writeln!(w);
        let _ = writeln!(w, "   * - corner");
        let _ = writeln!(w, "     - seed");
        let _ = writeln!(w, "     - miss");
        for (corner, seed, misses) in failing {
            let _ = writeln!(w, "   * - ``{corner}``");
            let _ = writeln!(w, "     - {seed}");
            let _ = writeln!(w, "     - {}", misses.join(", "));
        }
    }
    let _ = writeln!(w);
    let _ = writeln!(w, "Mismatch of each instance");
    let _ = writeln!(w, "-------------------------");
    let _ = writeln!(w);
    let check = &units.check;
    let _ = writeln!(
        w,
        "``make mc-units`` runs ``tb/mc_units.sp``, the static sweep with the drops across the two ``rc_unit`` instances of coarse segment 8 (``XSTRING.XR8_0`` and ``XSTRING.XR8_1``) written at every code, at ``tt`` with seed 1 and once without mismatch (``{}`` and ``{}``, finished {}).",
        units.sample.display(),
        units.nominal.display(),
        utc(units.finished)
    );
    let _ = writeln!(
        w,
        "The ratio of the drop across XR8_1 to the drop across XR8_0 is {:.6} to {:.6} over the 256 codes without mismatch and {:.6} to {:.6} with seed 1.",
        check.nominal.0, check.nominal.1, check.sample.0, check.sample.1
    );
    let _ = writeln!(
        w,
        "The sample's ratio lies {:+.4} % to {:+.4} % off the nominal one, code by code, so the two instances of one segment draw different values. The kit's sigma for this ratio is {:.2} %.",
        check.shift.0 * 100.0,
        check.shift.1 * 100.0,
        units.ratio_sigma * 100.0
    );
    let _ = writeln!(
        w,
        "Each run's ratio moves by at most {:.1e} over the codes, within the tolerance of {:.0e}, so an instance keeps its value over the 256 operating points of the sweep. The tolerance is about 20 times the resolution of the printed drops (six digits of 37.5 mV) and {:.0} times below the sigma of the ratio, which a value drawn afresh at every operating point would show.",
        (check.nominal.1 - check.nominal.0).max(check.sample.1 - check.sample.0),
        check.tolerance,
        units.ratio_sigma / check.tolerance
    );
    let _ = writeln!(
        w,
        "The run without mismatch also gives the static figures of ``tt`` through the same deck assembly, INL {:.3} LSB and DNL {:.3} LSB, to compare with the signoff run in ``doc/benches.rst``.",
        units.nominal_figures.inl, units.nominal_figures.dnl
    );
    let _ = writeln!(w);
    let _ = writeln!(w, "Running it again");
    let _ = writeln!(w, "----------------");
    let _ = writeln!(w);
    let _ = writeln!(
        w,
        "Every sample is a make target, so ``make -k mc`` after a stop runs only the samples without figures. ``make mc-summary`` writes this file again from the folders as they stand, and it fails on a folder with a deck and no figures unless a live ``tb/mc.sh`` holds it."
    );
    text
}

/// Reads every sample, writes the document and returns what to print: one line a corner and the
/// pending rows of the failing samples.
pub fn summarise(options: &Options) -> Result<String, Error> {
    let corners: Vec<String> = spec::corners(&options.limits)?
        .into_iter()
        .map(|c| c.name)
        .collect();
    let limits = Limits::from_rows(&spec::rows(&options.limits)?)?;
    let design = Design::read(&options.design)?;
    let models = crate::model::kit::models();
    let variation = mismatch::read_variation(&models.join("resistors_mod_mismatch.lib"))?;
    let model = model_sigma(&design, &variation)?;
    let runs = read_runs(&options.runs, &corners, options.samples)?;
    let unit = design.rc_unit;
    let ratio_sigma = variation.unit_sigma(
        Microns(unit.width_nm as f64 / 1000.0),
        Microns(unit.length_nm as f64 / 1000.0),
    ) * 2f64.sqrt();
    let units = read_units_run(&options.units, ratio_sigma)?;
    let all = runs
        .iter()
        .map(|r| statistics(r, &limits))
        .collect::<Result<Vec<_>, _>>()?;
    let times = runs
        .iter()
        .flat_map(|r| r.samples.iter().map(|s| s.finished))
        .fold(None, |span: Option<(SystemTime, SystemTime)>, t| {
            Some(span.map_or((t, t), |(a, b)| (a.min(t), b.max(t))))
        })
        .expect("read_runs refuses a tree without samples");
    let text = document(
        options,
        &all,
        least_correlation(&runs),
        times,
        model,
        &limits,
        &units,
    );
    if let Some(parent) = options.out.parent() {
        std::fs::create_dir_all(parent).map_err(io(parent))?;
    }
    std::fs::write(&options.out, text).map_err(io(&options.out))?;

    let mut said = String::new();
    for c in &all {
        let _ = writeln!(
            said,
            "{} samples={} running={} worst_inl={} sigma_128={} model={model:.4} worst_dnl={} monotonic={} failing={}",
            c.corner,
            c.count,
            c.running,
            lsb(c.worst_inl).replace(' ', ""),
            c.midscale_sigma.map_or("-".into(), |s| format!("{s:.4}")),
            lsb(c.worst_dnl).replace(' ', ""),
            c.monotonic,
            c.failing.len()
        );
    }
    for line in units.check.lines() {
        let _ = writeln!(said, "units {line}");
    }
    let rows = pending_rows(&all);
    if rows.is_empty() {
        let _ = writeln!(said, "pending rows: none");
    } else {
        let _ = writeln!(said, "pending rows:");
        for row in rows {
            let _ = writeln!(said, "{row}");
        }
    }
    Ok(said)
}
