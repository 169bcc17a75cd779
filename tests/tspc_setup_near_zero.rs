// ------------------------------------------------------------------
// tspc_setup_near_zero.rs    Setup entries too close to zero
// ------------------------------------------------------------------

use adslice::characterise::deck;
use adslice::characterise::ngspice::{self, Job};

mod common;
use common::{required, root, run_dir};

// The setup of a rising D lies within 1.5 ps of zero at these entries of the tables, too close
// for sign-off's test 30% short of the table value. Here D rises well before and well after
// the clock's 50% point instead, and by the characteriser's rule only the first may pass: Q
// must reach its rail and cross 50% within 1.1 times the CLK to Q of a D long settled. The
// test runs on the hand-written netlist, which has no wiring, so its margin either side of
// zero is 20 ps and a tenth of the D ramp where D is slow.
const SETTLED_NS: f64 = 3.0;

fn margin_ps(data: f64) -> f64 {
    (deck::ramp(data) * 1e12 / 10.0).max(20.0)
}

// Corner, supply, temperature, and the D and CLK transitions (ns) of each entry
const ENTRIES: [(&str, f64, f64, &[(f64, f64)]); 2] = [
    ("tt", 1.8, 25.0, &[(0.01, 0.01), (1.5, 0.01)]),
    ("ss", 1.6, 100.0, &[(0.01, 0.01), (0.5, 0.5)]),
];

#[test]
fn rising_d_is_taken_before_the_edge_and_not_after_it() {
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = root().join("cells/adslice_tspcq_1.cdl");
    for (process, vdd, temp, entries) in ENTRIES {
        let dir = run_dir("tests", &format!("tspc_setup_near_zero_{}", process));
        let mut text = format!("* adslice near-zero setup of adslice_tspcq_1 at {}\n", process);
        text.push_str(&format!(".lib \"{}\" {}\n.temp {}\n.include \"{}\"\n", models.display(), process, temp, netlist.display()));
        text.push_str(&format!("vpwr vpwr 0 {v}\nvpb vpb 0 {v}\nvgnd vgnd 0 0\nvnb vnb 0 0\n", v = vdd));
        let mut expected = Vec::new();
        let mut measures = String::new();
        for (index, &(data, clock)) in entries.iter().enumerate() {
            let clock_ramp = deck::ramp(clock);
            let data_ramp = deck::ramp(data);
            let edge = 10e-9;
            let middle = edge + clock_ramp / 2.0;

            // Capture 0 at 2 ns, then the edge under test at 10 ns
            text.push_str(&format!(
                "vclk{i} clk{i} 0 pwl(0 0 2n 0 {r:e} {v} 5n {v} {f:e} 0 {e:e} 0 {er:e} {v} 20n {v})\n",
                i = index,
                v = vdd,
                r = 2e-9 + clock_ramp,
                f = 5e-9 + clock_ramp,
                e = edge,
                er = edge + clock_ramp
            ));
            for (name, offset) in [("settled", -SETTLED_NS * 1000.0), ("before", -margin_ps(data)), ("after", margin_ps(data))] {
                let start = middle + offset * 1e-12 - data_ramp / 2.0;
                let copy = format!("{}_{}", name, index);
                text.push_str(&format!("vd_{c} d_{c} 0 pwl(0 0 {s:e} 0 {t:e} {v} 20n {v})\n", c = copy, s = start, t = start + data_ramp, v = vdd));
                text.push_str(&format!("x_{c} clk{i} d_{c} vgnd vnb vpb vpwr q_{c} adslice_tspcq_1\ncq_{c} q_{c} 0 2f\n", c = copy, i = index));
            }

            // The check time from the settled copy's CLK to Q
            measures.push_str(&format!("meas tran tref_{i} when v(q_settled_{i})={h} rise=1 td={e:e}\n", i = index, h = vdd / 2.0, e = edge));
            measures.push_str(&format!("let check_{i} = tref_{i} + {d} * (tref_{i} - {m:e})\n", i = index, d = 0.1, m = middle));
            for name in ["before", "after"] {
                measures.push_str(&format!("meas tran qmid_{n}_{i} find v(q_{n}_{i}) at=$&check_{i}\n", n = name, i = index));
                measures.push_str(&format!("meas tran qend_{n}_{i} find v(q_{n}_{i}) at=13.5n\n", n = name, i = index));
                expected.extend([format!("qmid_{}_{}", name, index), format!("qend_{}_{}", name, index)]);
            }
            expected.push(format!("tref_{}", index));
        }
        text.push_str(".control\nset num_threads=1\ntran 1p 14n\n");
        text.push_str(&measures);
        text.push_str(".endc\n.end\n");
        let job = Job { label: format!("tspc_setup_near_zero/{}", process), folder: dir, deck: text, expected };
        let measures = ngspice::run(&job).unwrap();
        for (index, &(data, clock)) in entries.iter().enumerate() {
            let get = |kind: &str, name: &str| measures[&format!("{}_{}_{}", kind, name, index)];
            let passes = |name: &str| get("qmid", name) >= vdd / 2.0 && get("qend", name) > 0.9 * vdd;
            assert!(passes("before"), "{} D {} ns CLK {} ns: D {} ps before the edge did not pass, Q = {} V at the check", process, data, clock, margin_ps(data), get("qmid", "before"));
            assert!(!passes("after"), "{} D {} ns CLK {} ns: D {} ps after the edge passed, Q = {} V at the check", process, data, clock, margin_ps(data), get("qmid", "after"));
        }
    }
}
