// ------------------------------------------------------------------
// kit.rs    Committed figures of the kit cells
// ------------------------------------------------------------------

use super::chain::{ChainResult, Tolerance};
use super::energy::{ClockEnergy, DataState};
use super::liberty::{check_cell, pulse_clock_name, sense_name, storage_group, timing_type_name};
use super::model::*;
use super::race::Race;
use crate::{fail, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Folder of the committed files, relative to the repository's root
pub const FOLDER: &str = "doc/kit";

/// Written into the header of every file
pub const COMMAND: &str = "adslice kit (make kit)";

const TIMING_TYPES: [TimingType; 10] = [
    TimingType::Combinational,
    TimingType::RisingEdge,
    TimingType::FallingEdge,
    TimingType::SetupRising,
    TimingType::HoldRising,
    TimingType::SetupFalling,
    TimingType::HoldFalling,
    TimingType::RecoveryRising,
    TimingType::RemovalRising,
    TimingType::MinPulseWidth,
];

const SENSES: [Sense; 3] = [Sense::PositiveUnate, Sense::NegativeUnate, Sense::NonUnate];

const TIMING_TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];
const POWER_TABLES: [&str; 2] = ["rise_power", "fall_power"];

/// Everything that the datasheets take from one kit cell. A combinational cell has no
/// races, chains, tolerances or energies.
#[derive(Clone, Debug, PartialEq)]
pub struct KitFigures {
    pub cell: String,
    /// Characterised figures at each corner
    pub corners: Vec<(Corner, CellData)>,
    pub races: Vec<Race>,
    pub chains: Vec<ChainResult>,
    /// Receiving clock delay searches, each with its corner
    pub tolerances: Vec<(String, Tolerance)>,
    pub energies: Vec<ClockEnergy>,
}

impl KitFigures {
    pub fn new(cell: &str) -> KitFigures {
        KitFigures { cell: cell.to_string(), corners: Vec::new(), races: Vec::new(), chains: Vec::new(), tolerances: Vec::new(), energies: Vec::new() }
    }

    /// The cell at a corner of the run. Figures taken at other settings of that corner
    /// are refused, since they belong to an older run.
    pub fn at(&self, corner: &Corner) -> Result<&CellData> {
        match self.corners.iter().find(|(found, _)| found.name == corner.name) {
            Some((found, cell)) if found == corner => Ok(cell),
            Some((found, _)) => fail!("{}: kit figures at {} were taken at {:?}, and the run sets {:?}; run make kit", self.cell, corner.name, found, corner),
            None => fail!("{}: no kit figures at {}; run make kit", self.cell, corner.name),
        }
    }
}

/// The file of a kit cell in a folder.
pub fn path(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{}.txt", cell))
}

// ------------------------------------------------------------------
// Writer
// ------------------------------------------------------------------

/// Rust writes the shortest decimal that reads back to the same binary value, so every
/// figure survives the file exactly.
fn value(number: f64, what: &str) -> Result<String> {
    if !number.is_finite() {
        fail!("{}: {} is not a finite number", what, number);
    }
    Ok(format!("{}", number))
}

fn values(numbers: &[f64], what: &str) -> Result<String> {
    let words: Vec<String> = numbers.iter().map(|number| value(*number, what)).collect::<Result<_>>()?;
    Ok(words.join(" "))
}

fn table(out: &mut String, name: &str, table: &Table, what: &str) -> Result<()> {
    let what = format!("{} {}", what, name);
    writeln!(out, "table {}", name).unwrap();
    writeln!(out, "index_1 {}", values(&table.index_1, &what)?).unwrap();
    writeln!(out, "index_2 {}", values(&table.index_2, &what)?).unwrap();
    for row in &table.values {
        writeln!(out, "values {}", values(row, &what)?).unwrap();
    }
    Ok(())
}

