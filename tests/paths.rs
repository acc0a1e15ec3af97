use std::path::{Path, PathBuf};
use std::sync::Arc;

use imsettle::cell::Cell;
use imsettle::corner;
use imsettle::deck::Template;
use imsettle::engine::{Engine, Ngspice};
use imsettle::kit::{Kit, liberty::KitLibrary};
use imsettle::liberty::Axes;
use imsettle::libraries::{self, CornerLibraries};
use imsettle::measure::Bench;
use imsettle::measure::timed_path::{self, CELLS, FLOP, LATCH, RESET, SET, TimedPath};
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

/// The case libraries of the four cells, with made-up constant tables.
fn cases(root: &Path, cells: &[&str]) -> Vec<PathBuf> {
    cells.iter().map(|cell| root.join("tests/cases/mapping").join(format!("{cell}.lib"))).collect()
}

const ALL: [&str; 4] = ["dfxtp_2", "dlxtp_1", "dfrtp_1", "dfsbp_1"];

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
    assert_eq!(arrivals.len(), 8);
    let at = |pin: &str, rising: bool| arrivals.iter().find(|arrival| arrival.pin == pin && arrival.rising == rising).unwrap().seconds;
    for rising in [true, false] {
        assert!(at("U2/D", rising) > 0.0 && at("L1/Q", rising) > at("U2/D", rising) && at("S1/D", rising) > 0.0, "{arrivals:?}");
        assert_eq!(at("L1/Q", rising), at("U3/D", rising));
    }
    assert!(folder.join("timed_paths.tcl").is_file() && folder.join("timed_paths.log").is_file());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_corner_without_the_latch_fails_to_link() {
    let root = root();
    let flops: Vec<PathBuf> = committed(&root).into_iter().filter(|library| !library.to_string_lossy().contains("dlxtp")).collect();
    assert!(!flops.is_empty());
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
    let benches: Vec<Bench> = CELLS.iter().map(|cell| bench(cell.name)).collect();
    let slew = clock_slew(&root);

    let sta = paths::run(&root, &committed(&root), slew, timed_path::PERIOD, &folder).unwrap();
    let setup = timed_path::setup(&benches.iter().collect::<Vec<_>>()).unwrap();
    let mut path = TimedPath::new(&benches[0], Arc::new(Template::load(&root, "timed_path").unwrap()), setup, slew);
    Engine::new(Ngspice, 1, folder.join("runs"), None).run(&mut [&mut path]).unwrap();
    let rows = paths::compare(&sta, &path.finish().unwrap()).unwrap();
    for row in &rows {
        println!("{}: OpenSTA {:e} s, ngspice {:e} s", row.item, row.value, row.reference);
    }
    assert_eq!(rows.len(), 8);
    assert!(rows.iter().all(|row| row.pass), "{rows:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}

/// The constant tables give every place an arrival of its own, so a pin or edge read from the wrong
/// path shows.
#[test]
fn opensta_times_the_design_on_the_case_libraries() {
    let root = root();
    let folder = scratch("cases");
    let mut reversed = ALL;
    reversed.reverse();
    for order in [ALL, reversed] {
        let arrivals = paths::run(&root, &cases(&root, &order), 1.22474e-10, timed_path::PERIOD, &folder).unwrap();
        let at = |pin: &str, rising: bool| arrivals.iter().find(|arrival| arrival.pin == pin && arrival.rising == rising).unwrap().seconds;
        for (pin, rise, fall) in [("U2/D", 0.3e-9, 0.35e-9), ("L1/Q", 0.55e-9, 0.56e-9), ("U3/D", 0.55e-9, 0.56e-9), ("S1/D", 0.4e-9, 0.45e-9)] {
            assert!((at(pin, true) - rise).abs() < 1e-18 && (at(pin, false) - fall).abs() < 1e-18, "{pin}: {arrivals:?}");
        }
        assert_eq!(arrivals.len(), 8);
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_corner_without_the_reset_or_set_flop_fails_to_link() {
    let root = root();
    for (left_out, cell) in [("dfrtp_1", RESET), ("dfsbp_1", SET)] {
        let others: Vec<&str> = ALL.into_iter().filter(|name| *name != left_out).collect();
        let error = format!("{:#}", paths::run(&root, &cases(&root, &others), 1.22474e-10, timed_path::PERIOD, &scratch(left_out)).unwrap_err());
        assert!(error.contains("OpenSTA stopped") && error.contains(&format!("paths.tcl: no library holds {cell}")) && !error.contains(FLOP) && !error.contains(LATCH), "{error}");
        std::fs::remove_dir_all(scratch(left_out)).unwrap();
    }
}

/// A corner whose libraries miss a cell of the path fails before OpenSTA runs, naming the cell.
#[test]
fn a_cell_of_the_path_without_a_library_fails() {
    let root = root();
    let folder = scratch("corner");
    let (built, committed) = (folder.join("built"), folder.join("committed"));
    for missing in [FLOP, LATCH, RESET, SET] {
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&built).unwrap();
        std::fs::create_dir_all(&committed).unwrap();
        for (short, library) in ALL.iter().zip(cases(&root, &ALL)) {
            let full = format!("sky130_fd_sc_hd__{short}");
            if full != missing {
                std::fs::copy(library, committed.join(format!("{full}.lib"))).unwrap();
            }
        }
        let corner = CornerLibraries::choose(&built, &committed, &[]).unwrap();
        let error = format!("{:#}", paths::libraries(&corner).unwrap_err());
        assert!(error.contains(paths::DESIGN) && error.contains(&format!("{missing}.lib")), "{error}");
    }
    std::fs::copy(&cases(&root, &["dfsbp_1"])[0], committed.join(format!("{SET}.lib"))).unwrap();
    let corner = CornerLibraries::choose(&built, &committed, &[]).unwrap();
    assert_eq!(paths::libraries(&corner).unwrap().len(), 4);
    std::fs::remove_dir_all(&folder).unwrap();
}
