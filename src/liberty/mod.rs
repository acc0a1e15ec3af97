pub mod writer;

use crate::kit::Header;
use crate::table::Table;
use serde::{Deserialize, Serialize};

/// Where a written library came from; the writer puts it in the header comment.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Provenance {
    pub command: String,
    pub version: String,
    pub netlist_kind: String,
    pub netlist_hash: String,
    /// the kit's device model set that the results were simulated with
    pub models: String,
    pub results: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub provenance: Provenance,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub footprint: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub sequential: Option<Sequential>,
    pub pins: Vec<Pin>,
    pub leakage: Vec<Leakage>,
    /// `define`d user attributes of the cell group, name and value
    pub attributes: Vec<(String, Attribute)>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Attribute {
    Float(f64),
    Text(String),
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Sequential {
    Ff { state: String, inverted: String, clocked_on: String, next_state: String, clear: Option<String>, preset: Option<String> },
    Latch { state: String, inverted: String, enable: String, data_in: String, clear: Option<String>, preset: Option<String> },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    pub function: Option<String>,
    /// farads
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// seconds and farads, written only where measured
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub timing: Vec<Timing>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    /// the output whose change a min_pulse_width group times
    #[serde(default)]
    pub related_output_pin: Option<String>,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<NamedTable>,
}

/// What the axes of a table mean, which decides the template that the writer declares for it and
/// the template that a kit table must use.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Axes {
    /// input_net_transition by total_output_net_capacitance, delays and transitions
    SlewLoad,
    /// related_pin_transition by constrained_pin_transition, setup and hold
    RelatedConstrained,
    /// related_pin_transition alone, min_pulse_width
    Related,
}

impl Axes {
    /// Template variables in order, variable_1 first.
    pub fn variables(self) -> &'static [&'static str] {
        match self {
            Axes::SlewLoad => &["input_net_transition", "total_output_net_capacitance"],
            Axes::RelatedConstrained => &["related_pin_transition", "constrained_pin_transition"],
            Axes::Related => &["related_pin_transition"],
        }
    }

    pub fn is_2d(self) -> bool {
        self.variables().len() == 2
    }
}

/// Axis variables as a reader would say them: "a by b", or "a alone".
pub fn order(variables: &[&str]) -> String {
    match variables {
        [one] => format!("{one} alone"),
        _ => variables.join(" by "),
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct NamedTable {
    /// Liberty's group name: cell_rise, rise_transition, rise_constraint and so on
    pub name: String,
    pub axes: Axes,
    /// index in seconds and farads, values in seconds
    pub table: Table,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Leakage {
    pub when: String,
    /// watts
    pub value: f64,
}
