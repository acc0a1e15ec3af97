use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

use crate::cell::Cell;
use crate::deck::Template;
use crate::engine::{Group, cpu_seconds};
use crate::kit::{self, Kit};
use crate::liberty::Axes;
use crate::measure::metastability::{self, Metastability};
use crate::measure::{Bench, clock_to_q::ClockToQ, constraint, pins};
use crate::options::{Options, relative};
use crate::results::{self, Benches, Fo4Results, MetaResults, Results, Stage};

/// Wall and CPU time of a stage, with the engine's counts. Each stage adds a line to the run log of
/// its corner, so that results files hold no timings and two runs give equal ones.
pub struct Timer {
    name: String,
    command: String,
    log: PathBuf,
    wall: Instant,
    cpu: f64,
}

impl Timer {
    pub fn start(name: &str, options: &Options) -> Result<Timer> {
        Ok(Timer {
            name: name.to_string(),
            command: options.command(name),
            log: options.build().join("runs").join(&options.corner.name).join("stages.log"),
            wall: Instant::now(),
            cpu: cpu_seconds().with_context(|| format!("{name}: no CPU time at the start"))?,
        })
    }

    pub fn stop(self, transients: usize, cached: usize) -> Result<Stage> {
        let cpu = cpu_seconds().with_context(|| format!("{}: no CPU time at the end", self.name))?;
        let stage = Stage { name: self.name, transients, cached, cpu_seconds: cpu - self.cpu, wall_seconds: self.wall.elapsed().as_secs_f64() };
        let line = format!("{}: {} transients ({} cached), {:.1} CPU s, {:.1} s wall", stage.name, stage.transients, stage.cached, stage.cpu_seconds, stage.wall_seconds);
        println!("{line}");
        append_line(&self.log, &format!("{}  {line}", self.command))?;
        Ok(stage)
    }
}

fn append_line(path: &Path, line: &str) -> Result<()> {
    use std::io::Write;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot create the folder", folder.display()))?;
    }
    let mut file = std::fs::OpenOptions::new().create(true).append(true).open(path).with_context(|| format!("{}: cannot open the run log", path.display()))?;
    writeln!(file, "{line}").with_context(|| format!("{}: cannot write the run log", path.display()))
}

pub fn extract(cells: &[String], folder: &Path) -> Result<()> {
    let kit = Kit::from_env()?;
    let cells: Vec<String> = cells.iter().map(|cell| kit::full_name(cell)).collect();
    crate::extract::extract(&kit, &cells, folder)
}

/// Slew of the data pin in clock-to-Q benches: the first index of the clock axis.
fn first(index: &[f64]) -> Result<f64> {
    index.first().copied().context("empty index")
}

