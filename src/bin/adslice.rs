// ------------------------------------------------------------------
// adslice.rs    Command line of the library generator
// ------------------------------------------------------------------

use adslice::cells::{self, Kind, Record};
use adslice::characterise::chain::{ChainResult, Tolerance};
use adslice::characterise::energy::ClockEnergy;
use adslice::characterise::kit::{self, KitFigures};
use adslice::characterise::model::{CellData, LibraryData};
use adslice::characterise::sequential::FlopSpec;
use adslice::characterise::{self, chain, corners, datasheet, energy, liberty, ngspice, race, verilog, Spec};
use adslice::geometry::Library;
use adslice::writers::{gds, lef, mag};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: adslice build [--out DIR]
       adslice characterise [--extracted DIR] [--out DIR]
       adslice bench clock_balance
       adslice bench tspc_retention
       adslice bench shift_chain [--cell NAME] [--skew-ps DELAY]
       adslice chain [--extracted DIR] [--out DIR]
       adslice kit [--extracted DIR] [--out DIR]
       adslice retention [--extracted DIR] [--out DIR]";

// Written into the header of every generated Liberty, Verilog and datasheet file
const COMMAND: &str = "adslice characterise (make characterise)";

fn write_text(path: &Path, text: &str) -> adslice::Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, text)?;
    Ok(())
}

fn characterise(extracted: PathBuf, out: PathBuf) -> adslice::Result<()> {
    let pdk_root = pdk_root()?;
    let workers = ngspice::workers()?;

    let (libraries, differs) = characterise::characterise(&pdk_root, &extracted, &out.join("runs/characterise"), corners::SIGNOFF, workers)?;

    // Entries that sign-off's 30% rule cannot judge, for [models] differs
    let mut listing = String::new();
    for entry in &differs {
        for line in &entry.entries {
            listing.push_str(&format!("{} {} {}\n", entry.corner, entry.cell, line));
        }
    }
    write_text(&out.join("lib/differs.txt"), &listing)?;
    if !listing.is_empty() {
        eprintln!("adslice: constraint entries too close to zero for the 30% rule:\n{}", listing);
    }

    for library in &libraries {
        liberty::write(library, COMMAND, &out.join("lib").join(format!("adslice__{}.lib", library.corner.name)))?;
    }

    // Verilog delays come from the typical corner
    let typical = &libraries[0];
    for cell in &typical.cells {
        verilog::write(cell, typical, COMMAND, &out.join("verilog").join(format!("{}.v", cell.name)))?;
    }

    // Datasheets
    for record in cells::records() {
        let sites = ((record.generate)()?.boundary.width() / adslice::rules::SITE_WIDTH) as u32;
        let text = match record.kind {
            Kind::PulsedLatch(_) | Kind::PulseGenerator(..) => pulsed_datasheet(&record, sites, &libraries)?,
            Kind::ClockBuffer | Kind::FlipFlop(_) => {
                let Some(kit_name) = record.kit else {
                    return Err(adslice::Error(format!("{}: no kit cell to set the datasheet beside", record.name)));
                };
                let kit_figures = kit::read(&kit::path(Path::new(kit::FOLDER), kit_name))?;
                let mut ours = Vec::new();
                let mut theirs = Vec::new();
                for (index, library) in libraries.iter().enumerate() {
                    ours.push(find(&libraries, index, record.name)?);
                    theirs.push(kit_figures.at(&library.corner)?.clone());
                }
                let compared: Vec<datasheet::Compared> = (0..libraries.len())
                    .map(|index| datasheet::Compared { corner: &libraries[index].corner, ours: &ours[index], kit: &theirs[index] })
                    .collect();
                match record.kind {
                    Kind::ClockBuffer => datasheet::clock_cell(&record, sites, &compared, COMMAND)?,
                    _ => flop_datasheet(&record, &kit_figures, sites, &compared, &pdk_root, &extracted, &out, workers)?,
                }
            }
        };
        write_text(&out.join("doc/cells").join(format!("{}.rst", record.name)), &text)?;
    }
    Ok(())
}

