// ------------------------------------------------------------------
// mod.rs    Row template and cell generators
// ------------------------------------------------------------------

pub mod ckbuf;
pub mod listing;
pub mod plat;
pub mod plsgen;
pub mod tspc;

use crate::characterise::sequential::Grid;
use crate::geometry::region::single_rect;
use crate::geometry::{Cell, Coord, Direction, Label, Layer, Pin, PinUse, Rect, Shape};
use crate::rules::*;
use crate::{fail, Result};
use std::path::PathBuf;

// ------------------------------------------------------------------
// Cell records
// ------------------------------------------------------------------

/// How a cell is characterised.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    /// Output follows its one input, over the loads of the kit's clkbuf_4
    ClockBuffer,
    /// Positive-edge flip-flop with pins CLK, D and Q over the loads of the kit's dfxtp_1
    FlipFlop(Grid),
    /// Latch with pins D, P, PB and Q, open while P is high and its complement PB low
    PulsedLatch(Grid),
    /// Pulse generator with pins CLK, P and PB, whose tables end at the max_capacitance of
    /// P and of PB (pF)
    PulseGenerator(Grid, f64, f64),
}

/// Supply and body pins of every cell, in the order that the netlists give them
pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

/// What the library states about one cell. The generator, the characteriser, the
/// datasheet writer and the checks of the Makefile, sign-off and netlist all read it.
#[derive(Clone, Debug)]
pub struct Record {
    pub name: &'static str,
    /// The sentence that opens the datasheet's section on function and pins
    pub function: &'static str,
    /// Signal pins, supplies left out
    pub pins: &'static [(&'static str, Direction)],
    pub kind: Kind,
    /// Kit cell that the datasheet compares with
    pub kit: Option<&'static str>,
    /// First paragraph of the datasheet
    pub text: &'static str,
    /// Reason for each device's size, by device name in the netlist
    pub reasons: &'static [(&'static str, &'static str)],
    /// Width in sites of an earlier drawing, for the datasheet
    pub earlier_sites: Option<u32>,
    pub generate: fn() -> Result<Cell>,
}

impl Record {
    /// The hand-written netlist, relative to the repository's root.
    pub fn netlist(&self) -> PathBuf {
        PathBuf::from(format!("cells/{}.cdl", self.name))
    }

    fn pins_of(&self, direction: Direction) -> Vec<&'static str> {
        self.pins.iter().filter(|(_, given)| *given == direction).map(|(name, _)| *name).collect()
    }

    pub fn inputs(&self) -> Vec<&'static str> {
        self.pins_of(Direction::Input)
    }

    pub fn outputs(&self) -> Vec<&'static str> {
        self.pins_of(Direction::Output)
    }

    /// Port order of the netlist as the kit writes it: inputs, supplies, then outputs.
    pub fn ports(&self) -> Vec<&'static str> {
        let mut ports = self.inputs();
        ports.extend(SUPPLIES);
        ports.extend(self.outputs());
        ports
    }
}

/// Every row cell of the library.
pub fn records() -> Vec<Record> {
    vec![ckbuf::record(), tspc::record(), plat::record(), plsgen::record()]
}

/// Every row cell of the library, generated.
pub fn library() -> Result<Vec<Cell>> {
    records().iter().map(|record| (record.generate)()).collect()
}

