use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

use crate::liberty::{Direction, Sequential};

/// The project's own description of a cell: pin roles, function, storage and the arcs to measure.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub footprint: Option<String>,
    /// supply ports and the corner net they tie to ("vdd" or "0")
    pub supplies: BTreeMap<String, String>,
    pub ff: Option<Storage>,
    pub latch: Option<Storage>,
    #[serde(rename = "pin")]
    pub pins: Vec<PinRole>,
    #[serde(rename = "arc", default)]
    pub arcs: Vec<Arc>,
    /// setup, hold, recovery and removal arcs; a cell may have none
    #[serde(rename = "constraint", default)]
    pub constraints: Vec<Constraint>,
}

/// A timing check of a constrained pin against a clock edge, measured for both edges of the pin.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    pub pin: String,
    pub related_pin: String,
    /// setup_rising or hold_rising
    pub timing_type: String,
    /// output whose capture decides pass or fail
    pub output: String,
    /// second criterion: pushout where the capture is an output edge, disturbance where the output holds
    pub criterion: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Storage {
    pub state: String,
    pub inverted: String,
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinRole {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    /// data, clock, output
    pub role: String,
}

/// An output arc from a clock pin.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// data pin whose value the clock edge carries to the output
    pub data: String,
    /// output follows data (true) or its inverse
    #[serde(default = "yes")]
    pub positive: bool,
}

fn yes() -> bool {
    true
}

impl Cell {
    pub fn load(root: &Path, name: &str) -> Result<Cell> {
        let path = root.join("cells").join(format!("{}.toml", crate::kit::short_name(name)));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: no description of {name}", path.display()))?;
        let cell: Cell = toml::from_str(&text).with_context(|| format!("{}: cannot read the cell description", path.display()))?;
        cell.check().with_context(|| format!("{}: the cell description is not consistent", path.display()))?;
        Ok(cell)
    }

    fn check(&self) -> Result<()> {
        for pin in &self.pins {
            if !matches!(pin.direction.as_str(), "input" | "output") {
                bail!("pin {} has direction {}", pin.name, pin.direction);
            }
            if !matches!(pin.role.as_str(), "data" | "clock" | "output") {
                bail!("pin {} has role {}", pin.name, pin.role);
            }
        }
        for arc in &self.arcs {
            for name in [&arc.pin, &arc.related_pin, &arc.data] {
                self.pin(name)?;
            }
        }
        for constraint in &self.constraints {
            for name in [&constraint.pin, &constraint.related_pin, &constraint.output] {
                self.pin(name)?;
            }
            if !matches!(constraint.timing_type.as_str(), "setup_rising" | "hold_rising") {
                bail!("constraint of pin {} has timing_type {}, and only setup_rising and hold_rising are measured", constraint.pin, constraint.timing_type);
            }
            if !matches!(constraint.criterion.as_str(), "pushout" | "disturbance") {
                bail!("constraint of pin {} has criterion {}, which is neither pushout nor disturbance", constraint.pin, constraint.criterion);
            }
        }
        if self.ff.is_some() == self.latch.is_some() {
            bail!("a cell holds exactly one of ff and latch");
        }
        for (port, net) in &self.supplies {
            if net != "vdd" && net != "0" {
                bail!("supply {port} ties to {net}, which is neither vdd nor 0");
            }
        }
        Ok(())
    }

    pub fn pin(&self, name: &str) -> Result<&PinRole> {
        self.pins.iter().find(|pin| pin.name == name).with_context(|| format!("{} has no pin {name}", self.name))
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinRole> {
        self.pins.iter().filter(|pin| pin.direction == "input")
    }

    pub fn outputs(&self) -> impl Iterator<Item = &PinRole> {
        self.pins.iter().filter(|pin| pin.direction == "output")
    }

    pub fn direction(pin: &PinRole) -> Direction {
        if pin.direction == "output" { Direction::Output } else { Direction::Input }
    }

    pub fn sequential(&self) -> Sequential {
        match (&self.ff, &self.latch) {
            (Some(ff), _) => Sequential::Ff {
                state: ff.state.clone(),
                inverted: ff.inverted.clone(),
                clocked_on: ff.clocked_on.clone().unwrap_or_default(),
                next_state: ff.next_state.clone().unwrap_or_default(),
                clear: ff.clear.clone(),
                preset: ff.preset.clone(),
            },
            (_, Some(latch)) => Sequential::Latch {
                state: latch.state.clone(),
                inverted: latch.inverted.clone(),
                enable: latch.enable.clone().unwrap_or_default(),
                data_in: latch.data_in.clone().unwrap_or_default(),
                clear: latch.clear.clone(),
                preset: latch.preset.clone(),
            },
            _ => unreachable!("checked on load"),
        }
    }
}
