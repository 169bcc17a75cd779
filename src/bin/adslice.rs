// ------------------------------------------------------------------
// adslice.rs    Command line of the library generator
// ------------------------------------------------------------------

use adslice::cells;
use adslice::geometry::Library;
use adslice::writers::{gds, lef, mag};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: adslice build [--out DIR]";

fn build(out: PathBuf) -> adslice::Result<()> {
    let cells = cells::library()?;
    let mut library = Library::default();
    for cell in &cells {
        library.insert(cell.clone());
    }
    for cell in &cells {
        gds::write(&library, &cell.name, &[], &out.join("gds").join(format!("{}.gds", cell.name)))?;
        lef::write(&[cell], Some("unithd"), &out.join("lef").join(format!("{}.lef", cell.name)))?;
        mag::write(cell, &out.join("mag").join(format!("{}.mag", cell.name)))?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => {
            let out = match (args.get(1).map(String::as_str), args.get(2)) {
                (None, _) => PathBuf::from("build"),
                (Some("--out"), Some(dir)) => PathBuf::from(dir),
                _ => {
                    eprintln!("{}", USAGE);
                    return ExitCode::from(2);
                }
            };
            build(out)
        }
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("adslice: {}", err);
            ExitCode::FAILURE
        }
    }
}
