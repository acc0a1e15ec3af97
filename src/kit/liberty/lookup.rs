use super::header::to_si;
use super::{Group, KitLibrary};
use crate::kit::full_name;
use crate::liberty::{Axes, NamedTable, order};
use crate::table::Table;
use anyhow::{Context, Result, anyhow, bail};

/// Liberty names of the tables whose values are times.
const TIME_TABLES: [&str; 10] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
];

const CAPACITANCES: [&str; 5] = ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance"];

enum Axis {
    Time,
    Capacitance,
}

fn axis(variable: &str) -> Option<Axis> {
    match variable {
        "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" | "input_transition_time" => Some(Axis::Time),
        "total_output_net_capacitance" | "related_out_total_output_net_capacitance" => Some(Axis::Capacitance),
        _ => None,
    }
}

impl KitLibrary {
    pub fn cells(&self) -> impl Iterator<Item = &Group> {
        self.root.groups_of("cell")
    }

    /// A cell by its full name, or by its short name in this kit (dfxtp_2).
    pub fn cell(&self, name: &str) -> Result<&Group> {
        let full = full_name(name);
        for wanted in [name, full.as_str()] {
            let mut found = self.cells().filter(|cell| cell.names.iter().any(|cell_name| cell_name == wanted));
            if let Some(cell) = found.next() {
                if let Some(again) = found.next() {
                    bail!(
                        "{}:{}: cell {wanted} is declared twice, at lines {} and {}",
                        self.path.display(),
                        again.line,
                        cell.line,
                        again.line
                    );
                }
                return Ok(cell);
            }
        }
        bail!("{}:{}: the library has no cell {name}", self.path.display(), self.root.line)
    }

