// ------------------------------------------------------------------
// lef.rs    LEF abstract writer and reader through lef21
// ------------------------------------------------------------------

use crate::geometry::antenna::{pin_antennas, Antenna};
use crate::geometry::{to_um, Cell, Direction, Layer, PinUse, Rect};
use crate::{fail, Error, Result};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinAntennaAttr,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};
use std::path::Path;

/// Whole nanometres as a LEF decimal in micrometres.
fn decimal(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

/// Square nanometres as a LEF area in square micrometres, with the kit's six places.
fn area(value: i128) -> Result<LefDecimal> {
    match i64::try_from(value) {
        Ok(value) => Ok(LefDecimal::new(value, 6)),
        Err(_) => fail!("antenna area of {} nm2 is out of range", value),
    }
}

/// The kit's antenna attributes: the gate area where the net drives a gate and the diffusion
/// area where it reaches a source or drain.
fn antenna_attrs(antenna: &Antenna) -> Result<Vec<LefPinAntennaAttr>> {
    let mut attrs = Vec::new();
    for (key, value) in [("ANTENNAGATEAREA", antenna.gate_area), ("ANTENNADIFFAREA", antenna.diff_area)] {
        if value > 0 {
            attrs.push(LefPinAntennaAttr { key: key.to_string(), val: area(value)?, layer: None });
        }
    }
    Ok(attrs)
}

/// Groups rectangles by layer in the order the layers first appear.
fn by_layer(shapes: &[(Layer, Rect)]) -> Result<Vec<LefLayerGeometries>> {
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for (layer, rect) in shapes {
        let name = match layer {
            Layer::PwellPin => "pwell",
            other => match other.lef_name() {
                Some(name) => name,
                None => fail!("layer {} has no LEF name", other.name()),
            },
        };
        match groups.iter_mut().find(|group| group.layer_name == name) {
            Some(group) => group.geometries.push(lef_rect(rect)),
            None => groups.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: vec![lef_rect(rect)],
                ..Default::default()
            }),
        }
    }
    Ok(groups)
}

/// The LEF macro of a row cell or block. Pin ports hold every shape of the pin's net,
/// and every other li1, met1 and met2 shape becomes an obstruction.
pub fn macro_of(cell: &Cell, site: Option<&str>) -> Result<LefMacro> {
    if cell.boundary.x0 != 0 || cell.boundary.y0 != 0 {
        fail!("cell {}: boundary must start at the origin", cell.name);
    }
    let antennas = pin_antennas(cell)?;
    let mut pins = Vec::new();
    let mut taken = Vec::new();
    let mut ordered: Vec<_> = cell.pins.iter().collect();
    ordered.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in ordered {
        let shapes: Vec<(Layer, Rect)> = pin.shapes.iter().map(|shape| (shape.layer, shape.rect)).collect();
        if shapes.is_empty() {
            fail!("cell {}: pin {} has no shape", cell.name, pin.name);
        }
        taken.extend(shapes.iter().copied());
        let direction = match pin.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        };
        let usage = match pin.usage {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Clock => LefPinUse::Clock,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        };
        let rail = matches!(pin.usage, PinUse::Power | PinUse::Ground) && shapes.iter().all(|(layer, _)| *layer == Layer::Met1);
        let antenna_attrs = match antennas.iter().find(|entry| entry.0 == pin.name) {
            Some((_, antenna)) => antenna_attrs(antenna)?,
            None => Vec::new(),
        };
        pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort { class: None, layers: by_layer(&shapes)? }],
            direction: Some(direction),
            use_: Some(usage),
            shape: if rail { Some(LefPinShape::Abutment) } else { None },
            antenna_attrs,
            ..Default::default()
        });
    }
    let obstructions: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|shape| matches!(shape.layer, Layer::Li1 | Layer::Met1 | Layer::Met2))
        .map(|shape| (shape.layer, shape.rect))
        .filter(|item| !taken.contains(item))
        .collect();
    let mut lef = LefMacro::new(cell.name.clone());
    lef.class = Some(match site {
        Some(_) => LefMacroClass::Core { tp: None },
        None => LefMacroClass::Block { tp: None },
    });
    lef.foreign = Some(lef21::LefForeign { cell_name: cell.name.clone(), pt: None, orient: None });
    lef.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef.size = Some((decimal(cell.boundary.width()), decimal(cell.boundary.height())));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef.site = site.map(|name| name.to_string());
    lef.pins = pins;
    lef.obs = by_layer(&obstructions)?;
    Ok(lef)
}

