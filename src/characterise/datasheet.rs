// ------------------------------------------------------------------
// datasheet.rs    Cell datasheets from the characterised figures
// ------------------------------------------------------------------

use super::chain::{ChainResult, Tolerance};
use super::energy::{ClockEnergy, DataState};
use super::model::*;
use super::race::{overhead, Race, REQUIRED_MARGIN_PS};
use super::retention::{switch_clears_hold, Reach, NARROW_RATIO, SWITCH_AFTER};
use crate::cells::Record;
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// A device of a hand-written netlist, as the datasheet lists it.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub model: String,
    pub width: f64,
    pub length: f64,
    pub multiplier: u32,
}

/// Devices of a subcircuit in a CDL file written in the project's style.
pub fn devices(cdl: &Path, cell: &str) -> Result<Vec<Device>> {
    let text = match std::fs::read_to_string(cdl) {
        Ok(text) => text,
        Err(_) => fail!("{}: no schematic for {}", cdl.display(), cell),
    };
    let mut inside = false;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|word| word.to_ascii_lowercase()) {
            Some(word) if word == ".subckt" => inside = words.get(1) == Some(&cell),
            Some(word) if word == ".ends" => inside = false,
            Some(word) if inside && word.starts_with('x') => {
                if words.len() < 6 {
                    fail!("{}: device line '{}' is too short", cdl.display(), line);
                }
                let mut width = None;
                let mut length = None;
                let mut multiplier = 1;
                for word in &words[6..] {
                    let (key, value) = match word.split_once('=') {
                        Some(pair) => pair,
                        None => fail!("{}: '{}' in '{}' is not key=value", cdl.display(), word, line),
                    };
                    let number = |text: &str| -> Result<f64> {
                        match text.trim_end_matches('u').parse::<f64>() {
                            Ok(value) => Ok(value),
                            Err(_) => fail!("{}: '{}' in '{}' is not a number", cdl.display(), text, line),
                        }
                    };
                    match key {
                        "w" => width = Some(number(value)?),
                        "l" => length = Some(number(value)?),
                        "m" => multiplier = number(value)? as u32,
                        _ => {}
                    }
                }
                let (Some(width), Some(length)) = (width, length) else {
                    fail!("{}: device '{}' lacks w or l", cdl.display(), line)
                };
                found.push(Device {
                    name: words[0][1..].to_string(),
                    drain: words[1].to_string(),
                    gate: words[2].to_string(),
                    source: words[3].to_string(),
                    model: words[5].to_string(),
                    width,
                    length,
                    multiplier,
                });
            }
            _ => {}
        }
    }
    if found.is_empty() {
        fail!("{}: no devices in subcircuit {}", cdl.display(), cell);
    }
    Ok(found)
}

/// The value of a table at its middle entry.
pub fn middle(table: &Table) -> f64 {
    let row = &table.values[table.values.len() / 2];
    row[row.len() / 2]
}

pub fn pin<'a>(cell: &'a CellData, name: &str) -> Result<&'a PinData> {
    match cell.pins.iter().find(|pin| pin.name == name) {
        Some(pin) => Ok(pin),
        None => fail!("{}: no pin {}", cell.name, name),
    }
}

/// The first timing group of a pin of the given type and related pin.
pub fn timing<'a>(cell: &'a CellData, pin_name: &str, related: &str, kind: TimingType) -> Result<&'a Timing> {
    match pin(cell, pin_name)?.timing.iter().find(|timing| timing.related_pin == related && timing.timing_type == kind) {
        Some(timing) => Ok(timing),
        None => fail!("{}: no {:?} timing of {} from {}", cell.name, kind, pin_name, related),
    }
}

fn table<'a>(cell: &CellData, which: &str, table: &'a Option<Table>) -> Result<&'a Table> {
    match table {
        Some(table) => Ok(table),
        None => fail!("{}: no {} table", cell.name, which),
    }
}

/// A figure of one cell at one corner, by kind of figure.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub rise_delay_ps: f64,
    pub fall_delay_ps: f64,
    pub rise_transition_ps: f64,
    pub fall_transition_ps: f64,
    pub input_capacitance_ff: f64,
    pub energy_fj: f64,
    pub leakage_pw: f64,
}

/// Rise minus fall over their mean, in percent, signed.
pub fn mismatch_pct(rise: f64, fall: f64) -> f64 {
    100.0 * (rise - fall) / ((rise + fall) / 2.0)
}

/// Figures of an arc from `input` to `output` at the middle of its tables.
pub fn arc_figures(cell: &CellData, input: &str, output: &str, kind: TimingType) -> Result<Figures> {
    let arc = timing(cell, output, input, kind)?;
    let energy = match pin(cell, output)?.power.iter().find(|power| power.related_pin.as_deref() == Some(input)) {
        Some(power) => middle(&power.rise_power) + middle(&power.fall_power),
        None => fail!("{}: no internal power of {} from {}", cell.name, output, input),
    };
    let input_pin = pin(cell, input)?;
    let capacitance = match input_pin.capacitance {
        Some(value) => value,
        None => fail!("{}: pin {} has no capacitance", cell.name, input),
    };
    if cell.leakage.is_empty() {
        fail!("{}: no leakage state", cell.name);
    }
    let leakage = cell.leakage.iter().map(|state| state.value).sum::<f64>() / cell.leakage.len() as f64;
    Ok(Figures {
        rise_delay_ps: middle(table(cell, "cell_rise", &arc.cell_rise)?) * 1e3,
        fall_delay_ps: middle(table(cell, "cell_fall", &arc.cell_fall)?) * 1e3,
        rise_transition_ps: middle(table(cell, "rise_transition", &arc.rise_transition)?) * 1e3,
        fall_transition_ps: middle(table(cell, "fall_transition", &arc.fall_transition)?) * 1e3,
        input_capacitance_ff: capacitance * 1e3,
        energy_fj: energy * 1e3,
        leakage_pw: leakage * 1e3,
    })
}

/// Rise and fall delay (ps) of an arc at one load of its tables.
#[derive(Clone, Debug, PartialEq)]
pub struct LoadDelays {
    pub load_ff: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
}

/// Rise and fall delay of an arc at every load of its tables, along the row of the given
/// input transition (ns). Both tables must hold that transition and the same loads.
pub fn delays_by_load(cell: &CellData, input: &str, output: &str, transition_ns: f64) -> Result<Vec<LoadDelays>> {
    let arc = timing(cell, output, input, TimingType::Combinational)?;
    let rise = table(cell, "cell_rise", &arc.cell_rise)?;
    let fall = table(cell, "cell_fall", &arc.cell_fall)?;
    if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
        fail!("{}: cell_rise and cell_fall of {} have different indices", cell.name, output);
    }
    let row = match rise.index_1.iter().position(|value| (value - transition_ns).abs() < 1e-9) {
        Some(row) => row,
        None => fail!("{}: no input transition of {} ns in the tables of {}", cell.name, transition_ns, output),
    };
    let mut found = Vec::new();
    for (column, load) in rise.index_2.iter().enumerate() {
        let pick = |which: &Table| -> Result<f64> {
            match which.values.get(row).and_then(|values| values.get(column)) {
                Some(value) => Ok(value * 1e3),
                None => fail!("{}: a delay table of {} lacks the entry for {} ns and {} pF", cell.name, output, transition_ns, load),
            }
        };
        found.push(LoadDelays { load_ff: load * 1e3, rise_ps: pick(rise)?, fall_ps: pick(fall)? });
    }
    Ok(found)
}