fn find(set: &[LibraryData], index: usize, name: &str) -> adslice::Result<CellData> {
    match set[index].cells.iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(cell.clone()),
        None => Err(adslice::Error(format!("no characterised cell {} at {}", name, set[index].corner.name))),
    }
}

/// The only record of a kind, such as the generator that drives the pulsed latch.
fn only_record(kind: fn(&Kind) -> bool, what: &str) -> adslice::Result<Record> {
    let mut found: Vec<Record> = cells::records().into_iter().filter(|record| kind(&record.kind)).collect();
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(adslice::Error(format!("no {} among the cell records", what))),
        count => Err(adslice::Error(format!("{} {}s among the cell records, and the datasheets pair exactly one with the other", count, what))),
    }
}

/// The datasheet of the pulsed latch or of its generator. Each needs the other's figures,
/// and the latch's needs the kit's dlxtp_1 and dfxtp_1 from the same run.
fn pulsed_datasheet(record: &Record, sites: u32, libraries: &[LibraryData]) -> adslice::Result<String> {
    use characterise::pulsed;
    let latch = only_record(|kind| matches!(kind, Kind::PulsedLatch(_)), "pulsed latch")?;
    let generator = only_record(|kind| matches!(kind, Kind::PulseGenerator(..)), "pulse generator")?;
    let Some(kit_latch) = latch.kit else {
        return Err(adslice::Error(format!("{}: no kit latch to set the datasheet beside", latch.name)));
    };
    let kit_latch = kit::read(&kit::path(Path::new(kit::FOLDER), kit_latch))?;
    let kit_flop = kit::read(&kit::path(Path::new(kit::FOLDER), &pulsed::kit_flop()))?;
    let mut cells = Vec::new();
    for (index, library) in libraries.iter().enumerate() {
        cells.push([find(libraries, index, latch.name)?, find(libraries, index, generator.name)?, kit_latch.at(&library.corner)?.clone(), kit_flop.at(&library.corner)?.clone()]);
    }
    let corners: Vec<pulsed::PulsedCorner> = cells
        .iter()
        .zip(libraries)
        .map(|([latch, generator, kit_latch, kit_flop], library)| pulsed::PulsedCorner { corner: &library.corner, latch, generator, kit_latch, kit_flop })
        .collect();
    if record.name == latch.name {
        pulsed::latch_cell(record, &generator, sites, &corners, COMMAND)
    } else {
        pulsed::generator_cell(record, &latch, sites, &corners, COMMAND)
    }
}

