// ------------------------------------------------------------------
// characterise_ideal.rs    Characteriser on ideal cells of known answer
// ------------------------------------------------------------------

use adslice::characterise::arcs::{ArcSpec, CombinationalSpec, LOADS_CLKBUF_4};
use adslice::characterise::model::{CellData, Corner, Sense, Table, TimingType};
use adslice::characterise::ngspice::{self, Measures};
use adslice::characterise::sequential::{boundary, flop_data, flop_jobs, Grid, CONSTRAINT_TRANSITIONS};
use adslice::characterise::{characterise_specs, corners, deck, flop_spec, guard, Spec};
use std::path::{Path, PathBuf};

mod common;
use common::{pdk_root, root, run_dir};

// ==================================================================
// Elements of the netlists in tests/cases
// ==================================================================

// ideal_buffer.spice
const BUFFER_INPUT_PF: f64 = 0.010;
const BUFFER_LEAK_OHM: f64 = 10e3;

// ideal_flops.spice
const LINE_DELAY_PS: f64 = 37.0;
const STORE_LAG_PS: f64 = 0.1;

/// The comparator's 0.1 ohm switch adds to the latch's 100 ohm output resistor.
const LATCH_TAU_PS: f64 = 100.1;
const FLOP_OUTPUT_TAU_PS: f64 = 100.0;
const FLOP_CLOCK_PF: f64 = 0.004;
const FLOP_DATA_PF: f64 = 0.002;
const FLOP_LEAK_OHM: f64 = 10e3;

// ==================================================================
// Tolerances
// ==================================================================

/// Capacitance and leakage against the element's value
const SHARE: f64 = 0.01;

/// Internal energy of a cell that dissipates only its load's charge and its leak. The
/// pull-up's current steps within one time point, and ngspice's integral misplaces up
/// to 1.1 fJ of it. Leaving the fastest ramp out of the leakage window costs 5.4 fJ.
const ENERGY_BOUND_PJ: f64 = 0.003;

/// CLK to Q and slew against the output's time constant
const DELAY_BOUND_PS: f64 = 0.5;

const CORNER: &str = "tt_025C_1v80";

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

fn flops() -> PathBuf {
    root().join("tests/cases/ideal_flops.spice")
}

/// Searches of the fastest constraint entry, run by the characteriser's own decks.
fn searches(name: &str, cells: &[&str], checks: &[&str]) -> Vec<(String, Measures)> {
    let dir = run_dir("ideal", name);
    let models = empty_models(&dir);
    let mut jobs = Vec::new();
    for cell in cells {
        let spec = flop_spec(cell, 1.0, Grid::Reduced);
        for job in flop_jobs(&spec, &tt(), &models, &flops(), &dir.join("runs")).unwrap() {
            if checks.iter().any(|check| job.label.ends_with(&format!("/{}_0", check))) {
                jobs.push(job);
            }
        }
    }
    assert_eq!(jobs.len(), cells.len() * checks.len(), "a search job is missing");
    let labels: Vec<String> = jobs.iter().map(|job| job.label.clone()).collect();
    let measures = ngspice::pool(jobs, 2).unwrap();
    labels.into_iter().zip(measures).collect()
}

fn job_measures<'a>(runs: &'a [(String, Measures)], label: &str) -> &'a Measures {
    match runs.iter().find(|(own, _)| own == label) {
        Some((_, measures)) => measures,
        None => panic!("no job {}", label),
    }
}

/// Search ends of the fastest entry, half of each ramp and a nanosecond either side
fn reach_ps() -> f64 {
    (deck::ramp(CONSTRAINT_TRANSITIONS[0]) + 1e-9) * 1e12
}

fn search_boundary(measures: &Measures, entry: &str, what: &str) -> f64 {
    let reach = reach_ps();
    boundary(measures, entry, what, -reach, reach).unwrap()
}

fn within_resolution(found: f64, expected: f64, what: &str) {
    println!("{}: {:.4} ps, by construction {:.4} ps", what, found, expected);
    assert!((found - expected).abs() <= guard::RESOLUTION_PS, "{}: {} ps, by construction {} ps", what, found, expected);
}

fn values(table: &Table) -> impl Iterator<Item = (usize, usize, f64)> + '_ {
    table.values.iter().enumerate().flat_map(|(i, row)| row.iter().enumerate().map(move |(j, value)| (i, j, *value)))
}

// ==================================================================
// Combinational switch buffer
// ==================================================================

