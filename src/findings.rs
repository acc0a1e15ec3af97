use anyhow::{Context, Result, bail};

use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::measure::constraint::{BOUND_SECONDS, ConstraintTables};
use crate::measure::pulse_width::PulseWidths;
use crate::plot::{self, Series};
use crate::results::Results;
use crate::table::Table;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Verdict {
    Trusted,
    Optimistic,
    Pessimistic,
}

impl Verdict {
    pub fn name(self) -> &'static str {
        match self {
            Verdict::Trusted => "trusted",
            Verdict::Optimistic => "optimistic",
            Verdict::Pessimistic => "pessimistic",
        }
    }
}

/// A shipped constraint is trusted within the figure of ours, either way. Smaller than ours by more
/// is optimistic; larger by more is pessimistic, and a miss as well.
pub fn verdict(shipped: f64, ours: f64, figure: f64) -> Verdict {
    if shipped < ours - figure {
        Verdict::Optimistic
    } else if shipped > ours + figure {
        Verdict::Pessimistic
    } else {
        Verdict::Trusted
    }
}

/// The class of a constraint arc, which shares one figure.
pub fn class(timing_type: &str) -> &'static str {
    if timing_type.starts_with("setup") {
        "setup"
    } else if timing_type.starts_with("hold") {
        "hold"
    } else if timing_type.starts_with("recovery") {
        "recovery"
    } else {
        "removal"
    }
}

/// The figure of every class: the 2 ps within which the finer-bisection gate of verify holds each
/// grid value of ours. The findings are taken at grid points, where no interpolation enters.
pub const CLASS_FIGURE: f64 = BOUND_SECONDS;

#[derive(Clone, Debug)]
pub struct Finding {
    pub cell: String,
    pub arc: String,
    pub class: &'static str,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub shipped: f64,
    pub second: f64,
    pub pass_fail: f64,
    pub criterion: String,
    /// the capacitance on the captured output in the bench
    pub load: f64,
    pub verdict: Verdict,
}

/// Every constraint of ours at the kit's grid points, judged against the shipped value.
pub fn constraint_findings(shipped: &KitLibrary, results: &Results, figure: &dyn Fn(&str) -> f64) -> Result<Vec<Finding>> {
    let mut findings = Vec::new();
    for table in &results.constraints {
        let theirs = shipped.table(&results.cell, &table.pin, &table.related_pin, &table.timing_type, &table.table, Axes::RelatedConstrained)?.table;
        let class = class(&table.timing_type);
        for (i, clock_slew) in theirs.index_1.iter().enumerate() {
            for (j, data_slew) in theirs.index_2.iter().enumerate() {
                let place = || format!("{} {} {}: the kit's point ({clock_slew:e}, {data_slew:e}) lies outside our grid", results.cell, table.timing_type, table.table);
                let second = table.second.at(*clock_slew, *data_slew).with_context(place)?;
                let pass_fail = table.pass_fail.at(*clock_slew, *data_slew).with_context(place)?;
                let shipped_value = theirs.values[i][j];
                findings.push(Finding {
                    cell: results.cell.clone(),
                    arc: format!("{} {}->{} {}", table.timing_type, table.related_pin, table.pin, table.table),
                    class,
                    clock_slew: *clock_slew,
                    data_slew: *data_slew,
                    shipped: shipped_value,
                    second,
                    pass_fail,
                    criterion: table.criterion.clone(),
                    load: table.load,
                    verdict: verdict(shipped_value, second, figure(class)),
                });
            }
        }
    }
    Ok(findings)
}

/// The figure of the pulse widths: the pass-fail bracket at which every search ends.
pub const PULSE_FIGURE: f64 = crate::search::RESOLUTION;

/// One pulse width of ours at a slew that the kit ships, judged against the shipped value.
#[derive(Clone, Debug)]
pub struct PulseFinding {
    pub cell: String,
    /// pin and level, "RESET_B low"
    pub pulse: String,
    pub slew: f64,
    pub shipped: f64,
    pub ours: f64,
    /// the state whose width we wrote
    pub state: String,
    pub verdict: Verdict,
}

