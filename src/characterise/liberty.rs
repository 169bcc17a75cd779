// ------------------------------------------------------------------
// liberty.rs    Liberty writer
// ------------------------------------------------------------------

use super::model::{
    CellData, Corner, InternalPower, LibraryData, PinData, PinDirection, PulseClock, Register, Sense, Storage, Table,
    Timing, TimingType,
};
use crate::{fail, Error, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// A supply pin of every cell, declared as the kit declares it.
struct Supply {
    name: &'static str,
    pg_type: &'static str,
    bias: Option<&'static str>,
    device_layer: bool,
    high: bool,
}

// Supply pins in the order written
#[rustfmt::skip]
const SUPPLIES: [Supply; 4] = [
    Supply { name: "VPWR", pg_type: "primary_power",  bias: Some("VPB"), device_layer: false, high: true  },
    Supply { name: "VGND", pg_type: "primary_ground", bias: Some("VNB"), device_layer: false, high: false },
    Supply { name: "VPB",  pg_type: "nwell",          bias: None,        device_layer: true,  high: true  },
    Supply { name: "VNB",  pg_type: "pwell",          bias: None,        device_layer: true,  high: false },
];

/// Names of the supply pins, which no signal pin may take.
pub(crate) const SUPPLY_NAMES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

// Library attributes that do not depend on the corner, as the kit has them
#[rustfmt::skip]
const HEADER: &[(&str, &str)] = &[
    ("delay_model",                   "\"table_lookup\""),
    ("time_unit",                     "\"1ns\""),
    ("voltage_unit",                  "\"1V\""),
    ("current_unit",                  "\"1mA\""),
    ("pulling_resistance_unit",       "\"1kohm\""),
    ("leakage_power_unit",            "\"1nW\""),
];

#[rustfmt::skip]
const DEFAULTS: &[(&str, &str)] = &[
    ("default_cell_leakage_power",    "0.000000"),
    ("default_fanout_load",           "1.000000"),
    ("default_inout_pin_cap",         "0.000000"),
    ("default_input_pin_cap",         "0.000000"),
    ("default_output_pin_cap",        "0.000000"),
    ("default_max_transition",        "1.500000"),
];

#[rustfmt::skip]
const THRESHOLDS: &[(&str, &str)] = &[
    ("input_threshold_pct_rise",      "50.00000"),
    ("input_threshold_pct_fall",      "50.00000"),
    ("output_threshold_pct_rise",     "50.00000"),
    ("output_threshold_pct_fall",     "50.00000"),
    ("slew_lower_threshold_pct_rise", "20.00000"),
    ("slew_lower_threshold_pct_fall", "20.00000"),
    ("slew_upper_threshold_pct_rise", "80.00000"),
    ("slew_upper_threshold_pct_fall", "80.00000"),
    ("slew_derate_from_library",      "1.000000"),
];

// ------------------------------------------------------------------
// Numbers
// ------------------------------------------------------------------

/// A finite value with seven significant digits in plain decimal notation, never -0.
/// Rust rounds the exact binary value, so the text is the same on every machine.
pub(crate) fn number(value: f64) -> String {
    if value == 0.0 {
        return "0.000000".to_string();
    }
    let scientific = format!("{:.6e}", value);
    let exponent: i32 = scientific.rsplit('e').next().and_then(|text| text.parse().ok()).unwrap_or(0);
    let decimals = (6 - exponent).max(0) as usize;
    format!("{:.*}", decimals, value)
}

fn finite(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() {
        fail!("{}: value {} is not a finite number", what, value);
    }
    Ok(())
}

/// Smallest and largest value of a table.
pub(crate) fn range(table: &Table) -> (f64, f64) {
    let all = table.values.iter().flatten();
    let low = all.clone().fold(f64::INFINITY, |low, &value| low.min(value));
    let high = all.fold(f64::NEG_INFINITY, |high, &value| high.max(value));
    (low, high)
}

/// The entry at the middle of the grid, values[3][3] of a 7x7 table.
pub(crate) fn middle(table: &Table) -> f64 {
    let flat = flat_values(table);
    if table.index_2.is_empty() {
        return flat[(flat.len() - 1) / 2];
    }
    let row = (table.index_1.len() - 1) / 2;
    let column = (table.index_2.len() - 1) / 2;
    flat[row * table.index_2.len() + column]
}

/// Values in row order. A table without index_2 may hold its values as one row or as
/// one value per row, and both read the same.
fn flat_values(table: &Table) -> Vec<f64> {
    table.values.iter().flatten().copied().collect()
}

// ------------------------------------------------------------------
// Boolean functions
// ------------------------------------------------------------------

/// A Liberty boolean expression. XOR binds tighter than AND and AND tighter than OR,
/// as OpenSTA reads them, and a space between two operands is an AND.
#[derive(Clone, Debug, PartialEq)]
pub(crate) enum Expression {
    Constant(bool),
    Name(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    pub(crate) fn names(&self, into: &mut BTreeSet<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Name(name) => {
                into.insert(name.clone());
            }
            Expression::Not(inner) => inner.names(into),
            Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
                a.names(into);
                b.names(into);
            }
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> std::result::Result<Vec<Token>, String> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            continue;
        }
        if c.is_ascii_alphabetic() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if !(c.is_ascii_alphanumeric() || c == '_') {
                    break;
                }
                name.push(c);
                chars.next();
            }
            out.push(Token::Name(name));
            continue;
        }
        chars.next();
        out.push(match c {
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            other => return Err(format!("character '{}' is not part of a Liberty function", other)),
        });
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> std::result::Result<Expression, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> std::result::Result<Expression, String> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.at += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => break,
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> std::result::Result<Expression, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> std::result::Result<Expression, String> {
        let mut operand = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expression::Not(Box::new(self.unary()?))
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                Expression::Name(name)
            }
            Some(Token::Constant(value)) => {
                self.at += 1;
                Expression::Constant(value)
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("a parenthesis is not closed".to_string());
                }
                self.at += 1;
                inner
            }
            Some(other) => return Err(format!("{:?} stands where an operand belongs", other)),
            None => return Err("the expression ends where an operand belongs".to_string()),
        };
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }
}

