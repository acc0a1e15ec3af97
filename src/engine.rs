use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex, mpsc};
use std::time::Instant;

use crate::deck::{self, Point, Reading, Setup, Template};
use crate::interrupt;
use crate::netlist::hash_bytes;
use crate::progress::{self, Mode, Output, Progress};

pub type Outcome = BTreeMap<String, f64>;

/// Most points in one deck.
pub const DECK_POINTS: usize = 40;

/// One point a search wants simulated.
#[derive(Clone)]
pub struct Request {
    pub template: Arc<Template>,
    pub setup: Arc<Setup>,
    pub point: Point,
    /// results that may be absent, such as a crossing that a failed capture never makes
    pub optional: Vec<String>,
}

impl Request {
    /// The one point of a single-transient bench, until its result is in.
    pub fn single(done: bool, template: &Arc<Template>, setup: &Arc<Setup>, point: &Point) -> Vec<Request> {
        if done {
            return vec![];
        }
        vec![Request { template: template.clone(), setup: setup.clone(), point: point.clone(), optional: vec![] }]
    }
}

/// The outcome of a single-transient round.
pub fn only(outcomes: &[Outcome]) -> Result<&Outcome> {
    match outcomes {
        [outcome] => Ok(outcome),
        _ => bail!("{} outcomes for a single point", outcomes.len()),
    }
}

/// A group advances on its own: it proposes a round of points, gets all their outcomes, and proposes again.
pub trait Group: Send {
    fn name(&self) -> String;
    /// folder of its runs under the cell's
    fn job(&self) -> String;
    /// the next round; an empty round ends the group
    fn propose(&mut self) -> Result<Vec<Request>>;
    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()>;
}

pub struct DeckJob {
    pub template: Arc<Template>,
    pub setup: Arc<Setup>,
    pub points: Vec<Point>,
    pub folder: PathBuf,
}

/// What a deck gave back.
#[derive(Debug)]
pub struct Settled {
    /// results of every point in order; a result that the run did not give is absent
    pub outcomes: Vec<Outcome>,
    /// points run again after "timestep too small", each one more transient
    pub reruns: usize,
}

pub trait Simulator: Sync + Send {
    fn run(&self, deck: &DeckJob) -> Result<Settled>;
}

/// ngspice in batch mode, one process and one thread a deck, in the deck's own folder.
pub struct Ngspice;

impl Simulator for Ngspice {
    fn run(&self, deck: &DeckJob) -> Result<Settled> {
        settle(deck, |job| read(job, &simulate(job)?))
    }
}

/// Log of one deck run in its folder.
fn simulate(deck: &DeckJob) -> Result<String> {
    std::fs::create_dir_all(&deck.folder).with_context(|| format!("{}: cannot make the run folder", deck.folder.display()))?;
    let text = deck::render(&deck.template, &deck.setup, &deck.points)?;
    let path = deck.folder.join("deck.sp");
    std::fs::write(&path, text)?;
    std::fs::write(deck.folder.join(".spiceinit"), SPICEINIT)?;
    let log_path = deck.folder.join("ngspice.log");
    let log = std::fs::File::create(&log_path)?;
    let status = interrupt::run(
        Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&deck.folder)
            .env("SPICE_USERINIT_DIR", &deck.folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log),
    )
    .map_err(|error| anyhow!("cannot run ngspice on {} ({error:#}); it must be on PATH", path.display()))?;
    let text = std::fs::read_to_string(&log_path)?;

    // ngspice exits with 1 when the last transient of a deck stops with a time step too small, as
    // if no simulation had run; the log then reads as that point aborted.
    let last_aborted = || {
        status.code() == Some(1)
            && text.contains("no simulations run")
            && matches!(deck::read_log(&text, deck.points.len(), deck.template.results()).ok().and_then(|mut readings| readings.pop()), Some(Reading::Aborted))
    };
    if !status.success() && !last_aborted() {
        bail!("ngspice exited with {status} on {}; see {}", path.display(), log_path.display());
    }
    Ok(text)
}

