use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::Path;

use crate::device_models::Set;
use crate::findings::{self, Finding, Verdict};
use crate::fit;
use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::options::{Options, relative};
use crate::results::{Benches, MetaResults, Results};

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

/// The value of the largest size, either sign.
fn largest_by_size(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        bail!("no largest of {} values", values.len());
    }
    Ok(values.iter().copied().fold(0.0f64, |most, value| if value.abs() > most.abs() { value } else { most }))
}

/// The bars of a histogram: BINS bins of `width` from `low`, and an outer bar on each side that
/// gathers all beyond them.
const BINS: usize = 20;

/// What a histogram counts, and where its bars lie.
struct Axis {
    low: f64,
    width: f64,
    unit: &'static str,
    caption: &'static str,
}

/// Clock-to-Q errors in percent of the shipped value.
const PERCENT: Axis = Axis { low: -20.0, width: 2.0, unit: "%", caption: "error against the shipped table; the outer bars gather all beyond +-20%" };
/// Setup and hold differences in ps, the shipped value less ours.
const PICOSECONDS: Axis = Axis { low: -100.0, width: 10.0, unit: " ps", caption: "shipped value less ours; the outer bars gather all beyond +-100 ps" };

/// Counts of each bar: a value on a bin's lower edge falls in that bin.
fn bins(values: &[f64], axis: &Axis) -> Result<[usize; BINS + 2]> {
    let mut counts = [0usize; BINS + 2];
    for value in values {
        if !value.is_finite() {
            bail!("a histogram of {} values holds {value}", values.len());
        }
        let bin = if *value < axis.low { 0 } else { (((value - axis.low) / axis.width).floor() as usize + 1).min(BINS + 1) };
        counts[bin] += 1;
    }
    Ok(counts)
}

/// An SVG histogram of values already in the axis's unit.
fn histogram(values: &[f64], title: &str, axis: &Axis) -> Result<String> {
    let counts = bins(values, axis)?;
    let most = *counts.iter().max().unwrap_or(&1).max(&1) as f64;
    let (left, bottom, bar, height) = (40.0, 220.0, 20.0, 180.0);
    let mut svg = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{}\" height=\"260\" font-family=\"sans-serif\" font-size=\"10\">\n<text x=\"{left}\" y=\"14\">{title}</text>\n",
        left + bar * (BINS + 2) as f64 + 20.0
    );
    for (bin, count) in counts.iter().enumerate() {
        let h = height * *count as f64 / most;
        let x = left + bar * bin as f64;
        writeln!(svg, "<rect x=\"{x}\" y=\"{}\" width=\"{}\" height=\"{h}\" fill=\"#4a7ab5\"/>", bottom - h, bar - 2.0)?;
        if *count > 0 {
            writeln!(svg, "<text x=\"{}\" y=\"{}\">{count}</text>", x + 2.0, bottom - h - 2.0)?;
        }
    }
    for tick in (0..=BINS).step_by(5) {
        let x = left + bar * (tick + 1) as f64;
        writeln!(svg, "<text x=\"{}\" y=\"{}\">{:+.0}{}</text>", x - 8.0, bottom + 14.0, axis.low + axis.width * tick as f64, axis.unit)?;
    }
    writeln!(svg, "<text x=\"{left}\" y=\"{}\">{}</text>\n</svg>", bottom + 32.0, axis.caption)?;
    Ok(svg)
}

/// The report of one corner. Each section appends its part of summary.md and writes its own files;
/// summary.md itself is written once every section has succeeded.
pub fn write(options: &Options, shipped: &KitLibrary, all: &[Results], folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    let mut summary = title(options);
    clock_to_q(options, shipped, all, folder, &mut summary)?;
    pin_capacitance(shipped, all, &mut summary)?;
    leakage(shipped, all, &mut summary)?;
    pulse_widths(shipped, all, folder, &mut summary)?;
    setup_and_hold(shipped, all, folder, &mut summary)?;
    bench_history(all, folder, &mut summary)?;
    metastability(options, all, folder, &mut summary)?;
    std::fs::write(folder.join("summary.md"), summary)?;
    println!("wrote {}", relative(&options.root, folder));
    Ok(())
}

// SECTIONS

/// The title, and the command, netlists and device models the findings came from.
fn title(options: &Options) -> String {
    format!(
        "# Findings at {}\n\nMade by `{}` from the {} netlists with the {} device models ({}).\n\n",
        options.corner.name,
        options.command("report"),
        options.netlist.name(),
        options.models.name(),
        match options.models {
            Set::Combined => "continuous, as the sign-off simulates",
            Set::Discrete => "binned, for comparison only",
        }
    )
}

