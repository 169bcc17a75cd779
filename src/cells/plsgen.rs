// ------------------------------------------------------------------
// plsgen.rs    Pulse generator for a column of pulsed latches
// ------------------------------------------------------------------

use super::{row_cell, Kind, Record, NDIFF_Y0, NPC_Y0, PDIFF_Y1};
use crate::characterise::sequential::Grid;
use crate::devices::{Polarity, Stack};
use crate::geometry::{Cell, Coord, Direction, Layer, PinUse, Rect, GRID};
use crate::rules::*;
use crate::{fail, Result};

// ------------------------------------------------------------------
// Chain and driver sizes
// ------------------------------------------------------------------

/// One inverter of the delay chain, total widths in nm. With `series` above one the pull-down
/// is that many nfets of width `nfet` in series, all gated by the stage input.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stage {
    pub nfet: Coord,
    pub pfet: Coord,
    pub series: usize,
}

/// Total device widths of a two-input driver in nm. In the series pair the first tap's device
/// is next to the output and the second tap's next to the supply. The parallel pair is on the
/// other side of the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Driver {
    pub series_output: Coord,
    pub series_supply: Coord,
    pub parallel_first: Coord,
    pub parallel_second: Coord,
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

/// Sizing of the sizing bench (benches/pulse_sizing), with the delay stage set on the extracted cells.
pub const PLSGEN_1: Sizes = Sizes {
    stages: &[
        Stage { nfet: 840,  pfet: 420,  series: 1 },
        Stage { nfet: 420,  pfet: 2000, series: 1 },
        Stage { nfet: 420,  pfet: 420,  series: 4 },
        Stage { nfet: 420,  pfet: 1260, series: 1 },
        Stage { nfet: 1000, pfet: 420,  series: 1 },
    ],
    nor_taps:  (1, 4),
    nand_taps: (2, 5),
    nor:  Driver { series_output: 3500, series_supply: 3500, parallel_first: 420, parallel_second: 550 },
    nand: Driver { series_output: 1500, series_supply: 1500, parallel_first: 420, parallel_second: 3000 },
};

pub fn plsgen_1() -> Result<Cell> {
    plsgen("adslice_plsgen_1", &PLSGEN_1)
}

/// Largest loads on P and on PB (pF), pins and wiring, at which the far latch is still
/// written with margin at ss on the extracted cells (benches/pulse_sizing)
pub const MAX_CAPACITANCE_P: f64 = 0.0152;
pub const MAX_CAPACITANCE_PB: f64 = 0.0255;

const TEXT: &str = "adslice_plsgen_1 gives one high pulse on P and its complement on PB after every rising edge of CLK, and none after a falling edge. CLK runs down a chain of five inverters whose middle stage pulls down through four series nfets and sets the pulse width. P is the NOR of the first and fourth taps and PB the NAND of the second and fifth, so each output is driven by one gate of its own, and the two gates are sized so that their edges arrive together at the far end of a column of eight adslice_plat_1.";

const REASONS: &[(&str, &str)] = &[
    ("MN1", "twice the minimum, so that c1 falls soon after CLK rises and P starts early"),
    ("MP1", "minimum, c1 rising on a falling CLK starts no pulse"),
    ("MN2", "minimum, c2 falling ends a pulse only after a falling CLK"),
    ("MP2", "two fingers of 1.0 um, so that c2 rises soon after c1 falls and PB starts together with P"),
    ("MN3A", "one of four minimum nfets in series that set the pulse width, the fewest that still write the far latch of eight with margin at ss on the extracted cells"),
    ("MN3B", "one of four minimum nfets in series that set the pulse width, the fewest that still write the far latch of eight with margin at ss on the extracted cells"),
    ("MN3C", "one of four minimum nfets in series that set the pulse width, the fewest that still write the far latch of eight with margin at ss on the extracted cells"),
    ("MN3D", "one of four minimum nfets in series that set the pulse width, the fewest that still write the far latch of eight with margin at ss on the extracted cells"),
    ("MP3", "minimum, c3 rising follows a falling CLK and sets no pulse edge"),
    ("MN4", "minimum, c4 falling follows a falling CLK"),
    ("MP4", "two fingers of 0.63 um, c4 rising ends the pulse on P"),
    ("MN5", "two fingers of 0.5 um, c5 falling ends the pulse on PB together with P"),
    ("MP5", "minimum, c5 rising follows a falling CLK"),
    ("MN6", "minimum, holds P low between pulses while c1 is high"),
    ("MN7", "ends the pulse on P when c4 rises, sized with MP9 so that P falls as PB rises at the far latch"),
    ("MP6A", "one of four legs of the series pull-up next to P, 3.5 um in all, so that P rises above 90% of the supply at the far latch of eight at ss"),
    ("MP6B", "one of four legs of the series pull-up next to P, 3.5 um in all, so that P rises above 90% of the supply at the far latch of eight at ss"),
    ("MP6C", "one of four legs of the series pull-up next to P, 3.5 um in all, so that P rises above 90% of the supply at the far latch of eight at ss"),
    ("MP6D", "one of four legs of the series pull-up next to P, 3.5 um in all, so that P rises above 90% of the supply at the far latch of eight at ss"),
    ("MP7A", "one of four legs of the series pull-up next to VPWR, as wide as the leg above it"),
    ("MP7B", "one of four legs of the series pull-up next to VPWR, as wide as the leg above it"),
    ("MP7C", "one of four legs of the series pull-up next to VPWR, as wide as the leg above it"),
    ("MP7D", "one of four legs of the series pull-up next to VPWR, as wide as the leg above it"),
    ("MP8", "minimum, holds PB high between pulses while c2 is low"),
    ("MP9", "three fingers of 1.0 um, ends the pulse on PB when c5 falls, sized with MN7"),
    ("MN8A", "one of three legs of the series pull-down next to PB, 1.5 um in all, so that PB falls below 10% of the supply at the far latch together with P"),
    ("MN8B", "one of three legs of the series pull-down next to PB, 1.5 um in all, so that PB falls below 10% of the supply at the far latch together with P"),
    ("MN8C", "one of three legs of the series pull-down next to PB, 1.5 um in all, so that PB falls below 10% of the supply at the far latch together with P"),
    ("MN9A", "one of three legs of the series pull-down next to VGND, as wide as the leg above it"),
    ("MN9B", "one of three legs of the series pull-down next to VGND, as wide as the leg above it"),
    ("MN9C", "one of three legs of the series pull-down next to VGND, as wide as the leg above it"),
];

pub fn record() -> Record {
    Record {
        name:          "adslice_plsgen_1",
        function:      "P pulses high and PB low once after each rising edge of CLK",
        pins:          &[("CLK", Direction::Input), ("P", Direction::Output), ("PB", Direction::Output)],
        kind:          Kind::PulseGenerator(Grid::Full, MAX_CAPACITANCE_P, MAX_CAPACITANCE_PB),
        kit:           None,
        text:          TEXT,
        reasons:       REASONS,
        earlier_sites: None,
        generate:      plsgen_1,
    }
}

/// Widest leg of each polarity that the row takes.
pub const NFET_LEG_MOST: Coord = 650;
pub const PFET_LEG_MOST: Coord = 1000;

// ------------------------------------------------------------------
// Heights in the row
// ------------------------------------------------------------------

