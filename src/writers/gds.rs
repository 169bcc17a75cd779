// ------------------------------------------------------------------
// gds.rs    GDS writer and reader through gds21
// ------------------------------------------------------------------

use crate::geometry::{Cell, Instance, Label, Layer, Library, Orient, Point, Rect, Shape};
use crate::{fail, Error, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use std::path::Path;

// A fixed time stamp keeps rebuilt GDS equal byte for byte.
fn stamp() -> GdsDateTimes {
    let time = GdsDateTime::from(&[126, 1, 1, 0, 0, 0]);
    GdsDateTimes { modified: time.clone(), accessed: time }
}

fn point(point: Point) -> Result<GdsPoint> {
    let x = i32::try_from(point.x).map_err(|_| Error(format!("x = {} nm does not fit GDS", point.x)))?;
    let y = i32::try_from(point.y).map_err(|_| Error(format!("y = {} nm does not fit GDS", point.y)))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(shape: &Shape) -> Result<GdsElement> {
    let (layer, datatype) = shape.layer.gds();
    let rect = shape.rect;
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    let xy = corners.iter().map(|&(x, y)| point(Point::new(x, y))).collect::<Result<Vec<_>>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

fn text(label: &Label) -> Result<GdsElement> {
    let (layer, texttype) = label.layer.gds();
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: label.text.clone(),
        layer,
        texttype,
        xy: point(label.at)?,
        ..Default::default()
    }))
}

fn reference(instance: &Instance) -> Result<GdsElement> {
    let strans = match instance.orient {
        Orient::R0 => None,
        Orient::MX => Some(GdsStrans { reflected: true, abs_mag: false, abs_angle: false, mag: None, angle: None }),
        Orient::R180 => Some(GdsStrans { reflected: false, abs_mag: false, abs_angle: false, mag: None, angle: Some(180.0) }),
        // Mirror about y = reflect about x, then turn by 180 degrees
        Orient::MY => Some(GdsStrans { reflected: true, abs_mag: false, abs_angle: false, mag: None, angle: Some(180.0) }),
    };
    Ok(GdsElement::GdsStructRef(GdsStructRef {
        name: instance.cell.clone(),
        xy: point(instance.origin)?,
        strans,
        ..Default::default()
    }))
}

fn structure(cell: &Cell) -> Result<GdsStruct> {
    cell.check_grid()?;
    let mut elems = Vec::new();
    for shape in &cell.shapes {
        elems.push(boundary(shape)?);
    }
    for label in &cell.labels {
        elems.push(text(label)?);
    }
    for instance in &cell.instances {
        elems.push(reference(instance)?);
    }
    Ok(GdsStruct { name: cell.name.clone(), dates: stamp(), elems })
}

/// Writes the named cell and every cell below it that the library holds.
/// Cells named in `external` are referenced but not written (the kit's cells).
pub fn write(library: &Library, top: &str, external: &[&str], path: &Path) -> Result<()> {
    let mut names = Vec::new();
    collect(library, top, external, &mut names)?;
    let mut gds = GdsLibrary::new(top);
    gds.dates = stamp();
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for name in names.iter().rev() {
        gds.structs.push(structure(library.get(name)?)?);
    }
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    gds.save(path).map_err(|err| Error(format!("{}: {:?}", path.display(), err)))
}

fn collect(library: &Library, name: &str, external: &[&str], names: &mut Vec<String>) -> Result<()> {
    if names.iter().any(|known| known == name) || external.contains(&name) {
        return Ok(());
    }
    let cell = library.get(name)?;
    names.push(name.to_string());
    for instance in &cell.instances {
        collect(library, &instance.cell, external, names)?;
    }
    Ok(())
}