/// Outcomes of a deck, each aborted point run again once in a deck of its own with a tenth of its
/// time step. A second abort fails the run.
fn settle(deck: &DeckJob, simulate: impl Fn(&DeckJob) -> Result<Vec<Reading>>) -> Result<Settled> {
    let readings = simulate(deck)?;
    let mut outcomes = Vec::with_capacity(readings.len());
    let mut reruns = 0;
    for (number, reading) in readings.into_iter().enumerate() {
        let outcome = match reading {
            Reading::Done(outcome) => outcome,
            Reading::Aborted => {
                let point = &deck.points[number];
                let place = format!("point {number} ({}) of {}", point.key(), deck.folder.join("deck.sp").display());
                let mut finer = point.clone();
                let step = finer.params.get_mut("tstep").with_context(|| format!("{place}: time step too small, and the point has no tstep to divide"))?;
                *step /= 10.0;
                let rerun = DeckJob { template: deck.template.clone(), setup: deck.setup.clone(), points: vec![finer], folder: deck.folder.join(format!("rerun-{number}")) };
                progress::say(&format!("  {place}: time step too small, run again with a tenth of its tstep in {}", rerun.folder.display()));
                reruns += 1;
                match simulate(&rerun)?.pop() {
                    Some(Reading::Done(outcome)) => outcome,
                    _ => bail!("{place}: time step too small, and again with a tenth of its tstep in {}", rerun.folder.join("deck.sp").display()),
                }
            }
        };
        outcomes.push(outcome);
    }
    Ok(Settled { outcomes, reruns })
}

fn read(deck: &DeckJob, log: &str) -> Result<Vec<Reading>> {
    deck::refuse(log, deck.template.refused())
        .and_then(|()| deck::read_log(log, deck.points.len(), deck.template.results()))
        .with_context(|| format!("ngspice failed on {}; see {}", deck.folder.join("deck.sp").display(), deck.folder.join("ngspice.log").display()))
}

pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=15\n";

/// Results already simulated, one file a point, keyed by everything that decides them.
pub struct Cache {
    folder: PathBuf,
    hashes: Mutex<HashMap<PathBuf, String>>,
}

impl Cache {
    pub fn new(folder: PathBuf) -> Cache {
        Cache { folder, hashes: Mutex::new(HashMap::new()) }
    }

    fn file_hash(&self, path: &Path) -> Result<String> {
        if let Some(hash) = self.hashes.lock().unwrap().get(path) {
            return Ok(hash.clone());
        }
        let bytes = std::fs::read(path).with_context(|| format!("{}: cannot read an input of the deck", path.display()))?;
        let hash = hash_bytes(&bytes);
        self.hashes.lock().unwrap().insert(path.to_path_buf(), hash.clone());
        Ok(hash)
    }

    pub fn key(&self, request: &Request) -> Result<String> {
        // Each included file enters by its contents, so moving the kit or the project keeps the key.
        let mut contents = Vec::new();
        for input in &request.setup.inputs {
            contents.push((input.display().to_string(), self.file_hash(input)?));
        }
        let mut text = request.template.text.clone();
        for (name, value) in &request.setup.values {
            let mut value = value.clone();
            for (path, hash) in &contents {
                value = value.replace(path.as_str(), hash);
            }
            text.push_str(&format!("\n{name}={value}"));
        }
        for (_, hash) in &contents {
            text.push_str(&format!("\n{hash}"));
        }
        text.push_str(&format!("\n{}\n{}\n{}", request.point.key(), request.optional.join(","), SPICEINIT));
        Ok(hash_bytes(text.as_bytes()))
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.json"))
    }

    pub fn get(&self, key: &str) -> Option<Outcome> {
        let text = std::fs::read_to_string(self.path(key)).ok()?;
        serde_json::from_str(&text).ok()
    }

    pub fn put(&self, key: &str, outcome: &Outcome) -> Result<()> {
        interrupt::write_whole(&self.path(key), serde_json::to_string(outcome)?.as_bytes())
    }
}

/// Counts of a stage, for the budget.
#[derive(Clone, Debug, Default)]
pub struct Stats {
    pub transients: usize, // reruns included
    pub cached: usize,
    pub decks: usize,
}

/// CPU seconds of this process and its reaped children.
pub fn cpu_seconds() -> Result<f64> {
    const STAT: &str = "/proc/self/stat";
    let text = std::fs::read_to_string(STAT).with_context(|| format!("{STAT}: cannot read the CPU time"))?;
    let ticks = stat_ticks(&text).with_context(|| format!("{STAT}: no CPU time in '{}'", text.trim()))?;
    Ok(ticks / clock_ticks()?)
}

/// utime, stime, cutime and cstime of a stat line: fields 14 to 17, 12 to 15 after the name. The
/// name may hold spaces and parentheses, so the fields start after its last ") ".
fn stat_ticks(line: &str) -> Result<f64> {
    let (_, after) = line.rsplit_once(") ").context("no ') ' after the process name")?;
    let fields: Vec<&str> = after.split_whitespace().collect();
    let four = fields.get(11..15).with_context(|| format!("{} fields after the name, 15 needed", fields.len()))?;
    four.iter().map(|field| field.parse::<u64>().map(|ticks| ticks as f64).with_context(|| format!("'{field}' is not a count of clock ticks"))).sum()
}

