//! bohtap sizes and generates two-stage resistor-string DACs on IHP SG13G2.

pub mod cells;
pub mod crossings;
pub mod design;
pub mod error;
pub mod gds;
pub mod geom;
pub mod layout_check;
pub mod mc;
pub mod measure;
pub mod model;
pub mod netlist;
pub mod size;
pub mod spec;
pub mod spice;
pub mod tech;

pub use error::Error;
