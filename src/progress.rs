use indicatif::{MultiProgress, ProgressBar, ProgressDrawTarget, ProgressState, ProgressStyle};
use std::fmt::Write;
use std::io::IsTerminal;
use std::sync::{Arc, Mutex, MutexGuard};
use std::time::{Duration, Instant};

/// How a run shows the progress of its groups.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    /// one bar a running group, redrawn in place
    Bars,
    /// one plain line a simulated round, for logs and pipes
    Lines,
}

impl Mode {
    pub fn of(terminal: bool) -> Mode {
        if terminal { Mode::Bars } else { Mode::Lines }
    }

    /// Bars when standard output is a terminal, since the bars are drawn there.
    pub fn of_stdout() -> Mode {
        Mode::of(std::io::stdout().is_terminal())
    }
}

/// Where the lines of a run go when no bars are drawn.
#[derive(Clone, Debug, Default)]
pub enum Output {
    #[default]
    Stdout,
    /// kept for a test to read
    Buffer(Arc<Mutex<Vec<String>>>),
}

impl Output {
    fn line(&self, text: &str) {
        match self {
            Output::Stdout => println!("{text}"),
            Output::Buffer(lines) => lines.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).push(text.to_string()),
        }
    }
}

const BAR: &str = "  {prefix} {bar:24} {pos}/{len} points, round {msg}, {seconds}";
const TICK: Duration = Duration::from_secs(1);

/// The line of a round in a log.
pub fn round_line(name: &str, round: usize, done: usize, planned: usize, elapsed: Duration) -> String {
    format!("  {name}: round {round}, {done} of {planned} points, {} s", elapsed.as_secs())
}

fn style() -> ProgressStyle {
    ProgressStyle::with_template(BAR)
        .expect("the bar template parses")
        .with_key("seconds", |state: &ProgressState, out: &mut dyn Write| {
            let _ = write!(out, "{} s", state.elapsed().as_secs());
        })
}

/// The bars being drawn. Every line printed during a run goes through them, so that no line
/// lands inside the bars and is wiped by the next redraw.
static DRAWN: Mutex<Option<MultiProgress>> = Mutex::new(None);

fn drawn() -> MutexGuard<'static, Option<MultiProgress>> {
    DRAWN.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Prints a line above the bars, or plainly when none are drawn.
pub fn say(text: &str) {
    match drawn().as_ref() {
        Some(bars) => {
            let _ = bars.println(text);
        }
        None => println!("{text}"),
    }
}

struct Track {
    name: String,
    done: usize,
    planned: usize,
    bar: Option<ProgressBar>,
}

/// Points done of points proposed so far, for every group of one engine run.
pub struct Progress {
    started: Instant,
    bars: Option<MultiProgress>,
    output: Output,
    tracks: Vec<Track>,
    width: usize,
}

impl Progress {
    pub fn new(mode: Mode, output: Output, started: Instant, names: Vec<String>) -> Progress {
        let bars = (mode == Mode::Bars).then(|| MultiProgress::with_draw_target(ProgressDrawTarget::stdout()));
        if let Some(bars) = &bars {
            *drawn() = Some(bars.clone());
        }
        let width = names.iter().map(|name| name.chars().count()).max().unwrap_or(0);
        let tracks = names.into_iter().map(|name| Track { name, done: 0, planned: 0, bar: None }).collect();
        Progress { started, bars, output, tracks, width }
    }

    /// A round of `points` was proposed, `cached` of them already known.
    pub fn round(&mut self, group: usize, number: usize, points: usize, cached: usize) {
        let elapsed = self.started.elapsed();
        let width = self.width;
        let track = &mut self.tracks[group];
        track.planned += points;
        track.done += cached;
        match &self.bars {
            Some(bars) => {
                let bar = track.bar.get_or_insert_with(|| {
                    let prefix = format!("{:width$}", track.name);
                    let bar = bars.add(ProgressBar::new(0).with_style(style()).with_prefix(prefix).with_elapsed(elapsed));
                    bar.enable_steady_tick(TICK);
                    bar
                });
                bar.set_length(track.planned as u64);
                bar.set_position(track.done as u64);
                bar.set_message(number.to_string());
            }
            // rounds taken whole from the cache take no time and get no line
            None if cached < points => self.output.line(&round_line(&track.name, number, track.done, track.planned, elapsed)),
            None => {}
        }
    }

