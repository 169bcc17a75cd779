// ------------------------------------------------------------------
// verilog.rs    Verilog models with specify blocks from Liberty
// ------------------------------------------------------------------

use super::liberty::{
    self, check_cell, check_command, expression_of, middle, parse_function, range, signals, Expression,
};
use super::model::{CellData, LibraryData, PinData, PinDirection, Register, Storage, Table, Timing, TimingType};
use crate::{fail, Error, Result};
use std::collections::BTreeMap;
use std::path::Path;

// ------------------------------------------------------------------
// Expressions
// ------------------------------------------------------------------

fn operator(expression: &Expression) -> Option<&'static str> {
    match expression {
        Expression::And(..) => Some("&"),
        Expression::Or(..) => Some("|"),
        Expression::Xor(..) => Some("^"),
        _ => None,
    }
}

/// An operand of a binary operator, in parentheses unless it uses the same operator.
/// Every mixed operator is parenthesised, since Verilog ranks XOR below AND and
/// Liberty above it.
fn operand(expression: &Expression, outer: Option<&str>) -> String {
    match operator(expression) {
        Some(inner) if Some(inner) != outer => format!("({})", translate(expression)),
        _ => translate(expression),
    }
}

/// A Liberty expression in Verilog.
pub(crate) fn translate(expression: &Expression) -> String {
    match expression {
        Expression::Constant(false) => "1'b0".to_string(),
        Expression::Constant(true) => "1'b1".to_string(),
        Expression::Name(name) => name.clone(),
        Expression::Not(inner) => format!("~{}", operand(inner, None)),
        Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
            let op = operator(expression);
            format!("{} {} {}", operand(a, op), op.unwrap_or_default(), operand(b, op))
        }
    }
}

/// A signal edge of a clocked_on or clear expression, which must be a pin or its inverse.
fn edge(expression: &Expression, what: &str) -> Result<(&'static str, String)> {
    match expression {
        Expression::Name(name) => Ok(("posedge", name.clone())),
        Expression::Not(inner) => match inner.as_ref() {
            Expression::Name(name) => Ok(("negedge", name.clone())),
            _ => fail!("{}: only a pin or its inverse has a Verilog edge", what),
        },
        _ => fail!("{}: only a pin or its inverse has a Verilog edge", what),
    }
}

// ------------------------------------------------------------------
// Delays
// ------------------------------------------------------------------

/// A value in ns with three decimals, or with as many more as keep it within the table.
fn within(value: f64, table: &Table) -> String {
    let (low, high) = range(table);
    for decimals in 3..=9 {
        let text = format!("{:.*}", decimals, value);
        let written: f64 = text.parse().unwrap_or(f64::NAN);
        if written >= low && written <= high {
            return if written == 0.0 { text.trim_start_matches('-').to_string() } else { text };
        }
    }
    format!("{}", value)
}

/// A limit that Verilog requires to be zero or more, or None when the table lies wholly below zero.
fn non_negative(value: f64, table: &Table) -> Option<String> {
    if value >= 0.0 {
        Some(within(value, table))
    } else if range(table).1 >= 0.0 {
        Some(within(0.0, table))
    } else {
        None
    }
}

/// A path delay from the middle of a delay table.
fn path_delay(table: &Table, what: &str) -> Result<String> {
    match non_negative(middle(table), table) {
        Some(text) => Ok(text),
        None => fail!("{}: the table lies below zero, which no path delay can take", what),
    }
}

fn delays(timing: &Timing, what: &str) -> Result<String> {
    let rise = timing.cell_rise.as_ref().map(|table| path_delay(table, &format!("{} cell_rise", what))).transpose()?;
    let fall = timing.cell_fall.as_ref().map(|table| path_delay(table, &format!("{} cell_fall", what))).transpose()?;
    Ok(match (rise, fall) {
        (Some(rise), Some(fall)) => format!("({}, {})", rise, fall),
        (Some(one), None) | (None, Some(one)) => format!("({})", one),
        (None, None) => fail!("{}: has no delay tables", what),
    })
}

// ------------------------------------------------------------------
// Timing checks
// ------------------------------------------------------------------

/// A setup and hold pair, or a recovery and removal pair, of one data edge.
#[derive(Default)]
struct Pair<'a> {
    first: Option<&'a Table>,
    second: Option<&'a Table>,
}

