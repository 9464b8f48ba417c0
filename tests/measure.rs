use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use bohtap::Error;
use bohtap::measure::{self, Figures};
use bohtap::model::dynamic::SETTLE_STEPS;

const MILLIVOLT: f64 = 1e-3;
const MICROVOLT: f64 = 1e-6;
const CLOSE: f64 = 1e-9; // LSB, for figures that are exact up to rounding

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/measure")
        .join(name)
}

fn scratch(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("measure")
        .join(test);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn write_codes(path: &Path, codes: &[(usize, f64)]) {
    let mut text = String::from("* code, OUT in V\n");
    for (code, volts) in codes {
        writeln!(text, "{code} {volts}").unwrap();
    }
    std::fs::write(path, text).unwrap();
}

fn write_curve(path: &Path, volts: &[f64]) {
    let codes: Vec<(usize, f64)> = volts.iter().copied().enumerate().collect();
    write_codes(path, &codes);
}

/// Curve from 0 V of the given steps, step i from code i to i + 1.
fn curve_of(steps: &[f64]) -> Vec<f64> {
    let mut volts = vec![0.0];
    for step in steps {
        volts.push(volts.last().unwrap() + step);
    }
    volts
}

fn ramp() -> Vec<f64> {
    (0..measure::CODES).map(|c| c as f64 * MILLIVOLT).collect()
}

fn figure(figures: &Figures, name: &str) -> f64 {
    figures
        .iter()
        .find(|(n, _)| n == name)
        .unwrap_or_else(|| panic!("no {name} in {figures:?}"))
        .1
}

fn bohtap_measure(bench: &str, path: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .args(["measure", bench])
        .arg(path)
        .output()
        .unwrap()
}

// MONOTONICITY

#[test]
fn monotonic_at_its_limit() {
    let dir = scratch("monotonic_at_its_limit");

    // a step of +1 uV still rises, while a flat or falling step does not
    for (name, middle, rising) in [
        ("up", MICROVOLT, 1.0),
        ("flat", 0.0, 0.0),
        ("down", -MICROVOLT, 0.0),
    ] {
        let mut steps = vec![MILLIVOLT; measure::CODES - 1];
        steps[127] = middle;
        let path = dir.join(format!("{name}.dat"));
        write_curve(&path, &curve_of(&steps));
        let figures = measure::static_figures(&path).unwrap();
        assert_eq!(figure(&figures, "monotonic"), rising, "{name}");
        assert_eq!(figure(&figures, "dnl_worst_code"), 128.0, "{name}");
    }

    let run = bohtap_measure("static", &dir.join("down.dat"));
    let said = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success());
    assert!(said.lines().any(|l| l == "monotonic = 0"), "{said}");
}

// WORST CODE

#[test]
fn worst_dnl_at_either_end() {
    let dir = scratch("worst_dnl_at_either_end");

    // first step, last step and reported code, which is the upper end of the step
    for (first, last, code) in [(1.3, 0.8, 1.0), (0.8, 1.3, 255.0)] {
        let mut steps = vec![MILLIVOLT; measure::CODES - 1];
        steps[0] = first * MILLIVOLT;
        steps[254] = last * MILLIVOLT;
        let path = dir.join(format!("first_{first}.dat"));
        write_curve(&path, &curve_of(&steps));

        let lsb = 255.1 * MILLIVOLT / 255.0;
        let expected = 1.3 * MILLIVOLT / lsb - 1.0;
        let figures = measure::static_figures(&path).unwrap();
        assert_eq!(figure(&figures, "dnl_worst_code"), code);
        assert!((figure(&figures, "dnl_abs_max_lsb") - expected).abs() < CLOSE);
        assert!((figure(&figures, "lsb_uv") - lsb * 1e6).abs() < 1e-6);
    }
}

#[test]
fn worst_inl_early_and_late() {
    let dir = scratch("worst_inl_early_and_late");

    // the endpoint fit holds codes 0 and 255 at zero, so 1 and 254 are the outermost
    for (early, late, code) in [(0.4, -0.3, 1), (-0.3, 0.4, 254)] {
        let mut volts = ramp();
        volts[1] += early * MILLIVOLT;
        volts[254] += late * MILLIVOLT;
        let path = dir.join(format!("early_{early}.dat"));
        write_curve(&path, &volts);

        let figures = measure::static_figures(&path).unwrap();
        assert_eq!(figure(&figures, "inl_worst_code"), code as f64);
        assert!((figure(&figures, "inl_abs_max_lsb") - 0.4).abs() < CLOSE);

        let curve = measure::linearity(&volts).unwrap();
        assert!((curve.inl[1] - early).abs() < CLOSE);
        assert!((curve.inl[254] - late).abs() < CLOSE);
    }
}

// HAND CALCULATION

