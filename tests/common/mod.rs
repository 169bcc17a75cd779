// ------------------------------------------------------------------
// mod.rs    Helpers shared by the integration tests
// ------------------------------------------------------------------

#![allow(dead_code)]

use adslice::characterise::model::{CellData, Table, Timing, TimingType};
use adslice::characterise::ngspice::{self, Job, Measures};
use adslice::characterise::sequential::{flop_data, flop_jobs, FlopSpec};
use adslice::characterise::corners;
use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// A tool that runs longer than this is killed and fails the test.
pub const TIMEOUT: Duration = Duration::from_secs(300);

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The process kit's root. A missing one fails the test.
pub fn pdk_root() -> PathBuf {
    required("PDK_ROOT", "")
}

/// A fresh scratch folder under build/runs/GROUP.
pub fn run_dir(group: &str, name: &str) -> PathBuf {
    let dir = root().join("build/runs").join(group).join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// An environment variable naming a file that exists. A missing one fails the test.
pub fn required(variable: &str, below: &str) -> PathBuf {
    let value = std::env::var(variable).unwrap_or_else(|_| panic!("${} is not set, and this test needs it", variable));
    let path = if below.is_empty() { PathBuf::from(&value) } else { Path::new(&value).join(below) };
    assert!(path.exists(), "${} = {}, but {} does not exist", variable, value, path.display());
    path
}

/// Runs a command with its output in files of the run folder, killing it after the
/// timeout. A tool that cannot start fails the test.
pub fn run(mut command: Command, dir: &Path, tag: &str) -> (Output, String) {
    let out_path = dir.join(format!("{}.out", tag));
    let err_path = dir.join(format!("{}.err", tag));
    command
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(File::create(&out_path).unwrap())
        .stderr(File::create(&err_path).unwrap());
    let program = command.get_program().to_string_lossy().to_string();
    let mut child = command
        .spawn()
        .unwrap_or_else(|err| panic!("cannot start {}, which this test needs on PATH: {}", program, err));
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > TIMEOUT {
            child.kill().ok();
            child.wait().ok();
            panic!("{} ran longer than {} s, see {}", program, TIMEOUT.as_secs(), out_path.display());
        }
        std::thread::sleep(Duration::from_millis(100));
    };
    let stdout = std::fs::read(&out_path).unwrap();
    let stderr = std::fs::read(&err_path).unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&stdout), String::from_utf8_lossy(&stderr));
    (Output { status, stdout, stderr }, text)
}

// ------------------------------------------------------------------
// Shared cores
// ------------------------------------------------------------------

/// A task that runs on its own thread and gives back a value
pub type Task<'a, T> = Box<dyn FnOnce() -> T + Send + 'a>;

/// Runs the tasks in the given order on at most `workers` threads, and returns their
/// results in that order. A panic in one task is raised again once every started task
/// has ended, so that no ngspice process outlives the test.
pub fn in_parallel<'a, T: Send>(tasks: Vec<Task<'a, T>>, workers: usize) -> Vec<T> {
    assert!(workers > 0, "at least one worker is needed");
    let count = tasks.len();
    let queue = Mutex::new(tasks.into_iter().enumerate().collect::<std::collections::VecDeque<_>>());
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..count).map(|_| None).collect());
    let outcomes: Vec<std::thread::Result<()>> = std::thread::scope(|scope| {
        let threads: Vec<_> = (0..workers.min(count))
            .map(|_| {
                scope.spawn(|| loop {
                    let next = queue.lock().unwrap().pop_front();
                    let Some((index, task)) = next else { break };
                    let value = task();
                    results.lock().unwrap()[index] = Some(value);
                })
            })
            .collect();
        threads.into_iter().map(|thread| thread.join()).collect()
    });
    for outcome in outcomes {
        if let Err(payload) = outcome {
            std::panic::resume_unwind(payload);
        }
    }
    results.into_inner().unwrap().into_iter().map(|value| value.expect("a task never ran")).collect()
}

