use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

use crate::device_models::Set;
use crate::netlist::Netlist;

/// One library of the corner, and whether this run built it or it was taken from the committed folder.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub cell: String,
    pub path: PathBuf,
    pub built: bool,
}

/// The libraries that the mapping and timed-path checks read, one a cell: the built one of each cell
/// of the run, and the committed one of every other cell.
#[derive(Debug)]
pub struct CornerLibraries {
    pub committed: PathBuf,
    pub libraries: Vec<Library>,
}

/// The folder of the committed libraries of a corner.
pub fn committed(root: &Path, corner: &str) -> PathBuf {
    root.join("liberty").join(corner)
}

impl CornerLibraries {
    /// A cell of the run must have its library in `built`, and shadows its committed copy. A
    /// corner with no committed folder gives the built libraries alone.
    pub fn choose(built: &Path, committed: &Path, cells: &[String]) -> Result<CornerLibraries> {
        let mut libraries: Vec<Library> = Vec::new();
        for cell in cells {
            if libraries.iter().any(|library| library.cell == *cell) {
                continue;
            }
            let path = built.join(format!("{cell}.lib"));
            if !path.is_file() {
                bail!("{}: no library of {cell}, a cell of this run; run imsettle model first", path.display());
            }
            libraries.push(Library { cell: cell.clone(), path, built: true });
        }

        if committed.is_dir() {
            for path in listed(committed)? {
                let cell = path.file_stem().and_then(|stem| stem.to_str()).with_context(|| format!("{}: the file name is no cell name", path.display()))?.to_string();
                if !libraries.iter().any(|library| library.cell == cell) {
                    libraries.push(Library { cell, path, built: false });
                }
            }
        }
        libraries.sort_by(|a, b| a.cell.cmp(&b.cell));
        Ok(CornerLibraries { committed: committed.to_path_buf(), libraries })
    }

    /// Every library must name the netlist that the project now holds for its cell and the model set
    /// of the run. A committed library fails as well when its netlist has changed since it was written.
    pub fn check_headers(&self, netlist: impl Fn(&str) -> Result<Netlist>, models: Set) -> Result<()> {
        for library in &self.libraries {
            let netlist = netlist(&library.cell)?;
            check_header(&library.path, netlist.kind.name(), &netlist.hash, models).with_context(|| {
                if library.built {
                    format!("{}: the library built in this run", library.cell)
                } else {
                    format!(
                        "{}: the committed library stands in for a cell outside --cells, so it must come from the {} netlist of today and the {} models; name {} in --cells to build its own",
                        library.cell,
                        netlist.kind.name(),
                        models.name(),
                        crate::kit::short_name(&library.cell)
                    )
                }
            })?;
        }
        Ok(())
    }

    /// The library of a cell, which `user` (a design or a path) needs.
    pub fn of(&self, cell: &str, user: &str) -> Result<&Library> {
        self.libraries.iter().find(|library| library.cell == cell).with_context(|| {
            format!("{user}: no library of {cell}, which is no cell of this run, and {} holds no {cell}.lib", self.committed.display())
        })
    }

    pub fn paths(&self) -> Vec<PathBuf> {
        self.libraries.iter().map(|library| library.path.clone()).collect()
    }
}

/// Every library in a folder, in name order. An empty folder is an error.
pub fn in_folder(folder: &Path) -> Result<Vec<PathBuf>> {
    let found = listed(folder)?;
    if found.is_empty() {
        bail!("{}: no Liberty file in the folder", folder.display());
    }
    Ok(found)
}

fn listed(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("{}: cannot list the libraries of the corner", folder.display()))?;
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("{}: cannot list the libraries of the corner", folder.display()))?.path();
        if path.extension().is_some_and(|extension| extension == "lib") {
            found.push(path);
        }
    }
    found.sort();
    Ok(found)
}

