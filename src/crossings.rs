use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use chrono::{DateTime, Datelike, Timelike};

use crate::Error;
use crate::error::input;
use crate::model::dynamic::SETTLE_STEPS;
use crate::spec::{self, Corner};

pub const BENCHES: [&str; 2] = ["static", "settle"];

/// Rows of the specification that the crossings are held to, in table order.
pub const ROWS: [&str; 4] = ["dnl", "inl", "monotonic", "settle"];

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const PASSIVES: [&str; 3] = ["typ", "bcs", "wcs"];
const SETTLE_ROW: &str = "settle";

/// Largest difference between the worst listed step and the bench's own worst, ns.
const SETTLE_AGREEMENT: f64 = 1e-9;

fn number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|v| v.is_finite())
}

// LIST

/// One line of the crossing list.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub name: String,
    pub process: String,
    pub res: String,
    pub cap: String,
    pub temp: f64,
    pub vdd: f64,
}

impl Crossing {
    fn same_point(&self, other: &Crossing) -> bool {
        self.process == other.process
            && self.res == other.res
            && self.cap == other.cap
            && self.temp == other.temp
            && self.vdd == other.vdd
    }

    /// The signoff corner at exactly these conditions and `vref`, if there is one.
    pub fn corner<'a>(&self, corners: &'a [Corner], vref: f64) -> Option<&'a Corner> {
        corners.iter().find(|c| {
            c.process == self.process
                && c.res == self.res
                && c.cap == self.cap
                && c.temp == self.temp
                && c.vdd == self.vdd
                && c.vref() == vref
        })
    }
}

/// Lines "name process res cap temp vdd"; blank lines and lines from '#' are skipped.
pub fn read_list(path: &Path) -> Result<Vec<Crossing>, Error> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })?;
    let mut list: Vec<Crossing> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let at = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, process, res, cap, temp, vdd] = words[..] else {
            return Err(input(
                path,
                at,
                format!("expected name process res cap temp vdd: {line}"),
            ));
        };
        if !name
            .chars()
            .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
        {
            return Err(input(
                path,
                at,
                format!("name {name} is not lower case letters, digits and _"),
            ));
        }
        if !PROCESSES.contains(&process) {
            return Err(input(
                path,
                at,
                format!("process {process} is not tt, ss, ff, sf or fs"),
            ));
        }
        for (what, value) in [("res", res), ("cap", cap)] {
            if !PASSIVES.contains(&value) {
                return Err(input(
                    path,
                    at,
                    format!("{what} {value} is not typ, bcs or wcs"),
                ));
            }
        }
        if res != cap {
            return Err(input(
                path,
                at,
                format!("res {res} and cap {cap} must be the same corner"),
            ));
        }
        let (Some(temp), Some(vdd)) = (number(temp), number(vdd)) else {
            return Err(input(
                path,
                at,
                format!("temperature and VDD must be numbers: {temp} {vdd}"),
            ));
        };
        let crossing = Crossing {
            name: name.to_string(),
            process: process.to_string(),
            res: res.to_string(),
            cap: cap.to_string(),
            temp,
            vdd,
        };
        if let Some(earlier) = list
            .iter()
            .find(|c| c.name == crossing.name || c.same_point(&crossing))
        {
            return Err(input(
                path,
                at,
                format!("{name} repeats the crossing {}", earlier.name),
            ));
        }
        list.push(crossing);
    }
    if list.is_empty() {
        return Err(input(path, 0, "no crossings"));
    }
    Ok(list)
}

// RECORDS

