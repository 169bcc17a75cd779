// ------------------------------------------------------------------
// kit_rules.rs    Measured rule table checked against the kit
// ------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use adslice::geometry::Coord;
use adslice::rules::MEASURED;

// Kit and tools
const KIT_GDS: &str = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds";
const SCRIPT: &str = "tools/measure_kit.py";

fn python() -> String {
    match std::env::var("PYTHON_EXE") {
        Ok(path) if !path.is_empty() => path,
        _ => panic!("PYTHON_EXE is not set, the KLayout Python is needed to measure the kit"),
    }
}

fn kit_gds() -> PathBuf {
    let root = match std::env::var("PDK_ROOT") {
        Ok(root) if !root.is_empty() => root,
        _ => panic!("PDK_ROOT is not set, the kit GDS cannot be found"),
    };
    let gds = PathBuf::from(root).join(KIT_GDS);
    assert!(gds.is_file(), "kit GDS missing at {}", gds.display());
    gds
}

fn script() -> PathBuf {
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(SCRIPT);
    assert!(script.is_file(), "measurement script missing at {}", script.display());
    script
}

// A fresh folder per test, as the tests run in parallel
fn work_dir(test: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit_rules").join(test);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).expect("cannot make the test folder");
    dir
}

fn run_script(gds: Option<&Path>) -> Output {
    let mut command = Command::new(python());
    command.arg(script());
    if let Some(gds) = gds {
        command.arg(gds);
    }
    command
        .output()
        .unwrap_or_else(|err| panic!("cannot run {} ({})", python(), err))
}

// ------------------------------------------------------------------
// Output parsing and comparison
// ------------------------------------------------------------------

fn parse_line(line: &str) -> Option<(String, Coord)> {
    let (name, value) = line.split_once(" = ")?;

    let name_ok = !name.is_empty()
        && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    let digits = value.strip_prefix('-').unwrap_or(value);
    let value_ok = !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit());
    if !name_ok || !value_ok {
        return None;
    }
    Some((name.to_string(), value.parse().ok()?))
}

fn parse(stdout: &str) -> Result<BTreeMap<String, Coord>, String> {
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        let (name, value) = match parse_line(line) {
            Some(entry) => entry,
            None => return Err(format!("unparsed line '{}'", line)),
        };
        if values.insert(name.clone(), value).is_some() {
            return Err(format!("'{}' printed twice", name));
        }
    }

    if values.is_empty() {
        return Err("no values printed".to_string());
    }
    Ok(values)
}

fn compare(measured: &BTreeMap<String, Coord>, table: &[(&str, Coord)]) -> Result<(), String> {
    let mut problems = Vec::new();

    // Table against measurement
    let mut listed = BTreeMap::new();
    for &(name, value) in table {
        if listed.insert(name, value).is_some() {
            problems.push(format!("{} listed twice in MEASURED", name));
        }
        match measured.get(name) {
            None => problems.push(format!("{} is in MEASURED but not measured", name)),
            Some(&found) if found != value => {
                problems.push(format!("{} is {} in MEASURED but measures {}", name, value, found))
            }
            Some(_) => {}
        }
    }

    // Measurement against table
    for name in measured.keys() {
        if !listed.contains_key(name.as_str()) {
            problems.push(format!("{} is measured but not in MEASURED", name));
        }
    }

    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("\n"))
    }
}

fn table_as_measured() -> BTreeMap<String, Coord> {
    MEASURED.iter().map(|&(name, value)| (name.to_string(), value)).collect()
}

// ------------------------------------------------------------------
// Kit measurement
// ------------------------------------------------------------------

#[test]
fn kit_matches_measured_table() {
    // Kit present
    kit_gds();

    // Default GDS from PDK_ROOT
    let output = run_script(None);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "measure_kit.py failed\n{}", stderr);

    let measured = parse(&stdout).unwrap_or_else(|err| panic!("{}\n{}", err, stdout));
    if let Err(problems) = compare(&measured, MEASURED) {
        panic!("kit and MEASURED disagree\n{}", problems);
    }
}