    pub fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        let cell_group = self.cell(cell)?;
        let mut found = cell_group.groups_of("pin").filter(|group| group.names.iter().any(|name| name == pin));
        let Some(first) = found.next() else {
            bail!("{}:{}: cell {cell} has no pin {pin}", self.path.display(), cell_group.line);
        };
        if let Some(again) = found.next() {
            bail!(
                "{}:{}: cell {cell} declares pin {pin} twice, at lines {} and {}",
                self.path.display(),
                again.line,
                first.line,
                again.line
            );
        }
        Ok(first)
    }

    /// A delay, transition or constraint table of the one timing group that matches, in seconds and
    /// farads. Its template must order the axes as `axes` says, for example Axes::SlewLoad for
    /// cell_rise of a rising_edge arc, Axes::RelatedConstrained for rise_constraint of setup_rising
    /// or hold_rising, and Axes::Related for rise_constraint of min_pulse_width.
    pub fn table(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, name: &str, axes: Axes) -> Result<NamedTable> {
        self.find_table(cell, pin, related_pin, timing_type, None, name, axes)
    }

    /// As `table`, for the timing group whose `when` is exactly `when`; None picks the group without one.
    #[allow(clippy::too_many_arguments)]
    pub fn table_when(
        &self,
        cell: &str,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        when: Option<&str>,
        name: &str,
        axes: Axes,
    ) -> Result<NamedTable> {
        self.find_table(cell, pin, related_pin, timing_type, Some(when), name, axes)
    }

    #[allow(clippy::too_many_arguments)]
    fn find_table(
        &self,
        cell: &str,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        when: Option<Option<&str>>,
        name: &str,
        axes: Axes,
    ) -> Result<NamedTable> {
        let file = self.path.display();
        let mut arc = format!("cell {cell} pin {pin} arc {related_pin} {timing_type} {name}");
        if let Some(when) = when {
            arc += &format!(" when {}", when.unwrap_or("(none)"));
        }
        if !TIME_TABLES.contains(&name) {
            bail!("{file}: {name} is not a delay, transition or constraint table ({arc})");
        }
        let pin_group = self.pin(cell, pin).map_err(|error| annotate(error, &arc))?;

        let mut matches = Vec::new();
        for timing in pin_group.groups_of("timing") {
            let related = timing.attribute("related_pin").and_then(|attribute| attribute.text()).unwrap_or("");
            // Liberty takes a timing group without timing_type to be combinational.
            let kind = timing.attribute("timing_type").and_then(|attribute| attribute.text()).unwrap_or("combinational");
            let condition = timing.attribute("when").and_then(|attribute| attribute.text());
            if related.split_whitespace().any(|word| word == related_pin)
                && kind == timing_type
                && when.is_none_or(|when| when == condition)
            {
                matches.push(timing);
            }
        }
        let timing = match matches.as_slice() {
            [] => bail!("{file}:{}: pin {pin} has no timing group that matches ({arc})", pin_group.line),
            [timing] => *timing,
            [first, ..] => {
                let listed: Vec<String> = matches.iter().map(|timing| describe(timing)).collect();
                bail!("{file}:{}: {} timing groups match: {} ({arc})", first.line, matches.len(), listed.join(", "));
            }
        };

        let mut tables = timing.groups_of(name);
        let Some(table) = tables.next() else {
            bail!("{file}:{}: the timing group has no {name} ({arc})", timing.line);
        };
        if let Some(again) = tables.next() {
            bail!("{file}:{}: the timing group holds {name} twice, at lines {} and {} ({arc})", again.line, table.line, again.line);
        }
        self.time_table(table, axes).map_err(|error| annotate(error, &arc))
    }

    /// Scales a table to SI by the variables of its template, which must be those of `axes` in the
    /// same order. The kit's templates hold placeholder indices (1, 2, 3), so a table must carry its
    /// own index_1 and index_2; the template's are never used.
    fn time_table(&self, table: &Group, axes: Axes) -> Result<NamedTable> {
        let file = self.path.display();
        let template_name = table.name().with_context(|| format!("{file}:{}: {} names no template", table.line, table.kind))?;
        if template_name == "scalar" {
            bail!(
                "{file}:{}: {} uses the scalar template, a single value without an index, which is not read as a table",
                table.line,
                table.kind
            );
        }
        let mut templates = self.root.groups_of("lu_table_template").filter(|template| template.name() == Some(template_name));
        let template =
            templates.next().with_context(|| format!("{file}:{}: template {template_name} is not declared in the library", table.line))?;
        if let Some(again) = templates.next() {
            bail!("{file}:{}: template {template_name} is declared twice, at lines {} and {}", again.line, template.line, again.line);
        }
        if template.attribute("variable_3").is_some() {
            bail!("{file}:{}: template {template_name} has three variables, and only tables of one or two are read", template.line);
        }

        let units = &self.header.units;
        let mut variables = Vec::new();
        let mut indices = Vec::new();
        for (variable_name, index_name) in [("variable_1", "index_1"), ("variable_2", "index_2")] {
            let variable = match template.attribute(variable_name) {
                Some(_) => Some(template.single_text(variable_name, &self.path)?),
                None => None,
            };
            let index = match table.attribute(index_name) {
                Some(_) => Some(table.single(index_name, &self.path)?),
                None => None,
            };
            match (variable, index) {
                (None, None) => indices.push(Vec::new()),
                (Some(variable), Some(index)) => {
                    variables.push(variable);
                    let scale = match axis(variable) {
                        Some(Axis::Time) => units.time.scale,
                        Some(Axis::Capacitance) => units.capacitive_load.scale,
                        None => bail!(
                            "{file}:{}: {variable_name} {variable} of template {template_name} is neither a time nor a capacitance",
                            template.line
                        ),
                    };
                    let values = index.rows(&self.path)?.concat();
                    indices.push(values.into_iter().map(|value| to_si(value, scale)).collect());
                }
                (Some(_), None) => bail!("{file}:{}: {} has no {index_name} of its own", table.line, table.kind),
                (None, Some(index)) => bail!("{file}:{}: {index_name} has no {variable_name} in template {template_name}", index.line),
            }
        }
        let index_2 = indices.pop().unwrap_or_default();
        let index_1 = indices.pop().unwrap_or_default();
        if index_1.is_empty() {
            bail!("{file}:{}: template {template_name} has no variable_1", template.line);
        }
        if variables != axes.variables() {
            bail!(
                "{file}:{}: {} uses template {template_name} (line {}), whose axes are {}, where {} is expected",
                table.line,
                table.kind,
                template.line,
                order(&variables),
                order(axes.variables())
            );
        }

        let values = table.single("values", &self.path)?;
        let mut rows = values.rows(&self.path)?;
        if index_2.is_empty() {
            rows = rows.concat().into_iter().map(|value| vec![value]).collect();
        }
        for value in rows.iter_mut().flatten() {
            *value = to_si(*value, units.time.scale);
        }
        let scaled = Table::new(index_1, index_2, rows).map_err(|error| anyhow!("{file}:{}: {error}", table.line))?;
        Ok(NamedTable { name: table.kind.clone(), axes, table: scaled })
    }

    /// A pin's capacitance attribute (capacitance, rise_capacitance, fall_capacitance and so on) in farads.
    pub fn capacitance(&self, cell: &str, pin: &str, attribute: &str) -> Result<f64> {
        let file = self.path.display();
        if !CAPACITANCES.contains(&attribute) {
            bail!("{file}: {attribute} is not a capacitance attribute (cell {cell} pin {pin})");
        }
        let pin_group = self.pin(cell, pin)?;
        let value = pin_group.single_number(attribute, &self.path).map_err(|error| annotate(error, &format!("cell {cell} pin {pin}")))?;
        Ok(to_si(value, self.header.units.capacitive_load.scale))
    }

    /// Every leakage_power group of a cell as its `when` (empty where it has none) and watts.
    pub fn leakage(&self, cell: &str) -> Result<Vec<(String, f64)>> {
        let cell_group = self.cell(cell)?;
        let mut leakage = Vec::new();
        for group in cell_group.groups_of("leakage_power") {
            let when = match group.attribute("when") {
                Some(_) => group.single_text("when", &self.path)?.to_string(),
                None => String::new(),
            };
            let value = group.single_number("value", &self.path).map_err(|error| annotate(error, &format!("cell {cell}")))?;
            leakage.push((when, to_si(value, self.header.units.leakage_power.scale)));
        }
        if leakage.is_empty() {
            bail!("{}:{}: cell {cell} has no leakage_power group", self.path.display(), cell_group.line);
        }
        Ok(leakage)
    }

    /// Cell area as the library states it, square micrometres in this kit.
    pub fn area(&self, cell: &str) -> Result<f64> {
        self.cell(cell)?.single_number("area", &self.path).map_err(|error| annotate(error, &format!("cell {cell}")))
    }
}