/// Lines "key = value" of one run's figures file, in file order.
#[derive(Clone, Debug)]
pub struct Record {
    pub path: PathBuf,
    entries: Vec<(usize, String, String)>,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record, Error> {
        let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
            path: path.to_path_buf(),
            source,
        })?;
        let mut entries: Vec<(usize, String, String)> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let at = index + 1;
            let line = line.trim();
            if line.is_empty() {
                continue;
            }
            let Some((key, value)) = line.split_once('=') else {
                return Err(input(path, at, format!("not a 'key = value' line: {line}")));
            };
            let (key, value) = (key.trim(), value.trim());
            if key.is_empty()
                || !key
                    .chars()
                    .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
            {
                return Err(input(path, at, format!("'{key}' is not a figure name")));
            }
            if value.is_empty() || value.contains(char::is_whitespace) {
                return Err(input(
                    path,
                    at,
                    format!("'{value}' is not one value for {key}"),
                ));
            }
            if entries.iter().any(|(_, k, _)| k == key) {
                return Err(input(path, at, format!("{key} appears twice")));
            }
            entries.push((at, key.to_string(), value.to_string()));
        }
        if entries.is_empty() {
            return Err(input(path, 0, "no figures"));
        }
        Ok(Record {
            path: path.to_path_buf(),
            entries,
        })
    }

    fn entry(&self, key: &str) -> Result<(usize, &str), Error> {
        self.entries
            .iter()
            .find(|(_, k, _)| k == key)
            .map(|(at, _, v)| (*at, v.as_str()))
            .ok_or_else(|| input(&self.path, 0, format!("no {key}")))
    }

    pub fn word(&self, key: &str) -> Result<&str, Error> {
        Ok(self.entry(key)?.1)
    }

    pub fn number(&self, key: &str) -> Result<f64, Error> {
        let (at, value) = self.entry(key)?;
        number(value).ok_or_else(|| {
            input(
                &self.path,
                at,
                format!("{key} = {value} is not a finite number"),
            )
        })
    }

    fn keys(&self) -> impl Iterator<Item = &str> {
        self.entries.iter().map(|(_, k, _)| k.as_str())
    }

    /// The record must be of a run at the crossing's conditions and `vref`.
    fn check_conditions(&self, crossing: &Crossing, vref: f64) -> Result<(), Error> {
        for (key, wanted) in [
            ("process", &crossing.process),
            ("res", &crossing.res),
            ("cap", &crossing.cap),
        ] {
            let found = self.word(key)?;
            if found != wanted {
                return Err(input(
                    &self.path,
                    0,
                    format!(
                        "a run at {key} {found}, where {} lists {wanted}",
                        crossing.name
                    ),
                ));
            }
        }
        for (key, wanted) in [
            ("temp", crossing.temp),
            ("vdd", crossing.vdd),
            ("vref", vref),
        ] {
            let found = self.number(key)?;
            if found != wanted {
                return Err(input(
                    &self.path,
                    0,
                    format!("a run at {key} {found}, where {wanted} belongs"),
                ));
            }
        }
        Ok(())
    }

    /// Start and finish of the run, s since 1970.
    fn times(&self) -> Result<(i64, i64), Error> {
        let mut pair = [0i64; 2];
        for (slot, key) in pair.iter_mut().zip(["started", "finished"]) {
            let (at, value) = self.entry(key)?;
            *slot = value.parse().map_err(|_| {
                input(
                    &self.path,
                    at,
                    format!("{key} = {value} is not whole seconds"),
                )
            })?;
        }
        if pair[1] < pair[0] {
            return Err(input(&self.path, 0, "the run finished before it started"));
        }
        Ok((pair[0], pair[1]))
    }
}

// LIMITS

/// A row of the specification, with the bench and figure that it reads.
#[derive(Clone, Debug, PartialEq)]
pub struct Limit {
    pub name: String,
    pub bench: String,
    pub figure: String,
    pub max: Option<f64>,
    pub min: Option<f64>,
}

impl Limit {
    pub fn met(&self, value: f64) -> bool {
        self.max.is_none_or(|m| value <= m) && self.min.is_none_or(|m| value >= m)
    }

    /// True when `a` is worse than `b` for this row.
    fn worse(&self, a: f64, b: f64) -> bool {
        if self.max.is_some() { a > b } else { a < b }
    }

    fn bound(&self) -> String {
        match (self.min, self.max) {
            (Some(low), Some(high)) => format!("{low} to {high}"),
            (None, Some(high)) => format!("max {high}"),
            (Some(low), None) => format!("min {low}"),
            (None, None) => String::new(),
        }
    }
}