#[test]
fn short_curve_by_hand() {
    // LSB = (1.40 - 0.20) / 4 = 0.30 V
    // INL = (v - 0.20) / 0.30 - code = 0, 0.24/0.3 - 1, 0.66/0.3 - 2, 0.87/0.3 - 3, 0
    // DNL = step / 0.30 - 1 for steps 0.24, 0.42, 0.21, 0.33
    let volts = [0.20, 0.44, 0.86, 1.07, 1.40];
    let lsb = 0.30;
    let inl = [0.0, -0.2, 0.2, -0.1, 0.0];
    let dnl = [-0.2, 0.4, -0.3, 0.1];

    let curve = measure::linearity(&volts).unwrap();
    assert!((curve.lsb - lsb).abs() < 1e-12);
    assert_eq!(curve.inl.len(), inl.len());
    assert_eq!(curve.dnl.len(), dnl.len());
    for (code, (got, want)) in curve.inl.iter().zip(inl).enumerate() {
        assert!((got - want).abs() < CLOSE, "INL at {code}: {got}");
    }
    for (step, (got, want)) in curve.dnl.iter().zip(dnl).enumerate() {
        assert!((got - want).abs() < CLOSE, "DNL at {step}: {got}");
    }
}

#[test]
fn flat_and_falling_curves_are_refused() {
    for volts in [&[0.5][..], &[0.5, 0.5], &[0.5, 0.7, 0.4]] {
        assert!(
            matches!(measure::linearity(volts), Err(Error::Model(_))),
            "{volts:?}"
        );
    }
}

// CARRY

#[test]
fn carry_codes_are_the_segment_edges() {
    let expected = [
        0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 127, 128, 143, 144, 159, 160,
        175, 176, 191, 192, 207, 208, 223, 224, 239, 240, 255,
    ];
    assert_eq!(measure::carry_codes(), expected);
}

#[test]
fn worst_carry_at_either_end() {
    let dir = scratch("worst_carry_at_either_end");

    // DNL of carry 1 (15 to 16) and carry 15 (239 to 240) against an LSB of exactly 1 mV
    for (first, last, node, least) in [(0.3, -0.2, 1.0, -0.2), (0.2, -0.3, 15.0, -0.3)] {
        let codes: Vec<(usize, f64)> = measure::carry_codes()
            .into_iter()
            .map(|code| {
                let shift = match code {
                    16 => first,
                    240 => last,
                    _ => 0.0,
                };
                (code, (code as f64 + shift) * MILLIVOLT)
            })
            .collect();
        let path = dir.join(format!("first_{first}.dat"));
        write_codes(&path, &codes);

        let figures = measure::carry_figures(&path, false).unwrap();
        assert_eq!(figure(&figures, "dnl_worst_node"), node);
        assert!((figure(&figures, "dnl_abs_max_lsb") - 0.3).abs() < CLOSE);
        assert!((figure(&figures, "dnl_min_lsb") - least).abs() < CLOSE);
    }
}

// SETTLING

/// OUT of a single pole from `from` to `to` with the edge at `edge`, sampled every 10 ps.
fn exponential(from: f64, to: f64, edge: f64, tau: f64, end: f64) -> String {
    let mut text = String::from("* t, OUT in V\n");
    let samples = (end / 10e-12).round() as usize;
    for i in 0..=samples {
        let t = i as f64 * 10e-12;
        let v = if t < edge {
            from
        } else {
            to + (from - to) * (-(t - edge) / tau).exp()
        };
        writeln!(text, "{t} {v}").unwrap();
    }
    text
}

#[test]
fn settling_of_a_single_pole() {
    let dir = scratch("settling_of_a_single_pole");
    let lsb = 1.2 / 256.0;
    let edge = 5e-9;
    let end = 80e-9;

    // (from, to, tau)
    let steps = [(64, 192, 2e-9), (192, 64, 3e-9)];
    let mut list = String::from("* from to edge_s start_v final_v lsb_v\n");
    for (from, to, tau) in steps {
        let (start, target) = (from as f64 * lsb, to as f64 * lsb);
        writeln!(list, "{from} {to} {edge} {start} {target} {lsb}").unwrap();
        std::fs::write(
            dir.join(format!("settle_{from}_{to}.dat")),
            exponential(start, target, edge, tau, end),
        )
        .unwrap();
    }
    std::fs::write(dir.join("settle.txt"), list).unwrap();

    let figures = measure::settle_figures(&dir, &[(64, 192), (192, 64)]).unwrap();
    let mut slowest: f64 = 0.0;
    for (from, to, tau) in steps {
        let swing = (to as f64 - from as f64).abs() * lsb;
        let expected = tau * (swing / (0.5 * lsb)).ln() * 1e9;
        let got = figure(&figures, &format!("t_{from}_{to}_ns"));
        assert!(
            (got / expected - 1.0).abs() < 0.01,
            "{from} to {to}: {got} ns against {expected} ns"
        );
        slowest = slowest.max(got);
    }
    assert_eq!(figure(&figures, "t_settle_ns"), slowest);
}