/// Parses a Liberty function or when expression.
pub(crate) fn parse_function(text: &str) -> std::result::Result<Expression, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let expression = parser.or()?;
    if let Some(token) = parser.peek() {
        return Err(format!("{:?} follows a complete expression", token));
    }
    Ok(expression)
}

/// Parses an expression of a cell and checks that it names only the given signals.
pub(crate) fn expression_of(text: &str, known: &BTreeSet<String>, what: &str) -> Result<Expression> {
    if text.contains('"') {
        fail!("{}: \"{}\" holds a double quote", what, text);
    }
    let expression =
        parse_function(text).map_err(|message| Error(format!("{}: \"{}\" cannot be read, {}", what, text, message)))?;
    let mut names = BTreeSet::new();
    expression.names(&mut names);
    for name in names {
        if !known.contains(&name) {
            fail!("{}: \"{}\" names {}, which is no pin of the cell", what, text, name);
        }
    }
    Ok(expression)
}

// ------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------

pub(crate) fn is_identifier(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn check_index(index: &[f64], what: &str) -> Result<()> {
    for (i, &value) in index.iter().enumerate() {
        finite(value, &format!("{} entry {}", what, i))?;
    }
    for (i, pair) in index.windows(2).enumerate() {
        if pair[1] <= pair[0] {
            fail!("{}: entry {} ({}) does not increase on entry {} ({})", what, i + 1, pair[1], i, pair[0]);
        }
    }
    Ok(())
}

fn check_table(table: &Table, what: &str) -> Result<()> {
    if table.index_1.is_empty() {
        fail!("{}: index_1 is empty", what);
    }
    check_index(&table.index_1, &format!("{} index_1", what))?;
    check_index(&table.index_2, &format!("{} index_2", what))?;

    // Shape
    let rows = table.index_1.len();
    let columns = table.index_2.len();
    let shape: Vec<usize> = table.values.iter().map(Vec::len).collect();
    let fits = if columns == 0 { shape == vec![rows] || shape == vec![1; rows] } else { shape == vec![columns; rows] };
    if !fits {
        let wanted =
            if columns == 0 { format!("{} values", rows) } else { format!("{} rows of {} values", rows, columns) };
        fail!("{}: values have rows of {:?} entries, and the indexes want {}", what, shape, wanted);
    }

    for (i, row) in table.values.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            finite(value, &format!("{} value [{}][{}]", what, i, j))?;
        }
    }
    Ok(())
}

pub(crate) fn timing_type_name(kind: TimingType) -> &'static str {
    match kind {
        TimingType::Combinational => "combinational",
        TimingType::RisingEdge => "rising_edge",
        TimingType::FallingEdge => "falling_edge",
        TimingType::SetupRising => "setup_rising",
        TimingType::HoldRising => "hold_rising",
        TimingType::SetupFalling => "setup_falling",
        TimingType::HoldFalling => "hold_falling",
        TimingType::RecoveryRising => "recovery_rising",
        TimingType::RemovalRising => "removal_rising",
        TimingType::MinPulseWidth => "min_pulse_width",
    }
}

pub(crate) fn is_delay(kind: TimingType) -> bool {
    matches!(kind, TimingType::Combinational | TimingType::RisingEdge | TimingType::FallingEdge)
}

pub(crate) fn pulse_clock_name(kind: PulseClock) -> &'static str {
    match kind {
        PulseClock::RiseTriggeredHighPulse => "rise_triggered_high_pulse",
        PulseClock::RiseTriggeredLowPulse => "rise_triggered_low_pulse",
    }
}

/// The Liberty group of a register's storage.
pub(crate) fn storage_group(storage: Storage) -> &'static str {
    match storage {
        Storage::Flop => "ff",
        Storage::Latch => "latch",
    }
}

pub(crate) fn sense_name(sense: Sense) -> &'static str {
    match sense {
        Sense::PositiveUnate => "positive_unate",
        Sense::NegativeUnate => "negative_unate",
        Sense::NonUnate => "non_unate",
    }
}

/// Names that the expressions of a cell may use, its pins and its register's states.
pub(crate) fn signals(cell: &CellData) -> BTreeSet<String> {
    let mut known: BTreeSet<String> = cell.pins.iter().map(|pin| pin.name.clone()).collect();
    if let Some(register) = &cell.register {
        known.insert(register.state.clone());
        known.insert(register.state_inverted.clone());
    }
    known
}

fn check_timing(cell: &CellData, pin: &PinData, timing: &Timing, n: usize, known: &BTreeSet<String>) -> Result<()> {
    let what = format!(
        "cell {} pin {} timing {} ({} from {})",
        cell.name,
        pin.name,
        n,
        timing_type_name(timing.timing_type),
        timing.related_pin
    );

    // Related pin
    match cell.pins.iter().find(|other| other.name == timing.related_pin) {
        Some(related) if related.direction == PinDirection::Input => {}
        Some(_) => fail!("{}: related pin {} is not an input", what, timing.related_pin),
        None => fail!("{}: related pin {} is no pin of the cell", what, timing.related_pin),
    }
    if let Some(when) = &timing.when {
        expression_of(when, known, &format!("{} when", what))?;
    }

    // Tables for the type
    let delay = [&timing.cell_rise, &timing.rise_transition, &timing.cell_fall, &timing.fall_transition];
    let constraint = [&timing.rise_constraint, &timing.fall_constraint];
    if is_delay(timing.timing_type) {
        if pin.direction != PinDirection::Output {
            fail!("{}: a delay arc belongs to an output pin", what);
        }
        if constraint.iter().any(|table| table.is_some()) {
            fail!("{}: a delay arc carries constraint tables", what);
        }
        if timing.cell_rise.is_some() != timing.rise_transition.is_some() {
            fail!("{}: cell_rise and rise_transition come only together", what);
        }
        if timing.cell_fall.is_some() != timing.fall_transition.is_some() {
            fail!("{}: cell_fall and fall_transition come only together", what);
        }
        if timing.cell_rise.is_none() && timing.cell_fall.is_none() {
            fail!("{}: has no delay tables", what);
        }
    } else {
        if pin.direction != PinDirection::Input {
            fail!("{}: a constraint belongs to an input pin", what);
        }
        if delay.iter().any(|table| table.is_some()) {
            fail!("{}: a constraint carries delay tables", what);
        }
        if constraint.iter().all(|table| table.is_none()) {
            fail!("{}: has no constraint tables", what);
        }
    }

    // Tables themselves
    let named = [
        ("cell_rise", &timing.cell_rise),
        ("rise_transition", &timing.rise_transition),
        ("cell_fall", &timing.cell_fall),
        ("fall_transition", &timing.fall_transition),
        ("rise_constraint", &timing.rise_constraint),
        ("fall_constraint", &timing.fall_constraint),
    ];
    for (name, table) in named {
        if let Some(table) = table {
            check_table(table, &format!("{} {}", what, name))?;
            if timing.timing_type == TimingType::MinPulseWidth && !table.index_2.is_empty() {
                fail!("{} {}: a pulse width table has index_1 only", what, name);
            }
        }
    }
    Ok(())
}

