mod common;

use bohtap::model::impedance::Select;
use bohtap::model::network::{Instance, Linearity};
use bohtap::model::table::SwitchTable;
use bohtap::model::units::{Farads, Ohms, Siemens, Volts};
use common::carry;

const VREF: f64 = 1.2;

fn ideal<'a>(switch: &'a SwitchTable, r_le: f64) -> Instance<'a> {
    lifted(switch, r_le, 0.0)
}

fn lifted<'a>(switch: &'a SwitchTable, r_le: f64, vrefl: f64) -> Instance<'a> {
    Instance {
        r_c: Ohms(750.0),
        r_f: Ohms(4000.0),
        r_le: Ohms(r_le),
        vref: Volts(VREF),
        vrefl: Volts(vrefl),
        bottom: vec![switch; 16],
        top: vec![switch; 16],
        select: switch,
        style: Select::Tree,
    }
}

fn closed_form(code: usize, r_on: f64, r_le: f64) -> f64 {
    closed_form_from(code, r_on, r_le, 0.0)
}

fn closed_form_from(code: usize, r_on: f64, r_le: f64, vrefl: f64) -> f64 {
    common::tap_voltage(
        (code / 16, code % 16),
        (750.0, 4000.0, r_on, r_le),
        (VREF, vrefl),
    )
}

#[test]
fn solve_equals_closed_form_at_every_code() {
    let switch = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let lsb = VREF / 256.0;
    for r_le in [0.0, 1000.0] {
        let curve = ideal(&switch, r_le).transfer(false).unwrap();
        for (code, v) in curve.iter().enumerate() {
            let expected = closed_form(code, 200.0, r_le);
            assert!(
                ((v - expected) / lsb).abs() < 0.001,
                "code {code}: {v} against {expected}"
            );
        }
    }
}

#[test]
fn carry_of_the_solve_follows_eq13() {
    // R_LE = 0 and Ron = 200: Eq. 13 gives 750/4000 + 400/4000 - 1 = -0.7125 LSB
    let switch = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let lin = Linearity::of(&ideal(&switch, 0.0).transfer(false).unwrap()).unwrap();
    let eq13 = carry::carry_dnl(Ohms(750.0), Ohms(4000.0), Ohms(200.0), Ohms(0.0), 0.0);
    for k in 1..16 {
        assert!(
            (lin.dnl[16 * k - 1] - eq13).abs() < 0.05,
            "carry {k}: {} against {eq13}",
            lin.dnl[16 * k - 1]
        );
    }
    // with R_LE from Eq. 14 the carries cancel
    let r_le = carry::end_resistor(Ohms(750.0), Ohms(4000.0), Ohms(200.0)).value();
    let lin = Linearity::of(&ideal(&switch, r_le).transfer(false).unwrap()).unwrap();
    assert!(lin.dnl_max().unwrap().1.abs() < 0.02, "{:?}", lin.dnl_max());
}

#[test]
fn vref_current_of_an_ideal_string() {
    // at code 0 the string is 15 R_C + R_C || (2 * 200 + 15 * 4000) = 11250 + 740.8 ohm
    let switch = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let point = ideal(&switch, 0.0).solve(0, false).unwrap();
    let expected = VREF / (11250.0 + 750.0 * 60400.0 / 61150.0);
    assert!(
        (point.iref.value() - expected).abs() < 1e-12,
        "{}",
        point.iref
    );
}

