//! `bohtap predict` on tests/cases/design/w8_l300.toml, whose only switch size is in the
//! ron_dr8 sweep fixture at every corner, against hand calculations at tt.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use bohtap::design::{Design, END_LINK_OHMS};
use bohtap::model::units::{Microns, Volts};
use bohtap::size::{self, Context};

const BOLTZMANN: f64 = 1.380649e-23;
const CLOSE: f64 = 1e-9; // relative, for figures that are exact up to rounding

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn limits() -> PathBuf {
    root().join("signoff/dac8.limits.toml")
}

fn sweep() -> PathBuf {
    root().join("tests/cases/ron_dr8")
}

fn design_path(name: &str) -> PathBuf {
    root().join("tests/cases/design").join(name)
}

fn design() -> Design {
    Design::read(&design_path("w8_l300.toml")).unwrap()
}

fn context(design: &Design) -> Context {
    Context::for_design(&limits(), &sweep(), design).unwrap()
}

fn tt(context: &Context) -> usize {
    context.corners.iter().position(|c| c.name == "tt").unwrap()
}

fn bohtap_predict(design: &Path, sweep: &Path, corner: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("predict")
        .arg("--design")
        .arg(design)
        .arg("--sweep")
        .arg(sweep)
        .arg("--limits")
        .arg(limits())
        .args(["--corner", corner])
        .output()
        .unwrap()
}

