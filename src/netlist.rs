use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

use crate::kit::Kit;

/// Which netlist a run characterises. The kind and the file's hash travel with every result.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    /// Magic C-only extraction of the kit layout, under netlists/
    Extracted,
    /// the kit's own SPICE netlist, without parasitics
    Plain,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Extracted => "extracted",
            Kind::Plain => "plain",
        }
    }

    /// Root of the outputs of this kind, so a plain run never overwrites extracted models.
    pub fn build(self, root: &Path) -> PathBuf {
        match self {
            Kind::Extracted => root.join("build"),
            Kind::Plain => root.join("build").join("plain"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Netlist {
    pub kind: Kind,
    pub cell: String,
    pub path: PathBuf,
    pub hash: String,
}

pub fn hash_bytes(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

impl Netlist {
    /// Reads the netlist as it stands. Its transistors are not compared with the kit here, because a
    /// netlist changed on purpose must reach ngspice and fail on a measured value.
    pub fn locate(root: &Path, kit: &Kit, kind: Kind, cell: &str) -> Result<Netlist> {
        let path = match kind {
            Kind::Extracted => root.join("netlists").join(format!("{cell}.spice")),
            Kind::Plain => kit.plain_netlist(),
        };
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read the {} netlist of {cell}", path.display(), kind.name()))?;
        let body = subcircuit(&text, cell).with_context(|| format!("{}: no subcircuit {cell}", path.display()))?;
        Ok(Netlist { kind, cell: cell.to_string(), path, hash: hash_bytes(body.as_bytes()) })
    }

    /// Refuse results or models made from another netlist than this one.
    pub fn check(&self, kind: Kind, hash: &str, what: &str) -> Result<()> {
        if kind != self.kind {
            bail!("{what} was made from the {} netlist of {}, not the {} one; rerun imsettle measure", kind.name(), self.cell, self.kind.name());
        }
        if hash != self.hash {
            bail!("{what} was made from another {} netlist of {} (hash {}, now {}); rerun imsettle measure", kind.name(), self.cell, short(hash), short(&self.hash));
        }
        Ok(())
    }
}

fn short(hash: &str) -> &str {
    &hash[..hash.len().min(12)]
}

/// Text of one subcircuit, from its .subckt line to its .ends, with continuation lines.
pub fn subcircuit<'a>(text: &'a str, cell: &str) -> Option<&'a str> {
    let mut start = None;
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let words: Vec<&str> = line.split_whitespace().collect();
        if start.is_none() && words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            start = Some(offset);
        } else if let Some(begin) = start
            && words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends"))
        {
            return Some(&text[begin..offset + line.len()]);
        }
        offset += line.len();
    }
    None
}

/// Port order of a subcircuit.
pub fn ports(text: &str, cell: &str) -> Option<Vec<String>> {
    let body = subcircuit(text, cell)?;
    let mut ports = Vec::new();
    for (number, line) in body.lines().enumerate() {
        let trimmed = line.trim();
        if number == 0 {
            ports.extend(trimmed.split_whitespace().skip(2).take_while(|word| !word.contains('=')).map(String::from));
        } else if let Some(rest) = trimmed.strip_prefix('+') {
            ports.extend(rest.split_whitespace().take_while(|word| !word.contains('=')).map(String::from));
        } else {
            break;
        }
    }
    Some(ports)
}

/// Nets inside a subcircuit that are not its ports, in order of first use.
pub fn inner_nets(text: &str, cell: &str) -> Option<Vec<String>> {
    let ports = ports(text, cell)?;
    let body = subcircuit(text, cell)?;
    let mut nets: Vec<String> = Vec::new();
    for line in body.lines().skip(1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let count = match words.first().map(|word| word.chars().next().unwrap_or(' ').to_ascii_uppercase()) {
            Some('X') | Some('M') => 4,
            Some('C') | Some('R') => 2,
            _ => 0,
        };
        for net in words.iter().skip(1).take(count) {
            if !ports.iter().any(|port| port == net) && !nets.iter().any(|known| known == net) && *net != "0" {
                nets.push(net.to_string());
            }
        }
    }
    Some(nets)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "* header\n.subckt a X Y\nM1 X Y 0 0 n\n.ends\n.subckt b P\n+ Q R\nC1 P 0 1f\n.ends\n";

    #[test]
    fn finds_a_subcircuit_and_its_ports() {
        assert_eq!(subcircuit(TEXT, "a").unwrap(), ".subckt a X Y\nM1 X Y 0 0 n\n.ends\n");
        assert_eq!(ports(TEXT, "b").unwrap(), vec!["P", "Q", "R"]);
        assert!(subcircuit(TEXT, "c").is_none());
    }

    #[test]
    fn inner_nets_leave_out_ports() {
        let text = ".subckt f A Y VSS\nX0 n1 A VSS VSS nfet w=1\nX1 Y n1 n2 VSS nfet w=1\nC0 n2 0 1f\nC1 n1 Y 1f\n.ends\n";
        assert_eq!(inner_nets(text, "f").unwrap(), vec!["n1", "n2"]);
        assert!(inner_nets(text, "g").is_none());
    }

    #[test]
    fn another_kind_or_hash_is_refused() {
        let netlist = Netlist { kind: Kind::Extracted, cell: "a".into(), path: "n".into(), hash: "abc".into() };
        assert!(netlist.check(Kind::Extracted, "abc", "results").is_ok());
        assert!(netlist.check(Kind::Plain, "abc", "results").is_err());
        assert!(netlist.check(Kind::Extracted, "abd", "results").is_err());
    }
}