/// Runs two tasks side by side when the machine gives two workers, else one after the other.
pub fn both<A: Send, B: Send>(first: impl FnOnce() -> A + Send, second: impl FnOnce() -> B + Send) -> (A, B) {
    if ngspice::workers().unwrap() < 2 {
        return (first(), second());
    }
    std::thread::scope(|scope| {
        let thread = scope.spawn(first);
        let value = second();
        (thread.join().unwrap_or_else(|payload| std::panic::resume_unwind(payload)), value)
    })
}

/// Runs jobs that simulate one circuit in `groups` ngspice processes, each group merged
/// so that the models load once per process, and returns every job's measures in order.
pub fn merged_runs(jobs: &[Job], groups: usize, label: &str, run_root: &Path) -> Vec<Measures> {
    let groups = groups.clamp(1, jobs.len().max(1));
    let members: Vec<Vec<usize>> = (0..groups).map(|group| (group..jobs.len()).step_by(groups).collect()).collect();
    let mut merged = Vec::new();
    for (group, indices) in members.iter().enumerate() {
        let own: Vec<Job> = indices.iter().map(|&index| jobs[index].clone()).collect();
        let name = format!("{}/merged_{}", label, group);
        merged.push(ngspice::merge(&own, &name, &ngspice::folder(run_root, &name)).unwrap());
    }
    let found = ngspice::pool(merged, groups).unwrap();
    let mut measures: Vec<Option<Measures>> = vec![None; jobs.len()];
    for (indices, group) in members.iter().zip(&found) {
        let own: Vec<Job> = indices.iter().map(|&index| jobs[index].clone()).collect();
        for (&index, value) in indices.iter().zip(ngspice::split(&own, group).unwrap()) {
            measures[index] = Some(value);
        }
    }
    measures.into_iter().map(|value| value.unwrap()).collect()
}

// ------------------------------------------------------------------
// Plain second decks
// ------------------------------------------------------------------

/// A sign-off corner with its thresholds typed out, so that a second deck takes no number
/// from the characteriser's code.
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub temp: f64,
    pub vdd: f64,
    /// 50%, 20% and 80% of the supply (V)
    pub half: f64,
    pub lower: f64,
    pub upper: f64,
    /// 10% and 90% of the supply (V)
    pub low_rail: f64,
    pub high_rail: f64,
}

#[rustfmt::skip]
pub const CORNERS: [Corner; 2] = [
    Corner { name: "tt_025C_1v80", process: "tt", temp:  25.0, vdd: 1.80, half: 0.90, lower: 0.36, upper: 1.44, low_rail: 0.18, high_rail: 1.62 },
    Corner { name: "ss_100C_1v60", process: "ss", temp: 100.0, vdd: 1.60, half: 0.80, lower: 0.32, upper: 1.28, low_rail: 0.16, high_rail: 1.44 },
];

/// Title, models, netlist, temperature and supplies of a plain deck.
pub fn plain_header(title: &str, corner: &Corner, netlist: &Path) -> String {
    let models = required("PDK_ROOT", "sky130A/libs.tech/combined/sky130.lib.spice");
    let mut deck = format!("* {}\n", title);
    deck.push_str(&format!(".lib \"{}\" {}\n", models.display(), corner.process));
    deck.push_str(&format!(".include \"{}\"\n", netlist.display()));
    deck.push_str(&format!(".temp {}\n", corner.temp));
    deck.push_str(&format!("vpwr vpwr 0 {v}\nvpb vpb 0 {v}\nvgnd vgnd 0 0\nvnb vnb 0 0\n", v = corner.vdd));
    deck
}

/// A PWL source from points in ns and V.
pub fn pwl_source(name: &str, node: &str, points: &[(f64, f64)]) -> String {
    let mut text = format!("{} {} 0 pwl(", name, node);
    for (k, (time, level)) in points.iter().enumerate() {
        let gap = if k == 0 { "" } else { " " };
        text.push_str(&format!("{}{:.6}n {}", gap, time, level));
    }
    text.push_str(")\n");
    text
}

