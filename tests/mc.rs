use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::SystemTime;

use bohtap::design::{Design, Unit};
use bohtap::mc::{self, CornerRuns, Limits, Sample, UnitsCheck};
use bohtap::measure::{self, CODES};
use bohtap::model::mismatch::Variation;
use bohtap::spec;

const MILLIVOLT: f64 = 1e-3;
const CLOSE: f64 = 1e-9;
const DROP: f64 = 0.0375; // V across one coarse unit

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/mc").join(name)
}

fn scratch(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mc").join(test);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn ramp() -> Vec<f64> {
    (0..CODES).map(|c| c as f64 * MILLIVOLT).collect()
}

/// A ramp of 1 mV steps with `inl` LSB added at code 128 and at code 64, so that the
/// mid-scale INL and the worst INL are both set.
fn curve(midscale: f64, worst: f64) -> Vec<f64> {
    let mut volts = ramp();
    volts[128] += midscale * MILLIVOLT;
    volts[64] += worst * MILLIVOLT;
    volts
}

/// A sample folder as tb/mc.sh leaves it after a good run.
fn write_sample(runs: &Path, corner: &str, seed: u32, volts: &[f64]) -> PathBuf {
    let dir = runs.join(corner).join(seed.to_string());
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(mc::DECK), "* dac8 static transfer\n").unwrap();
    let mut data = String::from("* code, OUT in V\n");
    for (code, v) in volts.iter().enumerate() {
        writeln!(data, "{code} {v}").unwrap();
    }
    std::fs::write(dir.join(mc::DATA), data).unwrap();
    let mut figures = String::new();
    for (name, value) in measure::static_figures(&dir.join(mc::DATA)).unwrap() {
        writeln!(figures, "{name} = {value}").unwrap();
    }
    std::fs::write(dir.join(mc::FIGURES), figures).unwrap();
    dir
}

fn write_units(path: &Path, ratio: impl Fn(usize) -> f64) {
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    let mut text = String::from("* code, drop across XR8_0 and across XR8_1 in V\n");
    for code in 0..CODES {
        writeln!(text, "{code} {DROP} {}", DROP * ratio(code)).unwrap();
    }
    std::fs::write(path, text).unwrap();
}

fn good_units(units: &Path) {
    write_units(&units.join("tt/none/units.dat"), |_| 1.0);
    write_units(&units.join("tt/1/units.dat"), |_| 1.004);
    write_sample(units, "tt", 1, &ramp());
    write_sample(units, "tt", 2, &curve(0.0, 0.25));
    std::fs::rename(
        units.join("tt/2/static.figures"),
        units.join("tt/none/static.figures"),
    )
    .unwrap();
}

fn sample(seed: u32, inl: f64, dnl: f64, monotonic: bool) -> Sample {
    Sample {
        seed,
        inl,
        inl_code: 64,
        dnl,
        dnl_code: 65,
        monotonic,
        midscale_inl: 0.0,
        finished: SystemTime::UNIX_EPOCH,
    }
}

fn locked() -> Limits {
    Limits::from_rows(&spec::rows(&root().join("signoff/dac8.limits.toml")).unwrap()).unwrap()
}

fn options(runs: &Path, units: &Path, limits: &str, out: &Path) -> mc::Options {
    mc::Options {
        runs: runs.to_path_buf(),
        units: units.to_path_buf(),
        design: root().join("design/dac8.toml"),
        limits: root().join(limits),
        samples: 500,
        out: out.to_path_buf(),
    }
}

fn refused(result: Result<impl std::fmt::Debug, bohtap::Error>, fragment: &str) {
    match result {
        Ok(value) => panic!("accepted where '{fragment}' belongs: {value:?}"),
        Err(e) => assert!(e.to_string().contains(fragment), "{e}"),
    }
}

// FIGURES FILE

#[test]
fn figures_file_as_measure_writes_it() {
    let runs = scratch("figures_file_as_measure_writes_it");
    let dir = write_sample(&runs, "tt", 1, &curve(0.25, -0.5));

    let printed = mc::read_printed(&dir.join(mc::FIGURES)).unwrap();
    assert!((printed.inl - 0.5).abs() < CLOSE);
    assert_eq!(printed.inl_code, 64);
    assert!(printed.monotonic);

    let read = mc::read_sample(&dir, 1).unwrap();
    assert!((read.midscale_inl - 0.25).abs() < CLOSE);
}

