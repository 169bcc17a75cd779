// ------------------------------------------------------------------
// listing.rs    Cell lists of the Makefile, sign-off and netlists
// ------------------------------------------------------------------

use super::{Record, SUPPLIES};
use crate::geometry::Direction;
use crate::{fail, Result};
use std::collections::BTreeSet;

// ------------------------------------------------------------------
// Makefile
// ------------------------------------------------------------------

/// The words that a Makefile assigns to a variable, continuation lines joined.
pub fn makefile_list(text: &str, variable: &str) -> Result<Vec<String>> {
    let joined = text.replace("\\\n", " ");
    let mut found: Option<Vec<String>> = None;
    for line in joined.lines() {
        if line.starts_with([' ', '\t']) {
            continue;
        }
        let line = line.split('#').next().unwrap_or("");
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        let left = left.trim_end();
        let (name, operator) = match left.chars().last() {
            Some(mark @ (':' | '?' | '+' | '!')) => (left[..left.len() - 1].trim(), mark),
            _ => (left.trim(), '='),
        };
        if name != variable {
            continue;
        }
        if operator != ':' && operator != '=' {
            fail!("Makefile: {} is set with {}=, not := or =", variable, operator);
        }
        if found.is_some() {
            fail!("Makefile: {} is set twice", variable);
        }
        found = Some(right.split_whitespace().map(str::to_string).collect());
    }
    match found {
        Some(cells) if !cells.is_empty() => Ok(cells),
        Some(_) => fail!("Makefile: {} is empty", variable),
        None => fail!("Makefile: {} is not set", variable),
    }
}

// ------------------------------------------------------------------
// Sign-off configuration
// ------------------------------------------------------------------

/// A line with its comment cut off, outside quoted strings.
fn uncommented(line: &str) -> &str {
    let mut quoted = false;
    for (index, character) in line.char_indices() {
        match character {
            '"' => quoted = !quoted,
            '#' if !quoted => return &line[..index],
            _ => {}
        }
    }
    line
}

/// A quoted string without escapes.
fn string(text: &str, what: &str) -> Result<String> {
    let text = text.trim();
    match text.strip_prefix('"').and_then(|rest| rest.strip_suffix('"')) {
        Some(inner) if !inner.contains(['"', '\\']) => Ok(inner.to_string()),
        _ => fail!("{}: '{}' is not a plain quoted string", what, text),
    }
}

/// An array of quoted strings, with an optional comma after the last.
fn string_array(text: &str, what: &str) -> Result<Vec<String>> {
    let text = text.trim();
    let Some(inner) = text.strip_prefix('[').and_then(|rest| rest.strip_suffix(']')) else {
        fail!("{}: '{}' is not an array", what, text);
    };
    let mut items: Vec<&str> = inner.split(',').map(str::trim).collect();
    if items.last() == Some(&"") {
        items.pop();
    }
    items.iter().map(|item| string(item, what)).collect()
}

/// Keys and values of each table of a sign-off configuration, in file order, with arrays
/// that run over several lines joined. Only the forms that the project's file uses are
/// read, and any other line fails.
fn tables(text: &str) -> Result<Vec<(String, Vec<(String, String)>)>> {
    let mut found: Vec<(String, Vec<(String, String)>)> = vec![(String::new(), Vec::new())];
    let mut lines = text.lines().enumerate();
    while let Some((number, line)) = lines.next() {
        let line = uncommented(line).trim();
        if line.is_empty() {
            continue;
        }
        if line.starts_with('[') {
            let name = match line.strip_prefix("[[").and_then(|rest| rest.strip_suffix("]]")) {
                Some(name) => Some(name),
                None => line.strip_prefix('[').and_then(|rest| rest.strip_suffix(']')),
            };
            if !name.is_some_and(|name| !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || "_-.".contains(c))) {
                fail!("sign-off line {}: '{}' is not a table header", number + 1, line);
            }
            found.push((line.to_string(), Vec::new()));
            continue;
        }
        let Some((key, value)) = line.split_once('=') else {
            fail!("sign-off line {}: '{}' is neither a header nor key = value", number + 1, line);
        };
        let mut value = value.trim().to_string();
        if value.starts_with('[') {
            while !value.ends_with(']') {
                let Some((_, next)) = lines.next() else {
                    fail!("sign-off line {}: the array of {} is not closed", number + 1, key.trim());
                };
                value.push(' ');
                value.push_str(uncommented(next).trim());
            }
        }
        found.last_mut().unwrap().1.push((key.trim().to_string(), value));
    }
    Ok(found)
}

