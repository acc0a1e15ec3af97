use std::path::{Path, PathBuf};

use imsettle::device_models::Set;
use imsettle::kit::Kit;
use imsettle::libraries::{self, CornerLibraries};
use imsettle::mapping::{self, DESIGNS, LATCH, RESET_FLOP, SET_FLOP, SYNCHRONIZER};
use imsettle::netlist::{Kind, Netlist};

const DFXTP_2: &str = "sky130_fd_sc_hd__dfxtp_2";
const DLXTP_1: &str = "sky130_fd_sc_hd__dlxtp_1";
const DFRTP_1: &str = "sky130_fd_sc_hd__dfrtp_1";
const DFSBP_1: &str = "sky130_fd_sc_hd__dfsbp_1";
const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn committed(root: &Path) -> Vec<PathBuf> {
    libraries::in_folder(&libraries::committed(root, CORNER)).unwrap()
}

fn case(root: &Path, name: &str) -> PathBuf {
    root.join("tests/cases/mapping").join(name)
}

/// Case libraries of some of the four cells, named by their short names.
fn cases(root: &Path, cells: &[&str]) -> Vec<PathBuf> {
    cells.iter().map(|cell| case(root, &format!("{cell}.lib"))).collect()
}

const ALL: [&str; 4] = ["dfxtp_2", "dlxtp_1", "dfrtp_1", "dfsbp_1"];

#[test]
fn synchronizer_maps_both_flops_to_dfxtp_2() {
    let root = root();
    let registers = mapping::map(&root, &SYNCHRONIZER, &committed(&root)).unwrap();
    let mut nets: Vec<&str> = registers.iter().map(|register| register.net.as_str()).collect();
    nets.sort();
    assert_eq!(nets, ["meta", "sync_out"]);
    assert!(registers.iter().all(|register| register.pass && register.after == DFXTP_2), "{registers:?}");
}

#[test]
fn latch_maps_to_dlxtp_1_with_the_corner_read_together() {
    let root = root();
    let mut libraries = committed(&root);
    libraries.push(case(&root, "dlxtp_1.lib"));
    let registers = mapping::map(&root, &LATCH, &libraries).unwrap();
    assert_eq!(registers.len(), 1);
    assert_eq!((registers[0].net.as_str(), registers[0].before.as_str(), registers[0].after.as_str()), ("q", "$_DLATCH_P_", DLXTP_1));
    assert!(registers[0].pass);
}

#[test]
fn latch_without_a_latch_cell_fails_naming_it() {
    let root = root();
    let flops: Vec<PathBuf> = committed(&root).into_iter().filter(|library| !library.to_string_lossy().contains("dlxtp")).collect();
    assert!(!flops.is_empty());
    let error = format!("{:#}", mapping::map(&root, &LATCH, &flops).unwrap_err());
    assert!(error.contains("$_DLATCH_P_") && error.contains("net q"), "{error}");
}

#[test]
fn synchronizer_with_only_a_latch_library_fails() {
    let root = root();
    let error = format!("{:#}", mapping::map(&root, &SYNCHRONIZER, &[case(&root, "dlxtp_1.lib")]).unwrap_err());
    assert!(error.contains("$_DFF_P_") && error.contains("net meta") && error.contains("net sync_out"), "{error}");
}

#[test]
fn a_smaller_plain_flop_takes_the_synchronizer_and_misses() {
    let root = root();
    let mut libraries = committed(&root);
    libraries.push(case(&root, "small_flop.lib"));
    let registers = mapping::map(&root, &SYNCHRONIZER, &libraries).unwrap();
    assert_eq!(registers.len(), 2);
    assert!(registers.iter().all(|register| !register.pass && register.after == "small_flop"), "{registers:?}");
}

#[test]
fn a_missing_library_fails_before_yosys_runs() {
    let root = root();
    let error = format!("{:#}", mapping::map(&root, &SYNCHRONIZER, &[case(&root, "nokit.lib")]).unwrap_err());
    assert!(error.contains("nokit.lib"), "{error}");
}

/// A run of dfxtp_2 alone: its built library (here a copy of the committed one) shadows the committed
/// dfxtp_2, and the latch design maps onto the committed dlxtp_1.
#[test]
fn latch_of_a_run_of_dfxtp_2_alone_maps_onto_the_committed_dlxtp_1() {
    let root = root();
    let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
    let committed = libraries::committed(&root, CORNER);
    let built = std::env::temp_dir().join(format!("imsettle-mapping-built-{}", std::process::id()));
    std::fs::create_dir_all(&built).unwrap();
    std::fs::copy(committed.join(format!("{DFXTP_2}.lib")), built.join(format!("{DFXTP_2}.lib"))).unwrap();

    let corner = CornerLibraries::choose(&built, &committed, &[DFXTP_2.to_string()]).unwrap();
    corner.check_headers(|cell| Netlist::locate(&root, &kit, Kind::Extracted, cell), Set::Combined).unwrap();
    assert_eq!(corner.of(DFXTP_2, "synchronizer").unwrap().path, built.join(format!("{DFXTP_2}.lib")));
    let latch = corner.of(LATCH.cell, "latch").unwrap();
    assert!(!latch.built && latch.path == committed.join(format!("{DLXTP_1}.lib")), "{latch:?}");

    let registers = mapping::map(&root, &LATCH, &corner.paths()).unwrap();
    assert_eq!(registers.len(), 1);
    assert!(registers[0].pass && registers[0].after == DLXTP_1, "{registers:?}");
    std::fs::remove_dir_all(&built).unwrap();
}

