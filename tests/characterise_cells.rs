// ------------------------------------------------------------------
// characterise_cells.rs    Characteriser runs on schematic netlists
// ------------------------------------------------------------------

use adslice::characterise::arcs::{ArcSpec, CombinationalSpec, LOADS_CLKBUF_4, MIDDLE};
use adslice::characterise::model::{LibraryData, Sense, Table, Timing};
use adslice::characterise::{bench, characterise_specs, ngspice, Spec};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

mod common;
use common::{
    agrees, assert_ports, in_parallel, pdk_root, plain_header, pwl_source, read_measures, root, spice, table_value, Corner, Task, CORNERS,
};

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

fn run(name: &str, spec: CombinationalSpec, netlist: &Path, corners: &[&str], workers: usize) -> Vec<LibraryData> {
    let dir = netlists(name, &[(&spec.cell, netlist)]);
    let runs = dir.parent().unwrap().join("runs");
    let (libraries, _) = characterise_specs(&[Spec::Combinational(spec)], &pdk_root(), &dir, &runs, corners, workers).unwrap();
    libraries
}

#[test]
fn a_load_on_the_rising_edge_only_slows_cell_rise() {
    let library = run("slow_rise", buffer("slow_rise"), &root().join("tests/cases/slow_rise.spice"), &["tt_025C_1v80"], 1).remove(0);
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

/// Both edges of one point of the plain deck (ns)
struct Point {
    delay_rise: f64,
    delay_fall: f64,
    slew_rise: f64,
    slew_fall: f64,
}

/// A plain deck of adslice_ckbuf_4 at the middle point and at one point off the diagonal,
/// each instance with its own input ramp and load.
fn plain_buffer(cdl: &Path, corner: &Corner, dir: &Path) -> [Point; 2] {
    assert_ports(cdl, "adslice_ckbuf_4", "A VGND VNB VPB VPWR X");
    let vdd = corner.vdd;
    let mut deck = plain_header(&format!("plain second deck of adslice_ckbuf_4 at {}", corner.name), corner, cdl);
    let mut control = String::from(".control\nset num_threads=1\ntran 0.1p 9n 0 1p\n");
    let mut names = Vec::new();
    for (point, (transition, load)) in [("middle", MIDDLE_POINT), ("off", OFF_POINT)] {
        let ramp = transition / 0.6;
        let input = [(0.0, 0.0), (0.5, 0.0), (0.5 + ramp, vdd), (4.5, vdd), (4.5 + ramp, 0.0)];
        deck.push_str(&pwl_source(&format!("va_{}", point), &format!("a_{}", point), &input));
        deck.push_str(&format!("x_{p} a_{p} vgnd vnb vpb vpwr out_{p} adslice_ckbuf_4\n", p = point));
        deck.push_str(&format!("c_{p} out_{p} 0 {}p\n", load, p = point));
        for (edge, first, second) in [("rise", corner.lower, corner.upper), ("fall", corner.upper, corner.lower)] {
            control.push_str(&format!(
                "meas tran delay_{e}_{p} trig v(a_{p}) val={h} {e}=1 targ v(out_{p}) val={h} {e}=1\n",
                e = edge,
                p = point,
                h = corner.half
            ));
            control.push_str(&format!(
                "meas tran slew_{e}_{p} trig v(out_{p}) val={} {e}=1 targ v(out_{p}) val={} {e}=1\n",
                first,
                second,
                e = edge,
                p = point
            ));
            names.extend([format!("delay_{}_{}", edge, point), format!("slew_{}_{}", edge, point)]);
        }
    }
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    let found = spice(dir, &deck, &names);
    ["middle", "off"].map(|point| Point {
        delay_rise: found[&format!("delay_rise_{}", point)] * 1e9,
        delay_fall: found[&format!("delay_fall_{}", point)] * 1e9,
        slew_rise: found[&format!("slew_rise_{}", point)] * 1e9,
        slew_fall: found[&format!("slew_fall_{}", point)] * 1e9,
    })
}

/// Input transition (ns) and load (pF) at the middle, and at transition 1 and load 5
const MIDDLE_POINT: (f64, f64) = (0.122474, 0.0160823);
const OFF_POINT: (f64, f64) = (0.0230506, 0.162655);

// The three figures come from the same netlist, models and point, so they may differ only
// by time step and stimulus. 1% is a few times what a converged step leaves, and a
// transposed table or a swapped edge lies far outside it.
const BALANCE_SHARE: f64 = 0.01;

/// One corner's characterised table, bench delays (s) and plain deck points
struct Balance {
    corner: &'static Corner,
    timing: Timing,
    bench: Vec<bench::Balance>,
    middle: Point,
    off: Point,
}

impl Balance {
    fn at(&self, table: &Option<Table>, (transition, load): (f64, f64)) -> f64 {
        table_value(table.as_ref().unwrap(), transition, load)
    }
}

/// What one task of the balance run gives back
enum Part {
    Library(LibraryData),
    Bench(Vec<bench::Balance>),
    Plain([Point; 2]),
}

/// adslice_ckbuf_4's schematic characterised, benched and run in the plain deck at both
/// corners. The six ngspice runs are independent and share the cores, the two grids first
/// because they take longest.
fn balance_run() -> Vec<Balance> {
    let name = "balance";
    let cdl = root().join("cells/adslice_ckbuf_4.cdl");
    let dir = root().join("build/runs/tests").join(name);
    let models = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist_dir = netlists(name, &[("adslice_ckbuf_4", &cdl)]);
    let mut tasks: Vec<Task<Part>> = Vec::new();

    // Characterisation, one corner to a task
    for corner in &CORNERS {
        let (netlist_dir, runs) = (netlist_dir.clone(), dir.join("runs"));
        tasks.push(Box::new(move || {
            let spec = Spec::Combinational(buffer("adslice_ckbuf_4"));
            let (mut libraries, _) = characterise_specs(&[spec], &pdk_root(), &netlist_dir, &runs, &[corner.name], 1).unwrap();
            Part::Library(libraries.remove(0))
        }));
    }

    // Bench with a header as sign-off writes one
    for corner in &CORNERS {
        let (cdl, folder, models) = (&cdl, dir.join(corner.name), &models);
        tasks.push(Box::new(move || {
            std::fs::create_dir_all(&folder).unwrap();
            let header = folder.join("header.spice");
            std::fs::write(&header, format!(".lib \"{}\" {}\n.temp {}\n", models.display(), corner.process, corner.temp)).unwrap();
            let points = bench::balance_over_loads("adslice_ckbuf_4", "A", "X", false, &LOADS_CLKBUF_4, &header, cdl, corner.vdd, &folder.join("bench"));
            Part::Bench(points.unwrap())
        }));
    }

    // Plain decks
    for corner in &CORNERS {
        let (cdl, folder) = (&cdl, dir.join(corner.name).join("plain"));
        tasks.push(Box::new(move || Part::Plain(plain_buffer(cdl, corner, &folder))));
    }

    let mut parts = in_parallel(tasks, ngspice::workers().unwrap()).into_iter();
    let mut take = || parts.next().unwrap();
    let libraries: Vec<LibraryData> = CORNERS.iter().map(|_| match take() { Part::Library(library) => library, _ => unreachable!() }).collect();
    let benches: Vec<Vec<bench::Balance>> = CORNERS.iter().map(|_| match take() { Part::Bench(points) => points, _ => unreachable!() }).collect();
    let plains: Vec<[Point; 2]> = CORNERS.iter().map(|_| match take() { Part::Plain(points) => points, _ => unreachable!() }).collect();
    CORNERS
        .iter()
        .zip(libraries)
        .zip(benches.into_iter().zip(plains))
        .map(|((corner, library), (bench, [middle, off]))| {
            assert_eq!(library.corner.name, corner.name);
            let timing = library.cells[0].pins[1].timing[0].clone();
            Balance { corner, timing, bench, middle, off }
        })
        .collect()
}

/// The balance run, made once for the three tests that compare with it. A failure of the
/// run is kept as its message, so that each of them fails with it and none runs it again.
fn balance() -> &'static [Balance] {
    static RUN: OnceLock<Result<Vec<Balance>, String>> = OnceLock::new();
    let run = RUN.get_or_init(|| {
        std::panic::catch_unwind(balance_run).map_err(|payload| {
            let text = payload.downcast_ref::<String>().cloned().or_else(|| payload.downcast_ref::<&str>().map(|text| text.to_string()));
            format!("the balance run of adslice_ckbuf_4 failed: {}", text.unwrap_or_default())
        })
    });
    match run {
        Ok(figures) => figures,
        Err(message) => panic!("{}", message),
    }
}

