use std::path::Path;

use super::units::Microns;
use super::{BITS, COARSE_BITS, FINE_BITS};
use crate::Error;

/// Local variation of an rppd resistor, as the kit's mismatch library states it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Variation {
    pub sheet_pct_um: f64, // smm_rsh, % um
    pub width_um: f64,     // smm_w, um^1.5
    pub length_um: f64,    // smm_l, um^1.5
}

/// Reads smm_rsh, smm_w and smm_l of the rppd subcircuit from the kit's resistors_mod_mismatch.lib.
pub fn read_variation(path: &Path) -> Result<Variation, Error> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })?;
    let fail = |line: usize, reason: &str| Error::Input {
        path: path.to_path_buf(),
        line,
        reason: reason.to_string(),
    };
    let mut inside = false;
    let mut found = [None; 3];
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".subckt" => {
                inside = words.get(1).map(|n| n.eq_ignore_ascii_case("rppd")) == Some(true)
            }
            Some(w) if w == ".ends" => inside = false,
            _ => {}
        }
        if !inside {
            continue;
        }
        let body = line.trim_start_matches('+').split(';').next().unwrap_or("");
        for (slot, key) in ["smm_rsh", "smm_w", "smm_l"].iter().enumerate() {
            if let Some((name, value)) = body.split_once('=') {
                if name.trim() == *key {
                    let number = value
                        .trim()
                        .parse::<f64>()
                        .map_err(|_| fail(index + 1, &format!("{key} is not a number")))?;
                    found[slot] = Some(number);
                }
            }
        }
    }
    match found {
        [Some(sheet_pct_um), Some(width_um), Some(length_um)] => Ok(Variation {
            sheet_pct_um,
            width_um,
            length_um,
        }),
        _ => Err(fail(0, "no rppd subcircuit with smm_rsh, smm_w and smm_l")),
    }
}

impl Variation {
    /// Relative sigma of one unit of `width` by `length`: Eq. 8 for the sheet term, with the edge terms beside it.
    pub fn unit_sigma(&self, width: Microns, length: Microns) -> f64 {
        let (w, l) = (width.value(), length.value());
        let sheet = self.sheet_pct_um / 100.0 / (w * l).sqrt();
        let edge_w = self.width_um / l.sqrt() / w;
        let edge_l = self.length_um / w.sqrt() / l;
        (sheet * sheet + edge_w * edge_w + edge_l * edge_l).sqrt()
    }
}

/// Relative sigma of `count` equal units in series.
pub fn series_sigma(unit: f64, count: usize) -> f64 {
    unit / (count as f64).sqrt()
}

/// Relative sigma of a composite half-string of `units` segments, Eq. 9.
pub fn composite_sigma(segment: f64, units: usize) -> f64 {
    segment / (units as f64).sqrt()
}

/// Mid-scale INL sigma in LSB, Eq. 7 with Eq. 9 for both halves of each string.
/// The two halves are independent, so the deviation of Eq. 6, half their difference,
/// has 1/sqrt(2) of one half's sigma. The returned pair is (coarse term, fine term).
pub fn midscale_inl_sigma(coarse_segment: f64, fine_segment: f64) -> (f64, f64) {
    let half_coarse = 1usize << (COARSE_BITS - 1);
    let half_fine = 1usize << (FINE_BITS - 1);
    let delta_c = composite_sigma(coarse_segment, half_coarse) / 2f64.sqrt();
    let delta_f = composite_sigma(fine_segment, half_fine) / 2f64.sqrt();
    let full = (1u32 << BITS) as f64;
    (
        full * delta_c / 2.0,
        full * delta_f / (2.0 * (1u32 << FINE_BITS) as f64),
    )
}