/// The largest mismatch in size over the loads, signed, with its load (fF).
pub fn worst_mismatch(delays: &[LoadDelays]) -> Result<(f64, f64)> {
    let mut worst: Option<(f64, f64)> = None;
    for entry in delays {
        let value = mismatch_pct(entry.rise_ps, entry.fall_ps);
        if !value.is_finite() {
            fail!("no mismatch at {} fF from {} and {} ps", entry.load_ff, entry.rise_ps, entry.fall_ps);
        }
        if worst.map_or(true, |(_, largest)| value.abs() > largest.abs()) {
            worst = Some((entry.load_ff, value));
        }
    }
    match worst {
        Some(found) => Ok(found),
        None => fail!("no load to take the worst mismatch from"),
    }
}

/// A number with three significant digits, as the datasheets print it.
pub fn three(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{}", value);
    }
    let digits = 2 - value.abs().log10().floor() as i32;
    if digits > 0 {
        format!("{:.*}", digits as usize, value)
    } else {
        format!("{:.0}", value)
    }
}

/// A reStructuredText list table.
pub fn list_table(out: &mut String, widths: &[u32], rows: &[Vec<String>]) {
    out.push_str(".. list-table::\n   :header-rows: 1\n");
    let widths: Vec<String> = widths.iter().map(|width| width.to_string()).collect();
    writeln!(out, "   :widths: {}\n", widths.join(" ")).unwrap();
    for row in rows {
        for (index, cell) in row.iter().enumerate() {
            let mark = if index == 0 { "   * - " } else { "     - " };
            writeln!(out, "{}{}", mark, cell).unwrap();
        }
    }
    out.push('\n');
}

/// A numbered section title.
pub fn section(out: &mut String, number: usize, title: &str) {
    let text = format!("{}. {}", number, title);
    writeln!(out, "{}\n{}\n", text, "-".repeat(text.len())).unwrap();
}

/// The header of every datasheet: title and the line that says how it was made.
pub fn title(out: &mut String, cell: &str, command: &str) {
    writeln!(out, "{}\n{}\n", cell, "=".repeat(cell.len())).unwrap();
    writeln!(
        out,
        ".. This file is generated by {} from the figures of the same run that writes\n   the Liberty files, and is not to be edited.\n",
        command
    )
    .unwrap();
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_are_read_from_the_project_cdl() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let found = devices(&root.join("cells/adslice_ckbuf_4.cdl"), "adslice_ckbuf_4").unwrap();
        assert_eq!(found.len(), 4);
        assert_eq!((found[1].multiplier, found[2].multiplier, found[3].multiplier), (5, 2, 6));
        assert_eq!(found[2].model, "sky130_fd_pr__nfet_01v8");
        assert!((found[3].width - 0.735).abs() < 1e-9);
    }

    #[test]
    fn missing_and_garbled_schematics_fail() {
        let dir = std::env::temp_dir().join(format!("adslice-datasheet-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        assert!(devices(&dir.join("none.cdl"), "cell").is_err());
        let garbled = dir.join("garbled.cdl");
        std::fs::write(&garbled, ".SUBCKT cell A Y\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=zero l=0.15\n.ENDS\n").unwrap();
        assert!(devices(&garbled, "cell").unwrap_err().0.contains("not a number"));
        std::fs::write(&garbled, ".SUBCKT cell A Y\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ENDS\n").unwrap();
        assert!(devices(&garbled, "cell").unwrap_err().0.contains("lacks w or l"));
        assert!(devices(&garbled, "nocell").is_err());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn three_significant_digits() {
        assert_eq!(three(170.7123), "171");
        assert_eq!(three(2.2374), "2.24");
        assert_eq!(three(0.019293), "0.0193");
        assert_eq!(three(1234.5), "1234");
    }

    #[test]
    fn mismatch_keeps_its_sign() {
        assert!((mismatch_pct(102.5, 97.5) - 5.0).abs() < 1e-9);
        assert!((mismatch_pct(97.5, 102.5) + 5.0).abs() < 1e-9);
    }

    fn buffer(rise: Vec<Vec<f64>>, fall: Vec<Vec<f64>>) -> CellData {
        let index_1 = vec![0.0531329, 0.122474];
        let index_2 = vec![0.0005, 0.0160823, 0.517283];
        let table = |values: Vec<Vec<f64>>| Some(Table { index_1: index_1.clone(), index_2: index_2.clone(), values });
        let timing = Timing {
            related_pin: "A".into(),
            timing_type: TimingType::Combinational,
            sense: Some(Sense::PositiveUnate),
            when: None,
            cell_rise: table(rise),
            cell_fall: table(fall),
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        };
        let output = PinData {
            name: "X".into(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some("A".into()),
            max_capacitance: Some(0.517283),
            pulse_clock: None,
            timing: vec![timing],
            power: Vec::new(),
        };
        CellData { name: "unitbuf".into(), area: 1.0, pins: vec![output], leakage: Vec::new(), register: None }
    }

    #[test]
    fn delays_by_load_take_the_row_of_the_transition() {
        // The first row is a decoy; the second holds the middle transition
        let cell = buffer(vec![vec![9.0, 9.0, 9.0], vec![0.1, 0.2, 1.1]], vec![vec![9.0, 9.0, 9.0], vec![0.11, 0.19, 1.0]]);
        let found = delays_by_load(&cell, "A", "X", 0.122474).unwrap();
        assert_eq!(found.len(), 3);
        assert!((found[0].load_ff - 0.5).abs() < 1e-9 && (found[2].load_ff - 517.283).abs() < 1e-6);
        assert!((found[0].rise_ps - 100.0).abs() < 1e-9 && (found[0].fall_ps - 110.0).abs() < 1e-9);
        assert!((found[2].rise_ps - 1100.0).abs() < 1e-9 && (found[2].fall_ps - 1000.0).abs() < 1e-9);
    }

    #[test]
    fn worst_mismatch_is_found_in_either_order_with_its_sign() {
        // -9.52% at the light load, +5.13% at the middle and +9.43% at the heavy load
        let cell = buffer(vec![vec![0.0; 3], vec![0.1, 0.2, 1.099]], vec![vec![0.0; 3], vec![0.11, 0.19, 1.0]]);
        let mut found = delays_by_load(&cell, "A", "X", 0.122474).unwrap();
        let (load, worst) = worst_mismatch(&found).unwrap();
        assert!((load - 0.5).abs() < 1e-9 && (worst - mismatch_pct(100.0, 110.0)).abs() < 1e-9, "{} {}", load, worst);
        found.reverse();
        let (load, worst) = worst_mismatch(&found).unwrap();
        assert!((load - 0.5).abs() < 1e-9 && worst < -9.5, "{} {}", load, worst);

        // The rise slower at the heavy load
        let cell = buffer(vec![vec![0.0; 3], vec![0.1, 0.2, 1.2]], vec![vec![0.0; 3], vec![0.101, 0.2, 1.0]]);
        for reverse in [false, true] {
            let mut found = delays_by_load(&cell, "A", "X", 0.122474).unwrap();
            if reverse {
                found.reverse();
            }
            let (load, worst) = worst_mismatch(&found).unwrap();
            assert!((load - 517.283).abs() < 1e-6 && (worst - mismatch_pct(1200.0, 1000.0)).abs() < 1e-9, "{} {}", load, worst);
        }
    }

    #[test]
    fn missing_rows_and_tables_fail() {
        let cell = buffer(vec![vec![0.1, 0.2, 1.1]; 2], vec![vec![0.1, 0.2, 1.1]; 2]);
        assert!(delays_by_load(&cell, "A", "X", 0.2823).unwrap_err().0.contains("no input transition"));
        let short = buffer(vec![vec![0.1, 0.2, 1.1], vec![0.1, 0.2]], vec![vec![0.1, 0.2, 1.1]; 2]);
        assert!(delays_by_load(&short, "A", "X", 0.122474).unwrap_err().0.contains("lacks the entry"));
        let mut none = cell.clone();
        none.pins[0].timing[0].cell_fall = None;
        assert!(delays_by_load(&none, "A", "X", 0.122474).unwrap_err().0.contains("no cell_fall table"));
        assert!(worst_mismatch(&[]).is_err());
        let broken = [LoadDelays { load_ff: 0.5, rise_ps: 0.0, fall_ps: 0.0 }];
        assert!(worst_mismatch(&broken).is_err());
    }

    #[test]
    fn middle_of_odd_and_even_tables() {
        let odd = Table { index_1: vec![1.0, 2.0, 3.0], index_2: vec![1.0, 2.0, 3.0], values: vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0], vec![7.0, 8.0, 9.0]] };
        assert_eq!(middle(&odd), 5.0);
    }
}

/// One corner's figures of a cell and of the kit cell it is measured against.
pub struct Compared<'a> {
    pub corner: &'a Corner,
    pub ours: &'a CellData,
    pub kit: &'a CellData,
}