fn check_power(cell: &CellData, pin: &PinData, power: &InternalPower, n: usize) -> Result<()> {
    let what = format!("cell {} pin {} internal_power {}", cell.name, pin.name, n);
    if let Some(related) = &power.related_pin {
        if !cell.pins.iter().any(|other| &other.name == related) {
            fail!("{}: related pin {} is no pin of the cell", what, related);
        }
    }
    check_table(&power.rise_power, &format!("{} rise_power", what))?;
    check_table(&power.fall_power, &format!("{} fall_power", what))
}

fn check_register(cell: &CellData, register: &Register, known: &BTreeSet<String>) -> Result<()> {
    let what = format!("cell {} {}", cell.name, storage_group(register.storage));
    for state in [&register.state, &register.state_inverted] {
        if !is_identifier(state) {
            fail!("{}: state name \"{}\" is not an identifier", what, state);
        }
        if cell.pins.iter().any(|pin| &pin.name == state) {
            fail!("{}: state {} has the name of a pin", what, state);
        }
    }
    if register.state == register.state_inverted {
        fail!("{}: both states are named {}", what, register.state);
    }
    let (clock, data) = register_attributes(register.storage);
    expression_of(&register.clocked_on, known, &format!("{} {}", what, clock))?;
    expression_of(&register.next_state, known, &format!("{} {}", what, data))?;
    if let Some(clear) = &register.clear {
        expression_of(clear, known, &format!("{} clear", what))?;
    }
    Ok(())
}

/// Names of the clock and data statements of a register group.
pub(crate) fn register_attributes(storage: Storage) -> (&'static str, &'static str) {
    match storage {
        Storage::Flop => ("clocked_on", "next_state"),
        Storage::Latch => ("enable", "data_in"),
    }
}

/// Checks everything of a cell that the Liberty and Verilog writers rely on.
pub(crate) fn check_cell(cell: &CellData) -> Result<()> {
    if !is_identifier(&cell.name) {
        fail!("cell \"{}\": the name is not an identifier", cell.name);
    }
    finite(cell.area, &format!("cell {} area", cell.name))?;
    if cell.pins.is_empty() {
        fail!("cell {}: has no pins", cell.name);
    }
    if cell.leakage.is_empty() {
        fail!("cell {}: has no leakage state", cell.name);
    }

    // Pin names
    let mut seen = BTreeSet::new();
    for pin in &cell.pins {
        if !is_identifier(&pin.name) {
            fail!("cell {}: pin name \"{}\" is not an identifier", cell.name, pin.name);
        }
        if SUPPLY_NAMES.contains(&pin.name.as_str()) {
            fail!("cell {} pin {}: the name belongs to a supply pin", cell.name, pin.name);
        }
        if !seen.insert(pin.name.as_str()) {
            fail!("cell {} pin {}: appears twice", cell.name, pin.name);
        }
    }
    let known = signals(cell);

    // Leakage and register
    for (n, state) in cell.leakage.iter().enumerate() {
        let what = format!("cell {} leakage state {}", cell.name, n);
        finite(state.value, &what)?;
        expression_of(&state.when, &known, &format!("{} when", what))?;
    }
    if let Some(register) = &cell.register {
        check_register(cell, register, &known)?;
    }

    // Pins
    for pin in &cell.pins {
        let what = format!("cell {} pin {}", cell.name, pin.name);
        let numbers = [
            ("capacitance", pin.capacitance),
            ("rise_capacitance", pin.rise_capacitance),
            ("fall_capacitance", pin.fall_capacitance),
            ("max_capacitance", pin.max_capacitance),
        ];
        for (name, value) in numbers {
            if let Some(value) = value {
                finite(value, &format!("{} {}", what, name))?;
            }
        }
        match pin.direction {
            PinDirection::Input => {
                if pin.capacitance.is_none() {
                    fail!("{}: an input has no capacitance", what);
                }
                if pin.function.is_some() {
                    fail!("{}: an input has a function", what);
                }
                if pin.pulse_clock.is_some() {
                    fail!("{}: an input has a pulse_clock", what);
                }
            }
            PinDirection::Output => match (&pin.function, pin.pulse_clock) {
                (Some(function), None) => {
                    expression_of(function, &known, &format!("{} function", what))?;
                }
                (Some(_), Some(_)) => fail!("{}: a pulse_clock output has no function", what),
                (None, Some(_)) => {
                    if cell.register.is_some() {
                        fail!("{}: a pulse_clock output belongs to a cell without a register", what);
                    }
                }
                (None, None) => fail!("{}: an output has no function", what),
            },
        }
        for (n, timing) in pin.timing.iter().enumerate() {
            check_timing(cell, pin, timing, n, &known)?;
        }
        for (n, power) in pin.power.iter().enumerate() {
            check_power(cell, pin, power, n)?;
        }
    }
    Ok(())
}

fn check_corner(corner: &Corner) -> Result<()> {
    if !is_identifier(&corner.name) {
        fail!("corner \"{}\": the name is not an identifier", corner.name);
    }
    finite(corner.vdd, &format!("corner {} vdd", corner.name))?;
    finite(corner.temp, &format!("corner {} temperature", corner.name))
}

pub(crate) fn check_command(command: &str) -> Result<()> {
    if command.trim().is_empty() || command.contains(['\n', '\r']) || command.contains("*/") {
        fail!("command \"{}\" cannot stand in a one-line header comment", command.escape_debug());
    }
    Ok(())
}

// ------------------------------------------------------------------
// Templates
// ------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Delay,
    Constraint,
    Width,
    Power,
}

