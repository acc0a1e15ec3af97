use anyhow::{Context, Result, bail};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::results::{CapacitanceState, LeakageState, PinCapacitance};

/// Settling allowed after each move of the state sequence.
const SETTLE: f64 = 2e-9;
/// Slew index of the edges that set the state.
const SET_SLEW: f64 = 10e-12;

/// The state in which a pin moves: the stored level and the other input's level.
#[derive(Clone, Debug, PartialEq)]
pub struct Move {
    pub pin: String,
    pub rising: bool,
    pub stored: bool,
    pub side: bool,
}

fn level(on: bool) -> f64 {
    if on { 1.0 } else { 0.0 }
}

/// Times of the state sequence that the templates share: the clock stores the level at t1, the
/// inputs take their side levels from t2, and the measured move comes at t3. A latch's enable
/// passes the data from t1 instead, so where it stays high the data's side level is the stored one.
/// The data's move to its side level takes the ramp of its own direction, and t3 leaves room for
/// the longer one.
fn timeline(bench: &Bench, stored: bool, data_side: bool) -> [(&'static str, f64); 6] {
    let (rise, fall) = (bench.ramp(SET_SLEW, true), bench.ramp(SET_SLEW, false));
    let data = if data_side && !stored { rise } else { fall };
    let t1 = 0.5e-9;
    let t2 = t1 + rise + SETTLE;
    let t3 = t2 + 2.0 * fall + rise.max(fall) + SETTLE;
    [("set_rise", rise), ("set_fall", fall), ("set_data", data), ("t1", t1), ("t2", t2), ("t3", t3)]
}

/// Parameters of the sequence that ends with one pin's move.
fn sequence(bench: &Bench, clock: &str, moved: &Move) -> Vec<(&'static str, f64)> {
    let (clock_side, clock_last, data_side, data_last) = if moved.pin == clock {
        (level(!moved.rising), level(moved.rising), level(moved.side), level(moved.side))
    } else {
        (level(moved.side), level(moved.side), level(!moved.rising), level(moved.rising))
    };
    let mut pairs = timeline(bench, moved.stored, data_side > 0.5).to_vec();
    pairs.extend([
        ("stored", level(moved.stored)),
        ("clock_side", clock_side),
        ("clock_last", clock_last),
        ("data_side", data_side),
        ("data_last", data_last),
    ]);
    pairs
}

fn t3(bench: &Bench) -> f64 {
    timeline(bench, false, false)[5].1
}

fn loads(bench: &Bench, load: f64) -> String {
    bench.cell.outputs().map(|pin| format!("Cload_{0} {0} 0 {1}", pin.name, number(load))).collect::<Vec<_>>().join("\n")
}

/// Whether a state can stand. While a latch's enable is high its output follows the data, so a
/// stored level other than the data's is never reached. A flop holds any level.
pub fn possible(latch: bool, clock_high: bool, data_high: bool, stored: bool) -> bool {
    !(latch && clock_high && data_high != stored)
}

/// Every move of the clock and data pins, each from both stored levels and both side levels, where
/// the state before the move can stand.
pub fn moves(clock: &str, data: &str, latch: bool) -> Vec<Move> {
    let mut list = Vec::new();
    for pin in [clock, data] {
        for rising in [true, false] {
            for stored in [false, true] {
                for side in [false, true] {
                    let (clock_high, data_high) = if pin == clock { (!rising, side) } else { (side, !rising) };
                    if possible(latch, clock_high, data_high, stored) {
                        list.push(Move { pin: pin.to_string(), rising, stored, side });
                    }
                }
            }
        }
    }
    list
}

/// Levels of the clock, the data and the stored value of every leakage state that can stand.
pub fn leakage_states(latch: bool) -> Vec<(bool, bool, bool)> {
    let mut states = Vec::new();
    for clock_high in [false, true] {
        for data_high in [false, true] {
            for stored in [false, true] {
                if possible(latch, clock_high, data_high, stored) {
                    states.push((clock_high, data_high, stored));
                }
            }
        }
    }
    states
}

/// Liberty `when` of a move's state, for the report.
pub fn when(moved: &Move, clock: &str, data: &str, state: &str) -> String {
    let other = if moved.pin == clock { data } else { clock };
    let bang = |on: bool| if on { "" } else { "!" };
    format!("{}{other}&{}{state}", bang(moved.side), bang(moved.stored))
}

/// The largest capacitance of each edge; every state must have been measured.
pub fn worst(states: &[CapacitanceState]) -> Result<(f64, f64)> {
    let pick = |rising: bool| {
        states.iter().filter(|state| state.rising == rising).map(|state| state.farads).fold(None, |most: Option<f64>, value| Some(most.map_or(value, |m| m.max(value))))
    };
    match (pick(true), pick(false)) {
        (Some(rise), Some(fall)) if rise > 0.0 && fall > 0.0 => Ok((rise, fall)),
        _ => bail!("a pin needs a positive capacitance for both edges, from {} states", states.len()),
    }
}

pub struct Capacitance {
    label: String,
    cell: String,
    clock: String,
    data: String,
    state: String,
    moves: Vec<Move>,
    template: Arc<Template>,
    setup: Arc<Setup>,
    points: Vec<Point>,
    vdd: f64,
    found: Option<Vec<PinCapacitance>>,
}

impl Capacitance {
    pub fn new(bench: &Bench, template: Arc<Template>, clock: &str, data: &str, state: &str, slew: f64, load: f64) -> Capacitance {
        let setup = bench.setup(
            TABLE_OPTIONS,
            &[("clock", clock.to_string()), ("data", data.to_string()), ("output", state.to_string()), ("loads", loads(bench, load))],
        );
        let moves = moves(clock, data, bench.cell.latch.is_some());
        let points = moves
            .iter()
            .map(|moved| {
                let last_ramp = bench.ramp(slew, moved.rising);
                let mut pairs = sequence(bench, clock, moved);
                let stop = t3(bench) + last_ramp + SETTLE;
                pairs.extend([("clock_ramp", last_ramp), ("data_ramp", last_ramp), ("tstop", stop), ("tstep", time_step(last_ramp.max(transition_estimate(load))))]);
                Point::new(&pairs)
            })
            .collect();
        Capacitance {
            label: format!("{} pin capacitance", crate::kit::short_name(&bench.cell.name)),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            clock: clock.to_string(),
            data: data.to_string(),
            state: state.to_string(),
            moves,
            template,
            setup,
            points,
            vdd: bench.vdd(),
            found: None,
        }
    }

    pub fn finish(&self) -> Result<Vec<PinCapacitance>> {
        self.found.clone().context("pin capacitance was not measured")
    }
}

impl Group for Capacitance {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/pin_capacitance", self.cell)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        if self.found.is_some() {
            return Ok(vec![]);
        }
        Ok(self.points.iter().map(|point| Request { template: self.template.clone(), setup: self.setup.clone(), point: point.clone(), optional: vec![] }).collect())
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let mut found = Vec::new();
        for pin in [&self.clock, &self.data] {
            let name = if pin == &self.clock { "charge_clock" } else { "charge_data" };
            let states = self
                .moves
                .iter()
                .zip(&outcomes)
                .filter(|(moved, _)| &moved.pin == pin)
                .map(|(moved, outcome)| {
                    let state = when(moved, &self.clock, &self.data, &self.state);
                    let held = outcome.get("q_before").copied().context("no q_before")?;
                    kept_state(held, moved.stored, self.vdd).with_context(|| format!("pin {pin} in state {state}: {} did not hold the stored level before the move", self.state))?;
                    let charge = outcome.get(name).copied().with_context(|| format!("no {name}"))?;
                    Ok(CapacitanceState { when: state, rising: moved.rising, farads: charge.abs() / self.vdd })
                })
                .collect::<Result<Vec<_>>>()?;
            let (rise, fall) = worst(&states).with_context(|| format!("pin {pin}"))?;
            found.push(PinCapacitance { pin: pin.clone(), rise, fall, states });
        }
        self.found = Some(found);
        Ok(())
    }
}

