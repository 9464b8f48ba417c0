use std::fmt::Write;

use crate::Error;
use crate::cells::{self, Cell, Device, logic, pair, resistor, strings};
use crate::design::{Design, Unit};
use crate::model::impedance::Select;
use crate::tech::Kit;

/// One subcircuit of the dac8 hierarchy and the subcircuits it instantiates.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub body: Vec<String>,
    pub uses: Vec<String>,
}

impl Subckt {
    fn new(name: &str, ports: Vec<String>) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports,
            body: Vec::new(),
            uses: Vec::new(),
        }
    }

    /// The subcircuit that a cell writes, with the cells it instantiates.
    fn of_cell(cell: &Cell) -> Subckt {
        let text = crate::spice::subcircuit(cell);
        let lines: Vec<&str> = text.lines().collect();
        let mut uses: Vec<String> = Vec::new();
        for device in &cell.devices {
            if let Device::Instance { cell, .. } = device
                && !uses.contains(cell)
            {
                uses.push(cell.clone());
            }
        }
        Subckt {
            name: cell.name.clone(),
            ports: cell.ports.clone(),
            body: lines[1..lines.len() - 1]
                .iter()
                .map(|l| l.to_string())
                .collect(),
            uses,
        }
    }

    fn instance(&mut self, name: &str, cell: &str, nets: &[String]) {
        self.body.push(format!("X{name} {} {cell}", nets.join(" ")));
        if !self.uses.iter().any(|u| u == cell) {
            self.uses.push(cell.to_string());
        }
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        writeln!(out, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for line in &self.body {
            writeln!(out, "{line}").unwrap();
        }
        writeln!(out, ".ends {}", self.name).unwrap();
        out
    }
}

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

fn numbered(stem: &str, count: usize) -> Vec<String> {
    (0..count).map(|i| format!("{stem}{i}")).collect()
}

/// Gate widths and fingers of a sweep stem such as w8_l130, as the sweep draws them.
pub fn switch_size(stem: &str) -> Result<(i32, i32, usize), Error> {
    cells::sweep_grid()
        .into_iter()
        .find(|p| p.stem() == stem)
        .map(|p| (p.width, p.length, p.fingers))
        .ok_or_else(|| Error::UnknownCell(format!("switch {stem} is not in the sweep grid")))
}

/// The transmission gate of a design's switch stem.
pub fn switch_cell(kit: Kit, stem: &str) -> Result<Cell, Error> {
    let (width, length, fingers) = switch_size(stem)?;
    pair::tg(kit, width, length, fingers)
}

/// Cell name of a switch stem's transmission gate, as tg_w8_l130_f4.
pub fn switch_name(stem: &str) -> Result<String, Error> {
    let (width, length, fingers) = switch_size(stem)?;
    Ok(pair::tg_name(width, length, fingers))
}

fn resistor_cell(kit: Kit, name: &str, unit: Unit) -> Result<Cell, Error> {
    resistor::rppd_unit(kit, name, unit.width_nm, unit.length_nm)
}

/// 4-to-16 decoder: output k is selected by D3..D0 = k. Predecoder H takes D3 D2 and L takes
/// D1 D0, and slice k joins line k / 4 of H with line k % 4 of L.
fn decoder() -> Subckt {
    let mut ports = nets(&["D3", "D2", "D1", "D0"]);
    ports.extend(numbered("GN", 16));
    ports.extend(numbered("GP", 16));
    ports.extend(nets(&["VDD", "VREFH", "VSS"]));
    let mut s = Subckt::new("decoder", ports);
    for (half, high, low) in [("H", "D3", "D2"), ("L", "D1", "D0")] {
        let mut pins = nets(&[high, low]);
        pins.extend(numbered(&format!("P{half}"), 4));
        pins.extend(nets(&["VDD", "VSS"]));
        s.instance(&format!("P{half}"), "predecoder", &pins);
    }
    for k in 0..16 {
        s.instance(
            &format!("S{k}"),
            "dec_slice",
            &[
                format!("PH{}", k / 4),
                format!("PL{}", k % 4),
                format!("GN{k}"),
                format!("GP{k}"),
                "VDD".into(),
                "VREFH".into(),
                "VSS".into(),
            ],
        );
    }
    s
}

