pub mod logic;
pub mod mos;
pub mod pair;
pub mod resistor;
pub mod strings;

use crate::Error;
use crate::design::Design;
use crate::geom::Drawing;
use crate::tech::Kit;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_lv_nmos",
            MosKind::Pmos => "sg13_lv_pmos",
        }
    }
}

/// One netlisted device or subcircuit instance. Widths and lengths are in nm.
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    Mos {
        name: String,
        kind: MosKind,
        drain: String,
        gate: String,
        source: String,
        bulk: String,
        width: i32, // total over all fingers
        length: i32,
        fingers: usize,
    },
    Rppd {
        name: String,
        plus: String,
        minus: String,
        bulk: String,
        width: i32,
        length: i32,
    },
    /// A metal link that stands where a test copy leaves a resistor out.
    Link { name: String, a: String, b: String },
    Instance {
        name: String,
        cell: String,
        nets: Vec<String>,
    },
}

/// A cell: its ports, its devices and its layout, made by one generator.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub drawing: Drawing,
}

/// Channel lengths of the switch sweep, nm.
pub const SWEEP_LENGTHS: [i32; 4] = [130, 200, 300, 500];
/// NMOS widths of the switch sweep, nm; the PMOS is twice as wide.
pub const SWEEP_WIDTHS: [i32; 8] = [500, 1000, 2000, 4000, 8000, 16000, 32000, 64000];
/// NMOS finger width of the sweep, nm; narrower gates take one finger.
pub const SWEEP_FINGER: i32 = 2000;

/// One transmission gate of the sweep grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GridPoint {
    pub width: i32,
    pub length: i32,
    pub fingers: usize,
}

impl GridPoint {
    /// File stem of its sweep results, as w8_l130.
    pub fn stem(&self) -> String {
        format!("w{}_l{}", mos::micron_name(self.width), self.length)
    }
}

pub fn sweep_grid() -> Vec<GridPoint> {
    let mut grid = Vec::new();
    for length in SWEEP_LENGTHS {
        for width in SWEEP_WIDTHS {
            let fingers = (width / SWEEP_FINGER).max(1) as usize;
            grid.push(GridPoint {
                width,
                length,
                fingers,
            });
        }
    }
    grid
}

/// Every switch stem that a design uses, smallest first, each once.
pub fn design_switches(design: &Design) -> Result<Vec<String>, Error> {
    let mut stems: Vec<&String> = design.bottom.iter().chain(&design.top).collect();
    stems.push(&design.select);
    let mut sized = Vec::new();
    for stem in stems {
        sized.push((crate::netlist::switch_size(stem)?, stem.clone()));
    }
    sized.sort();
    sized.dedup();
    Ok(sized.into_iter().map(|(_, stem)| stem).collect())
}

/// Every drawn cell of the library, in netlist order, at the sizes of the design.
pub fn library(kit: Kit, design: &Design) -> Result<Vec<Cell>, Error> {
    let mut cells = vec![
        resistor::rc_unit(kit, design.rc_unit)?,
        resistor::rf_unit(kit, design.rf_unit)?,
    ];
    if let Some(unit) = design.rle_unit {
        cells.push(resistor::rle(kit, unit)?);
    }
    for stem in design_switches(design)? {
        cells.push(crate::netlist::switch_cell(kit, &stem)?);
    }
    cells.push(pair::inv_ref(kit)?);
    cells.push(logic::inv(kit)?);
    cells.push(logic::inv2(kit)?);
    cells.push(logic::nand2(kit)?);
    cells.push(logic::nor2(kit)?);
    cells.push(logic::predecoder(kit)?);
    cells.push(logic::dec_slice(kit)?);
    cells.push(strings::coarse_string(kit, design)?);
    cells.push(strings::fine_string(kit, design)?);
    Ok(cells)
}

/// A cell of the library and every cell that it instantiates, leaves first.
pub fn with_parts<'a>(library: &'a [Cell], cell: &'a Cell) -> Result<Vec<&'a Cell>, Error> {
    let mut parts = Vec::new();
    for device in &cell.devices {
        if let Device::Instance { cell: name, .. } = device {
            let part = library
                .iter()
                .find(|c| c.name == *name)
                .ok_or_else(|| Error::UnknownCell(name.clone()))?;
            for below in with_parts(library, part)? {
                if !parts.iter().any(|p: &&Cell| p.name == below.name) {
                    parts.push(below);
                }
            }
        }
    }
    parts.push(cell);
    Ok(parts)
}
