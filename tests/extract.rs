use std::fs;
use std::path::{Path, PathBuf};

use imsettle::extract::{extract, order_ports, settle, sort_capacitors};
use imsettle::kit::Kit;

const GENERATOR: &str = "imsettle extract (tests/extract.rs)";

fn case(name: &str) -> String {
    let path = Path::new("tests/cases/extract").join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn kit_ports() -> Vec<String> {
    ["A", "VGND", "VNB", "VPB", "VPWR", "X"].map(String::from).to_vec()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("imsettle-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    folder
}

// RE-EXTRACTION

#[test]
fn reextraction_of_dfxtp_2_equals_the_committed_netlist() {
    let kit = Kit::from_env().expect("the kit is needed to re-extract");
    let folder = scratch("extract");
    let cell = "sky130_fd_sc_hd__dfxtp_2";
    extract(&kit, &[cell.to_string()], &folder).expect("Magic extraction of dfxtp_2");

    let fresh = fs::read(folder.join(format!("{cell}.spice"))).unwrap();
    let committed = fs::read(Path::new("netlists").join(format!("{cell}.spice"))).unwrap();
    assert!(fresh == committed, "a re-extraction of {cell} differs from netlists/{cell}.spice");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_cell_without_layout_is_refused() {
    let kit = Kit::from_env().expect("the kit is needed to look for the layout");
    let folder = scratch("nokit");
    let error = extract(&kit, &["sky130_fd_sc_hd__nokit_1".to_string()], &folder).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("no layout of sky130_fd_sc_hd__nokit_1"), "{message}");
    assert!(message.contains("sky130_fd_sc_hd__nokit_1.mag"), "{message}");
    assert!(!folder.exists());
}

// PORTS

#[test]
fn ports_in_another_order_are_put_in_the_kit_order() {
    let (text, magic) = order_ports(&case("swapped.spice"), "buf", &kit_ports()).unwrap();
    assert_eq!(text, case("swapped.ok"));
    assert_eq!(magic.unwrap().join(" "), "X A VGND VPWR VNB VPB");
}

#[test]
fn a_continued_subckt_card_is_rewritten_whole() {
    let (text, magic) = order_ports(&case("wrapped.spice"), "buf", &kit_ports()).unwrap();
    assert_eq!(text, case("wrapped.ok"));
    assert!(magic.is_some());
}

#[test]
fn ports_in_the_kit_order_are_left_alone() {
    let text = case("swapped.ok");
    let (same, magic) = order_ports(&text, "buf", &kit_ports()).unwrap();
    assert_eq!(same, text);
    assert!(magic.is_none());
}

#[test]
fn a_missing_or_extra_port_is_refused() {
    let missing = case("swapped.spice").replace(".subckt buf X A VGND VPWR VNB VPB", ".subckt buf X A VGND VPWR VNB");
    assert!(order_ports(&missing, "buf", &kit_ports()).is_err());
    let extra = case("swapped.spice").replace(".subckt buf X A VGND VPWR VNB VPB", ".subckt buf X A VGND VPWR VNB VPB B");
    assert!(order_ports(&extra, "buf", &kit_ports()).is_err());
    let renamed = case("swapped.spice").replace(".subckt buf X A VGND VPWR VNB VPB", ".subckt buf Y A VGND VPWR VNB VPB");
    assert!(order_ports(&renamed, "buf", &kit_ports()).is_err());
    assert!(order_ports(&case("swapped.spice"), "nokit", &kit_ports()).is_err());
}

// CAPACITORS

#[test]
fn capacitors_in_either_order_give_the_same_text() {
    let first = sort_capacitors(&case("swapped.spice"), "buf").unwrap();
    let second = sort_capacitors(&case("shuffled.spice"), "buf").unwrap();
    assert_eq!(first, second);
    assert!(first.contains("C0 A VNB 0.13301f\nC1 A a_27_47# 0.0476f\n"));
}

#[test]
fn capacitors_out_of_one_block_are_refused() {
    let split = case("swapped.spice").replace("C2 VGND X 0.09986f\n", "").replace(".ends", "C2 VGND X 0.09986f\n.ends");
    assert!(sort_capacitors(&split, "buf").is_ok());
    let apart = case("swapped.spice").replace("C1 A a_27_47# 0.0476f\n", "* apart\n").replace(".ends", "C5 A a_27_47# 0.0476f\n.ends");
    assert!(sort_capacitors(&apart, "buf").is_err());
}

// SETTLED NETLIST

#[test]
fn a_settled_netlist_names_its_generator_and_the_reordering() {
    let kit = case("kit.spice");
    let settled = settle(&case("shuffled.spice"), "buf", &kit, GENERATOR).unwrap();
    assert_eq!(settled.text, case("settled.ok"));
    assert_eq!((settled.devices, settled.capacitors, settled.reordered), (4, 5, true));

    let again = settle(&case("swapped.spice"), "buf", &kit, GENERATOR).unwrap();
    assert_eq!(again.text, settled.text);
}

#[test]
fn one_capacitor_is_enough_and_none_is_refused() {
    let kit = case("kit.spice");
    let mut text = case("swapped.spice");
    for line in ["C1 A a_27_47# 0.0476f\n", "C2 VGND X 0.09986f\n", "C3 X VNB 0.0961f\n", "C4 A VNB 0.13301f\n"] {
        text = text.replace(line, "");
    }
    assert_eq!(settle(&text, "buf", &kit, GENERATOR).unwrap().capacitors, 1);
    let none = text.replace("C0 VPWR X 0.12759f\n", "");
    let message = format!("{:#}", settle(&none, "buf", &kit, GENERATOR).unwrap_err());
    assert!(message.contains("no capacitors"), "{message}");
}

#[test]
fn a_resistor_is_refused_with_its_line() {
    let text = case("swapped.spice").replace("C4 A VNB 0.13301f\n", "C4 A VNB 0.13301f\nR0 X X.1 12.5\n");
    let message = format!("{:#}", settle(&text, "buf", &case("kit.spice"), GENERATOR).unwrap_err());
    assert!(message.contains("line 13") && message.contains("resistor"), "{message}");
}

#[test]
fn a_device_more_or_less_or_of_another_model_is_refused() {
    let kit = case("kit.spice");
    let x3 = "X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15\n";
    let fewer = case("swapped.spice").replace(x3, "");
    let more = case("swapped.spice").replace(x3, &format!("{x3}{}", x3.replace("X3", "X4")));
    let other = case("swapped.spice").replace(x3, &x3.replace("pfet_01v8_hvt", "pfet_01v8"));
    for text in [fewer, more, other] {
        let message = format!("{:#}", settle(&text, "buf", &kit, GENERATOR).unwrap_err());
        assert!(message.contains("the kit netlist has 4"), "{message}");
    }
}

#[test]
fn a_netlist_without_the_cell_is_refused() {
    let text = case("swapped.spice").replace(".subckt buf", ".subckt other");
    assert!(settle(&text, "buf", &case("kit.spice"), GENERATOR).is_err());
}