pub fn read_limits(path: &Path) -> Result<Vec<Limit>, Error> {
    let rows = spec::rows(path)?;
    let mut limits = Vec::new();
    for name in ROWS {
        let row = spec::row(&rows, name)?;
        let Some((bench, figure)) = row.figure.split_once('.') else {
            return Err(input(
                path,
                0,
                format!("row {name} reads '{}', not bench.figure", row.figure),
            ));
        };
        if !BENCHES.contains(&bench) {
            return Err(input(
                path,
                0,
                format!("row {name} reads the {bench} bench, which the crossings do not run"),
            ));
        }
        if name == SETTLE_ROW && bench != "settle" {
            return Err(input(
                path,
                0,
                format!("row {name} reads the {bench} bench, not settle"),
            ));
        }
        if row.max.is_none() && row.min.is_none() {
            return Err(input(
                path,
                0,
                format!("row {name} has neither max nor min"),
            ));
        }
        limits.push(Limit {
            name: name.to_string(),
            bench: bench.to_string(),
            figure: figure.to_string(),
            max: row.max,
            min: row.min,
        });
    }
    Ok(limits)
}

// TABLE

/// The figures of one crossing.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub crossing: Crossing,
    pub corner: Option<String>,
    pub values: Vec<f64>, // by limit
    pub slowest: (usize, usize),
    pub missed: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub limits: Vec<Limit>,
    pub lines: Vec<Line>,
    pub vref: f64,
    pub simulators: Vec<String>,
    pub netlist: String,
    pub started: i64,
    pub finished: i64,
    pub shortest_run: i64, // s
    pub longest_run: i64,  // s
}

/// Slowest of the bench's steps, the first of equals in bench order, checked against the
/// bench's own worst figure.
fn slowest_step(record: &Record, worst_key: &str) -> Result<((usize, usize), f64), Error> {
    let mut slowest: Option<((usize, usize), f64)> = None;
    for (from, to) in SETTLE_STEPS {
        let t = record.number(&format!("t_{from}_{to}_ns"))?;
        if slowest.is_none_or(|(_, s)| t > s) {
            slowest = Some(((from, to), t));
        }
    }
    let listed: Vec<String> = SETTLE_STEPS
        .iter()
        .map(|(from, to)| format!("t_{from}_{to}_ns"))
        .collect();
    if let Some(extra) = record
        .keys()
        .find(|k| k.starts_with("t_") && *k != worst_key && !listed.iter().any(|l| l == k))
    {
        return Err(input(
            &record.path,
            0,
            format!("{extra} is not a step of the settle bench"),
        ));
    }
    let (step, t) = slowest.ok_or_else(|| input(&record.path, 0, "no steps"))?;
    let worst = record.number(worst_key)?;
    if (worst - t).abs() > SETTLE_AGREEMENT {
        return Err(input(
            &record.path,
            0,
            format!(
                "{worst_key} = {worst} but the slowest step, {} to {}, takes {t} ns",
                step.0, step.1
            ),
        ));
    }
    Ok((step, t))
}

fn check_static(record: &Record) -> Result<(), Error> {
    for key in ["inl_abs_max_lsb", "dnl_abs_max_lsb"] {
        let value = record.number(key)?;
        if value < 0.0 {
            return Err(input(
                &record.path,
                0,
                format!("{key} = {value} is negative"),
            ));
        }
    }
    let monotonic = record.number("monotonic")?;
    if monotonic != 0.0 && monotonic != 1.0 {
        return Err(input(
            &record.path,
            0,
            format!("monotonic = {monotonic} is neither 0 nor 1"),
        ));
    }
    Ok(())
}

/// Why a run's figures file is absent, from what its folder holds.
fn absent(dir: &Path) -> String {
    if dir.join("run.txt").is_file() {
        format!("{}: the run finished but was not measured", dir.display())
    } else if dir.is_dir() {
        format!(
            "{}: the run failed or was stopped, see {}",
            dir.display(),
            dir.join("ngspice.log").display()
        )
    } else {
        format!("{}: never run", dir.display())
    }
}

