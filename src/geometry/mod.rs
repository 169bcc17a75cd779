// ------------------------------------------------------------------
// mod.rs    Rectangles, labels, pins, cells and instances
// ------------------------------------------------------------------

pub mod antenna;
mod layers;
pub mod region;

pub use layers::Layer;

use crate::{fail, Result};
use std::collections::BTreeMap;

/// Every coordinate is a whole number of nanometres, the kit's GDS unit.
pub type Coord = i64;

/// Magic's internal grid on sky130A (magscale 1 2) is 5 nm.
pub const GRID: Coord = 5;

/// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn um(value: f64) -> Coord {
    (value * 1000.0).round() as Coord
}

pub fn to_um(value: Coord) -> f64 {
    value as f64 / 1000.0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

impl Point {
    pub fn new(x: Coord, y: Coord) -> Point {
        Point { x, y }
    }
}

/// An axis-parallel rectangle, normalised so that x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(xa: Coord, ya: Coord, xb: Coord, yb: Coord) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: Coord, cy: Coord, width: Coord, height: Coord) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn is_empty(&self) -> bool {
        self.width() <= 0 || self.height() <= 0
    }

    pub fn grow(&self, by: Coord) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        if rect.is_empty() {
            None
        } else {
            Some(rect)
        }
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, point: Point) -> bool {
        self.x0 <= point.x && point.x <= self.x1 && self.y0 <= point.y && point.y <= self.y1
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn on_grid(&self, grid: Coord) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|value| value.rem_euclid(grid) == 0)
    }
}

/// Placement of an instance: the cell is first mirrored or turned about its origin, then moved.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orient {
    /// As drawn
    R0,
    /// Mirrored about the x axis (the kit's FS rows)
    MX,
    /// Mirrored about the y axis
    MY,
    /// Turned by 180 degrees
    R180,
}

impl Orient {
    pub fn apply(self, point: Point) -> Point {
        match self {
            Orient::R0 => point,
            Orient::MX => Point::new(point.x, -point.y),
            Orient::MY => Point::new(-point.x, point.y),
            Orient::R180 => Point::new(-point.x, -point.y),
        }
    }

    pub fn apply_rect(self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A text on a label purpose, as the kit labels its pins.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Clock,
    Power,
    Ground,
}

/// A port with its pin shapes on drawn routing layers.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<Shape>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub origin: Point,
    pub orient: Orient,
}

/// A cell: its boundary, drawn shapes, labels, pins and instances of other cells.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub boundary: Rect,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, boundary: Rect) -> Cell {
        Cell {
            name: name.to_string(),
            boundary,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        if !rect.is_empty() {
            self.shapes.push(Shape { layer, rect });
        }
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    /// Adds a pin: the shape on its drawn layer, the pin purpose over it and a label at its centre.
    pub fn add_pin(&mut self, name: &str, direction: Direction, usage: PinUse, layer: Layer, rect: Rect) -> Result<()> {
        let (pin_layer, label_layer) = match layer.pin_purposes() {
            Some(purposes) => purposes,
            None => fail!("layer {} cannot carry pin '{}'", layer.name(), name),
        };
        self.add(layer, rect);
        self.add(pin_layer, rect);
        self.labels.push(Label { layer: label_layer, text: name.to_string(), at: rect.centre() });
        let shape = Shape { layer, rect };
        match self.pins.iter_mut().find(|pin| pin.name == name) {
            Some(pin) => pin.shapes.push(shape),
            None => self.pins.push(Pin { name: name.to_string(), direction, usage, shapes: vec![shape] }),
        }
        Ok(())
    }

    /// Adds a shape of a pin's net that carries no pin purpose, so that the LEF port covers it.
    pub fn add_net_shape(&mut self, name: &str, layer: Layer, rect: Rect) -> Result<()> {
        self.add(layer, rect);
        match self.pins.iter_mut().find(|pin| pin.name == name) {
            Some(pin) => pin.shapes.push(Shape { layer, rect }),
            None => fail!("cell {}: no pin '{}' for a net shape", self.name, name),
        }
        Ok(())
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    /// Bounding box of every shape.
    pub fn extent(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Checks that every shape lies on Magic's 5 nm grid and is not degenerate.
    pub fn check_grid(&self) -> Result<()> {
        for shape in &self.shapes {
            if !shape.rect.on_grid(GRID) {
                fail!("cell {}: {} shape {:?} is off the {} nm grid", self.name, shape.layer.name(), shape.rect, GRID);
            }
        }
        Ok(())
    }
}

/// A set of cells by name, in which instances refer to other cells.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn insert(&mut self, cell: Cell) {
        self.cells.insert(cell.name.clone(), cell);
    }

    pub fn get(&self, name: &str) -> Result<&Cell> {
        match self.cells.get(name) {
            Some(cell) => Ok(cell),
            None => fail!("no cell named '{}'", name),
        }
    }

    /// Every shape of the cell and of the cells below it, in the cell's coordinates.
    pub fn flatten(&self, name: &str) -> Result<Vec<Shape>> {
        let mut out = Vec::new();
        self.flatten_into(name, Orient::R0, Point::new(0, 0), 0, &mut out)?;
        Ok(out)
    }

    fn flatten_into(&self, name: &str, orient: Orient, origin: Point, depth: usize, out: &mut Vec<Shape>) -> Result<()> {
        if depth > 32 {
            fail!("cell '{}' is nested more than 32 deep", name);
        }
        let cell = self.get(name)?;
        for shape in &cell.shapes {
            let rect = orient.apply_rect(&shape.rect).translate(origin.x, origin.y);
            out.push(Shape { layer: shape.layer, rect });
        }
        for instance in &cell.instances {
            let inner = compose(orient, instance.orient);
            let offset = orient.apply(instance.origin);
            self.flatten_into(&instance.cell, inner, Point::new(origin.x + offset.x, origin.y + offset.y), depth + 1, out)?;
        }
        Ok(())
    }
}