/// The datasheet of a flip-flop with its clock phase limits, its rows and races and its
/// clock energy, each beside the kit cell's.
#[allow(clippy::too_many_arguments)]
fn flop_datasheet(record: &Record, kit: &KitFigures, sites: u32, compared: &[datasheet::Compared], pdk_root: &Path, extracted: &Path, out: &Path, workers: usize) -> adslice::Result<String> {
    let retention = datasheet::read_retention(&out.join("retention.csv"))?;
    let stated = (characterise::retention::STATED_LOW_NS, characterise::retention::STATED_HIGH_NS);

    // Races at the sign-off corners from the tables. The race jobs run alone, as make chain
    // and make kit run them, must give the same race.
    let alone = subset_races(&flop_specs(&[record.name])?, corners::SIGNOFF, pdk_root, extracted, &out.join("runs/race"), workers)?;
    let mut races = Vec::new();
    for entry in compared {
        let ours = race::race(entry.ours, &entry.corner.name)?;
        let Some(check) = alone.iter().find(|found| found.cell == ours.cell && found.corner == ours.corner) else {
            return Err(adslice::Error(format!("no race of {} at {} from its race jobs", ours.cell, ours.corner)));
        };
        if (check.margin_ps - ours.margin_ps).abs() > 0.01 || (check.data_transition_ps - ours.data_transition_ps).abs() > 0.01 {
            return Err(adslice::Error(format!("race of {} at {}: {:?} from the race jobs against {:?} from the tables", ours.cell, ours.corner, check, ours)));
        }
        races.push(ours);
    }
    races.extend(race::read_races(&out.join("race.csv"))?);
    races.extend(kit.races.iter().cloned());
    let mut chains = chain::read_chains(&out.join("chain.csv"))?;
    chains.extend(kit.chains.iter().cloned());
    let mut tolerances = chain::read_tolerances(&out.join("tolerance.csv"))?;
    tolerances.extend(kit.tolerances.iter().cloned());
    let mut energies = clock_energies(&[record.name.to_string()], pdk_root, extracted, &out.join("runs/energy"), workers)?;
    energies.extend(kit.energies.iter().cloned());

    let in_row = datasheet::InRow {
        kit: &kit.cell,
        chain_corners: &chain::CORNERS,
        chains: &chains,
        tolerances: &tolerances,
        races: &races,
        energies: &energies,
        chain_run: CHAIN_COMMAND,
    };
    datasheet::flop_cell(record, sites, compared, &retention, stated, &in_row, COMMAND)
}

/// Clock energy of the flip-flops by data state at the typical corner.
fn clock_energies(cells: &[String], pdk_root: &Path, extracted: &Path, folder: &Path, workers: usize) -> adslice::Result<Vec<ClockEnergy>> {
    let typical = corners::corner(corners::SIGNOFF[0])?;
    let folder = std::env::current_dir()?.join(folder);
    let header = corner_header(pdk_root, &typical, &folder)?;
    let extracted = extracted_folder(extracted)?;
    let netlist_of = |cell: &str| extracted.join(format!("{}.spice", cell));
    let energies = energy::measure(cells, &header, &netlist_of, typical.vdd, &folder, workers)?;
    for entry in &energies {
        println!("clock energy of {} with {}: {:.2} fJ internal, {:.2} fJ CLK pin C V2", entry.cell, entry.state.text(), entry.internal_fj, entry.pin_fj);
    }
    Ok(energies)
}

fn build(out: PathBuf) -> adslice::Result<()> {
    let cells = cells::library()?;
    let mut library = Library::default();
    for cell in &cells {
        library.insert(cell.clone());
    }
    for cell in &cells {
        gds::write(&library, &cell.name, &[], &out.join("gds").join(format!("{}.gds", cell.name)))?;
        lef::write(&[cell], Some("unithd"), &out.join("lef").join(format!("{}.lef", cell.name)))?;
        mag::write(cell, &out.join("mag").join(format!("{}.mag", cell.name)))?;
    }
    Ok(())
}

/// What sign-off hands a bench command: its header, the extracted netlist, the run folder
/// and the corner's supply.
struct BenchSetting {
    header: PathBuf,
    netlist: PathBuf,
    dir: PathBuf,
    vdd: f64,
}

fn bench_setting() -> adslice::Result<BenchSetting> {
    let variable = |name: &str| -> adslice::Result<String> {
        std::env::var(name).map_err(|_| adslice::Error(format!("{} is not set; sign-off runs this bench", name)))
    };
    let vdd = variable("SIGNOFF_VDD")?;
    Ok(BenchSetting {
        header: PathBuf::from(variable("SIGNOFF_HEADER")?),
        netlist: PathBuf::from(variable("SIGNOFF_NETLIST")?),
        dir: PathBuf::from(variable("SIGNOFF_DIR")?),
        vdd: vdd.parse().map_err(|_| adslice::Error(format!("SIGNOFF_VDD is not a number: '{}'", vdd)))?,
    })
}