fn clock_ticks() -> Result<f64> {
    let output = Command::new("getconf").arg("CLK_TCK").output().context("cannot run getconf CLK_TCK for the clock ticks a second")?;
    let text = String::from_utf8_lossy(&output.stdout);
    match text.trim().parse::<f64>() {
        Ok(ticks) if output.status.success() && ticks > 0.0 => Ok(ticks),
        _ => bail!("getconf CLK_TCK gave no clock ticks a second ({}): '{}'", output.status, text.trim()),
    }
}

pub struct Engine<S: Simulator> {
    pub simulator: Arc<S>,
    pub workers: usize,
    /// build/runs/CORNER/CELL
    pub runs: PathBuf,
    pub cache: Option<Arc<Cache>>,
    pub stats: Stats,
    /// Lines unless the caller sets Bars, because bars are drawn past the capture of test output
    pub progress: Mode,
    /// where the lines go when no bars are drawn
    pub lines: Output,
    started: Instant,
}

struct Round {
    requests: Vec<Request>,
    keys: Vec<String>,
    outcomes: Vec<Option<Outcome>>,
    open: usize,
    number: usize,
    folders: Vec<Option<(PathBuf, usize)>>,
}

enum Message {
    Done { group: usize, round: usize, slots: Vec<usize>, folder: PathBuf, result: Result<Settled> },
}