#[test]
fn bad_figures_files_are_refused() {
    for (name, fragment) in [
        ("figures_empty.txt", "no inl_abs_max_lsb"),
        ("figures_word.txt", "inl_abs_max_lsb is not a number"),
        ("figures_no_dnl.txt", "no dnl_abs_max_lsb"),
        ("figures_twice.txt", "appears twice"),
        ("figures_unknown.txt", "unknown figure t_settle_ns"),
        ("figures_nan.txt", "not finite"),
        ("figures_half.txt", "neither 0 nor 1"),
        ("figures_code.txt", "300 is not a code"),
        ("figures_no_equals.txt", "not a figure"),
        ("figures_missing.txt", "No such file"),
    ] {
        refused(mc::read_printed(&case(name)), fragment);
    }
}

#[test]
fn figures_of_another_curve_are_refused() {
    let runs = scratch("figures_of_another_curve_are_refused");
    let dir = write_sample(&runs, "tt", 1, &curve(0.0, 0.3));
    let mut data = String::from("* code, OUT in V\n");
    for (code, v) in curve(0.0, 0.4).iter().enumerate() {
        writeln!(data, "{code} {v}").unwrap();
    }
    std::fs::write(dir.join(mc::DATA), data).unwrap();
    refused(mc::read_sample(&dir, 1), "does not match");
}

// LIMITS

#[test]
fn limits_are_the_locked_rows() {
    assert_eq!(
        locked(),
        Limits {
            inl: 1.0,
            dnl: 0.5,
            monotonic: 1.0
        }
    );
    let tighter = spec::rows(&root().join("tests/cases/limits/inl_mc_08.toml")).unwrap();
    assert_eq!(Limits::from_rows(&tighter).unwrap().inl, 0.8);
    let without = spec::rows(&root().join("tests/cases/limits/no_inl_mc.toml")).unwrap();
    refused(Limits::from_rows(&without), "no row inl_mc");
}

#[test]
fn each_limit_just_past() {
    let limits = locked();
    assert!(limits.misses(&sample(1, 1.0, 0.5, true)).is_empty());

    let inl = limits.misses(&sample(1, 1.0 + 1e-9, 0.5, true));
    assert_eq!(inl.len(), 1);
    assert!(inl[0].starts_with("INL 1.0000 LSB at code 64"), "{inl:?}");

    let dnl = limits.misses(&sample(1, 1.0, 0.5 + 1e-9, true));
    assert_eq!(dnl.len(), 1);
    assert!(dnl[0].starts_with("DNL 0.5000 LSB at code 65"), "{dnl:?}");

    assert_eq!(
        limits.misses(&sample(1, 0.2, 0.2, false)),
        vec!["not monotonic".to_string()]
    );
}

// STATISTICS

#[test]
fn worst_of_two_samples_in_both_orders() {
    let limits = locked();
    // seed, INL and DNL of the two samples, and the seeds of the worst INL and DNL
    for (first, second, inl_seed, dnl_seed) in [
        ((1, 0.3, 0.4), (2, 0.6, 0.1), 2, 1),
        ((1, 0.6, 0.1), (2, 0.3, 0.4), 1, 2),
    ] {
        let a = sample(first.0, first.1, first.2, true);
        let b = sample(second.0, second.1, second.2, true);
        for samples in [vec![a.clone(), b.clone()], vec![b, a]] {
            let runs = CornerRuns {
                corner: "tt".into(),
                samples,
                running: Vec::new(),
            };
            let stats = mc::statistics(&runs, &limits).unwrap();
            assert_eq!(stats.worst_inl, Some((inl_seed, 0.6)));
            assert_eq!(stats.worst_dnl.map(|w| w.0), Some(dnl_seed));
            assert_eq!(stats.count, 2);
            assert!(stats.failing.is_empty());
        }
    }
}

#[test]
fn spread_by_hand() {
    let s = mc::spread(&[1.0, 2.0, 3.0, 4.0]).unwrap();
    assert!((s - (5.0f64 / 3.0).sqrt()).abs() < CLOSE);
    assert_eq!(mc::spread(&[0.3]), None);
    assert_eq!(mc::spread(&[]), None);
}

