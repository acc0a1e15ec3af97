use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::constraint::{ConstraintTable, ConstraintTables, HISTORY, History};
use crate::engine::{Group, Outcome, Request};
use crate::search::{self, Criterion, Reference, Rounds, Search, SecondSearch};

/// Settling times of the state-setting edges reported beside the written 2 ns.
pub const SETTLE_TIMES: [f64; 2] = [1e-9, 4e-9];
/// A flop's clock low before the capture, beside its written low min_pulse_width.
pub const SHORT_LOW: f64 = 0.5e-9;
/// Largest move of a value at the first slews when the state-setting edges end 4 ns instead of
/// 2 ns before the tested edges. A larger one means the stated history has not settled the cell.
pub const SETTLED_BOUND: f64 = 0.5e-12;
pub const SETTLED_TIME: f64 = 4e-9;
/// The search of another history starts this far outside the written values.
const MARGIN: f64 = 30e-12;

/// One history of the bench at the first slews of a table, and what its search found.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HistoryValue {
    pub condition: String,
    pub settle: f64,
    pub clock_low: Option<f64>,
    pub operating_point: bool,
    /// why this history cannot be set up on the bench; nothing is simulated then
    pub refused: Option<String>,
    /// why a search under this history ended without a value, such as a capture pushed out at
    /// every offset by a clock low for its shortest legal time
    pub failed: Option<String>,
    /// the worst over states under both criteria
    pub pass_fail: Option<f64>,
    pub second: Option<f64>,
    /// the states searched
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub states: Vec<String>,
    /// why some states of the written table were not searched under this history
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub left_out: Option<String>,
}

impl HistoryValue {
    fn of(history: History) -> HistoryValue {
        HistoryValue { condition: history.describe(), settle: history.settle, clock_low: history.clock_low, operating_point: history.operating_point, refused: None, failed: None, pass_fail: None, second: None, states: Vec::new(), left_out: None }
    }
}

/// The histories reported for a table: the state-setting edges at 1 ns and 4 ns, the prior level
/// from the operating point, and for a flop the clock low only for its written low pulse width and
/// for 0.5 ns.
pub fn histories(latch: bool, low_pulse: Option<f64>) -> Result<Vec<History>> {
    let mut list: Vec<History> = SETTLE_TIMES.iter().map(|settle| History::settled(*settle)).collect();
    list.push(History { operating_point: true, ..HISTORY });
    if !latch {
        let low = low_pulse.context("a flop needs its written low min_pulse_width of the clock for the short-low history")?;
        for clock_low in [low, SHORT_LOW] {
            list.push(History { clock_low: Some(clock_low), ..HISTORY });
        }
    }
    Ok(list)
}

/// Under a short-low clock the settled reference of the table stands, because a data edge that
/// comes before the clock falls meets a master that is still closed, and the far reference then
/// times the pulse width instead of the data.
enum Probing {
    Both(Search),
    Second(SecondSearch),
}

impl Probing {
    fn rounds(&mut self) -> &mut dyn Rounds {
        match self {
            Probing::Both(search) => search,
            Probing::Second(search) => search,
        }
    }

    fn done(&self) -> bool {
        match self {
            Probing::Both(search) => search.done(),
            Probing::Second(search) => search.done(),
        }
    }

    /// Pass-fail where it was searched, and the second criterion.
    fn found(&self) -> Result<(Option<f64>, f64)> {
        Ok(match self {
            Probing::Both(search) => {
                let found = search.finish()?;
                (Some(found.pass_fail), found.second)
            }
            Probing::Second(search) => (None, search.finish()?.second.context("the search ended without a boundary")?),
        })
    }
}

struct Probe {
    table: usize,
    value: usize,
    state: usize,
    bench: std::sync::Arc<ConstraintTable>,
    search: Probing,
    failed: Option<String>,
}

