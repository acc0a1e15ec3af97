use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

/// Bracket width at which a measured search stops.
pub const RESOLUTION: f64 = 0.1e-12;
/// Bracket widenings allowed before a search gives up.
pub const WIDENINGS: usize = 4;
/// Rounds allowed to one search.
pub const ROUNDS: usize = 60;
/// Pushout allowed over the settled delay, the kit's own violation_delay_degrade_pct.
pub const DEGRADE: f64 = 0.10;
/// The second reference lies this far beyond the first, and the two must agree within FLAT.
pub const CONFIRM: f64 = 1e-9;
pub const FLAT: f64 = 0.005;
/// Share of the supply that a held output may move under the disturbance criterion.
pub const BAND: f64 = 0.10;

/// What one simulation says at one offset. Offsets are in the constraint's own sense: a larger
/// offset gives the cell more time, so every criterion passes from some offset on.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Judged {
    pub offset: f64,
    /// the output settled at the intended rail
    pub captured: bool,
    /// delay to the output's last crossing, where it crossed
    pub delay: Option<f64>,
    /// of a latch: the same crossing timed from the closing edge of its enable
    pub closing: Option<f64>,
    /// lowest and highest output voltage after the active edge
    pub low: f64,
    pub high: f64,
}

/// The second criterion, decided on the same points as pass-fail.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Criterion {
    /// the delay is at most (1 + degrade) times the settled delay
    Pushout { degrade: f64 },
    /// the output never leaves a band of `band` times vdd around the rail it holds
    Disturbance { band: f64, vdd: f64, rail: f64 },
    /// no second criterion: the search ends with the pass-fail bracket (the metastable point)
    PassFail,
}

impl Criterion {
    pub fn name(&self) -> &'static str {
        match self {
            Criterion::Pushout { .. } => "pushout",
            Criterion::Disturbance { .. } => "disturbance",
            Criterion::PassFail => "pass-fail",
        }
    }

    pub fn passes(&self, judged: &Judged, settled: Option<f64>) -> Result<bool> {
        if !judged.captured {
            return Ok(false);
        }
        match *self {
            Criterion::Pushout { degrade } => {
                let Some(settled) = settled else { bail!("pushout needs the settled delay first") };
                let Some(delay) = judged.delay else { bail!("the output settled at offset {:e} but never crossed", judged.offset) };
                Ok(delay <= (1.0 + degrade) * settled)
            }
            Criterion::Disturbance { band, vdd, rail } => Ok(judged.low >= rail - band * vdd && judged.high <= rail + band * vdd),
            Criterion::PassFail => Ok(true),
        }
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Settings {
    pub resolution: f64,
    pub criterion: Criterion,
    /// distance of the settled reference beyond the pass-fail boundary: both full ramps plus 200 ps
    pub reference: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    Check,
    PassFail,
    Reference,
    SecondEnd,
    Second,
    Done,
}

/// The result of one search: the passing end of each final bracket.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Found {
    pub pass_fail: f64,
    pub second: f64,
    pub settled: Option<f64>,
    pub simulated: usize,
    pub widenings: usize,
    pub rounds: usize,
}

/// Bisection of one constraint under pass-fail and a second criterion. Pass-fail comes first, then
/// the settled reference, then the second criterion from every point simulated so far.
pub struct Search {
    settings: Settings,
    phase: Phase,
    low: f64,
    high: f64,
    second_low: f64,
    second_high: f64,
    /// width of the first bracket, by which a second bracket without a passing end grows
    span: f64,
    /// the settled reference lies its distance beyond the pass-fail boundary or beyond this offset,
    /// whichever is larger
    reference_from: f64,
    widenings: usize,
    second_widenings: usize,
    rounds: usize,
    settled: Option<f64>,
    points: Vec<Judged>,
    asked: Vec<f64>,
}

impl Search {
    /// `low` should fail and `high` pass; both are simulated before the bisection starts.
    pub fn new(low: f64, high: f64, settings: Settings) -> Result<Search> {
        if !(low < high) || !(settings.resolution > 0.0) {
            bail!("a search needs low < high and a positive resolution, not [{low:e}, {high:e}] at {:e}", settings.resolution);
        }
        Ok(Search { settings, phase: Phase::Check, low, high, second_low: 0.0, second_high: 0.0, span: high - low, reference_from: f64::NEG_INFINITY, widenings: 0, second_widenings: 0, rounds: 0, settled: None, points: Vec::new(), asked: Vec::new() })
    }

    /// The search with its settled reference counted from `offset` where the boundary lies below it.
    pub fn counted_from(mut self, offset: f64) -> Search {
        self.reference_from = offset;
        self
    }

