use std::path::PathBuf;

use bohtap::cells::{self, Cell, mos, pair, resistor};
use bohtap::design::Design;
use bohtap::geom::{Drawing, Rect};
use bohtap::tech::Kit;
use bohtap::tech::layers::{ACTIV, GATPOLY, NWELL, POLYRES};
use bohtap::{Error, gds, netlist, spice};

const KIT: Kit = Kit::IhpSg13g2;

/// The design of tests/cases/design/good.toml, whose string units the library draws.
fn design() -> Design {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    Design::read(&root.join("tests/cases/design/good.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cells");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

/// The cell as written to GDS and read back.
fn drawn(cell: &Cell, test: &str) -> Drawing {
    let path = scratch(&format!("{test}_{}.gds", cell.name));
    gds::write(&[cell], &path).unwrap();
    gds::read(&path, &cell.name).unwrap()
}

/// Instance lines of the written netlist, as (model, parameters in nm or count).
fn netlisted(cell: &Cell) -> Vec<(String, Vec<(String, f64)>)> {
    spice::subcircuit(cell)
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let model = words
                .iter()
                .find(|w| w.starts_with("sg13_") || **w == "rppd")
                .unwrap()
                .to_string();
            let params = words
                .iter()
                .filter_map(|w| w.split_once('='))
                .map(|(k, v)| {
                    let value = match v.strip_suffix("e-9") {
                        Some(nm) => nm.parse::<f64>().unwrap(),
                        None => v.parse::<f64>().unwrap(),
                    };
                    (k.to_string(), value)
                })
                .collect();
            (model, params)
        })
        .collect()
}

fn param(params: &[(String, f64)], key: &str) -> f64 {
    params
        .iter()
        .find(|(k, _)| k == key)
        .unwrap_or_else(|| panic!("no {key}"))
        .1
}

/// Channels: gate poly over active, split by whether an NWell covers them.
fn channels(d: &Drawing) -> (Vec<Rect>, Vec<Rect>) {
    let wells: Vec<&Rect> = d.on(NWELL).collect();
    let mut n = Vec::new();
    let mut p = Vec::new();
    for poly in d.on(GATPOLY) {
        for active in d.on(ACTIV) {
            if let Some(channel) = poly.intersection(active) {
                if wells
                    .iter()
                    .any(|w| w.intersection(&channel) == Some(channel))
                {
                    p.push(channel);
                } else {
                    n.push(channel);
                }
            }
        }
    }
    (n, p)
}

#[test]
fn rppd_body_equals_netlist() {
    const TEST: &str = "rppd_body_equals_netlist";
    for cell in [
        resistor::rc_unit(KIT, design().rc_unit).unwrap(),
        resistor::rf_unit(KIT, design().rf_unit).unwrap(),
        resistor::rle(KIT, design().rle_unit.unwrap()).unwrap(),
    ] {
        let d = drawn(&cell, TEST);
        let bodies: Vec<&Rect> = d.on(POLYRES).collect();
        assert_eq!(bodies.len(), 1, "{}", cell.name);
        let lines = netlisted(&cell);
        assert_eq!(lines.len(), 1);
        let (model, params) = &lines[0];
        assert_eq!(model, "rppd");
        assert_eq!(
            bodies[0].width() as f64,
            param(params, "w"),
            "{} width",
            cell.name
        );
        assert_eq!(
            bodies[0].height() as f64,
            param(params, "l"),
            "{} length",
            cell.name
        );
    }
}

#[test]
fn rc_unit_is_four_microns_wide() {
    const TEST: &str = "rc_unit_is_four_microns_wide";
    let cell = resistor::rc_unit(KIT, design().rc_unit).unwrap();
    let body = *drawn(&cell, TEST).on(POLYRES).next().unwrap();
    assert_eq!(body.width(), 4000);
}