/// Checks of one pair, as separate checks or as one combined check.
fn pair_checks(recovery: bool, data: &str, reference: &str, pair: &Pair) -> Vec<String> {
    let first = pair.first.map(|table| (middle(table), table));
    let second = pair.second.map(|table| (middle(table), table));
    let representable = [first, second].iter().flatten().all(|&(value, table)| non_negative(value, table).is_some());
    let (single_first, single_second, combined) =
        if recovery { ("$recovery", "$removal", "$recrem") } else { ("$setup", "$hold", "$setuphold") };
    let mut lines = Vec::new();
    if representable {
        if let Some((value, table)) = first {
            let limit = non_negative(value, table).unwrap_or_default();
            lines.push(format!("{}({}, {}, {});", single_first, data, reference, limit));
        }
        if let Some((value, table)) = second {
            let limit = non_negative(value, table).unwrap_or_default();
            if recovery {
                lines.push(format!("{}({}, {}, {});", single_second, data, reference, limit));
            } else {
                lines.push(format!("{}({}, {}, {});", single_second, reference, data, limit));
            }
        }
    } else {
        // A missing partner check is written as a zero limit
        let text = |slot: Option<(f64, &Table)>| {
            slot.map(|(value, table)| within(value, table)).unwrap_or_else(|| "0.000".to_string())
        };
        if recovery {
            lines.push(format!("{}({}, {}, {}, {});", combined, data, reference, text(first), text(second)));
        } else {
            lines.push(format!("{}({}, {}, {}, {});", combined, reference, data, text(first), text(second)));
        }
    }
    lines
}

fn event(edge: &str, pin: &str, condition: Option<&String>) -> String {
    match condition {
        Some(name) => format!("{} {} &&& {}", edge, pin, name),
        None => format!("{} {}", edge, pin),
    }
}

// ------------------------------------------------------------------
// Module
// ------------------------------------------------------------------

fn header(out: &mut Vec<String>, module: &str, library: &LibraryData, command: &str) {
    let rule = format!("// {}", "-".repeat(66));
    out.push(rule.clone());
    out.push(format!("// {}.v    Behavioural model with timing at {}", module, library.corner.name));
    out.push(rule);
    out.push(format!("// This file is generated from the Liberty library {}", liberty::library_name(&library.corner)));
    out.push(format!("// by {} and is not to be edited.", command.trim()));
    out.push(String::new());
    out.push("`timescale 1ns / 1ps".to_string());
    out.push(String::new());
    out.push("`celldefine".to_string());
}

fn ports(out: &mut Vec<String>, module: &str, pins: &[PinData]) {
    out.push(format!("module {} (", module));
    let last = pins.len() - 1;
    for (i, pin) in pins.iter().enumerate() {
        let direction = match pin.direction {
            PinDirection::Input => "input ",
            PinDirection::Output => "output",
        };
        let comma = if i == last { "" } else { "," };
        out.push(format!("    {} {}{}", direction, pin.name, comma));
    }
    out.push("`ifdef USE_POWER_PINS".to_string());
    out.push("    ,".to_string());
    for (i, supply) in liberty::SUPPLY_NAMES.iter().enumerate() {
        let comma = if i == liberty::SUPPLY_NAMES.len() - 1 { "" } else { "," };
        out.push(format!("    inout  {}{}", supply, comma));
    }
    out.push("`endif".to_string());
    out.push(");".to_string());
}