    pub fn points(&self) -> &[Judged] {
        &self.points
    }

    fn check(&mut self) -> Result<()> {
        let verdict = |offset: f64| self.points.iter().find(|point| point.offset == offset).map(|point| point.captured);
        match (verdict(self.low), verdict(self.high)) {
            (Some(false), Some(true)) => self.after_pass_fail(),
            ends => widen(&mut self.low, &mut self.high, &mut self.widenings, ends, "pass-fail"),
        }
    }

    fn after_pass_fail(&mut self) -> Result<()> {
        if self.high - self.low >= self.settings.resolution {
            self.phase = Phase::PassFail;
            return Ok(());
        }
        match self.settings.criterion {
            Criterion::Pushout { .. } => self.phase = Phase::Reference,
            Criterion::Disturbance { .. } => self.start_second()?,
            Criterion::PassFail => {
                (self.second_low, self.second_high) = (self.low, self.high);
                self.phase = Phase::Done;
            }
        }
        Ok(())
    }

    fn reference(&mut self, judged: &[Judged]) -> Result<()> {
        self.settled = Some(reference_delay(judged)?);
        self.start_second()
    }

    /// The second bracket starts from every point simulated so far: the last offset that fails it and
    /// the first passing one above that. Where every point fails it, as a disturbance that lasts past
    /// the pass-fail bracket does, the bracket grows above them.
    fn start_second(&mut self) -> Result<()> {
        let mut low = f64::NEG_INFINITY;
        for point in &self.points {
            if !self.settings.criterion.passes(point, self.settled)? {
                low = low.max(point.offset);
            }
        }
        let mut high = f64::INFINITY;
        for point in &self.points {
            if point.offset > low && self.settings.criterion.passes(point, self.settled)? {
                high = high.min(point.offset);
            }
        }
        if !low.is_finite() {
            bail!("no {} bracket among the {} points simulated", self.settings.criterion.name(), self.points.len());
        }
        self.second_low = low;
        if !high.is_finite() {
            self.second_high = low + self.span;
            self.phase = Phase::SecondEnd;
            return Ok(());
        }
        self.second_high = high;
        self.phase = Phase::Second;
        self.after_second();
        Ok(())
    }

    /// The high end of a grown second bracket: a pass starts the bisection, and a failure moves the
    /// bracket above it at twice its width, at most WIDENINGS times.
    fn second_end(&mut self, point: &Judged) -> Result<()> {
        if self.settings.criterion.passes(point, self.settled)? {
            self.phase = Phase::Second;
            self.after_second();
            return Ok(());
        }
        if self.second_widenings == WIDENINGS {
            bail!("no {} bracket after {WIDENINGS} widenings: every offset up to {:e} fails it", self.settings.criterion.name(), self.second_high);
        }
        self.second_widenings += 1;
        let width = self.second_high - self.second_low;
        self.second_low = self.second_high;
        self.second_high += 2.0 * width;
        Ok(())
    }

    fn after_second(&mut self) {
        if self.second_high - self.second_low < self.settings.resolution {
            self.phase = Phase::Done;
        }
    }

    /// The final pass-fail bracket.
    pub fn bracket(&self) -> (f64, f64) {
        (self.low, self.high)
    }

    pub fn finish(&self) -> Result<Found> {
        if self.phase != Phase::Done {
            bail!("the search has not ended");
        }
        Ok(Found {
            pass_fail: self.high,
            second: self.second_high,
            settled: self.settled,
            simulated: self.points.len(),
            widenings: self.widenings,
            rounds: self.rounds,
        })
    }
}

impl Rounds for Search {
    fn propose(&mut self) -> Result<Vec<f64>> {
        let asked = match self.phase {
            Phase::Check => unsimulated(self.low, self.high, &self.points),
            Phase::PassFail => vec![0.5 * (self.low + self.high)],
            Phase::Reference => {
                let first = self.high.max(self.reference_from) + self.settings.reference;
                vec![first, first + CONFIRM]
            }
            Phase::SecondEnd => vec![self.second_high],
            Phase::Second => vec![0.5 * (self.second_low + self.second_high)],
            Phase::Done => vec![],
        };
        self.asked = counted(&mut self.rounds, asked, (self.low, self.high))?;
        Ok(self.asked.clone())
    }

    fn accept(&mut self, judged: Vec<Judged>) -> Result<()> {
        answers(&judged, &self.asked)?;
        self.points.extend(judged.iter().cloned());
        match self.phase {
            Phase::Check => self.check(),
            Phase::PassFail => {
                if judged[0].captured { self.high = judged[0].offset } else { self.low = judged[0].offset }
                self.after_pass_fail()
            }
            Phase::Reference => self.reference(&judged),
            Phase::SecondEnd => self.second_end(&judged[0]),
            Phase::Second => {
                let point = &judged[0];
                if self.settings.criterion.passes(point, self.settled)? { self.second_high = point.offset } else { self.second_low = point.offset }
                self.after_second();
                Ok(())
            }
            Phase::Done => bail!("outcomes after the search ended"),
        }
    }

