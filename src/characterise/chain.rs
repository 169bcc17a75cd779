// ------------------------------------------------------------------
// chain.rs    Flip-flops in a row with a late receiving clock
// ------------------------------------------------------------------

use super::arcs::{self, TRANSITIONS};
use super::deck::{self, volts};
use super::ngspice::{self, Job, Measures};
use super::sequential::LOADS_DFXTP_1;
use crate::{fail, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Flip-flops in the chain, Q of each to D of the next
pub const STAGES: usize = 4;

/// Pattern on the first D, first bit first. It holds isolated ones and zeros and runs of
/// up to five, so that each stage sees Q rise and fall after every kind of history.
pub const PATTERN: &str = "1011001110001111000001101010011100110101100010111110010010110100";

/// Receiving clock delay per stage of the sign-off bench (ps)
pub const SKEW_PS: f64 = 100.0;

/// Corners of the chain runs, the last of them the coldest and fastest
pub const CORNERS: [&str; 3] = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"];

/// Clock period (s). At ss_100C_1v60 a falling-D setup plus CLK to Q of adslice_tspcq_1
/// is 1.24 ns and its shortest CLK high 0.85 ns, so each phase of 1.5 ns leaves room.
pub const PERIOD: f64 = 3e-9;

/// 50% time of the first clock edge at the first stage (s)
pub const FIRST_EDGE: f64 = 2e-9;

/// Clock and first D edges are the fastest of the tables (ns, 20% to 80%)
pub const TRANSITION: f64 = TRANSITIONS[0];

/// Load on the last Q, the least of the tables (pF)
pub const LAST_LOAD: f64 = LOADS_DFXTP_1[0];

/// A sample is right only within this share of the supply from its rail
pub const RAIL_SHARE: f64 = 0.1;

/// The receiving clock delay search runs between these ends in steps that halve down to
/// the resolution (ps).
pub const SEARCH_LOW_PS: f64 = 0.0;
pub const SEARCH_HIGH_PS: f64 = 640.0;
pub const RESOLUTION_PS: f64 = 10.0;

/// Pattern bits, first bit first.
pub fn pattern_bits(text: &str) -> Result<Vec<bool>> {
    let mut bits = Vec::new();
    for character in text.chars() {
        match character {
            '0' => bits.push(false),
            '1' => bits.push(true),
            other => fail!("shift_chain: '{}' in the pattern is no bit", other),
        }
    }
    if bits.is_empty() {
        fail!("shift_chain: the pattern is empty");
    }
    Ok(bits)
}

pub fn sample_name(bit: usize) -> String {
    format!("chain_q_{}", bit)
}

/// One chain of one cell at one receiving clock delay.
#[derive(Clone, Debug)]
pub struct Chain {
    pub cell: String,
    pub pattern: Vec<bool>,
    /// Receiving clock delay per stage (s)
    pub skew: f64,
    pub period: f64,
    pub vdd: f64,
}

impl Chain {
    pub fn new(cell: &str, skew_ps: f64, vdd: f64) -> Result<Chain> {
        if !(skew_ps >= 0.0 && skew_ps.is_finite()) {
            fail!("shift_chain {}: the receiving clock delay must be zero or more, not {} ps", cell, skew_ps);
        }
        Ok(Chain { cell: cell.to_string(), pattern: pattern_bits(PATTERN)?, skew: skew_ps * 1e-12, period: PERIOD, vdd })
    }

    /// 50% time of rising clock edge n at a stage
    pub fn edge(&self, stage: usize, n: usize) -> f64 {
        FIRST_EDGE + n as f64 * self.period + stage as f64 * self.skew
    }

    /// The first stage takes bit i at its edge i, and the last stage shows it from its
    /// edge i + STAGES - 1 on. It is read a quarter period before the last stage's next edge.
    pub fn sample(&self, bit: usize) -> f64 {
        self.edge(STAGES - 1, bit + STAGES) - self.period / 4.0
    }

    /// Start of the first D's move to bit i, half a period before edge i
    pub fn data_move(&self, bit: usize) -> f64 {
        self.edge(0, bit) - self.period / 2.0
    }

    pub fn stop(&self) -> f64 {
        self.sample(self.pattern.len() - 1) + 0.1e-9
    }

    fn level(&self, bit: bool) -> f64 {
        if bit { self.vdd } else { 0.0 }
    }

    /// First D as piecewise-linear points (s, V)
    pub fn data_points(&self) -> Vec<(f64, f64)> {
        let ramp = deck::ramp(TRANSITION);
        let mut points = vec![(0.0, self.level(self.pattern[0]))];
        for bit in 1..self.pattern.len() {
            if self.pattern[bit] != self.pattern[bit - 1] {
                let start = self.data_move(bit);
                points.push((start, self.level(self.pattern[bit - 1])));
                points.push((start + ramp, self.level(self.pattern[bit])));
            }
        }
        points.push((self.stop(), self.level(self.pattern[self.pattern.len() - 1])));
        points
    }

    /// Clock source of a stage: a pulse whose rising 50% points fall on the stage's edges
    pub fn clock_source(&self, stage: usize) -> String {
        let ramp = deck::ramp(TRANSITION);
        format!(
            "pulse(0 {} {:e} {:e} {:e} {:e} {:e})",
            volts(self.vdd),
            self.edge(stage, 0) - ramp / 2.0,
            ramp,
            ramp,
            self.period / 2.0 - ramp,
            self.period
        )
    }

    pub fn expected(&self) -> Vec<String> {
        (0..self.pattern.len()).map(sample_name).collect()
    }

    /// The deck on sign-off's header and an extracted netlist of the cell.
    pub fn deck(&self, header: &Path, netlist: &Path) -> Result<String> {
        let order = arcs::ports(netlist, &self.cell)?;
        for pin in ["CLK", "D", "Q"] {
            if !order.iter().any(|port| port == pin) {
                fail!("shift_chain: {} has no port {} in {}", self.cell, pin, netlist.display());
            }
        }
        let mut text = format!("* adslice shift_chain {} with the receiving clock {} ps late\n", self.cell, self.skew * 1e12);
        writeln!(text, ".include \"{}\"", header.display()).unwrap();
        writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
        for (name, level) in [("vpwr", self.vdd), ("vpb", self.vdd), ("vgnd", 0.0), ("vnb", 0.0)] {
            writeln!(text, "{} {} 0 {}", name, name, volts(level)).unwrap();
        }

        // First D
        text.push_str("vd d0 0 pwl(");
        for (time, level) in self.data_points() {
            write!(text, " {:e} {}", time, volts(level)).unwrap();
        }
        text.push_str(" )\n");

        // Stages, each Q loaded by the next D pin only
        for stage in 0..STAGES {
            writeln!(text, "vclk{} clk{} 0 {}", stage, stage, self.clock_source(stage)).unwrap();
            let mut nodes = Vec::new();
            for port in &order {
                let node = match port.as_str() {
                    "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
                    "CLK" => format!("clk{}", stage),
                    "D" => format!("d{}", stage),
                    "Q" => format!("d{}", stage + 1),
                    name => fail!("shift_chain: port {} of {} has no place in the chain", name, self.cell),
                };
                nodes.push(node);
            }
            writeln!(text, "x{} {} {}", stage, nodes.join(" "), self.cell).unwrap();
        }
        writeln!(text, "cload d{} 0 {:e}", STAGES, LAST_LOAD * 1e-12).unwrap();

        // One transient, then every sample of the last Q
        // The largest step is held to 20 ps, which gave the samples of a 5 ps step in 40% of
        // the time. Without any bound ngspice took six times as long on dfxtp_1.
        text.push_str(".control\nset num_threads=1\n");
        writeln!(text, "tran 1e-12 {:e} 0 20e-12", self.stop()).unwrap();
        for bit in 0..self.pattern.len() {
            writeln!(text, "meas tran {} find v(d{}) at={:e}", sample_name(bit), STAGES, self.sample(bit)).unwrap();
        }
        text.push_str(".endc\n.end\n");
        Ok(text)
    }

    pub fn job(&self, header: &Path, netlist: &Path, folder: &Path) -> Result<Job> {
        let label = format!("shift_chain/{}/{}ps", self.cell, self.skew * 1e12);
        Ok(Job { folder: ngspice::folder(folder, &label), label, deck: self.deck(header, netlist)?, expected: self.expected() })
    }
}

/// Wrong bits at the last stage. Every sample must be present, and one that lies more
/// than the rail share from its expected rail counts as wrong.
pub fn count_errors(measures: &Measures, pattern: &[bool], vdd: f64) -> Result<usize> {
    if measures.len() != pattern.len() {
        fail!("shift_chain: {} samples for a pattern of {} bits", measures.len(), pattern.len());
    }
    let mut wrong = 0;
    for (bit, expected) in pattern.iter().enumerate() {
        let name = sample_name(bit);
        let Some(&value) = measures.get(&name) else {
            fail!("shift_chain: no sample {}", name);
        };
        let right = if *expected { value >= vdd * (1.0 - RAIL_SHARE) } else { value <= vdd * RAIL_SHARE };
        if !right {
            wrong += 1;
        }
    }
    Ok(wrong)
}

/// Wrong bits in the log of a chain run.
pub fn count_in_log(chain: &Chain, log: &str) -> Result<usize> {
    let label = format!("shift_chain/{}", chain.cell);
    let measures = ngspice::parse(&label, log, &chain.expected())?;
    count_errors(&measures, &chain.pattern, chain.vdd)
}

/// Runs chains on the pool and returns the wrong bits of each.
pub fn run_chains(chains: &[Chain], header: &Path, netlist_of: &dyn Fn(&str) -> PathBuf, folder: &Path, workers: usize) -> Result<Vec<usize>> {
    let mut jobs = Vec::new();
    for chain in chains {
        jobs.push(chain.job(header, &netlist_of(&chain.cell), folder)?);
    }
    let results = ngspice::pool(jobs, workers)?;
    chains.iter().zip(&results).map(|(chain, measures)| count_errors(measures, &chain.pattern, chain.vdd)).collect()
}

// ------------------------------------------------------------------
// Largest receiving clock delay
// ------------------------------------------------------------------

/// The outcome of the search for one cell: the largest delay tried that gave no wrong bit,
/// none when the chain fails with no delay at all, and the least delay that failed (ps).
#[derive(Clone, Debug, PartialEq)]
pub struct Tolerance {
    pub cell: String,
    pub kept_ps: Option<f64>,
    pub lost_ps: f64,
    pub trials: usize,
}

/// One step of the search from its tried ends: the next delay to try, or none once the
/// ends lie within the resolution. `kept` passed and `lost` failed.
pub fn next_trial(kept_ps: f64, lost_ps: f64) -> Result<Option<f64>> {
    if !(kept_ps < lost_ps) {
        fail!("shift_chain search: the passing delay {} ps must lie below the failing {} ps", kept_ps, lost_ps);
    }
    if lost_ps - kept_ps <= RESOLUTION_PS + 1e-9 {
        return Ok(None);
    }
    Ok(Some(((kept_ps + lost_ps) / 2.0).round()))
}

/// Bisects the receiving clock delay of every cell at once, one trial of each cell per round
/// on the pool, between `SEARCH_LOW_PS` and `SEARCH_HIGH_PS`. A chain that still passes at
/// the high end fails the search, since its tolerance is not found.
pub fn tolerances(cells: &[String], vdd: f64, header: &Path, netlist_of: &dyn Fn(&str) -> PathBuf, folder: &Path, workers: usize) -> Result<Vec<Tolerance>> {
    // Both ends
    let mut chains = Vec::new();
    for cell in cells {
        chains.push(Chain::new(cell, SEARCH_LOW_PS, vdd)?);
        chains.push(Chain::new(cell, SEARCH_HIGH_PS, vdd)?);
    }
    let errors = run_chains(&chains, header, netlist_of, folder, workers)?;
    let mut open = Vec::new();
    let mut found = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let (low, high) = (errors[2 * index], errors[2 * index + 1]);
        if high == 0 {
            fail!("shift_chain {}: no wrong bit even {} ps late, the high end of the search", cell, SEARCH_HIGH_PS);
        }
        if low > 0 {
            found.push(Tolerance { cell: cell.clone(), kept_ps: None, lost_ps: SEARCH_LOW_PS, trials: 2 });
        } else {
            open.push(Tolerance { cell: cell.clone(), kept_ps: Some(SEARCH_LOW_PS), lost_ps: SEARCH_HIGH_PS, trials: 2 });
        }
    }

    // Bisection
    loop {
        let mut chains = Vec::new();
        let mut owners = Vec::new();
        for (index, entry) in open.iter().enumerate() {
            let kept = entry.kept_ps.unwrap_or(SEARCH_LOW_PS);
            if let Some(skew) = next_trial(kept, entry.lost_ps)? {
                chains.push(Chain::new(&entry.cell, skew, vdd)?);
                owners.push(index);
            }
        }
        if chains.is_empty() {
            break;
        }
        let errors = run_chains(&chains, header, netlist_of, folder, workers)?;
        for ((chain, index), wrong) in chains.iter().zip(owners).zip(errors) {
            let entry = &mut open[index];
            let skew = chain.skew * 1e12;
            entry.trials += 1;
            if wrong == 0 {
                entry.kept_ps = Some(skew.round());
            } else {
                entry.lost_ps = skew.round();
            }
        }
    }
    found.extend(open);
    let order = |entry: &Tolerance| cells.iter().position(|cell| *cell == entry.cell).unwrap_or(usize::MAX);
    found.sort_by_key(order);
    Ok(found)
}

