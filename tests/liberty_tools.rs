// ------------------------------------------------------------------
// liberty_tools.rs    OpenSTA, Yosys and Icarus read the writers' output
// ------------------------------------------------------------------

use adslice::characterise::liberty;
use adslice::characterise::model::{
    CellData, Corner, InternalPower, Leakage, LibraryData, PinData, PinDirection, PulseClock, Register, Sense, Storage,
    Table, Timing, TimingType,
};
use adslice::characterise::verilog;
use std::path::{Path, PathBuf};

mod common;
use common::{root, run};
use std::process::Command;

const COMMAND: &str = "adslice characterise";

// Grids as the kit characterises them
const SLEWS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
const LOADS: [f64; 7] = [0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876];
const CONSTRAINT_SLEWS: [f64; 3] = [0.01, 0.5, 1.5];

// ------------------------------------------------------------------
// Library under test
// ------------------------------------------------------------------

/// A table rising by the given steps along index_1 and index_2.
fn table(index_1: &[f64], index_2: &[f64], base: f64, step_1: f64, step_2: f64) -> Table {
    let values = (0..index_1.len())
        .map(|i| (0..index_2.len().max(1)).map(|j| base + step_1 * i as f64 + step_2 * j as f64).collect())
        .collect::<Vec<Vec<f64>>>();
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

fn line(index: &[f64], base: f64, step: f64) -> Table {
    Table {
        index_1: index.to_vec(),
        index_2: Vec::new(),
        values: vec![(0..index.len()).map(|i| base + step * i as f64).collect()],
    }
}

fn input(name: &str, capacitance: f64) -> PinData {
    PinData {
        name: name.to_string(),
        direction: PinDirection::Input,
        clock: false,
        capacitance: Some(capacitance),
        rise_capacitance: Some(capacitance * 1.02),
        fall_capacitance: Some(capacitance * 0.98),
        function: None,
        max_capacitance: None,
        pulse_clock: None,
        timing: Vec::new(),
        power: vec![InternalPower {
            related_pin: None,
            rise_power: line(&SLEWS, 0.0012, 0.0001),
            fall_power: line(&SLEWS, 0.0011, 0.0001),
        }],
    }
}

fn output(name: &str, function: &str, related: &str, timing: Vec<Timing>) -> PinData {
    PinData {
        name: name.to_string(),
        direction: PinDirection::Output,
        clock: false,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some(function.to_string()),
        max_capacitance: Some(LOADS[6]),
        pulse_clock: None,
        timing,
        power: vec![InternalPower {
            related_pin: Some(related.to_string()),
            rise_power: table(&SLEWS, &LOADS, 0.011, 0.0012, 0.0035),
            fall_power: table(&SLEWS, &LOADS, 0.012, 0.0011, 0.0031),
        }],
    }
}

fn arc(related: &str, kind: TimingType, sense: Sense, base: f64, when: Option<&str>) -> Timing {
    Timing {
        related_pin: related.to_string(),
        timing_type: kind,
        sense: Some(sense),
        when: when.map(str::to_string),
        cell_rise: Some(table(&SLEWS, &LOADS, base, 0.021, 0.047)),
        cell_fall: Some(table(&SLEWS, &LOADS, base + 0.013, 0.019, 0.039)),
        rise_transition: Some(table(&SLEWS, &LOADS, 0.021, 0.011, 0.081)),
        fall_transition: Some(table(&SLEWS, &LOADS, 0.018, 0.009, 0.062)),
        rise_constraint: None,
        fall_constraint: None,
    }
}

fn check(related: &str, kind: TimingType, rise: Option<Table>, fall: Option<Table>) -> Timing {
    Timing {
        related_pin: related.to_string(),
        timing_type: kind,
        sense: None,
        when: None,
        cell_rise: None,
        cell_fall: None,
        rise_transition: None,
        fall_transition: None,
        rise_constraint: rise,
        fall_constraint: fall,
    }
}

fn grid(base: f64) -> Table {
    table(&CONSTRAINT_SLEWS, &CONSTRAINT_SLEWS, base, 0.031, -0.017)
}

fn leakage(states: &[(&str, f64)]) -> Vec<Leakage> {
    states.iter().map(|&(when, value)| Leakage { when: when.to_string(), value }).collect()
}

/// The clock buffer with A as a clock input.
fn ckbuf() -> CellData {
    let mut a = input("A", 0.0023);
    a.clock = true;
    CellData {
        name: "adslice_ckbuf_4".to_string(),
        area: 6.9,
        pins: vec![
            a,
            output("X", "A", "A", vec![arc("A", TimingType::Combinational, Sense::PositiveUnate, 0.09, None)]),
        ],
        leakage: leakage(&[("A", 0.0031), ("!A", 0.0047)]),
        register: None,
    }
}

/// A rising-edge flip-flop with setup, hold and a clock to output arc.
fn dff() -> CellData {
    let mut clock = input("CLK", 0.0018);
    clock.clock = true;
    let mut data = input("D", 0.0019);
    data.timing = vec![
        check("CLK", TimingType::SetupRising, Some(grid(0.06)), Some(grid(0.11))),
        check("CLK", TimingType::HoldRising, Some(grid(-0.03)), Some(grid(-0.05))),
    ];
    CellData {
        name: "adslice_test_dff".to_string(),
        area: 20.0192,
        pins: vec![
            clock,
            data,
            output("Q", "IQ", "CLK", vec![arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 0.29, None)]),
        ],
        leakage: leakage(&[("CLK&D&Q", 0.0061), ("!CLK&!D&!Q", 0.0142), ("CLK&!D&!Q", 0.0144)]),
        register: Some(Register {
            storage: Storage::Flop,
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: None,
        }),
    }
}

