// ------------------------------------------------------------------
// bench.rs    Own benches that sign-off runs on its netlists
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, Edge, Pulse};
use super::ngspice::{self, Job, Measures};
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

/// Rise and fall delay (s) of a buffer or inverter at one load (pF).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Balance {
    pub load_pf: f64,
    pub rise: f64,
    pub fall: f64,
}

impl Balance {
    pub fn skew_pct(&self) -> Result<f64> {
        skew_pct(self.rise, self.fall)
    }
}

/// The load whose rise and fall delays differ most over their mean, with that figure.
/// A tie goes to the first.
pub fn worst_load(points: &[Balance]) -> Result<(Balance, f64)> {
    let mut worst: Option<(Balance, f64)> = None;
    for point in points {
        let skew = match point.skew_pct() {
            Ok(skew) => skew,
            Err(err) => fail!("at {} pF: {}", point.load_pf, err),
        };
        if worst.map_or(true, |(_, largest)| skew > largest) {
            worst = Some((*point, skew));
        }
    }
    match worst {
        Some(found) => Ok(found),
        None => fail!("no load to pick the worst balance from"),
    }
}

/// Time held at each input level, as the characteriser's grid allows for the slowest output
/// at the load.
fn settle(ramp: f64, load_pf: f64) -> f64 {
    1e-9 + 2.0 * ramp + 40e-9 * load_pf
}

fn measure_name(edge: Edge, index: usize) -> String {
    format!("out_{}_{}", edge.word(), index)
}

/// Measure names of the balance deck over the given number of loads.
pub fn balance_names(count: usize) -> Vec<String> {
    (0..count).flat_map(|index| [measure_name(Edge::Rise, index), measure_name(Edge::Fall, index)]).collect()
}

/// The delays of each load from the measures of a balance deck.
pub fn balance_points(loads: &[f64], measures: &Measures) -> Result<Vec<Balance>> {
    let mut points = Vec::new();
    for (index, load) in loads.iter().enumerate() {
        let get = |edge: Edge| -> Result<f64> {
            match measures.get(&measure_name(edge, index)) {
                Some(value) => Ok(*value),
                None => fail!("clock_balance: no measure {} for {} pF", measure_name(edge, index), load),
            }
        };
        points.push(Balance { load_pf: *load, rise: get(Edge::Rise)?, fall: get(Edge::Fall)? });
    }
    Ok(points)
}

/// Rise and fall delay of a buffer or inverter at each given load and the middle input
/// transition of its Liberty grid, on a netlist that sign-off extracted, with the models and
/// corner of sign-off's header. The loads share one deck and change with `alter`.
pub fn balance_over_loads(cell: &str, input: &str, output: &str, inverting: bool, loads: &[f64], header: &Path, netlist: &Path, vdd: f64, dir: &Path) -> Result<Vec<Balance>> {
    if loads.is_empty() {
        fail!("{}: clock_balance needs at least one load", cell);
    }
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
    writeln!(text, "vin in 0 pulse(0 {} 1n 10p 10p 1n 4n)", vdd).unwrap();
    writeln!(text, "xdut {} {}", nodes.join(" "), cell).unwrap();
    writeln!(text, "cload out 0 1f").unwrap();
    text.push_str(".control\nset num_threads=1\n");

    // One point for each load
    let ramp = deck::ramp(TRANSITIONS[MIDDLE]);
    let (rise_in, fall_in) = if inverting { (Edge::Fall, Edge::Rise) } else { (Edge::Rise, Edge::Fall) };
    for (index, load) in loads.iter().enumerate() {
        let pulse = Pulse { start: 0.1e-9, ramp, hold: settle(ramp, *load) };
        text.push_str(&ngspice::mark(&format!("load {}", index)));
        writeln!(text, "alter cload = {:e}", load * 1e-12).unwrap();
        writeln!(text, "alter @vin[pulse] = {}", pulse.source(0.0, vdd)).unwrap();
        text.push_str(&deck::transient(&pulse));
        text.push_str(&deck::measure_delay(&measure_name(Edge::Rise, index), "in", rise_in, "out", Edge::Rise, vdd, 1));
        text.push_str(&deck::measure_delay(&measure_name(Edge::Fall, index), "in", fall_in, "out", Edge::Fall, vdd, 1));
        text.push_str("destroy all\n");
    }
    text.push_str(".endc\n.end\n");
    let job = Job {
        label: format!("clock_balance/{}", cell),
        folder: dir.join(cell),
        deck: text,
        expected: balance_names(loads.len()),
    };
    let measures = ngspice::run(&job)?;
    balance_points(loads, &measures)
}