/// Reads rectangles and texts of every structure back into cells.
/// A polygon that is not a rectangle, or a layer the crate does not know, is an error.
pub fn read(path: &Path) -> Result<Library> {
    if !path.exists() {
        fail!("{}: no such GDS file", path.display());
    }
    let gds = GdsLibrary::open(path).map_err(|err| Error(format!("{}: not a readable GDS file ({:?})", path.display(), err)))?;
    let mut library = Library::default();
    for strukt in &gds.structs {
        let mut cell = Cell::new(&strukt.name, Rect::new(0, 0, 0, 0));
        for elem in &strukt.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let layer = Layer::from_gds(b.layer, b.datatype)
                        .map_err(|err| Error(format!("{}: {}: {}", path.display(), strukt.name, err)))?;
                    cell.shapes.push(Shape { layer, rect: rectangle(&b.xy, &strukt.name)? });
                }
                GdsElement::GdsTextElem(t) => {
                    let layer = Layer::from_gds(t.layer, t.texttype)
                        .map_err(|err| Error(format!("{}: {}: {}", path.display(), strukt.name, err)))?;
                    cell.labels.push(Label { layer, text: t.string.clone(), at: Point::new(t.xy.x as i64, t.xy.y as i64) });
                }
                GdsElement::GdsStructRef(r) => {
                    let orient = match &r.strans {
                        None => Orient::R0,
                        Some(s) => match (s.reflected, s.angle.unwrap_or(0.0) as i64) {
                            (false, 0) => Orient::R0,
                            (true, 0) => Orient::MX,
                            (false, 180) => Orient::R180,
                            (true, 180) => Orient::MY,
                            _ => fail!("{}: {}: instance of {} has an unsupported transform", path.display(), strukt.name, r.name),
                        },
                    };
                    cell.instances.push(Instance {
                        name: format!("i{}", cell.instances.len()),
                        cell: r.name.clone(),
                        origin: Point::new(r.xy.x as i64, r.xy.y as i64),
                        orient,
                    });
                }
                _ => fail!("{}: {}: element kind not supported", path.display(), strukt.name),
            }
        }
        let boundary = cell.shapes_on(Layer::PrBoundary).next().copied();
        if let Some(boundary) = boundary {
            cell.boundary = boundary;
        }
        library.insert(cell);
    }
    Ok(library)
}

fn rectangle(xy: &[GdsPoint], name: &str) -> Result<Rect> {
    let mut points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() == 5 && points[0] == points[4] {
        points.pop();
    }
    if points.len() != 4 {
        fail!("{}: polygon with {} corners is not a rectangle", name, points.len());
    }
    let rect = Rect::new(points[0].0, points[0].1, points[2].0, points[2].1);
    for &(x, y) in &points {
        if (x != rect.x0 && x != rect.x1) || (y != rect.y0 && y != rect.y1) {
            fail!("{}: polygon is not a rectangle", name);
        }
    }
    Ok(rect)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Direction, PinUse};

    fn sample() -> Library {
        let mut cell = Cell::new("sample", Rect::new(0, 0, 920, 2720));
        cell.add(Layer::PrBoundary, Rect::new(0, 0, 920, 2720));
        cell.add(Layer::Diff, Rect::new(135, 235, 785, 655));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(145, 1105, 315, 1275)).unwrap();
        let mut top = Cell::new("top", Rect::new(0, 0, 1840, 5440));
        top.instances.push(Instance { name: "a".into(), cell: "sample".into(), origin: Point::new(0, 5440), orient: Orient::MX });
        top.instances.push(Instance { name: "b".into(), cell: "sample".into(), origin: Point::new(1840, 0), orient: Orient::MY });
        let mut library = Library::default();
        library.insert(cell);
        library.insert(top);
        library
    }

    #[test]
    fn round_trip_through_gds21() {
        let dir = std::env::temp_dir().join(format!("adslice-gds-{}", std::process::id()));
        let path = dir.join("top.gds");
        let library = sample();
        write(&library, "top", &[], &path).unwrap();
        let back = read(&path).unwrap();
        assert_eq!(back.get("sample").unwrap().shapes, library.get("sample").unwrap().shapes);
        assert_eq!(back.get("sample").unwrap().labels, library.get("sample").unwrap().labels);
        assert_eq!(back.flatten("top").unwrap(), library.flatten("top").unwrap());
        let again = dir.join("again.gds");
        write(&library, "top", &[], &again).unwrap();
        assert_eq!(std::fs::read(&path).unwrap(), std::fs::read(&again).unwrap());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        let dir = std::env::temp_dir().join(format!("adslice-gds-bad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let missing = read(&dir.join("none.gds")).unwrap_err();
        assert!(missing.0.contains("no such GDS file"), "{}", missing);
        let garbled = dir.join("garbled.gds");
        std::fs::write(&garbled, b"this is not a stream file").unwrap();
        assert!(read(&garbled).is_err());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn unknown_layer_in_a_file_fails() {
        let dir = std::env::temp_dir().join(format!("adslice-gds-layer-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("odd.gds");
        let mut gds = GdsLibrary::new("odd");
        let mut strukt = GdsStruct::new("odd");
        strukt.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: 1,
            datatype: 1,
            xy: GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)]),
            ..Default::default()
        }));
        gds.structs.push(strukt);
        gds.save(&path).unwrap();
        let err = read(&path).unwrap_err();
        assert!(err.0.contains("unknown GDS layer 1/1"), "{}", err);
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn off_grid_cell_is_not_written() {
        let mut library = Library::default();
        let mut cell = Cell::new("bad", Rect::new(0, 0, 460, 2720));
        cell.add(Layer::Li1, Rect::new(0, 0, 171, 170));
        library.insert(cell);
        let path = std::env::temp_dir().join("adslice-never.gds");
        assert!(write(&library, "bad", &[], &path).is_err());
    }
}
