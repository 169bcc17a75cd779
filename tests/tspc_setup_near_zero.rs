// ------------------------------------------------------------------
// tspc_setup_near_zero.rs    Setup entry too close to zero
// ------------------------------------------------------------------

use adslice::characterise::deck;
use adslice::characterise::ngspice::{self, Job};

mod common;
use common::{required, root, run_dir};

// The setup of a rising D at the fastest edges of both pins lies within a picosecond of zero
// at tt, too close for sign-off's test 30% short of the table value. Here D rises well before
// and well after the clock's 50% point instead, and only the first capture may take it.
const MARGIN_PS: f64 = 20.0;

#[test]
fn rising_d_is_taken_before_the_edge_and_not_after_it() {
    let dir = run_dir("tests", "tspc_setup_near_zero");
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = root().join("cells/adslice_tspcq_1.cdl");
    let ramp = deck::ramp(0.01);
    let edge = 10e-9;
    let middle = edge + ramp / 2.0;

    let mut text = String::from("* adslice near-zero setup of adslice_tspcq_1\n");
    text.push_str(&format!(".lib \"{}\" tt\n.temp 25\n.include \"{}\"\n", models.display(), netlist.display()));
    text.push_str("vpwr vpwr 0 1.8\nvpb vpb 0 1.8\nvgnd vgnd 0 0\nvnb vnb 0 0\n");

    // Capture 0 at 2 ns, then the edge under test at 10 ns
    text.push_str(&format!(
        "vclk clk 0 pwl(0 0 2n 0 {r:e} 1.8 5n 1.8 {f:e} 0 {e:e} 0 {er:e} 1.8 20n 1.8)\n",
        r = 2e-9 + ramp,
        f = 5e-9 + ramp,
        e = edge,
        er = edge + ramp
    ));
    for (name, offset) in [("before", -MARGIN_PS), ("after", MARGIN_PS)] {
        let start = middle + offset * 1e-12 - ramp / 2.0;
        text.push_str(&format!("vd_{n} d_{n} 0 pwl(0 0 {s:e} 0 {t:e} 1.8 20n 1.8)\n", n = name, s = start, t = start + ramp));
        text.push_str(&format!("x_{n} clk d_{n} vgnd vnb vpb vpwr q_{n} adslice_tspcq_1\ncq_{n} q_{n} 0 2f\n", n = name));
    }
    text.push_str(".control\nset num_threads=1\ntran 1p 14n\n");
    text.push_str("meas tran q_before find v(q_before) at=13n\nmeas tran q_after find v(q_after) at=13n\n");
    text.push_str(".endc\n.end\n");
    let job = Job { label: "tspc_setup_near_zero".into(), folder: dir, deck: text, expected: vec!["q_before".into(), "q_after".into()] };
    let measures = ngspice::run(&job).unwrap();
    assert!(measures["q_before"] > 1.62, "D {} ps before the edge was not taken: Q = {} V", MARGIN_PS, measures["q_before"]);
    assert!(measures["q_after"] < 0.18, "D {} ps after the edge was taken: Q = {} V", MARGIN_PS, measures["q_after"]);
}