/// An empty row cell of the given number of sites: boundary, wells, implants, the npc band,
/// rails with their mcon and the four supply pins.
pub fn row_cell(name: &str, sites: Coord) -> Result<Cell> {
    let width = sites * SITE_WIDTH;
    let boundary = Rect::new(0, 0, width, ROW_HEIGHT);
    let mut cell = Cell::new(name, boundary);

    // Boundary and markers
    cell.add(Layer::PrBoundary, boundary);
    cell.add(Layer::AreaidStdcell, boundary);

    // Wells and implants
    let overhang = measured("nwell_overhang_x");
    cell.add(Layer::Nwell, Rect::new(-overhang, measured("nwell_y0"), width + overhang, measured("nwell_y1")));
    cell.add(Layer::Nsdm, Rect::new(0, measured("nsdm_y0"), width, measured("nsdm_y1")));
    cell.add(Layer::Psdm, Rect::new(0, measured("psdm_y0"), width, measured("psdm_y1")));
    cell.add(Layer::Hvtp, Rect::new(0, measured("hvtp_y0"), width, measured("hvtp_y1")));
    cell.add(Layer::Npc, Rect::new(0, NPC_Y0, width, NPC_Y1));

    // Rails
    for (centre, net, usage) in [(0, "VGND", PinUse::Ground), (ROW_HEIGHT, "VPWR", PinUse::Power)] {
        cell.add(Layer::Li1, Rect::new(0, centre - RAIL_LI1_WIDTH / 2, width, centre + RAIL_LI1_WIDTH / 2));
        cell.add_pin(net, Direction::Inout, usage, Layer::Met1, Rect::new(0, centre - RAIL_MET1_WIDTH / 2, width, centre + RAIL_MET1_WIDTH / 2))?;
        for site in 0..sites {
            let x = RAIL_MCON_X0 + site * RAIL_MCON_PITCH;
            cell.add(Layer::Mcon, Rect::centred(x, centre, MCON, MCON));
        }
    }

    // Body pins as the kit marks them
    let nwell = Rect::new(-overhang, measured("nwell_y0"), width + overhang, measured("nwell_y1"));
    let top = Rect::centred(RAIL_MCON_X0, ROW_HEIGHT, MCON, MCON);
    let bottom = Rect::centred(RAIL_MCON_X0, 0, MCON, MCON);
    cell.add(Layer::NwellPin, top);
    cell.labels.push(Label { layer: Layer::NwellLabel, text: "VPB".into(), at: top.centre() });
    cell.pins.push(Pin {
        name: "VPB".into(),
        direction: Direction::Inout,
        usage: PinUse::Power,
        shapes: vec![Shape { layer: Layer::Nwell, rect: nwell }],
    });
    cell.add(Layer::PwellPin, bottom);
    cell.labels.push(Label { layer: Layer::PwellLabel, text: "VNB".into(), at: bottom.centre() });
    cell.pins.push(Pin {
        name: "VNB".into(),
        direction: Direction::Inout,
        usage: PinUse::Ground,
        shapes: vec![Shape { layer: Layer::PwellPin, rect: bottom }],
    });
    Ok(cell)
}

/// The npc band that holds every poly contact, as in the kit's cells.
pub const NPC_Y0: Coord = 975;
pub const NPC_Y1: Coord = 1345;

/// Checks the npc within the npc spacing of each side, outside the cell included. It must be
/// absent there or one rectangle that reaches the side over exactly the kit's band, so that
/// every kit neighbour's npc either merges with it or keeps its distance. A shape that starts
/// the full spacing in from a side is clear of it.
pub fn check_npc_sides(cell: &Cell) -> Result<()> {
    let width = cell.boundary.width();
    let far = 10 * ROW_HEIGHT;
    let band = (measured("npc_side_y0"), measured("npc_side_y1"));
    let sides = [
        ("left", Rect::new(-far, -far, NPC_SPACING, far), 0),
        ("right", Rect::new(width - NPC_SPACING, -far, width + far, far), width),
    ];
    for (side, strip, edge) in sides {
        let pieces: Vec<Rect> = cell.shapes_on(Layer::Npc).filter_map(|rect| rect.intersection(&strip)).collect();
        if pieces.is_empty() {
            continue;
        }
        let rect = match single_rect(&pieces) {
            Some(rect) => rect,
            None => fail!("cell {}: npc within {} nm of its {} side is not one rectangle", cell.name, NPC_SPACING, side),
        };
        let reaches = if side == "left" { rect.x0 == edge } else { rect.x1 == edge };
        if !reaches {
            fail!("cell {}: npc {:?} near its {} side does not end at the side", cell.name, rect, side);
        }
        if (rect.y0, rect.y1) != band {
            fail!(
                "cell {}: npc at its {} side spans y = {} to {} nm, not the band {} to {} nm",
                cell.name, side, rect.y0, rect.y1, band.0, band.1
            );
        }
    }
    Ok(())
}

