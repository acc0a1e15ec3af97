pub mod clock_to_q;
pub mod constraint;
pub mod fo4;
pub mod history;
pub mod metastability;
pub mod pins;
pub mod pulse_width;
pub mod second_bench;
pub mod timed_path;

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::Arc;

use crate::cell::Cell;
use crate::corner::Corner;
use crate::deck::{Setup, number};
use crate::kit::Header;
use crate::device_models::Models;
use crate::function::Function;
use crate::netlist::{self, Kind, Netlist};

/// Tolerance of table and search benches.
pub const TABLE_OPTIONS: &str = "reltol=1e-4";

/// What every bench of one cell at one corner shares.
pub struct Bench {
    pub corner: Corner,
    pub header: Header,
    pub models: Models,
    pub netlist: Netlist,
    /// the file that the decks include
    pub include: PathBuf,
    pub cell: Cell,
    pub function: Function,
    pub ports: Vec<String>,
}

impl Bench {
    pub fn new(corner: Corner, header: Header, models: Models, netlist: Netlist, scratch: PathBuf, cell: Cell) -> Result<Bench> {
        let text = std::fs::read_to_string(&netlist.path).with_context(|| format!("{}: cannot read", netlist.path.display()))?;
        let ports = netlist::ports(&text, &cell.name).with_context(|| format!("{}: no subcircuit {}", netlist.path.display(), cell.name))?;
        for pin in &cell.pins {
            if !ports.contains(&pin.name) {
                bail!("{}: {} has no port {} that its description names", netlist.path.display(), cell.name, pin.name);
            }
        }
        for port in cell.supplies.keys() {
            if !ports.contains(port) {
                bail!("{}: {} has no supply port {port}", netlist.path.display(), cell.name);
            }
        }
        let include = match netlist.kind {
            Kind::Extracted => netlist.path.clone(),
            Kind::Plain => {
                // The kit's file holds every cell; the decks include this one alone.
                let body = netlist::subcircuit(&text, &cell.name).context("no subcircuit")?;
                std::fs::create_dir_all(&scratch)?;
                let path = scratch.join(format!("{}.spice", cell.name));
                std::fs::write(&path, format!("* {} from {}\n{body}", cell.name, netlist.path.display()))?;
                path
            }
        };
        let function = Function::of(&cell)?;
        Ok(Bench { corner, header, models, netlist, include, cell, function, ports })
    }

    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    /// Deck-wide values; `extra` adds or replaces.
    pub fn setup(&self, options: &str, extra: &[(&str, String)]) -> Arc<Setup> {
        let t = &self.header.thresholds;
        let vdd = self.vdd();
        let level = |pct: f64| number(vdd * pct / 100.0);
        let mut values: BTreeMap<String, String> = [
            ("models", self.models.lines.join("\n")),
            ("netlist", self.include.display().to_string()),
            ("temp", number(self.corner.temp)),
            ("vdd", number(vdd)),
            ("options", options.to_string()),
            ("cell", self.cell.name.clone()),
            ("ports", self.ports.join(" ")),
            ("v_in_rise", level(t.input_rise)),
            ("v_in_fall", level(t.input_fall)),
            ("v_out_rise", level(t.output_rise)),
            ("v_out_fall", level(t.output_fall)),
            ("v_rise_low", level(t.slew_lower_rise)),
            ("v_rise_high", level(t.slew_upper_rise)),
            ("v_fall_low", level(t.slew_lower_fall)),
            ("v_fall_high", level(t.slew_upper_fall)),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        for (name, value) in extra {
            values.insert(name.to_string(), value.clone());
        }
        let mut inputs = self.models.files.clone();
        inputs.push(self.include.clone());
        Arc::new(Setup { values, inputs })
    }

    /// Sources that hold every asynchronous pin that a bench does not drive at its idle level.
    pub fn idle_sources(&self, driven: &[&str]) -> String {
        crate::function::idle_levels(&self.function, driven)
            .iter()
            .map(|(pin, high)| format!("Vidle_{pin} {pin} 0 {}", if *high { "{vdd}" } else { "0" }))
            .collect::<Vec<_>>()
            .join("\n")
    }

    /// Full swing time of an input ramp whose table index is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        self.header.ramp(slew, rising)
    }
}

/// Largest time step for a bench whose fastest edge of interest takes about `transition`.
/// A twentieth of it keeps the measured crossings within a few tenths of a picosecond; at 10 ps
/// steps a 20 ps output edge read 2 ps long.
pub fn time_step(transition: f64) -> f64 {
    (transition / 20.0).clamp(1e-12, 20e-12)
}

/// Rough output transition of a hd cell into `load`, only to choose the time step.
pub fn transition_estimate(load: f64) -> f64 {
    15e-12 + 5e3 * load
}