/// Standing power of one state from the source currents: drawn from the high sources, and
/// returned through the low ones. The two agree when every current is accounted for.
pub fn standing_power(outcome: &Outcome, vdd: f64, clock_high: bool, data_high: bool) -> Result<(f64, f64)> {
    let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
    let mut high = get("i_vpwr")? + get("i_vpb")?;
    let mut low = get("i_vgnd")? + get("i_vnb")?;
    for (name, on) in [("i_clock", clock_high), ("i_data", data_high)] {
        if on { high += get(name)? } else { low += get(name)? }
    }
    // Currents flow out of a source's positive node as negative values.
    Ok((-vdd * high, vdd * low))
}

/// The output must stay within 10% of the supply of the rail that the state stored.
pub fn kept_state(output: f64, stored: bool, vdd: f64) -> Result<()> {
    let rail = if stored { vdd } else { 0.0 };
    if !((output - rail).abs() <= 0.1 * vdd) {
        bail!("{output:.4} V lies more than 10% of {vdd} V from its rail");
    }
    Ok(())
}

/// Leakage is a DC figure. A transient still draws current from slowly settling nets tens of
/// nanoseconds after the last edge, so the state is set by clock edges in a transient, and the
/// operating point is then solved from the voltages that it left.
pub struct Leakage {
    label: String,
    cell: String,
    states: Vec<(bool, bool, bool)>,
    names: (String, String, String),
    nets: Vec<String>,
    state_template: Arc<Template>,
    operating_template: Arc<Template>,
    state_setup: Arc<Setup>,
    operating_base: Setup,
    points: Vec<Point>,
    voltages: Option<Vec<Outcome>>,
    vdd: f64,
    found: Option<Vec<LeakageState>>,
}

