// ------------------------------------------------------------------
// ckbuf.rs    Balanced two-stage clock buffer
// ------------------------------------------------------------------

use super::{row_cell, Kind, Record, NDIFF_Y0, NPC_Y0, PDIFF_Y1};
use crate::devices::{Polarity, Stack};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect};
use crate::rules::*;
use crate::{fail, Result};

/// Finger widths and counts of the two stages. The input stage has one pull-down finger,
/// under the last of its pull-up fingers. The output stage may have more pull-up fingers
/// than pull-down fingers, so the pull-down fingers sit on the first output gates and the
/// others are pull-up only.
#[derive(Clone, Copy, Debug)]
pub struct Sizes {
    pub input_nfet: Coord,
    pub input_pfet: Coord,
    pub input_pfets: usize,
    pub output_nfet: Coord,
    pub output_nfets: usize,
    pub output_pfet: Coord,
    pub output_pfets: usize,
}

/// Widths chosen with the load sweep of the sizing bench (benches/ckbuf_sizing) and centred
/// on the extracted layout.
pub const CKBUF_4: Sizes = Sizes {
    input_nfet:   490,
    input_pfet:   420,
    input_pfets:  5,
    output_nfet:  650,
    output_nfets: 2,
    output_pfet:  735,
    output_pfets: 6,
};

pub fn ckbuf_4() -> Result<Cell> {
    ckbuf("adslice_ckbuf_4", CKBUF_4)
}

// ------------------------------------------------------------------
// Record
// ------------------------------------------------------------------

const TEXT: &str = "adslice_ckbuf_4 is a two-stage clock buffer whose rise and fall delays agree at every load of its tables at both sign-off corners. The input stage has one pull-down and five narrow pull-up fingers, and the output stage two wide pull-downs and six pull-up fingers, four of which have no pull-down beneath them. Narrow hvt pull-ups and wide nfet_01v8 pull-downs slow down by nearly the same factor from tt to ss, so the balance holds both at light loads, where the input stage sets the delay, and at heavy loads, where the output stage does.";

pub fn record() -> Record {
    Record {
        name:          "adslice_ckbuf_4",
        function:      "X = A",
        pins:          &[("A", Direction::Input), ("X", Direction::Output)],
        kind:          Kind::ClockBuffer,
        kit:           Some("sky130_fd_sc_hd__clkbuf_4"),
        text:          TEXT,
        reasons:       &[],
        // The first drawing, balanced at the middle load only
        earlier_sites: Some(6),
        generate:      ckbuf_4,
    }
}

// ------------------------------------------------------------------
// Placement
// ------------------------------------------------------------------

/// Left edge of the first gate, the contacted gate pitch, and the wider gap between the
/// two stages that holds the output gates' poly contact.
const FIRST_GATE: Coord = 400;
const PITCH: Coord = GATE_LENGTH + 2 * LICON_GATE_SPACING + LICON;
const STAGE_GAP: Coord = 395;

/// Poly contacts and the li1 straps in the npc band.
const CONTACT_Y0: Coord = NPC_Y0 + NPC_LICON_ENCLOSURE;
const BAR: (Coord, Coord) = (1025, 1295);
const STRAP: (Coord, Coord) = (CONTACT_Y0 - LI1_LICON_ENCLOSURE_ONE, CONTACT_Y0 + LICON + LI1_LICON_ENCLOSURE_ONE);

/// The output strap encloses no contact, so it starts higher and clears two contact rows
/// of the ground columns below it.
const OUTPUT_STRAP: (Coord, Coord) = (CONTACT_Y0, STRAP.1);

/// A second inner strap above the band, clear of the input pin.
const UPPER_STRAP: (Coord, Coord) = (STRAP.1 + LI1_SPACING, STRAP.1 + LI1_SPACING + LI1_WIDTH);

/// Gate positions: the input pull-up fingers with the pull-down under the last, then the
/// output fingers.
fn gates(sizes: &Sizes) -> (Vec<Coord>, Vec<Coord>) {
    let input: Vec<Coord> = (0..sizes.input_pfets as Coord).map(|index| FIRST_GATE + index * PITCH).collect();
    let first = input[input.len() - 1] + GATE_LENGTH + STAGE_GAP;
    let output = (0..sizes.output_pfets as Coord).map(|index| first + index * PITCH).collect();
    (input, output)
}

/// Sites that a set of sizes needs, from the last contact column and the kit's diffusion
/// keep-out at the side.
pub fn sites(sizes: &Sizes) -> Coord {
    let (_, output) = gates(sizes);
    let right = output[output.len() - 1] + GATE_LENGTH + LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE + measured("diff_edge");
    (right + SITE_WIDTH - 1) / SITE_WIDTH
}

