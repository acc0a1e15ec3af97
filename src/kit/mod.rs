pub mod lef;
pub mod liberty;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

/// Units of a Liberty library, each as its scale in SI and the text that the library wrote.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Unit {
    pub scale: f64,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Units {
    pub time: Unit,
    pub voltage: Unit,
    pub current: Unit,
    pub leakage_power: Unit,
    pub capacitive_load: Unit,
    pub pulling_resistance: Unit,
}

/// Percentages of the supply, as Liberty states them.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

/// What the shipped library's header says, and all that our own header repeats.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    pub units: Units,
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: Vec<OperatingConditions>,
    pub voltage_map: Vec<(String, f64)>,
}

impl Header {
    /// Full swing time of an ideal ramp whose table index is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let t = &self.thresholds;
        let span = if rising { t.slew_upper_rise - t.slew_lower_rise } else { t.slew_upper_fall - t.slew_lower_fall };
        slew * self.slew_derate_from_library.recip() / (span / 100.0)
    }
}

/// Paths into the process kit.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

pub const LIBRARY: &str = "sky130_fd_sc_hd";

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set; it must name the folder that holds sky130A")?;
        let kit = Kit { root: PathBuf::from(root).join("sky130A") };
        if !kit.root.is_dir() {
            bail!("{} is not a folder; PDK_ROOT must name the folder that holds sky130A", kit.root.display());
        }
        Ok(kit)
    }

    pub fn reference(&self) -> PathBuf {
        self.root.join("libs.ref").join(LIBRARY)
    }

    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.reference().join("lib").join(format!("{LIBRARY}__{corner}.lib"))
    }

    pub fn lef(&self) -> PathBuf {
        self.reference().join("lef").join(format!("{LIBRARY}.lef"))
    }

    pub fn layout(&self, cell: &str) -> PathBuf {
        self.reference().join("mag").join(format!("{cell}.mag"))
    }

    pub fn plain_netlist(&self) -> PathBuf {
        self.reference().join("spice").join(format!("{LIBRARY}.spice"))
    }

    pub fn combined(&self) -> PathBuf {
        self.root.join("libs.tech").join("combined")
    }

    pub fn magic_tech(&self) -> PathBuf {
        self.root.join("libs.tech").join("magic").join("sky130A.tech")
    }

    pub fn magic_rc(&self) -> PathBuf {
        self.root.join("libs.tech").join("magic").join("sky130A.magicrc")
    }
}

/// Full cell name from a short one (dfxtp_2) or a full one.
pub fn full_name(cell: &str) -> String {
    if cell.starts_with(LIBRARY) { cell.to_string() } else { format!("{LIBRARY}__{cell}") }
}

pub fn short_name(cell: &str) -> &str {
    cell.strip_prefix(LIBRARY).and_then(|rest| rest.strip_prefix("__")).unwrap_or(cell)
}
