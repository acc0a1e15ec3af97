use std::path::PathBuf;
use std::sync::Arc;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{Engine, Ngspice};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::liberty::Axes;
use imsettle::measure::{Bench, clock_to_q::{ClockToQ, Drive}, pins, pulse_width::PulseWidth};
use imsettle::device_models;
use imsettle::netlist::{Kind, Netlist};
use imsettle::search::RESOLUTION;

const CELL: &str = "sky130_fd_sc_hd__dlxtp_1";

fn parts() -> (PathBuf, KitLibrary, Bench, PathBuf) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, "tt_025C_1v80").unwrap();
    let shipped = KitLibrary::read(&kit.liberty(&corner.name)).unwrap();
    let models = device_models::lean(&kit, &corner.process).unwrap();
    let netlist = Netlist::locate(&root, &kit, Kind::Extracted, CELL).unwrap();
    let scratch = std::env::temp_dir().join(format!("imsettle-latch-{}", std::process::id()));
    let bench = Bench::new(corner, shipped.header.clone(), models, netlist, scratch.join("netlists"), Cell::load(&root, CELL).unwrap()).unwrap();
    (root, shipped, bench, scratch)
}

fn normal(when: &str) -> Vec<String> {
    let mut parts: Vec<String> = when.split('&').map(|part| part.trim().to_string()).collect();
    parts.sort();
    parts
}

/// The leakage states are the six of the kit and keep their level, each pin moves from six states
/// that hold their level, the data arc follows D with the enable high, and the enable pulse at the
/// first slew is bracketed to 0.1 ps.
#[test]
fn every_latch_bench_runs_on_dlxtp_1() {
    let (root, shipped, bench, scratch) = parts();
    let grid = shipped.table(CELL, "Q", "GATE", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap().table;
    let (slew, load) = (grid.index_1[0], grid.index_2[0]);
    let template = |name: &str| Arc::new(Template::load(&root, name).unwrap());

    let mut capacitance = pins::Capacitance::new(&bench, &template("pin_capacitance"), slew, load).unwrap();
    let mut leakage = pins::Leakage::new(&bench, &template("leakage_state"), &template("leakage"), load).unwrap();

    let data = &bench.cell.arcs[1];
    let drive = Drive::of(data, &bench.function).unwrap();
    let data_grid = shipped.table(CELL, "Q", "D", "combinational", "cell_rise", Axes::SlewLoad).unwrap().table;
    let mut arc = ClockToQ::new(&bench, template(drive.template()), data, data_grid.index_1[..2].to_vec(), data_grid.index_2[..2].to_vec(), slew).unwrap();

    let pulse_grid = shipped.table(CELL, "GATE", "GATE", "min_pulse_width", "rise_constraint", Axes::Related).unwrap().table;
    let mut width = PulseWidth::new(&bench, template("pulse_width"), &bench.cell.pulses[0], pulse_grid.index_1[..1].to_vec(), slew, grid.index_2[1]).unwrap();

    Engine::new(Ngspice, 2, scratch.join("runs"), None).run(&mut [&mut capacitance, &mut leakage, &mut arc, &mut width]).unwrap();

    let theirs: Vec<Vec<String>> = shipped.leakage(CELL).unwrap().iter().map(|(when, _)| normal(when)).collect();
    let mut ours: Vec<Vec<String>> = leakage.finish().unwrap().iter().map(|state| normal(&state.when)).collect();
    let mut expected = theirs.clone();
    ours.sort();
    expected.sort();
    assert_eq!(ours, expected);

    let found = capacitance.finish().unwrap();
    assert_eq!(found.iter().map(|pin| pin.states.len()).collect::<Vec<_>>(), [6, 6]);
    for pin in &found {
        println!("{} rise {:.4} fF fall {:.4} fF", pin.pin, pin.rise * 1e15, pin.fall * 1e15);
    }

    let tables = arc.finish().unwrap();
    for (name, table) in &tables.tables {
        println!("D->Q {name} {:?}", table.values);
    }
    assert_eq!((tables.related_pin.as_str(), tables.timing_type.as_str()), ("D", "combinational"));

    let widths = width.finish().unwrap();
    for search in &widths.searches {
        println!("pulse at slew {:e}: Q {} kept after {:.2} ps, lost after {:.2} ps", search.slew, if search.output_rising { "rising" } else { "falling" }, search.width * 1e12, search.failed * 1e12);
        assert!(search.failed < search.width && search.width - search.failed < RESOLUTION);
    }
    assert_eq!(widths.table.values[0][0], widths.searches.iter().map(|search| search.width).fold(f64::MIN, f64::max));
    std::fs::remove_dir_all(&scratch).unwrap();
}
