// ------------------------------------------------------------------
// ngspice.rs    Batched ngspice runs and their measures
// ------------------------------------------------------------------

use crate::{fail, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex};

/// One ngspice process: a deck, its own run folder and the measures it must print.
#[derive(Clone, Debug)]
pub struct Job {
    /// Cell, corner and arc group, for messages
    pub label: String,
    pub folder: PathBuf,
    pub deck: String,
    pub expected: Vec<String>,
}

/// Measures of one job by name, in SI units.
pub type Measures = BTreeMap<String, f64>;

/// Start of the line that a deck prints before each grid point or search entry
pub const POINT_MARK: &str = "adslice point ";

/// Control line that prints the marker of a point. The text holds no '=', so that the
/// line never reads as a measure.
pub fn mark(point: &str) -> String {
    format!("echo \"{}{}\"\n", POINT_MARK, point)
}

/// Where in the deck a line of the log falls, after the last marker before it
fn place(point: Option<&str>) -> String {
    match point {
        Some(point) => format!("at point {}", point),
        None => "before the first point".to_string(),
    }
}

/// The last point that a log reached
fn last_point(log: &str) -> Option<&str> {
    log.lines().filter_map(|line| line.trim().strip_prefix(POINT_MARK)).last().map(str::trim)
}

/// Reads "name = value" lines of a log. Every expected name must appear exactly once with a
/// number, and a failed measure or an ngspice error fails the whole job. Each message names
/// the point of the deck that the log had reached.
pub fn parse(label: &str, log: &str, expected: &[String]) -> Result<Measures> {
    let mut found = Measures::new();
    let mut point: Option<&str> = None;
    for line in log.lines() {
        let text = line.trim();
        if let Some(marked) = text.strip_prefix(POINT_MARK) {
            point = Some(marked.trim());
            continue;
        }
        if text.contains("failed!") || text.starts_with("Error") || text.contains("fatal") {
            fail!("{} {}: ngspice reported '{}'", label, place(point), text);
        }
        let Some((name, rest)) = text.split_once('=') else { continue };
        let name = name.trim();
        if !expected.iter().any(|wanted| wanted == name) {
            continue;
        }
        let number = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = match number.parse() {
            Ok(value) => value,
            Err(_) => fail!("{} {}: measure {} has no number in '{}'", label, place(point), name, text),
        };
        if !value.is_finite() {
            fail!("{} {}: measure {} is {}", label, place(point), name, value);
        }
        if found.insert(name.to_string(), value).is_some() {
            fail!("{} {}: measure {} printed twice", label, place(point), name);
        }
    }

    // A measure never printed belongs to a point at or after the last one reached
    for name in expected {
        if !found.contains_key(name) {
            let reached = match point {
                Some(point) => format!("after point {}", point),
                None => place(None),
            };
            fail!("{} {}: measure {} is missing from the ngspice output", label, reached, name);
        }
    }
    Ok(found)
}

/// ngspice start-up lines written beside every deck. Sign-off runs its own simulations, the
/// project's benches included, in HSPICE compatibility mode, which moved a fall delay of
/// adslice_ckbuf_4 at ss by 0.5 ps against the default mode, so the characteriser runs in it too.
pub const STARTUP: &str = "set ngbehavior=hsa\n";

/// Runs one job to completion in its folder. Both output streams go to one log through a
/// line-buffered stdout, so that an error on stderr stays behind the marker of its point.
pub fn run(job: &Job) -> Result<Measures> {
    std::fs::create_dir_all(&job.folder)?;
    let deck = job.folder.join("deck.sp");
    let log_path = job.folder.join("deck.log");
    std::fs::write(&deck, &job.deck)?;
    std::fs::write(job.folder.join(".spiceinit"), STARTUP)?;
    let log_file = std::fs::File::create(&log_path)?;
    let status = Command::new("stdbuf")
        .args(["-oL", "-eL", "ngspice", "-b", "deck.sp"])
        .current_dir(&job.folder)
        .env_remove("SPICE_USERINIT_DIR")
        .stdin(Stdio::null())
        .stdout(log_file.try_clone()?)
        .stderr(log_file)
        .status()
        .map_err(|err| Error(format!("{}: cannot start ngspice through stdbuf ({})", job.label, err)))?;
    let log = match std::fs::read(&log_path) {
        Ok(bytes) => String::from_utf8_lossy(&bytes).into_owned(),
        Err(_) => fail!("{}: ngspice left no log in {}", job.label, job.folder.display()),
    };
    if !status.success() {
        fail!("{} {}: ngspice exited with {} (log in {})", job.label, place(last_point(&log)), status, log_path.display());
    }
    if !log.contains("Compatibility modes selected: hs a") {
        fail!("{}: ngspice did not take the start-up file in {}", job.label, job.folder.display());
    }
    parse(&job.label, &log, &job.expected)
}

