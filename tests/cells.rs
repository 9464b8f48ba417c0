use std::path::PathBuf;

use bohtap::cells::logic::{self, Diffusion, Row};
use bohtap::cells::{self, Cell, Device, MosKind, mos, pair, resistor};
use bohtap::design::Design;
use bohtap::geom::{Drawing, Rect};
use bohtap::tech::Kit;
use bohtap::tech::layers::{ACTIV, GATPOLY, METAL3, NWELL, POLYRES};
use bohtap::tech::rules::NW_SPACE_OTHER_NET;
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

/// (model, w, l) of every netlisted transistor, sorted, with one finger each.
fn transistors(cell: &Cell) -> Vec<(String, i32, i32)> {
    let mut found: Vec<(String, i32, i32)> = netlisted(cell)
        .iter()
        .map(|(model, params)| {
            assert_eq!(param(params, "ng"), 1.0, "{} {model}", cell.name);
            (
                model.clone(),
                param(params, "w") as i32,
                param(params, "l") as i32,
            )
        })
        .collect();
    found.sort();
    found
}

/// (model, w, l) of every drawn channel, sorted.
fn drawn_transistors(d: &Drawing) -> Vec<(String, i32, i32)> {
    let (n, p) = channels(d);
    let mut found: Vec<(String, i32, i32)> = n
        .iter()
        .map(|c| ("sg13_lv_nmos".to_string(), c.height(), c.width()))
        .chain(
            p.iter()
                .map(|c| ("sg13_lv_pmos".to_string(), c.height(), c.width())),
        )
        .collect();
    found.sort();
    found
}

#[test]
fn gate_channels_equal_netlist() {
    const TEST: &str = "gate_channels_equal_netlist";
    for (cell, count) in [
        (logic::inv(KIT).unwrap(), 2),
        (logic::inv2(KIT).unwrap(), 2),
        (logic::nand2(KIT).unwrap(), 4),
        (logic::nor2(KIT).unwrap(), 4),
    ] {
        let listed = transistors(&cell);
        assert_eq!(listed.len(), count, "{}", cell.name);
        assert_eq!(
            drawn_transistors(&drawn(&cell, TEST)),
            listed,
            "{}",
            cell.name
        );
    }
}

#[test]
fn gates_keep_their_sizes() {
    let nmos = |w| ("sg13_lv_nmos".to_string(), w, 130);
    let pmos = |w| ("sg13_lv_pmos".to_string(), w, 130);
    assert_eq!(
        transistors(&logic::inv(KIT).unwrap()),
        [nmos(1000), pmos(2000)]
    );
    assert_eq!(
        transistors(&logic::inv2(KIT).unwrap()),
        [nmos(2000), pmos(4000)]
    );
    assert_eq!(
        transistors(&logic::nand2(KIT).unwrap()),
        [nmos(2000), nmos(2000), pmos(2000), pmos(2000)]
    );
    assert_eq!(
        transistors(&logic::nor2(KIT).unwrap()),
        [nmos(1000), nmos(1000), pmos(4000), pmos(4000)]
    );
}

#[test]
fn series_devices_meet_at_x() {
    let nets = |cell: &Cell| -> Vec<(MosKind, String, String, String)> {
        cell.devices
            .iter()
            .map(|device| match device {
                Device::Mos {
                    kind,
                    drain,
                    gate,
                    source,
                    ..
                } => (*kind, drain.clone(), gate.clone(), source.clone()),
                other => panic!("{other:?} in {}", cell.name),
            })
            .collect()
    };
    let device = |kind, d: &str, g: &str, s: &str| (kind, d.into(), g.into(), s.into());
    use MosKind::*;
    assert_eq!(
        nets(&logic::nand2(KIT).unwrap()),
        [
            device(Nmos, "OUT", "A", "X"),
            device(Nmos, "X", "B", "VSS"),
            device(Pmos, "OUT", "A", "VDD"),
            device(Pmos, "OUT", "B", "VDD"),
        ]
    );
    assert_eq!(
        nets(&logic::nor2(KIT).unwrap()),
        [
            device(Nmos, "OUT", "A", "VSS"),
            device(Nmos, "OUT", "B", "VSS"),
            device(Pmos, "X", "A", "VDD"),
            device(Pmos, "OUT", "B", "X"),
        ]
    );
}

