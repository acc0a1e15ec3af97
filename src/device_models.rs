use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

use crate::kit::Kit;

/// Which of the kit's model sets the decks load. The set travels with every result.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "lowercase")]
pub enum Set {
    /// continuous models of libs.tech/combined, which the sign-off simulates
    Combined,
    /// the kit's discrete models of libs.tech/ngspice, for comparison only
    Discrete,
}

impl Set {
    pub fn name(self) -> &'static str {
        match self {
            Set::Combined => "combined",
            Set::Discrete => "discrete",
        }
    }

    /// Root of the outputs of this set under the netlist's own root, so that a discrete run never
    /// reaches build/lib, which the sign-off judges and the committed library is copied from.
    pub fn build(self, netlist_build: &Path) -> PathBuf {
        match self {
            Set::Combined => netlist_build.to_path_buf(),
            Set::Discrete => netlist_build.join("discrete"),
        }
    }

    /// Refuse results simulated with another model set than this one.
    pub fn check(self, found: Option<Set>, what: &str) -> Result<()> {
        match found {
            None => bail!("{what} names no model set; rerun imsettle measure"),
            Some(found) if found != self => {
                bail!("{what} was simulated with the {} models, not the {} ones; rerun imsettle measure with --models {}", found.name(), self.name(), self.name())
            }
            Some(_) => Ok(()),
        }
    }
}

/// The device model cards that a deck loads: the FET files that the corner's section of the kit's
/// library names, where they lie in the kit. Loading only these is about three times faster than
/// the whole section of the combined library, and some seventy times faster for the discrete one;
/// a test keeps each equal to its whole section at one point.
#[derive(Clone, Debug)]
pub struct Models {
    pub set: Set,
    pub lines: Vec<String>,
    pub files: Vec<PathBuf>,
}

pub fn load(kit: &Kit, set: Set, process: &str) -> Result<Models> {
    match set {
        Set::Combined => lean(kit, process),
        Set::Discrete => discrete(kit, process),
    }
}

const FET_FILES: [&str; 5] = ["parameters_fet_", "parameters_res_", "parameters_cap_", "models_global.spice", "models_fet.spice"];

pub fn lean(kit: &Kit, process: &str) -> Result<Models> {
    let combined = kit.combined();
    let library = combined.join("sky130.lib.spice");
    let section = section(&library, process)?;
    let mut lines = Vec::new();
    let mut files = Vec::new();
    for line in &section {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".param", ..] => lines.push(line.trim().to_string()),
            [".include", name] => {
                let name = name.trim_matches(|c| c == '"' || c == '\'');
                let path = combined.join(name);
                if FET_FILES.iter().any(|part| name.contains(part)) {
                    files.push(path);
                } else if name.starts_with("corners/") && name.ends_with(&format!("{process}.spice")) {
                    files.extend(special_nfet(&path)?);
                }
            }
            _ => {}
        }
    }
    if files.len() != FET_FILES.len() + 2 {
        bail!("{}: section {process} names {} of the {} FET files expected", library.display(), files.len(), FET_FILES.len() + 2);
    }
    for path in &files {
        if !path.is_file() {
            bail!("{}: a model file of section {process} is missing", path.display());
        }
        lines.push(format!(".include \"{}\"", path.display()));
    }
    Ok(Models { set: Set::Combined, lines, files })
}

/// Devices of the cells' netlists; the discrete set gives each of them its own binned file and a
/// mismatch file (the special nfet of the pass gates lies in the nfet's binned file).
const DISCRETE_DEVICES: [&str; 2] = ["sky130_fd_pr__nfet_01v8__", "sky130_fd_pr__pfet_01v8_hvt__"];

/// The FET files of the discrete set that the corner's section names: the binned and mismatch files
/// of each device and all.spice, which sets the scale and the parameters that they use.
pub fn discrete(kit: &Kit, process: &str) -> Result<Models> {
    let folder = kit.discrete();
    let library = folder.join("sky130.lib.spice");
    let section = section(&library, process)?;
    let mut lines = Vec::new();
    let mut corner = None;
    for line in &section {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".param", ..] => lines.push(line.trim().to_string()),
            [".include", name] if unquote(name) == format!("corners/{process}.spice") => corner = Some(folder.join(unquote(name))),
            _ => {}
        }
    }
    let corner = corner.with_context(|| format!("{}: section {process} includes no corners/{process}.spice", library.display()))?;
    let text = std::fs::read_to_string(&corner).with_context(|| format!("{}: cannot read the corner file", corner.display()))?;
    let corner_folder = corner.parent().context("corner file has no folder")?;
    let mut files = Vec::new();
    for line in text.lines() {
        let Some(name) = line.strip_prefix(".include") else { continue };
        let name = unquote(name.trim());
        if DISCRETE_DEVICES.iter().any(|device| name.contains(device)) || name == "../all.spice" {
            files.push(corner_folder.join(name));
        }
    }
    if files.len() != 2 * DISCRETE_DEVICES.len() + 1 {
        bail!("{}: names {} of the {} FET files expected", corner.display(), files.len(), 2 * DISCRETE_DEVICES.len() + 1);
    }
    for path in &files {
        if !path.is_file() {
            bail!("{}: a model file of section {process} is missing", path.display());
        }
        lines.push(format!(".include \"{}\"", path.display()));
    }
    Ok(Models { set: Set::Discrete, lines, files })
}

