use std::fmt::Write as _;
use std::path::Path;

use super::limits::{Check, Sense, checks};
use super::search::Outcome;
use super::{Context, Design, Supply, Unit};
use crate::cells::mos::micron_name;
use crate::model::impedance::Select;

impl Outcome {
    pub fn design(&self, context: &Context, sweep: &Path) -> Design {
        let nominal = |u: Unit| context.nominal_ohms(u).value();
        let c = &self.candidate;
        let round = |x: f64| (x * 10.0).round() / 10.0;
        Design {
            sweep: sweep.display().to_string(),
            r_c_ohm: round(2.0 * nominal(c.rc_unit)),
            r_f_ohm: round(nominal(c.rf_unit)),
            r_le_ohm: c.rle_unit.map_or(0.0, |u| round(nominal(u))),
            rc_unit: c.rc_unit,
            rf_unit: c.rf_unit,
            rle_unit: c.rle_unit,
            bottom: c.bottom.clone(),
            top: c.top.clone(),
            select: c.select.clone(),
            style: match c.style {
                Select::Tree => "tree".into(),
                Select::Decoded => "decoded".into(),
            },
            cell_area_um2: round(self.area),
        }
    }

    /// Each predicted figure at each corner with its bound and margin.
    pub fn report(&self, context: &Context) -> String {
        let mut out = String::new();
        let c = &self.candidate;
        let ohms = |u: Unit| context.nominal_ohms(u).value();
        let end = match c.rle_unit {
            Some(u) => format!(
                "R_LE {:.1} ohm ({} x {} um)",
                ohms(u),
                micron_name(u.width_nm),
                micron_name(u.length_nm)
            ),
            None => "no R_LE (metal links)".to_string(),
        };
        writeln!(
            out,
            "R_C {:.1} ohm, R_F {:.1} ohm ({} x {} um), {end}, select {} {:?}, cell area {:.0} um2",
            2.0 * ohms(c.rc_unit),
            ohms(c.rf_unit),
            micron_name(c.rf_unit.width_nm),
            micron_name(c.rf_unit.length_nm),
            c.select,
            c.style,
            self.area
        )
        .unwrap();
        writeln!(out, "bottom bus, nodes 0..15: {}", c.bottom.join(" ")).unwrap();
        writeln!(out, "top bus, nodes 1..16:    {}", c.top.join(" ")).unwrap();
        let vrefl: Vec<String> = context.vrefl.iter().map(|v| format!("{v:.3}")).collect();
        writeln!(out, "VREFL points, V: {}", vrefl.join(" ")).unwrap();
        writeln!(
            out,
            "{:<11} {:<10} {:>6} {:>10} {:>10} {:>10} {:>8}",
            "corner", "row", "VREFL", "predicted", "bound", "limit", "margin"
        )
        .unwrap();
        // the least margin of each row at each corner, over the VREFL points
        for corner in &context.corners {
            let mut rows: Vec<Check> = Vec::new();
            for check in self
                .figures
                .iter()
                .filter(|f| f.corner == corner.name)
                .flat_map(|f| checks(f, &context.limits))
            {
                match rows.iter_mut().find(|r| r.row == check.row) {
                    Some(r) if check.margin() < r.margin() => *r = check,
                    Some(_) => {}
                    None => rows.push(check),
                }
            }
            for check in rows {
                writeln!(
                    out,
                    "{:<11} {:<10} {:>6.3} {:>10.4} {:>10.4} {:>10.4} {:>7.1}%{}{}",
                    check.corner,
                    check.row,
                    check.vrefl,
                    check.value,
                    check.bound,
                    check.limit,
                    100.0 * check.margin(),
                    if check.sense == Sense::AtLeast {
                        "  (at least)"
                    } else {
                        ""
                    },
                    if check.passes() { "" } else { "  FAILS" }
                )
                .unwrap();
            }
            for f in self.figures.iter().filter(|f| f.corner == corner.name) {
                writeln!(
                    out,
                    "{:<11} at VREFL {:.3} V: leakage part of INL {:+.4} LSB and of DNL {:+.4} LSB; worst DNL at code {}, carry at node {}, INL at code {}",
                    f.corner, f.vrefl, f.leakage_inl, f.leakage_dnl, f.dnl_code, f.carry_node, f.inl_code
                )
                .unwrap();
                let ramp = match f.iref_ramp {
                    Some((supply, code, term)) => format!(
                        ", {:.1} uA with the {} ramp at code {code} (+{term:.1} uA)",
                        f.iref_ua,
                        match supply {
                            Supply::Vdd => "VDD",
                            Supply::Vref => "VREF",
                        }
                    ),
                    None => String::new(),
                };
                writeln!(
                    out,
                    "{:<11} at VREFL {:.3} V: VREF current of the strings {:.1} uA{ramp}",
                    f.corner, f.vrefl, f.iref_strings_ua
                )
                .unwrap();
                if let Some(d) = &f.dynamic {
                    writeln!(
                        out,
                        "{:<11} at VREFL {:.3} V: noise at code {}; Rout {:.0} ohm at code {} (Eq. 18/19 {:.0} ohm); slowest step {} to {}",
                        f.corner, f.vrefl, d.noise_code, d.rout_ohm, d.rout_code, d.rout_eq_ohm, d.settle_step.0, d.settle_step.1
                    )
                    .unwrap();
                }
            }
        }
        let binding = self
            .figures
            .iter()
            .flat_map(|f| checks(f, &context.limits))
            .filter(|c| c.row != "monotonic")
            .min_by(|a, b| a.margin().total_cmp(&b.margin()));
        if !self.tried.is_empty() {
            writeln!(out, "search over the coarse unit and the fine resistor:").unwrap();
            for line in &self.tried {
                writeln!(out, "  {line}").unwrap();
            }
        }
        if let Some(b) = binding {
            writeln!(
                out,
                "binding: {} at {}, VREFL {:.3} V ({:.1}% of the limit left)",
                b.row,
                b.corner,
                b.vrefl,
                100.0 * b.margin()
            )
            .unwrap();
        }
        out
    }
}