/// Runs the jobs on at most `workers` processes at once and returns their measures in job order.
/// The first failure is returned after every started job has ended.
pub fn pool(jobs: Vec<Job>, workers: usize) -> Result<Vec<Measures>> {
    if workers == 0 {
        fail!("the job pool needs at least one worker");
    }
    let count = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let results: Arc<Mutex<Vec<Option<Result<Measures>>>>> = Arc::new(Mutex::new((0..count).map(|_| None).collect()));
    let mut threads = Vec::new();
    for _ in 0..workers.min(count.max(1)) {
        let queue = Arc::clone(&queue);
        let results = Arc::clone(&results);
        threads.push(std::thread::spawn(move || loop {
            let next = queue.lock().unwrap().pop();
            let Some((index, job)) = next else { break };
            let outcome = run(&job);
            results.lock().unwrap()[index] = Some(outcome);
        }));
    }
    for thread in threads {
        if thread.join().is_err() {
            fail!("a job pool worker panicked");
        }
    }
    let results = Arc::try_unwrap(results).map_err(|_| Error("job pool results still shared".into()))?;
    let mut out = Vec::with_capacity(count);
    for (index, result) in results.into_inner().unwrap().into_iter().enumerate() {
        match result {
            Some(Ok(measures)) => out.push(measures),
            Some(Err(err)) => return Err(err),
            None => fail!("job {} never ran", index),
        }
    }
    Ok(out)
}

/// Worker count: ADSLICE_JOBS if set, else the processors available.
pub fn workers() -> Result<usize> {
    match std::env::var("ADSLICE_JOBS") {
        Ok(text) => match text.parse::<usize>() {
            Ok(count) if count > 0 => Ok(count),
            _ => fail!("ADSLICE_JOBS must be a whole number above zero, not '{}'", text),
        },
        Err(_) => Ok(std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)),
    }
}

/// Circuit lines and control lines of a deck, with the title line left out
fn parts<'a>(job: &'a Job) -> Result<(&'a str, &'a str)> {
    let Some((_, rest)) = job.deck.split_once('\n') else { fail!("{}: the deck has no line after its title", job.label) };
    let Some((circuit, control)) = rest.split_once(".control\n") else { fail!("{}: the deck has no .control section", job.label) };
    let Some(body) = control.strip_suffix(".endc\n.end\n") else { fail!("{}: the deck does not end with .endc and .end", job.label) };
    if body.contains(".control\n") || body.contains(".endc\n") {
        fail!("{}: the deck has more than one .control section", job.label);
    }
    Ok((circuit, body))
}

