use std::path::{Path, PathBuf};
use std::process::Command;

use bohtap::Error;
use bohtap::model::SEGMENTS;
use bohtap::model::impedance::Select;
use bohtap::model::units::{Ohms, Volts};
use bohtap::size::{self, Candidate, Check, Context, Design, Outcome, Sense, Unit, checks};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

const FIXTURE_STEMS: [&str; 3] = ["w2_l130", "w8_l130", "w32_l300"];

fn fixture(limits: &str) -> Context {
    Context::load(
        &root().join("tests/cases/limits").join(limits),
        &root().join("tests/cases/ron"),
        Some(&FIXTURE_STEMS),
    )
    .unwrap()
    .with_ramps(&root().join("tests/cases/ramp"))
    .unwrap()
}

/// The design review's example: 32/64 um at L = 0.3 um on nodes 5 to 11, 8/16 um at L = 0.3 um
/// elsewhere, R_F = 6 kohm and R_LE from the mean Ron over every carry and corner.
fn review_example(context: &Context) -> Candidate {
    let stem = |node: usize| {
        if (5..=11).contains(&node) {
            "w32_l300"
        } else {
            "w8_l300"
        }
        .to_string()
    };
    let rppd = &context.nominal;
    let rf_unit = Unit {
        width_nm: 500,
        length_nm: rppd.length_for(500, Ohms(6000.0)),
    };
    let mut candidate = Candidate {
        rc_unit: Unit {
            width_nm: 4000,
            length_nm: 5500,
        },
        rf_unit,
        rle_unit: Some(rf_unit),
        bottom: (0..SEGMENTS).map(stem).collect(),
        top: (1..=SEGMENTS).map(stem).collect(),
        select: "w8_l300".into(),
        style: Select::Tree,
    };
    let mut rons = Vec::new();
    for c in &context.corners {
        for k in 1..SEGMENTS {
            let v = Volts(c.vref() * k as f64 / SEGMENTS as f64);
            let top = context
                .sweep
                .get(&c.name, &candidate.top[k - 1])
                .unwrap()
                .ron_at(v);
            let bottom = context
                .sweep
                .get(&c.name, &candidate.bottom[k])
                .unwrap()
                .ron_at(v);
            rons.push((top + bottom).value() / 2.0);
        }
    }
    let mean = rons.iter().sum::<f64>() / rons.len() as f64;
    let r_c = 2.0 * rppd.resistance(4000, 5500, 27.0).value();
    let r_le = (6000.0 - r_c) / 2.0 - mean;
    candidate.rle_unit = Some(Unit {
        width_nm: 500,
        length_nm: rppd.length_for(500, Ohms(r_le)),
    });
    candidate
}

#[test]
fn dr8_review_example_is_rejected_by_leakage() {
    // The example fails only at ff_hot_lv. The carry at node 1 (code 15 to 16) reads DNL 0.524 LSB
    // against the sizer's 0.3, of which the leakage term is +0.543 LSB, so leakage and not the Ron
    // spread rejects it. INL there is -0.758 LSB with a leakage term of -0.770 LSB, which takes
    // INL + 4 sigma to 1.14 LSB. Every other corner keeps its carries under 0.15 LSB.
    let context = Context::load(
        &root().join("signoff/dac8.limits.toml"),
        &root().join("tests/cases/ron_dr8"),
        Some(&["w8_l300", "w32_l300"]),
    )
    .unwrap();
    let candidate = review_example(&context);
    let mut failing: Vec<Check> = Vec::new();
    for corner in 0..context.corners.len() {
        let f = size::static_figures(&candidate, &context, corner, 0.0).unwrap();
        if f.corner == "ff_hot_lv" {
            assert_eq!(f.carry_node, 1);
            assert!(f.leakage_dnl > 0.4, "{}", f.leakage_dnl);
            assert!(
                (f.dnl - f.leakage_dnl).abs() < 0.1,
                "without leakage the step is small: {} {}",
                f.dnl,
                f.leakage_dnl
            );
            assert!(f.leakage_inl < -0.6, "{}", f.leakage_inl);
        } else {
            assert!(f.carry_dnl.abs() < 0.15, "{} {}", f.corner, f.carry_dnl);
        }
        failing.extend(
            checks(&f, &context.limits)
                .into_iter()
                .filter(|c| !c.passes()),
        );
    }
    let rows: Vec<(&str, &str)> = failing.iter().map(|c| (c.row, c.corner.as_str())).collect();
    assert_eq!(
        rows,
        [
            ("dnl", "ff_hot_lv"),
            ("carry_dnl", "ff_hot_lv"),
            ("inl_mc", "ff_hot_lv")
        ]
    );
    assert!(
        failing[..2].iter().all(|c| (0.45..0.55).contains(&c.value)),
        "{failing:?}"
    );
}

