mod grammar;
mod header;
mod lookup;

pub use grammar::parse;

use super::Header;
use anyhow::{Context, Result, bail};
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
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the Liberty file {}", path.display()))?;
        KitLibrary::parse(&text, path)
    }

    /// Reads a library from text; `path` names it in messages.
    pub fn parse(text: &str, path: &Path) -> Result<KitLibrary> {
        let root = parse(text, path)?;
        if root.kind != "library" {
            bail!("{}:{}: the top group is {}, not library", path.display(), root.line, root.kind);
        }
        let header = header::header(&root, path)?;
        Ok(KitLibrary { path: path.to_path_buf(), root, header })
    }
}

impl Value {
    /// A bare number, or a quoted one such as "1.8".
    pub fn number(&self) -> Option<f64> {
        match self {
            Value::Number(number) => Some(*number),
            Value::Text(text) => grammar::number(text.trim()),
        }
    }

    pub fn text(&self) -> Option<&str> {
        match self {
            Value::Text(text) => Some(text),
            Value::Number(_) => None,
        }
    }
}

impl Attribute {
    /// The value of a simple attribute, or the only value of a complex one.
    pub fn value(&self) -> Option<&Value> {
        match self.values.as_slice() {
            [value] => Some(value),
            _ => None,
        }
    }

    pub fn number(&self) -> Option<f64> {
        self.value().and_then(Value::number)
    }

    pub fn text(&self) -> Option<&str> {
        self.value().and_then(Value::text)
    }

    /// Every number of a list attribute such as index_1 or values, row by row. A quoted argument
    /// holds a comma-separated row, and a bare number is a row of one.
    pub fn rows(&self, path: &Path) -> Result<Vec<Vec<f64>>> {
        let mut rows = Vec::with_capacity(self.values.len());
        for value in &self.values {
            match value {
                Value::Number(number) => rows.push(vec![*number]),
                Value::Text(text) => {
                    let row = text
                        .split(',')
                        .map(|item| {
                            let item = item.trim();
                            grammar::number(item)
                                .with_context(|| format!("{}:{}: '{item}' in {} is not a number", path.display(), self.line, self.name))
                        })
                        .collect::<Result<Vec<f64>>>()?;
                    rows.push(row);
                }
            }
        }
        Ok(rows)
    }
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.names.first().map(String::as_str)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn attributes_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attribute> {
        self.attributes.iter().filter(move |attribute| attribute.name == name)
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The one attribute of that name; a missing or repeated one is an error.
    pub fn single(&self, name: &str, path: &Path) -> Result<&Attribute> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let Some(first) = found.next() else {
            bail!("{}:{}: {} group {} has no {name}", path.display(), self.line, self.kind, self.label());
        };
        if let Some(second) = found.next() {
            bail!(
                "{}:{}: {name} is given twice in {} group {}, at lines {} and {}",
                path.display(),
                second.line,
                self.kind,
                self.label(),
                first.line,
                second.line
            );
        }
        Ok(first)
    }

    pub fn single_number(&self, name: &str, path: &Path) -> Result<f64> {
        let attribute = self.single(name, path)?;
        attribute.number().with_context(|| format!("{}:{}: {name} is not a number", path.display(), attribute.line))
    }

    pub fn single_text(&self, name: &str, path: &Path) -> Result<&str> {
        let attribute = self.single(name, path)?;
        attribute.text().with_context(|| format!("{}:{}: {name} is not a string", path.display(), attribute.line))
    }

    /// The group's names in quotes, for messages.
    fn label(&self) -> String {
        let names: Vec<String> = self.names.iter().map(|name| format!("\"{name}\"")).collect();
        format!("({})", names.join(", "))
    }
}

#[cfg(test)]
pub(crate) fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join("cases").join("liberty").join(name)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::liberty::Axes;

    #[test]
    fn missing_file_names_the_path() {
        let path = case("absent.lib");
        let error = KitLibrary::read(&path).unwrap_err();
        assert!(format!("{error:#}").contains(&path.display().to_string()), "{error:#}");
    }

    #[test]
    fn top_group_must_be_a_library() {
        let path = case("top_cell.lib");
        let error = KitLibrary::read(&path).unwrap_err().to_string();
        assert_eq!(error, format!("{}:1: the top group is cell, not library", path.display()));
    }

    // The real tt library, read whole. PDK_ROOT must be set; the test fails without it.
    #[test]
    fn reads_the_kit_tt_library() {
        let kit = Kit::from_env().expect("PDK_ROOT must name the folder that holds sky130A");
        let library = KitLibrary::read(&kit.liberty("tt_025C_1v80")).unwrap();

        let header = &library.header;
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.units.time.scale, 1e-9);
        assert_eq!(header.units.time.text, "1ns");
        assert_eq!(header.units.capacitive_load.scale, 1e-12);
        assert_eq!(header.units.capacitive_load.text, "1pf");
        let thresholds = &header.thresholds;
        assert_eq!([thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall], [50.0; 4]);
        assert_eq!([thresholds.slew_lower_rise, thresholds.slew_lower_fall], [20.0; 2]);
        assert_eq!([thresholds.slew_upper_rise, thresholds.slew_upper_fall], [80.0; 2]);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.default_operating_conditions, "tt_025C_1v80");

        let table = library.table("sky130_fd_sc_hd__dfxtp_2", "Q", "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap().table;
        assert_eq!((table.index_1.len(), table.index_2.len(), table.values.len()), (7, 7, 7));
        assert_eq!(table.index_1[0], 1e-11);
        assert_eq!(table.index_2[0], 5e-16);

        // constraint tables of D and CLK, in the orders that their benches will expect
        for timing_type in ["setup_rising", "hold_rising"] {
            for name in ["rise_constraint", "fall_constraint"] {
                let table = library.table("dfxtp_2", "D", "CLK", timing_type, name, Axes::RelatedConstrained).unwrap().table;
                assert_eq!((table.index_1.len(), table.index_2.len()), (3, 3), "{timing_type} {name}");
            }
        }
        for name in ["rise_constraint", "fall_constraint"] {
            let table = library.table("dfxtp_2", "CLK", "CLK", "min_pulse_width", name, Axes::Related).unwrap().table;
            assert_eq!((table.index_1.len(), table.index_2.len()), (3, 0), "{name}");
        }
    }
}
