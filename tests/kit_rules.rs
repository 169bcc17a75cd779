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
