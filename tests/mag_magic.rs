// ------------------------------------------------------------------
// mag_magic.rs    Magic reads the .mag writer's output back
// ------------------------------------------------------------------

use adslice::geometry::{Cell, Direction, Label, Layer, Library, Pin, PinUse, Rect, Shape};
use adslice::writers::{gds, mag};
use std::path::Path;

mod common;
use common::{required, root, run};
use std::process::{Command, Output};

// Drawn layers compared after the round trip
const LAYERS: &[&str] = &[
    "65/20", // diff
    "65/44", // tap
    "66/20", // poly
    "66/44", // licon
    "67/20", // li1
    "67/44", // mcon
    "68/20", // met1
    "68/44", // via
    "69/20", // met2
    "64/20", // nwell
];

// Pin purposes, which Magic writes from the port labels
const PIN_LAYERS: &[&str] = &[
    "67/16",  // li1.pin
    "68/16",  // met1.pin
    "69/16",  // met2.pin
    "64/16",  // nwell.pin
    "122/16", // pwell.pin
];


fn xor(dir: &Path, first: &Path, second: &Path, cell: &str, layers: &[&str]) -> (Output, String) {
    let python = required("PYTHON_EXE", "");
    let mut command = Command::new(python);
    command.arg(root().join("tools/xor_gds.py")).arg(first).arg(second).arg(cell).args(layers);
    run(command, dir, "xor")
}

/// A three-site inverter with a tap pair, a stacked licon and mcon on the output,
/// and a via to a met2 output pin. Several edges sit on odd multiples of 5 nm.
fn inverter() -> Cell {
    let boundary = Rect::new(0, 0, 1380, 2720);
    let mut cell = Cell::new("adslice_test_inv", boundary);

    // Markers, wells and implants
    cell.add(Layer::PrBoundary, boundary);
    cell.add(Layer::AreaidStdcell, boundary);
    let nwell = Rect::new(-190, 1305, 1570, 2910);
    cell.add(Layer::Nwell, nwell);
    cell.add(Layer::Nsdm, Rect::new(0, -190, 960, 1015));
    cell.add(Layer::Psdm, Rect::new(960, -190, 1380, 1015));
    cell.add(Layer::Psdm, Rect::new(0, 1355, 960, 2910));
    cell.add(Layer::Nsdm, Rect::new(960, 1355, 1380, 2910));
    cell.add(Layer::Hvtp, Rect::new(0, 1250, 1380, 2720));
    cell.add(Layer::Npc, Rect::new(155, 975, 615, 1345));

    // Transistors and gate contact
    cell.add(Layer::Diff, Rect::new(175, 235, 865, 885));
    cell.add(Layer::Diff, Rect::new(175, 1485, 865, 2485));
    cell.add(Layer::Poly, Rect::new(445, 105, 595, 2615));
    cell.add(Layer::Poly, Rect::new(175, 995, 595, 1325));
    for (x, y) in [(215, 475), (655, 475), (215, 1895), (655, 1895), (215, 1075)] {
        cell.add(Layer::Licon, Rect::new(x, y, x + 170, y + 170));
    }

    // Taps
    cell.add(Layer::Tap, Rect::new(1045, 235, 1255, 885));
    cell.add(Layer::Licon, Rect::new(1065, 390, 1235, 560));
    cell.add(Layer::Li1, Rect::new(1025, -85, 1275, 640));
    cell.add(Layer::Tap, Rect::new(1045, 1835, 1255, 2485));
    cell.add(Layer::Licon, Rect::new(1065, 2160, 1235, 2330));
    cell.add(Layer::Li1, Rect::new(1025, 2080, 1275, 2805));

    // Sources to the rails
    cell.add(Layer::Li1, Rect::new(175, -85, 445, 715));
    cell.add(Layer::Li1, Rect::new(175, 1825, 445, 2805));

    // Rails
    for (centre, net, usage) in [(0, "VGND", PinUse::Ground), (2720, "VPWR", PinUse::Power)] {
        cell.add(Layer::Li1, Rect::new(0, centre - 85, 1380, centre + 85));
        cell.add_pin(net, Direction::Inout, usage, Layer::Met1, Rect::new(0, centre - 240, 1380, centre + 240)).unwrap();
        for x in [145, 605, 1065] {
            cell.add(Layer::Mcon, Rect::new(x, centre - 85, x + 170, centre + 85));
        }
    }

    // Output: stacked mcon on the n drain contact, met1 pad, via and met2
    cell.add(Layer::Mcon, Rect::new(655, 475, 825, 645));
    cell.add(Layer::Met1, Rect::new(600, 380, 880, 1000));
    cell.add(Layer::Via, Rect::new(665, 780, 815, 930));

    // Pins
    cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Li1, Rect::new(175, 1000, 445, 1320)).unwrap();
    cell.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Li1, Rect::new(615, 395, 865, 2145)).unwrap();
    cell.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Met2, Rect::new(585, 700, 895, 1010)).unwrap();

    // Body pins as the kit marks them
    let top = Rect::new(145, 2635, 315, 2805);
    let bottom = Rect::new(145, -85, 315, 85);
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
    cell
}

