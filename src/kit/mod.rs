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

impl Unit {
    /// A unit written as a number and a prefixed base, such as "1ns" or "1kohm". The base is matched
    /// in any case, the SI prefix exactly.
    pub fn parse(text: &str, base: &str) -> Option<Unit> {
        let (amount, suffix) = split_unit(text)?;
        Some(Unit { scale: shift(amount, prefix_decade(suffix, base)?), text: text.to_string() })
    }
}

/// The positive number that begins a unit text, and the rest.
pub fn split_unit(text: &str) -> Option<(f64, &str)> {
    let end = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let amount: f64 = text[..end].parse().ok()?;
    (amount > 0.0).then_some((amount, &text[end..]))
}

/// Power of ten of a unit suffix such as "ns" or "kohm".
pub fn prefix_decade(suffix: &str, base: &str) -> Option<i32> {
    let split = suffix.len().checked_sub(base.len())?;
    if !suffix.is_char_boundary(split) || !suffix[split..].eq_ignore_ascii_case(base) {
        return None;
    }
    match &suffix[..split] {
        "" => Some(0),
        "M" => Some(6),
        "k" | "K" => Some(3),
        "m" => Some(-3),
        "u" => Some(-6),
        "n" => Some(-9),
        "p" => Some(-12),
        "f" => Some(-15),
        _ => None,
    }
}

/// value * 10^decades, rounded once from the shortest decimal that gives `value`, because
/// 0.01 * 1e-9 lands one step above the double nearest 1e-11.
pub fn shift(value: f64, decades: i32) -> f64 {
    let written = format!("{value:e}");
    let Some((mantissa, exponent)) = written.split_once('e') else {
        return value * 10f64.powi(decades);
    };
    let exponent: i32 = exponent.parse().unwrap_or(0);
    format!("{mantissa}e{}", exponent + decades).parse().unwrap_or(value * 10f64.powi(decades))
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
    /// Part of the swing between the slew thresholds of one edge.
    pub fn span(&self, rising: bool) -> f64 {
        let t = &self.thresholds;
        let percent = if rising { t.slew_upper_rise - t.slew_lower_rise } else { t.slew_upper_fall - t.slew_lower_fall };
        percent / 100.0
    }

    /// Full swing time of an ideal ramp whose table index is `slew`. Liberty takes the time between
    /// the slew thresholds to be the table value times slew_derate_from_library.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        slew * self.slew_derate_from_library / self.span(rising)
    }

    /// Table value of a transition measured between the slew thresholds.
    pub fn transition(&self, measured: f64) -> f64 {
        measured / self.slew_derate_from_library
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

    pub fn discrete(&self) -> PathBuf {
        self.root.join("libs.tech").join("ngspice")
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_texts_give_their_scale() {
        assert_eq!(Unit::parse("1ns", "s").unwrap().scale, 1e-9);
        assert_eq!(Unit::parse("1ps", "s").unwrap().scale, 1e-12);
        assert_eq!(Unit::parse("1pf", "f").unwrap().scale, 1e-12);
        assert_eq!(Unit::parse("1ff", "f").unwrap().scale, 1e-15);
        assert_eq!(Unit::parse("1kohm", "ohm").unwrap().scale, 1e3);
        assert_eq!(Unit::parse("1V", "v").unwrap().scale, 1.0);
        assert_eq!(Unit::parse("10mA", "a").unwrap().scale, 1e-2);
    }

    #[test]
    fn garbled_unit_texts_are_refused() {
        for (text, base) in [("ns", "s"), ("0ns", "s"), ("1xs", "s"), ("1nW", "s"), ("", "s"), ("1nV", "s")] {
            assert!(Unit::parse(text, base).is_none(), "{text}");
        }
    }

    #[test]
    fn unit_suffixes() {
        assert_eq!(prefix_decade("ns", "s"), Some(-9));
        assert_eq!(prefix_decade("ps", "s"), Some(-12));
        assert_eq!(prefix_decade("kohm", "ohm"), Some(3));
        assert_eq!(prefix_decade("Mohm", "ohm"), Some(6));
        assert_eq!(prefix_decade("mV", "V"), Some(-3));
        assert_eq!(prefix_decade("ff", "f"), Some(-15));
        assert_eq!(prefix_decade("pF", "f"), Some(-12));
        assert_eq!(prefix_decade("V", "V"), Some(0));
        assert_eq!(prefix_decade("ns", "V"), None);
        assert_eq!(prefix_decade("xs", "s"), None);
        assert_eq!(prefix_decade("", "ohm"), None);
        assert_eq!(shift(10.0, -12), 1e-11);
    }

    fn derated() -> Header {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/derated.lib");
        liberty::KitLibrary::read(&path).unwrap().header
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    // 30 to 70% thresholds at derate 0.5
    #[test]
    fn derated_index_gives_a_longer_ramp() {
        let header = derated();
        assert_eq!(header.span(true), 0.4);
        assert!(close(header.ramp(0.4e-9, true), 0.5e-9), "{}", header.ramp(0.4e-9, true));
        assert!(close(header.ramp(0.4e-9, false), 0.5e-9), "{}", header.ramp(0.4e-9, false));
        assert!(close(header.ramp(1.2e-9, true), 1.5e-9));
    }

    #[test]
    fn derated_transition_is_written_larger() {
        let header = derated();
        assert!(close(header.transition(0.1e-9), 0.2e-9), "{}", header.transition(0.1e-9));
    }

    #[test]
    fn written_transition_drives_the_measured_edge_again() {
        let header = derated();
        let measured = 0.1e-9;
        let ramp = header.ramp(header.transition(measured), true);
        assert!(close(ramp * header.span(true), measured), "{ramp}");
    }
}