// ------------------------------------------------------------------
// Summary of a project run
// ------------------------------------------------------------------

pub const CHAIN_HEADER: &str = "cell,corner,skew_ps,errors";
pub const TOLERANCE_HEADER: &str = "cell,corner,kept_ps,lost_ps,resolution_ps";

/// Wrong bits of one cell's chain at one corner and delay.
#[derive(Clone, Debug, PartialEq)]
pub struct ChainResult {
    pub cell: String,
    pub corner: String,
    pub skew_ps: f64,
    pub errors: usize,
}

pub fn chain_line(entry: &ChainResult) -> String {
    format!("{},{},{},{}", entry.cell, entry.corner, entry.skew_ps, entry.errors)
}

pub fn tolerance_line(entry: &Tolerance, corner: &str) -> String {
    let kept = entry.kept_ps.map(|value| value.to_string()).unwrap_or_else(|| "none".into());
    format!("{},{},{},{},{}", entry.cell, corner, kept, entry.lost_ps, RESOLUTION_PS)
}

fn summary_lines<'a>(path: &Path, text: &'a str, header: &str, fields: usize) -> Result<Vec<Vec<&'a str>>> {
    let mut lines = text.lines();
    if lines.next() != Some(header) {
        fail!("{}: not a summary of this version, whose header is {}", path.display(), header);
    }
    let mut rows = Vec::new();
    for line in lines {
        let row: Vec<&str> = line.split(',').collect();
        if row.len() != fields || row.iter().any(|field| field.is_empty()) {
            fail!("{}: line '{}' does not have {} fields", path.display(), line, fields);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        fail!("{}: the summary is empty", path.display());
    }
    Ok(rows)
}

