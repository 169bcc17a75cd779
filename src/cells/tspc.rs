// ------------------------------------------------------------------
// tspc.rs    True single-phase-clock D flip-flop
// ------------------------------------------------------------------

use super::{row_cell, Kind, Record, NDIFF_Y0, NPC_Y0, NPC_Y1, PDIFF_Y1};
use crate::characterise::sequential::Grid;
use crate::devices::{Polarity, Stack};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect, GRID};
use crate::rules::*;
use crate::{fail, Result};

/// Finger widths in nm, by default those of cells/adslice_tspcq_1.cdl.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    /// P1, P2 and P3
    pub p_core: Coord,
    /// P4, the stage 3 pull-up
    pub p_stage3: Coord,
    /// P5, gated by QB
    pub p_out: Coord,
    /// P6, gated by ZB, holds Z high
    pub p_keeper_z: Coord,
    /// P7, gated by Z, holds Y high
    pub p_keeper_y: Coord,
    /// P8, the ZB inverter pull-up
    pub p_zb: Coord,
    /// P9, the QB inverter pull-up
    pub p_qb: Coord,
    /// N1
    pub n_in: Coord,
    /// N2 and N3
    pub n_stage2: Coord,
    /// N4 and N5
    pub n_stage3: Coord,
    /// N6, gated by QB
    pub n_out: Coord,
    /// N7, the ZB inverter pull-down
    pub n_zb: Coord,
    /// N9, the QB inverter pull-down
    pub n_qb: Coord,
    /// N8, gated by ZB, holds Z low through N5
    pub n_keeper_z: Coord,
}

impl Default for Sizes {
    fn default() -> Sizes {
        Sizes {
            p_core: 420,
            p_stage3: 840,
            p_out: 840,
            p_keeper_z: 420,
            p_keeper_y: 420,
            p_zb: 840,
            p_qb: 640,
            n_in: 420,
            n_stage2: 420,
            n_stage3: 420,
            n_out: 650,
            n_zb: 650,
            n_qb: 420,
            n_keeper_z: 420,
        }
    }
}

pub const SITES: Coord = 15;

pub fn tspcq_1() -> Result<Cell> {
    tspc("adslice_tspcq_1", Sizes::default())
}

// ------------------------------------------------------------------
// Record
// ------------------------------------------------------------------

const TEXT: &str = "adslice_tspcq_1 is a true single-phase-clock flip-flop with three clocked stages, three keepers and no clock inverter of its own. Stage 1 follows D while CLK is low, stage 2 precharges while CLK is low and evaluates when it rises, and stage 3 drives the node Z, which floats while CLK is low. An inverter drives ZB from Z, a second drives QB from ZB and the output inverter drives Q from QB, so Z and ZB are internal and the load on Q reaches neither. Two keepers hold the stage 2 node and Z high through the slowest clock edges of the tables, where the clocked devices of two stages conduct together. The third holds Z low through the stage 2 half of the stage 3 pull-down while the stage 2 node is high. Both keepers of Z are gated by ZB, and the load on Q has no bearing on the capture.";

const REASONS: &[(&str, &str)] = &[
    ("P1", "minimum, the D half of the stage 1 pull-up stack"),
    ("P2", "minimum, the clocked half of that stack and part of the clock load"),
    ("N1", "minimum, pulls the stage 1 node low for D high"),
    ("P3", "minimum, precharges the stage 2 node and is part of the clock load"),
    ("N2", "minimum, evaluates the stage 2 node from the stage 1 node"),
    ("N3", "minimum, the clocked foot of stage 2 and part of the clock load"),
    ("P4", "twice the minimum, pulls Z up when stage 2 falls and so sets CLK to Q for Q falling"),
    ("N4", "minimum, the clocked device of stage 3 and part of the clock load"),
    ("N5", "minimum, the stage 2 half of the stage 3 pull-down"),
    ("P5", "output pull-up for the load range of the kit's dfxtp_1"),
    ("N6", "output pull-down for the same load range, the widest that the row template allows"),
    ("P8", "twice the minimum, which raises the trip point of the ZB inverter so that P6 turns off early while Z falls, and with N7 in the output inverter's ratio"),
    ("N7", "as the output pull-down, because a ZB inverter of higher trip point flipped on the dip of Z during a 1.5 ns clock fall and lost a stored 0 at tt"),
    ("P9", "small, as it drives only the output inverter's gates and loads ZB lightly, and its delay lengthens CLK to Q, so that a chain of flip-flops each clocked 100 ps after its sender holds its data"),
    ("N9", "minimum, the pull-down of the QB inverter"),
    ("P6", "minimum keeper that holds Z high while ZB is low"),
    ("N8", "minimum keeper that holds Z low through N5 while the stage 2 node is high, so that Z does not float low while CLK is low, and does not oppose P4 since a capture of 0 turns N5 off first"),
    ("P7", "minimum keeper that holds the stage 2 node high while Z is low"),
];

pub fn record() -> Record {
    Record {
        name:          "adslice_tspcq_1",
        function:      "Q takes the value of D at each rising edge of CLK",
        pins:          &[("CLK", Direction::Input), ("D", Direction::Input), ("Q", Direction::Output)],
        kind:          Kind::FlipFlop(Grid::Full),
        kit:           Some("sky130_fd_sc_hd__dfxtp_1"),
        text:          TEXT,
        reasons:       REASONS,
        earlier_sites: None,
        generate:      tspcq_1,
    }
}

