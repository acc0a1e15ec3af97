use anyhow::{Context, Result, bail};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::function::{Function, Levels, SideState, combinations, idle_levels, standing_states};
use crate::results::{CapacitanceState, LeakageState, PinCapacitance};

/// Settling allowed after each move of the state sequence.
const SETTLE: f64 = 2e-9;
/// Slew index of the edges that set the state.
const SET_SLEW: f64 = 10e-12;

/// The state in which a pin moves: the levels of the other inputs and the stored value.
#[derive(Clone, Debug, PartialEq)]
pub struct Move {
    pub pin: String,
    pub rising: bool,
    pub stored: bool,
    pub side: Levels,
}

impl Move {
    /// Levels of every input before the move, or after it.
    pub fn levels(&self, after: bool) -> Levels {
        let mut levels = self.side.clone();
        levels.insert(self.pin.clone(), self.rising == after);
        levels
    }
}

fn level(on: bool) -> f64 {
    if on { 1.0 } else { 0.0 }
}

/// How the input sources of a bench go on once the state is set.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Ending {
    /// every input takes its last level at t3
    Move,
    /// the state stands to the end
    Stand,
    /// as Move, each input driven through a resistor of its own
    Resistor,
}

/// A source for each input, in the description's order. The clock stores at t1 and takes its side
/// level at t2. Every other input starts at its first level and takes its side level two falling
/// ramps after t2, so that an asynchronous pin is asserted only after the clock has stored.
fn sources(function: &Function, ending: Ending) -> String {
    let mut lines = Vec::new();
    let mut resistors = Vec::new();
    for pin in &function.inputs {
        let setting = if *pin == function.clock {
            format!("0 0 {{t1}} 0 {{t1+set_rise}} {{vdd}} {{t2}} {{vdd}} {{t2+set_fall}} {{side_{pin}*vdd}}")
        } else {
            format!("0 {{first_{pin}*vdd}} {{t2+2*set_fall}} {{first_{pin}*vdd}} {{t2+2*set_fall+set_{pin}}} {{side_{pin}*vdd}}")
        };
        let last = format!("{{t3}} {{side_{pin}*vdd}} {{t3+ramp_{pin}}} {{last_{pin}*vdd}}");
        match ending {
            Ending::Stand => lines.push(format!("Vin_{pin} {pin} 0 pwl({setting})")),
            Ending::Move => lines.push(format!("Vin_{pin} {pin} 0 pwl({setting} {last})")),
            Ending::Resistor => {
                lines.push(format!("Vin_{pin} {pin}_drive 0 pwl({setting} {last})"));
                resistors.push(format!("Rin_{pin} {pin}_drive {pin} {{ohms_{pin}}}"));
            }
        }
    }
    lines.extend(resistors);
    lines.join("\n")
}

/// Levels of the inputs other than the clock while the clock stores at t1: every asynchronous pin
/// idle, and the data at the first levels whose capture stores `stored` whatever was stored before.
fn first_levels(function: &Function, stored: bool) -> Result<Levels> {
    let idle = idle_levels(function, &[]);
    let data: Vec<String> = function.inputs.iter().filter(|pin| **pin != function.clock && !idle.contains_key(*pin)).cloned().collect();
    for mut levels in combinations(&data) {
        levels.extend(idle.clone());
        let mut capturing = levels.clone();
        capturing.insert(function.clock.clone(), true);
        if function.captured(&capturing, false)? == stored && function.captured(&capturing, true)? == stored {
            return Ok(levels);
        }
    }
    bail!("no level of {} stores {}", data.join(", "), u8::from(stored))
}