/// The cells of the [library] table of a sign-off configuration.
pub fn signoff_cells(text: &str) -> Result<Vec<String>> {
    let found = tables(text)?;
    let libraries: Vec<_> = found.iter().filter(|(header, _)| header == "[library]").collect();
    let [(_, keys)] = libraries.as_slice() else {
        fail!("sign-off: {} [library] tables, not one", libraries.len());
    };
    let cells: Vec<_> = keys.iter().filter(|(key, _)| key == "cells").collect();
    let [(_, value)] = cells.as_slice() else {
        fail!("sign-off: [library] sets cells {} times, not once", cells.len());
    };
    let cells = string_array(value, "sign-off [library] cells")?;
    if cells.is_empty() {
        fail!("sign-off: [library] cells is empty");
    }
    Ok(cells)
}

/// Name and port order of every [[cell]] table that gives its ports.
pub fn signoff_ports(text: &str) -> Result<Vec<(String, Vec<String>)>> {
    let mut found = Vec::new();
    for (header, keys) in tables(text)? {
        if header != "[[cell]]" {
            continue;
        }
        let value = |name: &str| -> Result<Option<String>> {
            let values: Vec<_> = keys.iter().filter(|(key, _)| key == name).collect();
            match values.as_slice() {
                [] => Ok(None),
                [(_, value)] => Ok(Some(string(value, &format!("sign-off [[cell]] {}", name))?)),
                _ => fail!("sign-off: a [[cell]] table sets {} twice", name),
            }
        };
        let Some(name) = value("name")? else {
            fail!("sign-off: a [[cell]] table has no name");
        };
        if let Some(ports) = value("ports")? {
            found.push((name, ports.split_whitespace().map(str::to_string).collect()));
        }
    }
    Ok(found)
}

// ------------------------------------------------------------------
// Netlists
// ------------------------------------------------------------------

/// Port order and the directions of *.PININFO of one subcircuit of a CDL.
pub fn netlist_pins(text: &str, cell: &str) -> Result<(Vec<String>, Vec<(String, String)>)> {
    let mut ports = None;
    let mut info = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|word| word.to_ascii_lowercase()) {
            Some(word) if word == ".subckt" => {
                inside = words.get(1) == Some(&cell);
                if inside {
                    if ports.is_some() {
                        fail!("{}: the subcircuit is defined twice", cell);
                    }
                    ports = Some(words[2..].iter().map(|word| word.to_string()).collect::<Vec<_>>());
                }
            }
            Some(word) if word == ".ends" => inside = false,
            Some(word) if inside && word == "*.pininfo" => {
                for entry in &words[1..] {
                    let Some((pin, direction)) = entry.split_once(':') else {
                        fail!("{}: '{}' in *.PININFO is not PIN:DIRECTION", cell, entry);
                    };
                    info.push((pin.to_string(), direction.to_string()));
                }
            }
            _ => {}
        }
    }
    match ports {
        Some(ports) => Ok((ports, info)),
        None => fail!("no subcircuit {}", cell),
    }
}

// ------------------------------------------------------------------
// Agreement with the records
// ------------------------------------------------------------------

/// Refuses a list that lacks a recorded cell, names a cell with no record, or names one twice.
pub fn check_cells(source: &str, listed: &[String], records: &[Record]) -> Result<()> {
    let mut seen = BTreeSet::new();
    for name in listed {
        if !seen.insert(name.as_str()) {
            fail!("{} names {} twice", source, name);
        }
        if !records.iter().any(|record| record.name == name) {
            fail!("{} names {}, which has no record in src/cells", source, name);
        }
    }
    let missing: Vec<&str> = records.iter().map(|record| record.name).filter(|name| !seen.contains(name)).collect();
    if !missing.is_empty() {
        fail!("{} lacks {}", source, missing.join(", "));
    }
    Ok(())
}

fn record<'a>(source: &str, records: &'a [Record], name: &str) -> Result<&'a Record> {
    match records.iter().find(|record| record.name == name) {
        Some(record) => Ok(record),
        None => fail!("{} gives ports of {}, which has no record in src/cells", source, name),
    }
}

/// Refuses a port order that differs from the record's.
pub fn check_ports(source: &str, given: &[(String, Vec<String>)], records: &[Record]) -> Result<()> {
    for (name, ports) in given {
        let expected = record(source, records, name)?.ports();
        if *ports != expected {
            fail!("{} gives {} the ports '{}', and its record '{}'", source, name, ports.join(" "), expected.join(" "));
        }
    }
    Ok(())
}