pub fn write(cells: &[&Cell], site: Option<&str>, path: &Path) -> Result<()> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(57, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    for cell in cells {
        library.macros.push(macro_of(cell, site)?);
    }
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    let text = library.to_string().map_err(|err| Error(format!("{}: {:?}", path.display(), err)))?;
    std::fs::write(path, tidy(&text))?;
    Ok(())
}

/// lef21 3.0.0-pre.2 ends a MACRO line with a semicolon, which neither its own reader
/// nor OpenROAD accepts. The semicolon is dropped here, with trailing blanks. An antenna
/// line without a layer gets two blanks before its semicolon, and one is dropped.
fn tidy(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let line = line.trim_end();
        let line = match line.strip_prefix("MACRO ") {
            Some(rest) => format!("MACRO {}", rest.trim_end_matches(';').trim_end()),
            None if line.trim_start().starts_with("ANTENNA") => line.replace("  ;", " ;"),
            None => line.to_string(),
        };
        out.push_str(&line);
        out.push('\n');
    }
    out
}

/// A pin or obstruction rectangle read back from a LEF file, in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct AbstractShape {
    pub owner: String,
    pub layer: String,
    pub rect: Rect,
}

/// Reads a LEF macro back: its size in nanometres and every rectangle, under its pin's name or "OBS".
pub fn read(path: &Path, name: &str) -> Result<((i64, i64), Vec<AbstractShape>)> {
    if !path.exists() {
        fail!("{}: no such LEF file", path.display());
    }
    let library = LefLibrary::open(path).map_err(|err| Error(format!("{}: not a readable LEF file ({:?})", path.display(), err)))?;
    let lef = match library.macros.iter().find(|lef| lef.name == name) {
        Some(lef) => lef,
        None => fail!("{}: no macro {}", path.display(), name),
    };
    let nm = |value: LefDecimal| -> Result<i64> {
        let scaled = value * LefDecimal::new(1000, 0);
        if !scaled.fract().is_zero() {
            fail!("{}: {} is not a whole number of nanometres", path.display(), value);
        }
        Ok(scaled.trunc().mantissa() as i64 / 10i64.pow(scaled.trunc().scale()))
    };
    let size = match &lef.size {
        Some((width, height)) => (nm(*width)?, nm(*height)?),
        None => fail!("{}: macro {} has no SIZE", path.display(), name),
    };
    let mut shapes = Vec::new();
    let mut take = |owner: &str, groups: &[LefLayerGeometries]| -> Result<()> {
        for group in groups {
            for geometry in &group.geometries {
                match geometry {
                    LefGeometry::Shape(LefShape::Rect(a, b)) => shapes.push(AbstractShape {
                        owner: owner.to_string(),
                        layer: group.layer_name.clone(),
                        rect: Rect::new(nm(a.x)?, nm(a.y)?, nm(b.x)?, nm(b.y)?),
                    }),
                    _ => fail!("{}: only rectangles are expected", path.display()),
                }
            }
        }
        Ok(())
    };
    for pin in &lef.pins {
        for port in &pin.ports {
            take(&pin.name, &port.layers)?;
        }
    }
    take("OBS", &lef.obs)?;
    Ok((size, shapes))
}

/// Reads the antenna attributes of a macro's pins back: pin, key and area in square nanometres.
pub fn read_antennas(path: &Path, name: &str) -> Result<Vec<(String, String, i128)>> {
    if !path.exists() {
        fail!("{}: no such LEF file", path.display());
    }
    let library = LefLibrary::open(path).map_err(|err| Error(format!("{}: not a readable LEF file ({:?})", path.display(), err)))?;
    let lef = match library.macros.iter().find(|lef| lef.name == name) {
        Some(lef) => lef,
        None => fail!("{}: no macro {}", path.display(), name),
    };
    let mut antennas = Vec::new();
    for pin in &lef.pins {
        for attr in &pin.antenna_attrs {
            let scaled = attr.val * LefDecimal::new(1_000_000, 0);
            if !scaled.fract().is_zero() || attr.layer.is_some() {
                fail!("{}: pin {} has {} {} where a whole nm2 on no layer is expected", path.display(), pin.name, attr.key, attr.val);
            }
            let value = scaled.trunc().mantissa() / 10i128.pow(scaled.trunc().scale());
            antennas.push((pin.name.clone(), attr.key.clone(), value));
        }
    }
    Ok(antennas)
}

