// ------------------------------------------------------------------
// records.rs    Cell lists and netlists against the records
// ------------------------------------------------------------------

mod common;

use adslice::cells::listing::{check_cells, check_netlist, check_ports, makefile_list, signoff_cells, signoff_ports};
use adslice::cells::records;
use adslice::characterise::kit_specs;
use common::root;

fn read(path: &str) -> String {
    let path = root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
}

#[test]
fn makefile_cells_are_the_records() {
    let cells = makefile_list(&read("Makefile"), "CELLS").unwrap();
    check_cells("Makefile CELLS", &cells, &records()).unwrap();
}

#[test]
fn kit_cells_are_those_that_the_records_name() {
    let mut named: Vec<String> = records().iter().filter_map(|record| record.kit.map(str::to_string)).collect();
    named.sort();
    named.dedup();
    let mut listed = makefile_list(&read("Makefile"), "KIT_CELLS").unwrap();
    listed.sort();
    assert_eq!(listed, named, "Makefile KIT_CELLS");
    let mut characterised: Vec<String> = kit_specs().iter().map(|spec| spec.cell().to_string()).collect();
    characterised.sort();
    assert_eq!(characterised, named, "characterise::kit_specs");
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
