// ------------------------------------------------------------------
// characterise_tspc.rs    Flip-flop characteriser on adslice_tspcq_1
// ------------------------------------------------------------------

use adslice::characterise::arcs::{MIDDLE, TRANSITIONS};
use adslice::characterise::model::{LibraryData, TimingType};
use adslice::characterise::sequential::{Grid, LOADS_DFXTP_1};
use adslice::characterise::{corners, flop_spec, liberty};

mod common;
use common::{checked_flop_cells, root, table_value, timing, CORNERS};

const CELL: &str = "adslice_tspcq_1";

#[test]
fn tspcq_1_schematic_at_tt_and_ss() {
    let dir = root().join("build/runs/sequential/tests_tspc");
    let schematic = root().join(format!("cells/{}.cdl", CELL));
    assert!(schematic.exists(), "{} is missing", schematic.display());

    // Area is not judged here
    let spec = flop_spec(CELL, 1.0, Grid::Reduced);

    // Characterised, and checked against the plain second decks, at both corners
    let cells = checked_flop_cells(&spec, &schematic, &dir);

    for (corner, cell) in CORNERS.iter().zip(cells) {
        let name = corner.name;

        // CLK to Q grows with the load on both edges
        let delay = timing(&cell, "Q", TimingType::RisingEdge);
        let transition = TRANSITIONS[MIDDLE];
        for table in [&delay.cell_rise, &delay.cell_fall, &delay.rise_transition, &delay.fall_transition] {
            let table = table.as_ref().unwrap();
            let light = table_value(table, transition, LOADS_DFXTP_1[0]);
            let middle = table_value(table, transition, LOADS_DFXTP_1[MIDDLE]);
            let heavy = table_value(table, transition, LOADS_DFXTP_1[6]);
            assert!(0.0 < light && light < middle && middle < heavy && heavy < 5.0, "{}: {:?}", name, table.values);
        }

        // A capture window of positive width on each D edge
        let setup = timing(&cell, "D", TimingType::SetupRising);
        let hold = timing(&cell, "D", TimingType::HoldRising);
        let pairs = [("rise", &setup.rise_constraint, &hold.rise_constraint), ("fall", &setup.fall_constraint, &hold.fall_constraint)];
        for (edge, setup, hold) in pairs {
            let setup = setup.as_ref().unwrap().values[0][0];
            let hold = hold.as_ref().unwrap().values[0][0];
            assert!(setup + hold > 0.0 && setup.abs() < 0.5 && hold.abs() < 0.5, "{} D {}: setup {} hold {}", name, edge, setup, hold);
        }

        // Pulse widths, and leakage in every state, the dynamic ones included
        let width = timing(&cell, "CLK", TimingType::MinPulseWidth);
        for table in [&width.rise_constraint, &width.fall_constraint] {
            let value = table.as_ref().unwrap().values[0][0];
            assert!(value > 0.0 && value < 0.5, "{}: pulse width {}", name, value);
        }
        assert_eq!(cell.leakage.len(), 8);
        for state in &cell.leakage {
            assert!(state.value > 0.0 && state.value < 1.0, "{}: leakage {} nW when {}", name, state.value, state.when);
        }
        let library = LibraryData { corner: corners::corner(name).unwrap(), cells: vec![cell] };
        liberty::render(&library, "cargo test --test characterise_tspc").unwrap();
    }
}
