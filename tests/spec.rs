use std::path::{Path, PathBuf};

use bohtap::Error;
use bohtap::cells;
use bohtap::spec;
use bohtap::tech::Kit;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

#[test]
fn locked_corners_read() {
    let corners = spec::corners(&root().join("signoff/dac8.limits.toml")).unwrap();
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(
        names,
        [
            "tt",
            "ss_cold",
            "ss_cold_rc",
            "ss_hot",
            "ff_cold",
            "ff_hot_lv"
        ]
    );
    let hot = &corners[5];
    assert_eq!((hot.vdd, hot.temp, hot.vref()), (1.08, 125.0, 1.2));
    assert_eq!(
        hot.model_sections()[0],
        ("cornerMOSlv.lib", "mos_ff".to_string())
    );
    assert_eq!(
        hot.model_sections()[1],
        ("cornerRES.lib", "res_wcs".to_string())
    );
}

#[test]
fn bad_limits_files_are_refused() {
    let cases = root().join("tests/cases/limits");
    for (name, says) in [
        ("unknown_process.toml", "unknown process xx"),
        ("unknown_res.toml", "unknown res high"),
        ("no_corner.toml", "no [[corner]]"),
        ("garbled.toml", ""),
    ] {
        match spec::corners(&cases.join(name)) {
            Err(Error::Input { reason, .. }) => assert!(reason.contains(says), "{name}: {reason}"),
            other => panic!("{name}: {other:?}"),
        }
    }
    assert!(matches!(
        spec::corners(&cases.join("missing.toml")),
        Err(Error::Io { .. })
    ));
}

#[test]
fn sweep_grid_is_drawable() {
    let grid = cells::sweep_grid();
    assert_eq!(grid.len(), 32);
    assert!(grid.iter().any(|p| p.stem() == "w8_l130" && p.fingers == 4));
    assert!(
        grid.iter()
            .any(|p| p.stem() == "w0p5_l130" && p.fingers == 1)
    );
    assert!(grid.iter().any(|p| p.stem() == "w1_l500" && p.fingers == 1));
    assert!(grid.iter().any(|p| p.stem() == "w2_l500" && p.fingers == 1));
    for p in grid {
        cells::pair::tg(Kit::IhpSg13g2, p.width, p.length, p.fingers).unwrap();
    }
}
