// ------------------------------------------------------------------
// mod.rs    Characterisation of the extracted cells
// ------------------------------------------------------------------

pub mod arcs;
pub mod bench;
pub mod corners;
pub mod datasheet;
pub mod deck;
pub mod guard;
pub mod liberty;
pub mod model;
pub mod ngspice;
pub mod retention;
pub mod sequential;
pub mod verilog;

use crate::geometry::to_um;
use crate::Result;
use arcs::{ArcSpec, CombinationalSpec};
use model::{LibraryData, Sense};
use std::path::Path;

/// The cells that are characterised, with their arcs.
pub fn specs() -> Result<Vec<CombinationalSpec>> {
    let ckbuf = crate::cells::ckbuf::ckbuf_4()?;
    let area = to_um(ckbuf.boundary.width()) * to_um(ckbuf.boundary.height());
    Ok(vec![CombinationalSpec {
        cell: ckbuf.name.clone(),
        area,
        inputs: vec!["A".into()],
        outputs: vec![("X".into(), "A".into())],
        arcs: vec![ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() }],
        loads: arcs::LOADS_CLKBUF_4,
        max_capacitance: arcs::LOADS_CLKBUF_4[6],
    }])
}

/// Kit cells that the datasheets compare with, characterised the same way on their own
/// extracted layout.
pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

pub fn kit_specs() -> Vec<CombinationalSpec> {
    vec![CombinationalSpec {
        cell: format!("{}clkbuf_4", KIT_PREFIX),
        area: 7.5072,
        inputs: vec!["A".into()],
        outputs: vec![("X".into(), "A".into())],
        arcs: vec![ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() }],
        loads: arcs::LOADS_CLKBUF_4,
        max_capacitance: arcs::LOADS_CLKBUF_4[6],
    }]
}

/// Characterises every cell, and the kit cells the datasheets compare with, at every named
/// corner on the netlists in `extracted`, running ngspice in folders under `run_root`.
/// The kit cells come back in the libraries too, named with the kit's prefix.
pub fn characterise(pdk_root: &Path, extracted: &Path, run_root: &Path, corner_names: &[&str], workers: usize) -> Result<Vec<LibraryData>> {
    let mut all = specs()?;
    all.extend(kit_specs());
    characterise_specs(&all, pdk_root, extracted, run_root, corner_names, workers)
}

/// Characterises the given cells, whose netlists are CELL.spice in `extracted`.
pub fn characterise_specs(specs: &[CombinationalSpec], pdk_root: &Path, extracted: &Path, run_root: &Path, corner_names: &[&str], workers: usize) -> Result<Vec<LibraryData>> {
    let models = corners::models(pdk_root, "sky130A")?;

    // Decks run in their own folders, so every path they name is absolute
    let extracted = match extracted.canonicalize() {
        Ok(path) => path,
        Err(_) => crate::fail!("{}: no folder of extracted netlists", extracted.display()),
    };
    let extracted = extracted.as_path();
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for name in corner_names {
        let corner = corners::corner(name)?;
        for (cell, spec) in specs.iter().enumerate() {
            let netlist = extracted.join(format!("{}.spice", spec.cell));
            for (arc, arc_spec) in spec.arcs.iter().enumerate() {
                jobs.push(arcs::arc_job(spec, arc_spec, &corner, &models, &netlist, run_root)?);
                keys.push((corner.clone(), cell, arc));
            }
        }
    }
    let measures = ngspice::pool(jobs, workers)?;

    let mut libraries = Vec::new();
    for name in corner_names {
        let corner = corners::corner(name)?;
        let mut cells = Vec::new();
        for (index, spec) in specs.iter().enumerate() {
            let mut results = Vec::new();
            for ((key_corner, cell, arc), found) in keys.iter().zip(&measures) {
                if key_corner.name == corner.name && *cell == index {
                    let arc_spec = &spec.arcs[*arc];
                    results.push((arc_spec.clone(), arcs::arc_tables(spec, arc_spec, &corner, found)?));
                }
            }
            cells.push(arcs::cell_data(spec, &results)?);
        }
        libraries.push(LibraryData { corner, cells });
    }
    Ok(libraries)
}