impl<S: Simulator + 'static> Engine<S> {
    pub fn new(simulator: S, workers: usize, runs: PathBuf, cache: Option<Cache>) -> Engine<S> {
        Engine { simulator: Arc::new(simulator), workers: workers.max(1), runs, cache: cache.map(Arc::new), stats: Stats::default(), progress: Mode::Lines, lines: Output::Stdout, started: Instant::now() }
    }

    /// Run every group to its end. Groups advance independently; a failed point stops the whole run.
    pub fn run(&mut self, groups: &mut [&mut dyn Group]) -> Result<()> {
        // Two groups in one folder would write over each other's decks and read each other's logs.
        let mut jobs: Vec<(String, String)> = groups.iter().map(|group| (group.job(), group.name())).collect();
        jobs.sort();
        if let Some(pair) = jobs.windows(2).find(|pair| pair[0].0 == pair[1].0) {
            bail!("groups {} and {} share the run folder {}", pair[0].1, pair[1].1, pair[0].0);
        }
        let pool = rayon::ThreadPoolBuilder::new().num_threads(self.workers).build()?;
        let (sender, receiver) = mpsc::channel::<Message>();
        let mut rounds: Vec<Option<Round>> = groups.iter().map(|_| None).collect();
        let mut counts = vec![(0usize, 0usize, 0usize); groups.len()];
        let mut finished = vec![false; groups.len()];
        let mut in_flight = 0usize;
        let mut idle: Vec<usize> = (0..groups.len()).rev().collect();
        let mut progress = Progress::new(self.progress, self.lines.clone(), self.started, groups.iter().map(|group| group.name()).collect());

        loop {
            // PROPOSE
            while let Some(index) = idle.pop() {
                let requests = groups[index].propose().with_context(|| format!("group {}", groups[index].name()))?;
                if requests.is_empty() {
                    finished[index] = true;
                    let (points, simulated, number) = counts[index];
                    progress.finish(index, &format!("  {}: {points} points, {simulated} simulated, {number} rounds", groups[index].name()));
                    continue;
                }
                counts[index].2 += 1;
                let number = counts[index].2;
                let mut round = Round {
                    keys: Vec::with_capacity(requests.len()),
                    outcomes: vec![None; requests.len()],
                    open: 0,
                    number,
                    folders: vec![None; requests.len()],
                    requests,
                };
                let mut waiting = Vec::new();
                for (slot, request) in round.requests.iter().enumerate() {
                    let key = match &self.cache {
                        Some(cache) => cache.key(request)?,
                        None => String::new(),
                    };
                    match self.cache.as_ref().and_then(|cache| cache.get(&key)) {
                        Some(outcome) => {
                            round.outcomes[slot] = Some(outcome);
                            self.stats.cached += 1;
                        }
                        None => waiting.push(slot),
                    }
                    round.keys.push(key);
                }
                counts[index].0 += round.requests.len();
                counts[index].1 += waiting.len();
                progress.round(index, number, round.requests.len(), round.requests.len() - waiting.len());

                // PACK
                // With every worker busy, the round is still split for all of them, so that it
                // does not wait behind others as one long deck.
                let free = match self.workers.saturating_sub(in_flight) {
                    0 => self.workers,
                    some => some,
                };
                let mut batches: BTreeMap<(String, usize), Vec<usize>> = BTreeMap::new();
                for slot in waiting {
                    let request = &round.requests[slot];
                    let setup_id = Arc::as_ptr(&request.setup) as usize;
                    batches.entry((request.template.name.clone(), setup_id)).or_default().push(slot);
                }
                let mut deck_number = 0;
                for slots in batches.into_values() {
                    let size = slots.len().div_ceil(free).clamp(1, DECK_POINTS);
                    for chunk in slots.chunks(size) {
                        let folder = self.runs.join(groups[index].job()).join(format!("round-{number}")).join(format!("deck-{deck_number}"));
                        deck_number += 1;
                        let first = &round.requests[chunk[0]];
                        let job = DeckJob {
                            template: first.template.clone(),
                            setup: first.setup.clone(),
                            points: chunk.iter().map(|slot| round.requests[*slot].point.clone()).collect(),
                            folder: folder.clone(),
                        };
                        for (position, slot) in chunk.iter().enumerate() {
                            round.folders[*slot] = Some((folder.clone(), position));
                        }
                        let simulator = self.simulator.clone();
                        let sender = sender.clone();
                        let slots = chunk.to_vec();
                        in_flight += 1;
                        round.open += 1;
                        self.stats.decks += 1;
                        self.stats.transients += slots.len();
                        pool.spawn(move || {
                            let result = simulator.run(&job);
                            let _ = sender.send(Message::Done { group: index, round: number, slots, folder, result });
                        });
                    }
                }
                let complete = round.open == 0;
                rounds[index] = Some(round);
                if complete {
                    self.close(groups, &mut rounds, index, &mut idle)?;
                }
            }

            if in_flight == 0 {
                if finished.iter().all(|done| *done) {
                    return Ok(());
                }
                bail!("no deck is running, yet some groups have not finished");
            }

            // COLLECT
            let Message::Done { group, round: number, slots, folder, result } = receiver.recv()?;
            in_flight -= 1;
            let Settled { outcomes, reruns } = result.with_context(|| format!("group {}, round {number}, deck {}", groups[group].name(), folder.display()))?;
            self.stats.transients += reruns;
            self.stats.decks += reruns;
            let round = rounds[group].as_mut().context("a deck came back for a group with no open round")?;
            if outcomes.len() != slots.len() {
                bail!("{}: {} points sent, {} results read", folder.display(), slots.len(), outcomes.len());
            }
            progress.deck(group, slots.len());
            for (slot, outcome) in slots.into_iter().zip(outcomes) {
                round.outcomes[slot] = Some(outcome);
            }
            round.open -= 1;
            if round.open == 0 {
                self.close(groups, &mut rounds, group, &mut idle)?;
            }
        }
    }

    /// Check every result of a finished round, cache it and hand it to its group.
    fn close(&self, groups: &mut [&mut dyn Group], rounds: &mut [Option<Round>], index: usize, idle: &mut Vec<usize>) -> Result<()> {
        let round = rounds[index].take().context("no round to close")?;
        let mut outcomes = Vec::with_capacity(round.requests.len());
        for (slot, (request, outcome)) in round.requests.iter().zip(round.outcomes).enumerate() {
            let outcome = outcome.context("a point has no outcome")?;
            let missing: Vec<&String> = request
                .template
                .results()
                .iter()
                .filter(|name| !outcome.contains_key(&name.to_lowercase()) && !request.optional.iter().any(|o| o.eq_ignore_ascii_case(name)))
                .collect();
            if !missing.is_empty() {
                let place = match &round.folders[slot] {
                    Some((folder, position)) => format!("point {position} of {}", folder.join("deck.sp").display()),
                    None => "a cached point".to_string(),
                };
                bail!(
                    "group {}, round {}: {place} ({}) gave no {}; see its ngspice.log",
                    groups[index].name(),
                    round.number,
                    request.point.key(),
                    missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
                );
            }
            if let (Some(cache), Some(_)) = (&self.cache, &round.folders[slot]) {
                cache.put(&round.keys[slot], &outcome)?;
            }
            outcomes.push(outcome);
        }
        groups[index].accept(outcomes).with_context(|| format!("group {}, round {}", groups[index].name(), round.number))?;
        idle.push(index);
        Ok(())
    }
}

#[cfg(test)]
pub mod fake {
    use super::*;

    type Formula = Box<dyn Fn(&str, &Point) -> Option<f64> + Send + Sync>;
    type Stops = Box<dyn Fn(&Point) -> bool + Send + Sync>;

    /// A closed-form simulator: each result is a function of the point's parameters.
    pub struct Fake {
        pub formula: Formula,
        /// points whose transient stops with a time step too small
        pub stops: Stops,
        /// points of every deck run, reruns included
        pub decks: Mutex<Vec<usize>>,
    }

