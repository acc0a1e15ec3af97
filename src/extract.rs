use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::{Command, Stdio};

use crate::interrupt::write_whole;
use crate::kit::Kit;
use crate::netlist;

const SCRIPT: &str = include_str!("../tcl/extract.tcl");

/// Runs Magic on the kit layout of every cell and writes FOLDER/CELL.spice.
pub fn extract(kit: &Kit, cells: &[String], folder: &Path) -> Result<()> {
    let plain_path = kit.plain_netlist();
    let plain = fs::read_to_string(&plain_path).with_context(|| format!("{}: cannot read the kit netlist", plain_path.display()))?;

    // KIT INPUTS
    let mut jobs = Vec::new();
    for cell in cells {
        let layout = kit.layout(cell);
        if !layout.is_file() {
            bail!("{}: no layout of {cell} in the kit", layout.display());
        }
        let reference = netlist::subcircuit(&plain, cell).with_context(|| format!("{}: no subcircuit {cell}", plain_path.display()))?;
        jobs.push((cell, layout, reference));
    }

    let version = magic_version()?;
    fs::create_dir_all(folder).with_context(|| format!("{}: cannot create the netlist folder", folder.display()))?;

    for (cell, layout, reference) in jobs {
        let scratch = Path::new("build").join("extract").join(cell);
        let raw = run_magic(kit, cell, &layout, &scratch)?;
        let raw_path = scratch.join(format!("{cell}.spice"));
        let generator = format!("imsettle extract (tcl/extract.tcl, Magic {version})");
        let settled = settle(&raw, cell, reference, &generator).with_context(|| format!("{}: Magic's netlist of {cell}", raw_path.display()))?;

        let target = folder.join(format!("{cell}.spice"));
        write_whole(&target, settled.text.as_bytes())?;
        let order = if settled.reordered { ", ports put in the kit's order" } else { "" };
        println!("{}: {} devices, {} capacitors{order}", target.display(), settled.devices, settled.capacitors);
    }
    Ok(())
}

/// Magic's version as `magic --version` prints it (8.3.629).
pub fn magic_version() -> Result<String> {
    let output = Command::new("magic")
        .arg("--version")
        .stdin(Stdio::null())
        .output()
        .context("cannot run magic; it must be on PATH")?;
    let version = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || version.is_empty() || version.contains(char::is_whitespace) {
        bail!("magic --version gave no version ({}): {}", output.status, String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(version)
}

fn run_magic(kit: &Kit, cell: &str, layout: &Path, scratch: &Path) -> Result<String> {
    if scratch.exists() {
        fs::remove_dir_all(scratch).with_context(|| format!("{}: cannot clear the scratch folder", scratch.display()))?;
    }
    fs::create_dir_all(scratch).with_context(|| format!("{}: cannot create the scratch folder", scratch.display()))?;
    let scratch = fs::canonicalize(scratch)?;
    let script = scratch.join("extract.tcl");
    fs::write(&script, SCRIPT).with_context(|| format!("{}: cannot write", script.display()))?;

    // Magic reads commands from standard input once the script ends, so give it none.
    let output = Command::new("magic")
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(kit.magic_rc())
        .arg(&script)
        .env("IMSETTLE_LAYOUT", layout)
        .env("IMSETTLE_FOLDER", &scratch)
        .current_dir(&scratch)
        .stdin(Stdio::null())
        .output()
        .context("cannot run magic; it must be on PATH")?;

    let log = scratch.join("magic.log");
    let mut transcript = output.stdout.clone();
    transcript.extend_from_slice(&output.stderr);
    fs::write(&log, &transcript).with_context(|| format!("{}: cannot write", log.display()))?;
    if !output.status.success() {
        bail!("magic failed on {cell} ({}); see {}: {}", output.status, log.display(), String::from_utf8_lossy(&output.stderr).trim());
    }

    let path = scratch.join(format!("{cell}.spice"));
    if !path.is_file() {
        bail!("magic wrote no netlist of {cell} (no {}); see {}", path.display(), log.display());
    }
    fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))
}

/// A netlist of Magic's, checked against the kit and put in a fixed form.
#[derive(Debug)]
pub struct Settled {
    pub text: String,
    pub devices: usize,
    pub capacitors: usize,
    pub reordered: bool,
}

/// Checks Magic's netlist of `cell` against the kit's subcircuit and gives the text to commit.
pub fn settle(raw: &str, cell: &str, reference: &str, generator: &str) -> Result<Settled> {
    let body = netlist::subcircuit(raw, cell).with_context(|| format!("no subcircuit {cell}"))?;
    let magic_cards = cards(body, line_of(raw, body));

    // ELEMENTS
    let mut capacitors = 0;
    for (line, card) in &magic_cards {
        match card.chars().next().map(|first| first.to_ascii_uppercase()) {
            Some('R') => bail!("line {line}: a resistor in a C-only extraction: {card}"),
            Some('C') => capacitors += 1,
            Some('X' | 'M' | '.' | '*') | None => {}
            Some(_) => bail!("line {line}: an element that a C-only extraction does not make: {card}"),
        }
    }
    if capacitors == 0 {
        bail!("{cell} has no capacitors");
    }

    let found = device_models(&magic_cards);
    let expected = device_models(&cards(reference, 1));
    if found != expected {
        bail!("{cell} has devices {} but the kit netlist has {}", describe(&found), describe(&expected));
    }

    // FIXED FORM
    let (text, magic_order) = order_ports(raw, cell, &netlist::ports(reference, cell).unwrap_or_default())?;
    let text = sort_capacitors(&text, cell)?;
    let mut header = format!("* Generated by {generator}: C-only extraction of {cell}.mag, capacitors sorted by their nodes and renumbered");
    if let Some(order) = &magic_order {
        header.push_str(&format!(", .subckt ports put in the kit netlist's order (Magic wrote {})", order.join(" ")));
    }
    Ok(Settled {
        text: format!("{header}\n{text}"),
        devices: found.values().sum(),
        capacitors,
        reordered: magic_order.is_some(),
    })
}

