// ------------------------------------------------------------------
// plsgen.rs    Pulse generator for a column of pulsed latches
// ------------------------------------------------------------------

use super::{row_cell, NDIFF_Y0, NPC_Y0, NPC_Y1, PDIFF_Y1};
use crate::devices::{Polarity, Stack};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect, GRID};
use crate::rules::*;
use crate::{fail, Result};

// ------------------------------------------------------------------
// Chain and driver sizes
// ------------------------------------------------------------------

/// One inverter of the delay chain, widths in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stage {
    pub nfet: Coord,
    pub pfet: Coord,
}

/// Device widths of a two-input driver in nm. Each device is drawn as two legs of half
/// its width. For the NOR the pull-ups are the series pair, for the NAND the pull-downs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Driver {
    pub nfet: Coord,
    pub pfet: Coord,
}

/// The chain from CLK (taps c1 to cK, one for each stage) and the two drivers,
/// P = NOR(c_a, c_b) and PB = NAND(c_c, c_d).
#[derive(Clone, Copy, Debug)]
pub struct Sizes {
    pub stages: &'static [Stage],
    pub nor_taps: (usize, usize),
    pub nand_taps: (usize, usize),
    pub nor: Driver,
    pub nand: Driver,
}

const MINIMUM: Stage = Stage { nfet: 420, pfet: 420 };

/// Provisional sizing until the schematic sizing bench gives its own.
pub const PLSGEN_1: Sizes = Sizes {
    stages:    &[MINIMUM; 5],
    nor_taps:  (1, 4),
    nand_taps: (2, 5),
    nor:       Driver { nfet: 840, pfet: 1260 },
    nand:      Driver { nfet: 840, pfet: 1000 },
};

pub fn plsgen_1() -> Result<Cell> {
    plsgen("adslice_plsgen_1", &PLSGEN_1)
}

// ------------------------------------------------------------------
// Heights in the row
// ------------------------------------------------------------------

/// Poly contact rows. The middle row lies in the template's npc band. The CLK contact sits
/// in the low row and the first NOR contact in the high row, each with its own nitride cut,
/// because the two gates are too close for pads at one height.
const LOW_ROW: Coord = NDIFF_Y0 + 420 + POLY_LICON_DIFF_SPACING;
const MIDDLE_ROW: Coord = NPC_Y0 + NPC_LICON_ENCLOSURE;
const HIGH_ROW: Coord = MIDDLE_ROW + LICON + 2 * MET1_MCON_ENCLOSURE + MET1_SPACING;

const MET1_SPACING: Coord = 140;

// Magic's licon.9 and psdm.5a keep a poly contact 235 nm from p diffusion
const POLY_LICON_PDIFF_SPACING: Coord = 235;

/// Horizontal li1 runs: the P join above the n supply stubs and the PB join above the
/// high row.
const N_STUB_TOP: Coord = NDIFF_Y0 + DIFF_LICON_ENCLOSURE_ONE + LICON + LI1_LICON_ENCLOSURE_ONE;
const P_STUB_BOTTOM: Coord = PDIFF_Y1 - DIFF_LICON_ENCLOSURE_ONE - LICON - LI1_LICON_ENCLOSURE_ONE;
const LOW_RUN: (Coord, Coord) = (N_STUB_TOP + LI1_SPACING, N_STUB_TOP + LI1_SPACING + LI1_WIDTH);
const HIGH_RUN: (Coord, Coord) = (HIGH_ROW + LICON + LI1_SPACING, HIGH_ROW + LICON + LI1_SPACING + LI1_WIDTH);

/// Diffusion contact rows, one next to each rail.
const N_CONTACT: (Coord, Coord) = (NDIFF_Y0 + DIFF_LICON_ENCLOSURE_ONE, NDIFF_Y0 + DIFF_LICON_ENCLOSURE_ONE + LICON);
const P_CONTACT: (Coord, Coord) = (PDIFF_Y1 - DIFF_LICON_ENCLOSURE_ONE - LICON, PDIFF_Y1 - DIFF_LICON_ENCLOSURE_ONE);

// ------------------------------------------------------------------
// Placement
// ------------------------------------------------------------------

const FIRST_GATE: Coord = 400;
const PITCH: Coord = GATE_LENGTH + 2 * LICON_GATE_SPACING + LICON;

/// A diffusion step between two gates needs this pitch.
const STEP_PITCH: Coord = GATE_LENGTH + POLY_DIFF_SPACING + DIFF_POLY_EXTENSION;

/// A poly contact beside a gate whose other side is a signal column. Its li1 keeps the li1
/// spacing from that column, and its pad the poly spacing from the next gate.
const BESIDE: Coord = LI1_SPACING - LICON_GATE_SPACING;
const BESIDE_PITCH: Coord = BESIDE + LICON + POLY_LICON_ENCLOSURE + POLY_SPACING;

/// The first gate of a group is contacted in the gap before it, on the previous group's
/// last column, so that gap holds a pad and the li1 spacing to the group's first column.
const BREAK_PITCH: Coord = GATE_LENGTH + POLY_SPACING + POLY_LICON_ENCLOSURE + LICON + LI1_SPACING + LICON + LICON_GATE_SPACING;

const LEGS: Coord = 2;

