use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

use crate::netlist::{Kind, Netlist};
use crate::table::Table;

/// Everything measured for one cell at one corner; the model and report stages read only this.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Results {
    pub cell: String,
    pub corner: String,
    pub netlist_kind: Option<Kind>,
    pub netlist_hash: String,
    pub netlist_path: String,
    pub generator: String,
    #[serde(default)]
    pub clock_to_q: Vec<ArcTables>,
    #[serde(default)]
    pub capacitance: Vec<PinCapacitance>,
    #[serde(default)]
    pub leakage: Vec<LeakageState>,
    #[serde(default)]
    pub stages: Vec<Stage>,
}

/// Delay and transition tables of one output arc on its final grid.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcTables {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// cell_rise, cell_fall, rise_transition, fall_transition
    pub tables: Vec<(String, Table)>,
    /// midpoints added to each axis
    pub added: [Vec<f64>; 2],
    pub centres: Vec<Centre>,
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

pub fn path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("results").join(corner).join(format!("{cell}.json"))
}

impl Results {
    pub fn read(path: &Path) -> Result<Results> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: no results; run imsettle measure first", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("{}: garbled results file", path.display()))
    }

    /// Read, and refuse results of another netlist than the current one.
    pub fn read_for(path: &Path, netlist: &Netlist) -> Result<Results> {
        let results = Results::read(path)?;
        let Some(kind) = results.netlist_kind else { bail!("{}: the results name no netlist kind", path.display()) };
        netlist.check(kind, &results.netlist_hash, &path.display().to_string())?;
        Ok(results)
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
    fn results_of_another_netlist_or_garbled_ones_are_refused() {
        let folder = std::env::temp_dir().join(format!("imsettle-results-{}", std::process::id()));
        let file = folder.join("c.json");
        let results = Results { cell: "c".into(), corner: "tt".into(), netlist_kind: Some(Kind::Plain), netlist_hash: "aa".into(), ..Default::default() };
        results.write(&file).unwrap();
        assert!(Results::read_for(&file, &netlist(Kind::Plain, "aa")).is_ok());
        assert!(Results::read_for(&file, &netlist(Kind::Extracted, "aa")).is_err());
        assert!(Results::read_for(&file, &netlist(Kind::Plain, "ab")).is_err());
        std::fs::write(&file, "{\"cell\": ").unwrap();
        assert!(Results::read(&file).is_err());
        assert!(Results::read(&folder.join("missing.json")).is_err());
    }
}