/// Writes a settle list of `steps`, each a 4 ns single pole, into a fresh folder.
fn settle_list(test: &str, steps: &[(usize, usize)]) -> PathBuf {
    let dir = scratch(test);
    let lsb = 1.2 / 256.0;
    let mut list = String::from("* from to edge_s start_v final_v lsb_v\n");
    for &(from, to) in steps {
        let (start, target) = (from as f64 * lsb, to as f64 * lsb);
        writeln!(list, "{from} {to} 5e-9 {start} {target} {lsb}").unwrap();
        std::fs::write(
            dir.join(format!("settle_{from}_{to}.dat")),
            exponential(start, target, 5e-9, 4e-9, 100e-9),
        )
        .unwrap();
    }
    std::fs::write(dir.join("settle.txt"), list).unwrap();
    dir
}

#[test]
fn settle_list_must_hold_each_step_once() {
    let all = settle_list("settle_list_all", &SETTLE_STEPS);
    let figures = measure::settle_figures(&all, &SETTLE_STEPS).unwrap();
    assert_eq!(figures.len(), 1 + SETTLE_STEPS.len());

    let mut short = SETTLE_STEPS.to_vec();
    short.pop();
    let dir = settle_list("settle_list_short", &short);
    let message = measure::settle_figures(&dir, &SETTLE_STEPS)
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("255 to 247 is listed 0 times"),
        "{message}"
    );

    let mut twice = SETTLE_STEPS.to_vec();
    twice.push((0, 255));
    let dir = settle_list("settle_list_twice", &twice);
    let message = measure::settle_figures(&dir, &SETTLE_STEPS)
        .unwrap_err()
        .to_string();
    assert!(message.contains("0 to 255 is listed 2 times"), "{message}");

    let mut extra = SETTLE_STEPS.to_vec();
    extra.push((1, 2));
    let dir = settle_list("settle_list_extra", &extra);
    let message = measure::settle_figures(&dir, &SETTLE_STEPS)
        .unwrap_err()
        .to_string();
    assert!(message.contains("1 to 2 is not one of"), "{message}");
}

#[test]
fn settling_refuses_bad_waves() {
    let band = 0.5e-3;
    assert_eq!(
        measure::settling(&[(0.0, 1.0), (1e-9, 1.0002)], 0.0, 1.0, band).unwrap(),
        0.0
    );
    assert!(matches!(
        measure::settling(&[], 0.0, 1.0, band),
        Err(Error::Model(_))
    ));
    assert!(matches!(
        measure::settling(&[(0.0, 0.0), (1e-9, 0.9)], 0.0, 1.0, band),
        Err(Error::Model(_))
    ));
    assert!(matches!(
        measure::settling(&[(0.0, 0.0), (0.0, 1.0)], 0.0, 1.0, band),
        Err(Error::Model(_))
    ));
}

// SETTLING, AGAINST BOTH OPERATING POINTS

const LSB: f64 = 1.2 / 256.0;

/// One step `from` to `to` with its two operating points and its wave, measured as the deck's
/// only step.
fn one_step(
    test: &str,
    (from, to): (usize, usize),
    points: (f64, f64),
    wave: String,
) -> Result<Figures, Error> {
    let dir = scratch(test);
    let (start, target) = points;
    let list = format!(
        "* from to edge_s start_v final_v lsb_v\n{from} {to} 5.5e-9 {start} {target} {LSB}\n"
    );
    std::fs::write(dir.join("settle.txt"), list).unwrap();
    std::fs::write(dir.join(format!("settle_{from}_{to}.dat")), wave).unwrap();
    measure::settle_figures(&dir, &[(from, to)])
}

fn refusal(result: Result<Figures, Error>) -> String {
    match result {
        Ok(figures) => panic!("measured {figures:?}"),
        Err(e) => e.to_string(),
    }
}

#[test]
fn settle_refuses_a_flat_wave() {
    let (start, target) = (0.0, 136.0 * LSB);

    // flat at the final value, as when the code's alter did not take
    let flat = exponential(target, target, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step("flat_at_final", (0, 136), (start, target), flat));
    assert!(
        message
            .contains("step 0 to 136: OUT starts 136.000 LSB from the operating point of code 0"),
        "{message}"
    );

    let flat = exponential(start, start, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step("flat_at_start", (0, 136), (start, target), flat));
    assert!(
        message.contains(
            "step 0 to 136: OUT is -637.500 mV from its final value at the end of the run"
        ),
        "{message}"
    );
}

#[test]
fn settle_refuses_a_wave_of_the_wrong_sense() {
    let (start, target) = (255.0 * LSB, 119.0 * LSB);
    let wave = exponential(target, start, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step("wrong_sense", (255, 119), (start, target), wave));
    assert!(
        message.contains(
            "step 255 to 119: OUT starts -136.000 LSB from the operating point of code 255"
        ),
        "{message}"
    );
}

#[test]
fn settle_refuses_a_wave_that_stops_half_way() {
    let (start, target) = (0.0, 136.0 * LSB);
    let wave = exponential(start, 68.0 * LSB, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step("half_way", (0, 136), (start, target), wave));
    assert!(
        message.contains(
            "step 0 to 136: OUT is -318.750 mV from its final value at the end of the run"
        ),
        "{message}"
    );
}