/// Both gate drives of one select bit, true and complement, for the tree.
fn bit_driver() -> Subckt {
    let mut s = Subckt::new(
        "bit_driver",
        nets(&["D", "GNT", "GNC", "GPT", "GPC", "VDD", "VREFH", "VSS"]),
    );
    s.instance("0", "inv", &nets(&["D", "B", "VDD", "VSS"]));
    s.instance("1", "inv", &nets(&["B", "T", "VDD", "VSS"]));
    s.instance("2", "inv", &nets(&["B", "GNT", "VDD", "VSS"]));
    s.instance("3", "inv", &nets(&["T", "GNC", "VDD", "VSS"]));
    s.instance("4", "inv_ref", &nets(&["GNT", "GPT", "VREFH", "VSS"]));
    s.instance("5", "inv_ref", &nets(&["GNC", "GPC", "VREFH", "VSS"]));
    s
}

fn select_ports() -> Vec<String> {
    let mut ports = numbered("T", 16);
    ports.extend(nets(&[
        "OUT", "D3", "D2", "D1", "D0", "VDD", "VREFH", "VSS",
    ]));
    ports
}

/// Decoded fine select: one switch from each tap to OUT.
fn fine_select_decoded(select: &str) -> Subckt {
    let mut s = Subckt::new("fine_select", select_ports());
    let mut pins = nets(&["D3", "D2", "D1", "D0"]);
    pins.extend(numbered("GN", 16));
    pins.extend(numbered("GP", 16));
    pins.extend(nets(&["VDD", "VREFH", "VSS"]));
    s.instance("DEC", "decoder", &pins);
    for j in 0..16 {
        s.instance(
            &format!("SW{j}"),
            select,
            &[
                format!("T{j}"),
                "OUT".into(),
                format!("GN{j}"),
                format!("GP{j}"),
                "VREFH".into(),
                "VSS".into(),
            ],
        );
    }
    s
}

/// Four-level tree: level b joins pairs of the level below under bit b.
fn fine_select_tree(select: &str) -> Subckt {
    let mut s = Subckt::new("fine_select", select_ports());
    for bit in 0..4 {
        s.instance(
            &format!("BIT{bit}"),
            "bit_driver",
            &[
                format!("D{bit}"),
                format!("GNT{bit}"),
                format!("GNC{bit}"),
                format!("GPT{bit}"),
                format!("GPC{bit}"),
                "VDD".into(),
                "VREFH".into(),
                "VSS".into(),
            ],
        );
    }
    let mut below = numbered("T", 16);
    for bit in 0..4 {
        let above: Vec<String> = if bit == 3 {
            vec!["OUT".into()]
        } else {
            numbered(&format!("L{}_", bit + 1), below.len() / 2)
        };
        for (i, node) in below.iter().enumerate() {
            let (gn, gp) = if i % 2 == 1 {
                (format!("GNT{bit}"), format!("GPT{bit}"))
            } else {
                (format!("GNC{bit}"), format!("GPC{bit}"))
            };
            s.instance(
                &format!("SW{bit}_{i}"),
                select,
                &[
                    node.clone(),
                    above[i / 2].clone(),
                    gn,
                    gp,
                    "VREFH".into(),
                    "VSS".into(),
                ],
            );
        }
        below = above;
    }
    s
}

/// Bottom-bus switch of node k and top-bus switch of node k+1 share decoder output k.
fn coarse_switches(design: &Design) -> Result<Subckt, Error> {
    let mut ports = numbered("N", 17);
    ports.extend(nets(&["BB", "TB"]));
    ports.extend(numbered("GN", 16));
    ports.extend(numbered("GP", 16));
    ports.extend(nets(&["VREFH", "VSS"]));
    let mut s = Subckt::new("coarse_switches", ports);
    for k in 0..16 {
        for (label, stem, node, bus) in [
            ("B", &design.bottom[k], k, "BB"),
            ("T", &design.top[k], k + 1, "TB"),
        ] {
            s.instance(
                &format!("{label}{node}"),
                &switch_name(stem)?,
                &[
                    format!("N{node}"),
                    bus.into(),
                    format!("GN{k}"),
                    format!("GP{k}"),
                    "VREFH".into(),
                    "VSS".into(),
                ],
            );
        }
    }
    Ok(s)
}

