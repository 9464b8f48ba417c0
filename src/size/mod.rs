mod figures;
mod limits;
mod predict;
mod ramp;
mod report;
mod search;

use std::path::{Path, PathBuf};

pub use crate::design::{Design, END_LINK_OHMS, Unit};
pub use figures::{
    Dynamic, Figures, NOISE_FREQUENCY, Strings, dynamic_figures, inl_sigma, noise_density, rout_at,
    rout_eq, settle_band, settling, static_figures, thermal_density, worst_noise, worst_rout,
};
pub use limits::{
    Check, IREF_MARGIN, LINEARITY_MARGIN, Limits, NOISE_MARGIN, SETTLE_MARGIN, SIGMAS, Sense,
    checks,
};
pub use predict::predictions;
pub use ramp::{Ramp, Supply, Term, VDD_RAMP_CODES, VREF_RAMP_CODE};
pub use search::{Outcome, better, iref_floor, search, size_for};

use crate::Error;
use crate::cells::{pair, resistor as cell_resistor, sweep_grid};
use crate::geom::Rect;
use crate::model::impedance::Select;
use crate::model::mismatch::{self, Variation};
use crate::model::network::Instance;
use crate::model::resistor::Rppd;
use crate::model::table::{Sweep, SwitchTable};
use crate::model::units::{Farads, Ohms, Volts};
use crate::model::{SEGMENTS, TAPS, kit};
use crate::spec::{self, Corner};
use crate::tech::Kit;

pub const NOMINAL_TEMP: f64 = 27.0;
/// VREFL that a tile may set, with VREFH at the corner's VREF. The static figures are
/// solved every 25 mV over it and at its top, noise and settling at its ends and nearest its middle.
pub const VREFL_RANGE: (f64, f64) = (0.0, 0.05);
pub const VREFL_STEP: f64 = 0.025;
pub const LOAD: Farads = Farads(1e-12);
pub const FINE_WIDTH: i32 = 500; // nm, fine and end units
/// Width of the coarse unit, held for matching; two units in series make one segment.
pub const COARSE_WIDTH: i32 = 4000; // nm
/// Coarse unit lengths that the search tries, nm. R_C alone sets the VREF current.
pub const COARSE_LENGTHS: [i32; 17] = [
    5500, 5750, 6000, 6250, 6500, 6750, 7000, 7250, 7500, 7750, 8000, 8250, 8500, 8750, 9000, 9250,
    9500,
];
/// The shortest coarse unit, about 750 ohm a segment.
pub const COARSE_UNIT: Unit = Unit {
    width_nm: COARSE_WIDTH,
    length_nm: COARSE_LENGTHS[0],
};
pub const FINE_CHOICES: [f64; 17] = [
    1000.0, 1250.0, 1500.0, 1750.0, 2000.0, 2250.0, 2500.0, 2750.0, 3000.0, 3250.0, 3500.0, 3750.0,
    4000.0, 4250.0, 4500.0, 4750.0, 5000.0,
];
/// Upsizing steps of the coarse switches before the search gives up, by count.
pub const MAX_UPSIZES: usize = 200;

/// VREFL points from 0 V to `top` every VREFL_STEP, with `top` itself always the last.
pub fn vrefl_points(top: f64) -> Result<Vec<f64>, Error> {
    if !(0.0..=0.6).contains(&top) {
        return Err(Error::Model(format!(
            "VREFL up to {top} V is outside 0 to 0.6 V"
        )));
    }
    let mut points = Vec::new();
    let mut i = 0;
    while (i as f64) * VREFL_STEP < top - 1e-9 {
        points.push(i as f64 * VREFL_STEP);
        i += 1;
    }
    points.push(top);
    Ok(points)
}

/// Indices of the VREFL points where noise and settling are solved: the first, the one
/// nearest the middle of the range and the last.
pub fn dynamic_points(points: &[f64]) -> Vec<usize> {
    let Some(&top) = points.last() else {
        return Vec::new();
    };
    let middle = (0..points.len())
        .min_by(|&a, &b| {
            (points[a] - top / 2.0)
                .abs()
                .total_cmp(&(points[b] - top / 2.0).abs())
        })
        .unwrap_or(0);
    let mut chosen = vec![0, middle, points.len() - 1];
    chosen.dedup();
    chosen.sort_unstable();
    chosen.dedup();
    chosen
}