/// Searches of one cell's tables at their first slews under other histories.
pub struct Histories {
    cell: String,
    pub values: Vec<Vec<HistoryValue>>,
    probes: Vec<Probe>,
    found: Vec<(usize, usize, (Option<f64>, f64))>,
    counts: Vec<usize>,
}

impl Histories {
    /// `benches` holds, for each table in the order of `written`, one bench per history of
    /// `histories`; a bench is None where that history was refused, with the reason.
    pub fn new(cell: &str, written: &[ConstraintTables], benches: Vec<Vec<(History, Result<ConstraintTable>)>>) -> Result<Histories> {
        if benches.len() != written.len() {
            bail!("{cell}: {} tables written and {} sets of history benches", written.len(), benches.len());
        }
        let mut values = Vec::new();
        let mut probes = Vec::new();
        for (table, (tables, benches)) in written.iter().zip(benches).enumerate() {
            let (clock_slew, data_slew) = (tables.second.index_1[0], tables.second.index_2[0]);
            let low = tables.pass_fail.values[0][0] - MARGIN;
            let high = tables.second.values[0][0] + MARGIN;
            let mut mine = Vec::new();
            for (value, (history, bench)) in benches.into_iter().enumerate() {
                let mut entry = HistoryValue::of(history);
                match bench {
                    Err(error) => entry.refused = Some(format!("{error:#}")),
                    Ok(bench) => {
                        let bench = std::sync::Arc::new(bench);
                        if bench.first_slews() != (clock_slew, data_slew) {
                            bail!("{}: the history bench starts at other slews than the written table", bench.label);
                        }
                        entry.states = (0..bench.state_count()).map(|state| bench.state_name(state).to_string()).collect();
                        if !bench.left_out().is_empty() {
                            entry.left_out = Some(format!("{} not searched, because an assertion after the clock's fall cannot end {:.0} ns before a capture that follows a short low clock", bench.left_out().join("; "), history.settle * 1e9));
                        }
                        for state in 0..bench.state_count() {
                            let mut settings = bench.settings(state, clock_slew, data_slew);
                            settings.resolution = search::RESOLUTION;
                            // A disturbance needs no reference, so its short-low search takes both criteria.
                            let search = match (history.clock_low, &tables.settled, settings.criterion) {
                                (None, _, _) | (Some(_), None, Criterion::Disturbance { .. }) => Probing::Both(Search::new(low, high, settings)?.counted_from(bench.kind.reference_from())),
                                (Some(_), Some(settled), _) => Probing::Second(SecondSearch::new(low, high, settings, Reference::Known(settled.values[0][0]))?),
                                (Some(_), None, _) => bail!("{}: a short-low clock needs the settled delay of a pushout table", bench.label),
                            };
                            probes.push(Probe { table, value, state, bench: bench.clone(), search, failed: None });
                        }
                    }
                }
                mine.push(entry);
            }
            values.push(mine);
        }
        Ok(Histories { cell: crate::kit::short_name(cell).to_string(), values, probes, found: Vec::new(), counts: Vec::new() })
    }

    /// Every value with the worst over its states.
    pub fn finish(mut self) -> Result<Vec<Vec<HistoryValue>>> {
        for probe in &self.probes {
            if let Some(reason) = &probe.failed {
                let value = &mut self.values[probe.table][probe.value];
                if value.failed.is_none() {
                    value.failed = Some(format!("state {}: {reason}", probe.bench.state_name(probe.state)));
                }
                continue;
            }
            if !probe.search.done() {
                bail!("{}: the search under {} did not end", probe.bench.label, probe.bench.history().describe());
            }
        }
        for (table, values) in self.values.iter_mut().enumerate() {
            for (index, value) in values.iter_mut().enumerate() {
                if value.refused.is_some() || value.failed.is_some() {
                    continue;
                }
                let found: Vec<(Option<f64>, f64)> = self.found.iter().filter(|(t, v, _)| *t == table && *v == index).map(|(_, _, found)| *found).collect();
                let context = || format!("{} table {table}: {}", self.cell, value.condition);
                let pass_fail: Option<Vec<f64>> = found.iter().map(|(pass_fail, _)| *pass_fail).collect();
                value.pass_fail = pass_fail.map(|values| search::worst(&values)).transpose().with_context(context)?;
                value.second = Some(search::worst(&found.iter().map(|(_, second)| *second).collect::<Vec<_>>()).with_context(context)?);
            }
        }
        Ok(self.values)
    }
}

