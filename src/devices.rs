// ------------------------------------------------------------------
// devices.rs    MOS stacks with diffusion, gates and contacts
// ------------------------------------------------------------------

use crate::geometry::{Cell, Coord, Layer, Rect};
use crate::rules::*;
use crate::{fail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    /// nfet_01v8 family, pull-down side of the row
    N,
    /// pfet_01v8_hvt, pull-up side of the row
    P,
}

impl Polarity {
    /// The kit's model name for a finger of this width under areaid.standardc.
    pub fn model(self, width: Coord) -> &'static str {
        match self {
            Polarity::N if width < NFET_SPECIAL_BELOW => "sky130_fd_pr__special_nfet_01v8",
            Polarity::N => "sky130_fd_pr__nfet_01v8",
            Polarity::P => "sky130_fd_pr__pfet_01v8_hvt",
        }
    }
}

/// A row of gate fingers on one diffusion strip, with a contact column at each end
/// and between every two gates.
#[derive(Clone, Debug)]
pub struct Stack {
    pub polarity: Polarity,
    /// Left edge of each gate
    pub gates: Vec<Coord>,
    /// Bottom and top of the diffusion
    pub y0: Coord,
    pub y1: Coord,
}

impl Stack {
    pub fn new(polarity: Polarity, gates: &[Coord], y0: Coord, y1: Coord) -> Result<Stack> {
        if gates.is_empty() {
            fail!("a stack needs at least one gate");
        }
        let width = y1 - y0;
        let least = match polarity {
            Polarity::N => NFET_MIN_WIDTH,
            Polarity::P => PFET_MIN_WIDTH,
        };
        if width < least {
            fail!("{:?} finger of {} nm is below the template's {} nm", polarity, width, least);
        }
        for pair in gates.windows(2) {
            let room = pair[1] - pair[0] - GATE_LENGTH;
            if room < LICON + 2 * LICON_GATE_SPACING {
                fail!("gates at {} and {} nm leave no room for a contact", pair[0], pair[1]);
            }
        }
        Ok(Stack { polarity, gates: gates.to_vec(), y0, y1 })
    }

    pub fn width(&self) -> Coord {
        self.y1 - self.y0
    }

    /// The licon x range of each contact column, left end first.
    pub fn columns(&self) -> Vec<(Coord, Coord)> {
        let mut columns = Vec::new();
        let first = self.gates[0] - LICON_GATE_SPACING;
        columns.push((first - LICON, first));
        for pair in self.gates.windows(2) {
            let centre = (pair[0] + GATE_LENGTH + pair[1]) / 2;
            let left = centre - LICON / 2;
            columns.push((left - left.rem_euclid(GRID_STEP), left - left.rem_euclid(GRID_STEP) + LICON));
        }
        let last = self.gates[self.gates.len() - 1] + GATE_LENGTH + LICON_GATE_SPACING;
        columns.push((last, last + LICON));
        columns
    }

    /// Diffusion rectangle, with the end enclosure of the outer contacts.
    pub fn diffusion(&self) -> Rect {
        let columns = self.columns();
        Rect::new(
            columns[0].0 - DIFF_LICON_ENCLOSURE,
            self.y0,
            columns[columns.len() - 1].1 + DIFF_LICON_ENCLOSURE,
            self.y1,
        )
    }

    /// Licon y ranges that fit the diffusion, counted from the rail side.
    pub fn rows(&self) -> Vec<(Coord, Coord)> {
        let mut rows = Vec::new();
        match self.polarity {
            Polarity::N => {
                let mut bottom = self.y0 + DIFF_LICON_ENCLOSURE_ONE;
                while bottom + LICON + DIFF_LICON_ENCLOSURE_ONE <= self.y1 {
                    rows.push((bottom, bottom + LICON));
                    bottom += LICON_PITCH;
                }
            }
            Polarity::P => {
                let mut top = self.y1 - DIFF_LICON_ENCLOSURE_ONE;
                while top - LICON - DIFF_LICON_ENCLOSURE_ONE >= self.y0 {
                    rows.push((top - LICON, top));
                    top -= LICON_PITCH;
                }
            }
        }
        rows
    }

    /// Gate poly over the diffusion with its end caps.
    pub fn gate(&self, index: usize) -> Rect {
        let x = self.gates[index];
        Rect::new(x, self.y0 - POLY_ENDCAP, x + GATE_LENGTH, self.y1 + POLY_ENDCAP)
    }

    /// Draws diffusion, gates and the chosen contacts: `contacts[column]` lists the row
    /// indices (from the rail side) to contact in that column.
    pub fn draw(&self, cell: &mut Cell, contacts: &[Vec<usize>]) -> Result<()> {
        let columns = self.columns();
        let rows = self.rows();
        if contacts.len() != columns.len() {
            fail!("{}: {} contact lists for {} columns", cell.name, contacts.len(), columns.len());
        }
        cell.add(Layer::Diff, self.diffusion());
        for index in 0..self.gates.len() {
            cell.add(Layer::Poly, self.gate(index));
        }
        for (column, chosen) in contacts.iter().enumerate() {
            for &row in chosen {
                let (y0, y1) = match rows.get(row) {
                    Some(range) => *range,
                    None => fail!("{}: row {} does not fit a {} nm finger", cell.name, row, self.width()),
                };
                cell.add(Layer::Licon, Rect::new(columns[column].0, y0, columns[column].1, y1));
            }
        }
        Ok(())
    }
}

// Contact columns between gates are kept on Magic's grid.
const GRID_STEP: Coord = crate::geometry::GRID;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn narrow_nfet_is_the_special_model() {
        assert_eq!(Polarity::N.model(360), "sky130_fd_pr__special_nfet_01v8");
        assert_eq!(Polarity::N.model(419), "sky130_fd_pr__special_nfet_01v8");
        assert_eq!(Polarity::N.model(420), "sky130_fd_pr__nfet_01v8");
        assert_eq!(Polarity::P.model(420), "sky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn widths_below_the_template_fail() {
        assert!(Stack::new(Polarity::N, &[400], 235, 235 + 355).is_err());
        assert!(Stack::new(Polarity::N, &[400], 235, 235 + 360).is_ok());
        assert!(Stack::new(Polarity::P, &[400], 1485, 1485 + 415).is_err());
        assert!(Stack::new(Polarity::P, &[400], 1485, 1485 + 420).is_ok());
    }

    #[test]
    fn gates_too_close_for_a_contact_fail() {
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 279], 235, 655).is_err());
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 280], 235, 655).is_ok());
    }

    #[test]
    fn columns_keep_the_gate_spacing() {
        let stack = Stack::new(Polarity::N, &[400, 855, 1285], 235, 655).unwrap();
        let columns = stack.columns();
        assert_eq!(columns.len(), 4);
        assert_eq!(columns[0], (175, 345));
        for (index, gate) in stack.gates.iter().enumerate() {
            assert!(columns[index].1 + LICON_GATE_SPACING <= *gate);
            assert!(columns[index + 1].0 >= gate + GATE_LENGTH + LICON_GATE_SPACING);
        }
        assert_eq!(stack.diffusion().x0, 135);
    }

    #[test]
    fn rows_fill_from_the_rail_side() {
        let n = Stack::new(Polarity::N, &[400], 235, 655).unwrap();
        assert_eq!(n.rows(), vec![(295, 465)]);
        let p = Stack::new(Polarity::P, &[400], 1485, 2485).unwrap();
        assert_eq!(p.rows(), vec![(2255, 2425), (1915, 2085), (1575, 1745)]);
    }
}