/// Medians a cell and table, every entry in findings.csv and the histogram of all errors.
fn clock_to_q(options: &Options, shipped: &KitLibrary, all: &[Results], folder: &Path, summary: &mut String) -> Result<()> {
    summary.push_str("## Clock-to-Q against the shipped tables\n\n| cell | arc | table | entries | median error | median of absolute errors |\n|---|---|---|---|---|---|\n");
    let mut csv = String::from("cell,arc,table,slew_ns,load_pf,shipped,measured,error_pct\n");
    let mut every = Vec::new();
    for results in all {
        let entries = clock_to_q_entries(shipped, results)?;
        for entry in &entries {
            writeln!(csv, "{},{},{},{:.6},{:.7},{:.6e},{:.6e},{:.3}", entry.cell, entry.arc, entry.table, entry.slew * 1e9, entry.load * 1e12, entry.shipped, entry.measured, 100.0 * entry.error())?;
        }
        let mut arcs: Vec<&str> = entries.iter().map(|entry| entry.arc.as_str()).collect();
        arcs.dedup();
        for arc in arcs {
            for table in crate::measure::clock_to_q::TABLES {
                let errors: Vec<f64> = entries.iter().filter(|e| e.arc == arc && e.table == table).map(Entry::error).collect();
                if errors.is_empty() {
                    continue;
                }
                writeln!(summary, "| {} | {arc} | {table} | {} | {:+.1}% | {:.1}% |", results.cell, errors.len(), 100.0 * median(&errors)?, 100.0 * median_abs(&errors)?)?;
            }
        }
        every.extend(entries.iter().map(Entry::error));
    }
    let overall = median_abs(&every)?;
    writeln!(summary, "\nThe median of the absolute errors over all {} entries is {:.2}%.", every.len(), 100.0 * overall)?;
    clock_levels(all, summary)?;
    for results in all.iter().filter(|results| results.benches == Benches::ClockToQ) {
        writeln!(summary, "\nOnly the clock-to-Q tables of {} were measured (`--benches clock-to-q`), so the sections below hold nothing of it.", results.cell)?;
    }
    println!(
        "clock-to-Q median error against the shipped tables: {:.2}% over {} entries ({} netlists, {} models)",
        100.0 * overall,
        every.len(),
        options.netlist.name(),
        options.models.name()
    );
    std::fs::write(folder.join("findings.csv"), csv)?;
    let percent: Vec<f64> = every.iter().map(|error| 100.0 * error).collect();
    std::fs::write(folder.join("clock_to_q_errors.svg"), histogram(&percent, &format!("clock-to-Q, {} entries", every.len()), &PERCENT)?)?;
    Ok(())
}

/// The Liberty states no clock level for a clear or preset, so every point ran with the clock low
/// and high and the slower value of each table is written; one row a table says which level that was.
fn clock_levels(all: &[Results], summary: &mut String) -> Result<()> {
    let mut rows = String::new();
    for results in all {
        for arc in &results.clock_to_q {
            for levels in &arc.clock_levels {
                let (high, points) = levels.count();
                if points == 0 {
                    bail!("{} {}->{} {}: no clock level recorded", results.cell, arc.related_pin, arc.pin, levels.table);
                }
                writeln!(rows, "| {} | {} {}->{} | {} | {} |", results.cell, arc.timing_type, arc.related_pin, arc.pin, levels.table, slower_level(&levels.clock, high, points))?;
            }
        }
    }
    if !rows.is_empty() {
        summary.push_str("\nThe Liberty states no clock level for a clear or preset, so each of their points ran with the clock low and with it high, and the slower value of each table is written, so a delay and a transition of one point can come from different levels.\n\n| cell | arc | table | slower clock level |\n|---|---|---|---|\n");
        summary.push_str(&rows);
    }
    Ok(())
}

/// "CLK high at 41 of 49 points", or the level that set them all.
fn slower_level(clock: &str, high: usize, points: usize) -> String {
    match high {
        0 => format!("{clock} low at all {points} points"),
        _ if high == points => format!("{clock} high at all {points} points"),
        _ => format!("{clock} high at {high} of {points} points, low at {}", points - high),
    }
}

fn pin_capacitance(shipped: &KitLibrary, all: &[Results], summary: &mut String) -> Result<()> {
    summary.push_str("\n## Pin capacitance\n\nOur value is the largest over the states in which the pin moves.\n\n| cell | pin | edge | shipped fF | measured fF | error |\n|---|---|---|---|---|---|\n");
    for results in all {
        for pin in &results.capacitance {
            for (edge, attribute, measured) in [("rise", "rise_capacitance", pin.rise), ("fall", "fall_capacitance", pin.fall)] {
                let theirs = shipped.capacitance(&results.cell, &pin.pin, attribute)?;
                writeln!(summary, "| {} | {} | {edge} | {:.4} | {:.4} | {:+.1}% |", results.cell, pin.pin, theirs * 1e15, measured * 1e15, 100.0 * (measured / theirs - 1.0))?;
            }
        }
    }
    Ok(())
}

fn leakage(shipped: &KitLibrary, all: &[Results], summary: &mut String) -> Result<()> {
    summary.push_str("\n## Leakage\n\n| cell | state | shipped nW | measured nW | error |\n|---|---|---|---|---|\n");
    for results in all {
        let theirs = shipped.leakage(&results.cell)?;
        for state in &results.leakage {
            match theirs.iter().find(|(when, _)| same_state(when, &state.when)) {
                Some((_, watts)) => writeln!(summary, "| {} | {} | {:.4} | {:.4} | {:+.1}% |", results.cell, state.when, watts * 1e9, state.power * 1e9, 100.0 * (state.power / watts - 1.0))?,
                None => writeln!(summary, "| {} | {} | not shipped | {:.4} | |", results.cell, state.when, state.power * 1e9)?,
            }
        }
    }
    Ok(())
}

/// Two `when` conditions of a leakage state are the same whatever the order and spacing of their terms.
fn same_state(first: &str, second: &str) -> bool {
    fn terms(when: &str) -> Vec<&str> {
        let mut parts: Vec<&str> = when.split('&').map(str::trim).collect();
        parts.sort();
        parts
    }
    terms(first) == terms(second)
}

