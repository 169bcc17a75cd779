// ------------------------------------------------------------------
// characterise_flop.rs    Flip-flop characteriser on the kit's dfxtp_1
// ------------------------------------------------------------------

use adslice::characterise::arcs::{MIDDLE, TRANSITIONS};
use adslice::characterise::model::{LibraryData, TimingType};
use adslice::characterise::sequential::{Grid, LOADS_DFXTP_1};
use adslice::characterise::{corners, flop_spec, liberty};
use std::path::{Path, PathBuf};

mod common;
use common::{boundary_ps, checked_flop_cells, pdk_root, root, table_value, timing, CORNERS};

const KIT_CELL: &str = "sky130_fd_sc_hd__dfxtp_1";

/// The plain subcircuit has no diffusion or wiring capacitance, so its CLK to Q lies about
/// 30% under the kit's tables, which were characterised on extracted layout. This is a
/// sanity bound only; the plain second deck pins the figures.
const KIT_SHARE: f64 = 0.40;

fn kit_file(path: &str) -> String {
    let path = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd").join(path);
    match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(err) => panic!("{}: {}", path.display(), err),
    }
}

/// The kit cell's subcircuit alone, copied under build/runs.
fn kit_netlist(dir: &Path) -> PathBuf {
    let text = kit_file("spice/sky130_fd_sc_hd.spice");
    let opening = format!(".subckt {} ", KIT_CELL);
    let start = text.find(&opening).unwrap_or_else(|| panic!("the kit has no subcircuit {}", KIT_CELL));
    let end = start + text[start..].find(".ends").expect("the subcircuit has no .ends") + ".ends".len();
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join(format!("{}.spice", KIT_CELL));
    std::fs::write(&path, format!("{}\n", &text[start..end])).unwrap();
    path
}

/// A value of the kit cell's table at tt, read from the kit's Liberty.
fn kit_value(group: &str, row: usize, column: usize) -> f64 {
    let text = kit_file("lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let start = text.find(&format!("cell (\"{}\")", KIT_CELL)).expect("the kit Liberty lacks the cell");
    let cell = &text[start..];
    let table = &cell[cell.find(&format!("{} (", group)).unwrap_or_else(|| panic!("no {} table", group))..];
    let values = &table[table.find("values(").unwrap() + "values(".len()..];
    let values = &values[..values.find(");").unwrap()];
    let numbers: Vec<f64> =
        values.split(',').map(|word| word.trim_matches(|c: char| c == '"' || c == '\\' || c.is_whitespace()).parse().unwrap()).collect();
    assert_eq!(numbers.len(), 49, "{} is not a 7x7 table", group);
    numbers[7 * row + column]
}

#[test]
fn kit_dfxtp_1_at_tt_and_ss() {
    let dir = root().join("build/runs/sequential/tests");
    let netlist = kit_netlist(&dir.join("netlists"));
    let spec = flop_spec(KIT_CELL, 20.0192, Grid::Reduced);

    // Characterised, and checked against the plain second decks, at both corners
    let cells = checked_flop_cells(&spec, &netlist, &dir);

    for (corner, cell) in CORNERS.iter().zip(cells) {
        let name = corner.name;

        // CLK to Q at the middle of the grid near the kit's. The kit's ss tables lie on
        // another grid, so only tt is compared.
        let delay = timing(&cell, "Q", TimingType::RisingEdge);
        let (transition, load) = (TRANSITIONS[MIDDLE], LOADS_DFXTP_1[MIDDLE]);
        if name == "tt_025C_1v80" {
            for (group, table) in [("cell_rise", &delay.cell_rise), ("cell_fall", &delay.cell_fall)] {
                let ours = table_value(table.as_ref().unwrap(), transition, load);
                let kit = kit_value(group, MIDDLE, MIDDLE);
                println!("{} {} at the middle: {:.4} ns, kit {:.4} ns", name, group, ours, kit);
                assert!((ours - kit).abs() <= KIT_SHARE * kit, "{}: {} {} ns against the kit's {} ns", name, group, ours, kit);
            }
        }

        // Q rise is the slower edge at the largest load, as in the kit
        let heaviest = LOADS_DFXTP_1[6];
        let rise = table_value(delay.cell_rise.as_ref().unwrap(), transition, heaviest);
        let fall = table_value(delay.cell_fall.as_ref().unwrap(), transition, heaviest);
        assert!(rise > 1.3 * fall, "{}: cell_rise {} against cell_fall {}", name, rise, fall);
        let rise = table_value(delay.rise_transition.as_ref().unwrap(), transition, heaviest);
        let fall = table_value(delay.fall_transition.as_ref().unwrap(), transition, heaviest);
        assert!(rise > 1.3 * fall, "{}: rise_transition {} against fall_transition {}", name, rise, fall);

        // Setup and hold leave a window of positive width, setup on the early side
        let setup = timing(&cell, "D", TimingType::SetupRising);
        let hold = timing(&cell, "D", TimingType::HoldRising);
        let pairs = [("rise", &setup.rise_constraint, &hold.rise_constraint), ("fall", &setup.fall_constraint, &hold.fall_constraint)];
        for (edge, setup, hold) in pairs {
            let setup = setup.as_ref().unwrap().values[0][0];
            let hold = hold.as_ref().unwrap().values[0][0];
            assert!(setup.is_finite() && hold.is_finite());
            assert!(setup > 0.0 && hold < setup && setup + hold > 0.0, "{} D {}: setup {} hold {}", name, edge, setup, hold);
            assert!(setup < 0.5 && hold > -0.5, "{} D {}: setup {} hold {}", name, edge, setup, hold);
        }

        // Pulse widths and the Liberty text
        let width = timing(&cell, "CLK", TimingType::MinPulseWidth);
        for table in [&width.rise_constraint, &width.fall_constraint] {
            let value = table.as_ref().unwrap().values[0][0];
            assert!(value > 0.0 && value < 0.5, "{}: pulse width {}", name, value);
        }
        let library = LibraryData { corner: corners::corner(name).unwrap(), cells: vec![cell] };
        let text = liberty::render(&library, "cargo test --test characterise_flop").unwrap();
        assert!(text.contains("timing_type : \"setup_rising\";") && text.contains("ff (\"IQ\", \"IQN\") {"));
    }
}

#[test]
fn boundary_takes_the_guard_off_either_sign() {
    assert!((boundary_ps(0.044) - 40.0).abs() < 1e-9);
    assert!((boundary_ps(-0.0225) + 25.0).abs() < 1e-9);
    assert!((boundary_ps(0.0) - 0.0).abs() < 1e-12);
}