pub const DAC8_PORTS: [&str; 13] = [
    "VREFH", "VREFL", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "OUT", "VDD", "VSS",
];

fn dac8() -> Subckt {
    let mut s = Subckt::new("dac8", nets(&DAC8_PORTS));
    let mut string = vec!["VREFL".to_string()];
    string.extend((1..16).map(|k| format!("N{k}")));
    string.extend(nets(&["VREFH", "VSS"]));
    s.instance("STRING", "coarse_string", &string);

    let mut decoder = nets(&["D7", "D6", "D5", "D4"]);
    decoder.extend(numbered("GN", 16));
    decoder.extend(numbered("GP", 16));
    decoder.extend(nets(&["VDD", "VREFH", "VSS"]));
    s.instance("DECODER", "decoder", &decoder);

    let mut switches = string[..17].to_vec();
    switches.extend(nets(&["BB", "TB"]));
    switches.extend(numbered("GN", 16));
    switches.extend(numbered("GP", 16));
    switches.extend(nets(&["VREFH", "VSS"]));
    s.instance("SWITCHES", "coarse_switches", &switches);

    let mut fine = nets(&["BB", "TB"]);
    fine.extend(numbered("T", 16));
    fine.push("VSS".into());
    s.instance("FINE", "fine_string", &fine);

    let mut select = numbered("T", 16);
    select.extend(nets(&[
        "OUT", "D3", "D2", "D1", "D0", "VDD", "VREFH", "VSS",
    ]));
    s.instance("SELECT", "fine_select", &select);
    s
}

/// Every subcircuit of dac8 for a design, leaves first.
pub fn hierarchy(kit: Kit, design: &Design) -> Result<Vec<Subckt>, Error> {
    let mut all = vec![
        Subckt::of_cell(&resistor_cell(kit, "rc_unit", design.rc_unit)?),
        Subckt::of_cell(&resistor_cell(kit, "rf_unit", design.rf_unit)?),
    ];
    if let Some(unit) = design.rle_unit {
        all.push(Subckt::of_cell(&resistor_cell(kit, "rle", unit)?));
    }
    for stem in cells::design_switches(design)? {
        all.push(Subckt::of_cell(&switch_cell(kit, &stem)?));
    }
    for cell in [
        logic::inv(kit)?,
        logic::inv2(kit)?,
        logic::nand2(kit)?,
        logic::nor2(kit)?,
        pair::inv_ref(kit)?,
        logic::predecoder(kit)?,
        logic::dec_slice(kit)?,
    ] {
        all.push(Subckt::of_cell(&cell));
    }
    all.push(decoder());
    let select = switch_name(&design.select)?;
    match design.select_style()? {
        Select::Decoded => all.push(fine_select_decoded(&select)),
        Select::Tree => {
            all.push(bit_driver());
            all.push(fine_select_tree(&select));
        }
    }
    all.push(Subckt::of_cell(&strings::coarse_string(kit, design)?));
    all.push(Subckt::of_cell(&strings::fine_string(kit, design)?));
    all.push(coarse_switches(design)?);
    all.push(dac8());
    Ok(all)
}

/// The file of one cell: the cell and every subcircuit below it, leaves first.
pub fn file_of(all: &[Subckt], name: &str) -> Result<String, Error> {
    let mut needed = vec![name.to_string()];
    let mut i = 0;
    while i < needed.len() {
        let cell = all
            .iter()
            .find(|s| s.name == needed[i])
            .ok_or_else(|| Error::UnknownCell(needed[i].clone()))?;
        for used in &cell.uses {
            if !needed.contains(used) {
                needed.push(used.clone());
            }
        }
        i += 1;
    }
    let mut out = format!("* {name}, generated by bohtap netlist from the design file\n");
    for cell in all.iter().filter(|s| needed.contains(&s.name)) {
        out.push('\n');
        out.push_str(&cell.text());
    }
    Ok(out)
}