/// The table of every crossing of `list` from the figures files under `runs`. Every problem of
/// every run is gathered before the table is refused, so one pass names them all.
pub fn table(runs: &Path, list: &Path, limits: &Path) -> Result<Table, Error> {
    let crossings = read_list(list)?;
    let rows = read_limits(limits)?;
    let corners = spec::corners(limits)?;

    // RANGES
    let vref = corners[0].vref();
    if corners.iter().any(|c| c.vref() != vref) {
        return Err(input(limits, 0, "the corners do not share one VREF"));
    }
    let span = |f: fn(&Corner) -> f64| {
        corners
            .iter()
            .map(f)
            .fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| {
                (lo.min(v), hi.max(v))
            })
    };
    let temps = span(|c| c.temp);
    let vdds = span(|c| c.vdd);
    for c in &crossings {
        if c.temp < temps.0 || c.temp > temps.1 || c.vdd < vdds.0 || c.vdd > vdds.1 {
            return Err(input(
                list,
                0,
                format!(
                    "{} at {} C and {} V lies outside the corners' {} to {} C and {} to {} V",
                    c.name, c.temp, c.vdd, temps.0, temps.1, vdds.0, vdds.1
                ),
            ));
        }
    }

    // RECORDS
    let mut problems: Vec<String> = Vec::new();
    let mut records: Vec<Option<(Record, Record)>> = Vec::new();
    for c in &crossings {
        let mut pair = Vec::new();
        for bench in BENCHES {
            let dir = runs.join(&c.name).join(bench);
            let path = dir.join("figures.txt");
            if !path.is_file() {
                problems.push(absent(&dir));
                continue;
            }
            let checked = Record::read(&path).and_then(|r| {
                r.check_conditions(c, vref)?;
                r.times()?;
                r.word("simulator")?;
                r.word("netlist")?;
                if bench == "static" {
                    check_static(&r)?;
                } else {
                    slowest_step(&r, &spec_figure(&rows, SETTLE_ROW)?)?;
                }
                for limit in rows.iter().filter(|l| l.bench == bench) {
                    r.number(&limit.figure)?;
                }
                Ok(r)
            });
            match checked {
                Ok(r) => pair.push(r),
                Err(e) => problems.push(e.to_string()),
            }
        }
        let mut pair = pair.into_iter();
        records.push(match (pair.next(), pair.next()) {
            (Some(a), Some(b)) => Some((a, b)),
            _ => None,
        });
    }
    let all: Vec<&Record> = records.iter().flatten().flat_map(|(a, b)| [a, b]).collect();
    let netlists: Vec<&str> = {
        let mut seen: Vec<&str> = Vec::new();
        for r in &all {
            let n = r.word("netlist")?;
            if !seen.contains(&n) {
                seen.push(n);
            }
        }
        seen
    };
    if netlists.len() > 1 {
        problems.push(format!(
            "the runs are of {} different netlists ({}), so they are not one set",
            netlists.len(),
            netlists.join(", ")
        ));
    }
    if !problems.is_empty() {
        let total = crossings.len() * BENCHES.len();
        return Err(input(
            runs,
            0,
            format!(
                "{} {} in the {total} runs of {}:\n  {}",
                problems.len(),
                if problems.len() == 1 {
                    "problem"
                } else {
                    "problems"
                },
                list.display(),
                problems.join("\n  ")
            ),
        ));
    }

    // FIGURES
    let mut lines = Vec::new();
    let mut simulators: Vec<String> = Vec::new();
    let (mut started, mut finished) = (i64::MAX, i64::MIN);
    let (mut shortest_run, mut longest_run) = (i64::MAX, i64::MIN);
    for (c, pair) in crossings.iter().zip(&records) {
        let (static_run, settle_run) = pair.as_ref().expect("every run was read");
        let of = |bench: &str| {
            if bench == "static" {
                static_run
            } else {
                settle_run
            }
        };
        let mut values = Vec::new();
        let mut missed = Vec::new();
        for limit in &rows {
            let value = of(&limit.bench).number(&limit.figure)?;
            if !limit.met(value) {
                missed.push(limit.name.clone());
            }
            values.push(value);
        }
        let (slowest, _) = slowest_step(settle_run, &spec_figure(&rows, SETTLE_ROW)?)?;
        for r in [static_run, settle_run] {
            let simulator = r.word("simulator")?.to_string();
            if !simulators.contains(&simulator) {
                simulators.push(simulator);
            }
            let (start, end) = r.times()?;
            started = started.min(start);
            finished = finished.max(end);
            shortest_run = shortest_run.min(end - start);
            longest_run = longest_run.max(end - start);
        }
        lines.push(Line {
            crossing: c.clone(),
            corner: c.corner(&corners, vref).map(|k| k.name.clone()),
            values,
            slowest,
            missed,
        });
    }
    Ok(Table {
        limits: rows,
        lines,
        vref,
        simulators,
        netlist: netlists[0].to_string(),
        started,
        finished,
        shortest_run,
        longest_run,
    })
}

