// Stub: the nom reader of the Liberty grammar goes here.
use super::Header;
use crate::table::Table;
use anyhow::{Result, bail};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Text(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<Value>,
    /// name ( values ) rather than name : value
    pub complex: bool,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug)]
pub struct KitLibrary {
    pub path: PathBuf,
    pub root: Group,
    pub header: Header,
}

impl KitLibrary {
    pub fn read(path: &Path) -> Result<KitLibrary> {
        bail!("{}: the Liberty reader is not built", path.display())
    }

    pub fn table(&self, _cell: &str, _pin: &str, _related_pin: &str, _timing_type: &str, _name: &str) -> Result<Table> {
        bail!("not built")
    }

    pub fn capacitance(&self, _cell: &str, _pin: &str, _attribute: &str) -> Result<f64> {
        bail!("not built")
    }

    pub fn leakage(&self, _cell: &str) -> Result<Vec<(String, f64)>> {
        bail!("not built")
    }
}
