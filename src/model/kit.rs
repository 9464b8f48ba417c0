use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::Error;

/// The kit's ngspice model folder under PDK_ROOT.
pub fn models() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn read(path: &Path) -> Result<String, Error> {
    std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

/// Plain numeric `name=value` assignments between `start` and `end` lines (case-insensitive
/// first words), with ';' comments and '+' continuations dropped. Expressions are skipped.
fn assignments(
    text: &str,
    start: &dyn Fn(&[&str]) -> bool,
    end: &dyn Fn(&[&str]) -> bool,
) -> BTreeMap<String, String> {
    let mut inside = false;
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            inside = start(&words);
            continue;
        }
        if end(&words) {
            break;
        }
        let body = line
            .split(';')
            .next()
            .unwrap_or("")
            .trim_start()
            .trim_start_matches('+');
        let body = body.split('=').map(str::trim).collect::<Vec<_>>().join("=");
        for assignment in body.split_whitespace() {
            if let Some((name, value)) = assignment.split_once('=') {
                found.insert(name.to_ascii_lowercase(), value.to_string());
            }
        }
    }
    found
}

fn first_is(words: &[&str], keyword: &str, name: &str) -> bool {
    words.len() >= 2
        && words[0].eq_ignore_ascii_case(keyword)
        && words[1].eq_ignore_ascii_case(name)
}

fn numbers(all: BTreeMap<String, String>) -> BTreeMap<String, f64> {
    all.into_iter()
        .filter_map(|(k, v)| v.parse::<f64>().ok().map(|n| (k, n)))
        .collect()
}

/// Every `name=value` of a subcircuit and of the models inside it, as written.
pub fn subcircuit_assignments(path: &Path, name: &str) -> Result<BTreeMap<String, String>, Error> {
    let text = read(path)?;
    let found = assignments(&text, &|w| first_is(w, ".subckt", name), &|w| {
        w.first().is_some_and(|x| x.eq_ignore_ascii_case(".ends"))
    });
    if found.is_empty() {
        return Err(Error::Input {
            path: path.to_path_buf(),
            line: 0,
            reason: format!("no subcircuit {name}"),
        });
    }
    Ok(found)
}

/// Numeric parameters of a subcircuit and of the models inside it.
pub fn subcircuit_numbers(path: &Path, name: &str) -> Result<BTreeMap<String, f64>, Error> {
    Ok(numbers(subcircuit_assignments(path, name)?))
}

/// Numeric parameters of a `.LIB section` of a corner library.
pub fn section_numbers(path: &Path, section: &str) -> Result<BTreeMap<String, f64>, Error> {
    let text = read(path)?;
    let found = numbers(assignments(
        &text,
        &|w| first_is(w, ".lib", section),
        &|w| w.first().is_some_and(|x| x.eq_ignore_ascii_case(".endl")),
    ));
    if found.is_empty() {
        return Err(Error::Input {
            path: path.to_path_buf(),
            line: 0,
            reason: format!("no section {section}"),
        });
    }
    Ok(found)
}

pub fn take(map: &BTreeMap<String, f64>, key: &str, path: &Path) -> Result<f64, Error> {
    map.get(key).copied().ok_or_else(|| Error::Input {
        path: path.to_path_buf(),
        line: 0,
        reason: format!("no {key}"),
    })
}
