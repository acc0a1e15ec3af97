use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

use crate::kit::Kit;

/// The device model cards that a deck loads: the FET files of the combined library that the
/// corner's section names, where they lie in the kit. Loading only these is about three times
/// faster than the whole section; a test keeps them equal to it at one point.
#[derive(Clone, Debug)]
pub struct Models {
    pub lines: Vec<String>,
    pub files: Vec<PathBuf>,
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
    Ok(Models { lines, files })
}

/// The whole section, as the kit means it to be loaded.
pub fn whole(kit: &Kit, process: &str) -> Result<Models> {
    let library = kit.combined().join("sky130.lib.spice");
    section(&library, process)?;
    Ok(Models { lines: vec![format!(".lib \"{}\" {process}", library.display())], files: vec![library] })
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
    fn an_unknown_section_fails() {
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        assert!(lean(&kit, "nokit").is_err());
        assert!(whole(&kit, "nokit").is_err());
    }
}
