// Stub: Magic extraction goes here.
use crate::kit::Kit;
use anyhow::{Result, bail};
use std::path::Path;

pub fn extract(_kit: &Kit, _cells: &[String], _folder: &Path) -> Result<()> {
    bail!("extraction is not built")
}