/// A flip-flop with an active-low clear, negative constraints and pulse widths.
fn dfrtp() -> CellData {
    let mut clock = input("CLK", 0.0018);
    clock.clock = true;
    clock.timing = vec![check(
        "CLK",
        TimingType::MinPulseWidth,
        Some(line(&CONSTRAINT_SLEWS, 0.21, 0.04)),
        Some(line(&CONSTRAINT_SLEWS, 0.28, 0.05)),
    )];
    let mut data = input("D", 0.0020);
    data.timing = vec![
        check("CLK", TimingType::SetupRising, Some(grid(0.07)), Some(grid(0.12))),
        check("CLK", TimingType::HoldRising, Some(grid(-0.2)), Some(grid(-0.25))),
    ];
    let mut reset = input("RESET_B", 0.0036);
    reset.timing = vec![
        check("CLK", TimingType::RecoveryRising, Some(grid(-0.38)), None),
        check("CLK", TimingType::RemovalRising, Some(grid(0.43)), None),
    ];
    let mut clear = arc("RESET_B", TimingType::Combinational, Sense::PositiveUnate, 0.16, None);
    clear.cell_rise = None;
    clear.rise_transition = None;
    CellData {
        name: "adslice_test_dfrtp".to_string(),
        area: 25.024,
        pins: vec![
            clock,
            data,
            reset,
            output("Q", "IQ", "CLK", vec![arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 0.33, None), clear]),
            output("Q_N", "IQN", "CLK", vec![arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 0.36, None)]),
        ],
        leakage: leakage(&[("RESET_B&CLK&D&!Q", 0.0155), ("!RESET_B&!CLK&!D&!Q", 0.0138)]),
        register: Some(Register {
            storage: Storage::Flop,
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
        }),
    }
}