/// The port order of a subcircuit must be the one a plain deck's instance line assumes.
pub fn assert_ports(netlist: &Path, cell: &str, ports: &str) {
    let text = std::fs::read_to_string(netlist).unwrap_or_else(|err| panic!("{}: {}", netlist.display(), err));
    let line = text
        .lines()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next().map(|word| word.eq_ignore_ascii_case(".subckt")) == Some(true) && words.next() == Some(cell)
        })
        .unwrap_or_else(|| panic!("{} has no subcircuit {}", netlist.display(), cell));
    let found: Vec<&str> = line.split_whitespace().skip(2).collect();
    assert_eq!(found.join(" "), ports, "{}: port order of {}", netlist.display(), cell);
}

/// "name = value" lines of an ngspice log. A failed measure, an ngspice error, a garbled
/// or repeated value and a missing name are errors.
pub fn read_measures(log: &str, names: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let text = line.trim();
        if text.contains("failed!") || text.starts_with("Error") {
            return Err(format!("ngspice reported '{}'", text));
        }
        let Some((name, rest)) = text.split_once('=') else { continue };
        let name = name.trim();
        if !names.iter().any(|wanted| wanted == name) {
            continue;
        }
        let value = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()).filter(|value| value.is_finite());
        let Some(value) = value else { return Err(format!("{} has no number in '{}'", name, text)) };
        if found.insert(name.to_string(), value).is_some() {
            return Err(format!("{} is printed twice", name));
        }
    }
    for name in names {
        if !found.contains_key(name) {
            return Err(format!("{} is missing from the log", name));
        }
    }
    Ok(found)
}

/// Runs a plain deck in its folder and reads the named measures. Any failure of ngspice
/// or of a measure fails the test.
pub fn spice(dir: &Path, deck: &str, names: &[String]) -> BTreeMap<String, f64> {
    std::fs::create_dir_all(dir).unwrap();
    std::fs::write(dir.join("plain.sp"), deck).unwrap();
    let mut command = Command::new("ngspice");
    command.arg("-b").arg("plain.sp");
    let (output, log) = run(command, dir, "plain");
    assert!(output.status.success(), "ngspice exited with {} on {}", output.status, dir.join("plain.sp").display());
    read_measures(&log, names).unwrap_or_else(|err| panic!("{}: {}", dir.join("plain.sp").display(), err))
}

/// Whether two figures agree within a share of the second or an absolute bound.
pub fn agrees(value: f64, reference: f64, share: f64, absolute: f64) -> bool {
    (value - reference).abs() <= (share * reference.abs()).max(absolute)
}

/// A table's value at an index pair typed by the caller. A missing index fails the test.
pub fn table_value(table: &Table, first: f64, second: f64) -> f64 {
    let near = |list: &[f64], wanted: f64| list.iter().position(|&x| (x - wanted).abs() < 1e-9);
    let i = near(&table.index_1, first).unwrap_or_else(|| panic!("{} is not in index_1 {:?}", first, table.index_1));
    let j = near(&table.index_2, second).unwrap_or_else(|| panic!("{} is not in index_2 {:?}", second, table.index_2));
    table.values[i][j]
}

pub fn timing<'a>(cell: &'a CellData, pin: &str, kind: TimingType) -> &'a Timing {
    let pin = cell.pins.iter().find(|candidate| candidate.name == pin).unwrap_or_else(|| panic!("{} has no pin {}", cell.name, pin));
    pin.timing.iter().find(|timing| timing.timing_type == kind).unwrap_or_else(|| panic!("{} has no {:?} timing", cell.name, kind))
}

// ------------------------------------------------------------------
// Flip-flop second deck
// ------------------------------------------------------------------

// Both decks run the same netlist, models and point, and differ only in time step and in
// how long D has settled, which moves a 50% crossing by well under a picosecond. 2% or
// 2 ps leaves room for that and still catches a halved value or a swapped edge.
const FLOP_SHARE: f64 = 0.02;
const FLOP_ABSOLUTE_NS: f64 = 0.002;

/// CLK to Q point: 0.122474 ns 20-80% clock, 9.00162 fF
const DELAY_TRANSITION_NS: f64 = 0.122474;
const DELAY_LOAD_PF: f64 = 0.00900162;

/// Constraint point: 0.01 ns 20-80% on D and CLK, 1.31045 fF
const CONSTRAINT_TRANSITION_NS: f64 = 0.01;
const CONSTRAINT_LOAD_PF: f64 = 0.00131045;

