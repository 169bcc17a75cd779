// ------------------------------------------------------------------
// pulsed.rs    Datasheets of the pulsed latch and its generator
// ------------------------------------------------------------------

use super::datasheet::{devices, flop_figures, list_table, middle, pin, section, three, timing, title, FlopFigures};
use super::model::*;
use super::KIT_PREFIX;
use crate::cells::Record;
use crate::{fail, Result};
use std::fmt::Write;

// ------------------------------------------------------------------
// Column wiring and goals
// ------------------------------------------------------------------

/// Capacitance of one met2 clock line of a column over one 2.72 um row (fF)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RowLine {
    pub ground_ff: f64,
    pub coupling_ff: f64,
}

impl RowLine {
    /// The load that one line sees per row. P and PB switch in opposite senses, so the
    /// coupling between them counts twice.
    pub fn effective_ff(&self) -> f64 {
        self.ground_ff + 2.0 * self.coupling_ff
    }
}

// Magic's sky130A.tech (libs.tech/magic), first extraction style, as the pulse sizing bench
// takes it: met2 0.14 um wide with the lines at 0.46 um pitch. Ground is 17.5 aF/um2 of area
// and 37.76 aF/um of perimeter on both long sides, and the sidewall coupling is 50 aF/um over
// a 0.32 um gap plus the 0.3 um offset.
pub const MET2_ROW: RowLine = RowLine { ground_ff: 0.212, coupling_ff: 0.219 };

/// Rows of the accumulator's column
pub const COLUMN_ROWS: usize = 8;

/// Largest clock energy per bit of the column over that of the kit's dfxtp_1
pub const ENERGY_GOAL: f64 = 0.35;

pub fn kit_flop() -> String {
    format!("{}dfxtp_1", KIT_PREFIX)
}

/// One corner of the pulsed cells and of the kit cells they are set beside.
pub struct PulsedCorner<'a> {
    pub corner: &'a Corner,
    pub latch: &'a CellData,
    pub generator: &'a CellData,
    pub kit_latch: &'a CellData,
    pub kit_flop: &'a CellData,
}

// ------------------------------------------------------------------
// Reading the tables
// ------------------------------------------------------------------

fn capacitance(cell: &CellData, name: &str) -> Result<f64> {
    match pin(cell, name)?.capacitance {
        Some(value) => Ok(value),
        None => fail!("{}: pin {} has no capacitance", cell.name, name),
    }
}

fn required<'a>(cell: &CellData, which: &str, table: &'a Option<Table>) -> Result<&'a Table> {
    match table {
        Some(table) => Ok(table),
        None => fail!("{}: no {} table", cell.name, which),
    }
}

/// Internal energy of an input pin's first power group, rise plus fall at the middle (pJ).
fn pin_energy(cell: &CellData, name: &str) -> Result<f64> {
    match pin(cell, name)?.power.first() {
        Some(power) => Ok(middle(&power.rise_power) + middle(&power.fall_power)),
        None => fail!("{}: pin {} has no internal power", cell.name, name),
    }
}

/// The middle row of a table read at a load (pF) between its first and last columns,
/// linearly between the two columns around it.
pub fn at_load(table: &Table, load: f64) -> Result<f64> {
    let row = &table.values[table.values.len() / 2];
    let loads = &table.index_2;
    if loads.len() < 2 || row.len() != loads.len() {
        fail!("a table of {} loads and {} values cannot be read by load", loads.len(), row.len());
    }
    if !(load >= loads[0] && load <= loads[loads.len() - 1]) {
        fail!("load {} pF lies outside the tables, {} to {} pF", load, loads[0], loads[loads.len() - 1]);
    }
    let upper = loads.iter().position(|&value| value >= load).unwrap_or(loads.len() - 1).max(1);
    let (x0, x1) = (loads[upper - 1], loads[upper]);
    Ok(row[upper - 1] + (row[upper] - row[upper - 1]) * (load - x0) / (x1 - x0))
}

/// The edge of a pulse output from the rising clock: its start or end table, found by the
/// output edge that it times.
fn pulse_edge<'a>(cell: &'a CellData, output: &str, rising: bool) -> Result<&'a Table> {
    let found = pin(cell, output)?.timing.iter().filter(|entry| entry.related_pin == "CLK" && entry.timing_type == TimingType::Combinational).find_map(|entry| {
        if rising {
            entry.cell_rise.as_ref()
        } else {
            entry.cell_fall.as_ref()
        }
    });
    match found {
        Some(table) => Ok(table),
        None => fail!("{}: no arc from CLK to {} {}", cell.name, output, if rising { "rising" } else { "falling" }),
    }
}

fn every_value(table: &Table) -> impl Iterator<Item = f64> + '_ {
    table.values.iter().flatten().copied()
}

/// Least and largest leakage over the states (pW).
pub fn leakage_range(cell: &CellData) -> Result<(f64, f64)> {
    if cell.leakage.is_empty() {
        fail!("{}: no leakage state", cell.name);
    }
    let least = cell.leakage.iter().map(|state| state.value).fold(f64::INFINITY, f64::min);
    let largest = cell.leakage.iter().map(|state| state.value).fold(f64::NEG_INFINITY, f64::max);
    Ok((least * 1e3, largest * 1e3))
}

// ------------------------------------------------------------------
// Latch figures
// ------------------------------------------------------------------

/// Figures of a latch at the middle of its tables, in ps, fF and pW.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchFigures {
    pub data_to_q: (f64, f64),
    pub enable_to_q: (f64, f64),
    pub setup: (f64, f64),
    pub hold: (f64, f64),
    pub width_high: f64,
    pub data_capacitance: f64,
    pub enable_capacitance: f64,
    pub enable_bar_capacitance: Option<f64>,
    pub leakage: (f64, f64),
}

pub fn latch_figures(cell: &CellData, enable: &str, enable_bar: Option<&str>) -> Result<LatchFigures> {
    let data_arc = timing(cell, "Q", "D", TimingType::Combinational)?;
    let enable_arc = timing(cell, "Q", enable, TimingType::RisingEdge)?;
    let setup = timing(cell, "D", enable, TimingType::SetupFalling)?;
    let hold = timing(cell, "D", enable, TimingType::HoldFalling)?;
    let width = timing(cell, enable, enable, TimingType::MinPulseWidth)?;
    let ps = |which: &str, table: &Option<Table>| -> Result<f64> { Ok(middle(required(cell, which, table)?) * 1e3) };
    Ok(LatchFigures {
        data_to_q: (ps("D to Q cell_rise", &data_arc.cell_rise)?, ps("D to Q cell_fall", &data_arc.cell_fall)?),
        enable_to_q: (ps("enable to Q cell_rise", &enable_arc.cell_rise)?, ps("enable to Q cell_fall", &enable_arc.cell_fall)?),
        setup: (ps("setup rise_constraint", &setup.rise_constraint)?, ps("setup fall_constraint", &setup.fall_constraint)?),
        hold: (ps("hold rise_constraint", &hold.rise_constraint)?, ps("hold fall_constraint", &hold.fall_constraint)?),
        width_high: ps("pulse width high", &width.rise_constraint)?,
        data_capacitance: capacitance(cell, "D")? * 1e3,
        enable_capacitance: capacitance(cell, enable)? * 1e3,
        enable_bar_capacitance: match enable_bar {
            Some(name) => Some(capacitance(cell, name)? * 1e3),
            None => None,
        },
        leakage: leakage_range(cell)?,
    })
}

// ------------------------------------------------------------------
// Clock energy of a column
// ------------------------------------------------------------------

/// Loads of P and PB (pF) of a column of latches over the given number of rows.
pub fn column_loads(latch: &CellData, rows: usize, line: RowLine) -> Result<(f64, f64)> {
    let row = |name: &str| -> Result<f64> { Ok(rows as f64 * (capacitance(latch, name)? + line.effective_ff() * 1e-3)) };
    Ok((row("P")?, row("PB")?))
}

