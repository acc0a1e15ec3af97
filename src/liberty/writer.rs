// Stub: the Liberty writer goes here.
use super::Library;
use anyhow::{Result, bail};

pub fn write(_library: &Library) -> Result<String> {
    bail!("the Liberty writer is not built")
}