/// Times of the state sequence that the templates share: the clock stores at t1, the inputs take
/// their side levels from t2, and the measured move comes at t3. A latch's enable passes the data
/// from t1 instead, so where it stays high the data's side level is the stored one. Each input's
/// move to its side level takes the ramp of its own direction, and t3 leaves room for the longer one.
fn times(bench: &Bench) -> [(&'static str, f64); 5] {
    let (rise, fall) = (bench.ramp(SET_SLEW, true), bench.ramp(SET_SLEW, false));
    let t1 = 0.5e-9;
    let t2 = t1 + rise + SETTLE;
    let t3 = t2 + 2.0 * fall + rise.max(fall) + SETTLE;
    [("set_rise", rise), ("set_fall", fall), ("t1", t1), ("t2", t2), ("t3", t3)]
}

fn t3(bench: &Bench) -> f64 {
    times(bench)[4].1
}

/// Parameters of the sequence that sets a state of the inputs and the stored value, and of the
/// last levels where the bench moves a pin.
fn sequence(bench: &Bench, side: &Levels, last: Option<&Levels>, stored: bool) -> Result<Vec<(String, f64)>> {
    let function = &bench.function;
    let mut pairs: Vec<(String, f64)> = times(bench).iter().map(|(name, value)| (name.to_string(), *value)).collect();
    let (rise, fall) = (pairs[0].1, pairs[1].1);
    let first = first_levels(function, stored)?;
    for pin in &function.inputs {
        let high = *side.get(pin).with_context(|| format!("the state gives no level of {pin}"))?;
        pairs.push((format!("side_{pin}"), level(high)));
        if let Some(last) = last {
            pairs.push((format!("last_{pin}"), level(*last.get(pin).with_context(|| format!("no last level of {pin}"))?)));
        }
        if let Some(&start) = first.get(pin) {
            pairs.push((format!("first_{pin}"), level(start)));
            pairs.push((format!("set_{pin}"), if high && !start { rise } else { fall }));
        }
    }
    Ok(pairs)
}

fn point(pairs: Vec<(String, f64)>) -> Point {
    Point { params: pairs.into_iter().collect() }
}

fn loads(bench: &Bench, load: f64) -> String {
    bench.cell.outputs().map(|pin| format!("Cload_{0} {0} 0 {1}", pin.name, number(load))).collect::<Vec<_>>().join("\n")
}

/// Every move of every input, each from every level of the other inputs and both stored values,
/// where the state before the move can stand.
pub fn moves(function: &Function) -> Result<Vec<Move>> {
    let mut list = Vec::new();
    for pin in &function.inputs {
        let others: Vec<String> = function.inputs.iter().filter(|other| *other != pin).cloned().collect();
        for rising in [true, false] {
            for stored in [false, true] {
                for side in combinations(&others) {
                    let moved = Move { pin: pin.clone(), rising, stored, side };
                    if function.stands(&moved.levels(false), stored)? {
                        list.push(moved);
                    }
                }
            }
        }
    }
    Ok(list)
}

/// Liberty `when` of a state, over the given inputs in the description's order and then every
/// output: "CLK&!D&RESET_B&!Q".
pub fn when(function: &Function, levels: &Levels, stored: bool) -> Result<String> {
    let bang = |on: bool| if on { "" } else { "!" };
    let mut parts: Vec<String> = function.inputs.iter().filter_map(|pin| levels.get(pin).map(|high| format!("{}{pin}", bang(*high)))).collect();
    for (output, _) in &function.outputs {
        parts.push(format!("{}{output}", bang(function.output(output, stored)?)));
    }
    Ok(parts.join("&"))
}

/// Every output must hold the level of the stored value; `prefix` names the bench's reading of each.
pub fn outputs_hold(function: &Function, outcome: &Outcome, prefix: &str, stored: bool, vdd: f64) -> Result<()> {
    for (output, _) in &function.outputs {
        let name = format!("{prefix}{output}").to_lowercase();
        let volts = outcome.get(&name).copied().with_context(|| format!("no {name}"))?;
        kept_state(volts, function.output(output, stored)?, vdd).with_context(|| format!("{output} did not hold the level of the stored value"))?;
    }
    Ok(())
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
    function: Function,
    moves: Vec<Move>,
    template: Arc<Template>,
    setup: Arc<Setup>,
    points: Vec<Point>,
    vdd: f64,
    found: Option<Vec<PinCapacitance>>,
}

impl Capacitance {
    pub fn new(bench: &Bench, template: &Template, slew: f64, load: f64) -> Result<Capacitance> {
        let function = bench.function.clone();
        let mut measures: Vec<String> = function.inputs.iter().map(|pin| format!("meas tran charge_{pin} integ i(Vin_{pin}) from={{{{t3}}}} to={{{{tstop}}}}")).collect();
        measures.extend(function.outputs.iter().map(|(output, _)| format!("meas tran before_{output} find v({output}) at={{{{t3}}}}")));
        let template = Arc::new(template.specialise(&[("sources", sources(&function, Ending::Move)), ("measures", measures.join("\n"))])?);
        let setup = bench.setup(TABLE_OPTIONS, &[("loads", loads(bench, load))]);
        let moves = moves(&function)?;
        let points = moves
            .iter()
            .map(|moved| {
                let last_ramp = bench.ramp(slew, moved.rising);
                let mut pairs = sequence(bench, &moved.levels(false), Some(&moved.levels(true)), moved.stored)?;
                pairs.extend(function.inputs.iter().map(|pin| (format!("ramp_{pin}"), last_ramp)));
                let stop = t3(bench) + last_ramp + SETTLE;
                pairs.extend([("tstop".to_string(), stop), ("tstep".to_string(), time_step(last_ramp.max(transition_estimate(load))))]);
                Ok(point(pairs))
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Capacitance {
            label: format!("{} pin capacitance", crate::kit::short_name(&bench.cell.name)),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            function,
            moves,
            template,
            setup,
            points,
            vdd: bench.vdd(),
            found: None,
        })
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
        if outcomes.len() != self.moves.len() {
            bail!("{}: {} outcomes for {} moves", self.label, outcomes.len(), self.moves.len());
        }
        let mut found = Vec::new();
        for pin in &self.function.inputs {
            let name = format!("charge_{pin}").to_lowercase();
            let states = self
                .moves
                .iter()
                .zip(&outcomes)
                .filter(|(moved, _)| &moved.pin == pin)
                .map(|(moved, outcome)| {
                    let state = when(&self.function, &moved.side, moved.stored)?;
                    outputs_hold(&self.function, outcome, "before_", moved.stored, self.vdd).with_context(|| format!("pin {pin} in state {state}, before the move"))?;
                    let charge = outcome.get(&name).copied().with_context(|| format!("pin {pin} in state {state}: no {name}"))?;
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
pub fn standing_power(outcome: &Outcome, vdd: f64, levels: &Levels) -> Result<(f64, f64)> {
    let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
    let mut high = get("i_vpwr")? + get("i_vpb")?;
    let mut low = get("i_vgnd")? + get("i_vnb")?;
    for (pin, on) in levels {
        let current = get(&format!("i_{pin}").to_lowercase())?;
        if *on { high += current } else { low += current }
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
    function: Function,
    states: Vec<(Levels, bool)>,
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
    pub fn new(bench: &Bench, state_template: &Template, operating_template: &Template, load: f64) -> Result<Leakage> {
        let function = bench.function.clone();
        let text = std::fs::read_to_string(&bench.include)?;
        let mut nets: Vec<String> = crate::netlist::inner_nets(&text, &bench.cell.name)
            .with_context(|| format!("{}: no subcircuit {}", bench.include.display(), bench.cell.name))?
            .into_iter()
            .map(|net| format!("xdut.{net}"))
            .collect();
        nets.extend(bench.cell.outputs().map(|pin| pin.name.clone()));
        let measures = nets.iter().enumerate().map(|(k, net)| format!("meas tran node_{k} find v({net}) at={{{{read}}}}")).collect::<Vec<_>>().join("\n");
        let state_template = Arc::new(state_template.specialise(&[("sources", sources(&function, Ending::Stand)), ("node_measures", measures)])?);
        let inputs = function.inputs.iter().map(|pin| format!("Vin_{pin} {pin} 0 {{side_{pin}*vdd}}")).collect::<Vec<_>>().join("\n");
        let mut readings: Vec<String> = function.inputs.iter().map(|pin| format!("let i_{pin} = i(Vin_{pin})")).collect();
        readings.extend(function.outputs.iter().map(|(output, _)| format!("let level_{output} = v({output})")));
        let operating_template = Arc::new(operating_template.specialise(&[("sources", inputs), ("measures", readings.join("\n"))])?);
        let base = [("loads", loads(bench, load))];
        let state_setup = bench.setup(TABLE_OPTIONS, &base);
        let operating_base = (*bench.setup(LEAKAGE_OPTIONS, &base)).clone();
        let states = standing_states(&function)?
            .into_iter()
            .map(|SideState { levels, stored }| Ok((levels, stored.context("a standing state without a stored value")?)))
            .collect::<Result<Vec<_>>>()?;
        // The state stands from t3 on; the inner voltages are read just before the end.
        let stop = t3(bench);
        let points = states
            .iter()
            .map(|(levels, stored)| {
                let mut pairs = sequence(bench, levels, None, *stored)?;
                pairs.extend([("read".to_string(), stop - 0.1e-9), ("tstop".to_string(), stop), ("tstep".to_string(), time_step(transition_estimate(load)))]);
                Ok(point(pairs))
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Leakage {
            label: format!("{} leakage", crate::kit::short_name(&bench.cell.name)),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            function,
            states,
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

    /// Position of a state in the bench's order, by the levels of the inputs and the stored value.
    pub fn index(&self, levels: &Levels, stored: bool) -> Option<usize> {
        self.states.iter().position(|state| state.0 == *levels && state.1 == stored)
    }

    /// The operating point of one state, started from the voltages that its transient left. Each
    /// state gets its own setup, since each carries its own nodesets. An edge can leave an inner
    /// node between two off transistors some 0.3 V beyond a rail, where no DC level lies, so each
    /// voltage is clamped to the rails. From -0.33 V the iteration of one dfrtp_1 state took 2182
    /// steps, past the limit, and from the clamped voltages 29.
    pub fn operating_point(&self, index: usize, voltages: &Outcome) -> Result<Request> {
        let (levels, _) = self.states.get(index).with_context(|| format!("{}: no state {index}", self.label))?;
        let nodesets = self
            .nets
            .iter()
            .enumerate()
            .map(|(k, net)| voltages.get(&format!("node_{k}")).map(|volts| format!(".nodeset v({net})={}", number(volts.clamp(0.0, self.vdd)))).with_context(|| format!("no voltage of {net}")))
            .collect::<Result<Vec<_>>>()?
            .join("\n");
        let mut setup = self.operating_base.clone();
        setup.values.insert("nodesets".into(), nodesets);
        Ok(Request {
            template: self.operating_template.clone(),
            setup: Arc::new(setup),
            point: point(levels.iter().map(|(pin, high)| (format!("side_{pin}"), level(*high))).collect()),
            optional: vec![],
        })
    }

    /// Standing power of one state from its operating point, which must have kept the stored level.
    pub fn state(&self, index: usize, outcome: &Outcome) -> Result<LeakageState> {
        let (levels, stored) = self.states.get(index).with_context(|| format!("{}: no state {index}", self.label))?;
        let when = when(&self.function, levels, *stored)?;
        outputs_hold(&self.function, outcome, "level_", *stored, self.vdd).with_context(|| format!("state {when}: the operating point lost the stored level"))?;
        let (power, ground_power) = standing_power(outcome, self.vdd, levels).with_context(|| format!("state {when}"))?;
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
        if outcomes.len() != self.states.len() {
            bail!("{}: {} outcomes for {} states", self.label, outcomes.len(), self.states.len());
        }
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
    pub fn new(bench: &Bench, template: &Template, moved: Move, load: f64) -> Result<ResistorDelay> {
        if !moved.rising {
            bail!("the resistor bench compares a rising pin with a rising reference");
        }
        let function = &bench.function;
        let template = Arc::new(template.specialise(&[("sources", sources(function, Ending::Resistor))])?);
        let setup = bench.setup(TABLE_OPTIONS, &[("loads", loads(bench, load)), ("pin", moved.pin.clone()), ("edge", "rise".to_string()), ("v_half", number(0.5 * bench.vdd()))]);
        let mut pairs = sequence(bench, &moved.levels(false), Some(&moved.levels(true)), moved.stored)?;
        let stop = t3(bench) + 20.0 * OHMS * REFERENCE_FARADS + SETTLE;
        // Every input steps at t3; the pins held steady pass through 1 Ohm.
        for pin in &function.inputs {
            pairs.push((format!("ramp_{pin}"), 1e-12));
            pairs.push((format!("ohms_{pin}"), if *pin == moved.pin { OHMS } else { 1.0 }));
        }
        pairs.extend([("step", 1e-12), ("ohms", OHMS), ("reference_farads", REFERENCE_FARADS), ("tstop", stop), ("tstep", 1e-12)].map(|(name, value)| (name.to_string(), value)));
        Ok(ResistorDelay {
            label: format!("{} pin {} by resistor delay", crate::kit::short_name(&bench.cell.name), moved.pin),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            when: when(function, &moved.side, moved.stored)?,
            moved,
            reference_farads: REFERENCE_FARADS,
            template,
            setup,
            point: point(pairs),
            found: None,
        })
    }

    pub fn finish(&self) -> Result<f64> {
        self.found.context("the resistor bench did not run")
    }
}

/// The moves of the second method: every input but the clock rises, from the first state of the
/// bench's order in which every other asynchronous pin is idle.
pub fn resistor_moves(function: &Function) -> Result<Vec<Move>> {
    let idle = idle_levels(function, &[]);
    let every = moves(function)?;
    function
        .inputs
        .iter()
        .filter(|pin| **pin != function.clock)
        .map(|pin| {
            every
                .iter()
                .find(|moved| moved.pin == *pin && moved.rising && moved.side.iter().all(|(other, high)| idle.get(other).is_none_or(|quiet| quiet == high)))
                .cloned()
                .with_context(|| format!("{pin} never rises with every other asynchronous pin idle"))
        })
        .collect()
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
        format!("{}/pin_resistor_delay_{}", self.cell, self.moved.pin)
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
    use crate::engine::{Engine, fake::Fake};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn bench_with(cell: &str, header: &str) -> Bench {
        let root = root();
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let cell = crate::kit::full_name(cell);
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty").join(header)).unwrap().header;
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, &cell).unwrap();
        let description = crate::cell::Cell::load(&root, &cell).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn bench(cell: &str) -> Bench {
        bench_with(cell, "flop.lib")
    }

    fn template(name: &str) -> Template {
        Template::load(&root(), name).unwrap()
    }

    fn function(cell: &str) -> Function {
        Function::of(&crate::cell::Cell::load(&root(), &crate::kit::full_name(cell)).unwrap()).unwrap()
    }

    fn levels(pairs: &[(&str, bool)]) -> Levels {
        pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
    }

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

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
        let function = function("dfxtp_2");
        let list = moves(&function).unwrap();
        assert_eq!(list.len(), 16);
        assert_eq!(when(&function, &list[0].side, list[0].stored).unwrap(), "!D&!Q");
        assert_eq!(when(&function, &list[15].side, list[15].stored).unwrap(), "CLK&Q");
    }

    fn named(function: &Function, list: &[Move], pin: &str, rising: bool) -> Vec<String> {
        list.iter().filter(|moved| moved.pin == pin && moved.rising == rising).map(|moved| when(function, &moved.side, moved.stored).unwrap()).collect()
    }

    #[test]
    fn a_latch_moves_only_from_states_that_stand() {
        let function = function("dlxtp_1");
        let list = moves(&function).unwrap();
        assert_eq!(list.len(), 12);
        // the enable rises from a closed latch in every state, and falls only where Q equals D
        assert_eq!(named(&function, &list, "GATE", true), ["!D&!Q", "D&!Q", "!D&Q", "D&Q"]);
        assert_eq!(named(&function, &list, "GATE", false), ["!D&!Q", "D&Q"]);
        // with the enable high, D moves away from the level that Q followed
        assert_eq!(named(&function, &list, "D", true), ["!GATE&!Q", "GATE&!Q", "!GATE&Q"]);
        assert_eq!(named(&function, &list, "D", false), ["!GATE&!Q", "!GATE&Q", "GATE&Q"]);
    }

    #[test]
    fn the_reset_and_set_flops_move_and_leak_only_in_states_that_stand() {
        for (cell, pin) in [("dfrtp_1", "RESET_B"), ("dfsbp_1", "SET_B")] {
            let function = function(cell);
            let list = moves(&function).unwrap();
            let count = |name: &str, rising: bool| list.iter().filter(|moved| moved.pin == name && moved.rising == rising).count();
            // an asserted pin forbids the other stored value in two of the four side states
            assert_eq!([count("CLK", true), count("CLK", false), count("D", true), count("D", false)], [6, 6, 6, 6], "{cell}");
            // the pin is released from its forced value alone, and asserted from either
            assert_eq!((count(pin, true), count(pin, false)), (4, 8), "{cell}");
            for moved in &list {
                if let Some(forced) = function.forced(&moved.levels(false)).unwrap() {
                    assert_eq!(moved.stored, forced, "{cell} {moved:?}");
                }
            }
            let states = standing_states(&function).unwrap();
            assert_eq!(states.len(), 12, "{cell}");
            for state in &states {
                if let Some(forced) = function.forced(&state.levels).unwrap() {
                    assert_eq!(state.stored, Some(forced), "{cell} {state:?}");
                }
            }
        }
        let reset = function("dfrtp_1");
        assert_eq!(when(&reset, &levels(&[("CLK", true), ("D", true), ("RESET_B", true)]), false).unwrap(), "CLK&D&RESET_B&!Q");
        let set = function("dfsbp_1");
        assert_eq!(when(&set, &levels(&[("D", false), ("SET_B", false)]), true).unwrap(), "!D&!SET_B&Q&!Q_N");
    }

    #[test]
    fn the_clock_stores_from_data_that_decides_alone() {
        assert_eq!(first_levels(&function("dfrtp_1"), true).unwrap(), levels(&[("D", true), ("RESET_B", true)]));
        assert_eq!(first_levels(&function("dfsbp_1"), false).unwrap(), levels(&[("D", false), ("SET_B", true)]));
        // an enable flop stores D only with DE high
        let mut enable = crate::cell::Cell::load(&root(), "sky130_fd_sc_hd__dfxtp_2").unwrap();
        enable.ff.as_mut().unwrap().next_state = Some("(D&DE) | (IQ&!DE)".into());
        enable.pins.push(crate::cell::PinRole { name: "DE".into(), direction: "input".into(), clock: false, function: None, role: "data".into() });
        assert_eq!(first_levels(&Function::of(&enable).unwrap(), false).unwrap(), levels(&[("D", false), ("DE", true)]));
        // a next state that only keeps the stored value sets nothing
        enable.ff.as_mut().unwrap().next_state = Some("IQ".into());
        assert!(first_levels(&Function::of(&enable).unwrap(), true).unwrap_err().to_string().contains("no level of D, DE stores 1"));
    }

    #[test]
    fn the_second_method_moves_the_data_and_the_asynchronous_pin() {
        let rising = |pin: &str, stored: bool, side: &[(&str, bool)]| Move { pin: pin.into(), rising: true, stored, side: levels(side) };
        assert_eq!(resistor_moves(&function("dfxtp_2")).unwrap(), [rising("D", false, &[("CLK", false)])]);
        assert_eq!(resistor_moves(&function("dlxtp_1")).unwrap(), [rising("D", false, &[("GATE", false)])]);
        assert_eq!(resistor_moves(&function("dfrtp_1")).unwrap(), [rising("D", false, &[("CLK", false), ("RESET_B", true)]), rising("RESET_B", false, &[("CLK", false), ("D", false)])]);
        assert_eq!(resistor_moves(&function("dfsbp_1")).unwrap(), [rising("D", false, &[("CLK", false), ("SET_B", true)]), rising("SET_B", true, &[("CLK", false), ("D", false)])]);
        // the engine refuses two groups of one run folder
        let bench = bench("dfrtp_1");
        let jobs: Vec<String> = resistor_moves(&bench.function).unwrap().into_iter().map(|moved| ResistorDelay::new(&bench, &template("pin_rc"), moved, 1e-15).unwrap().job()).collect();
        assert_eq!(jobs, ["dfrtp_1/pin_resistor_delay_D", "dfrtp_1/pin_resistor_delay_RESET_B"]);
    }

    /// The sources of the clock and data pins as the templates wrote them before the asynchronous
    /// pins were among the inputs.
    const OLD_CHARGE: [&str; 2] = [
        "Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+set_rise} {vdd} {t2} {vdd} {t2+set_fall} {clock_side*vdd} {t3} {clock_side*vdd} {t3+clock_ramp} {clock_last*vdd})",
        "Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*set_fall} {stored*vdd} {t2+2*set_fall+set_data} {data_side*vdd} {t3} {data_side*vdd} {t3+data_ramp} {data_last*vdd})",
    ];
    const OLD_STATE: [&str; 2] = [
        "Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+set_rise} {vdd} {t2} {vdd} {t2+set_fall} {clock_side*vdd})",
        "Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*set_fall} {stored*vdd} {t2+2*set_fall+set_data} {data_side*vdd})",
    ];
    const OLD_OPERATING: [&str; 2] = ["Vclock {{clock}} 0 {clock_side*vdd}", "Vdata {{data}} 0 {data_side*vdd}"];
    const OLD_RESISTOR: [&str; 4] = [
        "Vclock clock_drive 0 pwl(0 0 {t1} 0 {t1+set_rise} {vdd} {t2} {vdd} {t2+set_fall} {clock_side*vdd} {t3} {clock_side*vdd} {t3+step} {clock_last*vdd})",
        "Vdata data_drive 0 pwl(0 {stored*vdd} {t2+2*set_fall} {stored*vdd} {t2+2*set_fall+set_data} {data_side*vdd} {t3} {data_side*vdd} {t3+step} {data_last*vdd})",
        "Rclock clock_drive {{clock}} {clock_ohms}",
        "Rdata data_drive {{data}} {data_ohms}",
    ];

    /// Old names of sources, nets and parameters, and the new ones.
    fn renames(clock: &str) -> Vec<(String, String)> {
        let pairs = [
            ("Vclock", "Vin_CLOCK"),
            ("Vdata", "Vin_D"),
            ("Rclock", "Rin_CLOCK"),
            ("Rdata", "Rin_D"),
            ("clock_drive", "CLOCK_drive"),
            ("data_drive", "D_drive"),
            ("{{clock}}", "CLOCK"),
            ("{{data}}", "D"),
            ("stored", "first_D"),
            ("set_data", "set_D"),
            ("clock_side", "side_CLOCK"),
            ("data_side", "side_D"),
            ("clock_last", "last_CLOCK"),
            ("data_last", "last_D"),
            ("clock_ramp", "ramp_CLOCK"),
            ("data_ramp", "ramp_D"),
            ("clock_ohms", "ohms_CLOCK"),
            ("data_ohms", "ohms_D"),
        ];
        pairs.iter().map(|(old, new)| (old.to_string(), new.replace("CLOCK", clock))).collect()
    }

    fn renamed(text: &str, clock: &str) -> String {
        renames(clock).iter().fold(text.to_string(), |text, (old, new)| text.replace(old.as_str(), new))
    }

    /// Parameters of a state as the old benches set them, by their old names.
    fn old_sequence(bench: &Bench, clock_high: bool, data_high: bool, stored: bool) -> Vec<(&'static str, f64)> {
        let (rise, fall) = (bench.ramp(SET_SLEW, true), bench.ramp(SET_SLEW, false));
        let t1 = 0.5e-9;
        let t2 = t1 + rise + 2e-9;
        let t3 = t2 + 2.0 * fall + rise.max(fall) + 2e-9;
        let data = if data_high && !stored { rise } else { fall };
        vec![("set_rise", rise), ("set_fall", fall), ("set_data", data), ("t1", t1), ("t2", t2), ("t3", t3), ("stored", level(stored)), ("clock_side", level(clock_high)), ("data_side", level(data_high))]
    }

    fn old_point(pairs: &[(&str, f64)], clock: &str) -> Point {
        let renames = renames(clock);
        point(pairs.iter().map(|(name, value)| (renames.iter().find(|(old, _)| old == name).map_or(name.to_string(), |(_, new)| new.clone()), *value)).collect())
    }

    fn sources_of(deck: &str) -> Vec<String> {
        deck.lines().filter(|line| line.starts_with("Vin_") || line.starts_with("Rin_")).map(str::to_string).collect()
    }

    /// Every point of the flop and the latch carries the values of the old decks under the new
    /// names, in the old order, and every source reads as the old one with those names.
    #[test]
    fn the_flop_and_the_latch_keep_their_decks() {
        for (cell, latch) in [("dfxtp_2", false), ("dlxtp_1", true)] {
            // unequal rising and falling spans, so that a ramp of the wrong direction shows
            let bench = bench_with(cell, "unequal_spans.lib");
            let clock = bench.function.clock.clone();
            let (slew, load) = (0.1e-9, 1e-15);
            let stands = |clock_high: bool, data_high: bool, stored: bool| !(latch && clock_high && data_high != stored);

            let capacitance = Capacitance::new(&bench, &template("pin_capacitance"), slew, load).unwrap();
            let mut old = Vec::new();
            for pin in [clock.as_str(), "D"] {
                for rising in [true, false] {
                    for stored in [false, true] {
                        for side in [false, true] {
                            let (clock_high, data_high) = if pin == clock { (!rising, side) } else { (side, !rising) };
                            if !stands(clock_high, data_high, stored) {
                                continue;
                            }
                            let (clock_last, data_last) = if pin == clock { (rising, side) } else { (side, rising) };
                            let ramp = bench.ramp(slew, rising);
                            let mut pairs = old_sequence(&bench, clock_high, data_high, stored);
                            let stop = t3(&bench) + ramp + 2e-9;
                            pairs.extend([("clock_last", level(clock_last)), ("data_last", level(data_last)), ("clock_ramp", ramp), ("data_ramp", ramp), ("tstop", stop), ("tstep", time_step(ramp.max(transition_estimate(load))))]);
                            old.push(old_point(&pairs, &clock));
                        }
                    }
                }
            }
            assert_eq!(capacitance.points, old, "{cell}");
            let deck = crate::deck::render(&capacitance.template, &capacitance.setup, &capacitance.points).unwrap();
            assert_eq!(sources_of(&deck), OLD_CHARGE.map(|line| renamed(line, &clock)), "{cell}");

            let leakage = Leakage::new(&bench, &template("leakage_state"), &template("leakage"), load).unwrap();
            let mut old = Vec::new();
            let mut operating = Vec::new();
            for clock_high in [false, true] {
                for data_high in [false, true] {
                    for stored in [false, true] {
                        if stands(clock_high, data_high, stored) {
                            let mut pairs = old_sequence(&bench, clock_high, data_high, stored);
                            pairs.extend([("read", t3(&bench) - 0.1e-9), ("tstop", t3(&bench)), ("tstep", time_step(transition_estimate(load)))]);
                            old.push(old_point(&pairs, &clock));
                            operating.push(old_point(&[("clock_side", level(clock_high)), ("data_side", level(data_high))], &clock));
                        }
                    }
                }
            }
            assert_eq!(leakage.points, old, "{cell}");
            let deck = crate::deck::render(&leakage.state_template, &leakage.state_setup, &leakage.points).unwrap();
            assert_eq!(sources_of(&deck), OLD_STATE.map(|line| renamed(line, &clock)), "{cell}");
            let voltages: Outcome = (0..leakage.nets.len()).map(|k| (format!("node_{k}"), 0.9)).collect();
            for (index, expected) in operating.iter().enumerate() {
                let request = leakage.operating_point(index, &voltages).unwrap();
                assert_eq!(&request.point, expected, "{cell}");
                let deck = crate::deck::render(&request.template, &request.setup, &[request.point.clone()]).unwrap();
                assert_eq!(sources_of(&deck), OLD_OPERATING.map(|line| renamed(line, &clock)), "{cell}");
            }

            let moved = resistor_moves(&bench.function).unwrap().remove(0);
            let resistor = ResistorDelay::new(&bench, &template("pin_rc"), moved, load).unwrap();
            let mut pairs = old_sequence(&bench, false, false, false);
            let stop = t3(&bench) + 20.0 * OHMS * REFERENCE_FARADS + 2e-9;
            pairs.extend([("clock_last", 0.0), ("data_last", 1.0), ("step", 1e-12), ("ohms", OHMS), ("clock_ohms", 1.0), ("data_ohms", OHMS), ("reference_farads", REFERENCE_FARADS), ("tstop", stop), ("tstep", 1e-12)]);
            // the old template stepped both pins by {step}, which each ramp now carries
            pairs.extend([("clock_ramp", 1e-12), ("data_ramp", 1e-12)]);
            assert_eq!(resistor.point, old_point(&pairs, &clock), "{cell}");
            let deck = crate::deck::render(&resistor.template, &resistor.setup, &[resistor.point.clone()]).unwrap();
            let old_lines = OLD_RESISTOR.map(|line| renamed(&line.replace("{t3+step} {clock", "{t3+clock_ramp} {clock").replace("{t3+step} {data", "{t3+data_ramp} {data"), &clock));
            assert_eq!(sources_of(&deck), old_lines, "{cell}");
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5: the 10 ps state edges rise in
    // 10 * 0.5 / 0.6 ps and fall in 10 * 0.5 / 0.4 ps, and the measured move at 0.1 ns likewise
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        for cell in ["dfxtp_2", "dfrtp_1"] {
            let bench = bench_with(cell, "unequal_spans.lib");
            let close = |point: &Point, name: &str, expected: f64| assert!((point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}: {point:?}", point.get(name));
            let (rise, fall) = (10e-12 * 0.5 / 0.6, 10e-12 * 0.5 / 0.4);
            let set = |point: &Point| {
                close(point, "set_rise", rise);
                close(point, "set_fall", fall);
                for pin in bench.function.inputs.iter().filter(|pin| **pin != bench.function.clock) {
                    let (first, side) = (point.get(&format!("first_{pin}")), point.get(&format!("side_{pin}")));
                    if first != side {
                        close(point, &format!("set_{pin}"), if side > first { rise } else { fall });
                    }
                }
            };

            let capacitance = Capacitance::new(&bench, &template("pin_capacitance"), 0.1e-9, 1e-15).unwrap();
            for (moved, point) in capacitance.moves.iter().zip(&capacitance.points) {
                set(point);
                let last = 0.1e-9 * 0.5 / if moved.rising { 0.6 } else { 0.4 };
                for pin in &bench.function.inputs {
                    close(point, &format!("ramp_{pin}"), last);
                }
            }
            assert!(capacitance.points.iter().any(|point| point.get("first_D") > point.get("side_D")));
            assert!(capacitance.points.iter().any(|point| point.get("first_D") < point.get("side_D")));

            let leakage = Leakage::new(&bench, &template("leakage_state"), &template("leakage"), 1e-15).unwrap();
            leakage.points.iter().for_each(set);
        }
        // RESET_B starts idle and is asserted from t2 on, falling
        let leakage = Leakage::new(&bench_with("dfrtp_1", "unequal_spans.lib"), &template("leakage_state"), &template("leakage"), 1e-15).unwrap();
        assert!(leakage.points.iter().any(|point| point.get("first_RESET_B") == 1.0 && point.get("side_RESET_B") == 0.0 && point.get("set_RESET_B") == 10e-12 * 0.5 / 0.4));
        assert!(leakage.points.iter().all(|point| point.get("first_RESET_B") == 1.0));
    }

    /// A set flop whose pins take 1 fF, plus 0.1 fF a high side pin and 0.5 fF with Q high, so
    /// that the largest state of each edge is known. `wrong` names a state whose Q_N reads wrong.
    fn fake_set_flop(wrong: fn(&Point) -> bool) -> Fake {
        Fake::new(move |name, point| {
            let stored = point.get("first_D") > 0.5;
            let high_sides = ["CLK", "D", "SET_B"].iter().filter(|pin| point.get(&format!("side_{pin}")) > 0.5).count() as f64;
            Some(match name {
                "before_Q" => if stored { 1.8 } else { 0.0 },
                "before_Q_N" => if stored != wrong(point) { 0.0 } else { 1.8 },
                _ => -1.8 * (1e-15 + 0.1e-15 * high_sides + if stored { 0.5e-15 } else { 0.0 }),
            })
        })
    }

    fn run_set_flop(wrong: fn(&Point) -> bool, scratch: &str) -> Result<Vec<PinCapacitance>> {
        let bench = bench("dfsbp_1");
        let mut capacitance = Capacitance::new(&bench, &template("pin_capacitance"), 0.1e-9, 1e-15)?;
        let folder = std::env::temp_dir().join(format!("imsettle-pins-{scratch}-{}", std::process::id()));
        let run = Engine::new(fake_set_flop(wrong), 1, folder.clone(), None).run(&mut [&mut capacitance]);
        std::fs::remove_dir_all(&folder).ok();
        run?;
        capacitance.finish()
    }

    #[test]
    fn every_input_of_the_set_flop_takes_its_largest_state() {
        let found = run_set_flop(|_| false, "largest").unwrap();
        assert_eq!(found.iter().map(|pin| (pin.pin.as_str(), pin.states.len())).collect::<Vec<_>>(), [("CLK", 12), ("D", 12), ("SET_B", 12)]);
        let close = |value: f64, expected: f64| (value - expected).abs() < 1e-21;
        // a pin rises from low with the other two pins high and Q high, and falls from high
        for pin in &found {
            assert!(close(pin.rise, 1.7e-15) && close(pin.fall, 1.8e-15), "{} {:e} {:e}", pin.pin, pin.rise, pin.fall);
        }
        let set = found.iter().find(|pin| pin.pin == "SET_B").unwrap();
        assert!(set.states.iter().any(|state| state.when == "!CLK&!D&Q&!Q_N" && state.rising));
    }

    #[test]
    fn a_stored_level_that_did_not_hold_names_its_state() {
        let error = format!("{:#}", run_set_flop(|point| point.get("side_SET_B") < 0.5 && point.get("last_D") > point.get("side_D"), "lost").unwrap_err());
        assert!(error.contains("pin D in state !CLK&!SET_B&Q&!Q_N, before the move: Q_N did not hold"), "{error}");
    }

    #[test]
    fn a_missing_or_garbled_result_fails() {
        let bench = bench("dfrtp_1");
        let mut capacitance = Capacitance::new(&bench, &template("pin_capacitance"), 0.1e-9, 1e-15).unwrap();
        let good = |moved: &Move| outcome(&[("charge_clk", -3.6e-15), ("charge_d", -3.6e-15), ("charge_reset_b", -3.6e-15), ("before_q", if moved.stored { 1.8 } else { 0.0 })]);
        let outcomes: Vec<Outcome> = capacitance.moves.iter().map(good).collect();
        assert!(capacitance.accept(outcomes[1..].to_vec()).unwrap_err().to_string().contains("35 outcomes for 36 moves"));
        let mut missing = outcomes.clone();
        missing[20].remove("charge_d");
        let error = format!("{:#}", capacitance.accept(missing).unwrap_err());
        assert!(error.contains("no charge_d"), "{error}");
        let mut garbled = outcomes.clone();
        garbled[3].insert("before_q".into(), f64::NAN);
        assert!(format!("{:#}", capacitance.accept(garbled).unwrap_err()).contains("Q did not hold"));
        capacitance.accept(outcomes).unwrap();
        assert!(capacitance.finish().unwrap().iter().all(|pin| (pin.rise - 2e-15).abs() < 1e-21 && (pin.fall - 2e-15).abs() < 1e-21));
    }

    #[test]
    fn a_leakage_state_of_three_inputs() {
        let bench = bench("dfrtp_1");
        let leakage = Leakage::new(&bench, &template("leakage_state"), &template("leakage"), 1e-15).unwrap();
        assert_eq!(leakage.points.len(), 12);
        let index = leakage.index(&levels(&[("CLK", true), ("D", false), ("RESET_B", true)]), true).unwrap();
        // 5 nA leaves VPWR, 0.1 nA VPB, 1 nA the clock and 0.3 nA RESET_B; 5.7 nA returns in VGND,
        // 0.2 nA in VNB and 0.5 nA in D, 6.4 nA each way
        let mut currents = outcome(&[("i_vpwr", -5e-9), ("i_vpb", -0.1e-9), ("i_vgnd", 5.7e-9), ("i_vnb", 0.2e-9), ("i_clk", -1e-9), ("i_d", 0.5e-9), ("i_reset_b", -0.3e-9), ("level_q", 1.75)]);
        let found = leakage.state(index, &currents).unwrap();
        assert_eq!(found.when, "CLK&!D&RESET_B&Q");
        assert!((found.power - 1.8 * 6.4e-9).abs() < 1e-20 && (found.ground_power - 1.8 * 6.4e-9).abs() < 1e-20, "{found:?}");
        currents.insert("level_q".into(), 1.6);
        assert!(format!("{:#}", leakage.state(index, &currents).unwrap_err()).contains("state CLK&!D&RESET_B&Q: the operating point lost the stored level"));
        currents.insert("level_q".into(), 1.75);
        currents.remove("i_reset_b");
        assert!(format!("{:#}", leakage.state(index, &currents).unwrap_err()).contains("no i_reset_b"));
        assert!(leakage.index(&levels(&[("CLK", true), ("D", false), ("RESET_B", false)]), true).is_none());
    }

    #[test]
    fn a_nodeset_beyond_a_rail_is_clamped_to_it() {
        let bench = bench("dfrtp_1");
        let leakage = Leakage::new(&bench, &template("leakage_state"), &template("leakage"), 1e-15).unwrap();
        let count = leakage.nets().len();
        let mut voltages: Outcome = (0..count).map(|k| (format!("node_{k}"), 0.9)).collect();
        voltages.extend([("node_0".to_string(), -0.33), ("node_1".to_string(), 1.8001), ("node_2".to_string(), -1e-12), ("node_3".to_string(), 1.8)]);
        let request = leakage.operating_point(0, &voltages).unwrap();
        let nodesets = &request.setup.values["nodesets"];
        let nets = leakage.nets();
        for (k, volts) in [(0, "0e0"), (1, "1.8e0"), (2, "0e0"), (3, "1.8e0"), (4, "9e-1")] {
            assert!(nodesets.contains(&format!(".nodeset v({})={volts}\n", nets[k])), "{nodesets}");
        }
        voltages.remove(&format!("node_{}", count - 1));
        let error = leakage.operating_point(0, &voltages).err().expect("a missing voltage must fail");
        assert!(error.to_string().contains(&format!("no voltage of {}", nets[count - 1])), "{error}");
    }

    #[test]
    fn supply_and_ground_power_of_three_inputs() {
        // the currents of the test above: every input's source counts on its own side
        let currents = outcome(&[("i_vpwr", -5e-9), ("i_vpb", -0.1e-9), ("i_vgnd", 5.7e-9), ("i_vnb", 0.2e-9), ("i_clk", -1e-9), ("i_d", 0.5e-9), ("i_reset_b", -0.3e-9)]);
        let (power, ground) = standing_power(&currents, 1.8, &levels(&[("CLK", true), ("D", false), ("RESET_B", true)])).unwrap();
        assert!((power - 11.52e-9).abs() < 1e-20 && (ground - 11.52e-9).abs() < 1e-20);
        // RESET_B counted low: 6.1 nA drawn, 6.1 nA returned
        let (power, ground) = standing_power(&currents, 1.8, &levels(&[("CLK", true), ("D", false), ("RESET_B", false)])).unwrap();
        assert!((power - 10.98e-9).abs() < 1e-20 && (ground - 10.98e-9).abs() < 1e-20);
        let mut missing = currents.clone();
        missing.remove("i_vnb");
        assert!(standing_power(&missing, 1.8, &levels(&[("CLK", true)])).is_err());
        assert!(standing_power(&currents, 1.8, &levels(&[("SET_B", true)])).unwrap_err().to_string().contains("no i_set_b"));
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
}
