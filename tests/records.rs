// ------------------------------------------------------------------
// records.rs    Cell lists and netlists against the records
// ------------------------------------------------------------------

mod common;

use adslice::cells::listing::{check_cells, check_netlist, check_ports, makefile_cells, signoff_cells, signoff_ports};
use adslice::cells::records;
use common::root;

fn read(path: &str) -> String {
    let path = root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
}

#[test]
fn makefile_cells_are_the_records() {
    let cells = makefile_cells(&read("Makefile")).unwrap();
    check_cells("Makefile CELLS", &cells, &records()).unwrap();
}

#[test]
fn signoff_cells_are_the_records() {
    let cells = signoff_cells(&read("signoff/adslice.toml")).unwrap();
    check_cells("signoff/adslice.toml [library] cells", &cells, &records()).unwrap();
}

#[test]
fn signoff_ports_follow_the_records() {
    let ports = signoff_ports(&read("signoff/adslice.toml")).unwrap();
    check_ports("signoff/adslice.toml [[cell]]", &ports, &records()).unwrap();
}

#[test]
fn netlists_follow_the_records() {
    for record in records() {
        check_netlist(&read(&record.netlist().to_string_lossy()), &record).unwrap();
    }
}