fn spec_figure(rows: &[Limit], name: &str) -> Result<String, Error> {
    rows.iter()
        .find(|l| l.name == name)
        .map(|l| l.figure.clone())
        .ok_or_else(|| Error::Model(format!("no row {name}")))
}

impl Table {
    /// Index of the worst crossing for limit `k`, the first of equals in list order.
    pub fn worst(&self, k: usize) -> usize {
        let limit = &self.limits[k];
        let mut best = 0;
        for (i, line) in self.lines.iter().enumerate() {
            if limit.worse(line.values[k], self.lines[best].values[k]) {
                best = i;
            }
        }
        best
    }

    pub fn missed(&self) -> Vec<&Line> {
        self.lines.iter().filter(|l| !l.missed.is_empty()).collect()
    }

    pub fn to_rst(&self, command: &str, list: &Path, runs: &Path) -> String {
        let mut text = String::new();
        let _ = writeln!(text, ".. Generated by `{command}`; do not edit.");
        text.push('\n');
        let title = "Corner crossings of dac8";
        let _ = writeln!(text, "{title}\n{}\n", "=".repeat(title.chars().count()));

        let _ = writeln!(
            text,
            "The ``static`` and ``settle`` decks of ``tb/`` ran unchanged at each of the {} crossings of ``{}``, with VREF at {} V and VREFL at 0 V.",
            self.lines.len(),
            list.display(),
            self.vref
        );
        let signoff: Vec<(&str, &str)> = self
            .lines
            .iter()
            .filter_map(|l| l.corner.as_deref().map(|c| (l.crossing.name.as_str(), c)))
            .collect();
        match signoff.as_slice() {
            [] => {}
            [(name, corner)] => {
                let _ = writeln!(
                    text,
                    "The crossing ``{name}`` has the conditions of the signoff corner ``{corner}``, and it ran again here so that the table comes from one set of runs."
                );
            }
            _ => {
                let corners: Vec<String> =
                    signoff.iter().map(|(_, c)| format!("``{c}``")).collect();
                let _ = writeln!(
                    text,
                    "{} crossings have the conditions of the signoff corners {}, and they ran again here so that the table comes from one set of runs.",
                    signoff.len(),
                    and_list(&corners)
                );
            }
        }
        let _ = writeln!(
            text,
            "The runs were made by ``make crossings`` through ``tb/crossing.sh``. Each had its own folder under ``{}/`` and one thread, and at most four ran at once under ``nice -n 10``.",
            runs.display()
        );
        let _ = writeln!(
            text,
            "They used {} on one netlist (``build/cells/dac8.spice``, sha256 ``{}``), started at {} and finished at {}, and a run took {} to {} s.",
            self.simulators.join(" and "),
            self.netlist,
            date(self.started),
            date(self.finished),
            self.shortest_run,
            self.longest_run
        );
        text.push('\n');

        // FIGURES
        let _ = writeln!(text, "Figures\n-------\n");
        let _ = writeln!(
            text,
            "The dnl and inl figures are in LSB from an endpoint fit, and monotonic is 1 when every code step rises. The settling time is in ns, that of the slowest of the bench's {} steps, which is named beside it.\n",
            SETTLE_STEPS.len()
        );
        let _ = writeln!(text, ".. list-table::\n   :header-rows: 1\n");
        let mut header = vec![
            "crossing".to_string(),
            "signoff corner".into(),
            "MOS".into(),
            "res, cap".into(),
            "temp, °C".into(),
            "VDD, V".into(),
        ];
        for limit in &self.limits {
            header.push(format!("{} ({})", limit.name, limit.bound()));
        }
        header.push("slowest step".into());
        header.push("rows missed".into());
        write_row(&mut text, &header);
        for line in &self.lines {
            let c = &line.crossing;
            let mut cells = vec![
                format!("``{}``", c.name),
                line.corner
                    .as_ref()
                    .map_or("".to_string(), |k| format!("``{k}``")),
                c.process.clone(),
                c.res.clone(),
                format!("{}", c.temp),
                format!("{:.2}", c.vdd),
            ];
            for (limit, value) in self.limits.iter().zip(&line.values) {
                cells.push(figure(limit, *value));
            }
            cells.push(format!("{}→{}", line.slowest.0, line.slowest.1));
            cells.push(if line.missed.is_empty() {
                "none".into()
            } else {
                line.missed.join(", ")
            });
            write_row(&mut text, &cells);
        }
        text.push('\n');

        // WORST OF EACH ROW
        let _ = writeln!(text, "Worst of each row\n-----------------\n");
        let _ = writeln!(text, ".. list-table::\n   :header-rows: 1\n");
        write_row(
            &mut text,
            &[
                "row".into(),
                "limit".into(),
                "worst".into(),
                "crossing".into(),
            ],
        );
        for (k, limit) in self.limits.iter().enumerate() {
            let line = &self.lines[self.worst(k)];
            write_row(
                &mut text,
                &[
                    limit.name.clone(),
                    limit.bound(),
                    figure(limit, line.values[k]),
                    format!("``{}``", line.crossing.name),
                ],
            );
        }
        text.push('\n');
        let missed = self.missed();
        if missed.is_empty() {
            let _ = writeln!(text, "Every row is met at every crossing.");
        } else {
            let names: Vec<String> = missed
                .iter()
                .map(|l| format!("``{}`` ({})", l.crossing.name, l.missed.join(", ")))
                .collect();
            let _ = writeln!(
                text,
                "{} of the {} crossings miss a row: {}.",
                missed.len(),
                self.lines.len(),
                names.join(", ")
            );
        }
        text
    }
}

