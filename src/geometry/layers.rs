// ------------------------------------------------------------------
// layers.rs    SKY130 layers with their GDS numbers
// ------------------------------------------------------------------

use crate::{fail, Result};

/// A drawn layer, a pin purpose or a label purpose of the kit.
/// The numbers follow the kit's KLayout layer properties, which a test reads back.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    NwellPin,
    NwellLabel,
    PwellPin,
    PwellLabel,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Hvtp,
    Li1,
    Li1Pin,
    Li1Label,
    Mcon,
    Met1,
    Met1Pin,
    Met1Label,
    Via,
    Met2,
    Met2Pin,
    Met2Label,
    Via2,
    Met3,
    AreaidStdcell,
    PrBoundary,
}

// Name and GDS number table
const TABLE: &[(Layer, &str, i16, i16)] = &[
    (Layer::Nwell,         "nwell.drawing",     64, 20),
    (Layer::NwellPin,      "nwell.pin",         64, 16),
    (Layer::NwellLabel,    "nwell.label",       64, 5),
    (Layer::PwellPin,      "pwell.pin",         122, 16),
    (Layer::PwellLabel,    "pwell.label",       64, 59),
    (Layer::Diff,          "diff.drawing",      65, 20),
    (Layer::Tap,           "tap.drawing",       65, 44),
    (Layer::Poly,          "poly.drawing",      66, 20),
    (Layer::Licon,         "licon1.drawing",    66, 44),
    (Layer::Npc,           "npc.drawing",       95, 20),
    (Layer::Nsdm,          "nsdm.drawing",      93, 44),
    (Layer::Psdm,          "psdm.drawing",      94, 20),
    (Layer::Hvtp,          "hvtp.drawing",      78, 44),
    (Layer::Li1,           "li1.drawing",       67, 20),
    (Layer::Li1Pin,        "li1.pin",           67, 16),
    (Layer::Li1Label,      "li1.label",         67, 5),
    (Layer::Mcon,          "mcon.drawing",      67, 44),
    (Layer::Met1,          "met1.drawing",      68, 20),
    (Layer::Met1Pin,       "met1.pin",          68, 16),
    (Layer::Met1Label,     "met1.label",        68, 5),
    (Layer::Via,           "via.drawing",       68, 44),
    (Layer::Met2,          "met2.drawing",      69, 20),
    (Layer::Met2Pin,       "met2.pin",          69, 16),
    (Layer::Met2Label,     "met2.label",        69, 5),
    (Layer::Via2,          "via2.drawing",      69, 44),
    (Layer::Met3,          "met3.drawing",      70, 20),
    (Layer::AreaidStdcell, "areaid.standardc",  81, 4),
    (Layer::PrBoundary,    "prBoundary.boundary", 235, 4),
];

impl Layer {
    pub fn all() -> impl Iterator<Item = Layer> {
        TABLE.iter().map(|entry| entry.0)
    }

    /// The kit's name, such as "li1.drawing".
    pub fn name(self) -> &'static str {
        TABLE.iter().find(|entry| entry.0 == self).map(|entry| entry.1).unwrap()
    }

    /// GDS layer and datatype.
    pub fn gds(self) -> (i16, i16) {
        let entry = TABLE.iter().find(|entry| entry.0 == self).unwrap();
        (entry.2, entry.3)
    }

    pub fn from_name(name: &str) -> Result<Layer> {
        match TABLE.iter().find(|entry| entry.1 == name) {
            Some(entry) => Ok(entry.0),
            None => fail!("unknown layer '{}'", name),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Result<Layer> {
        match TABLE.iter().find(|entry| entry.2 == layer && entry.3 == datatype) {
            Some(entry) => Ok(entry.0),
            None => fail!("unknown GDS layer {}/{}", layer, datatype),
        }
    }

    /// The pin and label purposes of a routing layer, where the kit has them.
    pub fn pin_purposes(self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Li1 => Some((Layer::Li1Pin, Layer::Li1Label)),
            Layer::Met1 => Some((Layer::Met1Pin, Layer::Met1Label)),
            Layer::Met2 => Some((Layer::Met2Pin, Layer::Met2Label)),
            _ => None,
        }
    }

    /// The LEF name of a routing or cut layer.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Mcon => Some("mcon"),
            Layer::Met1 => Some("met1"),
            Layer::Via => Some("via"),
            Layer::Met2 => Some("met2"),
            Layer::Via2 => Some("via2"),
            Layer::Met3 => Some("met3"),
            Layer::Nwell => Some("nwell"),
            _ => None,
        }
    }

    pub fn from_lef_name(name: &str) -> Result<Layer> {
        match Layer::all().find(|layer| layer.lef_name() == Some(name)) {
            Some(layer) => Ok(layer),
            None => fail!("unknown LEF layer '{}'", name),
        }
    }
}
