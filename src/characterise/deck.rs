// ------------------------------------------------------------------
// deck.rs    ngspice decks for timing, power and capacitance
// ------------------------------------------------------------------

use super::model::Corner;
use std::fmt::Write;
use std::path::Path;

/// Delay is taken at 50% of the supply and slew from 20% to 80%, as in the kit's Liberty.
pub const DELAY_THRESHOLD: f64 = 0.5;
pub const SLEW_LOWER: f64 = 0.2;
pub const SLEW_UPPER: f64 = 0.8;

/// A straight ramp whose 20% to 80% time is the table's transition.
pub fn ramp(transition_ns: f64) -> f64 {
    transition_ns * 1e-9 / (SLEW_UPPER - SLEW_LOWER)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// A voltage written with at most six decimals and no trailing zeros.
pub fn volts(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

/// 50% to 50% delay from an edge of one node to an edge of another.
pub fn measure_delay(name: &str, from: &str, from_edge: Edge, to: &str, to_edge: Edge, vdd: f64, count: usize) -> String {
    let level = volts(vdd * DELAY_THRESHOLD);
    format!(
        "meas tran {} trig v({}) val={} {}={} targ v({}) val={} {}={}\n",
        name, from, level, from_edge.word(), count, to, level, to_edge.word(), count
    )
}

/// 20% to 80% transition time of a node's edge.
pub fn measure_slew(name: &str, node: &str, edge: Edge, vdd: f64, count: usize) -> String {
    let (first, second) = match edge {
        Edge::Rise => (SLEW_LOWER, SLEW_UPPER),
        Edge::Fall => (SLEW_UPPER, SLEW_LOWER),
    };
    format!(
        "meas tran {} trig v({}) val={} {}={} targ v({}) val={} {}={}\n",
        name, node, volts(vdd * first), edge.word(), count, node, volts(vdd * second), edge.word(), count
    )
}

/// Integral of a source's current over a window, in coulombs.
pub fn measure_charge(name: &str, source: &str, from: f64, to: f64) -> String {
    format!("meas tran {} integ i({}) from={:e} to={:e}\n", name, source, from, to)
}

/// A source's current at one time, in amperes.
pub fn measure_current(name: &str, source: &str, at: f64) -> String {
    format!("meas tran {} find i({}) at={:e}\n", name, source, at)
}

/// Deck header: title line, models, netlist, temperature and supplies.
pub fn header(title: &str, models: &Path, netlist: &Path, corner: &Corner) -> String {
    let mut deck = String::new();
    writeln!(deck, "* {}", title).unwrap();
    writeln!(deck, ".lib \"{}\" {}", models.display(), corner.process).unwrap();
    writeln!(deck, ".include \"{}\"", netlist.display()).unwrap();
    writeln!(deck, ".temp {}", corner.temp).unwrap();
    writeln!(deck, "vpwr vpwr 0 {}", corner.vdd).unwrap();
    writeln!(deck, "vpb vpb 0 {}", corner.vdd).unwrap();
    writeln!(deck, "vgnd vgnd 0 0").unwrap();
    writeln!(deck, "vnb vnb 0 0").unwrap();
    deck
}

/// Timing of one input pulse: start, ramp, and the time held at each level.
#[derive(Clone, Copy, Debug)]
pub struct Pulse {
    pub start: f64,
    pub ramp: f64,
    pub hold: f64,
}

impl Pulse {
    /// The first edge starts at `start`, the second one `ramp + hold` later.
    pub fn second_edge(&self) -> f64 {
        self.start + self.ramp + self.hold
    }

    pub fn stop(&self) -> f64 {
        self.second_edge() + self.ramp + self.hold
    }

    /// ngspice pulse parameters from `low` to `high`.
    pub fn source(&self, low: f64, high: f64) -> String {
        format!(
            "[ {} {} {:e} {:e} {:e} {:e} {:e} ]",
            low,
            high,
            self.start,
            self.ramp,
            self.ramp,
            self.hold,
            2.0 * self.stop()
        )
    }
}

/// A transient with a step fine enough for the fastest edge of the point. The largest step
/// is held to the step itself, because a 10 ps step read the 37 ps fall transition of
/// adslice_ckbuf_4 at the middle of its grid 2.5% slow.
pub fn transient(pulse: &Pulse) -> String {
    let step = (pulse.ramp / 50.0).clamp(0.2e-12, 2e-12);
    format!("tran {:e} {:e} 0 {:e}\n", step, pulse.stop(), step)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramp_spans_the_slew_thresholds() {
        assert!((ramp(0.06) - 0.1e-9).abs() < 1e-18);
    }

    #[test]
    fn fall_slew_runs_from_the_upper_threshold() {
        let text = measure_slew("s", "out", Edge::Fall, 1.8, 1);
        assert!(text.contains("trig v(out) val=1.44 fall=1 targ v(out) val=0.36"), "{}", text);
        let text = measure_slew("s", "out", Edge::Rise, 1.8, 1);
        assert!(text.contains("trig v(out) val=0.36 rise=1 targ v(out) val=1.44"), "{}", text);
    }

    #[test]
    fn largest_step_is_the_step() {
        let slow = Pulse { start: 1e-10, ramp: 2.5e-9, hold: 2e-8 };
        assert_eq!(transient(&slow), "tran 2e-12 4.51e-8 0 2e-12\n");
        let fast = Pulse { start: 1e-10, ramp: 1.6e-11, hold: 1e-9 };
        let text = transient(&fast);
        let words: Vec<f64> = text.split_whitespace().skip(1).map(|word| word.parse().unwrap()).collect();
        assert!((words[0] - 3.2e-13).abs() < 1e-20 && words[3] == words[0], "{}", text);
    }

    #[test]
    fn pulse_edges_follow_each_other() {
        let pulse = Pulse { start: 1e-10, ramp: 2e-10, hold: 5e-9 };
        assert!((pulse.second_edge() - 5.3e-9).abs() < 1e-18);
        assert!((pulse.stop() - 10.5e-9).abs() < 1e-18);
    }
}
