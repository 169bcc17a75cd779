// ------------------------------------------------------------------
// mag.rs    Magic layout writer
// ------------------------------------------------------------------

use crate::geometry::{to_um, Cell, Coord, Direction, Layer, Pin, PinUse, Rect, GRID};
use crate::rules::{ROW_HEIGHT, SITE_WIDTH};
use crate::{fail, Error, Result};
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

// The GDS writer's day (2026-01-01), so that rebuilt files stay equal byte for byte.
const TIMESTAMP: i64 = 1_767_225_600;

// Cut sizes of Magic's squares-grid rules in sky130A.tech
const LICON_SIZE: Coord = 170;
const MCON_SIZE: Coord  = 170;
const VIA1_SIZE: Coord  = 150;
const VIA2_SIZE: Coord  = 200;

// A via1 or via2 contact tile is the cut grown by the border of its squares-grid rule.
const VIA1_BORDER: Coord = 55;
const VIA2_BORDER: Coord = 40;

/// Magic tile types of sky130A, in the tech file's order, which is the order of the sections.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
enum Type {
    Nwell,
    Nmos,
    Scnmos,
    Pmos,
    Scpmos,
    Scpmoshvt,
    Pmoshvt,
    Ndiff,
    Pdiff,
    Ndiffc,
    Pdiffc,
    Psubdiff,
    Nsubdiff,
    Psubdiffcont,
    Nsubdiffcont,
    Poly,
    Polycont,
    Locali,
    Viali,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
}

// Type names
const NAMES: &[(Type, &str)] = &[
    (Type::Nwell,        "nwell"),
    (Type::Nmos,         "nmos"),
    (Type::Scnmos,       "scnmos"),
    (Type::Pmos,         "pmos"),
    (Type::Scpmos,       "scpmos"),
    (Type::Scpmoshvt,    "scpmoshvt"),
    (Type::Pmoshvt,      "pmoshvt"),
    (Type::Ndiff,        "ndiff"),
    (Type::Pdiff,        "pdiff"),
    (Type::Ndiffc,       "ndiffc"),
    (Type::Pdiffc,       "pdiffc"),
    (Type::Psubdiff,     "psubdiff"),
    (Type::Nsubdiff,     "nsubdiff"),
    (Type::Psubdiffcont, "psubdiffcont"),
    (Type::Nsubdiffcont, "nsubdiffcont"),
    (Type::Poly,         "poly"),
    (Type::Polycont,     "polycont"),
    (Type::Locali,       "locali"),
    (Type::Viali,        "viali"),
    (Type::Metal1,       "metal1"),
    (Type::Via1,         "via1"),
    (Type::Metal2,       "metal2"),
    (Type::Via2,         "via2"),
    (Type::Metal3,       "metal3"),
];

impl Type {
    fn name(self) -> &'static str {
        NAMES.iter().find(|entry| entry.0 == self).map(|entry| entry.1).unwrap()
    }
}

/// Drawn layers present over one elementary rectangle, one bit each.
mod bits {
    pub const NWELL: u32   = 1 << 0;
    pub const DIFF: u32    = 1 << 1;
    pub const TAP: u32     = 1 << 2;
    pub const POLY: u32    = 1 << 3;
    pub const LICON: u32   = 1 << 4;
    pub const NSDM: u32    = 1 << 5;
    pub const PSDM: u32    = 1 << 6;
    pub const HVTP: u32    = 1 << 7;
    pub const STDCELL: u32 = 1 << 8;
    pub const LI1: u32     = 1 << 9;
    pub const MCON: u32    = 1 << 10;
    pub const MET1: u32    = 1 << 11;
    pub const VIA1: u32    = 1 << 12;
    pub const MET2: u32    = 1 << 13;
    pub const VIA2: u32    = 1 << 14;
    pub const MET3: u32    = 1 << 15;
}

/// Non-overlapping rectangle sets. A contact lives on two Magic planes, and where two
/// contacts stack the plane they share holds both, so each contact has its own channel.
mod channel {
    pub const WELL: usize   = 0;
    pub const ACTIVE: usize = 1;
    pub const LOCALI: usize = 2;
    pub const VIALI: usize  = 3;
    pub const METAL1: usize = 4;
    pub const VIA1: usize   = 5;
    pub const METAL2: usize = 6;
    pub const VIA2: usize   = 7;
    pub const METAL3: usize = 8;
    pub const COUNT: usize  = 9;
}

