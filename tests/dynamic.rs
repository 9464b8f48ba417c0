mod common;

use bohtap::model::network::Instance;
use bohtap::model::table::SwitchTable;
use bohtap::model::units::{Farads, Ohms, Volts};
use common::impedance::{self, Path, Select};

const VREF: f64 = 1.2;

fn instance<'a>(coarse: &'a SwitchTable, select: &'a SwitchTable, style: Select) -> Instance<'a> {
    Instance {
        r_c: Ohms(750.0),
        r_f: Ohms(4000.0),
        r_le: Ohms(1300.0),
        vref: Volts(VREF),
        vrefl: Volts(0.0),
        bottom: vec![coarse; 16],
        top: vec![coarse; 16],
        select,
        style,
    }
}

#[test]
fn network_rout_near_the_code_dependent_form() {
    let coarse = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(0.0));
    let select = SwitchTable::constant("tt", Ohms(500.0), Volts(VREF), Farads(0.0));
    for style in [Select::Tree, Select::Decoded] {
        let dac = instance(&coarse, &select, style);
        let path = Path {
            r_on_bottom: Ohms(325.0),
            r_on_top: Ohms(325.0),
            r_on_select: Ohms(500.0),
        };
        for code in [0, 64, 128, 136, 200, 255] {
            let network = dac.rout(code, &dac.solve(code, false).unwrap()).unwrap();
            let form = impedance::rout(code, Ohms(750.0), Ohms(4000.0), Ohms(1300.0), &path, style)
                .unwrap();
            let ratio = network / form;
            assert!(
                (0.9..1.1).contains(&ratio),
                "{style:?} code {code}: {network} against {form}"
            );
        }
    }
}

#[test]
fn tree_adds_three_switches_over_decoded() {
    let coarse = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(0.0));
    let select = SwitchTable::constant("tt", Ohms(500.0), Volts(VREF), Farads(0.0));
    let tree = instance(&coarse, &select, Select::Tree);
    let decoded = instance(&coarse, &select, Select::Decoded);
    let rout = |dac: &Instance| dac.rout(136, &dac.solve(136, false).unwrap()).unwrap();
    let difference = rout(&tree) - rout(&decoded);
    assert!((difference.value() - 1500.0).abs() < 1e-6, "{difference}");
}

#[test]
fn single_pole_settling_against_hand_calculation() {
    // Only the 1 pF load holds charge, so OUT moves as one pole with tau = Rout(136) * 1 pF.
    // It leaves the band at tau * ln(|V(136) - V(0)| / band).
    let coarse = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(0.0));
    let select = SwitchTable::constant("tt", Ohms(500.0), Volts(VREF), Farads(0.0));
    let dac = instance(&coarse, &select, Select::Tree);
    let (start, end) = (dac.solve(0, true).unwrap(), dac.solve(136, true).unwrap());
    let tau = dac.rout(136, &end).unwrap().value() * 1e-12;
    let band = VREF / 256.0 / 2.0;
    let expected = tau * ((end.out - start.out).abs() / band).ln();
    let settled = dac
        .settle(0, 136, Farads(1e-12), Volts(band))
        .unwrap()
        .time
        .unwrap();
    assert!(
        (settled / expected - 1.0).abs() < 0.01,
        "{settled} against {expected}"
    );
    // about 19.5 kohm * 1 pF * ln(0.64 V / 2.34 mV) = 110 ns
    assert!((100e-9..120e-9).contains(&settled), "{settled}");
}

#[test]
fn switch_capacitance_slows_settling() {
    let bare = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(0.0));
    let loaded = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(50e-15));
    let band = Volts(VREF / 512.0);
    let fast = instance(&bare, &bare, Select::Tree)
        .settle(0, 136, Farads(1e-12), band)
        .unwrap()
        .time
        .unwrap();
    let slow = instance(&loaded, &loaded, Select::Tree)
        .settle(0, 136, Farads(1e-12), band)
        .unwrap()
        .time
        .unwrap();
    assert!(slow > fast, "{slow} {fast}");
}

#[test]
fn unsettled_at_the_horizon_is_none() {
    let coarse = SwitchTable::constant("tt", Ohms(325.0), Volts(VREF), Farads(0.0));
    let dac = instance(&coarse, &coarse, Select::Tree);
    assert_eq!(
        dac.settle(0, 255, Farads(1e-9), Volts(VREF / 512.0))
            .unwrap()
            .time,
        None
    );
}