#[test]
fn correlation_by_hand() {
    assert!((mc::correlation(&[1.0, 2.0, 3.0], &[2.0, 4.0, 6.5]).unwrap() - 0.997949).abs() < 1e-6);
    assert!((mc::correlation(&[1.0, 2.0, 3.0], &[3.0, 2.0, 1.0]).unwrap() + 1.0).abs() < CLOSE);
    assert_eq!(mc::correlation(&[1.0, 2.0], &[1.0, 2.0]), None);
    assert_eq!(mc::correlation(&[1.0, 1.0, 1.0], &[1.0, 2.0, 3.0]), None);
}

#[test]
fn least_correlation_in_both_orders() {
    let corner = |name: &str, values: &[f64]| CornerRuns {
        corner: name.into(),
        samples: values
            .iter()
            .enumerate()
            .map(|(i, v)| Sample {
                midscale_inl: *v,
                ..sample(i as u32 + 1, 0.1, 0.1, true)
            })
            .collect(),
        running: Vec::new(),
    };
    let first = corner("tt", &[0.1, -0.1, 0.2, 0.0]);
    let close = corner("ss_cold", &[0.3, 0.1, 0.4, 0.2]);
    let loose = corner("ff_hot_lv", &[0.1, 0.1, 0.2, -0.1]);
    let loose_r = mc::correlation(&[0.1, -0.1, 0.2, 0.0], &[0.1, 0.1, 0.2, -0.1]).unwrap();
    for rest in [
        vec![close.clone(), loose.clone()],
        vec![loose.clone(), close.clone()],
    ] {
        let mut runs = vec![first.clone()];
        runs.extend(rest);
        let (least, seeds) = mc::least_correlation(&runs).unwrap();
        assert!((least - loose_r).abs() < CLOSE);
        assert_eq!(seeds, 4);
    }
    // a corner with two seeds in common gives no figure
    let short = corner("ss_hot", &[0.1, 0.2]);
    assert_eq!(mc::least_correlation(&[first, close, short]), None);
}

#[test]
fn model_sigma_by_hand() {
    let design = Design::read(&root().join("design/dac8.toml")).unwrap();
    let variation = Variation {
        sheet_pct_um: 1.5,
        width_um: 0.01,
        length_um: 0.01,
    };
    let unit = |w: f64, l: f64| {
        let sheet = 0.015 / (w * l).sqrt();
        let edge_w = 0.01 / l.sqrt() / w;
        let edge_l = 0.01 / w.sqrt() / l;
        (sheet * sheet + edge_w * edge_w + edge_l * edge_l).sqrt()
    };
    let mut sized = design.clone();
    sized.rc_unit = Unit {
        width_nm: 4000,
        length_nm: 5500,
    };
    sized.rf_unit = Unit {
        width_nm: 500,
        length_nm: 6615,
    };
    // two units a segment, eight segments a half string, half the difference of two halves
    let coarse = unit(4.0, 5.5) / 2f64.sqrt() / 8f64.sqrt() / 2f64.sqrt() * 256.0 / 2.0;
    let fine = unit(0.5, 6.615) / 8f64.sqrt() / 2f64.sqrt() * 256.0 / 32.0;
    let model = mc::model_sigma(&sized, &variation).unwrap();
    assert!((model - (coarse + fine)).abs() < 1e-12, "{model}");
    assert!((model - 0.102).abs() < 0.001, "{model}");
}

// SAMPLE FOLDERS

