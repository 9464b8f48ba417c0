use std::path::{Path, PathBuf};

use bohtap::cells;
use bohtap::design::Design;
use bohtap::tech::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The cells that a signoff configuration checks in its [library].
fn signed_off(config: &Path) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(config).map_err(|e| e.to_string())?;
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| e.to_string())?;
    let cells = table
        .get("library")
        .and_then(|l| l.get("cells"))
        .and_then(|c| c.as_array())
        .ok_or("no [library] cells")?;
    cells
        .iter()
        .map(|c| {
            c.as_str()
                .map(String::from)
                .ok_or_else(|| format!("{c} is not a cell name"))
        })
        .collect()
}

fn drawn(design: &Path) -> Vec<String> {
    let design = Design::read(design).unwrap();
    cells::library(Kit::IhpSg13g2, &design)
        .unwrap()
        .into_iter()
        .map(|c| c.name)
        .collect()
}

// A resized design draws other switches; signoff must check the cells that are drawn now.
#[test]
fn signoff_checks_the_library_of_the_design() {
    let listed = signed_off(&root().join("signoff/dac8.toml")).unwrap();
    assert_eq!(listed, drawn(&root().join("design/dac8.toml")));
}

#[test]
fn another_design_draws_another_library() {
    let listed = signed_off(&root().join("signoff/dac8.toml")).unwrap();
    let other = drawn(&root().join("tests/cases/design/good.toml"));
    assert_ne!(listed, other);
    assert!(other.iter().any(|c| c == "tg_w16_l130_f8"));
}

#[test]
fn a_configuration_without_a_library_is_refused() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("library");
    std::fs::create_dir_all(&dir).unwrap();
    let bare = dir.join("bare.toml");
    std::fs::write(&bare, "include = \"x.toml\"\n").unwrap();
    assert!(signed_off(&bare).is_err());
    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "[library\ncells = [").unwrap();
    assert!(signed_off(&garbled).is_err());
    assert!(signed_off(&dir.join("missing.toml")).is_err());
}