/// The transistors of a cell with its instances expanded from the library.
fn flat_transistors(library: &[Cell], cell: &Cell) -> Vec<(String, i32, i32)> {
    let mut found = Vec::new();
    for device in &cell.devices {
        if let Device::Instance { cell: name, .. } = device {
            let part = library.iter().find(|c| c.name == *name).unwrap();
            found.extend(flat_transistors(library, part));
        }
    }
    if cell.devices.iter().any(|d| matches!(d, Device::Mos { .. })) {
        found.extend(transistors(cell));
    }
    found.sort();
    found
}

#[test]
fn routed_rows_channels_equal_their_parts() {
    const TEST: &str = "routed_rows_channels_equal_their_parts";
    let library = cells::library(KIT, &design()).unwrap();
    for (name, count) in [("dec_slice", 10), ("predecoder", 24)] {
        let cell = library.iter().find(|c| c.name == name).unwrap();
        let listed = flat_transistors(&library, cell);
        assert_eq!(listed.len(), count, "{name}");
        assert_eq!(drawn_transistors(&drawn(cell, TEST)), listed, "{name}");
    }
}

#[test]
fn predecoder_reads_back() {
    const TEST: &str = "predecoder_reads_back";
    let cell = logic::predecoder(KIT).unwrap();
    assert_eq!(drawn(&cell, TEST), cell.drawing);
}

#[test]
fn predecoder_nands_take_one_line_of_each_pair() {
    let library = cells::library(KIT, &design()).unwrap();
    let cell = library.iter().find(|c| c.name == "predecoder").unwrap();
    let text = spice::netlist(&cells::with_parts(&library, cell).unwrap());
    for line in [
        "X0 A0 C0 VDD VSS inv",
        "X1 C0 T0 VDD VSS inv",
        "X2 A1 C1 VDD VSS inv",
        "X3 C1 T1 VDD VSS inv",
        "X4 C1 C0 P0 VDD VSS nand2",
        "X5 C1 T0 P1 VDD VSS nand2",
        "X6 T1 C0 P2 VDD VSS nand2",
        "X7 T1 T0 P3 VDD VSS nand2",
    ] {
        assert!(text.contains(&format!("\n{line}\n")), "{line} in {text}");
    }
    assert!(
        text.contains("\n.subckt predecoder A1 A0 P0 P1 P2 P3 VDD VSS\n"),
        "{text}"
    );
}

#[test]
fn predecoder_labels_its_ports_and_keeps_its_tracks_inside() {
    let cell = logic::predecoder(KIT).unwrap();
    let d = &cell.drawing;
    for port in ["A1", "A0", "P0", "P1", "P2", "P3", "VDD", "VSS"] {
        assert!(d.labels.iter().any(|l| l.text == port), "{port}");
    }
    for net in ["C0", "T0", "C1", "T1"] {
        assert!(!d.labels.iter().any(|l| l.text == net), "{net} is labelled");
    }
    let top = d.on(NWELL).map(|r| r.y1).max().unwrap();
    let tracks: Vec<&Rect> = d.on(METAL3).collect();
    assert_eq!(tracks.len(), 4);
    assert!(tracks.iter().all(|t| t.y1 < top), "{tracks:?}");
}

#[test]
fn dec_slice_reads_back() {
    const TEST: &str = "dec_slice_reads_back";
    let cell = logic::dec_slice(KIT).unwrap();
    assert_eq!(drawn(&cell, TEST), cell.drawing);
}