    fn asked(&self) -> &[f64] {
        &self.asked
    }

    fn done(&self) -> bool {
        self.phase == Phase::Done
    }
}

/// The calls by which a table drives a search, a round at a time.
pub trait Rounds {
    /// Offsets to simulate next; empty once the search has ended.
    fn propose(&mut self) -> Result<Vec<f64>>;
    /// The outcomes at the offsets of the last proposal, in order.
    fn accept(&mut self, judged: Vec<Judged>) -> Result<()>;
    /// The offsets of the last proposal, in order.
    fn asked(&self) -> &[f64];
    fn done(&self) -> bool;
}

/// The ends of a bracket that are not simulated yet.
fn unsimulated(low: f64, high: f64, points: &[Judged]) -> Vec<f64> {
    [low, high].into_iter().filter(|offset| !points.iter().any(|point| point.offset == *offset)).collect()
}

/// Widens a bracket whose ends do not fail and pass: by its width below where the low end passes,
/// above where the high end fails, at most WIDENINGS times a search.
fn widen(low: &mut f64, high: &mut f64, widenings: &mut usize, ends: (Option<bool>, Option<bool>), criterion: &str) -> Result<()> {
    if *widenings == WIDENINGS {
        bail!("no {criterion} bracket after {WIDENINGS} widenings: [{:e}, {:e}] {}", *low, *high, describe(ends.0, ends.1));
    }
    *widenings += 1;
    let width = *high - *low;
    if ends.0 == Some(true) {
        *low -= width;
    }
    if ends.1 == Some(false) {
        *high += width;
    }
    Ok(())
}

/// The settled delay from the two reference points, which must both capture with a delay.
fn reference_delay(judged: &[Judged]) -> Result<f64> {
    let delays: Vec<f64> = judged.iter().filter(|point| point.captured).filter_map(|point| point.delay).collect();
    let [first, second] = delays[..] else {
        bail!("the settled references at {:e} and {:e} did not both capture with a delay", judged[0].offset, judged[1].offset);
    };
    settled(first, second)
}

/// Counts a round that asks for points, at most ROUNDS a search.
fn counted(rounds: &mut usize, asked: Vec<f64>, bracket: (f64, f64)) -> Result<Vec<f64>> {
    if !asked.is_empty() {
        *rounds += 1;
        if *rounds > ROUNDS {
            bail!("no result after {ROUNDS} rounds (bracket [{:e}, {:e}])", bracket.0, bracket.1);
        }
    }
    Ok(asked)
}

/// The outcomes must answer the offsets asked, in order.
fn answers(judged: &[Judged], asked: &[f64]) -> Result<()> {
    if judged.len() != asked.len() || judged.iter().zip(asked).any(|(point, offset)| point.offset != *offset) {
        bail!("the outcomes do not answer the offsets asked");
    }
    Ok(())
}

fn describe(low: Option<bool>, high: Option<bool>) -> &'static str {
    match (low, high) {
        (Some(true), Some(false)) => "(the low end passes and the high end fails)",
        (Some(true), _) => "(the low end passes)",
        (_, Some(false)) => "(the high end fails)",
        _ => "",
    }
}

/// The settled delay must be flat: the second reference, 1 ns further out, within 0.5% of the first.
pub fn settled(first: f64, second: f64) -> Result<f64> {
    if !(first > 0.0 && second > 0.0) || (first - second).abs() > FLAT * second {
        bail!("the settled delay still changes: {first:e} s at the reference and {second:e} s 1 ns further out, more than {}%", 100.0 * FLAT);
    }
    Ok(first)
}

/// Where the settled delay of a second-criterion search comes from.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Reference {
    /// simulated at this offset and 1 ns further out, before the bracket is checked
    At(f64),
    /// already settled at this point by an earlier search
    Known(f64),
    /// the criterion has no reference (disturbance)
    None,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum SecondPhase {
    Reference,
    Check,
    Bisect,
    Done,
}

/// Whether a decision bracket holds the criterion's boundary.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Decision {
    /// the low end fails and the high end passes
    Within,
    /// both ends pass: the boundary lies below the bracket
    Below,
    /// the high end fails: the boundary lies above the bracket
    Above,
}