/// The presence bit of a layer and how far its shapes grow into a Magic tile. Implants and
/// areaid.standardc only steer the classification. Npc, prBoundary, pin and label purposes have no bit.
fn presence(layer: Layer) -> Option<(u32, Coord)> {
    match layer {
        Layer::Nwell => Some((bits::NWELL, 0)),
        Layer::Diff => Some((bits::DIFF, 0)),
        Layer::Tap => Some((bits::TAP, 0)),
        Layer::Poly => Some((bits::POLY, 0)),
        Layer::Licon => Some((bits::LICON, 0)),
        Layer::Nsdm => Some((bits::NSDM, 0)),
        Layer::Psdm => Some((bits::PSDM, 0)),
        Layer::Hvtp => Some((bits::HVTP, 0)),
        Layer::AreaidStdcell => Some((bits::STDCELL, 0)),
        Layer::Li1 => Some((bits::LI1, 0)),
        Layer::Mcon => Some((bits::MCON, 0)),
        Layer::Met1 => Some((bits::MET1, 0)),
        Layer::Via => Some((bits::VIA1, VIA1_BORDER)),
        Layer::Met2 => Some((bits::MET2, 0)),
        Layer::Via2 => Some((bits::VIA2, VIA2_BORDER)),
        Layer::Met3 => Some((bits::MET3, 0)),
        Layer::Npc
        | Layer::PrBoundary
        | Layer::NwellPin
        | Layer::NwellLabel
        | Layer::PwellPin
        | Layer::PwellLabel
        | Layer::Li1Pin
        | Layer::Li1Label
        | Layer::Met1Pin
        | Layer::Met1Label
        | Layer::Met2Pin
        | Layer::Met2Label => None,
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Implant {
    N,
    P,
}

/// The Magic type on each channel for one combination of drawn layers,
/// or what is wrong with the combination.
fn classify(mask: u32) -> std::result::Result<[Option<Type>; channel::COUNT], &'static str> {
    let has = |bit: u32| mask & bit != 0;
    let mut types = [None; channel::COUNT];

    // Wells
    let well = has(bits::NWELL);
    if well {
        types[channel::WELL] = Some(Type::Nwell);
    }

    // Active plane
    let (diff, tap, poly, licon) = (has(bits::DIFF), has(bits::TAP), has(bits::POLY), has(bits::LICON));
    let stdcell = has(bits::STDCELL);
    let implant = if diff || tap {
        if diff && tap {
            return Err("diff overlaps tap");
        }
        match (has(bits::NSDM), has(bits::PSDM)) {
            (true, false) => Some(Implant::N),
            (false, true) => Some(Implant::P),
            (false, false) => return Err("diffusion under neither nsdm nor psdm"),
            (true, true) => return Err("diffusion under both nsdm and psdm"),
        }
    } else {
        None
    };
    types[channel::ACTIVE] = match (diff, tap, poly, implant) {
        (true, _, true, Some(Implant::N)) => {
            if licon {
                return Err("licon on a transistor gate");
            }
            if well {
                return Err("nfet gate inside nwell");
            }
            Some(if stdcell { Type::Scnmos } else { Type::Nmos })
        }
        (true, _, true, _) => {
            if licon {
                return Err("licon on a transistor gate");
            }
            if !well {
                return Err("pfet gate outside nwell");
            }
            Some(match (stdcell, has(bits::HVTP)) {
                (true, true) => Type::Scpmoshvt,
                (true, false) => Type::Scpmos,
                (false, true) => Type::Pmoshvt,
                (false, false) => Type::Pmos,
            })
        }
        (true, _, false, Some(Implant::N)) => {
            if well {
                return Err("n diffusion inside nwell");
            }
            Some(if licon { Type::Ndiffc } else { Type::Ndiff })
        }
        (true, _, false, _) => {
            if !well {
                return Err("p diffusion outside nwell");
            }
            Some(if licon { Type::Pdiffc } else { Type::Pdiff })
        }
        (false, true, true, _) => return Err("poly over tap"),
        (false, true, false, Some(Implant::N)) => {
            if !well {
                return Err("n tap outside nwell");
            }
            Some(if licon { Type::Nsubdiffcont } else { Type::Nsubdiff })
        }
        (false, true, false, _) => {
            if well {
                return Err("p tap inside nwell");
            }
            Some(if licon { Type::Psubdiffcont } else { Type::Psubdiff })
        }
        (false, false, true, _) => Some(if licon { Type::Polycont } else { Type::Poly }),
        (false, false, false, _) => {
            if licon {
                return Err("licon touches no diff, tap or poly");
            }
            None
        }
    };

    // Contacts need the layers they join, which Magic would otherwise add
    let (li1, mcon, met1) = (has(bits::LI1), has(bits::MCON), has(bits::MET1));
    let (via1, met2, via2, met3) = (has(bits::VIA1), has(bits::MET2), has(bits::VIA2), has(bits::MET3));
    if licon && !li1 {
        return Err("licon not covered by li1");
    }
    if mcon && !(li1 && met1) {
        return Err("mcon not covered by both li1 and met1");
    }
    if via1 && !(met1 && met2) {
        return Err("via with its 55 nm border not covered by both met1 and met2");
    }
    if via2 && !(met2 && met3) {
        return Err("via2 with its 40 nm border not covered by both met2 and met3");
    }

    // Routing planes
    if li1 && !licon && !mcon {
        types[channel::LOCALI] = Some(Type::Locali);
    }
    if mcon {
        types[channel::VIALI] = Some(Type::Viali);
    }
    if met1 && !mcon && !via1 {
        types[channel::METAL1] = Some(Type::Metal1);
    }
    if via1 {
        types[channel::VIA1] = Some(Type::Via1);
    }
    if met2 && !via1 && !via2 {
        types[channel::METAL2] = Some(Type::Metal2);
    }
    if via2 {
        types[channel::VIA2] = Some(Type::Via2);
    }
    if met3 && !via2 {
        types[channel::METAL3] = Some(Type::Metal3);
    }
    Ok(types)
}

fn at(x: Coord, y: Coord) -> String {
    format!("at ({:.3}, {:.3}) um", to_um(x), to_um(y))
}

/// Sorted distinct values.
fn edges(values: impl Iterator<Item = Coord>) -> Vec<Coord> {
    let mut list: Vec<Coord> = values.collect();
    list.sort_unstable();
    list.dedup();
    list
}

/// Classifies every elementary rectangle of the grid of all shape edges, band by band from
/// the bottom, and merges equal neighbours into maximal horizontal strips as Magic stores them.
fn paint(cell: &Cell) -> Result<BTreeMap<Type, Vec<Rect>>> {
    let pieces: Vec<(u32, Rect)> = cell
        .shapes
        .iter()
        .filter_map(|shape| presence(shape.layer).map(|(bit, grow)| (bit, shape.rect.grow(grow))))
        .collect();
    let mut done: BTreeMap<Type, Vec<Rect>> = BTreeMap::new();
    if pieces.is_empty() {
        return Ok(done);
    }
    let xs = edges(pieces.iter().flat_map(|(_, rect)| [rect.x0, rect.x1]));
    let ys = edges(pieces.iter().flat_map(|(_, rect)| [rect.y0, rect.y1]));
    let column = |x: Coord| xs.binary_search(&x).unwrap();

    // Open strips by (channel, type, x0, x1), holding their lower edge
    let mut open: HashMap<(usize, Type, Coord, Coord), Coord> = HashMap::new();
    for band in ys.windows(2) {
        let (y0, y1) = (band[0], band[1]);

        // Layers over each column
        let mut masks = vec![0u32; xs.len() - 1];
        for (bit, rect) in &pieces {
            if rect.y0 <= y0 && rect.y1 >= y1 {
                for mask in &mut masks[column(rect.x0)..column(rect.x1)] {
                    *mask |= bit;
                }
            }
        }
        let mut types = Vec::with_capacity(masks.len());
        for (i, mask) in masks.iter().enumerate() {
            match classify(*mask) {
                Ok(found) => types.push(found),
                Err(problem) => fail!("cell {}: {} {}", cell.name, problem, at(xs[i], y0)),
            }
        }

        // Runs of one type, continued from the band below where they line up
        let mut next = HashMap::new();
        for lane in 0..channel::COUNT {
            let mut i = 0;
            while i < types.len() {
                let Some(kind) = types[i][lane] else {
                    i += 1;
                    continue;
                };
                let mut j = i + 1;
                while j < types.len() && types[j][lane] == Some(kind) {
                    j += 1;
                }
                let key = (lane, kind, xs[i], xs[j]);
                let start = open.remove(&key).unwrap_or(y0);
                next.insert(key, start);
                i = j;
            }
        }
        for ((_, kind, x0, x1), start) in open.drain() {
            done.entry(kind).or_default().push(Rect::new(x0, start, x1, y0));
        }
        open = next;
    }
    let top = *ys.last().unwrap();
    for ((_, kind, x0, x1), start) in open.drain() {
        done.entry(kind).or_default().push(Rect::new(x0, start, x1, top));
    }

    // Top rows first, as Magic lists them
    for rects in done.values_mut() {
        rects.sort_by_key(|rect| (-rect.y1, rect.x0, -rect.y0, rect.x1));
    }
    Ok(done)
}

/// Magic turns every cut region into cuts by its own rule, so each cut must be a lone square
/// of the rule's size for the output to match the drawing.
fn check_cuts(cell: &Cell) -> Result<()> {
    for (layer, size, border) in [
        (Layer::Licon, LICON_SIZE, 0),
        (Layer::Mcon, MCON_SIZE, 0),
        (Layer::Via, VIA1_SIZE, VIA1_BORDER),
        (Layer::Via2, VIA2_SIZE, VIA2_BORDER),
    ] {
        let mut cuts: Vec<Rect> = cell.shapes_on(layer).copied().collect();
        cuts.sort();
        cuts.dedup();
        for cut in &cuts {
            if cut.width() != size || cut.height() != size {
                fail!(
                    "cell {}: {} cut {} is {} x {} nm, and Magic generates only {} x {} nm cuts",
                    cell.name,
                    layer.name(),
                    at(cut.x0, cut.y0),
                    cut.width(),
                    cut.height(),
                    size,
                    size
                );
            }
        }
        for (i, a) in cuts.iter().enumerate() {
            for b in &cuts[i + 1..] {
                let (ga, gb) = (a.grow(border), b.grow(border));
                if ga.x0 <= gb.x1 && gb.x0 <= ga.x1 && ga.y0 <= gb.y1 && gb.y0 <= ga.y1 {
                    fail!(
                        "cell {}: {} cuts {} and {} touch, and Magic would merge them into one contact",
                        cell.name,
                        layer.name(),
                        at(a.x0, a.y0),
                        at(b.x0, b.y0)
                    );
                }
            }
        }
    }
    Ok(())
}

/// The Magic type a label or pin shape of a layer attaches to.
fn label_type(layer: Layer) -> Option<&'static str> {
    match layer {
        Layer::Li1 | Layer::Li1Pin | Layer::Li1Label => Some("locali"),
        Layer::Met1 | Layer::Met1Pin | Layer::Met1Label => Some("metal1"),
        Layer::Met2 | Layer::Met2Pin | Layer::Met2Label => Some("metal2"),
        Layer::Met3 => Some("metal3"),
        Layer::Nwell | Layer::NwellPin | Layer::NwellLabel => Some("nwell"),
        Layer::PwellPin | Layer::PwellLabel => Some("pwell"),
        _ => None,
    }
}