/// The datasheet of a clock buffer or inverter: function, devices, and the figures of the
/// arc at the middle of the grid beside the kit's cell of the same drive.
pub fn clock_cell(record: &Record, sites: u32, corners: &[Compared], command: &str) -> Result<String> {
    let cell = record.name;
    let (input, output) = match (record.inputs().as_slice(), record.outputs().as_slice()) {
        (&[input], &[output]) => (input, output),
        _ => fail!("{}: a clock cell's datasheet wants one input and one output", cell),
    };
    let mut out = String::new();
    title(&mut out, cell, command);
    writeln!(out, "{}\n", record.text).unwrap();

    // Function and pins
    section(&mut out, 1, "Function and pins");
    writeln!(out, "The cell computes {}. Its pins are listed below with the capacitance that the Liberty files give.\n", record.function).unwrap();
    let mut rows = vec![vec!["Pin".to_string(), "Direction".into(), "Capacitance (fF)".into()]];
    let capacitance: Vec<String> = corners
        .iter()
        .map(|entry| Ok(format!("{} at {}", three(pin(entry.ours, input)?.capacitance.unwrap_or(f64::NAN) * 1e3), entry.corner.name)))
        .collect::<Result<_>>()?;
    rows.push(vec![input.to_string(), "input".into(), capacitance.join(", ")]);
    rows.push(vec![output.to_string(), "output".into(), "".into()]);
    for (name, role) in [("VPWR", "supply"), ("VGND", "ground"), ("VPB", "n-well"), ("VNB", "p-substrate")] {
        rows.push(vec![name.to_string(), role.into(), "".into()]);
    }
    list_table(&mut out, &[20, 20, 60], &rows);

    // Devices
    section(&mut out, 2, "Size and devices");
    let area = corners.first().map(|entry| entry.ours.area).unwrap_or(0.0);
    write!(out, "The cell is {} sites wide ({} um) and one row high, with an area of {} um2. ", sites, three(sites as f64 * 0.46), area).unwrap();
    if let Some(earlier_sites) = record.earlier_sites {
        match sites.checked_sub(earlier_sites) {
            Some(0) => write!(out, "It keeps the {} sites of its earlier drawing. ", earlier_sites).unwrap(),
            Some(grown) => write!(out, "It grew by {} sites from its earlier drawing of {} sites. ", grown, earlier_sites).unwrap(),
            None => write!(out, "It shrank by {} sites from its earlier drawing of {} sites. ", earlier_sites - sites, earlier_sites).unwrap(),
        }
    }
    if let Some(entry) = corners.first() {
        let kit_sites = (entry.kit.area / (0.46 * 2.72)).round();
        write!(out, "The kit's {} is {} sites wide. ", entry.kit.name, kit_sites).unwrap();
    }
    writeln!(out, "Its devices are those of the hand-written netlist.\n").unwrap();
    let mut rows = vec![vec!["Device".to_string(), "Gate".into(), "Drain".into(), "Model".into(), "Width (um)".into(), "Fingers".into()]];
    for device in devices(&record.netlist(), cell)? {
        rows.push(vec![device.name, device.gate, device.drain, device.model, format!("{}", device.width), device.multiplier.to_string()]);
    }
    list_table(&mut out, &[12, 10, 10, 38, 15, 15], &rows);

    // Figures
    section(&mut out, 3, "Figures at the middle of the grid");
    writeln!(
        out,
        "The table gives the arc from {} to {} at an input transition of 0.1225 ns and a load of 16.08 fF, from the characterisation of the extracted layout. The kit cell is characterised with the same decks on its own extracted layout by `{}`, so the columns compare like with like. The clock_balance bench of sign-off measures the balance row again on the same netlist and gates it at 5%.\n",
        input, output, super::kit::COMMAND
    )
    .unwrap();
    let mut header = vec!["Figure".to_string()];
    let mut columns = Vec::new();
    for entry in corners {
        header.push(format!("{} at {}", cell, entry.corner.name));
        header.push(format!("{} at {}", entry.kit.name, entry.corner.name));
        columns.push(arc_figures(entry.ours, input, output, TimingType::Combinational)?);
        columns.push(arc_figures(entry.kit, input, output, TimingType::Combinational)?);
    }
    let mut rows = vec![header];
    let line = |label: &str, pick: &dyn Fn(&Figures) -> String| -> Vec<String> {
        let mut row = vec![label.to_string()];
        row.extend(columns.iter().map(pick));
        row
    };
    rows.push(line("Rise delay (ps)", &|f| three(f.rise_delay_ps)));
    rows.push(line("Fall delay (ps)", &|f| three(f.fall_delay_ps)));
    rows.push(line("Rise less fall over their mean (%)", &|f| format!("{:.2}", mismatch_pct(f.rise_delay_ps, f.fall_delay_ps))));
    rows.push(line("Rise transition (ps)", &|f| three(f.rise_transition_ps)));
    rows.push(line("Fall transition (ps)", &|f| three(f.fall_transition_ps)));
    rows.push(line("Input capacitance (fF)", &|f| three(f.input_capacitance_ff)));
    rows.push(line("Internal energy, rise plus fall (fJ)", &|f| three(f.energy_fj)));
    rows.push(line("Leakage, mean of the states (pW)", &|f| three(f.leakage_pw)));
    let width = 60 / (columns.len() as u32).max(1);
    let mut widths = vec![40];
    widths.extend(std::iter::repeat(width).take(columns.len()));
    list_table(&mut out, &widths, &rows);

    // Balance over every load
    section(&mut out, 4, "Balance over every load");
    writeln!(
        out,
        "A clock buffer sees the whole load range of its tables in a tree. The tables below give the delays from {} to {} at every load and an input transition of 0.1225 ns, one for each corner, with the mismatch as rise less fall over their mean. The kit cell's figures come from `{}`. The clock_balance bench of sign-off measures the same points and gates the worst at 5%.\n",
        input, output, super::kit::COMMAND
    )
    .unwrap();
    for entry in corners {
        let ours = delays_by_load(entry.ours, input, output, super::arcs::TRANSITIONS[super::arcs::MIDDLE])?;
        let kit = delays_by_load(entry.kit, input, output, super::arcs::TRANSITIONS[super::arcs::MIDDLE])?;
        if ours.len() != kit.len() || ours.iter().zip(&kit).any(|(a, b)| (a.load_ff - b.load_ff).abs() > 1e-9) {
            fail!("{} and {} are characterised over different loads at {}", cell, entry.kit.name, entry.corner.name);
        }
        let (ours_load, ours_worst) = worst_mismatch(&ours)?;
        let (kit_load, kit_worst) = worst_mismatch(&kit)?;
        writeln!(
            out,
            "At {} the largest mismatch of {} is {:.2}% at {} fF, against {:.2}% at {} fF for {}.\n",
            entry.corner.name, cell, ours_worst, three(ours_load), kit_worst, three(kit_load), entry.kit.name
        )
        .unwrap();
        let mut rows = vec![vec![
            "Load (fF)".to_string(),
            format!("{} rise (ps)", cell),
            format!("{} fall (ps)", cell),
            format!("{} mismatch (%)", cell),
            format!("{} rise (ps)", entry.kit.name),
            format!("{} fall (ps)", entry.kit.name),
            format!("{} mismatch (%)", entry.kit.name),
        ]];
        for (a, b) in ours.iter().zip(&kit) {
            rows.push(vec![
                three(a.load_ff),
                three(a.rise_ps),
                three(a.fall_ps),
                format!("{:.2}", mismatch_pct(a.rise_ps, a.fall_ps)),
                three(b.rise_ps),
                three(b.fall_ps),
                format!("{:.2}", mismatch_pct(b.rise_ps, b.fall_ps)),
            ]);
        }
        list_table(&mut out, &[16, 14, 14, 14, 14, 14, 14], &rows);
    }
    Ok(out.trim_end().to_string() + "\n")
}