fn cell_lines(out: &mut String, corner: &Corner, cell: &CellData) -> Result<()> {
    let what = format!("{} at {}", cell.name, corner.name);
    check_cell(cell)?;
    writeln!(out, "corner {} {} {} {}", corner.name, corner.process, value(corner.vdd, &what)?, value(corner.temp, &what)?).unwrap();
    writeln!(out, "area {}", value(cell.area, &what)?).unwrap();
    for pin in &cell.pins {
        let direction = match pin.direction {
            PinDirection::Input => "input",
            PinDirection::Output => "output",
        };
        writeln!(out, "pin {} {} {}", pin.name, direction, if pin.clock { "clock" } else { "signal" }).unwrap();
        let what = format!("{} pin {}", what, pin.name);
        let numbers = [
            ("capacitance", pin.capacitance),
            ("rise_capacitance", pin.rise_capacitance),
            ("fall_capacitance", pin.fall_capacitance),
            ("max_capacitance", pin.max_capacitance),
        ];
        for (name, number) in numbers {
            if let Some(number) = number {
                writeln!(out, "{} {}", name, value(number, &what)?).unwrap();
            }
        }
        if let Some(function) = &pin.function {
            writeln!(out, "function {}", function).unwrap();
        }
        if let Some(kind) = pin.pulse_clock {
            writeln!(out, "pulse_clock {}", pulse_clock_name(kind)).unwrap();
        }
        for timing in &pin.timing {
            writeln!(out, "timing {} {}", timing.related_pin, timing_type_name(timing.timing_type)).unwrap();
            if let Some(sense) = timing.sense {
                writeln!(out, "sense {}", sense_name(sense)).unwrap();
            }
            if let Some(when) = &timing.when {
                writeln!(out, "when {}", when).unwrap();
            }
            let tables = [
                ("cell_rise", &timing.cell_rise),
                ("cell_fall", &timing.cell_fall),
                ("rise_transition", &timing.rise_transition),
                ("fall_transition", &timing.fall_transition),
                ("rise_constraint", &timing.rise_constraint),
                ("fall_constraint", &timing.fall_constraint),
            ];
            for (name, found) in tables {
                if let Some(found) = found {
                    table(out, name, found, &what)?;
                }
            }
        }
        for power in &pin.power {
            writeln!(out, "power {}", power.related_pin.as_deref().unwrap_or("-")).unwrap();
            table(out, "rise_power", &power.rise_power, &what)?;
            table(out, "fall_power", &power.fall_power, &what)?;
        }
    }
    for state in &cell.leakage {
        writeln!(out, "leakage {} {}", value(state.value, &what)?, state.when).unwrap();
    }
    if let Some(register) = &cell.register {
        writeln!(out, "register {} {}", register.state, register.state_inverted).unwrap();
        if register.storage != Storage::Flop {
            writeln!(out, "storage {}", storage_group(register.storage)).unwrap();
        }
        writeln!(out, "clocked_on {}", register.clocked_on).unwrap();
        writeln!(out, "next_state {}", register.next_state).unwrap();
        if let Some(clear) = &register.clear {
            writeln!(out, "clear {}", clear).unwrap();
        }
    }
    Ok(())
}

/// The text of a kit cell's file.
pub fn render(figures: &KitFigures, command: &str) -> Result<String> {
    let name = &figures.cell;
    let rule = format!("# {}", "-".repeat(66));
    let mut out = format!("{}\n# {}.txt    Kit cell figures for the datasheets\n{}\n", rule, name, rule);
    writeln!(out, "# Generated by {} on the cell's extracted layout with the\n# characteriser of adslice, and not to be edited.\n", command).unwrap();
    writeln!(out, "kit {}", name).unwrap();
    for (corner, cell) in &figures.corners {
        if cell.name != *name {
            fail!("{}: the figures at {} belong to {}", name, corner.name, cell.name);
        }
        cell_lines(&mut out, corner, cell)?;
    }
    for race in &figures.races {
        let what = format!("{} race at {}", name, race.corner);
        if race.cell != *name {
            fail!("{}: the race belongs to {}", what, race.cell);
        }
        let numbers = values(&[race.data_transition_ps, race.hold_ps, race.clock_to_q_ps, race.margin_ps], &what)?;
        writeln!(out, "race {} {}", race.corner, numbers).unwrap();
    }
    for chain in &figures.chains {
        let what = format!("{} chain at {}", name, chain.corner);
        if chain.cell != *name {
            fail!("{}: the chain belongs to {}", what, chain.cell);
        }
        writeln!(out, "chain {} {} {}", chain.corner, value(chain.skew_ps, &what)?, chain.errors).unwrap();
    }
    for (corner, tolerance) in &figures.tolerances {
        let what = format!("{} tolerance at {}", name, corner);
        if tolerance.cell != *name {
            fail!("{}: the search belongs to {}", what, tolerance.cell);
        }
        let kept = match tolerance.kept_ps {
            Some(kept) => value(kept, &what)?,
            None => "none".into(),
        };
        writeln!(out, "tolerance {} {} {} {}", corner, kept, value(tolerance.lost_ps, &what)?, tolerance.trials).unwrap();
    }
    for energy in &figures.energies {
        let what = format!("{} energy with {}", name, energy.state.text());
        if energy.cell != *name {
            fail!("{}: the energy belongs to {}", what, energy.cell);
        }
        writeln!(out, "energy {} {} {}", energy.state.word(), value(energy.internal_fj, &what)?, value(energy.pin_fj, &what)?).unwrap();
    }
    out.push_str("end\n");
    Ok(out)
}

