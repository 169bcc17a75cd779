// ------------------------------------------------------------------
// characterise_latch.rs    Latch and pulse characterisers on known cells
// ------------------------------------------------------------------

use adslice::characterise::arcs::{MIDDLE, TRANSITIONS};
use adslice::characterise::latch::{latch_data, latch_jobs, LatchSpec};
use adslice::characterise::model::{CellData, Corner, PinData, Table, Timing, TimingType};
use adslice::characterise::ngspice::{self, Measures};
use adslice::characterise::pulse::{pulse_data, pulse_figures, pulse_jobs, pulse_spec, MAX_CAPACITANCE};
use adslice::characterise::sequential::{boundary, Grid, CONSTRAINT_TRANSITIONS, LOADS_DFXTP_1};
use adslice::characterise::{corners, deck, guard, latch_spec, liberty};
use std::path::{Path, PathBuf};

mod common;
use common::{agrees, assert_ports, plain_header, pwl_source, root, run_dir, spice, table_value, timing, CORNERS};

// ==================================================================
// Elements of tests/cases/ideal_latches.spice
// ==================================================================

/// Store node: 50 ohm and two 0.1 ohm switches into 1 pF
const WRITE_TAU_PS: f64 = 50.2;

/// Output: 100 ohm and the comparator's 0.1 ohm switch into 1 pF
const OUTPUT_TAU_PS: f64 = 100.1;

const DATA_PF: f64 = 0.002;
const ENABLE_PF: f64 = 0.004;
const ENABLE_BAR_PF: f64 = 0.003;
const LEAK_OHM: f64 = 10e3;

// Pulse generator: lines of 37 and 137 ps, output rising through 20.2 ohm and
// falling through 20.1 ohm into 1 pF
const START_LINE_PS: f64 = 37.0;
const END_LINE_PS: f64 = 137.0;
const PULSE_RISE_TAU_PS: f64 = 20.2;
const PULSE_FALL_TAU_PS: f64 = 20.1;
const CLOCK_PF: f64 = 0.003;

// ==================================================================
// Tolerances
// ==================================================================

/// Capacitance and leakage against the element's value
const SHARE: f64 = 0.01;

/// Delay and transition against the hand value
const DELAY_BOUND_PS: f64 = 0.5;

/// Internal energy of a cell whose supplies feed only its leak, as in characterise_ideal
const ENERGY_BOUND_PJ: f64 = 0.003;

/// The plain second deck of the kit latch against the characteriser
const PLAIN_SHARE: f64 = 0.02;
const PLAIN_ABSOLUTE_NS: f64 = 0.001;

const CORNER: &str = "tt_025C_1v80";
const LN2: f64 = std::f64::consts::LN_2;

fn tt() -> Corner {
    corners::corner(CORNER).unwrap()
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= SHARE * expected.abs()
}

/// A model library whose tt section is empty, for netlists without kit devices.
fn empty_models(dir: &Path) -> PathBuf {
    let path = dir.join("empty.lib");
    std::fs::write(&path, "* no devices\n.lib tt\n.endl tt\n").unwrap();
    path
}

fn ideal() -> PathBuf {
    root().join("tests/cases/ideal_latches.spice")
}

fn values(table: &Table) -> impl Iterator<Item = (usize, usize, f64)> + '_ {
    table.values.iter().enumerate().flat_map(|(i, row)| row.iter().enumerate().map(move |(j, value)| (i, j, *value)))
}

fn pin<'a>(cell: &'a CellData, name: &str) -> &'a PinData {
    cell.pins.iter().find(|pin| pin.name == name).unwrap_or_else(|| panic!("{} has no pin {}", cell.name, name))
}

/// 50% delay of an RC node behind a straight ramp of the given 0 to 100% time, from the
/// ramp's 50% point, by bisection on the node's closed form.
fn ramp_rc_delay_ps(ramp_ps: f64, tau_ps: f64) -> f64 {
    let level = |t: f64| {
        if t <= ramp_ps {
            (t - tau_ps * (1.0 - (-t / tau_ps).exp())) / ramp_ps
        } else {
            1.0 - tau_ps / ramp_ps * ((ramp_ps / tau_ps).exp() - 1.0) * (-t / tau_ps).exp()
        }
    };
    let (mut low, mut high) = (0.0, ramp_ps + 40.0 * tau_ps);
    for _ in 0..200 {
        let middle = (low + high) / 2.0;
        if level(middle) < 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low + high) / 2.0 - ramp_ps / 2.0
}