/// Every poly contact lies in the middle row, inside the template's npc band. The high row
/// carries li1 and mcon only, one met1 spacing above the middle row's straps.
const MIDDLE_ROW: Coord = NPC_Y0 + NPC_LICON_ENCLOSURE;
const HIGH_ROW: Coord = MIDDLE_ROW + LICON + 2 * MET1_MCON_ENCLOSURE + MET1_SPACING;
const BAR: (Coord, Coord) = (MIDDLE_ROW - POLY_LICON_ENCLOSURE_ONE, MIDDLE_ROW + LICON + POLY_LICON_ENCLOSURE_ONE);

const MET1_SPACING: Coord = 140;

/// Horizontal li1 runs: one above the n supply stubs, one above the high row.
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
const SERIES_PITCH: Coord = GATE_LENGTH + POLY_SPACING;

/// A diffusion step between two gates needs this pitch.
const STEP_PITCH: Coord = GATE_LENGTH + POLY_DIFF_SPACING + DIFF_POLY_EXTENSION;

/// Two contacted columns with a diffusion break between them.
const BREAK_PITCH: Coord = GATE_LENGTH + 2 * (LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE) + DIFF_SPACING;

/// A poly contact beside a gate whose far side is a signal column keeps its li1 this far
/// past the gate edge, so that the li1 clears that column.
const BESIDE: Coord = LI1_SPACING - LICON_GATE_SPACING;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    N,
    P,
}

/// A gate column with its n and p finger widths; a missing finger leaves that side's
/// diffusion open, and the poly stops at the middle row.
#[derive(Clone, Debug)]
struct Gate {
    net: String,
    nfet: Option<Coord>,
    pfet: Option<Coord>,
}

impl Gate {
    fn width(&self, side: Side) -> Option<Coord> {
        match side {
            Side::N => self.nfet,
            Side::P => self.pfet,
        }
    }
}

/// Contact nets of the column before a gate as (n, p), left and right of a diffusion break.
/// Without a break both are the same. An empty net leaves the column uncontacted.
#[derive(Clone, Debug)]
struct Column {
    left: (String, String),
    right: (String, String),
}

impl Column {
    fn net(&self, side: Side, right: bool) -> &str {
        let nets = if right { &self.right } else { &self.left };
        match side {
            Side::N => &nets.0,
            Side::P => &nets.1,
        }
    }

    fn split(&self) -> bool {
        self.left != self.right
    }
}

/// Where a poly contact sits: over a column between two barred gates, or beside a gate
/// on its left or right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Place {
    Column(usize),
    Left(usize),
    Right(usize),
}

/// A poly contact and the gates it bars together. An along contact spreads its li1 along
/// the row, a raised one carries it up to the high row.
#[derive(Clone, Debug)]
struct Tap {
    net: String,
    place: Place,
    gates: (usize, usize),
    along: bool,
    raised: bool,
}

impl Tap {
    fn reach(&self) -> Coord {
        if self.along {
            LI1_LICON_ENCLOSURE_ONE
        } else {
            0
        }
    }
}

/// Gate indices that the wiring refers to.
#[derive(Clone, Debug, Default)]
struct Marks {
    nor: Vec<usize>,
    nand: Vec<usize>,
    second: usize,
    third: usize,
    third_output: usize,
    fourth: usize,
    fifth: usize,
}

#[derive(Clone, Debug, Default)]
struct Plan {
    gates: Vec<Gate>,
    columns: Vec<Column>,
    taps: Vec<Tap>,
    marks: Marks,
}

impl Plan {
    fn column(&mut self, n: &str, p: &str) {
        let nets = (n.to_string(), p.to_string());
        self.columns.push(Column { left: nets.clone(), right: nets });
    }

    fn split(&mut self, left: (&str, &str), right: (&str, &str)) {
        self.columns.push(Column { left: (left.0.into(), left.1.into()), right: (right.0.into(), right.1.into()) });
    }

    fn gate(&mut self, net: &str, nfet: Option<Coord>, pfet: Option<Coord>) -> usize {
        self.gates.push(Gate { net: net.to_string(), nfet, pfet });
        self.gates.len() - 1
    }

    fn tap(&mut self, net: &str, place: Place, gates: (usize, usize), along: bool, raised: bool) {
        self.taps.push(Tap { net: net.to_string(), place, gates, along, raised });
    }
}

/// Net names: the taps are 1 to K, CLK is 0.
fn tap(index: usize) -> String {
    if index == 0 {
        "CLK".to_string()
    } else {
        format!("c{}", index)
    }
}

/// Legs of a device: the fewest of at most `most` each, of equal width on the grid.
fn legs(name: &str, device: &str, width: Coord, least: Coord, most: Coord) -> Result<(usize, Coord)> {
    if width < least {
        fail!("{}: {} width of {} nm is below {} nm", name, device, width, least);
    }
    let count = ((width + most - 1) / most) as usize;
    split(name, device, width, count, least)
}

/// A device of a given width as `count` equal legs.
fn split(name: &str, device: &str, width: Coord, count: usize, least: Coord) -> Result<(usize, Coord)> {
    let count_nm = count as Coord;
    if width % (count_nm * GRID) != 0 {
        fail!("{}: {} width of {} nm does not split into {} legs on the {} nm grid", name, device, width, count, GRID);
    }
    if width / count_nm < least {
        fail!("{}: {} leg width of {} nm is below {} nm", name, device, width / count_nm, least);
    }
    Ok((count, width / count_nm))
}

// ------------------------------------------------------------------
// Floorplan
// ------------------------------------------------------------------