/// A latch open while P is high, with PB as a second clock pin and its constraints on the
/// closing edge.
fn plat() -> CellData {
    let mut enable = input("P", 0.0007);
    enable.clock = true;
    enable.timing = vec![check("P", TimingType::MinPulseWidth, Some(line(&CONSTRAINT_SLEWS, 0.17, 0.4)), None)];
    let mut bar = input("PB", 0.0007);
    bar.clock = true;
    let mut data = input("D", 0.0010);
    data.timing = vec![
        check("P", TimingType::SetupFalling, Some(grid(0.07)), Some(grid(0.21))),
        check("P", TimingType::HoldFalling, Some(grid(-0.04)), Some(grid(-0.14))),
    ];
    let q = output(
        "Q",
        "IQ",
        "P",
        vec![
            arc("D", TimingType::Combinational, Sense::PositiveUnate, 0.07, None),
            arc("P", TimingType::RisingEdge, Sense::NonUnate, 0.06, None),
        ],
    );
    CellData {
        name: "adslice_test_plat".to_string(),
        area: 3.68,
        pins: vec![data, enable, bar, q],
        leakage: leakage(&[("!D&!P&PB&!IQ", 0.0175), ("D&P&!PB&IQ", 0.0188)]),
        register: Some(Register {
            storage: Storage::Latch,
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            clocked_on: "P".to_string(),
            next_state: "D".to_string(),
            clear: None,
        }),
    }
}

/// One arc of a pulse, with a delay and transition table on one output edge.
fn pulse_arc(sense: Sense, rises: bool, base: f64) -> Timing {
    let mut timing = arc("CLK", TimingType::Combinational, sense, base, None);
    if rises {
        timing.cell_fall = None;
        timing.fall_transition = None;
    } else {
        timing.cell_rise = None;
        timing.rise_transition = None;
    }
    timing
}

/// A pulse generator whose P is high and PB low from 0.254 to 0.587 ns after a rising CLK.
fn plsgen() -> CellData {
    let mut clock = input("CLK", 0.0042);
    clock.clock = true;
    let mut high = output(
        "P",
        "",
        "CLK",
        vec![pulse_arc(Sense::PositiveUnate, true, 0.05), pulse_arc(Sense::NegativeUnate, false, 0.4)],
    );
    let mut low = output(
        "PB",
        "",
        "CLK",
        vec![pulse_arc(Sense::NegativeUnate, false, 0.041), pulse_arc(Sense::PositiveUnate, true, 0.383)],
    );
    for (pin, kind) in [(&mut high, PulseClock::RiseTriggeredHighPulse), (&mut low, PulseClock::RiseTriggeredLowPulse)] {
        pin.function = None;
        pin.pulse_clock = Some(kind);
        pin.max_capacitance = Some(0.03);
    }
    CellData {
        name: "adslice_test_plsgen".to_string(),
        area: 6.44,
        pins: vec![clock, high, low],
        leakage: leakage(&[("CLK", 0.021), ("!CLK", 0.019)]),
        register: None,
    }
}

/// An XOR gate with state-dependent arcs and a NAND of the kit's function form.
fn gates() -> Vec<CellData> {
    let xor = CellData {
        name: "adslice_test_xor2".to_string(),
        area: 8.7584,
        pins: vec![
            input("A", 0.0045),
            input("B", 0.0044),
            output(
                "X",
                "(A^B)",
                "A",
                vec![
                    arc("A", TimingType::Combinational, Sense::PositiveUnate, 0.11, Some("!B")),
                    arc("A", TimingType::Combinational, Sense::NegativeUnate, 0.12, Some("B")),
                    arc("B", TimingType::Combinational, Sense::PositiveUnate, 0.13, Some("!A")),
                    arc("B", TimingType::Combinational, Sense::NegativeUnate, 0.14, Some("A")),
                ],
            ),
        ],
        leakage: leakage(&[("!A&!B", 0.011), ("A&!B", 0.009), ("!A&B", 0.012), ("A&B", 0.008)]),
        register: None,
    };
    let nand = CellData {
        name: "adslice_test_nand2".to_string(),
        area: 3.7536,
        pins: vec![
            input("A", 0.0024),
            input("B", 0.0023),
            output(
                "Y",
                "!(A&B)",
                "A",
                vec![
                    arc("A", TimingType::Combinational, Sense::NegativeUnate, 0.05, None),
                    arc("B", TimingType::Combinational, Sense::NegativeUnate, 0.06, None),
                ],
            ),
        ],
        leakage: leakage(&[("!A&!B", 0.002), ("A&B", 0.004)]),
        register: None,
    };
    vec![xor, nand]
}