/// The widths of the n and p devices of a gate column.
#[derive(Clone, Copy, Debug)]
struct Gate {
    nfet: Coord,
    pfet: Coord,
}

/// Net names: the taps are 1 to K, CLK is 0.
fn tap(index: usize) -> String {
    if index == 0 {
        "CLK".to_string()
    } else {
        format!("c{}", index)
    }
}

/// Checks the chain and driver sizes against the floorplan and the row.
pub fn check_sizes(name: &str, sizes: &Sizes) -> Result<()> {
    let count = sizes.stages.len();
    if count < 5 || count % 2 == 0 {
        fail!("{}: the chain needs an odd number of stages, five or more, not {}", name, count);
    }
    if sizes.nor_taps != (1, count - 1) || sizes.nand_taps != (2, count) {
        fail!(
            "{}: the floorplan takes P = NOR(c1, c{}) and PB = NAND(c2, c{}), not NOR(c{}, c{}) and NAND(c{}, c{})",
            name, count - 1, count, sizes.nor_taps.0, sizes.nor_taps.1, sizes.nand_taps.0, sizes.nand_taps.1
        );
    }
    let mut checks: Vec<(String, Coord, Coord, Coord)> = Vec::new();
    let high = PDIFF_Y1 - HIGH_ROW - LICON - POLY_LICON_PDIFF_SPACING;
    for (index, stage) in sizes.stages.iter().enumerate() {
        // The low and high row contacts sit next to the first stage
        let (nmost, pmost) = if index == 0 { (420, high) } else { (650, 1000) };
        checks.push((format!("stage {} nfet", index + 1), stage.nfet, NFET_MIN_WIDTH, nmost));
        checks.push((format!("stage {} pfet", index + 1), stage.pfet, PFET_MIN_WIDTH, pmost));
    }
    let legs = [
        ("NOR nfet", sizes.nor.nfet, NFET_MIN_WIDTH, 420),
        ("NOR pfet", sizes.nor.pfet, PFET_MIN_WIDTH, high),
        ("NAND nfet", sizes.nand.nfet, NFET_MIN_WIDTH, 650),
        ("NAND pfet", sizes.nand.pfet, PFET_MIN_WIDTH, 1000),
    ];
    for (device, width, least, most) in legs {
        if width % (LEGS * GRID) != 0 {
            fail!("{}: {} width of {} nm does not split into legs on the {} nm grid", name, device, width, GRID);
        }
        checks.push((format!("{} leg", device), width / LEGS, least, most));
    }
    for (device, width, least, most) in checks {
        if width < least || width > most {
            fail!("{}: {} width of {} nm is outside {}..{} nm", name, device, width, least, most);
        }
        if width % GRID != 0 {
            fail!("{}: {} width of {} nm is off the {} nm grid", name, device, width, GRID);
        }
    }
    Ok(())
}

/// The groups of gate columns, left to right. The first holds stage 1, the NOR and
/// stage 2, the middle ones the stages in pairs, the last stage K and the NAND.
fn groups(sizes: &Sizes) -> Vec<Vec<Gate>> {
    let count = sizes.stages.len();
    let stage = |index: usize| Gate { nfet: sizes.stages[index - 1].nfet, pfet: sizes.stages[index - 1].pfet };
    let nor = || Gate { nfet: sizes.nor.nfet / LEGS, pfet: sizes.nor.pfet / LEGS };
    let nand = || Gate { nfet: sizes.nand.nfet / LEGS, pfet: sizes.nand.pfet / LEGS };
    let mut groups = vec![vec![stage(1), nor(), nor(), nor(), nor(), stage(2)]];
    for first in (3..count - 1).step_by(2) {
        groups.push(vec![stage(first), stage(first + 1)]);
    }
    groups.push(vec![stage(count), nand(), nand(), nand(), nand()]);
    groups
}

fn pitch(left: &Gate, right: &Gate) -> Coord {
    if left.nfet != right.nfet || left.pfet != right.pfet {
        STEP_PITCH
    } else {
        PITCH
    }
}

/// Left edges of every gate, group by group.
fn place(groups: &[Vec<Gate>]) -> Vec<Vec<Coord>> {
    let mut placed: Vec<Vec<Coord>> = Vec::new();
    let mut x = FIRST_GATE;
    for (index, group) in groups.iter().enumerate() {
        if index > 0 {
            x += BREAK_PITCH;
        }
        let mut edges = vec![x];
        for slot in 1..group.len() {
            // CLK, the second stage of a pair and the first NAND gate take a contact beside them
            let step = pitch(&group[slot - 1], &group[slot]);
            x += if slot == 1 { step.max(BESIDE_PITCH) } else { step };
            edges.push(x);
        }
        placed.push(edges);
    }
    placed
}

/// Sites that a set of sizes needs, from the last contact column and the kit's diffusion
/// keep-out at the side, or from the strap to the last NAND gate and the met1 keep-out.
pub fn sites(sizes: &Sizes) -> Coord {
    let placed = place(&groups(sizes));
    let last = placed[placed.len() - 1][placed[placed.len() - 1].len() - 1];
    let diffusion = last + GATE_LENGTH + LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE + measured("diff_edge");
    let strap = last + (GATE_LENGTH + LICON) / 2 + MET1_MCON_ENCLOSURE_ONE + measured("met1_edge");
    (diffusion.max(strap) + SITE_WIDTH - 1) / SITE_WIDTH
}