#[test]
fn names_are_printed_sorted() {
    let output = run_script(Some(&kit_gds()));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let stdout = String::from_utf8_lossy(&output.stdout);
    let names: Vec<&str> = stdout.lines().map(|line| line.split(' ').next().unwrap()).collect();
    let mut sorted = names.clone();
    sorted.sort();
    assert_eq!(names, sorted);
}

// ------------------------------------------------------------------
// Failures of the script
// ------------------------------------------------------------------

fn assert_fails(output: &Output, message: &str) {
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "measure_kit.py passed\n{}", stdout);
    assert!(stdout.is_empty(), "values printed on failure\n{}", stdout);
    assert!(stderr.contains(message), "expected '{}' in\n{}", message, stderr);
}

// Kit copy edited by KLayout
fn edited_kit(dir: &Path, edit: &str) -> PathBuf {
    let gds = dir.join("edited.gds");
    let program = format!(
        "import sys\n\
         import klayout.db as db\n\
         layout = db.Layout()\n\
         layout.read(sys.argv[1])\n\
         {}\n\
         layout.write(sys.argv[2])\n",
        edit
    );
    let output = Command::new(python())
        .arg("-c")
        .arg(program)
        .arg(kit_gds())
        .arg(&gds)
        .output()
        .unwrap_or_else(|err| panic!("cannot run {} ({})", python(), err));
    assert!(
        output.status.success() && gds.is_file(),
        "cannot write the edited kit\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    gds
}

#[test]
fn missing_gds_fails() {
    let gds = work_dir("missing_gds").join("nokit").join("nokit.gds");
    assert_fails(&run_script(Some(&gds)), "no GDS file at");
}

#[test]
fn garbled_gds_fails() {
    let gds = work_dir("garbled_gds").join("garbled.gds");
    fs::write(&gds, [0x00, 0x06, 0x00, 0x02, 0xde, 0xad, 0xbe, 0xef, 0x13, 0x37, 0xff])
        .expect("cannot write the garbled GDS");
    assert_fails(&run_script(Some(&gds)), "cannot read GDS");
}

#[test]
fn gds_without_cell_fails() {
    let dir = work_dir("gds_without_cell");
    let gds = edited_kit(
        &dir,
        "layout.delete_cell(layout.cell('sky130_fd_sc_hd__fa_1').cell_index())",
    );
    assert_fails(&run_script(Some(&gds)), "cell sky130_fd_sc_hd__fa_1 not in the GDS");
}

#[test]
fn cell_without_layer_fails() {
    let dir = work_dir("cell_without_layer");
    let gds = edited_kit(
        &dir,
        "layout.cell('sky130_fd_sc_hd__inv_1').shapes(layout.find_layer(94, 20)).clear()",
    );
    assert_fails(&run_script(Some(&gds)), "cell sky130_fd_sc_hd__inv_1 has no psdm (94/20)");
}

#[test]
fn cell_disagreement_fails() {
    let dir = work_dir("cell_disagreement");
    let gds = edited_kit(
        &dir,
        "shapes = layout.cell('sky130_fd_sc_hd__buf_4').shapes(layout.find_layer(93, 44))\n\
         shapes.clear()\n\
         shapes.insert(db.Box(0, -190, 2760, 1020))",
    );
    assert_fails(
        &run_script(Some(&gds)),
        "nsdm_y1 is 1020 in sky130_fd_sc_hd__buf_4 but 1015 in sky130_fd_sc_hd__inv_1",
    );
}

// ------------------------------------------------------------------
// Parsing and comparison
// ------------------------------------------------------------------

#[test]
fn table_compares_equal_to_itself() {
    assert_eq!(compare(&table_as_measured(), MEASURED), Ok(()));
}

#[test]
fn value_off_by_five_is_caught() {
    for &(name, value) in MEASURED {
        for step in [5, -5] {
            let mut measured = table_as_measured();
            measured.insert(name.to_string(), value + step);
            assert!(
                compare(&measured, MEASURED).is_err(),
                "{} changed by {} passed",
                name,
                step
            );
        }
    }
}

#[test]
fn missing_and_extra_names_are_caught() {
    let mut measured = table_as_measured();
    measured.remove(MEASURED[0].0);
    assert!(compare(&measured, MEASURED).is_err());

    let mut measured = table_as_measured();
    measured.insert("unlisted_edge".to_string(), 100);
    assert!(compare(&measured, MEASURED).is_err());
}

#[test]
fn strict_parsing() {
    assert_eq!(parse("nwell_y0 = 1305\nnsdm_y0 = -190\n").unwrap().len(), 2);

    let bad = [
        "",
        "nwell_y0=1305",
        "nwell_y0 = 1305 nm",
        "nwell_y0 = 1.305",
        "nwell_y0 = +1305",
        "Nwell_y0 = 1305",
        "nwell_y0 = 1305\n\n",
        "nwell_y0 = 1305\nnwell_y0 = 1305",
        "measure_kit note: psdm_y0 pulled back",
    ];
    for text in bad {
        assert!(parse(text).is_err(), "parsed {:?}", text);
    }
}

// ------------------------------------------------------------------
// npc profiles at the kit's sides
// ------------------------------------------------------------------

const CONFIG: &str = "signoff/adslice.toml";

fn run_profiles(gds: Option<&Path>) -> Output {
    let mut command = Command::new(python());
    command.arg(script()).arg("--profiles");
    if let Some(gds) = gds {
        command.arg(gds);
    }
    command
        .output()
        .unwrap_or_else(|err| panic!("cannot run {} ({})", python(), err))
}

/// Profile rows: sides, reach, kit cell and side, in the order printed.
fn parse_profiles(stdout: &str) -> Result<Vec<(usize, String, String, String)>, String> {
    let mut rows = Vec::new();
    for line in stdout.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.first().map_or(true, |first| first.parse::<usize>().is_err()) {
            continue;
        }
        if fields.len() < 6 || !fields[3].starts_with("sky130_fd_sc_hd__") || !["left", "right"].contains(&fields[4]) {
            return Err(format!("unparsed profile '{}'", line));
        }
        let sides = fields[1].parse().map_err(|_| format!("unparsed side count '{}'", line))?;
        rows.push((sides, fields[2].to_string(), fields[3].to_string(), fields[4].to_string()));
    }
    if rows.is_empty() {
        return Err("no profile printed".to_string());
    }
    Ok(rows)
}