// Gate columns, left edges
// The p side is one strip for stage 1, one from P3 to the ZB inverter, one for P9 and one for P5.
// The n side is one strip up to Y, one for N4, one for N5 and N8, one for N7 and N9 and one for
// N6. The D, QB inverter and output columns are shared, and all four clock gates join in poly.
// N5 sits right of the Y column and takes Y from a bar, so that it shares an n3 contact with N8
// clear of the Z rise.
const GATE_D: Coord = 400;
const GATE_P2: Coord = 760;
const GATE_N3: Coord = 875;
const GATE_N2: Coord = 1235;
const GATE_P3: Coord = 1740;
const GATE_P7: Coord = 2245;
const GATE_N4: Coord = 2360;
const GATE_Y: Coord = 2720;
const GATE_N5: Coord = 3310;
const GATE_P6: Coord = 3425;
const GATE_N8: Coord = 3785;
const GATE_Z: Coord = 4205;
const GATE_N7: Coord = 4760;
const GATE_ZB: Coord = 5235;
const GATE_OUT: Coord = 6185;

// Poly contacts, lower left corners
// The D contact's nitride cut rises above the band, so it starts the npc spacing in from the
// left side, clear of any kit neighbour's npc there.
const CONTACT_D: (Coord, Coord) = (GATE_D - 30, 1155);
const CONTACT_CLK: (Coord, Coord) = (1065, 1605);
const CONTACT_X: (Coord, Coord) = (GATE_N2 + 50, 875);
const CONTACT_P7: (Coord, Coord) = (GATE_P7 - 20, 1190);
const CONTACT_Y: (Coord, Coord) = (GATE_Y - 10, 1200);
const CONTACT_ZB: (Coord, Coord) = (GATE_P6 - 10, 1200);
const CONTACT_Z: (Coord, Coord) = (GATE_Z - 10, 1085);
const CONTACT_P9: (Coord, Coord) = (GATE_ZB - 10, 1200);
const CONTACT_QB: (Coord, Coord) = (GATE_OUT - 10, 1200);

// Poly bars
// The upper clock bar joins P2, N3 and P3 above the N2 contact, the lower one joins P3 and N4
// under the P7 contact. The Y bar carries Y from its column to N5 at the height of the lower
// clock bar, and the Z bar carries Z from P8 to N7.
const UPPER_BAR: (Coord, Coord) = (1615, 1765);
const LOWER_BAR: (Coord, Coord) = (745, 895);
const Y_BAR: (Coord, Coord) = LOWER_BAR;
const Z_BAR: (Coord, Coord) = (1085, 1255);

// li1 tracks across the row
const LOW_TRACK: (Coord, Coord) = (725, 895);
const Z_TRACK: (Coord, Coord) = (755, 925);
const ZB_TRACK: (Coord, Coord) = (1505, 1675);
const Y_TRACK: (Coord, Coord) = (1620, 1790);

// li1 columns up the row
const X_RISE: (Coord, Coord) = (710, 880);
const Y_RISE: (Coord, Coord) = (1635, 1805);
const Y_COLUMN: (Coord, Coord) = (1865, 2045);
const ZB_RISE: (Coord, Coord) = (4535, 4705);
const QB_RISE: (Coord, Coord) = (5565, 5735);
const Q_COLUMN: (Coord, Coord) = (6560, 6785);

// Track crossings under the pins
const D_CROSSING: (Coord, Coord) = (230, 1190);
const CLK_CROSSING: (Coord, Coord) = (1150, 1530);

// Raised n3 contacts
// Their li1 encloses them above and below, clear of the VGND rail, so it needs no pad along the
// row beside the Z rise. The mcon on top keeps the strap's met1 the met1 spacing above the rail.
const N3_ROW: (Coord, Coord) = (NDIFF_Y0 + 100, NDIFF_Y0 + 100 + LICON);

// Closer npc shapes merge, as npc.2 asks
const NPC_SPACING: Coord = 270;

/// Each width with its name and the range that the fixed contacts and bars clear.
fn ranges(sizes: &Sizes) -> [(&'static str, Coord, Coord, Coord); 14] {
    let (p, n) = (PFET_MIN_WIDTH, NFET_MIN_WIDTH);
    [
        ("p_core", sizes.p_core, p, 470),
        ("p_stage3", sizes.p_stage3, p, 880),
        ("p_out", sizes.p_out, p, 880),
        ("p_keeper_z", sizes.p_keeper_z, p, 880),
        ("p_keeper_y", sizes.p_keeper_y, p, 880),
        ("p_zb", sizes.p_zb, p, 880),
        ("p_qb", sizes.p_qb, p, 880),
        ("n_in", sizes.n_in, n, 650),
        ("n_stage2", sizes.n_stage2, n, 450),
        ("n_stage3", sizes.n_stage3, n, 435),
        ("n_out", sizes.n_out, n, 650),
        ("n_zb", sizes.n_zb, n, 650),
        ("n_qb", sizes.n_qb, n, 650),
        ("n_keeper_z", sizes.n_keeper_z, n, 650),
    ]
}

/// Refuses widths outside the ranges or off the grid.
pub fn check_sizes(name: &str, sizes: &Sizes) -> Result<()> {
    for (device, width, least, most) in ranges(sizes) {
        if width < least || width > most {
            fail!("{}: {} width of {} nm is outside {}..{} nm", name, device, width, least, most);
        }
        if width % GRID != 0 {
            fail!("{}: {} width of {} nm is off the {} nm grid", name, device, width, GRID);
        }
    }
    Ok(())
}

/// A poly contact with its pad, 50 nm of poly beside it and 80 nm above and below.
fn poly_contact(cell: &mut Cell, corner: (Coord, Coord)) -> Rect {
    let contact = Rect::new(corner.0, corner.1, corner.0 + LICON, corner.1 + LICON);
    cell.add(Layer::Poly, pad_of(&contact));
    cell.add(Layer::Licon, contact);
    contact
}

fn pad_of(contact: &Rect) -> Rect {
    contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE)
}

