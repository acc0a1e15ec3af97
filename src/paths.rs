use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::check::{Quantity, Row, relative_row};
use crate::libraries::CornerLibraries;

pub const SCRIPT: &str = "tcl/paths.tcl";
pub const DESIGN: &str = "tcl/paths.v";

/// Agreement asked of OpenSTA's data arrival with ngspice of the same path, relative to ngspice.
pub const PATH_PCT: f64 = 10.0;

/// Rounding of a time that OpenSTA prints in ns with six decimals.
const PRINTED_NS: f64 = 1e-6;

/// A pin whose data arrival is compared, the endpoint of the path it is read on, and the register
/// output that the path must start at.
#[derive(Debug, Clone, Copy)]
pub struct Place {
    pub pin: &'static str,
    pub endpoint: &'static str,
    pub launch: &'static str,
    pub register: &'static str,
}

pub const PLACES: [Place; 4] = [
    Place { pin: "U2/D", endpoint: "U2/D", launch: "U1/Q", register: "U1" },
    Place { pin: "L1/Q", endpoint: "U3/D", launch: "U2/Q", register: "U2" },
    Place { pin: "U3/D", endpoint: "U3/D", launch: "U2/Q", register: "U2" },
    Place { pin: "S1/D", endpoint: "S1/D", launch: "R1/Q", register: "R1" },
];

const CLOCK_PINS: [&str; 5] = ["U1/CLK", "U2/CLK", "U3/CLK", "R1/CLK", "S1/CLK"];

/// The libraries that OpenSTA reads: all of the corner, once every cell of the design is found
/// among them.
pub fn libraries(corner: &CornerLibraries) -> Result<Vec<PathBuf>> {
    for cell in crate::measure::timed_path::CELLS {
        corner.of(cell.name, &format!("{DESIGN} (the timed paths)"))?;
    }
    Ok(corner.paths())
}

/// Data arrival at a pin after the launching clock edge, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Arrival {
    pub pin: String,
    pub rising: bool,
    pub seconds: f64,
}

/// One path that OpenSTA printed: its endpoint, its edge there, and every pin with its arrival.
struct Printed {
    endpoint: String,
    rising: bool,
    points: Vec<(String, f64)>,
}

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// Runs tcl/paths.tcl in OpenSTA on the libraries and returns the arrival at every place, both
/// edges. The driver script and what OpenSTA printed are kept in `folder`, so the run can be
/// repeated with `sta -no_init -no_splash -exit FOLDER/timed_paths.tcl`.
pub fn run(root: &Path, libraries: &[PathBuf], clock_slew: f64, clock_period: f64, folder: &Path) -> Result<Vec<Arrival>> {
    if libraries.is_empty() {
        bail!("{DESIGN}: no Liberty file to time the paths with");
    }
    let script = root.join(SCRIPT);
    let design = root.join(DESIGN);
    for file in [&script, &design].into_iter().chain(libraries) {
        if !file.is_file() {
            bail!("{}: no such file for the timed paths", file.display());
        }
    }

    // DRIVER
    let quoted = |path: &Path| -> Result<String> {
        let text = path.display().to_string();
        if text.contains(['{', '}', '\\']) {
            bail!("{text}: a path given to OpenSTA must not hold braces or backslashes");
        }
        Ok(format!("{{{text}}}"))
    };
    let mut driver = String::from("set libraries [list");
    for library in libraries {
        write!(driver, " {}", quoted(library)?)?;
    }
    writeln!(driver, "]")?;
    writeln!(driver, "set design {}", quoted(&design)?)?;
    writeln!(driver, "set clock_slew {}", crate::kit::shift(clock_slew, 9))?;
    writeln!(driver, "set clock_period {}", crate::kit::shift(clock_period, 9))?;
    writeln!(driver, "source {}", quoted(&script)?)?;
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make the folder of the timed paths", folder.display()))?;
    let driver_path = folder.join("timed_paths.tcl");
    std::fs::write(&driver_path, driver)?;

    // OPENSTA
    let output = crate::interrupt::output(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&driver_path).stdin(Stdio::null()))
        .context("cannot run sta (OpenSTA); it must be on PATH")?;
    let stdout = String::from_utf8(output.stdout).context("OpenSTA printed text that is not UTF-8")?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join("timed_paths.log");
    std::fs::write(&log, format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        let status = output.status.code().map_or("a signal".to_string(), |code| format!("status {code}"));
        // OpenSTA sends what the script puts on stderr to stdout with its own messages.
        let warnings = stdout.lines().filter(|line| line.starts_with("Warning") || line.starts_with("Error") || line.starts_with("paths.tcl:"));
        let said = warnings.chain(stderr.trim().lines().last()).collect::<Vec<_>>().join("; ");
        bail!("OpenSTA stopped with {status} on {}: {said}", driver_path.display());
    }
    if !stderr.trim().is_empty() {
        bail!("OpenSTA wrote to stderr on {}: {}", driver_path.display(), stderr.trim());
    }
    parse(&stdout, clock_slew).with_context(|| format!("{}: what OpenSTA printed, kept in {}", driver_path.display(), log.display()))
}

