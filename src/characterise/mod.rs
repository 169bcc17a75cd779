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
pub mod kit;
pub mod latch;
pub mod liberty;
pub mod model;
pub mod ngspice;
pub mod pulse;
pub mod pulsed;
pub mod race;
pub mod retention;
pub mod sequential;
pub mod verilog;

use crate::cells::{Kind, Record};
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

fn buffer(cell: &str, input: &str, output: &str, area: f64) -> Spec {
    Spec::Combinational(CombinationalSpec {
        cell: cell.into(),
        area,
        inputs: vec![input.into()],
        outputs: vec![(output.into(), input.into())],
        arcs: vec![ArcSpec { input: input.into(), output: output.into(), sense: Sense::PositiveUnate, side: Vec::new() }],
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

/// The characterisation of a recorded cell whose layout has the given area (um2). The
/// record's pins must be those that its kind expects.
pub fn record_spec(record: &Record, area: f64) -> Result<Spec> {
    let (inputs, outputs) = (record.inputs(), record.outputs());
    match record.kind {
        Kind::ClockBuffer => match (inputs.as_slice(), outputs.as_slice()) {
            ([input], [output]) => Ok(buffer(record.name, input, output, area)),
            _ => fail!("{}: a clock buffer has one input and one output, not {:?} and {:?}", record.name, inputs, outputs),
        },
        Kind::FlipFlop(grid) => {
            if inputs != ["CLK", "D"] || outputs != ["Q"] {
                fail!("{}: a flip-flop has inputs CLK and D and output Q, not {:?} and {:?}", record.name, inputs, outputs);
            }
            Ok(flop(record.name, area, grid))
        }
        Kind::PulsedLatch(grid) => {
            if inputs != ["D", "P", "PB"] || outputs != ["Q"] {
                fail!("{}: a pulsed latch has inputs D, P and PB and output Q, not {:?} and {:?}", record.name, inputs, outputs);
            }
            Ok(Spec::Latch(latch_spec(record.name, "P", Some("PB"), area, grid)))
        }
        Kind::PulseGenerator(grid, max_capacitance, low_max_capacitance) => {
            if inputs != ["CLK"] || outputs != ["P", "PB"] {
                fail!("{}: a pulse generator has input CLK and outputs P and PB, not {:?} and {:?}", record.name, inputs, outputs);
            }
            Ok(Spec::Pulse(pulse::pulse_spec(record.name, area, max_capacitance, low_max_capacitance, grid)))
        }
    }
}

/// The cells that are characterised, with their arcs.
pub fn specs() -> Result<Vec<Spec>> {
    let mut specs = Vec::new();
    for record in crate::cells::records() {
        let cell = (record.generate)()?;
        specs.push(record_spec(&record, area(&cell))?);
    }
    Ok(specs)
}

/// Kit cells that the datasheets compare with, characterised the same way on their own
/// extracted layout by `adslice kit`. The flip-flop is characterised at the middle of its
/// tables only.
pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

pub fn kit_specs() -> Vec<Spec> {
    vec![
        buffer(&format!("{}clkbuf_4", KIT_PREFIX), "A", "X", 7.5072),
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

/// Characterises every cell of the library at every named corner on the netlists in
/// `extracted`, running ngspice in folders under `run_root`. The kit cells that the
/// datasheets compare with are characterised apart, by `adslice kit`.
pub fn characterise(pdk_root: &Path, extracted: &Path, run_root: &Path, corner_names: &[&str], workers: usize) -> Result<(Vec<LibraryData>, Vec<Differs>)> {
    characterise_specs(&specs()?, pdk_root, extracted, run_root, corner_names, workers)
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

    // Every job of every cell and corner in one pool, each cell's jobs at a corner in batches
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
    let measures = ngspice::batched(jobs, workers)?;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Direction::{Input, Output};

    fn record(kind: Kind, pins: &'static [(&'static str, crate::geometry::Direction)]) -> Record {
        Record { name: "cell", function: "", pins, kind, kit: None, text: "", reasons: &[], earlier_sites: None, generate: crate::cells::ckbuf::ckbuf_4 }
    }

    #[test]
    fn a_buffer_takes_its_pin_names_from_the_record() {
        let Spec::Combinational(spec) = record_spec(&record(Kind::ClockBuffer, &[("IN", Input), ("OUT", Output)]), 2.5).unwrap() else {
            panic!("a clock buffer gave a flip-flop");
        };
        assert_eq!(spec.inputs, ["IN"]);
        assert_eq!(spec.outputs, [("OUT".to_string(), "IN".to_string())]);
        assert_eq!((spec.arcs[0].input.as_str(), spec.arcs[0].output.as_str()), ("IN", "OUT"));
        assert_eq!((spec.area, spec.loads), (2.5, arcs::LOADS_CLKBUF_4));
    }

    #[test]
    fn a_flip_flop_keeps_the_grid_of_its_record() {
        for grid in [Grid::Full, Grid::Middle] {
            let Spec::Flop(spec) = record_spec(&record(Kind::FlipFlop(grid), &[("CLK", Input), ("D", Input), ("Q", Output)]), 12.5).unwrap() else {
                panic!("a flip-flop gave a combinational cell");
            };
            assert_eq!((spec.cell.as_str(), spec.grid, spec.area), ("cell", grid, 12.5));
        }
    }

    #[test]
    fn pins_that_the_kind_does_not_expect_fail() {
        let wrong: [(Kind, &'static [(&'static str, crate::geometry::Direction)]); 5] = [
            (Kind::ClockBuffer, &[("A", Input), ("B", Input), ("X", Output)]),
            (Kind::ClockBuffer, &[("A", Input)]),
            (Kind::FlipFlop(Grid::Full), &[("D", Input), ("CLK", Input), ("Q", Output)]),
            (Kind::FlipFlop(Grid::Full), &[("CLK", Input), ("D", Input), ("RESET_B", Input), ("Q", Output)]),
            (Kind::FlipFlop(Grid::Full), &[("CLK", Input), ("D", Input), ("Q_N", Output)]),
        ];
        for (kind, pins) in wrong {
            assert!(record_spec(&record(kind, pins), 1.0).is_err(), "{:?} {:?}", kind, pins);
        }
    }

    #[test]
    fn every_record_is_characterised_in_order() {
        let specs = specs().unwrap();
        let names: Vec<&str> = specs.iter().map(Spec::cell).collect();
        let records: Vec<&str> = crate::cells::records().iter().map(|record| record.name).collect();
        assert_eq!(names, records);
    }
}