/// A table's constraint is the searched boundary plus 10% of its magnitude.
const GUARD: f64 = 0.1;

/// The fail side of the two-sided check lies this far short of the boundary (ps).
const SHORT_PS: f64 = 2.0;

/// A capture counts only if Q passes 50% within 1.1 settled CLK to Q delays of the clock's
/// 50% point, as the boundary is defined. A few ps short of it the kit's flop still takes
/// D, only later, so the end level alone would not see the failure.
const LATE_FACTOR: f64 = 1.1;

/// Characterised figures of a flip-flop at one corner (ns)
pub struct FlopFigures {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// Table values, D rising then D falling
    pub setup: [f64; 2],
    pub hold: [f64; 2],
}

impl FlopFigures {
    pub fn of(cell: &CellData) -> FlopFigures {
        let delay = timing(cell, "Q", TimingType::RisingEdge);
        let at = |table: &Option<Table>| table_value(table.as_ref().unwrap(), DELAY_TRANSITION_NS, DELAY_LOAD_PF);
        let setup = timing(cell, "D", TimingType::SetupRising);
        let hold = timing(cell, "D", TimingType::HoldRising);
        let fastest = |table: &Option<Table>| table_value(table.as_ref().unwrap(), CONSTRAINT_TRANSITION_NS, CONSTRAINT_TRANSITION_NS);
        FlopFigures {
            cell_rise: at(&delay.cell_rise),
            cell_fall: at(&delay.cell_fall),
            rise_transition: at(&delay.rise_transition),
            fall_transition: at(&delay.fall_transition),
            setup: [fastest(&setup.rise_constraint), fastest(&setup.fall_constraint)],
            hold: [fastest(&hold.rise_constraint), fastest(&hold.fall_constraint)],
        }
    }
}

/// The searched boundary behind a table value (ps).
pub fn boundary_ps(table_ns: f64) -> f64 {
    let value = table_ns * 1000.0;
    if value >= 0.0 { value / (1.0 + GUARD) } else { value / (1.0 - GUARD) }
}

/// One placement of D against the tested clock edge
struct Placement {
    name: String,
    setup: bool,
    data_rises: bool,
    offset_ps: f64,
}

impl Placement {
    /// Q's edge when the new value is taken
    fn q_rises(&self) -> bool {
        self.data_rises == self.setup
    }
}

/// The plain constraint deck ends here (ns), after the last level it reads at 5.35 ns.
const CONSTRAINT_STOP_NS: f64 = 5.5;

/// What one task of a flip-flop run gives back
enum FlopPart {
    Checked(CellData, Vec<Placement>, BTreeMap<String, f64>),
    Delays(BTreeMap<String, f64>),
}

/// A flip-flop characterised on the reduced grid at every corner of `CORNERS`, in order,
/// and checked against the plain second decks of each corner in dir/plain. The jobs of a
/// corner share one model load, and its constraint deck follows as soon as they end. The
/// CLK to Q decks need no table and fill the cores last.
pub fn checked_flop_cells(spec: &FlopSpec, netlist: &Path, dir: &Path) -> Vec<CellData> {
    assert_ports(netlist, &spec.cell, "CLK D VGND VNB VPB VPWR Q");
    let models = corners::models(&pdk_root(), "sky130A").unwrap();
    let workers = ngspice::workers().unwrap();
    let per_corner = (workers.saturating_sub(2) / 2).max(1);
    let run_root = dir.join("runs");
    let mut tasks: Vec<Task<FlopPart>> = Vec::new();
    for corner in &CORNERS {
        let (models, run_root) = (&models, &run_root);
        tasks.push(Box::new(move || {
            let own = corners::corner(corner.name).unwrap();
            let jobs = flop_jobs(spec, &own, models, netlist, run_root).unwrap();
            let measures = merged_runs(&jobs, per_corner, &format!("{}/{}", spec.cell, corner.name), run_root);
            let (cell, differs) = flop_data(spec, &own, &measures).unwrap();
            println!("{} at {}, differs: {:?}", spec.cell, corner.name, differs);
            let (placements, found) = plain_flop_constraints(&cell, netlist, corner, &dir.join("plain").join(corner.name).join("constraints"));
            FlopPart::Checked(cell, placements, found)
        }));
    }
    for corner in &CORNERS {
        tasks.push(Box::new(move || FlopPart::Delays(plain_flop_delays(&spec.cell, netlist, corner, &dir.join("plain").join(corner.name).join("delays")))));
    }
    let mut parts = in_parallel(tasks, workers).into_iter();
    let mut checked = Vec::new();
    for _ in &CORNERS {
        let Some(FlopPart::Checked(cell, placements, found)) = parts.next() else { unreachable!() };
        checked.push((cell, placements, found));
    }
    let mut cells = Vec::new();
    for (corner, (cell, placements, constraints)) in CORNERS.iter().zip(checked) {
        let Some(FlopPart::Delays(delays)) = parts.next() else { unreachable!() };
        flop_cross_check(&cell, corner, &delays, &placements, &constraints);
        cells.push(cell);
    }
    cells
}