/// Stage 1, the NOR, stages 2 to 5 and the NAND, left to right. The stages share their supply
/// columns, except across the breaks after stage 3 and before the NAND.
fn plan(name: &str, sizes: &Sizes) -> Result<Plan> {
    let count = sizes.stages.len();
    if count != 5 {
        fail!("{}: the floorplan takes a chain of five stages, not {}", name, count);
    }
    if sizes.nor_taps != (1, 4) || sizes.nand_taps != (2, 5) {
        fail!(
            "{}: the floorplan takes P = NOR(c1, c4) and PB = NAND(c2, c5), not NOR(c{}, c{}) and NAND(c{}, c{})",
            name, sizes.nor_taps.0, sizes.nor_taps.1, sizes.nand_taps.0, sizes.nand_taps.1
        );
    }
    let mut plan = Plan::default();

    // Chain stages as up to two legs on each side, the single leg on the first gate
    let stage = |plan: &mut Plan, index: usize| -> Result<(usize, usize)> {
        let sizing = sizes.stages[index - 1];
        let (n, p) = (format!("stage {} nfet", index), format!("stage {} pfet", index));
        if sizing.series != 1 && index != 3 {
            fail!("{}: only stage 3 may have a series stack, not stage {}", name, index);
        }
        let (nlegs, nwidth) = legs(name, &n, sizing.nfet, NFET_MIN_WIDTH, NFET_LEG_MOST)?;
        let (plegs, pwidth) = legs(name, &p, sizing.pfet, PFET_MIN_WIDTH, PFET_LEG_MOST)?;
        if nlegs > 2 || plegs > 2 || nlegs.max(plegs) != 2 {
            fail!("{}: stage {} is drawn as two gates, so one side needs two legs and neither more ({} n, {} p)", name, index, nlegs, plegs);
        }
        let input = tap(index - 1);
        let first = plan.gate(&input, Some(nwidth), Some(pwidth));
        plan.column(&tap(index), &tap(index));
        let second = plan.gate(&input, (nlegs == 2).then_some(nwidth), (plegs == 2).then_some(pwidth));
        Ok((first, second))
    };

    // ---- Stage 1 ----
    plan.column("VGND", "VPWR");
    let (first, second) = stage(&mut plan, 1)?;
    if plan.gates[second].pfet.is_some() {
        fail!("{}: stage 1 pfet of {} nm needs two legs, but its second would meet the NOR output", name, sizes.stages[0].pfet);
    }
    plan.tap("CLK", Place::Left(first), (first, second), false, false);

    // ---- NOR ----
    // Pull-up legs alternate in direction, so the gates go c1 c4 | c4 c1 | c1 c4 and
    // neighbouring legs share a supply or output column. The pull-downs sit under the first leg.
    let nor = sizes.nor;
    let (nor_legs, _) = legs(name, "NOR series pfet", nor.series_output.max(nor.series_supply), PFET_MIN_WIDTH, PFET_LEG_MOST)?;
    let (_, output_leg) = split(name, "NOR output pfet", nor.series_output, nor_legs, PFET_MIN_WIDTH)?;
    let (_, supply_leg) = split(name, "NOR supply pfet", nor.series_supply, nor_legs, PFET_MIN_WIDTH)?;
    for (device, width) in [("NOR c1 nfet", nor.parallel_first), ("NOR c4 nfet", nor.parallel_second)] {
        let (count, _) = legs(name, device, width, NFET_MIN_WIDTH, NFET_LEG_MOST)?;
        if count != 1 {
            fail!("{}: the floorplan takes one leg of {}, not {} nm", name, device, width);
        }
    }
    plan.column("VGND", "P");
    for leg in 0..nor_legs {
        let order = if leg % 2 == 0 { ["c1", "c4"] } else { ["c4", "c1"] };
        for (slot, net) in order.iter().enumerate() {
            let width = if *net == "c1" { output_leg } else { supply_leg };
            let pulldown = match (leg, *net) {
                (0, "c1") => Some(nor.parallel_first),
                (0, _) => Some(nor.parallel_second),
                _ => None,
            };
            let index = plan.gate(net, pulldown, Some(width));
            plan.marks.nor.push(index);
            if slot == 0 {
                plan.column(if leg == 0 { "P" } else { "" }, "");
            }
        }
        let supply = if leg % 2 == 0 { "VPWR" } else { "P" };
        if leg + 1 < nor_legs {
            plan.column(if leg == 0 { "VGND" } else { "" }, supply);
        } else if supply == "VPWR" {
            plan.column("VGND", "VPWR");
        } else {
            plan.split(("", "P"), ("VGND", "VPWR"));
        }
    }
    let gates = plan.marks.nor.clone();
    plan.tap("c1", Place::Left(gates[0]), (gates[0], gates[0]), false, false);
    for pair in 0..nor_legs - 1 {
        let (left, right) = (gates[2 * pair + 1], gates[2 * pair + 2]);
        let c4 = plan.gates[left].net == "c4";
        plan.tap(&plan.gates[left].net.clone(), Place::Column(right), (left, right), !c4, c4);
    }
    let nor_last = gates[gates.len() - 1];
    if plan.gates[nor_last].net == "c4" {
        plan.tap("c4", Place::Right(nor_last), (nor_last, nor_last), false, true);
    }

    // ---- Stage 2 ----
    let (first, second) = stage(&mut plan, 2)?;
    plan.marks.second = first;
    // After an even number of NOR legs the last NOR gate is c1 too, and one contact in the
    // diffusion break bars it with stage 2
    if plan.gates[nor_last].net == "c1" {
        plan.tap("c1", Place::Column(first), (nor_last, second), false, false);
    } else {
        plan.tap("c1", Place::Left(first), (first, second), false, false);
    }
    plan.column("VGND", "VPWR");

    // ---- Stage 3, a series pull-down under one pull-up ----
    let third = sizes.stages[2];
    if third.series == 0 {
        fail!("{}: stage 3 needs at least one nfet in its stack", name);
    }
    let (count, _) = legs(name, "stage 3 nfet", third.nfet, NFET_MIN_WIDTH, NFET_LEG_MOST)?;
    let (pcount, _) = legs(name, "stage 3 pfet", third.pfet, PFET_MIN_WIDTH, PFET_LEG_MOST)?;
    if count != 1 || pcount != 1 {
        fail!("{}: stage 3 takes one leg on each side, not {} n and {} p", name, count, pcount);
    }
    let mut stack = Vec::new();
    for index in 0..third.series {
        let last = index + 1 == third.series;
        stack.push(plan.gate("c2", Some(third.nfet), last.then_some(third.pfet)));
        if !last {
            plan.column("", if index + 2 == third.series { "VPWR" } else { "" });
        }
    }
    plan.marks.third = stack[0];
    plan.tap("c2", Place::Left(stack[0]), (stack[0], stack[stack.len() - 1]), false, false);
    plan.marks.third_output = plan.columns.len();
    plan.split(("c3", "c3"), ("VGND", "VPWR"));

    // ---- Stages 4 and 5 ----
    let (first, second) = stage(&mut plan, 4)?;
    plan.marks.fourth = first;
    plan.tap("c3", Place::Left(first), (first, second), false, false);
    plan.column("VGND", "VPWR");
    let (first, second) = stage(&mut plan, 5)?;
    plan.marks.fifth = first;
    plan.tap("c4", Place::Left(first), (first, second), false, false);
    let open = if plan.gates[second].pfet.is_some() { "VPWR" } else { "" };
    plan.split(("VGND", open), ("PB", "PB"));

    // ---- NAND ----
    // Pull-down legs alternate as in the NOR. The c5 pull-ups sit on the c5 gates, the c2
    // pull-up on the first gate, and the c2 pairs between them leave the p diffusion open.
    let nand = sizes.nand;
    let (nand_legs, _) = legs(name, "NAND series nfet", nand.series_output.max(nand.series_supply), NFET_MIN_WIDTH, NFET_LEG_MOST)?;
    if nand_legs % 2 == 0 {
        fail!("{}: the NAND needs an odd number of pull-down legs, not {}", name, nand_legs);
    }
    let (_, output_leg) = split(name, "NAND output nfet", nand.series_output, nand_legs, NFET_MIN_WIDTH)?;
    let (_, supply_leg) = split(name, "NAND supply nfet", nand.series_supply, nand_legs, NFET_MIN_WIDTH)?;
    let (_, pullup_leg) = split(name, "NAND c5 pfet", nand.parallel_second, nand_legs, PFET_MIN_WIDTH)?;
    if pullup_leg > PFET_LEG_MOST {
        fail!("{}: NAND c5 pfet legs of {} nm are wider than {} nm; it takes one leg for each NAND series leg", name, pullup_leg, PFET_LEG_MOST);
    }
    let (count, _) = legs(name, "NAND c2 pfet", nand.parallel_first, PFET_MIN_WIDTH, PFET_LEG_MOST)?;
    if count != 1 {
        fail!("{}: the floorplan takes one leg of NAND c2 pfet, not {} nm", name, nand.parallel_first);
    }
    for leg in 0..nand_legs {
        let order = if leg % 2 == 0 { ["c2", "c5"] } else { ["c5", "c2"] };
        for (slot, net) in order.iter().enumerate() {
            let position = 2 * leg + slot;
            let (width, pullup) = match *net {
                "c2" => (output_leg, (position == 0).then_some(nand.parallel_first)),
                _ => (supply_leg, Some(pullup_leg)),
            };
            let index = plan.gate(net, Some(width), pullup);
            plan.marks.nand.push(index);
            if slot == 0 {
                plan.column("", "");
            }
        }
        plan.column(if leg % 2 == 0 { "VGND" } else { "PB" }, "");
    }

    // Pull-up columns alternate PB and VPWR along each stretch of p diffusion
    let start = plan.marks.nand[0];
    let mut net = "PB";
    for index in start..plan.gates.len() {
        if plan.gates[index].pfet.is_none() {
            net = "PB";
            continue;
        }
        // The break column already holds PB on its right
        if index != start {
            let before = &mut plan.columns[index];
            before.left.1 = net.to_string();
            before.right.1 = net.to_string();
        }
        net = if net == "PB" { "VPWR" } else { "PB" };
        let after = &mut plan.columns[index + 1];
        after.left.1 = net.to_string();
        after.right.1 = net.to_string();
    }
    let gates = plan.marks.nand.clone();
    plan.tap("c2", Place::Right(gates[0]), (gates[0], gates[0]), true, false);
    for pair in 0..nand_legs - 1 {
        let (left, right) = (gates[2 * pair + 1], gates[2 * pair + 2]);
        let c5 = plan.gates[left].net == "c5";
        plan.tap(&plan.gates[left].net.clone(), Place::Column(right), (left, right), true, c5);
    }
    let last = gates[gates.len() - 1];
    plan.tap("c5", Place::Right(last), (last, last), false, true);
    Ok(plan)
}

