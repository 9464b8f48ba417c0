pub mod mos;
pub mod pair;
pub mod resistor;

use crate::Error;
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

/// One netlisted device. Widths and lengths are in nm.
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
}

/// A cell: its ports, its devices and its layout, made by one generator.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub drawing: Drawing,
}

/// Transmission gate sizes that the library builds.
pub const TG_SIZES: [(i32, i32, usize); 2] = [(4000, 130, 2), (16000, 300, 4)];

/// Every cell of the library, in netlist order.
pub fn library(kit: Kit) -> Result<Vec<Cell>, Error> {
    let mut cells = vec![resistor::rc_unit(kit)?, resistor::rf_unit(kit)?];
    for (width, length, fingers) in TG_SIZES {
        cells.push(pair::tg(kit, width, length, fingers)?);
    }
    cells.push(pair::inv_ref(kit)?);
    Ok(cells)
}
