// ------------------------------------------------------------------
// mod.rs    Characterisation of the extracted cells
// ------------------------------------------------------------------

pub mod liberty;
pub mod model;
pub mod verilog;
