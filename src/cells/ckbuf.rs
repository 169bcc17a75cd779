// ------------------------------------------------------------------
// ckbuf.rs    Balanced two-stage clock buffer
// ------------------------------------------------------------------

use super::{row_cell, NDIFF_Y0, PDIFF_Y1};
use crate::devices::{Polarity, Stack};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect};
use crate::rules::*;
use crate::{fail, Result};

/// Finger widths of the two stages. Both stages share one diffusion strip on each side,
/// which steps between the input gate and the first output finger.
#[derive(Clone, Copy, Debug)]
pub struct Sizes {
    pub input_nfet: Coord,
    pub input_pfet: Coord,
    pub output_nfet: Coord,
    pub output_pfet: Coord,
}

/// Widths chosen with the schematic sizing bench (benches/ckbuf_sizing).
pub const CKBUF_4: Sizes = Sizes { input_nfet: 420, input_pfet: 1000, output_nfet: 390, output_pfet: 700 };

pub fn ckbuf_4() -> Result<Cell> {
    ckbuf("adslice_ckbuf_4", CKBUF_4)
}

// Gate positions: the input gate, then four output fingers at the contacted pitch.
// The gap after the input gate leaves room for the step in both diffusion strips.
const GATES: [Coord; 5] = [400, 880, 1310, 1740, 2170];

pub fn ckbuf(name: &str, sizes: Sizes) -> Result<Cell> {
    let mut cell = row_cell(name, 6)?;
    let nwidths = [sizes.input_nfet, sizes.output_nfet, sizes.output_nfet, sizes.output_nfet, sizes.output_nfet];
    let pwidths = [sizes.input_pfet, sizes.output_pfet, sizes.output_pfet, sizes.output_pfet, sizes.output_pfet];
    let n = Stack::new(Polarity::N, &GATES, &nwidths, NDIFF_Y0)?;
    let p = Stack::new(Polarity::P, &GATES, &pwidths, PDIFF_Y1)?;
    if sizes.input_nfet.max(sizes.output_nfet) > 650 {
        fail!("{}: an nfet wider than 650 nm leaves the nsdm enclosure", name);
    }
    let prows: Vec<usize> = (0..6).map(|column| p.rows(column).len()).collect();
    if prows.iter().any(|&count| count < 2) {
        fail!("{}: a pfet column holds fewer than two contacts", name);
    }
    let all = |column: usize| (0..prows[column]).collect::<Vec<_>>();

    // Diffusion, gates and contacts
    // Column nets: 0 ab, 1 supply, 2 X, 3 supply, 4 X, 5 supply
    n.draw(&mut cell, &vec![vec![0]; 6])?;
    p.draw(&mut cell, &[all(0), vec![0, 1], vec![0, 1], vec![0], all(4), all(5)])?;
    for gate in GATES {
        cell.add(Layer::Poly, Rect::new(gate, measured("poly_rail"), gate + GATE_LENGTH, ROW_HEIGHT - measured("poly_rail")));
    }

    // Input contact on the first gate
    let input_contact = Rect::new(425, 1075, 425 + LICON, 1075 + LICON);
    cell.add(Layer::Poly, input_contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE));
    cell.add(Layer::Licon, input_contact);

    // Output stage gates joined by one poly bar, contacted once
    let bar = Rect::new(GATES[1], 1025, GATES[4] + GATE_LENGTH, 1295);
    let columns = n.columns();
    let inner_contact = Rect::new(columns[2].0, 1075, columns[2].1, 1075 + LICON);
    cell.add(Layer::Poly, bar);
    cell.add(Layer::Licon, inner_contact);

    // Row extents of the contacts
    let ntop = n.rows(0)[0].1;
    let nbottom = n.rows(0)[0].0;
    let prow = p.rows(2);
    let ptop = prow[0].1;
    let plowest = p.rows(5)[prows[5] - 1].0;
    let column = |index: usize| columns[index];
    let reach = LI1_LICON_ENCLOSURE_ONE;

    // Supply columns
    for index in [1, 3, 5] {
        let (x0, x1) = column(index);
        cell.add(Layer::Li1, Rect::new(x0, 0, x1, ntop + reach));
    }
    cell.add(Layer::Li1, Rect::new(column(1).0, prow[1].0 - reach, column(1).1, ROW_HEIGHT));
    cell.add(Layer::Li1, Rect::new(column(3).0, prow[0].0 - reach, column(3).1, ROW_HEIGHT));
    cell.add(Layer::Li1, Rect::new(column(5).0, plowest - reach, column(5).1, ROW_HEIGHT));

    // Output net
    let strap_low = Rect::new(column(2).0 - reach, ntop + 250, column(4).1 + reach, ntop + 420);
    let strap_high = Rect::new(column(2).0 - reach, prow[1].0 - reach, column(4).1 + reach, prow[1].0 - reach + LI1_WIDTH);
    let output = Rect::new(column(4).0 - reach, nbottom, column(4).1 + reach, ptop);
    cell.add_pin("X", Direction::Output, PinUse::Signal, Layer::Li1, output)?;
    cell.add_net_shape("X", Layer::Li1, Rect::new(column(2).0 - reach, nbottom, column(2).1 + reach, strap_low.y1))?;
    cell.add_net_shape("X", Layer::Li1, Rect::new(column(2).0 - reach, strap_high.y0, column(2).1 + reach, ptop))?;
    cell.add_net_shape("X", Layer::Li1, strap_low)?;
    cell.add_net_shape("X", Layer::Li1, strap_high)?;

    // Input pin around its poly contact
    cell.add_pin("A", Direction::Input, PinUse::Clock, Layer::Li1, Rect::new(425, 995, 775, 1325))?;

    // Inner node: first column, up over the input pin and down to the bar contact
    let upper = Rect::new(85, 1495, 1140, 1665);
    let inner = [
        Rect::new(column(0).0 - reach, nbottom, column(0).1 + reach, ntop),
        Rect::new(85, nbottom, 85 + LI1_WIDTH, upper.y1),
        upper,
        Rect::new(column(0).0 - reach, upper.y0, column(0).1 + reach, p.rows(0)[0].1),
        Rect::new(970, 1075, 1140, upper.y1),
        Rect::new(970, 1075, inner_contact.x1 + reach, inner_contact.y1),
    ];
    for rect in inner {
        cell.add(Layer::Li1, rect);
    }
    Ok(cell)
}
