// ------------------------------------------------------------------
// retention_bench.rs    Retention bench on a static and a leaky flop
// ------------------------------------------------------------------

use adslice::characterise::retention::{count_losses, longest_kept, worst_by_phase};
use std::path::PathBuf;

mod common;
use common::{required, run_dir};

/// The kit's static flip-flop, copied from the kit's netlist at test time, and a leaky
/// one whose output node is held only by a capacitor that a resistor drains.
fn netlists(dir: &PathBuf) -> (PathBuf, PathBuf) {
    let kit = required("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(kit).unwrap();
    let start = text.find(".subckt sky130_fd_sc_hd__dfxtp_1 ").expect("kit dfxtp_1 subcircuit");
    let end = start + text[start..].find(".ends").unwrap() + ".ends".len();
    let kit_flop = text[start..end].to_string();
    let static_path = dir.join("static.spice");
    std::fs::write(&static_path, kit_flop.replace("sky130_fd_sc_hd__dfxtp_1", "flop")).unwrap();

    // Q follows the kit flop through a switch that opens at 45 ns, just after the capturing
    // edge has settled, and a resistor then drains its 10 fF with a 100 ns time constant
    let leaky = format!(
        "{}\n.subckt flop CLK D VGND VNB VPB VPWR Q\nxinner CLK D VGND VNB VPB VPWR qi inner\nslink qi Q open 0 link\nvopen open 0 pwl(0 1.8 45n 1.8 45.1n 0)\n.model link sw(vt=0.9 vh=0.1 ron=100 roff=1e13)\ncq Q VGND 10f\nrleak Q VGND 1e7\n.ends\n",
        kit_flop.replace("sky130_fd_sc_hd__dfxtp_1", "inner")
    );
    let leaky_path = dir.join("leaky.spice");
    std::fs::write(&leaky_path, leaky).unwrap();
    (static_path, leaky_path)
}

fn header(dir: &PathBuf) -> PathBuf {
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let path = dir.join("header.spice");
    std::fs::write(&path, format!(".lib \"{}\" tt\n.temp 25\n", models.display())).unwrap();
    path
}

#[test]
fn a_static_flop_keeps_every_state_and_a_leaky_one_loses_its_ones() {
    let dir = run_dir("tests", "retention_bench");
    let (static_path, leaky_path) = netlists(&dir);
    let header = header(&dir);
    let kept = count_losses("flop", 200.0, 200.0, &header, &static_path, 1.8, &dir.join("static"), 2).unwrap();
    assert_eq!(kept, (0, 0));

    // A stored one leaks away in both phases, held or switched; a stored zero stays
    let lost = count_losses("flop", 200.0, 200.0, &header, &leaky_path, 1.8, &dir.join("leaky"), 2).unwrap();
    assert_eq!(lost, (2, 2));
}

#[test]
fn longest_kept_steps_up_to_the_first_loss() {
    let dir = run_dir("tests", "retention_longest");
    let (static_path, _) = netlists(&dir);
    let header = header(&dir);
    let results = longest_kept("flop", &[100.0, 300.0], &header, &static_path, 1.8, &dir.join("static"), 2).unwrap();
    assert_eq!(worst_by_phase(&results).unwrap(), (300.0, 300.0));
    assert!(longest_kept("flop", &[300.0, 100.0], &header, &static_path, 1.8, &dir, 2).is_err());
}
