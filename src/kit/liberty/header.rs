use super::{Group, Value};
use crate::kit::{Header, OperatingConditions, Thresholds, Unit, Units, prefix_decade, shift};
use anyhow::{Context, Result, bail};
use std::path::Path;

pub(super) fn header(root: &Group, path: &Path) -> Result<Header> {
    let library = root.name().with_context(|| format!("{}:{}: the library group has no name", path.display(), root.line))?;

    let units = Units {
        time: unit(root, "time_unit", "s", path)?,
        voltage: unit(root, "voltage_unit", "V", path)?,
        current: unit(root, "current_unit", "A", path)?,
        leakage_power: unit(root, "leakage_power_unit", "W", path)?,
        capacitive_load: capacitive_load_unit(root, path)?,
        pulling_resistance: unit(root, "pulling_resistance_unit", "ohm", path)?,
    };

    let thresholds = Thresholds {
        input_rise: root.single_number("input_threshold_pct_rise", path)?,
        input_fall: root.single_number("input_threshold_pct_fall", path)?,
        output_rise: root.single_number("output_threshold_pct_rise", path)?,
        output_fall: root.single_number("output_threshold_pct_fall", path)?,
        slew_lower_rise: root.single_number("slew_lower_threshold_pct_rise", path)?,
        slew_lower_fall: root.single_number("slew_lower_threshold_pct_fall", path)?,
        slew_upper_rise: root.single_number("slew_upper_threshold_pct_rise", path)?,
        slew_upper_fall: root.single_number("slew_upper_threshold_pct_fall", path)?,
    };
    for edge in ["rise", "fall"] {
        let lower_name = format!("slew_lower_threshold_pct_{edge}");
        let upper_name = format!("slew_upper_threshold_pct_{edge}");
        let lower = root.single_number(&lower_name, path)?;
        let upper = root.single_number(&upper_name, path)?;
        if !(0.0 <= lower && lower < upper && upper <= 100.0) {
            bail!(
                "{}:{}: {upper_name} {upper} must lie above {lower_name} {lower} (line {}), both within 0 to 100",
                path.display(),
                root.single(&upper_name, path)?.line,
                root.single(&lower_name, path)?.line
            );
        }
    }
    let slew_derate_from_library = root.single_number("slew_derate_from_library", path)?;
    if !(slew_derate_from_library > 0.0 && slew_derate_from_library.is_finite()) {
        let line = root.single("slew_derate_from_library", path)?.line;
        bail!("{}:{line}: slew_derate_from_library {slew_derate_from_library} is not a positive factor", path.display());
    }

    let mut operating_conditions = Vec::new();
    for group in root.groups_of("operating_conditions") {
        let name = group.name().with_context(|| format!("{}:{}: operating_conditions has no name", path.display(), group.line))?;
        operating_conditions.push(OperatingConditions {
            name: name.to_string(),
            process: group.single_number("process", path)?,
            voltage: group.single_number("voltage", path)?,
            temperature: group.single_number("temperature", path)?,
            tree_type: match group.attribute("tree_type") {
                Some(_) => Some(group.single_text("tree_type", path)?.to_string()),
                None => None,
            },
        });
    }
    if operating_conditions.is_empty() {
        bail!("{}:{}: the library group has no operating_conditions group", path.display(), root.line);
    }
    let default_operating_conditions = root.single_text("default_operating_conditions", path)?;
    if !operating_conditions.iter().any(|conditions| conditions.name == default_operating_conditions) {
        let line = root.single("default_operating_conditions", path)?.line;
        bail!(
            "{}:{line}: default_operating_conditions names {default_operating_conditions}, which no operating_conditions group declares",
            path.display()
        );
    }

    let mut voltage_map = Vec::new();
    for attribute in root.attributes_named("voltage_map") {
        let entry = match attribute.values.as_slice() {
            [Value::Text(name), value] => value.number().map(|voltage| (name.clone(), voltage)),
            _ => None,
        };
        let entry = entry.with_context(|| format!("{}:{}: voltage_map must hold a name and a voltage", path.display(), attribute.line))?;
        voltage_map.push(entry);
    }
    if voltage_map.is_empty() {
        bail!("{}:{}: the library group has no voltage_map", path.display(), root.line);
    }

    Ok(Header {
        library: library.to_string(),
        delay_model: root.single_text("delay_model", path)?.to_string(),
        units,
        thresholds,
        slew_derate_from_library,
        nom_process: root.single_number("nom_process", path)?,
        nom_voltage: root.single_number("nom_voltage", path)?,
        nom_temperature: root.single_number("nom_temperature", path)?,
        default_operating_conditions: default_operating_conditions.to_string(),
        operating_conditions,
        voltage_map,
    })
}

