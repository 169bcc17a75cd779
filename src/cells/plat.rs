// ------------------------------------------------------------------
// plat.rs    Static pulsed latch with complementary enables
// ------------------------------------------------------------------

use super::tspc::nitride_cut;
use super::{row_cell, Kind, Record, NDIFF_Y0, NPC_Y0, PDIFF_Y1};
use crate::characterise::sequential::Grid;
use crate::devices::{Polarity, Stack};
use crate::geometry::region::{subtract, touches};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect, GRID};
use crate::rules::*;
use crate::{fail, Result};

/// Finger widths in nm, by default those of cells/adslice_plat_1.cdl.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    /// MP1, gated by D
    pub mp1: Coord,
    /// MP2, gated by PB
    pub mp2: Coord,
    /// MP3, keeper gated by XB
    pub mp3: Coord,
    /// MP4, keeper gated by P
    pub mp4: Coord,
    /// MP5, output pull-up gated by QB
    pub mp5: Coord,
    /// MP6, keeper inverter pull-up
    pub mp6: Coord,
    /// MP7, pull-up from XB to QB
    pub mp7: Coord,
    /// MN1, gated by D
    pub mn1: Coord,
    /// MN2, gated by P
    pub mn2: Coord,
    /// MN3, keeper gated by XB
    pub mn3: Coord,
    /// MN4, keeper gated by PB
    pub mn4: Coord,
    /// MN5, output pull-down gated by QB
    pub mn5: Coord,
    /// MN6, keeper inverter pull-down
    pub mn6: Coord,
    /// MN7, pull-down from XB to QB
    pub mn7: Coord,
}

/// X rising through the input pull-ups is the slower write, so MP1 and MP2 are as wide as
/// the band contacts allow. MN2 and the keeper's clocked devices stay small, since they load
/// P and PB of every latch in the column. Q is driven from XB through two inverters, the
/// last of drive 1.
pub const PLAT_1: Sizes = Sizes {
    mp1: 1000,
    mp2: 1000,
    mp3: 420,
    mp4: 420,
    mp5: 1000,
    mp6: 600,
    mp7: 640,
    mn1: 420,
    mn2: 420,
    mn3: 420,
    mn4: 420,
    mn5: 650,
    mn6: 550,
    mn7: 420,
};

pub const SITES: Coord = 11;

pub fn plat_1() -> Result<Cell> {
    plat("adslice_plat_1", PLAT_1)
}

const TEXT: &str = "adslice_plat_1 is a static pulsed latch with no clock inverter of its own. P and its complement PB come from a shared adslice_plsgen_1, so the clock load of each latch is four gates. A clocked inverter writes the inverse of D into the storage node X while P is high and PB low. A small inverter drives XB from X, and while the latch is closed a clocked keeper driven from XB holds X. Q is driven from XB through two more inverters, by way of QB. X and XB are internal and the load on Q reaches neither of them, which leaves the write and its timing independent of that load. The pull-down of the input inverter needs P high and its pull-up needs PB low, so the write window ends at the later of P falling and PB rising.";

const REASONS: &[(&str, &str)] = &[
    ("MP1", "as wide as the output pull-up, because the storage node rising through MP1 and MP2 is the slower write"),
    ("MP2", "as MP1, the PB half of that stack, which adds 0.16 um of gate to PB against a faster write"),
    ("MN2", "minimum, the P half of the input pull-down and part of the clock load"),
    ("MN1", "minimum, the D half of the input pull-down, because a wider MN1 shortens P to Q and so the loop from Q through the adder back to D, without narrowing the writing pulse"),
    ("MP3", "minimum keeper pull-up, driven from XB"),
    ("MP4", "minimum, the clocked half of the keeper pull-up and part of the clock load"),
    ("MN4", "minimum, the clocked half of the keeper pull-down and part of the clock load"),
    ("MN3", "minimum keeper pull-down, driven from XB"),
    ("MP6", "above the minimum, so that XB rises soon after X falls and the keeper holds a written 1 when the pulse ends, which sets the narrowest writing pulse with MN6"),
    ("MN6", "above the minimum, so that XB falls soon after X rises, the slower write, and the keeper holds the new value when the pulse ends"),
    ("MP7", "pull-up of the inverter from XB to QB, which drives the output inverter and keeps the load on Q off X and XB"),
    ("MN7", "minimum, the pull-down of the inverter from XB to QB"),
    ("MP5", "output pull-up of drive 1 on QB, as the kit's dlxtp_1"),
    ("MN5", "output pull-down of drive 1 on QB, as the kit's dlxtp_1"),
];

pub fn record() -> Record {
    Record {
        name:          "adslice_plat_1",
        function:      "Q follows D while P is high and PB low, and holds while P is low and PB high",
        pins:          &[("D", Direction::Input), ("P", Direction::Input), ("PB", Direction::Input), ("Q", Direction::Output)],
        kind:          Kind::PulsedLatch(Grid::Full),
        kit:           Some("sky130_fd_sc_hd__dlxtp_1"),
        text:          TEXT,
        reasons:       REASONS,
        earlier_sites: None,
        generate:      plat_1,
    }
}

// ------------------------------------------------------------------
// Placement
// ------------------------------------------------------------------

// Gate columns, left edges
// The clocked devices are offset between the strips, so that MN2 and MP4 share the straight P
// column while MP2 and MN4 each have a stub of their own. The keeper inverter shares the
// stack's right supply column, which keeps the X track short. The output stage stands beyond
// a break, and a poly bar from a contact in the break carries XB under the QB column to the
// gate of MP7 and MN7.
const GATE_D: Coord         = 400;
const GATE_PB_HIGH: Coord   = 875;
const GATE_P: Coord         = 1435;
const GATE_PB_LOW: Coord    = 1910;
const GATE_XB: Coord        = 2490;
const GATE_KEEPER: Coord    = 2965;
const GATE_QB_DRIVER: Coord = 3950;
const GATE_OUTPUT: Coord    = 4425;

// X contact columns, left edges. The p side is clear of the PB pin and inside MP2's
// diffusion, and the n side stands against the P column.
const X_COLUMN: Coord   = 1150;
const X_N_COLUMN: Coord = GATE_P + GATE_LENGTH + LICON_GATE_SPACING;

// Poly contacts, left edges
// The XB contact stands left of its gate, because MP6 is wider than MP3 and its diffusion
// starts just past that gate.
const CONTACT_D_X: Coord       = GATE_D - 140;
const CONTACT_PB_HIGH_X: Coord = GATE_PB_HIGH - 65;
const CONTACT_P_X: Coord       = GATE_P + 160;
const CONTACT_PB_LOW_X: Coord  = X_N_COLUMN + LICON + LI1_SPACING + LI1_LICON_ENCLOSURE_ONE;
const CONTACT_XB_X: Coord       = GATE_XB - 180;
const CONTACT_X_X: Coord        = GATE_KEEPER - 60;
const CONTACT_XB_BREAK_X: Coord = CONTACT_X_X + LICON + 2 * POLY_LICON_ENCLOSURE + POLY_SPACING;
const CONTACT_QB_X: Coord       = GATE_OUTPUT - 20;

// Contacts in the band, lower edge
const BAND_CONTACT_Y0: Coord = NPC_Y0 + NPC_LICON_ENCLOSURE;

