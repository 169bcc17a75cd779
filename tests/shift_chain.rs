// ------------------------------------------------------------------
// shift_chain.rs    Shift chain bench on recorded logs and ideal flops
// ------------------------------------------------------------------

use adslice::characterise::chain::{count_in_log, run_chains, sample_name, tolerances, Chain, PATTERN, SKEW_PS};
use std::path::{Path, PathBuf};

mod common;
use common::{root, run_dir};

/// Log of the bench on the extracted dfxtp_1 at tt_025C_1v80 with the receiving clock
/// 100 ps late, recorded from `adslice chain` and cut to its measures.
fn recorded() -> String {
    std::fs::read_to_string(root().join("tests/cases/shift_chain_dfxtp_1_tt.txt")).unwrap()
}

fn chain() -> Chain {
    Chain::new("sky130_fd_sc_hd__dfxtp_1", SKEW_PS, 1.8).unwrap()
}

/// The recorded line of one sample
fn sample_line(log: &str, bit: usize) -> String {
    let name = sample_name(bit);
    log.lines().find(|line| line.split_whitespace().next() == Some(name.as_str())).unwrap().to_string()
}

#[test]
fn recorded_log_counts_no_wrong_bit() {
    assert_eq!(count_in_log(&chain(), &recorded()).unwrap(), 0);
}

#[test]
fn one_wrong_bit_counts_one() {
    // Bit 4 of the pattern is 0, bit 0 is 1
    assert_eq!(&PATTERN[..5], "10110");
    let log = recorded();
    let line = sample_line(&log, 4);
    let wrong = log.replace(&line, "chain_q_4           =  1.799998e+00");
    assert_eq!(count_in_log(&chain(), &wrong).unwrap(), 1);

    // A sample half way between the rails is wrong too
    let line = sample_line(&log, 0);
    let wrong = log.replace(&line, "chain_q_0           =  9.000000e-01");
    assert_eq!(count_in_log(&chain(), &wrong).unwrap(), 1);
}

#[test]
fn missing_sample_fails() {
    let log = recorded();
    let line = sample_line(&log, 37);
    let missing = log.replace(&format!("{}\n", line), "");
    let err = count_in_log(&chain(), &missing).unwrap_err();
    assert!(err.0.contains("chain_q_37 is missing"), "{}", err);
}

#[test]
fn garbled_or_failed_sample_fails() {
    let log = recorded();
    let line = sample_line(&log, 12);
    let garbled = log.replace(&line, "chain_q_12          =  1.79.9e+00");
    assert!(count_in_log(&chain(), &garbled).unwrap_err().0.contains("no number"));
    let failed = log.replace(&line, "meas tran chain_q_12 find v(d4) at=5.055e-08 failed!");
    assert!(count_in_log(&chain(), &failed).unwrap_err().0.contains("failed!"));
    let twice = log.replace(&line, &format!("{}\n{}", line, line));
    assert!(count_in_log(&chain(), &twice).unwrap_err().0.contains("printed twice"));
}

// ------------------------------------------------------------------
// Ideal flip-flops
// ------------------------------------------------------------------

/// The loaded ideal flip-flop's master closes at the clock's 50% point and its Q passes
/// 50% 100 ps ln 2 = 69.3 ps after it, so a receiving clock later than 69.3 ps takes the
/// new value. The flip-flop with the 37 ps line is not used, since a transient of 200 ns
/// kept ngspice's step near the line's delay for many minutes.
fn ideal(dir: &Path) -> (PathBuf, PathBuf) {
    let header = dir.join("header.spice");
    std::fs::write(&header, ".temp 25\n").unwrap();
    (header, root().join("tests/cases/ideal_flops.spice"))
}

#[test]
fn ideal_chain_passes_on_time_and_fails_late() {
    let dir = run_dir("tests", "shift_chain_ideal");
    let (header, netlist) = ideal(&dir);
    let chains = [Chain::new("ideal_dff_loaded", 0.0, 1.8).unwrap(), Chain::new("ideal_dff_loaded", 300.0, 1.8).unwrap()];
    let errors = run_chains(&chains, &header, &|_| netlist.clone(), &dir, 2).unwrap();
    println!("ideal_dff_loaded wrong bits: {} on time, {} with the receiving clock 300 ps late", errors[0], errors[1]);
    assert_eq!(errors[0], 0);

    // Every stage then takes its sender's new value at the same edge, so the sample of bit i
    // shows bit i + 3, or the last bit, which the first D holds at the end
    let pattern = &chains[1].pattern;
    let last = pattern[pattern.len() - 1];
    let early = (0..pattern.len()).filter(|&bit| pattern.get(bit + 3).copied().unwrap_or(last) != pattern[bit]).count();
    println!("a chain that shows each bit three edges early gets {} wrong", early);
    assert!(early > 20);
    assert_eq!(errors[1], early);
}

#[test]
fn ideal_tolerance_lies_at_its_hand_value() {
    let dir = run_dir("tests", "shift_chain_search");
    let (header, netlist) = ideal(&dir);
    let found = tolerances(&["ideal_dff_loaded".to_string()], 1.8, &header, &|_| netlist.clone(), &dir, 2).unwrap();
    println!("{:?}", found);
    assert_eq!(found.len(), 1);

    // 640, 320, 160 and 80 ps fail, 40 and 60 ps pass, 70 ps fails
    assert_eq!((found[0].kept_ps, found[0].lost_ps), (Some(60.0), 70.0));
    assert_eq!(found[0].trials, 8);
}