/// The register and its always block.
fn register(out: &mut Vec<String>, cell: &CellData) -> Result<()> {
    let Some(register) = &cell.register else { return Ok(()) };
    let known = signals(cell);
    let what = format!("cell {} {}", cell.name, liberty::storage_group(register.storage));
    let (clock_name, data_name) = liberty::register_attributes(register.storage);
    let clock = expression_of(&register.clocked_on, &known, &format!("{} {}", what, clock_name))?;
    let next = translate(&expression_of(&register.next_state, &known, &format!("{} {}", what, data_name))?);

    out.push("    // Register".to_string());
    out.push(format!("    reg  {};", register.state));
    out.push(format!("    wire {};", register.state_inverted));
    out.push(String::new());
    if register.storage == Storage::Latch {
        if register.clear.is_some() {
            fail!("{}: a latch with a clear is not modelled", what);
        }
        out.push("    always @*".to_string());
        out.push(format!("        if ({})", translate(&clock)));
        out.push(format!("            {} = {};", register.state, next));
        out.push(format!("    assign {} = ~{};", register.state_inverted, register.state));
        out.push(String::new());
        return Ok(());
    }
    let (clock_edge, clock_pin) = edge(&clock, &format!("{} {} \"{}\"", what, clock_name, register.clocked_on))?;
    match &register.clear {
        Some(clear) => {
            let expression = expression_of(clear, &known, &format!("{} clear", what))?;
            let (clear_edge, clear_pin) = edge(&expression, &format!("{} clear \"{}\"", what, clear))?;
            let active = if clear_edge == "negedge" { format!("!{}", clear_pin) } else { clear_pin.clone() };
            out.push(format!("    always @({} {} or {} {}) begin", clock_edge, clock_pin, clear_edge, clear_pin));
            out.push(format!("        if ({})", active));
            out.push(format!("            {} <= 1'b0;", register.state));
            out.push("        else".to_string());
            out.push(format!("            {} <= {};", register.state, next));
            out.push("    end".to_string());
        }
        None => {
            out.push(format!("    always @({} {})", clock_edge, clock_pin));
            out.push(format!("        {} <= {};", register.state, next));
        }
    }
    out.push(format!("    assign {} = ~{};", register.state_inverted, register.state));
    out.push(String::new());
    Ok(())
}

/// A wire for the condition of a timing check, which takes a net after &&&.
struct Condition {
    when: String,
    name: String,
    text: String,
}

fn conditions(cell: &CellData) -> Result<Vec<Condition>> {
    let known = signals(cell);
    let mut found: Vec<Condition> = Vec::new();
    for pin in &cell.pins {
        for timing in pin.timing.iter().filter(|timing| !liberty::is_delay(timing.timing_type)) {
            let Some(when) = &timing.when else { continue };
            if found.iter().any(|condition| &condition.when == when) {
                continue;
            }
            let expression = expression_of(when, &known, &format!("cell {} pin {} when", cell.name, pin.name))?;
            let name = format!("check_{}", found.len() + 1);
            if known.contains(&name) {
                fail!("cell {}: a pin takes the name {}, which the model needs for a condition", cell.name, name);
            }
            found.push(Condition { when: when.clone(), name, text: translate(&expression) });
        }
    }
    Ok(found)
}

/// Whether an output gives the register's inverted state, whose edge path takes -: polarity.
fn inverted(pin: &PinData, register: &Register) -> bool {
    let Some(Ok(function)) = pin.function.as_deref().map(parse_function) else { return false };
    match function {
        Expression::Name(name) => name == register.state_inverted,
        Expression::Not(inner) => *inner == Expression::Name(register.state.clone()),
        _ => false,
    }
}

/// Each pulse output as a register that leaves its rest level at its start delay after the
/// trigger's rising edge and returns at its end delay. The same delays go into the specify
/// block as edge-sensitive paths from the rising trigger alone, since a plain path delay would
/// take the end of the pulse from whichever trigger edge came last.
fn pulses(out: &mut Vec<String>, specify: &mut Vec<String>, cell: &CellData) -> Result<()> {
    let known = signals(cell);
    let mut first = true;
    for pin in cell.pins.iter().filter(|pin| pin.pulse_clock.is_some()) {
        let what = format!("cell {} pin {}", cell.name, pin.name);
        let name = format!("{}_pulse", pin.name);
        if known.contains(&name) {
            fail!("{}: a pin takes the name {}, which the model needs for the pulse", what, name);
        }
        let mut trigger: Option<&str> = None;
        let (mut rise, mut fall) = (None, None);
        for (n, timing) in pin.timing.iter().enumerate() {
            if timing.timing_type != TimingType::Combinational {
                fail!("{} timing {}: a pulse arc is combinational", what, n);
            }
            if trigger.is_some_and(|related| related != timing.related_pin) {
                fail!("{}: the pulse has arcs from both {} and {}", what, trigger.unwrap_or_default(), timing.related_pin);
            }
            trigger = Some(&timing.related_pin);
            if let Some(table) = &timing.cell_rise {
                rise = Some(path_delay(table, &format!("{} timing {} cell_rise", what, n))?);
            }
            if let Some(table) = &timing.cell_fall {
                fall = Some(path_delay(table, &format!("{} timing {} cell_fall", what, n))?);
            }
        }
        let (Some(trigger), Some(rise), Some(fall)) = (trigger, rise, fall) else {
            fail!("{}: a pulse needs a rise and a fall delay from its trigger", what);
        };
        let high = pin.pulse_clock == Some(super::model::PulseClock::RiseTriggeredHighPulse);
        let (rest, active) = if high { ("1'b0", "1'b1") } else { ("1'b1", "1'b0") };
        let (start, end) = if high { (&rise, &fall) } else { (&fall, &rise) };
        if first {
            out.push("    // Pulses".to_string());
            first = false;
        }
        out.push(format!("    reg {};", name));
        out.push(format!("    initial {} = {};", name, rest));
        out.push(format!("    always @(posedge {}) begin", trigger));
        out.push(format!("        {} <= #{} {};", name, start, active));
        out.push(format!("        {} <= #{} {};", name, end, rest));
        out.push("    end".to_string());
        out.push(format!("    assign {} = {};", pin.name, name));
        out.push(String::new());
        let polarity = if high { "+" } else { "-" };
        specify.push(format!("        (posedge {} => ({} {}: 1'b1)) = ({}, {});", trigger, pin.name, polarity, rise, fall));
    }
    Ok(())
}

