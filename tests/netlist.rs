//! `bohtap netlist` on the design cases: a bad design writes nothing, and the netlist of a good
//! one holds only kit devices and our own subcircuits, with the sizes of the design file.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn design(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/design")
        .join(name)
}

fn scratch(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("netlist")
        .join(test);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn bohtap_netlist(design: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .arg("netlist")
        .arg("--design")
        .arg(design)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

#[test]
fn bad_designs_write_nothing() {
    // (file, a word of the message)
    let cases = [
        ("missing.toml", "missing.toml"),
        ("garbled.toml", "garbled.toml"),
        ("unknown_stem.toml", "w3_l130"),
        ("bad_style.toml", "style"),
        ("zero_rf.toml", "r_f_ohm"),
        ("negative_rle.toml", "r_le_ohm"),
        ("zero_rle_with_unit.toml", "r_le_ohm = 0 is not a positive"),
        ("no_rle_unit.toml", "r_le_ohm = 612.7 has no [rle_unit]"),
    ];
    for (file, word) in cases {
        let out = scratch(&format!("bad_{}", file.trim_end_matches(".toml")));
        let run = bohtap_netlist(&design(file), &out);
        let message = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success(), "{file} was accepted");
        assert!(message.contains(word), "{file}: {message}");
        assert!(!out.exists(), "{file}: {} was made", out.display());
    }
}

/// The dac8 netlist of tests/cases/design/good.toml, as the binary writes it.
/// The dac8 netlist of good.toml, written into a folder of the calling test's own.
fn good_dac8(test: &str) -> String {
    let out = scratch(test);
    let run = bohtap_netlist(&design("good.toml"), &out);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    std::fs::read_to_string(out.join("dac8.spice")).unwrap()
}

#[test]
fn dac8_holds_only_kit_devices_and_our_subcircuits() {
    let text = good_dac8("dac8_holds_only_kit_devices_and_our_subcircuits");
    let ours: Vec<&str> = text
        .lines()
        .filter_map(|l| l.strip_prefix(".subckt "))
        .map(|l| l.split_whitespace().next().unwrap())
        .collect();
    let kit = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd"];
    let mut instances = 0;
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') || line.starts_with('.') {
            continue;
        }
        assert!(line.starts_with('X'), "not a subcircuit instance: {line}");
        let words: Vec<&str> = line.split_whitespace().collect();
        assert!(
            !words
                .iter()
                .any(|w| w.to_ascii_lowercase().starts_with("m=")),
            "m= on an instance: {line}"
        );
        let cell = words.iter().rev().find(|w| !w.contains('=')).unwrap();
        assert!(
            kit.contains(cell) || ours.contains(cell),
            "{cell} is neither a kit device nor our subcircuit: {line}"
        );
        instances += 1;
    }
    assert!(instances > 100, "only {instances} instances");
    assert!(text.contains(".subckt dac8 VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS\n"));
}

#[test]
fn dac8_takes_its_sizes_from_the_design() {
    let text = good_dac8("dac8_takes_its_sizes_from_the_design");
    // good.toml: rf_unit 0.5 x 5.565 um, rle 0.5 x 0.92 um, select w16_l130, node 8 w32_l200
    assert!(text.contains("rppd w=500e-9 l=5565e-9"), "rf_unit length");
    assert!(text.contains("rppd w=500e-9 l=920e-9"), "rle length");
    assert!(text.contains(".subckt tg_w16_l130_f8 "), "select switch");
    assert!(
        text.contains("XB8 N8 BB GN8 GP8 VREFH VSS tg_w32_l200_f16"),
        "bottom switch of node 8"
    );
    assert!(text.contains("XSW15 T15 OUT GN15 GP15 VREFH VSS tg_w16_l130_f8"));
}

#[test]
fn tree_style_writes_the_four_level_tree() {
    let out = scratch("tree");
    let run = bohtap_netlist(&design("tree.toml"), &out);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let text = std::fs::read_to_string(out.join("fine_select.spice")).unwrap();
    let switches = text.lines().filter(|l| l.starts_with("XSW")).count();
    let drivers = text.lines().filter(|l| l.starts_with("XBIT")).count();
    assert_eq!((switches, drivers), (16 + 8 + 4 + 2, 4));
    assert!(text.contains("XSW3_1 L3_1 OUT GNT3 GPT3 VREFH VSS tg_w2_l300_f1"));
    assert!(
        !text.contains(" decoder\n"),
        "the tree has no 4-to-16 decoder"
    );
}

