use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::Path;

use crate::app::{Options, relative};
use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::results::Results;

/// One compared entry of a delay or transition table, at a grid point the kit ships.
#[derive(Clone, Debug)]
pub struct Entry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub shipped: f64,
    pub measured: f64,
}

impl Entry {
    pub fn error(&self) -> f64 {
        (self.measured - self.shipped) / self.shipped
    }
}

/// Every clock-to-Q entry of our tables at the kit's grid points.
pub fn clock_to_q_entries(shipped: &KitLibrary, results: &Results) -> Result<Vec<Entry>> {
    let mut entries = Vec::new();
    for arc in &results.clock_to_q {
        for (name, ours) in &arc.tables {
            let theirs = shipped.table(&results.cell, &arc.pin, &arc.related_pin, &arc.timing_type, name, Axes::SlewLoad)?.table;
            for (i, slew) in theirs.index_1.iter().enumerate() {
                for (j, load) in theirs.index_2.iter().enumerate() {
                    let measured = ours.at(*slew, *load).with_context(|| format!("{} {name}: the kit's point lies outside our grid", results.cell))?;
                    entries.push(Entry {
                        cell: results.cell.clone(),
                        arc: format!("{} {}->{} {}", arc.timing_type, arc.related_pin, arc.pin, arc.timing_sense),
                        table: name.clone(),
                        slew: *slew,
                        load: *load,
                        shipped: theirs.values[i][j],
                        measured,
                    });
                }
            }
        }
    }
    if entries.is_empty() {
        bail!("{}: no clock-to-Q entry to compare with the kit", results.cell);
    }
    Ok(entries)
}

/// Median of the absolute relative errors; an empty list has none.
pub fn median_abs(errors: &[f64]) -> Result<f64> {
    median(&errors.iter().map(|error| error.abs()).collect::<Vec<_>>())
}

