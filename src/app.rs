use anyhow::{Result, bail};
use std::path::{Path, PathBuf};

use crate::corner::{self, Corner};
use crate::kit::{self, Kit};
use crate::netlist::Kind;

pub struct Options {
    pub root: PathBuf,
    pub kit: Kit,
    pub corner: Corner,
    pub cells: Vec<String>,
    pub netlist: Kind,
    pub workers: usize,
}

impl Options {
    pub fn new(corner: &str, cells: &[String], netlist: Kind, workers: Option<usize>) -> Result<Options> {
        let root = std::env::current_dir()?;
        let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
        if workers == 0 {
            bail!("--workers must be at least 1");
        }
        Ok(Options {
            corner: corner::find(&root, corner)?,
            kit: Kit::from_env()?,
            cells: cells.iter().map(|cell| kit::full_name(cell)).collect(),
            netlist,
            workers,
            root,
        })
    }
}

pub fn extract(cells: &[String], folder: &Path) -> Result<()> {
    let kit = Kit::from_env()?;
    let cells: Vec<String> = cells.iter().map(|cell| kit::full_name(cell)).collect();
    crate::extract::extract(&kit, &cells, folder)
}

pub fn measure(_options: &Options) -> Result<()> {
    bail!("measure is not built")
}

pub fn model(_options: &Options) -> Result<()> {
    bail!("model is not built")
}

pub fn report(_options: &Options) -> Result<()> {
    bail!("report is not built")
}

pub fn verify(_options: &Options) -> Result<()> {
    bail!("verify is not built")
}

pub fn run(options: &Options) -> Result<()> {
    measure(options)?;
    model(options)?;
    report(options)?;
    verify(options)
}