fn buffer_data() -> CellData {
    let spec = CombinationalSpec {
        cell: "ideal_buffer".into(),
        area: 1.0,
        inputs: vec!["A".into()],
        outputs: vec![("X".into(), "A".into())],
        arcs: vec![ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() }],
        loads: LOADS_CLKBUF_4,
        max_capacitance: LOADS_CLKBUF_4[6],
    };
    let dir = run_dir("ideal", "buffer");
    let netlists = dir.join("netlists");
    std::fs::create_dir_all(&netlists).unwrap();
    std::fs::copy(root().join("tests/cases/ideal_buffer.spice"), netlists.join("ideal_buffer.spice")).unwrap();
    let (mut libraries, _) = characterise_specs(&[Spec::Combinational(spec)], &pdk_root(), &netlists, &dir.join("runs"), &[CORNER], 2).unwrap();
    libraries.remove(0).cells.remove(0)
}

#[test]
fn switch_buffer_has_its_capacitor_leak_and_no_internal_energy() {
    let cell = buffer_data();
    let vdd = tt().vdd;

    // Input capacitor
    let pin = &cell.pins[0];
    assert_eq!(pin.name, "A");
    for (edge, value) in [("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)] {
        let value = value.unwrap();
        println!("A {} capacitance {} pF", edge, value);
        assert!(close(value, BUFFER_INPUT_PF), "A {} capacitance {} pF, the capacitor is {} pF", edge, value, BUFFER_INPUT_PF);
    }

    // Leak in both states
    let leak_nw = vdd * vdd / BUFFER_LEAK_OHM * 1e9;
    assert_eq!(cell.leakage.len(), 2);
    for state in &cell.leakage {
        println!("leakage when {}: {} nW", state.when, state.value);
        assert!(close(state.value, leak_nw), "leakage when {}: {} nW, V^2/R is {} nW", state.when, state.value, leak_nw);
    }

    // Internal energy at every point
    let power = &cell.pins[1].power[0];
    for (edge, table) in [("rise", &power.rise_power), ("fall", &power.fall_power)] {
        let largest = values(table).map(|(_, _, value)| value.abs()).fold(0.0, f64::max);
        println!("largest {} internal energy {:e} pJ", edge, largest);
        for (i, j, value) in values(table) {
            assert!(value.abs() <= ENERGY_BOUND_PJ, "{} internal energy at {} {}: {} pJ", edge, i, j, value);
        }
    }
}

// ==================================================================
// Constraint searches
// ==================================================================

#[test]
fn master_slave_boundaries_lie_at_the_line_delay() {
    let runs = searches("master_slave", &["ideal_dff"], &["setup", "hold"]);
    let setup = job_measures(&runs, &format!("ideal_dff/{}/setup_0", CORNER));
    let hold = job_measures(&runs, &format!("ideal_dff/{}/hold_0", CORNER));

    // Positive setup puts D before the clock edge and positive hold after it
    let capture = LINE_DELAY_PS + STORE_LAG_PS;
    for edge in ["rise", "fall"] {
        let entry = format!("setup_{}_0_0", edge);
        within_resolution(search_boundary(setup, &entry, &entry), capture, &entry);
        let entry = format!("hold_{}_0_0", edge);
        within_resolution(search_boundary(hold, &entry, &entry), -capture, &entry);
    }
}

#[test]
fn rail_rule_passes_at_0_905_and_fails_at_0_895() {
    let runs = searches("rail_rule", &["ideal_dff_905", "ideal_dff_895"], &["setup"]);
    let inside = job_measures(&runs, &format!("ideal_dff_905/{}/setup_0", CORNER));
    let outside = job_measures(&runs, &format!("ideal_dff_895/{}/setup_0", CORNER));
    let capture = LINE_DELAY_PS + STORE_LAG_PS;

    // Q rises to 0.905 of the supply
    for edge in ["rise", "fall"] {
        let entry = format!("setup_{}_0_0", edge);
        within_resolution(search_boundary(inside, &entry, &entry), capture, &format!("0.905 {}", entry));
    }

    // Q rises to 0.895 of the supply and fails at every offset, while its fall still passes
    let reach = reach_ps();
    let err = boundary(outside, "setup_rise_0_0", "ideal_dff_895 setup rise", -reach, reach).unwrap_err();
    println!("0.895 setup_rise_0_0: {}", err);
    assert!(err.0.contains("still fails at") && err.0.contains("the high end of the search"), "{}", err);
    within_resolution(search_boundary(outside, "setup_fall_0_0", "setup fall"), capture, "0.895 setup_fall_0_0");
}

#[test]
fn delay_rule_sets_the_latch_setup_boundary() {
    let runs = searches("delay_rule", &["ideal_latch"], &["setup"]);
    let setup = job_measures(&runs, &format!("ideal_latch/{}/setup_0", CORNER));

    // Q may cross half supply 0.1 of CLK to Q late. The reference CLK to Q includes the
    // store node's own settling, ln(2) of its lag, and the rule allows 1.1 times that.
    let ln2 = std::f64::consts::LN_2;
    let expected = LINE_DELAY_PS + STORE_LAG_PS - 0.1 * LATCH_TAU_PS * ln2 - 1.1 * STORE_LAG_PS * ln2;
    for edge in ["rise", "fall"] {
        let entry = format!("setup_{}_0_0", edge);
        let value = search_boundary(setup, &entry, &entry);
        within_resolution(value, expected, &format!("latch {}", entry));
        assert!(LINE_DELAY_PS - value > 10.0 * guard::RESOLUTION_PS, "latch {}: {} ps lies near the line delay", entry, value);
    }
}

// ==================================================================
// Flip-flop pins, leakage and energy
// ==================================================================

#[test]
fn loaded_flop_has_its_capacitors_leak_and_no_input_energy() {
    let dir = run_dir("ideal", "loaded_flop");
    let models = empty_models(&dir);
    let corner = tt();
    let vdd = corner.vdd;
    let spec = flop_spec("ideal_dff_loaded", 1.0, Grid::Reduced);
    let jobs = flop_jobs(&spec, &corner, &models, &flops(), &dir.join("runs")).unwrap();
    let measures = ngspice::pool(jobs, 2).unwrap();
    let (cell, _) = flop_data(&spec, &corner, &measures).unwrap();

    // Input capacitors, and no energy from the supply on either input's edges
    for (name, expected) in [("CLK", FLOP_CLOCK_PF), ("D", FLOP_DATA_PF)] {
        let pin = cell.pins.iter().find(|pin| pin.name == name).unwrap();
        for (edge, value) in [("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)] {
            let value = value.unwrap();
            println!("{} {} capacitance {} pF", name, edge, value);
            assert!(close(value, expected), "{} {} capacitance {} pF, the capacitor is {} pF", name, edge, value, expected);
        }
        let power = &pin.power[0];
        for (edge, table) in [("rise", &power.rise_power), ("fall", &power.fall_power)] {
            for (_, j, value) in values(table) {
                assert!(value.abs() <= ENERGY_BOUND_PJ, "{} {} internal energy at {}: {} pJ", name, edge, j, value);
            }
        }
    }

    // Leak in every state
    let leak_nw = vdd * vdd / FLOP_LEAK_OHM * 1e9;
    assert_eq!(cell.leakage.len(), 8);
    for state in &cell.leakage {
        println!("leakage when {}: {} nW", state.when, state.value);
        assert!(close(state.value, leak_nw), "leakage when {}: {} nW, V^2/R is {} nW", state.when, state.value, leak_nw);
    }

    // Q is driven from outside the supply, so removing the load's C V^2 leaves minus that
    let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
    let power = &q.power[0];
    for (edge, table, share) in [("rise", &power.rise_power, 1.0), ("fall", &power.fall_power, 0.0)] {
        for (i, j, value) in values(table) {
            let expected = -share * table.index_2[j] * vdd * vdd;
            println!("Q {} internal energy at load {} pF: {} pJ, expected {} pJ", edge, table.index_2[j], value, expected);
            assert!((value - expected).abs() <= ENERGY_BOUND_PJ, "Q {} internal energy at {} {}: {} pJ, expected {} pJ", edge, i, j, value, expected);
        }
    }

    // CLK to Q and slew of the output's RC
    let ln2 = std::f64::consts::LN_2;
    let delay = q.timing.iter().find(|timing| timing.timing_type == TimingType::RisingEdge).unwrap();
    let tables = [
        ("cell_rise", &delay.cell_rise, FLOP_OUTPUT_TAU_PS * ln2 + STORE_LAG_PS),
        ("cell_fall", &delay.cell_fall, FLOP_OUTPUT_TAU_PS * ln2 + STORE_LAG_PS),
        ("rise_transition", &delay.rise_transition, FLOP_OUTPUT_TAU_PS * 4.0_f64.ln()),
        ("fall_transition", &delay.fall_transition, FLOP_OUTPUT_TAU_PS * 4.0_f64.ln()),
    ];
    for (name, table, expected) in tables {
        for (_, j, value) in values(table.as_ref().unwrap()) {
            let value = value * 1000.0;
            println!("{} at load {}: {:.3} ps, expected {:.3} ps", name, j, value, expected);
            assert!((value - expected).abs() <= DELAY_BOUND_PS, "{} at load {}: {} ps, expected {} ps", name, j, value, expected);
        }
    }
}