/// The printed lines as name and value; every line must read as one.
fn printed(run: &Output) -> Vec<(String, f64)> {
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    String::from_utf8_lossy(&run.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line
                .split_once(" = ")
                .unwrap_or_else(|| panic!("not a figure: {line}"));
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures
        .iter()
        .find(|(n, _)| n == name)
        .unwrap_or_else(|| panic!("no {name} in {figures:?}"))
        .1
}

fn expected_names() -> Vec<String> {
    let mut names: Vec<String> = [0, 64, 128, 136, 200, 255]
        .iter()
        .map(|c| format!("rout_ohm_{c}"))
        .collect();
    names.push("rout_eq_ohm_136".into());
    names.extend((1..16).map(|k| format!("carry_dnl_lsb_{k}")));
    names.push("inl_sigma_lsb".into());
    for suffix in ["100k", "1k"] {
        for code in [128, 136] {
            names.push(format!("noise_nv_{code}_{suffix}"));
        }
    }
    names.push("settle_ns_0_136".into());
    names
}

#[test]
fn prints_every_figure_once_in_order() {
    let figures = printed(&bohtap_predict(
        &design_path("w8_l300.toml"),
        &sweep(),
        "tt",
    ));
    let names: Vec<String> = figures.iter().map(|(n, _)| n.clone()).collect();
    assert_eq!(names, expected_names());
    assert!(figures.iter().all(|(_, v)| v.is_finite()), "{figures:?}");
}

#[test]
fn thermal_noise_is_4ktr_of_the_printed_rout() {
    // tt is at 27 C: sqrt(4 k 300.15 K R) in nV/rtHz
    let figures = printed(&bohtap_predict(
        &design_path("w8_l300.toml"),
        &sweep(),
        "tt",
    ));
    for code in [128, 136] {
        let rout = figure(&figures, &format!("rout_ohm_{code}"));
        let hand = (4.0 * BOLTZMANN * 300.15 * rout).sqrt() * 1e9;
        let got = figure(&figures, &format!("noise_nv_{code}_100k"));
        assert!(
            (got / hand - 1.0).abs() < CLOSE,
            "{code}: {got} against {hand}"
        );
        let with_flicker = figure(&figures, &format!("noise_nv_{code}_1k"));
        assert!(with_flicker > got, "{code}: {with_flicker} against {got}");
    }
}

/// R_C, R_F and R_LE of the design at tt (27 C, res_typ), from the kit's rppd figures.
fn strings_at_tt(design: &Design, context: &Context) -> (f64, f64, f64) {
    let rppd = &context.rppd[tt(context)];
    let unit = |u: size::Unit| rppd.resistance(u.width_nm, u.length_nm, 27.0).value();
    (
        2.0 * unit(design.rc_unit),
        unit(design.rf_unit),
        design.rle_unit.map_or(END_LINK_OHMS, unit),
    )
}

/// Eq. 13 with R_on the mean of the two switches: (R_C + R_on,top + R_on,bottom + 2 R_LE) / R_F - 1.
fn carry_by_hand(design: &Design, context: &Context, node: usize) -> f64 {
    let (r_c, r_f, r_le) = strings_at_tt(design, context);
    let corner = &context.corners[tt(context)];
    let v = Volts(corner.vref() * node as f64 / 16.0);
    let ron = |stem: &str| context.sweep.get("tt", stem).unwrap().ron_at(v).value();
    (r_c + ron(&design.top[node - 1]) + ron(&design.bottom[node]) + 2.0 * r_le) / r_f - 1.0
}

#[test]
fn carries_follow_eq13_by_hand() {
    let design = design();
    let context = context(&design);
    let figures = size::predictions(&design, &context, "tt").unwrap();
    for node in 1..16 {
        let hand = carry_by_hand(&design, &context, node);
        let got = figure(&figures, &format!("carry_dnl_lsb_{node}"));
        assert!(
            (got - hand).abs() < 1e-12,
            "node {node}: {got} against {hand}"
        );
    }
}

#[test]
fn links_in_place_of_r_le_by_hand() {
    // With 1 mOhm links the carry is (R_C + 2 R_on) / R_F - 1, about -0.5 LSB here, and the
    // output resistance at code 0 falls by about R_LE in parallel with the rest of the string.
    let design = design();
    let mut links = design.clone();
    links.r_le_ohm = 0.0;
    links.rle_unit = None;
    let context = context(&design);
    let with_ends = size::predictions(&design, &context, "tt").unwrap();
    let figures = size::predictions(&links, &context, "tt").unwrap();
    for node in 1..16 {
        let hand = carry_by_hand(&links, &context, node);
        let got = figure(&figures, &format!("carry_dnl_lsb_{node}"));
        assert!(
            (got - hand).abs() < 1e-12,
            "node {node}: {got} against {hand}"
        );
        assert!((-0.8..-0.3).contains(&got), "node {node}: {got}");
    }
    assert!(figure(&figures, "rout_ohm_0") < figure(&with_ends, "rout_ohm_0") - 300.0);
    assert_eq!(
        figure(&figures, "inl_sigma_lsb"),
        figure(&with_ends, "inl_sigma_lsb")
    );
}

#[test]
fn inl_sigma_is_32_sigma_of_a_segment_by_hand() {
    // Mid-scale sigma 2^N / (2 sqrt 16) = 32 times the coarse segment's relative sigma, and
    // 2^N / (2 sqrt 16 * 16) = 2 times the fine unit's
    let design = design();
    let context = context(&design);
    let sigma = |u: size::Unit| {
        context.variation.unit_sigma(
            Microns(u.width_nm as f64 / 1000.0),
            Microns(u.length_nm as f64 / 1000.0),
        )
    };
    let segment = sigma(design.rc_unit) / 2f64.sqrt();
    let hand = 32.0 * segment + 2.0 * sigma(design.rf_unit);
    let figures = size::predictions(&design, &context, "tt").unwrap();
    let got = figure(&figures, "inl_sigma_lsb");
    assert!((got / hand - 1.0).abs() < CLOSE, "{got} against {hand}");
}

#[test]
fn eq18_at_136_by_hand() {
    // Eq. 17 is 4 (R_C + R_F); the decoded select adds one Ron, taken near the tap's 0.6375 V
    let design = design();
    let context = context(&design);
    let (r_c, r_f, _) = strings_at_tt(&design, &context);
    let select = context.sweep.get("tt", &design.select).unwrap();
    let hand = 4.0 * (r_c + r_f) + select.ron_at(Volts(1.2 * 136.0 / 256.0)).value();
    let figures = size::predictions(&design, &context, "tt").unwrap();
    let got = figure(&figures, "rout_eq_ohm_136");
    assert!((got / hand - 1.0).abs() < 1e-3, "{got} against {hand}");
    // the network form at 136 lies a few percent under the maximum of Eq. 17
    let network = figure(&figures, "rout_ohm_136");
    assert!(
        network < got && network > 0.9 * got,
        "{network} against {got}"
    );
}

#[test]
fn corners_give_their_own_figures() {
    let design = design();
    let context = context(&design);
    let at = |corner: &str| size::predictions(&design, &context, corner).unwrap();
    let (typical, hot) = (at("tt"), at("ss_hot"));
    for name in ["rout_ohm_136", "noise_nv_136_100k", "settle_ns_0_136"] {
        assert!(
            figure(&hot, name) > figure(&typical, name),
            "{name}: ss_hot {} against tt {}",
            figure(&hot, name),
            figure(&typical, name)
        );
    }
}

#[test]
fn refusals() {
    let design = design();
    let context = context(&design);
    let message = size::predictions(&design, &context, "tt_warm")
        .unwrap_err()
        .to_string();
    assert!(message.contains("no corner tt_warm"), "{message}");

    // (design, sweep, corner, a word of the message)
    let cases = [
        ("w8_l300.toml", sweep(), "tt_warm", "tt_warm"),
        (
            "w8_l300.toml",
            root().join("tests/cases/ron"),
            "tt",
            "no sweep for corner tt",
        ),
        (
            "w8_l300.toml",
            root().join("tests/cases/missing"),
            "tt",
            "missing",
        ),
        ("good.toml", sweep(), "tt", "w2_l130"),
        ("garbled.toml", sweep(), "tt", "garbled.toml"),
        ("missing.toml", sweep(), "tt", "missing.toml"),
        ("no_rle_unit.toml", sweep(), "tt", "rle_unit"),
    ];
    for (file, sweep, corner, word) in cases {
        let run = bohtap_predict(&design_path(file), &sweep, corner);
        let message = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success(), "{file} {corner} was accepted");
        assert!(message.contains(word), "{file} {corner}: {message}");
        assert!(run.stdout.is_empty(), "{file} {corner}: printed figures");
    }
}
