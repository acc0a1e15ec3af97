use anyhow::{Context, Result, anyhow};
use std::path::Path;

/// Width and height of a MACRO in microns.
pub fn macro_size(path: &Path, cell: &str) -> Result<(f64, f64)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the LEF", path.display()))?;
    size_in(&text, cell).map_err(|error| match error.line {
        Some(line) => anyhow!("{}:{line}: {}", path.display(), error.message),
        None => anyhow!("{}: {}", path.display(), error.message),
    })
}

#[derive(Debug)]
struct LefError {
    line: Option<usize>,
    message: String,
}

fn at(line: usize, message: String) -> LefError {
    LefError { line: Some(line), message }
}

struct Found {
    line: usize,
    size: Option<(f64, f64)>,
    open: bool,
}

fn size_in(text: &str, cell: &str) -> std::result::Result<(f64, f64), LefError> {
    let mut found: Option<Found> = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        let open = found.as_mut().filter(|found| found.open);
        match (words.as_slice(), open) {
            (["MACRO", name, ..], _) if *name == cell => {
                if let Some(first) = &found {
                    return Err(at(number, format!("MACRO {cell} again (first at line {})", first.line)));
                }
                found = Some(Found { line: number, size: None, open: true });
            }
            (["END", name], Some(open)) if *name == cell => open.open = false,
            (["SIZE", ..], Some(open)) => {
                if open.size.is_some() {
                    return Err(at(number, format!("a second SIZE in MACRO {cell}")));
                }
                let size = parse_size(&words).ok_or_else(|| at(number, format!("garbled SIZE of MACRO {cell}: {}", line.trim())))?;
                open.size = Some(size);
            }
            _ => {}
        }
    }

    match found {
        None => Err(LefError { line: None, message: format!("no MACRO {cell}") }),
        Some(Found { line, open: true, .. }) => Err(at(line, format!("MACRO {cell} has no END {cell}"))),
        Some(Found { line, size: None, .. }) => Err(at(line, format!("MACRO {cell} has no SIZE"))),
        Some(Found { size: Some(size), .. }) => Ok(size),
    }
}

/// `SIZE w BY h ;` with both sides positive.
fn parse_size(words: &[&str]) -> Option<(f64, f64)> {
    let (width, height) = match words {
        ["SIZE", width, "BY", height, ";"] => (*width, *height),
        ["SIZE", width, "BY", height] => (*width, height.strip_suffix(';')?),
        _ => return None,
    };
    let width: f64 = width.parse().ok()?;
    let height: f64 = height.parse().ok()?;
    let valid = |value: f64| value.is_finite() && value > 0.0;
    (valid(width) && valid(height)).then_some((width, height))
}
