use super::figures::{Figures, dynamic_figures, static_figures};
use super::limits::{Check, checks};
use super::{
    COARSE_WIDTH, Candidate, Context, FINE_CHOICES, FINE_WIDTH, MAX_UPSIZES, Unit,
    dynamic_points,
};
use crate::model::units::Amps;
use crate::Error;
use crate::model::carry;
use crate::model::impedance::Select;
use crate::model::units::{Ohms, Volts};
use crate::model::{SEGMENTS, TAPS};

/// Result of sizing one fine-resistor choice.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub candidate: Candidate,
    pub figures: Vec<Figures>,
    pub failing: Vec<Check>,
    pub area: f64,
    pub r_le_fit: f64,      // ohm, before it is drawn as a unit
    pub tried: Vec<String>, // one line for each fine resistor of the search
}

/// Fits R_LE by the minimax of Eq. 13 over all carries and corners, and draws it as a unit,
/// no shorter than the shortest rppd. Returns the fitted value.
fn fit_end(candidate: &mut Candidate, context: &Context) -> Result<Ohms, Error> {
    let r_f_nominal = context.nominal_ohms(candidate.rf_unit);
    let mut carries = Vec::new();
    for corner in 0..context.corners.len() {
        for &vrefl in &context.vrefl {
            let dac = candidate.instance(context, corner, vrefl);
            for k in 1..SEGMENTS {
                carries.push(carry::at_node(&dac, k, r_f_nominal)?);
            }
        }
    }
    let (r_le, _, _) = carry::fit_end_resistor(&carries)?;
    let length = context
        .nominal
        .length_for(FINE_WIDTH, r_le)
        .max(crate::tech::rules::RPPD_SAL_LENGTH);
    candidate.rle_unit = Some(Unit {
        width_nm: FINE_WIDTH,
        length_nm: length,
    });
    Ok(r_le)
}

/// The next larger switch with a lower on-resistance at `v` at `corner`, least area first.
fn upsize(context: &Context, corner: usize, stem: &str, v: Volts) -> Result<Option<String>, Error> {
    let now = context.table(corner, stem).ron_at(v);
    let area = context.stem_area(stem)?;
    Ok(context
        .stems
        .iter()
        .filter(|(s, a)| *a > area && context.table(corner, s).ron_at(v) < now * 0.8)
        .map(|(s, _)| s.clone())
        .next())
}

/// Static figures at every corner and VREFL point, one thread a corner; the order does not
/// depend on the threads.
fn static_all(candidate: &Candidate, context: &Context) -> Result<Vec<Figures>, Error> {
    let per_corner: Vec<Result<Vec<Figures>, Error>> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..context.corners.len())
            .map(|corner| {
                scope.spawn(move || {
                    context
                        .vrefl
                        .iter()
                        .map(|&vrefl| static_figures(candidate, context, corner, vrefl))
                        .collect()
                })
            })
            .collect();
        workers
            .into_iter()
            .map(|w| w.join().expect("a static worker panicked"))
            .collect()
    });
    let mut all = Vec::new();
    for corner in per_corner {
        all.extend(corner?);
    }
    Ok(all)
}

/// Noise and settling at the first, middle and last VREFL point of every corner, one thread each.
fn dynamic_all(
    candidate: &Candidate,
    context: &Context,
    figures: &mut [Figures],
) -> Result<(), Error> {
    let chosen = dynamic_points(&context.vrefl);
    let results: Vec<Result<(), Error>> = std::thread::scope(|scope| {
        let workers: Vec<_> = figures
            .iter_mut()
            .filter(|f| {
                chosen
                    .iter()
                    .any(|&i| (context.vrefl[i] - f.vrefl).abs() < 1e-12)
            })
            .map(|f| scope.spawn(move || dynamic_figures(candidate, context, f)))
            .collect();
        workers
            .into_iter()
            .map(|w| w.join().expect("a dynamic worker panicked"))
            .collect()
    });
    results.into_iter().collect()
}

fn failing_of(figures: &[Figures], context: &Context) -> Vec<Check> {
    figures
        .iter()
        .flat_map(|f| checks(f, &context.limits))
        .filter(|c| !c.passes())
        .collect()
}

