use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;

use crate::check::{Bound, Quantity, Row, absolute_row, relative_row};
use crate::options::{Options, relative};
use crate::deck::Template;
use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::measure::constraint::HISTORY;
use crate::measure::second_bench::{self, SecondBench, SecondCheck};
use crate::measure::history::{SETTLED_BOUND, SETTLED_TIME, SHORT_LOW, settled_pair};
use crate::measure::pins;
use crate::measure::clock_to_q::bound;
use crate::measure::pulse_width;
use crate::measure::metastability::{MetaSweep, Metastability, denser_distances};
use crate::measure::timed_path::{self, TimedPath};
use crate::paths::Arrival;
use crate::results::{self, MetaResults, Results};

/// Agreement asked of a second method: close enough that a factor of two, a swapped edge or a
/// wrong source shows. The resistor delay weighs the pin's charge near the start of its swing,
/// which differs from charge over the whole swing by some percent.
pub const CAPACITANCE_PCT: f64 = 25.0;
pub const LEAKAGE_PCT: f64 = 1.0;

/// Every check of verify, in the order they run. `--checks` picks some.
pub const CHECKS: [&str; 12] = ["leakage_ground", "capacitance_second_method", "bench_history", "second_bench", "pulse_midpoints", "fo4_ring", "denser_tau", "unseen_points", "mtbf_recompute", "committed_tau", "mapping", "timed_paths"];

/// Agreement asked of tau with a denser sweep, of MTBF recomputed by Tcl, and of tau with the
/// committed report. The model against fresh runs at points it never saw, and a written pulse width
/// against a search between its slews, are held to `clock_to_q::bound`, the specification's 5% or
/// 2 ps, which the refinement of the tables also uses.
pub const DENSER_PCT: f64 = 25.0;
pub const MTBF_RELATIVE: f64 = 1e-9;
pub const COMMITTED_PCT: f64 = 1.0;

/// The written library of one cell of the run, whose header must name the netlist and models.
fn written_library(options: &Options, cell: &str, netlist: &crate::netlist::Netlist) -> Result<KitLibrary> {
    let library = options.library(cell);
    crate::libraries::check_header(&library, netlist.kind.name(), &netlist.hash, options.models)?;
    KitLibrary::read(&library).with_context(|| format!("{}: cannot read our own library back", library.display()))
}

/// The committed short report, whose tau a change of the netlist or the fit must not move.
pub fn committed_report(root: &Path, corner: &str) -> std::path::PathBuf {
    root.join("reports").join(corner).join("metastability.csv")
}

