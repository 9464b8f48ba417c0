use super::units::{Ohms, Volts};
use super::{BITS, FINE_BITS, SEGMENTS, TAPS};

/// Coarse resistor with the fine string across it, Eq. 1.
pub fn loaded_coarse(r_c: Ohms, r_f: Ohms) -> Ohms {
    r_c.parallel(TAPS as f64 * r_f)
}

/// Change of the loaded segment's voltage against its ideal value, Eq. 2.
pub fn segment_error(vref: Volts, r_c: Ohms, r_f: Ohms) -> Volts {
    vref / SEGMENTS as f64 * (r_c / (r_c + TAPS as f64 * r_f))
}

/// The same in LSB of the whole converter.
pub fn segment_error_lsb(vref: Volts, r_c: Ohms, r_f: Ohms) -> f64 {
    segment_error(vref, r_c, r_f) / lsb(vref)
}

/// Fine resistor that makes the error exactly one LSB, Eq. 3.
pub fn one_lsb_fine(r_c: Ohms) -> Ohms {
    let full = (1u32 << BITS) as f64;
    r_c * ((full - (1u32 << FINE_BITS) as f64) / full)
}

pub fn lsb(vref: Volts) -> Volts {
    vref / (1u32 << BITS) as f64
}