/// Clock energy per cycle of a column, by term (fJ).
#[derive(Clone, Debug, PartialEq)]
pub struct ColumnEnergy {
    pub rows: usize,
    /// C V2 of one latch's P and PB pins
    pub latch_pins_fj: f64,
    /// One latch's internal energy on P and PB
    pub latch_internal_fj: f64,
    /// The generator's internal energy, CLK included, at the column's loads
    pub generator_internal_fj: f64,
    pub generator_clock_pin_fj: f64,
    /// C V2 of both lines over the whole column
    pub lines_fj: f64,
}

impl ColumnEnergy {
    /// The generator and the lines are shared by every row.
    pub fn shared_fj(&self) -> f64 {
        (self.generator_internal_fj + self.generator_clock_pin_fj + self.lines_fj) / self.rows as f64
    }

    pub fn per_bit_fj(&self) -> f64 {
        self.latch_pins_fj + self.latch_internal_fj + self.shared_fj()
    }
}

pub fn column_energy(latch: &CellData, generator: &CellData, vdd: f64, rows: usize, line: RowLine) -> Result<ColumnEnergy> {
    if rows == 0 {
        fail!("a column needs at least one row");
    }
    let square = vdd * vdd;
    let (p_load, pb_load) = column_loads(latch, rows, line)?;

    // Each output's share of the pulse energy at its own load
    let mut generator_internal = pin_energy(generator, "CLK")?;
    for (output, load) in [("P", p_load), ("PB", pb_load)] {
        let Some(power) = pin(generator, output)?.power.iter().find(|power| power.related_pin.as_deref() == Some("CLK")) else {
            fail!("{}: no internal power of {} from CLK", generator.name, output);
        };
        let at = |table: &Table| at_load(table, load).map_err(|err| crate::Error(format!("{}: {} at the column load: {}", generator.name, output, err)));
        generator_internal += at(&power.rise_power)? + at(&power.fall_power)?;
    }

    Ok(ColumnEnergy {
        rows,
        latch_pins_fj: (capacitance(latch, "P")? + capacitance(latch, "PB")?) * square * 1e3,
        latch_internal_fj: (pin_energy(latch, "P")? + pin_energy(latch, "PB")?) * 1e3,
        generator_internal_fj: generator_internal * 1e3,
        generator_clock_pin_fj: capacitance(generator, "CLK")? * square * 1e3,
        lines_fj: 2.0 * rows as f64 * line.effective_ff() * square,
    })
}

/// Internal clock energy of a flip-flop per cycle and its CLK pin's C V2 (fJ), from the
/// Liberty tables.
pub fn flop_clock_energy(cell: &CellData, vdd: f64) -> Result<(f64, f64)> {
    Ok((pin_energy(cell, "CLK")? * 1e3, capacitance(cell, "CLK")? * vdd * vdd * 1e3))
}

/// The column's energy per bit over the flip-flop's, and whether it meets the goal.
pub fn energy_ratio(per_bit_fj: f64, flop_fj: f64) -> Result<(f64, bool)> {
    if !(flop_fj > 0.0) || !per_bit_fj.is_finite() {
        fail!("no energy ratio of {} fJ over {} fJ", per_bit_fj, flop_fj);
    }
    let ratio = per_bit_fj / flop_fj;
    Ok((ratio, ratio <= ENERGY_GOAL))
}

// ------------------------------------------------------------------
// Pulse at the latch and the loop within one pulse
// ------------------------------------------------------------------

/// A generator's pulse at given loads of P and PB, at the middle input transition (ps).
#[derive(Clone, Debug, PartialEq)]
pub struct Pulse {
    pub p_start: f64,
    pub p_end: f64,
    pub pb_start: f64,
    pub pb_end: f64,
}

impl Pulse {
    pub fn p_width(&self) -> f64 {
        self.p_end - self.p_start
    }

    pub fn pb_width(&self) -> f64 {
        self.pb_end - self.pb_start
    }

    /// PB less P at the start and at the end
    pub fn skews(&self) -> (f64, f64) {
        (self.pb_start - self.p_start, self.pb_end - self.p_end)
    }

    /// The latch opens at the earlier of P rising and PB falling and closes at the later of
    /// P falling and PB rising.
    pub fn window(&self) -> f64 {
        self.p_end.max(self.pb_end) - self.p_start.min(self.pb_start)
    }
}

pub fn pulse_at(generator: &CellData, p_load: f64, pb_load: f64) -> Result<Pulse> {
    let read = |output: &str, rising: bool, load: f64| -> Result<f64> {
        let table = pulse_edge(generator, output, rising)?;
        match at_load(table, load) {
            Ok(value) => Ok(value * 1e3),
            Err(err) => fail!("{}: {}: {}", generator.name, output, err),
        }
    };
    Ok(Pulse { p_start: read("P", true, p_load)?, p_end: read("P", false, p_load)?, pb_start: read("PB", false, pb_load)?, pb_end: read("PB", true, pb_load)? })
}

/// The shortest logic delay from a latch of a column back to a latch of the same column,
/// with its terms (ps).
#[derive(Clone, Debug, PartialEq)]
pub struct LoopDelay {
    pub pulse: Pulse,
    /// Largest hold of D against the closing edge over both D edges and the whole table
    pub hold: f64,
    /// Least P to Q over both Q edges and the whole table
    pub fastest: f64,
}

impl LoopDelay {
    pub fn shortest(&self) -> f64 {
        self.pulse.window() + self.hold - self.fastest
    }
}

pub fn loop_delay(latch: &CellData, generator: &CellData, rows: usize, line: RowLine) -> Result<LoopDelay> {
    let (p_load, pb_load) = column_loads(latch, rows, line)?;
    let pulse = pulse_at(generator, p_load, pb_load)?;
    let hold = timing(latch, "D", "P", TimingType::HoldFalling)?;
    let arc = timing(latch, "Q", "P", TimingType::RisingEdge)?;
    let mut holds = Vec::new();
    for (which, table) in [("hold rise_constraint", &hold.rise_constraint), ("hold fall_constraint", &hold.fall_constraint)] {
        holds.extend(every_value(required(latch, which, table)?));
    }
    let mut delays = Vec::new();
    for (which, table) in [("P to Q cell_rise", &arc.cell_rise), ("P to Q cell_fall", &arc.cell_fall)] {
        delays.extend(every_value(required(latch, which, table)?));
    }
    if holds.is_empty() || delays.is_empty() {
        fail!("{}: an empty hold or P to Q table", latch.name);
    }
    Ok(LoopDelay {
        pulse,
        hold: holds.into_iter().fold(f64::NEG_INFINITY, f64::max) * 1e3,
        fastest: delays.into_iter().fold(f64::INFINITY, f64::min) * 1e3,
    })
}

// ------------------------------------------------------------------
// Longest column
// ------------------------------------------------------------------

/// What one latch row adds to P and to PB, pin and line (fF), against the generator's
/// max_capacitance of each (fF).
#[derive(Clone, Debug, PartialEq)]
pub struct ColumnLimit {
    pub p_row_ff: f64,
    pub pb_row_ff: f64,
    pub p_max_ff: f64,
    pub pb_max_ff: f64,
}

impl ColumnLimit {
    /// Rows that fit on both P and PB. A load of exactly max_capacitance fits.
    pub fn rows(&self) -> usize {
        let fit = |max: f64, row: f64| (max / row * (1.0 + 1e-9)).floor() as usize;
        fit(self.p_max_ff, self.p_row_ff).min(fit(self.pb_max_ff, self.pb_row_ff))
    }
}

pub fn column_limit(latch: &CellData, generator: &CellData, line: RowLine) -> Result<ColumnLimit> {
    let mut limits = Vec::new();
    for output in ["P", "PB"] {
        match pin(generator, output)?.max_capacitance {
            Some(value) => limits.push(value * 1e3),
            None => fail!("{}: {} has no max_capacitance", generator.name, output),
        }
    }
    let (p_row, pb_row) = column_loads(latch, 1, line)?;
    Ok(ColumnLimit { p_row_ff: p_row * 1e3, pb_row_ff: pb_row * 1e3, p_max_ff: limits[0], pb_max_ff: limits[1] })
}

