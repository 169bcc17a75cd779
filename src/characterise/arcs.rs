// ------------------------------------------------------------------
// arcs.rs    Delay, slew, energy and capacitance tables
// ------------------------------------------------------------------

use super::deck::{self, Edge, Pulse};
use super::model::*;
use super::ngspice::{self, Job, Measures};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Input transitions of every table (ns), as the kit's.
pub const TRANSITIONS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];

/// Output loads (pF) of the kit's sky130_fd_sc_hd__clkbuf_4 and clkinv_2.
pub const LOADS_CLKBUF_4: [f64; 7] = [0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283];

/// The point of the grid at which pin capacitance is taken.
pub const MIDDLE: usize = 3;

/// What is characterised for one combinational arc: an input drives an output through
/// the given sense, with the other inputs held at fixed levels.
#[derive(Clone, Debug)]
pub struct ArcSpec {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub side: Vec<(String, bool)>,
}

#[derive(Clone, Debug)]
pub struct CombinationalSpec {
    pub cell: String,
    pub area: f64,
    pub inputs: Vec<String>,
    /// Output pins with their Liberty function
    pub outputs: Vec<(String, String)>,
    pub arcs: Vec<ArcSpec>,
    pub loads: [f64; 7],
    /// The largest load (pF) at which the cell is specified; the tables end there
    pub max_capacitance: f64,
}

/// Refuses a load grid that reaches beyond the cell's max_capacitance or does not increase.
pub fn check_loads(spec: &CombinationalSpec) -> Result<()> {
    for pair in spec.loads.windows(2) {
        if !(pair[0] < pair[1]) {
            fail!("{}: loads must increase, not {} then {} pF", spec.cell, pair[0], pair[1]);
        }
    }
    let largest = spec.loads[spec.loads.len() - 1];
    if largest > spec.max_capacitance {
        fail!("{}: load {} pF lies above max_capacitance {} pF", spec.cell, largest, spec.max_capacitance);
    }
    Ok(())
}

/// Port order of a subcircuit in a netlist.
pub fn ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = match std::fs::read_to_string(netlist) {
        Ok(text) => text,
        Err(_) => fail!("{}: no extracted netlist for {}", netlist.display(), cell),
    };
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if words.next().map(|word| word.eq_ignore_ascii_case(".subckt")) == Some(true) && words.next() == Some(cell) {
            return Ok(words.map(|word| word.to_string()).collect());
        }
    }
    fail!("{}: no subcircuit {}", netlist.display(), cell)
}

/// The output edge that an input edge gives through a sense.
fn output_edge(input: Edge, sense: Sense) -> Result<Edge> {
    match sense {
        Sense::PositiveUnate => Ok(input),
        Sense::NegativeUnate => Ok(input.opposite()),
        Sense::NonUnate => fail!("a non-unate arc needs side states"),
    }
}

/// Settling time for a point, long enough for the slowest output at the largest load.
fn hold(ramp: f64, load_pf: f64) -> f64 {
    1e-9 + 2.0 * ramp + 40e-9 * load_pf
}

fn point_name(kind: &str, edge: Edge, i: usize, j: usize) -> String {
    format!("{}_{}_{}_{}", kind, edge.word(), i, j)
}

