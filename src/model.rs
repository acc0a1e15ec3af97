use anyhow::{Context, Result, bail};

use crate::options::Options;
use crate::cell::Cell as Description;
use crate::kit::Header;
use crate::liberty::{Axes, Cell, Direction, Leakage, Library, NamedTable, PgPin, Pin, Provenance, Timing};
use crate::fit;
use crate::liberty::Attribute;
use crate::results::{ArcTables, ConstraintTables, MetaResults, Results};

/// Largest relative miss of an arc's final centres, if any misses.
fn worst_miss(arc: &ArcTables) -> Option<f64> {
    arc.centres
        .iter()
        .filter(|centre| centre.last && centre.miss())
        .map(|centre| (centre.interpolated - centre.simulated).abs() / centre.simulated.abs())
        .reduce(f64::max)
}

/// An arc kept out of the library, under its key on the pending list.
#[derive(Clone, Debug, PartialEq)]
pub struct LeftOut {
    pub key: String,
    /// the measured error as the pending row must state it
    pub error: String,
}

/// The words of a pending row whose constraint table missed the second bench of `imsettle verify`.
pub const SECOND_BENCH_MISS: &str = "misses the second bench by";

/// Keys of the constraint tables that the pending list holds out for a miss of the second bench.
/// verify runs after model, so its misses come back to the library through the list, where each
/// stands with its measured error.
pub fn second_bench_misses(pending: &str) -> Vec<(String, String)> {
    pending
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with("left:"))
        .filter_map(|line| line.split_once(char::is_whitespace))
        .filter(|(_, reason)| reason.contains(SECOND_BENCH_MISS))
        .map(|(key, reason)| (key.to_string(), reason.trim().to_string()))
        .collect()
}

/// Arcs whose final grid still misses at a centre, and constraint tables that missed the second
/// bench; they stay out of the library.
pub fn left_out(results: &Results, refused: &[(String, String)]) -> Vec<LeftOut> {
    let delays = results.clock_to_q.iter().filter_map(|arc| worst_miss(arc).map(|error| LeftOut { key: arc_key(results, arc), error: format!("misses a centre by {:.1}%", 100.0 * error) }));
    let constraints = results.constraints.iter().filter_map(|table| {
        let key = constraint_key(results, table);
        match worst_constraint_miss(table) {
            Some(error) => Some(LeftOut { key, error: format!("misses a centre by {:.1} ps", error * 1e12) }),
            None => refused.iter().find(|(held, _)| *held == key).map(|(_, reason)| LeftOut { key, error: reason.clone() }),
        }
    });
    delays.chain(constraints).collect()
}

/// Keys of the arcs measured and written, which no row of the list may claim.
pub fn kept_keys(results: &Results, refused: &[(String, String)]) -> Vec<String> {
    let delays = results.clock_to_q.iter().filter(|arc| kept(arc)).map(|arc| arc_key(results, arc));
    let constraints = results.constraints.iter().filter(|table| worst_constraint_miss(table).is_none()).map(|table| constraint_key(results, table)).filter(|key| !refused.iter().any(|(held, _)| held == key));
    delays.chain(constraints).collect()
}

/// Every table that the list holds out for the second bench must be one of the cells' measured tables.
pub fn check_refused(refused: &[(String, String)], cells: &[String], corner: &str, measured: &[String]) -> Result<()> {
    for (key, _) in refused {
        let of_run = cells.iter().any(|cell| key.starts_with(&format!("left:{corner}/{cell}/")));
        if of_run && !measured.contains(key) {
            bail!("{key} is held out for a miss of the second bench, but no such table was measured");
        }
    }
    Ok(())
}

fn arc_key(results: &Results, arc: &ArcTables) -> String {
    format!("left:{}/{}/{}/{}/{}", results.corner, results.cell, arc.related_pin, arc.pin, arc.timing_type)
}

fn constraint_key(results: &Results, table: &ConstraintTables) -> String {
    format!("left:{}/{}/{}/{}/{}/{}", results.corner, results.cell, table.related_pin, table.pin, table.timing_type, table.table)
}

fn kept(arc: &ArcTables) -> bool {
    worst_miss(arc).is_none()
}

/// Largest miss in seconds of a constraint table's final centres, if any misses.
fn worst_constraint_miss(table: &ConstraintTables) -> Option<f64> {
    // the measure searches every miss of the final grid; one that was not searched counts as infinite
    table.centres.iter().filter(|centre| centre.last && centre.miss()).map(|centre| centre.missed_by().unwrap_or(f64::INFINITY)).reduce(f64::max)
}

