// Stub: the cell size reader of the kit LEF goes here.
use anyhow::{Result, bail};
use std::path::Path;

/// Width and height of a MACRO in microns.
pub fn macro_size(path: &Path, cell: &str) -> Result<(f64, f64)> {
    bail!("{}: no size read for {cell}: the LEF reader is not built", path.display())
}
