// ------------------------------------------------------------------
// retention_bench.rs    Retention bench on a static and a leaky flop
// ------------------------------------------------------------------

use adslice::characterise::retention::{count_losses, longest_kept, narrowed, worst_by_phase, Reach, NARROW_RATIO};
use std::path::{Path, PathBuf};

mod common;
use common::{required, run_dir};

/// Time constant of the slow leak (ns), with the bench's load on Q. It keeps a stored one
/// for 200 ns and loses it within 3000 ns.
const SLOW_TAU_NS: f64 = 7500.0;

/// The switch in front of the leaky flop's output opens at its threshold (ns).
const SWITCH_OPENS_NS: f64 = 45.05;

/// Contacted diffusion strip per terminal (um), the estimate of the sizing benches
const STRIP_UM: f64 = 0.29;

/// The kit's static flip-flop, copied from the kit's netlist at test time. That netlist has
/// no diffusion geometry, and in the compatibility mode that sign-off and the crate run
/// ngspice in, the flop without it takes a new value on a 1.5 ns clock fall. Each device
/// therefore gets a contacted strip on each terminal.
fn kit_flop() -> String {
    let kit = required("PDK_ROOT", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(kit).unwrap();
    let start = text.find(".subckt sky130_fd_sc_hd__dfxtp_1 ").expect("kit dfxtp_1 subcircuit");
    let end = start + text[start..].find(".ends").unwrap() + ".ends".len();
    let mut flop = String::new();
    for line in text[start..end].lines() {
        flop.push_str(line);
        if line.starts_with('X') {
            let width = line
                .split_whitespace()
                .find_map(|word| word.strip_prefix("w="))
                .and_then(|value| value.strip_suffix('u'))
                .and_then(|value| value.parse::<f64>().ok())
                .unwrap_or_else(|| panic!("kit device without a width in micro units: {}", line))
                / 1e6;
            let area = width * STRIP_UM;
            let perimeter = 2.0 * (width + STRIP_UM);
            flop.push_str(&format!(" ad={a:.4} as={a:.4} pd={p:.3} ps={p:.3}", a = area, p = perimeter));
        }
        flop.push('\n');
    }
    flop
}

/// The static flop under the name the bench uses.
fn static_flop(dir: &Path) -> PathBuf {
    let path = dir.join("static.spice");
    std::fs::write(&path, kit_flop().replace("sky130_fd_sc_hd__dfxtp_1", "flop")).unwrap();
    path
}

/// A leaky flop, whose output node is held only by a capacitor that a resistor drains, with
/// the resistor switched in by CLK when `high_only` is set.
fn leaky_flop(dir: &Path, name: &str, tau_ns: f64, high_only: bool) -> PathBuf {
    // Q follows the kit flop through a switch that opens at 45 ns, just after the capturing
    // edge has settled, and 10 fF and the bench's 2 fF load then hold it
    let resistance = tau_ns * 1e-9 / 12e-15;
    let leak = if high_only {
        format!("sclock Q drain CLK VGND link\nrleak drain VGND {:e}", resistance)
    } else {
        format!("rleak Q VGND {:e}", resistance)
    };
    let text = format!(
        "{}\n.subckt flop CLK D VGND VNB VPB VPWR Q\nxinner CLK D VGND VNB VPB VPWR qi inner\nslink qi Q open 0 link\nvopen open 0 pwl(0 1.8 45n 1.8 45.1n 0)\n.model link sw(vt=0.9 vh=0.1 ron=100 roff=1e13)\ncq Q VGND 10f\n{}\n.ends\n",
        kit_flop().replace("sky130_fd_sc_hd__dfxtp_1", "inner"),
        leak
    );
    let path = dir.join(format!("{}.spice", name));
    std::fs::write(&path, text).unwrap();
    path
}

fn header(dir: &Path) -> PathBuf {
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let path = dir.join("header.spice");
    std::fs::write(&path, format!(".lib \"{}\" tt\n.temp 25\n", models.display())).unwrap();
    path
}

#[test]
fn a_static_flop_keeps_every_state_and_a_leaky_one_loses_its_ones() {
    let dir = run_dir("tests", "retention_bench");
    let static_path = static_flop(&dir);
    let leaky_path = leaky_flop(&dir, "leaky", 100.0, false);
    let header = header(&dir);
    let kept = count_losses("flop", 200.0, 200.0, &header, &static_path, 1.8, &dir.join("static"), 2).unwrap();
    assert_eq!(kept, (0, 0));

    // A stored one leaks away in both phases, held or switched; a stored zero stays
    let lost = count_losses("flop", 200.0, 200.0, &header, &leaky_path, 1.8, &dir.join("leaky"), 2).unwrap();
    assert_eq!(lost, (2, 2));
}

#[test]
fn losses_are_counted_in_the_phase_long_enough_to_lose() {
    // A one falls below 90% of the supply 0.105 tau after the switch opens, 790 ns here
    let dir = run_dir("tests", "retention_phases");
    let leaky_path = leaky_flop(&dir, "slow", SLOW_TAU_NS, false);
    let header = header(&dir);
    let lost = count_losses("flop", 200.0, 3000.0, &header, &leaky_path, 1.8, &dir.join("slow"), 2).unwrap();
    assert_eq!(lost, (0, 2));
}

#[test]
fn longest_kept_steps_up_to_the_first_loss() {
    let dir = run_dir("tests", "retention_longest");
    let static_path = static_flop(&dir);
    let header = header(&dir);
    let results = longest_kept("flop", &[100.0, 300.0], &header, &static_path, 1.8, &dir.join("static"), 2).unwrap();
    let throughout = Reach { kept_ns: 300.0, lost_ns: None };
    assert_eq!(worst_by_phase(&results).unwrap(), (throughout, throughout));
    assert!(longest_kept("flop", &[300.0, 100.0], &header, &static_path, 1.8, &dir, 2).is_err());

    // The slow leak loses a one between 500 and 1200 ns in either phase
    let leaky_path = leaky_flop(&dir, "slow", SLOW_TAU_NS, false);
    let results = longest_kept("flop", &[500.0, 1200.0], &header, &leaky_path, 1.8, &dir.join("slow"), 2).unwrap();
    let straddled = Reach { kept_ns: 500.0, lost_ns: Some(1200.0) };
    assert_eq!(worst_by_phase(&results).unwrap(), (straddled, straddled));
    for (case, span) in &results {
        let expected = if case.stored { straddled } else { Reach { kept_ns: 1200.0, lost_ns: None } };
        assert_eq!(*span, expected, "{}", case.name());
    }
}

/// Named to sort first, so that libtest starts it first. Its five rounds run one after
/// another on one core, and the other tests fill the second core meanwhile.
#[test]
fn a_narrowed_search_brackets_the_hand_calculated_loss_in_the_leaking_phase_only() {
    let dir = run_dir("tests", "retention_narrowed");
    let leaky_path = leaky_flop(&dir, "high_leak", SLOW_TAU_NS, true);
    let header = header(&dir);
    let (results, extra) = narrowed("flop", &[300.0, 3000.0], &header, &leaky_path, 1.8, &dir.join("high_leak"), 2).unwrap();
    let (low, high) = worst_by_phase(&results).unwrap();
    assert_eq!(low, Reach { kept_ns: 3000.0, lost_ns: None });

    // Q falls from 1.8 V to 1.62 V after tau ln(1 / 0.9) from the switch opening, and the
    // high phase starts once the 2.5 ns clock ramp from 40 ns has ended
    let hand = SWITCH_OPENS_NS + SLOW_TAU_NS * (1.0f64 / 0.9).ln() - 42.5;
    let lost = high.lost_ns.expect("the high phase loses a one");
    assert!(lost <= NARROW_RATIO * high.kept_ns, "{:?}", high);
    assert!(high.kept_ns < 1.05 * hand && lost > 0.95 * hand, "{:?} against {} ns", high, hand);

    // A step of ten narrows to 10% in five rounds, one job each
    assert_eq!(extra, 5);
}
