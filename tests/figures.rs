mod common;

use bohtap::model::dynamic::SETTLE_STEPS;
use bohtap::model::impedance::Select;
use bohtap::model::network::Instance;
use bohtap::model::resistor::Rppd;
use bohtap::model::table::SwitchTable;
use bohtap::model::units::{Farads, Ohms, Volts};
use bohtap::size::{self, NOISE_FREQUENCY, Strings, Unit};
use common::impedance::{self, Path};

const VREF: f64 = 1.2;
const BOLTZMANN: f64 = 1.380649e-23;
const R_C: f64 = 750.0;
const R_F: f64 = 4000.0;
const R_LE: f64 = 1300.0;
const RON: f64 = 325.0; // every coarse switch

fn dac<'a>(
    bottom: Vec<&'a SwitchTable>,
    top: Vec<&'a SwitchTable>,
    select: &'a SwitchTable,
) -> Instance<'a> {
    Instance {
        r_c: Ohms(R_C),
        r_f: Ohms(R_F),
        r_le: Ohms(R_LE),
        vref: Volts(VREF),
        vrefl: Volts(0.0),
        bottom,
        top,
        select,
        style: Select::Decoded,
    }
}

fn switch(ron: f64) -> SwitchTable {
    SwitchTable::constant("tt", Ohms(ron), Volts(VREF), Farads(0.0))
}

/// rppd without contacted ends or temperature terms, so every unit's body is all of it, and
/// with S_I = kfn (I/W)^2 (W/L) / f.
fn plain_rppd(kfn: f64) -> Rppd {
    Rppd {
        sheet: 260.0,
        end_spec: 0.0,
        width_bias: 0.0,
        widening: 0.0,
        tc1: 0.0,
        tc2: 0.0,
        tc1_end: 0.0,
        flicker: (kfn, 2.0, 1.0),
    }
}

const STRINGS: Strings = Strings {
    coarse: Unit {
        width_nm: 4000,
        length_nm: 5500,
    },
    fine: Unit {
        width_nm: 500,
        length_nm: 7400,
    },
    end: Some(END),
};

const END: Unit = Unit {
    width_nm: 500,
    length_nm: 3000,
};

/// Output resistance of the strings by the closed form, every coarse switch at RON, decoded select.
fn closed_form_rout(code: usize, select: f64) -> Ohms {
    let path = Path {
        r_on_bottom: Ohms(RON),
        r_on_top: Ohms(RON),
        r_on_select: Ohms(select),
    };
    impedance::rout(
        code,
        Ohms(R_C),
        Ohms(R_F),
        Ohms(R_LE),
        &path,
        Select::Decoded,
    )
    .unwrap()
}

/// Noise density at code 0 (tap t0 of segment 0, decoded select of 500 ohm) in closed form, nV/rtHz at 1 kHz.
fn noise_at_code_0_closed_form(kfn: f64, temp: f64) -> f64 {
    // OUT reaches t0 through 500 ohm. From t0, R_LE and the bottom switch go down to VREFL, and the
    // fine string, the top R_LE and switch go up to node 1, which sees R_C || 15 R_C to the references.
    let down = R_LE + RON;
    let node_1 = R_C * 15.0 * R_C / (16.0 * R_C);
    let up = 15.0 * R_F + R_LE + RON + node_1;
    let rout = 500.0 + down * up / (down + up);

    // DC currents: segment 0 shunted by the fine string, Eq. 1
    let string = 2.0 * RON + 2.0 * R_LE + 15.0 * R_F;
    let total = VREF / (15.0 * R_C + R_C * string / (R_C + string));
    let fine = total * R_C / (R_C + string);
    let segment_0 = total - fine;

    // one ampere into OUT: i_down through the bottom end, i_up through the fine string and the top end
    let (i_down, i_up) = (up / (down + up), down / (down + up));
    let v_node_1 = i_up * node_1;
    let flicker_current = |unit: Unit, current: f64| {
        let (w, l) = (
            unit.width_nm as f64 / 1000.0,
            unit.length_nm as f64 / 1000.0,
        );
        kfn * (current / w).powi(2) * (w / l) / 1e3
    };
    // each term: (voltage across the element per ampere into OUT / units)^2 * units * S_I of a unit
    let flicker = (i_down * R_LE).powi(2) * flicker_current(END, fine)
        + (i_up * R_LE).powi(2) * flicker_current(END, fine)
        + 15.0 * (i_up * R_F).powi(2) * flicker_current(STRINGS.fine, fine)
        + v_node_1.powi(2) / 2.0 * flicker_current(STRINGS.coarse, segment_0)
        + 15.0 * (v_node_1 / 15.0).powi(2) / 2.0 * flicker_current(STRINGS.coarse, total);
    let kelvin = temp + 273.15;
    (4.0 * BOLTZMANN * kelvin * rout + flicker).sqrt() * 1e9
}