/// gmin across every junction adds vdd times gmin to each off junction, 1.8 pA a junction at the
/// default 1e-12 S, which is more than the devices' own leakage; the operating point uses 1e-15 S.
/// At ff and -40 C the stacked inner nodes that the transient leaves far from their DC levels take
/// the Newton iteration up to 347 steps, past the default limit of 100, and every fallback of
/// ngspice restarts from zero volts, so the limit is raised to 2000 and the template refuses them.
pub const LEAKAGE_OPTIONS: &str = "reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=2000";

impl Leakage {
    pub fn new(bench: &Bench, state_template: &Template, operating_template: Arc<Template>, clock: &str, data: &str, state: &str, load: f64) -> Result<Leakage> {
        let text = std::fs::read_to_string(&bench.include)?;
        let mut nets: Vec<String> = crate::netlist::inner_nets(&text, &bench.cell.name)
            .with_context(|| format!("{}: no subcircuit {}", bench.include.display(), bench.cell.name))?
            .into_iter()
            .map(|net| format!("xdut.{net}"))
            .collect();
        nets.extend(bench.cell.outputs().map(|pin| pin.name.clone()));
        let measures = nets.iter().enumerate().map(|(k, net)| format!("meas tran node_{k} find v({net}) at={{{{read}}}}")).collect::<Vec<_>>().join("\n");
        let state_template = Arc::new(state_template.specialise(&[("node_measures", measures)])?);
        let mut base = vec![("clock", clock.to_string()), ("data", data.to_string()), ("loads", loads(bench, load))];
        let state_setup = bench.setup(TABLE_OPTIONS, &base);
        base.push(("output", state.to_string()));
        let operating_base = (*bench.setup(LEAKAGE_OPTIONS, &base)).clone();
        let states = leakage_states(bench.cell.latch.is_some());
        // The state stands from t3 on; the inner voltages are read just before the end.
        let stop = t3(bench);
        let points = states
            .iter()
            .map(|(clock_high, data_high, stored)| {
                let mut pairs = timeline(bench, *stored, *data_high).to_vec();
                pairs.extend([
                    ("stored", level(*stored)),
                    ("clock_side", level(*clock_high)),
                    ("data_side", level(*data_high)),
                    ("read", stop - 0.1e-9),
                    ("tstop", stop),
                    ("tstep", time_step(transition_estimate(load))),
                ]);
                Point::new(&pairs)
            })
            .collect();
        Ok(Leakage {
            label: format!("{} leakage", crate::kit::short_name(&bench.cell.name)),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            states,
            names: (clock.to_string(), data.to_string(), state.to_string()),
            nets,
            state_template,
            operating_template,
            state_setup,
            operating_base,
            points,
            voltages: None,
            vdd: bench.vdd(),
            found: None,
        })
    }

    pub fn nets(&self) -> &[String] {
        &self.nets
    }

    /// Position of a state in the bench's order, by the levels of clock, data and stored value.
    pub fn index(&self, clock_high: bool, data_high: bool, stored: bool) -> Option<usize> {
        self.states.iter().position(|state| *state == (clock_high, data_high, stored))
    }

