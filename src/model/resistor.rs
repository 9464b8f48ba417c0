use std::path::Path;

use super::kit;
use super::units::Ohms;
use crate::Error;

/// Tnom of the kit's resistor models, degrees C.
const TNOM: f64 = 27.0;

/// rppd as the kit models it at one resistor corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub sheet: f64,      // ohm per square
    pub end_spec: f64,   // ohm m, each end
    pub width_bias: f64, // m added to the drawn width
    pub widening: f64,   // m, the subcircuit's part of it
    pub tc1: f64,
    pub tc2: f64,
    pub tc1_end: f64,
    pub flicker: (f64, f64, f64), // kfn, afn, bfn
}

impl Rppd {
    /// Reads the rppd model card and the sheet resistance of section `res_<corner>`.
    pub fn from_kit(models: &Path, res_corner: &str) -> Result<Rppd, Error> {
        let card_path = models.join("resistors_mod.lib");
        let card = kit::subcircuit_numbers(&card_path, "rppd")?;
        let written = kit::subcircuit_assignments(&card_path, "rppd")?;
        // The subcircuit widens w before the model, which widens it again by xw (um).
        let widening = written
            .get("weff")
            .and_then(|e| e.strip_prefix("w+"))
            .and_then(|n| n.parse::<f64>().ok())
            .ok_or_else(|| Error::Input {
                path: card_path.clone(),
                line: 0,
                reason: "no weff=w+NUMBER in rppd".into(),
            })?;
        let corner_path = models.join("cornerRES.lib");
        let corner = kit::section_numbers(&corner_path, &format!("res_{res_corner}"))?;
        Ok(Rppd {
            sheet: kit::take(&corner, "rsh_rppd", &corner_path)?,
            end_spec: kit::take(&card, "rzspec", &card_path)?,
            widening,
            width_bias: widening + kit::take(&card, "xw", &card_path)? * 1e-6,
            tc1: kit::take(&card, "tc1", &card_path)?,
            tc2: kit::take(&card, "tc2", &card_path)?,
            tc1_end: kit::take(&card, "tc1rc", &card_path)?,
            flicker: (
                kit::take(&card, "kfn", &card_path)?,
                kit::take(&card, "afn", &card_path)?,
                kit::take(&card, "bfn", &card_path)?,
            ),
        })
    }

    /// One straight unit of drawn `width` by `length` in nm at `temp`.
    pub fn resistance(&self, width: i32, length: i32, temp: f64) -> Ohms {
        let (w, l) = (width as f64 * 1e-9, length as f64 * 1e-9);
        let dt = temp - TNOM;
        let body =
            self.sheet * l / (w + self.width_bias) * (1.0 + self.tc1 * dt + self.tc2 * dt * dt);
        let ends = 2.0 * self.end_spec / w * (1.0 + self.tc1_end * dt);
        Ohms(body + ends)
    }

    /// Body part of a unit's resistance, without its contacted ends.
    pub fn body(&self, width: i32, length: i32, temp: f64) -> Ohms {
        let ends =
            2.0 * self.end_spec / (width as f64 * 1e-9) * (1.0 + self.tc1_end * (temp - TNOM));
        self.resistance(width, length, temp) - Ohms(ends)
    }

    /// Flicker current noise density of the body at `current` and `frequency`, A2/Hz. The model
    /// takes the subcircuit's widened W and the drawn L in um: S_I = kfn (I/W)^afn (W/L) / f^bfn.
    pub fn flicker_current(&self, width: i32, length: i32, current: f64, frequency: f64) -> f64 {
        let (kfn, afn, bfn) = self.flicker;
        let w = (width as f64 * 1e-9 + self.widening) * 1e6;
        let l = length as f64 * 1e-3;
        kfn * (current.abs() / w).powf(afn) * (w / l) / frequency.powf(bfn)
    }

    /// Drawn length in nm, on the 5 nm grid, of a unit of `width` nearest to `target` at tnom.
    pub fn length_for(&self, width: i32, target: Ohms) -> i32 {
        let w = width as f64 * 1e-9;
        let body = target.value() - 2.0 * self.end_spec / w;
        let metres = body * (w + self.width_bias) / self.sheet;
        ((metres * 1e9 / 5.0).round() as i32) * 5
    }
}