/// Written only where some cell has a pulse width: each value at the kit's slews with the state that
/// set it, the verdicts a pulse, pulse_findings.csv and a histogram of the differences.
fn pulse_widths(shipped: &KitLibrary, all: &[Results], folder: &Path, summary: &mut String) -> Result<()> {
    if all.iter().all(|results| results.pulses.is_empty()) {
        return Ok(());
    }
    let mut found = Vec::new();
    for results in all {
        found.extend(findings::pulse_findings(shipped, results, findings::PULSE_FIGURE)?);
    }
    summary.push_str("\n## Pulse width\n\nOur value is the shortest pulse, between its input threshold crossings, after which the output takes the value that the pulse must give it. A clock or enable pulse stores the data, and a pulse on an asynchronous pin forces its value. A low pulse of a flop clock ends with the rising edge that stores. Each pulse is searched in every state of the other inputs and the stored value in which a pulse too short leaves another value than a long one, and the largest width is written. The last column names the state that set it.\n\n| cell | pin | level | slew ns | shipped ps | measured ps | state |\n|---|---|---|---|---|---|---|\n");
    for finding in &found {
        let (pin, level) = finding.pulse.split_once(' ').context("a pulse without its level")?;
        writeln!(summary, "| {} | {pin} | {level} | {:.3} | {:.2} | {:.2} | {} |", finding.cell, finding.slew * 1e9, finding.shipped * 1e12, finding.ours * 1e12, finding.state)?;
    }
    writeln!(
        summary,
        "\nA shipped width is trusted when it lies within the figure of ours, either way.\n\n| class | figure ps | set by |\n|---|---|---|\n| min_pulse_width | {:.1} | the pass-fail bracket at which every search of a width ends |\n\n| cell | pulse | points | trusted | optimistic | pessimistic | largest difference ps |\n|---|---|---|---|---|---|---|",
        findings::PULSE_FIGURE * 1e12
    )?;
    let mut csv = String::from("cell,pulse,slew_ns,shipped_ps,ours_ps,difference_ps,state,verdict\n");
    let mut misses = Vec::new();
    let mut pulses: Vec<(&str, &str)> = found.iter().map(|finding| (finding.cell.as_str(), finding.pulse.as_str())).collect();
    pulses.dedup();
    for (cell, pulse) in pulses {
        let mine: Vec<&findings::PulseFinding> = found.iter().filter(|finding| finding.cell == cell && finding.pulse == pulse).collect();
        let count = |verdict: Verdict| mine.iter().filter(|finding| finding.verdict == verdict).count();
        let largest = largest_by_size(&mine.iter().map(|finding| finding.shipped - finding.ours).collect::<Vec<_>>())?;
        writeln!(summary, "| {cell} | {pulse} | {} | {} | {} | {} | {:+.1} |", mine.len(), count(Verdict::Trusted), count(Verdict::Optimistic), count(Verdict::Pessimistic), largest * 1e12)?;
    }
    for finding in &found {
        writeln!(csv, "{},{},{:.4},{:.2},{:.2},{:+.2},{},{}", finding.cell, finding.pulse, finding.slew * 1e9, finding.shipped * 1e12, finding.ours * 1e12, (finding.shipped - finding.ours) * 1e12, finding.state, finding.verdict.name())?;
        if finding.verdict != Verdict::Trusted {
            misses.push(format!("- {} {} at slew {:.3} ns: shipped {:.1} ps, ours {:.1} ps in {} ({})", finding.cell, finding.pulse, finding.slew * 1e9, finding.shipped * 1e12, finding.ours * 1e12, finding.state, finding.verdict.name()));
        }
    }
    let differences: Vec<f64> = found.iter().map(|finding| (finding.shipped - finding.ours) * 1e12).collect();
    let file = "pulse_width_differences.svg";
    std::fs::write(folder.join(file), histogram(&differences, &format!("min_pulse_width, {} points: shipped less ours", differences.len()), &PICOSECONDS)?)?;
    writeln!(summary, "\nThe {} pulse width differences, shipped less ours, are drawn in `{file}`; their median is {:+.1} ps and the median of their sizes {:.1} ps. Every point is in `pulse_findings.csv`.", differences.len(), median(&differences)?, median_abs(&differences)?)?;
    writeln!(summary, "\n### Pulse width misses\n\n{} shipped widths lie outside the figure of ours.\n", misses.len())?;
    for line in &misses {
        writeln!(summary, "{line}")?;
    }
    pulse_axes(all, summary)?;
    std::fs::write(folder.join("pulse_findings.csv"), csv)?;
    Ok(())
}

