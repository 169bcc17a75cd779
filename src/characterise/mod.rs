// ------------------------------------------------------------------
// mod.rs    Characterisation of the extracted cells
// ------------------------------------------------------------------

pub mod arcs;
pub mod bench;
pub mod chain;
pub mod corners;
pub mod datasheet;
pub mod deck;
pub mod energy;
pub mod guard;
pub mod latch;
pub mod liberty;
pub mod model;
pub mod ngspice;
pub mod pulse;
pub mod race;
pub mod retention;
pub mod sequential;
pub mod verilog;

use crate::geometry::to_um;
use crate::{fail, Result};
use arcs::{ArcSpec, CombinationalSpec};
use latch::LatchSpec;
use model::{CellData, Corner, LibraryData, Sense};
use ngspice::Measures;
use pulse::PulseSpec;
use sequential::{FlopSpec, Grid};
use std::path::Path;

/// A cell to characterise: a combinational cell by its arcs, or a flip-flop.
#[derive(Clone, Debug)]
pub enum Spec {
    Combinational(CombinationalSpec),
    Flop(FlopSpec),
    Latch(LatchSpec),
    Pulse(PulseSpec),
}

impl Spec {
    pub fn cell(&self) -> &str {
        match self {
            Spec::Combinational(spec) => &spec.cell,
            Spec::Flop(spec) => &spec.cell,
            Spec::Latch(spec) => &spec.cell,
            Spec::Pulse(spec) => &spec.cell,
        }
    }
}

fn area(cell: &crate::geometry::Cell) -> f64 {
    to_um(cell.boundary.width()) * to_um(cell.boundary.height())
}

fn buffer(cell: &str, area: f64) -> Spec {
    Spec::Combinational(CombinationalSpec {
        cell: cell.into(),
        area,
        inputs: vec!["A".into()],
        outputs: vec![("X".into(), "A".into())],
        arcs: vec![ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() }],
        loads: arcs::LOADS_CLKBUF_4,
        max_capacitance: arcs::LOADS_CLKBUF_4[6],
    })
}

/// A positive-edge flip-flop with pins CLK, D and Q over the kit dfxtp_1's loads.
pub fn flop_spec(cell: &str, area: f64, grid: Grid) -> FlopSpec {
    FlopSpec {
        cell: cell.into(),
        clock: "CLK".into(),
        data: "D".into(),
        output: "Q".into(),
        reset: None,
        loads: sequential::LOADS_DFXTP_1,
        max_capacitance: sequential::LOADS_DFXTP_1[6],
        area,
        grid,
    }
}

fn flop(cell: &str, area: f64, grid: Grid) -> Spec {
    Spec::Flop(flop_spec(cell, area, grid))
}

/// A latch open while `enable` is high, with pins D and Q over the kit dfxtp_1's loads.
pub fn latch_spec(cell: &str, enable: &str, enable_bar: Option<&str>, area: f64, grid: Grid) -> LatchSpec {
    LatchSpec {
        cell: cell.into(),
        enable: enable.into(),
        enable_bar: enable_bar.map(str::to_string),
        data: "D".into(),
        output: "Q".into(),
        loads: sequential::LOADS_DFXTP_1,
        max_capacitance: sequential::LOADS_DFXTP_1[6],
        area,
        grid,
    }
}

/// The cells that are characterised, with their arcs.
pub fn specs() -> Result<Vec<Spec>> {
    let mut specs = Vec::new();
    for cell in crate::cells::library()? {
        let spec = match cell.name.as_str() {
            "adslice_ckbuf_4" => buffer(&cell.name, area(&cell)),
            "adslice_tspcq_1" => flop(&cell.name, area(&cell), Grid::Full),
            "adslice_plat_1" => Spec::Latch(latch_spec(&cell.name, "P", Some("PB"), area(&cell), Grid::Full)),
            "adslice_plsgen_1" => Spec::Pulse(pulse::pulse_spec(&cell.name, area(&cell), pulse::MAX_CAPACITANCE, Grid::Full)),
            other => fail!("no characterisation is set up for {}", other),
        };
        specs.push(spec);
    }
    Ok(specs)
}

/// Kit cells that the datasheets compare with, characterised the same way on their own
/// extracted layout. The flip-flop is characterised at the middle of its tables only.
pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

