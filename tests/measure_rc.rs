// ------------------------------------------------------------------
// measure_rc.rs    Measurements against hand calculations
// ------------------------------------------------------------------

use adslice::characterise::deck::{self, Edge, Pulse};
use adslice::characterise::ngspice::{self, Job};
use std::path::PathBuf;

const R: f64 = 1e3;
const C: f64 = 1e-12;
const VDD: f64 = 1.8;

fn run_root(name: &str) -> PathBuf {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/tests").join(name);
    std::fs::create_dir_all(&root).unwrap();
    root
}

/// An RC low-pass driven by a near-step pulse, measured by the characteriser's own statements.
fn rc_job(name: &str) -> Job {
    let pulse = Pulse { start: 0.1e-9, ramp: 1e-12, hold: 20e-9 };
    let mut text = String::from("* adslice measurement check on an RC step\n");
    text.push_str(&format!("vin ctl 0 pulse(0 {} 1n 10p 10p 1n 4n)\n", VDD));
    // The sense source points at the node, as a supply does, so charge drawn reads negative
    text.push_str("vsense in ctl 0\n");
    text.push_str(&format!("r1 in out {}\ncload out 0 {}\n", R, C));
    text.push_str(".control\nset num_threads=1\n");
    text.push_str(&format!("alter @vin[pulse] = {}\n", pulse.source(0.0, VDD)));
    text.push_str(&deck::transient(&pulse));
    text.push_str(&deck::measure_delay("delay_rise", "ctl", Edge::Rise, "out", Edge::Rise, VDD, 1));
    text.push_str(&deck::measure_slew("slew_rise", "out", Edge::Rise, VDD, 1));
    text.push_str(&deck::measure_delay("delay_fall", "ctl", Edge::Fall, "out", Edge::Fall, VDD, 1));
    text.push_str(&deck::measure_slew("slew_fall", "out", Edge::Fall, VDD, 1));
    text.push_str(&deck::measure_charge("supply", "vsense", pulse.start, pulse.second_edge()));
    text.push_str(".endc\n.end\n");
    let expected = ["delay_rise", "slew_rise", "delay_fall", "slew_fall", "supply"].map(String::from).to_vec();
    Job { label: format!("rc/{}", name), folder: run_root(name), deck: text, expected }
}

#[test]
fn rc_step_gives_the_hand_calculated_delay_slew_and_energy() {
    let measures = ngspice::run(&rc_job("rc_step")).unwrap();
    let tau = R * C;

    // 50% delay is ln 2 RC, 20% to 80% slew is ln 4 RC
    let close = |value: f64, hand: f64| (value - hand).abs() / hand < 0.01;
    assert!(close(measures["delay_rise"], tau * 2f64.ln()), "{:?}", measures);
    assert!(close(measures["delay_fall"], tau * 2f64.ln()), "{:?}", measures);
    assert!(close(measures["slew_rise"], tau * 4f64.ln()), "{:?}", measures);
    assert!(close(measures["slew_fall"], tau * 4f64.ln()), "{:?}", measures);

    // The source sits at the supply after a 1 ps edge, so it gives C V^2 while charging,
    // half of it into the capacitor
    let energy = -VDD * measures["supply"];
    assert!(close(energy, C * VDD * VDD), "energy {} against {}", energy, C * VDD * VDD);
    assert!((energy / (0.5 * C * VDD * VDD) - 2.0).abs() < 0.02);

    // Charge over swing is the capacitance
    let capacitance = -measures["supply"] / VDD;
    assert!(close(capacitance, C), "capacitance {}", capacitance);
}

#[test]
fn missing_measure_names_the_job() {
    let mut job = rc_job("rc_missing");
    job.expected.push("never_measured".into());
    let err = ngspice::run(&job).unwrap_err();
    assert!(err.0.contains("rc/rc_missing") && err.0.contains("never_measured"), "{}", err);
}

#[test]
fn broken_deck_fails() {
    let mut job = rc_job("rc_broken");
    job.deck = job.deck.replace("r1 in out", "r1 in");
    assert!(ngspice::run(&job).is_err());
}
