// ------------------------------------------------------------------
// devices.rs    MOS stacks with diffusion, gates and contacts
// ------------------------------------------------------------------

use crate::geometry::{Cell, Coord, Layer, Rect, GRID};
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

fn snap(value: Coord) -> Coord {
    value - value.rem_euclid(GRID)
}

/// A row of gate fingers on one diffusion strip, with a contact column at each end and
/// between every two gates. The diffusion sits on its rail side (bottom for N, top for P)
/// and each gate may have its own width, in which case the strip steps between gates.
#[derive(Clone, Debug)]
pub struct Stack {
    pub polarity: Polarity,
    /// Left edge of each gate
    pub gates: Vec<Coord>,
    /// Finger width of each gate
    pub widths: Vec<Coord>,
    /// Bottom of an N strip, top of a P strip
    pub rail_edge: Coord,
}

impl Stack {
    pub fn new(polarity: Polarity, gates: &[Coord], widths: &[Coord], rail_edge: Coord) -> Result<Stack> {
        if gates.is_empty() || gates.len() != widths.len() {
            fail!("a stack needs one width for each of at least one gate");
        }
        let least = match polarity {
            Polarity::N => NFET_MIN_WIDTH,
            Polarity::P => PFET_MIN_WIDTH,
        };
        for &width in widths {
            if width < least {
                fail!("{:?} finger of {} nm is below the template's {} nm", polarity, width, least);
            }
        }
        let stack = Stack { polarity, gates: gates.to_vec(), widths: widths.to_vec(), rail_edge };
        for index in 1..gates.len() {
            let room = gates[index] - gates[index - 1] - GATE_LENGTH;
            if room < POLY_SPACING {
                fail!("gates at {} and {} nm are closer than the poly spacing", gates[index - 1], gates[index]);
            }
            stack.step(index)?;
        }
        Ok(stack)
    }

    /// The x at which the strip changes from the width of gate index - 1 to that of gate index.
    /// The wider part must reach its own gate by the end extension and keep clear of the other gate.
    fn step(&self, index: usize) -> Result<Coord> {
        let left = self.gates[index - 1] + GATE_LENGTH;
        let right = self.gates[index];
        let (wa, wb) = (self.widths[index - 1], self.widths[index]);
        let x = if wa == wb {
            snap((left + right) / 2)
        } else if wa < wb {
            let x = left + POLY_DIFF_SPACING;
            if right - x < DIFF_POLY_EXTENSION {
                fail!("gates at {} and {} nm are too close for a step in the diffusion", self.gates[index - 1], right);
            }
            x
        } else {
            let x = right - POLY_DIFF_SPACING;
            if x - left < DIFF_POLY_EXTENSION {
                fail!("gates at {} and {} nm are too close for a step in the diffusion", self.gates[index - 1], right);
            }
            x
        };
        Ok(x)
    }

    /// Vertical extent of the strip under a gate of the given width.
    fn span(&self, width: Coord) -> (Coord, Coord) {
        match self.polarity {
            Polarity::N => (self.rail_edge, self.rail_edge + width),
            Polarity::P => (self.rail_edge - width, self.rail_edge),
        }
    }

    /// The licon x range of each contact column, left end first.
    pub fn columns(&self) -> Vec<(Coord, Coord)> {
        let mut columns = Vec::new();
        let first = self.gates[0] - LICON_GATE_SPACING;
        columns.push((first - LICON, first));
        for pair in self.gates.windows(2) {
            let left = snap((pair[0] + GATE_LENGTH + pair[1]) / 2 - LICON / 2);
            columns.push((left, left + LICON));
        }
        let last = self.gates[self.gates.len() - 1] + GATE_LENGTH + LICON_GATE_SPACING;
        columns.push((last, last + LICON));
        columns
    }

    /// Diffusion rectangles, one for each gate, with the end enclosure of the outer contacts.
    pub fn diffusion(&self) -> Vec<Rect> {
        let columns = self.columns();
        let count = self.gates.len();
        let mut edges = vec![columns[0].0 - DIFF_LICON_ENCLOSURE];
        for index in 1..count {
            edges.push(self.step(index).unwrap());
        }
        edges.push(columns[count].1 + DIFF_LICON_ENCLOSURE);
        (0..count)
            .map(|index| {
                let (y0, y1) = self.span(self.widths[index]);
                Rect::new(edges[index], y0, edges[index + 1], y1)
            })
            .collect()
    }

    /// Licon y ranges that fit a contact column, counted from the rail side.
    pub fn rows(&self, column: usize) -> Vec<(Coord, Coord)> {
        let left = if column > 0 { self.widths[column - 1] } else { Coord::MAX };
        let right = self.widths.get(column).copied().unwrap_or(Coord::MAX);
        let (y0, y1) = self.span(left.min(right));
        let mut rows = Vec::new();
        match self.polarity {
            Polarity::N => {
                let mut bottom = y0 + DIFF_LICON_ENCLOSURE_ONE;
                while bottom + LICON + DIFF_LICON_ENCLOSURE_ONE <= y1 {
                    rows.push((bottom, bottom + LICON));
                    bottom += LICON_PITCH;
                }
            }
            Polarity::P => {
                let mut top = y1 - DIFF_LICON_ENCLOSURE_ONE;
                while top - LICON - DIFF_LICON_ENCLOSURE_ONE >= y0 {
                    rows.push((top - LICON, top));
                    top -= LICON_PITCH;
                }
            }
        }
        rows
    }