fn read_summary(path: &Path) -> Result<String> {
    match std::fs::read_to_string(path) {
        Ok(text) => Ok(text),
        Err(_) => fail!("{}: no shift chain summary; run adslice chain first", path.display()),
    }
}

fn delay(path: &Path, text: &str, line: &[&str]) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
        _ => fail!("{}: '{}' is not a delay in '{}'", path.display(), text, line.join(",")),
    }
}

pub fn read_chains(path: &Path) -> Result<Vec<ChainResult>> {
    let text = read_summary(path)?;
    let mut found = Vec::new();
    for row in summary_lines(path, &text, CHAIN_HEADER, 4)? {
        let errors = match row[3].parse::<usize>() {
            Ok(value) => value,
            Err(_) => fail!("{}: '{}' is not a count in '{}'", path.display(), row[3], row.join(",")),
        };
        found.push(ChainResult { cell: row[0].into(), corner: row[1].into(), skew_ps: delay(path, row[2], &row)?, errors });
    }
    Ok(found)
}

/// Tolerances with their corner.
pub fn read_tolerances(path: &Path) -> Result<Vec<(String, Tolerance)>> {
    let text = read_summary(path)?;
    let mut found = Vec::new();
    for row in summary_lines(path, &text, TOLERANCE_HEADER, 5)? {
        let kept = if row[2] == "none" { None } else { Some(delay(path, row[2], &row)?) };
        let lost = delay(path, row[3], &row)?;
        let resolution = delay(path, row[4], &row)?;
        let fits = match kept {
            Some(kept) => kept < lost && lost - kept <= resolution + 1e-9,
            None => true,
        };
        if !fits {
            fail!("{}: kept {} and lost {} ps do not fit a search to {} ps in '{}'", path.display(), row[2], row[3], row[4], row.join(","));
        }
        found.push((row[1].to_string(), Tolerance { cell: row[0].into(), kept_ps: kept, lost_ps: lost, trials: 0 }));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn chain(pattern: &str, skew_ps: f64) -> Chain {
        Chain { cell: "cell".into(), pattern: pattern_bits(pattern).unwrap(), skew: skew_ps * 1e-12, period: 3e-9, vdd: 1.8 }
    }

    #[test]
    fn pattern_is_sixty_four_bits_with_both_edges_after_every_run() {
        let bits = pattern_bits(PATTERN).unwrap();
        assert_eq!(bits.len(), 64);
        let rises = bits.windows(2).filter(|pair| !pair[0] && pair[1]).count();
        let falls = bits.windows(2).filter(|pair| pair[0] && !pair[1]).count();
        assert!(rises >= 15 && falls >= 15, "{} rises, {} falls", rises, falls);
        assert!(PATTERN.contains("010") && PATTERN.contains("101") && PATTERN.contains("11111") && PATTERN.contains("00000"));
        assert!(pattern_bits("10x1").is_err());
        assert!(pattern_bits("").is_err());
    }

    #[test]
    fn hand_worked_bit_timing() {
        // Edges at 2, 5, 8 ns and so on at the first stage, 0.3 ns later at the last.
        // Bit 0 is taken at 2 ns, reaches the last Q at its edge 3 (11.3 ns), and is read
        // a quarter period before the last stage's edge 4 at 14.3 ns, so at 13.55 ns.
        let chain = chain("0110", 100.0);
        assert!((chain.edge(0, 0) - 2e-9).abs() < 1e-15);
        assert!((chain.edge(3, 3) - 11.3e-9).abs() < 1e-15);
        for (bit, at_ns) in [(0, 13.55), (1, 16.55), (2, 19.55), (3, 22.55)] {
            assert!((chain.sample(bit) - at_ns * 1e-9).abs() < 1e-15, "bit {} at {}", bit, chain.sample(bit));
        }

        // D rises to bit 1 at 3.5 ns and falls to bit 3 at 9.5 ns, each over 16.7 ps
        let points = chain.data_points();
        let ramp = 0.01e-9 / 0.6;
        let expected = [(0.0, 0.0), (3.5e-9, 0.0), (3.5e-9 + ramp, 1.8), (9.5e-9, 1.8), (9.5e-9 + ramp, 0.0), (22.65e-9, 0.0)];
        assert_eq!(points.len(), expected.len());
        for (found, wanted) in points.iter().zip(expected) {
            assert!((found.0 - wanted.0).abs() < 1e-15 && found.1 == wanted.1, "{:?} against {:?}", found, wanted);
        }

        // The clock of stage 2 rises through 0.9 V at 2.2 ns
        let source = chain.clock_source(2);
        let words: Vec<f64> = source.trim_start_matches("pulse(").trim_end_matches(')').split_whitespace().map(|word| word.parse().unwrap()).collect();
        assert!((words[2] + words[3] / 2.0 - 2.2e-9).abs() < 1e-15, "{}", source);
        assert!((words[5] - 1.5e-9 + words[3]).abs() < 1e-15 && words[6] == 3e-9, "{}", source);
    }

    fn samples(values: &[f64]) -> Measures {
        values.iter().enumerate().map(|(bit, value)| (sample_name(bit), *value)).collect()
    }

    #[test]
    fn counts_each_sample_off_its_rail() {
        let pattern = pattern_bits("0110").unwrap();
        assert_eq!(count_errors(&samples(&[0.0, 1.8, 1.8, 0.0]), &pattern, 1.8).unwrap(), 0);
        assert_eq!(count_errors(&samples(&[0.0, 1.8, 0.0, 0.0]), &pattern, 1.8).unwrap(), 1);
        assert_eq!(count_errors(&samples(&[1.8, 0.0, 0.0, 1.8]), &pattern, 1.8).unwrap(), 4);

        // Just inside and just past 10% of the supply, from either rail
        assert_eq!(count_errors(&samples(&[0.17, 1.63, 1.63, 0.17]), &pattern, 1.8).unwrap(), 0);
        assert_eq!(count_errors(&samples(&[0.19, 1.61, 1.8, 0.0]), &pattern, 1.8).unwrap(), 2);
    }

    #[test]
    fn missing_or_extra_samples_fail() {
        let pattern = pattern_bits("0110").unwrap();
        assert!(count_errors(&samples(&[0.0, 1.8, 1.8]), &pattern, 1.8).is_err());
        assert!(count_errors(&samples(&[0.0, 1.8, 1.8, 0.0, 0.0]), &pattern, 1.8).is_err());
        let mut renamed = samples(&[0.0, 1.8, 1.8]);
        renamed.insert("chain_q_7".into(), 0.0);
        assert!(count_errors(&renamed, &pattern, 1.8).is_err());
    }

    #[test]
    fn search_halves_to_the_resolution() {
        assert_eq!(next_trial(0.0, 640.0).unwrap(), Some(320.0));
        assert_eq!(next_trial(320.0, 640.0).unwrap(), Some(480.0));
        assert_eq!(next_trial(70.0, 80.0).unwrap(), None);
        assert_eq!(next_trial(70.0, 81.0).unwrap(), Some(76.0));
        assert!(next_trial(80.0, 80.0).is_err());
        assert!(next_trial(90.0, 80.0).is_err());

        // Six halvings from 640 ps
        let (mut kept, mut lost, mut trials) = (0.0, 640.0, 0);
        while let Some(skew) = next_trial(kept, lost).unwrap() {
            if skew <= 85.0 { kept = skew } else { lost = skew }
            trials += 1;
        }
        assert_eq!((kept, lost, trials), (80.0, 90.0, 6));
    }

    #[test]
    fn negative_delay_is_refused() {
        assert!(Chain::new("cell", -1.0, 1.8).is_err());
        assert!(Chain::new("cell", f64::NAN, 1.8).is_err());
    }

    #[test]
    fn summaries_are_written_and_read_back() {
        let dir = std::env::temp_dir().join(format!("adslice-chain-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("chain.csv");
        let entry = ChainResult { cell: "adslice_tspcq_1".into(), corner: "tt_025C_1v80".into(), skew_ps: 100.0, errors: 17 };
        std::fs::write(&path, format!("{}\n{}\n", CHAIN_HEADER, chain_line(&entry))).unwrap();
        assert_eq!(read_chains(&path).unwrap(), vec![entry]);
        for bad in ["adslice_tspcq_1,tt_025C_1v80,100,-1", "adslice_tspcq_1,tt_025C_1v80,100", "adslice_tspcq_1,tt_025C_1v80,late,0", ",tt_025C_1v80,100,0"] {
            std::fs::write(&path, format!("{}\n{}\n", CHAIN_HEADER, bad)).unwrap();
            assert!(read_chains(&path).is_err(), "{}", bad);
        }
        std::fs::write(&path, format!("{}\n", CHAIN_HEADER)).unwrap();
        assert!(read_chains(&path).is_err());

        let path = dir.join("tolerance.csv");
        let kept = Tolerance { cell: "a".into(), kept_ps: Some(80.0), lost_ps: 90.0, trials: 0 };
        let none = Tolerance { cell: "b".into(), kept_ps: None, lost_ps: 0.0, trials: 0 };
        std::fs::write(&path, format!("{}\n{}\n{}\n", TOLERANCE_HEADER, tolerance_line(&kept, "tt"), tolerance_line(&none, "tt"))).unwrap();
        assert_eq!(read_tolerances(&path).unwrap(), vec![("tt".to_string(), kept), ("tt".to_string(), none)]);
        for bad in ["a,tt,80,100,10", "a,tt,90,80,10", "a,tt,80,90", "a,tt,eighty,90,10"] {
            std::fs::write(&path, format!("{}\n{}\n", TOLERANCE_HEADER, bad)).unwrap();
            assert!(read_tolerances(&path).is_err(), "{}", bad);
        }
        assert!(read_tolerances(&dir.join("none.csv")).is_err());
        std::fs::remove_dir_all(dir).ok();
    }
}