#[test]
fn same_sweep_gives_the_same_design() {
    let context = fixture("two_corners.toml");
    let a = size::size_for(&context, size::COARSE_UNIT, 4000.0, "w2_l130").unwrap();
    let b = size::size_for(&context, size::COARSE_UNIT, 4000.0, "w2_l130").unwrap();
    let sweep = root().join("tests/cases/ron");
    assert_eq!(
        a.design(&context, &sweep).to_toml("test"),
        b.design(&context, &sweep).to_toml("test")
    );
}

#[test]
fn sizer_widens_the_dead_zone_only() {
    // Three sizes and two corners are too coarse a grid to meet every margin, but the sizer must
    // still put its larger switches on the nodes near 0.6 V and keep the ends small.
    let context = fixture("two_corners.toml");
    let outcome = size::size_for(&context, size::COARSE_UNIT, 4000.0, "w2_l130").unwrap();
    let area = |stem: &str| FIXTURE_STEMS.iter().position(|s| *s == stem).unwrap();
    assert!(area(&outcome.candidate.bottom[8]) > 0 && area(&outcome.candidate.top[7]) > 0);
    for node in [0, 1, 2, 13, 14, 15] {
        assert_eq!(outcome.candidate.bottom[node], "w2_l130", "node {node}");
    }
}

#[test]
fn impossible_settling_fails_with_the_row_named() {
    // The shortest coarse unit misses the VREF current with the ramp terms at ss_cold, and a
    // static miss leaves settling unsolved, so a unit of 6.5 um is taken, with the terms of the
    // first design, measured on a 5.5 um unit.
    let context = Context::load(
        &root().join("tests/cases/limits/settle_10ns.toml"),
        &root().join("tests/cases/ron"),
        Some(&FIXTURE_STEMS),
    )
    .unwrap()
    .with_ramps(&root().join("tests/cases/ramp_first"))
    .unwrap();
    let unit = Unit {
        width_nm: size::COARSE_WIDTH,
        length_nm: 6500,
    };
    let outcome = size::size_for(&context, unit, 4000.0, "w2_l130").unwrap();
    let settle: Vec<&Check> = outcome
        .failing
        .iter()
        .filter(|c| c.row == "settle")
        .collect();
    // Settling fails at both corners and at every VREFL point where it is solved. No static row
    // fails. The nearest miss keeps the least select, whose Ron also misses noise at ss_cold,
    // because every wider select on this fixture misses INL at ff_hot_lv.
    assert_eq!(settle.len(), 6, "{:?}", outcome.failing);
    assert!(
        outcome
            .failing
            .iter()
            .all(|c| c.row == "settle" || c.row == "noise"),
        "{:?}",
        outcome.failing
    );
    assert!(
        ["ss_cold", "ff_hot_lv"]
            .iter()
            .all(|c| settle.iter().any(|s| s.corner == *c))
    );

    let out = std::env::temp_dir().join("bohtap_size_settle_10ns.toml");
    let run = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .current_dir(root())
        .args([
            "size",
            "--sweep",
            "tests/cases/ron",
            "--ramps",
            "tests/cases/ramp_first",
            "--limits",
            "tests/cases/limits/settle_10ns.toml",
        ])
        .args([
            "--stems",
            &FIXTURE_STEMS.join(","),
            "--vrefl-max",
            "0",
            "--lengths",
            "6500",
            "--out",
        ])
        .arg(&out)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        said.contains("settle at ss_cold") || said.contains("settle at ff_hot_lv"),
        "{said}"
    );
    assert!(
        Design::read(&out).is_ok(),
        "the best point is still written"
    );
    // the header and the report carry the whole command line
    let command = format!(
        "`bohtap size --sweep tests/cases/ron --ramps tests/cases/ramp_first --limits tests/cases/limits/settle_10ns.toml --out {} --vrefl-max 0 --lengths 6500 --stems w2_l130,w8_l130,w32_l300`",
        out.display()
    );
    let header = std::fs::read_to_string(&out).unwrap();
    assert!(
        header.lines().next().unwrap().contains(&command),
        "{header}"
    );
    let report = std::fs::read_to_string(out.with_extension("report")).unwrap();
    assert!(
        report.lines().next().unwrap().contains(&command),
        "{report}"
    );
    assert!(
        report.contains("settle") && report.contains("FAILS"),
        "{report}"
    );
}