    /// Gate poly over its diffusion with the end caps.
    pub fn gate(&self, index: usize) -> Rect {
        let x = self.gates[index];
        let (y0, y1) = self.span(self.widths[index]);
        Rect::new(x, y0 - POLY_ENDCAP, x + GATE_LENGTH, y1 + POLY_ENDCAP)
    }

    /// Draws diffusion, gates and the chosen contacts: `contacts[column]` lists the row
    /// indices (from the rail side) to contact in that column.
    pub fn draw(&self, cell: &mut Cell, contacts: &[Vec<usize>]) -> Result<()> {
        let columns = self.columns();
        if contacts.len() != columns.len() {
            fail!("{}: {} contact lists for {} columns", cell.name, contacts.len(), columns.len());
        }
        for rect in self.diffusion() {
            cell.add(Layer::Diff, rect);
        }
        for index in 0..self.gates.len() {
            cell.add(Layer::Poly, self.gate(index));
        }
        for (column, chosen) in contacts.iter().enumerate() {
            if column > 0 && column < self.gates.len() && !chosen.is_empty() {
                let room = self.gates[column] - self.gates[column - 1] - GATE_LENGTH;
                if room < LICON + 2 * LICON_GATE_SPACING {
                    fail!("{}: gates at {} and {} nm leave no room for a contact", cell.name, self.gates[column - 1], self.gates[column]);
                }
            }
            let rows = self.rows(column);
            for &row in chosen {
                let (y0, y1) = match rows.get(row) {
                    Some(range) => *range,
                    None => fail!("{}: contact row {} does not fit column {}", cell.name, row, column),
                };
                cell.add(Layer::Licon, Rect::new(columns[column].0, y0, columns[column].1, y1));
            }
        }
        Ok(())
    }
}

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
        assert!(Stack::new(Polarity::N, &[400], &[355], 235).is_err());
        assert!(Stack::new(Polarity::N, &[400], &[360], 235).is_ok());
        assert!(Stack::new(Polarity::P, &[400], &[415], 2485).is_err());
        assert!(Stack::new(Polarity::P, &[400], &[420], 2485).is_ok());
    }

    #[test]
    fn gates_too_close_for_a_contact_fail() {
        let mut cell = Cell::new("t", Rect::new(0, 0, 1840, 2720));
        let tight = Stack::new(Polarity::N, &[400, 400 + 150 + 279], &[420, 420], 235).unwrap();
        assert!(tight.draw(&mut cell, &[vec![0], vec![0], vec![0]]).is_err());
        assert!(tight.draw(&mut cell, &[vec![0], vec![], vec![0]]).is_ok());
        let room = Stack::new(Polarity::N, &[400, 400 + 150 + 280], &[420, 420], 235).unwrap();
        assert!(room.draw(&mut cell, &[vec![0], vec![0], vec![0]]).is_ok());
    }

    #[test]
    fn series_gates_need_only_the_poly_spacing() {
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 209], &[420, 420], 235).is_err());
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 210], &[420, 420], 235).is_ok());
    }

    #[test]
    fn a_step_needs_room_in_either_direction() {
        // 75 nm of poly clearance plus 250 nm of extension
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 324], &[420, 600], 235).is_err());
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 325], &[420, 600], 235).is_ok());
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 324], &[600, 420], 235).is_err());
        assert!(Stack::new(Polarity::N, &[400, 400 + 150 + 325], &[600, 420], 235).is_ok());
    }

    #[test]
    fn step_keeps_the_wider_part_near_its_own_gate() {
        let up = Stack::new(Polarity::N, &[400, 880], &[460, 600], 235).unwrap();
        let rects = up.diffusion();
        assert_eq!(rects[0].x1, 625);
        assert_eq!(rects[1].height(), 600);
        let down = Stack::new(Polarity::P, &[400, 880], &[1000, 700], 2485).unwrap();
        let rects = down.diffusion();
        assert_eq!(rects[0].x1, 805);
        assert_eq!((rects[0].y0, rects[1].y0), (1485, 1785));
    }

    #[test]
    fn columns_keep_the_gate_spacing() {
        let stack = Stack::new(Polarity::N, &[400, 855, 1285], &[420, 420, 420], 235).unwrap();
        let columns = stack.columns();
        assert_eq!(columns.len(), 4);
        assert_eq!(columns[0], (175, 345));
        for (index, gate) in stack.gates.iter().enumerate() {
            assert!(columns[index].1 + LICON_GATE_SPACING <= *gate);
            assert!(columns[index + 1].0 >= gate + GATE_LENGTH + LICON_GATE_SPACING);
        }
        assert_eq!(stack.diffusion()[0].x0, 135);
    }

    #[test]
    fn rows_fill_from_the_rail_side_within_the_narrower_finger() {
        let n = Stack::new(Polarity::N, &[400], &[420], 235).unwrap();
        assert_eq!(n.rows(0), vec![(295, 465)]);
        let p = Stack::new(Polarity::P, &[400, 880], &[1000, 700], 2485).unwrap();
        assert_eq!(p.rows(0), vec![(2255, 2425), (1915, 2085), (1575, 1745)]);
        assert_eq!(p.rows(1), vec![(2255, 2425), (1915, 2085)]);
        assert_eq!(p.rows(2), vec![(2255, 2425), (1915, 2085)]);
    }
}
