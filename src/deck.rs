use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// A bench template. Engine placeholders are `{{name}}`; single braces stay ngspice expressions.
/// The lines between `* POINT` and `* END POINT` inside `.control` are repeated once a point.
#[derive(Clone, Debug)]
pub struct Template {
    pub name: String,
    pub text: String,
    head: String,
    block: String,
    tail: String,
    results: Vec<String>,
    refused: Vec<String>,
}

const BEGIN: &str = "* POINT";
const END: &str = "* END POINT";

impl Template {
    pub fn load(root: &Path, name: &str) -> Result<Template> {
        let path = root.join("templates").join(format!("{name}.sp"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read the template", path.display()))?;
        Template::parse(name, &text).with_context(|| format!("{}: not a usable template", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<Template> {
        let first = text.lines().next().unwrap_or("");
        if first.trim().is_empty() || first.starts_with('.') {
            bail!("the first line must be a title line");
        }
        let begin = text.find(BEGIN).context("no '* POINT' line")?;
        let end = text.find(END).context("no '* END POINT' line")?;
        if end < begin {
            bail!("'* END POINT' comes before '* POINT'");
        }
        let control = text.find(".control").context("no .control section")?;
        if control > begin {
            bail!("the point block must lie inside .control");
        }
        let block_start = begin + text[begin..].find('\n').map_or(BEGIN.len(), |n| n + 1);
        let block = text[block_start..end].to_string();
        let tail_start = end + text[end..].find('\n').map_or(END.len(), |n| n + 1);
        let results = block
            .lines()
            .filter_map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                match words.as_slice() {
                    [command, _, name, ..] if command.eq_ignore_ascii_case("meas") || command.eq_ignore_ascii_case("measure") => Some(name.to_string()),
                    ["let", name, "=", ..] => Some(name.to_string()),
                    _ => None,
                }
            })
            .collect::<Vec<_>>();
        // A block may get its measures later from a deck-wide placeholder (see specialise).
        let open = block.lines().any(|line| line.trim().starts_with("{{"));
        if results.is_empty() && !open {
            bail!("the point block measures nothing");
        }
        let refused = text
            .lines()
            .filter_map(|line| match line.split_whitespace().collect::<Vec<_>>().as_slice() {
                ["*", "REFUSE", words @ ..] => Some(words.join(" ").to_lowercase()),
                _ => None,
            })
            .collect::<Vec<_>>();
        if refused.iter().any(String::is_empty) {
            bail!("a '* REFUSE' line names no text");
        }
        Ok(Template { name: name.to_string(), text: text.to_string(), head: text[..begin].to_string(), block, tail: text[tail_start..].to_string(), results, refused })
    }

    pub fn results(&self) -> &[String] {
        &self.results
    }

    /// Texts that void a deck wherever its log prints them, from the template's `* REFUSE` lines.
    pub fn refused(&self) -> &[String] {
        &self.refused
    }

    /// A template with some deck-wide placeholders filled before the point block is read, for
    /// benches whose measures depend on the cell (one per inner net, say).
    pub fn specialise(&self, values: &[(&str, String)]) -> Result<Template> {
        let lookup = |name: &str| values.iter().find(|(key, _)| *key == name).map(|(_, value)| value.clone()).or_else(|| Some(format!("{{{{{name}}}}}")));
        let text = fill(&self.text, &lookup, &self.name)?;
        Template::parse(&self.name, &text)
    }
}

/// Values fixed for a whole deck: models, netlist, corner and options.
#[derive(Clone, Debug)]
pub struct Setup {
    pub values: BTreeMap<String, String>,
    /// files whose contents the results depend on, hashed into the cache key
    pub inputs: Vec<PathBuf>,
}

/// One simulation: `.param` values of the bench.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub params: BTreeMap<String, f64>,
}

impl Point {
    pub fn new(pairs: &[(&str, f64)]) -> Point {
        Point { params: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    pub fn get(&self, name: &str) -> f64 {
        self.params[name]
    }

    /// Exact text of the parameters, for cache keys and logs.
    pub fn key(&self) -> String {
        self.params.iter().map(|(name, value)| format!("{name}={value:e}")).collect::<Vec<_>>().join(" ")
    }
}

/// Exact decimal of a number for ngspice; `{:e}` of an f64 is its shortest round-trip form.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

fn fill(text: &str, lookup: &dyn Fn(&str) -> Option<String>, what: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let stop = after.find("}}").with_context(|| format!("{what}: an unclosed '{{{{'"))?;
        let name = after[..stop].trim();
        let value = lookup(name).with_context(|| format!("{what}: no value for {{{{{name}}}}}"))?;
        out.push_str(&value);
        rest = &after[stop + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

/// Text of a deck that runs the points in order, each tagged so its results can be told apart.
pub fn render(template: &Template, setup: &Setup, points: &[Point]) -> Result<String> {
    let first = points.first().context("a deck needs at least one point")?;
    if template.results().is_empty() {
        bail!("{}: the point block measures nothing", template.name);
    }
    let names: Vec<&String> = first.params.keys().collect();
    if points.iter().any(|point| point.params.keys().collect::<Vec<_>>() != names) {
        bail!("points of one deck must set the same parameters");
    }
    let mut params = String::from(".param");
    for (name, value) in &first.params {
        write!(params, " {name}={}", number(*value))?;
    }
    let deck_lookup = |name: &str| if name == "params" { Some(params.clone()) } else { setup.values.get(name).cloned() };
    let mut text = fill(&template.head, &deck_lookup, &template.name)?;
    for (number_in_deck, point) in points.iter().enumerate() {
        writeln!(text, "echo @point {number_in_deck}")?;
        for (name, value) in &point.params {
            writeln!(text, "alterparam {name} = {}", number(*value))?;
        }
        writeln!(text, "reset")?;
        let point_lookup = |name: &str| point.params.get(name).map(|value| number(*value)).or_else(|| setup.values.get(name).cloned());
        text.push_str(&fill(&template.block, &point_lookup, &template.name)?);
        writeln!(text, "echo @results {number_in_deck}")?;
        for result in template.results() {
            writeln!(text, "print {result}")?;
        }
        writeln!(text, "echo @end {number_in_deck}")?;
        writeln!(text, "destroy all")?;
    }
    text.push_str(&fill(&template.tail, &deck_lookup, &template.name)?);
    Ok(text)
}

/// Results of every point of a deck's log, by point number. A result that is absent or not a number
/// is left out here; the caller decides whether that is allowed.
pub fn parse_log(log: &str, points: usize, results: &[String]) -> Vec<BTreeMap<String, f64>> {
    let mut found = vec![BTreeMap::new(); points];
    let mut current: Option<usize> = None;
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["@results", number] => current = number.parse().ok().filter(|n| *n < points),
            ["@end", _] => current = None,
            [name, "=", value] => {
                if let (Some(point), Ok(value)) = (current, value.parse::<f64>())
                    && results.iter().any(|result| result.eq_ignore_ascii_case(name))
                    && value.is_finite()
                {
                    found[point].insert(name.to_lowercase(), value);
                }
            }
            _ => {}
        }
    }
    found
}

/// How one point of a deck's log ended.
#[derive(Debug, PartialEq)]
pub enum Reading {
    Done(BTreeMap<String, f64>),
    /// The transient stopped with a time step too small. Measures after it may still print values
    /// of the partial waveform, so none is kept.
    Aborted,
}

/// Text of log lines that make every result of a deck worthless.
const FATAL: [&str; 7] = [
    "fatal error",
    "timestep too small",
    "unable to open",
    "could not find include file",
    "undefined parameter",
    "unknown subckt",
    "simulation(s) aborted",
];

/// Fails on the first log line that holds a text the template refuses.
pub fn refuse(log: &str, refused: &[String]) -> Result<()> {
    for line in log.lines() {
        let lower = line.to_lowercase();
        if refused.iter().any(|text| lower.contains(text.as_str())) {
            bail!("ngspice printed \"{}\", which this bench refuses", line.trim());
        }
    }
    Ok(())
}

/// Every point of a deck's log, or the first line that fails the whole deck. A time step too small
/// fails only its own point, and only between the tags `@point K` and `@results K`; ngspice writes
/// it to standard error after flushing the tags at the start of the transient.
pub fn read_log(log: &str, points: usize, results: &[String]) -> Result<Vec<Reading>> {
    let mut aborted = vec![false; points];
    let mut inside: Option<usize> = None;
    for line in log.lines() {
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            ["@point", number] => inside = number.parse().ok().filter(|n| *n < points),
            ["@results", _] => inside = None,
            _ => {}
        }
        let lower = line.to_lowercase();
        if let Some(point) = inside {
            if lower.contains("timestep too small") {
                aborted[point] = true;
                continue;
            }
            if aborted[point] && lower.contains("simulation(s) aborted") {
                continue;
            }
        }
        if FATAL.iter().any(|text| lower.contains(text)) {
            bail!("{}", line.trim());
        }
    }
    Ok(parse_log(log, points, results)
        .into_iter()
        .zip(aborted)
        .map(|(found, aborted)| if aborted { Reading::Aborted } else { Reading::Done(found) })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "bench title\n{{params}}\nV1 a 0 {vdd}\n.control\n* POINT\ntran 1p {{stop}}\nmeas tran delay trig v(a) val={{half}} rise=1 targ v(b) val={{half}} rise=1\nlet level = v(b)[length(v(b))-1]\n* END POINT\n.endc\n.end\n";

    fn setup() -> Setup {
        Setup { values: [("half".to_string(), "0.9".to_string())].into(), inputs: vec![] }
    }

    #[test]
    fn finds_results_and_repeats_the_block() {
        let template = Template::parse("t", TEXT).unwrap();
        assert_eq!(template.results(), ["delay", "level"]);
        let points = [Point::new(&[("stop", 2e-9)]), Point::new(&[("stop", 3e-9)])];
        let deck = render(&template, &setup(), &points).unwrap();
        assert!(deck.starts_with("bench title\n.param stop=2e-9\n"));
        assert!(deck.contains("alterparam stop = 3e-9\nreset\ntran 1p 3e-9\n"));
        assert!(deck.contains("val=0.9 rise=1"));
        assert!(deck.contains("echo @results 1\nprint delay\nprint level\necho @end 1\n"));
        assert!(deck.trim_end().ends_with(".end"));
    }

    #[test]
    fn a_missing_value_or_marker_fails() {
        let template = Template::parse("t", TEXT).unwrap();
        assert!(render(&template, &Setup { values: BTreeMap::new(), inputs: vec![] }, &[Point::new(&[("stop", 1e-9)])]).is_err());
        assert!(render(&template, &setup(), &[]).is_err());
        assert!(render(&template, &setup(), &[Point::new(&[("stop", 1e-9)]), Point::new(&[("other", 1e-9)])]).is_err());
        assert!(Template::parse("t", &TEXT.replace("* END POINT\n", "")).is_err());
        assert!(Template::parse("t", &format!(".title\n{TEXT}")).is_err());
        assert!(Template::parse("t", &TEXT.replace("meas tran delay", "* meas tran delay").replace("let level", "* let level")).is_err());
    }

    #[test]
    fn reads_tagged_results_and_leaves_out_the_rest() {
        let log = "delay = 1.0e-10 targ= 2 trig= 1\n@results 0\ndelay = 1.234567890123e-10\nlevel = 1.8\n@end 0\n@results 1\nError: no such vector delay\nlevel = nan\n@end 1\n@results 7\ndelay = 5\n@end 7\n";
        let results = vec!["delay".to_string(), "level".to_string()];
        let found = parse_log(log, 2, &results);
        assert_eq!(found[0]["delay"], 1.234567890123e-10);
        assert_eq!(found[0]["level"], 1.8);
        assert!(found[1].is_empty());
    }

    const ABORT: &str = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23: trouble with node \"b\"\n\n\ntran simulation(s) aborted\n";

    fn point_log(number: usize, body: &str, value: &str) -> String {
        format!("@point {number}\nReset re-loads circuit bench\n{body}No. of Data Rows : 166\ny = {value}\n@results {number}\ny = {value}\n@end {number}\n")
    }

    #[test]
    fn an_aborted_point_among_good_ones_is_no_verdict() {
        let log = [point_log(0, "", "1"), point_log(1, ABORT, "0.5"), point_log(2, "", "3")].concat();
        let readings = read_log(&log, 3, &["y".to_string()]).unwrap();
        assert_eq!(readings[0], Reading::Done([("y".to_string(), 1.0)].into()));
        assert_eq!(readings[1], Reading::Aborted);
        assert_eq!(readings[2], Reading::Done([("y".to_string(), 3.0)].into()));
    }

    #[test]
    fn other_fatal_lines_and_stray_aborts_fail_the_deck() {
        let results = ["y".to_string()];
        assert!(read_log(&[point_log(0, "ERROR: fatal error in ngspice, exit(1)\n", "1")].concat(), 1, &results).is_err());
        assert!(read_log(&[point_log(0, "tran simulation(s) aborted\n", "1")].concat(), 1, &results).is_err());
        assert!(read_log(&format!("{ABORT}{}", point_log(0, "", "1")), 1, &results).is_err());
        assert!(read_log(&[point_log(0, "", "1"), ABORT.to_string()].concat(), 1, &results).is_err());
        assert!(read_log(&point_log(3, ABORT, "1"), 1, &results).is_err());
        assert!(read_log(&point_log(0, "meas tran x failed!\n", "1"), 1, &results).is_ok());
    }

    #[test]
    fn a_refused_note_fails_the_deck_wherever_it_stands() {
        let template = Template::parse("t", &TEXT.replace("V1 a", "* REFUSE gmin stepping\n* REFUSE Transient op started\nV1 a")).unwrap();
        assert_eq!(template.refused(), ["gmin stepping", "transient op started"]);
        let good = point_log(0, "", "1");
        assert!(refuse(&good, template.refused()).is_ok());
        for note in ["Note: Starting dynamic gmin stepping\n", "Note: Transient op started\n"] {
            assert!(refuse(&format!("{note}{good}"), template.refused()).is_err());
            assert!(refuse(&point_log(0, note, "1"), template.refused()).is_err());
        }
        assert!(refuse(&format!("Note: Starting dynamic gmin stepping\n{good}"), Template::parse("t", TEXT).unwrap().refused()).is_ok());
        assert!(Template::parse("t", &TEXT.replace("V1 a", "* REFUSE\nV1 a")).is_err());
    }
}
