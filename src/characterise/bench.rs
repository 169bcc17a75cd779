// ------------------------------------------------------------------
// bench.rs    Own benches that sign-off runs on its netlists
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, Edge, Pulse};
use super::ngspice::{self, Job};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Rise and fall delay difference over their mean, in percent.
pub fn skew_pct(rise: f64, fall: f64) -> Result<f64> {
    if !(rise > 0.0 && fall > 0.0) {
        fail!("delays must be positive, not {} and {}", rise, fall);
    }
    Ok(100.0 * (rise - fall).abs() / ((rise + fall) / 2.0))
}

/// Rise and fall delay of a buffer or inverter at the middle of its Liberty grid, on a
/// netlist that sign-off extracted, with the models and corner of sign-off's header.
pub fn balance_delays(cell: &str, input: &str, output: &str, inverting: bool, load_pf: f64, header: &Path, netlist: &Path, vdd: f64, dir: &Path) -> Result<(f64, f64)> {
    let order = arcs::ports(netlist, cell)?;
    let mut text = format!("* adslice clock_balance {}\n", cell);
    writeln!(text, ".include \"{}\"", header.display()).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
    for (name, level) in [("vpwr", vdd), ("vpb", vdd), ("vgnd", 0.0), ("vnb", 0.0)] {
        writeln!(text, "{} {} 0 {}", name, name, level).unwrap();
    }
    let mut nodes = Vec::new();
    for port in &order {
        let node = match port.as_str() {
            "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
            name if name == input => "in".into(),
            name if name == output => "out".into(),
            name => fail!("{}: port {} is neither a supply, {} nor {}", cell, name, input, output),
        };
        nodes.push(node);
    }
    let ramp = deck::ramp(TRANSITIONS[MIDDLE]);
    let pulse = Pulse { start: 0.1e-9, ramp, hold: 3e-9 };
    writeln!(text, "vin in 0 pulse{}", pulse.source(0.0, vdd).replace('[', "(").replace(']', ")")).unwrap();
    writeln!(text, "xdut {} {}", nodes.join(" "), cell).unwrap();
    writeln!(text, "cload out 0 {:e}", load_pf * 1e-12).unwrap();
    text.push_str(".control\nset num_threads=1\n");
    text.push_str(&deck::transient(&pulse));
    let (rise_in, fall_in) = if inverting { (Edge::Fall, Edge::Rise) } else { (Edge::Rise, Edge::Fall) };
    text.push_str(&deck::measure_delay("out_rise", "in", rise_in, "out", Edge::Rise, vdd, 1));
    text.push_str(&deck::measure_delay("out_fall", "in", fall_in, "out", Edge::Fall, vdd, 1));
    text.push_str(".endc\n.end\n");
    let job = Job {
        label: format!("clock_balance/{}", cell),
        folder: dir.join(cell),
        deck: text,
        expected: vec!["out_rise".into(), "out_fall".into()],
    };
    let measures = ngspice::run(&job)?;
    Ok((measures["out_rise"], measures["out_fall"]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn skew_is_symmetric_in_its_arguments() {
        let a = skew_pct(100.0, 110.0).unwrap();
        let b = skew_pct(110.0, 100.0).unwrap();
        assert!((a - b).abs() < 1e-12);
        assert!((a - 100.0 * 10.0 / 105.0).abs() < 1e-9);
    }

    #[test]
    fn five_percent_boundary() {
        // 5% of the mean: rise 102.5, fall 97.5
        assert!((skew_pct(102.5, 97.5).unwrap() - 5.0).abs() < 1e-9);
        assert!(skew_pct(102.6, 97.4).unwrap() > 5.0);
    }

    #[test]
    fn non_positive_delays_fail() {
        assert!(skew_pct(0.0, 1.0).is_err());
        assert!(skew_pct(1.0, -1.0).is_err());
        assert!(skew_pct(f64::NAN, 1.0).is_err());
    }
}