#[test]
fn tg_fingers_equal_netlist() {
    const TEST: &str = "tg_fingers_equal_netlist";
    let used = cells::design_switches(&design())
        .unwrap()
        .into_iter()
        .map(|stem| netlist::switch_size(&stem).unwrap());
    let grid = cells::sweep_grid()
        .into_iter()
        .map(|p| (p.width, p.length, p.fingers));
    for (width, length, fingers) in used.chain(grid) {
        let cell = pair::tg(KIT, width, length, fingers).unwrap();
        let (n, p) = channels(&drawn(&cell, TEST));
        let lines = netlisted(&cell);
        for (model, drawn_channels, total) in
            [("sg13_lv_nmos", &n, width), ("sg13_lv_pmos", &p, 2 * width)]
        {
            let params: Vec<_> = lines
                .iter()
                .filter(|(m, _)| m == model)
                .map(|(_, p)| p)
                .collect();
            assert_eq!(params.len(), 1, "{} {model}", cell.name);
            let params = params[0];
            assert_eq!(
                drawn_channels.len() as f64,
                param(params, "ng"),
                "{} {model} fingers",
                cell.name
            );
            let drawn_width: i32 = drawn_channels.iter().map(|c| c.height()).sum();
            assert_eq!(
                drawn_width as f64,
                param(params, "w"),
                "{} {model} width",
                cell.name
            );
            assert_eq!(drawn_width, total);
            for channel in drawn_channels.iter() {
                assert_eq!(
                    channel.width() as f64,
                    param(params, "l"),
                    "{} {model} length",
                    cell.name
                );
                assert_eq!(channel.height(), total / fingers as i32);
            }
        }
    }
}

#[test]
fn inv_ref_has_one_device_each() {
    const TEST: &str = "inv_ref_has_one_device_each";
    let cell = pair::inv_ref(KIT).unwrap();
    let (n, p) = channels(&drawn(&cell, TEST));
    assert_eq!((n.len(), p.len()), (1, 1));
    assert_eq!(cell.ports, ["IN", "OUT", "VREFH", "VSS"]);
}

fn refused(result: Result<Cell, Error>) -> String {
    match result {
        Err(Error::Size { reason, .. }) => reason,
        Err(other) => panic!("wrong error {other}"),
        Ok(cell) => panic!("{} was drawn", cell.name),
    }
}

#[test]
fn tg_off_grid_finger_is_refused() {
    assert!(refused(pair::tg(KIT, 4002, 130, 2)).contains("off the 5 nm grid"));
    assert!(refused(pair::tg(KIT, 4000, 130, 3)).contains("equal fingers"));
}

#[test]
fn tg_without_fingers_is_refused() {
    assert!(refused(pair::tg(KIT, 4000, 130, 0)).contains("zero fingers"));
}

#[test]
fn finger_and_length_limits() {
    assert!(pair::tg(KIT, mos::MIN_FINGER, 130, 1).is_ok());
    assert!(refused(pair::tg(KIT, mos::MIN_FINGER - 5, 130, 1)).contains("under"));
    assert!(refused(pair::tg(KIT, 4000, 125, 1)).contains("length"));
    assert!(refused(pair::tg(KIT, 4000, 132, 1)).contains("grid"));
}

#[test]
fn rppd_limits() {
    assert!(resistor::rppd_unit(KIT, "r", 500, 500).is_ok());
    assert!(refused(resistor::rppd_unit(KIT, "r", 495, 500)).contains("under"));
    assert!(refused(resistor::rppd_unit(KIT, "r", 500, 495)).contains("under"));
    assert!(refused(resistor::rppd_unit(KIT, "r", 502, 500)).contains("grid"));
}

#[test]
fn unknown_kit_is_refused() {
    match Kit::from_name("nokit") {
        Err(Error::UnknownKit(name)) => assert_eq!(name, "nokit"),
        other => panic!("nokit gave {other:?}"),
    }
    assert_eq!(Kit::from_name("ihp-sg13g2").unwrap(), KIT);
}

#[test]
fn every_port_has_a_pin_label() {
    const TEST: &str = "every_port_has_a_pin_label";
    for cell in cells::library(KIT, &design()).unwrap() {
        let d = drawn(&cell, TEST);
        let mut labels: Vec<&str> = d.labels.iter().map(|l| l.text.as_str()).collect();
        labels.sort();
        let mut ports: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
        ports.sort();
        assert_eq!(labels, ports, "{}", cell.name);
    }
}

#[test]
fn garbled_gds_is_refused() {
    let path = scratch("garbled.gds");
    std::fs::write(&path, b"not a gds file").unwrap();
    assert!(matches!(
        gds::read(&path, "rc_unit"),
        Err(Error::Gds { .. })
    ));
    assert!(matches!(
        gds::read(&scratch("missing.gds"), "rc_unit"),
        Err(Error::Gds { .. })
    ));
}

#[test]
fn same_cells_give_same_bytes() {
    let cell = pair::tg(KIT, 4000, 130, 2).unwrap();
    let (a, b) = (scratch("same_a.gds"), scratch("same_b.gds"));
    gds::write(&[&cell], &a).unwrap();
    gds::write(&[&cell], &b).unwrap();
    assert_eq!(std::fs::read(a).unwrap(), std::fs::read(b).unwrap());
}