/// A time printed by OpenSTA, in seconds.
fn seconds(word: &str, line: usize) -> Result<f64> {
    let value: f64 = word.parse().with_context(|| format!("line {line}: '{word}' is not a number"))?;
    if !value.is_finite() {
        bail!("line {line}: '{word}' is not a finite time");
    }
    Ok(crate::kit::shift(value, -9))
}

/// Reads what tcl/paths.tcl printed: a `path` line for each endpoint and edge with every pin of
/// the path and its arrival in ns, a `clock` line for each register with the arrival and slew of
/// its clock, and the count of both on the closing `done` line. Every clock pin must see the clock
/// at zero and at `clock_slew` (seconds).
pub fn parse(text: &str, clock_slew: f64) -> Result<Vec<Arrival>> {
    let mut paths: Vec<Printed> = Vec::new();
    let mut clocks: Vec<String> = Vec::new();
    let mut done = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if done.is_some() {
            bail!("line {number} follows the done line: {line}");
        }
        let words: Vec<&str> = line.split(' ').collect();
        match words[..] {
            ["path", endpoint, edge, ref points @ ..] => {
                let rising = match edge {
                    "rise" => true,
                    "fall" => false,
                    _ => bail!("line {number}: the edge '{edge}' is neither rise nor fall"),
                };
                if points.is_empty() || points.len() % 2 != 0 {
                    bail!("line {number} is not pairs of a pin and its arrival: {line}");
                }
                let points = points.chunks(2).map(|pair| Ok((pair[0].to_string(), seconds(pair[1], number)?))).collect::<Result<Vec<_>>>()?;
                if points.iter().any(|(pin, _)| pin.is_empty()) {
                    bail!("line {number} has an empty pin: {line}");
                }
                if paths.iter().any(|path| path.endpoint == endpoint && path.rising == rising) {
                    bail!("line {number} gives the path to {endpoint} {} a second time", self::edge(rising));
                }
                paths.push(Printed { endpoint: endpoint.to_string(), rising, points });
            }
            ["clock", pin, arrival, slew] => {
                let (arrival, slew) = (seconds(arrival, number)?, seconds(slew, number)?);
                if arrival.abs() > PRINTED_NS * 1e-9 {
                    bail!("line {number}: the clock reaches {pin} at {arrival:e} s, not at zero");
                }
                if (slew - clock_slew).abs() > PRINTED_NS * 1e-9 {
                    bail!("line {number}: the clock slew at {pin} is {slew:e} s, not {clock_slew:e} s");
                }
                if clocks.iter().any(|known| known == pin) {
                    bail!("line {number} gives the clock of {pin} a second time");
                }
                clocks.push(pin.to_string());
            }
            ["done", count] => done = Some(count.parse::<usize>().with_context(|| format!("line {number} holds no count: {line}"))?),
            _ => bail!("line {number} is not a path, clock or done line: {line}"),
        }
    }

    // COUNTS AND CLOCKS
    let Some(count) = done else { bail!("the output ends before its done line, after {} lines", text.lines().count()) };
    if count != paths.len() + clocks.len() {
        bail!("OpenSTA counted {count} lines and printed {}", paths.len() + clocks.len());
    }
    for pin in CLOCK_PINS {
        if !clocks.iter().any(|known| known == pin) {
            bail!("no clock line of {pin}");
        }
    }

    // ARRIVAL AT EACH PLACE
    let mut arrivals = Vec::new();
    for place in PLACES {
        for rising in [true, false] {
            let points = &paths.iter().find(|path| path.endpoint == place.endpoint && path.rising == rising).with_context(|| format!("no path to {} {}", place.endpoint, edge(rising)))?.points;
            let (first, _) = &points[0];
            let (last, _) = &points[points.len() - 1];
            if first != place.launch || last != place.endpoint {
                bail!("the path to {} {} runs from {first} to {last}, not from {} to {}", place.endpoint, edge(rising), place.launch, place.endpoint);
            }
            let (_, seconds) = points.iter().find(|(pin, _)| pin == place.pin).with_context(|| format!("the path to {} {} does not pass {}", place.endpoint, edge(rising), place.pin))?;
            arrivals.push(Arrival { pin: place.pin.to_string(), rising, seconds: *seconds });
        }
    }
    Ok(arrivals)
}