    impl Fake {
        pub fn new(formula: impl Fn(&str, &Point) -> Option<f64> + Send + Sync + 'static) -> Fake {
            Fake { formula: Box::new(formula), stops: Box::new(|_| false), decks: Mutex::new(Vec::new()) }
        }

        pub fn stopping(self, stops: impl Fn(&Point) -> bool + Send + Sync + 'static) -> Fake {
            Fake { stops: Box::new(stops), ..self }
        }
    }

    impl Simulator for Fake {
        fn run(&self, deck: &DeckJob) -> Result<Settled> {
            settle(deck, |job| {
                self.decks.lock().unwrap().push(job.points.len());
                Ok(job
                    .points
                    .iter()
                    .map(|point| {
                        if (self.stops)(point) {
                            return Reading::Aborted;
                        }
                        Reading::Done(job.template.results().iter().filter_map(|name| (self.formula)(name, point).map(|value| (name.to_lowercase(), value))).collect())
                    })
                    .collect())
            })
        }
    }
}

#[cfg(test)]
mod tests {
    use super::fake::Fake;
    use super::*;

    const BENCH: &str = "bench\n{{params}}\n.control\n* POINT\ntran 1p 1n\nmeas tran y find v(a) at=1n\n* END POINT\n.endc\n.end\n";

    /// Bisects for the x where y = x * x crosses 2, one point a round.
    struct Root {
        low: f64,
        high: f64,
        rounds: usize,
        template: Arc<Template>,
        setup: Arc<Setup>,
    }

