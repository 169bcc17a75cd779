// ------------------------------------------------------------------
// characterise_cells.rs    Characteriser runs on schematic netlists
// ------------------------------------------------------------------

use adslice::characterise::arcs::{ArcSpec, CombinationalSpec, LOADS_CLKBUF_4, MIDDLE};
use adslice::characterise::model::{LibraryData, Sense};
use adslice::characterise::{bench, characterise_specs, Spec};
use std::path::{Path, PathBuf};

mod common;
use common::{pdk_root, root};



/// A folder of netlists named CELL.spice, as sign-off's extraction leaves them.
fn netlists(name: &str, files: &[(&str, &Path)]) -> PathBuf {
    let dir = root().join("build/runs/tests").join(name).join("netlists");
    std::fs::create_dir_all(&dir).unwrap();
    for (cell, source) in files {
        std::fs::copy(source, dir.join(format!("{}.spice", cell))).unwrap();
    }
    dir
}

fn buffer(cell: &str) -> CombinationalSpec {
    CombinationalSpec {
        cell: cell.into(),
        area: 7.5072,
        inputs: vec!["A".into()],
        outputs: vec![("X".into(), "A".into())],
        arcs: vec![ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() }],
        loads: LOADS_CLKBUF_4,
        max_capacitance: LOADS_CLKBUF_4[6],
    }
}

fn run(name: &str, spec: CombinationalSpec, netlist: &Path) -> LibraryData {
    let dir = netlists(name, &[(&spec.cell, netlist)]);
    let runs = dir.parent().unwrap().join("runs");
    let (mut libraries, _) = characterise_specs(&[Spec::Combinational(spec)], &pdk_root(), &dir, &runs, &["tt_025C_1v80"], 1).unwrap();
    libraries.remove(0)
}

#[test]
fn a_load_on_the_rising_edge_only_slows_cell_rise() {
    let library = run("slow_rise", buffer("slow_rise"), &root().join("tests/cases/slow_rise.spice"));
    let timing = &library.cells[0].pins[1].timing[0];
    let rise = timing.cell_rise.as_ref().unwrap();
    let fall = timing.cell_fall.as_ref().unwrap();
    let rise_slew = timing.rise_transition.as_ref().unwrap();
    let fall_slew = timing.fall_transition.as_ref().unwrap();

    // At the lightest load the diode's 200 fF dominates the rising edge alone. The slowest
    // input ramps add the same time to both edges, so they only need rise above fall.
    for i in 0..7 {
        let factor = if i <= 3 { 1.5 } else { 1.0 };
        assert!(rise.values[i][0] > factor * fall.values[i][0], "row {}: rise {} fall {}", i, rise.values[i][0], fall.values[i][0]);
        assert!(rise_slew.values[i][0] > factor * fall_slew.values[i][0], "row {}", i);
    }
}

#[test]
fn clock_balance_bench_agrees_with_the_characterised_table() {
    let cdl = root().join("cells/adslice_ckbuf_4.cdl");
    let library = run("balance_cross_check", buffer("adslice_ckbuf_4"), &cdl);
    let timing = &library.cells[0].pins[1].timing[0];
    let table_rise = timing.cell_rise.as_ref().unwrap().values[MIDDLE][MIDDLE];
    let table_fall = timing.cell_fall.as_ref().unwrap().values[MIDDLE][MIDDLE];

    // The bench's own deck on the same netlist, with a header as sign-off writes one
    let dir = root().join("build/runs/tests/balance_cross_check");
    let header = dir.join("header.spice");
    let models = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    std::fs::write(&header, format!(".lib \"{}\" tt\n.temp 25\n", models.display())).unwrap();
    let (rise, fall) = bench::balance_delays("adslice_ckbuf_4", "A", "X", false, LOADS_CLKBUF_4[MIDDLE], &header, &cdl, 1.8, &dir.join("bench")).unwrap();
    let close = |bench: f64, table_ns: f64| (bench * 1e9 - table_ns).abs() / table_ns < 0.01;
    assert!(close(rise, table_rise), "bench rise {} s, table {} ns", rise, table_rise);
    assert!(close(fall, table_fall), "bench fall {} s, table {} ns", fall, table_fall);
}

#[test]
fn unknown_corner_and_missing_netlist_fail() {
    let dir = netlists("missing", &[]);
    let runs = dir.parent().unwrap().join("runs");
    let err = characterise_specs(&[Spec::Combinational(buffer("nocell"))], &pdk_root(), &dir, &runs, &["tt_025C_1v80"], 1).unwrap_err();
    assert!(err.0.contains("no extracted netlist"), "{}", err);
    let err = characterise_specs(&[Spec::Combinational(buffer("nocell"))], &pdk_root(), &dir, &runs, &["xx_025C_1v80"], 1).unwrap_err();
    assert!(err.0.contains("unknown corner"), "{}", err);
}