pub fn write(figures: &KitFigures, command: &str, path: &Path) -> Result<()> {
    let text = render(figures, command)?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text)?;
    Ok(())
}

// ------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------

/// What a table line fills: the last timing group or the last internal power of the last pin.
#[derive(Clone, Copy, PartialEq)]
enum Scope {
    Pin,
    Timing,
    Power,
}

fn empty_table() -> Table {
    Table { index_1: Vec::new(), index_2: Vec::new(), values: Vec::new() }
}

fn timing_slot<'t>(timing: &'t mut Timing, name: &str) -> &'t mut Option<Table> {
    match name {
        "cell_rise" => &mut timing.cell_rise,
        "cell_fall" => &mut timing.cell_fall,
        "rise_transition" => &mut timing.rise_transition,
        "fall_transition" => &mut timing.fall_transition,
        "rise_constraint" => &mut timing.rise_constraint,
        _ => &mut timing.fall_constraint,
    }
}

fn power_slot<'t>(power: &'t mut InternalPower, name: &str) -> &'t mut Table {
    if name == "rise_power" {
        &mut power.rise_power
    } else {
        &mut power.fall_power
    }
}

struct Reader<'a> {
    what: &'a str,
    number: usize,
    line: &'a str,
    figures: Option<KitFigures>,
    scope: Option<Scope>,
    table: Option<&'static str>,
}

impl<'a> Reader<'a> {
    fn error<T>(&self, message: &str) -> Result<T> {
        fail!("{} line {}: {} in '{}'", self.what, self.number, message, self.line)
    }

    fn number(&self, word: &str) -> Result<f64> {
        match word.parse::<f64>() {
            Ok(found) if found.is_finite() => Ok(found),
            _ => self.error(&format!("'{}' is not a finite number", word)),
        }
    }

    fn count(&self, word: &str) -> Result<usize> {
        match word.parse::<usize>() {
            Ok(found) => Ok(found),
            Err(_) => self.error(&format!("'{}' is not a count", word)),
        }
    }

