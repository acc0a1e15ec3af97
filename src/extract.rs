use anyhow::{Context, Result, bail};
use std::cmp::Ordering;
use std::fmt;
use std::fs;
use std::path::Path;
use std::process::{Command, Stdio};

use crate::interrupt::write_whole;
use crate::kit::{Kit, shift};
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

    // Every cell is settled before any is written, so a refused one leaves the folder as it was.
    let mut done = Vec::new();
    for (cell, layout, reference) in jobs {
        let scratch = Path::new("build").join("extract").join(cell);
        let raw = run_magic(kit, cell, &layout, &scratch)?;
        let raw_path = scratch.join(format!("{cell}.spice"));
        let generator = format!("imsettle extract (tcl/extract.tcl, Magic {version})");
        let settled = settle(&raw, cell, reference, &generator).with_context(|| format!("{}: Magic's netlist of {cell}", raw_path.display()))?;
        done.push((cell, settled));
    }

    fs::create_dir_all(folder).with_context(|| format!("{}: cannot create the netlist folder", folder.display()))?;
    for (cell, settled) in done {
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
    let output = crate::interrupt::output(
        Command::new("magic")
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(kit.magic_rc())
        .arg(&script)
        .env("IMSETTLE_LAYOUT", layout)
        .env("IMSETTLE_FOLDER", &scratch)
        .current_dir(&scratch)
        .stdin(Stdio::null()),
    )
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

    let devices = compare_devices(raw, cell, reference)?;

    // FIXED FORM
    let (text, magic_order) = order_ports(raw, cell, &netlist::ports(reference, cell).unwrap_or_default())?;
    let text = sort_capacitors(&text, cell)?;
    let mut header = format!("* Generated by {generator}: C-only extraction of {cell}.mag, capacitors sorted by their nodes and renumbered");
    if let Some(order) = &magic_order {
        header.push_str(&format!(", .subckt ports put in the kit netlist's order (Magic wrote {})", order.join(" ")));
    }
    Ok(Settled {
        text: format!("{header}\n{text}"),
        devices,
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

/// A transistor as the kit netlist and Magic's both give it, W and L in micrometres.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub model: String,
    pub width: f64,
    pub length: f64,
}

impl fmt::Display for Device {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} w={} l={}", self.model, self.width, self.length)
    }
}

/// Compares the transistors of `cell` in `text` with the kit's subcircuit: model, W and L of each,
/// as a multiset. Gives the number of transistors.
pub fn compare_devices(text: &str, cell: &str, reference: &str) -> Result<usize> {
    let body = netlist::subcircuit(text, cell).with_context(|| format!("no subcircuit {cell}"))?;
    let found = devices(body, line_of(text, body))?;
    let expected = devices(reference, 1).with_context(|| format!("the kit's subcircuit {cell}"))?;

    let mut missing = Vec::new();
    let mut extra = Vec::new();
    for device in distinct(&found, &expected) {
        let have = found.iter().filter(|other| *other == device).count();
        let want = expected.iter().filter(|other| *other == device).count();
        let count = have.abs_diff(want);
        let item = if count == 1 { device.to_string() } else { format!("{count} of {device}") };
        match have.cmp(&want) {
            Ordering::Less => missing.push(item),
            Ordering::Greater => extra.push(item),
            Ordering::Equal => {}
        }
    }
    if missing.is_empty() && extra.is_empty() {
        return Ok(found.len());
    }

    let mut differences = Vec::new();
    if !missing.is_empty() {
        differences.push(format!("missing {}", missing.join(", ")));
    }
    if !extra.is_empty() {
        differences.push(format!("extra {}", extra.join(", ")));
    }
    bail!("{cell} has {} transistors and the kit netlist has {}: {}", found.len(), expected.len(), differences.join("; "))
}