/// Adds what was looked up to an error that already names the file and line.
fn annotate(error: anyhow::Error, what: &str) -> anyhow::Error {
    anyhow!("{error:#} ({what})")
}

/// A timing group by its line and the attributes that tell it from its neighbours.
fn describe(timing: &Group) -> String {
    let mut text = format!("line {}", timing.line);
    for name in ["when", "timing_sense"] {
        if let Some(value) = timing.attribute(name).and_then(|attribute| attribute.text()) {
            text += &format!(" {name} {value}");
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::super::case;
    use super::*;

    fn flop() -> KitLibrary {
        KitLibrary::read(&case("flop.lib")).unwrap()
    }

    #[test]
    fn a_table_keeps_its_name_and_axes() {
        let named = flop().table("flop", "D", "CLK", "setup_rising", "rise_constraint", Axes::RelatedConstrained).unwrap();
        assert_eq!((named.name.as_str(), named.axes), ("rise_constraint", Axes::RelatedConstrained));
    }

    #[test]
    fn delay_table_axes_are_scaled_by_the_template() {
        let table = flop().table("flop", "Q", "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap().table;
        assert_eq!(table.index_1, [0.01e-9, 0.1e-9, 1.5e-9]);
        assert_eq!(table.index_2, [0.0005e-12, 0.01e-12, 0.2e-12]);
        assert_eq!(table.values[0], [0.21e-9, 0.25e-9, 0.61e-9]);
        assert_eq!(table.values[2], [0.44e-9, 0.49e-9, 0.93e-9]);
    }

    #[test]
    fn corners_keep_their_places() {
        let table = flop().table("flop", "Q", "CLK", "rising_edge", "cell_fall", Axes::SlewLoad).unwrap().table;
        let corners = [table.values[0][0], table.values[0][2], table.values[2][0], table.values[2][2]];
        assert_eq!(corners, [0.23e-9, 0.57e-9, 0.41e-9, 0.88e-9]);
    }

    #[test]
    fn constraint_axes_are_both_times() {
        let table = flop().table("flop", "D", "CLK", "setup_rising", "rise_constraint", Axes::RelatedConstrained).unwrap().table;
        assert_eq!(table.index_1, [0.01e-9, 0.5e-9, 1.5e-9]);
        assert_eq!(table.index_2, [0.02e-9, 0.6e-9, 1.4e-9]);
        assert_eq!([table.values[0][2], table.values[2][0]], [0.26e-9, -0.04e-9]);
    }

    #[test]
    fn one_dimensional_table() {
        let table = flop().table("flop", "CLK", "CLK", "min_pulse_width", "rise_constraint", Axes::Related).unwrap().table;
        assert!(!table.is_2d());
        assert_eq!(table.index_1, [0.01e-9, 0.5e-9, 1.5e-9]);
        assert_eq!(table.values.concat(), [0.18e-9, 0.83e-9, 2.5e-9]);
    }

    #[test]
    fn lookup_by_short_name_of_this_kit() {
        let library = KitLibrary::read(&case("kit_named.lib")).unwrap();
        assert_eq!(library.area("dfxtp_1").unwrap(), 20.0192);
        assert!(library.area("dfxtp_2").is_err());
    }

    #[test]
    fn ambiguous_timing_lookup_fails() {
        let library = KitLibrary::read(&case("ambiguous.lib")).unwrap();
        let error = library.table("flop", "D", "CLK", "hold_rising", "rise_constraint", Axes::RelatedConstrained).unwrap_err().to_string();
        assert!(
            error.ends_with(
                "ambiguous.lib:51: 2 timing groups match: line 51 when RESET_B, line 61 when !RESET_B \
                 (cell flop pin D arc CLK hold_rising rise_constraint)"
            ),
            "{error}"
        );

        let error = library.table("xor", "X", "A", "combinational", "cell_rise", Axes::SlewLoad).unwrap_err().to_string();
        assert!(error.contains("line 77 timing_sense positive_unate, line 86 timing_sense negative_unate"), "{error}");

        let set = library.table_when("flop", "D", "CLK", "hold_rising", Some("RESET_B"), "rise_constraint", Axes::RelatedConstrained).unwrap();
        let reset = library.table_when("flop", "D", "CLK", "hold_rising", Some("!RESET_B"), "rise_constraint", Axes::RelatedConstrained).unwrap();
        assert_eq!((set.table.values[0][0], reset.table.values[0][0]), (-0.03e-9, -0.05e-9));
        assert!(library.table_when("flop", "D", "CLK", "hold_rising", None, "rise_constraint", Axes::RelatedConstrained).is_err());
        assert!(library.table_when("flop", "D", "CLK", "setup_rising", None, "rise_constraint", Axes::RelatedConstrained).is_ok());
    }

    #[test]
    fn lookup_errors_name_file_cell_pin_and_arc() {
        let library = flop();
        let error = library.table("flop", "Q", "D", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap_err().to_string();
        assert!(
            error.ends_with("flop.lib:103: pin Q has no timing group that matches (cell flop pin Q arc D rising_edge cell_rise)"),
            "{error}"
        );

        let error = library.table("flop", "QN", "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap_err().to_string();
        assert!(error.ends_with("flop.lib:57: cell flop has no pin QN (cell flop pin QN arc CLK rising_edge cell_rise)"), "{error}");

        let error = library.table("nokit", "Q", "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap_err().to_string();
        assert!(error.contains("flop.lib:1: the library has no cell nokit"), "{error}");

        let error = library.table("flop", "Q", "CLK", "rising_edge", "retaining_rise", Axes::SlewLoad).unwrap_err().to_string();
        assert!(
            error.ends_with("flop.lib:107: the timing group has no retaining_rise (cell flop pin Q arc CLK rising_edge retaining_rise)"),
            "{error}"
        );

        let error = library.table("flop", "Q", "CLK", "rising_edge", "rise_power", Axes::SlewLoad).unwrap_err().to_string();
        assert!(error.contains("rise_power is not a delay, transition or constraint table"), "{error}");
    }

    #[test]
    fn table_errors_name_the_line() {
        let library = KitLibrary::read(&case("bad_tables.lib")).unwrap();
        let expect = |pin: &str, message: &str| {
            let error = library.table("flop", pin, "CLK", "rising_edge", "cell_rise", Axes::SlewLoad).unwrap_err().to_string();
            assert!(error.contains(message), "{error}");
            assert!(error.ends_with(&format!("(cell flop pin {pin} arc CLK rising_edge cell_rise)")), "{error}");
        };
        expect("A", "bad_tables.lib:51: cell_rise has no index_2 of its own");
        expect("B", "bad_tables.lib:65: '0.3x' in values is not a number");
        expect("C", "bad_tables.lib:74: template del_nokit is not declared in the library");
        expect("E", "bad_tables.lib:38: variable_2 normalized_voltage of template odd_axis is neither a time nor a capacitance");
        expect("F", "bad_tables.lib:98: table values are not 2 by 2");
        expect("G", "bad_tables.lib:110: table index is not strictly increasing");
        expect("H", "bad_tables.lib:122: cell_rise uses the scalar template");
    }

    // Each template of swapped_axes.lib lists its variables in an order that no caller expects.
    #[test]
    fn swapped_axes_are_refused() {
        let library = KitLibrary::read(&case("swapped_axes.lib")).unwrap();
        let refuse = |pin: &str, timing_type: &str, name: &str, axes: Axes, message: &str| {
            let error = library.table("flop", pin, "CLK", timing_type, name, axes).unwrap_err().to_string();
            assert!(error.contains(&format!("swapped_axes.lib:{message}")), "{error}");
            assert!(error.ends_with(&format!("(cell flop pin {pin} arc CLK {timing_type} {name})")), "{error}");
        };
        refuse(
            "Q",
            "rising_edge",
            "cell_rise",
            Axes::SlewLoad,
            "55: cell_rise uses template del_swapped (line 26), whose axes are total_output_net_capacitance by \
             input_net_transition, where input_net_transition by total_output_net_capacitance is expected",
        );
        refuse(
            "D",
            "setup_rising",
            "rise_constraint",
            Axes::RelatedConstrained,
            "72: rise_constraint uses template vio_swapped (line 38), whose axes are constrained_pin_transition by \
             related_pin_transition, where related_pin_transition by constrained_pin_transition is expected",
        );
        refuse(
            "CLK",
            "min_pulse_width",
            "rise_constraint",
            Axes::Related,
            "85: rise_constraint uses template pulse_constrained (line 44), whose axes are constrained_pin_transition \
             alone, where related_pin_transition alone is expected",
        );

        let kept = library.table("flop", "Q", "CLK", "rising_edge", "cell_fall", Axes::SlewLoad).unwrap();
        assert_eq!(kept.table.index_2, [0.0005e-12, 0.2e-12]);
    }

    // A right template still fails when the caller expects another kind of table.
    #[test]
    fn unexpected_axes_are_refused_in_both_orders() {
        let library = flop();
        let error = library.table("flop", "Q", "CLK", "rising_edge", "cell_rise", Axes::RelatedConstrained).unwrap_err().to_string();
        assert!(
            error.contains(
                "flop.lib:111: cell_rise uses template del_1_3_3 (line 29), whose axes are input_net_transition by \
                 total_output_net_capacitance, where related_pin_transition by constrained_pin_transition is expected"
            ),
            "{error}"
        );
        let error = library.table("flop", "D", "CLK", "setup_rising", "rise_constraint", Axes::SlewLoad).unwrap_err().to_string();
        assert!(error.contains("whose axes are related_pin_transition by constrained_pin_transition, where input_net_transition by"), "{error}");
        let error = library.table("flop", "D", "CLK", "setup_rising", "rise_constraint", Axes::Related).unwrap_err().to_string();
        assert!(error.contains("where related_pin_transition alone is expected"), "{error}");
        let error = library.table("flop", "CLK", "CLK", "min_pulse_width", "rise_constraint", Axes::RelatedConstrained).unwrap_err().to_string();
        assert!(error.contains("whose axes are related_pin_transition alone, where related_pin_transition by constrained_pin_transition"), "{error}");
    }

    #[test]
    fn capacitance_in_farads() {
        let library = flop();
        assert_eq!(library.capacitance("flop", "CLK", "rise_capacitance").unwrap(), 1.9e-15);
        assert_eq!(library.capacitance("flop", "CLK", "fall_capacitance").unwrap(), 1.7e-15);
        assert_eq!(library.capacitance("flop", "Q", "max_capacitance").unwrap(), 2e-13);
        let error = library.capacitance("flop", "Q", "rise_capacitance").unwrap_err().to_string();
        assert!(error.ends_with("flop.lib:103: pin group (\"Q\") has no rise_capacitance (cell flop pin Q)"), "{error}");
        assert!(library.capacitance("flop", "CLK", "area").is_err());
    }

    #[test]
    fn leakage_in_watts_for_every_state() {
        let leakage = flop().leakage("flop").unwrap();
        let whens: Vec<&str> = leakage.iter().map(|(when, _)| when.as_str()).collect();
        assert_eq!(whens, ["!CLK&D", "CLK&!D", ""]);
        assert_eq!(leakage.iter().map(|(_, watts)| *watts).collect::<Vec<_>>(), [9.6e-12, 8.5e-12, 9.1e-12]);
    }

    #[test]
    fn area_as_written() {
        assert_eq!(flop().area("flop").unwrap(), 21.2704);
    }
}