/// Runs the plain CLK to Q deck of a flip-flop with pins CLK D VGND VNB VPB VPWR Q at a
/// corner, capturing 0, 1, 0 at 0.5, 4.5 and 8.5 ns. It needs no table value.
fn plain_flop_delays(cell: &str, netlist: &Path, corner: &Corner, dir: &Path) -> BTreeMap<String, f64> {
    let (vdd, half) = (corner.vdd, corner.half);
    let ramp = DELAY_TRANSITION_NS / 0.6;
    let fast = CONSTRAINT_TRANSITION_NS / 0.6;
    let mut deck = plain_header(&format!("plain CLK to Q deck of {} at {}", cell, corner.name), corner, netlist);
    let mut names: Vec<String> = Vec::new();
    let mut control = String::new();
    let mut clock = vec![(0.0, 0.0)];
    for start in [0.5, 4.5, 8.5] {
        clock.extend([(start, 0.0), (start + ramp, vdd), (start + 2.0, vdd), (start + 2.0 + ramp, 0.0)]);
    }
    deck.push_str(&pwl_source("vclk_delay", "clk_delay", &clock));
    deck.push_str(&pwl_source("vd_delay", "d_delay", &[(0.0, 0.0), (3.5, 0.0), (3.5 + fast, vdd), (7.5, vdd), (7.5 + fast, 0.0)]));
    deck.push_str(&format!("x_delay clk_delay d_delay vgnd vnb vpb vpwr q_delay {}\n", cell));
    deck.push_str(&format!("c_delay q_delay 0 {}p\n", DELAY_LOAD_PF));
    control.push_str("meas tran held_low find v(q_delay) at=4.4n\nmeas tran held_high find v(q_delay) at=8.4n\n");
    control.push_str(&format!(
        "meas tran clk_q_rise trig v(clk_delay) val={h} rise=1 td=4.4n targ v(q_delay) val={h} rise=1 td=4.4n\n",
        h = half
    ));
    control.push_str(&format!(
        "meas tran clk_q_fall trig v(clk_delay) val={h} rise=1 td=8.4n targ v(q_delay) val={h} fall=1 td=8.4n\n",
        h = half
    ));
    control.push_str(&format!(
        "meas tran slew_rise trig v(q_delay) val={} rise=1 td=4.4n targ v(q_delay) val={} rise=1 td=4.4n\n",
        corner.lower, corner.upper
    ));
    control.push_str(&format!(
        "meas tran slew_fall trig v(q_delay) val={} fall=1 td=8.4n targ v(q_delay) val={} fall=1 td=8.4n\n",
        corner.upper, corner.lower
    ));
    names.extend(["held_low", "held_high", "clk_q_rise", "clk_q_fall", "slew_rise", "slew_fall"].map(String::from));
    deck.push_str(".control\nset num_threads=1\ntran 0.1p 10.5n 0 1p\n");
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    spice(dir, &deck, &names)
}