/// Lower edge of the n diffusion and upper edge of the p diffusion.
pub const NDIFF_Y0: Coord = 235;
pub const PDIFF_Y1: Coord = ROW_HEIGHT - 235;

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::antenna::{pin_antennas, Antenna};

    /// Distance from the cell's sides to the nearest shape of a layer, rails left out.
    fn side_clearance(cell: &Cell, layer: Layer) -> Option<Coord> {
        let width = cell.boundary.width();
        cell.shapes_on(layer)
            .filter(|rect| !(rect.x0 <= 0 && rect.x1 >= width))
            .map(|rect| rect.x0.min(width - rect.x1))
            .min()
    }

    #[test]
    fn template_edges_follow_the_kit() {
        assert_eq!(NDIFF_Y0, measured("diff_rail"));
        assert_eq!(ROW_HEIGHT - PDIFF_Y1, measured("diff_rail"));
        assert_eq!((NPC_Y0, NPC_Y1), (measured("npc_side_y0"), measured("npc_side_y1")));
    }

    // ------------------------------------------------------------------
    // npc at the sides
    // ------------------------------------------------------------------

    /// A cell of four sites with the given npc shapes.
    fn npc_cell(shapes: &[Rect]) -> Cell {
        let mut cell = Cell::new("t", Rect::new(0, 0, 1840, ROW_HEIGHT));
        for rect in shapes {
            cell.add(Layer::Npc, *rect);
        }
        cell
    }

    fn npc_error(shapes: &[Rect]) -> String {
        match check_npc_sides(&npc_cell(shapes)) {
            Ok(()) => panic!("npc {:?} passed", shapes),
            Err(error) => error.0,
        }
    }

    #[test]
    fn every_cell_meets_the_npc_side_band() {
        for cell in library().unwrap() {
            check_npc_sides(&cell).unwrap();
        }
    }

    #[test]
    fn band_across_the_cell_passes() {
        check_npc_sides(&npc_cell(&[Rect::new(0, 975, 1840, 1345)])).unwrap();
        check_npc_sides(&npc_cell(&[Rect::new(0, 975, 300, 1345), Rect::new(300, 975, 1840, 1345)])).unwrap();
    }

    #[test]
    fn band_10_nm_too_high_or_low_is_refused() {
        for rect in [Rect::new(0, 975, 1840, 1355), Rect::new(0, 985, 1840, 1345), Rect::new(0, 965, 1840, 1345)] {
            assert!(npc_error(&[rect]).contains("not the band 975 to 1345 nm"), "{:?}", rect);
        }
        let left_only = [Rect::new(0, 975, 900, 1345), Rect::new(900, 975, 1840, 1355)];
        assert!(npc_error(&left_only).contains("npc at its right side spans y = 975 to 1355 nm"));
        let right_only = [Rect::new(0, 975, 900, 1355), Rect::new(900, 975, 1840, 1345)];
        assert!(npc_error(&right_only).contains("npc at its left side spans y = 975 to 1355 nm"));
    }

    #[test]
    fn step_260_nm_in_is_refused_and_270_nm_in_passes() {
        let band = Rect::new(0, 975, 1840, 1345);
        let step = Rect::new(260, 1055, 630, 1425);
        assert!(npc_error(&[band, step]).contains("left side is not one rectangle"));
        check_npc_sides(&npc_cell(&[band, step.translate(10, 0)])).unwrap();

        let mirrored = Rect::new(1840 - 630, 1055, 1840 - 260, 1425);
        assert!(npc_error(&[band, mirrored]).contains("right side is not one rectangle"));
        check_npc_sides(&npc_cell(&[band, mirrored.translate(-10, 0)])).unwrap();
    }

    #[test]
    fn no_npc_near_the_sides_passes() {
        check_npc_sides(&npc_cell(&[])).unwrap();
        check_npc_sides(&npc_cell(&[Rect::new(270, 975, 1570, 1345), Rect::new(400, 1345, 800, 1900)])).unwrap();
        assert!(npc_error(&[Rect::new(269, 975, 1570, 1345)]).contains("does not end at the side"));
    }

    #[test]
    fn two_rectangles_are_refused() {
        let apart = [Rect::new(0, 975, 1840, 1345), Rect::new(0, 1615, 200, 1985)];
        assert!(npc_error(&apart).contains("left side is not one rectangle"));
        let above_and_below = [Rect::new(0, 975, 100, 1100), Rect::new(0, 1200, 100, 1345), Rect::new(1740, 975, 1840, 1345)];
        assert!(npc_error(&above_and_below).contains("left side is not one rectangle"));
    }

    #[test]
    fn npc_past_the_side_is_refused() {
        assert!(npc_error(&[Rect::new(-5, 975, 1840, 1345)]).contains("does not end at the side"));
        assert!(npc_error(&[Rect::new(0, 975, 1845, 1345)]).contains("does not end at the side"));
    }

    #[test]
    fn every_cell_keeps_the_kit_side_keep_outs() {
        for cell in library().unwrap() {
            for (layer, name) in [
                (Layer::Diff, "diff_edge"),
                (Layer::Tap, "tap_edge"),
                (Layer::Poly, "poly_edge"),
                (Layer::Li1, "li1_edge"),
                (Layer::Met1, "met1_edge"),
            ] {
                if let Some(clearance) = side_clearance(&cell, layer) {
                    assert!(clearance >= measured(name), "{}: {} is {} nm from a side", cell.name, layer.name(), clearance);
                }
            }
            for rect in cell.shapes_on(Layer::Poly) {
                assert!(rect.y0 >= measured("poly_rail") && rect.y1 <= ROW_HEIGHT - measured("poly_rail"), "{}: poly {:?}", cell.name, rect);
            }
            assert_eq!(cell.boundary.width() % SITE_WIDTH, 0, "{} is not a whole number of sites", cell.name);
            cell.check_grid().unwrap();
        }
    }

    #[test]
    fn side_clearance_takes_the_nearest_shape_in_either_order() {
        let mut cell = Cell::new("t", Rect::new(0, 0, 920, 2720));
        cell.add(Layer::Diff, Rect::new(300, 235, 500, 655));
        cell.add(Layer::Diff, Rect::new(135, 235, 700, 655));
        assert_eq!(side_clearance(&cell, Layer::Diff), Some(135));
        cell.shapes.reverse();
        assert_eq!(side_clearance(&cell, Layer::Diff), Some(135));
        cell.add(Layer::Diff, Rect::new(600, 235, 820, 655));
        assert_eq!(side_clearance(&cell, Layer::Diff), Some(100));
    }

    // ------------------------------------------------------------------
    // Antenna areas
    // ------------------------------------------------------------------

    /// Gate area in nm2 of the devices that a net drives in a CDL, from their w, l and m.
    fn cdl_gate_area(text: &str, net: &str) -> std::result::Result<i128, String> {
        let nm = |field: &str| -> std::result::Result<i128, String> {
            let value: f64 = field.trim_end_matches(['u', 'U']).parse().map_err(|_| format!("unparsed size '{}'", field))?;
            Ok((value * 1000.0).round() as i128)
        };
        let mut area = 0;
        let mut devices = 0;
        for line in text.lines().map(str::trim).filter(|line| line.starts_with(['X', 'x'])) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 8 || fields[2] != net {
                continue;
            }
            let value = |key: &str| fields.iter().find_map(|field| field.to_lowercase().strip_prefix(key).map(str::to_string));
            let width = nm(&value("w=").ok_or(format!("no w on '{}'", line))?)?;
            let length = nm(&value("l=").ok_or(format!("no l on '{}'", line))?)?;
            let count = match value("m=") {
                Some(count) => count.parse::<i128>().map_err(|_| format!("unparsed m on '{}'", line))?,
                None => 1,
            };
            area += width * length * count;
            devices += 1;
        }
        if devices == 0 {
            return Err(format!("no device has its gate on {}", net));
        }
        Ok(area)
    }

    fn schematic(cell: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{}.cdl", cell));
        std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
    }

    fn antenna(cell: &Cell, pin: &str) -> Antenna {
        let antennas = pin_antennas(cell).unwrap();
        antennas.iter().find(|entry| entry.0 == pin).unwrap_or_else(|| panic!("{} has no pin {}", cell.name, pin)).1
    }

    #[test]
    fn tspcq_1_clock_gate_area_is_its_clocked_gates() {
        // P2, P3, N3 and N4, 0.42 by 0.15 um each in the committed netlist, 0.252 um2
        let expected = cdl_gate_area(&schematic("adslice_tspcq_1"), "CLK").unwrap();
        assert_eq!(antenna(&tspc::tspcq_1().unwrap(), "CLK"), Antenna { gate_area: expected, diff_area: 0 });
        assert_eq!(cdl_gate_area("XP2 X CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n", "CLK"), Ok(63000));
    }

    #[test]
    fn tspcq_1_data_gate_area_is_its_input_pair() {
        let expected = cdl_gate_area(&schematic("adslice_tspcq_1"), "D").unwrap();
        assert_eq!(antenna(&tspc::tspcq_1().unwrap(), "D"), Antenna { gate_area: expected, diff_area: 0 });
    }

    #[test]
    fn ckbuf_4_input_gate_area_is_its_first_stage() {
        let expected = cdl_gate_area(&schematic("adslice_ckbuf_4"), "A").unwrap();
        assert_eq!(antenna(&ckbuf::ckbuf_4().unwrap(), "A"), Antenna { gate_area: expected, diff_area: 0 });
    }

    #[test]
    fn ckbuf_4_output_diffusion_by_hand() {
        // X is the drain between the two output pull-downs and the three drains between the
        // six output pull-ups, each 0.28 um long between gates at the 0.43 um pitch
        let drain = (430 - GATE_LENGTH) as i128;
        let sizes = ckbuf::CKBUF_4;
        let expected = drain * sizes.output_nfet as i128 + 3 * drain * sizes.output_pfet as i128;
        assert_eq!(expected, 799_400);
        assert_eq!(antenna(&ckbuf::ckbuf_4().unwrap(), "X"), Antenna { gate_area: 0, diff_area: expected });
    }

    #[test]
    fn sequential_outputs_drive_no_gate_of_their_own() {
        // The keepers take their own inverters, so Q is diffusion alone
        for (cell, name) in [(tspc::tspcq_1().unwrap(), "adslice_tspcq_1"), (plat::plat_1().unwrap(), "adslice_plat_1")] {
            assert!(cdl_gate_area(&schematic(name), "Q").is_err(), "{}", name);
            let q = antenna(&cell, "Q");
            assert_eq!(q.gate_area, 0, "{}", name);
            assert!(q.diff_area > 0, "{}", name);
        }
    }

    #[test]
    fn garbled_or_missing_schematic_sizes_fail() {
        let line = "XP2 X CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15";
        assert!(cdl_gate_area(&line.replace("w=0.42", "w=0,42"), "CLK").is_err());
        assert!(cdl_gate_area(&line.replace(" l=0.15", ""), "CLK").is_err());
        assert!(cdl_gate_area(&format!("{} m=four", line), "CLK").is_err());
        assert!(cdl_gate_area(line, "D").is_err());
        assert_eq!(cdl_gate_area(&format!("{} m=4", line), "CLK"), Ok(4 * 63000));
    }

    #[test]
    fn committed_lef_holds_the_antenna_areas() {
        for cell in library().unwrap() {
            let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("lef").join(format!("{}.lef", cell.name));
            let committed = crate::writers::lef::read_antennas(&path, &cell.name).unwrap();
            let mut computed = Vec::new();
            for (pin, antenna) in pin_antennas(&cell).unwrap() {
                for (key, value) in [("ANTENNAGATEAREA", antenna.gate_area), ("ANTENNADIFFAREA", antenna.diff_area)] {
                    if value > 0 {
                        computed.push((pin.clone(), key.to_string(), value));
                    }
                }
            }
            let mut committed = committed;
            committed.sort();
            computed.sort();
            assert_eq!(committed, computed, "{}: run make layout and copy build/lef", cell.name);
        }
    }

    #[test]
    fn every_generator_draws_the_pins_of_its_record() {
        for record in records() {
            let cell = (record.generate)().unwrap();
            assert_eq!(cell.name, record.name);
            let signal = |pin: &&Pin| matches!(pin.usage, PinUse::Signal | PinUse::Clock);
            let mut drawn: Vec<(&str, Direction)> = cell.pins.iter().filter(signal).map(|pin| (pin.name.as_str(), pin.direction)).collect();
            let mut recorded = record.pins.to_vec();
            drawn.sort_by_key(|pin| pin.0);
            recorded.sort_by_key(|pin| pin.0);
            assert_eq!(drawn, recorded, "{}", record.name);
            let mut supplies: Vec<&str> = cell.pins.iter().filter(|pin| !signal(pin)).map(|pin| pin.name.as_str()).collect();
            supplies.sort();
            assert_eq!(supplies, SUPPLIES, "{}", record.name);
        }
    }

    #[test]
    fn ports_put_inputs_then_supplies_then_outputs() {
        let record = Record { pins: &[("Q", Direction::Output), ("D", Direction::Input), ("P", Direction::Input)], ..tspc::record() };
        assert_eq!(record.ports(), ["D", "P", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        assert_eq!(record.netlist(), PathBuf::from("cells/adslice_tspcq_1.cdl"));
    }

    #[test]
    fn ckbuf_4_fits_twelve_sites() {
        let cell = ckbuf::ckbuf_4().unwrap();
        assert_eq!(cell.boundary.width(), 12 * SITE_WIDTH);
        for name in ["A", "X", "VPWR", "VGND", "VPB", "VNB"] {
            assert!(cell.pin(name).is_some(), "no pin {}", name);
        }
    }
}