/// Refuses a netlist whose port order or pin directions differ from the record's.
pub fn check_netlist(text: &str, record: &Record) -> Result<()> {
    let what = record.netlist();
    let (ports, info) = netlist_pins(text, record.name)?;
    let expected = record.ports();
    if ports != expected {
        fail!("{}: ports '{}', and the record's '{}'", what.display(), ports.join(" "), expected.join(" "));
    }
    let mut stated = BTreeSet::new();
    for (pin, direction) in &info {
        let wanted = match record.pins.iter().find(|(name, _)| name == pin) {
            Some((_, Direction::Input)) => "I",
            Some((_, Direction::Output)) => "O",
            Some((_, Direction::Inout)) => "B",
            None if SUPPLIES.contains(&pin.as_str()) => "B",
            None => fail!("{}: *.PININFO names {}, which is no port of the record", what.display(), pin),
        };
        if direction != wanted {
            fail!("{}: *.PININFO gives {} as {}, and the record as {}", what.display(), pin, direction, wanted);
        }
        stated.insert(pin.as_str());
    }
    let unstated: Vec<&str> = expected.iter().copied().filter(|pin| !stated.contains(pin)).collect();
    if !unstated.is_empty() {
        fail!("{}: *.PININFO lacks {}", what.display(), unstated.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAKEFILE: &str = "CARGO   ?= cargo\nCELLS   := adslice_ckbuf_4 adslice_tspcq_1\nKIT_CELLS := sky130_fd_sc_hd__clkbuf_4\n\nextract: layout\n\t$(SIGNOFF) extract $(CONFIG) $(CELLS)\n";

    const SIGNOFF: &str = r#"include = "signoff/adslice.limits.toml"

[library]
cells     = ["adslice_ckbuf_4", "adslice_tspcq_1"]
layout    = "build/gds/{cell}.gds"

# A comment with "cells" = [ in it
abuts = [
    "sky130_fd_sc_hd__a2111oi_0",   # the first
    "sky130_fd_sc_hd__o32ai_2",
]

[[cell]]
name  = "adslice_tspcq_1"
ports = "CLK D VGND VNB VPB VPWR Q"

[[corner]]
name = "tt_025C_1v80"
lib  = ["lib/adslice__tt_025C_1v80.lib"]
"#;

    fn names(text: &[&str]) -> Vec<String> {
        text.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn makefile_cells_are_read_with_continuations() {
        assert_eq!(makefile_list(MAKEFILE, "CELLS").unwrap(), names(&["adslice_ckbuf_4", "adslice_tspcq_1"]));
        let split = MAKEFILE.replace("adslice_ckbuf_4 ", "adslice_ckbuf_4 \\\n\t");
        assert_eq!(makefile_list(&split, "CELLS").unwrap(), names(&["adslice_ckbuf_4", "adslice_tspcq_1"]));
        assert_eq!(makefile_list("CELLS=one # two\n", "CELLS").unwrap(), names(&["one"]));
        assert_eq!(makefile_list(MAKEFILE, "KIT_CELLS").unwrap(), names(&["sky130_fd_sc_hd__clkbuf_4"]));
    }

    #[test]
    fn missing_empty_or_appended_makefile_cells_fail() {
        assert!(makefile_list(&MAKEFILE.replace("CELLS   :=", "SELLS   :="), "CELLS").unwrap_err().0.contains("not set"));
        assert!(makefile_list("CELLS :=\n", "CELLS").unwrap_err().0.contains("empty"));
        assert!(makefile_list(&format!("{}CELLS += adslice_plat_1\n", MAKEFILE), "CELLS").unwrap_err().0.contains("+="));
        assert!(makefile_list(&format!("{}CELLS := adslice_plat_1\n", MAKEFILE), "CELLS").unwrap_err().0.contains("twice"));
        assert!(makefile_list("", "CELLS").is_err());
    }

    #[test]
    fn signoff_cells_and_ports_are_read() {
        assert_eq!(signoff_cells(SIGNOFF).unwrap(), names(&["adslice_ckbuf_4", "adslice_tspcq_1"]));
        let across = SIGNOFF.replace(r#"["adslice_ckbuf_4", "adslice_tspcq_1"]"#, "[\n    \"adslice_ckbuf_4\",  # buffer\n    \"adslice_tspcq_1\",\n]");
        assert_eq!(signoff_cells(&across).unwrap(), names(&["adslice_ckbuf_4", "adslice_tspcq_1"]));
        assert_eq!(signoff_ports(SIGNOFF).unwrap(), vec![("adslice_tspcq_1".to_string(), names(&["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]))]);
    }

    #[test]
    fn garbled_or_missing_signoff_lists_fail() {
        let cells = r#"["adslice_ckbuf_4", "adslice_tspcq_1"]"#;
        let bad = [
            SIGNOFF.replace("[library]", "[libraries]"),
            SIGNOFF.replace("cells     =", "cell      ="),
            SIGNOFF.replace(cells, r#"["adslice_ckbuf_4", adslice_tspcq_1]"#),
            SIGNOFF.replace(cells, r#"["adslice_ckbuf_4", "adslice_tspcq_1""#),
            SIGNOFF.replace(cells, "[]"),
            SIGNOFF.replace("layout    =", "layout    =\n[library]\ncells = [\"x\"]\nlayout ="),
            SIGNOFF.replace("[[corner]]", "[[corner]"),
            SIGNOFF.replace("name = \"tt_025C_1v80\"", "name \"tt_025C_1v80\""),
        ];
        for text in &bad {
            assert!(signoff_cells(text).is_err(), "{}", text);
        }
        assert!(signoff_ports(&SIGNOFF.replace("name  = \"adslice_tspcq_1\"\n", "")).is_err());
        assert!(signoff_ports(&SIGNOFF.replace("ports = \"CLK", "ports = CLK \"")).is_err());
    }

    /// The buffer and the flip-flop alone, so that the pulsed latch is a cell without a record
    fn two_records() -> Vec<Record> {
        vec![crate::cells::ckbuf::record(), crate::cells::tspc::record()]
    }

    #[test]
    fn a_missing_extra_or_repeated_cell_fails() {
        let records = two_records();
        check_cells("list", &names(&["adslice_ckbuf_4", "adslice_tspcq_1"]), &records).unwrap();
        check_cells("list", &names(&["adslice_tspcq_1", "adslice_ckbuf_4"]), &records).unwrap();
        let error = check_cells("list", &names(&["adslice_tspcq_1"]), &records).unwrap_err();
        assert!(error.0.contains("list lacks adslice_ckbuf_4"), "{}", error);
        let error = check_cells("list", &names(&["adslice_ckbuf_4"]), &records).unwrap_err();
        assert!(error.0.contains("list lacks adslice_tspcq_1"), "{}", error);
        let error = check_cells("list", &names(&["adslice_ckbuf_4", "adslice_tspcq_1", "adslice_plat_1"]), &records).unwrap_err();
        assert!(error.0.contains("adslice_plat_1, which has no record"), "{}", error);
        let error = check_cells("list", &names(&["adslice_ckbuf_4", "adslice_tspcq_1", "adslice_ckbuf_4"]), &records).unwrap_err();
        assert!(error.0.contains("twice"), "{}", error);
    }

    #[test]
    fn ports_in_another_order_or_of_an_unknown_cell_fail() {
        let records = two_records();
        let ports = |text: &str| vec![("adslice_tspcq_1".to_string(), names(&text.split(' ').collect::<Vec<_>>()))];
        check_ports("sign-off", &ports("CLK D VGND VNB VPB VPWR Q"), &records).unwrap();
        assert!(check_ports("sign-off", &ports("D CLK VGND VNB VPB VPWR Q"), &records).is_err());
        assert!(check_ports("sign-off", &ports("CLK D VGND VNB VPB VPWR Q Q_N"), &records).is_err());
        assert!(check_ports("sign-off", &ports("CLK D VGND VNB VPB VPWR"), &records).is_err());
        let other = vec![("adslice_plat_1".to_string(), names(&["D", "P", "PB", "VGND", "VNB", "VPB", "VPWR", "Q"]))];
        assert!(check_ports("sign-off", &other, &records).unwrap_err().0.contains("no record"));
    }

    #[test]
    fn netlist_ports_and_directions_follow_the_record() {
        let record = crate::cells::tspc::record();
        let text = ".SUBCKT adslice_tspcq_1 CLK D VGND VNB VPB VPWR Q\n*.PININFO CLK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B\nXN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS adslice_tspcq_1\n";
        check_netlist(text, &record).unwrap();
        let bad = [
            text.replace("CLK D VGND", "D CLK VGND"),
            text.replace("D:I Q:O", "D:O Q:O"),
            text.replace(" VPWR:B", ""),
            text.replace("VPWR:B", "VPWR:B RESET_B:I"),
            text.replace("D:I", "D-I"),
            text.replace("adslice_tspcq_1 CLK", "adslice_tspcq_2 CLK"),
        ];
        for text in &bad {
            assert!(check_netlist(text, &record).is_err(), "{}", text);
        }
    }
}