#[test]
fn settle_refuses_operating_points_closer_than_half_an_lsb() {
    let start = 127.0 * LSB;
    let target = start + 0.49 * LSB;
    let wave = exponential(start, target, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step("points_049", (127, 128), (start, target), wave));
    assert!(
        message.contains("step 127 to 128: the operating points of codes 127 and 128 lie 0.490 LSB apart, less than 0.5 LSB"),
        "{message}"
    );

    // 0.51 LSB apart is measured, rising and falling
    for (test, apart) in [("points_051_up", 0.51), ("points_051_down", -0.51)] {
        let target = start + apart * LSB;
        let wave = exponential(start, target, 5.5e-9, 4e-9, 100e-9);
        let figures = one_step(test, (127, 128), (start, target), wave).unwrap();
        let expected = 4.0 * (0.51f64 / 0.5).ln();
        let got = figure(&figures, "t_127_128_ns");
        assert!(
            (got - expected).abs() < 0.02,
            "{test}: {got} ns against {expected} ns"
        );
    }
    let target = start - 0.49 * LSB;
    let wave = exponential(start, target, 5.5e-9, 4e-9, 100e-9);
    let message = refusal(one_step(
        "points_049_down",
        (127, 128),
        (start, target),
        wave,
    ));
    assert!(message.contains("lie 0.490 LSB apart"), "{message}");
}

#[test]
fn settle_holds_the_start_to_half_an_lsb() {
    let (start, target) = (0.0, 136.0 * LSB);
    for offset in [0.49, -0.49] {
        let wave = exponential(start + offset * LSB, target, 5.5e-9, 4e-9, 150e-9);
        let test = format!("start_{offset}");
        let figures = one_step(&test, (0, 136), (start, target), wave).unwrap();
        let expected = 4.0 * ((136.0 - offset) / 0.5f64).ln();
        let got = figure(&figures, "t_0_136_ns");
        assert!(
            (got / expected - 1.0).abs() < 0.01,
            "{test}: {got} ns against {expected} ns"
        );
    }
    for (offset, says) in [
        (0.51, "OUT starts 0.510 LSB"),
        (-0.51, "OUT starts -0.510 LSB"),
    ] {
        let wave = exponential(start + offset * LSB, target, 5.5e-9, 4e-9, 150e-9);
        let message = refusal(one_step(
            &format!("start_{offset}"),
            (0, 136),
            (start, target),
            wave,
        ));
        assert!(
            message.contains(&format!(
                "step 0 to 136: {says} from the operating point of code 0"
            )),
            "{message}"
        );
    }
}

#[test]
fn settle_holds_the_end_to_half_an_lsb() {
    let (start, target) = (255.0 * LSB, 119.0 * LSB);
    for offset in [0.49, -0.49] {
        let wave = exponential(start, target + offset * LSB, 5.5e-9, 4e-9, 150e-9);
        let test = format!("end_{offset}");
        one_step(&test, (255, 119), (start, target), wave).unwrap();
    }
    for offset in [0.51, -0.51] {
        let wave = exponential(start, target + offset * LSB, 5.5e-9, 4e-9, 150e-9);
        let message = refusal(one_step(
            &format!("end_{offset}"),
            (255, 119),
            (start, target),
            wave,
        ));
        assert!(message.contains("step 255 to 119: OUT is"), "{message}");
        assert!(
            message.contains("from its final value at the end of the run"),
            "{message}"
        );
    }
}

#[test]
fn settle_measures_a_step_far_from_its_codes_distance() {
    // 127 to 128 with a DNL of 1.8 LSB, as the quarter-width switches read
    let start = 127.0 * LSB;
    let target = start + 2.8 * LSB;
    let wave = exponential(start, target, 5.5e-9, 4e-9, 100e-9);
    let figures = one_step("dnl_18", (127, 128), (start, target), wave).unwrap();
    let expected = 4.0 * (2.8f64 / 0.5).ln();
    let got = figure(&figures, "t_127_128_ns");
    assert!(
        (got / expected - 1.0).abs() < 0.01,
        "{got} ns against {expected} ns"
    );
}

#[test]
fn settle_needs_a_sample_before_the_edge() {
    let (start, target) = (0.0, 136.0 * LSB);
    let wave: String = exponential(start, target, 5.5e-9, 4e-9, 100e-9)
        .lines()
        .filter(|line| {
            line.starts_with('*')
                || line
                    .split_whitespace()
                    .next()
                    .unwrap()
                    .parse::<f64>()
                    .unwrap()
                    >= 6e-9
        })
        .map(|line| format!("{line}\n"))
        .collect();
    let message = refusal(one_step("late_start", (0, 136), (start, target), wave));
    assert!(
        message.contains(
            "step 0 to 136: the first sample, at 6.000 ns, is not before the edge at 5.500 ns"
        ),
        "{message}"
    );
}