/// The kit cells of library.abuts in the sign-off configuration.
fn configured_abuts(text: &str) -> Result<Vec<String>, String> {
    let start = match text.find("\nabuts = [") {
        Some(start) => start + "\nabuts = [".len(),
        None => return Err("no library.abuts list".to_string()),
    };
    let end = match text[start..].find(']') {
        Some(end) => start + end,
        None => return Err("library.abuts is not closed".to_string()),
    };
    let mut cells = Vec::new();
    for entry in text[start..end].split(',').map(str::trim).filter(|entry| !entry.is_empty()) {
        match entry.strip_prefix('"').and_then(|rest| rest.strip_suffix('"')) {
            Some(name) => cells.push(name.to_string()),
            None => return Err(format!("unparsed abuts entry '{}'", entry)),
        }
    }
    Ok(cells)
}

/// Listed kit cells that library.abuts lacks.
fn missing_abuts(listed: &[String], configured: &[String]) -> Vec<String> {
    listed.iter().filter(|cell| !configured.contains(cell)).cloned().collect()
}

#[test]
fn npc_profiles_name_the_band_and_the_abutting_cells() {
    let output = run_profiles(None);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "measure_kit.py --profiles failed\n{}", String::from_utf8_lossy(&output.stderr));

    // Band on most sides, as MEASURED holds it
    let band = format!(
        "band {} {} on 761 sides",
        adslice::rules::measured("npc_side_y0"),
        adslice::rules::measured("npc_side_y1")
    );
    assert!(stdout.lines().any(|line| line == "sides 840"), "{}", stdout);
    assert!(stdout.lines().any(|line| line == band), "no '{}' in\n{}", band, stdout);

    // Profiles of R13
    let rows = parse_profiles(&stdout).unwrap_or_else(|err| panic!("{}\n{}", err, stdout));
    assert_eq!(rows[0].0, 759, "{}", stdout);
    assert_eq!(rows.iter().map(|row| row.0).sum::<usize>(), 840);
    for (cell, reach) in [("o21ai_1", "975..1645"), ("and2_0", "975..1345"), ("conb_1", "905..1345")] {
        let name = format!("sky130_fd_sc_hd__{}", cell);
        assert!(rows.iter().any(|row| row.2 == name && row.1 == reach), "{} reaching {} not listed\n{}", cell, reach, stdout);
    }

    // Every listed cell abuts in sign-off
    let listed: Vec<String> = rows.iter().map(|row| row.2.clone()).collect();
    let text = fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(CONFIG)).expect("cannot read the sign-off configuration");
    let configured = configured_abuts(&text).unwrap();
    assert_eq!(missing_abuts(&listed, &configured), Vec::<String>::new(), "library.abuts lacks listed cells");
}

