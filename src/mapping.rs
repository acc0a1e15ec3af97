use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::libraries::CornerLibraries;

pub const SCRIPT: &str = "yosys/map.tcl";

/// A design of the mapping gate, with the number of registers that Yosys must find in it and the
/// cell that each of them must become.
#[derive(Debug, Clone, Copy)]
pub struct Design {
    pub source: &'static str,
    pub top: &'static str,
    pub registers: usize,
    pub cell: &'static str,
}

pub const SYNCHRONIZER: Design = Design { source: "yosys/synchronizer.v", top: "synchronizer", registers: 2, cell: "sky130_fd_sc_hd__dfxtp_2" };
pub const LATCH: Design = Design { source: "yosys/latch.v", top: "latch", registers: 1, cell: "sky130_fd_sc_hd__dlxtp_1" };
pub const RESET_FLOP: Design = Design { source: "yosys/reset_flop.v", top: "reset_flop", registers: 1, cell: "sky130_fd_sc_hd__dfrtp_1" };
pub const SET_FLOP: Design = Design { source: "yosys/set_flop.v", top: "set_flop", registers: 1, cell: "sky130_fd_sc_hd__dfsbp_1" };

/// Every design that verify maps, whatever cells the run names.
pub const DESIGNS: [Design; 4] = [SYNCHRONIZER, LATCH, RESET_FLOP, SET_FLOP];

/// The libraries that every design is mapped onto: all of the corner, once the cell of each design
/// is found among them.
pub fn libraries(corner: &CornerLibraries) -> Result<Vec<PathBuf>> {
    for design in &DESIGNS {
        corner.of(design.cell, &format!("{} ({})", design.source, design.top))?;
    }
    Ok(corner.paths())
}

/// One register of the design: its internal cell before mapping and the cell it became.
#[derive(Debug, Clone, PartialEq)]
pub struct Register {
    pub instance: String,
    pub net: String,
    pub before: String,
    pub after: String,
    pub pass: bool,
}

/// Maps a design onto the libraries read together with Yosys, and tells for each register whether
/// it became the design's cell. A run that fails, prints anything unparsed or leaves a storage
/// cell unmapped is an error.
pub fn map(root: &Path, design: &Design, libraries: &[PathBuf]) -> Result<Vec<Register>> {
    if libraries.is_empty() {
        bail!("{}: no Liberty file to map onto", design.source);
    }
    let script = root.join(SCRIPT);
    let source = root.join(design.source);
    for file in [&script, &source].into_iter().chain(libraries) {
        if !file.is_file() {
            bail!("{}: no such file for the mapping of {}", file.display(), design.top);
        }
    }

    // Yosys splits the -p text into words itself, with no quoting that the script would see unchanged.
    let mut words = vec![script.display().to_string(), design.top.to_string(), source.display().to_string()];
    words.extend(libraries.iter().map(|library| library.display().to_string()));
    if let Some(word) = words.iter().find(|word| word.chars().any(|c| c.is_whitespace() || "\"'\\;#".contains(c))) {
        bail!("{word}: a path given to Yosys must not hold white space, quotes, backslashes, semicolons or #");
    }

    // A short TMPDIR, because abc can hang on a long one should the script ever run it.
    let output = crate::interrupt::output(Command::new("yosys").arg("-q").arg("-p").arg(format!("tcl {}", words.join(" "))).env("TMPDIR", "/tmp").stdin(Stdio::null()))
        .context("cannot run yosys; it must be on PATH")?;
    let stdout = String::from_utf8(output.stdout).with_context(|| format!("{}: Yosys printed text that is not UTF-8", design.top))?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    if !output.status.success() {
        let errors: Vec<&str> = stderr.lines().filter(|line| line.starts_with("ERROR")).collect();
        let said = if errors.is_empty() { stderr.trim().lines().last().unwrap_or("nothing on stderr") } else { &errors.join("; ") };
        let status = output.status.code().map_or("a signal".to_string(), |code| format!("status {code}"));
        bail!("{}: Yosys stopped with {status} mapping onto {}: {said}; registers before mapping: {}", design.source, names(libraries), registers_before(&stdout));
    }

    let registers = parse(&stdout, design.cell).with_context(|| format!("{}: Yosys mapping onto {}", design.source, names(libraries)))?;
    if registers.len() != design.registers {
        bail!("{}: Yosys found {} registers, the design holds {}", design.source, registers.len(), design.registers);
    }
    Ok(registers)
}

fn names(libraries: &[PathBuf]) -> String {
    libraries.iter().map(|library| library.display().to_string()).collect::<Vec<_>>().join(", ")
}