#[test]
fn settle_refuses_a_five_column_list() {
    let dir = scratch("five_columns");
    let (start, target) = (0.0, 136.0 * LSB);
    std::fs::write(
        dir.join("settle.txt"),
        format!("* from, to, 50 % point of the edge in s, final OUT in V, LSB in V\n0 136 5.5e-9 {target} {LSB}\n"),
    )
    .unwrap();
    std::fs::write(
        dir.join("settle_0_136.dat"),
        exponential(start, target, 5.5e-9, 4e-9, 100e-9),
    )
    .unwrap();
    let message = refusal(measure::settle_figures(&dir, &[(0, 136)]));
    assert!(
        message.contains("settle.txt:2: 5 values where 6 belong"),
        "{message}"
    );
}

// FAILURES

#[test]
fn bad_static_files_are_refused() {
    assert!(matches!(
        measure::static_figures(&case("missing.txt")),
        Err(Error::Io { .. })
    ));
    assert!(matches!(
        measure::settle_figures(&case("missing"), &SETTLE_STEPS),
        Err(Error::Io { .. })
    ));

    // file, line and reason, where line 0 stands for the whole file
    for (name, line, says) in [
        ("empty.txt", 0, "no values"),
        ("nan.txt", 102, "'nan' is not a finite number"),
        ("codes_255.txt", 0, "1 codes missing: 200"),
        ("word.txt", 19, "'vout' is not a number"),
    ] {
        match measure::static_figures(&case(name)) {
            Err(Error::Input {
                line: at, reason, ..
            }) => {
                assert_eq!(at, line, "{name}: {reason}");
                assert!(reason.contains(says), "{name}: {reason}");
            }
            other => panic!("{name}: {other:?}"),
        }
    }

    for name in ["empty.txt", "nan.txt", "word.txt"] {
        assert!(
            matches!(
                measure::read_columns(&case(name), 2),
                Err(Error::Input { .. })
            ),
            "{name}"
        );
    }
}

#[test]
fn binary_refuses_bad_static_files() {
    for (name, says) in [
        ("missing.txt", "missing.txt"),
        ("codes_255.txt", "missing: 200"),
    ] {
        let run = bohtap_measure("static", &case(name));
        let out = String::from_utf8_lossy(&run.stdout);
        let said = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success(), "{name}");
        assert!(said.contains(says), "{name}: {said}");
        assert!(!out.contains('='), "{name}: {out}");
    }
}

// CARRY, EACH NODE

/// Carry bench output on a 1 mV ramp with `shift` mV added at code 16k for each (k, shift).
fn carry_file(path: &Path, shifts: &[(usize, f64)]) {
    let codes: Vec<(usize, f64)> = measure::carry_codes()
        .into_iter()
        .map(|code| {
            let shift = shifts
                .iter()
                .find(|(k, _)| code == 16 * k)
                .map_or(0.0, |(_, s)| *s);
            (code, (code as f64 + shift) * MILLIVOLT)
        })
        .collect();
    write_codes(path, &codes);
}

#[test]
fn each_carry_by_node_in_both_orders() {
    let dir = scratch("each_carry_by_node_in_both_orders");
    for (low, high) in [(0.25, -0.4), (-0.4, 0.25)] {
        let path = dir.join(format!("low_{low}.dat"));
        carry_file(&path, &[(3, low), (12, high)]);
        let figures = measure::carry_figures(&path, true).unwrap();
        for k in 1..16 {
            let expected = match k {
                3 => low,
                12 => high,
                _ => 0.0,
            };
            let got = figure(&figures, &format!("dnl_lsb_node_{k}"));
            assert!((got - expected).abs() < CLOSE, "node {k}: {got}");
        }
        let worst = if low.abs() > high.abs() { 3.0 } else { 12.0 };
        assert_eq!(figure(&figures, "dnl_worst_node"), worst);
        assert!((figure(&figures, "dnl_min_lsb") + 0.4).abs() < CLOSE);
    }
}

#[test]
fn carry_prints_each_node_only_when_asked() {
    let dir = scratch("carry_prints_each_node_only_when_asked");
    let path = dir.join("carry.dat");
    carry_file(&path, &[(8, 0.1)]);

    let plain = measure::carry_figures(&path, false).unwrap();
    let names: Vec<&str> = plain.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["dnl_abs_max_lsb", "dnl_min_lsb", "dnl_worst_node"]);
    let each = measure::carry_figures(&path, true).unwrap();
    assert_eq!(each.len(), 3 + 15);
    assert_eq!(each[..3], plain[..]);
    assert_eq!(each[3].0, "dnl_lsb_node_1");
    assert_eq!(each[17].0, "dnl_lsb_node_15");

    let run = |args: &[&str]| {
        let run = Command::new(env!("CARGO_BIN_EXE_bohtap"))
            .args(["measure", "carry"])
            .arg(&path)
            .args(args)
            .output()
            .unwrap();
        assert!(run.status.success());
        String::from_utf8_lossy(&run.stdout).to_string()
    };
    let said = run(&[]);
    assert_eq!(said.lines().count(), 3, "{said}");
    assert!(!said.contains("node_"), "{said}");
    let said = run(&["--each"]);
    assert_eq!(said.lines().count(), 18, "{said}");
    let node_8: f64 = said
        .lines()
        .find_map(|l| l.strip_prefix("dnl_lsb_node_8 = "))
        .unwrap_or_else(|| panic!("{said}"))
        .parse()
        .unwrap();
    assert!((node_8 - 0.1).abs() < CLOSE, "{said}");
}