/// The least rows over the corners, with the index of the corner that sets it.
pub fn least_rows(limits: &[ColumnLimit]) -> Result<(usize, usize)> {
    match limits.iter().enumerate().min_by_key(|(_, limit)| limit.rows()) {
        Some((index, limit)) => Ok((limit.rows(), index)),
        None => fail!("no corner to take the longest column from"),
    }
}

// ------------------------------------------------------------------
// Datasheet of the pulsed latch
// ------------------------------------------------------------------

fn kit_sites(cell: &CellData) -> f64 {
    (cell.area / (0.46 * 2.72)).round()
}

fn device_table(out: &mut String, record: &Record) -> Result<()> {
    let mut rows = vec![vec!["Device".to_string(), "Gate".into(), "Drain".into(), "Source".into(), "Model".into(), "Width (um)".into(), "Reason".into()]];
    for device in devices(&record.netlist(), record.name)? {
        let reason = match record.reasons.iter().find(|(name, _)| *name == device.name) {
            Some((_, reason)) => reason.to_string(),
            None => fail!("{}: device {} has no stated reason for its size", record.name, device.name),
        };
        let model = device.model.trim_start_matches("sky130_fd_pr__").to_string();
        let width = if device.multiplier > 1 { format!("{} x {}", device.multiplier, device.width) } else { format!("{}", device.width) };
        rows.push(vec![device.name, device.gate, device.drain, device.source, model, width, reason]);
    }
    list_table(out, &[7, 6, 6, 6, 12, 8, 55], &rows);
    Ok(())
}

fn pin_table(out: &mut String, pins: &[(&str, &str, &str)]) {
    let mut rows = vec![vec!["Pin".to_string(), "Direction".into(), "Function".into()]];
    for (name, direction, role) in pins.iter().chain(&[("VPWR", "supply", ""), ("VGND", "ground", ""), ("VPB", "n-well", ""), ("VNB", "p-substrate", "")]) {
        rows.push(vec![name.to_string(), direction.to_string(), role.to_string()]);
    }
    list_table(out, &[15, 15, 70], &rows);
}

fn widths(first: u32, columns: usize) -> Vec<u32> {
    let mut found = vec![first];
    found.extend(std::iter::repeat((100 - first) / (columns as u32).max(1)).take(columns));
    found
}

fn optional(value: Option<f64>) -> String {
    value.map(three).unwrap_or_default()
}

/// The datasheet of a pulsed latch beside the kit's latch and flip-flop, with the clock
/// energy of a column of eight against the flip-flop's.
pub fn latch_cell(record: &Record, generator: &Record, sites: u32, corners: &[PulsedCorner], command: &str) -> Result<String> {
    let cell = record.name;
    let Some(first) = corners.first() else {
        fail!("{}: no corner to write the datasheet from", cell);
    };
    let (kit_latch, kit_flop) = (first.kit_latch.name.as_str(), first.kit_flop.name.as_str());
    let mut out = String::new();
    title(&mut out, cell, command);
    writeln!(out, "{}\n", record.text).unwrap();

    // Function and pins
    section(&mut out, 1, "Function and pins");
    writeln!(
        out,
        "{}. Setup and hold are characterised with PB driven as the exact complement of P. {} does not drive the pair so. At the far end of a column PB rises before P falls, and the latch driven by these edges holds D for longer than its hold_falling tables give, so the tables do not cover the latch on its own generator. The pins are listed below.\n",
        record.function, generator.name
    )
    .unwrap();
    pin_table(&mut out, &[("D", "input", "data"), ("P", "input", "enable, latch open while high"), ("PB", "input", "complement of P, latch open while low"), ("Q", "output", "stored value")]);

    // Size and devices
    section(&mut out, 2, "Size and devices");
    writeln!(out, "The table below compares the width of the cell with the kit cells that it is set beside. Every cell is one 2.72 um row high.\n").unwrap();
    let mut rows = vec![vec!["Cell".to_string(), "Sites".into(), "Width (um)".into(), "Area (um2)".into()]];
    rows.push(vec![cell.to_string(), sites.to_string(), three(sites as f64 * 0.46), format!("{}", first.latch.area)]);
    for kit in [first.kit_latch, first.kit_flop] {
        let count = kit_sites(kit);
        rows.push(vec![kit.name.clone(), format!("{}", count), three(count * 0.46), format!("{}", kit.area)]);
    }
    list_table(&mut out, &[40, 20, 20, 20], &rows);
    writeln!(out, "The devices are those of the hand-written netlist, and the table gives the reason for each size.\n").unwrap();
    device_table(&mut out, record)?;

    // Figures
    section(&mut out, 3, "Figures at the middle of the grid");
    writeln!(
        out,
        "The table gives the delays at an input transition of 0.1225 ns and a load of 9.0 fF, and the constraints and shortest pulse at 0.5 ns on both pins, from the characterisation of the extracted layouts. The kit cells are characterised in the same run. Setup and hold of a latch are taken against its closing edge (P or GATE falling) and those of {} against the rising CLK. The enable of {} is P and that of {} is GATE, and both are timed to Q from the opening edge.\n",
        kit_flop, cell, kit_latch
    )
    .unwrap();
    let mut header = vec!["Figure".to_string()];
    let mut latches = Vec::new();
    let mut flops: Vec<FlopFigures> = Vec::new();
    let mut flop_leakage = Vec::new();
    for entry in corners {
        for name in [cell, kit_latch, kit_flop] {
            header.push(format!("{} at {}", name, entry.corner.name));
        }
        latches.push((latch_figures(entry.latch, "P", Some("PB"))?, latch_figures(entry.kit_latch, "GATE", None)?));
        flops.push(flop_figures(entry.kit_flop, entry.corner.vdd)?);
        flop_leakage.push(leakage_range(entry.kit_flop)?);
    }
    let mut table = vec![header];
    type Pick<'a> = &'a dyn Fn(&LatchFigures) -> Option<f64>;
    let mut line = |label: &str, latch: Pick, flop: &dyn Fn(&FlopFigures, (f64, f64)) -> Option<f64>| {
        let mut row = vec![label.to_string()];
        for (index, (ours, kit)) in latches.iter().enumerate() {
            row.extend([optional(latch(ours)), optional(latch(kit)), optional(flop(&flops[index], flop_leakage[index]))]);
        }
        table.push(row);
    };
    line("D to Q, Q rising (ps)", &|f| Some(f.data_to_q.0), &|_, _| None);
    line("D to Q, Q falling (ps)", &|f| Some(f.data_to_q.1), &|_, _| None);
    line("P (GATE, CLK) to Q, Q rising (ps)", &|f| Some(f.enable_to_q.0), &|f, _| Some(f.clock_to_q_rise));
    line("P (GATE, CLK) to Q, Q falling (ps)", &|f| Some(f.enable_to_q.1), &|f, _| Some(f.clock_to_q_fall));
    line("Setup, D rising (ps)", &|f| Some(f.setup.0), &|f, _| Some(f.setup_rise));
    line("Setup, D falling (ps)", &|f| Some(f.setup.1), &|f, _| Some(f.setup_fall));
    line("Hold, D rising (ps)", &|f| Some(f.hold.0), &|f, _| Some(f.hold_rise));
    line("Hold, D falling (ps)", &|f| Some(f.hold.1), &|f, _| Some(f.hold_fall));
    line("Shortest P (GATE, CLK) high pulse (ps)", &|f| Some(f.width_high), &|f, _| Some(f.width_high));
    line("Shortest CLK low pulse (ps)", &|_| None, &|f, _| Some(f.width_low));
    line("D capacitance (fF)", &|f| Some(f.data_capacitance), &|f, _| Some(f.data_capacitance));
    line("P (GATE, CLK) capacitance (fF)", &|f| Some(f.enable_capacitance), &|f, _| Some(f.clock_capacitance));
    line("PB capacitance (fF)", &|f| f.enable_bar_capacitance, &|_, _| None);
    line("Leakage, least state (pW)", &|f| Some(f.leakage.0), &|_, range| Some(range.0));
    line("Leakage, largest state (pW)", &|f| Some(f.leakage.1), &|_, range| Some(range.1));
    list_table(&mut out, &widths(28, table[0].len() - 1), &table);

    // Clock energy
    section(&mut out, 4, "Clock energy of a column");
    writeln!(
        out,
        "In the accumulator one {gen} drives {rows} latches over met2 P and PB lines of {rows} x 2.72 um, side by side at the 0.46 um pitch. Each line has {ground} fF to ground and {coupling} fF to the other line per row, from the metal2 values of the kit's Magic technology file. The coupling counts twice because P and PB switch in opposite senses, so each line adds {effective} fF per row. The clock energy per bit and cycle is the C V2 of one latch's P and PB pins and the latch's internal energy on them, plus one eighth of the generator's internal energy, its CLK pin's C V2 and the C V2 of both lines. The generator's internal energy is read from its tables at the middle input transition and at the column's own loads of P and PB. Every figure comes from the Liberty tables of this run, those of {flop} included, whose clock energy is the internal energy of a rising and a falling CLK edge with D held plus the C V2 of its CLK pin. The clock energy bench of the flip-flop datasheets is not run for this figure.\n",
        gen = generator.name,
        rows = COLUMN_ROWS,
        ground = MET2_ROW.ground_ff,
        coupling = MET2_ROW.coupling_ff,
        effective = three(MET2_ROW.effective_ff()),
        flop = kit_flop
    )
    .unwrap();
    let mut energies = Vec::new();
    for entry in corners {
        let column = column_energy(entry.latch, entry.generator, entry.corner.vdd, COLUMN_ROWS, MET2_ROW)?;
        let flop = flop_clock_energy(entry.kit_flop, entry.corner.vdd)?;
        let ratio = energy_ratio(column.per_bit_fj(), flop.0 + flop.1)?;
        energies.push((column, flop, ratio));
    }
    writeln!(out, "The table gives each term per cycle at both corners, and the ratio against the goal of {}.\n", ENERGY_GOAL).unwrap();
    let mut header = vec!["Term (fJ per cycle)".to_string()];
    header.extend(corners.iter().map(|entry| entry.corner.name.clone()));
    let mut table = vec![header];
    let mut line = |label: String, pick: &dyn Fn(&(ColumnEnergy, (f64, f64), (f64, bool))) -> String| {
        let mut row = vec![label];
        row.extend(energies.iter().map(pick));
        table.push(row);
    };
    line(format!("{} P and PB pins, C V2", cell), &|(column, _, _)| three(column.latch_pins_fj));
    line(format!("{} internal energy on P and PB", cell), &|(column, _, _)| three(column.latch_internal_fj));
    line(format!("{} internal energy, whole", generator.name), &|(column, _, _)| three(column.generator_internal_fj));
    line(format!("{} CLK pin, C V2, whole", generator.name), &|(column, _, _)| three(column.generator_clock_pin_fj));
    line("P and PB lines, C V2, whole column".to_string(), &|(column, _, _)| three(column.lines_fj));
    line(format!("Shared terms over {} rows", COLUMN_ROWS), &|(column, _, _)| three(column.shared_fj()));
    line("Column, per bit".to_string(), &|(column, _, _)| three(column.per_bit_fj()));
    line(format!("{} internal clock energy", kit_flop), &|(_, flop, _)| three(flop.0));
    line(format!("{} CLK pin, C V2", kit_flop), &|(_, flop, _)| three(flop.1));
    line(format!("{} total", kit_flop), &|(_, flop, _)| three(flop.0 + flop.1));
    line("Column per bit over the flip-flop".to_string(), &|(_, _, ratio)| format!("{:.2}", ratio.0));
    line(format!("At most {}", ENERGY_GOAL), &|(_, _, ratio)| if ratio.1 { "yes".to_string() } else { "no".to_string() });
    list_table(&mut out, &widths(52, table[0].len() - 1), &table);
    for (entry, (_, _, (ratio, meets))) in corners.iter().zip(&energies) {
        let verdict = if *meets { "meets" } else { "misses" };
        writeln!(out, "At {} the column takes {:.2} of the flip-flop's clock energy per bit, so it {} the goal of {}.\n", entry.corner.name, ratio, verdict, ENERGY_GOAL).unwrap();
    }
    Ok(out.trim_end().to_string() + "\n")
}

