use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use imsettle::fit::{CLOCK, DATA, Metastability, Point, fit, mtbf, read_csv, write_csv};

const CASES: &str = "tests/cases/metastability";

fn tclsh(arguments: &[&Path]) -> Output {
    Command::new("tclsh").arg("tcl/mtbf.tcl").args(arguments).output().expect("tclsh is needed to run tcl/mtbf.tcl")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("imsettle-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn relative(value: f64, expected: f64) -> f64 {
    ((value - expected) / expected).abs()
}

/// Each printed line against its row: names, the written MTBF, and the recomputed one within 1e-9.
fn check_recomputed(path: &Path) {
    let rows = read_csv(path).unwrap();
    let output = tclsh(&[path]);
    assert!(output.status.success(), "{}: {}", path.display(), String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), rows.len(), "{text}");
    for (line, row) in lines.iter().zip(&rows) {
        let fields: Vec<&str> = line.split(' ').collect();
        assert_eq!(fields.len(), 5, "{line}");
        assert_eq!((fields[0], fields[1]), (row.cell.as_str(), row.edge.as_str()));
        let [recomputed, written, difference] = [fields[2], fields[3], fields[4]].map(|field| field.parse::<f64>().unwrap_or_else(|_| panic!("{line}")));
        assert_eq!(written, row.mtbf, "{line}");
        assert!(relative(recomputed, row.mtbf) <= 1e-9, "{line}");
        assert!(difference <= 1e-9, "{line}");
        let ours = mtbf(row.tau, row.t0, row.settling, CLOCK, DATA).unwrap();
        assert!(relative(recomputed, ours) <= 1e-9, "{line}: {ours:e} here");
    }
}

#[test]
fn tclsh_recomputes_the_mtbf_of_the_case_file() {
    check_recomputed(&Path::new(CASES).join("two_edges.csv"));
}

#[test]
fn a_file_from_the_writer_is_recomputed_alike() {
    let folder = scratch("mtbf-written");
    let path = folder.join("metastability.csv");
    let mut rows = Vec::new();
    for (edge, tau, settled) in [("rise", 24.9e-12, 341e-12), ("fall", 19.3e-12, 298e-12)] {
        let points: Vec<Point> = (0..=12).map(|k| 1e-15 * 10f64.powf(k as f64 / 3.0)).map(|distance| Point { distance, delay: settled + tau * (1.0 + 30e-12 / distance).ln() }).collect();
        let fit = fit(&points, settled).unwrap();
        rows.push(Metastability::new("sky130_fd_sc_hd__dfxtp_2", edge, -50e-12, &fit, settled, 102e-12, 17.3e-12).unwrap());
    }
    write_csv(&path, &rows).unwrap();
    check_recomputed(&path);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_garbled_case_fails_in_tclsh_and_in_the_reader() {
    let path = Path::new(CASES).join("missing_tau.csv");
    let output = tclsh(&[&path]);
    assert_eq!(output.status.code(), Some(1));
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("line 3: tau \"\" is not a number"), "{message}");
    let error = format!("{:#}", read_csv(&path).unwrap_err());
    assert!(error.contains("missing_tau.csv") && error.contains("line 3: tau"), "{error}");
}

#[test]
fn garbled_variants_fail_in_tclsh() {
    let good = fs::read_to_string(Path::new(CASES).join("two_edges.csv")).unwrap();
    let lines: Vec<&str> = good.lines().collect();
    let field = |line: usize, column: usize, value: &str| {
        let mut rows: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
        let mut fields: Vec<&str> = lines[line - 1].split(',').collect();
        fields[column] = value;
        rows[line - 1] = fields.join(",");
        rows.join("\n") + "\n"
    };
    let variants = [
        ("header", field(1, 4, "t0"), "line 1"),
        ("short", format!("{}\n{}\n", lines[0], lines[1].rsplit_once(',').unwrap().0), "line 2: 12 columns"),
        ("unparsed", field(2, 3, "2.3e-11x"), "line 2: tau"),
        ("not_a_number", field(3, 9, "NaN"), "line 3: S"),
        ("octal", field(2, 11, "010"), "line 2: fo4"),
        ("blank", field(3, 4, " 7.8e-5"), "line 3: T0"),
        ("negative_tau", field(2, 3, "-2.3e-11"), "line 2: tau and T0"),
        ("edge", field(3, 1, "falling"), "line 3"),
        ("overflow", field(2, 9, "3.2e-8"), "line 2: MTBF"),
        ("no_rows", format!("{}\n", lines[0]), "no rows"),
        ("empty", String::new(), "line 1"),
    ];
    let folder = scratch("mtbf-garbled");
    for (name, text, expected) in variants {
        let path = folder.join(format!("{name}.csv"));
        fs::write(&path, text).unwrap();
        let output = tclsh(&[&path]);
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {}", String::from_utf8_lossy(&output.stdout));
        assert!(message.contains(expected), "{name}: {message}");
        assert!(output.stdout.is_empty(), "{name}");
    }
    let missing = folder.join("missing.csv");
    assert_eq!(tclsh(&[&missing]).status.code(), Some(1));
    assert_eq!(tclsh(&[]).status.code(), Some(1));
    fs::remove_dir_all(&folder).unwrap();
}