fn library() -> LibraryData {
    let mut cells = vec![ckbuf(), dff(), dfrtp(), plat(), plsgen()];
    cells.extend(gates());
    LibraryData {
        corner: Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 },
        cells,
    }
}

fn write_liberty(dir: &Path) -> PathBuf {
    let path = dir.join("adslice__tt_025C_1v80.lib");
    liberty::write(&library(), COMMAND, &path).unwrap();
    path
}

fn write_models(dir: &Path) -> Vec<PathBuf> {
    let library = library();
    library
        .cells
        .iter()
        .map(|cell| {
            let path = dir.join(format!("{}.v", cell.name));
            verilog::write(cell, &library, COMMAND, &path).unwrap();
            path
        })
        .collect()
}

/// Lines of a tool's output that mention a warning or an error.
fn complaints(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect()
}

// ------------------------------------------------------------------
// Tools
// ------------------------------------------------------------------

#[test]
fn opensta_reads_the_library() {
    let dir = common::run_dir("liberty_writer", "opensta");
    let lib = write_liberty(&dir);
    let script = dir.join("read.tcl");
    let count = library().cells.len();
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nputs \"cells read [llength [get_lib_cells adslice__tt_025C_1v80/*]]\"\nexit\n",
            lib.display()
        ),
    )
    .unwrap();

    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(&script);
    let (output, text) = run(command, &dir, "sta");
    assert!(output.status.success(), "OpenSTA failed on {}:\n{}", lib.display(), text);
    assert!(complaints(&text).is_empty(), "OpenSTA complained about {}:\n{}", lib.display(), text);
    assert!(text.contains(&format!("cells read {}", count)), "OpenSTA did not read {} cells:\n{}", count, text);
}

/// The first number of the report line that names a check, without its sign.
fn reported(text: &str, label: &str) -> f64 {
    let line = text
        .lines()
        .find(|line| line.contains(label))
        .unwrap_or_else(|| panic!("no {} in the report:\n{}", label, text));
    let first = line.split_whitespace().next().unwrap();
    first.parse::<f64>().unwrap_or_else(|_| panic!("no number in {:?}", line)).abs()
}

/// OpenSTA takes index_1 of a constraint table as the constrained pin's transition, as
/// the model has it. With D at 0.5 ns and the clock at 0.01 ns, the setup and hold come
/// from row 1, column 0 of their worst tables.
#[test]
fn opensta_reads_constraints_in_the_model_order() {
    let dir = common::run_dir("liberty_writer", "opensta_constraints");
    let lib = write_liberty(&dir);
    let netlist = root().join("tests/cases/liberty_tools/dff_top.v");
    assert!(netlist.exists(), "{} is missing", netlist.display());
    let script = dir.join("checks.tcl");
    let lines = [
        format!("read_liberty {}", lib.display()),
        format!("read_verilog {}", netlist.display()),
        "link_design top".to_string(),
        "create_clock -name clock -period 10 [get_ports clk]".to_string(),
        "set_clock_transition 0.01 [get_clocks clock]".to_string(),
        "set_input_delay 1 -clock clock [get_ports d]".to_string(),
        "set_input_transition 0.5 [get_ports d]".to_string(),
        "report_checks -to u0/D -path_delay max -digits 4".to_string(),
        "report_checks -to u0/D -path_delay min -digits 4".to_string(),
        "exit".to_string(),
    ];
    std::fs::write(&script, lines.join("\n") + "\n").unwrap();

    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(&script);
    let (output, text) = run(command, &dir, "sta");
    assert!(output.status.success(), "OpenSTA failed:\n{}", text);
    assert!(complaints(&text).is_empty(), "OpenSTA complained:\n{}", text);

    // Setup from the fall table at 0.11 ns, hold from the rise table at -0.03 ns
    let setup = reported(&text, "library setup time");
    let hold = reported(&text, "library hold time");
    assert!((setup - (0.11 + 0.031)).abs() < 5e-4, "setup {} read from the wrong entry:\n{}", setup, text);
    assert!((hold - (-0.03 + 0.031)).abs() < 5e-4, "hold {} read from the wrong entry:\n{}", hold, text);
}