impl Group for Histories {
    fn name(&self) -> String {
        format!("{} bench history", self.cell)
    }

    fn job(&self) -> String {
        format!("{}/history", self.cell)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        self.counts.clear();
        let mut requests = Vec::new();
        for probe in self.probes.iter_mut() {
            if probe.failed.is_some() {
                self.counts.push(0);
                continue;
            }
            let offsets = probe.search.rounds().propose().with_context(|| format!("{} under {}", probe.bench.label, probe.bench.history().describe()))?;
            self.counts.push(offsets.len());
            let (clock_slew, data_slew) = probe.bench.first_slews();
            for offset in offsets {
                requests.push(probe.bench.request(probe.state, offset, clock_slew, data_slew)?);
            }
        }
        Ok(requests)
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        if outcomes.len() != self.counts.iter().sum::<usize>() {
            bail!("{} outcomes for {} points asked", outcomes.len(), self.counts.iter().sum::<usize>());
        }
        let mut rest = outcomes.iter();
        for (probe, count) in self.probes.iter_mut().zip(self.counts.clone()) {
            if count == 0 {
                continue;
            }
            let asked = probe.search.rounds().asked().to_vec();
            let mine: Vec<&Outcome> = rest.by_ref().take(count).collect();
            // A search that cannot end is a finding of this history, not an error of the run: the
            // written values never come from it.
            let step = asked.iter().zip(mine).map(|(offset, outcome)| probe.bench.judge(probe.state, *offset, outcome)).collect::<Result<Vec<_>>>().and_then(|judged| probe.search.rounds().accept(judged));
            if let Err(error) = step {
                probe.failed = Some(format!("{error:#}"));
                continue;
            }
            if probe.search.done() {
                self.found.push((probe.table, probe.value, probe.search.found()?));
            }
        }
        Ok(())
    }
}