#[test]
fn every_design_maps_onto_the_case_libraries_read_together() {
    let root = root();
    let before = [("synchronizer", "$_DFF_P_"), ("latch", "$_DLATCH_P_"), ("reset_flop", "$_DFF_PN0_"), ("set_flop", "$_DFF_PN1_")];
    let mut reversed = ALL;
    reversed.reverse();
    for order in [ALL, reversed] {
        for design in &DESIGNS {
            let registers = mapping::map(&root, design, &cases(&root, &order)).unwrap();
            let (_, kind) = before.iter().find(|(top, _)| *top == design.top).unwrap();
            assert_eq!(registers.len(), design.registers);
            assert!(registers.iter().all(|register| register.pass && register.after == design.cell && register.before == *kind), "{}: {registers:?}", design.top);
        }
    }
}

#[test]
fn reset_flop_without_dfrtp_1_takes_dfsbp_1_and_misses() {
    let root = root();
    let registers = mapping::map(&root, &RESET_FLOP, &cases(&root, &["dfxtp_2", "dlxtp_1", "dfsbp_1"])).unwrap();
    assert_eq!(registers.len(), 1);
    assert!(!registers[0].pass && registers[0].after == DFSBP_1 && registers[0].net == "q", "{registers:?}");
}

#[test]
fn set_flop_without_dfsbp_1_takes_dfrtp_1_and_misses() {
    let root = root();
    let registers = mapping::map(&root, &SET_FLOP, &cases(&root, &["dfxtp_2", "dlxtp_1", "dfrtp_1"])).unwrap();
    assert_eq!(registers.len(), 1);
    assert!(!registers[0].pass && registers[0].after == DFRTP_1, "{registers:?}");
}

#[test]
fn reset_and_set_flops_without_either_cell_fail_naming_the_register() {
    let root = root();
    for (design, kind) in [(RESET_FLOP, "$_DFF_PN0_"), (SET_FLOP, "$_DFF_PN1_")] {
        let error = format!("{:#}", mapping::map(&root, &design, &cases(&root, &["dfxtp_2", "dlxtp_1"])).unwrap_err());
        assert!(error.contains("Yosys stopped") && error.contains(kind) && error.contains("net q"), "{error}");
    }
}

#[test]
fn a_smaller_reset_flop_takes_the_reset_design_and_misses() {
    let root = root();
    let mut libraries = cases(&root, &ALL);
    libraries.push(case(&root, "small_reset_flop.lib"));
    let registers = mapping::map(&root, &RESET_FLOP, &libraries).unwrap();
    assert!(registers.len() == 1 && !registers[0].pass && registers[0].after == "small_reset_flop", "{registers:?}");
    // the set design keeps its own cell
    assert!(mapping::map(&root, &SET_FLOP, &libraries).unwrap()[0].pass);
}

/// A corner whose libraries miss one of the four cells fails on that cell's design, before Yosys runs.
#[test]
fn a_design_whose_cell_has_no_library_fails() {
    let root = root();
    let folder = std::env::temp_dir().join(format!("imsettle-mapping-corner-{}", std::process::id()));
    let (built, committed) = (folder.join("built"), folder.join("committed"));
    for (missing, design) in [(DFRTP_1, "yosys/reset_flop.v"), (DFSBP_1, "yosys/set_flop.v"), (DLXTP_1, "yosys/latch.v"), (DFXTP_2, "yosys/synchronizer.v")] {
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&built).unwrap();
        std::fs::create_dir_all(&committed).unwrap();
        for cell in ALL {
            let full = format!("sky130_fd_sc_hd__{cell}");
            if full != missing {
                std::fs::copy(case(&root, &format!("{cell}.lib")), committed.join(format!("{full}.lib"))).unwrap();
            }
        }
        let corner = CornerLibraries::choose(&built, &committed, &[]).unwrap();
        let error = format!("{:#}", mapping::libraries(&corner).unwrap_err());
        assert!(error.contains(design) && error.contains(&format!("{missing}.lib")), "{error}");
    }

    // all four present, the last one missing restored
    std::fs::copy(case(&root, "dfxtp_2.lib"), committed.join(format!("{DFXTP_2}.lib"))).unwrap();
    let corner = CornerLibraries::choose(&built, &committed, &[]).unwrap();
    assert_eq!(mapping::libraries(&corner).unwrap().len(), 4);
    std::fs::remove_dir_all(&folder).unwrap();
}
