use std::path::{Path, PathBuf};

use crate::Error;
use crate::error::input;
use crate::measure::carry_codes;

/// Codes at which the iref bench ramps VDD with VREF present.
pub const VDD_RAMP_CODES: [usize; 3] = [0, 128, 255];
/// Code of the inputs while VREF ramps with VDD at 0 V.
pub const VREF_RAMP_CODE: usize = 0;

/// Which supply ramps.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Supply {
    Vdd,
    Vref,
}

/// One ramp of the iref bench: its largest VREF current less the current at the same code with
/// VDD on, both from the same run.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub supply: Supply,
    pub code: usize,
    pub peak_ua: f64,
    pub steady_ua: f64,
}

impl Term {
    pub fn ua(&self) -> f64 {
        self.peak_ua - self.steady_ua
    }
}

/// The ramp terms of one corner, as `tb/ramp.sh` wrote them from the iref bench.
#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub corner: String,
    pub netlist: String, // leading hex digits of the netlist's sha256
    pub coarse_nm: i32,  // length of the coarse unit of that netlist
    pub terms: Vec<Term>,
}

/// A peak may fall short of the steady current by the transient's own error, never by more.
const PEAK_SHORTFALL: f64 = 0.01;

impl Ramp {
    pub fn path(dir: &Path, corner: &str) -> PathBuf {
        dir.join(format!("{corner}.txt"))
    }

    /// Reads `dir/CORNER.txt`. Every carry code, each VDD ramp and the VREF ramp must be there once.
    pub fn read(dir: &Path, corner: &str) -> Result<Ramp, Error> {
        let path = Ramp::path(dir, corner);
        let text = std::fs::read_to_string(&path).map_err(|source| Error::Io {
            path: path.clone(),
            source,
        })?;

        // HEADER
        let mut lines = text.lines().enumerate();
        let (_, first) = lines
            .next()
            .ok_or_else(|| input(&path, 0, "an empty table"))?;
        let mut found_corner = None;
        let mut netlist = None;
        let mut coarse = None;
        for word in first
            .strip_prefix('#')
            .ok_or_else(|| input(&path, 1, "no '# corner=... netlist=...' header"))?
            .split_whitespace()
        {
            match word.split_once('=') {
                Some(("corner", value)) => found_corner = Some(value),
                Some(("netlist", value)) => netlist = Some(value),
                Some(("coarse_nm", value)) => coarse = Some(value),
                _ => return Err(input(&path, 1, format!("unknown header word '{word}'"))),
            }
        }
        if found_corner != Some(corner) {
            return Err(input(
                &path,
                1,
                format!("the header names corner {found_corner:?}, not {corner}"),
            ));
        }
        let netlist = netlist
            .filter(|n| !n.is_empty() && n.chars().all(|c| c.is_ascii_hexdigit()))
            .ok_or_else(|| input(&path, 1, "no netlist hash in the header"))?
            .to_string();
        let coarse_nm: i32 = coarse
            .and_then(|c| c.parse().ok())
            .filter(|c| *c > 0)
            .ok_or_else(|| input(&path, 1, "no coarse unit length in the header"))?;

        // ROWS
        let mut codes: Vec<(usize, f64)> = Vec::new();
        let mut peaks: Vec<(Supply, usize, f64, usize)> = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let line = line.trim();
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let [kind, code, value] = words[..] else {
                return Err(input(&path, number, format!("not 'kind code uA': {line}")));
            };
            let code: usize = code
                .parse()
                .map_err(|_| input(&path, number, format!("'{code}' is not a code")))?;
            let value: f64 = value
                .parse()
                .map_err(|_| input(&path, number, format!("'{value}' is not a number")))?;
            if !(value.is_finite() && value > 0.0) {
                return Err(input(
                    &path,
                    number,
                    format!("a current of {value} uA is not positive and finite"),
                ));
            }
            match kind {
                "code" => {
                    if codes.iter().any(|(c, _)| *c == code) {
                        return Err(input(&path, number, format!("code {code} appears twice")));
                    }
                    codes.push((code, value));
                }
                "vdd" | "vref" => {
                    let supply = if kind == "vdd" {
                        Supply::Vdd
                    } else {
                        Supply::Vref
                    };
                    if peaks.iter().any(|(s, c, _, _)| (*s, *c) == (supply, code)) {
                        return Err(input(
                            &path,
                            number,
                            format!("the {kind} ramp at code {code} appears twice"),
                        ));
                    }
                    peaks.push((supply, code, value, number));
                }
                _ => return Err(input(&path, number, format!("unknown kind '{kind}'"))),
            }
        }

        // COMPLETENESS
        let expected = carry_codes();
        if let Some(missing) = expected.iter().find(|c| !codes.iter().any(|(k, _)| k == *c)) {
            return Err(input(&path, 0, format!("code {missing} is missing")));
        }
        if let Some((extra, _)) = codes.iter().find(|(c, _)| !expected.contains(c)) {
            return Err(input(
                &path,
                0,
                format!("code {extra} is not a code of the iref bench"),
            ));
        }
        let wanted: Vec<(Supply, usize)> = VDD_RAMP_CODES
            .iter()
            .map(|&c| (Supply::Vdd, c))
            .chain(std::iter::once((Supply::Vref, VREF_RAMP_CODE)))
            .collect();
        if let Some((supply, code)) = wanted
            .iter()
            .find(|w| !peaks.iter().any(|(s, c, _, _)| (*s, *c) == **w))
        {
            return Err(input(
                &path,
                0,
                format!("the {supply:?} ramp at code {code} is missing"),
            ));
        }
        if let Some((supply, code, _, number)) =
            peaks.iter().find(|(s, c, _, _)| !wanted.contains(&(*s, *c)))
        {
            return Err(input(
                &path,
                *number,
                format!("the {supply:?} ramp at code {code} is not one of the bench's"),
            ));
        }

        let mut terms = Vec::new();
        for (supply, code, peak, number) in peaks {
            let steady = codes
                .iter()
                .find(|(c, _)| *c == code)
                .expect("every ramp code is a carry code")
                .1;
            if peak < steady * (1.0 - PEAK_SHORTFALL) {
                return Err(input(
                    &path,
                    number,
                    format!("the ramp's largest current {peak} uA lies below {steady} uA, the code's own"),
                ));
            }
            terms.push(Term {
                supply,
                code,
                peak_ua: peak,
                steady_ua: steady,
            });
        }
        Ok(Ramp {
            corner: corner.to_string(),
            netlist,
            coarse_nm,
            terms,
        })
    }

    /// The ramp term at `code`'s ramp of `supply`.
    pub fn term(&self, supply: Supply, code: usize) -> Option<&Term> {
        self.terms
            .iter()
            .find(|t| t.supply == supply && t.code == code)
    }
}
