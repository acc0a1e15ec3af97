use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

/// A process, voltage and temperature corner, as the locked sign-off limits list it.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

pub const LIMITS: &str = "signoff/imsettle.limits.toml";

pub fn corners(root: &Path) -> Result<Vec<Corner>> {
    let path = root.join(LIMITS);
    let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read the corners", path.display()))?;
    parse(&text).with_context(|| format!("{}: no corner list", path.display()))
}

fn parse(text: &str) -> Result<Vec<Corner>> {
    #[derive(Deserialize)]
    struct Loose {
        corner: Option<Vec<toml::Value>>,
    }
    let loose: Loose = toml::from_str(text)?;
    let Some(entries) = loose.corner else { bail!("there is no [[corner]]") };
    entries
        .into_iter()
        .map(|entry| {
            let name = entry.get("name").and_then(|v| v.as_str()).context("a corner has no name")?.to_string();
            let number = |key: &str| {
                entry.get(key).and_then(|v| v.as_float().or(v.as_integer().map(|i| i as f64)))
                    .with_context(|| format!("corner {name} has no number {key}"))
            };
            Ok(Corner {
                process: entry.get("process").and_then(|v| v.as_str()).with_context(|| format!("corner {name} has no process"))?.to_string(),
                vdd: number("vdd")?,
                temp: number("temp")?,
                name,
            })
        })
        .collect::<Result<Vec<_>>>()
        .and_then(|list| if list.is_empty() { bail!("the corner list is empty") } else { Ok(list) })
}

pub fn find(root: &Path, name: &str) -> Result<Corner> {
    let all = corners(root)?;
    all.iter().find(|corner| corner.name == name || corner.process == name).cloned().with_context(|| {
        format!("no corner {name}; {LIMITS} lists {}", all.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_a_corner_list() {
        let list = parse("kind = \"models\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n").unwrap();
        assert_eq!(list, vec![Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }]);
    }

    #[test]
    fn a_corner_without_supply_is_refused() {
        assert!(parse("[[corner]]\nname = \"x\"\nprocess = \"tt\"\ntemp = 25\n").is_err());
        assert!(parse("kind = \"models\"\n").is_err());
        assert!(parse("[[corner]\n").is_err());
    }
}