/// Rewrites the .subckt line of `cell` in the kit's port order, and gives Magic's order if it differed.
pub fn order_ports(text: &str, cell: &str, kit_order: &[String]) -> Result<(String, Option<Vec<String>>)> {
    let order = netlist::ports(text, cell).with_context(|| format!("no subcircuit {cell}"))?;
    if kit_order.is_empty() {
        bail!("the kit netlist gives no ports for {cell}");
    }
    let mut sorted_magic = order.clone();
    let mut sorted_kit = kit_order.to_vec();
    sorted_magic.sort();
    sorted_kit.sort();
    if sorted_magic != sorted_kit {
        bail!("{cell} has ports {} but the kit netlist has {}", order.join(" "), kit_order.join(" "));
    }
    if order == kit_order {
        return Ok((text.to_string(), None));
    }

    // Ports are net names, so only the .subckt card changes.
    let body = netlist::subcircuit(text, cell).with_context(|| format!("no subcircuit {cell}"))?;
    let start = offset_of(text, body);
    let mut end = start;
    for (number, line) in body.split_inclusive('\n').enumerate() {
        if number > 0 && !line.trim_start().starts_with('+') {
            break;
        }
        end += line.len();
    }
    let card = format!(".subckt {cell} {}\n", kit_order.join(" "));
    Ok((format!("{}{card}{}", &text[..start], &text[end..]), Some(order)))
}

/// Sorts the capacitor cards of `cell` by their nodes and value and numbers them from C0.
///
/// Magic writes coupling capacitors in the order of a hash table keyed on memory addresses,
/// which changes from run to run, so this gives a re-extraction the same bytes.
pub fn sort_capacitors(text: &str, cell: &str) -> Result<String> {
    let body = netlist::subcircuit(text, cell).with_context(|| format!("no subcircuit {cell}"))?;
    let start = offset_of(text, body);
    let lines: Vec<&str> = body.split_inclusive('\n').collect();

    let is_capacitor = |line: &str| line.starts_with(['C', 'c']);
    let Some(first) = lines.iter().position(|line| is_capacitor(line)) else { return Ok(text.to_string()) };
    let count = lines[first..].iter().take_while(|line| is_capacitor(line)).count();
    if lines[first + count..].iter().any(|line| is_capacitor(line) || line.starts_with('+')) {
        bail!("the capacitors of {cell} are not in one block of single-line cards");
    }

    let mut rest: Vec<&str> = lines[first..first + count]
        .iter()
        .map(|line| line.trim_end().split_once(char::is_whitespace).map_or("", |(_, rest)| rest.trim_start()))
        .collect();
    rest.sort();
    let block: String = rest.iter().enumerate().map(|(index, rest)| format!("C{index} {rest}\n")).collect();

    let before: String = lines[..first].concat();
    let after: String = lines[first + count..].concat();
    Ok(format!("{}{before}{block}{after}{}", &text[..start], &text[start + body.len()..]))
}

/// Cards of a subcircuit with continuation lines joined, each with the line number it starts on.
fn cards(body: &str, first_line: usize) -> Vec<(usize, String)> {
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (number, line) in body.lines().enumerate() {
        let trimmed = line.trim();
        match (trimmed.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some((_, card))) => {
                card.push(' ');
                card.push_str(rest.trim());
            }
            _ => cards.push((first_line + number, trimmed.to_string())),
        }
    }
    cards
}

/// Byte offset of `part`, a slice of `text`.
fn offset_of(text: &str, part: &str) -> usize {
    part.as_ptr() as usize - text.as_ptr() as usize
}

fn line_of(text: &str, part: &str) -> usize {
    text[..offset_of(text, part)].matches('\n').count() + 1
}

fn device_models(cards: &[(usize, String)]) -> BTreeMap<String, usize> {
    let mut models = BTreeMap::new();
    for (_, card) in cards {
        if card.starts_with(['X', 'x', 'M', 'm']) {
            let model = card.split_whitespace().rfind(|word| !word.contains('=')).unwrap_or("");
            *models.entry(model.to_string()).or_insert(0) += 1;
        }
    }
    models
}

fn describe(models: &BTreeMap<String, usize>) -> String {
    let total: usize = models.values().sum();
    let each: Vec<String> = models.iter().map(|(model, count)| format!("{count} {model}")).collect();
    format!("{total} ({})", each.join(", "))
}