/// OpenSTA's arrival against ngspice's at every place and edge, within PATH_PCT of ngspice. A
/// figure missing on either side, given twice or not positive is an error.
pub fn compare(sta: &[Arrival], spice: &[Arrival]) -> Result<Vec<Row>> {
    let one = |arrivals: &[Arrival], pin: &str, rising: bool, side: &str| -> Result<f64> {
        let found: Vec<f64> = arrivals.iter().filter(|arrival| arrival.pin == pin && arrival.rising == rising).map(|arrival| arrival.seconds).collect();
        match found[..] {
            [seconds] if seconds.is_finite() && seconds > 0.0 => Ok(seconds),
            [seconds] => bail!("{side} gives {pin} {} an arrival of {seconds:e} s, which is not positive", edge(rising)),
            [] => bail!("{side} gives no arrival at {pin} {}", edge(rising)),
            _ => bail!("{side} gives {} arrivals at {pin} {}", found.len(), edge(rising)),
        }
    };
    let mut rows = Vec::new();
    for place in PLACES {
        for rising in [true, false] {
            let timed = one(sta, place.pin, rising, "OpenSTA")?;
            let simulated = one(spice, place.pin, rising, "ngspice")?;
            rows.push(relative_row("timed_paths", &format!("{} {} (launched by {})", place.pin, edge(rising), place.register), Quantity::Time, timed, simulated, PATH_PCT));
        }
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEW: f64 = 1.22474e-10;

    /// What tcl/paths.tcl printed on the case libraries of tests/cases/mapping, whose constant
    /// tables give each pin an arrival of its own, at a clock slew of 0.122474 ns.
    fn good() -> &'static str {
        include_str!("../tests/cases/paths/case_libraries.out")
    }

    fn figures(scale: f64) -> Vec<Arrival> {
        let mut all = Vec::new();
        for (pin, rise, fall) in [("U2/D", 3.3e-10, 3.5e-10), ("L1/Q", 6.5e-10, 5.7e-10), ("U3/D", 6.5e-10, 5.7e-10), ("S1/D", 3.9e-10, 4.3e-10)] {
            all.push(Arrival { pin: pin.into(), rising: true, seconds: rise * scale });
            all.push(Arrival { pin: pin.into(), rising: false, seconds: fall * scale });
        }
        all
    }

    #[test]
    fn the_case_run_gives_eight_arrivals_on_their_own_pins_and_edges() {
        let arrivals = parse(good(), SLEW).unwrap();
        let found: Vec<(&str, bool, f64)> = arrivals.iter().map(|arrival| (arrival.pin.as_str(), arrival.rising, arrival.seconds)).collect();
        let expected = [
            ("U2/D", true, 0.3e-9),
            ("U2/D", false, 0.35e-9),
            ("L1/Q", true, 0.55e-9),
            ("L1/Q", false, 0.56e-9),
            ("U3/D", true, 0.55e-9),
            ("U3/D", false, 0.56e-9),
            ("S1/D", true, 0.4e-9),
            ("S1/D", false, 0.45e-9),
        ];
        assert_eq!(found.len(), expected.len());
        for ((pin, rising, seconds), (want_pin, want_rising, want)) in found.iter().zip(expected) {
            assert!(*pin == want_pin && *rising == want_rising && (seconds - want).abs() < 1e-18, "{pin} {rising} {seconds:e}, not {want_pin} {want_rising} {want:e}");
        }
    }

    /// What tcl/paths.tcl printed on the committed libraries of tt_025C_1v80 before the path from
    /// R1 to S1 was added: it names no S1/D and no clock of R1 or S1.
    #[test]
    fn an_output_without_the_reset_and_set_path_fails() {
        let error = parse(include_str!("../tests/cases/paths/sta.out"), SLEW).unwrap_err().to_string();
        assert!(error.contains("R1/CLK"), "{error}");
        let clocks = include_str!("../tests/cases/paths/sta.out").replace("done 7", "clock R1/CLK 0.000000 0.122474\nclock S1/CLK 0.000000 0.122474\ndone 9");
        let error = parse(&clocks, SLEW).unwrap_err().to_string();
        assert!(error.contains("no path to S1/D rise"), "{error}");
    }

    #[test]
    fn just_inside_and_past_ten_percent_both_ways() {
        let spice = figures(1.0);
        for (scale, pass) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
            let rows = compare(&figures(scale), &spice).unwrap();
            assert_eq!(rows.len(), 8);
            assert!(rows.iter().all(|row| row.pass == pass), "{scale}: {rows:?}");
        }
        let mut one_off = figures(1.0);
        one_off[3].seconds *= 1.1001;
        let rows = compare(&one_off, &spice).unwrap();
        assert_eq!(rows.iter().filter(|row| !row.pass).map(|row| row.item.as_str()).collect::<Vec<_>>(), ["L1/Q fall (launched by U2)"]);
        for (index, item) in [(6, "S1/D rise (launched by R1)"), (7, "S1/D fall (launched by R1)")] {
            for scale in [1.1001, 0.8999] {
                let mut one_off = figures(1.0);
                one_off[index].seconds *= scale;
                let rows = compare(&one_off, &spice).unwrap();
                assert_eq!(rows.iter().filter(|row| !row.pass).map(|row| row.item.as_str()).collect::<Vec<_>>(), [item]);
            }
        }
    }

    #[test]
    fn a_missing_doubled_or_non_positive_figure_fails() {
        let spice = figures(1.0);
        let mut missing = figures(1.0);
        missing.remove(7);
        assert!(compare(&missing, &spice).unwrap_err().to_string().contains("OpenSTA gives no arrival at S1/D fall"));
        assert!(compare(&spice, &missing).unwrap_err().to_string().contains("ngspice gives no arrival at S1/D fall"));
        let mut doubled = figures(1.0);
        doubled.push(doubled[0].clone());
        assert!(compare(&doubled, &spice).is_err());
        for bad in [0.0, -3.3e-10, f64::NAN, f64::INFINITY] {
            for index in [0, 6] {
                let mut broken = figures(1.0);
                broken[index].seconds = bad;
                assert!(compare(&broken, &spice).is_err(), "{bad}");
                assert!(compare(&spice, &broken).is_err(), "{bad}");
            }
        }
    }

    #[test]
    fn a_garbled_or_cut_sta_output_fails() {
        let good = good();
        let cases = [
            good.replace("U2/D 0.300000", "U2/D 0.30x000"),
            good.replace("U2/D 0.300000", "U2/D"),
            good.replace("L1/Q 0.550000", "L1/Q -INF"),
            good.replace("L1/Q 0.560000", "L1/Q INF"),
            good.replace("path U2/D rise", "path U2/D up"),
            good.replace("path U2/D fall", "path U2/D rise"),
            good.replace("path S1/D fall", "path S1/D rise"),
            good.replace("path S1/D rise R1/Q 0.400000 S1/D 0.400000\n", ""),
            good.replace("L1/Q 0.550000 ", ""),
            good.replace("S1/D 0.450000", "S1/Q 0.450000"),
            good.replace("U2/Q 0.300000", "U1/Q 0.300000"),
            good.replace("R1/Q 0.400000", "U1/Q 0.400000"),
            good.replace("clock U2/CLK 0.000000", "clock U2/CLK 0.010000"),
            good.replace("clock S1/CLK 0.000000", "clock S1/CLK 0.010000"),
            good.replace("clock U3/CLK 0.000000 0.122474", "clock U3/CLK 0.000000 0.122480"),
            good.replace("clock R1/CLK 0.000000 0.122474", "clock R1/CLK 0.000000 0.122480"),
            good.replace("clock U1/CLK", "clock U2/CLK"),
            good.replace("clock S1/CLK", "clock R1/CLK"),
            good.replace("done 11", "done 10"),
            good.replace("done 11", "done eleven"),
            good.replace("done 11\n", ""),
            good.replace("path U2/D", "Warning: path U2/D"),
            format!("Warning: something\n{good}"),
            format!("{good}\n"),
            format!("{good}done 11\n"),
            good.replace(' ', "  "),
            String::new(),
        ];
        for text in cases {
            assert!(parse(&text, SLEW).is_err(), "{text}");
        }
        assert!(parse(good, 1e-10).is_err());
    }
}