/// A unit such as time_unit : "1ns", whose base must be `base`.
fn unit(root: &Group, name: &str, base: &str, path: &Path) -> Result<Unit> {
    let text = root.single_text(name, path)?;
    let line = root.single(name, path)?.line;
    Unit::parse(text, base).with_context(|| format!("{}:{line}: {name} \"{text}\" is not a unit of {base}", path.display()))
}

/// capacitive_load_unit (1, "pf"), the one unit that Liberty gives as a complex attribute.
fn capacitive_load_unit(root: &Group, path: &Path) -> Result<Unit> {
    let attribute = root.single("capacitive_load_unit", path)?;
    let unit = match attribute.values.as_slice() {
        [multiplier, Value::Text(suffix)] => multiplier
            .number()
            .zip(prefix_decade(suffix, "f"))
            .map(|(multiplier, decade)| Unit { scale: shift(multiplier, decade), text: format!("{multiplier}{suffix}") }),
        _ => None,
    };
    unit.with_context(|| {
        format!("{}:{}: capacitive_load_unit must hold a number and a unit of farads such as \"pf\"", path.display(), attribute.line)
    })
}

/// Library units to SI. Where the scale is a power of ten the decimal exponent is shifted instead of
/// multiplying, because 0.01 * 1e-9 lands one step above the double nearest 1e-11.
pub(super) fn to_si(value: f64, scale: f64) -> f64 {
    let decade = scale.log10().round() as i32;
    if shift(1.0, decade) == scale { shift(value, decade) } else { value * scale }
}

#[cfg(test)]
mod tests {
    use super::super::{KitLibrary, case};
    use super::*;

    fn read_case(name: &str) -> Result<KitLibrary> {
        KitLibrary::read(&case(name))
    }

    #[test]
    fn header_reads_back_exactly() {
        let header = read_case("flop.lib").unwrap().header;
        let expected = Header {
            library: "imsettle_cases".into(),
            delay_model: "table_lookup".into(),
            units: Units {
                time: Unit { scale: 1e-9, text: "1ns".into() },
                voltage: Unit { scale: 1.0, text: "1V".into() },
                current: Unit { scale: 1e-3, text: "1mA".into() },
                leakage_power: Unit { scale: 1e-9, text: "1nW".into() },
                capacitive_load: Unit { scale: 1e-12, text: "1pf".into() },
                pulling_resistance: Unit { scale: 1e3, text: "1kohm".into() },
            },
            thresholds: Thresholds {
                input_rise: 51.0,
                input_fall: 49.0,
                output_rise: 52.0,
                output_fall: 48.0,
                slew_lower_rise: 21.0,
                slew_lower_fall: 19.0,
                slew_upper_rise: 81.0,
                slew_upper_fall: 79.0,
            },
            slew_derate_from_library: 0.5,
            nom_process: 1.0,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            default_operating_conditions: "tt_025C_1v80".into(),
            operating_conditions: vec![
                OperatingConditions {
                    name: "tt_025C_1v80".into(),
                    process: 1.0,
                    voltage: 1.8,
                    temperature: 25.0,
                    tree_type: Some("balanced_tree".into()),
                },
                OperatingConditions { name: "tt_100C_1v80".into(), process: 1.0, voltage: 1.8, temperature: 100.0, tree_type: None },
            ],
            voltage_map: vec![("VGND".into(), 0.0), ("VPWR".into(), 1.8)],
        };
        assert_eq!(header, expected);
    }