    /// The words of the line after its keyword, exactly as many as asked.
    fn fields<'b>(&self, rest: &'b str, wanted: usize) -> Result<Vec<&'b str>> {
        let words: Vec<&str> = rest.split_whitespace().collect();
        if words.len() != wanted {
            return self.error(&format!("{} fields where {} are wanted", words.len(), wanted));
        }
        Ok(words)
    }

    fn figures(&mut self) -> Result<&mut KitFigures> {
        if self.figures.is_none() {
            return self.error("no kit line before it");
        }
        Ok(self.figures.as_mut().unwrap())
    }

    fn cell(&mut self) -> Result<&mut CellData> {
        if self.figures.as_ref().map_or(true, |figures| figures.corners.is_empty()) {
            return self.error("no corner line before it");
        }
        Ok(&mut self.figures.as_mut().unwrap().corners.last_mut().unwrap().1)
    }

    fn pin(&mut self) -> Result<&mut PinData> {
        if self.cell()?.pins.is_empty() {
            return self.error("no pin line before it");
        }
        Ok(self.cell()?.pins.last_mut().unwrap())
    }

    fn timing(&mut self) -> Result<&mut Timing> {
        if self.scope != Some(Scope::Timing) {
            return self.error("no timing line before it");
        }
        Ok(self.pin()?.timing.last_mut().unwrap())
    }

    fn register(&mut self) -> Result<&mut Register> {
        if self.cell()?.register.is_none() {
            return self.error("no register line before it");
        }
        Ok(self.cell()?.register.as_mut().unwrap())
    }

    /// The table that the last table line opened.
    fn current_table(&mut self) -> Result<&mut Table> {
        let Some(name) = self.table else {
            return self.error("no table line before it");
        };
        let scope = self.scope;
        let pin = self.pin()?;
        Ok(match scope {
            Some(Scope::Timing) => timing_slot(pin.timing.last_mut().unwrap(), name).as_mut().unwrap(),
            _ => power_slot(pin.power.last_mut().unwrap(), name),
        })
    }

    /// Opens an empty table in the last timing or power group. A table given twice fails.
    fn open_table(&mut self, rest: &str) -> Result<()> {
        let [name] = self.fields(rest, 1)?[..] else { unreachable!() };
        let known: &[&'static str] = match self.scope {
            Some(Scope::Timing) => &TIMING_TABLES,
            Some(Scope::Power) => &POWER_TABLES,
            _ => return self.error("a table outside a timing or power group"),
        };
        let Some(&name) = known.iter().find(|known| **known == name) else {
            return self.error(&format!("'{}' is no table of this group", name));
        };
        let scope = self.scope;
        let pin = self.pin()?;
        let filled = match scope {
            Some(Scope::Timing) => timing_slot(pin.timing.last_mut().unwrap(), name).replace(empty_table()).is_some(),
            _ => !power_slot(pin.power.last_mut().unwrap(), name).index_1.is_empty(),
        };
        if filled {
            return self.error(&format!("a second {} table", name));
        }
        self.table = Some(name);
        Ok(())
    }

    fn line(&mut self, keyword: &str, rest: &str) -> Result<()> {
        if !matches!(keyword, "index_1" | "index_2" | "values") {
            self.table = None;
        }
        match keyword {
            "kit" => {
                let [name] = self.fields(rest, 1)?[..] else { unreachable!() };
                if self.figures.is_some() {
                    return self.error("a second kit line");
                }
                self.figures = Some(KitFigures::new(name));
            }
            "corner" => {
                let [name, process, vdd, temp] = self.fields(rest, 4)?[..] else { unreachable!() };
                let corner = Corner { name: name.into(), process: process.into(), vdd: self.number(vdd)?, temp: self.number(temp)? };
                let figures = self.figures()?;
                if figures.corners.iter().any(|(found, _)| found.name == name) {
                    return self.error("a second set of figures at this corner");
                }
                let cell = CellData { name: figures.cell.clone(), area: f64::NAN, pins: Vec::new(), leakage: Vec::new(), register: None };
                figures.corners.push((corner, cell));
                self.scope = None;
            }
            "area" => {
                let [area] = self.fields(rest, 1)?[..] else { unreachable!() };
                let area = self.number(area)?;
                let cell = self.cell()?;
                if !cell.area.is_nan() {
                    return self.error("a second area");
                }
                cell.area = area;
            }
            "pin" => {
                let [name, direction, role] = self.fields(rest, 3)?[..] else { unreachable!() };
                let direction = match direction {
                    "input" => PinDirection::Input,
                    "output" => PinDirection::Output,
                    _ => return self.error(&format!("'{}' is not input or output", direction)),
                };
                let clock = match role {
                    "clock" => true,
                    "signal" => false,
                    _ => return self.error(&format!("'{}' is not clock or signal", role)),
                };
                self.cell()?.pins.push(PinData {
                    name: name.into(),
                    direction,
                    clock,
                    capacitance: None,
                    rise_capacitance: None,
                    fall_capacitance: None,
                    function: None,
                    max_capacitance: None,
                    pulse_clock: None,
                    timing: Vec::new(),
                    power: Vec::new(),
                });
                self.scope = Some(Scope::Pin);
            }
            "capacitance" | "rise_capacitance" | "fall_capacitance" | "max_capacitance" => {
                let [found] = self.fields(rest, 1)?[..] else { unreachable!() };
                let found = self.number(found)?;
                let pin = self.pin()?;
                let slot = match keyword {
                    "capacitance" => &mut pin.capacitance,
                    "rise_capacitance" => &mut pin.rise_capacitance,
                    "fall_capacitance" => &mut pin.fall_capacitance,
                    _ => &mut pin.max_capacitance,
                };
                let taken = slot.replace(found).is_some();
                if taken {
                    return self.error(&format!("a second {}", keyword));
                }
            }
            "function" => {
                let text = rest.trim().to_string();
                if self.pin()?.function.replace(text).is_some() {
                    return self.error("a second function");
                }
            }
            "pulse_clock" => {
                let [name] = self.fields(rest, 1)?[..] else { unreachable!() };
                let Some(&kind) = [PulseClock::RiseTriggeredHighPulse, PulseClock::RiseTriggeredLowPulse].iter().find(|found| pulse_clock_name(**found) == name) else {
                    return self.error(&format!("'{}' is not a pulse_clock kind", name));
                };
                if self.pin()?.pulse_clock.replace(kind).is_some() {
                    return self.error("a second pulse_clock");
                }
            }
            "timing" => {
                let [related, kind] = self.fields(rest, 2)?[..] else { unreachable!() };
                let Some(&timing_type) = TIMING_TYPES.iter().find(|found| timing_type_name(**found) == kind) else {
                    return self.error(&format!("'{}' is not a timing type", kind));
                };
                self.pin()?.timing.push(Timing {
                    related_pin: related.into(),
                    timing_type,
                    sense: None,
                    when: None,
                    cell_rise: None,
                    cell_fall: None,
                    rise_transition: None,
                    fall_transition: None,
                    rise_constraint: None,
                    fall_constraint: None,
                });
                self.scope = Some(Scope::Timing);
            }
            "sense" => {
                let [name] = self.fields(rest, 1)?[..] else { unreachable!() };
                let Some(&sense) = SENSES.iter().find(|found| sense_name(**found) == name) else {
                    return self.error(&format!("'{}' is not a timing sense", name));
                };
                if self.timing()?.sense.replace(sense).is_some() {
                    return self.error("a second sense");
                }
            }
            "when" => {
                let text = rest.trim().to_string();
                if self.timing()?.when.replace(text).is_some() {
                    return self.error("a second when");
                }
            }
            "power" => {
                let [related] = self.fields(rest, 1)?[..] else { unreachable!() };
                let related_pin = if related == "-" { None } else { Some(related.to_string()) };
                self.pin()?.power.push(InternalPower { related_pin, rise_power: empty_table(), fall_power: empty_table() });
                self.scope = Some(Scope::Power);
            }
            "table" => self.open_table(rest)?,
            "index_1" | "index_2" => {
                let numbers = rest.split_whitespace().map(|word| self.number(word)).collect::<Result<Vec<f64>>>()?;
                let first = keyword == "index_1";
                let table = self.current_table()?;
                let slot = if first { &mut table.index_1 } else { &mut table.index_2 };
                if !slot.is_empty() || !table.values.is_empty() {
                    return self.error(&format!("{} out of place", keyword));
                }
                *slot = numbers;
            }
            "values" => {
                let numbers = rest.split_whitespace().map(|word| self.number(word)).collect::<Result<Vec<f64>>>()?;
                self.current_table()?.values.push(numbers);
            }
            "leakage" => {
                let Some((found, when)) = rest.trim().split_once(' ') else {
                    return self.error("a leakage without its state");
                };
                let found = self.number(found)?;
                self.cell()?.leakage.push(Leakage { when: when.trim().to_string(), value: found });
            }
            "register" => {
                let [state, state_inverted] = self.fields(rest, 2)?[..] else { unreachable!() };
                let register = Register { storage: Storage::Flop, state: state.into(), state_inverted: state_inverted.into(), clocked_on: String::new(), next_state: String::new(), clear: None };
                if self.cell()?.register.replace(register).is_some() {
                    return self.error("a second register");
                }
            }
            "clocked_on" | "next_state" => {
                let text = rest.trim().to_string();
                let register = self.register()?;
                let slot = if keyword == "clocked_on" { &mut register.clocked_on } else { &mut register.next_state };
                if !slot.is_empty() {
                    return self.error(&format!("a second {}", keyword));
                }
                *slot = text;
            }
            "storage" => {
                let [name] = self.fields(rest, 1)?[..] else { unreachable!() };
                let storage = match name {
                    "latch" => Storage::Latch,
                    _ => return self.error(&format!("'{}' is not a storage kind other than ff", name)),
                };
                let register = self.register()?;
                if register.storage != Storage::Flop {
                    return self.error("a second storage");
                }
                register.storage = storage;
            }
            "clear" => {
                let text = rest.trim().to_string();
                if self.register()?.clear.replace(text).is_some() {
                    return self.error("a second clear");
                }
            }
            "race" => {
                let [corner, data, hold, clock, margin] = self.fields(rest, 5)?[..] else { unreachable!() };
                let race = Race {
                    cell: self.figures()?.cell.clone(),
                    corner: corner.into(),
                    data_transition_ps: self.number(data)?,
                    hold_ps: self.number(hold)?,
                    clock_to_q_ps: self.number(clock)?,
                    margin_ps: self.number(margin)?,
                };
                if (race.margin_ps - (race.clock_to_q_ps - race.hold_ps)).abs() > 1e-6 {
                    return self.error("the margin is not CLK to Q less the hold");
                }
                let figures = self.figures()?;
                if figures.races.iter().any(|found| found.corner == race.corner) {
                    return self.error("a second race at this corner");
                }
                figures.races.push(race);
            }
            "chain" => {
                let [corner, skew, errors] = self.fields(rest, 3)?[..] else { unreachable!() };
                let chain = ChainResult { cell: self.figures()?.cell.clone(), corner: corner.into(), skew_ps: self.number(skew)?, errors: self.count(errors)? };
                let figures = self.figures()?;
                if figures.chains.iter().any(|found| found.corner == chain.corner) {
                    return self.error("a second chain at this corner");
                }
                figures.chains.push(chain);
            }
            "tolerance" => {
                let [corner, kept, lost, trials] = self.fields(rest, 4)?[..] else { unreachable!() };
                let kept_ps = if kept == "none" { None } else { Some(self.number(kept)?) };
                let lost_ps = self.number(lost)?;
                if kept_ps.map_or(false, |kept| !(kept < lost_ps)) {
                    return self.error("the delay kept is not below the delay lost");
                }
                let tolerance = Tolerance { cell: self.figures()?.cell.clone(), kept_ps, lost_ps, trials: self.count(trials)? };
                let figures = self.figures()?;
                if figures.tolerances.iter().any(|(found, _)| found == corner) {
                    return self.error("a second search at this corner");
                }
                figures.tolerances.push((corner.to_string(), tolerance));
            }
            "energy" => {
                let [word, internal, pin] = self.fields(rest, 3)?[..] else { unreachable!() };
                let Some(&state) = DataState::ALL.iter().find(|state| state.word() == word) else {
                    return self.error(&format!("'{}' is not a data state", word));
                };
                let energy = ClockEnergy { cell: self.figures()?.cell.clone(), state, internal_fj: self.number(internal)?, pin_fj: self.number(pin)? };
                let figures = self.figures()?;
                if figures.energies.iter().any(|found| found.state == state) {
                    return self.error("a second energy in this data state");
                }
                figures.energies.push(energy);
            }
            _ => return self.error(&format!("unknown keyword '{}'", keyword)),
        }
        Ok(())
    }
}