#[test]
fn linearity_picks_the_largest_in_both_orders() {
    // steps 1.3, 0.9, 0.8, 1.0 and the same reversed: DNL 0.3, -0.1, -0.2, 0 and 0, -0.2, -0.1, 0.3
    let forward = Linearity::of(&[0.0, 1.3, 2.2, 3.0, 4.0]).unwrap();
    let backward = Linearity::of(&[0.0, 1.0, 1.8, 2.7, 4.0]).unwrap();
    assert_eq!(forward.dnl_max().unwrap().0, 0);
    assert_eq!(backward.dnl_max().unwrap().0, 3);
    assert!((forward.dnl_max().unwrap().1 - 0.3).abs() < 1e-12);
    assert!((backward.dnl_max().unwrap().1 - 0.3).abs() < 1e-12);
    // INL 0.3 at code 1 forward, -0.3 at code 3 backward
    assert_eq!(forward.inl_max().unwrap().0, 1);
    assert_eq!(backward.inl_max().unwrap().0, 3);
    assert!(Linearity::of(&[0.0, 1.0, 1.1, 3.0]).unwrap().monotonic());
    assert!(!Linearity::of(&[0.0, 1.0, 0.9, 3.0]).unwrap().monotonic());
    assert!(!Linearity::of(&[0.0, 1.0, 1.0, 3.0]).unwrap().monotonic());
    assert!(Linearity::of(&[1.0, 0.0]).is_err());
    assert!(Linearity::of(&[1.0]).is_err());
}

#[test]
fn wrong_switch_count_is_refused() {
    let switch = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let mut instance = ideal(&switch, 0.0);
    instance.top.pop();
    assert!(instance.solve(0, false).is_err());
}

#[test]
fn lifted_vrefl_follows_the_closed_form() {
    let switch = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let lsb = (VREF - 0.3) / 256.0;
    let curve = lifted(&switch, 1000.0, 0.3).transfer(false).unwrap();
    assert!((curve[0] - 0.3).abs() < 0.01);
    for (code, v) in curve.iter().enumerate() {
        let expected = closed_form_from(code, 200.0, 1000.0, 0.3);
        assert!(
            ((v - expected) / lsb).abs() < 0.001,
            "code {code}: {v} against {expected}"
        );
    }
}

// OPEN SELECT SWITCHES

/// A switch of constant Ron whose open state passes `goff` between its two nodes.
fn leaky(ron: f64, goff: f64) -> SwitchTable {
    let mut table = SwitchTable::constant("tt", Ohms(ron), Volts(VREF), Farads(0.0));
    for row in &mut table.goff {
        row.1 = Siemens(goff);
    }
    table
}

#[test]
fn sl1_open_selects_divide_out_against_hand_calculation() {
    // Decoded select, closed switch 10 Mohm, each of the 15 open ones 100 Mohm (10 nS). With no DC
    // load on OUT it sits at the conductance-weighted mean of the taps:
    //   OUT = (10 V(t_j) + sum of the other 15 taps) / 25.
    // The hand figure takes the taps as unloaded. The select path carries a few nA along the fine
    // string, which moves OUT by about 5 uV (0.001 LSB); ten times these conductances moved it by 0.011 LSB.
    let coarse = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let select = leaky(1e7, 1e-8);
    let dac = Instance {
        select: &select,
        style: Select::Decoded,
        ..ideal(&coarse, 1000.0)
    };
    let lsb = VREF / 256.0;
    for code in [0, 3, 128, 244, 255] {
        let (k, j) = (code / 16, code % 16);
        let tap =
            |t: usize| common::tap_voltage((k, t), (750.0, 4000.0, 200.0, 1000.0), (VREF, 0.0));
        let others: f64 = (0..16).filter(|t| *t != j).map(tap).sum();
        let expected = (10.0 * tap(j) + others) / 25.0;
        let solved = dac.solve(code, true).unwrap().out;
        assert!(
            ((solved - expected) / lsb).abs() < 0.01,
            "code {code}: {solved} V against {expected} V"
        );
        // the divider pulls OUT several LSB off its tap wherever the tap is off the segment's middle
        if j != 7 && j != 8 {
            assert!(((solved - tap(j)) / lsb).abs() > 0.5, "code {code}");
        }
        // without leakage OUT is the tap
        let bare = dac.solve(code, false).unwrap().out;
        assert!(((bare - tap(j)) / lsb).abs() < 1e-3, "code {code}");
    }
}

