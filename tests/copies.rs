//! The test copies of design/dac8.toml in tests/cases/design differ from it only where their
//! README says, so a change of the sized design shows here until the copies are made again.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use bohtap::cells::sweep_grid;
use bohtap::design::Design;
use bohtap::model::kit;
use bohtap::model::resistor::Rppd;
use bohtap::model::units::Ohms;
use bohtap::size::NOMINAL_TEMP;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn table(path: &Path) -> toml::Table {
    let text = std::fs::read_to_string(path).unwrap();
    toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn design() -> (toml::Table, Design) {
    let path = root().join("design/dac8.toml");
    (table(&path), Design::read(&path).unwrap())
}

/// The copy as a table and as a design, and the keys in which it differs from design/dac8.toml.
fn copy(name: &str) -> (toml::Table, Design, BTreeSet<String>) {
    let path = root().join("tests/cases/design").join(name);
    let (original, _) = design();
    let copy = table(&path);
    let keys: BTreeSet<&String> = original.keys().chain(copy.keys()).collect();
    let changed = keys
        .into_iter()
        .filter(|k| original.get(*k) != copy.get(*k))
        .cloned()
        .collect();
    let read = Design::read(&path).unwrap_or_else(|e| panic!("{name}: {e}"));
    (copy, read, changed)
}

fn names(keys: &[&str]) -> BTreeSet<String> {
    keys.iter().map(|k| k.to_string()).collect()
}

fn round(ohms: Ohms) -> f64 {
    (ohms.value() * 10.0).round() / 10.0
}

/// The stem of a quarter of a switch's width at the same length, and no narrower than the
/// grid's smallest.
fn quarter(stem: &str) -> String {
    let grid = sweep_grid();
    let point = grid
        .iter()
        .find(|p| p.stem() == stem)
        .unwrap_or_else(|| panic!("{stem} is not in the grid"));
    let smallest = grid.iter().map(|p| p.width).min().unwrap();
    let width = (point.width / 4).max(smallest);
    grid.iter()
        .find(|p| p.width == width && p.length == point.length)
        .unwrap_or_else(|| panic!("no quarter of {stem} in the grid"))
        .stem()
}

#[test]
fn rle_zero_changes_only_the_end_resistor() {
    let (copy, read, changed) = copy("rle_zero.toml");
    assert_eq!(changed, names(&["r_le_ohm", "rle_unit"]));
    assert_eq!(copy.get("r_le_ohm"), Some(&toml::Value::Float(0.0)));
    assert!(copy.get("rle_unit").is_none());
    assert_eq!(read.rle_unit, None);
}

#[test]
fn rle_double_draws_twice_the_end_resistor() {
    let (_, original) = design();
    let (_, read, changed) = copy("rle_double.toml");
    assert_eq!(changed, names(&["r_le_ohm", "rle_unit"]));

    let nominal = Rppd::from_kit(&kit::models(), "typ").unwrap();
    let width = original.rle_unit.unwrap().width_nm;
    let length = nominal.length_for(width, Ohms(2.0 * original.r_le_ohm));
    let unit = read.rle_unit.unwrap();
    assert_eq!((unit.width_nm, unit.length_nm), (width, length));
    let drawn = round(nominal.resistance(width, length, NOMINAL_TEMP));
    assert_eq!(read.r_le_ohm, drawn);
    assert!(
        (read.r_le_ohm / original.r_le_ohm - 2.0).abs() < 0.01,
        "{} against {}",
        read.r_le_ohm,
        original.r_le_ohm
    );
}

#[test]
fn quarter_divides_every_switch_width_by_four() {
    let (_, original) = design();
    let (_, read, changed) = copy("quarter.toml");
    assert_eq!(changed, names(&["bottom", "top", "select"]));
    let expected = |stems: &[String]| stems.iter().map(|s| quarter(s)).collect::<Vec<_>>();
    assert_eq!(read.bottom, expected(&original.bottom));
    assert_eq!(read.top, expected(&original.top));
    assert_eq!(read.select, quarter(&original.select));
}

#[test]
fn quarter_of_a_stem() {
    assert_eq!(quarter("w32_l300"), "w8_l300");
    assert_eq!(quarter("w2_l130"), "w0p5_l130");
    assert_eq!(quarter("w1_l130"), "w0p5_l130");
    assert_eq!(quarter("w0p5_l500"), "w0p5_l500");
}