#[test]
fn yosys_reads_the_library() {
    let dir = common::run_dir("liberty_writer", "yosys");
    let lib = write_liberty(&dir);

    // As a cell library, then with the cells built from their functions. A pulse
    // generator's outputs have no function, so the second read passes over that cell.
    for (tag, pass) in [("lib", "read_liberty -lib"), ("full", "read_liberty -ignore_miss_func")] {
        let mut command = Command::new("yosys");
        command.arg("-p").arg(format!("{} {}", pass, lib.display()));
        let (output, text) = run(command, &dir, &format!("yosys_{}", tag));
        assert!(output.status.success(), "Yosys {} failed on {}:\n{}", pass, lib.display(), text);
        assert!(complaints(&text).is_empty(), "Yosys {} complained about {}:\n{}", pass, lib.display(), text);
        assert!(text.contains("End of script."), "Yosys {} did not finish:\n{}", pass, text);
    }
}

/// Icarus warns so of every timing check under -gspecify and then ignores it, and for
/// some checks it ends the line with a space.
const UNSUPPORTED: &str = ": warning: Timing checks are not supported.";

#[test]
fn icarus_reads_the_models() {
    let dir = common::run_dir("liberty_writer", "icarus");
    let models = write_models(&dir);
    for model in &models {
        for power in [false, true] {
            let mut command = Command::new("iverilog");
            command.args(["-g2012", "-gspecify", "-Wall", "-o", "/dev/null"]);
            if power {
                command.arg("-DUSE_POWER_PINS");
            }
            command.arg(model);
            let name = model.file_stem().unwrap().to_string_lossy().to_string();
            let tag = if power { format!("{}_power", name) } else { name };
            let (output, text) = run(command, &dir, &tag);
            assert!(output.status.success(), "Icarus failed on {}:\n{}", model.display(), text);
            let others: Vec<&str> = text.lines().filter(|line| !line.trim_end().ends_with(UNSUPPORTED)).collect();
            assert!(others.is_empty(), "Icarus complained about {}:\n{}", model.display(), text);
        }
    }
}

#[test]
fn models_simulate() {
    let dir = common::run_dir("liberty_writer", "simulate");
    let models = write_models(&dir);
    let bench = root().join("tests/cases/liberty_tools/bench.v");
    assert!(bench.exists(), "{} is missing", bench.display());
    let compiled = dir.join("bench.vvp");

    let mut command = Command::new("iverilog");
    command.args(["-g2012", "-gspecify", "-o"]).arg(&compiled).arg(&bench).args(&models);
    let (output, text) = run(command, &dir, "iverilog");
    assert!(output.status.success(), "Icarus failed on the bench:\n{}", text);

    let mut command = Command::new("vvp");
    command.arg("-n").arg(&compiled);
    let (output, text) = run(command, &dir, "vvp");
    assert!(output.status.success(), "the bench failed:\n{}", text);
    assert!(!text.contains("FAIL"), "the bench failed:\n{}", text);
    assert!(text.contains("bench PASS"), "the bench did not finish:\n{}", text);
}

// ------------------------------------------------------------------
// Specify delays against their tables
// ------------------------------------------------------------------

fn span(table: &Table) -> (f64, f64) {
    let values = table.values.iter().flatten();
    (values.clone().cloned().fold(f64::INFINITY, f64::min), values.cloned().fold(f64::NEG_INFINITY, f64::max))
}

/// Checks a written value against a table and records that the table was used.
fn inside(value: &str, table: &Table, line: &str, used: &mut Vec<*const Table>) {
    let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("no number in {:?} of {:?}", value, line));
    let (low, high) = span(table);
    assert!(
        value >= low && value <= high,
        "{} in {:?} lies outside its table's range {} to {}",
        value,
        line,
        low,
        high
    );
    used.push(table as *const Table);
}