/// The clock_balance bench as sign-off runs it: once for each corner, on its netlist, over
/// every load of the tables at the middle input transition.
fn clock_balance() -> adslice::Result<()> {
    use characterise::arcs::{LOADS_CLKBUF_4, MIDDLE};
    use characterise::bench::{balance_over_loads, worst_load};
    let BenchSetting { header, netlist, dir, vdd } = bench_setting()?;
    let points = balance_over_loads("adslice_ckbuf_4", "A", "X", false, &LOADS_CLKBUF_4, &header, &netlist, vdd, &dir)?;
    for point in &points {
        println!("ckbuf at {:.4} fF: rise {:.3} ps, fall {:.3} ps, {:.4}%", point.load_pf * 1e3, point.rise * 1e12, point.fall * 1e12, point.skew_pct()?);
    }
    let middle = points[MIDDLE];
    println!("ckbuf_rise_ps = {:.3}", middle.rise * 1e12);
    println!("ckbuf_fall_ps = {:.3}", middle.fall * 1e12);
    println!("ckbuf_skew_pct = {:.4}", middle.skew_pct()?);
    let (worst, skew) = worst_load(&points)?;
    println!("ckbuf_worst_load_ff = {:.4}", worst.load_pf * 1e3);
    println!("ckbuf_worst_load_skew_pct = {:.4}", skew);
    Ok(())
}

/// The tspc_retention bench as sign-off runs it: the TSPC flip-flop holds both states
/// through the stated clock-low and clock-high phases.
fn tspc_retention() -> adslice::Result<()> {
    use characterise::retention::{count_losses, STATED_HIGH_NS, STATED_LOW_NS};
    let BenchSetting { header, netlist, dir, vdd } = bench_setting()?;
    let workers = ngspice::workers()?;
    let (low, high) = count_losses("adslice_tspcq_1", STATED_LOW_NS, STATED_HIGH_NS, &header, &netlist, vdd, &dir, workers)?;
    println!("low_errors = {}", low);
    println!("high_errors = {}", high);
    println!("low_phase_ns = {}", STATED_LOW_NS);
    println!("high_phase_ns = {}", STATED_HIGH_NS);
    Ok(())
}

/// The shift_chain bench as sign-off runs it: four flip-flops of one cell Q to D, each
/// receiving clock 100 ps later than its sender's, and the wrong bits at the last stage.
fn shift_chain(args: &[String]) -> adslice::Result<()> {
    use characterise::chain::{run_chains, Chain, SKEW_PS};
    let mut cell = String::from("adslice_tspcq_1");
    let mut skew = SKEW_PS;
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        match (flag.as_str(), rest.next()) {
            ("--cell", Some(name)) => cell = name.clone(),
            ("--skew-ps", Some(text)) => skew = text.parse().map_err(|_| adslice::Error(format!("--skew-ps takes a delay in ps, not '{}'", text)))?,
            _ => return Err(adslice::Error(format!("shift_chain: unknown argument '{}'\n{}", flag, USAGE))),
        }
    }
    let BenchSetting { header, netlist, dir, vdd } = bench_setting()?;
    let chain = Chain::new(&cell, skew, vdd)?;
    let errors = run_chains(&[chain], &header, &|_| netlist.clone(), &dir, 1)?;
    println!("chain_errors = {}", errors[0]);
    Ok(())
}