/// The result of a second-criterion search: the passing end of its final bracket, or, for a
/// decision, which side of the bracket the boundary lies on.
#[derive(Clone, Debug, PartialEq)]
pub struct SecondFound {
    pub second: Option<f64>,
    pub decision: Option<Decision>,
    pub settled: Option<f64>,
    pub simulated: usize,
    pub widenings: usize,
}

/// Bisection of the second criterion alone, for points whose pass-fail boundary is not reported:
/// the settled reference first (pushout), then both ends of the bracket, widened at most
/// WIDENINGS times, then halving to the resolution. A decision stops once both ends are known.
pub struct SecondSearch {
    settings: Settings,
    reference: Reference,
    decide: bool,
    phase: SecondPhase,
    low: f64,
    high: f64,
    widenings: usize,
    rounds: usize,
    settled: Option<f64>,
    decision: Option<Decision>,
    points: Vec<Judged>,
    asked: Vec<f64>,
}

impl SecondSearch {
    /// A search to the resolution from `[low, high]`.
    pub fn new(low: f64, high: f64, settings: Settings, reference: Reference) -> Result<SecondSearch> {
        SecondSearch::start(low, high, settings, reference, false)
    }

    /// Two simulations, at `low` and `high`, that say whether the boundary lies between them.
    pub fn decide(low: f64, high: f64, settings: Settings, reference: Reference) -> Result<SecondSearch> {
        SecondSearch::start(low, high, settings, reference, true)
    }

    fn start(low: f64, high: f64, settings: Settings, reference: Reference, decide: bool) -> Result<SecondSearch> {
        if !(low < high) || !(settings.resolution > 0.0) {
            bail!("a search needs low < high and a positive resolution, not [{low:e}, {high:e}] at {:e}", settings.resolution);
        }
        let (phase, settled) = match (settings.criterion, reference) {
            (Criterion::Pushout { .. }, Reference::At(offset)) if offset.is_finite() => (SecondPhase::Reference, None),
            (Criterion::Pushout { .. }, Reference::Known(delay)) if delay > 0.0 => (SecondPhase::Check, Some(delay)),
            (Criterion::Pushout { .. }, _) => bail!("a pushout search needs a settled reference, not {reference:?}"),
            (Criterion::Disturbance { .. } | Criterion::PassFail, Reference::None) => (SecondPhase::Check, None),
            (criterion, _) => bail!("a second-criterion search of {} with {reference:?}", criterion.name()),
        };
        Ok(SecondSearch { settings, reference, decide, phase, low, high, widenings: 0, rounds: 0, settled, decision: None, points: Vec::new(), asked: Vec::new() })
    }

    fn after_bisect(&mut self) {
        self.phase = if self.high - self.low < self.settings.resolution { SecondPhase::Done } else { SecondPhase::Bisect };
    }

    pub fn finish(&self) -> Result<SecondFound> {
        if self.phase != SecondPhase::Done {
            bail!("the search has not ended");
        }
        let simulated = self.points.len() + if matches!(self.reference, Reference::At(_)) { 2 } else { 0 };
        Ok(SecondFound { second: (!self.decide).then_some(self.high), decision: self.decision, settled: self.settled, simulated, widenings: self.widenings })
    }
}

impl Rounds for SecondSearch {
    fn propose(&mut self) -> Result<Vec<f64>> {
        let asked = match self.phase {
            SecondPhase::Reference => match self.reference {
                Reference::At(offset) => vec![offset, offset + CONFIRM],
                _ => bail!("no reference offset"),
            },
            SecondPhase::Check => unsimulated(self.low, self.high, &self.points),
            SecondPhase::Bisect => vec![0.5 * (self.low + self.high)],
            SecondPhase::Done => vec![],
        };
        self.asked = counted(&mut self.rounds, asked, (self.low, self.high))?;
        Ok(self.asked.clone())
    }

    fn accept(&mut self, judged: Vec<Judged>) -> Result<()> {
        answers(&judged, &self.asked)?;
        match self.phase {
            SecondPhase::Reference => {
                self.settled = Some(reference_delay(&judged)?);
                self.phase = SecondPhase::Check;
            }
            SecondPhase::Check => {
                self.points.extend(judged);
                let verdict = |offset: f64| -> Result<Option<bool>> {
                    match self.points.iter().find(|point| point.offset == offset) {
                        Some(point) => Ok(Some(self.settings.criterion.passes(point, self.settled)?)),
                        None => Ok(None),
                    }
                };
                let (low, high) = (verdict(self.low)?, verdict(self.high)?);
                if self.decide {
                    self.decision = Some(match (low, high) {
                        (Some(false), Some(true)) => Decision::Within,
                        (Some(true), Some(true)) => Decision::Below,
                        _ => Decision::Above,
                    });
                    self.phase = SecondPhase::Done;
                    return Ok(());
                }
                match (low, high) {
                    (Some(false), Some(true)) => self.after_bisect(),
                    ends => widen(&mut self.low, &mut self.high, &mut self.widenings, ends, self.settings.criterion.name())?,
                }
            }
            SecondPhase::Bisect => {
                let point = &judged[0];
                if self.settings.criterion.passes(point, self.settled)? { self.high = point.offset } else { self.low = point.offset }
                self.points.extend(judged);
                self.after_bisect();
            }
            SecondPhase::Done => bail!("outcomes after the search ended"),
        }
        Ok(())
    }