#[test]
fn noise_is_4ktr_plus_flicker_against_hand_calculation() {
    let coarse = switch(RON);
    let select = switch(500.0);
    let dac = dac(vec![&coarse; 16], vec![&coarse; 16], &select);
    // thermal alone: Rout 2083.7 ohm at 27 C gives 5.88 nV/rtHz
    let thermal =
        size::noise_density(&dac, 0, 27.0, &plain_rppd(0.0), &STRINGS, NOISE_FREQUENCY).unwrap();
    let hand = noise_at_code_0_closed_form(0.0, 27.0);
    assert!(
        (thermal / hand - 1.0).abs() < 1e-6,
        "{thermal} against {hand}"
    );
    assert!((5.87..5.89).contains(&thermal), "{thermal}");
    // with flicker of the size of the thermal term: the two end resistors and the fine string carry it
    let kfn = 2e-8;
    let both =
        size::noise_density(&dac, 0, 27.0, &plain_rppd(kfn), &STRINGS, NOISE_FREQUENCY).unwrap();
    let hand = noise_at_code_0_closed_form(kfn, 27.0);
    assert!((both / hand - 1.0).abs() < 1e-6, "{both} against {hand}");
    assert!(both > 1.3 * thermal, "{both} {thermal}");
    // hot, the thermal term grows with T
    let hot =
        size::noise_density(&dac, 0, 125.0, &plain_rppd(0.0), &STRINGS, NOISE_FREQUENCY).unwrap();
    assert!((hot / noise_at_code_0_closed_form(0.0, 125.0) - 1.0).abs() < 1e-6);
}

#[test]
fn worst_noise_code_in_both_orders() {
    let coarse = switch(RON);
    let select = switch(500.0);
    let dac = dac(vec![&coarse; 16], vec![&coarse; 16], &select);
    let rppd = plain_rppd(0.0); // with flicker the coarse string's 100 uA swamps both codes
    let at =
        |code| size::noise_density(&dac, code, 27.0, &rppd, &STRINGS, NOISE_FREQUENCY).unwrap();
    let (quiet, loud) = (at(128), at(136));
    assert!(loud > 1.5 * quiet, "{loud} {quiet}");
    for codes in [[128, 136], [136, 128]] {
        let (code, nv) = size::worst_noise(&dac, &codes, 27.0, &rppd, &STRINGS).unwrap();
        assert_eq!((code, nv), (136, loud), "{codes:?}");
    }
    assert!(size::worst_noise(&dac, &[], 27.0, &rppd, &STRINGS).is_err());
}

#[test]
fn worst_rout_code_in_both_orders() {
    // Slow switches on the lower nodes move the worst code below mid-scale, on the upper nodes above it.
    let (fast, slow) = (switch(RON), switch(3000.0));
    let select = switch(500.0);
    let low: Vec<&SwitchTable> = (0..16).map(|i| if i < 8 { &slow } else { &fast }).collect();
    let high: Vec<&SwitchTable> = (0..16)
        .map(|i| if i >= 8 { &slow } else { &fast })
        .collect();
    // bottom switch i sits at node i and top switch i at node i + 1
    let low_top: Vec<&SwitchTable> = (0..16)
        .map(|i| if i + 1 < 8 { &slow } else { &fast })
        .collect();
    let high_top: Vec<&SwitchTable> = (0..16)
        .map(|i| if i + 1 >= 8 { &slow } else { &fast })
        .collect();
    for (bottom, top, below) in [(low, low_top, true), (high, high_top, false)] {
        let dac = dac(bottom, top, &select);
        let (code, r) = size::worst_rout(&dac).unwrap();
        assert_eq!(code < 128, below, "worst at code {code}");
        let every = (0..256)
            .map(|c| dac.rout(c, &dac.solve(c, true).unwrap()).unwrap().value())
            .fold(0.0, f64::max);
        assert_eq!(r.value(), every);
    }
    // the symmetric network peaks at the middle taps of the middle segments, Eq. 19 less the split string
    let coarse = switch(RON);
    let dac = dac(vec![&coarse; 16], vec![&coarse; 16], &select);
    let (code, r) = size::worst_rout(&dac).unwrap();
    assert!([119, 120, 135, 136].contains(&code), "{code}");
    let form = closed_form_rout(code, 500.0);
    assert!((r / form - 1.0).abs() < 0.02, "{r} against {form}");
}