/// The written slews of each pulse table: the kit's and the midpoints added where the centre of an
/// interval missed, the widths there, and how many centres of the final axis hold.
fn pulse_axes(all: &[Results], summary: &mut String) -> Result<()> {
    let passes = crate::measure::pulse_width::PASSES;
    write!(summary, "\n### Pulse width between the kit's slews\n\nThe centre of every interval of a pulse table's slews is decided in every state against the bracket in which the interpolated width lies within 5% or 2 ps of a direct run. An interval whose centre misses gains its midpoint, in at most {passes} passes, and the centres of the new intervals are decided in turn.\n\n| cell | pulse | written slews ns | added slews: width ps, state | final centres within | centres that missed |\n|---|---|---|---|---|---|\n")?;
    for results in all {
        for pulse in &results.pulses {
            if pulse.worst_states.len() != pulse.table.index_1.len() {
                bail!("{} {} {}: {} states for {} slews", results.cell, pulse.pin, pulse.level, pulse.worst_states.len(), pulse.table.index_1.len());
            }
            let slews: Vec<String> = pulse.table.index_1.iter().map(|slew| format!("{}", crate::kit::shift(*slew, 9))).collect();
            let mut added = Vec::new();
            for slew in &pulse.added {
                let index = pulse.table.index_1.iter().position(|ours| ours == slew).with_context(|| format!("{} {} {}: the added slew {slew:e} is not on the axis", results.cell, pulse.pin, pulse.level))?;
                added.push(format!("{} ns: {:.1}, {}", crate::kit::shift(*slew, 9), pulse.table.values[index][0] * 1e12, pulse.worst_states[index]));
            }
            let last: Vec<_> = pulse.centres.iter().filter(|centre| centre.last).collect();
            let missed: Vec<String> = pulse.centres.iter().filter(|centre| centre.miss()).map(|centre| format!("{} ns {}", crate::kit::shift(centre.slew, 9), if centre.last { "(final)" } else { "(split)" })).collect();
            writeln!(
                summary,
                "| {} | {} {} | {} | {} | {} of {} | {} |",
                results.cell,
                pulse.pin,
                pulse.level,
                slews.join(", "),
                if added.is_empty() { "none".to_string() } else { added.join("; ") },
                last.iter().filter(|centre| !centre.miss()).count(),
                last.len(),
                if missed.is_empty() { "none".to_string() } else { missed.join(", ") }
            )?;
        }
    }
    Ok(())
}