/// The register lines printed before a failed mapping, for its error message.
fn registers_before(stdout: &str) -> String {
    let listed: Vec<String> = stdout
        .lines()
        .filter_map(|line| line.strip_prefix("register "))
        .map(|rest| {
            let words: Vec<&str> = rest.splitn(3, ' ').collect();
            match words[..] {
                [instance, kind, net] => format!("{kind} {instance} (net {net})"),
                _ => rest.to_string(),
            }
        })
        .collect();
    if listed.is_empty() { "none printed".to_string() } else { listed.join(", ") }
}

/// Reads what yosys/map.tcl printed: a `register` line for each storage cell before mapping,
/// a `cell` line for each cell after it, an `unmapped` line for each storage cell left, and the
/// counts of all three on the closing `done` line.
pub fn parse(text: &str, expected: &str) -> Result<Vec<Register>> {
    let mut before: Vec<(String, String, String)> = Vec::new();
    let mut cells: Vec<(String, String)> = Vec::new();
    let mut unmapped: Vec<String> = Vec::new();
    let mut done = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if done.is_some() {
            bail!("line {number} follows the done line: {line}");
        }
        let (keyword, rest) = line.split_once(' ').with_context(|| format!("line {number} is not a mapping line: {line}"))?;
        match keyword {
            "register" | "unmapped" => {
                let words: Vec<&str> = rest.splitn(3, ' ').collect();
                let [instance, kind, net] = words[..] else { bail!("line {number} has no instance, type and net: {line}") };
                if instance.is_empty() || kind.is_empty() || net.trim().is_empty() {
                    bail!("line {number} has an empty field: {line}");
                }
                if keyword == "register" {
                    before.push((instance.into(), kind.into(), net.into()));
                } else {
                    unmapped.push(format!("{kind} {instance} (net {net})"));
                }
            }
            "cell" => {
                let words: Vec<&str> = rest.split(' ').collect();
                let [instance, kind] = words[..] else { bail!("line {number} is not an instance and a type: {line}") };
                if instance.is_empty() || kind.is_empty() {
                    bail!("line {number} has an empty field: {line}");
                }
                if cells.iter().any(|(known, _)| known == instance) {
                    bail!("line {number} names instance {instance} a second time");
                }
                cells.push((instance.into(), kind.into()));
            }
            "done" => {
                let counts: Vec<usize> = rest.split(' ').map(|word| word.parse::<usize>()).collect::<Result<_, _>>().with_context(|| format!("line {number} holds no three counts: {line}"))?;
                let [registers, all, left] = counts[..] else { bail!("line {number} holds no three counts: {line}") };
                done = Some((registers, all, left));
            }
            _ => bail!("line {number} is not a mapping line: {line}"),
        }
    }

    // COUNTS AGAINST LINES
    let Some((registers, all, left)) = done else { bail!("the output ends before its done line, after {} lines", text.lines().count()) };
    for (what, counted, listed) in [("registers", registers, before.len()), ("cells", all, cells.len()), ("unmapped storage cells", left, unmapped.len())] {
        if counted != listed {
            bail!("Yosys counted {counted} {what} and listed {listed}");
        }
    }
    if !unmapped.is_empty() {
        bail!("left unmapped: {}", unmapped.join(", "));
    }
    if before.is_empty() {
        bail!("the design holds no register");
    }

    // EACH REGISTER AFTER MAPPING
    before
        .into_iter()
        .map(|(instance, kind, net)| {
            let (_, after) = cells.iter().find(|(known, _)| *known == instance).with_context(|| format!("register {instance} (net {net}) is gone after mapping"))?;
            Ok(Register { pass: after == expected, after: after.clone(), instance, net, before: kind })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const DFXTP_2: &str = "sky130_fd_sc_hd__dfxtp_2";

    #[test]
    fn a_good_synchronizer_run_maps_both_flops() {
        let registers = parse(include_str!("../tests/cases/mapping/synchronizer.out"), DFXTP_2).unwrap();
        let nets: Vec<&str> = registers.iter().map(|register| register.net.as_str()).collect();
        assert_eq!(nets, ["sync_out", "meta"]);
        assert!(registers.iter().all(|register| register.pass && register.before == "$_DFF_P_" && register.after == DFXTP_2));
    }

    #[test]
    fn another_cell_is_returned_as_a_miss() {
        let registers = parse(include_str!("../tests/cases/mapping/synchronizer.out"), "sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert!(registers.iter().all(|register| !register.pass));
        let text = "register a $_DFF_P_ meta\nregister b $_DFF_P_ sync_out\ncell a sky130_fd_sc_hd__dfxtp_1\ncell b sky130_fd_sc_hd__dfxtp_2\ndone 2 2 0\n";
        let pass: Vec<bool> = parse(text, DFXTP_2).unwrap().iter().map(|register| register.pass).collect();
        assert_eq!(pass, [false, true]);
        let text = "register a $_DFF_P_ meta\nregister b $_DFF_P_ sync_out\ncell a sky130_fd_sc_hd__dfxtp_2\ncell b sky130_fd_sc_hd__dfxtp_1\ndone 2 2 0\n";
        let pass: Vec<bool> = parse(text, DFXTP_2).unwrap().iter().map(|register| register.pass).collect();
        assert_eq!(pass, [true, false]);
    }

    /// The latch output was captured from yosys/map.tcl run with `dfflibmap -map-only` against the
    /// dfxtp_2 library, which leaves the latch in place instead of stopping.
    #[test]
    fn a_latch_left_unmapped_fails_with_its_name() {
        let error = parse(include_str!("../tests/cases/mapping/latch_left.out"), "sky130_fd_sc_hd__dlxtp_1").unwrap_err().to_string();
        assert!(error.contains("left unmapped") && error.contains("$_DLATCH_P_") && error.contains("net q"), "{error}");
    }

    #[test]
    fn a_reset_flop_on_the_set_cell_is_a_miss() {
        let text = include_str!("../tests/cases/mapping/reset_flop_on_dfsbp_1.out");
        let registers = parse(text, RESET_FLOP.cell).unwrap();
        assert_eq!(registers.len(), 1);
        let register = &registers[0];
        assert!(!register.pass && register.before == "$_DFF_PN0_" && register.after == SET_FLOP.cell && register.net == "q", "{register:?}");
        assert!(parse(text, SET_FLOP.cell).unwrap()[0].pass);
    }

    /// Captured as the latch case was, with the reset flop against the dfxtp_2 and dlxtp_1 case libraries.
    #[test]
    fn a_reset_flop_left_unmapped_fails_with_its_name() {
        let error = parse(include_str!("../tests/cases/mapping/reset_flop_left.out"), RESET_FLOP.cell).unwrap_err().to_string();
        assert!(error.contains("left unmapped") && error.contains("$_DFF_PN0_") && error.contains("net q"), "{error}");
    }

    #[test]
    fn counts_must_match_the_lines() {
        let good = include_str!("../tests/cases/mapping/synchronizer.out");
        for done in ["done 3 2 0", "done 2 1 0", "done 2 2 1"] {
            let text = good.replace("done 2 2 0", done);
            assert!(parse(&text, DFXTP_2).is_err(), "{done}");
        }
        let missing = good.replace("cell $auto$ff.cc:337:slice$4 sky130_fd_sc_hd__dfxtp_2\n", "").replace("done 2 2 0", "done 2 1 0");
        let error = parse(&missing, DFXTP_2).unwrap_err().to_string();
        assert!(error.contains("gone after mapping") && error.contains("meta"), "{error}");
    }

    #[test]
    fn a_garbled_or_cut_output_fails() {
        let good = include_str!("../tests/cases/mapping/synchronizer.out");
        let cases = [
            good.replace("done 2 2 0", "done 2 two 0"),
            good.replace("done 2 2 0", "done 2 2"),
            good.replace("done 2 2 0", "done 2 2 0 0"),
            good.replace("done 2 2 0", "done -2 2 0"),
            good.replace("done 2 2 0\n", ""),
            good.replace("register $auto$ff.cc:337:slice$4 $_DFF_P_ meta", "register $auto$ff.cc:337:sli"),
            good.replace("cell $auto$ff.cc:337:slice$5 sky130_fd_sc_hd__dfxtp_2", "cell $auto$ff.cc:337:slice$5 sky130_fd_sc_hd__dfxtp_2 extra"),
            good.replace("cell $auto$ff.cc:337:slice$4", "cell $auto$ff.cc:337:slice$5"),
            format!("Warning: something\n{good}"),
            format!("{good}\n"),
            format!("{good}done 2 2 0\n"),
            String::new(),
        ];
        for text in cases {
            assert!(parse(&text, DFXTP_2).is_err(), "{text}");
        }
    }

    #[test]
    fn a_design_without_registers_fails() {
        assert!(parse("cell a $_NOT_\ndone 0 1 0\n", DFXTP_2).unwrap_err().to_string().contains("no register"));
    }
}
