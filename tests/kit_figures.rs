// ------------------------------------------------------------------
// kit_figures.rs    Committed kit cell figures under doc/kit
// ------------------------------------------------------------------

mod common;

use adslice::cells::records;
use adslice::characterise::arcs::{LOADS_CLKBUF_4, TRANSITIONS};
use adslice::characterise::energy::DataState;
use adslice::characterise::kit::{self, KitFigures};
use adslice::characterise::model::Storage;
use adslice::characterise::{chain, corners};
use common::root;

fn committed(cell: &str) -> (String, KitFigures) {
    let path = kit::path(&root().join(kit::FOLDER), cell);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}; run make kit", path.display(), err));
    (text, kit::read(&path).unwrap())
}

#[test]
fn every_kit_cell_has_its_file() {
    let kit_cells: Vec<String> = adslice::characterise::kit_specs().iter().map(|spec| spec.cell().to_string()).collect();
    for record in records() {
        if let Some(cell) = record.kit {
            assert!(kit_cells.iter().any(|name| name == cell), "{} names {}, which make kit does not characterise", record.name, cell);
        }
    }
    for cell in &kit_cells {
        let (text, figures) = committed(cell);
        assert!(text.lines().take(6).any(|line| line.contains(kit::COMMAND)), "{} does not name {}", cell, kit::COMMAND);
        assert_eq!(kit::render(&figures, kit::COMMAND).unwrap(), text, "{} is not as the writer gives it", cell);
        for name in corners::SIGNOFF {
            figures.at(&corners::corner(name).unwrap()).unwrap();
        }
    }
}

#[test]
fn dlxtp_1_is_a_latch_enabled_by_gate() {
    let (_, figures) = committed("sky130_fd_sc_hd__dlxtp_1");
    for (corner, cell) in &figures.corners {
        let register = cell.register.as_ref().unwrap_or_else(|| panic!("no register at {}", corner.name));
        assert_eq!((register.storage, register.clocked_on.as_str(), register.next_state.as_str()), (Storage::Latch, "GATE", "D"), "{}", corner.name);
    }
}

#[test]
fn clkbuf_4_holds_the_whole_grid() {
    let (_, figures) = committed("sky130_fd_sc_hd__clkbuf_4");
    for (corner, cell) in &figures.corners {
        let arc = &cell.pins.iter().find(|pin| pin.name == "X").unwrap().timing[0];
        let table = arc.cell_rise.as_ref().unwrap();
        assert_eq!((table.index_1.as_slice(), table.index_2.as_slice()), (TRANSITIONS.as_slice(), LOADS_CLKBUF_4.as_slice()), "{}", corner.name);
    }
}

#[test]
fn dfxtp_1_holds_its_races_rows_and_energies() {
    let (_, figures) = committed("sky130_fd_sc_hd__dfxtp_1");
    let mut race_corners: Vec<&str> = corners::SIGNOFF.to_vec();
    race_corners.push(chain::CORNERS[2]);
    for corner in race_corners {
        assert!(figures.races.iter().any(|race| race.corner == corner), "no race at {}", corner);
    }
    for corner in chain::CORNERS {
        let found = figures.chains.iter().find(|entry| entry.corner == corner).unwrap_or_else(|| panic!("no chain at {}", corner));
        assert_eq!(found.skew_ps, chain::SKEW_PS);
    }
    assert!(figures.tolerances.iter().any(|(corner, _)| corner == chain::CORNERS[0]));
    for state in DataState::ALL {
        assert!(figures.energies.iter().any(|entry| entry.state == state), "no energy with {}", state.text());
    }
}