/// Figures of a flip-flop at the middle of its tables, in ps, fF, fJ and pW.
#[derive(Clone, Debug, PartialEq)]
pub struct FlopFigures {
    pub clock_to_q_rise: f64,
    pub clock_to_q_fall: f64,
    pub q_rise_transition: f64,
    pub q_fall_transition: f64,
    pub setup_rise: f64,
    pub setup_fall: f64,
    pub hold_rise: f64,
    pub hold_fall: f64,
    pub width_high: f64,
    pub width_low: f64,
    pub clock_capacitance: f64,
    pub data_capacitance: f64,
    pub clock_energy: f64,
    pub clock_pin_energy: f64,
    pub leakage: f64,
}

pub fn flop_figures(cell: &CellData, vdd: f64) -> Result<FlopFigures> {
    let arc = timing(cell, "Q", "CLK", TimingType::RisingEdge)?;
    let setup = timing(cell, "D", "CLK", TimingType::SetupRising)?;
    let hold = timing(cell, "D", "CLK", TimingType::HoldRising)?;
    let width = timing(cell, "CLK", "CLK", TimingType::MinPulseWidth)?;
    let clock = pin(cell, "CLK")?;
    let clock_capacitance = match clock.capacitance {
        Some(value) => value,
        None => fail!("{}: CLK has no capacitance", cell.name),
    };
    let clock_energy = match clock.power.first() {
        Some(power) => middle(&power.rise_power) + middle(&power.fall_power),
        None => fail!("{}: CLK has no internal power", cell.name),
    };
    let data_capacitance = match pin(cell, "D")?.capacitance {
        Some(value) => value,
        None => fail!("{}: D has no capacitance", cell.name),
    };
    if cell.leakage.is_empty() {
        fail!("{}: no leakage state", cell.name);
    }
    let ps = |which: &str, table: &Option<Table>| -> Result<f64> { Ok(middle(self::table(cell, which, table)?) * 1e3) };
    Ok(FlopFigures {
        clock_to_q_rise: ps("cell_rise", &arc.cell_rise)?,
        clock_to_q_fall: ps("cell_fall", &arc.cell_fall)?,
        q_rise_transition: ps("rise_transition", &arc.rise_transition)?,
        q_fall_transition: ps("fall_transition", &arc.fall_transition)?,
        setup_rise: ps("setup rise_constraint", &setup.rise_constraint)?,
        setup_fall: ps("setup fall_constraint", &setup.fall_constraint)?,
        hold_rise: ps("hold rise_constraint", &hold.rise_constraint)?,
        hold_fall: ps("hold fall_constraint", &hold.fall_constraint)?,
        width_high: ps("pulse width high", &width.rise_constraint)?,
        width_low: ps("pulse width low", &width.fall_constraint)?,
        clock_capacitance: clock_capacitance * 1e3,
        data_capacitance: data_capacitance * 1e3,
        clock_energy: clock_energy * 1e3,
        clock_pin_energy: clock_capacitance * vdd * vdd * 1e3,
        leakage: cell.leakage.iter().map(|state| state.value).sum::<f64>() / cell.leakage.len() as f64 * 1e3,
    })
}

// ------------------------------------------------------------------
// Retention summary
// ------------------------------------------------------------------

/// Header of the summary that `adslice retention` writes.
pub const RETENTION_HEADER: &str = "corner,low_kept_ns,low_lost_ns,high_kept_ns,high_lost_ns,longest_tried_ns";

/// Retention of one corner: for each clock phase the longest length kept and the first lost
/// (ns), and the longest length tried.
#[derive(Clone, Debug, PartialEq)]
pub struct Retention {
    pub corner: String,
    pub low: Reach,
    pub high: Reach,
    pub tried_ns: f64,
}

/// One summary line, with "none" for a phase that kept every state up to the longest length.
pub fn retention_line(entry: &Retention) -> String {
    let lost = |span: &Reach| span.lost_ns.map(|value| value.to_string()).unwrap_or_else(|| "none".into());
    format!("{},{},{},{},{},{}", entry.corner, entry.low.kept_ns, lost(&entry.low), entry.high.kept_ns, lost(&entry.high), entry.tried_ns)
}

