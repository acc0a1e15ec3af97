use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

pub use crate::measure::constraint::ConstraintTables;
use crate::device_models::Set;
use crate::netlist::{Kind, Netlist};
use crate::table::Table;

/// Which benches a measure ran.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "snake_case")]
pub enum Benches {
    /// every bench of the cell, as its library needs
    #[default]
    All,
    /// the clock-to-Q tables alone, for a comparison with the shipped tables
    ClockToQ,
}

/// Everything measured for one cell at one corner; the model and report stages read only this.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Results {
    pub cell: String,
    pub corner: String,
    pub netlist_kind: Option<Kind>,
    pub netlist_hash: String,
    pub netlist_path: String,
    pub models: Option<Set>,
    pub benches: Benches,
    pub generator: String,
    pub clock_to_q: Vec<ArcTables>,
    pub capacitance: Vec<PinCapacitance>,
    pub leakage: Vec<LeakageState>,
    pub constraints: Vec<ConstraintTables>,
    pub pulses: Vec<crate::measure::pulse_width::PulseWidths>,
}

/// Sections of a results file, each of which must be present and whole.
const SECTIONS: [&str; 13] = ["cell", "corner", "netlist_kind", "netlist_hash", "netlist_path", "models", "benches", "generator", "clock_to_q", "capacitance", "leakage", "constraints", "pulses"];

/// Delay and transition tables of one output arc on its final grid.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcTables {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// cell_rise, cell_fall, rise_transition, fall_transition of a clock arc; the delay and
    /// transition of its output edge for a clear or preset
    pub tables: Vec<(String, Table)>,
    /// midpoints added to each axis
    pub added: [Vec<f64>; 2],
    pub centres: Vec<Centre>,
    /// of an asynchronous arc, the clock level that set each entry of each table
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub clock_levels: Vec<ClockLevels>,
}

/// An asynchronous arc runs every point with the clock low and high and writes the slower value;
/// this says which run set each entry of one table.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ClockLevels {
    pub table: String,
    pub clock: String,
    /// true where the clock high was slower, by slew and load as the table's values
    pub high: Vec<Vec<bool>>,
}

impl ClockLevels {
    /// Points set by the clock high, and all points.
    pub fn count(&self) -> (usize, usize) {
        let points = self.high.iter().map(Vec::len).sum();
        let high = self.high.iter().flatten().filter(|high| **high).count();
        (high, points)
    }
}

/// A grid cell's centre, simulated and interpolated from its four corners.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Centre {
    pub slew: f64,
    pub load: f64,
    pub table: String,
    pub simulated: f64,
    pub interpolated: f64,
    pub bound: f64,
    /// the centre belongs to a grid cell of the final table
    pub last: bool,
}

