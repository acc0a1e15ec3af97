use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

use super::TABLE_OPTIONS;
use crate::corner::Corner;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::device_models::Models;
use crate::netlist::{self, Kind, Netlist};

pub const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
/// Port order that the chain and ring templates write for every instance.
const PORTS: [&str; 6] = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"];

/// Largest time step of both benches. At tt, a 0.5 ps step moved the chain delays by at most
/// 0.004 ps and the ring period by 0.01 ps.
pub const TIME_STEP: f64 = 1e-12;

// CHAIN TIMING
const START: f64 = 0.2e-9;
const RAMP: f64 = 50e-12;
/// Time from each input edge to the next, long enough for six stages at the slow corners.
const HALF: f64 = 2e-9;

/// Ring run length in periods of the expected ring. The period is read between rising crossings 4
/// and 5, which a ring up to 1.7 times slower than expected still makes; one that slow fails the
/// check anyway.
const RING_PERIODS: f64 = 8.0;

/// Fanout-of-four delay of inv_1, in seconds: the mean of the output rising and falling delays of
/// the fourth stage of the chain.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Fo4 {
    pub rise: f64,
    pub fall: f64,
    pub fo4: f64,
}

/// Deck-wide values of the inverter benches at one corner. The kit's plain netlist holds every
/// cell, so its inv_1 is written alone to `scratch` and included from there.
pub fn setup(corner: &Corner, models: &Models, netlist: &Netlist, scratch: &Path) -> Result<Arc<Setup>> {
    let text = std::fs::read_to_string(&netlist.path).with_context(|| format!("{}: cannot read", netlist.path.display()))?;
    let ports = netlist::ports(&text, INVERTER).with_context(|| format!("{}: no subcircuit {INVERTER}", netlist.path.display()))?;
    if ports != PORTS {
        bail!("{}: {INVERTER} has ports {}, and the FO4 benches connect {}", netlist.path.display(), ports.join(" "), PORTS.join(" "));
    }
    let include = match netlist.kind {
        Kind::Extracted => netlist.path.clone(),
        Kind::Plain => {
            let body = netlist::subcircuit(&text, INVERTER).context("no subcircuit")?;
            std::fs::create_dir_all(scratch)?;
            let path = scratch.join(format!("{INVERTER}.spice"));
            std::fs::write(&path, format!("* {INVERTER} from {}\n{body}", netlist.path.display()))?;
            path
        }
    };
    let values: BTreeMap<String, String> = [
        ("models", models.lines.join("\n")),
        ("netlist", include.display().to_string()),
        ("temp", number(corner.temp)),
        ("vdd", number(corner.vdd)),
        ("options", TABLE_OPTIONS.to_string()),
        ("v_half", number(0.5 * corner.vdd)),
    ]
    .into_iter()
    .map(|(name, value)| (name.to_string(), value))
    .collect();
    let mut inputs = models.files.clone();
    inputs.push(include);
    Ok(Arc::new(Setup { values, inputs }))
}

/// Delays of one chain point; both must be positive.
pub fn delays(outcome: &Outcome) -> Result<Fo4> {
    let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
    let (rise, fall) = (get("delay_rise")?, get("delay_fall")?);
    if !(rise > 0.0 && fall > 0.0) {
        bail!("a stage delay is not positive: rise {rise:e} s, fall {fall:e} s");
    }
    Ok(Fo4 { rise, fall, fo4: 0.5 * (rise + fall) })
}

/// The ring period must be twice the stage count times FO4, within 10%.
/// Agreement asked of the ring's period with twice its stage count times FO4.
pub const RING_PCT: f64 = 10.0;

pub fn ring_check(period: f64, stages: usize, fo4: f64) -> Result<()> {
    if !(period > 0.0 && fo4 > 0.0) || stages.is_multiple_of(2) {
        bail!("no ring check from a period of {period:e} s, {stages} stages and FO4 {fo4:e} s");
    }
    let expected = 2.0 * stages as f64 * fo4;
    let ratio = period / expected;
    if !((ratio - 1.0).abs() <= RING_PCT / 100.0) {
        bail!("the ring period {period:e} s is {ratio:.4} times 2 x {stages} x FO4 ({expected:e} s), not within 10%");
    }
    Ok(())
}

/// Stage count of a ring template: its instances named Xstage.
pub fn stages(template: &Template) -> Result<usize> {
    let count = template.text.lines().filter(|line| line.to_lowercase().starts_with("xstage")).count();
    if count < 3 || count.is_multiple_of(2) {
        bail!("{}: a ring needs an odd number of stages, at least 3, and has {count}", template.name);
    }
    Ok(count)
}

/// One transient of the inverter chain with a rising and a falling input edge.
pub struct Chain {
    label: String,
    template: Arc<Template>,
    setup: Arc<Setup>,
    point: Point,
    found: Option<Fo4>,
}