/// Reads the text of a kit cell's file. A line out of place, a value that is not a finite
/// number, a cell that the Liberty writer would refuse or a file cut short fails.
pub fn parse(text: &str, what: &str) -> Result<KitFigures> {
    let mut reader = Reader { what, number: 0, line: "", figures: None, scope: None, table: None };
    let mut ended = false;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        reader.number = index + 1;
        reader.line = trimmed;
        if ended {
            return reader.error("text after the end line");
        }
        if trimmed == "end" {
            ended = true;
            continue;
        }
        let (keyword, rest) = trimmed.split_once(' ').unwrap_or((trimmed, ""));
        reader.line(keyword, rest)?;
    }
    let Some(figures) = reader.figures else {
        fail!("{}: no kit line", what);
    };
    if !ended {
        fail!("{}: no end line, so the file is cut short", what);
    }
    if figures.corners.is_empty() {
        fail!("{}: no corner", what);
    }
    for (corner, cell) in &figures.corners {
        if let Err(error) = check_cell(cell) {
            fail!("{} at {}: {}", what, corner.name, error);
        }
    }
    Ok(figures)
}

/// Reads the committed file of a kit cell.
pub fn read(path: &Path) -> Result<KitFigures> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(_) => fail!("{}: no kit figures; run make kit", path.display()),
    };
    let figures = parse(&text, &path.display().to_string())?;
    let named = path.file_stem().map(|stem| stem.to_string_lossy().to_string());
    if named.as_deref() != Some(figures.cell.as_str()) {
        fail!("{}: the file holds the figures of {}", path.display(), figures.cell);
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::liberty::tests::{flop, nand};

    fn corner(name: &str, process: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: name.into(), process: process.into(), vdd, temp }
    }

    fn named(mut cell: CellData, name: &str) -> CellData {
        cell.name = name.into();
        cell
    }

    /// A flip-flop with every kind of figure, some of them awkward in decimal
    fn flop_figures() -> KitFigures {
        let mut figures = KitFigures::new("kitflop");
        let mut typical = named(flop(), "kitflop");
        typical.area = 20.0192;
        typical.pins[0].capacitance = Some(0.1 + 0.2);
        typical.leakage[0].value = 1e-20;
        let mut slow = typical.clone();
        slow.leakage[0].value = 123456.789e-3;
        figures.corners.push((corner("tt_025C_1v80", "tt", 1.8, 25.0), typical));
        figures.corners.push((corner("ss_100C_1v60", "ss", 1.6, 100.0), slow));
        for (name, hold) in [("tt_025C_1v80", -60.123456789), ("ff_n40C_1v95", -0.1)] {
            figures.races.push(Race { cell: "kitflop".into(), corner: name.into(), data_transition_ps: 120.0 / 7.0, hold_ps: hold, clock_to_q_ps: 300.0, margin_ps: 300.0 - hold });
            figures.chains.push(ChainResult { cell: "kitflop".into(), corner: name.into(), skew_ps: 100.0, errors: 3 });
        }
        figures.tolerances.push(("tt_025C_1v80".into(), Tolerance { cell: "kitflop".into(), kept_ps: Some(320.0), lost_ps: 330.0, trials: 8 }));
        for (state, internal) in DataState::ALL.into_iter().zip([40.1, 2.0 / 3.0, 45.0]) {
            figures.energies.push(ClockEnergy { cell: "kitflop".into(), state, internal_fj: internal, pin_fj: 9.0 });
        }
        figures
    }

    fn buffer_figures() -> KitFigures {
        let mut figures = KitFigures::new("kitnand");
        figures.corners.push((corner("tt_025C_1v80", "tt", 1.8, 25.0), named(nand(), "kitnand")));
        figures
    }

    fn error(text: &str) -> String {
        match parse(text, "file") {
            Ok(_) => panic!("parsed:\n{}", text),
            Err(error) => error.0,
        }
    }

    #[test]
    fn every_value_reads_back_as_written() {
        for figures in [flop_figures(), buffer_figures()] {
            let text = render(&figures, COMMAND).unwrap();
            let back = parse(&text, "file").unwrap();
            assert_eq!(back, figures);
            assert_eq!(render(&back, COMMAND).unwrap(), text);
        }
        let back = parse(&render(&flop_figures(), COMMAND).unwrap(), "file").unwrap();
        assert_eq!(back.corners[0].1.pins[0].capacitance.unwrap().to_bits(), (0.1f64 + 0.2).to_bits());
        assert_eq!(back.corners[0].1.leakage[0].value.to_bits(), 1e-20f64.to_bits());
        assert_eq!(back.energies[1].internal_fj.to_bits(), (2.0f64 / 3.0).to_bits());
    }

    #[test]
    fn header_names_the_command() {
        let text = render(&buffer_figures(), COMMAND).unwrap();
        assert!(text.starts_with("# ------"), "{}", text);
        assert!(text.contains("# Generated by adslice kit (make kit)"), "{}", text);
        assert!(text.ends_with("\nend\n"), "{}", text);
    }

    #[test]
    fn garbled_lines_fail() {
        let text = render(&flop_figures(), COMMAND).unwrap();
        let first_values = text.lines().find(|line| line.starts_with("values ")).unwrap().to_string();
        let bad = [
            (text.replacen("area 20.0192", "area 20,0192", 1), "not a finite number"),
            (text.replacen("area 20.0192", "area NaN", 1), "not a finite number"),
            (text.replacen("area 20.0192\n", "", 1), "area"),
            (text.replacen("area 20.0192", "area 20.0192\narea 20.0192", 1), "a second area"),
            (text.replacen("\nend\n", "\n", 1), "cut short"),
            (format!("{}race tt_025C_1v80 1 2 3 1\n", text), "after the end line"),
            (text.replacen("kit kitflop", "kit kitflop\nkit kitflop", 1), "a second kit line"),
            (text.replacen("kit kitflop\n", "", 1), "no kit line before it"),
            (text.replacen("corner ss_100C_1v60", "corner tt_025C_1v80", 1), "a second set of figures"),
            (text.replacen("corner tt_025C_1v80 tt 1.8 25", "corner tt_025C_1v80 tt 1.8", 1), "3 fields where 4"),
            (text.replacen(&first_values, &first_values.rsplitn(2, ' ').nth(1).unwrap().to_string(), 1), "values"),
            (text.replacen(&first_values, &format!("{}\n{}", first_values, first_values), 1), "values"),
            (text.replacen("table cell_rise", "table cell_rise_power", 1), "no table of this group"),
            (text.replacen("pin ", "pins ", 1), "unknown keyword"),
            (text.replacen("timing CLK rising_edge", "timing CLK rising", 1), "not a timing type"),
            (text.replacen("race tt_025C_1v80", "race tt_025C_1v80 1", 1), "fields"),
            (text.replacen("chain ff_n40C_1v95 100 3", "chain ff_n40C_1v95 100 three", 1), "not a count"),
            (text.replacen("tolerance tt_025C_1v80 320 330", "tolerance tt_025C_1v80 330 320", 1), "not below"),
            (text.replacen("energy high", "energy hot", 1), "not a data state"),
            (text.replacen("energy high", "energy low", 1), "a second energy"),
        ];
        for (text, message) in bad {
            let found = error(&text);
            assert!(found.contains(message), "'{}' lacks '{}'", found, message);
        }

        // A race whose margin was edited alone
        let race = text.lines().find(|line| line.starts_with("race tt_025C_1v80")).unwrap();
        let edited: Vec<String> = race.split(' ').enumerate().map(|(index, word)| if index == 5 { "360.2".to_string() } else { word.to_string() }).collect();
        assert!(error(&text.replacen(race, &edited.join(" "), 1)).contains("margin"));
        assert!(error("").contains("no kit line"));
        assert!(error("kit kitflop\nend\n").contains("no corner"));
    }

    #[test]
    fn a_cell_that_the_liberty_writer_refuses_fails() {
        let text = render(&buffer_figures(), COMMAND).unwrap();
        let function = text.lines().find(|line| line.starts_with("function ")).unwrap();
        assert!(error(&text.replacen(function, "function !(A &", 1)).contains("function"));
        let without: String = text.lines().filter(|line| !line.starts_with("leakage ")).map(|line| format!("{}\n", line)).collect();
        assert!(error(&without).contains("no leakage state"));
    }

    #[test]
    fn unwritable_figures_fail() {
        let mut figures = flop_figures();
        figures.corners[1].1.area = f64::INFINITY;
        assert!(render(&figures, COMMAND).is_err());
        let mut figures = flop_figures();
        figures.races[0].cell = "other".into();
        assert!(render(&figures, COMMAND).is_err());
        let mut figures = flop_figures();
        figures.corners[0].1.name = "other".into();
        assert!(render(&figures, COMMAND).is_err());
    }

    #[test]
    fn a_missing_file_or_one_named_for_another_cell_fails() {
        let dir = std::env::temp_dir().join(format!("adslice-kit-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        assert!(read(&path(&dir, "kitflop")).unwrap_err().0.contains("run make kit"));
        write(&flop_figures(), COMMAND, &path(&dir, "kitflop")).unwrap();
        assert_eq!(read(&path(&dir, "kitflop")).unwrap(), flop_figures());
        std::fs::copy(path(&dir, "kitflop"), path(&dir, "kitnand")).unwrap();
        assert!(read(&path(&dir, "kitnand")).unwrap_err().0.contains("holds the figures of kitflop"));
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn a_corner_of_other_settings_or_none_is_refused() {
        let figures = flop_figures();
        assert!(figures.at(&corner("tt_025C_1v80", "tt", 1.8, 25.0)).is_ok());
        assert!(figures.at(&corner("tt_025C_1v80", "tt", 1.8, 27.0)).unwrap_err().0.contains("run make kit"));
        assert!(figures.at(&corner("tt_025C_1v80", "ss", 1.8, 25.0)).is_err());
        assert!(figures.at(&corner("ff_100C_1v95", "ff", 1.95, 100.0)).unwrap_err().0.contains("no kit figures"));
    }
}
