use std::path::PathBuf;
use std::sync::Arc;

use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{Engine, Ngspice};
use imsettle::kit::Kit;
use imsettle::measure::fo4::{self, Chain, INVERTER, Ring, ring_check};
use imsettle::device_models;
use imsettle::netlist::{Kind, Netlist};

/// FO4 of the chain at tt, and the period of the ring against it.
#[test]
fn ring_period_agrees_with_the_chain_fo4() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, "tt_025C_1v80").unwrap();
    let models = device_models::lean(&kit, &corner.process).unwrap();
    let netlist = Netlist::locate(&root, &kit, Kind::Extracted, INVERTER).unwrap();
    let scratch = std::env::temp_dir().join(format!("imsettle-fo4-ring-{}", std::process::id()));
    let setup = fo4::setup(&corner, &models, &netlist, &scratch).unwrap();

    let mut chain = Chain::new(&corner, Arc::new(Template::load(&root, "fo4_chain").unwrap()), setup.clone());
    Engine::new(Ngspice, 1, scratch.join("runs"), None).run(&mut [&mut chain]).unwrap();
    let found = chain.finish().unwrap();
    println!("FO4 at {}: rise {:e} s, fall {:e} s, mean {:e} s", corner.name, found.rise, found.fall, found.fo4);

    let mut ring = Ring::new(&corner, Arc::new(Template::load(&root, "fo4_ring").unwrap()), setup, found.fo4).unwrap();
    Engine::new(Ngspice, 1, scratch.join("runs"), None).run(&mut [&mut ring]).unwrap();
    let period = ring.finish().unwrap();
    println!("ring of {} stages: period {:e} s, {:.4} times 2 x stages x FO4", ring.stages, period, period / (2.0 * ring.stages as f64 * found.fo4));

    ring_check(period, ring.stages, found.fo4).unwrap();
    std::fs::remove_dir_all(&scratch).unwrap();
}