impl Chain {
    pub fn new(corner: &Corner, template: Arc<Template>, setup: Arc<Setup>) -> Chain {
        let edge_fall = START + RAMP + HALF;
        let point = Point::new(&[("start", START), ("ramp", RAMP), ("edge_fall", edge_fall), ("tstop", edge_fall + RAMP + HALF), ("tstep", TIME_STEP)]);
        Chain { label: format!("inv_1 FO4 chain at {}", corner.name), template, setup, point, found: None }
    }

    pub fn finish(&self) -> Result<Fo4> {
        self.found.with_context(|| format!("{}: not measured", self.label))
    }
}

impl Group for Chain {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        "inv_1/fo4_chain".into()
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        Ok(Request::single(self.found.is_some(), &self.template, &self.setup, &self.point))
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let outcome = crate::engine::only(&outcomes)?;
        self.found = Some(delays(outcome).with_context(|| format!("point {}", self.point.key()))?);
        Ok(())
    }
}

/// One transient of the ring, long enough for the expected FO4.
pub struct Ring {
    label: String,
    pub stages: usize,
    template: Arc<Template>,
    setup: Arc<Setup>,
    point: Point,
    found: Option<f64>,
}

impl Ring {
    pub fn new(corner: &Corner, template: Arc<Template>, setup: Arc<Setup>, expected_fo4: f64) -> Result<Ring> {
        let stages = stages(&template)?;
        if !(expected_fo4 > 0.0) {
            bail!("inv_1 ring at {}: no run length from an expected FO4 of {expected_fo4:e} s", corner.name);
        }
        let stop = RING_PERIODS * 2.0 * stages as f64 * expected_fo4;
        Ok(Ring {
            label: format!("inv_1 ring of {stages} stages at {}", corner.name),
            stages,
            template,
            setup,
            point: Point::new(&[("tstop", stop), ("tstep", TIME_STEP)]),
            found: None,
        })
    }

    /// The period in seconds.
    pub fn finish(&self) -> Result<f64> {
        self.found.with_context(|| format!("{}: not measured", self.label))
    }
}

impl Group for Ring {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        "inv_1/fo4_ring".into()
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        Ok(Request::single(self.found.is_some(), &self.template, &self.setup, &self.point))
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let outcome = crate::engine::only(&outcomes)?;
        let period = outcome.get("period").copied().with_context(|| format!("point {}: no period", self.point.key()))?;
        if !(period > 0.0) {
            bail!("point {}: the ring period {period:e} s is not positive", self.point.key());
        }
        self.found = Some(period);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::engine::{Engine, fake::Fake};
    use std::path::PathBuf;

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn fo4_is_the_mean_of_both_delays() {
        let found = delays(&outcome(&[("delay_rise", 40e-12), ("delay_fall", 30e-12)])).unwrap();
        assert_eq!((found.rise, found.fall), (40e-12, 30e-12));
        assert!((found.fo4 - 35e-12).abs() < 1e-24);
    }

    #[test]
    fn a_missing_or_non_positive_delay_fails() {
        assert!(delays(&outcome(&[("delay_rise", 40e-12)])).is_err());
        assert!(delays(&outcome(&[("delay_fall", 30e-12)])).is_err());
        assert!(delays(&outcome(&[("delay_rise", 40e-12), ("delay_fall", 0.0)])).is_err());
        assert!(delays(&outcome(&[("delay_rise", -1e-12), ("delay_fall", 30e-12)])).is_err());
        assert!(delays(&outcome(&[("delay_rise", f64::NAN), ("delay_fall", 30e-12)])).is_err());
    }

    // 11 stages at 50 ps expect 1.1 ns
    #[test]
    fn ring_check_just_inside_and_past_ten_percent() {
        let expected = 1.1e-9;
        assert!(ring_check(expected, 11, 50e-12).is_ok());
        assert!(ring_check(expected * 1.0999, 11, 50e-12).is_ok());
        assert!(ring_check(expected * 1.1001, 11, 50e-12).is_err());
        assert!(ring_check(expected * 0.9001, 11, 50e-12).is_ok());
        assert!(ring_check(expected * 0.8999, 11, 50e-12).is_err());
    }

    #[test]
    fn ring_check_fails_a_factor_of_two() {
        assert!(ring_check(2.2e-9, 11, 50e-12).is_err());
        assert!(ring_check(0.55e-9, 11, 50e-12).is_err());
    }

