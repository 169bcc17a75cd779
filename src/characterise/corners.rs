// ------------------------------------------------------------------
// corners.rs    Corners and the kit's model library
// ------------------------------------------------------------------

use super::model::Corner;
use crate::{fail, Result};
use std::path::{Path, PathBuf};

// Name, process, supply, temperature
const CORNERS: &[(&str, &str, f64, f64)] = &[
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("ss_100C_1v60", "ss", 1.60, 100.0),
    ("ff_100C_1v95", "ff", 1.95, 100.0),
    ("ff_n40C_1v95", "ff", 1.95, -40.0),
];

/// The sign-off corners, written as Liberty files.
pub const SIGNOFF: &[&str] = &["tt_025C_1v80", "ss_100C_1v60"];

pub fn corner(name: &str) -> Result<Corner> {
    match CORNERS.iter().find(|entry| entry.0 == name) {
        Some(&(name, process, vdd, temp)) => Ok(Corner { name: name.into(), process: process.into(), vdd, temp }),
        None => fail!("unknown corner '{}'", name),
    }
}

/// The kit's combined device models, which sign-off uses too.
pub fn models(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    if kit != "sky130A" {
        fail!("kit '{}' is not supported; only sky130A is", kit);
    }
    let path = pdk_root.join(kit).join("libs.tech/combined/sky130.lib.spice");
    if !path.exists() {
        fail!("no device models at {}", path.display());
    }
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn known_and_unknown_corners() {
        let tt = corner("tt_025C_1v80").unwrap();
        assert_eq!((tt.process.as_str(), tt.vdd, tt.temp), ("tt", 1.8, 25.0));
        let ss = corner("ss_100C_1v60").unwrap();
        assert_eq!((ss.process.as_str(), ss.vdd, ss.temp), ("ss", 1.6, 100.0));
        let cold = corner("ff_n40C_1v95").unwrap();
        assert_eq!((cold.process.as_str(), cold.vdd, cold.temp), ("ff", 1.95, -40.0));
        let err = corner("tt_025C_1v85").unwrap_err();
        assert!(err.0.contains("unknown corner"), "{}", err);
    }

    #[test]
    fn wrong_kit_and_missing_models_fail() {
        let err = models(Path::new("/nonexistent"), "nokit").unwrap_err();
        assert!(err.0.contains("kit 'nokit'"), "{}", err);
        let err = models(Path::new("/nonexistent"), "sky130A").unwrap_err();
        assert!(err.0.contains("no device models"), "{}", err);
    }
}
