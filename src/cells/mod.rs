// ------------------------------------------------------------------
// mod.rs    Row template and cell generators
// ------------------------------------------------------------------

pub mod ckbuf;
pub mod tspc;

use crate::geometry::{Cell, Coord, Direction, Label, Layer, Pin, PinUse, Rect, Shape};
use crate::rules::*;
use crate::Result;

/// Every row cell of the library, by name.
pub fn library() -> Result<Vec<Cell>> {
    Ok(vec![ckbuf::ckbuf_4()?, tspc::tspcq_1()?])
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

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn ckbuf_4_fits_six_sites() {
        let cell = ckbuf::ckbuf_4().unwrap();
        assert_eq!(cell.boundary.width(), 6 * SITE_WIDTH);
        for name in ["A", "X", "VPWR", "VGND", "VPB", "VNB"] {
            assert!(cell.pin(name).is_some(), "no pin {}", name);
        }
    }
}