pub fn measure(options: &Options, benches: Benches) -> Result<()> {
    let every = benches == Benches::All;
    let timer = Timer::start("measure", options)?;
    let shipped = options.shipped()?;
    let capacitance_template = Template::load(&options.root, "pin_capacitance")?;
    let state_template = Template::load(&options.root, "leakage_state")?;
    let leakage_template = Template::load(&options.root, "leakage")?;
    let flop_constraint = Arc::new(Template::load(&options.root, "constraint")?);
    let latch_constraint = Arc::new(Template::load(&options.root, "constraint_latch")?);

    struct Work {
        bench: Bench,
        arcs: Vec<ClockToQ>,
        capacitance: pins::Capacitance,
        leakage: pins::Leakage,
        constraints: constraint::CellConstraints,
        metastability: Vec<Metastability>,
        pulses: Vec<crate::measure::pulse_width::PulseWidth>,
        constraint_template: Arc<Template>,
        loads: Vec<f64>,
    }
    let mut work = Vec::new();
    for cell in &options.cells {
        let bench = options.bench(&shipped, cell)?;
        let first_arc = bench.cell.arcs.first().with_context(|| format!("{cell} lists no clock arc"))?;
        let grid = shipped.table(cell, &first_arc.pin, &first_arc.related_pin, &first_arc.timing_type, "cell_rise", Axes::SlewLoad)?.table;
        let (slew, load) = (first(&grid.index_1)?, first(&grid.index_2)?);
        let mut arcs = Vec::new();
        for arc in &bench.cell.arcs {
            let drive = crate::measure::clock_to_q::Drive::of(arc, &bench.function).with_context(|| cell.clone())?;
            let template = Arc::new(Template::load(&options.root, drive.template())?);
            let arc_grid = shipped.table(cell, &arc.pin, &arc.related_pin, &arc.timing_type, drive.tables()[0], Axes::SlewLoad)?.table;
            // the data edge of a clock arc, the enable that opens a transparent one, or the clock of an asynchronous one, at the first slew
            arcs.push(ClockToQ::new(&bench, template, arc, arc_grid.index_1.clone(), arc_grid.index_2.clone(), slew)?);
        }
        let capacitance = pins::Capacitance::new(&bench, &capacitance_template, slew, load)?;
        let leakage = pins::Leakage::new(&bench, &state_template, &leakage_template, load)?;
        let constraint_template = if bench.cell.latch.is_some() { latch_constraint.clone() } else { flop_constraint.clone() };
        // The constraint, metastability and pulse benches are built only where they run, so that
        // --benches clock-to-q measures every output arc of a cell whose other benches are not ready.
        let constraints = if every { constraint::cell_tables(&bench, &shipped, constraint_template.clone(), &grid.index_2)? } else { constraint::CellConstraints::new(cell, Vec::new()) };
        let metastability = if every { metastability::groups(&bench, &shipped, constraint_template.clone(), &grid.index_2, &["rise", "fall"])? } else { Vec::new() };
        let mut pulses = Vec::new();
        for pulse in bench.cell.pulses.iter().filter(|_| every) {
            let name = crate::measure::pulse_width::constraint_name(&pulse.level)?;
            let pulse_grid = shipped.table(cell, &pulse.pin, &pulse.pin, &pulse.timing_type, name, Axes::Related)?.table;
            let pulse_load = *grid.index_2.get(1).context("the clock arc's load index has fewer than two entries")?;
            let template = Arc::new(Template::load(&options.root, crate::measure::pulse_width::template_name(&bench, pulse)?)?);
            pulses.push(crate::measure::pulse_width::PulseWidth::new(&bench, template, pulse, pulse_grid.index_1.clone(), slew, pulse_load)?.refined()?);
        }
        work.push(Work { bench, arcs, capacitance, leakage, constraints, metastability, pulses, constraint_template, loads: grid.index_2.clone() });
    }

    // FO4 OF THE CORNER
    let inverter = options.netlist(crate::measure::fo4::INVERTER)?;
    let fo4_models = options.models()?;
    let fo4_setup = crate::measure::fo4::setup(&options.corner, &fo4_models, &inverter, &options.build().join("netlists"))?;
    let mut chain = crate::measure::fo4::Chain::new(&options.corner, Arc::new(Template::load(&options.root, "fo4_chain")?), fo4_setup);

    let mut engine = options.engine();
    {
        let mut groups: Vec<&mut dyn Group> = Vec::new();
        if every {
            groups.push(&mut chain);
        }
        for item in work.iter_mut() {
            for arc in item.arcs.iter_mut() {
                groups.push(arc);
            }
            if !every {
                continue;
            }
            groups.push(&mut item.capacitance);
            groups.push(&mut item.leakage);
            groups.push(&mut item.constraints);
            for pulse in item.pulses.iter_mut() {
                groups.push(pulse);
            }
        }
        engine.run(&mut groups)?;
    }
    // The metastability groups start with the same sweep and setup search as the constraint
    // tables, so they run after them and take those points from the cache. The other histories
    // start from the written values, so they run with them.
    let mut written = Vec::new();
    let mut histories = Vec::new();
    if every {
        for item in &work {
            let tables = item.constraints.finish()?;
            let pulses = item.pulses.iter().map(|pulse| pulse.finish()).collect::<Result<Vec<_>>>()?;
            histories.push(history_group(&item.bench, &shipped, &tables, &pulses, item.constraint_template.clone(), &item.loads)?);
            written.push((tables, pulses));
        }
        let mut groups: Vec<&mut dyn Group> = work.iter_mut().flat_map(|item| item.metastability.iter_mut().map(|sweep| sweep as &mut dyn Group)).collect();
        groups.extend(histories.iter_mut().map(|group| group as &mut dyn Group));
        engine.run(&mut groups)?;
    }
    timer.stop(engine.stats.transients, engine.stats.cached)?;

    if every {
        let fo4 = Fo4Results {
            corner: options.corner.name.clone(),
            netlist_kind: inverter.kind,
            netlist_hash: inverter.hash.clone(),
            models: fo4_models.set,
            netlist_path: relative(&options.root, &inverter.path),
            generator: options.command("measure"),
            fo4: chain.finish()?,
        };
        let path = crate::results::fo4_path(&options.build(), &options.corner.name);
        fo4.write(&path)?;
        println!("wrote {} (FO4 {:.2} ps)", relative(&options.root, &path), fo4.fo4.fo4 * 1e12);
    }

    // Where the clock-to-Q tables ran alone, the other sections stay empty and the results say so.
    let generator = if every { options.command("measure") } else { options.command("measure") + " --benches clock-to-q" };
    let mut written = written.into_iter();
    let mut histories = histories.into_iter();
    for item in &work {
        let (constraints, pulses) = match (written.next(), histories.next()) {
            (Some((mut tables, pulses)), Some(history)) => {
                for (table, values) in tables.iter_mut().zip(history.finish()?) {
                    table.history = values;
                }
                (tables, pulses)
            }
            _ => (Vec::new(), Vec::new()),
        };
        let results = Results {
            cell: item.bench.cell.name.clone(),
            corner: options.corner.name.clone(),
            netlist_kind: Some(item.bench.netlist.kind),
            models: Some(item.bench.models.set),
            benches,
            netlist_hash: item.bench.netlist.hash.clone(),
            netlist_path: relative(&options.root, &item.bench.netlist.path),
            generator: generator.clone(),
            clock_to_q: item.arcs.iter().map(|arc| arc.finish()).collect::<Result<_>>()?,
            capacitance: if every { item.capacitance.finish()? } else { Vec::new() },
            leakage: if every { item.leakage.finish()? } else { Vec::new() },
            constraints,
            pulses,
        };
        let path = options.results(&item.bench.cell.name);
        results.write(&path)?;
        println!("wrote {}{}", relative(&options.root, &path), if every { "" } else { " (clock-to-Q tables alone)" });
        if every {
            write_metastability(options, &item.bench, &item.metastability)?;
        }
    }
    Ok(())
}

