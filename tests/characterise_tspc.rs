// ------------------------------------------------------------------
// characterise_tspc.rs    Flip-flop characteriser on adslice_tspcq_1
// ------------------------------------------------------------------

use adslice::characterise::arcs::{MIDDLE, TRANSITIONS};
use adslice::characterise::model::{CellData, LibraryData, Table, Timing, TimingType};
use adslice::characterise::sequential::{flop_data, flop_jobs, Grid, LOADS_DFXTP_1};
use adslice::characterise::{corners, flop_spec, liberty, ngspice};

mod common;
use common::{pdk_root, root};

const CELL: &str = "adslice_tspcq_1";



fn value(table: &Table, transition: f64, load: f64) -> f64 {
    let i = table.index_1.iter().position(|&x| x == transition).expect("transition not in the table");
    let j = table.index_2.iter().position(|&x| x == load).expect("load not in the table");
    table.values[i][j]
}

fn timing<'a>(cell: &'a CellData, pin: &str, kind: TimingType) -> &'a Timing {
    let pin = cell.pins.iter().find(|candidate| candidate.name == pin).unwrap();
    pin.timing.iter().find(|timing| timing.timing_type == kind).unwrap()
}

#[test]
fn tspcq_1_schematic_at_tt() {
    let dir = root().join("build/runs/sequential/tests_tspc");
    let schematic = root().join(format!("cells/{}.cdl", CELL));
    assert!(schematic.exists(), "{} is missing", schematic.display());
    let models = corners::models(&pdk_root(), "sky130A").unwrap();
    let corner = corners::corner("tt_025C_1v80").unwrap();

    // Area is not judged here
    let spec = flop_spec(CELL, 1.0, Grid::Reduced);
    let jobs = flop_jobs(&spec, &corner, &models, &schematic, &dir.join("runs")).unwrap();
    let measures = ngspice::pool(jobs, 2).unwrap();
    let (cell, differs) = flop_data(&spec, &corner, &measures).unwrap();
    println!("differs: {:?}", differs);

    // CLK to Q grows with the load on both edges
    let delay = timing(&cell, "Q", TimingType::RisingEdge);
    let transition = TRANSITIONS[MIDDLE];
    for table in [&delay.cell_rise, &delay.cell_fall, &delay.rise_transition, &delay.fall_transition] {
        let table = table.as_ref().unwrap();
        let light = value(table, transition, LOADS_DFXTP_1[0]);
        let middle = value(table, transition, LOADS_DFXTP_1[MIDDLE]);
        let heavy = value(table, transition, LOADS_DFXTP_1[6]);
        assert!(0.0 < light && light < middle && middle < heavy && heavy < 5.0, "{:?}", table.values);
    }

    // A capture window of positive width on each D edge
    let setup = timing(&cell, "D", TimingType::SetupRising);
    let hold = timing(&cell, "D", TimingType::HoldRising);
    let pairs = [("rise", &setup.rise_constraint, &hold.rise_constraint), ("fall", &setup.fall_constraint, &hold.fall_constraint)];
    for (edge, setup, hold) in pairs {
        let setup = setup.as_ref().unwrap().values[0][0];
        let hold = hold.as_ref().unwrap().values[0][0];
        println!("D {}: setup {:.4} ns, hold {:.4} ns", edge, setup, hold);
        assert!(setup + hold > 0.0 && setup.abs() < 0.5 && hold.abs() < 0.5, "D {}: setup {} hold {}", edge, setup, hold);
    }

    // Pulse widths, and leakage in every state, the dynamic ones included
    let width = timing(&cell, "CLK", TimingType::MinPulseWidth);
    for table in [&width.rise_constraint, &width.fall_constraint] {
        let value = table.as_ref().unwrap().values[0][0];
        assert!(value > 0.0 && value < 0.5, "pulse width {}", value);
    }
    assert_eq!(cell.leakage.len(), 8);
    for state in &cell.leakage {
        assert!(state.value > 0.0 && state.value < 1.0, "leakage {} nW when {}", state.value, state.when);
    }
    let library = LibraryData { corner, cells: vec![cell] };
    liberty::render(&library, "cargo test --test characterise_tspc").unwrap();
}