fn within(found_ps: f64, expected_ps: f64, bound_ps: f64, what: &str) {
    println!("{}: {:.4} ps, by construction {:.4} ps", what, found_ps, expected_ps);
    assert!((found_ps - expected_ps).abs() <= bound_ps, "{}: {} ps, by construction {} ps", what, found_ps, expected_ps);
}

// ==================================================================
// Pulsed latch of known timing
// ==================================================================

fn ideal_latch(cell: &str) -> LatchSpec {
    latch_spec(cell, "P", Some("PB"), 1.0, Grid::Reduced)
}

/// Every job of an ideal latch at tt, with their labels
fn latch_runs(name: &str, cell: &str) -> (LatchSpec, Vec<(String, Measures)>) {
    let dir = run_dir("latch", name);
    let spec = ideal_latch(cell);
    let jobs = latch_jobs(&spec, &tt(), &empty_models(&dir), &ideal(), &dir.join("runs")).unwrap();
    let labels: Vec<String> = jobs.iter().map(|job| job.label.clone()).collect();
    let measures = ngspice::pool(jobs, 2).unwrap();
    (spec, labels.into_iter().zip(measures).collect())
}

#[test]
fn pulsed_latch_has_its_write_and_output_timing() {
    let (spec, runs) = latch_runs("ideal_plat", "ideal_plat");
    let corner = tt();
    let vdd = corner.vdd;

    // Setup and hold against the closing edge: the store node must cross half supply
    // before both enables are withdrawn
    let fast_ps = deck::ramp(CONSTRAINT_TRANSITIONS[0]) * 1e12;
    let write_ps = ramp_rc_delay_ps(fast_ps, WRITE_TAU_PS);
    let reach = (fast_ps + 1000.0) * 1.0;
    for (check, sign) in [("setup", 1.0), ("hold", -1.0)] {
        let (_, measures) = runs.iter().find(|(label, _)| label.ends_with("/constraints_0")).unwrap();
        for edge in ["rise", "fall"] {
            let entry = format!("{}_{}_0_0", check, edge);
            let found = boundary(measures, &entry, &entry, -reach, reach).unwrap();
            within(found, sign * write_ps, guard::RESOLUTION_PS, &entry);
        }
    }

    // Shortest enable pulse: the store node must reach half supply while open
    let (_, measures) = runs.iter().find(|(label, _)| label.ends_with("/constraints_0")).unwrap();
    for edge in ["rise", "fall"] {
        let entry = format!("width_high_{}_0", edge);
        let found = boundary(measures, &entry, &entry, 0.0, 1e4).unwrap();
        within(found, WRITE_TAU_PS * LN2, guard::RESOLUTION_PS, &entry);
    }

    let measures: Vec<Measures> = runs.into_iter().map(|(_, measures)| measures).collect();
    let (cell, differs) = latch_data(&spec, &corner, &measures).unwrap();
    assert!(differs.is_empty(), "{:?}", differs);

    // P to Q from the opening edge at every load, and D to Q through the open latch
    let q = pin(&cell, "Q");
    let ramp_ps = deck::ramp(TRANSITIONS[MIDDLE]) * 1e12;
    let arcs = [
        (TimingType::RisingEdge, "P", WRITE_TAU_PS * LN2 + OUTPUT_TAU_PS * LN2),
        (TimingType::Combinational, "D", ramp_rc_delay_ps(ramp_ps, WRITE_TAU_PS) + OUTPUT_TAU_PS * LN2),
    ];
    for (kind, related, expected) in arcs {
        let arc = timing(&cell, "Q", kind);
        assert_eq!(arc.related_pin, related);
        let tables = [
            ("cell_rise", &arc.cell_rise, expected),
            ("cell_fall", &arc.cell_fall, expected),
            ("rise_transition", &arc.rise_transition, OUTPUT_TAU_PS * 4f64.ln()),
            ("fall_transition", &arc.fall_transition, OUTPUT_TAU_PS * 4f64.ln()),
        ];
        for (name, table, expected) in tables {
            for (_, j, value) in values(table.as_ref().unwrap()) {
                within(value * 1000.0, expected, DELAY_BOUND_PS, &format!("{} {} at load {}", related, name, j));
            }
        }

        // Q is charged from outside the supply, so the load's C V^2 comes off a rise
        let power = q.power.iter().find(|power| power.related_pin.as_deref() == Some(related)).unwrap();
        for (edge, table, share) in [("rise", &power.rise_power, 1.0), ("fall", &power.fall_power, 0.0)] {
            for (i, j, value) in values(table) {
                let expected = -share * table.index_2[j] * vdd * vdd;
                assert!((value - expected).abs() <= ENERGY_BOUND_PJ, "Q {} energy from {} at {} {}: {} pJ, expected {} pJ", edge, related, i, j, value, expected);
            }
        }
    }

    // Input capacitors in both directions, and no internal energy on any input
    for (name, expected) in [("D", DATA_PF), ("P", ENABLE_PF), ("PB", ENABLE_BAR_PF)] {
        let input = pin(&cell, name);
        for (edge, value) in [("rise", input.rise_capacitance), ("fall", input.fall_capacitance)] {
            let value = value.unwrap();
            println!("{} {} capacitance {} pF", name, edge, value);
            assert!(close(value, expected), "{} {} capacitance {} pF, the capacitor is {} pF", name, edge, value, expected);
        }
        for table in [&input.power[0].rise_power, &input.power[0].fall_power] {
            for (_, j, value) in values(table) {
                assert!(value.abs() <= ENERGY_BOUND_PJ, "{} internal energy at {}: {} pJ", name, j, value);
            }
        }
    }
    assert!(pin(&cell, "P").clock && pin(&cell, "PB").clock && !pin(&cell, "D").clock);

    // Leak in every state, each named with both enables
    let leak_nw = vdd * vdd / LEAK_OHM * 1e9;
    assert_eq!(cell.leakage.len(), 6);
    for state in &cell.leakage {
        println!("leakage when {}: {} nW", state.when, state.value);
        assert!(close(state.value, leak_nw), "leakage when {}: {} nW, V^2/R is {} nW", state.when, state.value, leak_nw);
        assert!(state.when.contains("&P&!PB&") || state.when.contains("&!P&PB&"), "{}", state.when);
    }

    // Guarded constraint tables, related to the closing edge
    let setup = timing(&cell, "D", TimingType::SetupFalling);
    let hold = timing(&cell, "D", TimingType::HoldFalling);
    assert_eq!((setup.related_pin.as_str(), hold.related_pin.as_str()), ("P", "P"));
    let guarded = guard::guarded(write_ps) / 1000.0;
    assert!((setup.rise_constraint.as_ref().unwrap().values[0][0] - guarded).abs() < 0.001);
    assert!((hold.fall_constraint.as_ref().unwrap().values[0][0] - guard::guarded(-write_ps) / 1000.0).abs() < 0.001);

    // The library reads as a latch with a complementary clock pin
    let library = adslice::characterise::model::LibraryData { corner, cells: vec![cell] };
    let text = liberty::render(&library, "cargo test --test characterise_latch").unwrap();
    assert!(text.contains("latch (\"IQ\", \"IQN\") {\n            enable : \"P\";\n            data_in : \"D\";"), "{}", text);
    assert!(text.contains("timing_type : \"setup_falling\";") && text.contains("timing_type : \"hold_falling\";"));
}

