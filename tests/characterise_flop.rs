// ------------------------------------------------------------------
// characterise_flop.rs    Flip-flop characteriser on the kit's dfxtp_1
// ------------------------------------------------------------------

use adslice::characterise::arcs::{MIDDLE, TRANSITIONS};
use adslice::characterise::model::{CellData, LibraryData, Table, TimingType};
use adslice::characterise::sequential::{flop_data, flop_jobs, Grid, LOADS_DFXTP_1};
use adslice::characterise::{corners, flop_spec, liberty, ngspice};
use std::path::{Path, PathBuf};

mod common;
use common::{pdk_root, root};

const KIT_CELL: &str = "sky130_fd_sc_hd__dfxtp_1";

/// The plain subcircuit has no diffusion or wiring capacitance, so its CLK to Q lies about
/// 30% under the kit's tables, which were characterised on extracted layout.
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

fn value(table: &Table, transition: f64, load: f64) -> f64 {
    let i = table.index_1.iter().position(|&x| x == transition).expect("transition not in the table");
    let j = table.index_2.iter().position(|&x| x == load).expect("load not in the table");
    table.values[i][j]
}

fn timing<'a>(cell: &'a CellData, pin: &str, kind: TimingType) -> &'a adslice::characterise::model::Timing {
    let pin = cell.pins.iter().find(|candidate| candidate.name == pin).unwrap();
    pin.timing.iter().find(|timing| timing.timing_type == kind).unwrap()
}

#[test]
fn kit_dfxtp_1_at_tt() {
    let dir = root().join("build/runs/sequential/tests");
    let netlist = kit_netlist(&dir.join("netlists"));
    let models = corners::models(&pdk_root(), "sky130A").unwrap();
    let corner = corners::corner("tt_025C_1v80").unwrap();
    let spec = flop_spec(KIT_CELL, 20.0192, Grid::Reduced);
    let jobs = flop_jobs(&spec, &corner, &models, &netlist, &dir.join("runs")).unwrap();
    let measures = ngspice::pool(jobs, 2).unwrap();
    let (cell, differs) = flop_data(&spec, &corner, &measures).unwrap();
    println!("differs: {:?}", differs);

    // CLK to Q at the middle of the grid against the kit
    let delay = timing(&cell, "Q", TimingType::RisingEdge);
    let (transition, load) = (TRANSITIONS[MIDDLE], LOADS_DFXTP_1[MIDDLE]);
    for (group, table) in [("cell_rise", &delay.cell_rise), ("cell_fall", &delay.cell_fall)] {
        let ours = value(table.as_ref().unwrap(), transition, load);
        let kit = kit_value(group, MIDDLE, MIDDLE);
        println!("{} at the middle: {:.4} ns, kit {:.4} ns", group, ours, kit);
        assert!((ours - kit).abs() <= KIT_SHARE * kit, "{} {} ns against the kit's {} ns", group, ours, kit);
    }

    // Q rise is the slower edge at the largest load, as in the kit
    let heaviest = LOADS_DFXTP_1[6];
    let rise = value(delay.cell_rise.as_ref().unwrap(), transition, heaviest);
    let fall = value(delay.cell_fall.as_ref().unwrap(), transition, heaviest);
    assert!(rise > 1.3 * fall, "cell_rise {} against cell_fall {}", rise, fall);
    let rise = value(delay.rise_transition.as_ref().unwrap(), transition, heaviest);
    let fall = value(delay.fall_transition.as_ref().unwrap(), transition, heaviest);
    assert!(rise > 1.3 * fall, "rise_transition {} against fall_transition {}", rise, fall);

    // Setup and hold leave a window of positive width, setup on the early side
    let setup = timing(&cell, "D", TimingType::SetupRising);
    let hold = timing(&cell, "D", TimingType::HoldRising);
    let pairs = [("rise", &setup.rise_constraint, &hold.rise_constraint), ("fall", &setup.fall_constraint, &hold.fall_constraint)];
    for (edge, setup, hold) in pairs {
        let setup = setup.as_ref().unwrap().values[0][0];
        let hold = hold.as_ref().unwrap().values[0][0];
        println!("D {}: setup {:.4} ns, hold {:.4} ns", edge, setup, hold);
        assert!(setup.is_finite() && hold.is_finite());
        assert!(setup > 0.0 && hold < setup && setup + hold > 0.0, "D {}: setup {} hold {}", edge, setup, hold);
        assert!(setup < 0.5 && hold > -0.5, "D {}: setup {} hold {}", edge, setup, hold);
    }

    // Pulse widths and the Liberty text
    let width = timing(&cell, "CLK", TimingType::MinPulseWidth);
    for table in [&width.rise_constraint, &width.fall_constraint] {
        let value = table.as_ref().unwrap().values[0][0];
        assert!(value > 0.0 && value < 0.5, "pulse width {}", value);
    }
    let library = LibraryData { corner, cells: vec![cell] };
    let text = liberty::render(&library, "cargo test --test characterise_flop").unwrap();
    assert!(text.contains("timing_type : \"setup_rising\";") && text.contains("ff (\"IQ\", \"IQN\") {"));
}