// ------------------------------------------------------------------
// Drawing helpers
// ------------------------------------------------------------------

fn licon_at(x0: Coord, y0: Coord) -> Rect {
    Rect::new(x0, y0, x0 + LICON, y0 + LICON)
}

/// A poly contact with 50 nm of poly beside it and 80 nm above and below.
fn poly_contact(cell: &mut Cell, contact: Rect) -> Rect {
    let pad = contact.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_ENCLOSURE_ONE);
    cell.add(Layer::Poly, pad);
    cell.add(Layer::Licon, contact);
    pad
}

/// li1 over a contact, reaching past it along the row.
fn along(contact: &Rect) -> Rect {
    contact.grow_xy(LI1_LICON_ENCLOSURE_ONE, 0)
}

/// li1 over a contact, reaching past it up and down.
fn upright(contact: &Rect) -> Rect {
    contact.grow_xy(0, LI1_LICON_ENCLOSURE_ONE)
}

/// Distance between two rectangles along the axis that separates them most.
fn gap(a: &Rect, b: &Rect) -> Coord {
    (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
}

/// li1 shapes by net, so that pins and checks can tell the nets apart.
#[derive(Default)]
struct Wires {
    li1: Vec<(String, Rect)>,
    met1: Vec<(String, Rect)>,
}

impl Wires {
    fn li1(&mut self, net: &str, rect: Rect) {
        self.li1.push((net.to_string(), rect));
    }
}

/// A pin on a li1 track crossing: the mcon-sized square there, or that square widened along
/// a row or column to reach a shape of the net. It must overlap the net, keep the li1
/// spacing from every shape it does not overlap and leave room for a met1 landing clear
/// of the cell's met1.
fn pin_rect(net: &str, wires: &Wires, width: Coord) -> Option<Rect> {
    let columns = (width - LI1_TRACK_X0) / LI1_TRACK_X_PITCH + 1;
    let rows = (ROW_HEIGHT - LI1_TRACK_Y0) / LI1_TRACK_Y_PITCH + 1;
    let own: Vec<Rect> = wires.li1.iter().filter(|(name, _)| name == net).map(|(_, rect)| *rect).collect();
    for row in 1..rows - 1 {
        for column in 0..columns {
            let x = LI1_TRACK_X0 + column * LI1_TRACK_X_PITCH;
            let y = LI1_TRACK_Y0 + row * LI1_TRACK_Y_PITCH;
            let square = Rect::centred(x, y, MCON, MCON);
            let landings = [square.grow_xy(MET1_MCON_ENCLOSURE_ONE, MET1_MCON_ENCLOSURE), square.grow_xy(MET1_MCON_ENCLOSURE, MET1_MCON_ENCLOSURE_ONE)];
            if !landings.iter().any(|landing| wires.met1.iter().all(|(_, rect)| gap(rect, landing) >= MET1_SPACING)) {
                continue;
            }

            // The square, then the square stretched to each shape of the net in its row or column
            let mut candidates = vec![square];
            for rect in &own {
                let row_part = Rect::new(rect.x0, square.y0.max(rect.y0), rect.x1, square.y1.min(rect.y1));
                let column_part = Rect::new(square.x0.max(rect.x0), rect.y0, square.x1.min(rect.x1), rect.y1);
                for part in [row_part, column_part] {
                    if part.y0 < part.y1 && part.x0 < part.x1 {
                        candidates.push(square.union(&part));
                    }
                }
            }
            for pin in candidates {
                if pin.x0 < measured("li1_edge") || pin.x1 > width - measured("li1_edge") {
                    continue;
                }
                // A pin that stops short of a shape of its own net would leave a notch
                let touches = own.iter().any(|rect| rect.intersection(&pin).is_some());
                let clear = wires.li1.iter().all(|(name, rect)| gap(rect, &pin) >= LI1_SPACING || (name == net && rect.intersection(&pin).is_some()));
                if touches && clear {
                    return Some(pin);
                }
            }
        }
    }
    None
}

// ------------------------------------------------------------------
// Generator
// ------------------------------------------------------------------

pub fn plsgen(name: &str, sizes: &Sizes) -> Result<Cell> {
    check_sizes(name, sizes)?;
    let count = sizes.stages.len();
    let groups = groups(sizes);
    let placed = place(&groups);
    let width_sites = sites(sizes);
    let mut cell = row_cell(name, width_sites)?;
    let width = cell.boundary.width();
    let mut wires = Wires::default();
    let reach = LI1_LICON_ENCLOSURE_ONE;
    let last = groups.len() - 1;

    // Stacks
    let mut stacks = Vec::new();
    for (group, edges) in groups.iter().zip(&placed) {
        let nwidths: Vec<Coord> = group.iter().map(|gate| gate.nfet).collect();
        let pwidths: Vec<Coord> = group.iter().map(|gate| gate.pfet).collect();
        let n = Stack::new(Polarity::N, edges, &nwidths, NDIFF_Y0)?;
        let p = Stack::new(Polarity::P, edges, &pwidths, PDIFF_Y1)?;
        stacks.push((n, p));
    }

    // Column nets, n side then p side; "" leaves a series node uncontacted
    // first group: c1 | CLK | S | c1 | P,m | cK-1 | S,P | cK-1 | P,m | c1 | S | c1 | c2
    // pairs:       c(i) | c(i-1) | S | c(i) | c(i+1)
    // last group:  cK | cK-1 | S | cK | m,PB | c2 | PB,S | c2 | m,PB | cK | S
    let mut columns: Vec<Vec<(String, String)>> = Vec::new();
    let both = |net: &str| (net.to_string(), net.to_string());
    let supply = ("VGND".to_string(), "VPWR".to_string());
    columns.push(vec![
        both("c1"),
        supply.clone(),
        ("P".into(), "".into()),
        ("VGND".into(), "P".into()),
        ("P".into(), "".into()),
        supply.clone(),
        both("c2"),
    ]);
    for first in (3..count - 1).step_by(2) {
        columns.push(vec![both(&tap(first)), supply.clone(), both(&tap(first + 1))]);
    }
    columns.push(vec![
        both(&tap(count)),
        supply.clone(),
        ("".into(), "PB".into()),
        ("PB".into(), "VPWR".into()),
        ("".into(), "PB".into()),
        supply.clone(),
    ]);

    // Diffusion, gates and contacts, one row next to each rail
    for ((n, p), nets) in stacks.iter().zip(&columns) {
        let rows = |net: &String| if net.is_empty() { vec![] } else { vec![0] };
        let ncontacts: Vec<Vec<usize>> = nets.iter().map(|(net, _)| rows(net)).collect();
        let pcontacts: Vec<Vec<usize>> = nets.iter().map(|(_, net)| rows(net)).collect();
        n.draw(&mut cell, &ncontacts)?;
        p.draw(&mut cell, &pcontacts)?;
        for index in 0..n.gates.len() {
            cell.add(Layer::Poly, Rect::new(n.gates[index], n.gate(index).y1, n.gates[index] + GATE_LENGTH, p.gate(index).y0));
        }
        for (column, (nnet, pnet)) in nets.iter().enumerate() {
            let (x0, x1) = n.columns()[column];
            match nnet.as_str() {
                "" => {}
                "VGND" => wires.li1("VGND", Rect::new(x0, 0, x1, N_STUB_TOP)),
                net => wires.li1(net, along(&Rect::new(x0, N_CONTACT.0, x1, N_CONTACT.1))),
            }
            match pnet.as_str() {
                "" => {}
                "VPWR" => wires.li1("VPWR", Rect::new(x0, P_STUB_BOTTOM, x1, ROW_HEIGHT)),
                net => wires.li1(net, along(&Rect::new(x0, P_CONTACT.0, x1, P_CONTACT.1))),
            }
        }
    }
    let column = |group: usize, index: usize| stacks[group].0.columns()[index];
    let gate = |group: usize, index: usize| placed[group][index];

    // Chain outputs join their n and p contacts
    let mut outputs = vec![(0, 0, "c1".to_string()), (0, 6, "c2".to_string())];
    for (offset, first) in (3..count - 1).step_by(2).enumerate() {
        outputs.push((offset + 1, 0, tap(first)));
        outputs.push((offset + 1, 2, tap(first + 1)));
    }
    outputs.push((last, 0, tap(count)));
    for (group, index, net) in &outputs {
        let (x0, x1) = column(*group, *index);
        wires.li1(net, Rect::new(x0, N_CONTACT.0, x1, P_CONTACT.1));
    }

    // Middle row contacts and bars
    let middle = |x0: Coord| licon_at(x0, MIDDLE_ROW);
    let bar = |cell: &mut Cell, left: Coord, right: Coord| {
        let y = (MIDDLE_ROW - POLY_LICON_ENCLOSURE_ONE, MIDDLE_ROW + LICON + POLY_LICON_ENCLOSURE_ONE);
        cell.add(Layer::Poly, Rect::new(left, y.0, right, y.1));
    };

    // ---- First group: stage 1, the NOR and stage 2 ----

    // CLK in the low row beside its gate
    let clk = licon_at(gate(0, 0) + BESIDE, LOW_ROW);
    poly_contact(&mut cell, clk);
    wires.li1("CLK", upright(&clk));

    // First NOR gate in the high row, joined to the c1 output along the strap track
    let first_nor = licon_at(gate(0, 1) + (GATE_LENGTH - LICON) / 2, HIGH_ROW);
    poly_contact(&mut cell, first_nor);
    wires.li1("c1", along(&first_nor));
    wires.li1("c1", Rect::new(column(0, 0).0, HIGH_ROW, first_nor.x1, HIGH_ROW + LICON));

    // Inner NOR gates barred, contacted over their shared column
    let inner_nor = middle(column(0, 3).0);
    bar(&mut cell, gate(0, 2), gate(0, 3) + GATE_LENGTH);
    poly_contact(&mut cell, inner_nor);
    wires.li1(&tap(count - 1), along(&inner_nor));

    // Last NOR gate and stage 2 barred, contacted over the supply column between them
    let outer_nor = middle(column(0, 5).0);
    bar(&mut cell, gate(0, 4), gate(0, 5) + GATE_LENGTH);
    poly_contact(&mut cell, outer_nor);
    wires.li1("c1", Rect::new(outer_nor.x0, outer_nor.y0 - reach, outer_nor.x1, HIGH_ROW + LICON));

    // P: the outer n contacts join above the n row, the p contact runs over the series node
    // to the right n contact's column, which carries P up the row
    let (k2, k3, k4) = (column(0, 2), column(0, 3), column(0, 4));
    wires.li1("P", Rect::new(k2.0, N_CONTACT.0, k2.1, LOW_RUN.1));
    wires.li1("P", Rect::new(k2.0, LOW_RUN.0, k4.1, LOW_RUN.1));
    wires.li1("P", Rect::new(k4.0, N_CONTACT.0, k4.1, P_CONTACT.1));
    wires.li1("P", Rect::new(k3.0, P_CONTACT.0, k4.1, P_CONTACT.1));

    // ---- Breaks and pairs ----

    // The first gate of every later group reaches back under its output column to a
    // contact that touches the previous group's last output
    for group in 1..=last {
        let previous = placed[group - 1].len() - 1;
        let net = tap(if group == last { count - 1 } else { 2 * group });
        let contact = middle(gate(group - 1, previous) + GATE_LENGTH + POLY_SPACING + POLY_LICON_ENCLOSURE);
        let pad = poly_contact(&mut cell, contact);
        bar(&mut cell, pad.x0, gate(group, 0) + GATE_LENGTH);
        let output = column(group - 1, columns[group - 1].len() - 1);
        wires.li1(&net, Rect::new(output.0, contact.y0 - reach, contact.x1, contact.y1 + reach));
        if contact.x1 + LI1_SPACING > column(group, 0).0 {
            fail!("{}: the contact of gate group {} reaches its output column", name, group);
        }
    }

    // Second stage of a pair, contacted beside it and fed along the middle row
    for group in 1..last {
        let contact = middle(gate(group, 1) + GATE_LENGTH + LICON_GATE_SPACING - LI1_SPACING - LICON);
        poly_contact(&mut cell, contact);
        let net = tap(2 * group + 1);
        wires.li1(&net, upright(&contact));
        wires.li1(&net, Rect::new(column(group, 0).0, contact.y0, contact.x1, contact.y1));
    }

    // ---- Last group: stage K and the NAND ----

    // First NAND gate beside it, fed from the stage K output along the middle row
    let first_nand = middle(gate(last, 1) + GATE_LENGTH + LICON_GATE_SPACING - LI1_SPACING - LICON);
    poly_contact(&mut cell, first_nand);
    wires.li1(&tap(count), upright(&first_nand));
    wires.li1(&tap(count), Rect::new(column(last, 0).0, first_nand.y0, first_nand.x1, first_nand.y1));

    // Inner NAND gates barred, contacted over their shared column and raised to the strap track
    let inner_nand = middle(column(last, 3).0);
    bar(&mut cell, gate(last, 2), gate(last, 3) + GATE_LENGTH);
    poly_contact(&mut cell, inner_nand);
    wires.li1("c2", Rect::new(inner_nand.x0, inner_nand.y0 - reach, inner_nand.x1, HIGH_ROW + LICON));

    // Last NAND gate on itself
    let last_gate = gate(last, 4);
    let last_nand = middle(last_gate + (GATE_LENGTH - LICON) / 2);
    poly_contact(&mut cell, last_nand);
    wires.li1(&tap(count), along(&last_nand));

    // PB: the n contact runs over the series node to the left p contact's column, which
    // carries PB up the row, and the p contacts join below the p row
    let (k2, k3, k4) = (column(last, 2), column(last, 3), column(last, 4));
    wires.li1("PB", Rect::new(k2.0, N_CONTACT.0, k3.1, N_CONTACT.1));
    wires.li1("PB", Rect::new(k2.0, N_CONTACT.0, k2.1, P_CONTACT.1));
    wires.li1("PB", Rect::new(k2.0, HIGH_RUN.0, k4.1, HIGH_RUN.1));
    wires.li1("PB", Rect::new(k4.0, HIGH_RUN.0, k4.1, P_CONTACT.1));

    // ---- Nitride cut over the contacts outside the band ----
    for contact in [clk, first_nor] {
        let cut = contact.grow(NPC_LICON_ENCLOSURE);
        let cut = Rect::new(cut.x0, cut.y0.min(NPC_Y0), cut.x1, cut.y1.max(NPC_Y1));
        cell.add(Layer::Npc, cut);
    }

    // ---- met1 straps ----
    // Two strap heights, over the middle contact row and over the high row. Each strap
    // lands with an mcon at both ends.
    let strap = |wires: &mut Wires, cell: &mut Cell, net: &str, left: Rect, right: Rect| {
        for mcon in [left, right] {
            cell.add(Layer::Mcon, mcon);
        }
        let metal = Rect::new(left.x0 - MET1_MCON_ENCLOSURE_ONE, left.y0 - MET1_MCON_ENCLOSURE, right.x1 + MET1_MCON_ENCLOSURE_ONE, left.y1 + MET1_MCON_ENCLOSURE);
        cell.add(Layer::Met1, metal);
        wires.met1.push((net.to_string(), metal));
    };
    let high = |x0: Coord| licon_at(x0, HIGH_ROW);
    let last_middle_output = column(last - 1, columns[last - 1].len() - 1);
    strap(&mut wires, &mut cell, "c1", high(first_nor.x0), high(outer_nor.x0));
    strap(&mut wires, &mut cell, &tap(count - 1), middle(inner_nor.x0), middle(last_middle_output.0));
    strap(&mut wires, &mut cell, "c2", high(column(0, 6).0), high(inner_nand.x0));
    strap(&mut wires, &mut cell, &tap(count), middle(first_nand.x0), middle(last_nand.x0));
    for (_, rect) in &wires.met1 {
        if rect.x0 < measured("met1_edge") || rect.x1 > width - measured("met1_edge") {
            fail!("{}: met1 strap {:?} is within {} nm of a side", name, rect, measured("met1_edge"));
        }
    }

    // Rails, for the pin landings only
    for (net, centre) in [("VGND", 0), ("VPWR", ROW_HEIGHT)] {
        wires.met1.push((net.to_string(), Rect::new(0, centre - RAIL_MET1_WIDTH / 2, width, centre + RAIL_MET1_WIDTH / 2)));
    }

    // ---- li1 spacing between nets ----
    for (index, (net, rect)) in wires.li1.iter().enumerate() {
        for (other, second) in &wires.li1[index + 1..] {
            if net != other && gap(rect, second) < LI1_SPACING {
                fail!("{}: li1 of {} at {:?} is within {} nm of {} at {:?}", name, net, rect, LI1_SPACING, other, second);
            }
        }
        if rect.x0 < measured("li1_edge") || rect.x1 > width - measured("li1_edge") {
            fail!("{}: li1 of {} at {:?} is within {} nm of a side", name, net, rect, measured("li1_edge"));
        }
    }

    // ---- Pins ----
    let mut pins = Vec::new();
    for (net, direction, usage) in [("CLK", Direction::Input, PinUse::Clock), ("P", Direction::Output, PinUse::Signal), ("PB", Direction::Output, PinUse::Signal)] {
        match pin_rect(net, &wires, width) {
            Some(square) => pins.push((net, direction, usage, square)),
            None => fail!("{}: no li1 track crossing is free for pin {}", name, net),
        }
    }
    for (net, direction, usage, square) in pins {
        cell.add_pin(net, direction, usage, Layer::Li1, square)?;
    }

    // li1 of the nets, the pins' into their ports
    for (net, rect) in &wires.li1 {
        match net.as_str() {
            "CLK" | "P" | "PB" => cell.add_net_shape(net, Layer::Li1, *rect)?,
            _ => cell.add(Layer::Li1, *rect),
        }
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SEVEN: [Stage; 7] = [MINIMUM; 7];

    /// Poly over diffusion of every gate, as (p side, width, length), once each.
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

    /// Devices of a CDL as (p side, width, length), each m counted, with their names.
    fn schematic_gates(text: &str) -> std::result::Result<Vec<(String, (bool, Coord, Coord))>, String> {
        let mut devices = Vec::new();
        for line in text.lines().map(str::trim).filter(|line| line.starts_with(['X', 'x'])) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 8 {
                return Err(format!("short device line '{}'", line));
            }
            let value = |key: &str| -> Option<&str> { fields.iter().find_map(|field| field.strip_prefix(key)) };
            let nm = |key: &str| -> std::result::Result<Coord, String> {
                let text = value(key).ok_or(format!("no {} on '{}'", key, line))?;
                let number: f64 = text.parse().map_err(|_| format!("unparsed {}{} on '{}'", key, text, line))?;
                Ok((number * 1000.0).round() as Coord)
            };
            let count: usize = match value("m=") {
                Some(text) => text.parse().map_err(|_| format!("unparsed m on '{}'", line))?,
                None => 1,
            };
            let gate = (fields[5].contains("pfet"), nm("w=")?, nm("l=")?);
            for _ in 0..count {
                devices.push((fields[0].to_string(), gate));
            }
        }
        Ok(devices)
    }

    fn schematic() -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/adslice_plsgen_1.cdl");
        std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
    }

    /// A track crossing whose mcon fits inside the rectangle.
    fn covers_crossing(rect: &Rect) -> bool {
        (0..20).any(|i| {
            (0..8).any(|j| rect.contains(&Rect::centred(LI1_TRACK_X0 + i * LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + j * LI1_TRACK_Y_PITCH, MCON, MCON)))
        })
    }

    // ------------------------------------------------------------------
    // Cell
    // ------------------------------------------------------------------

    #[test]
    fn fits_seventeen_sites() {
        let cell = plsgen_1().unwrap();
        assert_eq!(sites(&PLSGEN_1), 17);
        assert_eq!(cell.boundary.width(), 17 * SITE_WIDTH);
        let extent = cell.extent().unwrap();
        assert!(extent.x0 >= -measured("nwell_overhang_x") && extent.x1 <= cell.boundary.x1 + measured("nwell_overhang_x"));
    }

    #[test]
    fn pins_cover_a_track_crossing() {
        let cell = plsgen_1().unwrap();
        for (name, direction, usage) in [("CLK", Direction::Input, PinUse::Clock), ("P", Direction::Output, PinUse::Signal), ("PB", Direction::Output, PinUse::Signal)] {
            let pin = cell.pin(name).unwrap_or_else(|| panic!("no pin {}", name));
            assert_eq!((pin.direction, pin.usage), (direction, usage), "{}", name);
            assert!(pin.shapes.iter().all(|shape| shape.layer == Layer::Li1), "{} leaves li1", name);
            assert!(pin.shapes.iter().any(|shape| covers_crossing(&shape.rect)), "{} covers no track crossing", name);
        }
        assert_eq!(cell.pins.len(), 7);
    }

    #[test]
    fn met1_inside_is_four_straps_on_their_mcons() {
        let cell = plsgen_1().unwrap();
        let width = cell.boundary.width();
        let straps: Vec<&Rect> = cell.shapes_on(Layer::Met1).filter(|rect| rect.width() != width).collect();
        assert_eq!(straps.len(), 4);
        for strap in straps {
            assert_eq!(strap.height(), MCON + 2 * MET1_MCON_ENCLOSURE, "{:?}", strap);
            assert!(strap.x0 >= measured("met1_edge") && strap.x1 <= width - measured("met1_edge"), "{:?}", strap);
            let ends = cell.shapes_on(Layer::Mcon).filter(|mcon| strap.contains(mcon)).count();
            assert_eq!(ends, 2, "{:?}", strap);
        }
    }

    #[test]
    fn every_schematic_device_has_a_gate() {
        let cell = plsgen_1().unwrap();
        let mut gates = layout_gates(&cell);
        let mut missing = Vec::new();
        for (name, device) in schematic_gates(&schematic()).unwrap() {
            match gates.iter().position(|gate| *gate == device) {
                Some(index) => {
                    gates.remove(index);
                }
                None => missing.push(format!("{} {:?}", name, device)),
            }
        }
        assert!(missing.is_empty() && gates.is_empty(), "schematic only: {:?}, layout only: {:?}", missing, gates);

        // Ten chain devices, eight NOR legs and eight NAND legs
        let all = layout_gates(&cell);
        assert_eq!(all.len(), 26);
        assert_eq!(all.iter().filter(|gate| gate.0).count(), 13);
    }

    #[test]
    fn schematic_reader_refuses_garbled_sizes() {
        let line = "XMN6 P c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2";
        assert_eq!(schematic_gates(line).unwrap().len(), 2);
        assert!(schematic_gates(&line.replace("w=0.42", "w=0,42")).is_err());
        assert!(schematic_gates(&line.replace(" l=0.15", "")).is_err());
        assert!(schematic_gates(&line.replace("m=2", "m=two")).is_err());
        assert!(schematic_gates("XMN6 P c1 VGND").is_err());
    }

    #[test]
    fn every_poly_contact_lies_under_npc() {
        let cell = plsgen_1().unwrap();
        let npc: Vec<Rect> = cell.shapes_on(Layer::Npc).copied().collect();
        let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
        let contacts: Vec<Rect> = cell.shapes_on(Layer::Licon).filter(|licon| poly.iter().any(|rect| rect.contains(licon))).copied().collect();
        assert_eq!(contacts.len(), 10);
        for contact in contacts {
            let needed = contact.grow(NPC_LICON_ENCLOSURE);
            let covered = crate::geometry::region::union_area(&npc.iter().filter_map(|rect| rect.intersection(&needed)).collect::<Vec<_>>());
            assert_eq!(covered, needed.area(), "poly contact {:?} lacks npc", contact);
        }
    }

    // ------------------------------------------------------------------
    // Sizes and taps
    // ------------------------------------------------------------------

    fn with(change: impl Fn(&mut Sizes)) -> Sizes {
        let mut sizes = PLSGEN_1;
        change(&mut sizes);
        sizes
    }

    #[test]
    fn widths_just_past_their_limits_fail_by_name() {
        static WIDE_FIRST: [Stage; 5] = [Stage { nfet: 425, pfet: 420 }, MINIMUM, MINIMUM, MINIMUM, MINIMUM];
        static WIDE_SECOND: [Stage; 5] = [MINIMUM, Stage { nfet: 655, pfet: 420 }, MINIMUM, MINIMUM, MINIMUM];
        static NARROW_PFET: [Stage; 5] = [MINIMUM, MINIMUM, Stage { nfet: 420, pfet: 415 }, MINIMUM, MINIMUM];
        let cases = [
            (with(|s| s.stages = &WIDE_FIRST), "stage 1 nfet width of 425 nm is outside 360..420 nm"),
            (with(|s| s.stages = &WIDE_SECOND), "stage 2 nfet width of 655 nm is outside 360..650 nm"),
            (with(|s| s.stages = &NARROW_PFET), "stage 3 pfet width of 415 nm is outside 420..1000 nm"),
            (with(|s| s.nor.pfet = 1280), "NOR pfet leg width of 640 nm is outside 420..635 nm"),
            (with(|s| s.nor.nfet = 850), "NOR nfet leg width of 425 nm is outside 360..420 nm"),
            (with(|s| s.nand.nfet = 710), "NAND nfet leg width of 355 nm is outside 360..650 nm"),
            (with(|s| s.nand.pfet = 2010), "NAND pfet leg width of 1005 nm is outside 420..1000 nm"),
            (with(|s| s.nor.nfet = 845), "NOR nfet width of 845 nm does not split into legs on the 5 nm grid"),
        ];
        for (sizes, message) in cases {
            assert_eq!(plsgen("t", &sizes).unwrap_err().0, format!("t: {}", message));
        }
    }

    #[test]
    fn widths_at_their_limits_build() {
        static WIDEST: [Stage; 5] = [Stage { nfet: 420, pfet: 635 }, Stage { nfet: 650, pfet: 1000 }, Stage { nfet: 650, pfet: 1000 }, Stage { nfet: 650, pfet: 1000 }, Stage { nfet: 650, pfet: 1000 }];
        static NARROWEST: [Stage; 5] = [Stage { nfet: 360, pfet: 420 }; 5];
        let widest = with(|s| {
            s.stages = &WIDEST;
            s.nor = Driver { nfet: 840, pfet: 1270 };
            s.nand = Driver { nfet: 1300, pfet: 2000 };
        });
        let narrowest = with(|s| {
            s.stages = &NARROWEST;
            s.nor = Driver { nfet: 720, pfet: 840 };
            s.nand = Driver { nfet: 720, pfet: 840 };
        });
        for sizes in [widest, narrowest] {
            let cell = plsgen("t", &sizes).unwrap();
            cell.check_grid().unwrap();
            assert_eq!(layout_gates(&cell).len(), 26, "{:?}", sizes);
            crate::cells::check_npc_sides(&cell).unwrap();
        }
    }

    #[test]
    fn taps_outside_the_floorplan_fail() {
        let message = plsgen("t", &with(|s| s.nor_taps = (1, 3))).unwrap_err().0;
        assert_eq!(message, "t: the floorplan takes P = NOR(c1, c4) and PB = NAND(c2, c5), not NOR(c1, c3) and NAND(c2, c5)");
        let swapped = plsgen("t", &with(|s| s.nand_taps = (5, 2))).unwrap_err().0;
        assert!(swapped.contains("not NOR(c1, c4) and NAND(c5, c2)"), "{}", swapped);
        static SIX: [Stage; 6] = [MINIMUM; 6];
        let even = plsgen("t", &with(|s| s.stages = &SIX)).unwrap_err().0;
        assert_eq!(even, "t: the chain needs an odd number of stages, five or more, not 6");
    }

    #[test]
    fn seven_stages_add_a_pair() {
        let sizes = with(|s| {
            s.stages = &SEVEN;
            s.nor_taps = (1, 6);
            s.nand_taps = (2, 7);
        });
        let cell = plsgen("t", &sizes).unwrap();
        assert_eq!(layout_gates(&cell).len(), 30);
        assert_eq!(sites(&sizes), 21);
    }

    // ------------------------------------------------------------------
    // Pin squares
    // ------------------------------------------------------------------

    /// A net on the li1 track crossing (690, 850), another net the given distance to its
    /// right, and a third that covers the other crossing rows.
    fn wires_with_neighbour(distance: Coord) -> Wires {
        let mut wires = Wires::default();
        wires.li1("A", Rect::new(600, 700, 780, 1000));
        let edge = 690 + MCON / 2 + distance;
        wires.li1("B", Rect::new(edge, 0, edge + 170, 2720));
        wires.li1("D", Rect::new(0, 0, 1840, 595));
        wires.li1("D", Rect::new(0, 1105, 1840, 2720));
        wires
    }

    #[test]
    fn pin_keeps_the_li1_spacing() {
        assert_eq!(pin_rect("A", &wires_with_neighbour(170), 1840), Some(Rect::centred(690, 850, MCON, MCON)));
        assert_eq!(pin_rect("A", &wires_with_neighbour(165), 1840), None);
    }

    #[test]
    fn pin_needs_room_to_land_met1() {
        let mut wires = wires_with_neighbour(400);
        // The landing reaches 30 nm above the square; a strap 140 nm above that leaves room
        let top = 850 + MCON / 2 + MET1_MCON_ENCLOSURE;
        wires.met1.push(("B".into(), Rect::new(0, top + 140, 1840, top + 370)));
        assert!(pin_rect("A", &wires, 1840).is_some());
        wires.met1[0].1 = Rect::new(0, top + 135, 1840, top + 370);
        assert_eq!(pin_rect("A", &wires, 1840), None);
    }

    #[test]
    fn pin_reaches_its_own_net_rather_than_leave_a_notch() {
        // A second shape of A, 165 nm right of the square in its row
        let mut wires = wires_with_neighbour(400);
        let second = Rect::new(690 + MCON / 2 + 165, 700, 1000, 1000);
        wires.li1("A", second);
        let pin = pin_rect("A", &wires, 1840).unwrap();
        assert!(pin.contains(&Rect::centred(690, 850, MCON, MCON)), "{:?}", pin);
        assert!(pin.intersection(&second).is_some(), "{:?}", pin);

        // The neighbour B between them stops the widening, and no other crossing is free
        wires.li1[1].1 = Rect::new(690 + MCON / 2 + 20, 0, 690 + MCON / 2 + 40, 2720);
        assert_eq!(pin_rect("A", &wires, 1840), None);
    }

    #[test]
    fn pin_must_touch_its_net() {
        assert_eq!(pin_rect("C", &wires_with_neighbour(400), 1840), None);
        let mut wires = Wires::default();
        wires.li1("A", Rect::new(350, 600, 550, 700));
        assert_eq!(pin_rect("A", &wires, 1840), None);
    }
}
