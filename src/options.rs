use anyhow::{Result, bail};
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::corner::{self, Corner};
use crate::device_models;
use crate::engine::{Cache, Engine, Ngspice};
use crate::kit::{self, Kit, liberty::KitLibrary};
use crate::libraries::{self, CornerLibraries};
use crate::measure::Bench;
use crate::netlist::{Kind, Netlist};
use crate::progress;
use crate::results::{self, Fo4Results};

pub struct Options {
    pub root: PathBuf,
    pub kit: Kit,
    pub corner: Corner,
    pub cells: Vec<String>,
    pub netlist: Kind,
    pub models: device_models::Set,
    pub workers: usize,
}

impl Options {
    pub fn new(corner: &str, cells: &[String], netlist: Kind, models: device_models::Set, workers: Option<usize>) -> Result<Options> {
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
            models,
            workers,
            root,
        })
    }

    pub fn build(&self) -> PathBuf {
        self.models.build(&self.netlist.build(&self.root))
    }

    pub fn models(&self) -> Result<device_models::Models> {
        device_models::load(&self.kit, self.models, &self.corner.process)
    }

    pub fn results(&self, cell: &str) -> PathBuf {
        results::path(&self.build(), &self.corner.name, cell)
    }

    pub fn library(&self, cell: &str) -> PathBuf {
        self.built_libraries().join(format!("{cell}.lib"))
    }

    fn built_libraries(&self) -> PathBuf {
        self.build().join("lib").join(&self.corner.name)
    }

    /// The libraries that the mapping and timed paths read: the built ones of the cells of the run
    /// and the committed ones of every other cell, each from the netlist the project now holds for
    /// its cell and the models of the run.
    pub fn corner_libraries(&self) -> Result<CornerLibraries> {
        let chosen = CornerLibraries::choose(&self.built_libraries(), &libraries::committed(&self.root, &self.corner.name), &self.cells)?;
        chosen.check_headers(|cell| self.netlist(cell), self.models)?;
        Ok(chosen)
    }

    /// The metastability model of the cells of a model run.
    pub fn metastability_csv(&self) -> PathBuf {
        self.build().join("meta").join(&self.corner.name).join("metastability.csv")
    }

    /// FO4 of the corner, refused when it was measured on another inverter netlist.
    pub fn fo4(&self) -> Result<Fo4Results> {
        let inverter = self.netlist(crate::measure::fo4::INVERTER)?;
        Fo4Results::read_for(&results::fo4_path(&self.build(), &self.corner.name), &inverter, self.models)
    }

    /// Arcs of a cell left out of its library, with their errors; empty when none is.
    pub fn left_out(&self, cell: &str) -> PathBuf {
        self.build().join("left_out").join(&self.corner.name).join(format!("{cell}.txt"))
    }

    pub fn netlist(&self, cell: &str) -> Result<Netlist> {
        Netlist::locate(&self.root, &self.kit, self.netlist, cell)
    }

    pub fn shipped(&self) -> Result<KitLibrary> {
        KitLibrary::read(&self.kit.liberty(&self.corner.name))
    }

    pub fn command(&self, stage: &str) -> String {
        let mut line = format!("imsettle {stage} --corner {} --cells {}", self.corner.name, self.cells.iter().map(|c| kit::short_name(c)).collect::<Vec<_>>().join(","));
        if self.netlist == Kind::Plain {
            line.push_str(" --netlist plain");
        }
        if self.models == device_models::Set::Discrete {
            line.push_str(" --models discrete");
        }
        line
    }

    pub fn engine(&self) -> Engine<Ngspice> {
        let build = self.build();
        let mut engine = Engine::new(Ngspice, self.workers, build.join("runs").join(&self.corner.name), Some(Cache::new(build.join("cache"))));
        engine.progress = progress::Mode::of_stdout();
        engine
    }

    pub fn bench(&self, shipped: &KitLibrary, cell: &str) -> Result<Bench> {
        let description = Cell::load(&self.root, cell)?;
        let models = self.models()?;
        Bench::new(self.corner.clone(), shipped.header.clone(), models, self.netlist(cell)?, self.build().join("netlists"), description)
    }
}

pub fn relative(root: &Path, path: &Path) -> String {
    path.strip_prefix(root).unwrap_or(path).display().to_string()
}