// SETTLING, BY STEP

#[test]
fn settle_names_unequal_steps_in_both_orders() {
    // a slow and a fast step, listed in both orders
    for (test, steps) in [
        ("settle_slow_first", [(0, 136, 6e-9), (255, 119, 2e-9)]),
        ("settle_fast_first", [(255, 119, 2e-9), (0, 136, 6e-9)]),
    ] {
        let dir = scratch(test);
        let lsb = 1.2 / 256.0;
        let mut list = String::from("* from to edge_s start_v final_v lsb_v\n");
        for (from, to, tau) in steps {
            let (start, target) = (from as f64 * lsb, to as f64 * lsb);
            writeln!(list, "{from} {to} 5e-9 {start} {target} {lsb}").unwrap();
            std::fs::write(
                dir.join(format!("settle_{from}_{to}.dat")),
                exponential(start, target, 5e-9, tau, 150e-9),
            )
            .unwrap();
        }
        std::fs::write(dir.join("settle.txt"), list).unwrap();
        let figures = measure::settle_figures(&dir, &[(0, 136), (255, 119)]).unwrap();
        let (slow, fast) = (
            figure(&figures, "t_0_136_ns"),
            figure(&figures, "t_255_119_ns"),
        );
        assert!(slow > 2.5 * fast, "{test}: {slow} {fast}");
        assert_eq!(figure(&figures, "t_settle_ns"), slow, "{test}");
    }
}

// MID-SCALE INL

/// One mismatch sample on an LSB of 4 mV from 0.1 V, INL `inl` at code 128, and the codes in
/// `codes` (each as "code volts").
fn sample(path: &Path, inl: f64, codes: &[usize]) {
    let lsb = 4.0 * MILLIVOLT;
    let volts: Vec<(usize, f64)> = codes
        .iter()
        .map(|&code| {
            let error = if code == 128 { inl } else { 0.0 };
            (code, 0.1 + (code as f64 + error) * lsb)
        })
        .collect();
    write_codes(path, &volts);
}

fn samples(test: &str, inl: &[f64]) -> Vec<PathBuf> {
    let dir = scratch(test);
    inl.iter()
        .enumerate()
        .map(|(i, value)| {
            let path = dir.join(format!("sample_{i}.dat"));
            sample(&path, *value, &[0, 64, 128, 200, 255]);
            path
        })
        .collect()
}

#[test]
fn midscale_mean_and_sigma_by_hand() {
    // INL 0.1, -0.3 and 0.5: mean 0.1, deviations 0, -0.4 and 0.4, sigma sqrt(0.32 / 2) = 0.4
    let files = samples("midscale_by_hand", &[0.1, -0.3, 0.5]);
    let figures = measure::midscale_figures(&files).unwrap();
    let names: Vec<&str> = figures.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["inl_128_lsb_mean", "inl_128_lsb_sigma", "samples"]);
    assert!((figure(&figures, "inl_128_lsb_mean") - 0.1).abs() < CLOSE);
    assert!((figure(&figures, "inl_128_lsb_sigma") - 0.4).abs() < CLOSE);
    assert_eq!(figure(&figures, "samples"), 3.0);
    assert!((measure::midscale_inl(&files[1]).unwrap() + 0.3).abs() < CLOSE);

    let run = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .args(["measure", "midscale"])
        .args(&files)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&run.stdout);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    assert_eq!(said.lines().count(), 3, "{said}");
    assert!(said.lines().any(|l| l == "samples = 3"), "{said}");
}

#[test]
fn midscale_needs_two_samples() {
    let files = samples("midscale_two_samples", &[0.2, -0.2]);
    let two = measure::midscale_figures(&files).unwrap();
    assert!((figure(&two, "inl_128_lsb_sigma") - 0.2 * 2f64.sqrt()).abs() < CLOSE);
    for few in [&files[..1], &[]] {
        let message = measure::midscale_figures(few).unwrap_err().to_string();
        assert!(message.contains("two samples"), "{message}");
    }
    for args in [vec![files[0].clone()], vec![]] {
        let run = Command::new(env!("CARGO_BIN_EXE_bohtap"))
            .args(["measure", "midscale"])
            .args(&args)
            .output()
            .unwrap();
        assert!(!run.status.success(), "{args:?}");
        assert!(!String::from_utf8_lossy(&run.stdout).contains('='));
    }
}