/// One ngspice job for an arc at a corner: every transition and load of the grid, each
/// point a pulse whose first edge rises and whose second falls.
pub fn arc_job(spec: &CombinationalSpec, arc: &ArcSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Job> {
    check_loads(spec)?;
    let order = ports(netlist, &spec.cell)?;
    let label = format!("{}/{}/{}_to_{}", spec.cell, corner.name, arc.input, arc.output);
    let vdd = corner.vdd;
    let mut deck = deck::header(&format!("adslice characterise {}", label), models, netlist, corner);

    // Device under test
    let mut nodes = Vec::new();
    for port in &order {
        let node = match port.as_str() {
            "VPWR" => "vpwr".to_string(),
            "VPB" => "vpb".to_string(),
            "VGND" => "vgnd".to_string(),
            "VNB" => "vnb".to_string(),
            name if name == arc.input => "in".to_string(),
            name if name == arc.output => "out".to_string(),
            name => match arc.side.iter().find(|(pin, _)| pin == name) {
                Some((pin, _)) => format!("side_{}", pin),
                None if spec.outputs.iter().any(|(pin, _)| pin == name) => format!("open_{}", name),
                None => fail!("{}: port {} has no level", label, name),
            },
        };
        nodes.push(node);
    }
    for (pin, level) in &arc.side {
        writeln!(deck, "vside_{} side_{} 0 {}", pin, pin, if *level { vdd } else { 0.0 }).unwrap();
    }
    writeln!(deck, "vin in 0 pulse(0 {} 1n 10p 10p 1n 4n)", vdd).unwrap();
    writeln!(deck, "xdut {} {}", nodes.join(" "), spec.cell).unwrap();
    writeln!(deck, "cload out 0 1f").unwrap();
    deck.push_str(".control\nset num_threads=1\n");

    // Grid
    let mut expected = Vec::new();
    for (i, transition) in TRANSITIONS.iter().enumerate() {
        for (j, load) in spec.loads.iter().enumerate() {
            let ramp = deck::ramp(*transition);
            let pulse = Pulse { start: 0.1e-9, ramp, hold: hold(ramp, *load) };
            writeln!(deck, "* point {} {}", i, j).unwrap();
            deck.push_str(&ngspice::mark(&format!("{} {}", i, j)));
            writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();
            writeln!(deck, "alter @vin[pulse] = {}", pulse.source(0.0, vdd)).unwrap();
            deck.push_str(&deck::transient(&pulse));
            for (input, from, to) in [(Edge::Rise, pulse.start, pulse.second_edge()), (Edge::Fall, pulse.second_edge(), pulse.stop())] {
                let out = output_edge(input, arc.sense)?;
                let names = ["delay", "slew", "power", "bulk", "input", "settled"].map(|kind| point_name(kind, out, i, j));
                deck.push_str(&deck::measure_delay(&names[0], "in", input, "out", out, vdd, 1));
                deck.push_str(&deck::measure_slew(&names[1], "out", out, vdd, 1));
                deck.push_str(&deck::measure_charge(&names[2], "vpwr", from, to));
                deck.push_str(&deck::measure_charge(&names[3], "vpb", from, to));
                deck.push_str(&deck::measure_charge(&names[4], "vin", from, to));
                deck.push_str(&deck::measure_current(&names[5], "vpwr", to - 10e-12));
                expected.extend(names.iter().cloned());
            }
            deck.push_str("destroy all\n");
        }
    }

    // Leakage from an operating point in each input state, over every source
    for (state, level) in [("high", vdd), ("low", 0.0)] {
        let held = Pulse { start: 0.1e-9, ramp: 1e-12, hold: 1e-9 };
        deck.push_str(&ngspice::mark(&format!("leakage {}", state)));
        writeln!(deck, "alter @vin[pulse] = {}", held.source(level, level)).unwrap();
        deck.push_str("op\n");
        let mut sum = format!("{} * i(vpwr) + {} * i(vpb) + {} * i(vin)", vdd, vdd, level);
        for (pin, side) in &arc.side {
            write!(sum, " + {} * i(vside_{})", if *side { vdd } else { 0.0 }, pin).unwrap();
        }
        let name = format!("leakage_{}", state);
        writeln!(deck, "let {} = -({})\nprint {}", name, sum, name).unwrap();
        expected.push(name);
        deck.push_str("destroy all\n");
    }
    deck.push_str(".endc\n.end\n");
    Ok(Job { label: label.clone(), folder: ngspice::folder(run_root, &label), deck, expected })
}

/// Tables of one arc from its measures.
#[derive(Clone)]
pub struct ArcTables {
    pub timing: Timing,
    pub power: InternalPower,
    /// Input charge over swing at the middle of the grid, for a rising and a falling input (pF)
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Leakage over every source with the input high and low (nW)
    pub leakage_high: f64,
    pub leakage_low: f64,
}

pub fn arc_tables(spec: &CombinationalSpec, arc: &ArcSpec, corner: &Corner, measures: &Measures) -> Result<ArcTables> {
    let vdd = corner.vdd;
    let get = |name: String| -> Result<f64> {
        match measures.get(&name) {
            Some(value) => Ok(*value),
            None => fail!("{}/{}: no measure {}", spec.cell, corner.name, name),
        }
    };
    let table = |kind: &str, edge: Edge, scale: f64| -> Result<Table> {
        let mut values = Vec::new();
        for i in 0..TRANSITIONS.len() {
            let mut row = Vec::new();
            for j in 0..spec.loads.len() {
                row.push(get(point_name(kind, edge, i, j))? * scale);
            }
            values.push(row);
        }
        Ok(Table { index_1: TRANSITIONS.to_vec(), index_2: spec.loads.to_vec(), values })
    };

    // Internal energy: supply energy less settled leakage and the charge given to the load
    let energy = |edge: Edge| -> Result<Table> {
        let mut values = Vec::new();
        for (i, transition) in TRANSITIONS.iter().enumerate() {
            let mut row = Vec::new();
            for (j, load) in spec.loads.iter().enumerate() {
                let ramp = deck::ramp(*transition);
                let window = ramp + hold(ramp, *load);
                let supply = -vdd * (get(point_name("power", edge, i, j))? + get(point_name("bulk", edge, i, j))?);
                let leakage = -vdd * get(point_name("settled", edge, i, j))? * window;
                let load_energy = if edge == Edge::Rise { load * 1e-12 * vdd * vdd } else { 0.0 };
                row.push((supply - leakage - load_energy) * 1e12);
            }
            values.push(row);
        }
        Ok(Table { index_1: TRANSITIONS.to_vec(), index_2: spec.loads.to_vec(), values })
    };

    let rise_out = output_edge(Edge::Rise, arc.sense)?;
    let fall_out = output_edge(Edge::Fall, arc.sense)?;
    let timing = Timing {
        related_pin: arc.input.clone(),
        timing_type: TimingType::Combinational,
        sense: Some(arc.sense),
        when: None,
        cell_rise: Some(table("delay", Edge::Rise, 1e9)?),
        cell_fall: Some(table("delay", Edge::Fall, 1e9)?),
        rise_transition: Some(table("slew", Edge::Rise, 1e9)?),
        fall_transition: Some(table("slew", Edge::Fall, 1e9)?),
        rise_constraint: None,
        fall_constraint: None,
    };
    let power = InternalPower { related_pin: Some(arc.input.clone()), rise_power: energy(Edge::Rise)?, fall_power: energy(Edge::Fall)? };
    let capacitance = |edge: Edge| -> Result<f64> { Ok((get(point_name("input", edge, MIDDLE, MIDDLE))? / vdd * 1e12).abs()) };
    let leakage = |state: &str| -> Result<f64> { Ok(get(format!("leakage_{}", state))? * 1e9) };
    Ok(ArcTables {
        timing,
        power,
        rise_capacitance: capacitance(rise_out)?,
        fall_capacitance: capacitance(fall_out)?,
        leakage_high: leakage("high")?,
        leakage_low: leakage("low")?,
    })
}

/// Pins, timing, power and leakage of a combinational cell from the tables of its arcs.
pub fn cell_data(spec: &CombinationalSpec, results: &[(ArcSpec, ArcTables)]) -> Result<CellData> {
    let mut pins = Vec::new();
    for input in &spec.inputs {
        let own: Vec<&ArcTables> = results.iter().filter(|(arc, _)| &arc.input == input).map(|(_, tables)| tables).collect();
        if own.is_empty() {
            fail!("{}: input {} drives no characterised arc", spec.cell, input);
        }
        let rise = own.iter().map(|tables| tables.rise_capacitance).fold(f64::MIN, f64::max);
        let fall = own.iter().map(|tables| tables.fall_capacitance).fold(f64::MIN, f64::max);
        pins.push(PinData {
            name: input.clone(),
            direction: PinDirection::Input,
            clock: false,
            capacitance: Some((rise + fall) / 2.0),
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            function: None,
            max_capacitance: None,
            pulse_clock: None,
            timing: Vec::new(),
            power: Vec::new(),
        });
    }
    for (output, function) in &spec.outputs {
        let own: Vec<&(ArcSpec, ArcTables)> = results.iter().filter(|(arc, _)| &arc.output == output).collect();
        if own.is_empty() {
            fail!("{}: output {} has no characterised arc", spec.cell, output);
        }
        pins.push(PinData {
            name: output.clone(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some(function.clone()),
            max_capacitance: Some(spec.max_capacitance),
            pulse_clock: None,
            timing: own.iter().map(|(_, tables)| tables.timing.clone()).collect(),
            power: own.iter().map(|(_, tables)| tables.power.clone()).collect(),
        });
    }

    // Leakage of a single-input cell in both states
    let leakage = match (spec.inputs.as_slice(), results) {
        ([input], [(_, tables), ..]) => vec![
            Leakage { when: input.clone(), value: tables.leakage_high },
            Leakage { when: format!("!{}", input), value: tables.leakage_low },
        ],
        _ => fail!("{}: leakage states of a cell with {} inputs are not characterised yet", spec.cell, spec.inputs.len()),
    };
    Ok(CellData { name: spec.cell.clone(), area: spec.area, pins, leakage, register: None })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn spec() -> CombinationalSpec {
        CombinationalSpec {
            cell: "cell".into(),
            area: 1.0,
            inputs: vec!["A".into(), "B".into()],
            outputs: vec![("Y".into(), "!(A&B)".into())],
            arcs: Vec::new(),
            loads: LOADS_CLKBUF_4,
            max_capacitance: LOADS_CLKBUF_4[6],
        }
    }

    fn tables(input: &str, rise: f64, fall: f64) -> (ArcSpec, ArcTables) {
        let flat = Table { index_1: vec![1.0], index_2: vec![1.0], values: vec![vec![1.0]] };
        let timing = Timing {
            related_pin: input.into(),
            timing_type: TimingType::Combinational,
            sense: Some(Sense::NegativeUnate),
            when: None,
            cell_rise: Some(flat.clone()),
            cell_fall: Some(flat.clone()),
            rise_transition: Some(flat.clone()),
            fall_transition: Some(flat.clone()),
            rise_constraint: None,
            fall_constraint: None,
        };
        let power = InternalPower { related_pin: Some(input.into()), rise_power: flat.clone(), fall_power: flat };
        let arc = ArcSpec { input: input.into(), output: "Y".into(), sense: Sense::NegativeUnate, side: Vec::new() };
        (arc, ArcTables { timing, power, rise_capacitance: rise, fall_capacitance: fall, leakage_high: 1.0, leakage_low: 2.0 })
    }

    fn buffer() -> (CombinationalSpec, ArcSpec) {
        let arc = ArcSpec { input: "A".into(), output: "X".into(), sense: Sense::PositiveUnate, side: Vec::new() };
        let spec = CombinationalSpec {
            cell: "unitbuf".into(),
            area: 1.0,
            inputs: vec!["A".into()],
            outputs: vec![("X".into(), "A".into())],
            arcs: vec![arc.clone()],
            loads: LOADS_CLKBUF_4,
            max_capacitance: LOADS_CLKBUF_4[6],
        };
        (spec, arc)
    }

    fn tt() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    /// Measures of every grid point, each from its kind, output edge, transition and load
    fn grid_measures(value: impl Fn(&str, &str, usize, usize) -> f64) -> Measures {
        let mut measures = Measures::new();
        for kind in ["delay", "slew", "power", "bulk", "input", "settled"] {
            for edge in ["rise", "fall"] {
                for i in 0..7 {
                    for j in 0..7 {
                        measures.insert(format!("{}_{}_{}_{}", kind, edge, i, j), value(kind, edge, i, j));
                    }
                }
            }
        }
        measures.insert("leakage_high".into(), 1e-9);
        measures.insert("leakage_low".into(), 2e-9);
        measures
    }

    #[test]
    fn load_energy_comes_off_the_rising_output_alone() {
        let (spec, arc) = buffer();

        // Rising output draws C V plus 1 fC, the falling one nothing
        let measures = grid_measures(|kind, edge, _, j| match (kind, edge) {
            ("power", "rise") => -(LOADS_CLKBUF_4[j] * 1e-12 * 1.8 + 1e-15),
            ("power" | "bulk" | "settled", _) => 0.0,
            ("delay", _) => 1e-10,
            ("slew", _) => 5e-11,
            _ => -2e-15,
        });
        let tables = arc_tables(&spec, &arc, &tt(), &measures).unwrap();
        for i in 0..7 {
            for j in 0..7 {
                let rise = tables.power.rise_power.values[i][j];
                let fall = tables.power.fall_power.values[i][j];
                assert!((rise - 1.8e-3).abs() < 1e-9, "rise energy at {} {}: {} pJ", i, j, rise);
                assert!(fall.abs() < 1e-12, "fall energy at {} {}: {} pJ", i, j, fall);
            }
        }
    }

    #[test]
    fn delay_and_slew_land_at_their_transition_and_load() {
        let (spec, arc) = buffer();

        // Value (base + 10 i + j) ps
        let base = |kind: &str, edge: &str| match (kind, edge) {
            ("delay", "rise") => 100.0,
            ("delay", _) => 200.0,
            ("slew", "rise") => 300.0,
            ("slew", _) => 400.0,
            _ => 0.0,
        };
        let measures = grid_measures(|kind, edge, i, j| match kind {
            "delay" | "slew" => (base(kind, edge) + 10.0 * i as f64 + j as f64) * 1e-12,
            "settled" => 0.0,
            _ => -1e-15,
        });
        let tables = arc_tables(&spec, &arc, &tt(), &measures).unwrap();
        let timing = &tables.timing;
        for (table, kind, edge) in [
            (&timing.cell_rise, "delay", "rise"),
            (&timing.cell_fall, "delay", "fall"),
            (&timing.rise_transition, "slew", "rise"),
            (&timing.fall_transition, "slew", "fall"),
        ] {
            let table = table.as_ref().unwrap();
            assert_eq!(table.index_1, TRANSITIONS.to_vec());
            assert_eq!(table.index_2, LOADS_CLKBUF_4.to_vec());
            for i in 0..7 {
                for j in 0..7 {
                    let expected = (base(kind, edge) + 10.0 * i as f64 + j as f64) / 1000.0;
                    assert!((table.values[i][j] - expected).abs() < 1e-12, "{} {} at {} {}: {} ns", kind, edge, i, j, table.values[i][j]);
                }
            }
        }
    }

    #[test]
    fn deck_point_has_its_own_load_and_measure_names() {
        let (spec, arc) = buffer();
        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/arcs/unit");
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("unitbuf.spice");
        std::fs::write(&netlist, ".subckt unitbuf A VGND VNB VPB VPWR X\n.ends\n").unwrap();
        let job = arc_job(&spec, &arc, &tt(), Path::new("models/sky130.lib.spice"), &netlist, &dir.join("runs")).unwrap();

        let lines: Vec<&str> = job.deck.lines().collect();
        let mut points = 0;
        for i in 0..7 {
            for j in 0..7 {
                let start = lines.iter().position(|line| *line == format!("* point {} {}", i, j)).unwrap();
                let length = lines[start..].iter().position(|line| *line == "destroy all").unwrap();
                let block = &lines[start..start + length];
                points += 1;

                // Marker and load
                assert_eq!(block[1], format!("echo \"adslice point {} {}\"", i, j));
                let load: f64 = block.iter().find_map(|line| line.strip_prefix("alter cload = ")).unwrap().parse().unwrap();
                let wanted = LOADS_CLKBUF_4[j] * 1e-12;
                assert!((load - wanted).abs() < 1e-9 * wanted, "point {} {}: cload {}", i, j, load);

                // Measures of the point, and no others
                let mut found: Vec<String> =
                    block.iter().filter_map(|line| line.strip_prefix("meas tran ")).map(|rest| rest.split_whitespace().next().unwrap().to_string()).collect();
                let mut names = Vec::new();
                for edge in ["rise", "fall"] {
                    for kind in ["delay", "slew", "power", "bulk", "input", "settled"] {
                        names.push(format!("{}_{}_{}_{}", kind, edge, i, j));
                    }
                }
                found.sort();
                names.sort();
                assert_eq!(found, names, "point {} {}", i, j);
            }
        }
        assert_eq!(points, lines.iter().filter(|line| line.starts_with("* point ")).count());
        assert!(job.deck.contains("echo \"adslice point leakage high\"\n"));
    }

    #[test]
    fn load_above_max_capacitance_is_refused() {
        let mut spec = spec();
        assert!(check_loads(&spec).is_ok());
        spec.max_capacitance = LOADS_CLKBUF_4[6] * 0.99;
        let err = check_loads(&spec).unwrap_err();
        assert!(err.0.contains("above max_capacitance"), "{}", err);
    }

    #[test]
    fn loads_must_increase() {
        let mut spec = spec();
        spec.loads.swap(2, 3);
        assert!(check_loads(&spec).is_err());
    }

    #[test]
    fn pin_capacitance_takes_the_largest_arc_in_either_order() {
        let mut spec = spec();
        spec.inputs = vec!["A".into()];
        let first = vec![tables("A", 0.002, 0.003), tables("A", 0.004, 0.001)];
        let mut second = first.clone();
        second.reverse();
        for results in [first, second] {
            let data = cell_data(&spec, &results).unwrap();
            let pin = &data.pins[0];
            assert_eq!(pin.rise_capacitance, Some(0.004));
            assert_eq!(pin.fall_capacitance, Some(0.003));
        }
    }

    #[test]
    fn input_without_an_arc_fails() {
        let spec = spec();
        let err = cell_data(&spec, &[tables("A", 0.002, 0.003)]).unwrap_err();
        assert!(err.0.contains("input B drives no characterised arc"), "{}", err);
    }

    #[test]
    fn missing_netlist_fails() {
        let err = ports(Path::new("build/none/nocell.spice"), "nocell").unwrap_err();
        assert!(err.0.contains("no extracted netlist"), "{}", err);
    }
}