/// Compares the transistors of `cell` in a netlist file with the kit netlist.
pub fn check_file(path: &Path, cell: &str, kit_path: &Path, kit_text: &str) -> Result<usize> {
    let text = fs::read_to_string(path).with_context(|| format!("{}: cannot read the netlist of {cell}", path.display()))?;
    let reference = netlist::subcircuit(kit_text, cell).with_context(|| format!("{}: no subcircuit {cell}", kit_path.display()))?;
    compare_devices(&text, cell, reference).with_context(|| format!("{}: transistors of {cell} against {}", path.display(), kit_path.display()))
}

/// Transistor cards of a subcircuit, X or M, each with four nodes, a model, W and L.
pub fn devices(body: &str, first_line: usize) -> Result<Vec<Device>> {
    let mut devices = Vec::new();
    for (line, card) in cards(body, first_line) {
        if card.starts_with(['X', 'x', 'M', 'm']) {
            devices.push(device(&card).with_context(|| format!("line {line}: {card}"))?);
        }
    }
    Ok(devices)
}

fn device(card: &str) -> Result<Device> {
    let words: Vec<&str> = card.split_whitespace().collect();
    let named = words.iter().take_while(|word| !word.contains('=')).count();
    if named != 6 {
        bail!("a transistor card must give its name, four nodes and a model before its parameters");
    }

    let mut width = None;
    let mut length = None;
    for word in &words[6..] {
        let Some((name, value)) = word.split_once('=') else { bail!("{word:?} is not a parameter (name=value)") };
        let slot = match name.to_ascii_lowercase().as_str() {
            "w" => &mut width,
            "l" => &mut length,
            "ad" | "as" | "pd" | "ps" => continue,
            _ => bail!("parameter {name} is not one that the device comparison reads"),
        };
        if slot.is_some() {
            bail!("{name} is given twice");
        }
        *slot = Some(micrometres(value).with_context(|| format!("{name}={value}"))?);
    }
    Ok(Device {
        model: words[5].to_string(),
        width: width.context("no w")?,
        length: length.context("no l")?,
    })
}

/// A length in micrometres from a SPICE value, read as ngspice reads it under the kit's
/// `.option scale=1.0u`: 0.42 and 420000u are both 0.42 um. A value under a nanometre there
/// (4.2e-07, written as if in metres) is refused, because ngspice would simulate it as written.
pub fn micrometres(text: &str) -> Result<f64> {
    let value = spice_number(text).with_context(|| format!("{text:?} is not a SPICE number"))?;
    if !(value.is_finite() && value > 0.0) {
        bail!("{text:?} is not a positive length");
    }
    if value < 1e-3 {
        bail!("{text:?} is under a nanometre at the kit's scale of 1u");
    }
    Ok(value)
}

/// A number with an optional SPICE scale factor. Letters after the factor, which SPICE ignores,
/// are refused here.
fn spice_number(text: &str) -> Option<f64> {
    let bytes = text.as_bytes();
    let mut end = bytes.iter().take_while(|byte| byte.is_ascii_digit() || **byte == b'.').count();
    if matches!(bytes.get(end), Some(b'e' | b'E')) {
        let sign = usize::from(matches!(bytes.get(end + 1), Some(b'+' | b'-')));
        let digits = bytes[(end + 1 + sign).min(bytes.len())..].iter().take_while(|byte| byte.is_ascii_digit()).count();
        if digits > 0 {
            end += 1 + sign + digits;
        }
    }
    let mantissa: f64 = text[..end].parse().ok()?;
    let decades = match text[end..].to_ascii_lowercase().as_str() {
        "" => 0,
        "t" => 12,
        "g" => 9,
        "meg" => 6,
        "k" => 3,
        "m" => -3,
        "u" => -6,
        "n" => -9,
        "p" => -12,
        "f" => -15,
        _ => return None,
    };
    Some(shift(mantissa, decades))
}

/// Each device of either list once, in the order first seen.
fn distinct<'a>(first: &'a [Device], second: &'a [Device]) -> Vec<&'a Device> {
    let mut seen: Vec<&Device> = Vec::new();
    for device in first.iter().chain(second) {
        if !seen.contains(&device) {
            seen.push(device);
        }
    }
    seen
}
