use anyhow::{Result, bail};
use std::fmt::Write as _;

use crate::fit::{Fit, Point};

/// One set of points of a plot, drawn as dots joined by a line.
pub struct Series {
    pub name: String,
    pub colour: &'static str,
    pub points: Vec<(f64, f64)>,
    pub joined: bool,
}

/// A straight line drawn between two points, with no dots.
pub struct Line {
    pub name: String,
    pub colour: &'static str,
    pub from: (f64, f64),
    pub to: (f64, f64),
}

#[derive(Clone, Copy, PartialEq)]
enum Scale {
    Linear,
    Logarithmic,
}

impl Scale {
    fn places(self, value: f64) -> bool {
        value.is_finite() && (self == Scale::Linear || value > 0.0)
    }
}

/// The range of one axis, in decades when logarithmic.
struct Axis {
    scale: Scale,
    low: f64,
    high: f64,
}

impl Axis {
    fn new(scale: Scale, values: &[f64]) -> Axis {
        match scale {
            Scale::Linear => {
                let (mut low, mut high) = values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
                if high == low {
                    low -= 1.0;
                    high += 1.0;
                }
                Axis { scale, low, high }
            }
            Scale::Logarithmic => {
                let decades = values.iter().map(|value| value.log10());
                let low = decades.clone().fold(f64::INFINITY, f64::min).floor();
                let high = decades.fold(f64::NEG_INFINITY, f64::max).ceil().max(low + 1.0);
                Axis { scale, low, high }
            }
        }
    }

    fn value(&self, value: f64) -> f64 {
        match self.scale {
            Scale::Linear => value,
            Scale::Logarithmic => value.log10(),
        }
    }

    /// Values at the ticks, with their labels: six on a linear axis, every decade on a logarithmic one.
    fn ticks(&self) -> Vec<(f64, String)> {
        match self.scale {
            Scale::Linear => (0..=5).map(|k| self.low + (self.high - self.low) * k as f64 / 5.0).map(|value| (value, tick(value))).collect(),
            Scale::Logarithmic => {
                let mut ticks = Vec::new();
                let mut decade = self.low;
                while decade <= self.high + 1e-9 {
                    ticks.push((10f64.powf(decade), format!("1e{decade}")));
                    decade += 1.0;
                }
                ticks
            }
        }
    }
}

/// A plot whose vertical axis is logarithmic, as SVG. Points whose value is not positive cannot be
/// placed on the axis and are refused, so a caller must leave them out knowingly.
pub fn semilog(title: &str, x_label: &str, y_label: &str, series: &[Series]) -> Result<String> {
    draw(title, x_label, y_label, series, &[], Scale::Linear, Scale::Logarithmic)
}

/// A plot whose horizontal axis is logarithmic, as SVG, with straight lines over the points. A point
/// or line end at a horizontal value that is not positive is refused.
pub fn log_horizontal(title: &str, x_label: &str, y_label: &str, series: &[Series], lines: &[Line]) -> Result<String> {
    draw(title, x_label, y_label, series, lines, Scale::Logarithmic, Scale::Linear)
}

/// Delay against the distance from t_m: the sweep, the winning window's points in another colour and
/// the fitted line over the window's range. Delays are drawn in ps.
pub fn metastability(title: &str, points: &[Point], fit: &Fit) -> Result<String> {
    let picoseconds = |point: &Point| (point.distance, point.delay * 1e12);
    let sweep = points.iter().filter(|point| !fit.window.contains(point)).map(picoseconds).collect();
    let line = |distance: f64| (distance, fit.delay(distance) * 1e12);
    log_horizontal(
        title,
        "distance from t_m (s)",
        "clock-to-Q (ps)",
        &[
            Series { name: "sweep".into(), colour: "#1f5fa8", points: sweep, joined: false },
            Series { name: "steepest window".into(), colour: "#c0392b", points: fit.window.iter().map(picoseconds).collect(), joined: false },
        ],
        &[Line { name: format!("tau {:.3} ps", fit.tau * 1e12), colour: "#000", from: line(fit.window_low), to: line(fit.window_high) }],
    )
}