/// Runs the plain constraint deck of a flip-flop at a corner, with each constraint at its
/// table value and 2 ps short of its boundary.
fn plain_flop_constraints(cell: &CellData, netlist: &Path, corner: &Corner, dir: &Path) -> (Vec<Placement>, BTreeMap<String, f64>) {
    let figures = FlopFigures::of(cell);
    let vdd = corner.vdd;
    let half = corner.half;
    let fast = CONSTRAINT_TRANSITION_NS / 0.6;
    let mut deck = plain_header(&format!("plain constraint deck of {} at {}", cell.name, corner.name), corner, netlist);
    let mut names: Vec<String> = Vec::new();
    let mut control = String::new();

    // A first capture at 0.5 ns, then the tested edge at 2.85 ns. A dynamic stage's
    // boundary moves with the time the clock was low before the edge, by about 1 ps at ss
    // between 1.35 and 2.5 ns, so the edge follows the first fall by 1.35 ns as in the
    // characteriser's searches.
    let edge = 2.85;
    let middle = edge + fast / 2.0;
    let clock = [(0.0, 0.0), (0.5, 0.0), (0.5 + fast, vdd), (1.5, vdd), (1.5 + fast, 0.0), (edge, 0.0), (edge + fast, vdd)];
    deck.push_str(&pwl_source("vclk_check", "clk_check", &clock));
    deck.push_str(&format!("* CLK 50% at {:.6} ns\n", middle));

    // Settled CLK to Q, D moved at 1.75 ns
    for (word, rises) in [("rise", true), ("fall", false)] {
        let (old, new) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
        deck.push_str(&pwl_source(&format!("vd_settled_{}", word), &format!("d_settled_{}", word), &[(0.0, old), (1.75, old), (1.75 + fast, new)]));
        deck.push_str(&format!("x_settled_{w} clk_check d_settled_{w} vgnd vnb vpb vpwr q_settled_{w} {}\n", cell.name, w = word));
        deck.push_str(&format!("c_settled_{w} q_settled_{w} 0 {}p\n", CONSTRAINT_LOAD_PF, w = word));
        control.push_str(&format!(
            "meas tran settled_{w} trig v(clk_check) val={h} rise=1 td=2.75n targ v(q_settled_{w}) val={h} {w}=1 td=2.75n\n",
            w = word,
            h = half
        ));
        control.push_str(&format!("let late_{w} = {:e} + {} * settled_{w}\nprint late_{w}\n", middle * 1e-9, LATE_FACTOR, w = word));
        names.extend([format!("settled_{}", word), format!("late_{}", word)]);
    }

    // Each constraint at its table value and 2 ps short of its boundary
    let mut placements = Vec::new();
    for (setup, tables) in [(true, figures.setup), (false, figures.hold)] {
        for (data_rises, table) in [(true, tables[0]), (false, tables[1])] {
            let base = format!("{}_{}", if setup { "setup" } else { "hold" }, if data_rises { "rise" } else { "fall" });
            let boundary = boundary_ps(table);
            placements.push(Placement { name: format!("{}_table", base), setup, data_rises, offset_ps: table * 1000.0 });
            placements.push(Placement { name: format!("{}_short", base), setup, data_rises, offset_ps: boundary - SHORT_PS });
        }
    }
    for placement in &placements {
        let (old, new) = if placement.data_rises { (0.0, vdd) } else { (vdd, 0.0) };
        let moving = if placement.setup { middle - placement.offset_ps / 1000.0 } else { middle + placement.offset_ps / 1000.0 } - fast / 2.0;
        let points = if placement.setup {
            vec![(0.0, old), (moving, old), (moving + fast, new)]
        } else {
            vec![(0.0, new), (1.75, new), (1.75 + fast, old), (moving, old), (moving + fast, new)]
        };
        let name = &placement.name;
        deck.push_str(&pwl_source(&format!("vd_{}", name), &format!("d_{}", name), &points));
        deck.push_str(&format!("x_{n} clk_check d_{n} vgnd vnb vpb vpwr q_{n} {}\n", cell.name, n = name));
        deck.push_str(&format!("c_{n} q_{n} 0 {}p\n", CONSTRAINT_LOAD_PF, n = name));
        let late = if placement.q_rises() { "late_rise" } else { "late_fall" };
        control.push_str(&format!("meas tran before_{n} find v(q_{n}) at=2.8n\n", n = name));
        control.push_str(&format!("meas tran late_{n} find v(q_{n}) at=$&{}\n", late, n = name));
        control.push_str(&format!("meas tran end_{n} find v(q_{n}) at=5.35n\n", n = name));
        names.extend([format!("before_{}", name), format!("late_{}", name), format!("end_{}", name)]);
    }

    deck.push_str(&format!(".control\nset num_threads=1\ntran 0.1p {}n 0 1p\n", CONSTRAINT_STOP_NS));
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    (placements, spice(dir, &deck, &names))
}