    /// A deck of `points` came back.
    pub fn deck(&mut self, group: usize, points: usize) {
        let track = &mut self.tracks[group];
        track.done += points;
        if let Some(bar) = &track.bar {
            bar.set_position(track.done as u64);
        }
    }

    /// The group ended; its bar gives way to its closing line.
    pub fn finish(&mut self, group: usize, line: &str) {
        if let Some(bar) = self.tracks[group].bar.take() {
            bar.finish_and_clear();
            if let Some(bars) = &self.bars {
                bars.remove(&bar);
            }
        }
        match &self.bars {
            Some(_) => say(line),
            None => self.output.line(line),
        }
    }
}

impl Drop for Progress {
    fn drop(&mut self) {
        for track in &mut self.tracks {
            if let Some(bar) = track.bar.take() {
                bar.finish_and_clear();
            }
        }
        if self.bars.is_some() {
            *drawn() = None;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_round_line_gives_points_done_of_planned_and_whole_seconds() {
        let line = round_line("dfxtp_2 constraints", 12, 340, 410, Duration::from_millis(95_900));
        assert_eq!(line, "  dfxtp_2 constraints: round 12, 340 of 410 points, 95 s");
        assert_eq!(round_line("fo4", 1, 0, 7, Duration::ZERO), "  fo4: round 1, 0 of 7 points, 0 s");

        // seconds are cut, not rounded, and counts have no separators
        assert_eq!(round_line("fo4", 2, 7, 7, Duration::from_millis(999)), "  fo4: round 2, 7 of 7 points, 0 s");
        assert_eq!(round_line("fo4", 2, 7, 7, Duration::from_millis(1000)), "  fo4: round 2, 7 of 7 points, 1 s");
        assert_eq!(round_line("dlxtp_1 width", 105, 13674, 20000, Duration::from_secs(3725)), "  dlxtp_1 width: round 105, 13674 of 20000 points, 3725 s");
    }

    #[test]
    fn bars_only_on_a_terminal() {
        assert_eq!(Mode::of(true), Mode::Bars);
        assert_eq!(Mode::of(false), Mode::Lines);
    }

    #[test]
    fn the_bar_template_parses() {
        assert!(ProgressStyle::with_template(BAR).is_ok());
    }

    #[test]
    fn lines_count_cached_points_as_done() {
        let mut progress = Progress::new(Mode::Lines, Output::default(), Instant::now(), vec!["root".into(), "many".into()]);
        progress.round(1, 1, 10, 4);
        progress.deck(1, 3);
        progress.round(1, 2, 5, 0);
        assert_eq!((progress.tracks[1].done, progress.tracks[1].planned), (7, 15));
        assert_eq!((progress.tracks[0].done, progress.tracks[0].planned), (0, 0));
        assert!(progress.tracks.iter().all(|track| track.bar.is_none()));
    }

    #[test]
    fn a_round_with_one_point_to_simulate_gets_a_line_and_one_all_cached_none() {
        let lines = Arc::new(Mutex::new(Vec::new()));
        let mut progress = Progress::new(Mode::Lines, Output::Buffer(lines.clone()), Instant::now(), vec!["many".into()]);
        progress.round(0, 1, 5, 4);
        progress.deck(0, 1);
        progress.round(0, 2, 5, 5);
        progress.finish(0, "  many: 10 points, 1 simulated, 2 rounds");
        let lines = lines.lock().unwrap().clone();
        assert_eq!(lines.len(), 2, "{lines:?}");
        let seconds = lines[0].strip_prefix("  many: round 1, 4 of 5 points, ").and_then(|rest| rest.strip_suffix(" s")).unwrap_or_else(|| panic!("{lines:?}"));
        assert!(seconds.parse::<u64>().is_ok(), "{lines:?}");
        assert_eq!(lines[1], "  many: 10 points, 1 simulated, 2 rounds");
    }
}