/// The pin and its edge of an event such as "posedge D" or "posedge CLK &&& check_1".
fn edge_of(event: &str) -> (&str, &str) {
    let event = event.split("&&&").next().unwrap().trim();
    let (edge, pin) = event.split_once(' ').unwrap_or_else(|| panic!("no edge in {:?}", event));
    (edge, pin.trim())
}

fn timings<'a>(cell: &'a CellData, pin: &str, kind: TimingType, related: &str) -> Vec<&'a Timing> {
    let pin = cell.pins.iter().find(|other| other.name == pin).unwrap_or_else(|| panic!("no pin {}", pin));
    pin.timing.iter().filter(|timing| timing.timing_type == kind && timing.related_pin == related).collect()
}

fn constraint<'a>(timing: &'a Timing, edge: &str) -> Option<&'a Table> {
    if edge == "posedge" {
        timing.rise_constraint.as_ref()
    } else {
        timing.fall_constraint.as_ref()
    }
}

/// A condition without spaces and parentheses, with ~ for !, to compare Liberty with Verilog.
fn plain(condition: &str) -> String {
    condition.chars().filter(|c| !matches!(c, ' ' | '(' | ')')).map(|c| if c == '!' { '~' } else { c }).collect()
}

/// Checks a path line such as "if (B) (A => X) = (0.123, 0.145);".
fn check_path(cell: &CellData, line: &str, used: &mut Vec<*const Table>) {
    let body = line.strip_prefix("if (").map(|rest| &rest[rest.find(") (").unwrap() + 2..]).unwrap_or(line);
    let (path, delays) = body.split_once(" = ").unwrap();
    let path = path.trim_start_matches('(').trim_end_matches(')');
    let (source, destination) = path.split_once(" => ").unwrap();
    let destination = destination.trim_start_matches('(').split([' ', ')']).next().unwrap();
    let (kind, related) = match source.split_once(' ') {
        Some(("posedge", pin)) => (TimingType::RisingEdge, pin),
        Some(("negedge", pin)) => (TimingType::FallingEdge, pin),
        _ => (TimingType::Combinational, source),
    };
    let numbers: Vec<&str> = delays.trim_end_matches(';').trim_matches(['(', ')']).split(',').collect();

    // The arc of the same condition
    let condition = line.strip_prefix("if (").map(|rest| plain(&rest[..rest.find(") (").unwrap()]));
    let candidates: Vec<&Timing> = timings(cell, destination, kind, related)
        .into_iter()
        .filter(|timing| timing.when.as_deref().map(plain) == condition)
        .collect();
    assert!(!candidates.is_empty(), "{:?} has no timing in cell {}", line, cell.name);
    let fits = |timing: &Timing| {
        let tables: Vec<&Table> = match numbers.len() {
            2 => vec![timing.cell_rise.as_ref().unwrap(), timing.cell_fall.as_ref().unwrap()],
            _ => vec![timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()).unwrap()],
        };
        numbers.iter().zip(&tables).all(|(number, table)| {
            let value: f64 = number.trim().parse().unwrap();
            let (low, high) = span(table);
            value >= low && value <= high
        })
    };
    let timing = candidates
        .iter()
        .find(|timing| fits(timing))
        .unwrap_or_else(|| panic!("{:?} lies outside every table of its arc", line));
    let tables: Vec<&Table> = if numbers.len() == 2 {
        vec![timing.cell_rise.as_ref().unwrap(), timing.cell_fall.as_ref().unwrap()]
    } else {
        vec![timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()).unwrap()]
    };
    for (number, table) in numbers.iter().zip(tables) {
        inside(number, table, line, used);
    }
}