/// Longest clock phases that the TSPC flip-flop survives at tt, ss and ff hot, and the first
/// lost, written to OUT/retention.csv for the datasheet.
fn retention(extracted: PathBuf, out: PathBuf) -> adslice::Result<()> {
    use characterise::retention::{narrowed, worst_by_phase, LENGTHS_NS};
    let pdk_root = pdk_root()?;
    let models = corners::models(&pdk_root, "sky130A")?;
    let netlist = extracted.join("adslice_tspcq_1.spice");
    let netlist = netlist.canonicalize().map_err(|_| adslice::Error(format!("{}: no extracted netlist", netlist.display())))?;
    let workers = ngspice::workers()?;
    let tried = LENGTHS_NS[LENGTHS_NS.len() - 1];
    let mut csv = String::from("corner,case,longest_kept_ns,first_lost_ns\n");
    let mut summary = format!("{}\n", datasheet::RETENTION_HEADER);
    for name in ["tt_025C_1v80", "ss_100C_1v60", "ff_100C_1v95"] {
        let corner = corners::corner(name)?;
        let folder = std::env::current_dir()?.join(&out).join("runs/retention").join(name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder)?;
        }
        std::fs::create_dir_all(&folder)?;
        let header = folder.join("header.spice");
        std::fs::write(&header, format!(".lib \"{}\" {}\n.temp {}\n", models.display(), corner.process, corner.temp))?;
        let (results, extra) = narrowed("adslice_tspcq_1", &LENGTHS_NS, &header, &netlist, corner.vdd, &folder, workers)?;
        let lost = |value: Option<f64>| value.map(|length| length.to_string()).unwrap_or_else(|| "none".into());
        for (case, span) in &results {
            csv.push_str(&format!("{},{},{},{}\n", name, case.name(), span.kept_ns, lost(span.lost_ns)));
        }
        let (low, high) = worst_by_phase(&results)?;
        let entry = datasheet::Retention { corner: name.to_string(), low, high, tried_ns: tried };
        summary.push_str(&format!("{}\n", datasheet::retention_line(&entry)));
        let loss = |value: Option<f64>| value.map(|length| format!("first lost at {} ns", length)).unwrap_or_else(|| "never lost".into());
        println!(
            "{}: clock low kept {} ns, {}, clock high kept {} ns, {} (longest tried {} ns, {} bisection jobs)",
            name, low.kept_ns, loss(low.lost_ns), high.kept_ns, loss(high.lost_ns), tried, extra
        );
    }
    std::fs::create_dir_all(&out)?;
    std::fs::write(out.join("retention_cases.csv"), csv)?;
    std::fs::write(out.join("retention.csv"), summary)?;
    Ok(())
}

// ------------------------------------------------------------------
// Flip-flops in a row
// ------------------------------------------------------------------

const CHAIN_COMMAND: &str = "adslice chain (make chain)";

/// Every flip-flop of the library.
fn flops() -> Vec<String> {
    cells::records().into_iter().filter(|record| matches!(record.kind, Kind::FlipFlop(_))).map(|record| record.name.to_string()).collect()
}

/// Models and temperature of a corner, written as a header in the folder.
fn corner_header(pdk_root: &Path, corner: &characterise::model::Corner, folder: &Path) -> adslice::Result<PathBuf> {
    let models = corners::models(pdk_root, "sky130A")?;
    std::fs::create_dir_all(folder)?;
    let header = folder.join(format!("header_{}.spice", corner.name));
    std::fs::write(&header, format!(".lib \"{}\" {}\n.temp {}\n", models.display(), corner.process, corner.temp))?;
    Ok(header)
}

/// Flip-flops as the characteriser sets them up, in the order named.
fn flop_specs(names: &[&str]) -> adslice::Result<Vec<FlopSpec>> {
    let mut all = Vec::new();
    for spec in characterise::specs()? {
        if let Spec::Flop(flop) = spec {
            all.push(flop);
        }
    }
    let mut found = Vec::new();
    for name in names {
        match all.iter().find(|flop| flop.cell == *name) {
            Some(flop) => found.push(flop.clone()),
            None => return Err(adslice::Error(format!("the characteriser does not set up {} as a flip-flop", name))),
        }
    }
    Ok(found)
}

