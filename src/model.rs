use anyhow::{Context, Result, bail};

use crate::app::Options;
use crate::cell::Cell as Description;
use crate::kit::Header;
use crate::liberty::{Axes, Cell, Direction, Leakage, Library, NamedTable, PgPin, Pin, Provenance, Timing};
use crate::results::{ArcTables, Results};

/// Largest relative miss of an arc's final centres, if any misses.
fn worst_miss(arc: &ArcTables) -> Option<f64> {
    arc.centres
        .iter()
        .filter(|centre| centre.last && centre.miss())
        .map(|centre| (centre.interpolated - centre.simulated).abs() / centre.simulated.abs())
        .reduce(f64::max)
}

/// Arcs whose final grid still misses at a centre; they stay out of the library.
pub fn left_out(results: &Results) -> Vec<String> {
    results
        .clock_to_q
        .iter()
        .filter_map(|arc| {
            worst_miss(arc).map(|error| format!("{} {} {} {}: interpolation misses a centre by {:.1}%", results.cell, arc.related_pin, arc.pin, arc.timing_type, 100.0 * error))
        })
        .collect()
}

fn kept(arc: &ArcTables) -> bool {
    worst_miss(arc).is_none()
}

fn pg_pin(name: &str) -> Result<PgPin> {
    let (pg_type, bias, connection) = match name {
        "VPWR" => ("primary_power", Some("VPB"), None),
        "VGND" => ("primary_ground", Some("VNB"), None),
        "VPB" => ("nwell", None, Some("device_layer")),
        "VNB" => ("pwell", None, Some("device_layer")),
        _ => bail!("supply port {name} has no pg_pin type"),
    };
    Ok(PgPin {
        name: name.to_string(),
        pg_type: pg_type.to_string(),
        voltage_name: name.to_string(),
        related_bias_pin: bias.map(String::from),
        physical_connection: connection.map(String::from),
    })
}

pub fn library(options: &Options, header: &Header, description: &Description, results: &Results, area: f64, sources: &[String]) -> Result<Library> {
    if results.cell != description.name || results.corner != options.corner.name {
        bail!("results of {} at {} do not belong to {} at {}", results.cell, results.corner, description.name, options.corner.name);
    }
    let mut header = header.clone();
    header.operating_conditions.retain(|conditions| conditions.name == options.corner.name);
    if header.operating_conditions.is_empty() {
        bail!("the kit's header has no operating_conditions {}", options.corner.name);
    }
    header.default_operating_conditions = options.corner.name.clone();

    let mut pins = Vec::new();
    for role in &description.pins {
        let direction = Description::direction(role);
        let mut pin = Pin {
            name: role.name.clone(),
            direction,
            clock: role.clock,
            function: role.function.clone(),
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing: Vec::new(),
        };
        if direction == Direction::Input {
            let measured = results.capacitance.iter().find(|c| c.pin == role.name).with_context(|| format!("no capacitance of pin {} in the results", role.name))?;
            pin.rise_capacitance = Some(measured.rise);
            pin.fall_capacitance = Some(measured.fall);
        }
        for arc in results.clock_to_q.iter().filter(|arc| arc.pin == role.name && kept(arc)) {
            pin.timing.push(Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: Some(arc.timing_sense.clone()),
                when: None,
                tables: arc.tables.iter().map(|(name, table)| NamedTable { name: name.clone(), axes: Axes::SlewLoad, table: table.clone() }).collect(),
            });
        }
        pins.push(pin);
    }
    if results.leakage.is_empty() {
        bail!("no leakage states in the results of {}", results.cell);
    }
    let cell = Cell {
        name: description.name.clone(),
        area,
        footprint: description.footprint.clone(),
        pg_pins: description.supplies.keys().map(|name| pg_pin(name)).collect::<Result<_>>()?,
        sequential: Some(description.sequential()?),
        pins,
        leakage: results.leakage.iter().map(|state| Leakage { when: state.when.clone(), value: state.power }).collect(),
        attributes: Vec::new(),
    };
    Ok(Library {
        name: format!("imsettle__{}__{}", description.name, options.corner.name),
        header,
        provenance: Provenance {
            command: options.command("model"),
            version: env!("CARGO_PKG_VERSION").to_string(),
            netlist_kind: results.netlist_kind.context("results name no netlist kind")?.name().to_string(),
            netlist_hash: results.netlist_hash.clone(),
            results: sources.to_vec(),
        },
        cells: vec![cell],
    })
}
