#[derive(Debug, Clone)]
pub struct Row {
    pub check: String,
    pub item: String,
    pub value: f64,
    pub reference: f64,
    pub bound: f64,
    pub pass: bool,
}

/// A value against a reference, by relative error.
pub fn relative_row(check: &str, item: &str, value: f64, reference: f64, bound_pct: f64) -> Row {
    let error = ((value - reference) / reference).abs();
    Row { check: check.into(), item: item.into(), value, reference, bound: bound_pct, pass: error.is_finite() && error <= bound_pct / 100.0 }
}