/// Every left-out arc must stand on the pending list with its error, and no row may claim an arc
/// that was measured and kept.
pub fn check_pending(pending: &str, left: &[LeftOut], kept: &[String]) -> Result<()> {
    let rows: Vec<(&str, &str)> = pending
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .map(|line| line.split_once(char::is_whitespace).map_or((line, ""), |(key, reason)| (key, reason.trim())))
        .collect();
    let mut problems = Vec::new();
    for arc in left {
        match rows.iter().find(|(key, _)| *key == arc.key) {
            None => problems.push(format!("{} is left out ({}) but not on the list", arc.key, arc.error)),
            Some((_, reason)) if !reason.contains(&arc.error) => problems.push(format!("{} {}, but its row says: {reason}", arc.key, arc.error)),
            Some(_) => {}
        }
    }
    for (key, _) in &rows {
        if kept.iter().any(|known| known == key) {
            problems.push(format!("{key} stands on the list, but the arc is in the library now; remove the row"));
        }
    }
    if !problems.is_empty() {
        bail!("signoff/pending does not match the arcs left out: {}", problems.join("; "));
    }
    Ok(())
}

/// The fitted model of both data edges of a cell.
pub fn metastability_rows(meta: &MetaResults, fo4: f64) -> Result<Vec<fit::Metastability>> {
    fit::EDGES
        .iter()
        .map(|edge| {
            let sweep = meta.sweep(edge)?;
            let fitted = sweep.fit().with_context(|| format!("{} {edge}", meta.cell))?;
            fit::Metastability::new(&meta.cell, edge, sweep.t_m, &fitted, sweep.settled, sweep.setup, fo4).with_context(|| format!("{} {edge}", meta.cell))
        })
        .collect()
}

/// The model as user attributes of the cell group, each with its unit in its name.
pub fn metastability_attributes(rows: &[fit::Metastability], fo4: f64) -> Vec<(String, Attribute)> {
    let mut attributes = vec![("fo4_ns".to_string(), Attribute::Float(fo4 * 1e9))];
    for row in rows {
        let edge = &row.edge;
        attributes.extend([
            (format!("metastable_point_{edge}_ns"), Attribute::Float(row.metastable_point * 1e9)),
            (format!("tau_{edge}_ns"), Attribute::Float(row.tau * 1e9)),
            (format!("t0_{edge}_ns"), Attribute::Float(row.t0 * 1e9)),
            (format!("window_low_{edge}_ns"), Attribute::Float(row.window_low * 1e9)),
            (format!("window_high_{edge}_ns"), Attribute::Float(row.window_high * 1e9)),
            (format!("mtbf_300mhz_150mhz_{edge}_s"), Attribute::Float(row.mtbf)),
            (format!("k_{edge}"), Attribute::Float(row.k)),
        ]);
    }
    attributes
}

/// Every arc of the description must have been measured, with the tables of the edges it makes:
/// all four of a clock arc, the delay and transition of the one edge of a clear or preset.
fn check_arcs(description: &Description, results: &Results) -> Result<()> {
    let function = crate::function::Function::of(description)?;
    for arc in &description.arcs {
        let found = results
            .clock_to_q
            .iter()
            .find(|tables| tables.pin == arc.pin && tables.related_pin == arc.related_pin && tables.timing_type == arc.timing_type)
            .with_context(|| format!("results of {}: section clock_to_q has no arc {} to {} ({})", results.cell, arc.related_pin, arc.pin, arc.timing_type))?;
        let wanted = crate::measure::clock_to_q::Drive::of(arc, &function).with_context(|| description.name.clone())?.tables();
        for name in &wanted {
            if !found.tables.iter().any(|(table, _)| table == name) {
                bail!("results of {}: section clock_to_q, arc {} to {} ({}), has no {name} table", results.cell, arc.related_pin, arc.pin, arc.timing_type);
            }
        }
        if let Some((name, _)) = found.tables.iter().find(|(name, _)| !wanted.contains(&name.as_str())) {
            bail!("results of {}: section clock_to_q, arc {} to {} ({}), has a {name} table, which its output edge does not make", results.cell, arc.related_pin, arc.pin, arc.timing_type);
        }
    }
    for pulse in &description.pulses {
        if !results.pulses.iter().any(|found| found.pin == pulse.pin && found.level == pulse.level) {
            bail!("results of {}: section pulses has no {} of {} {}", results.cell, pulse.timing_type, pulse.pin, pulse.level);
        }
    }
    let function = crate::function::Function::of(description)?;
    for constraint in &description.constraints {
        // an asynchronous pin has a table of its release edge alone
        for rising in crate::measure::constraint::edges(&function, constraint) {
            let name = if rising { "rise_constraint" } else { "fall_constraint" };
            if !results.constraints.iter().any(|table| table.pin == constraint.pin && table.related_pin == constraint.related_pin && table.timing_type == constraint.timing_type && table.table == name) {
                bail!("results of {}: section constraints has no {name} of {} against {} ({})", results.cell, constraint.pin, constraint.related_pin, constraint.timing_type);
            }
        }
    }
    Ok(())
}