impl Kind {
    fn prefix(self) -> &'static str {
        match self {
            Kind::Delay => "delay_template",
            Kind::Constraint => "constraint_template",
            Kind::Width => "width_template",
            Kind::Power => "power_template",
        }
    }

    fn group(self) -> &'static str {
        match self {
            Kind::Power => "power_lut_template",
            _ => "lu_table_template",
        }
    }

    /// Template variables, following the model's index order. A constraint table's
    /// index_1 is the constrained pin's transition, the reverse of the kit's templates.
    fn variables(self) -> [&'static str; 2] {
        match self {
            Kind::Delay => ["input_net_transition", "total_output_net_capacitance"],
            Kind::Constraint => ["constrained_pin_transition", "related_pin_transition"],
            Kind::Width => ["related_pin_transition", ""],
            Kind::Power => ["input_transition_time", "total_output_net_capacitance"],
        }
    }
}

fn template_name(kind: Kind, table: &Table) -> String {
    match table.index_2.len() {
        0 => format!("{}_{}", kind.prefix(), table.index_1.len()),
        columns => format!("{}_{}x{}", kind.prefix(), table.index_1.len(), columns),
    }
}

fn constraint_kind(timing: &Timing) -> Kind {
    if timing.timing_type == TimingType::MinPulseWidth {
        Kind::Width
    } else {
        Kind::Constraint
    }
}

/// Every table shape of the library by template name.
fn templates(library: &LibraryData) -> BTreeMap<String, (Kind, usize, usize)> {
    let mut found = BTreeMap::new();
    let mut add = |kind: Kind, table: &Table| {
        found.insert(template_name(kind, table), (kind, table.index_1.len(), table.index_2.len()));
    };
    for pin in library.cells.iter().flat_map(|cell| &cell.pins) {
        for timing in &pin.timing {
            for table in [&timing.cell_rise, &timing.rise_transition, &timing.cell_fall, &timing.fall_transition]
                .into_iter()
                .flatten()
            {
                add(Kind::Delay, table);
            }
            for table in [&timing.rise_constraint, &timing.fall_constraint].into_iter().flatten() {
                add(constraint_kind(timing), table);
            }
        }
        for power in &pin.power {
            add(Kind::Power, &power.rise_power);
            add(Kind::Power, &power.fall_power);
        }
    }
    found
}

// ------------------------------------------------------------------
// Text
// ------------------------------------------------------------------

struct Text {
    text: String,
    depth: usize,
}

impl Text {
    fn line(&mut self, line: &str) {
        if line.is_empty() {
            self.text.push('\n');
            return;
        }
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{} : {};", name, value));
    }

    fn quoted(&mut self, name: &str, value: &str) {
        self.line(&format!("{} : \"{}\";", name, value));
    }

    fn open(&mut self, group: &str, name: &str) {
        if name.is_empty() {
            self.line(&format!("{} () {{", group));
        } else {
            self.line(&format!("{} (\"{}\") {{", group, name));
        }
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|&value| number(value)).collect::<Vec<_>>().join(", ")
}

/// A table group with its own indexes and values right-aligned in columns.
fn table(out: &mut Text, group: &str, kind: Kind, table: &Table) {
    out.open(group, &template_name(kind, table));
    out.line(&format!("index_1(\"{}\");", list(&table.index_1)));
    if !table.index_2.is_empty() {
        out.line(&format!("index_2(\"{}\");", list(&table.index_2)));
    }

    // Rows
    let rows: Vec<Vec<String>> = if table.index_2.is_empty() {
        vec![flat_values(table).into_iter().map(number).collect()]
    } else {
        table.values.iter().map(|row| row.iter().map(|&value| number(value)).collect()).collect()
    };
    let width = rows.iter().flatten().map(String::len).max().unwrap_or(0);
    let padded: Vec<String> = rows
        .iter()
        .map(|row| format!("\"{}\"", row.iter().map(|text| format!("{:>width$}", text)).collect::<Vec<_>>().join(", ")))
        .collect();
    let last = padded.len() - 1;
    for (i, row) in padded.iter().enumerate() {
        let lead = if i == 0 { "values(" } else { "       " };
        let tail = if i == last { ");" } else { ", \\" };
        out.line(&format!("{}{}{}", lead, row, tail));
    }
    out.close();
}

fn timing_group(out: &mut Text, timing: &Timing) {
    out.open("timing", "");
    out.quoted("related_pin", &timing.related_pin);
    if let Some(sense) = timing.sense {
        out.quoted("timing_sense", sense_name(sense));
    }
    out.quoted("timing_type", timing_type_name(timing.timing_type));
    if let Some(when) = &timing.when {
        out.quoted("when", when);
    }
    let delays = [
        ("cell_rise", &timing.cell_rise),
        ("rise_transition", &timing.rise_transition),
        ("cell_fall", &timing.cell_fall),
        ("fall_transition", &timing.fall_transition),
    ];
    for (name, values) in delays {
        if let Some(values) = values {
            table(out, name, Kind::Delay, values);
        }
    }
    let constraints = [("rise_constraint", &timing.rise_constraint), ("fall_constraint", &timing.fall_constraint)];
    for (name, values) in constraints {
        if let Some(values) = values {
            table(out, name, constraint_kind(timing), values);
        }
    }
    out.close();
}

fn power_group(out: &mut Text, power: &InternalPower) {
    out.open("internal_power", "");
    if let Some(related) = &power.related_pin {
        out.quoted("related_pin", related);
    }
    table(out, "rise_power", Kind::Power, &power.rise_power);
    table(out, "fall_power", Kind::Power, &power.fall_power);
    out.close();
}

fn pin_group(out: &mut Text, pin: &PinData) {
    out.open("pin", &pin.name);
    match pin.direction {
        PinDirection::Input => {
            out.quoted("direction", "input");
            let capacitances = [
                ("capacitance", pin.capacitance),
                ("rise_capacitance", pin.rise_capacitance),
                ("fall_capacitance", pin.fall_capacitance),
            ];
            for (name, value) in capacitances {
                if let Some(value) = value {
                    out.attribute(name, &number(value));
                }
            }
            out.quoted("related_power_pin", "VPWR");
            out.quoted("related_ground_pin", "VGND");
            if pin.clock {
                out.quoted("clock", "true");
            }
        }
        PinDirection::Output => {
            out.quoted("direction", "output");
            if let Some(function) = &pin.function {
                out.quoted("function", function);
            }
            if let Some(kind) = pin.pulse_clock {
                out.quoted("pulse_clock", pulse_clock_name(kind));
            }
            if let Some(value) = pin.max_capacitance {
                out.attribute("max_capacitance", &number(value));
            }
            out.quoted("related_power_pin", "VPWR");
            out.quoted("related_ground_pin", "VGND");
        }
    }
    for timing in &pin.timing {
        timing_group(out, timing);
    }
    for power in &pin.power {
        power_group(out, power);
    }
    out.close();
}