/// The label purpose that names a pin purpose shape.
fn text_layer(layer: Layer) -> Option<Layer> {
    match layer {
        Layer::Li1Pin => Some(Layer::Li1Label),
        Layer::Met1Pin => Some(Layer::Met1Label),
        Layer::Met2Pin => Some(Layer::Met2Label),
        Layer::NwellPin => Some(Layer::NwellLabel),
        Layer::PwellPin => Some(Layer::PwellLabel),
        _ => None,
    }
}

fn units(rect: &Rect) -> String {
    format!("{} {} {} {}", rect.x0 / GRID, rect.y0 / GRID, rect.x1 / GRID, rect.y1 / GRID)
}

fn port_line(index: usize, pin: &Pin) -> String {
    let usage = match pin.usage {
        PinUse::Signal => "signal",
        PinUse::Clock => "clock",
        PinUse::Power => "power",
        PinUse::Ground => "ground",
    };
    let class = match pin.direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "bidirectional",
    };

    // Rails as the LEF writer marks them
    let rail = matches!(pin.usage, PinUse::Power | PinUse::Ground) && pin.shapes.iter().all(|shape| shape.layer == Layer::Met1);
    let shape = if rail { " abutment" } else { "" };
    format!("port {} nsew {} {}{}", index, usage, class, shape)
}