/// The orientation of an inner placement seen from the outer one.
fn compose(outer: Orient, inner: Orient) -> Orient {
    let flips = |orient: Orient| match orient {
        Orient::R0 => (false, false),
        Orient::MX => (false, true),
        Orient::MY => (true, false),
        Orient::R180 => (true, true),
    };
    let (ox, oy) = flips(outer);
    let (ix, iy) = flips(inner);
    match (ox ^ ix, oy ^ iy) {
        (false, false) => Orient::R0,
        (false, true) => Orient::MX,
        (true, false) => Orient::MY,
        (true, true) => Orient::R180,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners_in_either_order() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect::new(0, 5, 10, 20));
        assert_eq!(Rect::new(0, 20, 10, 5), Rect { x0: 0, y0: 5, x1: 10, y1: 20 });
    }

    #[test]
    fn union_and_intersection() {
        let a = Rect::new(0, 0, 100, 50);
        let b = Rect::new(50, 25, 200, 75);
        assert_eq!(a.union(&b), Rect::new(0, 0, 200, 75));
        assert_eq!(b.union(&a), Rect::new(0, 0, 200, 75));
        assert_eq!(a.intersection(&b), Some(Rect::new(50, 25, 100, 50)));
        assert_eq!(a.intersection(&Rect::new(100, 0, 150, 50)), None);
    }

    #[test]
    fn extent_takes_the_outermost_shape_in_either_order() {
        let mut cell = Cell::new("t", Rect::new(0, 0, 460, 2720));
        cell.add(Layer::Li1, Rect::new(0, 0, 100, 100));
        cell.add(Layer::Li1, Rect::new(-50, 10, 300, 2000));
        assert_eq!(cell.extent(), Some(Rect::new(-50, 0, 300, 2000)));
        cell.shapes.reverse();
        assert_eq!(cell.extent(), Some(Rect::new(-50, 0, 300, 2000)));
    }

    #[test]
    fn flip_about_x_keeps_a_row_on_its_rail() {
        let rect = Rect::new(0, 0, 460, 2720);
        let flipped = Orient::MX.apply_rect(&rect).translate(0, 2720);
        assert_eq!(flipped, rect);
    }

    #[test]
    fn flatten_composes_nested_flips() {
        let mut library = Library::default();
        let mut leaf = Cell::new("leaf", Rect::new(0, 0, 100, 100));
        leaf.add(Layer::Met1, Rect::new(10, 20, 30, 40));
        library.insert(leaf);
        let mut middle = Cell::new("middle", Rect::new(0, 0, 100, 100));
        middle.instances.push(Instance { name: "a".into(), cell: "leaf".into(), origin: Point::new(0, 100), orient: Orient::MX });
        library.insert(middle);
        let mut top = Cell::new("top", Rect::new(0, 0, 100, 100));
        top.instances.push(Instance { name: "b".into(), cell: "middle".into(), origin: Point::new(100, 0), orient: Orient::MY });
        library.insert(top);
        let shapes = library.flatten("top").unwrap();
        assert_eq!(shapes, vec![Shape { layer: Layer::Met1, rect: Rect::new(70, 60, 90, 80) }]);
    }

    #[test]
    fn unknown_cell_and_layer_fail() {
        let library = Library::default();
        assert!(library.flatten("nocell").is_err());
        assert!(Layer::from_name("metal9.drawing").is_err());
        assert!(Layer::from_gds(1, 1).is_err());
    }

    #[test]
    fn pin_needs_a_routing_layer() {
        let mut cell = Cell::new("t", Rect::new(0, 0, 460, 2720));
        assert!(cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Poly, Rect::new(0, 0, 170, 170)).is_err());
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(0, 0, 170, 170)).unwrap();
        assert_eq!(cell.shapes_on(Layer::Li1Pin).count(), 1);
        assert_eq!(cell.labels[0].at, Point::new(85, 85));
    }

    #[test]
    fn off_grid_shape_is_refused() {
        let mut cell = Cell::new("t", Rect::new(0, 0, 460, 2720));
        cell.add(Layer::Li1, Rect::new(0, 0, 172, 170));
        assert!(cell.check_grid().is_err());
    }
}