/// Prints every pair, then fails on the first that differs by more than the share.
fn assert_pairs(pairs: &[(String, f64, f64)]) {
    for (what, first, second) in pairs {
        println!("{}: {:.5} ns and {:.5} ns", what, first, second);
    }
    for (what, first, second) in pairs {
        assert!(agrees(*first, *second, BALANCE_SHARE, 0.0), "{}: {} ns and {} ns differ by more than 1%", what, first, second);
    }
}

#[test]
fn clock_balance_bench_agrees_with_the_characterised_table() {
    let mut pairs = Vec::new();
    for figures in balance() {
        let (corner, timing) = (figures.corner.name, &figures.timing);

        // Middle point: table, bench and plain deck
        let bench = figures.bench[MIDDLE];
        let delays = [
            ("cell_rise", figures.at(&timing.cell_rise, MIDDLE_POINT), bench.rise * 1e9, figures.middle.delay_rise),
            ("cell_fall", figures.at(&timing.cell_fall, MIDDLE_POINT), bench.fall * 1e9, figures.middle.delay_fall),
        ];
        for (what, table, bench, plain) in delays {
            pairs.push((format!("{} {} at the middle, table and bench", corner, what), table, bench));
            pairs.push((format!("{} {} at the middle, table and plain deck", corner, what), table, plain));
            pairs.push((format!("{} {} at the middle, bench and plain deck", corner, what), bench, plain));
        }

        // Off the diagonal, where a transposed table differs
        let off = [
            ("cell_rise", figures.at(&timing.cell_rise, OFF_POINT), figures.off.delay_rise),
            ("cell_fall", figures.at(&timing.cell_fall, OFF_POINT), figures.off.delay_fall),
            ("rise_transition", figures.at(&timing.rise_transition, OFF_POINT), figures.off.slew_rise),
            ("fall_transition", figures.at(&timing.fall_transition, OFF_POINT), figures.off.slew_fall),
        ];
        for (what, table, plain) in off {
            pairs.push((format!("{} {} at transition 1 and load 5, table and plain deck", corner, what), table, plain));
        }
    }
    assert_pairs(&pairs);
}