/// Joins jobs that simulate one circuit into one ngspice process, so that the models load
/// once. The decks must agree on every line before `.control` except the title, and no
/// measure may be expected from two of them. Each job must set every source and element that
/// it alters before its first analysis, because it starts where the job before it ended.
/// A point marker of a job names the job too, so that an error still names its arc.
pub fn merge(jobs: &[Job], label: &str, folder: &Path) -> Result<Job> {
    let Some(first) = jobs.first() else { fail!("{}: no jobs to merge", label) };
    let (circuit, _) = parts(first)?;
    let mut deck = format!("* adslice merged {}\n{}.control\n", label, circuit);
    let mut expected: Vec<String> = Vec::new();
    for job in jobs {
        let (own, body) = parts(job)?;
        if own != circuit {
            fail!("{}: {} simulates another circuit than {}", label, job.label, first.label);
        }
        for name in &job.expected {
            if expected.contains(name) {
                fail!("{}: measure {} is expected from two jobs", label, name);
            }
            expected.push(name.clone());
        }
        deck.push_str(&mark(&format!("job {}", job.label)));
        let name = job.label.rsplit('/').next().unwrap_or(&job.label);
        for line in body.lines() {
            if line.trim_start().starts_with(&format!("echo \"{}", POINT_MARK)) {
                deck.push_str(&line.replacen(POINT_MARK, &format!("{}{} ", POINT_MARK, name), 1));
            } else {
                deck.push_str(line);
            }
            deck.push('\n');
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(Job { label: label.to_string(), folder: folder.to_path_buf(), deck, expected })
}

/// The measures of each merged job, in job order, from the measures of the merged run.
pub fn split(jobs: &[Job], measures: &Measures) -> Result<Vec<Measures>> {
    let mut out = Vec::with_capacity(jobs.len());
    for job in jobs {
        let mut own = Measures::new();
        for name in &job.expected {
            match measures.get(name) {
                Some(value) => own.insert(name.clone(), *value),
                None => fail!("{}: measure {} is missing from the merged run", job.label, name),
            };
        }
        out.push(own);
    }
    Ok(out)
}

// ------------------------------------------------------------------
// Batched pool
// ------------------------------------------------------------------

/// Rounds that a bisection loop is taken to run when a deck's cost is estimated. A search
/// from a few ns down to 0.5 ps takes 12 to 14.
const LOOP_ROUNDS: f64 = 13.0;

/// Time steps assumed for a transient whose times are not plain numbers
const UNKNOWN_STEPS: f64 = 1000.0;

/// A spice number with an optional scale suffix (1e-12, 10p, 2.5n)
fn spice_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let (digits, scale) = match lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e') {
        Some(at) => {
            let scale = match &lower[at..] {
                suffix if suffix.starts_with("meg") => 1e6,
                suffix => match suffix.as_bytes()[0] {
                    b'f' => 1e-15,
                    b'p' => 1e-12,
                    b'n' => 1e-9,
                    b'u' => 1e-6,
                    b'm' => 1e-3,
                    b'k' => 1e3,
                    b'g' => 1e9,
                    _ => return None,
                },
            };
            (&lower[..at], scale)
        }
        None => (lower.as_str(), 1.0),
    };
    digits.parse::<f64>().ok().map(|value| value * scale)
}

/// Time steps of one `tran` line: its stop time over its largest step, or over its step
/// when it sets none.
fn transient_steps(line: &str) -> f64 {
    let words: Vec<&str> = line.split_whitespace().collect();
    let number = |index: usize| words.get(index).and_then(|word| spice_number(word));
    let step = match number(4) {
        Some(largest) if largest > 0.0 => Some(largest),
        _ => number(1),
    };
    match (step, number(2)) {
        (Some(step), Some(stop)) if step > 0.0 && stop > 0.0 => stop / step,
        _ => UNKNOWN_STEPS,
    }
}

/// Estimated cost of a job in transient time steps, with every loop taken `LOOP_ROUNDS`
/// times. It orders and balances the batches only, and never changes a result.
pub fn cost(job: &Job) -> f64 {
    let control = job.deck.split_once(".control\n").map(|(_, control)| control).unwrap_or("");
    let mut blocks: Vec<bool> = Vec::new();
    let mut total = 0.0;
    for line in control.lines() {
        let text = line.trim();
        let first = text.split_whitespace().next().unwrap_or("");
        match first {
            "while" | "repeat" | "dowhile" | "foreach" => blocks.push(true),
            "if" => blocks.push(false),
            "end" => {
                blocks.pop();
            }
            "tran" => {
                let rounds = blocks.iter().filter(|looped| **looped).count() as i32;
                total += transient_steps(text) * LOOP_ROUNDS.powi(rounds);
            }
            _ => {}
        }
    }
    total
}

/// Batches of jobs: the jobs of one circuit are shared among at most `workers` batches,
/// longest first into the batch with the least cost so far, and each batch keeps the jobs
/// in their given order. Batches come in the order of their first jobs within a circuit,
/// and circuit by circuit in the order of their first jobs.
pub fn batches(jobs: &[Job], workers: usize) -> Result<Vec<Vec<usize>>> {
    if workers == 0 {
        fail!("the job pool needs at least one worker");
    }
    let mut circuits: Vec<(&str, Vec<usize>)> = Vec::new();
    for (index, job) in jobs.iter().enumerate() {
        let (circuit, _) = parts(job)?;
        match circuits.iter_mut().find(|(known, _)| *known == circuit) {
            Some((_, members)) => members.push(index),
            None => circuits.push((circuit, vec![index])),
        }
    }
    let mut out = Vec::new();
    for (_, members) in circuits {
        let count = members.len().min(workers);
        let mut longest = members.clone();
        longest.sort_by(|a, b| cost(&jobs[*b]).total_cmp(&cost(&jobs[*a])).then(a.cmp(b)));
        let mut shares: Vec<(f64, Vec<usize>)> = vec![(0.0, Vec::new()); count];
        for index in longest {
            let least = (0..count).min_by(|a, b| shares[*a].0.total_cmp(&shares[*b].0).then(a.cmp(b))).unwrap();
            shares[least].0 += cost(&jobs[index]);
            shares[least].1.push(index);
        }
        let mut shares: Vec<Vec<usize>> = shares.into_iter().map(|(_, mut share)| {
            share.sort();
            share
        }).collect();
        shares.sort();
        out.extend(shares);
    }
    Ok(out)
}