#[test]
fn sl1_tree_isolates_the_taps_better_than_the_decoded_row() {
    // In the tree a far tap reaches OUT only through open switches in series, so its pull is
    // weaker. The pull is the largest change of INL that the leakage makes, 2.13 LSB in the
    // decoded row and 0.88 LSB in the tree with these switches.
    let coarse = SwitchTable::constant("tt", Ohms(200.0), Volts(VREF), Farads(0.0));
    let select = leaky(1e4, 1e-6);
    let pull = |style: Select| {
        let dac = Instance {
            select: &select,
            style,
            ..ideal(&coarse, 1000.0)
        };
        let leaky = Linearity::of(&dac.transfer(true).unwrap()).unwrap();
        let bare = Linearity::of(&dac.transfer(false).unwrap()).unwrap();
        leaky
            .inl
            .iter()
            .zip(&bare.inl)
            .map(|(a, b)| (a - b).abs())
            .fold(0.0, f64::max)
    };
    let (tree, decoded) = (pull(Select::Tree), pull(Select::Decoded));
    assert!(decoded > 1.0, "decoded {decoded} LSB");
    assert!(
        tree > 0.3 && tree < 0.6 * decoded,
        "tree {tree} LSB, decoded {decoded} LSB"
    );
}

#[test]
fn sl4_step_settles_to_the_static_solve() {
    // Every switch w32_l300 at ff_hot_lv, from the ron_dr8 fixture. Without the open switches'
    // leakage in the stepped network, 0 to 128 ended 0.524 LSB off the static solve and never settled.
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let context = bohtap::size::Context::load(
        &root.join("signoff/dac8.limits.toml"),
        &root.join("tests/cases/ron_dr8"),
        Some(&["w32_l300"]),
    )
    .unwrap();
    let corner = context
        .corners
        .iter()
        .position(|c| c.name == "ff_hot_lv")
        .unwrap();
    let unit = |width_nm, ohms| bohtap::size::Unit {
        width_nm,
        length_nm: context.nominal.length_for(width_nm, Ohms(ohms)),
    };
    for style in [Select::Tree, Select::Decoded] {
        let candidate = bohtap::size::Candidate {
            rc_unit: bohtap::size::Unit {
                width_nm: 4000,
                length_nm: 5500,
            },
            rf_unit: unit(500, 4000.0),
            rle_unit: Some(unit(500, 1300.0)),
            bottom: vec!["w32_l300".into(); 16],
            top: vec!["w32_l300".into(); 16],
            select: "w32_l300".into(),
            style,
        };
        let dac = candidate.instance(&context, corner, 0.0);
        let band = bohtap::size::settle_band(&dac);
        let lsb = 2.0 * band.value();
        for (from, to) in [(0, 128), (255, 135), (0, 136)] {
            let step = dac.settle(from, to, Farads(1e-12), band).unwrap();
            let stat = dac.solve(to, true).unwrap().out;
            assert_eq!(step.target, stat);
            assert!(
                ((step.last - stat) / lsb).abs() < 0.01,
                "{style:?} {from} to {to}: ends {:.4} LSB off the static solve",
                (step.last - stat) / lsb
            );
            assert!(step.time.is_some(), "{style:?} {from} to {to}");
        }
    }
}

// PICKS

#[test]
fn greatest_and_largest_in_both_orders() {
    use bohtap::model::pick::{greatest, largest};
    assert_eq!(greatest([(128, 1.0), (136, 2.0)], "t").unwrap(), (136, 2.0));
    assert_eq!(greatest([(136, 2.0), (128, 1.0)], "t").unwrap(), (136, 2.0));
    assert_eq!(greatest([(1, 5.0), (2, f64::INFINITY)], "t").unwrap().0, 2);
    assert_eq!(greatest([(1, -3.0), (2, -1.0)], "t").unwrap().0, 2);
    assert_eq!(largest(&[0.1, -0.3, 0.2], "t").unwrap(), (1, -0.3));
    assert_eq!(largest(&[0.2, 0.3, -0.1], "t").unwrap(), (1, 0.3));
    assert_eq!(largest(&[-0.1, -0.2], "t").unwrap(), (1, -0.2));
    let empty: [(usize, f64); 0] = [];
    assert!(greatest(empty, "t").is_err());
    assert!(largest(&[], "t").is_err());
    let nan = greatest([(1, 1.0), (2, f64::NAN)], "noise").unwrap_err();
    assert!(nan.to_string().contains("noise"), "{nan}");
    assert!(largest(&[f64::NAN, 0.1], "t").is_err());
}