/// Races of the flip-flops at the corners from the characteriser's race jobs alone, all in
/// one pool.
fn subset_races(specs: &[FlopSpec], corner_names: &[&str], pdk_root: &Path, extracted: &Path, run_root: &Path, workers: usize) -> adslice::Result<Vec<race::Race>> {
    let models = corners::models(pdk_root, "sky130A")?;
    let extracted = extracted.canonicalize().map_err(|_| adslice::Error(format!("{}: no folder of extracted netlists", extracted.display())))?;
    let run_root = std::env::current_dir()?.join(run_root);
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for name in corner_names {
        let corner = corners::corner(name)?;
        for spec in specs {
            let own = race::race_jobs(spec, &corner, &models, &extracted.join(format!("{}.spice", spec.cell)), &run_root)?;
            owners.push((corner.clone(), spec, own.len()));
            jobs.extend(own);
        }
    }
    let mut measures = ngspice::batched(jobs, workers)?.into_iter();
    let mut found = Vec::new();
    for (corner, spec, count) in owners {
        let own: Vec<_> = measures.by_ref().take(count).collect();
        let cell = race::race_cell(spec, &corner, &own)?;
        found.push(race::race(&cell, &corner.name)?);
    }
    Ok(found)
}

/// Shift chains of flip-flops and the receiving clock delay that each tolerates at tt.
struct Rows {
    chains: Vec<ChainResult>,
    tolerances: Vec<(String, Tolerance)>,
    processes: usize,
}

/// Shift chains of the flip-flops at every chain corner in one pool, then the search for the
/// largest receiving clock delay of each at tt, in folders under `root`.
fn rows(cells: &[String], pdk_root: &Path, extracted: &Path, root: &Path, workers: usize) -> adslice::Result<Rows> {
    use characterise::chain::{count_errors, tolerances, Chain, SKEW_PS};
    for cell in cells {
        let netlist = extracted.join(format!("{}.spice", cell));
        if !netlist.exists() {
            return Err(adslice::Error(format!("{}: no extracted netlist", netlist.display())));
        }
    }
    let netlist_of = |cell: &str| extracted.join(format!("{}.spice", cell));

    // Chains at the sign-off delay
    let mut chains = Vec::new();
    let mut jobs = Vec::new();
    let mut headers = Vec::new();
    for name in chain::CORNERS {
        let corner = corners::corner(name)?;
        let folder = root.join(name);
        let header = corner_header(pdk_root, &corner, &folder)?;
        for cell in cells {
            let chain = Chain::new(cell, SKEW_PS, corner.vdd)?;
            jobs.push(chain.job(&header, &netlist_of(cell), &folder)?);
            chains.push((name, chain));
        }
        headers.push(header);
    }
    let mut processes = jobs.len();
    let results = ngspice::pool(jobs, workers)?;
    let mut found = Rows { chains: Vec::new(), tolerances: Vec::new(), processes: 0 };
    for ((corner, chain), measures) in chains.iter().zip(&results) {
        let errors = count_errors(measures, &chain.pattern, chain.vdd)?;
        let entry = ChainResult { cell: chain.cell.clone(), corner: corner.to_string(), skew_ps: SKEW_PS, errors };
        println!("{} at {}, receiving clock {} ps late: {} wrong bits of {}", entry.cell, corner, SKEW_PS, errors, chain.pattern.len());
        found.chains.push(entry);
    }

    // Largest receiving clock delay at tt
    let typical = corners::corner(chain::CORNERS[0])?;
    for entry in tolerances(cells, typical.vdd, &headers[0], &netlist_of, &root.join("search"), workers)? {
        processes += entry.trials;
        let kept = entry.kept_ps.map(|value| format!("{} ps", value)).unwrap_or_else(|| "no delay".into());
        println!("{} at {}: kept {}, first wrong bit at {} ps ({} runs)", entry.cell, typical.name, kept, entry.lost_ps, entry.trials);
        found.tolerances.push((typical.name.clone(), entry));
    }
    found.processes = processes;
    Ok(found)
}

