// ------------------------------------------------------------------
// clock_energy.rs    Clock energy by data state against hand values
// ------------------------------------------------------------------

use adslice::characterise::energy::{measure, ClockEnergy, DataState};

mod common;
use common::{agrees, assert_ports, both, plain_header, pwl_source, required, root, run_dir, spice, CORNERS};

fn state(found: &[ClockEnergy], state: DataState) -> &ClockEnergy {
    found.iter().find(|entry| entry.state == state).unwrap()
}

/// The loaded ideal flop holds 4 fF on CLK and 10 kohm across the supply, and its Q is
/// driven from a controlled source rather than the supply. Its internal energy is
/// therefore nothing once leakage is taken off, less the 1.31045 fF load's C V2 for every
/// other cycle while toggling, 2.123 fJ, and the pin's C V2 is 4 fF times 3.24 V2.
#[test]
fn ideal_flop_gives_its_hand_energies() {
    let dir = run_dir("tests", "clock_energy_ideal");
    let header = dir.join("header.spice");
    std::fs::write(&header, ".temp 25\n").unwrap();
    let netlist = root().join("tests/cases/ideal_flops.spice");
    let found = measure(&["ideal_dff_loaded".to_string()], &header, &|_| netlist.clone(), 1.8, &dir, 1).unwrap();
    for entry in &found {
        println!("{} with {}: {:.4} fJ internal, {:.4} fJ pin", entry.cell, entry.state.text(), entry.internal_fj, entry.pin_fj);
    }
    let load = 1.31045 * 1.8 * 1.8 / 2.0;
    for (which, internal) in [(DataState::Low, 0.0), (DataState::High, 0.0), (DataState::Toggling, -load)] {
        let entry = state(&found, which);
        assert!((entry.internal_fj - internal).abs() < 0.05, "{:?}", entry);
        assert!(agrees(entry.pin_fj, 4.0 * 1.8 * 1.8, 0.005, 0.0), "{:?}", entry);
    }
}

/// A second deck, written apart, runs the schematic of adslice_tspcq_1 with D held at 0
/// and at 1 on a pulse clock of another period over another count of cycles.
#[test]
fn tspcq_1_against_a_second_deck() {
    let corner = &CORNERS[0];
    let dir = run_dir("tests", "clock_energy_tspc");
    let netlist = root().join("cells/adslice_tspcq_1.cdl");
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let header = dir.join("header.spice");
    std::fs::write(&header, format!(".lib \"{}\" tt\n.temp 25\n", models.display())).unwrap();
    assert_ports(&netlist, "adslice_tspcq_1", "CLK D VGND VNB VPB VPWR Q");

    // Period 5 ns, edges from 1 ns at 0.122474 ns (20% to 80%), cycles 4 to 9 measured
    let ramp = 0.122474 / 0.6;
    let mut deck = plain_header("second clock energy deck of adslice_tspcq_1", corner, &netlist);
    let mut control = String::from(".control\nset num_threads=1\ntran 1p 62n 0 10p\n");
    let mut names = Vec::new();
    for (tag, level) in [("zero", 0.0), ("one", corner.vdd)] {
        deck.push_str(&format!("vdd_{t} vdd_{t} 0 {}\n", corner.vdd, t = tag));
        deck.push_str(&format!("vck_{t} ck_{t} 0 pulse(0 {} {}n {}n {}n {}n 5n)\n", corner.vdd, 1.0 - ramp / 2.0, ramp, ramp, 2.5 - ramp, t = tag));
        deck.push_str(&pwl_source(&format!("vdata_{}", tag), &format!("data_{}", tag), &[(0.0, level), (70.0, level)]));
        deck.push_str(&format!("xff_{t} ck_{t} data_{t} vgnd vnb vdd_{t} vdd_{t} q_{t} adslice_tspcq_1\ncq_{t} q_{t} 0 1.31045f\n", t = tag));
        control.push_str(&format!("meas tran drawn_{t} integ i(vdd_{t}) from=19.75n to=49.75n\n", t = tag));
        names.push(format!("drawn_{}", tag));
        for cycle in 4..10 {
            let edge = 1.0 + 5.0 * cycle as f64;
            control.push_str(&format!("meas tran pin_{t}_{c} integ i(vck_{t}) from={}n to={}n\n", edge - 1.25, edge + 1.25, t = tag, c = cycle));
            names.push(format!("pin_{}_{}", tag, cycle));
        }
    }
    control.push_str(".endc\n.end\n");
    deck.push_str(&control);

    // Product and plain deck side by side
    let product = || measure(&["adslice_tspcq_1".to_string()], &header, &|_| netlist.clone(), corner.vdd, &dir.join("product"), 1).unwrap();
    let (found, plain) = both(product, || spice(&dir.join("plain"), &deck, &names));

    for (tag, which) in [("zero", DataState::Low), ("one", DataState::High)] {
        let internal = -corner.vdd * plain[&format!("drawn_{}", tag)] / 6.0 * 1e15;
        let pin = -corner.vdd * (4..10).map(|cycle| plain[&format!("pin_{}_{}", tag, cycle)]).sum::<f64>() / 6.0 * 1e15;
        let entry = state(&found, which);
        println!("adslice_tspcq_1 with {}: internal {:.3} fJ against {:.3} fJ, pin {:.3} fJ against {:.3} fJ", which.text(), entry.internal_fj, internal, entry.pin_fj, pin);
        assert!(agrees(entry.internal_fj, internal, 0.03, 0.05), "{:?} against {} fJ", entry, internal);
        assert!(agrees(entry.pin_fj, pin, 0.03, 0.05), "{:?} against {} fJ", entry, pin);
    }

    // The second stage discharges every cycle only while D is 0
    assert!(state(&found, DataState::Low).internal_fj > 5.0 * state(&found, DataState::High).internal_fj.max(0.1));
}