fn paths(out: &mut Vec<String>, cell: &CellData) -> Result<()> {
    let known = signals(cell);
    for pin in cell.pins.iter().filter(|pin| pin.direction == PinDirection::Output && pin.pulse_clock.is_none()) {
        for (n, timing) in pin.timing.iter().enumerate() {
            let what = format!("cell {} pin {} timing {}", cell.name, pin.name, n);
            let condition = match &timing.when {
                Some(when) => format!("if ({}) ", translate(&expression_of(when, &known, &format!("{} when", what))?)),
                None => String::new(),
            };
            let path = match timing.timing_type {
                TimingType::Combinational => format!("({} => {})", timing.related_pin, pin.name),
                TimingType::RisingEdge | TimingType::FallingEdge => {
                    let edge = if timing.timing_type == TimingType::RisingEdge { "posedge" } else { "negedge" };
                    match &cell.register {
                        Some(register) => {
                            let data = expression_of(
                                &register.next_state,
                                &known,
                                &format!("cell {} ff next_state", cell.name),
                            )?;
                            let polarity = if inverted(pin, register) { "-:" } else { "+:" };
                            format!(
                                "({} {} => ({} {} {}))",
                                edge,
                                timing.related_pin,
                                pin.name,
                                polarity,
                                operand(&data, None)
                            )
                        }
                        None => format!("({} {} => ({} : {}))", edge, timing.related_pin, pin.name, timing.related_pin),
                    }
                }
                _ => continue,
            };
            out.push(format!("        {}{} = {};", condition, path, delays(timing, &what)?));
        }
    }
    Ok(())
}