/// The searches of every constraint table of a cell at its first slews under the other histories
/// of its bench. A flop's short-low history takes the written low pulse width of its clock at the
/// table's first clock slew. The benches of one history are built together, in the order of `tables`.
fn history_group(bench: &Bench, shipped: &crate::kit::liberty::KitLibrary, tables: &[crate::results::ConstraintTables], pulses: &[crate::measure::pulse_width::PulseWidths], template: Arc<Template>, loads: &[f64]) -> Result<crate::measure::history::Histories> {
    let latch = bench.cell.latch.is_some();
    let mut built: Vec<(constraint::History, Vec<Option<constraint::ConstraintTable>>)> = Vec::new();
    let mut per_table = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        let low = pulses.iter().find(|pulse| pulse.pin == table.related_pin && pulse.level == "low").map(|pulse| pulse.table.at(table.second.index_1[0], 0.0)).transpose()?;
        let mut mine = Vec::new();
        for history in crate::measure::history::histories(latch, low).with_context(|| format!("{} {} {}", bench.cell.name, table.timing_type, table.table))? {
            if !built.iter().any(|(known, _)| *known == history) {
                let fresh = constraint::cell_tables(bench, shipped, template.clone(), loads)?.tables;
                if fresh.len() != tables.len() {
                    bail!("{}: {} constraint benches for {} written tables", bench.cell.name, fresh.len(), tables.len());
                }
                built.push((history, fresh.into_iter().map(Some).collect()));
            }
            let (_, benches) = built.iter_mut().find(|(known, _)| *known == history).context("a history without its benches")?;
            let fresh = benches[index].take().context("a history bench taken twice")?;
            mine.push((history, fresh.with_history(history)));
        }
        per_table.push(mine);
    }
    crate::measure::history::Histories::new(&bench.cell.name, tables, per_table)
}

fn write_metastability(options: &Options, bench: &Bench, sweeps: &[Metastability]) -> Result<()> {
    if sweeps.is_empty() {
        return Ok(());
    }
    let results = MetaResults {
        cell: bench.cell.name.clone(),
        corner: options.corner.name.clone(),
        netlist_kind: bench.netlist.kind,
        netlist_hash: bench.netlist.hash.clone(),
        models: bench.models.set,
        generator: options.command("metastability"),
        sweeps: sweeps.iter().map(Metastability::finish).collect::<Result<_>>()?,
    };
    let path = crate::results::meta_path(&options.build(), &options.corner.name, &bench.cell.name);
    results.write(&path)?;
    println!("wrote {}", relative(&options.root, &path));
    Ok(())
}