/// Every file that `bohtap netlist` writes for a design, by cell name.
fn netlist_of(file: &str) -> Vec<(String, String)> {
    let out = scratch(file.trim_end_matches(".toml"));
    let run = bohtap_netlist(&design(file), &out);
    assert!(
        run.status.success(),
        "{file}: {}",
        String::from_utf8_lossy(&run.stderr)
    );
    let mut files: Vec<(String, String)> = std::fs::read_dir(&out)
        .unwrap()
        .map(|entry| {
            let path = entry.unwrap().path();
            let name = path.file_stem().unwrap().to_string_lossy().to_string();
            (name, std::fs::read_to_string(&path).unwrap())
        })
        .collect();
    files.sort();
    files
}

#[test]
fn rle_zero_ties_the_fine_string_to_the_buses_by_links() {
    let files = netlist_of("rle_zero.toml");
    assert!(
        !files.iter().any(|(name, _)| name == "rle"),
        "an rle cell was written"
    );
    for (name, text) in &files {
        assert!(!text.contains(".subckt rle "), "{name} holds rle");
        assert!(!text.contains(" rle\n"), "{name} places rle");
    }
    let dac8 = &files.iter().find(|(name, _)| name == "dac8").unwrap().1;
    let links: Vec<&str> = dac8
        .lines()
        .filter(|l| l.starts_with('R') && !l.starts_with("RLE"))
        .collect();
    assert!(links.is_empty(), "{links:?}");
    let ends: Vec<&str> = dac8.lines().filter(|l| l.starts_with("RLE")).collect();
    assert_eq!(ends, ["RLE0 BB T0 0.001", "RLE1 T15 TB 0.001"]);
    let fine = dac8
        .split(".subckt fine_string ")
        .nth(1)
        .and_then(|rest| rest.split(".ends fine_string").next())
        .unwrap();
    assert_eq!(fine.lines().filter(|l| l.starts_with("XF")).count(), 15);
    assert!(!fine.contains("XLE"), "{fine}");
}

#[test]
fn copies_keep_their_own_sizes() {
    // rle_double.toml: rle 0.5 x 2.845 um; quarter.toml: select w0p5_l300, node 8 w8_l200
    let dac8 = |file: &str| {
        netlist_of(file)
            .into_iter()
            .find(|(name, _)| name == "dac8")
            .unwrap()
            .1
    };
    let double = dac8("rle_double.toml");
    assert!(double.contains(".subckt rle "), "rle cell");
    assert!(double.contains("rppd w=500e-9 l=2845e-9"), "rle length");
    let ends: Vec<&str> = double.lines().filter(|l| l.starts_with("XLE")).collect();
    assert_eq!(ends, ["XLE0 BB T0 VSS rle", "XLE1 T15 TB VSS rle"]);
    let quarter = dac8("quarter.toml");
    assert!(quarter.contains("XB8 N8 BB GN8 GP8 VREFH VSS tg_w8_l200_f4"));
    assert!(quarter.contains("XSW15 T15 OUT GN15 GP15 VREFH VSS tg_w0p5_l300_f1"));
    assert!(quarter.contains("XB0 N0 BB GN0 GP0 VREFH VSS tg_w0p5_l130_f1"));
}

#[test]
fn rle_zero_library_and_layout_draw_no_end_resistor() {
    let design = design("rle_zero.toml");
    let cells = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .args(["cells", "--design"])
        .arg(&design)
        .output()
        .unwrap();
    let listed = String::from_utf8_lossy(&cells.stdout);
    assert!(
        cells.status.success(),
        "{}",
        String::from_utf8_lossy(&cells.stderr)
    );
    assert!(listed.lines().any(|l| l == "rf_unit"), "{listed}");
    assert!(!listed.lines().any(|l| l == "rle"), "{listed}");

    let out = scratch("rle_zero_layout");
    let layout = Command::new(env!("CARGO_BIN_EXE_bohtap"))
        .args(["layout", "--design"])
        .arg(&design)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(
        layout.status.success(),
        "{}",
        String::from_utf8_lossy(&layout.stderr)
    );
    assert!(out.join("rf_unit.gds").exists());
    assert!(!out.join("rle.gds").exists());
}

