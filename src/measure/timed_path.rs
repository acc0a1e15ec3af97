use anyhow::{Context, Result, bail};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS};
use crate::deck::{Point, Setup, Template};
use crate::engine::{Group, Outcome, Request};
use crate::paths::Arrival;

pub const FLOP: &str = "sky130_fd_sc_hd__dfxtp_2";
pub const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
pub const RESET: &str = "sky130_fd_sc_hd__dfrtp_1";
pub const SET: &str = "sky130_fd_sc_hd__dfsbp_1";

/// A cell of the path, the placeholder of the netlist that the deck includes for it, and the port
/// order that templates/timed_path.sp writes for its instances.
#[derive(Debug, Clone, Copy)]
pub struct PathCell {
    pub name: &'static str,
    pub include: &'static str,
    pub ports: &'static [&'static str],
}

/// Every cell of the path, the flop first, whose bench gives the deck-wide values.
pub const CELLS: [PathCell; 4] = [
    PathCell { name: FLOP, include: "netlist", ports: &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"] },
    PathCell { name: LATCH, include: "latch", ports: &["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"] },
    PathCell { name: RESET, include: "reset", ports: &["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"] },
    PathCell { name: SET, include: "set", ports: &["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"] },
];

/// Inputs that the bench drives itself. Every asynchronous pin gets an idle source, whose node is
/// named after the pin as the instances of the template connect it.
const DRIVEN: [&str; 3] = ["CLK", "D", "GATE"];

/// Clock period of the bench and of the OpenSTA run. The arrivals do not depend on it as long as
/// every stage settles within a period, and 4 ns leaves room for the slow corner.
pub const PERIOD: f64 = 4e-9;

/// Position of the clock slew on the kit's slew axis of the dfxtp_2 clock arc (0.122 ns at tt).
/// The first entry, 10 ps, is sharper than any clock net delivers and hides the slew axis, while a
/// grid value lets both tools see exactly the same edge at the clock pins.
pub const CLOCK_SLEW_INDEX: usize = 3;

/// Largest time step. The output edges of the path take 20 ps or more, and the table benches
/// take a twentieth of the output edge.
pub const TIME_STEP: f64 = 1e-12;

const START: f64 = 0.5e-9;

/// Each measure of the bench, the pins whose arrival it gives and its edge. L1/Q and U3/D are one
/// net with an ideal wire.
const MEASURES: [(&str, &[&str], bool); 6] = [
    ("u2_d_rise", &["U2/D"], true),
    ("u2_d_fall", &["U2/D"], false),
    ("l1_q_rise", &["L1/Q", "U3/D"], true),
    ("l1_q_fall", &["L1/Q", "U3/D"], false),
    ("s1_d_rise", &["S1/D"], true),
    ("s1_d_fall", &["S1/D"], false),
];

/// Deck-wide values: those of the flop's bench, with the netlists of the other cells and the idle
/// sources of their asynchronous pins added. The benches come in the order of CELLS.
pub fn setup(benches: &[&Bench]) -> Result<Arc<Setup>> {
    let names: Vec<&str> = benches.iter().map(|bench| bench.cell.name.as_str()).collect();
    let expected: Vec<&str> = CELLS.iter().map(|cell| cell.name).collect();
    if names != expected {
        bail!("the timed path takes the benches of {}, in that order, not of {}", expected.join(", "), names.join(", "));
    }
    let flop = benches[0];
    for (bench, cell) in benches.iter().zip(CELLS) {
        if bench.ports != cell.ports {
            bail!("{}: {} has ports {}, and templates/timed_path.sp connects {}", bench.netlist.path.display(), bench.cell.name, bench.ports.join(" "), cell.ports.join(" "));
        }
        if bench.corner != flop.corner || bench.header.thresholds != flop.header.thresholds || bench.header.slew_derate_from_library != flop.header.slew_derate_from_library {
            bail!("the benches of {} and {} differ in corner, thresholds or slew derate", flop.cell.name, bench.cell.name);
        }
    }

    let idle: Vec<String> = benches.iter().map(|bench| bench.idle_sources(&DRIVEN)).filter(|lines| !lines.is_empty()).collect();
    let mut extra: Vec<(&str, String)> = benches.iter().zip(CELLS).skip(1).map(|(bench, cell)| (cell.include, bench.include.display().to_string())).collect();
    extra.push(("idle", idle.join("\n")));
    let mut setup = (*flop.setup(TABLE_OPTIONS, &extra)).clone();
    setup.inputs.extend(benches.iter().skip(1).map(|bench| bench.include.clone()));
    Ok(Arc::new(setup))
}

/// The arrivals of one transient. Each must be positive and come within a period of its edge.
pub fn arrivals(outcome: &Outcome, period: f64) -> Result<Vec<Arrival>> {
    let mut found = Vec::new();
    for (name, pins, rising) in MEASURES {
        let seconds = *outcome.get(name).with_context(|| format!("no {name}"))?;
        if !(seconds > 0.0 && seconds < period) {
            bail!("{name} is {seconds:e} s, not between zero and the period of {period:e} s");
        }
        found.extend(pins.iter().map(|pin| Arrival { pin: pin.to_string(), rising, seconds }));
    }
    Ok(found)
}

/// One transient of the path of tcl/paths.v, with a rising and a falling launch at each stage.
pub struct TimedPath {
    label: String,
    template: Arc<Template>,
    setup: Arc<Setup>,
    point: Point,
    found: Option<Vec<Arrival>>,
}

impl TimedPath {
    /// `clock_slew` is a table index, turned into the full ramp by the library's thresholds.
    pub fn new(flop: &Bench, template: Arc<Template>, setup: Arc<Setup>, clock_slew: f64) -> TimedPath {
        let (rise, fall) = (flop.ramp(clock_slew, true), flop.ramp(clock_slew, false));
        let edge = |number: f64| START + number * PERIOD;
        let point = Point::new(&[
            ("start", START),
            ("period", PERIOD),
            ("clk_rise_ramp", rise),
            ("clk_fall_ramp", fall),
            ("data_rise_ramp", rise),
            ("data_fall_ramp", fall),
            ("edge_1", edge(1.0)),
            ("edge_2", edge(2.0)),
            ("edge_3", edge(3.0)),
            ("tstop", edge(4.0)),
            ("tstep", TIME_STEP),
        ]);
        TimedPath { label: format!("timed paths at {}", flop.corner.name), template, setup, point, found: None }
    }

    pub fn finish(&self) -> Result<Vec<Arrival>> {
        self.found.clone().with_context(|| format!("{}: not measured", self.label))
    }
}

impl Group for TimedPath {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        "paths/timed_path".into()
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        Ok(Request::single(self.found.is_some(), &self.template, &self.setup, &self.point))
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let outcome = crate::engine::only(&outcomes)?;
        self.found = Some(arrivals(outcome, PERIOD).with_context(|| format!("point {}", self.point.key()))?);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::{BTreeMap, BTreeSet};
    use std::path::PathBuf;

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    const GOOD: [(&str, f64); 6] = [("u2_d_rise", 3.3e-10), ("u2_d_fall", 3.5e-10), ("l1_q_rise", 6.5e-10), ("l1_q_fall", 5.7e-10), ("s1_d_rise", 3.9e-10), ("s1_d_fall", 4.3e-10)];

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// Benches of the cells of the path at tt, on a header of 20 to 80% rising and 30 to 70% falling
    /// slews at derate 0.5.
    fn benches(cells: &[&str]) -> Vec<Bench> {
        let root = root();
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/unequal_spans.lib")).unwrap().header;
        let models = crate::device_models::lean(&kit, "tt").unwrap();
        cells
            .iter()
            .map(|cell| {
                let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
                Bench::new(corner.clone(), header.clone(), models.clone(), netlist, std::env::temp_dir(), crate::cell::Cell::load(&root, cell).unwrap()).unwrap()
            })
            .collect()
    }

    fn all() -> Vec<Bench> {
        benches(&CELLS.map(|cell| cell.name))
    }

    #[test]
    fn each_place_gives_its_pins_and_edges() {
        let found = arrivals(&outcome(&GOOD), PERIOD).unwrap();
        assert_eq!(found.len(), 8);
        let at = |pin: &str, rising: bool| found.iter().find(|arrival| arrival.pin == pin && arrival.rising == rising).unwrap().seconds;
        assert_eq!((at("U2/D", true), at("U2/D", false)), (3.3e-10, 3.5e-10));
        assert_eq!((at("L1/Q", true), at("U3/D", true)), (6.5e-10, 6.5e-10));
        assert_eq!((at("L1/Q", false), at("U3/D", false)), (5.7e-10, 5.7e-10));
        assert_eq!((at("S1/D", true), at("S1/D", false)), (3.9e-10, 4.3e-10));
    }

    #[test]
    fn a_missing_or_misplaced_arrival_fails() {
        for (index, (name, _)) in GOOD.iter().enumerate() {
            let mut pairs = GOOD.to_vec();
            pairs.remove(index);
            assert!(arrivals(&outcome(&pairs), PERIOD).unwrap_err().to_string().contains(&format!("no {name}")));
        }
        for place in [2, 5] {
            for bad in [0.0, -1e-10, PERIOD, 1.5 * PERIOD, f64::NAN] {
                let mut pairs = GOOD.to_vec();
                pairs[place].1 = bad;
                assert!(arrivals(&outcome(&pairs), PERIOD).is_err(), "{place} {bad}");
            }
        }
    }

    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let flop = benches(&[FLOP]).pop().unwrap();
        let template = Arc::new(Template::load(&root(), "timed_path").unwrap());
        let setup = flop.setup(TABLE_OPTIONS, &[]);
        let path = TimedPath::new(&flop, template, setup, 0.1e-9);
        for (name, expected) in [("clk_rise_ramp", 0.1e-9 * 0.5 / 0.6), ("clk_fall_ramp", 0.1e-9 * 0.5 / 0.4), ("data_rise_ramp", 0.1e-9 * 0.5 / 0.6), ("data_fall_ramp", 0.1e-9 * 0.5 / 0.4)] {
            assert!((path.point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}", path.point.get(name));
        }
    }

    #[test]
    fn the_template_measures_what_the_bench_reads() {
        let template = Template::load(&root(), "timed_path").unwrap();
        let names: Vec<&str> = MEASURES.iter().map(|(name, _, _)| *name).collect();
        assert_eq!(template.results(), names);
    }

    #[test]
    fn the_benches_must_come_whole_and_in_order() {
        let whole = all();
        let [flop, latch, reset, set] = &whole[..] else { unreachable!() };
        assert!(setup(&[flop, latch, reset, set]).is_ok());
        for wrong in [vec![flop, latch, set, reset], vec![flop, latch, reset], vec![flop, latch, reset, set, set], vec![latch, flop, reset, set]] {
            assert!(setup(&wrong).unwrap_err().to_string().contains("in that order"));
        }
        // a netlist whose ports come in another order than the template writes
        let mut moved = benches(&[RESET]).pop().unwrap();
        moved.ports.swap(0, 1);
        assert!(setup(&[flop, latch, &moved, set]).unwrap_err().to_string().contains("templates/timed_path.sp connects"));
        let mut other = benches(&[SET]).pop().unwrap();
        other.header.thresholds.input_rise = 40.0;
        assert!(setup(&[flop, latch, reset, &other]).unwrap_err().to_string().contains("differ"));
    }

    /// Instance name to pin to net, nets in lower case because ngspice reads them so.
    type Connections = BTreeMap<String, BTreeMap<String, String>>;

    /// The instances of tcl/paths.v, one a line.
    fn verilog(text: &str) -> Connections {
        let mut found = Connections::new();
        for line in text.lines().map(str::trim).filter(|line| line.starts_with("sky130_fd_sc_hd__")) {
            let (head, pins) = line.split_once('(').unwrap();
            let words: Vec<&str> = head.split_whitespace().collect();
            let [_, instance] = words[..] else { panic!("{line}") };
            let pins = pins.trim_end_matches(';').trim_end_matches(')');
            let connections = pins
                .split(',')
                .map(|pair| {
                    let (pin, net) = pair.trim().trim_start_matches('.').trim_end_matches(')').split_once('(').unwrap();
                    (pin.to_string(), net.to_lowercase())
                })
                .collect();
            found.insert(instance.to_string(), connections);
        }
        found
    }

    /// The subcircuit instances of a deck, their pins named by the port orders of CELLS, without
    /// the supplies.
    fn spice(deck: &str) -> Connections {
        let mut found = Connections::new();
        for line in deck.lines().filter(|line| line.starts_with('X')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let (subcircuit, nodes) = words[1..].split_last().unwrap();
            let cell = CELLS.iter().find(|cell| cell.name == *subcircuit).unwrap_or_else(|| panic!("{line}"));
            assert_eq!(nodes.len(), cell.ports.len(), "{line}");
            let mut connections = BTreeMap::new();
            for (port, node) in cell.ports.iter().zip(nodes) {
                if ["VGND", "VNB", "VPB", "VPWR"].contains(port) {
                    assert_eq!(port, node, "{line}");
                } else {
                    connections.insert(port.to_string(), node.to_lowercase());
                }
            }
            found.insert(words[0][1..].to_string(), connections);
        }
        found
    }

    /// Nets held by a DC source to ground, with its value, the supplies left out.
    fn held(deck: &str) -> BTreeMap<String, String> {
        deck.lines()
            .filter(|line| line.starts_with('V'))
            .filter_map(|line| match line.split_whitespace().collect::<Vec<_>>()[..] {
                [_, net, "0", value] if !["VGND", "VNB", "VPB", "VPWR"].contains(&net) => Some((net.to_lowercase(), value.to_string())),
                _ => None,
            })
            .collect()
    }

    #[test]
    fn the_deck_places_the_instances_of_the_design_with_every_asynchronous_pin_idle() {
        let root = root();
        let benches = all();
        let setup = setup(&benches.iter().collect::<Vec<_>>()).unwrap();
        let template = Template::load(&root, "timed_path").unwrap();
        let path = TimedPath::new(&benches[0], Arc::new(template.clone()), setup.clone(), 0.1e-9);
        let deck = crate::deck::render(&template, &setup, &[path.point.clone()]).unwrap();

        // the same instances, pins and nets as the Verilog
        let design = verilog(&std::fs::read_to_string(root.join(crate::paths::DESIGN)).unwrap());
        assert_eq!(design.keys().collect::<Vec<_>>(), ["L1", "R1", "S1", "U1", "U2", "U3"]);
        assert_eq!(spice(&deck), design);

        // each netlist included once
        for bench in &benches {
            assert_eq!(deck.matches(&format!(".include \"{}\"", bench.include.display())).count(), 1, "{}", bench.cell.name);
        }

        // every asynchronous pin held at its idle level
        let held = held(&deck);
        for (bench, instance) in benches.iter().skip(2).zip(["R1", "S1"]) {
            assert!(!bench.function.asynchronous.is_empty());
            for pin in &bench.function.asynchronous {
                let net = &design[instance][&pin.pin];
                assert_eq!(held.get(net).map(String::as_str), Some(if pin.inactive() { "{vdd}" } else { "0" }), "{instance}/{}", pin.pin);
            }
        }

        // OpenSTA ties the same ports high by case analysis
        let script = std::fs::read_to_string(root.join(crate::paths::SCRIPT)).unwrap();
        let line = script.lines().find(|line| line.starts_with("set_case_analysis 1 [get_ports {")).unwrap();
        let tied: BTreeSet<String> = line.split('{').nth(1).unwrap().split('}').next().unwrap().split_whitespace().map(str::to_lowercase).collect();
        let high: BTreeSet<String> = held.iter().filter(|(_, value)| *value == "{vdd}").map(|(net, _)| net.clone()).collect();
        assert_eq!(tied, high);
        assert_eq!(tied, BTreeSet::from(["gate".to_string(), "reset_b".to_string(), "set_b".to_string()]));
    }

    #[test]
    fn every_place_of_opensta_is_measured_by_the_bench() {
        let measured: BTreeSet<&str> = MEASURES.iter().flat_map(|(_, pins, _)| pins.iter().copied()).collect();
        let compared: BTreeSet<&str> = crate::paths::PLACES.iter().map(|place| place.pin).collect();
        assert_eq!(measured, compared);
        for (_, _, rising) in MEASURES {
            assert_eq!(MEASURES.iter().filter(|(_, _, edge)| *edge == rising).count(), 3);
        }
    }
}