/// Runs the jobs as `pool` does, with the jobs of each circuit merged into batches so that
/// the models load once per batch, and returns their measures in job order. A batch of one
/// job runs that job unchanged.
pub fn batched(jobs: Vec<Job>, workers: usize) -> Result<Vec<Measures>> {
    let plan = batches(&jobs, workers)?;

    // One job per batch, numbered within its label's stem
    let mut merged = Vec::with_capacity(plan.len());
    let mut numbers: BTreeMap<String, usize> = BTreeMap::new();
    for members in &plan {
        if let [only] = members.as_slice() {
            merged.push(jobs[*only].clone());
            continue;
        }
        let first = &jobs[members[0]];
        let stem = first.label.rsplit_once('/').map(|(stem, _)| stem).unwrap_or(&first.label).to_string();
        let number = numbers.entry(stem.clone()).or_insert(0);
        let label = format!("{}/merged_{}", stem, number);
        *number += 1;
        let Some(root) = first.folder.parent() else { fail!("{}: run folder {} has no parent", label, first.folder.display()) };
        let own: Vec<Job> = members.iter().map(|&index| jobs[index].clone()).collect();
        merged.push(merge(&own, &label, &folder(root, &label))?);
    }

    // The pool starts from the last job, so the longest batch goes last
    let mut order: Vec<usize> = (0..merged.len()).collect();
    order.sort_by(|a, b| cost(&merged[*a]).total_cmp(&cost(&merged[*b])).then(b.cmp(a)));
    let queued: Vec<Job> = order.iter().map(|&index| merged[index].clone()).collect();
    let found = pool(queued, workers)?;

    // Measures back to their jobs
    let mut by_batch: Vec<Option<Measures>> = vec![None; plan.len()];
    for (&index, measures) in order.iter().zip(found) {
        by_batch[index] = Some(measures);
    }
    let mut out: Vec<Option<Measures>> = vec![None; jobs.len()];
    for (members, measures) in plan.iter().zip(by_batch) {
        let Some(measures) = measures else { fail!("a batch of {} jobs never ran", members.len()) };
        let own: Vec<Job> = members.iter().map(|&index| jobs[index].clone()).collect();
        for (&index, found) in members.iter().zip(split(&own, &measures)?) {
            out[index] = Some(found);
        }
    }
    out.into_iter().enumerate().map(|(index, measures)| measures.ok_or_else(|| Error(format!("job {} never ran", index)))).collect()
}