#[test]
fn npc_profiles_of_a_missing_gds_fail() {
    let gds = work_dir("npc_missing_gds").join("nokit").join("nokit.gds");
    assert_fails(&run_profiles(Some(&gds)), "no GDS file at");
}

#[test]
fn kit_without_npc_fails() {
    let dir = work_dir("kit_without_npc");
    let gds = edited_kit(&dir, "for cell in layout.each_cell():\n    cell.shapes(layout.find_layer(95, 20)).clear()");
    assert_fails(&run_profiles(Some(&gds)), "no kit cell carries npc within 270 nm of a side");
    assert_fails(&run_script(Some(&gds)), "no kit cell carries npc within 270 nm of a side");
}

#[test]
fn abuts_lacking_a_profile_cell_is_caught() {
    let listed = vec!["sky130_fd_sc_hd__and2_0".to_string(), "sky130_fd_sc_hd__conb_1".to_string()];
    let text = "[library]\nabuts = [\n    \"sky130_fd_sc_hd__conb_1\",\n]\n";
    assert_eq!(missing_abuts(&listed, &configured_abuts(text).unwrap()), vec!["sky130_fd_sc_hd__and2_0".to_string()]);
    let both = "x = 1\nabuts = [\"sky130_fd_sc_hd__and2_0\", \"sky130_fd_sc_hd__conb_1\"]\n";
    assert!(missing_abuts(&listed, &configured_abuts(both).unwrap()).is_empty());
    assert!(configured_abuts("[library]\ncells = []\n").is_err());
    assert!(configured_abuts("x = 1\nabuts = [\"sky130_fd_sc_hd__and2_0\"\n").is_err());
    assert!(configured_abuts("x = 1\nabuts = [sky130_fd_sc_hd__and2_0]\n").is_err());
    assert!(parse_profiles("sides 840\n").is_err());
    assert!(parse_profiles("1 759 975..1345 clkinv_1 left (0,975;0,1345;270,1345;270,975)\n").is_err());
}

// The band is the reach of the most sides, whichever order the counts come in.
fn band_of(counts: &str) -> Output {
    let program = format!(
        "import sys\n\
         sys.path.insert(0, sys.argv[1])\n\
         import measure_kit\n\
         try:\n    print(measure_kit.most_used_band({}))\n\
         except measure_kit.MeasureError as err:\n    print(f'measure_kit error: {{err}}', file=sys.stderr)\n    sys.exit(1)\n",
        counts
    );
    Command::new(python())
        .arg("-c")
        .arg(program)
        .arg(script().parent().unwrap())
        .output()
        .unwrap_or_else(|err| panic!("cannot run {} ({})", python(), err))
}