    #[test]
    fn missing_header_attribute_names_it_and_the_file() {
        let error = read_case("no_derate.lib").unwrap_err().to_string();
        assert!(error.contains("no_derate.lib:1:"), "{error}");
        assert!(error.contains("has no slew_derate_from_library"), "{error}");
    }

    #[test]
    fn repeated_header_attribute_is_refused() {
        let error = read_case("twice.lib").unwrap_err().to_string();
        assert!(error.contains("twice.lib:4: time_unit is given twice"), "{error}");
        assert!(error.contains("at lines 3 and 4"), "{error}");
    }

    #[test]
    fn unknown_default_operating_conditions_is_refused() {
        let error = read_case("nokit_conditions.lib").unwrap_err().to_string();
        assert!(error.contains("nokit_conditions.lib:9: default_operating_conditions names nokit"), "{error}");
    }

    #[test]
    fn bad_unit_is_refused() {
        let error = read_case("bad_unit.lib").unwrap_err().to_string();
        assert!(error.contains("bad_unit.lib:3: time_unit \"1nV\" is not a unit of s"), "{error}");
    }

    /// derated.lib with one attribute replaced, read from memory under the case's name.
    fn edited(from: &str, to: &str) -> Result<KitLibrary> {
        let path = case("derated.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{from}");
        KitLibrary::parse(&text.replace(from, to), &path)
    }

    #[test]
    fn derate_must_be_positive() {
        let from = "slew_derate_from_library : 0.5;";
        assert!(edited(from, "slew_derate_from_library : 0.001;").is_ok());
        for to in ["slew_derate_from_library : 0;", "slew_derate_from_library : -0.5;"] {
            let error = edited(from, to).unwrap_err().to_string();
            assert!(error.contains("derated.lib:22: slew_derate_from_library"), "{error}");
            assert!(error.ends_with("is not a positive factor"), "{error}");
        }
    }

    #[test]
    fn slew_thresholds_must_rise_within_the_swing() {
        let upper = "slew_upper_threshold_pct_rise : 70;";
        assert!(edited(upper, "slew_upper_threshold_pct_rise : 30.1;").is_ok());
        assert!(edited(upper, "slew_upper_threshold_pct_rise : 100;").is_ok());
        for to in ["slew_upper_threshold_pct_rise : 30;", "slew_upper_threshold_pct_rise : 29;", "slew_upper_threshold_pct_rise : 100.1;"] {
            let error = edited(upper, to).unwrap_err().to_string();
            assert!(error.contains("derated.lib:21: slew_upper_threshold_pct_rise"), "{error}");
            assert!(error.contains("must lie above slew_lower_threshold_pct_rise 30 (line 19)"), "{error}");
        }

        let lower = "slew_lower_threshold_pct_fall : 30;";
        assert!(edited(lower, "slew_lower_threshold_pct_fall : 0;").is_ok());
        for to in ["slew_lower_threshold_pct_fall : -0.1;", "slew_lower_threshold_pct_fall : 70;"] {
            let error = edited(lower, to).unwrap_err().to_string();
            assert!(error.contains("derated.lib:20: slew_upper_threshold_pct_fall 70 must lie above"), "{error}");
        }
    }

    #[test]
    fn si_conversion_shifts_the_exponent() {
        assert_eq!(to_si(0.01, 1e-9), 1e-11);
        assert_eq!(to_si(0.0005, 1e-12), 5e-16);
        assert_eq!(to_si(-0.0083678, 1e-9), -8.3678e-12);
        assert_eq!(to_si(2.0, 1e3), 2e3);
        assert_eq!(to_si(3.0, 1.0), 3.0);
        assert_eq!(to_si(0.0, 1e-9), 0.0);
        assert_eq!(to_si(1.5, 2.5), 3.75);
        assert_eq!(shift(10.0, -12), 1e-11);
    }
}
