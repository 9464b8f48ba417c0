use std::path::{Path, PathBuf};
use std::process::Command;

use bohtap::crossings::{self, Table};

const PAST: f64 = 1e-6; // past a limit, in the row's unit

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/crossings").join(name)
}

fn limits() -> PathBuf {
    root().join("signoff/dac8.limits.toml")
}

fn list() -> PathBuf {
    case("lists/two.txt")
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// A fresh copy of the case runs for one test.
fn runs(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("crossings")
        .join(test);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    copy_tree(&case("runs"), &dir);
    dir
}

fn figures(runs: &Path, crossing: &str, bench: &str) -> PathBuf {
    runs.join(crossing).join(bench).join("figures.txt")
}

/// Sets `key` in a figures file, which must hold it already.
fn set(runs: &Path, crossing: &str, bench: &str, key: &str, value: &str) {
    let path = figures(runs, crossing, bench);
    let text = std::fs::read_to_string(&path).unwrap();
    let prefix = format!("{key} = ");
    assert!(
        text.lines().any(|l| l.starts_with(&prefix)),
        "no {key} in {}",
        path.display()
    );
    let edited: Vec<String> = text
        .lines()
        .map(|l| {
            if l.starts_with(&prefix) {
                format!("{prefix}{value}")
            } else {
                l.to_string()
            }
        })
        .collect();
    std::fs::write(&path, edited.join("\n") + "\n").unwrap();
}

/// Sets one settle step and the bench's worst figure with it, as `bohtap measure settle` would.
fn set_step(runs: &Path, crossing: &str, step: (usize, usize), ns: f64) {
    set(
        runs,
        crossing,
        "settle",
        &format!("t_{}_{}_ns", step.0, step.1),
        &ns.to_string(),
    );
    let path = figures(runs, crossing, "settle");
    let text = std::fs::read_to_string(&path).unwrap();
    let worst = text
        .lines()
        .filter(|l| l.starts_with("t_") && !l.starts_with("t_settle_ns"))
        .map(|l| l.split_once(" = ").unwrap().1.parse::<f64>().unwrap())
        .fold(f64::NEG_INFINITY, f64::max);
    set(runs, crossing, "settle", "t_settle_ns", &worst.to_string());
}

fn table(runs: &Path) -> Table {
    crossings::table(runs, &list(), &limits()).unwrap()
}

fn refusal(runs: &Path, list: &Path, limits: &Path) -> String {
    match crossings::table(runs, list, limits) {
        Ok(t) => panic!("a table was made: {t:?}"),
        Err(e) => e.to_string(),
    }
}

fn missed(table: &Table, crossing: &str) -> Vec<String> {
    table
        .lines
        .iter()
        .find(|l| l.crossing.name == crossing)
        .unwrap()
        .missed
        .clone()
}

fn limit_of(table: &Table, row: &str) -> (Option<f64>, Option<f64>) {
    let limit = table.limits.iter().find(|l| l.name == row).unwrap();
    (limit.min, limit.max)
}

// GOOD RUNS

#[test]
fn good_runs_give_every_line() {
    let table = table(&case("runs"));
    assert_eq!(table.lines.len(), 2);
    let names: Vec<&str> = table
        .lines
        .iter()
        .map(|l| l.crossing.name.as_str())
        .collect();
    assert_eq!(names, ["ss_wcs_cold_lv", "fs_typ_hot_hv"]);

    let first = &table.lines[0];
    assert_eq!(first.corner.as_deref(), Some("ss_cold_rc"));
    assert_eq!(first.values, [0.104, 0.126, 1.0, 176.4]);
    assert_eq!(first.slowest, (255, 119));
    assert!(first.missed.is_empty());

    let second = &table.lines[1];
    assert_eq!(second.corner, None);
    assert_eq!(second.values, [0.251, 0.302, 1.0, 131.2]);
    assert_eq!(second.slowest, (0, 136));
    assert!(table.missed().is_empty());

    assert_eq!(table.vref, 1.2);
    assert_eq!(table.started, 1798174000);
    assert_eq!(table.finished, 1798174240);
    assert_eq!((table.shortest_run, table.longest_run), (80, 124));
}

#[test]
fn limits_come_from_the_specification() {
    let table = table(&case("runs"));
    assert_eq!(limit_of(&table, "dnl"), (None, Some(0.5)));
    assert_eq!(limit_of(&table, "inl"), (None, Some(1.0)));
    assert_eq!(limit_of(&table, "monotonic"), (Some(1.0), None));
    assert_eq!(limit_of(&table, "settle"), (None, Some(300.0)));
}

#[test]
fn table_text_names_its_command_and_runs() {
    let dir = runs("table_text_names_its_command_and_runs");
    let out = dir.join("doc/crossings.rst");
    crossings::write(&dir, &list(), &limits(), &out).unwrap();
    let text = std::fs::read_to_string(&out).unwrap();
    let first = text.lines().next().unwrap();
    assert!(
        first.starts_with(".. Generated by `bohtap crossings --runs "),
        "{first}"
    );
    assert!(
        first.contains(&format!("--out {}", out.display())),
        "{first}"
    );
    assert!(text.contains("2026-12-25 04:46 UTC"), "{text}");
    assert!(text.contains("255→119"), "{text}");
    assert!(text.contains("``ss_cold_rc``"), "{text}");
    assert!(
        text.contains("Every row is met at every crossing."),
        "{text}"
    );
}

// LIMITS

#[test]
fn just_past_each_upper_limit() {
    for (row, bench, key) in [
        ("dnl", "static", "dnl_abs_max_lsb"),
        ("inl", "static", "inl_abs_max_lsb"),
        ("settle", "settle", "t_255_119_ns"),
    ] {
        let max = limit_of(&table(&case("runs")), row).1.unwrap();
        for (value, misses) in [(max + PAST, true), (max, false), (max - PAST, false)] {
            let dir = runs(&format!("just_past_{row}"));
            if bench == "settle" {
                set_step(&dir, "fs_typ_hot_hv", (255, 119), value);
            } else {
                set(&dir, "fs_typ_hot_hv", bench, key, &value.to_string());
            }
            let table = table(&dir);
            let expected: Vec<String> = if misses { vec![row.into()] } else { vec![] };
            assert_eq!(
                missed(&table, "fs_typ_hot_hv"),
                expected,
                "{row} at {value}"
            );
            assert!(missed(&table, "ss_wcs_cold_lv").is_empty());
        }
    }
}

#[test]
fn monotonic_on_both_sides_of_its_limit() {
    for (value, misses) in [("0", true), ("1", false)] {
        let dir = runs("monotonic_on_both_sides_of_its_limit");
        set(&dir, "ss_wcs_cold_lv", "static", "monotonic", value);
        let expected: Vec<String> = if misses {
            vec!["monotonic".into()]
        } else {
            vec![]
        };
        assert_eq!(
            missed(&table(&dir), "ss_wcs_cold_lv"),
            expected,
            "monotonic = {value}"
        );
    }
}

#[test]
fn a_miss_is_written_and_then_fails() {
    let dir = runs("a_miss_is_written_and_then_fails");
    set_step(&dir, "ss_wcs_cold_lv", (0, 136), 300.5);
    set(&dir, "fs_typ_hot_hv", "static", "dnl_abs_max_lsb", "0.51");
    let out = dir.join("crossings.rst");
    let error = crossings::write(&dir, &list(), &limits(), &out).unwrap_err();
    let message = error.to_string();
    assert!(
        message.contains("ss_wcs_cold_lv misses settle"),
        "{message}"
    );
    assert!(message.contains("fs_typ_hot_hv misses dnl"), "{message}");
    let text = std::fs::read_to_string(&out).unwrap();
    assert!(
        text.contains(
            "2 of the 2 crossings miss a row: ``ss_wcs_cold_lv`` (settle), ``fs_typ_hot_hv`` (dnl)."
        ),
        "{text}"
    );
    assert!(text.contains("0→136"), "{text}");
}

// WORST VALUES

#[test]
fn slowest_step_in_both_orders() {
    for (first, second, slowest) in [(201.0, 200.0, (0, 136)), (200.0, 201.0, (255, 119))] {
        let dir = runs("slowest_step_in_both_orders");
        set_step(&dir, "fs_typ_hot_hv", (0, 136), first);
        set_step(&dir, "fs_typ_hot_hv", (255, 119), second);
        let line = table(&dir).lines[1].clone();
        assert_eq!(line.slowest, slowest);
        assert_eq!(line.values[3], 201.0);
    }
}

#[test]
fn equal_steps_name_the_first_in_bench_order() {
    let dir = runs("equal_steps_name_the_first_in_bench_order");
    set_step(&dir, "fs_typ_hot_hv", (255, 135), 150.0);
    set_step(&dir, "fs_typ_hot_hv", (0, 120), 150.0);
    assert_eq!(table(&dir).lines[1].slowest, (0, 120));
}

#[test]
fn worst_crossing_in_both_orders() {
    // dnl is held to a max and monotonic to a min, so the worst is the largest and the least
    for (row, key, a, b, worst) in [
        ("dnl", "dnl_abs_max_lsb", "0.31", "0.30", 0),
        ("dnl", "dnl_abs_max_lsb", "0.30", "0.31", 1),
        ("dnl", "dnl_abs_max_lsb", "0.30", "0.30", 0),
        ("monotonic", "monotonic", "0", "1", 0),
        ("monotonic", "monotonic", "1", "0", 1),
    ] {
        let dir = runs("worst_crossing_in_both_orders");
        set(&dir, "ss_wcs_cold_lv", "static", key, a);
        set(&dir, "fs_typ_hot_hv", "static", key, b);
        let table = table(&dir);
        let k = table.limits.iter().position(|l| l.name == row).unwrap();
        assert_eq!(table.worst(k), worst, "{row} {a} {b}");
    }
}

#[test]
fn worst_settle_crossing_in_both_orders() {
    for (a, b, worst) in [(190.0, 189.0, 0), (189.0, 190.0, 1)] {
        let dir = runs("worst_settle_crossing_in_both_orders");
        set_step(&dir, "ss_wcs_cold_lv", (255, 119), a);
        set_step(&dir, "fs_typ_hot_hv", (0, 136), b);
        assert_eq!(table(&dir).worst(3), worst, "{a} {b}");
    }
}

// MISSING RUNS

#[test]
fn a_missing_figures_file_fails() {
    let dir = runs("a_missing_figures_file_fails");
    std::fs::remove_file(figures(&dir, "fs_typ_hot_hv", "static")).unwrap();
    let message = refusal(&dir, &list(), &limits());
    assert!(message.contains("1 problem in the 4 runs"), "{message}");
    assert!(
        message.contains("fs_typ_hot_hv/static: the run failed or was stopped"),
        "{message}"
    );
}

#[test]
fn a_finished_run_without_figures_fails() {
    let dir = runs("a_finished_run_without_figures_fails");
    let path = figures(&dir, "ss_wcs_cold_lv", "settle");
    std::fs::rename(&path, path.with_file_name("run.txt")).unwrap();
    let message = refusal(&dir, &list(), &limits());
    assert!(
        message.contains("ss_wcs_cold_lv/settle: the run finished but was not measured"),
        "{message}"
    );
}

#[test]
fn a_crossing_never_run_fails() {
    let dir = runs("a_crossing_never_run_fails");
    std::fs::remove_dir_all(dir.join("ss_wcs_cold_lv")).unwrap();
    let message = refusal(&dir, &list(), &limits());
    assert!(message.contains("2 problems in the 4 runs"), "{message}");
    assert!(
        message.contains("ss_wcs_cold_lv/static: never run"),
        "{message}"
    );
    assert!(
        message.contains("ss_wcs_cold_lv/settle: never run"),
        "{message}"
    );
}

#[test]
fn a_refused_table_is_not_written() {
    let dir = runs("a_refused_table_is_not_written");
    std::fs::remove_file(figures(&dir, "fs_typ_hot_hv", "settle")).unwrap();
    let out = dir.join("crossings.rst");
    let status = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("crossings")
        .arg("--runs")
        .arg(&dir)
        .arg("--list")
        .arg(list())
        .arg("--limits")
        .arg(limits())
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(!status.status.success());
    assert!(!out.exists());
}

#[test]
fn a_missing_list_or_limits_fails() {
    let dir = case("runs");
    let message = refusal(&dir, &case("lists/none.txt"), &limits());
    assert!(message.contains("none.txt"), "{message}");
    let message = refusal(&dir, &list(), &case("none.toml"));
    assert!(message.contains("none.toml"), "{message}");
}

// GARBLED INPUTS

#[test]
fn garbled_figures_fail() {
    for (file, fragment) in [
        ("static_backwards.txt", "finished before it started"),
        ("static_empty.txt", "no figures"),
        (
            "static_half_monotonic.txt",
            "monotonic = 0.5 is neither 0 nor 1",
        ),
        (
            "static_nan.txt",
            "inl_abs_max_lsb = NaN is not a finite number",
        ),
        (
            "static_negative.txt",
            "dnl_abs_max_lsb = -0.104 is negative",
        ),
        ("static_no_equals.txt", "not a 'key = value' line"),
        ("static_no_finish.txt", "no finished"),
        ("static_no_monotonic.txt", "no monotonic"),
        (
            "static_other_process.txt",
            "a run at process tt, where ss_wcs_cold_lv lists ss",
        ),
        (
            "static_other_vdd.txt",
            "a run at vdd 1.32, where 1.08 belongs",
        ),
        ("static_twice.txt", "dnl_abs_max_lsb appears twice"),
        (
            "static_word.txt",
            "dnl_abs_max_lsb = low is not a finite number",
        ),
        (
            "settle_extra_step.txt",
            "t_1_2_ns is not a step of the settle bench",
        ),
        ("settle_missing_step.txt", "no t_0_8_ns"),
        (
            "settle_not_slowest.txt",
            "the slowest step, 255 to 119, takes 176.4 ns",
        ),
        ("settle_two_values.txt", "'65.6 66.0' is not one value"),
        (
            "settle_unit.txt",
            "t_0_120_ns = 1.68e+02ns is not a finite number",
        ),
    ] {
        let dir = runs("garbled_figures_fail");
        let bench = if file.starts_with("settle") {
            "settle"
        } else {
            "static"
        };
        std::fs::copy(
            case("garbled").join(file),
            figures(&dir, "ss_wcs_cold_lv", bench),
        )
        .unwrap();
        let message = refusal(&dir, &list(), &limits());
        assert!(message.contains(fragment), "{file}: {message}");
        assert!(message.contains("1 problem in"), "{file}: {message}");
    }
}

#[test]
fn runs_of_two_netlists_fail() {
    let dir = runs("runs_of_two_netlists_fail");
    set(&dir, "fs_typ_hot_hv", "settle", "netlist", &"f".repeat(64));
    let message = refusal(&dir, &list(), &limits());
    assert!(message.contains("2 different netlists"), "{message}");
}

#[test]
fn garbled_lists_fail() {
    for (file, fragment) in [
        ("capital_name.txt", "name SS_wcs_cold_lv is not lower case"),
        ("comments_only.txt", "no crossings"),
        ("five_columns.txt", "expected name process res cap temp vdd"),
        (
            "name_twice.txt",
            "ss_wcs_cold_lv repeats the crossing ss_wcs_cold_lv",
        ),
        (
            "outside.txt",
            "fs_typ_hot_hv at 125 C and 1.5 V lies outside",
        ),
        (
            "point_twice.txt",
            "ss_high_cold repeats the crossing ss_wcs_cold_lv",
        ),
        (
            "res_cap_differ.txt",
            "res wcs and cap bcs must be the same corner",
        ),
        (
            "text_vdd.txt",
            "temperature and VDD must be numbers: -40 1.08V",
        ),
        (
            "unknown_process.txt",
            "process nokit is not tt, ss, ff, sf or fs",
        ),
    ] {
        let message = refusal(&case("runs"), &case("lists").join(file), &limits());
        assert!(message.contains(fragment), "{file}: {message}");
    }
}

#[test]
fn limits_without_a_row_or_garbled_fail() {
    let cases = root().join("tests/cases/limits");
    let message = refusal(&case("runs"), &list(), &cases.join("no_monotonic.toml"));
    assert!(message.contains("no row monotonic"), "{message}");
    let message = refusal(&case("runs"), &list(), &cases.join("garbled.toml"));
    assert!(message.contains("garbled.toml"), "{message}");
}

#[test]
fn a_list_line_error_names_its_line() {
    let message = refusal(&case("runs"), &case("lists/five_columns.txt"), &limits());
    assert!(message.contains("five_columns.txt:2:"), "{message}");
}

// RUN SCRIPT

fn script(args: &[&str], list: &Path) -> std::process::Output {
    Command::new("sh")
        .arg(root().join("tb/crossing.sh"))
        .args(args)
        .env("CROSSINGS_LIST", list)
        .env("BOHTAP", env!("CARGO_BIN_EXE_bohtap"))
        .env("CROSSINGS_LIMITS", limits())
        .output()
        .unwrap()
}

#[test]
fn the_run_script_lists_the_names() {
    let output = script(&["names"], &list());
    assert!(output.status.success());
    assert_eq!(
        String::from_utf8_lossy(&output.stdout).trim(),
        "ss_wcs_cold_lv fs_typ_hot_hv"
    );
}

#[test]
fn the_run_script_refuses_garbled_lists() {
    for (file, fragment) in [
        ("capital_name.txt", "name SS_wcs_cold_lv is not lower case"),
        ("comments_only.txt", "no crossings"),
        ("five_columns.txt", "expected name process res cap temp vdd"),
        ("name_twice.txt", "crossing ss_wcs_cold_lv is listed twice"),
        (
            "point_twice.txt",
            "ss_high_cold repeats the crossing ss_wcs_cold_lv",
        ),
        (
            "res_cap_differ.txt",
            "res wcs and cap bcs must be the same corner",
        ),
        (
            "text_vdd.txt",
            "temperature and VDD must be numbers: -40 1.08V",
        ),
        (
            "unknown_process.txt",
            "process nokit is not tt, ss, ff, sf or fs",
        ),
        ("none.txt", "no crossing list"),
    ] {
        let output = script(&["names"], &case("lists").join(file));
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{file}");
        assert!(output.stdout.is_empty(), "{file}");
        assert!(message.contains(fragment), "{file}: {message}");
    }
}

// Every case below fails before the script makes or removes a run folder.
#[test]
fn the_run_script_refuses_a_run_it_cannot_make() {
    for (args, file, fragment) in [
        (
            ["run", "fs_typ_hot_hv", "static"],
            "outside.txt",
            "at 125 C and 1.5 V lies outside the corners",
        ),
        (
            ["run", "fs_typ_hot_hv", "noise"],
            "two.txt",
            "bench noise is not static or settle",
        ),
        (
            ["run", "nocrossing", "static"],
            "two.txt",
            "no crossing nocrossing",
        ),
        (
            ["measure", "nocrossing", "settle"],
            "two.txt",
            "no finished settle run at nocrossing",
        ),
    ] {
        let output = script(&args, &case("lists").join(file));
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{args:?}");
        assert!(message.contains(fragment), "{args:?}: {message}");
    }
}