/// What the sizer reads: corners, limits, the kit's resistor figures and the sweep.
pub struct Context {
    pub corners: Vec<Corner>,
    pub rppd: Vec<Rppd>,
    pub nominal: Rppd, // res_typ, at NOMINAL_TEMP
    pub limits: Limits,
    pub variation: Variation,
    pub sweep: Sweep,
    pub stems: Vec<(String, f64)>, // grid stems by drawn area, um2
    pub vrefl: Vec<f64>,           // static points from 0 V to the highest VREFL
    pub ramps: Option<Vec<Ramp>>,  // one a corner, from the iref bench
}

impl Context {
    /// Reads every stem of the grid; `only` narrows the stems, for tests on a reduced sweep.
    pub fn load(limits: &Path, sweep: &Path, only: Option<&[&str]>) -> Result<Context, Error> {
        Context::load_range(limits, sweep, only, VREFL_RANGE.1)
    }

    /// As load, with VREFL solved from 0 V up to `vrefl_max`.
    pub fn load_range(
        limits: &Path,
        sweep: &Path,
        only: Option<&[&str]>,
        vrefl_max: f64,
    ) -> Result<Context, Error> {
        let vrefl = vrefl_points(vrefl_max)?;
        let corners = spec::corners(limits)?;
        let rows = spec::rows(limits)?;
        let limits = Limits::from_rows(&rows)?;
        let models = kit::models();
        let rppd = corners
            .iter()
            .map(|c| Rppd::from_kit(&models, &c.res))
            .collect::<Result<Vec<_>, _>>()?;
        let nominal = Rppd::from_kit(&models, "typ")?;
        let variation = mismatch::read_variation(&models.join("resistors_mod_mismatch.lib"))?;
        let mut stems = Vec::new();
        for point in sweep_grid() {
            if only.is_some_and(|o| !o.contains(&point.stem().as_str())) {
                continue;
            }
            let cell = pair::tg(Kit::IhpSg13g2, point.width, point.length, point.fingers)?;
            stems.push((point.stem(), area_um2(cell.drawing.bbox())));
        }
        if let Some(unknown) =
            only.and_then(|o| o.iter().find(|s| !stems.iter().any(|(stem, _)| stem == *s)))
        {
            return Err(Error::Model(format!(
                "switch {unknown} is not in the sweep grid"
            )));
        }
        stems.sort_by(|a, b| a.1.total_cmp(&b.1).then(a.0.cmp(&b.0)));
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        let stem_names: Vec<&str> = stems.iter().map(|s| s.0.as_str()).collect();
        let sweep = Sweep::read(sweep, &names, &stem_names)?;
        Ok(Context {
            corners,
            rppd,
            nominal,
            vrefl,
            limits,
            variation,
            sweep,
            stems,
            ramps: None,
        })
    }

    /// Adds the ramp terms of every corner from `dir/CORNER.txt`; a corner without its table stops it.
    pub fn with_ramps(mut self, dir: &Path) -> Result<Context, Error> {
        let ramps = self
            .corners
            .iter()
            .map(|c| Ramp::read(dir, &c.name))
            .collect::<Result<Vec<_>, _>>()?;
        if let Some(other) = ramps
            .iter()
            .find(|r| (&r.netlist, r.coarse_nm) != (&ramps[0].netlist, ramps[0].coarse_nm))
        {
            return Err(Error::Model(format!(
                "the ramp terms of {} and {} come from different netlists",
                ramps[0].corner, other.corner
            )));
        }
        self.ramps = Some(ramps);
        Ok(self)
    }

    /// Length of the coarse unit whose netlist gave the ramp terms, nm.
    pub fn ramp_coarse_nm(&self) -> Option<i32> {
        self.ramps.as_ref().and_then(|r| r.first()).map(|r| r.coarse_nm)
    }