/// Left edge of every gate. Each pitch meets the poly spacing, the contacted and stepped
/// pitches of either side, the diffusion breaks and the pads of contacts beside a gate.
fn place(plan: &Plan) -> Vec<Coord> {
    let count = plan.gates.len();
    let mut before = vec![0; count];
    let mut after = vec![GATE_LENGTH; count];
    for tap in &plan.taps {
        match tap.place {
            Place::Left(gate) => before[gate] = before[gate].max(LICON + POLY_LICON_ENCLOSURE + BESIDE + tap.reach() - GATE_LENGTH),
            Place::Right(gate) => after[gate] = after[gate].max(BESIDE + tap.reach() + LICON + POLY_LICON_ENCLOSURE),
            Place::Column(_) => {}
        }
    }
    let mut x = vec![FIRST_GATE];
    for index in 1..count {
        let (left, right) = (&plan.gates[index - 1], &plan.gates[index]);
        let column = &plan.columns[index];
        let mut pitch = SERIES_PITCH.max(after[index - 1] + POLY_SPACING + before[index]);
        if column.split() {
            pitch = pitch.max(BREAK_PITCH);
        }
        for side in [Side::N, Side::P] {
            let (a, b) = (left.width(side), right.width(side));
            let contacted = !column.net(side, false).is_empty() || !column.net(side, true).is_empty();
            if (a.is_some() || b.is_some()) && contacted {
                pitch = pitch.max(PITCH);
            }
            if let (Some(a), Some(b)) = (a, b) {
                if a != b {
                    pitch = pitch.max(STEP_PITCH);
                }
            }
        }
        x.push(x[index - 1] + pitch);
    }
    x
}

/// Left edge of a poly contact's licon.
fn tap_x0(tap: &Tap, x: &[Coord]) -> Coord {
    match tap.place {
        Place::Column(column) => {
            let x0 = (x[column - 1] + GATE_LENGTH + x[column]) / 2 - LICON / 2;
            x0 - x0.rem_euclid(GRID)
        }
        Place::Left(gate) => x[gate] + GATE_LENGTH - BESIDE - tap.reach() - LICON,
        Place::Right(gate) => x[gate] + BESIDE + tap.reach(),
    }
}

/// The right side clears the last diffusion, the pads and li1 of contacts beside the last
/// gates, and the c5 strap, which may end on the last NAND gate.
fn right_edge(plan: &Plan, x: &[Coord]) -> Coord {
    let last = x[x.len() - 1];
    let mut edge = last + GATE_LENGTH + LICON_GATE_SPACING + LICON + DIFF_LICON_ENCLOSURE + measured("diff_edge");
    for tap in &plan.taps {
        if let Place::Right(gate) = tap.place {
            edge = edge.max(x[gate] + BESIDE + tap.reach() + LICON + POLY_LICON_ENCLOSURE + measured("poly_edge"));
            edge = edge.max(x[gate] + BESIDE + 2 * tap.reach() + LICON + measured("li1_edge"));
        }
    }
    let strap = plan.taps.iter().filter(|tap| tap.net == "c5" && tap.raised).map(|tap| tap_x0(tap, x)).min();
    if let Some(x0) = strap {
        edge = edge.max(x0 + MCON + MET1_MCON_ENCLOSURE_ONE + measured("met1_edge"));
    }
    edge
}

/// Sites that a set of sizes needs.
pub fn sites(sizes: &Sizes) -> Result<Coord> {
    let plan = plan("sizes", sizes)?;
    let x = place(&plan);
    Ok((right_edge(&plan, &x) + SITE_WIDTH - 1) / SITE_WIDTH)
}