fn outcome(area: f64, failing: Vec<Check>, context: &Context) -> Outcome {
    let candidate = size::size_for(context, size::COARSE_UNIT, 4000.0, "w2_l130")
        .unwrap()
        .candidate;
    Outcome {
        candidate,
        figures: Vec::new(),
        failing,
        area,
        r_le_fit: 0.0,
        tried: Vec::new(),
    }
}

fn miss(excess: f64) -> Check {
    Check {
        row: "settle",
        corner: "tt".into(),
        vrefl: 0.0,
        value: 210.0 + excess,
        bound: 210.0,
        limit: 300.0,
        sense: Sense::AtMost,
    }
}

#[test]
fn choice_between_points_in_both_orders() {
    let context = fixture("two_corners.toml");
    let small = outcome(100.0, vec![], &context);
    let large = outcome(200.0, vec![], &context);
    assert!(size::better(&small, Some(&large)));
    assert!(!size::better(&large, Some(&small)));
    let near = outcome(50.0, vec![miss(1.0)], &context);
    let far = outcome(50.0, vec![miss(30.0)], &context);
    assert!(size::better(&near, Some(&far)));
    assert!(!size::better(&far, Some(&near)));
    assert!(size::better(&large, Some(&near)));
    assert!(!size::better(&near, Some(&large)));
}

#[test]
fn check_just_past_its_bound_fails() {
    assert!(miss(0.0).passes());
    assert!(!miss(1e-9).passes());
    assert!((miss(-30.0).margin() - 0.1).abs() < 1e-12);
}

#[test]
fn design_files_are_read_or_refused() {
    let cases = root().join("tests/cases/design");
    let good = Design::read(&cases.join("good.toml")).unwrap();
    assert_eq!(good.bottom.len(), 16);
    let links = Design::read(&cases.join("rle_zero.toml")).unwrap();
    assert_eq!((links.r_le_ohm, links.rle_unit), (0.0, None));
    for (name, says) in [
        ("garbled.toml", ""),
        ("short_bottom.toml", "15 bottom"),
        ("unknown_stem.toml", "w3_l130"),
        ("bad_style.toml", "ladder"),
        ("unknown_key.toml", "extra"),
        ("zero_rf.toml", "r_f_ohm = 0"),
        ("negative_rle.toml", "r_le_ohm = -612.7"),
        ("zero_rle_with_unit.toml", "r_le_ohm = 0 is not a positive"),
        ("no_rle_unit.toml", "r_le_ohm = 612.7 has no [rle_unit]"),
    ] {
        match Design::read(&cases.join(name)) {
            Err(Error::Input { reason, .. }) => assert!(reason.contains(says), "{name}: {reason}"),
            other => panic!("{name}: {other:?}"),
        }
    }
    assert!(matches!(
        Design::read(&cases.join("missing.toml")),
        Err(Error::Io { .. })
    ));
}

