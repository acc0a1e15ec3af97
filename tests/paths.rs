use std::path::{Path, PathBuf};
use std::sync::Arc;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{Engine, Ngspice};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::liberty::Axes;
use imsettle::libraries;
use imsettle::measure::Bench;
use imsettle::measure::timed_path::{self, FLOP, LATCH, TimedPath};
use imsettle::device_models;
use imsettle::netlist::{Kind, Netlist};
use imsettle::paths;

const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn committed(root: &Path) -> Vec<PathBuf> {
    libraries::in_folder(&libraries::committed(root, CORNER)).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("imsettle-paths-{name}-{}", std::process::id()))
}

/// The clock slew that verify takes, read from the committed dfxtp_2 library.
fn clock_slew(root: &Path) -> f64 {
    let library = KitLibrary::read(&root.join("liberty").join(CORNER).join(format!("{FLOP}.lib"))).unwrap();
    let grid = library.table(FLOP, "Q", "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap().table;
    grid.index_1[timed_path::CLOCK_SLEW_INDEX]
}

#[test]
fn opensta_times_the_design_on_the_committed_libraries() {
    let root = root();
    let folder = scratch("committed");
    let arrivals = paths::run(&root, &committed(&root), clock_slew(&root), timed_path::PERIOD, &folder).unwrap();
    assert_eq!(arrivals.len(), 6);
    let at = |pin: &str, rising: bool| arrivals.iter().find(|arrival| arrival.pin == pin && arrival.rising == rising).unwrap().seconds;
    for rising in [true, false] {
        assert!(at("U2/D", rising) > 0.0 && at("L1/Q", rising) > at("U2/D", rising), "{arrivals:?}");
        assert_eq!(at("L1/Q", rising), at("U3/D", rising));
    }
    assert!(folder.join("timed_paths.tcl").is_file() && folder.join("timed_paths.log").is_file());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_corner_without_the_latch_fails_to_link() {
    let root = root();
    let flops: Vec<PathBuf> = committed(&root).into_iter().filter(|library| !library.to_string_lossy().contains("dlxtp")).collect();
    assert_eq!(flops.len(), 1);
    let error = format!("{:#}", paths::run(&root, &flops, clock_slew(&root), timed_path::PERIOD, &scratch("flops")).unwrap_err());
    assert!(error.contains("OpenSTA stopped") && error.contains(LATCH), "{error}");
}

#[test]
fn a_missing_library_fails_before_opensta_runs() {
    let root = root();
    let mut libraries = committed(&root);
    libraries.push(root.join("tests/cases/paths/nokit.lib"));
    let error = format!("{:#}", paths::run(&root, &libraries, clock_slew(&root), timed_path::PERIOD, &scratch("missing")).unwrap_err());
    assert!(error.contains("nokit.lib"), "{error}");
}

/// The whole gate on what is committed: OpenSTA on the committed libraries against ngspice on the
/// committed netlists.
#[test]
fn committed_libraries_time_the_path_within_ten_percent_of_ngspice() {
    let root = root();
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let corner = corner::find(&root, CORNER).unwrap();
    let models = device_models::lean(&kit, &corner.process).unwrap();
    let folder = scratch("gate");
    let bench = |cell: &str| {
        let header = KitLibrary::read(&root.join("liberty").join(CORNER).join(format!("{cell}.lib"))).unwrap().header;
        let netlist = Netlist::locate(&root, &kit, Kind::Extracted, cell).unwrap();
        Bench::new(corner.clone(), header, models.clone(), netlist, folder.join("netlists"), Cell::load(&root, cell).unwrap()).unwrap()
    };
    let (flop, latch) = (bench(FLOP), bench(LATCH));
    let slew = clock_slew(&root);

    let sta = paths::run(&root, &committed(&root), slew, timed_path::PERIOD, &folder).unwrap();
    let setup = timed_path::setup(&flop, &latch).unwrap();
    let mut path = TimedPath::new(&flop, Arc::new(Template::load(&root, "timed_path").unwrap()), setup, slew);
    Engine::new(Ngspice, 1, folder.join("runs"), None).run(&mut [&mut path]).unwrap();
    let rows = paths::compare(&sta, &path.finish().unwrap()).unwrap();
    for row in &rows {
        println!("{}: OpenSTA {:e} s, ngspice {:e} s", row.item, row.value, row.reference);
    }
    assert_eq!(rows.len(), 6);
    assert!(rows.iter().all(|row| row.pass), "{rows:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}
