// ------------------------------------------------------------------
// rules.rs    Template rule table
// ------------------------------------------------------------------

use crate::geometry::Coord;

// ------------------------------------------------------------------
// Site, rails and tracks (kit technology LEF and kit cells)
// ------------------------------------------------------------------

pub const SITE_WIDTH: Coord        = 460;
pub const ROW_HEIGHT: Coord        = 2720;
pub const RAIL_MET1_WIDTH: Coord   = 480;
pub const RAIL_LI1_WIDTH: Coord    = 170;
pub const LI1_TRACK_X0: Coord      = 230;
pub const LI1_TRACK_X_PITCH: Coord = 460;
pub const LI1_TRACK_Y0: Coord      = 170;
pub const LI1_TRACK_Y_PITCH: Coord = 340;
pub const MET1_TRACK_OFFSET: Coord = 170;
pub const MET1_TRACK_PITCH: Coord  = 340;
pub const RAIL_MCON_X0: Coord      = 230;
pub const RAIL_MCON_PITCH: Coord   = 460;

// ------------------------------------------------------------------
// Devices (kit cells and models)
// ------------------------------------------------------------------

pub const GATE_LENGTH: Coord        = 150;
pub const PFET_MIN_WIDTH: Coord     = 420;
pub const NFET_MIN_WIDTH: Coord     = 360;
/// Below this width an nfet under areaid.standardc is the kit's special_nfet_01v8.
pub const NFET_SPECIAL_BELOW: Coord = 420;
pub const TAP_PITCH_MAX: Coord      = 14000;

// ------------------------------------------------------------------
// Measured from the kit's cells (tools/measure_kit.py)
// ------------------------------------------------------------------

/// Each entry is (name, value in nm). A test reruns the measurement on the kit's GDS.
pub const MEASURED: &[(&str, Coord)] = &[
    ("nwell_y0",          1305),
    ("nwell_y1",          2910),
    ("nwell_overhang_x",  190),
    ("nsdm_y0",           -190),
    ("nsdm_y1",           1015),
    ("psdm_y0",           1355),
    ("psdm_y1",           2910),
    ("hvtp_y0",           1250),
    ("hvtp_y1",           2720),
    ("diff_edge",         135),
    ("tap_edge",          145),
    ("poly_edge",         105),
    ("li1_edge",          85),
    ("met1_edge",         550),
    ("diff_rail",         235),
    ("poly_rail",         105),
    ("npc_side_y0",       975),
    ("npc_side_y1",       1345),
];

/// A measured value by name.
pub fn measured(name: &str) -> Coord {
    match MEASURED.iter().find(|entry| entry.0 == name) {
        Some(entry) => entry.1,
        None => panic!("no measured rule '{}'", name),
    }
}

// ------------------------------------------------------------------
// Kit design rules used by the generators (sky130 periphery rules)
// ------------------------------------------------------------------

pub const DIFF_SPACING: Coord            = 270;
pub const POLY_SPACING: Coord            = 210;
pub const POLY_ENDCAP: Coord             = 130;
pub const POLY_DIFF_SPACING: Coord       = 75;
pub const DIFF_POLY_EXTENSION: Coord     = 250;
pub const LICON: Coord                   = 170;
pub const LICON_PITCH: Coord             = 340;
pub const LICON_GATE_SPACING: Coord      = 55;
pub const DIFF_LICON_ENCLOSURE: Coord    = 40;
pub const DIFF_LICON_ENCLOSURE_ONE: Coord = 60;
pub const POLY_LICON_ENCLOSURE: Coord    = 50;
pub const POLY_LICON_ENCLOSURE_ONE: Coord = 80;
pub const POLY_LICON_DIFF_SPACING: Coord = 190;
pub const NPC_LICON_ENCLOSURE: Coord     = 100;
pub const NPC_SPACING: Coord             = 270;
pub const LI1_WIDTH: Coord               = 170;
pub const LI1_SPACING: Coord             = 170;
pub const LI1_LICON_ENCLOSURE_ONE: Coord = 80;
pub const MCON: Coord                    = 170;
pub const MET1_MCON_ENCLOSURE: Coord     = 30;
pub const MET1_MCON_ENCLOSURE_ONE: Coord = 60;
pub const IMPLANT_DIFF_ENCLOSURE: Coord  = 125;
pub const NWELL_PDIFF_ENCLOSURE: Coord   = 180;
pub const NWELL_NDIFF_SPACING: Coord     = 340;