fn figure(limit: &Limit, value: f64) -> String {
    if limit.name == SETTLE_ROW {
        format!("{value:.1}")
    } else if limit.figure == "monotonic" {
        format!("{value}")
    } else {
        format!("{value:.3}")
    }
}

fn write_row(text: &mut String, cells: &[String]) {
    for (i, cell) in cells.iter().enumerate() {
        let mark = if i == 0 { "*" } else { " " };
        let _ = writeln!(text, "{}", format!("   {mark} - {cell}").trim_end());
    }
}

fn and_list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// UTC date and minute of `seconds` since 1970.
pub fn date(seconds: i64) -> String {
    match DateTime::from_timestamp(seconds, 0) {
        Some(t) => format!(
            "{:04}-{:02}-{:02} {:02}:{:02} UTC",
            t.year(),
            t.month(),
            t.day(),
            t.hour(),
            t.minute()
        ),
        None => format!("{seconds} s"),
    }
}

/// Writes the table to `out`, then refuses it when a row misses at a crossing, so that a miss
/// fails the run that made it while the table still shows it.
pub fn write(runs: &Path, list: &Path, limits: &Path, out: &Path) -> Result<Table, Error> {
    let table = table(runs, list, limits)?;
    let command = format!(
        "bohtap crossings --runs {} --list {} --limits {} --out {}",
        runs.display(),
        list.display(),
        limits.display(),
        out.display()
    );
    if let Some(parent) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).map_err(|source| Error::Io {
            path: parent.to_path_buf(),
            source,
        })?;
    }
    std::fs::write(out, table.to_rst(&command, list, runs)).map_err(|source| Error::Io {
        path: out.to_path_buf(),
        source,
    })?;
    let missed = table.missed();
    if !missed.is_empty() {
        let rows: Vec<String> = missed
            .iter()
            .map(|l| format!("{} misses {}", l.crossing.name, l.missed.join(", ")))
            .collect();
        return Err(input(
            out,
            0,
            format!("written with rows missed: {}", rows.join("; ")),
        ));
    }
    Ok(table)
}
