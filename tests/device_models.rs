use std::path::PathBuf;
use std::sync::Arc;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{DeckJob, Engine, Group, Ngspice, Outcome, Simulator};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::measure::{Bench, clock_to_q::ClockToQ};
use imsettle::device_models::{self, Models, Set};
use imsettle::netlist::{Kind, Netlist};

const CELL: &str = "sky130_fd_sc_hd__dfxtp_2";

/// The clock-to-Q bench of dfxtp_2 at tt on the given model files.
fn bench_group(models: Models, slews: Vec<f64>, loads: Vec<f64>) -> ClockToQ {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, "tt_025C_1v80").unwrap();
    let shipped = KitLibrary::read(&kit.liberty(&corner.name)).unwrap();
    let netlist = Netlist::locate(&root, &kit, Kind::Extracted, CELL).unwrap();
    let bench = Bench::new(corner, shipped.header.clone(), models, netlist, root.join("build/netlists"), Cell::load(&root, CELL).unwrap()).unwrap();
    let template = Arc::new(Template::load(&root, "clock_to_q").unwrap());
    let arc = bench.cell.arcs[0].clone();
    ClockToQ::new(&bench, template, &arc, slews, loads, 10e-12).unwrap()
}

fn clock_to_q(models: Models, folder: &str, slews: Vec<f64>, loads: Vec<f64>) -> Vec<f64> {
    let mut group = bench_group(models, slews, loads);
    let scratch = std::env::temp_dir().join(format!("imsettle-models-{folder}-{}", std::process::id()));
    let mut engine = Engine::new(Ngspice, 2, scratch, None);
    engine.run(&mut [&mut group]).unwrap();
    let tables = group.finish().unwrap();
    tables.tables.iter().map(|(_, table)| table.values[0][0]).collect()
}

// One grid cell away from the corners of the kit's grid, so both edges move real charge.
const SLEWS: [f64; 2] = [0.0531329e-9, 0.122474e-9];
const LOADS: [f64; 2] = [4.2314e-15, 12.3095e-15];

/// The lean set of model files must give what the whole section of the kit's library gives.
#[test]
fn lean_models_equal_the_whole_section() {
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let lean = clock_to_q(device_models::lean(&kit, "tt").unwrap(), "lean", SLEWS.to_vec(), LOADS.to_vec());
    let whole = clock_to_q(device_models::whole(&kit, Set::Combined, "tt").unwrap(), "whole", SLEWS.to_vec(), LOADS.to_vec());
    for (a, b) in lean.iter().zip(&whole) {
        assert!(((a - b) / b).abs() <= 5e-4, "lean {a:e} against whole {b:e}");
    }
}

/// The first point of the same bench, alone in its deck.
fn first_point(models: Models, folder: &str) -> Outcome {
    let mut group = bench_group(models, SLEWS.to_vec(), LOADS.to_vec());
    let request = group.propose().unwrap().remove(0);
    let scratch = std::env::temp_dir().join(format!("imsettle-models-{folder}-{}", std::process::id()));
    let deck = DeckJob { template: request.template, setup: request.setup, points: vec![request.point], folder: scratch.clone() };
    let outcome = Ngspice.run(&deck).unwrap().outcomes.remove(0);
    std::fs::remove_dir_all(&scratch).unwrap();
    outcome
}

/// The same for the discrete set at one point, because its whole section takes about 25 s to load.
#[test]
fn lean_discrete_models_equal_the_whole_section() {
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let lean = first_point(device_models::discrete(&kit, "tt").unwrap(), "discrete_lean");
    let whole = first_point(device_models::whole(&kit, Set::Discrete, "tt").unwrap(), "discrete_whole");
    let combined = first_point(device_models::lean(&kit, "tt").unwrap(), "discrete_combined");
    assert_eq!(lean.len(), 4);
    for (name, a) in &lean {
        let (b, c) = (whole[name], combined[name]);
        assert!(((a - b) / b).abs() <= 5e-4, "{name}: lean {a:e} against whole {b:e}");
        // the sets differ by more than the bound, so the comparison above can tell them apart
        assert!(((a - c) / c).abs() > 5e-4, "{name}: discrete {a:e} against combined {c:e}");
    }
}