    #[test]
    fn ring_check_fails_a_missing_or_non_positive_input() {
        for (period, stages, fo4) in [(f64::NAN, 11, 50e-12), (1.1e-9, 11, f64::NAN), (0.0, 11, 50e-12), (-1.1e-9, 11, -50e-12), (1.1e-9, 11, 0.0), (0.0, 0, 0.0), (1.0e-9, 10, 50e-12)] {
            assert!(ring_check(period, stages, fo4).is_err(), "{period:e} {stages} {fo4:e}");
        }
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn corner() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    fn empty_setup() -> Arc<Setup> {
        Arc::new(Setup { values: BTreeMap::new(), inputs: vec![] })
    }

    #[test]
    fn the_ring_template_has_eleven_stages() {
        let template = Template::load(&root(), "fo4_ring").unwrap();
        assert_eq!(stages(&template).unwrap(), 11);
        let even = Template::parse("even", &template.text.replace("Xstage11 r10", "* Xstage11 r10")).unwrap();
        assert!(stages(&even).is_err());
    }

    #[test]
    fn chain_results_are_checked_with_the_point_named() {
        let template = Arc::new(Template::load(&root(), "fo4_chain").unwrap());
        assert_eq!(template.results(), ["delay_rise", "delay_fall"]);
        let scratch = std::env::temp_dir().join(format!("imsettle-fo4-{}", std::process::id()));

        let mut chain = Chain::new(&corner(), template.clone(), empty_setup());
        let mut engine = Engine::new(Fake::new(|name, _| Some(if name == "delay_rise" { 40e-12 } else { 30e-12 })), 1, scratch.clone(), None);
        engine.run(&mut [&mut chain]).unwrap();
        assert_eq!(chain.finish().unwrap(), Fo4 { rise: 40e-12, fall: 30e-12, fo4: 0.5 * (40e-12 + 30e-12) });

        let mut chain = Chain::new(&corner(), template.clone(), empty_setup());
        let mut engine = Engine::new(Fake::new(|name, _| Some(if name == "delay_rise" { 40e-12 } else { -2e-12 })), 1, scratch.clone(), None);
        let error = format!("{:#}", engine.run(&mut [&mut chain]).unwrap_err());
        assert!(error.contains("edge_fall=") && error.contains("not positive"), "{error}");
        assert!(chain.finish().is_err());

        let mut chain = Chain::new(&corner(), template, empty_setup());
        let mut engine = Engine::new(Fake::new(|name, _| (name == "delay_rise").then_some(40e-12)), 1, scratch, None);
        let error = format!("{:#}", engine.run(&mut [&mut chain]).unwrap_err());
        assert!(error.contains("edge_fall=") && error.contains("gave no delay_fall"), "{error}");
    }

    #[test]
    fn ring_results_are_checked_with_the_point_named() {
        let template = Arc::new(Template::load(&root(), "fo4_ring").unwrap());
        let scratch = std::env::temp_dir().join(format!("imsettle-ring-{}", std::process::id()));
        assert!(Ring::new(&corner(), template.clone(), empty_setup(), 0.0).is_err());
        assert!(Ring::new(&corner(), template.clone(), empty_setup(), f64::NAN).is_err());

        let mut ring = Ring::new(&corner(), template.clone(), empty_setup(), 50e-12).unwrap();
        assert!(ring.finish().is_err());
        let mut engine = Engine::new(Fake::new(|_, _| Some(1.2e-9)), 1, scratch.clone(), None);
        engine.run(&mut [&mut ring]).unwrap();
        assert_eq!(ring.finish().unwrap(), 1.2e-9);

        let mut ring = Ring::new(&corner(), template.clone(), empty_setup(), 50e-12).unwrap();
        let mut engine = Engine::new(Fake::new(|_, _| Some(0.0)), 1, scratch.clone(), None);
        let error = format!("{:#}", engine.run(&mut [&mut ring]).unwrap_err());
        assert!(error.contains("tstop=") && error.contains("not positive"), "{error}");

        let mut ring = Ring::new(&corner(), template, empty_setup(), 50e-12).unwrap();
        let mut engine = Engine::new(Fake::new(|_, _| None), 1, scratch, None);
        let error = format!("{:#}", engine.run(&mut [&mut ring]).unwrap_err());
        assert!(error.contains("tstop=") && error.contains("gave no period"), "{error}");
    }

    #[test]
    fn a_netlist_without_the_inverter_fails() {
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let models = crate::device_models::lean(&kit, "tt").unwrap();
        let scratch = std::env::temp_dir().join(format!("imsettle-fo4-setup-{}", std::process::id()));
        let netlist = Netlist::locate(&root(), &kit, Kind::Extracted, INVERTER).unwrap();
        let made = setup(&corner(), &models, &netlist, &scratch).unwrap();
        assert_eq!(made.values["v_half"], "9e-1");
        assert_eq!(made.inputs.last().unwrap(), &netlist.path);

        let flop = Netlist { path: root().join("netlists/sky130_fd_sc_hd__dfxtp_2.spice"), ..netlist };
        let error = format!("{:#}", setup(&corner(), &models, &flop, &scratch).unwrap_err());
        assert!(error.contains("no subcircuit sky130_fd_sc_hd__inv_1"), "{error}");
    }
}