/// Prints the characterised and plain figures of a flip-flop at a corner and checks that
/// they agree.
fn flop_cross_check(cell: &CellData, corner: &Corner, plain: &BTreeMap<String, f64>, placements: &[Placement], found: &BTreeMap<String, f64>) {
    let figures = FlopFigures::of(cell);
    let half = corner.half;

    // Report
    let mut report = format!("{} at {}, characterised against the plain decks\n", cell.name, corner.name);
    let delays = [
        ("CLK to Q, Q rising", figures.cell_rise, plain["clk_q_rise"] * 1e9),
        ("CLK to Q, Q falling", figures.cell_fall, plain["clk_q_fall"] * 1e9),
        ("Q rise transition", figures.rise_transition, plain["slew_rise"] * 1e9),
        ("Q fall transition", figures.fall_transition, plain["slew_fall"] * 1e9),
    ];
    for (what, table, plain) in delays {
        report.push_str(&format!("  {:<22} {:>8.4} ns {:>8.4} ns\n", what, table, plain));
    }
    let taken = |placement: &Placement| {
        let (late, end) = (found[&format!("late_{}", placement.name)], found[&format!("end_{}", placement.name)]);
        if placement.q_rises() { late > half && end >= corner.high_rail } else { late < half && end <= corner.low_rail }
    };
    for pair in placements.chunks(2) {
        let (table, short) = (&pair[0], &pair[1]);
        report.push_str(&format!(
            "  {:<22} table {:>8.4} ns, boundary {:>8.4} ns, Q at the late check {:.3} V at the table value, {:.3} V 2 ps short\n",
            table.name.trim_end_matches("_table"),
            table.offset_ps / 1000.0,
            (short.offset_ps + SHORT_PS) / 1000.0,
            found[&format!("late_{}", table.name)],
            found[&format!("late_{}", short.name)]
        ));
    }
    report.push_str(&format!("  settled CLK to Q at 1.31045 fF: {:.4} ns rising, {:.4} ns falling\n", found["settled_rise"] * 1e9, found["settled_fall"] * 1e9));
    println!("{}", report);

    // Known state before each measured edge
    assert!(plain["held_low"] <= corner.low_rail, "{} at {}: Q is {} V before the rising capture", cell.name, corner.name, plain["held_low"]);
    assert!(plain["held_high"] >= corner.high_rail, "{} at {}: Q is {} V before the falling capture", cell.name, corner.name, plain["held_high"]);
    for placement in placements {
        let before = found[&format!("before_{}", placement.name)];
        let opposite = if placement.q_rises() { before <= corner.low_rail } else { before >= corner.high_rail };
        assert!(opposite, "{} at {}: {} starts from Q = {} V, not the opposite rail", cell.name, corner.name, placement.name, before);
    }

    // Delays and transitions
    for (what, table, plain) in delays {
        assert!(
            agrees(table, plain, FLOP_SHARE, FLOP_ABSOLUTE_NS),
            "{} at {}: {} is {} ns in the table but {} ns in the plain deck",
            cell.name,
            corner.name,
            what,
            table,
            plain
        );
    }

    // Two-sided constraint checks
    for pair in placements.chunks(2) {
        let (table, short) = (&pair[0], &pair[1]);
        assert!(taken(table), "{} at {}: D at the table value {} ps is not taken in time", cell.name, corner.name, table.offset_ps);
        assert!(!taken(short), "{} at {}: D {} ps short of the boundary, at {} ps, is still taken in time", cell.name, corner.name, SHORT_PS, short.offset_ps);
    }
}