/// Verdicts an arc, the misses, constraint_findings.csv, a histogram of differences a class and
/// the offset sweep of each edge.
fn setup_and_hold(shipped: &KitLibrary, all: &[Results], folder: &Path, summary: &mut String) -> Result<()> {
    let mut classes: Vec<&'static str> = Vec::new();
    for results in all {
        for table in &results.constraints {
            let class = findings::class(&table.timing_type);
            if !classes.contains(&class) {
                classes.push(class);
            }
        }
    }
    let figure = |_: &str| findings::CLASS_FIGURE;
    let mut csv = String::from("cell,arc,clock_slew_ns,data_slew_ns,shipped_ps,ours_ps,difference_ps,criterion,pass_fail_ps,q_load_pf,verdict\n");
    let mut misses = Vec::new();
    let mut differences: Vec<(&'static str, Vec<f64>)> = classes.iter().map(|class| (*class, Vec::new())).collect();
    summary.push_str("\n## Setup, hold, recovery and removal against the shipped tables\n\nOur value is the pushout criterion (the delay at most 10% over its settled value) where the capture is an output edge, and the disturbance criterion where the output holds. Recovery and removal time the release of a reset or set pin against the clock edge, positive when the release must come before the clock edge (recovery) or after it (removal). A shipped value is trusted when it lies within the figure of its class of ours, either way.\n\n| class | figure ps | set by |\n|---|---|---|\n");
    for class in &classes {
        writeln!(summary, "| {class} | {:.1} | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |", findings::CLASS_FIGURE * 1e12)?;
    }
    summary.push_str("\n| cell | arc | points | trusted | optimistic | pessimistic | largest difference ps |\n|---|---|---|---|---|---|---|\n");
    for results in all {
        let found = findings::constraint_findings(shipped, results, &figure)?;
        verdict_rows(&results.cell, &found, summary)?;
        for finding in &found {
            let (_, list) = differences.iter_mut().find(|(class, _)| *class == finding.class).context("a finding of no measured class")?;
            list.push((finding.shipped - finding.second) * 1e12);
            writeln!(
                csv,
                "{},{},{:.4},{:.4},{:.2},{:.2},{:+.2},{},{:.2},{:.5},{}",
                finding.cell,
                finding.arc,
                finding.clock_slew * 1e9,
                finding.data_slew * 1e9,
                finding.shipped * 1e12,
                finding.second * 1e12,
                (finding.shipped - finding.second) * 1e12,
                finding.criterion,
                finding.pass_fail * 1e12,
                finding.load * 1e12,
                finding.verdict.name()
            )?;
            if finding.verdict != Verdict::Trusted {
                misses.push(format!("- {} {} at clock slew {:.3} ns, data slew {:.3} ns: shipped {:.1} ps, ours {:.1} ps ({})", finding.cell, finding.arc, finding.clock_slew * 1e9, finding.data_slew * 1e9, finding.shipped * 1e12, finding.second * 1e12, finding.verdict.name()));
            }
        }
        offset_sweeps(results, folder)?;
    }
    if classes.is_empty() {
        summary.push_str("\nNo constraint was measured for these cells.\n");
    } else {
        for (class, list) in &differences {
            let file = format!("constraint_{class}_differences.svg");
            std::fs::write(folder.join(&file), histogram(list, &format!("{class}, {} points: shipped less ours", list.len()), &PICOSECONDS)?)?;
            writeln!(summary, "\nThe {} {class} differences, shipped less ours, are drawn in `{file}`; their median is {:+.1} ps and the median of their sizes {:.1} ps.", list.len(), median(list)?, median_abs(list)?)?;
        }
        writeln!(summary, "\n### Misses\n\n{} shipped values lie outside the figure of ours.\n", misses.len())?;
        for line in &misses {
            writeln!(summary, "{line}")?;
        }
    }
    std::fs::write(folder.join("constraint_findings.csv"), csv)?;
    Ok(())
}

/// Each constraint table at its first slews under the other histories of its bench, beside the
/// written value, and history.csv.
fn bench_history(all: &[Results], folder: &Path, summary: &mut String) -> Result<()> {
    let tables: Vec<(&str, &crate::results::ConstraintTables)> = all.iter().flat_map(|results| results.constraints.iter().map(move |table| (results.cell.as_str(), table))).collect();
    if tables.is_empty() {
        return Ok(());
    }
    summary.push_str("\n## Bench history at the first slews\n\nEvery written constraint comes from a bench whose prior level arrives by a transition and whose state-setting edges end 2 ns before the tested edges. Each table's value at its first slews under other histories follows, in ps, with its change from the written value in parentheses. A flop's clock low for a short time before the capture is legal, and no NLDM axis holds it, so hold can be longer in a design than the library says.\n\n| cell | table | criterion | written | edges 1 ns before | edges 4 ns before | prior level from the operating point | clock low for its low pulse width | clock low for 500 ps |\n|---|---|---|---|---|---|---|---|---|\n");
    let mut csv = String::from("cell,pin,related_pin,timing_type,table,criterion,condition,settle_ns,clock_low_ps,operating_point,pass_fail_ps,value_ps,written_ps,change_ps,note\n");
    let mut notes = Vec::new();
    let mut parts = Vec::new();
    for (cell, table) in tables {
        let written = *table.second.values.first().and_then(|row| row.first()).context("an empty constraint table")?;
        let name = format!("{} {}->{} {}", table.timing_type, table.related_pin, table.pin, table.table);
        let cell_text = |value: Option<&crate::measure::history::HistoryValue>| -> String {
            match value {
                None => "not run".to_string(),
                Some(value) => match (value.second, &value.refused, &value.failed) {
                    (Some(second), _, _) => format!("{:.2} ({:+.2}){}", second * 1e12, (second - written) * 1e12, if value.left_out.is_some() { " *" } else { "" }),
                    (None, Some(_), _) => "not applicable".to_string(),
                    (None, None, Some(_)) => "no value".to_string(),
                    (None, None, None) => "not run".to_string(),
                },
            }
        };
        let find = |test: &dyn Fn(&crate::measure::history::HistoryValue) -> bool| table.history.iter().find(|value| test(value));
        let plain = |settle: f64| find(&|value| value.clock_low.is_none() && !value.operating_point && value.settle == settle);
        let lows: Vec<&crate::measure::history::HistoryValue> = table.history.iter().filter(|value| value.clock_low.is_some()).collect();
        let pulse = lows.iter().copied().find(|value| value.clock_low != Some(crate::measure::history::SHORT_LOW));
        let short = lows.iter().copied().find(|value| value.clock_low == Some(crate::measure::history::SHORT_LOW));
        writeln!(
            summary,
            "| {cell} | {name} | {} | {:.2} | {} | {} | {} | {} | {} |",
            table.criterion,
            written * 1e12,
            cell_text(plain(1e-9)),
            cell_text(plain(4e-9)),
            cell_text(find(&|value| value.operating_point)),
            match pulse {
                Some(value) => format!("{} at {:.1} ps", cell_text(Some(value)), value.clock_low.unwrap_or(0.0) * 1e12),
                None => "not applicable".to_string(),
            },
            if short.is_some() { cell_text(short) } else { "not applicable".to_string() },
        )?;
        for value in &table.history {
            let partial = value.left_out.as_ref().map(|reason| format!("states searched: {}. {reason}", value.states.join("; ")));
            let note = value.refused.clone().or_else(|| value.failed.clone()).or_else(|| partial.clone()).unwrap_or_default();
            if value.second.is_none() {
                notes.push(format!("- {cell} {name}, {}: {note}", value.condition));
            } else if let Some(partial) = partial {
                parts.push(format!("- {cell} {name}, {}: {partial}", value.condition));
            }
            let number = |value: Option<f64>| value.map_or(String::new(), |value| format!("{:.3}", value * 1e12));
            writeln!(
                csv,
                "{cell},{},{},{},{},{},{},{:.3},{},{},{},{},{:.3},{},\"{}\"",
                table.pin,
                table.related_pin,
                table.timing_type,
                table.table,
                table.criterion,
                value.condition,
                value.settle * 1e9,
                number(value.clock_low),
                value.operating_point,
                number(value.pass_fail),
                number(value.second),
                written * 1e12,
                number(value.second.map(|second| second - written)),
                note.replace('"', "'")
            )?;
        }
    }
    if !parts.is_empty() {
        summary.push_str("\nValues marked * cover some states of the table alone:\n\n");
        for part in parts {
            writeln!(summary, "{part}")?;
        }
    }
    if !notes.is_empty() {
        summary.push_str("\nHistories without a value:\n\n");
        for note in notes {
            writeln!(summary, "{note}")?;
        }
    }
    writeln!(summary, "\nEvery value and note is in `history.csv`.")?;
    std::fs::write(folder.join("history.csv"), csv)?;
    Ok(())
}

/// One row an arc of the cell, in the order of the findings.
fn verdict_rows(cell: &str, found: &[Finding], summary: &mut String) -> Result<()> {
    let mut arcs: Vec<&str> = found.iter().map(|finding| finding.arc.as_str()).collect();
    arcs.dedup();
    for arc in arcs {
        let mine: Vec<&Finding> = found.iter().filter(|finding| finding.arc == arc).collect();
        let count = |verdict: Verdict| mine.iter().filter(|finding| finding.verdict == verdict).count();
        let largest = largest_by_size(&mine.iter().map(|finding| finding.shipped - finding.second).collect::<Vec<_>>())?;
        writeln!(
            summary,
            "| {cell} | {arc} | {} | {} | {} | {} | {:+.1} |",
            mine.len(),
            count(Verdict::Trusted),
            count(Verdict::Optimistic),
            count(Verdict::Pessimistic),
            largest * 1e12
        )?;
    }
    Ok(())
}

/// A plot of clock-to-Q against the offset for each edge of the data pin with both a setup and a
/// hold table.
fn offset_sweeps(results: &Results, folder: &Path) -> Result<()> {
    for name in ["rise_constraint", "fall_constraint"] {
        let setup = results.constraints.iter().find(|table| table.table == name && table.timing_type.starts_with("setup"));
        let hold = results.constraints.iter().find(|table| table.table == name && table.timing_type.starts_with("hold"));
        if let (Some(setup), Some(hold)) = (setup, hold) {
            let file = format!("{}_{}_sweep.svg", crate::kit::short_name(&results.cell), setup.pin);
            let file = if name == "rise_constraint" { file.replace("_sweep", "_rise_sweep") } else { file.replace("_sweep", "_fall_sweep") };
            std::fs::write(folder.join(&file), findings::sweep_plot(&results.cell, setup, hold)?)?;
        }
    }
    Ok(())
}

/// The fitted model of each data edge with its plot, MTBF against the settling time and
/// metastability.csv. A cell is left out when only its clock-to-Q tables were measured, or when it
/// has neither metastability results nor a setup table.
fn metastability(options: &Options, all: &[Results], folder: &Path, summary: &mut String) -> Result<()> {
    let mut rows = Vec::new();
    for results in all {
        let netlist = options.netlist(&results.cell)?;
        let meta_path = crate::results::meta_path(&options.build(), &options.corner.name, &results.cell);
        if results.benches == Benches::ClockToQ || (!meta_path.exists() && results.constraints.iter().all(|table| !table.timing_type.starts_with("setup"))) {
            continue;
        }
        let meta = MetaResults::read_for(&meta_path, &netlist, options.models)?;
        let fo4 = options.fo4()?;
        for (row, edge) in crate::model::metastability_rows(&meta, fo4.fo4.fo4)?.into_iter().zip(fit::EDGES) {
            let sweep = meta.sweep(edge)?;
            let (points, _) = sweep.fit_points()?;
            let fitted = sweep.fit()?;
            let title = format!("{}: clock-to-Q against the distance from the metastable point, {} {edge}", results.cell, sweep.pin);
            std::fs::write(folder.join(format!("{}_{}_{edge}_metastability.svg", crate::kit::short_name(&results.cell), sweep.pin)), crate::plot::metastability(&title, &points, &fitted)?)?;
            rows.push(row);
        }
    }
    if rows.is_empty() {
        summary.push_str("\nNo metastability was measured for these cells.\n");
        return Ok(());
    }
    summary.push_str("\n## Metastability\n\ntau and T0 come from the steepest window of five points on the semi-log plot of clock-to-Q against the distance from the metastable point, among the points pushed out by more than 10%. MTBF is that of a two-flop synchronizer at a 300 MHz clock and 150 MHz data, with S the clock period less the pushout setup of the same cell at the same slews.\n\n| cell | edge | t_m ps | tau ps | T0 s | window s | S ns | MTBF s | FO4 ps | K = tau/FO4 |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for row in &rows {
        writeln!(
            summary,
            "| {} | {} | {:.4} | {:.3} | {:.4e} | {:.0e} to {:.0e} | {:.4} | {:.4e} | {:.2} | {:.4} |",
            row.cell, row.edge, row.metastable_point * 1e12, row.tau * 1e12, row.t0, row.window_low, row.window_high, row.settling * 1e9, row.mtbf, row.fo4 * 1e12, row.k
        )?;
    }
    summary.push_str("\nMTBF against the settling time S:\n\n| cell | edge |");
    let settlings: Vec<f64> = (1..=8).map(|k| crate::kit::shift(k as f64 * 0.5, -9)).collect();
    for settling in &settlings {
        write!(summary, " {:.1} ns |", settling * 1e9)?;
    }
    writeln!(summary, "\n|---|---|{}", "---|".repeat(settlings.len()))?;
    for row in &rows {
        write!(summary, "| {} | {} |", row.cell, row.edge)?;
        for (_, mtbf) in fit::mtbf_table(row.tau, row.t0, &settlings, fit::CLOCK, fit::DATA)? {
            write!(summary, " {mtbf:.3e} |")?;
        }
        summary.push('\n');
    }
    fit::write_csv(&folder.join("metastability.csv"), &rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_difference_just_past_either_end_goes_to_the_outer_bar() {
        let counts = bins(&[-100.01, -100.0, -99.99, -90.01, -90.0, 99.99, 100.0, 250.0], &PICOSECONDS).unwrap();
        assert_eq!((counts[0], counts[1], counts[2], counts[BINS], counts[BINS + 1]), (1, 3, 1, 1, 2));
        assert_eq!(counts.iter().sum::<usize>(), 8);
        // a clock-to-Q error of +5% lies in the bin from +4% to +6%, the thirteenth
        assert_eq!(bins(&[5.0], &PERCENT).unwrap()[13], 1);
        assert!(bins(&[1.0, f64::NAN], &PICOSECONDS).is_err());
        assert!(bins(&[f64::INFINITY], &PERCENT).is_err());
        let svg = histogram(&[-82.9, 62.6, 1.0], "hold, 3 points", &PICOSECONDS).unwrap();
        assert_eq!(svg.matches("<rect").count(), BINS + 2);
        assert!(svg.contains("+100 ps") && svg.contains("-100 ps"), "{svg}");
    }

    #[test]
    fn the_largest_difference_keeps_its_sign_in_either_order() {
        assert_eq!(largest_by_size(&[-3.0, 2.0]).unwrap(), -3.0);
        assert_eq!(largest_by_size(&[2.0, -3.0]).unwrap(), -3.0);
        assert_eq!(largest_by_size(&[3.0, -2.0]).unwrap(), 3.0);
        assert_eq!(largest_by_size(&[-2.0, 3.0]).unwrap(), 3.0);
        assert!(largest_by_size(&[]).is_err());
        assert!(largest_by_size(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn the_pulse_section_names_the_state_and_judges_every_shipped_point() {
        use crate::measure::pulse_width::PulseCentre;
        use crate::search::Decision;
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let shipped = KitLibrary::read(&kit.liberty("tt_025C_1v80")).unwrap();
        let folder = std::env::temp_dir().join(format!("imsettle-report-pulses-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut summary = String::new();
        pulse_widths(&shipped, &[Results::default()], &folder, &mut summary).unwrap();
        assert!(summary.is_empty());

        // the kit ships 180.77, 833.33 and 2500 ps; ours lies within the figure, below it and above it
        let reset = crate::measure::pulse_width::PulseWidths {
            pin: "RESET_B".into(),
            timing_type: "min_pulse_width".into(),
            level: "low".into(),
            output: "Q".into(),
            load: 1.45e-15,
            table: crate::table::Table::new(vec![1e-11, 5e-10, 1.5e-9], vec![], vec![vec![180.8e-12], vec![700e-12], vec![2600e-12]]).unwrap(),
            worst_states: vec!["CLK&D&IQ".into(), "CLK&!D&IQ".into(), "!CLK&D&IQ".into()],
            searches: vec![],
            added: vec![],
            centres: vec![],
        };
        // 1 ns added between the kit's last two slews, whose first centre missed
        let centre = |interval: [f64; 2], decision: Decision, last: bool| PulseCentre { interval, slew: 0.5 * (interval[0] + interval[1]), interpolated: 1e-10, low: 0.9e-10, high: 1.1e-10, decision, last };
        let mut refined = reset.clone();
        refined.table = crate::table::Table::new(vec![1e-11, 5e-10, 1e-9, 1.5e-9], vec![], vec![vec![180.8e-12], vec![700e-12], vec![2000e-12], vec![2600e-12]]).unwrap();
        refined.worst_states.insert(2, "CLK&D&IQ".into());
        refined.added = vec![1e-9];
        refined.centres = vec![centre([1e-11, 5e-10], Decision::Within, true), centre([5e-10, 1.5e-9], Decision::Above, false), centre([5e-10, 1e-9], Decision::Within, true), centre([1e-9, 1.5e-9], Decision::Below, true)];
        let results = Results { cell: "sky130_fd_sc_hd__dfrtp_1".into(), corner: "tt_025C_1v80".into(), pulses: vec![refined], ..Default::default() };
        pulse_widths(&shipped, &[results], &folder, &mut summary).unwrap();
        assert!(summary.contains("| sky130_fd_sc_hd__dfrtp_1 | RESET_B low | 0.01, 0.5, 1, 1.5 | 1 ns: 2000.0, CLK&D&IQ | 2 of 3 | 1 ns (split), 1.25 ns (final) |"), "{summary}");
        let mut astray = reset.clone();
        astray.added = vec![1e-9];
        let results = Results { cell: "sky130_fd_sc_hd__dfrtp_1".into(), corner: "tt_025C_1v80".into(), pulses: vec![astray], ..Default::default() };
        assert!(pulse_widths(&shipped, &[results], &folder, &mut String::new()).unwrap_err().to_string().contains("the added slew 1e-9 is not on the axis"));

        let mut summary = String::new();
        let results = Results { cell: "sky130_fd_sc_hd__dfrtp_1".into(), corner: "tt_025C_1v80".into(), pulses: vec![reset], ..Default::default() };
        pulse_widths(&shipped, &[results], &folder, &mut summary).unwrap();
        assert!(summary.contains("| sky130_fd_sc_hd__dfrtp_1 | RESET_B low | 0.01, 0.5, 1.5 | none | 0 of 0 | none |"), "{summary}");
        assert!(summary.contains("| sky130_fd_sc_hd__dfrtp_1 | RESET_B | low | 0.010 | 180.77 | 180.80 | CLK&D&IQ |"), "{summary}");
        assert!(summary.contains("| sky130_fd_sc_hd__dfrtp_1 | RESET_B | low | 0.500 | 833.33 | 700.00 | CLK&!D&IQ |"), "{summary}");
        assert!(summary.contains("| min_pulse_width | 0.1 | "), "{summary}");
        assert!(summary.contains("| sky130_fd_sc_hd__dfrtp_1 | RESET_B low | 3 | 1 | 1 | 1 | +133.3 |"), "{summary}");
        assert!(summary.contains("2 shipped widths lie outside the figure of ours"), "{summary}");
        let csv = std::fs::read_to_string(folder.join("pulse_findings.csv")).unwrap();
        assert_eq!(csv.lines().count(), 4, "{csv}");
        assert!(csv.contains("sky130_fd_sc_hd__dfrtp_1,RESET_B low,1.5000,2500.00,2600.00,-100.00,!CLK&D&IQ,optimistic"), "{csv}");
        assert_eq!(std::fs::read_to_string(folder.join("pulse_width_differences.svg")).unwrap().matches("<rect").count(), BINS + 2);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_leakage_state_matches_in_any_order_of_its_terms() {
        assert!(same_state("CLK&!D&Q", "Q & !D & CLK"));
        assert!(same_state("!D & CLK", "CLK&!D"));
        assert!(!same_state("CLK&D&Q", "CLK&!D&Q"));
        assert!(!same_state("CLK&D", "CLK&D&Q"));
        assert!(!same_state("CLK&D&Q", "CLK&D"));
    }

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

    #[test]
    fn each_asynchronous_table_names_its_slower_clock_level() {
        assert_eq!(slower_level("CLK", 41, 49), "CLK high at 41 of 49 points, low at 8");
        assert_eq!(slower_level("CLK", 0, 49), "CLK low at all 49 points");
        assert_eq!(slower_level("CLK", 49, 49), "CLK high at all 49 points");
        let levels = crate::results::ClockLevels { table: "cell_fall".into(), clock: "CLK".into(), high: vec![vec![true, false], vec![true, true]] };
        let arc = crate::results::ArcTables {
            pin: "Q".into(),
            related_pin: "RESET_B".into(),
            timing_type: "clear".into(),
            timing_sense: "positive_unate".into(),
            tables: vec![],
            added: [vec![], vec![]],
            centres: vec![],
            clock_levels: vec![levels.clone()],
        };
        let mut results = Results { cell: "c".into(), clock_to_q: vec![arc.clone()], ..Default::default() };
        let mut summary = String::new();
        clock_levels(std::slice::from_ref(&results), &mut summary).unwrap();
        assert!(summary.contains("| c | clear RESET_B->Q | cell_fall | CLK high at 3 of 4 points, low at 1 |"), "{summary}");
        // clock arcs alone add nothing, and a table without levels fails
        let mut none = String::new();
        clock_levels(&[Results { clock_to_q: vec![crate::results::ArcTables { clock_levels: vec![], ..arc.clone() }], ..results.clone() }], &mut none).unwrap();
        assert!(none.is_empty());
        results.clock_to_q[0].clock_levels[0].high = vec![];
        assert!(clock_levels(&[results], &mut String::new()).unwrap_err().to_string().contains("no clock level recorded"));
    }

    #[test]
    fn a_history_value_that_covers_some_states_alone_names_them() {
        use crate::measure::history::HistoryValue;
        let grid = crate::table::Table::new(vec![1e-11, 1.5e-9], vec![1e-11, 1.5e-9], vec![vec![289.2e-12; 2]; 2]).unwrap();
        let value = |condition: &str, settle: f64, clock_low: Option<f64>, second: f64, states: &[&str], left_out: Option<&str>| HistoryValue {
            condition: condition.into(),
            settle,
            clock_low,
            operating_point: false,
            refused: None,
            failed: None,
            pass_fail: Some(second),
            second: Some(second),
            states: states.iter().map(|state| state.to_string()).collect(),
            left_out: left_out.map(String::from),
        };
        let both = ["D, asserted with CLK high", "D, asserted with CLK low"];
        let history = vec![
            value("state-setting edges 4 ns before", 4e-9, None, 289.3e-12, &both, None),
            value("clock low for 500.0 ps", 2e-9, Some(0.5e-9), 215.0e-12, &both[..1], Some("D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock")),
        ];
        let table = crate::results::ConstraintTables {
            pin: "RESET_B".into(),
            related_pin: "CLK".into(),
            timing_type: "removal_rising".into(),
            table: "rise_constraint".into(),
            criterion: "disturbance".into(),
            output: "Q".into(),
            load: 1.45e-15,
            pass_fail: grid.clone(),
            second: grid,
            settled: None,
            added: [vec![], vec![]],
            centres: vec![],
            sweep: crate::measure::constraint::Sweep { clock_slew: 1e-11, data_slew: 1e-11, points: vec![] },
            simulated: 0,
            history,
        };
        let folder = std::env::temp_dir().join(format!("imsettle-report-history-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut summary = String::new();
        bench_history(&[Results { cell: "dfrtp_1".into(), constraints: vec![table], ..Default::default() }], &folder, &mut summary).unwrap();
        assert!(summary.contains("| 289.30 (+0.10) |") && summary.contains("| 215.00 (-74.20) * |"), "{summary}");
        assert!(summary.contains("- dfrtp_1 removal_rising CLK->RESET_B rise_constraint, clock low for 500.0 ps: states searched: D, asserted with CLK high. D, asserted with CLK low not searched"), "{summary}");
        let csv = std::fs::read_to_string(folder.join("history.csv")).unwrap();
        assert!(csv.lines().nth(1).unwrap().ends_with(",\"\""), "{csv}");
        assert!(csv.lines().nth(2).unwrap().contains("\"states searched: D, asserted with CLK high. D, asserted with CLK low not searched"), "{csv}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