pub fn kit_specs() -> Vec<Spec> {
    vec![
        buffer(&format!("{}clkbuf_4", KIT_PREFIX), 7.5072),
        flop(&format!("{}dfxtp_1", KIT_PREFIX), 20.0192, Grid::Middle),
        Spec::Latch(latch_spec(&format!("{}dlxtp_1", KIT_PREFIX), "GATE", None, 15.0144, Grid::Middle)),
    ]
}

/// Constraint entries too close to zero for sign-off's 30% rule, by corner and cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Differs {
    pub corner: String,
    pub cell: String,
    pub entries: Vec<String>,
}

/// Characterises every cell, and the kit cells the datasheets compare with, at every named
/// corner on the netlists in `extracted`, running ngspice in folders under `run_root`.
/// The kit cells come back in the libraries too, named with the kit's prefix.
pub fn characterise(pdk_root: &Path, extracted: &Path, run_root: &Path, corner_names: &[&str], workers: usize) -> Result<(Vec<LibraryData>, Vec<Differs>)> {
    let mut all = specs()?;
    all.extend(kit_specs());
    characterise_specs(&all, pdk_root, extracted, run_root, corner_names, workers)
}

/// Characterises the given cells, whose netlists are CELL.spice in `extracted`.
pub fn characterise_specs(specs: &[Spec], pdk_root: &Path, extracted: &Path, run_root: &Path, corner_names: &[&str], workers: usize) -> Result<(Vec<LibraryData>, Vec<Differs>)> {
    let models = corners::models(pdk_root, "sky130A")?;

    // Decks run in their own folders, so every path they name is absolute
    let extracted = match extracted.canonicalize() {
        Ok(path) => path,
        Err(_) => fail!("{}: no folder of extracted netlists", extracted.display()),
    };
    let corners: Vec<Corner> = corner_names.iter().map(|name| corners::corner(name)).collect::<Result<_>>()?;

    // Every job of every cell and corner in one pool
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        for (cell_index, spec) in specs.iter().enumerate() {
            let netlist = extracted.join(format!("{}.spice", spec.cell()));
            let cell_jobs = match spec {
                Spec::Combinational(spec) => spec
                    .arcs
                    .iter()
                    .map(|arc| arcs::arc_job(spec, arc, corner, &models, &netlist, run_root))
                    .collect::<Result<Vec<_>>>()?,
                Spec::Flop(spec) => sequential::flop_jobs(spec, corner, &models, &netlist, run_root)?,
                Spec::Latch(spec) => latch::latch_jobs(spec, corner, &models, &netlist, run_root)?,
                Spec::Pulse(spec) => pulse::pulse_jobs(spec, corner, &models, &netlist, run_root)?,
            };
            owners.extend(std::iter::repeat((corner_index, cell_index)).take(cell_jobs.len()));
            jobs.extend(cell_jobs);
        }
    }
    let measures = ngspice::pool(jobs, workers)?;

    let mut libraries = Vec::new();
    let mut differs = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        let mut cells = Vec::new();
        for (cell_index, spec) in specs.iter().enumerate() {
            let own: Vec<Measures> = owners
                .iter()
                .zip(&measures)
                .filter(|(owner, _)| **owner == (corner_index, cell_index))
                .map(|(_, found)| found.clone())
                .collect();
            let data: CellData = match spec {
                Spec::Combinational(spec) => {
                    let mut results = Vec::new();
                    for (arc, found) in spec.arcs.iter().zip(&own) {
                        results.push((arc.clone(), arcs::arc_tables(spec, arc, corner, found)?));
                    }
                    arcs::cell_data(spec, &results)?
                }
                Spec::Flop(spec) => {
                    let (data, entries) = sequential::flop_data(spec, corner, &own)?;
                    if !entries.is_empty() {
                        differs.push(Differs { corner: corner.name.clone(), cell: spec.cell.clone(), entries });
                    }
                    data
                }
                Spec::Latch(spec) => {
                    let (data, entries) = latch::latch_data(spec, corner, &own)?;
                    if !entries.is_empty() {
                        differs.push(Differs { corner: corner.name.clone(), cell: spec.cell.clone(), entries });
                    }
                    data
                }
                Spec::Pulse(spec) => pulse::pulse_data(spec, corner, &own)?,
            };
            cells.push(data);
        }
        libraries.push(LibraryData { corner: corner.clone(), cells });
    }
    Ok((libraries, differs))
}