    fn asked(&self) -> &[f64] {
        &self.asked
    }

    fn done(&self) -> bool {
        self.phase == SecondPhase::Done
    }
}

/// The Liberty value over side states or initial states: the largest constraint.
pub fn worst(values: &[f64]) -> Result<f64> {
    let first = *values.first().ok_or_else(|| anyhow::anyhow!("no state to pick the worst of"))?;
    values.iter().try_fold(first, |most, &value| if value.is_finite() { Ok(most.max(value)) } else { bail!("a state gave {value}") })
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// A closed-form cell: capture from `boundary` on, and a delay that grows logarithmically as the
    /// offset comes within 50 ps of it.
    fn cell(boundary: f64, settled_delay: f64, scale: f64) -> impl Fn(f64) -> Judged {
        move |offset| {
            let captured = offset >= boundary;
            let delay = captured.then(|| settled_delay + scale * (50e-12 / (offset - boundary).max(1e-18)).ln().max(0.0));
            Judged { offset, captured, delay, closing: None, low: 0.0, high: if captured { VDD } else { 0.0 } }
        }
    }

    fn pushout(resolution: f64) -> Settings {
        Settings { resolution, criterion: Criterion::Pushout { degrade: DEGRADE }, reference: 0.3e-9 }
    }

    /// Drives a search to its end on a simulator of offsets.
    fn drive(search: &mut dyn Rounds, simulate: &dyn Fn(f64) -> Judged) -> Result<()> {
        loop {
            let offsets = search.propose()?;
            if offsets.is_empty() {
                return Ok(());
            }
            search.accept(offsets.into_iter().map(simulate).collect())?;
        }
    }

    fn run(search: &mut Search, simulate: &dyn Fn(f64) -> Judged) -> Result<Found> {
        drive(search, simulate)?;
        search.finish()
    }

    fn run_second(search: &mut SecondSearch, simulate: &dyn Fn(f64) -> Judged) -> Result<SecondFound> {
        drive(search, simulate)?;
        search.finish()
    }

    #[test]
    fn both_criteria_converge_under_the_resolution() {
        let simulate = cell(40e-12, 300e-12, 10e-12);
        let found = run(&mut Search::new(0.0, 100e-12, pushout(RESOLUTION)).unwrap(), &simulate).unwrap();
        assert!(found.pass_fail >= 40e-12 && found.pass_fail - 40e-12 < RESOLUTION, "{found:?}");
        // the delay is 330 ps where ln(50 ps / (offset - boundary)) = 3
        let expected = 40e-12 + 50e-12 * (-3f64).exp();
        assert!(found.second >= expected && found.second - expected < RESOLUTION, "{found:?}");
        assert_eq!(found.settled, Some(300e-12));
        assert_eq!(found.widenings, 0);
    }

    #[test]
    fn a_bracket_is_widened_at_most_four_times() {
        // the boundary at 150 ps lies past the high end of 10 ps; each widening doubles the bracket, to 160 ps at the fourth
        let simulate = cell(150e-12, 300e-12, 10e-12);
        let found = run(&mut Search::new(0.0, 10e-12, pushout(RESOLUTION)).unwrap(), &simulate).unwrap();
        assert_eq!(found.widenings, 4);
        let error = run(&mut Search::new(0.0, 10e-12, pushout(RESOLUTION)).unwrap(), &cell(700e-12, 300e-12, 10e-12)).unwrap_err().to_string();
        assert!(error.contains("no pass-fail bracket after 4 widenings") && error.contains("the high end fails"), "{error}");
        let error = run(&mut Search::new(0.0, 10e-12, pushout(RESOLUTION)).unwrap(), &cell(-700e-12, 300e-12, 10e-12)).unwrap_err().to_string();
        assert!(error.contains("the low end passes"), "{error}");
    }

    #[test]
    fn a_reference_counted_from_an_offset_lies_beyond_it() {
        // the boundary at -200 ps: the reference 300 ps beyond it, or beyond 0 ps where counted from there
        let simulate = cell(-200e-12, 300e-12, 10e-12);
        let reference = |search: Search| {
            let mut search = search;
            drive(&mut search, &simulate).unwrap();
            search.points().iter().map(|point| point.offset).fold(f64::NEG_INFINITY, f64::max) - CONFIRM
        };
        let plain = reference(Search::new(-300e-12, 100e-12, pushout(RESOLUTION)).unwrap());
        assert!((plain - 100e-12).abs() < RESOLUTION, "{plain:e}");
        let counted = reference(Search::new(-300e-12, 100e-12, pushout(RESOLUTION)).unwrap().counted_from(0.0));
        assert!((counted - 300e-12).abs() < 1e-21, "{counted:e}");
        // a boundary above the offset keeps its own distance
        let above = reference(Search::new(-300e-12, 100e-12, pushout(RESOLUTION)).unwrap().counted_from(-250e-12));
        assert_eq!(above, plain);
    }

    #[test]
    fn a_reference_still_falling_is_an_error() {
        // the delay falls by 1% per ns far beyond the boundary, so the reference is not settled
        let simulate = |offset: f64| {
            let mut judged = cell(40e-12, 300e-12, 10e-12)(offset);
            judged.delay = judged.delay.map(|delay| delay * (1.0 - 0.01 * offset / 1e-9));
            judged
        };
        let error = run(&mut Search::new(0.0, 100e-12, pushout(RESOLUTION)).unwrap(), &simulate).unwrap_err().to_string();
        assert!(error.contains("the settled delay still changes"), "{error}");
    }

    #[test]
    fn flat_within_half_a_percent() {
        assert!(settled(300e-12, 301.49e-12).is_ok());
        assert!(settled(300e-12, 298.51e-12).is_ok());
        assert!(settled(300e-12, 301.51e-12).is_err());
        assert!(settled(302e-12, 300e-12).is_err());
        assert!(settled(0.0, 0.0).is_err());
    }

    #[test]
    fn pushout_just_inside_and_past_ten_percent() {
        let criterion = Criterion::Pushout { degrade: DEGRADE };
        let point = |delay: f64| Judged { offset: 0.0, captured: true, delay: Some(delay), closing: None, low: 0.0, high: VDD };
        assert!(criterion.passes(&point(329.9e-12), Some(300e-12)).unwrap());
        assert!(!criterion.passes(&point(330.1e-12), Some(300e-12)).unwrap());
        let mut missed = point(300e-12);
        missed.captured = false;
        assert!(!criterion.passes(&missed, Some(300e-12)).unwrap());
        assert!(criterion.passes(&point(300e-12), None).is_err());
        let mut silent = point(300e-12);
        silent.delay = None;
        assert!(criterion.passes(&silent, Some(300e-12)).is_err());
    }

    #[test]
    fn disturbance_just_inside_and_past_the_band() {
        // Q holds 0: 10% of 1.8 V is 0.18 V
        let criterion = Criterion::Disturbance { band: BAND, vdd: VDD, rail: 0.0 };
        let point = |high: f64| Judged { offset: 0.0, captured: true, delay: None, closing: None, low: -0.01, high };
        assert!(criterion.passes(&point(0.179), None).unwrap());
        assert!(!criterion.passes(&point(0.181), None).unwrap());
        let held_high = Criterion::Disturbance { band: BAND, vdd: VDD, rail: VDD };
        let dip = |low: f64| Judged { offset: 0.0, captured: true, delay: None, closing: None, low, high: VDD };
        assert!(held_high.passes(&dip(1.621), None).unwrap());
        assert!(!held_high.passes(&dip(1.619), None).unwrap());
    }

    #[test]
    fn the_disturbance_search_needs_no_reference() {
        // Q holds 0 from 40 ps on, and a glitch over the band is seen up to 55 ps
        let simulate = |offset: f64| Judged { offset, closing: None, captured: offset >= 40e-12, delay: None, low: 0.0, high: if offset >= 55e-12 { 0.05 } else { 0.9 } };
        let settings = Settings { resolution: RESOLUTION, criterion: Criterion::Disturbance { band: BAND, vdd: VDD, rail: 0.0 }, reference: 0.3e-9 };
        let found = run(&mut Search::new(0.0, 100e-12, settings).unwrap(), &simulate).unwrap();
        assert!(found.pass_fail - 40e-12 < RESOLUTION && found.pass_fail >= 40e-12);
        assert!(found.second - 55e-12 < RESOLUTION && found.second >= 55e-12, "{found:?}");
        assert_eq!(found.settled, None);
    }

    #[test]
    fn a_disturbance_past_every_pass_fail_point_grows_its_bracket_above_them() {
        // Q holds 0 from 40 ps on and strays past the band up to 90 ps, beyond the bracket's 50 ps;
        // from the first pass at 50 ps the bracket grows to [50, 100] ps
        let simulate = |end: f64| move |offset: f64| Judged { offset, closing: None, captured: offset >= 40e-12, delay: None, low: 0.0, high: if offset >= end { 0.05 } else { 0.9 } };
        let settings = Settings { resolution: RESOLUTION, criterion: Criterion::Disturbance { band: BAND, vdd: VDD, rail: 0.0 }, reference: 0.3e-9 };
        let found = run(&mut Search::new(0.0, 50e-12, settings).unwrap(), &simulate(90e-12)).unwrap();
        assert!(found.pass_fail - 40e-12 < RESOLUTION && found.pass_fail >= 40e-12, "{found:?}");
        assert!(found.second - 90e-12 < RESOLUTION && found.second >= 90e-12, "{found:?}");
        // four widenings move the high end from 100 ps to 200, 400, 800 and 1600 ps and no further
        assert!(run(&mut Search::new(0.0, 50e-12, settings).unwrap(), &simulate(1.59e-9)).is_ok());
        let error = run(&mut Search::new(0.0, 50e-12, settings).unwrap(), &simulate(1.61e-9)).unwrap_err().to_string();
        assert!(error.contains("no disturbance bracket after 4 widenings"), "{error}");
    }

    #[test]
    fn the_finer_search_stops_under_its_own_resolution() {
        let simulate = cell(40e-12, 300e-12, 10e-12);
        let found = run(&mut Search::new(0.0, 100e-12, pushout(0.01e-12)).unwrap(), &simulate).unwrap();
        assert!(found.pass_fail - 40e-12 < 0.01e-12);
        let coarse = run(&mut Search::new(0.0, 100e-12, pushout(RESOLUTION)).unwrap(), &simulate).unwrap();
        assert!(found.rounds > coarse.rounds);
    }

    #[test]
    fn the_metastable_point_stops_under_its_bracket_of_a_tenth_of_a_femtosecond() {
        // from a 0.1 ps bracket, 1e-16 s takes ten halvings; the last bracket is under it and the
        // one before was not
        let boundary = 40.0123456789e-12;
        let simulate = |offset: f64| Judged { offset, closing: None, captured: offset >= boundary, delay: None, low: 0.0, high: VDD };
        let settings = Settings { resolution: 1e-16, criterion: Criterion::PassFail, reference: 0.0 };
        let mut search = Search::new(39.95e-12, 40.05e-12, settings).unwrap();
        let found = run(&mut search, &simulate).unwrap();
        let (low, high) = search.bracket();
        assert!(high - low < 1e-16 && 2.0 * (high - low) >= 1e-16, "{low:e} {high:e}");
        assert!(low < boundary && boundary <= high);
        assert_eq!(found.rounds, 1 + 10);
        assert_eq!(found.second, found.pass_fail);
        assert_eq!(found.settled, None);
    }

    #[test]
    fn the_worst_state_wins_in_either_order() {
        assert_eq!(worst(&[12e-12, 30e-12]).unwrap(), 30e-12);
        assert_eq!(worst(&[30e-12, 12e-12]).unwrap(), 30e-12);
        assert_eq!(worst(&[-40e-12, -25e-12]).unwrap(), -25e-12);
        assert_eq!(worst(&[-25e-12, -40e-12]).unwrap(), -25e-12);
        assert!(worst(&[]).is_err());
        assert!(worst(&[1e-12, f64::NAN]).is_err());
        assert!(worst(&[f64::NAN, 1e-12]).is_err());
    }

    #[test]
    fn the_second_search_alone_finds_the_pushout_of_the_full_search() {
        let simulate = cell(40e-12, 300e-12, 10e-12);
        let full = run(&mut Search::new(0.0, 100e-12, pushout(RESOLUTION)).unwrap(), &simulate).unwrap();
        let alone = run_second(&mut SecondSearch::new(30e-12, 60e-12, pushout(RESOLUTION), Reference::At(0.6e-9)).unwrap(), &simulate).unwrap();
        let second = alone.second.unwrap();
        assert!((second - full.second).abs() < RESOLUTION, "{alone:?} {full:?}");
        assert_eq!(alone.settled, Some(300e-12));
        // two references, two ends and the halvings of 30 ps to under 0.1 ps
        assert_eq!(alone.simulated, 2 + 2 + 9);
        let known = run_second(&mut SecondSearch::new(30e-12, 60e-12, pushout(RESOLUTION), Reference::Known(300e-12)).unwrap(), &simulate).unwrap();
        assert_eq!(known.second, alone.second);
        assert_eq!(known.simulated, 2 + 9);
    }

    #[test]
    fn a_second_bracket_is_widened_at_most_four_times() {
        // the pushout boundary lies near 42.5 ps, above a bracket ending at 20 ps; the high end moves
        // to 30 ps and then to 50 ps
        let simulate = cell(40e-12, 300e-12, 10e-12);
        let found = run_second(&mut SecondSearch::new(10e-12, 20e-12, pushout(RESOLUTION), Reference::Known(300e-12)).unwrap(), &simulate).unwrap();
        assert_eq!(found.widenings, 2);
        let error = run_second(&mut SecondSearch::new(10e-12, 11e-12, pushout(RESOLUTION), Reference::Known(300e-12)).unwrap(), &simulate).unwrap_err().to_string();
        assert!(error.contains("no pushout bracket after 4 widenings") && error.contains("the high end fails"), "{error}");
    }

    #[test]
    fn a_decision_tells_within_from_either_side_just_past_the_bracket() {
        let simulate = cell(40e-12, 300e-12, 10e-12);
        let boundary = 40e-12 + 50e-12 * (-3f64).exp();
        let decide = |low: f64, high: f64| run_second(&mut SecondSearch::decide(low, high, pushout(RESOLUTION), Reference::Known(300e-12)).unwrap(), &simulate).unwrap();
        let within = decide(boundary - 2e-12, boundary + 2e-12);
        assert_eq!((within.decision, within.second, within.simulated), (Some(Decision::Within), None, 2));
        assert_eq!(decide(boundary + 0.01e-12, boundary + 4e-12).decision, Some(Decision::Below));
        assert_eq!(decide(boundary - 4e-12, boundary - 0.01e-12).decision, Some(Decision::Above));
    }

    #[test]
    fn a_pass_fail_decision_tells_within_from_either_side_just_past_the_bracket() {
        // a pulse width: the output keeps its new value from 250 ps on, and nothing else is judged
        let boundary = 250e-12;
        let simulate = |offset: f64| Judged { offset, closing: None, captured: offset >= boundary, delay: None, low: 0.0, high: VDD };
        let settings = Settings { resolution: RESOLUTION, criterion: Criterion::PassFail, reference: 0.0 };
        let decide = |low: f64, high: f64| run_second(&mut SecondSearch::decide(low, high, settings, Reference::None).unwrap(), &simulate).unwrap();
        let within = decide(boundary - 2e-12, boundary + 2e-12);
        assert_eq!((within.decision, within.second, within.settled, within.simulated), (Some(Decision::Within), None, None, 2));
        assert_eq!(decide(boundary, boundary + 4e-12).decision, Some(Decision::Below));
        assert_eq!(decide(boundary - 4e-12, boundary - 0.01e-12).decision, Some(Decision::Above));
        // pass-fail has no settled reference to be given
        assert!(SecondSearch::decide(0.0, 1e-12, settings, Reference::Known(300e-12)).is_err());
        assert!(SecondSearch::decide(0.0, 1e-12, settings, Reference::At(0.0)).is_err());
    }

    #[test]
    fn a_second_search_without_its_reference_fails() {
        assert!(SecondSearch::new(0.0, 1e-12, pushout(RESOLUTION), Reference::None).is_err());
        assert!(SecondSearch::new(0.0, 1e-12, pushout(RESOLUTION), Reference::At(f64::NAN)).is_err());
        assert!(SecondSearch::new(1e-12, 0.0, pushout(RESOLUTION), Reference::Known(300e-12)).is_err());
        let disturbance = Settings { resolution: RESOLUTION, criterion: Criterion::Disturbance { band: BAND, vdd: VDD, rail: 0.0 }, reference: 0.0 };
        assert!(SecondSearch::new(0.0, 1e-12, disturbance, Reference::Known(300e-12)).is_err());
        // a reference that did not capture
        let mut search = SecondSearch::new(0.0, 100e-12, pushout(RESOLUTION), Reference::At(-1e-9)).unwrap();
        let offsets = search.propose().unwrap();
        let error = search.accept(offsets.into_iter().map(cell(40e-12, 300e-12, 10e-12)).collect()).unwrap_err().to_string();
        assert!(error.contains("did not both capture"), "{error}");
    }

    #[test]
    fn bad_inputs_fail() {
        assert!(Search::new(1.0, 0.0, pushout(RESOLUTION)).is_err());
        assert!(Search::new(0.0, 1.0, pushout(0.0)).is_err());
        let mut search = Search::new(0.0, 100e-12, pushout(RESOLUTION)).unwrap();
        search.propose().unwrap();
        assert!(search.accept(vec![cell(40e-12, 300e-12, 10e-12)(5e-12)]).is_err());
        assert!(search.finish().is_err());
    }
}