/// The min_pulse_width group of a pin, its high pulse as rise_constraint and its low pulse as
/// fall_constraint, related to the output that both time, or none when no pulse of the pin was
/// measured.
fn pulse_timing(results: &Results, pin: &str) -> Result<Option<Timing>> {
    let mut tables: Vec<NamedTable> = Vec::new();
    let mut output: Option<&str> = None;
    for pulse in results.pulses.iter().filter(|pulse| pulse.pin == pin) {
        if pulse.timing_type != "min_pulse_width" {
            bail!("results of {}: pulse of {pin} has timing_type {}, not min_pulse_width", results.cell, pulse.timing_type);
        }
        if output.is_some_and(|known| known != pulse.output) {
            bail!("results of {}: the pulses of {pin} time {} and {}, and one timing group relates to one output", results.cell, output.unwrap_or_default(), pulse.output);
        }
        output = Some(&pulse.output);
        let name = crate::measure::pulse_width::constraint_name(&pulse.level).with_context(|| format!("results of {}: pulse of {pin}", results.cell))?;
        if tables.iter().any(|table| table.name == name) {
            bail!("results of {}: pin {pin} has two {} pulses", results.cell, pulse.level);
        }
        tables.push(NamedTable { name: name.to_string(), axes: Axes::Related, table: pulse.table.clone() });
    }
    tables.sort_by_key(|table| table.name != "rise_constraint");
    Ok((!tables.is_empty()).then(|| Timing { related_pin: pin.to_string(), related_output_pin: output.map(String::from), timing_type: "min_pulse_width".to_string(), timing_sense: None, when: None, tables }))
}

/// The timing group of an output arc: a clock arc with its four tables, a clear or preset with the
/// two of its edge, each with the description's timing_sense.
fn arc_timing(arc: &ArcTables) -> Timing {
    Timing {
        related_pin: arc.related_pin.clone(),
        related_output_pin: None,
        timing_type: arc.timing_type.clone(),
        timing_sense: Some(arc.timing_sense.clone()),
        when: None,
        tables: arc.tables.iter().map(|(name, table)| NamedTable { name: name.clone(), axes: Axes::SlewLoad, table: table.clone() }).collect(),
    }
}

fn pg_pin(name: &str) -> Result<PgPin> {
    let (pg_type, bias, connection) = match name {
        "VPWR" => ("primary_power", Some("VPB"), None),
        "VGND" => ("primary_ground", Some("VNB"), None),
        "VPB" => ("nwell", None, Some("device_layer")),
        "VNB" => ("pwell", None, Some("device_layer")),
        _ => bail!("supply port {name} has no pg_pin type"),
    };
    Ok(PgPin {
        name: name.to_string(),
        pg_type: pg_type.to_string(),
        voltage_name: name.to_string(),
        related_bias_pin: bias.map(String::from),
        physical_connection: connection.map(String::from),
    })
}

