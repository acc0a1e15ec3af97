use std::path::Path;

use imsettle::kit::Kit;
use imsettle::kit::lef::macro_size;

fn cells() -> &'static Path {
    Path::new("tests/cases/lef/cells.lef")
}

fn garbled() -> &'static Path {
    Path::new("tests/cases/lef/garbled.lef")
}

fn error(path: &Path, cell: &str) -> String {
    format!("{:#}", macro_size(path, cell).unwrap_err())
}

#[test]
fn reads_the_size_of_the_named_macro_only() {
    assert_eq!(macro_size(cells(), "buf_1").unwrap(), (1.38, 2.72));
    assert_eq!(macro_size(cells(), "buf_10").unwrap(), (9.66, 2.72));
}

#[test]
fn a_small_positive_width_and_an_attached_semicolon_are_read() {
    assert_eq!(macro_size(cells(), "thin").unwrap(), (0.005, 2.72));
}

#[test]
fn a_site_size_is_not_a_macro_size() {
    assert_eq!(error(cells(), "unithd"), "tests/cases/lef/cells.lef: no MACRO unithd");
}

#[test]
fn an_absent_macro_is_named() {
    assert_eq!(error(cells(), "buf"), "tests/cases/lef/cells.lef: no MACRO buf");
}

#[test]
fn a_garbled_size_names_the_file_and_line() {
    for (cell, line) in [("no_by", 3), ("no_number", 6), ("zero_width", 9), ("negative_height", 12), ("trailing", 15)] {
        let message = error(garbled(), cell);
        assert!(message.starts_with(&format!("tests/cases/lef/garbled.lef:{line}: garbled SIZE of MACRO {cell}")), "{message}");
    }
}

#[test]
fn a_second_size_a_missing_size_a_second_macro_and_a_missing_end_are_refused() {
    assert_eq!(error(garbled(), "two_sizes"), "tests/cases/lef/garbled.lef:19: a second SIZE in MACRO two_sizes");
    assert_eq!(error(garbled(), "no_size"), "tests/cases/lef/garbled.lef:21: MACRO no_size has no SIZE");
    assert_eq!(error(garbled(), "twice"), "tests/cases/lef/garbled.lef:27: MACRO twice again (first at line 24)");
    assert_eq!(error(garbled(), "unended"), "tests/cases/lef/garbled.lef:30: MACRO unended has no END unended");
}

#[test]
fn a_missing_file_is_refused() {
    let message = error(Path::new("tests/cases/lef/nokit.lef"), "buf_1");
    assert!(message.starts_with("tests/cases/lef/nokit.lef: cannot read the LEF"), "{message}");
}

#[test]
fn dfxtp_2_in_the_kit_lef() {
    let kit = Kit::from_env().expect("the kit is needed to read its LEF");
    let (width, height) = macro_size(&kit.lef(), "sky130_fd_sc_hd__dfxtp_2").unwrap();
    assert_eq!((width, height), (7.82, 2.72));
    assert!((width * height - 21.2704).abs() < 1e-9);
    assert!(format!("{:#}", macro_size(&kit.lef(), "sky130_fd_sc_hd__nokit_1").unwrap_err()).ends_with("no MACRO sky130_fd_sc_hd__nokit_1"));
}