#[test]
fn summary_of_two_corners() {
    let dir = scratch("summary_of_two_corners");
    let (runs, units) = (dir.join("runs"), dir.join("units"));
    good_units(&units);
    for (seed, midscale, worst) in [(1, 0.1, 0.2), (2, -0.1, 1.2), (3, 0.3, 0.4)] {
        write_sample(&runs, "ss_cold", seed, &curve(midscale, worst));
        write_sample(&runs, "ff_hot_lv", seed, &curve(midscale, 0.1));
    }
    let out = dir.join("doc/monte_carlo.rst");
    let options = options(&runs, &units, "tests/cases/limits/two_corners.toml", &out);

    let said = mc::summarise(&options).unwrap();
    assert!(
        said.contains("ss_cold samples=3 running=0 worst_inl=1.200(seed2)"),
        "{said}"
    );
    assert!(said.contains("ff_hot_lv samples=3"), "{said}");
    let row = said
        .lines()
        .find(|l| l.starts_with("bohtap:mc:ss_cold:2 "))
        .unwrap_or_else(|| panic!("no pending row in {said}"));
    assert!(
        row.contains("INL 1.2000 LSB at code 64 above 1 LSB"),
        "{row}"
    );
    assert!(!said.contains("bohtap:mc:ff_hot_lv"), "{said}");

    let text = std::fs::read_to_string(&out).unwrap();
    let first = text.lines().next().unwrap();
    assert!(
        first.starts_with(".. Generated by ``bohtap mc --runs"),
        "{first}"
    );
    assert!(
        text.contains("6 of the 1000 samples had finished"),
        "{text}"
    );
    // the mid-scale INL of the three samples is 0.1, -0.1 and 0.3 LSB
    let sigma = mc::spread(&[0.1, -0.1, 0.3]).unwrap();
    assert!(text.contains(&format!("     - {sigma:.4}\n")), "{text}");
    assert!(text.contains("     - 1.200 (seed 2)\n"), "{text}");
    assert!(text.contains("INL 0.250 LSB and DNL 0.250 LSB"), "{text}");
    assert!(
        text.contains("with that of ``ss_cold`` by at least 1.000"),
        "{text}"
    );
}