fn checks(out: &mut Vec<String>, cell: &CellData, conditions: &[Condition]) -> Result<()> {
    let condition = |timing: &Timing| {
        let when = timing.when.as_ref()?;
        conditions.iter().find(|condition| &condition.when == when).map(|condition| condition.name.clone())
    };
    for pin in cell.pins.iter().filter(|pin| pin.direction == PinDirection::Input) {
        // Pairs by data edge, related pin and condition, in order of appearance
        let mut order: Vec<(bool, String, &'static str, &'static str, Option<String>)> = Vec::new();
        let mut pairs: BTreeMap<(bool, String, &'static str, &'static str, Option<String>), Pair> = BTreeMap::new();
        for (n, timing) in pin.timing.iter().enumerate() {
            let what = format!("cell {} pin {} timing {}", cell.name, pin.name, n);
            let tables = [("posedge", &timing.rise_constraint), ("negedge", &timing.fall_constraint)];
            let recovery = matches!(timing.timing_type, TimingType::RecoveryRising | TimingType::RemovalRising);
            for (data_edge, table) in tables {
                let Some(table) = table else { continue };
                match timing.timing_type {
                    TimingType::MinPulseWidth => {
                        let Some(limit) = non_negative(middle(table), table) else {
                            fail!("{}: the pulse width table lies below zero", what);
                        };
                        let reference = event(data_edge, &timing.related_pin, condition(timing).as_ref());
                        out.push(format!("        $width({}, {});", reference, limit));
                    }
                    TimingType::SetupRising
                    | TimingType::HoldRising
                    | TimingType::SetupFalling
                    | TimingType::HoldFalling
                    | TimingType::RecoveryRising
                    | TimingType::RemovalRising => {
                        let reference_edge =
                            if matches!(timing.timing_type, TimingType::SetupFalling | TimingType::HoldFalling) {
                                "negedge"
                            } else {
                                "posedge"
                            };
                        let key = (recovery, timing.related_pin.clone(), reference_edge, data_edge, condition(timing));
                        if !pairs.contains_key(&key) {
                            order.push(key.clone());
                        }
                        let pair = pairs.entry(key).or_default();
                        let slot = if matches!(
                            timing.timing_type,
                            TimingType::SetupRising | TimingType::SetupFalling | TimingType::RecoveryRising
                        ) {
                            &mut pair.first
                        } else {
                            &mut pair.second
                        };
                        if slot.is_some() {
                            fail!(
                                "{}: a {} check of this edge is given twice",
                                what,
                                liberty::timing_type_name(timing.timing_type)
                            );
                        }
                        *slot = Some(table);
                    }
                    _ => {}
                }
            }
        }
        for key in order {
            let (recovery, related, reference_edge, data_edge, named) = &key;
            let data = format!("{} {}", data_edge, pin.name);
            let reference = event(reference_edge, related, named.as_ref());
            out.extend(
                pair_checks(*recovery, &data, &reference, &pairs[&key])
                    .into_iter()
                    .map(|line| format!("        {}", line)),
            );
        }
    }
    Ok(())
}

/// The behavioural Verilog model of one cell of a library.
///
/// Every delay of the specify block is the entry at the middle of its Liberty table, so it
/// lies within that table's range. A path is written `=>` whatever its unateness, with the
/// output's rise delay first and its fall delay second, since Verilog picks a path delay
/// by the output's edge. Verilog allows no negative limit in $setup, $hold, $recovery and
/// $removal. A negative middle entry becomes zero when zero lies within its table, and
/// otherwise the pair is written as one $setuphold or $recrem, which take negative limits.
pub fn render(cell: &CellData, library: &LibraryData, command: &str) -> Result<String> {
    // Checks
    check_command(command)?;
    check_cell(cell)?;
    if !library.cells.iter().any(|other| other.name == cell.name) {
        fail!("cell {}: is not in library {}", cell.name, liberty::library_name(&library.corner));
    }
    let module = liberty::cell_name(cell);
    let known = signals(cell);
    let conditions = conditions(cell)?;

    // Header and ports
    let mut out = Vec::new();
    header(&mut out, &module, library, command);
    out.push(String::new());
    ports(&mut out, &module, &cell.pins);
    out.push(String::new());

    // Logic
    register(&mut out, cell)?;
    let mut pulse_paths = Vec::new();
    pulses(&mut out, &mut pulse_paths, cell)?;
    let functions: Vec<&PinData> =
        cell.pins.iter().filter(|pin| pin.direction == PinDirection::Output && pin.pulse_clock.is_none()).collect();
    if !functions.is_empty() {
        out.push("    // Outputs".to_string());
    }
    for pin in functions {
        let function = pin.function.as_deref().unwrap_or_default();
        let expression = expression_of(function, &known, &format!("cell {} pin {} function", cell.name, pin.name))?;
        out.push(format!("    assign {} = {};", pin.name, translate(&expression)));
    }
    if !conditions.is_empty() {
        out.push(String::new());
        out.push("    // Timing check conditions".to_string());
        for condition in &conditions {
            out.push(format!("    wire {} = {};", condition.name, condition.text));
        }
    }
    if out.last().is_some_and(|line| !line.is_empty()) {
        out.push(String::new());
    }

    // Specify block
    let mut timing = pulse_paths;
    paths(&mut timing, cell)?;
    checks(&mut timing, cell, &conditions)?;
    if !timing.is_empty() {
        out.push(format!("    // Timing at {}", library.corner.name));
        out.push("    specify".to_string());
        out.extend(timing);
        out.push("    endspecify".to_string());
        out.push(String::new());
    }
    out.push("endmodule".to_string());
    out.push("`endcelldefine".to_string());

    let mut text = out.join("\n");
    text.push('\n');
    Ok(text)
}