    /// The operating point of one state, started from the voltages that its transient left. Each
    /// state gets its own setup, since each carries its own nodesets.
    pub fn operating_point(&self, index: usize, voltages: &Outcome) -> Result<Request> {
        let (clock_high, data_high, _) = *self.states.get(index).with_context(|| format!("{}: no state {index}", self.label))?;
        let nodesets = self
            .nets
            .iter()
            .enumerate()
            .map(|(k, net)| voltages.get(&format!("node_{k}")).map(|volts| format!(".nodeset v({net})={}", number(*volts))).with_context(|| format!("no voltage of {net}")))
            .collect::<Result<Vec<_>>>()?
            .join("\n");
        let mut setup = self.operating_base.clone();
        setup.values.insert("nodesets".into(), nodesets);
        Ok(Request {
            template: self.operating_template.clone(),
            setup: Arc::new(setup),
            point: Point::new(&[("clock_side", level(clock_high)), ("data_side", level(data_high))]),
            optional: vec![],
        })
    }

    /// Standing power of one state from its operating point, which must have kept the stored level.
    pub fn state(&self, index: usize, outcome: &Outcome) -> Result<LeakageState> {
        let (clock_high, data_high, stored) = *self.states.get(index).with_context(|| format!("{}: no state {index}", self.label))?;
        let bang = |on: bool| if on { "" } else { "!" };
        let (clock, data, state) = &self.names;
        let when = format!("{}{clock}&{}{data}&{}{state}", bang(clock_high), bang(data_high), bang(stored));
        let output = outcome.get("output").copied().context("no output voltage")?;
        kept_state(output, stored, self.vdd).with_context(|| format!("state {when}: the operating point lost the stored level of {state}"))?;
        let (power, ground_power) = standing_power(outcome, self.vdd, clock_high, data_high)?;
        Ok(LeakageState { when, power, ground_power })
    }

    pub fn finish(&self) -> Result<Vec<LeakageState>> {
        self.found.clone().context("leakage was not measured")
    }
}

impl Group for Leakage {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/leakage", self.cell)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        if self.found.is_some() {
            return Ok(vec![]);
        }
        match &self.voltages {
            None => Ok(self.points.iter().map(|point| Request { template: self.state_template.clone(), setup: self.state_setup.clone(), point: point.clone(), optional: vec![] }).collect()),
            Some(voltages) => voltages.iter().enumerate().map(|(index, outcome)| self.operating_point(index, outcome)).collect(),
        }
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        if self.voltages.is_none() {
            self.voltages = Some(outcomes);
            return Ok(());
        }
        self.found = Some(outcomes.iter().enumerate().map(|(index, outcome)| self.state(index, outcome)).collect::<Result<Vec<_>>>()?);
        Ok(())
    }
}

/// Second method for one pin and state: the delay of a resistor into the pin, against the same
/// resistor into a known capacitor. The ratio of the delays is the ratio of the capacitances.
pub struct ResistorDelay {
    label: String,
    cell: String,
    pub moved: Move,
    pub when: String,
    reference_farads: f64,
    template: Arc<Template>,
    setup: Arc<Setup>,
    point: Point,
    found: Option<f64>,
}

/// Resistor of the second method; with about 2 fF it gives some 100 ps, far above the 1 ps step.
const OHMS: f64 = 50e3;
const REFERENCE_FARADS: f64 = 2e-15;

impl ResistorDelay {
    pub fn new(bench: &Bench, template: Arc<Template>, clock: &str, data: &str, state: &str, moved: Move, load: f64) -> Result<ResistorDelay> {
        if !moved.rising {
            bail!("the resistor bench compares a rising pin with a rising reference");
        }
        let setup = bench.setup(
            TABLE_OPTIONS,
            &[
                ("clock", clock.to_string()),
                ("data", data.to_string()),
                ("loads", loads(bench, load)),
                ("pin", moved.pin.clone()),
                ("edge", "rise".to_string()),
                ("v_half", number(0.5 * bench.vdd())),
            ],
        );
        let mut pairs = sequence(bench, clock, &moved);
        let stop = t3(bench) + 20.0 * OHMS * REFERENCE_FARADS + SETTLE;
        let (clock_ohms, data_ohms) = if moved.pin == clock { (OHMS, 1.0) } else { (1.0, OHMS) };
        pairs.extend([
            ("step", 1e-12),
            ("ohms", OHMS),
            ("clock_ohms", clock_ohms),
            ("data_ohms", data_ohms),
            ("reference_farads", REFERENCE_FARADS),
            ("tstop", stop),
            ("tstep", 1e-12),
        ]);
        Ok(ResistorDelay {
            label: format!("{} pin {} by resistor delay", crate::kit::short_name(&bench.cell.name), moved.pin),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            when: when(&moved, clock, data, state),
            moved,
            reference_farads: REFERENCE_FARADS,
            template,
            setup,
            point: Point::new(&pairs),
            found: None,
        })
    }

