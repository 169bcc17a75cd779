// ------------------------------------------------------------------
// antenna.rs    Pin nets and their antenna areas
// ------------------------------------------------------------------

use super::region::{subtract, touches, union_area};
use super::{Cell, Layer, PinUse, Rect};
use crate::{fail, Result};

/// Antenna areas of one pin in square nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Antenna {
    /// Poly over diffusion of the gates that the pin's net drives
    pub gate_area: i128,
    /// Source and drain diffusion on the pin's net, the diffusion under poly left out
    pub diff_area: i128,
}

// Conductors and the cuts that join them
const CONDUCTORS: [Layer; 8] =
    [Layer::Diff, Layer::Poly, Layer::Licon, Layer::Li1, Layer::Mcon, Layer::Met1, Layer::Via, Layer::Met2];

const JOINS: [(Layer, Layer); 7] = [
    (Layer::Licon, Layer::Diff),
    (Layer::Licon, Layer::Poly),
    (Layer::Licon, Layer::Li1),
    (Layer::Mcon, Layer::Li1),
    (Layer::Mcon, Layer::Met1),
    (Layer::Via, Layer::Met1),
    (Layer::Via, Layer::Met2),
];

fn root(parent: &mut [usize], mut index: usize) -> usize {
    while parent[index] != index {
        parent[index] = parent[parent[index]];
        index = parent[index];
    }
    index
}

fn joined(a: &(Layer, Rect), b: &(Layer, Rect)) -> bool {
    if a.0 == b.0 {
        return touches(&a.1, &b.1);
    }
    let cut = JOINS.iter().any(|&(one, other)| (one, other) == (a.0, b.0) || (other, one) == (a.0, b.0));
    cut && a.1.intersection(&b.1).is_some()
}

/// Conducting pieces of the cell and the net of each. Diffusion is split by the poly over it,
/// so that the two sides of a gate are apart.
fn nets(cell: &Cell) -> (Vec<(Layer, Rect)>, Vec<usize>) {
    let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
    let mut pieces = Vec::new();
    for shape in cell.shapes.iter().filter(|shape| CONDUCTORS.contains(&shape.layer)) {
        if shape.layer == Layer::Diff {
            pieces.extend(subtract(&shape.rect, &poly).into_iter().map(|rect| (Layer::Diff, rect)));
        } else {
            pieces.push((shape.layer, shape.rect));
        }
    }

    let mut parent: Vec<usize> = (0..pieces.len()).collect();
    for a in 0..pieces.len() {
        for b in a + 1..pieces.len() {
            if joined(&pieces[a], &pieces[b]) {
                let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                parent[ra.max(rb)] = ra.min(rb);
            }
        }
    }
    let nets = (0..pieces.len()).map(|index| root(&mut parent, index)).collect();
    (pieces, nets)
}