fn draw(title: &str, x_label: &str, y_label: &str, series: &[Series], lines: &[Line], x_scale: Scale, y_scale: Scale) -> Result<String> {
    let all: Vec<(f64, f64)> = series.iter().flat_map(|s| s.points.iter().copied()).chain(lines.iter().flat_map(|line| [line.from, line.to])).collect();
    if all.is_empty() {
        bail!("{title}: nothing to plot");
    }
    if let Some((x, y)) = all.iter().find(|(x, y)| !(x_scale.places(*x) && y_scale.places(*y))) {
        bail!("{title}: the point ({x:e}, {y:e}) cannot be placed on a logarithmic axis");
    }
    let x_axis = Axis::new(x_scale, &all.iter().map(|(x, _)| *x).collect::<Vec<_>>());
    let y_axis = Axis::new(y_scale, &all.iter().map(|(_, y)| *y).collect::<Vec<_>>());

    let (left, top, width, height) = (80.0, 30.0, 560.0, 320.0);
    let place = |(x, y): (f64, f64)| {
        (left + width * (x_axis.value(x) - x_axis.low) / (x_axis.high - x_axis.low), top + height * (1.0 - (y_axis.value(y) - y_axis.low) / (y_axis.high - y_axis.low)))
    };
    let corner = (x_axis.ticks()[0].0, y_axis.ticks()[0].0);
    let mut svg = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{}\" height=\"{}\" font-family=\"sans-serif\" font-size=\"11\">\n<text x=\"{left}\" y=\"18\">{}</text>\n",
        left + width + 180.0,
        top + height + 50.0,
        escape(title)
    );
    writeln!(svg, "<rect x=\"{left}\" y=\"{top}\" width=\"{width}\" height=\"{height}\" fill=\"none\" stroke=\"#888\"/>")?;

    // AXES
    for (value, label) in y_axis.ticks() {
        let y = place((corner.0, value)).1;
        writeln!(svg, "<line x1=\"{left}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"#ddd\"/><text x=\"{}\" y=\"{}\" text-anchor=\"end\">{label}</text>", left + width, left - 4.0, y + 4.0)?;
    }
    for (value, label) in x_axis.ticks() {
        let position = place((value, corner.1)).0;
        writeln!(svg, "<text x=\"{position}\" y=\"{}\" text-anchor=\"middle\">{label}</text>", top + height + 16.0)?;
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

    // LINES
    for (number, line) in lines.iter().enumerate() {
        let ((x1, y1), (x2, y2)) = (place(line.from), place(line.to));
        writeln!(svg, "<line x1=\"{x1:.2}\" y1=\"{y1:.2}\" x2=\"{x2:.2}\" y2=\"{y2:.2}\" stroke=\"{}\" stroke-width=\"1.5\"/>", line.colour)?;
        let legend = top + 14.0 * (series.len() + number) as f64 + 10.0;
        writeln!(svg, "<line x1=\"{}\" y1=\"{}\" x2=\"{}\" y2=\"{}\" stroke=\"{}\" stroke-width=\"1.5\"/><text x=\"{}\" y=\"{}\">{}</text>", left + width + 8.0, legend - 4.0, left + width + 20.0, legend - 4.0, line.colour, left + width + 22.0, legend, escape(&line.name))?;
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
    fn distances_land_on_their_decades_and_delays_on_a_linear_axis() {
        let series = Series { name: "a".into(), colour: "#000", points: vec![(1e-15, 300.0), (1e-12, 400.0)], joined: false };
        let line = Line { name: "l".into(), colour: "#111", from: (1e-14, 350.0), to: (1e-13, 350.0) };
        let svg = log_horizontal("t", "x", "y", &[series], &[line]).unwrap();
        // the decades split the width in three, and 350 lies halfway up
        assert!(svg.contains("cx=\"80.00\" cy=\"350.00\""), "{svg}");
        assert!(svg.contains("cx=\"640.00\" cy=\"30.00\""), "{svg}");
        assert!(svg.contains("x1=\"266.67\" y1=\"190.00\" x2=\"453.33\" y2=\"190.00\" stroke=\"#111\""), "{svg}");
        for label in [">1e-15<", ">1e-14<", ">1e-13<", ">1e-12<", ">300<", ">320<", ">400<"] {
            assert!(svg.contains(label), "{label} {svg}");
        }
    }

    #[test]
    fn the_fitted_line_spans_the_window_and_its_points_stand_out() {
        // steep from ln(d) = -34 to -30 (1080 to 1000 ps), shallow on to -24 (952 ps); decades -15 to -10
        let line = |intercept: f64, tau: f64, logs: &[f64]| -> Vec<Point> { logs.iter().map(|x| Point { distance: x.exp(), delay: (intercept - tau * x) * 1e-12 }).collect() };
        let mut points = line(400.0, 20.0, &[-34.0, -33.0, -32.0, -31.0, -30.0]);
        points.extend(line(760.0, 8.0, &[-29.0, -28.0, -27.0, -26.0, -25.0, -24.0]));
        let fit = crate::fit::fit(&points, 500e-12).unwrap();
        let svg = metastability("t", &points, &fit).unwrap();
        assert!(svg.contains("<line x1=\"106.21\" y1=\"30.00\" x2=\"300.77\" y2=\"230.00\" stroke=\"#000\""), "{svg}");
        assert_eq!(svg.matches("r=\"2.5\" fill=\"#c0392b\"").count(), 5);
        assert_eq!(svg.matches("r=\"2.5\" fill=\"#1f5fa8\"").count(), 6);
        assert!(svg.contains("cx=\"592.62\" cy=\"350.00\" r=\"2.5\" fill=\"#1f5fa8\""), "{svg}");
        assert!(svg.contains(">1e-15<") && svg.contains(">1e-10<") && svg.contains(">tau 20.000 ps<"));
    }

    #[test]
    fn a_point_that_cannot_be_placed_fails() {
        let bad = |y: f64| Series { name: "a".into(), colour: "#000", points: vec![(0.0, 1e-10), (1.0, y)], joined: false };
        assert!(semilog("t", "x", "y", &[bad(0.0)]).is_err());
        assert!(semilog("t", "x", "y", &[bad(-1e-9)]).is_err());
        assert!(semilog("t", "x", "y", &[bad(f64::NAN)]).is_err());
        assert!(semilog("t", "x", "y", &[]).is_err());
        let distance = |x: f64| Series { name: "a".into(), colour: "#000", points: vec![(1e-15, 300.0), (x, 400.0)], joined: false };
        assert!(log_horizontal("t", "x", "y", &[distance(0.0)], &[]).is_err());
        assert!(log_horizontal("t", "x", "y", &[distance(-1e-12)], &[]).is_err());
        assert!(log_horizontal("t", "x", "y", &[distance(f64::INFINITY)], &[]).is_err());
        let line = Line { name: "l".into(), colour: "#000", from: (0.0, 300.0), to: (1e-12, 400.0) };
        assert!(log_horizontal("t", "x", "y", &[distance(1e-12)], &[line]).is_err());
        let mut delay = distance(1e-12);
        delay.points[1].1 = f64::NAN;
        assert!(log_horizontal("t", "x", "y", &[delay], &[]).is_err());
        assert!(log_horizontal("t", "x", "y", &[], &[]).is_err());
    }
}