/// The bench batches every load in one deck; each load's delays must be the table's at the
/// middle transition, and so must the worst load and its mismatch.
#[test]
fn clock_balance_over_loads_agrees_with_the_characterised_table() {
    let mut pairs = Vec::new();
    let mut worst = Vec::new();
    for figures in balance() {
        let (corner, timing) = (figures.corner.name, &figures.timing);
        assert_eq!(figures.bench.len(), LOADS_CLKBUF_4.len());
        let mut table_points = Vec::new();
        for (index, point) in figures.bench.iter().enumerate() {
            let at = (MIDDLE_POINT.0, LOADS_CLKBUF_4[index]);
            assert_eq!(point.load_pf, LOADS_CLKBUF_4[index]);
            let (rise, fall) = (figures.at(&timing.cell_rise, at), figures.at(&timing.cell_fall, at));
            pairs.push((format!("{} cell_rise at load {}, table and bench", corner, index), rise, point.rise * 1e9));
            pairs.push((format!("{} cell_fall at load {}, table and bench", corner, index), fall, point.fall * 1e9));
            table_points.push(bench::Balance { load_pf: point.load_pf, rise, fall });
        }
        let (bench_worst, bench_skew) = bench::worst_load(&figures.bench).unwrap();
        let (table_worst, table_skew) = bench::worst_load(&table_points).unwrap();
        println!("{}: worst load {} pF at {:.3}% from the bench, {} pF at {:.3}% from the table", corner, bench_worst.load_pf, bench_skew, table_worst.load_pf, table_skew);
        worst.push((corner, bench_skew, table_skew));
    }
    assert_pairs(&pairs);

    // Each delay within 1% moves the mismatch by at most two points
    for (corner, bench_skew, table_skew) in worst {
        assert!((bench_skew - table_skew).abs() < 2.0 * 100.0 * BALANCE_SHARE, "{}: worst {}% from the bench, {}% from the table", corner, bench_skew, table_skew);
    }
}

#[test]
fn middle_transitions_agree_with_the_plain_deck() {
    let mut pairs = Vec::new();
    for figures in balance() {
        let (corner, timing) = (figures.corner.name, &figures.timing);
        let rise = (figures.at(&timing.rise_transition, MIDDLE_POINT), figures.middle.slew_rise);
        let fall = (figures.at(&timing.fall_transition, MIDDLE_POINT), figures.middle.slew_fall);
        pairs.push((format!("{} rise_transition at the middle, table and plain deck", corner), rise.0, rise.1));
        pairs.push((format!("{} fall_transition at the middle, table and plain deck", corner), fall.0, fall.1));
    }
    assert_pairs(&pairs);
}

#[test]
fn plain_measures_refuse_failed_missing_and_garbled_values() {
    let names: Vec<String> = ["d1", "s1"].iter().map(|name| name.to_string()).collect();
    let found = read_measures("d1                  =  1.5e-10 targ=  2e-9 trig=  1.85e-9\ns1 = 3e-11\nother = 7\n", &names).unwrap();
    assert_eq!((found["d1"], found["s1"]), (1.5e-10, 3e-11));
    for log in ["d1 = 1.5e-10\n", "d1 = 1.5e-10\ns1 = 3.0.1e-11\n", "d1 = 1e-10\ns1 = nan\n", "d1 = 1e-10\nd1 = 2e-10\ns1 = 1e-11\n"] {
        assert!(read_measures(log, &names).is_err(), "{}", log);
    }
    let log = "d1 = 1e-10\ns1 = 1e-11\nmeas tran s2 trig v(a) val=0.9 rise=1 failed!\n";
    assert!(read_measures(log, &names).unwrap_err().contains("failed!"));
}

#[test]
fn agreement_holds_up_to_its_bound_in_either_order() {
    assert!(agrees(1.0099, 1.0, 0.01, 0.0) && agrees(0.9901, 1.0, 0.01, 0.0));
    assert!(!agrees(1.0101, 1.0, 0.01, 0.0) && !agrees(0.9899, 1.0, 0.01, 0.0));
    assert!(agrees(0.0519, 0.05, 0.02, 0.002) && !agrees(0.0521, 0.05, 0.02, 0.002));
    assert!(!agrees(2.0, 1.0, 0.02, 0.002) && !agrees(1.0, 2.0, 0.02, 0.002));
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