// Track crossings of the pins
const D_PIN: (Coord, Coord)  = (LI1_TRACK_X0, LI1_TRACK_Y0 + 3 * LI1_TRACK_Y_PITCH);
const PB_PIN: (Coord, Coord) = (LI1_TRACK_X0 + LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + 3 * LI1_TRACK_Y_PITCH);
const P_PIN: (Coord, Coord)  = (LI1_TRACK_X0 + 3 * LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + 5 * LI1_TRACK_Y_PITCH);
const Q_PIN: (Coord, Coord)  = (LI1_TRACK_X0 + 10 * LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + 3 * LI1_TRACK_Y_PITCH);

// Magic's licon.9 and psdm.5a keep a poly contact 235 nm from p diffusion, not 190.
pub const POLY_LICON_PDIFF_SPACING: Coord = 235;

// Least metal 1 spacing and width
const MET1_SPACING: Coord = 140;
const MET1_WIDTH: Coord   = 140;

/// Each width with its name and the range that the contacts clear. MP1, MP2 and MN1 meet the
/// band contacts of D and PB, MP6 and MN6 the X contact on their gate, and MP5 and MN5 the QB
/// contact on theirs. MP7 and MN7 meet the XB contact in the break. MN7 also stops below
/// 630 nm, where the ground column beside MN5 would take a second row and meet the QB
/// contact. The keeper stack's pull-downs set the low contacts and its pull-ups the high
/// ones, with the X track between the two rows, so the two groups also share the height,
/// which the spacing check covers.
fn ranges(sizes: &Sizes) -> [(&'static str, Coord, Coord, Coord); 14] {
    let (p, n) = (PFET_MIN_WIDTH, NFET_MIN_WIDTH);
    [
        ("mp1", sizes.mp1, p, 1000),
        ("mp2", sizes.mp2, p, 1000),
        ("mp3", sizes.mp3, p, 615),
        ("mp4", sizes.mp4, p, 615),
        ("mp5", sizes.mp5, p, 1000),
        ("mp6", sizes.mp6, p, 875),
        ("mp7", sizes.mp7, p, 1000),
        ("mn1", sizes.mn1, n, 650),
        ("mn2", sizes.mn2, n, 555),
        ("mn3", sizes.mn3, n, 555),
        ("mn4", sizes.mn4, n, 555),
        ("mn5", sizes.mn5, n, 650),
        ("mn6", sizes.mn6, n, 650),
        ("mn7", sizes.mn7, n, 625),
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

/// A poly contact at the given corner and its pad, 50 nm beside it and 80 nm above and below.
fn poly_contact(cell: &mut Cell, x0: Coord, y0: Coord) -> (Rect, Rect) {
    let contact = Rect::new(x0, y0, x0 + LICON, y0 + LICON);
    let pad = contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE);
    cell.add(Layer::Poly, pad);
    cell.add(Layer::Licon, contact);
    (contact, pad)
}

/// li1 around a contact that reaches 80 nm along the row.
fn along(contact: &Rect) -> Rect {
    contact.grow_xy(LI1_LICON_ENCLOSURE_ONE, 0)
}

/// li1 around a contact that reaches 80 nm up and down.
fn upright(contact: &Rect) -> Rect {
    contact.grow_xy(0, LI1_LICON_ENCLOSURE_ONE)
}

/// The mcon centred on a track crossing.
fn crossing(at: (Coord, Coord)) -> Rect {
    Rect::centred(at.0, at.1, MCON, MCON)
}

/// Lower edge of the lowest contact row in a p diffusion of the given width.
fn lowest_p_row(width: Coord) -> Coord {
    let top = PDIFF_Y1 - DIFF_LICON_ENCLOSURE_ONE;
    let rows = (width - 2 * DIFF_LICON_ENCLOSURE_ONE - LICON) / LICON_PITCH;
    top - LICON - rows * LICON_PITCH
}

/// li1 over a supply column, from the rail to its contact rows. The last row is enclosed
/// along the row or, where a neighbour in the row is near, up and down.
fn supply(cell: &mut Cell, stack: &Stack, index: usize, along_rows: bool) {
    let (x0, x1) = stack.columns()[index];
    let rows = stack.rows(index);
    let last = rows[rows.len() - 1];
    let reach = if along_rows { 0 } else { LI1_LICON_ENCLOSURE_ONE };
    match stack.polarity {
        Polarity::P => cell.add(Layer::Li1, Rect::new(x0, last.0 - reach, x1, ROW_HEIGHT)),
        Polarity::N => cell.add(Layer::Li1, Rect::new(x0, 0, x1, last.1 + reach)),
    }
    if along_rows {
        for row in rows {
            cell.add(Layer::Li1, Rect::new(x0 - LI1_LICON_ENCLOSURE_ONE, row.0, x1 + LI1_LICON_ENCLOSURE_ONE, row.1));
        }
    }
}

pub fn plat(name: &str, sizes: Sizes) -> Result<Cell> {
    check_sizes(name, &sizes)?;
    let mut cell = row_cell(name, SITES)?;
    let column = |x: Coord, y0: Coord, y1: Coord| Rect::new(x, y0, x + GATE_LENGTH, y1);
    let reach = LI1_LICON_ENCLOSURE_ONE;

    // ------------------------------------------------------------------
    // Heights
    // ------------------------------------------------------------------

    // The keeper stack's pull-downs set how high the low contact of PB stands, and its pull-ups
    // how low the high contacts of P and XB stand. The X track runs midway between the two
    // rows, whose li1 keeps to the rows themselves.
    // Where the height allows, the track drops by half an enclosure so that the XB contact can
    // take its li1 up and down. That keeps XB's li1 further from the P pin.
    let n_keeper = NDIFF_Y0 + [sizes.mn2, sizes.mn4, sizes.mn3].into_iter().max().unwrap();
    let p_keeper = PDIFF_Y1 - [sizes.mp4, sizes.mp3].into_iter().max().unwrap();
    let pb_low_y0 = n_keeper + POLY_LICON_DIFF_SPACING;
    let high_y0 = p_keeper - POLY_LICON_PDIFF_SPACING - LICON;
    let track_least = pb_low_y0 + LICON + LI1_SPACING;
    let track_most = high_y0 - LI1_SPACING - LI1_WIDTH;
    let xb_upright = track_most - reach >= track_least;
    let track_top = if xb_upright { track_most - reach } else { track_most };
    let x_track_y0 = (track_least + track_top) / 2 / GRID * GRID;
    let x_track = (x_track_y0, x_track_y0 + LI1_WIDTH);

    // ------------------------------------------------------------------
    // Strips
    // ------------------------------------------------------------------

    // p  VPWR MP1 n1 MP2 X MP4 n2 MP3 VPWR MP6 XB    QB MP7 VPWR MP5 Q
    // n  VGND MN1 n3 MN2 X MN4 n4 MN3 VGND MN6 XB    QB MN7 VGND MN5 Q
    let p = Stack::new(
        Polarity::P,
        &[GATE_D, GATE_PB_HIGH, GATE_P, GATE_XB, GATE_KEEPER],
        &[sizes.mp1, sizes.mp2, sizes.mp4, sizes.mp3, sizes.mp6],
        PDIFF_Y1,
    )?;
    let n = Stack::new(
        Polarity::N,
        &[GATE_D, GATE_P, GATE_PB_LOW, GATE_XB, GATE_KEEPER],
        &[sizes.mn1, sizes.mn2, sizes.mn4, sizes.mn3, sizes.mn6],
        NDIFF_Y0,
    )?;
    let p_out = Stack::new(Polarity::P, &[GATE_QB_DRIVER, GATE_OUTPUT], &[sizes.mp7, sizes.mp5], PDIFF_Y1)?;
    let n_out = Stack::new(Polarity::N, &[GATE_QB_DRIVER, GATE_OUTPUT], &[sizes.mn7, sizes.mn5], NDIFF_Y0)?;

    // Diffusion contacts
    // The X contact on the p side takes the lowest row of MP2's diffusion, which shortens the
    // X column.
    let all = |stack: &Stack, column: usize| (0..stack.rows(column).len()).collect::<Vec<_>>();
    p.draw(&mut cell, &[all(&p, 0), vec![], vec![], vec![], all(&p, 4), all(&p, 5)])?;
    n.draw(&mut cell, &[all(&n, 0), vec![], vec![], vec![], all(&n, 4), all(&n, 5)])?;
    for stack in [&p_out, &n_out] {
        stack.draw(&mut cell, &[all(stack, 0), all(stack, 1), all(stack, 2)])?;
    }
    let x_p_y0 = lowest_p_row(sizes.mp2.max(sizes.mp4));
    let x_p_contact = Rect::new(X_COLUMN, x_p_y0, X_COLUMN + LICON, x_p_y0 + LICON);
    cell.add(Layer::Licon, x_p_contact);

    // Supply columns
    // The left ground column ends at its top row, under the D pin. The others enclose their
    // last row up and down, clear of the drain rows beside them.
    for (stack, index, along_rows) in [(&p, 0, false), (&n, 0, true), (&p, 4, false), (&n, 4, false), (&p_out, 1, false), (&n_out, 1, false)] {
        supply(&mut cell, stack, index, along_rows);
    }

    // ------------------------------------------------------------------
    // Poly
    // ------------------------------------------------------------------

    // Shared gate columns
    cell.add(Layer::Poly, column(GATE_D, n.gate(0).y1, p.gate(0).y0));
    cell.add(Layer::Poly, column(GATE_P, n.gate(1).y1, p.gate(2).y0));
    cell.add(Layer::Poly, column(GATE_XB, n.gate(3).y1, p.gate(3).y0));
    cell.add(Layer::Poly, column(GATE_KEEPER, n.gate(4).y1, p.gate(4).y0));
    cell.add(Layer::Poly, column(GATE_QB_DRIVER, n_out.gate(0).y1, p_out.gate(0).y0));
    cell.add(Layer::Poly, column(GATE_OUTPUT, n_out.gate(1).y1, p_out.gate(1).y0));

    // Poly contacts
    let (contact_d, _) = poly_contact(&mut cell, CONTACT_D_X, BAND_CONTACT_Y0);
    let (contact_pb_high, pad_pb_high) = poly_contact(&mut cell, CONTACT_PB_HIGH_X, BAND_CONTACT_Y0);
    let (contact_p, _) = poly_contact(&mut cell, CONTACT_P_X, high_y0);
    let (contact_pb_low, pad_pb_low) = poly_contact(&mut cell, CONTACT_PB_LOW_X, pb_low_y0);
    let (contact_xb, _) = poly_contact(&mut cell, CONTACT_XB_X, high_y0);
    let (contact_x, _) = poly_contact(&mut cell, CONTACT_X_X, BAND_CONTACT_Y0);
    let (contact_xb_break, pad_xb_break) = poly_contact(&mut cell, CONTACT_XB_BREAK_X, BAND_CONTACT_Y0);
    let (contact_qb, _) = poly_contact(&mut cell, CONTACT_QB_X, BAND_CONTACT_Y0);
    nitride_cut(&mut cell, &[contact_d, contact_pb_high, contact_p, contact_pb_low, contact_xb, contact_x, contact_xb_break, contact_qb]);

    // PB stubs
    cell.add(Layer::Poly, column(GATE_PB_HIGH, pad_pb_high.y0, p.gate(1).y0));
    cell.add(Layer::Poly, column(GATE_PB_LOW, n.gate(2).y1, pad_pb_low.y1));

    // XB bar from the break to the gate of MP7 and MN7, across the band under the QB column
    cell.add(Layer::Poly, Rect::new(pad_xb_break.x1, pad_xb_break.y1 - GATE_LENGTH, GATE_QB_DRIVER, pad_xb_break.y1));

    // ------------------------------------------------------------------
    // li1
    // ------------------------------------------------------------------

    // D pin, reaching left from its contact to a track crossing
    let d_pin = upright(&contact_d).union(&crossing(D_PIN));
    cell.add_pin("D", Direction::Input, PinUse::Signal, Layer::Li1, d_pin)?;

    // PB pin on the MP2 contact, strapped in met1 to the MN4 contact
    // The strap runs under the X track and crosses X only at the column from the n side,
    // where it narrows to the least width.
    let pb_pin = upright(&contact_pb_high).union(&crossing(PB_PIN));
    cell.add_pin("PB", Direction::Input, PinUse::Clock, Layer::Li1, pb_pin)?;
    cell.add_net_shape("PB", Layer::Li1, along(&contact_pb_low))?;
    for contact in [contact_pb_high, contact_pb_low] {
        cell.add(Layer::Mcon, contact);
    }
    let high = contact_pb_high.grow_xy(MET1_MCON_ENCLOSURE_ONE, MET1_MCON_ENCLOSURE);
    let low = contact_pb_low.grow_xy(MET1_MCON_ENCLOSURE_ONE, MET1_MCON_ENCLOSURE);
    cell.add(Layer::Met1, Rect::new(high.x0, low.y0, high.x1, high.y1));
    cell.add(Layer::Met1, Rect::new(high.x0, low.y0, low.x1, low.y0 + MET1_WIDTH));
    cell.add(Layer::Met1, low);

    // P pin on its contact, reaching up to a track crossing
    cell.add_pin("P", Direction::Input, PinUse::Clock, Layer::Li1, along(&contact_p))?;
    let p_crossing = crossing(P_PIN);
    cell.add_net_shape("P", Layer::Li1, Rect::new(p_crossing.x0, contact_p.y0, p_crossing.x1, p_crossing.y1))?;

    // X net
    // A column drops from the p contact to the X track and another rises from the n contact,
    // and the track runs right to the keeper inverter's gate contact.
    let (n_x0, n_x1) = (X_N_COLUMN, X_N_COLUMN + LICON);
    let n_row = n.rows(2)[0];
    cell.add(Layer::Licon, Rect::new(n_x0, n_row.0, n_x1, n_row.1));
    // A contact in the top row of MP2 takes its li1 along the row, clear of the rail.
    let rail_clear = x_p_contact.y1 + LI1_LICON_ENCLOSURE_ONE + LI1_SPACING <= ROW_HEIGHT - RAIL_LI1_WIDTH / 2;
    for rect in [
        if rail_clear { upright(&x_p_contact) } else { along(&x_p_contact) },
        Rect::new(X_COLUMN, x_track.0, X_COLUMN + LICON, x_p_contact.y1),
        Rect::new(n_x0 - reach, n_row.0, n_x1 + reach, n_row.1),
        Rect::new(n_x0, n_row.0, n_x1, x_track.1),
        Rect::new(X_COLUMN, x_track.0, contact_x.x1, x_track.1),
        upright(&contact_x).union(&Rect::new(contact_x.x0, x_track.0, contact_x.x1, x_track.1)),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // XB net
    // The drain rows of MP6 and MN6 meet in a wall in the break, which holds the contact of the
    // XB bar, and the p side runs left above the X track to the contact on the gate of MP3 and
    // MN3. The wall keeps clear of the X contact to its left and of the QB rows to its right.
    let (xb_x0, xb_x1) = p.columns()[5];
    let (qb_x0, qb_x1) = p_out.columns()[0];
    let xb_p_rows = p.rows(5);
    let xb_n_rows = n.rows(5);
    let qb_p_rows = p_out.rows(0);
    let qb_n_rows = n_out.rows(0);
    for row in xb_n_rows.iter().chain(xb_p_rows.iter()) {
        cell.add(Layer::Li1, Rect::new(xb_x0 - reach, row.0, xb_x1 + reach, row.1));
    }
    let xb_top = p.rows(4)[0].0 - reach - LI1_SPACING;
    let high_route = if xb_top - LI1_WIDTH - contact_xb.y1 >= LI1_SPACING { xb_top - LI1_WIDTH } else { contact_xb.y1 };
    let wall_y0 = qb_n_rows[0].1 + LI1_SPACING;
    let wall = Rect::new(contact_xb_break.x0, wall_y0, contact_xb_break.x1, xb_top);
    for rect in [
        if xb_upright { upright(&contact_xb) } else { along(&contact_xb) },
        Rect::new(contact_xb.x0, contact_xb.y0, contact_xb.x1, xb_top),
        Rect::new(contact_xb.x0, high_route, wall.x1, xb_top),
        Rect::new(xb_x0, high_route, xb_x1, xb_p_rows[0].1),
        Rect::new(xb_x0, xb_n_rows[0].0, xb_x1 + reach, wall_y0 + LI1_WIDTH),
        wall,
    ] {
        cell.add(Layer::Li1, rect);
    }

    // QB net
    // The column joins the drain rows of MP7 and MN7, whose outer rows reach along the row
    // clear of the rails, and a run across the band reaches the output gate's contact.
    let qb_top = qb_p_rows[0];
    let qb_bottom = qb_n_rows[0];
    for rect in [
        Rect::new(qb_x0, qb_bottom.0, qb_x1, qb_top.1),
        Rect::new(qb_x0 - reach, qb_top.0, qb_x1 + reach, qb_top.1),
        Rect::new(qb_x0 - reach, qb_bottom.0, qb_x1 + reach, qb_bottom.1),
        Rect::new(qb_x0, contact_qb.y0, contact_qb.x1, contact_qb.y1),
        upright(&contact_qb),
    ] {
        cell.add(Layer::Li1, rect);
    }

    // Q net
    // The pin column stands over a track crossing beside the diffusion column, which keeps it
    // clear of the QB contact across the band.
    let (q_x0, q_x1) = p_out.columns()[2];
    let q_n_rows = n_out.rows(2);
    let q_p_rows = p_out.rows(2);
    let q_pin = Rect::new(Q_PIN.0 - LI1_WIDTH / 2, q_n_rows[0].0, Q_PIN.0 + LI1_WIDTH / 2, q_p_rows[0].1);
    cell.add_pin("Q", Direction::Output, PinUse::Signal, Layer::Li1, q_pin)?;
    cell.add_net_shape("Q", Layer::Li1, Rect::new(q_x0 - reach, q_n_rows[0].0, q_x1 + reach, q_n_rows[q_n_rows.len() - 1].1))?;
    cell.add_net_shape("Q", Layer::Li1, Rect::new(q_x0 - reach, q_p_rows[q_p_rows.len() - 1].0, q_x1 + reach, q_p_rows[0].1))?;

    check_spacing(&cell)?;
    Ok(cell)
}

// ------------------------------------------------------------------
// Spacing check
// ------------------------------------------------------------------

/// Shapes of one layer joined into groups by overlap or a shared edge.
fn groups(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut owner: Vec<usize> = (0..rects.len()).collect();
    fn root(owner: &mut [usize], index: usize) -> usize {
        let mut found = index;
        while owner[found] != found {
            found = owner[found];
        }
        owner[index] = found;
        found
    }
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            if touches(&rects[a], &rects[b]) {
                let (first, second) = (root(&mut owner, a), root(&mut owner, b));
                owner[first] = second;
            }
        }
    }
    let mut grouped: Vec<(usize, Vec<Rect>)> = Vec::new();
    for index in 0..rects.len() {
        let found = root(&mut owner, index);
        match grouped.iter_mut().find(|entry| entry.0 == found) {
            Some(entry) => entry.1.push(rects[index]),
            None => grouped.push((found, vec![rects[index]])),
        }
    }
    grouped.into_iter().map(|entry| entry.1).collect()
}

/// Gap between two rectangles, the larger of the gaps along x and y. It is never more than
/// the true distance, so a pass holds by either measure.
fn gap(a: &Rect, b: &Rect) -> Coord {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx.max(dy)
}

/// The least gap between two groups that do not touch, with the pair that sets it.
fn least_gap(rects: &[Rect]) -> Option<(Coord, Rect, Rect)> {
    let groups = groups(rects);
    let mut least: Option<(Coord, Rect, Rect)> = None;
    for (index, first) in groups.iter().enumerate() {
        for second in &groups[index + 1..] {
            for a in first {
                for b in second {
                    let value = gap(a, b);
                    if least.map_or(true, |entry| value < entry.0) {
                        least = Some((value, *a, *b));
                    }
                }
            }
        }
    }
    least
}

/// A gap narrower than the spacing between two shapes of one group that the group does not
/// fill, which leaves a notch in the merged shape. Shapes side by side must face each other
/// across empty space, and shapes corner to corner must both turn a convex corner there.
fn notch(rects: &[Rect], least: Coord) -> Option<(Coord, Rect, Rect)> {
    for group in groups(rects) {
        let empty = |rect: Rect| subtract(&rect, &group) == vec![rect];
        // A corner that faces (sx, sy) is convex when the three grid squares outside it are empty.
        let convex = |x: Coord, y: Coord, sx: Coord, sy: Coord| {
            let square = |dx: Coord, dy: Coord| Rect::new(x.min(x + dx), y.min(y + dy), x.max(x + dx), y.max(y + dy));
            [square(sx * GRID, sy * GRID), square(sx * GRID, -sy * GRID), square(-sx * GRID, sy * GRID)].into_iter().all(empty)
        };
        for (index, a) in group.iter().enumerate() {
            for b in &group[index + 1..] {
                let value = gap(a, b);
                if touches(a, b) || value >= least {
                    continue;
                }
                let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
                let (low, high) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
                let across_x = a.x0 < b.x1 && b.x0 < a.x1;
                let across_y = a.y0 < b.y1 && b.y0 < a.y1;
                let found = if across_x {
                    let between = Rect::new(a.x0.max(b.x0), low.y1, a.x1.min(b.x1), high.y0);
                    subtract(&between, &group).iter().any(|piece| piece.y0 == between.y0 && piece.y1 == between.y1)
                } else if across_y {
                    let between = Rect::new(left.x1, a.y0.max(b.y0), right.x0, a.y1.min(b.y1));
                    subtract(&between, &group).iter().any(|piece| piece.x0 == between.x0 && piece.x1 == between.x1)
                } else {
                    let rising = left.y1 <= right.y0;
                    let sy = if rising { 1 } else { -1 };
                    let (lx, ly) = (left.x1, if rising { left.y1 } else { left.y0 });
                    let (rx, ry) = (right.x0, if rising { right.y0 } else { right.y1 });
                    let between = Rect::new(lx, ly.min(ry), rx, ly.max(ry));
                    empty(between) && convex(lx, ly, 1, sy) && convex(rx, ry, -1, -sy)
                };
                if found {
                    return Some((value, *a, *b));
                }
            }
        }
    }
    None
}

/// Poly contacts: licon that lies inside poly.
fn poly_contacts(cell: &Cell) -> Vec<Rect> {
    let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
    cell.shapes_on(Layer::Licon).filter(|licon| poly.iter().any(|rect| rect.contains(licon))).copied().collect()
}

/// Checks the spacings that the placement depends on: between unconnected shapes of poly,
/// li1, met1 and npc and across notches in their merged shapes, from poly contacts to
/// diffusion, and from poly to diffusion away from the gates.
fn check_spacing(cell: &Cell) -> Result<()> {
    for (layer, least) in [(Layer::Poly, POLY_SPACING), (Layer::Li1, LI1_SPACING), (Layer::Met1, MET1_SPACING), (Layer::Npc, NPC_SPACING)] {
        let rects: Vec<Rect> = cell.shapes_on(layer).copied().collect();
        if let Some((value, a, b)) = least_gap(&rects) {
            if value < least {
                fail!("cell {}: {} {:?} and {:?} are {} nm apart, less than {} nm", cell.name, layer.name(), a, b, value, least);
            }
        }
        if let Some((value, a, b)) = notch(&rects, least) {
            fail!("cell {}: {} {:?} and {:?} leave a notch of {} nm, less than {} nm", cell.name, layer.name(), a, b, value, least);
        }
    }
    let diffusion: Vec<Rect> = cell.shapes_on(Layer::Diff).copied().collect();
    for contact in poly_contacts(cell) {
        for diff in &diffusion {
            let least = if diff.y0 > ROW_HEIGHT / 2 { POLY_LICON_PDIFF_SPACING } else { POLY_LICON_DIFF_SPACING };
            if gap(&contact, diff) < least {
                fail!("cell {}: poly contact {:?} is {} nm from diffusion {:?}, less than {} nm", cell.name, contact, gap(&contact, diff), diff, least);
            }
        }
    }
    for poly in cell.shapes_on(Layer::Poly) {
        for diff in &diffusion {
            let crosses = poly.x0 >= diff.x0 && poly.x1 <= diff.x1 && poly.y0 < diff.y0 && poly.y1 > diff.y1;
            if poly.intersection(diff).is_some() && !crosses {
                fail!("cell {}: poly {:?} ends on diffusion {:?}", cell.name, poly, diff);
            }
            if poly.intersection(diff).is_none() && gap(poly, diff) < POLY_DIFF_SPACING {
                fail!("cell {}: poly {:?} is {} nm from diffusion {:?}", cell.name, poly, gap(poly, diff), diff);
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::NPC_Y1;

    // Least stack widths with the output inverter of drive 1
    const BASE: Sizes = Sizes {
        mp1: 420,
        mp2: 420,
        mp3: 420,
        mp4: 420,
        mp5: 1000,
        mp6: 420,
        mp7: 420,
        mn1: 420,
        mn2: 420,
        mn3: 420,
        mn4: 420,
        mn5: 650,
        mn6: 420,
        mn7: 420,
    };

    const NARROWEST: Sizes = Sizes {
        mp1: PFET_MIN_WIDTH,
        mp2: PFET_MIN_WIDTH,
        mp3: PFET_MIN_WIDTH,
        mp4: PFET_MIN_WIDTH,
        mp5: PFET_MIN_WIDTH,
        mp6: PFET_MIN_WIDTH,
        mp7: PFET_MIN_WIDTH,
        mn1: NFET_MIN_WIDTH,
        mn2: NFET_MIN_WIDTH,
        mn3: NFET_MIN_WIDTH,
        mn4: NFET_MIN_WIDTH,
        mn5: NFET_MIN_WIDTH,
        mn6: NFET_MIN_WIDTH,
        mn7: NFET_MIN_WIDTH,
    };

    // The keeper stack's pull-ups and pull-downs share the height around the X track, so the
    // widest sets are wide on one side only.
    const WIDEST_P: Sizes = Sizes {
        mp1: 1000,
        mp2: 1000,
        mp3: 615,
        mp4: 615,
        mp5: 1000,
        mp6: 875,
        mp7: 1000,
        mn1: 650,
        mn2: 360,
        mn3: 360,
        mn4: 360,
        mn5: 650,
        mn6: 650,
        mn7: 625,
    };

    const WIDEST_N: Sizes = Sizes {
        mp1: 1000,
        mp2: 1000,
        mp3: 420,
        mp4: 420,
        mp5: 1000,
        mp6: 875,
        mp7: 1000,
        mn1: 650,
        mn2: 555,
        mn3: 555,
        mn4: 555,
        mn5: 650,
        mn6: 650,
        mn7: 625,
    };

    // Least keeper pull-downs, which free the most height for the keeper pull-ups
    const LOW_KEEPER: Sizes = Sizes { mn2: 360, mn3: 360, mn4: 360, ..BASE };

    /// Size sets across the ranges, with unequal neighbours in both orders.
    fn size_sets() -> Vec<Sizes> {
        vec![
            PLAT_1,
            BASE,
            NARROWEST,
            WIDEST_P,
            WIDEST_N,
            Sizes { mp1: 840, mp2: 840, ..BASE },
            Sizes { mp1: 1000, mn1: 360, ..BASE },
            Sizes { mn1: 650, mp2: 635, ..BASE },
            Sizes { mp2: 1000, mn1: 360, mp5: 420, mn5: 360, ..BASE },
            Sizes { mp2: 420, mp4: 615, ..LOW_KEEPER },
            Sizes { mp4: 615, mp3: 420, mn6: 650, ..LOW_KEEPER },
            Sizes { mp3: 615, mp4: 420, mp5: 840, ..LOW_KEEPER },
            Sizes { mn4: 555, mn2: 360, mp3: 420, ..NARROWEST },
            Sizes { mn2: 555, mn3: 360, mn4: 420, ..BASE },
            Sizes { mp6: 875, mn6: 360, ..BASE },
            Sizes { mn6: 650, mn3: 555, mp3: 420, ..BASE },
            Sizes { mp7: 1000, mn7: 625, ..BASE },
            Sizes { mp7: 1000, mp5: 420, mn7: 360, mn5: 650, ..BASE },
            Sizes { mp7: 420, mp5: 1000, mn7: 625, mn5: 360, ..NARROWEST },
            Sizes { mn7: 625, mn6: 650, mp7: 640, mp6: 875, ..PLAT_1 },
        ]
    }

    // ------------------------------------------------------------------
    // Spacing between unconnected shapes of one layer
    // ------------------------------------------------------------------

    #[test]
    fn least_gap_takes_the_nearest_pair_in_either_order() {
        let far = Rect::new(0, 0, 150, 500);
        let near = Rect::new(360, 0, 510, 500);
        let joined = Rect::new(100, 600, 400, 750);
        assert_eq!(least_gap(&[far, near]).unwrap().0, 210);
        assert_eq!(least_gap(&[near, far]).unwrap().0, 210);
        assert_eq!(least_gap(&[far, near, joined.translate(0, -100)]), None);
        let closer = Rect::new(359, 0, 509, 500);
        assert_eq!(least_gap(&[far, closer, near.translate(1000, 0)]).unwrap().0, 209);
        assert_eq!(least_gap(&[near.translate(1000, 0), closer, far]).unwrap().0, 209);
    }

    #[test]
    fn diagonal_neighbours_count_their_larger_gap() {
        let a = Rect::new(0, 0, 150, 150);
        let b = Rect::new(300, 360, 450, 510);
        assert_eq!(gap(&a, &b), 210);
        assert_eq!(gap(&b, &a), 210);
    }

    /// The cell of least stack widths with one shape of a layer, found by its rectangle, moved.
    fn moved(layer: Layer, rect: Rect, dx: Coord, dy: Coord) -> Cell {
        moved_in(BASE, layer, rect, dx, dy)
    }

    fn moved_in(sizes: Sizes, layer: Layer, rect: Rect, dx: Coord, dy: Coord) -> Cell {
        let mut cell = plat("t", sizes).unwrap();
        let shape = cell.shapes.iter_mut().find(|shape| shape.layer == layer && shape.rect == rect).unwrap_or_else(|| panic!("no {} {:?}", layer.name(), rect));
        shape.rect = shape.rect.translate(dx, dy);
        cell
    }

    fn spacing_error(cell: &Cell) -> String {
        match check_spacing(cell) {
            Ok(()) => panic!("the spacing check passed"),
            Err(error) => error.0,
        }
    }

    #[test]
    fn spacing_holds_across_the_widths() {
        for sizes in size_sets() {
            check_spacing(&plat("t", sizes).unwrap()).unwrap_or_else(|error| panic!("{:?}: {}", sizes, error.0));
        }
    }

    #[test]
    fn spacing_check_refuses_each_rule_one_grid_step_short() {
        let pb_low_pad = Rect::new(CONTACT_PB_LOW_X, 845, CONTACT_PB_LOW_X + LICON, 1015).grow_xy(50, 80);
        assert!(spacing_error(&moved(Layer::Poly, pb_low_pad, GRID, 0)).contains("205 nm apart, less than 210 nm"));

        let pb_pin = Rect::new(PB_PIN.0 - MCON / 2, 995, CONTACT_PB_HIGH_X + LICON, 1325);
        assert!(spacing_error(&moved(Layer::Li1, pb_pin, GRID, 0)).contains("165 nm apart, less than 170 nm"));

        let p_contact = Rect::new(CONTACT_P_X, 1660, CONTACT_P_X + LICON, 1830);
        assert!(spacing_error(&moved(Layer::Licon, p_contact, 0, GRID)).contains("230 nm from diffusion"));

        let pb_low_contact = Rect::new(CONTACT_PB_LOW_X, 845, CONTACT_PB_LOW_X + LICON, 1015);
        assert!(spacing_error(&moved(Layer::Licon, pb_low_contact, 0, -GRID)).contains("185 nm from diffusion"));

        let diff = Rect::new(100, NDIFF_Y0, 900, NDIFF_Y0 + 420);
        for (y0, passes) in [(diff.y1 + POLY_DIFF_SPACING, true), (diff.y1 + POLY_DIFF_SPACING - GRID, false)] {
            let mut cell = Cell::new("t", Rect::new(0, 0, 1000, ROW_HEIGHT));
            cell.add(Layer::Diff, diff);
            cell.add(Layer::Poly, Rect::new(400, y0, 550, 1000));
            assert_eq!(check_spacing(&cell).is_ok(), passes);
            if !passes {
                assert!(spacing_error(&cell).contains("is 70 nm from diffusion"));
            }
        }

        let mut cell = Cell::new("t", Rect::new(0, 0, 1000, ROW_HEIGHT));
        cell.add(Layer::Diff, diff);
        cell.add(Layer::Poly, Rect::new(400, 500, 550, 900));
        assert!(spacing_error(&cell).contains("ends on diffusion"));

        let mut cell = plat("t", BASE).unwrap();
        cell.add(Layer::Met1, Rect::new(1000, RAIL_MET1_WIDTH / 2 + MET1_SPACING - GRID, 1200, 600));
        assert!(spacing_error(&cell).contains("135 nm apart, less than 140 nm"));

        let mut cell = plat("t", BASE).unwrap();
        cell.add(Layer::Npc, Rect::new(3900, NPC_Y1 + NPC_SPACING - GRID, 4300, 2000));
        assert!(spacing_error(&cell).contains("265 nm apart, less than 270 nm"));

        let x_pad = Rect::new(CONTACT_X_X, BAND_CONTACT_Y0, CONTACT_X_X + LICON, BAND_CONTACT_Y0 + LICON).grow_xy(50, 80);
        assert!(spacing_error(&moved(Layer::Poly, x_pad, GRID, 0)).contains("205 nm apart, less than 210 nm"));

        let xb_wall = Rect::new(CONTACT_XB_BREAK_X, 635, CONTACT_XB_BREAK_X + LICON, 2005);
        assert!(spacing_error(&moved(Layer::Li1, xb_wall, GRID, 0)).contains("165 nm apart, less than 170 nm"));
    }

    #[test]
    fn notches_narrower_than_the_spacing_fail_unless_filled() {
        let low = Rect::new(0, 0, 500, 170);
        let high = Rect::new(0, 300, 500, 470);
        let joint = Rect::new(0, 0, 170, 470);
        assert_eq!(notch(&[low, high, joint], LI1_SPACING), Some((130, low, high)));
        assert_eq!(notch(&[low, high, joint, Rect::new(170, 170, 500, 300)], LI1_SPACING), None);
        assert_eq!(notch(&[low, high.translate(0, 40), joint.grow_xy(0, 40)], LI1_SPACING), None);

        // Corner to corner, a notch only where both corners are convex
        let corner = Rect::new(0, 0, 200, 200);
        let facing = Rect::new(300, 300, 500, 500);
        let path = [Rect::new(0, -600, 200, 0), Rect::new(0, -600, 1200, -400), Rect::new(1000, -600, 1200, 500), Rect::new(500, 300, 1200, 500)];
        assert_eq!(notch(&[corner, facing, path[0], path[1], path[2], path[3]], POLY_SPACING), Some((100, corner, facing)));
        let column = Rect::new(0, 0, 150, 300);
        let pad = Rect::new(210, 330, 500, 650);
        assert_eq!(notch(&[column, Rect::new(0, 300, 700, 450), pad], POLY_SPACING), None);

        let mut cell = Cell::new("t", Rect::new(0, 0, 1000, 1000));
        for rect in [low, high, joint] {
            cell.add(Layer::Li1, rect);
        }
        assert!(spacing_error(&cell).contains("leave a notch of 130 nm, less than 170 nm"));
    }

    // ------------------------------------------------------------------
    // Devices, pins and contacts
    // ------------------------------------------------------------------

    /// Every poly over diffusion as (p side, width, length), sorted.
    fn layout_gates(cell: &Cell) -> Vec<(bool, Coord, Coord)> {
        let mut areas: Vec<Rect> = Vec::new();
        for diff in cell.shapes_on(Layer::Diff) {
            for poly in cell.shapes_on(Layer::Poly) {
                if let Some(area) = diff.intersection(poly) {
                    if !areas.contains(&area) {
                        areas.push(area);
                    }
                }
            }
        }
        let mut gates: Vec<(bool, Coord, Coord)> = areas.iter().map(|area| (area.y0 > ROW_HEIGHT / 2, area.height(), area.width())).collect();
        gates.sort();
        gates
    }

    /// Devices of a CDL as (p side, width, length), sorted, from w and l in um.
    fn schematic_gates(text: &str) -> std::result::Result<Vec<(bool, Coord, Coord)>, String> {
        let mut gates = Vec::new();
        for line in text.lines().map(str::trim).filter(|line| line.starts_with(['X', 'x'])) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 8 {
                return Err(format!("short device line '{}'", line));
            }
            let value = |key: &str| -> std::result::Result<Coord, String> {
                let field = fields.iter().find_map(|field| field.to_lowercase().strip_prefix(key).map(str::to_string)).ok_or(format!("no {} on '{}'", key, line))?;
                let um: f64 = field.trim_end_matches('u').parse().map_err(|_| format!("unparsed size '{}'", field))?;
                Ok((um * 1000.0).round() as Coord)
            };
            gates.push((fields[5].to_lowercase().contains("pfet"), value("w=")?, value("l=")?));
        }
        gates.sort();
        Ok(gates)
    }

    fn schematic() -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/adslice_plat_1.cdl");
        std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
    }

    #[test]
    fn every_schematic_device_has_its_gate() {
        let cell = plat_1().unwrap();
        assert_eq!(schematic_gates(&schematic()).unwrap(), layout_gates(&cell));
        assert_eq!(layout_gates(&cell).len(), 14);
    }

    #[test]
    fn schematic_models_follow_the_widths() {
        for line in schematic().lines().filter(|line| line.starts_with('X')) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let width = schematic_gates(line).unwrap()[0].1;
            let polarity = if fields[5].contains("pfet") { Polarity::P } else { Polarity::N };
            assert_eq!(fields[5], polarity.model(width), "{}", line);
        }
    }

    #[test]
    fn garbled_schematic_sizes_fail() {
        let line = "XMP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15";
        assert_eq!(schematic_gates(line), Ok(vec![(true, 420, 150)]));
        assert!(schematic_gates(&line.replace("w=0.42", "w=0,42")).is_err());
        assert!(schematic_gates(&line.replace(" l=0.15", "")).is_err());
        assert!(schematic_gates("XMP1 n1 D VPWR").is_err());
    }

    #[test]
    fn widths_across_the_range_build() {
        for sizes in size_sets() {
            let cell = plat("t", sizes).unwrap();
            cell.check_grid().unwrap();
            assert_eq!(cell.boundary.width(), SITES * SITE_WIDTH);
            let mut expected: Vec<(bool, Coord, Coord)> = [sizes.mp1, sizes.mp2, sizes.mp3, sizes.mp4, sizes.mp5, sizes.mp6, sizes.mp7]
                .iter()
                .map(|width| (true, *width, GATE_LENGTH))
                .chain([sizes.mn1, sizes.mn2, sizes.mn3, sizes.mn4, sizes.mn5, sizes.mn6, sizes.mn7].iter().map(|width| (false, *width, GATE_LENGTH)))
                .collect();
            expected.sort();
            assert_eq!(layout_gates(&cell), expected, "{:?}", sizes);
        }
    }

    #[test]
    fn widths_out_of_range_fail_by_name() {
        let cases = [
            (Sizes { mp1: 415, ..PLAT_1 }, "mp1 width of 415 nm is outside 420..1000 nm"),
            (Sizes { mp1: 1005, ..PLAT_1 }, "mp1 width of 1005 nm is outside 420..1000 nm"),
            (Sizes { mp4: 620, ..PLAT_1 }, "mp4 width of 620 nm is outside 420..615 nm"),
            (Sizes { mp5: 1005, ..PLAT_1 }, "mp5 width of 1005 nm is outside 420..1000 nm"),
            (Sizes { mn1: 655, ..PLAT_1 }, "mn1 width of 655 nm is outside 360..650 nm"),
            (Sizes { mn2: 355, ..PLAT_1 }, "mn2 width of 355 nm is outside 360..555 nm"),
            (Sizes { mn5: 655, ..PLAT_1 }, "mn5 width of 655 nm is outside 360..650 nm"),
            (Sizes { mn3: 422, ..PLAT_1 }, "mn3 width of 422 nm is off the 5 nm grid"),
            (Sizes { mp6: 880, ..PLAT_1 }, "mp6 width of 880 nm is outside 420..875 nm"),
            (Sizes { mn6: 655, ..PLAT_1 }, "mn6 width of 655 nm is outside 360..650 nm"),
            (Sizes { mp7: 1005, ..PLAT_1 }, "mp7 width of 1005 nm is outside 420..1000 nm"),
            (Sizes { mn7: 630, ..PLAT_1 }, "mn7 width of 630 nm is outside 360..625 nm"),
        ];
        for (sizes, message) in cases {
            assert_eq!(plat("t", sizes).unwrap_err().0, format!("t: {}", message));
        }
        plat("t", Sizes { mp1: 1000, mp5: 1000, mn2: 360, mn1: 360, ..PLAT_1 }).unwrap();
    }

    #[test]
    fn keeper_widths_share_the_height_around_the_x_track() {
        plat("t", Sizes { mp4: 615, ..LOW_KEEPER }).unwrap();
        let error = plat("t", Sizes { mp4: 615, mn2: 365, ..LOW_KEEPER }).unwrap_err();
        assert!(error.0.contains("less than 170 nm"), "{}", error.0);
        plat("t", Sizes { mn3: 555, ..WIDEST_N }).unwrap();
        let error = plat("t", Sizes { mp3: 425, ..WIDEST_N }).unwrap_err();
        assert!(error.0.contains("less than 170 nm"), "{}", error.0);
    }

    #[test]
    fn band_contacts_stand_between_mp1_and_mn1() {
        // MN1 at its widest beside MP1 at 1.00 um leaves the contact at the least spacing on both sides
        let sizes = Sizes { mn1: 650, ..PLAT_1 };
        let cell = plat("t", sizes).unwrap();
        let contact = Rect::new(CONTACT_D_X, BAND_CONTACT_Y0, CONTACT_D_X + LICON, BAND_CONTACT_Y0 + LICON);
        assert!(poly_contacts(&cell).contains(&contact));
        let n_gap = cell.shapes_on(Layer::Diff).filter(|diff| diff.y0 < ROW_HEIGHT / 2).map(|diff| gap(&contact, diff)).min();
        let p_gap = cell.shapes_on(Layer::Diff).filter(|diff| diff.y0 > ROW_HEIGHT / 2).map(|diff| gap(&contact, diff)).min();
        assert_eq!((n_gap, p_gap), (Some(POLY_LICON_DIFF_SPACING), Some(POLY_LICON_PDIFF_SPACING + GRID)));
        assert!(spacing_error(&moved_in(sizes, Layer::Licon, contact, 0, -GRID)).contains("185 nm from diffusion"));
    }

    #[test]
    fn qb_contact_keeps_clear_of_the_output_pull_up() {
        let cell = plat_1().unwrap();
        let contact = Rect::new(CONTACT_QB_X, BAND_CONTACT_Y0, CONTACT_QB_X + LICON, BAND_CONTACT_Y0 + LICON);
        assert!(poly_contacts(&cell).contains(&contact));
        assert!(spacing_error(&moved_in(PLAT_1, Layer::Licon, contact, 0, 2 * GRID)).contains("230 nm from diffusion"));
    }

    #[test]
    fn band_contacts_on_x_and_xb_clear_the_widest_pull_downs() {
        // MN6 and MN7 at their widest leave both contacts at the least spacing to the n side
        let sizes = Sizes { mn6: 650, mn7: 625, mn5: 360, ..PLAT_1 };
        let cell = plat("t", sizes).unwrap();
        for x0 in [CONTACT_X_X, CONTACT_XB_BREAK_X] {
            let contact = Rect::new(x0, BAND_CONTACT_Y0, x0 + LICON, BAND_CONTACT_Y0 + LICON);
            assert!(poly_contacts(&cell).contains(&contact));
            let n_gap = cell.shapes_on(Layer::Diff).filter(|diff| diff.y0 < ROW_HEIGHT / 2).map(|diff| gap(&contact, diff)).min();
            assert_eq!(n_gap, Some(POLY_LICON_DIFF_SPACING));
            assert!(spacing_error(&moved_in(sizes, Layer::Licon, contact, 0, -GRID)).contains("185 nm from diffusion"));
        }
    }

    #[test]
    fn xb_contact_keeps_clear_of_the_keeper_inverter() {
        // MP6 is wider than MP3, so its diffusion starts just past the gate of MP3
        let cell = plat_1().unwrap();
        let contact = Rect::new(CONTACT_XB_X, 1660, CONTACT_XB_X + LICON, 1830);
        assert!(poly_contacts(&cell).contains(&contact));
        assert!(spacing_error(&moved_in(PLAT_1, Layer::Licon, contact, GRID, 0)).contains("230 nm from diffusion"));
    }

    #[test]
    fn xb_contact_takes_its_li1_upright_where_the_height_allows() {
        for (sizes, upright_li1) in [(PLAT_1, true), (Sizes { mp4: 615, ..LOW_KEEPER }, false)] {
            let cell = plat("t", sizes).unwrap();
            let contact = *poly_contacts(&cell).iter().find(|contact| contact.x0 == CONTACT_XB_X).unwrap();
            let li1: Vec<Rect> = cell.shapes_on(Layer::Li1).copied().collect();
            assert_eq!(li1.contains(&upright(&contact)), upright_li1, "{:?}", sizes);
            assert_eq!(li1.contains(&along(&contact)), !upright_li1, "{:?}", sizes);
        }
    }

    #[test]
    fn poly_contacts_clear_the_diffusion_across_the_widths() {
        for sizes in size_sets() {
            let cell = plat("t", sizes).unwrap();
            let contacts = poly_contacts(&cell);
            assert_eq!(contacts.len(), 8);
            for contact in &contacts {
                for diff in cell.shapes_on(Layer::Diff) {
                    let least = if diff.y0 > ROW_HEIGHT / 2 { POLY_LICON_PDIFF_SPACING } else { POLY_LICON_DIFF_SPACING };
                    assert!(gap(contact, diff) >= least, "{:?}: poly contact {:?} is near {:?}", sizes, contact, diff);
                }
            }
        }
    }

    #[test]
    fn no_poly_crosses_diffusion_outside_the_gates() {
        for sizes in size_sets() {
            let cell = plat("t", sizes).unwrap();
            for diff in cell.shapes_on(Layer::Diff) {
                for poly in cell.shapes_on(Layer::Poly) {
                    if poly.intersection(diff).is_some() {
                        assert_eq!(poly.width(), GATE_LENGTH, "{:?}: poly {:?} over {:?}", sizes, poly, diff);
                        assert!(poly.y0 < diff.y0 && poly.y1 > diff.y1, "{:?}: poly {:?} ends on {:?}", sizes, poly, diff);
                    } else {
                        assert!(gap(poly, diff) >= POLY_DIFF_SPACING, "{:?}: poly {:?} is near {:?}", sizes, poly, diff);
                    }
                }
            }
        }
    }

    #[test]
    fn every_poly_contact_lies_under_npc() {
        let cell = plat_1().unwrap();
        let npc: Vec<Rect> = cell.shapes_on(Layer::Npc).copied().collect();
        for contact in poly_contacts(&cell) {
            let needed = contact.grow(NPC_LICON_ENCLOSURE);
            let covered = crate::geometry::region::subtract(&needed, &npc);
            assert!(covered.is_empty(), "poly contact {:?} lacks npc at {:?}", contact, covered);
        }
    }

    /// A track crossing whose mcon fits inside the rectangle.
    fn covers_crossing(rect: &Rect) -> bool {
        (0..SITES).any(|i| {
            (0..8).any(|j| {
                let centre = (LI1_TRACK_X0 + i * LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + j * LI1_TRACK_Y_PITCH);
                rect.contains(&Rect::centred(centre.0, centre.1, MCON, MCON))
            })
        })
    }

    #[test]
    fn signal_pins_cover_a_track_crossing() {
        for sizes in size_sets() {
            let cell = plat("t", sizes).unwrap();
            for (name, direction, usage) in [
                ("D", Direction::Input, PinUse::Signal),
                ("P", Direction::Input, PinUse::Clock),
                ("PB", Direction::Input, PinUse::Clock),
                ("Q", Direction::Output, PinUse::Signal),
            ] {
                let pin = cell.pin(name).unwrap_or_else(|| panic!("no pin {}", name));
                assert_eq!((pin.direction, pin.usage), (direction, usage), "{}", name);
                assert!(pin.shapes.iter().all(|shape| shape.layer == Layer::Li1), "{} leaves li1", name);
                assert!(pin.shapes.iter().any(|shape| covers_crossing(&shape.rect)), "{:?}: {} covers no track crossing", sizes, name);
            }
            assert_eq!(cell.pins.len(), 8);
        }
    }

    #[test]
    fn met1_beyond_the_rails_is_the_pb_strap() {
        let cell = plat_1().unwrap();
        let width = cell.boundary.width();
        let strap: Vec<Rect> = cell.shapes_on(Layer::Met1).filter(|rect| rect.width() != width).copied().collect();
        assert_eq!(strap.len(), 3);
        let mcons: Vec<Rect> = cell.shapes_on(Layer::Mcon).filter(|mcon| strap.iter().any(|rect| rect.contains(mcon))).copied().collect();
        assert_eq!(mcons.len(), 2);
        for mcon in mcons {
            let pb = cell.pin("PB").unwrap();
            assert!(pb.shapes.iter().any(|shape| shape.rect.contains(&mcon)), "mcon {:?} is off the PB li1", mcon);
        }
        for rect in strap {
            assert!(rect.x0 >= measured("met1_edge") && rect.x1 <= width - measured("met1_edge"), "{:?}", rect);
        }
    }
}