// ------------------------------------------------------------------
// Datasheet of the pulse generator
// ------------------------------------------------------------------

/// The pulse at every column of the load tables, at the middle input transition, with the
/// loads of P and PB (fF). Both outputs are loaded together in each column of the grid.
pub fn pulse_by_load(generator: &CellData) -> Result<Vec<(f64, f64, Pulse)>> {
    let mut grids = Vec::new();
    for output in ["P", "PB"] {
        let reference = pulse_edge(generator, output, true)?;
        if pulse_edge(generator, output, false)?.index_2 != reference.index_2 {
            fail!("{}: the start and end tables of {} have different loads", generator.name, output);
        }
        grids.push(reference.index_2.clone());
    }
    if grids[0].len() != grids[1].len() {
        fail!("{}: P and PB have {} and {} loads", generator.name, grids[0].len(), grids[1].len());
    }
    let mut found = Vec::new();
    for (&p_load, &pb_load) in grids[0].iter().zip(&grids[1]) {
        found.push((p_load * 1e3, pb_load * 1e3, pulse_at(generator, p_load, pb_load)?));
    }
    Ok(found)
}

/// The datasheet of a pulse generator: its pulse over the loads, the longest column of
/// latches it drives and how a column is constrained in static timing.
pub fn generator_cell(record: &Record, latch: &Record, sites: u32, corners: &[PulsedCorner], command: &str) -> Result<String> {
    let cell = record.name;
    let Some(first) = corners.first() else {
        fail!("{}: no corner to write the datasheet from", cell);
    };
    let mut out = String::new();
    title(&mut out, cell, command);
    writeln!(out, "{}\n", record.text).unwrap();

    // Function and pins
    section(&mut out, 1, "Function and pins");
    writeln!(out, "{}. A falling edge of CLK gives no pulse. The pins are listed below.\n", record.function).unwrap();
    pin_table(&mut out, &[("CLK", "input", "clock, rising edge"), ("P", "output", "high pulse after each rising CLK"), ("PB", "output", "low pulse, the complement of P")]);

    // Size and devices
    section(&mut out, 2, "Size and devices");
    writeln!(out, "The cell is {} sites wide ({} um), with an area of {} um2. Its devices are those of the hand-written netlist, and the table gives the reason for each size.\n", sites, three(sites as f64 * 0.46), first.generator.area).unwrap();
    device_table(&mut out, record)?;

    // Pulse at the middle
    section(&mut out, 3, "Pulse at the middle of the grid");
    writeln!(
        out,
        "Every delay is taken from the 50% point of the rising CLK to the 50% point of the output edge, at a CLK transition of 0.1225 ns with both outputs loaded, each at the middle of its own load grid. The start of P is its rising edge and the start of PB its falling edge. The width is end less start, and the skew is PB less P. The table gives the figures at the middle load of the tables, from the characterisation of the extracted layout.\n"
    )
    .unwrap();
    let mut header = vec!["Figure".to_string()];
    let mut columns = Vec::new();
    for entry in corners {
        header.push(entry.corner.name.clone());
        let grid = pulse_by_load(entry.generator)?;
        let (p_load, pb_load, pulse) = grid[grid.len() / 2].clone();
        columns.push(((p_load, pb_load), pulse, capacitance(entry.generator, "CLK")? * 1e3, leakage_range(entry.generator)?));
    }
    let mut table = vec![header];
    let mut line = |label: &str, pick: &dyn Fn(&((f64, f64), Pulse, f64, (f64, f64))) -> f64| {
        let mut row = vec![label.to_string()];
        row.extend(columns.iter().map(|column| three(pick(column))));
        table.push(row);
    };
    line("Load on P (fF)", &|c| c.0 .0);
    line("Load on PB (fF)", &|c| c.0 .1);
    line("P start (ps)", &|c| c.1.p_start);
    line("P end (ps)", &|c| c.1.p_end);
    line("P width (ps)", &|c| c.1.p_width());
    line("PB start (ps)", &|c| c.1.pb_start);
    line("PB end (ps)", &|c| c.1.pb_end);
    line("PB width (ps)", &|c| c.1.pb_width());
    line("Skew at the start, PB less P (ps)", &|c| c.1.skews().0);
    line("Skew at the end, PB less P (ps)", &|c| c.1.skews().1);
    line("CLK capacitance (fF)", &|c| c.2);
    line("Leakage, least state (pW)", &|c| c.3 .0);
    line("Leakage, largest state (pW)", &|c| c.3 .1);
    list_table(&mut out, &widths(40, table[0].len() - 1), &table);

    // Pulse over the loads
    section(&mut out, 4, "Pulse over the loads");
    writeln!(out, "The tables below give the pulse at every load of the tables up to max_capacitance, at the same CLK transition, one for each corner.\n").unwrap();
    for entry in corners {
        writeln!(out, "The figures at {} are as follows.\n", entry.corner.name).unwrap();
        let mut rows = vec![vec![
            "P load (fF)".to_string(),
            "PB load (fF)".into(),
            "P start (ps)".into(),
            "P end (ps)".into(),
            "P width (ps)".into(),
            "PB start (ps)".into(),
            "PB end (ps)".into(),
            "PB width (ps)".into(),
            "Start skew (ps)".into(),
            "End skew (ps)".into(),
        ]];
        for (p_load, pb_load, pulse) in pulse_by_load(entry.generator)? {
            let (start, end) = pulse.skews();
            rows.push(vec![three(p_load), three(pb_load), three(pulse.p_start), three(pulse.p_end), three(pulse.p_width()), three(pulse.pb_start), three(pulse.pb_end), three(pulse.pb_width()), three(start), three(end)]);
        }
        list_table(&mut out, &[10, 10, 10, 10, 10, 10, 10, 10, 10, 10], &rows);
    }

    // Longest column
    section(&mut out, 5, "Load limit and longest column");
    let limits: Vec<ColumnLimit> = corners.iter().map(|entry| column_limit(entry.latch, entry.generator, MET2_ROW)).collect::<Result<_>>()?;
    let (rows_least, at) = least_rows(&limits)?;
    writeln!(
        out,
        "P carries a max_capacitance of {} fF and PB one of {} fF, and the tables of each end there. Each row of a column of {} adds its latch's P or PB pin and {} fF of met2 line to each output (ground and twice the coupling to the other line). The output that fills first sets the number of rows. The table gives the load per row at each corner.\n",
        three(limits[0].p_max_ff),
        three(limits[0].pb_max_ff),
        latch.name,
        three(MET2_ROW.effective_ff())
    )
    .unwrap();
    let mut rows = vec![vec!["Corner".to_string(), "P per row (fF)".into(), "PB per row (fF)".into(), "Rows".into()]];
    for (entry, limit) in corners.iter().zip(&limits) {
        rows.push(vec![entry.corner.name.clone(), three(limit.p_row_ff), three(limit.pb_row_ff), limit.rows().to_string()]);
    }
    list_table(&mut out, &[34, 22, 22, 22], &rows);
    writeln!(out, "The longest column is {} rows of {}, set at {}.\n", rows_least, latch.name, corners[at].corner.name).unwrap();

    // Static timing
    section(&mut out, 6, "Static timing of a column");
    let loops: Vec<LoopDelay> = corners.iter().map(|entry| loop_delay(entry.latch, entry.generator, COLUMN_ROWS, MET2_ROW)).collect::<Result<_>>()?;
    writeln!(
        out,
        "P and PB carry Liberty's pulse_clock attribute, and OpenSTA 3.1.0 reads it without a warning. The clock at P must be declared as a generated clock whose falling edge is shifted by the end delay of the pulse (CLK rising to P falling), not by its width, because OpenSTA takes the CLK to P rise arc as the latency of the rising edge and none for the falling edge. With g the generator and the column of {rows} rows, the command at {corner} is as follows.\n\n.. code-block:: tcl\n\n   create_generated_clock -name pulse -source [get_pins g/CLK] -edges {{1 1 3}} -edge_shift {{0 {end:.3} 0}} [get_pins g/P]\n\nThe latches then get correct setup, time borrowing and pulse width checks. OpenSTA does not check the race within one pulse, because its hold check pairs the data launched by one pulse with the closing edge of the pulse before. The logic from any latch of a column back to a latch of the same column must therefore be slower than the shortest loop delay below, which no tool checks.\n",
        rows = COLUMN_ROWS,
        corner = corners[0].corner.name,
        end = loops[0].pulse.p_end / 1e3
    )
    .unwrap();
    let ends: Vec<String> = corners.iter().zip(&loops).map(|(entry, found)| format!("{:.3} ns at {}", found.pulse.p_end / 1e3, entry.corner.name)).collect();
    writeln!(out, "The end delay at the loads of that column is {}.\n", ends.join(" and ")).unwrap();
    writeln!(
        out,
        "The shortest loop delay is the write window at the latch, plus the largest hold of {latch} over its tables, less its least P to Q over its tables. The window runs from the earlier of P rising and PB falling to the later of P falling and PB rising, which is the P width plus the skew that lies outside it. It is read from the tables of this run at the middle CLK transition and the loads of a column of {rows} rows. The tables give the loads lumped at the pins, so the delay of the met2 lines is not in these figures. The hold tables of {latch} are taken with PB the exact complement of P, and the latch on this generator's own edges holds D for longer (its datasheet, section 1), so the real shortest loop delay is longer than the table below gives by that difference.\n",
        latch = latch.name,
        rows = COLUMN_ROWS
    )
    .unwrap();
    let mut rows = vec![vec!["Figure".to_string()]];
    rows[0].extend(corners.iter().map(|entry| entry.corner.name.clone()));
    let mut line = |label: &str, pick: &dyn Fn(&LoopDelay) -> f64| {
        let mut row = vec![label.to_string()];
        row.extend(loops.iter().map(|entry| three(pick(entry))));
        rows.push(row);
    };
    line("P width (ps)", &|entry| entry.pulse.p_width());
    line("Skew at the start, PB less P (ps)", &|entry| entry.pulse.skews().0);
    line("Skew at the end, PB less P (ps)", &|entry| entry.pulse.skews().1);
    line("Write window (ps)", &|entry| entry.pulse.window());
    line("Largest hold (ps)", &|entry| entry.hold);
    line("Least P to Q (ps)", &|entry| entry.fastest);
    line("Shortest loop delay (ps)", &|entry| entry.shortest());
    list_table(&mut out, &widths(40, corners.len()), &rows);
    Ok(out.trim_end().to_string() + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    // ------------------------------------------------------------------
    // Hand-made cells
    // ------------------------------------------------------------------

    const LOADS: [f64; 3] = [0.0005, 0.01, 0.03];

    fn row(values: Vec<f64>) -> Table {
        Table { index_1: vec![0.122474], index_2: LOADS.to_vec(), values: vec![values] }
    }

    fn square(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![0.01, 0.5, 1.5], values }
    }

    fn blank(related: &str, kind: TimingType) -> Timing {
        Timing {
            related_pin: related.into(),
            timing_type: kind,
            sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        }
    }

    fn input(name: &str, capacitance: f64, rise: f64, fall: f64) -> PinData {
        PinData {
            name: name.into(),
            direction: PinDirection::Input,
            clock: name != "D",
            capacitance: Some(capacitance),
            rise_capacitance: None,
            fall_capacitance: None,
            function: None,
            max_capacitance: None,
            pulse_clock: None,
            timing: Vec::new(),
            power: vec![InternalPower { related_pin: None, rise_power: row(vec![rise]), fall_power: row(vec![fall]) }],
        }
    }

    /// A latch with P at 0.6 fF and PB at 1.2 fF, 3 fJ of internal energy on each, holds of
    /// -100 and -60 ps at most and a least P to Q of 150 ps
    fn latch() -> CellData {
        let mut data = input("D", 0.001, 0.0, 0.0);
        let mut hold = blank("P", TimingType::HoldFalling);
        hold.rise_constraint = Some(square(vec![vec![-0.12, -0.11, -0.10]; 3]));
        hold.fall_constraint = Some(square(vec![vec![-0.08, -0.07, -0.06]; 3]));
        let mut setup = blank("P", TimingType::SetupFalling);
        setup.rise_constraint = Some(square(vec![vec![0.05, 0.06, 0.07]; 3]));
        setup.fall_constraint = Some(square(vec![vec![0.08, 0.09, 0.1]; 3]));
        data.timing = vec![setup, hold];
        let mut arc = blank("P", TimingType::RisingEdge);
        arc.cell_rise = Some(square(vec![vec![0.15, 0.2, 0.3], vec![0.17, 0.22, 0.32], vec![0.2, 0.25, 0.35]]));
        arc.cell_fall = Some(square(vec![vec![0.16, 0.21, 0.31]; 3]));
        let mut through = blank("D", TimingType::Combinational);
        through.cell_rise = Some(square(vec![vec![0.18, 0.19, 0.2]; 3]));
        through.cell_fall = Some(square(vec![vec![0.21, 0.22, 0.23]; 3]));
        let mut width = blank("P", TimingType::MinPulseWidth);
        width.rise_constraint = Some(Table { index_1: vec![0.01, 0.5, 1.5], index_2: Vec::new(), values: vec![vec![0.1, 0.12, 0.15]] });
        let output = PinData {
            name: "Q".into(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some("IQ".into()),
            max_capacitance: Some(0.16),
            pulse_clock: None,
            timing: vec![through, arc],
            power: Vec::new(),
        };
        let mut enable = input("P", 0.0006, 0.002, 0.001);
        enable.timing = vec![width];
        let pins = vec![data, enable, input("PB", 0.0012, 0.001, 0.002), output];
        let leakage = vec![Leakage { when: "a".into(), value: 0.02 }, Leakage { when: "b".into(), value: 0.05 }];
        CellData { name: "unitlatch".into(), area: 10.0, pins, leakage, register: None }
    }

    fn pulse_output(name: &str, rise: Vec<f64>, fall: Vec<f64>, start: Table, end: Table, high: bool) -> PinData {
        let (mut first, mut second) = (blank("CLK", TimingType::Combinational), blank("CLK", TimingType::Combinational));
        if high {
            first.cell_rise = Some(start);
            second.cell_fall = Some(end);
        } else {
            first.cell_fall = Some(start);
            second.cell_rise = Some(end);
        }
        PinData {
            name: name.into(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: None,
            max_capacitance: Some(0.03),
            pulse_clock: None,
            timing: vec![first, second],
            power: vec![InternalPower { related_pin: Some("CLK".into()), rise_power: row(rise), fall_power: row(fall) }],
        }
    }

    /// A generator whose P runs from 100 to 300 ps and PB from 110 to 320 ps at 0.01 pF, each
    /// 10 ps later at 0.03 pF. Each output takes 2, 4 and 8 fJ per edge over the loads.
    fn generator() -> CellData {
        let energy = vec![0.002, 0.004, 0.008];
        let mut clock = input("CLK", 0.001, 0.0, 0.005);
        clock.power[0].rise_power = row(vec![0.0]);
        let pins = vec![
            clock,
            pulse_output("P", energy.clone(), energy.clone(), row(vec![0.09, 0.1, 0.11]), row(vec![0.29, 0.3, 0.31]), true),
            pulse_output("PB", energy.clone(), energy, row(vec![0.1, 0.11, 0.12]), row(vec![0.31, 0.32, 0.33]), false),
        ];
        let leakage = vec![Leakage { when: "CLK".into(), value: 0.04 }, Leakage { when: "!CLK".into(), value: 0.03 }];
        CellData { name: "unitgen".into(), area: 20.0, pins, leakage, register: None }
    }

    fn set_capacitance(cell: &mut CellData, name: &str, value: f64) {
        cell.pins.iter_mut().find(|pin| pin.name == name).unwrap().capacitance = Some(value);
    }

    // ------------------------------------------------------------------
    // Energy
    // ------------------------------------------------------------------

    #[test]
    fn line_coupling_counts_twice() {
        assert!((MET2_ROW.effective_ff() - 0.65).abs() < 1e-12);
        let (p, pb) = column_loads(&latch(), 8, MET2_ROW).unwrap();
        assert!((p - 0.010).abs() < 1e-12 && (pb - 0.0148).abs() < 1e-12, "{} {}", p, pb);
    }

    #[test]
    fn energy_per_bit_agrees_with_the_hand_sum() {
        // Latch pins (0.6 + 1.2) fF x 3.24 V2 = 5.832 fJ and 3 + 3 fJ internal. The generator
        // takes 4 + 4 fJ on P at 10 fF, 4.96 + 4.96 fJ on PB at 14.8 fF and 5 fJ on CLK, its
        // pin 3.24 fJ, and the lines 2 x 8 x 0.65 fF x 3.24 V2 = 33.696 fJ.
        let found = column_energy(&latch(), &generator(), 1.8, 8, MET2_ROW).unwrap();
        assert!((found.latch_pins_fj - 5.832).abs() < 1e-9, "{:?}", found);
        assert!((found.latch_internal_fj - 6.0).abs() < 1e-9, "{:?}", found);
        assert!((found.generator_internal_fj - 22.92).abs() < 1e-9, "{:?}", found);
        assert!((found.generator_clock_pin_fj - 3.24).abs() < 1e-9, "{:?}", found);
        assert!((found.lines_fj - 33.696).abs() < 1e-9, "{:?}", found);
        let hand: f64 = 5.832 + 6.0 + (22.92 + 3.24 + 33.696) / 8.0;
        assert!((found.per_bit_fj() - 19.314).abs() < 1e-9 && (hand - 19.314).abs() < 1e-9, "{}", found.per_bit_fj());
    }

    #[test]
    fn energy_ratio_just_past_the_goal() {
        assert_eq!(energy_ratio(0.349 * 40.0, 40.0).unwrap().1, true);
        assert_eq!(energy_ratio(0.351 * 40.0, 40.0).unwrap().1, false);
        let (ratio, _) = energy_ratio(19.314, 47.6).unwrap();
        assert!((ratio - 0.405756).abs() < 1e-6, "{}", ratio);
        assert!(energy_ratio(10.0, 0.0).is_err());
        assert!(energy_ratio(f64::NAN, 40.0).is_err());
    }

    #[test]
    fn flop_energy_is_its_clock_pin_internal_and_c_v2() {
        let mut flop = generator();
        flop.name = "unitflop".into();
        let (internal, pin) = flop_clock_energy(&flop, 1.8).unwrap();
        assert!((internal - 5.0).abs() < 1e-9 && (pin - 3.24).abs() < 1e-9, "{} {}", internal, pin);
        flop.pins.retain(|pin| pin.name != "CLK");
        assert!(flop_clock_energy(&flop, 1.8).is_err());
    }

    #[test]
    fn column_beyond_the_tables_or_without_a_pin_fails() {
        let err = column_energy(&latch(), &generator(), 1.8, 20, MET2_ROW).unwrap_err();
        assert!(err.0.contains("outside the tables"), "{}", err);
        let mut short = latch();
        short.pins.retain(|pin| pin.name != "PB");
        assert!(column_energy(&short, &generator(), 1.8, 8, MET2_ROW).unwrap_err().0.contains("no pin PB"));
        let mut quiet = generator();
        quiet.pins[1].power.clear();
        assert!(column_energy(&latch(), &quiet, 1.8, 8, MET2_ROW).unwrap_err().0.contains("no internal power of P from CLK"));
        assert!(column_energy(&latch(), &generator(), 1.8, 0, MET2_ROW).is_err());
    }

    #[test]
    fn at_load_interpolates_and_refuses_outside() {
        let table = row(vec![2.0, 4.0, 8.0]);
        assert!((at_load(&table, 0.0148).unwrap() - 4.96).abs() < 1e-12);
        assert!((at_load(&table, 0.0005).unwrap() - 2.0).abs() < 1e-12);
        assert!((at_load(&table, 0.03).unwrap() - 8.0).abs() < 1e-12);
        assert!(at_load(&table, 0.0301).is_err());
        assert!(at_load(&table, 0.0004).is_err());
        assert!(at_load(&Table { index_1: vec![0.1], index_2: vec![0.01], values: vec![vec![1.0]] }, 0.01).is_err());
    }

    // ------------------------------------------------------------------
    // Loop delay and pulse
    // ------------------------------------------------------------------

    #[test]
    fn loop_delay_agrees_with_the_hand_value() {
        // At 10 fF P runs from 100 to 300 ps, and at 14.8 fF PB from 112.4 to 322.4 ps. The
        // window is 100 to 322.4 ps, the largest hold -60 ps and the least P to Q 150 ps.
        let found = loop_delay(&latch(), &generator(), 8, MET2_ROW).unwrap();
        assert!((found.pulse.p_width() - 200.0).abs() < 1e-9, "{:?}", found);
        let (start, end) = found.pulse.skews();
        assert!((start - 12.4).abs() < 1e-9 && (end - 22.4).abs() < 1e-9, "{:?}", found);
        assert!((found.pulse.window() - 222.4).abs() < 1e-9, "{:?}", found);
        assert!((found.hold + 60.0).abs() < 1e-9 && (found.fastest - 150.0).abs() < 1e-9, "{:?}", found);
        assert!((found.shortest() - 12.4).abs() < 1e-9, "{}", found.shortest());
    }

    #[test]
    fn window_takes_the_earlier_start_and_later_end_in_either_order() {
        let pulse = Pulse { p_start: 100.0, p_end: 300.0, pb_start: 90.0, pb_end: 290.0 };
        assert_eq!(pulse.window(), 210.0);
        let swapped = Pulse { p_start: 90.0, p_end: 290.0, pb_start: 100.0, pb_end: 300.0 };
        assert_eq!(swapped.window(), 210.0);
        assert_eq!(pulse.skews(), (-10.0, -10.0));
        assert_eq!(swapped.skews(), (10.0, 10.0));
    }

    #[test]
    fn hold_and_p_to_q_pick_the_worst_edge_in_either_order() {
        let mut swapped = latch();
        let hold = &mut swapped.pins[0].timing[1];
        std::mem::swap(&mut hold.rise_constraint, &mut hold.fall_constraint);
        let arc = &mut swapped.pins[3].timing[1];
        std::mem::swap(&mut arc.cell_rise, &mut arc.cell_fall);
        for cell in [latch(), swapped] {
            let found = loop_delay(&cell, &generator(), 8, MET2_ROW).unwrap();
            assert!((found.hold + 60.0).abs() < 1e-9 && (found.fastest - 150.0).abs() < 1e-9, "{:?}", found);
        }
    }

    #[test]
    fn missing_groups_of_the_loop_fail() {
        let mut cell = latch();
        cell.pins[0].timing.remove(1);
        assert!(loop_delay(&cell, &generator(), 8, MET2_ROW).unwrap_err().0.contains("no HoldFalling timing of D from P"));
        let mut cell = latch();
        cell.pins[3].timing[1].cell_fall = None;
        assert!(loop_delay(&cell, &generator(), 8, MET2_ROW).unwrap_err().0.contains("no P to Q cell_fall table"));
        let mut gen = generator();
        gen.pins[2].timing.remove(1);
        assert!(loop_delay(&latch(), &gen, 8, MET2_ROW).unwrap_err().0.contains("no arc from CLK to PB rising"));
    }

    #[test]
    fn pulse_by_load_covers_every_load_and_refuses_unequal_grids() {
        let found = pulse_by_load(&generator()).unwrap();
        assert_eq!(found.len(), 3);
        assert!((found[2].0 - 30.0).abs() < 1e-9 && (found[2].1 - 30.0).abs() < 1e-9 && (found[2].2.pb_end - 330.0).abs() < 1e-9, "{:?}", found);
        let mut gen = generator();
        gen.pins[2].timing[0].cell_fall.as_mut().unwrap().index_2[1] = 0.02;
        assert!(pulse_by_load(&gen).unwrap_err().0.contains("start and end tables of PB have different loads"));
        let mut gen = generator();
        gen.pins[2].timing[0].cell_fall.as_mut().unwrap().index_2.pop();
        gen.pins[2].timing[1].cell_rise.as_mut().unwrap().index_2.pop();
        assert!(pulse_by_load(&gen).unwrap_err().0.contains("P and PB have 3 and 2 loads"));
    }

    // ------------------------------------------------------------------
    // Longest column
    // ------------------------------------------------------------------

    #[test]
    fn longest_column_takes_the_heavier_output_in_either_order() {
        // 30 fF over 1.2 + 0.65 fF per row is 16.2 rows
        let limit = column_limit(&latch(), &generator(), MET2_ROW).unwrap();
        assert!((limit.pb_row_ff - 1.85).abs() < 1e-12 && limit.rows() == 16, "{:?}", limit);
        let mut swapped = latch();
        set_capacitance(&mut swapped, "P", 0.0012);
        set_capacitance(&mut swapped, "PB", 0.0006);
        assert_eq!(column_limit(&swapped, &generator(), MET2_ROW).unwrap().rows(), 16);
    }

    #[test]
    fn longest_column_just_past_a_whole_row() {
        // 1.225 + 0.65 fF per row fits exactly 16 times in 30 fF
        let mut cell = latch();
        set_capacitance(&mut cell, "PB", 0.001225);
        assert_eq!(column_limit(&cell, &generator(), MET2_ROW).unwrap().rows(), 16);
        set_capacitance(&mut cell, "PB", 0.001226);
        assert_eq!(column_limit(&cell, &generator(), MET2_ROW).unwrap().rows(), 15);
    }

    #[test]
    fn least_rows_over_corners_in_either_order() {
        let typical = ColumnLimit { p_row_ff: 1.2, pb_row_ff: 1.8, p_max_ff: 30.0, pb_max_ff: 30.0 };
        let slow = ColumnLimit { p_row_ff: 1.3, pb_row_ff: 2.0, p_max_ff: 30.0, pb_max_ff: 30.0 };
        assert_eq!(least_rows(&[typical.clone(), slow.clone()]).unwrap(), (15, 1));
        assert_eq!(least_rows(&[slow, typical]).unwrap(), (15, 0));
        assert!(least_rows(&[]).is_err());
    }

    #[test]
    fn each_output_is_held_to_its_own_max_capacitance() {
        // P takes 1.25 fF and PB 1.85 fF a row: 20 / 1.25 = 16, 30 / 1.85 = 16.2, 12 / 1.25 = 9.6
        // and 12 / 1.85 = 6.5 rows
        for (p, pb, rows) in [(0.02, 0.03, 16), (0.012, 0.03, 9), (0.03, 0.012, 6)] {
            let mut gen = generator();
            gen.pins[1].max_capacitance = Some(p);
            gen.pins[2].max_capacitance = Some(pb);
            assert_eq!(column_limit(&latch(), &gen, MET2_ROW).unwrap().rows(), rows, "{} and {} pF", p, pb);
        }
        let mut gen = generator();
        gen.pins[2].max_capacitance = None;
        assert!(column_limit(&latch(), &gen, MET2_ROW).unwrap_err().0.contains("PB has no max_capacitance"));
    }

    #[test]
    fn leakage_range_in_either_order() {
        let mut cell = latch();
        assert_eq!(leakage_range(&cell).unwrap(), (20.0, 50.0));
        cell.leakage.reverse();
        assert_eq!(leakage_range(&cell).unwrap(), (20.0, 50.0));
        cell.leakage.clear();
        assert!(leakage_range(&cell).is_err());
    }
    // ------------------------------------------------------------------
    // Datasheets
    // ------------------------------------------------------------------

    /// The latch with GATE for P and no complement, 12 sites as the kit's dlxtp_1
    fn kit_latch() -> CellData {
        let mut cell = latch();
        cell.name = "unitkitlatch".into();
        cell.area = 15.0144;
        cell.pins.retain(|pin| pin.name != "PB");
        for pin in &mut cell.pins {
            if pin.name == "P" {
                pin.name = "GATE".into();
            }
            for entry in &mut pin.timing {
                if entry.related_pin == "P" {
                    entry.related_pin = "GATE".into();
                }
            }
        }
        cell
    }

    /// A flip-flop of 16 sites whose clock takes 30 + 10 fJ internal and 1.7 fF
    fn kit_flop_cell() -> CellData {
        let mut clock = input("CLK", 0.0017, 0.03, 0.01);
        let mut width = blank("CLK", TimingType::MinPulseWidth);
        width.rise_constraint = Some(Table { index_1: vec![0.5], index_2: Vec::new(), values: vec![vec![0.3]] });
        width.fall_constraint = Some(Table { index_1: vec![0.5], index_2: Vec::new(), values: vec![vec![0.35]] });
        clock.timing = vec![width];
        let mut data = input("D", 0.0018, 0.0, 0.0);
        let mut setup = blank("CLK", TimingType::SetupRising);
        let mut hold = blank("CLK", TimingType::HoldRising);
        for (entry, values) in [(&mut setup, [0.1, 0.2]), (&mut hold, [-0.05, -0.04])] {
            entry.rise_constraint = Some(square(vec![vec![values[0]; 3]; 3]));
            entry.fall_constraint = Some(square(vec![vec![values[1]; 3]; 3]));
        }
        data.timing = vec![setup, hold];
        let mut arc = blank("CLK", TimingType::RisingEdge);
        arc.cell_rise = Some(square(vec![vec![0.3; 3]; 3]));
        arc.cell_fall = Some(square(vec![vec![0.32; 3]; 3]));
        arc.rise_transition = Some(square(vec![vec![0.05; 3]; 3]));
        arc.fall_transition = Some(square(vec![vec![0.04; 3]; 3]));
        let mut output = latch().pins.pop().unwrap();
        output.timing = vec![arc];
        let leakage = vec![Leakage { when: "a".into(), value: 0.06 }, Leakage { when: "b".into(), value: 0.01 }];
        CellData { name: "unitkitflop".into(), area: 20.0192, pins: vec![clock, data, output], leakage, register: None }
    }

    fn tt() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    /// The generator's record borrows the latch's netlist, the only one at hand, for its
    /// device table.
    fn records() -> (Record, Record) {
        let latch = crate::cells::plat::record();
        let generator = Record { function: "P gives one high pulse and PB one low pulse after each rising edge of CLK", ..latch.clone() };
        (latch, generator)
    }

    fn write(latch_cell_data: &CellData, flop: &CellData, as_generator: bool) -> Result<String> {
        let (latch_record, generator_record) = records();
        let (corner, generator, kit) = (tt(), generator(), kit_latch());
        let corners = [PulsedCorner { corner: &corner, latch: latch_cell_data, generator: &generator, kit_latch: &kit, kit_flop: flop }];
        if as_generator {
            generator_cell(&generator_record, &latch_record, 17, &corners, "adslice characterise (make characterise)")
        } else {
            latch_cell(&latch_record, &generator_record, 8, &corners, "adslice characterise (make characterise)")
        }
    }

    #[test]
    fn latch_sheet_sets_the_column_beside_the_flip_flop() {
        let out = write(&latch(), &kit_flop_cell(), false).unwrap();
        assert!(out.contains("   * - unitkitlatch\n     - 12\n     - 5.52\n"), "{}", out);
        assert!(out.contains("   * - unitkitflop\n     - 16\n     - 7.36\n"), "{}", out);
        assert!(out.contains("   * - MP1\n     - D\n"), "{}", out);
        assert!(out.contains("   * - D to Q, Q rising (ps)\n     - 190\n     - 190\n     - \n"), "{}", out);
        assert!(out.contains("   * - PB capacitance (fF)\n     - 1.20\n     - \n     - \n"), "{}", out);
        assert!(out.contains("   * - Leakage, largest state (pW)\n     - 50.0\n     - 50.0\n     - 60.0\n"), "{}", out);

        // 19.314 fJ per bit against 40 + 5.508 fJ
        assert!(out.contains("   * - Column, per bit\n     - 19.3\n"), "{}", out);
        assert!(out.contains("   * - unitkitflop total\n     - 45.5\n"), "{}", out);
        assert!(out.contains("   * - Column per bit over the flip-flop\n     - 0.42\n"), "{}", out);
        assert!(out.contains("so it misses the goal of 0.35"), "{}", out);
    }

    #[test]
    fn latch_sheet_without_a_kit_figure_fails() {
        let mut flop = kit_flop_cell();
        flop.pins[0].power.clear();
        assert!(write(&latch(), &flop, false).unwrap_err().0.contains("CLK has no internal power"));
        let mut cell = latch();
        cell.pins[1].timing.clear();
        assert!(write(&cell, &kit_flop_cell(), false).unwrap_err().0.contains("no MinPulseWidth timing of P from P"));
    }

    #[test]
    fn generator_sheet_gives_the_column_and_the_loop() {
        let out = write(&latch(), &kit_flop_cell(), true).unwrap();
        assert!(out.contains("   * - P width (ps)\n     - 200\n"), "{}", out);
        assert!(out.contains("   * - 30.0\n     - 30.0\n     - 110\n     - 310\n     - 200\n     - 120\n     - 330\n     - 210\n     - 10.0\n     - 20.0\n"), "{}", out);
        assert!(out.contains("The longest column is 16 rows of adslice_plat_1"), "{}", out);
        assert!(out.contains("-edge_shift {0 0.300 0} [get_pins g/P]"), "{}", out);
        assert!(out.contains("The end delay at the loads of that column is 0.300 ns at tt_025C_1v80.\n"), "{}", out);
        assert!(out.contains("   * - Shortest loop delay (ps)\n     - 12.4\n"), "{}", out);
    }

    #[test]
    fn generator_sheet_without_a_reason_or_arc_fails() {
        let (latch_record, _) = records();
        let bare = Record { reasons: &[], ..latch_record.clone() };
        let (corner, generator, kit, flop, cell) = (tt(), generator(), kit_latch(), kit_flop_cell(), latch());
        let corners = [PulsedCorner { corner: &corner, latch: &cell, generator: &generator, kit_latch: &kit, kit_flop: &flop }];
        assert!(generator_cell(&bare, &latch_record, 17, &corners, "x").unwrap_err().0.contains("has no stated reason"));
        let mut broken = generator.clone();
        broken.pins[1].timing.remove(0);
        let corners = [PulsedCorner { corner: &corner, latch: &cell, generator: &broken, kit_latch: &kit, kit_flop: &flop }];
        assert!(generator_cell(&latch_record, &latch_record, 17, &corners, "x").unwrap_err().0.contains("no arc from CLK to P rising"));
        assert!(generator_cell(&latch_record, &latch_record, 17, &[], "x").is_err());
    }
}