/// Signed median, to show a bias.
pub fn median(errors: &[f64]) -> Result<f64> {
    let mut sorted = errors.to_vec();
    if sorted.is_empty() || sorted.iter().any(|e| !e.is_finite()) {
        bail!("no median of {} errors", sorted.len());
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

fn histogram(errors: &[f64], title: &str) -> String {
    const BINS: usize = 20;
    const LOW: f64 = -20.0;
    const WIDTH: f64 = 2.0;
    let mut counts = [0usize; BINS + 2];
    for error in errors {
        let percent = 100.0 * error;
        let bin = if percent < LOW { 0 } else { (((percent - LOW) / WIDTH) as usize + 1).min(BINS + 1) };
        counts[bin] += 1;
    }
    let most = *counts.iter().max().unwrap_or(&1).max(&1) as f64;
    let (left, bottom, bar, height) = (40.0, 220.0, 20.0, 180.0);
    let mut svg = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{}\" height=\"260\" font-family=\"sans-serif\" font-size=\"10\">\n<text x=\"{left}\" y=\"14\">{title}</text>\n",
        left + bar * (BINS + 2) as f64 + 20.0
    );
    for (bin, count) in counts.iter().enumerate() {
        let h = height * *count as f64 / most;
        let x = left + bar * bin as f64;
        let _ = writeln!(svg, "<rect x=\"{x}\" y=\"{}\" width=\"{}\" height=\"{h}\" fill=\"#4a7ab5\"/>", bottom - h, bar - 2.0);
        if *count > 0 {
            let _ = writeln!(svg, "<text x=\"{}\" y=\"{}\">{count}</text>", x + 2.0, bottom - h - 2.0);
        }
    }
    for tick in (0..=BINS).step_by(5) {
        let x = left + bar * (tick + 1) as f64;
        let _ = writeln!(svg, "<text x=\"{}\" y=\"{}\">{:+.0}%</text>", x - 8.0, bottom + 14.0, LOW + WIDTH * tick as f64);
    }
    let _ = writeln!(svg, "<text x=\"{left}\" y=\"{}\">error against the shipped table; the outer bars gather all beyond +-20%</text>\n</svg>", bottom + 32.0);
    svg
}

pub fn write(options: &Options, shipped: &KitLibrary, all: &[Results], folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    let mut csv = String::from("cell,arc,table,slew_ns,load_pf,shipped,measured,error_pct\n");
    let mut summary = format!(
        "# Findings at {}\n\nMade by `{}` from the {} netlists.\n\n## Clock-to-Q against the shipped tables\n\n| cell | table | entries | median error | median of absolute errors |\n|---|---|---|---|---|\n",
        options.corner.name,
        options.command("report"),
        options.netlist.name()
    );
    let mut every = Vec::new();
    for results in all {
        let entries = clock_to_q_entries(shipped, results)?;
        for entry in &entries {
            writeln!(csv, "{},{},{},{:.6},{:.7},{:.6e},{:.6e},{:.3}", entry.cell, entry.arc, entry.table, entry.slew * 1e9, entry.load * 1e12, entry.shipped, entry.measured, 100.0 * entry.error())?;
        }
        for table in crate::measure::clock_to_q::TABLES {
            let errors: Vec<f64> = entries.iter().filter(|e| e.table == table).map(Entry::error).collect();
            if errors.is_empty() {
                continue;
            }
            writeln!(summary, "| {} | {table} | {} | {:+.1}% | {:.1}% |", results.cell, errors.len(), 100.0 * median(&errors)?, 100.0 * median_abs(&errors)?)?;
        }
        every.extend(entries.iter().map(Entry::error));
    }
    let overall = median_abs(&every)?;
    writeln!(summary, "\nThe median of the absolute errors over all {} entries is {:.2}%.", every.len(), 100.0 * overall)?;
    println!("clock-to-Q median error against the shipped tables: {:.2}% over {} entries ({} netlists)", 100.0 * overall, every.len(), options.netlist.name());

    summary.push_str("\n## Pin capacitance\n\nOur value is the largest over the states in which the pin moves.\n\n| cell | pin | edge | shipped fF | measured fF | error |\n|---|---|---|---|---|---|\n");
    for results in all {
        for pin in &results.capacitance {
            for (edge, attribute, measured) in [("rise", "rise_capacitance", pin.rise), ("fall", "fall_capacitance", pin.fall)] {
                let theirs = shipped.capacitance(&results.cell, &pin.pin, attribute)?;
                writeln!(summary, "| {} | {} | {edge} | {:.4} | {:.4} | {:+.1}% |", results.cell, pin.pin, theirs * 1e15, measured * 1e15, 100.0 * (measured / theirs - 1.0))?;
            }
        }
    }
    summary.push_str("\n## Leakage\n\n| cell | state | shipped nW | measured nW | error |\n|---|---|---|---|---|\n");
    for results in all {
        let theirs = shipped.leakage(&results.cell)?;
        for state in &results.leakage {
            let normal = |when: &str| {
                let mut parts: Vec<&str> = when.split('&').map(str::trim).collect();
                parts.sort();
                parts.join("&")
            };
            match theirs.iter().find(|(when, _)| normal(when) == normal(&state.when)) {
                Some((_, watts)) => writeln!(summary, "| {} | {} | {:.4} | {:.4} | {:+.1}% |", results.cell, state.when, watts * 1e9, state.power * 1e9, 100.0 * (state.power / watts - 1.0))?,
                None => writeln!(summary, "| {} | {} | not shipped | {:.4} | |", results.cell, state.when, state.power * 1e9)?,
            }
        }
    }
    summary.push_str("\nSetup, hold and metastability are not measured yet, so this report has no constraint findings.\n");

    std::fs::write(folder.join("findings.csv"), csv)?;
    std::fs::write(folder.join("summary.md"), summary)?;
    std::fs::write(folder.join("clock_to_q_errors.svg"), histogram(&every, &format!("clock-to-Q, {} entries", every.len())))?;
    println!("wrote {}", relative(&options.root, folder));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn medians_of_odd_and_even_lists() {
        assert_eq!(median_abs(&[0.3, -0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median_abs(&[-0.4, 0.1, 0.2, -0.3]).unwrap(), 0.25);
        assert_eq!(median(&[-0.4, 0.1, 0.2]).unwrap(), 0.1);
        assert!(median_abs(&[]).is_err());
        assert!(median(&[f64::NAN]).is_err());
    }

    #[test]
    fn error_is_relative_to_the_shipped_value() {
        let entry = Entry { cell: "c".into(), arc: "a".into(), table: "cell_rise".into(), slew: 0.0, load: 0.0, shipped: 2e-10, measured: 2.2e-10 };
        assert!((entry.error() - 0.1).abs() < 1e-12);
    }
}