/// Subcircuits of a netlist text: name to (ports, body lines).
fn subcircuits(text: &str) -> std::collections::HashMap<String, (Vec<String>, Vec<Vec<String>>)> {
    let mut found = std::collections::HashMap::new();
    let mut current: Option<(String, Vec<String>, Vec<Vec<String>>)> = None;
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") => current = Some((words[1].clone(), words[2..].to_vec(), Vec::new())),
            Some(".ends") => {
                let (name, ports, body) = current.take().unwrap();
                found.insert(name, (ports, body));
            }
            Some(_) => {
                if let Some((_, _, body)) = current.as_mut() {
                    body.push(words);
                }
            }
            None => {}
        }
    }
    found
}

/// Logic levels of a decoder's nets, found by flattening it down to its gates.
fn decoder_levels(text: &str, code: usize) -> std::collections::HashMap<String, bool> {
    let cells = subcircuits(text);
    // (gate, its input nets, its output net), all flattened to top-level names
    let mut gates: Vec<(String, Vec<String>, String)> = Vec::new();
    let mut stack: Vec<(String, std::collections::HashMap<String, String>, String)> = Vec::new();
    let (ports, _) = &cells["decoder"];
    let top: std::collections::HashMap<String, String> =
        ports.iter().map(|p| (p.clone(), p.clone())).collect();
    stack.push(("decoder".into(), top, String::new()));
    while let Some((name, map, path)) = stack.pop() {
        let (_, body) = &cells[&name];
        for words in body {
            let cell = words.last().unwrap().clone();
            let nets: Vec<String> = words[1..words.len() - 1]
                .iter()
                .map(|n| map.get(n).cloned().unwrap_or(format!("{path}{n}")))
                .collect();
            match cell.as_str() {
                "inv" | "inv2" | "inv_ref" => {
                    gates.push((cell, vec![nets[0].clone()], nets[1].clone()))
                }
                "nand2" | "nor2" => gates.push((cell, nets[..2].to_vec(), nets[2].clone())),
                _ => {
                    let (ports, _) = &cells[&cell];
                    let inner = ports.iter().cloned().zip(nets).collect();
                    stack.push((cell, inner, format!("{path}{}.", words[0])));
                }
            }
        }
    }
    let mut level: std::collections::HashMap<String, bool> = (0..4)
        .map(|bit| (format!("D{bit}"), code >> bit & 1 == 1))
        .collect();
    for _ in 0..gates.len() {
        for (cell, inputs, output) in &gates {
            let values: Option<Vec<bool>> = inputs.iter().map(|n| level.get(n).copied()).collect();
            if let Some(v) = values {
                let out = match cell.as_str() {
                    "inv" | "inv2" | "inv_ref" => !v[0],
                    "nand2" => !(v[0] && v[1]),
                    _ => !(v[0] || v[1]),
                };
                level.insert(output.clone(), out);
            }
        }
    }
    level
}

#[test]
fn decoder_selects_exactly_the_output_of_its_code() {
    let text = good_dac8("decoder_selects_exactly_the_output_of_its_code");
    for code in 0..16 {
        let level = decoder_levels(&text, code);
        for k in 0..16 {
            assert_eq!(
                level.get(&format!("GN{k}")),
                Some(&(k == code)),
                "GN{k} at {code}"
            );
            assert_eq!(
                level.get(&format!("GP{k}")),
                Some(&(k != code)),
                "GP{k} at {code}"
            );
        }
    }
}

#[test]
fn decoder_shares_two_predecoders_among_its_slices() {
    let text = good_dac8("decoder_shares_two_predecoders_among_its_slices");
    let cells = subcircuits(&text);
    let (_, body) = &cells["decoder"];
    let count = |name: &str| body.iter().filter(|w| w.last().unwrap() == name).count();
    assert_eq!((count("predecoder"), count("dec_slice")), (2, 16));
    assert_eq!(body.len(), 18);
    let devices = |name: &str| {
        cells[name]
            .1
            .iter()
            .map(|w| match w.last().unwrap().as_str() {
                "inv" | "inv2" | "inv_ref" => 2,
                "nand2" | "nor2" => 4,
                other => panic!("{other} in {name}"),
            })
            .sum::<usize>()
    };
    assert_eq!(devices("predecoder"), 24);
    assert_eq!(devices("dec_slice"), 10);
}