/// Only the metastable points and sweeps of some edges, with the setup search that seeds them.
pub fn metastability(options: &Options, edges: &[String]) -> Result<()> {
    let timer = Timer::start("metastability", options)?;
    let shipped = options.shipped()?;
    let edges: Vec<&str> = edges.iter().map(String::as_str).collect();
    let mut work = Vec::new();
    for cell in &options.cells {
        let bench = options.bench(&shipped, cell)?;
        let arc = bench.cell.arcs.first().with_context(|| format!("{cell} lists no clock arc"))?;
        let grid = shipped.table(cell, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise", Axes::SlewLoad)?.table;
        let groups = metastability::groups(&bench, &shipped, constraint::template(&options.root, &bench)?, &grid.index_2, &edges)?;
        if groups.is_empty() {
            bail!("{cell} has no setup check to find a metastable point on");
        }
        work.push((bench, groups));
    }
    let mut engine = options.engine();
    {
        let mut groups: Vec<&mut dyn Group> = work.iter_mut().flat_map(|(_, groups)| groups.iter_mut().map(|group| group as &mut dyn Group)).collect();
        engine.run(&mut groups)?;
    }
    timer.stop(engine.stats.transients, engine.stats.cached)?;
    for (bench, groups) in &work {
        write_metastability(options, bench, groups)?;
    }
    Ok(())
}

pub fn model(options: &Options) -> Result<()> {
    let timer = Timer::start("model", options)?;
    let shipped = options.shipped()?;
    let mut left_all = Vec::new();
    let mut kept_all = Vec::new();
    let mut measured = Vec::new();
    let pending_path = options.root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_path).with_context(|| format!("{}: cannot read the open items", pending_path.display()))?;
    let refused = crate::model::second_bench_misses(&pending);
    let mut rows = Vec::new();
    for cell in &options.cells {
        let netlist = options.netlist(cell)?;
        let path = options.results(cell);
        let results = Results::read_for(&path, &netlist, options.models)?;
        results.require_every_bench(&path)?;
        let description = Cell::load(&options.root, cell)?;
        let (width, height) = kit::lef::macro_size(&options.kit.lef(), cell)?;
        let mut sources = vec![relative(&options.root, &path)];

        // METASTABILITY
        let mut attributes = Vec::new();
        if description.constraints.iter().any(|constraint| constraint.timing_type.starts_with("setup")) {
            let meta_path = results::meta_path(&options.build(), &options.corner.name, cell);
            let meta = MetaResults::read_for(&meta_path, &netlist, options.models)?;
            let fo4 = options.fo4()?;
            let mine = crate::model::metastability_rows(&meta, fo4.fo4.fo4)?;
            attributes = crate::model::metastability_attributes(&mine, fo4.fo4.fo4);
            rows.extend(mine);
            sources.push(relative(&options.root, &meta_path));
            sources.push(relative(&options.root, &results::fo4_path(&options.build(), &options.corner.name)));
        }
        let mut library = crate::model::library(options, &shipped.header, &description, &results, width * height, &sources, &refused)?;
        library.cells[0].attributes = attributes;
        let target = options.library(cell);
        crate::liberty::writer::write_file(&library, &target)?;
        println!("wrote {}", relative(&options.root, &target));

        // LEFT OUT
        let left = crate::model::left_out(&results, &refused);
        let list = options.left_out(cell);
        std::fs::create_dir_all(list.parent().context("no folder")?)?;
        std::fs::write(&list, left.iter().map(|arc| format!("{}  {}\n", arc.key, arc.error)).collect::<String>())?;
        for arc in &left {
            println!("left out of {}: {} {}", relative(&options.root, &target), arc.key, arc.error);
        }
        left_all.extend(left);
        kept_all.extend(crate::model::kept_keys(&results, &refused));
        measured.extend(crate::model::kept_keys(&results, &[]));
    }
    if !rows.is_empty() {
        let csv = options.metastability_csv();
        crate::fit::write_csv(&csv, &rows)?;
        for row in &rows {
            println!("{} {}: tau {:.3} ps, T0 {:.4e} s, MTBF {:.4e} s, K {:.4}", row.cell, row.edge, row.tau * 1e12, row.t0, row.mtbf, row.k);
        }
        println!("wrote {}", relative(&options.root, &csv));
    }
    crate::model::check_refused(&refused, &options.cells, &options.corner.name, &measured).with_context(|| format!("{}", pending_path.display()))?;
    crate::model::check_pending(&pending, &left_all, &kept_all).with_context(|| format!("{}", pending_path.display()))?;
    timer.stop(0, 0)?;
    Ok(())
}

pub fn report(options: &Options) -> Result<()> {
    let timer = Timer::start("report", options)?;
    let shipped = options.shipped()?;
    let folder = options.build().join("reports").join(&options.corner.name);
    let mut all = Vec::new();
    for cell in &options.cells {
        let netlist = options.netlist(cell)?;
        let results = Results::read_for(&options.results(cell), &netlist, options.models)?;
        all.push(results);
    }
    crate::report::write(options, &shipped, &all, &folder)?;
    timer.stop(0, 0)?;
    Ok(())
}

pub fn verify(options: &Options, checks: &[String]) -> Result<()> {
    let timer = Timer::start("verify", options)?;
    let (transients, cached) = crate::verify::run(options, checks)?;
    timer.stop(transients, cached)?;
    Ok(())
}

pub fn run(options: &Options) -> Result<()> {
    measure(options, Benches::All)?;
    model(options)?;
    report(options)?;
    verify(options, &["all".to_string()])
}