fn cell_group(out: &mut Text, cell: &CellData) {
    out.open("cell", &cell_name(cell));
    out.attribute("area", &number(cell.area));
    let mean = cell.leakage.iter().map(|state| state.value).sum::<f64>() / cell.leakage.len() as f64;
    out.attribute("cell_leakage_power", &number(mean));

    // Leakage states
    for state in &cell.leakage {
        out.open("leakage_power", "");
        out.attribute("value", &number(state.value));
        out.quoted("when", &state.when);
        out.close();
    }

    // Register
    if let Some(register) = &cell.register {
        let group = storage_group(register.storage);
        let (clock, data) = register_attributes(register.storage);
        out.line(&format!("{} (\"{}\", \"{}\") {{", group, register.state, register.state_inverted));
        out.depth += 1;
        out.quoted(clock, &register.clocked_on);
        out.quoted(data, &register.next_state);
        if let Some(clear) = &register.clear {
            out.quoted("clear", clear);
        }
        out.close();
    }

    // Supply pins
    for supply in &SUPPLIES {
        out.open("pg_pin", supply.name);
        out.quoted("pg_type", supply.pg_type);
        out.quoted("voltage_name", supply.name);
        if let Some(bias) = supply.bias {
            out.quoted("related_bias_pin", bias);
        }
        if supply.device_layer {
            out.quoted("physical_connection", "device_layer");
        }
        out.close();
    }

    // Signal pins
    for pin in &cell.pins {
        pin_group(out, pin);
    }
    out.close();
}

/// The name of a cell in the Liberty file and its Verilog module, with the library's
/// prefix added when the model's name lacks it.
pub fn cell_name(cell: &CellData) -> String {
    if cell.name.starts_with("adslice_") {
        cell.name.clone()
    } else {
        format!("adslice_{}", cell.name)
    }
}

/// The library name of a corner, such as adslice__tt_025C_1v80.
pub fn library_name(corner: &Corner) -> String {
    format!("adslice__{}", corner.name)
}