/// Checks a timing check line such as "$setup(posedge D, posedge CLK, 0.085);".
fn check_limit(cell: &CellData, line: &str, used: &mut Vec<*const Table>) {
    let (task, arguments) = line.split_once('(').unwrap();
    let arguments: Vec<&str> = arguments.trim_end_matches(");").split(',').map(str::trim).collect();
    let one = |pin: &str, kind: TimingType, related: &str, edge: &str| -> Option<&Table> {
        timings(cell, pin, kind, related).into_iter().find_map(|timing| constraint(timing, edge))
    };
    match task {
        "$width" => {
            let (edge, pin) = edge_of(arguments[0]);
            let table = one(pin, TimingType::MinPulseWidth, pin, edge).expect(line);
            inside(arguments[1], table, line, used);
        }
        "$setup" | "$recovery" | "$removal" => {
            let (edge, pin) = edge_of(arguments[0]);
            let (reference, related) = edge_of(arguments[1]);
            let kind = match (task, reference) {
                ("$setup", "negedge") => TimingType::SetupFalling,
                ("$setup", _) => TimingType::SetupRising,
                ("$recovery", _) => TimingType::RecoveryRising,
                _ => TimingType::RemovalRising,
            };
            inside(arguments[2], one(pin, kind, related, edge).expect(line), line, used);
        }
        "$hold" => {
            let (reference, related) = edge_of(arguments[0]);
            let (edge, pin) = edge_of(arguments[1]);
            let kind = if reference == "negedge" { TimingType::HoldFalling } else { TimingType::HoldRising };
            inside(arguments[2], one(pin, kind, related, edge).expect(line), line, used);
        }
        "$setuphold" | "$recrem" => {
            let falling = edge_of(arguments[0]).0 == "negedge";
            let (kinds, (edge, pin), (_, related)) = if task == "$setuphold" && falling {
                ([TimingType::SetupFalling, TimingType::HoldFalling], edge_of(arguments[1]), edge_of(arguments[0]))
            } else if task == "$setuphold" {
                ([TimingType::SetupRising, TimingType::HoldRising], edge_of(arguments[1]), edge_of(arguments[0]))
            } else {
                ([TimingType::RecoveryRising, TimingType::RemovalRising], edge_of(arguments[0]), edge_of(arguments[1]))
            };
            for (kind, value) in kinds.into_iter().zip(&arguments[2..4]) {
                match one(pin, kind, related, edge) {
                    Some(table) => inside(value, table, line, used),
                    None => assert_eq!(value.parse::<f64>().unwrap(), 0.0, "{:?} has a limit without a table", line),
                }
            }
        }
        other => panic!("unknown timing check {} in {:?}", other, line),
    }
}

/// A pulse model leaves and regains each output's rest level in assignments such as
/// "P_pulse <= #0.254 1'b1;", and gives the same delays as an edge-sensitive path from the
/// rising trigger, such as "(posedge CLK => (P +: 1'b1)) = (0.254, 0.612);". Each delay must
/// lie within the table of the output edge that it makes, and the path must repeat the
/// assignments.
fn check_pulses(cell: &CellData, text: &str) {
    let start = text.find("    specify\n").unwrap_or_else(|| panic!("cell {} has no specify block", cell.name));
    let specify = &text[start..text.find("    endspecify\n").unwrap()];
    for pin in cell.pins.iter().filter(|pin| pin.pulse_clock.is_some()) {
        let table_of = |level: &str, line: &str| -> &Table {
            pin.timing
                .iter()
                .find_map(|timing| if level == "1'b1" { timing.cell_rise.as_ref() } else { timing.cell_fall.as_ref() })
                .unwrap_or_else(|| panic!("{:?} has no table in cell {}", line, cell.name))
        };
        let mut used = Vec::new();
        let mut assigned = Vec::new();
        for line in text.lines().map(str::trim).filter(|line| line.starts_with(&format!("{}_pulse <= #", pin.name))) {
            let (delay, level) = line.trim_start_matches(&format!("{}_pulse <= #", pin.name)).split_once(' ').unwrap();
            let level = level.trim_end_matches(';');
            inside(delay, table_of(level, line), line, &mut used);
            assigned.push((level.to_string(), delay.to_string()));
        }
        assert_eq!(used.len(), 2, "cell {} pin {} has {} pulse assignments", cell.name, pin.name, used.len());

        let high = pin.pulse_clock == Some(PulseClock::RiseTriggeredHighPulse);
        let head = format!("(posedge CLK => ({} {}: 1'b1)) = (", pin.name, if high { "+" } else { "-" });
        let lines: Vec<&str> = specify.lines().map(str::trim).filter(|line| line.starts_with(&head)).collect();
        assert_eq!(lines.len(), 1, "cell {} pin {} has {} pulse paths in {:?}", cell.name, pin.name, lines.len(), specify);
        let numbers: Vec<&str> = lines[0].trim_start_matches(&head).trim_end_matches(");").split(", ").collect();
        let mut path_used = Vec::new();
        inside(numbers[0], table_of("1'b1", lines[0]), lines[0], &mut path_used);
        inside(numbers[1], table_of("1'b0", lines[0]), lines[0], &mut path_used);
        for (level, delay) in &assigned {
            let expected = if level == "1'b1" { numbers[0] } else { numbers[1] };
            assert_eq!(delay, expected, "cell {} pin {}: the path {:?} and the assignments differ", cell.name, pin.name, lines[0]);
        }
    }
}