/// Writes the Verilog model of one cell.
pub fn write(cell: &CellData, library: &LibraryData, command: &str, path: &Path) -> Result<()> {
    let text = render(cell, library, command)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text).map_err(|err| Error(format!("{}: {}", path.display(), err)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::liberty::tests::{constraint, delay, flop, library, nand, output};
    use crate::characterise::model::{PulseClock, Sense};

    fn verilog(text: &str) -> String {
        translate(&parse_function(text).unwrap())
    }

    fn model(cell: &CellData) -> String {
        render(cell, &library(vec![cell.clone()]), "adslice characterise").unwrap()
    }

    fn error(cell: &CellData) -> String {
        match render(cell, &library(vec![cell.clone()]), "adslice characterise") {
            Ok(_) => panic!("render accepted a faulty cell"),
            Err(err) => err.0,
        }
    }

    #[test]
    fn functions_translate() {
        #[rustfmt::skip]
        let cases = [
            ("A",             "A"),
            ("!A",            "~A"),
            ("A'",            "~A"),
            ("(A&B)",         "A & B"),
            ("(A|B)",         "A | B"),
            ("A^B",           "A ^ B"),
            ("!(A&B)",        "~(A & B)"),
            ("!(A|B|C)",      "~(A | B | C)"),
            ("(A&B)|C",       "(A & B) | C"),
            ("A&B^C",         "A & (B ^ C)"),
            ("A B + !C",      "(A & B) | ~C"),
            ("!(!A)",         "~~A"),
            ("0",             "1'b0"),
            ("1",             "1'b1"),
        ];
        for (liberty, expected) in cases {
            assert_eq!(verilog(liberty), expected, "{}", liberty);
        }
    }

    #[test]
    fn combinational_model() {
        let text = model(&nand());
        assert!(text.starts_with("// ------"));
        assert!(text.contains("// This file is generated from the Liberty library adslice__tt_025C_1v80\n// by adslice characterise and is not to be edited."));
        assert!(text.contains("`timescale 1ns / 1ps"));
        assert!(text.contains("module adslice_test_nand2 (\n    input  A,\n    input  B,\n    output Y\n`ifdef USE_POWER_PINS\n    ,\n    inout  VPWR,\n    inout  VGND,\n    inout  VPB,\n    inout  VNB\n`endif\n);"));
        assert!(text.contains("    assign Y = ~(A & B);"));
        assert!(text.contains("        (A => Y) = (0.190, 0.210);"), "{}", text);
        assert!(text.contains("        (B => Y) = (0.190, 0.210);"));
        assert!(text.ends_with("endmodule\n`endcelldefine\n"));
    }

    #[test]
    fn flop_model() {
        let text = model(&flop());
        assert!(text.contains("    reg  IQ;\n    wire IQN;"));
        assert!(text.contains("    always @(posedge CLK)\n        IQ <= D;"));
        assert!(text.contains("    assign Q = IQ;"));
        assert!(text.contains("        (posedge CLK => (Q +: D)) = (0.190, 0.210);"), "{}", text);
        assert!(text.contains("        $setup(posedge D, posedge CLK, 0.080);"));
        assert!(text.contains("        $setup(negedge D, posedge CLK, 0.090);"));
    }

    #[test]
    fn negative_hold_with_zero_in_range_becomes_zero() {
        // Hold ramp from -0.05 in steps of 0.01 and 0.02, its middle -0.02 and its top 0.01
        let text = model(&flop());
        assert!(text.contains("        $hold(posedge CLK, posedge D, 0.000);"), "{}", text);
        assert!(text.contains("        $hold(posedge CLK, negedge D, 0.000);"));
        assert!(!text.contains("$setuphold"));
    }

    #[test]
    fn wholly_negative_hold_becomes_setuphold() {
        let mut cell = flop();
        cell.pins[1].timing[1] = constraint("CLK", TimingType::HoldRising, -0.5);
        let text = model(&cell);
        assert!(text.contains("        $setuphold(posedge CLK, posedge D, 0.080, -0.470);"), "{}", text);
        assert!(text.contains("        $setuphold(posedge CLK, negedge D, 0.090, -0.460);"));
        assert!(!text.contains("$hold("));
    }

    #[test]
    fn clear_and_recovery() {
        let mut cell = flop();
        let mut reset = cell.pins[1].clone();
        reset.name = "RESET_B".to_string();
        reset.timing = vec![
            constraint("CLK", TimingType::RecoveryRising, -0.4),
            constraint("CLK", TimingType::RemovalRising, 0.3),
        ];
        reset.timing.iter_mut().for_each(|timing| timing.fall_constraint = None);
        cell.pins.insert(2, reset);
        cell.register = Some(Register {
            storage: Storage::Flop,
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
        });
        let text = model(&cell);
        assert!(text.contains("    always @(posedge CLK or negedge RESET_B) begin\n        if (!RESET_B)\n            IQ <= 1'b0;\n        else\n            IQ <= D;\n    end"), "{}", text);
        assert!(text.contains("        $recrem(posedge RESET_B, posedge CLK, -0.370, 0.330);"), "{}", text);
    }

    #[test]
    fn pulse_width_and_conditions() {
        let mut cell = flop();
        let slews = [0.01, 0.5, 1.5];
        let mut width = constraint("CLK", TimingType::MinPulseWidth, 0.2);
        for table in [&mut width.rise_constraint, &mut width.fall_constraint].into_iter().flatten() {
            *table = Table {
                index_1: slews.to_vec(),
                index_2: Vec::new(),
                values: vec![vec![table.values[0][0], 0.25, 0.3]],
            };
        }
        cell.pins[0].timing.push(width);
        cell.pins[1].timing[0].when = Some("!CLK".to_string());
        let text = model(&cell);
        assert!(text.contains("        $width(posedge CLK, 0.250);"), "{}", text);
        assert!(text.contains("        $width(negedge CLK, 0.250);"));
        assert!(text.contains("    wire check_1 = ~CLK;"));
        assert!(text.contains("        $setup(posedge D, posedge CLK &&& check_1, 0.080);"), "{}", text);
    }

    #[test]
    fn inverted_output_takes_negative_polarity() {
        let mut cell = flop();
        cell.pins.push(output("Q_N", "IQN", "CLK", vec![delay("CLK", TimingType::RisingEdge, Sense::NonUnate)]));
        let text = model(&cell);
        assert!(text.contains("        (posedge CLK => (Q_N -: D)) = (0.190, 0.210);"), "{}", text);
        assert!(text.contains("    assign Q_N = IQN;"));
    }

    #[test]
    fn conditional_paths() {
        let mut cell = nand();
        cell.pins[2].timing[0].when = Some("B".to_string());
        let text = model(&cell);
        assert!(text.contains("        if (B) (A => Y) = (0.190, 0.210);"), "{}", text);
    }

    #[test]
    fn delays_stay_within_narrow_tables() {
        let table = Table { index_1: vec![1.0], index_2: vec![1.0, 2.0], values: vec![vec![0.12345, 0.12349]] };
        assert_eq!(within(0.12345, &table), "0.12345");
        assert_eq!(within(0.1, &Table { index_1: vec![1.0], index_2: vec![1.0], values: vec![vec![0.1]] }), "0.100");
        assert_eq!(
            within(-0.0004, &Table { index_1: vec![1.0], index_2: vec![1.0, 2.0], values: vec![vec![-0.0004, 0.1]] }),
            "0.000"
        );
    }

    #[test]
    fn output_is_deterministic() {
        assert_eq!(model(&flop()), model(&flop()));
        assert_eq!(model(&nand()), model(&nand()));
    }

    #[test]
    fn unsupported_clock_fails() {
        let mut cell = flop();
        cell.register.as_mut().unwrap().clocked_on = "(CLK&D)".to_string();
        assert_eq!(
            error(&cell),
            "cell adslice_test_dff ff clocked_on \"(CLK&D)\": only a pin or its inverse has a Verilog edge"
        );
    }

    #[test]
    fn negative_delay_fails() {
        let mut cell = nand();
        let table = cell.pins[2].timing[0].cell_rise.as_mut().unwrap();
        table.values.iter_mut().flatten().for_each(|value| *value -= 1.0);
        assert!(error(&cell).contains("cell adslice_test_nand2 pin Y timing 0 cell_rise: the table lies below zero"));
    }

    /// A latch open while P is high, with its constraints on P falling
    fn latch() -> CellData {
        let mut cell = flop();
        cell.name = "adslice_test_latch".to_string();
        cell.pins[0].name = "P".to_string();
        cell.pins[1].timing = vec![constraint("P", TimingType::SetupFalling, 0.05), constraint("P", TimingType::HoldFalling, -0.05)];
        cell.pins[2].timing = vec![delay("D", TimingType::Combinational, Sense::PositiveUnate), delay("P", TimingType::RisingEdge, Sense::NonUnate)];
        cell.pins[2].power[0].related_pin = Some("P".to_string());
        let register = cell.register.as_mut().unwrap();
        register.storage = Storage::Latch;
        register.clocked_on = "P".to_string();
        cell.leakage[0].when = "P&D".to_string();
        cell
    }

    #[test]
    fn latch_model_is_transparent_while_enabled_and_checked_on_the_closing_edge() {
        let text = model(&latch());
        assert!(text.contains("    always @*\n        if (P)\n            IQ = D;\n    assign IQN = ~IQ;"), "{}", text);
        assert!(!text.contains("posedge P)\n"));
        assert!(text.contains("        (D => Q) = (0.190, 0.210);"), "{}", text);
        assert!(text.contains("        (posedge P => (Q +: D)) = (0.190, 0.210);"));
        assert!(text.contains("        $setup(posedge D, negedge P, 0.080);"), "{}", text);
        assert!(text.contains("        $hold(negedge P, negedge D, 0.000);"), "{}", text);
        assert!(!text.contains("posedge P, 0.0"), "{}", text);
    }

    #[test]
    fn pulse_model_leaves_and_regains_its_rest_level() {
        let mut cell = nand();
        cell.name = "adslice_test_pulse".to_string();
        cell.pins.truncate(1);
        cell.pins[0].name = "CLK".to_string();
        cell.register = None;
        for (name, kind) in [("P", PulseClock::RiseTriggeredHighPulse), ("PB", PulseClock::RiseTriggeredLowPulse)] {
            let mut start = delay("CLK", TimingType::Combinational, Sense::PositiveUnate);
            let mut end = delay("CLK", TimingType::Combinational, Sense::NegativeUnate);
            (start.cell_fall, start.fall_transition, end.cell_rise, end.rise_transition) = (None, None, None, None);
            let mut pin = output(name, "", "CLK", vec![start, end]);
            pin.function = None;
            pin.pulse_clock = Some(kind);
            cell.pins.push(pin);
        }
        cell.leakage = vec![crate::characterise::model::Leakage { when: "CLK".to_string(), value: 0.01 }];
        let text = model(&cell);
        assert!(text.contains("    reg P_pulse;\n    initial P_pulse = 1'b0;\n    always @(posedge CLK) begin\n        P_pulse <= #0.190 1'b1;\n        P_pulse <= #0.210 1'b0;\n    end\n    assign P = P_pulse;"), "{}", text);
        assert!(text.contains("        PB_pulse <= #0.210 1'b0;\n        PB_pulse <= #0.190 1'b1;"), "{}", text);
        assert!(text.contains("    specify\n        (posedge CLK => (P +: 1'b1)) = (0.190, 0.210);\n        (posedge CLK => (PB -: 1'b1)) = (0.190, 0.210);\n    endspecify"), "{}", text);
        assert!(!text.contains("// Outputs"), "{}", text);

        // Arcs from two pins
        let mut other = cell.pins[0].clone();
        other.name = "EN".to_string();
        cell.pins.insert(1, other);
        cell.pins[2].timing[1].related_pin = "EN".to_string();
        assert!(error(&cell).contains("pin P: the pulse has arcs from both CLK and EN"), "{}", error(&cell));
    }

    #[test]
    fn faulty_cell_fails() {
        let mut cell = nand();
        cell.pins[2].function = None;
        assert_eq!(error(&cell), "cell adslice_test_nand2 pin Y: an output has no function");

        let other = flop();
        let message = match render(&other, &library(vec![nand()]), "adslice characterise") {
            Ok(_) => panic!("a cell from elsewhere was accepted"),
            Err(err) => err.0,
        };
        assert_eq!(message, "cell adslice_test_dff: is not in library adslice__tt_025C_1v80");
    }
}
