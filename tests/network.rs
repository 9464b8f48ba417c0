use bohtap::model::carry;
use bohtap::model::impedance::Select;
use bohtap::model::network::{Instance, Linearity};
use bohtap::model::table::SwitchTable;
use bohtap::model::units::{Farads, Ohms, Volts};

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

/// Closed form: segment k shunted by the fine string (Eq. 1), taps spaced by R_F along it (Eq. 12).
fn closed_form(code: usize, r_on: f64, r_le: f64) -> f64 {
    closed_form_from(code, r_on, r_le, 0.0)
}

fn closed_form_from(code: usize, r_on: f64, r_le: f64, vrefl: f64) -> f64 {
    let (r_c, r_f) = (750.0, 4000.0);
    let (k, j) = ((code / 16) as f64, (code % 16) as f64);
    let string = 2.0 * r_on + 2.0 * r_le + 15.0 * r_f;
    let shunted = r_c * string / (r_c + string);
    let current = (VREF - vrefl) / (15.0 * r_c + shunted);
    let bottom = vrefl + k * r_c * current;
    bottom + shunted * current * (r_on + r_le + j * r_f) / string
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
    assert!(lin.dnl_max().1.abs() < 0.02, "{:?}", lin.dnl_max());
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
    assert_eq!(forward.dnl_max().0, 0);
    assert_eq!(backward.dnl_max().0, 3);
    assert!((forward.dnl_max().1 - 0.3).abs() < 1e-12);
    assert!((backward.dnl_max().1 - 0.3).abs() < 1e-12);
    // INL 0.3 at code 1 forward, -0.3 at code 3 backward
    assert_eq!(forward.inl_max().0, 1);
    assert_eq!(backward.inl_max().0, 3);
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