#[test]
fn midscale_needs_codes_0_128_and_255_once() {
    let dir = scratch("midscale_codes");
    let exact = dir.join("exact.dat");
    sample(&exact, 0.05, &[0, 128, 255]);
    assert!((measure::midscale_inl(&exact).unwrap() - 0.05).abs() < CLOSE);

    for left_out in [0, 128, 255] {
        let path = dir.join(format!("no_{left_out}.dat"));
        let codes: Vec<usize> = [0, 127, 128, 255]
            .into_iter()
            .filter(|c| *c != left_out)
            .collect();
        sample(&path, 0.05, &codes);
        let message = measure::midscale_inl(&path).unwrap_err().to_string();
        assert!(
            message.contains(&format!("code {left_out} is missing")),
            "{message}"
        );
    }

    let twice = dir.join("twice.dat");
    sample(&twice, 0.05, &[0, 128, 200, 128, 255]);
    let message = measure::midscale_inl(&twice).unwrap_err().to_string();
    assert!(message.contains("code 128 appears twice"), "{message}");

    let beyond = dir.join("beyond.dat");
    sample(&beyond, 0.05, &[0, 128, 255, 256]);
    let message = measure::midscale_inl(&beyond).unwrap_err().to_string();
    assert!(message.contains("not a code"), "{message}");
}

#[test]
fn midscale_span_must_rise() {
    let dir = scratch("midscale_span");
    // OUT255 - OUT0 of +1 uV passes, 0 and -1 uV fail
    for (name, span, passes) in [
        ("up", MICROVOLT, true),
        ("flat", 0.0, false),
        ("down", -MICROVOLT, false),
    ] {
        let path = dir.join(format!("{name}.dat"));
        write_codes(
            &path,
            &[(0, 0.5), (128, 0.5 + span / 2.0), (255, 0.5 + span)],
        );
        let got = measure::midscale_inl(&path);
        assert_eq!(got.is_ok(), passes, "{name}: {got:?}");
    }
}

#[test]
fn midscale_refuses_garbled_and_missing_samples() {
    let files = samples("midscale_garbled", &[0.1, -0.1]);
    for bad in ["nan.txt", "word.txt", "empty.txt", "missing.txt"] {
        let mut all = files.clone();
        all.push(case(bad));
        assert!(measure::midscale_figures(&all).is_err(), "{bad}");
        all.reverse();
        assert!(measure::midscale_figures(&all).is_err(), "{bad} first");
    }
    let dir = scratch("midscale_garbled");
    let short = dir.join("short.dat");
    std::fs::write(&short, "0 0.1\n128\n255 1.12\n").unwrap();
    let message = measure::midscale_inl(&short).unwrap_err().to_string();
    assert!(message.contains("1 values where 2 belong"), "{message}");
}

// AGREEMENT OF TWO RUNS

fn bohtap_agree(before: &Path, after: &Path, within: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .args(["measure", "agree"])
        .arg(before)
        .arg(after)
        .args(["--within", within])
        .output()
        .unwrap()
}

fn printed(said: &str, name: &str) -> f64 {
    said.lines()
        .find_map(|l| l.strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} in {said}"))
        .parse()
        .unwrap()
}

#[test]
fn agree_at_its_bound() {
    let dir = scratch("agree_at_its_bound");
    let before = dir.join("before.dat");
    write_curve(&before, &ramp());

    // change at code 100 in LSB of 1 mV, and whether 0.002 LSB holds it
    for (change, passes) in [
        (0.00199, true),
        (0.00201, false),
        (-0.00199, true),
        (-0.00201, false),
    ] {
        let mut volts = ramp();
        volts[100] += change * MILLIVOLT;
        let after = dir.join(format!("after_{change}.dat"));
        write_curve(&after, &volts);

        let agreement = measure::agreement(&before, &after).unwrap();
        assert_eq!(agreement.code, 100);
        assert!((agreement.largest - change.abs()).abs() < CLOSE);
        assert!((agreement.lsb - MILLIVOLT).abs() < 1e-15);
        assert_eq!(agreement.within(0.002).is_ok(), passes, "{change}");

        let run = bohtap_agree(&before, &after, "0.002");
        let said = String::from_utf8_lossy(&run.stdout);
        let error = String::from_utf8_lossy(&run.stderr);
        assert_eq!(run.status.success(), passes, "{change}: {said}{error}");
        assert!((printed(&said, "out_change_max_lsb") - change.abs()).abs() < CLOSE);
        assert_eq!(printed(&said, "out_change_worst_code"), 100.0);
        if !passes {
            assert!(error.contains("at code 100, more than 0.002"), "{error}");
        }
    }
}

#[test]
fn agree_picks_the_largest_change_in_both_orders() {
    let dir = scratch("agree_picks_the_largest_change_in_both_orders");
    let before = dir.join("before.dat");
    write_curve(&before, &ramp());

    // changes at both ends, LSB still from the endpoints of the first run
    for (first, last, code) in [(0.0015, -0.001, 0), (0.001, -0.0015, 255)] {
        let mut volts = ramp();
        volts[0] += first * MILLIVOLT;
        volts[255] += last * MILLIVOLT;
        let after = dir.join(format!("after_{first}.dat"));
        write_curve(&after, &volts);

        let agreement = measure::agreement(&before, &after).unwrap();
        assert_eq!(agreement.code, code);
        assert!((agreement.largest - 0.0015).abs() < CLOSE);
        assert!((agreement.lsb - MILLIVOLT).abs() < 1e-15);
    }
}