/// A run folder under the given root for a label, with unsafe characters replaced.
pub fn folder(root: &Path, label: &str) -> PathBuf {
    root.join(label.replace(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '-'), "_"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LABEL: &str = "adslice_ckbuf_4/tt_025C_1v80/A_to_X";

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    /// A log that reaches point 3 4 after a clean point 3 3, with the given line there
    fn log_with(line: &str) -> String {
        format!(
            "Circuit: * adslice characterise {}\nadslice point 3 3\ndelay_rise_3_3      =  1.5e-10 targ=  1.6e-09 trig=  1.45e-09\n\
             adslice point 3 4\n{}\n",
            LABEL, line
        )
    }

    fn parse_failure(line: &str) -> String {
        parse(LABEL, &log_with(line), &names(&["delay_rise_3_3", "delay_rise_3_4"])).unwrap_err().0
    }

    #[test]
    fn reads_measures_and_ignores_other_lines() {
        let log = "Circuit: test\nd1                  =  1.387128e-09 targ=  1.587128e-09 trig=  2.0e-10\nq1 = -3.3e-12 from= 1e-10 to= 5e-9\nNo. of Data Rows : 2022\n";
        let measures = parse("t", log, &names(&["d1", "q1"])).unwrap();
        assert_eq!(measures["d1"], 1.387128e-09);
        assert_eq!(measures["q1"], -3.3e-12);
    }

    #[test]
    fn marker_reads_as_no_measure() {
        assert_eq!(mark("A_to_X 3 4"), "echo \"adslice point A_to_X 3 4\"\n");
        assert!(!mark("setup_rise_0_0").contains('='));
        let measures = parse("t", "adslice point 3 4\nd1 = 2e-10\n", &names(&["d1"])).unwrap();
        assert_eq!(measures.len(), 1);
    }

    #[test]
    fn failed_measure_fails_at_its_point() {
        let err = parse_failure(" meas tran delay_rise_3_4 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1 failed!");
        assert!(err.starts_with("adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: ngspice reported"), "{}", err);
        assert!(err.ends_with("rise=1 failed!'"), "{}", err);
    }

    #[test]
    fn error_line_fails_at_its_point() {
        let err = parse_failure("Error: measure  delay_rise_3_4  trig(TRIG) : out of interval");
        assert_eq!(
            err,
            "adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: ngspice reported 'Error: measure  delay_rise_3_4  trig(TRIG) : out of interval'"
        );
    }

    #[test]
    fn fatal_line_fails_at_its_point() {
        let err = parse_failure("ERROR: fatal error in ngspice, exit(1)");
        assert_eq!(err, "adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: ngspice reported 'ERROR: fatal error in ngspice, exit(1)'");
    }

    #[test]
    fn error_before_any_marker_says_so() {
        let err = parse(LABEL, "Error: Could not find library file sky130.lib.spice\nadslice point 0 0\n", &names(&["d1"])).unwrap_err();
        assert!(err.0.starts_with("adslice_ckbuf_4/tt_025C_1v80/A_to_X before the first point: ngspice reported"), "{}", err);
    }

    #[test]
    fn garbled_value_fails_at_its_point() {
        let err = parse_failure("delay_rise_3_4      =  1.2.3e-10 targ=  1.6e-09");
        assert!(err.starts_with("adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: measure delay_rise_3_4 has no number"), "{}", err);
    }

    #[test]
    fn non_finite_value_fails_at_its_point() {
        for (text, shown) in [("nan", "NaN"), ("inf", "inf"), ("-inf", "-inf")] {
            let err = parse_failure(&format!("delay_rise_3_4      =  {}", text));
            assert_eq!(err, format!("adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: measure delay_rise_3_4 is {}", shown));
        }
    }

    #[test]
    fn measure_printed_twice_fails_at_its_point() {
        let err = parse_failure("delay_rise_3_4 = 1.7e-10\ndelay_rise_3_4 = 1.8e-10");
        assert_eq!(err, "adslice_ckbuf_4/tt_025C_1v80/A_to_X at point 3 4: measure delay_rise_3_4 printed twice");

        // Again at a later point
        let log = "adslice point 3 4\nd1 = 1e-10\nadslice point 3 5\nd1 = 1e-10\n";
        let err = parse(LABEL, log, &names(&["d1"])).unwrap_err();
        assert!(err.0.contains(" at point 3 5: measure d1 printed twice"), "{}", err);
    }

    #[test]
    fn missing_measure_names_the_last_point_reached() {
        let err = parse(LABEL, &log_with("delay_rise_3_4 = 1.7e-10"), &names(&["delay_rise_3_4", "delay_rise_3_5"])).unwrap_err();
        assert_eq!(err.0, "adslice_ckbuf_4/tt_025C_1v80/A_to_X after point 3 4: measure delay_rise_3_5 is missing from the ngspice output");
        let err = parse(LABEL, "Circuit: * empty\n", &names(&["d1"])).unwrap_err();
        assert!(err.0.contains("A_to_X before the first point: measure d1 is missing"), "{}", err);
    }

    /// An error that ngspice prints on its error stream must land after the marker of its
    /// own point, not after the last one.
    #[test]
    fn run_keeps_an_error_at_its_point() {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/ngspice/unit");
        let mut deck = String::from("* adslice unit rc\nvin in 0 pulse(0 1.8 1n 10p 10p 1n 4n)\nr1 in out 1k\nc1 out 0 1p\n.control\nset num_threads=1\n");
        for (point, body) in [
            ("0 0", "meas tran d_0_0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\n"),
            ("0 1", "let bad = v(nonode)\n"),
            ("0 2", "meas tran d_0_2 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\n"),
        ] {
            deck.push_str(&format!("echo \"adslice point {}\"\ntran 1p 3n\n{}destroy all\n", point, body));
        }
        deck.push_str(".endc\n.end\n");
        let mut job = Job { label: "unitrc/tt/in_to_out".into(), folder: folder.join("error"), deck, expected: names(&["d_0_0", "d_0_2"]) };
        let err = run(&job).unwrap_err();
        assert!(err.0.starts_with("unitrc/tt/in_to_out at point 0 1: ngspice reported 'Error:"), "{}", err);

        // Without the error, R C ln 2 = 693.1 ps from the input's 50% to the output's
        job.deck = job.deck.replace("let bad = v(nonode)\n", "");
        job.folder = folder.join("clean");
        let measures = run(&job).unwrap();
        for name in ["d_0_0", "d_0_2"] {
            assert!((measures[name] - 1e3 * 1e-12 * 2f64.ln()).abs() < 5e-12, "{} = {}", name, measures[name]);
        }
    }

    #[test]
    fn worker_count_must_be_positive() {
        assert!(pool(Vec::new(), 0).is_err());
    }

    // ------------------------------------------------------------------
    // Merged jobs
    // ------------------------------------------------------------------

    const RC: &str = "vin in 0 pulse(0 1.8 1n 10p 10p 1n 4n)\nr1 in out 1k\nc1 out 0 1p\n";

    fn rc_job(label: &str, body: &str, expected: &[&str]) -> Job {
        let deck = format!("* adslice unit {}\n{}.control\nset num_threads=1\n{}.endc\n.end\n", label, RC, body);
        Job { label: label.into(), folder: PathBuf::from("unused"), deck, expected: names(expected) }
    }

    const DELAY: &str = "tran 1p 3n\nmeas tran d_plain trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\ndestroy all\n";
    const HALVED: &str = "alter c1 = 0.5p\ntran 1p 3n\nmeas tran d_halved trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\ndestroy all\n";

    #[test]
    fn merge_keeps_one_circuit_and_every_body_in_order() {
        let jobs = [rc_job("unit/plain", DELAY, &["d_plain"]), rc_job("unit/halved", HALVED, &["d_halved"])];
        let merged = merge(&jobs, "unit/both", Path::new("both")).unwrap();
        assert_eq!(merged.deck.matches("r1 in out 1k").count(), 1, "{}", merged.deck);
        assert_eq!(merged.deck.matches(".control\n").count(), 1);
        assert!(merged.deck.starts_with("* adslice merged unit/both\nvin in 0"), "{}", merged.deck);
        assert!(merged.deck.ends_with("destroy all\n.endc\n.end\n"), "{}", merged.deck);
        let plain = merged.deck.find("adslice point job unit/plain").unwrap();
        let halved = merged.deck.find("adslice point job unit/halved").unwrap();
        assert!(plain < merged.deck.find("d_plain").unwrap() && merged.deck.find("d_plain").unwrap() < halved);
        assert_eq!(merged.expected, names(&["d_plain", "d_halved"]));
        assert_eq!(merged.folder, PathBuf::from("both"));
    }

    #[test]
    fn merge_refuses_another_circuit_a_repeated_measure_and_a_broken_deck() {
        let plain = rc_job("unit/plain", DELAY, &["d_plain"]);
        let mut other = rc_job("unit/other", HALVED, &["d_halved"]);
        other.deck = other.deck.replace("r1 in out 1k", "r1 in out 2k");
        let err = merge(&[plain.clone(), other], "unit/both", Path::new("both")).unwrap_err();
        assert_eq!(err.0, "unit/both: unit/other simulates another circuit than unit/plain");

        let twice = rc_job("unit/twice", DELAY, &["d_plain"]);
        let err = merge(&[plain.clone(), twice], "unit/both", Path::new("both")).unwrap_err();
        assert_eq!(err.0, "unit/both: measure d_plain is expected from two jobs");

        let mut open = rc_job("unit/open", HALVED, &["d_halved"]);
        open.deck = open.deck.replace(".endc\n.end\n", ".endc\n");
        assert!(merge(&[plain.clone(), open], "unit/both", Path::new("both")).unwrap_err().0.contains("does not end with .endc and .end"));
        let mut bare = rc_job("unit/bare", HALVED, &["d_halved"]);
        bare.deck = bare.deck.replace(".control\n", "");
        assert!(merge(&[plain.clone(), bare], "unit/both", Path::new("both")).unwrap_err().0.contains("has no .control section"));
        let mut second = rc_job("unit/second", HALVED, &["d_halved"]);
        second.deck = second.deck.replace("destroy all\n", "destroy all\n.endc\n.control\n");
        assert!(merge(&[plain, second], "unit/both", Path::new("both")).unwrap_err().0.contains("more than one .control section"));
        assert!(merge(&[], "unit/none", Path::new("none")).is_err());
    }

    #[test]
    fn split_gives_each_job_its_own_measures() {
        let jobs = [rc_job("unit/plain", DELAY, &["d_plain"]), rc_job("unit/halved", HALVED, &["d_halved"])];
        let mut found = Measures::new();
        found.insert("d_halved".into(), 2.0);
        found.insert("d_plain".into(), 1.0);
        let own = split(&jobs, &found).unwrap();
        assert_eq!((own[0].len(), own[1].len()), (1, 1));
        assert_eq!((own[0]["d_plain"], own[1]["d_halved"]), (1.0, 2.0));
        found.remove("d_plain");
        assert_eq!(split(&jobs, &found).unwrap_err().0, "unit/plain: measure d_plain is missing from the merged run");
    }

    /// Each job keeps its own R C ln 2 (693.1 ps, then 346.6 ps with the capacitor halved).
    /// In the other order the plain job inherits the halved capacitor, which is why every
    /// merged job must alter what it relies on.
    #[test]
    fn merged_run_gives_each_job_its_hand_value() {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/ngspice/unit/merged");
        let jobs = [rc_job("unit/plain", DELAY, &["d_plain"]), rc_job("unit/halved", HALVED, &["d_halved"])];
        let measures = run(&merge(&jobs, "unit/both", &folder).unwrap()).unwrap();
        let own = split(&jobs, &measures).unwrap();
        let tau = 1e3 * 1e-12;
        assert!((own[0]["d_plain"] - tau * 2f64.ln()).abs() < 5e-12, "{:?}", own);
        assert!((own[1]["d_halved"] - 0.5 * tau * 2f64.ln()).abs() < 5e-12, "{:?}", own);

        // Reversed
        let jobs = [jobs[1].clone(), jobs[0].clone()];
        let measures = run(&merge(&jobs, "unit/reversed", &folder.with_file_name("reversed")).unwrap()).unwrap();
        assert!((measures["d_plain"] - 0.5 * tau * 2f64.ln()).abs() < 5e-12, "{:?}", measures);
    }

    // ------------------------------------------------------------------
    // Batches
    // ------------------------------------------------------------------

    /// An RC job whose transient runs `steps` largest steps of 1 ps
    fn sized_job(label: &str, circuit: &str, steps: usize) -> Job {
        let body = format!("tran 1p {}p 0 1p\nmeas tran d_{} trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\ndestroy all\n", steps, label);
        let deck = format!("* adslice unit {}\n{}.control\nset num_threads=1\n{}.endc\n.end\n", label, circuit, body);
        Job { label: format!("unit/{}", label), folder: PathBuf::from("runs").join(label), deck, expected: names(&[&format!("d_{}", label)]) }
    }

    #[test]
    fn cost_counts_steps_and_loop_rounds() {
        assert_eq!(spice_number("10p"), Some(10e-12));
        assert_eq!(spice_number("2.5e-9"), Some(2.5e-9));
        assert_eq!(spice_number("1meg"), Some(1e6));
        assert_eq!(spice_number("x"), None);
        assert_eq!(cost(&sized_job("a", RC, 3000)), 3000.0);

        // Largest step missing, then a transient in a loop inside an if block
        let mut job = sized_job("a", RC, 3000);
        job.deck = job.deck.replace("tran 1p 3000p 0 1p", "tran 2p 3000p");
        assert_eq!(cost(&job), 1500.0);
        job.deck = job.deck.replace("tran 2p 3000p", "if 1 gt 0\nwhile steps lt 3\ntran 2p 3000p\nend\nend\ntran 1p 10p");
        assert_eq!(cost(&job), 1500.0 * LOOP_ROUNDS + 10.0);
        job.deck = job.deck.replace("tran 1p 10p", "tran 1p $&stop");
        assert_eq!(cost(&job), 1500.0 * LOOP_ROUNDS + UNKNOWN_STEPS);
    }

    #[test]
    fn batches_share_each_circuit_among_the_workers_longest_first() {
        let other = RC.replace("1p", "2p");
        let jobs = [
            sized_job("a", RC, 100),
            sized_job("b", RC, 400),
            sized_job("c", &other, 50),
            sized_job("d", RC, 300),
            sized_job("e", RC, 200),
        ];

        // 400 and 300 open the batches, 200 joins 300, 100 joins 400
        assert_eq!(batches(&jobs, 2).unwrap(), vec![vec![0, 1], vec![3, 4], vec![2]]);
        assert_eq!(batches(&jobs, 1).unwrap(), vec![vec![0, 1, 3, 4], vec![2]]);
        assert_eq!(batches(&jobs, 8).unwrap(), vec![vec![0], vec![1], vec![3], vec![4], vec![2]]);

        // Equal costs go by job order
        let even = [sized_job("a", RC, 100), sized_job("b", RC, 100), sized_job("c", RC, 100)];
        assert_eq!(batches(&even, 2).unwrap(), vec![vec![0, 2], vec![1]]);
        assert!(batches(&even, 0).is_err());
    }

    #[test]
    fn garbled_batch_input_fails() {
        let mut open = sized_job("b", RC, 200);
        open.deck = open.deck.replace(".endc\n.end\n", ".endc\n");
        let err = batched(vec![sized_job("a", RC, 100), open], 1).unwrap_err();
        assert!(err.0.contains("unit/b: the deck does not end with .endc and .end"), "{}", err);

        let mut twice = sized_job("b", RC, 200);
        twice.expected = names(&["d_a"]);
        let err = batched(vec![sized_job("a", RC, 100), twice], 1).unwrap_err();
        assert_eq!(err.0, "unit/merged_0: measure d_a is expected from two jobs");
    }

    #[test]
    fn merged_markers_name_their_job() {
        let mut job = sized_job("a", RC, 100);
        job.deck = job.deck.replace("tran 1p", &format!("{}  {}tran 1p", mark("3 4"), mark("5 6")));
        let merged = merge(&[job, sized_job("b", RC, 100)], "unit/both", Path::new("both")).unwrap();
        assert!(merged.deck.contains("echo \"adslice point a 3 4\"\n  echo \"adslice point a 5 6\"\n"), "{}", merged.deck);
        assert!(merged.deck.contains("echo \"adslice point job unit/b\"\n"), "{}", merged.deck);
        let log = "adslice point job unit/a\nadslice point a 3 4\nError: no such vector\n";
        assert_eq!(parse("unit/both", log, &[]).unwrap_err().0, "unit/both at point a 3 4: ngspice reported 'Error: no such vector'");
    }

    /// Five RC jobs of two circuits, each altering its own capacitor, give the same printed
    /// measures in batches as in processes of their own.
    #[test]
    fn batched_run_gives_the_measures_of_separate_runs() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/ngspice/unit/batched");
        let other = RC.replace("r1 in out 1k", "r1 in out 2k");
        let mut jobs = Vec::new();
        for (index, (circuit, load)) in [(RC, "1p"), (RC, "0.5p"), (other.as_str(), "0.3p"), (RC, "0.2p"), (other.as_str(), "0.4p")].iter().enumerate() {
            let label = format!("rc_{}", index);
            let body = format!(
                "alter c1 = {}\ntran 1p 6n 0 1p\nmeas tran d_{l} trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\nmeas tran s_{l} find v(out) at=1.5n\ndestroy all\n",
                load,
                l = label
            );
            let deck = format!("* adslice unit {}\n{}.control\nset num_threads=1\n{}.endc\n.end\n", label, circuit, body);
            jobs.push(Job { folder: folder(&root.join("separate"), &label), label: format!("unit/{}", label), deck, expected: names(&[&format!("d_{}", label), &format!("s_{}", label)]) });
        }
        let separate = pool(jobs.clone(), 2).unwrap();
        for job in &mut jobs {
            job.folder = folder(&root.join("batched"), &job.label);
        }
        assert_eq!(batches(&jobs, 2).unwrap().len(), 4);
        let together = batched(jobs, 2).unwrap();
        assert_eq!(together, separate);

        // R C ln 2 of the 2k line with 0.4 pF
        assert!((together[4]["d_rc_4"] - 2e3 * 0.4e-12 * 2f64.ln()).abs() < 5e-12, "{:?}", together[4]);
    }
}