/// The value of a table at its first slews with the state-setting edges 4 ns before the tested
/// edges, against the written one at 2 ns.
pub fn settled_pair(table: &ConstraintTables) -> Result<(f64, f64)> {
    let label = format!("{} {}->{} {}", table.timing_type, table.related_pin, table.pin, table.table);
    let later = table
        .history
        .iter()
        .find(|value| value.settle == SETTLED_TIME && value.clock_low.is_none() && !value.operating_point)
        .with_context(|| format!("{label}: no value with the state-setting edges {} ns before", SETTLED_TIME * 1e9))?;
    if let Some(reason) = &later.left_out {
        bail!("{label}: the search with the state-setting edges {} ns before covered some states alone: {reason}", SETTLED_TIME * 1e9);
    }
    let second = later.second.with_context(|| format!("{label}: the search with the state-setting edges {} ns before gave no value{}", SETTLED_TIME * 1e9, later.failed.as_ref().map_or(String::new(), |reason| format!(" ({reason})"))))?;
    let written = *table.second.values.first().and_then(|row| row.first()).with_context(|| format!("{label}: an empty table"))?;
    Ok((second, written))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::constraint::Sweep;
    use crate::table::Table;
    use std::sync::Arc;

    #[test]
    fn a_flop_gets_five_histories_and_a_latch_three() {
        let flop = histories(false, Some(220.9e-12)).unwrap();
        assert_eq!(flop.len(), 5);
        assert_eq!(flop.iter().filter(|history| history.clock_low.is_none() && !history.operating_point).map(|history| history.settle).collect::<Vec<_>>(), vec![1e-9, 4e-9]);
        assert_eq!(flop.iter().filter_map(|history| history.clock_low).collect::<Vec<_>>(), vec![220.9e-12, 0.5e-9]);
        assert_eq!(histories(true, None).unwrap().len(), 3);
        assert!(histories(false, None).is_err());
    }

    fn written(history: Vec<HistoryValue>) -> ConstraintTables {
        let grid = Table::new(vec![1e-11, 1.5e-9], vec![1e-11, 1.5e-9], vec![vec![40e-12, 60e-12], vec![-30e-12, 10e-12]]).unwrap();
        let pass_fail = Table::new(grid.index_1.clone(), grid.index_2.clone(), vec![vec![20e-12, 40e-12], vec![-50e-12, -10e-12]]).unwrap();
        let settled = Table::new(grid.index_1.clone(), grid.index_2.clone(), vec![vec![300e-12; 2]; 2]).unwrap();
        ConstraintTables {
            pin: "D".into(),
            related_pin: "CLK".into(),
            timing_type: "setup_rising".into(),
            table: "rise_constraint".into(),
            criterion: "pushout".into(),
            output: "Q".into(),
            load: 1.45e-15,
            pass_fail,
            second: grid,
            settled: Some(settled),
            added: [vec![], vec![]],
            centres: vec![],
            sweep: Sweep { clock_slew: 1e-11, data_slew: 1e-11, points: vec![] },
            simulated: 0,
            history,
        }
    }

    fn value(settle: f64, second: Option<f64>) -> HistoryValue {
        HistoryValue { second, ..HistoryValue::of(History::settled(settle)) }
    }

    #[test]
    fn the_later_history_is_compared_with_the_written_value_and_a_missing_one_fails() {
        let pair = |later: f64| settled_pair(&written(vec![value(1e-9, Some(0.0)), value(SETTLED_TIME, Some(later))])).unwrap();
        let row = |later: f64| {
            let (later, written) = pair(later);
            crate::check::absolute_row("bench_history", "t", crate::check::Quantity::Time, later, written, SETTLED_BOUND).pass
        };
        assert_eq!(pair(40.3e-12), (40.3e-12, 40e-12));
        assert!(row(40.49e-12) && !row(40.51e-12) && row(39.51e-12) && !row(39.49e-12));
        assert!(settled_pair(&written(vec![value(1e-9, Some(40e-12))])).is_err());
        let mut failed = value(SETTLED_TIME, None);
        failed.failed = Some("no pushout bracket".into());
        let error = settled_pair(&written(vec![failed])).unwrap_err().to_string();
        assert!(error.contains("no pushout bracket"), "{error}");
    }

    /// dfxtp_2's setup under pushout, 45 ps with the clock low for less than 1 ns and 40 ps
    /// otherwise; a bench that holds the prior level from the operating point ends between the rails.
    fn fake() -> crate::engine::fake::Fake {
        crate::engine::fake::Fake::new(|name, point| {
            let low = point.get("capture") - point.get("fall");
            let boundary = if low < 1e-9 { 45e-12 } else { 40e-12 };
            let offset = point.get("offset");
            let captured = offset >= boundary - 20e-12;
            let from_operating_point = point.get("start") == point.get("stored");
            Some(match name {
                "q_end" if from_operating_point => 0.9,
                "q_end" | "q_high" => if captured { 1.8 } else { 0.0 },
                "q_low" => 0.0,
                "delay_rise" if captured => if offset >= boundary { 300e-12 } else { 340e-12 },
                _ => return None,
            })
        })
    }

    #[test]
    fn each_history_is_searched_and_one_that_cannot_end_is_a_finding() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let cell = "sky130_fd_sc_hd__dfxtp_2";
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        let bench = crate::measure::Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap();
        let template = Arc::new(crate::deck::Template::load(&root, "constraint").unwrap());
        let constraint = bench.cell.constraints[0].clone();
        let setup = ConstraintTable::setup(&bench, &constraint, 1.45e-15, "reltol=1e-4").unwrap();
        let index = vec![1e-11, 1.5e-9];
        let list = histories(false, Some(220.9e-12)).unwrap();
        let benches = list.iter().map(|history| (*history, ConstraintTable::measured(&bench, template.clone(), setup.clone(), &constraint, true, index.clone(), index.clone(), 1.45e-15).unwrap().with_history(*history))).collect();
        let mut group = Histories::new(cell, &[written(vec![])], vec![benches]).unwrap();
        let scratch = std::env::temp_dir().join(format!("imsettle-history-{}", std::process::id()));
        crate::engine::Engine::new(fake(), 2, scratch, None).run(&mut [&mut group]).unwrap();
        let values = group.finish().unwrap().pop().unwrap();
        for value in &values {
            match (value.operating_point, value.clock_low) {
                (true, _) => assert!(value.second.is_none() && value.failed.as_ref().is_some_and(|reason| reason.contains("near neither rail")), "{value:?}"),
                (false, low) => {
                    let expected = if low.is_some() { 45e-12 } else { 40e-12 };
                    let second = value.second.unwrap();
                    assert!(second >= expected && second - expected < search::RESOLUTION, "{value:?}");
                    // the short-low histories take the written settled delay, so they search pushout alone
                    assert_eq!(value.pass_fail.is_none(), low.is_some(), "{value:?}");
                }
            }
        }
    }

    /// dfrtp_1's release: Q captures D's 1 after a recovery from 20 ps on, 40 ps late until 40 ps, and
    /// keeps 0 after a removal from 20 ps on, straying 0.3 V until 40 ps; both 5 ps later with the
    /// clock low for less than 1 ns, and 8 ps later where the pin asserts after the clock's fall.
    fn fake_release(recovery: bool) -> crate::engine::fake::Fake {
        crate::engine::fake::Fake::new(move |name, point| {
            let short = if point.get("capture") - point.get("fall") < 1e-9 { 5e-12 } else { 0.0 };
            let after_fall = if point.get("before") > point.get("fall") { 8e-12 } else { 0.0 };
            let offset = point.get("offset") - short - after_fall;
            let captured = offset >= 20e-12;
            let high = captured == recovery;
            Some(match name {
                "q_end" => if high { 1.8 } else { 0.0 },
                "q_low" => 0.0,
                "q_high" if !recovery && captured => if offset < 40e-12 { 0.3 } else { 0.01 },
                "q_high" => 1.8,
                "delay_rise" if recovery && captured => if offset >= 40e-12 { 300e-12 } else { 340e-12 },
                _ => return None,
            })
        })
    }

    fn reset_bench() -> crate::measure::Bench {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let cell = "sky130_fd_sc_hd__dfrtp_1";
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        crate::measure::Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    /// The written table of a RESET_B check, 20 ps under pass-fail and 40 ps under its criterion,
    /// and its bench under each history.
    fn release(bench: &crate::measure::Bench, timing_type: &str, list: &[History]) -> (ConstraintTables, Vec<(History, Result<ConstraintTable>)>) {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let template = Arc::new(crate::deck::Template::load(&root, "constraint").unwrap());
        let index = vec![1e-11, 1.5e-9];
        let constraint = bench.cell.constraints.iter().find(|constraint| constraint.timing_type == timing_type).unwrap().clone();
        let setup = ConstraintTable::setup(bench, &constraint, 1.45e-15, "reltol=1e-4").unwrap();
        let benches = list.iter().map(|history| (*history, ConstraintTable::measured(bench, template.clone(), setup.clone(), &constraint, true, index.clone(), index.clone(), 1.45e-15).unwrap().with_history(*history))).collect();
        let mut table = written(vec![]);
        table.pin = "RESET_B".into();
        table.timing_type = timing_type.into();
        table.criterion = constraint.criterion.clone();
        table.pass_fail.values = vec![vec![20e-12; 2]; 2];
        table.second.values = vec![vec![40e-12; 2]; 2];
        if constraint.criterion == "disturbance" {
            table.settled = None;
        }
        (table, benches)
    }

    #[test]
    fn recovery_and_removal_are_searched_under_each_history_that_applies() {
        let bench = reset_bench();
        let list = histories(false, Some(220.9e-12)).unwrap();
        for (timing_type, recovery) in [("recovery_rising", true), ("removal_rising", false)] {
            let (table, benches) = release(&bench, timing_type, &list);
            let mut group = Histories::new(&bench.cell.name, &[table], vec![benches]).unwrap();
            let scratch = std::env::temp_dir().join(format!("imsettle-history-release-{}-{timing_type}", std::process::id()));
            crate::engine::Engine::new(fake_release(recovery), 2, scratch, None).run(&mut [&mut group]).unwrap();
            let values = group.finish().unwrap().pop().unwrap();
            assert_eq!(values.len(), 5);
            for value in &values {
                // the first clock edge stores D with the pin idle, so the asserted level cannot come from the operating point
                if value.operating_point {
                    assert!(value.second.is_none() && value.states.is_empty() && value.refused.as_ref().is_some_and(|reason| reason.contains("stores D with the pin idle")), "{value:?}");
                    continue;
                }
                // a short low clock searches the assertion with the clock high alone, and says so
                let (expected, states) = match value.clock_low {
                    Some(_) => (45e-12, vec!["D, asserted with CLK high"]),
                    None => (48e-12, vec!["D, asserted with CLK high", "D, asserted with CLK low"]),
                };
                assert_eq!(value.states, states, "{value:?}");
                assert_eq!(value.left_out.as_ref().is_some_and(|reason| reason.contains("D, asserted with CLK low not searched")), value.clock_low.is_some(), "{value:?}");
                let second = value.second.unwrap_or_else(|| panic!("{value:?}"));
                assert!(second >= expected && second - expected < search::RESOLUTION, "{recovery} {value:?}");
                // a removal's short-low search needs no reference, so it takes both criteria
                assert_eq!(value.pass_fail.is_none(), recovery && value.clock_low.is_some(), "{recovery} {value:?}");
            }
        }
    }

    #[test]
    fn a_refused_history_is_never_simulated() {
        let bench = reset_bench();
        let from_operating_point = History { operating_point: true, ..HISTORY };
        let (mut tables, mut benches) = (Vec::new(), Vec::new());
        for timing_type in ["recovery_rising", "removal_rising"] {
            let (table, mine) = release(&bench, timing_type, &[from_operating_point]);
            tables.push(table);
            benches.push(mine);
        }
        let mut group = Histories::new(&bench.cell.name, &tables, benches).unwrap();
        let scratch = std::env::temp_dir().join(format!("imsettle-history-refused-{}", std::process::id()));
        let mut engine = crate::engine::Engine::new(crate::engine::fake::Fake::new(|_, _| None), 1, scratch, None);
        engine.run(&mut [&mut group]).unwrap();
        assert_eq!(engine.stats.transients, 0);
        assert!(engine.simulator.decks.lock().unwrap().is_empty());
        for value in group.finish().unwrap().into_iter().flatten() {
            assert!(value.second.is_none() && value.pass_fail.is_none() && value.refused.is_some(), "{value:?}");
        }
    }

    #[test]
    fn the_later_history_must_cover_every_state() {
        let mut later = value(SETTLED_TIME, Some(40.2e-12));
        later.left_out = Some("D, asserted with CLK low not searched".into());
        let error = settled_pair(&written(vec![later])).unwrap_err().to_string();
        assert!(error.contains("covered some states alone"), "{error}");
    }
}