/// Licon x range of a column on one side, left or right of a break: between two fingers of a
/// strip in the middle, at a strip end next to its gate. None where the side has no diffusion.
fn column_x(plan: &Plan, x: &[Coord], column: usize, side: Side, right: bool) -> Option<(Coord, Coord)> {
    let left_gate = column.checked_sub(1).filter(|&gate| plan.gates[gate].width(side).is_some());
    let right_gate = Some(column).filter(|&gate| gate < plan.gates.len() && plan.gates[gate].width(side).is_some());
    let split = plan.columns[column].split();
    let start = |gate: usize| (x[gate] - LICON_GATE_SPACING - LICON, x[gate] - LICON_GATE_SPACING);
    let end = |gate: usize| (x[gate] + GATE_LENGTH + LICON_GATE_SPACING, x[gate] + GATE_LENGTH + LICON_GATE_SPACING + LICON);
    match (left_gate, right_gate) {
        (Some(a), Some(b)) if !split => {
            let x0 = (x[a] + GATE_LENGTH + x[b]) / 2 - LICON / 2;
            let x0 = x0 - x0.rem_euclid(GRID);
            Some((x0, x0 + LICON))
        }
        (Some(a), _) if !right || !split => Some(end(a)),
        (_, Some(b)) if right || !split => Some(start(b)),
        _ => None,
    }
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

/// Diffusion strips of one side keep the diffusion spacing where they do not touch.
fn check_strips(name: &str, side: Side, strips: &[Rect]) -> Result<()> {
    for (index, a) in strips.iter().enumerate() {
        for b in &strips[index + 1..] {
            let apart = gap(a, b);
            if apart > 0 && apart < DIFF_SPACING {
                fail!("{}: {:?} diffusion at {:?} and {:?} is closer than {} nm", name, side, a, b, DIFF_SPACING);
            }
        }
    }
    Ok(())
}

/// Shapes of different nets on one layer must keep the spacing.
fn check_spacing(name: &str, layer: &str, shapes: &[(String, Rect)], spacing: Coord) -> Result<()> {
    for (index, (net, rect)) in shapes.iter().enumerate() {
        for (other, second) in &shapes[index + 1..] {
            if net != other && gap(rect, second) < spacing {
                fail!("{}: {} of {} at {:?} is within {} nm of {} at {:?}", name, layer, net, rect, spacing, other, second);
            }
        }
    }
    Ok(())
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
    let plan = plan(name, sizes)?;
    let x = place(&plan);
    let width_sites = (right_edge(&plan, &x) + SITE_WIDTH - 1) / SITE_WIDTH;
    let mut cell = row_cell(name, width_sites)?;
    let width = cell.boundary.width();
    let mut wires = Wires::default();
    let mut poly: Vec<(String, Rect)> = Vec::new();
    let count = plan.gates.len();

    // ---- Diffusion strips ----
    // A strip runs over consecutive fingers of one side and ends at a missing finger or a break
    let mut gate_poly: Vec<[Option<Rect>; 2]> = vec![[None, None]; count];
    for (slot, side) in [Side::N, Side::P].into_iter().enumerate() {
        let (polarity, rail) = match side {
            Side::N => (Polarity::N, NDIFF_Y0),
            Side::P => (Polarity::P, PDIFF_Y1),
        };
        let mut strips: Vec<Rect> = Vec::new();
        let mut index = 0;
        while index < count {
            if plan.gates[index].width(side).is_none() {
                index += 1;
                continue;
            }
            let start = index;
            index += 1;
            while index < count && plan.gates[index].width(side).is_some() && !plan.columns[index].split() {
                index += 1;
            }
            let widths: Vec<Coord> = plan.gates[start..index].iter().filter_map(|gate| gate.width(side)).collect();
            let stack = Stack::new(polarity, &x[start..index], &widths, rail)?;
            let mut contacts = Vec::new();
            for (offset, (x0, x1)) in stack.columns().into_iter().enumerate() {
                let column = start + offset;
                let net = plan.columns[column].net(side, offset == 0);
                if net.is_empty() {
                    if offset == 0 || column == index {
                        fail!("{}: the {:?} strip end at column {} has no contact", name, side, column);
                    }
                    contacts.push(vec![]);
                    continue;
                }
                contacts.push(vec![0]);
                match (side, net) {
                    (Side::N, "VGND") => wires.li1("VGND", Rect::new(x0, 0, x1, N_STUB_TOP)),
                    (Side::P, "VPWR") => wires.li1("VPWR", Rect::new(x0, P_STUB_BOTTOM, x1, ROW_HEIGHT)),
                    (Side::N, _) => wires.li1(net, along(&Rect::new(x0, N_CONTACT.0, x1, N_CONTACT.1))),
                    (Side::P, _) => wires.li1(net, along(&Rect::new(x0, P_CONTACT.0, x1, P_CONTACT.1))),
                }
            }
            stack.draw(&mut cell, &contacts)?;
            for offset in 0..widths.len() {
                gate_poly[start + offset][slot] = Some(stack.gate(offset));
            }
            strips.extend(stack.diffusion());
        }

        check_strips(name, side, &strips)?;
    }

    // ---- Gate poly ----
    // A gate with a finger on one side only stops at the middle row
    for (index, gate) in plan.gates.iter().enumerate() {
        let bottom = gate_poly[index][0].map(|rect| rect.y0).unwrap_or(BAR.0);
        let top = gate_poly[index][1].map(|rect| rect.y1).unwrap_or(BAR.1);
        let rect = Rect::new(x[index], bottom, x[index] + GATE_LENGTH, top);
        cell.add(Layer::Poly, rect);
        poly.push((gate.net.clone(), rect));
    }

    // ---- Poly contacts and bars ----
    let mut licons: Vec<Rect> = Vec::new();
    for tap in &plan.taps {
        let licon = licon_at(tap_x0(tap, &x), MIDDLE_ROW);
        let pad = poly_contact(&mut cell, licon);
        let bar = Rect::new(pad.x0.min(x[tap.gates.0]), BAR.0, pad.x1.max(x[tap.gates.1] + GATE_LENGTH), BAR.1);
        cell.add(Layer::Poly, bar);
        poly.push((tap.net.clone(), bar));
        wires.li1(&tap.net, if tap.along { along(&licon) } else { upright(&licon) });
        if tap.raised {
            wires.li1(&tap.net, Rect::new(licon.x0, licon.y0, licon.x1, HIGH_ROW + LICON));
        }
        licons.push(licon);
    }
    let licon = |place: Place| -> Result<Rect> {
        match plan.taps.iter().position(|tap| tap.place == place) {
            Some(index) => Ok(licons[index]),
            None => fail!("{}: no poly contact at {:?}", name, place),
        }
    };

    // ---- Column wiring ----
    let n_at = |column: usize, right: bool| column_x(&plan, &x, column, Side::N, right);
    let p_at = |column: usize, right: bool| column_x(&plan, &x, column, Side::P, right);
    let either = |column: usize, right: bool| -> Result<(Coord, Coord)> {
        match (n_at(column, right), p_at(column, right)) {
            (Some(n), Some(p)) => Ok((n.0.min(p.0), n.1.max(p.1))),
            (Some(one), None) | (None, Some(one)) => Ok(one),
            (None, None) => fail!("{}: column {} has no diffusion", name, column),
        }
    };
    let marks = &plan.marks;
    let nor = &marks.nor;
    let nand = &marks.nand;

    // Chain outputs join their n and p contacts and feed the next stage's contact
    let outputs = [
        (1, false, "c1", Some(Place::Left(nor[0]))),
        (marks.second + 1, false, "c2", Some(Place::Left(marks.third))),
        (marks.third_output, false, "c3", Some(Place::Left(marks.fourth))),
        (marks.fourth + 1, false, "c4", Some(Place::Left(marks.fifth))),
        (marks.fifth + 1, false, "c5", None),
    ];
    let mut output_x = Vec::new();
    for (column, right, net, feed) in outputs {
        let (x0, x1) = either(column, right)?;
        wires.li1(net, Rect::new(x0, N_CONTACT.0, x1, P_CONTACT.1));
        if let Some(place) = feed {
            let contact = licon(place)?;
            wires.li1(net, Rect::new(x0, MIDDLE_ROW, contact.x1, MIDDLE_ROW + LICON));
        }
        output_x.push(p_at(column, right).or(n_at(column, right)).unwrap_or((x0, x1)));
    }

    // P: the pull-down column rises to the high run, which the pull-up output columns reach down to
    let pulldown = match n_at(nor[0] + 1, false) {
        Some(range) => range,
        None => fail!("{}: the NOR pull-down column has no diffusion", name),
    };
    wires.li1("P", Rect::new(pulldown.0, N_CONTACT.0, pulldown.1, HIGH_RUN.1));
    let mut run = pulldown;
    for column in nor[0]..=nor[nor.len() - 1] + 1 {
        for right in [false, true] {
            if plan.columns[column].net(Side::P, right) == "P" {
                if let Some((x0, x1)) = p_at(column, right) {
                    wires.li1("P", Rect::new(x0, HIGH_RUN.0, x1, P_CONTACT.1));
                    run = (run.0.min(x0), run.1.max(x1));
                }
            }
        }
    }
    wires.li1("P", Rect::new(run.0, HIGH_RUN.0, run.1, HIGH_RUN.1));

    // PB: the first column joins the low run over the pull-down outputs and the high run
    // under the pull-up outputs
    let first = either(nand[0], true)?;
    wires.li1("PB", Rect::new(first.0, N_CONTACT.0, first.1, P_CONTACT.1));
    let (mut low, mut high) = (first, first);
    for column in nand[0] + 1..=nand[nand.len() - 1] + 1 {
        if plan.columns[column].net(Side::N, false) == "PB" {
            if let Some((x0, x1)) = n_at(column, false) {
                wires.li1("PB", Rect::new(x0, N_CONTACT.0, x1, LOW_RUN.1));
                low = (low.0, x1);
            }
        }
        if plan.columns[column].net(Side::P, false) == "PB" {
            if let Some((x0, x1)) = p_at(column, false) {
                wires.li1("PB", Rect::new(x0, HIGH_RUN.0, x1, P_CONTACT.1));
                high = (high.0, x1);
            }
        }
    }
    if low != first {
        wires.li1("PB", Rect::new(low.0, LOW_RUN.0, low.1, LOW_RUN.1));
    }
    if high != first {
        wires.li1("PB", Rect::new(high.0, HIGH_RUN.0, high.1, HIGH_RUN.1));
    }

    // Raised contacts of c4 in the NOR and c5 in the NAND join along the high row
    for (net, gates) in [("c4", nor), ("c5", nand)] {
        let raised: Vec<Rect> = plan
            .taps
            .iter()
            .zip(&licons)
            .filter(|(tap, _)| tap.net == net && tap.raised && gates.contains(&tap.gates.0))
            .map(|(_, licon)| *licon)
            .collect();
        if raised.len() > 1 {
            let x0 = raised.iter().map(|rect| rect.x0).min().unwrap_or(0);
            let x1 = raised.iter().map(|rect| rect.x1).max().unwrap_or(0);
            wires.li1(net, Rect::new(x0, HIGH_ROW, x1, HIGH_ROW + LICON));
        }
    }

    // ---- met1 straps ----
    // Each strap lands with an mcon on the middle row contacts or on the high row li1
    let mut strap = |cell: &mut Cell, net: &str, row: Coord, lands: &[Coord]| {
        for &x0 in lands {
            cell.add(Layer::Mcon, Rect::new(x0, row, x0 + MCON, row + MCON));
        }
        let left = lands.iter().min().copied().unwrap_or(0);
        let right = lands.iter().max().copied().unwrap_or(0) + MCON;
        let metal = Rect::new(left - MET1_MCON_ENCLOSURE_ONE, row - MET1_MCON_ENCLOSURE, right + MET1_MCON_ENCLOSURE_ONE, row + MCON + MET1_MCON_ENCLOSURE);
        cell.add(Layer::Met1, metal);
        wires.met1.push((net.to_string(), metal));
    };
    let lands = |net: &str, gates: &[usize], raised: bool| -> Vec<Coord> {
        let mut lands: Vec<Coord> = plan
            .taps
            .iter()
            .zip(&licons)
            .filter(|(tap, _)| tap.net == net && tap.raised == raised && gates.contains(&tap.gates.0))
            .map(|(_, licon)| licon.x0)
            .collect();
        lands.sort();
        lands
    };
    let c1 = lands("c1", &[nor.as_slice(), &[marks.second]].concat(), false);
    let c2 = lands("c2", &[nand.as_slice(), &[marks.third]].concat(), false);
    let nor_c4 = lands("c4", nor, true);
    let nand_c5 = lands("c5", nand, true);
    if c1.len() < 2 || c2.len() < 2 || nor_c4.is_empty() || nand_c5.is_empty() {
        fail!("{}: a strap has too few landings", name);
    }
    strap(&mut cell, "c1", MIDDLE_ROW, &c1);
    strap(&mut cell, "c2", MIDDLE_ROW, &c2);
    strap(&mut cell, "c4", HIGH_ROW, &[nor_c4[nor_c4.len() - 1], output_x[3].0]);
    strap(&mut cell, "c5", HIGH_ROW, &[output_x[4].0, nand_c5[0]]);
    for (_, rect) in &wires.met1 {
        if rect.x0 < measured("met1_edge") || rect.x1 > width - measured("met1_edge") {
            fail!("{}: met1 strap {:?} is within {} nm of a side", name, rect, measured("met1_edge"));
        }
    }
    check_spacing(name, "met1", &wires.met1, MET1_SPACING)?;

    // Rails, for the pin landings only
    for (net, centre) in [("VGND", 0), ("VPWR", ROW_HEIGHT)] {
        wires.met1.push((net.to_string(), Rect::new(0, centre - RAIL_MET1_WIDTH / 2, width, centre + RAIL_MET1_WIDTH / 2)));
    }

    // ---- Spacing between nets ----
    check_spacing(name, "poly", &poly, POLY_SPACING)?;
    check_spacing(name, "li1", &wires.li1, LI1_SPACING)?;
    for (net, rect) in &wires.li1 {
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

    /// Poly over diffusion of every gate, as (p side, width, length), once each.
    fn layout_gates(cell: &Cell) -> Vec<(bool, Coord, Coord)> {
        let mut areas: Vec<Rect> = Vec::new();
        for diff in cell.shapes_on(Layer::Diff) {
            for poly in cell.shapes_on(Layer::Poly) {
                if let Some(area) = diff.intersection(poly) {
                    if !areas.iter().any(|known| known.intersection(&area).is_some()) {
                        areas.push(area);
                    }
                }
            }
        }
        let mut gates: Vec<(bool, Coord, Coord)> = areas.iter().map(|area| (area.y0 > ROW_HEIGHT / 2, area.height(), area.width())).collect();
        gates.sort();
        gates
    }

    /// A device line of a CDL.
    #[derive(Clone, Debug)]
    struct Device {
        name: String,
        drain: String,
        gate: String,
        source: String,
        pfet: bool,
        width: Coord,
        length: Coord,
    }

    /// Devices of a CDL, each m counted.
    fn schematic_devices(text: &str) -> std::result::Result<Vec<Device>, String> {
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
            let device = Device {
                name: fields[0].to_string(),
                drain: fields[1].to_string(),
                gate: fields[2].to_string(),
                source: fields[3].to_string(),
                pfet: fields[5].contains("pfet"),
                width: nm("w=")?,
                length: nm("l=")?,
            };
            for _ in 0..count {
                devices.push(device.clone());
            }
        }
        Ok(devices)
    }

    fn schematic() -> Vec<Device> {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/adslice_plsgen_1.cdl");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err));
        schematic_devices(&text).unwrap()
    }

    /// A track crossing whose mcon fits inside the rectangle.
    fn covers_crossing(rect: &Rect) -> bool {
        (0..40).any(|i| {
            (0..8).any(|j| rect.contains(&Rect::centred(LI1_TRACK_X0 + i * LI1_TRACK_X_PITCH, LI1_TRACK_Y0 + j * LI1_TRACK_Y_PITCH, MCON, MCON)))
        })
    }

    // ------------------------------------------------------------------
    // Cell
    // ------------------------------------------------------------------

    #[test]
    fn fits_thirty_sites() {
        let cell = plsgen_1().unwrap();
        assert_eq!(sites(&PLSGEN_1).unwrap(), 30);
        assert_eq!(cell.boundary.width(), 30 * SITE_WIDTH);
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
        let mut landings = Vec::new();
        for strap in straps {
            assert_eq!(strap.height(), MCON + 2 * MET1_MCON_ENCLOSURE, "{:?}", strap);
            assert!(strap.x0 >= measured("met1_edge") && strap.x1 <= width - measured("met1_edge"), "{:?}", strap);
            landings.push(cell.shapes_on(Layer::Mcon).filter(|mcon| strap.contains(mcon)).count());
        }

        // c1 lands on two NOR contacts and the one it shares with stage 2, c2 on stage 3 and
        // two NAND contacts
        landings.sort();
        assert_eq!(landings, vec![2, 2, 3, 3]);
    }

    #[test]
    fn every_schematic_device_has_a_gate() {
        let cell = plsgen_1().unwrap();
        let mut gates = layout_gates(&cell);
        let mut missing = Vec::new();
        for device in schematic() {
            let wanted = (device.pfet, device.width, device.length);
            match gates.iter().position(|gate| *gate == wanted) {
                Some(index) => {
                    gates.remove(index);
                }
                None => missing.push(format!("{} {:?}", device.name, wanted)),
            }
        }
        assert!(missing.is_empty() && gates.is_empty(), "schematic only: {:?}, layout only: {:?}", missing, gates);

        // Chain 10 n and 7 p, NOR 2 n and 8 p, NAND 6 n and 4 p
        let all = layout_gates(&cell);
        assert_eq!(all.len(), 37);
        assert_eq!(all.iter().filter(|gate| gate.0).count(), 19);
    }

    #[test]
    fn schematic_widths_follow_the_sizing() {
        // Total width by polarity and gate net, from the sizes and from the CDL
        let sizes = PLSGEN_1;
        let stage = |index: usize| sizes.stages[index - 1];
        let expected = [
            (false, "CLK", stage(1).nfet),
            (true, "CLK", stage(1).pfet),
            (false, "c1", stage(2).nfet + sizes.nor.parallel_first),
            (true, "c1", stage(2).pfet + sizes.nor.series_output),
            (false, "c2", stage(3).nfet * stage(3).series as Coord + sizes.nand.series_output),
            (true, "c2", stage(3).pfet + sizes.nand.parallel_first),
            (false, "c3", stage(4).nfet),
            (true, "c3", stage(4).pfet),
            (false, "c4", stage(5).nfet + sizes.nor.parallel_second),
            (true, "c4", stage(5).pfet + sizes.nor.series_supply),
            (false, "c5", sizes.nand.series_supply),
            (true, "c5", sizes.nand.parallel_second),
        ];
        let devices = schematic();
        for (pfet, net, width) in expected {
            let drawn: Coord = devices.iter().filter(|device| device.pfet == pfet && device.gate == net).map(|device| device.width).sum();
            assert_eq!(drawn, width, "{} {}", if pfet { "pfet" } else { "nfet" }, net);
        }
        assert_eq!(devices.iter().map(|device| device.width).sum::<Coord>(), expected.iter().map(|entry| entry.2).sum::<Coord>());
    }

    #[test]
    fn schematic_series_pairs_keep_the_sizing_order() {
        // Series nodes are named pu and pd. The first tap's device touches the output, the
        // second tap's the supply.
        let devices = schematic();
        let touches = |device: &Device, net: &str| device.drain == net || device.source == net;
        let inner = |device: &Device, prefix: &str| device.drain.starts_with(prefix) || device.source.starts_with(prefix);
        for (prefix, output, supply, first, second, count) in [("pu", "P", "VPWR", "c1", "c4", 8), ("pd", "PB", "VGND", "c2", "c5", 6)] {
            let series: Vec<&Device> = devices.iter().filter(|device| inner(device, prefix)).collect();
            assert_eq!(series.len(), count, "{}", output);
            for device in series {
                if touches(device, output) {
                    assert_eq!(device.gate, first, "{}", device.name);
                } else {
                    assert!(touches(device, supply), "{} touches neither {} nor {}", device.name, output, supply);
                    assert_eq!(device.gate, second, "{}", device.name);
                }
            }
        }
    }

    #[test]
    fn drawn_series_pairs_keep_the_sizing_order() {
        // Each NOR pull-up gate has P beside it when it is c1 and VPWR when it is c4, each
        // NAND pull-down PB beside it when it is c2 and VGND when it is c5
        let plan = plan("t", &PLSGEN_1).unwrap();
        let checks = [(&plan.marks.nor, Side::P, "c1", "P", "VPWR"), (&plan.marks.nand, Side::N, "c2", "PB", "VGND")];
        for (gates, side, first, output, supply) in checks {
            for &gate in gates.iter() {
                if plan.gates[gate].width(side).is_none() {
                    continue;
                }
                let beside = [plan.columns[gate].net(side, true), plan.columns[gate + 1].net(side, false)];
                let wanted = if plan.gates[gate].net == first { output } else { supply };
                assert!(beside.contains(&wanted), "gate {} ({}) has {:?} beside it", gate, plan.gates[gate].net, beside);
            }
        }
    }

    #[test]
    fn schematic_reader_refuses_garbled_sizes() {
        let line = "XMN6 P c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2";
        assert_eq!(schematic_devices(line).unwrap().len(), 2);
        assert!(schematic_devices(&line.replace("w=0.42", "w=0,42")).is_err());
        assert!(schematic_devices(&line.replace(" l=0.15", "")).is_err());
        assert!(schematic_devices(&line.replace("m=2", "m=two")).is_err());
        assert!(schematic_devices("XMN6 P c1 VGND").is_err());
    }

    #[test]
    fn every_poly_contact_lies_under_npc() {
        let cell = plsgen_1().unwrap();
        let npc: Vec<Rect> = cell.shapes_on(Layer::Npc).copied().collect();
        let poly: Vec<Rect> = cell.shapes_on(Layer::Poly).copied().collect();
        let contacts: Vec<Rect> = cell.shapes_on(Layer::Licon).filter(|licon| poly.iter().any(|rect| rect.contains(licon))).copied().collect();
        assert_eq!(contacts.len(), 13);
        for contact in contacts {
            let needed = contact.grow(NPC_LICON_ENCLOSURE);
            let covered = crate::geometry::region::union_area(&npc.iter().filter_map(|rect| rect.intersection(&needed)).collect::<Vec<_>>());
            assert_eq!(covered, needed.area(), "poly contact {:?} lacks npc", contact);
        }
    }

    // ------------------------------------------------------------------
    // Sizes, legs and taps
    // ------------------------------------------------------------------

    fn with(change: impl Fn(&mut Sizes)) -> Sizes {
        let mut sizes = PLSGEN_1;
        change(&mut sizes);
        sizes
    }

    fn stages(change: impl Fn(&mut [Stage])) -> &'static [Stage] {
        let mut stages = PLSGEN_1.stages.to_vec();
        change(&mut stages);
        Box::leak(stages.into_boxed_slice())
    }

    #[test]
    fn legs_split_equally_up_to_their_limit() {
        assert_eq!(legs("t", "d", 650, 360, 650).unwrap(), (1, 650));
        assert_eq!(legs("t", "d", 1300, 360, 650).unwrap(), (2, 650));
        assert_eq!(legs("t", "d", 1305, 360, 650).unwrap(), (3, 435));
        assert_eq!(legs("t", "d", 3500, 420, 1000).unwrap(), (4, 875));
        assert_eq!(legs("t", "d", 655, 360, 650).unwrap_err().0, "t: d width of 655 nm does not split into 2 legs on the 5 nm grid");
        assert_eq!(legs("t", "d", 660, 360, 650).unwrap_err().0, "t: d leg width of 330 nm is below 360 nm");
        assert_eq!(legs("t", "d", 415, 420, 1000).unwrap_err().0, "t: d width of 415 nm is below 420 nm");
    }

    #[test]
    fn widths_past_what_the_floorplan_takes_fail_by_name() {
        let cases = [
            (with(|s| s.stages = stages(|t| t[0].nfet = 1305)), "stage 1 is drawn as two gates, so one side needs two legs and neither more (3 n, 1 p)"),
            (with(|s| s.stages = stages(|t| t[1].pfet = 1000)), "stage 2 is drawn as two gates, so one side needs two legs and neither more (1 n, 1 p)"),
            (with(|s| s.stages = stages(|t| t[0].pfet = 1010)), "stage 1 pfet of 1010 nm needs two legs, but its second would meet the NOR output"),
            (with(|s| s.stages = stages(|t| t[2].pfet = 415)), "stage 3 pfet width of 415 nm is below 420 nm"),
            (with(|s| s.stages = stages(|t| t[2].nfet = 655)), "stage 3 nfet width of 655 nm does not split into 2 legs on the 5 nm grid"),
            (with(|s| s.stages = stages(|t| t[3].series = 2)), "only stage 3 may have a series stack, not stage 4"),
            (with(|s| s.nor.parallel_second = 655), "NOR c4 nfet width of 655 nm does not split into 2 legs on the 5 nm grid"),
            (with(|s| s.nor.parallel_first = 720), "the floorplan takes one leg of NOR c1 nfet, not 720 nm"),
            (with(|s| s.nor.series_output = 3510), "NOR series pfet width of 3510 nm does not split into 4 legs on the 5 nm grid"),
            (with(|s| s.nand.series_supply = 1960), "the NAND needs an odd number of pull-down legs, not 4"),
            (with(|s| s.nand.parallel_second = 3015), "NAND c5 pfet legs of 1005 nm are wider than 1000 nm; it takes one leg for each NAND series leg"),
            (with(|s| s.nand.parallel_first = 1010), "the floorplan takes one leg of NAND c2 pfet, not 1010 nm"),
        ];
        for (sizes, message) in cases {
            assert_eq!(plsgen("t", &sizes).unwrap_err().0, format!("t: {}", message));
        }
    }

    #[test]
    fn widths_at_their_limits_build() {
        let widest = with(|s| {
            s.stages = stages(|t| {
                t[0] = Stage { nfet: 1300, pfet: 1000, series: 1 };
                t[1] = Stage { nfet: 1300, pfet: 2000, series: 1 };
                t[2] = Stage { nfet: 650, pfet: 1000, series: 1 };
                t[3] = Stage { nfet: 1300, pfet: 2000, series: 1 };
                t[4] = Stage { nfet: 1300, pfet: 2000, series: 1 };
            });
            s.nor = Driver { series_output: 1000, series_supply: 1000, parallel_first: 650, parallel_second: 650 };
            s.nand = Driver { series_output: 650, series_supply: 650, parallel_first: 1000, parallel_second: 1000 };
        });
        let narrowest = with(|s| {
            s.stages = stages(|t| {
                for stage in t.iter_mut() {
                    *stage = Stage { nfet: 720, pfet: 420, series: 1 };
                }
                t[2] = Stage { nfet: 360, pfet: 420, series: 1 };
            });
            s.nor = Driver { series_output: 420, series_supply: 420, parallel_first: 360, parallel_second: 360 };
            s.nand = Driver { series_output: 360, series_supply: 360, parallel_first: 420, parallel_second: 420 };
        });
        for sizes in [widest, narrowest] {
            let cell = plsgen("t", &sizes).unwrap();
            cell.check_grid().unwrap();
            crate::cells::check_npc_sides(&cell).unwrap();
        }
    }

    #[test]
    fn leg_counts_of_the_drivers_build() {
        for (nor, nand) in [(1000, 650), (2000, 650), (3000, 1950), (5000, 3250)] {
            let sizes = with(|s| {
                s.nor.series_output = nor;
                s.nor.series_supply = nor;
                s.nand.series_output = nand;
                s.nand.series_supply = nand;
                s.nand.parallel_second = 420 * (nand / 650);
            });
            let cell = plsgen("t", &sizes).unwrap_or_else(|err| panic!("NOR {} nm, NAND {} nm: {}", nor, nand, err.0));
            let plan = plan("t", &sizes).unwrap();
            assert_eq!(plan.marks.nor.len() as Coord, 2 * nor / 1000);
            assert_eq!(plan.marks.nand.len() as Coord, 2 * nand / 650);
            crate::cells::check_npc_sides(&cell).unwrap();
        }
    }

    #[test]
    fn taps_outside_the_floorplan_fail() {
        let message = plsgen("t", &with(|s| s.nor_taps = (1, 3))).unwrap_err().0;
        assert_eq!(message, "t: the floorplan takes P = NOR(c1, c4) and PB = NAND(c2, c5), not NOR(c1, c3) and NAND(c2, c5)");
        let swapped = plsgen("t", &with(|s| s.nand_taps = (5, 2))).unwrap_err().0;
        assert!(swapped.contains("not NOR(c1, c4) and NAND(c5, c2)"), "{}", swapped);
        let six = with(|s| s.stages = Box::leak(vec![PLSGEN_1.stages[0]; 6].into_boxed_slice()));
        assert_eq!(plsgen("t", &six).unwrap_err().0, "t: the floorplan takes a chain of five stages, not 6");
    }

    // ------------------------------------------------------------------
    // Spacing checks
    // ------------------------------------------------------------------

    #[test]
    fn spacing_check_takes_nets_in_either_order() {
        let a = ("A".to_string(), Rect::new(0, 0, 170, 500));
        let near = |distance: Coord| ("B".to_string(), Rect::new(170 + distance, 0, 340 + distance, 500));
        check_spacing("t", "li1", &[a.clone(), near(170)], 170).unwrap();
        check_spacing("t", "li1", &[near(170), a.clone()], 170).unwrap();
        assert!(check_spacing("t", "li1", &[a.clone(), near(165)], 170).is_err());
        assert!(check_spacing("t", "li1", &[near(165), a.clone()], 170).is_err());
        let same = ("A".to_string(), near(10).1);
        check_spacing("t", "li1", &[a, same], 170).unwrap();
    }

    #[test]
    fn strips_keep_the_diffusion_spacing() {
        let left = Rect::new(0, 235, 500, 655);
        let apart = |distance: Coord| Rect::new(500 + distance, 235, 900 + distance, 655);
        check_strips("t", Side::N, &[left, apart(270)]).unwrap();
        check_strips("t", Side::N, &[apart(270), left]).unwrap();
        assert!(check_strips("t", Side::N, &[left, apart(265)]).is_err());
        assert!(check_strips("t", Side::N, &[apart(265), left]).is_err());

        // Touching parts of one strip are not spaced
        check_strips("t", Side::N, &[left, apart(0)]).unwrap();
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