#[test]
fn agree_takes_the_carry_codes() {
    let dir = scratch("agree_takes_the_carry_codes");
    let before = dir.join("before.dat");
    let after = dir.join("after.dat");
    carry_file(&before, &[]);

    // 32 codes, the LSB over the 255 codes from 0 to 255
    for (shift, code) in [(0.0008, 16), (-0.0016, 240)] {
        carry_file(&after, &[(1, 0.0012), (15, shift)]);
        let agreement = measure::agreement(&before, &after).unwrap();
        assert_eq!(agreement.code, code, "{shift}");
        assert!((agreement.largest - shift.abs().max(0.0012)).abs() < CLOSE);
        assert!((agreement.lsb - MILLIVOLT).abs() < 1e-15);
    }

    let two = dir.join("two.dat");
    write_codes(&two, &[(0, 0.0), (255, 0.255)]);
    let agreement = measure::agreement(&two, &two).unwrap();
    assert_eq!(agreement.largest, 0.0);
    assert!((agreement.lsb - MILLIVOLT).abs() < 1e-15);
}

#[test]
fn agree_refuses_bad_files() {
    let dir = scratch("agree_refuses_bad_files");
    let full = dir.join("full.dat");
    write_curve(&full, &ramp());
    let carry = dir.join("carry.dat");
    carry_file(&carry, &[]);
    let one = dir.join("one.dat");
    write_codes(&one, &[(7, 0.007)]);
    let flat = dir.join("flat.dat");
    write_codes(&flat, &[(0, 0.5), (128, 0.5), (255, 0.5)]);
    let repeated = dir.join("repeated.dat");
    let mut codes: Vec<(usize, f64)> = ramp().into_iter().enumerate().collect();
    codes.insert(10, (5, 0.005));
    write_codes(&repeated, &codes);

    // before, after, and what the refusal says
    let cases = [
        (case("missing.txt"), full.clone(), "missing.txt"),
        (full.clone(), case("missing.txt"), "missing.txt"),
        (case("word.txt"), full.clone(), "'vout' is not a number"),
        (full.clone(), case("word.txt"), "'vout' is not a number"),
        (
            full.clone(),
            case("nan.txt"),
            "'nan' is not a finite number",
        ),
        (
            case("nan.txt"),
            full.clone(),
            "'nan' is not a finite number",
        ),
        (full.clone(), case("empty.txt"), "no values"),
        (full.clone(), case("codes_255.txt"), "1 codes missing: 200"),
        (
            case("codes_255.txt"),
            full.clone(),
            "code 200 does not belong here",
        ),
        (full.clone(), carry.clone(), "codes missing"),
        (carry.clone(), full.clone(), "code 1 does not belong here"),
        (repeated.clone(), full.clone(), "code 5 appears twice"),
        (full.clone(), repeated.clone(), "code 5 appears twice"),
        (one.clone(), one.clone(), "two or more"),
        (flat.clone(), flat.clone(), "LSB of 0 V"),
    ];
    for (before, after, says) in cases {
        let name = format!("{} against {}", before.display(), after.display());
        let message = measure::agreement(&before, &after).unwrap_err().to_string();
        assert!(message.contains(says), "{name}: {message}");

        let run = bohtap_agree(&before, &after, "0.002");
        let error = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success(), "{name}");
        assert!(error.contains(says), "{name}: {error}");
        assert!(
            !String::from_utf8_lossy(&run.stdout).contains('='),
            "{name}"
        );
    }
}

#[test]
fn agree_refuses_a_bound_that_is_not_a_bound() {
    let dir = scratch("agree_refuses_a_bound_that_is_not_a_bound");
    let before = dir.join("before.dat");
    write_curve(&before, &ramp());
    let agreement = measure::agreement(&before, &before).unwrap();
    assert!(agreement.within(0.0).is_ok());
    for bound in [f64::NAN, -0.001, f64::INFINITY] {
        assert!(agreement.within(bound).is_err(), "{bound}");
    }
    for bound in ["nan", "-0.001", "inf"] {
        assert!(
            !bohtap_agree(&before, &before, bound).status.success(),
            "{bound}"
        );
    }
}

// THE FASTER STATIC AND CARRY DECKS

#[test]
fn klu_decks_agree_with_the_sparse_solver() {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/decks_klu");
    // the deck's own files, then the same runs at 13 digits
    for deck in [
        "static_tt",
        "static_ss_cold_rc",
        "static_ff_hot_lv",
        "carry_tt",
    ] {
        for digits in ["", "_full"] {
            let pair = format!("{deck}{digits}");
            let before = dir.join(format!("{deck}_before{digits}.dat"));
            let after = dir.join(format!("{deck}_after{digits}.dat"));
            let agreement = measure::agreement(&before, &after).unwrap();
            assert!(agreement.within(0.002).is_ok(), "{pair}: {agreement:?}");

            let run = bohtap_agree(&before, &after, "0.002");
            let said = String::from_utf8_lossy(&run.stdout);
            assert!(
                run.status.success(),
                "{pair}: {said}{}",
                String::from_utf8_lossy(&run.stderr)
            );
            assert!(
                printed(&said, "out_change_max_lsb") <= 0.002,
                "{pair}: {said}"
            );
        }
    }
}