/// A fresh run folder under OUT, as an absolute path for the decks.
fn fresh_folder(out: &Path, below: &str) -> adslice::Result<PathBuf> {
    let root = std::env::current_dir()?.join(out).join(below);
    if root.exists() {
        std::fs::remove_dir_all(&root)?;
    }
    Ok(root)
}

fn extracted_folder(extracted: &Path) -> adslice::Result<PathBuf> {
    extracted.canonicalize().map_err(|_| adslice::Error(format!("{}: no folder of extracted netlists", extracted.display())))
}

fn pdk_root() -> adslice::Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(path) => Ok(PathBuf::from(path)),
        None => Err(adslice::Error("PDK_ROOT is not set".into())),
    }
}

/// Shift chains of the library's flip-flops at three corners, the receiving clock delay
/// that each tolerates at tt, and the races at ff cold, written to OUT/chain.csv,
/// OUT/tolerance.csv and OUT/race.csv for the datasheet.
fn chain_run(extracted: PathBuf, out: PathBuf) -> adslice::Result<()> {
    use characterise::chain::{chain_line, tolerance_line, CHAIN_HEADER, TOLERANCE_HEADER};
    let pdk_root = pdk_root()?;
    let workers = ngspice::workers()?;
    let extracted = extracted_folder(&extracted)?;
    let root = fresh_folder(&out, "runs/chain")?;
    let started = std::time::Instant::now();
    let flops = flops();

    let found = rows(&flops, &pdk_root, &extracted, &root, workers)?;
    let mut processes = found.processes;
    let mut csv = format!("{}\n", CHAIN_HEADER);
    for entry in &found.chains {
        csv.push_str(&format!("{}\n", chain_line(entry)));
    }
    let mut summary = format!("{}\n", TOLERANCE_HEADER);
    for (corner, entry) in &found.tolerances {
        summary.push_str(&format!("{}\n", tolerance_line(entry, corner)));
    }

    // Races at ff cold from the characteriser's race jobs
    let cold = chain::CORNERS[2];
    let names: Vec<&str> = flops.iter().map(String::as_str).collect();
    let specs = flop_specs(&names)?;
    let found = subset_races(&specs, &[cold], &pdk_root, &extracted, &root.join("race"), workers)?;
    processes += race::RACE_JOBS.len().min(workers) * specs.len();
    let mut races = format!("{}\n", race::RACE_HEADER);
    for entry in found {
        print_race(&entry);
        races.push_str(&format!("{}\n", race::race_line(&entry)));
    }

    std::fs::create_dir_all(&out)?;
    std::fs::write(out.join("chain.csv"), csv)?;
    std::fs::write(out.join("tolerance.csv"), summary)?;
    std::fs::write(out.join("race.csv"), races)?;
    println!("adslice chain: {} ngspice processes on {} workers in {:.0} s", processes, workers, started.elapsed().as_secs_f64());
    Ok(())
}

fn print_race(entry: &race::Race) {
    println!(
        "{} at {}: D transition {:.1} ps, rising-D hold {:.1} ps, CLK to Q {:.1} ps, margin {:.1} ps",
        entry.cell, entry.corner, entry.data_transition_ps, entry.hold_ps, entry.clock_to_q_ps, entry.margin_ps
    );
}

// ------------------------------------------------------------------
// Kit cells beside ours
// ------------------------------------------------------------------

