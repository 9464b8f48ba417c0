use std::path::{Path, PathBuf};

use bohtap::Error;
use bohtap::size::{self, Context, Ramp, Supply};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn fixtures() -> PathBuf {
    root().join("tests/cases/ramp")
}

fn scratch(test: &str) -> PathBuf {
    let dir = root().join("target/test-scratch/ramp").join(test);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

const STEMS: [&str; 3] = ["w2_l130", "w8_l130", "w32_l300"];

fn bare() -> Context {
    Context::load(
        &root().join("tests/cases/limits/two_corners.toml"),
        &root().join("tests/cases/ron"),
        Some(&STEMS),
    )
    .unwrap()
}

fn context(ramps: &Path) -> Result<Context, Error> {
    bare().with_ramps(ramps)
}

/// Copies both fixture tables into a fresh folder, with `edit` applied to the ss_cold one.
fn edited(test: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let dir = scratch(test);
    for corner in ["ss_cold", "ff_hot_lv"] {
        let text = std::fs::read_to_string(fixtures().join(format!("{corner}.txt"))).unwrap();
        let text = if corner == "ss_cold" { edit(&text) } else { text };
        std::fs::write(dir.join(format!("{corner}.txt")), text).unwrap();
    }
    dir
}

/// The table with the line that starts with `start` replaced by `line`.
fn replace_line(text: &str, start: &str, line: &str) -> String {
    assert!(text.lines().any(|l| l.starts_with(start)), "{start}");
    text.lines()
        .map(|l| if l.starts_with(start) { line } else { l })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

fn refused(test: &str, edit: impl Fn(&str) -> String, says: &str) {
    let dir = edited(test, edit);
    match Ramp::read(&dir, "ss_cold") {
        Err(e) => assert!(e.to_string().contains(says), "{test}: {e}"),
        Ok(ramp) => panic!("{test}: read {ramp:?}"),
    }
    assert!(context(&dir).is_err(), "{test}");
}

// READING
#[test]
fn terms_are_the_peak_less_the_code_current() {
    let ramp = Ramp::read(&fixtures(), "ss_cold").unwrap();
    assert_eq!(ramp.terms.len(), 4);
    let top = ramp.term(Supply::Vdd, 255).unwrap();
    assert_eq!((top.peak_ua, top.steady_ua), (124.073, 88.7394));
    assert!((top.ua() - 35.3336).abs() < 1e-9, "{}", top.ua());
    let vref = ramp.term(Supply::Vref, 0).unwrap();
    assert!((vref.ua() - (95.2108 - 88.7399)).abs() < 1e-9);
    assert_eq!(ramp.netlist.len(), 16);
    assert_eq!(ramp.coarse_nm, 7000);
}

#[test]
fn missing_and_garbled_tables_are_refused() {
    let dir = scratch("missing_table");
    std::fs::copy(fixtures().join("ss_cold.txt"), dir.join("ss_cold.txt")).unwrap();
    assert!(matches!(context(&dir), Err(Error::Io { .. })));

    refused("empty", |_| String::new(), "an empty table");
    refused("no_header", |t| t.lines().skip(1).collect::<Vec<_>>().join("\n"), "header");
    refused(
        "other_corner",
        |t| t.replace("corner=ss_cold", "corner=ff_cold"),
        "not ss_cold",
    );
    refused(
        "no_hash",
        |t| replace_line(t, "# corner", "# corner=ss_cold coarse_nm=7000"),
        "netlist hash",
    );
    refused(
        "no_coarse_unit",
        |t| replace_line(t, "# corner", "# corner=ss_cold netlist=fcd1dd6a988c4725"),
        "no coarse unit length",
    );
    refused(
        "garbled_coarse_unit",
        |t| t.replace("coarse_nm=7000", "coarse_nm=7um"),
        "no coarse unit length",
    );
    refused(
        "word",
        |t| replace_line(t, "code 128 ", "code 128 lots"),
        "'lots' is not a number",
    );
    refused(
        "nan",
        |t| replace_line(t, "vdd 255 ", "vdd 255 nan"),
        "not positive and finite",
    );
    refused(
        "negative",
        |t| replace_line(t, "code 16 ", "code 16 -111.0"),
        "not positive and finite",
    );
    refused(
        "two_values",
        |t| replace_line(t, "code 16 ", "code 16 111.5 111.6"),
        "not 'kind code uA'",
    );
    refused(
        "missing_code",
        |t| replace_line(t, "code 127 ", "* code 127 left out"),
        "code 127 is missing",
    );
    refused(
        "extra_code",
        |t| format!("{t}code 100 111.5\n"),
        "code 100 is not a code of the iref bench",
    );
    refused(
        "code_twice",
        |t| format!("{t}code 255 111.5\n"),
        "code 255 appears twice",
    );
    refused(
        "missing_ramp",
        |t| replace_line(t, "vdd 128 ", "* vdd 128 left out"),
        "ramp at code 128 is missing",
    );
    refused(
        "ramp_twice",
        |t| format!("{t}vref 0 118.0\n"),
        "appears twice",
    );
    refused(
        "extra_ramp",
        |t| format!("{t}vdd 15 120.0\n"),
        "not one of the bench's",
    );
    refused(
        "unknown_kind",
        |t| format!("{t}vss 0 1.0\n"),
        "unknown kind 'vss'",
    );
}

#[test]
fn peak_may_fall_short_of_its_code_by_one_percent() {
    // The code's current at ss_cold is 88.7399 uA, so 1 % short is 87.8525 uA.
    let just_inside = edited("short_inside", |t| replace_line(t, "vdd 0 ", "vdd 0 87.86"));
    let term = Ramp::read(&just_inside, "ss_cold").unwrap();
    assert!(term.term(Supply::Vdd, 0).unwrap().ua() < 0.0);
    refused(
        "short_outside",
        |t| replace_line(t, "vdd 0 ", "vdd 0 87.85"),
        "lies below",
    );
}

// THE SIZER
fn candidate() -> size::Candidate {
    let design = size::Design::read(&root().join("tests/cases/design/good.toml")).unwrap();
    let mut candidate = size::Candidate::from_design(&design).unwrap();
    candidate.bottom = vec!["w8_l130".into(); 16];
    candidate.top = vec!["w8_l130".into(); 16];
    candidate.select = "w2_l130".into();
    candidate
}

fn iref_at_ss_cold(ramps: Option<&Path>) -> size::Figures {
    let context = match ramps {
        Some(dir) => context(dir).unwrap(),
        None => bare(),
    };
    let corner = context
        .corners
        .iter()
        .position(|c| c.name == "ss_cold")
        .unwrap();
    size::static_figures(&candidate(), &context, corner, 0.0).unwrap()
}

#[test]
fn sizer_adds_the_largest_ramp_term() {
    let bare = iref_at_ss_cold(None);
    assert_eq!(bare.iref_ramp, None);
    assert_eq!(bare.iref_ua, bare.iref_strings_ua);

    let with = iref_at_ss_cold(Some(&fixtures()));
    assert_eq!(with.iref_strings_ua, bare.iref_strings_ua);
    let (supply, code, term) = with.iref_ramp.unwrap();
    assert_eq!((supply, code), (Supply::Vdd, 255));
    assert!((term - 35.3336).abs() < 1e-9);
    // the model's current at code 255 lies within 0.1 uA of its worst code
    assert!(
        (with.iref_ua - (bare.iref_strings_ua + term)).abs() < 0.1,
        "{} {}",
        with.iref_ua,
        bare.iref_strings_ua
    );
}

#[test]
fn doubled_term_moves_the_current_by_that_term() {
    let with = iref_at_ss_cold(Some(&fixtures()));
    let doubled = edited("doubled", |t| {
        replace_line(t, "vdd 255 ", &format!("vdd 255 {}", 88.7394 + 2.0 * 35.3336))
    });
    let twice = iref_at_ss_cold(Some(&doubled));
    assert!(
        (twice.iref_ua - with.iref_ua - 35.3336).abs() < 1e-6,
        "{} against {}",
        twice.iref_ua,
        with.iref_ua
    );
}

#[test]
fn largest_sum_is_taken_whichever_ramp_holds_it() {
    // The term at code 0 raised above that at code 255, and the two lines in the other order.
    let low_first = edited("low_first", |t| {
        replace_line(t, "vdd 0 ", &format!("vdd 0 {}", 88.7399 + 40.0))
    });
    let f = iref_at_ss_cold(Some(&low_first));
    assert_eq!(f.iref_ramp.map(|r| (r.0, r.1)), Some((Supply::Vdd, 0)));

    let reordered = edited("reordered", |t| {
        let mut lines: Vec<&str> = t.lines().collect();
        lines.reverse();
        let header = lines.pop().unwrap();
        std::iter::once(header)
            .chain(lines)
            .collect::<Vec<_>>()
            .join("\n")
    });
    let g = iref_at_ss_cold(Some(&reordered));
    assert_eq!(g.iref_ramp.map(|r| (r.0, r.1)), Some((Supply::Vdd, 255)));
    assert_eq!(g.iref_ua, iref_at_ss_cold(Some(&fixtures())).iref_ua);
}

#[test]
fn check_holds_the_current_with_its_terms() {
    let with = iref_at_ss_cold(Some(&fixtures()));
    let limits = size::Limits {
        iref_ua: (with.iref_ua + 1e-6) / (1.0 - size::IREF_MARGIN),
        ..bare().limits
    };
    let iref = |f: &size::Figures, l: &size::Limits| {
        size::checks(f, l)
            .into_iter()
            .find(|c| c.row == "iref")
            .unwrap()
    };
    assert!(iref(&with, &limits).passes());
    let past = size::Limits {
        iref_ua: (with.iref_ua - 1e-6) / (1.0 - size::IREF_MARGIN),
        ..limits
    };
    assert!(!iref(&with, &past).passes());
}

#[test]
fn sizer_stops_without_ramp_terms() {
    let bare = bare();
    let message = size::size_for(&bare, size::COARSE_UNIT, 4000.0, "w2_l130")
        .unwrap_err()
        .to_string();
    assert!(message.contains("make ramp"), "{message}");
    assert!(size::search(&bare, &size::COARSE_LENGTHS).is_err());
}

#[test]
fn iref_floor_by_hand() {
    // ss_cold: VREF 1.2 V over the coarse string of 32 units at res_bcs and -40 C with VREFL at
    // 0 V, the lowest point, and the largest term, 35.3336 uA at code 255.
    let context = context(&fixtures()).unwrap();
    let corner = context
        .corners
        .iter()
        .position(|c| c.name == "ss_cold")
        .unwrap();
    let unit = size::COARSE_UNIT;
    let r_unit = context.rppd[corner]
        .resistance(unit.width_nm, unit.length_nm, -40.0)
        .value();
    let by_hand = 1.2 / (32.0 * r_unit) * 1e6 + 35.3336;
    let floor = size::iref_floor(&context, unit, corner).unwrap().value() * 1e6;
    assert!((floor - by_hand).abs() < 1e-6, "{floor} against {by_hand}");
    // about 1.2 V over 32 units of about 340 ohm each
    assert!((130.0..150.0).contains(&floor), "{floor}");
}

#[test]
fn search_skips_a_unit_whose_floor_misses() {
    // The terms were measured on a 7 um unit. With the term at code 255 raised by 10 uA, the
    // 7 um unit draws at least 88.7 + 45.3 uA at ss_cold against 127.5 uA.
    let raised = edited("raised", |t| {
        replace_line(t, "vdd 255 ", &format!("vdd 255 {}", 124.073 + 10.0))
    });
    let context = context(&raised).unwrap();
    let message = size::search(&context, &[7000]).unwrap_err().to_string();
    assert!(message.contains("(7000 nm): not sized, the coarse string and the ramp terms draw at least"), "{message}");
    assert!(size::search(&context, &[]).is_err());
    let falling = size::search(&context, &[7500, 7250]).unwrap_err().to_string();
    assert!(falling.contains("do not rise"), "{falling}");
}

#[test]
fn search_skips_units_shorter_than_the_measured_one() {
    let context = context(&fixtures()).unwrap();
    assert_eq!(context.ramp_coarse_nm(), Some(7000));
    let message = size::search(&context, &[6750]).unwrap_err().to_string();
    assert!(
        message.contains("(6750 nm): not sized, shorter than the 7000 nm unit"),
        "{message}"
    );
}

#[test]
fn tables_from_two_netlists_are_refused() {
    let other = edited("other_netlist", |t| t.replace("netlist=fcd1dd6a988c4725", "netlist=0123456789abcdef"));
    let message = match context(&other) {
        Err(e) => e.to_string(),
        Ok(_) => panic!("tables of two netlists were read"),
    };
    assert!(message.contains("different netlists"), "{message}");
    let shorter = edited("other_unit", |t| t.replace("coarse_nm=7000", "coarse_nm=6750"));
    assert!(context(&shorter).is_err());
}
