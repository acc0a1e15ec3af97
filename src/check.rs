/// What a check compares, which sets the unit in which its values are printed. Values are held in
/// SI units (s, F, W) and printed as a timing engineer reads them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Quantity {
    /// a delay, constraint or tau, printed in ps
    Time,
    /// a time of many decades such as MTBF, printed in s
    Lifetime,
    /// printed in fF
    Capacitance,
    /// printed in nW, the kit's leakage unit
    Power,
    /// a count of passing registers
    Count,
}

impl Quantity {
    /// The SI unit of the stored value, as verify.csv names it.
    pub fn si(self) -> &'static str {
        match self {
            Quantity::Time | Quantity::Lifetime => "s",
            Quantity::Capacitance => "F",
            Quantity::Power => "W",
            Quantity::Count => "count",
        }
    }

    pub fn show(self, value: f64) -> String {
        match self {
            Quantity::Time => format!("{:.3} ps", value * 1e12),
            Quantity::Lifetime => format!("{value:.6e} s"),
            Quantity::Capacitance => format!("{:.4} fF", value * 1e15),
            Quantity::Power => format!("{:.5} nW", value * 1e9),
            Quantity::Count => format!("{value:.0}"),
        }
    }
}

/// How far a value may lie from its reference.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    Percent(f64),
    /// in the SI unit of the row's quantity
    Absolute(f64),
    /// a relative error as a plain fraction
    Relative(f64),
    /// the value must equal its reference
    Equal,
}

#[derive(Debug, Clone)]
pub struct Row {
    pub check: String,
    pub item: String,
    pub value: f64,
    pub reference: f64,
    pub quantity: Quantity,
    pub bound: Bound,
    pub pass: bool,
}

impl Row {
    pub fn bound_text(&self) -> String {
        match self.bound {
            Bound::Percent(percent) => format!("{percent}%"),
            Bound::Absolute(amount) => self.quantity.show(amount),
            Bound::Relative(fraction) => format!("{fraction:e} relative"),
            Bound::Equal => "equal".to_string(),
        }
    }

    /// The printed line of one check.
    pub fn line(&self) -> String {
        format!(
            "  {} {}: {} against {} (bound {}) {}",
            self.check,
            self.item,
            self.quantity.show(self.value),
            self.quantity.show(self.reference),
            self.bound_text(),
            if self.pass { "pass" } else { "FAIL" }
        )
    }

    /// The bound and its unit as the two columns of verify.csv.
    pub fn bound_columns(&self) -> (String, &'static str) {
        match self.bound {
            Bound::Percent(percent) => (format!("{percent}"), "%"),
            Bound::Absolute(amount) => (format!("{amount:e}"), self.quantity.si()),
            Bound::Relative(fraction) => (format!("{fraction:e}"), "relative"),
            Bound::Equal => ("0".to_string(), "equal"),
        }
    }
}

/// A value against a reference, by relative error in percent.
pub fn relative_row(check: &str, item: &str, quantity: Quantity, value: f64, reference: f64, bound_pct: f64) -> Row {
    let error = ((value - reference) / reference).abs();
    Row { check: check.into(), item: item.into(), value, reference, quantity, bound: Bound::Percent(bound_pct), pass: error.is_finite() && error <= bound_pct / 100.0 }
}

/// A value against a reference, by absolute difference.
pub fn absolute_row(check: &str, item: &str, quantity: Quantity, value: f64, reference: f64, bound: f64) -> Row {
    let difference = (value - reference).abs();
    Row { check: check.into(), item: item.into(), value, reference, quantity, bound: Bound::Absolute(bound), pass: difference.is_finite() && difference <= bound }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_relative_row_just_inside_and_past_its_bound_both_ways() {
        let row = |value: f64| relative_row("c", "i", Quantity::Time, value, 1.0, 25.0).pass;
        assert!(row(1.249) && !row(1.251) && row(0.751) && !row(0.749));
        assert!(!row(2.0) && !row(f64::NAN));
    }

    #[test]
    fn an_absolute_row_just_inside_and_past_its_bound_both_ways() {
        let row = |value: f64| absolute_row("c", "i", Quantity::Time, value, 100e-12, 2e-12).pass;
        assert!(row(101.99e-12) && !row(102.01e-12) && row(98.01e-12) && !row(97.99e-12));
        assert!(!row(f64::NAN));
    }

    #[test]
    fn each_quantity_prints_in_the_unit_of_its_kind() {
        let time = absolute_row("finer_bisection", "D rise", Quantity::Time, -31.654e-12, -27.96e-12, 2e-12);
        assert_eq!(time.line(), "  finer_bisection D rise: -31.654 ps against -27.960 ps (bound 2.000 ps) FAIL");
        assert_eq!(time.bound_columns(), ("2e-12".to_string(), "s"));
        let charge = relative_row("capacitance_second_method", "D", Quantity::Capacitance, 1.75e-15, 1.6e-15, 25.0);
        assert_eq!(charge.line(), "  capacitance_second_method D: 1.7500 fF against 1.6000 fF (bound 25%) pass");
        assert_eq!(charge.bound_columns(), ("25".to_string(), "%"));
        let power = relative_row("leakage_ground", "!CLK", Quantity::Power, 1.23456e-9, 1.2346e-9, 1.0);
        assert_eq!(power.line(), "  leakage_ground !CLK: 1.23456 nW against 1.23460 nW (bound 1%) pass");
        let mtbf = Row { check: "mtbf_recompute".into(), item: "x rise".into(), value: 3.5e28, reference: 3.5e28, quantity: Quantity::Lifetime, bound: Bound::Relative(1e-9), pass: true };
        assert_eq!(mtbf.line(), "  mtbf_recompute x rise: 3.500000e28 s against 3.500000e28 s (bound 1e-9 relative) pass");
        let mapped = Row { check: "mapping".into(), item: "U1".into(), value: 1.0, reference: 1.0, quantity: Quantity::Count, bound: Bound::Equal, pass: true };
        assert_eq!(mapped.line(), "  mapping U1: 1 against 1 (bound equal) pass");
    }
}
