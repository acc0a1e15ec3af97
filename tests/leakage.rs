use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::PathBuf;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{DeckJob, Engine, Ngspice, Simulator};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::liberty::Axes;
use imsettle::measure::{Bench, pins::Leakage};
use imsettle::device_models;
use imsettle::netlist::{Kind, Netlist};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The leakage bench of a cell at a corner, on the first clock arc and the first load of its grid.
fn leakage(corner: &str, cell: &str, scratch: &PathBuf) -> Leakage {
    let root = root();
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, corner).unwrap();
    let shipped = KitLibrary::read(&kit.liberty(&corner.name)).unwrap();
    let models = device_models::lean(&kit, &corner.process).unwrap();
    let netlist = Netlist::locate(&root, &kit, Kind::Extracted, cell).unwrap();
    let bench = Bench::new(corner, shipped.header.clone(), models, netlist, scratch.join("netlists"), Cell::load(&root, cell).unwrap()).unwrap();
    let arc = bench.cell.arcs[0].clone();
    let grid = shipped.table(cell, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise", Axes::SlewLoad).unwrap().table;
    Leakage::new(&bench, &Template::load(&root, "leakage_state").unwrap(), &Template::load(&root, "leakage").unwrap(), grid.index_2[0]).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("imsettle-leakage-{name}-{}", std::process::id()))
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CarriedState {
    cell: String,
    corner: String,
    clock_high: bool,
    data_high: bool,
    stored: bool,
    voltages: BTreeMap<String, f64>,
}

/// At ff the Newton iteration from the voltages of state !CLK&D&Q of dfxtp_2 needs more than the
/// default 100 iterations, and ngspice's fallbacks start again from zero and store the other level.
#[test]
fn the_ff_state_that_lost_its_level_keeps_it() {
    let path = root().join("tests/cases/leakage/dfxtp_2_ff_not_clk_d_q.toml");
    let case: CarriedState = toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let folder = scratch("carried");
    let bench = leakage(&case.corner, &case.cell, &folder);
    let levels = [("CLK".to_string(), case.clock_high), ("D".to_string(), case.data_high)].into();
    let index = bench.index(&levels, case.stored).unwrap();
    let mut voltages = BTreeMap::new();
    for (k, net) in bench.nets().iter().enumerate() {
        let volts = case.voltages.get(net).unwrap_or_else(|| panic!("{}: no voltage of {net}", path.display()));
        voltages.insert(format!("node_{k}"), *volts);
    }
    assert_eq!(voltages.len(), case.voltages.len(), "{} names a net that the bench does not carry", path.display());

    let request = bench.operating_point(index, &voltages).unwrap();
    let deck = DeckJob { template: request.template, setup: request.setup, points: vec![request.point], folder: folder.join("operating_point") };
    let outcome = Ngspice.run(&deck).unwrap().outcomes.pop().unwrap();
    let state = bench.state(index, &outcome).unwrap();
    assert_eq!(state.when, "!CLK&D&Q");
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Every leakage state of the flop and the latch keeps its stored level at the slow and the fast
/// corner; the typical corner runs in the characterisation and in the latch test.
#[test]
fn every_state_keeps_its_level_at_ss_and_ff() {
    let folder = scratch("corners");
    for corner in ["ss_100C_1v60", "ff_n40C_1v95"] {
        for (cell, states) in [("sky130_fd_sc_hd__dfxtp_2", 8), ("sky130_fd_sc_hd__dlxtp_1", 6)] {
            let mut bench = leakage(corner, cell, &folder);
            Engine::new(Ngspice, 2, folder.join(corner).join(cell), None).run(&mut [&mut bench]).unwrap_or_else(|error| panic!("{cell} at {corner}: {error:#}"));
            assert_eq!(bench.finish().unwrap().len(), states, "{cell} at {corner}");
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