pub fn library(options: &Options, header: &Header, description: &Description, results: &Results, area: f64, sources: &[String], refused: &[(String, String)]) -> Result<Library> {
    if results.cell != description.name || results.corner != options.corner.name {
        bail!("results of {} at {} do not belong to {} at {}", results.cell, results.corner, description.name, options.corner.name);
    }
    let mut header = header.clone();
    header.operating_conditions.retain(|conditions| conditions.name == options.corner.name);
    if header.operating_conditions.is_empty() {
        bail!("the kit's header has no operating_conditions {}", options.corner.name);
    }
    header.default_operating_conditions = options.corner.name.clone();
    check_arcs(description, results)?;

    let mut pins = Vec::new();
    for role in &description.pins {
        let direction = Description::direction(role);
        let mut pin = Pin {
            name: role.name.clone(),
            direction,
            clock: role.clock,
            function: role.function.clone(),
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing: Vec::new(),
        };
        if direction == Direction::Input {
            let measured = results.capacitance.iter().find(|c| c.pin == role.name).with_context(|| format!("no capacitance of pin {} in the results", role.name))?;
            pin.rise_capacitance = Some(measured.rise);
            pin.fall_capacitance = Some(measured.fall);
        }
        pin.timing.extend(results.clock_to_q.iter().filter(|arc| arc.pin == role.name && kept(arc)).map(arc_timing));
        pin.timing.extend(pulse_timing(results, &role.name)?);
        for constraint in description.constraints.iter().filter(|constraint| constraint.pin == role.name) {
            let tables: Vec<NamedTable> = results
                .constraints
                .iter()
                .filter(|table| table.related_pin == constraint.related_pin && table.timing_type == constraint.timing_type && table.pin == role.name)
                .filter(|table| worst_constraint_miss(table).is_none() && !refused.iter().any(|(held, _)| *held == constraint_key(results, table)))
                .map(|table| NamedTable { name: table.table.clone(), axes: Axes::RelatedConstrained, table: table.second.clone() })
                .collect();
            if !tables.is_empty() {
                pin.timing.push(Timing { related_pin: constraint.related_pin.clone(), related_output_pin: None, timing_type: constraint.timing_type.clone(), timing_sense: None, when: None, tables });
            }
        }
        pins.push(pin);
    }
    if results.leakage.is_empty() {
        bail!("no leakage states in the results of {}", results.cell);
    }
    let cell = Cell {
        name: description.name.clone(),
        area,
        footprint: description.footprint.clone(),
        pg_pins: description.supplies.keys().map(|name| pg_pin(name)).collect::<Result<_>>()?,
        sequential: Some(description.sequential()?),
        pins,
        leakage: results.leakage.iter().map(|state| Leakage { when: state.when.clone(), value: state.power }).collect(),
        attributes: Vec::new(),
    };
    Ok(Library {
        name: format!("imsettle__{}__{}", description.name, options.corner.name),
        header,
        provenance: Provenance {
            command: options.command("model"),
            version: env!("CARGO_PKG_VERSION").to_string(),
            netlist_kind: results.netlist_kind.context("results name no netlist kind")?.name().to_string(),
            netlist_hash: results.netlist_hash.clone(),
            models: results.models.context("results name no model set")?.name().to_string(),
            results: sources.to_vec(),
        },
        cells: vec![cell],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::constraint::{ConstraintCentre, Sweep};
    use crate::search::Decision;
    use crate::results::Centre;
    use crate::table::Table;

    fn centre(simulated: f64, interpolated: f64, last: bool) -> Centre {
        Centre { slew: 1e-10, load: 1e-15, table: "cell_rise".into(), simulated, interpolated, bound: crate::measure::clock_to_q::bound(simulated), last }
    }

    fn arc(centres: Vec<Centre>) -> ArcTables {
        let table = Table::new(vec![1e-11, 1e-9], vec![1e-15, 1e-13], vec![vec![1e-10, 2e-10], vec![3e-10, 5e-10]]).unwrap();
        ArcTables {
            pin: "Q".into(),
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            timing_sense: "non_unate".into(),
            tables: crate::measure::clock_to_q::TABLES.iter().map(|name| (name.to_string(), table.clone())).collect(),
            added: [vec![], vec![]],
            centres,
            clock_levels: vec![],
        }
    }

    fn results(arcs: Vec<ArcTables>) -> Results {
        Results { cell: "sky130_fd_sc_hd__dfxtp_2".into(), corner: "tt_025C_1v80".into(), clock_to_q: arcs, ..Default::default() }
    }

    #[test]
    fn the_worst_miss_wins_in_either_order() {
        // 100 ps against 110 ps and 130 ps: misses of 10% and 30%
        let small = centre(100e-12, 110e-12, true);
        let large = centre(100e-12, 130e-12, true);
        assert!((worst_miss(&arc(vec![small.clone(), large.clone()])).unwrap() - 0.3).abs() < 1e-12);
        assert!((worst_miss(&arc(vec![large, small])).unwrap() - 0.3).abs() < 1e-12);
    }

    #[test]
    fn only_final_centres_past_the_bound_count() {
        // 5% of 100 ps is the bound: 104.9 ps is kept, 105.1 ps misses
        assert!(worst_miss(&arc(vec![centre(100e-12, 104.9e-12, true)])).is_none());
        assert!(worst_miss(&arc(vec![centre(100e-12, 105.1e-12, true)])).is_some());
        assert!(worst_miss(&arc(vec![centre(100e-12, 150e-12, false)])).is_none());
    }

    #[test]
    fn a_missed_centre_must_stand_on_the_list_with_its_error() {
        let results = results(vec![arc(vec![centre(100e-12, 106.2e-12, true)])]);
        let left = left_out(&results, &[]);
        assert_eq!(left, vec![LeftOut { key: "left:tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/CLK/Q/rising_edge".into(), error: "misses a centre by 6.2%".into() }]);
        let listed = "# open items\nleft:tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/CLK/Q/rising_edge   misses a centre by 6.2% after two passes\n";
        assert!(kept_keys(&results, &[]).is_empty());
        assert!(check_pending(listed, &left, &[]).is_ok());
        assert!(check_pending("plan:cell:x  not built\n", &left, &[]).is_err());
        assert!(check_pending(&listed.replace("6.2%", "5.2%"), &left, &[]).is_err());
        // a row for an arc that is kept now must go; one for an arc not measured in this run may stay
        let whole = super::tests::results(vec![arc(vec![])]);
        assert!(check_pending(listed, &[], &kept_keys(&whole, &[])).is_err());
        assert!(check_pending(listed, &[], &[]).is_ok());
    }

    #[test]
    fn a_table_held_out_for_the_second_bench_leaves_the_library_and_must_have_been_measured() {
        let key = "left:tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/CLK/D/hold_rising/fall_constraint";
        let pending = format!("# open items\n{key}  misses the second bench by 3.4 ps at clock 0.01 ns, data 1.5 ns\nleft:tt_025C_1v80/x/CLK/D/setup_rising/rise_constraint  misses a centre by 2.1 ps\n");
        let refused = second_bench_misses(&pending);
        let reason = "misses the second bench by 3.4 ps at clock 0.01 ns, data 1.5 ns";
        assert_eq!(refused, vec![(key.to_string(), reason.to_string())]);
        let mut whole = results(vec![]);
        whole.constraints = vec![constraint("hold_rising", "rise_constraint", vec![]), constraint("hold_rising", "fall_constraint", vec![])];
        assert_eq!(left_out(&whole, &refused), vec![LeftOut { key: key.into(), error: reason.into() }]);
        assert!(!kept_keys(&whole, &refused).contains(&key.to_string()) && kept_keys(&whole, &[]).contains(&key.to_string()));
        assert!(check_pending(&pending, &left_out(&whole, &refused), &kept_keys(&whole, &refused)).is_ok());
        // a held-out table of a cell of the run that was not measured, and one of another cell
        let cells = ["sky130_fd_sc_hd__dfxtp_2".to_string()];
        assert!(check_refused(&refused, &cells, "tt_025C_1v80", &kept_keys(&whole, &[])).is_ok());
        assert!(check_refused(&refused, &cells, "tt_025C_1v80", &[]).unwrap_err().to_string().contains("no such table was measured"));
        assert!(check_refused(&refused, &["sky130_fd_sc_hd__dlxtp_1".to_string()], "tt_025C_1v80", &[]).is_ok());
    }

    fn constraint(timing_type: &str, table: &str, centres: Vec<ConstraintCentre>) -> ConstraintTables {
        let grid = Table::new(vec![1e-11, 1.5e-9], vec![1e-11, 1.5e-9], vec![vec![50e-12, 250e-12], vec![-40e-12, 110e-12]]).unwrap();
        ConstraintTables {
            pin: "D".into(),
            related_pin: "CLK".into(),
            timing_type: timing_type.into(),
            table: table.into(),
            criterion: "pushout".into(),
            output: "Q".into(),
            load: 1.5e-15,
            pass_fail: grid.clone(),
            second: grid.clone(),
            settled: Some(grid),
            added: [vec![], vec![]],
            centres,
            sweep: Sweep { clock_slew: 1e-11, data_slew: 1e-11, points: vec![] },
            simulated: 0,
            history: vec![],
        }
    }

    fn every_constraint() -> Vec<ConstraintTables> {
        ["setup_rising", "hold_rising"].iter().flat_map(|kind| ["rise_constraint", "fall_constraint"].map(|table| constraint(kind, table, vec![]))).collect()
    }

    #[test]
    fn a_constraint_centre_past_two_picoseconds_is_left_out_with_its_error() {
        let centre = |interpolated: f64| ConstraintCentre { clock_slew: 0.755e-9, data_slew: 0.755e-9, searched: Some(100e-12), interpolated, decision: if (interpolated - 100e-12).abs() <= 2e-12 { Decision::Within } else if interpolated > 100e-12 { Decision::Below } else { Decision::Above }, last: true };
        let mut results = results(vec![arc(vec![])]);
        results.constraints = vec![constraint("setup_rising", "fall_constraint", vec![centre(101.9e-12)]), constraint("hold_rising", "rise_constraint", vec![centre(97.5e-12)])];
        let left = left_out(&results, &[]);
        assert_eq!(left, vec![LeftOut { key: "left:tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/CLK/D/hold_rising/rise_constraint".into(), error: "misses a centre by 2.5 ps".into() }]);
        // the worst of unequal misses wins in either order
        let mut both = constraint("setup_rising", "rise_constraint", vec![centre(103e-12), centre(95e-12)]);
        assert!((worst_constraint_miss(&both).unwrap() - 5e-12).abs() < 1e-18);
        both.centres.reverse();
        assert!((worst_constraint_miss(&both).unwrap() - 5e-12).abs() < 1e-18);
    }

    fn pulse(level: &str, width: f64) -> crate::measure::pulse_width::PulseWidths {
        crate::measure::pulse_width::PulseWidths {
            pin: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            level: level.into(),
            output: "Q".into(),
            load: 1.45e-15,
            table: Table::new(vec![1e-11, 5e-10], vec![], vec![vec![width], vec![width + 1e-10]]).unwrap(),
            worst_states: vec!["D&!IQ".into(), "!D&IQ".into()],
            searches: vec![],
            added: vec![],
            centres: vec![],
        }
    }

    #[test]
    fn both_pulses_of_a_clock_share_one_timing_group() {
        let mut both = results(vec![]);
        both.pulses = vec![pulse("low", 2.1e-10), pulse("high", 1.8e-10)];
        for _ in 0..2 {
            let timing = pulse_timing(&both, "CLK").unwrap().unwrap();
            assert_eq!((timing.related_pin.as_str(), timing.related_output_pin.as_deref(), timing.timing_type.as_str()), ("CLK", Some("Q"), "min_pulse_width"));
            let tables: Vec<(&str, f64)> = timing.tables.iter().map(|table| (table.name.as_str(), table.table.values[0][0])).collect();
            assert_eq!(tables, [("rise_constraint", 1.8e-10), ("fall_constraint", 2.1e-10)]);
            both.pulses.reverse();
        }
        assert!(pulse_timing(&both, "D").unwrap().is_none());
        let mut twice = both.clone();
        twice.pulses[0].level = "high".into();
        twice.pulses[1].level = "high".into();
        assert!(pulse_timing(&twice, "CLK").unwrap_err().to_string().contains("pin CLK has two high pulses"));
        let mut two_outputs = both.clone();
        two_outputs.pulses[1].output = "Q_N".into();
        assert!(pulse_timing(&two_outputs, "CLK").unwrap_err().to_string().contains("the pulses of CLK time Q and Q_N"));
        let mut garbled = both.clone();
        garbled.pulses[0].level = "middle".into();
        assert!(format!("{:#}", pulse_timing(&garbled, "CLK").unwrap_err()).contains("not middle"));
        garbled.pulses[0].level = "high".into();
        garbled.pulses[0].timing_type = "min_period".into();
        assert!(pulse_timing(&garbled, "CLK").is_err());
    }

    #[test]
    fn a_reset_pulse_is_a_fall_constraint_related_to_its_output() {
        let mut reset = results(vec![]);
        let mut low = pulse("low", 2.3e-10);
        low.pin = "RESET_B".into();
        reset.pulses = vec![pulse("high", 1.8e-10), low];
        let timing = pulse_timing(&reset, "RESET_B").unwrap().unwrap();
        assert_eq!((timing.related_pin.as_str(), timing.related_output_pin.as_deref()), ("RESET_B", Some("Q")));
        let tables: Vec<(&str, f64)> = timing.tables.iter().map(|table| (table.name.as_str(), table.table.values[0][0])).collect();
        assert_eq!(tables, [("fall_constraint", 2.3e-10)]);
        assert_eq!(pulse_timing(&reset, "CLK").unwrap().unwrap().tables.len(), 1);
    }

    #[test]
    fn an_arc_of_the_description_without_tables_fails() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let description = Description::load(root, "sky130_fd_sc_hd__dfxtp_2").unwrap();
        let mut whole = results(vec![arc(vec![])]);
        whole.constraints = every_constraint();
        whole.pulses = vec![pulse("high", 1.8e-10), pulse("low", 2.1e-10)];
        assert!(check_arcs(&description, &whole).is_ok());
        let mut short = whole.clone();
        short.pulses.remove(1);
        let error = check_arcs(&description, &short).unwrap_err().to_string();
        assert!(error.contains("section pulses has no min_pulse_width of CLK low"), "{error}");
        let mut short = whole.clone();
        short.constraints.remove(3);
        let error = check_arcs(&description, &short).unwrap_err().to_string();
        assert!(error.contains("section constraints has no fall_constraint of D against CLK (hold_rising)"), "{error}");
        let error = check_arcs(&description, &results(vec![])).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__dfxtp_2: section clock_to_q has no arc CLK to Q"), "{error}");
        let mut short = arc(vec![]);
        short.tables.retain(|(name, _)| name != "fall_transition");
        let error = check_arcs(&description, &results(vec![short])).unwrap_err().to_string();
        assert!(error.contains("has no fall_transition table"), "{error}");
    }

    fn edge_arc(related_pin: &str, pin: &str, timing_type: &str, timing_sense: &str, names: &[&str]) -> ArcTables {
        let mut tables = arc(vec![]);
        tables.tables.retain(|(name, _)| names.contains(&name.as_str()));
        ArcTables { pin: pin.into(), related_pin: related_pin.into(), timing_type: timing_type.into(), timing_sense: timing_sense.into(), ..tables }
    }

    fn every_bench(description: &Description, arcs: Vec<ArcTables>) -> Results {
        let mut whole = results(arcs);
        whole.cell = description.name.clone();
        for found in &description.constraints {
            for name in ["rise_constraint", "fall_constraint"] {
                whole.constraints.push(ConstraintTables { pin: found.pin.clone(), ..constraint(&found.timing_type, name, vec![]) });
            }
        }
        whole.pulses = description.pulses.iter().map(|found| crate::measure::pulse_width::PulseWidths { pin: found.pin.clone(), ..pulse(&found.level, 2e-10) }).collect();
        whole
    }

    #[test]
    fn a_clear_or_preset_needs_the_two_tables_of_its_edge_alone() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let rise = ["cell_rise", "rise_transition"];
        let fall = ["cell_fall", "fall_transition"];
        let set = Description::load(root, "sky130_fd_sc_hd__dfsbp_1").unwrap();
        let clock = |pin: &str| ArcTables { pin: pin.into(), ..arc(vec![]) };
        let arcs = |preset: &[&str], clear: &[&str]| vec![clock("Q"), clock("Q_N"), edge_arc("SET_B", "Q", "preset", "negative_unate", preset), edge_arc("SET_B", "Q_N", "clear", "positive_unate", clear)];
        assert!(check_arcs(&set, &every_bench(&set, arcs(&rise, &fall))).is_ok());
        let error = check_arcs(&set, &every_bench(&set, arcs(&fall, &fall))).unwrap_err().to_string();
        assert!(error.contains("arc SET_B to Q (preset), has no cell_rise table"), "{error}");
        let error = check_arcs(&set, &every_bench(&set, arcs(&rise, &["cell_fall"]))).unwrap_err().to_string();
        assert!(error.contains("arc SET_B to Q_N (clear), has no fall_transition table"), "{error}");
        let error = check_arcs(&set, &every_bench(&set, arcs(&rise, &crate::measure::clock_to_q::TABLES))).unwrap_err().to_string();
        assert!(error.contains("has a cell_rise table, which its output edge does not make"), "{error}");
        let error = check_arcs(&set, &every_bench(&set, arcs(&rise, &fall)[..3].to_vec())).unwrap_err().to_string();
        assert!(error.contains("has no arc SET_B to Q_N (clear)"), "{error}");

        let reset = Description::load(root, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let clear = edge_arc("RESET_B", "Q", "clear", "positive_unate", &fall);
        assert!(check_arcs(&reset, &every_bench(&reset, vec![arc(vec![]), clear.clone()])).is_ok());
        assert!(check_arcs(&reset, &every_bench(&reset, vec![arc(vec![]), edge_arc("RESET_B", "Q", "clear", "positive_unate", &rise)])).is_err());

        // the timing group carries the two tables and the description's timing_sense
        let timing = arc_timing(&clear);
        assert_eq!((timing.related_pin.as_str(), timing.timing_type.as_str(), timing.timing_sense.as_deref()), ("RESET_B", "clear", Some("positive_unate")));
        assert_eq!(timing.tables.iter().map(|table| (table.name.as_str(), table.axes)).collect::<Vec<_>>(), [("cell_fall", Axes::SlewLoad), ("fall_transition", Axes::SlewLoad)]);
        let timing = arc_timing(&edge_arc("SET_B", "Q", "preset", "negative_unate", &rise));
        assert_eq!(timing.tables.iter().map(|table| table.name.as_str()).collect::<Vec<_>>(), rise);
        assert_eq!(timing.timing_sense.as_deref(), Some("negative_unate"));
    }

    #[test]
    fn recovery_and_removal_are_written_on_the_asynchronous_pin_with_their_release_edge_alone() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let description = Description::load(root, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let mut whole = results(vec![arc(vec![]), edge_arc("RESET_B", "Q", "clear", "positive_unate", &["cell_fall", "fall_transition"])]);
        whole.cell = description.name.clone();
        whole.netlist_kind = Some(crate::netlist::Kind::Extracted);
        whole.models = Some(crate::device_models::Set::Combined);
        whole.netlist_hash = "ab".repeat(32);
        whole.pulses = vec![pulse("high", 1.8e-10), pulse("low", 2.1e-10), crate::measure::pulse_width::PulseWidths { pin: "RESET_B".into(), ..pulse("low", 2.0e-10) }];
        whole.capacitance = ["CLK", "D", "RESET_B"].iter().map(|pin| crate::results::PinCapacitance { pin: pin.to_string(), rise: 1.7e-15, fall: 1.8e-15, states: vec![] }).collect();
        whole.leakage = vec![crate::results::LeakageState { when: "!CLK&!D&RESET_B&!Q".into(), power: 1e-9, ground_power: 1e-9 }];
        let release = |timing_type: &str| ConstraintTables { pin: "RESET_B".into(), ..constraint(timing_type, "rise_constraint", vec![]) };
        whole.constraints = every_constraint();
        whole.constraints.extend([release("recovery_rising"), release("removal_rising")]);
        assert!(check_arcs(&description, &whole).is_ok());
        // the release edge must be there, and no falling one is asked for
        let mut short = whole.clone();
        short.constraints.pop();
        let error = check_arcs(&description, &short).unwrap_err().to_string();
        assert!(error.contains("section constraints has no rise_constraint of RESET_B against CLK (removal_rising)"), "{error}");

        let options = Options::new("tt_025C_1v80", &["dfrtp_1".to_string()], crate::netlist::Kind::Extracted, crate::device_models::Set::Combined, Some(1)).unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let written = crate::liberty::writer::write(&library(&options, &header, &description, &whole, 20.0, &["build/results/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.json".to_string()], &[]).unwrap()).unwrap();
        let reset = &written[written.find("pin (\"RESET_B\")").unwrap()..written.find("pin (\"Q\")").unwrap()];
        for timing_type in ["recovery_rising", "removal_rising"] {
            let group = reset.split("timing ()").find(|group| group.contains(&format!("timing_type : \"{timing_type}\""))).unwrap_or_else(|| panic!("no {timing_type} on RESET_B:\n{reset}"));
            assert!(group.contains("related_pin : \"CLK\"") && group.contains("rise_constraint") && !group.contains("fall_constraint"), "{group}");
        }
        // a table that misses a centre stays out, and its key is no longer kept
        let centre = ConstraintCentre { clock_slew: 0.755e-9, data_slew: 0.755e-9, searched: Some(100e-12), interpolated: 103e-12, decision: Decision::Below, last: true };
        let mut missed = whole.clone();
        missed.constraints.last_mut().unwrap().centres = vec![centre];
        assert_eq!(left_out(&missed, &[]), vec![LeftOut { key: "left:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/CLK/RESET_B/removal_rising/rise_constraint".into(), error: "misses a centre by 3.0 ps".into() }]);
        assert!(kept_keys(&whole, &[]).contains(&"left:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/CLK/RESET_B/removal_rising/rise_constraint".to_string()));
        assert!(!kept_keys(&missed, &[]).iter().any(|key| key.contains("removal_rising")));
        let written = crate::liberty::writer::write(&library(&options, &header, &description, &missed, 20.0, &["build/results/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.json".to_string()], &[]).unwrap()).unwrap();
        assert!(written.contains("recovery_rising") && !written.contains("removal_rising"));
    }
}