/// Sizes the coarse switches for one coarse unit and fine resistor with the least select, then
/// picks the least select path, in each style, that keeps the static figures and settles.
pub fn size_for(
    context: &Context,
    rc_unit: Unit,
    r_f: f64,
    smallest: &str,
) -> Result<Outcome, Error> {
    if context.ramps.is_none() {
        return Err(Error::Model(
            "the sizer needs the ramp terms of the VREF current (make ramp)".into(),
        ));
    }
    let rf_unit = Unit {
        width_nm: FINE_WIDTH,
        length_nm: context.nominal.length_for(FINE_WIDTH, Ohms(r_f)),
    };
    let mut candidate = Candidate {
        rc_unit,
        rf_unit,
        rle_unit: Some(rf_unit),
        bottom: vec![smallest.to_string(); SEGMENTS],
        top: vec![smallest.to_string(); SEGMENTS],
        select: smallest.to_string(),
        style: Select::Tree,
    };

    // COARSE SWITCHES
    let mut upsizes = 0;
    let mut r_le_fit;
    loop {
        r_le_fit = fit_end(&mut candidate, context)?;
        let figures = static_all(&candidate, context)?;
        let fails = failing_of(&figures, context);
        let mut linear: Vec<&Check> = fails
            .iter()
            .filter(|c| ["carry_dnl", "dnl", "inl", "inl_mc"].contains(&c.row))
            .collect();
        if linear.is_empty() || upsizes == MAX_UPSIZES {
            break;
        }
        linear.sort_by(|a, b| b.excess().total_cmp(&a.excess()));

        // widen, at the worst miss that still has a larger switch to take, the closed switches of
        // highest Ron: both switches of a carry's node, or for an INL miss the two of the worst
        // code's segment and the two end switches, which anchor the endpoint fit
        let mut changed = false;
        for fail in linear {
            let f = figures
                .iter()
                .find(|f| f.corner == fail.corner && f.vrefl == fail.vrefl)
                .expect("every check comes from a figure");
            let corner = f.corner_index;
            let high = context.corners[corner].vref();
            let at =
                |node: usize| Volts(f.vrefl + (high - f.vrefl) * node as f64 / SEGMENTS as f64);
            let carry = |node: usize| vec![(Bus::Top, node - 1, node), (Bus::Bottom, node, node)];
            // (bus, index in that bus's list, node)
            let switches: Vec<(Bus, usize, usize)> = match fail.row {
                "carry_dnl" => carry(f.carry_node),
                "dnl" => match (f.dnl_code + 1) / TAPS {
                    node if (1..SEGMENTS).contains(&node) => carry(node),
                    _ => continue,
                },
                _ => {
                    let k = f.inl_code / TAPS;
                    let mut all = vec![(Bus::Bottom, k, k), (Bus::Top, k, k + 1)];
                    for end in [(Bus::Bottom, 0, 0), (Bus::Top, SEGMENTS - 1, SEGMENTS)] {
                        if !all.contains(&end) {
                            all.push(end);
                        }
                    }
                    all
                }
            };
            let ron = |candidate: &Candidate, (bus, index, node): (Bus, usize, usize)| {
                context
                    .table(corner, &candidate.bus(bus)[index])
                    .ron_at(at(node))
            };
            let worst = switches
                .iter()
                .map(|&switch| ron(&candidate, switch))
                .fold(Ohms(0.0), Ohms::max);
            for switch in switches {
                if ron(&candidate, switch) < worst * 0.8 {
                    continue;
                }
                let (bus, index, node) = switch;
                if let Some(bigger) = upsize(context, corner, &candidate.bus(bus)[index], at(node))?
                {
                    candidate.bus_mut(bus)[index] = bigger;
                    changed = true;
                }
            }
            if changed {
                break;
            }
        }
        if !changed {
            break;
        }
        upsizes += 1;
    }

    // SELECT PATH
    // The open select switches leak into the output bus, so the static figures are solved
    // again for each select. Within one channel length a wider select only leaks more, so
    // a length stops at its first static miss. Across lengths the longer channel has both
    // less dead-zone Ron and less leakage near VREFH in this kit, so every length is tried.
    let mut best: Option<Outcome> = None;
    let mut lengths: Vec<&str> = context.stems.iter().map(|(s, _)| length_of(s)).collect();
    lengths.sort_unstable();
    lengths.dedup();
    for style in [Select::Tree, Select::Decoded] {
        for length in &lengths {
            for (stem, _) in context
                .stems
                .iter()
                .filter(|(s, _)| length_of(s) == *length)
            {
                let mut trial = candidate.clone();
                trial.style = style;
                trial.select = stem.clone();
                let mut figures = static_all(&trial, context)?;
                let static_miss = !failing_of(&figures, context).is_empty();
                if !static_miss {
                    dynamic_all(&trial, context, &mut figures)?;
                }
                let failing = failing_of(&figures, context);
                let area = trial.cell_area(context)?;
                let outcome = Outcome {
                    candidate: trial,
                    figures,
                    failing,
                    area,
                    r_le_fit: r_le_fit.value(),
                    tried: Vec::new(),
                };
                let passes = outcome.failing.is_empty();
                if better(&outcome, best.as_ref()) {
                    best = Some(outcome);
                }
                if passes || static_miss {
                    break;
                }
            }
        }
    }
    best.ok_or_else(|| Error::Model("no select size".into()))
}