    pub(crate) fn table(&self, corner: usize, stem: &str) -> &SwitchTable {
        self.sweep
            .get(&self.corners[corner].name, stem)
            .expect("every stem was read at every corner")
    }

    /// A unit's resistance at the typical corner and 27 C.
    pub fn nominal_ohms(&self, unit: Unit) -> Ohms {
        self.nominal
            .resistance(unit.width_nm, unit.length_nm, NOMINAL_TEMP)
    }

    /// Drawn area of a grid switch, um2; a stem the context did not read is refused.
    pub fn stem_area(&self, stem: &str) -> Result<f64, Error> {
        self.stems
            .iter()
            .find(|s| s.0 == stem)
            .map(|s| s.1)
            .ok_or_else(|| Error::Model(format!("switch {stem} is not among the swept sizes")))
    }
}

fn area_um2(bbox: Option<Rect>) -> f64 {
    bbox.map(|r| r.area() as f64 * 1e-6).unwrap_or(0.0)
}

/// A point of the search: strings and switches by stem.
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub rc_unit: Unit,
    pub rf_unit: Unit,
    pub rle_unit: Option<Unit>, // none for metal links of END_LINK_OHMS
    pub bottom: Vec<String>,
    pub top: Vec<String>,
    pub select: String,
    pub style: Select,
}

impl Candidate {
    pub fn instance<'a>(&self, context: &'a Context, corner: usize, vrefl: f64) -> Instance<'a> {
        let c = &context.corners[corner];
        let rppd = &context.rppd[corner];
        let unit = |u: Unit| rppd.resistance(u.width_nm, u.length_nm, c.temp);
        Instance {
            r_c: unit(self.rc_unit) * 2.0,
            r_f: unit(self.rf_unit),
            r_le: self.rle_unit.map_or(Ohms(END_LINK_OHMS), unit),
            vref: Volts(c.vref()),
            vrefl: Volts(vrefl),
            bottom: self
                .bottom
                .iter()
                .map(|s| context.table(corner, s))
                .collect(),
            top: self.top.iter().map(|s| context.table(corner, s)).collect(),
            select: context.table(corner, &self.select),
            style: self.style,
        }
    }

    /// The point of a design file, with its switches by stem.
    pub fn from_design(design: &Design) -> Result<Candidate, Error> {
        Ok(Candidate {
            rc_unit: design.rc_unit,
            rf_unit: design.rf_unit,
            rle_unit: design.rle_unit,
            bottom: design.bottom.clone(),
            top: design.top.clone(),
            select: design.select.clone(),
            style: design.select_style()?,
        })
    }

    pub fn strings(&self) -> Strings {
        Strings {
            coarse: self.rc_unit,
            fine: self.rf_unit,
            end: self.rle_unit,
        }
    }

    /// Sum of the drawn cell areas: strings, coarse switches and the select, um2.
    pub fn cell_area(&self, context: &Context) -> Result<f64, Error> {
        let unit = |name: &str, u: Unit| -> Result<f64, Error> {
            let cell = cell_resistor::rppd_unit(Kit::IhpSg13g2, name, u.width_nm, u.length_nm)?;
            Ok(area_um2(cell.drawing.bbox()))
        };
        let rc = unit("rc", self.rc_unit)?;
        let rf = unit("rf", self.rf_unit)?;
        let rle = match self.rle_unit {
            Some(u) => unit("rle", u)?,
            None => 0.0,
        };
        let mut switches = 0.0;
        for stem in self.bottom.iter().chain(&self.top) {
            switches += context.stem_area(stem)?;
        }
        let selects = match self.style {
            Select::Tree => 2 * (TAPS - 1),
            Select::Decoded => TAPS,
        };
        Ok(2.0 * SEGMENTS as f64 * rc
            + (TAPS - 1) as f64 * rf
            + 2.0 * rle
            + switches
            + selects as f64 * context.stem_area(&self.select)?)
    }
}

/// The default sweep folder.
pub fn default_sweep() -> PathBuf {
    PathBuf::from("build/ron")
}