/// Nitride cut over the poly contacts outside the template band, each joined to the band.
/// Cuts closer than the npc spacing are bridged so that no narrow gap is left between them.
pub(super) fn nitride_cut(cell: &mut Cell, contacts: &[Rect]) {
    let mut above = Vec::new();
    let mut below = Vec::new();
    for contact in contacts {
        let cut = contact.grow(NPC_LICON_ENCLOSURE);
        if cut.y1 > NPC_Y1 {
            above.push(Rect::new(cut.x0, cut.y0.min(NPC_Y1), cut.x1, cut.y1));
        }
        if cut.y0 < NPC_Y0 {
            below.push(Rect::new(cut.x0, cut.y0, cut.x1, cut.y1.max(NPC_Y0)));
        }
    }
    for (mut cuts, upward) in [(above, true), (below, false)] {
        cuts.sort_by_key(|cut| cut.x0);
        for pair in cuts.windows(2) {
            let (left, right) = (pair[0], pair[1]);
            if right.x0 > left.x1 && right.x0 - left.x1 < NPC_SPACING {
                let bridge = if upward {
                    Rect::new(left.x1, NPC_Y1, right.x0, left.y1.min(right.y1))
                } else {
                    Rect::new(left.x1, left.y0.max(right.y0), right.x0, NPC_Y0)
                };
                cell.add(Layer::Npc, bridge);
            }
        }
        for cut in cuts {
            cell.add(Layer::Npc, cut);
        }
    }
}