pub fn ckbuf(name: &str, sizes: Sizes) -> Result<Cell> {
    if sizes.input_pfets == 0 {
        fail!("{}: the input stage needs a pull-up finger", name);
    }
    if sizes.output_nfets == 0 || sizes.output_nfets > sizes.output_pfets {
        fail!("{}: {} output pull-downs for {} pull-ups", name, sizes.output_nfets, sizes.output_pfets);
    }
    if sizes.input_nfet.max(sizes.output_nfet) > 650 {
        fail!("{}: an nfet wider than 650 nm leaves the nsdm enclosure", name);
    }
    let mut cell = row_cell(name, sites(&sizes))?;
    let (input, output) = gates(&sizes);
    let last_input = input[input.len() - 1];

    // Stacks: every gate on the p side, the last input gate and the first output gates on the n side
    let mut pgates = input.clone();
    pgates.extend(&output);
    let mut pwidths = vec![sizes.input_pfet; input.len()];
    pwidths.extend(vec![sizes.output_pfet; output.len()]);
    let mut ngates = vec![last_input];
    ngates.extend(&output[..sizes.output_nfets]);
    let mut nwidths = vec![sizes.input_nfet];
    nwidths.extend(vec![sizes.output_nfet; sizes.output_nfets]);
    let p = Stack::new(Polarity::P, &pgates, &pwidths, PDIFF_Y1)?;
    let n = Stack::new(Polarity::N, &ngates, &nwidths, NDIFF_Y0)?;
    let pcolumns = p.columns();
    let ncolumns = n.columns();

    // Column nets, left to right
    // p: (ab | in |) VPWR | in | ab | in | VPWR | out | X | out | VPWR ...
    // n:                ab | in | VGND | out | X | out | VGND ...
    let pnet = |column: usize| -> &str {
        if column < input.len() {
            if (input.len() - column) % 2 == 0 { "VPWR" } else { "ab" }
        } else if (column - input.len()) % 2 == 0 {
            "VPWR"
        } else {
            "X"
        }
    };
    let nnet = |column: usize| -> &str {
        match column {
            0 => "ab",
            _ if column % 2 == 1 => "VGND",
            _ => "X",
        }
    };
    for (column, range) in ncolumns.iter().enumerate() {
        let twin = pcolumns.iter().position(|other| other == range);
        if twin.map(pnet) != Some(if nnet(column) == "VGND" { "VPWR" } else { nnet(column) }) {
            fail!("{}: n column {} at {:?} has no p column of its net above it", name, column, range);
        }
    }

    // Contacts: every row that fits, but a single row in the supply column between the
    // stages, whose li1 would otherwise reach the ab strap
    let all = |stack: &Stack, column: usize| (0..stack.rows(column).len()).collect::<Vec<_>>();
    let pcontacts: Vec<Vec<usize>> = (0..pcolumns.len()).map(|column| all(&p, column)).collect();
    let ncontacts: Vec<Vec<usize>> = (0..ncolumns.len()).map(|column| if column == 1 { vec![0] } else { all(&n, column) }).collect();
    p.draw(&mut cell, &pcontacts)?;
    n.draw(&mut cell, &ncontacts)?;

    // Gate poly: full height where a gate has both devices, down to the bar where it has a pull-up only
    let ptop = |index: usize| p.gate(index).y1;
    for (index, gate) in pgates.iter().enumerate() {
        let bottom = if ngates.contains(gate) { measured("poly_rail") } else { BAR.0 };
        cell.add(Layer::Poly, Rect::new(*gate, bottom, gate + GATE_LENGTH, ptop(index)));
    }

    // Input bar with the A contact at its left end
    let input_contact = Rect::new(measured("poly_edge") + POLY_LICON_ENCLOSURE, CONTACT_Y0, measured("poly_edge") + POLY_LICON_ENCLOSURE + LICON, CONTACT_Y0 + LICON);
    cell.add(Layer::Poly, Rect::new(measured("poly_edge"), BAR.0, last_input + GATE_LENGTH, BAR.1));
    let pad = input_contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE);
    cell.add(Layer::Poly, Rect::new(pad.x0, pad.y0, input[0] + GATE_LENGTH, pad.y1));
    cell.add(Layer::Licon, input_contact);

    // Output bar, contacted in the gap between the stages
    let first_output = output[0];
    let last_output = output[output.len() - 1];
    let contact_right = first_output + GATE_LENGTH + LICON_GATE_SPACING - LI1_SPACING;
    let bar_contact = Rect::new(contact_right - LICON, CONTACT_Y0, contact_right, CONTACT_Y0 + LICON);
    cell.add(Layer::Poly, Rect::new(first_output, BAR.0, last_output + GATE_LENGTH, BAR.1));
    cell.add(Layer::Poly, bar_contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE));
    cell.add(Layer::Licon, bar_contact);

    // Supply columns
    let reach = LI1_LICON_ENCLOSURE_ONE;
    for (column, range) in pcolumns.iter().enumerate() {
        if pnet(column) == "VPWR" {
            let lowest = p.rows(column)[pcontacts[column].len() - 1].0;
            cell.add(Layer::Li1, Rect::new(range.0, lowest - reach, range.1, ROW_HEIGHT));
        }
    }
    for (column, range) in ncolumns.iter().enumerate() {
        if nnet(column) == "VGND" {
            let highest = n.rows(column)[ncontacts[column].len() - 1].1;
            cell.add(Layer::Li1, Rect::new(range.0, 0, range.1, highest + reach));
        }
    }

    // Inner node: its columns, and one strap along the band to the output bar contact
    let ntop = |column: usize| n.rows(column)[ncontacts[column].len() - 1].1 + reach;
    let pbottom = |column: usize| p.rows(column)[pcontacts[column].len() - 1].0 - reach;
    // With an odd number of input pull-ups the first column is the inner node too. The
    // input pin holds the band there, so that column joins the next inner one above it.
    let first_ab = pcolumns[if pnet(0) == "ab" { 2 } else { 1 }];
    for (column, range) in pcolumns.iter().enumerate() {
        if pnet(column) == "ab" {
            let twin = if ncolumns[0] == *range { Some(0) } else { None };
            let start = if column == 0 { UPPER_STRAP.0 } else { STRAP.0 };
            for rect in signal_column(&n, &p, twin, column, &ncontacts, &pcontacts, start) {
                cell.add(Layer::Li1, rect);
            }
        }
    }
    if pnet(0) == "ab" {
        cell.add(Layer::Li1, Rect::new(pcolumns[0].0, UPPER_STRAP.0, pcolumns[2].1, UPPER_STRAP.1));
        if pbottom(1) < UPPER_STRAP.1 + LI1_SPACING {
            fail!("{}: the first supply column reaches the upper inner strap", name);
        }
    }
    cell.add(Layer::Li1, Rect::new(first_ab.0, STRAP.0, bar_contact.x1, STRAP.1));

    // Output: its columns, and one strap along the band that is the pin
    let xcolumns: Vec<usize> = (0..pcolumns.len()).filter(|&column| pnet(column) == "X").collect();
    let strap = Rect::new(pcolumns[xcolumns[0]].0, OUTPUT_STRAP.0, pcolumns[xcolumns[xcolumns.len() - 1]].1, OUTPUT_STRAP.1);
    cell.add_pin("X", Direction::Output, PinUse::Signal, Layer::Li1, strap)?;
    for &column in &xcolumns {
        let twin = ncolumns.iter().position(|other| *other == pcolumns[column]);
        for rect in signal_column(&n, &p, twin, column, &ncontacts, &pcontacts, OUTPUT_STRAP.0) {
            cell.add_net_shape("X", Layer::Li1, rect)?;
        }
    }

    // Input pin around its contact
    let pin = Rect::new(measured("li1_edge"), STRAP.0, input_contact.x1, STRAP.1);
    cell.add_pin("A", Direction::Input, PinUse::Clock, Layer::Li1, pin)?;

    // Room for the straps in the band: the inner node's crosses the supply columns up to
    // the first output gate, the output's those after it
    let crossing = |range: (Coord, Coord)| if range.1 < first_output { STRAP } else { OUTPUT_STRAP };
    for (column, range) in ncolumns.iter().enumerate() {
        if nnet(column) == "VGND" && ntop(column) + LI1_SPACING > crossing(*range).0 {
            fail!("{}: the ground column {} reaches the band straps", name, column);
        }
    }
    for (column, range) in pcolumns.iter().enumerate() {
        if pnet(column) == "VPWR" && pbottom(column) < crossing(*range).1 + LI1_SPACING {
            fail!("{}: the supply column {} reaches the band straps", name, column);
        }
    }
    if bar_contact.x1 + LI1_SPACING > pcolumns[xcolumns[0]].0 {
        fail!("{}: the bar contact is too close to the first output column", name);
    }
    if bar_contact.x0 - POLY_LICON_ENCLOSURE < last_input + GATE_LENGTH + POLY_SPACING {
        fail!("{}: the bar contact is too close to the last input gate", name);
    }
    if pin.x1 + LI1_SPACING > first_ab.0 - reach {
        fail!("{}: the input pin is too close to the inner node", name);
    }
    Ok(cell)
}

