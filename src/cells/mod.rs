// ------------------------------------------------------------------
// mod.rs    Row template and cell generators
// ------------------------------------------------------------------

pub mod ckbuf;

use crate::geometry::{Cell, Coord, Direction, Label, Layer, Pin, PinUse, Rect, Shape};
use crate::rules::*;
use crate::Result;

/// Every row cell of the library, by name.
pub fn library() -> Result<Vec<Cell>> {
    Ok(vec![ckbuf::ckbuf_4()?])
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

/// Lower edge of the n diffusion and upper edge of the p diffusion.
pub const NDIFF_Y0: Coord = 235;
pub const PDIFF_Y1: Coord = ROW_HEIGHT - 235;