/// A library must name the netlist and the model set that its results came from.
pub fn check_header(path: &Path, kind: &str, hash: &str, models: Set) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: no library; run imsettle model first", path.display()))?;
    let head: String = text.lines().take(12).collect::<Vec<_>>().join("\n");
    if !head.contains(hash) || !head.contains(kind) {
        bail!("{}: the header names another netlist than the {kind} one with hash {}; rerun imsettle model", path.display(), &hash[..12.min(hash.len())]);
    }
    if !head.contains(&format!("models: {}", models.name())) {
        bail!("{}: the header names no {} models; rerun imsettle model with --models {}", path.display(), models.name(), models.name());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Kind;

    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_2";
    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";

    /// A scratch corner with a built and a committed folder, removed when dropped.
    struct Scratch {
        folder: PathBuf,
    }

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let folder = std::env::temp_dir().join(format!("imsettle-libraries-{name}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(folder.join("built")).unwrap();
            std::fs::create_dir_all(folder.join("committed")).unwrap();
            Scratch { folder }
        }

        fn built(&self) -> PathBuf {
            self.folder.join("built")
        }

        fn committed(&self) -> PathBuf {
            self.folder.join("committed")
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }

    fn header(kind: &str, hash: &str, models: &str) -> String {
        format!("/* models: {models}\n   netlist: {kind}, sha256 {hash} */\nlibrary (x) {{\n}}\n")
    }

    fn netlist(cell: &str, kind: Kind, hash: &str) -> Netlist {
        Netlist { kind, cell: cell.to_string(), path: PathBuf::from(format!("{cell}.spice")), hash: hash.to_string() }
    }

    fn cells(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn a_cell_of_the_run_shadows_its_committed_copy() {
        let scratch = Scratch::new("shadow");
        std::fs::write(scratch.built().join(format!("{FLOP}.lib")), "built").unwrap();
        std::fs::write(scratch.built().join(format!("{LATCH}.lib")), "built, not of the run").unwrap();
        std::fs::write(scratch.committed().join(format!("{FLOP}.lib")), "committed").unwrap();
        std::fs::write(scratch.committed().join(format!("{LATCH}.lib")), "committed").unwrap();
        std::fs::write(scratch.committed().join("notes.txt"), "").unwrap();

        let corner = CornerLibraries::choose(&scratch.built(), &scratch.committed(), &cells(&[FLOP])).unwrap();
        let expected = [
            Library { cell: FLOP.into(), path: scratch.built().join(format!("{FLOP}.lib")), built: true },
            Library { cell: LATCH.into(), path: scratch.committed().join(format!("{LATCH}.lib")), built: false },
        ];
        assert_eq!(corner.libraries, expected);
        assert_eq!(corner.of(LATCH, "latch").unwrap().path, scratch.committed().join(format!("{LATCH}.lib")));

        // both cells of the run, named in either order and once twice
        for run in [[FLOP, LATCH, FLOP], [LATCH, FLOP, LATCH]] {
            let corner = CornerLibraries::choose(&scratch.built(), &scratch.committed(), &cells(&run)).unwrap();
            assert_eq!(corner.paths(), [scratch.built().join(format!("{FLOP}.lib")), scratch.built().join(format!("{LATCH}.lib"))]);
        }
    }

    #[test]
    fn a_cell_of_the_run_without_its_built_library_fails() {
        let scratch = Scratch::new("unbuilt");
        std::fs::write(scratch.built().join(format!("{FLOP}.lib")), "").unwrap();
        std::fs::write(scratch.committed().join(format!("{LATCH}.lib")), "").unwrap();
        let error = format!("{:#}", CornerLibraries::choose(&scratch.built(), &scratch.committed(), &cells(&[FLOP, LATCH])).unwrap_err());
        assert!(error.contains(LATCH) && error.contains("cell of this run"), "{error}");
        assert!(CornerLibraries::choose(&scratch.folder.join("nokit"), &scratch.committed(), &cells(&[FLOP])).is_err());
    }

    #[test]
    fn a_cell_with_no_library_anywhere_fails() {
        let scratch = Scratch::new("nowhere");
        std::fs::write(scratch.built().join(format!("{FLOP}.lib")), "").unwrap();
        let corner = CornerLibraries::choose(&scratch.built(), &scratch.committed(), &cells(&[FLOP])).unwrap();
        let error = format!("{:#}", corner.of(LATCH, "yosys/latch.v (latch)").unwrap_err());
        assert!(error.contains("yosys/latch.v") && error.contains(&format!("{LATCH}.lib")) && error.contains("no cell of this run"), "{error}");

        // a corner without a committed folder
        let corner = CornerLibraries::choose(&scratch.built(), &scratch.folder.join("nokit"), &cells(&[FLOP])).unwrap();
        assert_eq!(corner.paths(), [scratch.built().join(format!("{FLOP}.lib"))]);
        assert!(corner.of(LATCH, "the timed paths").is_err());
    }

    #[test]
    fn every_header_must_name_the_netlist_and_models_of_the_run() {
        let scratch = Scratch::new("headers");
        std::fs::write(scratch.built().join(format!("{FLOP}.lib")), header("extracted", "aaaa0123456789", "combined")).unwrap();
        std::fs::write(scratch.committed().join(format!("{LATCH}.lib")), header("extracted", "bbbb0123456789", "combined")).unwrap();
        let corner = CornerLibraries::choose(&scratch.built(), &scratch.committed(), &cells(&[FLOP])).unwrap();
        let today = |flop: &'static str, latch: &'static str, kind: Kind| move |cell: &str| Ok(netlist(cell, kind, if cell == FLOP { flop } else { latch }));

        assert!(corner.check_headers(today("aaaa0123456789", "bbbb0123456789", Kind::Extracted), Set::Combined).is_ok());

        // a committed library of a netlist changed since
        let error = format!("{:#}", corner.check_headers(today("aaaa0123456789", "bbbb0123456780", Kind::Extracted), Set::Combined).unwrap_err());
        assert!(error.contains(LATCH) && error.contains("committed") && error.contains("--cells"), "{error}");

        // a built library of a netlist changed since
        let error = format!("{:#}", corner.check_headers(today("aaaa0123456780", "bbbb0123456789", Kind::Extracted), Set::Combined).unwrap_err());
        assert!(error.contains(FLOP) && error.contains("built in this run"), "{error}");

        // runs of plain netlists or discrete models
        assert!(corner.check_headers(today("aaaa0123456789", "bbbb0123456789", Kind::Plain), Set::Combined).is_err());
        let error = format!("{:#}", corner.check_headers(today("aaaa0123456789", "bbbb0123456789", Kind::Extracted), Set::Discrete).unwrap_err());
        assert!(error.contains("discrete"), "{error}");

        // a netlist that cannot be read
        assert!(corner.check_headers(|_: &str| -> Result<Netlist> { bail!("no netlist") }, Set::Combined).is_err());
    }

    #[test]
    fn a_header_of_another_netlist_is_refused() {
        let scratch = Scratch::new("header");
        let path = scratch.folder.join("x.lib");
        std::fs::write(&path, "/* models: combined\n   netlist extracted sha256 abcdef0123456789 */\nlibrary (x) {\n}\n").unwrap();
        assert!(check_header(&path, "extracted", "abcdef0123456789", Set::Combined).is_ok());
        assert!(check_header(&path, "plain", "abcdef0123456789", Set::Combined).is_err());
        assert!(check_header(&path, "extracted", "abcdef0123456780", Set::Combined).is_err());
        assert!(check_header(&path, "extracted", "abcdef0123456789", Set::Discrete).is_err());
        assert!(check_header(&scratch.folder.join("missing.lib"), "extracted", "abc", Set::Combined).is_err());
        std::fs::write(&path, "/* netlist extracted sha256 abcdef0123456789 */\nlibrary (x) {\n}\n").unwrap();
        assert!(check_header(&path, "extracted", "abcdef0123456789", Set::Combined).is_err());
    }

    #[test]
    fn a_missing_library_folder_or_an_empty_one_fails() {
        let scratch = Scratch::new("folder");
        let folder = scratch.committed();
        assert!(in_folder(&folder).is_err());
        std::fs::write(folder.join("b.lib"), "").unwrap();
        std::fs::write(folder.join("a.lib"), "").unwrap();
        std::fs::write(folder.join("notes.txt"), "").unwrap();
        assert_eq!(in_folder(&folder).unwrap(), [folder.join("a.lib"), folder.join("b.lib")]);
        assert!(in_folder(&folder.join("nokit")).is_err());
    }
}