/// Rise and fall delay of a buffer or inverter at one load, as `balance_over_loads` takes it.
pub fn balance_delays(cell: &str, input: &str, output: &str, inverting: bool, load_pf: f64, header: &Path, netlist: &Path, vdd: f64, dir: &Path) -> Result<(f64, f64)> {
    let points = balance_over_loads(cell, input, output, inverting, &[load_pf], header, netlist, vdd, dir)?;
    Ok((points[0].rise, points[0].fall))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(load_pf: f64, rise: f64, fall: f64) -> Balance {
        Balance { load_pf, rise, fall }
    }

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

    #[test]
    fn worst_load_is_found_in_either_order() {
        // 2% at the light load, 8% with the fall slower at the middle, 4% at the heavy load
        let points = vec![point(0.0005, 1.01e-10, 0.99e-10), point(0.016, 1.92e-10, 2.08e-10), point(0.517, 1.02e-9, 0.98e-9)];
        let mut reversed = points.clone();
        reversed.reverse();
        for list in [points, reversed] {
            let (worst, skew) = worst_load(&list).unwrap();
            assert_eq!(worst.load_pf, 0.016);
            assert!((skew - 8.0).abs() < 1e-9, "{}", skew);
        }

        // The rise slower at the heavy load, in both orders
        let points = vec![point(0.0005, 1.0e-10, 1.0e-10), point(0.517, 1.06e-9, 0.94e-9)];
        let mut reversed = points.clone();
        reversed.reverse();
        for list in [points, reversed] {
            assert_eq!(worst_load(&list).unwrap().0.load_pf, 0.517);
        }
    }

    #[test]
    fn worst_load_just_past_five_percent() {
        // 4.9% at one load and 5.05% at the other
        let points = vec![point(0.0005, 1.0245e-10, 0.9755e-10), point(0.517, 1.02525e-9, 0.97475e-9)];
        let (worst, skew) = worst_load(&points).unwrap();
        assert_eq!(worst.load_pf, 0.517);
        assert!(skew > 5.0 && skew < 5.1, "{}", skew);
    }

    #[test]
    fn empty_or_broken_points_fail() {
        assert!(worst_load(&[]).is_err());
        let err = worst_load(&[point(0.0005, 1e-10, 1e-10), point(0.016, 2e-10, 0.0)]).unwrap_err();
        assert!(err.0.contains("at 0.016 pF"), "{}", err);
    }

    #[test]
    fn points_follow_their_loads() {
        let loads = [0.0005, 0.0160823, 0.517283];
        let log = "adslice point load 0\nout_rise_0 = 1.2e-10 targ= 3e-10 trig= 1.8e-10\nout_fall_0 = 1.3e-10\n\
                   adslice point load 1\nout_rise_1 = 1.7e-10\nout_fall_1 = 1.75e-10\n\
                   adslice point load 2\nout_rise_2 = 1.1e-9\nout_fall_2 = 1.0e-9\n";
        let measures = ngspice::parse("clock_balance/unit", log, &balance_names(3)).unwrap();
        let points = balance_points(&loads, &measures).unwrap();
        assert_eq!(points.len(), 3);
        assert_eq!((points[0].load_pf, points[0].rise, points[0].fall), (0.0005, 1.2e-10, 1.3e-10));
        assert_eq!((points[2].load_pf, points[2].rise, points[2].fall), (0.517283, 1.1e-9, 1.0e-9));
    }

    #[test]
    fn missing_or_garbled_measures_fail() {
        let names = balance_names(2);
        let missing = "adslice point load 0\nout_rise_0 = 1.2e-10\nout_fall_0 = 1.3e-10\nadslice point load 1\nout_rise_1 = 1.7e-10\n";
        let err = ngspice::parse("clock_balance/unit", missing, &names).unwrap_err();
        assert!(err.0.contains("after point load 1: measure out_fall_1 is missing"), "{}", err);
        let garbled = missing.to_string() + "out_fall_1 = 1.7.5e-10\n";
        let err = ngspice::parse("clock_balance/unit", &garbled, &names).unwrap_err();
        assert!(err.0.contains("out_fall_1 has no number"), "{}", err);
        let failed = missing.to_string() + "meas tran out_fall_1 trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1 failed!\n";
        assert!(ngspice::parse("clock_balance/unit", &failed, &names).is_err());

        // Measures that lack a load
        let mut measures = Measures::new();
        measures.insert("out_rise_0".into(), 1e-10);
        measures.insert("out_fall_0".into(), 1e-10);
        let err = balance_points(&[0.0005, 0.517], &measures).unwrap_err();
        assert!(err.0.contains("no measure out_rise_1"), "{}", err);
    }
}