/// Reads the summary that `adslice retention` writes.
pub fn read_retention(path: &Path) -> Result<Vec<Retention>> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(_) => fail!("{}: no retention summary; run adslice retention first", path.display()),
    };
    let mut lines = text.lines();
    if lines.next() != Some(RETENTION_HEADER) {
        fail!("{}: not a retention summary of this version, whose header is {}", path.display(), RETENTION_HEADER);
    }
    let mut found = Vec::new();
    for line in lines {
        let number = |text: &str| -> Result<f64> {
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
                _ => fail!("{}: '{}' is not a length in '{}'", path.display(), text, line),
            }
        };
        let fields: Vec<&str> = line.split(',').collect();
        let [corner, low_kept, low_lost, high_kept, high_lost, tried] = fields.as_slice() else {
            fail!("{}: line '{}' does not have six fields", path.display(), line);
        };
        if corner.is_empty() {
            fail!("{}: line '{}' names no corner", path.display(), line);
        }
        let tried = number(tried)?;

        // A phase either kept its states up to the longest length or lost one after its longest kept
        let span = |kept: &str, lost: &str| -> Result<Reach> {
            let span = Reach { kept_ns: number(kept)?, lost_ns: if lost == "none" { None } else { Some(number(lost)?) } };
            let fits = match span.lost_ns {
                None => span.kept_ns == tried,
                Some(lost) => span.kept_ns < lost && lost <= tried,
            };
            if !fits {
                fail!("{}: kept {} and lost {} do not fit a search up to {} ns in '{}'", path.display(), kept, lost, tried, line);
            }
            Ok(span)
        };
        found.push(Retention { corner: corner.to_string(), low: span(low_kept, low_lost)?, high: span(high_kept, high_lost)?, tried_ns: tried });
    }
    if found.is_empty() {
        fail!("{}: the retention summary is empty", path.display());
    }
    Ok(found)
}

/// The worst corner of one clock phase and its longest phase kept over the stated limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Margin {
    pub corner: String,
    pub kept_ns: f64,
    pub ratio: f64,
}

/// The margin of the worst corner of each phase over the stated limits (ns). A corner that
/// keeps a phase for less than its stated limit is refused.
pub fn check_retention(cell: &str, retention: &[Retention], stated: (f64, f64)) -> Result<(Margin, Margin)> {
    if !(stated.0 > 0.0 && stated.1 > 0.0) {
        fail!("{}: stated clock phase limits must be longer than zero, not {} and {} ns", cell, stated.0, stated.1);
    }
    let worst = |pick: &dyn Fn(&Retention) -> f64, limit: f64, phase: &str| -> Result<Margin> {
        let Some(entry) = retention.iter().min_by(|a, b| pick(a).total_cmp(&pick(b))) else {
            fail!("{}: no retention results", cell);
        };
        let kept = pick(entry);
        if kept < limit {
            fail!("{}: clock-{} retention at {} ({} ns) lies below the stated limit of {} ns", cell, phase, entry.corner, kept, limit);
        }
        Ok(Margin { corner: entry.corner.clone(), kept_ns: kept, ratio: kept / limit })
    };
    Ok((worst(&|entry| entry.low.kept_ns, stated.0, "low")?, worst(&|entry| entry.high.kept_ns, stated.1, "high")?))
}

/// The clock phase limits of a flip-flop datasheet, refused where a corner falls short.
fn retention_section(out: &mut String, cell: &str, retention: &[Retention], stated: (f64, f64), hold_ns: f64) -> Result<()> {
    let (low_margin, high_margin) = check_retention(cell, retention, stated)?;
    let tried = retention.iter().map(|entry| entry.tried_ns).fold(0.0, f64::max);
    section(out, 3, "Clock phase limits");
    writeln!(
        out,
        "The output node floats while CLK is low, and the first-stage node can float while CLK is high. The stated limits hold at every corner, and the tspc_retention bench of sign-off checks both states through them at tt_025C_1v80 and ss_100C_1v60. In `adslice retention` a state is captured with the slowest clock edge of the tables (1.5 ns), with D held or switched {} ns after the edge's middle, past the longest hold of the tables at that edge ({} ns), and the clock then stays in one phase for up to {} ns. Where a state is lost, the phase length is bisected until the first loss lies within {:.0}% of the longest phase kept. The table gives both lengths for the worst state of each corner.\n",
        SWITCH_AFTER,
        three(hold_ns),
        tried,
        (NARROW_RATIO - 1.0) * 100.0
    )
    .unwrap();
    let lost = |entry: &Retention, span: &Reach| match span.lost_ns {
        Some(value) => format!("{}", value),
        None => format!("none up to {}", entry.tried_ns),
    };
    let mut rows = vec![vec!["Corner".to_string(), "CLK low, longest kept (ns)".into(), "CLK low, first lost (ns)".into(), "CLK high, longest kept (ns)".into(), "CLK high, first lost (ns)".into()]];
    for entry in retention {
        rows.push(vec![entry.corner.clone(), format!("{}", entry.low.kept_ns), lost(entry, &entry.low), format!("{}", entry.high.kept_ns), lost(entry, &entry.high)]);
    }
    list_table(out, &[20, 20, 20, 20, 20], &rows);
    out.push_str("The margin of each phase is the longest phase kept at the worst corner over the stated limit, as the table below gives it.\n\n");
    let mut rows = vec![vec!["Phase".to_string(), "Stated limit (ns)".into(), "Worst corner".into(), "Longest kept (ns)".into(), "Margin".into()]];
    for (phase, limit, margin) in [("CLK low", stated.0, &low_margin), ("CLK high", stated.1, &high_margin)] {
        rows.push(vec![phase.to_string(), format!("{}", limit), margin.corner.clone(), format!("{}", margin.kept_ns), format!("{:.2}", margin.ratio)]);
    }
    list_table(out, &[16, 20, 24, 20, 20], &rows);
    Ok(())
}

// ------------------------------------------------------------------
// Flip-flops in a row and clock energy
// ------------------------------------------------------------------

/// Figures of a flip-flop and the kit's beside it from the shift chain run and the
/// characterisation: chain errors, search results and races by corner, clock energies.
pub struct InRow<'a> {
    pub kit: &'a str,
    pub chain_corners: &'a [&'a str],
    pub chains: &'a [ChainResult],
    pub tolerances: &'a [(String, Tolerance)],
    pub races: &'a [Race],
    pub energies: &'a [ClockEnergy],
    pub chain_run: &'a str,
}

fn chain_errors(in_row: &InRow, cell: &str, corner: &str) -> Result<(f64, usize)> {
    match in_row.chains.iter().find(|entry| entry.cell == cell && entry.corner == corner) {
        Some(entry) => Ok((entry.skew_ps, entry.errors)),
        None => fail!("no shift chain result of {} at {}; run adslice chain first", cell, corner),
    }
}

fn tolerance<'a>(in_row: &'a InRow, cell: &str) -> Result<&'a (String, Tolerance)> {
    match in_row.tolerances.iter().find(|(_, entry)| entry.cell == cell) {
        Some(found) => Ok(found),
        None => fail!("no receiving clock delay search of {}; run adslice chain first", cell),
    }
}