#[test]
fn garbled_sweep_stops_the_sizer() {
    let context = Context::load(
        &root().join("tests/cases/limits/two_corners.toml"),
        &root().join("tests/cases/sweep/good"),
        Some(&["w4_l130"]),
    );
    assert!(
        context.is_err(),
        "the good synthetic sweep has no ss_cold corner"
    );
}

#[test]
fn vrefl_range_outside_the_kit_is_refused() {
    let load = |top| {
        Context::load_range(
            &root().join("tests/cases/limits/two_corners.toml"),
            &root().join("tests/cases/ron"),
            Some(&FIXTURE_STEMS),
            top,
        )
    };
    assert!(load(0.6).is_ok());
    assert!(load(0.65).is_err());
    assert!(load(-0.05).is_err());
    assert_eq!(load(0.1).unwrap().vrefl.len(), 5);
}

#[test]
fn top_of_the_vrefl_range_is_always_solved() {
    let close = |a: &[f64], b: &[f64]| {
        a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-12)
    };
    for (top, points) in [
        (0.06, vec![0.0, 0.025, 0.05, 0.06]),
        (0.035, vec![0.0, 0.025, 0.035]),
        (0.05, vec![0.0, 0.025, 0.05]),
        (0.01, vec![0.0, 0.01]),
        (0.0, vec![0.0]),
    ] {
        let got = size::vrefl_points(top).unwrap();
        assert!(close(&got, &points), "{top}: {got:?}");
    }
    // noise and settling at the ends and nearest the middle
    assert_eq!(
        size::dynamic_points(&size::vrefl_points(0.06).unwrap()),
        [0, 1, 3]
    );
    assert_eq!(
        size::dynamic_points(&size::vrefl_points(0.3).unwrap()),
        [0, 6, 12]
    );
    assert_eq!(size::dynamic_points(&[0.0]), [0]);
    assert!(size::vrefl_points(f64::NAN).is_err());
}

fn limits_case(name: &str) -> Result<size::Limits, Error> {
    let path = root().join("tests/cases/limits").join(name);
    size::Limits::from_rows(&bohtap::spec::rows(&path)?)
}

#[test]
fn every_bound_comes_from_its_own_row() {
    let full = limits_case("two_corners.toml").unwrap();
    assert_eq!((full.inl, full.inl_mc, full.monotonic), (1.0, 1.0, 1.0));
    let tight = limits_case("inl_mc_08.toml").unwrap();
    assert_eq!((tight.inl, tight.inl_mc), (1.0, 0.8));

    // INL + 4 sigma is held to the inl_mc row: 0.3 + 4 * 0.1 = 0.7 passes 0.8 and 0.75 fails
    let context = fixture("two_corners.toml");
    let candidate = size::size_for(&context, size::COARSE_UNIT, 4000.0, "w2_l130")
        .unwrap()
        .candidate;
    let mut f = size::static_figures(&candidate, &context, 0, 0.0).unwrap();
    let inl_mc = |f: &size::Figures, limits: &size::Limits| {
        checks(f, limits)
            .into_iter()
            .find(|c| c.row == "inl_mc")
            .unwrap()
    };
    f.inl = 0.3;
    f.inl_sigma = 0.1;
    assert!(inl_mc(&f, &tight).passes());
    assert_eq!(inl_mc(&f, &tight).bound, 0.8);
    f.inl = 0.4 + 1e-9;
    assert!(!inl_mc(&f, &tight).passes());
    assert!(inl_mc(&f, &full).passes());

    // monotonic is held to the row's min
    let monotonic = |f: &size::Figures| {
        checks(f, &full)
            .into_iter()
            .find(|c| c.row == "monotonic")
            .unwrap()
    };
    assert_eq!(monotonic(&f).sense, Sense::AtLeast);
    assert!(monotonic(&f).passes());
    f.monotonic = false;
    assert!(!monotonic(&f).passes());

    for (name, says) in [
        ("no_inl_mc.toml", "no row inl_mc"),
        (
            "inl_mc_no_max.toml",
            "row inl_mc of the specification has no max",
        ),
        ("no_monotonic.toml", "no row monotonic"),
        (
            "monotonic_no_min.toml",
            "row monotonic of the specification has no min",
        ),
    ] {
        match limits_case(name) {
            Err(Error::Model(reason)) => assert!(reason.contains(says), "{name}: {reason}"),
            other => panic!("{name}: {other:?}"),
        }
        let sizer = Context::load(
            &root().join("tests/cases/limits").join(name),
            &root().join("tests/cases/ron"),
            Some(&FIXTURE_STEMS),
        );
        assert!(sizer.is_err(), "{name}");
    }
}