/// li1 of a signal column: each group of contacts enclosed at its sides, since the ends
/// of a group lie too near the rails for an end enclosure, and a plain track joining the
/// groups. A column with no n contacts below starts at the given strap.
fn signal_column(n: &Stack, p: &Stack, twin: Option<usize>, column: usize, ncontacts: &[Vec<usize>], pcontacts: &[Vec<usize>], strap: Coord) -> Vec<Rect> {
    let reach = LI1_LICON_ENCLOSURE_ONE;
    let (x0, x1) = p.columns()[column];
    let prows = p.rows(column);
    let ptop = prows[0].1;
    let plowest = prows[pcontacts[column].len() - 1].0;
    let mut rects = vec![Rect::new(x0 - reach, plowest, x1 + reach, ptop)];
    let bottom = match twin {
        Some(twin) => {
            let nrows = n.rows(twin);
            let nhighest = nrows[ncontacts[twin].len() - 1].1;
            rects.push(Rect::new(x0 - reach, nrows[0].0, x1 + reach, nhighest));
            nrows[0].0
        }
        None => strap,
    };
    rects.push(Rect::new(x0, bottom, x1, ptop));
    rects
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::GRID;

    /// A li1 track crossing inside the rectangle with room for an mcon around it.
    fn holds_a_track_crossing(rect: &Rect) -> bool {
        let half = MCON / 2;
        (0..20).any(|i| {
            let x = LI1_TRACK_X0 + i * LI1_TRACK_X_PITCH;
            (0..8).any(|j| {
                let y = LI1_TRACK_Y0 + j * LI1_TRACK_Y_PITCH;
                rect.contains(&Rect::new(x - half, y - half, x + half, y + half))
            })
        })
    }

    #[test]
    fn width_follows_the_finger_count() {
        let cell = ckbuf_4().unwrap();
        assert_eq!(cell.boundary.width(), sites(&CKBUF_4) * SITE_WIDTH);
        assert_eq!(sites(&CKBUF_4), 12);
        let fewer = Sizes { output_pfets: 5, ..CKBUF_4 };
        assert_eq!(ckbuf("fewer", fewer).unwrap().boundary.width(), 11 * SITE_WIDTH);
    }

    #[test]
    fn missing_input_fingers_and_extra_pull_downs_are_refused() {
        let none = Sizes { input_pfets: 0, ..CKBUF_4 };
        assert!(ckbuf("none", none).unwrap_err().0.contains("needs a pull-up finger"));
        let extra = Sizes { output_nfets: 6, ..CKBUF_4 };
        assert!(ckbuf("extra", extra).is_ok());
        let extra = Sizes { output_nfets: 7, ..CKBUF_4 };
        assert!(ckbuf("extra", extra).unwrap_err().0.contains("7 output pull-downs for 6 pull-ups"));
        let wide = Sizes { output_nfet: 700, ..CKBUF_4 };
        assert!(ckbuf("wide", wide).is_err());
    }

    #[test]
    fn npc_at_the_sides_is_the_kit_band() {
        let cell = ckbuf_4().unwrap();
        let width = cell.boundary.width();
        let near: Vec<&Rect> = cell.shapes_on(Layer::Npc).filter(|rect| rect.x0 < 270 || rect.x1 > width - 270).collect();
        assert!(!near.is_empty());
        for rect in near {
            assert_eq!((rect.y0, rect.y1), (975, 1345), "{:?}", rect);
            assert!(rect.x0 <= 0 && rect.x1 >= width, "{:?} stops short of a side", rect);
        }
    }

    #[test]
    fn pins_hold_a_track_crossing() {
        let cell = ckbuf_4().unwrap();
        for name in ["A", "X"] {
            let pin = cell.pin(name).unwrap();
            assert!(pin.shapes.iter().any(|shape| shape.layer == Layer::Li1 && holds_a_track_crossing(&shape.rect)), "pin {}", name);
        }
        for name in ["VPWR", "VGND", "VPB", "VNB"] {
            assert!(cell.pin(name).is_some(), "no pin {}", name);
        }
    }

    #[test]
    fn every_finger_is_drawn_with_its_width() {
        let cell = ckbuf_4().unwrap();
        cell.check_grid().unwrap();
        assert_eq!(GRID, 5);

        // Each piece of a strip lies under one gate
        let poly: Vec<&Rect> = cell.shapes_on(Layer::Poly).filter(|rect| rect.width() == GATE_LENGTH).collect();
        let mut nfingers = Vec::new();
        let mut pfingers = Vec::new();
        for strip in cell.shapes_on(Layer::Diff) {
            let crossed = poly.iter().any(|gate| strip.x0 < gate.x0 && strip.x1 > gate.x1 && strip.y0 >= gate.y0 && strip.y1 <= gate.y1);
            assert!(crossed, "no gate crosses {:?}", strip);
            if strip.y0 == NDIFF_Y0 {
                nfingers.push(strip.height());
            } else {
                pfingers.push(strip.height());
            }
        }
        nfingers.sort();
        pfingers.sort();
        assert_eq!(nfingers, vec![490, 650, 650]);
        assert_eq!(pfingers, vec![420, 420, 420, 420, 420, 735, 735, 735, 735, 735, 735]);
    }
}