/// A cell whose enables are wired the wrong way round never opens while the deck drives
/// P high, so its D to Q measure must fail rather than read a value.
#[test]
fn latch_with_swapped_enables_fails() {
    let dir = run_dir("latch", "swapped");
    let spec = ideal_latch("ideal_plat_swapped");
    let jobs: Vec<_> = latch_jobs(&spec, &tt(), &empty_models(&dir), &ideal(), &dir.join("runs"))
        .unwrap()
        .into_iter()
        .filter(|job| job.label.ends_with(&format!("/delay_{}", MIDDLE)))
        .collect();
    assert_eq!(jobs.len(), 1);
    let err = ngspice::pool(jobs, 1).unwrap_err();
    println!("{}", err);
    assert!(err.0.contains("ideal_plat_swapped/tt_025C_1v80/delay_3 at point data 3 0: ngspice reported"), "{}", err);
}

// ==================================================================
// Pulse generator of known timing
// ==================================================================

#[test]
fn pulse_start_and_end_lie_at_the_line_delays() {
    let dir = run_dir("latch", "ideal_plsgen");
    let corner = tt();
    let vdd = corner.vdd;
    let spec = pulse_spec("ideal_plsgen", 1.0, MAX_CAPACITANCE, MAX_CAPACITANCE, Grid::Reduced);
    let jobs = pulse_jobs(&spec, &corner, &empty_models(&dir), &ideal(), &dir.join("runs")).unwrap();
    let measures = ngspice::pool(jobs, 1).unwrap();
    let figures = pulse_figures(&spec, &corner, &measures).unwrap();
    let cell = pulse_data(&spec, &corner, &measures).unwrap();

    // The pulse is high 100 ps between the lines' ends, so it falls from short of the rail
    let peak = 1.0 - (-(END_LINE_PS - START_LINE_PS) / PULSE_RISE_TAU_PS).exp();
    let start = START_LINE_PS + PULSE_RISE_TAU_PS * LN2;
    let end = END_LINE_PS + PULSE_FALL_TAU_PS * (2.0 * peak).ln();
    let tables = [
        ("P start", &figures.high_start, start),
        ("P end", &figures.high_end, end),
        ("PB start", &figures.low_start, start),
        ("PB end", &figures.low_end, end),
        ("P start transition", &figures.high_start_transition, PULSE_RISE_TAU_PS * 4f64.ln()),
        ("P end transition", &figures.high_end_transition, PULSE_FALL_TAU_PS * 4f64.ln()),
        ("PB start transition", &figures.low_start_transition, PULSE_RISE_TAU_PS * 4f64.ln()),
        ("PB end transition", &figures.low_end_transition, PULSE_FALL_TAU_PS * 4f64.ln()),
    ];
    for (what, table, expected) in tables {
        assert_eq!(table.index_2, vec![spec.loads[0], spec.loads[MIDDLE], spec.loads[6]]);
        for (_, j, value) in values(table) {
            within(value * 1000.0, expected, DELAY_BOUND_PS, &format!("{} at load {}", what, j));
        }
    }
    for (_, _, value) in values(&figures.width(true)) {
        within(value * 1000.0, end - start, 2.0 * DELAY_BOUND_PS, "P width");
    }

    // Both loads are charged from outside the supply
    for (_, j, value) in values(&figures.pulse_energy) {
        let expected = -2.0 * figures.pulse_energy.index_2[j] * vdd * vdd;
        assert!((value - expected).abs() <= ENERGY_BOUND_PJ, "pulse energy at {}: {} pJ, expected {} pJ", j, value, expected);
    }
    for value in &figures.fall_energy {
        assert!(value.abs() <= ENERGY_BOUND_PJ, "falling clock energy {} pJ", value);
    }
    for (edge, value) in [("rise", figures.rise_capacitance), ("fall", figures.fall_capacitance)] {
        println!("CLK {} capacitance {} pF", edge, value);
        assert!(close(value, CLOCK_PF), "CLK {} capacitance {} pF, the capacitor is {} pF", edge, value, CLOCK_PF);
    }
    let leak_nw = vdd * vdd / LEAK_OHM * 1e9;
    for value in [figures.leakage_high, figures.leakage_low] {
        assert!(close(value, leak_nw), "leakage {} nW, V^2/R is {} nW", value, leak_nw);
    }

    // Start on the positive arc, end on the negative one, and the Liberty form
    let p = pin(&cell, "P");
    let start_arc: &Timing = &p.timing[0];
    assert!(start_arc.cell_rise.is_some() && start_arc.cell_fall.is_none());
    assert!(p.timing[1].cell_fall.is_some() && p.timing[1].cell_rise.is_none());
    let library = adslice::characterise::model::LibraryData { corner, cells: vec![cell] };
    let text = liberty::render(&library, "cargo test --test characterise_latch").unwrap();
    assert!(text.contains("pulse_clock : \"rise_triggered_high_pulse\";"), "{}", text);
    assert!(text.contains("pulse_clock : \"rise_triggered_low_pulse\";"));
    assert!(!text.contains("function"), "{}", text);
}