/// Ports numbered in name order as in the kit: an flabel on each labelled pin purpose shape,
/// or an rlabel over each pin shape where the pin has none. Other labels follow as plain rlabels.
fn labels(cell: &Cell) -> Result<Vec<String>> {
    let mut pins: Vec<&Pin> = cell.pins.iter().collect();
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    for pair in pins.windows(2) {
        if pair[0].name == pair[1].name {
            fail!("cell {}: two pins named '{}'", cell.name, pair[0].name);
        }
    }
    for text in pins.iter().map(|pin| &pin.name).chain(cell.labels.iter().map(|label| &label.text)) {
        if text.is_empty() || text.chars().any(char::is_whitespace) {
            fail!("cell {}: label '{}' is empty or holds blanks, which Magic cannot read back", cell.name, text);
        }
    }

    // Pin purpose shapes by the label inside them
    let mut used = vec![false; cell.labels.len()];
    let mut marked: BTreeMap<&str, Vec<(&'static str, Rect)>> = BTreeMap::new();
    for shape in &cell.shapes {
        let Some(names) = text_layer(shape.layer) else { continue };
        let inside: Vec<usize> = (0..cell.labels.len())
            .filter(|&i| cell.labels[i].layer == names && shape.rect.contains_point(cell.labels[i].at))
            .collect();
        let mut texts: Vec<&str> = inside.iter().map(|&i| cell.labels[i].text.as_str()).collect();
        texts.sort_unstable();
        texts.dedup();
        match texts.as_slice() {
            [] => fail!("cell {}: {} shape {} carries no {} text", cell.name, shape.layer.name(), at(shape.rect.x0, shape.rect.y0), names.name()),
            [text] => marked.entry(*text).or_default().push((label_type(shape.layer).unwrap(), shape.rect)),
            _ => fail!("cell {}: {} shape {} carries the texts {}", cell.name, shape.layer.name(), at(shape.rect.x0, shape.rect.y0), texts.join(", ")),
        }
        for i in inside {
            used[i] = true;
        }
    }

    // Ports
    let mut lines = Vec::new();
    for (index, pin) in pins.iter().enumerate() {
        let port = port_line(index + 1, pin);
        match marked.remove(pin.name.as_str()) {
            Some(mut places) => {
                places.sort_by_key(|&(kind, rect)| (kind, rect));
                places.dedup();
                for (kind, rect) in places {
                    lines.push(format!("flabel {} s {} 0 FreeSans 200 0 0 0 {}", kind, units(&rect), pin.name));
                    lines.push(port.clone());
                }
            }
            None => {
                if pin.shapes.is_empty() {
                    fail!("cell {}: pin {} has no shape", cell.name, pin.name);
                }
                let mut shapes: Vec<_> = pin.shapes.iter().map(|shape| (shape.layer, shape.rect)).collect();
                shapes.sort();
                shapes.dedup();
                for (layer, rect) in shapes {
                    let Some(kind) = label_type(layer) else {
                        fail!("cell {}: pin {} {} is on {}, which Magic cannot label", cell.name, pin.name, at(rect.x0, rect.y0), layer.name());
                    };
                    if !rect.on_grid(GRID) {
                        fail!("cell {}: pin {} shape {} is off the {} nm grid", cell.name, pin.name, at(rect.x0, rect.y0), GRID);
                    }
                    lines.push(format!("rlabel {} s {} 0 {}", kind, units(&rect), pin.name));
                    lines.push(port.clone());
                }
            }
        }
    }
    if let Some(name) = marked.keys().next() {
        fail!("cell {}: the text '{}' marks a pin shape, but the cell has no pin '{}'", cell.name, name, name);
    }

    // Plain labels
    let mut plain: Vec<_> = cell.labels.iter().zip(&used).filter(|(_, &used)| !used).map(|(label, _)| label).collect();
    plain.sort_by(|a, b| (&a.text, a.layer, a.at).cmp(&(&b.text, b.layer, b.at)));
    for label in plain {
        let Some(kind) = label_type(label.layer) else {
            fail!("cell {}: label '{}' {} is on {}, which Magic cannot label", cell.name, label.text, at(label.at.x, label.at.y), label.layer.name());
        };
        let point = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
        if !point.on_grid(GRID) {
            fail!("cell {}: label '{}' {} is off the {} nm grid", cell.name, label.text, at(label.at.x, label.at.y), GRID);
        }
        lines.push(format!("rlabel {} s {} 0 {}", kind, units(&point), label.text));
    }
    Ok(lines)
}

/// The .mag text of a flat cell.
pub fn render(cell: &Cell) -> Result<String> {
    // Checks
    if !cell.instances.is_empty() {
        fail!(
            "cell {}: holds {} instances, and the Magic writer takes flat cells only",
            cell.name,
            cell.instances.len()
        );
    }
    cell.check_grid()?;
    let boundary = cell.boundary;
    if boundary.is_empty() || !boundary.on_grid(GRID) {
        fail!("cell {}: boundary {:?} is empty or off the {} nm grid", cell.name, boundary, GRID);
    }
    for rect in cell.shapes_on(Layer::PrBoundary) {
        if *rect != boundary {
            fail!("cell {}: prBoundary shape {} differs from the cell boundary, and Magic keeps only one", cell.name, at(rect.x0, rect.y0));
        }
    }
    check_cuts(cell)?;

    // Paint and labels
    let paint = paint(cell)?;
    let labels = labels(cell)?;

    // Text
    let mut text = String::new();
    text.push_str(&format!("magic\ntech sky130A\nmagscale 1 2\ntimestamp {}\n", TIMESTAMP));
    for (kind, rects) in &paint {
        text.push_str(&format!("<< {} >>\n", kind.name()));
        for rect in rects {
            text.push_str(&format!("rect {}\n", units(rect)));
        }
    }
    if !labels.is_empty() {
        text.push_str("<< labels >>\n");
        for line in &labels {
            text.push_str(line);
            text.push('\n');
        }
    }

    // Properties, with the abutment box that Magic writes as prBoundary
    text.push_str("<< properties >>\n");
    text.push_str(&format!("string FIXED_BBOX {}\n", units(&boundary)));
    let row = boundary.x0 == 0 && boundary.y0 == 0 && boundary.height() == ROW_HEIGHT && boundary.width() % SITE_WIDTH == 0;
    if row && cell.shapes_on(Layer::AreaidStdcell).next().is_some() {
        text.push_str("string LEFclass CORE\nstring LEFsite unithd\nstring LEFsymmetry X Y R90\n");
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

/// Writes a flat cell as a Magic .mag file for sky130A. Magic names a cell after its
/// file, so the file must be named after the cell.
pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    let expected = format!("{}.mag", cell.name);
    if path.file_name().and_then(|name| name.to_str()) != Some(expected.as_str()) {
        fail!("cell {}: Magic file {} must be named {}", cell.name, path.display(), expected);
    }
    let text = render(cell)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text).map_err(|err| Error(format!("{}: {}", path.display(), err)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Instance, Label, Orient, Point, Shape};

    /// An inverter of one nfet and one hvt pfet on a two-site row, with rails and pins.
    fn inverter() -> Cell {
        let boundary = Rect::new(0, 0, 920, 2720);
        let mut cell = Cell::new("inv", boundary);
        cell.add(Layer::PrBoundary, boundary);
        cell.add(Layer::AreaidStdcell, boundary);
        cell.add(Layer::Nwell, Rect::new(-190, 1305, 1110, 2910));
        cell.add(Layer::Nsdm, Rect::new(0, -190, 920, 1015));
        cell.add(Layer::Psdm, Rect::new(0, 1355, 920, 2910));
        cell.add(Layer::Hvtp, Rect::new(0, 1250, 920, 2720));
        cell.add(Layer::Npc, Rect::new(0, 975, 920, 1345));
        cell.add(Layer::Diff, Rect::new(175, 235, 865, 885));
        cell.add(Layer::Diff, Rect::new(175, 1485, 865, 2485));
        cell.add(Layer::Poly, Rect::new(445, 105, 595, 2615));
        cell.add(Layer::Poly, Rect::new(175, 995, 595, 1325));
        for (x, y) in [(215, 475), (655, 475), (215, 1895), (655, 1895), (215, 1075)] {
            cell.add(Layer::Licon, Rect::new(x, y, x + 170, y + 170));
        }
        cell.add(Layer::Li1, Rect::new(175, -85, 445, 715));
        cell.add(Layer::Li1, Rect::new(175, 1825, 445, 2805));
        for (centre, net, usage) in [(0, "VGND", PinUse::Ground), (2720, "VPWR", PinUse::Power)] {
            cell.add(Layer::Li1, Rect::new(0, centre - 85, 920, centre + 85));
            cell.add_pin(net, Direction::Inout, usage, Layer::Met1, Rect::new(0, centre - 240, 920, centre + 240)).unwrap();
            for x in [145, 605] {
                cell.add(Layer::Mcon, Rect::new(x, centre - 85, x + 170, centre + 85));
            }
        }
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(175, 1000, 445, 1320)).unwrap();
        cell.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Li1, Rect::new(615, 395, 865, 2145)).unwrap();
        cell
    }

    /// The rectangles of one section, in Magic units.
    fn section(text: &str, name: &str) -> Vec<[i64; 4]> {
        let header = format!("<< {} >>", name);
        text.lines()
            .skip_while(|line| *line != header)
            .skip(1)
            .take_while(|line| line.starts_with("rect "))
            .map(|line| {
                let values: Vec<i64> = line[5..].split(' ').map(|value| value.parse().unwrap()).collect();
                [values[0], values[1], values[2], values[3]]
            })
            .collect()
    }

    fn area(rects: &[[i64; 4]]) -> i64 {
        rects.iter().map(|r| (r[2] - r[0]) * (r[3] - r[1])).sum()
    }

    #[test]
    fn inverter_gets_the_kit_types() {
        let text = render(&inverter()).unwrap();
        assert!(text.starts_with("magic\ntech sky130A\nmagscale 1 2\ntimestamp "), "{}", text);
        assert_eq!(section(&text, "scnmos"), vec![[89, 47, 119, 177]]);
        assert_eq!(section(&text, "scpmoshvt"), vec![[89, 297, 119, 497]]);
        assert_eq!(section(&text, "polycont"), vec![[43, 215, 77, 249]]);
        assert_eq!(section(&text, "ndiffc"), vec![[43, 95, 77, 129], [131, 95, 165, 129]]);
        assert_eq!(section(&text, "pdiffc"), vec![[43, 379, 77, 413], [131, 379, 165, 413]]);
        assert_eq!(section(&text, "nwell"), vec![[-38, 261, 222, 582]]);

        // Diffusion around contacts and gates, without overlap
        assert_eq!(area(&section(&text, "ndiff")), 138 * 130 - 30 * 130 - 2 * 34 * 34);
        assert_eq!(area(&section(&text, "pdiff")), 138 * 200 - 30 * 200 - 2 * 34 * 34);

        // li1 less its contacts, metal1 less the mcons
        let li1: i64 = inverter().shapes_on(Layer::Li1).map(|rect| rect.area() as i64).sum();
        assert!(area(&section(&text, "locali")) > 0);
        assert!(area(&section(&text, "locali")) < li1 / 25);
        assert_eq!(section(&text, "viali").len(), 4);
        assert_eq!(area(&section(&text, "metal1")), 2 * (184 * 96 - 2 * 34 * 34));

        // Nothing for implants, areaid or prBoundary
        for absent in ["nsdm", "psdm", "hvtp", "npc", "areaid", "prboundary", "<< pmos >>", "<< nmos >>"] {
            assert!(!text.contains(absent), "{} in\n{}", absent, text);
        }
        assert!(text.contains("<< properties >>\nstring FIXED_BBOX 0 0 184 544\nstring LEFclass CORE\n"), "{}", text);
        assert!(text.ends_with("<< end >>\n"));
    }

    #[test]
    fn pins_are_ports_in_name_order() {
        let text = render(&inverter()).unwrap();
        let labels: Vec<&str> = text.lines().skip_while(|line| *line != "<< labels >>").skip(1).take(8).collect();
        assert_eq!(
            labels,
            vec![
                "flabel locali s 35 200 89 264 0 FreeSans 200 0 0 0 A",
                "port 1 nsew signal input",
                "flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND",
                "port 2 nsew ground bidirectional abutment",
                "flabel metal1 s 0 496 184 592 0 FreeSans 200 0 0 0 VPWR",
                "port 3 nsew power bidirectional abutment",
                "flabel locali s 123 79 173 429 0 FreeSans 200 0 0 0 Y",
                "port 4 nsew signal output",
            ]
        );
    }

    #[test]
    fn body_pins_go_on_the_wells() {
        let mut cell = inverter();
        let nwell = Rect::new(-190, 1305, 1110, 2910);
        let top = Rect::new(145, 2635, 315, 2805);
        cell.add(Layer::NwellPin, top);
        cell.labels.push(Label { layer: Layer::NwellLabel, text: "VPB".into(), at: top.centre() });
        cell.pins.push(Pin {
            name: "VPB".into(),
            direction: Direction::Inout,
            usage: PinUse::Power,
            shapes: vec![Shape { layer: Layer::Nwell, rect: nwell }],
        });

        // VNB without a pin purpose shape is labelled over its whole shape
        let bottom = Rect::new(145, -85, 315, 85);
        cell.pins.push(Pin {
            name: "VNB".into(),
            direction: Direction::Inout,
            usage: PinUse::Ground,
            shapes: vec![Shape { layer: Layer::PwellPin, rect: bottom }],
        });
        let text = render(&cell).unwrap();
        assert!(text.contains("flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB\nport 4 nsew power bidirectional\n"), "{}", text);
        assert!(text.contains("rlabel pwell s 29 -17 63 17 0 VNB\nport 3 nsew ground bidirectional\n"), "{}", text);
    }

    #[test]
    fn taps_stacks_and_vias() {
        let mut cell = Cell::new("taps", Rect::new(0, 0, 460, 2720));
        cell.add(Layer::Nwell, Rect::new(-190, 1305, 650, 2910));
        cell.add(Layer::Psdm, Rect::new(0, -190, 460, 1015));
        cell.add(Layer::Nsdm, Rect::new(0, 1355, 460, 2910));
        cell.add(Layer::Tap, Rect::new(145, 235, 315, 885));
        cell.add(Layer::Tap, Rect::new(145, 1835, 315, 2485));
        cell.add(Layer::Licon, Rect::new(145, 390, 315, 560));
        cell.add(Layer::Licon, Rect::new(145, 2160, 315, 2330));
        cell.add(Layer::Li1, Rect::new(105, 310, 355, 2410));
        cell.add(Layer::Mcon, Rect::new(145, 390, 315, 560));
        cell.add(Layer::Met1, Rect::new(85, 330, 375, 1200));
        cell.add(Layer::Via, Rect::new(155, 900, 305, 1050));
        cell.add(Layer::Met2, Rect::new(85, 800, 375, 1150));
        let text = render(&cell).unwrap();
        assert_eq!(section(&text, "psubdiffcont"), vec![[29, 78, 63, 112]]);
        assert_eq!(section(&text, "nsubdiffcont"), vec![[29, 432, 63, 466]]);
        assert_eq!(section(&text, "viali"), vec![[29, 78, 63, 112]]);
        assert_eq!(section(&text, "via1"), vec![[20, 169, 72, 221]]);
        assert_eq!(area(&section(&text, "psubdiff")), 34 * 130 - 34 * 34);
        assert_eq!(area(&section(&text, "metal2")), 58 * 70 - 52 * 52);
        assert!(!text.contains("LEFclass"), "{}", text);
    }

    #[test]
    fn plain_transistors_outside_standard_cells() {
        let mut cell = inverter();
        cell.shapes.retain(|shape| !matches!(shape.layer, Layer::AreaidStdcell | Layer::Hvtp));
        let text = render(&cell).unwrap();
        assert_eq!(section(&text, "nmos"), vec![[89, 47, 119, 177]]);
        assert_eq!(section(&text, "pmos"), vec![[89, 297, 119, 497]]);
        assert!(!text.contains("scnmos") && !text.contains("LEFclass"), "{}", text);

        // Standard cell without hvtp
        cell.add(Layer::AreaidStdcell, cell.boundary);
        assert_eq!(section(&render(&cell).unwrap(), "scpmos"), vec![[89, 297, 119, 497]]);
    }

    #[test]
    fn output_does_not_depend_on_shape_order() {
        let cell = inverter();
        let mut reversed = cell.clone();
        reversed.shapes.reverse();
        reversed.labels.reverse();
        reversed.pins.reverse();
        let text = render(&cell).unwrap();
        assert_eq!(text, render(&cell).unwrap());
        assert_eq!(text, render(&reversed).unwrap());

        // Same bytes on disk
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/runs/mag/unit_deterministic");
        write(&cell, &dir.join("first/inv.mag")).unwrap();
        write(&reversed, &dir.join("second/inv.mag")).unwrap();
        let first = std::fs::read(dir.join("first/inv.mag")).unwrap();
        assert_eq!(first, std::fs::read(dir.join("second/inv.mag")).unwrap());
        assert_eq!(first, text.as_bytes());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn off_grid_cell_fails() {
        let mut cell = inverter();
        cell.add(Layer::Li1, Rect::new(0, 1000, 172, 1170));
        let err = render(&cell).unwrap_err();
        assert!(err.0.contains("inv") && err.0.contains("off the 5 nm grid"), "{}", err);
    }

    #[test]
    fn cell_with_an_instance_fails() {
        let mut cell = inverter();
        cell.instances.push(Instance { name: "u0".into(), cell: "inv".into(), origin: Point::new(0, 0), orient: Orient::R0 });
        let err = render(&cell).unwrap_err();
        assert!(err.0.contains("cell inv") && err.0.contains("flat cells only"), "{}", err);
    }

    #[test]
    fn stray_licon_fails_with_its_place() {
        let mut cell = inverter();
        cell.add(Layer::Li1, Rect::new(600, 1300, 860, 1450));
        cell.add(Layer::Licon, Rect::new(645, 1305, 815, 1475));
        let err = render(&cell).unwrap_err();
        assert!(err.0.contains("cell inv: licon touches no diff, tap or poly at (0.645, "), "{}", err);
    }

    #[test]
    fn unclassifiable_shapes_fail() {
        let cases: Vec<(Layer, Rect, &str)> = vec![
            (Layer::Licon, Rect::new(445, 600, 615, 770), "licon on a transistor gate"),
            (Layer::Tap, Rect::new(800, 300, 900, 500), "diff overlaps tap"),
            (Layer::Diff, Rect::new(0, 1100, 100, 1200), "diffusion under neither nsdm nor psdm"),
            (Layer::Mcon, Rect::new(655, 1105, 825, 1275), "mcon not covered by both li1 and met1"),
            (Layer::Licon, Rect::new(215, 475, 385, 815), "Magic generates only 170 x 170 nm cuts"),
            (Layer::Licon, Rect::new(215, 305, 385, 475), "would merge them into one contact"),
            (Layer::Via, Rect::new(100, 100, 250, 250), "not covered by both met1 and met2"),
            (Layer::PrBoundary, Rect::new(0, 0, 460, 2720), "differs from the cell boundary"),
            (Layer::Li1Pin, Rect::new(615, 2200, 700, 2300), "carries no li1.label text"),
        ];
        for (layer, rect, message) in cases {
            let mut cell = inverter();
            cell.add(layer, rect);
            let err = render(&cell).unwrap_err();
            assert!(err.0.starts_with("cell inv: ") && err.0.contains(message), "{:?}: {}", layer, err);
        }
    }

    #[test]
    fn pin_text_without_a_pin_fails() {
        let mut cell = inverter();
        let rect = Rect::new(615, 2200, 785, 2300);
        cell.add(Layer::Li1Pin, rect);
        cell.labels.push(Label { layer: Layer::Li1Label, text: "B".into(), at: rect.centre() });
        let err = render(&cell).unwrap_err();
        assert!(err.0.contains("the cell has no pin 'B'"), "{}", err);
    }

    #[test]
    fn file_must_be_named_after_the_cell() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/runs/mag/unit_named/other.mag");
        let err = write(&inverter(), &path).unwrap_err();
        assert!(err.0.contains("must be named inv.mag"), "{}", err);
        assert!(!path.exists());
    }
}