/// The Liberty text of one corner's library.
pub fn render(library: &LibraryData, command: &str) -> Result<String> {
    // Checks
    check_command(command)?;
    check_corner(&library.corner)?;
    if library.cells.is_empty() {
        fail!("library {}: has no cells", library_name(&library.corner));
    }
    let mut names = BTreeSet::new();
    for cell in &library.cells {
        check_cell(cell)?;
        if !names.insert(cell_name(cell)) {
            fail!("library {}: cell {} appears twice", library_name(&library.corner), cell.name);
        }
    }

    // Header comment
    let corner = &library.corner;
    let name = library_name(corner);
    let rule = "-".repeat(66);
    let mut out = Text { text: String::new(), depth: 0 };
    out.line(&format!("/* {}", rule));
    out.line(&format!("   {}.lib    Timing and power at {}", name, corner.name));
    out.line(&format!("   {}", rule));
    out.line(&format!("   This file is generated by {} and is not to be edited.", command.trim()));
    out.line("*/");
    out.line("");

    // Units and defaults
    out.open("library", &name);
    out.line("technology (\"cmos\");");
    for (attribute, value) in HEADER {
        out.attribute(attribute, value);
    }
    out.line("capacitive_load_unit (1, \"pf\");");
    for (attribute, value) in DEFAULTS {
        out.attribute(attribute, value);
    }
    out.line("");

    // Operating conditions
    out.attribute("nom_process", &number(1.0));
    out.attribute("nom_temperature", &number(corner.temp));
    out.attribute("nom_voltage", &number(corner.vdd));
    out.open("operating_conditions", &corner.name);
    out.attribute("process", &number(1.0));
    out.attribute("temperature", &number(corner.temp));
    out.attribute("voltage", &number(corner.vdd));
    out.quoted("tree_type", "balanced_tree");
    out.close();
    out.quoted("default_operating_conditions", &corner.name);
    out.line("");

    // Thresholds
    for (attribute, value) in THRESHOLDS {
        out.attribute(attribute, value);
    }
    out.line("");

    // Supplies
    for supply in &SUPPLIES {
        let volts = if supply.high { corner.vdd } else { 0.0 };
        out.line(&format!("voltage_map (\"{}\", {});", supply.name, number(volts)));
    }
    out.line("");

    // Templates, whose index values are placeholders as in the kit since every table
    // gives its own
    for (template, (kind, rows, columns)) in templates(library) {
        out.open(kind.group(), &template);
        let [first, second] = kind.variables();
        out.quoted("variable_1", first);
        if columns > 0 {
            out.quoted("variable_2", second);
        }
        let steps = |count: usize| (1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        out.line(&format!("index_1(\"{}\");", steps(rows)));
        if columns > 0 {
            out.line(&format!("index_2(\"{}\");", steps(columns)));
        }
        out.close();
    }

    // Cells
    for cell in &library.cells {
        out.line("");
        cell_group(&mut out, cell);
    }
    out.close();
    Ok(out.text)
}

/// Writes one corner's library as a Liberty file.
pub fn write(library: &LibraryData, command: &str, path: &Path) -> Result<()> {
    let text = render(library, command)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text).map_err(|err| Error(format!("{}: {}", path.display(), err)))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::characterise::model::{Leakage, PulseClock, Storage};

    /// A table whose values rise along both indexes.
    pub(crate) fn ramp(index_1: &[f64], index_2: &[f64], base: f64) -> Table {
        let values = index_1
            .iter()
            .enumerate()
            .map(|(i, _)| (0..index_2.len()).map(|j| base + 0.01 * i as f64 + 0.02 * j as f64).collect())
            .collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    pub(crate) const SLEWS: [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
    pub(crate) const LOADS: [f64; 7] = [0.0005, 0.0013, 0.0035, 0.0094, 0.0248, 0.0659, 0.1749];

    pub(crate) fn input(name: &str) -> PinData {
        PinData {
            name: name.to_string(),
            direction: PinDirection::Input,
            clock: false,
            capacitance: Some(0.0021),
            rise_capacitance: Some(0.0022),
            fall_capacitance: Some(0.002),
            function: None,
            max_capacitance: None,
            pulse_clock: None,
            timing: Vec::new(),
            power: Vec::new(),
        }
    }

    pub(crate) fn delay(related: &str, kind: TimingType, sense: Sense) -> Timing {
        Timing {
            related_pin: related.to_string(),
            timing_type: kind,
            sense: Some(sense),
            when: None,
            cell_rise: Some(ramp(&SLEWS, &LOADS, 0.1)),
            cell_fall: Some(ramp(&SLEWS, &LOADS, 0.12)),
            rise_transition: Some(ramp(&SLEWS, &LOADS, 0.03)),
            fall_transition: Some(ramp(&SLEWS, &LOADS, 0.025)),
            rise_constraint: None,
            fall_constraint: None,
        }
    }

    pub(crate) fn constraint(related: &str, kind: TimingType, base: f64) -> Timing {
        let slews = [0.01, 0.5, 1.5];
        Timing {
            related_pin: related.to_string(),
            timing_type: kind,
            sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: Some(ramp(&slews, &slews, base)),
            fall_constraint: Some(ramp(&slews, &slews, base + 0.01)),
        }
    }

    pub(crate) fn output(name: &str, function: &str, related: &str, timing: Vec<Timing>) -> PinData {
        PinData {
            name: name.to_string(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some(function.to_string()),
            max_capacitance: Some(0.1749),
            pulse_clock: None,
            timing,
            power: vec![InternalPower {
                related_pin: Some(related.to_string()),
                rise_power: ramp(&SLEWS, &LOADS, 0.004),
                fall_power: ramp(&SLEWS, &LOADS, 0.005),
            }],
        }
    }

    pub(crate) fn nand() -> CellData {
        let mut a = input("A");
        a.power.push(InternalPower {
            related_pin: None,
            rise_power: Table { index_1: SLEWS.to_vec(), index_2: Vec::new(), values: vec![vec![0.001; 7]] },
            fall_power: Table { index_1: SLEWS.to_vec(), index_2: Vec::new(), values: vec![vec![0.002]; 7] },
        });
        CellData {
            name: "adslice_test_nand2".to_string(),
            area: 3.7536,
            pins: vec![
                a,
                input("B"),
                output(
                    "Y",
                    "!(A&B)",
                    "A",
                    vec![
                        delay("A", TimingType::Combinational, Sense::NegativeUnate),
                        delay("B", TimingType::Combinational, Sense::NegativeUnate),
                    ],
                ),
            ],
            leakage: vec![
                Leakage { when: "!A&!B".to_string(), value: 0.002 },
                Leakage { when: "A&B".to_string(), value: 0.004 },
            ],
            register: None,
        }
    }

    pub(crate) fn flop() -> CellData {
        let mut clock = input("CLK");
        clock.clock = true;
        let mut data = input("D");
        data.timing =
            vec![constraint("CLK", TimingType::SetupRising, 0.05), constraint("CLK", TimingType::HoldRising, -0.05)];
        let q = output("Q", "IQ", "CLK", vec![delay("CLK", TimingType::RisingEdge, Sense::NonUnate)]);
        CellData {
            name: "adslice_test_dff".to_string(),
            area: 20.0192,
            pins: vec![clock, data, q],
            leakage: vec![Leakage { when: "CLK&D".to_string(), value: 0.01 }],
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

    pub(crate) fn library(cells: Vec<CellData>) -> LibraryData {
        LibraryData {
            corner: Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 },
            cells,
        }
    }

    fn error(library: &LibraryData) -> String {
        match render(library, "adslice characterise") {
            Ok(_) => panic!("render accepted a faulty library"),
            Err(err) => err.0,
        }
    }

    #[test]
    fn numbers_have_seven_significant_digits() {
        #[rustfmt::skip]
        let cases = [
            (0.0,          "0.000000"),
            (-0.0,         "0.000000"),
            (1.8,          "1.800000"),
            (25.0,         "25.00000"),
            (-40.0,        "-40.00000"),
            (0.001788,     "0.001788000"),
            (0.32522924,   "0.3252292"),
            (-0.0047057,   "-0.004705700"),
            (9.9999996,    "10.00000"),
            (1234567.8,    "1234568"),
            (12345678.0,   "12345678"),
        ];
        for (value, text) in cases {
            assert_eq!(number(value), text, "value {}", value);
        }
    }

    #[test]
    fn numbers_are_exact_to_a_ten_thousandth() {
        for value in [0.000123456789, 0.5000049, 2.4681357, 1.0e-9, 98765.4321, -0.0723] {
            let written: f64 = number(value).parse().unwrap();
            assert!(((written - value) / value).abs() < 1e-4, "{} became {}", value, written);
        }
    }

    #[test]
    fn header_and_corner() {
        let text = render(&library(vec![nand()]), "adslice characterise").unwrap();
        assert!(text.starts_with("/* ---"));
        assert!(text.contains("This file is generated by adslice characterise and is not to be edited."));
        for line in [
            "library (\"adslice__tt_025C_1v80\") {",
            "    delay_model : \"table_lookup\";",
            "    capacitive_load_unit (1, \"pf\");",
            "    nom_voltage : 1.800000;",
            "    nom_temperature : 25.00000;",
            "    operating_conditions (\"tt_025C_1v80\") {",
            "    default_operating_conditions : \"tt_025C_1v80\";",
            "    slew_upper_threshold_pct_fall : 80.00000;",
            "    default_max_transition : 1.500000;",
            "    voltage_map (\"VPB\", 1.800000);",
            "    voltage_map (\"VNB\", 0.000000);",
        ] {
            assert!(text.lines().any(|l| l == line), "missing line {:?}", line);
        }
    }

    #[test]
    fn templates_follow_the_shapes() {
        let text = render(&library(vec![nand(), flop()]), "adslice characterise").unwrap();
        for template in [
            "lu_table_template (\"delay_template_7x7\") {",
            "lu_table_template (\"constraint_template_3x3\") {",
            "power_lut_template (\"power_template_7x7\") {",
            "power_lut_template (\"power_template_7\") {",
        ] {
            assert_eq!(text.matches(template).count(), 1, "{}", template);
        }
        assert!(text.contains(
            "variable_1 : \"constrained_pin_transition\";\n        variable_2 : \"related_pin_transition\";"
        ));
        assert!(text.contains("index_1(\"1, 2, 3, 4, 5, 6, 7\");"));
        assert!(text.contains("cell_rise (\"delay_template_7x7\") {"));
        assert!(text.contains("rise_constraint (\"constraint_template_3x3\") {"));
    }

    #[test]
    fn cell_layout() {
        let text = render(&library(vec![flop()]), "adslice characterise").unwrap();
        let cell = &text[text.find("cell (\"adslice_test_dff\")").unwrap()..];
        let order = [
            "area : 20.01920;",
            "cell_leakage_power : 0.01000000;",
            "leakage_power () {",
            "ff (\"IQ\", \"IQN\") {",
            "pg_pin (\"VPWR\")",
            "pg_pin (\"VGND\")",
            "pg_pin (\"VPB\")",
            "pg_pin (\"VNB\")",
            "pin (\"CLK\")",
            "pin (\"D\")",
            "pin (\"Q\")",
        ];
        let mut from = 0;
        for item in order {
            let at = cell[from..].find(item).unwrap_or_else(|| panic!("{} missing or out of order", item));
            from += at;
        }
        assert!(cell.contains("clocked_on : \"CLK\";"));
        assert!(cell.contains("pg_type : \"nwell\";\n            voltage_name : \"VPB\";\n            physical_connection : \"device_layer\";"));
        assert!(cell.contains("clock : \"true\";"));
        assert!(cell.contains("timing_type : \"setup_rising\";"));
        assert!(cell.contains("function : \"IQ\";"));
    }

    #[test]
    fn cells_take_the_library_prefix() {
        let mut cell = nand();
        cell.name = "nand2_1".to_string();
        let text = render(&library(vec![cell]), "adslice characterise").unwrap();
        assert!(text.contains("    cell (\"adslice_nand2_1\") {"));
    }

    #[test]
    fn leakage_is_the_mean_of_the_states() {
        let text = render(&library(vec![nand()]), "adslice characterise").unwrap();
        assert!(text.contains("cell_leakage_power : 0.003000000;"));
        assert!(text.contains("value : 0.002000000;\n            when : \"!A&!B\";"));
    }

    #[test]
    fn values_align_in_columns() {
        let mut cell = nand();
        cell.pins[2].timing[0].cell_rise.as_mut().unwrap().values[6][6] = 0.001;
        let text = render(&library(vec![cell]), "adslice characterise").unwrap();
        let rows: Vec<&str> = text
            .lines()
            .skip_while(|line| !line.contains("cell_rise ("))
            .skip_while(|line| !line.trim_start().starts_with("values("))
            .take(7)
            .collect();
        let commas: Vec<Vec<usize>> =
            rows.iter().map(|row| row.match_indices(',').map(|(at, _)| at).take(6).collect()).collect();
        assert!(commas.windows(2).all(|pair| pair[0] == pair[1]), "{:#?}", rows);
        assert!(rows[0].trim_start().starts_with("values(\"  0.1000000,"), "{}", rows[0]);
        assert!(rows[6].ends_with(", 0.001000000\");"), "{}", rows[6]);
    }

    #[test]
    fn one_dimensional_tables_take_either_layout() {
        let text = render(&library(vec![nand()]), "adslice characterise").unwrap();
        assert!(text.contains(
            "values(\"0.001000000, 0.001000000, 0.001000000, 0.001000000, 0.001000000, 0.001000000, 0.001000000\");"
        ));
        assert!(text.contains(
            "values(\"0.002000000, 0.002000000, 0.002000000, 0.002000000, 0.002000000, 0.002000000, 0.002000000\");"
        ));
    }

    #[test]
    fn output_is_deterministic() {
        let first = render(&library(vec![nand(), flop()]), "adslice characterise").unwrap();
        let second = render(&library(vec![nand(), flop()]), "adslice characterise").unwrap();
        assert_eq!(first, second);
        assert!(!first.contains("-0.000000"));
    }

    #[test]
    fn middle_entry() {
        let table = ramp(&SLEWS, &LOADS, 0.1);
        assert_eq!(middle(&table), table.values[3][3]);
        let line = Table { index_1: vec![1.0, 2.0, 3.0], index_2: Vec::new(), values: vec![vec![4.0, 5.0, 6.0]] };
        assert_eq!(middle(&line), 5.0);
        assert_eq!(range(&line), (4.0, 6.0));
    }

    #[test]
    fn functions_parse() {
        use Expression::*;
        let name = |n: &str| Box::new(Name(n.to_string()));
        assert_eq!(parse_function("A").unwrap(), Name("A".to_string()));
        assert_eq!(parse_function("!A").unwrap(), Not(name("A")));
        assert_eq!(parse_function("A'").unwrap(), Not(name("A")));
        assert_eq!(parse_function("(A&B)").unwrap(), And(name("A"), name("B")));
        assert_eq!(parse_function("A B").unwrap(), And(name("A"), name("B")));
        assert_eq!(parse_function("A*B+C").unwrap(), Or(Box::new(And(name("A"), name("B"))), name("C")));
        assert_eq!(parse_function("A&B^C").unwrap(), And(name("A"), Box::new(Xor(name("B"), name("C")))));
        assert_eq!(parse_function("!(A|B)").unwrap(), Not(Box::new(Or(name("A"), name("B")))));
        assert_eq!(parse_function("1").unwrap(), Constant(true));
        for bad in ["", "(A", "A)", "A&", "A % B", "&A"] {
            assert!(parse_function(bad).is_err(), "{:?} parsed", bad);
        }
    }

    #[test]
    fn misshapen_table_fails() {
        let mut cell = nand();
        cell.pins[2].timing[1].cell_fall.as_mut().unwrap().values[4].pop();
        let message = error(&library(vec![cell]));
        assert!(
            message.contains("cell adslice_test_nand2 pin Y timing 1 (combinational from B) cell_fall"),
            "{}",
            message
        );
        assert!(message.contains("7 rows of 7 values"), "{}", message);
    }

    #[test]
    fn missing_row_fails() {
        let mut cell = flop();
        cell.pins[1].timing[0].rise_constraint.as_mut().unwrap().values.pop();
        let message = error(&library(vec![cell]));
        assert!(message.contains("pin D timing 0 (setup_rising from CLK) rise_constraint"), "{}", message);
    }

    #[test]
    fn nan_and_infinity_fail() {
        let mut cell = nand();
        cell.pins[2].timing[0].rise_transition.as_mut().unwrap().values[2][3] = f64::NAN;
        let message = error(&library(vec![cell]));
        assert!(message.contains("pin Y timing 0 (combinational from A) rise_transition value [2][3]"), "{}", message);

        let mut cell = nand();
        cell.pins[0].capacitance = Some(f64::INFINITY);
        let message = error(&library(vec![cell]));
        assert!(message.contains("pin A capacitance") && message.contains("not a finite number"), "{}", message);

        let mut cell = nand();
        cell.pins[2].power[0].rise_power.index_2[0] = f64::NEG_INFINITY;
        let message = error(&library(vec![cell]));
        assert!(message.contains("pin Y internal_power 0 rise_power index_2 entry 0"), "{}", message);
    }

    #[test]
    fn bad_indexes_fail() {
        let mut cell = nand();
        cell.pins[2].timing[0].cell_rise.as_mut().unwrap().index_1.clear();
        let message = error(&library(vec![cell]));
        assert!(message.contains("cell_rise: index_1 is empty"), "{}", message);

        let mut cell = nand();
        cell.pins[2].timing[0].cell_rise.as_mut().unwrap().index_2[4] = LOADS[3];
        let message = error(&library(vec![cell]));
        assert!(message.contains("cell_rise index_2: entry 4") && message.contains("does not increase"), "{}", message);
    }

    #[test]
    fn output_without_function_fails() {
        let mut cell = nand();
        cell.pins[2].function = None;
        let message = error(&library(vec![cell]));
        assert_eq!(message, "cell adslice_test_nand2 pin Y: an output has no function");
    }

    #[test]
    fn function_of_unknown_pin_fails() {
        let mut cell = nand();
        cell.pins[2].function = Some("!(A&C)".to_string());
        let message = error(&library(vec![cell]));
        assert!(message.contains("names C, which is no pin of the cell"), "{}", message);
    }

    #[test]
    fn timing_without_tables_fails() {
        let mut cell = nand();
        let timing = &mut cell.pins[2].timing[0];
        timing.cell_rise = None;
        timing.rise_transition = None;
        timing.cell_fall = None;
        timing.fall_transition = None;
        let message = error(&library(vec![cell]));
        assert_eq!(message, "cell adslice_test_nand2 pin Y timing 0 (combinational from A): has no delay tables");

        let mut cell = nand();
        cell.pins[2].timing[1].fall_transition = None;
        let message = error(&library(vec![cell]));
        assert!(message.contains("cell_fall and fall_transition come only together"), "{}", message);

        let mut cell = flop();
        cell.pins[1].timing[1].rise_constraint = None;
        cell.pins[1].timing[1].fall_constraint = None;
        let message = error(&library(vec![cell]));
        assert_eq!(message, "cell adslice_test_dff pin D timing 1 (hold_rising from CLK): has no constraint tables");
    }

    #[test]
    fn misplaced_arcs_fail() {
        let mut cell = flop();
        cell.pins[1].timing[0].related_pin = "Q".to_string();
        assert!(error(&library(vec![cell])).contains("related pin Q is not an input"));

        let mut cell = flop();
        cell.pins[0].timing.push(delay("D", TimingType::Combinational, Sense::PositiveUnate));
        assert!(error(&library(vec![cell])).contains("a delay arc belongs to an output pin"));
    }

    #[test]
    fn latch_group_and_falling_constraints() {
        let mut cell = flop();
        let register = cell.register.as_mut().unwrap();
        register.storage = Storage::Latch;
        cell.pins[1].timing = vec![
            constraint("CLK", TimingType::SetupFalling, 0.05),
            constraint("CLK", TimingType::HoldFalling, -0.05),
        ];
        let text = render(&library(vec![cell]), "adslice characterise").unwrap();
        assert!(text.contains("        latch (\"IQ\", \"IQN\") {\n            enable : \"CLK\";\n            data_in : \"D\";\n        }"), "{}", text);
        assert!(!text.contains("ff ("));
        assert!(text.contains("timing_type : \"setup_falling\";") && text.contains("timing_type : \"hold_falling\";"));
    }

    #[test]
    fn pulse_clock_output_has_no_function() {
        let mut cell = nand();
        cell.pins[2].function = None;
        cell.pins[2].pulse_clock = Some(PulseClock::RiseTriggeredLowPulse);
        let text = render(&library(vec![cell.clone()]), "adslice characterise").unwrap();
        assert!(text.contains("            direction : \"output\";\n            pulse_clock : \"rise_triggered_low_pulse\";\n"), "{}", text);
        assert!(!text.contains("function"));

        // Both a function and a pulse, or a pulse on an input
        cell.pins[2].function = Some("!(A&B)".to_string());
        assert!(error(&library(vec![cell.clone()])).contains("pin Y: a pulse_clock output has no function"));
        cell.pins[2].function = None;
        cell.pins[0].pulse_clock = Some(PulseClock::RiseTriggeredHighPulse);
        assert!(error(&library(vec![cell])).contains("pin A: an input has a pulse_clock"));
    }

    #[test]
    fn other_faults_fail() {
        let mut cell = nand();
        cell.leakage.clear();
        assert_eq!(error(&library(vec![cell])), "cell adslice_test_nand2: has no leakage state");

        let mut cell = nand();
        cell.pins[1].name = "VPB".to_string();
        assert!(error(&library(vec![cell])).contains("belongs to a supply pin"));

        let mut faulty = library(vec![nand()]);
        faulty.corner.temp = f64::NAN;
        assert!(error(&faulty).contains("corner tt_025C_1v80 temperature"));

        assert!(render(&library(vec![nand()]), "two\nlines").is_err());
        assert!(error(&library(vec![nand(), nand()])).contains("appears twice"));
    }
}