// ==================================================================
// The kit's dlxtp_1 against a plain second deck
// ==================================================================

const KIT_CELL: &str = "sky130_fd_sc_hd__dlxtp_1";

/// The kit cell's subcircuit alone, copied under build/runs.
fn kit_netlist(dir: &Path) -> PathBuf {
    let path = common::required("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(&path).unwrap();
    let opening = format!(".subckt {} ", KIT_CELL);
    let start = text.find(&opening).unwrap_or_else(|| panic!("the kit has no subcircuit {}", KIT_CELL));
    let end = start + text[start..].find(".ends").expect("the subcircuit has no .ends") + ".ends".len();
    std::fs::create_dir_all(dir).unwrap();
    let netlist = dir.join(format!("{}.spice", KIT_CELL));
    std::fs::write(&netlist, format!("{}\n", &text[start..end])).unwrap();
    netlist
}

#[test]
fn kit_dlxtp_1_agrees_with_a_plain_deck_at_tt() {
    let dir = root().join("build/runs/latch/kit");
    let netlist = kit_netlist(&dir.join("netlists"));
    assert_ports(&netlist, KIT_CELL, "D GATE VGND VNB VPB VPWR Q");
    let corner = tt();
    let spec = latch_spec(KIT_CELL, "GATE", None, 15.0144, Grid::Middle);
    let models = corners::models(&common::pdk_root(), "sky130A").unwrap();
    let jobs = latch_jobs(&spec, &corner, &models, &netlist, &dir.join("runs")).unwrap();
    let measures = ngspice::pool(jobs, ngspice::workers().unwrap()).unwrap();
    let (cell, differs) = latch_data(&spec, &corner, &measures).unwrap();
    println!("{} at {}, differs: {:?}", KIT_CELL, CORNER, differs);

    // Plain deck, one instance per figure, with the thresholds of the sign-off corner
    let plain = &CORNERS[0];
    assert_eq!(plain.name, CORNER);
    let (vdd, half) = (plain.vdd, plain.half);
    let ramp = TRANSITIONS[MIDDLE] / 0.6;
    let fast = 0.01 / 0.6;
    let load = LOADS_DFXTP_1[MIDDLE];
    let mut deck = plain_header(&format!("plain second deck of {} at {}", KIT_CELL, CORNER), plain, &netlist);

    // D through the open latch: rising at 1 ns, falling at 5 ns
    deck.push_str(&pwl_source("vgate_open", "gate_open", &[(0.0, vdd), (10.0, vdd)]));
    deck.push_str(&pwl_source("vd_open", "d_open", &[(0.0, 0.0), (1.0, 0.0), (1.0 + ramp, vdd), (5.0, vdd), (5.0 + ramp, 0.0)]));
    deck.push_str(&format!("x_open d_open gate_open vgnd vnb vpb vpwr q_open {}\n", KIT_CELL));
    deck.push_str(&format!("c_open q_open 0 {}p\n", load));

    // GATE opening on a new D: closed at 0.5 ns, D up at 1.5 ns, open at 2.5 ns, closed at
    // 5 ns, D down at 5.5 ns, open at 6.5 ns
    let gate = [
        (0.0, vdd),
        (0.5, vdd),
        (0.5 + fast, 0.0),
        (2.5, 0.0),
        (2.5 + ramp, vdd),
        (5.0, vdd),
        (5.0 + fast, 0.0),
        (6.5, 0.0),
        (6.5 + ramp, vdd),
    ];
    deck.push_str(&pwl_source("vgate_edge", "gate_edge", &gate));
    deck.push_str(&pwl_source("vd_edge", "d_edge", &[(0.0, 0.0), (1.5, 0.0), (1.5 + fast, vdd), (5.5, vdd), (5.5 + fast, 0.0)]));
    deck.push_str(&format!("x_edge d_edge gate_edge vgnd vnb vpb vpwr q_edge {}\n", KIT_CELL));
    deck.push_str(&format!("c_edge q_edge 0 {}p\n", load));

    let mut control = String::new();
    let mut names: Vec<String> = Vec::new();
    for (word, at) in [("rise", 1.0), ("fall", 5.0)] {
        let td = at - 0.1;
        control.push_str(&format!("meas tran d_q_{w} trig v(d_open) val={h} {w}=1 td={t}n targ v(q_open) val={h} {w}=1 td={t}n\n", w = word, h = half, t = td));
        let (first, second) = if word == "rise" { (plain.lower, plain.upper) } else { (plain.upper, plain.lower) };
        control.push_str(&format!("meas tran d_slew_{w} trig v(q_open) val={a} {w}=1 td={t}n targ v(q_open) val={b} {w}=1 td={t}n\n", w = word, a = first, b = second, t = td));
        names.extend([format!("d_q_{}", word), format!("d_slew_{}", word)]);
    }
    for (word, at) in [("rise", 2.5), ("fall", 6.5)] {
        let td = at - 0.1;
        control.push_str(&format!("meas tran gate_q_{w} trig v(gate_edge) val={h} rise=1 td={t}n targ v(q_edge) val={h} {w}=1 td={t}n\n", w = word, h = half, t = td));
        let (first, second) = if word == "rise" { (plain.lower, plain.upper) } else { (plain.upper, plain.lower) };
        control.push_str(&format!("meas tran gate_slew_{w} trig v(q_edge) val={a} {w}=1 td={t}n targ v(q_edge) val={b} {w}=1 td={t}n\n", w = word, a = first, b = second, t = td));
        control.push_str(&format!("meas tran gate_before_{w} find v(q_edge) at={t}n\n", w = word, t = td));
        names.extend([format!("gate_q_{}", word), format!("gate_slew_{}", word), format!("gate_before_{}", word)]);
    }
    deck.push_str(".control\nset num_threads=1\ntran 0.1p 9n 0 1p\n");
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    let found = spice(&dir.join("plain"), &deck, &names);
    assert!(found["gate_before_rise"] <= plain.low_rail && found["gate_before_fall"] >= plain.high_rail, "{:?}", found);

    let transition = TRANSITIONS[MIDDLE];
    let data = timing(&cell, "Q", TimingType::Combinational);
    let gate = timing(&cell, "Q", TimingType::RisingEdge);
    let figures = [
        ("D to Q rising", &data.cell_rise, "d_q_rise"),
        ("D to Q falling", &data.cell_fall, "d_q_fall"),
        ("Q rise transition from D", &data.rise_transition, "d_slew_rise"),
        ("Q fall transition from D", &data.fall_transition, "d_slew_fall"),
        ("GATE to Q rising", &gate.cell_rise, "gate_q_rise"),
        ("GATE to Q falling", &gate.cell_fall, "gate_q_fall"),
        ("Q rise transition from GATE", &gate.rise_transition, "gate_slew_rise"),
        ("Q fall transition from GATE", &gate.fall_transition, "gate_slew_fall"),
    ];
    for (what, table, name) in figures {
        let ours = table_value(table.as_ref().unwrap(), transition, load);
        let plain = found[name] * 1e9;
        println!("{:<28} characterised {:.4} ns, plain deck {:.4} ns", what, ours, plain);
        assert!(agrees(ours, plain, PLAIN_SHARE, PLAIN_ABSOLUTE_NS), "{}: {} ns characterised, {} ns in the plain deck", what, ours, plain);
    }
    assert_eq!(gate.related_pin, "GATE");
}
