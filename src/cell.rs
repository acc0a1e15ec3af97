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
    /// pulse width checks; a cell may have none
    #[serde(rename = "pulse", default)]
    pub pulses: Vec<Pulse>,
}

/// A timing check of a constrained pin against a clock edge, measured for both edges of the pin.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    pub pin: String,
    pub related_pin: String,
    /// setup_rising, hold_rising, setup_falling or hold_falling of a data pin, recovery_rising or
    /// removal_rising of an async pin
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
    /// data, clock, async (a clear or preset) or output
    pub role: String,
}

/// An output arc from a clock pin, or from an async pin (clear or preset).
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
    /// an input held high while the arc is measured, such as the enable of a transparent latch
    pub held_high: Option<String>,
}

/// A shortest pulse on a clock or enable pin after which the output keeps the new level.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pulse {
    pub pin: String,
    /// min_pulse_width
    pub timing_type: String,
    /// high or low
    pub level: String,
    /// data pin whose level the pulse stores, and the output that must keep it
    pub data: String,
    pub output: String,
}

fn yes() -> bool {
    true
}

impl Cell {
    pub fn load(root: &Path, name: &str) -> Result<Cell> {
        let path = root.join("cells").join(format!("{}.toml", crate::kit::short_name(name)));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: no description of {name}", path.display()))?;
        Cell::parse(&text, &path)
    }

    fn parse(text: &str, path: &Path) -> Result<Cell> {
        let cell: Cell = toml::from_str(text).with_context(|| format!("{}: cannot read the cell description", path.display()))?;
        cell.check().with_context(|| format!("{}: the cell description is not consistent", path.display()))?;
        Ok(cell)
    }

    fn check(&self) -> Result<()> {
        for pin in &self.pins {
            if !matches!(pin.direction.as_str(), "input" | "output") {
                bail!("pin {} has direction {}", pin.name, pin.direction);
            }
            if !matches!(pin.role.as_str(), "data" | "clock" | "async" | "output") {
                bail!("pin {} has role {}", pin.name, pin.role);
            }
        }
        for arc in &self.arcs {
            for name in [&arc.pin, &arc.related_pin, &arc.data].into_iter().chain(&arc.held_high) {
                self.pin(name)?;
            }
            match arc.timing_type.as_str() {
                "rising_edge" | "combinational" => {}
                "clear" | "preset" if self.pin(&arc.related_pin)?.role == "async" => {}
                "clear" | "preset" => bail!("arc {} to {} is a {}, but {} is no async pin", arc.related_pin, arc.pin, arc.timing_type, arc.related_pin),
                other => bail!("arc {} to {} has timing_type {other}, and only rising_edge, combinational, clear and preset are measured", arc.related_pin, arc.pin),
            }
        }
        for pulse in &self.pulses {
            for name in [&pulse.pin, &pulse.data, &pulse.output] {
                self.pin(name)?;
            }
            if pulse.timing_type != "min_pulse_width" || !matches!(pulse.level.as_str(), "high" | "low") {
                bail!("pulse of pin {} must be a min_pulse_width of level high or low, not {} {}", pulse.pin, pulse.timing_type, pulse.level);
            }
        }
        for constraint in &self.constraints {
            for name in [&constraint.pin, &constraint.related_pin, &constraint.output] {
                self.pin(name)?;
            }
            let asynchronous = self.pin(&constraint.pin)?.role == "async";
            match constraint.timing_type.as_str() {
                "setup_rising" | "hold_rising" | "setup_falling" | "hold_falling" if !asynchronous => {}
                "recovery_rising" | "removal_rising" if asynchronous => {}
                other => bail!("constraint of pin {} has timing_type {other}, and only setup and hold of a data pin, or recovery and removal of an async pin, on a clock edge are measured", constraint.pin),
            }
            if !matches!(constraint.criterion.as_str(), "pushout" | "disturbance") {
                bail!("constraint of pin {} has criterion {}, which is neither pushout nor disturbance", constraint.pin, constraint.criterion);
            }
        }
        self.sequential()?;
        crate::function::Function::of(self)?;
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

    /// The storage group, every attribute that Liberty needs present and not empty.
    pub fn sequential(&self) -> Result<Sequential> {
        match (&self.ff, &self.latch) {
            (Some(ff), None) => Ok(Sequential::Ff {
                state: required("ff", "state", Some(&ff.state))?,
                inverted: required("ff", "inverted", Some(&ff.inverted))?,
                clocked_on: required("ff", "clocked_on", ff.clocked_on.as_ref())?,
                next_state: required("ff", "next_state", ff.next_state.as_ref())?,
                clear: optional("ff", "clear", ff.clear.as_ref())?,
                preset: optional("ff", "preset", ff.preset.as_ref())?,
            }),
            (None, Some(latch)) => Ok(Sequential::Latch {
                state: required("latch", "state", Some(&latch.state))?,
                inverted: required("latch", "inverted", Some(&latch.inverted))?,
                enable: required("latch", "enable", latch.enable.as_ref())?,
                data_in: required("latch", "data_in", latch.data_in.as_ref())?,
                clear: optional("latch", "clear", latch.clear.as_ref())?,
                preset: optional("latch", "preset", latch.preset.as_ref())?,
            }),
            _ => bail!("a cell holds exactly one of [ff] and [latch]"),
        }
    }
}

fn required(group: &str, attribute: &str, value: Option<&String>) -> Result<String> {
    match value {
        None => bail!("[{group}] has no {attribute}"),
        Some(text) if text.trim().is_empty() => bail!("[{group}] {attribute} is empty"),
        Some(text) => Ok(text.clone()),
    }
}

fn optional(group: &str, attribute: &str, value: Option<&String>) -> Result<Option<String>> {
    value.map(|_| required(group, attribute, value)).transpose()
}

#[cfg(test)]
mod tests {
    use super::*;