impl Centre {
    pub fn miss(&self) -> bool {
        (self.interpolated - self.simulated).abs() > self.bound
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    /// farads: the largest over the states
    pub rise: f64,
    pub fall: f64,
    pub states: Vec<CapacitanceState>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CapacitanceState {
    pub when: String,
    pub rising: bool,
    pub farads: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LeakageState {
    pub when: String,
    /// watts drawn from the supply and high inputs
    pub power: f64,
    /// watts returned through ground and low inputs
    pub ground_power: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Stage {
    pub name: String,
    pub transients: usize,
    pub cached: usize,
    pub cpu_seconds: f64,
    pub wall_seconds: f64,
}

fn check_section(section: &str, part: &serde_json::Value) -> Result<()> {
    let part = part.clone();
    match section {
        "clock_to_q" => serde_json::from_value::<Vec<ArcTables>>(part).map(drop),
        "capacitance" => serde_json::from_value::<Vec<PinCapacitance>>(part).map(drop),
        "leakage" => serde_json::from_value::<Vec<LeakageState>>(part).map(drop),
        "constraints" => serde_json::from_value::<Vec<ConstraintTables>>(part).map(drop),
        "pulses" => serde_json::from_value::<Vec<crate::measure::pulse_width::PulseWidths>>(part).map(drop),
        "netlist_kind" => serde_json::from_value::<Option<Kind>>(part).map(drop),
        "models" => serde_json::from_value::<Option<Set>>(part).map(drop),
        "benches" => serde_json::from_value::<Benches>(part).map(drop),
        _ => serde_json::from_value::<String>(part).map(drop),
    }?;
    Ok(())
}

pub fn path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("results").join(corner).join(format!("{cell}.json"))
}

impl Results {
    pub fn read(path: &Path) -> Result<Results> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: no results; run imsettle measure first", path.display()))?;
        Results::parse(&text).with_context(|| format!("{}: garbled results file", path.display()))
    }

    /// Each section is read on its own, so that an error names the section as well as the cell.
    pub fn parse(text: &str) -> Result<Results> {
        let value: serde_json::Value = serde_json::from_str(text).context("not JSON")?;
        let object = value.as_object().context("not a JSON object")?;
        let cell = object.get("cell").and_then(|cell| cell.as_str()).unwrap_or("(no cell)");
        for key in object.keys() {
            if !SECTIONS.contains(&key.as_str()) {
                bail!("cell {cell}: unknown section {key}");
            }
        }
        for section in SECTIONS {
            let Some(part) = object.get(section) else { bail!("cell {cell}: no section {section}") };
            check_section(section, part).with_context(|| format!("cell {cell}: section {section} is garbled"))?;
        }
        serde_json::from_value(value.clone()).with_context(|| format!("cell {cell}"))
    }

    /// Read, and refuse results of another netlist or model set than the current ones.
    pub fn read_for(path: &Path, netlist: &Netlist, models: Set) -> Result<Results> {
        let results = Results::read(path)?;
        let Some(kind) = results.netlist_kind else { bail!("{}: the results name no netlist kind", path.display()) };
        netlist.check(kind, &results.netlist_hash, &path.display().to_string())?;
        models.check(results.models, &path.display().to_string())?;
        Ok(results)
    }

    /// A library and its checks need every bench; a comparison of the clock-to-Q tables does not.
    pub fn require_every_bench(&self, path: &Path) -> Result<()> {
        if self.benches != Benches::All {
            bail!("{}: the measure ran the clock-to-Q tables alone (--benches clock-to-q); rerun imsettle measure without --benches", path.display());
        }
        Ok(())
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::interrupt::write_whole(path, (serde_json::to_string_pretty(self)? + "\n").as_bytes())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn netlist(kind: Kind, hash: &str) -> Netlist {
        Netlist { kind, cell: "c".into(), path: "n".into(), hash: hash.into() }
    }

    #[test]
    fn plain_outputs_never_land_on_extracted_ones() {
        let root = Path::new("/p");
        assert_eq!(path(&Kind::Extracted.build(root), "tt", "c"), Path::new("/p/build/results/tt/c.json"));
        assert_eq!(path(&Kind::Plain.build(root), "tt", "c"), Path::new("/p/build/plain/results/tt/c.json"));
    }

    #[test]
    fn discrete_outputs_never_land_on_combined_ones() {
        let root = Path::new("/p");
        let build = |kind: Kind, models: Set| models.build(&kind.build(root));
        assert_eq!(path(&build(Kind::Extracted, Set::Combined), "tt", "c"), Path::new("/p/build/results/tt/c.json"));
        assert_eq!(path(&build(Kind::Extracted, Set::Discrete), "tt", "c"), Path::new("/p/build/discrete/results/tt/c.json"));
        assert_eq!(path(&build(Kind::Plain, Set::Discrete), "tt", "c"), Path::new("/p/build/plain/discrete/results/tt/c.json"));
        assert_eq!(meta_path(&build(Kind::Extracted, Set::Discrete), "tt", "c"), Path::new("/p/build/discrete/results/tt/c.metastability.json"));
        assert_eq!(fo4_path(&build(Kind::Extracted, Set::Discrete), "tt"), Path::new("/p/build/discrete/results/tt/fo4.json"));
    }

    #[test]
    fn results_of_another_netlist_or_garbled_ones_are_refused() {
        let folder = std::env::temp_dir().join(format!("imsettle-results-{}", std::process::id()));
        let file = folder.join("c.json");
        let results = Results { cell: "c".into(), corner: "tt".into(), netlist_kind: Some(Kind::Plain), netlist_hash: "aa".into(), models: Some(Set::Combined), ..Default::default() };
        results.write(&file).unwrap();
        assert!(Results::read_for(&file, &netlist(Kind::Plain, "aa"), Set::Combined).is_ok());
        assert!(Results::read_for(&file, &netlist(Kind::Extracted, "aa"), Set::Combined).is_err());
        assert!(Results::read_for(&file, &netlist(Kind::Plain, "ab"), Set::Combined).is_err());
        std::fs::write(&file, "{\"cell\": ").unwrap();
        assert!(Results::read(&file).is_err());
        assert!(Results::read(&folder.join("missing.json")).is_err());
    }

    #[test]
    fn clock_to_q_alone_is_refused_where_every_bench_is_needed() {
        let path = Path::new("c.json");
        let whole = Results { cell: "c".into(), ..Default::default() };
        assert!(whole.require_every_bench(path).is_ok());
        let error = format!("{:#}", Results { benches: Benches::ClockToQ, ..whole.clone() }.require_every_bench(path).unwrap_err());
        assert!(error.contains("clock-to-Q tables alone"), "{error}");
        let mut value = serde_json::to_value(&whole).unwrap();
        value["benches"] = serde_json::json!("some");
        assert!(Results::parse(&value.to_string()).is_err());
    }

    #[test]
    fn discrete_results_are_never_read_as_combined_ones() {
        let folder = std::env::temp_dir().join(format!("imsettle-results-models-{}", std::process::id()));
        let extracted = netlist(Kind::Extracted, "aa");
        let file = folder.join("c.json");
        let results = Results { cell: "c".into(), corner: "tt".into(), netlist_kind: Some(Kind::Extracted), netlist_hash: "aa".into(), models: Some(Set::Discrete), ..Default::default() };
        results.write(&file).unwrap();
        assert!(Results::read_for(&file, &extracted, Set::Discrete).is_ok());
        let error = format!("{:#}", Results::read_for(&file, &extracted, Set::Combined).unwrap_err());
        assert!(error.contains("discrete models, not the combined ones"), "{error}");
        Results { models: None, ..results }.write(&file).unwrap();
        assert!(Results::read_for(&file, &extracted, Set::Combined).is_err());
        assert!(Results::read_for(&file, &extracted, Set::Discrete).is_err());

        let meta = MetaResults { cell: "c".into(), corner: "tt".into(), netlist_kind: Kind::Extracted, netlist_hash: "aa".into(), models: Set::Discrete, generator: "g".into(), sweeps: vec![] };
        let meta_file = folder.join("c.metastability.json");
        meta.write(&meta_file).unwrap();
        assert!(MetaResults::read_for(&meta_file, &extracted, Set::Discrete).is_ok());
        assert!(MetaResults::read_for(&meta_file, &extracted, Set::Combined).is_err());
        let text = std::fs::read_to_string(&meta_file).unwrap().replace("  \"models\": \"discrete\",\n", "");
        std::fs::write(&meta_file, text).unwrap();
        assert!(MetaResults::read_for(&meta_file, &extracted, Set::Discrete).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn whole() -> serde_json::Value {
        let results = Results { cell: "c".into(), corner: "tt".into(), netlist_kind: Some(Kind::Extracted), netlist_hash: "aa".into(), models: Some(Set::Combined), ..Default::default() };
        serde_json::to_value(&results).unwrap()
    }

    #[test]
    fn clock_levels_are_written_for_asynchronous_arcs_alone() {
        let table = Table::new(vec![1e-11, 1e-9], vec![1e-15, 1e-13], vec![vec![1e-10, 2e-10], vec![3e-10, 5e-10]]).unwrap();
        let clock = ArcTables { pin: "Q".into(), related_pin: "CLK".into(), timing_type: "rising_edge".into(), timing_sense: "non_unate".into(), tables: vec![("cell_rise".into(), table)], added: [vec![], vec![]], centres: vec![], clock_levels: vec![] };
        let text = serde_json::to_string(&clock).unwrap();
        assert!(!text.contains("clock_levels"));
        assert!(serde_json::from_str::<ArcTables>(&text).unwrap().clock_levels.is_empty());
        let levels = ClockLevels { table: "cell_fall".into(), clock: "CLK".into(), high: vec![vec![true, false], vec![false, false]] };
        assert_eq!(levels.count(), (1, 4));
        let clear = ArcTables { clock_levels: vec![levels.clone()], ..clock };
        assert_eq!(serde_json::from_str::<ArcTables>(&serde_json::to_string(&clear).unwrap()).unwrap().clock_levels, vec![levels]);
    }

    #[test]
    fn a_missing_section_is_named() {
        assert!(Results::parse(&whole().to_string()).is_ok());
        for section in ["clock_to_q", "capacitance", "leakage", "constraints", "pulses", "netlist_kind", "models", "benches"] {
            let mut value = whole();
            value.as_object_mut().unwrap().remove(section);
            let error = format!("{:#}", Results::parse(&value.to_string()).unwrap_err());
            assert!(error.contains("cell c: no section") && error.contains(section), "{error}");
        }
    }

    #[test]
    fn a_garbled_section_is_named() {
        for (section, garbled) in [("clock_to_q", serde_json::json!(5)), ("capacitance", serde_json::json!([{"pin": "D"}])), ("leakage", serde_json::json!({}))] {
            let mut value = whole();
            value[section] = garbled;
            let error = format!("{:#}", Results::parse(&value.to_string()).unwrap_err());
            assert!(error.contains(&format!("cell c: section {section} is garbled")), "{error}");
        }
        let mut value = whole();
        value["extra"] = serde_json::json!([]);
        assert!(format!("{:#}", Results::parse(&value.to_string()).unwrap_err()).contains("unknown section extra"));
    }
}

/// The metastable points and sweeps of one cell, kept apart from the tables so that a change of the
/// netlist can rebuild them alone.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MetaResults {
    pub cell: String,
    pub corner: String,
    pub netlist_kind: Kind,
    pub netlist_hash: String,
    pub models: Set,
    pub generator: String,
    pub sweeps: Vec<crate::measure::metastability::MetaSweep>,
}

pub fn meta_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("results").join(corner).join(format!("{cell}.metastability.json"))
}

impl MetaResults {
    /// Read, and refuse results of another netlist or model set than the current ones.
    pub fn read_for(path: &Path, netlist: &Netlist, models: Set) -> Result<MetaResults> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: no metastability results; run imsettle measure or imsettle metastability first", path.display()))?;
        let results: MetaResults = serde_json::from_str(&text).with_context(|| format!("{}: garbled metastability results", path.display()))?;
        netlist.check(results.netlist_kind, &results.netlist_hash, &path.display().to_string())?;
        models.check(Some(results.models), &path.display().to_string())?;
        Ok(results)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::interrupt::write_whole(path, (serde_json::to_string_pretty(self)? + "\n").as_bytes())
    }

    pub fn sweep(&self, edge: &str) -> Result<&crate::measure::metastability::MetaSweep> {
        self.sweeps.iter().find(|sweep| sweep.edge == edge).with_context(|| format!("{}: no metastability sweep of the {edge} edge", self.cell))
    }
}

/// FO4 of the inverter chain at one corner, for K = tau / FO4 of every cell.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fo4Results {
    pub corner: String,
    pub netlist_kind: Kind,
    pub netlist_hash: String,
    pub netlist_path: String,
    pub models: Set,
    pub generator: String,
    pub fo4: crate::measure::fo4::Fo4,
}

pub fn fo4_path(build: &Path, corner: &str) -> PathBuf {
    build.join("results").join(corner).join("fo4.json")
}

impl Fo4Results {
    pub fn read_for(path: &Path, netlist: &Netlist, models: Set) -> Result<Fo4Results> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: no FO4 results; run imsettle measure first", path.display()))?;
        let results: Fo4Results = serde_json::from_str(&text).with_context(|| format!("{}: garbled FO4 results", path.display()))?;
        netlist.check(results.netlist_kind, &results.netlist_hash, &path.display().to_string())?;
        models.check(Some(results.models), &path.display().to_string())?;
        Ok(results)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::interrupt::write_whole(path, (serde_json::to_string_pretty(self)? + "\n").as_bytes())
    }
}