#[test]
fn failed_and_stopped_runs_fail_the_summary() {
    let dir = scratch("failed_and_stopped_runs_fail_the_summary");
    let units = dir.join("units");
    good_units(&units);
    let corners = vec!["tt".to_string()];

    // a deck and a log but no figures
    let runs = dir.join("failed");
    write_sample(&runs, "tt", 1, &ramp());
    let failed = runs.join("tt/2");
    std::fs::create_dir_all(&failed).unwrap();
    std::fs::write(failed.join(mc::DECK), "* deck\n").unwrap();
    refused(mc::read_runs(&runs, &corners, 500), "a deck and no figures");

    // the marker of a run whose process is gone
    std::fs::write(failed.join(mc::RUNNING), "4194304\n").unwrap();
    refused(mc::read_runs(&runs, &corners, 500), "a deck and no figures");

    // a folder without a deck
    let bare = dir.join("bare");
    write_sample(&bare, "tt", 1, &ramp());
    std::fs::create_dir_all(bare.join("tt/3")).unwrap();
    refused(
        mc::read_runs(&bare, &corners, 500),
        "neither a deck nor figures",
    );

    // a garbled figures file beside good samples
    let garbled = dir.join("garbled");
    write_sample(&garbled, "tt", 1, &ramp());
    let bad = write_sample(&garbled, "tt", 2, &ramp());
    std::fs::copy(case("figures_word.txt"), bad.join(mc::FIGURES)).unwrap();
    refused(mc::read_runs(&garbled, &corners, 500), "is not a number");

    let out = dir.join("monte_carlo.rst");
    let cli = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("mc")
        .arg("--runs")
        .arg(&runs)
        .arg("--units")
        .arg(&units)
        .arg("--limits")
        .arg(root().join("signoff/dac8.limits.toml"))
        .arg("--design")
        .arg(root().join("design/dac8.toml"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(!cli.status.success());
    assert!(String::from_utf8_lossy(&cli.stderr).contains("a deck and no figures"));
    assert!(!out.exists());
}

#[test]
fn a_live_run_is_counted_apart() {
    let dir = scratch("a_live_run_is_counted_apart");
    let runs = dir.join("runs");
    write_sample(&runs, "tt", 1, &ramp());
    let live = runs.join("tt/2");
    std::fs::create_dir_all(&live).unwrap();
    std::fs::write(live.join(mc::DECK), "* deck\n").unwrap();
    // the last word of the command line is $0 of the shell, so /proc shows mc.sh
    let mut child = Command::new("sh")
        .args(["-c", "sleep 30; true", "tb/mc.sh"])
        .spawn()
        .unwrap();
    std::fs::write(live.join(mc::RUNNING), format!("{}\n", child.id())).unwrap();
    // Until the child has run exec, /proc shows the test's own command line; on a loaded
    // machine that took long enough for the read to find no tb/mc.sh.
    let cmdline = format!("/proc/{}/cmdline", child.id());
    let started = (0..2000).any(|_| {
        let seen = std::fs::read(&cmdline)
            .is_ok_and(|c| String::from_utf8_lossy(&c).contains("mc.sh"));
        if !seen {
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
        seen
    });
    assert!(started, "the stand-in for tb/mc.sh did not start");
    let read = mc::read_runs(&runs, &["tt".to_string()], 500);
    child.kill().unwrap();
    child.wait().unwrap();
    let read = read.unwrap();
    assert_eq!(read[0].samples.len(), 1);
    assert_eq!(read[0].running, vec![2]);
}

#[test]
fn no_samples_fail_the_summary() {
    let dir = scratch("no_samples_fail_the_summary");
    let corners = vec!["tt".to_string(), "ff_hot_lv".to_string()];
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    refused(mc::read_runs(&empty, &corners, 500), "no finished sample");
    refused(
        mc::read_runs(&dir.join("absent"), &corners, 500),
        "No such file",
    );
    std::fs::create_dir_all(empty.join("tt")).unwrap();
    refused(mc::read_runs(&empty, &corners, 500), "no finished sample");
}

#[test]
fn stray_folders_are_refused() {
    let dir = scratch("stray_folders_are_refused");
    let corners = vec!["tt".to_string()];
    for (name, folder, fragment) in [
        ("corner", "nokit", "not a corner"),
        ("leading_zero", "tt/01", "not a seed folder"),
        ("zero", "tt/0", "not a seed folder"),
        ("word", "tt/last", "not a seed folder"),
        ("beyond", "tt/501", "beyond the 500 asked"),
    ] {
        let runs = dir.join(name);
        write_sample(&runs, "tt", 1, &ramp());
        std::fs::create_dir_all(runs.join(folder)).unwrap();
        refused(mc::read_runs(&runs, &corners, 500), fragment);
    }
    let runs = dir.join("file");
    write_sample(&runs, "tt", 1, &ramp());
    std::fs::write(runs.join("tt/2"), "").unwrap();
    refused(mc::read_runs(&runs, &corners, 500), "not a seed folder");
}

// INSTANCE CHECK

fn check(nominal: impl Fn(usize) -> f64, sample: impl Fn(usize) -> f64) -> UnitsCheck {
    let nominal: Vec<f64> = (0..CODES).map(nominal).collect();
    let sample: Vec<f64> = (0..CODES).map(sample).collect();
    UnitsCheck::of(&nominal, &sample, mc::UNIT_TOLERANCE)
}

#[test]
fn units_check_just_past_its_tolerance() {
    let tol = mc::UNIT_TOLERANCE;
    let step = |size: f64| move |code: usize| 1.0 + if code == 200 { size } else { 0.0 };

    // a ratio that moves by just under the tolerance over the codes keeps its value
    assert!(
        check(step(0.99 * tol), |c| 1.004 + step(0.99 * tol)(c) - 1.0)
            .misses()
            .is_empty()
    );
    let moving = check(step(1.01 * tol), |_| 1.004).misses();
    assert_eq!(moving.len(), 1, "{moving:?}");
    assert!(
        moving[0].starts_with("the nominal ratio moves"),
        "{moving:?}"
    );
    let moving = check(|_| 1.0, |c| 1.004 + step(1.01 * tol)(c) - 1.0).misses();
    assert!(
        moving[0].starts_with("the sample ratio moves"),
        "{moving:?}"
    );

    // the sample must lie off the nominal ratio by more than the tolerance, above or below
    for sign in [1.0, -1.0] {
        assert!(
            check(|_| 1.0, |_| 1.0 + sign * 1.01 * tol)
                .misses()
                .is_empty()
        );
        let near = check(|_| 1.0, |_| 1.0 + sign * 0.99 * tol).misses();
        assert_eq!(near.len(), 1, "{near:?}");
        assert!(near[0].contains("comes within"), "{near:?}");
    }
}

#[test]
fn units_ratio_from_the_drops() {
    let dir = scratch("units_ratio_from_the_drops");
    let path = dir.join("units.dat");
    write_units(&path, |code| 1.0 + code as f64 * 1e-6);
    let ratios = mc::read_ratios(&path).unwrap();
    assert_eq!(ratios.len(), CODES);
    assert!((ratios[0] - 1.0).abs() < CLOSE);
    assert!((ratios[255] - 1.000255).abs() < CLOSE);
}

#[test]
fn bad_units_files_are_refused() {
    for (name, fragment) in [
        ("units_word.dat", "'drop' is not a number"),
        ("units_negative.dat", "without a positive drop"),
        ("units_twice.dat", "code 0 appears twice"),
        ("units_short.dat", "254 codes missing"),
        ("units_nodes.dat", "4 values where 3 belong"),
        ("units_missing.dat", "No such file"),
    ] {
        refused(mc::read_ratios(&case(name)), fragment);
    }
}

#[test]
fn instance_check_that_misses_fails_the_summary_and_the_command() {
    let dir = scratch("instance_check_that_misses");
    let (runs, units) = (dir.join("runs"), dir.join("units"));
    write_sample(&runs, "tt", 1, &ramp());
    write_units(&units.join("tt/none/units.dat"), |_| 1.0);
    write_units(&units.join("tt/1/units.dat"), |_| 1.0);
    let options = options(
        &runs,
        &units,
        "signoff/dac8.limits.toml",
        &dir.join("out.rst"),
    );
    refused(mc::summarise(&options), "comes within");

    let cli = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("mc-units")
        .arg(units.join("tt/none/units.dat"))
        .arg(units.join("tt/1/units.dat"))
        .output()
        .unwrap();
    assert!(!cli.status.success());
    assert!(String::from_utf8_lossy(&cli.stdout).contains("shift_min = 0.000e0"));

    // a good pair without the nominal run's figures
    write_units(&units.join("tt/1/units.dat"), |_| 1.004);
    refused(mc::summarise(&options), "static.figures: No such file");
}

// SAMPLE SCRIPT

/// Runs tb/mc.sh with tests/cases/mc/bin/ngspice in place of ngspice.
fn script(dir: &Path, corner: &str, seed: &str, env: &[(&str, PathBuf)]) -> std::process::Output {
    let path = format!(
        "{}:{}",
        case("bin").display(),
        std::env::var("PATH").unwrap_or_default()
    );
    let mut command = Command::new("sh");
    command
        .arg(root().join("tb/mc.sh"))
        .args([corner, seed])
        .env("PATH", path)
        .env("BOHTAP", env!("CARGO_BIN_EXE_bohtap"))
        .env("MC_RUNS", dir.join("runs"))
        .env("MC_NETLIST", dir.join("dac8.spice"))
        .env_remove("FAKE_LOG")
        .env_remove("FAKE_DATA")
        .env_remove("FAKE_STATUS");
    for (name, value) in env {
        command.env(name, value);
    }
    command.output().unwrap()
}

fn script_folder(test: &str) -> PathBuf {
    let dir = scratch(test);
    std::fs::write(dir.join("dac8.spice"), "* dac8 netlist\n").unwrap();
    let mut data = String::from("* code, OUT in V\n");
    for (code, v) in curve(0.1, 0.2).iter().enumerate() {
        writeln!(data, "{code} {v}").unwrap();
    }
    std::fs::write(dir.join("good.dat"), data).unwrap();
    std::fs::write(dir.join("short.dat"), "* code, OUT in V\n0 0.0\n1 0.001\n").unwrap();
    dir
}

#[test]
fn script_writes_a_sample_folder() {
    let dir = script_folder("script_writes_a_sample_folder");
    let good = [
        ("FAKE_LOG", case("log_clean.txt")),
        ("FAKE_DATA", dir.join("good.dat")),
    ];
    let run = script(&dir, "tt", "3", &good);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let folder = dir.join("runs/tt/3");
    assert!(!folder.join(mc::RUNNING).exists());
    let sample = mc::read_sample(&folder, 3).unwrap();
    assert!((sample.midscale_inl - 0.1).abs() < CLOSE);

    let deck = std::fs::read_to_string(folder.join(mc::DECK)).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(
        lines[0],
        "* dac8 static transfer, all 256 codes; tt, mismatch seed 3"
    );
    assert!(
        lines[1].ends_with("cornerMOSlv.lib mos_tt_mismatch"),
        "{deck}"
    );
    assert!(
        lines[2].ends_with("cornerRES.lib res_typ_mismatch"),
        "{deck}"
    );
    assert!(
        lines[3].ends_with("cornerCAP.lib cap_typ_mismatch"),
        "{deck}"
    );
    assert_eq!(lines[4], ".option seed=3");
    let include = format!(".include {}", dir.join("dac8.spice").display());
    assert!(lines.contains(&include.as_str()), "{deck}");
    let bench = std::fs::read_to_string(root().join("tb/static.sp")).unwrap();
    assert!(deck.ends_with(&bench));

    let run = script(&dir, "ff_hot_lv", "none", &good);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let deck = std::fs::read_to_string(dir.join("runs/ff_hot_lv/none").join(mc::DECK)).unwrap();
    assert!(
        deck.starts_with("* dac8 static transfer, all 256 codes; ff_hot_lv, without mismatch\n")
    );
    assert!(deck.contains("cornerMOSlv.lib mos_ff\n"), "{deck}");
    assert!(deck.contains("cornerRES.lib res_wcs\n"), "{deck}");
    assert!(!deck.contains(".option seed"), "{deck}");
}

#[test]
fn script_passes_a_run_that_needs_source_stepping() {
    let dir = script_folder("script_passes_a_run_that_needs_source_stepping");
    let run = script(
        &dir,
        "ss_hot",
        "2",
        &[
            ("FAKE_LOG", case("log_source_stepping.txt")),
            ("FAKE_DATA", dir.join("good.dat")),
        ],
    );
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    assert!(dir.join("runs/ss_hot/2").join(mc::FIGURES).exists());
}

#[test]
fn script_fails_and_leaves_no_figures() {
    let dir = script_folder("script_fails_and_leaves_no_figures");
    let good = dir.join("good.dat");
    let clean = case("log_clean.txt");
    // corner, seed, what the stand-in does, and the message
    for (corner, seed, env, fragment) in [
        (
            "tt",
            "1",
            vec![
                ("FAKE_LOG", case("log_no_solution.txt")),
                ("FAKE_DATA", good.clone()),
            ],
            "ngspice reported an error",
        ),
        (
            "tt",
            "2",
            vec![("FAKE_LOG", clean.clone())],
            "wrote no static.dat",
        ),
        (
            "tt",
            "3",
            vec![
                ("FAKE_DATA", good.clone()),
                ("FAKE_STATUS", PathBuf::from("1")),
            ],
            "ngspice failed",
        ),
        (
            "tt",
            "4",
            vec![("FAKE_DATA", dir.join("short.dat"))],
            "bohtap measure static failed",
        ),
        (
            "nokit",
            "1",
            vec![("FAKE_DATA", good.clone())],
            "no corner nokit",
        ),
    ] {
        let run = script(&dir, corner, seed, &env);
        let said = String::from_utf8_lossy(&run.stderr);
        assert_eq!(run.status.code(), Some(1), "{corner} {seed}: {said}");
        assert!(said.contains(fragment), "{corner} {seed}: {said}");
        let folder = dir.join("runs").join(corner).join(seed);
        assert!(!folder.join(mc::FIGURES).exists(), "{corner} {seed}");
        assert!(!folder.join(mc::RUNNING).exists(), "{corner} {seed}");
    }
    refused(
        mc::read_corner(&dir.join("runs/tt"), "tt", 500),
        "a deck and no figures",
    );

    for seed in ["0", "01", "x", ""] {
        let run = script(&dir, "tt", seed, &[("FAKE_DATA", good.clone())]);
        assert_eq!(run.status.code(), Some(2), "seed '{seed}'");
    }

    std::fs::remove_file(dir.join("dac8.spice")).unwrap();
    let run = script(&dir, "tt", "5", &[("FAKE_DATA", good)]);
    assert_eq!(run.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&run.stderr).contains("no netlist"));
}
