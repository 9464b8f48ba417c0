//! The error model of the two-stage string, after "Voltage-Scaling D/A Converters –
//! Analysis and Practical Design Considerations" (Dimitrov), Section II.

pub mod carry;
pub mod dynamic;
pub mod impedance;
pub mod kit;
pub mod linear;
pub mod mismatch;
pub mod network;
pub mod pick;
pub mod resistor;
pub mod table;
pub mod units;

/// Coarse bits M and fine bits L of dac8.
pub const COARSE_BITS: u32 = 4;
pub const FINE_BITS: u32 = 4;
pub const BITS: u32 = COARSE_BITS + FINE_BITS;
pub const SEGMENTS: usize = 1 << COARSE_BITS;
pub const TAPS: usize = 1 << FINE_BITS;
pub const CODES: usize = 1 << BITS;