/// Antenna areas of every signal and clock pin, in the order of the cell's pins.
pub fn pin_antennas(cell: &Cell) -> Result<Vec<(String, Antenna)>> {
    if !cell.instances.is_empty() {
        fail!("cell {}: antenna areas come from a cell's own shapes, and it places instances", cell.name);
    }
    let (pieces, nets) = nets(cell);
    let diffusion: Vec<Rect> = cell.shapes_on(Layer::Diff).copied().collect();

    let mut antennas = Vec::new();
    for pin in cell.pins.iter().filter(|pin| matches!(pin.usage, PinUse::Signal | PinUse::Clock)) {
        // The pin's net
        let mut net = None;
        for shape in &pin.shapes {
            let found: Vec<usize> = (0..pieces.len())
                .filter(|&index| pieces[index].0 == shape.layer && pieces[index].1.intersection(&shape.rect).is_some())
                .map(|index| nets[index])
                .collect();
            if found.is_empty() {
                fail!("cell {}: pin {} has a {} shape {:?} over no conductor", cell.name, pin.name, shape.layer.name(), shape.rect);
            }
            for found_net in found {
                match net {
                    None => net = Some(found_net),
                    Some(other) if other != found_net => fail!("cell {}: pin {} spans two nets", cell.name, pin.name),
                    Some(_) => {}
                }
            }
        }
        let net = match net {
            Some(net) => net,
            None => fail!("cell {}: pin {} has no shape", cell.name, pin.name),
        };

        // Gates and diffusion of the net
        let on_net = |layer: Layer| -> Vec<Rect> {
            (0..pieces.len()).filter(|&index| nets[index] == net && pieces[index].0 == layer).map(|index| pieces[index].1).collect()
        };
        let gates: Vec<Rect> =
            on_net(Layer::Poly).iter().flat_map(|poly| diffusion.iter().filter_map(|diff| diff.intersection(poly))).collect();
        let drains = on_net(Layer::Diff);
        antennas.push((pin.name.clone(), Antenna { gate_area: union_area(&gates), diff_area: union_area(&drains) }));
    }
    Ok(antennas)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Direction, Instance, Orient, Point};

    /// An inverter: one gate column over an n and a p strip, A contacted in the middle, Y
    /// joined to the right side of both strips by li1.
    fn inverter() -> Cell {
        let mut cell = Cell::new("inv", Rect::new(0, 0, 920, 2720));
        cell.add(Layer::Diff, Rect::new(135, 235, 785, 655));
        cell.add(Layer::Diff, Rect::new(135, 1485, 785, 2485));
        cell.add(Layer::Poly, Rect::new(385, 105, 535, 2615));
        cell.add(Layer::Poly, Rect::new(335, 995, 585, 1325));
        cell.add(Layer::Licon, Rect::new(375, 1075, 545, 1245));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(295, 1075, 545, 1245)).unwrap();
        for y in [360, 1900] {
            cell.add(Layer::Licon, Rect::new(615, y, 785, y + 170));
        }
        cell.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Li1, Rect::new(615, 280, 785, 2440)).unwrap();
        cell.add_pin("VGND", Direction::Inout, PinUse::Ground, Layer::Met1, Rect::new(0, -240, 920, 240)).unwrap();
        cell
    }

    fn antenna_of(cell: &Cell, pin: &str) -> Antenna {
        let antennas = pin_antennas(cell).unwrap();
        antennas.iter().find(|entry| entry.0 == pin).unwrap_or_else(|| panic!("no pin {}", pin)).1
    }

    #[test]
    fn inverter_areas_by_hand() {
        let cell = inverter();
        // Gate: 0.15 um long over 0.42 and 1.0 um of diffusion
        assert_eq!(antenna_of(&cell, "A"), Antenna { gate_area: 150 * (420 + 1000), diff_area: 0 });
        // Drains: 0.25 um from the gate to the diffusion end, 0.42 and 1.0 um wide
        assert_eq!(antenna_of(&cell, "Y"), Antenna { gate_area: 0, diff_area: 250 * (420 + 1000) });
        assert_eq!(pin_antennas(&cell).unwrap().len(), 2);
    }

    #[test]
    fn poly_drawn_twice_counts_once() {
        let mut cell = inverter();
        cell.add(Layer::Poly, Rect::new(385, 105, 535, 2615));
        cell.add(Layer::Poly, Rect::new(385, 300, 535, 500));
        assert_eq!(antenna_of(&cell, "A").gate_area, 150 * 1420);
    }

    #[test]
    fn gate_reached_through_met1() {
        // The A contact moves off the pin, which reaches it over li1, mcon and met1
        let mut cell = inverter();
        cell.pins.retain(|pin| pin.name != "A");
        cell.shapes.retain(|shape| shape.rect != Rect::new(295, 1075, 545, 1245));
        cell.add(Layer::Li1, Rect::new(375, 1075, 545, 1245));
        cell.add(Layer::Mcon, Rect::new(375, 1075, 545, 1245));
        cell.add(Layer::Met1, Rect::new(100, 1045, 575, 1275));
        cell.add(Layer::Mcon, Rect::new(130, 1075, 300, 1245));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(100, 1075, 300, 1245)).unwrap();
        assert_eq!(antenna_of(&cell, "A").gate_area, 150 * 1420);

        // Without the met1 strap the pin drives nothing
        cell.shapes.retain(|shape| shape.layer != Layer::Met1 || shape.rect.y0 != 1045);
        assert_eq!(antenna_of(&cell, "A").gate_area, 0);
    }

    #[test]
    fn pin_over_nothing_fails() {
        let mut cell = inverter();
        cell.pins[0].shapes[0].rect = Rect::new(0, 2000, 100, 2100);
        let error = pin_antennas(&cell).unwrap_err();
        assert!(error.0.contains("pin A has a li1.drawing shape"), "{}", error);
    }

    #[test]
    fn pin_over_two_nets_fails() {
        let mut cell = inverter();
        let y_shape = cell.pin("Y").unwrap().shapes[0].clone();
        cell.pins[0].shapes.push(y_shape);
        assert!(pin_antennas(&cell).unwrap_err().0.contains("pin A spans two nets"));
    }

    #[test]
    fn pin_without_shape_and_placed_instances_fail() {
        let mut cell = inverter();
        cell.pins[0].shapes.clear();
        assert!(pin_antennas(&cell).unwrap_err().0.contains("pin A has no shape"));

        let mut cell = inverter();
        cell.instances.push(Instance { name: "a".into(), cell: "inv".into(), origin: Point::new(0, 0), orient: Orient::R0 });
        assert!(pin_antennas(&cell).is_err());
    }
}