#[test]
fn dec_slice_keeps_its_wells_apart() {
    let d = logic::dec_slice(KIT).unwrap().drawing;
    let mut wells: Vec<&Rect> = d.on(NWELL).collect();
    wells.sort_by_key(|w| w.x0);
    let driver = wells.last().unwrap();
    let gates = wells[..wells.len() - 1].iter().map(|w| w.x1).max().unwrap();
    assert_eq!(driver.x0 - gates, NW_SPACE_OTHER_NET);
}

#[test]
fn dec_slice_netlist_holds_its_parts() {
    let library = cells::library(KIT, &design()).unwrap();
    let slice = library.iter().find(|c| c.name == "dec_slice").unwrap();
    let names: Vec<&str> = cells::with_parts(&library, slice)
        .unwrap()
        .iter()
        .map(|c| c.name.as_str())
        .collect();
    assert_eq!(names, ["nor2", "inv", "inv2", "inv_ref", "dec_slice"]);
    let text = spice::netlist(&cells::with_parts(&library, slice).unwrap());
    assert!(text.contains("\nX0 A B S VDD VSS nor2\n"), "{text}");
    assert!(text.contains("\nX1 S SB VDD VSS inv\n"), "{text}");
    assert!(text.contains("\nX2 SB GN VDD VSS inv2\n"), "{text}");
    assert!(text.contains("\nX3 GN GP VREFH VSS inv_ref\n"), "{text}");
}

#[test]
fn dec_slice_without_a_part_is_refused() {
    let library: Vec<Cell> = cells::library(KIT, &design())
        .unwrap()
        .into_iter()
        .filter(|c| c.name != "nor2")
        .collect();
    let slice = library.iter().find(|c| c.name == "dec_slice").unwrap();
    match cells::with_parts(&library, slice) {
        Err(Error::UnknownCell(name)) => assert_eq!(name, "nor2"),
        other => panic!("{:?}", other.map(|p| p.len())),
    }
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

/// A gate row of the gates A and B, as many as the columns allow.
fn row(nmos: &[Diffusion], pmos: &[Diffusion], n_width: i32, p_width: i32) -> Result<Cell, Error> {
    let gates = ["A", "B"];
    let used = &gates[..(nmos.len() - 1).min(gates.len())];
    let (drawing, devices) = logic::draw(&Row {
        cell: "row",
        ports: &["A", "B", "OUT", "VDD", "VSS"],
        gates: used,
        nmos,
        pmos,
        n_width,
        p_width,
    })?;
    Ok(Cell {
        name: "row".into(),
        ports: ["A", "B", "OUT", "VDD", "VSS"].map(String::from).to_vec(),
        devices,
        drawing,
    })
}

#[test]
fn gate_row_limits() {
    use Diffusion::*;
    assert!(row(&[Rail, Out], &[Rail, Out], 2000, 4000).is_ok());
    assert!(row(&[Rail, Out], &[Rail, Out], 300, 300).is_ok());
    assert!(refused(row(&[Rail, Out], &[Rail, Out], 2005, 4000)).contains("over"));
    assert!(refused(row(&[Rail, Out], &[Rail, Out], 2000, 4005)).contains("over"));
    assert!(refused(row(&[Rail, Out], &[Rail, Out], 1002, 2000)).contains("grid"));
    assert!(refused(row(&[Rail, Out], &[Rail, Out], 295, 2000)).contains("under"));
}

#[test]
fn gate_row_without_one_output_is_refused() {
    use Diffusion::*;
    assert!(refused(row(&[Rail, Rail], &[Rail, Out], 1000, 2000)).contains("one output"));
    assert!(refused(row(&[Out, Out], &[Rail, Out], 1000, 2000)).contains("one output"));
    assert!(refused(row(&[Rail, Out], &[Rail, Out, Rail], 1000, 2000)).contains("columns"));
    let shorted = row(&[Rail, Rail, Out], &[Rail, Inner("X"), Out], 1000, 2000);
    assert!(refused(shorted).contains("joins VSS to itself"));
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