/// Every pulse width of ours at the kit's slews, judged against the shipped value.
pub fn pulse_findings(shipped: &KitLibrary, results: &Results, figure: f64) -> Result<Vec<PulseFinding>> {
    let mut findings = Vec::new();
    for pulse in &results.pulses {
        let name = crate::measure::pulse_width::constraint_name(&pulse.level)?;
        let theirs = shipped.table(&results.cell, &pulse.pin, &pulse.pin, &pulse.timing_type, name, Axes::Related)?.table;
        findings.extend(pulse_points(&results.cell, pulse, &theirs, figure)?);
    }
    Ok(findings)
}

/// The findings of one pulse against the kit's table of it, at the kit's slews alone. Our axis holds
/// every slew of the kit's and the midpoints added between them, so the state that set each value
/// is known at every shipped slew.
pub fn pulse_points(cell: &str, pulse: &PulseWidths, theirs: &Table, figure: f64) -> Result<Vec<PulseFinding>> {
    let label = format!("{} {}", pulse.pin, pulse.level);
    if pulse.worst_states.len() != pulse.table.index_1.len() {
        bail!("{cell} {label}: {} states for {} slews", pulse.worst_states.len(), pulse.table.index_1.len());
    }
    let mut findings = Vec::new();
    for (slew, row) in theirs.index_1.iter().zip(&theirs.values) {
        let index = pulse.table.index_1.iter().position(|ours| ours == slew).with_context(|| format!("{cell} {label}: the kit's slew {slew:e} is not one of ours"))?;
        let (ours, shipped) = (pulse.table.values[index][0], row[0]);
        if !ours.is_finite() || !shipped.is_finite() {
            bail!("{cell} {label}: at slew {slew:e} ours is {ours} and the kit's {shipped}");
        }
        findings.push(PulseFinding { cell: cell.to_string(), pulse: label.clone(), slew: *slew, shipped, ours, state: pulse.worst_states[index].clone(), verdict: verdict(shipped, ours, figure) });
    }
    Ok(findings)
}

