use std::path::PathBuf;
use std::sync::Arc;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{Engine, Ngspice};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::measure::{Bench, clock_to_q::ClockToQ};
use imsettle::models::{self, Models};
use imsettle::netlist::{Kind, Netlist};

const CELL: &str = "sky130_fd_sc_hd__dfxtp_2";

fn clock_to_q(models: Models, folder: &str) -> Vec<f64> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, "tt_025C_1v80").unwrap();
    let shipped = KitLibrary::read(&kit.liberty(&corner.name)).unwrap();
    let netlist = Netlist::locate(&root, &kit, Kind::Extracted, CELL).unwrap();
    let bench = Bench::new(corner, shipped.header.clone(), models, netlist, root.join("build/netlists"), Cell::load(&root, CELL).unwrap()).unwrap();
    let template = Arc::new(Template::load(&root, "clock_to_q").unwrap());
    let arc = bench.cell.arcs[0].clone();
    // one grid cell away from the corners of the kit's grid, so both edges move real charge
    let mut group = ClockToQ::new(&bench, template, &arc, vec![0.0531329e-9, 0.122474e-9], vec![4.2314e-15, 12.3095e-15], 10e-12).unwrap();
    let scratch = std::env::temp_dir().join(format!("imsettle-models-{folder}-{}", std::process::id()));
    let mut engine = Engine::new(Ngspice, 2, scratch, None);
    engine.run(&mut [&mut group]).unwrap();
    let tables = group.finish().unwrap();
    tables.tables.iter().map(|(_, table)| table.values[0][0]).collect()
}

/// The lean set of model files must give what the whole section of the kit's library gives.
#[test]
fn lean_models_equal_the_whole_section() {
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let lean = clock_to_q(models::lean(&kit, "tt").unwrap(), "lean");
    let whole = clock_to_q(models::whole(&kit, "tt").unwrap(), "whole");
    for (a, b) in lean.iter().zip(&whole) {
        assert!(((a - b) / b).abs() <= 5e-4, "lean {a:e} against whole {b:e}");
    }
}