fn unquote(name: &str) -> &str {
    name.trim_matches(|c| c == '"' || c == '\'')
}

/// The whole section, as the kit means it to be loaded.
pub fn whole(kit: &Kit, set: Set, process: &str) -> Result<Models> {
    let library = match set {
        Set::Combined => kit.combined(),
        Set::Discrete => kit.discrete(),
    }
    .join("sky130.lib.spice");
    section(&library, process)?;
    Ok(Models { set, lines: vec![format!(".lib \"{}\" {process}", library.display())], files: vec![library] })
}

fn section(path: &Path, name: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the model library", path.display()))?;
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", section] if *section == name => inside = true,
            [".endl", ..] if inside => return Ok(lines),
            _ if inside => lines.push(line.to_string()),
            _ => {}
        }
    }
    bail!("{}: no complete section {name}", path.display())
}

/// The special nfet of the corner (pass gates of the flops) and its mismatch parameters.
fn special_nfet(corner: &Path) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(corner).with_context(|| format!("{}: cannot read the corner file", corner.display()))?;
    let folder = corner.parent().context("corner file has no folder")?;
    Ok(text
        .lines()
        .filter_map(|line| line.strip_prefix(".include"))
        .map(|name| name.trim().trim_matches('"'))
        .filter(|name| name.contains("special_nfet_01v8__"))
        .map(|name| folder.join(name))
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lean_set_of_the_typical_corner() {
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        let models = lean(&kit, "tt").unwrap();
        let names: Vec<String> = models.files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names[0], "parameters_fet_tt.spice");
        assert!(names.contains(&"models_fet.spice".to_string()));
        assert!(names.contains(&"sky130_fd_pr__special_nfet_01v8__tt.pm3.spice".to_string()));
        assert!(models.lines.iter().any(|line| line.contains("MC_MM_SWITCH")));
    }

    #[test]
    fn discrete_set_of_each_corner() {
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        for process in ["tt", "ss", "ff"] {
            let models = discrete(&kit, process).unwrap();
            let names: Vec<String> = models.files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
            assert_eq!(
                names,
                [
                    format!("sky130_fd_pr__nfet_01v8__{process}.pm3.spice"),
                    "sky130_fd_pr__nfet_01v8__mismatch.corner.spice".to_string(),
                    format!("sky130_fd_pr__pfet_01v8_hvt__{process}.pm3.spice"),
                    "sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice".to_string(),
                    "all.spice".to_string(),
                ]
            );
            assert!(models.files.iter().all(|path| !path.starts_with(kit.combined())));
            assert!(models.lines.iter().any(|line| line.to_lowercase().contains("mc_mm_switch")));
        }
    }

    #[test]
    fn an_unknown_section_fails() {
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        assert!(lean(&kit, "nokit").is_err());
        assert!(discrete(&kit, "nokit").is_err());
        assert!(whole(&kit, Set::Combined, "nokit").is_err());
        assert!(whole(&kit, Set::Discrete, "nokit").is_err());
    }

    #[test]
    fn results_of_the_other_set_or_of_none_are_refused() {
        assert!(Set::Combined.check(Some(Set::Combined), "r").is_ok());
        assert!(Set::Discrete.check(Some(Set::Discrete), "r").is_ok());
        let error = format!("{:#}", Set::Combined.check(Some(Set::Discrete), "r").unwrap_err());
        assert!(error.contains("discrete models, not the combined"), "{error}");
        assert!(Set::Discrete.check(Some(Set::Combined), "r").is_err());
        assert!(Set::Combined.check(None, "r").is_err());
    }

    #[test]
    fn discrete_outputs_never_land_on_combined_ones() {
        let build = Path::new("/p/build");
        assert_eq!(Set::Combined.build(build), build);
        assert_eq!(Set::Discrete.build(build), Path::new("/p/build/discrete"));
        assert_eq!(Set::Discrete.build(Path::new("/p/build/plain")), Path::new("/p/build/plain/discrete"));
    }
}