fn write_gds(cell: &Cell, path: &Path) {
    let mut library = Library::default();
    library.insert(cell.clone());
    gds::write(&library, &cell.name, &[], path).unwrap();
}

#[test]
fn magic_reads_the_mag_back_to_the_same_layers() {
    round_trip(&inverter(), "magic_round_trip");
}

#[test]
fn every_library_cell_comes_back_from_magic() {
    for cell in adslice::cells::library().unwrap() {
        round_trip(&cell, &format!("magic_{}", cell.name));
    }
}

fn round_trip(cell: &Cell, tag: &str) {
    let magicrc = required("PDK_ROOT", "sky130A/libs.tech/magic/sky130A.magicrc");
    let dir = common::run_dir("mag", tag);

    // Both views of the cell
    let drawn = dir.join(format!("{}.gds", cell.name));
    write_gds(cell, &drawn);
    mag::write(cell, &dir.join(format!("{}.mag", cell.name))).unwrap();

    // Magic's GDS
    let from_magic = dir.join("from_magic.gds");
    let script = dir.join("write_gds.tcl");
    std::fs::write(&script, format!("load {}\ngds write {}\nquit -noprompt\n", cell.name, from_magic.display())).unwrap();
    let mut command = Command::new("magic");
    command.arg("-dnull").arg("-noconsole").arg("-rcfile").arg(&magicrc).arg(&script);
    let (output, log) = run(command, &dir, "magic");
    assert!(output.status.success(), "magic failed:\n{}", log);
    assert!(log.contains(&format!("Generating output for cell {}", cell.name)), "magic wrote no GDS for the cell:\n{}", log);
    assert!(from_magic.exists(), "magic left no {}:\n{}", from_magic.display(), log);

    // XOR on the drawn layers and pin purposes that the cell has
    let present = |name: &&str| {
        let (layer, datatype) = name.split_once('/').unwrap();
        let number = (layer.parse::<i16>().unwrap(), datatype.parse::<i16>().unwrap());
        cell.shapes.iter().any(|shape| shape.layer.gds() == number)
    };
    let layers: Vec<&str> = LAYERS.iter().chain(PIN_LAYERS).copied().filter(present).collect();
    assert!(layers.len() >= 8, "{} has too few drawn layers to compare: {:?}", cell.name, layers);
    let (output, report) = xor(&dir, &drawn, &from_magic, &cell.name, &layers);
    println!("{}", report);
    assert!(output.status.success(), "the layouts differ or the XOR failed:\n{}", report);
    assert!(report.contains("no differences"), "{}", report);

    // Texts, where Magic puts each at the centre of its label
    let texts = |path: &Path| {
        let library = gds::read(path).unwrap();
        let mut labels: Vec<_> = library.get(&cell.name).unwrap().labels.iter().map(|label| (label.layer, label.text.clone(), label.at)).collect();
        labels.sort();
        labels
    };
    assert_eq!(texts(&drawn), texts(&from_magic));
}

#[test]
fn xor_sees_a_shape_moved_by_one_grid_step() {
    let dir = common::run_dir("mag", "xor_moved_shape");
    let cell = inverter();
    let mut moved = cell.clone();
    let shape = moved.shapes.iter_mut().find(|shape| shape.layer == Layer::Poly).unwrap();
    shape.rect = shape.rect.translate(5, 0);
    let first = dir.join("first.gds");
    let second = dir.join("second.gds");
    write_gds(&cell, &first);
    write_gds(&moved, &second);

    let (output, report) = xor(&dir, &first, &second, &cell.name, LAYERS);
    assert_eq!(output.status.code(), Some(1), "{}", report);
    assert!(report.contains("differences on 66/20"), "{}", report);

    // The same file against itself is clean
    let (output, report) = xor(&dir, &first, &first, &cell.name, LAYERS);
    assert!(output.status.success(), "{}", report);
}

#[test]
fn xor_fails_on_a_missing_file_cell_or_layer() {
    let dir = common::run_dir("mag", "xor_broken_input");
    let cell = inverter();
    let present = dir.join("present.gds");
    write_gds(&cell, &present);

    let missing = dir.join("missing.gds");
    let (output, report) = xor(&dir, &present, &missing, &cell.name, LAYERS);
    assert_eq!(output.status.code(), Some(2), "{}", report);
    assert!(report.contains("missing.gds: no such file"), "{}", report);

    let (output, report) = xor(&dir, &present, &present, "nocell", LAYERS);
    assert_eq!(output.status.code(), Some(2), "{}", report);
    assert!(report.contains("no cell named nocell"), "{}", report);

    // Layer 70/20 (met3) is not drawn, so comparing it would prove nothing
    let (output, report) = xor(&dir, &present, &present, &cell.name, &["65/20", "70/20"]);
    assert_eq!(output.status.code(), Some(2), "{}", report);
    assert!(report.contains("empty in both files: 70/20"), "{}", report);
}