#[test]
fn band_is_the_most_used_reach_in_either_order() {
    for counts in ["{((975, 1345),): 761, ((975, 1420),): 32}", "{((975, 1420),): 32, ((975, 1345),): 761}"] {
        let output = band_of(counts);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "((975, 1345), 761)", "{}", counts);
    }
    let output = band_of("{((975, 1345),): 32, ((975, 1420),): 33}");
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "((975, 1420), 33)");

    assert_fails(&band_of("{((975, 1345),): 32, ((975, 1420),): 32}"), "and neither is the band");
    assert_fails(&band_of("{((975, 1345), (1600, 1700)): 40, ((975, 1420),): 32}"), "is not one span");
    assert_fails(&band_of("{(): 40, ((975, 1420),): 32}"), "is not one span");
    assert_fails(&band_of("{}"), "no npc reach");
}

// ------------------------------------------------------------------
// Antenna areas of kit cells against the kit's LEF
// ------------------------------------------------------------------

const KIT_LEF: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";

// Conductors of a kit cell as rectangles, and each li1 pin under its label
const DUMP: &str = "import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit(f'no cell {sys.argv[2]}')
to_nm = db.ICplxTrans(layout.dbu * 1000.0)
def region(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(to_nm).merged()
def boxes(polygon):
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        if part.area() != box.area():
            sys.exit(f'{sys.argv[2]}: a shape is not made of rectangles')
        yield box
for name, number, datatype in [('diff', 65, 20), ('poly', 66, 20), ('licon', 66, 44), ('li1', 67, 20), ('mcon', 67, 44), ('met1', 68, 20)]:
    for polygon in region(number, datatype).each():
        for box in boxes(polygon):
            print('shape', name, box.left, box.bottom, box.right, box.top)
pins = region(67, 16)
index = layout.find_layer(67, 5)
for text in cell.shapes(index).each():
    point = to_nm * text.text_pos
    for polygon in pins.each():
        if polygon.inside(point):
            for box in boxes(polygon):
                print('pin', text.text_string, box.left, box.bottom, box.right, box.top)
";

fn parse_kit_cell(name: &str, text: &str) -> Result<adslice::geometry::Cell, String> {
    use adslice::geometry::{Cell, Direction, Layer, Pin, PinUse, Rect, Shape};

    let mut cell = Cell::new(name, Rect::new(0, 0, 0, 0));
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 6 {
            return Err(format!("unparsed line '{}'", line));
        }
        let mut numbers = Vec::new();
        for field in &fields[2..] {
            numbers.push(field.parse::<i64>().map_err(|_| format!("unparsed line '{}'", line))?);
        }
        let rect = Rect::new(numbers[0], numbers[1], numbers[2], numbers[3]);
        match fields[0] {
            "shape" => {
                let layer = match fields[1] {
                    "diff" => Layer::Diff,
                    "poly" => Layer::Poly,
                    "licon" => Layer::Licon,
                    "li1" => Layer::Li1,
                    "mcon" => Layer::Mcon,
                    "met1" => Layer::Met1,
                    other => return Err(format!("unknown layer '{}'", other)),
                };
                cell.add(layer, rect);
            }
            "pin" => {
                let shape = Shape { layer: Layer::Li1, rect };
                match cell.pins.iter_mut().find(|pin| pin.name == fields[1]) {
                    Some(pin) => pin.shapes.push(shape),
                    None => cell.pins.push(Pin {
                        name: fields[1].to_string(),
                        direction: Direction::Inout,
                        usage: PinUse::Signal,
                        shapes: vec![shape],
                    }),
                }
            }
            _ => return Err(format!("unparsed line '{}'", line)),
        }
    }
    if cell.pins.is_empty() || cell.shapes.is_empty() {
        return Err(format!("{}: no pins or no shapes", name));
    }
    Ok(cell)
}