    const FF: &str = "name = \"x\"\nsupplies = { VPWR = \"vdd\", VGND = \"0\" }\n\n[ff]\nstate = \"IQ\"\ninverted = \"IQ_N\"\nclocked_on = \"CLK\"\nnext_state = \"D\"\n\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nrole = \"clock\"\n\n[[pin]]\nname = \"D\"\ndirection = \"input\"\nrole = \"data\"\n";

    fn parse(text: &str) -> Result<Cell> {
        Cell::parse(text, Path::new("cells/x.toml"))
    }

    fn error(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    #[test]
    fn a_whole_storage_group_loads() {
        assert!(matches!(parse(FF).unwrap().sequential().unwrap(), Sequential::Ff { clocked_on, next_state, .. } if clocked_on == "CLK" && next_state == "D"));
        let latch = FF.replace("[ff]", "[latch]").replace("clocked_on", "enable").replace("next_state", "data_in");
        assert!(matches!(parse(&latch).unwrap().sequential().unwrap(), Sequential::Latch { enable, data_in, .. } if enable == "CLK" && data_in == "D"));
    }

    #[test]
    fn a_missing_ff_attribute_names_the_file_and_attribute() {
        let text = error(&FF.replace("clocked_on = \"CLK\"\n", ""));
        assert!(text.contains("cells/x.toml") && text.contains("[ff] has no clocked_on"), "{text}");
        let text = error(&FF.replace("next_state = \"D\"\n", ""));
        assert!(text.contains("cells/x.toml") && text.contains("[ff] has no next_state"), "{text}");
        let text = error(&FF.replace("\"D\"", "\" \""));
        assert!(text.contains("[ff] next_state is empty"), "{text}");
        assert!(error(&FF.replace("state = \"IQ\"", "state = \"\"")).contains("[ff] state is empty"));
    }

    #[test]
    fn a_missing_latch_attribute_names_the_file_and_attribute() {
        let latch = FF.replace("[ff]", "[latch]");
        let text = error(&latch.replace("clocked_on", "data_in").replace("next_state = \"D\"\n", ""));
        assert!(text.contains("cells/x.toml") && text.contains("[latch] has no enable"), "{text}");
        let text = error(&latch.replace("clocked_on", "enable").replace("next_state = \"D\"\n", ""));
        assert!(text.contains("cells/x.toml") && text.contains("[latch] has no data_in"), "{text}");
    }

    #[test]
    fn a_clear_must_name_an_async_pin_and_every_async_pin_must_act() {
        let async_pin = "\n[[pin]]\nname = \"RESET_B\"\ndirection = \"input\"\nrole = \"async\"\n";
        let with_clear = FF.replace("next_state = \"D\"\n", "next_state = \"D\"\nclear = \"!RESET_B\"\n");
        assert!(parse(&format!("{with_clear}{async_pin}")).is_ok());
        assert!(error(&format!("{with_clear}{}", async_pin.replace("async", "data"))).contains("its role must be async"));
        assert!(error(&format!("{FF}{async_pin}")).contains("neither clears nor presets"));
        assert!(error(&format!("{}{async_pin}", with_clear.replace("!RESET_B", "!RESET_B&D"))).contains("only a single pin"));
        assert!(error(&format!("{}", with_clear.replace("!RESET_B", "!NOPIN"))).contains("no pin NOPIN"));
    }

    #[test]
    fn exactly_one_storage_group() {
        assert!(error(&FF.replace("[ff]\n", "[latch]\nstate = \"IQ\"\ninverted = \"IQ_N\"\nenable = \"CLK\"\ndata_in = \"D\"\n\n[ff]\n")).contains("exactly one"));
        let none = FF.replace("[ff]\nstate = \"IQ\"\ninverted = \"IQ_N\"\nclocked_on = \"CLK\"\nnext_state = \"D\"\n", "");
        assert!(error(&none).contains("exactly one"));
    }
}