fn energy<'a>(in_row: &'a InRow, cell: &str, state: DataState) -> Result<&'a ClockEnergy> {
    match in_row.energies.iter().find(|entry| entry.cell == cell && entry.state == state) {
        Some(entry) => Ok(entry),
        None => fail!("no clock energy of {} with {}", cell, state.text()),
    }
}

/// Sections on flip-flops in a row and on clock energy, each figure beside the kit cell's.
pub fn in_row_sections(out: &mut String, cell: &str, in_row: &InRow, first: usize) -> Result<()> {
    let kit = in_row.kit;
    section(out, first, "Flip-flops in a row");
    let (skew, _) = chain_errors(in_row, cell, in_row.chain_corners.first().copied().unwrap_or(""))?;
    writeln!(
        out,
        "Two flip-flops in a row with no logic between them race when the receiving clock arrives late. The shift_chain bench connects four extracted flip-flops of one cell Q to D, each receiving its clock {} ps later than its sender, with clock and first-D edges of 0.01 ns, a clock period of 3 ns and a fixed 64-bit pattern on the first D. The table gives the wrong bits at the last stage from `{}`, and those of {} from `{}`. Sign-off runs the same bench at its two corners.\n",
        skew, in_row.chain_run, kit, super::kit::COMMAND
    )
    .unwrap();
    let mut rows = vec![vec!["Corner".to_string(), format!("{} wrong bits of 64", cell), format!("{} wrong bits of 64", kit)]];
    for corner in in_row.chain_corners {
        let (ours_skew, ours) = chain_errors(in_row, cell, corner)?;
        let (kit_skew, theirs) = chain_errors(in_row, kit, corner)?;
        if ours_skew != skew || kit_skew != skew {
            fail!("shift chain results at {} were taken {} and {} ps late, not {} ps", corner, ours_skew, kit_skew, skew);
        }
        rows.push(vec![corner.to_string(), ours.to_string(), theirs.to_string()]);
    }
    list_table(out, &[30, 35, 35], &rows);

    let (corner, _) = tolerance(in_row, cell)?;
    writeln!(out, "The same runs bisect the receiving clock delay per stage at {} to 10 ps. The table gives the largest delay that gave no wrong bit and the least delay that gave one.\n", corner).unwrap();
    let mut rows = vec![vec!["Cell".to_string(), "Largest delay kept (ps)".into(), "First delay lost (ps)".into()]];
    for name in [cell, kit] {
        let (_, entry) = tolerance(in_row, name)?;
        let kept = entry.kept_ps.map(|value| format!("{}", value)).unwrap_or_else(|| "none".into());
        rows.push(vec![name.to_string(), kept, format!("{}", entry.lost_ps)]);
    }
    list_table(out, &[40, 30, 30], &rows);

    writeln!(
        out,
        "The race margin is the rising CLK to Q at the least load of the tables less the rising-D hold, both at the fastest clock transition of 0.01 ns. The hold is read at the D transition that the cell's own Q gives into one D pin, and the margin must be at least {} ps at every corner. The figures of {} at the sign-off corners come from the tables of this run. Its figures at ff_n40C_1v95 come from `{}`, and those of {}, whose tables hold only the middle of the grid, from `{}`. Both take them from the characteriser's decks of the fastest clock row, the hold searches at the fastest clock edge and the pin charges, run alone.\n",
        REQUIRED_MARGIN_PS, cell, in_row.chain_run, kit, super::kit::COMMAND
    )
    .unwrap();
    let mut rows = vec![vec!["Corner".to_string(), "Cell".into(), "D transition (ps)".into(), "Rising-D hold (ps)".into(), "CLK to Q (ps)".into(), "Margin (ps)".into(), format!("At least {} ps", REQUIRED_MARGIN_PS)]];
    for corner in in_row.chain_corners {
        for name in [cell, kit] {
            let Some(entry) = in_row.races.iter().find(|entry| entry.cell == name && entry.corner == *corner) else {
                fail!("no race margin of {} at {}", name, corner);
            };
            let meets = if entry.meets() { "yes" } else { "no" };
            rows.push(vec![corner.to_string(), name.to_string(), three(entry.data_transition_ps), three(entry.hold_ps), three(entry.clock_to_q_ps), three(entry.margin_ps), meets.to_string()]);
        }
    }
    list_table(out, &[16, 24, 12, 12, 12, 12, 12], &rows);

    section(out, first + 1, "Clock energy by data state");
    writeln!(
        out,
        "The second stage precharges while CLK is low and evaluates when it rises, so it discharges in every cycle while D is 0 and stays high while D is 1. The clock energy therefore depends on the data. It is measured at tt_025C_1v80 on the extracted layout over {} cycles of {} ns after {} cycles of warm-up, at a clock transition of 0.1225 ns and a load of 1.31 fF. Internal energy is what the supplies give less leakage and less the C V2 of the load, and the CLK pin's C V2 is the clock's charge on each rising edge times the supply. Toggling D moves 1.5 ns before each clock edge, and its internal energy holds that of the data edges too. The figures of {} come from `{}`.\n",
        super::energy::CYCLES,
        super::energy::PERIOD * 1e9,
        super::energy::WARM_UP,
        kit,
        super::kit::COMMAND
    )
    .unwrap();
    let mut rows = vec![vec![
        "Data state".to_string(),
        format!("{} internal (fJ)", cell),
        format!("{} CLK pin C V2 (fJ)", cell),
        format!("{} total (fJ)", cell),
        format!("{} internal (fJ)", kit),
        format!("{} CLK pin C V2 (fJ)", kit),
        format!("{} total (fJ)", kit),
    ]];
    for state in DataState::ALL {
        let mut row = vec![state.text().to_string()];
        for name in [cell, kit] {
            let entry = energy(in_row, name, state)?;
            row.extend([three(entry.internal_fj), three(entry.pin_fj), three(entry.total_fj())]);
        }
        rows.push(row);
    }
    list_table(out, &[22, 13, 13, 13, 13, 13, 13], &rows);
    Ok(())
}