#[test]
fn settling_of_one_rc_against_hand_calculation() {
    // Only the load and the closed select switch hold charge: 1 pF of load, and 1 pF of closed
    // switch, half on OUT and half on its tap, joined by 1 ohm. OUT then moves as one pole with
    // tau = Rout(136) * 2 pF from the charge shared between OUT and the tap at the switch change,
    // and leaves the band of half an LSB (1.2 V / 512) at tau * ln(|V(136) - V(start)| / band).
    let coarse = switch(RON);
    let mut select = SwitchTable::constant("tt", Ohms(1.0), Volts(VREF), Farads(1e-12));
    for rows in [&mut select.cap_off_a, &mut select.cap_off_b] {
        for row in rows.iter_mut() {
            row.1 = Farads(0.0);
        }
    }
    let dac = dac(vec![&coarse; 16], vec![&coarse; 16], &select);
    let tap = |code: usize| {
        common::tap_voltage((code / 16, code % 16), (R_C, R_F, RON, R_LE), (VREF, 0.0))
    };
    let rout = closed_form_rout(136, 1.0).value();
    let tau = rout * 2e-12;
    let start = (1.5 * tap(0) + 0.5 * tap(8)) / 2.0; // OUT at code 0, tap 8 at code 0
    let band = VREF / 512.0;
    let expected = tau * ((tap(136) - start).abs() / band).ln();
    // about 18.55 kohm * 2 pF * ln(0.64 V / 2.34 mV) = 208 ns
    assert!((200e-9..215e-9).contains(&expected), "{expected}");

    assert!((size::settle_band(&dac).value() - band).abs() < 1e-15);
    let (step, time) = size::settling(&dac, &[(0, 136)]).unwrap();
    assert_eq!(step, (0, 136));
    assert!(
        (time / expected - 1.0).abs() < 0.01,
        "{time} against {expected}"
    );

    // the slowest of two unequal steps, in both orders
    let (fast_step, fast) = size::settling(&dac, &[(0, 8)]).unwrap();
    assert_eq!(fast_step, (0, 8));
    assert!(fast < 0.5 * time, "{fast} {time}");
    for steps in [[(0, 8), (0, 136)], [(0, 136), (0, 8)]] {
        assert_eq!(
            size::settling(&dac, &steps).unwrap(),
            ((0, 136), time),
            "{steps:?}"
        );
    }
    assert!(size::settling(&dac, &[]).is_err());
}

#[test]
fn settle_steps_are_the_specification_list() {
    // The settle row names its steps in words, as "0-255, 255-0, ...".
    let limits = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/dac8.limits.toml");
    let table: toml::Table = std::fs::read_to_string(limits).unwrap().parse().unwrap();
    let settle = table["spec"]
        .as_array()
        .unwrap()
        .iter()
        .find(|row| row["name"].as_str() == Some("settle"))
        .unwrap();
    let about = settle["about"].as_str().unwrap();
    let list = about
        .split_once("worst of the steps ")
        .unwrap()
        .1
        .split_once(", 1 pF")
        .unwrap()
        .0;
    let steps: Vec<(usize, usize)> = list
        .split(", ")
        .map(|step| {
            let (from, to) = step.split_once('-').unwrap();
            (from.parse().unwrap(), to.parse().unwrap())
        })
        .collect();
    assert_eq!(steps.len(), 12);
    assert_eq!(SETTLE_STEPS.to_vec(), steps);
}