/// Micrometres of a LEF size, for reports.
pub fn size_um(size: (i64, i64)) -> (f64, f64) {
    (to_um(size.0), to_um(size.1))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Cell {
        let mut cell = Cell::new("sample", Rect::new(0, 0, 920, 2720));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(145, 1105, 315, 1275)).unwrap();
        cell.add_net_shape("A", Layer::Li1, Rect::new(145, 900, 315, 1105)).unwrap();
        cell.add_pin("VGND", Direction::Inout, PinUse::Ground, Layer::Met1, Rect::new(0, -240, 920, 240)).unwrap();
        cell.add(Layer::Li1, Rect::new(0, -85, 920, 85));
        cell
    }

    #[test]
    fn round_trip_through_lef21() {
        let dir = std::env::temp_dir().join(format!("adslice-lef-{}", std::process::id()));
        let path = dir.join("sample.lef");
        write(&[&sample()], Some("unithd"), &path).unwrap();
        let (size, shapes) = read(&path, "sample").unwrap();
        assert_eq!(size, (920, 2720));
        let a: Vec<_> = shapes.iter().filter(|s| s.owner == "A").map(|s| s.rect).collect();
        assert_eq!(a, vec![Rect::new(145, 1105, 315, 1275), Rect::new(145, 900, 315, 1105)]);
        let obs: Vec<_> = shapes.iter().filter(|s| s.owner == "OBS").collect();
        assert_eq!(obs.len(), 1);
        assert_eq!(obs[0].layer, "li1");
        let ground: Vec<_> = shapes.iter().filter(|s| s.owner == "VGND").collect();
        assert_eq!(ground[0].rect, Rect::new(0, -240, 920, 240));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("SITE unithd"), "{}", text);
        assert!(text.contains("SHAPE ABUTMENT"), "{}", text);
        std::fs::remove_dir_all(dir).ok();
    }

    /// One nfet of 0.42 um under a contacted gate, its drain on pin Y.
    fn gated() -> Cell {
        let mut cell = Cell::new("gated", Rect::new(0, 0, 920, 2720));
        cell.add(Layer::Diff, Rect::new(135, 235, 785, 655));
        cell.add(Layer::Poly, Rect::new(385, 105, 535, 1325));
        cell.add(Layer::Poly, Rect::new(335, 995, 585, 1325));
        cell.add(Layer::Licon, Rect::new(375, 1075, 545, 1245));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(295, 1075, 545, 1245)).unwrap();
        cell.add(Layer::Licon, Rect::new(615, 360, 785, 530));
        cell.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Li1, Rect::new(615, 280, 785, 610)).unwrap();
        cell
    }

    #[test]
    fn antenna_areas_round_trip() {
        let dir = std::env::temp_dir().join(format!("adslice-lef-antenna-{}", std::process::id()));
        let path = dir.join("gated.lef");
        write(&[&gated()], Some("unithd"), &path).unwrap();
        let antennas = read_antennas(&path, "gated").unwrap();
        assert_eq!(
            antennas,
            vec![("A".to_string(), "ANTENNAGATEAREA".to_string(), 150 * 420), ("Y".to_string(), "ANTENNADIFFAREA".to_string(), 250 * 420)]
        );
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("ANTENNAGATEAREA 0.063000 ;\n"), "{}", text);
        assert!(text.contains("ANTENNADIFFAREA 0.105000 ;\n"), "{}", text);
        assert!(read_antennas(&path, "other").is_err());

        // Garbled and finer than a square nanometre
        for (from, to) in [("0.063000", "0.06x"), ("0.063000", "0.0630005"), ("0.105000 ;", "0.105000 LAYER li1 ;")] {
            std::fs::write(&path, text.replace(from, to)).unwrap();
            assert!(read_antennas(&path, "gated").is_err(), "{} read", to);
        }
        std::fs::remove_dir_all(dir).ok();
        assert!(read_antennas(&path, "gated").unwrap_err().0.contains("no such LEF file"));
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        let dir = std::env::temp_dir().join(format!("adslice-lef-bad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        assert!(read(&dir.join("none.lef"), "sample").unwrap_err().0.contains("no such LEF file"));
        let garbled = dir.join("garbled.lef");
        std::fs::write(&garbled, "MACRO sample\n  SIZE one BY two ;\n").unwrap();
        assert!(read(&garbled, "sample").is_err());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn pin_without_shape_and_bad_layer_fail() {
        let mut cell = Cell::new("bad", Rect::new(0, 0, 460, 2720));
        cell.pins.push(crate::geometry::Pin { name: "Z".into(), direction: Direction::Output, usage: PinUse::Signal, shapes: vec![] });
        assert!(macro_of(&cell, Some("unithd")).is_err());
        let mut cell = Cell::new("bad", Rect::new(0, 0, 460, 2720));
        cell.pins.push(crate::geometry::Pin {
            name: "Z".into(),
            direction: Direction::Output,
            usage: PinUse::Signal,
            shapes: vec![crate::geometry::Shape { layer: Layer::Poly, rect: Rect::new(0, 0, 150, 150) }],
        });
        assert!(macro_of(&cell, Some("unithd")).is_err());
    }
}