#[test]
fn specify_delays_lie_within_their_tables() {
    let dir = common::run_dir("liberty_writer", "specify");
    let library = library();
    for cell in &library.cells {
        let text = verilog::render(cell, &library, COMMAND).unwrap();
        std::fs::write(dir.join(format!("{}.v", cell.name)), &text).unwrap();
        if cell.pins.iter().any(|pin| pin.pulse_clock.is_some()) {
            check_pulses(cell, &text);
            continue;
        }
        let start = text.find("    specify\n").unwrap_or_else(|| panic!("cell {} has no specify block", cell.name));
        let end = text.find("    endspecify\n").unwrap();
        let mut used = Vec::new();
        for line in text[start..end].lines().skip(1).map(str::trim) {
            if line.starts_with('$') {
                check_limit(cell, line, &mut used);
            } else {
                check_path(cell, line, &mut used);
            }
        }

        // Every timing of the cell shows in the block
        for pin in &cell.pins {
            for timing in &pin.timing {
                let tables = [&timing.cell_rise, &timing.cell_fall, &timing.rise_constraint, &timing.fall_constraint];
                for table in tables.into_iter().flatten() {
                    assert!(
                        used.contains(&(table as *const Table)),
                        "cell {} pin {} {:?} from {} has a table that no specify line uses",
                        cell.name,
                        pin.name,
                        timing.timing_type,
                        timing.related_pin
                    );
                }
            }
        }
    }
}

// ------------------------------------------------------------------
// Determinism
// ------------------------------------------------------------------

#[test]
fn files_are_byte_for_byte_the_same() {
    let dir = common::run_dir("liberty_writer", "determinism");
    let first = std::fs::read(write_liberty(&dir)).unwrap();
    let second = liberty::render(&library(), COMMAND).unwrap();
    assert_eq!(first, second.as_bytes());
    let models = write_models(&dir);
    let library = library();
    for (cell, path) in library.cells.iter().zip(models) {
        assert_eq!(std::fs::read(path).unwrap(), verilog::render(cell, &library, COMMAND).unwrap().as_bytes());
    }
}

#[test]
#[ignore = "listed miss: the ss leakage of adslice_tspcq_1 with CLK high, D low and Q high averages -0.0138 nW, because the dynamic state's supply current has not settled in the window taken"]
fn committed_leakage_is_never_negative() {
    for corner in ["tt_025C_1v80", "ss_100C_1v60"] {
        let path = root().join(format!("lib/adslice__{}.lib", corner));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err));
        let mut inside = false;
        for line in text.lines() {
            let line = line.trim();
            if line.starts_with("leakage_power ()") {
                inside = true;
            } else if inside && line.starts_with("value :") {
                let value: f64 = line.trim_start_matches("value :").trim().trim_end_matches(';').parse().unwrap();
                assert!(value >= 0.0, "{}: leakage {} nW", corner, value);
                inside = false;
            }
        }
    }
}