#[test]
fn unknown_switch_is_refused_not_priced() {
    let context = fixture("two_corners.toml");
    assert!(context.stem_area("w8_l130").unwrap() > 0.0);
    let refused = context.stem_area("w3_l130").unwrap_err();
    assert!(refused.to_string().contains("w3_l130"), "{refused}");
    let mut candidate = size::size_for(&context, size::COARSE_UNIT, 4000.0, "w2_l130")
        .unwrap()
        .candidate;
    candidate.bottom[4] = "w3_l130".into();
    assert!(candidate.cell_area(&context).is_err());
    let narrowed = Context::load(
        &root().join("tests/cases/limits/two_corners.toml"),
        &root().join("tests/cases/ron"),
        Some(&["w2_l130", "w3_l130"]),
    );
    assert!(narrowed.is_err());
}

#[test]
fn sl1_first_design_against_the_second_simulation() {
    // The second simulation of the first sized design (design review row SL1, decoded w16_l130
    // select) read at ff_hot_lv: INL 1.04 LSB at code 244, the top segment bowed by +1.04 LSB at
    // j = 3 and 4 and -0.42 LSB at j = 13, and a worst DNL of 0.32 LSB on the step 254 to 255.
    // The model takes each open select switch as its off conductance at the mean of its two
    // nodes, which reads the subthreshold current at 50 mV across about 8 % low: 0.960 LSB at 244.
    let design = Design::read(&root().join("tests/cases/design/first_sizing.toml")).unwrap();
    let context = Context::for_design(
        &root().join("tests/cases/limits/ff_hot_lv.toml"),
        &root().join("tests/cases/ron_first"),
        &design,
    )
    .unwrap();
    let candidate = Candidate::from_design(&design).unwrap();
    let dac = candidate.instance(&context, 0, 0.0);
    let lin = bohtap::model::network::Linearity::of(&dac.transfer(true).unwrap()).unwrap();
    let (code, inl) = lin.inl_max().unwrap();
    assert!((243..=244).contains(&code), "INL {inl} at code {code}");
    assert!((0.88..1.2).contains(&inl), "INL {inl} against 1.04");
    assert!(
        lin.inl[244] > 0.85 && lin.inl[243] > 0.85,
        "{:?}",
        &lin.inl[240..256]
    );
    assert!((-0.5..-0.34).contains(&lin.inl[253]), "{}", lin.inl[253]);
    let (step, dnl) = lin.dnl_max().unwrap();
    assert_eq!(step, 254);
    assert!((0.26..0.38).contains(&dnl), "DNL {dnl} against 0.32");
    // without leakage the bow is gone
    let bare = bohtap::model::network::Linearity::of(&dac.transfer(false).unwrap()).unwrap();
    assert!(
        bare.inl[240..256].iter().all(|v| v.abs() < 0.2),
        "{:?}",
        &bare.inl[240..256]
    );
}