/// The datasheet of a TSPC flip-flop beside the kit's dfxtp_1.
pub fn flop_cell(record: &Record, sites: u32, corners: &[Compared], retention: &[Retention], stated: (f64, f64), in_row: &InRow, command: &str) -> Result<String> {
    let cell = record.name;
    let mut out = String::new();
    title(&mut out, cell, command);
    writeln!(out, "{}\n", record.text).unwrap();

    // Function and pins
    section(&mut out, 1, "Function and pins");
    writeln!(out, "{}. The pins are listed below.\n", record.function).unwrap();
    let mut rows = vec![vec!["Pin".to_string(), "Direction".into(), "Function".into()]];
    for (name, direction, role) in [("CLK", "input", "clock, rising edge"), ("D", "input", "data"), ("Q", "output", "stored value"), ("VPWR", "supply", ""), ("VGND", "ground", ""), ("VPB", "n-well", ""), ("VNB", "p-substrate", "")] {
        rows.push(vec![name.to_string(), direction.into(), role.into()]);
    }
    list_table(&mut out, &[20, 20, 60], &rows);

    // Devices
    section(&mut out, 2, "Size and devices");
    let area = corners.first().map(|entry| entry.ours.area).unwrap_or(0.0);
    let kit_area = corners.first().map(|entry| entry.kit.area).unwrap_or(0.0);
    writeln!(out, "The cell is {} sites wide ({} um), with an area of {} um2 against {} um2 for {}. Its devices are those of the hand-written netlist, and the table gives the reason for each size.\n", sites, three(sites as f64 * 0.46), area, kit_area, corners.first().map(|entry| entry.kit.name.as_str()).unwrap_or("")).unwrap();
    let mut rows = vec![vec!["Device".to_string(), "Gate".into(), "Drain".into(), "Source".into(), "Width (um)".into(), "Reason".into()]];
    for device in devices(&record.netlist(), cell)? {
        let reason = match record.reasons.iter().find(|(name, _)| *name == device.name) {
            Some((_, reason)) => reason.to_string(),
            None => fail!("{}: device {} has no stated reason for its size", cell, device.name),
        };
        rows.push(vec![device.name, device.gate, device.drain, device.source, format!("{}", device.width), reason]);
    }
    list_table(&mut out, &[8, 8, 8, 8, 10, 58], &rows);

    // Retention, with the switched D past every hold at the slowest clock edge
    let mut hold_ns = f64::MIN;
    for entry in corners {
        hold_ns = hold_ns.max(switch_clears_hold(entry.ours, "CLK")?);
    }
    retention_section(&mut out, cell, retention, stated, hold_ns)?;

    // Figures
    section(&mut out, 4, "Figures at the middle of the grid");
    writeln!(out, "The table gives CLK to Q at a clock transition of 0.1225 ns and a load of 9.0 fF, constraints at 0.5 ns on both pins, and the clock energy with D held, from the characterisation of the extracted layout. The kit cell is characterised with the same decks on its own extracted layout by `{}`. Clock energy is the internal energy of one rising and one falling clock edge, and the pin's C V2 is what the clock net spends on the pin itself.\n", super::kit::COMMAND).unwrap();
    let mut header = vec!["Figure".to_string()];
    let mut columns = Vec::new();
    for entry in corners {
        header.push(format!("{} at {}", cell, entry.corner.name));
        header.push(format!("{} at {}", entry.kit.name, entry.corner.name));
        columns.push(flop_figures(entry.ours, entry.corner.vdd)?);
        columns.push(flop_figures(entry.kit, entry.corner.vdd)?);
    }
    let mut rows = vec![header];
    let line = |label: &str, pick: &dyn Fn(&FlopFigures) -> f64| -> Vec<String> {
        let mut row = vec![label.to_string()];
        row.extend(columns.iter().map(|figures| three(pick(figures))));
        row
    };
    rows.push(line("CLK to Q, Q rising (ps)", &|f| f.clock_to_q_rise));
    rows.push(line("CLK to Q, Q falling (ps)", &|f| f.clock_to_q_fall));
    rows.push(line("Q rise transition (ps)", &|f| f.q_rise_transition));
    rows.push(line("Q fall transition (ps)", &|f| f.q_fall_transition));
    rows.push(line("Setup, D rising (ps)", &|f| f.setup_rise));
    rows.push(line("Setup, D falling (ps)", &|f| f.setup_fall));
    rows.push(line("Hold, D rising (ps)", &|f| f.hold_rise));
    rows.push(line("Hold, D falling (ps)", &|f| f.hold_fall));
    rows.push(line("Shortest CLK high (ps)", &|f| f.width_high));
    rows.push(line("Shortest CLK low (ps)", &|f| f.width_low));
    rows.push(line("CLK capacitance (fF)", &|f| f.clock_capacitance));
    rows.push(line("D capacitance (fF)", &|f| f.data_capacitance));
    rows.push(line("Clock energy per cycle, D held (fJ)", &|f| f.clock_energy));
    rows.push(line("CLK pin C V2 per cycle (fJ)", &|f| f.clock_pin_energy));
    rows.push(line("Leakage, mean of the states (pW)", &|f| f.leakage));
    rows.push(line("Sequencing overhead, larger setup plus larger CLK to Q (ps)", &|f| overhead(f.setup_rise, f.setup_fall, f.clock_to_q_rise, f.clock_to_q_fall)));
    let width = 60 / (columns.len() as u32).max(1);
    let mut widths = vec![40];
    widths.extend(std::iter::repeat(width).take(columns.len()));
    list_table(&mut out, &widths, &rows);

    in_row_sections(&mut out, cell, in_row, 5)?;
    Ok(out.trim_end().to_string() + "\n")
}

#[cfg(test)]
mod retention_summary_tests {
    use super::*;

    fn span(kept_ns: f64, lost_ns: Option<f64>) -> Reach {
        Reach { kept_ns, lost_ns }
    }

    fn corner(name: &str, low: Reach, high: Reach) -> Retention {
        Retention { corner: name.into(), low, high, tried_ns: 100000.0 }
    }

