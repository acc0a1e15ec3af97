use anyhow::{Result, bail};
use std::fmt::Write as _;

/// One set of points of a plot, drawn as dots joined by a line.
pub struct Series {
    pub name: String,
    pub colour: &'static str,
    pub points: Vec<(f64, f64)>,
    pub joined: bool,
}

/// A plot whose vertical axis is logarithmic, as SVG. Points whose value is not positive cannot be
/// placed on the axis and are refused, so a caller must leave them out knowingly.
pub fn semilog(title: &str, x_label: &str, y_label: &str, series: &[Series]) -> Result<String> {
    let all: Vec<(f64, f64)> = series.iter().flat_map(|s| s.points.iter().copied()).collect();
    if all.is_empty() {
        bail!("{title}: nothing to plot");
    }
    if let Some((x, y)) = all.iter().find(|(x, y)| !(x.is_finite() && y.is_finite() && *y > 0.0)) {
        bail!("{title}: the point ({x:e}, {y:e}) cannot be placed on a logarithmic axis");
    }
    let (mut x_low, mut x_high) = all.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), (x, _)| (low.min(*x), high.max(*x)));
    if x_high == x_low {
        x_low -= 1.0;
        x_high += 1.0;
    }
    let decades = all.iter().map(|(_, y)| y.log10());
    let low = decades.clone().fold(f64::INFINITY, f64::min).floor();
    let high = decades.fold(f64::NEG_INFINITY, f64::max).ceil().max(low + 1.0);

    let (left, top, width, height) = (80.0, 30.0, 560.0, 320.0);
    let place = |(x, y): (f64, f64)| (left + width * (x - x_low) / (x_high - x_low), top + height * (1.0 - (y.log10() - low) / (high - low)));
    let mut svg = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{}\" height=\"{}\" font-family=\"sans-serif\" font-size=\"11\">\n<text x=\"{left}\" y=\"18\">{}</text>\n",
        left + width + 180.0,
        top + height + 50.0,
        escape(title)
    );
    writeln!(svg, "<rect x=\"{left}\" y=\"{top}\" width=\"{width}\" height=\"{height}\" fill=\"none\" stroke=\"#888\"/>")?;

    // AXES
    let mut decade = low;
    while decade <= high + 1e-9 {
        let y = place((x_low, 10f64.powf(decade))).1;
        writeln!(svg, "<line x1=\"{left}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"#ddd\"/><text x=\"{}\" y=\"{}\" text-anchor=\"end\">1e{decade}</text>", left + width, left - 4.0, y + 4.0)?;
        decade += 1.0;
    }
    for k in 0..=5 {
        let x = x_low + (x_high - x_low) * k as f64 / 5.0;
        let position = place((x, 10f64.powf(low))).0;
        writeln!(svg, "<text x=\"{position}\" y=\"{}\" text-anchor=\"middle\">{}</text>", top + height + 16.0, tick(x))?;
    }
    writeln!(svg, "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">{}</text>", left + width / 2.0, top + height + 36.0, escape(x_label))?;
    writeln!(svg, "<text x=\"14\" y=\"{}\" transform=\"rotate(-90 14 {})\" text-anchor=\"middle\">{}</text>", top + height / 2.0, top + height / 2.0, escape(y_label))?;

    // SERIES
    for (number, series) in series.iter().enumerate() {
        let placed: Vec<(f64, f64)> = series.points.iter().map(|point| place(*point)).collect();
        if series.joined && placed.len() > 1 {
            let path: Vec<String> = placed.iter().map(|(x, y)| format!("{x:.2},{y:.2}")).collect();
            writeln!(svg, "<polyline points=\"{}\" fill=\"none\" stroke=\"{}\"/>", path.join(" "), series.colour)?;
        }
        for (x, y) in &placed {
            writeln!(svg, "<circle cx=\"{x:.2}\" cy=\"{y:.2}\" r=\"2.5\" fill=\"{}\"/>", series.colour)?;
        }
        let legend = top + 14.0 * number as f64 + 10.0;
        writeln!(svg, "<circle cx=\"{}\" cy=\"{}\" r=\"4\" fill=\"{}\"/><text x=\"{}\" y=\"{}\">{}</text>", left + width + 14.0, legend - 4.0, series.colour, left + width + 22.0, legend, escape(&series.name))?;
    }
    svg.push_str("</svg>\n");
    Ok(svg)
}

fn tick(value: f64) -> String {
    let text = format!("{value:.3e}");
    text.parse::<f64>().map(|v| format!("{v}")).unwrap_or(text)
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_land_on_their_decades() {
        let series = Series { name: "a".into(), colour: "#000", points: vec![(0.0, 1e-10), (1.0, 1e-9)], joined: true };
        let svg = semilog("t", "x", "y", &[series]).unwrap();
        // the first point sits on the lower decade line, the second on the upper, at the plot's edges
        assert!(svg.contains("cx=\"80.00\" cy=\"350.00\""), "{svg}");
        assert!(svg.contains("cx=\"640.00\" cy=\"30.00\""), "{svg}");
        assert!(svg.contains(">1e-10<") && svg.contains(">1e-9<"));
    }

    #[test]
    fn a_point_that_cannot_be_placed_fails() {
        let bad = |y: f64| Series { name: "a".into(), colour: "#000", points: vec![(0.0, 1e-10), (1.0, y)], joined: false };
        assert!(semilog("t", "x", "y", &[bad(0.0)]).is_err());
        assert!(semilog("t", "x", "y", &[bad(-1e-9)]).is_err());
        assert!(semilog("t", "x", "y", &[bad(f64::NAN)]).is_err());
        assert!(semilog("t", "x", "y", &[]).is_err());
    }
}