    impl Group for Root {
        fn name(&self) -> String {
            "root".into()
        }
        fn job(&self) -> String {
            "root".into()
        }
        fn propose(&mut self) -> Result<Vec<Request>> {
            if self.high - self.low < 1e-6 || self.rounds >= 60 {
                return Ok(vec![]);
            }
            let middle = 0.5 * (self.low + self.high);
            Ok(vec![Request { template: self.template.clone(), setup: self.setup.clone(), point: Point::new(&[("x", middle)]), optional: vec![] }])
        }
        fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
            self.rounds += 1;
            let middle = 0.5 * (self.low + self.high);
            if outcomes[0]["y"] > 2.0 { self.high = middle } else { self.low = middle }
            Ok(())
        }
    }

    /// Proposes a fixed number of points once.
    struct Many {
        count: usize,
        done: bool,
        template: Arc<Template>,
        setup: Arc<Setup>,
        seen: Vec<f64>,
    }

    impl Group for Many {
        fn name(&self) -> String {
            "many".into()
        }
        fn job(&self) -> String {
            "many".into()
        }
        fn propose(&mut self) -> Result<Vec<Request>> {
            if self.done {
                return Ok(vec![]);
            }
            Ok((0..self.count)
                .map(|k| Request { template: self.template.clone(), setup: self.setup.clone(), point: Point::new(&[("x", k as f64), ("tstep", 1e-11)]), optional: vec![] })
                .collect())
        }
        fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
            self.done = true;
            self.seen = outcomes.iter().map(|outcome| outcome["y"]).collect();
            Ok(())
        }
    }

    fn parts() -> (Arc<Template>, Arc<Setup>) {
        (Arc::new(Template::parse("bench", BENCH).unwrap()), Arc::new(Setup { values: BTreeMap::new(), inputs: vec![] }))
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("imsettle-engine-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn the_key_follows_the_contents_of_an_included_file_and_not_its_path() {
        let folder = scratch("key");
        let (first, second, other) = (folder.join("kit/a/models.spice"), folder.join("moved/models.spice"), folder.join("kit/b/models.spice"));
        for (path, text) in [(&first, "* models one\n"), (&second, "* models one\n"), (&other, "* models two\n")] {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
        }
        let cache = Cache::new(folder.join("cache"));
        let (template, _) = parts();
        let request = |path: &PathBuf| Request {
            template: template.clone(),
            setup: Arc::new(Setup { values: [("models".to_string(), format!(".include \"{}\"", path.display()))].into(), inputs: vec![path.clone()] }),
            point: Point::new(&[("x", 1.0)]),
            optional: vec![],
        };
        let key = cache.key(&request(&first)).unwrap();
        assert_eq!(cache.key(&request(&second)).unwrap(), key);
        assert_ne!(Cache::new(folder.join("cache")).key(&request(&other)).unwrap(), key);
        std::fs::remove_file(&second).unwrap();
        assert!(Cache::new(folder.join("cache")).key(&request(&second)).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_single_bench_asks_once_and_takes_exactly_one_outcome() {
        let (template, setup) = parts();
        let point = Point::new(&[("x", 1.0)]);
        assert_eq!(Request::single(false, &template, &setup, &point).len(), 1);
        assert!(Request::single(true, &template, &setup, &point).is_empty());
        let outcome: Outcome = [("y".to_string(), 2.0)].into();
        assert_eq!(only(std::slice::from_ref(&outcome)).unwrap()["y"], 2.0);
        assert!(only(&[]).is_err());
        assert!(only(&[outcome.clone(), outcome]).is_err());
    }

    #[test]
    fn a_cached_outcome_reads_back_to_the_same_doubles() {
        let cache = Cache::new(scratch("roundtrip"));
        // doubles whose shortest form needs 17 digits, and neighbours one ulp apart
        let values = [0.1 + 0.2, 2.8478260869565216e-10, f64::from_bits(2.8478260869565216e-10f64.to_bits() + 1), 6.904106214977519e-11, -1.7976931348623157e308, 5e-324];
        let outcome: Outcome = values.iter().enumerate().map(|(index, value)| (format!("v{index}"), *value)).collect();
        cache.put("abcdef", &outcome).unwrap();
        let back = cache.get("abcdef").unwrap();
        for (name, value) in &outcome {
            assert_eq!(back[name].to_bits(), value.to_bits(), "{name}");
        }
        std::fs::remove_dir_all(&cache.folder).unwrap();
    }

    #[test]
    fn groups_advance_and_keep_point_order() {
        let (template, setup) = parts();
        let mut root = Root { low: 0.0, high: 2.0, rounds: 0, template: template.clone(), setup: setup.clone() };
        let mut many = Many { count: 90, done: false, template, setup, seen: vec![] };
        let mut engine = Engine::new(Fake::new(|_, point| Some(point.get("x") * point.get("x"))), 2, scratch("order"), None);
        engine.run(&mut [&mut root, &mut many]).unwrap();
        assert!((root.low - 2f64.sqrt()).abs() < 1e-5);
        assert_eq!(many.seen, (0..90).map(|k| (k * k) as f64).collect::<Vec<_>>());
        assert!(engine.stats.transients >= 90 + 20);
        let decks = engine.simulator.decks.lock().unwrap().clone();
        assert!(decks.iter().all(|points| *points <= DECK_POINTS));
    }

    #[test]
    fn packs_by_free_workers() {
        let (template, setup) = parts();
        let mut many = Many { count: 10, done: false, template, setup, seen: vec![] };
        let mut engine = Engine::new(Fake::new(|_, point| Some(point.get("x"))), 4, scratch("pack"), None);
        engine.run(&mut [&mut many]).unwrap();
        let mut decks = engine.simulator.decks.lock().unwrap().clone();
        decks.sort();
        assert_eq!(decks, vec![1, 3, 3, 3]);
    }

    #[test]
    fn two_groups_of_one_run_folder_are_refused() {
        let (template, setup) = parts();
        let mut first = Many { count: 3, done: false, template: template.clone(), setup: setup.clone(), seen: vec![] };
        let mut second = Many { count: 3, done: false, template, setup, seen: vec![] };
        let mut engine = Engine::new(Fake::new(|_, point| Some(point.get("x"))), 2, scratch("shared"), None);
        let error = engine.run(&mut [&mut first, &mut second]).unwrap_err().to_string();
        assert!(error.contains("groups many and many share the run folder many"), "{error}");
        assert_eq!(engine.stats.transients, 0);
    }

    #[test]
    fn a_missing_result_names_the_point() {
        let (template, setup) = parts();
        let mut many = Many { count: 3, done: false, template, setup, seen: vec![] };
        let mut engine = Engine::new(Fake::new(|_, point| (point.get("x") != 1.0).then_some(1.0)), 1, scratch("missing"), None);
        let error = format!("{:#}", engine.run(&mut [&mut many]).unwrap_err());
        assert!(error.contains("x=1e0") && error.contains("gave no y"), "{error}");
    }

    #[test]
    fn cached_points_are_not_simulated_twice() {
        let folder = scratch("cache");
        let (template, setup) = parts();
        for expected in [3, 0] {
            let mut many = Many { count: 3, done: false, template: template.clone(), setup: setup.clone(), seen: vec![] };
            let mut engine = Engine::new(Fake::new(|_, point| Some(point.get("x") + 0.5)), 2, folder.join("runs"), Some(Cache::new(folder.join("cache"))));
            engine.run(&mut [&mut many]).unwrap();
            assert_eq!(many.seen, vec![0.5, 1.5, 2.5]);
            assert_eq!(engine.stats.transients, expected);
        }
    }

    #[test]
    fn a_simulated_round_prints_one_line_and_a_round_from_the_cache_none() {
        let folder = scratch("lines");
        let (template, setup) = parts();
        for (simulated, closing) in [(true, "  many: 3 points, 3 simulated, 1 rounds"), (false, "  many: 3 points, 0 simulated, 1 rounds")] {
            let mut many = Many { count: 3, done: false, template: template.clone(), setup: setup.clone(), seen: vec![] };
            let mut engine = Engine::new(Fake::new(|_, point| Some(point.get("x"))), 2, folder.join("runs"), Some(Cache::new(folder.join("cache"))));
            let lines = Arc::new(Mutex::new(Vec::new()));
            engine.progress = Mode::Lines;
            engine.lines = Output::Buffer(lines.clone());
            engine.run(&mut [&mut many]).unwrap();
            let lines = lines.lock().unwrap().clone();
            let rounds: Vec<&String> = lines.iter().filter(|line| line.contains(": round ")).collect();
            if simulated {
                assert_eq!(rounds.len(), 1, "{lines:?}");
                let seconds = rounds[0].strip_prefix("  many: round 1, 0 of 3 points, ").and_then(|rest| rest.strip_suffix(" s")).unwrap_or_else(|| panic!("{lines:?}"));
                assert!(seconds.parse::<u64>().is_ok(), "{lines:?}");
            } else {
                assert!(rounds.is_empty(), "{lines:?}");
            }
            assert_eq!(lines.last().map(|line| line.as_str()), Some(closing), "{lines:?}");
            assert_eq!(lines.len(), rounds.len() + 1, "{lines:?}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_rerun_after_a_time_step_too_small_counts_as_a_transient() {
        let folder = scratch("rerun");
        let (template, setup) = parts();
        for (transients, cached) in [(4, 0), (0, 3)] {
            let mut many = Many { count: 3, done: false, template: template.clone(), setup: setup.clone(), seen: vec![] };
            let fake = Fake::new(|_, point| Some(point.get("x"))).stopping(|point| point.get("x") == 1.0 && point.get("tstep") == 1e-11);
            let mut engine = Engine::new(fake, 1, folder.join("runs"), Some(Cache::new(folder.join("cache"))));
            engine.run(&mut [&mut many]).unwrap();
            assert_eq!(many.seen, [0.0, 1.0, 2.0]);
            assert_eq!((engine.stats.transients, engine.stats.cached), (transients, cached));
        }

        // two stops in one deck, each run again in a deck of its own
        let mut many = Many { count: 3, done: false, template, setup, seen: vec![] };
        let fake = Fake::new(|_, point| Some(point.get("x"))).stopping(|point| point.get("x") != 1.0 && point.get("tstep") == 1e-11);
        let mut engine = Engine::new(fake, 1, folder.join("two"), None);
        engine.run(&mut [&mut many]).unwrap();
        assert_eq!(many.seen, [0.0, 1.0, 2.0]);
        assert_eq!((engine.stats.transients, engine.stats.decks), (5, 3));
        assert_eq!(*engine.simulator.decks.lock().unwrap(), [3, 1, 1]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_second_stop_of_a_rerun_fails_the_engine_run() {
        let (template, setup) = parts();
        let mut many = Many { count: 3, done: false, template, setup, seen: vec![] };
        let fake = Fake::new(|_, point| Some(point.get("x"))).stopping(|point| point.get("x") == 1.0);
        let folder = scratch("stops");
        let mut engine = Engine::new(fake, 1, folder.clone(), None);
        let error = format!("{:#}", engine.run(&mut [&mut many]).unwrap_err());
        assert!(error.contains("point 1 (tstep=1e-11 x=1e0)") && error.contains("and again with a tenth of its tstep") && error.contains("round-1/deck-0/rerun-1/deck.sp"), "{error}");
        assert!(many.seen.is_empty());
        assert_eq!(*engine.simulator.decks.lock().unwrap(), [3, 1]);
    }

    // CPU TIME
    const STAT: &str = "4242 (imsettle) S 1 4242 4242 0 -1 4194560 2000 0 0 0 150 30 12 8 20 0 9 0 100 0 0 18446744073709551615\n";

    #[test]
    fn reads_the_four_times_of_a_stat_line() {
        assert_eq!(stat_ticks(STAT).unwrap(), 200.0);
        let odd = STAT.replace("(imsettle)", "(a) b (c d) ) e)");
        assert_eq!(stat_ticks(&odd).unwrap(), 200.0);
        assert!(cpu_seconds().unwrap() >= 0.0);
    }

    #[test]
    fn a_garbled_stat_line_fails() {
        assert!(stat_ticks(&STAT.replace("(imsettle) ", "imsettle ")).is_err());
        assert!(stat_ticks(&STAT.replace(" 150 ", " 15x ")).is_err());
        assert!(stat_ticks(&STAT.replace(" 8 20 ", " -8 20 ")).is_err());
        assert!(stat_ticks("4242 (imsettle) S 1 4242 4242 0 -1 4194560 2000 0 0 0 150 30 12\n").is_err());
        assert!(stat_ticks("").is_err());
    }

    // ABORTED TRANSIENTS
    fn point_log(number: usize, aborted: bool, value: f64) -> String {
        let abort = if aborted { "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23: trouble with node \"b\"\ntran simulation(s) aborted\n" } else { "" };
        format!("@point {number}\n{abort}y = {value:e}\n@results {number}\ny = {value:e}\n@end {number}\n")
    }

    fn three_points() -> DeckJob {
        let (template, setup) = parts();
        let points = (0..3).map(|k| Point::new(&[("x", k as f64), ("tstep", 1e-11)])).collect();
        DeckJob { template, setup, points, folder: PathBuf::from("/runs/deck-0") }
    }

    #[test]
    fn an_aborted_point_is_run_again_with_a_tenth_of_its_step() {
        let decks = Mutex::new(Vec::new());
        let settled = settle(&three_points(), |deck| {
            decks.lock().unwrap().push((deck.folder.clone(), deck.points.clone()));
            let log = match deck.points.len() {
                3 => [point_log(0, false, 1.0), point_log(1, true, 99.0), point_log(2, false, 3.0)].concat(),
                _ => point_log(0, false, 2.0),
            };
            read(deck, &log)
        })
        .unwrap();
        let values: Vec<f64> = settled.outcomes.iter().map(|outcome| outcome["y"]).collect();
        assert_eq!(values, [1.0, 2.0, 3.0]);
        assert_eq!(settled.reruns, 1);
        let decks = decks.into_inner().unwrap();
        assert_eq!(decks.len(), 2);
        assert_eq!(decks[1].0, PathBuf::from("/runs/deck-0/rerun-1"));
        assert_eq!(decks[1].1, vec![Point::new(&[("x", 1.0), ("tstep", 1e-12)])]);
    }

    #[test]
    fn a_second_abort_fails_and_names_the_point() {
        let error = settle(&three_points(), |deck| {
            let log = match deck.points.len() {
                3 => [point_log(0, false, 1.0), point_log(1, true, 99.0), point_log(2, false, 3.0)].concat(),
                _ => point_log(0, true, 2.0),
            };
            read(deck, &log)
        })
        .unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("point 1 (tstep=1e-11 x=1e0) of /runs/deck-0/deck.sp") && text.contains("/runs/deck-0/rerun-1/deck.sp"), "{text}");
    }

    #[test]
    fn an_aborted_point_without_a_time_step_fails() {
        let mut deck = three_points();
        deck.points[1].params.remove("tstep");
        let logs = |deck: &DeckJob| read(deck, &if deck.points.len() == 3 { [point_log(0, false, 1.0), point_log(1, true, 99.0), point_log(2, false, 3.0)].concat() } else { point_log(0, false, 2.0) });
        let error = format!("{:#}", settle(&deck, logs).unwrap_err());
        assert!(error.contains("point 1 (x=1e0)") && error.contains("no tstep"), "{error}");
    }

    #[test]
    fn ngspice_reruns_an_aborted_point_and_fails_on_the_second_abort() {
        let template = Arc::new(Template::parse("no_solution", include_str!("../tests/cases/engine/no_solution.sp")).unwrap());
        let setup = Arc::new(Setup { values: BTreeMap::new(), inputs: vec![] });
        let folder = scratch("ngspice");
        let point = |vh: f64| Point::new(&[("vh", vh), ("tstep", 1e-11)]);
        let deck = |points: Vec<Point>, name: &str| DeckJob { template: template.clone(), setup: setup.clone(), points, folder: folder.join(name) };

        let good = Ngspice.run(&deck(vec![point(-0.2), point(-0.3)], "good")).unwrap();
        assert_eq!(good.outcomes.iter().map(|outcome| outcome["y"]).collect::<Vec<_>>(), [1.0, 1.0]);
        assert_eq!(good.reruns, 0);

        let error = format!("{:#}", Ngspice.run(&deck(vec![point(-0.2), point(2.0), point(-0.3)], "aborted")).unwrap_err());
        assert!(error.contains("point 1 (tstep=1e-11 vh=2e0)") && error.contains("aborted/rerun-1/deck.sp"), "{error}");
        let rerun = std::fs::read_to_string(folder.join("aborted/rerun-1/deck.sp")).unwrap();
        assert!(rerun.contains("tran 1e-12 3n"), "{rerun}");
        let error = format!("{:#}", Ngspice.run(&deck(vec![point(-0.2), point(2.0)], "last")).unwrap_err());
        assert!(error.contains("point 1 (tstep=1e-11 vh=2e0)") && error.contains("last/rerun-1/deck.sp"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