    // Three corners in the shape of a run, ff losing both phases inside the search
    fn corners() -> Vec<Retention> {
        vec![
            corner("tt_025C_1v80", span(100000.0, None), span(100000.0, None)),
            corner("ss_100C_1v60", span(100000.0, None), span(100000.0, None)),
            corner("ff_100C_1v95", span(21500.0, Some(23100.0)), span(33400.0, Some(36000.0))),
        ]
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("adslice-{}-{}", name, std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn summary_is_written_and_read_back() {
        let dir = scratch("retention-summary");
        let path = dir.join("retention.csv");
        let mut text = format!("{}\n", RETENTION_HEADER);
        for entry in corners() {
            text.push_str(&format!("{}\n", retention_line(&entry)));
        }
        assert!(text.contains("\nff_100C_1v95,21500,23100,33400,36000,100000\n"), "{}", text);
        assert!(text.contains("\ntt_025C_1v80,100000,none,100000,none,100000\n"), "{}", text);
        std::fs::write(&path, &text).unwrap();
        assert_eq!(read_retention(&path).unwrap(), corners());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn garbled_and_missing_fields_fail() {
        let dir = scratch("retention-garbled");
        let path = dir.join("retention.csv");
        let bad = [
            "ff_100C_1v95,lots,23100,33400,36000,100000",
            "ff_100C_1v95,21500,23100,33400,36000",
            "ff_100C_1v95,21500,,33400,36000,100000",
            "ff_100C_1v95,21500,23100,33400,36000,100000,1",
            ",21500,23100,33400,36000,100000",
            "ff_100C_1v95,21500,-23100,33400,36000,100000",
            "ff_100C_1v95,23100,21500,33400,36000,100000",
            "ff_100C_1v95,21500,23100,33400,300000,100000",
            "ff_100C_1v95,21500,none,33400,36000,100000",
        ];
        for line in bad {
            std::fs::write(&path, format!("{}\n{}\n", RETENTION_HEADER, line)).unwrap();
            assert!(read_retention(&path).is_err(), "{}", line);
        }
        std::fs::write(&path, "corner,low_ns,high_ns\ntt_025C_1v80,100000,30000\n").unwrap();
        assert!(read_retention(&path).is_err());
        std::fs::write(&path, format!("{}\n", RETENTION_HEADER)).unwrap();
        assert!(read_retention(&path).is_err());
        assert!(read_retention(&dir.join("none.csv")).is_err());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn a_limit_just_past_the_worst_corner_is_refused_in_either_order() {
        let mut entries = corners();
        for _ in 0..2 {
            assert!(check_retention("cell", &entries, (21500.0, 30000.0)).is_ok());
            let err = check_retention("cell", &entries, (21501.0, 30000.0)).unwrap_err();
            assert!(err.0.contains("clock-low retention at ff_100C_1v95"), "{}", err);
            assert!(check_retention("cell", &entries, (10000.0, 33400.0)).is_ok());
            let err = check_retention("cell", &entries, (10000.0, 33401.0)).unwrap_err();
            assert!(err.0.contains("clock-high retention at ff_100C_1v95"), "{}", err);
            entries.reverse();
        }
    }

    #[test]
    fn margin_is_the_worst_corner_over_the_limit_in_either_order() {
        // 21500 / 10000 and 33400 / 30000 at ff, the only corner that loses
        let mut entries = corners();
        for _ in 0..2 {
            let (low, high) = check_retention("cell", &entries, (10000.0, 30000.0)).unwrap();
            assert_eq!(low, Margin { corner: "ff_100C_1v95".into(), kept_ns: 21500.0, ratio: 2.15 });
            assert_eq!(high.corner, "ff_100C_1v95");
            assert!((high.ratio - 1.1133).abs() < 1e-4, "{}", high.ratio);
            entries.reverse();
        }

        // A worst corner of its own for each phase
        let mut entries = vec![corner("ss_100C_1v60", span(50000.0, Some(54800.0)), span(20000.0, Some(21500.0))), corner("ff_100C_1v95", span(21500.0, Some(23100.0)), span(33400.0, Some(36000.0)))];
        for _ in 0..2 {
            let (low, high) = check_retention("cell", &entries, (10000.0, 10000.0)).unwrap();
            assert_eq!((low.corner.as_str(), low.ratio), ("ff_100C_1v95", 2.15));
            assert_eq!((high.corner.as_str(), high.ratio), ("ss_100C_1v60", 2.0));
            entries.reverse();
        }
        assert!(check_retention("cell", &[], (10000.0, 30000.0)).is_err());
        assert!(check_retention("cell", &corners(), (0.0, 30000.0)).is_err());
    }

    #[test]
    fn section_gives_both_lengths_and_the_margin() {
        let mut out = String::new();
        retention_section(&mut out, "cell", &corners(), (10000.0, 30000.0), 1.0345).unwrap();
        assert!(out.contains("   * - ff_100C_1v95\n     - 21500\n     - 23100\n     - 33400\n     - 36000\n"), "{}", out);
        assert!(out.contains("   * - tt_025C_1v80\n     - 100000\n     - none up to 100000\n"), "{}", out);
        assert!(out.contains("   * - CLK low\n     - 10000\n     - ff_100C_1v95\n     - 21500\n     - 2.15\n"), "{}", out);
        assert!(out.contains("   * - CLK high\n     - 30000\n     - ff_100C_1v95\n     - 33400\n     - 1.11\n"), "{}", out);
        assert!(out.contains("within 10% of"), "{}", out);
        assert!(out.contains("switched 1.5 ns after the edge's middle, past the longest hold of the tables at that edge (1.03 ns)"), "{}", out);
        assert!(retention_section(&mut String::new(), "cell", &corners(), (10000.0, 33401.0), 1.0345).is_err());
    }
}

#[cfg(test)]
mod in_row_tests {
    use super::*;

    const CORNERS: [&str; 2] = ["tt_025C_1v80", "ff_n40C_1v95"];

    fn chains() -> Vec<ChainResult> {
        let mut found = Vec::new();
        for (corner, ours, theirs) in [("tt_025C_1v80", 8, 0), ("ff_n40C_1v95", 24, 0)] {
            found.push(ChainResult { cell: "ours".into(), corner: corner.into(), skew_ps: 100.0, errors: ours });
            found.push(ChainResult { cell: "kit".into(), corner: corner.into(), skew_ps: 100.0, errors: theirs });
        }
        found
    }

    fn races() -> Vec<Race> {
        let mut found = Vec::new();
        for corner in CORNERS {
            for (cell, hold) in [("ours", 250.0), ("kit", -60.0)] {
                found.push(Race { cell: cell.into(), corner: corner.into(), data_transition_ps: 120.0, hold_ps: hold, clock_to_q_ps: 300.0, margin_ps: 300.0 - hold });
            }
        }
        found
    }

    fn energies() -> Vec<ClockEnergy> {
        let mut found = Vec::new();
        for (cell, internal) in [("ours", [17.0, 0.8, 9.5]), ("kit", [40.0, 41.0, 45.0])] {
            for (state, value) in DataState::ALL.into_iter().zip(internal) {
                found.push(ClockEnergy { cell: cell.into(), state, internal_fj: value, pin_fj: 9.0 });
            }
        }
        found
    }

    fn write(chains: &[ChainResult], races: &[Race], energies: &[ClockEnergy]) -> Result<String> {
        let tolerances = vec![
            ("tt_025C_1v80".to_string(), Tolerance { cell: "ours".into(), kept_ps: Some(80.0), lost_ps: 90.0, trials: 8 }),
            ("tt_025C_1v80".to_string(), Tolerance { cell: "kit".into(), kept_ps: Some(320.0), lost_ps: 330.0, trials: 8 }),
        ];
        let in_row = InRow { kit: "kit", chain_corners: &CORNERS, chains, tolerances: &tolerances, races, energies, chain_run: "adslice chain (make chain)" };
        let mut out = String::new();
        in_row_sections(&mut out, "ours", &in_row, 5)?;
        Ok(out)
    }

    #[test]
    fn sections_set_each_figure_beside_the_kit() {
        let out = write(&chains(), &races(), &energies()).unwrap();
        assert!(out.contains("   * - ff_n40C_1v95\n     - 24\n     - 0\n"), "{}", out);
        assert!(out.contains("   * - ours\n     - 80\n     - 90\n"), "{}", out);
        assert!(out.contains("   * - tt_025C_1v80\n     - ours\n     - 120\n     - 250\n     - 300\n     - 50.0\n     - no\n"), "{}", out);
        assert!(out.contains("   * - tt_025C_1v80\n     - kit\n     - 120\n     - -60.0\n     - 300\n     - 360\n     - yes\n"), "{}", out);
        assert!(out.contains("   * - D held at 0\n     - 17.0\n     - 9.00\n     - 26.0\n     - 40.0\n"), "{}", out);
        assert!(out.contains("   * - D toggling every cycle\n     - 9.50\n"), "{}", out);
        assert!(out.contains("`adslice chain (make chain)`"), "{}", out);
    }

    #[test]
    fn a_missing_figure_fails() {
        let mut short = chains();
        short.pop();
        assert!(write(&short, &races(), &energies()).is_err());
        let mut short = races();
        short.remove(0);
        assert!(write(&chains(), &short, &energies()).is_err());
        let mut short = energies();
        short.remove(4);
        assert!(write(&chains(), &races(), &short).is_err());

        // Chains taken at another delay are refused
        let mut other = chains();
        other[3].skew_ps = 120.0;
        assert!(write(&other, &races(), &energies()).is_err());
    }
}
