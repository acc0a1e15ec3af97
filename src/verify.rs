use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;

use crate::app::{Options, relative};
use crate::deck::Template;
use crate::liberty::Axes;
use crate::measure::constraint::{ConstraintTable, FINER_BOUND, FINER_OPTIONS, FINER_RESOLUTION, FinerSearch};
use crate::measure::pins::{self, Move};
use crate::results::Results;

/// Agreement asked of a second method: close enough that a factor of two, a swapped edge or a
/// wrong source shows. The resistor delay weighs the pin's charge near the start of its swing,
/// which differs from charge over the whole swing by some percent.
pub const CAPACITANCE_PCT: f64 = 25.0;
pub const LEAKAGE_PCT: f64 = 1.0;

#[derive(Debug, Clone)]
pub struct Row {
    pub check: String,
    pub item: String,
    pub value: f64,
    pub reference: f64,
    pub bound: f64,
    pub pass: bool,
}

/// A value against a reference, by relative error.
pub fn relative_row(check: &str, item: &str, value: f64, reference: f64, bound_pct: f64) -> Row {
    let error = ((value - reference) / reference).abs();
    Row { check: check.into(), item: item.into(), value, reference, bound: bound_pct, pass: error.is_finite() && error <= bound_pct / 100.0 }
}

pub fn run(options: &Options) -> Result<(usize, usize)> {
    let shipped = options.shipped()?;
    let template = Arc::new(Template::load(&options.root, "pin_rc")?);
    let constraint_template = Arc::new(Template::load(&options.root, "constraint")?);
    let mut rows = Vec::new();
    let mut checks = Vec::new();
    let mut finer = Vec::new();
    for cell in &options.cells {
        let netlist = options.netlist(cell)?;
        let results = Results::read_for(&options.results(cell), &netlist)?;
        let library = options.library(cell);
        check_library_header(&library, netlist.kind.name(), &netlist.hash)?;

        // LEAKAGE, SUPPLY AGAINST GROUND
        for state in &results.leakage {
            rows.push(relative_row("leakage_ground", &format!("{cell} {}", state.when), state.power, state.ground_power, LEAKAGE_PCT));
        }

        // CAPACITANCE BY A SECOND METHOD
        let bench = options.bench(&shipped, cell)?;
        let arc = bench.cell.arcs.first().context("no clock arc")?.clone();
        let moved = Move { pin: arc.data.clone(), rising: true, stored: false, side: false };
        let grid = shipped.table(cell, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise", Axes::SlewLoad)?.table;
        let load = *grid.index_2.first().context("empty load index")?;
        let resistor = pins::ResistorDelay::new(&bench, template.clone(), &arc.related_pin, &arc.data, &arc.pin, moved, load)?;

        // FINER BISECTION
        // A table in the library is checked on and between its grid points against the written values;
        // one left out is checked on its grid against the measured values.
        let written = crate::kit::liberty::KitLibrary::read(&library).with_context(|| format!("{}: cannot read our own library back", library.display()))?;
        let constraint_load = *grid.index_2.get(1).context("the clock arc's load index has fewer than two entries")?;
        for table in &results.constraints {
            let description = bench.cell.constraints.iter().find(|c| c.pin == table.pin && c.related_pin == table.related_pin && c.timing_type == table.timing_type).with_context(|| format!("{cell}: the description has no constraint {} of {}", table.timing_type, table.pin))?;
            let setup = ConstraintTable::setup(&bench, description, constraint_load, FINER_OPTIONS);
            let rising = table.table == "rise_constraint";
            let probe = ConstraintTable::new(&bench, constraint_template.clone(), setup, description, rising, table.second.index_1.clone(), table.second.index_2.clone(), constraint_load, FINER_RESOLUTION)?;
            let in_library = written.table(cell, &table.pin, &table.related_pin, &table.timing_type, &table.table, Axes::RelatedConstrained).ok();
            let search = match &in_library {
                Some(named) => FinerSearch::new(probe, &named.table, true)?,
                None => FinerSearch::new(probe, &table.second, false)?,
            };
            finer.push((format!("{cell} {} {}->{} {}{}", table.timing_type, table.related_pin, table.pin, table.table, if in_library.is_some() { "" } else { " (left out)" }), search));
        }
        checks.push((results, resistor));
    }

    let mut engine = options.engine();
    {
        let mut groups: Vec<&mut dyn crate::engine::Group> = checks.iter_mut().map(|(_, check)| check as &mut dyn crate::engine::Group).collect();
        groups.extend(finer.iter_mut().map(|(_, search)| search as &mut dyn crate::engine::Group));
        engine.run(&mut groups)?;
    }
    for (item, search) in &finer {
        for point in &search.points {
            let found = point.found.as_ref().with_context(|| format!("{item}: the finer search at {} did not end", point.place))?;
            rows.push(Row {
                check: "finer_bisection".into(),
                item: format!("{item} {} at clock slew {:.4e} data slew {:.4e}", point.place, point.clock_slew, point.data_slew),
                value: found.second,
                reference: point.written,
                bound: FINER_BOUND,
                pass: point.pass(),
            });
        }
    }
    for (results, check) in &checks {
        let by_charge = results
            .capacitance
            .iter()
            .find(|pin| pin.pin == check.moved.pin)
            .and_then(|pin| pin.states.iter().find(|state| state.rising && state.when == check.when))
            .with_context(|| format!("{}: no charge result of {} rising in state {}", results.cell, check.moved.pin, check.when))?;
        rows.push(relative_row("capacitance_second_method", &format!("{} {} rise {}", results.cell, check.moved.pin, check.when), check.finish()?, by_charge.farads, CAPACITANCE_PCT));
    }

    let folder = options.build().join("verify").join(&options.corner.name);
    std::fs::create_dir_all(&folder)?;
    let mut csv = String::from("check,item,value,reference,bound,status\n");
    for row in &rows {
        writeln!(csv, "{},{},{:.9e},{:.9e},{},{}", row.check, row.item, row.value, row.reference, row.bound, if row.pass { "pass" } else { "fail" })?;
    }
    let path = folder.join("verify.csv");
    std::fs::write(&path, csv)?;
    let failed: Vec<&Row> = rows.iter().filter(|row| !row.pass).collect();
    for row in &rows {
        println!("  {} {}: {:.4e} against {:.4e} (bound {}) {}", row.check, row.item, row.value, row.reference, row.bound, if row.pass { "pass" } else { "FAIL" });
    }
    println!("verify: {} checks, {} failed; wrote {}", rows.len(), failed.len(), relative(&options.root, &path));
    if !failed.is_empty() {
        bail!("{} checks failed: {}", failed.len(), failed.iter().map(|row| format!("{} {}", row.check, row.item)).collect::<Vec<_>>().join("; "));
    }
    Ok((engine.stats.transients, engine.stats.cached))
}

/// The written library must name the netlist that the results came from.
pub fn check_library_header(path: &Path, kind: &str, hash: &str) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: no library; run imsettle model first", path.display()))?;
    let head: String = text.lines().take(12).collect::<Vec<_>>().join("\n");
    if !head.contains(hash) || !head.contains(kind) {
        bail!("{}: the header names another netlist than the {kind} one with hash {}; rerun imsettle model", path.display(), &hash[..12.min(hash.len())]);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn second_method_just_inside_and_past_its_bound_both_ways() {
        assert!(relative_row("c", "i", 1.249, 1.0, 25.0).pass);
        assert!(!relative_row("c", "i", 1.251, 1.0, 25.0).pass);
        assert!(relative_row("c", "i", 0.751, 1.0, 25.0).pass);
        assert!(!relative_row("c", "i", 0.749, 1.0, 25.0).pass);
        assert!(!relative_row("c", "i", 2.0, 1.0, 25.0).pass);
        assert!(!relative_row("c", "i", f64::NAN, 1.0, 25.0).pass);
    }

    #[test]
    fn a_header_of_another_netlist_is_refused() {
        let folder = std::env::temp_dir().join(format!("imsettle-verify-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("x.lib");
        std::fs::write(&path, "/* netlist extracted sha256 abcdef0123456789 */\nlibrary (x) {\n}\n").unwrap();
        assert!(check_library_header(&path, "extracted", "abcdef0123456789").is_ok());
        assert!(check_library_header(&path, "plain", "abcdef0123456789").is_err());
        assert!(check_library_header(&path, "extracted", "abcdef0123456780").is_err());
        assert!(check_library_header(&folder.join("missing.lib"), "extracted", "abc").is_err());
    }

    #[test]
    fn resistor_delays_give_the_ratio() {
        assert!((pins::from_delays(2e-10, 1e-10, 2e-15).unwrap() - 4e-15).abs() < 1e-27);
        assert!(pins::from_delays(0.0, 1e-10, 2e-15).is_err());
    }
}