impl Outcome {
    /// One line: the fine resistor, the fitted and drawn R_LE, the area and the worst miss.
    pub fn summary(&self, context: &Context) -> String {
        let c = &self.candidate;
        let drawn = c.rle_unit.map_or(0.0, |u| context.nominal_ohms(u).value());
        let shortest = context
            .nominal_ohms(Unit {
                width_nm: FINE_WIDTH,
                length_nm: crate::tech::rules::RPPD_SAL_LENGTH,
            })
            .value();
        let mut line = format!(
            "R_C {:.0} ohm, R_F {:.0} ohm: R_LE fit {:.0} ohm, drawn {:.0} ohm",
            2.0 * context.nominal_ohms(c.rc_unit).value(),
            context.nominal_ohms(c.rf_unit).value(),
            self.r_le_fit,
            drawn
        );
        if self.r_le_fit < shortest {
            line.push_str(&format!(" (under the shortest unit, {shortest:.0} ohm)"));
        }
        line.push_str(&format!(
            ", {} {}, area {:.0} um2, ",
            c.select,
            format!("{:?}", c.style).to_lowercase(),
            self.area
        ));
        match self
            .failing
            .iter()
            .max_by(|a, b| a.excess().total_cmp(&b.excess()))
        {
            None => line.push_str("meets every margin"),
            Some(worst) => line.push_str(&format!(
                "{} misses, worst {} at {} ({:.4} against {:.4})",
                self.failing.len(),
                worst.row,
                worst.corner,
                worst.value,
                worst.bound
            )),
        }
        line
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Bus {
    Bottom,
    Top,
}

impl Candidate {
    fn bus(&self, bus: Bus) -> &[String] {
        match bus {
            Bus::Bottom => &self.bottom,
            Bus::Top => &self.top,
        }
    }

    fn bus_mut(&mut self, bus: Bus) -> &mut Vec<String> {
        match bus {
            Bus::Bottom => &mut self.bottom,
            Bus::Top => &mut self.top,
        }
    }
}

/// Channel length part of a grid stem, as "l130" of "w8_l130".
fn length_of(stem: &str) -> &str {
    stem.rsplit_once('_').map_or(stem, |(_, length)| length)
}

/// Passing before failing, then least area; among failing, the smallest worst excess.
/// A point whose noise and settling were not solved ranks behind one whose were.
pub fn better(new: &Outcome, old: Option<&Outcome>) -> bool {
    let Some(old) = old else { return true };
    let excess = |o: &Outcome| o.failing.iter().map(Check::excess).fold(0.0, f64::max);
    let solved = |o: &Outcome| o.figures.iter().any(|f| f.dynamic.is_some());
    match (new.failing.is_empty(), old.failing.is_empty()) {
        (true, false) => true,
        (false, true) => false,
        (true, true) => new.area < old.area,
        (false, false) => match (solved(new), solved(old)) {
            (true, false) => true,
            (false, true) => false,
            _ => excess(new) < excess(old),
        },
    }
}

/// Least VREF current that any switch choice can draw at `corner` with the coarse unit `unit` at
/// the lowest VREFL point: the coarse string alone, plus the largest ramp term. The check holds
/// every VREFL point, so a unit whose floor misses the bound cannot pass.
pub fn iref_floor(context: &Context, unit: Unit, corner: usize) -> Result<Amps, Error> {
    let c = &context.corners[corner];
    let ramps = context.ramps.as_ref().ok_or_else(|| {
        Error::Model("the sizer needs the ramp terms of the VREF current (make ramp)".into())
    })?;
    let low = context.vrefl.iter().cloned().fold(f64::INFINITY, f64::min);
    let string = context.rppd[corner].resistance(unit.width_nm, unit.length_nm, c.temp) * 2.0
        * SEGMENTS as f64;
    let term = ramps[corner]
        .terms
        .iter()
        .map(|t| t.ua())
        .fold(0.0, f64::max);
    Ok(Amps((c.vref() - low) / string.value() + term * 1e-6))
}

/// The search over the coarse unit's `lengths` (nm, shortest first) and the fine resistor. A
/// length shorter than the coarse unit of the netlist that gave the ramp terms is not sized,
/// because the terms were not measured there, and neither is a length whose coarse string
/// alone, with the ramp terms, draws more than the VREF current's bound at some corner. The
/// search stops at the first length where a point meets every margin and takes the least area
/// there; else it returns the nearest miss of all.
pub fn search(context: &Context, lengths: &[i32]) -> Result<Outcome, Error> {
    let smallest = context
        .stems
        .first()
        .ok_or_else(|| Error::Model("no switch size to start from".into()))?
        .0
        .clone();
    let bound = context.limits.iref_ua * (1.0 - super::IREF_MARGIN);
    let measured = context.ramp_coarse_nm().ok_or_else(|| {
        Error::Model("the sizer needs the ramp terms of the VREF current (make ramp)".into())
    })?;
    let mut best: Option<Outcome> = None;
    let mut tried = Vec::new();
    if lengths.is_empty() {
        return Err(Error::Model("no coarse unit length to try".into()));
    }
    if lengths.windows(2).any(|w| w[1] <= w[0]) {
        return Err(Error::Model(format!(
            "coarse unit lengths {lengths:?} do not rise"
        )));
    }
    for &length in lengths {
        let rc_unit = Unit {
            width_nm: COARSE_WIDTH,
            length_nm: length,
        };
        if length < measured {
            tried.push(format!(
                "R_C {:.0} ohm ({} nm): not sized, shorter than the {} nm unit of the netlist that gave the ramp terms",
                2.0 * context.nominal_ohms(rc_unit).value(),
                length,
                measured
            ));
            continue;
        }
        let mut floor: (f64, &str) = (0.0, "");
        for corner in 0..context.corners.len() {
            let ua = iref_floor(context, rc_unit, corner)?.value() * 1e6;
            if ua > floor.0 {
                floor = (ua, &context.corners[corner].name);
            }
        }
        if floor.0 > bound {
            tried.push(format!(
                "R_C {:.0} ohm ({} nm): not sized, the coarse string and the ramp terms draw at least {:.1} uA at {} against {:.1} uA",
                2.0 * context.nominal_ohms(rc_unit).value(),
                length,
                floor.0,
                floor.1,
                bound
            ));
            continue;
        }
        for r_f in FINE_CHOICES {
            let outcome = size_for(context, rc_unit, r_f, &smallest)?;
            tried.push(outcome.summary(context));
            if better(&outcome, best.as_ref()) {
                best = Some(outcome);
            }
        }
        if best.as_ref().is_some_and(|b| b.failing.is_empty()) {
            break;
        }
    }
    let Some(mut best) = best else {
        return Err(Error::Model(format!(
            "no coarse unit was sized: {}",
            tried.join("; ")
        )));
    };
    best.tried = tried;
    Ok(best)
}
