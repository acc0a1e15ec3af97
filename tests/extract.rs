use std::fs;
use std::path::{Path, PathBuf};

use imsettle::extract::{check_file, compare_devices, extract, micrometres, order_ports, settle, sort_capacitors};
use imsettle::kit::Kit;
use imsettle::netlist::subcircuit;

const GENERATOR: &str = "imsettle extract (tests/extract.rs)";
const CELLS: [&str; 7] = [
    "sky130_fd_sc_hd__dfxtp_2",
    "sky130_fd_sc_hd__dfrtp_1",
    "sky130_fd_sc_hd__sdfxtp_4",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dfsbp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__inv_1",
];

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
    for written in ["ext", "spice"] {
        let beside = kit.layout(cell).with_extension(written);
        assert!(!beside.exists(), "Magic wrote {} into the kit", beside.display());
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_cell_unlike_the_kit_netlist_is_refused_and_nothing_is_written() {
    let kit = Kit::from_env().expect("the kit is needed to re-extract");
    let plain = fs::read_to_string(kit.plain_netlist()).unwrap();
    let inverter = subcircuit(&plain, "sky130_fd_sc_hd__inv_1").unwrap();
    let latch = subcircuit(&plain, "sky130_fd_sc_hd__dlxtp_1").unwrap().replacen("l=150000u", "l=300000u", 1);

    // A kit of links to the real layouts and Magic set-up, whose netlist has one longer transistor
    let root = scratch("otherkit");
    let library = root.join("sky130A").join("libs.ref").join("sky130_fd_sc_hd");
    fs::create_dir_all(library.join("spice")).unwrap();
    fs::write(library.join("spice").join("sky130_fd_sc_hd.spice"), format!("{inverter}{latch}")).unwrap();
    std::os::unix::fs::symlink(kit.reference().join("mag"), library.join("mag")).unwrap();
    std::os::unix::fs::symlink(kit.root.join("libs.tech"), root.join("sky130A").join("libs.tech")).unwrap();
    let other = Kit { root: root.join("sky130A") };

    let folder = root.join("netlists");
    let cells = ["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__dlxtp_1".to_string()];
    let message = format!("{:#}", extract(&other, &cells, &folder).unwrap_err());
    assert!(message.contains("sky130_fd_sc_hd__dlxtp_1.spice: Magic's netlist of sky130_fd_sc_hd__dlxtp_1"), "{message}");
    assert!(
        message.ends_with("has 18 transistors and the kit netlist has 18: missing sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3; extra sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"),
        "{message}"
    );
    assert!(!folder.exists(), "a refused extraction wrote {}", folder.display());
    fs::remove_dir_all(&root).unwrap();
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
    let expected = [
        "buf has 3 transistors and the kit netlist has 4: missing sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "buf has 5 transistors and the kit netlist has 4: extra sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "buf has 4 transistors and the kit netlist has 4: missing sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15; extra sky130_fd_pr__pfet_01v8 w=1 l=0.15",
    ];
    for (text, expected) in [fewer, more, other].iter().zip(expected) {
        let message = format!("{:#}", settle(text, "buf", &kit, GENERATOR).unwrap_err());
        assert!(message.ends_with(expected), "{message}");
    }
}

// TRANSISTORS AGAINST THE KIT

#[test]
fn lengths_in_micrometres_or_with_a_scale_factor_are_equal() {
    for text in ["0.42", "420000u", "420000U", "0.00042k", "420000000000000f", "0.42e0"] {
        assert_eq!(micrometres(text).unwrap(), 0.42, "{text}");
    }
    assert_eq!(micrometres("1e+06u").unwrap(), 1.0);
    assert_eq!(micrometres("150000u").unwrap(), 0.15);
    assert_eq!(micrometres("0.001").unwrap(), 0.001);
}

#[test]
fn lengths_written_in_metres_are_refused_at_the_kit_scale() {
    // ngspice multiplies these by the scale of 1u as well, so they would simulate as picometres
    for text in ["4.2e-07", "4.2E-7", "420n", "1.5e-07", "0.00099"] {
        assert!(micrometres(text).is_err(), "{text}");
    }
}

#[test]
fn a_length_that_does_not_parse_is_refused() {
    for text in ["", "u", "0.42x", "0.42um", "-0.42", "0", "0u", "{w}", "1e", "1e+u", "0.4.2", "1e400", "0.42 "] {
        let error = micrometres(text).unwrap_err();
        assert!(format!("{error:#}").contains(&format!("{text:?}")), "{text}: {error:#}");
    }
}

#[test]
fn a_length_or_width_of_another_value_is_refused_in_either_file() {
    let kit = case("kit.spice");
    let magic = case("swapped.spice");
    let x2 = "w=0.65 l=0.15";
    let long = magic.replace(x2, "w=0.65 l=0.3");
    let message = format!("{:#}", compare_devices(&long, "buf", &kit).unwrap_err());
    assert!(message.ends_with("missing sky130_fd_pr__nfet_01v8 w=0.65 l=0.15; extra sky130_fd_pr__nfet_01v8 w=0.65 l=0.3"), "{message}");

    let wide = kit.replace("w=650000u l=150000u", "w=1300000u l=150000u");
    let message = format!("{:#}", compare_devices(&magic, "buf", &wide).unwrap_err());
    assert!(message.ends_with("missing sky130_fd_pr__nfet_01v8 w=1.3 l=0.15; extra sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), "{message}");

    let metres = magic.replace(x2, "w=6.5e-07 l=1.5e-07");
    assert!(compare_devices(&metres, "buf", &kit).is_err());
}

#[test]
fn two_devices_more_or_less_of_one_kind_are_counted_in_either_file() {
    let kit = case("kit.spice");
    let magic = case("swapped.spice");
    let kit_x1 = "X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n";
    let magic_x1 = "X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15\n";
    let kit_three = kit.replace(kit_x1, &format!("{kit_x1}{}{}", kit_x1.replace("X1", "X4"), kit_x1.replace("X1", "X5")));
    let magic_three = magic.replace(magic_x1, &format!("{magic_x1}{}{}", magic_x1.replace("X1", "X4"), magic_x1.replace("X1", "X5")));

    let message = format!("{:#}", compare_devices(&magic, "buf", &kit_three).unwrap_err());
    assert!(message.ends_with("buf has 4 transistors and the kit netlist has 6: missing 2 of sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"), "{message}");
    let message = format!("{:#}", compare_devices(&magic_three, "buf", &kit).unwrap_err());
    assert!(message.ends_with("buf has 6 transistors and the kit netlist has 4: extra 2 of sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"), "{message}");
    assert_eq!(compare_devices(&magic_three, "buf", &kit_three).unwrap(), 6);
}

#[test]
fn a_device_card_that_cannot_be_read_is_refused_with_its_line() {
    let kit = case("kit.spice");
    let magic = case("swapped.spice");
    let cases = [
        ("w=0.42 l=0.15", "w=0.42", "line 4", "no l"),
        ("w=0.42 l=0.15", "l=0.15", "line 4", "no w"),
        ("w=0.42 l=0.15", "w=0.42 l=0.15 w=0.42", "line 4", "w is given twice"),
        ("w=0.42 l=0.15", "w=0.42 l=0.15 m=2", "line 4", "parameter m"),
        ("w=0.42 l=0.15", "w=0.42 l={len}", "line 4", "l={len}"),
        ("w=0.42 l=0.15", "w=0.42 l = 0.15", "line 4", "\"l\" is not a parameter"),
        ("X0 VGND A a_27_47# VNB", "X0 VGND A a_27_47#", "line 4", "four nodes"),
    ];
    for (old, new, line, says) in cases {
        let text = magic.replace(old, new);
        let message = format!("{:#}", compare_devices(&text, "buf", &kit).unwrap_err());
        assert!(message.contains(line) && message.contains(says), "{new}: {message}");
    }

    let garbled = kit.replace("w=420000u", "w=420000x");
    let message = format!("{:#}", compare_devices(&magic, "buf", &garbled).unwrap_err());
    assert!(message.contains("the kit's subcircuit buf") && message.contains("\"420000x\""), "{message}");
}

#[test]
fn every_committed_netlist_has_the_transistors_of_the_kit_netlist() {
    let kit = Kit::from_env().expect("the kit netlist is needed");
    let kit_path = kit.plain_netlist();
    let kit_text = fs::read_to_string(&kit_path).unwrap_or_else(|error| panic!("{}: {error}", kit_path.display()));

    let mut committed: Vec<String> = fs::read_dir("netlists").unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    committed.sort();
    let mut expected: Vec<String> = CELLS.iter().map(|cell| format!("{cell}.spice")).collect();
    expected.sort();
    assert_eq!(committed, expected, "netlists/ must hold exactly the netlists this test compares");

    let mut failures = Vec::new();
    for cell in CELLS {
        let path = Path::new("netlists").join(format!("{cell}.spice"));
        match check_file(&path, cell, &kit_path, &kit_text) {
            Ok(count) => assert!(count > 0, "{cell}: no transistors"),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn a_netlist_with_a_dropped_or_longer_device_fails_against_the_kit() {
    let kit = Kit::from_env().expect("the kit netlist is needed");
    let kit_path = kit.plain_netlist();
    let kit_text = fs::read_to_string(&kit_path).unwrap();
    let cell = "sky130_fd_sc_hd__dfxtp_2";
    let reference = subcircuit(&kit_text, cell).unwrap();

    let cases = [
        ("dropped.spice", "has 25 transistors and the kit netlist has 26: missing sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"),
        ("long.spice", "has 26 transistors and the kit netlist has 26: missing sky130_fd_pr__nfet_01v8 w=0.65 l=0.15; extra sky130_fd_pr__nfet_01v8 w=0.65 l=0.3"),
    ];
    for (name, says) in cases {
        let path = Path::new("tests/cases/extract").join(name);
        let message = format!("{:#}", check_file(&path, cell, &kit_path, &kit_text).unwrap_err());
        assert!(message.starts_with(&format!("{}: transistors of {cell}", path.display())), "{message}");
        assert!(message.ends_with(&format!("{cell} {says}")), "{message}");

        let message = format!("{:#}", settle(&case(name), cell, reference, GENERATOR).unwrap_err());
        assert!(message.ends_with(&format!("{cell} {says}")), "{message}");
    }
}

#[test]
fn a_missing_netlist_or_kit_subcircuit_is_refused() {
    let kit = case("kit.spice");
    let path = Path::new("tests/cases/extract/nokit.spice");
    let message = format!("{:#}", check_file(path, "buf", Path::new("tests/cases/extract/kit.spice"), &kit).unwrap_err());
    assert!(message.contains("nokit.spice: cannot read"), "{message}");
    let path = Path::new("tests/cases/extract/swapped.spice");
    let message = format!("{:#}", check_file(path, "nokit", Path::new("tests/cases/extract/kit.spice"), &kit).unwrap_err());
    assert!(message.contains("kit.spice: no subcircuit nokit"), "{message}");
    assert_eq!(check_file(path, "buf", Path::new("tests/cases/extract/kit.spice"), &kit).unwrap(), 4);
}

#[test]
fn a_netlist_without_the_cell_is_refused() {
    let text = case("swapped.spice").replace(".subckt buf", ".subckt other");
    assert!(settle(&text, "buf", &case("kit.spice"), GENERATOR).is_err());
}