/// Antenna lines of one macro of the kit's LEF: pin, key and square nanometres.
fn kit_lef_antennas(text: &str, name: &str) -> Result<Vec<(String, String, i128)>, String> {
    let start = match text.find(&format!("\nMACRO {}\n", name)) {
        Some(start) => start,
        None => return Err(format!("no macro {}", name)),
    };
    let end = match text[start..].find(&format!("\nEND {}", name)) {
        Some(end) => start + end,
        None => return Err(format!("macro {} is not closed", name)),
    };
    let mut pin = String::new();
    let mut antennas = Vec::new();
    for line in text[start..end].lines().map(str::trim) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first() {
            Some(&"PIN") if fields.len() == 2 => pin = fields[1].to_string(),
            Some(key) if key.starts_with("ANTENNA") => {
                let value = match fields.as_slice() {
                    [_, value, ";"] => value,
                    _ => return Err(format!("unparsed line '{}'", line)),
                };
                let (whole, fraction) = value.split_once('.').ok_or(format!("unparsed area '{}'", value))?;
                if fraction.len() != 6 {
                    return Err(format!("area '{}' does not have six places", value));
                }
                let nm2: i128 = format!("{}{}", whole, fraction).parse().map_err(|_| format!("unparsed area '{}'", value))?;
                antennas.push((pin.clone(), key.to_string(), nm2));
            }
            _ => {}
        }
    }
    Ok(antennas)
}

#[test]
fn antenna_areas_of_kit_cells_match_the_kit_lef() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"));
    let lef = fs::read_to_string(root.join(KIT_LEF)).expect("cannot read the kit's LEF");
    for short_name in ["clkbuf_4", "dfxtp_1"] {
        let name = format!("sky130_fd_sc_hd__{}", short_name);
        let output = Command::new(python())
            .arg("-c")
            .arg(DUMP)
            .arg(kit_gds())
            .arg(&name)
            .output()
            .unwrap_or_else(|err| panic!("cannot run {} ({})", python(), err));
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let cell = parse_kit_cell(&name, &String::from_utf8_lossy(&output.stdout)).unwrap();

        let mut computed = Vec::new();
        for (pin, antenna) in adslice::geometry::antenna::pin_antennas(&cell).unwrap() {
            for (key, value) in [("ANTENNAGATEAREA", antenna.gate_area), ("ANTENNADIFFAREA", antenna.diff_area)] {
                if value > 0 {
                    computed.push((pin.clone(), key.to_string(), value));
                }
            }
        }
        let mut kit = kit_lef_antennas(&lef, &name).unwrap();
        kit.sort();
        computed.sort();
        assert!(!kit.is_empty());
        assert_eq!(computed, kit, "{}", name);
    }
}

#[test]
fn garbled_kit_antenna_lines_fail() {
    let good = "\nMACRO sky130_fd_sc_hd__x\n  PIN A\n    ANTENNAGATEAREA 0.213000 ;\n  END A\nEND sky130_fd_sc_hd__x\n";
    assert_eq!(
        kit_lef_antennas(good, "sky130_fd_sc_hd__x"),
        Ok(vec![("A".to_string(), "ANTENNAGATEAREA".to_string(), 213000)])
    );
    assert!(kit_lef_antennas(good, "sky130_fd_sc_hd__y").is_err());
    for (from, to) in [("0.213000", "0.213"), ("0.213000", "0.2l3000"), (" ;", ""), ("\nEND sky130_fd_sc_hd__x", "")] {
        assert!(kit_lef_antennas(&good.replace(from, to), "sky130_fd_sc_hd__x").is_err(), "{}", to);
    }
    assert!(parse_kit_cell("x", "shape nwell 0 0 10 10\npin A 0 0 10 10\n").is_err());
    assert!(parse_kit_cell("x", "shape li1 0 0 10\npin A 0 0 10 10\n").is_err());
    assert!(parse_kit_cell("x", "shape li1 0 0 10 10\n").is_err());
}