/// Clock-to-Q against the offset for one edge of the constrained pin, on a semi-log plot: the setup
/// bench's captures of the new level and the hold bench's captures of the prior one, both placed
/// by the time that data leads the clock.
pub fn sweep_plot(cell: &str, setup: &ConstraintTables, hold: &ConstraintTables) -> Result<String> {
    if setup.table != hold.table || !setup.timing_type.starts_with("setup") || !hold.timing_type.starts_with("hold") {
        bail!("a sweep plot needs the setup and hold tables of one edge, not {} {} and {} {}", setup.timing_type, setup.table, hold.timing_type, hold.table);
    }
    let branch = |table: &ConstraintTables, sign: f64| -> Vec<(f64, f64)> {
        let mut points: Vec<(f64, f64)> = table.sweep.points.iter().filter(|point| point.captured).filter_map(|point| point.delay.map(|delay| (sign * point.offset * 1e12, delay))).collect();
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        points
    };
    let edge = if setup.table == "rise_constraint" { "rising" } else { "falling" };
    plot::semilog(
        &format!("{cell}: clock-to-Q against the offset, {} {edge}, clock slew {:.3} ns, data slew {:.3} ns", setup.pin, setup.sweep.clock_slew * 1e9, setup.sweep.data_slew * 1e9),
        "data leads the clock by (ps)",
        "clock-to-Q (s)",
        &[
            Series { name: "new level captured".into(), colour: "#1f5fa8", points: branch(setup, 1.0), joined: true },
            Series { name: "prior level kept".into(), colour: "#c0392b", points: branch(hold, -1.0), joined: true },
        ],
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn verdicts_just_inside_and_past_the_figure_both_ways() {
        let figure = 3e-12;
        assert_eq!(verdict(50e-12, 52.9e-12, figure), Verdict::Trusted);
        assert_eq!(verdict(50e-12, 53.1e-12, figure), Verdict::Optimistic);
        assert_eq!(verdict(56e-12, 53.1e-12, figure), Verdict::Trusted);
        assert_eq!(verdict(56.2e-12, 53.1e-12, figure), Verdict::Pessimistic);
        // a shipped value far on the safe side is a miss too
        assert_eq!(verdict(200e-12, 50e-12, 30e-12), Verdict::Pessimistic);
        assert_eq!(verdict(-40e-12, -28e-12, figure), Verdict::Optimistic);
    }

    fn widths(values: [f64; 3], states: [&str; 3]) -> PulseWidths {
        PulseWidths {
            pin: "RESET_B".into(),
            timing_type: "min_pulse_width".into(),
            level: "low".into(),
            output: "Q".into(),
            load: 1.45e-15,
            table: Table::new(vec![1e-11, 5e-10, 1.5e-9], vec![], values.iter().map(|value| vec![*value]).collect()).unwrap(),
            worst_states: states.iter().map(|state| state.to_string()).collect(),
            searches: vec![],
            added: vec![],
            centres: vec![],
        }
    }

    #[test]
    fn each_shipped_pulse_width_gets_a_verdict_and_its_state() {
        // shipped 200 ps, 800 ps and 100 ps against ours just inside, just past and far from the figure
        let theirs = Table::new(vec![1e-11, 5e-10, 1.5e-9], vec![], vec![vec![200e-12], vec![800e-12], vec![100e-12]]).unwrap();
        let ours = widths([200.09e-12, 799.89e-12, 400e-12], ["CLK&D&IQ", "!CLK&D&IQ", "CLK&!D&IQ"]);
        let found = pulse_points("sky130_fd_sc_hd__dfrtp_1", &ours, &theirs, PULSE_FIGURE).unwrap();
        let seen: Vec<(f64, &str, Verdict)> = found.iter().map(|finding| (finding.slew, finding.state.as_str(), finding.verdict)).collect();
        assert_eq!(seen, [(1e-11, "CLK&D&IQ", Verdict::Trusted), (5e-10, "!CLK&D&IQ", Verdict::Pessimistic), (1.5e-9, "CLK&!D&IQ", Verdict::Optimistic)]);
        assert_eq!(found[0].pulse, "RESET_B low");
        let just = widths([200.11e-12, 800e-12, 100e-12], ["CLK&D&IQ"; 3]);
        assert_eq!(pulse_points("c", &just, &theirs, PULSE_FIGURE).unwrap()[0].verdict, Verdict::Optimistic);
    }

    #[test]
    fn an_added_slew_between_the_kits_gets_no_finding() {
        let theirs = Table::new(vec![1e-11, 5e-10, 1.5e-9], vec![], vec![vec![200e-12], vec![800e-12], vec![100e-12]]).unwrap();
        let mut ours = widths([200e-12, 800e-12, 100e-12], ["CLK&D&IQ", "!CLK&D&IQ", "CLK&!D&IQ"]);
        ours.table = Table::new(vec![1e-11, 5e-10, 1e-9, 1.5e-9], vec![], vec![vec![200e-12], vec![800e-12], vec![900e-12], vec![100e-12]]).unwrap();
        ours.worst_states.insert(2, "CLK&D&!IQ".into());
        let found = pulse_points("c", &ours, &theirs, PULSE_FIGURE).unwrap();
        let seen: Vec<(f64, f64, &str)> = found.iter().map(|finding| (finding.slew, finding.ours, finding.state.as_str())).collect();
        assert_eq!(seen, [(1e-11, 200e-12, "CLK&D&IQ"), (5e-10, 800e-12, "!CLK&D&IQ"), (1.5e-9, 100e-12, "CLK&!D&IQ")]);
    }

    #[test]
    fn a_pulse_width_off_the_kit_grid_or_without_its_states_fails() {
        let theirs = Table::new(vec![1e-11, 5e-10, 1.5e-9], vec![], vec![vec![200e-12], vec![800e-12], vec![100e-12]]).unwrap();
        let mut short = widths([200e-12, 800e-12, 100e-12], ["CLK&D&IQ"; 3]);
        short.worst_states.pop();
        assert!(pulse_points("c", &short, &theirs, PULSE_FIGURE).unwrap_err().to_string().contains("2 states for 3 slews"));
        let mut moved = widths([200e-12, 800e-12, 100e-12], ["CLK&D&IQ"; 3]);
        moved.table.index_1[1] = 6e-10;
        assert!(pulse_points("c", &moved, &theirs, PULSE_FIGURE).unwrap_err().to_string().contains("the kit's slew 5e-10 is not one of ours"));
        let mut garbled = theirs.clone();
        garbled.values[2][0] = f64::NAN;
        assert!(pulse_points("c", &widths([200e-12, 800e-12, 100e-12], ["CLK&D&IQ"; 3]), &garbled, PULSE_FIGURE).is_err());
    }

    #[test]
    fn classes_of_constraint_arcs() {
        assert_eq!(class("setup_falling"), "setup");
        assert_eq!(class("hold_rising"), "hold");
        assert_eq!(class("removal_rising"), "removal");
        assert_eq!(class("recovery_rising"), "recovery");
    }

    #[test]
    fn recovery_and_removal_get_a_verdict_at_every_shipped_point() {
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let shipped = KitLibrary::read(&kit.liberty("tt_025C_1v80")).unwrap();
        let cell = "sky130_fd_sc_hd__dfrtp_1";
        // ours a flat 0 ps on the kit's grid, so each verdict follows the shipped value's sign
        let ours = |timing_type: &str| {
            let grid = shipped.table(cell, "RESET_B", "CLK", timing_type, "rise_constraint", Axes::RelatedConstrained).unwrap().table;
            let flat = crate::table::Table::new(grid.index_1.clone(), grid.index_2.clone(), vec![vec![0.0; grid.index_2.len()]; grid.index_1.len()]).unwrap();
            ConstraintTables {
                pin: "RESET_B".into(),
                related_pin: "CLK".into(),
                timing_type: timing_type.into(),
                table: "rise_constraint".into(),
                criterion: "pushout".into(),
                output: "Q".into(),
                load: 1.7e-15,
                pass_fail: flat.clone(),
                second: flat,
                settled: None,
                added: [vec![], vec![]],
                centres: vec![],
                sweep: crate::measure::constraint::Sweep { clock_slew: 1e-11, data_slew: 1e-11, points: vec![] },
                simulated: 0,
                history: vec![],
            }
        };
        let results = Results { cell: cell.into(), constraints: vec![ours("recovery_rising"), ours("removal_rising")], ..Default::default() };
        let found = constraint_findings(&shipped, &results, &|_| CLASS_FIGURE).unwrap();
        assert_eq!(found.len(), 18);
        for (class, timing_type) in [("recovery", "recovery_rising"), ("removal", "removal_rising")] {
            let mine: Vec<&Finding> = found.iter().filter(|finding| finding.class == class).collect();
            assert_eq!(mine.len(), 9);
            for finding in mine {
                assert!(finding.arc.starts_with(&format!("{timing_type} CLK->RESET_B rise_constraint")), "{}", finding.arc);
                let expected = if finding.shipped.abs() <= CLASS_FIGURE { Verdict::Trusted } else if finding.shipped < 0.0 { Verdict::Optimistic } else { Verdict::Pessimistic };
                assert_eq!(finding.verdict, expected, "{finding:?}");
            }
        }
        // a table of ours that the shipped library does not hold fails
        let mut stray = results.clone();
        stray.constraints[0].table = "fall_constraint".into();
        assert!(constraint_findings(&shipped, &stray, &|_| CLASS_FIGURE).is_err());
    }
}