    pub fn finish(&self) -> Result<f64> {
        self.found.context("the resistor bench did not run")
    }
}

/// Capacitance from the two delays of the same resistor.
pub fn from_delays(pin_delay: f64, reference_delay: f64, reference_farads: f64) -> Result<f64> {
    if !(pin_delay > 0.0 && reference_delay > 0.0 && reference_farads > 0.0) {
        bail!("delays {pin_delay:e} and {reference_delay:e} give no capacitance");
    }
    Ok(reference_farads * pin_delay / reference_delay)
}

impl Group for ResistorDelay {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/pin_resistor_delay", self.cell)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        Ok(Request::single(self.found.is_some(), &self.template, &self.setup, &self.point))
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let outcome = crate::engine::only(&outcomes)?;
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        self.found = Some(from_delays(get("pin_delay")?, get("reference_delay")?, self.reference_farads)?);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(rising: bool, farads: f64) -> CapacitanceState {
        CapacitanceState { when: String::new(), rising, farads }
    }

    #[test]
    fn the_largest_state_wins_in_either_order() {
        let first = [state(true, 1.0e-15), state(true, 2.0e-15), state(false, 3.0e-15), state(false, 1.5e-15)];
        let mut second = first.clone();
        second.reverse();
        assert_eq!(worst(&first).unwrap(), (2.0e-15, 3.0e-15));
        assert_eq!(worst(&second).unwrap(), (2.0e-15, 3.0e-15));
    }

    #[test]
    fn an_edge_without_states_fails() {
        assert!(worst(&[state(true, 1e-15)]).is_err());
        assert!(worst(&[]).is_err());
        assert!(worst(&[state(true, 1e-15), state(false, 0.0)]).is_err());
    }

    #[test]
    fn every_move_of_both_pins() {
        let list = moves("CLK", "D", false);
        assert_eq!(list.len(), 16);
        assert_eq!(when(&list[0], "CLK", "D", "Q"), "!D&!Q");
        assert_eq!(when(&list[15], "CLK", "D", "Q"), "CLK&Q");
    }

    fn named(list: &[Move], pin: &str, rising: bool) -> Vec<String> {
        list.iter().filter(|moved| moved.pin == pin && moved.rising == rising).map(|moved| when(moved, "GATE", "D", "Q")).collect()
    }

    #[test]
    fn a_latch_moves_only_from_states_that_stand() {
        let list = moves("GATE", "D", true);
        assert_eq!(list.len(), 12);
        // the enable rises from a closed latch in every state, and falls only where Q equals D
        assert_eq!(named(&list, "GATE", true), ["!D&!Q", "D&!Q", "!D&Q", "D&Q"]);
        assert_eq!(named(&list, "GATE", false), ["!D&!Q", "D&Q"]);
        // with the enable high, D moves away from the level that Q followed
        assert_eq!(named(&list, "D", true), ["!GATE&!Q", "GATE&!Q", "!GATE&Q"]);
        assert_eq!(named(&list, "D", false), ["!GATE&!Q", "!GATE&Q", "GATE&Q"]);
        assert_eq!(moves("GATE", "D", false).len(), 16);
    }

    #[test]
    fn a_latch_leaks_in_six_states_and_a_flop_in_eight() {
        let name = |(clock, data, stored): (bool, bool, bool)| format!("{}{}{}", u8::from(clock), u8::from(data), u8::from(stored));
        let flop: Vec<String> = leakage_states(false).into_iter().map(name).collect();
        assert_eq!(flop, ["000", "001", "010", "011", "100", "101", "110", "111"]);
        let latch: Vec<String> = leakage_states(true).into_iter().map(name).collect();
        assert_eq!(latch, ["000", "001", "010", "011", "100", "111"]);
    }

