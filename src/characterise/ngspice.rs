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

/// Reads "name = value" lines of a log. Every expected name must appear exactly once with a
/// number, and a failed measure or an ngspice error fails the whole job.
pub fn parse(label: &str, log: &str, expected: &[String]) -> Result<Measures> {
    let mut found = Measures::new();
    for line in log.lines() {
        let text = line.trim();
        if text.contains("failed!") || text.starts_with("Error") || text.contains("fatal") {
            fail!("{}: ngspice reported '{}'", label, text);
        }
        let Some((name, rest)) = text.split_once('=') else { continue };
        let name = name.trim();
        if !expected.iter().any(|wanted| wanted == name) {
            continue;
        }
        let number = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = match number.parse() {
            Ok(value) => value,
            Err(_) => fail!("{}: measure {} has no number in '{}'", label, name, text),
        };
        if !value.is_finite() {
            fail!("{}: measure {} is {}", label, name, value);
        }
        if found.insert(name.to_string(), value).is_some() {
            fail!("{}: measure {} printed twice", label, name);
        }
    }
    for name in expected {
        if !found.contains_key(name) {
            fail!("{}: measure {} is missing from the ngspice output", label, name);
        }
    }
    Ok(found)
}

/// Runs one job to completion in its folder.
pub fn run(job: &Job) -> Result<Measures> {
    std::fs::create_dir_all(&job.folder)?;
    let deck = job.folder.join("deck.sp");
    std::fs::write(&deck, &job.deck)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .stdin(Stdio::null())
        .output()
        .map_err(|err| Error(format!("{}: cannot start ngspice ({})", job.label, err)))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(job.folder.join("deck.log"), &log)?;
    if !output.status.success() {
        fail!("{}: ngspice exited with {} (log in {})", job.label, output.status, job.folder.join("deck.log").display());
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

/// A run folder under the given root for a label, with unsafe characters replaced.
pub fn folder(root: &Path, label: &str) -> PathBuf {
    root.join(label.replace(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '-'), "_"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_measures_and_ignores_other_lines() {
        let log = "Circuit: test\nd1                  =  1.387128e-09 targ=  1.587128e-09 trig=  2.0e-10\nq1 = -3.3e-12 from= 1e-10 to= 5e-9\nNo. of Data Rows : 2022\n";
        let measures = parse("t", log, &names(&["d1", "q1"])).unwrap();
        assert_eq!(measures["d1"], 1.387128e-09);
        assert_eq!(measures["q1"], -3.3e-12);
    }

    #[test]
    fn missing_measure_fails() {
        let err = parse("cell/tt/point 3 4", "d1 = 1e-9\n", &names(&["d1", "s1"])).unwrap_err();
        assert!(err.0.contains("measure s1 is missing") && err.0.contains("point 3 4"), "{}", err);
    }

    #[test]
    fn failed_measure_fails() {
        let log = "Error: measure  bad  trig(TRIG) : out of interval\n meas tran bad trig v(in) val=0.9 rise=3 failed!\n";
        assert!(parse("t", log, &names(&["bad"])).is_err());
    }

    #[test]
    fn garbled_value_fails() {
        let err = parse("t", "d1 = 1.2.3e-9\n", &names(&["d1"])).unwrap_err();
        assert!(err.0.contains("no number"), "{}", err);
        assert!(parse("t", "d1 = nan\n", &names(&["d1"])).is_err());
        assert!(parse("t", "d1 = 1e-9\nd1 = 2e-9\n", &names(&["d1"])).is_err());
    }

    #[test]
    fn worker_count_must_be_positive() {
        assert!(pool(Vec::new(), 0).is_err());
    }
}