pub fn tspc(name: &str, sizes: Sizes) -> Result<Cell> {
    check_sizes(name, &sizes)?;
    let mut cell = row_cell(name, SITES)?;
    let reach = LI1_LICON_ENCLOSURE_ONE;
    let column = |x: Coord, y0: Coord, y1: Coord| Rect::new(x, y0, x + GATE_LENGTH, y1);

    // Strips
    // p_left      VPWR P1 n1 P2 X
    // p_main      VPWR P3 Y P7 VPWR P4 Z P6 VPWR P8 ZB
    // p_qb        VPWR P9 QB
    // p_out       VPWR P5 Q
    // n_left      X N1 VGND N3 n2 N2 Y
    // n_clock     Z N4 n3
    // n_stage3    VGND N5 n3 N8 Z
    // n_inverters ZB N7 VGND N9 QB
    // n_out       VGND N6 Q
    let (core, stage2, stage3) = (sizes.p_core, sizes.n_stage2, sizes.n_stage3);
    let p_left = Stack::new(Polarity::P, &[GATE_D, GATE_P2], &[core, core], PDIFF_Y1)?;
    let p_main = Stack::new(
        Polarity::P,
        &[GATE_P3, GATE_P7, GATE_Y, GATE_P6, GATE_Z],
        &[core, sizes.p_keeper_y, sizes.p_stage3, sizes.p_keeper_z, sizes.p_zb],
        PDIFF_Y1,
    )?;
    let p_qb = Stack::new(Polarity::P, &[GATE_ZB], &[sizes.p_qb], PDIFF_Y1)?;
    let p_out = Stack::new(Polarity::P, &[GATE_OUT], &[sizes.p_out], PDIFF_Y1)?;
    let n_left = Stack::new(Polarity::N, &[GATE_D, GATE_N3, GATE_N2], &[sizes.n_in, stage2, stage2], NDIFF_Y0)?;
    let n_clock = Stack::new(Polarity::N, &[GATE_N4], &[stage3], NDIFF_Y0)?;
    let n_stage3 = Stack::new(Polarity::N, &[GATE_N5, GATE_N8], &[stage3, sizes.n_keeper_z], NDIFF_Y0)?;
    let n_inverters = Stack::new(Polarity::N, &[GATE_N7, GATE_ZB], &[sizes.n_zb, sizes.n_qb], NDIFF_Y0)?;
    let n_out = Stack::new(Polarity::N, &[GATE_OUT], &[sizes.n_out], NDIFF_Y0)?;

    // Diffusion contacts
    // Supply columns, QB and Q take every row, the other signal columns one. Between P7 and P8 a
    // second supply row would reach the Y and ZB tracks at the widest fingers. The n3 columns
    // take raised contacts of their own, drawn with the strap.
    let all = |stack: &Stack, column: usize| (0..stack.rows(column).len()).collect::<Vec<_>>();
    let p_left_rows = [all(&p_left, 0), vec![], vec![0]];
    let p_main_rows = [all(&p_main, 0), vec![0], vec![0], vec![0], vec![0], vec![0]];
    let p_qb_rows = [all(&p_qb, 0), all(&p_qb, 1)];
    let p_out_rows = [all(&p_out, 0), all(&p_out, 1)];
    let n_left_rows = [vec![0], all(&n_left, 1), vec![], vec![0]];
    let n_clock_rows = [vec![0], vec![]];
    let n_stage3_rows = [all(&n_stage3, 0), vec![], vec![0]];
    let n_inverters_rows = [vec![0], all(&n_inverters, 1), all(&n_inverters, 2)];
    let n_out_rows = [all(&n_out, 0), all(&n_out, 1)];
    p_left.draw(&mut cell, &p_left_rows)?;
    p_main.draw(&mut cell, &p_main_rows)?;
    p_qb.draw(&mut cell, &p_qb_rows)?;
    p_out.draw(&mut cell, &p_out_rows)?;
    n_left.draw(&mut cell, &n_left_rows)?;
    n_clock.draw(&mut cell, &n_clock_rows)?;
    n_stage3.draw(&mut cell, &n_stage3_rows)?;
    n_inverters.draw(&mut cell, &n_inverters_rows)?;
    n_out.draw(&mut cell, &n_out_rows)?;

    // Supply columns
    let p_supply = [
        (&p_left, 0, &p_left_rows[..]),
        (&p_main, 0, &p_main_rows[..]),
        (&p_main, 2, &p_main_rows[..]),
        (&p_main, 4, &p_main_rows[..]),
        (&p_qb, 0, &p_qb_rows[..]),
        (&p_out, 0, &p_out_rows[..]),
    ];
    for (stack, index, rows) in p_supply {
        let (x0, x1) = stack.columns()[index];
        let lowest = stack.rows(index)[*rows[index].iter().max().unwrap()].0;
        cell.add(Layer::Li1, Rect::new(x0, lowest - reach, x1, ROW_HEIGHT));
    }
    let n_supply = [
        (&n_left, 1, &n_left_rows[..]),
        (&n_stage3, 0, &n_stage3_rows[..]),
        (&n_inverters, 1, &n_inverters_rows[..]),
        (&n_out, 0, &n_out_rows[..]),
    ];
    for (stack, index, rows) in n_supply {
        let (x0, x1) = stack.columns()[index];
        let highest = stack.rows(index)[*rows[index].iter().max().unwrap()].1;
        cell.add(Layer::Li1, Rect::new(x0, 0, x1, highest + reach));
    }

    // Signal contact pads
    // They reach along the row, as the rail li is too close for the enclosure above and below.
    let n_row = n_left.rows(0)[0];
    let p_row = p_left.rows(0)[0];
    let pad = |column: (Coord, Coord), row: (Coord, Coord)| Rect::new(column.0 - reach, row.0, column.1 + reach, row.1);
    let x_n = pad(n_left.columns()[0], n_row);
    let x_p = pad(p_left.columns()[2], p_row);
    let y_n = pad(n_left.columns()[3], n_row);
    let y_p = pad(p_main.columns()[1], p_row);
    let z_n = pad(n_clock.columns()[0], n_row);
    let z_p = pad(p_main.columns()[3], p_row);
    let z_keeper = pad(n_stage3.columns()[2], n_row);
    let zb_n = pad(n_inverters.columns()[0], n_row);
    let zb_p = pad(p_main.columns()[5], p_row);
    let (qb_n_rows, qb_p_rows) = (n_inverters.rows(2), p_qb.rows(1));
    let qb_n = pad(n_inverters.columns()[2], (qb_n_rows[0].0, qb_n_rows.last().unwrap().1));
    let qb_p = pad(p_qb.columns()[1], (qb_p_rows.last().unwrap().0, qb_p_rows[0].1));
    let (q_n_rows, q_p_rows) = (n_out.rows(1), p_out.rows(1));
    let q_n = pad(n_out.columns()[1], (q_n_rows[0].0, q_n_rows.last().unwrap().1));
    let q_p = pad(p_out.columns()[1], (q_p_rows.last().unwrap().0, q_p_rows[0].1));

    // Shared gate columns
    cell.add(Layer::Poly, column(GATE_D, n_left.gate(0).y1, p_left.gate(0).y0));
    cell.add(Layer::Poly, column(GATE_ZB, n_inverters.gate(1).y1, p_qb.gate(0).y0));
    cell.add(Layer::Poly, column(GATE_OUT, n_out.gate(0).y1, p_out.gate(0).y0));

    // Clock poly
    // P2 and N3 meet the upper bar, P3 runs from its gate down to the lower bar and N4 rises to it.
    cell.add(Layer::Poly, Rect::new(GATE_P2, UPPER_BAR.0, GATE_P3 + GATE_LENGTH, UPPER_BAR.1));
    cell.add(Layer::Poly, column(GATE_P2, UPPER_BAR.0, p_left.gate(1).y0));
    cell.add(Layer::Poly, column(GATE_N3, n_left.gate(1).y1, UPPER_BAR.1));
    cell.add(Layer::Poly, column(GATE_P3, LOWER_BAR.0, p_main.gate(0).y0));
    cell.add(Layer::Poly, Rect::new(GATE_P3, LOWER_BAR.0, GATE_N4 + GATE_LENGTH, LOWER_BAR.1));
    cell.add(Layer::Poly, column(GATE_N4, n_clock.gate(0).y1, LOWER_BAR.1));

    // Y poly
    cell.add(Layer::Poly, column(GATE_Y, Y_BAR.0, p_main.gate(2).y0));
    cell.add(Layer::Poly, Rect::new(GATE_Y, Y_BAR.0, GATE_N5 + GATE_LENGTH, Y_BAR.1));
    cell.add(Layer::Poly, column(GATE_N5, n_stage3.gate(0).y1, Y_BAR.1));

    // Z poly
    // P8 drops to the bar, which runs past the ZB rise to N7 and ends there.
    cell.add(Layer::Poly, column(GATE_Z, Z_BAR.0, p_main.gate(4).y0));
    cell.add(Layer::Poly, Rect::new(GATE_Z, Z_BAR.0, GATE_N7 + GATE_LENGTH, Z_BAR.1));
    cell.add(Layer::Poly, column(GATE_N7, n_inverters.gate(0).y1, Z_BAR.1));

    // Poly contacts
    // The clock pad reaches left to P2, so that no notch is left between them above the bar.
    let contact_d = poly_contact(&mut cell, CONTACT_D);
    let contact_clk = poly_contact(&mut cell, CONTACT_CLK);
    let pad_clk = pad_of(&contact_clk);
    cell.add(Layer::Poly, Rect::new(GATE_P2 + GATE_LENGTH, pad_clk.y0, pad_clk.x1, pad_clk.y1));
    let contact_x = poly_contact(&mut cell, CONTACT_X);
    cell.add(Layer::Poly, column(GATE_N2, n_left.gate(2).y1, pad_of(&contact_x).y1));
    let contact_p7 = poly_contact(&mut cell, CONTACT_P7);
    cell.add(Layer::Poly, column(GATE_P7, pad_of(&contact_p7).y0, p_main.gate(1).y0));
    let contact_y = poly_contact(&mut cell, CONTACT_Y);
    let contact_zb = poly_contact(&mut cell, CONTACT_ZB);
    cell.add(Layer::Poly, column(GATE_P6, pad_of(&contact_zb).y0, p_main.gate(3).y0));
    let contact_z = poly_contact(&mut cell, CONTACT_Z);
    let contact_p9 = poly_contact(&mut cell, CONTACT_P9);
    let contact_qb = poly_contact(&mut cell, CONTACT_QB);
    nitride_cut(&mut cell, &[contact_d, contact_clk, contact_x, contact_p7, contact_y, contact_zb, contact_z, contact_p9, contact_qb]);

    // ZB poly
    // A bar along the foot of the P6 pad carries ZB over the Z track to N8.
    let zb_bar = (pad_of(&contact_zb).y0, pad_of(&contact_zb).y0 + GATE_LENGTH);
    cell.add(Layer::Poly, Rect::new(GATE_P6, zb_bar.0, GATE_N8 + GATE_LENGTH, zb_bar.1));
    cell.add(Layer::Poly, column(GATE_N8, n_stage3.gate(1).y1, zb_bar.1));

    // X net
    // The N1 contact rises at the cell edge to the low track, which runs to the N2 gate contact.
    // The P2 contact drops to the same track.
    for rect in [
        x_n,
        Rect::new(x_n.x0, n_row.0, x_n.x0 + LI1_WIDTH, LOW_TRACK.1),
        Rect::new(x_n.x0, LOW_TRACK.0, contact_x.x1, LOW_TRACK.1),
        contact_x.grow_xy(0, reach),
        Rect::new(X_RISE.0, LOW_TRACK.0, X_RISE.1, p_row.1),
        Rect::new(X_RISE.0, p_row.0, x_p.x1, p_row.1),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // D pin
    let d_pin = Rect::new(D_CROSSING.0 - MCON / 2, contact_d.y0 - reach, contact_d.x1, contact_d.y1 + reach);
    cell.add_pin("D", Direction::Input, PinUse::Signal, Layer::Li1, d_pin)?;

    // CLK pin
    let clk_pin = Rect::new(contact_clk.x0, CLK_CROSSING.1 - MCON / 2, contact_clk.x1, contact_clk.y1 + reach);
    cell.add_pin("CLK", Direction::Input, PinUse::Clock, Layer::Li1, clk_pin)?;

    // Y net
    // The N2 contact rises right of the X gate contact and steps over to a column up to P3 and
    // P7. A track above the P7 gate contact carries Y on to the P4 and N5 gate contact.
    let step = (n_row.1 + LI1_SPACING, n_row.1 + LI1_SPACING + LI1_WIDTH);
    for rect in [
        Rect::new(y_n.x0, n_row.0, Y_RISE.1, n_row.1),
        Rect::new(Y_RISE.0, n_row.0, Y_RISE.1, step.1),
        Rect::new(Y_RISE.0, step.0, Y_COLUMN.1, step.1),
        Rect::new(Y_COLUMN.0, step.0, Y_COLUMN.1, p_row.1),
        y_p,
        Rect::new(Y_COLUMN.0, Y_TRACK.0, contact_y.x1, Y_TRACK.1),
        Rect::new(contact_y.x0, contact_y.y0 - reach, contact_y.x1, Y_TRACK.1),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // Z net
    // The N4 contact rises to the P7 gate contact. The Z track runs under the Y and ZB gate
    // contacts to the P8 gate contact, the P4 to P6 contact drops to it and the N8 contact
    // rises to it.
    let z_drop = p_main.columns()[3];
    let z_rise = n_stage3.columns()[2];
    for rect in [
        z_n,
        Rect::new(contact_p7.x0, n_row.0, contact_p7.x1, contact_p7.y1 + reach),
        Rect::new(contact_p7.x0, Z_TRACK.0, contact_z.x1, Z_TRACK.1),
        Rect::new(contact_z.x0, Z_TRACK.0, contact_z.x1, contact_z.y1 + reach),
        z_p,
        Rect::new(z_drop.0, Z_TRACK.0, z_drop.1, p_row.1),
        z_keeper,
        Rect::new(z_rise.0, n_row.0, z_rise.1, Z_TRACK.1),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // n3 strap
    // The N4 source and the N5 and N8 contact both lie under the Z track, with the N5 source
    // between them. Its li1 to the rail leaves no room for an n3 track under Z, so a met1 strap
    // joins them.
    let mut lands = Vec::new();
    for (x0, x1) in [n_clock.columns()[1], n_stage3.columns()[1]] {
        let li1 = Rect::new(x0, N3_ROW.0 - reach, x1, N3_ROW.1 + reach);
        let mcon = Rect::new(x0, li1.y1 - MCON, x1, li1.y1);
        cell.add(Layer::Licon, Rect::new(x0, N3_ROW.0, x1, N3_ROW.1));
        cell.add(Layer::Li1, li1);
        cell.add(Layer::Mcon, mcon);
        lands.push(mcon);
    }
    let (left, right) = (lands[0], lands[1]);
    cell.add(
        Layer::Met1,
        Rect::new(left.x0 - MET1_MCON_ENCLOSURE_ONE, left.y0 - MET1_MCON_ENCLOSURE, right.x1 + MET1_MCON_ENCLOSURE_ONE, right.y1 + MET1_MCON_ENCLOSURE),
    );

    // ZB net
    // The N7 and P8 contacts join in the diffusion break, and a track above the Z gate contact
    // runs back to the P6 gate contact. A branch from the rise runs over N7 to the P9 gate contact.
    for rect in [
        zb_n,
        zb_p,
        Rect::new(ZB_RISE.0, n_row.0, ZB_RISE.1, p_row.1),
        Rect::new(contact_zb.x0, ZB_TRACK.0, ZB_RISE.1, ZB_TRACK.1),
        Rect::new(contact_zb.x0, contact_zb.y0 - reach, contact_zb.x1, ZB_TRACK.1),
        Rect::new(ZB_RISE.0, contact_p9.y0, contact_p9.x1, contact_p9.y1),
        contact_p9.grow_xy(0, reach),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // QB net
    // The rise stands right of the QB contacts, the li1 spacing clear of the P9 gate contact.
    for rect in [
        qb_n,
        qb_p,
        Rect::new(QB_RISE.0, qb_n.y0, QB_RISE.1, qb_p.y1),
        Rect::new(QB_RISE.0, contact_qb.y0, contact_qb.x1, contact_qb.y1),
        contact_qb.grow_xy(0, reach),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // Q pin
    let q_pin = Rect::new(Q_COLUMN.0, q_n.y0, Q_COLUMN.1, q_p.y1);
    cell.add_pin("Q", Direction::Output, PinUse::Signal, Layer::Li1, q_pin)?;
    for rect in [q_n, q_p] {
        cell.add_net_shape("Q", Layer::Li1, rect)?;
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    // Magic's licon.9 and psdm.5a keep a poly contact 235 nm from p diffusion, not 190.
    const POLY_LICON_PDIFF_SPACING: Coord = 235;

    const WIDEST: Sizes = Sizes {
        p_core: 470,
        p_stage3: 880,
        p_out: 880,
        p_keeper_z: 880,
        p_keeper_y: 880,
        p_zb: 880,
        p_qb: 880,
        n_in: 650,
        n_stage2: 450,
        n_stage3: 435,
        n_out: 650,
        n_zb: 650,
        n_qb: 650,
        n_keeper_z: 650,
    };

    const NARROWEST: Sizes = Sizes {
        p_core: PFET_MIN_WIDTH,
        p_stage3: PFET_MIN_WIDTH,
        p_out: PFET_MIN_WIDTH,
        p_keeper_z: PFET_MIN_WIDTH,
        p_keeper_y: PFET_MIN_WIDTH,
        p_zb: PFET_MIN_WIDTH,
        p_qb: PFET_MIN_WIDTH,
        n_in: NFET_MIN_WIDTH,
        n_stage2: NFET_MIN_WIDTH,
        n_stage3: NFET_MIN_WIDTH,
        n_out: NFET_MIN_WIDTH,
        n_zb: NFET_MIN_WIDTH,
        n_qb: NFET_MIN_WIDTH,
        n_keeper_z: NFET_MIN_WIDTH,
    };

    /// A gate of the layout or a device of the schematic
    #[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
    struct Gate {
        p: bool,
        width: Coord,
        length: Coord,
    }

    /// Every poly over diffusion, once for each gate however many poly shapes draw it.
    fn layout_gates(cell: &Cell) -> Vec<Gate> {
        let mut areas: Vec<(bool, Rect)> = Vec::new();
        for diff in cell.shapes_on(Layer::Diff) {
            for poly in cell.shapes_on(Layer::Poly) {
                if let Some(area) = diff.intersection(poly) {
                    let p = area.y0 > ROW_HEIGHT / 2;
                    if !areas.contains(&(p, area)) {
                        areas.push((p, area));
                    }
                }
            }
        }
        let mut gates: Vec<Gate> =
            areas.iter().map(|(p, area)| Gate { p: *p, width: area.height(), length: area.width() }).collect();
        gates.sort();
        gates
    }

    /// Devices on the X lines of a CDL, with w and l read in um
    fn schematic_gates(text: &str) -> Vec<(String, Gate)> {
        let mut devices = Vec::new();
        for line in text.lines().map(str::trim) {
            if !line.starts_with(['X', 'x']) {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            let model = fields[5].to_lowercase();
            let value = |key: &str| -> Coord {
                let field = fields.iter().find(|field| field.to_lowercase().starts_with(key)).unwrap();
                (field[key.len()..].trim_end_matches(['u', 'U']).parse::<f64>().unwrap() * 1000.0).round() as Coord
            };
            let gate = Gate { p: model.contains("pfet"), width: value("w="), length: value("l=") };
            devices.push((fields[0].to_string(), gate));
        }
        devices
    }

    /// Schematic devices that find no gate of their side, width and length left in the layout.
    fn unmatched(cell: &Cell, text: &str) -> Vec<String> {
        let mut gates = layout_gates(cell);
        let mut missing = Vec::new();
        for (name, device) in schematic_gates(text) {
            match gates.iter().position(|gate| *gate == device) {
                Some(index) => {
                    gates.remove(index);
                }
                None => missing.push(format!("{} {:?}", name, device)),
            }
        }
        missing.extend(gates.iter().map(|gate| format!("layout {:?}", gate)));
        missing
    }

    /// A track crossing whose mcon fits inside the rectangle.
    fn covers_crossing(rect: &Rect) -> bool {
        (0..SITES).any(|i| {
            (0..8).any(|j| {
                let x = LI1_TRACK_X0 + i * LI1_TRACK_X_PITCH;
                let y = LI1_TRACK_Y0 + j * LI1_TRACK_Y_PITCH;
                rect.contains(&Rect::centred(x, y, MCON, MCON))
            })
        })
    }

    /// Euclidean distance between two rectangles that do not overlap.
    fn distance(a: &Rect, b: &Rect) -> f64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    #[test]
    fn fits_fifteen_sites() {
        let cell = tspcq_1().unwrap();
        assert_eq!(cell.boundary.width(), 15 * SITE_WIDTH);
        let extent = cell.extent().unwrap();
        assert!(extent.x0 >= -measured("nwell_overhang_x") && extent.x1 <= cell.boundary.x1 + measured("nwell_overhang_x"));
    }

    #[test]
    fn signal_pins_cover_a_track_crossing() {
        let cell = tspcq_1().unwrap();
        for (name, direction, usage) in [
            ("CLK", Direction::Input, PinUse::Clock),
            ("D", Direction::Input, PinUse::Signal),
            ("Q", Direction::Output, PinUse::Signal),
        ] {
            let pin = cell.pin(name).unwrap_or_else(|| panic!("no pin {}", name));
            assert_eq!((pin.direction, pin.usage), (direction, usage), "{}", name);
            assert!(pin.shapes.iter().all(|shape| shape.layer == Layer::Li1), "{} leaves li1", name);
            assert!(pin.shapes.iter().any(|shape| covers_crossing(&shape.rect)), "{} covers no track crossing", name);
        }
        for name in ["VPWR", "VGND", "VPB", "VNB"] {
            assert!(cell.pin(name).is_some(), "no pin {}", name);
        }
        assert_eq!(cell.pins.len(), 7);
    }

    #[test]
    fn met1_beyond_the_rails_is_the_n3_strap() {
        let cell = tspcq_1().unwrap();
        let width = cell.boundary.width();
        let straps: Vec<Rect> = cell.shapes_on(Layer::Met1).filter(|rect| rect.width() != width).copied().collect();
        assert_eq!(straps.len(), 1, "{:?}", straps);
        let strap = straps[0];
        assert_eq!(strap.height(), MCON + 2 * MET1_MCON_ENCLOSURE);
        assert!(strap.x0 >= measured("met1_edge") && strap.x1 <= width - measured("met1_edge"), "{:?}", strap);

        // Each end lands on the li1 of an n diffusion contact, the N4 source and the N5 drain
        let mcons: Vec<Rect> = cell.shapes_on(Layer::Mcon).filter(|mcon| strap.contains(mcon)).copied().collect();
        assert_eq!(mcons.len(), 2);
        let n_columns = [
            Stack::new(Polarity::N, &[GATE_N4], &[NFET_MIN_WIDTH], NDIFF_Y0).unwrap().columns()[1],
            Stack::new(Polarity::N, &[GATE_N5, GATE_N8], &[NFET_MIN_WIDTH, NFET_MIN_WIDTH], NDIFF_Y0).unwrap().columns()[1],
        ];
        for (mcon, column) in mcons.iter().zip(n_columns) {
            assert_eq!((mcon.x0, mcon.x1), column, "{:?}", mcon);
            // The strips are drawn as one rectangle for each gate, so a contact between two gates
            // lies on two of them
            let on_diff = |licon: &Rect| -> bool {
                let covered: i128 = cell.shapes_on(Layer::Diff).filter_map(|diff| diff.intersection(licon)).map(|rect| rect.area()).sum();
                covered >= licon.area()
            };
            let below = cell.shapes_on(Layer::Licon).any(|licon| licon.x0 == mcon.x0 && licon.y1 < ROW_HEIGHT / 2 && on_diff(licon));
            assert!(below, "mcon {:?} has no diffusion contact below", mcon);
        }
    }

    #[test]
    fn widths_across_the_range_build() {
        let keepers_wide = Sizes { p_keeper_z: 880, p_keeper_y: 880, ..Sizes::default() };
        let outputs_narrow = Sizes { p_stage3: 420, p_out: 420, n_out: 420, ..Sizes::default() };
        let inverter_wide = Sizes { p_zb: 880, n_zb: 650, ..Sizes::default() };
        let low_keeper_wide = Sizes { n_keeper_z: 650, ..Sizes::default() };
        let low_keeper_narrow = Sizes { n_keeper_z: 360, n_stage3: 435, ..Sizes::default() };
        let qb_wide = Sizes { p_qb: 880, n_qb: 650, ..Sizes::default() };
        let qb_narrow = Sizes { p_qb: 420, n_qb: 360, n_zb: 650, ..Sizes::default() };
        let cases = [
            Sizes::default(),
            NARROWEST,
            WIDEST,
            keepers_wide,
            outputs_narrow,
            inverter_wide,
            low_keeper_wide,
            low_keeper_narrow,
            qb_wide,
            qb_narrow,
        ];
        for sizes in cases {
            let cell = tspc("t", sizes).unwrap();
            cell.check_grid().unwrap();
            assert_eq!(layout_gates(&cell).len(), 18, "{:?}", sizes);
        }
    }

    #[test]
    fn widths_out_of_range_fail_by_name() {
        let cases = [
            (Sizes { p_core: 475, ..Sizes::default() }, "p_core width of 475 nm is outside 420..470 nm"),
            (Sizes { p_stage3: 885, ..Sizes::default() }, "p_stage3 width of 885 nm is outside 420..880 nm"),
            (Sizes { p_keeper_y: 415, ..Sizes::default() }, "p_keeper_y width of 415 nm is outside 420..880 nm"),
            (Sizes { n_in: 355, ..Sizes::default() }, "n_in width of 355 nm is outside 360..650 nm"),
            (Sizes { n_stage3: 440, ..Sizes::default() }, "n_stage3 width of 440 nm is outside 360..435 nm"),
            (Sizes { p_zb: 885, ..Sizes::default() }, "p_zb width of 885 nm is outside 420..880 nm"),
            (Sizes { n_zb: 655, ..Sizes::default() }, "n_zb width of 655 nm is outside 360..650 nm"),
            (Sizes { p_qb: 885, ..Sizes::default() }, "p_qb width of 885 nm is outside 420..880 nm"),
            (Sizes { n_qb: 355, ..Sizes::default() }, "n_qb width of 355 nm is outside 360..650 nm"),
            (Sizes { n_keeper_z: 355, ..Sizes::default() }, "n_keeper_z width of 355 nm is outside 360..650 nm"),
            (Sizes { n_out: 652, ..Sizes::default() }, "n_out width of 652 nm is outside 360..650 nm"),
            (Sizes { n_out: 422, ..Sizes::default() }, "n_out width of 422 nm is off the 5 nm grid"),
        ];
        for (sizes, message) in cases {
            let error = tspc("t", sizes).unwrap_err();
            assert_eq!(error.0, format!("t: {}", message));
        }
    }

    #[test]
    fn poly_contacts_clear_the_widest_diffusion() {
        for sizes in [Sizes::default(), WIDEST] {
            let cell = tspc("t", sizes).unwrap();
            let diffusion: Vec<Rect> = cell.shapes_on(Layer::Diff).copied().collect();
            let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
            for contact in cell.shapes_on(Layer::Licon).filter(|licon| poly.iter().any(|rect| rect.contains(licon))) {
                for diff in &diffusion {
                    let least = if diff.y0 > ROW_HEIGHT / 2 { POLY_LICON_PDIFF_SPACING } else { POLY_LICON_DIFF_SPACING };
                    assert!(distance(contact, diff) >= least as f64, "poly contact {:?} is near {:?}", contact, diff);
                }
            }
        }
    }

    #[test]
    fn every_poly_contact_lies_under_npc() {
        let cell = tspcq_1().unwrap();
        let npc: Vec<Rect> = cell.shapes_on(Layer::Npc).copied().collect();
        let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
        let contacts: Vec<Rect> =
            cell.shapes_on(Layer::Licon).filter(|licon| poly.iter().any(|rect| rect.contains(licon))).copied().collect();
        assert_eq!(contacts.len(), 9);
        for contact in contacts {
            let needed = contact.grow(NPC_LICON_ENCLOSURE);
            let area: i128 = npc.iter().filter_map(|rect| rect.intersection(&needed)).map(|rect| rect.area()).sum();
            // The shapes overlap only where a cut meets the band, so the sum may exceed the area.
            assert!(area >= needed.area(), "poly contact {:?} lacks npc", contact);
        }
    }

    #[test]
    fn unmatched_names_extra_and_missing_devices() {
        let cell = tspcq_1().unwrap();
        let text = "XP9 a b c d sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n";
        let missing = unmatched(&cell, text);
        assert_eq!(missing.iter().filter(|line| line.starts_with("layout")).count(), 17);
        assert!(unmatched(&cell, &text.replace("w=0.42", "w=1.5"))[0].starts_with("XP9"));
    }

    #[test]
    fn every_schematic_device_has_a_gate() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/adslice_tspcq_1.cdl");
        let text = std::fs::read_to_string(&path).unwrap();
        let cell = tspcq_1().unwrap();
        let missing = unmatched(&cell, &text);
        let count = |gates: &[Gate], p: bool| gates.iter().filter(|gate| gate.p == p).count();
        let devices: Vec<Gate> = schematic_gates(&text).into_iter().map(|(_, gate)| gate).collect();
        let gates = layout_gates(&cell);
        assert!(
            missing.is_empty(),
            "{} has {} p and {} n devices, the layout {} p and {} n gates, unmatched {}",
            path.display(),
            count(&devices, true),
            count(&devices, false),
            count(&gates, true),
            count(&gates, false),
            missing.join(", ")
        );

        // Nine pull-ups with two keepers, nine pull-downs with one
        assert_eq!((count(&gates, true), count(&gates, false)), (9, 9));
        let keepers = schematic_gates(&text).into_iter().filter(|(name, _)| ["XP6", "XN8", "XP7"].contains(&name.as_str())).count();
        assert_eq!(keepers, 3);
    }
}