pub fn run(options: &Options, checks: &[String]) -> Result<(usize, usize)> {
    for check in checks {
        if !CHECKS.contains(&check.as_str()) && check != "all" {
            bail!("there is no check {check}; the checks are {}", CHECKS.join(", "));
        }
    }
    let wanted = |name: &str| checks.iter().any(|check| check == name || check == "all");
    // The committed report was simulated with the combined models, so it is no reference for another set.
    if options.models != crate::device_models::Set::Combined && wanted("committed_tau") {
        bail!("committed_tau compares with the committed report of the combined models, not the {} ones; name the other checks with --checks", options.models.name());
    }
    let shipped = options.shipped()?;
    let template = Arc::new(Template::load(&options.root, "pin_rc")?);
    let mut rows = Vec::new();
    let mut resistors = Vec::new();
    let mut seconds = Vec::new();
    let mut near = Vec::new();
    let mut pulses = Vec::new();

    for cell in &options.cells {
        let netlist = options.netlist(cell)?;
        let bench = options.bench(&shipped, cell)?;
        let constraint_template = crate::measure::constraint::template(&options.root, &bench)?;
        let arc = bench.cell.arcs.first().context("no clock arc")?.clone();
        let grid = shipped.table(cell, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise", Axes::SlewLoad)?.table;
        let constraint_load = *grid.index_2.get(1).context("the clock arc's load index has fewer than two entries")?;
        let needs_results = ["leakage_ground", "capacitance_second_method", "bench_history", "second_bench"].iter().any(|name| wanted(name));
        let results = if needs_results { Some(Results::read_for(&options.results(cell), &netlist, options.models)?) } else { None };
        let written = if wanted("second_bench") || wanted("pulse_midpoints") { Some(written_library(options, cell, &netlist)?) } else { None };
        if let Some(results) = &results {
            results.require_every_bench(&options.results(cell))?;
        }

        // LEAKAGE, SUPPLY AGAINST GROUND
        if let (true, Some(results)) = (wanted("leakage_ground"), &results) {
            for state in &results.leakage {
                rows.push(relative_row("leakage_ground", &format!("{cell} {}", state.when), Quantity::Power, state.power, state.ground_power, LEAKAGE_PCT));
            }
        }

        // CAPACITANCE BY A SECOND METHOD
        if let (true, Some(results)) = (wanted("capacitance_second_method"), &results) {
            let load = *grid.index_2.first().context("empty load index")?;
            for moved in pins::resistor_moves(&bench.function)? {
                resistors.push((results.clone(), pins::ResistorDelay::new(&bench, &template, moved, load)?));
            }
        }

        // BENCH HISTORY
        // The written values must not move when the state-setting edges end later than 2 ns before.
        if let (true, Some(results)) = (wanted("bench_history"), &results) {
            for table in &results.constraints {
                let (later, written) = settled_pair(table)?;
                let item = format!("{cell} {} {}->{} {} at the first slews, {} ns against {} ns", table.timing_type, table.related_pin, table.pin, table.table, SETTLED_TIME * 1e9, HISTORY.settle * 1e9);
                rows.push(absolute_row("bench_history", &item, Quantity::Time, later, written, SETTLED_BOUND));
            }
        }

        // SECOND BENCH
        // A table in the library is checked on and between its grid points against the written values;
        // one left out is checked on its grid against the measured values. A flop's tables are also
        // checked at their first slews with the clock low for 0.5 ns, against the measured history.
        if let (true, Some(results), Some(written)) = (wanted("second_bench"), &results, &written) {
            let template = Arc::new(Template::load(&options.root, if bench.cell.latch.is_some() { "second_constraint_latch" } else { "second_constraint" })?);
            for table in &results.constraints {
                let description = bench.cell.constraints.iter().find(|c| c.pin == table.pin && c.related_pin == table.related_pin && c.timing_type == table.timing_type).with_context(|| format!("{cell}: the description has no constraint {} of {}", table.timing_type, table.pin))?;
                let states = second_bench::side_states(&bench, description)?;
                let rising = table.table == "rise_constraint";
                let first = (table.second.index_1[0], table.second.index_2[0]);
                let second = || SecondBench::new(&bench, template.clone(), description, rising, first, constraint_load, states.clone());
                let in_library = written.table(cell, &table.pin, &table.related_pin, &table.timing_type, &table.table, Axes::RelatedConstrained).ok();
                let item = format!("{cell} {} {}->{} {}{}", table.timing_type, table.related_pin, table.pin, table.table, if in_library.is_some() { "" } else { " (left out)" });
                let check = match &in_library {
                    Some(named) => SecondCheck::new(second()?, second_bench::check_points(&named.table, true)?)?,
                    None => SecondCheck::new(second()?, second_bench::check_points(&table.second, false)?)?,
                };
                seconds.push((item.clone(), check));
                if bench.cell.latch.is_none() {
                    let measured = table.history.iter().find(|value| value.clock_low == Some(SHORT_LOW)).and_then(|value| value.second).with_context(|| format!("{item}: no measured value with the clock low for {:.1} ps", SHORT_LOW * 1e12))?;
                    let place = (format!("first slews, clock low for {:.1} ps", SHORT_LOW * 1e12), first.0, first.1, measured);
                    seconds.push((item, SecondCheck::new(second()?.with_clock_low(SHORT_LOW)?, vec![place])?));
                }
            }
        }

        // PULSE WIDTHS BETWEEN SLEWS
        // Every written min_pulse_width table is searched afresh at the midpoint of each interval of
        // its slews, in every state, under the conditions of the measure: the data and the edges that
        // set the state at the clock arc's first slew, and the outputs loaded with its second load.
        if let (true, Some(written)) = (wanted("pulse_midpoints"), &written) {
            let data_slew = *grid.index_1.first().context("empty slew index")?;
            for pulse in &bench.cell.pulses {
                let name = pulse_width::constraint_name(&pulse.level)?;
                let table = written.table(cell, &pulse.pin, &pulse.pin, &pulse.timing_type, name, Axes::Related).with_context(|| format!("{cell}: the written library has no {} {name} of {}", pulse.timing_type, pulse.pin))?.table;
                let slews = pulse_width::midpoints(&table.index_1).with_context(|| format!("{cell} {} {}", pulse.pin, pulse.level))?;
                let template = Arc::new(Template::load(&options.root, pulse_width::template_name(&bench, pulse)?)?);
                let group = pulse_width::PulseWidth::new(&bench, template, pulse, slews, data_slew, constraint_load)?;
                pulses.push((format!("{cell} {} {} {name}", pulse.pin, pulse.level), table, group));
            }
        }

        // METASTABILITY
        let has_setup = bench.cell.constraints.iter().any(|constraint| constraint.timing_type.starts_with("setup"));
        if has_setup && (wanted("denser_tau") || wanted("unseen_points")) {
            let meta = MetaResults::read_for(&results::meta_path(&options.build(), &options.corner.name, cell), &netlist, options.models)?;
            let model = crate::fit::read_csv(&options.metastability_csv())?;
            for edge in crate::fit::EDGES {
                let sweep = meta.sweep(edge)?.clone();
                let row = model.iter().find(|row| row.cell == *cell && row.edge == edge).with_context(|| format!("{}: no row of {cell} {edge}", options.metastability_csv().display()))?.clone();
                for (check, distances) in [("denser_tau", denser_distances()), ("unseen_points", unseen_distances(&sweep, &row)?)] {
                    if !wanted(check) {
                        continue;
                    }
                    let group = crate::measure::metastability::groups(&bench, &shipped, constraint_template.clone(), &grid.index_2, &[edge])?.pop().context("no setup check")?;
                    let (table, tight) = group.into_benches();
                    near.push((check, row.clone(), sweep.clone(), Metastability::near(table, tight, &sweep, distances, check)?));
                }
            }
        }

        // TAU AGAINST THE COMMITTED REPORT
        if has_setup && wanted("committed_tau") {
            let meta = MetaResults::read_for(&results::meta_path(&options.build(), &options.corner.name, cell), &netlist, options.models)?;
            let committed = crate::fit::read_csv(&committed_report(&options.root, &options.corner.name))?;
            if meta.sweeps.is_empty() {
                bail!("{cell}: the metastability results hold no sweep");
            }
            for sweep in &meta.sweeps {
                let fitted = sweep.fit().with_context(|| format!("{cell} {}", sweep.edge))?;
                let reference = committed.iter().find(|row| row.cell == *cell && row.edge == sweep.edge).with_context(|| format!("the committed report has no tau of {cell} {}", sweep.edge))?;
                rows.push(relative_row("committed_tau", &format!("{cell} {}", sweep.edge), Quantity::Time, fitted.tau, reference.tau, COMMITTED_PCT));
            }
        }
    }

    // MAPPING
    // Every design is mapped with every library of the corner read together, because Yosys stops on
    // a library that holds only a latch.
    if wanted("mapping") {
        let libraries = crate::mapping::libraries(&options.corner_libraries()?)?;
        for design in &crate::mapping::DESIGNS {
            for register in crate::mapping::map(&options.root, design, &libraries)? {
                rows.push(Row {
                    check: "mapping".into(),
                    item: format!("{} {} ({}) to {}", design.top, register.instance, register.net, register.after),
                    value: if register.pass { 1.0 } else { 0.0 },
                    reference: 1.0,
                    quantity: Quantity::Count,
                    bound: Bound::Equal,
                    pass: register.pass,
                });
            }
        }
    }

    // MTBF RECOMPUTED BY TCL
    if wanted("mtbf_recompute") {
        rows.extend(mtbf_rows(&options.root, &options.metastability_csv())?);
    }

    // FO4 BY A RING
    let mut ring = None;
    if wanted("fo4_ring") {
        let fo4 = options.fo4()?;
        let inverter = options.netlist(crate::measure::fo4::INVERTER)?;
        let setup = crate::measure::fo4::setup(&options.corner, &options.models()?, &inverter, &options.build().join("netlists"))?;
        ring = Some((fo4.fo4.fo4, crate::measure::fo4::Ring::new(&options.corner, Arc::new(Template::load(&options.root, "fo4_ring")?), setup, fo4.fo4.fo4)?));
    }

    // TIMED PATHS
    // OpenSTA runs before any simulation, so that a library it cannot read fails at once.
    let mut timed = None;
    if wanted("timed_paths") {
        timed = Some(timed_paths(options, &shipped)?);
    }

    let mut engine = options.engine();
    {
        let mut groups: Vec<&mut dyn crate::engine::Group> = resistors.iter_mut().map(|(_, check)| check as &mut dyn crate::engine::Group).collect();
        groups.extend(seconds.iter_mut().map(|(_, check)| check as &mut dyn crate::engine::Group));
        groups.extend(near.iter_mut().map(|(_, _, _, search)| search as &mut dyn crate::engine::Group));
        groups.extend(pulses.iter_mut().map(|(_, _, group)| group as &mut dyn crate::engine::Group));
        if let Some((_, ring)) = ring.as_mut() {
            groups.push(ring);
        }
        if let Some((_, path)) = timed.as_mut() {
            groups.push(path);
        }
        engine.run(&mut groups)?;
    }
    for (item, check) in &seconds {
        for point in &check.points {
            let worst = point.worst().with_context(|| format!("{item}: the second bench at {} did not end in every state", point.place))?;
            let state = point.worst_state().map_or(String::new(), |state| format!(", worst state {}", check.bench.states[state].name));
            let place = format!("{item} {} at clock slew {:.1} ps data slew {:.1} ps{state}", point.place, point.clock_slew * 1e12, point.data_slew * 1e12);
            rows.push(absolute_row("second_bench", &place, Quantity::Time, worst, point.written, second_bench::BOUND));
        }
    }
    for (item, written, group) in &pulses {
        rows.extend(pulse_rows(item, written, &group.finish()?)?);
    }
    for (results, check) in &resistors {
        let by_charge = results
            .capacitance
            .iter()
            .find(|pin| pin.pin == check.moved.pin)
            .and_then(|pin| pin.states.iter().find(|state| state.rising && state.when == check.when))
            .with_context(|| format!("{}: no charge result of {} rising in state {}", results.cell, check.moved.pin, check.when))?;
        rows.push(relative_row("capacitance_second_method", &format!("{} {} rise {}", results.cell, check.moved.pin, check.when), Quantity::Capacitance, check.finish()?, by_charge.farads, CAPACITANCE_PCT));
    }
    for (check, row, _, search) in &near {
        let fresh = search.finish()?;
        let item = format!("{} {}", row.cell, row.edge);
        match *check {
            "denser_tau" => {
                let denser = fresh.fit().with_context(|| format!("{item}: the denser sweep"))?;
                rows.push(relative_row("denser_tau", &item, Quantity::Time, row.tau, denser.tau, DENSER_PCT));
            }
            _ => rows.extend(unseen_rows(&item, row, &fresh)),
        }
    }
    if let Some((fo4, ring)) = &ring {
        let period = ring.finish()?;
        let expected = 2.0 * ring.stages as f64 * fo4;
        let pass = crate::measure::fo4::ring_check(period, ring.stages, *fo4).is_ok();
        rows.push(Row { check: "fo4_ring".into(), item: format!("inv_1 ring of {} stages", ring.stages), value: period, reference: expected, quantity: Quantity::Time, bound: Bound::Percent(crate::measure::fo4::RING_PCT), pass });
    }
    if let Some((sta, path)) = &timed {
        rows.extend(crate::paths::compare(sta, &path.finish()?)?);
    }
    if rows.is_empty() {
        bail!("verify ran no check");
    }

    let folder = options.build().join("verify").join(&options.corner.name);
    std::fs::create_dir_all(&folder)?;
    let mut csv = String::from("check,item,value,reference,unit,bound,bound_unit,status\n");
    for row in &rows {
        let (bound, bound_unit) = row.bound_columns();
        writeln!(csv, "{},{},{:.9e},{:.9e},{},{bound},{bound_unit},{}", row.check, row.item, row.value, row.reference, row.quantity.si(), if row.pass { "pass" } else { "fail" })?;
    }
    let path = folder.join("verify.csv");
    crate::interrupt::write_whole(&path, csv.as_bytes())?;
    let failed: Vec<&Row> = rows.iter().filter(|row| !row.pass).collect();
    for row in &rows {
        println!("{}", row.line());
    }
    println!("verify: {} checks, {} failed; wrote {}", rows.len(), failed.len(), relative(&options.root, &path));
    if !failed.is_empty() {
        bail!("{} checks failed: {}", failed.len(), failed.iter().map(|row| format!("{} {}", row.check, row.item)).collect::<Vec<_>>().join("; "));
    }
    Ok((engine.stats.transients, engine.stats.cached))
}

/// OpenSTA's arrivals on every library of the corner, and the bench of the same path. Every cell
/// needs a library, built or committed, from the netlists that the bench simulates.
fn timed_paths(options: &Options, shipped: &KitLibrary) -> Result<(Vec<Arrival>, TimedPath)> {
    let libraries = crate::paths::libraries(&options.corner_libraries()?)?;
    let benches = timed_path::CELLS.iter().map(|cell| options.bench(shipped, cell.name)).collect::<Result<Vec<_>>>()?;
    let flop = &benches[0];

    // CLOCK SLEW FROM THE KIT'S GRID
    let arc = flop.cell.arcs.first().with_context(|| format!("{} lists no clock arc", timed_path::FLOP))?;
    let grid = shipped.table(timed_path::FLOP, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise", Axes::SlewLoad)?.table;
    let clock_slew = *grid.index_1.get(timed_path::CLOCK_SLEW_INDEX).with_context(|| format!("{}: the clock slew axis has {} entries", timed_path::FLOP, grid.index_1.len()))?;

    let folder = options.build().join("verify").join(&options.corner.name);
    let sta = crate::paths::run(&options.root, &libraries, clock_slew, timed_path::PERIOD, &folder)?;
    let template = Arc::new(Template::load(&options.root, "timed_path")?);
    let setup = timed_path::setup(&benches.iter().collect::<Vec<_>>())?;
    Ok((sta, TimedPath::new(flop, template, setup, clock_slew)))
}

/// Points the fit never saw: the geometric middle of each pair of neighbours in the winning window.
pub fn unseen_distances(sweep: &MetaSweep, row: &crate::fit::Metastability) -> Result<Vec<f64>> {
    let mut window: Vec<f64> = sweep.points.iter().map(|point| point.distance).filter(|distance| *distance >= row.window_low && *distance <= row.window_high).collect();
    window.sort_by(f64::total_cmp);
    if window.len() < 2 {
        bail!("{} {}: the winning window holds {} points of the sweep", row.cell, row.edge, window.len());
    }
    Ok(window.windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect())
}

/// Clock-to-Q of the fitted line at a distance from the metastable point: with ln(T0/2) = a / tau,
/// the line a - tau ln(d) is tau ln(T0 / 2d).
pub fn model_delay(row: &crate::fit::Metastability, distance: f64) -> f64 {
    row.tau * (row.t0 / (2.0 * distance)).ln()
}

/// The model's delay against each fresh point: worst error 5% or 2 ps, whichever is larger.
pub fn unseen_rows(item: &str, row: &crate::fit::Metastability, fresh: &MetaSweep) -> Vec<Row> {
    fresh
        .points
        .iter()
        .map(|point| {
            let model = model_delay(row, point.distance);
            absolute_row("unseen_points", &format!("{item} at {:.5} ps from t_m", point.distance * 1e12), Quantity::Time, model, point.delay, bound(point.delay))
        })
        .collect()
}

/// The written table interpolated at each midpoint against the widest state searched there: worst
/// error 5% or 2 ps, whichever is larger.
pub fn pulse_rows(item: &str, written: &crate::table::Table, direct: &pulse_width::PulseWidths) -> Result<Vec<Row>> {
    if direct.worst_states.len() != direct.table.index_1.len() {
        bail!("{item}: {} states for {} midpoints", direct.worst_states.len(), direct.table.index_1.len());
    }
    let mut rows = Vec::new();
    for ((slew, row), state) in direct.table.index_1.iter().zip(&direct.table.values).zip(&direct.worst_states) {
        let interpolated = written.at(*slew, 0.0).with_context(|| format!("{item}: the written table at slew {slew:e}"))?;
        let place = format!("{item} at slew {:.1} ps, widest state {state}", slew * 1e12);
        rows.push(absolute_row("pulse_midpoints", &place, Quantity::Time, interpolated, row[0], bound(row[0])));
    }
    if rows.is_empty() {
        bail!("{item}: no midpoint was searched");
    }
    Ok(rows)
}

/// MTBF as tcl/mtbf.tcl recomputes it from tau, T0 and S of the model file.
pub fn mtbf_rows(root: &Path, csv: &Path) -> Result<Vec<Row>> {
    let output = std::process::Command::new("tclsh")
        .arg(root.join("tcl/mtbf.tcl"))
        .arg(csv)
        .output()
        .context("cannot run tclsh; it must be on PATH")?;
    if !output.status.success() {
        bail!("tcl/mtbf.tcl failed on {}: {}", csv.display(), String::from_utf8_lossy(&output.stderr).trim());
    }
    let text = String::from_utf8(output.stdout).context("tcl/mtbf.tcl printed no text")?;
    let mut rows = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [cell, edge, recomputed, written, _] = words[..] else { bail!("tcl/mtbf.tcl printed a line that is not five words: {line}") };
        let number = |word: &str| word.parse::<f64>().with_context(|| format!("tcl/mtbf.tcl printed {word}, not a number"));
        let (recomputed, written) = (number(recomputed)?, number(written)?);
        let error = ((written - recomputed) / recomputed).abs();
        rows.push(Row { check: "mtbf_recompute".into(), item: format!("{cell} {edge}"), value: written, reference: recomputed, quantity: Quantity::Lifetime, bound: Bound::Relative(MTBF_RELATIVE), pass: error <= MTBF_RELATIVE });
    }
    if rows.is_empty() {
        bail!("tcl/mtbf.tcl recomputed no MTBF from {}", csv.display());
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::measure::pulse_width::PulseWidths;
    use crate::table::Table;

    fn direct(slews: Vec<f64>, widths: &[f64], states: &[&str]) -> PulseWidths {
        PulseWidths {
            pin: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            level: "high".into(),
            output: "Q".into(),
            load: 1.45e-15,
            table: Table::new(slews, vec![], widths.iter().map(|width| vec![*width]).collect()).unwrap(),
            worst_states: states.iter().map(|state| state.to_string()).collect(),
            searches: vec![],
            added: vec![],
            centres: vec![],
        }
    }

    #[test]
    fn a_pulse_midpoint_passes_within_five_percent_of_the_direct_width_either_way() {
        // the written 200, 240 and 300 ps interpolate to 220 ps at 0.255 ns and 270 ps at 1 ns, the
        // last interval; 5% of the direct width bounds each
        let written = Table::new(vec![0.01e-9, 0.5e-9, 1.5e-9], vec![], vec![vec![200e-12], vec![240e-12], vec![300e-12]]).unwrap();
        let states = ["D&!IQ", "!D&IQ"];
        let rows = |first: f64, second: f64| pulse_rows("c CLK high", &written, &direct(vec![0.255e-9, 1e-9], &[first, second], &states)).unwrap();
        // 220 is 4.9% under 231.3 and 5.1% under 231.8; 270 is 5.1% over 256.9 and 4.9% over 257.4
        assert_eq!(rows(231.3e-12, 257.4e-12).iter().map(|row| row.pass).collect::<Vec<_>>(), [true, true]);
        assert_eq!(rows(231.8e-12, 256.9e-12).iter().map(|row| row.pass).collect::<Vec<_>>(), [false, false]);
        let both = rows(231.3e-12, 256.9e-12);
        assert!((both[0].value - 220e-12).abs() < 1e-21 && (both[1].value - 270e-12).abs() < 1e-21, "{both:?}");
        assert!(both[1].item.contains("at slew 1000.0 ps, widest state !D&IQ"), "{}", both[1].item);
    }

    #[test]
    fn a_pulse_midpoint_off_the_written_table_or_without_its_state_fails() {
        let written = Table::new(vec![0.01e-9, 0.5e-9], vec![], vec![vec![200e-12], vec![240e-12]]).unwrap();
        let outside = pulse_rows("c", &written, &direct(vec![1e-9], &[250e-12], &["D&!IQ"])).unwrap_err();
        assert!(format!("{outside:#}").contains("the written table at slew 1e-9"), "{outside:#}");
        let mut stateless = direct(vec![0.255e-9], &[220e-12], &["D&!IQ"]);
        stateless.worst_states.clear();
        assert!(pulse_rows("c", &written, &stateless).unwrap_err().to_string().contains("0 states for 1 midpoints"));
        let mut nan = direct(vec![0.255e-9], &[220e-12], &["D&!IQ"]);
        nan.table.values[0][0] = f64::NAN;
        let garbled = pulse_rows("c", &written, &nan).unwrap();
        assert!(!garbled[0].pass);
    }

    #[test]
    fn resistor_delays_give_the_ratio() {
        assert!((pins::from_delays(2e-10, 1e-10, 2e-15).unwrap() - 4e-15).abs() < 1e-27);
        assert!(pins::from_delays(0.0, 1e-10, 2e-15).is_err());
    }
}