    #[test]
    fn the_kind_of_cell_comes_from_its_description() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        for (cell, states, moved) in [("dfxtp_2", 8, 16), ("dlxtp_1", 6, 12)] {
            let latch = crate::cell::Cell::load(&root, cell).unwrap().latch.is_some();
            assert_eq!((leakage_states(latch).len(), moves("C", "D", latch).len()), (states, moved), "{cell}");
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5: the 10 ps state edges rise in
    // 10 * 0.5 / 0.6 ps and fall in 10 * 0.5 / 0.4 ps, and the measured move at 0.1 ns likewise
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let cell = "sky130_fd_sc_hd__dfxtp_2";
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/unequal_spans.lib")).unwrap().header;
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        let bench = Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap();
        let template = |name: &str| Arc::new(Template::load(&root, name).unwrap());
        let close = |point: &Point, name: &str, expected: f64| assert!((point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}: {point:?}", point.get(name));
        let (rise, fall) = (10e-12 * 0.5 / 0.6, 10e-12 * 0.5 / 0.4);
        let set = |point: &Point| {
            close(point, "set_rise", rise);
            close(point, "set_fall", fall);
            let (stored, side) = (point.get("stored"), point.get("data_side"));
            if stored != side {
                close(point, "set_data", if side > stored { rise } else { fall });
            }
        };

        let capacitance = Capacitance::new(&bench, template("pin_capacitance"), "CLK", "D", "Q", 0.1e-9, 1e-15);
        assert_eq!(capacitance.points.len(), 16);
        for (moved, point) in capacitance.moves.iter().zip(&capacitance.points) {
            set(point);
            let last = 0.1e-9 * 0.5 / if moved.rising { 0.6 } else { 0.4 };
            close(point, "clock_ramp", last);
            close(point, "data_ramp", last);
        }
        assert!(capacitance.points.iter().any(|point| point.get("stored") > point.get("data_side")));
        assert!(capacitance.points.iter().any(|point| point.get("stored") < point.get("data_side")));

        let leakage = Leakage::new(&bench, &template("leakage_state"), template("leakage"), "CLK", "D", "Q", 1e-15).unwrap();
        assert_eq!(leakage.points.len(), 8);
        leakage.points.iter().for_each(set);
    }

    #[test]
    fn only_an_open_latch_forbids_a_stored_level() {
        assert!(possible(true, false, true, false));
        assert!(possible(true, true, true, true));
        assert!(!possible(true, true, true, false));
        assert!(!possible(true, true, false, true));
        assert!(possible(false, true, false, true));
    }

    #[test]
    fn the_stored_level_holds_within_ten_percent_of_its_rail() {
        // 10% of 1.8 V is 0.18 V
        assert!(kept_state(0.179, false, 1.8).is_ok());
        assert!(kept_state(0.181, false, 1.8).is_err());
        assert!(kept_state(1.621, true, 1.8).is_ok());
        assert!(kept_state(1.619, true, 1.8).is_err());
        assert!(kept_state(1.8, false, 1.8).is_err());
        assert!(kept_state(f64::NAN, true, 1.8).is_err());
    }

    #[test]
    fn supply_and_ground_power_of_one_state() {
        // 5 nA leaves VPWR, 1 nA the high clock; 5.5 nA returns in VGND, 0.5 nA in the low data pin
        let outcome: Outcome = [("i_vpwr", -5e-9), ("i_vpb", 0.0), ("i_vgnd", 5.5e-9), ("i_vnb", 0.0), ("i_clock", -1e-9), ("i_data", 0.5e-9)]
            .into_iter()
            .map(|(name, value)| (name.to_string(), value))
            .collect();
        let (power, ground) = standing_power(&outcome, 1.8, true, false).unwrap();
        assert!((power - 1.8 * 6e-9).abs() < 1e-20);
        assert!((ground - 1.8 * 6e-9).abs() < 1e-20);
        let (power, _) = standing_power(&outcome, 1.8, false, false).unwrap();
        assert!((power - 1.8 * 5e-9).abs() < 1e-20);
        let mut missing = outcome.clone();
        missing.remove("i_vnb");
        assert!(standing_power(&missing, 1.8, true, false).is_err());
    }
}