/// Figures of the kit cells that the datasheets compare with, written to OUT/kit/CELL.txt
/// for doc/kit: the tables at the sign-off corners and, for a flip-flop, the races, rows
/// and clock energy that the library's own flip-flops get in make.
fn kit_run(extracted: PathBuf, out: PathBuf) -> adslice::Result<()> {
    let pdk_root = pdk_root()?;
    let workers = ngspice::workers()?;
    let extracted = extracted_folder(&extracted)?;
    let root = fresh_folder(&out, "runs/kit")?;
    let started = std::time::Instant::now();

    // Tables. Entries too close to zero for the 30% rule matter to sign-off alone, which
    // never reads the kit cells' figures.
    let specs = characterise::kit_specs();
    let (libraries, _) = characterise::characterise_specs(&specs, &pdk_root, &extracted, &root.join("characterise"), corners::SIGNOFF, workers)?;

    // Races, rows and clock energy of the flip-flops
    let flops: Vec<FlopSpec> = specs
        .iter()
        .filter_map(|spec| match spec {
            Spec::Flop(flop) => Some(flop.clone()),
            Spec::Combinational(_) | Spec::Latch(_) | Spec::Pulse(_) => None,
        })
        .collect();
    let names: Vec<String> = flops.iter().map(|flop| flop.cell.clone()).collect();
    let mut race_corners = corners::SIGNOFF.to_vec();
    race_corners.push(chain::CORNERS[2]);
    let races = subset_races(&flops, &race_corners, &pdk_root, &extracted, &root.join("race"), workers)?;
    races.iter().for_each(print_race);
    let found = rows(&names, &pdk_root, &extracted, &root.join("chain"), workers)?;
    let energies = clock_energies(&names, &pdk_root, &extracted, &root.join("energy"), workers)?;

    for spec in &specs {
        let cell = spec.cell();
        let mut figures = KitFigures::new(cell);
        for library in &libraries {
            match library.cells.iter().find(|found| found.name == cell) {
                Some(data) => figures.corners.push((library.corner.clone(), data.clone())),
                None => return Err(adslice::Error(format!("no characterised cell {} at {}", cell, library.corner.name))),
            }
        }
        figures.races = races.iter().filter(|entry| entry.cell == cell).cloned().collect();
        figures.chains = found.chains.iter().filter(|entry| entry.cell == cell).cloned().collect();
        figures.tolerances = found.tolerances.iter().filter(|(_, entry)| entry.cell == cell).cloned().collect();
        figures.energies = energies.iter().filter(|entry| entry.cell == cell).cloned().collect();
        let path = kit::path(&out.join("kit"), cell);
        kit::write(&figures, kit::COMMAND, &path)?;
        println!("wrote {}", path.display());
    }
    println!("adslice kit: {} cells on {} workers in {:.0} s", specs.len(), workers, started.elapsed().as_secs_f64());
    Ok(())
}

/// The --extracted and --out folders of a command, or None for any other argument.
fn folders(args: &[String]) -> Option<(PathBuf, PathBuf)> {
    let mut extracted = PathBuf::from("build/extracted");
    let mut out = PathBuf::from("build");
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        match (flag.as_str(), rest.next()) {
            ("--extracted", Some(dir)) => extracted = PathBuf::from(dir),
            ("--out", Some(dir)) => out = PathBuf::from(dir),
            _ => return None,
        }
    }
    Some((extracted, out))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => {
            let out = match (args.get(1).map(String::as_str), args.get(2)) {
                (None, _) => PathBuf::from("build"),
                (Some("--out"), Some(dir)) => PathBuf::from(dir),
                _ => {
                    eprintln!("{}", USAGE);
                    return ExitCode::from(2);
                }
            };
            build(out)
        }
        Some("bench") => match args.get(1).map(String::as_str) {
            Some("clock_balance") => clock_balance(),
            Some("tspc_retention") => tspc_retention(),
            Some("shift_chain") => shift_chain(&args[2..]),
            _ => {
                eprintln!("{}", USAGE);
                return ExitCode::from(2);
            }
        },
        Some(command @ ("retention" | "characterise" | "chain" | "kit")) => {
            let Some((extracted, out)) = folders(&args[1..]) else {
                eprintln!("{}", USAGE);
                return ExitCode::from(2);
            };
            match command {
                "retention" => retention(extracted, out),
                "chain" => chain_run(extracted, out),
                "kit" => kit_run(extracted, out),
                _ => characterise(extracted, out),
            }
        }
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("adslice: {}", err);
            ExitCode::FAILURE
        }
    }
}
